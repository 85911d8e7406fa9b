# Model lane tests
import json
import re
from pathlib import Path

import numpy as np
import pytest

from quadclk import model, polyphase, post
from quadclk.polyphase import ModelError

from core_rows import polyphase_rows

FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY

# delay of each buffer at 120 mV and its slope against amplitude
OFFSETS = [272.40e-12, 272.45e-12, 272.30e-12, 272.20e-12]
SLOPES = [30e-15 / 1e-3, 45e-15 / 1e-3, 20e-15 / 1e-3, 60e-15 / 1e-3]


def lane_delay(k, amplitude, cause=None):
    return OFFSETS[k] + SLOPES[k] * (amplitude - 0.12)


# First pairs of the extracted core

def core_text(extra=()):
    lines = [".subckt core INP INN A0P A0N A1P A1N A2P A2N A3P A3N NB HOLDB",
             "+ CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 PB0 PB1 PB2 PB3 VCC VSS"]
    lines += polyphase_rows()
    lines += [f"XF{k} VCC p{k} e{k} VSS npn13g2 nx=1" for k in range(4)]
    lines += ["XQ0 A0N e0 ta0 VSS npn13g2 nx=1", "XD1 VSS VSS VSS VSS sg13_hv_nmos w=5u l=0.5u"]
    lines += ["Cw1 p0 VSS 26f", "Cw2 p1 e1 2f", "Cw3 xppf_b0 e2 0.5f", "Cw4 A0P A1N 1.8f",
              "Cw5 xppf_a0 xppf_b1 0.3f", "Cw6 p2 ta0 0.1f"]
    return "\n".join(lines + list(extra) + [".ends core"]) + "\n"


def test_lanes_cell_leaves_the_polyphase_to_the_nodal_solve():
    print("a core with its polyphase, four followers, one first-pair device, a dummy and six capacitors")
    text = model.lanes_cell(core_text().splitlines())
    lines = text.splitlines()
    print("  " + "\n  ".join(lines))
    assert lines[0] == ".subckt lanes " + " ".join(model.LANE_PORTS) and lines[-1] == ".ends lanes"
    body = lines[1:-1]

    # followers and the first pair stay, the polyphase and the dummy go
    assert [line.split()[0] for line in body if line.startswith("X")] == ["XF0", "XF1", "XF2", "XF3", "XQ0"]

    # P to emitter and lane to lane stay as drawn, a lane net's capacitor to the polyphase goes to ground,
    # and capacitors among polyphase nodes belong to the nodal solve alone
    capacitors = [line for line in body if line.startswith("C")]
    assert capacitors == ["Cw2 p1 e1 2f", "Cw3 e2 vss 5e-16", "Cw4 A0P A1N 1.8f", "Cw6 ta0 vss 1e-16"]


def test_lanes_cell_fails_on_a_foreign_device_or_other_ports():
    print("a MOS on a polyphase node, and a core with one port more")
    with pytest.raises(ModelError):
        model.lanes_cell(core_text(["XM1 xppf_a0 NB VSS VSS sg13_hv_nmos w=5u l=0.5u"]).splitlines())
    with pytest.raises(ModelError):
        model.lanes_cell(core_text().replace("VCC VSS", "VCC VSS EXTRA", 1).splitlines())
    with pytest.raises(ModelError):
        model.lanes_cell(core_text(["Cw9 e0 VSS one"]).splitlines())
    with pytest.raises(ModelError):
        model.lanes_cell(["* no core"])


# Delay against amplitude, one fit per lane

def amplitude_at(time, first, pair):
    # amplitude schedule of the buffer deck, buffers 1 and 3 stepping a quarter period sooner
    shifted = time + (PERIOD / 4 if pair else 0.0)
    level = np.clip(np.floor((shifted - first + PERIOD) / (model.LEVEL_CYCLES * PERIOD)), 0, len(model.LEVELS) - 1)
    return np.array(model.LEVELS)[level.astype(int)]


def stepped_table(delay=lane_delay):
    """The buffer deck's table with ideal inputs and outputs falling after each lane's own delay."""
    first, stop = model.amplitude_steps(FREQUENCY)
    time = np.arange(0, stop + 1e-15, 0.25e-12)
    omega = 2 * np.pi * FREQUENCY
    table = {"time": time}
    for pair in (0, 1):
        difference = amplitude_at(time, first, pair) * np.sin(omega * time + pair * np.pi / 2)
        table[f"v(p{pair})"] = 2.5 + difference / 2
        table[f"v(p{pair + 2})"] = 2.5 - difference / 2
    for k in range(4):
        # rising zero crossings of P(k) - P(k+2), and a fall after each
        causes = (np.arange(-2, stop / PERIOD + 2) + [0, 3, 2, 1][k] / 4) * PERIOD
        amplitudes = amplitude_at(causes, first, k % 2)
        falls = causes + np.array([delay(k, amplitude, cause) for amplitude, cause in zip(amplitudes, causes)])
        phase = np.interp(time, falls, 2 * np.pi * np.arange(len(falls)))
        table[f"v(ld{k}p)"] = 2.3 - 0.15 * np.tanh(8 * np.sin(phase))
        table[f"v(ld{k}n)"] = 2.3 + 0.15 * np.tanh(8 * np.sin(phase))
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                          for row in rows) + "\n")


def fake_deck(table):
    def simulate(folder, name, text):
        assert f"first={model.amplitude_steps(FREQUENCY)[0]:.12g}" in text
        folder.mkdir(parents=True, exist_ok=True)
        write_table(folder / "buffer.dat", table)
    return simulate


def test_deck_steps_as_the_model_reads():
    print("the buffer deck's steps and end against the model's schedule")
    deck = model.bench("model/buffer.sp")
    found = re.findall(r"step(\d)=\{first \+ (\d*)\*?period\}", deck)
    steps = {int(number): int(periods or 1) for number, periods in found}
    assert steps == {level: model.LEVEL_CYCLES * level - 1 for level in range(1, len(model.LEVELS))}
    stop = re.search(r"stop=\{first \+ (\d+)\*period\}", deck)
    assert stop and int(stop.group(1)) == model.LEVEL_CYCLES * len(model.LEVELS) - 1
    assert all(f"amp{level}" in deck for level in range(len(model.LEVELS))) and f"amp{len(model.LEVELS)}" not in deck
    first, end = model.amplitude_steps(FREQUENCY)
    assert first == pytest.approx(4e-9, abs=1e-18) and end == pytest.approx(8.5e-9, abs=1e-18)
    first, end = model.amplitude_steps(1.6e9)
    assert first == pytest.approx(7 / 1.6e9, abs=1e-18) and end == pytest.approx(16 / 1.6e9, abs=1e-18)


def test_each_lane_gets_its_own_delay_and_slope(tmp_path, monkeypatch):
    print("four lanes with delays of 272.2 to 272.45 ps at 120 mV and slopes of 20 to 60 fs/mV")
    monkeypatch.setattr(model, "simulate", fake_deck(stepped_table()))
    fits = model.buffer_delay(tmp_path, "header.spice", "cells.spice", "lanes.spice", FREQUENCY)
    assert len(fits) == 4
    for k, fit in enumerate(fits):
        slope = np.polyval(np.polyder(fit["coefficients"]), 0.12)
        print(f"  lane {k}: {model.delay_at(fit, 0.12) * 1e12:.4f} ps, {slope * 1e12:.2f} fs/mV, "
              f"{len(fit['points'])} points, residual {fit['residual'] * 1e15:.2f} fs")
        assert len(fit["points"]) == len(model.LEVELS) > 3
        assert sorted(amplitude for amplitude, _ in fit["points"]) == pytest.approx(sorted(model.LEVELS), rel=2e-3)
        assert model.delay_at(fit, 0.12) == pytest.approx(OFFSETS[k], abs=5e-15)
        assert slope == pytest.approx(SLOPES[k], rel=0.05)
        assert fit["residual"] < 5e-15


def test_an_edge_across_a_step_is_left_out(tmp_path, monkeypatch):
    print("every fall whose input crossing comes before or at a step and which comes after it lags by 1 ps")
    first, _ = model.amplitude_steps(FREQUENCY)
    moved = []

    def across_a_step(k, amplitude, cause):
        steps = first + (model.LEVEL_CYCLES * np.arange(1, len(model.LEVELS)) - 1) * PERIOD
        steps = steps - (PERIOD / 4 if k % 2 else 0.0)
        fall = cause + lane_delay(k, amplitude)
        if np.any((cause < steps + PERIOD / 8) & (fall > steps)):
            moved.append(k)
            return lane_delay(k, amplitude) + 1e-12
        return lane_delay(k, amplitude)

    table = stepped_table(across_a_step)
    print(f"  {len(moved)} falls moved, in lanes {sorted(set(moved))}")
    assert sorted(set(moved)) == [0, 1, 2, 3]
    monkeypatch.setattr(model, "simulate", fake_deck(table))
    fits = model.buffer_delay(tmp_path, "header.spice", "cells.spice", "lanes.spice", FREQUENCY)
    for k, fit in enumerate(fits):
        print(f"  lane {k}: {model.delay_at(fit, 0.12) * 1e12:.4f} ps")
        assert model.delay_at(fit, 0.12) == pytest.approx(OFFSETS[k], abs=5e-15)


def test_buffer_delay_fails_on_a_short_or_missing_table(tmp_path, monkeypatch):
    print("a buffer table cut at half its length, and no table at all")
    table = stepped_table()
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    monkeypatch.setattr(model, "simulate", fake_deck(short))
    with pytest.raises(ModelError):
        model.buffer_delay(tmp_path / "short", "header.spice", "cells.spice", "lanes.spice", FREQUENCY)
    monkeypatch.setattr(model, "simulate", lambda folder, name, text: None)
    with pytest.raises(ModelError):
        model.buffer_delay(tmp_path / "missing", "header.spice", "cells.spice", "lanes.spice", FREQUENCY)


def lane_fits():
    amplitudes = [0.10, 0.11, 0.12, 0.13, 0.14]
    return [model.fit_delay([(amplitude, lane_delay(k, amplitude)) for amplitude in amplitudes]) for k in range(4)]


def test_each_clock_takes_its_own_buffers_delay_at_its_amplitude():
    print("four lanes of unequal delay and slope at inputs of 110, 130, 120 and 140 mV")
    fits = lane_fits()
    inputs = [0.11 + 0j, 0.13j, -0.12 + 0j, -0.14j]
    times = model.model_times(inputs, FREQUENCY, fits)
    for clock, buffer in enumerate([0, 3, 2, 1]):
        expected = model.reference_time(inputs[buffer], FREQUENCY) + lane_delay(buffer, abs(inputs[buffer]))
        print(f"  CK{90 * clock} from buffer {buffer}: {(times[clock] - expected) * 1e15:+.3f} fs")
        assert times[clock] == pytest.approx(expected, abs=1e-16)
    with pytest.raises(ModelError):
        model.model_times(inputs, FREQUENCY, fits[:1])


def test_unequal_lanes_part_spacing_01_from_23():
    print("buffers 0 to 3 with 0, 1, 2 and 3 ps of extra delay at equal inputs")
    amplitudes = [0.10, 0.11, 0.12, 0.13, 0.14]
    fits = [model.fit_delay([(amplitude, 270e-12 + k * 1e-12) for amplitude in amplitudes]) for k in range(4)]
    inputs = [0.12 + 0j, 0.12j, -0.12 + 0j, -0.12j]
    spacing = model.spacings(model.model_times(inputs, FREQUENCY, fits), FREQUENCY)
    print("  " + ", ".join(f"{pair} {value:.3f}" for pair, value in spacing.items()))
    assert spacing["01"] == pytest.approx(90 + 3 * 0.72, abs=1e-6)
    assert spacing["23"] == pytest.approx(90 - 1 * 0.72, abs=1e-6)
    same = model.spacings(model.model_times(inputs, FREQUENCY, [fits[0]] * 4), FREQUENCY)
    assert same["01"] == pytest.approx(same["23"], abs=1e-9)


# Amplitude at the CML1 inputs

def test_cml1_amplitudes_of_known_emitter_waves():
    print("emitters at 60, 59, 58 and 57 mV with offsets and a second harmonic")
    time = np.arange(0, 6.5e-9, 0.5e-12)
    omega = 2 * np.pi * FREQUENCY
    table = {"time": time}
    peaks = [0.060, 0.059, 0.058, 0.057]
    for k, peak in enumerate(peaks):
        wave = peak * np.sin(omega * time + np.radians(90 * k)) + 0.004 * np.sin(2 * omega * time)
        table[f"v({post.CORE}.e{k})"] = 1.7 + 0.001 * k + wave
    amplitudes = model.cml1_amplitudes(table, FREQUENCY, 4e-9, 6e-9)
    expected = [peaks[0] + peaks[2], peaks[1] + peaks[3], peaks[2] + peaks[0], peaks[3] + peaks[1]]
    print("  " + ", ".join(f"{value * 1e3:.3f} mV" for value in amplitudes))
    assert amplitudes == pytest.approx(expected, rel=1e-4)


def test_model_amplitudes_take_each_followers_gain():
    print("P nodes at 60 and 61 mV with follower gains of 0.99, 0.98, 0.97 and 0.96")
    voltages = {"p0": 0.06 + 0j, "p1": 0.061j, "p2": -0.06 + 0j, "p3": -0.061j}
    gains = {"p0": 0.99, "p1": 0.98, "p2": 0.97, "p3": 0.96}
    amplitudes = model.model_amplitudes(voltages, gains)
    assert amplitudes == pytest.approx([0.06 * 1.96, 0.061 * 1.94, 0.06 * 1.96, 0.061 * 1.94], rel=1e-12)


def test_amplitude_error_in_both_orders_and_on_bad_input():
    print("one input 1.2% high, another 2% low, each view as the reference, then three inputs, a zero and a NaN")
    measured = [0.117, 0.1175, 0.117, 0.1175]
    high = [0.117, 0.1175 * 1.012, 0.117, 0.1175]
    low = [0.117, 0.1175, 0.117, 0.1175 * 0.98]
    assert model.amplitude_error(high, measured) == pytest.approx(1.2, rel=1e-9)
    assert model.amplitude_error(low, measured) == pytest.approx(2.0, rel=1e-9)
    assert model.amplitude_error(measured, high) == pytest.approx(100 * (1 - 1 / 1.012), rel=1e-9)
    assert model.amplitude_error(measured, low) == pytest.approx(100 * (1 / 0.98 - 1), rel=1e-9)
    with pytest.raises(ModelError):
        model.amplitude_error(measured[:3], measured)
    with pytest.raises(ModelError):
        model.amplitude_error(measured, [0.0] + measured[1:])
    with pytest.raises(ModelError):
        model.amplitude_error([float("nan")] + measured[1:], measured)


# Recorded run at typical and 2 GHz

CASE = Path(__file__).resolve().parent / "cases" / "model_tt_2ghz.json"


def load_case():
    case = json.loads(CASE.read_text())
    devices = [dict(device, size=tuple(device["size"])) for device in case["devices"]]
    ports = {(port["kind"], tuple(port["size"])): np.array([complex(*value) for value in port["admittance"]]).reshape(2, 2)
             for port in case["ports"]}
    capacitors = [tuple(capacitor) for capacitor in case["capacitors"]]
    loads = {node: complex(*value) for node, value in case["loads"].items()}
    gains = {node: complex(*value) for node, value in case["gains"].items()}
    fits = [dict(fit, coefficients=np.array(fit["coefficients"]), range=tuple(fit["range"])) for fit in case["fits"]]
    return case, devices, ports, capacitors, loads, gains, fits


def recorded_model(load_scale=1.0, order=(0, 1, 2, 3)):
    case, devices, ports, capacitors, loads, gains, fits = load_case()
    scaled = {node: value * load_scale for node, value in loads.items()}
    voltages = polyphase.node_voltages(case["frequency"], devices, ports, capacitors, scaled, gains, model.DRIVE)
    times = model.model_times(polyphase.buffer_inputs(voltages), case["frequency"], [fits[k] for k in order])
    spacing = model.spacings(times, case["frequency"])
    amplitudes = model.model_amplitudes(voltages, gains)
    return case["transistors"], spacing, amplitudes


def test_recorded_run_meets_the_agreement_and_amplitude_rows():
    measured, spacing, amplitudes = recorded_model()
    error = model.worst_error(spacing, measured["spacing"])
    amplitude = model.amplitude_error(amplitudes, measured["amplitudes"])
    print(f"recorded run: spacing within {error:.4f} deg, CML1 amplitude within {amplitude:.3f}%")

    # the run printed model_error_deg = 0.0210146 and amplitude_error_pct = 0.101626
    assert error == pytest.approx(0.0210146, abs=1e-6)
    assert amplitude == pytest.approx(0.101626, abs=1e-5)
    assert error < 0.03 and amplitude < 1


@pytest.mark.parametrize("scale", [0.0, 2.0])
def test_removed_or_doubled_follower_loads_miss_the_amplitude_row(scale):
    measured, spacing, amplitudes = recorded_model(load_scale=scale)
    amplitude = model.amplitude_error(amplitudes, measured["amplitudes"])
    print(f"follower loads times {scale:g}: CML1 amplitude off by {amplitude:.2f}%, spacing within "
          f"{model.worst_error(spacing, measured['spacing']):.4f} deg")
    assert amplitude > 1


def test_lanes_swapped_within_each_pair_miss_the_agreement_aim():
    measured, spacing, _ = recorded_model(order=(2, 3, 0, 1))
    error = model.worst_error(spacing, measured["spacing"])
    print(f"fits of buffers 0 and 2, and of 1 and 3, swapped: spacing within {error:.4f} deg")
    assert error > 0.03
