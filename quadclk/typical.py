# Typical run summary
import csv
import re
import subprocess
import sys
from pathlib import Path

from quadclk import measure
from quadclk.post import CLOCKS, SETTLE, differential, load_names, quad_stop

LABELS = ["CK0", "CK90", "CK180", "CK270"]


def run_view(folder):
    # cells the run simulated from their layout, from the header of its netlist
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    extracted = []
    schematic = []
    for line in lines:
        match = re.match(r"^\* (\w+)(, extracted by .+)?$", line)
        if match and not line.startswith("* The cells"):
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise measure.MeasureError(f"{path} names no cell")
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(extracted)} extracted from the layout, {', '.join(schematic) or 'no other cell'} from the schematic"


def commit_name(root):
    # commit of the checkout, marked when the tree holds changes
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{head} with uncommitted changes" if changes else head


def run_figures(out, frequency):
    # signoff lists a value only for a run whose simulation and post step both worked
    values = Path(out) / "spec" / "values.csv"
    try:
        with open(values, newline="") as table:
            rows = [row for row in csv.DictReader(table) if row.get("row") == "function_typical"]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {values}: {error}") from error
    if not rows:
        raise measure.MeasureError(f"{values} holds no quad figure, so the run failed")

    # measure the falling edges of the four loads
    folder = Path(out) / "spec" / "quad" / f"tt_fin_{frequency}"
    table = measure.read_table(folder / "quad.dat", load_names(), until=quad_stop(frequency))
    time = table["time"]
    stop = time[-1]
    clocks = [differential(table, clock) for clock in CLOCKS]
    return folder, measure.phase_figures(time, clocks, frequency, SETTLE, stop), stop


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m quadclk.typical OUT_FOLDER FREQUENCY", file=sys.stderr)
        return 2
    frequency = float(argv[2])
    try:
        folder, figures, stop = run_figures(argv[1], frequency)
    except measure.MeasureError as error:
        print(f"typical run failed: {error}", file=sys.stderr)
        return 1

    try:
        view = run_view(folder)
    except measure.MeasureError as error:
        print(f"typical run failed: {error}", file=sys.stderr)
        return 1

    # print each output's sampling edge against CK0
    print(f"\n{folder}: tt, {frequency / 1e9:.2f} GHz, falling edges from {SETTLE * 1e9:.1f} to {stop * 1e9:.1f} ns")
    print(f"view: {view}")
    print(f"commit: {commit_name(Path(__file__).resolve().parent.parent)}")
    print(f"{'output':<8}{'phase (deg)':>13}{'to next (deg)':>15}{'duty (%)':>10}")
    phase = 0.0
    for k, label in enumerate(LABELS):
        spacing = figures["spacing_deg"][measure.PAIRS[k]]
        print(f"{label:<8}{phase:>13.3f}{spacing:>15.3f}{figures['duty_pct'][k]:>10.3f}")
        phase += spacing
    print(f"four ordered phases: {'yes' if figures['function_ok'] else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
