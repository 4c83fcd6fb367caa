"""Aged delays at single points"""

import json
import math
import time
from pathlib import Path

from ivshift import ageing, rd
from ivshift.char.corner import Setup
from ivshift.char.measure import measure_row
from ivshift.char.plan import read_plan
from ivshift.corners import Corner
from ivshift.kit import CELLS
from ivshift.files import PLANS
from ivshift.runs import Pool, git_commit, log, write_atomic

# the shipped grid's third slew and load
REFERENCE = (0.174, 0.039)
STEPS = 600
DELAYS = ("cell_rise", "cell_fall")
POLARITY_CELL = "sg13g2_inv_1"
POLARITY_AGE = "10y"
# A shift near 95 mV on a PMOS driven about 0.83 V past its threshold cuts its current by about
# 15% by the alpha-power law (exponent 1.3), so output-rising delay should grow by about that much.
# A margin of a third of it still fails a missing or reversed gate offset.
POLARITY_MARGIN_PCT = 5.0


class PointError(ValueError):
    """A point measurement is missing or not a delay."""


def point_key(slew, load):
    return f"{slew:g}/{load:g}"


def point_delays(corner, cells, shifts, points, root, jobs=1, steps=STEPS):
    """Delay and transition of every sensitising state of the cells at each (slew, load) point.

    Each call has its own pool. One worker could also serve a fresh and an aged call in turn,
    since it alters every gate offset of the cell when the age changes.
    """
    setup = Setup(corner, cells, root, shifts)
    work, owners = [], []
    for name in setup.cells:
        for state in setup.states[name]:
            for slew, load in points:
                work.append([setup.arc_job(name, state, slew, [load], steps)])
                owners.append((name, state, slew, load))
    with Pool(jobs, root=Path(root) / "run") as pool:
        results = pool.map(measure_row, work, label=f"{setup.corner.name}: {len(work)} points")
    delays = {}
    for (name, state, slew, load), rows in zip(owners, results):
        entry = delays.setdefault(name, {}).setdefault(state.key, {"pin": state.pin, "points": {}})
        entry["points"][point_key(slew, load)] = {q: rows[0][q] for q in DELAYS + ("rise_transition", "fall_transition")}
    return delays


def default_arcs(delays, point):
    """The slowest state of each input pin, per delay, at one point: the default arc's entry."""
    arcs = {}
    for cell, states in delays.items():
        for key, entry in states.items():
            values = entry["points"].get(point)
            if values is None:
                raise PointError(f"{cell} {key} has no point {point}")
            arc = arcs.setdefault(cell, {}).setdefault(entry["pin"], {})
            for quantity in DELAYS:
                value = checked(values.get(quantity), f"{cell} {key} {quantity} at {point}")
                arc[quantity] = max(arc.get(quantity, value), value)
    return arcs


def checked(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise PointError(f"{what}: {value!r} is not a delay")
    return float(value)


# polarity of the gate offsets

def polarity_rows(fresh, aged, points, cell=POLARITY_CELL, margin_pct=POLARITY_MARGIN_PCT):
    """Output-rising delay of cell at each point, aged against fresh, and whether it grew by the margin.

    Only cell_rise is judged, because a weaker PMOS also lowers the switching threshold of an
    inverting stage, so aged cell_fall can be shorter than fresh.
    """
    rows = []
    for point in points:
        fresh_arcs = default_arcs({cell: fresh[cell]}, point)[cell]
        aged_arcs = default_arcs({cell: aged[cell]}, point)[cell]
        if set(fresh_arcs) != set(aged_arcs):
            raise PointError(f"{cell}: fresh and aged runs have different pins")
        for pin in fresh_arcs:
            before, after = fresh_arcs[pin]["cell_rise"], aged_arcs[pin]["cell_rise"]
            change = 100.0 * (after / before - 1.0)
            rows.append({"cell": cell, "pin": pin, "point": point, "fresh": before, "aged": after,
                         "change_pct": change, "passed": change >= margin_pct})
    return rows


def polarity(condition=ageing.StressCondition(), root="build", jobs=1, plan_folder=PLANS):
    """Run the polarity check of sg13g2_inv_1 at 10 years; return its rows.

    Fresh and aged run at the same points: the reference point, and the fresh plan's last slew of the
    cell into the reference load, so that a slower input never passes for ageing (design review V6).
    """
    started = time.time()
    root = Path(root) / "polarity"
    aged_corner = Corner("tt", 1.20, 25.0, POLARITY_AGE)
    fresh_corner = Corner("tt", 1.20, 25.0, "fresh")
    shifts, record = ageing.corner_shifts(aged_corner, [POLARITY_CELL], condition, root=root, jobs=jobs)
    largest = read_plan(plan_folder, fresh_corner.name)["grids"][POLARITY_CELL]["slews"][-1]
    points = [REFERENCE, (largest, REFERENCE[1])]
    log(f"polarity: {POLARITY_CELL} fresh and at {POLARITY_AGE} ({', '.join(f'{d} {v * 1000:.2f} mV' for d, v in shifts[POLARITY_CELL].items())}), "
        f"stressed at {condition.describe()}, at {', '.join(f'{s:g} ns {l:g} pF' for s, l in points)}")
    fresh = point_delays(fresh_corner, [POLARITY_CELL], {}, points, root, jobs)
    aged = point_delays(aged_corner, [POLARITY_CELL], shifts, points, root, jobs)
    rows = polarity_rows(fresh, aged, [point_key(*p) for p in points])
    record = {"commit": git_commit(), "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
              "corner": aged_corner.name, "steps": STEPS, "margin_pct": POLARITY_MARGIN_PCT,
              "shifts": shifts[POLARITY_CELL], "stress": record["stress"], "rows": rows,
              "workers": jobs, "wall_seconds": round(time.time() - started, 1)}
    write_atomic(root / "polarity.json", json.dumps(record, indent=1))
    return rows


# K1 at the ends of its plausible range

def k1_ends(corner, cells=CELLS, condition=ageing.StressCondition(), root="build", jobs=1):
    """Reference-point delays of every cell fresh, at the working K1 and at both ends of its plausible range."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    if corner.age == "fresh":
        raise ValueError(f"{corner.name} is fresh: K1 moves aged corners only")
    started, commit = time.time(), git_commit()
    low, high = rd.plausible_range()
    working = rd.mantissa(rd.load_constants())
    folder = Path(root) / "k1"
    fresh_corner = Corner(corner.process, corner.vdd, corner.temperature, "fresh")
    points = [REFERENCE]
    record = {"corner": corner.name, "point": point_key(*REFERENCE), "steps": STEPS, "commit": commit,
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
              "stress": {"vdd": condition.vdd, "temperature": condition.temperature, "period": condition.period},
              "plausible_range": [low, high], "working": working, "runs": {}}
    log(f"k1: fresh {fresh_corner.name}")
    record["runs"]["fresh"] = {"delays": default_arcs(point_delays(fresh_corner, cells, {}, points, folder / "fresh", jobs),
                                                      record["point"]), "shifts": {}}
    for mantissa in (low, working, high):
        log(f"k1: {corner.name} with the K1 mantissa {mantissa:g}")
        run_root = folder / f"m{mantissa:g}"
        shifts, _ = ageing.corner_shifts(corner, cells, condition, root=run_root, jobs=jobs, mantissa=mantissa)
        delays = point_delays(corner, cells, shifts, points, run_root, jobs)
        record["runs"][f"{mantissa:g}"] = {"delays": default_arcs(delays, record["point"]), "shifts": shifts}
    record["wall_seconds"] = round(time.time() - started, 1)
    path = folder / f"{corner.name}.json"
    write_atomic(path, json.dumps(record, indent=1))
    log(f"k1: wrote {path} in {record['wall_seconds']:.0f} s")
    return record


def read_k1(root, corner):
    return ageing.read_record(Path(root) / "k1" / f"{corner}.json", "K1 record",
                              f"run python -m ivshift k1 --corner {corner}")


def read_polarity(root):
    return ageing.read_record(Path(root) / "polarity" / "polarity.json", "polarity record",
                              "run python -m ivshift polarity")
