"""ivshift command line"""

import argparse
import json
import os
import signal
import sys
from pathlib import Path

from ivshift import aged as aged_points, ageing, inversion, leaveout
from ivshift.char.bench import benchmark
from ivshift.char.plan import PlanError, read_plan, write_plan
from ivshift.char.settled import settle
from ivshift.corners import GRID_SUPPLIES, GRID_TEMPERATURES, Corner, CornerError
from ivshift.files import PLANS
from ivshift.kit import CELLS, DEFAULT_PDK_ROOT, KIT, Kit, KitError
from ivshift.mapping import MappingError
from ivshift.paths import PathError, misses, retime, summary, time_corner
from ivshift.cluster import submit
from ivshift.release import (
    RELEASE_CONFIG, Options, ReleaseError, Step, build_corner, chained, read_corner_list, release, release_corners,
    run_step, supply_name, write_configurations,
)
from ivshift.runs import LockError
from ivshift.report import (
    ReportError, write as write_results, write_aged, write_ageing, write_ci, write_cost, write_inversion, write_paths,
    write_release, write_release_run, write_study,
)
from ivshift.runs import Pool, allocated_cores, log
from ivshift.spice import EngineError, SpiceError
from ivshift.stress import pmos_stress, read_workload, stress_table
from ivshift.study import run as study_run
from ivshift.study.config import CONFIG as STUDY_CONFIG, read_config as read_study_config

KIT_CORNERS = ["tt_1p20V_25C_fresh", "ss_1p08V_125C_fresh", "ff_1p32V_m40C_fresh"]
# the main job: the kit corners and the aged corners, at the committed plans
MAIN_CORNERS = KIT_CORNERS + ["tt_1p20V_25C_1y", "tt_1p20V_25C_10y"]
JOBS_HELP = ("worker processes, each running one ngspice thread in its own run folder (default: the cores this "
             "process may use, from SLURM_CPUS_PER_TASK or else its CPU affinity)")
ROOT_HELP = ("build folder for netlists, records, journals, libraries and plans (default: %(default)s); a run "
             "resumes from the journal under the same folder")


def characterise_corners(args):
    corners = [Corner.parse(name) for name in args.corner or MAIN_CORNERS]
    cells = args.cell or CELLS
    plans = {} if args.refine else {c.name: read_plan(args.plan, c.name) for c in corners}
    condition = ageing.StressCondition(args.stress_vdd, args.stress_temp)
    written, pending = [], pending_list(args.pending)
    for number, corner in enumerate(corners, 1):
        plan = plans.get(corner.name)
        log(f"{corner.name} ({number} of {len(corners)}): {len(cells)} cells, "
            f"{f'planned grid of {args.plan}' if plan else 'refined grid'}, {args.jobs} workers")
        library = build_corner(corner, cells, args.root, args.jobs, condition, plan=plan,
                               pending=pending, name=args.name)
        written.append(Path(args.root) / "lib" / f"{corner.library}.lib")
        if not plan:
            log(f"wrote {write_plan(library, Path(args.root) / 'plan')}")
    log(f"libraries: {', '.join(str(path) for path in written)}")


def pending_list(given):
    """The pending list whose leave-out rows a build reads: the one given, else signoff/pending of the current
    folder when it has one; a build outside a project with no list given leaves nothing out and says so."""
    chosen = Path(given) if given is not None else DEFAULT_PENDING if DEFAULT_PENDING.is_file() else None
    if chosen is not None:
        # read before any run, so that a missing or garbled list stops the build at once
        leaveout.read_rows(chosen)
        return chosen
    log(f"no {DEFAULT_PENDING} in {Path.cwd()} and no --pending given: no part is left out of the libraries")
    return None


def run_release(args):
    if args.config_out:
        limits, written = write_configurations(args.root)
        for path, count in written:
            log(f"wrote {path}: {count} corners")
        log(f"{limits}: the specification's limits, which every configuration includes")
        return 0
    if args.count is not None and args.count < 1:
        raise ValueError(f"--count must be at least 1, not {args.count}")
    if args.cores < 1:
        raise ValueError(f"--cores must be at least 1, not {args.cores}")
    condition = ageing.StressCondition(args.stress_vdd, args.stress_temp)
    pending = pending_list(args.pending)
    name = args.name or (Path(args.config).stem if args.config else Path(RELEASE_CONFIG).stem)
    options = Options(root=args.root, condition=condition, cells=tuple(args.cell or ()), plan_folder=args.plan,
                      pending=str(pending) if pending else None, name=name)

    # one step, as a submitted job runs it
    if args.chain or args.corner:
        if args.chain:
            supply = Corner.parse(f"{args.chain}_25C_fresh")
            if not chained(supply) or supply_name(supply.process, supply.vdd) != args.chain:
                raise ValueError(f"{args.chain} is not a supply of the release grid, such as tt_1p20V")
        run_step(Step("chain", args.chain) if args.chain else Step("corner", Corner.parse(args.corner).name),
                 options, args.jobs)
        return 0

    corners = read_corner_list(args.config) if args.config else release_corners()
    if args.submit:
        sent = submit(corners, options, args.cores)
        log(f"release: {len(sent)} jobs sent to Slurm, {args.cores} cores each; records under {args.root}/submit")
        return 0
    log(f"release: {len(corners)} corners of {args.config or 'the release set'}, {len(args.cell or CELLS)} cells, "
        f"{args.jobs} workers, under {args.root}" + (f", at most {args.count} corners this run" if args.count else ""))
    release(corners, options, args.jobs, args.count)
    return 0


def run_bench(args):
    """Core-seconds per table point of the engine and of batch ngspice, written to ROOT/bench.json."""
    record = benchmark(args.corner, args.cell, args.slew or [0.0186, 0.174, 2.5074], args.plan, args.root)
    path = Path(args.root) / "bench.json"
    path.write_text(json.dumps(record, indent=1))
    log(f"bench: {record['points']} points of {record['cell']} {record['state']} at {record['corner']}, "
        f"{record['steps']} steps: engine {record['engine']['per_point']:.4f}, batch ngspice "
        f"{record['batch']['per_point']:.4f} core-seconds per point (delays within "
        f"{record['worst_delay_difference_pct']:.3f}%); wrote {path}")


def settle_corners(args):
    corners = [Corner.parse(name) for name in args.corner or KIT_CORNERS]
    cells = args.cell or CELLS
    plans = {c.name: read_plan(args.plan, c.name) for c in corners}
    for corner in corners:
        log(f"{corner.name}: settled runs of {len(cells)} cells on the grid of {args.plan}, {args.jobs} workers")
        settle(corner, cells, plans[corner.name], jobs=args.jobs, root=args.root)


def time_paths(args):
    """Exit status 1 when a path misses the bound: the comparison is an accuracy gate."""
    if (args.design is None) != (args.top is None):
        raise ValueError("--design and --top go together: a Verilog file and its top module")
    designs = {args.top: Path(args.design)} if args.design else None
    missed = 0
    for name in args.corner or KIT_CORNERS:
        corner = Corner.parse(name)
        liberty = Path(args.lib_dir) / f"{corner.library}.lib"
        if args.retime:
            log(f"{corner.name}: timing the stored paths again with {liberty}")
            result = retime(corner, liberty, args.root)
        else:
            result = time_corner(corner, liberty, args.root, jobs=args.jobs, designs=designs)
        for line in summary(result):
            log(line)
        wrong = misses(result["paths"], result["bound_pct"])
        for row in wrong:
            print(f"path miss: {corner.name} {row['design']} {row['start']} {row['start_edge']} -> {row['end']} "
                  f"{row['end_edge']} {row['error_pct']:+.2f}%", flush=True)
        log(f"{corner.name}: {len(result['paths']) - len(wrong)} of {len(result['paths'])} paths within "
            f"{result['bound_pct']:g}% of ngspice")
        missed += len(wrong)
    if missed:
        print(f"ivshift: {missed} paths miss the bound", file=sys.stderr)
        return 1
    return 0


def stress(args):
    """Write the stress table, then print the duties at the first supply and temperature."""
    workload = read_workload(args.workload) if args.workload else {}
    supplies = args.vdd or GRID_SUPPLIES
    temperatures = args.temp or GRID_TEMPERATURES
    cells = args.cell or CELLS
    table = stress_table(args.process, supplies, temperatures, cells, jobs=args.jobs, root=args.root)
    vdd, temperature = supplies[0], temperatures[0]
    for name in dict.fromkeys(cells):
        records = pmos_stress(table, name, vdd, temperature, workload.get(name))
        for device, record in records.items():
            bias = "unstressed"
            if record["alpha"] > 0:
                bias = f"vgs {record['vgs']:.4f} V, vth {record['vth']:.4f} V"
            log(f"{name} {device} at {vdd:.2f} V, {temperature:g} C: duty {record['alpha']:.4g}, "
                f"stressed in {' '.join(record['stressed']) or 'no state'}, {bias}")


def age(args):
    """ΔVth of every PMOS at the report's stress conditions, and the model's own figures."""
    record = ageing.run(args.root, periods=args.period or ageing.PERIODS, mantissa=args.k1_mantissa,
                        workload=args.workload, jobs=args.jobs)
    for condition in record["conditions"]:
        for cell, devices in record["cells"][condition].items():
            shifts = ", ".join(f"{device} {entry['alpha']:.4g} {entry['shift']['10y'] * 1000:.2f} mV"
                               for device, entry in devices.items())
            log(f"{condition} {cell}: duty and ΔVth at 10 years: {shifts}")
    for alpha, worst in record["ratio_misses"].items():
        log(f"dynamic over static ΔVth at duty {alpha}: {worst:.3f}, above 1 (signoff/pending)")
    bench = record["benchmark"]
    log(f"benchmark: {bench['cycles']} cycles in {bench['cpu_seconds']} CPU seconds, peak {bench['peak_rss_mb']} MB")


def check_polarity(args):
    """Exit status 1 when aged cell_rise of sg13g2_inv_1 is not above fresh by the margin."""
    condition = ageing.StressCondition(args.stress_vdd, args.stress_temp)
    rows = aged_points.polarity(condition, root=args.root, jobs=args.jobs)
    missed = 0
    for row in rows:
        line = (f"{row['cell']} {row['pin']} cell_rise at {row['point'].replace('/', ' ns, ')} pF: "
                f"{aged_points.POLARITY_AGE} {row['aged'] * 1000:.2f} ps against fresh {row['fresh'] * 1000:.2f} ps, "
                f"{row['change_pct']:+.2f}% (margin {aged_points.POLARITY_MARGIN_PCT:+g}%)")
        if row["passed"]:
            log(f"polarity: {line}")
        else:
            print(f"polarity miss: {line}", flush=True)
            missed += 1
    if missed:
        print(f"ivshift: {missed} of {len(rows)} polarity points below the margin", file=sys.stderr)
        return 1
    log(f"polarity: {len(rows)} of {len(rows)} points above the margin")
    return 0


def k1_sensitivity(args):
    condition = ageing.StressCondition(args.stress_vdd, args.stress_temp)
    for name in args.corner:
        record = aged_points.k1_ends(Corner.parse(name), args.cell or CELLS, condition, root=args.root, jobs=args.jobs)
        fresh = record["runs"]["fresh"]["delays"]
        for mantissa, run in record["runs"].items():
            if mantissa == "fresh":
                continue
            for cell, pins in run["delays"].items():
                log(f"k1 {mantissa}: {cell} " + ", ".join(
                    f"{pin} cell_rise {values['cell_rise'] / fresh[cell][pin]['cell_rise'] - 1:+.2%} "
                    f"cell_fall {values['cell_fall'] / fresh[cell][pin]['cell_fall'] - 1:+.2%}"
                    for pin, values in pins.items()))


def temperature_inversion(args):
    """Exit status 1 when a miss stands on no row of the pending list, or a row of the supplies and cells run
    no longer misses."""
    supplies = args.vdd or [1.20, 0.90, 0.55]
    cells = args.cell or CELLS
    if args.case_out:
        for vdd in supplies:
            for path in inversion.write_case(args.root, args.case_out, "tt", vdd, cells):
                log(f"wrote {path}")
        return 0
    pending = compared_list(args.pending)
    keys = inversion.listed(pending) if pending else None
    if keys is None:
        log(f"no {DEFAULT_PENDING} in {Path.cwd()} and no --pending given: the misses are printed, not compared")
    wrong = []
    with Pool(args.jobs, root=Path(args.root) / "run" / f"inversion-{os.getpid()}") as pool:
        for vdd in supplies:
            outcome = inversion.supply_inversion(args.root, "tt", vdd, cells, pool)
            rows = inversion.pending_rows(outcome)
            for key, reason in rows:
                log(f"misses: {key}  {reason}")
            if keys is not None:
                unlisted, stale = inversion.against_list(rows, keys, outcome["supply"], cells)
                wrong += differing("inversion", pending, unlisted, stale)
    return 1 if told(wrong, "inversion", pending) else 0


def compared_list(given):
    """The pending list whose rows a check's misses must equal: the one given, else signoff/pending of the
    current folder when it has one, else none."""
    return Path(given) if given else DEFAULT_PENDING if DEFAULT_PENDING.is_file() else None


def differing(kind, pending, unlisted, stale):
    return ([f"{kind} miss not on {pending}: {key}" for key in unlisted] +
            [f"{kind} row of {pending} no longer missed: {key}" for key in stale])


def told(wrong, kind, pending):
    """Print every row that differs from the list, and say how many on stderr; returns whether any did."""
    for line in wrong:
        print(line, flush=True)
    if wrong:
        print(f"ivshift: {len(wrong)} {kind} rows differ from {pending}", file=sys.stderr)
    return bool(wrong)


def method_study(args):
    """Exit status 1 when a miss stands on no row of the pending list, or a row of the cells run no longer
    misses."""
    read_study_config(args.config)
    cells = args.cell or CELLS
    pending = compared_list(args.pending)
    if pending is not None and not args.write_pending:
        study_run.listed(pending)
    command = "python3 -m ivshift study " + " ".join(args.argv)
    record = study_run.run(cells, args.root, args.config, args.jobs, command.strip())
    for line in study_run.console_lines(record):
        print(line, flush=True)
    log(f"study: wrote {study_run.record_path(args.root)}, {study_run.output_folder(args.root) / 'errors.csv'} and "
        f"{study_run.output_folder(args.root) / 'histograms.txt'} in {record['wall_seconds']:.0f} s")
    if pending is None:
        log(f"no {DEFAULT_PENDING} in {Path.cwd()} and no --pending given: the misses are printed, not compared")
        return 0
    if args.write_pending:
        log(f"study: wrote {len(record['pending'])} rows of {', '.join(cells)} into {study_run.write_pending(pending, record['pending'], cells)}")
    unlisted, stale = study_run.against_list(record["pending"], study_run.listed(pending), cells)
    if told(differing("study", pending, unlisted, stale), "study", pending):
        return 1
    log(f"study: every one of the {len(record['pending'])} misses stands on {pending}")
    return 0


def write_report(args):
    if args.study:
        log(f"wrote {write_study(args.root)}")
    elif args.inversion:
        log(f"wrote {write_inversion(args.inversion, args.supply or ['tt_1p20V', 'tt_0p90V', 'tt_0p55V'])}")
    elif args.ageing:
        log(f"wrote {write_ageing(args.root)}")
    elif args.aged:
        log(f"wrote {write_aged(args.root)}")
    elif args.paths:
        log(f"wrote {write_paths(args.corner or KIT_CORNERS, args.root, release_root=args.release or 'build/release')}")
    elif args.release and args.config:
        log(f"wrote {write_release_run(args.release, args.config)}")
    elif args.release:
        log(f"wrote {write_release(args.release, args.root)}")
    elif args.before:
        log(f"wrote {write_cost(args.before, args.corner or KIT_CORNERS, args.root)}")
    elif args.ci:
        log(f"wrote {write_ci(args.ci, args.run or [])}")
    else:
        log(f"wrote {write_results(args.corner or KIT_CORNERS, args.root)}")


COMMANDS = {
    "lib": characterise_corners, "settled": settle_corners, "paths": time_paths, "report": write_report,
    "stress": stress, "rd": age, "release": run_release, "inversion": temperature_inversion, "bench": run_bench, "polarity": check_polarity, "k1": k1_sensitivity,
    "study": method_study,
}


DEFAULT_PENDING = Path("signoff") / "pending"


def pending_options(command):
    command.add_argument("--pending", help="pending list whose leave-out rows name the cells, arcs and corners left "
                                           "out of the libraries and judged in a companion run (default: "
                                           f"{DEFAULT_PENDING} of the current folder, when it has one)")


def stress_options(command):
    command.add_argument("--stress-vdd", type=float, default=ageing.DEFAULT_STRESS[0],
                         help="supply in volts at which aged corners were stressed (default: 1.20)")
    command.add_argument("--stress-temp", type=float, default=ageing.DEFAULT_STRESS[1],
                         help="temperature in C at which aged corners were stressed (default: 125)")


class Terminated(KeyboardInterrupt):
    """SIGTERM, taken as Ctrl-C is: the worker pools stop and the journals keep every finished job."""


def terminated(number, frame):
    raise Terminated()


def check_input(args):
    """Cell and corner names, then the kit, before any run starts or any line is printed."""
    cells = getattr(args, "cell", None)
    cells = [cells] if isinstance(cells, str) else cells or []
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        raise KitError(f"not a cell of ivshift: {', '.join(unknown)} (cells: {', '.join(CELLS)})")
    corners = getattr(args, "corner", None)
    for name in [corners] if isinstance(corners, str) else corners or []:
        Corner.parse(name)
    if args.command == "report" or getattr(args, "config_out", False):
        return
    kit = Kit()
    # workers and tools started later inherit the root, so the default is named once
    if "PDK_ROOT" not in os.environ:
        log(f"PDK_ROOT is not set: the kit {KIT} is read from {kit.root} under the default root {DEFAULT_PDK_ROOT}")
        os.environ["PDK_ROOT"] = str(DEFAULT_PDK_ROOT)


def command(commands, name, summary, description):
    return commands.add_parser(name, help=summary, description=description)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ivshift", description="NBTI-aware characterisation of IHP SG13G2 "
                                     "standard cells into NLDM Liberty. Each command's --help says what it writes.")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = command(commands, "lib", "characterise corners and write their Liberty",
                  "Characterises corners and writes ROOT/lib/ivshift_<corner>.lib for each, with the cell netlists "
                  "under ROOT/<corner>/ and the records and journals under ROOT/char/<corner>/. By default it runs "
                  f"the kit corners and the aged corners ({' '.join(MAIN_CORNERS)}) at the committed plans that "
                  "come with the package. With --refine it refines each corner's grid and step counts from the "
                  "shipped grid instead and also writes ROOT/plan/ivshift_<corner>.plan.toml.")
    lib.add_argument("--corner", action="append",
                     help=f"corner name, repeatable (default: {' '.join(MAIN_CORNERS)})")
    lib.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    grid = lib.add_mutually_exclusive_group()
    grid.add_argument("--plan", default=str(PLANS),
                      help="folder of plan files whose grids and step counts are used; only table points are "
                           "simulated (default: the committed plans, %(default)s)")
    grid.add_argument("--refine", action="store_true",
                      help="refine each corner from the shipped grid and write its plan under ROOT/plan")
    lib.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    lib.add_argument("--root", default="build", help=ROOT_HELP)
    pending_options(lib)
    lib.add_argument("--name", default="ivshift",
                     help="signoff configuration that judges the libraries, whose rows of the pending list apply "
                          "(default: %(default)s)")
    stress_options(lib)
    rel = command(commands, "release", "run the release set corner by corner",
                  "Runs the release set corner by corner: each supply sized and refined at its extreme "
                  "temperatures, its other corners on their union grid. It writes each corner's library to "
                  "ROOT/lib/ivshift_<corner>.lib, each supply's sizing and plan to ROOT/plan/, and records and "
                  "journals to ROOT/char/, and resumes from them. The release set comes with the package; "
                  "--config runs the corners of a signoff configuration instead. With --config-out it writes "
                  f"the release's signoff configurations ({RELEASE_CONFIG} and the supplies') for ROOT and the "
                  "limits that they include (signoff/ivshift.limits.toml) into the current folder, and runs "
                  "nothing.")
    rel.add_argument("--config",
                     help="signoff configuration whose corners run, in its order (default: the package's release "
                          "set, as --config-out writes it)")
    rel.add_argument("--count", type=int, help="stop after this many corners have run; cached corners do not count")
    rel.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    rel.add_argument("--plan", default=str(PLANS), help="folder of the plans of the corners outside the grid's "
                                                        "supplies (default: the committed plans, %(default)s)")
    rel.add_argument("--config-out", action="store_true",
                     help=f"write {RELEASE_CONFIG}, signoff/ivshift-supplies.toml and one configuration per supply "
                          "of it for ROOT, with signoff/ivshift.limits.toml, and run nothing")
    step = rel.add_mutually_exclusive_group()
    step.add_argument("--chain", metavar="SUPPLY",
                      help="run one supply's chain alone, as a submitted job does: its sizing, its refined corners "
                           "and its plan ROOT/plan/ivshift_<supply>.<hash>.plan.toml, such as --chain tt_1p20V")
    step.add_argument("--corner", help="run one corner alone, as a submitted job does, on its supply's plan")
    step.add_argument("--submit", action="store_true",
                      help="send every step that is not done, queued or running to Slurm through submitit, each "
                           "corner of the grid behind its supply's chain; records under ROOT/submit/")
    rel.add_argument("--cores", type=int, default=8, help="cores each submitted job asks for (default: %(default)s)")
    rel.add_argument("--name", help="signoff configuration whose leave-out rows apply (default: the stem of "
                                    "--config, else ivshift-release)")
    rel.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    rel.add_argument("--root", default="build/release", help=ROOT_HELP)
    pending_options(rel)
    stress_options(rel)
    bench = command(commands, "bench", "engine against batch ngspice, core-seconds per table point",
                    "Runs the same table points of one cell on the engine and as one batch ngspice process per "
                    "point, side by side on one core, and writes their core-seconds per point and delays to "
                    "ROOT/bench.json.")
    bench.add_argument("--corner", default="tt_1p20V_25C_fresh", help="corner with a plan (default: %(default)s)")
    bench.add_argument("--cell", default="sg13g2_inv_1", help="cell (default: %(default)s); its first sensitising state runs")
    bench.add_argument("--slew", type=float, action="append",
                       help="slew of the plan's grid, repeatable (default: 0.0186, 0.174 and 2.5074 ns)")
    bench.add_argument("--plan", default=str(PLANS), help="folder of plan files (default: %(default)s)")
    bench.add_argument("--root", default="build/bench", help="run folder and output folder (default: %(default)s)")
    settled = command(commands, "settled", "internal energy from settled runs",
                      "Runs the corners and centre of each power table with the input settled for 20 us first, "
                      "and writes ROOT/char/<corner>/settled/settled.json, which the report compares with the "
                      "library's internal energy.")
    settled.add_argument("--corner", action="append", help=f"corner name, repeatable (default: {' '.join(KIT_CORNERS)})")
    settled.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    settled.add_argument("--plan", default=str(PLANS),
                         help="folder of plan files whose grids and step counts are used (default: %(default)s)")
    settled.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    settled.add_argument("--root", default="build", help=ROOT_HELP)
    report = command(commands, "report", "write doc/results.md",
                     "Writes doc/results.md from the records, libraries and signoff reports of the last runs, or "
                     "rewrites one section of it. It simulates nothing.")
    report.add_argument("--corner", action="append", help="corner name, repeatable (default: the kit corners)")
    report.add_argument("--root", default="build",
                        help="build folder whose records and libraries are read (default: %(default)s)")
    report.add_argument("--ageing", action="store_true",
                        help="rewrite only the stress and ΔVth section of doc/results.md, from the last rd run")
    report.add_argument("--paths", action="store_true",
                        help="rewrite only the timed paths section of doc/results.md, from the last path runs of the "
                             "kit and aged corners under --root and of the 25 C fresh corners of 0.90 and 0.55 V "
                             "under --release (default build/release)")
    report.add_argument("--release", metavar="ROOT",
                        help="rewrite only the release grid section of doc/results.md from the release under ROOT "
                             "(build/release), the signoff reports build/signoff/ivshift-suppl*/ (ivshift-supplies and ivshift-supply-SUPPLY) and "
                             "build/bench/bench.json")
    report.add_argument("--config", metavar="TOML",
                        help="with --release, rewrite only the section of the 0.55 V run on per-cell grids, from the "
                             "release under ROOT and the signoff report of this configuration "
                             "(build/signoff/<its name>/report.json)")
    report.add_argument("--aged", action="store_true",
                        help="rewrite only the aged corners section of doc/results.md, from the last aged runs")
    report.add_argument("--ci", metavar="LOG", action="append",
                        help="rewrite only the CI section of doc/results.md from a log of .ci/run; repeatable, "
                             "a column pair per log")
    report.add_argument("--run", action="append",
                        help="what each CI log ran, as the CI section names it, one per --ci in their order")
    report.add_argument("--before", metavar="ROOT",
                        help="rewrite only the cheaper arc runs section of doc/results.md, comparing the planned and "
                             "refined records under ROOT (a run of an earlier commit) with those under --root")
    report.add_argument("--inversion", metavar="ROOT",
                        help="rewrite only the temperature inversion section of doc/results.md from the inversion "
                             "runs under ROOT (build/release)")
    report.add_argument("--supply", action="append",
                        help="supply of the inversion section, repeatable (default: tt_1p20V tt_0p90V tt_0p55V)")
    report.add_argument("--study", action="store_true",
                        help="rewrite only the method study section of doc/results.md, from ROOT/study/study.json")
    studied = command(commands, "study", "shortcuts of NBTI estimation against full RD integration",
                      "Runs the method study on every PMOS of the cells: full integration of each PMOS's "
                      "pseudo-random stress waveform over 10 years against time slicing, waveform compression and "
                      "extrapolation, scored (with the package's configuration) at 1 day, 30 days, 1 year and 10 years against "
                      "the study's 5% bound. "
                      "It writes the stress table at the stress condition to ROOT/study/stress/tt.json, every figure "
                      "to ROOT/study/study.json, the error of every method, cell, PMOS and time to "
                      "ROOT/study/errors.csv and the error histograms to ROOT/study/histograms.txt, and keeps each "
                      "finished PMOS in a journal under ROOT/study/, from which the same command resumes. It prints "
                      "a histogram per method and cell, every miss and the verdict. Exit status 1 when a miss "
                      "stands on no row of the pending list, or a row of the cells run no longer misses.")
    studied.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    studied.add_argument("--config", default=str(STUDY_CONFIG),
                         help="study configuration: seeds, period, scored times, slices, windows and bound "
                              "(default: the package's, %(default)s)")
    studied.add_argument("-j", "--jobs", type=int, default=None,
                         help="worker processes, each running one PMOS at a time (default: the cores this process "
                              "may use, from SLURM_CPUS_PER_TASK or else its CPU affinity)")
    studied.add_argument("--root", default="build", help="build folder; the study writes under ROOT/study/ "
                                                         "(default: %(default)s)")
    studied.add_argument("--pending", help="pending list whose study rows the misses must equal (default: "
                                           f"{DEFAULT_PENDING} of the current folder, when it has one)")
    studied.add_argument("--write-pending", action="store_true",
                         help="replace the study rows of the cells run in the pending list by this run's misses "
                              "before comparing")
    inverted = command(commands, "inversion", "turning points of delay over temperature",
                       "Reads each default arc's delays at 0.174 ns and 0.039 pF from a supply's fresh release "
                       "libraries at the six grid temperatures, finds their turning points, sweeps the same arcs "
                       "in ngspice every 2.5 C, and writes the comparison to ROOT/inversion/tt_<supply>.json, "
                       "with the sweeps' journals under ROOT/inversion/. A miss is printed as a pending row. Exit "
                       "status 1 when a miss is not a row of the pending list, or a row of the supplies and cells "
                       "run no longer misses.")
    inverted.add_argument("--vdd", type=float, action="append",
                          help="supply in volts, repeatable (default: 1.20, 0.90 and 0.55)")
    inverted.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    inverted.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    inverted.add_argument("--root", default="build/release",
                          help="the release's build folder, whose libraries and sizings are read and under whose "
                               "inversion/ the sweeps are kept (default: %(default)s)")
    inverted.add_argument("--pending", help="pending list whose inversion rows the misses must equal (default: "
                                            f"{DEFAULT_PENDING} of the current folder, when it has one)")
    inverted.add_argument("--case-out", metavar="FOLDER",
                          help="write the plans of each supply's six fresh corners for the cells, and its sizing "
                               "for them, from the supply plans and sizings under --root into FOLDER, and run "
                               "nothing")
    paths = command(commands, "paths", "time mapped designs with OpenSTA against ngspice",
                    "Maps designs onto each corner's library with Yosys, times their longest sensitised paths "
                    "with OpenSTA, on the library and on a copy of it for each other pin capacitance definition, and "
                    "simulates the same paths in ngspice. It writes the mapped netlists ROOT/paths/<corner>/<design>.v "
                    "with Yosys's cell statistics ROOT/paths/<corner>/<design>.v.stat and logs "
                    "ROOT/paths/<corner>/<design>.yosys.log, the paths and their errors "
                    "ROOT/paths/<corner>/paths.json, and the copies ROOT/paths/<corner>/capacitance_<definition>.lib. "
                    "The default designs (adder4, compare4, mux4) are "
                    "tests/cases/ of the checkout; --design and --top time a design of your own, which must map "
                    "onto the six cells. Exit status 1 when a path misses the 10% bound.")
    paths.add_argument("--corner", action="append", help=f"corner name, repeatable (default: {' '.join(KIT_CORNERS)})")
    paths.add_argument("--lib-dir", default="build/lib", help="folder of the libraries (default: build/lib)")
    paths.add_argument("--design", help="Verilog file of a design to time in place of the default designs")
    paths.add_argument("--top", help="top module of --design")
    paths.add_argument("--retime", action="store_true",
                       help="time the stored netlists and vectors again with the library, against the stored ngspice delays")
    paths.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    paths.add_argument("--root", default="build", help=ROOT_HELP)
    stressed = command(commands, "stress", "PMOS stress per input state",
                       "Simulates the operating point of every input state of the cells over supplies and "
                       "temperatures, writes the stress table ROOT/stress/<process>.json and prints each PMOS's "
                       "duty at the first supply and temperature.")
    stressed.add_argument("--vdd", type=float, action="extend", nargs="+",
                          help="supply in volts, repeatable (default: the grid supplies)")
    stressed.add_argument("--temp", type=float, action="extend", nargs="+",
                          help="temperature in C, repeatable (default: the grid temperatures)")
    stressed.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    stressed.add_argument("--process", default="tt", help="process corner: tt, ss or ff (default: tt)")
    stressed.add_argument("--workload", help="TOML file of the probability that each input is high (default: 0.5)")
    stressed.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    stressed.add_argument("--root", default="build", help=ROOT_HELP)
    aged = command(commands, "rd", "per-PMOS ΔVth by the RD model",
                   "Gives every PMOS its ΔVth after 1 and 10 years from the stress table ROOT/stress/tt.json by "
                   "the RD model, with the model's own figures (dynamic over static, periods, benchmark), and "
                   "writes ROOT/rd/rd.json.")
    aged.add_argument("--period", type=float, action="extend", nargs="+",
                      help="stress periods in seconds for the period table (default: 1 100); 0.01 takes about 100 times longer")
    aged.add_argument("--k1-mantissa", type=float, help="K1 mantissa, 1 to 9.99 (default: the working value)")
    aged.add_argument("--workload", help="TOML file of the probability that each input is high (default: 0.5)")
    aged.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
    aged.add_argument("--root", default="build", help=ROOT_HELP)
    polarity = command(commands, "polarity", "aged sg13g2_inv_1 slower to rise than fresh",
                       "Checks that sg13g2_inv_1's cell_rise at 10 years lies above fresh by the stated margin at "
                       "the reference point and at the fresh library's last slew, and writes "
                       "ROOT/polarity/polarity.json. Exit status 1 when a point lies below the margin, with a "
                       "'polarity miss:' line for each.")
    k1 = command(commands, "k1", "aged delays at both ends of K1's range",
                 "Runs every sensitising state of an aged corner at the reference point fresh, at the working K1 "
                 "and at both ends of its plausible range, and writes ROOT/k1/<corner>.json.")
    k1.add_argument("--corner", action="append", required=True, help="aged corner name, repeatable")
    k1.add_argument("--cell", action="append", help="cell name, repeatable (default: all six)")
    for each in (polarity, k1):
        stress_options(each)
        each.add_argument("-j", "--jobs", type=int, default=None, help=JOBS_HELP)
        each.add_argument("--root", default="build", help=ROOT_HELP)
    args = parser.parse_args(argv)
    args.argv = list(sys.argv[1:] if argv is None else argv)[1:]
    signal.signal(signal.SIGTERM, terminated)

    try:
        if hasattr(args, "jobs") and args.jobs is None:
            args.jobs = allocated_cores()
        if getattr(args, "jobs", 1) < 1:
            raise ValueError(f"-j must be at least 1, not {args.jobs}")
        check_input(args)
        return COMMANDS[args.command](args) or 0
    except (CornerError, KitError, PlanError, ReleaseError, ReportError, MappingError, PathError, ValueError, FileNotFoundError,
            KeyError, LockError) as error:
        print(f"ivshift: error: {error}", file=sys.stderr)
        return 2
    except (SpiceError, EngineError, RuntimeError) as error:
        print(f"ivshift: failed: {error}", file=sys.stderr)
        return 1
    except Terminated:
        print("ivshift: terminated; every finished job is kept in its journal, and the same command resumes",
              file=sys.stderr)
        return 143
    except KeyboardInterrupt:
        print("ivshift: interrupted; every finished job is kept in its journal, and the same command resumes",
              file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
