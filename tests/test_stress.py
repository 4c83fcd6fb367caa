# PMOS stress table and duty

import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from ivshift import rd
from ivshift.kit import Kit
from ivshift.runs import Pool
from ivshift.spice import SpiceError
from ivshift.stress import (
    StressError, WorkloadError, measure_stress, pmos_stress, prepare, read_table, read_workload, stress_table,
    table_path,
)
from test_measure import batch

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1"]
VDD, TEMPERATURE = 1.20, 125
DAY = 86400.0


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    root = tmp_path_factory.mktemp("stress")
    print(f"stress table of {', '.join(CELLS)} at {VDD:.2f} V, {TEMPERATURE} C")
    with Pool(len(CELLS), root=root / "run") as pool:
        built = stress_table("tt", [VDD], [TEMPERATURE], CELLS, root=root, pool=pool)
    assert read_table(table_path(root, "tt")) == built
    return built


def test_inverter_and_nand_duty(table):
    print("hand count: each PMOS of inv_1 and nand2_2 is stressed exactly when its own gate input is low")
    expected = {"sg13g2_inv_1": {"XP0": 0.5}, "sg13g2_nand2_2": {"XP0": 0.5, "XP1": 0.5}}
    for cell, alphas in expected.items():
        records = pmos_stress(table, cell, VDD, TEMPERATURE)
        for device, alpha in alphas.items():
            record = records[device]
            print(f"{cell} {device}: duty {record['alpha']} in {record['stressed']}, vgs {record['vgs']:.4f} V, "
                  f"vth {record['vth']:.4f} V")
            assert record["alpha"] == pytest.approx(alpha, abs=1e-12), f"test:stress:{cell}/{device}"
            assert record["vgs"] == pytest.approx(VDD, abs=1e-3)
            assert 0.3 < record["vth"] < 0.45
    assert pmos_stress(table, "sg13g2_nand2_2", VDD, TEMPERATURE)["XP0"]["stressed"] == ["A0_B0", "A0_B1"]


def test_nor3_series_stack(table):
    # Note that net3 floats to near VDD in A1_B0_C1, where XP0 and XP2 are both off, so XP1 is stressed there too.
    print("hand count: XP0 (A, source VDD) wherever A = 0, XP1 (B, source net3) where net3 is near VDD, "
          "XP2 (C, source net2) only in A0_B0_C0")
    expected = {
        "XP0": (0.5, ["A0_B0_C0", "A0_B0_C1", "A0_B1_C0", "A0_B1_C1"]),
        "XP1": (0.375, ["A0_B0_C0", "A0_B0_C1", "A1_B0_C1"]),
        "XP2": (0.125, ["A0_B0_C0"]),
    }
    records = pmos_stress(table, "sg13g2_nor3_1", VDD, TEMPERATURE)
    for device, (alpha, states) in expected.items():
        record = records[device]
        print(f"sg13g2_nor3_1 {device}: duty {record['alpha']} in {record['stressed']}")
        assert record["alpha"] == pytest.approx(alpha, abs=1e-12), f"test:stress:sg13g2_nor3_1/{device}"
        assert record["stressed"] == states

    print("A1_B0_C0: C is low, but XP0 is off and net2 sits near the low output, so XP2's vgs stays below vth")
    bias = table["points"]["1.20"]["125"]["sg13g2_nor3_1"]["A1_B0_C0"]["pmos"]["XP2"]
    print(f"XP2 in A1_B0_C0: vgs {bias['vgs']:.4f} V, vth {bias['vth']:.4f} V")
    assert bias["vgs"] < bias["vth"]
    assert not bias["stressed"]


def test_duty_0_9_with_workload(table):
    workload = read_workload(CASES / "stress_workload_inv_a0p1.toml")
    print(f"workload {workload}: inv_1 XP0 is stressed while A is low, 0.9 of the time")
    record = pmos_stress(table, "sg13g2_inv_1", VDD, TEMPERATURE, workload["sg13g2_inv_1"])["XP0"]
    print(f"sg13g2_inv_1 XP0: duty {record['alpha']}")
    assert record["alpha"] == pytest.approx(0.9, abs=1e-12), \
        f"test:stress:duty_0.9 sg13g2_inv_1 XP0 duty {record['alpha']}, expected 0.9"

    # the RD model ages the PMOS at that duty
    constants = rd.load_constants()
    aged = rd.age_pmos({"XP0": record}, TEMPERATURE, constants, ages={"1d": DAY})["XP0"]["shift"]["1d"]
    kv = rd.kv(record["vgs"], record["vth"], TEMPERATURE, constants)
    expected, other = (rd.shift(kv, alpha, 1.0, TEMPERATURE, [DAY], constants)[0] for alpha in (0.9, 0.1))
    print(f"ΔVth after one day {aged * 1000:.3f} mV, at duty 0.9 {expected * 1000:.3f} mV, at 0.1 {other * 1000:.3f} mV")
    assert aged == pytest.approx(expected, rel=1e-12), f"test:stress:duty_0.9 sg13g2_inv_1 XP0 ΔVth {aged}"
    assert abs(expected - other) > 0.1 * expected


def test_workload_limits_pass(table):
    print("probabilities of exactly 0 and exactly 1 are accepted")
    workload = read_workload(CASES / "stress_workload_limits.toml")
    assert workload == {"sg13g2_nand2_2": {"A": 0.0, "B": 1.0}}
    records = pmos_stress(table, "sg13g2_nand2_2", VDD, TEMPERATURE, workload["sg13g2_nand2_2"])
    assert records["XP0"]["alpha"] == pytest.approx(1.0, abs=1e-12)
    assert records["XP1"]["alpha"] == 0.0
    assert records["XP1"]["vgs"] is None and records["XP1"]["vth"] is None


@pytest.mark.parametrize("case, message", [
    ("stress_workload_missing.toml", "workload file not found"),
    ("stress_workload_garbled.toml", "not valid TOML"),
    ("stress_workload_unknown_cell.toml", "sg13g2_nocell_1 is not a cell"),
    ("stress_workload_unknown_pin.toml", "sg13g2_inv_1 has no input pin Z"),
    ("stress_workload_not_number.toml", "is not a number"),
    ("stress_workload_below_zero.toml", r"-1e-06 lies outside \[0, 1\]"),
    ("stress_workload_above_one.toml", r"1.000001 lies outside \[0, 1\]"),
])
def test_bad_workload_fails(case, message):
    print(f"workload {case} must fail")
    with pytest.raises(WorkloadError, match=message) as caught:
        read_workload(CASES / case)
    assert str(CASES / case) in str(caught.value)
    assert "\n" not in str(caught.value)


def test_missing_point_fails(table):
    print("a supply that the table lacks must fail, not fall back to another point")
    with pytest.raises(ValueError, match="no point for sg13g2_inv_1 at 0.55 V, 125 C"):
        pmos_stress(table, "sg13g2_inv_1", 0.55, TEMPERATURE)


@pytest.mark.parametrize("case, message", [
    ("stress_table_missing.json", "no stress table"),
    ("stress_table_garbled.json", "not a stress table"),
])
def test_bad_table_fails(case, message):
    print(f"stress table {case} must fail")
    with pytest.raises(StressError, match=message):
        read_table(CASES / case)


def test_failed_runs_raise(tmp_path):
    _, jobs, _ = prepare(Kit(), "tt", [VDD], [TEMPERATURE], ["sg13g2_inv_1"], tmp_path)
    job = jobs[("sg13g2_inv_1", VDD)]
    where = r"corner tt_1p20V_125C_fresh, cell sg13g2_inv_1, stress in state A0: "
    cases = [
        ("a loop of voltage sources", {"deck": job.deck.replace("VSW sw 0 0", "VSW sw 0 0\nVLOOP vdd 0 0.5")},
         "ngspice command 'op' failed"),
        ("no saved output", {"deck": job.deck.replace(".save v(Y)\n", "")}, "vector y missing"),
        ("a PMOS the cell lacks", {"devices": ["XP0", "XP9"]}, r"vector @n.x1.xp9.nsg13_lv_pmos\[vgs\] missing"),
        ("an output held low", {"deck": job.deck.replace("VSW sw 0 0", "VSW sw 0 0\nRHOLD Y 0 1")},
         "output Y settles at"),
    ]
    with Pool(1, root=tmp_path / "run") as pool:
        for what, change, message in cases:
            print(f"a stress run with {what} must raise, naming corner, cell and state")
            with pytest.raises(SpiceError, match=where + message):
                pool.map(measure_stress, [(dataclasses.replace(job, **change),)])


def test_cli_missing_workload(tmp_path):
    missing = CASES / "stress_workload_missing.toml"
    assert not missing.exists()
    print(f"python -m ivshift stress --workload {missing.relative_to(ROOT)} must exit 2 with one line")
    result = subprocess.run(
        [sys.executable, "-m", "ivshift", "stress", "--workload", str(missing.relative_to(ROOT)),
         "--root", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    print(result.stderr.strip())
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert "Traceback" not in result.stderr
    assert "workload file not found" in result.stderr


def test_bias_against_second_simulation(table, tmp_path):
    print("nor3_1 in A1_B0_C1 against a plain batch deck, tests/cases/stress_second_nor3.sp")
    second = batch(CASES / "stress_second_nor3.sp", tmp_path)
    point = table["points"]["1.20"]["125"]["sg13g2_nor3_1"]["A1_B0_C1"]["pmos"]
    print(f"XP1 vgs {point['XP1']['vgs']:.5f} V against {second['xp1_vsg']:.5f} V from node voltages, "
          f"vth {point['XP1']['vth']:.5f} V against {second['xp1_vth']:.5f} V")
    assert point["XP1"]["vgs"] == pytest.approx(second["xp1_vsg"], abs=1e-4)
    assert point["XP1"]["vth"] == pytest.approx(second["xp1_vth"], abs=1e-4)
    assert point["XP0"]["vgs"] == pytest.approx(second["xp0_vsg"], abs=1e-4)
    assert point["XP1"]["stressed"] and not point["XP0"]["stressed"]
