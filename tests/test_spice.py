# ngspice engine

import multiprocessing

import pytest

import jobs
from ivshift.kit import CELLS
from ivshift.runs import Pool
from ivshift.spice import Engine, EngineError, SpiceError


MOVE_STEPS = 35


@pytest.fixture(scope="module")
def moves(tmp_path_factory):
    root = tmp_path_factory.mktemp("moves")
    cells = list(CELLS)
    with Pool(2, root=root / "run") as pool:
        found = pool.map(jobs.moved_points, [(str(root / cell), cell, MOVE_STEPS) for cell in cells])
    return dict(zip(cells, found))


@pytest.mark.parametrize("cell", CELLS)
def test_moved_point_equals_a_fresh_load(moves, cell):
    print(f"design review T1: {cell}, each move in one circuit by alter, against a circuit loaded for the point")
    checked = set()
    for move, point, condition, altered, fresh in moves[cell]:
        print(f"  {move}, point {point}: " + ", ".join(f"{q} {altered[q]:.7g} against {fresh[q]:.7g}" for q in sorted(fresh)))
        for quantity, value in fresh.items():
            assert altered[quantity] == pytest.approx(value, rel=1e-6, abs=1e-18), (move, point, quantity)
        checked.add((move, point))
    assert checked == {(move, point) for move in jobs.MOVES for point in "ab"}


@pytest.mark.parametrize("cell", CELLS)
def test_moves_change_the_point(moves, cell):
    print("each move must change the point by more than 1% somewhere, or the comparison above proves nothing")
    found = {(move, point): altered for move, point, _, altered, _ in moves[cell]}
    for point in "ab":
        for one, other in (("cold to hot", "hot to cold"), ("fresh to aged", "aged to fresh")):
            first, second = found[(one, point)], found[(other, point)]
            change = max(abs(first[q] / second[q] - 1) for q in first)
            print(f"  point {point}, {one.split()[-1]} against {other.split()[-1]}: {100 * change:.2f}%")
            assert change > 0.01, (point, one)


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
