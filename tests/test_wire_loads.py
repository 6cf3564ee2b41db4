import pytest

import wire_loads
from wire_loads import WireLoadError

EXTRACTION = """\
.subckt sense_amp outp outn vdd vss
C0 outp vss 1.5f
C1 outp outn 0.5f
C2 xsa1_xp vss 2e-15
C3 xsa2_xp vss 4e-15
C4 xgate_se_b vdd 300a
.ends
"""


# EXTRACTION

def test_net_wiring_sums_every_capacitor_of_a_net():
    totals = wire_loads.net_wiring(EXTRACTION)
    assert totals["outp"] == pytest.approx(2.0)
    assert totals["outn"] == pytest.approx(0.5)
    assert totals["xgate_se_b"] == pytest.approx(0.3)


@pytest.mark.parametrize("nets", [["xsa1_xp", "xsa2_xp"], ["xsa2_xp", "xsa1_xp"]])
def test_both_sub_units_are_averaged_in_either_order(nets):
    loads = wire_loads.loads_from_extraction(EXTRACTION, nets)
    assert loads == {("sa_half", "xp"): pytest.approx(3.0)}


def test_top_and_gate_nets_keep_their_cells():
    loads = wire_loads.loads_from_extraction(EXTRACTION, ["outp", "xgate_se_b"])
    assert loads[("sense_amp", "outp")] == pytest.approx(2.0)
    assert loads[("sense_gate", "se_b")] == pytest.approx(0.3)


def test_missing_net_fails():
    with pytest.raises(WireLoadError, match="not in the extraction"):
        wire_loads.loads_from_extraction(EXTRACTION, ["outp", "rst"])


def test_extraction_without_capacitors_fails():
    with pytest.raises(WireLoadError, match="no capacitor"):
        wire_loads.net_wiring(".subckt sense_amp a b\n.ends\n")


def test_garbled_capacitance_fails():
    with pytest.raises(WireLoadError, match="cannot read"):
        wire_loads.net_wiring("C0 outp vss 1.5q\n")


# LOADS ON A NETLIST

NETLIST = """\
.subckt sa_half en inp outp vdd vss
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=2
.ends
.subckt sense_amp se outp vdd vss
xsa1 en inp outp vdd vss sa_half
.ends
"""


def test_loads_go_inside_their_subcircuit():
    loads = wire_loads.read_loads("* made up\nsa_half xp 2.5\nsense_amp outp 1.25\n")
    text = wire_loads.add_loads(NETLIST, loads)
    half = text[text.index(".subckt sa_half"):text.index(".ends")]
    assert "cwire_xp xp vss 2.5f" in half
    top = text[text.index(".subckt sense_amp"):]
    assert "cwire_outp outp vss 1.25f" in top
    assert text.count("cwire_") == 2


def test_unknown_node_fails():
    with pytest.raises(WireLoadError, match="no node rst"):
        wire_loads.add_loads(NETLIST, {("sense_amp", "rst"): 1.0})


def test_unknown_cell_fails():
    with pytest.raises(WireLoadError, match="no subcircuit"):
        wire_loads.add_loads(NETLIST, {("sense_gate", "se_b"): 1.0})


@pytest.mark.parametrize("text, message", [
    ("sa_half xp\n", "expected cell"),
    ("sa_half xp two\n", "not a number"),
    ("sa_half xp -1\n", "positive"),
    ("* only a comment\n", "no wire load"),
])
def test_bad_load_files_fail(text, message):
    with pytest.raises(WireLoadError, match=message):
        wire_loads.read_loads(text)
