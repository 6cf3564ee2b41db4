import math

import pytest

from model.readpath import (
    FAIL_SIGMAS,
    LEAST_IMBALANCE_MV,
    LEAST_STEP_SHIFT_MV,
    NAMES,
    ModelError,
    Part,
    Term,
    configurations,
    dv_fail_mv,
    imbalance_term,
    input_noise_mv,
    integration_time,
    model_error_mv,
    noise_bandwidth,
    part_share_curve,
    part_weights,
    pick,
    share_shift,
    share_slope,
    step_term,
    sweep_in_range,
    systematic_offsets,
    sweep_zeros,
    weights,
)

HALF = (0.5, 0.5)


def model_pick(sa1_mv, sa2_mv, w1=0.5, w2=0.5):
    trips = configurations(sa1_mv, sa2_mv, w1, w2)
    return pick([trips[name] for name in NAMES])


# BEST CONFIGURATION

def test_obvious_best():
    trips = configurations(10.0, 9.0, *HALF)
    assert trips["minus"] == pytest.approx(0.5)
    assert model_pick(10.0, 9.0) == (1, False)


@pytest.mark.parametrize("sa1_mv, sa2_mv, plus_mv", [(10.0, -9.0, 0.5), (-9.0, 10.0, 0.5)])
def test_opposite_signs_pick_plus(sa1_mv, sa2_mv, plus_mv):
    assert configurations(sa1_mv, sa2_mv, *HALF)["plus"] == pytest.approx(plus_mv)
    assert model_pick(sa1_mv, sa2_mv) == (0, False)


@pytest.mark.parametrize("sa1_mv, sa2_mv, minus_mv", [(10.0, 9.0, 0.5), (9.0, 10.0, -0.5), (-10.0, -9.0, -0.5)])
def test_equal_signs_pick_minus(sa1_mv, sa2_mv, minus_mv):
    assert configurations(sa1_mv, sa2_mv, *HALF)["minus"] == pytest.approx(minus_mv)
    assert model_pick(sa1_mv, sa2_mv) == (1, False)


@pytest.mark.parametrize("sa1_mv, sa2_mv", [(20.0, -20.0), (-20.0, 20.0)])
def test_equal_magnitude_and_opposite_sign(sa1_mv, sa2_mv):
    trips = configurations(sa1_mv, sa2_mv, *HALF)
    assert trips["plus"] == pytest.approx(0.0)
    assert abs(trips["minus"]) == pytest.approx(20.0)
    assert model_pick(sa1_mv, sa2_mv) == (0, False)


@pytest.mark.parametrize("first, second, code", [(2.6, -2.6, 0), (-2.6, 2.6, 0)])
def test_tie_goes_to_the_lower_code(first, second, code):
    assert pick([first, second, 40.0, -40.0]) == (code, False)
    assert pick([40.0, -40.0, first, second]) == (2, False)


def test_single_sub_unit_wins_when_the_other_is_far_off():
    assert model_pick(0.3, 100.0) == (2, False)
    assert model_pick(100.0, -0.3) == (3, False)


# MISSING OR GARBLED OFFSETS

@pytest.mark.parametrize("sa1_mv, sa2_mv", [(None, 3.0), (3.0, None), ("3.0 mV", 1.0), (2.0, "nan"), (math.inf, 1.0)])
def test_bad_sub_unit_offset_raises(sa1_mv, sa2_mv):
    with pytest.raises(ModelError):
        configurations(sa1_mv, sa2_mv, *HALF)


def test_model_error_needs_every_trip():
    with pytest.raises(ModelError):
        model_error_mv({"plus": 1.0, "minus": 1.0, "sa1": 2.0}, *HALF)
    with pytest.raises(ModelError):
        model_error_mv({"plus": "x", "minus": 1.0, "sa1": 2.0, "sa2": 0.0}, *HALF)


# SEQUENCER WINDOW

@pytest.mark.parametrize("trip_mv, in_range", [(-64.3, False), (-63.7, True), (63.9, True), (64.3, False)])
def test_window_edges(trip_mv, in_range):
    assert sweep_in_range(sweep_zeros(trip_mv)) is in_range


def test_everything_outside_the_window_keeps_plus():
    assert model_pick(300.0, 100.0) == (0, True)


def test_single_sub_unit_at_the_window_edge():
    assert model_pick(-64.3, 1000.0) == (0, True)
    assert model_pick(-63.7, 1000.0) == (2, False)
    assert model_pick(1000.0, 64.3) == (0, True)
    assert model_pick(1000.0, 63.9) == (3, False)


# WEIGHTS

def test_weights_are_transconductance_shares():
    assert weights(300e-6, 100e-6) == pytest.approx((0.75, 0.25))
    assert weights(100e-6, 300e-6) == pytest.approx((0.25, 0.75))


@pytest.mark.parametrize("gm1, gm2", [(0.0, 1e-4), (1e-4, -1e-4), (None, 1e-4)])
def test_bad_transconductance_raises(gm1, gm2):
    with pytest.raises(ModelError):
        weights(gm1, gm2)


def test_configurations_with_unequal_weights():
    # a factor of 2, a swapped sign or swapped sub-units gives 10, 14, -7, 1 or -1
    trips = configurations(8.0, -4.0, 0.75, 0.25)
    assert trips["plus"] == pytest.approx(5.0)
    assert trips["minus"] == pytest.approx(7.0)


def test_model_error_is_the_larger_miss():
    trips = {"plus": 5.5, "minus": 6.2, "sa1": 8.0, "sa2": -4.0}
    assert model_error_mv(trips, 0.75, 0.25) == pytest.approx(0.8)


# CARRIED PARTS

LATCH1 = Part("sa1", 8.0, 0.4, 0.42)
LATCH2 = Part("sa2", -4.0, 0.38, -0.36)
SWITCH2 = Part("sa2", 2.0, 0.05, 0.0)


def test_carried_parts_by_hand():
    # Rests of 2 and -2. Parts left in their rests give 3.68 and 12.8, carried terms
    # counted twice 3.36 and 11.6, and SA2's rest added in SA1-SA2 a minus of 4.8.
    trips = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, LATCH2])
    assert trips["plus"] == pytest.approx(1.68)
    assert trips["minus"] == pytest.approx(6.8)
    assert trips["sa1"] == 10.0
    assert trips["sa2"] == -6.0


def test_carried_parts_with_unequal_shares():
    # rest 2 and -2 at 0.75 and 0.25
    trips = configurations(10.0, -6.0, 0.75, 0.25, [LATCH1, LATCH2])
    assert trips["plus"] == pytest.approx(1.5 - 0.5 + 3.2 - 1.52)
    assert trips["minus"] == pytest.approx(1.5 + 0.5 + 3.36 + 1.44)


@pytest.mark.parametrize("parts", [[LATCH1, LATCH2, SWITCH2], [SWITCH2, LATCH2, LATCH1], [LATCH2, SWITCH2, LATCH1]])
def test_unequal_parts_in_any_order(parts):
    # SA2's rest is -6 + 4 - 2 = -4
    trips = configurations(10.0, -6.0, 0.5, 0.5, parts)
    assert trips["plus"] == pytest.approx(1.0 - 2.0 + 3.2 - 1.52 + 0.1)
    assert trips["minus"] == pytest.approx(1.0 + 2.0 + 3.36 + 1.44)


def test_part_of_opposite_sign_to_its_sub_unit():
    # a latch part of -5 mV in a 3 mV trip leaves a rest of 8
    trips = configurations(3.0, 1.0, 0.5, 0.5, [Part("sa1", -5.0, 0.44, 0.44)])
    assert trips["plus"] == pytest.approx(4.0 + 0.5 - 2.2)
    assert trips["minus"] == pytest.approx(4.0 - 0.5 - 2.2)


def test_parts_at_the_shares_change_nothing():
    plain = configurations(7.0, -3.0, 0.6, 0.4)
    carried = configurations(7.0, -3.0, 0.6, 0.4, [Part("sa1", 5.0, 0.6, 0.6), Part("sa2", -2.0, 0.4, -0.4)])
    assert carried == pytest.approx(plain)


@pytest.mark.parametrize("parts", [
    [None],
    [LATCH1, None],
    [Part("sa1", None, 0.4, 0.4)],
    [Part("sa2", 1.0, "x", 0.4)],
    [Part("sa2", 1.0, 0.4, math.nan)],
    [Part("sa3", 1.0, 0.4, 0.4)],
])
def test_missing_or_garbled_part_raises(parts):
    with pytest.raises(ModelError):
        configurations(10.0, -6.0, 0.5, 0.5, parts)


def test_model_error_with_parts():
    trips = {"plus": 1.98, "minus": 6.4, "sa1": 10.0, "sa2": -6.0}
    assert model_error_mv(trips, 0.5, 0.5, [LATCH1, LATCH2]) == pytest.approx(0.4)
    with pytest.raises(ModelError):
        model_error_mv(trips, 0.5, 0.5, [LATCH1, None])


def test_part_weights_by_hand():
    assert part_weights(12.0, 5.28, 5.34) == pytest.approx((0.44, 0.445))
    assert part_weights(-12.0, -5.28, -5.34) == pytest.approx((0.44, 0.445))
    assert part_weights(14.0, 5.32, -5.46) == pytest.approx((0.38, -0.39))


@pytest.mark.parametrize("alone, plus, minus", [
    (LEAST_STEP_SHIFT_MV / 2, 0.2, 0.2),
    (0.0, 0.0, 0.0),
    (None, 5.0, 5.0),
    (12.0, None, 5.0),
    (12.0, 5.0, "nan"),
])
def test_bad_step_shifts_raise(alone, plus, minus):
    with pytest.raises(ModelError):
        part_weights(alone, plus, minus)


# SHARE SHIFT

@pytest.mark.parametrize("shift, plus, minus", [
    # shares 0.6 and 0.4, parts scaled by 1.2 and 0.8
    (0.1, 1.2 - 0.8 + 0.4 * 1.2 * 8.0 - 0.38 * 0.8 * 4.0, 1.2 + 0.8 + 0.42 * 1.2 * 8.0 + 0.36 * 0.8 * 4.0),
    # the opposite shift, shares 0.4 and 0.6
    (-0.1, 0.8 - 1.2 + 0.4 * 0.8 * 8.0 - 0.38 * 1.2 * 4.0, 0.8 + 1.2 + 0.42 * 0.8 * 8.0 + 0.36 * 1.2 * 4.0),
])
def test_share_shift_by_hand(shift, plus, minus):
    trips = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, LATCH2], shift)
    assert trips["plus"] == pytest.approx(plus)
    assert trips["minus"] == pytest.approx(minus)
    assert trips["plus"] == pytest.approx(3.024 if shift > 0 else 0.336)


def test_share_shift_without_parts_moves_the_shares():
    trips = configurations(8.0, -4.0, 0.5, 0.5, share_shift=0.25)
    assert trips["plus"] == pytest.approx(0.75 * 8.0 - 0.25 * 4.0)
    assert trips["minus"] == pytest.approx(0.75 * 8.0 + 0.25 * 4.0)


def test_zero_share_shift_changes_nothing():
    parts = [LATCH1, LATCH2, SWITCH2]
    assert configurations(10.0, -6.0, 0.6, 0.4, parts, 0.0) == configurations(10.0, -6.0, 0.6, 0.4, parts)


@pytest.mark.parametrize("shift", [0.5, -0.5, 0.7, None, "x", math.inf])
def test_bad_share_shift_raises(shift):
    with pytest.raises(ModelError):
        configurations(10.0, -6.0, 0.5, 0.5, [LATCH1], shift)


def test_model_error_with_a_share_shift():
    trips = {"plus": 3.0, "minus": 7.5, "sa1": 10.0, "sa2": -6.0}
    assert model_error_mv(trips, 0.5, 0.5, [LATCH1, LATCH2], 0.1) == pytest.approx(abs(7.184 - 7.5))


def test_share_slope_by_hand():
    # 1.9 mV lower in SA1+SA2 at 40 mV of imbalance over a 50 mV tail step
    assert share_slope(-1.9, 40.0, 50.0) == pytest.approx(-0.00095)
    assert share_slope(1.9, -40.0, 50.0) == pytest.approx(-0.00095)
    assert share_slope(-1.9, 40.0, -50.0) == pytest.approx(0.00095)


@pytest.mark.parametrize("plus, imbalance, difference", [
    (-1.9, LEAST_IMBALANCE_MV / 2, 50.0),
    (-1.9, 40.0, 0.0),
    (None, 40.0, 50.0),
    (-1.9, "40 mV", 50.0),
])
def test_bad_share_step_raises(plus, imbalance, difference):
    with pytest.raises(ModelError):
        share_slope(plus, imbalance, difference)


# TERMS

TERM1 = Term("sa1", 2.0, 0.6, 0.7)
TERM2 = Term("sa2", -1.0, -0.3, 0.4)


def test_terms_by_hand():
    # Rests of 8 and -5. Terms left in their rests give 2.3 and 9.1, terms dropped
    # 1.5 and 6.5, and SA2's minus term with its sign turned 6.8.
    trips = configurations(10.0, -6.0, 0.5, 0.5, [TERM1, TERM2])
    assert trips["plus"] == pytest.approx(1.8)
    assert trips["minus"] == pytest.approx(7.6)


@pytest.mark.parametrize("parts", [[TERM1, TERM2, LATCH1], [LATCH1, TERM2, TERM1]])
def test_unequal_terms_and_parts_in_either_order(parts):
    # rests 10 - 2 - 8 = 0 and -6 + 1 = -5
    trips = configurations(10.0, -6.0, 0.5, 0.5, parts)
    assert trips["plus"] == pytest.approx(0.6 + 3.2 - 2.5 - 0.3)
    assert trips["minus"] == pytest.approx(0.7 + 3.36 + 2.5 + 0.4)


def test_term_of_opposite_sign_to_its_sub_unit():
    # a term of -5 mV in a 3 mV trip leaves a rest of 8
    trips = configurations(3.0, 1.0, 0.5, 0.5, [Term("sa1", -5.0, -2.2, -2.4)])
    assert trips["plus"] == pytest.approx(4.0 - 2.2 + 0.5)
    assert trips["minus"] == pytest.approx(4.0 - 2.4 - 0.5)


def test_term_in_a_combined_configuration_only():
    plain = configurations(10.0, -6.0, 0.5, 0.5)
    trips = configurations(10.0, -6.0, 0.5, 0.5, [Term("sa2", 0.0, 0.0, 0.9)])
    assert trips["plus"] == pytest.approx(plain["plus"])
    assert trips["minus"] == pytest.approx(plain["minus"] + 0.9)


@pytest.mark.parametrize("parts", [
    [TERM1, None],
    [Term("sa1", None, 0.6, 0.7)],
    [Term("sa2", 1.0, "x", 0.4)],
    [Term("sa2", 1.0, 0.4, math.inf)],
    [Term("sa3", 1.0, 0.4, 0.4)],
])
def test_missing_or_garbled_term_raises(parts):
    with pytest.raises(ModelError):
        configurations(10.0, -6.0, 0.5, 0.5, parts)


def test_step_term_by_hand():
    # a quarter of the step, and the opposite deviation turns every sign
    assert step_term("sa2", (-4.5, -1.06, 0.0), 15.0, 60.0) == Term("sa2", -1.125, -0.265, 0.0)
    assert step_term("sa2", (-4.5, -1.06, 0.0), -15.0, 60.0) == Term("sa2", 1.125, 0.265, 0.0)
    assert step_term("sa1", (-3.75, -2.8, -2.8), 30.0, 45.0) == Term("sa1", pytest.approx(-2.5), pytest.approx(-28 / 15), pytest.approx(-28 / 15))


@pytest.mark.parametrize("shifts, deviation, step", [
    ((-4.5, -1.06, 0.0), 15.0, 0.0),
    ((-4.5, -1.06), 15.0, 60.0),
    (None, 15.0, 60.0),
    ((-4.5, None, 0.0), 15.0, 60.0),
    ((-4.5, -1.06, 0.0), "nan", 60.0),
])
def test_bad_step_term_raises(shifts, deviation, step):
    with pytest.raises(ModelError):
        step_term("sa2", shifts, deviation, step)


def test_imbalance_term_by_hand():
    # -0.25 mV without imbalance and +0.5 mV at 20 mV, over a 100 mV step, for a
    # sample 50 mV along the step at 10 mV of imbalance: halfway, 0.125 mV, half of it
    assert imbalance_term("sa2", -0.25, 0.5, 20.0, 10.0, 50.0, 100.0) == Term("sa2", 0.0, 0.0, pytest.approx(0.0625))
    # either sign of imbalance alike, and twice the imposed imbalance goes on along the line
    assert imbalance_term("sa2", -0.25, 0.5, 20.0, -10.0, 50.0, 100.0).minus_mv == pytest.approx(0.0625)
    assert imbalance_term("sa2", -0.25, 0.5, -20.0, 40.0, 50.0, 100.0).minus_mv == pytest.approx(0.625)
    assert imbalance_term("sa2", -0.25, 0.5, 20.0, 0.0, -50.0, 100.0).minus_mv == pytest.approx(0.125)


@pytest.mark.parametrize("imposed_imbalance, imbalance, step", [
    (LEAST_IMBALANCE_MV / 2, 10.0, 100.0),
    (20.0, 10.0, 0.0),
    (20.0, None, 100.0),
    ("20 mV", 10.0, 100.0),
])
def test_bad_imbalance_term_raises(imposed_imbalance, imbalance, step):
    with pytest.raises(ModelError):
        imbalance_term("sa2", -0.25, 0.5, imposed_imbalance, imbalance, 50.0, step)


# REST WEIGHTS IN SA1-SA2

def test_minus_weights_by_hand():
    # the default weights (0.47, -0.53) give 5.88, and the two weights swapped 5.6
    trips = configurations(8.0, -4.0, 0.47, 0.53, minus_weights=(0.5, -0.45))
    assert trips["plus"] == pytest.approx(1.64)
    assert trips["minus"] == pytest.approx(5.8)
    assert configurations(8.0, -4.0, 0.47, 0.53)["minus"] == pytest.approx(5.88)


@pytest.mark.parametrize("minus_weights", [(-0.45, 0.5), (0.5, 0.45), (0.5,), (0.5, None), ("x", -0.5)])
def test_bad_minus_weights_raise(minus_weights):
    with pytest.raises(ModelError):
        configurations(8.0, -4.0, 0.47, 0.53, minus_weights=minus_weights)


# PART SHARES

def test_part_shifts_by_hand():
    # parts scaled by 1.2 and 0.9, the rests by neither
    trips = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, LATCH2], part_shifts=(0.1, -0.05))
    assert trips["plus"] == pytest.approx(1.0 + 1.2 * 3.2 - 1.0 - 0.9 * 1.52)
    assert trips["minus"] == pytest.approx(1.0 + 1.2 * 3.36 + 1.0 + 0.9 * 1.44)


def test_part_shifts_default_to_the_share_shift():
    parts = [LATCH1, LATCH2]
    assert configurations(10.0, -6.0, 0.5, 0.5, parts, 0.1) == configurations(10.0, -6.0, 0.5, 0.5, parts, 0.1, part_shifts=(0.1, -0.1))


def test_terms_follow_the_share_shift():
    # shares 0.6 and 0.4 for the rests and the term; the term at the part shift would give 3.36
    trips = configurations(10.0, -6.0, 0.5, 0.5, [TERM1], 0.1, part_shifts=(0.3, 0.0))
    assert trips["plus"] == pytest.approx(3.12)
    assert trips["minus"] == pytest.approx(8.04)


@pytest.mark.parametrize("part_shifts", [(-0.5, 0.0), (0.0, -0.6), (0.1,), (0.1, None), ("x", 0.0)])
def test_bad_part_shifts_raise(part_shifts):
    with pytest.raises(ModelError):
        configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, LATCH2], part_shifts=part_shifts)


def test_part_share_curve_by_hand():
    # a fall of 0.8 mV over +100 and a rise of 1.4 mV over -100, for a 5 mV part at a share of 0.5
    assert part_share_curve(-0.8, 1.4, 5.0, 0.5, 100.0) == pytest.approx((-0.0011, 3e-6))
    assert part_share_curve(1.4, -0.8, 5.0, 0.5, 100.0) == pytest.approx((0.0011, 3e-6))
    assert part_share_curve(-0.8, 1.4, -5.0, 0.5, 100.0) == pytest.approx((0.0011, -3e-6))


@pytest.mark.parametrize("rise, fall, contribution, difference", [
    (-0.8, 1.4, LEAST_STEP_SHIFT_MV / 2, 100.0),
    (-0.8, 1.4, 5.0, 0.0),
    (None, 1.4, 5.0, 100.0),
    (-0.8, "1.4 mV", 5.0, 100.0),
])
def test_bad_part_share_step_raises(rise, fall, contribution, difference):
    with pytest.raises(ModelError):
        part_share_curve(rise, fall, contribution, 0.5, difference)


def test_share_shift_sums_its_groups():
    slopes = {"tail": -8.65e-4, "latch_common": -9.2e-4}
    assert share_shift(slopes, {"tail": 50.0, "latch_common": -10.0}) == pytest.approx(-0.04325 + 0.0092)
    assert share_shift(slopes, {"latch_common": -10.0, "tail": 50.0}) == pytest.approx(-0.04325 + 0.0092)
    assert share_shift(slopes, {"tail": -50.0, "latch_common": 10.0}) == pytest.approx(0.04325 - 0.0092)


@pytest.mark.parametrize("differences", [{"tail": 50.0}, {"tail": 50.0, "latch_common": None}, {"tail": 50.0, "latch": 1.0}])
def test_share_shift_needs_every_group(differences):
    with pytest.raises(ModelError):
        share_shift({"tail": -8.65e-4, "latch_common": -9.2e-4}, differences)


def test_model_error_with_every_new_input():
    trips = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, TERM2], 0.05, (0.48, -0.52), (0.1, -0.05))
    measured = {"plus": trips["plus"] + 0.3, "minus": trips["minus"] - 0.7, "sa1": 10.0, "sa2": -6.0}
    assert model_error_mv(measured, 0.5, 0.5, [LATCH1, TERM2], 0.05, (0.48, -0.52), (0.1, -0.05)) == pytest.approx(0.7)


# SYSTEMATIC OFFSETS

def test_systematic_offsets_by_hand():
    # weighted trips 0.6 * 2 + 0.4 * -1 = 0.8 and 0.6 * 2 - 0.45 * -1 = 1.65
    nominal = {"plus": 1.0, "minus": 0.9, "sa1": 2.0, "sa2": -1.0}
    assert systematic_offsets(nominal, 0.6, 0.4, (0.6, -0.45)) == pytest.approx((0.2, -0.75))


def test_systematic_offsets_with_unequal_trips_in_either_order():
    # the sub-units' trips swapped with their weights give the same plus
    one = systematic_offsets({"plus": 1.0, "minus": 0.0, "sa1": 2.0, "sa2": -1.0}, 0.6, 0.4)
    other = systematic_offsets({"plus": 1.0, "minus": 0.0, "sa1": -1.0, "sa2": 2.0}, 0.4, 0.6)
    assert one[0] == pytest.approx(0.2)
    assert other[0] == pytest.approx(0.2)
    assert one[1] == pytest.approx(-1.6)
    assert other[1] == pytest.approx(1.6)


def test_systematic_offsets_add_as_they_are():
    plain = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, TERM2], 0.05)
    trips = configurations(10.0, -6.0, 0.5, 0.5, [LATCH1, TERM2], 0.05, systematic=(0.25, -0.8))
    assert trips["plus"] == pytest.approx(plain["plus"] + 0.25)
    assert trips["minus"] == pytest.approx(plain["minus"] - 0.8)
    assert trips["sa1"] == 10.0 and trips["sa2"] == -6.0


def test_systematic_offsets_of_opposite_sign_to_the_trips():
    trips = configurations(4.0, 2.0, 0.5, 0.5, systematic=(-3.5, 1.5))
    assert trips["plus"] == pytest.approx(-0.5)
    assert trips["minus"] == pytest.approx(2.5)


def test_model_error_with_systematic_offsets():
    measured = {"plus": 2.5, "minus": 1.0, "sa1": 4.0, "sa2": 2.0}
    assert model_error_mv(measured, 0.5, 0.5) == pytest.approx(0.5)
    assert model_error_mv(measured, 0.5, 0.5, systematic=(-0.5, 0.0)) == pytest.approx(0.0)
    assert model_error_mv(measured, 0.5, 0.5, systematic=(0.0, 1.5)) == pytest.approx(1.5)


@pytest.mark.parametrize("nominal", [
    {"plus": 1.0, "sa1": 2.0, "sa2": -1.0},
    {"plus": 1.0, "minus": None, "sa1": 2.0, "sa2": -1.0},
    {"plus": "x", "minus": 0.0, "sa1": 2.0, "sa2": -1.0},
    {"plus": 1.0, "minus": 0.0, "sa1": math.nan, "sa2": -1.0},
])
def test_systematic_offsets_need_every_trip(nominal):
    with pytest.raises(ModelError):
        systematic_offsets(nominal, 0.5, 0.5)


@pytest.mark.parametrize("systematic", [None, (0.2,), (0.2, None), (0.2, "x"), (math.inf, 0.0)])
def test_missing_or_garbled_systematic_offsets_raise(systematic):
    with pytest.raises(ModelError):
        configurations(10.0, -6.0, 0.5, 0.5, systematic=systematic)


# NOISE AND FAILURE DIFFERENTIAL

def test_integration_time():
    assert integration_time(10e-15, 0.5, 100e-6) == pytest.approx(50e-12)
    assert noise_bandwidth(50e-12) == pytest.approx(10e9)


def test_flat_noise_over_its_bandwidth():
    frequencies = [10.0 ** exponent for exponent in range(3, 12)]
    spectrum = [10e-9] * len(frequencies)
    assert input_noise_mv(frequencies, spectrum, 1e10) == pytest.approx(1.0, rel=1e-6)


def test_noise_stops_between_points():
    frequencies, spectrum = [0.0, 1e9, 2e9], [20e-9, 20e-9, 20e-9]
    assert input_noise_mv(frequencies, spectrum, 0.25e9) == pytest.approx(20e-9 * math.sqrt(0.25e9) * 1e3)


@pytest.mark.parametrize("frequencies, spectrum, stop", [
    ([1e3, 1e6], [1e-8], 1e5),
    ([1e3, 1e6], [1e-8, 1e-8], 1e7),
    ([1e6, 1e3], [1e-8, 1e-8], 1e5),
    ([1e3, 1e6], [1e-8, "x"], 1e5),
])
def test_bad_noise_raises(frequencies, spectrum, stop):
    with pytest.raises(ModelError):
        input_noise_mv(frequencies, spectrum, stop)


def test_dv_fail():
    assert FAIL_SIGMAS == 6.0
    assert dv_fail_mv(-2.0, 0.5) == pytest.approx(5.0)
    assert dv_fail_mv(3.0, 1.0) == pytest.approx(9.0)
    with pytest.raises(ModelError):
        dv_fail_mv(None, 1.0)
    with pytest.raises(ModelError):
        dv_fail_mv(1.0, -0.1)
