# Typical run summary tests

import numpy as np

from quadclk import post, typical

FREQUENCY = 2e9


def write_run(out, skew=0.0, figures=True, view="* servo"):
    # ideal loads with CK90 late by the given skew, and the values table signoff leaves
    folder = out / "spec" / "quad" / f"tt_fin_{FREQUENCY}"
    folder.mkdir(parents=True)
    time = np.arange(0, post.quad_stop(FREQUENCY) + 0.5e-12, 1e-12)
    columns = {}
    for k, clock in enumerate(post.CLOCKS):
        delay = skew if k == 1 else 0.0
        wave = 0.15 * np.tanh(8 * np.sin(2 * np.pi * FREQUENCY * (time - delay) - np.radians(90 * k)))
        columns[f"v({clock}p)"] = 2.3 + wave
        columns[f"v({clock}n)"] = 2.3 - wave
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(["time"] + list(columns))] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "quad.dat").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(f"* The cells of bench quad\n* core, extracted by Magic\n{view}\n")
    values = ["row,where,value,unit,netlist"]
    if figures:
        values.append(f"function_typical,tt fin={FREQUENCY},1.0,,schematic")
    (out / "spec" / "values.csv").write_text("\n".join(values) + "\n")


def phases(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("CK"):
            found[fields[0]] = [float(field) for field in fields[1:]]
    return found


def test_typical_prints_phases(tmp_path, capsys):
    print("checking that a 1 ps late CK90 prints 90.72 degrees and spacings 90.72 and 89.28")
    write_run(tmp_path, skew=1e-12)
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 0
    found = phases(capsys.readouterr().out)
    print(f"  {found}")
    assert abs(found["CK90"][0] - 90.72) < 0.01
    assert abs(found["CK0"][1] - 90.72) < 0.01
    assert abs(found["CK90"][1] - 89.28) < 0.01
    assert abs(found["CK270"][0] - 270.0) < 0.01
    assert all(abs(values[2] - 50.0) < 0.05 for values in found.values())


def test_typical_names_view_and_commit(tmp_path, capsys):
    print("checking that the summary names the extracted and schematic cells and the commit")
    write_run(tmp_path)
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "view: core extracted from the layout, servo from the schematic" in text
    assert "commit: " in text and "commit: \n" not in text


def test_typical_run_without_netlist_fails(tmp_path, capsys):
    print("checking that a run folder whose netlist names no cell fails")
    write_run(tmp_path)
    folder = tmp_path / "spec" / "quad" / f"tt_fin_{FREQUENCY}"
    (folder / "cells.spice").write_text("* The cells of bench quad\n")
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 1
    (folder / "cells.spice").unlink()
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 1


def test_typical_failed_run(tmp_path, capsys):
    print("checking that a run with no figures, or no run at all, fails")
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 1
    write_run(tmp_path, figures=False)
    assert typical.main(["typical", str(tmp_path), str(FREQUENCY)]) == 1
