import math
from dataclasses import dataclass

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


# CARRIED PARTS
# A part of one sub-unit's trip that the shared nodes do not weigh as the rest of
# it, such as the sub-unit's latch NMOS. mv is the sub-unit's trip less its trip
# with the part's mismatch removed, and plus and minus are the shifts of SA1+SA2
# and SA1-SA2 per mV of shift in the sub-unit alone.

SUB_UNITS = ("sa1", "sa2")
LEAST_STEP_SHIFT_MV = 1.0  # a smaller shift of the sub-unit alone gives no usable weight
LEAST_IMBALANCE_MV = 5.0  # a smaller imposed imbalance gives no usable slope


@dataclass(frozen=True)
class Part:
    sub_unit: str
    mv: float
    plus: float
    minus: float


# A term is predicted from its devices' deviations and the shifts of one step on
# them. mv is its part of the sub-unit's own trip, which is zero for devices that
# act in a combined configuration only (the crossed switches), and plus_mv and
# minus_mv are its shifts of SA1+SA2 and SA1-SA2.
@dataclass(frozen=True)
class Term:
    sub_unit: str
    mv: float
    plus_mv: float
    minus_mv: float


def nonzero_step(name, value):
    step = offset_value(name, value)
    if step == 0:
        raise ModelError(f"the {name} is zero")
    return step


def usable_imbalance(name, value):
    imbalance = offset_value(name, value)
    if abs(imbalance) < LEAST_IMBALANCE_MV:
        raise ModelError(f"the {name} of {imbalance:.3f} mV is less than {LEAST_IMBALANCE_MV:g} mV")
    return imbalance


def part_weights(alone_mv, plus_mv, minus_mv):
    """Weights of a part in SA1+SA2 and SA1-SA2 from the trip shifts of one step on its devices."""
    alone = offset_value("step shift of the sub-unit alone", alone_mv)
    plus = offset_value("step shift of plus", plus_mv)
    minus = offset_value("step shift of minus", minus_mv)
    if abs(alone) < LEAST_STEP_SHIFT_MV:
        raise ModelError(f"the step moved the sub-unit alone by {alone:.3f} mV, less than {LEAST_STEP_SHIFT_MV:g} mV")
    return plus / alone, minus / alone


def step_term(sub_unit, shifts_mv, deviation_mv, step_mv):
    """The term of a sample whose devices deviate by deviation_mv along a step of step_mv.

    shifts_mv are the step's shifts of the sub-unit alone, SA1+SA2 and SA1-SA2."""
    if shifts_mv is None or len(shifts_mv) != 3:
        raise ModelError(f"{sub_unit} term needs three step shifts, got {shifts_mv!r}")
    alone, plus, minus = (offset_value(f"{sub_unit} term's {name} shift", value)
                          for name, value in zip(("alone", "plus", "minus"), shifts_mv))
    deviation = offset_value(f"{sub_unit} term's deviation", deviation_mv)
    step = nonzero_step(f"{sub_unit} term's step", step_mv)
    scale = deviation / step
    return Term(sub_unit, alone * scale, plus * scale, minus * scale)


def imbalance_term(sub_unit, balanced_mv, imposed_mv, imposed_imbalance_mv, imbalance_mv, deviation_mv, step_mv):
    """A term in SA1-SA2 alone whose shift over a step moves with the sub-units' imbalance.

    balanced_mv and imposed_mv are the step's shifts of SA1-SA2 without imbalance and
    at imposed_imbalance_mv, and the sample's own shift is taken on the line through
    them at its own imbalance, either sign alike."""
    balanced = offset_value("balanced shift", balanced_mv)
    imposed = offset_value("imposed shift", imposed_mv)
    reference = usable_imbalance("imposed imbalance", imposed_imbalance_mv)
    imbalance = offset_value("imbalance", imbalance_mv)
    shift = balanced + (imposed - balanced) * abs(imbalance) / abs(reference)
    return step_term(sub_unit, (0.0, 0.0, shift), deviation_mv, step_mv)


def checked_part(part):
    if part is None:
        raise ModelError("a carried part is missing")
    if part.sub_unit not in SUB_UNITS:
        raise ModelError(f"a carried part belongs to {part.sub_unit!r}, not to a sub-unit")
    mv = offset_value(f"{part.sub_unit} part", part.mv)
    if isinstance(part, Term):
        return (part.sub_unit, mv,
                offset_value(f"{part.sub_unit} term's plus shift", part.plus_mv),
                offset_value(f"{part.sub_unit} term's minus shift", part.minus_mv))
    return (
        part.sub_unit,
        mv,
        offset_value(f"{part.sub_unit} part's plus weight", part.plus) * mv,
        offset_value(f"{part.sub_unit} part's minus weight", part.minus) * mv,
    )


# SHARE SHIFT
# A sub-unit's tail and the common mode of its latch NMOS set how strongly it drives
# the shared nodes, so their mismatch moves the shares without moving either
# sub-unit's own trip. It shows only where the sub-units' offsets differ. The terms
# follow the rests' share, and the parts follow shares of their own, which move
# more steeply with the tails and bend with their difference.

def share_slope(plus_shift_mv, imbalance_mv, difference_mv):
    """SA1's share shift per mV of difference, from one step at an imposed imbalance."""
    plus_shift = offset_value("plus shift over the step", plus_shift_mv)
    imbalance = usable_imbalance("imposed imbalance", imbalance_mv)
    difference = nonzero_step("step difference", difference_mv)
    return plus_shift / (imbalance * difference)


def part_share_curve(rise_mv, fall_mv, contribution_mv, share, difference_mv):
    """Slope and curvature of a sub-unit's part share shift over a difference D.

    rise_mv and fall_mv are the shifts of SA1+SA2 over steps of +D and -D, taken
    where the sub-unit's part contributes contribution_mv to SA1+SA2, and share is
    that sub-unit's own share."""
    rise = offset_value("plus shift over the rising step", rise_mv)
    fall = offset_value("plus shift over the falling step", fall_mv)
    contribution = offset_value("part's contribution", contribution_mv)
    share = offset_value("share", share)
    difference = nonzero_step("step difference", difference_mv)
    if abs(contribution) < LEAST_STEP_SHIFT_MV:
        raise ModelError(f"the part contributes {contribution:.3f} mV, less than {LEAST_STEP_SHIFT_MV:g} mV")
    scale = share / contribution
    return scale * (rise - fall) / (2 * difference), scale * (rise + fall) / (2 * difference**2)


def share_shift(slopes, differences_mv):
    """The sample's share shift, each slope times the sample's own difference of the same name."""
    if set(slopes) != set(differences_mv):
        raise ModelError(f"share slopes {sorted(slopes)} and differences {sorted(differences_mv)} do not match")
    return sum(offset_value(f"{name} share slope", slopes[name]) * offset_value(f"{name} difference", differences_mv[name])
               for name in slopes)


# CONFIGURATIONS

def configurations(sa1_mv, sa2_mv, w1, w2, parts=(), share_shift=0.0, minus_weights=None, part_shifts=None, systematic=(0.0, 0.0)):
    """Offsets of the four configurations from the sub-units' own trips.

    In SA1+SA2 both sub-units integrate the same input onto the shared nodes, so
    what is left of each sub-unit's trip once its parts are taken out counts by its
    share, w1 or w2. SA1-SA2 crosses SA2's inputs and outputs together, so the signal
    still adds and SA2's offset changes sign, and minus_weights gives the two rests'
    weights there when they are not (w1, -w2). Parts and terms leave their
    sub-unit's rest and enter with their own weights or shifts.

    systematic holds SA1+SA2's and SA1-SA2's own offsets without mismatch (see
    systematic_offsets), which add as they are.

    share_shift moves share from SA2 to SA1, and every term follows it. The parts
    follow part_shifts, SA1's and SA2's own share shifts, which are (share_shift,
    -share_shift) when not given."""
    sa1 = offset_value("sa1", sa1_mv)
    sa2 = offset_value("sa2", sa2_mv)
    w1 = offset_value("w1", w1)
    w2 = offset_value("w2", w2)
    shift = offset_value("share shift", share_shift)
    if w1 <= 0 or w2 <= 0:
        raise ModelError(f"weights must be positive: {w1}, {w2}")
    if minus_weights is None:
        minus_weights = (w1, -w2)
    if len(minus_weights) != 2:
        raise ModelError(f"two minus weights expected, got {minus_weights!r}")
    m1 = offset_value("minus weight of sa1", minus_weights[0])
    m2 = offset_value("minus weight of sa2", minus_weights[1])
    if m1 <= 0 or m2 >= 0:
        raise ModelError(f"minus weights must be positive for sa1 and negative for sa2: {m1}, {m2}")
    if not -w1 < shift < w2:
        raise ModelError(f"a share shift of {shift} leaves a weight at or below zero")
    if systematic is None or len(systematic) != 2:
        raise ModelError(f"two systematic offsets expected, got {systematic!r}")
    systematic_plus = offset_value("SA1+SA2's systematic", systematic[0])
    systematic_minus = offset_value("SA1-SA2's systematic", systematic[1])
    scale = {"sa1": (w1 + shift) / w1, "sa2": (w2 - shift) / w2}
    if part_shifts is None:
        part_shifts = (shift, -shift)
    if len(part_shifts) != 2:
        raise ModelError(f"two part share shifts expected, got {part_shifts!r}")
    part_scale = {}
    for unit, own_share, value in zip(SUB_UNITS, (w1, w2), part_shifts):
        part_shift = offset_value(f"{unit} part share shift", value)
        if own_share + part_shift <= 0:
            raise ModelError(f"a part share shift of {part_shift} leaves {unit}'s share at or below zero")
        part_scale[unit] = (own_share + part_shift) / own_share

    rest = {"sa1": sa1, "sa2": sa2}
    carried = {"sa1": [0.0, 0.0], "sa2": [0.0, 0.0]}
    for part in parts:
        sub_unit, mv, plus, minus = checked_part(part)
        factor = scale[sub_unit] if isinstance(part, Term) else part_scale[sub_unit]
        rest[sub_unit] -= mv
        carried[sub_unit][0] += factor * plus
        carried[sub_unit][1] += factor * minus

    share = {"sa1": (w1, m1), "sa2": (w2, m2)}
    totals = [sum(scale[unit] * share[unit][index] * rest[unit] + carried[unit][index] for unit in SUB_UNITS)
              for index in (0, 1)]
    return {"plus": totals[0] + systematic_plus, "minus": totals[1] + systematic_minus, "sa1": sa1, "sa2": sa2}


# SYSTEMATIC OFFSETS
# Without mismatch SA1+SA2 and SA1-SA2 still trip off their sub-units' weighted
# trips, by what the shared nodes, the switches and their drawn wiring add and
# neither sub-unit has alone. The trips of all four configurations on the deck
# without mismatch give it once a corner, and it enters every sample as a constant.

def systematic_offsets(trips_mv, w1, w2, minus_weights=None):
    """SA1+SA2's and SA1-SA2's trips without mismatch less what their sub-units' trips give."""
    weighted = configurations(trips_mv.get("sa1"), trips_mv.get("sa2"), w1, w2, minus_weights=minus_weights)
    plus = offset_value("plus without mismatch", trips_mv.get("plus"))
    minus = offset_value("minus without mismatch", trips_mv.get("minus"))
    return plus - weighted["plus"], minus - weighted["minus"]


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


def model_error_mv(trips_mv, w1, w2, parts=(), share_shift=0.0, minus_weights=None, part_shifts=None, systematic=(0.0, 0.0)):
    """Larger miss of the model's SA1+SA2 and SA1-SA2 against their own trips."""
    model = configurations(trips_mv.get("sa1"), trips_mv.get("sa2"), w1, w2, parts, share_shift, minus_weights, part_shifts, systematic)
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
