#!/usr/bin/env python3
"""Logic bench of the self-test logic: the testbenches around the link model and the reset test."""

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
BUS_RTL = [ROOT / "rtl" / f"{name}.sv" for name in
           ("ellsi_bus_prbs7", "ellsi_bus_checker", "ellsi_bus_tx_logic", "ellsi_bus_rx_logic")]
BUS_TB = ROOT / "tb" / "ellsi_bus_tb.sv"
BUS_GATE_TOPS = ("ellsi_bus_tx_logic", "ellsi_bus_rx_logic")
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


def simulate_gates(name, stem, top, kit, folder, tops, after, work):
    """A testbench on the gate netlists; a missing netlist counts as a failed check, never as a
    skip."""
    netlists = [folder / f"{top_name}.v" for top_name in tops]
    missing = [netlist for netlist in netlists if not netlist.is_file()]
    for netlist in missing:
        print(f"{name}: {netlist} is missing, so the check fails")
    if missing:
        return len(missing)
    return simulate(name, stem, top, kit + netlists + after, work)


def summary(single, bus):
    """The closing lines: bus cases alone, then every case."""
    return [f"bus_failures = {bus}", f"failures = {single + bus}"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gates", type=Path, default=ROOT / "build" / "logic",
                        help="folder of the gate netlists for the reset test and the bus bench")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        kit = kit_models()
        single = simulate("logic bench", "logic", "ellsi_logic_tb", kit + RTL + [MODEL, LOGIC_TB], work)
        single += simulate("reset test, RTL", "reset_rtl", "ellsi_reset_tb", kit + RTL + [RESET_TB], work)
        single += simulate_gates("reset test, gates", "reset_gates", "ellsi_reset_tb", kit, args.gates,
                                 GATE_TOPS, [RESET_TB], work)

        bus = simulate("bus bench, RTL", "bus_rtl", "ellsi_bus_tb", kit + BUS_RTL + [MODEL, BUS_TB], work)
        bus += simulate_gates("bus bench, gates", "bus_gates", "ellsi_bus_tb", kit, args.gates,
                              BUS_GATE_TOPS, [MODEL, BUS_TB], work)
    except BenchError as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    for line in summary(single, bus):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
