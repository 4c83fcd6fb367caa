"""Timed paths against ngspice"""

import hashlib
import itertools
import json
import os
import re
import statistics
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ivshift.char.capacitance import pin_capacitance
from ivshift.char.measure import NS, PF, SETTLED
from ivshift.corners import Corner
from ivshift.decks import DECKS
from ivshift.files import shipped
from ivshift.kit import Kit, KitError, read_header
from ivshift.char.capacitance import DEFINITIONS
from ivshift.liberty import CAPACITANCE_KEYS, number, write_library
from ivshift.mapping import DESIGNS, MAP_SCRIPT, map_design, read_netlist
from ivshift.runs import Journal, Pool, allocated_cores, counted, git_commit, log, write_atomic
from ivshift.spice import SpiceError

PATHS_SCRIPT = shipped("tcl") / "paths.tcl"
DECK = DECKS / "path.sp"
BOUND_PCT = 10.0
SLEW = 0.174
LOAD = 0.039
ENDPOINTS = 3
PER_ENDPOINT = 20
START = 0.1 * NS
SPAN_PER_ARRIVAL = 10
MIN_SPAN = 5 * NS
STEPS = 200
SOURCES = [Path(__file__), Path(__file__).with_name("mapping.py"), DECK, PATHS_SCRIPT, MAP_SCRIPT]

POINT = re.compile(r"^((?:-?[\d.]+\s+)*)([\^v])\s+(\S+)\s+\((\S+)\)$")
QUIET = (
    re.compile(r"^-+$"),
    re.compile(r"^Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    re.compile(r"^Path (Group|Type): \S+$"),
    re.compile(r"^[\d.]+\s+[\d.]+\s+[v^]\s+input external delay$"),
    re.compile(r"^[\d.]+\s+data arrival time$"),
    re.compile(r"^\(Path is unconstrained\)$"),
)
EDGES = {"^": "rise", "v": "fall"}


class PathError(RuntimeError):
    pass


@dataclass
class Point:
    pin: str
    edge: str
    cell: str
    time: float
    slew: float = None


@dataclass
class Report:
    """One path as OpenSTA reports it, times in ns."""

    label: str
    start: str = None
    end: str = None
    points: list = field(default_factory=list)

    @property
    def arrival(self):
        return self.points[-1].time

    @property
    def start_edge(self):
        return self.points[0].edge

    @property
    def end_edge(self):
        return self.points[-1].edge

    def stages(self):
        """Instance, input pin, output pin and output edge of every cell on the path."""
        found = []
        for previous, point in zip(self.points, self.points[1:]):
            if "/" in previous.pin and "/" in point.pin:
                instance, pin = point.pin.rsplit("/", 1)
                source_instance, source_pin = previous.pin.rsplit("/", 1)
                if instance == source_instance:
                    found.append((instance, source_pin, pin, point.edge))
        return found

    def transitions(self):
        """Output transition of every cell on the path, in ns: the slew that each stage drives."""
        outputs = {f"{instance}/{pin}" for instance, _, pin, _ in self.stages()}
        return [p.slew for p in self.points if p.pin in outputs]


def parse_reports(text):
    """Paths of the output of tcl/paths.tcl, by marker, in report order; a line it cannot place is an error.

    A marker whose report says "No paths found." maps to an empty list.
    """
    groups, marker, current = {}, None, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("== "):
            fields = line.split()
            if len(fields) < 3 or fields[1] not in ("path", "vector"):
                raise PathError(f"OpenSTA report: unreadable marker: {line}")
            marker, current = " ".join(fields[2:]), None
            if marker in groups:
                raise PathError(f"OpenSTA report: marker {marker} twice")
            groups[marker] = []
            continue
        if marker is None:
            raise PathError(f"OpenSTA report: line before any marker: {line}")
        if line == "No paths found.":
            continue
        if line.startswith("Startpoint:"):
            current = Report(f"{marker} #{len(groups[marker]) + 1}", start=line.split()[1])
            groups[marker].append(current)
            continue
        if current is None:
            raise PathError(f"OpenSTA report: line outside a path under {marker}: {line}")
        if line.startswith("Endpoint:"):
            current.end = line.split()[1]
            continue
        if any(p.match(line) for p in QUIET):
            continue
        point = POINT.match(line)
        if not point:
            raise PathError(f"OpenSTA report: unparsed line in {current.label}: {line}")
        numbers = point.group(1).split()
        if len(numbers) < 2:
            raise PathError(f"OpenSTA report: no time in {current.label}: {line}")
        slew = float(numbers[-3]) if len(numbers) >= 3 else None
        current.points.append(Point(point.group(3), EDGES[point.group(2)], point.group(4), float(numbers[-1]), slew))
    for reports in groups.values():
        for report in reports:
            if not report.points or report.end is None:
                raise PathError(f"OpenSTA report: path {report.label} is incomplete")
            if report.points[0].cell != "in" or report.points[-1].cell != "out":
                raise PathError(f"OpenSTA report: path {report.label} does not run from an input to an output")
    return groups


def run_sta(liberty, netlist, top, slew=SLEW, load=LOAD, endpoints=ENDPOINTS, vectors=None):
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist), TOP=top,
                       SLEW=f"{slew:g}", LOAD=f"{load:g}", ENDPOINTS=str(endpoints), PER_ENDPOINT=str(PER_ENDPOINT))
    if vectors is not None:
        environment["VECTORS"] = str(vectors)
    else:
        environment.pop("VECTORS", None)
    result = subprocess.run(["sta", "-no_splash", "-exit", str(PATHS_SCRIPT)], env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = [l for l in output.splitlines() if re.match(r"^(Warning|Error)\b", l.strip())]
    if result.returncode != 0 or problems:
        raise PathError(f"OpenSTA on {netlist}: {(problems or output.strip().splitlines()[-1:] or ['failed'])[0]}")
    return output


# logic of the mapped netlist

def evaluate(netlist, cells, values):
    """Values of every net for a dict of input values, from the kit's Verilog of each cell."""
    nets = dict(values)
    pending = [("cell", item) for item in netlist.instances] + [("assign", item) for item in netlist.assigns.items()]
    while pending:
        waiting = []
        for kind, item in pending:
            if kind == "assign":
                target, source = item
                if source in nets:
                    nets[target] = nets[source]
                else:
                    waiting.append((kind, item))
                continue
            _, cell, pins = item
            model = cells[cell]
            if all(pins[p] in nets for p in model.inputs):
                for pin, value in model.evaluate({p: nets[pins[p]] for p in model.inputs}).items():
                    nets[pins[pin]] = value
            else:
                waiting.append((kind, item))
        if len(waiting) == len(pending):
            names = [item[0] for _, item in waiting]
            raise PathError(f"{netlist.name}: a loop or an undriven net at {', '.join(names)}")
        pending = waiting
    return nets


def fan_in(netlist, cells, net):
    """Primary inputs that reach a net."""
    drivers = {}
    for name, cell, pins in netlist.instances:
        for pin in cells[cell].outputs:
            drivers[pins[pin]] = (cell, pins)
    found, stack, seen = set(), [net], set()
    while stack:
        current = stack.pop()
        if current in seen:
            continue
        seen.add(current)
        if current in netlist.inputs:
            found.add(current)
        elif current in netlist.assigns:
            stack.append(netlist.assigns[current])
        elif current in drivers:
            cell, pins = drivers[current]
            stack.extend(pins[p] for p in cells[cell].inputs)
    return found


def stage_nets(netlist, report):
    """Instance, on-path input pin and output net of every cell along a reported path."""
    by_name = {name: pins for name, _, pins in netlist.instances}
    stages = []
    for instance, source_pin, pin, _ in report.stages():
        if instance not in by_name:
            raise PathError(f"{netlist.name}: path {report.label} names instance {instance}, not in the netlist")
        stages.append((instance, source_pin, by_name[instance][pin]))
    return stages


def passes(netlist, cells, instance, pin, nets):
    """The instance's output follows its input pin at these net values."""
    cell, pins = {name: (cell, pins) for name, cell, pins in netlist.instances}[instance]
    model = cells[cell]
    state = {p: nets[pins[p]] for p in model.inputs}
    flipped = {**state, pin: 1 - state[pin]}
    return model.evaluate(state) != model.evaluate(flipped)


def sensitising_vectors(netlist, cells, report):
    """Start edges and side-input values under which the path carries the start's edge to its end.

    Every cell of the path must pass its on-path input to its output both before and after the edge,
    so every net of the path switches, and the end must take the reported edge. The edges between may
    differ from OpenSTA's, which takes the worst sense of a non-unate arc. Inputs outside the
    endpoint's fan-in are held low. The vectors come in counting order, rising start first.
    """
    start, end = report.start, report.end
    if start not in netlist.inputs or end not in netlist.outputs:
        raise PathError(f"{netlist.name}: path {report.label} is not from an input to an output")
    side = [p for p in netlist.inputs if p != start and p in fan_in(netlist, cells, end)]
    held = {p: 0 for p in netlist.inputs if p != start and p not in side}
    stages = stage_nets(netlist, report)
    final = 1 if report.end_edge == "rise" else 0
    found = []
    for start_edge in ("rise", "fall"):
        first = 0 if start_edge == "rise" else 1
        for bits in itertools.product((0, 1), repeat=len(side)):
            vector = {**held, **dict(zip(side, bits))}
            before = evaluate(netlist, cells, {**vector, start: first})
            after = evaluate(netlist, cells, {**vector, start: 1 - first})
            if after[end] != final or before[end] == final:
                continue
            if all(passes(netlist, cells, instance, pin, nets)
                   for instance, pin, _ in stages for nets in (before, after)):
                found.append((start_edge, vector))
    return found


# OpenSTA under case analysis

def vector_line(label, report, start_edge, vector):
    cases = " ".join(f"{port} {value}" for port, value in vector.items())
    return f"{label} {report.start} {start_edge} {report.end} {report.end_edge} {{{cases}}}"


def time_vectors(liberty, netlist_path, netlist, candidates, slew=SLEW, load=LOAD):
    """OpenSTA's path under each (report, start edge, vector) candidate, in order."""
    lines = [vector_line(f"v{n}", report, edge, vector) for n, (report, edge, vector) in enumerate(candidates)]
    with tempfile.TemporaryDirectory() as folder:
        listing = Path(folder) / "vectors.txt"
        listing.write_text("\n".join(lines) + "\n")
        output = run_sta(liberty, netlist_path, netlist.name, slew, load, vectors=listing)
    groups = parse_reports(output)
    timed = []
    for n, (report, _, _) in enumerate(candidates):
        found = groups.get(f"v{n}")
        if not found:
            raise PathError(f"OpenSTA found no path from {report.start} to {report.end} under case analysis "
                            f"for {report.label}")
        timed.append(found[0])
    return timed


def worst(timed):
    """Index of the largest arrival; the first one on a tie."""
    if not timed:
        raise PathError("no timed vector to choose from")
    times = [t.arrival for t in timed]
    return times.index(max(times))


# ngspice of the same path

def node(name):
    return re.sub(r"\[(\d+)\]", r"_\1", name)


def subckt_ports(path):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[2:]
    raise PathError(f"{path}: no .subckt line")


def path_deck(kit, corner, header, netlist, files, report, start_edge, vector, slew=SLEW, load=LOAD, span=MIN_SPAN):
    """Filled decks/path.sp for one path and vector, and the nets whose levels prove that it switched."""
    alias = {target: source for target, source in netlist.assigns.items()}

    def spice_node(net):
        return node(alias.get(net, net))

    names = {}
    for net in set(netlist.inputs) | {pin for _, _, pins in netlist.instances for pin in pins.values()}:
        names.setdefault(spice_node(net).lower(), set()).add(net)
    clashes = [sorted(n) for n in names.values() if len(n) > 1]
    if clashes:
        raise PathError(f"{netlist.name}: nets {clashes[0]} share one SPICE node name")
    instances = []
    for name, cell, pins in netlist.instances:
        if cell not in files:
            raise PathError(f"{netlist.name}: no netlist for {cell} at {corner.name}")
        ports = [{"VDD": "vdd", "VSS": "vss"}.get(p) or spice_node(pins[p]) for p in subckt_ports(files[cell])]
        instances.append(f"X{node(name)} {' '.join(ports)} {cell}")
    holds = [f"VHOLD_{node(port)} {node(port)} 0 {'{vdd}' if value else '0'}" for port, value in vector.items()]
    loads = [f"CLOAD_{node(port)} {spice_node(port)} 0 {{cload}}" for port in netlist.outputs]
    first = 0 if start_edge == "rise" else 1
    cells = kit_cells(kit, netlist)
    values = (evaluate(netlist, cells, {**vector, report.start: first}),
              evaluate(netlist, cells, {**vector, report.start: 1 - first}))
    checked = [net for _, _, net in stage_nets(netlist, report)]
    checked += [report.end] if spice_node(report.end) not in map(spice_node, checked) else []
    levels, expected = [], {}
    for number, net in enumerate(checked):
        levels.append(f".meas tran before{number} find v({spice_node(net)}) at='t1'")
        levels.append(f".meas tran after{number} find v({spice_node(net)}) at='tend'")
        expected[number] = (net, values[0][net], values[1][net])
    ramp = slew * NS / header.slew_fraction
    text = DECK.read_text().format(
        design=netlist.name, corner=corner.name, start=report.start, end=report.end, temperature=f"{corner.temperature:g}",
        models=kit.models, process=corner.model_section,
        includes="\n".join(f".include {Path(files[c]).resolve()}" for c in netlist.cells()),
        vdd=f"{corner.vdd:.6g}", ramp=f"{ramp:.6g}", t1=f"{START:.6g}", tend=f"{START + ramp + span:.6g}",
        cload=f"{load * PF:.6g}", start_node=node(report.start), end_node=spice_node(report.end),
        level0="vdd" if first else "0", level1="0" if first else "vdd",
        start_edge=start_edge, end_edge=report.end_edge,
        in_threshold=f"{header.input_threshold[start_edge] / 100:g}",
        out_threshold=f"{header.output_threshold[report.end_edge] / 100:g}",
        holds="\n".join(holds), instances="\n".join(instances), loads="\n".join(loads), levels="\n".join(levels),
    )
    return text, START + ramp + span, expected


def kit_cells(kit, netlist):
    return {cell: kit.cell(cell) for cell in netlist.cells()}


@dataclass
class PathJob:
    corner: str
    label: str
    deck: str
    vdd: float
    temperature: float
    tend: float
    steps: int
    expected: dict

    @property
    def key(self):
        return hashlib.sha256(f"{self.deck}|{self.steps}|{self.temperature}".encode()).hexdigest()[:24]


def run_path(engine, job):
    """One path run; a net of the path that does not reach its level is an error, not a zero."""
    engine.context = f"corner {job.corner}, path {job.label}"
    engine.load(f"path_{job.key}", job.deck)
    engine.set_point({}, job.temperature)
    step = job.tend / job.steps
    names = ["delay"] + [f"{w}{n}" for n in job.expected for w in ("before", "after")]
    values = engine.tran(step, job.tend + step, names)
    for number, (net, before, after) in job.expected.items():
        for when, level in (("before", before), ("after", after)):
            reading = values[f"{when}{number}"]
            if abs(reading - level * job.vdd) > SETTLED * job.vdd:
                raise SpiceError(f"{engine.context}: net {net} reads {reading:.4g} V {when} the edge, "
                                 f"not {level * job.vdd:.4g} V: the path did not switch")
    return values["delay"] / NS


# one corner

def error_pct(sta, spice):
    return (sta - spice) / spice * 100.0


def misses(rows, bound=BOUND_PCT):
    """Rows past the bound; an error of exactly the bound, less rounding, is within it."""
    return [r for r in rows if abs(r["error_pct"]) > bound + 1e-9]


def corner_files(root, corner, cells):
    files = {cell: Path(root) / corner.name / f"{cell}.sp" for cell in cells}
    missing = [str(p) for p in files.values() if not p.is_file()]
    if missing:
        raise PathError(f"cell netlists missing ({', '.join(missing)}): characterise {corner.name} first")
    return files


def prepare(corner, liberty, root="build", designs=None):
    """Map each design (top module and Verilog file; default DESIGNS), and for each reported endpoint and edge
    take the longest path that a vector sensitises, with the vector that OpenSTA times slowest on it."""
    kit = Kit()
    header = read_header(kit.shipped_liberty(corner.process))
    folder = Path(root) / "paths" / corner.name
    prepared = []
    for design, source in (designs or DESIGNS).items():
        netlist, netlist_path = map_design(design, liberty, folder, source)
        cells = kit_cells(kit, netlist)
        files = corner_files(root, corner, netlist.cells())
        groups = parse_reports(run_sta(liberty, netlist_path, design))
        if not groups or not all(groups.values()):
            empty = [m for m, reports in groups.items() if not reports]
            raise PathError(f"{design}: OpenSTA reported no path to {', '.join(empty) or 'any endpoint'}")
        chosen, candidates = [], []
        for marker, reports in groups.items():
            for rank, report in enumerate(reports):
                found = sensitising_vectors(netlist, cells, report)
                if found:
                    break
            else:
                raise PathError(f"{design}: none of the {len(reports)} longest paths to {marker} is sensitised "
                                f"by any input vector")
            first = len(candidates)
            candidates.extend((report, edge, vector) for edge, vector in found)
            chosen.append((marker, reports, rank, first, len(found)))
        timed = time_vectors(liberty, netlist_path, netlist, candidates)
        for marker, reports, rank, first, count in chosen:
            pick = first + worst(timed[first:first + count])
            report, start_edge, vector = candidates[pick]
            span = max(MIN_SPAN, SPAN_PER_ARRIVAL * reports[0].arrival * NS)
            deck, tend, expected = path_deck(kit, corner, header, netlist, files, report, start_edge, vector, span=span)
            prepared.append(dict(
                design=design, marker=marker, graph=reports[0], report=report, false_paths=rank,
                start_edge=start_edge, vector=vector, timed=timed[pick], vectors=count,
                job=PathJob(corner.name, f"{design} {report.label}", deck, corner.vdd, corner.temperature,
                            tend, STEPS, expected),
            ))
    return prepared


def row(item, delay):
    report, timed = item["report"], item["timed"]
    return dict(
        design=item["design"], end=report.end, end_edge=report.end_edge,
        start=report.start, start_edge=item["start_edge"],
        stages=len(report.stages()), cells=[p.cell for p in report.points[1::2] if p.cell not in ("in", "out")],
        graph_ns=item["graph"].arrival, false_paths=item["false_paths"], reported_ns=report.arrival,
        sta_ns=timed.arrival, spice_ns=delay, error_pct=error_pct(timed.arrival, delay),
        transitions=timed.transitions(),
        vector={k: v for k, v in sorted(item["vector"].items())}, vectors=item["vectors"],
        through=[p.pin for p in report.points], timed_through=[p.pin for p in timed.points],
    )


def input_hash(corner, liberty, root, designs=None):
    digest = hashlib.sha256()
    sources = SOURCES + [Path(liberty)] + [Path(p) for p in (designs or DESIGNS).values()]
    for path in sources + sorted((Path(root) / corner.name).glob("*.sp")):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([SLEW, LOAD, ENDPOINTS, STEPS, MIN_SPAN, SPAN_PER_ARRIVAL]).encode())
    return digest.hexdigest()


def time_corner(corner, liberty, root="build", jobs=None, pool=None, designs=None):
    """Paths of every design at one corner, with OpenSTA and ngspice delays, written to paths.json."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    liberty = Path(liberty)
    if not liberty.is_file():
        raise PathError(f"library {liberty} not found")
    started = time.time()
    prepared = prepare(corner, liberty, root, designs)
    log(f"{corner.name}: {len(prepared)} paths over {len(designs or DESIGNS)} designs, ngspice on "
        f"{jobs or allocated_cores()} workers")
    folder = Path(root) / "paths" / corner.name
    journal = Journal(folder, input_hash(corner, liberty, root, designs))
    if journal.resumed:
        log(f"{corner.name}: resuming, {journal.resumed} paths already simulated")
    todo = [item["job"] for item in prepared if journal.get(item["job"].key) is None]
    if todo:
        own = pool is None
        pool = pool or Pool(jobs, root=Path(root) / "run")
        try:
            def keep(index, outcome):
                journal.put(todo[index].key, todo[index].label, *outcome)
            pool.map(counted, [(run_path, job) for job in todo], label=f"{corner.name} paths", each=keep)
        except BaseException:
            if own:
                pool.terminate()
            raise
        if own:
            pool.close()
    rows = [row(item, journal.get(item["job"].key)["value"]) for item in prepared]
    own, found = definition_arrivals(corner, liberty, rows, root)
    for n, r in enumerate(rows):
        r["definitions"] = {d: {"sta_ns": arrivals[n], "error_pct": error_pct(arrivals[n], r["spice_ns"])}
                            for d, (_, arrivals) in found.items()}
    result = dict(corner=corner.name, library=str(liberty), definition=own,
                  libraries={d: path for d, (path, _) in found.items()}, commit=git_commit(),
                  date=time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), workers=jobs or allocated_cores(),
                  simulated=len(todo), core_seconds=round(sum(journal.get(i["job"].key)["seconds"] for i in prepared), 1),
                  slew_ns=SLEW, load_pf=LOAD, bound_pct=BOUND_PCT, steps=STEPS,
                  wall_seconds=round(time.time() - started, 1), paths=rows)
    write_atomic(folder / "paths.json", json.dumps(result, indent=1) + "\n")
    return result


def retime_rows(corner, rows, liberty, root="build"):
    """OpenSTA arrival of each stored path under its stored vector, with another library."""
    arrivals = {}
    for design in sorted({r["design"] for r in rows}):
        netlist_path = Path(root) / "paths" / corner.name / f"{design}.v"
        netlist = read_netlist(netlist_path)
        mine = [(n, r) for n, r in enumerate(rows) if r["design"] == design]
        candidates = [(Report(f"{r['end']} {r['end_edge']}", r["start"], r["end"],
                              [Point(r["start"], r["start_edge"], "in", 0.0), Point(r["end"], r["end_edge"], "out", 0.0)]),
                       r["start_edge"], r["vector"]) for _, r in mine]
        timed = time_vectors(liberty, netlist_path, netlist, candidates)
        for (n, _), t in zip(mine, timed):
            arrivals[n] = t.arrival
    return [arrivals[n] for n in range(len(rows))]


def retime(corner, liberty, root="build"):
    """Time the stored paths again with another library, against the stored ngspice delays."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    stored = Path(root) / "paths" / corner.name / "paths.json"
    if not stored.is_file():
        raise PathError(f"{stored} not found: run the path comparison first")
    try:
        previous = json.loads(stored.read_text())
        rows = previous["paths"]
    except (json.JSONDecodeError, KeyError) as error:
        raise PathError(f"{stored}: unreadable ({error})") from error
    arrivals = retime_rows(corner, rows, liberty, root)
    fresh = [{**r, "sta_ns": t, "error_pct": error_pct(t, r["spice_ns"])} for r, t in zip(rows, arrivals)]
    return dict(previous, library=str(liberty), paths=fresh)


def written_definition(record_pins, written):
    """The capacitance definition whose values a library holds for every pin, or None."""
    for definition, (rise, fall) in CAPACITANCE_KEYS.items():
        try:
            if all((float(number(record_pins[key][rise])), float(number(record_pins[key][fall]))) == value
                   for key, value in written.items()):
                return definition
        except KeyError:
            continue
    return None


def library_records(corner, liberty, root="build"):
    """The characterisation records under root that wrote a library, matched by its pin capacitances, with the
    capacitance definition it was written with. Records that lack a definition do not match."""
    try:
        written = pin_capacitance(liberty)
    except KitError as error:
        raise PathError(str(error)) from None
    cells = sorted({cell for cell, _ in written})
    for mode in ("planned", "refined"):
        folder = Path(root) / "char" / corner.name / mode
        paths = [folder / f"{cell}.json" for cell in cells]
        if not all(p.is_file() for p in paths):
            continue
        records = {}
        for cell, path in zip(cells, paths):
            try:
                records[cell] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise PathError(f"{path}: unreadable ({error})") from error
        try:
            pins = {(cell, pin): records[cell]["capacitance"][pin] for cell, pin in written}
        except (KeyError, TypeError):
            continue
        if all(all(key in entry for pair in CAPACITANCE_KEYS.values() for key in pair) for entry in pins.values()):
            definition = written_definition(pins, written)
            if definition is not None:
                return records, definition
    raise PathError(f"no records under {Path(root) / 'char' / corner.name} wrote {liberty} with all of "
                    f"{', '.join(DEFINITIONS)} capacitance: characterise {corner.name} again")


def definition_arrivals(corner, liberty, rows, root="build"):
    """Arrival of each path on a library of each capacitance definition: the library itself for the definition
    it was written with, and for each other one a copy written from the same records,
    ROOT/paths/CORNER/capacitance_DEFINITION.lib. Returns the definition the library holds and, by
    definition, the copy's path (the library's for its own) and the arrivals."""
    records, own = library_records(corner, liberty, root)
    found = {}
    for definition in DEFINITIONS:
        if definition == own:
            found[definition] = (str(liberty), [r["sta_ns"] for r in rows])
            continue
        copy = Path(root) / "paths" / corner.name / f"capacitance_{definition}.lib"
        write_library(corner, records, copy, capacitance=definition)
        found[definition] = (str(copy), retime_rows(corner, rows, copy, root))
    return own, found


def summary(result):
    lines = []
    for r in result["paths"]:
        mark = "MISS" if misses([r], result["bound_pct"]) else "ok"
        lines.append(f"{result['corner']} {r['design']} {r['start']} {r['start_edge']} -> {r['end']} {r['end_edge']}: "
                     f"OpenSTA {r['sta_ns']:.4f} ns, ngspice {r['spice_ns']:.4f} ns, {r['error_pct']:+.2f}% {mark}")
    return lines


# results page

PATHS_TITLE = "## Timed paths"


# how the results page names each capacitance definition
DEFINITION_NAMES = {
    "transition": "over the input's own transition",
    "midpoint": "to the input's threshold at the FO4 transition",
    "swing": "over the whole swing",
}


def load_result(root, corner):
    path = Path(root) / "paths" / corner / "paths.json"
    if not path.is_file():
        raise PathError(f"{path} not found: run python -m ivshift paths --corner {corner}")
    try:
        data = json.loads(path.read_text())
        data["definition"], data["libraries"]
        for r in data["paths"]:
            r["transitions"], r["error_pct"]
            [r["definitions"][d]["error_pct"] for d in DEFINITIONS]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PathError(f"{path}: unreadable ({error})") from error
    return data


def worst_row(rows, definition):
    """The path whose error with a capacitance definition is largest in size; the first of equals."""
    return max(rows, key=lambda r: abs(r["definitions"][definition]["error_pct"]))


def described(row, definition):
    return (f"{row['definitions'][definition]['error_pct']:+.2f}% ({row['design']}, {row['start']} to {row['end']} "
            f"{row['end_edge']})")


def choose_definition(results):
    """The capacitance definition whose worst path error, in size, over every corner's paths is the smallest,
    with that worst error by definition; the first of DEFINITIONS on a tie."""
    worst = {d: max(abs(r["definitions"][d]["error_pct"]) for data in results for r in data["paths"])
             for d in DEFINITIONS}
    return min(DEFINITIONS, key=lambda d: worst[d]), worst


def corner_lines(data):
    """One corner's paths against ngspice, on a library of each capacitance definition."""
    rows = data["paths"]
    own = data["definition"]
    within = sum(1 for r in rows if abs(r["error_pct"]) <= data["bound_pct"])
    transitions = [t for r in rows for t in r["transitions"]]
    worst = "; ".join(f"{DEFINITION_NAMES[d]} {described(worst_row(rows, d), d)}" for d in DEFINITIONS)
    lines = [
        f"### {data['corner']}",
        "",
        f"`python -m ivshift paths` at commit {data['commit']} on {data['date']}, with {data['workers']} workers "
        f"and {data['core_seconds']:.0f} core-seconds of ngspice, on {data['library']}, written with the capacitance "
        f"{DEFINITION_NAMES[own]}. {within} of {len(rows)} paths are within {data['bound_pct']:g}% on it. The worst "
        f"error by definition: {worst}. The cells on these paths drive output transitions of {min(transitions):.4f} "
        f"to {max(transitions):.4f} ns, median {statistics.median(transitions):.4f} ns.",
        "",
        "| design | path | stages | longer false paths | OpenSTA, no case analysis (ns) | ngspice (ns) | " +
        " | ".join(f"OpenSTA, {DEFINITION_NAMES[d]} (ns) | error" for d in DEFINITIONS) + " |",
        "|---|---|---|---|---|---|" + "---|---|" * len(DEFINITIONS),
    ]
    for r in rows:
        lines.append(
            f"| {r['design']} | {r['start']} {r['start_edge']} to {r['end']} {r['end_edge']} | {r['stages']} | "
            f"{r['false_paths']} | {r['graph_ns']:.4f} | {r['spice_ns']:.4f} | " +
            " | ".join(f"{r['definitions'][d]['sta_ns']:.4f} | {r['definitions'][d]['error_pct']:+.2f}%"
                       for d in DEFINITIONS) + " |"
        )
    return lines


def choice_lines(results):
    """The worst path error of each corner by capacitance definition, and the definition it chooses."""
    best, worst = choose_definition(results)
    lines = [
        "| corner | paths | " + " | ".join(DEFINITION_NAMES[d] for d in DEFINITIONS) + " |",
        "|---|---|" + "---|" * len(DEFINITIONS),
    ]
    for data in results:
        lines.append(f"| {data['corner']} | {len(data['paths'])} | " +
                     " | ".join(described(worst_row(data["paths"], d), d) for d in DEFINITIONS) + " |")
    lines.append("| worst in size over every corner | " + f"{sum(len(d['paths']) for d in results)} | " +
                 " | ".join(f"{worst[d]:.2f}%" for d in DEFINITIONS) + " |")
    return best, lines


def section(sources):
    """The timed paths section of the results page from (root, corner) pairs, and the corners it simulated.

    The corners' libraries must all be written with the definition that the paths choose: a section whose
    libraries hold another one is an error, since the choice is the timed paths'."""
    results = [load_result(root, corner) for root, corner in sources]
    first = results[0]
    best, table = choice_lines(results)
    written = sorted({data["definition"] for data in results})
    if written != [best]:
        raise PathError(f"the libraries are written with the capacitance {' and '.join(written)}, while the timed "
                        f"paths choose {best} ({DEFINITION_NAMES[best]})")
    lines = [
        PATHS_TITLE,
        "",
        f"For each corner, Yosys maps the three designs onto its library and OpenSTA times the longest "
        f"sensitisable path to each of the worst endpoints, rising and falling, with an input transition of "
        f"{first['slew_ns']:g} ns and {first['load_pf']:g} pF on every output. OpenSTA times each path under case "
        "analysis of the side-input vector that it finds slowest among those that sensitise the path, and ngspice "
        "runs the same cell netlists that the library was characterised from under the same vector. The column "
        "without case analysis is the longest reported path to that endpoint and edge, false or not, as a plain "
        "report shows it. The same paths and vectors are timed on a library of each pin capacitance definition "
        "(ivshift/char/capacitance.py), written from the same records: the library itself and a copy for each "
        "other definition (build/paths/CORNER/capacitance_DEFINITION.lib). An error is OpenSTA's arrival less "
        "ngspice's over ngspice's, so a negative error is an optimistic path. The aged corners' netlists carry the "
        "gate shifts of their age, so their paths compare each aged library with its own ageing.",
        "",
        f"The worst error of each corner by definition, and in size over all of them. The libraries are written "
        f"with the definition whose worst error is the smallest: {DEFINITION_NAMES[best]}.",
        "",
    ] + table + [""]
    for data in results:
        lines += corner_lines(data) + [""]
    return lines[:-1], [data["corner"] for data in results]


# user guide

GUIDE_TITLE = "## Pin capacitance"


def guide_lines(sources):
    """The user guide's section on the pin capacitance definition, from the same path runs as the results page."""
    results = [load_result(root, corner) for root, corner in sources]
    best, table = choice_lines(results)
    runs = ", ".join(f"{data['corner']} at {data['commit']}" for data in results)
    return [
        GUIDE_TITLE,
        "",
        "<!-- Generated by python -m ivshift report --paths (ivshift/paths.py, guide_lines); do not edit. -->",
        "",
        "A Liberty pin capacitance is one number, while a real receiver draws its Miller charge when its own output "
        "switches. Every corner's run measures each input's rise and fall capacitance by three definitions "
        "(ivshift/char/capacitance.py) and keeps all three in its records: the charge from the start of the input "
        "ramp until it reaches the rail, over the swing, at 0.0576 ns (over the input's own transition); the charge "
        "until the input crosses its 50% threshold, over half the swing, at the corner's FO4 transition, "
        "sg13g2_inv_1 driving four sg13g2_inv_1 measured in the same run (to the input's threshold, Liberty's "
        "receiver_capacitance1); and the charge until the cell has settled (over the whole swing).",
        "",
        f"The libraries are written with the definition {DEFINITION_NAMES[best]}: it has the smallest worst error "
        f"over the timed paths of the three designs at every corner below. Each cell is the worst error in size of "
        f"that corner's paths on a library of that definition, written from the same records; an error is "
        f"OpenSTA's arrival less ngspice's over ngspice's, so a negative one is optimistic. Runs: "
        f"`python -m ivshift paths` for {runs} (doc/results.md, Timed paths).",
        "",
    ] + table + signoff_lines(best)


def signoff_lines(best):
    """What signoff does with the chosen definition, and the project's own check beside it."""
    own = ("The project's own check runs beside it: tests/test_capacitance.py runs sg13g2_inv_1 driving sg13g2_inv_1 "
           "against the same driver into a fixed capacitor of the library's value at 1.20, 0.90 and 0.55 V, 25 C, "
           "and at 0.55 V, -40 C, and holds the driver's delay to within 2% of the real receiver's. Cases that miss "
           "stand on signoff/pending by corner and edge with their errors.")
    if best == "swing":
        return ["", "signoff compares each pin's mean capacitance with its own charge over the whole swing within a "
                    "factor of 1.35. That is the definition the libraries carry, so no signoff configuration declares "
                    "capacitance as differing, and signoff compares it at every corner. " + own]
    return ["", f"signoff compares each pin's mean capacitance with its own charge over the whole swing within a "
                f"factor of 1.35, and the libraries carry the capacitance {DEFINITION_NAMES[best]}, so every "
                f"signoff configuration must declare capacitance as differing, with its measured reason, and "
                f"signoff prints it as not compared. " + own]
