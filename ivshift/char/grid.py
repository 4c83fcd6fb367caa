"""Index grid: interpolation and refinement"""

import bisect

import numpy as np

REFINE_PCT = 3.0
REFINE_NS = 0.0012


def bilinear(xs, ys, table, x, y):
    """Bilinear interpolation in a table indexed [x][y], extrapolating linearly past the ends."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {table.shape} does not match indices {len(xs)}x{len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("bilinear interpolation needs two points on each axis")
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return (
        table[i, j] * (1 - u) * (1 - v)
        + table[i + 1, j] * u * (1 - v)
        + table[i, j + 1] * (1 - u) * v
        + table[i + 1, j + 1] * u * v
    )


def miss(simulated, interpolated, pct=REFINE_PCT, floor=REFINE_NS):
    """Error of an interpolated value, and whether it passes the refinement bound."""
    error = abs(interpolated - simulated)
    return error, error > max(pct / 100.0 * abs(simulated), floor)


def bound_share(simulated, interpolated, pct=REFINE_PCT, floor=REFINE_NS):
    """Error of an interpolated value as a share of the refinement bound; past 1 is a miss."""
    return abs(interpolated - simulated) / max(pct / 100.0 * abs(simulated), floor)


def midpoints(index):
    return [0.5 * (a + b) for a, b in zip(index[:-1], index[1:])]


def round_index(value):
    return float(f"{value:.6g}")


def refine_axis(index, checks):
    """New points for one axis.

    checks holds (interval number, simulated, interpolated) for every midpoint check on that axis.
    An interval gets its midpoint when any check on it misses.
    """
    added = set()
    for interval, simulated, interpolated in checks:
        if miss(simulated, interpolated)[1]:
            added.add(round_index(0.5 * (index[interval] + index[interval + 1])))
    return sorted(added)


def merge(index, added):
    return sorted(set(index) | set(added))
