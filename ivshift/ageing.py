"""Per-PMOS ΔVth of the cells"""

import json
import multiprocessing
import time
from pathlib import Path

from ivshift import rd
from ivshift.char.corner import git_commit, log
from ivshift.kit import CELLS
from ivshift.stress import pmos_stress, read_table, read_workload, stress_table, table_path, write_atomic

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
    path = output_path(root)
    if not path.exists():
        raise rd.RDError(f"{path}: no RD record (run python -m ivshift rd)")
    return json.loads(path.read_text())
