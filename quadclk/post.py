# Bench figures
import os
import re
import sys
from pathlib import Path

import numpy as np

from quadclk import measure

CLOCKS = ["ld0", "ld1", "ld2", "ld3"]
DUT = "xdut.xloops"
CORE = DUT + ".xcore"
BIAS = DUT + ".xbias"
GROUND = "0"
SETTLE = 4e-9

# fin of the decks when no row sets it
DECK_FIN = 2e9

# end of each deck's transient
WAKE_STOP = 38.2e-9
# least running window ahead of PD, and least run after wake, in the wake deck
LOCK_CYCLES = 4
AFTER_WAKE = 22e-9
# end of the wake deck's long power-down, and the window of its power-down current
DOWN_STOP = 601e-9
DOWN_WINDOW = 100e-9
# least run after wake when a row reads only the levels: the hold releases about 5 ns after
# PD falls, and the largest Vce came within 6 ns of wake at every crossing (time step note)
LEVELS_AFTER_WAKE = 12e-9


def quad_stop(frequency):
    return SETTLE + 4 / frequency


def jitter_stop(frequency):
    return 1.5e-9 + 2 / frequency


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return folder


def simulation_inputs():
    # the corner's header and the cells' netlist that a command bench includes in its own decks
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise measure.MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return header, netlist


def corner_value(name, default=None):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None:
        if default is None:
            raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(text)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def printed_figures(text):
    # every "name = value" line, repeated names as lists
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def load_names():
    return [f"v({clock}{leg})" for clock in CLOCKS for leg in "pn"]


def differential(table, prefix):
    return table[f"v({prefix}p)"] - table[f"v({prefix}n)"]


def hbt_nodes():
    # collector, base and emitter of each HBT group of the macro
    devices = []
    for k in range(4):
        devices.append(("vcc", f"{CORE}.p{k}", f"{CORE}.e{k}"))
        devices.append((f"{DUT}.a{k}n", f"{CORE}.e{k}", f"{CORE}.ta{k}"))
        devices.append((f"{DUT}.a{k}p", f"{CORE}.e{(k + 2) % 4}", f"{CORE}.tb{k}"))
        tail = f"{DUT}.xmid{k}.tail3"
        devices.append((f"{DUT}.b{k}n", f"{DUT}.a{k}p", tail))
        devices.append((f"{DUT}.b{k}p", f"{DUT}.a{k}n", tail))
    for k, phase in zip((0, 3, 2, 1), (0, 90, 180, 270)):
        tail = f"{DUT}.xout{k}.tail2"
        devices.append((f"ck{phase}n", f"{DUT}.b{k}p", tail))
        devices.append((f"ck{phase}p", f"{DUT}.b{k}n", tail))

    # bias cell: reference diode and the tail line's mirror
    devices.append((f"{BIAS}.vbe", f"{BIAS}.vbe", GROUND))
    devices.append((f"{BIAS}.qc", f"{BIAS}.vbe", f"{BIAS}.ve"))
    return devices


def level_names():
    names = set()
    for device in hbt_nodes():
        names.update(f"v({node})" for node in device if node != GROUND)
    return sorted(names)


def node_voltage(table, node):
    if node == GROUND:
        return np.zeros_like(table["time"]) if "time" in table else 0.0
    return table[f"v({node})"]


def largest_vce(table):
    # largest Vce over every HBT at each timepoint
    return np.max([node_voltage(table, collector) - node_voltage(table, emitter)
                   for collector, _, emitter in hbt_nodes()], axis=0)


def largest_vbc(table):
    # largest forward Vbc over every HBT and timepoint
    return max(float(np.max(node_voltage(table, base) - node_voltage(table, collector)))
               for collector, base, _ in hbt_nodes())


def transistor_levels(table):
    # largest Vce and forward Vbc over every HBT and timepoint
    return float(np.max(largest_vce(table))), largest_vbc(table)


def cml1_offset(table, time, start, stop):
    offsets = []
    for k in (0, 1):
        pair = table[f"v({CORE}.e{k})"] - table[f"v({CORE}.e{k + 2})"]
        offsets.append(abs(measure.cycle_mean(time, pair, start, stop)))
    return max(offsets)


def quad():
    folder = run_folder()
    frequency = corner_value("fin")
    vdd = corner_value("vdd")
    names = load_names()
    names += ["i(vcc)", "v(inp)", "v(inn)"] + level_names()
    table = measure.read_table(os.path.join(folder, "quad.dat"), names, until=quad_stop(frequency))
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

    # The servos settle far slower while switching, so a moving edge means the window reads an unsettled loop.
    reference = table["v(inp)"] - table["v(inn)"]
    report("drift_deg", measure.edge_drift(time, clocks, reference, frequency, SETTLE, stop))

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


def pd_edges(time, pd, vdd):
    # rising and falling mid-supply crossings of the PD pin
    rises = measure.crossings(time, pd, vdd / 2, "rise")
    falls = measure.crossings(time, pd, vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"PD crosses mid-supply {len(rises)} times rising and {len(falls)} falling, "
                                   "expected once each, rising first")
    return float(rises[0]), float(falls[0])


def down_current(path, vdd):
    # mean supply current over the last window of the long power-down
    table = measure.read_table(path, ["i(vcc)", "v(pd)"], until=DOWN_STOP)
    time = table["time"]
    rises = measure.crossings(time, table["v(pd)"], vdd / 2, "rise")
    if len(rises) != 1 or time[-1] - rises[0] < 5 * DOWN_WINDOW:
        raise measure.MeasureError(f"{path}: PD must rise once and stay high for {5 * DOWN_WINDOW * 1e9:.0f} ns")
    return -measure.cycle_mean(time, table["i(vcc)"], time[-1] - DOWN_WINDOW, time[-1])


def wake():
    folder = run_folder()
    frequency = corner_value("fin", DECK_FIN)
    vdd = corner_value("vdd")
    names = load_names()
    names += ["i(vcc)", "v(pd)", "v(inp)", "v(inn)"] + level_names()
    table = measure.read_table(os.path.join(folder, "wake.dat"), names, until=WAKE_STOP)
    time = table["time"]
    stop = time[-1]
    pd_rise, pd_fall = pd_edges(time, table["v(pd)"], vdd)
    lock_start = pd_rise - LOCK_CYCLES / frequency
    if lock_start < SETTLE or stop - pd_fall < AFTER_WAKE:
        raise measure.MeasureError(f"PD high {pd_rise * 1e9:.2f} to {pd_fall * 1e9:.2f} ns leaves no "
                                   f"{LOCK_CYCLES} cycles after {SETTLE * 1e9:.0f} ns of settling, or no "
                                   f"{AFTER_WAKE * 1e9:.0f} ns after wake")
    print(f"lock {lock_start * 1e9:.2f} to {pd_rise * 1e9:.2f} ns, PD high {pd_rise * 1e9:.2f} to "
          f"{pd_fall * 1e9:.2f} ns, run to {stop * 1e9:.2f} ns", flush=True)

    # supply current late in a long power-down, and just before wake
    # The early window ends before PD starts to fall, so no wake current enters it.
    report("pd_current_ua", down_current(os.path.join(folder, "wake_down.dat"), vdd) * 1e6)
    quiet = (pd_fall - 5.5e-9, pd_fall - 0.5e-9)
    current = -measure.cycle_mean(time, table["i(vcc)"], *quiet)
    report("pd_current_early_ua", current * 1e6)

    # output rest level while down
    inside = (time >= quiet[0]) & (time <= quiet[1])
    rest = max(np.max(np.abs(vdd - table[f"v(ck{phase}{leg})"][inside]))
               for phase in (0, 90, 180, 270) for leg in "pn")
    report("rest_mv", rest * 1e3)

    # wake time against the lock of the same run
    clocks = [differential(table, c) for c in CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]
    lock = measure.lock_phases(time, clocks, reference, frequency, lock_start, pd_rise)
    result = measure.wake_time(time, clocks, reference, frequency, pd_fall, 5.0, lock=lock)
    if result["settled"]:
        report("wake_ns", result["wake"] * 1e9)
    else:
        # A phase still moving 4 ns before the end counts as not awake in the whole window.
        print(f"phase still moves {result['drift_deg']:.2f} deg 4 ns before the end, or ends off its lock",
              flush=True)
        report("wake_ns", (stop - pd_fall) * 1e9)
    errors = measure.lock_error(time, clocks, reference, frequency, lock, stop - 4 / frequency, stop)
    print("error against the lock over the last four cycles: "
          + ", ".join(f"CK{90 * k} {error:+.3f} deg" for k, error in enumerate(errors)), flush=True)

    # levels over running, power-down and wake, and the final offset
    vce, vbc = transistor_levels(table)
    report("vce_max_v", vce)
    report("vbc_max_v", vbc)
    report("cml1_mean_mv", cml1_offset(table, time, stop - 4 / frequency, stop) * 1e3)


def wake_levels():
    # largest Vce and forward Vbc over running, power-down and wake, from a wake run that the row
    # ends early by its stop parameter, without the long power-down
    folder = run_folder()
    vdd = corner_value("vdd")
    stop = corner_value("stop")
    table = measure.read_table(os.path.join(folder, "wake.dat"), ["v(pd)"] + level_names(), until=stop)
    time = table["time"]
    pd_rise, pd_fall = pd_edges(time, table["v(pd)"], vdd)
    if pd_rise < SETTLE or time[-1] - pd_fall < LEVELS_AFTER_WAKE:
        raise measure.MeasureError(f"PD high {pd_rise * 1e9:.2f} to {pd_fall * 1e9:.2f} ns with the run ending at "
                                   f"{time[-1] * 1e9:.2f} ns leaves no {SETTLE * 1e9:.0f} ns of running ahead "
                                   f"of PD, or no {LEVELS_AFTER_WAKE * 1e9:.0f} ns after wake")
    largest = largest_vce(table)
    print(f"PD high {pd_rise * 1e9:.2f} to {pd_fall * 1e9:.2f} ns, run to {time[-1] * 1e9:.2f} ns, largest Vce at "
          f"{time[np.argmax(largest)] * 1e9:.2f} ns", flush=True)
    report("vce_max_v", float(np.max(largest)))
    report("vbc_max_v", largest_vbc(table))


# buffer that feeds each load
BUFFERS = [0, 3, 2, 1]
SLOPE_START = 6e-9


def first_lock(folder=None):
    # integrator slope and sampling-edge phase of each output, from a run with the integrators forced
    folder = Path(folder or run_folder())
    frequency = corner_value("fin", DECK_FIN)
    integrators = [f"v({DUT}.xservo{k}.int)" for k in range(4)]
    table = measure.read_table(folder / "first_lock.dat", load_names() + ["v(inp)", "v(inn)"] + integrators)
    time = table["time"]
    stop = time[-1]
    inside = (time >= SLOPE_START) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError(f"fewer than 10 points from {SLOPE_START * 1e9:.0f} ns to the end")
    print(f"window {SLOPE_START * 1e9:.0f} to {stop * 1e9:.1f} ns", flush=True)
    reference = table["v(inp)"] - table["v(inn)"]
    for clock, buffer in zip(CLOCKS, BUFFERS):
        level = table[integrators[buffer]]
        slope = np.polyfit(time[inside], level[inside], 1)[0]
        report("int_v", float(np.mean(level[inside])))
        report("int_slope_v_per_us", slope * 1e-6)
        report("phase_deg", measure.edge_phase(time, differential(table, clock), reference, frequency,
                                               SLOPE_START, stop))
FOLLOWER = ("xqf", "xmf", "xmh")
STAGES = ("input", "cml1", "mid", "cml2")


def noise_generators(path):
    # integrated output noise of every generator of a .noise run, in V rms
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for line in lines:
        match = re.match(r"^onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$", line)
        if match:
            rows.append((match.group(1) or "", float(match.group(2))))
    totals = [value for name, value in rows if not name]
    if len(totals) != 1:
        raise measure.MeasureError(f"{path} holds {len(totals)} total noise values, expected 1")

    # Keep the generators and drop the device sums, because the sums that
    # ngspice gives for compiled (OSDI) devices do not match their generators.
    names = {name for name, _ in rows if name}
    generators = [(name, value) for name, value in rows if name and _device_of(name, names)]
    if not generators or not all(np.isfinite(value) for _, value in generators):
        raise measure.MeasureError(f"{path} has no generator list or a value that is not finite")
    power = sum(value ** 2 for _, value in generators)
    if not np.isclose(np.sqrt(power), totals[0], rtol=1e-3):
        raise measure.MeasureError(f"{path}: generators add up to {np.sqrt(power):.4g} V, total is {totals[0]:.4g} V")
    return generators


def _device_of(name, names):
    parts = name.split("_")
    return any("_".join(parts[:i]) in names for i in range(1, len(parts)))


def core_devices(path):
    # device name to model and nets, for the flat netlist of an extracted core
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            terminals = [word.lower() for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (terminals[-1], set(terminals[:-1]))
    return devices


def pair_nets(buffer):
    return {f"ta{buffer}", f"tb{buffer}", f"rail{buffer}", f"steer{buffer}", f"a{buffer}p", f"a{buffer}n"}


def core_block(path, core):
    # lim_in instance and role of a core device: by name in the schematic, by its nets once extracted
    if path[0] == "xppf":
        return "xppf", None
    if re.match(r"^xin\d$", path[0]) and len(path) > 1:
        return path[0], "follower" if path[1].startswith(FOLLOWER) else "pair"
    model, nets = core.get(path[0], ("", set()))
    for buffer in range(4):
        if nets & pair_nets(buffer):
            return f"xin{buffer}", "pair"
    for buffer in range(4):
        if f"e{buffer}" in nets:
            return f"xin{buffer}", "follower"
    return ("xppf" if model in ("rppd", "cap_cmim") else "", None)


def stage_of(name, buffer, load, core=None):
    # stage of a generator for one buffer; "input" also holds every other buffer
    path = name.split(".")
    if len(path) == 1:
        return "source" if re.match(r"^rs[pn]_", name) else "input"
    path = path[1:]
    if path[0] == f"xload{load}":
        return "cml2"
    inside = DUT.split(".")
    if path[:len(inside)] != inside or len(path) < len(inside) + 2:
        return "input"
    block, device = path[len(inside):len(inside) + 2]
    if block == "xcore":
        block, role = core_block(path[len(inside) + 1:], core or {})
        return "cml1" if block == f"xin{buffer}" and role == "pair" else "input"
    if block == f"xmid{buffer}":
        return "mid"
    if block == f"xout{buffer}":
        return "cml2"

    # Any other per-buffer block (the offset servo) acts ahead of CML1's limiting.
    if re.match(rf"^x[a-z]+{buffer}$", block) and not re.match(r"^x(in|mid|out)\d$", block):
        return "cml1"
    return "input"


def stage_noise(generators, buffer, load, core=None):
    power = {}
    for name, value in generators:
        stage = stage_of(name, buffer, load, core)
        power[stage] = power.get(stage, 0.0) + value ** 2
    return power


def input_split(generators, buffer, load, core=None):
    # polyphase, followers and the rest of the input term, as shares of its power
    parts = {"polyphase": 0.0, "followers": 0.0, "other": 0.0}
    inside = CORE.split(".")
    for name, value in generators:
        if stage_of(name, buffer, load, core) != "input":
            continue
        path = name.split(".")[1:]
        block, role = core_block(path[len(inside):], core or {}) if path[:len(inside)] == inside else ("", None)
        if block == "xppf":
            parts["polyphase"] += value ** 2
        elif role == "follower":
            parts["followers"] += value ** 2
        else:
            parts["other"] += value ** 2
    total = sum(parts.values())
    return {part: power / total for part, power in parts.items()}


def crossing_slope(time, wave, name):
    edges = measure.crossings(time, wave, 0.0, "fall")
    if not len(edges):
        raise measure.MeasureError(f"{name} has no falling crossing")
    return abs(float(np.interp(edges[-1], time, np.gradient(wave, time))))


def jitter_table(folder, frequency):
    nodes = [f"v({CORE}.e{k})" for k in range(4)]
    nodes += [f"v({DUT}.{stage}{k}{leg})" for stage in "ab" for k in range(4) for leg in "pn"]
    return measure.read_table(folder / "jitter.dat", nodes + load_names(), until=jitter_stop(frequency))


def stage_runs(folder, table, buffer, load):
    # noise generators and crossing waveform of each stage of one buffer
    pair = "e02" if buffer % 2 == 0 else "e13"
    files = {"input": f"noise_{pair}.txt", "cml1": f"noise_a{buffer}.txt",
             "mid": f"noise_b{buffer}.txt", "cml2": f"noise_ld{load}.txt"}
    waves = {"input": table[f"v({CORE}.e{buffer})"] - table[f"v({CORE}.e{(buffer + 2) % 4})"],
             "cml1": differential(table, f"{DUT}.a{buffer}"),
             "mid": differential(table, f"{DUT}.b{buffer}"),
             "cml2": differential(table, CLOCKS[load])}
    return {stage: (noise_generators(folder / files[stage]), waves[stage]) for stage in STAGES}


def jitter(folder=None):
    folder = Path(folder or run_folder())
    table = jitter_table(folder, corner_value("fin", DECK_FIN))
    time = table["time"]
    core = core_devices(folder / "cells.spice")

    # Noise at the CML1 input over its slope covers everything ahead of CML1.
    # Each later stage adds its own generators at its own output over the slope
    # there, because the limiting stages amplify noise more than slope.
    totals = []
    for load, buffer in enumerate(BUFFERS):
        runs = stage_runs(folder, table, buffer, load)
        parts = {}
        for stage, (generators, wave) in runs.items():
            power = stage_noise(generators, buffer, load, core).get(stage, 0.0)
            if power <= 0:
                raise measure.MeasureError(f"no noise generator of stage {stage} of buffer {buffer}")
            parts[stage] = np.sqrt(power) / crossing_slope(time, wave, f"{stage} of buffer {buffer}")
        generators = runs["input"][0]
        source = np.sqrt(stage_noise(generators, buffer, load, core).get("source", 0.0))
        source /= crossing_slope(time, runs["input"][1], f"input of buffer {buffer}")
        split = input_split(generators, buffer, load, core)

        # report the stages, then their root sum of squares
        print(f"CK{90 * load} from buffer {buffer}: input {parts['input'] * 1e15:.1f} fs "
              f"(polyphase {split['polyphase']:.0%}, followers {split['followers']:.0%}, other {split['other']:.0%}), "
              f"CML1 {parts['cml1'] * 1e15:.1f} fs, middle pair {parts['mid'] * 1e15:.1f} fs, "
              f"CML2 and load {parts['cml2'] * 1e15:.1f} fs; the 50 ohm source, left out, gives {source * 1e15:.1f} fs",
              flush=True)
        for stage in STAGES:
            report(f"jitter_{stage}_fs", parts[stage] * 1e15)
        totals.append(float(np.sqrt(sum(value ** 2 for value in parts.values()))))
        report("jitter_fs", totals[-1] * 1e15)
    return totals


REPEAT_STOP = 506e-9
REPEAT_WINDOW = 2e-9


def pd_repeat(folder=None):
    # error against the lock at the end of every running stretch between short power-downs
    folder = Path(folder or run_folder())
    frequency = corner_value("fin", DECK_FIN)
    vdd = corner_value("vdd")
    integrators = [f"v({DUT}.xservo{k}.int)" for k in range(4)]
    table = measure.read_table(folder / "pd_repeat.dat", load_names() + ["v(pd)", "v(inp)", "v(inn)"] + integrators,
                               until=REPEAT_STOP)
    time = table["time"]
    rises = measure.crossings(time, table["v(pd)"], vdd / 2, "rise")
    falls = measure.crossings(time, table["v(pd)"], vdd / 2, "fall")
    if len(rises) < 2 or len(rises) != len(falls) or np.any(falls <= rises):
        raise measure.MeasureError(f"PD rises {len(rises)} and falls {len(falls)} times, expected pairs")
    clocks = [differential(table, clock) for clock in CLOCKS]
    reference = table["v(inp)"] - table["v(inn)"]
    lock = measure.lock_phases(time, clocks, reference, frequency, rises[0] - LOCK_CYCLES / frequency, rises[0])

    # each stretch ends at the next entry, the last at the end of the run
    ends = list(rises[1:]) + [time[-1]]
    errors = []
    for cycle, end in enumerate(ends, start=1):
        cycle_errors = measure.lock_error(time, clocks, reference, frequency, lock, end - REPEAT_WINDOW, end)
        held = [float(np.interp(end, time, table[name])) for name in integrators]
        errors.append(max(abs(error) for error in cycle_errors))
        print(f"after power-down {cycle}: error " + ", ".join(f"{error:+.3f}" for error in cycle_errors)
              + f" deg, spacing change {measure.spacing_change(cycle_errors):.3f} deg, integrators "
              + ", ".join(f"{value:.4f}" for value in held) + " V", flush=True)
    report("repeat_error_first_deg", errors[0])
    report("repeat_error_last_deg", errors[-1])
    report("repeat_count", len(errors))


def main(argv):
    benches = {"quad": quad, "wake": wake, "wake_levels": wake_levels, "jitter": jitter, "first_lock": first_lock,
               "pd_repeat": pd_repeat}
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
