# Temperature inversion: turning points from the libraries and from a dense sweep

from pathlib import Path

import numpy as np
import pytest

from ivshift import inversion
from ivshift.char.plan import read_plan
from ivshift.inversion import BOUND_C, InversionError, compare, default_delays, fitted_turns, swept_turns

LIBRARY_TEMPERATURES = [-40.0, 0.0, 25.0, 55.0, 85.0, 125.0]
SWEEP = list(np.arange(-40.0, 125.0 + 1e-9, 2.5))


def curve(minimum, temperatures, depth=0.002):
    """A delay in ns with one minimum, not a polynomial, so that the fit's spline does not hold it exactly."""
    t = np.asarray(temperatures, dtype=float)
    return 0.1 * (1 + depth * np.cosh((t - minimum) / 60.0))


def test_fitted_minimum_within_half_a_degree():
    for minimum in (12.0, 37.5, 71.0):
        found = fitted_turns(LIBRARY_TEMPERATURES, curve(minimum, LIBRARY_TEMPERATURES))
        swept = swept_turns(SWEEP, curve(minimum, SWEEP))
        print(f"minimum at {minimum} C: fit {found}, sweep {swept}")
        assert found["minima"] == [pytest.approx(minimum, abs=0.5)]
        assert swept["minima"] == [pytest.approx(minimum, abs=0.5)]
        assert found["maxima"] == [] and swept["maxima"] == []


def test_no_sign_change_reports_none_and_the_slope():
    rising = 0.1 + 2e-5 * np.asarray(LIBRARY_TEMPERATURES)
    found = fitted_turns(LIBRARY_TEMPERATURES, rising)
    print("monotonic rising delay:", found)
    assert found == {"minima": [], "maxima": [], "slope": "+"}
    falling = fitted_turns(LIBRARY_TEMPERATURES, rising[::-1].copy())
    assert falling["slope"] == "-"
    assert swept_turns(SWEEP, 0.1 - 2e-5 * np.asarray(SWEEP)) == {"minima": [], "maxima": [], "slope": "-"}


def test_a_maximum_is_not_an_inversion_point():
    hump = [-d for d in curve(40.0, LIBRARY_TEMPERATURES)]
    found = fitted_turns(LIBRARY_TEMPERATURES, hump)
    print("a delay maximum:", found)
    assert found["minima"] == []
    assert len(found["maxima"]) == 1
    assert swept_turns(SWEEP, [-d for d in curve(40.0, SWEEP)])["minima"] == []


def test_swapped_rise_and_fall_edges_fail():
    # sg13g2_inv_1 at 1.20 V turns 17 C apart on its two edges
    rise = fitted_turns(LIBRARY_TEMPERATURES, curve(25.0, LIBRARY_TEMPERATURES))
    fall = fitted_turns(LIBRARY_TEMPERATURES, curve(42.0, LIBRARY_TEMPERATURES))
    rise_swept = swept_turns(SWEEP, curve(25.0, SWEEP))
    fall_swept = swept_turns(SWEEP, curve(42.0, SWEEP))
    assert compare(rise, rise_swept)[0] and compare(fall, fall_swept)[0]
    print("rise against the fall sweep:", compare(rise, fall_swept))
    assert not compare(rise, fall_swept)[0]
    assert not compare(fall, rise_swept)[0]


@pytest.mark.parametrize("offset, passes", [(5.1, False), (4.9, True), (-5.1, False), (-4.9, True)])
def test_bound_just_past_and_inside(offset, passes):
    swept = {"minima": [30.0], "maxima": [], "slope": None}
    fitted = {"minima": [30.0 + offset], "maxima": [], "slope": None}
    result = compare(fitted, swept)
    print(f"{offset:+} C against a {BOUND_C} C bound:", result)
    assert result[0] is passes
    assert result[1] == pytest.approx(offset)


def test_worst_of_two_turning_points_in_both_orders():
    swept = {"minima": [10.0], "maxima": [80.0], "slope": None}
    for minimum, maximum in ((12.0, 86.0), (16.0, 82.0)):
        result = compare({"minima": [minimum], "maxima": [maximum], "slope": None}, swept)
        print(minimum, maximum, result)
        assert result[1] == pytest.approx(6.0)
        assert not result[0]


def test_a_turning_point_the_sweep_lacks_fails():
    result = compare({"minima": [30.0], "maxima": [], "slope": None}, {"minima": [], "maxima": [], "slope": "+"})
    print(result)
    assert not result[0] and "1 minima" in result[2]
    assert not compare({"minima": [], "maxima": [], "slope": "+"}, {"minima": [], "maxima": [], "slope": "-"})[0]


LIBRARY = """library (demo) {
  cell (sg13g2_inv_1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("0.0186, 0.174, 0.4851");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.01, 0.02, 0.03", "0.04, 0.05, 0.06", "0.07, 0.08, 0.095");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.174, 0.4851");
          index_2 ("0.001, 0.039, 0.3");
          values ("0.011, 0.021, 0.031", "0.041, 0.051, 0.061", "0.071, 0.081, 0.099");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (t) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("1, 1", "1, 1");
        }
        cell_fall (t) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.039");
          values ("1, 1", "1, 1");
        }
      }
    }
  }
}
"""


def test_default_arcs_read_at_the_point_and_off_the_grid(tmp_path):
    path = tmp_path / "demo.lib"
    path.write_text(LIBRARY)
    delays = default_delays(path)
    print("at the reference point:", delays)
    assert delays == {("sg13g2_inv_1", "A", "Y", "cell_rise"): pytest.approx(0.05),
                      ("sg13g2_inv_1", "A", "Y", "cell_fall"): pytest.approx(0.051)}
    # off the grid on both axes, in the last interval of each, on a table whose corners all differ
    slew, load = 0.4, 0.2
    u, v = (slew - 0.174) / (0.4851 - 0.174), (load - 0.039) / (0.3 - 0.039)
    by_hand = 0.05 * (1 - u) * (1 - v) + 0.08 * u * (1 - v) + 0.06 * (1 - u) * v + 0.095 * u * v
    assert default_delays(path, (slew, load))[("sg13g2_inv_1", "A", "Y", "cell_rise")] == pytest.approx(by_hand)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace('"0.04, 0.05, 0.06"', '"0.04, 0.05"'), r"demo.lib: sg13g2_inv_1 A to Y cell_rise"),
    (lambda t: t.replace("library (demo) {", "library (demo) {{"), r"demo.lib: does not parse"),
    (lambda t: t.replace("cell_fall (t) {\n          index_1 (\"0.0186, 0.174, 0.4851\");", "cell_fall (t) {"),
     r"demo.lib: sg13g2_inv_1 A to Y cell_fall has no readable table"),
    (lambda t: t.replace('index_2 ("0.001, 0.039, 0.3");', 'index_2 ("0.05, 0.1, 0.3");', 1),
     r"does not reach 0.174 ns, 0.039 pF"),
])
def test_garbled_table_fails_naming_it(tmp_path, change, message):
    path = tmp_path / "demo.lib"
    path.write_text(change(LIBRARY))
    with pytest.raises(InversionError, match=message):
        default_delays(path)


def test_missing_temperature_library_fails_naming_it(tmp_path):
    (tmp_path / "lib").mkdir()
    for temperature in (-40, 0, 25, 55, 85):
        (inversion.library_path(tmp_path, "tt", 1.2, temperature)).write_text(LIBRARY)
    with pytest.raises(InversionError, match=r"ivshift_tt_1p20V_125C_fresh.lib: no such library"):
        inversion.library_curves(tmp_path, "tt", 1.2)


def outcome(rows, repeatable=True):
    return {
        "supply": "tt_1p20V", "vdd": 1.2, "commit": "abc1234", "date": "2026-12-22 02:00 UTC", "workers": 8,
        "sweeps": [{"setting": "libraries", "runs": 4958, "core_seconds": 251.0},
                   {"setting": "4x steps, trtol 1", "runs": 4958, "core_seconds": 990.0}],
        "repeats": [{"from": "libraries", "to": "4x steps, trtol 1", "move": 0.4 if repeatable else 2.5,
                     "changed": None}],
        "repeatable": repeatable, "rows": rows,
        "held": {"setting": "60000 steps, trtol 1", "runs": 12, "core_seconds": 38.0,
                 "temperatures": [-40.0, 0.0, 25.0, 55.0, 85.0, 125.0]},
    }


def row(cell, pin, edge, fitted, swept):
    passes, error, reason = compare(fitted, swept)
    return {"cell": cell, "pin": pin, "output": "Y", "edge": edge, "fitted": fitted, "swept": swept,
            "passes": passes, "error": error, "reason": reason, "spread_pct": 1.45, "held_library_pct": 0.0199,
            "held_sweep_pct": -0.0199, "fitted_exact": swept}


def test_misses_stand_on_pending_by_cell_arc_edge_and_supply(tmp_path):
    rows = [row("sg13g2_inv_1", "A", "cell_fall", {"minima": [22.9], "maxima": [], "slope": None},
                {"minima": [25.0], "maxima": [], "slope": None}),
            row("sg13g2_inv_1", "A", "cell_rise", {"minima": [], "maxima": [50.4], "slope": None},
                {"minima": [], "maxima": [42.5], "slope": None})]
    pending = inversion.pending_rows(outcome(rows))
    print(pending)
    assert pending == [("inversion:tt_1p20V:sg13g2_inv_1/A/cell_rise",
                        "+7.90 C, past 5 C: libraries maximum 50.4 C, sweep maximum 42.5 C")]
    assert inversion.pending_rows(outcome(rows[:1], repeatable=False))[0][0] == "inversion:tt_1p20V:sweep"
    (tmp_path / "inversion").mkdir()
    inversion.result_path(tmp_path, "tt_1p20V").write_text(__import__("json").dumps(outcome(rows)))
    listing = tmp_path / "pending"
    listing.write_text("design:inversion  not built whole\n")
    with pytest.raises(InversionError, match="inversion:tt_1p20V:sg13g2_inv_1/A/cell_rise misses but is not a row"):
        inversion.section(tmp_path, ["tt_1p20V"], listing)
    listing.write_text("inversion:tt_1p20V:sg13g2_inv_1/A/cell_rise  +7.90 C\n")
    text = "\n".join(inversion.section(tmp_path, ["tt_1p20V"], listing))
    print(text)
    assert ("| sg13g2_inv_1 | A to Y | cell_rise | 1.45% | maximum 50.4 C | maximum 42.5 C | +7.9 C, misses | "
            "maximum 42.5 C | +0.020%, -0.020% |") in text
    assert "1 of 2 edges lie within 5 C" in text
    assert "The 1 ps runs at the library temperatures: 12 runs, 38 core-seconds." in text
    # a last sweep at 60,000 steps holds the 1 ps runs itself, and no separate runs are named
    inversion.result_path(tmp_path, "tt_1p20V").write_text(__import__("json").dumps({**outcome(rows), "held": None}))
    assert "The 1 ps runs at the library temperatures" not in "\n".join(inversion.section(tmp_path, ["tt_1p20V"], listing))
    with pytest.raises(InversionError, match="no inversion run of supply tt_0p55V"):
        inversion.section(tmp_path, ["tt_0p55V"], listing)
    with pytest.raises(InversionError, match="no pending list"):
        inversion.section(tmp_path, ["tt_1p20V"], tmp_path / "nopending")


def test_sweep_temperatures_every_two_and_a_half_degrees():
    temperatures = inversion.sweep_temperatures()
    assert temperatures[0] == -40.0 and temperatures[-1] == 125.0 and len(temperatures) == 67
    assert all(b - a == pytest.approx(2.5) for a, b in zip(temperatures[:-1], temperatures[1:]))


def test_missing_sizing_fails_naming_it(tmp_path):
    with pytest.raises(InversionError, match=r"ivshift_tt_0p55V.sizing.json: no sizing of supply tt_0p55V"):
        inversion.sizing_record(tmp_path, "tt", 0.55)
    (tmp_path / "plan").mkdir()
    (tmp_path / "plan" / "ivshift_tt_0p55V.sizing.json").write_text('{"span_ns": 9700}')
    with pytest.raises(InversionError, match="unreadable sizing"):
        inversion.sizing_record(tmp_path, "tt", 0.55)


def test_largest_move_between_sweeps_in_both_orders():
    key = ("sg13g2_inv_1", "A", "Y", "cell_fall")
    other = ("sg13g2_inv_1", "A", "Y", "cell_rise")
    first = {"temperatures": SWEEP, "curves": {key: list(curve(25.0, SWEEP)), other: list(curve(60.0, SWEEP))}}
    second = {"temperatures": SWEEP, "curves": {key: list(curve(25.8, SWEEP)), other: list(curve(61.5, SWEEP))}}
    for a, b in ((first, second), (second, first)):
        move, changed = inversion.largest_move(a, b)
        print("largest move", move)
        assert move == pytest.approx(1.5, abs=0.05) and changed is None
    flat = {"temperatures": SWEEP, "curves": {key: list(0.1 + 1e-5 * np.asarray(SWEEP)), other: second["curves"][other]}}
    assert inversion.largest_move(first, flat) == (None, key)


@pytest.mark.parametrize("library, sweep, spread, missed", [
    (0.0201, 0.0, 1.99, ["library"]), (0.0199, -0.0201, 1.99, ["sweep"]), (-0.0201, 0.0201, 1.99, ["library", "sweep"]),
    (0.0201, 0.0201, 2.0, []), (0.0199, -0.0199, 1.0, []),
])
def test_flat_edges_held_to_the_1ps_run(library, sweep, spread, missed):
    entry = row("sg13g2_inv_1", "A", "cell_rise", {"minima": [], "maxima": [42.5], "slope": None},
                {"minima": [], "maxima": [42.5], "slope": None})
    entry.update(held_library_pct=library, held_sweep_pct=sweep, spread_pct=spread)
    found = inversion.held_misses(entry)
    print(f"library {library}%, sweep {sweep}%, spread {spread}%:", found)
    assert [which for which, _ in found] == missed
    keys = [key for key, _ in inversion.pending_rows(outcome([entry]))]
    assert keys == [f"inversion:tt_1p20V:held:{which}:sg13g2_inv_1/A/cell_rise" for which in missed]


def test_worst_error_against_the_1ps_run_in_both_orders():
    assert inversion.worst_pct([1.0002, 0.9997], [1.0, 1.0]) == pytest.approx(-0.03)
    assert inversion.worst_pct([0.9997, 1.0002], [1.0, 1.0]) == pytest.approx(-0.03)
    assert inversion.worst_pct([1.0004, 0.9997], [1.0, 1.0]) == pytest.approx(0.04)


def test_turning_points_of_the_sweep_against_batch_ngspice(tmp_path):
    """A second simulation of the sweep's turning points: sg13g2_inv_1 at tt 1.20 V, 0.174 ns into 0.039 pF,
    one batch ngspice process per edge and temperature with every value written in."""
    import json
    from dataclasses import replace
    from ivshift.char.bench import batch_edge, written_deck
    from ivshift.char.corner import Setup
    from ivshift.char.measure import output_edge
    from ivshift.runs import Pool

    temperatures = [20.0 + 2.5 * i for i in range(12)]
    (tmp_path / "plan").mkdir()
    (tmp_path / "plan" / "ivshift_tt_1p20V.sizing.json").write_text(
        json.dumps({"span_ns": 60.0, "steps": {"sg13g2_inv_1": 25}}))
    with Pool(2, root=tmp_path / "run") as pool:
        engine = inversion.run_sweep(tmp_path, "tt", 1.2, ["sg13g2_inv_1"], pool, 24_000, temperatures=temperatures)
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=tmp_path / "batch")
    state = setup.states["sg13g2_inv_1"][0]
    folder = tmp_path / "batch" / "run"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(Path(setup.kit.spiceinit).read_text() + "\nset num_threads=1\n")
    batch = {"cell_rise": [], "cell_fall": []}
    for temperature in temperatures:
        job = replace(setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 24_000, trtol=1), temperature=temperature)
        for start_high in (False, True):
            edge = output_edge(job.sense, start_high)
            figures, _ = batch_edge(written_deck(setup, job, 0.039, start_high), folder, setup.kit)
            batch[f"cell_{edge}"].append(figures[f"delay_{'fall' if start_high else 'rise'}_{edge}"] * 1e9)
    for edge in ("cell_rise", "cell_fall"):
        ours = swept_turns(temperatures, engine["curves"][("sg13g2_inv_1", "A", "Y", edge)])
        theirs = swept_turns(temperatures, batch[edge])
        print(edge, "engine", ours, "batch", theirs)
        assert ours["minima"] == pytest.approx(theirs["minima"], abs=0.5)
        assert ours["maxima"] == pytest.approx(theirs["maxima"], abs=0.5)
    fall = swept_turns(temperatures, batch["cell_fall"])
    rise = swept_turns(temperatures, batch["cell_rise"])
    # the fall edge has its minimum and the rise edge its maximum, about 17 C apart (design review L4)
    assert len(fall["minima"]) == 1 and len(rise["maxima"]) == 1
    assert 10.0 < rise["maxima"][0] - fall["minima"][0] < 25.0


def test_misses_against_the_list_in_both_directions():
    rows = [("inversion:tt_1p20V:sg13g2_inv_1/A/cell_rise", "+7.5 C"),
            ("inversion:tt_1p20V:held:sweep:sg13g2_inv_1/A/cell_fall", "+0.03%")]
    keys = {"inversion:tt_1p20V:sg13g2_inv_1/A/cell_rise", "inversion:tt_1p20V:held:library:sg13g2_inv_1/A/cell_rise",
            "inversion:tt_1p20V:sg13g2_nand2_2/A/cell_rise", "inversion:tt_0p90V:sg13g2_inv_1/A/cell_rise",
            "design:inversion"}
    unlisted, stale = inversion.against_list(rows, keys, "tt_1p20V", ["sg13g2_inv_1"])
    print(unlisted, stale)
    # the other cell's and the other supply's rows lie outside the run
    assert unlisted == ["inversion:tt_1p20V:held:sweep:sg13g2_inv_1/A/cell_fall"]
    assert stale == ["inversion:tt_1p20V:held:library:sg13g2_inv_1/A/cell_rise"]
    assert inversion.against_list(rows, {key for key, _ in rows}, "tt_1p20V", ["sg13g2_inv_1"]) == ([], [])
    assert inversion.in_scope("inversion:tt_1p20V:sweep", "tt_1p20V", ["sg13g2_inv_1"])
    assert not inversion.in_scope("inversion:tt_1p20Vx:sweep", "tt_1p20V", ["sg13g2_inv_1"])


SUPPLY_PLAN = """supply = "tt_1p20V"
span_ns = 72
held = ["sg13g2_inv_1"]

[steps]
sg13g2_inv_1 = 25
sg13g2_nand2_2 = 400

[trtol]
sg13g2_nand2_2 = 1

[grid.sg13g2_inv_1]
slews = [0.0186, 0.174, 6.0]
loads = [0.001, 0.039, 0.3]

[grid.sg13g2_nand2_2]
slews = [0.0186, 0.174, 0.5, 6.0]
loads = [0.001, 0.039, 0.3]
"""


def test_case_plans_written_from_a_supply_plan(tmp_path):
    (tmp_path / "plan").mkdir()
    (tmp_path / "plan" / "ivshift_tt_1p20V.0123456789abcdef.plan.toml").write_text(SUPPLY_PLAN)
    (tmp_path / "plan" / "ivshift_tt_1p20V.sizing.json").write_text(
        '{"span_ns": 72, "steps": {"sg13g2_inv_1": 25, "sg13g2_nand2_2": 400}, "trtol": {"sg13g2_nand2_2": 1}}')
    written = inversion.write_case(tmp_path, tmp_path / "case", "tt", 1.2, ["sg13g2_inv_1", "sg13g2_nand2_2"])
    assert len(written) == 7
    plan = read_plan(tmp_path / "case", "tt_1p20V_85C_fresh")
    print(plan)
    assert plan["held"] == ["sg13g2_inv_1"] and plan["trtol"] == {"sg13g2_nand2_2": 1} and plan["span_ns"] == 72
    assert plan["grids"]["sg13g2_nand2_2"]["slews"] == [0.0186, 0.174, 0.5, 6.0]
    # the case's sizing reads as a release's does
    (tmp_path / "ci" / "plan").mkdir(parents=True)
    (tmp_path / "case" / "ivshift_tt_1p20V.sizing.json").rename(tmp_path / "ci" / "plan" / "ivshift_tt_1p20V.sizing.json")
    assert inversion.sizing_record(tmp_path / "ci", "tt", 1.2)[1:] == (
        72.0, {"sg13g2_inv_1": 25, "sg13g2_nand2_2": 400}, {"sg13g2_nand2_2": 1})
    with pytest.raises(InversionError, match="no grid or step count for sg13g2_xnor2_1"):
        inversion.write_case(tmp_path, tmp_path / "case", "tt", 1.2, ["sg13g2_xnor2_1"])
    (tmp_path / "plan" / "ivshift_tt_1p20V.0123456789abcdef.plan.toml").write_text("supply = [")
    with pytest.raises(InversionError, match="unreadable supply plan"):
        inversion.write_case(tmp_path, tmp_path / "case", "tt", 1.2, ["sg13g2_inv_1"])
    with pytest.raises(InversionError, match="no supply plan of tt_0p90V"):
        inversion.write_case(tmp_path, tmp_path / "case", "tt", 0.9, ["sg13g2_inv_1"])
