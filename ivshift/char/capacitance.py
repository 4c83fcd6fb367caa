"""Input pin capacitance"""

from pathlib import Path

from liberty.parser import parse_liberty

from ivshift.char.measure import NS, CapacitanceJob, measure_capacitance, settle_time
from ivshift.kit import KitError


def capacitance_slew(header):
    """Input slew of the capacitance runs, in ns: the middle of the shipped index's first interval.

    The pin capacitance is the load that a driving cell sees, so it is taken at the transition a
    typical driver gives. The cells on the timed paths of the three kit corners drive output
    transitions whose medians lie in that first interval (doc/results.md, Timed paths).
    """
    return round((header.slew_index[0] + header.slew_index[1]) / 2, 6)


def measure_pin_capacitance(setup, runner, steps, points, grids):
    """Rise and fall capacitance of every input, each in a sensitising state, into the smallest load."""
    slew, load = capacitance_slew(setup.header), setup.header.load_index[0]
    jobs, owners = [], []
    for name, cell in setup.cells.items():
        for pin in cell.inputs:
            state = next(s for s in setup.states[name] if s.pin == pin)
            slews, loads = grids[name]
            nearest = min(slews, key=lambda s: abs(s - slew))
            result = points[(name, state.key, nearest, loads[0])]
            ramp = slew * NS / setup.header.slew_fraction
            settle = 2.0 * settle_time(result, ramp) + 0.05 * NS
            jobs.append((f"capacitance/{name}/{pin}", name, measure_capacitance, CapacitanceJob(
                corner=setup.corner.name, cell=name, deck=setup.decks[name]["capacitance"],
                vdd=setup.corner.vdd, temperature=setup.corner.temperature, pin=pin,
                levels={**state.levels, pin: 0}, slew=slew, load=load,
                slew_fraction=setup.header.slew_fraction, steps=steps[name], settle=settle,
            )))
            owners.append((name, pin, state.key))
    capacitance = {name: {} for name in setup.cells}
    results = runner.map(jobs, f"{setup.corner.name}: pin capacitance")
    for (name, pin, key), result in zip(owners, results):
        result["state"] = key
        result["slew"] = slew
        result["load"] = load
        capacitance[name][pin] = result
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


def capacitance_section(records, shipped, kit_file):
    """Table of each pin's capacitance over its own transition and over the whole swing against the kit's."""
    first = next(iter(next(iter(records.values()))["capacitance"].values()))
    lines = [
        f"Input capacitance is the charge that the input source delivers from the start of its ramp until "
        f"it reaches the rail, over the swing, at {first['slew']:g} ns into {first['load']:g} pF and in the "
        f"pin's first sensitising state. The whole-swing column is the charge until the cell has settled, "
        f"the measure used before. The kit's column is read from {kit_file}. Each ratio is ours over the kit's.",
        "",
        "| cell | pin | rise (fF) | fall (fF) | whole swing, rise and fall (fF) | kit, rise and fall (fF) | "
        "ratio, rise and fall | whole swing over kit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, record in records.items():
        for pin, entry in record["capacitance"].items():
            if (name, pin) not in shipped:
                raise KitError(f"{kit_file}: no capacitance for {name} pin {pin}")
            kit_rise, kit_fall = shipped[(name, pin)]
            rise, fall = entry["rise_capacitance"], entry["fall_capacitance"]
            swing_rise, swing_fall = entry["rise_swing"], entry["fall_swing"]
            lines.append(
                f"| {name} | {pin} | {rise * 1000:.3f} | {fall * 1000:.3f} | "
                f"{swing_rise * 1000:.3f}, {swing_fall * 1000:.3f} | {kit_rise * 1000:.3f}, {kit_fall * 1000:.3f} | "
                f"{rise / kit_rise:.3f}, {fall / kit_fall:.3f} | "
                f"{swing_rise / kit_rise:.3f}, {swing_fall / kit_fall:.3f} |"
            )
    return lines
