#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CONFIGURATIONS = ("plus", "minus", "sa1", "sa2")
STEP_MV = 0.25  # one bisection step of the offset bench
FIGURE = re.compile(r"(\w+) = (\S+)")
MESSAGE = "offset: "


class TableError(Exception):
    pass


# RUN FOLDERS

def read_point(folder):
    """Return the condition and the sample number from the first line of a run's header, '* tt sample 3'."""
    try:
        first = (folder / "header.spice").read_text().partition("\n")[0]
    except OSError as error:
        raise TableError(f"{folder}: {error}") from None
    words = first.removeprefix("*").split()
    if not words:
        raise TableError(f"{folder}/header.spice names no corner")
    if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
        return " ".join(words[:-2]), int(words[-1])
    return " ".join(words), None


def read_figures(log, message=MESSAGE):
    """Figures of one run's log. Anything but a figure or a message of the bench fails the run."""
    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        if line.startswith(message):
            if line.startswith(message + "error:"):
                raise TableError(line)
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise TableError(f"line {number} is not a figure: {line.strip()[:80]!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise TableError(f"line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"line {number}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    return figures


def read_run(folder):
    try:
        figures = read_figures(folder / "command.log")
    except OSError as error:
        raise TableError(str(error)) from None
    missing = [f"{name}_shift_mv" for name in CONFIGURATIONS if f"{name}_shift_mv" not in figures]
    if missing:
        raise TableError("no " + ", ".join(missing))
    return figures


# TABLE

def collect(runs, corners=None, samples=None):
    """Largest shift of each configuration at each condition, over the runs in the folder.

    Returns (rows, failures). A run that failed, a condition short of runs and a
    named corner without runs are failures."""
    folders = sorted(path.parent for path in Path(runs).glob("*/header.spice"))
    if not folders:
        raise TableError(f"no runs in {runs}")

    rows, failures = {}, []
    for folder in folders:
        condition, seed = read_point(folder)
        row = rows.setdefault(condition, {"runs": 0, "seeds": set(), "unsettled": 0,
                                          "shifts": dict.fromkeys(CONFIGURATIONS, 0.0)})
        try:
            figures = read_run(folder)
        except TableError as error:
            failures.append(f"{folder.name}: {error}")
            continue
        row["runs"] += 1
        row["seeds"].add(seed)
        row["unsettled"] += int(figures.get("unsettled_decisions", 0))
        for name in CONFIGURATIONS:
            row["shifts"][name] = max(row["shifts"][name], abs(figures[f"{name}_shift_mv"]))

    order = list(corners) if corners else sorted(rows)
    for corner in order:
        if corner not in rows:
            failures.append(f"{corner}: no runs")
    for condition, row in rows.items():
        wanted = 1 if samples == 0 else samples
        if wanted is not None and row["runs"] < wanted:
            failures.append(f"{condition}: {row['runs']} good runs of {wanted}")
        if samples == 0 and row["seeds"] - {None}:
            failures.append(f"{condition}: a run has a seed, and none was wanted")
    ordered = {condition: rows[condition] for condition in order if condition in rows}
    ordered.update({condition: row for condition, row in rows.items() if condition not in ordered})
    return ordered, failures


def format_table(rows):
    lines = [
        "| Corner | Runs | " + " | ".join(CONFIGURATIONS) + " | Largest (mV) | Within one step | Unsettled |",
        "|---" * (len(CONFIGURATIONS) + 5) + "|",
    ]
    for condition, row in rows.items():
        if not row["runs"]:
            lines.append(f"| {condition} | 0 | " + " | ".join(["failed"] * len(CONFIGURATIONS)) + " | | | |")
            continue
        largest = max(row["shifts"].values())
        shifts = " | ".join(f"{row['shifts'][name]:.3f}" for name in CONFIGURATIONS)
        within = "yes" if largest <= STEP_MV + 1e-9 else "no"
        lines.append(f"| {condition} | {row['runs']} | {shifts} | {largest:.3f} | {within} | {row['unsettled']} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Largest trip shift after a 1 against after a 0, by corner and configuration")
    parser.add_argument("runs", type=Path, help="the bench's folder of runs, such as build/prior-one/spec/previous_read")
    parser.add_argument("--corners", help="corners in table order, with commas; each must have runs")
    parser.add_argument("--samples", type=int, help="runs wanted at each corner, 0 for one run without mismatch")
    options = parser.parse_args(arguments)

    try:
        corners = options.corners.split(",") if options.corners else None
        rows, failures = collect(options.runs, corners, options.samples)
    except TableError as error:
        print(f"shift_table: error: {error}", file=sys.stderr)
        return 1

    print(format_table(rows))
    for failure in failures:
        print(f"shift_table: failed: {failure}", file=sys.stderr)
    return int(bool(failures))


if __name__ == "__main__":
    sys.exit(main())
