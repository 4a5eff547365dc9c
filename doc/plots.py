"""Draws the datasheet curves from a signoff run: python3 doc/plots.py [RUN_SPEC_FOLDER]"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lufen import measure  # noqa: E402
from lufen.post import read_raw, read_table, read_values  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
OUT = Path(__file__).resolve().parent


def finish(figure, axes, name):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)


def pulses(spec):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        table = read_table(spec / "pulse" / corner / "pulse.txt")
        axes[0].plot(table["time"] * 1e6, table["v(out)"], label=corner)
        folder = spec / "recovery" / corner
        t_event = read_values(folder / "bench.txt")["t_event"][0]
        table = read_table(folder / "recovery.txt")
        event = measure.pulse(table["time"], table["v(out)"], t_event, -1)
        axes[1].plot((table["time"] - t_event) * 1e6, 100 * (table["v(out)"] - event.baseline) / event.amplitude,
                     label=corner)
    axes[0].set(xlabel="time (us)", ylabel="pad (V)", title="10 fC event")
    axes[1].set(xlabel="time after the event (us)", ylabel="share of the peak (%)", title="50 fC event, tail",
                ylim=(-0.5, 0.5))
    axes[1].axvline(12, color="grey", linestyle=":")
    finish(figure, axes, "pulse.png")


def noise(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        spectra = read_raw(spec / "noise" / corner / "noise.raw")
        axis.loglog(spectra["frequency"], spectra["onoise_spectrum"] * 1e9, label=corner)
    axis.set(xlabel="frequency (Hz)", ylabel="pad noise (nV/rtHz)", title="Noise at the pad", xlim=(1, 1e8))
    finish(figure, [axis], "noise.png")


def linearity(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        folder = spec / "linearity" / corner
        values = read_values(folder / "bench.txt")
        charges = np.array(values["charge"])
        t_event = values["t_event"][0]
        amplitudes = []
        for index in range(len(charges)):
            table = read_table(folder / f"linearity_{index}.txt")
            amplitudes.append(measure.pulse(table["time"], table["v(out)"], t_event, -1).amplitude)
        amplitudes = np.array(amplitudes)
        slope, offset = np.polyfit(charges, amplitudes, 1)
        full_scale = slope * charges.max() + offset
        axis.plot(charges * 1e15, 100 * (amplitudes - slope * charges - offset) / full_scale, "o-", label=corner)
    axis.set(xlabel="charge (fC)", ylabel="deviation (% of full scale)", title="Peak amplitude against the fit")
    finish(figure, [axis], "linearity.png")


if __name__ == "__main__":
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/lufen_charge/spec")
    pulses(run)
    noise(run)
    linearity(run)
