"""Aged cell netlists"""

import re
from pathlib import Path

PMOS_MODEL = "sg13_lv_pmos"


def pmos_devices(kit, cell):
    """Instance names of the PMOS devices of a kit cell, in netlist order."""
    _, body = kit.subckt(cell)
    return [line.split()[0] for line in body if PMOS_MODEL in line.split()]


def offset_source(device):
    return f"VSHIFT_{device}"


def offset_path(device, instance="x1"):
    """ngspice path of a device's gate-offset source inside instance."""
    return f"v.{instance}.{offset_source(device).lower()}"


def aged_subckt(kit, cell, shifts):
    """The kit subcircuit with a source in series with every PMOS gate.

    The gate a PMOS sees is its input plus its shift, so a positive shift is a weaker PMOS.
    """
    ports, body = kit.subckt(cell)
    devices = pmos_devices(kit, cell)
    unknown = set(shifts) - set(devices)
    if unknown:
        raise KeyError(f"{cell} has no PMOS {sorted(unknown)}")
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for line in body:
        fields = line.split()
        if fields and fields[0] in devices:
            device = fields[0]
            gate = f"shift_{device}"
            lines.append(f"{offset_source(device)} {gate} {fields[2]} dc {shifts.get(device, 0.0):.6g}")
            fields[2] = gate
            line = " ".join(fields)
        lines.append(line)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_netlist(kit, corner, cell, shifts, root="build"):
    path = Path(root) / corner.name / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    title = f"* {cell} at {corner.name}: kit netlist with PMOS gate shifts in volts\n"
    path.write_text(title + aged_subckt(kit, cell, shifts))
    return path


def write_base_netlist(kit, cell, root="build"):
    """The netlist that the arc deck of every corner includes: all offsets 0 V, altered per run.

    It is written only when its text changes, so that corners run one after another in one
    process leave it alone.
    """
    path = Path(root) / "netlist" / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = (f"* {cell}: kit netlist with a gate-offset source on every PMOS, 0 V here; "
            f"the engine alters each to the corner's shift\n") + aged_subckt(kit, cell, {})
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def read_shifts(path):
    """Gate shifts written in a netlist, by PMOS instance."""
    shifts = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^VSHIFT_(\S+)\s+\S+\s+\S+\s+dc\s+(\S+)", line)
        if match:
            shifts[match.group(1)] = float(match.group(2))
    return shifts
