# Clock measure tests

from pathlib import Path

import numpy as np
import pytest

from quadclk.measure import (
    MeasureError,
    crossings,
    cycle_mean,
    edge_drift,
    edge_phase,
    edge_time,
    lock_error,
    lock_phases,
    phase_figures,
    read_table,
    spacing_change,
    swing,
    wake_time,
    worst,
)

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2e9
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
DEGREES_PER_PS = 360 * FREQUENCY * 1e-12


def uneven_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 6e-12, int(stop / 2e-12)))))
    return time[time <= stop]


def clock(time, phase_deg, delay=0.0, offset=0.0):
    return np.tanh(5 * (np.sin(OMEGA * (time - delay) - np.radians(phase_deg)) - offset))


def quad(time, **options):
    return [clock(time, 90 * k, **options) for k in range(4)]


# Waveform tables

def test_read_table_good():
    print("reading a well-formed table returns time and the asked columns")
    table = read_table(CASES / "measure_good.dat", ["v(ck0p)", "V(CK0N)"])
    assert sorted(table) == ["V(CK0N)", "time", "v(ck0p)"]
    assert np.allclose(table["time"], [0, 2.5e-12, 6e-12, 9e-12])
    assert np.allclose(table["v(ck0p)"], [2.35, 2.34, 2.30, 2.20])
    assert np.allclose(table["V(CK0N)"], [2.05, 2.06, 2.10, 2.20])


@pytest.mark.parametrize("name, columns", [
    ("measure_missing.dat", ["v(ck0p)"]),
    ("measure_good.dat", ["v(ck90p)"]),
    ("measure_empty.dat", ["v(ck0p)"]),
    ("measure_truncated.dat", ["v(ck0p)"]),
    ("measure_short_line.dat", ["v(ck0p)"]),
    ("measure_text_line.dat", ["v(ck0p)"]),
    ("measure_one_row.dat", ["v(ck0p)"]),
    ("measure_time_repeat.dat", ["v(ck0p)"]),
])
def test_read_table_rejects(name, columns):
    print(f"reading {name} for {columns} must raise MeasureError")
    with pytest.raises(MeasureError):
        read_table(CASES / name, columns)


# Crossings

@pytest.mark.parametrize("level", [0.0, 0.95])
def test_crossings_sine(level):
    print(f"sine crossings at level {level} on a 2 to 6 ps grid within 0.05 ps")
    time = uneven_time(5e-9)
    delay = 0.1e-9
    value = np.sin(OMEGA * (time - delay))
    lag = np.arcsin(level) / OMEGA
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    expected_rise = delay + lag + np.arange(len(rise)) * PERIOD
    expected_fall = delay + PERIOD / 2 - lag + np.arange(len(fall)) * PERIOD
    assert len(rise) == len(fall) == 10
    print(f"  worst error rise {np.max(abs(rise - expected_rise)) * 1e12:.5f} ps, fall {np.max(abs(fall - expected_fall)) * 1e12:.5f} ps")
    assert np.max(abs(rise - expected_rise)) < 0.05e-12
    assert np.max(abs(fall - expected_fall)) < 0.05e-12


def test_crossings_bad_edge():
    print("an edge other than rise or fall must raise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# Averages and levels

def test_cycle_mean():
    print("trapezoid mean of a ramp and of an offset sine, window ends interpolated")
    time = uneven_time(3e-9)
    assert cycle_mean(time, time * 1e9, 0.3e-9, 2.3e-9) == pytest.approx(1.3, abs=1e-9)
    assert cycle_mean(time, 0.25 + np.sin(OMEGA * time), 0.3e-9, 2.3e-9) == pytest.approx(0.25, abs=1e-3)
    with pytest.raises(MeasureError):
        cycle_mean(time, time, 1e-9, 4e-9)


def trapezoid(time, rise, fall, low=0.9, high=1.3):
    knots, levels = [], []
    for n in range(int(time[-1] / PERIOD) + 2):
        begin = n * PERIOD
        knots += [begin, begin + rise, begin + 230e-12, begin + 230e-12 + fall]
        levels += [low, high, high, low]
    return np.interp(time, knots, levels)


@pytest.mark.parametrize("rise, fall, expected", [(30e-12, 50e-12, 30e-12), (60e-12, 20e-12, 36e-12)])
def test_edge_time_and_swing(rise, fall, expected):
    print(f"ramps of {rise * 1e12:.0f} ps up and {fall * 1e12:.0f} ps down give a slower 20 to 80% edge of {expected * 1e12:.0f} ps and 400 mV swing")
    time = uneven_time(6e-9, seed=3)
    value = trapezoid(time, rise, fall)
    assert edge_time(time, value, 0.5e-9, 5.5e-9) == pytest.approx(expected, abs=0.3e-12)
    assert swing(time, value, 0.5e-9, 5.5e-9) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("values, expected", [
    ([88.0, 91.0], 88.0),
    ([91.0, 88.0], 88.0),
    ([92.5, 89.0], 92.5),
    ([89.0, 92.5], 92.5),
    ([90.4, 89.7, 90.1], 90.4),
])
def test_worst(values, expected):
    print(f"worst of {values} against 90 is {expected}")
    assert worst(values, 90) == expected


# Four-phase timing

def test_phase_skew():
    print("a 1 ps delay on CK90 moves spacing 01 up and 12 down by 0.72 degrees within 0.05 ps")
    time = uneven_time(6.2e-9)
    clocks = quad(time)
    clocks[1] = clock(time, 90, delay=1e-12)
    figures = phase_figures(time, clocks, FREQUENCY, 1e-9, 5e-9)
    skew = DEGREES_PER_PS
    expected = np.array([90 + skew, 90 - skew, 90, 90])
    spacings = np.reshape(figures["adjacent_deg"], (-1, 4))
    print(f"  {len(spacings)} cycles, spacing {figures['spacing_deg']}")
    assert len(spacings) >= 12
    assert np.max(abs(spacings - expected)) < 0.05 * DEGREES_PER_PS
    for j, pair in enumerate(("01", "12", "23", "30")):
        assert figures["spacing_deg"][pair] == pytest.approx(expected[j], abs=0.05 * DEGREES_PER_PS)
    assert figures["function_ok"] == 1


def test_phase_duty():
    print("clocks sliced 47% high read a duty cycle of 47 within 0.1")
    time = uneven_time(6.2e-9)
    offset = np.sin(0.03 * np.pi)
    figures = phase_figures(time, quad(time, offset=offset), FREQUENCY, 1e-9, 5e-9)
    print(f"  duty {figures['duty_pct']}")
    assert figures["duty_pct"] == pytest.approx([47.0] * 4, abs=0.1)
    assert figures["function_ok"] == 1


def test_phase_swapped():
    print("CK90 and CK270 exchanged give function_ok 0")
    time = uneven_time(6.2e-9)
    clocks = quad(time)
    clocks[1], clocks[3] = clocks[3], clocks[1]
    figures = phase_figures(time, clocks, FREQUENCY, 1e-9, 5e-9)
    print(f"  spacing {figures['spacing_deg']}")
    assert figures["function_ok"] == 0


def test_phase_double_rate():
    print("an output toggling at twice the input rate gives function_ok 0")
    time = uneven_time(6.2e-9)
    clocks = quad(time)
    clocks[2] = np.tanh(5 * np.sin(2 * OMEGA * time - np.pi))
    assert phase_figures(time, clocks, FREQUENCY, 1e-9, 5e-9)["function_ok"] == 0


def test_phase_stopped_output():
    print("an output with no crossings in the window must raise")
    time = uneven_time(6.2e-9)
    clocks = quad(time)
    clocks[3] = np.full_like(time, -0.3)
    with pytest.raises(MeasureError):
        phase_figures(time, clocks, FREQUENCY, 1e-9, 5e-9)


# Wake-up

PD_FALL = 2e-9
START = 4e-9 + 20 / 360 * PERIOD
STEP = 7e-9 + 60 / 360 * PERIOD


def waking(time, step_deg, steps=None):
    # Output 0 sits just below 360 degrees and alternates by 0.2 degrees from
    # cycle to cycle, so its phases straddle the wrap.
    steps = steps or [STEP] * 4
    clocks = []
    for k in range(4):
        phase = 90 * k + np.where(time < steps[k], step_deg, 0.0)
        if k == 0:
            phase = phase - 0.1 + 0.2 * np.sin(np.pi * FREQUENCY * time)
        clocks.append(np.where(time < START, -0.3, clock(time, phase)))
    return clocks


def test_wake_step():
    print("a 30 degree step ending at 7.083 ns: CK180's first edge on its final phase, 7.5 ns, sets the wake")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    result = wake_time(time, waking(time, 30.0), reference, FREQUENCY, PD_FALL, 5.0)

    # The last late edge of CK180 is at 7.042 ns and the edge after the first
    # good one at 8.0 ns, so either neighbour misses by a whole period.
    expected = 7.5e-9 - PD_FALL
    print(f"  {result}")
    assert result["wake"] == pytest.approx(expected, abs=1e-12)
    assert result["drift_deg"] < 0.3
    assert result["settled"] == 1


def test_wake_small_step():
    print("a 4 degree step stays inside the 5 degree limit, so CK180's first edge after the silent start sets the wake")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    result = wake_time(time, waking(time, 4.0), reference, FREQUENCY, PD_FALL, 5.0)
    print(f"  {result}")
    assert result["wake"] == pytest.approx(4.5e-9 + 4 / 360 * PERIOD - PD_FALL, abs=1e-12)
    assert result["settled"] == 1


def test_wake_silent_start():
    print("outputs silent until 2.5 ns after PD falls, then in phase, wake at CK180's first edge")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    result = wake_time(time, waking(time, 0.0), reference, FREQUENCY, PD_FALL, 5.0)
    print(f"  {result}")
    assert result["wake"] == pytest.approx(4.5e-9 - PD_FALL, abs=1e-12)
    assert result["settled"] == 1


@pytest.mark.parametrize("late, early, expected", [
    (1, 3, 9.375e-9),
    (3, 1, 9.625e-9),
])
def test_wake_latest_output(late, early, expected):
    print(f"CK{90 * late} settles after CK{90 * early}, so its first good edge at {expected * 1e9:.3f} ns sets the wake")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    steps = [0.0] * 4
    steps[late] = 9.2e-9
    steps[early] = 6.2e-9
    result = wake_time(time, waking(time, 30.0, steps), reference, FREQUENCY, PD_FALL, 5.0)
    print(f"  {result}")
    assert result["wake"] == pytest.approx(expected - PD_FALL, abs=1e-12)
    assert result["settled"] == 1


def test_wake_missing_edge():
    print("CK90 skips one falling edge at 9.375 ns, so its run restarts at the next edge, 9.875 ns")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    clocks = waking(time, 0.0)
    skipped = (time > 9.1e-9) & (time < 9.6e-9)
    clocks[1] = np.where(skipped, 0.3, clocks[1])
    result = wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0)
    print(f"  {result}")
    assert result["wake"] == pytest.approx(9.875e-9 - PD_FALL, abs=1e-12)


def test_wake_drift():
    print("a phase still drifting 1.5 degrees per ns at the end is flagged not settled")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    drift = 1.5 * (time[-1] - time) * 1e9
    clocks = [clock(time, 90 * k + drift) for k in range(4)]
    result = wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0)
    print(f"  {result}")
    assert result["drift_deg"] > 3.0
    assert result["settled"] == 0
    assert result["wake"] > 8e-9


def test_wake_rejects():
    print("a flat reference, a stopped output, a short output and a NaN must raise")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    clocks = waking(time, 0.0)
    with pytest.raises(MeasureError):
        wake_time(time, clocks, np.zeros_like(time), FREQUENCY, PD_FALL, 5.0)
    stopped = list(clocks)
    stopped[2] = np.where(time > 5e-9, -0.3, clocks[2])
    with pytest.raises(MeasureError):
        wake_time(time, stopped, reference, FREQUENCY, PD_FALL, 5.0)
    short = list(clocks)
    short[3] = clocks[3][:-10]
    with pytest.raises(MeasureError):
        wake_time(time, short, reference, FREQUENCY, PD_FALL, 5.0)
    garbled = list(clocks)
    garbled[0] = clocks[0].copy()
    garbled[0][len(time) // 2] = np.nan
    with pytest.raises(MeasureError):
        wake_time(time, garbled, reference, FREQUENCY, PD_FALL, 5.0)


def two_step(time, first_deg, second_deg, second):
    return [np.where(time < START, -0.3, clock(time, 90 * k + np.where(time < second, first_deg, second_deg)))
            for k in range(4)]


def test_wake_against_lock():
    print("7 degrees off until 10.08 ns, then 3: against its own end the wake comes at the silent start,")
    print("against a lock at the ideal phases it waits for CK180's first edge on 3 degrees, 10.504 ns")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    clocks = two_step(time, 7.0, 3.0, 10e-9 + 60 / 360 * PERIOD)
    own = wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0)
    locked = wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0, lock=[90.0 * k for k in range(4)])
    print(f"  own end {own}, lock {locked}")
    assert own["wake"] == pytest.approx(4.5e-9 + 7 / 360 * PERIOD - PD_FALL, abs=1e-12)
    assert locked["wake"] == pytest.approx(10.5e-9 + 3 / 360 * PERIOD - PD_FALL, abs=1e-12)
    assert locked["settled"] == 1


def test_wake_lock_never_reached():
    print("CK180 ends 6 degrees from its lock, so the macro never wakes within the window")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    clocks = two_step(time, 7.0, 3.0, 10e-9 + 60 / 360 * PERIOD)
    lock = [0.0, 90.0, 177.0, 270.0]
    result = wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0, lock=lock)
    print(f"  {result}")
    assert result["settled"] == 0
    assert result["wake"] == pytest.approx(time[-1] - PD_FALL)


@pytest.mark.parametrize("errors", [[0.5, -0.3, 0.2, 0.0], [0.0, 0.2, -0.3, 0.5]])
def test_lock_error_known(errors):
    print(f"outputs {errors} degrees from their lock: the largest spacing change is 0.8 degrees")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    clocks = [clock(time, 90 * k + errors[k]) for k in range(4)]
    lock = lock_phases(time, quad(time), reference, FREQUENCY, 4e-9, 6e-9)
    measured = lock_error(time, clocks, reference, FREQUENCY, lock, 4e-9, 6e-9)
    print(f"  lock {np.round(lock, 4)}, errors {np.round(measured, 4)}")
    assert lock == pytest.approx([0.0, 90.0, 180.0, 270.0], abs=0.01)
    assert measured == pytest.approx(errors, abs=0.01)
    assert spacing_change(measured) == pytest.approx(0.8, abs=0.02)


def test_lock_error_wraps():
    print("a lock at 359.8 degrees and an edge at 0.1 degrees differ by +0.3 degrees")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    clocks = [clock(time, 90 * k + (0.1 if k == 0 else 0.0)) for k in range(4)]
    measured = lock_error(time, clocks, reference, FREQUENCY, [359.8, 90.0, 180.0, 270.0], 4e-9, 6e-9)
    print(f"  errors {np.round(measured, 4)}")
    assert measured[0] == pytest.approx(0.3, abs=0.01)


def test_lock_rejects():
    print("a lock of three phases, a NaN in the lock and three errors must raise")
    time = uneven_time(16e-9)
    reference = np.sin(OMEGA * time)
    clocks = waking(time, 0.0)
    with pytest.raises(MeasureError):
        wake_time(time, clocks, reference, FREQUENCY, PD_FALL, 5.0, lock=[0.0, 90.0, 180.0])
    with pytest.raises(MeasureError):
        lock_error(time, clocks, reference, FREQUENCY, [0.0, 90.0, np.nan, 270.0], 12e-9, 14e-9)
    with pytest.raises(MeasureError):
        spacing_change([0.1, 0.2, 0.3])


def test_drift_known():
    print("an output whose phase moves 0.02 degrees per ns drifts by that times its edge span")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    moving = 0.02 * time * 1e9
    clocks = [clock(time, 90 * k + (moving if k == 2 else 0.0)) for k in range(4)]
    drift = edge_drift(time, clocks, reference, FREQUENCY, 4e-9, 6e-9)
    print(f"  drift {drift:.5f} deg")
    edges = crossings(time, clocks[2], 0.0, "fall")
    edges = edges[(edges >= 4e-9) & (edges <= 6e-9)]
    assert drift == pytest.approx(0.02 * (edges[-1] - edges[0]) * 1e9, rel=0.05)
    assert edge_drift(time, quad(time), reference, FREQUENCY, 4e-9, 6e-9) < 0.005


@pytest.mark.parametrize("first, second", [(0.01, 0.05), (0.05, 0.01)])
def test_drift_worst(first, second):
    print(f"the larger drift wins with {first} and {second} deg/ns on outputs 0 and 3")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    clocks = quad(time)
    clocks[0] = clock(time, first * time * 1e9)
    clocks[3] = clock(time, 270 - second * time * 1e9)
    drift = edge_drift(time, clocks, reference, FREQUENCY, 4e-9, 6e-9)
    assert drift == pytest.approx(0.05 * 1.5, rel=0.05)


def test_drift_rejects():
    print("a reference that starts late, a silent output and a NaN must raise")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    clocks = quad(time)
    with pytest.raises(MeasureError):
        edge_drift(time, clocks, np.where(time < 4.5e-9, 1.0, reference), FREQUENCY, 4e-9, 6e-9)
    silent = list(clocks)
    silent[1] = np.full_like(time, -0.5)
    with pytest.raises(MeasureError):
        edge_drift(time, silent, reference, FREQUENCY, 4e-9, 6e-9)
    broken = list(clocks)
    broken[2] = clocks[2].copy()
    broken[2][100] = np.nan
    with pytest.raises(MeasureError):
        edge_drift(time, broken, reference, FREQUENCY, 4e-9, 6e-9)


def test_read_table_until(tmp_path):
    print("checking that a table ending before its window fails with the file's name, and one reaching it passes")
    path = tmp_path / "short.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    assert read_table(path, ["v(a)"], until=2e-9)["time"][-1] == 2e-9
    with pytest.raises(MeasureError, match="short.dat ends at time 2e-09, before the measuring window ends at 3e-09"):
        read_table(path, ["v(a)"], until=3e-9)


@pytest.mark.parametrize("phase", [37.0, 212.5, 358.0])
def test_edge_phase_known(phase):
    print(f"an output {phase} deg behind the reference reads {phase} deg")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    value = edge_phase(time, clock(time, phase), reference, FREQUENCY, 2e-9, 6e-9)
    assert abs((value - phase + 180) % 360 - 180) < 0.05


def test_edge_phase_rejects():
    print("a late reference, a silent output and a NaN must raise")
    time = uneven_time(6.2e-9)
    reference = np.sin(OMEGA * time)
    with pytest.raises(MeasureError):
        edge_phase(time, clock(time, 10.0), np.where(time < 4.5e-9, 1.0, reference), FREQUENCY, 4e-9, 6e-9)
    with pytest.raises(MeasureError):
        edge_phase(time, np.full_like(time, -0.5), reference, FREQUENCY, 2e-9, 6e-9)
    garbled = clock(time, 10.0)
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        edge_phase(time, garbled, reference, FREQUENCY, 2e-9, 6e-9)
