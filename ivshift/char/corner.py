"""Characterise one corner"""

import hashlib
import json
import os
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from ivshift.char import decks, grid
from ivshift.char.arcs import DELAY_TABLES, POWER_TABLES, SLEW_TABLES, sensitising_states, slowest
from ivshift.char.measure import (
    ArcJob, CapacitanceJob, LeakageJob, NS, measure_capacitance, measure_leakage, measure_row, settle_time,
)
from ivshift.corners import Corner
from ivshift.kit import Kit, read_header
from ivshift.netlist import offset_path, pmos_devices, read_shifts, write_netlist
from ivshift.spice import Pool

STEP_LADDER = (100, 150, 200, 300, 400, 600, 800, 1200, 1600, 2400, 3200)
REFERENCE_STEP = 1e-12
STEP_PCT = 0.5
STEP_NS = 0.0002
MAX_ROUNDS = 10
TIMING = DELAY_TABLES + SLEW_TABLES
SOURCES = [Path(__file__).with_name(n) for n in ("measure.py", "corner.py", "decks.py")]


def git_commit():
    """Commit of the working tree, marked when tracked files differ from it."""
    here = Path(__file__).resolve().parent
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=here, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git checkout)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=here,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def log(message):
    print(f"[ivshift] {message}", flush=True)


class Setup:
    """Netlists, filled decks and jobs of one corner."""

    def __init__(self, corner, cells, root="build", shifts=None):
        self.kit = Kit()
        self.header = read_header(self.kit.shipped_liberty("tt"))
        self.corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
        self.root = Path(root)
        self.cells = {name: self.kit.cell(name) for name in cells}
        self.netlists, self.decks, self.states = {}, {}, {}
        for name, cell in self.cells.items():
            path = write_netlist(self.kit, self.corner, name, (shifts or {}).get(name, {}), root)
            self.netlists[name] = path
            self.decks[name] = {
                kind: decks.fill(kind, self.kit, self.corner, cell, path, self.header)
                for kind in ("arc", "capacitance", "leakage")
            }
            self.states[name] = [
                state for output in cell.outputs for pin in cell.inputs
                for state in sensitising_states(cell, pin, output)
            ]

    def arc_job(self, name, state, slew, loads, steps, max_step=None):
        cell = self.cells[name]
        device = pmos_devices(self.kit, name)[0]
        return ArcJob(
            corner=self.corner.name, cell=name, deck=self.decks[name]["arc"],
            vdd=self.corner.vdd, temperature=self.corner.temperature,
            levels={**state.levels, state.pin: 0}, pin=state.pin, sense=state.sense,
            slew_fraction=self.header.slew_fraction, output_threshold=self.header.output_threshold,
            slew=slew, loads=list(loads), steps=steps,
            probe=f"n.x1.{device.lower()}.nsg13_lv_pmos", offset_source=offset_path(device),
            offsets={}, max_step=max_step,
        )

    def input_hash(self):
        digest = hashlib.sha256()
        for name in sorted(self.cells):
            digest.update(Path(self.netlists[name]).read_bytes())
            for kind in sorted(self.decks[name]):
                digest.update(self.decks[name][kind].encode())
        for path in sorted(self.kit.models.glob("*moslv*")) + [self.kit.models / "cornerMOSlv.lib"] + SOURCES:
            digest.update(path.read_bytes())
        digest.update(json.dumps([self.header.slew_index, self.header.load_index, STEP_LADDER, MAX_ROUNDS]).encode())
        return digest.hexdigest()


def _counted(engine, function, *args):
    """Run one measurement and return it with its run count and CPU seconds."""
    runs, start = engine.runs, time.process_time()
    result = function(engine, *args)
    return result, engine.runs - runs, time.process_time() - start


def matches_reference(result, reference):
    """Every delay and slew within 0.5% or 0.2 ps of the 1 ps run."""
    return all(
        abs(result[t] - reference[t]) <= max(STEP_PCT / 100 * abs(reference[t]), STEP_NS) for t in TIMING
    )


def probe_steps(engine, job, ladder):
    """Smallest step count that matches a 1 ps run at one grid point."""
    reference = measure_row(engine, replace(job, max_step=REFERENCE_STEP))[0]
    for steps in ladder:
        result = measure_row(engine, replace(job, steps=steps, max_step=None))[0]
        if matches_reference(result, reference):
            return steps
    return None


class Tally:
    def __init__(self):
        self.runs = {}
        self.seconds = {}

    def add(self, cell, runs, seconds):
        self.runs[cell] = self.runs.get(cell, 0) + runs
        self.seconds[cell] = self.seconds.get(cell, 0.0) + seconds


def step_points(setup):
    """The fastest grid point, and the largest slew into the smallest load.

    The second has the longest window for the shortest output edge, so a step count that holds
    there holds across the grid.
    """
    slews, loads = setup.header.slew_index, setup.header.load_index
    return [(min(slews), min(loads)), (max(slews), min(loads))]


def choose_steps(setup, pool, tally):
    jobs, owners = [], []
    for name in setup.cells:
        for state in setup.states[name]:
            for slew, load in step_points(setup):
                jobs.append((probe_steps, setup.arc_job(name, state, slew, [load], steps=0), STEP_LADDER))
                owners.append((name, state.key, slew, load))
    chosen = {}
    for (name, key, slew, load), (steps, runs, seconds) in zip(owners, pool.map(_counted, jobs)):
        tally.add(name, runs, seconds)
        if steps is None:
            raise RuntimeError(
                f"corner {setup.corner.name}, cell {name}, arc {key}, point slew {slew} ns load {load} pF: "
                f"no step count up to {STEP_LADDER[-1]} matches the 1 ps run within {STEP_PCT}% or "
                f"{STEP_NS * 1000} ps"
            )
        chosen[f"{name}/{key}/{slew}/{load}"] = steps
    steps = max(chosen.values())
    log(f"{setup.corner.name}: {steps} steps per run (against 1 ps runs at {step_points(setup)})")
    return steps, chosen


def measure_points(setup, pool, steps, wanted, points, tally):
    """Simulate every wanted (cell, state key, slew, load) not yet in points."""
    rows = {}
    for name, key, slew, load in wanted:
        if (name, key, slew, load) not in points:
            rows.setdefault((name, key, slew), set()).add(load)
    if not rows:
        return
    states = {(n, s.key): s for n in setup.cells for s in setup.states[n]}
    jobs, owners = [], []
    for (name, key, slew), loads in sorted(rows.items()):
        jobs.append((measure_row, setup.arc_job(name, states[(name, key)], slew, sorted(loads), steps)))
        owners.append((name, key, slew, sorted(loads)))
    for (name, key, slew, loads), (results, runs, seconds) in zip(owners, pool.map(_counted, jobs)):
        tally.add(name, runs, seconds)
        for load, result in zip(loads, results):
            points[(name, key, slew, load)] = result


def table(points, name, key, slews, loads, quantity):
    return np.array([[points[(name, key, s, l)][quantity] for l in loads] for s in slews])


def midpoint_checks(setup, points, slews, loads):
    """Every midpoint check on both axes, for every state and timing table."""
    slew_checks, load_checks, rows = [], [], []
    for name in setup.cells:
        for state in setup.states[name]:
            for quantity in TIMING:
                values = table(points, name, state.key, slews, loads, quantity)
                checks = [(i, grid.round_index(mid), load, slew_checks)
                          for i, mid in enumerate(grid.midpoints(slews)) for load in loads]
                checks += [(j, slew, grid.round_index(mid), load_checks)
                           for j, mid in enumerate(grid.midpoints(loads)) for slew in slews]
                for interval, slew, load, target in checks:
                    simulated = points[(name, state.key, slew, load)][quantity]
                    interpolated = grid.bilinear(slews, loads, values, slew, load)
                    target.append((interval, simulated, interpolated))
                    rows.append((name, state.key, quantity, slew, load, simulated, interpolated))
    return slew_checks, load_checks, rows


def wanted_points(setup, slews, loads):
    mid_slews = [grid.round_index(m) for m in grid.midpoints(slews)]
    mid_loads = [grid.round_index(m) for m in grid.midpoints(loads)]
    wanted = []
    for name in setup.cells:
        for state in setup.states[name]:
            for slew in slews:
                for load in list(loads) + mid_loads:
                    wanted.append((name, state.key, slew, load))
            for slew in mid_slews:
                for load in loads:
                    wanted.append((name, state.key, slew, load))
    return wanted


def refine(setup, pool, steps, tally):
    slews = [grid.round_index(s) for s in setup.header.slew_index]
    loads = [grid.round_index(l) for l in setup.header.load_index]
    points = {}
    for round_number in range(1, MAX_ROUNDS + 1):
        measure_points(setup, pool, steps, wanted_points(setup, slews, loads), points, tally)
        slew_checks, load_checks, rows = midpoint_checks(setup, points, slews, loads)
        added_slews = grid.refine_axis(slews, slew_checks)
        added_loads = grid.refine_axis(loads, load_checks)
        log(f"{setup.corner.name}: round {round_number}, grid {len(slews)}x{len(loads)}, "
            f"adds {len(added_slews)} slews and {len(added_loads)} loads")
        if not added_slews and not added_loads:
            break
        slews = grid.merge(slews, added_slews)
        loads = grid.merge(loads, added_loads)
    else:
        measure_points(setup, pool, steps, wanted_points(setup, slews, loads), points, tally)
        rows = midpoint_checks(setup, points, slews, loads)[2]
    return slews, loads, points, rows, round_number


def characterise(corner, cells, jobs=None, root="build", shifts=None, pool=None):
    """Measure every arc, capacitance and leakage of the cells at one corner, with caching."""
    setup = Setup(corner, cells, root, shifts)
    digest = setup.input_hash()
    cache = Path(root) / "char" / setup.corner.name
    cached = {}
    for name in cells:
        path = cache / f"{name}.json"
        if path.exists():
            data = json.loads(path.read_text())
            if data.get("input_hash") == digest:
                cached[name] = data
    if len(cached) == len(cells):
        log(f"{setup.corner.name}: cached in {cache}")
        return cached

    own_pool = pool is None
    pool = pool or Pool(jobs, root=Path(root) / "run")
    pool_size = pool.jobs
    try:
        tally = Tally()
        start = time.time()
        steps, step_choice = choose_steps(setup, pool, tally)
        slews, loads, points, rows, rounds = refine(setup, pool, steps, tally)
        capacitance = measure_pin_capacitance(setup, pool, steps, points, slews, loads, tally)
        leakage = measure_cell_leakage(setup, pool, tally)
        elapsed = time.time() - start
    finally:
        if own_pool:
            pool.close()

    cache.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, cell in setup.cells.items():
        data = {
            "input_hash": digest,
            "corner": setup.corner.name,
            "cell": name,
            "vdd": setup.corner.vdd,
            "temperature": setup.corner.temperature,
            "steps": steps,
            "step_choice": step_choice,
            "slews": slews,
            "loads": loads,
            "rounds": rounds,
            "area": cell.area,
            "inputs": cell.inputs,
            "outputs": cell.outputs,
            "netlist": str(setup.netlists[name]),
            "shifts": read_shifts(setup.netlists[name]),
            "states": {},
            "capacitance": capacitance[name],
            "leakage": leakage[name],
            "runs": tally.runs.get(name, 0),
            "core_seconds": round(tally.seconds.get(name, 0.0), 2),
            "wall_seconds_corner": round(elapsed, 1),
            "workers": pool_size,
            "cores": os.cpu_count(),
            "commit": git_commit(),
            "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
            "worst_midpoint": worst_for(rows, name),
        }
        for state in setup.states[name]:
            data["states"][state.key] = {
                "pin": state.pin,
                "output": state.output,
                "side": dict(state.side),
                "sense": state.sense,
                "tables": {
                    q: table(points, name, state.key, slews, loads, q).tolist()
                    for q in TIMING + POWER_TABLES
                },
            }
        (cache / f"{name}.json").write_text(json.dumps(data, indent=1))
        results[name] = data
    log(f"{setup.corner.name}: {sum(tally.runs.values())} runs, {elapsed:.0f} s, grid {len(slews)}x{len(loads)}")
    return results


def worst_for(rows, name):
    """The midpoint check of a cell that comes closest to, or furthest past, the refinement bound."""
    mine = [r for r in rows if r[0] == name]
    if not mine:
        raise ValueError(f"no midpoint checks for {name}")
    row = max(mine, key=lambda r: abs(r[5] - r[6]) / max(grid.REFINE_PCT / 100 * abs(r[5]), grid.REFINE_NS))
    error = abs(row[5] - row[6])
    return {
        "state": row[1], "table": row[2], "slew": row[3], "load": row[4],
        "simulated": row[5], "interpolated": row[6],
        "error_ps": round(error * 1000, 4), "error_pct": round(100 * error / abs(row[5]), 3),
    }


def measure_pin_capacitance(setup, pool, steps, points, slews, loads, tally):
    # the shipped grid's third slew, into its smallest load
    slew, load = setup.header.slew_index[2], setup.header.load_index[0]
    jobs, owners = [], []
    for name, cell in setup.cells.items():
        for pin in cell.inputs:
            state = next(s for s in setup.states[name] if s.pin == pin)
            nearest = min(slews, key=lambda s: abs(s - slew))
            result = points[(name, state.key, nearest, loads[0])]
            ramp = slew * NS / setup.header.slew_fraction
            settle = 2.0 * settle_time(result, ramp) + 0.05 * NS
            jobs.append((measure_capacitance, CapacitanceJob(
                corner=setup.corner.name, cell=name, deck=setup.decks[name]["capacitance"],
                vdd=setup.corner.vdd, temperature=setup.corner.temperature, pin=pin,
                levels={**state.levels, pin: 0}, slew=slew, load=load,
                slew_fraction=setup.header.slew_fraction, steps=steps, settle=settle,
            ),))
            owners.append((name, pin, state.key))
    capacitance = {name: {} for name in setup.cells}
    for (name, pin, key), (result, runs, seconds) in zip(owners, pool.map(_counted, jobs)):
        tally.add(name, runs, seconds)
        result["state"] = key
        result["slew"] = slew
        result["load"] = load
        capacitance[name][pin] = result
    return capacitance


def measure_cell_leakage(setup, pool, tally):
    jobs = []
    for name, cell in setup.cells.items():
        jobs.append((measure_leakage, LeakageJob(
            corner=setup.corner.name, cell=name, deck=setup.decks[name]["leakage"],
            vdd=setup.corner.vdd, temperature=setup.corner.temperature, states=list(cell.states()),
        ),))
    leakage = {}
    for (name, cell), (powers, runs, seconds) in zip(setup.cells.items(), pool.map(_counted, jobs)):
        tally.add(name, runs, seconds)
        leakage[name] = [{"state": state, "power": power} for state, power in zip(cell.states(), powers)]
    return leakage


def default_tables(data, pin, output):
    """Slowest of all sensitising states of pin, entry by entry."""
    states = [s for s in data["states"].values() if s["pin"] == pin and s["output"] == output]
    return {
        q: slowest([s["tables"][q] for s in states]).tolist()
        for q in TIMING + POWER_TABLES
    }
