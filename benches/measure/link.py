"""Bit errors and energy per bit of the link bench."""

import argparse
import os
import sys

import prbs7
from waveform import WaveError, crossings, integral, level, read_table, value_at

COLUMNS = ["v(clk_tx)", "v(din)", "v(q_load)", "v(vdd)", "v(vl)", "i(vvdd)", "i(vvl)"]


def launch_edges(table):
    time, clock, vdd = table["time"], table["v(clk_tx)"], table["v(vdd)"]
    edges = crossings(time, clock, vdd[-1] / 2, rising=True)
    needed = len(prbs7.PREAMBLE) + prbs7.COUNT + 2
    if len(edges) < needed:
        raise WaveError(f"clk_tx rose {len(edges)} times, the pattern needs {needed}")
    return edges


def count_errors(table, pattern=None, din="v(din)", received="v(q_load)"):
    """Bit j leaves din at clk_tx edge j and is on q_load between edges j + 1 and j + 2."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    edges = launch_edges(table)
    pattern = prbs7.pattern() if pattern is None else pattern
    errors = 0
    for bit in range(len(prbs7.PREAMBLE), len(pattern)):
        expected = pattern[bit]
        sent = level(value_at(time, table[din], edges[bit] - 1e-9), vdd)
        if sent != expected:
            raise WaveError(f"{din} carries {sent} at edge {bit}, the pattern has {expected}")
        middle = (edges[bit + 1] + edges[bit + 2]) / 2
        if level(value_at(time, table[received], middle), vdd) != expected:
            errors += 1
    return errors


def energy_per_bit(table):
    """Energy from VDD and VL over the 127 counted bits, in joules per bit (of all lanes)."""
    time = table["time"]
    edges = launch_edges(table)
    start = edges[len(prbs7.PREAMBLE)]
    stop = edges[len(prbs7.PREAMBLE) + prbs7.COUNT]
    power = [-(vdd * ivdd + vl * ivl) for vdd, ivdd, vl, ivl in
             zip(table["v(vdd)"], table["i(vvdd)"], table["v(vl)"], table["i(vvl)"])]
    return integral(time, power, start, stop) / prbs7.COUNT


def main(folder, energy=False):
    table = read_table(os.path.join(folder, "link.txt"), COLUMNS)
    print(f"errors = {count_errors(table)}")
    if energy:
        print(f"energy_fj = {energy_per_bit(table) * 1e15:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    # the link deck holds only the mission path, so only the energy deck's figure is the macro's
    parser.add_argument("--energy", action="store_true", help="print the energy per bit too")
    options = parser.parse_args()
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), options.energy)
    except WaveError as error:
        sys.exit(f"link: {error}")
