"""Draws doc/pileup.png from build/model/pileup after make pileup: two 10 fC events, and random trains."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = Path(__file__).resolve().parent / "pileup.png"


def table(path):
    if not path.is_file():
        sys.exit(f"doc/pileup.py: {path} is missing")
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"doc/pileup.py: {path} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 doc/pileup.py PILEUP_FOLDER")
    folder = Path(argv[0])
    pairs, trains = table(folder / "pairs.txt"), table(folder / "trains.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.semilogy(pairs["spacing_us"], np.abs(pairs["second_error_pct"]), "o-", label="second event, amplitude error")
    left.semilogy(pairs["spacing_us"], np.abs(pairs["first_tail_pct"]), "s--", label="first event, tail at that peak")
    left.axhline(1.0, color="grey", linewidth=0.8)
    left.set_xlabel("spacing (us)")
    left.set_ylabel("share of a lone pulse (%)")
    left.set_title("two 10 fC events", fontsize=9)

    rate = trains["rate_per_s"] / 1e3
    right.plot(rate, trains["baseline_shift_pct"], "o-", label="baseline shift")
    right.plot(rate, trains["amplitude_spread_pct"], "s-", label="amplitude spread (rms)")
    right.plot(rate, 100 - trains["within_1pct_share_pct"], "^-", label="events off by more than 1%")
    right.set_xlabel("mean rate (k events/s)")
    right.set_ylabel("share of a lone pulse (%)")
    right.set_title("random trains of 10 fC events", fontsize=9)

    for axis in (left, right):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
