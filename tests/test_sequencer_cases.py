import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import sequencer_cases  # noqa: E402
from model.readpath import sweep_trip, sweep_zeros  # noqa: E402

EXPANDED = [sequencer_cases.expand(case) for case in sequencer_cases.CASES]


def half_mv(trip_uv):
    return sweep_trip(sequencer_cases.bench_zeros(trip_uv))


# GENERATED FILE

def test_committed_cases_are_current():
    committed = sequencer_cases.OUTPUT.read_text().splitlines()
    assert committed == sequencer_cases.lines(sequencer_cases.CASES)


def test_bench_comparator_matches_model():
    for trip_mv in (-64.3, -2.6, -0.3, 0.0, 0.3, 2.6, 64.3):
        assert sequencer_cases.bench_zeros(sequencer_cases.microvolts(trip_mv)) == sweep_zeros(trip_mv)


def test_trip_rounded_onto_a_code_is_refused():
    with pytest.raises(sequencer_cases.CaseError, match="sits on a code"):
        sequencer_cases.expand(("near_zero", -0.0004, 50.0, 0.5, 0.5, "sa1", 0.0))


# CHATTER

def test_chatter_counts_span_the_random_codes():
    # codes 0, 1 and 2 lie within 1.5 mV of 1.4 mV
    assert list(sequencer_cases.chatter_counts(1400, 1500)) == [64, 65, 66, 67]


def test_chatter_that_moves_the_pick_is_refused():
    with pytest.raises(sequencer_cases.CaseError, match="changes the pick"):
        sequencer_cases.expand(("wide", 5.0, 2.2, 0.5, 0.5, "sa2", 1.5))


# COVERAGE

def test_a_tie_of_opposite_signs_goes_to_the_earlier_configuration():
    ties = 0
    for case in EXPANDED:
        trips = [half_mv(trip) for trip in case["trips_uv"]]
        winner = trips[case["code"]]
        tied = [code for code, trip in enumerate(trips) if trip == -winner]
        if not case["failed"] and tied:
            ties += 1
            assert all(code > case["code"] for code in tied)
    assert ties >= 3


@pytest.mark.parametrize("trip_uv", [300, -300, 2600, -2600, 64300, -64300])
def test_rule_trips_are_present(trip_uv):
    assert any(trip_uv in case["trips_uv"] for case in EXPANDED)


def test_every_configuration_out_of_range_fails_to_plus():
    failed = [case for case in EXPANDED if case["failed"]]
    assert failed and all(case["code"] == 0 for case in failed)


def test_later_configurations_win_in_both_sign_orders():
    signs = set()
    for case in EXPANDED:
        if case["failed"] or case["code"] == 0:
            continue
        trips = [half_mv(trip) for trip in case["trips_uv"]]
        winner = trips[case["code"]]
        earlier = min(trips[:case["code"]], key=abs)
        signs.add((winner > 0) == (earlier > 0))
    assert signs == {True, False}
