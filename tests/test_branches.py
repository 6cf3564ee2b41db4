import pytest

import branches
from branches import BenchError

HIERARCHY = """\
.subckt sa_half en rst_b outp vdd vss
XM8 hdr hdr_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
XM9 outp en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XM11 vdd rst_b xp vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XM6 outp xp hdr vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XM2 xp inp tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=2
.ends
.subckt swap_switch a ya vdd vss
XM2 ya sb a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
.ends
.subckt input_switch a ya vdd vss
XM2 ya sb a vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends
.subckt sense_gate se en vdd vss
XM28 en se vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.64
.ends
.subckt cfg_cell q vdd vss
XM3 q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
.ends
.subckt sense_amp se outp vdd vss
xsa1 en rst_b outp vdd vss sa_half
xsa2 en rst_b outp2 vdd vss sa_half
xswin sbl inp2 vdd vss input_switch
xswout outp2 outp vdd vss swap_switch
xgate se en vdd vss sense_gate
xcfg0 q0 vdd vss cfg_cell
.ends
"""

FLAT = """\
.subckt sense_amp se outp vdd vss
X0 outp en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
X1 vdd rst_b xsa1_xp vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
X2 xsa1_xp outp xsa1_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.8
C0 outp vss 1f
.ends
"""


def nodes_of(found):
    return {branch.device: branch.node for branch in found}


def test_schematic_branches_are_named_by_the_flat_net_they_feed():
    text, found = branches.split_supply(HIERARCHY)
    nodes = nodes_of(found)
    assert nodes["xsa1_xm9"] == "outp"  # a port, named from the instance line
    assert nodes["xsa2_xm9"] == "outp2"
    assert nodes["xsa1_xm11"] == "xsa1_xp"  # an inner net, named as the extraction names it
    assert nodes["xsa2_xm8"] == "xsa2_hdr"
    assert nodes["xgate_xm28"] == "en"
    assert nodes["xsa1_xm6"] == "body"  # only its well is on the supply
    assert "vb_xm9 vdd vdd_xm9 0" in text
    assert "XM2 xp inp tail vss" in text  # no supply terminal, left alone


def test_flat_extraction_is_split_in_the_top_cell():
    text, found = branches.split_supply(FLAT)
    assert [(branch.probe, branch.node) for branch in found] == [
        ("xsa.vb_x0", "outp"),
        ("xsa.vb_x1", "xsa1_xp"),
    ]
    assert "X2 xsa1_xp outp xsa1_tail vss" in text


@pytest.mark.parametrize("terminals, node", [
    (["vdd", "g", "n1", "vss"], "n1"),
    (["n1", "g", "vdd", "vss"], "n1"),
    (["n1", "g", "n2", "vdd"], "body"),
])
def test_fed_node_from_either_diffusion(terminals, node):
    assert branches.fed_node(terminals) == node


def test_cells_defined_twice_are_split_once():
    twice = HIERARCHY.replace(".subckt sense_amp", HIERARCHY.split(".subckt swap_switch")[0] + ".subckt sense_amp", 1)
    _, found = branches.split_supply(twice)
    probes = [branch.probe for branch in found]
    assert len(probes) == len(set(probes))


def test_node_charges_add_up_per_node():
    found = [branches.Branch("a", "d1", "outp"), branches.Branch("b", "d2", "xp"), branches.Branch("c", "d3", "outp")]
    assert branches.node_charges(found, [2.0, 5.0, -0.5]) == {"outp": 1.5, "xp": 5.0}


def test_missing_top_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit sense_amp"):
        branches.split_supply(HIERARCHY.replace("sense_amp", "other_amp"))


def test_missing_cell_instance_fails():
    with pytest.raises(BenchError, match="no instance of cfg_cell"):
        branches.split_supply(HIERARCHY.replace("xcfg0 q0 vdd vss cfg_cell\n", ""))
