# Datasheet plots
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from quadclk import measure
from quadclk.post import CLOCKS, LOCK_CYCLES, differential, load_names, pd_edges, printed_figures

HERE = Path(__file__).parent
CORNERS = ["tt", "slow", "slow_cold", "fast"]
FREQUENCIES = [1.6e9, 2.0e9, 2.4e9]
PAIRS = measure.PAIRS
LABELS = ["CK0", "CK90", "CK180", "CK270"]


def figures(path):
    try:
        values = printed_figures(Path(path).read_text())
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if not values:
        raise SystemExit(f"{path} holds no figures")
    return values


def spacing_of(folder, log="post.log"):
    values = figures(folder / log)
    try:
        return [values[f"spacing_{pair}_deg"][0] for pair in PAIRS]
    except KeyError:
        raise SystemExit(f"{folder} has no spacing figures")


def quad_folder(run, corner, frequency, sample=None):
    name = f"{corner}_fin_{frequency:.1f}" + (f"_sample_{sample}" if sample else "")
    folder = run / "spec" / "quad" / name
    if not folder.is_dir():
        raise SystemExit(f"missing run folder {folder}")
    return folder


def limits(axis, low, high):
    for level in (low, high):
        axis.axhline(level, color="red", linestyle="--", linewidth=0.8)


def finish(figure, axis, output, source):
    axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(output, dpi=80)
    plt.close(figure)
    print(f"wrote {output}", flush=True)


def plot_corners(run, source):
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    for number, corner in enumerate(CORNERS):
        for k, frequency in enumerate(FREQUENCIES):
            spacing = spacing_of(quad_folder(run, corner, frequency))
            offset = (number - 1.5) * 0.03
            axis.plot([frequency / 1e9 + offset] * 4, spacing, "o", color=f"C{number}", markersize=4,
                      label=corner if k == 0 else None)
    limits(axis, 87, 93)
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("adjacent spacing (deg)")
    axis.set_title("Adjacent spacing of the four outputs, extracted core")
    axis.legend(ncol=4, fontsize=8, loc="upper center")
    axis.set_ylim(86, 94)
    finish(figure, axis, HERE / "spacing_corners.png", source)


def lock_samples(run, corner):
    folders = sorted((run / "spec" / "quad_lock").glob(f"{corner}_fin_2000000000.0_sample_*"))
    if len(folders) != 30:
        raise SystemExit(f"expected 30 mismatch samples at {corner} in {run}, found {len(folders)}")
    values = np.array([spacing_of(folder, "command.log") for folder in folders])
    return values - values.mean(axis=0)


def plot_histograms(run, lock, source, lock_source):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2))
    for axis, spread, title in ((axes[0], lock_samples(run, "slow"), "slow"), (axes[1], lock_samples(lock, "tt"), "typical")):
        sigma = spread.std(axis=0, ddof=1)
        bins = np.arange(-2.5, 2.51, 0.1)
        axis.hist(spread.ravel(), bins=bins, color="C0")

        # normal curves at the measured sigma and at the 0.7 deg limit, for the same count
        grid = np.linspace(-2.5, 2.5, 201)
        scale = spread.size * 0.1
        for width, style, name in ((np.sqrt(np.mean(sigma ** 2)), "-", "measured"), (0.7, "--", "limit")):
            density = np.exp(-0.5 * (grid / width) ** 2) / (width * np.sqrt(2 * np.pi))
            axis.plot(grid, scale * density, style, color="black" if name == "measured" else "red",
                      linewidth=1, label=f"normal, sigma {width:.2f} deg ({name})")
        axis.legend(fontsize=6, loc="upper left")
        axis.set_title(f"{title}, 30 samples, sigma {sigma.min():.3f} to {sigma.max():.3f} deg", fontsize=9)
        axis.set_xlabel("spacing minus its mean (deg)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("count, four spacings per sample")
    figure.text(0.01, 0.01, f"Servos at their running lock. Slow {source}.\nTypical {lock_source}.\n"
                "Curves are normal densities for the sample count.", fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.13, 1, 1))
    figure.savefig(HERE / "skew_histogram.png", dpi=80)
    plt.close(figure)
    print(f"wrote {HERE / 'skew_histogram.png'}", flush=True)


def plot_wake(run, source):
    folder = run / "spec" / "wake" / "tt"
    table = measure.read_table(folder / "wake.dat", load_names() + ["v(pd)", "v(inp)", "v(inn)"])
    time = table["time"]
    reference = table["v(inp)"] - table["v(inn)"]
    marks = measure.crossings(time, reference, 0.0, "fall")
    pd_rise, pd_fall = pd_edges(time, table["v(pd)"], float(np.max(table["v(pd)"])))
    clocks = [differential(table, clock) for clock in CLOCKS]
    lock = measure.lock_phases(time, clocks, reference, 2e9, pd_rise - LOCK_CYCLES / 2e9, pd_rise)
    wake = figures(folder / "post.log").get("wake_ns")
    if not wake:
        raise SystemExit(f"{folder} has no wake time")
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    largest = 0.0
    for k, (label, clock) in enumerate(zip(LABELS, clocks)):
        edges, error = measure.settling_error(time, clock, marks, 2e9, pd_fall, label, lock[k])
        axis.plot((edges - pd_fall) * 1e9, error, ".-", label=label, markersize=3 + k, linewidth=0.8,
                  marker="os^v"[k], fillstyle="none")
        largest = max(largest, float(np.max(np.abs(error))))
    limits(axis, -5, 5)
    axis.axvline(20, color="red", linestyle=":", linewidth=0.8)
    axis.axvline(wake[0], color="black", linestyle="-.", linewidth=0.8)
    axis.annotate(f"wake {wake[0]:.2f} ns", (wake[0], 0.8 * largest), xytext=(6, 0), textcoords="offset points",
                  fontsize=8)
    axis.set_xlabel("time after PD falls (ns)")
    axis.set_ylabel("sampling-edge error against the lock (deg)")
    axis.set_title("Wake from power-down, typical, extracted core")
    axis.set_ylim(-1.1 * largest, 1.1 * largest)
    axis.legend(ncol=4, fontsize=8, loc="lower right")
    finish(figure, axis, HERE / "wake_phase.png", source)


def plot_model(run, model, source):
    data = json.loads((model / "model.json").read_text())
    frequency = np.array([point["frequency"] for point in data["curve"]]) / 1e9
    figure, axis = plt.subplots(figsize=(6.5, 3.6))

    # Opposite spacings nearly coincide, so the first two are drawn wide and dashed under the others.
    styles = [dict(linewidth=3.5, alpha=0.45), dict(linewidth=3.5, alpha=0.45),
              dict(linewidth=1, linestyle="--"), dict(linewidth=1, linestyle="--")]
    markers = ["o", "s", "^", "v"]
    for k, pair in enumerate(PAIRS):
        axis.plot(frequency, [point["spacing"][pair] for point in data["curve"]], color=f"C{k}",
                  label=f"model {pair}", **styles[k])
        measured = [spacing_of(quad_folder(run, "tt", f))[k] for f in FREQUENCIES]
        axis.plot(np.array(FREQUENCIES) / 1e9 + (k - 1.5) * 0.008, measured, markers[k], color=f"C{k}",
                  markersize=4, label=f"transistors {pair}")
    limits(axis, 87, 93)
    axis.set_xlabel("input frequency (GHz)")
    axis.set_ylabel("adjacent spacing (deg)")
    axis.set_title("Model (lines) against extracted transistors (markers), typical")
    axis.set_ylim(86.5, 93.5)
    axis.legend(ncol=4, fontsize=7, loc="lower center")
    finish(figure, axis, HERE / "model_vs_transistors.png", source)


def plot_spectrum(model, source):
    data = json.loads((model / "model.json").read_text())
    frequency = np.array(data["spectrum_hz"]) / 1e9
    power = np.maximum(np.array(data["spectrum_db"], dtype=float), -160)
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    axis.plot(frequency, power, linewidth=0.6)
    for image, level in data["spurs"]:
        axis.annotate(f"{level:.1f} dBc", (image / 1e9, level), fontsize=7, textcoords="offset points",
                      xytext=(4, 4))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("power (dB below the input)")
    axis.set_title(f"Model output spectrum, {data['input_hz'] / 1e9:.4f} GHz input at 8 GS/s")
    axis.set_ylim(-130, 5)
    finish(figure, axis, HERE / "model_spectrum.png", source)


def plot_clocks(run, source):
    folder = quad_folder(run, "tt", 2e9)
    table = measure.read_table(folder / "quad.dat", load_names())
    time = table["time"]
    figure, axis = plt.subplots(figsize=(6.5, 3.0))
    for label, clock in zip(LABELS, CLOCKS):
        axis.plot(time * 1e9, differential(table, clock) * 1e3, label=label, linewidth=1)
    axis.set_xlim(4, time[-1] * 1e9)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("P minus N at the load (mV)")
    axis.set_title("Four phases at 2 GHz, typical, extracted core")
    axis.legend(loc="upper right", ncol=4, fontsize=8)
    finish(figure, axis, HERE / "quad_tt.png", source)


# commands that make the run folders
MAKERS = {
    "run": "signoff run signoff/quadclk.toml",
    "lock": "signoff sim signoff/quadclk.toml quad_lock --corner tt --at fin=2e9 --samples 30 --out build/signoff/lock_tt",
}


def check_folder(folder, kind):
    if not (folder / "spec").is_dir():
        raise SystemExit(f"{folder} holds no run: make it with `{MAKERS[kind]}`, then name that run")


# plot from the run folders given on the command line
def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from a whole run")
    parser.add_argument("run", type=Path, help="folder of a whole run of signoff/quadclk.toml")
    parser.add_argument("lock", type=Path, help="folder of a 30-sample quad_lock run at tt")
    parser.add_argument("--name", required=True, help="the whole run, as the plots name it")
    parser.add_argument("--lock-name", required=True, help="the quad_lock run at tt, as the plots name it")
    args = parser.parse_args(argv)
    check_folder(args.run, "run")
    check_folder(args.lock, "lock")

    source = f"From the {args.name}"
    print("plotting clocks, corners, histograms, wake and model", flush=True)
    plot_clocks(args.run, source)
    plot_corners(args.run, source)
    plot_histograms(args.run, args.lock, f"from the {args.name}", f"from the {args.lock_name}")
    plot_wake(args.run, source)
    plot_model(args.run, args.run / "spec" / "model" / "tt", source)
    plot_spectrum(args.run / "spec" / "model" / "tt", source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
