"""Wrong decisions, clock-to-output delay and line kick of the receiver core at two VL values."""

import os
import sys

from waveform import WaveError, crossings, level, read_table, value_at

COLUMNS = ["v(clk_rx)", "v(line)", "v(dout)", "v(vl)", "v(vdd)"]
FILES = ["decide.txt", "decide_vl060.txt"]
SECOND_VL = 0.60

# Half the 60 mV drive: a line nearer VL/2 than this at a sample means the stimulus is broken.
LEAST_INPUT = 0.03
LEAST_EACH = 4

# The StrongARM's kick on the line end is read over this long after each rising clk_rx edge.
KICK_WINDOW = 3e-9


def run(table, preamble=0):
    """(wrong decisions, longest delay in seconds, VL) of one run.

    Edge 0 is a preamble below VL/2 (above it with preamble = 1). Each later decision is read where the system register
    takes dout, on the next falling edge of clk_rx. A decision that misses its level there
    is wrong, and its delay is taken as the whole wait, the least it could be.
    """
    time, vdd = table["time"], table["v(vdd)"][-1]
    vl = table["v(vl)"][-1]
    rises = crossings(time, table["v(clk_rx)"], vdd / 2, rising=True)
    falls = crossings(time, table["v(clk_rx)"], vdd / 2, rising=False)

    samples = []
    for edge in rises:
        read = next((fall for fall in falls if fall > edge), None)
        if read is None:
            break
        drive = value_at(time, table["v(line)"], edge) - vl / 2
        if abs(drive) < LEAST_INPUT:
            raise WaveError(f"the line is {drive * 1e3:.1f} mV from VL/2 at t = {edge:.4g} s")
        samples.append((edge, read, 1 if drive > 0 else 0))
    if len(samples) < 2 or samples[0][2] != preamble:
        raise WaveError(f"the run has no preamble decision {('below', 'above')[preamble]} VL/2")
    counted = samples[1:]
    for (edge, _, value), (_, _, before) in zip(counted, samples):
        if value == before:
            raise WaveError(f"the decision at t = {edge:.4g} s follows one of the same sign")
    for sign in (0, 1):
        if sum(value == sign for _, _, value in counted) < LEAST_EACH:
            raise WaveError(f"fewer than {LEAST_EACH} decisions of {'+-'[1 - sign]}60 mV")

    wrong, longest = 0, 0.0
    for edge, read, expected in counted:
        if level(value_at(time, table["v(dout)"], read), vdd) != expected:
            wrong += 1
            longest = max(longest, read - edge)
            continue
        target = 0.9 * vdd if expected else 0.1 * vdd
        arrivals = [t for t in crossings(time, table["v(dout)"], target, rising=bool(expected))
                    if edge < t <= read]
        if arrivals:
            longest = max(longest, arrivals[-1] - edge)
    return wrong, longest, vl


def kick(table):
    """Largest rise of the line end within KICK_WINDOW after a rising clk_rx edge, over the
    line at the edge itself, in volts."""
    time, line = table["time"], table["v(line)"]
    vdd = table["v(vdd)"][-1]
    largest = None
    for edge in crossings(time, table["v(clk_rx)"], vdd / 2, rising=True):
        window = [value for instant, value in zip(time, line) if edge < instant <= edge + KICK_WINDOW]
        if window:
            rise = max(window) - value_at(time, line, edge)
            largest = rise if largest is None else max(largest, rise)
    if largest is None:
        raise WaveError("no rising clk_rx edge with line samples after it")
    return largest


def combine(runs):
    """Total wrong decisions, and the longest delay with the VL that gave it."""
    wrong = sum(count for count, _, _ in runs)
    _, delay, vl = max(runs, key=lambda result: result[1])
    return wrong, delay, vl


def main(folder):
    tables = [read_table(os.path.join(folder, name), COLUMNS) for name in FILES]
    runs = [run(table) for table in tables]
    if abs(runs[1][2] - SECOND_VL) > 0.005:
        raise WaveError(f"the second run has VL {runs[1][2]:.3f} V, not {SECOND_VL:.2f} V")
    wrong, delay, vl = combine(runs)
    if delay <= 0:
        raise WaveError("no decision moved dout")
    print(f"wrong = {wrong}")
    print(f"delay_ns = {delay * 1e9:.3f}")
    kicks = [kick(table) for table in tables]
    print(f"kick_mv = {max(kicks) * 1e3:.2f}")
    print(f"longest delay at VL {vl:.2f} V", file=sys.stderr)
    print(f"line kick {kicks[0] * 1e3:.2f} mV at VL {runs[0][2]:.2f} V, "
          f"{kicks[1] * 1e3:.2f} mV at VL {runs[1][2]:.2f} V", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"decide: {error}")
