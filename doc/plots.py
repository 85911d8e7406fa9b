# Datasheet plots
# Writes doc/quad_tt.png and doc/wake_tt.png from the waveforms of a signoff run.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from quadclk import measure
from quadclk.post import CLOCKS, PD_FALL, differential, load_names

LABELS = ["CK0", "CK90", "CK180", "CK270"]


def clocks(path):
    table = measure.read_table(path, load_names())
    return table["time"], [differential(table, clock) for clock in CLOCKS]


def plot_clocks(path, output, title, start=None, marker=None):
    time, waves = clocks(path)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    for label, wave in zip(LABELS, waves):
        axis.plot(time * 1e9, wave * 1e3, label=label, linewidth=1)
    if start is not None:
        axis.set_xlim(start * 1e9, time[-1] * 1e9)
    if marker is not None:
        axis.axvline(marker * 1e9, color="black", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("P minus N at the load (mV)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", ncol=4, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


# plot from the run folders given on the command line
if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 doc/plots.py QUAD_RUN_FOLDER WAKE_RUN_FOLDER", file=sys.stderr)
        sys.exit(2)
    here = Path(__file__).parent
    print("plotting quad")
    plot_clocks(Path(sys.argv[1]) / "quad.dat", here / "quad_tt.png",
                "Four phases at 2 GHz, typical corner, schematic", start=4e-9)
    print("plotting wake")
    plot_clocks(Path(sys.argv[2]) / "wake.dat", here / "wake_tt.png",
                "Running, power-down from 3 ns, wake at 23 ns, typical corner", marker=PD_FALL)
