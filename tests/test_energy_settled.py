# Internal energy of the planned tt grid against settled batch runs

import runpy
from pathlib import Path

import pytest

import jobs
from ivshift.char.plan import read_plan
from ivshift.runs import Pool
from listed import listed_misses
from test_measure import CASES, side_by_side

# the project's bound for internal energy against a settled run, set once in the internal energy issue
ENERGY_PCT = 5.0
VDD = 1.2
# the decks' points, in their order, and their span, from the script that writes them
WRITER = runpy.run_path(str(Path(__file__).parent / "cases" / "write_energy_settled.py"))
POINTS = WRITER["POINTS"]
SPAN = WRITER["SPAN_NS"] * 1e-9
ARCS = [("sg13g2_inv_1", "A_none", "energy_settled_inv_1.sp"), ("sg13g2_nand2_2", "B_A1", "energy_settled_nand2_2.sp")]


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    root = tmp_path_factory.mktemp("product")
    plan = read_plan("lib", "tt_1p20V_25C_fresh")
    slews = sorted({slew for slew, _ in POINTS})
    grids = plan["grids"]
    assert all(slew in grids[cell]["slews"] and load in grids[cell]["loads"] for cell, _, _ in ARCS for slew, load in POINTS)
    work = [(str(root / "build"), cell, key, slews, grids[cell]["loads"], plan["steps"][cell]) for cell, key, _ in ARCS]
    with Pool(len(work), root=root / "run") as pool:
        return dict(zip([cell for cell, _, _ in ARCS], pool.map(jobs.planned_rows, work)))


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    runs = [(CASES / deck, tmp_path_factory.mktemp(cell)) for cell, _, deck in ARCS]
    return dict(zip([cell for cell, _, _ in ARCS], side_by_side(runs)))


def settled_energy(figures, edge, index, load):
    """Internal energy in pJ of one copy in a settled deck: supply energy less leakage, and on a
    rising output the load's capacitance times the supply squared."""
    tag = f"{edge[0]}{index}"
    energy = -VDD * figures[f"q_{tag}"] + VDD * figures[f"idle_{tag}"] * SPAN
    if edge == "rise":
        energy -= load * 1e-12 * VDD ** 2
    return energy / 1e-12


def test_decks_are_as_written():
    """The committed decks are what their script writes now."""
    for name, (title, instance, held) in WRITER["CELLS"].items():
        assert (Path(__file__).parent / "cases" / name).read_text() == WRITER["deck"](title, instance, held), name


def test_settled_decks_settle(second):
    """Every output of the decks ends within 0.1 mV of its rail, so the load took its whole charge."""
    for cell, figures in second.items():
        for index in range(1, len(POINTS) + 1):
            assert figures[f"start_r{index}"] < 1e-4 and figures[f"end_r{index}"] > VDD - 1e-4, (cell, index)
            assert figures[f"start_f{index}"] > VDD - 1e-4 and figures[f"end_f{index}"] < 1e-4, (cell, index)


def test_settled_energy_by_hand():
    """One copy worked out by hand: 1.2 V times 364.032 fC, less 1.2 V times 33.88 pA over 60 ns and 300 fF times 1.44 V^2."""
    figures = {"q_r2": -364.032e-15, "idle_r2": -33.88e-12}
    expected = 1.2 * 364.032e-15 - 1.2 * 33.88e-12 * 60e-9 - 300e-15 * 1.44
    assert settled_energy(figures, "rise", 2, 0.3) == pytest.approx(expected / 1e-12)
    assert settled_energy({"q_f2": 0.5e-15, "idle_f2": 0.0}, "fall", 2, 0.3) == pytest.approx(-0.0006)


@pytest.mark.parametrize("cell,key,deck", ARCS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_against_settled_run(product, second, cell, key, deck, edge):
    misses = listed_misses("test:energy:")
    failures = []
    for index, (slew, load) in enumerate(POINTS, 1):
        table = product[cell][(slew, load)][f"{edge}_power"]
        settled = settled_energy(second[cell], edge, index, load)
        error = 100 * (table / settled - 1)
        name = f"test:energy:{cell}/{key}/{edge}_power/{slew}/{load}"
        listed = name in misses
        print(f"{cell} {key} {edge}_power at {slew} ns, {load} pF: {table:.6g} pJ, settled {settled:.6g} pJ, "
              f"{error:+.2f}%{' (listed miss)' if listed else ''}")
        if (abs(error) > ENERGY_PCT) != listed:
            failures.append(f"{name}: {error:+.2f}%, {'listed' if listed else 'not listed'}")
    assert not failures, failures
