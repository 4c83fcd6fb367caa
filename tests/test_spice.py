# ngspice engine

import multiprocessing

import pytest

import jobs
from ivshift.spice import Engine, EngineError, Pool, SpiceError


def test_reset_matches_fresh_load(tmp_path):
    print("design review O1: a point after alterparam and reset against a fresh load at -40 C, 50 mV")
    with Pool(1, root=tmp_path / "run") as pool:
        after = pool.map(jobs.point_after_reset, [(str(tmp_path / "a"), -40.0, 0.05)])[0]
    with Pool(1, root=tmp_path / "run_fresh") as pool:
        fresh = pool.map(jobs.point_fresh, [(str(tmp_path / "b"), -40.0, 0.05)])[0]
    print("after reset", after, "fresh", fresh)
    assert after[0] == pytest.approx(fresh[0], rel=1e-9)
    assert after[1] == pytest.approx(0.05, abs=1e-12)
    assert fresh[1] == pytest.approx(0.05, abs=1e-12)
    assert after[2] == pytest.approx(fresh[2], rel=1e-6)
    assert after[3] == pytest.approx(fresh[3], rel=1e-6)


def test_reset_differs_from_nominal(tmp_path):
    print("the same point at 27 C and no offset must differ, or the comparison above proves nothing")
    with Pool(1, root=tmp_path / "run") as pool:
        cold = pool.map(jobs.point_fresh, [(str(tmp_path / "a"), -40.0, 0.05)])[0]
    with Pool(1, root=tmp_path / "run2") as pool:
        nominal = pool.map(jobs.point_fresh, [(str(tmp_path / "b"), 27.0, 0.0)])[0]
    assert abs(cold[0] - nominal[0]) > 0.02
    assert abs(cold[3] - nominal[3]) / nominal[3] > 0.01


def test_memory_flat(tmp_path):
    print("design review B5: resident memory over 1000 runs in one worker")
    with Pool(1, root=tmp_path / "run") as pool:
        before, after = pool.map(jobs.memory_over_runs, [(str(tmp_path / "a"), 1000)])[0]
    print(f"VmRSS {before} kB before, {after} kB after")
    assert after - before < 8 * 1024


def test_missing_crossing_raises(tmp_path):
    with Pool(1, root=tmp_path / "run") as pool:
        with pytest.raises(SpiceError, match=r"corner tt_1p20V_25C_fresh, cell sg13g2_inv_1, arc A .*measure failed"):
            pool.map(jobs.unreachable_crossing, [(str(tmp_path / "a"),)])


def test_wrong_pdk_fails(tmp_path):
    print("design review L5: PDK=nokit must stop the worker with a clear error")
    with pytest.raises(EngineError, match="PDK=nokit"):
        context = multiprocessing.get_context("spawn")
        with context.Pool(1) as pool:
            pool.apply(_start_engine, (str(tmp_path / "run"), "nokit"))


def test_workers_have_own_folders(tmp_path):
    with Pool(2, root=tmp_path / "run") as pool:
        names = set(pool.map(jobs.started, [()] * 8))
    assert names <= {"w00", "w01"}
    assert (tmp_path / "run" / "w00" / ".spiceinit").exists()


def _start_engine(run_dir, pdk):
    from ivshift.spice import Engine
    Engine(run_dir, pdk=pdk)


def test_circuit_loaded_again(tmp_path):
    print("two cells in turn in one worker: a circuit loaded again gives the same point")
    with Pool(1, root=tmp_path / "run") as pool:
        first, other, again, loads = pool.map(jobs.alternate_circuits, [(str(tmp_path / "a"),)])[0]
    assert loads == 3
    assert again == first
    assert other["cell_rise"] != first["cell_rise"]


def parser():
    engine = Engine.__new__(Engine)
    engine.context = "corner tt_1p20V_25C_fresh, cell sg13g2_inv_1, arc A (none), point slew 0.174 ns load 0.039 pF"
    return engine


def test_measures_read():
    lines = ["stdout delay1              =  1.732513e-10 targ=  4.18e-10 trig=  2.45e-10", "stdout level0 = 1.2"]
    assert parser()._measures(lines, ("delay1", "level0")) == {"delay1": 1.732513e-10, "level0": 1.2}


def test_missing_measure_fails():
    lines = ["stdout delay1              =  1.732513e-10 targ=  4.18e-10 trig=  2.45e-10"]
    with pytest.raises(SpiceError, match="measure failed: level0"):
        parser()._measures(lines, ("delay1", "level0"))


def test_failed_measure_line_fails():
    lines = [
        "stdout delay1              =  1.732513e-10 targ=  4.18e-10 trig=  2.45e-10",
        "stderr .meas tran delay1 trig v(sw) val=0.6 rise=1 targ v(y) val=0.6 cross=1 failed!",
    ]
    with pytest.raises(SpiceError, match="delay1"):
        parser()._measures(lines, ("delay1",))


def test_garbled_measure_line_fails():
    lines = ["stdout delay1 = not-a-number"]
    with pytest.raises(SpiceError, match="delay1"):
        parser()._measures(lines, ("delay1",))
