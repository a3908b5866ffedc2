#!/usr/bin/env python3
"""Flow bench: the self-test logic through the stock OpenROAD flow, then our own final checks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# top, flow configuration and work folder under $SIGNOFF_DIR of each design; the bus keeps its own
# folder, so both can run at once
DESIGNS = {
    "single": ("ellsi_test_logic", "config.mk", "."),
    "bus": ("ellsi_bus_test_logic", "bus_config.mk", "bus"),
}
CORNERS = ("slow_hot", "slow_cold", "fast_cold", "fast_hot")
COUNTS = ("routed", "antenna_nets", "setup_warnings", "slew_violations",
          "capacitance_violations")
SLACKS = ("setup_slack", "hold_slack")
NUMBER = re.compile(r"-?\d+(\.\d+)?")


class FlowError(Exception):
    pass


def read_checks(text):
    """The lines that final_checks.tcl writes, as counts and (kind, corner) slacks in ns."""
    counts = {}
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in COUNTS and len(fields) == 2 and fields[1].isdigit():
            key, table, value = fields[0], counts, int(fields[1])
        elif (fields[0] in SLACKS and len(fields) == 3 and fields[1] in CORNERS
              and NUMBER.fullmatch(fields[2])):
            key, table, value = (fields[0], fields[1]), slacks, float(fields[2])
        else:
            raise FlowError(f"unreadable check line: {line!r}")
        if key in table:
            raise FlowError(f"check given twice: {line!r}")
        table[key] = value

    missing = [key for key in COUNTS if key not in counts]
    missing += [(kind, corner) for kind in SLACKS for corner in CORNERS
                if (kind, corner) not in slacks]
    if missing:
        raise FlowError(f"checks missing: {missing}")
    return counts, slacks


def count_route_markers(text):
    """Violations in the detailed router's report, which is empty when routing is clean."""
    markers = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if markers == 0 and text.strip():
        raise FlowError("router report has text but no violation")
    return markers


def count_drc_items(text):
    """Markers in a KLayout report database."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable KLayout report: {error}") from error
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError("KLayout report has no item list")
    return len(items.findall("item"))


def worst_slack(slacks):
    """The lowest slack and the (kind, corner) it comes from."""
    where = min(slacks, key=slacks.get)
    return slacks[where], where


def count_violations(counts, route_markers, drc_items):
    unrouted = 0 if counts["routed"] == 1 else 1
    return (route_markers + drc_items + unrouted + counts["antenna_nets"]
            + counts["setup_warnings"] + counts["slew_violations"]
            + counts["capacitance_violations"])


def run(command, log, env, cwd=None):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}\n" + "\n".join(tail))


def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def design_paths(design, work):
    """Top, flow configuration, SDC and work folder of one design."""
    if design not in DESIGNS:
        raise FlowError(f"no design {design!r}, expected one of {', '.join(DESIGNS)}")
    top, config, folder = DESIGNS[design]
    return top, ROOT / "flow" / config, ROOT / "flow" / f"{top}.sdc", (work / folder).resolve()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="single",
                        help="the single link's test logic (default) or the bus's")
    args = parser.parse_args()
    top, config, sdc, work = design_paths(args.design, Path(os.environ.get("SIGNOFF_DIR", ".")))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.environ.get("PDK_ROOT"):
        print("flow bench: FLOW_HOME and PDK_ROOT must be set", file=sys.stderr)
        return 1

    # Make skips any step whose results it finds, so every run starts empty
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    results = orfs / "results" / "sky130hd" / top / "base"
    reports = orfs / "reports" / "sky130hd" / top / "base"

    try:
        start = time.monotonic()
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}",
             f"WORK_HOME={orfs}", "NUM_CORES=2", "finish", "drc"], work / "flow.log", env)
        flow_seconds = time.monotonic() - start

        checks_file = work / "final_checks.txt"
        env.update(ELLSI_RESULTS=str(results), ELLSI_CHECKS=str(checks_file),
                   ELLSI_SDC=str(sdc))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "final_checks.tcl")],
            work / "final_checks.log", env, cwd=work)

        counts, slacks = read_checks(read_report(checks_file))
        route_markers = count_route_markers(read_report(reports / "5_route_drc.rpt"))
        drc_items = count_drc_items(read_report(reports / "6_drc.lyrdb"))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"stock flow and KLayout DRC took {flow_seconds:.0f} s")
    print(f"router markers {route_markers}, KLayout DRC markers {drc_items}, "
          f"antenna nets {counts['antenna_nets']}, routed {counts['routed']}")
    print(f"check_setup warnings {counts['setup_warnings']}, "
          f"slew violations {counts['slew_violations']}, "
          f"capacitance violations {counts['capacitance_violations']}")
    for corner in CORNERS:
        print(f"{corner}: setup slack {slacks[('setup_slack', corner)]:.3f} ns, "
              f"hold slack {slacks[('hold_slack', corner)]:.3f} ns")
    slack, (kind, corner) = worst_slack(slacks)
    print(f"worst is the {kind.replace('_', ' ')} at {corner}")
    print(f"violations = {count_violations(counts, route_markers, drc_items)}")
    print(f"worst_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
