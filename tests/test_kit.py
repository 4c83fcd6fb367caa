# Kit views and the shipped header

import re

import pytest

from ivshift.kit import CELLS, Kit, KitError, read_header


def test_six_cells_found():
    kit = Kit()
    cells = kit.cells()
    assert [c.name for c in cells] == CELLS
    print({c.name: c.area for c in cells})
    assert kit.cell("sg13g2_inv_1").area == pytest.approx(1.44 * 3.78)


def test_made_up_cell_fails():
    with pytest.raises(KitError, match=r"sg13g2_nocell_1 not found in .*sg13g2_stdcell.spice"):
        Kit().cell("sg13g2_nocell_1")


def test_made_up_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_cell_missing_from_one_view_fails(tmp_path):
    kit = Kit()
    lef = tmp_path / "cells.lef"
    lef.write_text(kit.lef.read_text().replace("MACRO sg13g2_nand2_2\n", "MACRO sg13g2_nand2_2x\n"))
    kit.lef = lef
    with pytest.raises(KitError, match=rf"sg13g2_nand2_2 not found in {lef}"):
        kit.cell("sg13g2_nand2_2")


def test_header_facts_equal_the_file():
    path = Kit().shipped_liberty("tt")
    header = read_header(path)
    text = path.read_text().split("\n  cell (")[0]

    def attribute(name):
        return re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M).group(1)

    assert header.time_unit == attribute("time_unit")
    assert header.voltage_unit == attribute("voltage_unit")
    assert header.leakage_power_unit == attribute("leakage_power_unit")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.slew_derate == float(attribute("slew_derate_from_library"))
    for edge in ("rise", "fall"):
        assert header.slew_lower[edge] == float(attribute(f"slew_lower_threshold_pct_{edge}"))
        assert header.slew_upper[edge] == float(attribute(f"slew_upper_threshold_pct_{edge}"))
        assert header.input_threshold[edge] == float(attribute(f"input_threshold_pct_{edge}"))
        assert header.output_threshold[edge] == float(attribute(f"output_threshold_pct_{edge}"))
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S).group(1)
    index_1 = [float(v) for v in re.search(r'index_1 \("([^"]+)"\)', template).group(1).split(",")]
    index_2 = [float(v) for v in re.search(r'index_2 \("([^"]+)"\)', template).group(1).split(",")]
    assert header.slew_index == index_1
    assert header.load_index == index_2
    print("slew share of the swing", header.slew_fraction)
    assert header.slew_fraction == pytest.approx(0.6)


def test_garbled_header_fails(tmp_path):
    text = Kit().shipped_liberty("tt").read_text()
    head, cells = text.split("\n  cell (", 1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(head.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"") .replace("{", "{{", 3) + "\n  cell (" + cells[:2000])
    with pytest.raises(KitError, match="does not parse"):
        read_header(garbled)


def test_header_without_a_fact_fails(tmp_path):
    text = Kit().shipped_liberty("tt").read_text()
    head, cells = text.split("\n  cell (", 1)
    short = tmp_path / "short.lib"
    short.write_text(head.replace("  slew_derate_from_library : 1;\n", "") + "\n  cell (" + cells[:2000])
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(short)


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_header(tmp_path / "none.lib")


def test_function_from_verilog():
    kit = Kit()
    assert kit.cell("sg13g2_nand2_2").expression() == "!(A&B)"
    xnor = kit.cell("sg13g2_xnor2_1")
    assert [xnor.evaluate(s)["Y"] for s in xnor.states()] == [1, 0, 0, 1]
    mux = kit.cell("sg13g2_mux2_1")
    assert mux.evaluate({"A0": 1, "A1": 0, "S": 0})["X"] == 1
    assert mux.evaluate({"A0": 1, "A1": 0, "S": 1})["X"] == 0
