"""Method study section of the results page"""

import math
import statistics

from ivshift.study import score
from ivshift.study.run import FULL, read_record

TITLE = "## Method study"
LABELS = {"time_slicing": "time slicing", "compression": "waveform compression", "extrapolation": "extrapolation"}
# figures that Online NBTI Wear-out Estimation gives for its own runs, printed beside and never used as pass marks
REFERENCE_FIGURES = (
    ("80% accuracy of the RD model tuned by time slicing against the RelXpert simulator",
     "Section 5.3, on the time slicing of Section 5.1", "simulator"),
    ("the RD model 8 times faster than the RelXpert simulator", "Section 5.3", "simulator"),
    ("91% accuracy of waveform compression against the tuned RD model", "Section 6.1, Figure 6-2", "compression"),
    ("93% accuracy of extrapolation at one day", "Section 6.2, Table 4", "log2_1d"),
    ("extrapolation 10^2 times faster than the RD model", "Sections 6.2 and 7.1.2", "log2_speed"),
    ("R² of 0.9947 for the logarithmic fit of one year of a 1 Hz square wave", "Section 6.2, Figure 6-9", "r2"),
)


def method_title(method, record):
    if method == FULL:
        return "full integration"
    if method.startswith("time_slicing_k"):
        return f"time slicing, K = {int(method.rsplit('k', 1)[1]):,}"
    if method == "compression":
        return "compression, mean and standard deviation"
    if method == "compression_mean":
        return "compression, mean only"
    family = method.split("_", 1)[1]
    return f"extrapolation, {record['families'][family]['title']}"


def prose_title(method, record):
    """A method's name inside a sentence."""
    if method == "compression":
        return "waveform compression by mean and standard deviation"
    if method == "compression_mean":
        return "waveform compression by the mean alone"
    if method.startswith("time_slicing_k"):
        return f"time slicing at K = {int(method.rsplit('k', 1)[1]):,}"
    if method.startswith("extrapolation_"):
        return f"extrapolation by the {record['families'][method.split('_', 1)[1]]['title']} fit"
    return method_title(method, record)


def cell_text(entry):
    if entry["count"] == 0:
        return f"no fit converged ({entry['unfitted']})"
    text = f"{score.format_error(entry['median_pct'])}, {score.format_error(entry['worst_pct'])}, {entry['misses']}"
    return text


def accuracy(errors):
    """100% less the mean size of the errors, as the reference states its accuracies."""
    return 100.0 - statistics.fmean(abs(e) for e in errors) if errors and all(map(math.isfinite, errors)) else None


def errors_of(record, method, time_name=None):
    found = []
    for result in record["results"]:
        entry = result["methods"][method]
        if entry["dvth_mv"] is None:
            continue
        for name, value in entry["dvth_mv"].items():
            if time_name in (None, name):
                found.append(score.relative_error(value, result["full"]["dvth_mv"][name]))
    return found


def r_squared(record, method):
    return [r["methods"][method]["r2"] for r in record["results"] if r["methods"][method]["r2"] is not None]


def verdict_text(record):
    method, speedup = record["verdict"]["method"], record["verdict"]["speedup"]
    misses, methods, speed = record["misses"], record["methods"], record["speedups"]
    if method != FULL:
        own = own_seconds(record)
        return (f"On these figures the study would use {prose_title(method, record)} for the library, because it "
                f"is the fastest method with no miss, {speedup:.3g} times faster than full integration over the "
                f"same PMOS. Its gain is the draw of the input patterns past the first {window_of(record):,} periods, "
                f"which it does not need. Without the draws it runs {own[FULL] / own[method]:.3g} times as fast as "
                "full integration.")
    clean = [m for m in methods if misses[m] == 0]
    if clean:
        return (f"On these figures the study would keep full integration for the library. Only "
                f"{' and '.join(prose_title(m, record) for m in clean)} stay within {record['bound_pct']:g}% of it on "
                f"every PMOS at every scored time, and they are no faster (speed-up "
                f"{' and '.join(f'{speed[m]:.3g}' for m in clean)}).")
    scored = len(record["times"]) * len(record["results"])
    fewest = min(methods, key=lambda m: (misses[m], -speed[m]))
    return (f"On these figures the study would keep full integration for the library, because no shortcut stays "
            f"within {record['bound_pct']:g}% of it on every PMOS at every scored time. The fewest misses are those "
            f"of {prose_title(fewest, record)}, {misses[fewest]} of {scored}.")


def worst_square(record, times):
    worst = []
    for name in times:
        errors = [score.relative_error(r["square_wave_mv"][name], r["full"]["dvth_mv"][name]) for r in record["results"]]
        worst.append(f"{score.format_error(score.worst(errors))} at {name}")
    return ", ".join(worst[:-1]) + " and " + worst[-1]


def window_of(record):
    return max(record["compression_window"], record["fit_window"])


def own_seconds(record):
    """CPU seconds of each method without its draw of the input patterns: the whole waveform's for full
    integration and time slicing, the first window's for the others."""
    own = {}
    for method in [FULL] + record["methods"]:
        draw = "whole" if method == FULL or method.startswith("time_slicing") else "window"
        spent = sum(r["full"]["cpu"] if method == FULL else r["methods"][method]["cpu"] for r in record["results"])
        own[method] = spent - sum(r["draw"][draw] for r in record["results"])
    return own


def section(root="build"):
    """The method study section and the corners it simulated, which are none."""
    record = read_record(root)
    methods = record["methods"]
    cells = record["cells"]
    times = list(record["times"])
    devices = len(record["results"])
    window = window_of(record)
    stress = record["stress"]
    constants = record["constants"]
    families = record["families"]
    lines = [
        TITLE,
        "",
        "The study compares three shortcuts of Online NBTI Wear-out Estimation with full integration of the RD "
        "model, every stress and recovery phase of the waveform to 10 years, on every PMOS of "
        f"{'the six cells' if len(cells) == 6 else ', '.join(cells)}. Each PMOS's waveform comes from "
        f"pseudo-random input patterns at a {record['period']:g} s pattern period, each input high with probability "
        f"{record['probability']:g}, drawn from one generator per cell seeded with {record['seed']} and the cell's "
        f"name, and passed through the cell's stress table at {stress['vdd']:.2f} V and {stress['temperature']:g} C. "
        "A stress phase is a run of consecutive stressed periods and a recovery phase a run of unstressed ones, and "
        "every phase runs through equations 2.7 and 2.8 of the RD model of section Stress and ΔVth. Each PMOS's Kv "
        "comes from its mean Vgs and Vth over its stressed states, as in the libraries.",
        "",
        "The RD model's constants come from a 90 nm study and were not fitted to SG13G2. The relative errors below "
        "do not depend on K1 or Kv, but they do depend on ξ1 and ξ2, which as printed "
        f"({constants['xi1']:g} and {constants['xi2']:g}) make a 50% duty age a PMOS more than static stress. Every "
        "figure here is made with those constants, and the study's verdict stands on `signoff/pending` under "
        "`design:rd:xi` until both have a cited source. Until then the libraries keep full integration of a square "
        "wave of each PMOS's duty, as the aged corners take it.",
        "",
        f"Every figure of this section was made by `{record['command']}` at commit {record['commit']} on "
        f"{record['date']}, with {record['jobs']} worker{'s' if record['jobs'] != 1 else ''}, in "
        f"{record['wall_seconds']:.0f} s wall-clock. The study simulates no corner with ngspice. Its only ngspice "
        f"runs are the {stress['runs']} operating points of the stress table at {stress['vdd']:.2f} V and "
        f"{stress['temperature']:g} C (tt), which that run made at commit {stress['commit']}.",
        "",
        "| method | reference | what it does |",
        "|---|---|---|",
        "| full integration | the reference | every stress and recovery phase of the waveform |",
        "| time slicing, K = " + ", ".join(f"{k:,}" for k in record["slices"]) + " | Online NBTI Wear-out "
        "Estimation, Section 5.1 | each K periods merged into one stress phase of their stressed periods followed "
        "by one recovery phase of the rest; neighbouring phases of one kind join |",
        f"| compression, mean and standard deviation | same, Section 6.1 | the mean and population standard deviation "
        f"of the stress and recovery run lengths over the first {record['compression_window']:,} periods (the last "
        f"run, cut by the window, left out), runs regenerated from normal distributions with seed "
        f"{record['compression_seed']} and the PMOS's name, a run at or below zero drawn again |",
        "| compression, mean only | same, Figure 6-2 | every run at its measured mean |",
        f"| extrapolation | same, Section 6.2 and Table 5 | {record['fit_points']} points of the full integration at "
        f"regular intervals over the first {record['fit_window']:,} periods, fitted by lmfit (leastsq) with each "
        "family below |",
        "",
        f"The families of Table 5, whose formulas the transcription lost, are written with x = t / "
        f"{record['fit_window'] * record['period']:,.0f} s:",
        "",
        "| family | formula | R² median | R² lowest | converged |",
        "|---|---|---|---|---|",
    ]
    for name, family in families.items():
        values = r_squared(record, f"extrapolation_{name}")
        unfit = sum(1 for u in record["unfitted"] if u["method"] == f"extrapolation_{name}")
        lines.append(f"| {family['title']} | ΔVth = {family['formula']} | "
                     + (f"{statistics.median(values):.6f} | {min(values):.6f}" if values else "- | -")
                     + f" | {devices - unfit} of {devices} |")
    lines += [
        "",
        "R² is printed beside each fit and is never used to rank one.",
        "",
        f"Each method is scored by its relative error against full integration at "
        f"{', '.join(times[:-1])} and {times[-1]}, none of which any fit or statistic saw (they see the first "
        f"{window * record['period']:,.0f} s). The study's bound is {record['bound_pct']:g}%. Each entry gives the "
        "median error, the worst error and the count of misses over the cell's PMOS:",
        "",
        "| method | cell | " + " | ".join(times) + " |",
        "|---|---|" + "---|" * len(times),
    ]
    for method in methods:
        for cell in cells:
            entries = record["summary"][method][cell]
            lines.append(f"| {method_title(method, record)} | {cell} | "
                         + " | ".join(cell_text(entries[name]) for name in times) + " |")

    # time each method
    own = own_seconds(record)
    lines += [
        "",
        f"CPU seconds of each method over the {devices} PMOS, measured side by side in the same run. Full "
        "integration and time slicing read the whole waveform, so their first figure includes drawing its input "
        f"patterns ({sum(r['draw']['whole'] for r in record['results']):.0f} CPU seconds in all). Compression and "
        f"extrapolation read only the first {window:,} periods, and their first figure includes that draw, the "
        "statistics or the fit and their own integration. The second figure leaves each method's draw of the input "
        "patterns out.",
        "",
        "| method | CPU seconds | speed-up over full integration | CPU seconds without the draw | speed-up "
        "without the draw | misses |",
        "|---|---|---|---|---|---|",
    ]
    lines.append(f"| full integration | {record['costs'][FULL]:.1f} | 1 | {own[FULL]:.1f} | 1 | - |")
    for method in methods:
        lines.append(f"| {method_title(method, record)} | {record['costs'][method]:.2f} | "
                     f"{record['speedups'][method]:.3g} | {own[method]:.2f} | {own[FULL] / own[method]:.3g} | "
                     f"{record['misses'][method]} |")

    # list full integration per PMOS
    lines += [
        "",
        "Full integration of each PMOS, with its cost:",
        "",
        "| cell | PMOS | duty | phases | " + " | ".join(f"ΔVth {n} (mV)" for n in times)
        + " | CPU seconds (draw, integration) |",
        "|---|---|---|---|" + "---|" * len(times) + "---|",
    ]
    for result in record["results"]:
        full = result["full"]
        lines.append(f"| {result['cell']} | {result['device']} | {result['alpha']:.4g} | {full['phases']:,} | "
                     + " | ".join(f"{full['dvth_mv'][n]:.2f}" for n in times)
                     + f" | {full['cpu']:.1f} ({result['draw']['whole']:.1f}, {full['cpu_integration']:.1f}) |")
    for entry in record["unscored"]:
        lines.append(f"| {entry['cell']} | {entry['device']} | {entry['alpha']:g} ({entry['kind']}, not scored) | 1 | "
                     + " | ".join("-" for _ in times) + " | - |")

    # compare the aged corners' square wave
    lines += [
        "",
        "The aged corners take each PMOS's ΔVth from a square wave of its duty at the same period (ivshift/rd.py). "
        "It is no method of the study, and its error against full integration of the pseudo-random waveform is "
        f"given beside. Its worst error is {worst_square(record, times)}:",
        "",
        "| cell | PMOS | duty | " + " | ".join(f"square wave {n} (mV)" for n in times) + " | "
        + " | ".join(f"error {n}" for n in times) + " |",
        "|---|---|---|" + "---|" * (2 * len(times)),
    ]
    for result in record["results"]:
        square, full = result["square_wave_mv"], result["full"]["dvth_mv"]
        lines.append(f"| {result['cell']} | {result['device']} | {result['alpha']:.4g} | "
                     + " | ".join(f"{square[n]:.2f}" for n in times) + " | "
                     + " | ".join(score.format_error(score.relative_error(square[n], full[n])) for n in times) + " |")

    # show the errors' dependence on ξ2
    sensitivity = record.get("xi_sensitivity")
    if sensitivity:
        values = list(sensitivity["xi2"])
        lines += [
            "",
            f"The errors depend on ξ2. The same run scored every method on {sensitivity['cell']} "
            f"{sensitivity['device']} at {sensitivity['time']} with ξ2 as printed and with {values[1]}, over a "
            f"waveform that ends at {sensitivity['time']}. With ξ2 = {values[1]} the second design review (S3) found "
            "time slicing at K = 1,000 about 1% off on a 50% square wave of 1 s cycles:",
            "",
            "| method | " + " | ".join(f"error with ξ2 = {v}" for v in values) + " |",
            "|---|" + "---|" * len(values),
            "| full integration (mV) | " + " | ".join(f"{sensitivity['xi2'][v]['full_mv']:.2f}" for v in values) + " |",
        ]
        for method in methods:
            found = [sensitivity["xi2"][v]["errors_pct"].get(method) for v in values]
            lines.append(f"| {method_title(method, record)} | "
                         + " | ".join("no fit" if e is None else score.format_error(e) for e in found) + " |")

    # list the compression statistics
    lines += [
        "",
        f"Run lengths over the first {record['compression_window']:,} periods, in periods, and the draws taken "
        "again because they came out at or below zero:",
        "",
        "| cell | PMOS | stress runs | stress mean | stress SD | recovery runs | recovery mean | recovery SD | "
        "regenerated phases | redraws |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in record["results"]:
        entry = result["methods"]["compression"]
        stats = entry["statistics"]
        lines.append(f"| {result['cell']} | {result['device']} | {stats['stress']['runs']} | "
                     f"{stats['stress']['mean']:.4f} | {stats['stress']['sd']:.4f} | {stats['recovery']['runs']} | "
                     f"{stats['recovery']['mean']:.4f} | {stats['recovery']['sd']:.4f} | {entry['phases']:,} | "
                     f"{entry['redraws']:,} |")

    # print the reference's own figures
    lines += [
        "",
        "Figures of Online NBTI Wear-out Estimation, printed beside the project's and never used as pass marks. "
        "Its accuracies are read here as 100% less the mean size of the relative error:",
        "",
        "| figure of the reference | where | the project's figure |",
        "|---|---|---|",
    ]
    for text, where, kind in REFERENCE_FIGURES:
        lines.append(f"| {text} | {where} | {reference_counterpart(record, kind)} |")

    # count the misses and give the verdict
    total = sum(record["misses"].values())
    lines += [
        "",
        f"{total} misses stand on `signoff/pending`, one row each, keyed `study:METHOD:CELL:PMOS:TIME` with the "
        "measured error first (a fit that did not converge is keyed with the time `fit`). The run prints each of "
        "them and an error histogram per method and cell, and writes the whole table to build/study/errors.csv "
        "and the histograms to build/study/histograms.txt.",
        "",
        verdict_text(record) + " The verdict waits on `design:rd:xi`, and the libraries keep full integration of "
        "the square wave until ξ1 and ξ2 have a cited source.",
    ]
    return lines, []


def reference_counterpart(record, kind):
    if kind == "simulator":
        return "none: the project runs no reliability simulator to compare with"
    if kind == "compression":
        value = accuracy(errors_of(record, "compression"))
        mean_only = accuracy(errors_of(record, "compression_mean"))
        return (f"{value:.2f}% with mean and standard deviation, {mean_only:.2f}% with the mean only, over every "
                "PMOS and scored time")
    if kind == "log2_1d":
        value = accuracy(errors_of(record, "extrapolation_log2", "1d"))
        first = accuracy(errors_of(record, "extrapolation_log1", "1d"))
        return (f"{value:.2f}% for the second-order logarithmic fit and {first:.2f}% for the first-order one at 1d, "
                "over every PMOS" if value is not None and first is not None else "no converged fit")
    if kind == "log2_speed":
        return f"{record['speedups']['extrapolation_log2']:.3g} for the second-order logarithmic fit, draw included"
    if kind == "r2":
        first, second = r_squared(record, "extrapolation_log1"), r_squared(record, "extrapolation_log2")
        return (f"median {statistics.median(first):.4f} for the first-order and {statistics.median(second):.4f} for "
                f"the second-order logarithmic fit, over {record['fit_window'] * record['period']:,.0f} s")
    raise ValueError(f"no counterpart of kind {kind}")
