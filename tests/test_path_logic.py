# Path logic: reports, bound and sensitising vectors

import json
from pathlib import Path

import pytest

from ivshift.corners import Corner
from ivshift.kit import Kit
from ivshift.liberty import write_library
from ivshift.mapping import Netlist
from ivshift.paths import (
    PathError, Point, Report, choice_lines, choose_definition, corner_lines, error_pct, evaluate, fan_in,
    library_records, load_result, misses, parse_reports, retime, section, sensitising_vectors, worst,
)
from test_liberty import fake_results

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def cells(*names):
    kit = Kit()
    return {name: kit.cell(name) for name in names}


def path(label, *points):
    """A report from (pin, edge, cell) points, one time step apart."""
    return Report(label, points[0][0], points[-1][0],
                  [Point(pin, edge, cell, 0.1 * number) for number, (pin, edge, cell) in enumerate(points)])


def timed(*arrivals):
    return [Report(f"t{n}", "a", "y", [Point("a", "rise", "in", 0.0), Point("y", "rise", "out", arrival)])
            for n, arrival in enumerate(arrivals)]


# OpenSTA reports

def test_reports_parse():
    groups = parse_reports(read("sta_report_adder4.txt"))
    assert list(groups) == ["sum[3] rise", "sum[3] fall"]
    assert [len(reports) for reports in groups.values()] == [2, 1]
    first, second = groups["sum[3] rise"]
    assert (first.label, first.start, first.end) == ("sum[3] rise #1", "b[0]", "sum[3]")
    assert (first.start_edge, first.end_edge, first.arrival) == ("fall", "rise", 0.79214)
    assert first.stages() == [
        ("_22_", "A", "Y", "rise"), ("_23_", "B", "Y", "fall"), ("_24_", "A", "Y", "rise"), ("_26_", "A", "Y", "fall"),
        ("_29_", "A", "Y", "rise"), ("_31_", "A", "Y", "fall"), ("_34_", "A", "Y", "rise"), ("_36_", "A", "Y", "fall"),
        ("_37_", "B", "Y", "rise"),
    ]
    assert (second.start, second.start_edge, second.end_edge, second.arrival) == ("a[0]", "rise", "rise", 0.75533)
    assert [stage[0] for stage in second.stages()] == ["_23_", "_24_", "_26_", "_29_", "_31_", "_34_", "_36_", "_37_"]
    (fall,) = groups["sum[3] fall"]
    assert (fall.start, fall.end, fall.start_edge, fall.end_edge, fall.arrival) == ("b[0]", "sum[3]", "fall", "fall", 0.74842)
    assert fall.stages()[-1] == ("_37_", "B", "Y", "fall")
    print(f"adder4 report: {first.start} {first.start_edge} -> {first.end} {first.end_edge} "
          f"at {first.arrival} ns over {len(first.stages())} stages")


def test_stage_transitions():
    first = parse_reports(read("sta_report_adder4.txt"))["sum[3] rise"][0]
    print(f"stage output transitions: {first.transitions()}")
    assert first.transitions() == [0.06021, 0.09604, 0.05491, 0.04553, 0.0359, 0.04485, 0.02615, 0.04485, 0.34755]


def test_garbled_line_fails():
    with pytest.raises(PathError, match=r"unparsed line in busy rise #1: 0\.03900 +0\.54355 +0\.51$") as error:
        parse_reports(read("sta_report_garbled.txt"))
    print(f"garbled report: {error.value}")


def test_no_paths_found_is_empty():
    groups = parse_reports(read("sta_report_no_paths.txt"))
    assert list(groups) == ["v0", "v1"]
    assert groups["v0"] == []
    (report,) = groups["v1"]
    assert (report.start, report.start_edge, report.end, report.end_edge, report.arrival) == (
        "r[3]", "fall", "busy", "rise", 0.42756)
    print(f"no paths found: v0 empty, v1 {report.start} -> {report.end} at {report.arrival} ns")


def test_path_short_of_output_fails():
    with pytest.raises(PathError, match="busy fall #1 does not run from an input to an output") as error:
        parse_reports(read("sta_report_not_output.txt"))
    print(f"path short of the output: {error.value}")


# worst timed vector

@pytest.mark.parametrize("arrivals, index", [
    ((0.30, 0.42), 1),
    ((0.42, 0.30), 0),
    ((0.30, 0.42, 0.42), 1),
])
def test_worst_picks_largest(arrivals, index):
    assert worst(timed(*arrivals)) == index
    print(f"worst of {arrivals}: index {index}")


def test_worst_of_nothing_fails():
    with pytest.raises(PathError, match="no timed vector"):
        worst([])
    print("worst of no vector fails")


# error bound

@pytest.mark.parametrize("sta, spice, missed", [
    (1.1, 1.0, False),
    (0.9, 1.0, False),
    (1.1001, 1.0, True),
    (0.8999, 1.0, True),
    (1.0999, 1.0, False),
    (0.9001, 1.0, False),
])
def test_bound(sta, spice, missed):
    error = error_pct(sta, spice)
    rows = [dict(error_pct=error)]
    assert error == pytest.approx((sta - spice) * 100.0)
    assert misses(rows) == (rows if missed else [])
    print(f"OpenSTA {sta} ns against ngspice {spice} ns: {error:+.2f}%, {'miss' if missed else 'within'}")


# sensitising vectors

def mux_chain():
    """y = s ? c : (s ? b : a), with an inverter from d to z beside it.

    Both muxes share the select, so the path from b through the first mux into the A0 input of the
    second needs s high and low at once.
    """
    return Netlist(
        "chain",
        inputs=["a", "b", "c", "s", "d"],
        outputs=["y", "z"],
        instances=[
            ("_0_", "sg13g2_mux2_1", {"A0": "a", "A1": "b", "S": "s", "X": "n"}),
            ("_1_", "sg13g2_mux2_1", {"A0": "n", "A1": "c", "S": "s", "X": "y"}),
            ("_2_", "sg13g2_inv_1", {"A": "d", "Y": "z"}),
        ],
    )


MUXES = cells("sg13g2_mux2_1", "sg13g2_inv_1")


def test_true_path_vectors():
    report = path("y rise #1",
                  ("a", "rise", "in"), ("_0_/A0", "rise", "sg13g2_mux2_1"), ("_0_/X", "rise", "sg13g2_mux2_1"),
                  ("_1_/A0", "rise", "sg13g2_mux2_1"), ("_1_/X", "rise", "sg13g2_mux2_1"), ("y", "rise", "out"))
    found = sensitising_vectors(mux_chain(), MUXES, report)
    assert found == [
        ("rise", {"d": 0, "b": 0, "c": 0, "s": 0}),
        ("rise", {"d": 0, "b": 0, "c": 1, "s": 0}),
        ("rise", {"d": 0, "b": 1, "c": 0, "s": 0}),
        ("rise", {"d": 0, "b": 1, "c": 1, "s": 0}),
    ]
    print(f"a -> y: {len(found)} vectors, all with s low")


def test_false_path_has_no_vector():
    report = path("y rise #2",
                  ("b", "rise", "in"), ("_0_/A1", "rise", "sg13g2_mux2_1"), ("_0_/X", "rise", "sg13g2_mux2_1"),
                  ("_1_/A0", "rise", "sg13g2_mux2_1"), ("_1_/X", "rise", "sg13g2_mux2_1"), ("y", "rise", "out"))
    assert sensitising_vectors(mux_chain(), MUXES, report) == []
    print("b -> y through both muxes: no vector")


def test_side_mux_taking_the_edge_is_no_vector():
    # n = s ? a : b and y = s ? a : n; with s high, a reaches y through A1, not through n, although
    # every net of the path a -> n -> y switches
    netlist = Netlist(
        "bypass",
        inputs=["a", "b", "s"],
        outputs=["y"],
        instances=[
            ("_0_", "sg13g2_mux2_1", {"A0": "b", "A1": "a", "S": "s", "X": "n"}),
            ("_1_", "sg13g2_mux2_1", {"A0": "n", "A1": "a", "S": "s", "X": "y"}),
        ],
    )
    report = path("y rise #1",
                  ("a", "rise", "in"), ("_0_/A1", "rise", "sg13g2_mux2_1"), ("_0_/X", "rise", "sg13g2_mux2_1"),
                  ("_1_/A0", "rise", "sg13g2_mux2_1"), ("_1_/X", "rise", "sg13g2_mux2_1"), ("y", "rise", "out"))
    assert sensitising_vectors(netlist, MUXES, report) == []
    print("a -> n -> y while s takes a through A1: no vector")


def test_assign_read_by_a_cell():
    netlist = Netlist(
        "alias",
        inputs=["a"],
        outputs=["y", "z"],
        instances=[("_0_", "sg13g2_inv_1", {"A": "a", "Y": "n"}), ("_1_", "sg13g2_inv_1", {"A": "y", "Y": "z"})],
        assigns={"y": "n"},
    )
    inverters = cells("sg13g2_inv_1")
    for value in (0, 1):
        nets = evaluate(netlist, inverters, {"a": value})
        assert (nets["y"], nets["z"]) == (1 - value, value)
    assert fan_in(netlist, inverters, "z") == {"a"}
    print("assign y = n read by an inverter: evaluated and traced back to a")


def test_inputs_beside_the_path_held_low():
    report = path("z fall #1", ("d", "rise", "in"), ("_2_/A", "rise", "sg13g2_inv_1"),
                  ("_2_/Y", "fall", "sg13g2_inv_1"), ("z", "fall", "out"))
    found = sensitising_vectors(mux_chain(), MUXES, report)
    assert found == [("rise", {"a": 0, "b": 0, "c": 0, "s": 0})]
    print(f"d -> z: {found}")


def test_reconvergent_nand_vectors():
    # y = nand(nand(a, b), nand(a, c)) = a & (b | c); the upper nand switches only with b high, and
    # with c high the lower one falls too, which takes the last nand's other input to its controlling
    # value after the edge, so only b = 1, c = 0 carries the edge along this path alone
    netlist = Netlist(
        "nands",
        inputs=["a", "b", "c"],
        outputs=["y"],
        instances=[
            ("_0_", "sg13g2_nand2_2", {"A": "a", "B": "b", "Y": "p"}),
            ("_1_", "sg13g2_nand2_2", {"A": "a", "B": "c", "Y": "q"}),
            ("_2_", "sg13g2_nand2_2", {"A": "p", "B": "q", "Y": "y"}),
        ],
    )
    report = path("y rise #1",
                  ("a", "rise", "in"), ("_0_/A", "rise", "sg13g2_nand2_2"), ("_0_/Y", "fall", "sg13g2_nand2_2"),
                  ("_2_/A", "fall", "sg13g2_nand2_2"), ("_2_/Y", "rise", "sg13g2_nand2_2"), ("y", "rise", "out"))
    found = sensitising_vectors(netlist, cells("sg13g2_nand2_2"), report)
    assert found == [("rise", {"b": 1, "c": 0})]
    print(f"a -> nand -> nand -> y: {found}")


def test_xnor_takes_both_start_edges():
    # y = xnor(a, nand(b, c)) rises with a rising while the nand is high, and with a falling while it is low
    netlist = Netlist(
        "parity",
        inputs=["a", "b", "c"],
        outputs=["y"],
        instances=[
            ("_0_", "sg13g2_nand2_2", {"A": "b", "B": "c", "Y": "n"}),
            ("_1_", "sg13g2_xnor2_1", {"A": "a", "B": "n", "Y": "y"}),
        ],
    )
    report = path("y rise #1", ("a", "rise", "in"), ("_1_/A", "rise", "sg13g2_xnor2_1"),
                  ("_1_/Y", "rise", "sg13g2_xnor2_1"), ("y", "rise", "out"))
    found = sensitising_vectors(netlist, cells("sg13g2_nand2_2", "sg13g2_xnor2_1"), report)
    assert found == [
        ("rise", {"b": 0, "c": 0}),
        ("rise", {"b": 0, "c": 1}),
        ("rise", {"b": 1, "c": 0}),
        ("fall", {"b": 1, "c": 1}),
    ]
    print(f"a -> xnor -> y: {found}")


# loops

def test_loop_fails():
    netlist = Netlist(
        "ring",
        inputs=["a"],
        outputs=["y"],
        instances=[
            ("_0_", "sg13g2_inv_1", {"A": "m", "Y": "y"}),
            ("_1_", "sg13g2_inv_1", {"A": "y", "Y": "m"}),
        ],
    )
    with pytest.raises(PathError, match="a loop or an undriven net at _0_, _1_") as error:
        evaluate(netlist, cells("sg13g2_inv_1"), {"a": 0})
    print(f"ring of inverters: {error.value}")


# stored paths

def test_retime_without_stored_paths_fails(tmp_path):
    with pytest.raises(PathError, match="not found") as error:
        retime("tt_1p20V_25C_fresh", CASES / "mapped_no_cell.lib", tmp_path)
    print(f"no stored paths: {error.value}")


def test_retime_of_garbled_paths_fails(tmp_path):
    folder = tmp_path / "paths" / "tt_1p20V_25C_fresh"
    folder.mkdir(parents=True)
    (folder / "paths.json").write_text('{"corner": "tt_1p20V_25C_fresh", "paths": [')
    with pytest.raises(PathError, match="unreadable") as error:
        retime("tt_1p20V_25C_fresh", CASES / "mapped_no_cell.lib", tmp_path)
    print(f"garbled stored paths: {error.value}")


@pytest.mark.parametrize("text, message", [
    (None, "not found"), ('{"corner": "tt_1p20V_25C_fresh"}', "unreadable"),
    ('{"corner": "tt_1p20V_25C_fresh", "paths": [{"error_pct": 1.0, "transitions": []}]}', "unreadable"),
])
def test_results_page_needs_paths(tmp_path, text, message):
    folder = tmp_path / "paths" / "tt_1p20V_25C_fresh"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "paths.json").write_text(text)
    with pytest.raises(PathError, match=message) as error:
        load_result(tmp_path, "tt_1p20V_25C_fresh")
    print(f"results page: {error.value}")


# the records that wrote a library

TT = Corner.parse("tt_1p20V_25C_fresh")


def stored(root, mode, results):
    folder = root / "char" / TT.name / mode
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in results.items():
        (folder / f"{name}.json").write_text(json.dumps(data))


@pytest.mark.parametrize("definition", ["transition", "midpoint", "swing"])
def test_records_of_a_library_are_found(tmp_path, definition):
    results = fake_results()
    liberty = write_library(TT, results, tmp_path / "tt.lib", capacitance=definition)
    other = fake_results()
    other["sg13g2_inv_1"]["capacitance"]["A"][f"rise_{definition}"] = 0.0031
    stored(tmp_path, "planned", other)
    stored(tmp_path, "refined", results)
    found, written = library_records(TT, liberty, tmp_path)
    print(f"records found: {sorted(found)}, written with {written}, inv_1 A {found['sg13g2_inv_1']['capacitance']['A']}")
    assert found == results and written == definition


@pytest.mark.parametrize("change", ["none stored", "other capacitance", "no midpoint charge", "garbled"])
def test_records_that_did_not_write_the_library_fail(tmp_path, change):
    results = fake_results()
    liberty = write_library(TT, results, tmp_path / "tt.lib")
    if change == "other capacitance":
        for definition in ("transition", "midpoint", "swing"):
            results["sg13g2_nand2_2"]["capacitance"]["B"][f"fall_{definition}"] = 0.00401
    if change == "no midpoint charge":
        del results["sg13g2_nand2_2"]["capacitance"]["B"]["rise_midpoint"]
    if change != "none stored":
        stored(tmp_path, "planned", results)
    if change == "garbled":
        (tmp_path / "char" / TT.name / "planned" / "sg13g2_inv_1.json").write_text("{\"capacitance\": ")
    with pytest.raises(PathError, match="unreadable" if change == "garbled" else "no records under") as error:
        library_records(TT, liberty, tmp_path)
    print(f"{change}: {error.value}")


# results page

def stored_row(design, errors, transitions):
    """A stored path whose error by definition is errors (transition, midpoint, swing), written with the first."""
    definitions = {d: {"sta_ns": 1.0 + e / 100, "error_pct": e} for d, e in zip(("transition", "midpoint", "swing"), errors)}
    return {"design": design, "start": "a", "start_edge": "rise", "end": "y", "end_edge": "fall", "stages": 2,
            "false_paths": 0, "graph_ns": 1.0, "sta_ns": 1.0 + errors[0] / 100, "spice_ns": 1.0,
            "error_pct": errors[0], "definitions": definitions, "transitions": transitions}


def stored_corner(corner, rows, definition="transition"):
    return {"corner": corner, "commit": "abc1234", "date": "today", "workers": 2, "core_seconds": 10,
            "library": "tt.lib", "definition": definition, "libraries": {}, "bound_pct": 10.0, "paths": rows,
            "slew_ns": 0.174, "load_pf": 0.039}


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_corner_lines_pick_each_worst(order):
    rows = [stored_row("first", (-4.5, 2.0, 8.0), [0.03, 0.05]), stored_row("second", (4.0, -2.5, -9.0), [0.07])]
    if order == "reversed":
        rows.reverse()
    summary = corner_lines(stored_corner("tt_1p20V_25C_fresh", rows))[2]
    print(summary)
    assert "over the input's own transition -4.50% (first, a to y fall)" in summary
    assert "to the input's threshold at the FO4 transition -2.50% (second, a to y fall)" in summary
    assert "over the whole swing -9.00% (second, a to y fall)" in summary
    assert "2 of 2 paths are within 10%" in summary
    assert "0.0300 to 0.0700 ns, median 0.0500 ns" in summary


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_choice_takes_the_smaller_worst_over_every_corner(order):
    # the midpoint definition is best at the first corner, the transition one over both
    first = stored_corner("tt_1p20V_25C_fresh", [stored_row("a", (-3.0, 1.0, 8.0), [0.03])])
    second = stored_corner("tt_0p55V_25C_fresh", [stored_row("b", (2.0, -3.5, 9.0), [0.5])])
    results = [first, second] if order == "as listed" else [second, first]
    best, worst = choose_definition(results)
    print(f"{order}: {best}, worst {worst}")
    assert best == "transition"
    assert worst == {"transition": 3.0, "midpoint": 3.5, "swing": 9.0}


def test_optimistic_path_counts_by_its_size():
    # -3.1% optimistic against +3.0% pessimistic: the pessimistic definition is chosen, and the sign is shown
    corner = stored_corner("tt_1p20V_25C_fresh", [stored_row("a", (-3.1, 3.0, 5.0), [0.03])])
    best, table = choice_lines([corner])
    print("\n".join(table))
    assert best == "midpoint"
    assert "-3.10% (a, a to y fall)" in table[2] and "+3.00% (a, a to y fall)" in table[2]


@pytest.mark.parametrize("written", ["transition", "midpoint"])
def test_section_fails_when_the_libraries_hold_another_definition(tmp_path, written):
    rows = [stored_row("a", (-3.0, 1.0, 8.0), [0.03])]
    for corner in ("tt_1p20V_25C_fresh", "tt_0p55V_25C_fresh"):
        folder = tmp_path / "paths" / corner
        folder.mkdir(parents=True)
        (folder / "paths.json").write_text(json.dumps(stored_corner(corner, rows, written)))
    sources = [(tmp_path, "tt_1p20V_25C_fresh"), (tmp_path, "tt_0p55V_25C_fresh")]
    if written == "midpoint":
        lines, corners = section(sources)
        print("\n".join(lines[:12]))
        assert corners == ["tt_1p20V_25C_fresh", "tt_0p55V_25C_fresh"]
    else:
        with pytest.raises(PathError, match="the timed paths choose midpoint") as error:
            section(sources)
        print(f"written with another definition: {error.value}")
