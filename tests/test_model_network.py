# Model network and timing tests with known answers
import re
from pathlib import Path

import numpy as np
import pytest

from quadclk import model, polyphase
from quadclk.polyphase import ModelError

from core_rows import polyphase_rows

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2e9
OMEGA = 2 * np.pi * FREQUENCY
NO_LOADS = {node: 0.0 for node in polyphase.LOADS}
UNIT_GAINS = {node: 1.0 for node in polyphase.LOADS}


def entry(matrix, first, second):
    return matrix[polyphase.NODES.index(first), polyphase.NODES.index(second)]


def core_text(extra=()):
    # complete three-stage core: each node takes its resistor from input k and its capacitor from input k-1
    lines = [".subckt core INP INN A0P A0N VCC VSS"]
    lines += polyphase_rows()
    return "\n".join(lines + list(extra) + [".ends core"]) + "\n"


# Wiring capacitors

def test_coupling_capacitor_stamps_with_opposite_signs():
    print("5 fF between xppf_a0 and xppf_b1 and 3 fF from p2 to VSS, nothing else")
    matrix = polyphase.admittance_matrix(FREQUENCY, [], {}, [("xppf_a0", "xppf_b1", 5e-15), ("p2", "vss", 3e-15)],
                                         NO_LOADS, UNIT_GAINS)
    y = 1j * OMEGA * 5e-15
    assert entry(matrix, "xppf_a0", "xppf_a0") == pytest.approx(y, rel=1e-12)
    assert entry(matrix, "xppf_b1", "xppf_b1") == pytest.approx(y, rel=1e-12)
    assert entry(matrix, "xppf_a0", "xppf_b1") == pytest.approx(-y, rel=1e-12)
    assert entry(matrix, "xppf_b1", "xppf_a0") == pytest.approx(-y, rel=1e-12)
    assert entry(matrix, "p2", "p2") == pytest.approx(1j * OMEGA * 3e-15, rel=1e-12)
    assert np.count_nonzero(matrix) == 5 + len(polyphase.INPUTS)


def test_reader_keeps_each_capacitor_once_at_its_value():
    print("a complete core with 10 fF from p1 to VSS and 2 fF from xppf_a0 to xppf_b1")
    text = core_text(["Cw1 p1 VSS 10f", "Cw2 xppf_a0 xppf_b1 2e-15"])
    devices, capacitors = polyphase.read_core(text.splitlines())
    assert len(devices) == 24
    assert [(a, b) for a, b, _ in capacitors] == [("p1", "vss"), ("xppf_a0", "xppf_b1")]
    assert [value for _, _, value in capacitors] == pytest.approx([1e-14, 2e-15], rel=1e-12, abs=0)


def test_wiring_on_p1_equals_the_same_capacitor_as_a_device():
    print("10 fF on P1 as extracted wiring and as a two-port give the same nodes")
    devices = [{"kind": "cap_cmim", "nets": ["p1", "vss"], "size": "probe"}]
    ports = {("cap_cmim", "probe"): 1j * OMEGA * 10e-15 * np.array([[1, -1], [-1, 1]])}
    as_device = polyphase.admittance_matrix(FREQUENCY, devices, ports, [], NO_LOADS, UNIT_GAINS)
    as_wiring = polyphase.admittance_matrix(FREQUENCY, [], {}, [("p1", "vss", 10e-15)], NO_LOADS, UNIT_GAINS)
    assert np.allclose(as_device, as_wiring, rtol=0, atol=1e-18)
    assert entry(as_wiring, "p1", "p1") == pytest.approx(1j * OMEGA * 10e-15, rel=1e-12)


# Follower loads

def test_follower_loads_enter_their_own_nodes_as_read():
    print("four unequal follower admittances, one with a negative real part")
    loads = {"p0": -2.3e-5 + 1e-4j, "p1": 4e-5 + 2e-4j, "p2": 1e-6 - 3e-5j, "p3": 7e-5 + 0j}
    matrix = polyphase.admittance_matrix(FREQUENCY, [], {}, [], loads, UNIT_GAINS)
    for node, load in loads.items():
        assert entry(matrix, node, node) == load


def test_follower_table_reads_sign_and_scale(tmp_path, monkeypatch):
    print("a follower table of known admittances and gains, read back per node")
    known = {k: (1e-5 * (k + 1) - 4e-5j * (k + 1), 0.9 - 0.01j * (k + 1)) for k in range(4)}
    header = ["frequency"]
    for quantity in "yg":
        for k in range(4):
            header += [f"real({quantity}{k})", f"imag({quantity}{k})"]

    def fake(folder, name, text):
        rows = [" ".join(header)]
        for frequency in model.FREQUENCIES:
            values = [frequency]
            for position in range(2):
                for k in range(4):
                    value = known[k][position]
                    values += [value.real, value.imag]
            rows.append(" ".join(f"{value:.12g}" for value in values))
        (folder / "follower.dat").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(model, "simulate", fake)
    loads, gains = model.follower_loads(tmp_path, "header.spice", "cells.spice", "lanes.spice")
    for k in range(4):
        assert loads[5][f"p{k}"] == pytest.approx(known[k][0], rel=1e-9)
        assert gains[5][f"p{k}"] == pytest.approx(known[k][1], rel=1e-9)


# Device admittances

HEADER = """* ideal stand-ins for the kit's rppd and cap_cmim
.param vdd=1.2
.subckt rppd a b sub w=1e-6 l=1e-6 b=0 m=1
r1 a b {300*l/w}
.ends rppd
.subckt cap_cmim a b w=1e-6 l=1e-6 m=1
c1 a b {1.5e-3*w*l}
.ends cap_cmim
"""


def test_device_two_ports_from_ngspice(tmp_path):
    print("ngspice two-ports of a 300 ohm/sq resistor and a 1.5 fF/um2 capacitor, both ends driven")
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    resistor = ("rppd", (2e-6, 4e-6))
    capacitor = ("cap_cmim", (10e-6, 10e-6))
    table = model.two_ports(tmp_path / "devices", header, [resistor, capacitor])
    index = int(np.argmin(abs(model.FREQUENCIES - FREQUENCY)))
    expected = {resistor: 1 / 600.0, capacitor: 1j * OMEGA * 150e-15}
    for device, admittance in expected.items():
        y = table[index][device]
        print(f"  {device[0]}: {y[0, 0]:.4g} S")
        assert np.allclose(y, admittance * np.array([[1, -1], [-1, 1]]), rtol=1e-6, atol=0)


def test_device_stamp_and_multiplier():
    print("one resistor between xppf_a0 and xppf_b0, then the same with m=2")
    y = 1 / 400.0 * np.array([[1, -1], [-1, 1]])
    device = {"kind": "rppd", "nets": ["xppf_a0", "xppf_b0"], "size": "r"}
    single = polyphase.admittance_matrix(FREQUENCY, [device], {("rppd", "r"): y}, [], NO_LOADS, UNIT_GAINS)
    assert entry(single, "xppf_a0", "xppf_a0") == pytest.approx(1 / 400.0)
    assert entry(single, "xppf_a0", "xppf_b0") == pytest.approx(-1 / 400.0)
    double = polyphase.admittance_matrix(FREQUENCY, [dict(device, multiplier=2)], {("rppd", "r"): y}, [],
                                         NO_LOADS, UNIT_GAINS)
    assert entry(double, "xppf_a0", "xppf_b0") == pytest.approx(-2 / 400.0)


def test_reader_applies_m():
    print("a core whose first resistor is written as m=2")
    plain, _ = polyphase.read_core(core_text().splitlines())
    doubled, _ = polyphase.read_core(core_text().replace("w=5u b=0", "w=5u b=0 m=2", 1).splitlines())
    assert [device.get("multiplier") for device in plain] == [1] * 24
    assert doubled[0]["multiplier"] == 2 and [device["multiplier"] for device in doubled[1:]] == [1] * 23


@pytest.mark.parametrize("multiplier", ["0", "1.5", "two", "2m"])
def test_reader_fails_on_a_bad_m(multiplier):
    text = core_text().replace("w=5u b=0", f"w=5u b=0 m={multiplier}", 1)
    with pytest.raises(ModelError):
        polyphase.read_core(text.splitlines())


# Buffer timing

def linear_fit(slope=-0.5e-9, offset=330e-12):
    # delay falls 0.5 ps per mV of input amplitude
    amplitudes = [0.10, 0.115, 0.13, 0.145, 0.16]
    return model.fit_delay([(amplitude, offset + slope * amplitude) for amplitude in amplitudes])


def test_sampling_time_follows_each_input_amplitude():
    print("buffers at 110, 150, 110 and 150 mV, all crossing together, 0.5 ps/mV")
    fit = linear_fit()
    inputs = [0.11 + 0j, 0.15 + 0j, -0.11 + 0j, -0.15 + 0j]
    times = model.model_times(inputs, FREQUENCY, [fit] * 4)
    for clock, buffer in enumerate(model.BUFFER_OF_CLOCK):
        delay = 330e-12 - 0.5e-9 * abs(inputs[buffer])
        assert times[clock] == pytest.approx(model.reference_time(inputs[buffer], FREQUENCY) + delay, abs=1e-16)
    # buffer 1 (CK270) crosses with buffer 0 (CK0) but is 40 mV larger, so it samples 20 ps sooner
    assert times[3] - times[0] == pytest.approx(-20e-12, abs=1e-16)


# Clock to buffer map

def netlist_map():
    # buffer k drives the clock named on its lim_out instance
    text = (ROOT / "spice" / "quadclk.spice").read_text()
    found = re.findall(r"^x\w+\s+B(\d)P\s+B\dN\s+CK(\d+)P\s+CK\d+N\s.*lim_out", text, re.MULTILINE | re.IGNORECASE)
    clocks = {int(angle) // 90: int(buffer) for buffer, angle in found}
    assert sorted(clocks) == [0, 1, 2, 3], f"lim_out instances not found in quadclk.spice: {found}"
    return [clocks[clock] for clock in range(4)]


def test_clock_map_matches_the_top_level():
    print(f"clock to buffer map {model.BUFFER_OF_CLOCK}, top level {netlist_map()}")
    assert list(model.BUFFER_OF_CLOCK) == netlist_map() == [0, 3, 2, 1]


def test_ideal_polyphase_gives_four_quarter_steps_in_clock_order():
    print("ideal polyphase at its last pole, equal delays: every adjacent spacing is 90 deg")
    resistance, capacitance = 500.0, 164e-15
    frequency = 1 / (2 * np.pi * resistance * capacitance)
    devices, ports = [], {}
    inputs = [["inp", "inp", "inn", "inn"], *polyphase.STAGES[:2]]
    for stage, (nodes, previous) in enumerate(zip(polyphase.STAGES, inputs)):
        for k, node in enumerate(nodes):
            devices.append({"kind": "rppd", "nets": [previous[k], node], "size": stage})
            devices.append({"kind": "cap_cmim", "nets": [previous[(k - 1) % 4], node], "size": stage})
        ports[("rppd", stage)] = np.array([[1, -1], [-1, 1]]) / resistance
        ports[("cap_cmim", stage)] = np.array([[1, -1], [-1, 1]]) * 2j * np.pi * frequency * capacitance
    voltages = polyphase.node_voltages(frequency, devices, ports, [], NO_LOADS, UNIT_GAINS, model.DRIVE)
    fit = linear_fit(slope=0.0)
    times = model.model_times(polyphase.buffer_inputs(voltages), frequency, [fit] * 4)
    spacing = model.spacings(times, frequency)
    print("  " + ", ".join(f"{pair} {value:.4f}" for pair, value in spacing.items()))
    for pair in ("01", "12", "23", "30"):
        assert spacing[pair] == pytest.approx(90.0, abs=1e-6)


# Probe capacitor

def test_probe_goes_inside_the_core_only():
    lines = ["* top", ".subckt core INP INN VCC VSS", "X1 INP p1 VSS rppd w=1u l=1u", ".ends core",
             ".subckt other A VSS", ".ends other"]
    probed = model.with_probe(lines)
    assert probed[3] == model.PROBE and probed[4] == ".ends core"
    with pytest.raises(ModelError):
        model.with_probe(lines[:3])
    with pytest.raises(ModelError):
        model.with_probe([".subckt core INP INN VCC GND", ".ends"])

    # a port list carried on to a second line
    wrapped = [".subckt core INP INN", "+ VCC VSS", "X1 INP p1 VSS rppd w=1u l=1u", ".ends core"]
    assert model.with_probe(wrapped)[3] == model.PROBE
    with pytest.raises(ModelError):
        model.with_probe([".subckt core INP INN VCC", "X1 INP p1 VSS rppd w=1u l=1u", "+ VSS", ".ends core"])


LANES = ("* stand-in first pairs: each P node sees 2 kohm and 50 fF, each emitter follows it at 0.9\n"
         + f".subckt lanes {' '.join(model.LANE_PORTS)}\n"
         + "".join(f"rp{k} p{k} vss 2k\ncp{k} p{k} vss 50f\nee{k} e{k} vss p{k} vss 0.9\n" for k in range(4))
         + "".join(f"r{net} {net} vss 1meg\n" for net in model.LANE_PORTS[8:-1])
         + ".ends lanes\n")

STAND_INS = """* stand-ins for the rest of the follower deck
.param vdd=1.2
.subckt lim_mid ip in op on nb vcc vss
rip ip vss 1meg
rin in vss 1meg
rop op vss 1meg
ron on vss 1meg
.ends lim_mid
.subckt bias iref pd nb holdb vcc vss
rnb nb vss 1meg
rholdb holdb vss 1meg
riref iref vss 1meg
.ends bias
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d s 1meg
.ends sg13_hv_pmos
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1 as=0 ad=0 ps=0 pd=0
r1 d s 1meg
.ends sg13_hv_nmos
.subckt rppd a b sub w=1u l=1u m=1 b=0
r1 a b 10k
.ends rppd
"""


def test_follower_deck_reads_a_known_load(tmp_path):
    print("the follower deck on stand-ins: 2 kohm and 50 fF on every P node, emitter gain 0.9")
    header = tmp_path / "header.spice"
    header.write_text(STAND_INS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    lanes = tmp_path / "lanes.spice"
    lanes.write_text(LANES)
    loads, gains = model.follower_loads(tmp_path / "run", header, netlist, lanes)
    for index, frequency in enumerate(model.FREQUENCIES):
        for node in polyphase.LOADS:
            assert loads[index][node] == pytest.approx(1 / 2e3 + 2j * np.pi * frequency * 50e-15, rel=1e-6)
            assert gains[index][node] == pytest.approx(0.9, rel=1e-9)
