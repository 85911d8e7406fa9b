# Error and noise model of the macro
import contextlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from quadclk import interleave, measure, polyphase, post
from quadclk.post import report
from quadclk.node_caps import capacitor
from quadclk.polyphase import ModelError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCIES = np.linspace(1.6e9, 2.4e9, 17)
MAIN = 2e9
DRIVE = 0.3
SETTLE = 4e-9

# buffer input amplitudes, peak differential at the source, in the order that the buffer deck steps
# through them, two cycles each; the deck has exactly five
LEVELS = (0.12, 0.10, 0.14, 0.11, 0.13)
LEVEL_CYCLES = 2

# kit capacitor added on P1 in both views, about 10 fF
PROBE = "xprobe p1 vss cap_cmim w=2.53u l=2.53u"

# buffer that makes each output, in sampling order
BUFFER_OF_CLOCK = post.BUFFERS

# converter
RATE = interleave.RATE
INPUT = 1.9e9
LENGTH = 1 << 14
SEED = 1


# Simulation

def deck_text(title, body, header, netlist=None, extra=()):
    lines = [title, f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    lines += list(extra)
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join(lines) + "\n" + body.split("\n", 1)[1]


def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"simulating {name}", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in output.splitlines() if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or failed:
        raise ModelError(f"{name} failed (exit {result.returncode}): {failed[:1] or 'see its log'}")


def bench(name):
    return (ROOT / "benches" / name).read_text()


def read_columns(path, names):
    # wrdata table of an ac sweep on the model's frequencies
    try:
        columns = measure.read_table(path, names, axis="frequency")
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    if len(columns["frequency"]) != len(FREQUENCIES) or not np.allclose(columns["frequency"], FREQUENCIES):
        raise ModelError(f"{path} is not on the model's frequencies")
    return columns


def sweep():
    return f".param points={len(FREQUENCIES)} fstart={FREQUENCIES[0]:g} fstop={FREQUENCIES[-1]:g}"


# Polyphase devices

def devices_deck(types):
    # each device type twice, driven from either end, both ends at VCC
    lines = ["quadclk polyphase devices", "vbias bias 0 {vdd}"]
    names = []
    for k, (kind, (width, length)) in enumerate(types):
        for side in (1, 2):
            first, second = f"d{k}s{side}a", f"d{k}s{side}b"
            lines.append(f"v{k}s{side}a {first} bias ac {1 if side == 1 else 0}")
            lines.append(f"v{k}s{side}b {second} bias ac {1 if side == 2 else 0}")
            body = " 0 rppd" if kind == "rppd" else " cap_cmim"
            tail = " b=0" if kind == "rppd" else ""
            lines.append(f"x{k}s{side} {first} {second}{body} w={width:g} l={length:g} m=1{tail}")
            for end in "ab":
                names += [f"d{k}s{side}{end}_re", f"d{k}s{side}{end}_im"]
    lines.append(sweep())
    lines.append(".ac lin {points} {fstart} {fstop}")
    lines += [".control", "set num_threads=1", "run"]
    for k in range(len(types)):
        for side in (1, 2):
            for end in "ab":
                source = f"v{k}s{side}{end}"
                lines.append(f"let d{k}s{side}{end}_re = real(-i({source}))")
                lines.append(f"let d{k}s{side}{end}_im = imag(-i({source}))")
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata devices.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def two_ports(folder, header, types):
    body, names = devices_deck(types)
    simulate(folder, "devices", deck_text("quadclk polyphase devices", body, header))
    columns = read_columns(folder / "devices.dat", names)

    # port currents for a drive at end a (side 1) and at end b (side 2)
    table = []
    for index in range(len(FREQUENCIES)):
        per_type = {}
        for k, device in enumerate(types):
            def current(side, end):
                return columns[f"d{k}s{side}{end}_re"][index] + 1j * columns[f"d{k}s{side}{end}_im"][index]
            per_type[device] = np.array([[current(1, "a"), current(2, "a")],
                                         [current(1, "b"), current(2, "b")]])
        table.append(per_type)
    return table


# First pairs of the extracted core

LANE_PORTS = ([f"p{k}" for k in range(4)] + [f"e{k}" for k in range(4)]
              + [f"a{k}{leg}" for k in range(4) for leg in "pn"] + ["nb", "holdb"]
              + [f"{name}{k}" for name in ("ca", "cb", "pb") for k in range(4)] + ["vcc", "vss"])
SUPPLIES = {"vcc", "vss", "0"}


def core_ports(lines):
    # port list of the core subcircuit, continuation lines joined
    ports = None
    for line in lines:
        fields = line.lower().split()
        if fields[:2] == [".subckt", "core"]:
            ports = fields[2:]
        elif ports is not None and line.startswith("+"):
            ports += line[1:].lower().split()
        elif ports is not None:
            return ports
    raise ModelError("the netlist holds no core subcircuit")


def lanes_cell(lines):
    """The extracted core without its polyphase, as subcircuit lanes, its P and E nodes as ports.

    The nodal solve owns the polyphase devices and every wiring capacitor between its own nodes.
    A capacitor from a polyphase node to a lane net is kept on the lane side to ground, except
    one from a P node to an emitter, which belongs to the follower's input admittance.
    """
    ports = core_ports(lines)
    expected = set(LANE_PORTS) - {f"p{k}" for k in range(4)} - {f"e{k}" for k in range(4)}
    if set(ports) != expected | set(polyphase.INPUTS):
        raise ModelError(f"the core's ports are not those the lanes expect: {' '.join(ports)}")
    network = set(polyphase.NODES)
    polyphase_devices, _ = polyphase.read_core(lines)
    dropped = {device["name"] for device in polyphase_devices}
    body = [f".subckt lanes {' '.join(LANE_PORTS)}"]
    moved = inert = 0
    for line in polyphase.core_lines(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0] in dropped:
            continue
        if fields[0][0] in "Cc":
            try:
                first, second, value = capacitor(line)
            except ValueError as error:
                raise ModelError(str(error)) from None
            if first in network and second in network:
                continue
            if first in network or second in network:
                near, far = (first, second) if first in network else (second, first)
                if far in SUPPLIES:
                    continue
                if not (near in polyphase.LOADS and far in polyphase.FOLLOWERS):
                    body.append(f"{fields[0]} {far} vss {value:.6g}")
                    moved += 1
                    continue
            body.append(line)
            continue
        nodes = [field.lower() for field in fields[1:]]
        nodes = nodes[:next((i for i, field in enumerate(nodes) if "=" in field), len(nodes)) - 1]
        if network & set(nodes) - set(polyphase.LOADS):
            raise ModelError(f"a device other than the polyphase's own sits on its inner nodes: {line}")

        # a dummy with every terminal on one net carries nothing and only costs time
        if fields[0][0] in "Xx" and len(set(nodes)) == 1:
            inert += 1
            continue
        body.append(line)
    body.append(".ends lanes")
    print(f"lanes: {len(body) - 2} elements of the extracted core, {len(dropped)} polyphase devices and "
          f"{inert} dummies left out, {moved} capacitors to the polyphase moved to ground", flush=True)
    return "\n".join(body) + "\n"


# Follower loads

def follower_loads(folder, header, netlist, lanes):
    text = deck_text("quadclk follower input admittance", bench("model/follower.sp"), header, netlist,
                     [f".include {lanes}", sweep()])
    simulate(folder, "follower", text)
    names = []
    for quantity in "yg":
        for k in range(4):
            names += [f"real({quantity}{k})", f"imag({quantity}{k})"]
    columns = read_columns(folder / "follower.dat", names)
    loads, gains = [], []
    for index in range(len(FREQUENCIES)):
        def value(quantity, k):
            return columns[f"real({quantity}{k})"][index] + 1j * columns[f"imag({quantity}{k})"][index]
        loads.append({f"p{k}": value("y", k) for k in range(4)})
        gains.append({f"p{k}": value("g", k) for k in range(4)})
    return loads, gains


# Buffer delay against amplitude

def fundamental(time, wave, frequency, start, stop):
    """Phasor V of the fundamental, wave = Re(V exp(j w t)), over whole cycles."""
    cycles = int(np.floor((stop - start) * frequency + 1e-6))
    if cycles < 1:
        raise ModelError("the window holds no whole cycle")
    stop = start + cycles / frequency
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    v = np.interp(t, time, wave)
    omega = 2 * np.pi * frequency
    cosine = 2 * frequency / cycles * np.trapezoid(v * np.cos(omega * t), t)
    sine = 2 * frequency / cycles * np.trapezoid(v * np.sin(omega * t), t)
    return cosine - 1j * sine


def reference_time(phasor, frequency):
    # rising zero crossing of Re(V exp(j w t)), within one period
    omega = 2 * np.pi * frequency
    return ((-np.pi / 2 - np.angle(phasor)) / omega) % (1 / frequency)


def buffer_points(table, frequency, start, stop):
    """Input amplitude and delay to the falling crossing at the load, for each buffer.

    The inputs of buffers 0 and 2 hold their amplitude from start to stop, those of buffers 1 and 3
    from a quarter period earlier. A fall counts when the input crossing that it follows comes at
    least 3/8 period after the buffer's start and the fall itself comes 1/8 period before its stop,
    because a step of amplitude moves every edge that it overlaps.
    """
    time = table["time"]
    period = 1 / frequency
    cycles = int(np.floor((stop - start) / period + 1e-6)) - 1
    if cycles < 1:
        raise ModelError("an amplitude is held for less than two cycles")
    points = []
    for k in range(4):
        shift = -period / 4 if k % 2 else 0.0
        first, last = start + shift, stop + shift
        wave = table[f"v(p{k})"] - table[f"v(p{(k + 2) % 4})"]
        phasor = fundamental(time, wave, frequency, first + period / 2, first + (cycles + 0.5) * period)
        reference = reference_time(phasor, frequency)
        output = table[f"v(ld{k}p)"] - table[f"v(ld{k}n)"]
        falls = measure.crossings(time, output, 0.0, "fall")
        delays = (falls - reference) % period
        kept = (falls - delays >= first + 3 * period / 8) & (falls <= last - period / 8)
        if not np.any(kept):
            raise ModelError(f"buffer {k} has no falling crossing at a steady amplitude")

        # circular mean, so a delay near a whole period does not split
        angle = np.angle(np.mean(np.exp(2j * np.pi * delays[kept] / period)))
        points.append((abs(phasor), (angle % (2 * np.pi)) * period / (2 * np.pi)))
    return points


def amplitude_steps(frequency):
    """The deck's first, a whole period at or after the settling time, and the deck's end.

    The first amplitude is read over the cycle that ends at first, and amplitude i starts at
    first + (2 i - 1) periods.
    """
    period = 1 / frequency
    first = np.ceil(SETTLE * frequency - 1e-6) * period
    return first, first + (LEVEL_CYCLES * len(LEVELS) - 1) * period


def buffer_delay(folder, header, netlist, lanes, frequency):
    """Delay against amplitude of each buffer, one fit per lane."""
    first, stop = amplitude_steps(frequency)
    amplitudes = " ".join(f"amp{k}={amplitude:g}" for k, amplitude in enumerate(LEVELS))
    text = deck_text("quadclk buffer delay against input amplitude", bench("model/buffer.sp"), header, netlist,
                     [f".include {lanes}", f".param fin={frequency:g} first={first:.12g} {amplitudes}"])
    simulate(folder, "buffer", text)
    names = [f"v(p{k})" for k in range(4)] + [f"v(ld{k}{leg})" for k in range(4) for leg in "pn"]
    try:
        table = measure.read_table(folder / "buffer.dat", names, until=stop)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    points = [[] for _ in range(4)]
    period = 1 / frequency
    for level in range(len(LEVELS)):
        start = first + (LEVEL_CYCLES * level - 1) * period
        for k, point in enumerate(buffer_points(table, frequency, start, start + LEVEL_CYCLES * period)):
            points[k].append(point)
    return [fit_delay(lane) for lane in points]


def fit_delay(points):
    """Delay against amplitude as a quadratic, from at least four points."""
    amplitudes = np.array([amplitude for amplitude, _ in points])
    delays = np.array([delay for _, delay in points])
    if len(points) < 4 or np.ptp(amplitudes) < 0.1 * np.mean(amplitudes):
        raise ModelError("too few buffer points, or too narrow a spread of amplitude, to fit a delay")
    coefficients = np.polyfit(amplitudes, delays, 2)
    residual = delays - np.polyval(coefficients, amplitudes)
    return {"coefficients": coefficients, "points": points, "residual": float(np.max(np.abs(residual))),
            "range": (float(amplitudes.min()), float(amplitudes.max()))}


def delay_at(fit, amplitude):
    low, high = fit["range"]
    if not low * 0.9 <= amplitude <= high * 1.1:
        raise ModelError(f"amplitude {amplitude * 1e3:.1f} mV lies outside the buffer points")
    return float(np.polyval(fit["coefficients"], amplitude))


# Sampling times and spacings

def spacings(times, frequency):
    """Adjacent spacing in degrees, CK0 to CK90 and so on, from each output's sampling time."""
    degrees = 360 * frequency
    return {pair: float(((times[int(pair[1])] - times[int(pair[0])]) * degrees) % 360)
            for pair in measure.PAIRS}


def model_times(inputs, frequency, fits):
    # each output's sampling time: the buffer input's crossing plus that buffer's delay at its amplitude
    if len(fits) != 4:
        raise ModelError("the model needs one delay fit per buffer")
    times = []
    for buffer in BUFFER_OF_CLOCK:
        phasor = inputs[buffer]
        times.append(reference_time(phasor, frequency) + delay_at(fits[buffer], abs(phasor)))
    return times


def polyphase_nodes(devices, ports, capacitors, loads, gains, index):
    return polyphase.node_voltages(FREQUENCIES[index], devices, ports[index], capacitors,
                                   loads[index], gains[index], DRIVE)


def model_spacing(devices, ports, capacitors, loads, gains, index, fits):
    voltages = polyphase_nodes(devices, ports, capacitors, loads, gains, index)
    inputs = polyphase.buffer_inputs(voltages)
    return spacings(model_times(inputs, FREQUENCIES[index], fits), FREQUENCIES[index]), inputs, voltages


def changes(before, after):
    return {pair: after[pair] - before[pair] for pair in measure.PAIRS}


def worst_error(model, measured):
    """Largest difference in adjacent spacing between two views, in degrees."""
    if set(model) != set(measure.PAIRS) or set(measured) != set(measure.PAIRS):
        raise ModelError("both views need the four spacings 01, 12, 23 and 30")
    return max(abs(model[pair] - measured[pair]) for pair in measure.PAIRS)


def skews_from_spacings(spacing, frequency):
    # sampling-time error of each output against ideal quarter-period steps
    phases = np.cumsum([0.0] + [spacing[pair] for pair in measure.PAIRS[:3]])
    errors = (phases - 90 * np.arange(4)) / (360 * frequency)
    return list(errors - np.mean(errors))


# Transistor reference

FIN_PARAM = re.compile(r"^(\.param\s+fin=)2e9(?=\s)", re.M)


def at_frequency(body, frequency):
    # the four-phase deck sets fin=2e9 first on its .param line; other parameters may follow
    if len(FIN_PARAM.findall(body)) != 1:
        raise ModelError("the four-phase deck no longer sets fin=2e9 once, first on a .param line")
    return FIN_PARAM.sub(rf"\g<1>{frequency:g}", body)


def cml1_names():
    return [f"v({post.CORE}.e{k})" for k in range(4)]


def cml1_amplitudes(table, frequency, start, stop):
    """Peak fundamental of E(k) - E(k+2) at each CML1 input, in volts."""
    amplitudes = []
    for k in range(4):
        wave = table[f"v({post.CORE}.e{k})"] - table[f"v({post.CORE}.e{(k + 2) % 4})"]
        amplitudes.append(float(abs(fundamental(table["time"], wave, frequency, start, stop))))
    return amplitudes


def model_amplitudes(voltages, gains):
    # each follower output is its P node times the follower's simulated gain
    emitters = [gains[f"p{k}"] * voltages[f"p{k}"] for k in range(4)]
    return [float(abs(emitters[k] - emitters[(k + 2) % 4])) for k in range(4)]


def amplitude_error(model, measured):
    """Largest relative difference of the CML1 input amplitudes, in percent."""
    if len(model) != 4 or len(measured) != 4:
        raise ModelError("both views need the amplitude at four CML1 inputs")
    if min(measured) <= 0 or not np.all(np.isfinite(list(model) + list(measured))):
        raise ModelError("a CML1 input amplitude is zero or not a number")
    return max(abs(ours / theirs - 1) * 100 for ours, theirs in zip(model, measured))


def transistors(folder, header, netlist, frequency):
    body = at_frequency(bench("quad.sp"), frequency)
    simulate(folder, "quad", deck_text("quadclk four-phase run", body, header, netlist))
    try:
        table = measure.read_table(folder / "quad.dat", post.load_names() + cml1_names(),
                                   until=post.quad_stop(frequency))
        clocks = [post.differential(table, clock) for clock in post.CLOCKS]
        figures = measure.phase_figures(table["time"], clocks, frequency, post.SETTLE, table["time"][-1])
    except measure.MeasureError as error:
        raise ModelError(f"transistor run: {error}") from None
    if not figures["function_ok"]:
        raise ModelError("the transistor run does not give four ordered phases")
    return figures["spacing_deg"], cml1_amplitudes(table, frequency, post.SETTLE, table["time"][-1])


def jitter(folder, header, netlist):
    simulate(folder, "jitter", deck_text("quadclk additive jitter estimate", bench("jitter.sp"), header, netlist))
    shutil.copy(netlist, folder / "cells.spice")

    # keep the stage figures in the run folder, out of the model's own figures
    with open(folder / "post.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            return post.jitter(folder)
        except measure.MeasureError as error:
            raise ModelError(f"jitter run: {error}") from None


def with_probe(lines):
    """Netlist lines with the probe capacitor added inside the core subcircuit."""
    inside = heading = False
    ports = []
    for number, line in enumerate(lines):
        fields = line.lower().split()
        if fields[:2] == [".subckt", "core"]:
            inside = heading = True
            ports = fields[2:]
        elif heading and line.startswith("+"):
            ports += line[1:].lower().split()
        elif inside and fields[:1] == [".ends"]:
            if "vss" not in ports:
                raise ModelError("the core subcircuit has no VSS port for the probe capacitor")
            return lines[:number] + [PROBE] + lines[number:]
        else:
            heading = False
    raise ModelError("the netlist holds no complete core subcircuit for the probe capacitor")


# Converter

def converter(skews, jitter_s):
    frequency = interleave.coherent_input(INPUT, RATE, LENGTH)
    samples = interleave.record(frequency, RATE, skews, [1.0] * 4, jitter_s, LENGTH, SEED)
    figures = interleave.figures(samples, RATE, frequency)
    return frequency, samples, figures


def main():
    folder = Path(post.run_folder())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    frequency = post.corner_value("fin", post.DECK_FIN)
    index = int(np.argmin(abs(FREQUENCIES - frequency)))
    if abs(FREQUENCIES[index] - frequency) > 1e3:
        raise ModelError(f"fin {frequency:g} Hz is not on the model's frequencies")
    main_run = index == int(np.argmin(abs(FREQUENCIES - MAIN)))
    blocks = folder / "blocks"

    # polyphase devices and wiring from the extracted core, and the same core with the probe
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {netlist}: {error}") from error
    devices, capacitors = polyphase.read_core(lines)
    probed = folder / "probed.spice"
    probed.write_text("\n".join(with_probe(lines)) + "\n")
    probe_devices, _ = polyphase.read_core(probed.read_text().splitlines())
    types = polyphase.device_types(probe_devices)
    print(f"core: {len(devices)} polyphase devices of {len(types)} sizes with the probe, "
          f"{len(capacitors)} wiring capacitors", flush=True)

    # block simulations at this corner, the first pairs taken from the extracted core
    lanes = blocks / "lanes.spice"
    blocks.mkdir(parents=True, exist_ok=True)
    lanes.write_text(lanes_cell(lines))
    ports = two_ports(blocks, header, types)
    loads, gains = follower_loads(blocks, header, netlist, lanes)
    fits = buffer_delay(blocks, header, netlist, lanes, FREQUENCIES[index])
    for buffer, fit in enumerate(fits):
        middle = np.mean(fit["range"])
        slope = np.polyval(np.polyder(fit["coefficients"]), middle)
        print(f"buffer {buffer} delay at {FREQUENCIES[index] / 1e9:.2f} GHz and {middle * 1e3:.0f} mV: "
              f"{delay_at(fit, middle) * 1e12:.3f} ps, slope {slope * 1e12:.1f} fs/mV, "
              f"fit residual {fit['residual'] * 1e15:.1f} fs over {len(fit['points'])} points", flush=True)
    load = loads[index]["p0"]
    print(f"follower input at {FREQUENCIES[index] / 1e9:.2f} GHz: {1 / load.real:.0f} ohm in parallel with "
          f"{load.imag / (2 * np.pi * FREQUENCIES[index]) * 1e15:.1f} fF", flush=True)

    # model and transistors at fin
    model, inputs, voltages = model_spacing(devices, ports, capacitors, loads, gains, index, fits)
    measured, measured_amplitudes = transistors(folder / "quad", header, netlist, FREQUENCIES[index])
    for pair in measure.PAIRS:
        print(f"spacing {pair} at {FREQUENCIES[index] / 1e9:.2f} GHz: model {model[pair]:.3f} deg, "
              f"transistors {measured[pair]:.3f} deg", flush=True)
    report("model_error_deg", worst_error(model, measured))

    # signal at each CML1 input, E(k) - E(k+2)
    amplitudes = model_amplitudes(voltages, gains[index])
    for k in range(4):
        print(f"CML1 input {k} at {FREQUENCIES[index] / 1e9:.2f} GHz: model {amplitudes[k] * 1e3:.2f} mV, "
              f"transistors {measured_amplitudes[k] * 1e3:.2f} mV", flush=True)
    report("amplitude_error_pct", amplitude_error(amplitudes, measured_amplitudes))
    if not main_run:
        return 0
    report("buffer_delay_ps", float(np.mean([delay_at(fit, np.mean(fit["range"])) for fit in fits])) * 1e12)

    # model spacing over the band, with the delay fitted at 2 GHz
    curve = []
    for point, band in enumerate(FREQUENCIES):
        spacing, band_inputs, band_voltages = model_spacing(devices, ports, capacitors, loads, gains, point, fits)
        impedance = polyphase.input_impedance(band_voltages, DRIVE)
        curve.append({"frequency": float(band), "spacing": spacing,
                      "amplitude_mv": [float(abs(value) * 1e3) for value in band_inputs],
                      "input_ohm": [float(impedance.real), float(impedance.imag)]})
    resistance, reactance = curve[index]["input_ohm"]
    print(f"differential input impedance at 2 GHz: {resistance:.1f} {reactance:+.1f}j ohm", flush=True)

    # the probe capacitor on P1 in both views
    probe = next(device for device in probe_devices if device["name"].lower() == PROBE.split()[0])
    probe_farad = ports[index][(probe["kind"], probe["size"])][0, 0].imag / (2 * np.pi * MAIN)
    print(f"probe on P1: {probe_farad * 1e15:.2f} fF at 2 GHz", flush=True)
    model_probed, _, _ = model_spacing(probe_devices, ports, capacitors, loads, gains, index, fits)
    measured_probed, _ = transistors(folder / "quad_probe", header, str(probed), MAIN)
    model_change = changes(model, model_probed)
    measured_change = changes(measured, measured_probed)
    for pair in measure.PAIRS:
        print(f"probe change of {pair}: model {model_change[pair]:+.3f} deg, "
              f"transistors {measured_change[pair]:+.3f} deg", flush=True)
    largest = max(measure.PAIRS, key=lambda pair: abs(measured_change[pair]))
    report("probe_model_deg", model_change[largest])
    report("probe_transistors_deg", measured_change[largest])
    report("probe_error_deg", worst_error(model_change, measured_change))

    # converter at 1.9 GHz and 8 GS/s from the transistors' phase errors and the jitter estimate
    estimates = jitter(folder / "jitter", header, netlist)
    jitter_s = float(np.sqrt(np.mean(np.square(estimates))))
    results = {}
    for view, spacing in (("transistors", measured), ("model", model)):
        results[view] = converter(skews_from_spacings(spacing, MAIN), jitter_s)
        converter_hz, _, figures = results[view]
        spurs = ", ".join(f"{level:.1f} dBc at {image / 1e9:.3f} GHz" for image, level in figures["spurs"])
        print(f"{view}: SNDR {figures['sndr_db']:.2f} dB, SFDR {figures['sfdr_db']:.2f} dB "
              f"at {converter_hz / 1e9:.4f} GHz, images {spurs}", flush=True)
    converter_hz, samples, figures = results["transistors"]
    report("sndr_db", figures["sndr_db"])
    report("sndr_model_db", results["model"][2]["sndr_db"])
    report("jitter_model_fs", jitter_s * 1e15)

    # keep the curves for the datasheet plots
    axis, power = interleave.spectrum(samples, RATE)
    (folder / "model.json").write_text(json.dumps({
        "curve": curve, "transistors": measured, "model": model, "jitter_s": jitter_s,
        "delay_points": [fit["points"] for fit in fits],
        "delay_coefficients": [list(fit["coefficients"]) for fit in fits],
        "amplitude_mv": {"model": [value * 1e3 for value in amplitudes],
                         "transistors": [value * 1e3 for value in measured_amplitudes]},
        "input_hz": converter_hz, "spectrum_hz": list(axis), "spectrum_db": list(power),
        "spurs": figures["spurs"],
        "probe": {"model": model_change, "transistors": measured_change},
    }))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
