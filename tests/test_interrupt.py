# Ctrl-C during a run, and the run that resumes it

import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from ivshift.char.corner import read_cache

ROOT = Path(__file__).resolve().parents[1]
# polls of the journal, a tenth of a second apart, before the run is interrupted
POLLS = 600


def command(root):
    return [sys.executable, "-m", "ivshift", "lib", "-j", "2", "--plan", str(ROOT / "lib"),
            "--corner", "tt_1p20V_25C_fresh", "--cell", "sg13g2_nand2_2", "--root", str(root)]


def journal_lines(folder):
    found = list(folder.glob("journal-*.jsonl"))
    return found[0].read_text().splitlines() if found else []


def test_ctrl_c_stops_the_run_and_the_rerun_repeats_nothing(tmp_path):
    root = tmp_path / "build"
    folder = root / "char" / "tt_1p20V_25C_fresh" / "planned"
    # a shell that starts jobs in the background leaves SIGINT ignored, so the run gets the default back
    process = subprocess.Popen(command(root), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    for _ in range(POLLS):
        if len(journal_lines(folder)) >= 3 or process.poll() is not None:
            break
        time.sleep(0.1)
    assert process.poll() is None, f"the run ended before it could be interrupted: {process.communicate()[1]}"
    os.killpg(process.pid, signal.SIGINT)
    _, error = process.communicate()
    lines = journal_lines(folder)
    print(f"interrupted after {len(lines)} journal entries: exit {process.returncode}, stderr {error!r}")
    assert process.returncode == 130
    assert error.splitlines() == [
        "ivshift: interrupted; every finished job is kept in its journal, and the same command resumes"]
    entries = [json.loads(line) for line in lines]
    assert len({e["key"] for e in entries}) == len(entries)

    again = subprocess.run(command(root), cwd=ROOT, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    taken = [int(n) for n in re.findall(r": (\d+) of \d+ jobs taken from ", again.stdout)]
    print(f"rerun took {taken} jobs from the journal and wrote {again.stdout.splitlines()[-1]}")
    assert sum(taken) == len(entries)


def test_cut_journal_line_keeps_the_next_entry(tmp_path):
    from ivshift.runs import Journal

    journal = Journal(tmp_path, "0" * 16)
    journal.put("first", "inv", 1.0, 1, 0.1)
    with open(journal.path, "a") as stream:
        stream.write('{"key": "cut", "cell": "inv", "val')
    resumed = Journal(tmp_path, "0" * 16)
    resumed.put("second", "inv", 2.0, 1, 0.1)
    again = Journal(tmp_path, "0" * 16)
    print(f"journal after a cut line: {sorted(again.entries)}")
    assert sorted(again.entries) == ["first", "second"]


def test_sigterm_stops_the_workers_and_keeps_the_journal(tmp_path):
    root = tmp_path / "build"
    folder = root / "char" / "tt_1p20V_25C_fresh" / "planned"
    process = subprocess.Popen(command(root), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    for _ in range(POLLS):
        if len(journal_lines(folder)) >= 3 or process.poll() is not None:
            break
        time.sleep(0.1)
    assert process.poll() is None, f"the run ended before it could be stopped: {process.communicate()[1]}"
    children = subprocess.run(["pgrep", "-P", str(process.pid)], capture_output=True, text=True).stdout.split()
    # the pool's workers, not the resource tracker that multiprocessing starts beside them
    workers = [pid for pid in children if "spawn_main" in Path(f"/proc/{pid}/cmdline").read_text()]
    # SIGTERM to the main process alone, as a scheduler or kill sends it
    os.kill(process.pid, signal.SIGTERM)
    _, error = process.communicate()
    print(f"stopped with {len(journal_lines(folder))} journal entries and {len(workers)} workers: {error!r}")
    assert process.returncode == 143
    assert error.splitlines() == [
        "ivshift: terminated; every finished job is kept in its journal, and the same command resumes"]
    assert workers
    left = [pid for pid in workers if Path(f"/proc/{pid}").exists()]
    assert not left, f"workers {left} outlived the run"
    assert len(journal_lines(folder)) >= 3


def test_cut_record_counts_as_absent(tmp_path, capsys):
    """A record cut off by a kill half way through its write is taken as absent, and the others stay."""
    digest = "d" * 64
    (tmp_path / "sg13g2_inv_1.json").write_text(json.dumps({"input_hash": digest, "cell": "sg13g2_inv_1"}))
    whole = json.dumps({"input_hash": digest, "cell": "sg13g2_nand2_2"}, indent=1)
    (tmp_path / "sg13g2_nand2_2.json").write_text(whole[:len(whole) // 2])
    cached = read_cache(tmp_path, ["sg13g2_inv_1", "sg13g2_nand2_2", "sg13g2_nor3_1"], digest)
    assert list(cached) == ["sg13g2_inv_1"]
    assert "sg13g2_nand2_2.json: unreadable record, taken as absent" in capsys.readouterr().out
