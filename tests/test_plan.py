# Plans, slew index extension and the journal

import json
from dataclasses import dataclass

import pytest

from ivshift.char.corner import Runner, choose_steps, extension_point, matches_reference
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
            result = (2 * value, 1, 0.5, {"tran": 0.25})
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
    print("time by kind of job", again.kinds)
    assert again.kinds["row"] == {"jobs": 4, "seconds": 2.0, "ngspice": {"tran": 1.0}}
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
    span = 60e-9
    states = {"sg13g2_inv_1": [state("A_none")], "sg13g2_nand2_2": [state("A_B1"), state("B_A1")]}

    def arc_job(self, name, state, slew, loads, steps):
        return Job(25.0)


@dataclass
class Job:
    temperature: float


def probe_counts(nand_a, nand_b, inverter, where="4.5/0.3/125C"):
    """Counts of every probe: 35 steps except one point of each state, which takes the count given."""
    counts = {}
    for name, key, count in (("sg13g2_inv_1", "A_none", inverter), ("sg13g2_nand2_2", "A_B1", nand_a),
                             ("sg13g2_nand2_2", "B_A1", nand_b)):
        for point in ("0.0186/0.001", "4.5/0.001", "4.5/0.3"):
            for temperature in ("-40C", "125C"):
                counts[f"probe/{name}/{key}/{point}/{temperature}"] = 35
        counts[f"probe/{name}/{key}/{where}"] = count
    return counts


@pytest.mark.parametrize("where", ["4.5/0.3/125C", "0.0186/0.001/-40C", "4.5/0.001/-40C"])
def test_step_count_is_the_largest_of_each_cell_in_both_orders(where):
    for nand_a, nand_b in ((300, 600), (600, 300)):
        steps, chosen = choose_steps(Cells(), Probed(probe_counts(nand_a, nand_b, 150, where)), [0.0186, 4.5], [0.001, 0.3])
        print(where, steps)
        assert steps == {"sg13g2_inv_1": 150, "sg13g2_nand2_2": 600}


def test_step_probes_at_both_extreme_temperatures_and_energy_when_hot():
    asked = []

    class Asking(Probed):
        def map(self, jobs, label):
            asked.extend((key, job.temperature, energy) for key, _, _, job, _, energy in jobs)
            return super().map(jobs, label)

    choose_steps(Cells(), Asking(probe_counts(35, 35, 35)), [0.0186, 4.5], [0.001, 0.3])
    temperatures = {temperature for _, temperature, _ in asked}
    print("probe temperatures", temperatures)
    assert temperatures == {-40.0, 125.0}
    assert all(energy == (temperature == 125.0) for _, temperature, energy in asked)
    assert len(asked) == 3 * 3 * 2


def test_step_probe_without_a_count_fails():
    with pytest.raises(RuntimeError, match=r"cell sg13g2_nand2_2, arc B_A1, point slew 4.5 ns load 0.3 pF at 125 C: "
                                           r"no step count up to 3200 matches the reference run \(1 ps step cap\)"):
        choose_steps(Cells(), Probed(probe_counts(300, None, 150)), [0.0186, 4.5], [0.001, 0.3])


def result(delay, energy):
    return {q: delay for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")} | {
        "rise_power": energy, "fall_power": energy}


def test_step_probe_limits_just_past_each():
    print("timing 0.5% or 0.2 ps; energy 1% or 0.1 aJ (1e-7 pJ), judged only when asked")
    reference = result(1.0, 0.01)
    assert matches_reference(result(1.0049, 0.01), reference)
    assert not matches_reference(result(1.0051, 0.01), reference)
    assert matches_reference(result(1.0, 0.0102), reference)
    assert not matches_reference(result(1.0, 0.0102), reference, energy=True)
    assert matches_reference(result(1.0, 0.01009), reference, energy=True)
    small = result(0.02, 5e-6)
    assert matches_reference(result(0.02019, 5.09e-6), small, energy=True)
    assert not matches_reference(result(0.02021, 5e-6), small, energy=True)
    assert not matches_reference(result(0.02, 5.11e-6), small, energy=True)


def test_input_hash_takes_the_sources_read_at_start(tmp_path, monkeypatch):
    """A source edited on disk while a run goes on does not change the run's own hashes."""
    from ivshift.char import corner
    setup = corner.Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=tmp_path)
    before = setup.input_hash()
    edited = tmp_path / "corner.py"
    edited.write_text("# an edit made while the run goes on\n")
    monkeypatch.setattr(corner, "SOURCES", [edited])
    assert setup.input_hash() == before
