# The cheaper-arc-runs section: largest table changes and the time split

import pytest

from ivshift.report import ReportError, ci_items, ci_section, ci_times, release_projection, table_changes, time_rows


def record(delay, slew=0.05, energy=0.002, slews=(0.01, 0.1), loads=(0.001, 0.01)):
    """One cell's planned record with a 2x2 grid whose entries all differ."""
    def grid(base):
        return [[base * (1 + i + 10 * j) for i in range(len(loads))] for j in range(len(slews))]
    tables = {"cell_rise": grid(delay), "cell_fall": grid(delay * 1.1), "rise_transition": grid(slew),
              "fall_transition": grid(slew * 1.2), "rise_power": grid(energy), "fall_power": grid(energy * 0.5)}
    return {"slews": list(slews), "loads": list(loads), "states": {"A_none": {"tables": tables}}}


def bumped(base, table, row, column, factor):
    copy = {**base, "states": {"A_none": {"tables": {k: [list(r) for r in v] for k, v in base["states"]["A_none"]["tables"].items()}}}}
    copy["states"]["A_none"]["tables"][table][row][column] *= factor
    return copy


def test_largest_change_of_each_kind_in_both_orders():
    base = record(0.1)
    small = bumped(base, "cell_rise", 0, 1, 1.01)
    large = bumped(small, "cell_fall", 1, 0, 0.97)
    for before, after in (({"inv": base}, {"inv": large}),):
        worst = table_changes(before, after)
        print(worst)
        assert worst["delay"][0] == pytest.approx(-3.0)
        assert "cell_fall of inv A_none at 0.1 ns, 0.001 pF" == worst["delay"][3]
        assert worst["slew"][0] == pytest.approx(0.0)
    print("the same two changes met in the other order")
    other = bumped(bumped(base, "cell_fall", 0, 0, 1.01), "cell_rise", 1, 1, 0.97)
    assert table_changes({"inv": base}, {"inv": other})["delay"][0] == pytest.approx(-3.0)
    energy = bumped(base, "fall_power", 1, 1, 1.02)
    assert table_changes({"inv": base}, {"inv": energy})["energy"][0] == pytest.approx(2.0)


def test_change_near_zero_is_weighed_by_its_size():
    print("4 aJ on an energy of 1 aJ is +400% but weighs 40 against the 0.1 aJ floor;"
          " +3% on 2 fJ weighs 3 against 1%: the first leads")
    base = record(0.1, energy=0.002)
    base["states"]["A_none"]["tables"]["rise_power"][0][0] = 1e-6
    near_zero = bumped(base, "rise_power", 0, 0, 5.0)
    both = bumped(near_zero, "fall_power", 1, 1, 1.03)
    worst = table_changes({"inv": base}, {"inv": both})["energy"]
    assert worst[4] == pytest.approx(40.0)
    assert worst[0] == pytest.approx(400.0)
    print("a delay of 0.5 ps that moves 1% (5 fs) weighs 0.025; 0.3% of 1.32 ns weighs 0.6 and leads")
    small = record(0.1)
    small["states"]["A_none"]["tables"]["cell_rise"][0][0] = 0.0005
    moved = bumped(bumped(small, "cell_rise", 0, 0, 1.01), "cell_fall", 1, 1, 1.003)
    worst = table_changes({"inv": small}, {"inv": moved})["delay"]
    assert worst[3].startswith("cell_fall")
    assert worst[4] == pytest.approx(0.6)


def test_changes_only_on_shared_points():
    before = record(0.1)
    tables = {k: [v[0], [9.0, 9.0], v[1]] for k, v in before["states"]["A_none"]["tables"].items()}
    after = {"slews": [0.01, 0.05, 0.1], "loads": before["loads"], "states": {"A_none": {"tables": tables}}}
    print("the added slew 0.05 ns holds 9 ns and is not a point of the record before")
    assert table_changes({"inv": before}, {"inv": after})["delay"][0] == pytest.approx(0.0)


def test_no_shared_point_fails():
    with pytest.raises(ReportError, match="share no grid point"):
        table_changes({"inv": record(0.1)}, {"inv": record(0.1, slews=(0.02, 0.2))})


def test_missing_cell_or_state_fails():
    with pytest.raises(ReportError, match="inv has no record after"):
        table_changes({"inv": record(0.1)}, {})
    other = record(0.1)
    other["states"] = {"A_B1": other["states"]["A_none"]}
    with pytest.raises(ReportError, match="inv A_none has no record after"):
        table_changes({"inv": record(0.1)}, {"inv": other})


def test_time_rows_add_up():
    split = {"wall_seconds": 100.0, "workers": 8, "main_process_seconds": 5.0, "workers_outside_jobs": 40.0,
             "jobs": {"row": {"jobs": 10, "seconds": 700.0, "ngspice": {"tran": 500.0, "alter": 30.0, "op": 20.0}, "python": 150.0},
                      "capacitance": {"jobs": 2, "seconds": 50.0, "ngspice": {}, "python": 50.0},
                      "leakage": {"jobs": 1, "seconds": 10.0, "ngspice": {}, "python": 10.0}}}
    rows = dict(time_rows({"inv": {"corner": "tt", "corner_time": split}}))
    print(rows)
    assert rows["arc jobs (row): transients"] == 500.0
    assert rows["arc jobs (row): other ngspice commands (alter 30, op 20)"] == 50.0
    assert rows["arc jobs (row): Python in the workers"] == 150.0
    assert rows["capacitance jobs"] == 50.0
    assert sum(rows.values()) == pytest.approx(700 + 50 + 10 + 5 + 40)


def test_time_rows_without_a_split_fail():
    with pytest.raises(ReportError, match="no corner_time"):
        time_rows({"inv": {"corner": "tt_1p20V_25C_fresh"}})


def corner(probe, rows, planned=None):
    split = {"jobs": {"probe": {"seconds": probe}, "row": {"seconds": rows}, "extend": {"seconds": 10.0},
                      "capacitance": {"seconds": 5.0}, "leakage": {"seconds": 5.0}}}
    if planned is not None:
        return {"inv": {"core_seconds": planned, "corner": "c"}}
    return {"inv": {"corner_time": split, "corner": "c"}}


def test_release_projection_by_hand():
    print("9 supplies x (probes 6000 + 2 x refinement (2000 + 20) + 16 x 700) + 3 x 700")
    for first, second in ((6000.0, 5000.0), (5000.0, 6000.0)):
        refined = {"a": corner(first, 2000.0), "b": corner(second, 1500.0)}
        planned = {"a": corner(0, 0, planned=700.0), "b": corner(0, 0, planned=650.0)}
        found = release_projection(refined, planned)
        assert found["probes"] == 6000.0
        assert found["refinement"] == 2020.0
        assert found["table"] == 700.0
        assert found["total"] == pytest.approx(9 * (6000 + 2 * 2020 + 16 * 700) + 3 * 700)


def test_release_projection_without_a_split_fails():
    with pytest.raises(ReportError, match="no corner_time"):
        release_projection({"a": {"inv": {"corner": "c"}}}, {"a": corner(0, 0, planned=700.0)})


CI_LOG = """== make test
[ivshift] make pytest: 364.598 s wall-clock, 567.253 s user and 17.545 s system CPU
[ivshift] make sample: 1021.536 s wall-clock, 1995.342 s user and 27.619 s system CPU
== CI run time: 1904 s
"""


def test_ci_times_read(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(CI_LOG)
    times, total = ci_times(log, ["pytest", "sample"])
    assert times["sample"] == (1021.536, 1995.342, 27.619)
    assert total == 1904


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("[ivshift] make sample: 1021.536 s wall-clock, 1995.342 s user and 27.619 s system CPU\n", ""), "no time for sample"),
    (lambda text: text.replace("1995.342 s user", "lots of user"), "unparsed line"),
    (lambda text: text.replace("== CI run time: 1904 s\n", ""), "no CI run time"),
    (lambda text: text.replace("1904 s", "about 1904 s"), "unparsed line"),
])
def test_ci_log_missing_or_garbled_fails(tmp_path, change, message):
    log = tmp_path / "ci.log"
    log.write_text(change(CI_LOG))
    with pytest.raises(ReportError, match=message):
        ci_times(log, ["pytest", "sample"])


def test_ci_section_puts_runs_side_by_side(tmp_path):
    before, after = tmp_path / "before.log", tmp_path / "after.log"
    before.write_text(CI_LOG)
    after.write_text(CI_LOG.replace("1021.536 s wall-clock", "600.2 s wall-clock").replace("1904 s", "1500 s"))
    makefile = tmp_path / "Makefile"
    makefile.write_text("CI_ITEMS = pytest sample\n")
    lines = ci_section([before, after], ["aaa1111", "bbb2222"], makefile)
    print("\n".join(lines))
    assert "1904 s (31.7 minutes) at aaa1111, 1500 s (25.0 minutes) at bbb2222" in lines[2]
    assert lines[4].startswith("| item | wall-clock at aaa1111 (s) | core-seconds at aaa1111 | wall-clock at bbb2222")
    assert lines[7] == "| make sample | 1022 | 2023 | 600 | 2023 |"
    with pytest.raises(ReportError, match="2 CI logs and 1 run names"):
        ci_section([before, after], ["aaa1111"], makefile)


def test_ci_items_from_the_makefile():
    assert ci_items() == ["pytest", "sample", "aged-ci", "polarity", "paths", "inversion-ci", "study-ci", "signoff"]
