"""Parts left out of a written library"""

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

from ivshift.char.arcs import cell_arcs
from ivshift.corners import Corner, CornerError
from ivshift.files import LIMITS_INCLUDE
from ivshift.kit import CELLS, Kit
from ivshift.liberty import read_back, write_library
from ivshift.runs import log, write_atomic, write_limits

# signoff's item kind and output edge of each timing table
ITEMS = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
         "rise_transition": ("slew", "rise"), "fall_transition": ("slew", "fall")}

# leave-out keys, signoff's for a cell or a corner and the project's for an arc
PRESENT = re.compile(r"^(?P<name>[^:\s]+):liberty:(?P<part>[^:\s]+)/present$")
ARC = re.compile(r"^arc:(?P<corner>[^:/\s]+):(?P<cell>[^:/\s]+)/(?P<pin>[^:/\s]+)/"
                 r"(?P<when>[^:/\s]+)/(?P<table>[^:/\s]+)$")
# a row's measured error is the first signed percentage of its reason
FIGURE = re.compile(r"(?<![\w.])[+-]\d+(?:\.\d+)?%")
# signoff's figure for a table outside its bound, as in "ngspice 1264 ps (-9.0%, allowed 63.2 ps)"
MISSED = re.compile(r"\(([+-]\d+(?:\.\d+)?)%, allowed")


class LeaveOutError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """One leave-out row of the pending list: a cell, a corner or one arc's timing group."""

    line: int
    key: str
    figure: float
    corner: str
    name: str = None
    cell: str = None
    pin: str = None
    when: str = None
    output: str = None
    table: str = None

    @property
    def kind(self):
        if self.table:
            return "arc"
        return "cell" if self.cell else "corner"


@dataclass
class Split:
    """One corner's records split into the released library and the companion of its listed parts.

    released is None when the corner itself is listed or every cell is; rows are the listed parts of the
    corner, and absent the rows whose cell this run did not characterise.
    """

    released: dict
    left_out: dict
    companion: dict
    rows: list
    absent: list = field(default_factory=list)


def is_part(key):
    return key.startswith("arc:") or (":liberty:" in key and key.endswith("/present"))


def parse_row(kit, where, line, key, reason):
    def refuse(why):
        raise LeaveOutError(f"{where}: {key}: {why}")

    arc, present = ARC.match(key), PRESENT.match(key)
    if arc:
        fields = {k: arc[k] for k in ("corner", "cell", "pin", "table")}
        fields["when"] = None if arc["when"] == "-" else arc["when"]
    elif present and present["part"].count("/") <= 1:
        *cell, corner = present["part"].split("/")
        fields = {"name": present["name"], "corner": corner, "cell": cell[0] if cell else None}
    else:
        refuse("not a leave-out key (NAME:liberty:CELL/CORNER/present, NAME:liberty:CORNER/present or "
               "arc:CORNER:CELL/PIN/WHEN/TABLE, WHEN being - for the default arc)")

    # check the corner, cell, arc and table names
    try:
        Corner.parse(fields["corner"])
    except CornerError as error:
        refuse(str(error))
    if fields["cell"] is not None and fields["cell"] not in CELLS:
        refuse(f"{fields['cell']} is not a cell of ivshift (cells: {', '.join(CELLS)})")
    if arc:
        if fields["table"] not in ITEMS:
            refuse(f"{fields['table']} is not a timing table (tables: {', '.join(ITEMS)})")
        arcs = cell_arcs(kit.cell(fields["cell"]))
        found = [a for a in arcs if (a.pin, a.when) == (fields["pin"], fields["when"])]
        if not found:
            known = ", ".join(f"{a.pin}/{a.when or '-'}" for a in arcs)
            refuse(f"{fields['cell']} has no arc {fields['pin']}/{arc['when']} (arcs: {known})")
        fields["output"] = found[0].output

    # read the measured error
    figure = FIGURE.search(reason)
    if not figure:
        refuse("the reason gives no measured error, a signed percentage such as -9.0%")
    return Row(line, key, float(figure[0][:-1]), **fields)


def read_rows(path):
    """The leave-out rows of a pending list; other rows are not parts and are skipped."""
    path = Path(path)
    if not path.is_file():
        raise LeaveOutError(f"{path}: no pending list, so the parts to leave out are unknown")
    kit, rows = Kit(), []
    for line, text in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        words = text.split(None, 1)
        if not words or words[0].startswith("#") or not is_part(words[0]):
            continue
        rows.append(parse_row(kit, f"{path}:{line}", line, words[0], words[1] if len(words) > 1 else ""))
    return rows


def applies(row, corner, name):
    return row.corner == corner and (row.name is None or fnmatchcase(name, row.name))


def split(corner, records, rows, name):
    """Split one corner's records (cell name to record) by the rows that apply to configuration name."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    listed = [row for row in rows if applies(row, corner.name, name)]
    absent = [row for row in listed if row.cell is not None and row.cell not in records]
    listed = [row for row in listed if row not in absent]
    if any(row.kind == "corner" for row in listed):
        return Split(None, {}, dict(records), listed, absent)

    # leave listed cells out whole and listed arcs as their timing groups
    cells = {row.cell for row in listed if row.kind == "cell"}
    left_out = {}
    for row in listed:
        if row.kind == "arc" and row.cell not in cells:
            left_out.setdefault(row.cell, set()).add((row.pin, row.when))
    released = {n: record for n, record in records.items() if n not in cells}
    companion = {n: record for n, record in records.items() if n in cells or n in left_out}
    return Split(released or None, left_out, companion, listed, absent)


def timing_groups(cell):
    """(related pin, when) of every timing group of a cell read back, when None for the default arc."""
    groups = set()
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            groups.add((str(timing["related_pin"]).strip('"'), None if when is None else str(when).strip('"')))
    return groups


def check_released(path, rows):
    """A released library that holds a listed cell, or the timing group of a listed arc, is an error."""
    cells = {str(c.args[0]): c for c in read_back(path).get_groups("cell")}
    held = [row.key for row in rows
            if row.kind == "corner"
            or row.kind == "cell" and row.cell in cells
            or row.kind == "arc" and row.cell in cells and (row.pin, row.when) in timing_groups(cells[row.cell])]
    if held:
        raise LeaveOutError(f"{path} holds parts listed as left out: {', '.join(held)}")


# companion library

def relative(path, project):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(project).resolve())
    except ValueError:
        return path


def companion_config(corner, library, records, project):
    """A signoff configuration of the companion library, its cells judged on their own netlists."""
    folders = {str(relative(Path(r["netlist"]).parent, project)) for r in records.values()}
    if len(folders) != 1:
        raise LeaveOutError(f"{corner.name}: the companion's cells have their netlists in more than one folder "
                            f"({', '.join(sorted(folders))})")
    lines = [
        "# Generated by ivshift/leaveout.py; do not edit, every build writes it again.",
        f"# The parts of {corner.name} listed in the pending list, left out of its released library and judged here",
        f'include = "{LIMITS_INCLUDE}"',
        "",
        "[[corner]]",
        f'name = "{corner.name}"',
        f'process = "{corner.process}"',
        f"vdd = {corner.vdd:g}",
        f"temp = {corner.temperature:g}",
        f'lib = ["{relative(library, project)}"]',
    ]
    if corner.age != "fresh":
        age = "1 year" if corner.age == "1y" else "10 years"
        lines.append(f'unlike_kit = "aged {age}: every PMOS carries its gate shift, so output-rising delays lie well '
                     f"above the kit's fresh tables\"")
    cells = ", ".join(f'"{n}"' for n in records)
    lines += ["", "[library]", f"cells = [{cells}]", f'netlist = "{folders.pop()}/{{cell}}.sp"', ""]
    return "\n".join(lines)


def write_companion(corner, records, root, project, notes=()):
    """Write the companion library under ROOT/companion, which is never released, and its configuration, with
    the limits that it includes in the project's signoff/."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    write_limits(project)
    folder = Path(root) / "companion"
    library = write_library(corner, records, folder / f"{corner.library}.companion.lib",
                            notes=(*notes, "Companion of the parts left out of the released library; never released."))
    config = folder / f"ivshift-companion-{corner.name}.toml"
    write_atomic(config, companion_config(corner, library, records, project))
    log(f"wrote {library} and {config}")
    return config


def run_signoff(config, project, jobs=None):
    """signoff run CONFIG --only arcs from the project root; returns the report it writes."""
    config = Path(config)
    report = Path(project) / "build" / "signoff" / config.stem / "report.json"
    # a report left by an earlier run must never stand in for this one
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(relative(config, project)), "--only", "arcs"]
    if jobs:
        command += ["-j", str(jobs)]
    log(" ".join(command))
    try:
        done = subprocess.run(command, cwd=project, capture_output=True, text=True)
    except FileNotFoundError:
        raise LeaveOutError(f"signoff is not installed, so the parts in {config} cannot be judged") from None
    output = config.with_suffix(".log")
    write_atomic(output, done.stdout + done.stderr)
    # signoff exits with 1 on a failed check, which the companion's parts normally are
    if done.returncode not in (0, 1):
        raise LeaveOutError(f"{' '.join(command)} exited with {done.returncode} (output in {output})")
    return report


# companion report

def item_figure(item):
    """Signed error in percent of one delay or slew item, None where ngspice never crossed."""
    missed = MISSED.search(item.get("text", ""))
    if missed:
        return float(missed[1])
    table, values = item.get("table_ps"), item.get("ngspice_ps") or []
    if table is None or not values:
        return None
    # a default arc's table lies between its fastest and slowest side states
    if min(values) <= table <= max(values):
        return 0.0
    nearest = min(values, key=lambda value: abs(table - value))
    return 100 * (table / nearest - 1)


def item_pattern(row):
    """signoff's items of a row, such as sg13g2_a221oi_1/tt_0p55V_125C_fresh/delay/A1-Y@A2&!B1&!B2&!C1/rise.

    A listed cell or corner is judged on its delay and slew items alone, because a miss there is what
    leaves it out, while its capacitance, leakage and energy stand on rows of their own.
    """
    if row.kind == "corner":
        return re.compile(rf"[^/]+/{re.escape(row.corner)}/(delay|slew)/")
    if row.kind == "cell":
        return re.compile(rf"{re.escape(row.cell)}/{re.escape(row.corner)}/(delay|slew)/")
    kind, edge = ITEMS[row.table]
    arc = f"{row.pin}-{row.output}" + (f"@{row.when}" if row.when else "")
    # signoff tells apart two groups of one name by their sense (~neg, ~pos), and adds a point between
    # grid points and any sharp bend of the table
    return re.compile(rf"{re.escape(f'{row.cell}/{row.corner}/{kind}/{arc}')}(~\w+)?/{edge}(/between|/bend\d+)?$")


def judge(report, rows):
    """Worst figure and whether every item passed, per row, from a signoff report of the companion."""
    report = Path(report)
    try:
        items = json.loads(report.read_text())["checks"]["arcs"]["items"]
    except FileNotFoundError:
        raise LeaveOutError(f"{report}: no signoff report, so the left-out parts are not judged") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise LeaveOutError(f"{report}: not a report of signoff's arcs check ({error!r})") from None

    verdicts, unjudged = {}, []
    for row in rows:
        pattern = item_pattern(row)
        found = [item for item in items if pattern.match(item.get("name", ""))]
        if not found:
            unjudged.append(row.key)
            continue
        figures = [f for f in map(item_figure, found) if f is not None]
        worst = max(figures, key=abs) if figures else None
        verdicts[row] = (worst, all(item.get("status") == "pass" for item in found))
    if unjudged:
        raise LeaveOutError(f"{report}: no items for {', '.join(unjudged)}")
    return verdicts


def rewrite_figures(path, figures):
    """Write each row's new figure (row to percent) into the pending list, every other byte as it was."""
    path = Path(path)
    lines = path.read_bytes().splitlines(keepends=True)
    for row, figure in figures.items():
        text = lines[row.line - 1].decode("utf-8")
        key = text.split(None, 1)[0] if text.strip() else ""
        if key != row.key:
            raise LeaveOutError(f"{path}:{row.line}: expected {row.key}, found {key or 'an empty line'}; "
                                "the list changed while the build ran")
        start = text.index(key) + len(key)
        text = text[:start] + FIGURE.sub(f"{figure:+.1f}%", text[start:], count=1)
        lines[row.line - 1] = text.encode("utf-8")

    # write through a rename, as every record and library is written
    text = b"".join(lines)
    if text == path.read_bytes():
        return
    partial = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    partial.write_bytes(text)
    os.replace(partial, path)


def settle(pending, rows, report):
    """Rewrite each row's figure from the companion's report; a row whose part now passes is an error."""
    verdicts = judge(report, rows)
    rewrite_figures(pending, {row: figure for row, (figure, _) in verdicts.items() if figure is not None})
    for row, (figure, passed) in verdicts.items():
        log(f"{row.key}: " + ("passes" if passed else "fails") +
            (f", worst {figure:+.1f}%" if figure is not None else ", ngspice never crossed the thresholds"))
    passing = [row.key for row, (_, passed) in verdicts.items() if passed]
    if passing:
        raise LeaveOutError(f"{pending}: listed parts now pass signoff's arcs check, so their rows must go and the "
                            f"parts be released: {', '.join(passing)}")
    return verdicts


def write_released(corner, records, path, pending, name, root, notes=(), jobs=None, project=None):
    """Write a corner's released library without its listed parts, check it, and judge the parts in a
    companion run from the project folder (default: the current folder, wherever the pending list lies);
    returns the split. A listed corner writes no released library."""
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    pending, path = Path(pending), Path(path)
    project = Path(project) if project else Path.cwd()
    parts = split(corner, records, read_rows(pending), name)
    for row in parts.absent:
        log(f"{corner.library}: {row.key} not judged, {row.cell} was not characterised in this run")

    # write and check the released library
    if parts.released:
        write_library(corner, parts.released, path, parts.left_out, notes)
        check_released(path, parts.rows)
        log(f"{path}: holds none of the {len(parts.rows)} parts listed for {corner.name}")
    else:
        # a library left from an earlier build must not be released in its place
        path.unlink(missing_ok=True)
        log(f"{corner.library}: no library written, every part is listed in {pending}")
    for row in parts.rows:
        log(f"{corner.library} leaves out {row.key} ({row.figure:+.1f}% in {pending})")

    # judge the listed parts in a companion run
    if parts.rows:
        config = write_companion(corner, parts.companion, root, project, notes)
        settle(pending, parts.rows, run_signoff(config, project, jobs))
    return parts
