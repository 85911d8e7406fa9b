# Macro symbol tests

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SYMBOL = CELLS / "quadclk.sym"
CASE = ROOT / "tests" / "cases" / "quadclk_symbol.sch"
TOP = ROOT / "spice" / "quadclk.spice"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_pins(path, name):
    for line in joined_lines(path.read_text()):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no .subckt {name} in {path}")


# direction of every pin of the macro
DIRECTIONS = {"INP": "in", "INN": "in", "IREF": "in", "PD": "in", "VCC": "inout", "VSS": "inout",
              **{f"CK{phase}{leg}": "out" for phase in (0, 90, 180, 270) for leg in "PN"}}


def symbol_directions(path):
    pins = {}
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            fields = dict(field.split("=", 1) for field in line[line.index("{") + 1:line.rindex("}")].split())
            pins[fields["name"]] = fields.get("dir")
    return pins


def symbol_pins(path):
    return list(symbol_directions(path))


def netlist_case(out, library):
    # Netlist the case with the symbol's folder on the library path
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
        "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{library}",
        "-o", str(out), "-N", "case.spice", str(CASE),
    ]
    print(f"  {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, out / "case.spice"


def check_instance(netlist, pins):
    # Find the one instance of quadclk and compare its nets with the subcircuit's pins
    assert netlist.is_file(), f"xschem wrote no netlist at {netlist}"
    instances = [line.split() for line in joined_lines(netlist.read_text())
                 if line[:1] in "xX" and line.split()[-1:] == ["quadclk"]]
    assert len(instances) == 1, f"expected one quadclk instance in {netlist}, found {len(instances)}"
    fields = instances[0]
    print(f"  instance line: {' '.join(fields)}")
    assert fields[1:-1] == pins, f"pin order {fields[1:-1]} differs from .subckt quadclk {pins}"


def test_symbol_netlists_in_subcircuit_order(tmp_path):
    print("checking that the quadclk symbol netlists with the pins of .subckt quadclk, in order")
    assert SYMBOL.is_file(), f"missing symbol {SYMBOL}"
    pins = subcircuit_pins(TOP, "quadclk")
    print(f"  .subckt quadclk {' '.join(pins)}")
    print(f"  symbol pins     {' '.join(symbol_pins(SYMBOL))}")
    assert symbol_pins(SYMBOL) == pins, "the symbol's pins differ from .subckt quadclk"

    status, netlist = netlist_case(tmp_path, CELLS)
    assert status == 0, f"xschem exited with {status}"
    check_instance(netlist, pins)


def test_symbol_pin_directions():
    print("checking that the inputs, outputs and supplies of the symbol carry their directions")
    found = symbol_directions(SYMBOL)
    wrong = {name: direction for name, direction in found.items() if DIRECTIONS.get(name) != direction}
    print(f"  {found}")
    assert set(found) == set(DIRECTIONS), f"the symbol's pins {sorted(found)} differ from {sorted(DIRECTIONS)}"
    assert not wrong, f"pins with the wrong direction: {wrong}"


def test_wrong_direction_is_caught(tmp_path):
    print("checking that an input drawn as inout is found")
    symbol = tmp_path / "quadclk.sym"
    symbol.write_text(SYMBOL.read_text().replace("{name=PD dir=in}", "{name=PD dir=inout}"))
    assert symbol_directions(symbol)["PD"] == "inout"


def test_missing_symbol_is_caught(tmp_path):
    print("checking that a library without the symbol leaves no quadclk instance")
    pins = subcircuit_pins(TOP, "quadclk")
    empty = tmp_path / "library"
    empty.mkdir()
    status, netlist = netlist_case(tmp_path, empty)
    print(f"  xschem exited with {status}")
    with pytest.raises(AssertionError, match="found 0"):
        check_instance(netlist, pins)


def test_missing_netlist_is_caught(tmp_path):
    print("checking that a missing netlist fails the check")
    with pytest.raises(AssertionError, match="no netlist"):
        check_instance(tmp_path / "case.spice", subcircuit_pins(TOP, "quadclk"))
