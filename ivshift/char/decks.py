"""Deck templates filled for one cell and corner"""

from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"


def template(name):
    return (DECKS / f"{name}.sp").read_text()


def level_params(cell):
    return "\n".join(f".param gain_{p}=0 level_{p}=0" for p in cell.inputs)


def input_sources(cell):
    """Each input is gain times the switching node plus a fixed level."""
    lines = []
    for pin in cell.inputs:
        lines.append(f"EIN_{pin} mid_{pin} 0 sw 0 {{gain_{pin}}}")
        lines.append(f"VIN_{pin} {pin} mid_{pin} dc {{level_{pin}*vdd}}")
    return "\n".join(lines)


def ports(cell):
    names = {"VDD": "vdd", "VSS": "vss"}
    return " ".join(names.get(p, p) for p in cell.ports)


def charge_measures(cell):
    lines = []
    for pin in cell.inputs:
        lines.append(f".meas tran charge_rise_{pin.lower()} integ i(VIN_{pin}) from='t1' to='t2'")
        lines.append(f".meas tran charge_fall_{pin.lower()} integ i(VIN_{pin}) from='t2' to='tend'")
    return "\n".join(lines)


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
        charge_measures=charge_measures(cell),
    )


def fill(name, kit, corner, cell, netlist, header):
    return template(name).format(**fields(kit, corner, cell, netlist, header))
