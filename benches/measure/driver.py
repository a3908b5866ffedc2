"""Settling of the line end after each edge of the driver's input d, and the residue left at the sampling instant."""

import os
import sys

from waveform import WaveError, crossings, read_table, value_at

COLUMNS = ["v(d)", "v(line_rx)", "v(vl)", "v(vdd)"]
FILE = "driver.txt"

# the line end must stay within this share of its swing from the final level
BAND = 0.1

# the receiver samples about 9 ns after d moves (10 ns after launch, less the launch flop)
SAMPLE_DELAY = 9e-9

# below this the bench's VL is broken
LEAST_VL = 0.1


def edges(table):
    """Every crossing of d through VDD/2, as (time, rising), in time order."""
    time, d = table["time"], table["v(d)"]
    vdd = table["v(vdd)"][-1]
    found = [(t, True) for t in crossings(time, d, vdd / 2, rising=True)]
    found += [(t, False) for t in crossings(time, d, vdd / 2, rising=False)]
    found.sort()
    for rising in (True, False):
        if not any(direction == rising for _, direction in found):
            raise WaveError(f"d has no {'rising' if rising else 'falling'} edge")
    return found


def settle(time, line, start, stop, final, band):
    """Time from start until the line stays within band of final up to stop; the whole
    window where it is still outside at stop."""
    points = [(start, value_at(time, line, start))]
    points += [(t, v) for t, v in zip(time, line) if start < t < stop]
    points.append((stop, value_at(time, line, stop)))
    outside = [index for index, (_, value) in enumerate(points) if abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        return stop - start
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    e0, e1 = abs(v0 - final) - band, abs(v1 - final) - band
    return t0 + (t1 - t0) * e0 / (e0 - e1) - start


def measure(table):
    """List of (edge time, rising, settle time, residue) for every d edge, in seconds and volts."""
    time, line = table["time"], table["v(line_rx)"]
    vl = table["v(vl)"][-1]
    if vl < LEAST_VL:
        raise WaveError(f"VL is {vl:.3f} V")
    found = edges(table)
    results = []
    for index, (edge, rising) in enumerate(found):
        stop = found[index + 1][0] if index + 1 < len(found) else time[-1]
        if stop - edge < SAMPLE_DELAY:
            raise WaveError(f"the d edge at t = {edge:.4g} s has less than {SAMPLE_DELAY * 1e9:.0f} ns after it")
        final = vl if rising else 0.0
        took = settle(time, line, edge, stop, final, BAND * vl)
        residue = abs(value_at(time, line, edge + SAMPLE_DELAY) - final)
        results.append((edge, rising, took, residue))
    return results


def worst(results):
    """The longest settle time and the largest residue, each with the edge that gave it."""
    slowest = max(results, key=lambda result: result[2])
    largest = max(results, key=lambda result: result[3])
    return slowest, largest


def main(folder):
    table = read_table(os.path.join(folder, FILE), COLUMNS)
    slowest, largest = worst(measure(table))
    print(f"settle_ns = {slowest[2] * 1e9:.3f}")
    print(f"residue_mv = {largest[3] * 1e3:.2f}")
    for label, (edge, rising, _, _) in (("settle", slowest), ("residue", largest)):
        print(f"worst {label} after the {'rising' if rising else 'falling'} d edge at {edge * 1e9:.2f} ns",
              file=sys.stderr)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except WaveError as error:
        sys.exit(f"driver: {error}")
