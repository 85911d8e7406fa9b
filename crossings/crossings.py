# Corner crossing runs
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "crossings/crossings.toml"
CORNERS = "crossings/corners.toml"
ROW_FILES = ["signoff/quadclk.limits.toml", "signoff/quadclk.toml"]

# shortest bench of each block, and the frequencies it runs at
BENCHES = [
    ("ppf_ac", "Polyphase signal at the CML1 inputs", "fin=1.6e9,2.0e9,2.4e9"),
    ("levels", "Level plan at the balanced point", None),
    ("servo", "Offset servo loop gain", None),
    ("quad", "Whole macro running at 1.6 GHz", "fin=1.6e9"),
    ("wake", "Power-down and wake-up", None),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def crossing_corners():
    with open(CORNERS, "rb") as handle:
        config = tomllib.load(handle)
    return config["corner"]


def held_rows():
    # rows by figure, less sampled and stretch rows and those set at typical alone
    rows = {}
    for path in ROW_FILES:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("samples") or row.get("stretch") or row.get("corners") == ["tt"]:
                    continue
                rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_of(rows):
    lows = [row["min"] for row in rows if "min" in row]
    highs = [row["max"] for row in rows if "max" in row]
    return (max(lows) if lows else None, min(highs) if highs else None)


def simulate(bench, at, corners, out, jobs):
    folder = os.path.join(out, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(jobs), "--out", folder]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{bench}.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    elapsed = time.monotonic() - start
    print(f"  {bench}: exit {status} after {elapsed:.0f} s", flush=True)
    return {"command": " ".join(command), "status": status, "seconds": elapsed}


def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                figures.setdefault(match.group(1), []).append(value)
    return figures


def deck_corner(folder):
    # model sections, temperature, supply and reference parameters that the deck itself sets
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        return None
    sections = []
    settings = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[0] == ".lib" and words[2] not in sections:
                sections.append(words[2])
            elif len(words) == 2 and words[0] == ".temp":
                settings["temp"] = words[1]
            elif len(words) == 2 and words[0] == ".param" and "=" in words[1]:
                name, value = words[1].split("=", 1)
                if name in ("vdd", "iref_scale", "iref_pin_cap"):
                    # signoff appends the corner's values last, and the last one holds
                    settings[name] = value
    return sections, settings


def collect(bench, corners, out):
    # run folders are named after the corner, with the swept value appended
    base = os.path.join(out, bench, "spec", bench)
    found = {}
    folders = sorted(os.listdir(base)) if os.path.isdir(base) else []
    for corner in corners:
        for folder in folders:
            if folder == corner or folder.startswith(corner + "_fin_"):
                sweep = folder[len(corner):].lstrip("_")
                path = os.path.join(base, folder)
                found.setdefault(corner, []).append((sweep, read_figures(path), deck_corner(path)))
    return found


def number(value):
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def judge(values, limit):
    low, high = limit
    fails = False
    if low is not None and (min(values) < low or any(math.isnan(v) for v in values)):
        fails = True
    if high is not None and (max(values) > high or any(math.isnan(v) for v in values)):
        fails = True
    if low is not None and high is None:
        shown = number(min(values))
    elif high is not None and low is None:
        shown = number(max(values))
    elif min(values) == max(values):
        shown = number(values[0])
    else:
        shown = f"{number(min(values))} to {number(max(values))}"
    return (f"**{shown}**" if fails else shown), fails


def limit_text(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return ""


def bench_table(bench, corners, runs, rows):
    # one column per figure and swept value, one row per crossing
    columns = []
    for corner in corners:
        for sweep, figures, _ in runs.get(corner, []):
            for name in figures:
                if (name, sweep) not in columns:
                    columns.append((name, sweep))
    # The spacing figures feed only the sampled skew rows.
    columns = [column for column in columns if not column[0].startswith("spacing_")]
    if not columns:
        return ["No figures were found.", ""], []
    swept = len({sweep for _, sweep in columns}) > 1

    def heading(column):
        name, sweep = column
        if swept and sweep.startswith("fin_"):
            return f"{name} at {float(sweep[4:]) / 1e9:.1f} GHz"
        return name

    limits = [limit_of(rows.get(f"{bench}.{name}", [])) for name, _ in columns]
    lines = ["| Crossing | " + " | ".join(heading(c) for c in columns) + " |",
             "|---|" + "---|" * len(columns),
             "| Limit | " + " | ".join(limit_text(limit) for limit in limits) + " |"]
    misses = []
    for corner in corners:
        cells = []
        found = {sweep: figures for sweep, figures, _ in runs.get(corner, [])}
        for (name, sweep), limit in zip(columns, limits):
            values = found.get(sweep, {}).get(name)
            if not values:
                cells.append("**no result**")
                misses.append((corner, bench, heading((name, sweep)), "no result", limit_text(limit)))
                continue
            shown, fails = judge(values, limit)
            cells.append(shown)
            if fails:
                misses.append((corner, bench, heading((name, sweep)), shown.strip("*"), limit_text(limit)))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines + [""], misses


def corner_table(corners, decks):
    lines = ["| Crossing | MOS | Supply (V) | Temperature (C) | res | cap | hbt | Parameters | As set in the decks |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = ", ".join(f"{key} = {value:g}" for key, value in corner.get("params", {}).items())
        # Runs that disagree are all listed.
        shown = " / ".join(", ".join(sections + [f"{key} {value}" for key, value in settings.items()])
                           for sections, settings in decks.get(corner["name"], [])) or "no deck"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} | {corner.get('hbt', 'typ')} "
                     f"| {params} | {shown} |")
    return lines + [""]


def write_table(path, corners, results, runs):
    names = [corner["name"] for corner in corners]
    rows = held_rows()
    decks = {}
    sections = []
    misses = []
    for bench, title, _ in BENCHES:
        if bench not in results:
            continue
        for corner, found in results[bench].items():
            for _, _, deck in found:
                if deck and deck not in decks.setdefault(corner, []):
                    decks[corner].append(deck)
        lines, bench_misses = bench_table(bench, names, results[bench], rows)
        sections += [f"## {title} (`{bench}`)", ""] + lines
        misses += bench_misses

    text = ["# Corner crossings", "",
            "Generated by `make crossings` (`crossings/crossings.py` with `crossings/crossings.toml` and `crossings/corners.toml`). "
            "Edit those files, not this one.", "",
            "Each block's shortest testbench runs once at every crossing of the specification's ranges, "
            "with the core extracted, every other cell from its schematic, and no mismatch. A figure is held to the limit of every "
            "project row on it, also where the row names fewer corners, except rows set at typical alone. "
            "A figure printed several times is shown by its worst value, or by its range where the row "
            "bounds it from both sides. Figures outside their limit are in bold. The last column of the "
            "crossing table lists the model sections, temperature and parameters read back from the decks of "
            "every run at that crossing.", "",
            "## Crossings", ""]
    text += corner_table(corners, decks)
    text += ["## Misses", ""]
    if misses:
        text += ["| Crossing | Testbench | Figure | Value | Limit |", "|---|---|---|---|---|"]
        text += [f"| {corner} | {bench} | {figure} | {value} | {limit} |"
                 for corner, bench, figure, value, limit in misses]
    else:
        text += ["Every figure is within its limit."]
    text += [""] + sections
    text += ["## Runs", "", "| Command | Exit status | Time (s) |", "|---|---|---|"]
    text += [f"| `{run['command']}` | {run['status']} | {run['seconds']:.0f} |" for run in runs]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return misses


def main(argv):
    parser = argparse.ArgumentParser(description="Run every testbench at the corner crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="only these testbenches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table-only", action="store_true", help="read the last runs again")
    options = parser.parse_args(argv[1:])

    corners = crossing_corners()
    if options.corner:
        corners = [corner for corner in corners if corner["name"] in options.corner]
    names = [corner["name"] for corner in corners]
    benches = [entry for entry in BENCHES if not options.bench or entry[0] in options.bench]

    # simulate each bench at every crossing
    record = os.path.join(options.out, "runs.json")
    runs = []
    if options.table_only and os.path.exists(record):
        with open(record) as handle:
            runs = json.load(handle)
    elif not options.table_only:
        for bench, _, at in benches:
            runs.append(simulate(bench, at, names, options.out, options.jobs))
            with open(record, "w") as handle:
                json.dump(runs, handle, indent=1)

    # gather figures and write the table
    results = {bench: collect(bench, names, options.out) for bench, _, _ in benches}
    misses = write_table(options.table, corners, results, runs)
    print(f"wrote {options.table}: {len(misses)} figures outside their limits", flush=True)
    for corner, bench, figure, value, limit in misses:
        print(f"  {corner} {bench} {figure} = {value} ({limit})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
