# Settled-run points and the energy figures of the results page

import json

import pytest

from ivshift.char.measure import SPAN
from ivshift.char.settled import RAIL, check_rails, power_points, settled_point
from ivshift.report import (
    ReportError, check_listed, energy_errors, energy_key, listed_energy, load_settled, worst_energy,
)
from ivshift.spice import SpiceError
from test_windows import StandIn, job

SLEWS = [0.0186, 0.174, 0.3294, 4.5]
LOADS = [0.001, 0.039, 0.3]


def test_table_points_are_corners_and_centre():
    assert power_points(SLEWS, LOADS) == [(0.0186, 0.001), (0.0186, 0.3), (4.5, 0.001), (4.5, 0.3), (0.3294, 0.039)]
    assert power_points([0.1], [0.2]) == [(0.1, 0.2)]
    with pytest.raises(ValueError):
        power_points([], LOADS)


def test_rails_just_inside_and_just_past():
    vdd = 1.2
    inside = {"rise": {"level1": vdd * (1 - 0.99 * RAIL)}, "fall": {"level1": 0.99 * RAIL * vdd}}
    check_rails(inside, vdd)
    for edge, level in (("rise", vdd * (1 - 1.01 * RAIL)), ("fall", 1.01 * RAIL * vdd)):
        past = dict(inside, **{edge: {"level1": level}})
        with pytest.raises(SpiceError, match=f"the {edge} edge ends"):
            check_rails(past, vdd)


def planned(value):
    tables = {"rise_power": [[value, 1.0], [1.0, 1.0]], "fall_power": [[2.0, 2.0], [2.0, 2.0]]}
    return {"sg13g2_inv_1": {"slews": [0.1, 1.0], "loads": [0.01, 0.1], "states": {"A_none": {"tables": tables}}}}


def point(cell="sg13g2_inv_1", slew=0.1, load=0.01, rise=1.0, fall=2.0):
    return {"cell": cell, "key": "A_none", "slew": slew, "load": load, "rise_power": rise, "fall_power": fall}


def test_energy_error_by_hand():
    rows = energy_errors({"points": [point(rise=0.004)]}, planned(0.0042))
    print("0.0042 pJ in the table against 0.004 pJ settled is +5%; fall 2 against 2 is 0%")
    assert [row[7] for row in rows] == pytest.approx([5.0, 0.0])


def test_worst_energy_in_both_orders():
    small, large = ("sg13g2_inv_1", "A_none", "rise_power", 0.1, 0.01, 1, 1, -2.0), \
        ("sg13g2_inv_1", "A_none", "fall_power", 1.0, 0.1, 1, 1, 3.0)
    for rows in ([small, large], [large, small]):
        assert worst_energy(rows)["sg13g2_inv_1"] == large
    negative = small[:7] + (-4.0,)
    for rows in ([negative, large], [large, negative]):
        assert worst_energy(rows)["sg13g2_inv_1"] == negative


def test_point_off_the_planned_grid_fails():
    with pytest.raises(ReportError, match="not a point of the planned grid"):
        energy_errors({"points": [point(slew=0.2)]}, planned(1.0))
    with pytest.raises(ReportError, match="no sg13g2_nand2_2"):
        energy_errors({"points": [point(cell="sg13g2_nand2_2")]}, planned(1.0))


def write_settled(tmp_path, text):
    folder = tmp_path / "char" / "tt_1p20V_25C_fresh" / "settled"
    folder.mkdir(parents=True)
    (folder / "settled.json").write_text(text)


def test_missing_or_garbled_settled_run_fails(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        load_settled(tmp_path, "tt_1p20V_25C_fresh")
    write_settled(tmp_path, json.dumps({"points": [{"cell": "sg13g2_inv_1"}], "commit": "x"}))
    with pytest.raises(ReportError, match="is garbled"):
        load_settled(tmp_path, "tt_1p20V_25C_fresh")


def test_cut_settled_run_fails(tmp_path):
    write_settled(tmp_path, '{"points": [')
    with pytest.raises(ReportError, match="is garbled"):
        load_settled(tmp_path, "tt_1p20V_25C_fresh")


def miss(error, slew=0.1):
    return ("sg13g2_nor3_1", "B_A0_C0", "fall_power", slew, 0.039, 1.0, 1.0, error)


def test_points_just_past_the_bound_must_be_listed():
    key = "energy:tt_1p20V_25C_fresh:sg13g2_nor3_1/B_A0_C0/fall_power/0.1/0.039"
    assert energy_key("tt_1p20V_25C_fresh", miss(5.01)) == key
    for error in (5.01, -5.01):
        with pytest.raises(ReportError, match="not on the pending list"):
            check_listed("tt_1p20V_25C_fresh", [miss(error)], set())
        assert check_listed("tt_1p20V_25C_fresh", [miss(error)], {key}) == [key]
    assert check_listed("tt_1p20V_25C_fresh", [miss(4.99)], set()) == []
    with pytest.raises(ReportError, match="inside the 5% energy bound"):
        check_listed("tt_1p20V_25C_fresh", [miss(4.99)], {key})


def test_listed_rows_of_other_corners_are_not_judged_here():
    other = "energy:ss_1p08V_125C_fresh:sg13g2_nor3_1/B_A0_C0/fall_power/0.1/0.039"
    assert check_listed("tt_1p20V_25C_fresh", [miss(1.0)], {other}) == []


def test_pending_list_missing_or_row_without_reason_fails(tmp_path):
    with pytest.raises(ReportError, match="is missing"):
        listed_energy(tmp_path / "pending")
    path = tmp_path / "pending"
    path.write_text("design:rd  not built\nenergy:tt_1p20V_25C_fresh:sg13g2_inv_1/A_none/rise_power/0.1/0.01\n")
    with pytest.raises(ReportError, match="has no reason"):
        listed_energy(path)
    path.write_text("energy:tt_1p20V_25C_fresh:sg13g2_inv_1/A_none/rise_power/0.1/0.01   +6% against the settled run\n")
    assert listed_energy(path) == {"energy:tt_1p20V_25C_fresh:sg13g2_inv_1/A_none/rise_power/0.1/0.01"}


class Loading(StandIn):
    def load(self, name, deck):
        self.loaded = name


def test_settled_point_runs_each_edge_at_1_ps_over_the_arc_window():
    engine = Loading(needed=0.0)
    energies = settled_point(engine, job(), 0.01)
    print("runs (step, stop, window from the ramp start):", engine.runs)
    assert len(engine.runs) == 2
    for step, stop, window in engine.runs:
        assert step == pytest.approx(1e-12, rel=1e-3)
        assert window == pytest.approx(SPAN)
    assert sorted(energies) == ["fall_power", "rise_power"]


def test_settled_point_short_of_the_rail_fails():
    with pytest.raises(SpiceError, match="edge ends at 0.5 V"):
        settled_point(Loading(needed=SPAN), job(), 0.01)
