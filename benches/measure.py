"""Waveform measurements shared by the benches."""

import math

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file: columns of (time, value) pairs."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()!r}")
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: ragged or odd column count")
    data = np.array(rows)
    t = data[:, 0]
    check_time(t)
    return t, [data[:, k] for k in range(1, width, 2)]


def read_named(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: one column for each of names."""
    names = list(names)
    with open(path) as handle:
        header = handle.readline().split()
        if header != names:
            raise ValueError(f"{path}: header {header}, expected {names}")
        rows = []
        for number, line in enumerate(handle, start=2):
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                values = []
            if len(values) != len(names) or not all(math.isfinite(v) for v in values):
                raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
            rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return [data[:, k] for k in range(len(names))]


def check_time(t):
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise ValueError("fewer than two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise ValueError("time is not finite and non-decreasing")
    return t


def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level in the given direction."""
    t = check_time(t)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError("time and value lengths differ")
    if not np.all(np.isfinite(v)):
        raise ValueError("value is not finite")
    if edge not in ("rise", "fall"):
        raise ValueError(f"unknown edge {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0):
    """Mean frequency from rising crossings, after skipping the first ones."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError("fewer than two rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def charge(t, i, t0, t1):
    """Integral of a current from t0 to t1, trapezoidal."""
    t = check_time(t)
    i = np.asarray(i, dtype=float)
    if i.shape != t.shape:
        raise ValueError("time and current lengths differ")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError("window outside the record")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return np.trapezoid(np.interp(grid, t, i), grid)


def edges_between(edges, starts):
    """Number of edges in each interval [starts[k], starts[k+1])."""
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise ValueError("need at least two increasing interval starts")
    return np.diff(np.searchsorted(edges, starts, side="left"))


def tie(edges, period):
    """Time-interval error of edges against an ideal clock of the given period.

    The ideal clock's phase is the mean of the edges, so the result sums to zero.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("fewer than two edges")
    if not period > 0:
        raise ValueError("period must be positive")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise ValueError("edges are not one a period")
    error = edges - edges[0] - index * period
    return error - error.mean()


def worst_tie_pp(edge_sets, period):
    """Largest peak-to-peak time-interval error over several outputs."""
    if not edge_sets:
        raise ValueError("no outputs")
    return max(np.ptp(tie(edges, period)) for edges in edge_sets)


def line_offset(edges, period, at):
    """Offset of edges[at] from the least-squares line through the other edges.

    The edges must come one a period, so the line is fitted against their index.
    A negative offset is an early edge.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4:
        raise ValueError("fewer than four edges")
    if not 0 <= at < edges.size:
        raise ValueError("no such edge")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise ValueError("edges are not one a period")
    others = np.arange(edges.size) != at
    slope, intercept = np.polyfit(index[others], edges[others], 1)
    return float(edges[at] - (slope * index[at] + intercept))


def worst_line_offset(edges, period, cycle_starts, per_cycle):
    """Largest offset, by size and with its sign, of the first edge of each cycle.

    Each cycle holds the per_cycle edges from its start; its first edge is set
    against the line through the others.
    """
    edges = np.asarray(edges, dtype=float)
    worst = None
    for start in cycle_starts:
        cycle = edges[edges >= start][:per_cycle]
        if cycle.size != per_cycle:
            raise ValueError(f"{cycle.size} edges in the cycle from {start:.4e} s, not {per_cycle}")
        offset = line_offset(cycle, period, 0)
        if worst is None or abs(offset) > abs(worst):
            worst = offset
    if worst is None:
        raise ValueError("no cycles")
    return worst
