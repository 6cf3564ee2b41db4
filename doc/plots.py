#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")

# sense bench measures, two edges a configuration
DELAYS = {
    "SA1+SA2": ("d1", "d2"),
    "SA1-SA2": ("d3", "d4"),
    "SA1": ("d5", "d6"),
    "SA2": ("d7", "d8"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class PlotError(Exception):
    pass


# RUN RESULTS

def read_figures(path, names):
    """Return the first value printed under each name in a run log."""
    if not path.is_file():
        raise PlotError(f"missing run log: {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names or match.group(1) in figures:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no value for {', '.join(missing)}")
    return figures


def read_offsets(run, names):
    """Offset figures by corner, one dict a sample, in seed order."""
    folder = run / "spec" / "offset"
    if not folder.is_dir():
        raise PlotError(f"missing offset runs: {folder}")
    samples = {}
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            corner, seed = match.group(1), int(match.group(2))
            samples.setdefault(corner, []).append((seed, read_figures(path / "command.log", names)))
    for corner in CORNERS:
        if corner not in samples:
            raise PlotError(f"no offset samples at {corner}")
    return {corner: [figures for _, figures in sorted(found)] for corner, found in samples.items()}


def read_delays(run):
    names = [name for pair in DELAYS.values() for name in pair]
    delays = {}
    for corner in CORNERS:
        figures = read_figures(run / "spec" / "sense" / corner / "run.log", names)
        delays[corner] = {
            configuration: max(figures[rise], figures[fall]) * 1e9
            for configuration, (rise, fall) in DELAYS.items()
        }
    return delays


def worst_corner(offsets, name):
    """Corner with the largest sample sigma of one figure; the first in corner order on a tie."""
    sigmas = {}
    for corner in CORNERS:
        values = [sample[name] for sample in offsets[corner]]
        if len(values) < 2:
            raise PlotError(f"{corner}: {len(values)} samples of {name}, a sigma needs two")
        sigmas[corner] = statistics.stdev(values)
    return max(CORNERS, key=lambda corner: (sigmas[corner], -CORNERS.index(corner)))


# PLOTS

def plot_offsets(offsets, corner, path):
    import matplotlib.pyplot as plot

    before = [sample["plus_mv"] for sample in offsets[corner]]
    after = [sample["best_mv"] for sample in offsets[corner]]
    span = max(abs(value) for value in before + after)
    bins = [step - span - 1 for step in range(0, int(2 * span) + 4, 2)]

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(before, bins=bins, alpha=0.6, label=f"SA1+SA2, sigma {statistics.stdev(before):.1f} mV")
    axes.hist(after, bins=bins, alpha=0.6, label=f"held pick, sigma {statistics.stdev(after):.1f} mV")
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset before and after the search, {corner}, {len(before)} seeds", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_delays(delays, path):
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    width = 0.2
    for index, configuration in enumerate(DELAYS):
        positions = [corner + (index - 1.5) * width for corner in range(len(CORNERS))]
        axes.bar(positions, [delays[corner][configuration] for corner in CORNERS], width, label=configuration)
    axes.axhline(1.2, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylim(0, 1.5)
    axes.set_ylabel("se to data out (ns)")
    axes.set_title("Slower edge of data out, 50 mV input", fontsize=10)
    axes.legend(fontsize=7, ncol=4, loc="upper center")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_dv_fail(offsets, path):
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(5, 3.2), dpi=100)
    for corner_index, corner in enumerate(CORNERS):
        values = [sample["dv_fail_mv"] for sample in offsets[corner]]
        axes.plot([corner_index] * len(values), values, "o", color="tab:blue", alpha=0.4, markersize=4)
        axes.plot([corner_index], [max(values)], "_", color="black", markersize=16)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("dv_fail (mV)")
    axes.set_title("Differential for a 1e-9 read failure rate (estimate)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from one signoff run of the read path")
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/readpath")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    options = parser.parse_args(arguments)

    try:
        offsets = read_offsets(options.run, ("plus_mv", "best_mv", "dv_fail_mv"))
        delays = read_delays(options.run)
        corner = worst_corner(offsets, "plus_mv")
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    plot_offsets(offsets, corner, options.out / "offset_search.png")
    plot_delays(delays, options.out / "sense_delay.png")
    plot_dv_fail(offsets, options.out / "dv_fail.png")
    print(f"plots: offset histograms at {corner}, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
