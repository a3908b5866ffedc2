"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import bisect
import math


class WaveError(Exception):
    pass


def read_table(path, names, scale="time"):
    """Return {name: [values]} with the scale (time, or frequency of a .noise run) first, for
    exactly the columns named."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    wanted = [scale] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise WaveError(f"{path} has no column {', '.join(missing)} (header: {' '.join(lines[0])})")

    columns = {name: [] for name in wanted}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path} line {number}: not finite")
        for name in wanted:
            columns[name].append(row[header.index(name)])

    axis = columns[scale]
    if any(later < earlier for earlier, later in zip(axis, axis[1:])):
        raise WaveError(f"{path}: {scale} runs backwards")

    # ngspice's breakpoints can land two points on one printed time; keep the later one
    keep = [index for index in range(len(axis)) if index + 1 == len(axis) or axis[index + 1] > axis[index]]
    columns = {name: [values[index] for index in keep] for name, values in columns.items()}
    if len(columns[scale]) < 2:
        raise WaveError(f"{path} holds fewer than two points")
    return columns


def level(value, vdd):
    """0 or 1 past 10% of the rails, None in between."""
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    return None


def value_at(time, values, instant):
    """Linear interpolation of a sampled waveform."""
    if not time[0] <= instant <= time[-1]:
        raise WaveError(f"t = {instant:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def largest_move(time, values, edges, window):
    """Largest move of a waveform within window after any of the edges, from its value at that
    edge, with its sign; None where no sample lies in any window."""
    largest = None
    for edge in edges:
        first, last = bisect.bisect_right(time, edge), bisect.bisect_right(time, edge + window)
        if first == last:
            continue
        start = value_at(time, values, edge)
        move = max((value - start for value in values[first:last]), key=abs)
        if largest is None or abs(move) > abs(largest):
            largest = move
    return largest


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def integral(time, values, start, stop):
    """Trapezoidal integral between two instants inside the record."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is not inside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
