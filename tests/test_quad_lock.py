# Running lock tests

import numpy as np
import pytest

from quadclk import post, quad_lock
from quadclk.measure import MeasureError
from tables import write_table

FREQUENCY = 2e9


def lock_columns(time, nulls, means, levels):
    # each output starts at its own null, then runs a limited sine whose mean is the given one
    columns = {}
    for name in quad_lock.names():
        columns[name] = np.zeros_like(time)
    square = np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time))
    for output, buffer in zip(quad_lock.OUTPUTS, post.BUFFERS):
        running = 0.25 * square + means[buffer]
        value = np.where(time < 1e-9, nulls[buffer], running)
        columns[f"v({output}p)"] = 2.2 + value / 2
        columns[f"v({output}n)"] = 2.2 - value / 2
        columns[quad_lock.INTEGRATORS[buffer]] = np.full_like(time, levels[buffer])
    return columns


def test_state_reads_null_mean_and_level_by_buffer(tmp_path):
    print("own null, running mean and integrator of each buffer")
    time = np.linspace(0, 3.5e-9, 35001)
    nulls = [0.4e-3, -0.2e-3, 0.1e-3, -0.6e-3]
    means = [1.1e-3, -0.7e-3, 0.3e-3, 2.0e-3]
    levels = [1.48, 1.49, 1.50, 1.51]
    write_table(tmp_path / "lock.dat", time, lock_columns(time, nulls, means, levels))
    state = quad_lock.servo_state(tmp_path / "lock.dat", FREQUENCY, 3.5e-9)
    assert state["null"] == pytest.approx(nulls, abs=1e-9)
    assert state["mean"] == pytest.approx(means, abs=2e-6)
    assert state["integrator"] == pytest.approx(levels)


def test_secant_step_lands_on_a_linear_null():
    print("one secant step on a straight line")
    levels0 = [1.48, 1.49]
    errors0 = [1.0e-3, -2.0e-3]
    slope = -0.2
    levels1 = quad_lock.next_levels(levels0, errors0, [-0.1, -0.1])
    errors1 = [error + slope * (new - old) for error, old, new in zip(errors0, levels0, levels1)]
    slopes = quad_lock.secant_slopes(zip(levels0, errors0), zip(levels1, errors1), [-0.1, -0.1])
    assert slopes == pytest.approx([slope, slope])
    levels2 = quad_lock.next_levels(levels1, errors1, slopes)
    assert levels2 == pytest.approx([1.48 + 1.0e-3 / 0.2, 1.49 - 2.0e-3 / 0.2])


def test_secant_keeps_the_old_slope_where_a_level_did_not_move():
    print("a level that did not move keeps its slope")
    slopes = quad_lock.secant_slopes([(1.5, 1e-3), (1.5, 1e-3)], [(1.5, 1e-3), (1.51, 0.0)], [-0.3, -0.3])
    assert slopes == pytest.approx([-0.3, -0.1])


def test_step_is_bounded():
    print("a servo out of correction moves its integrator by at most the largest step")
    levels = quad_lock.next_levels([1.5, 1.5], [60e-3, -60e-3], [-1e-4, -1e-4])
    assert levels == pytest.approx([1.5 + quad_lock.LARGEST_STEP, 1.5 - quad_lock.LARGEST_STEP])


def test_zero_gain_fails():
    print("a running gain of zero cannot set a level")
    with pytest.raises(MeasureError):
        quad_lock.next_levels([1.5], [1e-3], [0.0])


def test_conditions_name_every_integrator():
    print("one .ic line per integrator")
    text = quad_lock.conditions([1.1, 1.2, 1.3, 1.4])
    assert text.count(".ic ") == 4
    assert f".ic {quad_lock.INTEGRATORS[3]}=1.400000000" in text


def test_missing_table_fails(tmp_path):
    print("a run that left no table fails")
    with pytest.raises(MeasureError):
        quad_lock.servo_state(tmp_path / "lock.dat", FREQUENCY, 3.5e-9)


def test_garbled_table_fails(tmp_path):
    print("a table without the integrators fails")
    time = np.linspace(0, 3.5e-9, 101)
    write_table(tmp_path / "lock.dat", time, {"v(ck0p)": np.ones_like(time)})
    with pytest.raises(MeasureError):
        quad_lock.servo_state(tmp_path / "lock.dat", FREQUENCY, 3.5e-9)


def test_deck_runs_at_the_corners_frequency(tmp_path, monkeypatch):
    print("the lock deck's own .param line takes the corner's fin and the run's stop")
    decks = []

    def simulate(folder, name, text):
        decks.append(text)
        (folder / "lock.dat").write_text("")

    monkeypatch.setattr(quad_lock.model, "simulate", simulate)
    quad_lock.run(tmp_path, "static", "header.lib", "cells.spice", None, 1.6e9, 3.5e-9)
    assert ".param fin=1.6e+09 stop=3.5e-09" in decks[0]
    assert "fin=2e9" not in decks[0]
