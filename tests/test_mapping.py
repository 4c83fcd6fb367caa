# Mapping onto a written library

import itertools
from pathlib import Path

import pytest

from ivshift.kit import Kit
from ivshift.mapping import DESIGNS, MappingError, check_mapped, library_cells, map_design, read_netlist
from ivshift.paths import evaluate, kit_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIBERTY = ROOT / "lib" / "ivshift_tt_1p20V_25C_fresh.lib"
SIX = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1", "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1"]


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    return {design: map_design(design, LIBERTY, folder)[0] for design in DESIGNS}


def bus(name, width, value):
    return {f"{name}[{i}]": (value >> i) & 1 for i in range(width)}


def word(nets, name, width):
    return sum(nets[f"{name}[{i}]"] << i for i in range(width))


# mapping onto the written library

@pytest.mark.parametrize("design", list(DESIGNS))
def test_design_uses_library_cells_only(mapped, design):
    netlist = mapped[design]
    library = library_cells(LIBERTY)
    assert netlist.instances
    assert set(netlist.cells()) <= set(library)
    print(f"{design}: {len(netlist.instances)} instances of {', '.join(netlist.cells())}")


def test_designs_use_every_cell(mapped):
    used = set().union(*(netlist.cells() for netlist in mapped.values()))
    assert sorted(library_cells(LIBERTY)) == sorted(SIX)
    assert used == set(SIX)
    print(f"cells used over {len(mapped)} designs: {', '.join(sorted(used))}")


# logic of the mapped designs

def test_adder4_adds(mapped):
    netlist = mapped["adder4"]
    cells = kit_cells(Kit(), netlist)
    count = 0
    for a, b, carry in itertools.product(range(16), range(16), range(2)):
        nets = evaluate(netlist, cells, {**bus("a", 4, a), **bus("b", 4, b), "cin": carry})
        assert word(nets, "sum", 4) + (nets["cout"] << 4) == a + b + carry, (a, b, carry)
        count += 1
    assert count == 512
    print(f"adder4: a+b+cin right for {count} vectors")


def test_compare4_compares(mapped):
    netlist = mapped["compare4"]
    cells = kit_cells(Kit(), netlist)
    count = 0
    for a, b in itertools.product(range(16), range(16)):
        nets = evaluate(netlist, cells, {**bus("a", 4, a), **bus("b", 4, b)})
        assert (nets["lt"], nets["eq"], nets["gt"]) == (int(a < b), int(a == b), int(a > b)), (a, b)
        count += 1
    assert count == 256
    print(f"compare4: lt, eq and gt right for {count} vectors")


def test_mux4_selects(mapped):
    netlist = mapped["mux4"]
    cells = kit_cells(Kit(), netlist)
    count = 0
    for d, s, r in itertools.product(range(16), range(4), range(32)):
        nets = evaluate(netlist, cells, {**bus("d", 4, d), **bus("s", 2, s), **bus("r", 5, r)})
        bit = [(r >> i) & 1 for i in range(5)]
        busy = 1 - ((bit[0] & bit[1]) | (bit[2] & bit[3]) | bit[4])
        assert (nets["y"], nets["busy"]) == ((d >> s) & 1, busy), (d, s, r)
        count += 1
    assert count == 2048
    print(f"mux4: y and busy right for {count} vectors")


# netlists the check refuses

@pytest.mark.parametrize("case, message", [
    ("mapped_yosys_gate.v", r"unmapped gates remain: \\\$_AND_"),
    ("mapped_foreign_cell.v", "unmapped gates remain: sg13g2_and2_1"),
    ("mapped_no_instance.v", "uses no cell of the library"),
    ("mapped_floating_output.v", "outputs driven by nothing: y$"),
    ("mapped_input_only_output.v", "outputs driven by nothing: y$"),
])
def test_check_refuses(case, message):
    netlist = read_netlist(CASES / case)
    with pytest.raises(MappingError, match=message) as error:
        check_mapped(netlist, library_cells(LIBERTY))
    print(f"{case}: {error.value}")


# netlists the reader refuses

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="not found") as error:
        read_netlist(tmp_path / "absent.v")
    print(f"missing netlist: {error.value}")


@pytest.mark.parametrize("case, message", [
    ("mapped_garbled.v", "unparsed statement: wire y sg13g2_inv_1"),
    ("mapped_assign_expression.v", "unmapped logic in assign y = a & b"),
    ("mapped_tied_output.v", "y is tied to 1'h0"),
])
def test_read_refuses(case, message):
    with pytest.raises(MappingError, match=message) as error:
        read_netlist(CASES / case)
    print(f"{case}: {error.value}")


# library cell list

def test_missing_library_fails(tmp_path):
    with pytest.raises(MappingError, match="not found") as error:
        library_cells(tmp_path / "absent.lib")
    print(f"missing library: {error.value}")


def test_library_without_cell_fails():
    with pytest.raises(MappingError, match="no cell") as error:
        library_cells(CASES / "mapped_no_cell.lib")
    print(f"library without cell: {error.value}")
