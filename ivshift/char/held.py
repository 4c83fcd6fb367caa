"""The reference point held at the step probes' reference count"""

import copy
import hashlib
import json
from contextlib import nullcontext
from pathlib import Path

from ivshift.char.corner import SOURCE_DIGEST, Setup
from ivshift.char.measure import NS, measure_row
from ivshift.corners import Corner
from ivshift.decks import TRTOL_FINE
from ivshift.runs import Journal, Pool, Runner, git_commit, log, write_atomic

# input slew in ns and load in pF: the shipped grid's third points, where the inversion reads each delay
POINT = (0.174, 0.039)
# Where a cell's delay at the point moves by less than SPREAD_PCT between the extreme temperatures, a step
# error that differs over the range moves a turning point by degrees (design review T6), so its point runs
# at STEPS over the window at trtol 1, the step probes' 1 ps reference over 60 ns.
SPREAD_PCT = 2.0
STEPS = 60_000
EDGES = ("cell_rise", "cell_fall")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


class HeldError(ValueError):
    pass


def point_index(record, point=POINT):
    """Row and column of the point in a record's grid; a grid without it is an error naming the cell."""
    found = [[i for i, value in enumerate(record[axis]) if abs(value - wanted) <= 1e-9 * wanted]
             for axis, wanted in (("slews", point[0]), ("loads", point[1]))]
    if not all(found):
        raise HeldError(f"{record.get('corner')}: the grid of {record.get('cell')} does not hold "
                        f"{point[0]} ns, {point[1]} pF")
    return found[0][0], found[1][0]


def default_delays(record, point=POINT):
    """Delay at the point of each default arc's edges, (pin, output, edge) to ns: the slowest side state."""
    if not isinstance(record, dict) or not all(key in record for key in ("slews", "loads", "states")):
        raise HeldError(f"not a record with a grid and states: {str(record)[:60]}")
    row, column = point_index(record, point)
    try:
        delays = {}
        for state in record["states"].values():
            for edge in EDGES:
                key = (state["pin"], state["output"], edge)
                delays[key] = max(delays.get(key, float("-inf")), float(state["tables"][edge][row][column]))
    except (KeyError, TypeError, IndexError, AttributeError, ValueError) as error:
        raise HeldError(f"{record.get('corner')}: the record of {record.get('cell')} has no readable delay "
                        f"tables ({error!r})") from None
    if not delays:
        raise HeldError(f"{record.get('corner')}: the record of {record.get('cell')} holds no state")
    return delays


def flat_cells(cold, hot, point=POINT, spread=SPREAD_PCT):
    """Cells of both corners' records with a default arc edge whose delay at the point differs by less than
    spread percent between the two, in the records' order."""
    flat = []
    for name in cold:
        if name not in hot:
            continue
        first, second = default_delays(cold[name], point), default_delays(hot[name], point)
        if set(first) != set(second):
            raise HeldError(f"{name}: the two corners' records hold different arcs")
        if any(abs(second[key] - first[key]) < spread / 100 * min(first[key], second[key]) for key in first):
            flat.append(name)
    return flat


def held_point(engine, job):
    return measure_row(engine, job)[0]


def hold(corner, records, cells, root, pool=None, jobs=None, point=POINT):
    """The records with every state of each of the cells run again at the point at STEPS over the window at
    trtol 1, and a line for the library's header. The records on disk stay as they are; the runs are kept in
    a journal under ROOT/char/CORNER/held, with their cost in held.json beside it."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    if corner.age != "fresh":
        raise HeldError(f"{corner.name}: only a fresh corner holds its reference point")
    missing = [name for name in cells if name not in records]
    if missing:
        raise HeldError(f"{corner.name}: no records of {', '.join(missing)} to hold")
    spans = {records[name]["span_ns"] for name in cells}
    if len(spans) != 1:
        raise HeldError(f"{corner.name}: the held cells ran over different windows ({sorted(spans)} ns)")
    span = spans.pop()
    setup = Setup(corner, cells, root, None, span * NS)
    setup.use_tolerances({name: TRTOL_FINE for name in cells})
    digest = hashlib.sha256(json.dumps([corner.name, span, STEPS, TRTOL_FINE, list(point)]).encode())
    digest.update(SOURCE_DIGEST.encode())
    for name in cells:
        digest.update(setup.arc_deck(name, TRTOL_FINE).encode())
    folder = Path(root) / "char" / corner.name / "held"

    jobs_list, owners = [], []
    for name in cells:
        for state in setup.states[name]:
            jobs_list.append((f"held/{name}/{state.key}", name, held_point,
                              setup.arc_job(name, state, point[0], [point[1]], STEPS)))
            owners.append((name, state.key))
    with nullcontext(pool) if pool else Pool(jobs, root=Path(root) / "run" / f"{corner.name}-held") as used:
        runner = Runner(used, Journal(folder, digest.hexdigest()))
        results = runner.map(jobs_list, f"{corner.name}: reference point of {', '.join(cells)} at {STEPS} steps")

    # put each state's run in place of its table entries at the point
    held = copy.deepcopy(records)
    for (name, key), result in zip(owners, results):
        row, column = point_index(held[name], point)
        if key not in held[name]["states"]:
            raise HeldError(f"{corner.name}: the record of {name} has no state {key}")
        for table in TABLES:
            held[name]["states"][key]["tables"][table][row][column] = result[table]
    summary = {"corner": corner.name, "cells": list(cells), "point": list(point), "steps": STEPS,
               "trtol": TRTOL_FINE, "span_ns": span, "runs": sum(runner.runs.values()),
               "core_seconds": round(sum(runner.seconds.values()), 2), "commit": git_commit()}
    write_atomic(folder / "held.json", json.dumps(summary, indent=1) + "\n")
    log(f"{corner.name}: reference point of {', '.join(cells)} held at {STEPS} steps, trtol {TRTOL_FINE}: "
        f"{summary['runs']} runs, {summary['core_seconds']:.0f} core-seconds")
    note = (f"The point {point[0]} ns, {point[1]} pF of {', '.join(cells)} ran at {STEPS} steps over the window at "
            f"trtol {TRTOL_FINE}, because a delay there moves by less than {SPREAD_PCT:g}% between the supply's "
            f"extreme temperatures.")
    return held, note
