import fcntl
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

import offset

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "offset_comparator.sp"
HELD_PICK = ROOT / "tests" / "cases" / "offset_held_pick.sp"
MODEL_STAND_IN = ROOT / "tests" / "cases" / "model_bias.sp"
STAND_IN_KIT = ROOT / "tests" / "cases" / "contribution_kit.spice"
STAND_IN_AMPLIFIER = ROOT / "tests" / "cases" / "offset_amplifier.spice"
PARTS = ROOT / "tests" / "cases" / "offset_parts.sp"
NAMES = [name for name, _, _ in offset.CONFIGURATIONS]

# sa2 trips at +150 mV in the stand-in, so the bench reports the window edge
STAND_IN_TRIPS = {"plus": 12.3, "minus": -37.1, "sa1": 5.2, "sa2": 128.0}


def comparator(trip_mv):
    return lambda dv: int(dv * 1e3 > trip_mv)


def code_comparator(trip_mv, calls):
    return lambda code: calls.append(code) or int(code > trip_mv)


# TRIP SEARCH

@pytest.mark.parametrize("trip_mv", [12.3, -37.1, 0.1, 127.9])
def test_bisection_finds_trip(trip_mv):
    assert offset.find_trip(comparator(trip_mv)) * 1e3 == pytest.approx(trip_mv, abs=0.25)


def test_bisection_takes_ten_decisions():
    calls = []
    offset.find_trip(lambda dv: calls.append(dv) or int(dv > 0.0123))
    assert len(calls) == 10


@pytest.mark.parametrize("trip_mv, edge_mv", [(-200.0, -128.0), (150.0, 128.0)])
def test_trip_outside_window_is_edge(trip_mv, edge_mv):
    assert offset.find_trip(comparator(trip_mv)) * 1e3 == edge_mv


# SEARCH FROM A GUESS

@pytest.mark.parametrize("trip_mv", [12.3, -37.1, 0.1, -0.125, 127.9, -200.0, 150.0])
@pytest.mark.parametrize("guess_mv, spread_mv", [(0.0, None), (12.0, 0.25), (-40.0, 4.0), (127.0, 1.0), (-300.0, 2.0)])
def test_search_from_a_guess_is_the_bisection(trip_mv, guess_mv, spread_mv):
    spread = None if spread_mv is None else spread_mv * 1e-3
    bisection = offset.find_trip(comparator(trip_mv))
    assert offset.find_trip(comparator(trip_mv), guess=guess_mv * 1e-3, spread=spread) == pytest.approx(bisection, abs=1e-12)


# the bisection takes 10, and a guess 63 mV off takes more
@pytest.mark.parametrize("guess_mv, most", [(3.4, 2), (3.0, 4), (2.0, 6), (-60.0, 16)])
def test_search_from_a_close_guess_takes_few_decisions(guess_mv, most):
    calls = []
    trip = offset.find_trip(lambda dv: calls.append(dv) or int(dv > 3.4e-3), guess=guess_mv * 1e-3, spread=0.25e-3)
    assert trip * 1e3 == pytest.approx(3.375)
    assert len(calls) <= most


def test_finer_grid_holds_the_bisection_grid():
    coarse = offset.find_trip(comparator(3.4))
    fine = offset.find_trip(comparator(3.4), steps=offset.FINE_STEPS, guess=0.0, spread=1e-3)
    assert fine * 1e3 == pytest.approx(3.4375)
    assert abs(fine - coarse) < 0.125e-3


# SEQUENCER EMULATION

@pytest.mark.parametrize("plus, minus, code", [(3.0, -9.0, 0), (-9.0, 3.0, 1)])
def test_pick_smaller_magnitude(plus, minus, code):
    assert offset.pick([plus, minus, 100.0, 100.0]) == (code, False)


@pytest.mark.parametrize("plus, minus, half_mv", [(2.6, -2.6, 5), (-2.6, 2.6, 5), (0.3, -0.3, 1)])
def test_tie_goes_to_plus(plus, minus, half_mv):
    assert abs(offset.sweep_trip(offset.sweep_zeros(plus))) == half_mv
    assert abs(offset.sweep_trip(offset.sweep_zeros(minus))) == half_mv
    assert offset.pick([plus, minus, 100.0, 100.0]) == (0, False)


def test_tie_order_among_single_amplifiers():
    assert offset.pick([100.0, -100.0, -2.6, 2.6]) == (2, False)


@pytest.mark.parametrize("trip_mv, zeros, in_range", [
    (-64.3, 0, False),
    (64.3, 129, False),
    (-63.7, 1, True),
    (-64.0, 1, True),
    (0.0, 65, True),
])
def test_sweep_edges(trip_mv, zeros, in_range):
    assert offset.sweep_zeros(trip_mv) == zeros
    assert offset.sweep_in_range(zeros) is in_range


def test_pick_skips_out_of_range():
    assert offset.pick([-64.3, 64.3, -63.7, 128.0]) == (2, False)


def test_all_out_of_range_fails_to_plus():
    assert offset.pick([-70.0, 70.0, 128.0, -128.0]) == (0, True)


# ZERO COUNT AT THE TEST CONDITION

@pytest.mark.parametrize("trip_mv", [-70.0, -64.0, -63.7, -0.5, 0.0, 2.6, 63.9, 64.3])
@pytest.mark.parametrize("guess_mv", [None, -200.0, -3.0, 0.4, 5.0, 64.0])
def test_zero_count_is_the_sweep(trip_mv, guess_mv):
    guess = None if guess_mv is None else offset.sweep_zeros(guess_mv)
    calls = []
    assert offset.count_zeros(code_comparator(trip_mv, calls), guess) == offset.sweep_zeros(trip_mv)
    assert all(code in offset.CODES for code in calls)


@pytest.mark.parametrize("trip_mv", [-70.0, -40.2, -0.5, 0.0, 31.0, 64.3])
def test_zero_count_takes_eight_decisions_at_most(trip_mv):
    calls = []
    offset.count_zeros(code_comparator(trip_mv, calls))
    assert len(calls) <= 8


@pytest.mark.parametrize("trip_mv, guess_mv, most", [(3.4, 3.4, 2), (3.4, 2.6, 2), (3.4, 5.1, 4), (3.4, -40.0, 14)])
def test_zero_count_from_a_guess(trip_mv, guess_mv, most):
    calls = []
    offset.count_zeros(code_comparator(trip_mv, calls), offset.sweep_zeros(guess_mv))
    assert len(calls) <= most


@pytest.mark.parametrize("trips_mv", [(3.0, -9.0, 100.0, 100.0), (2.6, -2.6, 1.0, 1.0), (-70.0, 70.0, 128.0, -128.0)])
def test_pick_from_zero_counts(trips_mv):
    counts = [offset.sweep_zeros(trip_mv) for trip_mv in trips_mv]
    assert offset.pick_zeros(counts) == offset.pick(trips_mv)


# OUTPUT CHECKS

def test_clean_messages_pass():
    offset.check_messages("tran", [
        "stdout No. of Data Rows : 908",
        "stderr Warning: vector dout not or not yet available!",
        "stderr Note: Starting dynamic gmin stepping",
    ])


@pytest.mark.parametrize("message", [
    "stderr Error: there aren't any circuits loaded.",
    "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "stderr tran simulation(s) aborted",
    "garbled text",
    " Reference value :  9.00000e-09\r",
    "",
])
def test_bad_messages_raise(message):
    with pytest.raises(offset.NgspiceError):
        offset.check_messages("tran", ["stdout Circuit: offset", message])


def test_sample_interpolates():
    time = [0.0, 3.0e-9, 3.5e-9]
    assert offset.sample(time, [0.0, 0.0, 1.0], 3.4e-9, 3.5e-9) == pytest.approx(0.8)


@pytest.mark.parametrize("time, values", [
    ([], []),
    ([0.0, 3.4e-9], [0.0]),
    ([0.0, 1e-9, 3.35e-9], [0.0, 1.8, 1.8]),
    ([0.0, 1.2e-9, 3.4e-9], [0.0, math.nan, 1.8]),
    ([0.0, 3.4e-9, 3.2e-9], [0.0, 1.8, 1.8]),
])
def test_bad_transient_raises(time, values):
    with pytest.raises(offset.NgspiceError):
        offset.sample(time, values, 3.3e-9, 3.4e-9)


def test_bits():
    assert offset.to_bit(1.7, 1.8) == (1, True)
    assert offset.to_bit(0.1, 1.8) == (0, True)
    assert offset.to_bit(1.0, 1.8) == (1, False)
    assert offset.to_bit(0.8, 1.8) == (0, False)


def test_a_few_unsettled_decisions_pass_and_more_fail():
    unsettled = offset.Unsettled()
    for _ in range(offset.Unsettled.LIMIT):
        unsettled.add(0.9, 1.8, "at the trip")
    with pytest.raises(offset.NgspiceError):
        unsettled.add(0.9, 1.8, "at the trip")


# FAST DECISION

class OutputsSpice:
    """Answers a transient with fixed outp and outn, its last point a rounding short of the
    stop, and data out of the previous read low until the searched se."""

    def __init__(self, outp, outn, previous=0.0):
        self.outputs = {"outp": outp, "outn": outn}
        self.previous = previous
        self.commands = []

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        if name == "time":
            return [0.0, offset.SEARCHED_SE, offset.FAST_STOP * (1 - 1e-9)]
        if name == "dout":
            return [self.previous, self.previous, 0.9]
        if name in ("sbl", "sblb"):
            return [1.8, 1.8, 1.8]
        return [0.9, 0.9, self.outputs[name]]


@pytest.mark.parametrize("outp, outn, bit, unsettled", [(1.7, 0.1, 1, 0), (0.2, 1.6, 0, 0), (0.92, 0.9, 1, 1), (0.9, 0.92, 0, 1), (0.95, 0.9, 1, 0)])
def test_fast_decision_reads_the_outputs(outp, outn, bit, unsettled):
    spice = OutputsSpice(outp, outn)
    count = offset.Unsettled(limit=math.inf)
    assert offset.fast_decision(spice, 1e-3, -offset.PRIOR_DV, 0, 1, 1.8, count) == (bit, 0.0)
    assert count.count == unsettled
    assert f"tran {offset.TRAN_STEP:g} {offset.FAST_STOP:g}" in spice.commands
    assert "alter vptbl dc = 1.6" in spice.commands
    assert spice.commands[-1] == "destroy all"


@pytest.mark.parametrize("previous, prior_dv", [(0.0, offset.PRIOR_DV), (1.8, -offset.PRIOR_DV), (0.9, -offset.PRIOR_DV)])
def test_fast_decision_fails_on_a_wrong_previous_read(previous, prior_dv):
    spice = OutputsSpice(1.7, 0.1, previous)
    with pytest.raises(offset.BenchError, match="previous read"):
        offset.fast_decision(spice, 1e-3, prior_dv, 0, 1, 1.8, offset.Unsettled())


def edited_stand_in(folder, old, new, comparator_old=None, comparator_new=None):
    """The stand-in comparator in folder, beside a copy of its signals with old replaced by new."""
    signals = (ROOT / "tests" / "cases" / "offset_signals.sp").read_text()
    assert old in signals
    (folder / "offset_signals.sp").write_text(signals.replace(old, new))
    text = STAND_IN.read_text()
    if comparator_old is not None:
        assert comparator_old in text
        text = text.replace(comparator_old, comparator_new)
    fixture = folder / "comparator.sp"
    fixture.write_text(text)
    return fixture


def test_sensitivity_run_reads_the_outputs(tmp_path):
    # outputs turned over against data out put every trip without mismatch at the window's edge
    fixture = edited_stand_in(tmp_path, "boutp outp 0 v = v(read)\nboutn outn 0 v = {vdd} - v(read)",
                              "boutp outp 0 v = {vdd} - v(read)\nboutn outn 0 v = v(read)")
    result = run_bench(signoff_environment(tmp_path, fixture))
    assert result.returncode != 0
    assert "without mismatch is outside" in result.stderr


# WHOLE BENCH

def header_text(vdd, temp, seed=None):
    """The stand-in kit, with mismatch switched on but drawn only with a seed."""
    lines = [f'.include "{STAND_IN_KIT}"', f".param vdd={vdd} MC_MM_SWITCH=1 mismatch_factor={int(seed is not None)}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join([*lines, f".temp {temp}", ""])


def signoff_environment(folder, fixture):
    header = folder / "header.sp"
    header.write_text(header_text(1.8, 27))
    netlist = folder / "netlist.sp"
    netlist.write_text(f'.include "{STAND_IN_AMPLIFIER}"\n')
    return dict(
        os.environ,
        SIGNOFF_DIR=str(folder),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_CORNER="tt",
        SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="1",
        OFFSET_FIXTURE=str(fixture),
        MODEL_FIXTURE=str(MODEL_STAND_IN),
        OFFSET_SHARED=str(folder),
    )


def corner_environment(folder, fixture):
    environment = signoff_environment(folder, fixture)
    (folder / "header.sp").write_text(header_text(1.62, -40))
    environment.update(SIGNOFF_CORNER="ss_cold", SIGNOFF_VDD="1.62", SIGNOFF_TEMP="-40")
    return environment


def run_bench(environment, *arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "bench" / "offset.py"), *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def results(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


def test_bench_on_stand_in(tmp_path):
    result = run_bench(signoff_environment(tmp_path, STAND_IN))
    assert result.returncode == 0, result.stderr

    values = results(result.stdout)
    for name, trip_mv in STAND_IN_TRIPS.items():
        assert values[f"{name}_mv"] == pytest.approx(trip_mv, abs=0.25)
    assert values["best_code"] == 2
    assert values["best_mv"] == pytest.approx(5.2, abs=0.25)
    assert values["trim_fail"] == 0
    assert values["cpu_s"] > 0
    assert "sa2" in result.stderr

    deck = (tmp_path / "offset.sp").read_text()
    assert deck.index("header.sp") < deck.index("netlist.sp") < deck.index(STAND_IN.name)
    assert "set num_threads=1" in deck


# MODEL ON THE STAND-IN BIAS POINT
# 300 and 100 uS, and in SA1 alone 10 fF, 180 uA and a 0.5 V threshold, so 27.8 ps and
# 18 GHz, over which two 10 kohm resistors give 8kT/R/gm^2.

def test_model_on_stand_in(tmp_path):
    result = run_bench(signoff_environment(tmp_path, STAND_IN))
    assert result.returncode == 0, result.stderr

    values = results(result.stdout)
    assert values["sa1_rest_plus"] == pytest.approx(0.75, abs=0.02)
    assert values["sa2_rest_plus"] == pytest.approx(0.25, abs=0.02)
    assert values["integration_ps"] == pytest.approx(27.78, rel=1e-3)

    kt = 1.380649e-23 * 300.15
    noise_mv = math.sqrt(8 * kt / 10e3 / 300e-6 ** 2 * (18e9 - 1e3)) * 1e3
    assert values["noise_mv"] == pytest.approx(noise_mv, rel=0.01)
    assert values["dv_fail_mv"] == pytest.approx(abs(values["sa1_mv"]) + 6 * noise_mv, rel=0.01)

    # the deck without mismatch puts SA2 at 20 mV: 12.3 - (0.75 * 5.2 + 0.25 * 20) and -37.1 - (0.75 * 5.2 - 0.25 * 20)
    assert values["plus_systematic_mv"] == pytest.approx(3.4, abs=0.6)
    assert values["minus_systematic_mv"] == pytest.approx(-36.0, abs=0.6)

    # without mismatch every part, term and share shift is zero, and SA2 sits at the window's edge
    plus = values["sa1_rest_plus"] * values["sa1_mv"] + values["sa2_rest_plus"] * values["sa2_mv"] + values["plus_systematic_mv"]
    minus = values["sa1_rest_minus"] * values["sa1_mv"] + values["sa2_rest_minus"] * values["sa2_mv"] + values["minus_systematic_mv"]
    error = max(abs(plus - values["plus_mv"]), abs(minus - values["minus_mv"]))
    assert values["model_error_mv"] == pytest.approx(error, abs=0.01)
    assert values["sa2_own_mv"] == values["sa2_mv"] == 128.0

    log = (tmp_path / "offset.log").read_text()
    assert "> option sparse" in log
    assert log.index("> option sparse") < log.index("> noise ")
    assert "MC_MM_SWITCH=0" in (tmp_path / "model_bias.sp").read_text()


def test_model_fails_without_its_fixture(tmp_path):
    environment = signoff_environment(tmp_path, STAND_IN)
    environment["MODEL_FIXTURE"] = str(tmp_path / "absent.sp")
    result = run_bench(environment)
    assert result.returncode != 0
    assert "model fixture" in result.stderr


def test_model_fails_without_the_threshold_probe(tmp_path):
    fixture = tmp_path / "bias.sp"
    lines = [line for line in MODEL_STAND_IN.read_text().splitlines() if not line.startswith("vvtp")]
    fixture.write_text("\n".join(lines) + "\n")
    environment = signoff_environment(tmp_path, STAND_IN)
    environment["MODEL_FIXTURE"] = str(fixture)
    result = run_bench(environment)
    assert result.returncode != 0
    assert "vtp" in result.stderr


# Data out is read only at the corner, so the stand-in's sensitivity run still passes.
DOUT = "bdout dout 0 v = v(read)\nrload dout 0 100k\n"


@pytest.mark.parametrize("dout, message", [
    ("bdout dout 0 v = {nosuch}\n", "nosuch"),
    ("", "dout missing"),
    ("vdout dout 0 {vdd/2}\n", "not a settled"),
])
def test_bench_fails_on_bad_data_out(tmp_path, dout, message):
    text = STAND_IN.read_text()
    assert DOUT in text
    path = tmp_path / "fixture.sp"
    path.write_text(text.replace(DOUT, dout))
    (tmp_path / "offset_signals.sp").write_text((ROOT / "tests" / "cases" / "offset_signals.sp").read_text())
    result = run_bench(signoff_environment(tmp_path, path))
    assert result.returncode != 0
    assert message in result.stderr.lower()


@pytest.mark.parametrize("fixture", [
    "vout out 0 0\n",
    "".join(f"v{name} {name} 0 0\n" for name in ("q0", "q0b", "q1", "q1b", "ptbl", "ptblb", "tbl", "tblb", "dout")),
])
def test_bench_fails_without_the_amplifier(tmp_path, fixture):
    path = tmp_path / "fixture.sp"
    path.write_text(fixture)
    result = run_bench(signoff_environment(tmp_path, path))
    assert result.returncode != 0
    assert "instances named xsa" in result.stderr


@pytest.mark.parametrize("old, message", [
    ("boutp outp 0 v = v(read)\n", "outp missing"),
    ("vptbl ptbl 0 {vdd}\n", "no such device"),
])
def test_bench_fails_on_bad_deck(tmp_path, old, message):
    result = run_bench(signoff_environment(tmp_path, edited_stand_in(tmp_path, old, "")))
    assert result.returncode != 0
    assert message in result.stderr.lower()


# A run without a seed is the systematic-offset run of signoff sim --samples 0.
SEED_IS_OPTIONAL = pytest.mark.xfail(reason="an unset seed is a run without mismatch", strict=True)


@pytest.mark.parametrize("name", ["SIGNOFF_NETLIST", pytest.param("SIGNOFF_SEED", marks=SEED_IS_OPTIONAL), "SIGNOFF_TEMP"])
def test_bench_fails_on_missing_variable(tmp_path, name):
    environment = signoff_environment(tmp_path, STAND_IN)
    del environment[name]
    result = run_bench(environment)
    assert result.returncode != 0
    assert name in result.stderr


def test_bench_fails_on_missing_header(tmp_path):
    environment = signoff_environment(tmp_path, STAND_IN)
    environment["SIGNOFF_HEADER"] = str(tmp_path / "absent.sp")
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_SEED", "one"),
    ("SIGNOFF_SEED", "-3"),
    ("SIGNOFF_TEMP", "cold"),
    ("SIGNOFF_TEMP", "nan"),
    ("SIGNOFF_VDD", "1.8V"),
])
def test_bench_fails_on_garbled_variable(tmp_path, name, value):
    environment = signoff_environment(tmp_path, STAND_IN)
    environment[name] = value
    result = run_bench(environment)
    assert result.returncode != 0
    assert name in result.stderr


def test_bench_fails_on_unknown_option(tmp_path):
    result = run_bench(signoff_environment(tmp_path, STAND_IN), "--prior")
    assert result.returncode != 0
    assert "--prior" in result.stderr


# CARRIED DEVICES

FLAT = """
.subckt sense_amp sbl sblb outp outn vdd vss
X1 outn outp xsa1_xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 xsa1_xn outn outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xsa2_xp outp2 outn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 outp2 outn2 xsa2_xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 outn outp xsa1_hdr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 sbl straight inp2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X8 inn2 straight_b sblb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 outp2 straight outp vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X10 outn cross outp2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X11 straight_b straight vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X12 xsa1_xp sbl xsa1_tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3
X13 xsa1_tail sblb xsa1_xn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3
X14 xsa1_tail en xsa1_tail_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 xsa2_xp inp2 xsa2_tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3
X16 xsa2_xn inn2 xsa2_tail vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.3
X17 xsa2_tail_s en xsa2_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 vdd en xsa1_xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X19 xsa1_xn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X20 vdd en xsa2_xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X21 xsa2_xn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X24 sbl straight_b inp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X25 sbl cross_b inn2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X26 inp2 cross_b sblb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X27 outp2 straight_b outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X28 outn straight_b outn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X29 outp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X30 vdd en outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X31 outp2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X32 outn2 cross outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 outp vss 1f
.ends
"""

HIERARCHY = """
.subckt half en inp inn outp outn vdd vss
XM1 tail en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 xp inp tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.4 nf=2
XM3 xn inn tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.4 nf=2
XM4 outn outp xp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0
+ nf=2
XM5 outp outn xn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=2
XM6 outn outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XM7 vdd en xp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM8 vdd en xn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM9 outp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM10 outn en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends
.subckt swap straight straight_b cross cross_b a b ya yb vdd vss
XM1 a straight ya vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64
XM2 a straight_b ya vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XM3 b straight yb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64
XM4 b straight_b yb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XM5 a cross yb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64
XM6 a cross_b yb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
XM7 b cross ya vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64
XM8 b cross_b ya vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0
.ends
.subckt sense_amp sbl sblb outp outn vdd vss
xsa1 en sbl sblb outp outn vdd vss half
xsa2 en inp2 inn2 outp2 outn2 vdd vss half
xswin straight straight_b cross cross_b sbl sblb inp2 inn2 vdd vss swap
xswout straight straight_b cross cross_b outp2 outn2 outp outn vdd vss swap
.ends
"""

AMPLIFIER_LINE = "xsa sbl sblb outp outn vdd 0 sense_amp\n"

# the test gate's PMOS, in the fixture
TESTER = """xtg1 tbl tg_b sbl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xtg2 sblb tg_b tblb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xtg3 tbl tg sbl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xload dout 0 0 vdd vdd dout_b sky130_fd_sc_hd__inv_2
"""


def found(groups):
    return {name: sorted((device.path, side) for device, side in members) for name, members in groups.items()}


def test_carried_devices_of_a_flat_extraction():
    groups = found(offset.carried_devices([FLAT, AMPLIFIER_LINE, TESTER]))
    assert groups["sa1_latch"] == [("xsa.x1", 1), ("xsa.x2", -1)]
    assert groups["sa2_latch"] == [("xsa.x3", 1), ("xsa.x4", -1)]
    assert groups["sa1_input"] == [("xsa.x12", 1), ("xsa.x13", -1)]
    assert groups["sa1_tail"] == [("xsa.x14", 1)]
    assert groups["sa2_input"] == [("xsa.x15", 1), ("xsa.x16", -1)]
    assert groups["sa2_tail"] == [("xsa.x17", 1)]
    assert groups["input_switch_pfet_straight"] == [("xsa.x24", 1), ("xsa.x8", -1)]
    assert groups["input_switch_pfet_crossed"] == [("xsa.x25", 1), ("xsa.x26", -1)]
    assert groups["output_switch_pfet_straight"] == [("xsa.x27", 1), ("xsa.x28", -1)]
    assert groups["shared_reset"] == [("xsa.x29", 1), ("xsa.x30", -1)]
    assert groups["output_switch_nfet_crossed"] == [("xsa.x10", -1), ("xsa.x32", 1)]
    assert groups["tester_pfet"] == [("xtg1", 1), ("xtg2", -1)]


def test_carried_devices_of_a_hierarchy():
    groups = found(offset.carried_devices([HIERARCHY, AMPLIFIER_LINE, TESTER]))
    assert groups["sa1_latch"] == [("xsa.xsa1.xm4", 1), ("xsa.xsa1.xm5", -1)]
    assert groups["sa2_latch"] == [("xsa.xsa2.xm4", 1), ("xsa.xsa2.xm5", -1)]
    assert groups["sa2_tail"] == [("xsa.xsa2.xm1", 1)]
    assert groups["input_switch_pfet_straight"] == [("xsa.xswin.xm2", 1), ("xsa.xswin.xm4", -1)]
    assert groups["input_switch_pfet_crossed"] == [("xsa.xswin.xm6", 1), ("xsa.xswin.xm8", -1)]
    assert groups["output_switch_pfet_straight"] == [("xsa.xswout.xm2", 1), ("xsa.xswout.xm4", -1)]
    assert groups["shared_reset"] == [("xsa.xsa1.xm10", -1), ("xsa.xsa1.xm9", 1)]
    assert groups["output_switch_nfet_crossed"] == [("xsa.xswout.xm5", -1), ("xsa.xswout.xm7", 1)]


def test_delvto_parameter_path():
    device = offset.Device("xsa.xsa1.xm4", "sky130_fd_pr__nfet_01v8", "outn", "outp", "xsa1.xp")
    assert device.parameter == "@m.xsa.xsa1.xm4.msky130_fd_pr__nfet_01v8[delvto]"


@pytest.mark.parametrize("text, message", [
    (FLAT.replace("X4 outp2 outn2", "X4 outp2 outp2"), "sa2_latch"),
    (FLAT.replace("X2 xsa1_xn outn outp", "X2 xsa1_xn outn vss"), "sa1_latch"),
    (FLAT.replace("X17 xsa2_tail_s en xsa2_tail", "X17 xsa2_tail_s en vss"), "tail"),
    (FLAT.replace("X13 xsa1_tail sblb xsa1_xn", "X13 xsa1_tail2 sblb xsa1_xn"), "input pair"),
    (FLAT.replace("X24 sbl straight_b inp2", "X24 sbl straight_b inn2"), "input_switch_pfet_straight"),
    (FLAT.replace("X26 inp2 cross_b sblb", "X26 inp2 cross_b sbl"), "input_switch_pfet_crossed"),
    (FLAT.replace("X28 outn straight_b outn2 vdd sky130_fd_pr__pfet_01v8", "X28 outn straight outn2 vss sky130_fd_pr__nfet_01v8"),
     "output_switch_pfet_straight"),
    (FLAT.replace("X30 vdd en outn", "X30 vdd en outn2"), "shared_reset"),
    (FLAT.replace("X32 outn2 cross outp", "X32 outn cross outp"), "output_switch_nfet_crossed"),
    (FLAT.replace("sky130_fd_pr__nfet_01v8 w=0.64", "sky130_fd_pr__nfet_01v8_lvt w=0.64"), "neither"),
    (FLAT.replace(".ends", ""), "not closed"),
])
def test_missing_carried_device_raises(text, message):
    with pytest.raises(offset.BenchError, match=message):
        offset.carried_devices([text, AMPLIFIER_LINE, TESTER])


def test_tester_devices_must_be_there():
    with pytest.raises(offset.BenchError, match="tester_pfet"):
        offset.carried_devices([FLAT, AMPLIFIER_LINE, TESTER.replace("xtg2 sblb tg_b tblb", "xtg2 sblb tg_b tbl")])
    with pytest.raises(offset.BenchError, match="tester_pfet"):
        offset.carried_devices([FLAT, AMPLIFIER_LINE])


def test_amplifier_instance_must_be_there():
    with pytest.raises(offset.BenchError, match="xsa"):
        offset.carried_devices([FLAT, "xamp sbl sblb outp outn vdd 0 sense_amp\n", TESTER])
    with pytest.raises(offset.BenchError, match="connections"):
        offset.carried_devices([FLAT, "xsa sbl sblb outp outn 0 sense_amp\n", TESTER])


def test_deck_text_reads_includes(tmp_path):
    (tmp_path / "inner.sp").write_text(AMPLIFIER_LINE)
    (tmp_path / "outer.sp").write_text('* outer\n.include "inner.sp"\n')
    assert "sense_amp" in offset.deck_text(tmp_path / "outer.sp")
    (tmp_path / "broken.sp").write_text('.include "absent.sp"\n')
    with pytest.raises(offset.BenchError, match="absent"):
        offset.deck_text(tmp_path / "broken.sp")


class FakeSpice:
    """Answers let and alter of one delvto, and nothing else."""

    def __init__(self, value, takes=True):
        self.value = value
        self.takes = takes
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        match = re.fullmatch(r"alter \S+ = (\S+)", text)
        if match and self.takes:
            self.value = float(match.group(1))

    def vector(self, name):
        return [] if self.value is None else [self.value]


DEVICE = offset.Device("xsa.x1", "sky130_fd_pr__nfet_01v8", "outn", "outp", "xsa1_xp")


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_unreadable_delvto_raises(value):
    with pytest.raises(offset.NgspiceError, match="delvto"):
        offset.read_delvto(FakeSpice(value), DEVICE)


def test_delvto_that_is_not_taken_raises():
    spice = FakeSpice(0.035)
    offset.set_delvto(spice, DEVICE, 0.047)
    assert spice.value == 0.047
    with pytest.raises(offset.NgspiceError, match="did not take"):
        offset.set_delvto(FakeSpice(0.035, takes=False), DEVICE, 0.047)


def test_unsettled_decision_far_from_the_trip_fails(monkeypatch):
    def decide(spice, dv, prior_dv, q1, q0, vdd, unsettled):
        if abs(dv - 2e-3) < 1e-9:
            unsettled.add(0.9, vdd, "far")
        return int(dv > 5.1e-3), dv
    monkeypatch.setattr(offset, "decision", decide)
    unsettled = offset.Unsettled(limit=math.inf)
    searcher = offset.Searcher(None, 1.8, unsettled, offset.SETTLE_BAND)
    with pytest.raises(offset.NgspiceError, match="from the trip"):
        searcher.trip_mv("sa1", 2.0, 1.0)
    assert searcher.trip_mv("sa1", 5.0, 1.0) == pytest.approx(5.125)
    assert searcher.decisions > 0


# CARRIED PARTS ON THE STAND-IN
# The stand-in's trips follow the model with rest weights 0.75 and 0.25, part weights
# 0.44 and 0.45 for SA1's latch and 0.38 and -0.39 for SA2's latch,
# 0.05 for its input switches in SA1+SA2, at shares that move by the tails'
# difference: 1 per V of follower voltage, so about -0.001 per mV.

def parts_environment(folder, seed, fixture=PARTS):
    environment = signoff_environment(folder, fixture)
    (folder / "header.sp").write_text(header_text(1.8, 27, seed))
    return environment


def test_carried_parts_on_stand_in(tmp_path):
    result = run_bench(parts_environment(tmp_path, 3))
    assert result.returncode == 0, result.stderr
    values = results(result.stdout)

    for name, expected in (("sa1_rest_plus", 0.75), ("sa1_rest_minus", 0.75), ("sa2_rest_plus", 0.25), ("sa2_rest_minus", -0.25),
                           ("sa1_latch_plus", 0.44), ("sa1_latch_minus", 0.45),
                           ("sa2_latch_plus", 0.38), ("sa2_latch_minus", -0.39)):
        assert values[name] == pytest.approx(expected, abs=0.03), name
    assert values["tail_share_slope"] == pytest.approx(-0.001, rel=0.05)
    assert values["latch_common_share_slope"] == pytest.approx(0.0, abs=1e-4)
    assert values["sa1_part_share_slope"] == pytest.approx(-0.001, abs=4e-4)
    assert values["sa2_part_share_slope"] == pytest.approx(0.001, abs=4e-4)

    # the parts are large and the shares moved, which the shares alone would miss
    assert min(abs(values[f"{name}_mv"]) for name in ("sa1_latch", "sa2_latch")) > 2.0
    assert abs(values["share_shift"]) > 0.002
    assert values["model_error_mv"] < 0.3
    plain = max(abs(0.75 * values["sa1_mv"] + 0.25 * values["sa2_mv"] - values["plus_mv"]),
                abs(0.75 * values["sa1_mv"] - 0.25 * values["sa2_mv"] - values["minus_mv"]))
    assert plain > 1.0

    deck = (tmp_path / "offset_nominal.sp").read_text()
    assert deck.index("header.sp") < deck.index("MC_MM_SWITCH=0") < deck.index("netlist.sp")


def test_switch_term_on_stand_in(tmp_path):
    # In SA1+SA2 the switch part counts 0.05 of its part in SA2 alone, and in SA1-SA2 nothing.
    # The stand-in's other term groups stay off.
    result = run_bench(parts_environment(tmp_path, 5))
    assert result.returncode == 0, result.stderr
    values = results(result.stdout)
    term = "input_switch_pfet_straight_sa2"
    assert abs(values[f"{term}_mv"]) > 0.01
    assert values[f"{term}_plus_mv"] == pytest.approx(0.05 * values[f"{term}_mv"], abs=0.02 * abs(values[f"{term}_mv"]))
    assert values[f"{term}_minus_mv"] == 0.0
    for group in ("tester_pfet_sa1", "tester_pfet_sa2", "shared_reset_sa1", "input_switch_pfet_crossed_sa2", "output_switch_pfet_straight_sa2",
                  "output_switch_nfet_crossed_sa2"):
        assert abs(values[f"{group}_mv"]) + abs(values[f"{group}_plus_mv"]) + abs(values[f"{group}_minus_mv"]) < 0.01, group


def test_parts_are_zero_without_mismatch(tmp_path):
    result = run_bench(parts_environment(tmp_path, None))
    assert result.returncode == 0, result.stderr
    values = results(result.stdout)
    names = [name for name in values if name.endswith(("_mv", "_difference_mv", "share_shift"))
             and not name.startswith(("plus", "minus", "sa1_mv", "sa2_mv", "sa1_own", "sa2_own", "sa1_after", "sa2_after", "history",
                                      "best", "search", "dv_fail", "noise", "model", "crossed_nfet"))]
    assert "sa2_latch_mv" in names and "tester_pfet_sa1_plus_mv" in names and "tail_difference_mv" in names
    for name in names + ["sa1_part_share_shift", "sa2_part_share_shift"]:
        assert values[name] == 0.0, name
    assert values["sa1_own_mv"] == values["sa1_mv"]


def test_removed_parts_are_put_back(tmp_path):
    result = run_bench(parts_environment(tmp_path, 3))
    assert result.returncode == 0, result.stderr
    log = (tmp_path / "offset.log").read_text()
    alters = re.findall(r"^> alter (@m\S+) = (\S+)$", log.split("> load")[2], re.MULTILINE)
    first, last = {}, {}
    for parameter, value in alters:
        first.setdefault(parameter, value)
        last[parameter] = value
    assert first and all(last[parameter] != first[parameter] for parameter in first)
    reads = re.findall(r"^> let delvto_now = (@m\S+)$", log.split("> load")[2], re.MULTILINE)
    assert set(first) <= set(reads)


def amplifier_without(folder, old, new):
    text = STAND_IN_AMPLIFIER.read_text()
    assert old in text
    path = folder / "amplifier.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("XM4 xsa2_xn outn2 outp2", "XM4 xsa2_xn outp2 outn2", "sa2_latch"),
    ("XM12 xsa2_feed en xsa2_t", "XM12 vdd en xsa2_t", "tail"),
])
def test_bench_fails_without_a_carried_device(tmp_path, old, new, message):
    environment = parts_environment(tmp_path, 3)
    (tmp_path / "netlist.sp").write_text(f'.include "{amplifier_without(tmp_path, old, new)}"\n')
    result = run_bench(environment)
    assert result.returncode != 0
    assert message in result.stderr


def test_bench_fails_when_a_removed_part_leaves_the_window(tmp_path):
    # With mismatch, SA1 alone leaves the window once its latch part is gone.
    parts = PARTS.read_text().replace(".param c1=5.2m c2=20m", ".param c1=5.2m c2=20m far={0.2 * MC_MM_SWITCH}")
    parts = parts.replace("bsa1 sa1 0 v = c1 + v(i1) + v(l1)", "bsa1 sa1 0 v = c1 + v(i1) + v(l1) + (abs(v(l1)) > 1m ? 0 : far)")
    fixture = tmp_path / "parts.sp"
    fixture.write_text(parts)
    (tmp_path / "offset_signals.sp").write_text((ROOT / "tests" / "cases" / "offset_signals.sp").read_text())
    result = run_bench(parts_environment(tmp_path, 3, fixture))
    assert result.returncode != 0
    assert "removed" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    # SA1's latch no longer moves SA1 alone
    ("bsa1 sa1 0 v = c1 + v(i1) + v(l1)", "bsa1 sa1 0 v = c1 + v(i1)", "moved the sub-unit alone"),
    # SA2 without mismatch sits beyond the window
    (".param c1=5.2m c2=20m", ".param c1=5.2m c2=140m", "outside"),
    # the tails move nothing
    ("bd d 0 v = v(xsa.xsa1_t) - v(xsa.xsa2_t)", "bd d 0 v = 0", None),
])
def test_bench_fails_when_a_step_cannot_be_read(tmp_path, old, new, message):
    signals = (ROOT / "tests" / "cases" / "offset_signals.sp").read_text()
    parts = PARTS.read_text()
    assert old in signals + parts
    (tmp_path / "offset_signals.sp").write_text(signals.replace(old, new))
    fixture = tmp_path / "parts.sp"
    fixture.write_text(parts.replace(old, new))
    result = run_bench(parts_environment(tmp_path, 3, fixture))
    if message is None:
        # a share slope of zero is a reading, and the model then misses by the shares' move
        assert result.returncode == 0, result.stderr
        values = results(result.stdout)
        assert values["tail_share_slope"] == pytest.approx(0.0, abs=1e-9)
        assert values["sa1_part_share_slope"] == pytest.approx(0.0, abs=1e-9)
        assert values["sa2_part_share_slope"] == pytest.approx(0.0, abs=1e-9)
        return
    assert result.returncode != 0
    assert message in result.stderr


# RUN WITHOUT MISMATCH

@pytest.mark.parametrize("seed", [None, ""])
def test_bench_runs_without_seed(tmp_path, seed):
    environment = signoff_environment(tmp_path, STAND_IN)
    if seed is None:
        del environment["SIGNOFF_SEED"]
    else:
        environment["SIGNOFF_SEED"] = seed
    result = run_bench(environment)
    assert result.returncode == 0, result.stderr

    values = results(result.stdout)
    for name, trip_mv in STAND_IN_TRIPS.items():
        assert values[f"{name}_mv"] == pytest.approx(trip_mv, abs=0.25)
    assert "seed none" in (tmp_path / "offset.sp").read_text()


# PICK KEPT FROM THE TEST CONDITION

@pytest.mark.parametrize("test_mv, corner_mv, code, failed, best_mv, search_mv", [
    ((1.2, 6.3, -20.0, 30.0), (9.1, -2.4, -20.0, 30.0), 0, 0, 9.1, -2.4),
    ((-7.7, 0.4, -20.0, 30.0), (3.3, -12.6, -20.0, 30.0), 1, 0, -12.6, 3.3),
    ((-70.0, 70.0, 100.0, -100.0), (4.1, 1.3, -2.2, 0.9), 0, 1, 4.1, 0.9),
])
def test_pick_made_at_test_is_kept_at_corner(tmp_path, test_mv, corner_mv, code, failed, best_mv, search_mv):
    lines = [f".param test_{name}={test / 1e3:g} corner_{name}={corner / 1e3:g}"
             for name, test, corner in zip(NAMES, test_mv, corner_mv)]
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("\n".join([*lines, f'.include "{HELD_PICK}"']) + "\n")
    result = run_bench(corner_environment(tmp_path, fixture))
    assert result.returncode == 0, result.stderr

    values = results(result.stdout)
    for name, trip_mv in zip(NAMES, corner_mv):
        assert values[f"{name}_mv"] == pytest.approx(trip_mv, abs=0.25)
    assert values["best_code"] == code
    assert values["trim_fail"] == failed
    assert values["best_mv"] == pytest.approx(best_mv, abs=0.25)
    assert values["search_mv"] == pytest.approx(search_mv, abs=0.25)


# PERIODIC TRIPS

def test_line_offset_takes_the_two_decisions_that_bracket_the_trip():
    lines = [(10e-3, 10.4e-3), (5.0e-3, 5.3e-3), (5.25e-3, 5.65e-3), (5.5e-3, 6.5e-3), (-20e-3, -25e-3)]
    assert offset.line_offset(lines, 5.125e-3, 0.25e-3) == pytest.approx(0.35e-3)
    assert offset.line_offset(list(reversed(lines)), 5.125e-3, 0.25e-3) == pytest.approx(0.35e-3)
    assert offset.line_offset(lines, 5.375e-3, 0.25e-3) == pytest.approx(0.7e-3)
    with pytest.raises(offset.BenchError, match="1 decisions bracket"):
        offset.line_offset(lines, 9.875e-3, 0.25e-3)
    with pytest.raises(offset.BenchError, match="0 decisions bracket"):
        offset.line_offset(lines, 40e-3, 0.25e-3)


def test_trips_are_read_on_the_sense_lines(tmp_path):
    # the sense lines sit 0.3 mV above the tester's differential
    fixture = edited_stand_in(tmp_path, "bsbl sbl 0 v = v(tbl)\n", "bsbl sbl 0 v = v(tbl) + 0.3m\n")
    result = run_bench(signoff_environment(tmp_path, fixture))
    assert result.returncode == 0, result.stderr
    values = results(result.stdout)
    for name, trip_mv in STAND_IN_TRIPS.items():
        shifted = trip_mv if abs(trip_mv) >= 128.0 else trip_mv + 0.3
        assert values[f"{name}_mv"] == pytest.approx(shifted, abs=0.13)

def shifted_stand_in(folder, shift_mv, old=None, new=None):
    return edited_stand_in(folder, ".param history_shift=0\n", f".param history_shift={shift_mv / 1e3:g}\n", old, new)


@pytest.mark.parametrize("shift_mv", [0.7, -2.6])
def test_trips_after_a_zero_and_after_a_one(tmp_path, shift_mv):
    result = run_bench(signoff_environment(tmp_path, shifted_stand_in(tmp_path, shift_mv)))
    assert result.returncode == 0, result.stderr

    # SA2 trips at 150 mV, beyond the window's edge after either read
    values = results(result.stdout)
    for name, trip_mv in {**STAND_IN_TRIPS, "sa2": 150.0}.items():
        after_zero, after_one = (min(max(trip, -128.0), 128.0) for trip in (trip_mv, trip_mv + shift_mv))
        assert values[f"{name}_after_zero_mv"] == pytest.approx(after_zero, abs=0.25)
        assert values[f"{name}_after_one_mv"] == pytest.approx(after_one, abs=0.25)
        assert values[f"{name}_mv"] == pytest.approx((after_zero + after_one) / 2, abs=0.25)
    assert values["history_mv"] == pytest.approx(abs(shift_mv), abs=0.25)


def test_a_misread_previous_read_fails(tmp_path):
    # with mismatch, SA2 trips beyond the previous read's 200 mV
    fixture = shifted_stand_in(tmp_path, 0.0, ".param sa2_trip = {0.020 + 0.130 * MC_MM_SWITCH}", ".param sa2_trip = {0.020 + 0.230 * MC_MM_SWITCH}")
    result = run_bench(signoff_environment(tmp_path, fixture))
    assert result.returncode != 0
    assert "previous read left dout" in result.stderr
    assert "q1q0 11" in result.stderr


def test_every_decision_is_one_transient_of_two_reads(tmp_path):
    result = run_bench(signoff_environment(tmp_path, STAND_IN))
    assert result.returncode == 0, result.stderr
    log = (tmp_path / "offset.log").read_text()
    transients = [line for line in log.splitlines() if line.startswith("> tran ")]
    assert transients
    assert set(transients) == {f"> tran {offset.TRAN_STEP:g} {offset.TRAN_STOP:g}", f"> tran {offset.TRAN_STEP:g} {offset.FAST_STOP:g}"}
    alters = [line for line in log.splitlines() if line.startswith("> alter vptbl dc")]
    assert len(alters) == len(transients)
    assert {line.split("= ")[1] for line in alters} == {"1.6", "1.8"}


# SHARED MODEL RUN

def test_model_run_is_shared_by_the_samples_of_a_corner(tmp_path):
    runs = []
    for name in ("one", "two"):
        folder = tmp_path / name
        folder.mkdir()
        environment = parts_environment(folder, 3)
        environment["OFFSET_SHARED"] = str(tmp_path)
        runs.append(run_bench(environment))
        assert runs[-1].returncode == 0, runs[-1].stderr
    first, second = (results(run.stdout) for run in runs)
    assert first["model_run_shared"] == 0 and second["model_run_shared"] == 1
    assert second["decisions"] < first["decisions"]
    for name in ("plus_mv", "minus_mv", "model_error_mv", "sa1_rest_plus", "sa2_latch_minus", "plus_systematic_mv"):
        assert second[name] == first[name], name
    assert "offset_nominal.sp" not in (tmp_path / "two" / "offset.log").read_text()


def held_run(folder, shared_folder, remove_model_run):
    """A second run started while the test holds the shared model run's lock."""
    (lock,) = shared_folder.glob("offset_model_*.lock")
    if remove_model_run:
        for path in shared_folder.glob("offset_model_*.json"):
            path.unlink()
    folder.mkdir()
    environment = parts_environment(folder, 3)
    environment["OFFSET_SHARED"] = str(shared_folder)
    log = folder / "offset.log"
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        process = subprocess.Popen([sys.executable, str(ROOT / "bench" / "offset.py")], cwd=ROOT, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        time.sleep(2)
        assert process.poll() is None
        assert not log.is_file() or "> tran " not in log.read_text()
    stdout, stderr = process.communicate(timeout=120)
    assert process.returncode == 0, stderr
    return results(stdout), log.read_text()


@pytest.mark.parametrize("remove_model_run", [False, True])
def test_a_run_waits_for_the_model_run_and_finds_the_same_trips(tmp_path, remove_model_run):
    (tmp_path / "one").mkdir()
    environment = parts_environment(tmp_path / "one", 3)
    environment["OFFSET_SHARED"] = str(tmp_path)
    first = run_bench(environment)
    assert first.returncode == 0, first.stderr
    first = results(first.stdout)

    second, log = held_run(tmp_path / "two", tmp_path, remove_model_run)
    assert second["model_run_shared"] == int(not remove_model_run)
    for name in NAMES:
        for figure in (f"{name}_mv", f"{name}_after_zero_mv", f"{name}_after_one_mv"):
            assert second[figure] == first[figure], figure
    for name in ("model_error_mv", "best_code", "history_mv", "sa1_latch_mv", "sa2_latch_mv"):
        assert second[name] == pytest.approx(first[name], abs=1e-3), name
    loads = [line for line in log.splitlines() if line.startswith("> load")]
    assert any("offset_nominal.sp" in line for line in loads) is remove_model_run


def test_model_run_is_not_shared_across_corners(tmp_path):
    environment = signoff_environment(tmp_path, STAND_IN)
    assert run_bench(environment).returncode == 0
    result = run_bench(corner_environment(tmp_path, STAND_IN))
    assert result.returncode == 0, result.stderr
    assert results(result.stdout)["model_run_shared"] == 0
    assert len(list(tmp_path.glob("offset_model_*.json"))) == 2


def test_garbled_shared_model_run_fails(tmp_path):
    environment = signoff_environment(tmp_path, STAND_IN)
    assert run_bench(environment).returncode == 0
    (shared,) = tmp_path.glob("offset_model_*.json")
    shared.write_text(shared.read_text()[:-20])
    result = run_bench(environment)
    assert result.returncode != 0
    assert "shared model run" in result.stderr


# FIXTURE TIMING

FIXTURE = ROOT / "bench" / "offset_fixture.sp"


def pwl(deck, source):
    """Corner points of a PWL source as (seconds, share of vdd)."""
    line = next(line for line in deck.read_text().splitlines() if line.startswith(source + " "))
    words = line[line.index("pwl(") + 4: line.index(")")].split()
    scale = {"n": 1e-9, "p": 1e-12}
    times = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words[::2]]
    levels = [1.0 if word == "{vdd}" else float(word) for word in words[1::2]]
    return list(zip(times, levels))


def edges(points):
    """(start, end, rising) of each edge."""
    return [(start, end, high > low) for (start, low), (end, high) in zip(points, points[1:]) if high != low]


def middle(edge):
    return (edge[0] + edge[1]) / 2


def test_read_timing():
    tg, se = edges(pwl(FIXTURE, "vtg")), edges(pwl(FIXTURE, "vse"))
    assert [rising for *_, rising in tg] == [False, True, False]
    assert [rising for *_, rising in se] == [True, False, True]
    assert all(end - start == pytest.approx(100e-12) for start, end, _ in tg + se)

    # tg falls 0.2 ns before se rises, in both reads
    for tg_fall, se_rise in ((tg[0], se[0]), (tg[2], se[2])):
        assert middle(se_rise) - middle(tg_fall) == pytest.approx(0.2e-9)

    # se high for 2.0 ns and low for 2.0 ns, one 4 ns cycle from read to read
    assert middle(se[1]) - middle(se[0]) == pytest.approx(2.0e-9)
    assert middle(se[2]) - middle(se[1]) == pytest.approx(2.0e-9)
    assert middle(se[2]) - middle(se[0]) == pytest.approx(4e-9)
    assert middle(se[2]) == pytest.approx(offset.SEARCHED_SE)

    # tg rises at the cycle start, 1.65 ns before se
    assert middle(se[2]) - middle(tg[1]) == pytest.approx(1.65e-9)

    # the tester moves after se has fallen and before tg turns on again
    move = edges(pwl(FIXTURE, "vmove"))
    assert len(move) == 1
    assert se[1][1] <= move[0][0] and move[0][1] <= tg[1][0]


def test_reads_are_sampled_in_their_own_cycles():
    se = edges(pwl(FIXTURE, "vse"))
    assert se[1][1] < offset.PRIOR_SAMPLE_TIME < se[2][0]
    assert se[2][1] < offset.FAST_STOP < offset.SAMPLE_TIME < offset.TRAN_STOP


def test_fixture_forces_no_state():
    lines = [line.strip().lower() for line in FIXTURE.read_text().splitlines()]
    assert not any(line.startswith((".ic", ".nodeset")) for line in lines)
