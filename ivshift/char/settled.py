"""Internal energy at the corners and centre of each power table, from settled runs

A settled run is the arc deck and window of the planned run with a 1 ps step, and a check that
every output has reached its rail. Its energy is the reference that the planned run's
internal_power tables are compared with.
"""

import json
import math
import time
from pathlib import Path

from ivshift.char.corner import Setup
from ivshift.char.measure import NS, SPAN, arc_window, point_result, run_arc_point
from ivshift.runs import Journal, Pool, Runner, git_commit, log
from ivshift.spice import SpiceError

STEP = 1e-12
RAIL = 1e-3
EDGES = ("rise", "fall")


def power_points(slews, loads):
    """The four corners of a table and its centre, the point at index n // 2 on each axis."""
    if not slews or not loads:
        raise ValueError("a table needs at least one slew and one load")
    points = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
              (slews[len(slews) // 2], loads[len(loads) // 2])]
    return list(dict.fromkeys(points))


def check_rails(values, vdd):
    """Every output ends within 0.1% of the supply of its rail, so the load took its whole charge."""
    for edge, edge_values in values.items():
        target = vdd if edge == "rise" else 0.0
        if abs(edge_values["level1"] - target) > RAIL * vdd:
            raise SpiceError(f"the {edge} edge ends at {edge_values['level1']:.6g} V, not within "
                             f"{RAIL * 100:.2g}% of the supply of {target:g} V")


def settled_point(engine, job, load):
    """Rise and fall internal energy in pJ of one point, from one settled run per edge."""
    engine.load(f"{job.corner}_{job.cell}_arc", job.deck)
    window = arc_window(job.slew * NS / job.slew_fraction)
    steps = int(math.ceil(round(window.tend / STEP, 6)))
    values, _ = run_arc_point(engine, job, load, window, steps)
    check_rails(values, job.vdd)
    result = point_result(job, values, load, window)
    return {f"{edge}_power": result[f"{edge}_power"] for edge in EDGES}


def settle(corner, cells, plan, jobs=None, root="build"):
    """Settled energies of every state of the cells at the corners and centre of the plan's grid."""
    setup = Setup(corner, cells, root)
    missing = [name for name in cells if name not in plan["steps"]]
    if missing:
        raise ValueError(f"the plan of {setup.corner.name} has no step count for {', '.join(missing)}")
    # each cell's own grid: the corners and centre of its power tables
    points = {name: power_points(plan["grids"][name]["slews"], plan["grids"][name]["loads"]) for name in cells}
    folder = Path(root) / "char" / setup.corner.name / "settled"
    # the plan's step counts do not enter: a settled run has its own step
    digest = setup.input_hash({"grids": {name: plan["grids"][name] for name in cells}, "span": SPAN, "step": STEP})
    commit = git_commit()
    pool = Pool(jobs, root=Path(root) / "run")
    work, owners = [], []
    for name in cells:
        for state in setup.states[name]:
            for slew, load in points[name]:
                job = setup.arc_job(name, state, slew, [load], plan["steps"][name])
                work.append((f"settled/{name}/{state.key}/{slew}/{load}", name, settled_point, job, load))
                owners.append((name, state.key, slew, load))
    journal = Journal(folder, digest)
    start = time.time()
    try:
        runner = Runner(pool, journal)
        results = runner.map(work, f"{setup.corner.name}: settled runs at the corners and centre of each power table")
    except BaseException:
        pool.terminate()
        raise
    pool.close()
    record = {
        "corner": setup.corner.name,
        "input_hash": digest,
        "span_ns": SPAN / NS,
        "step_ps": STEP / 1e-12,
        "commit": commit,
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "workers": pool.jobs,
        "wall_seconds": round(time.time() - start, 1),
        "core_seconds": round(sum(runner.seconds.values()), 1),
        "points": [
            {"cell": name, "key": key, "slew": slew, "load": load, **result}
            for (name, key, slew, load), result in zip(owners, results)
        ],
    }
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settled.json"
    path.write_text(json.dumps(record, indent=1))
    journal.remove()
    log(f"{setup.corner.name}: {len(results)} settled points in {record['wall_seconds']:.0f} s, wrote {path}")
    return record
