import math

import pytest

from model.readpath import (
    FAIL_SIGMAS,
    NAMES,
    ModelError,
    configurations,
    dv_fail_mv,
    input_noise_mv,
    integration_time,
    model_error_mv,
    noise_bandwidth,
    pick,
    sweep_in_range,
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
