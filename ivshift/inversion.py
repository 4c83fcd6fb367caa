"""Temperature inversion"""

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy.interpolate import CubicSpline

from ivshift.char.grid import bilinear
from ivshift.corners import GRID_TEMPERATURES, Corner

# input slew in ns and load in pF: the shipped grid's third points
REFERENCE = (0.174, 0.039)
EDGES = ("cell_rise", "cell_fall")
RANGE = (float(min(GRID_TEMPERATURES)), float(max(GRID_TEMPERATURES)))
SWEEP_STEP = 2.5
# The bound was fixed before any comparison ran. It lies well below the 17 C between the rise and fall
# turning points of sg13g2_inv_1 at 1.20 V, so that a swapped edge fails, and it is twice the sweep's step.
BOUND_C = 5.0
# a sweep at tighter settings may move no turning point by more than this
REPEAT_C = 1.0


class InversionError(ValueError):
    pass


def library_path(root, process, vdd, temperature):
    return Path(root) / "lib" / f"{Corner(process, vdd, float(temperature), 'fresh').library}.lib"


def table_value(path, where, group, point):
    """A delay table's value at the point, bilinear inside the table's own index."""
    try:
        slews = group.get_array("index_1")[0]
        loads = group.get_array("index_2")[0]
        values = group.get_array("values")
    except Exception as error:
        raise InversionError(f"{path}: {where} has no readable table: {error}") from None
    if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
        raise InversionError(f"{path}: {where} table is {values.shape}, not {len(slews)}x{len(loads)} numbers")
    slew, load = point
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise InversionError(f"{path}: {where} table does not reach {slew} ns, {load} pF")
    return bilinear(list(slews), list(loads), values, slew, load)


def default_delays(path, point=REFERENCE):
    """Delay in ns at the point of each default arc's edges in a library, by (cell, pin, output, edge).

    A default arc is a timing group without a when condition.
    """
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no such library")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise InversionError(f"{path}: does not parse: {error}") from None
    delays = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "output":
                continue
            output = str(pin.args[0]).strip('"')
            for timing in pin.get_groups("timing"):
                if timing["when"] is not None:
                    continue
                related = str(timing["related_pin"]).strip('"')
                for edge in EDGES:
                    where = f"{name} {related} to {output} {edge}"
                    tables = timing.get_groups(edge)
                    if len(tables) != 1:
                        raise InversionError(f"{path}: {where}: {len(tables)} tables, not one")
                    delays[(name, related, output, edge)] = table_value(path, where, tables[0], point)
    if not delays:
        raise InversionError(f"{path}: no default arc with delay tables")
    return delays


def library_curves(root, process, vdd, temperatures=GRID_TEMPERATURES, point=REFERENCE):
    """Delay at the point against temperature for every default arc and edge of a supply's fresh libraries."""
    per_temperature = {t: default_delays(library_path(root, process, vdd, t), point) for t in temperatures}
    keys = set.intersection(*(set(d) for d in per_temperature.values()))
    for t, delays in per_temperature.items():
        missing = sorted(set().union(*per_temperature.values()) - set(delays))
        if missing:
            raise InversionError(f"{library_path(root, process, vdd, t)}: no default arc "
                                 f"{' '.join(missing[0][:3])} {missing[0][3]}")
    return {key: [per_temperature[t][key] for t in temperatures] for key in sorted(keys)}


def classify(slope_before, slope_after):
    if slope_before < 0 < slope_after:
        return "minimum"
    if slope_before > 0 > slope_after:
        return "maximum"
    return None


def turns(found, slopes):
    """Turning points in range, with the slope's sign where there is none."""
    minima = [round(t, 3) for t, kind in found if kind == "minimum"]
    maxima = [round(t, 3) for t, kind in found if kind == "maximum"]
    sign = None
    if not found:
        sign = "+" if np.sum(slopes) > 0 else "-"
    return {"minima": minima, "maxima": maxima, "slope": sign}


def fitted_turns(temperatures, delays, span=RANGE):
    """Turning points of a not-a-knot cubic spline through the libraries' delays."""
    temperatures = np.asarray(temperatures, dtype=float)
    if len(temperatures) < 4 or not np.all(np.diff(temperatures) > 0):
        raise InversionError(f"a fit needs four or more ascending temperatures, not {list(temperatures)}")
    spline = CubicSpline(temperatures, np.asarray(delays, dtype=float))
    slope = spline.derivative()
    roots = sorted(r for r in slope.roots(extrapolate=False) if span[0] < r < span[1])
    edges = [span[0]] + roots + [span[1]]
    middles = [slope((a + b) / 2) for a, b in zip(edges[:-1], edges[1:])]
    found = []
    for root, before, after in zip(roots, middles[:-1], middles[1:]):
        kind = classify(before, after)
        if kind:
            found.append((float(root), kind))
    return turns(found, middles)


def swept_turns(temperatures, delays):
    """Turning points of a dense sweep: each sign change of its slope, placed at the vertex of the
    parabola through the sample there and its two neighbours."""
    temperatures = np.asarray(temperatures, dtype=float)
    delays = np.asarray(delays, dtype=float)
    slopes = np.diff(delays)
    found = []
    previous = None
    for index in range(len(slopes)):
        if slopes[index] == 0:
            continue
        if previous is not None and np.sign(slopes[previous]) != np.sign(slopes[index]):
            middle = index
            left, right = delays[middle - 1], delays[middle + 1]
            curvature = left - 2 * delays[middle] + right
            step = temperatures[middle + 1] - temperatures[middle]
            vertex = temperatures[middle] - step * (right - left) / (2 * curvature) if curvature else temperatures[middle]
            found.append((float(vertex), classify(slopes[previous], slopes[index])))
        previous = index
    return turns(found, slopes)


def compare(fitted, swept, bound=BOUND_C):
    """The fit against the sweep for one edge: each turning point against the sweep's of the same kind.

    Returns (passes, worst error in C or None, reason).
    """
    worst = None
    for kind in ("minima", "maxima"):
        if len(fitted[kind]) != len(swept[kind]):
            return False, None, (f"the libraries give {len(fitted[kind])} {kind} and the sweep "
                                 f"{len(swept[kind])}")
        for ours, theirs in zip(fitted[kind], swept[kind]):
            error = ours - theirs
            if worst is None or abs(error) > abs(worst):
                worst = error
    if worst is None:
        if fitted["slope"] != swept["slope"]:
            return False, None, f"no turning point; the libraries' slope is {fitted['slope']}, the sweep's {swept['slope']}"
        return True, None, f"no turning point in range, slope {fitted['slope']}"
    if abs(worst) > bound:
        return False, worst, f"{worst:+.2f} C, past {bound:g} C"
    return True, worst, f"{worst:+.2f} C"
