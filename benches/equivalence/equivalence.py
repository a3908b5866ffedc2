"""Equivalence bench: the link deck, with the mission netlists, against the energy deck, with the
whole test logic, on the same stimulus and step at one corner and VL; the bus's decks with --bus."""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import bus_link  # noqa: E402
import delays  # noqa: E402
import link  # noqa: E402
from model import BenchError, build_deck, corner_header, simulate  # noqa: E402
from waveform import WaveError, read_table  # noqa: E402

DECKS = {"link": os.path.join(ROOT, "benches", "link.sp"),
         "energy": os.path.join(ROOT, "benches", "energy.sp")}
COLUMNS = sorted(set(delays.COLUMNS + link.COLUMNS))
BUS_DECKS = {"link": os.path.join(ROOT, "benches", "bus_link.sp"),
             "energy": os.path.join(ROOT, "benches", "bus_energy.sp")}


# The bench's own transient setting (doc/design_notes.md, "Time step of the equivalence bench").
# Both decks take nearly the same steps at any setting and agree with each other before they
# agree with a fine run, so the setting was validated on the difference itself, with and
# without 5 fF added to dout in the mission deck, against a 50 ps run without bypass. Both decks
# also take the 2 us of power-up and settling at that largest step (coarse_wait = 0), as they did
# when it was validated, where the link bench lets the step grow there.
SETTING = {"max_step": "20n", "bypass": "1", "reltol": "1e-4", "coarse_wait": "0"}


def setting(environment):
    """The bench's setting, each value overridden where the run sets it (--at max_step=...)."""
    return {name: environment.get(f"SIGNOFF_{name.upper()}", value) for name, value in SETTING.items()}


def with_step(lines, step):
    """The deck with the setting last, where it overrides the deck's own values."""
    ends = [index for index, line in enumerate(lines) if re.match(r"\s*\.end\s*$", line, re.I)]
    if not ends:
        raise BenchError("the deck has no .end")
    last = ends[-1]
    added = [f".param max_step={step['max_step']}", f".param bypass={step['bypass']}",
             f".param coarse_wait={step['coarse_wait']}", f".options reltol={step['reltol']}"]
    return lines[:last] + added + lines[last:]


def run_deck(folder, name, header, netlist, step, bus=False):
    """The deck's table after one ngspice run in its own folder."""
    deck = (BUS_DECKS if bus else DECKS)[name]
    lines = build_deck(deck, f"Ellsi equivalence: {name} deck", header, netlist)
    simulate(folder, name, with_step(lines, step))
    if bus:
        return read_table(os.path.join(folder, "bus.txt"), bus_link.COLUMNS)
    return read_table(os.path.join(folder, "link.txt"), COLUMNS)


def figures(tables, bus=False):
    """The printed figures from the link and energy tables, over every lane of the bus.

    Where a signal moves in a bit of one deck and holds in the other, the delays cannot be
    compared, so the delay figures are left out (their rows then fail unmeasured) and the reason
    is given as delay_problem. The error figures are still given.
    """
    if bus:
        errors = {name: sum(bus_link.lane_errors(table, lane) for lane in bus_link.LANES)
                  for name, table in tables.items()}
        pairs = [(bus_link.lane_view(tables["link"], lane), bus_link.lane_view(tables["energy"], lane),
                  f"lane {lane}: ")
                 for lane in bus_link.LANES]
    else:
        errors = {name: link.count_errors(table) for name, table in tables.items()}
        pairs = [(tables["link"], tables["energy"], "")]
    found = {
        "link_errors": errors["link"],
        "energy_errors": errors["energy"],
        "error_difference": abs(errors["link"] - errors["energy"]),
    }
    line, dout = 0.0, 0.0
    for first, second, where in pairs:
        try:
            difference = delays.compare(first, second)
        except WaveError as problem:
            found["delay_problem"] = where + str(problem)
            return found
        line, dout = max(line, difference["line"]), max(dout, difference["dout"])
    found.update({
        "line_delay_difference_ps": line * 1e12,
        "dout_delay_difference_ps": dout * 1e12,
        "delay_difference_ps": max(line, dout) * 1e12,
    })
    return found


def main(arguments=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bus", action="store_true", help="the bus's decks, every lane compared")
    bus = parser.parse_args(arguments).bus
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
        step = setting(os.environ)
        header = os.path.join(folder, "header.spice")
        corner_header(header_source, vl, header)
        # one deck after the other, so that the bench, which signoff counts as one run, keeps to
        # one core
        tables = {name: run_deck(os.path.join(folder, name), name, header, netlist, step, bus)
                  for name in DECKS}
        found = figures(tables, bus)
    except (BenchError, WaveError, OSError) as problem:
        sys.exit(f"equivalence: {problem}")

    with open(os.path.join(folder, "step.txt"), "w") as handle:
        handle.writelines(f"{name} {value}\n" for name, value in step.items())
    for name in ("link_errors", "energy_errors", "error_difference"):
        print(f"{name} = {found[name]}")
    if "delay_problem" in found:
        print(f"equivalence: no delay figure, {found['delay_problem']}", file=sys.stderr)
        return
    for name in ("line_delay_difference_ps", "dout_delay_difference_ps", "delay_difference_ps"):
        print(f"{name} = {found[name]:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
