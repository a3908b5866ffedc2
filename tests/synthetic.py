"""Piecewise-linear waveforms written as ngspice wrdata tables, for the measurement tests."""


def sample(points, instant):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= instant <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    return points[-1][1]


def tabulate(waves, end, constants):
    """Columns of every wave on the union of their corner times, each held to end."""
    time = sorted({0.0, end} | {t for points in waves.values() for t, _ in points})
    columns = {"time": time}
    for name, points in waves.items():
        points = points + [(end, points[-1][1])]
        columns[name] = [sample(points, t) for t in time]
    for name, value in constants.items():
        columns[name] = [value] * len(time)
    return columns


def write(columns, names, path):
    names = ["time"] + names
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
