# Error model tests
import numpy as np
import pytest

from quadclk import measure, model, polyphase
from quadclk.polyphase import ModelError

RESISTOR = [200.0, 400.0, 500.0]
CAPACITOR = [274e-15, 306e-15, 164e-15]


def ideal_devices(swapped=False):
    # node k of a stage takes its resistor from input k and its capacitor from input k-1
    devices = []
    inputs = [["inp", "inp", "inn", "inn"], *polyphase.STAGES[:2]]
    for stage, (nodes, previous) in enumerate(zip(polyphase.STAGES, inputs)):
        for k, node in enumerate(nodes):
            capacitor_from = previous[(k + 1) % 4] if swapped else previous[(k - 1) % 4]
            devices.append({"kind": "rppd", "nets": [previous[k], node], "size": (stage, "r")})
            devices.append({"kind": "cap_cmim", "nets": [capacitor_from, node], "size": (stage, "c")})
    return devices


def ideal_ports(frequency, resistance, capacitance):
    ports = {}
    for stage in range(3):
        for kind, admittance in (("rppd", 1 / resistance[stage]),
                                 ("cap_cmim", 2j * np.pi * frequency * capacitance[stage])):
            ports[(kind, (stage, "r" if kind == "rppd" else "c"))] = np.array([[admittance, -admittance],
                                                                               [-admittance, admittance]])
    return ports


def solve(frequency, devices, load=0.0, capacitors=()):
    ports = ideal_ports(frequency, RESISTOR, CAPACITOR)
    loads = {node: load for node in polyphase.LOADS}
    gains = {node: 1.0 for node in polyphase.LOADS}
    voltages = polyphase.node_voltages(frequency, devices, ports, list(capacitors), loads, gains)
    return polyphase.buffer_inputs(voltages)


def lead(inputs):
    # phase of P1 - P3 over P0 - P2, in degrees
    return float(np.degrees(np.angle(inputs[1] / inputs[0])))


def test_ideal_polyphase_gives_quadrature_at_each_pole():
    print("ideal three-stage polyphase at each stage's pole, unloaded and loaded")
    devices = ideal_devices()
    for resistance, capacitance in zip(RESISTOR, CAPACITOR):
        frequency = 1 / (2 * np.pi * resistance * capacitance)
        for load in (0.0, 1e-4 + 2j * np.pi * frequency * 30e-15):
            inputs = solve(frequency, devices, load)
            print(f"  {frequency / 1e9:.3f} GHz: lead {lead(inputs):.6f} deg, amplitudes "
                  f"{abs(inputs[0]):.6f} {abs(inputs[1]):.6f}")
            assert lead(inputs) == pytest.approx(90.0, abs=1e-6)
            assert abs(inputs[1]) == pytest.approx(abs(inputs[0]), rel=1e-9)


def test_ideal_polyphase_leaves_quadrature_off_the_poles():
    print("between and beyond the poles the image is no longer nulled")
    devices = ideal_devices()
    inputs = solve(4e9, devices)
    print(f"  4 GHz: lead {lead(inputs):.3f} deg")
    assert abs(lead(inputs) - 90.0) > 0.05


def test_swapped_capacitors_turn_the_lead_into_a_lag():
    print("capacitors from the leading node reverse the sequence")
    devices = ideal_devices(swapped=True)
    frequency = 1 / (2 * np.pi * RESISTOR[2] * CAPACITOR[2])
    assert lead(solve(frequency, devices)) < 0


def test_one_node_capacitance_moves_the_phase():
    print("10 fF on one P node against the other three")
    devices = ideal_devices()
    frequency = 2e9
    balanced = solve(frequency, devices)
    unbalanced = solve(frequency, devices, capacitors=[("p1", "vss", 10e-15)])
    shift = lead(unbalanced) - lead(balanced)
    print(f"  lead moves by {shift:.3f} deg")
    assert 0.2 < abs(shift) < 3


def test_emitter_wiring_follows_its_base():
    print("wiring to an emitter that follows its base exactly")
    devices = ideal_devices()
    frequency = 2e9
    ports = ideal_ports(frequency, RESISTOR, CAPACITOR)
    loads = {node: 0.0 for node in polyphase.LOADS}
    gains = {node: 1.0 for node in loads}

    def voltages(capacitors, gain=1.0):
        return polyphase.node_voltages(frequency, devices, ports, capacitors, loads,
                                       {node: gain for node in loads})

    # P0 to E0 belongs to the follower's measured admittance, so it changes nothing here
    assert voltages([("p0", "e0", 50e-15)])["p0"] == pytest.approx(voltages([])["p0"], rel=1e-12)

    # B0 to an emitter held still acts as B0 to ground
    still = voltages([("xppf_b0", "e0", 5e-15)], gain=0.0)
    grounded = voltages([("xppf_b0", "vss", 5e-15)], gain=0.0)
    for node in polyphase.NODES:
        assert still[node] == pytest.approx(grounded[node], rel=1e-12)

    # and an emitter that follows its base carries less current through it
    following = voltages([("xppf_b0", "e0", 5e-15)])
    bare = voltages([])
    assert abs(following["p0"] - bare["p0"]) < abs(still["p0"] - bare["p0"])


# Buffer timing

def test_fundamental_and_reference_time():
    print("a 120 mV sine lagging by 30 degrees")
    frequency = 2e9
    time = np.linspace(0, 3e-9, 3001)
    wave = 0.12 * np.cos(2 * np.pi * frequency * time - np.radians(30))
    phasor = model.fundamental(time, wave, frequency, 0.5e-9, 2.9e-9)
    assert abs(phasor) == pytest.approx(0.12, rel=1e-4)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-30, abs=0.01)

    # the rising zero crossing of cos(wt - 30 deg) is at wt = 30 - 90 = -60 deg, so 300 deg
    assert model.reference_time(phasor, frequency) == pytest.approx(300 / 360 / frequency, abs=1e-15)


def square_case(delays, amplitudes, frequency=2e9):
    time = np.arange(0, 5e-9, 0.5e-12)
    table = {"time": time}
    for k in range(4):
        phase = np.radians(90 * k)
        table[f"v(p{k})"] = 2.5 + amplitudes[k % 2] / 2 * np.sin(2 * np.pi * frequency * time + phase)
        table[f"v(p{(k + 2) % 4})"] = 2.5 - amplitudes[k % 2] / 2 * np.sin(2 * np.pi * frequency * time + phase)
    for k in range(4):
        # output falls a fixed delay after its input's rising zero crossing
        phase = np.radians(90 * k)
        shifted = np.sin(2 * np.pi * frequency * (time - delays[k]) + phase + np.pi)
        table[f"v(ld{k}p)"] = 2.3 + 0.15 * np.tanh(20 * shifted)
        table[f"v(ld{k}n)"] = 2.3 - 0.15 * np.tanh(20 * shifted)
    return table


def test_buffer_points_read_delay_and_amplitude():
    print("synthetic buffers with 40, 45, 50 and 55 ps of delay")
    delays = [40e-12, 45e-12, 50e-12, 55e-12]
    table = square_case(delays, [0.12, 0.14])
    points = model.buffer_points(table, 2e9, 2e-9, 5e-9)
    for k, (amplitude, delay) in enumerate(points):
        print(f"  buffer {k}: {amplitude * 1e3:.2f} mV, {delay * 1e12:.3f} ps")
        assert amplitude == pytest.approx([0.12, 0.14][k % 2], rel=1e-3)
        assert delay == pytest.approx(delays[k], abs=0.05e-12)


def test_fit_delay_recovers_a_quadratic_and_refuses_a_narrow_set():
    coefficients = [2e-9, -3e-10, 2.6e-10]
    amplitudes = [0.10, 0.115, 0.13, 0.145, 0.16]
    fit = model.fit_delay([(a, np.polyval(coefficients, a)) for a in amplitudes])
    assert np.allclose(fit["coefficients"], coefficients, rtol=1e-6)
    assert model.delay_at(fit, 0.12) == pytest.approx(np.polyval(coefficients, 0.12))
    with pytest.raises(ModelError):
        model.delay_at(fit, 0.3)
    with pytest.raises(ModelError):
        model.fit_delay([(0.13, 1e-10)] * 6)


# Spacings and skews

def test_spacings_of_known_times():
    frequency = 2e9
    step = 1 / frequency / 4
    times = [0.0, step + 1e-12, 2 * step, 3 * step]
    spacing = model.spacings(times, frequency)
    assert spacing["01"] == pytest.approx(90 + 0.72, abs=1e-9)
    assert spacing["12"] == pytest.approx(90 - 0.72, abs=1e-9)
    assert spacing["23"] == pytest.approx(90, abs=1e-9)
    assert spacing["30"] == pytest.approx(90, abs=1e-9)
    skews = model.skews_from_spacings(spacing, frequency)
    assert skews[1] - skews[0] == pytest.approx(1e-12, abs=1e-18)
    assert sum(skews) == pytest.approx(0, abs=1e-20)


def test_worst_error_in_both_orders():
    measured = {"01": 90.0, "12": 90.0, "23": 90.0, "30": 90.0}
    high = dict(measured, **{"12": 90.4})
    low = dict(measured, **{"30": 89.3})
    assert model.worst_error(high, measured) == pytest.approx(0.4)
    assert model.worst_error(measured, high) == pytest.approx(0.4)
    assert model.worst_error(low, measured) == pytest.approx(0.7)
    assert model.worst_error(measured, low) == pytest.approx(0.7)
    with pytest.raises(ModelError):
        model.worst_error({"01": 90.0}, measured)


# Block results that cannot be used

NETLIST = """.subckt core INP INN VCC VSS
X1 INP xppf_a0 VSS rppd l=3.58u w=5u b=0
X2 INN xppf_a0 cap_cmim l=13.5u w=13.5u
Cw1 xppf_a0 VSS 1.5f
.ends core
"""


def test_read_core_fails_on_a_missing_node_or_value():
    print("a core with most of its polyphase missing")
    with pytest.raises(ModelError):
        polyphase.read_core(NETLIST.splitlines())
    with pytest.raises(ModelError):
        polyphase.read_core(["* nothing here"])
    garbled = NETLIST.replace("1.5f", "one")
    with pytest.raises(ModelError):
        polyphase.read_core(garbled.splitlines())


def test_read_columns_fails_on_garbled_or_missing_data(tmp_path):
    print("a follower table with a cut line, a missing column and another sweep")
    names = ["real(y0)"]
    good = "frequency real(y0)\n" + "".join(f"{f:g} 1e-5\n" for f in model.FREQUENCIES)
    path = tmp_path / "follower.dat"
    path.write_text(good)
    assert len(model.read_columns(path, names)["real(y0)"]) == len(model.FREQUENCIES)

    path.write_text(good.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ModelError):
        model.read_columns(path, names)
    path.write_text(good.replace("real(y0)", "imag(y0)", 1))
    with pytest.raises(ModelError):
        model.read_columns(path, names)
    path.write_text("frequency real(y0)\n1e9 1e-5\n2e9 1e-5\n")
    with pytest.raises(ModelError):
        model.read_columns(path, names)
    with pytest.raises(ModelError):
        model.read_columns(tmp_path / "missing.dat", names)


def test_buffer_points_fail_without_output_edges():
    table = square_case([40e-12] * 4, [0.12, 0.14])
    table["v(ld2p)"] = np.full_like(table["time"], 2.4)
    table["v(ld2n)"] = np.full_like(table["time"], 2.2)
    with pytest.raises(ModelError):
        model.buffer_points(table, 2e9, 2e-9, 5e-9)


def test_main_fails_without_its_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ModelError):
        model.main()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(measure.MeasureError):
        model.main()


def test_input_impedance_of_a_resistive_divider():
    print("two 100 ohm legs from INP and INN to ground read 200 ohm differential")
    voltages = {"inp": 0.5 * 100 / 150, "inn": -0.5 * 100 / 150}
    assert polyphase.input_impedance(voltages) == pytest.approx(200.0)


def test_four_phase_deck_is_moved_to_the_model_frequency():
    # the committed deck, with whatever parameters follow fin on its line
    body = model.at_frequency(model.bench("quad.sp"), 1.6e9)
    assert ".param fin=1.6e+09 " in body or ".param fin=1.6e+09\n" in body
    assert "fin=2e9" not in body
    with pytest.raises(ModelError):
        model.at_frequency(".param vdd=2.5\n", 1.6e9)
    with pytest.raises(ModelError):
        model.at_frequency(".param fin=2e9\n.param fin=2e9\n", 1.6e9)
