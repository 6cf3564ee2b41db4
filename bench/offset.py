#!/usr/bin/env python3
import ctypes
import ctypes.util
import math
import os
import re
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = (ROOT / "bench" / "offset_fixture.sp",)
FIXTURE_OVERRIDE = "OFFSET_FIXTURE"  # a file that replaces it, such as the stand-in comparator in tests

# TRANSIENT
TRAN_STEP = 10e-12
TRAN_STOP = 3.4e-9
SAMPLE_TIME = 3.3e-9

# TRIP SEARCH
WINDOW = 0.128  # V, either side of zero
STEPS = 10  # 256 mV down to 0.25 mV

# SEQUENCER SWEEP
CODES = range(-64, 65)  # mV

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
    "SIGNOFF_SEED",
)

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


# SEQUENCER EMULATION

def sweep_zeros(trip_mv):
    return sum(1 for code in CODES if code <= trip_mv)


def sweep_trip(zeros):
    return 2 * zeros - len(CODES)  # half mV


def sweep_in_range(zeros):
    return 1 <= zeros <= len(CODES) - 1


def pick(trips_mv):
    """Return (code, failed) for trips in code order, as the sequencer would pick."""
    best_code, best_score = None, None
    for code, trip_mv in enumerate(trips_mv):
        zeros = sweep_zeros(trip_mv)
        if not sweep_in_range(zeros):
            continue
        score = abs(sweep_trip(zeros))
        if best_score is None or score < best_score:
            best_code, best_score = code, score

    if best_code is None:
        return 0, True
    return best_code, False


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

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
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

        self.log = log
        self.messages = []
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

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        self.messages = []
        if not pointer:
            raise NgspiceError(f"vector {name} missing")
        info = pointer.contents
        if not info.real or info.length < 1:
            raise NgspiceError(f"vector {name} is empty or not real")
        return info.real[: info.length]


# DECISION

def tester_levels(dv, vdd):
    """The tester holds one line at VDD and pulls the other down by the differential."""
    return vdd + min(dv, 0.0), vdd - max(dv, 0.0)


def decision(spice, dv, q1, q0, vdd, unsettled):
    # Sources are changed with alter rather than alterparam and reset, because a
    # reset re-parses the kit's models (most of the run time) and redraws mismatch.
    try:
        tbl, tblb = tester_levels(dv, vdd)
        spice.command(f"alter vq0 dc = {q0 * vdd:.9g}")
        spice.command(f"alter vq0b dc = {(1 - q0) * vdd:.9g}")
        spice.command(f"alter vq1 dc = {q1 * vdd:.9g}")
        spice.command(f"alter vq1b dc = {(1 - q1) * vdd:.9g}")
        spice.command(f"alter vtbl dc = {tbl:.9g}")
        spice.command(f"alter vtblb dc = {tblb:.9g}")
        spice.command(f"tran {TRAN_STEP:g} {TRAN_STOP:g}")

        voltage = sample(spice.vector("time"), spice.vector("dout"), SAMPLE_TIME)

        # Drop the plot so a failed run cannot be read back from an earlier one.
        spice.command("destroy all")
        bit, settled = to_bit(voltage, vdd)
        if not settled:
            unsettled.add(voltage, vdd, f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV")
        return bit
    except NgspiceError as error:
        raise NgspiceError(f"q1q0 {q1}{q0}, dv {dv * 1e3:.3f} mV: {error}") from None


# DECK

def read_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in ENVIRONMENT}

    if not Path(settings["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR {settings['SIGNOFF_DIR']} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"{name} {settings[name]} is not a file")
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']} is not a number") from None
    if settings["vdd"] <= 0:
        raise BenchError(f"SIGNOFF_VDD {settings['vdd']} is not positive")

    override = os.environ.get(FIXTURE_OVERRIDE)
    settings["fixture"] = [Path(path).resolve() for path in ([override] if override else FIXTURE)]
    for path in settings["fixture"]:
        if not path.is_file():
            raise BenchError(f"fixture {path} is missing")
    return settings


def write_deck(settings):
    deck = Path(settings["SIGNOFF_DIR"]).resolve() / "offset.sp"
    includes = (
        Path(settings["SIGNOFF_HEADER"]).resolve(),
        Path(settings["SIGNOFF_NETLIST"]).resolve(),
        *settings["fixture"],
    )
    lines = [
        "offset bench corner {} vdd {} temp {} seed {}".format(
            settings["SIGNOFF_CORNER"],
            settings["SIGNOFF_VDD"],
            settings["SIGNOFF_TEMP"],
            settings["SIGNOFF_SEED"],
        ),
        *(f'.include "{path}"' for path in includes),
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck


# MAIN

def run(settings):
    deck = write_deck(settings)
    vdd = settings["vdd"]
    trips_mv = {}
    unsettled = Unsettled()

    with open(Path(settings["SIGNOFF_DIR"]) / "offset.log", "w") as log:
        spice = Ngspice(log)
        for command in SETUP_COMMANDS:
            spice.command(command)
        spice.load(deck)

        for name, q1, q0 in CONFIGURATIONS:
            trip = find_trip(lambda dv: decision(spice, dv, q1, q0, vdd, unsettled))
            if abs(trip) >= WINDOW:
                print(f"offset: {name} trip is outside +-{WINDOW * 1e3:g} mV, reported at the edge", file=sys.stderr)
            trips_mv[name] = trip * 1e3

    code, failed = pick([trips_mv[name] for name, _, _ in CONFIGURATIONS])
    if failed:
        print("offset: no configuration is in the sequencer's range, SA1+SA2 is kept", file=sys.stderr)

    for name, _, _ in CONFIGURATIONS:
        print(f"{name}_mv = {trips_mv[name]:.3f}")
    print(f"best_mv = {trips_mv[CONFIGURATIONS[code][0]]:.3f}")
    print(f"best_code = {code}")
    print(f"trim_fail = {int(failed)}")
    print(f"unsettled_decisions = {unsettled.count}")


def main():
    try:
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
