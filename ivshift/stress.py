"""PMOS stress table"""

import contextlib
import hashlib
import json
import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ivshift import decks
from ivshift.corners import GRID_SUPPLIES, GRID_TEMPERATURES, PROCESSES, Corner
from ivshift.kit import CELLS, Kit, KitError
from ivshift.netlist import aged_subckt, pmos_devices
from ivshift.runs import Journal, Pool, Runner, git_commit, log, write_atomic
from ivshift.spice import SpiceError

# An output further than this share of the supply from its logic level means the state was not applied.
OUTPUT_MARGIN = 0.1


class WorkloadError(ValueError):
    """A workload file is missing or wrong; the message names the file."""


class StressError(ValueError):
    """A stress table is missing, garbled or lacks a point."""


@dataclass
class StressJob:
    """Every input state of one cell at one process and supply, at each temperature."""

    process: str
    vdd: float
    cell: str
    deck: str
    output: str
    devices: list
    states: list
    logic: list
    temperatures: list


def supply_key(vdd):
    return f"{vdd:.2f}"


def temperature_key(temperature):
    return f"{temperature:g}"


def state_key(state):
    return "_".join(f"{pin}{level}" for pin, level in state.items())


def device_path(device):
    return f"n.x1.{device.lower()}.nsg13_lv_pmos"


def saves(devices):
    return "\n".join(f".save @{device_path(d)}[vgs] @{device_path(d)}[vth]" for d in devices)


def table_path(root, process):
    return Path(root) / "stress" / f"{process}.json"


# worker

def measure_stress(engine, job):
    """Bias and threshold of every PMOS in every input state, by temperature and state key."""
    # key the circuit by its deck too, so a worker never reuses a circuit whose deck has changed
    version = hashlib.sha256(job.deck.encode()).hexdigest()[:12]
    engine.load(f"{job.process}_{supply_key(job.vdd)}_{job.cell}_stress_{version}", job.deck)
    output = job.output.lower()
    vectors = [output] + [f"@{device_path(d)}[{q}]" for d in job.devices for q in ("vgs", "vth")]
    results = {}
    for temperature in job.temperatures:
        corner = Corner(job.process, job.vdd, temperature).name
        points = {}
        for state, level in zip(job.states, job.logic):
            key = state_key(state)
            engine.context = f"corner {corner}, cell {job.cell}, stress in state {key}"
            params = {f"gain_{p}": 0.0 for p in state}
            params.update({f"level_{p}": float(v) for p, v in state.items()})
            engine.set_point(params, temperature)
            values = engine.op(vectors)

            # check the state reached its logic level
            if abs(values[output] - level * job.vdd) > OUTPUT_MARGIN * job.vdd:
                raise SpiceError(
                    f"{engine.context}: output {job.output} settles at {values[output]:.4g} V, "
                    f"not at logic {level} of {job.vdd} V"
                )

            # PSP gives a PMOS vgs as source minus gate and its vth as a positive magnitude
            pmos = {}
            for device in job.devices:
                vgs = values[f"@{device_path(device)}[vgs]"]
                vth = values[f"@{device_path(device)}[vth]"]
                if not (math.isfinite(vgs) and math.isfinite(vth)):
                    raise SpiceError(f"{engine.context}: {device} reads vgs {vgs}, vth {vth}")
                pmos[device] = {"vgs": vgs, "vth": vth, "stressed": vgs > vth}
            points[key] = {"levels": dict(state), "output": values[output], "pmos": pmos}
        results[temperature_key(temperature)] = points
    return results


# table

def check_grid(process, supplies, temperatures, cells):
    if process not in PROCESSES:
        raise ValueError(f"process {process} is not one of {', '.join(PROCESSES)}")
    if not (supplies and temperatures and cells):
        raise ValueError("the stress table needs at least one supply, temperature and cell")
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        raise KitError(f"not a cell of ivshift: {', '.join(unknown)} (cells: {', '.join(CELLS)})")

    # keep to values that corner names can carry
    for vdd in supplies:
        if vdd <= 0 or round(vdd, 2) != vdd:
            raise ValueError(f"supply {vdd} V must be positive with at most two decimals")
    for temperature in temperatures:
        if round(temperature) != temperature:
            raise ValueError(f"temperature {temperature} C must be in whole degrees")


def prepare(kit, process, supplies, temperatures, cells, folder):
    """Netlists and filled decks of the cells, their jobs by (cell, supply), and the hash of every input."""
    digest = hashlib.sha256(process.encode())
    for path in sorted(kit.models.glob("*moslv*")) + [kit.models / "cornerMOSlv.lib", Path(__file__)]:
        digest.update(path.read_bytes())
    described, stress_jobs = {}, {}
    for name in cells:
        cell = kit.cell(name)
        devices = pmos_devices(kit, name)
        netlist = Path(folder) / f"{name}.sp"
        text = f"* {name}: kit netlist with a 0 V source in series with every PMOS gate\n" + aged_subckt(kit, name, {})
        write_atomic(netlist, text)
        digest.update(text.encode())
        described[name] = {"inputs": cell.inputs, "output": cell.outputs[0], "pmos": devices}
        states = list(cell.states())
        for vdd in supplies:
            deck = decks.template("stress").format(
                cell=name, models=kit.models, process=PROCESSES[process], netlist=netlist.resolve(),
                vdd=f"{vdd:.6g}", level_params=decks.level_params(cell), input_sources=decks.input_sources(cell),
                ports=decks.ports(cell), output=cell.outputs[0], saves=saves(devices),
            )
            digest.update(deck.encode())
            stress_jobs[(name, vdd)] = StressJob(
                process=process, vdd=vdd, cell=name, deck=deck, output=cell.outputs[0], devices=devices,
                states=states, logic=[cell.evaluate(s)[cell.outputs[0]] for s in states],
                temperatures=list(temperatures),
            )
    return described, stress_jobs, digest.hexdigest()


def stress_table(process="tt", supplies=GRID_SUPPLIES, temperatures=GRID_TEMPERATURES, cells=CELLS,
                 jobs=None, root="build", pool=None):
    """Simulate every input state of the cells over the supplies and temperatures, and write the table."""
    supplies = list(dict.fromkeys(float(v) for v in supplies))
    temperatures = list(dict.fromkeys(float(t) for t in temperatures))
    cells = list(dict.fromkeys(cells))
    check_grid(process, supplies, temperatures, cells)
    folder = Path(root) / "stress" / process
    described, stress_jobs, digest = prepare(Kit(), process, supplies, temperatures, cells, folder)

    # run the (cell, supply) jobs
    temperature_list = ",".join(temperature_key(t) for t in temperatures)
    work = [
        (f"{name}/{supply_key(vdd)}/{temperature_list}", name, measure_stress, stress_jobs[(name, vdd)])
        for vdd in supplies for name in cells
    ]
    log(f"stress {process}: {len(cells)} cells, {len(supplies)} supplies, {len(temperatures)} temperatures")
    commit = git_commit()
    journal = Journal(folder, digest)
    start = time.time()
    workers = Pool(jobs, root=Path(root) / "stress" / "run") if pool is None else contextlib.nullcontext(pool)
    with workers as running:
        runner = Runner(running, journal)
        results = runner.map(work, f"stress {process}")
        size = running.jobs
    elapsed = time.time() - start

    # assemble and write the table
    points = {}
    for (_, name, _, job), result in zip(work, results):
        for temperature in temperatures:
            entry = points.setdefault(supply_key(job.vdd), {}).setdefault(temperature_key(temperature), {})
            entry[name] = result[temperature_key(temperature)]
    table = {
        "process": process,
        "commit": commit,
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "supplies": supplies,
        "temperatures": temperatures,
        "cells": described,
        "runs": sum(runner.runs.values()),
        "core_seconds": round(sum(runner.seconds.values()), 1),
        "wall_seconds": round(elapsed, 1),
        "workers": size,
        "points": points,
    }
    path = table_path(root, process)
    write_atomic(path, json.dumps(table, indent=1))
    journal.remove()
    log(f"stress {process}: {table['runs']} operating points in {elapsed:.0f} s, wrote {path}")
    return table


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise StressError(f"{path}: no stress table (run python -m ivshift stress)")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StressError(f"{path}: not a stress table: {error}") from None
    if not isinstance(table, dict) or "points" not in table or "cells" not in table:
        raise StressError(f"{path}: not a stress table")
    return table


# duty

def state_probability(levels, probabilities):
    """Probability of one input state, with every input independent."""
    probability = 1.0
    for pin, level in levels.items():
        high = probabilities.get(pin, 0.5)
        probability *= high if level else 1.0 - high
    return probability


def duties(points, probabilities=None):
    """Duty, stressed states and the mean vgs and vth over those states, for each PMOS of one cell.

    points are the states of one cell at one supply and temperature. The means are weighted by
    state probability and are None for a PMOS whose duty is 0.
    """
    probabilities = probabilities or {}
    pins = next(iter(points.values()))["levels"]
    unknown = [pin for pin in probabilities if pin not in pins]
    if unknown:
        raise ValueError(f"probabilities of pins the cell does not have: {', '.join(unknown)}")
    outside = [f"{pin} = {value}" for pin, value in probabilities.items() if not 0.0 <= value <= 1.0]
    if outside:
        raise ValueError(f"probabilities outside [0, 1]: {', '.join(outside)}")
    probability = {key: state_probability(point["levels"], probabilities) for key, point in points.items()}
    devices = next(iter(points.values()))["pmos"]

    records = {}
    for device in devices:
        stressed = [key for key, point in points.items() if point["pmos"][device]["stressed"]]
        alpha = math.fsum(probability[key] for key in stressed)
        record = {"alpha": alpha, "stressed": stressed, "vgs": None, "vth": None}
        if alpha > 0:
            for quantity in ("vgs", "vth"):
                total = math.fsum(probability[key] * points[key]["pmos"][device][quantity] for key in stressed)
                record[quantity] = total / alpha
        records[device] = record
    return records


def pmos_stress(table, cell, vdd, temperature, probabilities=None):
    """Per-PMOS duty and mean bias of a cell at one stress condition of the table."""
    try:
        points = table["points"][supply_key(vdd)][temperature_key(temperature)][cell]
    except KeyError:
        raise StressError(
            f"the stress table of {table.get('process')} has no point for {cell} at {supply_key(vdd)} V, "
            f"{temperature_key(temperature)} C"
        ) from None
    return duties(points, probabilities)


# workload

def read_workload(path, kit=None):
    """Probability that each input is high, by cell and pin, from a TOML file."""
    path = Path(path)
    if not path.is_file():
        raise WorkloadError(f"{path}: workload file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WorkloadError(f"{path}: not valid TOML: {error}") from None

    kit = kit or Kit()
    workload = {}
    for name, pins in data.items():
        if name not in CELLS:
            raise WorkloadError(f"{path}: {name} is not a cell of ivshift (cells: {', '.join(CELLS)})")
        if not isinstance(pins, dict):
            raise WorkloadError(f"{path}: {name} must be a table of input pins")
        inputs = kit.cell(name).inputs
        workload[name] = {}
        for pin, value in pins.items():
            if pin not in inputs:
                raise WorkloadError(f"{path}: {name} has no input pin {pin} (inputs: {', '.join(inputs)})")

            # reject booleans, which Python counts as numbers
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise WorkloadError(f"{path}: {name} {pin} = {value!r} is not a number")
            if not 0.0 <= value <= 1.0:
                raise WorkloadError(f"{path}: {name} {pin} = {value} lies outside [0, 1]")
            workload[name][pin] = float(value)
    return workload
