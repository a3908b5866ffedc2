"""Confirm that every run of a sign-off simulated the drawn cell's extracted netlist.

signoff labels the figures of a models configuration as schematic while any block in the run
is still a schematic, so the runs' own netlists are read instead.
"""

import os
import sys

MARK = "extracted by Magic"


class CheckError(Exception):
    pass


def definitions(path, cell):
    """The header lines of each .subckt of cell in a netlist, with the comment line before it."""
    found = []
    previous = ""
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                found.append(previous)
            previous = line
    return found


def check(folder, cell, leaves):
    """Number of runs checked; raises unless each run holds one extracted cell and no leaf."""
    runs = []
    for root, _, files in os.walk(folder):
        # a deck's run leaves run.sp, a command bench's run command.log
        if "run.sp" in files or "command.log" in files:
            runs.append(root)
    if not runs:
        raise CheckError(f"no run folders under {folder}")
    held = 0
    for run in sorted(runs):
        netlist = os.path.join(run, "cells.spice")
        if not os.path.isfile(netlist):
            raise CheckError(f"{run} has no cells.spice")
        headers = definitions(netlist, cell)
        if not headers:
            continue
        if len(headers) != 1 or MARK not in headers[0]:
            raise CheckError(f"{netlist} defines {cell} {len(headers)} times, not once as extracted")
        for leaf in leaves:
            if definitions(netlist, leaf):
                raise CheckError(f"{netlist} still defines the schematic of {leaf}")
        held += 1
    if not held:
        raise CheckError(f"no run under {folder} holds {cell}")
    return held


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: check_extracted.py FOLDER CELL [LEAF ...]")
    try:
        count = check(sys.argv[1], sys.argv[2], sys.argv[3:])
    except (CheckError, OSError) as error:
        sys.exit(f"check_extracted: {error}")
    print(f"check_extracted: {count} runs under {sys.argv[1]} simulated the extracted {sys.argv[2]}")
