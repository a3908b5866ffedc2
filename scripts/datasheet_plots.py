#!/usr/bin/env python3
"""The datasheet's plots of energy against VL and of the offset, from recorded runs."""

import argparse
import csv
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phase_sweep  # noqa: E402

GENERATOR = "scripts/datasheet_plots.py (make datasheet-plots)"
ENERGY_PNG = "datasheet_energy.png"
OFFSET_PNG = "datasheet_offset.png"
ENERGY_LIMIT_FJ = 750
ENERGY_LIMIT_VL = 0.40
SIZE_INCHES = (6.0, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# reading signoff's records

def read_values(folder):
    """(path, [(row, where, value text)]) from a run folder's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        rows = []
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise PlotError(f"{path}, line {number}: wrong number of fields")
            rows.append((line["row"], line["where"], line["value"]))
    return path, rows


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}: {what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {what} has no figure ({text!r})")
    return value


def corner_and_vl(where, path):
    """'tt vl=0.4' gives ('tt', 0.4)."""
    fields = where.split()
    settings = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise PlotError(f"{path}: unreadable point {where!r}")
        settings[name] = value
    if not fields or "vl" not in settings:
        raise PlotError(f"{path}: point {where!r} names no corner and vl")
    try:
        return fields[0], phase_sweep.spice_number(settings["vl"])
    except ValueError:
        raise PlotError(f"{path}: unreadable vl in {where!r}") from None


# energy against VL

def energy_points(folder, corner="tt"):
    """[(vl, energy_fj, errors)] at one corner, lowest VL first.

    The energy comes from the energy_per_bit row and the errors from every errors row at the
    same point, which must agree.
    """
    path, rows = read_values(folder)
    energies, errors = {}, {}
    for row, where, value in rows:
        if row not in ("energy_per_bit", "errors", "energy_errors") and not row.startswith("errors_"):
            continue
        where_corner, vl = corner_and_vl(where, path)
        if where_corner != corner:
            continue
        key = round(vl * 1000)
        if row == "energy_per_bit":
            figure = number(value, path, f"energy at {where!r}")
            if energies.get(key, figure) != figure:
                raise PlotError(f"{path} gives two energies at {where!r}")
            energies[key] = figure
        else:
            figure = number(value, path, f"{row} at {where!r}")
            if figure < 0 or figure != int(figure):
                raise PlotError(f"{path}: {row} at {where!r} is not a count of bits ({value!r})")
            if errors.get(key, int(figure)) != int(figure):
                raise PlotError(f"{path}: the errors rows disagree at {where!r}")
            errors[key] = int(figure)
    if not energies:
        raise PlotError(f"{path} has no energy_per_bit figure at {corner}")
    missing = sorted(set(energies) - set(errors))
    if missing:
        raise PlotError(f"{path} has no error count at VL {missing[0] / 1000:g} V")
    return [(key / 1000, energies[key], errors[key]) for key in sorted(energies)]


def lowest_clean_vl(points):
    """Lowest VL at and above which every run counted no error, or None."""
    lowest = None
    for vl, _, errors in sorted(points, reverse=True):
        if errors:
            break
        lowest = vl
    return lowest


# offset

SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")
OFFSET_LINE = re.compile(r"offset_mv = (\S+)")


def offset_samples(folder):
    """(corner, [offset_mv]) from each sample's post.log, as many as values.csv says were run."""
    path, rows = read_values(folder)
    stated = [where for row, where, _ in rows if row == "offset_sigma"]
    if len(stated) != 1:
        raise PlotError(f"{path} has {len(stated)} offset_sigma rows, expected one")
    match = re.fullmatch(r"(\w+), sigma of (\d+) samples", stated[0])
    if not match:
        raise PlotError(f"{path}: unreadable offset_sigma point {stated[0]!r}")
    corner, count = match.group(1), int(match.group(2))

    runs = os.path.join(folder, "spec", "offset")
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise PlotError(f"cannot read {runs}: {error.strerror}") from None
    numbered = sorted((int(found.group(2)), name) for name in names
                      if (found := SAMPLE_FOLDER.fullmatch(name)) and found.group(1) == corner)
    if len(numbered) != count:
        raise PlotError(f"{runs} holds {len(numbered)} samples at {corner}, values.csv counts {count}")

    samples = []
    for _, name in numbered:
        log = os.path.join(runs, name, "post.log")
        try:
            with open(log) as handle:
                figures = [found.group(1) for line in handle if (found := OFFSET_LINE.fullmatch(line.strip()))]
        except OSError as error:
            raise PlotError(f"cannot read {log}: {error.strerror}") from None
        if len(figures) != 1:
            raise PlotError(f"{log} prints offset_mv {len(figures)} times, expected once")
        samples.append(number(figures[0], log, "offset_mv"))
    return corner, samples


def mean_and_sigma(samples):
    """Mean and sample standard deviation (n - 1), as signoff's sigma rows take it."""
    if len(samples) < 2:
        raise PlotError(f"{len(samples)} offset samples give no sigma")
    return statistics.fmean(samples), statistics.stdev(samples)


# plots

def figure_and_axes():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.tick_params(labelsize=8)
    axes.grid(True, linewidth=0.4, color="0.85")
    return pyplot, figure, axes


def save(pyplot, figure, path, source):
    figure.tight_layout()
    # matplotlib writes each metadata key as a PNG tEXt chunk
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by {GENERATOR} from {source}",
                                            "Software": None})
    pyplot.close(figure)


def plot_energy(path, points, source):
    pyplot, figure, axes = figure_and_axes()
    clean = [(vl, energy) for vl, energy, errors in points if errors == 0]
    failed = [(vl, energy) for vl, energy, errors in points if errors]
    axes.plot([vl for vl, _, _ in points], [energy for _, energy, _ in points], color="0.6", linewidth=0.8)
    axes.plot([vl for vl, _ in clean], [energy for _, energy in clean], "o", color="tab:blue",
              markersize=5, label="no bit error")
    if failed:
        axes.plot([vl for vl, _ in failed], [energy for _, energy in failed], "x", color="tab:red",
                  markersize=7, label="bit errors")
    for vl, energy, _ in points:
        axes.annotate(f"{energy:.0f}", (vl, energy), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=7)
    axes.plot([ENERGY_LIMIT_VL], [ENERGY_LIMIT_FJ], "v", color="black", markersize=6,
              label=f"limit at VL {ENERGY_LIMIT_VL:.2f} V")
    axes.set_ylim(0, max(ENERGY_LIMIT_FJ, max(energy for _, energy, _ in points)) * 1.12)
    axes.set_xlabel("VL (V)", fontsize=8)
    axes.set_ylabel("energy per bit (fJ)", fontsize=8)
    axes.set_title("Energy per bit, PRBS7 at 50 Mb/s, tt, VDD and VL pins", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    save(pyplot, figure, path, source)


def plot_offset(path, corner, samples, source):
    mean, sigma = mean_and_sigma(samples)
    pyplot, figure, axes = figure_and_axes()
    width = 2.5
    low = math.floor(min(samples) / width) * width
    high = math.ceil(max(samples) / width) * width + width
    edges = [low + k * width for k in range(round((high - low) / width) + 1)]
    axes.hist(samples, bins=edges, color="tab:blue", alpha=0.7, edgecolor="white")
    steps = [low + (high - low) * k / 200 for k in range(201)]
    scale = len(samples) * width / (sigma * math.sqrt(2 * math.pi))
    axes.plot(steps, [scale * math.exp(-0.5 * ((x - mean) / sigma) ** 2) for x in steps],
              color="black", linewidth=0.8, label="normal, same mean and sigma")
    axes.axvline(mean, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input offset (mV)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.set_title(f"Receiver offset, {len(samples)} samples at {corner}: "
                   f"mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(pyplot, figure, path, source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--energy", required=True, help="run folder of the link bench at tt over VL")
    parser.add_argument("--offset", required=True, help="run folder holding the offset bench's samples")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--source", required=True,
                        help="the commands and commit of the runs, written into each PNG's text")
    arguments = parser.parse_args(argv)

    # Every input is read before any PNG is written, so a bad run leaves the old plots alone.
    points = energy_points(arguments.energy)
    corner, samples = offset_samples(arguments.offset)
    mean, sigma = mean_and_sigma(samples)

    for vl, energy, errors in points:
        print(f"energy tt VL {vl:.2f} V: {energy:.2f} fJ, {errors} errors")
    lowest = lowest_clean_vl(points)
    print("lowest VL with no error at tt: " + (f"{lowest:.2f} V" if lowest is not None else "none"))
    print(f"offset {corner}: {len(samples)} samples, mean {mean:.3f} mV, sigma {sigma:.3f} mV")

    os.makedirs(arguments.out, exist_ok=True)
    plot_energy(os.path.join(arguments.out, ENERGY_PNG), points, arguments.source)
    plot_offset(os.path.join(arguments.out, OFFSET_PNG), corner, samples, arguments.source)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"datasheet plots: {error}")
