#!/usr/bin/env python3
"""Sweep the clk_rx phase of the link bench on the extracted core, locate and confirm the window's edges."""

import argparse
import csv
import glob
import math
import os
import re
import shlex
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_extracted  # noqa: E402

CONFIG = "signoff/ellsi.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VLS = [0.35, 0.60]
PERIOD_NS = 20.0
FIXED_NS = 10.01
JOBS = 2
OUT = "build/phase"
DOC = "doc"
TABLE = "phase_sweep.md"
PLOT = "phase_window_{corner}.png"
COMMAND = "make phase-sweep"
CORE = "ellsi_rx_core"
LEAVES = ["ellsi_ref", "ellsi_sa", "ellsi_srlatch"]

# Coarse points sit 0.51 ns past each nanosecond, so that every point of the 0.1 ns grid that
# the bisection walks from them stays 10 ps or more off a clk_tx edge and off the half period.
PHASES_NS = sorted([step + 0.51 for step in range(20)] + [FIXED_NS])
LARGEST_STEP_PS = 1000
LEAST_OFFSET_PS = 10
RESOLUTION_NS = 0.1
MARGIN_NS = 3.0

# Bench settings of each stage. The coarse sweep only brackets each edge, and every bracket is
# checked again at the fine step before the bisection, so it runs at the link bench's old 20 ns
# largest step with bypass, about five times faster than the bench's own 50 ps.
COARSE = {"max_step": "20n", "bypass": "1"}
FINE = {"max_step": "50p", "bypass": "0"}
# At a 20 ps (or 100 ps) largest step ngspice stops with "timestep too small" at the first
# clk_tx source edge (2.11995 us) of every run, so the confirmation runs at 25 ps, which lands
# on that edge as 50 ps does.
CONFIRM = {"max_step": "25p", "bypass": "0"}

# run bounds
# The coarse step can count a stray error or two inside the window (a flop's D moving while its
# clock is high), so a bracket end may have to move by several steps before it holds at 50 ps.
WIDEN_LIMIT = 10
BISECT_LIMIT = 8
SAMPLES = 20
SAMPLE_CORNER = "tt"
SAMPLE_VL = 0.35
INWARD_LIMIT = 3


class SweepError(Exception):
    pass


def picoseconds(phase_ns):
    return round(phase_ns * 1000)


def wrapped(phase_ns):
    """The same clk_rx edges within one period, which is what the bench is given."""
    return round(phase_ns % PERIOD_NS, 3)


def off_edges(phase_ns):
    point = picoseconds(wrapped(phase_ns))
    whole = picoseconds(PERIOD_NS)
    return min(abs(point - edge) for edge in (0, whole // 2, whole)) >= LEAST_OFFSET_PS


def check_phases(phases, period=PERIOD_NS, whole_period=True):
    """Raise unless the points keep off every clk_tx edge and, for a whole sweep, cover the period."""
    points = sorted(picoseconds(phase) for phase in phases)
    whole = picoseconds(period)
    if not points or points[0] < 0 or points[-1] > whole:
        raise SweepError("every phase must lie within one period")
    for phase in phases:
        if not off_edges(phase):
            raise SweepError(f"{phase:g} ns is within 10 ps of a clk_tx edge or the half period")
    if picoseconds(FIXED_NS) not in points:
        raise SweepError(f"the fixed phase {FIXED_NS:g} ns is not among the points")
    if whole_period:
        gaps = [later - earlier for earlier, later in zip(points, points[1:])]
        gaps.append(points[0] + whole - points[-1])
        if max(gaps) > LARGEST_STEP_PS:
            raise SweepError(f"a step of {max(gaps) / 1000:g} ns leaves part of the period unswept")


# reading signoff's records

def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in suffixes:
        scale, text = suffixes[text[-1]], text[:-1]
    return float(text) * scale


def parse_where(where):
    """'ss_cold bypass=0 clk_rx_phase=10.01n max_step=50p vl=0.35' gives the corner and each setting."""
    fields = where.split()
    if not fields:
        raise SweepError("empty 'where' field")
    values = {}
    for word in fields[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise SweepError(f"unreadable 'where' field {where!r}")
        values[name] = spice_number(value)
    if "clk_rx_phase" not in values or "vl" not in values:
        raise SweepError(f"'where' field {where!r} names no clk_rx_phase and vl")
    return fields[0], values


def error_count(text):
    """A whole, non-negative count, else None (the run gave no figure)."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return int(value) if math.isfinite(value) and value == int(value) and value >= 0 else None


def read_errors(path, corner, vls, phases, setting=None):
    """{(vl, phase_ns): errors} from the 'errors' rows of signoff's values.csv, None where no figure.

    Phases are looked up wrapped into one period. A missing file means that no run finished, so
    every point is None. A row run at other settings than those asked for raises.
    """
    wanted = {(round(vl, 3), picoseconds(wrapped(phase))): (vl, phase) for vl in vls for phase in phases}
    results = {key: None for key in wanted.values()}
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
                where_corner, values = parse_where(line["where"] or "")
            except (SweepError, ValueError):
                raise SweepError(f"{path}: unreadable point {line['where']!r}") from None
            if where_corner != corner:
                raise SweepError(f"{path} holds corner {where_corner}, expected {corner}")
            for name, text in (setting or {}).items():
                if name not in values or not math.isclose(values[name], spice_number(text), rel_tol=1e-6):
                    raise SweepError(f"{path}: {line['where']!r} was not run at {name}={text}")
            key = wanted.get((round(values["vl"], 3), picoseconds(wrapped(values["clk_rx_phase"] * 1e9))))
            if key is None:
                continue
            errors = error_count(line["value"])
            if key in seen and seen[key] != errors:
                raise SweepError(f"{path} gives two figures at VL {key[0]:g} V, {key[1]:g} ns")
            seen[key] = errors
            results[key] = errors
            if line.get("netlist"):
                netlists.add(line["netlist"])
    return results, netlists


SAMPLE_FOLDER = re.compile(r"clk_rx_phase_(-?[\d.]+)n_.*_sample_(\d+)$")
ERRORS_LINE = re.compile(r"^errors = (\S+)\s*$", re.MULTILINE)


def read_samples(folder, phases, count):
    """{phase_ns: [errors or None] * count} from each mismatch sample's post.log under folder.

    signoff keeps sampled runs of a bench with no sampled row out of values.csv, so each run's
    own post.log is read. A sample with no folder, no post.log or no count is None.
    """
    found = {picoseconds(wrapped(phase)): phase for phase in phases}
    results = {phase: [None] * count for phase in phases}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "link", "*"))):
        match = SAMPLE_FOLDER.search(os.path.basename(path))
        if not match:
            continue
        phase = found.get(picoseconds(wrapped(float(match.group(1)))))
        sample = int(match.group(2))
        if phase is None:
            continue
        if not 1 <= sample <= count:
            raise SweepError(f"{path} is sample {sample}, outside the {count} asked for")
        try:
            with open(os.path.join(path, "post.log")) as handle:
                counts = ERRORS_LINE.findall(handle.read())
        except OSError:
            continue
        if len(counts) == 1:
            results[phase][sample - 1] = error_count(counts[0])
    return results


# the coarse window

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


# locating an edge

@dataclass
class Edge:
    """One edge of the window at one corner, held as its last passing and first failing point.

    Points are unwrapped about the fixed phase. The early edge fails below its passing point and
    the late edge above it. The state is 'check' until both ends hold at the fine step, then
    'bisect', then 'located', or 'unresolved' with the reason in note.
    """

    side: str
    passing: float
    failing: float
    coarse_step: float = 1.0
    state: str = "check"
    unchecked: list = None
    walking: str = None
    moves: int = 0
    steps: int = 0
    note: str = ""
    confirmed: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.unchecked is None:
            self.unchecked = [self.passing, self.failing]

    @property
    def outward(self):
        return -1 if self.side == "early" else 1

    @property
    def width(self):
        return abs(self.failing - self.passing)


def edges_of(found, coarse_step=1.0):
    return [Edge("early", found.early, found.early_fail, coarse_step),
            Edge("late", found.late, found.late_fail, coarse_step)]


def midpoint(edge, resolution=RESOLUTION_NS):
    """The grid point nearest the middle of the bracket, on the grid of the passing end."""
    intervals = round(edge.width / resolution)
    if intervals < 2:
        raise SweepError(f"the {edge.side} bracket is already {resolution:g} ns wide")
    return round(edge.passing + edge.outward * (intervals // 2) * resolution, 3)


def wanted(edge):
    """The points that the edge needs run next at the fine step."""
    if edge.state == "check":
        return list(edge.unchecked)
    if edge.state == "bisect":
        return [midpoint(edge)]
    return []


def walk(edge, start, direction, widen_limit):
    """Coarse points from start, one step apart, towards the fixed phase (direction -1) or away
    from it (+1), at most widen_limit of them and never past the fixed phase or half a period
    beyond it."""
    points = []
    phase = start
    for _ in range(widen_limit):
        phase = round(phase + direction * edge.outward * edge.coarse_step, 3)
        beyond = (phase - FIXED_NS) * edge.outward
        if beyond <= 0:
            points.append(FIXED_NS)
            break
        if beyond >= PERIOD_NS / 2:
            break
        points.append(phase)
    return points


def settle(edge, verdicts, widen_limit=WIDEN_LIMIT, bisect_limit=BISECT_LIMIT, resolution=RESOLUTION_NS):
    """Move the edge on from the fine-step verdicts {phase: passed} of the points it asked for.

    An end of the coarse bracket that does not hold at the fine step sends every coarse point
    beyond it, in that direction, to the next round at once, rather than one a round. The window
    is the run of passing points around the fixed phase, so the new failing end is the first of
    them to fail, counting from the fixed phase.
    """
    if edge.state == "check" and edge.walking:
        # each point's verdict, from the fixed phase outward, with the end walked from
        points = sorted(edge.unchecked, key=lambda phase: (phase - FIXED_NS) * edge.outward)
        passed = [verdicts[phase] for phase in points]
        if edge.walking == "out":
            points, passed = [edge.passing] + points, [True] + passed
        else:
            points, passed = points + [edge.failing], passed + [False]
        first = passed.index(False) if False in passed else None
        if first is None:
            edge.moves += len(edge.unchecked)
            edge.state, edge.note = "unresolved", f"no failing end within {widen_limit} steps"
            return
        if first == 0:
            edge.moves += len(edge.unchecked)
            edge.passing = points[0]
            reached = picoseconds(points[0]) == picoseconds(FIXED_NS)
            edge.state = "unresolved"
            edge.note = ("no passing end before the fixed phase" if reached
                         else f"no passing end within {widen_limit} steps")
            return
        edge.moves += first if edge.walking == "out" else len(points) - first
        edge.passing, edge.failing = points[first - 1], points[first]
        edge.walking, edge.unchecked, edge.state = None, [], "bisect"
    elif edge.state == "check":
        passing_holds = edge.passing not in edge.unchecked or verdicts[edge.passing]
        failing_holds = edge.failing not in edge.unchecked or not verdicts[edge.failing]
        if not passing_holds:
            if picoseconds(edge.passing) == picoseconds(FIXED_NS):
                edge.state, edge.note = "unresolved", "no passing end before the fixed phase"
                return
            edge.unchecked = walk(edge, edge.passing, -1, widen_limit)
            edge.failing, edge.passing, edge.walking = edge.passing, edge.unchecked[0], "in"
            return
        if not failing_holds:
            points = walk(edge, edge.failing, +1, widen_limit)
            if not points:
                edge.state, edge.note = "unresolved", f"no failing end within {widen_limit} steps"
                return
            edge.passing, edge.walking, edge.unchecked = edge.failing, "out", points
            return
        edge.state, edge.unchecked = "bisect", []
    elif edge.state == "bisect":
        point = midpoint(edge, resolution)
        if verdicts[point]:
            edge.passing = point
        else:
            edge.failing = point
        edge.steps += 1
    if edge.state == "bisect" and round(edge.width / resolution) <= 1:
        edge.state = "located"
    elif edge.state == "bisect" and edge.steps >= bisect_limit:
        edge.state, edge.note = "unresolved", f"bisection stopped after {bisect_limit} steps"


def confirm(edge, passed_at_pass, passed_at_fail):
    """Record the confirmation runs. Agreement needs the passing end to pass and the failing end to fail."""
    edge.confirmed = {"pass": passed_at_pass, "fail": passed_at_fail}
    return passed_at_pass and not passed_at_fail


def agreed(edge):
    if not edge.confirmed:
        return None
    return edge.confirmed["pass"] and not edge.confirmed["fail"]


def sampled_edge(edge_point, outward, failures, inward_limit=INWARD_LIMIT, resolution=RESOLUTION_NS):
    """The first point, stepping inward from edge_point, at which every sample passed.

    failures is a list of sample failure counts, one per point tried in that order. None when
    the points tried so far all lost a sample, with the next point to try beside it, or None
    there too when inward_limit steps are used up.
    """
    for step, failed in enumerate(failures):
        if failed == 0:
            return round(edge_point - outward * step * resolution, 3), None
    if len(failures) > inward_limit:
        return None, None
    return None, round(edge_point - outward * len(failures) * resolution, 3)


# running

def read_stamp(path):
    """(commit, command) that made a call's folder, or None."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        return None
    return (lines[0], lines[1]) if len(lines) == 2 else None


@dataclass
class Call:
    stage: str
    corner: str
    folder: str
    runs: int
    commit: str
    reused: bool


def same_call(recorded, command):
    """Whether two signoff commands ask for the same runs, told apart by nothing but -j."""
    def runs(text):
        words = shlex.split(text)
        return [word for index, word in enumerate(words)
                if word != "-j" and (index == 0 or words[index - 1] != "-j")]
    return runs(recorded) == runs(command)


class Runner:
    def __init__(self, out, reuse=False, jobs=JOBS):
        self.out, self.reuse, self.jobs = out, reuse, jobs
        self.calls = []

    def command(self, corner, phases, vls, setting, folder, samples=None):
        # fine = 0: the link bench's windows at the clock edges follow the default clk_rx phase
        # (benches/link_common.inc), so every stage here runs each bit at its own largest step
        command = ["signoff", "sim", CONFIG, "link", "--corner", corner,
                   "--at", "vl=" + ",".join(f"{vl:.2f}" for vl in vls),
                   "--at", "clk_rx_phase=" + ",".join(f"{wrapped(phase):g}n" for phase in phases),
                   "--at", "fine=0"]
        for name, value in (setting or {}).items():
            command += ["--at", f"{name}={value}"]
        if samples:
            command += ["--samples", str(samples), "--seed", "0"]
        return command + ["-j", str(self.jobs), "--out", folder]

    def run(self, stage, corner, name, phases, vls, setting, samples=None, commit=""):
        folder = os.path.join(self.out, corner, name)
        command = shlex.join(self.command(corner, phases, vls, setting, folder, samples))
        stamp = folder + ".cmd"
        # A sampled call also makes one plain run at each point.
        runs = len(phases) * len(vls) * (1 + (samples or 0))
        recorded = read_stamp(stamp) if self.reuse else None
        # the number of runs at once changes no figure, so a call is reused whatever its -j
        if recorded and same_call(recorded[1], command) and os.path.exists(os.path.join(folder, "spec", "values.csv")):
            print(f"{corner} {stage}: reusing {folder}, run at {recorded[0]}", flush=True)
            self.calls.append(Call(stage, corner, folder, runs, recorded[0], True))
            return folder
        print(command, flush=True)
        os.makedirs(os.path.dirname(folder), exist_ok=True)
        if os.path.exists(stamp):
            os.remove(stamp)
        started = time.monotonic()
        with open(folder + ".log", "w") as log:
            status = subprocess.run(shlex.split(command), stdout=log, stderr=subprocess.STDOUT).returncode
        print(f"{corner} {stage}: signoff exited {status} after {time.monotonic() - started:.0f} s", flush=True)
        if not os.path.exists(os.path.join(folder, "spec", "values.csv")):
            raise SweepError(f"signoff left no values.csv in {folder}, see {folder}.log")
        with open(stamp, "w") as handle:
            handle.write(f"{commit}\n{command}\n")
        self.calls.append(Call(stage, corner, folder, runs, commit, False))
        return folder

    def errors(self, stage, corner, name, phases, setting, commit, vls=VLS):
        """{(vl, phase): errors} for the points, and the netlists that values.csv names."""
        folder = self.run(stage, corner, name, phases, vls, setting, commit=commit)
        return read_errors(os.path.join(folder, "spec", "values.csv"), corner, vls, phases, setting)

    def runs(self, stage):
        return sum(call.runs for call in self.calls if call.stage == stage)


def phase_passes(results, phase, vls=VLS):
    return all(results.get((vl, phase)) == 0 for vl in vls)


@dataclass
class Corner:
    name: str
    coarse: dict
    window: Window = None
    edges: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    note: str = ""
    fine_vls: list = field(default_factory=lambda: list(VLS))


def locate(runner, corner, commit, bisect_limit=BISECT_LIMIT, only=None):
    """Check, widen and bisect each edge at the fine step, one signoff call a round."""
    edges = [edge for edge in corner.edges if only is None or edge.side in only]
    for round_number in range(1, WIDEN_LIMIT + bisect_limit + 2):
        asked = {edge.side: wanted(edge) for edge in edges if edge.state in ("check", "bisect")}
        if not asked:
            return
        phases = sorted({phase for points in asked.values() for phase in points})
        for phase in phases:
            if not off_edges(phase):
                raise SweepError(f"{corner.name}: {phase:g} ns is within 10 ps of a clk_tx edge")
        results, _ = runner.errors("locate", corner.name, f"locate_{round_number}", phases, FINE, commit,
                                   corner.fine_vls)
        for phase in phases:
            corner.fine.append(("locate", phase, {vl: results[(vl, phase)] for vl in corner.fine_vls}))
        for edge in edges:
            # A run without a figure at the fine step leaves the edge undecided rather than
            # moving it, because a time-out would otherwise walk the bracket towards the fixed phase.
            blank = [phase for phase in asked.get(edge.side, [])
                     if any(results[(vl, phase)] is None for vl in corner.fine_vls)]
            if blank:
                edge.state, edge.note = "unresolved", f"no figure at {blank[0]:g} ns"
            elif edge.side in asked:
                settle(edge, {phase: phase_passes(results, phase, corner.fine_vls) for phase in asked[edge.side]},
                       bisect_limit=bisect_limit)
    for edge in edges:
        if edge.state in ("check", "bisect"):
            edge.state, edge.note = "unresolved", f"still open after {round_number} rounds"


def confirm_edges(runner, corner, commit):
    edges = [edge for edge in corner.edges if edge.state == "located"]
    if not edges:
        return
    phases = sorted({phase for edge in edges for phase in (edge.passing, edge.failing)})
    results, _ = runner.errors("confirm", corner.name, "confirm", phases, CONFIRM, commit, corner.fine_vls)
    for phase in phases:
        corner.fine.append(("confirm", phase, {vl: results[(vl, phase)] for vl in corner.fine_vls}))
    for edge in edges:
        confirm(edge, phase_passes(results, edge.passing, corner.fine_vls),
                phase_passes(results, edge.failing, corner.fine_vls))


def sample_edges(runner, corner, commit, samples):
    """{side: (sampled last passing point or None, [(point, failing samples)])} at SAMPLE_VL."""
    located = [edge for edge in corner.edges if edge.state == "located"]
    history = {edge.side: [] for edge in located}
    blank = set()

    def sampled(edge):
        if edge.side in blank:
            return None, None
        return sampled_edge(edge.passing, edge.outward, [failed for _, failed in history[edge.side]])

    for attempt in range(1, INWARD_LIMIT + 2):
        points = {edge.side: sampled(edge)[1] for edge in located if sampled(edge)[1] is not None}
        if not points:
            break
        phases = sorted(set(points.values()))
        folder = runner.run("samples", corner.name, f"samples_{attempt}", phases, [SAMPLE_VL], FINE,
                            samples=samples, commit=commit)
        counts = read_samples(folder, phases, samples)
        for side, phase in points.items():
            history[side].append((phase, sum(errors != 0 for errors in counts[phase])))
            if None in counts[phase]:
                blank.add(side)
    return {edge.side: (sampled(edge)[0], history[edge.side]) for edge in located}


# reporting

def describe(found):
    if found is None:
        return "fixed phase fails"
    return f"{found.early:g} to {found.late:g}"


def revision():
    """The commit, with the tracked files that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        raise SweepError("cannot read the commit from git") from None
    changed = [line[3:] for line in changed if line.strip()]
    return commit + (f" with local changes to {', '.join(changed)}" if changed else "")


def margins(corner):
    located = {edge.side: edge for edge in corner.edges if edge.state == "located"}
    early = FIXED_NS - located["early"].passing if "early" in located else None
    late = located["late"].passing - FIXED_NS if "late" in located else None
    return early, late


def shortfalls(corners, sampled=None, sample_corner=SAMPLE_CORNER):
    """Corners that fail the target, with the reason, in order."""
    found = []
    for corner in corners:
        early, late = margins(corner)
        if corner.window is None:
            found.append((corner.name, corner.note or "fixed phase fails"))
        elif early is None or late is None:
            found.append((corner.name, "an edge was not located"))
        elif min(early, late) < MARGIN_NS:
            found.append((corner.name, f"margin {min(early, late):.2f} ns, under {MARGIN_NS:g} ns"))
        elif any(agreed(edge) is not True for edge in corner.edges):
            found.append((corner.name, f"a confirmation at {step_text(CONFIRM)} was not run or disagreed"))
        elif sorted(corner.fine_vls) != sorted(VLS):
            found.append((corner.name, f"edges located at VL {', '.join(f'{vl:.2f}' for vl in corner.fine_vls)} V alone"))
    if sampled is not None:
        points = [point for point, _ in sampled.values()]
        if len(points) < 2 or None in points:
            found.append((sample_corner, "the sampled window was not found"))
        elif min(FIXED_NS - sampled["early"][0], sampled["late"][0] - FIXED_NS) < MARGIN_NS:
            found.append((sample_corner, f"sampled margin under {MARGIN_NS:g} ns"))
    return found


def step_text(setting):
    seconds = spice_number(setting["max_step"])
    return f"{seconds * 1e9:g} ns" if seconds >= 1e-9 else f"{seconds * 1e12:g} ps"


def cell(errors):
    return "-" if errors is None else str(errors)


def commits(runner):
    """The commit of every call, or a list where they differ."""
    found = list(dict.fromkeys(call.commit for call in runner.calls))
    return found[0] if len(found) == 1 else "commits " + " and ".join(found)


def write_table(path, corners, runner, command, netlist, checked, sampled=None, samples=SAMPLES,
                sample_corner=SAMPLE_CORNER):
    summary = (
        "The link bench (benches/link.sp) runs 127 PRBS7 bits at 50 Mb/s with the clk_rx source "
        "rising clk_rx_phase after the clk_tx source (50% points) and counts errors at the designed "
        "latency. A phase passes when both VL values count no error, and a run that gave no figure "
        f"counts as a failure. The coarse sweep runs at a {step_text(COARSE)} largest step with bypass, "
        "only to bracket each edge. Near an edge of the "
        "window dout moves while the system register's clock is high or close to its rising edge, "
        "where a coarse step gives false answers, so each edge is then bisected to "
        f"{RESOLUTION_NS:g} ns at a {step_text(FINE)} largest step without bypass, and its last "
        f"passing and first failing points are run again at {step_text(CONFIRM)}. Each margin "
        f"runs from the fixed phase of {FIXED_NS:g} ns to the last passing point, and must be "
        f"{MARGIN_NS:g} ns or more.")
    lines = [
        f"Generated by scripts/phase_sweep.py (`{command}`) from runs at {commits(runner)} on the "
        "extracted layout of the core. Edit the script, not this file.",
        "",
        "# clk_rx phase sweep",
        "",
        *textwrap.wrap(summary, 96),
        "",
        f"{checked} runs were read back and each simulated the extracted {CORE}. Runs: {runner.out}/CORNER.",
        "",
        "| Corner | Coarse window (ns) | Early edge, pass / fail (ns) | Late edge, pass / fail (ns) "
        f"| Early margin (ns) | Late margin (ns) | Confirmed at {step_text(CONFIRM)} | 3 ns each side |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failing = dict(shortfalls(corners))
    for corner in corners:
        if corner.window is None:
            lines.append(f"| {corner.name} | {corner.note or 'fixed phase fails'} | | | | | | no |")
            continue
        sides = {edge.side: edge for edge in corner.edges}
        cells = [corner.name, describe(corner.window)]
        for side in ("early", "late"):
            edge = sides[side]
            if edge.state == "located":
                cells.append(f"{edge.passing:g} / {edge.failing:g}")
            else:
                cells.append(f"not located ({edge.note or 'not run'})")
        early, late = margins(corner)
        cells += ["-" if early is None else f"{early:.2f}", "-" if late is None else f"{late:.2f}"]
        words = []
        for side in ("early", "late"):
            verdict = agreed(sides[side])
            words.append(f"{side} " + {None: "not run", True: "agreed", False: "disagreed"}[verdict])
        cells += [", ".join(words), "no" if corner.name in failing else "yes"]
        lines.append("| " + " | ".join(cells) + " |")
    short = shortfalls(corners, sampled, sample_corner)
    lines.append("")
    if short:
        lines += textwrap.wrap("The target fails: " + "; ".join(f"{name}, {reason}" for name, reason in short)
                               + ".", 96)
    else:
        lines.append(f"Every corner keeps {MARGIN_NS:g} ns or more either side, and every confirmation agreed.")

    if sampled is not None:
        lines += ["", f"## Mismatch samples at {sample_corner}, VL {SAMPLE_VL:.2f} V", ""]
        lines += textwrap.wrap(
            f"The last passing point of each edge was run again over {samples} fixed-seed mismatch samples "
            f"(signoff's --samples {samples} --seed 0) at the {step_text(FINE)} step. Where a sample failed, "
            f"the point moved {RESOLUTION_NS:g} ns inward, at most {INWARD_LIMIT} times.", 96)
        lines += ["", "| Edge | Nominal last passing (ns) | Points tried, failing samples | Sampled last passing (ns) |",
                  "|---|---|---|---|"]
        nominal = {edge.side: edge for corner in corners if corner.name == sample_corner for edge in corner.edges}
        for side, (point, history) in sampled.items():
            tried = ", ".join(f"{phase:g} ns: {failed} of {samples}" for phase, failed in history) or "none"
            lines.append(f"| {side} | {nominal[side].passing:g} | {tried} | "
                         f"{'not found' if point is None else f'{point:g}'} |")
        if all(sampled.get(side, (None,))[0] is not None for side in ("early", "late")):
            early, late = sampled["early"][0], sampled["late"][0]
            lines += ["", f"Sampled window: {early:g} to {late:g} ns, margins {FIXED_NS - early:.2f} / "
                          f"{late - FIXED_NS:.2f} ns."]

    lines += ["", "## Runs", "", "| Stage | Largest step | Bypass | Runs | Reused |", "|---|---|---|---|---|"]
    for stage, setting in (("coarse", COARSE), ("locate", FINE), ("confirm", CONFIRM), ("samples", FINE)):
        calls = [call for call in runner.calls if call.stage == stage]
        if not calls:
            continue
        step = step_text(setting) if setting else "the bench's own"
        bypass = ("on" if setting["bypass"] == "1" else "off") if setting else "the bench's own"
        lines.append(f"| {stage} | {step} | {bypass} | {sum(call.runs for call in calls)} "
                     f"| {sum(call.runs for call in calls if call.reused)} |")

    lines += ["", "## Located points", "",
              "Errors in 127 bits at the fine and confirming steps. A dash is a run that gave no figure, and "
              "the call's log beside its folder says why.", "",
              "| Corner | Stage | Phase (ns) | " + " | ".join(f"{vl:.2f} V" for vl in VLS) + " |",
              "|---|---|---|" + "---|" * len(VLS)]
    for corner in corners:
        for stage, phase, counts in corner.fine:
            lines.append(f"| {corner.name} | {stage} | {phase:g} | "
                         + " | ".join(cell(counts[vl]) if vl in counts else "not run" for vl in VLS) + " |")

    phases = sorted({phase for corner in corners for _, phase in corner.coarse})
    lines += ["", "## Coarse sweep", "", f"Netlist: {netlist}. Errors in 127 bits at each phase at a "
              f"{step_text(COARSE)} largest step with bypass. A dash is a run that gave no figure, counted as a "
              "failure.", ""]
    header = ["Phase (ns)"] + [f"{corner.name} {vl:.2f} V" for corner in corners for vl in VLS]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for phase in phases:
        cells = [f"{phase:g}"] + [cell(corner.coarse.get((vl, phase))) for corner in corners for vl in VLS]
        lines.append("| " + " | ".join(cells) + " |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def plot(path, corner, command, commit, sampled=None):
    """Errors against phase at one corner, with the fine-step points and the located window."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.0, 2.8), dpi=90)
    located = {edge.side: edge for edge in corner.edges if edge.state == "located"}
    if len(located) == 2:
        axes.axvspan(located["early"].passing, located["late"].passing, color="0.88", label="window")
    phases = sorted({phase for _, phase in corner.coarse})
    for vl, marker in zip(VLS, ["o", "s"]):
        shown = [(phase, corner.coarse[(vl, phase)]) for phase in phases]
        axes.plot([p for p, e in shown if e is not None], [e for p, e in shown if e is not None],
                  marker=marker, markersize=3, linewidth=0.8, label=f"coarse, VL {vl:.2f} V")
        missing = [p for p, e in shown if e is None]
        if missing:
            axes.plot(missing, [130] * len(missing), "x", color="red")
    for stage, marker in (("locate", "|"), ("confirm", "d")):
        points = [(wrapped(phase), all(errors == 0 for errors in counts.values()))
                  for kind, phase, counts in corner.fine if kind == stage]
        for passed, colour in ((True, "tab:green"), (False, "tab:red")):
            chosen = [phase for phase, verdict in points if verdict == passed]
            if chosen:
                axes.plot(chosen, [-3] * len(chosen), marker, color=colour, markersize=6,
                          label=f"{stage}, {'pass' if passed else 'fail'}")
    if sampled is not None and all(sampled.get(side, (None,))[0] is not None for side in ("early", "late")):
        for side in ("early", "late"):
            axes.axvline(sampled[side][0], color="tab:purple", linewidth=0.8, linestyle=":",
                         label="sampled window" if side == "early" else None)
    axes.axvline(FIXED_NS, color="black", linewidth=0.8, linestyle="--", label="fixed phase")
    axes.set_xlim(0, PERIOD_NS)
    axes.set_ylim(-8, 135)
    axes.set_xlabel("clk_rx phase after clk_tx (ns)")
    axes.set_ylabel("errors in 127 bits")
    short = commit.split(" with ")[0] + " with local changes" * (" with " in commit)
    axes.set_title("\n".join(textwrap.wrap(f"{corner.name}, extracted core, {command}, {short}", 100)), fontsize=6)
    axes.tick_params(labelsize=7)
    axes.xaxis.label.set_size(7)
    axes.yaxis.label.set_size(7)
    axes.legend(fontsize=5, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# the sweep

def run_bound(corners, phases, stages, samples=SAMPLES, bisect_limit=BISECT_LIMIT, sampled=True, edges=2,
              fine_vls=VLS):
    """{stage: most runs} for a sweep, each edge taking every widening and bisection step allowed."""
    per_edge = (2 + WIDEN_LIMIT + bisect_limit) * len(fine_vls)
    bound = {"coarse": len(corners) * len(phases) * len(VLS)}
    if "locate" in stages:
        bound["locate"] = len(corners) * edges * per_edge
    if "confirm" in stages:
        bound["confirm"] = len(corners) * edges * 2 * len(fine_vls)
    if "samples" in stages and sampled:
        bound["samples"] = edges * (INWARD_LIMIT + 1) * (samples + 1)
    return bound


def coarse_corner(runner, name, phases, commit):
    results, netlists = runner.errors("coarse", name, "coarse", phases, COARSE, commit)
    corner = Corner(name, results)
    missing = sum(errors is None for errors in results.values())
    try:
        corner.window = window(passing(results, VLS, phases))
    except SweepError as error:
        corner.note = str(error)
    if corner.window is not None:
        corner.edges = edges_of(corner.window)
    print(f"{name}: coarse window {describe(corner.window) if not corner.note else corner.note}, "
          f"{missing} runs without a figure", flush=True)
    return corner, netlists


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="this corner only (repeatable)")
    parser.add_argument("--phases", help="coarse phases in ns with commas, in place of the whole period (a trial)")
    parser.add_argument("--edge", action="append", choices=["early", "late"], help="locate this edge only")
    parser.add_argument("--bisect-steps", type=int, default=BISECT_LIMIT, help="bisection steps per edge at most")
    parser.add_argument("--stages", default="locate,confirm,samples",
                        help="stages to run after the coarse sweep, with commas")
    parser.add_argument("--vl", action="append", type=float, choices=VLS,
                        help="locate and confirm at this VL alone (a trial, which cannot pass)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples per point")
    parser.add_argument("--sample-corner", default=SAMPLE_CORNER, choices=CORNERS)
    parser.add_argument("--reuse", action="store_true",
                        help="read a call's folder again where the same command ran at the same commit")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once in each signoff call")
    parser.add_argument("--doc", default=DOC, help="folder for the table and plots")
    arguments = parser.parse_args(argv)

    names = arguments.corner or CORNERS
    stages = set(arguments.stages.split(","))
    phases = sorted(float(text) for text in arguments.phases.split(",")) if arguments.phases else PHASES_NS
    check_phases(phases, whole_period=not arguments.phases)
    command = COMMAND if argv is None and len(sys.argv) == 1 else \
        "python3 scripts/phase_sweep.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    commit = revision()
    runner = Runner(arguments.out, arguments.reuse, arguments.jobs)
    bound = run_bound(names, phases, stages, arguments.samples, arguments.bisect_steps,
                      arguments.sample_corner in names, len(set(arguments.edge or ["early", "late"])),
                      arguments.vl or VLS)
    print("at most " + ", ".join(f"{runs} {stage}" for stage, runs in bound.items())
          + f" runs, {sum(bound.values())} in all", flush=True)

    corners, netlists = [], set()
    for name in names:
        corner, used = coarse_corner(runner, name, phases, commit)
        corner.fine_vls = sorted(arguments.vl) if arguments.vl else list(VLS)
        corners.append(corner)
        netlists |= used
    print(f"coarse: {runner.runs('coarse')} runs", flush=True)

    if "locate" in stages:
        for corner in corners:
            if corner.window is not None:
                locate(runner, corner, commit, arguments.bisect_steps, arguments.edge)
                for edge in corner.edges:
                    print(f"{corner.name} {edge.side}: {edge.state}, pass {edge.passing:g} / fail "
                          f"{edge.failing:g} ns {edge.note}".rstrip(), flush=True)
        print(f"locate: {runner.runs('locate')} runs", flush=True)
    if "confirm" in stages:
        for corner in corners:
            confirm_edges(runner, corner, commit)
            for edge in corner.edges:
                if edge.confirmed:
                    print(f"{corner.name} {edge.side}: confirmation at {step_text(CONFIRM)} "
                          f"{'agreed' if agreed(edge) else 'disagreed'}", flush=True)
        print(f"confirm: {runner.runs('confirm')} runs", flush=True)
    sampled = None
    if "samples" in stages:
        for corner in corners:
            if corner.name == arguments.sample_corner and any(edge.state == "located" for edge in corner.edges):
                sampled = sample_edges(runner, corner, commit, arguments.samples)
                for side, (point, history) in sampled.items():
                    print(f"{corner.name} {side}: sampled last passing "
                          f"{'not found' if point is None else f'{point:g} ns'}, tried {history}", flush=True)
        print(f"samples: {runner.runs('samples')} runs", flush=True)

    checked = 0
    for call in runner.calls:
        try:
            checked += check_extracted.check(call.folder, CORE, LEAVES)
        except check_extracted.CheckError as error:
            raise SweepError(f"the runs did not all simulate the extracted core: {error}") from None
    netlist = (f"extracted layout of {CORE}. signoff's values.csv calls the runs "
               f"{' and '.join(sorted(netlists)) or 'nothing'}, because the driver and the kit cells are schematics")
    os.makedirs(arguments.doc, exist_ok=True)
    write_table(os.path.join(arguments.doc, TABLE), corners, runner, command, netlist, checked,
                sampled, arguments.samples, arguments.sample_corner)
    for corner in corners:
        plot(os.path.join(arguments.doc, PLOT.format(corner=corner.name)), corner, command, commits(runner),
             sampled if corner.name == arguments.sample_corner else None)
    print(f"runs: {sum(call.runs for call in runner.calls)} in all, "
          f"{sum(call.runs for call in runner.calls if call.reused)} reused", flush=True)

    short = shortfalls(corners, sampled, arguments.sample_corner)
    if short:
        sys.exit("phase sweep: " + "; ".join(f"{name}, {reason}" for name, reason in short))


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"phase sweep: {error}")
