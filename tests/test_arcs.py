# Arcs from the cell function against the shipped structure

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from ivshift.char.arcs import cell_arcs, sensitising_states, slowest
from ivshift.kit import CELLS, Kit


def shipped_timing(kit, name):
    """Related pin, when and sense of every timing group of a shipped cell."""
    text = kit.shipped_liberty("tt").read_text()
    block = re.search(rf"\n  cell \({name}\) \{{(.*?)\n  \}}\n", text, re.S).group(0)
    library = parse_liberty("library (shipped) {" + block + "}")
    cell = library.get_groups("cell")[0]
    groups = set()
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            groups.add((
                str(timing["related_pin"]).strip('"'),
                canonical(str(when).strip('"')) if when is not None else None,
                str(timing["timing_sense"]),
            ))
    return groups


def canonical(condition):
    """A product of literals as a sorted tuple, whichever way it is spelt."""
    literals = re.split(r"[&*\s]+", condition.replace("(", "").replace(")", ""))
    return tuple(sorted(l for l in literals if l))


@pytest.mark.parametrize("name", CELLS)
def test_arc_set_equals_shipped(name):
    kit = Kit()
    ours = {(a.pin, canonical(a.when) if a.when else None, a.sense) for a in cell_arcs(kit.cell(name))}
    shipped = shipped_timing(kit, name)
    print(name, len(ours), "timing groups")
    assert ours == shipped


def test_sensitising_pairs():
    kit = Kit()
    counts = {name: sum(len(sensitising_states(c, p, c.outputs[0])) for p in c.inputs)
              for name, c in ((n, kit.cell(n)) for n in CELLS)}
    print(counts)
    assert counts["sg13g2_a221oi_1"] == 21
    assert sum(counts.values()) == 37


def test_nand_side_state():
    cell = Kit().cell("sg13g2_nand2_2")
    states = sensitising_states(cell, "A", "Y")
    assert [(s.levels, s.sense) for s in states] == [({"B": 1}, "negative_unate")]


def test_slowest_both_orders():
    fast = [[1.0, 5.0], [3.0, 2.0]]
    slow = [[2.0, 4.0], [3.5, 1.0]]
    expected = [[2.0, 5.0], [3.5, 2.0]]
    assert np.array_equal(slowest([fast, slow]), expected)
    assert np.array_equal(slowest([slow, fast]), expected)


def test_slowest_rejects_bad_input():
    with pytest.raises(ValueError):
        slowest([])
    with pytest.raises(ValueError):
        slowest([[[1.0, 2.0]], [[1.0], [2.0]]])
