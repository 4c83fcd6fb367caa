# Parts left out of a written library and their companion run

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from ivshift.char.arcs import sensitising_states
from ivshift.corners import Corner
from ivshift.files import LIMITS
from ivshift.kit import Kit
from ivshift.leaveout import (LeaveOutError, check_released, read_rows, run_signoff, settle, split,
                              timing_groups, write_released)
from ivshift.liberty import read_back, write_library
from ivshift.netlist import write_netlist

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases" / "leaveout"
CORNER = "tt_1p20V_25C_fresh"
NAME = "ivshift-try"
SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def fake_records(names=("sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_xnor2_1"), root=None):
    """Made-up tables on every sensitising state, for the writer alone; with root, each cell gets its
    fresh netlist there."""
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
            "capacitance": {p: {"rise_transition": 0.003, "fall_transition": 0.004, "rise_midpoint": 0.0025,
                                "fall_midpoint": 0.0027, "rise_swing": 0.0036, "fall_swing": 0.0038}
                            for p in cell.inputs},
            "leakage": [{"state": s, "power": 10.0 + i} for i, s in enumerate(cell.states())],
        }
        if root is not None:
            records[name]["netlist"] = str(write_netlist(kit, Corner.parse(CORNER), name, {}, root=root))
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


# companion reports, written here as signoff writes them

def item(cell, name, table, ngspice, allowed=None):
    """One delay or slew item; with allowed, a miss whose text carries signoff's figure."""
    text = f"the table gives {table:.4g} ps at slew 174 ps (a straight ramp), load 108 fF; ngspice {ngspice:.4g} ps"
    if allowed is not None:
        text += f" ({100 * (table / ngspice - 1):+.1f}%, allowed {allowed:.3g} ps) from A=0 B=1"
    return {"name": f"{cell}/{CORNER}/{name}", "status": "pass" if allowed is None else "fail", "text": text,
            "gate": True, "table_ps": table, "ngspice_ps": [ngspice, ngspice]}


def write_report(path, items):
    path.write_text(json.dumps({"name": "ivshift-companion", "verdict": "FAIL",
                                "checks": {"arcs": {"status": "fail", "items": items}}}))
    return path


MISSES = [
    item("sg13g2_inv_1", "delay/A-Y/rise", 325.3, 324.9),
    item("sg13g2_inv_1", "slew/A-Y/rise/between", 612.0, 560.0, allowed=28.0),
    item("sg13g2_xnor2_1", "delay/A-Y@B/rise", 80.1, 80.0),
    item("sg13g2_xnor2_1", "delay/A-Y@B/rise/between", 1151.0, 1312.0, allowed=65.6),
    item("sg13g2_xnor2_1", "delay/A-Y@!B/rise/between", 90.0, 200.0, allowed=10.0),
    item("sg13g2_xnor2_1", "slew/B-Y/fall/bend1", 400.0, 430.0, allowed=21.5),
    item("sg13g2_xnor2_1", "slew/B-Y@A/fall", 50.0, 80.0, allowed=4.0),
]


def listed_rows(tmp_path):
    pending = tmp_path / "pending"
    shutil.copy(CASES / "listed.pending", pending)
    return pending, split(CORNER, fake_records(), read_rows(pending), NAME).rows


def test_figures_rewritten_and_every_other_line_kept(tmp_path):
    pending, rows = listed_rows(tmp_path)
    before = pending.read_bytes().splitlines(keepends=True)
    settle(pending, rows, write_report(tmp_path / "report.json", MISSES))
    after = pending.read_bytes().splitlines(keepends=True)
    for line in (4, 5, 6):
        print(after[line - 1].decode().rstrip())
    assert len(after) == len(before)
    assert [a for n, a in enumerate(after, 1) if n not in (4, 5, 6)] == \
           [b for n, b in enumerate(before, 1) if n not in (4, 5, 6)]
    assert after[3] == before[3].replace(b"+7.2%", b"+9.3%")
    assert after[4] == before[4].replace(b"-9.0%", b"-12.3%")
    assert after[5] == before[5].replace(b"-6.1%", b"-7.0%")


def test_listed_part_that_passes_fails_the_build(tmp_path):
    pending, rows = listed_rows(tmp_path)
    # every item of the A/B cell_rise arc now passes; the other two parts still miss
    items = [i for i in MISSES if "A-Y@B/rise/between" not in i["name"]]
    with pytest.raises(LeaveOutError) as error:
        settle(pending, rows, write_report(tmp_path / "report.json", items))
    print(error.value)
    assert str(error.value).endswith("parts be released: arc:tt_1p20V_25C_fresh:sg13g2_xnor2_1/A/B/cell_rise")
    assert b"-9.0%" not in pending.read_bytes() and b"+0.1%" in pending.read_bytes()


def test_missing_report_and_missing_items_fail(tmp_path):
    pending, rows = listed_rows(tmp_path)
    with pytest.raises(LeaveOutError, match="no signoff report"):
        settle(pending, rows, tmp_path / "report.json")
    items = [i for i in MISSES if not i["name"].startswith("sg13g2_inv_1")]
    with pytest.raises(LeaveOutError, match=r"no items for ivshift-try:liberty:sg13g2_inv_1/\S+/present$"):
        settle(pending, rows, write_report(tmp_path / "report.json", items))
    assert pending.read_bytes() == (CASES / "listed.pending").read_bytes()


def test_listed_corner_judged_by_signoff(tmp_path):
    # about 2 s on 2 cores: signoff's arcs check on sg13g2_inv_1 alone, whose made-up tables miss by far
    assert shutil.which("signoff"), "signoff is not installed, so no companion can be judged"
    pending = tmp_path / "pending"
    shutil.copy(CASES / "corner.pending", pending)
    path = tmp_path / "lib" / f"ivshift_{CORNER}.lib"
    path.parent.mkdir()
    path.write_text("a library left from an earlier build\n")
    parts = write_released(CORNER, fake_records(["sg13g2_inv_1"], tmp_path), path, pending, NAME, tmp_path,
                           jobs=2, project=PROJECT)
    row = parts.rows[0]
    print(pending.read_text())
    config = (tmp_path / "companion" / f"ivshift-companion-{CORNER}.toml").read_text().splitlines()
    assert not path.exists()
    assert config[0].startswith("# Generated by ivshift/leaveout.py")
    assert f'lib = ["{tmp_path.resolve()}/companion/ivshift_{CORNER}.companion.lib"]' in config
    assert read_rows(pending)[0].figure != row.figure


def test_missing_signoff_fails(tmp_path, monkeypatch):
    config = tmp_path / "ivshift-companion-tt_1p20V_25C_fresh.toml"
    config.write_text("")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LeaveOutError, match="signoff is not installed"):
        run_signoff(config, tmp_path)


def judged_from(project, pending, root):
    """The listed corner of CORNER's made-up sg13g2_inv_1, judged from project with no project given."""
    assert shutil.which("signoff"), "signoff is not installed, so no companion can be judged"
    path = Path(root) / "lib" / f"ivshift_{CORNER}.lib"
    write_released(CORNER, fake_records(["sg13g2_inv_1"], Path(root)), path, pending, NAME, root, jobs=2)
    config = project / "build" / "companion" / f"ivshift-companion-{CORNER}.toml"
    print(config.read_text())
    assert (project / "signoff" / "ivshift.limits.toml").read_bytes() == LIMITS.read_bytes()
    assert (project / "build" / "signoff" / config.stem / "report.json").is_file()
    return config.read_text().splitlines()


def test_companion_runs_from_a_folder_outside_the_checkout(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "corner.pending", project / "signoff" / "pending")
    monkeypatch.chdir(project)
    config = judged_from(project, Path("signoff") / "pending", "build")
    assert f'lib = ["build/companion/ivshift_{CORNER}.companion.lib"]' in config
    assert 'netlist = "build/tt_1p20V_25C_fresh/{cell}.sp"' in config
    assert read_rows(project / "signoff" / "pending")[0].figure != -9.0


def test_companion_of_a_list_outside_signoff_runs_from_the_current_folder(tmp_path, monkeypatch):
    # the list's grandparent, tmp_path, is not the project
    (tmp_path / "scratch").mkdir()
    pending = tmp_path / "scratch" / "rows"
    shutil.copy(CASES / "corner.pending", pending)
    project = tmp_path / "project"
    project.mkdir()
    monkeypatch.chdir(project)
    config = judged_from(project, pending, "build")
    assert f'lib = ["build/companion/ivshift_{CORNER}.companion.lib"]' in config
    assert not (tmp_path / "build").exists() and not (tmp_path / "signoff").exists()
    assert read_rows(pending)[0].figure != -9.0


def test_companion_keeps_a_limits_copy_that_differs(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "corner.pending", project / "signoff" / "pending")
    edited = LIMITS.read_text().replace("arc_error_pct = 5", "arc_error_pct = 6")
    (project / "signoff" / "ivshift.limits.toml").write_text(edited)
    monkeypatch.chdir(project)
    path = project / "build" / "lib" / f"ivshift_{CORNER}.lib"
    with pytest.raises(ValueError, match="ivshift.limits.toml differs from the limits that come with ivshift"):
        write_released(CORNER, fake_records(["sg13g2_inv_1"], project / "build"), path, Path("signoff/pending"),
                       NAME, "build", jobs=2)
    assert (project / "signoff" / "ivshift.limits.toml").read_text() == edited
