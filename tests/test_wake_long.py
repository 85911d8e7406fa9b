# Long power-down wake tests

from pathlib import Path

import numpy as np
import pytest

from quadclk import post, wake_long
from quadclk.measure import MeasureError
from tables import write_table

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 2e9


HOLD_TIME = np.linspace(0, wake_long.HOLD_STOP, 101)


def held_columns(time, values, settle=200e-9):
    # each node follows its drains up by 50 mV from 3 ns, with a time constant of settle / 5
    rise = 0.05 * (1 - np.exp(-np.clip(time - 3e-9, 0, None) / (settle / 5)))
    return {name: value - 0.05 + rise for name, value in zip(wake_long.held_names(), values)}


def test_held_conditions(tmp_path):
    print("checking the .ic lines take the last value of every held node")
    values = [1.5 + 0.01 * k for k in range(12)]
    write_table(tmp_path / "held.dat", HOLD_TIME, held_columns(HOLD_TIME, values))
    lines = wake_long.held_conditions(tmp_path / "held.dat").splitlines()
    assert len(lines) == 12
    assert lines[0] == ".ic v(xdut.xloops.xservo0.int)=1.500000"
    assert lines[-1] == ".ic v(xdut.xloops.xservo3.xr)=1.610000"


def test_held_conditions_fail_while_nodes_move(tmp_path):
    print("checking that a held node still following its drains fails, and a short hold run too")
    values = [1.6] * 12
    write_table(tmp_path / "held.dat", HOLD_TIME, held_columns(HOLD_TIME, values, settle=3e-6))
    with pytest.raises(MeasureError, match="moved"):
        wake_long.held_conditions(tmp_path / "held.dat")
    short = HOLD_TIME[HOLD_TIME < 500e-9]
    write_table(tmp_path / "held.dat", short, held_columns(short, values))
    with pytest.raises(MeasureError):
        wake_long.held_conditions(tmp_path / "held.dat")


def test_held_conditions_fail(tmp_path):
    print("checking that a missing, garbled or railed hold run fails")
    with pytest.raises(MeasureError):
        wake_long.held_conditions(tmp_path / "held.dat")
    (tmp_path / "held.dat").write_text("time v(xdut.xloops.xservo0.int)\n0 1.6\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        wake_long.held_conditions(tmp_path / "held.dat")
    write_table(tmp_path / "held.dat", HOLD_TIME, held_columns(HOLD_TIME, [1.6] * 11 + [float("nan")]))
    with pytest.raises(MeasureError):
        wake_long.held_conditions(tmp_path / "held.dat")


PD_FALL = 3.05e-9
LOCK = [0.0, 90.0, 180.0, 270.0]


def clocks(time, error_deg, lock=LOCK):
    # loads on their lock phases, every sampling edge late by error_deg(time), PD falling at 3.05 ns
    columns = {}
    shift = np.radians(error_deg(time))
    on = time > PD_FALL + 0.5e-9
    for k, clock in enumerate(post.CLOCKS):
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(lock[k]) - shift))
        columns[f"v({clock}p)"] = np.where(on, 2.3 + wave, 2.5)
        columns[f"v({clock}n)"] = np.where(on, 2.3 - wave, 2.5)
    columns["v(pd)"] = np.interp(time, [0, 3e-9, 3.1e-9, 1], [2.5, 2.5, 0, 0])
    columns["v(inp)"] = 2.5 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns["v(inn)"] = 2.5 - 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    return columns


def test_figures_known_answer(tmp_path):
    print("checking wake time, late drift and the error 20 ns after wake on a phase that settles, then walks")
    time = np.arange(0, 55e-9, 1e-12)

    # 8 deg off until 10 ns, 0.4 deg off after, then a walk of 0.1 deg over the last 10 ns
    def error(t):
        return np.where(t < 10e-9, 8.0, 0.4) + np.clip((t - 45e-9) / 10e-9, 0, 1) * 0.1

    write_table(tmp_path / "wake_long.dat", time, clocks(time, error))
    result = wake_long.figures(tmp_path / "wake_long.dat", FREQUENCY, LOCK)
    print(f"  {result}")
    assert result["wake"] == pytest.approx(10e-9 - PD_FALL, abs=0.6e-9)
    assert result["drift"] == pytest.approx(0.1, abs=0.01)
    assert result["errors"] == pytest.approx([0.4] * 4, abs=0.01)
    assert result["spacing"] == pytest.approx(0.0, abs=0.01)


def test_figures_against_lock(tmp_path):
    print("checking that the error is taken against the lock, not against the end of the run")
    time = np.arange(0, 55e-9, 1e-12)
    locked = [0.0, 90.0, 179.3, 270.0]
    write_table(tmp_path / "wake_long.dat", time, clocks(time, lambda t: 0 * t))
    result = wake_long.figures(tmp_path / "wake_long.dat", FREQUENCY, locked)
    print(f"  {result}")
    assert result["errors"] == pytest.approx([0.0, 0.0, 0.7, 0.0], abs=0.01)
    assert result["spacing"] == pytest.approx(0.7, abs=0.01)


def test_figures_walk_either_sign(tmp_path):
    print("checking that the late drift reads a walk of either sign")
    time = np.arange(0, 55e-9, 1e-12)
    for sign in (1, -1):
        def error(t):
            return sign * np.clip((t - 45e-9) / 10e-9, 0, 1) * 0.3

        write_table(tmp_path / "wake_long.dat", time, clocks(time, error))
        result = wake_long.figures(tmp_path / "wake_long.dat", FREQUENCY, LOCK)
        assert result["drift"] == pytest.approx(0.3, abs=0.02)
        assert result["wake"] < 1.5e-9


def test_figures_short_run_fails(tmp_path):
    print("checking that a run shorter than 50 ns after wake, or one with no PD edge, fails")
    time = np.arange(0, 30e-9, 1e-12)
    write_table(tmp_path / "wake_long.dat", time, clocks(time, lambda t: 0 * t))
    with pytest.raises(MeasureError):
        wake_long.figures(tmp_path / "wake_long.dat", FREQUENCY, LOCK)
    time = np.arange(0, 55e-9, 1e-12)
    columns = clocks(time, lambda t: 0 * t)
    columns["v(pd)"] = np.full_like(time, 2.5)
    write_table(tmp_path / "wake_long.dat", time, columns)
    with pytest.raises(MeasureError):
        wake_long.figures(tmp_path / "wake_long.dat", FREQUENCY, LOCK)


def test_lock_known(tmp_path):
    print("checking the lock phases of a run that never powers down")
    time = np.arange(0, post.quad_stop(FREQUENCY) + 1e-13, 1e-12)
    locked = [0.2, 90.0, 180.0, 269.7]
    columns = clocks(time, lambda t: 0 * t, locked)
    for clock in post.CLOCKS:
        for leg in "pn":
            columns[f"v({clock}{leg})"] = np.where(time > 0.5e-9, columns[f"v({clock}{leg})"], 2.3)
    write_table(tmp_path / "quad.dat", time, {name: value for name, value in columns.items() if name != "v(pd)"})
    assert wake_long.lock(tmp_path / "quad.dat", FREQUENCY) == pytest.approx(locked, abs=0.01)
    short = time < 5e-9
    write_table(tmp_path / "quad.dat", time[short], {name: value[short] for name, value in columns.items()})
    with pytest.raises(MeasureError):
        wake_long.lock(tmp_path / "quad.dat", FREQUENCY)


def test_hold_deck_sets_power_down():
    print("checking that the committed hold deck takes a 10 us power-down, and the default stays 600 ns")
    body = (ROOT / "benches" / "wake_long_hold.sp").read_text()
    longer = wake_long.hold_deck(body, 10e-6)
    assert ".param hold_stop=1.0001e-05\n" in longer
    assert ".param hold_stop=6.01e-07\n" in wake_long.hold_deck(body, 600e-9)
    assert ".param hold_stop=0.001000001\n" in wake_long.hold_deck(body, 1e-3)
    assert longer.replace(".param hold_stop=1.0001e-05", ".param hold_stop=601n") == body


def test_hold_deck_rejects():
    print("checking that a deck without its hold_stop line, or a power-down out of range, fails")
    body = (ROOT / "benches" / "wake_long_hold.sp").read_text()
    with pytest.raises(MeasureError):
        wake_long.hold_deck(body.replace(".param hold_stop=601n", ".param hold=601n"), 1e-3)
    with pytest.raises(MeasureError):
        wake_long.hold_deck(body + ".param hold_stop=601n\n", 1e-3)
    with pytest.raises(MeasureError):
        wake_long.hold_deck(body, 1.0)


def test_lock_and_wake_decks_take_the_corners_frequency():
    print("the lock and wake decks each set fin once, where the corner's value replaces it")
    for deck in ("wake_long_lock.sp", "wake_long.sp"):
        body = wake_long.model.at_frequency(wake_long.model.bench(deck), 1.6e9)
        assert ".param fin=1.6e+09\n" in body
        assert "fin=2e9" not in body
