"""Timing arcs from a cell's function"""

from dataclasses import dataclass

import numpy as np

DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass(frozen=True)
class SideState:
    """One sensitising state of the other inputs for a related pin."""

    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def levels(self):
        return dict(self.side)

    def input_edge(self, output_edge):
        """Input edge that gives this output edge."""
        if self.sense == "positive_unate":
            return output_edge
        return "fall" if output_edge == "rise" else "rise"

    @property
    def key(self):
        side = "_".join(f"{p}{v}" for p, v in self.side) or "none"
        return f"{self.pin}_{side}"


@dataclass
class Arc:
    """A Liberty timing group: one related pin, with or without a when condition."""

    pin: str
    output: str
    sense: str
    states: list
    when: str = None
    sdf_cond: str = None


def sensitising_states(cell, pin, output):
    """Side states of the other inputs where a change on pin changes output."""
    others = [p for p in cell.inputs if p != pin]
    states = []
    for state in cell.states():
        if state[pin] != 0:
            continue
        low = cell.evaluate(state)[output]
        high = cell.evaluate({**state, pin: 1})[output]
        if low == high:
            continue
        sense = "positive_unate" if high > low else "negative_unate"
        side = tuple((p, state[p]) for p in others)
        states.append(SideState(pin, output, side, sense))
    return states


def when_text(side):
    return "&".join(p if v else f"!{p}" for p, v in side)


def sdf_text(side):
    return " && ".join(f"{p} == 1'b{v}" for p, v in side)


def cell_arcs(cell):
    """Timing groups of a cell.

    A pin whose kit Verilog lists conditional paths gets a when arc for each of them, and every
    pin gets a default arc that holds the slowest of all its sensitising states.
    """
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = sensitising_states(cell, pin, output)
            if not states:
                continue
            by_side = {s.side: s for s in states}
            for condition in cell.conditions.get(pin, []):
                side = tuple((p, condition[p]) for p in cell.inputs if p != pin)
                if side not in by_side:
                    raise ValueError(f"{cell.name}: condition {condition} does not sensitise {pin}")
                state = by_side[side]
                arcs.append(Arc(pin, output, state.sense, [state], when_text(side), sdf_text(side)))
            senses = {s.sense for s in states}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(Arc(pin, output, sense, states))
    return arcs


def slowest(tables):
    """Entry by entry, the largest of several equal-shaped tables."""
    if not tables:
        raise ValueError("no tables to merge")
    shapes = {np.shape(t) for t in tables}
    if len(shapes) != 1:
        raise ValueError(f"tables differ in shape: {sorted(shapes)}")
    return np.max(np.array(tables, dtype=float), axis=0)
