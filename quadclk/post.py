# Bench figures
import os
import re
import sys

import numpy as np

from quadclk import measure

CLOCKS = ["ld0", "ld1", "ld2", "ld3"]
SETTLE = 4e-9
PD_RISE = 3.05e-9
PD_FALL = 23.15e-9

# fin of the decks when no row sets it
DECK_FIN = 2e9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return folder


def corner_value(name, default=None):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None:
        if default is None:
            raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(text)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def load_names():
    return [f"v({clock}{leg})" for clock in CLOCKS for leg in "pn"]


def differential(table, prefix):
    return table[f"v({prefix}p)"] - table[f"v({prefix}n)"]


def hbt_nodes():
    # collector, base and emitter of each HBT group of the macro
    devices = []
    for k in range(4):
        devices.append(("vcc", f"xdut.xloops.p{k}", f"xdut.xloops.e{k}"))
        devices.append((f"xdut.xloops.a{k}n", f"xdut.xloops.e{k}", f"xdut.xloops.xin{k}.ta"))
        devices.append((f"xdut.xloops.a{k}p", f"xdut.xloops.e{(k + 2) % 4}", f"xdut.xloops.xin{k}.tb"))
        tail = f"xdut.xloops.xmid{k}.tail3"
        devices.append((f"xdut.xloops.b{k}n", f"xdut.xloops.a{k}p", tail))
        devices.append((f"xdut.xloops.b{k}p", f"xdut.xloops.a{k}n", tail))
    for k, phase in zip((0, 3, 2, 1), (0, 90, 180, 270)):
        tail = f"xdut.xloops.xout{k}.tail2"
        devices.append((f"ck{phase}n", f"xdut.xloops.b{k}p", tail))
        devices.append((f"ck{phase}p", f"xdut.xloops.b{k}n", tail))
    return devices


def level_names():
    names = set()
    for device in hbt_nodes():
        names.update(f"v({node})" for node in device)
    return sorted(names)


def transistor_levels(table):
    # largest Vce and forward Vbc over every HBT and timepoint
    vce = []
    vbc = []
    for collector, base, emitter in hbt_nodes():
        vc = table[f"v({collector})"]
        vce.append(np.max(vc - table[f"v({emitter})"]))
        vbc.append(np.max(table[f"v({base})"] - vc))
    return max(vce), max(vbc)


def cml1_offset(table, time, start, stop):
    offsets = []
    for k in (0, 1):
        pair = table[f"v(xdut.xloops.e{k})"] - table[f"v(xdut.xloops.e{k + 2})"]
        offsets.append(abs(measure.cycle_mean(time, pair, start, stop)))
    return max(offsets)


def quad():
    folder = run_folder()
    frequency = corner_value("fin")
    vdd = corner_value("vdd")
    names = load_names()
    names += ["i(vcc)"] + level_names()
    table = measure.read_table(os.path.join(folder, "quad.dat"), names)
    time = table["time"]
    stop = time[-1]
    print(f"window {SETTLE * 1e9:.2f} to {stop * 1e9:.2f} ns at {frequency / 1e9:.2f} GHz", flush=True)

    # phase, duty and spacing at the loads
    clocks = [differential(table, c) for c in CLOCKS]
    figures = measure.phase_figures(time, clocks, frequency, SETTLE, stop)
    report("function_ok", figures["function_ok"])
    adjacent = figures["adjacent_deg"]
    report("adj_phase_deg", min(adjacent))
    report("adj_phase_deg", max(adjacent))
    duty = figures["duty_pct"]
    report("duty_pct", min(duty))
    report("duty_pct", max(duty))
    for pair, value in figures["spacing_deg"].items():
        report(f"spacing_{pair}_deg", value)

    # differential edge and single-ended swing at each load
    # The track-and-hold pair switches on P minus N, so the edge is taken on the difference.
    edges = [measure.edge_time(time, clock, SETTLE, stop) for clock in clocks]
    swings = [measure.swing(time, table[f"v({clock}{leg})"], SETTLE, stop) for clock in CLOCKS for leg in "pn"]
    report("edge_ps", max(edges) * 1e12)
    report("swing_mv", min(swings) * 1e3)

    # supply power
    current = -measure.cycle_mean(time, table["i(vcc)"], SETTLE, stop)
    report("power_mw", current * vdd * 1e3)

    # offset at the first pairs
    report("cml1_mean_mv", cml1_offset(table, time, SETTLE, stop) * 1e3)

    # transistor levels
    vce, vbc = transistor_levels(table)
    report("vce_max_v", vce)
    report("vbc_max_v", vbc)


def wake():
    folder = run_folder()
    frequency = corner_value("fin", DECK_FIN)
    vdd = corner_value("vdd")
    names = load_names()
    names += ["i(vcc)", "v(inp)", "v(inn)"] + level_names()
    table = measure.read_table(os.path.join(folder, "wake.dat"), names)
    time = table["time"]
    stop = time[-1]
    print(f"PD high {PD_RISE * 1e9:.1f} to {PD_FALL * 1e9:.1f} ns, run to {stop * 1e9:.1f} ns", flush=True)

    # supply current and output rest level while down
    # The window ends before PD starts to fall, so no wake current enters it.
    quiet = (PD_FALL - 5.5e-9, PD_FALL - 0.5e-9)
    current = -measure.cycle_mean(time, table["i(vcc)"], *quiet)
    report("pd_current_ua", current * 1e6)
    inside = (time >= quiet[0]) & (time <= quiet[1])
    rest = max(np.max(np.abs(vdd - table[f"v(ck{phase}{leg})"][inside]))
               for phase in (0, 90, 180, 270) for leg in "pn")
    report("rest_mv", rest * 1e3)

    # wake time against the input's phase
    clocks = [differential(table, c) for c in CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]
    result = measure.wake_time(time, clocks, reference, frequency, PD_FALL, 5.0)
    if result["settled"]:
        report("wake_ns", result["wake"] * 1e9)
    else:
        # A phase still moving 4 ns before the end counts as not awake in the whole window.
        print(f"phase still moves {result['drift_deg']:.2f} deg 4 ns before the end", flush=True)
        report("wake_ns", (stop - PD_FALL) * 1e9)

    # levels over running, power-down and wake, and the final offset
    vce, vbc = transistor_levels(table)
    report("vce_max_v", vce)
    report("vbc_max_v", vbc)
    report("cml1_mean_mv", cml1_offset(table, time, stop - 4 / frequency, stop) * 1e3)


def jitter():
    folder = run_folder()
    names = load_names()
    table = measure.read_table(os.path.join(folder, "jitter.dat"), names)
    time = table["time"]

    # output noise of each clock, in the order the deck printed them
    with open(os.path.join(folder, "run.log")) as log:
        noise = [float(value) for value in re.findall(r"^onoise_total\s*=\s*(\S+)", log.read(), re.M)]
    if len(noise) != len(CLOCKS):
        raise measure.MeasureError(f"expected {len(CLOCKS)} noise results in run.log, found {len(noise)}")

    # divide by the slope at the last falling crossing
    for k, clock in enumerate(CLOCKS):
        wave = differential(table, clock)
        edge = measure.crossings(time, wave, 0.0, "fall")
        if not len(edge):
            raise measure.MeasureError(f"{clock} has no falling crossing")
        slope = abs(np.interp(edge[-1], time, np.gradient(wave, time)))
        report("jitter_fs", noise[k] / slope * 1e15)


def main(argv):
    benches = {"quad": quad, "wake": wake, "jitter": jitter}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m quadclk.post " + "|".join(benches), file=sys.stderr)
        return 2
    try:
        benches[argv[1]]()
    except measure.MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
