"""Results page"""

import csv
import json
import re
import statistics
from datetime import datetime, timezone
from pathlib import Path

from ivshift import aged, ageing, paths
from ivshift.char.arcs import sensitising_states
from ivshift.char.capacitance import capacitance_section, pin_capacitance
from ivshift.char.corner import default_tables
from ivshift.char.grid import miss
from ivshift.corners import GRID_TEMPERATURES, SIMULATED, Corner, CornerError, simulated_corners, simulated_line
from ivshift.kit import CELLS, Kit
from ivshift.liberty import DEFINITION
from ivshift.rd import RDError
from ivshift.runs import write_atomic
from ivshift.study import section as study_section
from ivshift.study.config import StudyError

RELEASE_CORNERS = 165
# the release grid: its supplies, and the corners of each supply (six temperatures, three ages)
RELEASE_SUPPLIES = 9
CORNERS_PER_SUPPLY = 18
KIT_CORNERS_IN_RELEASE = 3
SIGNOFF = Path("build/signoff")
# the project's bound for internal energy against a settled run (tests/test_energy_settled.py)
ENERGY_PCT = 5.0
PENDING = Path("signoff/pending")


class ReportError(RuntimeError):
    pass


KIT_CORNERS = ("tt_1p20V_25C_fresh", "ss_1p08V_125C_fresh", "ff_1p32V_m40C_fresh")
# the corners of CI's items: the sample, the aged sample and sg13g2_inv_1 at the six temperatures of 1.20 V
CI_CORNERS = KIT_CORNERS + ("tt_1p20V_25C_1y", "tt_1p20V_25C_10y") + tuple(
    f"tt_1p20V_{'m' if t < 0 else ''}{abs(t)}C_fresh" for t in (-40, 0, 25, 55, 85, 125))
AGEING_REASON = ("its ngspice runs are the stress table's operating points at the nine grid supplies and six "
                 "temperatures, with no library corner")
STUDY_REASON = "its only ngspice runs are the stress table's operating points at the stress condition"


def load_corner(root, corner, mode="refined"):
    folder = Path(root) / "char" / corner / mode
    files = sorted(folder.glob("*.json"))
    if not files:
        raise ReportError(f"no {mode} characterisation records in {folder}")
    records = {f.stem: json.loads(f.read_text()) for f in files}
    return {name: records[name] for name in CELLS if name in records}


def signoff_run(corner, folder=SIGNOFF, name="*"):
    """The newest signoff report that judged the corner, with its reference table."""
    found = []
    for report in Path(folder).glob(f"{name}/report.json"):
        data = json.loads(report.read_text())
        items = data.get("checks", {}).get("arcs", {}).get("items", [])
        if any(f"/{corner}/" in item["name"] for item in items):
            found.append((report.stat().st_mtime, report, data))
    if not found:
        raise ReportError(f"no signoff report in {folder} judged {corner}")
    mtime, report, data = max(found)
    when = datetime.fromtimestamp(mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return report, data, when


def arc_errors(data, corner):
    """Delay and slew items of the arcs check at the corner, with their errors against ngspice.

    An item lists one simulation per side state that its arc covers, and the table must hold the
    slowest of them.
    """
    rows = []
    for item in data["checks"]["arcs"]["items"]:
        if f"/{corner}/" not in item["name"] or "table_ps" not in item:
            continue
        simulated = max(item["ngspice_ps"])
        error = item["table_ps"] - simulated
        rows.append((item["name"], item["status"], error, 100 * error / simulated))
    if not rows:
        raise ReportError(f"signoff report has no delay or slew item at {corner}")
    return rows


def reference_medians(report, corner):
    """Median error against the kit's tables, of delays and of slews, from signoff's reference table."""
    path = report.parent / "models" / f"reference.{corner}.csv"
    if not path.exists():
        raise ReportError(f"{path} is missing")
    errors = {"delay": [], "slew": []}
    with open(path) as stream:
        for number, row in enumerate(csv.DictReader(stream), 2):
            try:
                kind = "slew" if row["table"].endswith("_transition") else "delay"
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{path}:{number}: unreadable row {row}") from None
            errors[kind].append(100 * abs(own - kit) / abs(kit))
    if not errors["delay"] or not errors["slew"]:
        raise ReportError(f"{path} lacks delay or slew rows")
    return {kind: statistics.median(values) for kind, values in errors.items()}


def load_settled(root, corner):
    """The settled run of a corner, as written by python -m ivshift settled."""
    path = Path(root) / "char" / corner / "settled" / "settled.json"
    if not path.exists():
        raise ReportError(f"{path} is missing: make settled writes it")
    try:
        data = json.loads(path.read_text())
        for point in data["points"]:
            for name in ("cell", "key", "slew", "load", "rise_power", "fall_power"):
                point[name]
        for name in ("commit", "date", "workers", "span_ns", "step_ps", "core_seconds"):
            data[name]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is garbled: {error!r}") from None
    if not data["points"]:
        raise ReportError(f"{path} holds no point")
    return data


def energy_errors(settled, planned):
    """Each planned internal energy against its settled run: (cell, key, table, slew, load, planned pJ,
    settled pJ, error in percent)."""
    rows = []
    for point in settled["points"]:
        record = planned.get(point["cell"])
        if record is None or point["key"] not in record["states"]:
            raise ReportError(f"the planned run has no {point['cell']} {point['key']}")
        if point["slew"] not in record["slews"] or point["load"] not in record["loads"]:
            raise ReportError(f"{point['cell']}: slew {point['slew']} ns, load {point['load']} pF is not a point "
                              "of the planned grid; the settled and planned runs differ in their plan")
        row, column = record["slews"].index(point["slew"]), record["loads"].index(point["load"])
        for table in ("rise_power", "fall_power"):
            value = record["states"][point["key"]]["tables"][table][row][column]
            reference = point[table]
            rows.append((point["cell"], point["key"], table, point["slew"], point["load"], value, reference,
                         100 * (value / reference - 1)))
    return rows


def worst_energy(rows):
    """The row of largest absolute error of each cell, cells in the order first met."""
    worst = {}
    for row in rows:
        if row[0] not in worst or abs(row[7]) > abs(worst[row[0]][7]):
            worst[row[0]] = row
    return worst


def energy_key(corner, row):
    return f"energy:{corner}:{row[0]}/{row[1]}/{row[2]}/{row[3]:g}/{row[4]:g}"


def listed_energy(path=PENDING):
    """Keys of the energy rows of the pending list; a row without a reason is an error."""
    if not Path(path).exists():
        raise ReportError(f"{path} is missing")
    keys = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("energy:"):
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise ReportError(f"{path}:{number}: row {key} has no reason")
            keys.add(key)
    return keys


def check_listed(corner, rows, listed):
    """Every point past the energy bound stands on the pending list, and every listed point of the corner misses."""
    misses = {energy_key(corner, row) for row in rows if abs(row[7]) > ENERGY_PCT}
    mine = {key for key in listed if key.startswith(f"energy:{corner}:")}
    if misses - mine:
        raise ReportError(f"past the {ENERGY_PCT:g}% energy bound and not on the pending list: {sorted(misses - mine)}")
    if mine - misses:
        raise ReportError(f"on the pending list but inside the {ENERGY_PCT:g}% energy bound: {sorted(mine - misses)}")
    return sorted(misses)


def energy_section(corner, settled, planned, listed):
    rows = energy_errors(settled, planned)
    misses = check_listed(corner, rows, listed)
    lines = [
        "Internal energy against settled runs: `make settled` at commit "
        f"{settled['commit']} on {settled['date']}, with {settled['workers']} workers and "
        f"{settled['core_seconds']:.0f} core-seconds, ran the arc deck with a {settled['step_ps']:g} ps step and "
        f"a window of {settled['span_ns']:g} ns from the start of the input ramp, at the four corners and the "
        "centre of every power table of every state. Each figure is the planned run's table entry over the "
        f"settled run's, less one. The project's bound is {ENERGY_PCT:g}%.",
        "",
        "| cell | points | worst error | at | past the bound |",
        "|---|---|---|---|---|",
    ]
    for cell, row in worst_energy(rows).items():
        mine = [r for r in rows if r[0] == cell]
        past = sum(1 for r in mine if abs(r[7]) > ENERGY_PCT)
        lines.append(
            f"| {cell} | {len(mine)} | {row[7]:+.2f}% ({row[5]:.5g} pJ against {row[6]:.5g} pJ) | {row[2]} of "
            f"{row[1]} at {row[3]:g} ns, {row[4]:g} pF | {past} |"
        )
    if misses:
        lines += ["", "Points past the bound, each a row of signoff/pending: " + ", ".join(f"`{m}`" for m in misses) + "."]
    return lines


def kit_capacitance(corner):
    """The kit's pin capacitances at a kit corner, with the file they were read from."""
    path = Kit().shipped_liberty(Corner.parse(corner).process)
    return pin_capacitance(path, CELLS), path.name


def all_states():
    kit = Kit()
    return sum(len(sensitising_states(c, p, c.outputs[0])) for c in (kit.cell(n) for n in CELLS) for p in c.inputs)


def corner_section(corner, records, planned, signed, settled, listed, shipped):
    report, data, when = signed
    first = next(iter(records.values()))
    sample = next(iter(planned.values()))
    planned_core = sum(d["core_seconds"] for d in planned.values())
    planned_runs = sum(d["runs"] for d in planned.values())
    runs = sum(d["runs"] for d in records.values())
    core = sum(d["core_seconds"] for d in records.values())
    medians = reference_medians(report, corner)
    figure = data["figures"].get(f"kit_median_error_{corner}_plain_pct")
    if figure is None:
        raise ReportError(f"{report} has no figure kit_median_error_{corner}_plain_pct")
    errors = arc_errors(data, corner)
    worst = max(errors, key=lambda row: abs(row[3]))
    failed = [row for row in errors if row[1] != "pass"]
    extended = [s for s in first["slews"] if s > 2.5074]
    lines = [
        f"## {corner}",
        "",
        f"Refined by `make lib` at commit {first['commit']} on {first['date']}, with {first['workers']} "
        f"workers on a machine with {first['cores']} cores. The library was written by a planned run at commit "
        f"{sample['commit']} on {sample['date']}, with {sample['workers']} workers, and judged by "
        f"`signoff run signoff/{report.parent.name}.toml` on {when}.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| slew index (ns) | {', '.join(f'{s:g}' for s in first['slews'])} |",
        f"| load index (pF) | {', '.join(f'{l:g}' for l in first['loads'])} |",
        f"| slews added past the shipped index (ns) | {', '.join(f'{s:g}' for s in extended) or 'none'} |",
        f"| refinement rounds | {first['rounds']} |",
        f"| simulations | {runs} |",
        f"| core-seconds | {core:.0f} |",
        f"| wall-clock seconds | {first['wall_seconds_corner']:.0f} |",
        f"| planned run: simulations and core-seconds | {planned_runs}, {planned_core:.0f} |",
        f"| kit median error, delays and slews (signoff figure) | {figure:.2f}% (bound 25%) |",
        f"| kit median error of delays | {medians['delay']:.2f}% |",
        f"| kit median error of slews | {medians['slew']:.2f}% |",
        f"| delay and slew items judged by signoff | {len(errors)}, {len(failed)} failed |",
        f"| worst arc error signoff found | {worst[3]:+.2f}% ({worst[2]:+.2f} ps) in {worst[0]} |",
        "",
        f"Refinement checked the midpoints{' and the cell centres' if first.get('centres_checked') else ''} "
        "of every delay and slew table.",
        "",
        "| cell | sensitising states | steps per run | simulations | core-seconds | worst check after refinement | within 3% or 1.2 ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, record in records.items():
        worst_mid = record["worst_midpoint"]
        where = (
            f"{worst_mid['error_pct']:.2f}% ({worst_mid['error_ps']:.2f} ps) in {worst_mid['table']} of "
            f"{worst_mid['state']} at {worst_mid['slew']:g} ns, {worst_mid['load']:g} pF"
        )
        inside = "yes" if not miss(worst_mid["simulated"], worst_mid["interpolated"])[1] else "no"
        lines.append(
            f"| {name} | {len(record['states'])} | {record['steps']} | {record['runs']} | "
            f"{record['core_seconds']:.0f} | {where} | {inside} |"
        )
    lines += [""] + energy_section(corner, settled, planned, listed)
    lines += [""] + capacitance_section(planned, *shipped, DEFINITION)
    return lines, core, planned_core


def render(corners, root):
    sections, costs, planned = [], {}, {}
    for corner in corners:
        records = load_corner(root, corner)
        sample = load_corner(root, corner, "planned")
        for mode, found in (("refined", records), ("planned", sample)):
            if sorted(found) != sorted(CELLS):
                raise ReportError(f"{corner}: {mode} records cover {sorted(found)}, not all six cells")
        lines, core, planned[corner] = corner_section(
            corner, records, sample, signoff_run(corner), load_settled(root, corner), listed_energy(),
            kit_capacitance(corner),
        )
        sections += closed(lines, [corner]) + [""]
        costs[corner] = core
    states = all_states()
    refined_all = {corner: load_corner(root, corner) for corner in corners}
    planned_all = {corner: load_corner(root, corner, "planned") for corner in corners}
    projection = release_projection(refined_all, planned_all)

    lines = [
        "# Results",
        "",
        "This page is generated by `python -m ivshift report` (ivshift/report.py) from the refined, planned "
        "and settled records in build/char/, the path records in build/paths/ and signoff's reports in "
        "build/signoff/. Each corner names the run that made its figures.",
        "",
        "A refined run (`make lib`) extends the shipped slew index until every output transition lies inside "
        "it, probes each cell's step count against 1 ps runs at -40 and 125 C, and refines the grid until interpolation "
        "misses direct simulation at no midpoint by more than both 3% of the simulated value and 1.2 ps; at the "
        "grid's extreme temperatures (-40 and 125 C) it checks the centre of every cell of the tables too. "
        "It writes each corner's grid and "
        "step counts to a plan, which is committed beside the library sample in lib/. A planned run "
        "(`make sample`, as in CI) simulates the table points of that grid only, and signoff judges its "
        "library. Every edge is simulated from the operating point of the state before it.",
        "",
        "CI characterises the three kit corners, all six cells, at their committed plans, and `signoff run "
        "signoff/ivshift.toml` judges them. It characterises the two aged corners for three cells, which "
        "`signoff run signoff/ivshift-aged-ci.toml` judges (section Aged corners). The planned runs of the kit "
        "corners cost "
        + ", ".join(f"{planned[c]:.0f} core-seconds at {c}" for c in corners) + ".",
        "",
    ]
    lines += sections
    lines += closed(aged_section(root, ci_root=Path(root) / "aged-ci"), [*AGED_CORNERS, FRESH_CORNER]) + [""]
    lines += paths_lines(root, corners) + [""]
    lines += closed(ageing_section(root), [], AGEING_REASON) + [""]
    lines += closed(cost_lines(states, projection), corners) + [""]
    return "\n".join(lines)


def kind_seconds(records, kinds):
    """Core-seconds of a corner's jobs of the given kinds, from its time split."""
    split = next(iter(records.values())).get("corner_time")
    if not split:
        raise ReportError(f"{next(iter(records.values()))['corner']}: record has no corner_time")
    return sum(entry["seconds"] for kind, entry in split["jobs"].items() if kind in kinds)


def release_projection(refined, planned):
    """Core-seconds of the release set with grid and step reuse per supply, from the dearest kit corner.

    Each supply runs its step probes once, refines the grid at its two extreme temperatures fresh,
    and runs its other sixteen corners at table points only; the three kit corners run at table
    points. Every figure is the dearest of the kit corners measured.
    """
    probes = max(kind_seconds(r, ("probe",)) for r in refined.values())
    refinement = max(kind_seconds(r, ("row", "extend", "capacitance", "leakage")) for r in refined.values())
    table = max(sum(d["core_seconds"] for d in p.values()) for p in planned.values())
    per_supply = probes + 2 * refinement + (CORNERS_PER_SUPPLY - 2) * table
    total = RELEASE_SUPPLIES * per_supply + KIT_CORNERS_IN_RELEASE * table
    return {"probes": probes, "refinement": refinement, "table": table, "per_supply": per_supply, "total": total}


def cost_lines(states, projection):
    p = projection
    return [
        "## Cost",
        "",
        f"The six cells have {states} sensitising states. With grid and step-count reuse per supply, each of the "
        f"{RELEASE_SUPPLIES} supplies of the release grid runs its step probes once ({p['probes']:.0f} core-seconds "
        f"at the dearest kit corner), refines its grid at its two extreme temperatures fresh ({p['refinement']:.0f} "
        f"core-seconds each, table points, midpoints and cell centres with capacitance and leakage) and runs its other "
        f"{CORNERS_PER_SUPPLY - 2} corners at table points only ({p['table']:.0f} core-seconds each, the dearest "
        f"planned kit corner), {p['per_supply']:.0f} core-seconds a supply. With the {KIT_CORNERS_IN_RELEASE} kit "
        f"corners at table points, the {RELEASE_CORNERS} corners come to about {p['total'] / 3600:.0f} core-hours, "
        f"{p['total'] / 8 / 3600:.1f} hours on 8 cores and {p['total'] / 2 / 3600:.1f} on 2, against the one "
        "night of 8 hours at most on 8 cores. These costs are the kit corners' at 1.08 to 1.32 V; corners at low "
        "supply have longer edges, a longer slew index and a longer window, and their cost is measured on one "
        "0.55 V corner when the release grid is built.",
    ]


def write(corners, root="build", path="doc/results.md"):
    """The whole page from the kit corners' runs, keeping as they are the sections that other report commands
    write, each ahead of the section that followed it."""
    old = Path(path).read_text().rstrip("\n").split("\n") if Path(path).exists() else []
    page = render(corners, root).rstrip("\n").split("\n")
    titles = [line for line in old if line.startswith("## ")]
    for position, title in enumerate(titles):
        if title in page:
            continue
        section = page_sections(old)[title]
        while section and not section[-1]:
            section = section[:-1]
        after = next((later for later in titles[position + 1:] if later in page), None)
        page = placed(page, title, [title] + section, after)
    write_atomic(Path(path), "\n".join(with_opening(page, path)) + "\n")
    return path


AGEING_TITLE = "## Stress and ΔVth"


def millivolts(value):
    return f"{value * 1000:.2f}"


def ageing_section(root):
    """Duties, ΔVth and the RD model's own figures from the last `python -m ivshift rd` run."""
    try:
        data = ageing.read(root)
    except RDError as error:
        raise ReportError(str(error)) from None
    table = data["stress_table"]
    ages = list(data["ages"])
    low, high = data["mantissa_range"]
    lines = [
        AGEING_TITLE,
        "",
        f"These figures were made by `python -m ivshift rd` at commit {data['commit']} on {data['date']}, from "
        f"the stress table that `python -m ivshift stress` wrote at commit {table['commit']} on {table['date']} "
        "(tt, nine supplies and six temperatures, every input state of the six cells). The RD model's constants "
        "come from Table 5.1 of Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI "
        "Circuits, a 90 nm study, and were not fitted to SG13G2. Each input is high with probability 0.5"
        + (f" except as {data['workload']} gives" if data["workload"] else "")
        + f", and a stressed PMOS sees a square wave of its duty at a {data['period']:g} s period. K1 has lost its "
        f"mantissa, and the value {data['mantissa']:g} is calibrated to the one figure below that states its "
        "condition (ivshift/data/rd_constants.toml). The two columns at the mantissa's ends span the whole range "
        "that the surviving exponent leaves. With ξ1 and "
        "ξ2 as printed, periodic stress ages a PMOS more than static stress at every duty (the ratio table below), "
        "which stands on signoff/pending (design:rd:xi and the test:rd:ratio rows). A stack PMOS whose source "
        "sits on a node between two off devices is judged by that node's leakage level at the operating point, "
        "which a cell that switches faster than the node charges may never reach. That is why sg13g2_nor3_1 XP1 "
        "is stressed in A1_B0_C1 and has a duty of 0.375, not 0.25.",
        "",
    ]

    # per-PMOS tables
    for condition in data["conditions"]:
        default = condition == data["default"]
        vdd, temperature = condition.split("_")
        heading = f"Stress at {vdd.replace('V', ' V')}, {temperature.replace('C', ' C')}"
        lines += [f"{heading}{' (the default stress condition)' if default else ''}:", ""]
        columns = ["cell", "PMOS", "duty", "Vgs (V)", "Vth (V)"] + [f"ΔVth {age} (mV)" for age in ages]
        if default:
            columns += [f"ΔVth 10y at K1 mantissa {low:g} (mV)", f"ΔVth 10y at K1 mantissa {high:g} (mV)"]
        lines += ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
        for cell, devices in data["cells"][condition].items():
            for device, entry in devices.items():
                bias = ["-", "-"] if entry["alpha"] == 0 else [f"{entry['vgs']:.4f}", f"{entry['vth']:.4f}"]
                row = [cell, device, f"{entry['alpha']:.4g} ({entry['kind']})"] + bias
                row += [millivolts(entry["shift"][age]) for age in ages]
                if default:
                    row += [millivolts(data["ends"][f"{end:g}"][cell][device]["10y"]) for end in (low, high)]
                lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    # calibration
    difference, tuned = data["calibration"]["difference"], data["calibration"]["tuned"]
    lines += [
        "The K1 working value reproduces the 6.7 mV between α = 0.5 and α = 0.1 after 10 years at 1.2 V and 75 C "
        "that Simulation-Based Analysis For NBTI Degradation In Combinational CMOS VLSI Circuits, Section 5.1, "
        "computed with equation 2.13. With the sg13g2_inv_1 PMOS's own PSP threshold there "
        f"({difference['vth']:.4f} V), equation 2.13 now gives {millivolts(difference['reached'])} mV, and a "
        f"mantissa of {difference['mantissa']:.3f} would give the figure exactly. The other surviving figure, the "
        "50 mV after 10 years that Online NBTI Wear-out Estimation, Section 5.1, tuned its RD model to, states no "
        f"stress condition. At the default stress condition the same PMOS reaches {millivolts(tuned['reached']['1'])} mV "
        f"after 10 years of static stress and {millivolts(tuned['reached']['0.5'])} mV at α = 0.5.",
        "",
    ]

    # dynamic over static
    times = list(data["ratio_times"])
    lines += [
        f"Dynamic over static ΔVth at equal time, {data['default'].split('_')[1].replace('C', ' C')}, "
        f"{data['period']:g} s period. Kv cancels, so the ratio holds for every PMOS. The project's bound is 1.",
        "",
        "| duty | " + " | ".join(times) + " |",
        "|---|" + "---|" * len(times),
    ]
    for alpha, values in data["ratios"].items():
        lines.append(f"| {alpha} | " + " | ".join(f"{v:.3f}" for v in values) + " |")
    misses = data["ratio_misses"]
    lines += ["", f"{len(misses)} of {len(data['ratios'])} duties exceed the bound." if misses
              else "Every duty is at or below the bound.", ""]

    # bounds and the period
    bounds = data["bounds"]
    lines += [
        f"Long-term bounds on the sg13g2_inv_1 PMOS at the default stress condition (duty {bounds['alpha']:g}):",
        "",
        "| method | " + " | ".join(f"ΔVth {age} (mV)" for age in ages) + " |",
        "|---|" + "---|" * len(ages),
        "| full integration | " + " | ".join(millivolts(bounds["full"][age]) for age in ages) + " |",
        "| equation 2.12 | " + " | ".join(millivolts(bounds["2.12"][age]) for age in ages) + " |",
        "| equation 2.13 | " + " | ".join(millivolts(bounds["2.13"][age]) for age in ages) + " |",
        "",
        "The model depends on the stress period. The same PMOS at duty 0.5:",
        "",
        "| period (s) | " + " | ".join(f"ΔVth {age} (mV)" for age in ages) + " |",
        "|---|" + "---|" * len(ages),
    ]
    for period, values in sorted(data["periods"].items(), key=lambda item: float(item[0])):
        lines.append(f"| {period} | " + " | ".join(millivolts(values[age]) for age in ages) + " |")
    bench = data["benchmark"]
    lines += [
        "",
        f"One trajectory of {bench['cycles']:,} cycles (10 years at {bench['period']:g} s, duty {bench['alpha']:g}, "
        f"{bench['temperature']:g} C) took {bench['cpu_seconds']:.1f} CPU seconds and a peak of "
        f"{bench['peak_rss_mb']:.0f} MB in a fresh process, against a budget of 20 s and 2 GB. The whole run took "
        f"{data['wall_seconds']:.0f} s with {data['jobs']} workers.",
    ]
    return lines


def placed(page, title, section, before):
    """The page's lines with one section replaced, or inserted ahead of another."""
    page = list(page)
    if title in page:
        start = page.index(title)
        end = next((i for i in range(start + 1, len(page)) if page[i].startswith("## ")), len(page))
        page[start:end] = section + ([""] if end < len(page) else [])
    else:
        place = page.index(before) if before in page else len(page)
        page[place:place] = section + [""]
    return page


def replace_guide_section(path, title, section, before):
    """Replace one section of a page of the user guide."""
    page = Path(path).read_text().rstrip("\n").split("\n")
    write_atomic(Path(path), "\n".join(placed(page, title, section, before)) + "\n")
    return path


def replace_section(path, title, section, before):
    """Replace one section of the results page, or insert it ahead of another, and write the page's opening
    again from every section's corners."""
    if not any(line.startswith(SIMULATED) for line in section):
        raise ReportError(f"{path}: the new section {title[3:]} gives no list of the corners it simulated")
    page = placed(Path(path).read_text().rstrip("\n").split("\n"), title, section, before)
    write_atomic(Path(path), "\n".join(with_opening(page, path)) + "\n")
    return path


# the page's opening

CAVEAT = ("The RD model's constants come from Table 5.1 of Simulation-Based Analysis For NBTI Degradation In "
          "Combinational CMOS VLSI Circuits, a 90 nm study, and were not fitted to SG13G2, so every aged figure "
          "on this page carries that caveat.")
OPENING = "Corners simulated on this page:"
RECEIVER_TITLE = "## Pin capacitance against the real receiver"


def required_titles():
    """Every section the page must hold, in no particular order."""
    from ivshift import inversion, release
    return [f"## {corner}" for corner in KIT_CORNERS] + [
        AGED_TITLE, paths.PATHS_TITLE, RECEIVER_TITLE, AGEING_TITLE, study_section.TITLE, COST_TITLE,
        release.RELEASE_TITLE, release.RUN_TITLE, inversion.SECTION_TITLE, CI_TITLE, "## Cost"]


def page_sections(page):
    """Each section's lines by its title."""
    sections, title = {}, None
    for line in page:
        if line.startswith("## "):
            title = line
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
    return sections


def not_run(simulated):
    """The release corners that no section simulated, supply by supply and age by age."""
    from ivshift.release import release_corners
    left = [c for c in release_corners() if c.name not in simulated]
    parts = []
    for supply in dict.fromkeys((c.process, c.vdd) for c in left):
        corners = [c for c in left if (c.process, c.vdd) == supply]
        name = corners[0].name.split("_")[0] + "_" + corners[0].name.split("_")[1]
        if len(corners) == CORNERS_PER_SUPPLY:
            parts.append(f"{name} all {CORNERS_PER_SUPPLY}")
            continue
        ages = []
        for age in ("fresh", "1y", "10y"):
            temperatures = sorted(c.temperature for c in corners if c.age == age)
            if not temperatures:
                continue
            where = ("at every temperature" if len(temperatures) == len(GRID_TEMPERATURES) else
                     "at " + ", ".join(f"{t:g}" for t in temperatures) + " C")
            ages.append(f"{age} {where}")
        parts.append(f"{name} {', '.join(ages)}")
    return parts


def with_opening(page, path):
    """The page with its opening written again: the RD model's caveat, and the corners that its sections
    simulated with the release corners that none did. A missing section, or one without its list, stops it."""
    sections = page_sections(page)
    missing = [title[3:] for title in required_titles() if title not in sections]
    if missing:
        raise ReportError(f"{path}: no section {', '.join(missing)}")
    simulated = []
    for title, lines in sections.items():
        found = [line for line in lines if line.startswith(SIMULATED)]
        if len(found) != 1:
            raise ReportError(f"{path}: section {title[3:]} gives {len(found)} lists of the corners it simulated, "
                              "not one")
        try:
            simulated += simulated_corners(found[0])
        except CornerError as error:
            raise ReportError(f"{path}: section {title[3:]}: {error}") from None
    simulated = list(dict.fromkeys(simulated))
    left = not_run(set(simulated))
    opening = [CAVEAT, "",
               f"{OPENING} {', '.join(sorted(simulated))}. Release corners that no section simulated: "
               + ("; ".join(left) if left else "none") + ".", ""]
    start = page.index("# Results") + 1 if "# Results" in page else 0
    rest = page[start:]
    # drop the opening written before, and the blank lines around it
    rest = [line for line in rest if not (line.startswith(CAVEAT[:40]) or line.startswith(OPENING))]
    while rest and not rest[0]:
        rest = rest[1:]
    return page[:start] + [""] + opening + rest


# the corners below the kit's supply whose timed paths, with the kit and aged corners', choose the pin
# capacitance definition; they run through the release (signoff/ivshift-low.toml)
LOW_CORNERS = ("tt_0p90V_25C_fresh", "tt_0p55V_25C_fresh")


def paths_lines(root, corners, release_root="build/release"):
    """The timed paths section: the kit and aged corners' paths under root, the low supplies' under the release's."""
    try:
        return closed(*paths.section(path_sources(root, corners, release_root)))
    except paths.PathError as error:
        raise ReportError(str(error)) from None


def write_release(release_root, root="build", path="doc/results.md", signoff=SIGNOFF,
                  bench=Path("build/bench/bench.json")):
    """The release grid's section, from the release's records, the signoff reports of its supplies and the
    benchmark; a supply config that ran carries its report."""
    from ivshift import release
    # the configuration of the three supplies' fresh corners, and any of one supply
    reports = sorted(Path(signoff).glob("ivshift-suppl*/report.json"))
    if not reports:
        raise ReportError(f"no signoff report of a release supply under {signoff}: the release section needs one")
    if not Path(bench).is_file():
        raise ReportError(f"{bench} is missing: the release section needs it")
    try:
        lines, simulated = release.section(release_root, reports, bench, kit_root=root)
        lines = closed(lines, simulated)
    except release.ReleaseError as error:
        raise ReportError(str(error)) from None
    return replace_section(path, release.RELEASE_TITLE, lines, CI_TITLE)


def write_release_run(release_root, config, path="doc/results.md", signoff=SIGNOFF):
    """The section of the 0.55 V run on per-cell grids, from its records and its configuration's signoff report,
    after the release grid's section."""
    from ivshift import release
    report = Path(signoff) / Path(config).stem / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} is missing: run signoff run {config} first")
    try:
        lines = closed(release.run_section(release_root, report), [c.name for c in release.read_corner_list(config)])
    except release.ReleaseError as error:
        raise ReportError(str(error)) from None
    return replace_section(path, release.RUN_TITLE, lines, "## Temperature inversion")


def write_inversion(release_root, supplies, path="doc/results.md"):
    """The temperature inversion section, from the inversion runs under the release's folder."""
    from ivshift import inversion
    try:
        lines = closed(inversion.section(release_root, supplies),
                       [f"{supply}_{'m' if t < 0 else ''}{abs(t)}C_fresh" for supply in supplies
                        for t in GRID_TEMPERATURES])
    except inversion.InversionError as error:
        raise ReportError(str(error)) from None
    return replace_section(path, inversion.SECTION_TITLE, lines, CI_TITLE)


def path_sources(root, corners, release_root="build/release"):
    """(root, corner) of every corner whose timed paths choose the pin capacitance definition."""
    return [(root, c) for c in list(corners) + list(AGED_CORNERS)] + [(release_root, c) for c in LOW_CORNERS]


def write_paths(corners, root="build", path="doc/results.md", release_root="build/release",
                guide="doc/user-guide.md"):
    """The timed paths section of the results page and the pin capacitance section of the user guide."""
    try:
        lines = paths.guide_lines(path_sources(root, corners, release_root))
    except paths.PathError as error:
        raise ReportError(str(error)) from None
    replace_guide_section(guide, paths.GUIDE_TITLE, lines, "## ")
    return replace_section(path, paths.PATHS_TITLE, paths_lines(root, corners, release_root), AGEING_TITLE)


def write_ageing(root="build", path="doc/results.md"):
    return replace_section(path, AGEING_TITLE, closed(ageing_section(root), [], AGEING_REASON), "## Cost")


def closed(lines, corners, reason=None):
    """A section's lines with its closing line of simulated corners."""
    while lines and not lines[-1]:
        lines = lines[:-1]
    try:
        return list(lines) + ["", simulated_line(corners, reason)]
    except CornerError as error:
        raise ReportError(str(error)) from None


def write_study(root="build", path="doc/results.md"):
    """The method study section after the stress and ΔVth section; the study simulates no corner."""
    try:
        lines = closed(*study_section.section(root), reason=STUDY_REASON)
    except StudyError as error:
        raise ReportError(str(error)) from None
    return replace_section(path, study_section.TITLE, lines, COST_TITLE)


# aged corners

AGED_TITLE = "## Aged corners"
AGED_CORNERS = ("tt_1p20V_25C_1y", "tt_1p20V_25C_10y")
FRESH_CORNER = "tt_1p20V_25C_fresh"


def reference_delays(records):
    """Default-arc delays of each cell at the reference point, by pin and edge, from planned tables."""
    slew, load = aged.REFERENCE
    delays = {}
    for name, data in records.items():
        rows = [i for i, s in enumerate(data["slews"]) if abs(s - slew) < 1e-9]
        columns = [j for j, l in enumerate(data["loads"]) if abs(l - load) < 1e-9]
        if not rows or not columns:
            raise ReportError(f"{data['corner']} {name}: the grid lacks the reference point {slew} ns, {load} pF")
        for pin in data["inputs"]:
            tables = default_tables(data, pin, data["outputs"][0])
            delays.setdefault(name, {})[pin] = {q: tables[q][rows[0]][columns[0]] for q in aged.DELAYS}
    return delays


def change(value, base):
    return f"{value * 1000:.2f} ({100 * (value / base - 1):+.2f}%)"


def aged_section(root, corners=AGED_CORNERS, fresh=FRESH_CORNER, ci_root=None):
    """Aged corners against fresh at the reference point, with their gate shifts and the runs behind them."""
    try:
        shifts = {c: ageing.read_shifts_record(root, c) for c in corners}
        k1 = aged.read_k1(root, next(c for c in corners if c.endswith("10y")))
        check = aged.read_polarity(root)
    except RDError as error:
        raise ReportError(str(error)) from None
    conditions = {json.dumps([r["stress"], r["workload"], r["mantissa"]], sort_keys=True) for r in shifts.values()}
    if len(conditions) != 1:
        raise ReportError(f"the aged corners {', '.join(corners)} were aged under different conditions, "
                          f"workloads or K1")
    first_record = next(iter(shifts.values()))
    stress = first_record["stress"]
    workload = (f"the input probabilities of {first_record['workload']}" if first_record["workload"]
                else "each input high half the time")
    planned = {c: load_corner(root, c, "planned") for c in corners}
    refined = {c: load_corner(root, c) for c in corners}
    base = reference_delays(load_corner(root, fresh, "planned"))
    delays = {c: reference_delays(planned[c]) for c in corners}
    slew, load = aged.REFERENCE
    condition = (f"{stress['vdd']:.2f} V and {stress['temperature']:g} C, each PMOS by a square wave of its duty "
                 f"at a {stress['period']:g} s period")
    lines = [
        AGED_TITLE,
        "",
        f"An aged corner describes a part that spent its age at the stress condition and is read at the corner's "
        f"own supply and temperature. Every aged figure here comes from parts stressed at {condition}, with "
        f"{workload} and the K1 mantissa {first_record['mantissa']:g}. The gate shifts "
        "depend on the stress condition and the age only, so every aged corner of one age carries the same "
        "netlists. The aged corners set `unlike_kit` in signoff/ivshift-aged.toml and signoff/ivshift-aged-ci.toml, "
        "because the kit's tables describe fresh parts.",
        "",
        "| corner | refined | planned run | signoff |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        first = next(iter(refined[corner].values()))
        sample = next(iter(planned[corner].values()))
        report, data, when = signoff_run(corner, name="ivshift-aged")
        errors = arc_errors(data, corner)
        worst = max(errors, key=lambda row: abs(row[3]))
        failed = [row for row in errors if row[1] != "pass"]
        lines.append(
            f"| {corner} | commit {first['commit']}, {first['date']}, grid {len(first['slews'])}x{len(first['loads'])}, "
            f"{sum(d['core_seconds'] for d in refined[corner].values()):.0f} core-seconds | commit {sample['commit']}, "
            f"{sample['date']}, {sum(d['core_seconds'] for d in planned[corner].values()):.0f} core-seconds | "
            f"`signoff run signoff/{report.parent.name}.toml` on {when}: {len(errors)} delay and slew items, "
            f"{len(failed)} failed, worst {worst[3]:+.2f}% ({worst[2]:+.2f} ps) in {worst[0]} |")

    # cost per cell, which chose the CI sample
    ci = {c: load_corner(ci_root, c, "planned") for c in corners} if ci_root else {}
    lines += ["", "Planned cost per cell, which chose CI's aged sample (signoff/ivshift-aged-ci.toml). CI runs the "
              "cells marked, and `make aged` runs all six:", "",
              "| cell | " + " | ".join(f"{c} core-seconds" for c in corners) + " | in CI |",
              "|---|" + "---|" * len(corners) + "---|"]
    for cell in planned[corners[0]]:
        inside = all(cell in ci.get(c, {}) for c in corners)
        lines.append(f"| {cell} | " + " | ".join(f"{planned[c][cell]['core_seconds']:.0f}" for c in corners)
                     + f" | {'yes' if inside else 'no'} |")
    if ci:
        spent = sum(d["core_seconds"] for c in corners for d in ci[c].values())
        sample = next(iter(ci[corners[0]].values()))
        lines += ["", f"CI's own planned runs of those cells (`make aged-ci` at commit {sample['commit']} on "
                  f"{sample['date']}, {sample['workers']} workers) cost {spent:.0f} core-seconds for both corners, "
                  f"about {spent / 2 / 60:.1f} minutes on 2 cores."]
        for corner in corners:
            report, data, when = signoff_run(corner, name="ivshift-aged-ci")
            errors = arc_errors(data, corner)
            failed = [row for row in errors if row[1] != "pass"]
            lines[-1] += (f" At {corner}, `signoff run signoff/ivshift-aged-ci.toml` on {when} judged {len(errors)} "
                          f"delay and slew items, {len(failed)} failed.")

    # gate shifts
    ages = [shifts[c]["age"] for c in corners]
    lines += ["", "Gate shift of each PMOS. The duties follow the stress table's operating-point rule, so a stack PMOS "
              "whose source sits on a node between two off devices is judged by that node's leakage level (section "
              "Stress and ΔVth).", "",
              "| cell | PMOS | duty | Vgs at stress (V) | Vth at stress (V) | " + " | ".join(f"ΔVth {a} (mV)" for a in ages) + " |",
              "|---|---|---|---|---|" + "---|" * len(ages)]
    first = shifts[corners[0]]["cells"]
    for cell, devices in first.items():
        for device, entry in devices.items():
            bias = ["-", "-"] if entry["alpha"] == 0 else [f"{entry['vgs']:.4f}", f"{entry['vth']:.4f}"]
            row = [cell, device, f"{entry['alpha']:.4g}"] + bias
            row += [millivolts(shifts[c]["cells"][cell][device]["shift"]) for c in corners]
            lines.append("| " + " | ".join(row) + " |")

    # delays at the reference point
    lines += ["", f"Delay of each default arc at {slew:g} ns and {load:g} pF, in ps, with the change from fresh "
              f"({fresh}, planned run at commit {next(iter(load_corner(root, fresh, 'planned').values()))['commit']}):", "",
              "| cell | arc | edge | fresh | " + " | ".join(ages) + " |",
              "|---|---|---|---|" + "---|" * len(ages)]
    for cell, pins in base.items():
        for pin, values in pins.items():
            for edge in aged.DELAYS:
                row = [cell, f"{pin} to {planned[corners[0]][cell]['outputs'][0]}", edge, f"{values[edge] * 1000:.2f}"]
                row += [change(delays[c][cell][pin][edge], values[edge]) for c in corners]
                lines.append("| " + " | ".join(row) + " |")
    lines += ["", "A weaker PMOS lowers the switching threshold of an inverting stage, so an aged `cell_fall` can be "
              "shorter than fresh."]

    # K1 at the ends of its plausible range
    ten = k1["corner"]
    low, high = k1["plausible_range"]
    mantissas = [f"{low:g}", f"{k1['working']:g}", f"{high:g}"]
    lines += ["", f"K1 moves every aged delay. `python -m ivshift k1` at commit {k1['commit']} on {k1['date']} ran "
              f"every sensitising state of {ten} at {slew:g} ns and {load:g} pF with {k1['steps']} steps per run, "
              f"fresh and at the mantissas {', '.join(mantissas)}, the ends and middle of the calibration's plausible "
              "range (ivshift/data/rd_constants.toml). Change of each default arc's delay from fresh:", "",
              "| cell | arc | edge | fresh (ps) | " + " | ".join(f"K1 mantissa {m}" for m in mantissas) + " |",
              "|---|---|---|---|" + "---|" * len(mantissas)]
    fresh_runs = k1["runs"]["fresh"]["delays"]
    for cell, pins in fresh_runs.items():
        for pin, values in pins.items():
            for edge in aged.DELAYS:
                row = [cell, f"{pin} to {planned[corners[0]][cell]['outputs'][0]}", edge, f"{values[edge] * 1000:.2f}"]
                row += [f"{100 * (k1['runs'][m]['delays'][cell][pin][edge] / values[edge] - 1):+.2f}%" for m in mantissas]
                lines.append("| " + " | ".join(row) + " |")
    probe = k1["runs"]
    lines += ["", "The sg13g2_inv_1 PMOS shift at 10 years is " + ", ".join(
        f"{millivolts(probe[m]['shifts']['sg13g2_inv_1']['XP0'])} mV at {m}" for m in mantissas) + "."]

    # polarity check
    lines += ["", f"Polarity of the gate offsets: `python -m ivshift polarity` at commit {check['commit']} on "
              f"{check['date']} ran sg13g2_inv_1 fresh and at {check['corner']} with {check['steps']} steps per run, "
              f"in {check['wall_seconds']:.0f} s with {check['workers']} workers, including the RD "
              "integration of its 10 years. "
              f"Aged `cell_rise` must exceed fresh by {check['margin_pct']:g}%:", "",
              "| point | fresh (ps) | aged (ps) | change | passed |", "|---|---|---|---|---|"]
    for row in check["rows"]:
        point = row["point"].replace("/", " ns, ") + " pF"
        lines.append(f"| {point} | {row['fresh'] * 1000:.2f} | {row['aged'] * 1000:.2f} | {row['change_pct']:+.2f}% | "
                     f"{'yes' if row['passed'] else 'no'} |")
    return lines


def write_aged(root="build", path="doc/results.md"):
    return replace_section(path, AGED_TITLE, closed(aged_section(root, ci_root=Path(root) / "aged-ci"),
                                                    [*AGED_CORNERS, FRESH_CORNER]), AGEING_TITLE)


# cost of the arc runs, before and after a change of the engine

COST_TITLE = "## Cheaper arc runs"
# planned core-seconds of the kit corners at 81a298c, on which the cost revision set its aim of 0.7
REVISION_COMMIT = "81a298c"
REVISION_COST = {"tt_1p20V_25C_fresh": 1089, "ss_1p08V_125C_fresh": 1160, "ff_1p32V_m40C_fresh": 1197}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


def corner_cost(records):
    """Simulations and core-seconds of one corner's records, and the commit that ran them."""
    first = next(iter(records.values()))
    runs = sum(d["runs"] for d in records.values())
    core = sum(d["core_seconds"] for d in records.values())
    return {"runs": runs, "core": core, "commit": first["commit"], "date": first["date"],
            "workers": first["workers"], "wall": first["wall_seconds_corner"]}


# a change is weighed against the step probes' limits, so that entries near zero do not lead
CHANGE_LIMITS = {"delay": (0.5, 0.0002), "slew": (0.5, 0.0002), "energy": (1.0, 1e-7)}


def table_changes(before, after):
    """Largest change of any delay, slew and energy entry from before to after, on the grid points both hold.

    The largest is the one furthest past the step probes' limits (0.5% or 0.2 ps for timing, 1% or
    0.1 aJ for energy), so that a change of a few aJ on an energy near zero is weighed by its size.
    Each is (percent, before, after, where, change over its limit).
    """
    worst = {"delay": None, "slew": None, "energy": None}
    points = 0
    for cell, old in before.items():
        new = after.get(cell)
        if new is None:
            raise ReportError(f"{cell} has no record after")
        slews = [s for s in old["slews"] if s in new["slews"]]
        loads = [l for l in old["loads"] if l in new["loads"]]
        for key, state in old["states"].items():
            if key not in new["states"]:
                raise ReportError(f"{cell} {key} has no record after")
            for table, values in state["tables"].items():
                kind = "delay" if table.startswith("cell_") else "slew" if table.endswith("transition") else "energy"
                pct, floor = CHANGE_LIMITS[kind]
                for slew in slews:
                    for load in loads:
                        a = values[old["slews"].index(slew)][old["loads"].index(load)]
                        b = new["states"][key]["tables"][table][new["slews"].index(slew)][new["loads"].index(load)]
                        weight = abs(b - a) / max(pct / 100 * abs(a), floor)
                        points += 1
                        if worst[kind] is None or weight > worst[kind][4]:
                            worst[kind] = (100 * (b / a - 1), a, b, f"{table} of {cell} {key} at {slew:g} ns, {load:g} pF", weight)
    if points == 0:
        raise ReportError("the records before and after share no grid point")
    return worst


def time_rows(records):
    """Core-seconds of a corner by kind of job and, in arc jobs, by ngspice command and Python."""
    split = next(iter(records.values())).get("corner_time")
    if not split:
        raise ReportError(f"{next(iter(records.values()))['corner']}: record has no corner_time")
    rows = []
    arcs = [kind for kind in split["jobs"] if kind in ("row", "probe", "extend")]
    for kind in arcs:
        entry = split["jobs"][kind]
        tran = entry["ngspice"].get("tran", 0.0)
        other = sum(v for verb, v in entry["ngspice"].items() if verb != "tran")
        rows.append((f"arc jobs ({kind}): transients", tran))
        rows.append((f"arc jobs ({kind}): other ngspice commands (" + ", ".join(
            f"{verb} {value:.0f}" for verb, value in sorted(entry["ngspice"].items(), key=lambda i: -i[1])
            if verb != "tran" and value >= 0.5) + ")", other))
        rows.append((f"arc jobs ({kind}): Python in the workers", entry["python"]))
    for kind, entry in split["jobs"].items():
        if kind not in arcs:
            rows.append((f"{kind} jobs", entry["seconds"]))
    rows.append(("main process (job dispatch, journal, records)", split["main_process_seconds"]))
    rows.append((f"workers outside any job ({split['workers']} workers over {split['wall_seconds']:.0f} s)",
                 split["workers_outside_jobs"]))
    return rows


def settled_point(root, corner, cell, key, slew, load):
    settled = load_settled(root, corner)
    for point in settled["points"]:
        if (point["cell"], point["key"], point["slew"], point["load"]) == (cell, key, slew, load):
            return point, settled
    raise ReportError(f"the settled run of {corner} has no {cell} {key} at {slew} ns, {load} pF")


def table_entry(record, key, table, slew, load):
    return record["states"][key]["tables"][table][record["slews"].index(slew)][record["loads"].index(load)]


def cost_section(before_root, root, corners):
    lines = [COST_TITLE, ""]
    costs = {}
    for corner in corners:
        costs[corner] = {
            (mode, side): corner_cost(load_corner(folder, corner, mode))
            for mode in ("planned", "refined") for side, folder in (("before", before_root), ("after", root))
        }
    sample = costs[corners[0]]
    lines += [
        f"One arc run's circuit is now loaded once per cell, process and supply and changed by `alter` without "
        f"`reset`, the supply and load charge are integrated onto capacitors under truncation control, and the "
        f"step probes run at -40 and 125 C with energy judged at 125 C. Both sides were run in this session on "
        f"the same machine with {sample[('planned', 'after')]['workers']} workers: before at commit "
        f"{sample[('planned', 'before')]['commit']}, after at commit {sample[('planned', 'after')]['commit']} "
        f"(planned) and {sample[('refined', 'after')]['commit']} (refined). The planned runs use the plans "
        f"committed on each side, so their grids and step counts are the refined runs' of that side.",
        "",
        "| corner | planned before: runs, core-s | planned after: runs, core-s | after/before | refined before: runs, core-s | refined after: runs, core-s | after/before |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        c = costs[corner]
        cells = []
        for mode in ("planned", "refined"):
            b, a = c[(mode, "before")], c[(mode, "after")]
            cells += [f"{b['runs']}, {b['core']:.0f}", f"{a['runs']}, {a['core']:.0f}", f"{a['core'] / b['core']:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    known = [c for c in corners if c in REVISION_COST]
    if known:
        ratios = {c: costs[c][("planned", "after")]["core"] / REVISION_COST[c] for c in known}
        drift = {c: costs[c][("planned", "before")]["core"] / REVISION_COST[c] - 1 for c in known}
        over = [c for c in known if ratios[c] > 0.7]
        lines += ["", f"Against the planned costs recorded at {REVISION_COMMIT} ("
                  + ", ".join(f"{REVISION_COST[c]} core-seconds at {c}" for c in known)
                  + "), the planned runs after cost " + ", ".join(f"{ratios[c]:.2f} at {c}" for c in known)
                  + ", and this session's runs before cost " + ", ".join(f"{drift[c]:+.0%} at {c}" for c in known)
                  + " against them."
                  + (f" Above 0.7 of those: {', '.join(over)}. Its time went into the arc transients (tables "
                     "below), and measured side by side with its before run in this session it costs "
                     + ", ".join(f"{costs[c][('planned', 'after')]['core'] / costs[c][('planned', 'before')]['core']:.2f}"
                                 for c in over) + " of it." if over else "")]
    lines += ["", "Core-seconds per run of the planned corners: " + ", ".join(
        f"{corner} {costs[corner][('planned', 'before')]['core'] / costs[corner][('planned', 'before')]['runs']:.4f} before "
        f"and {costs[corner][('planned', 'after')]['core'] / costs[corner][('planned', 'after')]['runs']:.4f} after"
        for corner in corners) + ".", ""]

    lines += ["Steps per run and planned core-seconds of each cell, before and after. The step counts come "
              "from each side's refined probes:", "",
              "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    sides = {(corner, side): load_corner(folder, corner, "planned") for corner in corners
             for side, folder in (("before", before_root), ("after", root))}
    for cell in CELLS:
        cells = []
        for c in corners:
            b, a = sides[(c, "before")][cell], sides[(c, "after")][cell]
            cells.append(f"{b['steps']} to {a['steps']} steps, {b['core_seconds']:.0f} to {a['core_seconds']:.0f} core-s")
        lines.append(f"| {cell} | " + " | ".join(cells) + " |")

    lines += ["", "Where the time of each planned corner went after the change, in core-seconds from the workers' "
              "and the main process's CPU clocks; ngspice's share is timed around each command, with the "
              "callbacks that take its output:", ""]
    for corner in corners:
        planned = load_corner(root, corner, "planned")
        rows = time_rows(planned)
        lines += [f"| {corner} | core-seconds |", "|---|---|"]
        lines += [f"| {label} | {value:.0f} |" for label, value in rows]
        lines.append("")

    lines += ["Largest change of a table entry from the planned library before to the one after, on every grid "
              "point that both hold, weighed against the step probes' limits (0.5% or 0.2 ps for delay and slew, "
              "1% or 0.1 aJ for internal energy; a weight above 1 is past them):", "",
              "| corner | delay | slew | internal energy |", "|---|---|---|---|"]
    for corner in corners:
        worst = table_changes(load_corner(before_root, corner, "planned"), load_corner(root, corner, "planned"))
        cells = []
        for kind in ("delay", "slew", "energy"):
            change, a, b, where, weight = worst[kind]
            if kind == "energy":
                cells.append(f"{(b - a) * 1e6:+.2f} aJ ({a:.5g} to {b:.5g} pJ), weight {weight:.2f}, in {where}")
            else:
                cells.append(f"{change:+.2f}% ({a:.5g} to {b:.5g} ns), weight {weight:.2f}, in {where}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    corner = corners[0]
    point, settled = settled_point(root, corner, "sg13g2_inv_1", "A_none", 4.5, 0.3)
    before = load_corner(before_root, corner, "planned")["sg13g2_inv_1"]
    after = load_corner(root, corner, "planned")["sg13g2_inv_1"]
    lines += ["", f"sg13g2_inv_1 at {corner}, 4.5 ns into 0.3 pF, against the settled run at commit "
              f"{settled['commit']} ({settled['step_ps']} ps step):", "",
              "| table | settled (pJ) | before (pJ) | error | after (pJ) | error |", "|---|---|---|---|---|---|"]
    for table in ENERGY_TABLES:
        reference = point[table]
        b, a = table_entry(before, "A_none", table, 4.5, 0.3), table_entry(after, "A_none", table, 4.5, 0.3)
        lines.append(f"| {table} | {reference:.6g} | {b:.6g} | {100 * (b / reference - 1):+.2f}% | {a:.6g} | "
                     f"{100 * (a / reference - 1):+.2f}% |")
    return lines


def write_cost(before_root, corners, root="build", path="doc/results.md"):
    return replace_section(path, COST_TITLE, closed(cost_section(before_root, root, list(corners)), corners),
                           "## Cost")


# CI's own cost, item by item

CI_TITLE = "## CI"
CI_ITEM = re.compile(r"^\[ivshift\] make (\S+): ([0-9.]+) s wall-clock, ([0-9.]+) s user and ([0-9.]+) s system CPU$")
CI_TOTAL = re.compile(r"^== CI run time: (\d+) s$")


def ci_items(makefile="Makefile"):
    """CI's items, in order, from the Makefile's CI_ITEMS line."""
    for line in Path(makefile).read_text().splitlines():
        if line.startswith("CI_ITEMS ="):
            return line.split("=", 1)[1].split()
    raise ReportError(f"{makefile} has no CI_ITEMS line")


def ci_times(log, items):
    """Each item's wall-clock and CPU seconds and the whole run's seconds, from a CI log.

    A missing item, a line that starts like an item's but does not parse, or a missing run time
    is an error.
    """
    found, total = {}, None
    for line in Path(log).read_text().splitlines():
        if line.startswith("[ivshift] make ") and "wall-clock" in line:
            match = CI_ITEM.match(line)
            if not match:
                raise ReportError(f"{log}: unparsed line: {line}")
            found[match.group(1)] = tuple(float(v) for v in match.group(2, 3, 4))
        elif line.startswith("== CI run time:"):
            match = CI_TOTAL.match(line)
            if not match:
                raise ReportError(f"{log}: unparsed line: {line}")
            total = int(match.group(1))
    missing = [item for item in items if item not in found]
    if missing:
        raise ReportError(f"{log}: no time for {', '.join(missing)}")
    if total is None:
        raise ReportError(f"{log}: no CI run time")
    return {item: found[item] for item in items}, total


def ci_section(logs, runs, makefile="Makefile"):
    """The CI items of one or more logs of .ci/run, a column pair per run, in the order given."""
    if len(logs) != len(runs):
        raise ReportError(f"{len(logs)} CI logs and {len(runs)} run names: give one --run per --ci")
    items = ci_items(makefile)
    measured = [ci_times(log, items) for log in logs]
    totals = ", ".join(f"{total} s ({total / 60:.1f} minutes) at {run}" for run, (_, total) in zip(runs, measured))
    lines = [CI_TITLE, "", f"`make test` as `.ci/run` calls it, on a clean clone pinned to 2 cores of the machine "
             f"with `taskset` (so `nproc` gave 2 workers) and an empty HOME. The whole run took {totals}, "
             "against the budget of 60 minutes, 45 planned. Each item's CPU seconds are its user and system time, "
             "children included.", "",
             "| item | " + " | ".join(f"wall-clock at {run} (s) | core-seconds at {run}" for run in runs) + " |",
             "|---|" + "---|---|" * len(runs)]
    for item in items:
        cells = []
        for times, _ in measured:
            wall, user, system = times[item]
            cells += [f"{wall:.0f}", f"{user + system:.0f}"]
        lines.append(f"| make {item} | " + " | ".join(cells) + " |")
    return lines


def write_ci(logs, runs, path="doc/results.md"):
    return replace_section(path, CI_TITLE, closed(ci_section(logs, runs), CI_CORNERS), "## Cost")
