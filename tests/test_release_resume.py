# A release killed after its first corner resumes without repeating it and loses no finished job

import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SET = ROOT / "tests" / "cases" / "release_small.toml"
# polls, a tenth of a second apart, before the run is killed
POLLS = 1200


def command(root, *extra):
    return [sys.executable, "-m", "ivshift", "release", "--config", str(SET), "--cell", "sg13g2_inv_1", "-j", "2",
            "--plan", str(ROOT / "lib"), "--root", str(root), *extra]


def journal_lines(root, corner):
    found = list((root / "char" / corner / "planned").glob("journal-*.jsonl"))
    return found[0].read_text().splitlines() if found else []


def test_killed_release_resumes_and_loses_nothing(tmp_path):
    root = tmp_path / "build"
    first = root / "lib" / "ivshift_ss_1p08V_125C_fresh.lib"
    process = subprocess.Popen(command(root), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    for _ in range(POLLS):
        if (first.exists() and len(journal_lines(root, "ff_1p32V_m40C_fresh")) >= 2) or process.poll() is not None:
            break
        time.sleep(0.1)
    assert process.poll() is None, f"the run ended before it could be killed: {process.communicate()}"
    os.killpg(process.pid, signal.SIGKILL)
    process.communicate()
    kept = journal_lines(root, "ff_1p32V_m40C_fresh")
    print(f"killed with the first corner written and {len(kept)} journal lines of the second")

    again = subprocess.run(command(root), cwd=ROOT, capture_output=True, text=True)
    print(again.stdout[-2000:])
    assert again.returncode == 0, again.stderr
    assert re.search(r"release: ss_1p08V_125C_fresh planned, cached in \d+ s; 1 done, 1 left", again.stdout)
    assert re.search(r"release: ff_1p32V_m40C_fresh planned in \d+ s; 2 done, 0 left", again.stdout)
    taken = [int(n) for n in re.findall(r"ff_1p32V_m40C_fresh: .*: (\d+) of \d+ jobs taken from ", again.stdout)]
    complete = []
    for line in kept:
        try:
            complete.append(json.loads(line)["key"])
        except json.JSONDecodeError:
            print(f"a line cut by the kill: {line[:80]}")
    # every job finished before the kill is taken from the journal, and none of them runs again
    assert sum(taken) == len(set(complete)) >= 2
    assert (root / "lib" / "ivshift_ff_1p32V_m40C_fresh.lib").exists()


def test_count_stops_the_release_and_the_next_run_goes_on(tmp_path):
    root = tmp_path / "build"
    once = subprocess.run(command(root, "--count", "1"), cwd=ROOT, capture_output=True, text=True)
    assert once.returncode == 0, once.stderr
    print(once.stdout[-800:])
    assert "release: stopped after 1 corners (--count 1); 1 left, the same command goes on" in once.stdout
    assert not (root / "lib" / "ivshift_ff_1p32V_m40C_fresh.lib").exists()
    again = subprocess.run(command(root, "--count", "1"), cwd=ROOT, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    assert "ss_1p08V_125C_fresh planned, cached" in again.stdout
    assert (root / "lib" / "ivshift_ff_1p32V_m40C_fresh.lib").exists()
