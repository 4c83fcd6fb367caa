"""Characterise one corner"""

import hashlib
import json
import math
import os
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from ivshift import decks
from ivshift.char import grid
from ivshift.char.arcs import DELAY_TABLES, POWER_TABLES, SLEW_TABLES, sensitising_states, slowest
from ivshift.char.capacitance import FO4_CELL, measure_pin_capacitance
from ivshift.char.measure import NS, SPAN, ArcJob, LeakageJob, measure_leakage, measure_row
from ivshift.corners import GRID_TEMPERATURES, Corner
from ivshift.kit import CELLS, Kit, KitError, read_header
from ivshift.netlist import offset_path, pmos_devices, read_shifts, write_base_netlist, write_netlist
from ivshift.runs import Journal, Pool, Runner, git_commit, log, source_digest, write_atomic

STEP_LADDER = (25, 35, 50, 70, 100, 150, 200, 300, 400, 600, 800, 1200, 1600, 2400, 3200)
# The step probes' reference: a 1 ps step cap over the 60 ns window of the nominal supply. A supply
# whose window is longer has slower edges in proportion, so its reference cap grows with its window
# and every reference run keeps the same 60,000 steps (reference_step).
REFERENCE_STEP = 1e-12
STEP_PCT = 0.5
STEP_NS = 0.0002
# Energy is judged over the whole window at the hot extreme, where leakage and the stack-node
# tails are largest (design review T3): within 1% or 0.1 aJ, in the tables' pJ.
ENERGY_PCT = 1.0
ENERGY_PJ = 1e-7
# The step count belongs to the supply: timing is probed at both ends of the grid's temperature
# range, so that one count serves every temperature and age of the supply.
PROBE_TEMPERATURES = (min(GRID_TEMPERATURES), max(GRID_TEMPERATURES))
MAX_ROUNDS = 10
TIMING = DELAY_TABLES + SLEW_TABLES
SOURCES = [Path(__file__).with_name(n) for n in ("measure.py", "corner.py", "grid.py", "capacitance.py")] + [
    Path(decks.__file__)] + [decks.DECKS / f"{name}.sp" for name in ("arc", "capacitance", "leakage", "fo4")]
# The characterisation sources as this process read them when it started: a record's hash names the code that
# ran, and a source edited while a long run goes on neither marks that run's own records stale nor passes
# for the code that ran.
SOURCE_DIGEST = source_digest(SOURCES)
PROVISIONAL_STEPS = 600
EXTEND_MARGIN = 1.2


class Setup:
    """Netlists, filled decks and jobs of one corner."""

    def __init__(self, corner, cells, root="build", shifts=None, span=SPAN):
        self.kit = Kit()
        self.span = span
        self.corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
        self.header = read_header(self.kit.shipped_liberty(self.corner.process))
        unknown = [name for name in cells if name not in CELLS]
        if unknown:
            raise KitError(f"not a cell of ivshift: {', '.join(unknown)} (cells: {', '.join(CELLS)})")
        if self.corner.age != "fresh" and shifts is None:
            raise ValueError(f"{self.corner.name} is an aged corner: its gate shifts come from the stress "
                             f"condition (python -m ivshift lib)")
        self.root = Path(root)
        # the slew that every index must reach for the cells of the library that this run does not simulate:
        # their largest output transition and their reach, from their records (0 when the run holds every cell)
        self.others = 0.0
        self.cells = {name: self.kit.cell(name) for name in cells}
        self.given_shifts = shifts
        self.fo4 = None
        self.netlists, self.decks, self.states, self.shifts = {}, {}, {}, {}
        # each cell's truncation tolerance at this corner: ngspice's own unless a plan or the probes chose another
        self.trtol = {name: decks.TRTOL_DEFAULT for name in cells}
        self.bases, self.arc_decks = {}, {}
        for name, cell in self.cells.items():
            path = write_netlist(self.kit, self.corner, name, (shifts or {}).get(name, {}), root)
            self.netlists[name] = path
            self.shifts[name] = read_shifts(path)
            self.decks[name] = {
                kind: decks.fill(kind, self.kit, self.corner, cell, path, self.header)
                for kind in ("capacitance", "leakage")
            }
            self.bases[name] = write_base_netlist(self.kit, name, root)
            self.decks[name]["arc"] = self.arc_deck(name, decks.TRTOL_DEFAULT)
            self.states[name] = [
                state for output in cell.outputs for pin in cell.inputs
                for state in sensitising_states(cell, pin, output)
            ]

    def fo4_deck(self):
        """The corner's FO4 deck, on its sg13g2_inv_1 netlist: the run's own, else one written with the
        corner's shifts of that cell (none at a fresh corner). Returns the deck's text."""
        if self.fo4 is None:
            if FO4_CELL in self.netlists:
                path = self.netlists[FO4_CELL]
            elif self.corner.age == "fresh" or FO4_CELL in (self.given_shifts or {}):
                path = write_netlist(self.kit, self.corner, FO4_CELL, (self.given_shifts or {}).get(FO4_CELL, {}),
                                     self.root)
            else:
                raise KitError(f"{self.corner.name}: the FO4 run needs the gate shifts of {FO4_CELL}, which the "
                               f"stress condition was not asked for")
            self.fo4 = (path, decks.fill_fo4(self.kit, self.corner, self.kit.cell(FO4_CELL), path, self.header))
        return self.fo4[1]

    def arc_deck(self, name, trtol, span=None):
        """The arc deck of a cell at a truncation tolerance and window (the setup's by default), filled once."""
        span = span or self.span
        if (name, trtol, span) not in self.arc_decks:
            self.arc_decks[(name, trtol, span)] = decks.fill_arc(self.kit, self.corner, self.cells[name],
                                                                 self.bases[name], self.header, span, trtol)
        return self.arc_decks[(name, trtol, span)]

    def use_tolerances(self, tolerances):
        """Set the cells' truncation tolerances from a plan or a sizing; a cell it does not name keeps ngspice's."""
        unknown = [t for t in tolerances.values() if t not in decks.TOLERANCES]
        if unknown:
            raise KitError(f"{self.corner.name}: truncation tolerance {unknown[0]} is none of {decks.TOLERANCES}")
        self.trtol.update({name: t for name, t in tolerances.items() if name in self.trtol})

    def arc_job(self, name, state, slew, loads, steps, max_step=None, trtol=None):
        device = pmos_devices(self.kit, name)[0]
        trtol = trtol or self.trtol[name]
        return ArcJob(
            corner=self.corner.name, cell=name, deck=self.arc_deck(name, trtol),
            circuit=f"{name}_{self.corner.process}_{self.corner.vdd:.2f}V_arc_trtol{trtol:g}",
            vdd=self.corner.vdd, temperature=self.corner.temperature,
            levels={**state.levels, state.pin: 0}, pin=state.pin, sense=state.sense,
            slew_fraction=self.header.slew_fraction,
            slew=slew, loads=list(loads), steps=steps,
            probe=f"n.x1.{device.lower()}.nsg13_lv_pmos",
            offsets={offset_path(d): shift for d, shift in self.shifts[name].items()},
            max_step=max_step, span=self.span, doubled=self.arc_deck(name, trtol, 2 * self.span),
        )

    def input_hash(self, plan=None, cells=None):
        """Hash of everything a run of the cells reads; cells defaults to all of the setup's."""
        digest = hashlib.sha256()
        digest.update(json.dumps(plan, sort_keys=True).encode())
        for name in sorted(cells or self.cells):
            digest.update(Path(self.netlists[name]).read_bytes())
            for kind in sorted(self.decks[name]):
                digest.update(self.decks[name][kind].encode())
        # every cell's midpoint capacitance is taken at the corner's FO4 transition
        digest.update(self.fo4_deck().encode())
        digest.update(Path(self.fo4[0]).read_bytes())
        for path in sorted(self.kit.models.glob("*moslv*")) + [self.kit.models / "cornerMOSlv.lib"]:
            digest.update(path.read_bytes())
        digest.update(SOURCE_DIGEST.encode())
        digest.update(json.dumps([self.header.slew_index, self.header.load_index, STEP_LADDER, MAX_ROUNDS]).encode())
        return digest.hexdigest()


def matches_reference(result, reference, energy=False):
    """Every delay and slew within 0.5% or 0.2 ps of the 1 ps run; with energy, each edge's
    internal energy within 1% or 0.1 aJ of it as well."""
    limits = [(q, STEP_PCT, STEP_NS) for q in TIMING]
    if energy:
        limits += [(q, ENERGY_PCT, ENERGY_PJ) for q in POWER_TABLES]
    return all(abs(result[q] - reference[q]) <= max(pct / 100 * abs(reference[q]), floor) for q, pct, floor in limits)


def reference_step(span):
    """Step cap of the probes' reference run over a window of span seconds: 1 ps over 60 ns."""
    return REFERENCE_STEP * span / SPAN


def probe_steps(engine, jobs, ladder, energy=False):
    """Smallest step count at each truncation tolerance that matches a reference run at one grid point.

    jobs holds the point's job at each tolerance of decks.TOLERANCES, in that order. The reference is
    run at the finer tolerance with a 1 ps step cap at the nominal window. The answer lists the count
    of each tolerance in the same order, None where no count on the ladder matches.
    """
    # a probe judges the supply's own window, so none of its runs is taken again over a doubled one
    jobs = [replace(job, doubled=None) for job in jobs]
    fine = jobs[decks.TOLERANCES.index(decks.TRTOL_FINE)]
    reference = measure_row(engine, replace(fine, max_step=reference_step(fine.span)))[0]
    found = []
    for job in jobs:
        found.append(next((steps for steps in ladder if matches_reference(
            measure_row(engine, replace(job, steps=steps, max_step=None))[0], reference, energy)), None))
    return found


def transient_points(engine, job):
    """Time points that one row's transients accepted: their cost, the same on every machine and load."""
    before = engine.points
    measure_row(engine, job)
    return engine.points - before


def step_points(slews, loads):
    """The fastest grid point, the largest slew into the smallest load, and the largest into the largest.

    The second has the longest window for the shortest output edge, so a step count that holds
    there holds for timing across the grid. The third has the slowest output edge, whose supply
    charge is the largest against its internal energy.
    """
    return [(min(slews), min(loads)), (max(slews), min(loads)), (max(slews), max(loads))]


def choose_steps(setup, runner, slews, loads):
    """Step count and truncation tolerance of each cell, and what the probes found.

    Every state is probed at the step points, at both extreme temperatures of the supply and at the
    corner's own age, at each tolerance of decks.TOLERANCES; energy is judged at the hot one. A
    tolerance's count is the largest that any of the cell's probes needs, and a tolerance without a
    count at every probe is not a candidate. When both are, each runs its count once at every probe
    point and the one whose transients accepted fewer time points in all is chosen, ngspice's own on a
    tie: a run's cost follows its time points, and their count does not vary with the machine.
    """
    jobs, owners = [], []
    hot = max(PROBE_TEMPERATURES)
    for name in setup.cells:
        for state in setup.states[name]:
            for slew, load in step_points(slews, loads):
                for temperature in PROBE_TEMPERATURES:
                    variants = [replace(setup.arc_job(name, state, slew, [load], steps=0, trtol=t),
                                        temperature=temperature) for t in decks.TOLERANCES]
                    key = f"probe/{name}/{state.key}/{slew}/{load}/{temperature:g}C"
                    jobs.append((key, name, probe_steps, variants, STEP_LADDER, temperature == hot))
                    owners.append((name, state, slew, load, temperature))
    found = {name: {} for name in setup.cells}
    results = runner.map(jobs, f"{setup.corner.name}: step probes")
    for (name, state, slew, load, temperature), counts in zip(owners, results):
        if all(count is None for count in counts):
            raise RuntimeError(
                f"corner {setup.corner.name}, cell {name}, arc {state.key}, point slew {slew} ns load {load} pF "
                f"at {temperature:g} C: no step count up to {STEP_LADDER[-1]} matches the reference run "
                f"({reference_step(setup.span) * 1e12:.3g} ps step cap) within {STEP_PCT}% or {STEP_NS * 1000} ps"
                + (f", energy {ENERGY_PCT}% or {ENERGY_PJ * 1e6} aJ" if temperature == hot else "")
                + f", at trtol {' or '.join(f'{t:g}' for t in decks.TOLERANCES)}"
            )
        found[name][(state.key, slew, load, temperature)] = dict(zip(decks.TOLERANCES, counts))
    candidates = {}
    for name, probes in found.items():
        candidates[name] = {t: max(counts[t] for counts in probes.values()) for t in decks.TOLERANCES
                            if all(counts[t] is not None for counts in probes.values())}
        if not candidates[name]:
            misses = [next(f"{key} at {slew} ns into {load} pF, {temperature:g} C"
                           for (key, slew, load, temperature), counts in probes.items() if counts[t] is None)
                      for t in decks.TOLERANCES]
            raise RuntimeError(f"corner {setup.corner.name}, cell {name}: no truncation tolerance has a step count "
                               f"at every probe point: " + "; ".join(
                                   f"trtol {t:g} has none for {miss}" for t, miss in zip(decks.TOLERANCES, misses)))
    timed, owners = [], []
    for name, counts in candidates.items():
        if len(counts) < 2:
            continue
        states = {state.key: state for state in setup.states[name]}
        for (key, slew, load, temperature) in found[name]:
            for t, steps in counts.items():
                job = replace(setup.arc_job(name, states[key], slew, [load], steps, trtol=t), temperature=temperature)
                timed.append((f"points/{name}/{key}/{slew}/{load}/{temperature:g}C/trtol{t:g}/{steps}", name,
                              transient_points, job))
                owners.append((name, t))
    points = {name: {t: 0 for t in counts} for name, counts in candidates.items() if len(counts) > 1}
    for (name, t), spent in zip(owners, runner.map(timed, f"{setup.corner.name}: both settings at the probe points")
                                if timed else []):
        points[name][t] += spent
    steps, tolerances, chosen = {}, {}, {}
    for name, counts in candidates.items():
        if name in points:
            trtol = min(counts, key=lambda t: (points[name][t], t != decks.TRTOL_DEFAULT))
        else:
            trtol = next(iter(counts))
        steps[name], tolerances[name] = counts[trtol], trtol
        chosen[name] = {
            "trtol": trtol,
            "counts": {f"trtol{t:g}": n for t, n in counts.items()},
            "points": {f"trtol{t:g}": v for t, v in points[name].items()} if name in points else None,
            "probes": {f"{key}/{slew}/{load}/{temperature:g}C": {f"trtol{t:g}": n for t, n in c.items()}
                       for (key, slew, load, temperature), c in found[name].items()},
        }
    log(f"{setup.corner.name}: steps per run " + ", ".join(f"{name} {steps[name]} at trtol {tolerances[name]:g}"
                                                          for name in steps) +
        f" (against 1 ps runs at {step_points(slews, loads)}, {' and '.join(f'{t:g} C' for t in PROBE_TEMPERATURES)})")
    return steps, tolerances, chosen


def extension_point(slews, transition, margin=EXTEND_MARGIN):
    """A slew to append when an output transition lies past the index, else None.

    The point is the transition times the margin, rounded up to two significant digits.
    """
    if transition <= max(slews):
        return None
    target = transition * margin
    scale = 10 ** (math.floor(math.log10(target)) - 1)
    return grid.round_index(math.ceil(round(target / scale, 9)) * scale)


def extend_slews(setup, runner, slews, loads):
    """Append slews until every state's output transition at the largest load lies inside the index.

    The provisional step count only places the index end, and the margin covers its error; the
    written tables are checked against the final index by the Liberty writer.
    """
    slews = list(slews)
    for _ in range(MAX_ROUNDS):
        slew, load = max(slews), max(loads)
        jobs = [
            (f"extend/{name}/{state.key}/{slew}/{load}", name, measure_row,
             setup.arc_job(name, state, slew, [load], PROVISIONAL_STEPS))
            for name in setup.cells for state in setup.states[name]
        ]
        results = runner.map(jobs, f"{setup.corner.name}: slews at {slew} ns, {load} pF")
        transition = 0.0
        for rows in results:
            transition = max(transition, rows[0]["rise_transition"], rows[0]["fall_transition"])
        point = extension_point(slews, transition)
        if point is None:
            return slews
        log(f"{setup.corner.name}: output transition {transition:.4g} ns past the slew index, adds {point} ns")
        slews.append(point)
    raise RuntimeError(f"corner {setup.corner.name}: slew index still short after {MAX_ROUNDS} extensions")


def measure_points(setup, runner, steps, wanted, points, label):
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
        loads = sorted(loads)
        job = setup.arc_job(name, states[(name, key)], slew, loads, steps[name])
        jobs.append((f"row/{name}/{key}/{slew}/{loads}", name, measure_row, job))
        owners.append((name, key, slew, loads))
    for (name, key, slew, loads), results in zip(owners, runner.map(jobs, label)):
        for load, result in zip(loads, results):
            points[(name, key, slew, load)] = result


def table(points, name, key, slews, loads, quantity):
    return np.array([[points[(name, key, s, l)][quantity] for l in loads] for s in slews])


def reached(slews, reach=None):
    """How many slew intervals, from the first, start below reach: those that refinement checks."""
    if reach is None:
        return len(slews) - 1
    return sum(1 for slew in slews[:-1] if slew < reach)


def checked_intervals(slews, reach=None, low=None):
    """Numbers of the slew intervals that start below reach and, with low, at or past it."""
    return [i for i in range(reached(slews, reach)) if low is None or slews[i] >= low]


def transition_at(setup, points, name, slew, loads):
    return max(points[(name, state.key, slew, load)][quantity]
               for state in setup.states[name] for load in loads for quantity in SLEW_TABLES)


def corner_reach(setup, points, grids):
    """The largest slew that a chain of the corner's own cells carries, with the index extension's margin (ns).

    A cell driven at slew s gives some output transition, which is the next cell's input slew. Starting
    from each cell's smallest slew, the reach grows to the margin times the largest transition of any
    cell at any of its grid slews inside it, until no grid slew is added: the slew that the cells
    sustain into their largest loads. grids holds each cell's (slews, loads) that have run.
    """
    reach = EXTEND_MARGIN * max(transition_at(setup, points, name, slews[0], loads)
                                for name, (slews, loads) in grids.items())
    for _ in range(sum(len(slews) for slews, _ in grids.values())):
        grown = max(reach, EXTEND_MARGIN * max(transition_at(setup, points, name, slew, loads)
                                               for name, (slews, loads) in grids.items()
                                               for slew in slews if slew <= reach))
        if grown == reach:
            break
        reach = grown
    return reach


def largest_transition(setup, points, grids):
    """The largest output transition of any cell on its grid, with its cell (ns)."""
    return max((transition_at(setup, points, name, slew, loads), name)
               for name, (slews, loads) in grids.items() for slew in slews)


def index_end(slews, target):
    """How many slews of an index a corner keeps: up to the first at or past target; None when none is."""
    return next((i + 1 for i, slew in enumerate(slews) if slew >= target), None)


def cover(setup, runner, steps, grids, points, label, extend=False):
    """Run each cell's slews in ascending order until its index covers the corner's reach and every output
    transition of any cell.

    Each cell's index ends at the first value of its grid at or past the larger of the reach and the
    largest output transition at the slews kept, so every cell's table holds what any cell drives. A
    grid that ends short of that is extended, as extend_slews extends it, when extend is set; a supply's
    sized index is shared by every corner of the supply, and there it is an error, because the supply
    must be sized again. Returns each cell's kept grid, the reach, the largest transition with its cell,
    and the grids with any extension.
    """
    grids = {name: (list(slews), list(loads)) for name, (slews, loads) in grids.items()}
    counts = {name: 1 for name in grids}
    for _ in range(sum(len(slews) for slews, _ in grids.values()) + MAX_ROUNDS):
        kept = {name: (slews[:counts[name]], loads) for name, (slews, loads) in grids.items()}
        measure_points(setup, runner, steps, table_points(setup, kept), points,
                       f"{label}, slews to {max(max(s) for s, _ in kept.values()):g} ns")
        reach = corner_reach(setup, points, kept)
        largest, owner = largest_transition(setup, points, kept)
        if setup.others > max(reach, largest):
            largest, owner = setup.others, "the library's other cells"
        target = max(reach, largest)
        ends = {name: index_end(slews, target) for name, (slews, _) in grids.items()}
        short = [name for name, end in ends.items() if end is None]
        if short:
            what, value = ("output transition", largest) if largest >= reach else ("reach", reach)
            if not extend:
                raise RuntimeError(
                    f"corner {setup.corner.name}: {what} {value:.4g} ns lies past the slew index end "
                    f"{max(grids[short[0]][0])} ns of its supply's sizing ({short[0]}); size the supply again")
            point = extension_point([0.0], max(reach / EXTEND_MARGIN, largest))
            log(f"{setup.corner.name}: {what} {value:.4g} ns ({owner}) past the slew index of "
                f"{', '.join(short)}, adds {point} ns")
            for name in short:
                grids[name] = (grid.merge(grids[name][0], [point]), grids[name][1])
            continue
        grown = {name: max(counts[name], ends[name]) for name in grids}
        if grown == counts:
            return kept, reach, (largest, owner), grids
        counts = grown
    raise RuntimeError(f"corner {setup.corner.name}: slew index still moving after {MAX_ROUNDS} extensions")


def check_points(slews, loads, reach=None, low=None):
    """Where one cell's midpoint checks lie: the midpoint of each slew interval checked, by its number, the
    load midpoints, and the slews of the rows that the load midpoints are checked on."""
    intervals = checked_intervals(slews, reach, low)
    mid_slews = {i: grid.round_index(0.5 * (slews[i] + slews[i + 1])) for i in intervals}
    mid_loads = [grid.round_index(m) for m in grid.midpoints(loads)]
    row_slews = sorted({slews[k] for i in intervals for k in (i, i + 1)})
    return mid_slews, mid_loads, row_slews


def midpoint_checks(setup, points, grids, centres=False, reach=None, low=None):
    """Every midpoint check on both axes, for every cell, state and timing table, on the slew intervals
    that start below reach (all without one) and, with low, at or past low.

    With centres, the centre of every cell of the table is checked too. A centre that misses counts
    against the axis whose midpoints on the cell's edges miss more (relative to the bound), because a
    point added on that axis turns the centre into a midpoint check on it; with no such axis, against both.
    Returns each cell's (slew checks, load checks) and the rows of every check.
    """
    checks, rows = {}, []
    for name in setup.cells:
        slews, loads = grids[name]
        slew_checks, load_checks = [], []
        checks[name] = (slew_checks, load_checks)
        mid_slews, mid_loads, row_slews = check_points(slews, loads, reach, low)
        for state in setup.states[name]:
            for quantity in TIMING:
                values = table(points, name, state.key, slews, loads, quantity)

                def check(slew, load):
                    simulated = points[(name, state.key, slew, load)][quantity]
                    interpolated = grid.bilinear(slews, loads, values, slew, load)
                    rows.append((name, state.key, quantity, slew, load, simulated, interpolated))
                    return simulated, interpolated

                edges = {}
                for i, slew in mid_slews.items():
                    for load in loads:
                        edges[(slew, load)] = check(slew, load)
                        slew_checks.append((i, *edges[(slew, load)]))
                for j, load in enumerate(mid_loads):
                    for slew in row_slews:
                        edges[(slew, load)] = check(slew, load)
                        load_checks.append((j, *edges[(slew, load)]))
                if not centres:
                    continue
                for i, slew in mid_slews.items():
                    for j, load in enumerate(mid_loads):
                        centre = check(slew, load)
                        along_slew = sum(grid.bound_share(*edges[(slew, l)]) for l in loads[j:j + 2])
                        along_load = sum(grid.bound_share(*edges[(s, load)]) for s in slews[i:i + 2])
                        if along_slew >= along_load:
                            slew_checks.append((i, *centre))
                        if along_load >= along_slew:
                            load_checks.append((j, *centre))
    return checks, rows


def table_points(setup, grids):
    return [(name, state.key, slew, load) for name, (slews, loads) in grids.items() for state in setup.states[name]
            for slew in slews for load in loads]


def wanted_points(setup, grids, centres=False, reach=None, low=None):
    wanted = table_points(setup, grids)
    for name, (slews, loads) in grids.items():
        mid_slews, mid_loads, row_slews = check_points(slews, loads, reach, low)
        for state in setup.states[name]:
            wanted += [(name, state.key, slew, load) for slew in row_slews for load in mid_loads]
            wanted += [(name, state.key, slew, load) for slew in mid_slews.values() for load in loads]
            if centres:
                wanted += [(name, state.key, slew, load) for slew in mid_slews.values() for load in mid_loads]
    return wanted


def checks_centres(corner):
    """Cell centres are checked where the release refines its grids, at the grid's extreme temperatures."""
    return corner.temperature in PROBE_TEMPERATURES


def added_points(grids, checks):
    """The slews and loads that the midpoint checks add to each cell's grid."""
    return {name: (grid.refine_axis(grids[name][0], slew_checks), grid.refine_axis(grids[name][1], load_checks))
            for name, (slew_checks, load_checks) in checks.items()}


def refine(setup, runner, steps, grids, extend=True, points=None):
    """Add midpoints to each cell's grid until every check on the slew intervals that the corner reaches passes.

    grids holds each cell's (slews, loads) to start from. A supply's slew index is sized at its slowest
    corner, and a faster corner keeps each cell's slews only up to its own reach (cover); there, with slow
    ramps into small loads, delays cross zero, where no relative bound can be met. Refinement therefore
    checks the slew intervals that start below the corner's reach, and each cell's grid grows for its own
    arcs only. Returns the kept grids, the points, the checks' rows, the rounds and the reach.
    """
    grids = {name: ([grid.round_index(s) for s in slews], [grid.round_index(l) for l in loads])
             for name, (slews, loads) in grids.items()}
    centres = checks_centres(setup.corner)
    points = {} if points is None else points
    for round_number in range(1, MAX_ROUNDS + 1):
        label = f"{setup.corner.name}: round {round_number}"
        kept, reach, _, grids = cover(setup, runner, steps, grids, points, label, extend)
        measure_points(setup, runner, steps, wanted_points(setup, kept, centres, reach), points,
                       f"{label}, midpoints below {reach:.4g} ns")
        checks, rows = midpoint_checks(setup, points, kept, centres, reach)
        added = added_points(kept, checks)
        log(f"{setup.corner.name}: round {round_number}, checked below {reach:.4g} ns, grids " + ", ".join(
            f"{name} {len(kept[name][0])}x{len(kept[name][1])} +{len(s)}/{len(l)}" for name, (s, l) in added.items()))
        if not any(s or l for s, l in added.values()):
            break
        for name, (slews, loads) in added.items():
            grids[name] = (grid.merge(grids[name][0], slews), grid.merge(grids[name][1], loads))
    else:
        label = f"{setup.corner.name}: last check"
        kept, reach, _, grids = cover(setup, runner, steps, grids, points, label, extend)
        measure_points(setup, runner, steps, wanted_points(setup, kept, centres, reach), points, label)
        rows = midpoint_checks(setup, points, kept, centres, reach)[1]
    return kept, points, rows, round_number, reach


def past_reach(setup, runner, steps, kept, points, reach, low):
    """The midpoint checks of a reused corner on the slew intervals it keeps past low, the reach refined on
    its side of the temperature range: each cell's checks that miss, and the rows of all."""
    measure_points(setup, runner, steps, wanted_points(setup, kept, False, reach, low), points,
                   f"{setup.corner.name}: midpoints from {low:.4g} to {reach:.4g} ns")
    checks, rows = midpoint_checks(setup, points, kept, False, reach, low)
    misses = {name: added for name, added in added_points(kept, checks).items() if added[0] or added[1]}
    return misses, rows


def read_cache(cache, cells, digest):
    """Records of the cells that match the digest; a record cut off by a kill counts as absent, and its cell
    runs again from the journal."""
    cached = {}
    for name in cells:
        path = cache / f"{name}.json"
        if path.exists():
            try:
                data = json.loads(path.read_text())
            except json.JSONDecodeError:
                log(f"{path}: unreadable record, taken as absent")
                continue
            if isinstance(data, dict) and data.get("input_hash") == digest:
                cached[name] = data
    return cached


def doubled_runs(points, name, cell_grid):
    """The table points of a cell that ran again over a doubled window, with the first run's error."""
    slews, loads = cell_grid
    return [{"state": key, "slew": slew, "load": load, "error": result["doubled_window"]}
            for (owner, key, slew, load), result in sorted(points.items(), key=lambda item: str(item[0]))
            if owner == name and slew in slews and load in loads and "doubled_window" in result]


def supply_grids(supply, cells):
    """Each cell's grid to refine from: its own in a supply plan, else the sizing's index for every cell."""
    if "grids" in supply:
        return {name: (supply["grids"][name]["slews"], supply["grids"][name]["loads"]) for name in cells}
    return {name: (supply["slews"], supply["loads"]) for name in cells}


def run_past_reach(setup, runner, steps, kept, points, reach, low):
    """The past-reach checks of a reused corner, as its record keeps them."""
    misses, rows = past_reach(setup, runner, steps, kept, points, reach, low)
    record = {"checked_from_ns": low, "reach_ns": round(reach, 6), "checks": len(rows),
              "misses": {name: {"slews": s, "loads": l} for name, (s, l) in misses.items()}, "refined": False}
    if misses:
        log(f"{setup.corner.name}: past-reach checks from {low:.4g} ns miss for {', '.join(misses)}: the corner is "
            f"refined on its own")
    else:
        log(f"{setup.corner.name}: {len(rows)} past-reach checks from {low:.4g} to {reach:.4g} ns pass")
    return record


def window_of(plan):
    """The arc window of a plan or a supply's sizing in seconds; plans without one keep the nominal 60 ns."""
    if plan is None or plan.get("span_ns") is None:
        return SPAN
    return plan["span_ns"] * NS


def characterise(corner, cells, jobs=None, root="build", shifts=None, pool=None, plan=None, supply=None, others=0.0):
    """Measure every arc, capacitance and leakage of the cells at one corner, with caching.

    Without a plan the grid is refined: from the supply's slew index, step counts and window when
    supply (a sizing of ivshift/release.py) is given, else after extending the slew index and
    probing the step counts at this corner. With a plan, its grids, step counts and window are used
    and only the table points up to the corner's reach are simulated, with the past-reach checks of a
    reused corner of a supply. others is the slew, in ns, that every index must reach for the library's
    cells that this run does not simulate (their largest output transition and reach).
    """
    if plan is not None and supply is not None:
        raise ValueError("a corner runs either on a plan or refines from its supply's sizing, not both")
    setup = Setup(corner, cells, root, shifts, window_of(plan or supply))
    for given in (plan, supply):
        missing = [name for name in cells if given is not None and name not in given["steps"]]
        if missing:
            raise KitError(f"the plan of {setup.corner.name} has no step count for {', '.join(missing)}")
    setup.others = others
    # what the other cells ask enters the run's hash, not a cell's own: a kept record is judged on its inputs
    digest = setup.input_hash(run_key(plan, supply) if not others else {"run": run_key(plan, supply), "others": others})
    cache = cache_folder(root, setup.corner, plan)
    cached = read_cache(cache, cells, digest)
    if len(cached) == len(cells):
        log(f"{setup.corner.name}: cached in {cache}")
        return cached

    commit = git_commit()
    own_pool = pool is None
    # a folder of its own per corner, so that corners run side by side never share a deck file
    pool = pool or Pool(jobs, root=Path(root) / "run" / setup.corner.name)
    pool_size = pool.jobs
    journal = Journal(cache, digest)
    try:
        runner = Runner(pool, journal)
        start, main_start = time.time(), time.process_time()
        past = None
        if plan is None and supply is not None:
            steps, step_choice = {name: supply["steps"][name] for name in cells}, None
            setup.use_tolerances(supply.get("trtol", {}))
            kept, points, rows, rounds, reach = refine(setup, runner, steps, supply_grids(supply, cells), extend=False)
        elif plan is None:
            slews = extend_slews(setup, runner, setup.header.slew_index, setup.header.load_index)
            steps, tolerances, step_choice = choose_steps(setup, runner, slews, setup.header.load_index)
            setup.use_tolerances(tolerances)
            kept, points, rows, rounds, reach = refine(
                setup, runner, steps, {name: (slews, setup.header.load_index) for name in cells})
        else:
            grids = {name: (plan["grids"][name]["slews"], plan["grids"][name]["loads"]) for name in cells}
            steps = {name: plan["steps"][name] for name in cells}
            setup.use_tolerances(plan.get("trtol", {}))
            step_choice, points, rows, rounds = None, {}, None, 0
            # a reused corner's plan names its supply, whose sized index it must not pass (V7); a corner's
            # own plan extends its index as its refinement did
            kept, reach, _, grids = cover(setup, runner, steps, grids, points,
                                          f"{setup.corner.name}: table points of the planned grids",
                                          extend=plan.get("supply") is None)
            if plan.get("checked_below") is not None:
                past = run_past_reach(setup, runner, steps, kept, points, reach, plan["checked_below"])
                if past["misses"]:
                    kept, points, rows, rounds, reach = refine(setup, runner, steps, grids, extend=False,
                                                               points=points)
                    past["refined"] = True
        capacitance = measure_pin_capacitance(setup, runner, steps, points, kept)
        leakage = measure_cell_leakage(setup, runner)
        elapsed, main_seconds = time.time() - start, time.process_time() - main_start
    except BaseException:
        if own_pool:
            pool.terminate()
        raise
    if own_pool:
        pool.close()

    cache.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, cell in setup.cells.items():
        data = {
            "input_hash": digest,
            "cell_hash": setup.input_hash(run_key(plan, supply), [name]),
            "corner": setup.corner.name,
            "cell": name,
            "vdd": setup.corner.vdd,
            "temperature": setup.corner.temperature,
            "mode": "refined" if plan is None else "refined on its own" if past and past["refined"] else "planned",
            "span_ns": round(setup.span / NS, 6),
            "steps": steps[name],
            "trtol": setup.trtol[name],
            "step_choice": step_choice[name] if step_choice else None,
            "slews": kept[name][0],
            "loads": kept[name][1],
            "rounds": rounds,
            "reach_ns": round(reach, 6),
            "past_reach": past,
            "doubled_window": doubled_runs(points, name, kept[name]),
            "area": cell.area,
            "inputs": cell.inputs,
            "outputs": cell.outputs,
            "netlist": str(setup.netlists[name]),
            "shifts": read_shifts(setup.netlists[name]),
            "states": {},
            "capacitance": capacitance[name],
            "leakage": leakage[name],
            "runs": runner.runs.get(name, 0),
            "core_seconds": round(runner.seconds.get(name, 0.0), 2),
            "wall_seconds_corner": round(elapsed, 1),
            "workers": pool_size,
            "cores": os.cpu_count(),
            "commit": commit,
            "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
            "worst_midpoint": worst_for(rows, name) if rows else None,
            "centres_checked": checks_centres(setup.corner) if plan is None else None,
            "corner_time": time_split(runner, elapsed, main_seconds, pool_size),
        }
        for state in setup.states[name]:
            data["states"][state.key] = {
                "pin": state.pin,
                "output": state.output,
                "side": dict(state.side),
                "sense": state.sense,
                "tables": {
                    q: table(points, name, state.key, *kept[name], q).tolist()
                    for q in TIMING + POWER_TABLES
                },
            }
        for run in data["doubled_window"]:
            log(f"{setup.corner.name} {name} {run['state']} at {run['slew']} ns, {run['load']} pF: ran again over a "
                f"doubled window ({run['error']})")
        write_atomic(cache / f"{name}.json", json.dumps(data, indent=1))
        results[name] = data
    journal.remove()
    log(f"{setup.corner.name}: {sum(runner.runs.values())} runs, {elapsed:.0f} s, reach {reach:.4g} ns, grids " +
        ", ".join(f"{name} {len(s)}x{len(l)}" for name, (s, l) in kept.items()))
    return results


def cache_folder(root, corner, plan=None):
    return Path(root) / "char" / corner.name / ("refined" if plan is None else "planned")


def cached_cells(corner, root="build", plan=None):
    """Cells with a record of the corner in the cache of its kind of run."""
    folder = cache_folder(root, corner, plan)
    return [name for name in CELLS if (folder / f"{name}.json").is_file()]


def run_key(plan, supply):
    """What a run's hash takes from its plan, or from the supply sizing that a refined run starts from."""
    return plan if supply is None else {"supply": supply}


def kept_records(corner, written, root="build", shifts=None, plan=None, supply=None):
    """Records of the corner's other cells that a library can hold beside the cells just written.

    A record is kept when its cell's own inputs are unchanged; every cell has its own grid, and the
    Liberty writer checks that each index holds every output transition. Returns the kept records by
    cell and the (cell, reason) of every record left out.
    """
    cache = cache_folder(root, corner, plan)
    kept, left_out = {}, []
    for name in CELLS:
        path = cache / f"{name}.json"
        if name in written or not path.is_file():
            continue
        try:
            data = json.loads(path.read_text())
            own = data["cell_hash"]
        except (json.JSONDecodeError, KeyError, TypeError):
            left_out.append((name, "its record is unreadable or older than per-cell hashes"))
            continue
        setup = Setup(corner, [name], root, shifts, window_of(plan or supply))
        if own != setup.input_hash(run_key(plan, supply), [name]):
            left_out.append((name, "its inputs changed since it was characterised"))
        else:
            kept[name] = data
    return kept, left_out


def time_split(runner, wall, main_seconds, workers):
    """Where the corner's time went: each kind of job's CPU seconds, inside ngspice by command and
    in Python, the main process, and the workers' seconds not spent in a job."""
    kinds = {}
    for kind, entry in sorted(runner.kinds.items()):
        inside = sum(entry["ngspice"].values())
        kinds[kind] = {"jobs": entry["jobs"], "seconds": round(entry["seconds"], 2),
                       "ngspice": {verb: round(value, 2) for verb, value in sorted(entry["ngspice"].items())},
                       "python": round(entry["seconds"] - inside, 2)}
    busy = sum(entry["seconds"] for entry in runner.kinds.values())
    return {"wall_seconds": round(wall, 1), "workers": workers, "jobs": kinds,
            "main_process_seconds": round(main_seconds, 2),
            "workers_outside_jobs": round(wall * workers - busy, 1)}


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


def measure_cell_leakage(setup, runner):
    jobs = []
    for name, cell in setup.cells.items():
        jobs.append((f"leakage/{name}", name, measure_leakage, LeakageJob(
            corner=setup.corner.name, cell=name, deck=setup.decks[name]["leakage"],
            vdd=setup.corner.vdd, temperature=setup.corner.temperature, states=list(cell.states()),
        )))
    leakage = {}
    for (name, cell), powers in zip(setup.cells.items(), runner.map(jobs, f"{setup.corner.name}: leakage")):
        leakage[name] = [{"state": state, "power": power} for state, power in zip(cell.states(), powers)]
    return leakage


def default_tables(data, pin, output):
    """Slowest of all sensitising states of pin, entry by entry."""
    states = [s for s in data["states"].values() if s["pin"] == pin and s["output"] == output]
    return {
        q: slowest([s["tables"][q] for s in states]).tolist()
        for q in TIMING + POWER_TABLES
    }
