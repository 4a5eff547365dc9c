"""Draws the pad's supply rejection from the supply bench of a run: python3 doc/supply_rejection.py [RUN_SPEC_FOLDER]"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lufen.post import supply_rejection  # noqa: E402

CORNERS = ("slow_cold", "tt", "fast_hot")
OUT = Path(__file__).resolve().parent / "supply_rejection.png"


def main(spec):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    drawn = 0
    for corner in CORNERS:
        folder = spec / "supply" / corner
        if not folder.is_dir():
            continue
        frequency, rejection = supply_rejection(folder)
        axis.loglog(frequency, rejection, label=corner)
        drawn += 1
    if not drawn:
        sys.exit(f"supply_rejection: no supply run under {spec}")

    axis.set(xlabel="frequency (Hz)", ylabel="pad charge (e- per mV of VDD)",
             title="Supply rejection at the pad")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT, dpi=80)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/lufen_charge/spec"))
