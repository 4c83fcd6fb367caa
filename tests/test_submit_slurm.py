# A release of one cell sent to a one-node Slurm (tests/slurm.sh, which .ci/run starts)

import json
import os
import re
import shutil
import socket
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_1p20V_25C_fresh", "tt_1p20V_25C_1y")
# polls of the queue, a second apart, before a test gives up on its jobs
POLLS = 1800


def slurm(*command):
    return subprocess.run(list(command), capture_output=True, text=True)


def queue_empty():
    for number in range(POLLS):
        listed = slurm("squeue", "-h", "-o", "%i %T %j")
        assert listed.returncode == 0, listed.stderr
        if not listed.stdout.strip():
            return
        if number % 30 == 0:
            print(f"queue: {listed.stdout.strip()}", flush=True)
        time.sleep(1)
    raise AssertionError(f"the queue still holds jobs after {POLLS} polls")


def submitted(root):
    path = root / "submit" / "submissions.jsonl"
    return [json.loads(line) for line in path.read_text().splitlines()] if path.is_file() else []


def release(options, *extra):
    run = subprocess.run([sys.executable, "-m", "ivshift", "release", *options, *extra], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout[-1500:], run.stderr, flush=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_release_through_slurm(tmp_path):
    assert shutil.which("sbatch") and os.environ.get("SLURM_CONF"), \
        "no Slurm here: .ci/run installs slurm-wlm and munge and starts one node with tests/slurm.sh"
    assert slurm("sinfo", "-h").returncode == 0, "Slurm does not answer: start it with tests/slurm.sh start"
    root = tmp_path / "release"
    config = tmp_path / "two.toml"
    config.write_text("".join(f'[[corner]]\nname = "{name}"\n\n' for name in CORNERS))
    pending = tmp_path / "pending"
    pending.write_text("design:study   a row that is no part\n")
    options = ["--config", str(config), "--cell", "sg13g2_inv_1", "--root", str(root), "--cores", "2",
               "--pending", str(pending)]
    host = socket.gethostname()

    # the chain fails on a pending list gone by the time it starts, and its corners are killed with it
    assert slurm("scontrol", "update", f"nodename={host}", "state=drain", "reason=ivshift-test").returncode == 0
    try:
        release(options, "--submit")
        first = submitted(root)
        print([(entry["step"], entry["job"], entry["after"]) for entry in first])
        assert [entry["step"] for entry in first] == ["chain-tt_1p20V"] + [f"corner-{name}" for name in CORNERS]
        assert all(entry["after"] == first[0]["job"] for entry in first[1:])
        pending.unlink()
    finally:
        slurm("scontrol", "update", f"nodename={host}", "state=resume")
    queue_empty()
    assert not (root / "done").exists()
    assert not (root / "lib").exists()

    # a second submission sends the whole chain again, its corners behind the new chain job
    pending.write_text("design:study   a row that is no part\n")
    release(options, "--submit")
    second = submitted(root)[len(first):]
    assert [entry["step"] for entry in second] == [entry["step"] for entry in first]
    assert second[0]["job"] != first[0]["job"] and all(entry["after"] == second[0]["job"] for entry in second[1:])
    queue_empty()
    for entry in second:
        log = Path(entry["stdout"])
        print(f"{entry['step']} (job {entry['job']}): {log.read_text()[-600:]}")
    assert sorted(path.stem for path in (root / "done").glob("*.json")) == sorted(e["step"] for e in second)
    assert all((root / "lib" / f"ivshift_{name}.lib").is_file() for name in CORNERS)
    # each job ran its workers in run folders of its own step
    assert {"tt_1p20V", *CORNERS} <= {path.name for path in (root / "run").iterdir()}
    # corners of both ages read the one plan of their supply
    plans = {re.search(r"on the plan (\S+)", Path(entry["stdout"]).read_text())[1] for entry in second[1:]}
    assert len(plans) == 1 and Path(plans.pop()).is_file()

    # a third submission sends nothing, and make release runs each step by the command that its job ran
    release(options, "--submit")
    assert len(submitted(root)) == len(first) + len(second)
    printed = release(options, "-j", "2")
    commands = re.findall(r"release: (?:chain|corner) \S+: (.+)", printed)
    assert commands == [" ".join(entry["command"]) for entry in second]
    progress = re.findall(r"release: tt_\S+ (?:refined|planned).*", printed)
    assert len(progress) == len(CORNERS) and all(", cached in" in line for line in progress)
