#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "readpath.limits.toml"
BENCHES = ("sense", "column", "offset")
MESSAGES = {"column": "column_check: ", "offset": "offset: "}
FIGURE = re.compile(r"(\w+) = (\S+)")


class TableError(Exception):
    pass


def read_figures(log, message):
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


# heading, bench, specification row or figure of the bench's own log, reduction
COLUMNS = (
    ("se to dout (ns)", "sense", "sense_delay", max),
    ("Energy (fJ)", "sense", "sense_energy", max),
    ("Read errors", "column", "function", max),
    ("Access (ns)", "column", "read_access", max),
    ("Power (mW)", "column", "read_power", max),
    ("Least at se (mV)", "column", "min_diff_mv", min),
    ("Errors at 1.4 V", "column", "read_low_supply", max),
    ("Sigma pre (mV)", "offset", "offset_sigma_pre", max),
    ("Sigma post (mV)", "offset", "offset_sigma_post", max),
    ("Trim fails", "offset", "trim_fail", sum),
)


# LIMITS

def read_limits(path=LIMITS):
    """Bounds of each specification row, and whether the row holds at every corner."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    limits = {}
    for row in rows:
        # A row cut to fewer corners with a reason is not binding beyond them.
        everywhere = "reason" not in row
        limits[row["name"]] = (row.get("min"), row.get("max"), everywhere, bool(row.get("stretch")))
    return limits


def outside(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


# RUN FOLDERS

def read_rows(folder):
    """Values of each row of one signoff sim folder, as signoff judged the runs."""
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except OSError as error:
        raise TableError(str(error)) from None
    values = {}
    for entry in table:
        try:
            number = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path}: unreadable row {entry}") from None
        if not math.isfinite(number):
            raise TableError(f"{path}: {entry['row']} is {entry['value']}")
        values.setdefault(entry["row"], []).append(number)
    return values


def run_folders(folder, bench, corner):
    """The bench's runs at the corner itself, each sample of it, and none at another supply."""
    runs = folder / "spec" / bench
    return sorted(path for path in runs.glob(f"{corner}*")
                  if path.name == corner or path.name.removeprefix(corner + "_sample_").isdigit())


def bench_figure(folder, bench, corner, name):
    values = []
    for run in run_folders(folder, bench, corner):
        log = run / ("post.log" if bench == "column" else "command.log")
        try:
            figures = read_figures(log, MESSAGES[bench])
        except OSError as error:
            raise TableError(str(error)) from None
        except TableError as error:
            raise TableError(f"{log}: {error}") from None
        if name not in figures:
            raise TableError(f"{log}: no {name}")
        values.append(figures[name])
    if not values:
        raise TableError(f"no {bench} runs at {corner} in {folder}")
    return values


def said(output, row):
    """What signoff sim printed about a row, from its saved output, or ''."""
    try:
        lines = output.read_text().splitlines()
    except OSError:
        return ""
    return "".join(f" ({line.strip()})" for line in lines if line.startswith(f"row {row},"))


def collect(folder, corners, limits):
    """Returns {corner: {heading: (value, note)}} and the failures. A note is '' or says how a value stands."""
    table, failures = {}, []
    for corner in corners:
        cells = table[corner] = {}
        rows = {}
        for bench in BENCHES:
            try:
                rows[bench] = read_rows(folder / corner / bench)
            except TableError as error:
                failures.append(f"{corner} {bench}: {error}")
                rows[bench] = {}

        for heading, bench, name, reduce in COLUMNS:
            try:
                if name not in limits:
                    value = reduce(bench_figure(folder / corner / bench, bench, corner, name))
                elif name in rows[bench]:
                    value = reduce(rows[bench][name])
                else:
                    raise TableError(f"no value of {name}" + said(folder / corner / f"{bench}.txt", name))
            except TableError as error:
                failures.append(f"{corner} {heading}: {error}")
                cells[heading] = (None, "no value")
                continue

            note = ""
            if name in limits:
                low, high, everywhere, stretch = limits[name]
                if outside(value, low, high):
                    note = "missed" if everywhere and not stretch else "beyond the typical limit" if not everywhere else "missed, stretch"
            cells[heading] = (value, note)
    return table, failures


# TABLE

def format_table(table, limits):
    headings = [heading for heading, *_ in COLUMNS]
    bounds = []
    for _, _, name, _ in COLUMNS:
        if name not in limits:
            bounds.append("")
            continue
        low, high, everywhere, stretch = limits[name]
        words = " ".join(word for word in (f"min {low:g}" if low is not None else "", f"max {high:g}" if high is not None else "") if word)
        bounds.append(words + " (tt)" * (not everywhere) + " (stretch)" * stretch)

    lines = ["| Crossing | " + " | ".join(headings) + " |", "|---" * (len(headings) + 1) + "|",
             "| limit | " + " | ".join(bounds) + " |"]
    for corner, cells in table.items():
        words = []
        for heading in headings:
            value, note = cells[heading]
            text = "no value" if value is None else f"{value:.4g}"
            words.append(text + f" ({note})" * bool(note and value is not None))
        lines.append(f"| {corner} | " + " | ".join(words) + " |")
    return "\n".join(lines)


def misses(table):
    return [f"{corner}: {heading} {value:.4g}, {note}" for corner, cells in table.items()
            for heading, (value, note) in cells.items() if value is not None and note]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the sense, column and offset benches at each crossing")
    parser.add_argument("folder", type=Path, help="one folder a crossing, each with one signoff sim folder a bench")
    parser.add_argument("corners", nargs="+", help="crossings in table order")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    options = parser.parse_args(arguments)

    try:
        limits = read_limits(options.limits)
        table, failures = collect(options.folder, options.corners, limits)
    except TableError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    print(format_table(table, limits))
    for line in misses(table):
        print(line)
    for failure in failures:
        print(f"crossings: failed: {failure}", file=sys.stderr)
    return int(bool(failures))


if __name__ == "__main__":
    sys.exit(main())
