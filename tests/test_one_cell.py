# A run of some cells keeps the corner's other cells in its library

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ivshift.liberty import read_back

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_1p20V_25C_fresh"


def run(root, *cells):
    command = [sys.executable, "-m", "ivshift", "lib", "-j", "2", "--plan", str(ROOT / "lib"), "--corner", CORNER,
               "--root", str(root)]
    for cell in cells:
        command += ["--cell", cell]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def library_cells(root):
    library = read_back(root / "lib" / f"ivshift_{CORNER}.lib")
    return [str(cell.args[0]) for cell in library.get_groups("cell")]


@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    run(root, "sg13g2_inv_1")
    second = run(root, "sg13g2_nand2_2")
    return root, second


def test_second_cell_keeps_the_first(two_runs):
    root, output = two_runs
    written = [line for line in output.splitlines() if "wrote" in line and line.endswith("sg13g2_inv_1")]
    print(written)
    assert written and "characterised sg13g2_nand2_2; kept from earlier runs sg13g2_inv_1" in written[0]
    assert library_cells(root) == ["sg13g2_inv_1", "sg13g2_nand2_2"]


@pytest.mark.parametrize("change, reason", [
    ("cell_hash", "its inputs changed since it was characterised"),
    # a record's grid is its own; one whose index ends short of what the cells just run drive is left out
    ("slews", "its slew index ends at 0.0576 ns, short of the"),
    ("garbled", "its record is unreadable or older than per-cell hashes"),
])
def test_stale_record_is_left_out_and_named(two_runs, change, reason):
    # The record is changed in place and put back, because the decks name the build folder and a
    # copied one would change every hash.
    root, _ = two_runs
    path = root / "char" / CORNER / "planned" / "sg13g2_inv_1.json"
    original = path.read_text()
    try:
        if change == "garbled":
            path.write_text(original[:100])
        else:
            record = json.loads(original)
            record[change] = "0" * 64 if change == "cell_hash" else record["slews"][:3]
            path.write_text(json.dumps(record))
        output = run(root, "sg13g2_nand2_2")
        notes = [line for line in output.splitlines() if "leaves out" in line]
        print(f"{change}: {notes}")
        assert len(notes) == 1 and notes[0].startswith(f"[ivshift] ivshift_{CORNER} leaves out sg13g2_inv_1: {reason}")
        assert library_cells(root) == ["sg13g2_nand2_2"]
    finally:
        path.write_text(original)
