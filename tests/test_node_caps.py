# Wiring capacitance reader
import pytest

from quadclk.node_caps import coupling_matrix, node_capacitance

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


# Coupling matrix
MATRIX = """* three nodes
.subckt core P0 P1 P2 VSS
Cw1 p0 p1 1.0f
Cw2 p2 p0 2.5e-15
Cw3 p1 p2 4f
Cw4 p1 p2 0.5f
Cw5 p0 VSS 20f
.ends core
"""


def test_matrix_reads_each_pair():
    matrix = coupling_matrix(MATRIX.splitlines(), ["P0", "P1", "P2"])
    assert matrix["P0", "P1"] == pytest.approx(1.0e-15)
    assert matrix["P0", "P2"] == pytest.approx(2.5e-15)
    assert matrix["P1", "P2"] == pytest.approx(4.5e-15)


def test_matrix_is_symmetric_in_both_orders():
    matrix = coupling_matrix(MATRIX.splitlines(), ["P0", "P1", "P2"])
    reversed_order = coupling_matrix(MATRIX.splitlines(), ["P2", "P1", "P0"])
    for a, b in (("P0", "P1"), ("P0", "P2"), ("P1", "P2")):
        assert matrix[a, b] == matrix[b, a] == reversed_order[a, b] == reversed_order[b, a]
    assert matrix["P0", "P2"] != matrix["P1", "P2"]


def test_matrix_ignores_other_nets():
    matrix = coupling_matrix(MATRIX.splitlines(), ["P0", "P2"])
    assert matrix == {("P0", "P2"): pytest.approx(2.5e-15), ("P2", "P0"): pytest.approx(2.5e-15)}


def test_matrix_garbled_value_fails():
    with pytest.raises(ValueError):
        coupling_matrix(MATRIX.replace("2.5e-15", "2.5q-15").splitlines(), ["P0", "P1", "P2"])


def test_matrix_missing_pair_fails():
    with pytest.raises(ValueError, match="P0-P1"):
        coupling_matrix(MATRIX.replace("Cw1 p0 p1 1.0f", "").splitlines(), ["P0", "P1", "P2"])


def test_matrix_missing_node_fails():
    with pytest.raises(ValueError):
        coupling_matrix(MATRIX.splitlines(), ["P0", "P1", "P3"])
