"""Flags, error count and energy per bit of the test-mode bench."""

import os
import sys

import prbs7
from waveform import WaveError, crossings, integral, level, read_table, value_at

ERR = [f"v(err_{bit})" for bit in range(8)]
COLUMNS = ["v(clk_tx)", "v(test_rst_n)", "v(done)", "v(pass)"] + ERR + ["v(vdd)", "v(vl)", "i(vvdd)", "i(vvl)"]

# the checker compares 127 bits, two edges behind the generator
CYCLES_NEEDED = prbs7.COUNT + 3


def release_and_edges(table):
    """The instant test_rst_n rises and the clk_tx edges after it."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    releases = crossings(time, table["v(test_rst_n)"], vdd / 2, rising=True)
    if len(releases) != 1:
        raise WaveError(f"test_rst_n rose {len(releases)} times, the bench releases it once")
    edges = [edge for edge in crossings(time, table["v(clk_tx)"], vdd / 2, rising=True) if edge > releases[0]]
    if len(edges) < CYCLES_NEEDED:
        raise WaveError(f"clk_tx rose {len(edges)} times after release, the checker needs {CYCLES_NEEDED}")
    return releases[0], edges


def flags(table):
    """err, done and pass midway between the last two clk_tx edges."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    _, edges = release_and_edges(table)
    instant = (edges[-2] + edges[-1]) / 2
    read = {}
    for name in ["v(done)", "v(pass)"] + ERR:
        bit = level(value_at(time, table[name], instant), vdd)
        if bit is None:
            raise WaveError(f"{name} sits between the rails at t = {instant:.4g} s")
        read[name] = bit
    err = sum(read[name] << position for position, name in enumerate(ERR))
    return err, read["v(done)"], read["v(pass)"]


def energy_per_bit(table):
    """Energy from VDD and VL over 127 cycles from the first edge after release, per bit."""
    time = table["time"]
    _, edges = release_and_edges(table)
    power = [-(vdd * ivdd + vl * ivl) for vdd, ivdd, vl, ivl in
             zip(table["v(vdd)"], table["i(vvdd)"], table["v(vl)"], table["i(vvl)"])]
    return integral(time, power, edges[0], edges[prbs7.COUNT]) / prbs7.COUNT


def main(folder):
    table = read_table(os.path.join(folder, "test_mode.txt"), COLUMNS)
    err, done, passed = flags(table)
    print(f"err = {err}")
    print(f"done = {done}")
    print(f"pass = {passed}")
    print(f"energy_fj = {energy_per_bit(table) * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"test_mode: {error}")
