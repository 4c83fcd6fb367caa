"""The release: supply chains of the grid, corner by corner, resumable and stoppable by a count

A supply is sized once (size_supply): its window and slew index from its slowest corner, the index
ending one step past that corner's reach, and its step counts from probes at both extreme
temperatures, fresh. Each cell's grid is refined at those two temperatures fresh and at the sizing
corner, and every other corner of the supply, of every age, runs each cell's union of those grids (the
supply plan) up to its own reach, with the midpoint checks of the slew intervals past the reach
refined on its side of the temperature range.
"""

import hashlib
import json
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ivshift import ageing, leaveout
from ivshift.char import grid, held as reference
from ivshift.char.capacitance import FO4_CELL
from ivshift.char.corner import (
    EXTEND_MARGIN, MAX_ROUNDS, PROBE_TEMPERATURES, PROVISIONAL_STEPS, SOURCE_DIGEST, Setup, cache_folder, cached_cells,
    characterise, choose_steps, extension_point, kept_records,
)
from ivshift.char.measure import NS, SPAN, arc_window, point_result, run_arc_point, settle_time
from ivshift.char.plan import grid_lines, named_tolerances, read_plan, tolerance_lines
from ivshift.corners import GRID_SUPPLIES, GRID_TEMPERATURES, Corner
from ivshift.files import LIMITS_INCLUDE, PLANS
from ivshift.kit import CELLS
from ivshift.liberty import largest_transition, write_library
from ivshift.runs import (
    Journal, Pool, Runner, StepLock, allocated_cores, git_commit, log, write_atomic, write_limits, write_once,
)
from ivshift.spice import SpiceError

# The window is three times the time that the slowest point of the supply's slowest corner takes
# from its ramp start until it has settled (ramp, delay past mid-ramp and three output transitions,
# measure.settle_time), and never shorter than the nominal 60 ns. At tt 1.20 V 25 C fresh that point
# (sg13g2_a221oi_1 C1 rising output at 4.5 ns and 0.3 pF, refined at be08c0b) settles at 19.7 ns, so
# the nominal 60 ns is three times it; the factor keeps the stack-node tails of internal energy
# inside the window as the supply lowers.
WINDOW_FACTOR = 3.0
# the ages at which the supply is sized: the oldest one sets the index and the window
SIZING_AGES = ("fresh", "10y")
# a window in which some output does not settle is doubled, at most this many times
MAX_DOUBLINGS = 6
KIT_CORNERS = ("tt_1p20V_25C_fresh", "ss_1p08V_125C_fresh", "ff_1p32V_m40C_fresh")


class ReleaseError(ValueError):
    pass


def supply_name(process, vdd):
    whole, fraction = f"{vdd:.2f}".split(".")
    return f"{process}_{whole}p{fraction}V"


def refined_at_extreme(corner):
    """Whether the corner is fresh at an extreme temperature, where its supply refines."""
    return corner.age == "fresh" and corner.temperature in PROBE_TEMPERATURES


def sizing_corner(sizing):
    """The supply's slowest corner by rule: the oldest age at the extreme temperature whose output transition
    set the sized index."""
    index = Corner.parse(sizing["index_corner"])
    return Corner(index.process, index.vdd, index.temperature, SIZING_AGES[-1])


def refined_corners(sizing):
    """The corners where a supply refines its grids: both extreme temperatures fresh, and its sizing corner."""
    process, vdd = sizing["process"], sizing["vdd"]
    return [Corner(process, vdd, float(t), "fresh") for t in PROBE_TEMPERATURES] + [sizing_corner(sizing)]


def side(temperature):
    """The extreme temperature nearer to a corner's: the side of the range whose refinement it shares."""
    return min(PROBE_TEMPERATURES, key=lambda t: (abs(t - temperature), t))


def round_up(value, digits=2):
    """value rounded up to two significant digits."""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return grid.round_index(math.ceil(round(value / scale, 9)) * scale)


def window_rule(settled_ns):
    """The supply's window in ns from the latest settling time of its slowest corner, in ns."""
    return max(round(SPAN / NS, 6), round_up(WINDOW_FACTOR * settled_ns))


def release_corners(process="tt"):
    """The release set in its fixed order: each supply's chain from 1.20 V down, then the other kit corners.

    A chain starts with the two extreme temperatures fresh (the corners that refine), then the other
    temperatures fresh, then 1 year and 10 years at every temperature. tt 1.20 V 25 C fresh is a kit
    corner and a grid corner at once, so the set holds 164 distinct corners for 165 libraries named
    in the architecture.
    """
    corners = []
    extremes = (min(GRID_TEMPERATURES), max(GRID_TEMPERATURES))
    others = [t for t in GRID_TEMPERATURES if t not in extremes]
    for vdd in GRID_SUPPLIES:
        for age, temperatures in (("fresh", list(extremes) + others), ("1y", GRID_TEMPERATURES),
                                  ("10y", GRID_TEMPERATURES)):
            corners += [Corner(process, vdd, float(t), age) for t in temperatures]
    names = {c.name for c in corners}
    corners += [Corner.parse(name) for name in KIT_CORNERS if name not in names]
    return corners


def unlike_kit(corner):
    return (f"aged {'1 year' if corner.age == '1y' else '10 years'} at the stress condition 1.20 V, 125 C: every "
            f"PMOS carries its gate shift, so output-rising delays lie well above the kit's fresh tables")


def configuration(corners, root, title):
    """A signoff configuration of the corners, all six cells, including the locked limits."""
    lines = [
        "# Generated by python3 -m ivshift release --config-out (ivshift/release.py); do not edit, write it again.",
        f"# {title}",
        f'include = "{LIMITS_INCLUDE}"',
    ]
    for corner in corners:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temperature:g}",
                  f'lib = ["{root}/lib/{corner.library}.lib"]']
        if corner.age != "fresh":
            lines.append(f'unlike_kit = "{unlike_kit(corner)}"')
    cells = ", ".join(f'"{name}"' for name in CELLS)
    lines += ["", "[library]", f"cells = [{cells}]", f'netlist = "{root}/{{corner}}/{{cell}}.sp"', ""]
    return "\n".join(lines)


RELEASE_CONFIG = "signoff/ivshift-release.toml"
SUPPLIES_CONFIG = "signoff/ivshift-supplies.toml"
LOW_CONFIG = "signoff/ivshift-low.toml"
# the supplies of the first release run: the nominal supply, one below the inversion region and the lowest
SUPPLIES = (1.20, 0.90, 0.55)


def write_configurations(root):
    """The release set's signoff configuration, the one of the fresh corners of three supplies, one per supply
    of those, and the limits that they all include, into signoff/ of the current folder; returns the limits'
    path and each configuration's path with its corner count."""
    limits = write_limits()
    corners = release_corners()
    written = [(RELEASE_CONFIG, corners, "The release set: the 162 corners of the supply, temperature and age grid "
                                         "and the kit corners, judged by signoff run " + RELEASE_CONFIG)]
    fresh = [c for c in corners if c.age == "fresh" and c.process == "tt" and round(c.vdd, 2) in SUPPLIES]
    written.append((SUPPLIES_CONFIG, fresh, "The fresh corners of 1.20, 0.90 and 0.55 V at the six grid "
                                           "temperatures, judged by signoff run " + SUPPLIES_CONFIG))
    for vdd in SUPPLIES:
        supply = [c for c in fresh if abs(c.vdd - vdd) < 1e-9]
        name = f"signoff/ivshift-supply-{supply_name('tt', vdd)}.toml"
        written.append((name, supply, f"The fresh corners of {vdd:.2f} V at the six grid temperatures, judged by "
                                      f"signoff run {name} once the supply's chain has run"))
    lowest = min(SUPPLIES)
    first_run = [Corner("tt", lowest, float(t), age) for t, age in
                 ((min(GRID_TEMPERATURES), "fresh"), (max(GRID_TEMPERATURES), "fresh"),
                  (min(GRID_TEMPERATURES), "10y"), (25.0, "fresh"), (25.0, "10y"))]
    name = f"signoff/ivshift-run-{supply_name('tt', lowest)}.toml"
    written.append((name, first_run, f"The corners of {lowest:.2f} V of the first run of its per-cell grids: both "
                                     f"extreme temperatures fresh, -40 C at 10 years, 25 C fresh and at 10 years, "
                                     f"judged by signoff run {name}"))
    low = [Corner("tt", vdd, 25.0, "fresh") for vdd in SUPPLIES if vdd < 1.2]
    written.append((LOW_CONFIG, low, "The 25 C fresh corners of the supplies below the kit's whose timed paths, with "
                                     "the kit and aged corners', choose the pin capacitance definition, judged by "
                                     "signoff run " + LOW_CONFIG))
    for path, chosen, title in written:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        write_atomic(Path(path), configuration(chosen, root, title))
    return limits, [(path, len(chosen)) for path, chosen, _ in written]


def read_corner_list(path):
    """Corner names of a signoff configuration, in its order; a missing or garbled file is an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReleaseError(f"{path}: does not parse: {error}") from None
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ReleaseError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ReleaseError(f"{path}: a [[corner]] entry without a name")
        corners.append(Corner.parse(entry["name"]))
    return corners


REFINED_ALONE = Path("signoff/release-refined")


def refined_alone(path=REFINED_ALONE):
    """Reused corners that signoff found missing between points, each refined on its own from its supply's
    sizing: one corner name a line, then its reason; # starts a comment. A missing file lists none."""
    path = Path(path)
    if not path.is_file():
        return {}
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, reason = line.partition(" ")
        corner = Corner.parse(name)
        if refined_at_extreme(corner):
            raise ReleaseError(f"{path}:{number}: {name} is refined already, at its supply's extreme temperature")
        if not reason.strip():
            raise ReleaseError(f"{path}:{number}: {name} has no reason")
        listed[corner.name] = reason.strip()
    return listed


# sizing

def sizing_point(engine, job):
    """Both edges at one point over the job's window, or the reason why an output did not settle.

    A measure that finds no crossing inside the window is read as an unsettled output here only,
    where the window is being sized; every other run stops on it.
    """
    engine.load(job.circuit, job.deck)
    engine.due = True
    load = job.loads[0]
    window = arc_window(job.slew * NS / job.slew_fraction, job.span)
    try:
        values, settled = run_arc_point(engine, job, load, window, job.step_count(window))
    except SpiceError as error:
        return {"unsettled": str(error)}
    if not settled:
        return {"unsettled": f"output did not settle within {window.tend:.4g} s"}
    result = point_result(job, values, load, window)
    result["settled_ns"] = (window.ramp + settle_time(result, window.ramp)) / NS
    return result


def sizing_step(supply, owners, results, slews, span, doublings):
    """What one sizing round decides from its runs, each (corner, cell, state) in owners.

    A run that did not settle doubles the window, at most MAX_DOUBLINGS times. Otherwise the largest
    output transition extends the slew index when it lies past its end, and the latest settling time
    sets the window by window_rule; the sizing is done when nothing is added.
    """
    unsettled = [(owner, r["unsettled"]) for owner, r in zip(owners, results) if "unsettled" in r]
    if unsettled:
        if doublings >= MAX_DOUBLINGS:
            (corner, name, key), reason = unsettled[0]
            raise RuntimeError(f"supply {supply}: {corner} {name} {key} at {max(slews)} ns: {reason} "
                               f"after {MAX_DOUBLINGS} doublings of the window")
        first = unsettled[0][0]
        return {"doubled": True, "unsettled": len(unsettled), "first": f"{first[0]} {first[1]} {first[2]}",
                "added": None, "span": 2 * span, "done": False}
    transition = max((max(r["rise_transition"], r["fall_transition"]), owner) for owner, r in zip(owners, results))
    settled = max((r["settled_ns"], owner) for owner, r in zip(owners, results))
    added = extension_point(slews, transition[0])
    needed = window_rule(settled[0]) * NS
    return {"doubled": False, "added": added, "transition": transition, "settled": settled,
            "span": max(span, needed) if added is not None else needed, "done": added is None}


def past_reach_end(slews, transition):
    """The sized index: extended until it holds the sizing corner's reach, then by one step of its last
    interval's width, so that a corner of the supply a little slower than the sizing corner stays inside."""
    slews = list(slews)
    if max(slews) < EXTEND_MARGIN * transition:
        # the reach rounded up: an index that already holds the transition but not its reach needs the point too
        slews.append(extension_point([0.0], transition))
    slews.append(round_up(2 * slews[-1] - slews[-2]))
    return slews


def sizing_hash(process, vdd, cells, shifts, condition):
    digest = hashlib.sha256(json.dumps([process, vdd, sorted(cells), shifts, condition.vdd, condition.temperature,
                                        condition.period, WINDOW_FACTOR, SIZING_AGES, MAX_DOUBLINGS,
                                        EXTEND_MARGIN, PROVISIONAL_STEPS, "one step past"], sort_keys=True).encode())
    digest.update(SOURCE_DIGEST.encode())
    return digest.hexdigest()


def sizing_path(root, process, vdd):
    return Path(root) / "plan" / f"ivshift_{supply_name(process, vdd)}.sizing.json"


def size_supply(process, vdd, cells, root, pool, condition):
    """Window, slew index and step counts of one supply, recorded in build/.../plan/*.sizing.json.

    The index and window come from the slowest corner: every state at the largest slew into the
    largest load, at both extreme temperatures, fresh and at 10 years. The step counts come from
    probes at both extreme temperatures, fresh (corner.choose_steps).
    """
    aged = Corner(process, vdd, float(PROBE_TEMPERATURES[0]), SIZING_AGES[-1])
    shifts, _ = ageing.corner_shifts(aged, cells, condition, root=root, jobs=pool.jobs)
    digest = sizing_hash(process, vdd, cells, shifts, condition)
    path = sizing_path(root, process, vdd)
    if path.is_file():
        try:
            record = json.loads(path.read_text())
            if record.get("input_hash") == digest:
                return record
        except json.JSONDecodeError:
            log(f"{path}: unreadable, sized again")
    supply = supply_name(process, vdd)
    runner = Runner(pool, Journal(Path(root) / "char" / supply / "sizing", digest))
    start = time.time()
    span, slews = SPAN, None
    loads = None
    doublings = 0
    for round_number in range(1, MAX_ROUNDS + MAX_DOUBLINGS + 1):
        setups = {(t, age): Setup(Corner(process, vdd, float(t), age), cells, root,
                                  shifts if age != "fresh" else None, span)
                  for t in PROBE_TEMPERATURES for age in SIZING_AGES}
        any_setup = next(iter(setups.values()))
        slews = slews or list(any_setup.header.slew_index)
        loads = loads or list(any_setup.header.load_index)
        slew, load = max(slews), max(loads)
        jobs, owners = [], []
        for (t, age), setup in setups.items():
            for name in cells:
                for state in setup.states[name]:
                    jobs.append((f"size/{span / NS:g}ns/{t:g}C/{age}/{name}/{state.key}/{slew}/{load}", name,
                                 sizing_point, setup.arc_job(name, state, slew, [load], PROVISIONAL_STEPS)))
                    owners.append((setup.corner.name, name, state.key))
        results = runner.map(jobs, f"{supply}: sizing round {round_number}, {slew} ns into {load} pF, "
                                   f"window {span / NS:g} ns")
        step = sizing_step(supply, owners, results, slews, span, doublings)
        if step["doubled"]:
            doublings += 1
            log(f"{supply}: {step['unsettled']} of {len(jobs)} runs did not settle within {span / NS:g} ns "
                f"(first: {step['first']}), window doubled")
        elif step["added"] is not None:
            log(f"{supply}: output transition {step['transition'][0]:.4g} ns of {step['transition'][1][0]} "
                f"{step['transition'][1][1]} lies past the slew index, adds {step['added']} ns")
            slews.append(step["added"])
        span = step["span"]
        if step["done"]:
            transition, settled = step["transition"], step["settled"]
            break
    else:
        raise RuntimeError(f"supply {supply}: slew index and window still moving after {round_number} rounds")
    slews = past_reach_end(slews, transition[0])
    log(f"{supply}: window {span / NS:g} ns from {settled[1][0]} {settled[1][1]} {settled[1][2]} settling at "
        f"{settled[0]:.4g} ns; slew index ends at {max(slews)} ns, one step past the reach "
        f"{EXTEND_MARGIN * transition[0]:.4g} ns of {transition[1][0]}")
    probe_setup = Setup(Corner(process, vdd, float(PROBE_TEMPERATURES[0]), "fresh"), cells, root, None, span)
    # the step past the reach is a margin that a corner runs only when its reach passes the sizing corner's:
    # the step counts are probed up to the reach
    steps, tolerances, choice = choose_steps(probe_setup, runner, slews[:-1], loads)
    record = {
        "input_hash": digest,
        "supply": supply,
        "process": process,
        "vdd": vdd,
        "span_ns": round(span / NS, 6),
        "slews": slews,
        "loads": loads,
        "steps": steps,
        "trtol": tolerances,
        "step_choice": choice,
        "index_corner": transition[1][0],
        "index_transition_ns": transition[0],
        "window_corner": settled[1][0],
        "settled_ns": settled[0],
        "stress": {"vdd": condition.vdd, "temperature": condition.temperature, "period": condition.period},
        "runs": sum(runner.runs.values()),
        "core_seconds": round(sum(runner.seconds.values()), 2),
        "wall_seconds": round(time.time() - start, 1),
        "workers": pool.jobs,
        "commit": git_commit(),
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
    }
    write_atomic(path, json.dumps(record, indent=1))
    runner.journal.remove()
    return record


# supply plans

def union_plan(sizing, refined):
    """The supply plan: each cell's union of its grids refined at the supply's refined corners, with the
    sizing's window and step counts, and the reach refined on each side of the temperature range.
    refined holds each refined corner's records by cell."""
    grids = {}
    for records in refined.values():
        for name, data in records.items():
            # the sized index's step past the sizing corner's reach stays in every cell's grid, so that a corner
            # a little slower than the sizing corner runs it and checks it, rather than sizing the supply again
            slews, loads = grids.setdefault(name, ({max(sizing["slews"])}, set()))
            slews |= set(data["slews"])
            loads |= set(data["loads"])
    checked = {}
    for corner_name, records in refined.items():
        temperature = side(Corner.parse(corner_name).temperature)
        reach = next(iter(records.values()))["reach_ns"]
        checked[temperature] = max(checked.get(temperature, 0.0), reach)
    return {
        "supply": sizing["supply"],
        "span_ns": sizing["span_ns"],
        "grids": {name: {"slews": sorted(s), "loads": sorted(l)} for name, (s, l) in grids.items()},
        "steps": dict(sizing["steps"]),
        "trtol": named_tolerances(sizing.get("trtol", {})),
        "index_corner": sizing["index_corner"],
        "window_corner": sizing["window_corner"],
        "checked_below": {f"{t:g}": checked[t] for t in sorted(checked)},
        "refined": sorted(refined),
    }


def supply_plan_path(root, supply, key):
    """A supply plan's file, named after the hash of its inputs so that it is written once and never changes
    under the corners that read it."""
    return Path(root) / "plan" / f"ivshift_{supply}.{key}.plan.toml"


def write_supply_plan(plan, root, commit, key):
    """Write the supply plan once; returns its path and whether this call wrote it. Its window and reaches
    are written to full precision, because every corner's record hash takes them from this file."""
    lines = [
        f"# Generated by python3 -m ivshift release (ivshift/release.py) at {commit}: each cell's union of its",
        "# grids refined at the supply's refined corners. Do not edit.",
        f'supply = "{plan["supply"]}"',
        f"span_ns = {plan['span_ns']!r}",
        f'index_corner = "{plan["index_corner"]}"',
        f'window_corner = "{plan["window_corner"]}"',
        "refined = [" + ", ".join(f'"{name}"' for name in plan["refined"]) + "]",
        "# the cells whose fresh corners run the reference point at the step probes' reference count",
        "held = [" + ", ".join(f'"{name}"' for name in plan.get("held", [])) + "]",
        "",
        "# the reach (ns) refined on each side of the temperature range, by its extreme temperature",
        "[checked_below]",
    ] + [f'"{t}" = {float(reach)!r}' for t, reach in plan["checked_below"].items()] + [
        "",
        "[steps]",
    ] + [f"{name} = {count}" for name, count in plan["steps"].items()] + tolerance_lines(plan) + \
        grid_lines(plan["grids"])
    path = supply_plan_path(root, plan["supply"], key)
    return path, write_once(path, "\n".join(lines) + "\n")


def read_supply_plan(root, supply, key):
    """The supply plan of these inputs; a missing or garbled one is an error naming it."""
    path = supply_plan_path(root, supply, key)
    if not path.is_file():
        raise ReleaseError(f"{path}: no plan of {supply} for these inputs; run its chain first (python3 -m ivshift "
                           f"release --chain {supply})")
    try:
        data = tomllib.loads(path.read_text())
        plan = {"supply": data["supply"], "span_ns": float(data["span_ns"]), "index_corner": data["index_corner"],
                "window_corner": data["window_corner"], "refined": list(data["refined"]),
                "held": list(data["held"]), "checked_below": {t: float(v) for t, v in data["checked_below"].items()},
                "steps": dict(data["steps"]), "trtol": dict(data.get("trtol", {})),
                "grids": {name: {axis: [float(value) for value in g[axis]] for axis in ("slews", "loads")}
                          for name, g in data["grid"].items()}}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReleaseError(f"{path}: unreadable supply plan: {error!r}") from None
    if plan["supply"] != supply:
        raise ReleaseError(f"{path}: holds supply {plan['supply']}, not {supply}")
    return plan


def corner_plan(plan, corner):
    """The plan of one reused corner of the supply: each cell's grid, the window, the step counts, and the
    reach refined on its side, past which it runs the midpoint checks of the slew intervals it keeps."""
    return {"corner": corner.name, "grids": {name: {axis: list(values) for axis, values in g.items()}
                                             for name, g in plan["grids"].items()},
            "steps": dict(plan["steps"]), "span_ns": plan["span_ns"], "trtol": dict(plan.get("trtol", {})),
            "checked_below": plan["checked_below"][f"{side(corner.temperature):g}"], "supply": plan["supply"]}


# corners

def build_corner(corner, cells, root, jobs, condition, plan=None, supply=None, pool=None, pending=None,
                 name="ivshift", held=None):
    """Characterise one corner and write its library; returns the records of the cells run.

    With pending, the parts that its leave-out rows list for the signoff configuration name are left out of
    the library and judged in a companion run (ivshift/leaveout.py); without, every part is written. The cells
    of held, or of the plan's held list, have their reference point run again at the step probes' reference
    count in the library (ivshift/char/held.py); their records stay as they ran.
    """
    if plan is not None and "held" in plan:
        held = plan["held"] if held is None else held
        plan = {key: value for key, value in plan.items() if key != "held"}
    shifts, record, notes = None, None, ()
    if corner.age != "fresh":
        # the shifts of cells characterised earlier too, so that their records can be judged for the library
        # and of the FO4 stage, whose transition every midpoint capacitance is taken at
        aged_cells = [n for n in CELLS if n in cells or n == FO4_CELL or n in cached_cells(corner, root, plan)]
        shifts, record = ageing.corner_shifts(corner, aged_cells, condition, root=root, jobs=jobs)
        notes = ageing.header_note(record)
        log(f"{corner.name}: stressed at {condition.describe()}")
        for cell, devices in record["cells"].items():
            log(f"{corner.name} {cell}: ΔVth " + ", ".join(
                f"{device} {entry['shift'] * 1000:.2f} mV (duty {entry['alpha']:.4g})"
                for device, entry in devices.items()))
    # every index of the cells run must hold what the library's other cells drive and reach
    earlier = kept_records(corner, cells, root, shifts, plan, supply)[0]
    others = max([largest_transition(earlier)[0] if earlier else 0.0] +
                 [data.get("reach_ns", 0.0) for data in earlier.values()])
    results = characterise(corner, cells, jobs=jobs, root=root, plan=plan, shifts=shifts, supply=supply, pool=pool,
                           others=others)
    if record:
        log(f"wrote {ageing.write_shifts(root, record)}")
    kept, left_out = kept_records(corner, results, root, shifts, plan, supply)
    drive = largest_transition(results)[0]
    for name in [n for n, data in kept.items() if max(data["slews"]) < drive]:
        left_out.append((name, f"its slew index ends at {max(kept.pop(name)['slews']):g} ns, short of the "
                               f"{drive:.4g} ns output transition of the cells just run"))
    library = {name: results.get(name) or kept[name] for name in CELLS if name in results or name in kept}
    held = [name for name in held or () if name in library]
    if held:
        try:
            library, note = reference.hold(corner, library, held, root, pool=pool, jobs=jobs)
        except reference.HeldError as error:
            raise ReleaseError(str(error)) from None
        notes = (*notes, note)
    path = Path(root) / "lib" / f"{corner.library}.lib"
    if pending is None:
        write_library(corner, library, path, notes=notes)
    else:
        leaveout.write_released(corner, library, path, pending, name, root, notes, jobs)
    if path.is_file():
        log(f"wrote {path}: characterised {', '.join(results)}" +
            (f"; kept from earlier runs {', '.join(kept)}" if kept else ""))
    for name, reason in left_out:
        log(f"{corner.library} leaves out {name}: {reason}")
    return library


def corner_cost(root, corner, plan):
    """Core-seconds of a corner's records of its kind of run; an unreadable record is an error naming it."""
    return cost_of(corner_records(root, corner, "refined" if plan is None else "planned"))


# release steps

GRID_SUPPLY_KEYS = {f"{v:.2f}" for v in GRID_SUPPLIES}


def chained(corner):
    """Whether a corner belongs to a supply chain of the grid; the kit corners off the grid run on their plans."""
    return corner.process == "tt" and f"{corner.vdd:.2f}" in GRID_SUPPLY_KEYS


@dataclass(frozen=True)
class Step:
    """One job of a release: a supply's chain (its sizing and refined corners) or one corner, with the chain a
    corner of the grid waits on."""

    kind: str
    name: str
    after: str = None

    @property
    def key(self):
        return f"{self.kind}-{self.name}"


def release_steps(corners):
    """The release's steps in order: each supply's chain ahead of its first corner, then every corner."""
    steps, chains = [], set()
    for corner in corners:
        if not chained(corner):
            steps.append(Step("corner", corner.name))
            continue
        supply = supply_name(corner.process, corner.vdd)
        if supply not in chains:
            chains.add(supply)
            steps.append(Step("chain", supply))
        steps.append(Step("corner", corner.name, supply))
    return steps


@dataclass(frozen=True)
class Options:
    """What every step of one release shares: its folder, stress condition, cells, plans, pending list and the
    signoff configuration whose leave-out rows apply."""

    root: str = "build/release"
    condition: ageing.StressCondition = ageing.StressCondition()
    cells: tuple = ()
    plan_folder: str = str(PLANS)
    pending: str = None
    name: str = "ivshift-release"

    def arguments(self):
        words = ["--root", str(self.root), "--stress-vdd", f"{self.condition.vdd:g}", "--stress-temp",
                 f"{self.condition.temperature:g}", "--name", self.name, "--plan", str(self.plan_folder)]
        for cell in self.cells:
            words += ["--cell", cell]
        if self.pending is not None:
            words += ["--pending", str(self.pending)]
        return words


def step_command(step, options):
    """The command that runs one step, on this machine as in a submitted job; its worker count is left to the
    process's allocation."""
    return [sys.executable, "-m", "ivshift", "release", f"--{step.kind}", step.name, *options.arguments()]


def sizing_of(root, supply):
    """A supply's sizing as its chain recorded it; without one the chain has not run."""
    corner = Corner.parse(f"{supply}_25C_fresh")
    path = sizing_path(root, corner.process, corner.vdd)
    if not path.is_file():
        raise ReleaseError(f"{path}: no sizing of {supply}; run its chain first (python3 -m ivshift release "
                           f"--chain {supply})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError:
        raise ReleaseError(f"{path}: unreadable sizing of {supply}; run its chain again") from None


def plan_key(root, sizing, cells):
    """Hash of what a supply plan is made from: the sizing and every refined record of the cells."""
    digest = hashlib.sha256(sizing["input_hash"].encode())
    for corner in refined_corners(sizing):
        records = corner_records(root, corner, "refined")
        missing = [name for name in cells if name not in records]
        if missing:
            raise ReleaseError(f"{corner.name}: no refined record of {', '.join(missing)}; run the chain of "
                               f"{sizing['supply']} first")
        for name in cells:
            digest.update(f"{corner.name}/{name}/{records[name]['input_hash']}".encode())
    return digest.hexdigest()[:16]


def run_chain(supply, options, pool, jobs):
    """A supply's chain: its sizing, its refined corners and the cells held at the reference point, and its
    plan, written once under the hash of its inputs. Returns the sizing, the plan and the corners run."""
    process_vdd = Corner.parse(f"{supply}_25C_fresh")
    cells = list(options.cells or CELLS)
    sizing = size_supply(process_vdd.process, process_vdd.vdd, cells, options.root, pool, options.condition)
    log(f"{supply}: sized at {sizing['span_ns']:g} ns, steps {sizing['steps']}")
    corners = refined_corners(sizing)
    ran = 0

    def build(corner, held=None):
        nonlocal ran
        before = record_times(options.root, corner)
        records = build_corner(corner, cells, options.root, jobs, options.condition, supply=sizing, pool=pool,
                               pending=options.pending, name=options.name, held=held)
        ran += record_times(options.root, corner) != before
        return records

    refined = {corner.name: build(corner) for corner in corners}
    held = reference.flat_cells(refined[corners[0].name], refined[corners[1].name])
    log(f"{supply}: reference point held for " + (", ".join(held) or "no cell"))
    # the fresh extremes ran before the held cells were known
    for corner in corners[:2] if held else ():
        build(corner, held)
    plan = union_plan(sizing, refined) | {"held": held}
    path, written = write_supply_plan(plan, options.root, git_commit(), plan_key(options.root, sizing, cells))
    log(f"{'wrote' if written else 'kept'} {path}")
    return sizing, plan, ran


def run_corner(corner, options, pool, jobs, alone=None):
    """One corner: a corner of the grid on its supply's plan, or refined on its own, or a kit corner on its
    committed plan. Returns the plan it ran on, None for a refined run."""
    cells = list(options.cells or CELLS)
    alone = refined_alone() if alone is None else alone
    held, plan, sizing = None, None, None
    if chained(corner):
        supply = supply_name(corner.process, corner.vdd)
        sizing = sizing_of(options.root, supply)
        key = plan_key(options.root, sizing, cells)
        supply_plan = read_supply_plan(options.root, supply, key)
        log(f"{corner.name}: on the plan {supply_plan_path(options.root, supply, key)}")
        held = supply_plan["held"] if corner.age == "fresh" else None
        if corner.name not in {c.name for c in refined_corners(sizing)} and corner.name not in alone:
            plan = corner_plan(supply_plan, corner)
            sizing = None
    else:
        plan = read_plan(options.plan_folder, corner.name)
    build_corner(corner, cells, options.root, jobs, condition=options.condition, plan=plan, supply=sizing,
                 pool=pool, pending=options.pending, name=options.name, held=held)
    return plan


def release(corners, options=Options(), jobs=None, count=None, out=print, alone_path=REFINED_ALONE):
    """Run the release's steps in order on this machine, each supply's chain ahead of its corners; stop after
    count corners have run. A step prints the command that runs it alone, the one a submitted job runs.

    A corner whose library and records are cached is skipped and not counted, and a chain counts the refined
    corners it ran. Returns the number of corners run.
    """
    jobs = jobs or allocated_cores()
    alone = refined_alone(alone_path)
    log(f"release: code of {git_commit()}")
    kinds, sizings = {}, {}
    run, spent, done = 0, 0.0, 0
    left = list(corners)
    # run folders of this process's own, so that two releases over one root never share a deck file
    pool = Pool(jobs, root=Path(options.root) / "run" / f"release-{os.getpid()}")
    try:
        for step in release_steps(corners):
            if count is not None and run >= count:
                log(f"release: stopped after {run} corners (--count {count}); {len(left)} left, the same command "
                    f"goes on")
                break
            log(f"release: {step.kind} {step.name}: {' '.join(step_command(step, options))}")
            start = time.time()
            with StepLock(options.root, step.key):
                if step.kind == "chain":
                    sizing, _, ran = run_chain(step.name, options, pool, jobs)
                    if step.name not in sizings:
                        kinds.setdefault("sizing", []).append(sizing["core_seconds"])
                        spent += sizing["core_seconds"]
                    sizings[step.name] = sizing
                    run += ran
                    mark_done(options.root, step, options)
                    continue
                corner = Corner.parse(step.name)
                before = record_times(options.root, corner)
                plan = run_corner(corner, options, pool, jobs, alone)
                ran = record_times(options.root, corner) != before
                mark_done(options.root, step, options)
            cost = corner_cost(options.root, corner, plan)
            left.remove(corner)
            done += 1
            mode = "refined" if plan is None else "planned"
            spent += cost
            run += ran
            kinds.setdefault(mode, []).append(cost)
            out(progress_line(corner, mode if ran else f"{mode}, cached", time.time() - start, done, left, spent,
                              kinds, jobs, sizings, chained))
    except BaseException:
        pool.terminate()
        raise
    pool.close()
    return run


def done_path(root, step):
    return Path(root) / "done" / f"{step.key}.json"


def done_fields(step, options):
    """What a finished step's record must match for the step to count as done: the step, its options and the
    characterisation sources."""
    return {"step": step.key, "arguments": options.arguments(), "sources": SOURCE_DIGEST}


def mark_done(root, step, options):
    record = done_fields(step, options) | {"commit": git_commit(), "job": os.environ.get("SLURM_JOB_ID"),
                                           "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    write_atomic(done_path(root, step), json.dumps(record, indent=1) + "\n")


def is_done(root, step, options):
    """Whether the step finished with these options and sources; an unreadable record counts as not done."""
    path = done_path(root, step)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        return False
    except json.JSONDecodeError:
        log(f"{path}: unreadable, the step counts as not done")
        return False
    return all(record.get(key) == value for key, value in done_fields(step, options).items())


def run_step(step, options, jobs=None):
    """One step as a job runs it, under its lock, with a pool of its own run folders (ROOT/run/<step>/)."""
    jobs = jobs or allocated_cores()
    log(f"release: {step.kind} {step.name} on {jobs} workers, code of {git_commit()}")
    pool = Pool(jobs, root=Path(options.root) / "run" / step.name)
    try:
        with StepLock(options.root, step.key):
            if step.kind == "chain":
                run_chain(step.name, options, pool, jobs)
            else:
                run_corner(Corner.parse(step.name), options, pool, jobs)
            mark_done(options.root, step, options)
    except BaseException:
        pool.terminate()
        raise
    pool.close()


def record_times(root, corner):
    """Modification times of a corner's records of both kinds: a run that writes none of them took them from the
    cache."""
    folders = [cache_folder(root, corner, plan) for plan in (None, {})]
    return {str(path): path.stat().st_mtime_ns for folder in folders for path in folder.glob("*.json")}


def progress_line(corner, mode, wall, done, left, spent, kinds, jobs, sizings, chained):
    """One line a corner: done, left, core-seconds so far and the projected remainder."""
    mean = {kind: sum(values) / len(values) for kind, values in kinds.items() if values}
    remaining, unknown = 0.0, set()
    supplies_left = set()
    refining = {c.name for sizing in sizings.values() for c in refined_corners(sizing)}
    for corner_left in left:
        kind = "refined" if chained(corner_left) and (refined_at_extreme(corner_left) or
                                                      corner_left.name in refining) else "planned"
        if chained(corner_left):
            supplies_left.add(supply_name(corner_left.process, corner_left.vdd))
        if kind in mean:
            remaining += mean[kind]
        else:
            unknown.add(kind)
    for supply in supplies_left - set(sizings):
        if "sizing" in mean:
            remaining += mean["sizing"]
        else:
            unknown.add("sizing")
    projection = f"about {remaining / jobs / 3600:.1f} h left on {jobs} workers"
    if unknown:
        projection += f" beside {' and '.join(sorted(unknown))} runs not measured yet"
    return (f"[ivshift] release: {corner.name} {mode} in {wall:.0f} s; {done} done, {len(left)} left, "
            f"{spent:.0f} core-s so far, {projection}")


# the release's section of doc/results.md

RELEASE_TITLE = "## Release grid"
# the project's release budget on one machine of 8 cores, one night, and over several machines the wall time of
# the longest supply chain on 8-core nodes
NIGHT_HOURS = 8.0
CHAIN_HOURS = 3.0
NODE_CORES = 8


def corner_records(root, corner, mode):
    folder = Path(root) / "char" / corner.name / mode
    records = {}
    for path in sorted(folder.glob("*.json")):
        try:
            records[path.stem] = json.loads(path.read_text())
        except json.JSONDecodeError:
            raise ReleaseError(f"{path}: unreadable record") from None
    return records


def supply_costs(root, process, vdd):
    """Measured core-seconds of one supply's sizing, refined and reused corners, or None when it has not run.

    The sizing record's core-seconds hold its window and index rounds and its step probes.
    """
    path = sizing_path(root, process, vdd)
    if not path.is_file():
        return None
    sizing = json.loads(path.read_text())
    refined, reused, alone = {}, {}, {}
    for corner in release_corners(process):
        if corner.process != process or abs(corner.vdd - vdd) > 1e-9:
            continue
        extreme = corner.name in {c.name for c in refined_corners(sizing)}
        records = corner_records(root, corner, "refined" if extreme else "planned")
        if records and any(data.get("mode") == "refined on its own" for data in records.values()):
            alone[corner.name] = records
        elif records:
            (refined if extreme else reused)[corner.name] = records
        elif not extreme:
            records = corner_records(root, corner, "refined")
            if records:
                alone[corner.name] = records
    return {"sizing": sizing, "refined": refined, "reused": reused, "alone": alone, "held": held_runs(root, process, vdd)}


def held_runs(root, process, vdd):
    """The summary of each fresh corner of a supply whose reference point was held, by corner name."""
    found = {}
    for temperature in GRID_TEMPERATURES:
        corner = Corner(process, vdd, float(temperature), "fresh")
        path = Path(root) / "char" / corner.name / "held" / "held.json"
        if path.is_file():
            try:
                found[corner.name] = json.loads(path.read_text())
            except json.JSONDecodeError:
                raise ReleaseError(f"{path}: unreadable summary of the held reference point") from None
    return found


def cost_of(records):
    return sum(data["core_seconds"] for data in records.values())


def grid_of(records):
    """Each cell's kept grid, slews by loads, and where its slew index ends."""
    return ", ".join(f"{name} {len(data['slews'])}x{len(data['loads'])} to {max(data['slews']):g} ns"
                     for name, data in records.items())


def chain_wall(costs):
    """Core-seconds of a supply's chain (its sizing and refined corners, with their held points) and of its dearest
    reused corner (with its held point)."""
    held = {name: summary["core_seconds"] for name, summary in costs.get("held", {}).items()}
    chain = costs["sizing"]["core_seconds"] + sum(cost_of(r) + held.get(n, 0.0) for n, r in costs["refined"].items())
    corner = max((cost_of(r) + held.get(n, 0.0) for n, r in costs["reused"].items()), default=0.0)
    return chain, corner


def supply_projection(costs, per_supply=18):
    """Core-seconds of a whole supply: its sizing, its refined corners and the reused rest.

    The reused corners not run yet, aged ones included, are taken at the mean of those run (they
    run the same grids at the same step counts). None when a refined corner or every reused one is missing.
    """
    refined = len(refined_corners(costs["sizing"]))
    if len(costs["refined"]) < refined or not costs["reused"]:
        return None
    reused = [cost_of(r) for r in costs["reused"].values()]
    mean = sum(reused) / len(reused)
    total = costs["sizing"]["core_seconds"] + sum(cost_of(r) for r in costs["refined"].values()) + \
        (per_supply - refined) * mean
    # a held reference point runs at each fresh corner, those not run yet at the mean of those that did
    held = [summary["core_seconds"] for summary in costs.get("held", {}).values()]
    if held:
        total += sum(held) + (len(GRID_TEMPERATURES) - len(held)) * sum(held) / len(held)
    return total


def corner_notes(name, records, held=None):
    """What a corner's records say beyond its cost: its past-reach checks, its doubled-window runs and its
    held reference point (held's summary)."""
    notes = []
    if held:
        notes.append(f"{name}: the reference point of {', '.join(held['cells'])} held at {held['steps']} steps, "
                     f"trtol {held['trtol']:g}: {held['runs']} runs, {held['core_seconds']:.0f} core-seconds")
    past = next(iter(records.values())).get("past_reach")
    if past:
        misses = ", ".join(f"{cell} +{len(m['slews'])} slews/+{len(m['loads'])} loads"
                           for cell, m in past["misses"].items())
        notes.append(f"{name}: {past['checks']} past-reach checks from {past['checked_from_ns']:.4g} to "
                     f"{past['reach_ns']:.4g} ns, " + (f"missed for {misses}, refined on its own" if misses
                                                       else "none missed"))
    doubled = [(cell, run) for cell, data in records.items() for run in data.get("doubled_window", [])]
    if doubled:
        notes.append(f"{name}: {len(doubled)} table points ran again over a doubled window: " + "; ".join(
            f"{cell} {run['state']} at {run['slew']:g} ns, {run['load']:g} pF ({run['error']})"
            for cell, run in doubled[:6]) + ("; and more" if len(doubled) > 6 else ""))
    return notes


def release_projection(measured, kit_corners):
    """Core-seconds of the release set from the supplies measured, and the supply each grid supply is taken from.

    A supply between two measured ones takes the dearer of the two; one below the lowest measured takes
    the lowest, and one above the highest the highest. kit_corners holds the core-seconds of the two kit
    corners off the grid. None without a measured supply.
    """
    if not measured:
        return None, {}
    total, sources = sum(kit_corners), {}
    for vdd in GRID_SUPPLIES:
        above = [v for v in measured if v >= vdd - 1e-9]
        below = [v for v in measured if v <= vdd + 1e-9]
        near = [min(above)] if above else []
        near += [max(below)] if below else []
        sources[vdd] = max(near, key=lambda v: measured[v])
        total += measured[sources[vdd]]
    return total, sources


def between_misses(report):
    """Corners with a between-point delay or slew item that failed in a signoff report, with its items."""
    misses = {}
    for item in report["checks"]["arcs"]["items"]:
        if item["name"].endswith("/between") and item["status"] != "pass":
            corner = item["name"].split("/")[1]
            misses.setdefault(corner, []).append(item["name"])
    return misses


def failed_sizing(root, process, vdd):
    """What the journal of a sizing that stopped holds: its last window and slew, and the step probes that
    found no count; None without a journal."""
    # the newest journal is the last sizing's
    journals = sorted((Path(root) / "char" / supply_name(process, vdd) / "sizing").glob("journal-*.jsonl"),
                      key=lambda path: path.stat().st_mtime_ns)
    if not journals:
        return None
    rounds, probes = {}, []
    for line in journals[-1].read_text().splitlines():
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            continue
        key = entry["key"].split("/")
        if key[0] == "size" and "unsettled" not in entry["value"]:
            span = float(key[1][:-2])
            rounds.setdefault((span, float(key[6])), []).append(entry["value"])
        elif key[0] == "probe":
            # a count per truncation tolerance; a journal of the sizing before the tolerances holds one count
            value = entry["value"] if isinstance(entry["value"], list) else [entry["value"]]
            probes.append(([v for v in value if v is not None], "/".join(key[1:])))
    last = max(rounds) if rounds else None
    settled = max((r.get("settled_ns", 0.0) for r in rounds[last]), default=0.0) if last else 0.0
    return {"journal": str(journals[-1]), "span_ns": last[0] if last else None, "slew": last[1] if last else None,
            "window_ns": window_rule(settled) if settled else None,
            "probes": len(probes), "without": [where for found, where in probes if not found],
            "largest": max((min(found) for found, _ in probes if found), default=None)}


def step_counts(sizing):
    """A sizing's step count of each cell, with its truncation tolerance where the sizing names them."""
    return ", ".join(f"{name} {count}" + (f" at trtol {sizing['trtol'][name]:g}" if "trtol" in sizing else "")
                     for name, count in sizing["steps"].items())


def section(root, signoff_reports=(), bench=None, kit_root="build"):
    """The release's section: each supply run, its costs, the projection, signoff and the benchmark."""
    lines = [RELEASE_TITLE, ""]
    measured, simulated = {}, []
    rows = []
    for vdd in GRID_SUPPLIES:
        costs = supply_costs(root, "tt", vdd)
        if costs is None:
            stopped = failed_sizing(root, "tt", vdd)
            if stopped is not None:
                lines += [
                    f"### {supply_name('tt', vdd)}, sizing stopped",
                    "",
                    f"The sizing did not finish ({stopped['journal']}). Its last round ran the largest slew, "
                    f"{stopped['slew']:g} ns, into the largest load over a window of {stopped['span_ns']:g} ns, "
                    f"and set the supply's window at {stopped['window_ns']:g} ns. "
                    f"{len(stopped['without'])} of {stopped['probes']} step probes found no step count on the ladder "
                    f"({', '.join(stopped['without'][:4])}{' and more' if len(stopped['without']) > 4 else ''}), and "
                    f"the largest count that a probe found was {stopped['largest']}. No corner of this supply ran.",
                    "",
                ]
            continue
        sizing = costs["sizing"]
        lines += [
            f"### {sizing['supply']}",
            "",
            f"Sized at {sizing['commit']} on {sizing['date']} with {sizing['workers']} workers: window "
            f"{sizing['span_ns']:g} ns, set by {sizing['window_corner']} settling at {sizing['settled_ns']:.4g} ns; "
            f"slew index to {max(sizing['slews']):g} ns, set by {sizing['index_corner']} (output transition "
            f"{sizing['index_transition_ns']:.4g} ns); steps {step_counts(sizing)}. Sizing and step probes: "
            f"{sizing['runs']} runs, {sizing['core_seconds']:.0f} core-seconds.",
            "",
            "The commit column is the checkout's HEAD when the corner began, or, from this revision on, when its process "
            "began. A release process runs the code it was started with, so in the older records a commit made while "
            "it ran shows in later rows without changing what ran; every record's input hash covers the "
            "characterisation sources.",
            "",
            f"Refined at {', '.join(c.name for c in refined_corners(sizing))}. Each cell's grid is its kept slews by "
            "loads, its slew index ending at the first slew at or past the corner's reach; default_max_transition is "
            "the shortest of them.",
            "",
            "| corner | run | reach (ns) | each cell's grid | runs | core-seconds | commit |",
            "|---|---|---|---|---|---|---|",
        ]
        notes = []
        for kind, group in (("refined", costs["refined"]), ("reused", costs["reused"]),
                            ("refined on its own", costs["alone"])):
            for name, records in group.items():
                first = next(iter(records.values()))
                reach = first.get("reach_ns")
                lines.append(f"| {name} | {kind} | {f'{reach:.4g}' if reach is not None else '-'} | "
                             f"{grid_of(records)} | {sum(d['runs'] for d in records.values())} | "
                             f"{cost_of(records):.0f} | {first['commit']} |")
                simulated.append(name)
                notes += corner_notes(name, records, costs["held"].get(name))
        if notes:
            lines += [""] + [f"- {note}" for note in notes]
        projection = supply_projection(costs)
        if projection is not None:
            measured[vdd] = projection
            rows.append((sizing["supply"], projection, chain_wall(costs)))
        lines.append("")
    kit = []
    for name in KIT_CORNERS[1:]:
        records = corner_records(kit_root, Corner.parse(name), "planned")
        if records:
            kit.append(cost_of(records))
    lines += ["### Projection", ""]
    total, sources = release_projection(measured, kit) if len(kit) == 2 else (None, {})
    for supply, projection, (chain, corner) in rows:
        lines.append(f"- {supply}: {projection:.0f} core-seconds for its 18 corners (sizing, its refined corners, "
                     f"the rest reused at the mean of those run, and any held reference points); its chain "
                     f"{chain:.0f} and its dearest reused corner {corner:.0f} core-seconds, so on 8-core nodes the "
                     f"supply ends after {(chain + corner) / NODE_CORES / 3600:.2f} h.")
    if rows:
        supply, _, (chain, corner) = max(rows, key=lambda row: sum(row[2]))
        lines.append(f"- Over several machines the release's wall time is its longest supply chain, {supply}: its "
                     f"chain on one {NODE_CORES}-core node and then its corners side by side on others, "
                     f"{(chain + corner) / NODE_CORES / 3600:.2f} h against the project's budget of "
                     f"{CHAIN_HOURS:g} h (python3 -m ivshift release --submit).")
    if total is None:
        lines.append("- The release set is not projected yet: no supply has run whole, or a kit corner has no "
                     "planned record.")
    else:
        lowest = min(measured)
        taken = "; ".join(f"{v:.2f} V from {s:.2f} V" for v, s in sources.items() if abs(v - s) > 1e-9)
        lines.append(
            f"- The release set, {len(release_corners())} corners: {total:.0f} core-seconds, {total / 8 / 3600:.1f} h "
            f"on 8 cores and {total / 2 / 3600:.1f} h on 2, against the project's release budget of one night, "
            f"{NIGHT_HOURS:g} h on 8 cores. A supply not run takes the dearer of the "
            f"measured supplies next to it, or the nearest one past the ends ({taken or 'none'}); the kit corners ss "
            f"and ff are their planned runs under {kit_root}." + (
                f" The supplies below {lowest:.2f} V are taken at its cost, which understates any whose sizing above "
                f"shows a longer window or larger step counts." if min(GRID_SUPPLIES) < lowest - 1e-9 else ""))
    lines.append("")
    for signoff_report in signoff_reports:
        report = json.loads(Path(signoff_report).read_text())
        misses = between_misses(report)
        lines += [f"### Signoff of {report['name']}", "",
                  f"`signoff run signoff/{report['name']}.toml` ({signoff_report}): {report['verdict']}. Corners that "
                  f"signoff found missing between points: " + (", ".join(
                      f"{corner} ({len(items)} items)" for corner, items in sorted(misses.items())) or "none") + ".",
                  ""]
    if bench is not None:
        record = json.loads(Path(bench).read_text())
        lines += [
            "### Engine against batch ngspice",
            "",
            f"`python3 -m ivshift bench` at {record['commit']} on {record['date']}: {record['points']} table points of "
            f"{record['cell']} ({record['state']}) at {record['corner']}, {record['steps']} steps over "
            f"{record['span_ns']:g} ns, both edges each, one core each side, one after the other (load average "
            f"{record['load_average_at_end'][0]:g} at the end). The engine: {record['engine']['per_point']:.4f} "
            f"core-seconds per point; one batch ngspice process per edge: {record['batch']['per_point']:.4f}, "
            f"{record['batch']['per_point'] / record['engine']['per_point']:.0f} times as much. Delays agree within "
            f"{record['worst_delay_difference_pct']:.4f}%.",
            "",
        ]
    return lines, simulated


# the 0.55 V supply on per-cell grids, beside the run of one grid for every cell

RUN_TITLE = "## The 0.55 V supply on per-cell grids"
# The release run of 0.55 V at c00253c, one grid for all six cells, as signoff/pending recorded it at that
# commit: its sizing, its two refined corners (grid, core-seconds) and a reused corner on their union grid
# (grid, runs, core-seconds), projected from the -40 C corner's core-seconds a run.
BEFORE = {"commit": "c00253c", "sizing": 8077, "refined": {"tt_0p55V_m40C_fresh": ("24x11", 13934),
                                                          "tt_0p55V_125C_fresh": ("23x23", 26430)},
          "reused": ("26x23", 44252, 9300), "supply": 197000}


def arcs_items(report):
    """The arcs items of a signoff report: how many passed, and every other one with its text."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReleaseError(f"signoff report of {report.get('name')} has no arcs items") from None
    failed = [item for item in items if item["status"] != "pass"]
    return len(items) - len(failed), failed


def run_section(root, signoff_report, vdd=0.55):
    """The section of a supply's run on per-cell grids: each corner's reach, index end and cost, each cell's
    grid, the past-reach checks and doubled-window runs, signoff's verdict, and c00253c's figures beside."""
    costs = supply_costs(root, "tt", vdd)
    if costs is None:
        raise ReleaseError(f"{supply_name('tt', vdd)} has no sizing record under {root}: its run has not sized it")
    sizing = costs["sizing"]
    groups = [("refined", costs["refined"]), ("reused", costs["reused"]), ("refined on its own", costs["alone"])]
    corners = [(kind, name, records) for kind, group in groups for name, records in group.items()]
    if not corners:
        raise ReleaseError(f"{sizing['supply']}: no corner has run under {root}")
    report = json.loads(Path(signoff_report).read_text())
    passed, failed = arcs_items(report)
    lines = [
        RUN_TITLE, "",
        f"`python3 -m ivshift release --config signoff/{report['name']}.toml` under {root}, sized at "
        f"{sizing['commit']} on {sizing['date']} with {sizing['workers']} workers: window {sizing['span_ns']:g} ns, "
        f"set by {sizing['window_corner']}; slew index to {max(sizing['slews']):g} ns, one step past the reach of "
        f"{sizing['index_corner']} (output transition {sizing['index_transition_ns']:.4g} ns); steps "
        f"{step_counts(sizing)}. Sizing and step probes: {sizing['runs']} runs, {sizing['core_seconds']:.0f} "
        f"core-seconds. Refined at "
        f"{', '.join(c.name for c in refined_corners(sizing))}.",
        "",
        "| corner | run | reach (ns) | default_max_transition (ns) | runs | core-seconds | commit |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for kind, name, records in corners:
        first = next(iter(records.values()))
        end = min(max(data["slews"]) for data in records.values())
        lines.append(f"| {name} | {kind} | {first['reach_ns']:.4g} | {end:g} | "
                     f"{sum(d['runs'] for d in records.values())} | {cost_of(records):.0f} | {first['commit']} |")
        notes += corner_notes(name, records)
    lines += ["", "Each cell's grid, slews by loads, and where its slew index ends:", "",
              "| cell | " + " | ".join(name for _, name, _ in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for cell in CELLS:
        entries = [(f"{len(r[cell]['slews'])}x{len(r[cell]['loads'])} to {max(r[cell]['slews']):g} ns"
                    if cell in r else "-") for _, _, r in corners]
        lines.append(f"| {cell} | " + " | ".join(entries) + " |")
    if notes:
        lines += [""] + [f"- {note}" for note in notes]
    refined_cost = {name: cost_of(r) for kind, name, r in corners if kind == "refined"}
    reused = [cost_of(r) for kind, _, r in corners if kind == "reused"]
    before_reused = BEFORE["reused"]
    lines += ["", f"Beside the run of one grid for all six cells at {BEFORE['commit']}:", "",
              f"| figure | {BEFORE['commit']} | this run |", "|---|---|---|",
              f"| sizing and step probes (core-seconds) | {BEFORE['sizing']} | {sizing['core_seconds']:.0f} |"]
    for name in sorted(set(BEFORE["refined"]) | set(refined_cost)):
        before = BEFORE["refined"].get(name)
        now = f"{refined_cost[name]:.0f}" if name in refined_cost else "not run"
        lines.append(f"| {name} refined (core-seconds) | {f'{before[1]}, grid {before[0]}' if before else 'not refined'} "
                     f"| {now} |")
    mean = sum(reused) / len(reused) if reused else None
    lines.append(f"| a reused corner (core-seconds) | {before_reused[0]} union, {before_reused[2]} projected | "
                 + (f"{mean:.0f}, the mean of the {len(reused)} that ran" if mean is not None else "none run") + " |")
    projection = supply_projection(costs)
    lines.append(f"| the supply's 18 corners (core-seconds) | about {BEFORE['supply']} | "
                 + (f"{projection:.0f}" if projection is not None else "not projected") + " |")
    timing = [(figure, item["name"]) for item in report["checks"]["arcs"]["items"]
              if (figure := leaveout.item_figure(item)) is not None]
    worst = max(timing, key=lambda pair: (abs(pair[0]), pair[1]), default=None)
    lines += ["", f"`signoff run signoff/{report['name']}.toml` ({signoff_report}): {report['verdict']}; arcs: "
                  f"{passed} of {passed + len(failed)} items passed, of them {len(timing)} delay and slew items"
                  + (f", the worst {worst[0]:+.2f}% ({worst[1]})" if worst else "") + "."]
    lines += [f"- {item['name']}: {item.get('text', item['status'])}" for item in failed]
    return lines
