# Measurements against a second simulation and by hand

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace as Header

import pytest

import jobs

from ivshift import decks
from ivshift.char.measure import Window, drive_params, energy, is_settled, output_edge
from ivshift.corners import Corner
from ivshift.decks import trigger_level
from ivshift.kit import Kit
from ivshift.runs import Pool

CASES = Path(__file__).parent / "cases"


def batch(deck, folder):
    """Run a plain batch ngspice deck beside the kit's .spiceinit and return its printed figures."""
    kit = Kit()
    folder.mkdir(parents=True, exist_ok=True)
    # one ngspice thread, as in every worker: a second thread spins on a loaded machine and takes many times
    # the CPU
    (folder / ".spiceinit").write_text(Path(kit.spiceinit).read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, env=environment, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    root = tmp_path_factory.mktemp("product")
    with Pool(1, root=root / "run") as pool:
        return pool.map(jobs.inverter_figures, [(str(root / "build"), 0.174, 0.039, 600)])[0]


def side_by_side(runs):
    """Results of (deck, folder) batch runs, on the machine's cores at once."""
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as executor:
        return list(executor.map(lambda run: batch(*run), runs))


def batches(folder, *names):
    """Printed figures of several batch decks of tests/cases, each run in its own folder under one, side by side."""
    figures = {}
    for found in side_by_side([(CASES / name, folder / Path(name).stem) for name in names]):
        figures.update(found)
    return figures


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return batches(tmp_path_factory.mktemp("second"), "inv_second_sim.sp", "inv_second_leakage.sp")


def test_delay_against_second_simulation(product, second):
    arc = product[0]
    print(f"cell_fall {arc['cell_fall']:.5f} ns, batch deck {second['fall_delay'] * 1e9:.5f} ns")
    assert arc["cell_fall"] == pytest.approx(second["fall_delay"] * 1e9, rel=0.01)
    assert arc["cell_rise"] == pytest.approx(second["rise_delay"] * 1e9, rel=0.01)


def test_transition_against_second_simulation(product, second):
    arc = product[0]
    print(f"fall_transition {arc['fall_transition']:.5f} ns, batch deck {second['fall_slew'] * 1e9:.5f} ns")
    assert arc["fall_transition"] == pytest.approx(second["fall_slew"] * 1e9, rel=0.02)
    assert arc["rise_transition"] == pytest.approx(second["rise_slew"] * 1e9, rel=0.02)


def test_capacitance_against_second_simulation(product, second):
    capacitance = product[1]
    # over the input's own ramp, up to its 50% crossing over half the swing, and over the whole swing
    for key, rise_name, fall_name, swing in (("transition", "input_rise_ramp", "input_fall_ramp", 1.2),
                                             ("midpoint", "input_rise_mid", "input_fall_mid", 0.6),
                                             ("swing", "input_rise", "input_fall", 1.2)):
        rise = -second[rise_name] / swing / 1e-12
        fall = second[fall_name] / swing / 1e-12
        ours = capacitance[key]
        print(f"rise {key} {ours[0]:.6f} pF, batch deck {rise:.6f} pF; fall {key} {ours[1]:.6f} pF, batch deck "
              f"{fall:.6f} pF")
        for edge, value, batch_value in (("rise", ours[0], rise), ("fall", ours[1], fall)):
            assert value == pytest.approx(batch_value, rel=0.01), f"test:capacitance:{edge}_{key}"


def test_leakage_against_second_simulation(product, second):
    leakage = product[2]
    print(f"leakage {leakage} pW, batch deck {second['leak_low'] / 1e-12:.4f} and {second['leak_high'] / 1e-12:.4f} pW")
    assert leakage[0] == pytest.approx(second["leak_low"] / 1e-12, rel=0.001)
    assert leakage[1] == pytest.approx(second["leak_high"] / 1e-12, rel=0.001)


def test_energy_against_second_simulation(product, second):
    arc = product[0]
    span = 5e-9
    rise = -1.2 * second["supply_rise"] + 1.2 * second["idle_after_fall"] * span - 39e-15 * 1.2 ** 2
    fall = -1.2 * second["supply_fall"] + 1.2 * second["idle_after_rise"] * span
    print(f"rise_power {arc['rise_power']:.6g} pJ against {rise / 1e-12:.6g}; fall_power {arc['fall_power']:.6g} against {fall / 1e-12:.6g}")
    assert arc["rise_power"] == pytest.approx(rise / 1e-12, rel=0.03)
    assert arc["fall_power"] == pytest.approx(fall / 1e-12, rel=0.03)


# the slowest edge at 25 C, and the fastest point at 125 C, where the integrals miss most
READING_POINTS = [(25.0, 4.5, 0.3), (125.0, 0.0186, 0.001)]


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    root = tmp_path_factory.mktemp("readings")
    with Pool(2, root=root / "run") as pool:
        found = pool.map(jobs.charge_readings, [(str(root / f"build{i}"), *point, 35) for i, point in enumerate(READING_POINTS)])
    return dict(zip(READING_POINTS, found))


@pytest.mark.parametrize("point", READING_POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_charge_readings_agree(readings, point, edge):
    temperature, slew, load = point
    found = readings[point]
    print(f"sg13g2_inv_1 at {temperature:g} C, {slew} ns, {load} pF, {edge}_power in pJ:",
          {f"{run}, {reading}": f"{value:.6g}" for (run, e, reading), value in found.items() if e == edge})
    capacitor, integral = found[("run", edge, "capacitor")], found[("run", edge, "integral")]
    reference = found[("1 ps", edge, "capacitor")]
    print(f"35 steps: capacitor {100 * (capacitor / reference - 1):+.3f}%, integrals {100 * (integral / reference - 1):+.3f}% "
          f"of the 1 ps run's capacitor; 1 ps integrals {100 * (found[('1 ps', edge, 'integral')] / reference - 1):+.3f}%")
    assert found[("1 ps", edge, "integral")] == pytest.approx(reference, rel=0.002)
    assert integral == pytest.approx(capacitor, rel=0.03)
    assert capacitor == pytest.approx(reference, rel=0.01)


def both(supply, load):
    """The same charges as the deck's integrals and as volts on its 1 pF capacitors."""
    return {"charge1": supply, "chargeload": load, "qdd1": supply / 1e-12, "qload1": load / 1e-12}


@pytest.mark.parametrize("reading", ["capacitor", "integral"])
def test_energy_by_hand(reading):
    window = Window(ramp=0.2e-9, settle=1.8e-9)
    print("output falls: 1.2 V times 1 fC, less 1.2 V times 50 pA over 2 ns; the load's discharge is not the supply's")
    falling = both(-1.0e-15, -39e-15)
    assert energy(falling, -5e-11, "fall", 1.2, window, reading) == pytest.approx(1.2e-15 - 1.2 * 5e-11 * 2e-9)
    print("output rises: 1.2 V times 50 fC, less leakage and 1.2 V times the 46.5 fC the load received")
    rising = both(-50e-15, 46.5e-15)
    expected = 60e-15 - 1.2 * 2e-11 * 2e-9 - 1.2 * 46.5e-15
    assert energy(rising, -2e-11, "rise", 1.2, window, reading) == pytest.approx(expected)


def test_charge_reading_unknown_fails():
    with pytest.raises(ValueError, match="no charge reading 'meter'"):
        energy(both(-1e-15, 0.0), 0.0, "fall", 1.2, Window(ramp=0.2e-9, settle=1.8e-9), "meter")


def test_charge_reading_missing_fails():
    with pytest.raises(KeyError):
        energy({"charge1": -1e-15, "chargeload": 0.0}, 0.0, "fall", 1.2, Window(ramp=0.2e-9, settle=1.8e-9), "capacitor")


def test_energy_of_an_unsettled_window():
    """A window that ends with the output 1% short of the rail loses the same charge from the supply
    and from the load, so the internal energy stays; 39 fF times 1.44 V^2 would take 0.56 fJ too much."""
    window = Window(ramp=0.2e-9, settle=1.8e-9)
    internal = 4.8e-15
    settled = both(-(internal / 1.2 + 39e-15 * 1.2), 39e-15 * 1.2)
    short = both(-(internal / 1.2 + 0.99 * 39e-15 * 1.2), 0.99 * 39e-15 * 1.2)
    for values in (settled, short):
        assert energy(values, 0.0, "rise", 1.2, window) == pytest.approx(internal)
    assert 39e-15 * 1.44 * 0.01 / internal > 0.1


def test_output_edge():
    assert output_edge("negative_unate") == "fall"
    assert output_edge("positive_unate") == "rise"
    assert output_edge("negative_unate", start_high=True) == "rise"
    assert output_edge("positive_unate", start_high=True) == "fall"
    with pytest.raises(ValueError):
        output_edge("non_unate")


def test_settled_limit():
    print("2% of 1.2 V is 24 mV: 23 mV off a rail settles, 25 mV does not")
    assert is_settled([0.023, 1.2 - 0.023], [0.0, 1.2], 1.2)
    assert not is_settled([0.025, 1.2], [0.0, 1.2], 1.2)
    assert not is_settled([0.0, 1.2 - 0.025], [0.0, 1.2], 1.2)


def test_falling_input_mirrors_the_ramp():
    thresholds = {"rise": 40.0, "fall": 70.0}
    print("a pin that starts high is the supply less sw, so it crosses 70% falling where sw crosses 30%")
    assert trigger_level(thresholds, False) == pytest.approx(0.4)
    assert trigger_level(thresholds, True) == pytest.approx(0.3)
    rising = drive_params({"A": 0, "B": 1}, "A")
    falling = drive_params({"A": 0, "B": 1}, "A", start_high=True)
    assert rising == {"gain_A": 1.0, "level_A": 0.0, "gain_B": 0.0, "level_B": 1.0}
    assert falling == {"gain_A": -1.0, "level_A": 1.0, "gain_B": 0.0, "level_B": 1.0}


def test_arc_deck_writes_thresholds_in_volts():
    header = Header(input_threshold={"rise": 40.0, "fall": 70.0}, output_threshold={"rise": 45.0, "fall": 55.0},
                    slew_lower={"rise": 20.0}, slew_upper={"rise": 80.0})
    fields = decks.arc_fields(Corner.parse("tt_1p20V_25C_fresh"), header, 60e-9)
    print("at 1.2 V: sw meets a rising pin's 40% at 0.48 V and a falling pin's 70% at 0.36 V", fields)
    assert float(fields["in_rise"]) == pytest.approx(0.48)
    assert float(fields["in_fall"]) == pytest.approx(0.36)
    assert float(fields["out_rise"]) == pytest.approx(0.54)
    assert float(fields["out_fall"]) == pytest.approx(0.66)
    assert float(fields["slew_low"]) == pytest.approx(0.24)
    assert float(fields["slew_high"]) == pytest.approx(0.96)
    assert float(fields["tend"]) == pytest.approx(60.02e-9)


def test_arc_job_takes_the_cells_truncation_tolerance(tmp_path):
    from ivshift.char.corner import Setup
    from ivshift.kit import KitError
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1", "sg13g2_nand2_2"], tmp_path)
    state = setup.states["sg13g2_inv_1"][0]
    plain = setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 25)
    print("ngspice's own trtol unless the cell is set to another; each tolerance is a circuit of its own")
    assert ".options reltol=1e-5 chgtol=1e-18 trtol=7\n" in plain.deck
    assert plain.circuit.endswith("_arc_trtol7")
    asked = setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 25, trtol=1)
    assert ".options reltol=1e-5 chgtol=1e-18 trtol=1\n" in asked.deck
    assert asked.circuit.endswith("_arc_trtol1")
    assert asked.deck.replace("trtol=1", "trtol=7") == plain.deck
    setup.use_tolerances({"sg13g2_inv_1": 1, "sg13g2_mux2_1": 1})
    assert setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 25).deck == asked.deck
    assert setup.trtol == {"sg13g2_inv_1": 1, "sg13g2_nand2_2": 7}
    with pytest.raises(KitError, match="truncation tolerance 3 is none of"):
        setup.use_tolerances({"sg13g2_nand2_2": 3})


def test_output_bump_does_not_start_the_slew(tmp_path):
    print("xnor2 B at 0.55 V -40 C: 20% is crossed by a bump ahead of the edge at 52.7 ps and not at 53.4 ps")
    with Pool(1, root=tmp_path / "run") as pool:
        below, above = pool.map(jobs.bumped_output, [(str(tmp_path / "build"), [0.0527, 0.0534])])[0]
    print("rise_transition", below["rise_transition"], above["rise_transition"])
    assert above["rise_transition"] == pytest.approx(0.622, rel=0.01)
    assert below["rise_transition"] == pytest.approx(above["rise_transition"], rel=0.001)
    assert below["cell_rise"] == pytest.approx(above["cell_rise"], rel=0.01)
