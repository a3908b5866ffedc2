"""Line and dout delay of every counted bit of a link run, and how far two runs differ."""

import os
import sys

import bus_link
import link
import prbs7
from waveform import WaveError, crossings, read_table

COLUMNS = ["v(clk_tx)", "v(clk_rx)", "v(line_rx)", "v(dout)", "v(vdd)", "v(vl)"]


def changes(time, values, level, start, stop):
    """Crossings of a level in either direction within [start, stop)."""
    found = crossings(time, values, level, rising=True) + crossings(time, values, level, rising=False)
    return sorted(instant for instant in found if start <= instant < stop)


def delay_in(time, values, level, start, stop, what):
    """The one crossing after start and before stop, as a delay from start; None if there is none."""
    found = changes(time, values, level, start, stop)
    if len(found) > 1:
        raise WaveError(f"{what} crosses {level:.3g} V {len(found)} times in one bit")
    return found[0] - start if found else None


def bit_delays(table):
    """([line delay], [dout delay]) of the 127 counted bits, None where the signal holds.

    The line delay runs from clk_tx at 50% to the line end crossing VL/2, the dout delay from
    the next clk_rx at 50% to dout at 50%.
    """
    time, vdd, vl = table["time"], table["v(vdd)"][-1], table["v(vl)"][-1]
    launches = link.launch_edges(table)
    samples = crossings(time, table["v(clk_rx)"], vdd / 2, rising=True)
    first = len(prbs7.PREAMBLE)
    line, dout = [], []
    for bit in range(first, first + prbs7.COUNT):
        start, stop = launches[bit], launches[bit + 1]
        line.append(delay_in(time, table["v(line_rx)"], vl / 2, start, stop, f"the line in bit {bit}"))
        sample = [instant for instant in samples if start <= instant < stop]
        if len(sample) != 1:
            raise WaveError(f"clk_rx rose {len(sample)} times in bit {bit}, expected once")
        following = [instant for instant in samples if instant > sample[0]]
        if not following:
            raise WaveError(f"the record ends before the clk_rx edge after bit {bit}")
        dout.append(delay_in(time, table["v(dout)"], vdd / 2, sample[0], following[0], f"dout in bit {bit}"))
    return line, dout


def largest_difference(first, second, what):
    """The largest difference in seconds between two runs' delays of the same bits.

    A bit in which one run moves and the other holds has no difference to give, so it fails.
    """
    if len(first) != len(second):
        raise WaveError(f"{what}: {len(first)} bits against {len(second)}")
    differences = []
    for bit, (one, other) in enumerate(zip(first, second)):
        if (one is None) != (other is None):
            raise WaveError(f"{what} moves in counted bit {bit} of one run and holds in the other")
        if one is not None:
            differences.append(abs(one - other))
    if not differences:
        raise WaveError(f"{what} moves in no counted bit")
    return max(differences)


def compare(first, second):
    """{line, dout}: the largest delay difference in seconds between two link tables."""
    first_line, first_dout = bit_delays(first)
    second_line, second_dout = bit_delays(second)
    return {"line": largest_difference(first_line, second_line, "the line"),
            "dout": largest_difference(first_dout, second_dout, "dout")}


def main(first_folder, second_folder):
    tables = [read_table(os.path.join(folder, "link.txt"), sorted(set(COLUMNS + link.COLUMNS)))
              for folder in (first_folder, second_folder)]
    difference = compare(*tables)
    for table, name in zip(tables, ("first", "second")):
        print(f"{name}_errors = {link.count_errors(table)}")
    print(f"line_delay_difference_ps = {difference['line'] * 1e12:.2f}")
    print(f"dout_delay_difference_ps = {difference['dout'] * 1e12:.2f}")


def main_bus(first_folder, second_folder):
    """The same for two bus runs, lane by lane."""
    tables = [read_table(os.path.join(folder, "bus.txt"), bus_link.COLUMNS)
              for folder in (first_folder, second_folder)]
    for lane in bus_link.LANES:
        views = [bus_link.lane_view(table, lane) for table in tables]
        difference = compare(*views)
        for table, name in zip(tables, ("first", "second")):
            print(f"lane{lane}_{name}_errors = {bus_link.lane_errors(table, lane)}")
        print(f"lane{lane}_line_delay_difference_ps = {difference['line'] * 1e12:.2f}")
        print(f"lane{lane}_dout_delay_difference_ps = {difference['dout'] * 1e12:.2f}")


if __name__ == "__main__":
    bus = sys.argv[1:2] == ["--bus"]
    folders = sys.argv[2:] if bus else sys.argv[1:]
    if len(folders) != 2:
        sys.exit("usage: delays.py [--bus] RUN_FOLDER RUN_FOLDER")
    try:
        (main_bus if bus else main)(*folders)
    except WaveError as error:
        sys.exit(f"delays: {error}")
