"""Wrong decisions and clock-to-output delay of each bus lane, and the kicks, from one bus decide run."""

import os
import sys

import decide
from waveform import WaveError, crossings, largest_move, read_table

LANES = range(4)
COLUMNS = (["v(clk_rx)", "v(vl)", "v(vdd)", "v(xrx.vref)"]
           + [f"v({name}_{lane})" for name in ("line", "dout") for lane in LANES])


def lane_table(table, lane):
    """The columns of one lane under the single lane's names, for benches/measure/decide.py."""
    view = {name: table[name] for name in ("time", "v(clk_rx)", "v(vl)", "v(vdd)")}
    view["v(line)"] = table[f"v(line_{lane})"]
    view["v(dout)"] = table[f"v(dout_{lane})"]
    return view


def vref_kick(table):
    """Largest move of vref within decide.KICK_WINDOW after a rising clk_rx edge, from its value
    at the edge, in volts with its sign."""
    time = table["time"]
    edges = crossings(time, table["v(clk_rx)"], table["v(vdd)"][-1] / 2, rising=True)
    largest = largest_move(time, table["v(xrx.vref)"], edges, decide.KICK_WINDOW)
    if largest is None:
        raise WaveError("no rising clk_rx edge with vref samples after it")
    return largest


def main(folder):
    table = read_table(os.path.join(folder, "decide.txt"), COLUMNS)
    kicks = []
    for lane in LANES:
        view = lane_table(table, lane)
        wrong, delay, _ = decide.run(view, preamble=lane % 2)
        if delay <= 0:
            raise WaveError(f"no decision moved lane {lane}'s dout")
        print(f"wrong_lane{lane} = {wrong}")
        print(f"delay_ns_lane{lane} = {delay * 1e9:.3f}")
        kicks.append(decide.kick(view))
    print(f"kick_mv = {max(kicks) * 1e3:.2f}")
    print(f"vref_kick_mv = {vref_kick(table) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"bus_decide: {error}")
