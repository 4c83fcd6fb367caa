"""NLDM Liberty writer"""

from pathlib import Path

from liberty.parser import parse_liberty

from ivshift.char.arcs import POWER_TABLES, SLEW_TABLES, cell_arcs
from ivshift.char.capacitance import DEFINITIONS
from ivshift.char.corner import default_tables
from ivshift.corners import Corner
from ivshift.kit import Kit, read_header
from ivshift.runs import write_atomic

TIMING_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# record keys of each pin capacitance definition, rise and fall (ivshift/char/capacitance.py)
CAPACITANCE_KEYS = {name: (f"rise_{name}", f"fall_{name}") for name in DEFINITIONS}
# the definition that the libraries are written with: the one whose worst timed-path error over the kit, aged and
# low-supply corners is the smallest (doc/user-guide.md, Pin capacitance)
DEFINITION = "swing"


def number(value):
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, name, template, slews, loads, values):
        self.open(f"{name} ({template})")
        self.line(f"index_1 ({index(slews)});")
        self.line(f"index_2 ({index(loads)});")
        rows = [index(row) for row in values]
        self.line("values ( \\")
        for position, row in enumerate(rows):
            self.line(f"  {row}{', ' if position < len(rows) - 1 else ''}\\")
        self.line(");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def header_attributes(writer, header, corner):
    writer.attribute("delay_model", "table_lookup")
    writer.line(f"capacitive_load_unit ({number(header.capacitive_load_unit[0])},{header.capacitive_load_unit[1]});")
    writer.attribute("current_unit", f'"{header.current_unit}"')
    writer.attribute("leakage_power_unit", f'"{header.leakage_power_unit}"')
    writer.attribute("pulling_resistance_unit", f'"{header.pulling_resistance_unit}"')
    writer.attribute("time_unit", f'"{header.time_unit}"')
    writer.attribute("voltage_unit", f'"{header.voltage_unit}"')
    for edge in ("fall", "rise"):
        writer.attribute(f"input_threshold_pct_{edge}", number(header.input_threshold[edge]))
        writer.attribute(f"output_threshold_pct_{edge}", number(header.output_threshold[edge]))
        writer.attribute(f"slew_lower_threshold_pct_{edge}", number(header.slew_lower[edge]))
        writer.attribute(f"slew_upper_threshold_pct_{edge}", number(header.slew_upper[edge]))
    writer.attribute("slew_derate_from_library", number(header.slew_derate))
    writer.attribute("nom_process", "1")
    writer.attribute("nom_temperature", number(corner.temperature))
    writer.attribute("nom_voltage", number(corner.vdd))
    writer.open(f"operating_conditions ({corner.name})")
    writer.attribute("process", "1")
    writer.attribute("temperature", number(corner.temperature))
    writer.attribute("voltage", number(corner.vdd))
    writer.close()
    writer.attribute("default_operating_conditions", corner.name)


def templates(writer, grids):
    """One delay and one power template per table size, named after it, as the kit names its templates; each
    table writes its own cell's indices, so cells of one size with other indices share the template."""
    names = {}
    for slews, loads in grids:
        size = f"{len(slews)}x{len(loads)}"
        if size in names:
            continue
        names[size] = []
        for group, kind, variable in (
            ("lu_table_template", "delay", "input_net_transition"),
            ("power_lut_template", "power", "input_transition_time"),
        ):
            name = f"{kind}_template_{size}"
            writer.open(f"{group} ({name})")
            writer.attribute("variable_1", variable)
            writer.attribute("variable_2", "total_output_net_capacitance")
            writer.line(f"index_1 ({index(slews)});")
            writer.line(f"index_2 ({index(loads)});")
            writer.close()
            names[size].append(name)
    return names


def leakage_when(state):
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def write_cell(writer, cell, data, delay, power, left_out=(), capacitance=DEFINITION):
    slews, loads = data["slews"], data["loads"]
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", number(cell.area))
    powers = [entry["power"] for entry in data["leakage"]]
    writer.attribute("cell_leakage_power", number(sum(powers) / len(powers)))
    for entry in data["leakage"]:
        writer.open("leakage_power ()")
        writer.attribute("value", number(entry["power"]))
        writer.attribute("when", f'"{leakage_when(entry["state"])}"')
        writer.close()
    for pin in cell.inputs:
        entry = data["capacitance"][pin]
        writer.open(f"pin ({pin})")
        writer.attribute("direction", "input")
        rise, fall = (entry[key] for key in CAPACITANCE_KEYS[capacitance])
        writer.attribute("capacitance", number((rise + fall) / 2))
        writer.attribute("rise_capacitance", number(rise))
        writer.attribute("fall_capacitance", number(fall))
        writer.attribute("max_transition", number(max(slews)))
        writer.close()
    for output in cell.outputs:
        writer.open(f"pin ({output})")
        writer.attribute("direction", "output")
        writer.attribute("function", f'"{cell.expression(output)}"')
        writer.attribute("max_capacitance", number(max(loads)))
        arcs = [a for a in cell_arcs(cell) if a.output == output]
        for arc in arcs:
            if (arc.pin, arc.when) in left_out:
                continue
            if arc.when:
                tables = data["states"][arc.states[0].key]["tables"]
            else:
                tables = default_tables(data, arc.pin, output)
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{arc.pin}"')
            if arc.when:
                writer.attribute("sdf_cond", f'"{arc.sdf_cond}"')
            writer.attribute("timing_sense", arc.sense)
            writer.attribute("timing_type", "combinational")
            if arc.when:
                writer.attribute("when", f'"{arc.when}"')
            for name in TIMING_ORDER:
                writer.table(name, delay, slews, loads, tables[name])
            writer.close()
        for pin in cell.inputs:
            if not any(a.pin == pin for a in arcs):
                continue
            tables = default_tables(data, pin, output)
            writer.open("internal_power ()")
            writer.attribute("related_pin", f'"{pin}"')
            for name in POWER_TABLES:
                writer.table(name, power, slews, loads, tables[name])
            writer.close()
        writer.close()
    writer.close()


def largest_transition(results):
    """The largest output transition (ns) in the records' tables, with its (cell, state, table)."""
    return max((max(max(row) for row in state["tables"][quantity]), (name, key, quantity))
               for name, data in results.items() for key, state in data["states"].items()
               for quantity in SLEW_TABLES)


def check_transitions(corner, results):
    """Every output transition of any cell must lie inside the slew index of every cell, because any cell
    can drive any other."""
    largest, owner = largest_transition(results)
    end, shortest = min((max(data["slews"]), name) for name, data in results.items())
    if largest > end:
        name, key, quantity = owner
        raise ValueError(f"{corner.name}, cell {name}, arc {key}: {quantity} reaches {largest:.6g} ns, past the "
                         f"slew index end {end:g} ns of {shortest}")


def write_library(corner, results, path, left_out=None, notes=(), capacitance=DEFINITION):
    """Write one library from the characterisation results of its cells, with notes for its header comment.

    capacitance names the pin capacitance definition of CAPACITANCE_KEYS; only path comparisons write
    a library with another one than the product's.
    """
    corner = corner if isinstance(corner, Corner) else Corner.parse(corner)
    kit = Kit()
    header = read_header(kit.shipped_liberty(corner.process))
    check_transitions(corner, results)
    writer = Writer()
    writer.line(f"/* {corner.library}: generated by ivshift (ivshift/liberty.py) from its own ngspice runs")
    first = next(iter(results.values()))
    folder = Path(first["netlist"]).parent if "netlist" in first else Path("build") / corner.name
    writer.line(f"   on the kit netlists with PMOS gate shifts in {folder}/. Do not edit.")
    for note in notes:
        writer.line(f"   {note}")
    writer.lines[-1] += " */"
    writer.open(f"library ({corner.library})")
    header_attributes(writer, header, corner)
    # every cell's index ends at or past the corner's reach: the shortest of them bounds what any input may carry
    writer.attribute("default_max_transition", number(min(max(data["slews"]) for data in results.values())))
    names = templates(writer, [(d["slews"], d["loads"]) for d in results.values()])
    for name, data in results.items():
        delay, power = names[f"{len(data['slews'])}x{len(data['loads'])}"]
        write_cell(writer, kit.cell(name), data, delay, power, (left_out or {}).get(name, ()), capacitance)
    writer.close()
    path = Path(path)
    write_atomic(path, writer.text())
    read_back(path)
    return path


def read_back(path):
    """Parse a written library with liberty-parser; a file that does not parse is an error."""
    library = parse_liberty(Path(path).read_text())
    cells = library.get_groups("cell")
    if not cells:
        raise ValueError(f"{path}: no cells read back")
    return library
