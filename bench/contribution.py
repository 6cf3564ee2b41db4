#!/usr/bin/env python3
import csv
import math
import multiprocessing
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from offset import PRIOR_DV, Ngspice, NgspiceError, decision, find_trip
from wire_loads import WireLoadError, add_loads, read_loads

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "offset_fixture.sp"
FIXTURE_OVERRIDE = "CONTRIBUTION_FIXTURE"  # a deck that replaces it, such as the stand-in in tests
WORKERS_VARIABLE = "CONTRIBUTION_WORKERS"
WIRE_LOADS = "WIRE_LOADS"  # a file of estimated wire loads put on the schematic
DEFAULT_WORKERS = 3

# THRESHOLD STEP
# The step goes on the BSIM4 delvto inside the kit's wrapper, where the kit puts its
# mismatch. A series gate source is not the same thing: on the input pair it moved
# the trip 6% less than a delvto step of the same size.
STEP = 5e-3  # V

# TRIP SEARCH
# The fine searches share one grid, so a trip that did not move reads exactly zero.
COARSE = (0.128, 10)  # V either side of zero, decisions (0.25 mV)
RESOLUTION = 0.128 / 2**16  # V, 1.95 uV
FINE = 0.25e-3  # V either side of the coarse trip
SHIFTED = (8e-3, 64e-3)  # V either side of the nominal trip, the wide one only where the narrow one ran out
AGREEMENT = 2.5e-6  # V, nominal trips of the workers and the final re-measure

# configuration name, q1, q0
CONFIGURATIONS = (
    ("plus", 0, 0),
    ("minus", 0, 1),
    ("sa1", 1, 0),
    ("sa2", 1, 1),
)

# BLOCKS
# Instance path in the fixture, its cell, and whether every device of it is taken.
# Only the input stage of the output latch is taken, the devices gated by s_b and r_b.
BLOCKS = (
    ("xsa.xsa1", "sa_half", True),
    ("xsa.xsa2", "sa_half", True),
    ("xsa.xswin", "input_switch", True),
    ("xsa.xswout", "swap_switch", True),
    ("xlatch", "sr_latch", False),
)

# group, cell, gate nets, device type (None for either)
GROUPS = (
    ("input_pair", "sa_half", ("inp", "inn"), None),
    ("latch_nmos", "sa_half", ("outp", "outn"), "nfet"),
    ("latch_pmos", "sa_half", ("outp", "outn"), "pfet"),
    ("resets", "sa_half", ("en",), "pfet"),
    ("tail_header", "sa_half", ("en", "sel", "hdr_b"), None),
    ("switch_straight", "swap_switch", ("straight", "straight_b"), None),
    ("switch_crossed", "swap_switch", ("cross", "cross_b"), None),
    ("switch_straight", "input_switch", ("straight", "straight_b"), None),
    ("switch_crossed", "input_switch", ("cross", "cross_b"), None),
    ("latch_input", "sr_latch", ("s_b", "r_b"), None),
)

# KIT MISMATCH
# The kit draws threshold mismatch as part of delvto. The geometry terms below are
# coded by hand, so the run stops if the kit's expressions differ from these.
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
}
KIT_EXPRESSIONS = {
    "sky130_fd_pr__nfet_01v8": (
        "swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor"
        "*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}",
        "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}",
    ),
    "sky130_fd_pr__pfet_01v8": (
        "delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)"
        "*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)"
        "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
    ),
}

ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")

# Same start-up as the offset bench: the kit needs HSPICE compatibility while parsing.
SETUP_COMMANDS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# The fine searches close in on the trip to microvolts, where the latch is still
# metastable at the sample time and dout lies between the rails. That is accepted
# within this distance of the trip found. Farther out, dout must have settled.
SETTLE_BAND = 0.25e-3  # V


class ContributionError(Exception):
    pass


@dataclass
class Device:
    block: str  # instance path, such as xsa.xsa1
    name: str  # such as xm2
    model: str
    kind: str
    group: str
    w: float
    l: float
    mult: float
    sigma_mv: float = 0.0
    sensitivity: dict = field(default_factory=dict)

    @property
    def path(self):
        return f"{self.block}.{self.name}"

    @property
    def parameter(self):
        return f"@m.{self.path}.m{self.model}[delvto]"

    def contribution(self, configuration):
        return self.sensitivity[configuration] * self.sigma_mv


# PELGROM SIGMA

def pelgrom_sigma_mv(kind, w, l, mult, avt_mv):
    """Threshold sigma as the kit draws it, W (all fingers) and L in um."""
    if w <= 0 or l <= 0 or mult <= 0:
        raise ContributionError(f"device size W {w} L {l} mult {mult} is not positive")
    sigma = avt_mv / math.sqrt(w * l * mult)
    if kind == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    elif kind != "pfet":
        raise ContributionError(f"no mismatch coefficient for device type {kind}")
    return sigma


def squash(text):
    return re.sub(r"\s+", "", text).lower()


def header_parameter(header, name):
    values = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise ContributionError(f"header sets {name} {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise ContributionError(f"header's {name} = {values[0]} is not a number") from None


def subckt_body(text, name):
    match = re.search(
        rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not match:
        return None
    lines = [line for line in match.group(0).splitlines() if not line.lstrip().startswith("*")]
    return squash(" ".join(line.lstrip().lstrip("+") for line in lines))


def read_kit(header_path):
    """Mismatch coefficients (mV um) for each kit device, from the files the header includes."""
    header = Path(header_path).read_text()
    switch = header_parameter(header, "MC_MM_SWITCH")
    if switch != 0:
        raise ContributionError(f"mismatch is on in the header (MC_MM_SWITCH={switch:g}), run with --samples 0")
    factor = header_parameter(header, "mismatch_factor")

    paths = re.findall(r"^\s*\.include\s+[\"']?([^\"'\s]+)", header, re.IGNORECASE | re.MULTILINE)
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text(errors="replace"))
        except OSError as error:
            raise ContributionError(f"header includes {path}, which cannot be read: {error}") from None
    kit = "\n".join(texts)

    coefficients = {}
    for model, kind in KIT_DEVICES.items():
        values = set(re.findall(
            rf"^(?:\+|\.param)?\s*sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", kit, re.IGNORECASE | re.MULTILINE
        ))
        if len(values) != 1:
            raise ContributionError(f"found {len(values)} values of sw_mm_vth0_{model} in the kit, expected one")
        body = subckt_body(kit, model)
        if body is None:
            raise ContributionError(f"the kit defines no subcircuit {model}")
        for expression in KIT_EXPRESSIONS[model]:
            if squash(expression) not in body:
                raise ContributionError(f"the kit's {model} has no '{expression}', so its mismatch is not the one coded here")
        coefficients[kind] = float(values.pop()) * 1e3 * factor
    return coefficients


# NETLIST

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict


TOKEN = re.compile(r"""[^\s=]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)|\S+""")


def cards(text):
    joined = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ContributionError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def parse_instance(card):
    tokens = TOKEN.findall(card)
    positional = [token for token in tokens if "=" not in token]
    if tokens[: len(positional)] != positional or len(positional) < 3:
        raise ContributionError(f"cannot read instance: {card!r}")
    parameters = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        parameters[key.strip()] = value.strip().strip("'\"")
    return Instance(positional[0], positional[1:-1], positional[-1], parameters)


def read_netlist(texts):
    """Top-level instances, and the instances of every subcircuit."""
    top, subckts, current = [], {}, None
    for card in cards("\n".join(texts)):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ContributionError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            subckts[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise ContributionError(".ends without .subckt")
            current = None
        elif words[0].startswith("x"):
            (subckts[current] if current else top).append(parse_instance(card))
    if current is not None:
        raise ContributionError(f"subcircuit {current} is not closed")
    return top, subckts


def number(instance, key, default=None):
    text = instance.parameters.get(key, default)
    if text is None:
        raise ContributionError(f"{instance.name} has no {key}")
    try:
        return float(text)
    except ValueError:
        raise ContributionError(f"{instance.name} has {key}={text}, which is not a plain number") from None


def group_of(cell, gate, kind):
    for group, group_cell, gates, group_kind in GROUPS:
        if cell == group_cell and gate in gates and group_kind in (None, kind):
            return group
    return None


def find_devices(texts, blocks=BLOCKS):
    top, subckts = read_netlist(texts)
    devices = []
    for path, expected_cell, whole in blocks:
        scope, cell = top, None
        for part in path.split("."):
            found = [instance for instance in scope if instance.name == part]
            if len(found) != 1:
                raise ContributionError(f"instance {part} of {path} not found")
            cell = found[0].cell
            if cell not in subckts:
                raise ContributionError(f"{path} is a {cell}, which no netlist defines")
            scope = subckts[cell]
        if cell != expected_cell:
            raise ContributionError(f"{path} is a {cell}, expected {expected_cell}")

        for instance in scope:
            kind = KIT_DEVICES.get(instance.cell)
            if kind is None:
                raise ContributionError(f"{path}.{instance.name} is a {instance.cell}, which has no mismatch coefficient here")
            if len(instance.nodes) != 4:
                raise ContributionError(f"{path}.{instance.name} has {len(instance.nodes)} terminals, expected 4")
            group = group_of(cell, instance.nodes[1], kind)
            if group is None:
                if whole:
                    raise ContributionError(f"{path}.{instance.name} (gate {instance.nodes[1]}) fits no group")
                continue
            devices.append(Device(
                block=path,
                name=instance.name,
                model=instance.cell,
                kind=kind,
                group=group,
                w=number(instance, "w"),
                l=number(instance, "l"),
                mult=number(instance, "mult", "1"),
            ))
    if not devices:
        raise ContributionError("no devices found")
    return devices


# TRIP SEARCH

class Tally:
    def __init__(self, where):
        self.where = where
        self.decisions = 0
        self.unsettled = 0
        self.dv = None
        self.pending = []

    def add(self, voltage, vdd, where):
        self.unsettled += 1
        self.pending.append((self.dv, voltage, where))

    def close(self, trip):
        """Check the unsettled decisions of one search against the trip it found."""
        pending, self.pending = self.pending, []
        for dv, voltage, where in pending:
            if abs(dv - trip) > SETTLE_BAND:
                raise NgspiceError(
                    f"{self.where}: dout unsettled at {voltage:.4g} V, {where}, "
                    f"{abs(dv - trip) * 1e3:.3f} mV from the trip"
                )


def search(decide, center, half_width, steps=None):
    """Trip within center +- half_width, or None where it lies outside."""
    if steps is None:
        steps = round(math.log2(2 * half_width / RESOLUTION))
    offset = find_trip(lambda dv: decide(center + dv), half_width, steps)
    if abs(offset) >= half_width:
        return None
    return center + offset


def nominal_trip(decide):
    coarse = search(decide, 0.0, *COARSE)
    if coarse is None:
        raise ContributionError(f"nominal trip is outside +-{COARSE[0] * 1e3:g} mV")
    fine = search(decide, coarse, FINE)
    if fine is None:
        raise ContributionError(f"trip is not monotonic near {coarse * 1e3:.3f} mV")
    return fine


def shifted_trip(decide, nominal):
    # A search returns the middle of its last step, so centring on the nominal trip's
    # lower edge keeps every search on the nominal trip's grid.
    for half_width in SHIFTED:
        trip = search(decide, nominal - RESOLUTION / 2, half_width)
        if trip is not None:
            return trip
    raise ContributionError(f"trip moved more than {SHIFTED[-1] * 1e3:g} mV")


# WORKER

def read_value(spice, parameter):
    spice.command(f"let delvto_now = {parameter}")
    values = spice.vector("delvto_now")
    spice.command("unlet delvto_now")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise NgspiceError(f"{parameter} reads {values}")
    return values[0]


def set_value(spice, parameter, value):
    spice.command(f"alter {parameter} = {value:.12g}")
    if abs(read_value(spice, parameter) - value) > 1e-12:
        raise NgspiceError(f"{parameter} did not take {value:.12g}")


def measure(job):
    """One worker: its own ngspice, the nominal trips, then a step on each of its devices."""
    index, deck, vdd, devices = job
    tally = Tally(f"worker {index}")
    log_path = Path(deck).parent / f"contribution.{index}.log"
    with open(log_path, "w") as log:
        spice = Ngspice(log)
        for command in SETUP_COMMANDS:
            spice.command(command)
        spice.load(Path(deck))

        def decider(q1, q0):
            def decide(dv):
                tally.decisions += 1
                tally.dv = dv
                return decision(spice, dv, -PRIOR_DV, q1, q0, vdd, tally)[0]
            return decide

        nominal = {}
        for name, q1, q0 in CONFIGURATIONS:
            nominal[name] = nominal_trip(decider(q1, q0))
            tally.close(nominal[name])

        shifts = {}
        for path, parameter in devices:
            try:
                base = read_value(spice, parameter)
                set_value(spice, parameter, base + STEP)
                shifts[path] = {}
                for name, q1, q0 in CONFIGURATIONS:
                    trip = shifted_trip(decider(q1, q0), nominal[name])
                    tally.close(trip)
                    shifts[path][name] = trip - nominal[name]
                set_value(spice, parameter, base)
            except (ContributionError, NgspiceError) as error:
                raise ContributionError(f"{path}: {error}") from None

        # Every device is back at its own delvto, so the trips must be too.
        for name, q1, q0 in CONFIGURATIONS:
            again = search(decider(q1, q0), nominal[name] - RESOLUTION / 2, FINE)
            if again is None or abs(again - nominal[name]) > AGREEMENT:
                raise ContributionError(f"worker {index}: {name} trip did not return after the steps")
            tally.close(again)

    return nominal, shifts, tally.decisions, tally.unsettled


def split(items, parts):
    return [items[start::parts] for start in range(parts)]


def run_workers(deck, vdd, devices, workers):
    jobs = [
        (index, str(deck), vdd, [(device.path, device.parameter) for device in chunk])
        for index, chunk in enumerate(split(devices, workers))
        if chunk
    ]
    # A fresh process for each job, because ngspice cannot be loaded twice in one.
    context = multiprocessing.get_context("spawn")
    try:
        with ProcessPoolExecutor(len(jobs), mp_context=context, max_tasks_per_child=1) as pool:
            results = list(pool.map(measure, jobs))
    except BrokenProcessPool:
        raise ContributionError("a worker died, see contribution.*.log") from None

    nominal = results[0][0]
    for other, _, _, _ in results[1:]:
        for name in nominal:
            if abs(other[name] - nominal[name]) > AGREEMENT:
                raise ContributionError(
                    f"workers disagree on the nominal {name} trip: {nominal[name] * 1e3:.4f} and {other[name] * 1e3:.4f} mV"
                )
    shifts = {}
    for _, part, _, _ in results:
        shifts.update(part)
    decisions = sum(result[2] for result in results)
    unsettled = sum(result[3] for result in results)
    return nominal, shifts, decisions, unsettled


# SUMMARY

def rss(values):
    return math.sqrt(sum(value * value for value in values))


def group_summary(devices, configurations):
    """Per group: root sum of squares and share of the variance in each configuration."""
    totals = {name: rss(device.contribution(name) for device in devices) for name in configurations}
    summary = {}
    for group, _, _, _ in GROUPS:
        members = [device for device in devices if device.group == group]
        if not members:
            continue
        sigma = {name: rss(device.contribution(name) for device in members) for name in configurations}
        share = {name: 100 * sigma[name] ** 2 / totals[name] ** 2 if totals[name] else 0.0 for name in configurations}
        summary[group] = (sigma, share)
    return totals, summary


# WEIGHTS
# A group's weight in a combined configuration against its weight alone is the
# variance-weighted projection of its trip shifts there on its shifts in the
# sub-unit alone: o = weight * alone + residual. A model that gives every group of a
# sub-unit the input pair's weight misses by the difference.

ALONE = {"xsa1": "sa1", "xsa2": "sa2", "xswin": "sa2", "xswout": "sa2", "xlatch": "sa1"}
COMBINED = ("plus", "minus")


def weight(devices, configuration, alone):
    """Weight and residual sigma (mV) of devices in configuration against alone, or None for no weight."""
    sensitivities = [(device.sensitivity[configuration], device.sensitivity[alone], device.sigma_mv) for device in devices]
    base = sum((shift_alone * sigma) ** 2 for _, shift_alone, sigma in sensitivities)
    if base <= 0:
        return None, rss(shift * sigma for shift, _, sigma in sensitivities)
    value = sum(shift * shift_alone * sigma * sigma for shift, shift_alone, sigma in sensitivities) / base
    residual = rss((shift - value * shift_alone) * sigma for shift, shift_alone, sigma in sensitivities)
    return value, residual


def group_weights(devices):
    """Per sub-unit and group: {configuration: (weight, residual)} against the configuration alone."""
    table = {}
    for device in devices:
        instance = device.block.split(".")[-1]
        if instance not in ALONE:
            raise ContributionError(f"{device.path} belongs to no sub-unit")
        table.setdefault((ALONE[instance], device.group), []).append(device)
    result = {}
    for (unit, group), members in table.items():
        result[(unit, group)] = {name: weight(members, name, unit) for name in COMBINED}
    return result


def largest(devices, configurations, count):
    """The largest single contributions over every configuration, largest first."""
    entries = [(device, name) for device in devices for name in configurations]
    entries.sort(key=lambda entry: -abs(entry[0].contribution(entry[1])))
    return entries[:count]


def figure_name(device, configuration):
    return f"c_{configuration}_{device.block.split('.')[-1]}_{device.name.lstrip('x')}_mv"


# REPORT

def write_csv(path, devices, configurations):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(
            ["group", "instance", "device", "type", "w_um", "l_um", "mult", "sigma_vt_mv"]
            + [f"s_{name}" for name in configurations]
            + [f"c_{name}_mv" for name in configurations]
        )
        for device in devices:
            writer.writerow(
                [device.group, device.block, device.name, device.kind, f"{device.w:g}", f"{device.l:g}",
                 f"{device.mult:g}", f"{device.sigma_mv:.4f}"]
                + [f"{device.sensitivity[name]:.5f}" for name in configurations]
                + [f"{device.contribution(name):.4f}" for name in configurations]
            )


def write_table(path, devices, configurations, settings, nominal):
    totals, summary = group_summary(devices, configurations)
    columns = "".join(f"{'s_' + name:>9}" for name in configurations) + "".join(
        f"{'c_' + name:>10}" for name in configurations
    )
    rule = "-" * (47 + 9 * len(configurations) + 10 * len(configurations))
    lines = [
        f"Offset contribution at {settings['SIGNOFF_CORNER']}, vdd {settings['SIGNOFF_VDD']} V, "
        f"delvto step {STEP * 1e3:g} mV on one device at a time, mismatch off",
        "s is the trip shift over the step, c = s * sigma_vt in mV.",
        "",
        "Nominal trip (mV): " + ", ".join(f"{name} {nominal[name] * 1e3:.3f}" for name in configurations),
        "",
        f"{'instance':<12}{'device':<7}{'type':<6}{'W':>6}{'L':>6}{'sigma_vt':>10}" + columns,
        rule,
    ]
    for group, (sigma, share) in summary.items():
        lines.append(group.upper().replace("_", " "))
        for device in devices:
            if device.group != group:
                continue
            lines.append(
                f"{device.block:<12}{device.name:<7}{device.kind:<6}{device.w:>6.2f}{device.l:>6.2f}"
                f"{device.sigma_mv:>10.3f}"
                + "".join(f"{device.sensitivity[name]:>9.4f}" for name in configurations)
                + "".join(f"{device.contribution(name):>10.3f}" for name in configurations)
            )
        lines.append(f"{'  group rss (mV)':<47}{'':>{9 * len(configurations)}}"
                     + "".join(f"{sigma[name]:>10.3f}" for name in configurations))
        lines.append(f"{'  share of variance (%)':<47}{'':>{9 * len(configurations)}}"
                     + "".join(f"{share[name]:>10.1f}" for name in configurations))
        lines.append("")
    lines.append(rule)
    lines.append(f"{'Predicted offset sigma (mV)':<47}{'':>{9 * len(configurations)}}"
                 + "".join(f"{totals[name]:>10.3f}" for name in configurations))
    lines.append("")
    lines.append("Largest single contributions (mV)")
    for device, name in largest(devices, configurations, 10):
        lines.append(f"  {device.path:<20}{name:<7}{device.contribution(name):>8.3f}")
    if all(name in configurations for name in (*ALONE.values(), *COMBINED)):
        lines.append("")
        lines.append("Weight against the sub-unit alone, and what that weight leaves (mV)")
        lines.append(f"  {'sub-unit':<10}{'group':<18}{'w plus':>9}{'left':>8}{'w minus':>9}{'left':>8}")
        for (unit, group), values in group_weights(devices).items():
            cells = ""
            for name in COMBINED:
                value, residual = values[name]
                cells += (f"{value:>9.3f}" if value is not None else f"{'-':>9}") + f"{residual:>8.3f}"
            lines.append(f"  {unit:<10}{group:<18}{cells}")
    Path(path).write_text("\n".join(lines) + "\n")
    return totals, summary


# SETUP

def read_environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise ContributionError("missing environment: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in ENVIRONMENT}

    if not Path(settings["SIGNOFF_DIR"]).is_dir():
        raise ContributionError(f"SIGNOFF_DIR {settings['SIGNOFF_DIR']} is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise ContributionError(f"{name} {settings[name]} is not a file")
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise ContributionError(f"SIGNOFF_VDD {settings['SIGNOFF_VDD']} is not a number") from None
    if settings["vdd"] <= 0:
        raise ContributionError(f"SIGNOFF_VDD {settings['vdd']} is not positive")

    fixture = Path(os.environ.get(FIXTURE_OVERRIDE) or FIXTURE).resolve()
    if not fixture.is_file():
        raise ContributionError(f"fixture {fixture} is missing")
    settings["fixture"] = fixture

    text = os.environ.get(WORKERS_VARIABLE, str(DEFAULT_WORKERS))
    if not text.isdigit() or int(text) < 1:
        raise ContributionError(f"{WORKERS_VARIABLE}={text} is not a positive whole number")
    settings["workers"] = int(text)
    return settings


def write_deck(settings):
    deck = Path(settings["SIGNOFF_DIR"]).resolve() / "contribution.sp"
    includes = (
        Path(settings["SIGNOFF_HEADER"]).resolve(),
        settings["netlist"],
        settings["fixture"],
    )
    lines = [
        f"contribution bench corner {settings['SIGNOFF_CORNER']} vdd {settings['SIGNOFF_VDD']}",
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
    start = time.monotonic()
    coefficients = read_kit(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"]).resolve()
    settings["netlist"] = netlist
    if os.environ.get(WIRE_LOADS):
        loaded = add_loads(netlist.read_text(), read_loads(Path(os.environ[WIRE_LOADS]).read_text()))
        settings["netlist"] = Path(settings["SIGNOFF_DIR"]).resolve() / "cells_wired.spice"
        settings["netlist"].write_text(loaded)
    devices = find_devices([settings["netlist"].read_text(), settings["fixture"].read_text()])
    for device in devices:
        device.sigma_mv = pelgrom_sigma_mv(device.kind, device.w, device.l, device.mult, coefficients[device.kind])

    deck = write_deck(settings)
    workers = min(settings["workers"], len(devices))
    nominal, shifts, decisions, unsettled = run_workers(deck, settings["vdd"], devices, workers)

    configurations = [name for name, _, _ in CONFIGURATIONS]
    for device in devices:
        device.sensitivity = {name: shifts[device.path][name] / STEP for name in configurations}

    folder = Path(settings["SIGNOFF_DIR"])
    write_csv(folder / "contribution.csv", devices, configurations)
    totals, summary = write_table(folder / "contribution.txt", devices, configurations, settings, nominal)

    for name in configurations:
        print(f"sigma_{name}_mv = {totals[name]:.4f}")
    for group, (sigma, _) in summary.items():
        for name in configurations:
            print(f"{group}_{name}_mv = {sigma[name]:.4f}")
    for device, name in largest(devices, configurations, 10):
        print(f"{figure_name(device, name)} = {device.contribution(name):.4f}")
    for (unit, group), values in group_weights(devices).items():
        for name, (value, residual) in values.items():
            if value is not None:
                print(f"weight_{unit}_{group}_{name} = {value:.4f}")
            print(f"left_{unit}_{group}_{name}_mv = {residual:.4f}")
    print(f"devices = {len(devices)}")
    print(f"decisions = {decisions}")
    print(f"unsettled_decisions = {unsettled}")
    print(f"elapsed_s = {time.monotonic() - start:.1f}")


def main():
    try:
        run(read_environment())
    except (ContributionError, NgspiceError, WireLoadError, OSError) as error:
        print(f"contribution: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
