# Bilinear interpolation and the refinement rule

import bisect
from types import SimpleNamespace

import numpy as np
import pytest

from ivshift.char import grid
from ivshift.char.corner import TIMING, checks_centres, midpoint_checks
from ivshift.corners import Corner

SLEWS = [0.1, 0.3, 0.7]
LOADS = [0.01, 0.05, 0.2]
# corners all differ, and the table is not a plane
TABLE = [[1.0, 2.0, 4.0], [1.5, 3.5, 6.0], [2.5, 4.0, 9.0]]


def by_hand(x0, x1, y0, y1, q00, q01, q10, q11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return q00 * (1 - u) * (1 - v) + q10 * u * (1 - v) + q01 * (1 - u) * v + q11 * u * v


def test_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j])


def test_off_grid_both_axes_first_interval():
    expected = by_hand(0.1, 0.3, 0.01, 0.05, 1.0, 2.0, 1.5, 3.5, 0.15, 0.02)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.15, 0.02) == pytest.approx(expected)


def test_off_grid_both_axes_last_interval():
    expected = by_hand(0.3, 0.7, 0.05, 0.2, 3.5, 6.0, 4.0, 9.0, 0.6, 0.12)
    print("last interval", expected)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.6, 0.12) == pytest.approx(expected)


def test_off_grid_mixed_intervals():
    expected = by_hand(0.1, 0.3, 0.05, 0.2, 2.0, 4.0, 3.5, 6.0, 0.25, 0.1)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.25, 0.1) == pytest.approx(expected)


def test_one_axis_off_grid():
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.5, 0.2) == pytest.approx(0.5 * (6.0 + 9.0))
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.7, 0.125) == pytest.approx(0.5 * (4.0 + 9.0))


def test_bad_table_fails():
    with pytest.raises(ValueError):
        grid.bilinear(SLEWS, LOADS, [[1.0, 2.0]], 0.2, 0.02)


def test_miss_just_past_the_percentage():
    print("at 100 ps the bound is 3% = 3 ps")
    assert not grid.miss(0.100, 0.10299)[1]
    assert grid.miss(0.100, 0.10301)[1]
    assert grid.miss(0.100, 0.09699)[1]


def test_miss_just_past_the_floor():
    print("at 20 ps, 3% is 0.6 ps, so the 1.2 ps floor holds")
    assert not grid.miss(0.020, 0.02119)[1]
    assert grid.miss(0.020, 0.02121)[1]
    assert grid.miss(0.020, 0.01879)[1]


def test_refine_adds_only_missed_intervals():
    index = [0.0186, 0.0966, 0.174]
    checks = [(0, 0.100, 0.10299), (1, 0.100, 0.10301)]
    assert grid.refine_axis(index, checks) == [0.1353]
    assert grid.refine_axis(index, [(0, 0.100, 0.10299)]) == []
    assert grid.merge(index, [0.1353]) == [0.0186, 0.0966, 0.1353, 0.174]


# cell centres

def bump_points(slews, loads, height, slew_bow=0.0, load_bow=0.0):
    """Points of a table that is bilinear on every grid line but rises by height at each cell centre.

    slew_bow and load_bow add a bow of that height along one axis, the same on every line of the other.
    """
    cell = SimpleNamespace(key="A_none")
    setup = SimpleNamespace(cells=["inv"], states={"inv": [cell]})
    every_slew = sorted(set(slews) | {grid.round_index(m) for m in grid.midpoints(slews)})
    every_load = sorted(set(loads) | {grid.round_index(m) for m in grid.midpoints(loads)})
    points = {}
    for slew in every_slew:
        i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
        u = (slew - slews[i]) / (slews[i + 1] - slews[i])
        for load in every_load:
            j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
            v = (load - loads[j]) / (loads[j + 1] - loads[j])
            value = grid.bilinear(SLEWS, LOADS, TABLE, slew, load) + 16 * height * u * (1 - u) * v * (1 - v)
            value += 4 * slew_bow * u * (1 - u) + 4 * load_bow * v * (1 - v)
            points[("inv", "A_none", slew, load)] = {q: value for q in TIMING}
    return setup, points


@pytest.mark.parametrize("centres", [False, True])
def test_centre_miss_adds_both_midpoints(centres):
    setup, points = bump_points(SLEWS, LOADS, 0.2)
    checks, rows = midpoint_checks(setup, points, {"inv": (SLEWS, LOADS)}, centres)
    slew_checks, load_checks = checks["inv"]
    added = grid.refine_axis(SLEWS, slew_checks), grid.refine_axis(LOADS, load_checks)
    print(f"centres checked: {centres}, {len(rows)} checks, adds {added}")
    if centres:
        assert added == ([0.2, 0.5], [0.03, 0.125])
    else:
        assert added == ([], [])


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_centre_miss_goes_to_the_axis_that_bows_more(axis):
    # a bow of 0.02 keeps every edge midpoint inside the bound, and the centre misses by far
    bows = {"slew_bow": 0.02} if axis == "slew" else {"load_bow": 0.02}
    setup, points = bump_points(SLEWS, LOADS, 0.2, **bows)
    slew_checks, load_checks = midpoint_checks(setup, points, {"inv": (SLEWS, LOADS)}, centres=True)[0]["inv"]
    edges_only = midpoint_checks(setup, points, {"inv": (SLEWS, LOADS)}, centres=False)[0]["inv"]
    added = grid.refine_axis(SLEWS, slew_checks), grid.refine_axis(LOADS, load_checks)
    print(f"{axis} bows: adds {added}")
    assert grid.refine_axis(SLEWS, edges_only[0]) == [] and grid.refine_axis(LOADS, edges_only[1]) == []
    assert added == (([0.2, 0.5], []) if axis == "slew" else ([], [0.03, 0.125]))


def test_centre_of_an_axis_that_already_misses_adds_nothing_more():
    # the loads bow past the bound on every edge, so the centres add no slew
    setup, points = bump_points(SLEWS, LOADS, 0.0, load_bow=0.5)
    slew_checks, load_checks = midpoint_checks(setup, points, {"inv": (SLEWS, LOADS)}, centres=True)[0]["inv"]
    added = grid.refine_axis(SLEWS, slew_checks), grid.refine_axis(LOADS, load_checks)
    print(f"loads bow past the bound: adds {added}")
    assert added == ([], [0.03, 0.125])


def test_bound_share():
    assert grid.bound_share(0.100, 0.103) == pytest.approx(1.0)
    assert grid.bound_share(0.020, 0.0212) == pytest.approx(1.0)
    assert grid.bound_share(0.020, 0.0206) == pytest.approx(0.5)


@pytest.mark.parametrize("height, added", [(0.0618, False), (0.0619, True)])
def test_centre_just_past_the_bound(height, added):
    # The first cell's centre interpolates to 2.0, so the bound of 3% of the simulated value is
    # met at a rise of 0.06 / 0.97 = 0.06186; every other centre lies higher and stays inside.
    setup, points = bump_points(SLEWS, LOADS, height)
    slew_checks, load_checks = midpoint_checks(setup, points, {"inv": (SLEWS, LOADS)}, centres=True)[0]["inv"]
    found = grid.refine_axis(SLEWS, slew_checks), grid.refine_axis(LOADS, load_checks)
    print(f"centre {height} above the plane: adds {found}")
    assert found == (([0.2], [0.03]) if added else ([], []))


def test_centres_at_the_extreme_temperatures_only():
    for name, expected in (("ss_1p08V_125C_fresh", True), ("ff_1p32V_m40C_fresh", True),
                           ("tt_1p20V_25C_fresh", False), ("tt_1p20V_85C_10y", False)):
        print(f"{name}: centres {checks_centres(Corner.parse(name))}")
        assert checks_centres(Corner.parse(name)) == expected, f"test:grid:centres:{name}"


# the reach of a corner's own cells

class Reaching:
    """One cell and state whose output transition at each slew is given, equal at every load."""

    cells = {"sg13g2_inv_1": None}

    class state:
        key = "A_none"

    states = {"sg13g2_inv_1": [state]}


def reach_points(transitions, loads=(0.001, 0.3)):
    return {("sg13g2_inv_1", "A_none", slew, load): {"rise_transition": value, "fall_transition": value / 2}
            for slew, value in transitions.items() for load in loads}


def test_reach_is_the_slew_a_chain_of_cells_sustains():
    from ivshift.char.corner import corner_reach
    slews = [0.02, 1.0, 5.0, 50.0, 220.0]
    # 1.2 x 2 = 2.4 ns takes in the 1 ns slew, whose 3 ns gives 3.6 ns; the 5 ns slew stays outside
    transitions = {0.02: 2.0, 1.0: 3.0, 5.0: 6.0, 50.0: 40.0, 220.0: 56.0}
    reach = corner_reach(Reaching(), reach_points(transitions), {"sg13g2_inv_1": (slews, [0.001, 0.3])})
    print("reach", reach)
    assert reach == pytest.approx(3.6)
    # just past 5 ns the chain takes in the 5 ns slew, and then 1.2 x 6 = 7.2 ns
    transitions[1.0] = 4.17
    assert corner_reach(Reaching(), reach_points(transitions), {"sg13g2_inv_1": (slews, [0.001, 0.3])}) == pytest.approx(7.2)
    transitions[1.0] = 4.16
    assert corner_reach(Reaching(), reach_points(transitions), {"sg13g2_inv_1": (slews, [0.001, 0.3])}) == pytest.approx(4.992)


def test_checks_stop_at_the_reach():
    from ivshift.char.corner import reached
    slews = [0.02, 1.0, 5.0, 50.0, 220.0]
    assert reached(slews) == 4
    assert reached(slews, 4.99) == 2
    assert reached(slews, 5.01) == 3
    assert reached(slews, 500.0) == 4


class EndPool:
    """Answers every row at once. Delays and transitions are planes, so no midpoint misses, and the output
    transition at the index's last slew into the largest load is the given value."""

    jobs = 1

    def __init__(self, last_transition, end=2.5074, load=0.3):
        self.gain = (last_transition - load) / end

    def map(self, function, argument_lists, label=None, each=None):
        results = []
        for index, (measure, job) in enumerate(argument_lists):
            rows = []
            for load in job.loads:
                rows.append({"cell_rise": 0.1 + job.slew + load, "cell_fall": 0.1 + job.slew + 2 * load,
                             "rise_transition": self.gain * job.slew + load, "fall_transition": 0.05 + load,
                             "rise_power": 1e-3, "fall_power": 1e-3})
            outcome = (rows, 1, 0.01, {})
            results.append(outcome)
            each(index, outcome)
        return results


@pytest.mark.parametrize("transition, extend, slews", [
    (2.5074, True, [0.0186, 0.174, 2.5074]),
    (2.508, True, [0.0186, 0.174, 2.5074, 3.1]),
])
def test_transition_at_the_index_end_extends_it(tmp_path, transition, extend, slews):
    """A transition equal to the last slew lies inside; one 0.02% past it (sg13g2_xnor2_1 alone at tt, 2.508
    against 2.5074 ns) adds 1.2 times it, rounded up, as the extension does."""
    from ivshift.char.corner import Setup, refine
    from ivshift.runs import Journal, Runner
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=tmp_path)
    pool = EndPool(transition)
    found = refine(setup, Runner(pool, Journal(tmp_path, "e" * 64)), {"sg13g2_inv_1": 25},
                   {"sg13g2_inv_1": ([0.0186, 0.174, 2.5074], [0.001, 0.039, 0.3])}, extend=extend)
    print(f"transition {transition} ns at 2.5074 ns: slews {found[0]['sg13g2_inv_1'][0]}")
    assert found[0]["sg13g2_inv_1"][0] == slews


def test_transition_past_a_sized_index_fails(tmp_path):
    from ivshift.char.corner import Setup, refine
    from ivshift.runs import Journal, Runner
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=tmp_path)
    with pytest.raises(RuntimeError, match="output transition 2.508 ns lies past the slew index end 2.5074 ns of "
                                           "its supply's sizing"):
        refine(setup, Runner(EndPool(2.508), Journal(tmp_path, "e" * 64)), {"sg13g2_inv_1": 25},
               {"sg13g2_inv_1": ([0.0186, 0.174, 2.5074], [0.001, 0.039, 0.3])}, extend=False)


# each corner's slew index to its reach, on each cell's own grid

class Rows:
    """Answers every row at once and records the points asked. Delays are planes in slew and load, so no
    midpoint misses unless bump names a (cell, slew) whose delays rise by it; each cell's output transition
    at a slew is given by transition(cell, slew)."""

    jobs = 1

    def __init__(self, transition, bump=None):
        self.transition = transition
        self.bump = bump or {}
        self.asked = []

    def map(self, function, argument_lists, label=None, each=None):
        results = []
        for index, (measure, job) in enumerate(argument_lists):
            rows = []
            for load in job.loads:
                self.asked.append((job.cell, job.slew, load))
                rise = 0.1 + job.slew + load + self.bump.get((job.cell, job.slew), 0.0)
                value = self.transition(job.cell, job.slew)
                rows.append({"cell_rise": rise, "cell_fall": 0.1 + job.slew + 2 * load,
                             "rise_transition": value, "fall_transition": value / 2,
                             "rise_power": 1e-3, "fall_power": 1e-3})
            outcome = (rows, 1, 0.01, {})
            results.append(outcome)
            each(index, outcome)
        return results


def covered(tmp_path, cells, pool, grids, extend=False, corner="tt_0p55V_25C_fresh"):
    from ivshift.char.corner import Setup, cover
    from ivshift.runs import Journal, Runner
    setup = Setup(corner, cells, root=tmp_path)
    points = {}
    result = cover(setup, Runner(pool, Journal(tmp_path, "c" * 64)), {name: 25 for name in cells}, grids, points,
                   "test", extend)
    return setup, points, result


@pytest.mark.parametrize("reach, end", [(2.0, 2.0), (2.0001, 4.0), (1.9999, 2.0)])
def test_reach_just_past_a_grid_value_keeps_the_next(reach, end):
    from ivshift.char.corner import index_end
    slews = [0.02, 0.5, 2.0, 4.0, 8.0]
    kept = slews[:index_end(slews, reach)]
    print(f"reach {reach} ns keeps {kept}")
    assert kept[-1] == end


def test_a_warm_corner_runs_no_slew_past_its_reach(tmp_path):
    slews, loads = [0.02, 0.1, 0.5, 2.0, 10.0, 50.0, 250.0], [0.001, 0.3]
    pool = Rows(lambda cell, slew: 0.3)
    _, _, (kept, reach, largest, _) = covered(tmp_path, ["sg13g2_inv_1"], pool,
                                              {"sg13g2_inv_1": (slews, loads)})
    asked = sorted({slew for _, slew, _ in pool.asked})
    print(f"reach {reach:.4g} ns: kept {kept['sg13g2_inv_1'][0]}, ran slews {asked}")
    assert reach == pytest.approx(0.36)
    assert kept["sg13g2_inv_1"][0] == [0.02, 0.1, 0.5]
    assert asked == [0.02, 0.1, 0.5]


def test_a_reach_past_the_sized_index_fails_naming_the_corner(tmp_path):
    slews, loads = [0.02, 0.5, 2.0], [0.001, 0.3]
    with pytest.raises(RuntimeError, match=r"corner tt_0p55V_25C_fresh: reach 2\.04 ns lies past the slew index end "
                                           r"2\.0 ns of its supply's sizing \(sg13g2_inv_1\); size the supply again"):
        covered(tmp_path, ["sg13g2_inv_1"], Rows(lambda cell, slew: 1.7),
                {"sg13g2_inv_1": (slews, loads)})


def test_every_cell_holds_the_largest_transition_of_any(tmp_path):
    """sg13g2_nand2_2 drives 2.508 ns at every slew, 0.02% past sg13g2_inv_1's index end of 2.5074 ns: the
    inverter's index is extended to 1.2 times it, rounded up, and the nand's own index already holds it."""
    loads = [0.001, 0.3]
    grids = {"sg13g2_inv_1": ([0.0186, 0.174, 2.5074], loads), "sg13g2_nand2_2": ([0.0186, 0.174, 4.5], loads)}
    pool = Rows(lambda cell, slew: 2.508 if cell == "sg13g2_nand2_2" else 0.1)
    _, _, (kept, reach, largest, extended) = covered(tmp_path, list(grids), pool, grids, extend=True)
    print(f"largest {largest}, reach {reach:.4g}: {kept}")
    assert kept["sg13g2_inv_1"][0] == [0.0186, 0.174, 2.5074, 3.1]
    assert kept["sg13g2_nand2_2"][0] == [0.0186, 0.174, 4.5]
    with pytest.raises(RuntimeError, match=r"reach 3\.01 ns lies past the slew index end 2\.5074 ns of its supply's "
                                           r"sizing \(sg13g2_inv_1\)"):
        covered(tmp_path, list(grids), Rows(pool.transition), grids, extend=False)


def test_each_cell_runs_its_own_grid_only(tmp_path):
    grids = {"sg13g2_inv_1": ([0.02, 0.5, 2.0], [0.001, 0.3]),
             "sg13g2_nand2_2": ([0.02, 0.1, 0.5, 2.0], [0.001, 0.039, 0.3])}
    pool = Rows(lambda cell, slew: 1.0)
    covered(tmp_path, list(grids), pool, grids)
    for name, (slews, loads) in grids.items():
        asked = {(slew, load) for cell, slew, load in pool.asked if cell == name}
        print(name, sorted(asked))
        assert asked == {(slew, load) for slew in slews for load in loads}


def past_reach_checks(tmp_path, bump=None):
    from ivshift.char.corner import past_reach
    from ivshift.runs import Journal, Runner
    slews, loads = [0.02, 0.1, 0.5, 2.0, 10.0, 50.0], [0.001, 0.3]
    # 1.2 ns of reach from the smallest slews takes in 0.5 ns, whose 2 ns takes in 2 ns, whose 6 ns gives 7.2
    # (straight between grid slews, so that no midpoint misses)
    pool = Rows(lambda cell, slew: float(np.interp(slew, [0.1, 0.5, 2.0], [1.0, 2.0, 6.0])), bump)
    setup, points, (kept, reach, _, _) = covered(tmp_path, ["sg13g2_inv_1"], pool, {"sg13g2_inv_1": (slews, loads)})
    table = set(pool.asked)
    runner = Runner(pool, Journal(tmp_path, "d" * 64))
    misses, rows = past_reach(setup, runner, {"sg13g2_inv_1": 25}, kept, points, reach, 0.5)
    return kept, reach, set(pool.asked) - table, misses


def test_a_reused_corner_checks_the_intervals_past_the_reach_refined_on_its_side(tmp_path):
    """Refined on its side up to 0.5 ns, a corner that reaches 7.2 ns keeps the index to 10 ns and checks the
    intervals from 0.5 to 2 and from 2 to 10 ns, and no other."""
    kept, reach, asked, misses = past_reach_checks(tmp_path)
    slews = sorted({slew for _, slew, _ in asked})
    print(f"reach {reach:.4g} ns, kept {kept['sg13g2_inv_1'][0]}, checks at slews {slews}")
    assert reach == pytest.approx(7.2)
    assert kept["sg13g2_inv_1"][0] == [0.02, 0.1, 0.5, 2.0, 10.0]
    assert {slew for _, slew, load in asked if load in (0.001, 0.3)} == {1.25, 6.0}
    assert {slew for _, slew, load in asked if load == 0.1505} == {0.5, 2.0, 10.0}
    assert misses == {}


def test_a_past_reach_miss_names_its_cell_and_interval(tmp_path):
    kept, reach, asked, misses = past_reach_checks(tmp_path, bump={("sg13g2_inv_1", 6.0): 1.0})
    print("misses", misses)
    assert misses == {"sg13g2_inv_1": ([6.0], [])}


def test_index_holds_what_the_librarys_other_cells_drive(tmp_path):
    """A run of one cell ends its index at the first slew at or past what the library's other cells drive and
    reach, from their records, though its own reach is far shorter."""
    from ivshift.char.corner import Setup, cover
    from ivshift.runs import Journal, Runner
    grids = {"sg13g2_inv_1": ([0.0186, 0.174, 2.5074, 3.1, 5.0], [0.001, 0.3])}
    for others, end in ((2.6, 3.1), (3.1, 3.1), (3.1001, 5.0), (0.0, 0.174)):
        setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=tmp_path)
        setup.others = others
        kept, reach, largest, _ = cover(setup, Runner(Rows(lambda cell, slew: 0.1), Journal(tmp_path, "o" * 64)),
                                        {"sg13g2_inv_1": 25}, grids, {}, "others")
        print(f"others {others} ns: kept {kept['sg13g2_inv_1'][0]}, largest {largest}")
        assert kept["sg13g2_inv_1"][0][-1] == end
