# Liberty writer, corner names and netlists

import subprocess

import numpy as np
import pytest

from ivshift.ageing import header_note
from ivshift.char.corner import matches_reference
from ivshift.corners import Corner, CornerError
from ivshift.kit import Kit
from ivshift.liberty import CAPACITANCE_KEYS, DEFINITION, read_back, write_library
from ivshift.netlist import pmos_devices, read_shifts, write_netlist

SLEWS = [0.02, 0.1, 0.5]
LOADS = [0.001, 0.01, 0.1]


def fake_results():
    """Made-up tables whose entries all differ, for the writer alone."""
    kit = Kit()
    results = {}
    for offset, name in enumerate(("sg13g2_inv_1", "sg13g2_nand2_2")):
        cell = kit.cell(name)
        states = {}
        for number, pin in enumerate(cell.inputs):
            base = np.add.outer(np.array(SLEWS), 10 * np.array(LOADS)) + 0.01 * (number + offset)
            tables = {
                "cell_rise": base, "cell_fall": 0.9 * base, "rise_transition": 0.3 * base,
                "fall_transition": 0.25 * base, "rise_power": 0.001 + 0 * base, "fall_power": 0.002 + 0 * base,
            }
            side = {p: 1 for p in cell.inputs if p != pin}
            states[f"{pin}_side"] = {
                "pin": pin, "output": cell.outputs[0], "side": side, "sense": "negative_unate",
                "tables": {k: v.tolist() for k, v in tables.items()},
            }
        results[name] = {
            "slews": SLEWS, "loads": LOADS, "states": states,
            "capacitance": {p: {"rise_transition": 0.003, "fall_transition": 0.004, "rise_midpoint": 0.0025,
                                "fall_midpoint": 0.0027, "rise_swing": 0.0036, "fall_swing": 0.0038}
                            for p in cell.inputs},
            "leakage": [{"state": s, "power": 10.0 + i} for i, s in enumerate(cell.states())],
        }
    return results


def test_written_library_reads_back(tmp_path):
    path = write_library("tt_1p20V_25C_fresh", fake_results(), tmp_path / "fake.lib")
    library = read_back(path)
    assert str(library.args[0]) == "ivshift_tt_1p20V_25C_fresh"
    assert float(library["nom_voltage"]) == 1.2
    template = library.get_groups("lu_table_template")[0]
    assert str(template.args[0]) == "delay_template_3x3"
    cells = {str(c.args[0]): c for c in library.get_groups("cell")}
    nand = cells["sg13g2_nand2_2"]
    output = [p for p in nand.get_groups("pin") if str(p.args[0]) == "Y"][0]
    assert str(output["function"]).strip('"') == "!(A&B)"
    timing = output.get_groups("timing")
    assert [str(t["related_pin"]).strip('"') for t in timing] == ["A", "B"]
    values = timing[1].get_group("cell_rise").get_array("values")
    assert values[2][1] == pytest.approx(0.5 + 0.1 + 0.02)
    leakage = nand.get_groups("leakage_power")
    assert [str(l["when"]).strip('"') for l in leakage] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert float(nand["cell_leakage_power"]) == pytest.approx(11.5)
    rise, fall = (fake_results()["sg13g2_nand2_2"]["capacitance"]["A"][key] for key in CAPACITANCE_KEYS[DEFINITION])
    pin = [p for p in nand.get_groups("pin") if str(p.args[0]) == "A"][0]
    print(f"written with the {DEFINITION} capacitance: rise {pin['rise_capacitance']}, fall {pin['fall_capacitance']}")
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)
    assert float(pin["capacitance"]) == pytest.approx((rise + fall) / 2)


@pytest.mark.parametrize("definition, rise, fall", [
    ("transition", 0.003, 0.004), ("midpoint", 0.0025, 0.0027), ("swing", 0.0036, 0.0038),
])
def test_each_definition_writes_its_own_charge(tmp_path, definition, rise, fall):
    path = write_library("tt_1p20V_25C_fresh", fake_results(), tmp_path / "copy.lib", capacitance=definition)
    cells = {str(c.args[0]): c for c in read_back(path).get_groups("cell")}
    pin = [p for p in cells["sg13g2_inv_1"].get_groups("pin") if str(p.args[0]) == "A"][0]
    print(f"{definition} copy: rise {pin['rise_capacitance']}, fall {pin['fall_capacitance']}")
    assert (float(pin["rise_capacitance"]), float(pin["fall_capacitance"])) == (rise, fall)
    assert float(pin["capacitance"]) == pytest.approx((rise + fall) / 2)


def test_unknown_definition_fails(tmp_path):
    with pytest.raises(KeyError, match="nokind"):
        write_library("tt_1p20V_25C_fresh", fake_results(), tmp_path / "copy.lib", capacitance="nokind")


def test_transition_just_past_the_slew_index_fails(tmp_path):
    results = fake_results()
    table = results["sg13g2_nand2_2"]["states"]["B_side"]["tables"]["fall_transition"]
    table[2][2] = 0.5
    write_library("tt_1p20V_25C_fresh", results, tmp_path / "inside.lib")
    table[2][2] = 0.50001
    print("fall_transition of 0.50001 ns against a slew index ending at 0.5 ns")
    with pytest.raises(ValueError, match=r"sg13g2_nand2_2, arc B_side: fall_transition reaches 0.50001 ns"):
        write_library("tt_1p20V_25C_fresh", results, tmp_path / "past.lib")


def regrid(record, slews, loads):
    """A record moved onto another grid, its tables made up afresh with entries that all differ."""
    for number, state in enumerate(record["states"].values()):
        base = np.add.outer(np.array(slews), 10 * np.array(loads)) + 0.01 * number
        for quantity, share in (("cell_rise", 1), ("cell_fall", 0.9), ("rise_transition", 0.2),
                                ("fall_transition", 0.18)):
            state["tables"][quantity] = (share * base).tolist()
        for quantity in ("rise_power", "fall_power"):
            state["tables"][quantity] = (0.001 + 0 * base).tolist()
    record.update(slews=slews, loads=loads)


def own_grids(tmp_path):
    """sg13g2_inv_1 on 3x3, sg13g2_nand2_2 on 4x3 with other loads: each cell on its own grid."""
    results = fake_results()
    regrid(results["sg13g2_nand2_2"], [0.02, 0.06, 0.2, 0.5], [0.002, 0.02, 0.1])
    return write_library("tt_1p20V_25C_fresh", results, tmp_path / "own.lib")


def test_each_cell_carries_its_own_grid(tmp_path):
    library = read_back(own_grids(tmp_path))
    templates = sorted(str(t.args[0]) for t in library.get_groups("lu_table_template"))
    assert templates == ["delay_template_3x3", "delay_template_4x3"]
    cells = {str(c.args[0]): c for c in library.get_groups("cell")}
    for name, template, slews in (("sg13g2_inv_1", "delay_template_3x3", SLEWS),
                                  ("sg13g2_nand2_2", "delay_template_4x3", [0.02, 0.06, 0.2, 0.5])):
        output = [p for p in cells[name].get_groups("pin") if str(p.args[0]) == "Y"][0]
        table = output.get_groups("timing")[0].get_group("cell_rise")
        print(f"{name}: {table.args[0]}, index_1 {table.get_array('index_1')[0]}")
        assert str(table.args[0]) == template
        assert list(table.get_array("index_1")[0]) == pytest.approx(slews)


@pytest.mark.parametrize("order", ["shorter index first", "shorter index last"])
def test_default_max_transition_is_the_shortest_index_end(tmp_path, order):
    """Each cell's index ends at or past the corner's reach; the library states the smallest last slew."""
    results = fake_results()
    regrid(results["sg13g2_nand2_2"], [0.02, 0.06, 0.2, 0.7], LOADS)
    if order == "shorter index last":
        results = dict(reversed(list(results.items())))
    library = read_back(write_library("tt_1p20V_25C_fresh", results, tmp_path / "ends.lib"))
    print(f"default_max_transition {library['default_max_transition']}, ends {SLEWS[-1]} and 0.7")
    assert float(library["default_max_transition"]) == SLEWS[-1] != 0.7


def test_own_grids_read_by_opensta_and_yosys(tmp_path):
    path = own_grids(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(sta.stdout.strip(), sta.stderr.strip())
    assert sta.returncode == 0 and "cells 2" in sta.stdout
    assert "warning" not in (sta.stdout + sta.stderr).lower()
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}; select -list =*"], capture_output=True, text=True)
    assert yosys.returncode == 0, yosys.stderr
    assert "warning" not in (yosys.stdout + yosys.stderr).lower()
    assert "sg13g2_inv_1/A" in yosys.stdout and "sg13g2_nand2_2/B" in yosys.stdout


@pytest.mark.parametrize("order", ["short index first", "short index last"])
def test_transition_past_another_cells_index_fails(tmp_path, order):
    """Any cell can drive any other: a transition inside its own index but past another cell's last slew fails,
    whichever cell comes first."""
    results = fake_results()
    regrid(results["sg13g2_nand2_2"], [0.02, 0.1, 0.5, 0.8], LOADS)
    table = results["sg13g2_nand2_2"]["states"]["B_side"]["tables"]["fall_transition"]
    table[3][2] = 0.5
    if order == "short index last":
        results = dict(reversed(list(results.items())))
    write_library("tt_1p20V_25C_fresh", results, tmp_path / "inside.lib")
    table[3][2] = 0.50001
    with pytest.raises(ValueError, match=r"sg13g2_nand2_2, arc B_side: fall_transition reaches 0.50001 ns, past "
                                         r"the slew index end 0.5 ns of sg13g2_inv_1"):
        write_library("tt_1p20V_25C_fresh", results, tmp_path / "past.lib")


def test_corner_names():
    corner = Corner.parse("tt_0p55V_m40C_10y")
    assert (corner.process, corner.vdd, corner.temperature, corner.age) == ("tt", 0.55, -40.0, "10y")
    assert corner.name == "tt_0p55V_m40C_10y"
    assert Corner("ss", 1.08, 125).name == "ss_1p08V_125C_fresh"
    assert Corner.parse("ff_1p32V_m40C_fresh").model_section == "mos_ff"
    for bad in ("nokit_1p20V_25C_fresh", "tt_1p2V_25C_fresh", "tt_1p20V_25C_5y", ""):
        with pytest.raises(CornerError, match="the form is PROCESS_VpVVV_TC_AGE"):
            Corner.parse(bad)


@pytest.mark.parametrize("name, inside", [
    ("tt_0p55V_25C_fresh", True), ("tt_0p54V_25C_fresh", False),
    ("ff_1p65V_25C_fresh", True), ("ff_1p66V_25C_fresh", False),
    ("tt_1p20V_m40C_fresh", True), ("tt_1p20V_m41C_fresh", False),
    ("ss_1p20V_125C_1y", True), ("ss_1p20V_126C_1y", False),
    ("tt_9p99V_25C_fresh", False),
])
def test_corner_range_at_each_end(name, inside):
    if inside:
        print(f"{name}: {Corner.parse(name)}")
        return
    with pytest.raises(CornerError, match="outside (0.55 to 1.65 V|-40 to 125 C), the range ivshift supports") as error:
        Corner.parse(name)
    print(f"{name}: {error.value}")


def test_netlist_sources_read_back(tmp_path):
    kit = Kit()
    corner = Corner.parse("tt_1p20V_25C_fresh")
    path = write_netlist(kit, corner, "sg13g2_nand2_2", {"XP0": 0.0123}, root=tmp_path)
    shifts = read_shifts(path)
    assert shifts == {"XP1": 0.0, "XP0": 0.0123}
    assert set(shifts) == set(pmos_devices(kit, "sg13g2_nand2_2"))
    text = path.read_text()
    assert "XP0 Y shift_XP0 VDD VDD sg13_lv_pmos" in text
    assert "VSHIFT_XP0 shift_XP0 A dc 0.0123" in text
    with pytest.raises(KeyError):
        write_netlist(kit, corner, "sg13g2_nand2_2", {"XN0": 0.01}, root=tmp_path)


def test_step_tolerance_just_past_each_limit():
    reference = {"cell_rise": 0.100, "cell_fall": 0.020, "rise_transition": 0.100, "fall_transition": 0.100}
    print("0.5% of 100 ps is 0.5 ps; at 20 ps the 0.2 ps floor holds")
    assert matches_reference(dict(reference, cell_rise=0.10049), reference)
    assert not matches_reference(dict(reference, cell_rise=0.10051), reference)
    assert not matches_reference(dict(reference, cell_rise=0.09949), reference)
    assert matches_reference(dict(reference, cell_fall=0.02019), reference)
    assert not matches_reference(dict(reference, cell_fall=0.02021), reference)
    with pytest.raises(KeyError):
        matches_reference({"cell_rise": 0.1}, reference)


def test_aged_header_states_the_stress_condition(tmp_path):
    record = {"stress": {"vdd": 1.2, "temperature": 125.0, "period": 1.0}, "seconds": 3.156e8,
              "mantissa": 2.6, "workload": None}
    path = write_library("tt_1p20V_25C_10y", fake_results(), tmp_path / "aged.lib", notes=header_note(record))
    head = path.read_text().split("library (", 1)[0]
    print(head)
    assert "Aged for 10 years (3.156e+08 s) at the stress condition 1.20 V, 125 C," in head
    assert "at a 1 s period" in head
    assert head.rstrip().endswith("*/")
    assert str(read_back(path).args[0]) == "ivshift_tt_1p20V_25C_10y"
