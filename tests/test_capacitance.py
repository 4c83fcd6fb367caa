# Pin capacitance: the product's figure as a fixed load, and the tables built on it

from pathlib import Path

import pytest

import jobs
from ivshift.char.capacitance import (
    DEFINITIONS, Fo4Job, capacitance_section, capacitance_slew, measure_fo4, pin_capacitance,
)
from ivshift.spice import SpiceError
from ivshift.corners import Corner
from ivshift.kit import Kit, KitError, read_header
from ivshift.liberty import CAPACITANCE_KEYS, DEFINITION
from ivshift.runs import Pool
from listed import assert_listed
from test_measure import side_by_side

CASES = Path(__file__).parent / "cases"
# the bound of the project's own fixed-capacitor check on the driver delay (design review, V2)
DRIVER_BOUND = 0.02
# the corners of the fixed-capacitor check: 25 C at the kit's supply and two below it, and 0.55 V at -40 C
CONDITIONS = ("tt_1p20V_25C_fresh", "tt_0p90V_25C_fresh", "tt_0p55V_25C_fresh", "tt_0p55V_m40C_fresh")


@pytest.fixture(scope="module")
def products(tmp_path_factory):
    root = tmp_path_factory.mktemp("product")
    with Pool(2, root=root / "run") as pool:
        found = pool.map(jobs.inverter_capacitance, [(str(root / corner), corner) for corner in CONDITIONS])
    return dict(zip(CONDITIONS, found))


def chain_deck(corner, product):
    """The fixed-capacitor deck of a corner, with the library's capacitance and the whole-swing charge."""
    corner = Corner.parse(corner)
    fo4 = product["fo4_ns"]
    fraction = read_header(Kit().shipped_liberty(corner.process)).slew_fraction
    rise, fall = (slew / fraction for slew in fo4)
    # each edge has fifty FO4 transitions to settle in; the step is a two-hundredth of the shorter one
    gap = 50 * max(fo4)
    t1, t2 = 1.0, 1.0 + rise + gap
    written = CAPACITANCE_KEYS[DEFINITION]
    return (CASES / "capacitance_inv_chain.sp").read_text().format(
        section=corner.model_section, temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        t1=f"{t1:.6g}n", t1_end=f"{t1 + rise:.6g}n", t2=f"{t2:.6g}n", t2_end=f"{t2 + fall:.6g}n",
        tend=f"{t2 + fall + gap:.6g}n", step=f"{min(fo4) / 200:.6g}n",
        half=f"{corner.vdd / 2:.6g}", low=f"{0.2 * corner.vdd:.6g}", high=f"{0.8 * corner.vdd:.6g}",
        rise_capacitance=f"{product[written[0]] * 1000:.6g}", fall_capacitance=f"{product[written[1]] * 1000:.6g}",
        rise_swing=f"{product['rise_swing'] * 1000:.6g}", fall_swing=f"{product['fall_swing'] * 1000:.6g}",
        rise_midpoint=f"{product['rise_midpoint'] * 1000:.6g}", fall_midpoint=f"{product['fall_midpoint'] * 1000:.6g}",
    )


@pytest.fixture(scope="module")
def chains(products, tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    decks = []
    for corner in CONDITIONS:
        deck = folder / f"capacitance_inv_chain_{corner}.sp"
        deck.write_text(chain_deck(corner, products[corner]))
        decks.append((deck, folder / corner))
    return dict(zip(CONDITIONS, side_by_side(decks)))


def test_capacitance_slew_is_the_middle_of_the_first_interval():
    header = read_header(Kit().shipped_liberty("tt"))
    slew = capacitance_slew(header)
    print(f"shipped index starts {header.slew_index[:2]} ns, capacitance runs at {slew} ns")
    assert slew == pytest.approx(0.0576)


@pytest.mark.parametrize("corner", CONDITIONS)
def test_product_keeps_every_definition(products, corner):
    product = products[corner]
    print(f"{corner} sg13g2_inv_1 A, FO4 {product['fo4_ns'][0]:.4f} and {product['fo4_ns'][1]:.4f} ns: " + ", ".join(
        f"{d} {product[f'rise_{d}'] * 1000:.4f} and {product[f'fall_{d}'] * 1000:.4f} fF" for d in DEFINITIONS))
    assert product["slew"] == pytest.approx(0.0576)
    # the charge over the transition and to the threshold are parts of the charge over the whole swing
    for edge in ("rise", "fall"):
        assert 0 < product[f"{edge}_transition"] <= product[f"{edge}_swing"]
        assert 0 < product[f"{edge}_midpoint"] < product[f"{edge}_swing"]
    assert all(0.01 < slew < 5 for slew in product["fo4_ns"])


def test_fo4_against_second_simulation(products, tmp_path):
    """The product's FO4 transition at tt 1.20 V 25 C against a batch deck at a 0.5 ps step: a swapped edge
    (89 against 75 ps) or a slew taken between the wrong levels fails."""
    batch = side_by_side([(CASES / "fo4_second_sim.sp", tmp_path)])[0]
    rise, fall = products["tt_1p20V_25C_fresh"]["fo4_ns"]
    print(f"FO4 rise {rise:.5f} ns, batch deck {batch['fo4_rise'] * 1e9:.5f} ns; fall {fall:.5f} ns, batch deck "
          f"{batch['fo4_fall'] * 1e9:.5f} ns")
    assert rise == pytest.approx(batch["fo4_rise"] * 1e9, rel=0.01)
    assert fall == pytest.approx(batch["fo4_fall"] * 1e9, rel=0.01)


def test_fo4_slows_with_the_supply(products):
    rises = [products[c]["fo4_ns"][0] for c in CONDITIONS[:3]]
    print(f"FO4 rise at 1.20, 0.90 and 0.55 V, 25 C: {rises} ns")
    assert rises == sorted(rises)


@pytest.mark.parametrize("corner", CONDITIONS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fixed_capacitor_gives_the_driver_delay(chains, corner, edge):
    chain = chains[corner]
    real, fixed = chain[f"real_{edge}"], chain[f"fixed_{edge}"]
    swing, midpoint = chain[f"swing_{edge}"], chain[f"mid_{edge}"]
    error = fixed / real - 1
    print(f"{corner} driver cell_{edge} into the real receiver {real * 1e12:.3f} ps, into its {edge}_capacitance "
          f"({DEFINITION}) {fixed * 1e12:.3f} ps ({100 * error:+.2f}%), into signoff's whole-swing charge "
          f"{swing * 1e12:.3f} ps ({100 * (swing / real - 1):+.2f}%), into the charge to the threshold "
          f"{midpoint * 1e12:.3f} ps ({100 * (midpoint / real - 1):+.2f}%); output slew "
          f"{chain[f'real_{edge}_slew'] * 1e12:.3f} ps against {chain[f'fixed_{edge}_slew'] * 1e12:.3f} ps")
    key = f"test:capacitance:{corner}:sg13g2_inv_1/A/driver_cell_{edge}"
    assert_listed(key, abs(error) > DRIVER_BOUND)


# tables of the results page

def record(**pins):
    return {"capacitance": {pin: {"rise_transition": r, "fall_transition": f, "rise_midpoint": mr,
                                  "fall_midpoint": mf, "rise_swing": sr, "fall_swing": sf, "slew": 0.0576,
                                  "load": 0.001, "fo4_ns": [0.0889, 0.0755]}
                            for pin, (r, f, mr, mf, sr, sf) in pins.items()}}


@pytest.mark.parametrize("written, ratios", [("transition", "1.000, 0.900"), ("midpoint", "0.800, 0.850"),
                                             ("swing", "1.200, 1.100")])
def test_section_ratios_by_hand(written, ratios):
    records = {"sg13g2_inv_1": record(A=(0.003, 0.0027, 0.0024, 0.00255, 0.0036, 0.0033))}
    shipped = {("sg13g2_inv_1", "A"): (0.0030, 0.0030)}
    lines = capacitance_section(records, shipped, "kit.lib", written)
    print(lines[0])
    print(lines[-1])
    assert lines[-1] == (f"| sg13g2_inv_1 | A | 3.000, 2.700 | 2.400, 2.550 | 3.600, 3.300 | 3.000, 3.000 | "
                         f"{ratios} |")
    assert "0.0889 ns rising and 0.0755 ns falling" in lines[0] and f"the {written} definition" in lines[0]


def test_section_without_the_kit_pin_fails():
    records = {"sg13g2_inv_1": record(A=(0.003, 0.003, 0.0025, 0.0025, 0.0036, 0.0036))}
    with pytest.raises(KitError, match="no capacitance for sg13g2_inv_1 pin A") as error:
        capacitance_section(records, {}, "kit.lib", "midpoint")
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


# the FO4 run's settling check, on a stand-in engine

class Settling:
    """An engine that prints the FO4 deck's measures with the output's levels at the two ends of the run."""

    def __init__(self, high, low):
        self.levels = (high, low)
        self.context = ""

    def load(self, key, text):
        pass

    def set_point(self, params, temperature):
        pass

    def tran(self, step, stop, measures):
        return {"fo4_rise": 8.9e-11, "fo4_fall": 7.5e-11, "level1": self.levels[0], "level2": self.levels[1]}


def fo4_stand_in():
    return Fo4Job(corner="tt_1p20V_25C_fresh", deck="", vdd=1.2, temperature=25.0, slew=0.0576, slew_fraction=0.6,
                  derate=1.0, half=60e-9, steps=2000)


@pytest.mark.parametrize("high, low, settled", [
    (1.2 * 0.981, 0.0, True), (1.2 * 0.979, 0.0, False), (1.2, 1.2 * 0.019, True), (1.2, 1.2 * 0.021, False),
])
def test_fo4_output_must_settle_in_each_half(high, low, settled):
    engine = Settling(high, low)
    if settled:
        print(f"settled at {high / 1.2:.3f} and {low / 1.2:.3f} of the supply: {measure_fo4(engine, fo4_stand_in())}")
        assert measure_fo4(engine, fo4_stand_in()) == pytest.approx([0.089, 0.075])
    else:
        with pytest.raises(SpiceError, match="has not settled") as error:
            measure_fo4(engine, fo4_stand_in())
        print(f"unsettled: {error.value}")


def test_fo4_takes_the_library_derate():
    engine = Settling(1.2, 0.0)
    job = fo4_stand_in()
    job.derate = 0.5
    assert measure_fo4(engine, job) == pytest.approx([0.0445, 0.0375])


def test_fo4_needs_the_shifts_of_its_inverter_at_an_aged_corner(tmp_path):
    from ivshift.char.corner import Setup
    setup = Setup("tt_1p20V_25C_10y", ["sg13g2_nand2_2"], root=tmp_path, shifts={"sg13g2_nand2_2": {}})
    with pytest.raises(KitError, match="needs the gate shifts of sg13g2_inv_1") as error:
        setup.fo4_deck()
    print(f"aged corner without the FO4 inverter's shifts: {error.value}")
