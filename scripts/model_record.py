"""Long PRBS7 record of the link model against VL at every corner, written to doc/model_record.md."""

import argparse
import concurrent.futures
import os
import random
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))

import model  # noqa: E402
import prbs7  # noqa: E402
from waveform import WaveError  # noqa: E402

CONFIG = "signoff/ellsi.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VL_VALUES = [0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]
REPEATS = 100
PARTS = 100
SIGMA_MV = 12.0
SEED = 7
JOBS = 2


def part_offsets(systematic_mv, parts=PARTS, sigma_mv=SIGMA_MV, seed=SEED):
    """The corner's offset without mismatch plus one fixed-seed normal draw per part.

    Every corner and VL gets the same draws, so the rows differ only in the circuit.
    """
    draw = random.Random(seed)
    return [systematic_mv + draw.gauss(0.0, sigma_mv) for _ in range(parts)]


def corner_run(corner, out):
    """Run the model bench once at the corner through signoff.

    Returns its header, its netlist, its parameters at VL 0.40 V and its printed figures.
    """
    folder = os.path.join(out, "signoff", corner)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(out, f"signoff_{corner}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    run = os.path.join(folder, "spec", "model", corner)
    header, netlist = os.path.join(run, "header.spice"), os.path.join(run, "cells.spice")
    if result.returncode != 0 or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise model.BenchError(f"signoff sim of the model bench at {corner} failed (see {log})")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"model {corner}:"):
            for item in line.split(":", 1)[1].split(","):
                name, _, value = item.strip().partition("=")
                figures[name] = value
    if "energy_error_pct" not in figures:
        raise model.BenchError(f"the model bench at {corner} printed no energy error (see {log})")
    parameters = model.read_parameters(os.path.join(run, "parameters.txt"))
    return header, netlist, parameters, figures


def record_point(corner, vl, run, out):
    """One row of the table; a point that gives no figure is kept as a row with its reason."""
    try:
        return simulate_point(corner, vl, run, out)
    except (model.BenchError, WaveError, OSError) as problem:
        return {"corner": corner, "vl": vl, "problem": str(problem)}


def simulate_point(corner, vl, run, out):
    """The line steps and the offset are simulated again at this VL; the receiver's timing and the
    energies stay those of the corner's model bench run at VL 0.40 V, since errors do not use them."""
    header, netlist, corner_parameters, _ = run
    folder = os.path.join(out, corner, f"vl_{vl:.2f}")
    _, figures = model.block_figures(os.path.join(folder, "blocks"), header, netlist, vl, ("transmit", "offset"))
    parameters = dict(corner_parameters, VL=vl, **figures["offset"])
    parameters.update({name: value for name, value in figures["transmit"].items() if name.endswith("_NS")})
    offsets = part_offsets(parameters["OFFSET_MV"])
    bits = prbs7.PREAMBLE + prbs7.prbs7(REPEATS * prbs7.COUNT)
    _, parts = model.run_model(os.path.join(folder, "model"), parameters, offsets, bits,
                               count=REPEATS * prbs7.COUNT)
    return {"corner": corner, "vl": vl, "offset_mv": parameters["OFFSET_MV"],
            "rise_settle_ns": parameters["RISE_SETTLE_NS"], "fall_settle_ns": parameters["FALL_SETTLE_NS"],
            **summarize(parts, parameters["OFFSET_MV"])}


def summarize(parts, systematic_mv):
    """Errors, failing instances, the worst margin and the largest drawn offset over the instances."""
    if not parts:
        raise model.BenchError("the record ran no instance")
    return {
        "errors": sum(errors for _, errors, _ in parts),
        "failing": sum(1 for _, errors, _ in parts if errors),
        "margin_mv": min(margin for _, _, margin in parts),
        "worst_offset_mv": max(abs(offset - systematic_mv) for offset, _, _ in parts),
    }


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"the work tree of {commit}" + (" with uncommitted changes" if dirty else "")


def table(rows, energies):
    lines = [
        "Generated by scripts/model_record.py (`make model-record`), edit the script and not this file.",
        "",
        "# Model record against VL",
        "",
        f"The link model (model/ellsi_link.sv) ran {REPEATS} x {prbs7.COUNT} PRBS7 bits after the "
        f"{len(prbs7.PREAMBLE)}-bit preamble at 50 Mb/s, at every corner and at VL from "
        f"{VL_VALUES[0]:.2f} to {VL_VALUES[-1]:.2f} V, on {revision()}. The line steps and the receiver "
        "offset without mismatch come from the model bench's transmit deck and offset deck, run again at "
        "each corner and VL (driver schematic, extracted receiver core). The receiver's clock to output "
        "and the energies come from the corner's own model bench run at VL 0.40 V, because no error "
        "depends on the energies and the decision time is far shorter than the 10 ns to the system edge.",
        "",
        f"Each row runs {PARTS} model instances side by side. Each instance takes the corner's offset "
        f"without mismatch plus its own draw from a normal spread of {SIGMA_MV:g} mV sigma (seed {SEED}, "
        f"the same draws in every row), which is the specification's limit rather than the measured "
        "spread. The margin is the smallest distance of the sampled line from an instance's threshold "
        "over every counted bit, negative where a bit was wrong. The model has no noise, so an error "
        "can come only from offset, residue of earlier bits or a late line. The offset deck steps the "
        "line by 1 mV per decision, so the offset without mismatch is resolved to 0.5 mV.",
        "",
        "| Corner | VL (V) | Offset without mismatch (mV) | Rise / fall settling (ns) | Largest drawn offset (mV) "
        "| Failing instances | Errors | Worst margin (mV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if "problem" in row:
            lines.append(f"| {row['corner']} | {row['vl']:.2f} | no figure: {row['problem'].replace('|', '/')} | | | | | |")
            continue
        lines.append(f"| {row['corner']} | {row['vl']:.2f} | {row['offset_mv']:.1f} | "
                     f"{row['rise_settle_ns']:.2f} / {row['fall_settle_ns']:.2f} | "
                     f"{row['worst_offset_mv']:.1f} | {row['failing']} of {PARTS} | {row['errors']} | "
                     f"{row['margin_mv']:.1f} |")
    lines += [
        "",
        "## Energy against the transistors",
        "",
        "The model bench itself (`signoff sim signoff/ellsi.toml model --corner CORNER`) ran once at each "
        "corner for the record's netlists. It compares the model with the transistor link (extracted "
        "receiver core) on the link bench's 127 bits at VL 0.40 V. Only the typical corner is a row of "
        "the specification.",
        "",
        "| Corner | Model (fJ per bit) | Transistors (fJ per bit) | Error (%) |",
        "|---|---|---|---|",
    ]
    for corner, figures in energies.items():
        lines.append(f"| {corner} | {figures.get('model_energy_fj', 'none')} | "
                     f"{figures.get('link_energy_fj', 'none')} | {figures.get('energy_error_pct', 'none')} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_record"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "model_record.md"))
    parser.add_argument("--jobs", type=int, default=JOBS, help="model runs at once")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)

    try:
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            runs = dict(zip(CORNERS, pool.map(lambda corner: corner_run(corner, options.out), CORNERS)))
            points = [(corner, vl) for corner in CORNERS for vl in VL_VALUES]
            rows = list(pool.map(lambda point: record_point(*point, runs[point[0]], options.out), points))
    except (model.BenchError, WaveError, OSError) as problem:
        sys.exit(f"model_record: {problem}")
    energies = {corner: run[3] for corner, run in runs.items()}

    # The table reads git status, so it is built before the document is opened and emptied.
    lines = table(rows, energies)
    with open(options.doc, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    broken = [row for row in rows if "problem" in row]
    failing = [row for row in rows if row.get("errors")]
    print(f"model_record: {len(rows)} points, {len(failing)} with bit errors, {len(broken)} without a figure, "
          f"written to {options.doc}")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
