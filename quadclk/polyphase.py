# Polyphase network model
import re

import numpy as np

from quadclk.node_caps import capacitor, parse_value

INPUTS = ["inp", "inn"]
STAGES = [[f"xppf_a{k}" for k in range(4)], [f"xppf_b{k}" for k in range(4)], [f"p{k}" for k in range(4)]]
NODES = INPUTS + [node for stage in STAGES for node in stage]
LOADS = [f"p{k}" for k in range(4)]
FOLLOWERS = [f"e{k}" for k in range(4)]
SOURCE_OHM = 50.0
KINDS = ("rppd", "cap_cmim")


class ModelError(Exception):
    pass


def core_lines(lines):
    # lines of the core's own subcircuit, continuations joined
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    inside = False
    body = []
    for line in joined:
        fields = line.lower().split()
        if fields[:2] == [".subckt", "core"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return body
        elif inside:
            body.append(line)
    raise ModelError("the netlist holds no complete core subcircuit")


def read_core(lines):
    """Polyphase devices and extracted capacitors of the core netlist."""
    devices = []
    capacitors = []
    for line in core_lines(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("c"):
            try:
                capacitors.append(capacitor(line))
            except ValueError as error:
                raise ModelError(str(error)) from None
            continue
        if not name.startswith("x"):
            continue
        lowered = [field.lower() for field in fields]
        kind = next((k for k in KINDS if k in lowered), None)
        if kind is None:
            continue
        nets = lowered[1:3]
        if not any(net in NODES for net in nets) or nets[0] == nets[1]:
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", line.lower()))
        try:
            size = (round(parse_value(sizes["w"]), 12), round(parse_value(sizes["l"]), 12))
        except (KeyError, ValueError):
            raise ModelError(f"device without a readable w and l: {line}") from None
        # m devices in parallel share the nets, so their admittance adds
        try:
            multiplier = parse_value(sizes.get("m", "1"))
        except ValueError:
            raise ModelError(f"device with an unreadable m: {line}") from None
        if multiplier < 1 or multiplier != round(multiplier):
            raise ModelError(f"device m must be a whole number of at least 1: {line}")
        devices.append({"name": fields[0], "kind": kind, "nets": nets, "size": size, "multiplier": int(multiplier)})

    # every polyphase node needs its resistor and its capacitor
    for node in NODES[2:]:
        kinds = {device["kind"] for device in devices if node in device["nets"]}
        if kinds != set(KINDS):
            raise ModelError(f"polyphase node {node} lacks a resistor or a capacitor")
    return devices, capacitors


def device_types(devices):
    return sorted({(device["kind"], device["size"]) for device in devices})


def admittance_matrix(frequency, devices, two_ports, capacitors, loads, gains):
    """Nodal admittance of the polyphase at one frequency.

    two_ports maps (kind, size) to the device's 2x2 admittance at this frequency,
    loads and gains map each P node to the follower's input admittance and its
    emitter-to-base gain from the follower bench.
    """
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    omega = 2 * np.pi * frequency

    # source resistance of the bench at each input
    for node in INPUTS:
        matrix[index[node], index[node]] += 1 / SOURCE_OHM

    # resistors and capacitors as measured two-ports, any net outside the network at ground
    for device in devices:
        y = two_ports[(device["kind"], device["size"])] * device.get("multiplier", 1)
        for i, a in enumerate(device["nets"]):
            for j, b in enumerate(device["nets"]):
                if a in index and b in index:
                    matrix[index[a], index[b]] += y[i, j]

    # extracted wiring
    # A capacitor to an emitter node carries the emitter's voltage, which follows its base by
    # the simulated gain. Those at the P nodes are already part of the follower's admittance.
    for a, b, value in capacitors:
        for near, far in ((a, b), (b, a)):
            if near not in index:
                continue
            y = 1j * omega * value
            if far in FOLLOWERS:
                if near in LOADS:
                    continue
                base = LOADS[FOLLOWERS.index(far)]
                matrix[index[near], index[near]] += y
                matrix[index[near], index[base]] -= y * gains[base]
            else:
                matrix[index[near], index[near]] += y
                if far in index:
                    matrix[index[near], index[far]] -= y

    # follower loads
    for node in LOADS:
        matrix[index[node], index[node]] += loads[node]
    return matrix


def node_voltages(frequency, devices, two_ports, capacitors, loads, gains, drive=1.0):
    """Phasors of every node for a differential source of `drive` volts open circuit."""
    matrix = admittance_matrix(frequency, devices, two_ports, capacitors, loads, gains)
    current = np.zeros(len(NODES), dtype=complex)
    current[NODES.index("inp")] = drive / 2 / SOURCE_OHM
    current[NODES.index("inn")] = -drive / 2 / SOURCE_OHM
    voltages = np.linalg.solve(matrix, current)
    if not np.all(np.isfinite(voltages)):
        raise ModelError(f"the network has no solution at {frequency:g} Hz")
    return dict(zip(NODES, voltages))


def buffer_inputs(voltages):
    """Differential input phasor of buffer k: P(k) minus P(k+2)."""
    return [voltages[f"p{k}"] - voltages[f"p{(k + 2) % 4}"] for k in range(4)]


def input_impedance(voltages, drive=1.0):
    """Differential impedance at INP and INN, from the node voltages and the source current."""
    current = (drive / 2 - voltages["inp"]) / SOURCE_OHM
    return (voltages["inp"] - voltages["inn"]) / current
