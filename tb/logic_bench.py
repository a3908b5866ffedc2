#!/usr/bin/env python3
"""Logic bench of the self-test logic: the testbench around the link model and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("ellsi_prbs7", "ellsi_checker", "ellsi_tx_logic", "ellsi_rx_logic")]
MODEL = ROOT / "model" / "ellsi_link.sv"
LOGIC_TB = ROOT / "tb" / "ellsi_logic_tb.sv"
RESET_TB = ROOT / "tb" / "ellsi_reset_tb.sv"
GATE_TOPS = ("ellsi_tx_logic", "ellsi_rx_logic")
COUNT = re.compile(r"failures = (\d+)")


class BenchError(Exception):
    pass


def read_failures(text):
    """The count on a simulation's one 'failures = N' line."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("failures")]
    if len(lines) != 1:
        raise BenchError(f"expected one 'failures = N' line, found {len(lines)}")
    match = COUNT.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unreadable count line: {lines[0]!r}")
    return int(match.group(1))


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def simulate(name, stem, top, sources, work):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{name}: {source} is missing")
    binary = work / f"{stem}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(binary)]
        + [str(source) for source in sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / f"{stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stderr}")

    failures = read_failures(run.stdout)
    print(f"== {name}")
    for line in run.stdout.splitlines():
        if line.strip() and not line.startswith("failures") and "$finish" not in line:
            print(line)
    print(f"{name}: {failures} failed")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gates", type=Path, default=ROOT / "build" / "logic",
                        help="folder of the gate netlists for the reset test")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        kit = kit_models()
        total = simulate("logic bench", "logic", "ellsi_logic_tb", kit + RTL + [MODEL, LOGIC_TB], work)
        total += simulate("reset test, RTL", "reset_rtl", "ellsi_reset_tb", kit + RTL + [RESET_TB], work)

        # A missing netlist counts as a failed check, never as a skip
        netlists = [args.gates / f"{top}.v" for top in GATE_TOPS]
        missing = [netlist for netlist in netlists if not netlist.is_file()]
        if missing:
            for netlist in missing:
                print(f"reset test, gates: {netlist} is missing, so the check fails")
            total += len(missing)
        else:
            total += simulate("reset test, gates", "reset_gates", "ellsi_reset_tb",
                              kit + netlists + [RESET_TB], work)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
