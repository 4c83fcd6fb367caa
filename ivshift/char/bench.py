"""Cost per table point: the engine against one batch ngspice process per point, side by side

The engine (ivshift/spice.py) loads one circuit per cell and supply and sets each point by alter.
The batch side writes each edge of each point as a deck of its own, with every value written in,
and runs it with `ngspice -b`, as a characteriser without a resident simulator would. Both run
the same points, edges, step count and window, one after the other on one core each, and their
figures are compared so that both did the same work.
"""

import os
import re
import subprocess
import time
from pathlib import Path

from ivshift.char.corner import Setup
from ivshift.char.measure import NS, arc_values, arc_window, measure_row, output_edge
from ivshift.char.plan import read_plan
from ivshift.kit import KIT
from ivshift.runs import Pool, counted, git_commit, log
from ivshift.spice import SpiceError

# the figures of both sides must agree this closely, or the comparison is of different work
AGREE_PCT = 0.5
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def written_deck(setup, job, load, start_high, transient=True):
    """The arc deck of one edge with every value written in: the corner netlist's offsets, the point's
    instance values and the temperature, and, with transient, its .tran at the job's step count."""
    window = arc_window(job.slew * NS / job.slew_fraction, job.span)
    values = arc_values(job, load, window, start_high)
    lines = []
    for line in job.deck.splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name == ".include":
            line = f".include {Path(setup.netlists[job.cell]).resolve()}"
        elif name == "cload":
            line = f"CLOAD load 0 {values['@cload[capacitance]']:.12g}"
        elif name == "vsw":
            line = "VSW sw 0 pwl(" + " ".join(f"{v:.12g}" for v in values["@vsw[pwl]"]) + ")"
        elif name.startswith("ein_"):
            fields[-1] = f"{values[f'@{name}[gain]']:.12g}"
            line = " ".join(fields)
        elif name.startswith("vin_"):
            fields[-1] = f"{values[f'@{name}[dc]']:.12g}"
            line = " ".join(fields)
        elif name == ".end" and transient:
            step = window.tend / job.steps
            lines.append(f".tran {step:.6g} {window.tend + step:.6g} 0 {step:.6g}")
        lines.append(line)
    lines.insert(1, f".options temp={job.temperature:.6g}")
    return "\n".join(lines) + "\n"


def batch_edge(deck, folder, kit):
    """Run one deck in its own ngspice process; its measures and the process's CPU seconds."""
    path = folder / "edge.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    before = os.times()
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True, text=True)
    after = os.times()
    if run.returncode != 0:
        raise SpiceError(f"batch ngspice failed on {path}: {run.stderr.strip().splitlines()[-1:]}")
    figures = {}
    for line in run.stdout.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return figures, seconds


def benchmark(corner, cell, slews, plan_folder="lib", root="build/bench"):
    """Core-seconds per table point of both sides at the given slews and every load of the plan."""
    plan = read_plan(plan_folder, corner)
    setup = Setup(corner, [cell], root)
    setup.use_tolerances(plan.get("trtol", {}))
    steps = plan["steps"][cell]
    state = setup.states[cell][0]
    if cell not in plan["grids"]:
        raise ValueError(f"the plan of {corner} has no grid for {cell}")
    loads = plan["grids"][cell]["loads"]
    missing = [s for s in slews if s not in plan["grids"][cell]["slews"]]
    if missing:
        raise ValueError(f"slews {missing} are not on the plan's grid of {cell} at {corner}")
    jobs = [setup.arc_job(cell, state, slew, loads, steps) for slew in slews]

    log(f"bench: engine, {len(jobs)} rows of {len(loads)} points, {steps} steps, one worker")
    start = time.time()
    with Pool(1, root=Path(root) / "run" / "engine") as pool:
        outcomes = pool.map(counted, [(measure_row, job) for job in jobs])
    engine_wall = time.time() - start
    engine_seconds = sum(o[2] for o in outcomes)
    engine_rows = [o[0] for o in outcomes]

    folder = (Path(root) / "run" / "batch").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit and, as the engine sets it, one ngspice thread
    (folder / ".spiceinit").write_text(Path(setup.kit.spiceinit).read_text() + "\nset num_threads=1\n")
    log(f"bench: batch, one ngspice -b process per edge of each of {len(jobs) * len(loads)} points")
    batch_seconds, worst, start = 0.0, (-1.0, ""), time.time()
    for job, rows in zip(jobs, engine_rows):
        for load, engine in zip(loads, rows):
            for start_high in (False, True):
                figures, seconds = batch_edge(written_deck(setup, job, load, start_high), folder, setup.kit)
                batch_seconds += seconds
                edge = output_edge(job.sense, start_high)
                delay = figures[f"delay_{'fall' if start_high else 'rise'}_{edge}"] / NS
                error = 100 * abs(delay - engine[f"cell_{edge}"]) / abs(engine[f"cell_{edge}"])
                worst = max(worst, (error, f"{job.slew} ns, {load} pF, cell_{edge}"))
    batch_wall = time.time() - start
    if worst[0] > AGREE_PCT:
        raise RuntimeError(f"bench: the batch decks and the engine disagree by {worst[0]:.3f}% at {worst[1]}, "
                           f"past {AGREE_PCT}%: they did not run the same work")
    points = len(jobs) * len(loads)
    return {
        "corner": str(setup.corner), "cell": cell, "state": state.key, "steps": steps, "trtol": setup.trtol[cell], "span_ns": setup.span / NS,
        "slews": slews, "loads": loads, "points": points,
        "engine": {"core_seconds": round(engine_seconds, 3), "per_point": round(engine_seconds / points, 4),
                   "wall_seconds": round(engine_wall, 1)},
        "batch": {"core_seconds": round(batch_seconds, 3), "per_point": round(batch_seconds / points, 4),
                  "wall_seconds": round(batch_wall, 1)},
        "worst_delay_difference_pct": round(worst[0], 4), "worst_at": worst[1],
        "load_average_at_end": [round(v, 2) for v in os.getloadavg()],
        "commit": git_commit(), "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
    }
