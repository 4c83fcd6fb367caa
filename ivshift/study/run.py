"""Method study run"""

import csv
import hashlib
import io
import json
import math
import multiprocessing
import time
import zlib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ivshift import rd
from ivshift.kit import CELLS, KitError
from ivshift.runs import Journal, git_commit, log, source_digest, write_atomic
from ivshift.stress import pmos_stress, stress_table
from ivshift.study import fits, methods, phases, score
from ivshift.study.config import CONFIG, Config, StudyError, read_config
from ivshift.study.waveform import Waveform, stressed_states

HERE = Path(__file__).resolve().parent
SOURCES = [HERE / f"{name}.py" for name in ("config", "waveform", "phases", "methods", "fits", "run")] + [
    Path(rd.__file__), rd.CONSTANTS]
FULL = score.FULL
KEY_PREFIX = "study:"


def output_folder(root):
    return Path(root) / "study"


def record_path(root):
    return output_folder(root) / "study.json"


def method_names(config):
    return ([f"time_slicing_k{k}" for k in config.slices] + ["compression", "compression_mean"]
            + [f"extrapolation_{name}" for name in fits.FAMILIES])


@dataclass(frozen=True)
class Job:
    """One PMOS of one cell: its stressed states, its Kv at the stress condition and the study's settings."""

    cell: str
    device: str
    inputs: tuple
    lookup: tuple
    kv: float
    config: Config
    constants: rd.Constants

    @property
    def key(self):
        digest = hashlib.sha256(json.dumps([self.inputs, self.lookup, self.kv]).encode()).hexdigest()[:12]
        return f"{self.cell}/{self.device}/{digest}"


def millivolts(job, w):
    return 1000.0 * phases.shift(w, job.kv, job.constants)


def study_pmos(job):
    """Every method on one PMOS, in one pass over its waveform, with each method's CPU seconds."""
    config, constants = job.config, job.constants
    period, temperature = config.period, config.stress_temperature
    lookup = np.array(job.lookup, dtype=bool)
    waveform = Waveform(job.cell, job.inputs, config.probability, config.seed)
    window = max(config.compression_window, config.fit_window)
    scored = list(config.times.values())
    names = {value: name for name, value in config.times.items()}
    fit_marks = config.fit_times
    clock = time.process_time

    # integrate and slice the whole waveform
    full, full_record = phases.Integrator(temperature, constants), {}
    slicers = {k: methods.Slicer(k, period, temperature, constants) for k in config.slices}
    slice_records = {k: {} for k in config.slices}
    seconds = {"draw": 0.0, "draw_window": 0.0, FULL: 0.0, **{k: 0.0 for k in config.slices}}
    head = []
    for start, stressed, drawn in waveform.pieces(lookup, config.length, breaks=[window]):
        seconds["draw"] += drawn
        if start < window:
            head.append(stressed)
            seconds["draw_window"] += drawn
        began = clock()
        methods.full_piece(full, stressed, period, fit_marks + scored, full_record)
        seconds[FULL] += clock() - began
        for k, slicer in slicers.items():
            began = clock()
            slicer.feed(start, stressed, scored, slice_records[k])
            seconds[k] += clock() - began
    head = np.concatenate(head)[:window]
    missing = [names[t] for t in scored if t not in full_record]
    if missing:
        raise StudyError(f"{job.cell} {job.device}: full integration did not reach {', '.join(missing)}")

    def shifts(record):
        return {names[t]: millivolts(job, record[t]) for t in scored}

    result = {
        "cell": job.cell, "device": job.device, "kv": job.kv,
        "full": {"dvth_mv": shifts(full_record), "phases": full.phases + 1,
                 "cpu": seconds["draw"] + seconds[FULL], "cpu_integration": seconds[FULL]},
        "draw": {"whole": seconds["draw"], "window": seconds["draw_window"]},
        "methods": {},
    }
    for k in config.slices:
        result["methods"][f"time_slicing_k{k}"] = {
            "dvth_mv": shifts(slice_records[k]), "phases": slicers[k].integrator.phases + 1,
            "cpu": seconds["draw"] + seconds[k]}

    # fit points of the full integration over the fit window
    began = clock()
    points = {}
    methods.full_piece(phases.Integrator(temperature, constants), head[:config.fit_window], period, fit_marks,
                       points)
    integration = clock() - began
    if any(points[t] != full_record[t] for t in fit_marks):
        raise StudyError(f"{job.cell} {job.device}: the fit points differ from the full integration's")
    x = np.array(fit_marks) / (config.fit_window * period)
    y = np.array([millivolts(job, points[t]) for t in fit_marks])
    result["points_mv"] = [[t, float(v)] for t, v in zip(fit_marks, y)]
    for name, family in fits.FAMILIES.items():
        began = clock()
        outcome = fits.fit(family, x, y, config.max_evaluations)
        predicted = None
        if outcome["converged"]:
            predicted = {names[t]: fits.predict(family, outcome["parameters"], t / (config.fit_window * period))
                         for t in scored}
        result["methods"][f"extrapolation_{name}"] = {
            "dvth_mv": predicted, "cpu": seconds["draw_window"] + integration + clock() - began, **outcome}

    # compress with mean and deviation, then with the mean alone
    for method, mean_only in (("compression", False), ("compression_mean", True)):
        began = clock()
        stats = methods.statistics(head[:config.compression_window])
        rng = np.random.default_rng([config.compression_seed, zlib.crc32(f"{job.cell}/{job.device}".encode())])
        integrator, record = phases.Integrator(temperature, constants), {}
        redraws = methods.regenerate(stats, rng, period, scored, record, integrator, mean_only=mean_only)
        result["methods"][method] = {
            "dvth_mv": shifts(record), "phases": integrator.phases + 1, "redraws": redraws, "statistics": stats,
            "cpu": seconds["draw_window"] + clock() - began}
    return result


def _study(job):
    return job.key, study_pmos(job)


# ξ2 of the sensitivity run beside the one in use; with it the second design review (S3) found time slicing at
# K = 1000 within about 1% at one day
XI2_BESIDE = 0.5


def xi_sensitivity(job):
    """Every method's error at the first scored time on one PMOS, with ξ2 in use and with XI2_BESIDE."""
    name, value = next(iter(job.config.times.items()))
    config = replace(job.config, times={name: value})
    errors = {}
    for xi2 in (job.constants.xi2, XI2_BESIDE):
        result = study_pmos(replace(job, config=config, constants=replace(job.constants, xi2=xi2)))
        full = result["full"]["dvth_mv"][name]
        errors[f"{xi2:g}"] = {"full_mv": full, "errors_pct": {
            method: score.relative_error(entry["dvth_mv"][name], full)
            for method, entry in result["methods"].items() if entry["dvth_mv"] is not None}}
    return {"cell": job.cell, "device": job.device, "time": name, "xi2": errors}


# scoring

def score_rows(results, config):
    """Error of every method at every scored time on every PMOS, and the fits that did not converge."""
    rows, unfitted = [], []
    for result in results:
        full = result["full"]["dvth_mv"]
        for method in method_names(config):
            entry = result["methods"][method]
            if entry["dvth_mv"] is None:
                unfitted.append({"method": method, "cell": result["cell"], "device": result["device"],
                                 "message": entry["message"], "evaluations": entry["evaluations"]})
                continue
            for name in config.times:
                value = entry["dvth_mv"][name]
                error = score.relative_error(value, full[name])
                rows.append({"method": method, "cell": result["cell"], "device": result["device"], "time": name,
                             "full_mv": full[name], "method_mv": value, "error_pct": error,
                             "missed": score.missed(error, config.bound_pct)})
    return rows, unfitted


def miss_key(method, cell, device, time_name):
    return f"{KEY_PREFIX}{method}:{cell}:{device}:{time_name}"


def pending_rows(rows, unfitted, bound_pct):
    """The pending row of every miss: a method, cell, PMOS and time past the bound, and a fit that did not
    converge, with the measured figure first."""
    pending = []
    for row in rows:
        if row["missed"]:
            pending.append((miss_key(row["method"], row["cell"], row["device"], row["time"]),
                            f"{score.format_error(row['error_pct'])} against full integration "
                            f"({row['method_mv']:.4g} mV against {row['full_mv']:.4g} mV), past the {bound_pct:g}% "
                            "bound (doc/results.md, Method study; design:rd:xi)"))
    for entry in unfitted:
        pending.append((miss_key(entry["method"], entry["cell"], entry["device"], "fit"),
                        f"no convergence after {entry['evaluations']} evaluations ({entry['message']}), so no "
                        "figure (doc/results.md, Method study)"))
    return pending


def summary(rows, unfitted, config, cells):
    """Median and worst error and the count of misses by method, cell and time."""
    table = {}
    for method in method_names(config):
        for cell in cells:
            for name in config.times:
                chosen = [r["error_pct"] for r in rows if (r["method"], r["cell"], r["time"]) == (method, cell, name)]
                unfit = sum(1 for u in unfitted if (u["method"], u["cell"]) == (method, cell))
                table.setdefault(method, {}).setdefault(cell, {})[name] = {
                    "count": len(chosen), "unfitted": unfit,
                    "median_pct": score.median(chosen) if chosen else None,
                    "worst_pct": score.worst(chosen) if chosen else None,
                    "misses": sum(1 for e in chosen if score.missed(e, config.bound_pct)) + unfit}
    return table


def histograms(rows, config, cells):
    return {method: {cell: score.histogram([r["error_pct"] for r in rows if (r["method"], r["cell"]) == (method, cell)],
                                           config.edges_pct) for cell in cells} for method in method_names(config)}


def costs(results, config):
    """CPU seconds of each method summed over the PMOS run, full integration included."""
    total = {FULL: sum(r["full"]["cpu"] for r in results)}
    for method in method_names(config):
        total[method] = sum(r["methods"][method]["cpu"] for r in results)
    return total


def table_csv(rows, results):
    duty = {(r["cell"], r["device"]): r.get("alpha") for r in results}
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["method", "cell", "pmos", "duty", "time", "full_mv", "method_mv", "error_pct", "missed"])
    for row in rows:
        writer.writerow([row["method"], row["cell"], row["device"], duty[(row["cell"], row["device"])], row["time"],
                         f"{row['full_mv']:.6g}", f"{row['method_mv']:.6g}", f"{row['error_pct']:.6g}",
                         int(row["missed"])])
    return stream.getvalue()


def histogram_text(table, config):
    labels = score.bin_labels(config.edges_pct)
    lines = ["Signed error against full integration (%), counts over every PMOS and scored time:", "",
             "| method | cell | " + " | ".join(labels) + " |", "|---|---|" + "---|" * len(labels)]
    for method, by_cell in table.items():
        for cell, counts in by_cell.items():
            lines.append(f"| {method} | {cell} | " + " | ".join(str(c) for c in counts) + " |")
    return "\n".join(lines) + "\n"


# pending list

def listed(path):
    """The study's rows of a pending list, by key."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(KEY_PREFIX):
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise StudyError(f"{path}:{number}: row {key} has no reason")
            rows[key] = reason.strip()
    return rows


def row_cell(key):
    parts = key.split(":")
    return parts[2] if len(parts) == 5 else None


def against_list(rows, keys, cells):
    """The misses that stand on no row of the list, and the list's rows of the cells run that no longer miss."""
    missed = {key for key, _ in rows}
    unlisted = sorted(missed - set(keys))
    stale = sorted(key for key in keys if row_cell(key) in cells and key not in missed)
    return unlisted, stale


def write_pending(path, rows, cells):
    """Replace the study's rows of the cells run by the run's own, where the first of them stood."""
    path = Path(path)
    lines = path.read_text().splitlines() if path.is_file() else []
    kept, place = [], None
    for line in lines:
        if line.startswith(KEY_PREFIX) and row_cell(line.split()[0]) in cells:
            place = len(kept) if place is None else place
            continue
        kept.append(line)
    if place is None:
        others = [i for i, line in enumerate(kept) if line.startswith(KEY_PREFIX)]
        place = others[-1] + 1 if others else len(kept)
    width = max([len(key) for key, _ in rows] + [35]) + 3
    kept[place:place] = [f"{key:<{width}}{reason}" for key, reason in rows]
    write_atomic(path, "\n".join(kept) + "\n")
    return path


# the run

def jobs_of(table, cells, config, constants):
    """PMOS jobs by cell, and the PMOS that cannot be scored (never stressed or stressed in every state)."""
    vdd, temperature = config.stress_vdd, config.stress_temperature
    jobs, unscored, duties = {}, [], {}
    for cell in cells:
        inputs = tuple(table["cells"][cell]["inputs"])
        points = table["points"][f"{vdd:.2f}"][f"{temperature:g}"][cell]
        records = pmos_stress(table, cell, vdd, temperature)
        jobs[cell] = []
        for device in table["cells"][cell]["pmos"]:
            record = records[device]
            duties[(cell, device)] = record
            if not 0 < record["alpha"] < 1:
                unscored.append({"cell": cell, "device": device, "alpha": record["alpha"], "kind": rd.kind(record["alpha"])})
                continue
            lookup = tuple(bool(v) for v in stressed_states(points, inputs, device))
            kv = rd.kv(record["vgs"], record["vth"], temperature, constants)
            jobs[cell].append(Job(cell, device, inputs, lookup, kv, config, constants))
    return jobs, unscored, duties


def run(cells=CELLS, root="build", config_path=CONFIG, jobs=1, command="python3 -m ivshift study"):
    """The study on every PMOS of the cells; writes ROOT/study/study.json, errors.csv and histograms.txt."""
    started, cpu_start = time.time(), time.process_time()
    cells = list(dict.fromkeys(cells))
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        raise KitError(f"not a cell of ivshift: {', '.join(unknown)} (cells: {', '.join(CELLS)})")
    config = read_config(config_path)
    constants = rd.load_constants()
    commit = git_commit()
    folder = output_folder(root)

    # simulate the operating points at the stress condition, the study's only ngspice runs
    table = stress_table("tt", [config.stress_vdd], [config.stress_temperature], cells, jobs=1, root=folder)
    work, unscored, duties = jobs_of(table, cells, config, constants)
    for entry in unscored:
        log(f"study: {entry['cell']} {entry['device']} has duty {entry['alpha']:g} ({entry['kind']}), a single phase "
            "that every method gives exactly; not scored")

    journal = Journal(folder, hashlib.sha256((source_digest(SOURCES) + config.text).encode()).hexdigest())
    results = {}
    pool = multiprocessing.get_context("spawn").Pool(jobs) if jobs > 1 else None
    try:
        for number, cell in enumerate(cells, 1):
            todo = [job for job in work[cell] if journal.get(job.key) is None]
            log(f"study: {cell} ({number} of {len(cells)}), {len(work[cell])} PMOS, {config.length:,} periods of "
                f"{config.period:g} s, {len(work[cell]) - len(todo)} from {journal.path.name}")
            done = pool.imap_unordered(_study, todo) if pool else map(_study, todo)
            for key, result in done:
                journal.put(key, cell, result, 0, result["full"]["cpu"])
                log(f"study: {cell} {result['device']}: full integration of {result['full']['phases']:,} phases in "
                    f"{result['full']['cpu']:.1f} CPU s, ΔVth {', '.join(f'{n} {v:.2f} mV' for n, v in result['full']['dvth_mv'].items())}")
            for job in work[cell]:
                results[(cell, job.device)] = journal.get(job.key)["value"]
    finally:
        if pool:
            pool.close()
            pool.join()

    # score every method against full integration
    ordered = []
    for (cell, device), result in results.items():
        result["alpha"] = duties[(cell, device)]["alpha"]
        ordered.append(result)

    # integrate the aged corners' square wave of each duty
    scored = list(config.times.values())
    cycles = rd.cycles_at(scored, config.period)
    log(f"study: the square wave of each duty at a {config.period:g} s period, as the aged corners take it")
    rd.prefetch([(r["alpha"], config.stress_temperature, config.period, cycles, constants) for r in ordered], jobs)
    for result in ordered:
        values = rd.shift(result["kv"], result["alpha"], config.period, config.stress_temperature, scored, constants)
        result["square_wave_mv"] = dict(zip(config.times, (1000.0 * float(v) for v in values)))
    probe = next((job for cell in cells for job in work[cell]), None)
    sensitivity = None
    if probe:
        log(f"study: every method at {next(iter(config.times))} on {probe.cell} {probe.device} with ξ2 = "
            f"{constants.xi2:g} and {XI2_BESIDE:g}")
        sensitivity = xi_sensitivity(probe)
    rows, unfitted = score_rows(ordered, config)
    pending = pending_rows(rows, unfitted, config.bound_pct)
    table_summary = summary(rows, unfitted, config, cells)
    counts = histograms(rows, config, cells)
    spent = costs(ordered, config)
    speed = score.speedups(spent)
    misses = {m: sum(1 for r in rows if r["method"] == m and r["missed"])
              + sum(1 for u in unfitted if u["method"] == m) for m in method_names(config)}
    chosen, chosen_speed = score.verdict(misses, speed, method_names(config))

    record = {
        "commit": commit,
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
        "command": command,
        "config": {"path": config.path, "text": config.text},
        "cells": cells,
        "jobs": jobs,
        "period": config.period,
        "probability": config.probability,
        "seed": config.seed,
        "compression_seed": config.compression_seed,
        "length": config.length,
        "times": config.times,
        "slices": list(config.slices),
        "compression_window": config.compression_window,
        "fit_window": config.fit_window,
        "fit_points": config.fit_points,
        "bound_pct": config.bound_pct,
        "edges_pct": list(config.edges_pct),
        "stress": {"vdd": config.stress_vdd, "temperature": config.stress_temperature,
                   "commit": table.get("commit"), "date": table.get("date"), "runs": table.get("runs")},
        "constants": {"xi1": constants.xi1, "xi2": constants.xi2, "k1_mantissa": rd.mantissa(constants)},
        "methods": method_names(config),
        "families": {name: {"formula": family.formula, "title": fits.TITLES[name]}
                     for name, family in fits.FAMILIES.items()},
        "results": ordered,
        "unscored": unscored,
        "unfitted": unfitted,
        "summary": table_summary,
        "histograms": counts,
        "costs": spent,
        "speedups": speed,
        "misses": misses,
        "pending": pending,
        "verdict": {"method": chosen, "speedup": chosen_speed},
        "xi_sensitivity": sensitivity,
        "wall_seconds": round(time.time() - started, 1),
        "main_cpu_seconds": round(time.process_time() - cpu_start, 1),
    }
    write_atomic(folder / "errors.csv", table_csv(rows, ordered))
    write_atomic(folder / "histograms.txt", histogram_text(counts, config))
    write_atomic(record_path(root), json.dumps(record, indent=1))
    journal.remove()
    return record


def read_record(root):
    path = record_path(root)
    if not path.is_file():
        raise StudyError(f"{path}: no study record (run python3 -m ivshift study)")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: unreadable study record: {error}") from None


def console_lines(record):
    """The run's own account: a text histogram per method and cell, every miss and the verdict."""
    labels = score.bin_labels(record["edges_pct"])
    lines = ["histograms: signed error against full integration in %, counts over the PMOS and scored times, bins "
             + ", ".join(f"[{label}]" for label in labels)]
    for method, by_cell in record["histograms"].items():
        for cell, counts in by_cell.items():
            bars = " ".join(f"{count:3d}" for count in counts)
            lines.append(f"histogram {method:<26} {cell:<16} {bars}")
    for key, reason in record["pending"]:
        lines.append(f"miss: {key}   {reason}")
    for method in record["methods"]:
        lines.append(f"{method}: {record['misses'][method]} misses, {record['costs'][method]:.2f} CPU s, "
                     f"{record['speedups'][method]:.3g} times faster than full integration "
                     f"({record['costs'][FULL]:.1f} CPU s)")
    verdict = record["verdict"]
    lines.append(f"verdict: {verdict['method']}" + (f", {verdict['speedup']:.3g} times faster than full integration"
                                                     if verdict["speedup"] else "")
                 + "; it waits on design:rd:xi, and the library keeps full integration until xi1 and xi2 have a "
                   "cited source")
    return lines
