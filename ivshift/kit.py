"""Kit views and shipped Liberty header facts"""

import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

KIT = "ihp-sg13g2"
CELLS = [
    "sg13g2_inv_1",
    "sg13g2_nand2_2",
    "sg13g2_nor3_1",
    "sg13g2_a221oi_1",
    "sg13g2_mux2_1",
    "sg13g2_xnor2_1",
]
SUPPLY_PINS = ("VDD", "VSS")
SHIPPED_CORNERS = {
    "tt": "typ_1p20V_25C",
    "ss": "slow_1p08V_125C",
    "ff": "fast_1p32V_m40C",
}


class KitError(RuntimeError):
    pass


DEFAULT_PDK_ROOT = Path("/opt/pdk")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    area: float
    gates: list = field(default_factory=list)
    conditions: dict = field(default_factory=dict)

    def evaluate(self, state):
        """Return the output values for a dict of input values (0 or 1)."""
        nets = dict(state)
        for kind, out, ins in self.gates:
            nets[out] = _gate(kind, [nets[i] for i in ins])
        return {pin: nets[pin] for pin in self.outputs}

    def expression(self, net=None):
        """Liberty function of an output, from the Verilog gates."""
        net = net or self.outputs[0]
        drivers = {out: (kind, ins) for kind, out, ins in self.gates}
        if net not in drivers:
            return net
        kind, ins = drivers[net]
        terms = [self.expression(i) for i in ins]
        if kind == "ihp_mux2":
            a, b, select = terms
            return f"(({a}&!{select})|({b}&{select}))"
        if kind in ("buf", "not"):
            body = terms[0]
        else:
            joiner = {"and": "&", "nand": "&", "or": "|", "nor": "|", "xor": "^", "xnor": "^"}[kind]
            body = "(" + joiner.join(terms) + ")"
        return f"!{body}" if kind in ("not", "nand", "nor", "xnor") else body

    def states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


def _gate(kind, values):
    if kind == "not":
        return 1 - values[0]
    if kind == "buf":
        return values[0]
    if kind in ("and", "nand"):
        result = int(all(values))
    elif kind in ("or", "nor"):
        result = int(any(values))
    elif kind in ("xor", "xnor"):
        result = sum(values) % 2
    elif kind == "ihp_mux2":
        a, b, select = values
        return b if select else a
    else:
        raise KitError(f"unknown Verilog primitive {kind}")
    return 1 - result if kind in ("nand", "nor", "xnor") else result


class Kit:
    def __init__(self, name=KIT, root=None):
        if name != KIT:
            raise KitError(f"kit {name} is not supported: ivshift characterises {KIT} only")
        self.name = name
        self.root = Path(root) if root else pdk_root() / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found at {self.root}")
        self.stdcell = self.root / "libs.ref" / "sg13g2_stdcell"
        self.spice = self.stdcell / "spice" / "sg13g2_stdcell.spice"
        self.verilog = self.stdcell / "verilog" / "sg13g2_stdcell.v"
        self.lef = self.stdcell / "lef" / "sg13g2_stdcell.lef"
        self.models = self.root / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.root / "libs.tech" / "ngspice" / ".spiceinit"
        for path in (self.spice, self.verilog, self.lef, self.spiceinit, self.models / "cornerMOSlv.lib"):
            if not path.exists():
                raise KitError(f"kit {name}: missing {path}")
        self._text = {}

    def shipped_liberty(self, corner="tt"):
        try:
            tag = SHIPPED_CORNERS[corner]
        except KeyError:
            raise KitError(f"the kit ships no Liberty for corner {corner}") from None
        return self.stdcell / "lib" / f"sg13g2_stdcell_{tag}.lib"

    def text(self, path):
        if path not in self._text:
            self._text[path] = Path(path).read_text()
        return self._text[path]

    def subckt(self, cell):
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", self.text(self.spice), re.M | re.S | re.I)
        if not match:
            raise KitError(f"cell {cell} not found in {self.spice}")
        return match.group(1).split(), match.group(2).strip().splitlines()

    def area(self, cell):
        match = re.search(rf"^MACRO {cell}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", self.text(self.lef), re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} not found in {self.lef}")
        return round(float(match.group(1)) * float(match.group(2)), 6)

    def verilog_module(self, cell):
        match = re.search(rf"^module\s+{cell}\s*\((.*?)\);(.*?)^endmodule", self.text(self.verilog), re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} not found in {self.verilog}")
        return match.group(2)

    def liberty_cell_present(self, cell, corner="tt"):
        path = self.shipped_liberty(corner)
        if f"cell ({cell})" not in self.text(path):
            raise KitError(f"cell {cell} not found in {path}")

    def cell(self, name):
        ports, _ = self.subckt(name)
        area = self.area(name)
        self.liberty_cell_present(name)
        body = self.verilog_module(name)
        inputs, outputs = [], []
        for direction, names in re.findall(r"^\s*(input|output)\s+([^;]+);", body, re.M):
            target = inputs if direction == "input" else outputs
            target.extend(n.strip() for n in names.split(","))
        signal = [p for p in ports if p not in SUPPLY_PINS]
        if sorted(signal) != sorted(inputs + outputs):
            raise KitError(f"cell {name}: SPICE ports {signal} differ from Verilog ports {inputs + outputs}")
        gates = []
        primitives = r"(not|buf|and|nand|or|nor|xor|xnor|ihp_mux2)"
        for kind, args in re.findall(rf"^\s*{primitives}\s*\(([^)]*)\);", body, re.M):
            nets = [a.strip() for a in args.split(",")]
            gates.append((kind, nets[0], nets[1:]))
        if not gates:
            raise KitError(f"cell {name}: no gate primitives in {self.verilog}")
        conditions = {}
        for condition, pin in re.findall(r"if\s*\((.*?)\)\s*\n\s*\(posedge\s+(\w+)", body):
            conditions.setdefault(pin, []).append(_parse_condition(condition))
        return Cell(name, ports, inputs, outputs, area, gates, conditions)

    def cells(self, names=CELLS):
        return [self.cell(n) for n in names]


def _parse_condition(text):
    state = {}
    for pin, value in re.findall(r"(\w+)\s*==\s*1'b([01])", text):
        state[pin] = int(value)
    if not state:
        raise KitError(f"unreadable specify condition: {text}")
    return state


@dataclass
class Header:
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    slew_index: list
    load_index: list
    default_max_transition: float

    @property
    def slew_fraction(self):
        """Share of the swing between the slew thresholds, scaled by the derate."""
        return (self.slew_upper["rise"] - self.slew_lower["rise"]) / 100.0 / self.slew_derate


def _floats(value):
    text = str(value).strip('"')
    return [float(v) for v in text.split(",")]


def read_header(path):
    """Parse the library header of a shipped Liberty file, up to its first cell."""
    text = Path(path).read_text()
    first = text.find("\n  cell (")
    if first < 0:
        first = text.find("cell (")
    if first < 0:
        raise KitError(f"{path}: no cell group found")
    try:
        library = parse_liberty(text[:first] + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from error

    def get(key):
        value = library[key]
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        return value

    def unquote(value):
        return str(value).strip('"')

    template = None
    for group in library.get_groups("lu_table_template"):
        if group.args and str(group.args[0]).startswith("TIMING_DELAY"):
            template = group
    if template is None:
        raise KitError(f"{path}: no TIMING_DELAY table template")
    if unquote(template["variable_1"]) != "input_net_transition":
        raise KitError(f"{path}: delay template variable_1 is {template['variable_1']}")
    load_unit = get("capacitive_load_unit")
    return Header(
        time_unit=unquote(get("time_unit")),
        capacitive_load_unit=(float(load_unit[0]), str(load_unit[1])),
        voltage_unit=unquote(get("voltage_unit")),
        current_unit=unquote(get("current_unit")),
        leakage_power_unit=unquote(get("leakage_power_unit")),
        pulling_resistance_unit=unquote(get("pulling_resistance_unit")),
        input_threshold={e: float(get(f"input_threshold_pct_{e}")) for e in ("rise", "fall")},
        output_threshold={e: float(get(f"output_threshold_pct_{e}")) for e in ("rise", "fall")},
        slew_lower={e: float(get(f"slew_lower_threshold_pct_{e}")) for e in ("rise", "fall")},
        slew_upper={e: float(get(f"slew_upper_threshold_pct_{e}")) for e in ("rise", "fall")},
        slew_derate=float(get("slew_derate_from_library")),
        slew_index=_floats(template["index_1"][0] if isinstance(template["index_1"], list) else template["index_1"]),
        load_index=_floats(template["index_2"][0] if isinstance(template["index_2"], list) else template["index_2"]),
        default_max_transition=float(get("default_max_transition")),
    )
