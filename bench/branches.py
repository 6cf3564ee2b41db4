#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wire_loads import WireLoadError, add_loads, read_loads

ROOT = Path(__file__).resolve().parent.parent
SENSE_DECK = ROOT / "bench" / "sense.sp"

# The first SA1+SA2 decision of the sense bench, from se rising to the end of the reset.
WINDOW_NS = (5.9, 9.8)
WIRE_LOADS = "WIRE_LOADS"  # a file of estimated wire loads put on the schematic, for the charge budget
SPLIT_CELLS = ("sa_half", "input_switch", "swap_switch", "sense_gate", "cfg_cell")
AMPLIFIER = "xsa"
TOP = "sense_amp"
SUPPLY = "vdd"


class BenchError(Exception):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Branch:
    probe: str  # ngspice path of the branch source, such as xsa.xsa1.vb_xm8
    device: str  # such as xsa1_xm8
    node: str  # flat net that the device feeds from the supply, such as xsa1_xp


def subcircuits(lines):
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "lines": []}
        elif words and words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(words)
    return cells


def fed_node(terminals):
    """The diffusion terminal a supply-side device charges, or 'body' where only its well is on the supply."""
    drain, _, source, _ = terminals
    if drain == SUPPLY and source != SUPPLY:
        return source
    if source == SUPPLY and drain != SUPPLY:
        return drain
    return "body" if SUPPLY not in (drain, source) else SUPPLY


def split_supply(text):
    """Give every amplifier device on the supply its own zero-volt branch.

    The amplifier is either the schematic, whose devices sit in the listed cells, or
    a flat extraction, whose devices sit in sense_amp itself. Each branch is named by
    the flat net it feeds, as the extraction names it."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    if TOP not in cells:
        raise BenchError(f"no subcircuit {TOP}")
    instances = {}
    for words in cells[TOP]["lines"]:
        if words and words[0][0] in "xX" and words[-1] in SPLIT_CELLS:
            instances.setdefault(words[-1], []).append((words[0].lower(), words[1:-1]))
    flat = not instances

    out, cell, branches = [], None, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if (words[1] == TOP if flat else words[1] in SPLIT_CELLS) else None
            out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            cell = None
        if cell and words and words[0][0] in "xXmM" and len(words) > 5 and words[-1] not in SPLIT_CELLS:
            terminals = words[1:5]
            if SUPPLY in terminals:
                device = words[0].lower()
                local = fed_node(terminals)
                words[1:5] = [f"vdd_{device}" if terminal == SUPPLY else terminal for terminal in terminals]
                out.append(" ".join(words))
                out.append(f"vb_{device} {SUPPLY} vdd_{device} 0")
                if flat:
                    branches.append(Branch(f"{AMPLIFIER}.vb_{device}", device, local))
                else:
                    ports = cells[cell]["ports"]
                    for instance, nets in instances.get(cell, []):
                        if local in ("body", SUPPLY):
                            node = local
                        else:
                            node = nets[ports.index(local)] if local in ports else f"{instance}_{local}"
                        branches.append(Branch(f"{AMPLIFIER}.{instance}.vb_{device}", f"{instance}_{device}", node))
                continue
        out.append(line)
    # A cell can be defined twice in the cells file, and both copies are split the same way.
    branches = list({branch.probe: branch for branch in branches}.values())
    if not branches:
        raise BenchError("no supply branch found in the amplifier")
    if not flat:
        missing = [name for name in SPLIT_CELLS if name not in instances]
        if missing:
            raise BenchError("no instance of " + ", ".join(missing) + f" in {TOP}")
    return "\n".join(out) + "\n", branches


def sense_body():
    text = SENSE_DECK.read_text()
    start = text.find("\n.control")
    if start < 0:
        raise BenchError(f"{SENSE_DECK} has no control block")

    # The fixtures' include is relative to the bench folder. The listed cells already hold them.
    lines = text[:start].splitlines()
    kept = [line for line in lines if not re.match(r"\s*\.include\s+\S*fixtures\.spice", line, re.IGNORECASE)]
    if len(kept) != len(lines) - 1:
        raise BenchError(f"{SENSE_DECK} should include its fixtures once")
    return "\n".join(kept) + "\n"


def write_deck(directory, header, netlist, branches):
    first, last = WINDOW_NS
    control = [
        ".control",
        "set num_threads=1",
        "tran 10p 10n",
        f"meas tran total integ i(vsa) from={first}n to={last}n",
        "echo \"branch total = $&total\"",
    ]
    for index, branch in enumerate(branches):
        control.append(f"meas tran b{index} integ i(v.{branch.probe}) from={first}n to={last}n")
        control.append(f"echo \"branch {index} = $&b{index}\"")
    control += [".endc", ".end"]
    deck = directory / "branches.sp"
    deck.write_text(
        "branch breakdown of the amplifier supply\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        + "\n".join(sense_body().splitlines()[1:]) + "\n"
        + "\n".join(control) + "\n"
    )
    return deck


def node_charges(branches, charges):
    """Charge (fC) per fed node, in the order the nodes first appear."""
    nodes = {}
    for branch, charge in zip(branches, charges):
        nodes[branch.node] = nodes.get(branch.node, 0.0) + charge
    return nodes


# MAIN

def run():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"missing environment: {name}")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if os.environ.get(WIRE_LOADS):
        netlist = add_loads(netlist, read_loads(Path(os.environ[WIRE_LOADS]).read_text()))
    netlist, branches = split_supply(netlist)
    split = directory / "cells_split.spice"
    split.write_text(netlist)
    deck = write_deck(directory, Path(os.environ["SIGNOFF_HEADER"]).resolve(), split, branches)

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    (directory / "branches.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|failed", result.stdout + result.stderr, re.M):
        raise BenchError("ngspice failed, see branches.log")

    printed = {}
    for match in re.finditer(r"^branch (\S+) = (\S+)", result.stdout, re.M):
        printed[match.group(1)] = float(match.group(2))
    if "total" not in printed:
        raise BenchError("the supply's charge was not printed")
    missing = [str(index) for index in range(len(branches)) if str(index) not in printed]
    if missing:
        raise BenchError(f"{len(missing)} of {len(branches)} branch charges were not printed")
    charges = [printed[str(index)] * 1e15 for index in range(len(branches))]

    total = -printed["total"] * 1e15
    print(f"total_fc = {total:.2f}")
    print(f"total_fj = {total * vdd:.2f}")
    if not branches[0].probe.count(".") == 1:
        for branch, charge in zip(branches, charges):
            print(f"{branch.device}_fc = {charge:.3f}")
    for node, charge in node_charges(branches, charges).items():
        print(f"node_{node}_fc = {charge:.3f}")
    print(f"branches_fc = {sum(charges):.2f}")


def main():
    try:
        run()
    except (BenchError, WireLoadError, OSError, ValueError) as error:
        print(f"branches: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
