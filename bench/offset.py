#!/usr/bin/env python3
import argparse
import ctypes
import ctypes.util
import fcntl
import hashlib
import json
import math
import os
import re
import sys
from bisect import bisect_left
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.readpath import (  # noqa: E402
    CODES,
    NOISE_FLOOR_HZ,
    ModelError,
    Part,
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
    pick_zeros,
    share_shift,
    share_slope,
    step_term,
    sweep_in_range,
    sweep_trip,
    sweep_zeros,
    systematic_offsets,
)

FIXTURE = (ROOT / "bench" / "offset_fixture.sp",)
FIXTURE_OVERRIDE = "OFFSET_FIXTURE"  # a file that replaces it, such as the stand-in comparator in tests
MODEL_FIXTURE = ROOT / "bench" / "model_bias.sp"
MODEL_FIXTURE_OVERRIDE = "MODEL_FIXTURE"

# TRANSIENT
# Every decision is the second read of a two-cycle transient, one 4 ns cycle
# after a read of a 0 or of a 1 at 200 mV, with se low for 2.0 ns between them
# as at 250 MHz. A trip searched after a read of each kind is a periodic trip,
# and the rows take the mean of the two.
# The step is also the largest internal step. On the NMOS-reset core at tt, 40 ps
# gave four periodic trips within one bisection step of those at 20 ps, for 0.26 s
# of CPU a decision against 0.46 s.
TRAN_STEP = 40e-12
SEARCHED_SE = 4.7e-9  # 50% of the searched read's se, one cycle after the first
TRAN_STOP = SEARCHED_SE + 2.7e-9
SAMPLE_TIME = SEARCHED_SE + 2.6e-9
PRIOR_DV = 0.2  # V, the previous read's differential, beyond any sub-unit's offset
PRIOR_SAMPLE_TIME = SEARCHED_SE - 0.1e-9  # data out of the previous read

# A trip is the sense-line differential at the searched se, as the amplifier sees
# it, not the tester's. The tester and the test gate move the sense lines by
# 200 mV in the 1.45 ns that tg is high, and at ss_cold they are still up to
# 0.5 mV off the tester's level at se, with the sign of the previous read. The
# bench adds that difference, read in the two decisions that bracket the trip on
# the search's grid, to the tester's trip.
SENSE_LINES = ("sbl", "sblb")  # the fixture's nets

# The sensitivity run reads the sign of outp less outn 1.3 ns after the searched
# se in place of data out 2.6 ns after it, which ends each transient sooner. It
# uses differences of trips read alike. On the earlier cores the sign matched
# data out from 0.7 ns after se on at every corner for inputs 1/64 mV either
# side of the trip, and at sf_cold the outputs were still within 0.1 vdd
# of each other 1.3 ns after se up to 0.5 mV from a trip, where every such
# decision kept its sign and had doubled 0.4 ns later, so a decision is unsettled
# only below 0.02 vdd.
FAST_STOP = SEARCHED_SE + 1.3e-9
FAST_SETTLED = 0.02  # share of vdd between the outputs

# TRIP SEARCH
WINDOW = 0.128  # V, either side of zero
STEPS = 10  # 256 mV down to 0.25 mV

# TEST CONDITION
# The pick is made once at test, at the part's own process, and kept over supply and temperature.
TEST_VDD = 1.8
TEST_TEMP = 27

# SEARCH GUESSES
# A search from a guess starts widening its bracket at a spread about as large as
# the guess's error. Only the number of decisions depends on these, never the trip.
SUB_UNIT_SPREAD_MV = 1.0  # a sub-unit about its predicted trip
NOMINAL_SPREAD_MV = 0.25  # a trip without mismatch about zero
GUIDED_SPREAD_MV = 0.5  # a stepped trip guided by an earlier step
PREDICTED_SPREAD_MV = 0.25  # a trip about the model's prediction

# CARRIED PARTS
# The latch NMOS of each sub-unit do not enter SA1+SA2 and SA1-SA2 as the rest of
# their sub-unit's trip, so each is carried as a part of that trip with weights of
# its own. Devices are found by their nets in the amplifier, which serves the
# schematic's hierarchy and the flat extraction alike.
AMPLIFIER = "xsa"  # the fixtures' instance of sense_amp
AMPLIFIER_CELL = "sense_amp"
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
OUTPUTS = {"sa1": ("outp", "outn"), "sa2": ("outp2", "outn2")}  # a device gated by the first steps up
INPUTS = {"sa1": ("sbl", "sblb"), "sa2": ("inp2", "inn2")}
SUPPLY = "vdd"
STRAIGHT_PATHS = (("sbl", "inp2", 1), ("outp", "outp2", 1), ("sblb", "inn2", -1), ("outn", "outn2", -1))
CROSSED_PATHS = (("sbl", "inn2", 1), ("outp", "outn2", 1), ("sblb", "inp2", -1), ("outn", "outp2", -1))
TESTER_LINES = ("tbl", "tblb")
RESET_PATHS = ((OUTPUTS["sa1"][0], SUPPLY, 1), (OUTPUTS["sa1"][1], SUPPLY, -1))  # on the shared outputs
TESTER_PATHS = ((SENSE_LINES[0], TESTER_LINES[0], 1), (SENSE_LINES[1], TESTER_LINES[1], -1))
MINUS_SIGN = {"sa1": 1, "sa2": -1}  # each sub-unit's sign in SA1-SA2
DELVTO_TOLERANCE = 1e-15  # V

# The trips without mismatch, the latch and input steps and the share steps are
# found on a grid of 1/8 mV, which holds the bisection's grid. Those searches end
# where the latch is still metastable at the sample time, so their unsettled
# decisions are accepted within a band about the trip found.
FINE_STEPS = 11
SETTLE_BAND = 0.25e-3  # V

# Guesses for the first part of each kind: the shift of its sub-unit alone per mV
# of step, and the weights of that shift in SA1+SA2 and SA1-SA2 (SA2's minus weight
# turns sign).
FIRST_GUESS = {"latch": (1.3, 0.4, 0.4), "input": (0.97, 0.48, 0.48)}
SHARE_SLOPE_GUESS = -1e-3  # per mV of difference

# name, kind, sub-unit, delvto step on each device (V, its sign set by the device's side)
PARTS = (
    ("sa1_latch", "latch", "sa1", 12e-3),
    ("sa2_latch", "latch", "sa2", 12e-3),
)

# REST WEIGHTS
# What is left of a sub-unit's trip once its parts are out is mostly its input
# pair, which the shared nodes weigh by a share that the bias point does not give
# (0.47 and 0.53 at tt against 0.5 and 0.5). Each pair is stepped, and its shifts
# give the rest's weights in SA1+SA2 and SA1-SA2.
INPUT_STEP = 20e-3  # V on each input device, about 40 mV of trip

# SHARE SHIFT
# A sub-unit's tail and the common mode of its latch NMOS set how strongly it drives
# the shared nodes, so their mismatch moves the shares and leaves the sub-units' own
# trips alone. SA1's input step imposes an imbalance, and each group is then
# stepped up on SA1 and down on SA2. SA1-SA2 moved within 5% of SA1+SA2, so SA1+SA2
# alone is searched.
# name, group of each sub-unit, delvto step (V)
SHARE_STEPS = (
    ("tail", "tail", 25e-3),
    ("latch_common", "latch", 20e-3),
)

# A part's share follows the tails more steeply than the rest's and bends with
# their difference (at tt, SA1's latch part gained 35% with SA1's tail 100 mV
# stronger and lost 16% with it 100 mV weaker), so at each part's own step the
# tails are stepped both ways.
PART_TAIL_STEP = 50e-3  # V, up on one tail and down on the other

# TERMS
# Devices whose mismatch is small and close to linear are carried as terms: the
# shifts of one step on them without mismatch, times the sample's own deviation
# along that step. A switch step holds the straight and the crossed devices of one
# type in one cell, because the straight ones act in SA2 alone and SA1+SA2 only and
# the crossed ones in SA1-SA2 only. The switches' NMOS are left out. The input
# switch's are off at the precharge level of the sense lines, and the output
# switch's turn on only as the outputs fall, so their trip shifts are far from
# linear, and a term of theirs made the tt samples worse.
# group, sub-units whose own trips hold it, combined configurations it moves
TERM_GROUPS = {
    "tester_pfet": (("sa1", "sa2"), ("plus", "minus")),
    "shared_reset": (("sa1", "sa2"), ("plus", "minus")),
    "input_switch_pfet_straight": (("sa2",), ("plus",)),
    "input_switch_pfet_crossed": ((), ("minus",)),
    "output_switch_pfet_straight": (("sa2",), ("plus",)),
}

# The sense lines and the shared outputs are the same nodes in SA1+SA2 and SA1-SA2,
# so a device on them moves both alike, and SA1-SA2 takes the shift of SA1+SA2.
SAME_IN_BOTH = ("tester_pfet", "shared_reset")

# The output switch's crossed NMOS act in SA1-SA2 alone, and their shift there
# changes sign with the sub-units' imbalance (at sf_cold, -0.25 mV for 120 mV on one
# device without imbalance and +0.44 mV at 18 mV). One seed carried 3 mV of it at
# sf_cold. They are stepped without imbalance and at SA1's input step, and the
# sample takes the shift on the line through the two at its own imbalance.
CROSSED_NFET = "output_switch_nfet_crossed"
CROSSED_NFET_STEP = 100e-3  # V

# name, groups stepped together, delvto step on each device (V), guessed shift per mV
# of step of each configuration searched. Later guesses of a step are scaled by how
# far the first one missed, because each step's shifts follow one another from
# corner to corner.
TERM_STEPS = (
    ("tester_pfet", ("tester_pfet",), 45e-3, {"sa1": -0.083, "sa2": -0.067, "plus": -0.063}),
    ("shared_reset", ("shared_reset",), 60e-3, {"sa1": -0.033, "sa2": -0.021, "plus": -0.014}),
    ("input_switch_pfet", ("input_switch_pfet_straight", "input_switch_pfet_crossed"), 60e-3,
     {"sa2": -0.075, "plus": -0.018, "minus": -0.018}),
    ("output_switch_pfet", ("output_switch_pfet_straight",), 60e-3, {"sa2": -0.096, "plus": -0.001}),
)
TERM_SPREAD_MV = 0.5

# configuration name, q1, q0 (code = 2*q1 + q0)
CONFIGURATIONS = (
    ("plus", 0, 0),
    ("minus", 0, 1),
    ("sa1", 1, 0),
    ("sa2", 1, 1),
)

ENVIRONMENT = (
    "SIGNOFF_DIR",
    "SIGNOFF_HEADER",
    "SIGNOFF_NETLIST",
    "SIGNOFF_CORNER",
    "SIGNOFF_VDD",
    "SIGNOFF_TEMP",
)
SEED = "SIGNOFF_SEED"  # empty or unset without mismatch, for the systematic offset

# The kit's models need HSPICE compatibility. It is set by command before the
# deck is loaded, because ngspice applies it while parsing. The transient
# progress line is switched off because it arrives without a stream prefix.
SETUP_COMMANDS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

ERROR_PATTERN = re.compile(
    r"error|abort|interrupt|too small|cannot|can't|fail|undefined|unknown|not found",
    re.IGNORECASE,
)


class BenchError(Exception):
    pass


class NgspiceError(BenchError):
    pass


# TRIP SEARCH

def find_trip(decide, window=WINDOW, steps=STEPS, guess=None, spread=None):
    """Trip on the bisection's grid, 2*window / 2**steps wide, or the window's edge.

    With a guess the search decides there first and widens a bracket from it by
    doubling, starting at spread, before it bisects. For a monotonic decision that
    gives the bisection's own trip, and a good guess costs a few decisions."""
    if guess is None:
        return bisect_trip(decide, window, steps)

    cells = 2**steps
    width = 2 * window / cells

    def edge(index):
        return -window + index * width

    below, above = 0, cells  # last index known to read 0, first known to read 1; the window's edges are never decided here
    index = min(max(round((guess + window) / width), 1), cells - 1)
    step = max(1, round((spread or width) / width))
    if decide(edge(index)):
        above = index
        while above - step > below:
            index = above - step
            if not decide(edge(index)):
                below = index
                break
            above = index
            step *= 2
    else:
        below = index
        while below + step < above:
            index = below + step
            if decide(edge(index)):
                above = index
                break
            below = index
            step *= 2

    while above - below > 1:
        middle = (below + above) // 2
        if decide(edge(middle)):
            above = middle
        else:
            below = middle

    if below == 0 and decide(-window):
        return -window
    if above == cells and not decide(window):
        return window
    return (edge(below) + edge(above)) / 2


def bisect_trip(decide, window, steps):
    low, high = -window, window
    seen_one = seen_zero = False
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
            seen_one = True
        else:
            low = middle
            seen_zero = True

    if not seen_zero and decide(-window):
        return -window
    if not seen_one and not decide(window):
        return window
    return (low + high) / 2


def count_zeros(decide, guess=None):
    """Count the codes of the sequencer's sweep that read 0, deciding at those codes only.

    decide takes a code in mV. Without a guess this is a bisection of eight decisions at
    most. With one, a bracket is widened from the guess by doubling before the bisection,
    so a right guess costs two."""
    below, above = -1, len(CODES)  # last index known to read 0, first known to read 1
    if guess is not None:
        index = min(max(guess, 0), len(CODES) - 1)
        step = 1
        if decide(CODES[index]):
            above = index
            while above - step > below:
                index = above - step
                if not decide(CODES[index]):
                    below = index
                    break
                above = index
                step *= 2
        else:
            below = index
            while below + step < above:
                index = below + step
                if decide(CODES[index]):
                    above = index
                    break
                below = index
                step *= 2

    while above - below > 1:
        middle = (below + above) // 2
        if decide(CODES[middle]):
            above = middle
        else:
            below = middle
    return above


# OUTPUT CHECKS

def check_messages(command, messages):
    for message in messages:
        stream, _, text = message.partition(" ")
        if stream not in ("stdout", "stderr"):
            raise NgspiceError(f"garbled ngspice output after '{command}': {message!r}")
        if stream == "stdout":
            continue
        if re.match(r"\s*(warning|note)\b", text, re.IGNORECASE):
            continue
        if ERROR_PATTERN.search(text):
            raise NgspiceError(f"ngspice error after '{command}': {text.strip()}")


def sample(time, values, at, stop=TRAN_STOP):
    if not time or not values:
        raise NgspiceError("empty transient result")
    if len(time) != len(values):
        raise NgspiceError(f"time has {len(time)} points but the signal has {len(values)}")
    if not all(math.isfinite(value) for value in time) or not all(math.isfinite(value) for value in values):
        raise NgspiceError("transient result is not finite")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise NgspiceError("transient time is not increasing")
    if time[-1] < stop * (1 - 1e-6):
        raise NgspiceError(f"transient stopped at {time[-1]:.4g} s, before {stop:.4g} s")

    if not time[0] <= at <= time[-1]:
        raise NgspiceError(f"sample time {at:.4g} s is outside the transient")

    index = bisect_left(time, at)
    if index == 0:
        return values[0]
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def to_bit(voltage, vdd):
    """Read dout as the sequencer's flop does, and say whether it had settled."""
    settled = voltage > 0.9 * vdd or voltage < 0.1 * vdd
    return int(voltage > vdd / 2), settled


class Unsettled:
    """Counts decisions still between the rails at the sample time.

    A few are expected right at a trip, where the latch is metastable. More than
    that means data out never resolves, and the sample fails."""

    LIMIT = 4

    def __init__(self, limit=LIMIT):
        self.limit = limit
        self.count = 0

    def add(self, voltage, vdd, where, signal="dout"):
        self.count += 1
        print(f"offset: {signal} unsettled at {voltage:.4g} V (vdd {vdd:g} V), {where}", file=sys.stderr)
        if self.count > self.limit:
            raise NgspiceError(f"dout unsettled in {self.count} decisions")


# NGSPICE SHARED LIBRARY

class Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.POINTER(Complex)),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)


class Ngspice:
    def __init__(self, log):
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.library = ctypes.CDLL(name)
        except OSError as error:
            raise NgspiceError(f"cannot load the ngspice shared library: {error}") from error

        self.library.ngSpice_Init.restype = ctypes.c_int
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_Circ.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        self.log = log
        self.messages = []
        self.last_messages = []
        self.exit_status = None

        # Callbacks must stay referenced for as long as the library can call them.
        self.callbacks = (
            SEND_CHAR(self._receive),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._exit),
        )
        status = self.library.ngSpice_Init(*self.callbacks[:3], None, None, None, None)
        self._check("init", status)

    def _receive(self, text, ident, user):
        line = text.decode(errors="replace") if text is not None else ""
        self.messages.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, on_quit, ident, user):
        self.exit_status = status
        return 0

    def _check(self, what, status):
        messages, self.messages = self.messages, []
        self.last_messages = messages
        if status != 0 or self.exit_status is not None:
            detail = [message.partition(" ")[2] for message in messages if message.startswith("stderr")][:6]
            raise NgspiceError(f"ngspice failed on '{what}': " + " / ".join(detail or ["no message"]))
        check_messages(what, messages)

    def command(self, text):
        self.log.write(f"> {text}\n")
        self._check(text, self.library.ngSpice_Command(text.encode()))

    def load(self, deck):
        lines = [line.encode() for line in deck.read_text().splitlines()] + [None]
        self.log.write(f"> load {deck}\n")
        self._check(f"load {deck}", self.library.ngSpice_Circ((ctypes.c_char_p * len(lines))(*lines)))

    def _vector_info(self, name, kind):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        self.messages = []
        if not pointer:
            raise NgspiceError(f"vector {name} missing")
        info = pointer.contents
        if not getattr(info, kind) or info.length < 1:
            raise NgspiceError(f"vector {name} is empty or not {kind}")
        return info

    def vector(self, name):
        info = self._vector_info(name, "real")
        return info.real[: info.length]

    def complex_vector(self, name):
        info = self._vector_info(name, "complex")
        return [complex(value.real, value.imag) for value in info.complex[: info.length]]

    def plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""


# DECISION

def tester_levels(dv, vdd):
    """The tester holds one line at VDD and pulls the other down by the differential."""
    return vdd + min(dv, 0.0), vdd - max(dv, 0.0)


def set_configuration(spice, q1, q0, vdd):
    spice.command(f"alter vq0 dc = {q0 * vdd:.9g}")
    spice.command(f"alter vq0b dc = {(1 - q0) * vdd:.9g}")
    spice.command(f"alter vq1 dc = {q1 * vdd:.9g}")
    spice.command(f"alter vq1b dc = {(1 - q1) * vdd:.9g}")


def set_tester(spice, dv, vdd, sources=("vtbl", "vtblb")):
    for source, level in zip(sources, tester_levels(dv, vdd)):
        spice.command(f"alter {source} dc = {level:.9g}")


def transient(spice, stop, names, times):
    spice.command(f"tran {TRAN_STEP:g} {stop:g}")
    time = spice.vector("time")
    values = [sample(time, spice.vector(name), at, stop) for name, at in zip(names, times)]

    # Drop the plot so a failed run cannot be read back from an earlier one.
    spice.command("destroy all")
    return values


def previous_read(voltage, prior_dv, vdd, where):
    # A sub-unit with more offset than the previous differential reads it wrong,
    # and the searched read would then follow the other bit, so the sample stops.
    expected = int(prior_dv > 0)
    if to_bit(voltage, vdd) != (expected, True):
        raise BenchError(f"{where}: the previous read left dout at {voltage:.4g} V, not a settled {expected}")


def set_reads(spice, dv, prior_dv, q1, q0, vdd):
    """Set the configuration and both reads' tester levels."""
    # Sources are changed with alter rather than alterparam and reset, because a
    # reset parses the kit's models again.
    set_configuration(spice, q1, q0, vdd)
    set_tester(spice, prior_dv, vdd, ("vptbl", "vptblb"))
    set_tester(spice, dv, vdd)


def decision(spice, dv, prior_dv, q1, q0, vdd, unsettled):
    """(bit, sense-line differential at the searched se) of one decision."""
    where = f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV after {prior_dv * 1e3:+.0f} mV"
    try:
        set_reads(spice, dv, prior_dv, q1, q0, vdd)
        names = ("dout", "dout", *SENSE_LINES)
        previous, voltage, line, line_b = transient(spice, TRAN_STOP, names, (PRIOR_SAMPLE_TIME, SAMPLE_TIME, SEARCHED_SE, SEARCHED_SE))
        previous_read(previous, prior_dv, vdd, where)
        bit, settled = to_bit(voltage, vdd)
        if not settled:
            unsettled.add(voltage, vdd, where)
        return bit, line - line_b
    except NgspiceError as error:
        raise NgspiceError(f"{where}: {error}") from None


def fast_decision(spice, dv, prior_dv, q1, q0, vdd, unsettled):
    where = f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV after {prior_dv * 1e3:+.0f} mV"
    try:
        set_reads(spice, dv, prior_dv, q1, q0, vdd)
        spice.command(f"tran {TRAN_STEP:g} {FAST_STOP:g}")
        time = spice.vector("time")
        end = min(FAST_STOP, time[-1])  # the last point may fall a rounding short of the stop
        previous = sample(time, spice.vector("dout"), PRIOR_SAMPLE_TIME, FAST_STOP)
        line, line_b = (sample(time, spice.vector(name), SEARCHED_SE, FAST_STOP) for name in SENSE_LINES)
        outp, outn = (sample(time, spice.vector(name), end, FAST_STOP) for name in ("outp", "outn"))
        spice.command("destroy all")
        previous_read(previous, prior_dv, vdd, where)
        if abs(outp - outn) < FAST_SETTLED * vdd:
            unsettled.add(outp - outn, vdd, where, "outp less outn")
        return int(outp > outn), line - line_b
    except NgspiceError as error:
        raise NgspiceError(f"{where}: {error}") from None


# DECK

def read_number(settings, name):
    try:
        value = float(settings[name])
    except ValueError:
        raise BenchError(f"{name} {settings[name]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} {settings[name]} is not finite")
    return value


def read_environment(fixture=FIXTURE):
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in ENVIRONMENT}

    if not Path(settings["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {settings['SIGNOFF_DIR']} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} {settings[name]} is not a file")
    settings["vdd"] = read_number(settings, "SIGNOFF_VDD")
    if settings["vdd"] <= 0:
        raise BenchError(f"SIGNOFF_VDD {settings['vdd']} is not positive")
    settings["temp"] = read_number(settings, "SIGNOFF_TEMP")

    # signoff leaves the seed empty in a run without mismatch. Any other value must be a sample number.
    settings["seed"] = os.environ.get(SEED) or None
    if settings["seed"] is not None and not re.fullmatch(r"[0-9]+", settings["seed"]):
        raise BenchError(f"{SEED} {settings['seed']!r} is not a whole number")

    override = os.environ.get(FIXTURE_OVERRIDE)
    settings["fixture"] = [Path(path).resolve() for path in ([override] if override else fixture)]
    for path in settings["fixture"]:
        if not path.is_file():
            raise BenchError(f"fixture {path} is missing")

    settings["model_fixture"] = Path(os.environ.get(MODEL_FIXTURE_OVERRIDE) or MODEL_FIXTURE).resolve()
    if not settings["model_fixture"].is_file():
        raise BenchError(f"model fixture {settings['model_fixture']} is missing")
    return settings


def write_lines(deck, title, lines):
    text = [title, *lines, "", ".control", "set num_threads=1", ".endc", ".end"]
    deck.write_text("\n".join(text) + "\n")
    return deck


def write_deck(settings):
    includes = (
        Path(settings["SIGNOFF_HEADER"]).resolve(),
        Path(settings["SIGNOFF_NETLIST"]).resolve(),
        *settings["fixture"],
    )
    title = "offset bench corner {} vdd {} temp {} seed {}".format(
        settings["SIGNOFF_CORNER"], settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"], settings["seed"] or "none"
    )
    return write_lines(
        Path(settings["SIGNOFF_DIR"]).resolve() / "offset.sp", title, [f'.include "{path}"' for path in includes]
    )


def write_bias_deck(settings):
    # The bias point is the corner's own, so mismatch is switched off after the header.
    title = "model bias point corner {} vdd {} temp {}".format(
        settings["SIGNOFF_CORNER"], settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    )
    lines = [
        f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"',
        ".param MC_MM_SWITCH=0",
        f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"',
        f'.include "{settings["model_fixture"]}"',
    ]
    return write_lines(Path(settings["SIGNOFF_DIR"]).resolve() / "model_bias.sp", title, lines)


def write_nominal_deck(settings):
    # The sensitivity run is the corner's own, so mismatch is switched off after the header.
    title = "offset bench without mismatch corner {} vdd {} temp {}".format(
        settings["SIGNOFF_CORNER"], settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    )
    lines = [
        f'.include "{Path(settings["SIGNOFF_HEADER"]).resolve()}"',
        ".param MC_MM_SWITCH=0",
        f'.include "{Path(settings["SIGNOFF_NETLIST"]).resolve()}"',
        *(f'.include "{path}"' for path in settings["fixture"]),
    ]
    return write_lines(Path(settings["SIGNOFF_DIR"]).resolve() / "offset_nominal.sp", title, lines)


# CARRIED DEVICES

TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")
INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)""", re.IGNORECASE)


@dataclass
class Device:
    path: str  # ngspice's instance path, such as xsa.xsa1.xm4 or xsa.x44
    model: str
    drain: str
    gate: str
    source: str

    @property
    def parameter(self):
        return f"@m.{self.path}.m{self.model}[delvto]"


def deck_text(path, depth=0):
    """A deck with its includes read in, which the tests' fixtures use."""
    if depth > 4:
        raise BenchError(f"includes nest too deep at {path}")
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = Path(path).parent / included
            if not included.is_file():
                raise BenchError(f"{path} includes {included}, which is missing")
            lines.append(deck_text(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def cards(text):
    joined = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"netlist continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def positional(card):
    words = []
    for token in TOKEN.findall(card):
        if "=" in token:
            break
        words.append(token)
    return words


def read_subcircuits(texts):
    top, subcircuits, current = [], {}, None
    for card in cards("\n".join(texts)):
        words = positional(card)
        if not words:
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            if len(words) < 3:
                raise BenchError(f"cannot read instance: {card!r}")
            (subcircuits[current][1] if current else top).append(words)
    if current is not None:
        raise BenchError(f"subcircuit {current} is not closed")
    return top, subcircuits


def flatten(subcircuits, cell, nets, prefix, path):
    ports, instances = subcircuits[cell]
    if len(nets) != len(ports):
        raise BenchError(f"{path} has {len(nets)} connections, but {cell} has {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    devices = []
    for name, *nodes, child in instances:
        local = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
        if child in KIT_DEVICES:
            if len(local) != 4:
                raise BenchError(f"{path}.{name} has {len(local)} terminals, expected 4")
            devices.append(Device(f"{path}.{name}", child, *local[:3]))
        elif child in subcircuits:
            devices += flatten(subcircuits, child, local, f"{prefix}{name}.", f"{path}.{name}")
        else:
            raise BenchError(f"{path}.{name} is a {child}, which is neither a kit device nor a listed cell")
    return devices


def amplifier_devices(texts):
    """Every kit device in the amplifier, with its nets named as in sense_amp."""
    top, subcircuits = read_subcircuits(texts)
    found = [words for words in top if words[0] == AMPLIFIER]
    if len(found) != 1:
        raise BenchError(f"the fixture has {len(found)} instances named {AMPLIFIER}, expected one")
    if found[0][-1] != AMPLIFIER_CELL or AMPLIFIER_CELL not in subcircuits:
        raise BenchError(f"{AMPLIFIER} is a {found[0][-1]}, and no netlist defines {AMPLIFIER_CELL}")
    ports = subcircuits[AMPLIFIER_CELL][0]
    if len(found[0]) - 2 != len(ports):
        raise BenchError(f"{AMPLIFIER} has {len(found[0]) - 2} connections, but {AMPLIFIER_CELL} has {len(ports)} ports")
    return flatten(subcircuits, AMPLIFIER_CELL, ports, "", AMPLIFIER), set(ports)


def latch_side(device, outputs, ports):
    """+1 or -1 for a latch NMOS of the sub-unit with these outputs, else 0.

    Its gate is one output, one end of its channel the other output and the other
    end an inner node of the sub-unit. Drain and source may be either way round."""
    if device.model != KIT_DEVICES[0] or device.gate not in outputs:
        return 0
    other = outputs[1 - outputs.index(device.gate)]
    ends = {device.drain, device.source}
    if other not in ends or len(ends) != 2:
        return 0
    (inner,) = ends - {other}
    every_output = {net for pair in OUTPUTS.values() for net in pair}
    if inner in ports or inner in every_output:
        return 0
    return 1 if device.gate == outputs[0] else -1


def path_side(device, paths):
    """The sign of the path whose two nets the device's channel joins, else 0."""
    for one, other, sign in paths:
        if {device.drain, device.source} == {one, other}:
            return sign
    return 0


def input_side(device, inputs, ports):
    """+1 or -1 for an input device of the sub-unit with these inputs, else 0."""
    if device.model != KIT_DEVICES[0] or device.gate not in inputs:
        return 0
    every_output = {net for pair in OUTPUTS.values() for net in pair}
    if {device.drain, device.source} & (ports | every_output) or device.drain == device.source:
        return 0
    return 1 if device.gate == inputs[0] else -1


def tail_devices(devices, inputs, ports):
    """The devices on the common node of a sub-unit's input pair, other than the pair."""
    pair = [(device, input_side(device, inputs, ports)) for device in devices]
    pair = [(device, side) for device, side in pair if side]
    ends = [{device.drain, device.source} for device, _ in pair]
    common = set.intersection(*ends) if ends else set()
    if len(common) != 1:
        raise BenchError(f"the input pair on {inputs[0]} and {inputs[1]} has {len(pair)} devices and no single common node")
    members = [device for device in devices if common & {device.drain, device.source} and device not in [d for d, _ in pair]]
    if not members:
        raise BenchError(f"no tail device on {common.pop()}")
    return pair, [(device, 1) for device in members]


def sense_line_devices(texts):
    """Every kit device of the fixture outside the amplifier in an instance on the sense
    lines, with the fixture's net names."""
    top, subcircuits = read_subcircuits(texts)
    devices = []
    for name, *nets, cell in top:
        if name == AMPLIFIER or not set(nets) & set(SENSE_LINES):
            continue
        if cell in KIT_DEVICES:
            if len(nets) != 4:
                raise BenchError(f"{name} has {len(nets)} terminals, expected 4")
            devices.append(Device(name, cell, *nets[:3]))
        elif cell in subcircuits:
            devices += flatten(subcircuits, cell, nets, f"{name}.", name)
    return devices


def term_group(device):
    """The term group of an amplifier device, or None."""
    every_output = {net for pair in OUTPUTS.values() for net in pair}
    kind = "pfet" if device.model == KIT_DEVICES[1] else "nfet"
    for paths, mode in ((STRAIGHT_PATHS, "straight"), (CROSSED_PATHS, "crossed")):
        if path_side(device, paths):
            cell = "input" if {device.drain, device.source} & set(INPUTS["sa1"]) else "output"
            return f"{cell}_switch_{kind}_{mode}"
    if kind == "pfet" and device.gate not in every_output and path_side(device, RESET_PATHS):
        return "shared_reset"
    return None


def term_side(device, group):
    if group == "shared_reset":
        return path_side(device, RESET_PATHS)
    if group == "tester_pfet":
        return path_side(device, TESTER_PATHS)
    return path_side(device, CROSSED_PATHS if group.endswith("crossed") else STRAIGHT_PATHS)


def carried_devices(texts):
    """Each group's devices and the sign of each device's step: the parts, the input
    pairs, the tails and the term groups."""
    devices, ports = amplifier_devices(texts)
    groups = {}
    for sub_unit, outputs in OUTPUTS.items():
        latch = [(device, latch_side(device, outputs, ports)) for device in devices]
        groups[f"{sub_unit}_latch"] = [(device, sign) for device, sign in latch if sign]
    for sub_unit, inputs in INPUTS.items():
        pair, tails = tail_devices(devices, inputs, ports)
        groups[f"{sub_unit}_input"] = pair
        groups[f"{sub_unit}_tail"] = tails

    for name in (*TERM_GROUPS, CROSSED_NFET):
        groups[name] = []
    for device in devices:
        name = term_group(device)
        if name in groups:
            groups[name].append((device, term_side(device, name)))
    for device in sense_line_devices(texts):
        if device.model == KIT_DEVICES[1] and path_side(device, TESTER_PATHS):
            groups["tester_pfet"].append((device, path_side(device, TESTER_PATHS)))

    for name, members in groups.items():
        if name.endswith("_tail"):
            continue
        if not any(sign > 0 for _, sign in members) or not any(sign < 0 for _, sign in members):
            raise BenchError(f"{name}: found {len(members)} devices, and not on both sides")
    return groups


def read_delvto(spice, device):
    spice.command(f"let delvto_now = {device.parameter}")
    values = spice.vector("delvto_now")
    spice.command("unlet delvto_now")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise NgspiceError(f"{device.parameter} reads {values}")
    return values[0]


def set_delvto(spice, device, value):
    # ngspice reads a number back up to one unit in the last place off.
    spice.command(f"alter {device.parameter} = {value!r}")
    if abs(read_delvto(spice, device) - value) > DELVTO_TOLERANCE:
        raise NgspiceError(f"{device.parameter} did not take {value!r}")


# CONDITIONS

def open_ngspice(log):
    spice = Ngspice(log)
    for command in SETUP_COMMANDS:
        spice.command(command)
    return spice


def load(spice, deck, temp):
    spice.load(deck)
    set_conditions(spice, temp)


def set_temperature(spice, temp):
    spice.command(f"option temp={temp:.9g}")


def set_conditions(spice, temp):
    # KLU takes a quarter less CPU than Sparse on these transients and gave the same
    # dout. The bias point sets Sparse again for its .noise.
    spice.command("option klu")
    set_temperature(spice, temp)


def reload(spice, temp, **parameters):
    # A reset keeps every device's mismatch draw but goes back to the deck's own
    # temperature and options, so both are set again after it.
    for name, value in parameters.items():
        spice.command(f"alterparam {name}={value:.9g}")
    spice.command("reset")
    set_conditions(spice, temp)


# SEARCHES

def line_offset(lines, trip, width):
    """Mean of the sense-line differential less the tester's in the decisions that
    bracket the trip, half a grid width either side of it."""
    near = {dv: line - dv for dv, line in lines if abs(abs(dv - trip) - width / 2) <= 1e-6 * width}
    if len(near) != 2:
        raise BenchError(f"{len(near)} decisions bracket the trip at {trip * 1e3:.3f} mV, expected 2")
    return sum(near.values()) / 2


@dataclass
class Periodic:
    """A trip searched after a read of a 0 and after a read of a 1, in mV."""

    after_zero: float
    after_one: float

    @property
    def mv(self):
        return (self.after_zero + self.after_one) / 2

    @property
    def history_mv(self):
        return abs(self.after_one - self.after_zero)


class Searcher:
    """Trip searches in mV on the loaded deck at one supply, with a count of their decisions.

    A single search decides after a read of a 0. With a band, every unsettled decision
    of a search must lie that close to the trip it finds, and their number is not
    limited."""

    def __init__(self, spice, vdd, unsettled, band=None, fast=False):
        self.spice = spice
        self.vdd = vdd
        self.unsettled = unsettled
        self.band = band
        self.decide = fast_decision if fast else decision
        self.prior_dv = -PRIOR_DV
        self.decisions = 0
        self.pending = []
        self.lines = []

    def decider(self, name, scale):
        _, q1, q0 = next(configuration for configuration in CONFIGURATIONS if configuration[0] == name)

        def decide(value):
            self.decisions += 1
            count = self.unsettled.count
            bit, line = self.decide(self.spice, value * scale, self.prior_dv, q1, q0, self.vdd, self.unsettled)
            if self.unsettled.count > count:
                self.pending.append(value * scale)
            self.lines.append((value * scale, line))
            return bit
        return decide

    def trip_mv(self, name, guess_mv, spread_mv, steps=STEPS):
        """The trip as the sense-line differential at se, or the window's edge."""
        self.pending, self.lines = [], []
        trip = find_trip(self.decider(name, 1), steps=steps, guess=guess_mv * 1e-3, spread=spread_mv * 1e-3)
        if self.band is not None:
            for dv in self.pending:
                if abs(dv - trip) > self.band:
                    raise NgspiceError(f"{name}: unsettled at {dv * 1e3:.3f} mV, {abs(dv - trip) * 1e3:.3f} mV from the trip")
        if abs(trip) >= WINDOW:
            print(f"offset: {name} trip is outside +-{WINDOW * 1e3:g} mV, reported at the edge", file=sys.stderr)
            return trip * 1e3
        return (trip + line_offset(self.lines, trip, 2 * WINDOW / 2**steps)) * 1e3

    def zeros(self, name, guess_mv):
        return count_zeros(self.decider(name, 1e-3), guess=sweep_zeros(guess_mv))

    def periodic_mv(self, name, guess_mv, spread_mv, steps=STEPS):
        """The trips after a read of a 0 and of a 1, the second searched about the first."""
        try:
            self.prior_dv = -PRIOR_DV
            after_zero = self.trip_mv(name, guess_mv, spread_mv, steps)
            self.prior_dv = PRIOR_DV
            after_one = self.trip_mv(name, after_zero, GUIDED_SPREAD_MV, steps)
        finally:
            self.prior_dv = -PRIOR_DV
        return Periodic(after_zero, after_one)

    def periodic_zeros(self, name, guess_mv):
        """The sweep's zero counts after a read of a 0 and of a 1."""
        try:
            self.prior_dv = -PRIOR_DV
            after_zero = self.zeros(name, guess_mv)
            self.prior_dv = PRIOR_DV
            after_one = count_zeros(self.decider(name, 1e-3), guess=after_zero)
        finally:
            self.prior_dv = -PRIOR_DV
        return after_zero, after_one


def at_edge(trip_mv):
    return abs(trip_mv) >= WINDOW * 1e3


# SENSITIVITY RUN
# In the deck without mismatch each group's devices are stepped together, and the
# trip shifts give the rest weights, the parts' weights, the share slopes and the
# terms' shifts.

@dataclass
class Sensitivity:
    trips_mv: dict  # configuration name, trip without mismatch
    delvto: dict  # device path, its delvto without mismatch
    rest: dict  # sub-unit, weights of its rest in SA1+SA2 and SA1-SA2
    input_per_mv: dict  # sub-unit, its own shift per mV of step on its input pair, for guesses
    shifts_mv: dict  # part name, shift of its sub-unit alone over the step
    weights: dict  # part name, (plus, minus)
    share_slopes: dict  # share step name, SA1's share shift per mV of difference
    part_curves: dict  # sub-unit, slope and curvature of its part share over the tail difference
    term_shifts: dict  # term step name, shifts of the configurations searched
    crossed: dict  # the crossed NMOS step's shifts of SA1-SA2, balanced and imposed, and the imposed imbalance


def set_step(spice, members, delvto, step):
    for device, side in members:
        set_delvto(spice, device, delvto[device.path] + side * step)


def set_common_step(spice, members, delvto, step):
    for device, _ in members:
        set_delvto(spice, device, delvto[device.path] + step)


def weights_from_step(name, shift, plus, minus):
    try:
        return part_weights(shift, plus, minus)
    except ModelError as error:
        raise BenchError(f"{name}: {error}") from None


def check_window(name, trips):
    if any(at_edge(trip) for trip in trips):
        raise BenchError(f"{name}: a stepped trip without mismatch is outside +-{WINDOW * 1e3:g} mV")


def sensitivity_run(searcher, spice, groups):
    # The sub-units' trips count only by a weight of about a half in the weights, so
    # they take the bisection's grid.
    trips_mv = {}
    for name in ("sa1", "sa2"):
        trips_mv[name] = searcher.trip_mv(name, 0.0, NOMINAL_SPREAD_MV)
    shares = configurations(trips_mv["sa1"], trips_mv["sa2"], 0.5, 0.5)
    for name in ("plus", "minus"):
        trips_mv[name] = searcher.trip_mv(name, shares[name], NOMINAL_SPREAD_MV, FINE_STEPS)
    if any(at_edge(trip) for trip in trips_mv.values()):
        raise BenchError(f"a trip without mismatch is outside +-{WINDOW * 1e3:g} mV")

    delvto = {device.path: read_delvto(spice, device) for members in groups.values() for device, _ in members}

    # REST WEIGHTS
    # SA1's input step also imposes the imbalance of the share steps. An input step
    # is close to an offset of twice its size.
    rest, input_per_mv = {}, {}
    per_mv, plus_weight, minus_weight = FIRST_GUESS["input"]
    for sub_unit in ("sa1", "sa2"):
        set_step(spice, groups[f"{sub_unit}_input"], delvto, INPUT_STEP)
        alone = searcher.trip_mv(sub_unit, trips_mv[sub_unit] + 2e3 * per_mv * INPUT_STEP, SUB_UNIT_SPREAD_MV)
        shift = alone - trips_mv[sub_unit]
        plus = searcher.trip_mv("plus", trips_mv["plus"] + plus_weight * shift, GUIDED_SPREAD_MV, FINE_STEPS)
        minus_guess = trips_mv["minus"] + minus_weight * MINUS_SIGN[sub_unit] * shift
        minus = searcher.trip_mv("minus", minus_guess, GUIDED_SPREAD_MV, FINE_STEPS)
        check_window(f"{sub_unit}_input", (alone, plus, minus))
        rest[sub_unit] = weights_from_step(f"{sub_unit}_input", shift, plus - trips_mv["plus"], minus - trips_mv["minus"])
        input_per_mv[sub_unit] = shift / (INPUT_STEP * 1e3)
        if sub_unit == "sa1":
            share_slopes = share_steps(searcher, spice, groups, delvto, trips_mv, alone, plus)
            set_step(spice, groups[CROSSED_NFET], delvto, CROSSED_NFET_STEP)
            moved = searcher.trip_mv("minus", minus, GUIDED_SPREAD_MV, FINE_STEPS)
            set_step(spice, groups[CROSSED_NFET], delvto, 0.0)
            check_window(CROSSED_NFET, (moved,))
            crossed = {"imposed": moved - minus, "imbalance": alone + trips_mv["sa2"]}
            per_mv = input_per_mv["sa1"] / 2
            plus_weight, minus_weight = 1 - rest["sa1"][0], 1 - rest["sa1"][1]
        set_step(spice, groups[f"{sub_unit}_input"], delvto, 0.0)
    if rest["sa1"][1] <= 0 or rest["sa2"][1] >= 0:
        raise BenchError(f"the input steps give rest weights of the wrong sign in SA1-SA2: {rest['sa1'][1]:.3f}, {rest['sa2'][1]:.3f}")

    # CARRIED PARTS
    shifts_mv, weights, curves = {}, {}, {}
    for name, kind, sub_unit, step in PARTS:
        # A part of a kind already stepped guides the guesses.
        guide = next((other for other, other_kind, *_ in PARTS if other in weights and other_kind == kind), None)
        if guide is None:
            per_mv, plus_weight, minus_weight = FIRST_GUESS[kind]
            alone_mv = trips_mv[sub_unit] + per_mv * step * 1e3
            minus_weight *= MINUS_SIGN[sub_unit]
        else:
            guide_unit = next(part[2] for part in PARTS if part[0] == guide)
            alone_mv = trips_mv[sub_unit] + shifts_mv[guide]
            plus_weight = weights[guide][0]
            minus_weight = weights[guide][1] * MINUS_SIGN[sub_unit] * MINUS_SIGN[guide_unit]

        set_step(spice, groups[name], delvto, step)
        alone = searcher.trip_mv(sub_unit, alone_mv, SUB_UNIT_SPREAD_MV)
        shift = alone - trips_mv[sub_unit]
        plus = searcher.trip_mv("plus", trips_mv["plus"] + plus_weight * shift, GUIDED_SPREAD_MV, FINE_STEPS)
        minus = searcher.trip_mv("minus", trips_mv["minus"] + minus_weight * shift, GUIDED_SPREAD_MV, FINE_STEPS)
        check_window(name, (alone, plus, minus))
        shifts_mv[name] = shift
        weights[name] = weights_from_step(name, shift, plus - trips_mv["plus"], minus - trips_mv["minus"])

        # PART SHARE
        # What the rests' share shift moves is taken off, and the guesses take the
        # rests' tail slope for the part too.
        contribution = plus - trips_mv["plus"]
        moved = {}
        for sign in (1, -1):
            set_common_step(spice, groups["sa1_tail"], delvto, sign * PART_TAIL_STEP)
            set_common_step(spice, groups["sa2_tail"], delvto, -sign * PART_TAIL_STEP)
            rest_shift = share_slopes["tail"] * 2e3 * sign * PART_TAIL_STEP
            rests = rest_shift * (trips_mv["sa1"] - trips_mv["sa2"])
            guess = plus + rests + rest_shift * contribution / rest[sub_unit][0] * MINUS_SIGN[sub_unit]
            moved[sign] = searcher.trip_mv("plus", guess, GUIDED_SPREAD_MV, FINE_STEPS) - plus - rests
        set_common_step(spice, groups["sa1_tail"], delvto, 0.0)
        set_common_step(spice, groups["sa2_tail"], delvto, 0.0)
        set_step(spice, groups[name], delvto, 0.0)
        try:
            curves[sub_unit] = part_share_curve(moved[1], moved[-1], contribution, rest[sub_unit][0], 2e3 * PART_TAIL_STEP)
        except ModelError as error:
            raise BenchError(f"{name} share: {error}") from None

    # TERMS
    term_shifts = {}
    for name, members, step, guesses in TERM_STEPS:
        for group in members:
            set_step(spice, groups[group], delvto, step)
        found, scale = {}, 1.0
        for configuration, per_mv in guesses.items():
            grid = STEPS if configuration in OUTPUTS else FINE_STEPS
            guess = scale * per_mv * step * 1e3
            found[configuration] = searcher.trip_mv(configuration, trips_mv[configuration] + guess, TERM_SPREAD_MV, grid)
            if len(found) == 1 and guess:
                scale = min(max((found[configuration] - trips_mv[configuration]) / guess, -3.0), 3.0)
        for group in members:
            set_step(spice, groups[group], delvto, 0.0)
        check_window(name, found.values())
        term_shifts[name] = {configuration: trip - trips_mv[configuration] for configuration, trip in found.items()}
        if set(members) & set(SAME_IN_BOTH):
            term_shifts[name]["minus"] = term_shifts[name]["plus"]
    set_step(spice, groups[CROSSED_NFET], delvto, CROSSED_NFET_STEP)
    balanced = searcher.trip_mv("minus", trips_mv["minus"], GUIDED_SPREAD_MV, FINE_STEPS)
    set_step(spice, groups[CROSSED_NFET], delvto, 0.0)
    check_window(CROSSED_NFET, (balanced,))
    crossed["balanced"] = balanced - trips_mv["minus"]

    return Sensitivity(trips_mv, delvto, rest, input_per_mv, shifts_mv, weights, share_slopes, curves, term_shifts, crossed)


def systematic_run(searcher, sensitivity):
    """SA1+SA2's and SA1-SA2's own offsets without mismatch, from the four periodic trips
    on the deck without mismatch read on data out as a sample's are, on the fine grid."""
    trips_mv = {name: searcher.periodic_mv(name, sensitivity.trips_mv[name], GUIDED_SPREAD_MV, FINE_STEPS).mv
                for name, _, _ in CONFIGURATIONS}
    if any(at_edge(trip) for trip in trips_mv.values()):
        raise BenchError(f"a trip without mismatch is outside +-{WINDOW * 1e3:g} mV")
    (w1, m1), (w2, m2) = sensitivity.rest["sa1"], sensitivity.rest["sa2"]
    try:
        return systematic_offsets(trips_mv, w1, w2, (m1, m2))
    except ModelError as error:
        raise BenchError(f"model: {error}") from None


def share_steps(searcher, spice, groups, delvto, trips_mv, imposed, reference):
    """Share slopes at the imbalance that SA1's input step imposes, which is held by the caller."""
    imbalance = imposed - trips_mv["sa2"]
    slopes = {}
    guess = SHARE_SLOPE_GUESS
    for name, group, step in SHARE_STEPS:
        set_common_step(spice, groups[f"sa1_{group}"], delvto, step)
        set_common_step(spice, groups[f"sa2_{group}"], delvto, -step)
        moved = searcher.trip_mv("plus", reference + guess * imbalance * 2e3 * step, GUIDED_SPREAD_MV, FINE_STEPS)
        set_common_step(spice, groups[f"sa1_{group}"], delvto, 0.0)
        set_common_step(spice, groups[f"sa2_{group}"], delvto, 0.0)
        check_window(f"{name} share step", (moved,))
        try:
            slopes[name] = share_slope(moved - reference, imbalance, 2e3 * step)
        except ModelError as error:
            raise BenchError(f"{name} share step: {error}") from None
        guess = slopes[name]
    return slopes


# PARTS OF THE SAMPLE
# Each part is its sub-unit's trip less the trip with the part's devices set back to
# their delvto without mismatch. The search starts from the trip that the step's
# shift predicts for the sample's own deviation.

def deviation(members, drawn, nominal):
    """The sample's deviation of a group's devices along its step's pattern, in V."""
    return sum(side * (drawn[device.path] - nominal[device.path]) for device, side in members) / len(members)


def common_deviation(members, drawn, nominal):
    return sum(drawn[device.path] - nominal[device.path] for device, _ in members) / len(members)


def sample_parts(searcher, spice, groups, drawn, sensitivity, trips_mv):
    parts = {}
    for name, kind, sub_unit, step in PARTS:
        members = groups[name]
        predicted_mv = sensitivity.shifts_mv[name] * deviation(members, drawn, sensitivity.delvto) / step

        for device, _ in members:
            set_delvto(spice, device, sensitivity.delvto[device.path])
        removed = searcher.trip_mv(sub_unit, trips_mv[sub_unit] - predicted_mv, GUIDED_SPREAD_MV)
        for device, _ in members:
            set_delvto(spice, device, drawn[device.path])
        if at_edge(removed) and not at_edge(trips_mv[sub_unit]):
            raise BenchError(f"{name}: {sub_unit} with the part removed trips outside +-{WINDOW * 1e3:g} mV")

        plus_weight, minus_weight = sensitivity.weights[name]
        parts[name] = Part(sub_unit, trips_mv[sub_unit] - removed, plus_weight, minus_weight)
    return parts


def sample_terms(groups, drawn, sensitivity):
    """Each term group's terms for the sample's own deviation. A group held by both
    sub-units carries its combined shifts in SA1's term, and the crossed switches,
    held by neither, in SA2's."""
    terms = {}
    for name, members, step, _ in TERM_STEPS:
        shifts = sensitivity.term_shifts[name]
        for group in members:
            holders, moves = TERM_GROUPS[group]
            deviation_mv = 1e3 * deviation(groups[group], drawn, sensitivity.delvto)
            combined = [shifts[configuration] if configuration in moves else 0.0 for configuration in ("plus", "minus")]
            owners = holders or ("sa2",)
            for index, sub_unit in enumerate(owners):
                alone = shifts[sub_unit] if sub_unit in holders else 0.0
                carried = combined if index == 0 else [0.0, 0.0]
                terms[f"{group}_{sub_unit}"] = step_term(sub_unit, (alone, *carried), deviation_mv, step * 1e3)
    return terms


def predicted_sub_units(groups, drawn, sensitivity, terms):
    """The sub-units' trips that the steps predict from the sample's deviations, as guesses."""
    predicted = {sub_unit: sensitivity.trips_mv[sub_unit] for sub_unit in OUTPUTS}
    for name, _, sub_unit, step in PARTS:
        predicted[sub_unit] += sensitivity.shifts_mv[name] * deviation(groups[name], drawn, sensitivity.delvto) / step
    for sub_unit in OUTPUTS:
        predicted[sub_unit] += sensitivity.input_per_mv[sub_unit] * 1e3 * deviation(groups[f"{sub_unit}_input"], drawn, sensitivity.delvto)
    for term in terms.values():
        predicted[term.sub_unit] += term.mv
    return predicted


def crossed_term(groups, drawn, sensitivity, own_mv):
    """The crossed NMOS term at the sample's own imbalance in SA1-SA2, where SA2's offset turns sign."""
    crossed = sensitivity.crossed
    return imbalance_term("sa2", crossed["balanced"], crossed["imposed"], crossed["imbalance"], own_mv["sa1"] + own_mv["sa2"],
                          1e3 * deviation(groups[CROSSED_NFET], drawn, sensitivity.delvto), 1e3 * CROSSED_NFET_STEP)


def sample_part_shifts(sensitivity, differences):
    """Each sub-unit's part share shift: its own curve over the tail difference, and the
    latch common mode's slope, which SA2 takes with the opposite sign."""
    tail = differences["tail"]
    common = share_shift({name: slope for name, slope in sensitivity.share_slopes.items() if name != "tail"},
                         {name: value for name, value in differences.items() if name != "tail"})
    return tuple(slope * tail + curvature * tail**2 + sign * common
                 for (slope, curvature), sign in ((sensitivity.part_curves[unit], MINUS_SIGN[unit]) for unit in ("sa1", "sa2")))


def share_differences_mv(groups, drawn, sensitivity):
    """SA1's mean deviation less SA2's, for each share step's group."""
    return {name: 1e3 * (common_deviation(groups[f"sa1_{group}"], drawn, sensitivity.delvto)
                         - common_deviation(groups[f"sa2_{group}"], drawn, sensitivity.delvto))
            for name, group, _ in SHARE_STEPS}


# MODEL BIAS POINT
# Tails on, every sub-unit output held at the reset level by its own source, and the
# sense lines split about the precharge level by vin. d1 and d2 carry SA1's and SA2's
# differential output currents.

CAPACITANCE_FREQUENCY = 1e8  # Hz
NOISE_SWEEP = f"dec 10 {NOISE_FLOOR_HZ:g} 100g"
HOLDERS = ("voutp", "voutn", "voutp2", "voutn2")

# configuration name, held sources of the outputs that integrate, per side, and noise output
HELD = {
    "plus": ((("voutp", "voutp2"), ("voutn", "voutn2")), "v(d1,d2n)"),
    "minus": ((("voutp", "voutp2"), ("voutn", "voutn2")), "v(d1,d2)"),
    "sa1": ((("voutp",), ("voutn",)), "v(d1)"),
    "sa2": ((("voutp", "voutp2"), ("voutn", "voutn2")), "v(d2)"),
}


def operating_point(spice):
    # A failed operating point falls back to a transient one without an error, so its note fails
    # the run. Gmin stepping that completes is a converged point.
    spice.command("op")
    notes = [message for message in spice.last_messages if re.search(r"transient op", message, re.IGNORECASE)]
    if notes:
        raise NgspiceError("operating point did not converge directly: " + notes[0].partition(" ")[2].strip())


def ac_point(spice, frequency, vectors):
    spice.command(f"ac lin 1 {frequency:g} {frequency:g}")
    values = {name: spice.complex_vector(name)[0] for name in vectors}
    spice.command("destroy all")
    return values


def set_ac(spice, magnitudes):
    for source, magnitude in magnitudes.items():
        spice.command(f"alter {source} acmag = {magnitude:g}")


def bias_point(spice, settings, held):
    sides, output = HELD[held]
    vdd = settings["vdd"]
    spice.load(write_bias_deck(settings))
    set_temperature(spice, settings["temp"])
    spice.command("option sparse")  # KLU gives wrong .noise results

    # HELD OUTPUTS, both tails on
    # A net name missing from the netlist gives a new, unconnected node rather than an error.
    set_configuration(spice, 0, 0, vdd)
    operating_point(spice)
    held_currents = [abs(spice.vector(f"i({source})")[0]) for source in HOLDERS]
    spice.command("destroy all")
    if min(held_currents) < 0.01 * max(held_currents):
        raise NgspiceError("a held output carries no current in SA1+SA2: " + ", ".join(f"{current:.3g} A" for current in held_currents))

    # HELD CONFIGURATION
    _, q1, q0 = next(configuration for configuration in CONFIGURATIONS if configuration[0] == held)
    set_configuration(spice, q1, q0, vdd)
    operating_point(spice)
    threshold = spice.vector("v(vtp)")[0]
    currents = {source: abs(spice.vector(f"i({source})")[0]) for source in HOLDERS}
    spice.command("destroy all")

    set_ac(spice, {"vin": 0, **{source: 1 for source in HOLDERS}})
    admittances = ac_point(spice, CAPACITANCE_FREQUENCY, [f"i({source})" for source in HOLDERS])
    set_ac(spice, {"vin": 1, **{source: 0 for source in HOLDERS}})
    capacitances = {source: -admittances[f"i({source})"].imag / (2 * math.pi * CAPACITANCE_FREQUENCY) for source in HOLDERS}

    spice.command(f"noise {output} vin {NOISE_SWEEP}")
    totals = spice.plot()
    match = re.fullmatch(r"noise(\d+)", totals)
    if not match:
        raise NgspiceError(f"noise left plot {totals!r}, not a noise plot")
    spice.command(f"setplot noise{int(match.group(1)) - 1}")
    frequencies, spectrum = spice.vector("frequency"), spice.vector("inoise_spectrum")
    spice.command("destroy all")

    return {
        "threshold": threshold,
        "capacitance": sum(sum(capacitances[source] for source in side) for side in sides) / len(sides),
        "current": sum(sum(currents[source] for source in side) for side in sides) / len(sides),
        "frequencies": frequencies,
        "spectrum": spectrum,
    }


def model_figures(trips_mv, own_mv, held, bias, sensitivity, carried, shift, part_shifts, systematic):
    time = integration_time(bias["capacitance"], bias["threshold"], bias["current"])
    noise_mv = input_noise_mv(bias["frequencies"], bias["spectrum"], noise_bandwidth(time))
    (w1, m1), (w2, m2) = sensitivity.rest["sa1"], sensitivity.rest["sa2"]
    return {
        "integration_ps": time * 1e12,
        "noise_mv": noise_mv,
        "model_error_mv": model_error_mv({**trips_mv, **own_mv}, w1, w2, carried, shift, (m1, m2), part_shifts, systematic),
        "dv_fail_mv": dv_fail_mv(trips_mv[held], noise_mv),
    }


# SHARED MODEL RUN
# The sensitivity and systematic runs have no mismatch, so they are the same for
# every sample of a corner and for its run without mismatch. The first run to
# get the lock makes them and leaves them beside its run folder, keyed by
# everything that they read, and the others read them there. The header's seed
# and mismatch switch are left out of the key, because the deck without mismatch
# sets the switch to 0 after the header.

SHARED_FOLDER_OVERRIDE = "OFFSET_SHARED"


def model_run_key(settings):
    digest = hashlib.sha256()
    for line in Path(settings["SIGNOFF_HEADER"]).read_text().splitlines():
        if not line.startswith("*") and not line.lower().startswith((".option seed", ".param mc_mm_switch")):
            digest.update(line.encode() + b"\n")
    for path in (settings["SIGNOFF_NETLIST"], *settings["fixture"]):
        digest.update(deck_text(path).encode())
    for path in (Path(__file__), ROOT / "model" / "readpath.py"):
        digest.update(path.read_bytes())
    digest.update(f'{settings["vdd"]!r} {settings["temp"]!r}'.encode())
    return digest.hexdigest()[:24]


def restore_sensitivity(data):
    try:
        fields = dict(data)
        for name in ("rest", "weights", "part_curves"):
            fields[name] = {key: tuple(value) for key, value in fields[name].items()}
        return Sensitivity(**fields)
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"the shared model run cannot be read: {error}") from None


def shared_model_run(settings, make):
    """(sensitivity, systematic, made): the corner's model run, read or made here by make."""
    folder = Path(os.environ.get(SHARED_FOLDER_OVERRIDE) or Path(settings["SIGNOFF_DIR"]).resolve().parent)
    key = model_run_key(settings)
    path = folder / f"offset_model_{key}.json"
    with open(folder / f"offset_model_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                data = json.loads(path.read_text())
                return restore_sensitivity(data["sensitivity"]), tuple(data["systematic"]), False
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise BenchError(f"the shared model run {path} cannot be read: {error}") from None
        sensitivity, systematic = make()
        temporary = path.with_suffix(".part")
        temporary.write_text(json.dumps({"sensitivity": asdict(sensitivity), "systematic": list(systematic)}))
        temporary.replace(path)
        return sensitivity, systematic, True


# MAIN

def run(settings):
    unsettled = Unsettled()
    model_unsettled = Unsettled(limit=math.inf)

    with open(Path(settings["SIGNOFF_DIR"]) / "offset.log", "w") as log:
        spice = open_ngspice(log)
        texts = [deck_text(settings["SIGNOFF_NETLIST"]), *(deck_text(path) for path in settings["fixture"])]
        groups = carried_devices(texts)
        searchers = []

        # The deck without mismatch is loaded first and left once its runs are done,
        # so that no circuit is selected twice. The mismatch draw of a deck does not
        # depend on what was loaded before it.
        def model_run():
            load(spice, write_nominal_deck(settings), settings["temp"])
            searchers.append(Searcher(spice, settings["vdd"], model_unsettled, SETTLE_BAND, fast=True))
            sensitivity = sensitivity_run(searchers[-1], spice, groups)
            searchers.append(Searcher(spice, settings["vdd"], model_unsettled, SETTLE_BAND))
            return sensitivity, systematic_run(searchers[-1], sensitivity)

        sensitivity, systematic, made = shared_model_run(settings, model_run)

        # The corner is searched first, so that its trips seed the search at the
        # test condition and one reset serves both.
        load(spice, write_deck(settings), settings["temp"])
        searcher = Searcher(spice, settings["vdd"], unsettled)
        model_searcher = Searcher(spice, settings["vdd"], model_unsettled, SETTLE_BAND)
        searchers += [searcher, model_searcher]
        drawn = {device.path: read_delvto(spice, device) for members in groups.values() for device, _ in members}
        terms = sample_terms(groups, drawn, sensitivity)
        guesses = predicted_sub_units(groups, drawn, sensitivity, terms)
        periodic = {name: searcher.periodic_mv(name, guesses[name], SUB_UNIT_SPREAD_MV) for name in ("sa1", "sa2")}

        # SUB-UNITS FOR THE MODEL
        # Each part is read after a read of a 0, against its sub-unit's trip after a 0.
        own_mv = {name: periodic[name].mv for name in ("sa1", "sa2")}
        parts = sample_parts(model_searcher, spice, groups, drawn, sensitivity, {name: periodic[name].after_zero for name in ("sa1", "sa2")})
        differences = share_differences_mv(groups, drawn, sensitivity)
        try:
            terms[f"{CROSSED_NFET}_sa2"] = crossed_term(groups, drawn, sensitivity, own_mv)
            shift = share_shift(sensitivity.share_slopes, differences)
            part_shifts = sample_part_shifts(sensitivity, differences)
            carried = [*parts.values(), *terms.values()]
            (w1, m1), (w2, m2) = sensitivity.rest["sa1"], sensitivity.rest["sa2"]
            predicted = configurations(own_mv["sa1"], own_mv["sa2"], w1, w2, carried, shift, (m1, m2), part_shifts, systematic)
        except ModelError as error:
            raise BenchError(f"model: {error}") from None
        for name in ("plus", "minus"):
            periodic[name] = searcher.periodic_mv(name, predicted[name], PREDICTED_SPREAD_MV)
        trips_mv = {name: periodic[name].mv for name, _, _ in CONFIGURATIONS}

        # PICK AT THE TEST CONDITION
        # Each configuration is swept after a read of a 0 and of a 1, and the pick
        # takes the mean of the two zero counts.
        reload(spice, TEST_TEMP, vdd=TEST_VDD)
        test_searcher = Searcher(spice, TEST_VDD, unsettled)
        searchers.append(test_searcher)
        counts = {name: test_searcher.periodic_zeros(name, trips_mv[name]) for name, _, _ in CONFIGURATIONS}

        names = [name for name, _, _ in CONFIGURATIONS]
        code, failed = pick_zeros([sum(counts[name]) / 2 for name in names])
        bias = bias_point(spice, settings, names[code])

    try:
        figures = model_figures(trips_mv, own_mv, names[code], bias, sensitivity, carried, shift, part_shifts, systematic)
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    search_code, search_failed = pick([trips_mv[name] for name in names])

    sweep = ", ".join(f"{name} {sweep_trip(sum(counts[name]) / 2) / 2:+.2f}" for name in names)
    print(f"offset: sweep at {TEST_VDD:g} V {TEST_TEMP:g} C reads {sweep} mV, picks {names[code]}", file=sys.stderr)
    if failed:
        print("offset: no configuration is in the sequencer's range at test, SA1+SA2 is kept", file=sys.stderr)
    if search_failed:
        print("offset: a search at the corner would find no configuration in range", file=sys.stderr)

    for name in names:
        print(f"{name}_mv = {trips_mv[name]:.3f}")
    for name in names:
        print(f"{name}_after_zero_mv = {periodic[name].after_zero:.3f}")
        print(f"{name}_after_one_mv = {periodic[name].after_one:.3f}")
    print(f"history_mv = {max(trip.history_mv for trip in periodic.values()):.3f}")
    print(f"best_mv = {trips_mv[names[code]]:.3f}")
    print(f"best_code = {code}")
    print(f"search_mv = {trips_mv[names[search_code]]:.3f}")
    print(f"trim_fail = {int(failed)}")
    print(f"unsettled_decisions = {unsettled.count}")
    for name in ("integration_ps", "noise_mv", "model_error_mv", "dv_fail_mv"):
        print(f"{name} = {figures[name]:.4g}")
    for sub_unit, trip in own_mv.items():
        print(f"{sub_unit}_own_mv = {trip:.3f}")
    for sub_unit, (plus, minus) in sensitivity.rest.items():
        print(f"{sub_unit}_rest_plus = {plus:.4f}")
        print(f"{sub_unit}_rest_minus = {minus:.4f}")
    for name, part in parts.items():
        print(f"{name}_mv = {part.mv:.3f}")
        print(f"{name}_plus = {sensitivity.weights[name][0]:.4f}")
        print(f"{name}_minus = {sensitivity.weights[name][1]:.4f}")
    for name, term in terms.items():
        print(f"{name}_mv = {term.mv:.3f}")
        print(f"{name}_plus_mv = {term.plus_mv:.3f}")
        print(f"{name}_minus_mv = {term.minus_mv:.3f}")
    print(f"crossed_nfet_balanced_mv = {sensitivity.crossed['balanced']:.3f}")
    print(f"crossed_nfet_imposed_mv = {sensitivity.crossed['imposed']:.3f}")
    print(f"crossed_nfet_imbalance_mv = {sensitivity.crossed['imbalance']:.3f}")
    for name, slope in sensitivity.share_slopes.items():
        print(f"{name}_share_slope = {slope:.5g}")
        print(f"{name}_difference_mv = {differences[name]:.3f}")
    for sub_unit, (slope, curvature) in sensitivity.part_curves.items():
        print(f"{sub_unit}_part_share_slope = {slope:.5g}")
        print(f"{sub_unit}_part_share_curvature = {curvature:.5g}")
    print(f"share_shift = {shift:.4f}")
    print(f"plus_systematic_mv = {systematic[0]:.3f}")
    print(f"minus_systematic_mv = {systematic[1]:.3f}")
    print(f"sa1_part_share_shift = {part_shifts[0]:.4f}")
    print(f"sa2_part_share_shift = {part_shifts[1]:.4f}")
    print(f"model_unsettled_decisions = {model_unsettled.count}")
    print(f"model_run_shared = {int(not made)}")
    print(f"decisions = {sum(searcher.decisions for searcher in searchers)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Offset and trim search of the sense amplifier", allow_abbrev=False)
    parser.parse_args(arguments)

    try:
        run(read_environment())
    except (BenchError, ModelError, OSError) as error:
        print(f"offset: error: {error}", file=sys.stderr)
        return 1

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
