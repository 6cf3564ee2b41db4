#!/usr/bin/env python3
import argparse
import ctypes
import ctypes.util
import math
import os
import re
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.readpath import (  # noqa: E402
    CODES,
    NOISE_FLOOR_HZ,
    ModelError,
    dv_fail_mv,
    input_noise_mv,
    integration_time,
    model_error_mv,
    noise_bandwidth,
    pick,
    pick_zeros,
    sweep_in_range,
    sweep_trip,
    sweep_zeros,
    weights,
)

FIXTURE = (ROOT / "bench" / "offset_fixture.sp",)
HISTORY_FIXTURE = (ROOT / "bench" / "offset_history.sp",)
FIXTURE_OVERRIDE = "OFFSET_FIXTURE"  # a file that replaces either, such as the stand-in comparator in tests
MODEL_FIXTURE = ROOT / "bench" / "model_bias.sp"
MODEL_FIXTURE_OVERRIDE = "MODEL_FIXTURE"

# TRANSIENT
TRAN_STEP = 20e-12  # also the largest internal step; 10 ps gave trips within one bisection step for a third more CPU
TRAN_STOP = 3.4e-9
SAMPLE_TIME = 3.3e-9

# PREVIOUS READ
# The history fixture runs one calibration step at +-50 mV before the searched
# step, whose timing is that of the one-step fixture moved by one cycle.
CYCLE = 4e-9
PREVIOUS_DV = 0.05  # V
PREVIOUS_SAMPLE_TIME = 4.6e-9  # data out of the previous read, just before the next se
HISTORY_STOP = CYCLE + TRAN_STOP
HISTORY_SAMPLE_TIME = CYCLE + SAMPLE_TIME

# TRIP SEARCH
WINDOW = 0.128  # V, either side of zero
STEPS = 10  # 256 mV down to 0.25 mV

# TEST CONDITION
# The pick is made once at test, at the part's own process, and kept over supply and temperature.
TEST_VDD = 1.8
TEST_TEMP = 27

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

def find_trip(decide, window=WINDOW, steps=STEPS):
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

    def __init__(self):
        self.count = 0

    def add(self, voltage, vdd, where):
        self.count += 1
        print(f"offset: dout unsettled at {voltage:.4g} V (vdd {vdd:g} V), {where}", file=sys.stderr)
        if self.count > self.LIMIT:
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


def transient(spice, stop, times):
    spice.command(f"tran {TRAN_STEP:g} {stop:g}")
    time, dout = spice.vector("time"), spice.vector("dout")
    voltages = [sample(time, dout, at, stop) for at in times]

    # Drop the plot so a failed run cannot be read back from an earlier one.
    spice.command("destroy all")
    return voltages


def decision(spice, dv, q1, q0, vdd, unsettled):
    # Sources are changed with alter rather than alterparam and reset, because a
    # reset parses the kit's models again.
    try:
        set_configuration(spice, q1, q0, vdd)
        set_tester(spice, dv, vdd)
        (voltage,) = transient(spice, TRAN_STOP, [SAMPLE_TIME])
        bit, settled = to_bit(voltage, vdd)
        if not settled:
            unsettled.add(voltage, vdd, f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV")
        return bit
    except NgspiceError as error:
        raise NgspiceError(f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV: {error}") from None


def history_decision(spice, dv, previous_dv, q1, q0, vdd, unsettled):
    """Decide at dv one cycle after a read at previous_dv, in one transient of the history fixture."""
    where = f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV after {previous_dv * 1e3:+.0f} mV"
    try:
        set_configuration(spice, q1, q0, vdd)
        set_tester(spice, previous_dv, vdd, ("vptbl", "vptblb"))
        set_tester(spice, dv, vdd)
        previous, voltage = transient(spice, HISTORY_STOP, (PREVIOUS_SAMPLE_TIME, HISTORY_SAMPLE_TIME))

        # A sub-unit with more offset than the previous differential reads it wrong,
        # and the searched step would then follow the other bit, so the sample stops.
        expected = int(previous_dv > 0)
        if to_bit(previous, vdd) != (expected, True):
            raise BenchError(f"{where}: the previous read left dout at {previous:.4g} V, not a settled {expected}")

        bit, settled = to_bit(voltage, vdd)
        if not settled:
            unsettled.add(voltage, vdd, where)
        return bit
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


# CONDITIONS

def start(settings, log):
    spice = Ngspice(log)
    for command in SETUP_COMMANDS:
        spice.command(command)
    spice.load(write_deck(settings))
    set_temperature(spice, settings["temp"])
    return spice


def set_temperature(spice, temp):
    spice.command(f"option temp={temp:.9g}")


def reload(spice, temp, **parameters):
    # A reset keeps every device's mismatch draw but goes back to the deck's own
    # temperature, so the temperature is set again after it.
    for name, value in parameters.items():
        spice.command(f"alterparam {name}={value:.9g}")
    spice.command("reset")
    set_temperature(spice, temp)


# SEARCHES

def search_trips(spice, vdd, unsettled, previous_dv=None):
    trips_mv = {}
    for name, q1, q0 in CONFIGURATIONS:
        if previous_dv is None:
            trip = find_trip(lambda dv: decision(spice, dv, q1, q0, vdd, unsettled))
        else:
            trip = find_trip(lambda dv: history_decision(spice, dv, previous_dv, q1, q0, vdd, unsettled))
        if abs(trip) >= WINDOW:
            print(f"offset: {name} trip is outside +-{WINDOW * 1e3:g} mV, reported at the edge", file=sys.stderr)
        trips_mv[name] = trip * 1e3
    return trips_mv


def search_zeros(spice, vdd, guesses_mv, unsettled):
    counts = {}
    for name, q1, q0 in CONFIGURATIONS:
        counts[name] = count_zeros(
            lambda code: decision(spice, code * 1e-3, q1, q0, vdd, unsettled),
            guess=sweep_zeros(guesses_mv[name]),
        )
    return counts


# MODEL BIAS POINT
# Tails on, every sub-unit output held at the reset level by its own source, and the
# sense lines split about the precharge level by vin. d1 and d2 carry SA1's and SA2's
# differential output currents.

GAIN_FREQUENCY = 1e6  # Hz, flat gain, below every pole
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

    # TRANSCONDUCTANCE SHARES, both tails on
    set_configuration(spice, 0, 0, vdd)
    operating_point(spice)
    held_currents = [abs(spice.vector(f"i({source})")[0]) for source in HOLDERS]
    spice.command("destroy all")

    # A net name missing from the netlist gives a new, unconnected node rather than an error.
    if min(held_currents) < 0.01 * max(held_currents):
        raise NgspiceError("a held output carries no current in SA1+SA2: " + ", ".join(f"{current:.3g} A" for current in held_currents))
    gains = ac_point(spice, GAIN_FREQUENCY, ("v(d1)", "v(d2)"))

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
        "gm1": abs(gains["v(d1)"]),
        "gm2": abs(gains["v(d2)"]),
        "threshold": threshold,
        "capacitance": sum(sum(capacitances[source] for source in side) for side in sides) / len(sides),
        "current": sum(sum(currents[source] for source in side) for side in sides) / len(sides),
        "frequencies": frequencies,
        "spectrum": spectrum,
    }


def model_figures(trips_mv, held, bias):
    w1, w2 = weights(bias["gm1"], bias["gm2"])
    time = integration_time(bias["capacitance"], bias["threshold"], bias["current"])
    noise_mv = input_noise_mv(bias["frequencies"], bias["spectrum"], noise_bandwidth(time))
    return {
        "w1": w1,
        "w2": w2,
        "integration_ps": time * 1e12,
        "noise_mv": noise_mv,
        "model_error_mv": model_error_mv(trips_mv, w1, w2),
        "dv_fail_mv": dv_fail_mv(trips_mv[held], noise_mv),
    }


# MAIN

def run(settings):
    unsettled = Unsettled()

    with open(Path(settings["SIGNOFF_DIR"]) / "offset.log", "w") as log:
        spice = start(settings, log)

        # The corner is searched first, so that its trips seed the search at the
        # test condition and one reset serves both.
        trips_mv = search_trips(spice, settings["vdd"], unsettled)

        reload(spice, TEST_TEMP, vdd=TEST_VDD)
        counts = search_zeros(spice, TEST_VDD, trips_mv, unsettled)

        names = [name for name, _, _ in CONFIGURATIONS]
        code, failed = pick_zeros([counts[name] for name in names])
        bias = bias_point(spice, settings, names[code])

    try:
        figures = model_figures(trips_mv, names[code], bias)
    except ModelError as error:
        raise BenchError(f"model: {error}") from None
    search_code, search_failed = pick([trips_mv[name] for name in names])

    sweep = ", ".join(f"{name} {sweep_trip(counts[name]) / 2:+.1f}" for name in names)
    print(f"offset: sweep at {TEST_VDD:g} V {TEST_TEMP:g} C reads {sweep} mV, picks {names[code]}", file=sys.stderr)
    if failed:
        print("offset: no configuration is in the sequencer's range at test, SA1+SA2 is kept", file=sys.stderr)
    if search_failed:
        print("offset: a search at the corner would find no configuration in range", file=sys.stderr)

    for name in names:
        print(f"{name}_mv = {trips_mv[name]:.3f}")
    print(f"best_mv = {trips_mv[names[code]]:.3f}")
    print(f"best_code = {code}")
    print(f"search_mv = {trips_mv[names[search_code]]:.3f}")
    print(f"trim_fail = {int(failed)}")
    print(f"unsettled_decisions = {unsettled.count}")
    for name in ("w1", "w2", "integration_ps", "noise_mv", "model_error_mv", "dv_fail_mv"):
        print(f"{name} = {figures[name]:.4g}")


def trip_shifts(after_zero, after_one):
    return {name: abs(after_one[name] - after_zero[name]) for name, _, _ in CONFIGURATIONS}


def run_prior_one(settings):
    unsettled = Unsettled()

    with open(Path(settings["SIGNOFF_DIR"]) / "offset.log", "w") as log:
        spice = start(settings, log)
        after_zero = search_trips(spice, settings["vdd"], unsettled)
        reload(spice, settings["temp"], prior=1)
        after_one = search_trips(spice, settings["vdd"], unsettled)

    shifts = trip_shifts(after_zero, after_one)
    for name, _, _ in CONFIGURATIONS:
        print(f"{name}_mv = {after_zero[name]:.3f}")
        print(f"{name}_after_one_mv = {after_one[name]:.3f}")
        print(f"{name}_shift_mv = {shifts[name]:.3f}")
    print(f"shift_mv = {max(shifts.values()):.3f}")
    print(f"unsettled_decisions = {unsettled.count}")


def run_previous_read(settings):
    unsettled = Unsettled()

    with open(Path(settings["SIGNOFF_DIR"]) / "offset.log", "w") as log:
        spice = start(settings, log)
        after_zero = search_trips(spice, settings["vdd"], unsettled, -PREVIOUS_DV)
        after_one = search_trips(spice, settings["vdd"], unsettled, PREVIOUS_DV)

    shifts = trip_shifts(after_zero, after_one)
    for name, _, _ in CONFIGURATIONS:
        print(f"{name}_after_zero_mv = {after_zero[name]:.3f}")
        print(f"{name}_after_one_mv = {after_one[name]:.3f}")
        print(f"{name}_shift_mv = {shifts[name]:.3f}")
    print(f"shift_mv = {max(shifts.values()):.3f}")
    print(f"unsettled_decisions = {unsettled.count}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Offset and trim search of the sense amplifier", allow_abbrev=False)
    history = parser.add_mutually_exclusive_group()
    history.add_argument(
        "--prior-one",
        action="store_true",
        help="search again with the output latch alone started high, and print the trip shifts",
    )
    history.add_argument(
        "--previous-read",
        action="store_true",
        help="precede every decision by a read at -50 mV, then at +50 mV, in the same transient, and print the trip shifts",
    )
    options = parser.parse_args(arguments)

    try:
        if options.previous_read:
            run_previous_read(read_environment(HISTORY_FIXTURE))
        elif options.prior_one:
            run_prior_one(read_environment())
        else:
            run(read_environment())
    except (BenchError, OSError) as error:
        print(f"offset: error: {error}", file=sys.stderr)
        return 1

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
