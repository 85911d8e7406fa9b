# Jitter post-step tests

import numpy as np
import pytest

from quadclk import post
from quadclk.measure import MeasureError

FREQUENCY = 2e9
OMEGA = 2 * np.pi * FREQUENCY

# peak differential at each node, V
AMPLITUDE = {"e": 0.1, "a": 0.3, "b": 0.32, "ld": 0.25}


def write_noise(path, generators):
    # Every generator gets a device sum line, as ngspice prints them, and each
    # sum is twice its generator so that a sum counted by mistake shows.
    total = np.sqrt(sum(value ** 2 for value in generators.values()))
    lines = [f"inoise_total = {total * 3:.10e}", f"onoise_total = {total:.10e}"]
    for name, value in generators.items():
        lines.append(f"onoise_total_{name.rsplit('_', 1)[0]} = {2 * value:.10e}")
        lines.append(f"onoise_total_{name} = {value:.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_waves(folder):
    time = np.arange(0, post.jitter_stop(2e9) + 0.5e-12, 1e-12)
    columns = {}
    for k in range(4):
        phase = np.radians(90 * k)
        columns[f"v(xdut.xloops.xcore.e{k})"] = 2.0 + AMPLITUDE["e"] / 2 * np.sin(OMEGA * time - phase)
        for stage in "ab":
            wave = AMPLITUDE[stage] / 2 * np.sin(OMEGA * time - phase - 0.2)
            columns[f"v(xdut.xloops.{stage}{k}p)"] = 2.2 + wave
            columns[f"v(xdut.xloops.{stage}{k}n)"] = 2.2 - wave
    for load, buffer in enumerate(post.BUFFERS):
        wave = AMPLITUDE["ld"] / 2 * np.sin(OMEGA * time - np.radians(90 * buffer) - 0.4)
        columns[f"v(ld{load}p)"] = 2.3 + wave
        columns[f"v(ld{load}n)"] = 2.3 - wave
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    text = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "jitter.dat").write_text("\n".join(text) + "\n")


# own noise of each buffer's stages, V rms, unequal so that a swapped buffer shows
POLYPHASE = 300e-6
FOLLOWER = 250e-6
SOURCE = 80e-6
CML1 = [800e-6, 900e-6, 1000e-6, 1100e-6]
MIDDLE = [700e-6, 600e-6, 500e-6, 400e-6]
CML2 = [500e-6, 520e-6, 540e-6, 560e-6]
LINE = 200e-6


# devices of the core by their schematic path, and as an extracted netlist names them
CORE_DEVICES = {
    "xppf.xr10": ("X2", "rppd", "xppf_a0 INP VSS"),
    "xin0.xqf[0]": ("X7", "npn13g2", "VCC p0 e0 VSS"),
}
CORE_DEVICES.update({f"xin{buffer}.xqa[0]": (f"X1{buffer}", "npn13g2", f"A{buffer}N e{buffer} ta{buffer} VSS")
                     for buffer in range(4)})


def core_name(kind, device, generator, style):
    flat = CORE_DEVICES[device][0].lower() if style == "extracted" else device
    return f"{kind}.xdut.xloops.xcore.{flat}.{generator}"


def write_netlist(folder, style):
    lines = [".subckt core INP INN A0P A0N A1P A1N A2P A2N A3P A3N NB HOLDB VCC VSS"]
    if style == "extracted":
        lines += [f"{name} {nets} {model} w=1u" for name, model, nets in CORE_DEVICES.values()]
        lines.append("Cw0 e0 VSS 1e-15")
    else:
        lines.append("xppf INP INN p0 p1 p2 p3 VCC VSS ppf3")
        lines += [f"xin{k} p{k} e{k} e{(k + 2) % 4} A{k}P A{k}N NB HOLDB VCC VSS lim_in" for k in range(4)]
    lines.append(".ends core")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def write_runs(folder, style="schematic"):
    write_netlist(folder, style)
    upstream = {
        "rsp_thermal": SOURCE,
        core_name("n", "xppf.xr10", "nr1_body thermal noise", style): POLYPHASE,
        core_name("q", "xin0.xqf[0]", "qnpn13g2_ic", style): FOLLOWER,
    }
    for pair, buffers in (("e02", (0, 2)), ("e13", (1, 3))):
        generators = dict(upstream)
        for buffer in buffers:
            generators[core_name("q", f"xin{buffer}.xqa[0]", "qnpn13g2_ic", style)] = CML1[buffer] / 5
        write_noise(folder / f"noise_{pair}.txt", generators)
    for buffer in range(4):
        generators = dict(upstream)
        generators[core_name("q", f"xin{buffer}.xqa[0]", "qnpn13g2_ic", style)] = CML1[buffer]
        write_noise(folder / f"noise_a{buffer}.txt", generators)
        generators[f"q.xdut.xloops.xmid{buffer}.xqb[2].qnpn13g2_rb"] = MIDDLE[buffer]
        write_noise(folder / f"noise_b{buffer}.txt", generators)
    for load, buffer in enumerate(post.BUFFERS):
        generators = dict(upstream)
        generators[f"q.xdut.xloops.xmid{buffer}.xqb[2].qnpn13g2_rb"] = MIDDLE[buffer]
        generators[f"n.xdut.xloops.xout{buffer}.xrlp.nr1_body thermal noise"] = CML2[buffer]
        generators[f"r.xload{load}.xroute.xr1.r1_thermal"] = LINE
        write_noise(folder / f"noise_ld{load}.txt", generators)


def expected_jitter(load):
    buffer = post.BUFFERS[load]
    other = (buffer + 2) % 4
    parts = {
        "input": np.sqrt(POLYPHASE ** 2 + FOLLOWER ** 2 + (CML1[other] / 5) ** 2) / (AMPLITUDE["e"] * OMEGA),
        "cml1": CML1[buffer] / (AMPLITUDE["a"] * OMEGA),
        "mid": MIDDLE[buffer] / (AMPLITUDE["b"] * OMEGA),
        "cml2": np.sqrt(CML2[buffer] ** 2 + LINE ** 2) / (AMPLITUDE["ld"] * OMEGA),
    }
    return parts, np.sqrt(sum(value ** 2 for value in parts.values()))


def run_jitter(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", "jitter"])
    return status, post.printed_figures(capsys.readouterr().out)


@pytest.mark.parametrize("style", ["schematic", "extracted"])
def test_jitter_stages(tmp_path, monkeypatch, capsys, style):
    print(f"checking each stage's noise over its own slope, and their root sum, for every output ({style} core)")
    write_waves(tmp_path)
    write_runs(tmp_path, style)
    status, figures = run_jitter(tmp_path, monkeypatch, capsys)
    assert status == 0
    for load in range(4):
        parts, total = expected_jitter(load)
        print(f"  CK{90 * load}: {figures['jitter_fs'][load]:.2f} fs against {total * 1e15:.2f} fs")
        for stage, value in parts.items():
            assert figures[f"jitter_{stage}_fs"][load] == pytest.approx(value * 1e15, rel=2e-3)
        assert figures["jitter_fs"][load] == pytest.approx(total * 1e15, rel=2e-3)


def test_input_split(tmp_path):
    print("checking the polyphase and follower shares of the input term, schematic and extracted core")
    for style in ("schematic", "extracted"):
        write_runs(tmp_path, style)
        core = post.core_devices(tmp_path / "cells.spice")
        split = post.input_split(post.noise_generators(tmp_path / "noise_e02.txt"), 0, 0, core)
        power = POLYPHASE ** 2 + FOLLOWER ** 2 + (CML1[2] / 5) ** 2
        assert split["polyphase"] == pytest.approx(POLYPHASE ** 2 / power, rel=1e-6), style
        assert split["followers"] == pytest.approx(FOLLOWER ** 2 / power, rel=1e-6), style


def test_stage_of():
    print("checking the stage of generators for buffer 3, which feeds CK90")
    cases = {
        "rsn_thermal": "source",
        "rref_thermal": "input",
        "n.xdut.xloops.xcore.xppf.xr21.nr1_end 1 resistance thermal noise": "input",
        "q.xdut.xloops.xcore.xin3.xqf[1].qnpn13g2_ib": "input",
        "n.xdut.xloops.xcore.xin3.xmh.nsg13_hv_pmos_idid": "input",
        "q.xdut.xloops.xcore.xin3.xqa[0].qnpn13g2_ic": "cml1",
        "n.xdut.xloops.xcore.xin3.xrd.nr1_body thermal noise": "cml1",
        "q.xdut.xloops.xcore.xin1.xqa[0].qnpn13g2_ic": "input",
        "n.xdut.xloops.xservo3.xm1.nsg13_hv_nmos_idid": "cml1",
        "n.xdut.xloops.xservo1.xm1.nsg13_hv_nmos_idid": "input",
        "q.xdut.xloops.xmid3.xqb[3].qnpn13g2_rb": "mid",
        "q.xdut.xloops.xmid1.xqb[3].qnpn13g2_rb": "input",
        "q.xdut.xloops.xout3.xqa[0].qnpn13g2_ic": "cml2",
        "q.xdut.xloops.xout1.xqa[0].qnpn13g2_ic": "input",
        "q.xload1.xtha.xqa[0].qnpn13g2_ic": "cml2",
        "q.xload3.xtha.xqa[0].qnpn13g2_ic": "input",
        "n.xdut.xloops.xbias.xsis.nsg13_hv_nmos_idid": "input",
    }
    for name, stage in cases.items():
        assert post.stage_of(name, 3, 1) == stage, name


def test_stage_of_extracted():
    print("checking the stage of generators of an extracted core for buffer 3, by the nets of each device")
    core = {
        "x1": ("npn13g2", {"vcc", "p3", "e3", "vss"}),
        "x2": ("sg13_hv_nmos", {"e3", "nb", "vss"}),
        "x3": ("npn13g2", {"a3n", "e3", "ta3", "vss"}),
        "x4": ("npn13g2", {"a1p", "e3", "tb1", "vss"}),
        "x5": ("rppd", {"vcc", "rail3", "vss"}),
        "x6": ("sg13_hv_pmos", {"steer3", "pb3", "vcc"}),
        "x7": ("rppd", {"xppf_b2", "p2", "vss"}),
        "x8": ("cap_cmim", {"ta3", "tb3"}),
    }
    cases = {"x1": "input", "x2": "input", "x3": "cml1", "x4": "input", "x5": "cml1", "x6": "cml1", "x7": "input",
             "x8": "cml1", "x9": "input"}
    for device, stage in cases.items():
        assert post.stage_of(f"q.xdut.xloops.xcore.{device}.qnpn13g2_ic", 3, 1, core) == stage, device


def test_core_devices(tmp_path):
    print("checking that the core's devices and nets are read from the extracted netlist, and a missing one fails")
    write_netlist(tmp_path, "extracted")
    core = post.core_devices(tmp_path / "cells.spice")
    assert core["x13"] == ("npn13g2", {"a3n", "e3", "ta3", "vss"})
    assert "cw0" not in core
    with pytest.raises(MeasureError):
        post.core_devices(tmp_path / "missing.spice")


def test_noise_generators_drop_sums(tmp_path):
    print("checking that device sums are dropped and generators kept")
    path = tmp_path / "noise.txt"
    generators = {"rsp_thermal": 3e-5, "rsp_1overf": 0.0, "q.xdut.xloops.xcore.xin0.xqa[0].qnpn13g2_ic": 4e-5}
    write_noise(path, generators)
    found = post.noise_generators(path)
    assert sorted(found) == sorted(generators.items())


def test_noise_generators_reject(tmp_path):
    print("checking that a missing run, a wrong total and a NaN generator fail")
    path = tmp_path / "noise.txt"
    with pytest.raises(MeasureError):
        post.noise_generators(path)
    write_noise(path, {"rsp_thermal": 3e-5, "rsn_thermal": 4e-5})
    path.write_text(path.read_text().replace("onoise_total = 5.0", "onoise_total = 7.0"))
    with pytest.raises(MeasureError):
        post.noise_generators(path)
    path.write_text("onoise_total = 5e-5\nonoise_total_rsp = 5e-5\nonoise_total_rsp_thermal = nan\nonoise_total_rsn = 5e-5\nonoise_total_rsn_thermal = 5e-5\n")
    with pytest.raises(MeasureError):
        post.noise_generators(path)
    path.write_text("onoise_total = 5e-5\n")
    with pytest.raises(MeasureError):
        post.noise_generators(path)


def test_jitter_missing_run(tmp_path, monkeypatch, capsys):
    print("checking that a missing noise run fails the post step")
    write_waves(tmp_path)
    write_runs(tmp_path)
    (tmp_path / "noise_b2.txt").unlink()
    status, _ = run_jitter(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_jitter_stage_without_noise(tmp_path, monkeypatch, capsys):
    print("checking that a run with no generator of its own stage fails rather than reading zero")
    write_waves(tmp_path)
    write_runs(tmp_path)
    write_noise(tmp_path / "noise_b2.txt", {core_name("n", "xppf.xr10", "nr1_body thermal noise", "schematic"): POLYPHASE})
    status, _ = run_jitter(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_jitter_missing_netlist(tmp_path, monkeypatch, capsys):
    print("checking that a run folder without its netlist fails the post step")
    write_waves(tmp_path)
    write_runs(tmp_path, "extracted")
    (tmp_path / "cells.spice").unlink()
    status, _ = run_jitter(tmp_path, monkeypatch, capsys)
    assert status == 1
