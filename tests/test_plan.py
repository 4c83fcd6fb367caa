# Plans, slew index extension and the journal

import json
from dataclasses import dataclass

import pytest

from ivshift.char.corner import choose_steps, extension_point, matches_reference
from ivshift.char.plan import PlanError, read_plan, write_plan
from ivshift.runs import Journal, Runner

# each cell on a grid of its own
RESULTS = {
    "sg13g2_inv_1": {"corner": "tt_1p20V_25C_fresh", "slews": [0.0186, 0.174, 4.5], "loads": [0.001, 0.3],
                     "steps": 150, "commit": "abc1234", "date": "2026-12-20 19:00 UTC"},
    "sg13g2_mux2_1": {"corner": "tt_1p20V_25C_fresh", "slews": [0.0186, 0.0963, 0.174, 4.5],
                      "loads": [0.001, 0.039, 0.3], "steps": 400, "commit": "abc1234", "date": "2026-12-20 19:00 UTC"},
}


def test_plan_round_trip(tmp_path):
    path = write_plan(RESULTS, tmp_path)
    print(path.read_text())
    plan = read_plan(tmp_path, "tt_1p20V_25C_fresh")
    assert plan["grids"] == {
        "sg13g2_inv_1": {"slews": [0.0186, 0.174, 4.5], "loads": [0.001, 0.3]},
        "sg13g2_mux2_1": {"slews": [0.0186, 0.0963, 0.174, 4.5], "loads": [0.001, 0.039, 0.3]},
    }
    assert plan["steps"] == {"sg13g2_inv_1": 150, "sg13g2_mux2_1": 400}


def test_plan_names_a_tolerance_other_than_ngspices_own(tmp_path):
    results = {name: dict(data) for name, data in RESULTS.items()}
    results["sg13g2_mux2_1"]["trtol"] = 1
    results["sg13g2_inv_1"]["trtol"] = 7
    path = write_plan(results, tmp_path)
    print(path.read_text())
    assert "[trtol]\nsg13g2_mux2_1 = 1\n" in path.read_text()
    assert read_plan(tmp_path, "tt_1p20V_25C_fresh")["trtol"] == {"sg13g2_mux2_1": 1}
    # a plan whose cells all run at ngspice's own tolerance has no table
    assert "trtol" not in write_plan(RESULTS, tmp_path).read_text()
    assert "trtol" not in read_plan(tmp_path, "tt_1p20V_25C_fresh")


@pytest.mark.parametrize("table, message", [
    ("[trtol]\nsg13g2_mux2_1 = 3\n", "trtol of sg13g2_mux2_1 must be one of 7, 1"),
    ("[trtol]\nsg13g2_mux2_1 = true\n", "trtol of sg13g2_mux2_1 must be one of 7, 1"),
    ("[trtol]\nsg13g2_nor3_1 = 1\n", "trtol names sg13g2_nor3_1, which has no step count"),
    ("trtol = 1\n", "trtol must be a table of cells"),
])
def test_garbled_tolerance_fails(tmp_path, table, message):
    path = write_plan(RESULTS, tmp_path)
    text = path.read_text()
    path.write_text(table + text if not table.startswith("[") else text + "\n" + table)
    with pytest.raises(PlanError, match=message):
        read_plan(tmp_path, "tt_1p20V_25C_fresh")


def test_missing_plan_fails(tmp_path):
    with pytest.raises(PlanError, match="no plan for corner ss_1p08V_125C_fresh"):
        read_plan(tmp_path, "ss_1p08V_125C_fresh")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("[steps]", "[steps"), "does not parse"),
    (lambda t: t.replace('corner = "tt_1p20V_25C_fresh"', 'corner = "ff_1p32V_m40C_fresh"'), "holds corner"),
    (lambda t: t.replace("slews = [0.0186, 0.174, 4.5]", "slews = [0.174, 0.0186, 4.5]"), "inv_1.slews must be "
                                                                                            "positive and ascending"),
    (lambda t: t.replace("loads = [0.001, 0.3]", "loads = [0.001]"), "inv_1.loads must be a list of at least two"),
    (lambda t: t.replace("loads = [0.001, 0.3]", 'loads = [0.001, "0.3"]'), "inv_1.loads must be a list"),
    (lambda t: t.replace("sg13g2_mux2_1 = 400", "sg13g2_mux2_1 = 0"), "positive whole number"),
    (lambda t: t.replace("sg13g2_mux2_1 = 400", 'sg13g2_mux2_1 = "400"'), "positive whole number"),
    (lambda t: t.replace('corner = "tt_1p20V_25C_fresh"\n', ""), r"no corner \("),
    (lambda t: t.replace("[steps]", "[counts]"), r"no steps \("),
    (lambda t: t.split("[grid.")[0], r"no grid \("),
    (lambda t: t.split("[grid.sg13g2_mux2_1]")[0], "no grid for sg13g2_mux2_1"),
    (lambda t: t + "\n[grid.sg13g2_nor3_1]\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\n",
     "grid of sg13g2_nor3_1, which has no step count"),
    (lambda t: t + "extra = 1\n", "grid.sg13g2_mux2_1 must hold slews and loads and nothing else"),
    (lambda t: "# a plan whose keys were lost\n", r"no corner, steps, grid \("),
])
def test_garbled_plan_fails(tmp_path, change, message):
    path = write_plan(RESULTS, tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(PlanError, match=message):
        read_plan(tmp_path, "tt_1p20V_25C_fresh")


SHARED_PLAN = """corner = "tt_1p20V_25C_fresh"
slews = [0.0186, 0.174, 4.5]
loads = [0.001, 0.039, 0.3]

[steps]
sg13g2_inv_1 = 150
sg13g2_mux2_1 = 400
"""


def test_plan_of_one_grid_gives_every_cell_that_grid(tmp_path):
    (tmp_path / "ivshift_tt_1p20V_25C_fresh.plan.toml").write_text(SHARED_PLAN)
    plan = read_plan(tmp_path, "tt_1p20V_25C_fresh")
    shared = {"slews": [0.0186, 0.174, 4.5], "loads": [0.001, 0.039, 0.3]}
    assert plan["grids"] == {"sg13g2_inv_1": shared, "sg13g2_mux2_1": shared}


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("loads = [0.001, 0.039, 0.3]\n", ""), "a shared grid needs both slews and loads, and has "
                                                                 "only slews"),
    (lambda t: t + "\n[grid.sg13g2_inv_1]\nslews = [0.1, 0.2]\nloads = [0.1, 0.2]\n", "holds both"),
    (lambda t: t.replace("slews = [0.0186, 0.174, 4.5]", "slews = [0.174, 0.0186, 4.5]"),
     "grid.sg13g2_inv_1.slews must be positive and ascending"),
])
def test_garbled_plan_of_one_grid_fails(tmp_path, change, message):
    (tmp_path / "ivshift_tt_1p20V_25C_fresh.plan.toml").write_text(change(SHARED_PLAN))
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
    """A runner that answers step probes from a table of counts, [trtol 7, trtol 1] per probe, and the
    runs of both settings from a table of time points per run by cell and tolerance."""

    def __init__(self, counts, points=None):
        self.counts = counts
        self.points = points or {}
        self.timed = []

    def map(self, jobs, label):
        answers = []
        for key, name, function, job, *_ in jobs:
            if key.startswith("points/"):
                self.timed.append(key)
                answers.append(self.points[(name, job.trtol)])
            else:
                answers.append(self.counts[key])
        return answers


class Cells:
    class corner:
        name = "tt_1p20V_25C_fresh"

    class state:
        def __init__(self, key):
            self.key = key

    cells = {"sg13g2_inv_1": None, "sg13g2_nand2_2": None}
    span = 60e-9
    states = {"sg13g2_inv_1": [state("A_none")], "sg13g2_nand2_2": [state("A_B1"), state("B_A1")]}

    def arc_job(self, name, state, slew, loads, steps, trtol=7):
        return Job(25.0, trtol)


@dataclass
class Job:
    temperature: float
    trtol: int = 7


def probe_counts(nand_a, nand_b, inverter, where="4.5/0.3/125C", fine=None):
    """Counts of every probe at trtol 7: 35 steps except one point of each state, which takes the count
    given. At trtol 1 every probe finds fine (None: no count)."""
    counts = {}
    for name, key, count in (("sg13g2_inv_1", "A_none", inverter), ("sg13g2_nand2_2", "A_B1", nand_a),
                             ("sg13g2_nand2_2", "B_A1", nand_b)):
        for point in ("0.0186/0.001", "4.5/0.001", "4.5/0.3"):
            for temperature in ("-40C", "125C"):
                counts[f"probe/{name}/{key}/{point}/{temperature}"] = [35, fine]
        counts[f"probe/{name}/{key}/{where}"] = [count, fine]
    return counts


@pytest.mark.parametrize("where", ["4.5/0.3/125C", "0.0186/0.001/-40C", "4.5/0.001/-40C"])
def test_step_count_is_the_largest_of_each_cell_in_both_orders(where):
    for nand_a, nand_b in ((300, 600), (600, 300)):
        steps, tolerances, chosen = choose_steps(Cells(), Probed(probe_counts(nand_a, nand_b, 150, where)),
                                                 [0.0186, 4.5], [0.001, 0.3])
        print(where, steps)
        assert steps == {"sg13g2_inv_1": 150, "sg13g2_nand2_2": 600}
        assert tolerances == {"sg13g2_inv_1": 7, "sg13g2_nand2_2": 7}


@pytest.mark.parametrize("coarse, fine, chosen", [(300, 200, 1), (200, 300, 7), (250, 250, 7)])
def test_the_tolerance_whose_runs_take_fewer_points_is_chosen(coarse, fine, chosen):
    print(f"time points per run at trtol 7 {coarse}, at trtol 1 {fine}: trtol {chosen} chosen (7 on a tie)")
    runner = Probed(probe_counts(600, 300, 150, fine=25),
                    {(name, t): n for name in ("sg13g2_inv_1", "sg13g2_nand2_2") for t, n in ((7, coarse), (1, fine))})
    steps, tolerances, record = choose_steps(Cells(), runner, [0.0186, 4.5], [0.001, 0.3])
    assert tolerances == {"sg13g2_inv_1": chosen, "sg13g2_nand2_2": chosen}
    assert steps == ({"sg13g2_inv_1": 150, "sg13g2_nand2_2": 600} if chosen == 7 else
                     {"sg13g2_inv_1": 25, "sg13g2_nand2_2": 25})
    # both settings run once at each of the 6 probe points of each state, at the count each would use
    assert len(runner.timed) == 2 * 6 * 3
    assert "points/sg13g2_nand2_2/A_B1/4.5/0.3/125C/trtol7/600" in runner.timed
    assert "points/sg13g2_nand2_2/A_B1/4.5/0.3/125C/trtol1/25" in runner.timed
    assert record["sg13g2_nand2_2"]["points"] == {"trtol7": 12 * coarse, "trtol1": 12 * fine}


def test_a_tolerance_without_a_count_at_one_probe_is_not_a_candidate():
    counts = probe_counts(600, 300, 150, fine=25)
    counts["probe/sg13g2_nand2_2/B_A1/4.5/0.001/-40C"] = [None, 25]
    counts["probe/sg13g2_inv_1/A_none/0.0186/0.001/125C"] = [35, None]
    runner = Probed(counts)
    steps, tolerances, _ = choose_steps(Cells(), runner, [0.0186, 4.5], [0.001, 0.3])
    assert tolerances == {"sg13g2_inv_1": 7, "sg13g2_nand2_2": 1}
    assert steps == {"sg13g2_inv_1": 150, "sg13g2_nand2_2": 25}
    assert runner.timed == []


def test_tolerances_that_miss_at_different_probes_fail_naming_both():
    counts = probe_counts(600, 300, 150, fine=25)
    counts["probe/sg13g2_nand2_2/B_A1/4.5/0.001/-40C"] = [None, 25]
    counts["probe/sg13g2_nand2_2/A_B1/0.0186/0.001/125C"] = [35, None]
    with pytest.raises(RuntimeError, match=r"cell sg13g2_nand2_2: no truncation tolerance has a step count at every "
                                           r"probe point: trtol 7 has none for B_A1 at 4.5 ns into 0.001 pF, -40 C; "
                                           r"trtol 1 has none for A_B1 at 0.0186 ns into 0.001 pF, 125 C"):
        choose_steps(Cells(), Probed(counts), [0.0186, 4.5], [0.001, 0.3])


def test_step_probes_at_both_extreme_temperatures_and_energy_when_hot():
    asked = []

    class Asking(Probed):
        def map(self, jobs, label):
            asked.extend((key, job.temperature, energy) for key, _, _, (job, _), _, energy in jobs)
            return super().map(jobs, label)

    choose_steps(Cells(), Asking(probe_counts(35, 35, 35)), [0.0186, 4.5], [0.001, 0.3])
    temperatures = {temperature for _, temperature, _ in asked}
    print("probe temperatures", temperatures)
    assert temperatures == {-40.0, 125.0}
    assert all(energy == (temperature == 125.0) for _, temperature, energy in asked)
    assert len(asked) == 3 * 3 * 2


def test_step_probe_without_a_count_fails():
    with pytest.raises(RuntimeError, match=r"cell sg13g2_nand2_2, arc B_A1, point slew 4.5 ns load 0.3 pF at 125 C: "
                                           r"no step count up to 3200 matches the reference run \(1 ps step cap\)"
                                           r".* at trtol 7 or 1"):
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


def test_sources_take_in_the_deck_templates():
    from ivshift.char import corner
    from ivshift import decks
    print("a sizing or corner record covers the deck templates as it covers the code")
    for name in ("arc", "capacitance", "leakage"):
        assert decks.DECKS / f"{name}.sp" in corner.SOURCES
