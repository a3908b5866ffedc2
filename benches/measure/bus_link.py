"""Bit errors of each lane, vref kick, coupled disturbance and clock skew of the bus bench."""

import argparse
import os
import sys

import link
import prbs7
from waveform import WaveError, crossings, largest_move, read_table, value_at

LANES = range(prbs7.LANES)
COLUMNS = (["v(clk_tx)", "v(clk_rx)", "v(vdd)", "v(vl)", "i(vvdd)", "i(vvl)", "v(xrx.xcore.vref)"]
           + [f"v({name}_{lane})" for name in ("din", "q_load", "line_rx", "dout") for lane in LANES]
           + [f"v(xrx.xcore.xlane{lane}.xsa_clkb)" for lane in LANES])

# vref's kick is read over this long after each rising clk_rx edge, and each lane's tail gate
# must fall within the second window after it.
KICK_WINDOW = 3e-9
CLOCK_WINDOW = 2e-9


def lane_view(table, lane):
    """One lane's columns under the single link's names."""
    view = {name: table[name] for name in ("time", "v(clk_tx)", "v(clk_rx)", "v(vdd)", "v(vl)")}
    for net in ("din", "q_load", "line_rx", "dout"):
        view[f"v({net})"] = table[f"v({net}_{lane})"]
    return view


def lane_errors(table, lane):
    return link.count_errors(table, prbs7.lane_pattern(lane), f"v(din_{lane})", f"v(q_load_{lane})")


def sample_edges(table):
    """The rising clk_rx edge that samples each bit of the pattern, bit j half a period after
    clk_tx edge j."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    launches = link.launch_edges(table)
    rises = crossings(time, table["v(clk_rx)"], vdd / 2, rising=True)
    edges = []
    for bit in range(len(prbs7.pattern())):
        edge = next((rise for rise in rises if launches[bit] < rise < launches[bit + 1]), None)
        if edge is None:
            raise WaveError(f"no rising clk_rx edge between clk_tx edges {bit} and {bit + 1}")
        edges.append(edge)
    return edges


def vref_kick(table, edges):
    """Largest move of vref within KICK_WINDOW after a counted sample, from its value at the
    edge, in volts with its sign."""
    counted = edges[len(prbs7.PREAMBLE):]
    largest = largest_move(table["time"], table["v(xrx.xcore.vref)"], counted, KICK_WINDOW)
    return largest if largest else 0.0


def vref_error(table, edges):
    """Largest difference of vref from VL/2 at a counted sampling edge, in volts with its sign."""
    time, vref, vl = table["time"], table["v(xrx.xcore.vref)"], table["v(vl)"]
    errors = [value_at(time, vref, edge) - value_at(time, vl, edge) / 2
              for edge in edges[len(prbs7.PREAMBLE):]]
    return max(errors, key=abs)


def coupled_disturbance(table, edges):
    """Largest change of a quiet line end from one sample to the next, in volts with its sign,
    and its lane. A lane is quiet where it has held its level for three bits, so that its own
    edge has settled, while a neighbour switched between the two samples."""
    time = table["time"]
    patterns = [prbs7.lane_pattern(lane) for lane in LANES]
    worst, worst_lane = 0.0, None
    for lane in LANES:
        own = patterns[lane]
        neighbours = [patterns[other] for other in (lane - 1, lane + 1) if other in LANES]
        line = table[f"v(line_rx_{lane})"]
        for bit in range(len(prbs7.PREAMBLE), len(own)):
            if not own[bit] == own[bit - 1] == own[bit - 2]:
                continue
            if not any(pattern[bit] != pattern[bit - 1] for pattern in neighbours):
                continue
            change = value_at(time, line, edges[bit]) - value_at(time, line, edges[bit - 1])
            if worst_lane is None or abs(change) > abs(worst):
                worst, worst_lane = change, lane
    if worst_lane is None:
        raise WaveError("no quiet bit with a switching neighbour")
    return worst, worst_lane


def clock_skew(table, edges):
    """Largest spread between the lanes' tail-gate edges over the counted samples, in seconds."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    falls = [crossings(time, table[f"v(xrx.xcore.xlane{lane}.xsa_clkb)"], vdd / 2, rising=False)
             for lane in LANES]
    skew = 0.0
    for edge in edges[len(prbs7.PREAMBLE):]:
        arrivals = []
        for lane, lane_falls in zip(LANES, falls):
            arrival = next((fall for fall in lane_falls if edge < fall <= edge + CLOCK_WINDOW), None)
            if arrival is None:
                raise WaveError(f"lane {lane}'s tail gate did not fall within "
                                f"{CLOCK_WINDOW * 1e9:g} ns of the clk_rx edge at t = {edge:.4g} s")
            arrivals.append(arrival)
        skew = max(skew, max(arrivals) - min(arrivals))
    return skew


def main(folder, energy=False):
    table = read_table(os.path.join(folder, "bus.txt"), COLUMNS)
    errors = [lane_errors(table, lane) for lane in LANES]
    for lane in LANES:
        print(f"errors_lane{lane} = {errors[lane]}")
    edges = sample_edges(table)
    print(f"vref_kick_mv = {vref_kick(table, edges) * 1e3:.2f}")
    print(f"vref_error_mv = {vref_error(table, edges) * 1e3:.2f}")
    disturbance, lane = coupled_disturbance(table, edges)
    print(f"coupled_mv = {disturbance * 1e3:.2f}")
    print(f"largest coupled disturbance on lane {lane}", file=sys.stderr)
    print(f"skew_ps = {clock_skew(table, edges) * 1e12:.2f}")
    if energy:
        print(f"errors = {sum(errors)}")
        print(f"energy_fj_per_lane = {link.energy_per_bit(table) / prbs7.LANES * 1e15:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    # only the energy deck holds the whole bus test logic, so only its energy is the bus's
    parser.add_argument("--energy", action="store_true", help="print the energy per bit per lane too")
    options = parser.parse_args()
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), options.energy)
    except WaveError as error:
        sys.exit(f"bus_link: {error}")
