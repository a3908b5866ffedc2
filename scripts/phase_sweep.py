#!/usr/bin/env python3
"""Sweep the clk_rx phase of the link bench at every corner and record the sampling window."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass

CONFIG = "signoff/ellsi.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VLS = [0.35, 0.60]
PERIOD_NS = 20.0
FIXED_NS = 10.01
JOBS = 3
OUT = "build/phase"
TABLE = "doc/phase_sweep.md"
PLOT = "doc/phase_window_{corner}.png"
COMMAND = "make phase-sweep"

# Half-nanosecond offsets keep every point 0.5 ns from a clk_tx edge and from the half period,
# where coincident source edges can stop ngspice. The fixed phase is swept as it stands.
PHASES_NS = sorted([step + 0.5 for step in range(20)] + [FIXED_NS])
LARGEST_STEP_PS = 1000
LEAST_OFFSET_PS = 10


class SweepError(Exception):
    pass


@dataclass
class Window:
    early: float
    late: float
    early_fail: float
    late_fail: float
    fixed: float

    @property
    def margin_early(self):
        return self.fixed - self.early

    @property
    def margin_late(self):
        return self.late - self.fixed


def picoseconds(phase_ns):
    return round(phase_ns * 1000)


def check_phases(phases, period=PERIOD_NS):
    """Raise unless the points cover the period in small steps and keep off every clk_tx edge."""
    points = sorted(picoseconds(phase) for phase in phases)
    whole = picoseconds(period)
    if not points or points[0] < 0 or points[-1] > whole:
        raise SweepError("every phase must lie within one period")
    gaps = [later - earlier for earlier, later in zip(points, points[1:])]
    gaps.append(points[0] + whole - points[-1])
    if max(gaps) > LARGEST_STEP_PS:
        raise SweepError(f"a step of {max(gaps) / 1000:g} ns leaves part of the period unswept")
    for point in points:
        if min(abs(point - edge) for edge in (0, whole // 2, whole)) < LEAST_OFFSET_PS:
            raise SweepError(f"{point / 1000:g} ns is within 10 ps of a clk_tx edge or the half period")


# reading signoff's records

def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in suffixes:
        scale, text = suffixes[text[-1]], text[:-1]
    return float(text) * scale


def parse_where(where):
    """'ss_cold clk_rx_phase=10.01n vl=0.35' gives ('ss_cold', 10.01 ns, 0.35 V)."""
    fields = where.split()
    if not fields:
        raise SweepError("empty 'where' field")
    values = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise SweepError(f"unreadable 'where' field {where!r}")
        values[name] = spice_number(value)
    if "clk_rx_phase" not in values or "vl" not in values:
        raise SweepError(f"'where' field {where!r} names no clk_rx_phase and vl")
    return fields[0], values["clk_rx_phase"] * 1e9, values["vl"]


def read_errors(path, corner, vls=VLS, phases=PHASES_NS):
    """{(vl, phase_ns): errors} for every point swept, None where a run left no figure.

    The errors come from the 'errors' row of signoff's values.csv. A missing file means that
    no run finished, so every point is None.
    """
    results = {(vl, phase): None for vl in vls for phase in phases}
    netlists = set()
    if not os.path.exists(path):
        return results, netlists
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path} has no row, where and value columns")
        seen = {}
        for line in reader:
            if line["row"] != "errors":
                continue
            try:
                where_corner, phase, vl = parse_where(line["where"] or "")
            except (SweepError, ValueError):
                raise SweepError(f"{path}: unreadable point {line['where']!r}") from None
            if where_corner != corner:
                raise SweepError(f"{path} holds corner {where_corner}, expected {corner}")
            key = next((point for point in results
                        if math.isclose(point[0], vl, abs_tol=1e-6)
                        and picoseconds(point[1]) == picoseconds(phase)), None)
            if key is None:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            errors = int(value) if math.isfinite(value) and value == int(value) and value >= 0 else None
            if key in seen and seen[key] != errors:
                raise SweepError(f"{path} gives two figures at VL {vl:g} V, {phase:g} ns")
            seen[key] = errors
            results[key] = errors
            if line.get("netlist"):
                netlists.add(line["netlist"])
    return results, netlists


# the window

def passing(results, vls=VLS, phases=PHASES_NS):
    """{phase: True} where every VL ran and counted no error."""
    return {phase: all(results.get((vl, phase)) == 0 for vl in vls) for phase in phases}


def window(passed, fixed=FIXED_NS, period=PERIOD_NS):
    """The run of passing phases around the fixed one, with the failing point beyond each end.

    The sweep is circular, because a phase and the same phase one period later give the same
    clk_rx edges after the first. Edges are returned unwrapped about the fixed phase, so an
    early edge can be negative and a late one past the period. None if the fixed phase fails.
    A window that never meets a failing point has no edges and raises.
    """
    phases = sorted(passed)
    index = next((i for i, phase in enumerate(phases) if picoseconds(phase) == picoseconds(fixed)), None)
    if index is None:
        raise SweepError(f"the fixed phase {fixed:g} ns was not swept")
    if not passed[phases[index]]:
        return None
    if all(passed.values()):
        raise SweepError("every phase passes, so the window has no edge")

    count = len(phases)

    def walk(step):
        last = phases[index]
        turns = 0
        position = index
        while True:
            following = position + step
            turns += following // count
            position = following % count
            phase = phases[position] + turns * period
            if not passed[phases[position]]:
                return last, phase
            last = phase

    early, early_fail = walk(-1)
    late, late_fail = walk(+1)
    return Window(early, late, early_fail, late_fail, phases[index])


# running

def run_corner(corner, out):
    """One signoff call for all phases and both VL values at one corner."""
    folder = os.path.join(out, corner)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    command = ["signoff", "sim", CONFIG, "link", "--corner", corner,
               "--at", "vl=" + ",".join(f"{vl:.2f}" for vl in VLS),
               "--at", "clk_rx_phase=" + ",".join(f"{phase:g}n" for phase in PHASES_NS),
               "-j", str(JOBS), "--out", folder]
    print(" ".join(command), flush=True)
    os.makedirs(out, exist_ok=True)
    started = time.monotonic()
    with open(os.path.join(out, f"{corner}.log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"{corner}: signoff exited {status} after {time.monotonic() - started:.0f} s", flush=True)


# reporting

def describe(found):
    if found is None:
        return "fixed phase fails"
    return f"{found.early:g} to {found.late:g}"


def write_table(path, sweeps, windows, netlists):
    summary = (
        "The link bench (benches/link.sp) runs 127 PRBS7 bits at 50 Mb/s with the clk_rx source "
        "rising clk_rx_phase after the clk_tx source (50% points) and counts errors at the designed "
        "latency. A phase passes when both VL values count no error, and a run that gave no figure "
        "counts as a failure. The window is the run of passing phases around the fixed phase of "
        f"{FIXED_NS:g} ns. Each margin runs from the fixed phase to the last passing point, so the "
        "true edge lies between that point and the failing one beyond it. The fixed phase should "
        "sit at least 3 ns from either edge.")
    lines = [
        f"Generated by scripts/phase_sweep.py (`{COMMAND}`), edit the script and not this file.",
        "",
        "# clk_rx phase sweep",
        "",
        *textwrap.wrap(summary, 96),
        "",
        f"Netlist: {', '.join(sorted(netlists)) or 'none recorded'}. Runs: {OUT}/CORNER.",
        "",
        "| Corner | Window (ns) | Early edge between (ns) | Late edge between (ns) | Early margin (ns) | Late margin (ns) | 3 ns each side |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in sweeps:
        found = windows[corner]
        if found is None:
            lines.append(f"| {corner} | fixed phase fails | | | | | no |")
            continue
        met = "yes" if min(found.margin_early, found.margin_late) >= 3.0 else "no"
        lines.append(f"| {corner} | {describe(found)} | {found.early_fail:g} and {found.early:g} "
                     f"| {found.late:g} and {found.late_fail:g} | {found.margin_early:.2f} "
                     f"| {found.margin_late:.2f} | {met} |")

    lines += ["", "Errors in 127 bits at each phase. A dash is a run that gave no figure, counted as a failure.",
              ""]
    header = ["Phase (ns)"] + [f"{corner} {vl:.2f} V" for corner in sweeps for vl in VLS]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for phase in PHASES_NS:
        cells = [f"{phase:g}"]
        for corner in sweeps:
            for vl in VLS:
                errors = sweeps[corner][(vl, phase)]
                cells.append("-" if errors is None else str(errors))
        lines.append("| " + " | ".join(cells) + " |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot(path, corner, results, found, netlist):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 2.6), dpi=90)
    if found is not None:
        axes.axvspan(found.early, found.late, color="0.88", label="window")
    for vl, marker in zip(VLS, ["o", "s"]):
        shown = [(phase, results[(vl, phase)]) for phase in PHASES_NS]
        axes.plot([p for p, e in shown if e is not None], [e for p, e in shown if e is not None],
                  marker=marker, markersize=3, linewidth=0.8, label=f"VL {vl:.2f} V")
        missing = [p for p, e in shown if e is None]
        if missing:
            axes.plot(missing, [130] * len(missing), "x", color="red", label=f"no figure, VL {vl:.2f} V")
    axes.axvline(FIXED_NS, color="black", linewidth=0.8, linestyle="--", label="fixed phase")
    axes.set_xlim(0, PERIOD_NS)
    axes.set_ylim(-5, 135)
    axes.set_xlabel("clk_rx phase after clk_tx (ns)")
    axes.set_ylabel("errors in 127 bits")
    axes.set_title(f"{corner}, {netlist}: generated by scripts/phase_sweep.py ({COMMAND})", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(7)
    axes.yaxis.label.set_size(7)
    axes.legend(fontsize=6, loc="upper center", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(corners, out):
    sweeps, windows, netlists = {}, {}, set()
    for corner in corners:
        results, used = read_errors(os.path.join(out, corner, "spec", "values.csv"), corner)
        sweeps[corner], netlists = results, netlists | used
        netlist = ", ".join(sorted(used)) or "no netlist recorded"
        windows[corner] = window(passing(results))
        missing = sum(errors is None for errors in results.values())
        print(f"{corner}: window {describe(windows[corner])} ns, {missing} runs without a figure")
        if windows[corner] is not None:
            print(f"{corner}: margins {windows[corner].margin_early:.2f} ns early, "
                  f"{windows[corner].margin_late:.2f} ns late")
        plot(PLOT.format(corner=corner), corner, results, windows[corner], netlist)
    write_table(TABLE, sweeps, windows, netlists)
    return windows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="sweep this corner only (repeatable)")
    parser.add_argument("--report-only", action="store_true", help="read the runs already in build/phase")
    arguments = parser.parse_args()
    corners = arguments.corner or CORNERS
    check_phases(PHASES_NS)

    if not arguments.report_only:
        for corner in corners:
            run_corner(corner, OUT)
    windows = report(corners, OUT)

    # A corner whose fixed phase fails, or sits within 3 ns of an edge, fails the target.
    short = [corner for corner, found in windows.items()
             if found is None or min(found.margin_early, found.margin_late) < 3.0]
    if short:
        sys.exit(f"phase sweep: less than 3 ns of margin at {', '.join(short)}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"phase sweep: {error}")
