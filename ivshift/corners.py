"""Corner names"""

import re
from dataclasses import dataclass

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
AGES = {"fresh": 0.0, "1y": 3.156e7, "10y": 3.156e8}
GRID_SUPPLIES = (1.20, 1.15, 1.10, 1.05, 1.00, 0.90, 0.75, 0.65, 0.55)
GRID_TEMPERATURES = (-40, 0, 25, 55, 85, 125)
NAME = re.compile(r"^(tt|ss|ff)_(\d)p(\d{2})V_(m?)(\d+)C_(fresh|1y|10y)$")
FORM = "PROCESS_VpVVV_TC_AGE, such as tt_1p20V_25C_fresh or tt_0p55V_m40C_10y (tt, ss or ff; fresh, 1y or 10y)"
# The supported range runs from the grid's lowest supply to the highest supply of the kit's own
# standard-cell libraries (its fast 1.65 V, -40 C library), over the temperatures they span.
SUPPLY_RANGE = (0.55, 1.65)
TEMPERATURE_RANGE = (-40.0, 125.0)


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temperature: float
    age: str = "fresh"

    @property
    def name(self):
        whole, fraction = f"{self.vdd:.2f}".split(".")
        sign = "m" if self.temperature < 0 else ""
        return f"{self.process}_{whole}p{fraction}V_{sign}{abs(int(round(self.temperature)))}C_{self.age}"

    @property
    def model_section(self):
        return PROCESSES[self.process]

    @property
    def library(self):
        return f"ivshift_{self.name}"

    @property
    def seconds(self):
        return AGES[self.age]

    @classmethod
    def parse(cls, name):
        match = NAME.match(name)
        if not match:
            raise CornerError(f"not a corner name: {name!r} (the form is {FORM})")
        process, whole, fraction, sign, degrees, age = match.groups()
        vdd = float(f"{whole}.{fraction}")
        temperature = -float(degrees) if sign else float(degrees)
        low, high = SUPPLY_RANGE
        if not low <= vdd <= high:
            raise CornerError(f"{name}: supply {vdd:.2f} V lies outside {low:.2f} to {high:.2f} V, the range "
                              f"ivshift supports; the form is {FORM}")
        low, high = TEMPERATURE_RANGE
        if not low <= temperature <= high:
            raise CornerError(f"{name}: temperature {temperature:g} C lies outside {low:g} to {high:g} C, the range "
                              f"ivshift supports; the form is {FORM}")
        return cls(process, vdd, temperature, age)

    def __str__(self):
        return self.name


# every section of the results page ends with the corners its runs simulated
SIMULATED = "Corners simulated for this section: "


def simulated_line(names=(), reason=None):
    """The closing line of a results section: its corners, or none with the reason."""
    names = list(dict.fromkeys(str(name) for name in names))
    for name in names:
        Corner.parse(name)
    if names:
        return SIMULATED + ", ".join(names) + "."
    if not reason:
        raise CornerError("a section that simulated no corner must say why")
    return SIMULATED + f"none ({reason})."


def simulated_corners(line):
    """The corners of a section's closing line, none where it gives a reason instead."""
    if not line.startswith(SIMULATED) or not line.endswith("."):
        raise CornerError(f"not a line of simulated corners: {line[:80]}")
    text = line[len(SIMULATED):-1]
    if text.startswith("none (") and text.endswith(")"):
        return []
    names = [name.strip() for name in text.split(",")]
    for name in names:
        Corner.parse(name)
    return names
