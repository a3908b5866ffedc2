"""Equivalence bench: the link deck, with the mission netlists, against the energy deck, with the
whole test logic, on the same stimulus and step at one corner and VL."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import delays  # noqa: E402
import link  # noqa: E402
from model import BenchError, build_deck, corner_header, simulate  # noqa: E402
from waveform import WaveError, read_table  # noqa: E402

DECKS = {"link": os.path.join(ROOT, "benches", "link.sp"),
         "energy": os.path.join(ROOT, "benches", "energy.sp")}
COLUMNS = sorted(set(delays.COLUMNS + link.COLUMNS))


def deck_step(path):
    """(max_step, bypass) as the deck sets them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name in ("max_step", "bypass"):
        values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.I | re.M)
        if len(values) != 1:
            raise BenchError(f"{path} sets {name} {len(values)} times, not once")
        found[name] = values[0]
    return found["max_step"], found["bypass"]


def with_step(lines, max_step, bypass):
    """The deck with max_step and bypass set last, where they override the deck's own values."""
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.end\s*$", line, re.I)]
    if not ends:
        raise BenchError("the deck has no .end")
    last = ends[-1]
    return lines[:last] + [f".param max_step={max_step}", f".param bypass={bypass}"] + lines[last:]


def run_deck(folder, name, header, netlist, max_step, bypass):
    """The deck's table after one ngspice run in its own folder."""
    lines = build_deck(DECKS[name], f"Ellsi equivalence: {name} deck", header, netlist)
    simulate(folder, name, with_step(lines, max_step, bypass))
    return read_table(os.path.join(folder, "link.txt"), COLUMNS)


def figures(tables):
    """The printed figures from the link and energy tables."""
    errors = {name: link.count_errors(table) for name, table in tables.items()}
    difference = delays.compare(tables["link"], tables["energy"])
    return {
        "link_errors": errors["link"],
        "energy_errors": errors["energy"],
        "error_difference": abs(errors["link"] - errors["energy"]),
        "line_delay_difference_ps": difference["line"] * 1e12,
        "dout_delay_difference_ps": difference["dout"] * 1e12,
        "delay_difference_ps": max(difference.values()) * 1e12,
    }


def main():
    try:
        header_source = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vl = float(os.environ["SIGNOFF_VL"])
    except KeyError as error:
        sys.exit(f"equivalence: {error.args[0]} is not set; run the bench through signoff")
    except ValueError:
        sys.exit(f"equivalence: SIGNOFF_VL is '{os.environ['SIGNOFF_VL']}', not a number")

    try:
        # both decks take the link bench's step unless the run sets one
        max_step, bypass = deck_step(DECKS["link"])
        max_step = os.environ.get("SIGNOFF_MAX_STEP", max_step)
        bypass = os.environ.get("SIGNOFF_BYPASS", bypass)
        header = os.path.join(folder, "header.spice")
        corner_header(header_source, vl, header)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(run_deck, os.path.join(folder, name), name, header, netlist,
                                      max_step, bypass)
                    for name in DECKS}
            tables = {name: run.result() for name, run in runs.items()}
        found = figures(tables)
    except (BenchError, WaveError, OSError) as problem:
        sys.exit(f"equivalence: {problem}")

    with open(os.path.join(folder, "step.txt"), "w") as handle:
        handle.write(f"max_step {max_step}\nbypass {bypass}\n")
    for name in ("link_errors", "energy_errors", "error_difference"):
        print(f"{name} = {found[name]}")
    for name in ("line_delay_difference_ps", "dout_delay_difference_ps", "delay_difference_ps"):
        print(f"{name} = {found[name]:.2f}")


if __name__ == "__main__":
    main()
