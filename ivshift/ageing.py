"""Per-PMOS ΔVth of the cells"""

import json
import math
import multiprocessing
import time
from dataclasses import dataclass
from pathlib import Path

from ivshift import rd
from ivshift.corners import Corner
from ivshift.kit import CELLS
from ivshift.runs import git_commit, log, write_atomic
from ivshift.stress import pmos_stress, read_table, read_workload, stress_table, table_path

DEFAULT_STRESS = (1.20, 125.0)
CONDITIONS = (DEFAULT_STRESS, (1.20, 25.0), (0.55, 125.0))
PERIOD = 1.0
PERIODS = (1.0, 100.0)
RATIO_DUTIES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
RATIO_TIMES = {"1d": 86400.0, "30d": 2.592e6, "1y": rd.YEAR, "10y": 10 * rd.YEAR}
PROBE = ("sg13g2_inv_1", "XP0")
# Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits, Section 5.1
DIFFERENCE = {"target": 0.0067, "vdd": 1.2, "temperature": 75.0, "seconds": 10 * rd.YEAR, "alphas": (0.5, 0.1)}
# Online NBTI Wear-out Estimation, Section 5.1
TUNED = {"target": 0.05, "seconds": 10 * rd.YEAR}


def output_path(root):
    return Path(root) / "rd" / "rd.json"


def condition_key(vdd, temperature):
    return f"{vdd:.2f}V_{temperature:g}C"


def cell_stress(table, vdd, temperature, workload):
    return {cell: pmos_stress(table, cell, vdd, temperature, workload.get(cell)) for cell in CELLS}


def trajectory_keys(stress, temperature, constants):
    cycles = rd.cycles_at(rd.AGES.values(), PERIOD)
    duties = {r["alpha"] for records in stress.values() for r in records.values() if 0 < r["alpha"] < 1}
    return [(alpha, temperature, PERIOD, cycles, constants) for alpha in sorted(duties)]


def _benchmark(constants):
    return rd.benchmark(0.5, DEFAULT_STRESS[1], PERIOD, 10 * rd.YEAR, constants)


def probe_threshold(root, vdd, temperature):
    """Threshold of the probe PMOS at a condition outside the stress table, from its own operating point."""
    cell, device = PROBE
    table = stress_table("tt", [vdd], [temperature], [cell], jobs=1, root=Path(root) / "rd")
    return pmos_stress(table, cell, vdd, temperature)[device]


def run(root="build", periods=PERIODS, mantissa=None, workload=None, jobs=1):
    """ΔVth of every PMOS at the report's stress conditions, with the model's own figures."""
    started, cpu, commit = time.time(), time.process_time(), git_commit()
    constants = rd.load_constants(k1_mantissa=mantissa)
    low, high = rd.mantissa_range()
    table = read_table(table_path(root, "tt"))
    probabilities = read_workload(workload) if workload else {}
    stress = {condition_key(*c): cell_stress(table, *c, probabilities) for c in CONDITIONS}

    # integrate every trajectory that the figures need
    keys = []
    for (vdd, temperature) in CONDITIONS:
        keys += trajectory_keys(stress[condition_key(vdd, temperature)], temperature, constants)
    ratio_cycles = rd.cycles_at(RATIO_TIMES.values(), PERIOD)
    keys += [(alpha, DEFAULT_STRESS[1], PERIOD, ratio_cycles, constants) for alpha in RATIO_DUTIES]
    keys += [(0.5, DEFAULT_STRESS[1], period, rd.cycles_at(rd.AGES.values(), period), constants)
             for period in periods]
    log(f"rd: {len(set(keys))} trajectories of up to {10 * rd.YEAR:.4g} s, {jobs} workers")
    rd.prefetch(keys, jobs)

    # shifts per PMOS at each condition
    cells = {}
    for (vdd, temperature) in CONDITIONS:
        key = condition_key(vdd, temperature)
        cells[key] = {}
        for cell, records in stress[key].items():
            aged = rd.age_pmos(records, temperature, constants, PERIOD)
            for device, entry in aged.items():
                entry.update({q: records[device][q] for q in ("vgs", "vth", "stressed")})
            cells[key][cell] = aged

    # the default condition at both ends of the K1 mantissa
    ends = {}
    default = condition_key(*DEFAULT_STRESS)
    for mantissa_end in (low, high):
        scaled = rd.with_mantissa(constants, mantissa_end)
        ends[f"{mantissa_end:g}"] = {
            cell: {device: rd.age_pmos({device: record}, DEFAULT_STRESS[1], scaled, PERIOD)[device]["shift"]
                   for device, record in records.items()}
            for cell, records in stress[default].items()
        }

    # the surviving absolute figures
    cell, device = PROBE
    probe = stress[default][cell][device]
    probe_kv = rd.kv(probe["vgs"], probe["vth"], DEFAULT_STRESS[1], constants)
    reference = probe_threshold(root, DIFFERENCE["vdd"], DIFFERENCE["temperature"])
    difference = rd.difference_213(reference["vgs"], reference["vth"], DIFFERENCE["temperature"],
                                   DIFFERENCE["seconds"], DIFFERENCE["alphas"], constants)
    tuned = {f"{alpha:g}": float(rd.shift(probe_kv, alpha, PERIOD, DEFAULT_STRESS[1], [TUNED["seconds"]],
                                          constants)[0]) for alpha in (1.0, 0.5)}
    calibration = {
        "difference": {**DIFFERENCE, "vth": reference["vth"], "vgs": reference["vgs"], "reached": difference,
                       "mantissa": rd.mantissa_for(DIFFERENCE["target"], difference, constants)},
        "tuned": {**TUNED, "reached": tuned},
    }

    # long-term bounds against full integration on the probe PMOS
    cycles = rd.cycles_at(rd.AGES.values(), PERIOD)
    alpha = probe["alpha"]
    bounds = {
        "alpha": alpha,
        "full": cells[default][cell][device]["shift"],
        "2.12": dict(zip(rd.AGES, rd.periodic_bound(probe_kv, alpha, PERIOD, DEFAULT_STRESS[1], cycles,
                                                    constants).tolist())),
        "2.13": dict(zip(rd.AGES, rd.random_bound(probe_kv, alpha, PERIOD, DEFAULT_STRESS[1], cycles,
                                                  constants).tolist())),
    }

    # dynamic over static, and the period
    ratios = rd.ratios(RATIO_DUTIES, DEFAULT_STRESS[1], PERIOD, list(RATIO_TIMES.values()), constants)
    by_period = {f"{period:g}": dict(zip(rd.AGES, rd.shift(probe_kv, 0.5, period, DEFAULT_STRESS[1],
                                                             list(rd.AGES.values()), constants).tolist()))
                 for period in periods}

    log("rd: benchmark of one 10-year trajectory at a 1 s period in a fresh process")
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        bench = pool.apply(_benchmark, (constants,))

    record = {
        "commit": commit,
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "stress_table": {"path": str(table_path(root, "tt")), "commit": table.get("commit"), "date": table.get("date")},
        "workload": str(workload) if workload else None,
        "mantissa": rd.mantissa(constants),
        "mantissa_range": [low, high],
        "period": PERIOD,
        "ages": rd.AGES,
        "conditions": [condition_key(*c) for c in CONDITIONS],
        "default": default,
        "cells": cells,
        "ends": ends,
        "calibration": calibration,
        "bounds": bounds,
        "ratio_times": RATIO_TIMES,
        "ratios": {f"{a:g}": values for a, values in ratios.items()},
        "ratio_misses": {f"{a:g}": value for a, value in rd.ratio_misses(ratios).items()},
        "periods": by_period,
        "benchmark": bench,
        "jobs": jobs,
        "wall_seconds": round(time.time() - started, 1),
        "parent_cpu_seconds": round(time.process_time() - cpu, 1),
    }
    path = output_path(root)
    write_atomic(path, json.dumps(record, indent=1))
    log(f"rd: wrote {path} in {record['wall_seconds']:.0f} s")
    return record


def read(root="build"):
    return read_record(output_path(root), "RD record", "run python -m ivshift rd")


# stress condition of the aged corners

# Supplies and temperatures the stress table can be asked for: the grid's range and the kit corners'.
STRESS_SUPPLIES = (0.55, 1.32)
STRESS_TEMPERATURES = (-40.0, 125.0)


@dataclass(frozen=True)
class StressCondition:
    """Supply, temperature and square-wave period under which an aged corner spent its age."""

    vdd: float = DEFAULT_STRESS[0]
    temperature: float = DEFAULT_STRESS[1]
    period: float = PERIOD

    def __post_init__(self):
        low, high = STRESS_SUPPLIES
        if not low <= self.vdd <= high or round(self.vdd, 2) != self.vdd:
            raise ValueError(f"stress supply {self.vdd:g} V must lie within {low:g} to {high:g} V, "
                             f"with at most two decimals")
        low, high = STRESS_TEMPERATURES
        if not low <= self.temperature <= high or round(self.temperature) != self.temperature:
            raise ValueError(f"stress temperature {self.temperature:g} C must be a whole number "
                             f"within {low:g} to {high:g} C")
        if not (math.isfinite(self.period) and self.period > 0):
            raise ValueError(f"stress period {self.period:g} s must be positive")

    def describe(self):
        return (f"{self.vdd:.2f} V and {self.temperature:g} C, each PMOS under a square wave of its duty "
                f"with a {self.period:g} s period")


def corner_shifts(corner, cells, condition=StressCondition(), root="build", jobs=1, workload=None,
                  mantissa=None):
    """Gate shift of every PMOS of the cells at an aged corner, and the record behind them.

    Only the stress condition and the age enter. The corner's own supply and temperature do not,
    so every aged corner of one age and process carries the same shifts.
    """
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    if corner.age == "fresh":
        return {cell: {} for cell in cells}, None
    constants = rd.load_constants(k1_mantissa=mantissa)
    probabilities = read_workload(workload) if workload else {}
    table = stress_table(corner.process, [condition.vdd], [condition.temperature], cells, jobs=jobs,
                         root=Path(root) / "aged")
    stress = {cell: pmos_stress(table, cell, condition.vdd, condition.temperature, probabilities.get(cell))
              for cell in cells}
    ages = {corner.age: rd.AGES[corner.age]}

    # integrate each distinct duty once, in parallel
    cycles = rd.cycles_at(ages.values(), condition.period)
    duties = sorted({r["alpha"] for records in stress.values() for r in records.values() if 0 < r["alpha"] < 1})
    rd.prefetch([(alpha, condition.temperature, condition.period, cycles, constants) for alpha in duties], jobs)

    shifts, devices = {}, {}
    for cell, records in stress.items():
        aged = rd.age_pmos(records, condition.temperature, constants, condition.period, ages)
        shifts[cell] = {device: entry["shift"][corner.age] for device, entry in aged.items()}
        devices[cell] = {
            device: {"alpha": entry["alpha"], "kind": entry["kind"], "vgs": records[device]["vgs"],
                     "vth": records[device]["vth"], "kv": entry["kv"], "shift": entry["shift"][corner.age]}
            for device, entry in aged.items()
        }
    record = {
        "corner": corner.name,
        "age": corner.age,
        "seconds": rd.AGES[corner.age],
        "stress": {"vdd": condition.vdd, "temperature": condition.temperature, "period": condition.period},
        "mantissa": rd.mantissa(constants),
        "workload": str(workload) if workload else None,
        "stress_table": {"commit": table.get("commit"), "date": table.get("date")},
        "commit": git_commit(),
        "cells": devices,
    }
    return shifts, record


def shifts_path(root, corner):
    return Path(root) / str(corner) / "ageing.json"


def write_shifts(root, record):
    path = shifts_path(root, record["corner"])
    write_atomic(path, json.dumps(record, indent=1))
    return path


def read_record(path, what, hint):
    """A JSON record that a run wrote; a missing or unreadable one is an error naming the run."""
    path = Path(path)
    if not path.exists():
        raise rd.RDError(f"{path}: no {what} ({hint})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise rd.RDError(f"{path}: unreadable {what}: {error}") from None


def read_shifts_record(root, corner):
    return read_record(shifts_path(root, corner), f"ageing record of {corner}",
                       f"run python -m ivshift lib --corner {corner}")


def header_note(record):
    """Lines for an aged library's header comment."""
    stress = record["stress"]
    years = record["seconds"] / rd.YEAR
    source = f"workload {record['workload']}" if record["workload"] else "each input high half the time"
    return [
        f"Aged for {years:g} {'year' if years == 1 else 'years'} ({record['seconds']:.4g} s) at the stress condition "
        f"{stress['vdd']:.2f} V, {stress['temperature']:g} C,",
        f"with each PMOS stressed by a square wave of its duty at a {stress['period']:g} s period. The corner's own",
        f"supply and temperature do not enter the gate shifts. RD model with the K1 mantissa {record['mantissa']:.3g},",
        f"{source}.",
    ]
