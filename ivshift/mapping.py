"""Yosys mapping onto a written library"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ivshift.files import shipped

ROOT = Path(__file__).resolve().parents[1]
MAP_SCRIPT = shipped("tcl") / "map.tcl"
# the designs that the timed paths map are the project's test inputs: paths runs from a checkout
DESIGNS = {name: ROOT / "tests" / "cases" / f"{name}.v" for name in ("adder4", "compare4", "mux4")}

PORT = re.compile(r"^(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)$")
WIRE = re.compile(r"^wire\s+(?:\[(\d+):(\d+)\]\s+)?([A-Za-z_]\w*)$")
INSTANCE = re.compile(r"^([A-Za-z_\\$][^\s(]*)\s+([^\s(]+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.([A-Za-z_]\w*)\((.*)\)$")
ASSIGN = re.compile(r"^assign\s+(\S+)\s*=\s*(.+)$")
BIT = re.compile(r"^[A-Za-z_]\w*(\[\d+\])?$")
CONSTANT = re.compile(r"^\d*'[bhd][0-9a-fA-FxXzZ]+$")


class MappingError(RuntimeError):
    pass


@dataclass
class Netlist:
    """A flat mapped module: single-bit ports, cell instances and plain net aliases."""

    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    assigns: dict = field(default_factory=dict)

    def cells(self):
        return sorted({cell for _, cell, _ in self.instances})


def bits(name, high, low):
    if high is None:
        return [name]
    step = -1 if int(high) >= int(low) else 1
    return [f"{name}[{i}]" for i in range(int(high), int(low) + step, step)]


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(s.split()) for s in text.split(";")]


def read_netlist(path):
    """Parse the Verilog that tcl/map.tcl writes; anything else in it is an error."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"mapped netlist {path} not found")
    netlist = None
    for statement in statements(path.read_text()):
        if not statement:
            continue
        if statement.startswith("module "):
            if netlist is not None:
                raise MappingError(f"{path}: more than one module")
            netlist = Netlist(statement.split()[1].split("(")[0])
            continue
        if netlist is None:
            raise MappingError(f"{path}: statement before the module: {statement[:60]}")
        if statement == "endmodule":
            continue
        if statement.startswith("endmodule"):
            raise MappingError(f"{path}: text after endmodule: {statement[:60]}")
        port = PORT.match(statement)
        if port:
            direction, high, low, name = port.groups()
            getattr(netlist, f"{direction}s").extend(bits(name, high, low))
            continue
        if WIRE.match(statement):
            continue
        assign = ASSIGN.match(statement)
        if assign:
            target, source = assign.groups()
            if CONSTANT.match(source):
                raise MappingError(f"{path}: {target} is tied to {source}, and the library has no tie cell")
            if not (BIT.match(target) and BIT.match(source)):
                raise MappingError(f"{path}: unmapped logic in assign {target} = {source}")
            netlist.assigns[target] = source
            continue
        instance = INSTANCE.match(statement)
        if instance:
            cell, name, body = instance.groups()
            pins = {}
            for part in (p.strip() for p in body.split(",")):
                connection = CONNECTION.match(part)
                if not connection or not BIT.match(connection.group(2).strip()):
                    raise MappingError(f"{path}: instance {name}: unreadable connection {part}")
                pins[connection.group(1)] = connection.group(2).strip()
            netlist.instances.append((name, cell, pins))
            continue
        raise MappingError(f"{path}: unparsed statement: {statement[:60]}")
    if netlist is None:
        raise MappingError(f"{path}: no module")
    return netlist


def library_cells(liberty):
    """Output pins of every cell of a library, by cell."""
    path = Path(liberty)
    if not path.is_file():
        raise MappingError(f"library {path} not found")
    text = path.read_text()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"^\s*cell\s*\(\s*\"?([A-Za-z_]\w*)\"?\s*\)", text, re.M)]
    if not starts:
        raise MappingError(f"{path}: no cell")
    cells = {}
    for (start, name), (end, _) in zip(starts, starts[1:] + [(len(text), None)]):
        body = text[start:end]
        cells[name] = re.findall(r"pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*direction\s*:\s*output\s*;", body)
        if not cells[name]:
            raise MappingError(f"{path}: cell {name} has no output pin")
    return cells


def check_mapped(netlist, cells):
    """The netlist uses cells of the library and nothing else, and every output has a driver."""
    if not netlist.instances:
        raise MappingError(f"{netlist.name}: the mapped netlist uses no cell of the library")
    foreign = sorted({cell for _, cell, _ in netlist.instances if cell not in cells})
    if foreign:
        raise MappingError(f"{netlist.name}: unmapped gates remain: {', '.join(foreign)}")
    driven = set(netlist.inputs) | set(netlist.assigns)
    for _, cell, pins in netlist.instances:
        driven.update(pins[p] for p in cells[cell] if p in pins)
    floating = [o for o in netlist.outputs if o not in driven]
    if floating:
        raise MappingError(f"{netlist.name}: outputs driven by nothing: {', '.join(floating)}")


def map_design(design, liberty, folder, source=None):
    """Run tcl/map.tcl on one design, its top module and Verilog file, and return its checked netlist; without a
    file the design is one of DESIGNS."""
    if source is None:
        if design not in DESIGNS:
            raise MappingError(f"not a design of ivshift: {design} (designs: {', '.join(DESIGNS)})")
        source = DESIGNS[design]
    if not Path(source).is_file():
        raise MappingError(f"design {source} not found (the default designs are tests/cases/ of a checkout; "
                           f"name a design of your own with --design FILE --top NAME)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{design}.v"
    output.unlink(missing_ok=True)
    environment = dict(os.environ, DESIGN=str(Path(source).resolve()), TOP=design,
                       LIBERTY=str(Path(liberty).resolve()), NETLIST=str(output.resolve()))
    result = subprocess.run(["yosys", "-q", "-c", str(MAP_SCRIPT)], env=environment, capture_output=True, text=True)
    (folder / f"{design}.yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise MappingError(f"yosys failed on {design} with {liberty}: {last[0]}")
    netlist = read_netlist(output)
    check_mapped(netlist, library_cells(liberty))
    return netlist, output
