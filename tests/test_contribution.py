import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

import contribution
from contribution import ContributionError, Device

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "contribution_comparator.sp"
STAND_IN_KIT = CASES / "contribution_kit.spice"


# PELGROM SIGMA

def test_nfet_sigma_by_hand():
    # 3.356 / sqrt(0.72) = 3.95508, geometry 1.20533 * 1.06708 * 1.07678 = 1.38494
    assert contribution.pelgrom_sigma_mv("nfet", 2.4, 0.3, 1, 3.356) == pytest.approx(5.4776, abs=1e-3)


def test_pfet_sigma_by_hand():
    # 5.856 / sqrt(0.15), no geometry terms
    assert contribution.pelgrom_sigma_mv("pfet", 1.0, 0.15, 1, 5.856) == pytest.approx(15.1201, abs=1e-3)
    assert contribution.pelgrom_sigma_mv("pfet", 1.0, 0.15, 4, 5.856) == pytest.approx(7.5601, abs=1e-3)


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.0, 0.15), ("pfet", 1.0, -0.15), ("nfet_lvt", 1.0, 0.15)])
def test_bad_device_raises(kind, w, l):
    with pytest.raises(ContributionError):
        contribution.pelgrom_sigma_mv(kind, w, l, 1, 3.356)


# SUMS AND GROUPS

def device(group, name, sigma, sensitivity):
    return Device("xsa.xsa1", name, "sky130_fd_pr__nfet_01v8", "nfet", group, 1.0, 0.15, 1.0,
                  sigma_mv=sigma, sensitivity=sensitivity)


def test_rss():
    assert contribution.rss([3.0, -4.0]) == pytest.approx(5.0)
    assert contribution.rss([]) == 0.0


def test_group_summary_on_known_numbers():
    devices = [
        device("input_pair", "xm2", 2.0, {"plus": 1.5, "sa1": 0.0}),
        device("input_pair", "xm3", 2.0, {"plus": -2.0, "sa1": 0.0}),
        device("resets", "xm9", 10.0, {"plus": 0.0, "sa1": 0.5}),
        device("latch_nmos", "xm4", 1.0, {"plus": 0.0, "sa1": 0.0}),
    ]
    totals, summary = contribution.group_summary(devices, ["plus", "sa1"])

    assert totals["plus"] == pytest.approx(5.0)
    assert totals["sa1"] == pytest.approx(5.0)
    assert list(summary) == ["input_pair", "latch_nmos", "resets"]
    sigma, share = summary["input_pair"]
    assert sigma == pytest.approx({"plus": 5.0, "sa1": 0.0})
    assert share == pytest.approx({"plus": 100.0, "sa1": 0.0})
    assert summary["resets"][1]["sa1"] == pytest.approx(100.0)
    assert summary["latch_nmos"][1] == {"plus": 0.0, "sa1": 0.0}


@pytest.mark.parametrize("first, second", [(3.0, -4.0), (-4.0, 3.0)])
def test_largest_by_magnitude_in_either_order(first, second):
    devices = [device("input_pair", "xm2", 1.0, {"plus": first}), device("input_pair", "xm3", 1.0, {"plus": second})]
    picked = contribution.largest(devices, ["plus"], 1)
    assert [entry[0].contribution("plus") for entry in picked] == [-4.0]


def test_largest_across_configurations():
    devices = [device("input_pair", "xm2", 1.0, {"plus": 0.5, "sa1": 2.0}),
               device("input_pair", "xm3", 1.0, {"plus": -1.0, "sa1": 0.1})]
    picked = [(entry[0].name, entry[1]) for entry in contribution.largest(devices, ["plus", "sa1"], 3)]
    assert picked == [("xm2", "sa1"), ("xm3", "plus"), ("xm2", "plus")]


def test_figure_name():
    assert contribution.figure_name(device("input_pair", "xm2", 1.0, {}), "sa1") == "c_sa1_xsa1_m2_mv"


# TRIP SEARCH

def comparator(trip):
    return lambda dv: int(dv > trip)


@pytest.mark.parametrize("trip", [0.8391e-3, -37.1e-3, 1e-7])
def test_unmoved_trip_reads_zero(trip):
    nominal = contribution.nominal_trip(comparator(trip))
    assert nominal == pytest.approx(trip, abs=contribution.RESOLUTION)
    assert contribution.shifted_trip(comparator(trip), nominal) - nominal == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("shift", [0.05e-3, -0.05e-3, 4.9e-3, 20e-3, -60e-3])
def test_shift_resolved(shift):
    nominal = contribution.nominal_trip(comparator(1.2e-3))
    moved = contribution.shifted_trip(comparator(1.2e-3 + shift), nominal)
    assert moved - nominal == pytest.approx(shift, abs=contribution.RESOLUTION)


def test_shift_beyond_wide_window_raises():
    nominal = contribution.nominal_trip(comparator(0.0))
    with pytest.raises(ContributionError, match="moved more than"):
        contribution.shifted_trip(comparator(70e-3), nominal)


def test_nominal_outside_window_raises():
    with pytest.raises(ContributionError, match="outside"):
        contribution.nominal_trip(comparator(0.2))


# UNSETTLED DECISIONS

def test_unsettled_near_trip_passes_and_far_fails():
    tally = contribution.Tally("test")
    for dv in (2.0e-3, 2.1e-3):
        tally.dv = dv
        tally.add(0.9, 1.8, f"dv {dv}")
    tally.close(2.05e-3)
    assert tally.unsettled == 2

    tally.dv = 1.0e-3
    tally.add(0.9, 1.8, "dv 1.0 mV")
    with pytest.raises(contribution.NgspiceError, match="from the trip"):
        tally.close(2.05e-3)


# NETLIST

NETLIST = """\
.subckt sa_half en inp inn outp vdd vss
XM2 xp inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM9 outp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
.subckt sr_latch s_b r_b q qb vdd vss
XM1 q s_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
XM9 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
.ends
.subckt sense_amp vdd vss
xsa1 en inp inn outp vdd vss sa_half
.ends
xsa vdd 0 sense_amp
xlatch s_b r_b q qb vdd 0 sr_latch
"""

BLOCKS = (("xsa.xsa1", "sa_half", True), ("xlatch", "sr_latch", False))


def test_devices_from_netlist():
    devices = contribution.find_devices([NETLIST], BLOCKS)
    found = [(item.path, item.group, item.kind, item.w, item.l) for item in devices]
    assert found == [
        ("xsa.xsa1.xm2", "input_pair", "nfet", 2.4, 0.3),
        ("xsa.xsa1.xm9", "resets", "pfet", 0.42, 0.15),
        ("xlatch.xm1", "latch_input", "pfet", 0.84, 0.15),
    ]
    assert devices[0].parameter == "@m.xsa.xsa1.xm2.msky130_fd_pr__nfet_01v8[delvto]"


@pytest.mark.parametrize("old, new, message", [
    ("W=2.4", "W=2u4", "not a plain number"),
    ("XM9 outp en", "XM9 outp hold", "fits no group"),
    ("sky130_fd_pr__pfet_01v8 L=0.15 W=0.42", "sky130_fd_pr__pfet_01v8_lvt L=0.15 W=0.42", "no mismatch coefficient"),
    ("xlatch s_b", "xlatch2 s_b", "xlatch of xlatch not found"),
    ("xsa1 en inp inn outp vdd vss sa_half", "xsa1 en inp inn outp vdd vss sr_latch", "expected sa_half"),
    (".ends\n.subckt sr_latch", ".subckt sr_latch", "opens inside"),
    (".subckt sa_half", "+ mult=1\n.subckt sa_half", "continuation"),
])
def test_bad_netlist_raises(old, new, message):
    with pytest.raises(ContributionError, match=message):
        contribution.find_devices([NETLIST.replace(old, new, 1)], BLOCKS)


# KIT

def write_header(folder, body=None, kit=STAND_IN_KIT):
    header = folder / "header.sp"
    header.write_text(body if body is not None else (
        ".param MC_MM_SWITCH=0\n"
        ".param mismatch_factor=1\n"
        f".include {kit}\n"
        ".temp 27\n"
        ".param vdd=1.8\n"
    ))
    return header


def test_kit_coefficients(tmp_path):
    assert contribution.read_kit(write_header(tmp_path)) == {"nfet": pytest.approx(3.356), "pfet": pytest.approx(5.856)}


def test_mismatch_factor_scales(tmp_path):
    header = write_header(tmp_path)
    header.write_text(header.read_text().replace("mismatch_factor=1", "mismatch_factor=2"))
    assert contribution.read_kit(header)["pfet"] == pytest.approx(11.712)


@pytest.mark.parametrize("old, new, message", [
    ("MC_MM_SWITCH=0", "MC_MM_SWITCH=1", "mismatch is on"),
    ("MC_MM_SWITCH=0", "MC_MM_SWITCH=off", "not a number"),
    (".param mismatch_factor=1\n", "", "mismatch_factor 0 times"),
    ("contribution_kit.spice", "absent_kit.spice", "cannot be read"),
])
def test_bad_header_raises(tmp_path, old, new, message):
    header = write_header(tmp_path)
    header.write_text(header.read_text().replace(old, new))
    with pytest.raises(ContributionError, match=message):
        contribution.read_kit(header)


@pytest.mark.parametrize("old, new, message", [
    ("0.035*7/w+0.965", "0.030*7/w+0.970", "not the one coded here"),
    ("sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_x = 5.856e-03", "found 0 values"),
    (".subckt  sky130_fd_pr__nfet_01v8 ", ".subckt  other_nfet ", "no subcircuit"),
])
def test_changed_kit_raises(tmp_path, old, new, message):
    kit = tmp_path / "kit.spice"
    text = STAND_IN_KIT.read_text()
    assert old in text
    kit.write_text(text.replace(old, new))
    with pytest.raises(ContributionError, match=message):
        contribution.read_kit(write_header(tmp_path, kit=kit))


# WHOLE BENCH

def environment(folder, **changes):
    netlist = folder / "netlist.sp"
    netlist.write_text("")
    values = dict(
        os.environ,
        SIGNOFF_DIR=str(folder),
        SIGNOFF_HEADER=str(write_header(folder)),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_CORNER="tt",
        SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="",
        CONTRIBUTION_FIXTURE=str(STAND_IN),
        CONTRIBUTION_WORKERS="2",
    )
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def run_bench(values):
    return subprocess.run(
        [sys.executable, str(ROOT / "bench" / "contribution.py")],
        cwd=ROOT,
        env=values,
        capture_output=True,
        text=True,
        timeout=300,
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, separator, number = line.partition(" = ")
        assert separator, line
        values[name] = float(number)
    return values


def test_bench_on_stand_in(tmp_path):
    result = run_bench(environment(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["devices"] == 9
    assert values["unsettled_decisions"] == 0

    with open(tmp_path / "contribution.csv") as handle:
        rows = {f"{row['instance']}.{row['device']}": row for row in csv.DictReader(handle)}
    assert "xlatch.xm1" in rows and "xlatch.xm9" not in rows

    for name in ("plus", "minus", "sa1", "sa2"):
        expected = math.sqrt(sum(float(row[f"c_{name}_mv"]) ** 2 for row in rows.values()))
        assert values[f"sigma_{name}_mv"] == pytest.approx(expected, rel=1e-3, abs=1e-3)

    # the stand-in is symmetric, and SA1 alone sees nothing of SA2
    assert float(rows["xsa.xsa1.xm2"]["s_sa1"]) > 0.05
    assert float(rows["xsa.xsa1.xm2"]["s_sa1"]) == pytest.approx(-float(rows["xsa.xsa1.xm3"]["s_sa1"]), rel=0.02)
    for path in ("xsa.xsa2.xm2", "xsa.xswin.xm1", "xlatch.xm1"):
        assert float(rows[path]["s_sa1"]) == 0.0
    assert float(rows["xsa.xswin.xm5"]["s_minus"]) != 0.0
    assert float(rows["xsa.xswin.xm5"]["s_plus"]) == 0.0

    table = (tmp_path / "contribution.txt").read_text()
    assert table.index("INPUT PAIR") < table.index("SWITCH STRAIGHT") < table.index("LATCH INPUT")
    assert (tmp_path / "contribution.0.log").is_file() and (tmp_path / "contribution.1.log").is_file()


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ({"CONTRIBUTION_WORKERS": "0"}, "CONTRIBUTION_WORKERS"),
    ({"CONTRIBUTION_WORKERS": "two"}, "CONTRIBUTION_WORKERS"),
    ({"SIGNOFF_VDD": "high"}, "SIGNOFF_VDD"),
    ({"CONTRIBUTION_FIXTURE": "/nonexistent/fixture.sp"}, "fixture"),
])
def test_bench_fails_on_bad_environment(tmp_path, changes, message):
    result = run_bench(environment(tmp_path, **changes))
    assert result.returncode != 0
    assert message in result.stderr


def test_bench_fails_when_a_block_is_missing(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(STAND_IN.read_text().replace("xlatch bias bias vdd 0 sr_latch\n", ""))
    result = run_bench(environment(tmp_path, CONTRIBUTION_FIXTURE=str(fixture)))
    assert result.returncode != 0
    assert "xlatch" in result.stderr


def test_bench_fails_on_simulation_error(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(STAND_IN.read_text().replace("rload dout 0 100k", "rload dout 0 {nosuch}"))
    result = run_bench(environment(tmp_path, CONTRIBUTION_FIXTURE=str(fixture)))
    assert result.returncode != 0
    assert "nosuch" in result.stderr.lower()


# WEIGHTS AGAINST THE SUB-UNIT ALONE

def unit_device(block, group, name, sigma, sensitivity):
    return Device(block, name, "sky130_fd_pr__nfet_01v8", "nfet", group, 1.0, 0.15, 1.0,
                  sigma_mv=sigma, sensitivity=sensitivity)


def test_weight_known_answer():
    devices = [
        unit_device("xsa.xsa1", "latch_nmos", "xm4", 2.0, {"plus": 0.4, "minus": 0.4, "sa1": 0.8, "sa2": 0.0}),
        unit_device("xsa.xsa1", "latch_nmos", "xm5", 2.0, {"plus": -0.4, "minus": -0.4, "sa1": -0.8, "sa2": 0.0}),
    ]
    value, residual = contribution.weight(devices, "plus", "sa1")
    assert value == pytest.approx(0.5)
    assert residual == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(0.9, 0.3), (0.3, 0.9)])
def test_weight_unequal_devices_in_both_orders(first, second):
    # shifts alone 1.0 each, so the weight is the mean and what is left is the spread
    devices = [
        unit_device("xsa.xsa2", "input_pair", "xm2", 1.0, {"plus": first, "minus": -first, "sa1": 0.0, "sa2": 1.0}),
        unit_device("xsa.xsa2", "input_pair", "xm3", 1.0, {"plus": second, "minus": -second, "sa1": 0.0, "sa2": 1.0}),
    ]
    table = contribution.group_weights(devices)
    plus, left = table[("sa2", "input_pair")]["plus"]
    minus, _ = table[("sa2", "input_pair")]["minus"]
    assert plus == pytest.approx(0.6)
    assert minus == pytest.approx(-0.6)
    assert left == pytest.approx(math.sqrt(2) * 0.3)


def test_weight_of_opposite_sign():
    devices = [unit_device("xsa.xswout", "switch_crossed", "xm5", 1.0, {"plus": 0.1, "minus": -0.3, "sa1": 0.0, "sa2": 0.6})]
    value, _ = contribution.weight(devices, "minus", "sa2")
    assert value == pytest.approx(-0.5)


def test_no_weight_where_the_group_does_not_act_alone():
    devices = [unit_device("xsa.xswout", "switch_crossed", "xm5", 2.0, {"plus": 0.0, "minus": 0.25, "sa1": 0.0, "sa2": 0.0})]
    value, residual = contribution.weight(devices, "minus", "sa2")
    assert value is None
    assert residual == pytest.approx(0.5)


def test_weight_fails_for_a_device_of_no_sub_unit():
    devices = [unit_device("xsa.xgate", "reset", "xm1", 1.0, {"plus": 0.1, "minus": 0.1, "sa1": 0.1, "sa2": 0.1})]
    with pytest.raises(contribution.ContributionError, match="no sub-unit"):
        contribution.group_weights(devices)
