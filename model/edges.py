"""Waveform tables written by ngspice's wrdata, and the edge arithmetic on them."""

import math

from model.sim import SimError

# wrdata settings for read_table: one time column, vector names on the first line
WRDATA_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


def read_table(path):
    """Columns of a wrdata file as {name: [values]}; the first column is time."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SimError(f"no waveform table: {error}") from None
    if len(lines) < 3:
        raise SimError(f"{path}: too few rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise SimError(f"{path}: repeated column name")
    for row in lines[1:]:
        if len(row) != len(names):
            raise SimError(f"{path}: row of {len(row)} fields under {len(names)} names")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SimError(f"{path}: garbled row {' '.join(row)}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    """One column, found whatever case ngspice gave the vector name."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise SimError(f"no column {name} in the waveform table")


def crossings(times, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise SimError("a waveform needs equal time and value lists of two points or more")
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if not all(math.isfinite(x) for x in (before, after, times[k - 1], times[k])):
            raise SimError("a waveform holds a value that is not finite")
        if times[k] <= times[k - 1]:
            raise SimError("waveform times do not increase")
        crossed = before < 0 <= after if rising else before > 0 >= after
        if crossed:
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def first_after(edges, start):
    """The first edge after start."""
    later = [edge for edge in edges if edge > start]
    if not later:
        raise SimError(f"no edge after {start:.4g} s")
    return later[0]


def follow(edge_lists, start):
    """One edge followed through a chain: the first edge of each list after the one before."""
    times = []
    for edges in edge_lists:
        start = first_after(edges, start)
        times.append(start)
    return times


def zero_crossing(xs, ys):
    """x at which y passes zero, interpolated between the two neighbours that bracket it.

    The points are taken in order of x, and y must change sign exactly once.
    """
    if len(xs) != len(ys) or len(xs) < 2:
        raise SimError("a zero crossing needs two points or more")
    points = sorted(zip(xs, ys))
    if any(not (math.isfinite(x) and math.isfinite(y)) for x, y in points):
        raise SimError("a zero crossing got a value that is not finite")
    brackets = [(a, b) for a, b in zip(points, points[1:]) if (a[1] < 0) != (b[1] < 0)]
    if len(brackets) != 1:
        raise SimError(f"y changes sign {len(brackets)} times, not once")
    (x0, y0), (x1, y1) = brackets[0]
    if y1 == y0:
        raise SimError("a zero crossing between equal values")
    return x0 + (x1 - x0) * (0 - y0) / (y1 - y0)


def integral(times, values, start, stop):
    """Trapezoid integral of values from start to stop, interpolating at both ends."""
    if not times[0] <= start < stop <= times[-1]:
        raise SimError(f"integral from {start:.4g} to {stop:.4g} s lies outside the waveform")

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                share = (t - times[k - 1]) / (times[k] - times[k - 1])
                return values[k - 1] + share * (values[k] - values[k - 1])
        return values[-1]

    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    points = [(start, at(start))] + inside + [(stop, at(stop))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
