# The command line: bad input and failed runs end in one line and a non-zero status

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

FAILED_PLAN = """corner = "tt_1p20V_25C_fresh"
slews = [0.0186, 0.0576]
loads = [0.001, 0.3]
span_ns = 0.5

[steps]
sg13g2_inv_1 = 25
"""


def ivshift(*args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ivshift", *args], cwd=cwd, capture_output=True, text=True,
                          env=env)


def one_line(result, status, start, words, quiet=True):
    """The error is the only line; with quiet, bad input stops before any progress line too."""
    print(result.stdout[-400:], result.stderr)
    assert result.returncode == status
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(start) and all(w in lines[0] for w in words)
    if quiet:
        assert result.stdout == ""


def test_bad_cell(tmp_path):
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "nocell", "--root", str(tmp_path)),
             2, "ivshift: error:", ["not a cell of ivshift: nocell"])


@pytest.mark.parametrize("command", ["lib", "release"])
def test_bad_corner(tmp_path, command):
    if command == "lib":
        result = ivshift("lib", "--corner", "nokit_1p20V_25C_fresh", "--root", str(tmp_path))
    else:
        listed = tmp_path / "set.toml"
        listed.write_text('[[corner]]\nname = "tt_1p20V_25C_old"\n')
        result = ivshift("release", "--config", str(listed), "--root", str(tmp_path))
    one_line(result, 2, "ivshift: error:", ["not a corner name"])


def test_missing_kit(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit"), "HOME": str(tmp_path)}
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--root", str(tmp_path),
                     env=env), 2, "ivshift: error:", ["kit ihp-sg13g2 not found", str(tmp_path / "nokit")])


def test_missing_release_configuration(tmp_path):
    one_line(ivshift("release", "--config", str(tmp_path / "none.toml"), "--root", str(tmp_path)),
             2, "ivshift: error:", ["none.toml: no such configuration"])


def test_release_count_below_one(tmp_path):
    one_line(ivshift("release", "--count", "0", "--root", str(tmp_path)), 2, "ivshift: error:",
             ["--count must be at least 1"])


def test_failed_run(tmp_path):
    """A window of 0.5 ns is far too short for sg13g2_inv_1 into 0.3 pF: the run fails and is not defaulted."""
    plans = tmp_path / "plans"
    plans.mkdir()
    (plans / "ivshift_tt_1p20V_25C_fresh.plan.toml").write_text(FAILED_PLAN)
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--plan", str(plans),
                     "-j", "1", "--root", str(tmp_path / "build")),
             1, "ivshift: failed:", ["tt_1p20V_25C_fresh", "sg13g2_inv_1", "0.3 pF"], quiet=False)


def test_default_kit_root_is_named_once(tmp_path):
    """Without PDK_ROOT the run names the kit root it takes, once, ahead of its work; the run itself fails
    fast on a window that is too short."""
    plans = tmp_path / "plans"
    plans.mkdir()
    (plans / "ivshift_tt_1p20V_25C_fresh.plan.toml").write_text(FAILED_PLAN)
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--plan", str(plans),
                     "-j", "2", "--root", str(tmp_path / "build"), env=env)
    lines = result.stdout.splitlines()
    print(lines[:2])
    named = [line for line in lines if "PDK_ROOT is not set" in line]
    assert len(named) == 1 and named[0] == lines[0] and "/opt/pdk/ihp-sg13g2" in named[0]
    assert result.returncode == 1


def test_plan_without_its_keys_names_them(tmp_path):
    plans = tmp_path / "plans"
    plans.mkdir()
    (plans / "ivshift_tt_1p20V_25C_fresh.plan.toml").write_text("[steps]\nsg13g2_inv_1 = 25\n")
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--plan", str(plans),
                     "--root", str(tmp_path / "build")),
             2, "ivshift: error:", ["no corner, grid (a plan holds", "ivshift_tt_1p20V_25C_fresh.plan.toml"])


def test_inversion_bad_cell_and_missing_sizing(tmp_path):
    one_line(ivshift("inversion", "--cell", "nocell", "--root", str(tmp_path)), 2, "ivshift: error:",
             ["not a cell of ivshift: nocell"])
    one_line(ivshift("inversion", "--vdd", "0.55", "--root", str(tmp_path), "-j", "1"), 2, "ivshift: error:",
             ["ivshift_tt_0p55V.sizing.json: no sizing of supply tt_0p55V"])


COMMANDS = ["lib", "release", "bench", "settled", "paths", "stress", "rd", "polarity", "k1", "inversion", "report",
            "study"]


def help_text(capsys, name):
    from ivshift.__main__ import main
    with pytest.raises(SystemExit) as stop:
        main([name, "--help"])
    assert stop.value.code == 0
    return " ".join(capsys.readouterr().out.split())


@pytest.mark.parametrize("name", COMMANDS)
def test_help_says_what_each_command_writes(capsys, name):
    text = help_text(capsys, name)
    print(f"{name}: {text[:160]}")
    assert "writes" in text.lower() or "Writes" in text


def test_help_of_polarity_and_report(capsys):
    assert "Exit status 1 when a point lies below the margin" in help_text(capsys, "polarity")
    assert "resum" not in help_text(capsys, "report").lower()


def test_missing_pending_list_stops_the_build_before_any_run(tmp_path):
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--pending",
                     str(tmp_path / "pending"), "--root", str(tmp_path / "build")),
             2, "ivshift: error:", ["no pending list", str(tmp_path / "pending")])
    assert not (tmp_path / "build" / "char").exists()


def test_garbled_pending_row_names_its_line(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("design:study   not built\narc:tt_1p20V_25C_fresh:sg13g2_inv_1/B/-/cell_rise   -9.0% at 1 ns\n")
    one_line(ivshift("release", "--config", "signoff/ivshift-run-tt_0p55V.toml", "--pending", str(pending),
                     "--root", str(tmp_path / "build")),
             2, "ivshift: error:", [f"{pending}:2", "sg13g2_inv_1 has no arc B/-"])


def test_worker_count_comes_from_the_allocation(monkeypatch):
    from ivshift.runs import allocated_cores
    monkeypatch.delenv("SLURM_CPUS_PER_TASK", raising=False)
    assert allocated_cores() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("SLURM_CPUS_PER_TASK", "3")
    assert allocated_cores() == 3
    for garbled in ("0", "two", ""):
        monkeypatch.setenv("SLURM_CPUS_PER_TASK", garbled)
        with pytest.raises(ValueError, match="SLURM_CPUS_PER_TASK"):
            allocated_cores()


def test_garbled_allocation_stops_with_one_line(tmp_path):
    env = dict(os.environ, SLURM_CPUS_PER_TASK="many")
    one_line(ivshift("lib", "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_inv_1", "--root", str(tmp_path),
                     env=env), 2, "ivshift: error:", ["SLURM_CPUS_PER_TASK='many'"])


def test_two_cores_run_two_workers(tmp_path):
    # three kit and aged corners of sg13g2_inv_1 on their committed plans, pinned to two cores
    result = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-m", "ivshift", "lib", "--corner",
                             "tt_1p20V_25C_fresh", "--corner", "ss_1p08V_125C_fresh", "--corner",
                             "ff_1p32V_m40C_fresh", "--cell", "sg13g2_inv_1", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-600:], result.stderr)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("1 cells, planned grid of") == 3 and "2 workers" in result.stdout
    folders = {p.name for p in (tmp_path / "run").rglob("w*") if p.is_dir()}
    assert folders == {"w00", "w01"}
