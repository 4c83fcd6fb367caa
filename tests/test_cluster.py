# Release steps, their locks and their submission, apart from a running Slurm

import json
import os
import socket
import subprocess
import sys
from pathlib import Path

import pytest

from ivshift import cluster, release
from ivshift.corners import Corner
from ivshift.runs import LockError, StepLock, write_once

ROOT = Path(__file__).resolve().parents[1]


def corners(*names):
    return [Corner.parse(name) for name in names]


def test_steps_put_each_chain_ahead_of_its_corners():
    steps = release.release_steps(corners("tt_1p20V_m40C_fresh", "tt_1p20V_25C_1y", "ss_1p08V_125C_fresh",
                                          "tt_0p55V_25C_10y", "tt_1p20V_0C_fresh"))
    print([step.key for step in steps])
    assert [(s.kind, s.name, s.after) for s in steps] == [
        ("chain", "tt_1p20V", None), ("corner", "tt_1p20V_m40C_fresh", "tt_1p20V"),
        ("corner", "tt_1p20V_25C_1y", "tt_1p20V"), ("corner", "ss_1p08V_125C_fresh", None),
        ("chain", "tt_0p55V", None), ("corner", "tt_0p55V_25C_10y", "tt_0p55V"),
        ("corner", "tt_1p20V_0C_fresh", "tt_1p20V")]


def test_step_command_carries_the_release_arguments():
    from ivshift.ageing import StressCondition
    options = release.Options(root="build/x", condition=StressCondition(1.1, 85), cells=("sg13g2_inv_1",),
                              plan_folder="lib", pending="signoff/pending", name="ivshift-try")
    command = release.step_command(release.Step("corner", "tt_1p20V_25C_1y", "tt_1p20V"), options)
    assert command == [sys.executable, "-m", "ivshift", "release", "--corner", "tt_1p20V_25C_1y", "--root", "build/x",
                       "--stress-vdd", "1.1", "--stress-temp", "85", "--name", "ivshift-try", "--plan", "lib",
                       "--cell", "sg13g2_inv_1", "--pending", "signoff/pending"]
    assert "-j" not in command


def test_resources_by_hand():
    # a chain on 8 cores: twice 28,145 core-seconds over 8 cores is 117.3 minutes, rounded up
    assert cluster.resources("chain", 8) == {"cpus_per_task": 8, "mem": "18G", "time": 118}
    # a corner on 1 core: twice 3,258 core-seconds is 108.6 minutes
    assert cluster.resources("corner", 1) == {"cpus_per_task": 1, "mem": "4G", "time": 109}


def test_lock_is_exclusive_and_a_dead_process_lock_clears(tmp_path, monkeypatch):
    monkeypatch.delenv("SLURM_JOB_ID", raising=False)
    lock = StepLock(tmp_path, "corner-tt_1p20V_25C_fresh")
    with lock:
        assert lock.holder()["pid"] == os.getpid()
        with pytest.raises(LockError, match=f"held by {socket.gethostname()}, process {os.getpid()}"):
            StepLock(tmp_path, "corner-tt_1p20V_25C_fresh").take()
    assert lock.holder() is None

    # a process of this host that has ended
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    lock.path.write_text(json.dumps({"host": socket.gethostname(), "pid": int(ended.stdout), "job": None}))
    lock.take()
    assert lock.holder()["pid"] == os.getpid()
    lock.release()

    # another host's lock, and a submitted job's own lock taken over by the job
    lock.path.write_text(json.dumps({"host": "nohost", "pid": 1, "job": None}))
    with pytest.raises(LockError, match="held by nohost"):
        lock.take()
    lock.path.write_text(json.dumps({"host": "nohost", "pid": 1, "job": "42"}))
    monkeypatch.setenv("SLURM_JOB_ID", "42")
    assert lock.take()["job"] == "42"
    monkeypatch.setenv("SLURM_JOB_ID", "43")
    with pytest.raises(LockError, match="job 42"):
        lock.take()


def test_write_once_never_replaces(tmp_path):
    path = tmp_path / "plan" / "ivshift_tt_1p20V.0123.plan.toml"
    assert write_once(path, "first\n") and not write_once(path, "second\n")
    assert path.read_text() == "first\n" and sorted(p.name for p in path.parent.iterdir()) == [path.name]


def test_done_only_with_the_same_arguments_and_sources(tmp_path):
    step = release.Step("corner", "ss_1p08V_125C_fresh")
    options = release.Options(root=str(tmp_path), cells=("sg13g2_inv_1",))
    assert not release.is_done(tmp_path, step, options)
    release.mark_done(tmp_path, step, options)
    assert release.is_done(tmp_path, step, options)
    assert not release.is_done(tmp_path, step, release.Options(root=str(tmp_path)))
    record = json.loads(release.done_path(tmp_path, step).read_text())
    release.done_path(tmp_path, step).write_text(json.dumps(record | {"sources": "0" * 64}))
    assert not release.is_done(tmp_path, step, options)
    release.done_path(tmp_path, step).write_text('{"step": ')
    assert not release.is_done(tmp_path, step, options)


@pytest.mark.parametrize("holder, state, live", [
    ({"host": "nohost", "pid": 7, "job": "12"}, "PENDING", True),
    ({"host": "nohost", "pid": 7, "job": "12"}, "RUNNING", True),
    ({"host": "nohost", "pid": 7, "job": "12"}, None, False),
    ({"host": "nohost", "pid": 7, "job": "12"}, "FAILED", False),
    ({"host": None, "pid": None, "job": None}, None, False),
])
def test_a_lock_counts_only_while_its_job_can_run(tmp_path, monkeypatch, holder, state, live):
    monkeypatch.setattr(cluster, "job_state", lambda job: state)
    lock = StepLock(tmp_path, "chain-tt_1p20V")
    lock.path.parent.mkdir(parents=True)
    lock.path.write_text(json.dumps(holder))
    assert (cluster.live_holder(lock) is not None) == live
    assert lock.path.exists() == live


def test_submit_without_slurm_refuses_in_one_line(tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    (bare / "python3").symlink_to(sys.executable)
    env = dict(os.environ, PATH=str(bare))
    result = subprocess.run([sys.executable, "-m", "ivshift", "release", "--submit", "--root", str(tmp_path / "r")],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stderr)
    assert result.returncode == 2 and result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "no Slurm on this machine" in lines[0] and "make release" in lines[0]


def test_chain_of_a_supply_off_the_grid_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ivshift", "release", "--chain", "ss_1p08V", "--root",
                             str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "is not a supply of the release grid" in result.stderr


def test_corner_without_its_chain_names_the_chain(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ivshift", "release", "--corner", "tt_1p20V_25C_fresh", "--cell",
                             "sg13g2_inv_1", "--root", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2 and "run its chain first (python3 -m ivshift release --chain tt_1p20V)" in \
        result.stderr


def test_supply_plan_read_back_gives_each_corner_the_plan_it_was_written_from(tmp_path):
    plan = {"supply": "tt_0p90V", "span_ns": 190.0, "index_corner": "tt_0p90V_m40C_10y",
            "window_corner": "tt_0p90V_m40C_10y", "refined": ["tt_0p90V_m40C_fresh"], "held": ["sg13g2_inv_1"],
            "checked_below": {"-40": 13.033741234567, "125": 7.7336331},
            "steps": {"sg13g2_inv_1": 25}, "trtol": {"sg13g2_inv_1": 1},
            "grids": {"sg13g2_inv_1": {"slews": [0.0186, 0.174, 6.0, 14.0], "loads": [0.001, 0.3]}}}
    path, written = release.write_supply_plan(plan, tmp_path, "abc1234", "0123456789abcdef")
    assert written and path.name == "ivshift_tt_0p90V.0123456789abcdef.plan.toml"
    back = release.read_supply_plan(tmp_path, "tt_0p90V", "0123456789abcdef")
    for name in ("tt_0p90V_25C_fresh", "tt_0p90V_85C_10y"):
        corner = Corner.parse(name)
        assert json.dumps(release.corner_plan(back, corner), sort_keys=True) == \
            json.dumps(release.corner_plan(plan, corner), sort_keys=True)
    assert back["held"] == ["sg13g2_inv_1"]
    # written once: another plan under the same name leaves the first
    assert not release.write_supply_plan(plan | {"span_ns": 200.0}, tmp_path, "abc1234", "0123456789abcdef")[1]
    path.write_text("supply = 1\n")
    with pytest.raises(release.ReleaseError, match="unreadable supply plan"):
        release.read_supply_plan(tmp_path, "tt_0p90V", "0123456789abcdef")
    with pytest.raises(release.ReleaseError, match="run its chain first"):
        release.read_supply_plan(tmp_path, "tt_0p90V", "fedcba9876543210")
