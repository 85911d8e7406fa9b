# Run-minutes of sign-off runs
import os
import sys
from pathlib import Path


class LayoutError(Exception):
    pass


def run_seconds(folder):
    """Span between the oldest and the newest file anywhere in one run folder."""
    times = []
    for parent, _, names in os.walk(folder):
        for name in names:
            path = Path(parent) / name
            if path.is_file():
                times.append(path.stat().st_mtime)
    if not times:
        raise LayoutError(f"run folder {folder} holds no files")
    return max(times) - min(times)


def spec_folders(config_folder):
    # every spec/ folder below the configuration, the fault copies' included
    found = []
    for parent, names, _ in os.walk(config_folder):
        if "spec" in names:
            found.append(Path(parent) / "spec")
            names.remove("spec")
    return sorted(found)


def bench_runs(spec_folder):
    """Duration of every run under spec/BENCH/POINT, by bench."""
    benches = {}
    for bench in sorted(spec_folder.iterdir()):
        if bench.is_file():
            continue
        points = sorted(bench.iterdir())
        if not points:
            raise LayoutError(f"bench folder {bench} holds no run folder")
        strays = [point.name for point in points if not point.is_dir()]
        if strays:
            raise LayoutError(f"bench folder {bench} holds files where run folders belong: {', '.join(strays)}")
        benches[bench.name] = [run_seconds(point) for point in points]
    return benches


def configuration_runs(config_folder):
    """Runs of one configuration, keyed by (group, bench); group is '' for the rows, else a fault's folder."""
    config_folder = Path(config_folder)
    if not config_folder.is_dir():
        raise LayoutError(f"no configuration folder {config_folder}")
    folders = spec_folders(config_folder)
    if not folders:
        raise LayoutError(f"no spec folder under {config_folder}")
    runs = {}
    for folder in folders:
        # a fault's runs sit in faults/NAME/run/spec
        group = folder.parent.relative_to(config_folder).as_posix()
        group = "" if group == "." else group.removesuffix("/run")
        for bench, seconds in bench_runs(folder).items():
            runs[(group, bench)] = seconds
    if not runs:
        raise LayoutError(f"no run folder under {config_folder}")
    return runs


def configuration_lines(folder, runs):
    lines = [f"{folder}", f"  {'bench':<32} {'runs':>5} {'mean s':>8} {'run-minutes':>12}"]
    count = 0
    minutes = 0.0
    for (group, bench), seconds in sorted(runs.items()):
        label = f"{bench} ({group})" if group else bench
        mean = sum(seconds) / len(seconds)
        lines.append(f"  {label:<32} {len(seconds):>5} {mean:>8.1f} {sum(seconds) / 60:>12.1f}")
        count += len(seconds)
        minutes += sum(seconds) / 60
    lines.append(f"  {'total':<32} {count:>5} {'':>8} {minutes:>12.1f}")
    return lines, count, minutes


def table(config_folders):
    """Printed table and the list of configurations that could not be read."""
    lines = []
    errors = []
    total_runs = 0
    total_minutes = 0.0
    for folder in config_folders:
        try:
            runs = configuration_runs(folder)
        except (LayoutError, OSError) as error:
            errors.append(str(error))
            continue
        found, count, minutes = configuration_lines(folder, runs)
        lines += found
        total_runs += count
        total_minutes += minutes

    # a total over fewer configurations than asked for would read as the whole CI
    if errors:
        lines.append(f"all configurations: no total, {len(errors)} of {len(config_folders)} could not be read")
    else:
        lines.append(f"all configurations: {total_runs} runs, {total_minutes:.1f} run-minutes")
    return "\n".join(lines), errors


def main(arguments):
    if not arguments:
        print("usage: python3 -m quadclk.runtime build/signoff/NAME ...", file=sys.stderr)
        return 2
    text, errors = table(arguments)
    print(text)
    for error in errors:
        print(f"run-minutes: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
