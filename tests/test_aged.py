# Aged netlists and the stress condition

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ivshift import rd
from ivshift.ageing import StressCondition, corner_shifts
from ivshift.char.corner import Setup
from ivshift.char.measure import measure_row
from ivshift.corners import Corner
from ivshift.kit import Kit
from ivshift.netlist import read_shifts, write_netlist
from ivshift.runs import Pool
from ivshift.spice import SpiceError
from test_measure import side_by_side

import jobs

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
JOBS = 1
PAIR = ["sg13g2_inv_1", "sg13g2_nand2_2"]
TRIO = ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1"]
ONE_YEAR = ["tt_1p20V_25C_1y", "tt_1p20V_m40C_1y", "tt_0p55V_125C_1y", "tt_0p55V_m40C_1y"]
TEN_YEARS = "tt_1p20V_25C_10y"
STRESS_TEMPERATURE, STRESS_PERIOD = 125.0, 1.0
SLEW, LOAD, STEPS = 0.174, 0.039, 600


def written(root, corner, cells, condition, workload=None):
    """Shifts of an aged corner, written as its netlists and read back from them, by cell."""
    corner = Corner.parse(corner)
    shifts, record = corner_shifts(corner, cells, condition, root=root, jobs=JOBS, workload=workload)
    kit = Kit()
    paths = {cell: write_netlist(kit, corner, cell, shifts[cell], root) for cell in cells}
    return {cell: read_shifts(path) for cell, path in paths.items()}, record, paths


def millivolts(offsets):
    return ", ".join(f"{device} {value * 1000:.3f} mV" for device, value in offsets.items())


@pytest.fixture(scope="module")
def ten_years(tmp_path_factory):
    root = tmp_path_factory.mktemp("ten_years")
    print(f"{TEN_YEARS}: {', '.join(TRIO)} under the default stress condition")
    return written(root, TEN_YEARS, TRIO, StressCondition())


def test_operating_corner_does_not_enter_the_shifts(tmp_path):
    print("design review S1 and R2: four 1y corners at their own supplies and temperatures, one stress condition")
    read = {}
    for name in ONE_YEAR:
        read[name], record, _ = written(tmp_path / name, name, PAIR, StressCondition())
        assert record["stress"] == {"vdd": 1.20, "temperature": 125.0, "period": 1.0}
        for cell in PAIR:
            print(f"{name} {cell}: {millivolts(read[name][cell])}")

    # compare every corner with the first
    first = read[ONE_YEAR[0]]
    for cell in PAIR:
        assert first[cell] and all(value > 0 for value in first[cell].values()), f"{cell}: {first[cell]}"
    for name in ONE_YEAR[1:]:
        assert read[name] == first, f"{name} differs from {ONE_YEAR[0]}"

    # change the stress condition, not the corner
    for vdd, temperature in ((1.20, 25.0), (0.55, 125.0)):
        other, record, _ = written(tmp_path / f"stress_{vdd:.2f}V_{temperature:g}C", ONE_YEAR[0], PAIR,
                                   StressCondition(vdd, temperature))
        assert record["stress"]["vdd"] == vdd and record["stress"]["temperature"] == temperature
        for cell in PAIR:
            print(f"{ONE_YEAR[0]} {cell} stressed at {vdd:.2f} V, {temperature:g} C: {millivolts(other[cell])}")
            assert other[cell].keys() == first[cell].keys()
            for device, value in other[cell].items():
                assert 0 < value < first[cell][device], f"{cell} {device}: {value} against {first[cell][device]}"


def expected_shift(entry):
    if entry["alpha"] == 0:
        return 0.0
    constants = rd.load_constants()
    kv = rd.kv(entry["vgs"], entry["vth"], STRESS_TEMPERATURE, constants)
    assert entry["kv"] == pytest.approx(kv, rel=1e-12)
    return float(rd.shift(kv, entry["alpha"], STRESS_PERIOD, STRESS_TEMPERATURE, [rd.AGES["10y"]], constants)[0])


def check_against_model(read, record):
    assert record["stress"] == {"vdd": 1.20, "temperature": STRESS_TEMPERATURE, "period": STRESS_PERIOD}
    assert record["seconds"] == rd.AGES["10y"]
    for cell, devices in record["cells"].items():
        assert read[cell].keys() == devices.keys(), f"{cell}: netlist {sorted(read[cell])}, record {sorted(devices)}"
        for device, entry in devices.items():
            expected = expected_shift(entry)
            print(f"{cell} {device}: duty {entry['alpha']:.4g} ({entry['kind']}), netlist {read[cell][device] * 1000:.4f} mV, "
                  f"RD model {expected * 1000:.4f} mV")
            if entry["alpha"] == 0:
                assert read[cell][device] == 0.0
            else:
                assert read[cell][device] == pytest.approx(expected, rel=1e-5), f"{cell} {device}"


def test_netlist_literals_follow_the_rd_model(ten_years, tmp_path):
    read, record, _ = ten_years
    print(f"{TEN_YEARS}: netlist literals against rd.kv and rd.shift at {STRESS_TEMPERATURE:g} C, {STRESS_PERIOD:g} s")
    assert all(entry["alpha"] > 0 for devices in record["cells"].values() for entry in devices.values())
    check_against_model(read, record)

    # hold A low and B high, so nand2_2 XP0 is static and XP1 never stressed
    workload = CASES / "stress_workload_limits.toml"
    print(f"{TEN_YEARS}: sg13g2_nand2_2 under {workload.name}")
    read, record, _ = written(tmp_path, TEN_YEARS, ["sg13g2_nand2_2"], StressCondition(), workload)
    devices = record["cells"]["sg13g2_nand2_2"]
    assert (devices["XP0"]["alpha"], devices["XP1"]["alpha"]) == (1.0, 0.0)
    check_against_model(read, record)


def test_aged_inverter_delay_against_batch_deck(ten_years, tmp_path):
    read, _, paths = ten_years
    shift = read["sg13g2_inv_1"]["XP0"]
    kit = Kit()

    # run the batch deck on the aged and on the fresh netlist
    fresh_path = write_netlist(kit, Corner.parse("tt_1p20V_25C_fresh"), "sg13g2_inv_1", {}, tmp_path / "fresh")
    runs = {}
    for label, netlist in (("aged", paths["sg13g2_inv_1"]), ("fresh", fresh_path)):
        folder = tmp_path / f"batch_{label}"
        folder.mkdir()
        shutil.copyfile(netlist, folder / "inv_under_test.sp")
        runs[label] = (CASES / "aged_inv_batch.sp", folder)
    second = dict(zip(runs, side_by_side(runs.values())))
    for label in second:
        print(f"batch deck, {label} netlist: gate shift {second[label]['shift_read'] * 1000:.3f} mV, "
              f"rise {second[label]['rise_delay'] * 1e12:.2f} ps, fall {second[label]['fall_delay'] * 1e12:.2f} ps")
    assert second["aged"]["shift_read"] == pytest.approx(shift, abs=1e-9)
    assert second["fresh"]["shift_read"] == pytest.approx(0.0, abs=1e-9)

    # measure the same point with the characteriser
    setup = Setup(TEN_YEARS, ["sg13g2_inv_1"], root=tmp_path / "product", shifts={"sg13g2_inv_1": {"XP0": shift}})
    assert read_shifts(setup.netlists["sg13g2_inv_1"]) == {"XP0": shift}
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], SLEW, [LOAD], STEPS)
    with Pool(JOBS, root=tmp_path / "run") as pool:
        product = pool.map(measure_row, [(job,)])[0][0]
    print(f"characteriser at slew {SLEW} ns, load {LOAD} pF: rise {product['cell_rise'] * 1000:.2f} ps, "
          f"fall {product['cell_fall'] * 1000:.2f} ps")

    aged, fresh = second["aged"], second["fresh"]
    assert product["cell_rise"] == pytest.approx(aged["rise_delay"] * 1e9, rel=0.01)
    assert product["cell_fall"] == pytest.approx(aged["fall_delay"] * 1e9, rel=0.01)
    assert product["rise_transition"] == pytest.approx(aged["rise_slew"] * 1e9, rel=0.02)
    assert product["fall_transition"] == pytest.approx(aged["fall_slew"] * 1e9, rel=0.02)

    # keep the offset from going missing unnoticed
    gain = aged["rise_delay"] / fresh["rise_delay"] - 1
    print(f"aged rise over fresh rise: {gain * 100:+.2f}%")
    assert gain > 0.05


@pytest.mark.parametrize("values, message", [
    ({"vdd": 1.33}, "stress supply 1.33 V"),
    ({"vdd": 0.54}, "stress supply 0.54 V"),
    ({"vdd": 1.205}, "stress supply 1.205 V"),
    ({"temperature": 126.0}, "stress temperature 126 C"),
    ({"temperature": -41.0}, "stress temperature -41 C"),
    ({"temperature": 25.5}, "stress temperature 25.5 C"),
    ({"period": 0.0}, "stress period 0 s"),
    ({"period": math.inf}, "stress period inf s"),
    ({"period": math.nan}, "stress period nan s"),
])
def test_stress_condition_past_a_limit_fails(values, message):
    print(f"stress condition {values} must fail")
    with pytest.raises(ValueError, match=message):
        StressCondition(**values)


@pytest.mark.parametrize("values", [{"vdd": 0.55}, {"vdd": 1.32}, {"temperature": -40.0}, {"temperature": 125.0}])
def test_stress_condition_at_a_limit_passes(values):
    print(f"stress condition {values} is accepted")
    condition = StressCondition(**values)
    assert all(getattr(condition, name) == value for name, value in values.items())


@pytest.mark.parametrize("option, message", [("--stress-vdd", "stress supply 1.5 V"),
                                              ("--stress-temp", "stress temperature 150 C")])
def test_cli_rejects_a_bad_stress_condition(tmp_path, option, message):
    value = "1.5" if option == "--stress-vdd" else "150"
    root = tmp_path / "cli"
    print(f"ivshift lib {option} {value} must exit 2 before any run")
    run = subprocess.run(
        [sys.executable, "-m", "ivshift", "lib", "--corner", "tt_1p20V_25C_1y", option, value, "-j", "1",
         "--root", str(root)],
        cwd=ROOT, capture_output=True, text=True,
    )
    print(run.stderr.strip())
    assert run.returncode == 2
    assert "Traceback" not in run.stderr
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("ivshift: error: ") and message in lines[0]
    assert not root.exists()


def test_job_carries_every_offset_of_the_netlist(tmp_path):
    setup = Setup(TEN_YEARS, ["sg13g2_nand2_2"], root=tmp_path, shifts={"sg13g2_nand2_2": {"XP0": 0.0953}})
    job = setup.arc_job("sg13g2_nand2_2", setup.states["sg13g2_nand2_2"][0], SLEW, [LOAD], STEPS)
    print("offsets of the job:", job.offsets)
    assert job.offsets == {"v.x1.vshift_xp0": 0.0953, "v.x1.vshift_xp1": 0.0}
    assert "VSHIFT_XP0 shift_XP0 A dc 0\n" in (tmp_path / "netlist" / "sg13g2_nand2_2.sp").read_text()


def test_offset_that_reads_other_than_set_stops_the_run(tmp_path):
    print("an offset source altered behind the engine's back must fail the next read-back")
    with Pool(JOBS, root=tmp_path / "run") as pool:
        with pytest.raises(SpiceError, match=r"offset v.x1.vshift_xp0 reads 0.0954 V, set 0.0953 V"):
            pool.map(jobs.offset_behind_the_engine, [(str(tmp_path / "a"),)])


def test_offset_source_missing_from_the_circuit_stops_the_run(tmp_path):
    setup = Setup(TEN_YEARS, ["sg13g2_inv_1"], root=tmp_path, shifts={"sg13g2_inv_1": {"XP0": 0.0953}})
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], SLEW, [LOAD], STEPS)
    job.offsets["v.x1.vshift_xp9"] = 0.01
    with Pool(JOBS, root=tmp_path / "run") as pool:
        with pytest.raises(SpiceError, match="vshift_xp9"):
            pool.map(measure_row, [(job,)])
