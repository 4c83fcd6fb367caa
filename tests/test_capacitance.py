# Pin capacitance: the product's figure as a fixed load, and the tables built on it

from pathlib import Path

import pytest

import jobs
from ivshift.char.capacitance import capacitance_section, capacitance_slew, pin_capacitance
from ivshift.kit import Kit, KitError, read_header
from ivshift.runs import Pool
from listed import assert_listed
from test_measure import batch

CASES = Path(__file__).parent / "cases"
# the bound on the driver delay with the fixed capacitor
DRIVER_BOUND = 0.02


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    root = tmp_path_factory.mktemp("product")
    with Pool(1, root=root / "run") as pool:
        return pool.map(jobs.inverter_capacitance, [(str(root / "build"),)])[0]


@pytest.fixture(scope="module")
def chain(product, tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    deck = folder / "capacitance_inv_chain.sp"
    deck.write_text((CASES / "capacitance_inv_chain.sp").read_text().format(
        rise_capacitance=f"{product['rise_capacitance'] * 1000:.6g}",
        fall_capacitance=f"{product['fall_capacitance'] * 1000:.6g}",
    ))
    return batch(deck, folder)


def test_capacitance_slew_is_the_middle_of_the_first_interval():
    header = read_header(Kit().shipped_liberty("tt"))
    slew = capacitance_slew(header)
    print(f"shipped index starts {header.slew_index[:2]} ns, capacitance runs at {slew} ns")
    assert slew == pytest.approx(0.0576)


def test_product_runs_at_the_capacitance_slew(product):
    print(f"sg13g2_inv_1 A: rise {product['rise_capacitance'] * 1000:.4f} fF, fall "
          f"{product['fall_capacitance'] * 1000:.4f} fF at {product['slew']} ns; whole swing "
          f"{product['rise_swing'] * 1000:.4f} and {product['fall_swing'] * 1000:.4f} fF")
    assert product["slew"] == pytest.approx(0.0576)
    # the charge over the transition is part of the charge over the whole swing
    assert 0 < product["rise_capacitance"] <= product["rise_swing"]
    assert 0 < product["fall_capacitance"] <= product["fall_swing"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fixed_capacitor_gives_the_driver_delay(chain, edge):
    real, fixed = chain[f"real_{edge}"], chain[f"fixed_{edge}"]
    error = fixed / real - 1
    print(f"driver cell_{edge} into the real receiver {real * 1e12:.3f} ps, into its {edge}_capacitance "
          f"{fixed * 1e12:.3f} ps ({100 * error:+.2f}%); output slew {chain[f'real_{edge}_slew'] * 1e12:.3f} ps "
          f"against {chain[f'fixed_{edge}_slew'] * 1e12:.3f} ps")
    key = f"test:capacitance:sg13g2_inv_1/A/driver_cell_{edge}"
    assert_listed(key, abs(error) > DRIVER_BOUND)


# tables of the results page

def record(**pins):
    return {"capacitance": {pin: {"rise_capacitance": r, "fall_capacitance": f, "rise_swing": rs, "fall_swing": fs,
                                  "slew": 0.0576, "load": 0.001}
                            for pin, (r, f, rs, fs) in pins.items()}}


def test_section_ratios_by_hand():
    records = {"sg13g2_inv_1": record(A=(0.003, 0.0027, 0.0036, 0.0036))}
    shipped = {("sg13g2_inv_1", "A"): (0.0030, 0.0030)}
    row = capacitance_section(records, shipped, "kit.lib")[-1]
    print(row)
    assert row == "| sg13g2_inv_1 | A | 3.000 | 2.700 | 3.600, 3.600 | 3.000, 3.000 | 1.000, 0.900 | 1.200, 1.200 |"


def test_section_without_the_kit_pin_fails():
    records = {"sg13g2_inv_1": record(A=(0.003, 0.003, 0.0036, 0.0036))}
    with pytest.raises(KitError, match="no capacitance for sg13g2_inv_1 pin A") as error:
        capacitance_section(records, {}, "kit.lib")
    print(f"missing kit pin: {error.value}")


def test_pin_capacitance_reads_the_kit():
    shipped = pin_capacitance(Kit().shipped_liberty("tt"), ["sg13g2_inv_1", "sg13g2_nand2_2"])
    print(f"kit inv_1 A {shipped[('sg13g2_inv_1', 'A')]}, nand2_2 B {shipped[('sg13g2_nand2_2', 'B')]}")
    assert sorted(shipped) == [("sg13g2_inv_1", "A"), ("sg13g2_nand2_2", "A"), ("sg13g2_nand2_2", "B")]
    assert all(0.001 < value < 0.01 for pair in shipped.values() for value in pair)


def test_pin_capacitance_missing_cell_fails(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text("library (other) {\n  cell (x) {\n    pin (A) {\n      direction : input;\n"
                    "      rise_capacitance : 0.001;\n      fall_capacitance : 0.001;\n    }\n  }\n}\n")
    with pytest.raises(KitError, match="no input pins of sg13g2_inv_1") as error:
        pin_capacitance(path, ["sg13g2_inv_1"])
    print(f"missing cell: {error.value}")


def test_pin_capacitance_garbled_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (sg13g2_inv_1 {\n")
    with pytest.raises(KitError, match="does not parse") as error:
        pin_capacitance(path, ["sg13g2_inv_1"])
    print(f"garbled library: {error.value}")
