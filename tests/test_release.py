# The release: supply sizing, grid reuse, its configurations and its progress line

import json
from pathlib import Path

import pytest

from ivshift import release
from ivshift.char.corner import characterise, reference_step
from ivshift.char.plan import PlanError, read_plan, write_plan
from ivshift.corners import Corner, CornerError

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


# grid reuse

def refined(corner, slews, loads, reach=1.0, other=None):
    """Records of a refined corner: sg13g2_inv_1 on the grid given, and sg13g2_nand2_2 on other when given."""
    records = {"sg13g2_inv_1": {"corner": corner, "slews": slews, "loads": loads, "steps": 35, "reach_ns": reach}}
    if other:
        records["sg13g2_nand2_2"] = {"corner": corner, "slews": other[0], "loads": other[1], "steps": 50,
                                     "reach_ns": reach}
    return records


# the sized index ends at 12 ns, one step past the sizing corner's reach
SIZING = {"supply": "tt_0p90V", "process": "tt", "vdd": 0.90, "span_ns": 120.0, "slews": [0.0186, 2.5074, 6.1, 12.0],
          "steps": {"sg13g2_inv_1": 35, "sg13g2_nand2_2": 50},
          "index_corner": "tt_0p90V_m40C_10y", "window_corner": "tt_0p90V_m40C_10y"}


def test_union_of_each_cells_refined_grids():
    cold = refined("tt_0p90V_m40C_fresh", [0.0186, 0.174, 2.5074, 6.1], [0.001, 0.039, 0.3], 2.0,
                   ([0.0186, 6.1], [0.001, 0.3]))
    hot = refined("tt_0p90V_125C_fresh", [0.0186, 0.0966, 0.174, 6.1], [0.001, 0.0066, 0.3], 1.5,
                  ([0.0186, 0.5, 6.1], [0.001, 0.3]))
    aged = refined("tt_0p90V_m40C_10y", [0.0186, 6.1], [0.001, 0.3], 4.0, ([0.0186, 3.0, 6.1], [0.001, 0.3]))
    plan = release.union_plan(SIZING, {"tt_0p90V_m40C_fresh": cold, "tt_0p90V_125C_fresh": hot,
                                       "tt_0p90V_m40C_10y": aged})
    print(plan)
    # each cell takes the union of its own grids, not of the other cell's, and the sized index's step past the reach
    assert plan["grids"]["sg13g2_inv_1"] == {"slews": [0.0186, 0.0966, 0.174, 2.5074, 6.1, 12.0],
                                             "loads": [0.001, 0.0066, 0.039, 0.3]}
    assert plan["grids"]["sg13g2_nand2_2"] == {"slews": [0.0186, 0.5, 3.0, 6.1, 12.0], "loads": [0.001, 0.3]}
    assert plan["steps"] == SIZING["steps"] and plan["span_ns"] == 120.0
    assert plan["refined"] == ["tt_0p90V_125C_fresh", "tt_0p90V_m40C_10y", "tt_0p90V_m40C_fresh"]
    # the reach checked on each side: the larger of the cold corners', the hot one's
    assert plan["checked_below"] == {"-40": 4.0, "125": 1.5}
    for name, side in (("tt_0p90V_55C_10y", 1.5), ("tt_0p90V_25C_fresh", 4.0), ("tt_0p90V_0C_1y", 4.0)):
        corner = release.corner_plan(plan, Corner.parse(name))
        assert corner["corner"] == name and corner["grids"] == plan["grids"]
        assert corner["checked_below"] == side and corner["supply"] == "tt_0p90V"


@pytest.mark.parametrize("order", ["cold first", "hot first"])
def test_checked_reach_is_the_larger_on_each_side_in_both_orders(order):
    corners = [("tt_0p90V_m40C_fresh", 2.0), ("tt_0p90V_m40C_10y", 3.0), ("tt_0p90V_125C_fresh", 1.0)]
    if order == "hot first":
        corners = corners[::-1]
    plan = release.union_plan(SIZING, {name: refined(name, [0.0186, 6.1], [0.001, 0.3], reach)
                                       for name, reach in corners})
    assert plan["checked_below"] == {"-40": 3.0, "125": 1.0}


def test_refined_corners_of_a_supply():
    names = [c.name for c in release.refined_corners(SIZING)]
    assert names == ["tt_0p90V_m40C_fresh", "tt_0p90V_125C_fresh", "tt_0p90V_m40C_10y"]
    hot = dict(SIZING, index_corner="tt_0p90V_125C_1y")
    assert release.sizing_corner(hot).name == "tt_0p90V_125C_10y"


class FakePool:
    """Answers every job at once, and keeps the job keys and step counts asked for."""

    jobs = 1

    def __init__(self):
        self.asked = []

    def map(self, function, argument_lists, label=None, each=None):
        results = []
        for index, (measure, job) in enumerate(argument_lists):
            name = measure.__name__
            self.asked.append((name, job))
            if name == "measure_row":
                value = [{"cell_rise": 0.1 + job.slew + load, "cell_fall": 0.1 + job.slew + 2 * load,
                          "rise_transition": 0.05 + load, "fall_transition": 0.05 + load,
                          "rise_power": 1e-3, "fall_power": 1e-3, "window": 1e-7} for load in job.loads]
            elif name == "measure_capacitance":
                value = {"transition": (0.004, 0.004), "midpoint": (0.003, 0.003), "swing": (0.004, 0.004)}
            elif name == "measure_fo4":
                value = [0.08, 0.07]
            elif name == "measure_leakage":
                value = [1.0 for _ in job.states]
            else:
                raise AssertionError(f"a reused corner ran {name}")
            outcome = (value, 1, 0.01, {})
            results.append(outcome)
            if each:
                each(index, outcome)
        return results


def reused_plan():
    return release.union_plan(SIZING, {
        "tt_0p90V_m40C_fresh": refined("tt_0p90V_m40C_fresh", [0.0186, 0.174, 6.1], [0.001, 0.3], 1.0,
                                       ([0.0186, 6.1], [0.001, 0.3])),
        "tt_0p90V_125C_fresh": refined("tt_0p90V_125C_fresh", [0.0186, 0.0966, 6.1], [0.001, 0.039, 0.3], 1.0,
                                       ([0.0186, 0.5, 6.1], [0.001, 0.02, 0.3])),
    })


def test_reused_corner_runs_each_cells_own_union_points_only(tmp_path):
    plan = reused_plan()
    corner = Corner.parse("tt_0p90V_25C_fresh")
    pool = FakePool()
    records = characterise(corner, ["sg13g2_inv_1", "sg13g2_nand2_2"], root=tmp_path, pool=pool,
                           plan=release.corner_plan(plan, corner))
    for name, slews, loads, states, steps in (
            ("sg13g2_inv_1", [0.0186, 0.0966, 0.174, 6.1], [0.001, 0.039, 0.3], 1, 35),
            # its index ends at 0.5 ns, the first slew at or past the corner's reach, and 6.1 ns does not run
            ("sg13g2_nand2_2", [0.0186, 0.5], [0.001, 0.02, 0.3], 2, 50)):
        rows = [job for kind, job in pool.asked if kind == "measure_row" and job.cell == name]
        print(f"{name}: {len(rows)} rows at slews {sorted({job.slew for job in rows})}")
        # the fake cells reach 0.42 ns, below the 1.0 ns refined on its side: no midpoint past it is checked
        assert sorted({job.slew for job in rows}) == slews
        assert sorted({load for job in rows for load in job.loads}) == loads
        assert len(rows) == states * len(slews) and all(job.loads == loads for job in rows)
        assert all(job.steps == steps and job.max_step is None and job.span == 120.0 * NS for job in rows)
        data = records[name]
        assert data["mode"] == "planned" and data["worst_midpoint"] is None and data["rounds"] == 0
        assert data["slews"] == slews and data["loads"] == loads and data["span_ns"] == 120.0
        assert data["past_reach"]["checks"] == 0 and data["past_reach"]["misses"] == {}


def test_reused_corner_checks_the_intervals_past_the_reach_refined_on_its_side(tmp_path):
    plan = reused_plan()
    corner = Corner.parse("tt_0p90V_25C_fresh")
    chosen = dict(release.corner_plan(plan, corner), checked_below=0.1)
    pool = FakePool()
    records = characterise(corner, ["sg13g2_inv_1"], root=tmp_path, pool=pool, plan=chosen)
    slews = sorted({job.slew for kind, job in pool.asked if kind == "measure_row"})
    print(f"slews run: {slews}; {records['sg13g2_inv_1']['past_reach']}")
    # the fake cell reaches 0.42 ns: of the intervals starting below it, only 0.174 to 6.1 starts at 0.1 or past
    assert slews == [0.0186, 0.0966, 0.174, 3.137, 6.1]
    past = records["sg13g2_inv_1"]["past_reach"]
    assert past["checked_from_ns"] == 0.1 and past["reach_ns"] == pytest.approx(0.42)
    # the fake tables are linear, so every check passes: 3 loads and 1 midpoint row, 2 load midpoints on 2 rows,
    # for each of the four timing tables
    assert past["misses"] == {} and past["checks"] == 4 * (3 + 2 * 2) and not past["refined"]


# sizing

def run(transition, settled_ns):
    return {"rise_transition": transition, "fall_transition": transition / 2, "settled_ns": settled_ns}


OWNERS = [("tt_0p55V_m40C_10y", "sg13g2_inv_1", "A_none"), ("tt_0p55V_125C_fresh", "sg13g2_nor3_1", "A_B0_C0")]
SLEWS = [0.0186, 2.5074]


def sized(results, order, span, doublings=0):
    """One sizing round on the runs in the order given, or reversed."""
    owners = OWNERS
    if order:
        results, owners = results[::-1], owners[::-1]
    step = release.sizing_step("tt_0p55V", owners, results, SLEWS, span, doublings)
    print(step)
    return step


@pytest.mark.parametrize("order", [0, 1])
def test_unsettled_run_doubles_the_window_in_either_place(order):
    results = [run(1.0, 10.0), {"unsettled": "output did not settle within 6e-08 s"}]
    owners = OWNERS
    if order:
        results, owners = results[::-1], owners[::-1]
    step = release.sizing_step("tt_0p55V", owners, results, SLEWS, 60e-9, 0)
    print(step)
    assert step["doubled"] and step["span"] == pytest.approx(120e-9) and not step["done"]
    assert step["first"] == f"{owners[1 - order][0]} {owners[1 - order][1]} {owners[1 - order][2]}"


def test_window_still_unsettled_after_the_last_doubling_fails():
    results = [run(1.0, 10.0), {"unsettled": "output did not settle within 3.84e-06 s"}]
    assert not release.sizing_step("tt_0p55V", OWNERS, results, SLEWS, 60e-9, release.MAX_DOUBLINGS - 1)["done"]
    with pytest.raises(RuntimeError, match="tt_0p55V_125C_fresh sg13g2_nor3_1 A_B0_C0 .* after 6 doublings"):
        release.sizing_step("tt_0p55V", OWNERS, results, SLEWS, 60e-9, release.MAX_DOUBLINGS)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_transition_extends_the_index_in_both_orders(order):
    step = sized([run(2.0, 12.0), run(6.5, 30.0)], order, 60e-9)
    # 6.5 ns times the margin 1.2 is 7.8 ns
    assert step["added"] == 7.8 and step["transition"][1] == OWNERS[1] and not step["done"]
    # three times 30 ns is 90 ns, longer than the 60 ns window
    assert step["span"] == pytest.approx(90e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_latest_settling_sets_the_window_in_both_orders(order):
    step = sized([run(1.0, 20.01), run(2.0, 11.0)], order, 240e-9, 2)
    assert step["done"] and step["added"] is None and step["settled"][1] == OWNERS[0]
    # three times 20.01 ns is 60.03 ns, rounded up to two digits; a doubled window shrinks back to it
    assert step["span"] == pytest.approx(61e-9)


def test_window_rule_just_past_the_nominal_window():
    assert release.window_rule(20.0) == 60.0
    assert release.window_rule(20.01) == 61.0
    assert release.window_rule(5.0) == 60.0
    assert release.window_rule(1007.0) == 3100.0


def test_reference_step_follows_the_window():
    assert reference_step(60e-9) == pytest.approx(1e-12)
    assert reference_step(3100e-9) == pytest.approx(3100 / 60 * 1e-12)


# plans with a window

PLANNED = {"sg13g2_inv_1": {"corner": "tt_0p55V_25C_fresh", "slews": [0.0186, 220.0], "loads": [0.001, 0.3],
                            "steps": 800, "span_ns": 3100.0, "commit": "abc1234", "date": "2026-12-21 20:00 UTC"}}


def test_plan_keeps_its_window(tmp_path):
    path = write_plan(PLANNED, tmp_path)
    print(path.read_text())
    assert read_plan(tmp_path, "tt_0p55V_25C_fresh")["span_ns"] == 3100.0
    nominal = {"sg13g2_inv_1": dict(PLANNED["sg13g2_inv_1"], span_ns=60.0)}
    assert "span_ns" not in read_plan(Path(write_plan(nominal, tmp_path / "nominal")).parent, "tt_0p55V_25C_fresh")


@pytest.mark.parametrize("value", ["0", "-60", '"3100"'])
def test_garbled_window_fails(tmp_path, value):
    path = write_plan(PLANNED, tmp_path)
    path.write_text(path.read_text().replace("span_ns = 3100", f"span_ns = {value}"))
    with pytest.raises(PlanError, match="span_ns must be a positive number"):
        read_plan(tmp_path, "tt_0p55V_25C_fresh")


# the release set and its configurations

def test_release_set_and_order():
    corners = release.release_corners()
    names = [c.name for c in corners]
    print(names[:8], names[-2:])
    assert len(names) == len(set(names)) == 164
    assert names[:2] == ["tt_1p20V_m40C_fresh", "tt_1p20V_125C_fresh"]
    assert names[-2:] == ["ss_1p08V_125C_fresh", "ff_1p32V_m40C_fresh"]
    # each supply's chain is whole before the next supply starts
    supplies = [c.vdd for c in corners if c.process == "tt"]
    assert supplies == sorted(supplies, reverse=True)


def test_committed_configurations_are_the_generated_ones(tmp_path):
    for path, corners in (("signoff/ivshift-release.toml", 164), ("signoff/ivshift-supplies.toml", 18),
                          ("signoff/ivshift-supply-tt_1p20V.toml", 6), ("signoff/ivshift-supply-tt_0p90V.toml", 6),
                          ("signoff/ivshift-supply-tt_0p55V.toml", 6), ("signoff/ivshift-run-tt_0p55V.toml", 5),
                          ("signoff/ivshift-low.toml", 2)):
        text = (ROOT / path).read_text()
        assert text.startswith("# Generated by python3 -m ivshift release --config-out")
        assert 'include = "signoff/ivshift.limits.toml"' in text
        listed = release.read_corner_list(ROOT / path)
        assert len(listed) == corners
        assert text == release.configuration(listed, "build/release", text.splitlines()[1][2:])
        aged = [c for c in listed if c.age != "fresh"]
        assert text.count("unlike_kit = ") == len(aged)


def test_configurations_come_with_their_limits(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    limits, written = release.write_configurations("build/release")
    print(limits, [path for path, _ in written])
    assert limits == Path("signoff/ivshift.limits.toml")
    assert limits.read_bytes() == (ROOT / "signoff" / "ivshift.limits.toml").read_bytes()
    assert len(written) == 7 and all(Path(path).is_file() for path, _ in written)

    # an equal copy stays, one that differs is neither overwritten nor used
    assert release.write_configurations("build/release")[0] == limits
    edited = limits.read_text().replace("rebuilt_percent = 1", "rebuilt_percent = 2")
    limits.write_text(edited)
    with pytest.raises(ValueError, match="differs from the limits that come with ivshift"):
        release.write_configurations("build/release")
    assert limits.read_text() == edited


@pytest.mark.parametrize("text, message", [
    (None, "no such configuration"),
    ("[[corner]\nname = 1", "does not parse"),
    ('include = "signoff/ivshift.limits.toml"\n', "no \\[\\[corner\\]\\] entries"),
    ("[[corner]]\nvdd = 1.2\n", "without a name"),
])
def test_missing_or_garbled_corner_list_fails(tmp_path, text, message):
    path = tmp_path / "set.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(release.ReleaseError, match=message):
        release.read_corner_list(path)


def test_corner_list_with_a_bad_name_fails(tmp_path):
    path = tmp_path / "set.toml"
    path.write_text('[[corner]]\nname = "nokit_1p20V_25C_fresh"\n')
    with pytest.raises(CornerError, match="not a corner name"):
        release.read_corner_list(path)


def test_progress_line_by_hand():
    corners = [Corner.parse(n) for n in ("tt_0p90V_m40C_fresh", "tt_0p90V_25C_fresh", "tt_0p90V_55C_1y",
                                         "tt_0p55V_m40C_fresh", "ss_1p08V_125C_fresh")]
    kinds = {"sizing": [3600.0], "refined": [4000.0, 5000.0], "planned": [1000.0, 1400.0]}
    line = release.progress_line(corners[0], "refined", 600.0, 3, corners[1:], 12345.6, kinds, 8,
                                 {"tt_0p90V": SIZING}, lambda c: c.process == "tt")
    print(line)
    # left: two planned 0.90 V corners, a refined 0.55 V corner, the planned ss corner, and the 0.55 V sizing
    expected = (3 * 1200.0 + 4500.0 + 3600.0) / 8 / 3600
    assert f"about {expected:.1f} h left on 8 workers" in line
    assert "3 done, 4 left, 12346 core-s so far" in line


def test_progress_line_names_kinds_not_measured_yet():
    corners = [Corner.parse(n) for n in ("tt_0p90V_m40C_fresh", "tt_0p90V_25C_fresh")]
    line = release.progress_line(corners[0], "refined", 60.0, 1, corners[1:], 100.0, {"refined": [100.0]}, 2,
                                 {"tt_0p90V": SIZING}, lambda c: True)
    print(line)
    assert "beside planned runs not measured yet" in line


# the release's section of the results page

def records(cost):
    return {"sg13g2_inv_1": {"core_seconds": cost * 0.25}, "sg13g2_nand2_2": {"core_seconds": cost * 0.75}}


def test_supply_projection_by_hand():
    costs = {"sizing": dict(SIZING, core_seconds=6000.0),
             "refined": {"tt_0p90V_m40C_fresh": records(4000.0), "tt_0p90V_125C_fresh": records(5000.0),
                         "tt_0p90V_m40C_10y": records(7000.0)},
             "reused": {"tt_0p90V_0C_fresh": records(1000.0), "tt_0p90V_25C_fresh": records(1200.0)}}
    # sizing, three refined corners and fifteen reused at their mean
    assert release.supply_projection(costs) == pytest.approx(6000 + 4000 + 5000 + 7000 + 15 * 1100)
    assert release.supply_projection(dict(costs, reused={})) is None
    two = {name: costs["refined"][name] for name in ("tt_0p90V_m40C_fresh", "tt_0p90V_125C_fresh")}
    assert release.supply_projection(dict(costs, refined=two)) is None
    # held reference points at two fresh corners, the other four at their mean
    held = {"tt_0p90V_m40C_fresh": {"core_seconds": 100.0}, "tt_0p90V_25C_fresh": {"core_seconds": 140.0}}
    assert release.supply_projection(dict(costs, held=held)) == pytest.approx(
        6000 + 4000 + 5000 + 7000 + 15 * 1100 + 240 + 4 * 120)


@pytest.mark.parametrize("order", [(1000.0, 1200.0), (1200.0, 1000.0)])
def test_chain_and_dearest_corner_by_hand_in_both_orders(order):
    costs = {"sizing": dict(SIZING, core_seconds=6000.0),
             "refined": {"tt_0p90V_m40C_fresh": records(4000.0), "tt_0p90V_125C_fresh": records(5000.0)},
             "reused": {"tt_0p90V_0C_fresh": records(order[0]), "tt_0p90V_25C_fresh": records(order[1])},
             "held": {"tt_0p90V_m40C_fresh": {"core_seconds": 100.0}, "tt_0p90V_0C_fresh": {"core_seconds": 300.0}}}
    # the 0 C corner's held point makes it the dearer one when it costs 1000 core-seconds
    assert release.chain_wall(costs) == pytest.approx((6000 + 4000 + 100 + 5000, max(order[0] + 300, order[1])))


def test_corner_notes_name_past_reach_checks_and_doubled_runs():
    records = {"sg13g2_inv_1": {"past_reach": {"checks": 40, "checked_from_ns": 31.76, "reach_ns": 80.0,
                                               "misses": {"sg13g2_inv_1": {"slews": [100.0], "loads": []}}},
                                "doubled_window": [{"state": "A_none", "slew": 690.0, "load": 0.3,
                                                    "error": "measure failed: cell_rise"}]}}
    notes = release.corner_notes("tt_0p55V_25C_10y", records)
    held = {"cells": ["sg13g2_inv_1"], "steps": 60000, "trtol": 1, "runs": 2, "core_seconds": 6.4}
    assert release.corner_notes("tt_1p20V_25C_fresh", {"sg13g2_inv_1": {}}, held) == [
        "tt_1p20V_25C_fresh: the reference point of sg13g2_inv_1 held at 60000 steps, trtol 1: 2 runs, 6 core-seconds"]
    print(notes)
    assert notes == ["tt_0p55V_25C_10y: 40 past-reach checks from 31.76 to 80 ns, missed for sg13g2_inv_1 "
                     "+1 slews/+0 loads, refined on its own",
                     "tt_0p55V_25C_10y: 1 table points ran again over a doubled window: sg13g2_inv_1 A_none at "
                     "690 ns, 0.3 pF (measure failed: cell_rise)"]


def test_release_projection_takes_the_dearer_neighbour():
    for cheap, dear in ((30000.0, 40000.0), (40000.0, 30000.0)):
        total, sources = release.release_projection({1.20: cheap, 0.90: dear}, [1000.0, 1200.0])
        print(sources)
        dearer = 1.20 if cheap > dear else 0.90
        assert all(sources[v] == dearer for v in (1.15, 1.10, 1.05, 1.00))
        assert sources[1.20] == 1.20 and sources[0.90] == 0.90
        assert all(sources[v] == 0.90 for v in (0.75, 0.65, 0.55))
        assert total == pytest.approx(cheap + dear + 4 * max(cheap, dear) + 3 * dear + 2200)
    assert release.release_projection({}, [1000.0, 1200.0])[0] is None


def test_between_misses_by_corner():
    report = {"checks": {"arcs": {"items": [
        {"name": "sg13g2_inv_1/tt_0p55V_25C_fresh/delay/A-Y/rise/between", "status": "fail"},
        {"name": "sg13g2_inv_1/tt_0p55V_25C_fresh/delay/A-Y/fall/between", "status": "pass"},
        {"name": "sg13g2_inv_1/tt_0p55V_0C_fresh/delay/A-Y/fall/grid", "status": "fail"},
        {"name": "sg13g2_nand2_2/tt_0p90V_55C_fresh/slew/A-Y/fall/between", "status": "pending"},
    ]}}}
    assert release.between_misses(report) == {
        "tt_0p55V_25C_fresh": ["sg13g2_inv_1/tt_0p55V_25C_fresh/delay/A-Y/rise/between"],
        "tt_0p90V_55C_fresh": ["sg13g2_nand2_2/tt_0p90V_55C_fresh/slew/A-Y/fall/between"]}


def test_release_section_needs_its_signoff_report_and_benchmark(tmp_path):
    from ivshift.report import ReportError, write_release
    page = tmp_path / "results.md"
    page.write_text("# Results\n\n## CI\n")
    with pytest.raises(ReportError, match="no signoff report of a release supply"):
        write_release(tmp_path, tmp_path, page, tmp_path / "signoff", tmp_path / "bench.json")
    (tmp_path / "signoff" / "ivshift-supply-tt_1p20V").mkdir(parents=True)
    (tmp_path / "signoff" / "ivshift-supply-tt_1p20V" / "report.json").write_text("{}")
    with pytest.raises(ReportError, match="nobench.json is missing"):
        write_release(tmp_path, tmp_path, page, tmp_path / "signoff", tmp_path / "nobench.json")


def test_stopped_sizing_is_read_from_its_journal(tmp_path):
    folder = tmp_path / "char" / "tt_0p55V" / "sizing"
    folder.mkdir(parents=True)
    entries = [
        {"key": "size/60ns/-40C/10y/sg13g2_inv_1/A_none/2.5074/0.3", "value": {"unsettled": "output did not settle"}},
        {"key": "size/9700ns/-40C/10y/sg13g2_inv_1/A_none/690.0/0.3", "value": {"rise_transition": 300.0,
                                                                                "settled_ns": 3231.0}},
        {"key": "size/480ns/-40C/10y/sg13g2_inv_1/A_none/2.5074/0.3", "value": {"rise_transition": 3.0}},
        {"key": "probe/sg13g2_mux2_1/A0_A11_S0/690.0/0.001/-40C", "value": None},
        {"key": "probe/sg13g2_inv_1/A_none/690.0/0.001/125C", "value": 2400},
        {"key": "probe/sg13g2_inv_1/A_none/0.0186/0.001/125C", "value": 25},
    ]
    (folder / "journal-0123456789abcdef.jsonl").write_text("\n".join(json.dumps(e) for e in entries) + "\n{\"key\"")
    stopped = release.failed_sizing(tmp_path, "tt", 0.55)
    print(stopped)
    assert stopped["span_ns"] == 9700.0 and stopped["slew"] == 690.0
    # three times 3231 ns, rounded up to two digits
    assert stopped["window_ns"] == 9700.0
    assert stopped["without"] == ["sg13g2_mux2_1/A0_A11_S0/690.0/0.001/-40C"]
    assert stopped["probes"] == 3 and stopped["largest"] == 2400
    assert release.failed_sizing(tmp_path, "tt", 0.90) is None


def test_corners_refined_on_their_own(tmp_path):
    path = tmp_path / "release-refined"
    assert release.refined_alone(path) == {}
    path.write_text("# comment\n\ntt_0p55V_25C_fresh signoff at abc1234: delay/A-Y/rise/between  # note\n")
    assert release.refined_alone(path) == {"tt_0p55V_25C_fresh": "signoff at abc1234: delay/A-Y/rise/between"}


@pytest.mark.parametrize("text, error, message", [
    ("tt_0p55V_25C_fresh\n", release.ReleaseError, "has no reason"),
    ("tt_0p55V_125C_fresh missed\n", release.ReleaseError, "refined already"),
    ("tt_0p55V_25C_old missed\n", CornerError, "not a corner name"),
])
def test_garbled_list_of_corners_refined_alone_fails(tmp_path, text, error, message):
    path = tmp_path / "release-refined"
    path.write_text(text)
    with pytest.raises(error, match=message):
        release.refined_alone(path)


def test_stopped_sizing_reads_a_count_per_tolerance(tmp_path):
    folder = tmp_path / "char" / "tt_0p55V" / "sizing"
    folder.mkdir(parents=True)
    entries = [
        {"key": "size/9700ns/-40C/10y/sg13g2_inv_1/A_none/690.0/0.3", "value": {"rise_transition": 300.0,
                                                                                "settled_ns": 3231.0}},
        {"key": "probe/sg13g2_mux2_1/A0_A11_S0/690.0/0.001/-40C", "value": [None, None]},
        {"key": "probe/sg13g2_mux2_1/S_A00_A11/690.0/0.001/-40C", "value": [None, 25]},
        {"key": "probe/sg13g2_inv_1/A_none/690.0/0.001/125C", "value": [2400, 800]},
        {"key": "probe/sg13g2_inv_1/A_none/0.0186/0.001/125C", "value": [25, 1600]},
    ]
    (folder / "journal-0123456789abcdef.jsonl").write_text("\n".join(json.dumps(e) for e in entries) + "\n")
    stopped = release.failed_sizing(tmp_path, "tt", 0.55)
    print("a probe without a count at either tolerance is listed; a probe's count is its smaller one", stopped)
    assert stopped["without"] == ["sg13g2_mux2_1/A0_A11_S0/690.0/0.001/-40C"]
    assert stopped["probes"] == 4 and stopped["largest"] == 800


def short_plan(supply):
    """A plan of sg13g2_inv_1 whose slews end at 0.3 ns, short of the fake cell's reach of 0.42 ns."""
    plan = {"corner": "tt_0p90V_25C_fresh", "grids": {"sg13g2_inv_1": {"slews": [0.0186, 0.3], "loads": [0.001, 0.3]}},
            "steps": {"sg13g2_inv_1": 35}, "span_ns": 120.0, "trtol": {}}
    return dict(plan, supply="tt_0p90V", checked_below=1.0) if supply else plan


def test_reused_corner_whose_reach_passes_the_sized_index_fails(tmp_path):
    with pytest.raises(RuntimeError, match=r"corner tt_0p90V_25C_fresh: reach 0.42 ns lies past the slew index end "
                                           r"0.3 ns of its supply's sizing \(sg13g2_inv_1\); size the supply again"):
        characterise(Corner.parse("tt_0p90V_25C_fresh"), ["sg13g2_inv_1"], root=tmp_path, pool=FakePool(),
                     plan=short_plan(True))


def test_corners_own_plan_extends_its_index_to_the_reach(tmp_path):
    records = characterise(Corner.parse("tt_0p90V_25C_fresh"), ["sg13g2_inv_1"], root=tmp_path, pool=FakePool(),
                           plan=short_plan(False))
    print(records["sg13g2_inv_1"]["slews"])
    # the largest transition 0.35 ns times the margin 1.2
    assert records["sg13g2_inv_1"]["slews"] == [0.0186, 0.3, 0.42]


# the section of the 0.55 V run on per-cell grids

def write_run(root, reused=True):
    """A sized 0.55 V supply with its three refined corners and, when reused, one reused corner, under root."""
    sizing = {"supply": "tt_0p55V", "process": "tt", "vdd": 0.55, "commit": "abc1234", "date": "2026-12-22 17:00 UTC",
              "workers": 8, "span_ns": 9700.0, "window_corner": "tt_0p55V_m40C_10y", "index_corner": "tt_0p55V_m40C_10y",
              "slews": [0.0186, 690.0, 1400.0], "index_transition_ns": 571.5, "steps": {"sg13g2_inv_1": 800},
              "trtol": {"sg13g2_inv_1": 1}, "runs": 6000, "core_seconds": 8000.0}
    path = release.sizing_path(root, "tt", 0.55)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(sizing))
    corners = [("tt_0p55V_m40C_fresh", "refined", 100.0, 10000.0), ("tt_0p55V_125C_fresh", "refined", 30.0, 20000.0),
               ("tt_0p55V_m40C_10y", "refined", 690.0, 15000.0)]
    if reused:
        corners.append(("tt_0p55V_25C_fresh", "planned", 50.0, 4000.0))
    for name, mode, reach, cost in corners:
        folder = root / "char" / name / mode
        folder.mkdir(parents=True)
        for cell, slews, share in (("sg13g2_inv_1", [0.0186, reach * 0.5, reach * 1.1], 0.25),
                                   ("sg13g2_a221oi_1", [0.0186, 1.0, reach * 0.5, reach * 1.2], 0.75)):
            record = {"reach_ns": reach, "slews": slews, "loads": [0.001, 0.3], "runs": 10, "commit": "abc1234",
                      "core_seconds": cost * share, "mode": "planned" if mode == "planned" else "refined",
                      "past_reach": None, "doubled_window": []}
            (folder / f"{cell}.json").write_text(json.dumps(record))
    report = root / "report.json"
    report.write_text(json.dumps({"name": "ivshift-run-tt_0p55V", "verdict": "SIGNOFF OPEN", "checks": {"arcs": {
        "items": [{"name": "sg13g2_inv_1/tt_0p55V_25C_fresh/delay/A-Y/rise", "status": "pass", "table_ps": 103.0,
                   "ngspice_ps": [100.0, 100.0]},
                  {"name": "sg13g2_inv_1/tt_0p55V_25C_fresh/slew/A-Y/fall", "status": "pass", "table_ps": 96.0,
                   "ngspice_ps": [100.0, 100.0]},
                  {"name": "sg13g2_a221oi_1/tt_0p55V_125C_fresh/delay/A1-Y@A2&!B1&!B2&!C1/rise/between",
                   "status": "fail", "text": "ngspice 1264 ps (-9.0%, allowed 63.2 ps)"}]}}}))
    return report


def test_run_section_by_hand(tmp_path):
    report = write_run(tmp_path)
    lines = release.run_section(tmp_path, report)
    print("\n".join(lines))
    text = "\n".join(lines)
    # each corner's shortest index end: sg13g2_inv_1's 1.1 times the reach against sg13g2_a221oi_1's 1.2 times
    assert "| tt_0p55V_25C_fresh | reused | 50 | 55 | 20 | 4000 | abc1234 |" in text
    assert "| sg13g2_a221oi_1 | 4x2 to 120 ns | 4x2 to 36 ns | 4x2 to 828 ns | 4x2 to 60 ns |" in text
    assert "| tt_0p55V_125C_fresh refined (core-seconds) | 26430, grid 23x23 | 20000 |" in text
    assert "| tt_0p55V_m40C_10y refined (core-seconds) | not refined | 15000 |" in text
    assert "| a reused corner (core-seconds) | 26x23 union, 9300 projected | 4000, the mean of the 1 that ran |" in text
    # sizing, three refined corners and fifteen reused at their mean
    assert f"| {8000 + 10000 + 20000 + 15000 + 15 * 4000} |" in text
    assert "arcs: 2 of 3 items passed, of them 3 delay and slew items, the worst -9.00% (sg13g2_a221oi_1/" in text
    assert "(-9.0%, allowed 63.2 ps)" in text


def test_run_section_without_a_reused_corner_projects_nothing(tmp_path):
    lines = release.run_section(tmp_path, write_run(tmp_path, reused=False))
    assert "| a reused corner (core-seconds) | 26x23 union, 9300 projected | none run |" in lines
    assert "| the supply's 18 corners (core-seconds) | about 197000 | not projected |" in lines


def test_run_section_needs_its_sizing_and_the_arcs_items(tmp_path):
    with pytest.raises(release.ReleaseError, match="tt_0p55V has no sizing record"):
        release.run_section(tmp_path, tmp_path / "report.json")
    report = write_run(tmp_path)
    report.write_text(json.dumps({"name": "ivshift-run-tt_0p55V", "verdict": "SIGNOFF FAIL", "checks": {}}))
    with pytest.raises(release.ReleaseError, match="has no arcs items"):
        release.run_section(tmp_path, report)


def test_run_section_worst_item_in_both_orders(tmp_path):
    report = write_run(tmp_path)
    data = json.loads(report.read_text())
    items = data["checks"]["arcs"]["items"]
    # +3% and -4% without the -9% miss: the larger magnitude wins, whichever comes first
    for order in (items[:2], items[1::-1]):
        data["checks"]["arcs"]["items"] = order
        report.write_text(json.dumps(data))
        text = "\n".join(release.run_section(tmp_path, report))
        assert "the worst -4.00% (sg13g2_inv_1/tt_0p55V_25C_fresh/slew/A-Y/fall)" in text


@pytest.mark.parametrize("slews, transition, ends", [
    # the index ends short of the transition: the reach is added, then one step of the last interval
    ([2.5074], 4.495, [2.5074, 5.4, 8.3]),
    # past the transition but short of its reach (5.394 ns), as the 1.20 V sizing found at a52d7fd
    ([2.5074, 5.4], 4.6, [2.5074, 5.4, 5.6, 5.8]),
    # already past the reach: only the step
    ([2.5074, 5.4], 4.495, [2.5074, 5.4, 8.3]),
])
def test_sized_index_holds_the_reach_and_one_step_more(slews, transition, ends):
    found = release.past_reach_end(slews, transition)
    print(f"index {slews} with transition {transition} ns ends {found}")
    assert found == pytest.approx(ends)
    assert found[-2] >= release.EXTEND_MARGIN * transition
