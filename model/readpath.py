import math

# SEQUENCER SWEEP
CODES = range(-64, 65)  # tester differential, mV

# configuration code, name
NAMES = ("plus", "minus", "sa1", "sa2")


class ModelError(ValueError):
    pass


def offset_value(name, value):
    if value is None:
        raise ModelError(f"{name} offset is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} offset is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} offset is not finite: {value!r}")
    return number


# CONFIGURATIONS

def configurations(sa1_mv, sa2_mv, w1, w2):
    """Offsets of the four configurations from the sub-units' own trips.

    In SA1+SA2 both sub-units integrate the same input onto the shared nodes, so each
    sub-unit's offset counts by its share of the combined transconductance. SA1-SA2
    crosses SA2's inputs and outputs together, so the signal still adds and SA2's
    offset changes sign."""
    sa1 = offset_value("sa1", sa1_mv)
    sa2 = offset_value("sa2", sa2_mv)
    w1 = offset_value("w1", w1)
    w2 = offset_value("w2", w2)
    if w1 <= 0 or w2 <= 0:
        raise ModelError(f"weights must be positive: {w1}, {w2}")
    return {
        "plus": w1 * sa1 + w2 * sa2,
        "minus": w1 * sa1 - w2 * sa2,
        "sa1": sa1,
        "sa2": sa2,
    }


# SEQUENCER RULE
# The sequencer counts the codes that read 0. The trip in half millivolts is 2z - 129,
# the midpoint between the last 0 and the first 1, and a sweep is in range for z from
# 1 to 128.

def sweep_zeros(trip_mv):
    trip_mv = offset_value("trip", trip_mv)
    return sum(1 for code in CODES if code <= trip_mv)


def sweep_trip(zeros):
    return 2 * zeros - len(CODES)  # half mV


def sweep_in_range(zeros):
    return 1 <= zeros <= len(CODES) - 1


def pick_zeros(counts):
    """Return (code, failed) for zero counts in code order. On a tie the lower code wins,
    so SA1+SA2 comes first, and without a sweep in range SA1+SA2 is kept."""
    if len(counts) != len(NAMES):
        raise ModelError(f"{len(NAMES)} sweeps expected, got {len(counts)}")
    best_code, best_score = None, None
    for code, zeros in enumerate(counts):
        if not sweep_in_range(zeros):
            continue
        score = abs(sweep_trip(zeros))
        if best_score is None or score < best_score:
            best_code, best_score = code, score

    if best_code is None:
        return 0, True
    return best_code, False


def pick(trips_mv):
    return pick_zeros([sweep_zeros(trip_mv) for trip_mv in trips_mv])
