#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SENSE_DECK = ROOT / "bench" / "sense.sp"

# The first SA1+SA2 decision of the sense bench, from se rising to the end of the reset.
WINDOW_NS = (5.9, 9.8)
SPLIT_CELLS = ("sa_half", "swap_switch", "sense_gate", "cfg_cell")
AMPLIFIER = "xsa"
INSTANCES = {
    "sa_half": ("xsa1", "xsa2"),
    "swap_switch": ("xswin", "xswout"),
    "sense_gate": ("xgate",),
    "cfg_cell": ("xcfg0", "xcfg1"),
}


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


def split_supply(text):
    """Give every device of the amplifier's cells its own zero-volt supply branch."""
    out, cell, branches = [], None, {}
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if words[1] in SPLIT_CELLS else None
            out.append(line)
            continue
        if words and words[0].lower() == ".ends":
            cell = None
        if cell and words and words[0][0] in "xXmM" and len(words) > 5:
            terminals = words[1:5]
            if "vdd" in terminals:
                device = words[0].lower()
                node = f"vdd_{device}"
                words[1:5] = [node if terminal == "vdd" else terminal for terminal in terminals]
                out.append(" ".join(words))
                out.append(f"vb_{device} vdd {node} 0")
                branches.setdefault(cell, []).append(device)
                continue
        out.append(line)
    missing = [name for name in SPLIT_CELLS if name not in branches]
    if missing:
        raise BenchError("no supply branch found in " + ", ".join(missing))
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
    names = []
    for cell, devices in branches.items():
        for instance in INSTANCES[cell]:
            for device in devices:
                names.append(f"{instance}.{device}")
    first, last = WINDOW_NS
    control = [
        ".control",
        "set num_threads=1",
        "tran 10p 10n",
        f"meas tran total integ i(vsa) from={first}n to={last}n",
        "echo \"branch total = $&total\"",
    ]
    for index, name in enumerate(names):
        instance, device = name.split(".")
        control.append(f"meas tran b{index} integ i(v.{AMPLIFIER}.{instance}.vb_{device}) from={first}n to={last}n")
        control.append(f"echo \"branch {name} = $&b{index}\"")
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


# MAIN

def run():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"missing environment: {name}")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    netlist, branches = split_supply(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    split = directory / "cells_split.spice"
    split.write_text(netlist)
    deck = write_deck(directory, Path(os.environ["SIGNOFF_HEADER"]).resolve(), split, branches)

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    (directory / "branches.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|failed", result.stdout + result.stderr, re.M):
        raise BenchError("ngspice failed, see branches.log")

    charges = {}
    for match in re.finditer(r"^branch (\S+) = (\S+)", result.stdout, re.M):
        charges[match.group(1)] = float(match.group(2))
    if "total" not in charges or len(charges) < 2:
        raise BenchError("no branch charge was printed")

    total = -charges.pop("total") * 1e15
    print(f"total_fc = {total:.2f}")
    print(f"total_fj = {total * vdd:.2f}")
    groups = {}
    for name, charge in charges.items():
        instance = name.split(".")[0]
        groups[instance] = groups.get(instance, 0.0) + charge * 1e15
        print(f"{name.replace('.', '_')}_fc = {charge * 1e15:.3f}")
    for instance, charge in groups.items():
        print(f"{instance}_fc = {charge:.2f}")
    print(f"branches_fc = {sum(groups.values()):.2f}")


def main():
    try:
        run()
    except (BenchError, OSError, ValueError) as error:
        print(f"branches: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
