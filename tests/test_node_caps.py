# Wiring capacitance reader
import pytest

from quadclk.node_caps import node_capacitance

NETLIST = """* two nodes
.subckt core P0 E0 VSS
X1 p0 e0 VSS rppd l=1u w=1u b=0
Cw1 p0 VSS 2e-14
Cw2 VCC p0 3f
Cw3 e0 p0 1.5e-15
Cw4 VSS e0 4.0e-14
.ends core
"""


def test_sums_every_capacitor_on_each_node():
    totals = node_capacitance(NETLIST.splitlines(), ["P0", "E0"])
    assert totals["P0"] == pytest.approx(24.5e-15)
    assert totals["E0"] == pytest.approx(41.5e-15)


def test_unequal_nodes_keep_their_own_values():
    swapped = NETLIST.replace("Cw1 p0 VSS 2e-14", "Cw1 e0 VSS 2e-14")
    totals = node_capacitance(swapped.splitlines(), ["P0", "E0"])
    assert totals["P0"] == pytest.approx(4.5e-15)
    assert totals["E0"] == pytest.approx(61.5e-15)


def test_garbled_value_fails():
    garbled = NETLIST.replace("4.0e-14", "4.0x-14")
    with pytest.raises(ValueError):
        node_capacitance(garbled.splitlines(), ["P0", "E0"])


def test_missing_node_fails():
    with pytest.raises(ValueError):
        node_capacitance(NETLIST.splitlines(), ["P0", "P1"])
