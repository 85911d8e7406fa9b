# Bench post-step tests

import numpy as np
import pytest

from quadclk import post
from quadclk.measure import MeasureError
from tables import write_table

FREQUENCY = 2e9


def write_quad(folder, time, columns):
    write_table(folder / "quad.dat", time, columns)


def quad_columns(time, swapped=False):
    # ideal loads: CK0, CK90, CK180, CK270 fall a quarter period apart
    columns = {}
    order = [0, 3, 2, 1] if swapped else [0, 1, 2, 3]
    for k, clock in enumerate(post.CLOCKS):
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(90 * order[k])))
        columns[f"v({clock}p)"] = 2.3 + wave
        columns[f"v({clock}n)"] = 2.3 - wave
    columns["i(vcc)"] = np.full_like(time, -0.0276)
    columns["v(inp)"] = 2.5 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns["v(inn)"] = 2.5 - 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    for name in post.level_names():
        columns[name] = np.full_like(time, 1.0)
    columns["v(vcc)"] = np.full_like(time, 2.5)
    return columns


def run_quad(tmp_path, monkeypatch, capsys, columns, time):
    write_quad(tmp_path, time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FIN", str(FREQUENCY))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    status = post.main(["post", "quad"])
    return status, post.printed_figures(capsys.readouterr().out)


def test_hbt_groups():
    print("checking the HBT groups of the macro")
    devices = post.hbt_nodes()
    assert len(devices) == 4 + 8 + 8 + 8 + 2
    assert ("ck90n", "xdut.xloops.b3p", "xdut.xloops.xout3.tail2") in devices
    assert ("xdut.xloops.a0p", "xdut.xloops.xcore.e2", "xdut.xloops.xcore.tb0") in devices
    assert ("xdut.xloops.xbias.qc", "xdut.xloops.xbias.vbe", "xdut.xloops.xbias.ve") in devices
    assert ("xdut.xloops.xbias.vbe", "xdut.xloops.xbias.vbe", "0") in devices
    assert "v(0)" not in post.level_names()


def test_bias_mirror_sets_vce():
    print("checking that the bias cell's mirror alone can set the largest Vce")
    table = {name: np.zeros(3) for name in post.level_names()}
    table["v(xdut.xloops.xbias.qc)"] = np.array([0.0, 1.45, 0.0])
    table["v(xdut.xloops.xbias.vbe)"] = np.array([0.8, 0.8, 0.8])
    vce, vbc = post.transistor_levels(table)
    assert vce == pytest.approx(1.45)
    assert vbc == pytest.approx(0.8)


def test_quad_figures(tmp_path, monkeypatch, capsys):
    print("checking quad figures on ideal quadrature clocks")
    time = np.arange(0, post.quad_stop(FREQUENCY) + 0.5e-12, 1e-12)
    status, figures = run_quad(tmp_path, monkeypatch, capsys, quad_columns(time), time)
    assert status == 0
    assert figures["function_ok"] == [1]
    assert all(abs(value - 90) < 0.05 for value in figures["adj_phase_deg"])
    assert figures["power_mw"][0] == pytest.approx(69.0, rel=1e-6)
    assert figures["swing_mv"][0] == pytest.approx(300, rel=0.01)
    assert figures["vce_max_v"] == [pytest.approx(1.5)]
    assert figures["drift_deg"][0] < 0.005


def test_quad_swapped_phase(tmp_path, monkeypatch, capsys):
    print("checking that swapped CK90 and CK270 fail the function figure")
    time = np.arange(0, post.quad_stop(FREQUENCY) + 0.5e-12, 1e-12)
    status, figures = run_quad(tmp_path, monkeypatch, capsys, quad_columns(time, swapped=True), time)
    assert status == 0
    assert figures["function_ok"] == [0]


def test_quad_short_run_fails(tmp_path, monkeypatch, capsys):
    print("checking that a quad.dat that ends inside the measuring window fails and names the file")
    time = np.arange(0, post.quad_stop(FREQUENCY) - 0.2e-9, 1e-12)
    write_quad(tmp_path, time, quad_columns(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FIN", str(FREQUENCY))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert post.main(["post", "quad"]) == 1
    output = capsys.readouterr()
    print(f"  {output.err.strip()}")
    assert "quad.dat ends at time" in output.err
    assert not post.printed_figures(output.out)


def test_levels_pick_worst():
    print("checking the worst Vce and Vbc in both orders")
    time = np.arange(3)
    for high, low in ((1.4, 1.1), (1.1, 1.4)):
        table = {f"v({name})": np.zeros(3) for name in [n for d in post.hbt_nodes() for n in d]}
        table["v(xdut.xloops.xout0.tail2)"] = np.array([0.0, -high, 0.0])
        table["v(xdut.xloops.xout1.tail2)"] = np.array([-low, 0.0, 0.0])
        table["v(xdut.xloops.xcore.p0)"] = np.array([0.0, 0.0, 0.3])
        vce, vbc = post.transistor_levels(table)
        assert vce == pytest.approx(1.4)
        assert vbc == pytest.approx(0.3)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    print("checking that a missing or garbled quad.dat fails the post step")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FIN", str(FREQUENCY))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert post.main(["post", "quad"]) == 1
    (tmp_path / "quad.dat").write_text("time v(ld0p)\n0 1\n1e-12 oops\n")
    assert post.main(["post", "quad"]) == 1


def test_unset_corner_fails(monkeypatch):
    print("checking that a missing run folder fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        post.run_folder()


def write_first_lock(folder, time, slopes):
    columns = {}
    for k, clock in enumerate(post.CLOCKS):
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(90 * k + 10)))
        columns[f"v({clock}p)"] = 2.3 + wave
        columns[f"v({clock}n)"] = 2.3 - wave
    columns["v(inp)"] = 2.5 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns["v(inn)"] = 2.5 - 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    for k, slope in enumerate(slopes):
        columns[f"v(xdut.xloops.xservo{k}.int)"] = 1.6 + slope * 1e6 * time
    write_table(folder / "first_lock.dat", time, columns)


def test_first_lock_known(tmp_path, monkeypatch, capsys):
    print("checking integrator slopes and edge phases, each servo on its own load")
    time = np.arange(0, 14e-9, 1e-12)
    slopes = [0.38, -0.05, 0.0, -0.2]
    write_first_lock(tmp_path, time, slopes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "first_lock"]) == 0
    figures = post.printed_figures(capsys.readouterr().out)
    # loads 0 to 3 come from buffers 0, 3, 2 and 1
    assert figures["int_slope_v_per_us"] == [pytest.approx(s, abs=1e-6) for s in (0.38, -0.2, 0.0, -0.05)]
    assert figures["phase_deg"] == [pytest.approx(90 * k + 10, abs=0.1) for k in range(4)]


def test_first_lock_missing_fails(tmp_path, monkeypatch):
    print("checking that a missing or short first-lock table fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "first_lock"]) == 1
    write_first_lock(tmp_path, np.arange(0, 5e-9, 1e-12), [0.1] * 4)
    assert post.main(["post", "first_lock"]) == 1


def write_down(path, time, current, pd_rise=1e-9):
    # the supply current drawn from VCC, as ngspice signs the source's branch current
    pd = np.where(time < pd_rise, 0.0, 2.5)
    write_table(path, time, {"i(vcc)": -np.asarray(current), "v(pd)": pd})


def test_down_current_late(tmp_path):
    print("checking that the power-down current is read over the last 100 ns of the long power-down")
    time = np.linspace(0, post.DOWN_STOP, 6011)
    write_down(tmp_path / "down.dat", time, 20e-9 + 6e-6 * np.exp(-time / 100e-9))
    expected = 20e-9 + 6e-6 * (np.exp(-5.01) - np.exp(-6.01))
    assert post.down_current(tmp_path / "down.dat", 2.5) == pytest.approx(expected, rel=1e-3)


def test_down_current_rejects(tmp_path):
    print("checking that a short power-down, a PD that never rises and a missing table fail")
    time = np.linspace(0, post.DOWN_STOP, 6011)
    early = time < 300e-9
    write_down(tmp_path / "down.dat", time[early], np.full(np.sum(early), 20e-9))
    with pytest.raises(MeasureError):
        post.down_current(tmp_path / "down.dat", 2.5)
    write_down(tmp_path / "down.dat", time, np.full_like(time, 20e-9), pd_rise=1.0)
    with pytest.raises(MeasureError):
        post.down_current(tmp_path / "down.dat", 2.5)
    with pytest.raises(MeasureError):
        post.down_current(tmp_path / "missing.dat", 2.5)


LOCK = [0.3, 90.1, 179.8, 270.2]
PD_RISE, PD_FALL = 6.05e-9, 16.15e-9


def wake_columns(time, late=26e-9):
    # Each output runs on its lock, rests while down, wakes 5.5 degrees off until
    # the late step and 1 degree off after it.
    columns = {}
    pd = np.interp(time, [0, 6e-9, 6.1e-9, 16.1e-9, 16.2e-9, 1], [0, 0, 2.5, 2.5, 0, 0])
    down = (time >= 6.1e-9) & (time < 17e-9)
    for k, clock in enumerate(post.CLOCKS):
        phase = LOCK[k] + np.where(time < 17e-9, 0.0, np.where(time < late, 5.5, 1.0))
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(phase)))
        wave = np.where(down, -0.001, wave)
        columns[f"v({clock}p)"] = 2.3 + wave
        columns[f"v({clock}n)"] = 2.3 - wave
    columns["i(vcc)"] = np.where(down, -5e-6, -0.0276)
    columns["v(pd)"] = pd
    columns["v(inp)"] = 2.5 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns["v(inn)"] = 2.5 - 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    for name in post.level_names():
        columns[name] = np.full_like(time, 1.0)
    for phase in (0, 90, 180, 270):
        for leg in "pn":
            columns[f"v(ck{phase}{leg})"] = np.full_like(time, 2.4998)
    columns["v(vcc)"] = np.full_like(time, 2.5)
    return columns


def run_wake(tmp_path, monkeypatch, capsys, time, columns):
    write_table(tmp_path / "wake.dat", time, columns)
    down = np.linspace(0, post.DOWN_STOP, 6011)
    write_down(tmp_path / "wake_down.dat", down, np.full_like(down, 25e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    status = post.main(["post", "wake"])
    return status, post.printed_figures(capsys.readouterr().out)


def test_wake_figures(tmp_path, monkeypatch, capsys):
    print("checking the wake figures: 5.5 degrees off the lock until 26 ns counts as not awake")
    time = np.arange(0, post.WAKE_STOP + 1e-13, 4e-12)
    status, figures = run_wake(tmp_path, monkeypatch, capsys, time, wake_columns(time))
    print(f"  {figures}")
    assert status == 0

    # first falling edge of each output at or after 26 ns, at its phase plus 1 degree
    period = 1 / FREQUENCY
    edges = [(np.ceil((26e-9 / period) - 0.5 - (LOCK[k] + 1) / 360) + 0.5 + (LOCK[k] + 1) / 360) * period
             for k in range(4)]
    assert figures["wake_ns"][0] == pytest.approx((max(edges) - PD_FALL) * 1e9, abs=0.01)
    assert figures["pd_current_ua"][0] == pytest.approx(0.025, rel=1e-6)
    assert figures["pd_current_early_ua"][0] == pytest.approx(5.0, rel=1e-3)
    assert figures["rest_mv"][0] == pytest.approx(0.2, abs=1e-3)


def test_wake_needs_lock_window(tmp_path, monkeypatch, capsys):
    print("checking that a PD rising before four cycles of running after settling fails")
    time = np.arange(0, post.WAKE_STOP + 1e-13, 4e-12)
    columns = wake_columns(time)
    columns["v(pd)"] = np.interp(time, [0, 5e-9, 5.1e-9, 16.1e-9, 16.2e-9, 1], [0, 0, 2.5, 2.5, 0, 0])
    status, _ = run_wake(tmp_path, monkeypatch, capsys, time, columns)
    assert status == 1


def run_wake_levels(tmp_path, monkeypatch, capsys, time, columns, stop):
    write_table(tmp_path / "wake.dat", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_STOP", str(stop))
    status = post.main(["post", "wake_levels"])
    return status, post.printed_figures(capsys.readouterr().out)


def test_wake_levels_peak_after_wake(tmp_path, monkeypatch, capsys):
    print("checking that the levels run finds a Vce peak 5 ns after wake, with no power-down file")
    stop = 28.2e-9
    time = np.arange(0, stop + 1e-13, 4e-12)
    columns = wake_columns(time)
    collector, _, emitter = post.hbt_nodes()[5]
    columns[f"v({collector})"] = 1.0 + 0.8 * np.exp(-(((time - 21.1e-9) / 0.2e-9) ** 2))
    columns[f"v({emitter})"] = np.full_like(time, 0.1)
    status, figures = run_wake_levels(tmp_path, monkeypatch, capsys, time, columns, stop)
    print(f"  {figures}")
    assert status == 0
    assert figures["vce_max_v"][0] == pytest.approx(1.7, abs=1e-3)
    assert figures["vbc_max_v"][0] == pytest.approx(0.0, abs=1e-9)
    assert not (tmp_path / "wake_down.dat").exists()


@pytest.mark.parametrize("stop", [24e-9, None])
def test_wake_levels_rejects_short_or_unset(tmp_path, monkeypatch, capsys, stop):
    print(f"checking that a levels run ending {stop} s, under 12 ns after wake or unset, fails")
    time = np.arange(0, 28.2e-9 + 1e-13, 4e-12)
    columns = wake_columns(time)
    if stop is None:
        write_table(tmp_path / "wake.dat", time, columns)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", "2.5")
        monkeypatch.delenv("SIGNOFF_STOP", raising=False)
        with pytest.raises(MeasureError):
            post.wake_levels()
        return
    keep = time <= stop
    status, _ = run_wake_levels(tmp_path, monkeypatch, capsys, time[keep],
                                {name: value[keep] for name, value in columns.items()}, stop)
    assert status == 1


def repeat_columns(time, rises, falls, steps):
    # loads on LOCK while running, resting while down, off by steps[n] degrees after power-down n
    pd = np.zeros_like(time)
    shift = np.zeros_like(time)
    down = np.zeros_like(time, dtype=bool)
    for n, (rise, fall) in enumerate(zip(rises, falls)):
        pd = np.where((time >= rise) & (time < fall), 2.5, pd)
        down |= (time >= rise) & (time < fall + 0.9e-9)
        shift = np.where(time >= fall, steps[n], shift)
    columns = {}
    for k, clock in enumerate(post.CLOCKS):
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(LOCK[k] + shift)))
        wave = np.where(down, -0.001, wave)
        columns[f"v({clock}p)"] = 2.3 + wave
        columns[f"v({clock}n)"] = 2.3 - wave
    columns["v(pd)"] = pd
    columns["v(inp)"] = 2.5 + 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    columns["v(inn)"] = 2.5 - 0.15 * np.sin(2 * np.pi * FREQUENCY * time)
    for k in range(4):
        columns[f"v(xdut.xloops.xservo{k}.int)"] = np.full_like(time, 1.6)
    return columns


@pytest.mark.parametrize("steps", [[0.2, 0.4, 0.9], [0.9, 0.4, 0.2]])
def test_pd_repeat_known(tmp_path, monkeypatch, capsys, steps):
    print(f"checking the error after each of three short power-downs, {steps} degrees off the lock")
    time = np.arange(0, 60e-9, 4e-12)
    rises, falls = [6.05e-9, 24.05e-9, 42.05e-9], [10.05e-9, 28.05e-9, 46.05e-9]
    write_table(tmp_path / "pd_repeat.dat", time, repeat_columns(time, rises, falls, steps))
    monkeypatch.setattr(post, "REPEAT_STOP", time[-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert post.main(["post", "pd_repeat"]) == 0
    figures = post.printed_figures(capsys.readouterr().out)
    print(f"  {figures}")
    assert figures["repeat_error_first_deg"][0] == pytest.approx(steps[0], abs=0.01)
    assert figures["repeat_error_last_deg"][0] == pytest.approx(steps[-1], abs=0.01)
    assert figures["repeat_count"][0] == 3


def test_pd_repeat_rejects(tmp_path, monkeypatch):
    print("checking that a run with no power-down, or none at all, fails")
    time = np.arange(0, 60e-9, 4e-12)
    monkeypatch.setattr(post, "REPEAT_STOP", time[-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    assert post.main(["post", "pd_repeat"]) == 1
    write_table(tmp_path / "pd_repeat.dat", time, repeat_columns(time, [], [], []))
    assert post.main(["post", "pd_repeat"]) == 1
