# sg13g2_a221oi_1 energy and leakage against a second simulation

import pytest

import jobs
from ivshift.runs import Pool
from listed import assert_listed
from test_measure import batches

KEY = "C1_A11_A20_B10_B21"
PINS = ("A1", "A2", "B1", "B2", "C1")
STATES = ("00000", "10010", "10011", "11111")
SPAN = 60e-9
LOAD = 39e-15
VDD = 1.2
# the bounds of the inverter comparison in test_measure.py
ENERGY_BOUND = 0.03
LEAKAGE_BOUND = 0.001


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    root = tmp_path_factory.mktemp("product")
    with Pool(1, root=root / "run") as pool:
        return pool.map(jobs.a221oi_figures, [(str(root / "build"), KEY, 0.174, 0.039, 600)])[0]


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return batches(tmp_path_factory.mktemp("second"), "a221oi_second_sim.sp", "a221oi_second_leakage.sp")


def hand_energy(second, edge):
    """Internal energy of one output edge in joules, from the deck's printed charge and idle current."""
    energy = -VDD * second[f"supply_{edge}"] + VDD * second[f"idle_{edge}"] * SPAN
    return energy - LOAD * VDD ** 2 if edge == "rise" else energy


def test_energy_by_hand(second):
    print(f"batch output settles at {second['level_low']:.4g} V and {second['level_high']:.6g} V")
    # within 0.1 mV of the rails, so the load took its whole charge and CV^2 is its energy
    assert second["level_low"] < 1e-4
    assert second["level_high"] > VDD - 1e-4
    for edge in ("rise", "fall"):
        energy = hand_energy(second, edge)
        print(f"{edge}: {energy:.6g} J by hand from the charges, {second[f'{edge}_energy']:.6g} J in the deck")
        assert energy == pytest.approx(second[f"{edge}_energy"], rel=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_against_second_simulation(product, second, edge):
    arc = product[0]
    energy = hand_energy(second, edge) / 1e-12
    error = arc[f"{edge}_power"] / energy - 1
    print(f"{edge}_power {arc[f'{edge}_power']:.6g} pJ (window {arc['window'] * 1e9:.3g} ns), "
          f"batch deck {energy:.6g} pJ (span {SPAN * 1e9:.3g} ns), {100 * error:+.2f}%")
    key = f"test:energy:sg13g2_a221oi_1/{KEY}/{edge}_power/0.174/0.039"
    assert_listed(key, abs(error) > ENERGY_BOUND)


@pytest.mark.parametrize("bits", STATES)
def test_leakage_against_second_simulation(product, second, bits):
    state = {pin: int(bit) for pin, bit in zip(PINS, bits)}
    power = next(power for levels, power in product[1] if levels == state)
    batch_power = second[f"leak_{bits}"] / 1e-12
    print(f"leakage in {state}: {power:.7g} pW, batch deck {batch_power:.7g} pW")
    assert power == pytest.approx(batch_power, rel=LEAKAGE_BOUND)
