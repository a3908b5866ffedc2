"""Static VL and VDD current of the macro or the bus with the clocks stopped, from the idle bench."""

import argparse
import os
import sys

from waveform import WaveError, crossings, integral, read_table, value_at

SUPPLIES = ["v(clk_tx)", "v(vdd)", "v(vl)", "i(vvdd)", "i(vvl)"]
HELD = ["din", "line_rx", "dout"]
COLUMNS = SUPPLIES + [f"v({net})" for net in HELD]

# Each state is averaged over SPAN, ending GUARD before the next clock edge or the end of the record.
SPAN = 250e-9
GUARD = 50e-9

# vref settles with a time constant near 0.35 us, so the first window must start 2 us after VL is up
# (8 us on the bus's 12 pF). After the second edge only the line and the latches move, which takes
# nanoseconds.
REFERENCE_SETTLING = 2e-6
BUS_REFERENCE_SETTLING = 8e-6
SETTLING = 400e-9


def windows(table, reference_settling=REFERENCE_SETTLING):
    """[(state, start, stop)] for the line held at 1 and then at 0."""
    time, vdd = table["time"], table["v(vdd)"][-1]
    edges = crossings(time, table["v(clk_tx)"], vdd / 2, rising=True)
    if len(edges) != 2:
        raise WaveError(f"clk_tx rose {len(edges)} times, the bench needs exactly 2")

    vl = table["v(vl)"]
    supply_up = next((t for t, v in zip(time, vl) if v >= 0.99 * vl[-1]), None)
    if supply_up is None or vl[-1] <= 0:
        raise WaveError("VL never comes up")

    limits = ((1, edges[1], supply_up, reference_settling, "after VL came up"),
              (0, time[-1], edges[1], SETTLING, "after its clock edge"))
    found = []
    for state, end, since, settling, what in limits:
        stop = end - GUARD
        start = stop - SPAN
        if start < since + settling:
            raise WaveError(f"the window of state {state} starts at {start:.4g} s, "
                            f"less than {settling * 1e6:g} us {what}")
        found.append((state, start, stop))
    return found


def check_state(table, state, start, stop, suffixes=("",)):
    """din, the line at the receiver and dout of every lane must all hold the state through the window."""
    time, vdd, vl = table["time"], table["v(vdd)"][-1], table["v(vl)"][-1]
    held = [(f"v({net}{suffix})", vl if net == "line_rx" else vdd) for suffix in suffixes for net in HELD]
    for name, full in held:
        for instant in (start, stop):
            value = value_at(time, table[name], instant)
            if (value > 0.9 * full) if state else (value < 0.1 * full):
                continue
            raise WaveError(f"{name} is {value:.3g} V at t = {instant:.4g} s, "
                            f"not at {state} while the bench holds {state}")


def average_drawn(table, column, start, stop):
    """Mean current drawn from a source over the window; ngspice counts it negative."""
    return -integral(table["time"], table[column], start, stop) / (stop - start)


def idle_currents(table, suffixes=("",), reference_settling=REFERENCE_SETTLING):
    """(VL, VDD) current in amperes, each the larger of the two line states."""
    vl_current, vdd_current = [], []
    for state, start, stop in windows(table, reference_settling):
        check_state(table, state, start, stop, suffixes)
        vl_current.append(average_drawn(table, "i(vvl)", start, stop))
        vdd_current.append(average_drawn(table, "i(vvdd)", start, stop))
    return max(vl_current), max(vdd_current)


def main(folder, lanes=0):
    suffixes = [f"_{lane}" for lane in range(lanes)] if lanes else [""]
    table = read_table(os.path.join(folder, "idle.txt"),
                       SUPPLIES + [f"v({net}{suffix})" for suffix in suffixes for net in HELD])
    vl_current, vdd_current = idle_currents(table, suffixes,
                                            BUS_REFERENCE_SETTLING if lanes else REFERENCE_SETTLING)
    print(f"vl_ua = {vl_current * 1e6:.4f}")
    print(f"vdd_ua = {vdd_current * 1e6:.4f}")
    if lanes:
        print(f"vdd_ua_per_lane = {vdd_current / lanes * 1e6:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lanes", type=int, default=0, help="the bus's lane count; 0 for the single link")
    options = parser.parse_args()
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), options.lanes)
    except WaveError as error:
        sys.exit(f"idle: {error}")
