"""Input offset of the receiver core from the offset bench's up and down ramp."""

import os
import sys

from waveform import WaveError, crossings, read_table, value_at

COLUMNS = ["v(clk_rx)", "v(line)", "v(dout)", "v(vl)", "v(vdd)"]

# The ramp moves 1 mV per decision, so a wider step means a broken or too fast ramp.
LARGEST_STEP = 1.5e-3
MARGIN = 0.5e-9


def decisions(table):
    """(line at the sampling edge, dout read just before the next edge) for each decision."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    edges = crossings(time, table["v(clk_rx)"], vdd / 2, rising=True)
    if len(edges) < 3:
        raise WaveError(f"clk_rx rose {len(edges)} times, the ramp needs many more")
    found = []
    for edge, following in zip(edges, edges[1:]):
        line = value_at(time, table["v(line)"], edge)
        dout = value_at(time, table["v(dout)"], following - MARGIN)
        found.append((edge, line, 1 if dout > vdd / 2 else 0))
    return found


def trip(steps, before, direction):
    """Line level at the first decision that differs from `before`."""
    if steps[0][2] != before:
        raise WaveError(f"the ramp {direction} starts with dout at {steps[0][2]}, "
                        f"so it does not span the trip point")
    for (_, last, _), (edge, line, value) in zip(steps, steps[1:]):
        if value != before:
            if abs(line - last) > LARGEST_STEP:
                raise WaveError(f"the ramp {direction} moved {abs(line - last) * 1e3:.2f} mV "
                                f"in one decision at t = {edge:.4g} s")
            return edge, line
    raise WaveError(f"dout never changed on the ramp {direction}")


def trip_points(table):
    """Rising and falling trip points, each less VL/2 at its own decision, in volts."""
    steps = decisions(table)
    top = max(range(len(steps)), key=lambda index: steps[index][1])
    up_edge, up = trip(steps[:top + 1], 0, "up")
    down_edge, down = trip(steps[top:], 1, "down")
    time, vl = table["time"], table["v(vl)"]
    return up - value_at(time, vl, up_edge) / 2, down - value_at(time, vl, down_edge) / 2


def offset(table):
    """Mean of the rising and falling trip points less VL/2, in volts."""
    up, down = trip_points(table)
    return (up + down) / 2


def main(folder):
    table = read_table(os.path.join(folder, "offset.txt"), COLUMNS)
    up, down = trip_points(table)
    print(f"offset_mv = {(up + down) / 2 * 1e3:.3f}")
    print(f"trip_up_mv = {up * 1e3:.3f}")
    print(f"trip_down_mv = {down * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"offset: {error}")
