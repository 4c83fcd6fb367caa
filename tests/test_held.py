# The reference point held at the step probes' reference count

import copy
import json
from pathlib import Path

import pytest

from ivshift import release
from ivshift.char import held
from ivshift.char.corner import Setup, characterise
from ivshift.char.measure import NS
from ivshift.char.plan import PlanError, read_plan
from ivshift.corners import Corner
from ivshift.decks import TRTOL_FINE
from ivshift.runs import Pool

SLEWS = [0.0186, 0.174, 0.3294]
LOADS = [0.0234, 0.039, 0.0648]
TABLES = held.TABLES


def record(corner, delays, cell="sg13g2_nand2_2", span=60.0):
    """A made-up record: one state a (pin, delay at the point) pair, on a 3x3 grid around the point."""
    states = {}
    for number, (pin, delay) in enumerate(delays):
        tables = {table: [[0.01 * (i + j + 1) for j in range(3)] for i in range(3)] for table in TABLES}
        for edge in held.EDGES:
            tables[edge][1][1] = delay
        states[f"{pin}_{number}"] = {"pin": pin, "output": "Y", "tables": tables}
    return {"corner": corner, "cell": cell, "slews": list(SLEWS), "loads": list(LOADS), "span_ns": span,
            "states": states}


@pytest.mark.parametrize("hot, flat", [(1.0199, True), (1.0201, False), (0.9805, True), (0.9795, False)])
def test_flat_just_inside_and_past_the_spread_in_both_orders(hot, flat):
    cold = {"sg13g2_nand2_2": record("tt_1p20V_m40C_fresh", [("A", 1.0)])}
    warm = {"sg13g2_nand2_2": record("tt_1p20V_125C_fresh", [("A", hot)])}
    found = held.flat_cells(cold, warm)
    print(f"delay 1.0 against {hot}: {found}")
    assert found == (["sg13g2_nand2_2"] if flat else [])
    assert held.flat_cells(warm, cold) == found


@pytest.mark.parametrize("order", [(0.9, 1.3), (1.3, 0.9)])
def test_default_arc_is_the_slowest_state_in_both_orders(order):
    states = record("tt_1p20V_25C_fresh", [("A", order[0]), ("A", order[1]), ("B", 0.5)])
    delays = held.default_delays(states)
    assert delays[("A", "Y", "cell_rise")] == 1.3 and delays[("B", "Y", "cell_fall")] == 0.5


def test_one_flat_edge_holds_its_cell():
    cold = record("tt_1p20V_m40C_fresh", [("A", 1.0), ("B", 1.0)])
    hot = record("tt_1p20V_125C_fresh", [("A", 1.3), ("B", 1.01)])
    assert held.flat_cells({"sg13g2_nand2_2": cold}, {"sg13g2_nand2_2": hot}) == ["sg13g2_nand2_2"]


def test_grid_without_the_point_and_garbled_records_fail():
    off = record("tt_1p20V_25C_fresh", [("A", 1.0)])
    off["slews"][1] = 0.175
    with pytest.raises(held.HeldError, match="does not hold 0.174 ns, 0.039 pF"):
        held.default_delays(off)
    with pytest.raises(held.HeldError, match="not a record"):
        held.default_delays({"slews": SLEWS})
    broken = record("tt_1p20V_25C_fresh", [("A", 1.0)])
    del broken["states"]["A_0"]["tables"]["cell_fall"]
    with pytest.raises(held.HeldError, match="no readable delay tables"):
        held.default_delays(broken)
    cold = {"sg13g2_nand2_2": record("tt_1p20V_m40C_fresh", [("A", 1.0)])}
    hot = {"sg13g2_nand2_2": record("tt_1p20V_125C_fresh", [("B", 1.0)])}
    with pytest.raises(held.HeldError, match="different arcs"):
        held.flat_cells(cold, hot)


def test_hold_refuses_aged_missing_and_mixed_windows(tmp_path):
    records = {"sg13g2_nand2_2": record("tt_1p20V_25C_10y", [("A", 1.0)])}
    with pytest.raises(held.HeldError, match="only a fresh corner"):
        held.hold("tt_1p20V_25C_10y", records, ["sg13g2_nand2_2"], tmp_path, jobs=1)
    with pytest.raises(held.HeldError, match="no records of sg13g2_inv_1"):
        held.hold("tt_1p20V_25C_fresh", records, ["sg13g2_inv_1"], tmp_path, jobs=1)
    records["sg13g2_inv_1"] = record("tt_1p20V_25C_fresh", [("A", 1.0)], cell="sg13g2_inv_1", span=72.0)
    with pytest.raises(held.HeldError, match="different windows"):
        held.hold("tt_1p20V_25C_fresh", records, ["sg13g2_nand2_2", "sg13g2_inv_1"], tmp_path, jobs=1)


def test_hold_runs_the_point_again_and_leaves_the_rest(tmp_path):
    # about 10 core-seconds: nine table points of sg13g2_inv_1 at 25 steps, then the point at 60,000
    corner = Corner.parse("tt_1p20V_25C_fresh")
    plan = {"corner": corner.name, "grids": {"sg13g2_inv_1": {"slews": SLEWS, "loads": LOADS}},
            "steps": {"sg13g2_inv_1": 25}}
    records = characterise(corner, ["sg13g2_inv_1"], jobs=2, root=tmp_path, plan=plan)
    on_disk = (tmp_path / "char" / corner.name / "planned" / "sg13g2_inv_1.json").read_text()
    before = copy.deepcopy(records)
    changed, note = held.hold(corner, records, ["sg13g2_inv_1"], tmp_path, jobs=2)
    assert records == before
    assert (tmp_path / "char" / corner.name / "planned" / "sg13g2_inv_1.json").read_text() == on_disk
    print(note)
    assert "60000 steps" in note and "sg13g2_inv_1" in note

    state = next(iter(changed["sg13g2_inv_1"]["states"]))
    for table in TABLES:
        old = before["sg13g2_inv_1"]["states"][state]["tables"][table]
        new = changed["sg13g2_inv_1"]["states"][state]["tables"][table]
        print(f"{table} at the point: {old[1][1]:.6g} at 25 steps, {new[1][1]:.6g} at {held.STEPS}")
        assert [row for i, row in enumerate(new) if i != 1] == [row for i, row in enumerate(old) if i != 1]
        assert new[1][0] == old[1][0] and new[1][2] == old[1][2]
        if table.startswith("cell_"):
            # the step probes' bound of 0.5% holds between the plan's count and the reference
            assert new[1][1] != old[1][1] and new[1][1] == pytest.approx(old[1][1], rel=0.005)

    # a run of the same point built here, at the reference count and trtol 1, gives the same delays
    setup = Setup(corner, ["sg13g2_inv_1"], tmp_path / "second", None, records["sg13g2_inv_1"]["span_ns"] * NS)
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], 0.174, [0.039], 60_000, trtol=TRTOL_FINE)
    with Pool(1, root=tmp_path / "second" / "run") as pool:
        second = pool.map(held.held_point, [(job,)])[0]
    new = changed["sg13g2_inv_1"]["states"][state]["tables"]
    print(f"cell_rise {new['cell_rise'][1][1]:.6g} held, {second['cell_rise']:.6g} from the second run")
    assert [new[edge][1][1] for edge in held.EDGES] == pytest.approx([second[edge] for edge in held.EDGES], rel=1e-6), \
        "test:held:second_run"

    summary = json.loads((tmp_path / "char" / corner.name / "held" / "held.json").read_text())
    assert summary["steps"] == held.STEPS and summary["cells"] == ["sg13g2_inv_1"] and summary["runs"] >= 2
    # a second hold takes its runs from the journal
    again, _ = held.hold(corner, records, ["sg13g2_inv_1"], tmp_path, jobs=2)
    assert again == changed


def write(folder, text):
    path = Path(folder) / "ivshift_tt_1p20V_25C_fresh.plan.toml"
    path.write_text('corner = "tt_1p20V_25C_fresh"\n' + text + '\n[steps]\nsg13g2_inv_1 = 25\n\n'
                    '[grid.sg13g2_inv_1]\nslews = [0.0186, 0.174]\nloads = [0.001, 0.039]\n')
    return path


def test_plan_names_its_held_cells(tmp_path):
    write(tmp_path, 'held = ["sg13g2_inv_1"]')
    assert read_plan(tmp_path, "tt_1p20V_25C_fresh")["held"] == ["sg13g2_inv_1"]


@pytest.mark.parametrize("text, message", [
    ('held = "sg13g2_inv_1"', "held must be a list"),
    ('held = ["sg13g2_nand2_2"]', "held must be a list of cells of the plan"),
])
def test_garbled_held_list_fails(tmp_path, text, message):
    write(tmp_path, text)
    with pytest.raises(PlanError, match=message):
        read_plan(tmp_path, "tt_1p20V_25C_fresh")


def test_aged_plan_holds_nothing(tmp_path):
    path = tmp_path / "ivshift_tt_1p20V_25C_10y.plan.toml"
    path.write_text(write(tmp_path, 'held = ["sg13g2_inv_1"]').read_text().replace("25C_fresh", "25C_10y"))
    with pytest.raises(PlanError, match="only a fresh corner holds"):
        read_plan(tmp_path, "tt_1p20V_25C_10y")


SIZING = {"supply": "tt_1p20V", "process": "tt", "vdd": 1.2, "span_ns": 72.0, "slews": [0.0186, 0.174, 6.0],
          "steps": {"sg13g2_inv_1": 25, "sg13g2_nand2_2": 25}, "index_corner": "tt_1p20V_125C_10y",
          "window_corner": "tt_1p20V_125C_10y", "core_seconds": 1.0}


def test_release_holds_the_flat_cells_of_every_fresh_corner_once_both_extremes_ran(tmp_path, monkeypatch):
    calls = []

    def build_corner(corner, cells, root, jobs, condition, plan=None, supply=None, held=None, **options):
        calls.append((corner.name, held))
        # inv_1 moves 1% between the extremes, nand2_2 10%
        hot = corner.temperature > 25
        return {"sg13g2_inv_1": record(corner.name, [("A", 1.01 if hot else 1.0)], "sg13g2_inv_1") | {"reach_ns": 1.0},
                "sg13g2_nand2_2": record(corner.name, [("A", 1.1 if hot else 1.0)]) | {"reach_ns": 1.0}}

    monkeypatch.setattr(release, "size_supply", lambda *args: dict(SIZING))
    monkeypatch.setattr(release, "sizing_of", lambda *args: dict(SIZING))
    monkeypatch.setattr(release, "plan_key", lambda *args: "0123456789abcdef")
    monkeypatch.setattr(release, "build_corner", build_corner)
    monkeypatch.setattr(release, "corner_cost", lambda *args: 0.0)
    corners = [Corner.parse(n) for n in ("tt_1p20V_m40C_fresh", "tt_1p20V_125C_fresh", "tt_1p20V_25C_fresh",
                                         "tt_1p20V_25C_10y")]
    options = release.Options(root=str(tmp_path), cells=("sg13g2_inv_1", "sg13g2_nand2_2"))
    release.release(corners, options, jobs=1, out=lambda line: None, alone_path=tmp_path / "none")
    print(calls)
    inv = ["sg13g2_inv_1"]
    assert calls == [# the chain: its refined corners, then both fresh extremes again once the held cells are known
                     ("tt_1p20V_m40C_fresh", None), ("tt_1p20V_125C_fresh", None), ("tt_1p20V_125C_10y", None),
                     ("tt_1p20V_m40C_fresh", inv), ("tt_1p20V_125C_fresh", inv),
                     # then every corner on the supply plan, the fresh ones held
                     ("tt_1p20V_m40C_fresh", inv), ("tt_1p20V_125C_fresh", inv),
                     ("tt_1p20V_25C_fresh", inv), ("tt_1p20V_25C_10y", None)]
    plan = tmp_path / "plan" / "ivshift_tt_1p20V.0123456789abcdef.plan.toml"
    assert 'held = ["sg13g2_inv_1"]' in plan.read_text()
