"""Input pin capacitance"""

from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ivshift.char.measure import NS, SETTLED, START, CapacitanceJob, measure_capacitance, settle_time
from ivshift.spice import SpiceError
from ivshift.kit import KitError


# The pin capacitance definitions that each record keeps (ivshift/char/measure.py, measure_capacitance); the
# Liberty writer names the one that the libraries are written with.
DEFINITIONS = ("transition", "midpoint", "swing")
# the cell of the FO4 stage, whose output edge is the transition of the midpoint definition
FO4_CELL = "sg13g2_inv_1"
# the FO4 run's step cap is its window over this count; truncation control places the points on its edges
FO4_STEPS = 2000


def capacitance_slew(header):
    """Input slew of the transition definition's runs, in ns: the middle of the shipped index's first interval.

    The pin capacitance is the load that a driving cell sees, so it is taken at the transition a
    typical driver gives. The cells on the timed paths of the three kit corners drive output
    transitions whose medians lie in that first interval (doc/results.md, Timed paths).
    """
    return round((header.slew_index[0] + header.slew_index[1]) / 2, 6)


@dataclass
class Fo4Job:
    corner: str
    deck: str
    vdd: float
    temperature: float
    # Liberty slew in ns of the ramp into the shaping stage
    slew: float
    slew_fraction: float
    # the library's slew_derate_from_library, by which a measured slew becomes a Liberty one
    derate: float
    # each half of the run, rising and then falling input, in seconds
    half: float
    steps: int


def measure_fo4(engine, job):
    """Rise and fall transition in ns of sg13g2_inv_1 driving four sg13g2_inv_1, by the library's slew levels
    and derate: the edge that a typical driver gives at the corner."""
    engine.load(f"{job.corner}_fo4", job.deck)
    ramp = job.slew * NS / job.slew_fraction
    t2 = START + job.half
    tend = t2 + job.half
    engine.context = f"corner {job.corner}, FO4 transition of {FO4_CELL}"
    engine.set_point({"ramp": ramp, "t1": START, "t2": t2, "tend": tend}, job.temperature)
    step = tend / job.steps
    values = engine.tran(step, tend + step, ["fo4_rise", "fo4_fall", "level1", "level2"])
    high, low = values["level1"] / job.vdd, values["level2"] / job.vdd
    if high < 1 - SETTLED or low > SETTLED:
        raise SpiceError(f"{engine.context}: the output has not settled within each half of the run "
                         f"({high:.3f} and {low:.3f} of the supply at its ends)")
    return [values["fo4_rise"] * job.derate / NS, values["fo4_fall"] * job.derate / NS]


def fo4_job(setup):
    """The FO4 run of a corner: its half windows are the corner's arc window, which holds the slowest edge of
    any cell and point at the supply."""
    return Fo4Job(corner=setup.corner.name, deck=setup.fo4_deck(), vdd=setup.corner.vdd,
                  temperature=setup.corner.temperature, slew=capacitance_slew(setup.header),
                  slew_fraction=setup.header.slew_fraction, derate=setup.header.slew_derate, half=setup.span, steps=FO4_STEPS)


def measure_pin_capacitance(setup, runner, steps, points, grids):
    """Every input's rise and fall capacitance by each definition, each in a sensitising state, into the
    smallest load: the transition and whole-swing definitions at the capacitance slew, the midpoint
    definition at the corner's FO4 transition, measured first in the same run."""
    slew, load = capacitance_slew(setup.header), setup.header.load_index[0]
    owner = FO4_CELL if FO4_CELL in setup.cells else next(iter(setup.cells))
    fo4 = runner.map([("fo4", owner, measure_fo4, fo4_job(setup))], f"{setup.corner.name}: FO4 transition")[0]
    jobs, owners = [], []
    for name, cell in setup.cells.items():
        for pin in cell.inputs:
            state = next(s for s in setup.states[name] if s.pin == pin)
            for definition, slews in (("transition", (slew, slew)), ("midpoint", tuple(fo4))):
                cell_slews, loads = grids[name]
                nearest = min(cell_slews, key=lambda s: abs(s - max(slews)))
                result = points[(name, state.key, nearest, loads[0])]
                ramp = max(slews) * NS / setup.header.slew_fraction
                settle = 2.0 * settle_time(result, ramp) + 0.05 * NS
                jobs.append((f"capacitance/{name}/{pin}/{definition}", name, measure_capacitance, CapacitanceJob(
                    corner=setup.corner.name, cell=name, deck=setup.decks[name]["capacitance"],
                    vdd=setup.corner.vdd, temperature=setup.corner.temperature, pin=pin,
                    levels={**state.levels, pin: 0}, slews=slews, load=load,
                    slew_fraction=setup.header.slew_fraction, steps=steps[name], settle=settle,
                    threshold=setup.header.input_threshold,
                )))
                owners.append((name, pin, state.key, definition))
    capacitance = {name: {} for name in setup.cells}
    results = runner.map(jobs, f"{setup.corner.name}: pin capacitance")
    for (name, pin, key, definition), result in zip(owners, results):
        entry = capacitance[name].setdefault(pin, {"state": key, "slew": slew, "load": load, "fo4_ns": fo4})
        # the transition run gives the transition and whole-swing definitions, the FO4 run the midpoint one
        kept = ("transition", "swing") if definition == "transition" else ("midpoint",)
        for kind in kept:
            entry[f"rise_{kind}"], entry[f"fall_{kind}"] = result[kind]
    return capacitance


def pin_capacitance(path, cells=None):
    """Rise and fall capacitance in pF of each input of a library's cells (all, or those named), by (cell, pin)."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise KitError(f"{path}: does not parse: {error}") from error
    found = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if cells is not None and name not in cells:
            continue
        for pin in group.get_groups("pin"):
            if str(pin["direction"]).strip('"') != "input":
                continue
            try:
                found[(name, str(pin.args[0]).strip('"'))] = (float(pin["rise_capacitance"]),
                                                               float(pin["fall_capacitance"]))
            except (TypeError, ValueError) as error:
                raise KitError(f"{path}: {name} pin {pin.args[0]} has no readable capacitance") from error
    missing = [c for c in cells or [] if not any(key[0] == c for key in found)]
    if missing or not found:
        raise KitError(f"{path}: no input pins of {', '.join(missing) or 'any cell'}")
    return found


def capacitance_section(records, shipped, kit_file, written):
    """Table of each pin's capacitance by every definition against the kit's; written names the library's."""
    first = next(iter(next(iter(records.values()))["capacitance"].values()))
    rise_fo4, fall_fo4 = first["fo4_ns"]
    lines = [
        f"Each pin's capacitance by three definitions, in its first sensitising state into {first['load']:g} pF: "
        f"over its own transition, the charge from the start of the input ramp until it reaches the rail, over "
        f"the swing, at {first['slew']:g} ns; to its threshold, the charge until the input crosses its threshold, "
        f"over the part of the swing covered by then, at the corner's FO4 transition ({rise_fo4:.4g} ns rising "
        f"and {fall_fo4:.4g} ns falling, sg13g2_inv_1 driving four sg13g2_inv_1); and over the whole swing, the "
        f"charge until the cell has settled, at {first['slew']:g} ns. The library is written with the {written} "
        f"definition. The kit's column is read from {kit_file}; the last column is the written value over the "
        f"kit's.",
        "",
        "| cell | pin | own transition, rise and fall (fF) | to its threshold, rise and fall (fF) | "
        "whole swing, rise and fall (fF) | kit, rise and fall (fF) | written over kit, rise and fall |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, record in records.items():
        for pin, entry in record["capacitance"].items():
            if (name, pin) not in shipped:
                raise KitError(f"{kit_file}: no capacitance for {name} pin {pin}")
            kit_rise, kit_fall = shipped[(name, pin)]
            pairs = [(entry[f"rise_{kind}"], entry[f"fall_{kind}"]) for kind in DEFINITIONS]
            rise, fall = pairs[DEFINITIONS.index(written)]
            lines.append(f"| {name} | {pin} | " + " | ".join(f"{r * 1000:.3f}, {f * 1000:.3f}" for r, f in pairs) +
                         f" | {kit_rise * 1000:.3f}, {kit_fall * 1000:.3f} | {rise / kit_rise:.3f}, {fall / kit_fall:.3f} |")
    return lines
