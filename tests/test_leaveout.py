# Parts left out of a written library

from pathlib import Path

import numpy as np
import pytest

from ivshift.char.arcs import sensitising_states
from ivshift.kit import Kit
from ivshift.leaveout import LeaveOutError, check_released, read_rows, split, timing_groups
from ivshift.liberty import read_back, write_library

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "leaveout"
CORNER = "tt_1p20V_25C_fresh"
NAME = "ivshift-try"
SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def fake_records(names=("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_xnor2_1")):
    """Made-up tables on every sensitising state, for the writer alone."""
    kit = Kit()
    records = {}
    for name in names:
        cell = kit.cell(name)
        states = {}
        for pin in cell.inputs:
            for number, state in enumerate(sensitising_states(cell, pin, cell.outputs[0])):
                base = np.add.outer(np.array(SLEWS), 10 * np.array(LOADS)) + 0.01 * number
                tables = {"cell_rise": base, "cell_fall": 0.9 * base, "rise_transition": 0.3 * base,
                          "fall_transition": 0.25 * base, "rise_power": 0.001 + 0 * base,
                          "fall_power": 0.002 + 0 * base}
                states[state.key] = {"pin": pin, "output": state.output, "side": dict(state.side),
                                     "sense": state.sense, "tables": {k: v.tolist() for k, v in tables.items()}}
        records[name] = {
            "slews": SLEWS, "loads": LOADS, "states": states,
            "capacitance": {p: {"rise_capacitance": 0.003, "fall_capacitance": 0.004} for p in cell.inputs},
            "leakage": [{"state": s, "power": 10.0 + i} for i, s in enumerate(cell.states())],
        }
    return records


def cells_of(path):
    return {str(c.args[0]): c for c in read_back(path).get_groups("cell")}


def test_listed_cell_and_arcs_are_left_out(tmp_path):
    rows = read_rows(CASES / "listed.pending")
    print("rows read:", ", ".join(row.key for row in rows))
    assert [row.kind for row in rows] == ["cell", "arc", "arc", "corner", "corner"]
    parts = split(CORNER, fake_records(), rows, NAME)
    assert [row.line for row in parts.rows] == [4, 5, 6]
    assert parts.left_out == {"sg13g2_xnor2_1": {("A", "B"), ("B", None)}}
    assert list(parts.companion) == ["sg13g2_inv_1", "sg13g2_xnor2_1"]

    path = write_library(CORNER, parts.released, tmp_path / "released.lib", parts.left_out)
    check_released(path, parts.rows)
    cells = cells_of(path)
    groups = timing_groups(cells["sg13g2_xnor2_1"])
    print("released cells:", ", ".join(cells), "; sg13g2_xnor2_1 groups:", sorted(groups, key=str))
    assert sorted(cells) == ["sg13g2_nand2_2", "sg13g2_xnor2_1"]
    assert groups == {("A", "!B"), ("A", None), ("B", "A"), ("B", "!A")}


def test_listed_corner_leaves_the_library_out():
    parts = split(CORNER, fake_records(), read_rows(CASES / "corner.pending"), NAME)
    print("listed corner: released", parts.released, "companion", list(parts.companion))
    assert parts.released is None
    assert list(parts.companion) == ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_xnor2_1"]

    # the same rows at another corner leave nothing out
    other = split("tt_1p20V_25C_1y", fake_records(), read_rows(CASES / "corner.pending"), NAME)
    assert (list(other.released), other.rows, other.companion) == (list(fake_records()), [], {})


def test_library_holding_listed_parts_fails(tmp_path):
    rows = split(CORNER, fake_records(), read_rows(CASES / "listed.pending"), NAME).rows
    path = write_library(CORNER, fake_records(), tmp_path / "whole.lib")
    with pytest.raises(LeaveOutError) as error:
        check_released(path, rows)
    print(error.value)
    assert str(error.value) == (
        f"{path} holds parts listed as left out: ivshift-try:liberty:sg13g2_inv_1/tt_1p20V_25C_fresh/present, "
        "arc:tt_1p20V_25C_fresh:sg13g2_xnor2_1/A/B/cell_rise, "
        "arc:tt_1p20V_25C_fresh:sg13g2_xnor2_1/B/-/fall_transition")


@pytest.mark.parametrize("case, says", [
    ("unknown_cell", r"unknown_cell.pending:2: .*: sg13g2_dfrbp_1 is not a cell of ivshift"),
    ("unknown_arc", r"unknown_arc.pending:2: .*: sg13g2_xnor2_1 has no arc A/!A \(arcs: A/B, A/!B, A/-"),
    ("unknown_table", r"unknown_table.pending:2: .*: rise_power is not a timing table"),
    ("garbled_key", r"garbled_key.pending:2: .*: not a leave-out key"),
    ("no_figure", r"no_figure.pending:2: .*: the reason gives no measured error"),
    ("bad_corner", r"bad_corner.pending:2: .*: tt_0p50V_25C_fresh: supply 0.50 V lies outside"),
])
def test_row_naming_no_part_fails(case, says):
    with pytest.raises(LeaveOutError, match=says) as error:
        read_rows(CASES / f"{case}.pending")
    print(f"{case}: {error.value}")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(LeaveOutError, match="no pending list"):
        read_rows(tmp_path / "pending")
