"""Temperature inversion"""

import hashlib
import json
import time
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy.interpolate import CubicSpline

from ivshift.char import held as reference
from ivshift.char.corner import SOURCE_DIGEST, Setup
from ivshift.char.grid import bilinear
from ivshift.char.measure import NS, measure_row
from ivshift.corners import GRID_TEMPERATURES, Corner
from ivshift.decks import TRTOL_FINE
from ivshift.char.plan import grid_lines, tolerance_lines
from ivshift.release import sizing_path, supply_name, supply_plan_path
from ivshift.runs import Journal, Runner, git_commit, log, write_atomic

# input slew in ns and load in pF: the shipped grid's third points
REFERENCE = reference.POINT
EDGES = ("cell_rise", "cell_fall")
RANGE = (float(min(GRID_TEMPERATURES)), float(max(GRID_TEMPERATURES)))
SWEEP_STEP = 2.5
# The bound was fixed before any comparison ran. It lies well below the 17 C between the rise and fall
# turning points of sg13g2_inv_1 at 1.20 V, so that a swapped edge fails, and it is twice the sweep's step.
BOUND_C = 5.0
# a sweep at tighter settings may move no turning point by more than this
REPEAT_C = 1.0
# Where the reference point's delay moves by less than SPREAD_PCT over the range, a step error that differs
# between the ends of the range moves a turning point by degrees, so there every library and the reference
# sweep must lie within HELD_PCT of a run with the step probes' 1 ps reference cap at each library temperature.
SPREAD_PCT = reference.SPREAD_PCT
HELD_PCT = 0.02
# The sweep runs first at the supply's own step counts and tolerances, as its libraries did, and is
# repeated at each count of TIGHTER over the window, at trtol 1, until a repeat moves no turning point by
# more than REPEAT_C. At those counts the step cap, not truncation control, places the time points, so
# they do not move with temperature: sg13g2_inv_1 at 1.20 V, with the points left to truncation control,
# gives five minima and six maxima of cell_rise between 10 and 60 C. The last count is the step probes'
# reference, a 1 ps cap over 60 ns.
TIGHTER = (24_000, reference.STEPS)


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
                    if (name, related, output, edge) in delays:
                        raise InversionError(f"{path}: {where}: two default arcs")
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


# dense sweep

def sweep_temperatures(step=SWEEP_STEP, span=RANGE):
    count = int(round((span[1] - span[0]) / step))
    return [span[0] + index * step for index in range(count + 1)]


def sizing_record(root, process, vdd):
    """The supply's sizing: its window, and each cell's step count and tolerance, as its libraries ran."""
    supply, path = supply_name(process, vdd), sizing_path(root, process, vdd)
    if not path.is_file():
        raise InversionError(f"{path}: no sizing of supply {supply}; run its release corners first")
    try:
        record = json.loads(path.read_text())
        return supply, float(record["span_ns"]), dict(record["steps"]), dict(record.get("trtol", {}))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise InversionError(f"{path}: unreadable sizing: {error}") from None


def setting_name(count):
    return "libraries" if count is None else f"{count} steps, trtol {TRTOL_FINE}"


def sweep_point(engine, job):
    """Both delays of one state at one temperature."""
    result = measure_row(engine, job)[0]
    return {edge: result[edge] for edge in EDGES}


def run_sweep(root, process, vdd, cells, pool, count=None, point=REFERENCE, temperatures=None):
    """Delay at the point at each sweep temperature, the slowest side state of each default arc and edge.

    Without a count every cell runs at the supply's own step count and tolerance; with one, every cell
    runs that many steps over the window at trtol 1. Finished runs are kept in a journal under
    root/inversion, so a killed sweep resumes.
    """
    supply, span_ns, steps, tolerances = sizing_record(root, process, vdd)
    temperatures = temperatures or sweep_temperatures()
    setup = Setup(Corner(process, vdd, 25.0, "fresh"), cells, root, None, span_ns * NS)
    setup.use_tolerances(tolerances if count is None else {name: TRTOL_FINE for name in cells})
    counts = {name: steps[name] if count is None else count for name in cells}
    digest = hashlib.sha256(json.dumps([supply, span_ns, counts, setup.trtol, point, temperatures],
                                       sort_keys=True).encode())
    digest.update(SOURCE_DIGEST.encode())
    for name in cells:
        digest.update(setup.decks[name]["arc"].encode())
    runner = Runner(pool, Journal(Path(root) / "inversion" / supply, digest.hexdigest()))
    jobs, owners = [], []
    for name in cells:
        for state in setup.states[name]:
            for temperature in temperatures:
                job = replace(setup.arc_job(name, state, point[0], [point[1]], counts[name]), temperature=temperature)
                jobs.append((f"sweep/{name}/{state.key}/{temperature:g}C/{counts[name]}/trtol{setup.trtol[name]:g}",
                             name, sweep_point, job))
                owners.append((name, state, temperature))
    start = time.time()
    results = runner.map(jobs, f"{supply}: sweep at {setting_name(count)}, {len(temperatures)} temperatures")
    curves = {}
    for (name, state, temperature), result in zip(owners, results):
        for edge in EDGES:
            key = (name, state.pin, state.output, edge)
            row = curves.setdefault(key, {})
            row[temperature] = max(row.get(temperature, -np.inf), result[edge])
    return {
        "setting": setting_name(count),
        "steps": counts,
        "trtol": dict(setup.trtol),
        "curves": {key: [row[t] for t in temperatures] for key, row in curves.items()},
        "temperatures": temperatures,
        "core_seconds": round(sum(runner.seconds.values()), 1),
        "runs": sum(runner.runs.values()),
        "wall_seconds": round(time.time() - start, 1),
    }


def largest_move(first, second):
    """Largest move of a turning point between two sweeps, or None when their turning points differ in kind."""
    worst = 0.0
    for key in first["curves"]:
        a = swept_turns(first["temperatures"], first["curves"][key])
        b = swept_turns(second["temperatures"], second["curves"][key])
        for kind in ("minima", "maxima"):
            if len(a[kind]) != len(b[kind]):
                return None, key
            for x, y in zip(a[kind], b[kind]):
                worst = max(worst, abs(x - y))
    return worst, None


def turning_text(turns):
    parts = [f"minimum {t:.1f} C" for t in turns["minima"]] + [f"maximum {t:.1f} C" for t in turns["maxima"]]
    return ", ".join(parts) or f"none in range, slope {turns['slope']}"


def write_case(root, folder, process, vdd, cells):
    """The plans of the supply's fresh corners at the six temperatures for the cells, and its sizing for them,
    from a release's supply plan and sizing under root, into folder; returns the paths written."""
    supply = supply_name(process, vdd)
    # the newest plan of the supply, the one its last chain wrote
    plans = sorted(supply_plan_path(root, supply, "*").parent.glob(supply_plan_path(root, supply, "*").name),
                   key=lambda path: path.stat().st_mtime_ns)
    if not plans:
        raise InversionError(f"{supply_plan_path(root, supply, '*')}: no supply plan of {supply}; run its chain first")
    source = plans[-1]
    try:
        plan = tomllib.loads(source.read_text())
        grids, steps, span = plan["grid"], plan["steps"], float(plan["span_ns"])
        tolerances, held = plan.get("trtol", {}), plan.get("held", [])
        missing = [name for name in cells if name not in grids or name not in steps]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise InversionError(f"{source}: unreadable supply plan: {error}") from None
    if missing:
        raise InversionError(f"{source}: no grid or step count for {', '.join(missing)}")
    _, _, sizing_steps, sizing_tolerances = sizing_record(root, process, vdd)
    commit = json.loads(sizing_path(root, process, vdd).read_text()).get("commit", "an unknown commit")
    folder = Path(folder)
    written = []
    for temperature in GRID_TEMPERATURES:
        corner = Corner(process, vdd, float(temperature), "fresh")
        lines = [f"# Generated by python3 -m ivshift inversion --case-out (ivshift/inversion.py) from the supply plan",
                 f"# {source.name} of the release sized at {commit}. Do not edit: write it again from a release.",
                 f'corner = "{corner.name}"', f"span_ns = {span:.6g}",
                 "held = [" + ", ".join(f'"{name}"' for name in cells if name in held) + "]", "", "[steps]"]
        lines += [f"{name} = {steps[name]}" for name in cells]
        lines += tolerance_lines({"trtol": {name: tolerances[name] for name in cells if name in tolerances}})
        lines += grid_lines({name: grids[name] for name in cells})
        path = folder / f"ivshift_{corner.name}.plan.toml"
        write_atomic(path, "\n".join(lines) + "\n")
        written.append(path)
    sizing = {"generated": f"python3 -m ivshift inversion --case-out (ivshift/inversion.py) from the sizing "
                           f"{sizing_path(root, process, vdd).name} made at {commit}; do not edit",
              "supply": supply, "span_ns": span, "steps": {name: sizing_steps[name] for name in cells},
              "trtol": {name: sizing_tolerances[name] for name in cells if name in sizing_tolerances}}
    path = folder / sizing_path(folder, process, vdd).name
    write_atomic(path, json.dumps(sizing, indent=1) + "\n")
    return written + [path]


def result_path(root, supply):
    return Path(root) / "inversion" / f"{supply}.json"


def supply_inversion(root, process, vdd, cells, pool):
    """Turning points of one supply from its fresh libraries and from the dense sweep, compared per edge.

    The sweep is repeated at tighter settings until a repeat moves no turning point by more than
    REPEAT_C; the comparison takes the last sweep run. The outcome is written to root/inversion.
    """
    supply = sizing_record(root, process, vdd)[0]
    curves = library_curves(root, process, vdd)
    sweeps = [run_sweep(root, process, vdd, cells, pool)]
    repeats = []
    for count in TIGHTER:
        sweeps.append(run_sweep(root, process, vdd, cells, pool, count))
        move, changed = largest_move(sweeps[-2], sweeps[-1])
        repeats.append({"from": sweeps[-2]["setting"], "to": sweeps[-1]["setting"], "move": move,
                        "changed": list(changed) if changed else None})
        log(f"{supply}: {sweeps[-2]['setting']} to {sweeps[-1]['setting']}: " +
            (f"turning points move at most {move:.2f} C" if move is not None else
             f"{' '.join(changed)} changes its turning points"))
        if move is not None and move <= REPEAT_C:
            break
    final = sweeps[-1]
    at_grid = [final["temperatures"].index(float(t)) for t in GRID_TEMPERATURES]
    # the last sweep holds the 1 ps runs unless the repeats stopped before it
    held = None
    if final["setting"] == setting_name(TIGHTER[-1]):
        exact_curves = {k: [v[i] for i in at_grid] for k, v in final["curves"].items()}
    else:
        held = run_sweep(root, process, vdd, cells, pool, TIGHTER[-1], temperatures=list(map(float, GRID_TEMPERATURES)))
        exact_curves = held["curves"]
    rows = []
    for key, values in curves.items():
        if key[0] not in cells:
            continue
        if key not in final["curves"]:
            raise InversionError(f"{supply}: the sweep has no {' '.join(key)}")
        fitted = fitted_turns(GRID_TEMPERATURES, values)
        swept = swept_turns(final["temperatures"], final["curves"][key])
        passes, error, reason = compare(fitted, swept)
        exact = exact_curves[key]
        rows.append({"cell": key[0], "pin": key[1], "output": key[2], "edge": key[3], "fitted": fitted,
                     "swept": swept, "passes": passes, "error": error, "reason": reason,
                     "spread_pct": round(100 * (max(values) - min(values)) / min(values), 3),
                     "fitted_exact": fitted_turns(GRID_TEMPERATURES, exact),
                     "held_library_pct": worst_pct(values, exact),
                     "held_sweep_pct": worst_pct([final["curves"][key][i] for i in at_grid], exact)})
    outcome = {
        "supply": supply, "vdd": vdd, "point": REFERENCE, "bound_c": BOUND_C, "repeat_c": REPEAT_C,
        "library_temperatures": list(GRID_TEMPERATURES),
        "sweeps": [{k: v for k, v in s.items() if k != "curves"} | {"curves": {"/".join(k): v for k, v in s["curves"].items()}}
                   for s in sweeps],
        "held": {k: v for k, v in held.items() if k != "curves"} if held else None,
        "repeats": repeats, "repeatable": bool(repeats) and repeats[-1]["move"] is not None and
                                                repeats[-1]["move"] <= REPEAT_C,
        "rows": rows, "commit": git_commit(), "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "workers": pool.jobs,
    }
    path = result_path(root, supply)
    write_atomic(path, json.dumps(outcome, indent=1))
    log(f"wrote {path}: {sum(r['passes'] for r in rows)} of {len(rows)} edges within {BOUND_C:g} C")
    return outcome


def worst_pct(values, exact):
    """Largest error of values against the 1 ps runs, in percent of those, with its sign."""
    errors = [100 * (v - e) / e for v, e in zip(values, exact)]
    return round(max(errors, key=abs), 5)


def held_misses(row):
    """The reference point's runs a flat edge needs held to HELD_PCT and that are not, as (which, error)."""
    if row["spread_pct"] >= SPREAD_PCT:
        return []
    return [(which, row[f"held_{which}_pct"]) for which in ("library", "sweep")
            if abs(row[f"held_{which}_pct"]) > HELD_PCT]


def pending_rows(outcome):
    """The pending rows of one supply: every edge whose turning points miss, and a sweep that did not repeat."""
    rows = []
    supply = outcome["supply"]
    if not outcome["repeatable"]:
        last = outcome["repeats"][-1] if outcome["repeats"] else None
        rows.append((f"inversion:{supply}:sweep", f"the sweep at {last['to'] if last else 'its last setting'} still "
                     f"moves a turning point by more than {REPEAT_C:g} C from the one before"))
    for row in outcome["rows"]:
        where = f"{row['cell']}/{row['pin']}/{row['edge']}"
        if not row["passes"]:
            rows.append((f"inversion:{supply}:{where}",
                         f"{row['reason']}: libraries {turning_text(row['fitted'])}, sweep {turning_text(row['swept'])}"))
        for which, error in held_misses(row):
            rows.append((f"inversion:{supply}:held:{which}:{where}",
                         f"{error:+.4f}% against the 1 ps run at the reference point, past {HELD_PCT}%, where the "
                         f"delay moves {row['spread_pct']:.2f}% over {RANGE[0]:g} to {RANGE[1]:g} C"))
    return rows


def in_scope(key, supply, cells):
    """Whether a pending row is one of the supply's inversion rows for the cells (its sweep row included)."""
    prefix = f"inversion:{supply}:"
    if not key.startswith(prefix):
        return False
    rest = key[len(prefix):]
    if rest == "sweep":
        return True
    if rest.startswith("held:"):
        rest = rest.split(":", 2)[-1]
    return rest.split("/", 1)[0] in cells


def against_list(rows, keys, supply, cells):
    """The misses that stand on no row of the list, and the list's rows of the supply and cells that no longer
    miss, each as keys."""
    missed = {key for key, _ in rows}
    unlisted = sorted(missed - set(keys))
    stale = sorted(key for key in keys if in_scope(key, supply, cells) and key not in missed)
    return unlisted, stale


SECTION_TITLE = "## Temperature inversion"


def listed(path):
    """Keys of the rows of a pending list."""
    path = Path(path)
    if not path.is_file():
        raise InversionError(f"{path}: no pending list")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def section(root, supplies, pending="signoff/pending"):
    """The results section: each supply's turning points per default arc and edge against the sweep.

    Every miss must stand on the pending list, or the section is not written.
    """
    rows_on_list = listed(pending)
    lines = [
        SECTION_TITLE,
        "",
        f"Each default arc's `cell_rise` and `cell_fall` at {REFERENCE[0]} ns and {REFERENCE[1]} pF is read from the "
        f"fresh libraries at {', '.join(f'{t:g}' for t in GRID_TEMPERATURES)} C, and a not-a-knot cubic spline "
        f"through those six values gives the temperatures in {RANGE[0]:g} to {RANGE[1]:g} C where its slope changes "
        f"sign. A minimum is an inversion point and a maximum is listed beside it. The sweep runs the same point in "
        f"ngspice every {SWEEP_STEP:g} C, takes the slowest side state of each arc, and places each turning point at "
        f"the vertex of the parabola through the three samples around it. It runs first at the supply's own step "
        f"counts and tolerances, then at {' and '.join(f'{c:,}' for c in TIGHTER)} steps over the window at trtol "
        f"{TRTOL_FINE} (the last is the step probes' 1 ps reference), until a repeat moves no turning point by more "
        f"than {REPEAT_C:g} C; the last sweep is the reference. The bound of {BOUND_C:g} C was fixed before any comparison. "
        f"It lies well below the 17 C between the two edges' turning points of sg13g2_inv_1 at 1.20 V, so that a "
        f"swapped edge fails, and it is twice the sweep's step. An edge that misses stands on `signoff/pending`. "
        f"The spline through the 1 ps runs at the six library temperatures shows what those temperatures can "
        f"place when their values are exact: where it meets the sweep and the libraries do not, the libraries' "
        f"step error is the cause, and where it misses too, the grid needs temperatures near the turning point. "
        f"The last column gives the largest error of the libraries and of the reference sweep at the six library "
        f"temperatures against runs with the step probes' 1 ps reference cap; where an edge's delay moves by less "
        f"than {SPREAD_PCT:g}% over the range both must lie within {HELD_PCT}%, and one that does not stands on "
        f"`signoff/pending` too.",
        "",
    ]
    for supply in supplies:
        path = result_path(root, supply)
        if not path.is_file():
            raise InversionError(f"{path}: no inversion run of supply {supply}")
        outcome = json.loads(path.read_text())
        unlisted = [key for key, _ in pending_rows(outcome) if key not in rows_on_list]
        if unlisted:
            raise InversionError(f"{path}: {unlisted[0]} misses but is not a row of {pending}")
        lines += [f"### {supply}", ""]
        sweeps = ", ".join(f"{s['setting']} ({s['runs']} runs, {s['core_seconds']:.0f} core-seconds)"
                           for s in outcome["sweeps"])
        moves = "; ".join(f"{r['from']} to {r['to']}: " + (f"at most {r['move']:.2f} C" if r["move"] is not None
                                                             else "turning points differ in kind")
                          for r in outcome["repeats"])
        passed = sum(r["passes"] for r in outcome["rows"])
        held = outcome["held"]
        separate = (f" The 1 ps runs at the library temperatures: {held['runs']} runs, "
                    f"{held['core_seconds']:.0f} core-seconds." if held else "")
        workers = f"{outcome['workers']} worker{'s' if outcome['workers'] != 1 else ''}"
        lines += [
            f"Run at {outcome['commit']} on {outcome['date']} with {workers}. Sweeps: {sweeps}. "
            f"Repeats: {moves}.{separate} {passed} of {len(outcome['rows'])} edges lie within {BOUND_C:g} C.",
            "",
            "| cell | arc | edge | delay spread over temperature | libraries | sweep | error | spline through the "
            "1 ps runs at the library temperatures | libraries and sweep against 1 ps |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for row in outcome["rows"]:
            error = f"{row['error']:+.1f} C" if row["error"] is not None else ("none" if row["passes"] else "differ")
            held = f"{row['held_library_pct']:+.3f}%, {row['held_sweep_pct']:+.3f}%"
            lines.append(f"| {row['cell']} | {row['pin']} to {row['output']} | {row['edge']} | {row['spread_pct']:.2f}% | "
                         f"{turning_text(row['fitted'])} | {turning_text(row['swept'])} | "
                         f"{error}{'' if row['passes'] else ', misses'} | {turning_text(row['fitted_exact'])} | "
                         f"{held}{', not held' if held_misses(row) else ''} |")
        lines.append("")
    return lines
