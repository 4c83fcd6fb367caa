# Each measured edge starts from a settled state

import pytest

import jobs
from listed import listed_misses
from ivshift.char.arcs import DELAY_TABLES, SLEW_TABLES, sensitising_states
from ivshift.kit import Kit
from ivshift.runs import Pool

# The wait lets floating stack nodes reach their leakage level; 1 us still left mux2_1 near 0.6%.
STEPS = 3000
SETTLED_PCT = 0.5
BETWEEN = 20e-6
POINTS = [(0.0186, 0.001), (0.174, 0.039)]
CELLS = ["sg13g2_mux2_1", "sg13g2_xnor2_1"]


def cases():
    kit = Kit()
    for name in CELLS:
        cell = kit.cell(name)
        for pin in cell.inputs:
            for state in sensitising_states(cell, pin, cell.outputs[0]):
                for slew, load in POINTS:
                    yield name, state.key, slew, load


def differences(product, second):
    """Difference of every delay and slew of the second edge from the product's, in percent."""
    return {
        quantity: 100 * abs(second[quantity] - product[quantity]) / abs(product[quantity])
        for quantity in DELAY_TABLES + SLEW_TABLES
    }


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    root = tmp_path_factory.mktemp("settled")
    found = list(cases())
    print(f"{len(found)} points of {', '.join(CELLS)}: each edge from its operating point, and as the "
          f"second edge {BETWEEN * 1e9:g} ns after the other one")
    with Pool(2, root=root / "run") as pool:
        results = pool.map(jobs.second_edges, [(str(root / "build"), *case, STEPS, BETWEEN) for case in found])
    return list(zip(found, results))


def test_second_edge_equals_the_settled_edge(measured):
    worst, misses = 0.0, {}
    for (name, key, slew, load), (product, second) in measured:
        for quantity, pct in differences(product, second).items():
            print(f"{name} {key} {slew} ns {load} pF {quantity}: {product[quantity]:.6f} ns, second edge "
                  f"{second[quantity]:.6f} ns, {pct:.3f}%")
            worst = max(worst, pct)
            if pct > SETTLED_PCT:
                misses[f"test:settled:{name}/{key}/{quantity}/{slew}/{load}"] = pct
    print(f"largest difference {worst:.3f}% (bound {SETTLED_PCT}%)")
    listed = listed_misses("test:settled:")
    for key, pct in misses.items():
        print(f"miss {key}: {pct:.3f}%{' (listed in signoff/pending)' if key in listed else ''}")
    assert not set(misses) - set(listed), "misses not listed in signoff/pending"
    assert not set(listed) - set(misses), "rows in signoff/pending that no longer miss"


def test_differences_just_past_the_bound():
    base = {"cell_rise": 0.1, "cell_fall": 0.1, "rise_transition": 0.1, "fall_transition": 0.1}
    assert max(differences(base, dict(base, cell_rise=0.100499)).values()) <= SETTLED_PCT
    assert max(differences(base, dict(base, cell_fall=0.100501)).values()) > SETTLED_PCT
    assert max(differences(base, dict(base, fall_transition=0.099499)).values()) > SETTLED_PCT
    with pytest.raises(KeyError):
        differences(base, {"cell_rise": 0.1})
