# Plans, slew index extension and the journal

import json

import pytest

from ivshift.char.corner import Runner, choose_steps, extension_point
from ivshift.char.journal import Journal
from ivshift.char.plan import PlanError, read_plan, write_plan

RESULTS = {
    "sg13g2_inv_1": {"corner": "tt_1p20V_25C_fresh", "slews": [0.0186, 0.174, 4.5], "loads": [0.001, 0.3],
                     "steps": 150, "commit": "abc1234", "date": "2026-12-20 19:00 UTC"},
    "sg13g2_mux2_1": {"corner": "tt_1p20V_25C_fresh", "slews": [0.0186, 0.174, 4.5], "loads": [0.001, 0.3],
                      "steps": 400, "commit": "abc1234", "date": "2026-12-20 19:00 UTC"},
}


def test_plan_round_trip(tmp_path):
    path = write_plan(RESULTS, tmp_path)
    print(path.read_text())
    plan = read_plan(tmp_path, "tt_1p20V_25C_fresh")
    assert plan["slews"] == [0.0186, 0.174, 4.5]
    assert plan["loads"] == [0.001, 0.3]
    assert plan["steps"] == {"sg13g2_inv_1": 150, "sg13g2_mux2_1": 400}


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError, match="no plan for corner ss_1p08V_125C_fresh"):
        read_plan(tmp_path, "ss_1p08V_125C_fresh")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("[steps]", "[steps"), "does not parse"),
    (lambda t: t.replace('corner = "tt_1p20V_25C_fresh"', 'corner = "ff_1p32V_m40C_fresh"'), "holds corner"),
    (lambda t: t.replace("slews = [0.0186, 0.174, 4.5]", "slews = [0.174, 0.0186, 4.5]"), "ascending"),
    (lambda t: t.replace("loads = [0.001, 0.3]", "loads = [0.001]"), "at least two"),
    (lambda t: t.replace("sg13g2_mux2_1 = 400", "sg13g2_mux2_1 = 0"), "positive whole number"),
    (lambda t: t.replace("sg13g2_mux2_1 = 400", 'sg13g2_mux2_1 = "400"'), "positive whole number"),
])
def test_garbled_plan_fails(tmp_path, change, message):
    path = write_plan(RESULTS, tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(PlanError, match=message):
        read_plan(tmp_path, "tt_1p20V_25C_fresh")


def test_extension_just_past_the_index():
    slews = [0.0186, 0.174, 2.5074]
    print("a transition equal to the index end needs no point; one just past it gets 1.2 times, rounded up")
    assert extension_point(slews, 2.5074) is None
    assert extension_point(slews, 2.5075) == 3.1
    assert extension_point(slews, 3.694) == 4.5
    assert extension_point(slews, 5.721) == 6.9
    assert extension_point([0.01, 0.08], 0.0834) == 0.11


class Done:
    """A pool that records what it was asked to run and answers with the argument doubled."""

    def __init__(self):
        self.asked = []

    def map(self, function, argument_lists, label=None, each=None):
        results = []
        for index, (function, value) in enumerate(argument_lists):
            self.asked.append(value)
            result = (2 * value, 1, 0.5)
            results.append(result)
            each(index, result)
        return results


def test_journal_resumes_and_drops_a_cut_line(tmp_path):
    jobs = [(f"row/{n}", "sg13g2_inv_1", abs, n) for n in range(4)]
    first = Runner(Done(), Journal(tmp_path, "f" * 64))
    assert first.map(jobs[:2], "first") == [0, 2]
    path = tmp_path / f"journal-{'f' * 16}.jsonl"
    with open(path, "a") as stream:
        stream.write(json.dumps({"key": "row/2", "cell": "sg13g2_inv_1", "value": 4})[:20])
    pool = Done()
    again = Runner(pool, Journal(tmp_path, "f" * 64))
    print("resumed entries", again.journal.resumed)
    assert again.map(jobs, "again") == [0, 2, 4, 6]
    assert pool.asked == [2, 3]
    assert again.runs["sg13g2_inv_1"] == 4
    other = Runner(Done(), Journal(tmp_path, "e" * 64))
    assert other.journal.resumed == 0


class Probed:
    """A runner that answers step probes from a table of counts."""

    def __init__(self, counts):
        self.counts = counts

    def map(self, jobs, label):
        return [self.counts[key] for key, *_ in jobs]


class Cells:
    class corner:
        name = "tt_1p20V_25C_fresh"

    class state:
        def __init__(self, key):
            self.key = key

    cells = {"sg13g2_inv_1": None, "sg13g2_nand2_2": None}
    states = {"sg13g2_inv_1": [state("A_none")], "sg13g2_nand2_2": [state("A_B1"), state("B_A1")]}

    def arc_job(self, name, state, slew, loads, steps):
        return None


def probe_counts(nand_a, nand_b, inverter):
    counts = {}
    for name, key, count in (("sg13g2_inv_1", "A_none", inverter), ("sg13g2_nand2_2", "A_B1", nand_a),
                             ("sg13g2_nand2_2", "B_A1", nand_b)):
        counts[f"probe/{name}/{key}/0.0186/0.001"] = 100
        counts[f"probe/{name}/{key}/4.5/0.001"] = count
    return counts


def test_step_count_is_the_largest_of_each_cell_in_both_orders():

    for nand_a, nand_b in ((300, 600), (600, 300)):
        steps, chosen = choose_steps(Cells(), Probed(probe_counts(nand_a, nand_b, 150)), [0.0186, 4.5], [0.001, 0.3])
        print(steps)
        assert steps == {"sg13g2_inv_1": 150, "sg13g2_nand2_2": 600}


def test_step_probe_without_a_count_fails():

    with pytest.raises(RuntimeError, match="cell sg13g2_nand2_2, arc B_A1, point slew 4.5 ns"):
        choose_steps(Cells(), Probed(probe_counts(300, None, 150)), [0.0186, 4.5], [0.001, 0.3])
