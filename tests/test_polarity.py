# Polarity check of the gate offsets

import math
import subprocess
import sys

import pytest

from ivshift import ageing, report
from ivshift.aged import POLARITY_MARGIN_PCT, PointError, default_arcs, k1_ends, point_key, polarity_rows, read_k1

POINT = point_key(0.174, 0.039)
LARGEST = point_key(2.5074, 0.039)


def delays(rise, fall=0.1, point=POINT, pin="A", key="A_none"):
    return {"sg13g2_inv_1": {key: {"pin": pin, "points": {point: {"cell_rise": rise, "cell_fall": fall}}}}}


def merged(*parts):
    cell = {}
    for part in parts:
        for key, entry in part["sg13g2_inv_1"].items():
            cell.setdefault(key, {"pin": entry["pin"], "points": {}})["points"].update(entry["points"])
    return {"sg13g2_inv_1": cell}


def test_margin_just_past():
    print(f"margin {POLARITY_MARGIN_PCT}%: 4.99% misses, 5.01% passes")
    below = polarity_rows(delays(0.1), delays(0.1 * 1.0499), [POINT])
    above = polarity_rows(delays(0.1), delays(0.1 * 1.0501), [POINT])
    assert not below[0]["passed"]
    assert above[0]["passed"]


def test_aged_faster_fails_in_both_orders():
    slow, fast = delays(0.23), delays(0.19)
    forward = polarity_rows(slow, fast, [POINT])[0]
    backward = polarity_rows(fast, slow, [POINT])[0]
    print(f"fresh 0.23 ns, aged 0.19 ns: {forward['change_pct']:+.2f}%; swapped: {backward['change_pct']:+.2f}%")
    assert not forward["passed"]
    assert backward["passed"]
    assert forward["change_pct"] == pytest.approx(100 * (0.19 / 0.23 - 1))


def test_each_point_judged_on_its_own():
    fresh = merged(delays(0.19), delays(0.67, point=LARGEST))
    aged = merged(delays(0.23), delays(0.66, point=LARGEST))
    rows = polarity_rows(fresh, aged, [POINT, LARGEST])
    print([(row["point"], round(row["change_pct"], 2), row["passed"]) for row in rows])
    assert [row["passed"] for row in rows] == [True, False]


def test_cell_fall_is_not_judged():
    rows = polarity_rows(delays(0.19, fall=0.2), delays(0.23, fall=0.1), [POINT])
    assert rows[0]["passed"]


def test_default_arc_takes_the_slowest_state_in_both_orders():
    first = merged(delays(0.2, 0.3, key="A_B0"), delays(0.4, 0.1, key="A_B1"))
    second = merged(delays(0.4, 0.1, key="A_B0"), delays(0.2, 0.3, key="A_B1"))
    for table in (first, second):
        arc = default_arcs(table, POINT)["sg13g2_inv_1"]["A"]
        assert arc == {"cell_rise": 0.4, "cell_fall": 0.3}


def test_missing_point_fails():
    with pytest.raises(PointError, match="has no point"):
        polarity_rows(delays(0.19), delays(0.23), [LARGEST])


@pytest.mark.parametrize("value", [math.nan, -0.1, 0.0, None, "0.2", True])
def test_garbled_delay_fails(value):
    with pytest.raises(PointError, match="not a delay"):
        polarity_rows(delays(0.19), delays(value), [POINT])


def test_unequal_pins_fail():
    with pytest.raises(PointError, match="different pins"):
        polarity_rows(delays(0.19), delays(0.23, pin="B"), [POINT])


def test_bad_stress_condition_is_one_line():
    result = subprocess.run([sys.executable, "-m", "ivshift", "polarity", "--stress-temp", "126"],
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert "stress temperature 126" in result.stderr


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError, match="no K1 record"):
        read_k1(tmp_path, "tt_1p20V_25C_10y")
    (tmp_path / "k1").mkdir()
    (tmp_path / "k1" / "tt_1p20V_25C_10y.json").write_text("{ not json")
    with pytest.raises(ValueError, match="unreadable K1 record"):
        read_k1(tmp_path, "tt_1p20V_25C_10y")

    with pytest.raises(ValueError, match="no ageing record"):
        ageing.read_shifts_record(tmp_path, "tt_1p20V_25C_1y")
    (tmp_path / "tt_1p20V_25C_1y").mkdir()
    ageing.shifts_path(tmp_path, "tt_1p20V_25C_1y").write_text("[1, 2")
    with pytest.raises(ValueError, match="unreadable ageing record"):
        ageing.read_shifts_record(tmp_path, "tt_1p20V_25C_1y")
    with pytest.raises(report.ReportError, match="unreadable ageing record of tt_1p20V_25C_1y"):
        report.aged_section(tmp_path)


def test_fresh_corner_has_no_k1_run(tmp_path):
    with pytest.raises(ValueError, match="is fresh"):
        k1_ends("tt_1p20V_25C_fresh", root=tmp_path)


def test_weaker_pmos_shortens_cell_fall(tmp_path):
    # design review O2 and L1: sg13g2_inv_1 at tt, 2.5074 ns into 1 fF, gate offsets of 0, 10 and 30 mV
    from ivshift.runs import Pool
    import jobs

    offsets = (0.0, 0.010, 0.030)
    with Pool(1, root=tmp_path / "run") as pool:
        delays = pool.map(jobs.inverter_under_offsets, [(str(tmp_path / "build"), 2.5074, 0.001, offsets, 25)])[0]
    for offset in offsets:
        rise, fall = delays[offset]
        print(f"offset {offset * 1000:.0f} mV: cell_rise {rise * 1000:.2f} ps, cell_fall {fall * 1000:.2f} ps")
    falls = [delays[o][1] for o in offsets]
    rises = [delays[o][0] for o in offsets]
    assert falls[0] > falls[1] > falls[2]
    assert rises[0] < rises[1] < rises[2]
