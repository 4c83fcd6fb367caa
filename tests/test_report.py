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


def results_page(skip=None, unlisted=None, extra=None):
    """A page that holds every required section, each with one list of its corners."""
    from ivshift import report
    page = ["# Results", "", "An intro paragraph.", ""]
    for number, title in enumerate(report.required_titles()):
        if title == skip:
            continue
        corners = ["tt_1p20V_25C_fresh"] if number % 2 else ["tt_0p55V_m40C_10y", "ss_1p08V_125C_fresh"]
        page += [title, "", "text", ""]
        if title != unlisted:
            page += [report.simulated_line(corners), ""]
        if title == extra:
            page += [report.simulated_line(["tt_0p90V_25C_fresh"]), ""]
    return page


def test_opening_names_the_caveat_every_corner_and_the_release_corners_not_run():
    from ivshift import report
    page = report.with_opening(results_page(), "results.md")
    print("\n".join(page[:6]))
    assert page[:3] == ["# Results", "", report.CAVEAT]
    opening = page[4]
    assert opening.startswith("Corners simulated on this page: ss_1p08V_125C_fresh, tt_0p55V_m40C_10y, "
                              "tt_1p20V_25C_fresh. Release corners that no section simulated: ")
    # tt 1.20 V 25 C fresh ran, ss ran, and 0.55 V ran at -40 C at 10 years only
    assert "tt_1p20V fresh at -40, 0, 55, 85, 125 C, 1y at every temperature, 10y at every temperature" in opening
    assert "tt_0p55V fresh at every temperature, 1y at every temperature, 10y at 0, 25, 55, 85, 125 C" in opening
    assert "tt_1p15V all 18; " in opening and opening.endswith("; ff_1p32V fresh at -40 C.")
    assert "ss_1p08V" not in opening.split("simulated: ")[1]
    assert page[6] == "An intro paragraph."
    # written again, the opening replaces the one before
    assert report.with_opening(page, "results.md") == page


def test_opening_stops_on_a_missing_section_or_list():
    from ivshift import report
    with pytest.raises(report.ReportError, match="no section Method study"):
        report.with_opening(results_page(skip="## Method study"), "results.md")
    with pytest.raises(report.ReportError, match="section Release grid gives 0 lists"):
        report.with_opening(results_page(unlisted="## Release grid"), "results.md")
    with pytest.raises(report.ReportError, match="section CI gives 2 lists"):
        report.with_opening(results_page(extra="## CI"), "results.md")
    garbled = [line.replace("tt_1p20V_25C_fresh.", "tt_1p20V_25C_old.") for line in results_page()]
    with pytest.raises(report.ReportError, match="not a corner name"):
        report.with_opening(garbled, "results.md")


def test_replaced_section_needs_its_list(tmp_path):
    from ivshift import report
    path = tmp_path / "results.md"
    path.write_text("\n".join(results_page()) + "\n")
    with pytest.raises(report.ReportError, match="new section CI gives no list"):
        report.replace_section(path, "## CI", ["## CI", "", "no list"], "## Cost")
    report.replace_section(path, "## CI", ["## CI", "", report.simulated_line(["ff_1p32V_m40C_fresh"])], "## Cost")
    text = path.read_text()
    assert "Corners simulated on this page: ff_1p32V_m40C_fresh, " in text
    assert "ff_1p32V fresh at -40 C" not in text
