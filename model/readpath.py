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


# WEIGHTS
# Both sub-units integrate the same input onto the shared nodes, so each one's offset
# counts by its share of the input transconductance at the bias point.

def weights(gm1, gm2):
    gm1 = offset_value("gm1", gm1)
    gm2 = offset_value("gm2", gm2)
    if gm1 <= 0 or gm2 <= 0:
        raise ModelError(f"transconductances must be positive: {gm1}, {gm2}")
    return gm1 / (gm1 + gm2), gm2 / (gm1 + gm2)


def model_error_mv(trips_mv, w1, w2):
    """Larger miss of the model's SA1+SA2 and SA1-SA2 against their own trips."""
    model = configurations(trips_mv.get("sa1"), trips_mv.get("sa2"), w1, w2)
    plus = offset_value("plus", trips_mv.get("plus"))
    minus = offset_value("minus", trips_mv.get("minus"))
    return max(abs(model["plus"] - plus), abs(model["minus"] - minus))


# INPUT NOISE
# An estimate only: ngspice has no periodic noise analysis and its devices are silent
# in a transient, so the .noise spectrum at the bias point stands in for the decision.
# The outputs integrate the noise current until their common mode has fallen by a PMOS
# threshold and the latch takes over, and an integration over T passes noise up to
# 1/(2T).

FAIL_SIGMAS = 6.0  # one-sided, 1e-9 read failures
NOISE_FLOOR_HZ = 1e3  # lowest frequency of the .noise sweep


def integration_time(capacitance, threshold, current):
    capacitance = offset_value("capacitance", capacitance)
    threshold = offset_value("threshold", threshold)
    current = offset_value("current", current)
    if capacitance <= 0 or threshold <= 0 or current <= 0:
        raise ModelError(f"integration needs positive C, Vt and I: {capacitance}, {threshold}, {current}")
    return capacitance * threshold / current


def noise_bandwidth(time):
    return 1 / (2 * time)


def input_noise_mv(frequencies, spectrum, stop):
    """Input-referred sigma from a density in V/sqrt(Hz), integrated from the sweep's start to stop."""
    if len(frequencies) != len(spectrum) or len(frequencies) < 2:
        raise ModelError("noise spectrum is missing or does not match its frequencies")
    points = [(offset_value("frequency", f), offset_value("noise density", s)) for f, s in zip(frequencies, spectrum)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ModelError("noise frequencies are not increasing")
    if not points[0][0] < stop <= points[-1][0]:
        raise ModelError(f"noise bandwidth {stop:.3g} Hz is outside the sweep")

    # trapezoids on the density squared, the last one cut at stop
    variance = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if f1 >= stop:
            break
        if f2 > stop:
            s2 = s1 + (s2 - s1) * (stop - f1) / (f2 - f1)
            f2 = stop
        variance += (s1 * s1 + s2 * s2) / 2 * (f2 - f1)
    return math.sqrt(variance) * 1e3


def dv_fail_mv(best_mv, noise_mv):
    best_mv = offset_value("best", best_mv)
    noise_mv = offset_value("noise", noise_mv)
    if noise_mv < 0:
        raise ModelError(f"noise sigma is negative: {noise_mv}")
    return abs(best_mv) + FAIL_SIGMAS * noise_mv
