# Figures read from signoff's report

import json

import pytest

from ivshift.report import ReportError, arc_errors, reference_medians, signoff_run

CORNER = "tt_1p20V_25C_fresh"


def item(name, table, simulated):
    return {"name": f"sg13g2_inv_1/{CORNER}/{name}", "status": "pass", "table_ps": table, "ngspice_ps": simulated}


def write_report(folder, items, rows):
    run = folder / "ivshift"
    (run / "models").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"figures": {}, "checks": {"arcs": {"items": items}}}))
    text = "cell,arc,timing_type,table,index,own_ps,kit_ps\n" + "".join(
        f"sg13g2_inv_1,A-Y,combinational,{table},0 0,{own},{kit}\n" for table, own, kit in rows
    )
    (run / "models" / f"reference.{CORNER}.csv").write_text(text)
    return run / "report.json"


ROWS = [("cell_rise", 110, 100), ("cell_fall", 98, 100), ("cell_rise", 104, 100),
        ("rise_transition", 50, 40), ("fall_transition", 40, 40)]


def test_medians_by_hand(tmp_path):
    report = write_report(tmp_path, [item("delay/A-Y/rise", 100, [101])], ROWS)
    print("delays 10%, 2% and 4% have median 4%; slews 25% and 0% have median 12.5%")
    assert reference_medians(report, CORNER) == pytest.approx({"delay": 4.0, "slew": 12.5})


def test_worst_arc_error_in_both_orders(tmp_path):
    small, large = item("delay/A-Y/rise", 100, [101]), item("slew/A-Y/fall", 95, [100, 99])
    for items in ([small, large], [large, small]):
        rows = arc_errors({"checks": {"arcs": {"items": items}}}, CORNER)
        worst = max(rows, key=lambda row: abs(row[3]))
        print(worst)
        assert worst[0].endswith("slew/A-Y/fall")
        assert worst[3] == pytest.approx(-5.0)


def test_arc_error_against_the_slowest_side_state():
    rows = arc_errors({"checks": {"arcs": {"items": [item("slew/A-Y/rise", 163.7, [55.9, 164.3])]}}}, CORNER)
    print(rows)
    assert rows[0][2] == pytest.approx(-0.6)


def test_missing_reference_table_fails(tmp_path):
    report = write_report(tmp_path, [item("delay/A-Y/rise", 100, [101])], ROWS)
    (report.parent / "models" / f"reference.{CORNER}.csv").unlink()
    with pytest.raises(ReportError, match="is missing"):
        reference_medians(report, CORNER)


def test_garbled_reference_row_fails(tmp_path):
    report = write_report(tmp_path, [item("delay/A-Y/rise", 100, [101])], ROWS + [("cell_fall", "n/a", 100)])
    with pytest.raises(ReportError, match="unreadable row"):
        reference_medians(report, CORNER)


def test_no_report_for_the_corner_fails(tmp_path):
    write_report(tmp_path, [item("delay/A-Y/rise", 100, [101])], ROWS)
    with pytest.raises(ReportError, match="judged ss_1p08V_125C_fresh"):
        signoff_run("ss_1p08V_125C_fresh", tmp_path)
    assert signoff_run(CORNER, tmp_path)[0].name == "report.json"
