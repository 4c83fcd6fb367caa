"""Corner names"""

import re
from dataclasses import dataclass

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
AGES = {"fresh": 0.0, "1y": 3.156e7, "10y": 3.156e8}
GRID_SUPPLIES = (1.20, 1.15, 1.10, 1.05, 1.00, 0.90, 0.75, 0.65, 0.55)
GRID_TEMPERATURES = (-40, 0, 25, 55, 85, 125)
NAME = re.compile(r"^(tt|ss|ff)_(\d)p(\d{2})V_(m?)(\d+)C_(fresh|1y|10y)$")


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
            raise CornerError(f"not a corner name: {name}")
        process, whole, fraction, sign, degrees, age = match.groups()
        temperature = -float(degrees) if sign else float(degrees)
        return cls(process, float(f"{whole}.{fraction}"), temperature, age)

    def __str__(self):
        return self.name
