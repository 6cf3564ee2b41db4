#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

FIGURES = ("plus_mv", "minus_mv", "sa1_mv", "sa2_mv", "best_mv", "model_error_mv")
MODEL_LIMITS_MV = (1.2, 2.0)  # the plan's worst case and the specification's row
LINE = re.compile(r"^(\w+) = (\S+)$")


class FitError(Exception):
    pass


# SAMPLES

def read_sample(log):
    values = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise FitError(f"{log}: missing " + ", ".join(missing))
    return values


def read_run(folder, corner):
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 3:
        raise FitError(f"{folder}: {len(logs)} samples at {corner}, at least 3 are needed")
    return [read_sample(log) for log in logs]


# STATISTICS

def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise FitError("the sub-units' trips are degenerate, no fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def linear_fit(target, first, second):
    """Least squares of target on first, second and a constant: weights, offset, residuals."""
    columns = (first, second, [1.0] * len(target))
    normal = [[sum(a * b for a, b in zip(left, right)) for right in columns] for left in columns]
    moments = [sum(a * b for a, b in zip(column, target)) for column in columns]
    weight_first, weight_second, offset = solve(normal, moments)
    residuals = [t - weight_first * a - weight_second * b - offset for t, a, b in zip(target, first, second)]
    return weight_first, weight_second, offset, residuals


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


# MAIN

def report(samples):
    columns = {name: [sample[name] for sample in samples] for name in FIGURES}
    figures = {f"sigma_{name[:-3]}_mv": sigma(columns[name]) for name in FIGURES}
    figures["sa2_over_sa1"] = figures["sigma_sa2_mv"] / figures["sigma_sa1_mv"]
    figures["pre_over_post"] = figures["sigma_plus_mv"] / figures["sigma_best_mv"]
    for name in ("plus", "minus"):
        first, second, offset, residuals = linear_fit(columns[f"{name}_mv"], columns["sa1_mv"], columns["sa2_mv"])
        figures[f"{name}_weight_sa1"] = first
        figures[f"{name}_weight_sa2"] = second
        figures[f"{name}_fit_offset_mv"] = offset
        figures[f"{name}_fit_rms_mv"] = rms(residuals)
        figures[f"{name}_fit_max_mv"] = max(abs(value) for value in residuals)
    # the model's own error, which no fit on these samples enters
    errors = columns["model_error_mv"]
    figures["model_error_max_mv"] = max(errors)
    figures["model_error_rms_mv"] = rms(errors)
    for limit in MODEL_LIMITS_MV:
        figures[f"model_over_{limit:g}_mv".replace(".", "_")] = sum(1 for value in errors if value > limit)
    figures["samples"] = len(samples)
    return figures


def main(argv):
    if len(argv) != 3:
        print("usage: fit.py RUN_FOLDER CORNER", file=sys.stderr)
        return 2
    try:
        figures = report(read_run(argv[1], argv[2]))
    except (FitError, OSError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
