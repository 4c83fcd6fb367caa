"""Deck templates filled for one cell and corner"""

from pathlib import Path

from ivshift.files import shipped

DECKS = shipped("templates", checkout="decks")
NS = 1e-9
START = 0.02 * NS
# Every arc run lasts this long from the start of the input ramp. Its step cap is this over the
# cell's step count; the edge itself is resolved by truncation control (the deck's reltol and
# chgtol). The window is long enough for charge that keeps flowing into stack nodes after the
# output has settled, which is part of the edge's internal energy.
SPAN = 60e-9
# ngspice's own truncation tolerance, and the tighter one that the step probes may choose instead
TRTOL_DEFAULT = 7
TRTOL_FINE = 1
TOLERANCES = (TRTOL_DEFAULT, TRTOL_FINE)


def template(name):
    return (DECKS / f"{name}.sp").read_text()


def level_params(cell):
    return "\n".join(f".param gain_{p}=0 level_{p}=0" for p in cell.inputs)


def input_sources(cell, gain=None, level=None):
    """Each input is gain times the switching node plus a fixed level.

    By default the gain and level are the deck's parameters; the arc deck writes placeholder
    values in their place, which every point alters.
    """
    lines = []
    for pin in cell.inputs:
        lines.append(f"EIN_{pin} mid_{pin} 0 sw 0 {gain if gain is not None else f'{{gain_{pin}}}'}")
        lines.append(f"VIN_{pin} {pin} mid_{pin} dc {level if level is not None else f'{{level_{pin}*vdd}}'}")
    return "\n".join(lines)


def ports(cell):
    names = {"VDD": "vdd", "VSS": "vss"}
    return " ".join(names.get(p, p) for p in cell.ports)


def fo4_instances(cell):
    """The FO4 deck's inverters: in drives the shaping stage s0, which drives the stage under test s1 and three
    more inputs; s1 drives y, which drives four inputs."""
    (pin,), (output,) = cell.inputs, cell.outputs

    def instance(name, source, drain):
        nodes = {"VDD": "vdd", "VSS": "vss", pin: source, output: drain}
        return f"X{name} {' '.join(nodes.get(p, p) for p in cell.ports)} {cell.name}"

    lines = [instance("S0", "in", "s"), instance("S1", "s", "y")]
    lines += [instance(f"S{n}", "s", f"o{n}") for n in range(2, 5)]
    lines += [instance(f"L{n}", "y", f"l{n}") for n in range(1, 5)]
    return "\n".join(lines)


def fill_fo4(kit, corner, cell, netlist, header):
    """The FO4 deck of a one-input, one-output cell at a corner; its slew levels are the library's."""
    values = fields(kit, corner, cell, netlist, header)
    values["instances"] = fo4_instances(cell)
    values["slew_low"] = volts(corner.vdd, header.slew_lower["rise"] / 100)
    values["slew_high"] = volts(corner.vdd, header.slew_upper["rise"] / 100)
    return template("fo4").format(**values)


def charge_measures(cell, input_threshold):
    """Charge drawn by each input over its own transition (charge_), up to its threshold crossing (mid_)
    and over the whole swing (swing_).

    The rising pin crosses its threshold a share of the way along its ramp; the falling pin is the supply
    less the ramp, so it crosses where the ramp has covered the rest of the swing.
    """
    rise = input_threshold["rise"] / 100
    fall = 1 - input_threshold["fall"] / 100
    lines = []
    for pin in cell.inputs:
        name = pin.lower()
        lines.append(f".meas tran charge_rise_{name} integ i(VIN_{pin}) from='t1' to='t1+ramp_rise'")
        lines.append(f".meas tran charge_fall_{name} integ i(VIN_{pin}) from='t2' to='t2+ramp_fall'")
        lines.append(f".meas tran mid_rise_{name} integ i(VIN_{pin}) from='t1' to='t1+ramp_rise*{rise:g}'")
        lines.append(f".meas tran mid_fall_{name} integ i(VIN_{pin}) from='t2' to='t2+ramp_fall*{fall:g}'")
        lines.append(f".meas tran swing_rise_{name} integ i(VIN_{pin}) from='t1' to='t2'")
        lines.append(f".meas tran swing_fall_{name} integ i(VIN_{pin}) from='t2' to='tend'")
    return "\n".join(lines)


def trigger_level(input_threshold, start_high):
    """Level of the ramp node sw, as a share of the supply, where the pin crosses its threshold.

    When the pin starts high it is the supply less sw, so its falling threshold is met.
    """
    if start_high:
        return 1 - input_threshold["fall"] / 100
    return input_threshold["rise"] / 100


def volts(vdd, share):
    return f"{vdd * share:.9g}"


def arc_fields(corner, header, span):
    """The arc deck's written values: thresholds and slew levels in volts at the supply, and the window.

    The switching node sw rises on both input edges; a falling pin is the supply less sw, so its
    threshold is met where sw reaches the supply less that threshold (trigger_level).
    """
    return dict(
        t1=f"{START:.9g}",
        t1_ramp=f"{START + 1e-10:.9g}",
        tend=f"{START + span:.9g}",
        in_rise=volts(corner.vdd, trigger_level(header.input_threshold, False)),
        in_fall=volts(corner.vdd, trigger_level(header.input_threshold, True)),
        out_rise=volts(corner.vdd, header.output_threshold["rise"] / 100),
        out_fall=volts(corner.vdd, header.output_threshold["fall"] / 100),
        slew_low=volts(corner.vdd, header.slew_lower["rise"] / 100),
        slew_high=volts(corner.vdd, header.slew_upper["rise"] / 100),
    )


def fields(kit, corner, cell, netlist, header):
    """Values of a deck template's fields for one cell and corner."""
    return dict(
        cell=cell.name,
        corner=corner.name,
        models=kit.models,
        process=corner.model_section,
        netlist=Path(netlist).resolve(),
        vdd=f"{corner.vdd:.6g}",
        slew_low=header.slew_lower["rise"] / 100,
        slew_high=header.slew_upper["rise"] / 100,
        level_params=level_params(cell),
        input_sources=input_sources(cell),
        ports=ports(cell),
        output=cell.outputs[0],
        charge_measures=charge_measures(cell, header.input_threshold),
    )


def fill(name, kit, corner, cell, netlist, header):
    return template(name).format(**fields(kit, corner, cell, netlist, header))


def fill_arc(kit, corner, cell, netlist, header, span=SPAN, trtol=TRTOL_DEFAULT):
    """The arc deck of one cell, process and supply: it names no temperature and no age."""
    values = fields(kit, corner, cell, netlist, header)
    values.update(arc_fields(corner, header, span))
    values["trtol"] = f"{trtol:g}"
    values["input_sources"] = input_sources(cell, gain=0, level=0)
    return template("arc").format(**values)
