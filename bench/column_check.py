#!/usr/bin/env python3

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

import column_plan

WAVEFORMS = "column.txt"


class CheckError(Exception):
    pass


# WAVEFORM FILE

def read_waveforms(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise CheckError(f"{path} holds no waveform")

    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CheckError(f"{path} line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path} line {number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns.get("time")
    if time is None:
        raise CheckError(f"{path} has no time column")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise CheckError(f"{path}: time goes backwards")
    return columns


def signal(columns, node):
    for name in (f"v({node})", node):
        if name in columns:
            return columns[name]
    raise CheckError(f"no waveform of {node}")


# WAVEFORM HELPERS

def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise CheckError(f"{at * 1e9:.3f} ns lies outside the waveform")
    index = bisect_left(time, at)
    if index == 0 or time[index] == at:
        return values[index]
    fraction = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] where the signal crosses level in the given direction."""
    first = max(bisect_left(time, start), 1)
    for index in range(first, len(time)):
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            crossed = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= crossed <= stop:
                return crossed
    return None


# READ CHECK

def check(reads, columns, vdd):
    """Return (errors, worst access in ns, least differential at se in mV, notes)."""
    time = columns["time"]
    dout = signal(columns, "dout")
    se = signal(columns, "se")
    sbl, sblb = signal(columns, "sbl"), signal(columns, "sblb")
    high, low = 0.9 * vdd, 0.1 * vdd

    errors, access, least, notes = 0, [], None, []
    previous = None
    for read in reads:
        start = read["start_ns"] * 1e-9
        end = start + column_plan.PERIOD_NS * 1e-9
        wordline = signal(columns, f"wl{read['row']}")
        where = f"read of row {read['row']} column {read['column']} in {read['config']}"

        # data out at the sample time
        level = value_at(time, dout, column_plan.sample_ns(read) * 1e-9)
        if (read["data"] == 1 and level <= high) or (read["data"] == 0 and level >= low):
            errors += 1
            notes.append(f"{where}: data out {level:.3f} V for a {read['data']}")

        # access, from the wordline's 50% point to data out within 10% of its rail
        rise = crossing(time, wordline, vdd / 2, True, start, end)
        if rise is None:
            raise CheckError(f"{where}: wordline never rises")
        before = value_at(time, dout, rise)
        flips = read["data"] != previous if previous is not None else (before > vdd / 2) != (read["data"] == 1)
        if flips:
            settled = crossing(time, dout, high if read["data"] else low, bool(read["data"]), rise, end)
            if settled is None:
                access.append((end - rise) * 1e9)
                notes.append(f"{where}: data out not within 10% of its rail in the cycle")
            else:
                access.append((settled - rise) * 1e9)
        previous = read["data"]

        # sense-line differential at se, positive when it points to the stored bit
        strobe = crossing(time, se, vdd / 2, True, start, end)
        if strobe is None:
            raise CheckError(f"{where}: se never rises")
        differential = value_at(time, sbl, strobe) - value_at(time, sblb, strobe)
        margin = (differential if read["data"] else -differential) * 1e3
        least = margin if least is None else min(least, margin)

    if not access:
        raise CheckError("no read changed data out, so no access time was measured")
    return errors, max(access), least, notes


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"column_check: error: SIGNOFF_DIR and SIGNOFF_VDD are needed ({error})", file=sys.stderr)
        return 1
    try:
        columns = read_waveforms(Path(folder) / WAVEFORMS)
        errors, access, least, notes = check(column_plan.reads(), columns, vdd)
    except CheckError as error:
        print(f"column_check: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"column_check: {note}", file=sys.stderr)
    print(f"read_errors = {errors}")
    print(f"access_ns = {access:.4f}")
    print(f"min_diff_mv = {least:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
