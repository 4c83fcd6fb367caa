# Method study: integrator, methods, fits, scoring and configuration

import math

import numpy as np
import pytest

from ivshift import ageing, rd
from ivshift.kit import CELLS
from ivshift.study import fits, methods, phases, score
from ivshift.study import run as study_run
from ivshift.study.config import CONFIG, StudyError, read_config
from ivshift.study.waveform import Waveform, stressed_states
from listed import PENDING

CONSTANTS = rd.load_constants()
TEMPERATURE = 125.0
# the PMOS of sg13g2_inv_1 at 1.20 V and 125 C, as tests/test_rd.py takes it
KV = rd.kv(1.2, 0.3698039, TEMPERATURE, CONSTANTS)


def by_equations(stressed, period=1.0):
    """ΔVth at the end of a waveform of whole periods, one run at a time through rd.stress_phase and
    rd.recovery_phase."""
    shift, elapsed = 0.0, 0.0
    kinds, counts = phases.runs(stressed)
    for kind, count in zip(kinds, counts):
        duration = count * period
        elapsed += duration
        if kind:
            shift = rd.stress_phase(shift, KV, duration, CONSTANTS)
        else:
            shift = rd.recovery_phase(shift, duration, elapsed, TEMPERATURE, CONSTANTS)
    return shift


def random_flags(count, seed=3, duty=0.5):
    return np.random.default_rng(seed).random(count) < duty


def integrate(stressed, marks, period=1.0, cuts=()):
    integrator, record = phases.Integrator(TEMPERATURE, CONSTANTS), {}
    start = 0
    for end in list(cuts) + [stressed.size]:
        methods.full_piece(integrator, stressed[start:end], period, marks, record)
        start = end
    return integrator, record


def test_full_integration_against_the_equations_run_by_run():
    print("full integration of 3000 random periods against rd.stress_phase and rd.recovery_phase run by run")
    stressed = random_flags(3000)
    _, record = integrate(stressed, [3000.0])
    ours, loop = phases.shift(record[3000.0], KV, CONSTANTS), by_equations(stressed)
    print(f"integrator {ours * 1000:.9f} mV, equations {loop * 1000:.9f} mV")
    assert ours == pytest.approx(loop, rel=1e-11)


def test_a_waveform_cut_anywhere_integrates_as_a_whole():
    stressed = random_flags(5000)
    marks = [777.0, 2500.0, 5000.0]
    _, whole = integrate(stressed, marks)
    _, cut = integrate(stressed, marks, cuts=[1, 13, 777, 778, 2499, 4000])
    print("whole", whole, "cut", cut)
    assert cut == pytest.approx(whole, rel=1e-13)


def test_full_integration_of_a_square_wave_equals_the_rd_model():
    print("a square wave of duty 0.3 at 1 s through the study's integrator and through rd.shift")
    integrator, cycles, record = phases.Integrator(TEMPERATURE, CONSTANTS), 2000, {}
    methods.feed_marked(integrator, np.tile([True, False], cycles), np.tile([0.3, 0.7], cycles), [1000.0, 2000.0],
                        record)
    ours = [phases.shift(record[t], KV, CONSTANTS) for t in (1000.0, 2000.0)]
    model = rd.shift(KV, 0.3, 1.0, TEMPERATURE, [1000.0, 2000.0], CONSTANTS).tolist()
    print(ours, model)
    assert ours == pytest.approx(model, rel=1e-11)


def test_time_slicing_with_one_period_equals_full_integration():
    print("time slicing at K = 1 against the equations run by run, read at every scored mark")
    stressed = random_flags(4000, seed=5)
    marks = [1500.0, 4000.0]
    slicer, record = methods.Slicer(1, 1.0, TEMPERATURE, CONSTANTS), {}
    slicer.feed(0, stressed[:2000], marks, record)
    slicer.feed(2000, stressed[2000:], marks, record)
    for mark in marks:
        sliced = phases.shift(record[mark], KV, CONSTANTS)
        loop = by_equations(stressed[:int(mark)])
        print(f"{mark:g} s: sliced {sliced * 1000:.9f} mV, equations {loop * 1000:.9f} mV")
        assert sliced == pytest.approx(loop, rel=1e-11)


def test_time_slicing_reads_a_mark_inside_a_slice_from_the_slice_cut_short():
    print("K = 4, read at 10 s: two whole slices and the first two periods of the third, rearranged by hand")
    stressed = np.array([0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1], dtype=bool)
    slicer, record = methods.Slicer(4, 1.0, TEMPERATURE, CONSTANTS), {}
    slicer.feed(0, stressed, [10.0], record)
    rearranged = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 0], dtype=bool)
    assert phases.shift(record[10.0], KV, CONSTANTS) == pytest.approx(by_equations(rearranged), rel=1e-12)


def test_a_slice_straddling_two_pieces_fails():
    slicer = methods.Slicer(10, 1.0, TEMPERATURE, CONSTANTS)
    with pytest.raises(StudyError):
        slicer.feed(5, np.ones(10, dtype=bool), [], {})


def test_compression_without_spread_on_a_square_wave_equals_full_integration():
    print("runs of 3 stressed and 2 unstressed periods: statistics with SD 0 regenerate the same waveform")
    stressed = np.tile([True, True, True, False, False], 2000)
    stats = methods.statistics(stressed[:1000])
    print(stats)
    assert (stats["stress"]["mean"], stats["stress"]["sd"], stats["recovery"]["mean"], stats["recovery"]["sd"]) == (
        3.0, 0.0, 2.0, 0.0)
    marks = [2503.0, 10000.0]
    _, full = integrate(stressed, marks)
    for mean_only in (False, True):
        integrator, record = phases.Integrator(TEMPERATURE, CONSTANTS), {}
        redraws = methods.regenerate(stats, np.random.default_rng(1), 1.0, marks, record, integrator,
                                     mean_only=mean_only, batch=700)
        assert redraws == 0
        assert [record[m] for m in marks] == pytest.approx([full[m] for m in marks], rel=1e-11)


def test_statistics_by_hand():
    stressed = np.array([1, 1, 0, 1, 0, 0, 0, 1], dtype=bool)
    stats = methods.statistics(stressed)
    # runs S2 R1 S1 R3, and the last S1 cut by the window
    assert stats["first_stressed"] is True
    assert stats["stress"] == {"runs": 2, "mean": 1.5, "sd": 0.5}
    assert stats["recovery"] == {"runs": 2, "mean": 2.0, "sd": 1.0}


def test_a_window_without_a_whole_recovery_run_fails():
    with pytest.raises(StudyError, match="no whole recovery run"):
        methods.statistics(np.array([1, 1, 1, 0, 0], dtype=bool))


def test_redraws_are_counted_and_leave_every_run_positive():
    values, redraws = methods.positive_normal(np.random.default_rng(2), 0.2, 1.0, 20000)
    first = np.random.default_rng(2).normal(0.2, 1.0, 20000)
    print(f"{int(np.sum(first <= 0))} of the first draws at or below zero, {int(redraws.sum())} redraws")
    assert np.all(values > 0)
    assert redraws.sum() >= np.sum(first <= 0) > 0
    assert np.array_equal(redraws > 0, first <= 0)


TRUTH = {
    "linear": {"a": 3.0, "b": 1.5},
    "exponential": {"a": 2.0, "b": 0.7},
    "quadratic": {"a": -1.2, "b": 3.0, "c": 0.4},
    "cubic": {"a": 0.8, "b": -1.2, "c": 3.0, "d": 0.4},
    "posynomial": {"a": 5.0, "b": 0.17},
    "log1": {"a": 0.6, "b": 4.0},
    "log2": {"a": 0.6, "b": 0.05, "c": 4.0},
}


@pytest.mark.parametrize("name", list(fits.FAMILIES))
def test_each_family_returns_its_own_parameters(name):
    family = fits.FAMILIES[name]
    x = np.arange(1, 21) / 20
    outcome = fits.fit(family, x, family.function(x, TRUTH[name]), 4000)
    print(name, family.formula, outcome["parameters"], outcome["evaluations"], "evaluations")
    assert outcome["converged"]
    for key, value in TRUTH[name].items():
        assert outcome["parameters"][key] == pytest.approx(value, rel=1e-6)
    assert outcome["r2"] == pytest.approx(1.0, abs=1e-12)


def test_every_family_is_scored():
    assert set(TRUTH) == set(fits.FAMILIES)


def test_a_fit_that_does_not_converge_is_a_miss_not_a_value():
    family = fits.FAMILIES["exponential"]
    x = np.arange(1, 21) / 20
    outcome = fits.fit(family, x, 5 + np.log(x), 1)
    print(outcome)
    assert not outcome["converged"] and outcome["parameters"] is None and outcome["r2"] is None
    rows = study_run.pending_rows([], [{"method": "extrapolation_exponential", "cell": "sg13g2_inv_1", "device": "XP0",
                                        "message": outcome["message"], "evaluations": outcome["evaluations"]}], 5.0)
    assert rows[0][0] == "study:extrapolation_exponential:sg13g2_inv_1:XP0:fit"
    assert rows[0][1].startswith("no convergence after 1 evaluations")


def test_r_squared_by_hand():
    # residuals 0.1, -0.1, 0 against a spread of 2 about the mean 2
    assert fits.r_squared(np.array([1.0, 2.0, 3.0]), np.array([0.9, 2.1, 3.0])) == pytest.approx(1 - 0.02 / 2)


def test_relative_error_by_hand():
    assert score.relative_error(105.0, 100.0) == pytest.approx(5.0)
    assert score.relative_error(50.0, 100.0) == pytest.approx(-50.0)
    assert score.relative_error(math.inf, 100.0) == math.inf
    assert score.relative_error(math.nan, 100.0) == math.inf


@pytest.mark.parametrize("errors,expected", [([3.0, -7.0], -7.0), ([-7.0, 3.0], -7.0), ([7.5, -2.0], 7.5),
                                             ([-2.0, 7.5], 7.5)])
def test_worst_error_in_both_orders(errors, expected):
    assert score.worst(errors) == expected


@pytest.mark.parametrize("error,missed", [(4.99, False), (5.01, True), (-4.99, False), (-5.01, True), (5.0, False),
                                          (math.inf, True)])
def test_errors_either_side_of_the_bound(error, missed):
    assert score.missed(error, 5.0) is missed


def test_histogram_by_hand():
    edges = [-5.0, 0.0, 5.0]
    # bins: below -5, -5 to 0, 0 to 5, 5 and above; a bin holds its lower edge
    errors = [-12.0, -5.0, -0.1, 0.0, 4.99, 5.0, math.inf, -math.inf]
    assert score.histogram(errors, edges) == [2, 2, 2, 2]
    assert score.bin_labels(edges) == ["< -5", "-5 to 0", "0 to 5", ">= 5"]


def test_speedup_by_hand():
    assert score.speedups({score.FULL: 10.0, "a": 2.0, "b": 40.0}) == {score.FULL: 1.0, "a": 5.0, "b": 0.25}


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_verdict_takes_the_fastest_method_without_a_miss(order):
    speed = {"fast": 300.0, "slow": 3.0, "missing": 1000.0}
    assert score.verdict({"fast": 0, "slow": 0, "missing": 2}, speed, list(order) + ["missing"]) == ("fast", 300.0)


def test_verdict_keeps_full_integration_when_every_shortcut_misses():
    assert score.verdict({"a": 1, "b": 4}, {"a": 9.0, "b": 2.0}, ["a", "b"]) == (score.FULL, None)


@pytest.mark.parametrize("speed,chosen", [(0.99, score.FULL), (1.0, score.FULL), (1.01, "a")])
def test_verdict_takes_no_shortcut_that_is_not_faster(speed, chosen):
    assert score.verdict({"a": 0, "b": 3}, {"a": speed, "b": 50.0}, ["a", "b"])[0] == chosen


def lookup_of(cell_inputs, stressed_keys):
    points = {}
    for index in range(1 << len(cell_inputs)):
        levels = {pin: (index >> bit) & 1 for bit, pin in enumerate(cell_inputs)}
        key = "_".join(f"{pin}{level}" for pin, level in levels.items())
        points[key] = {"levels": levels, "pmos": {"XP0": {"stressed": key in stressed_keys}}}
    return stressed_states(points, cell_inputs, "XP0")


def test_same_seed_same_waveform_and_another_seed_another():
    lookup = lookup_of(["A", "B"], {"A0_B0", "A0_B1"})
    first, again = (Waveform("sg13g2_nand2_2", ["A", "B"], 0.5, 20).stressed(lookup, 5000) for _ in range(2))
    other = Waveform("sg13g2_nand2_2", ["A", "B"], 0.5, 21).stressed(lookup, 5000)
    print(f"duty {first.mean():.4f}, {int(np.sum(first != other))} of 5000 periods differ with another seed")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert 0.45 < first.mean() < 0.55


def test_waveform_does_not_depend_on_its_pieces():
    lookup = lookup_of(["A", "B", "C"], {"A0_B0_C0", "A1_B0_C1"})
    waveform = Waveform("sg13g2_nor3_1", ["A", "B", "C"], 0.5, 20)
    whole = waveform.stressed(lookup, 10000, chunk=10000)
    pieces = [(start, flags) for start, flags, _ in waveform.pieces(lookup, 10000, breaks=[37, 5000], chunk=3000)]
    assert [start for start, _ in pieces] == [0, 37, 3000, 5000, 6000, 9000]
    assert np.array_equal(np.concatenate([flags for _, flags in pieces]), whole)
    print(f"duty {whole.mean():.4f} against the table's 0.25")
    assert abs(whole.mean() - 0.25) < 0.02


def test_state_lookup_by_hand():
    # A on bit 0, B on bit 1: A0_B0 is state 0 and A0_B1 is state 2
    assert lookup_of(["A", "B"], {"A0_B0", "A0_B1"}).tolist() == [True, False, True, False]


def test_missing_state_fails():
    points = {"A0": {"levels": {"A": 0}, "pmos": {"XP0": {"stressed": True}}}}
    with pytest.raises(StudyError, match="1 of the 2 states"):
        stressed_states(points, ["A"], "XP0")


def test_shipped_configuration():
    config = read_config()
    print(config.times, config.slices, config.length)
    assert (config.stress_vdd, config.stress_temperature) == ageing.DEFAULT_STRESS
    assert config.period == ageing.PERIOD
    assert config.times == {name: value for name, value in ageing.RATIO_TIMES.items()}
    assert config.length == 315_600_000
    assert config.fit_times[0] == 500.0 and config.fit_times[-1] == 10000.0 and len(config.fit_times) == 20


def written(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "study.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old,new,message", [
    ("[slicing]", "[slicing", "not valid TOML"),
    ("seed = 20\n", "", "[waveform] lacks seed"),
    ("seed = 20\n", "seed = 20\nseeds = 3\n", "has unknown keys seeds"),
    ("probability = 0.5", "probability = 1.5", "must be below 1"),
    ("periods = [10, 100, 1000]", "periods = [10, 300]", "must divide"),
    ("1d = 86400", "1d = 9000", "1d lie inside the first 10000 s"),
    ("1d = 86400", "1d = 86400.5", "not a whole number"),
    ("points = 20", "points = 30", "whole multiple"),
    ("bound_pct = 5.0", "bound_pct = true", "is not a number"),
])
def test_garbled_configuration_fails(tmp_path, old, new, message):
    with pytest.raises(StudyError, match=message.replace("[", r"\[")):
        read_config(written(tmp_path, old, new))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(StudyError, match="study configuration not found"):
        read_config(tmp_path / "none.toml")


def test_pending_rows_are_written_for_the_cells_run_only(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("design:rd:xi   reason\n"
                       "study:compression:sg13g2_inv_1:XP0:1d   +6.00% old\n"
                       "study:compression:sg13g2_nand2_2:XP0:1d   +7.00% kept\n"
                       "design:rings   reason\n")
    rows = [("study:time_slicing_k1000:sg13g2_inv_1:XP0:1d", "-45.00% new")]
    study_run.write_pending(pending, rows, ["sg13g2_inv_1"])
    lines = pending.read_text().splitlines()
    print("\n".join(lines))
    assert [line.split()[0] for line in lines] == [
        "design:rd:xi", "study:time_slicing_k1000:sg13g2_inv_1:XP0:1d", "study:compression:sg13g2_nand2_2:XP0:1d",
        "design:rings"]
    assert study_run.against_list(rows, study_run.listed(pending), ["sg13g2_inv_1"]) == ([], [])
    assert study_run.against_list([], study_run.listed(pending), ["sg13g2_inv_1"]) == (
        [], ["study:time_slicing_k1000:sg13g2_inv_1:XP0:1d"])


def test_pending_row_without_a_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("study:compression:sg13g2_inv_1:XP0:1d\n")
    with pytest.raises(StudyError, match="has no reason"):
        study_run.listed(pending)


def test_study_rows_of_the_pending_list_name_a_method_cell_and_time():
    config = read_config()
    rows = study_run.listed(PENDING)
    print(f"{len(rows)} study rows in signoff/pending")
    for key, reason in rows.items():
        _, method, cell, device, when = key.split(":")
        assert method in study_run.method_names(config), key
        assert cell in CELLS and device.startswith("XP"), key
        assert when in list(config.times) + ["fit"], key
        assert reason[0] in "+-" or reason.startswith("no convergence"), key


def test_command_with_a_missing_or_garbled_configuration_or_cell_fails_in_one_line(tmp_path):
    from test_cli import ivshift, one_line
    one_line(ivshift("study", "--config", str(tmp_path / "none.toml"), "--root", str(tmp_path)), 2,
             "ivshift: error:", ["none.toml: study configuration not found"])
    one_line(ivshift("study", "--config", str(written(tmp_path, "[times]", "[times")), "--root", str(tmp_path)), 2,
             "ivshift: error:", ["study.toml: not valid TOML"])
    one_line(ivshift("study", "--cell", "nocell", "--root", str(tmp_path)), 2, "ivshift: error:",
             ["not a cell of ivshift: nocell"])
    assert not (tmp_path / "study").exists()


def day_config(tmp_path):
    """The shipped configuration scored at one day only, so that a run takes seconds."""
    text = CONFIG.read_text()
    for name in ("30d", "1y", "10y"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} ="))
    path = tmp_path / "day.toml"
    path.write_text(text + "\n")
    return path


def test_a_stopped_run_resumes_from_its_journal(tmp_path, monkeypatch):
    print("a run stopped after its first PMOS keeps it in the journal, and the next run takes it from there")
    config = day_config(tmp_path)
    cells = ["sg13g2_inv_1", "sg13g2_nand2_2"]
    ran = []
    original = study_run.study_pmos

    def stopping(job):
        if ran:
            raise KeyboardInterrupt
        ran.append(job.key)
        return original(job)

    monkeypatch.setattr(study_run, "study_pmos", stopping)
    with pytest.raises(KeyboardInterrupt):
        study_run.run(cells, tmp_path / "build", config, jobs=1)
    assert len(list((tmp_path / "build" / "study").glob("journal-*.jsonl"))) == 1

    again = []
    monkeypatch.setattr(study_run, "study_pmos", lambda job: again.append(job.key) or original(job))
    record = study_run.run(cells, tmp_path / "build", config, jobs=1)
    print(f"first run {ran}, second run {again}")
    # the last two runs are the ξ2 sensitivity on the first PMOS, over one day
    assert [key.split("/")[0] for key in again[:2]] == ["sg13g2_nand2_2"] * 2
    assert again[2:] == [ran[0]] * 2
    assert [(r["cell"], r["device"]) for r in record["results"]] == [
        ("sg13g2_inv_1", "XP0"), ("sg13g2_nand2_2", "XP1"), ("sg13g2_nand2_2", "XP0")]
    assert not list((tmp_path / "build" / "study").glob("journal-*.jsonl"))
    assert (tmp_path / "build" / "study" / "errors.csv").read_text().count("\n") == 1 + 3 * 12


def test_misses_must_stand_on_the_pending_list(tmp_path):
    from test_cli import ivshift
    config, pending = day_config(tmp_path), tmp_path / "pending"
    pending.write_text("design:rd:xi   reason\n")
    common = ["study", "--config", str(config), "--cell", "sg13g2_inv_1", "--root", str(tmp_path / "build"),
              "--pending", str(pending)]
    result = ivshift(*common)
    print(result.stdout[-600:], result.stderr)
    assert result.returncode == 1 and "study miss not on" in result.stdout
    assert result.stderr.startswith("ivshift: ") and "study rows differ" in result.stderr

    written = ivshift(*common, "--write-pending")
    rows = study_run.listed(pending)
    print(f"{len(rows)} rows written")
    assert written.returncode == 0 and rows and all(row_cell == "sg13g2_inv_1" for row_cell in map(study_run.row_cell, rows))
    assert "histogram time_slicing_k1000" in written.stdout and "verdict:" in written.stdout
    assert ivshift(*common).returncode == 0


def test_errors_depend_on_xi2(tmp_path):
    print("every method at one day on an inverter PMOS, with ξ2 as printed and with 0.5")
    job = study_run.Job("sg13g2_inv_1", "XP0", ("A",), (True, False), KV, read_config(day_config(tmp_path)), CONSTANTS)
    found = study_run.xi_sensitivity(job)
    printed, beside = (found["xi2"][f"{v:g}"] for v in (CONSTANTS.xi2, study_run.XI2_BESIDE))
    print({v: round(e["errors_pct"]["time_slicing_k1000"], 2) for v, e in found["xi2"].items()})
    assert set(printed["errors_pct"]) == set(study_run.method_names(job.config))
    assert beside["full_mv"] < printed["full_mv"]
    assert abs(beside["errors_pct"]["time_slicing_k1000"]) < abs(printed["errors_pct"]["time_slicing_k1000"])


def test_section_figures_by_hand():
    from ivshift.study import section
    assert section.accuracy([1.0, -3.0]) == pytest.approx(98.0)
    assert section.accuracy([1.0, math.inf]) is None
    record = {"methods": ["time_slicing_k10", "compression"], "compression_window": 100, "fit_window": 50,
              "results": [{"full": {"cpu": 10.0}, "draw": {"whole": 6.0, "window": 0.5},
                           "methods": {"time_slicing_k10": {"cpu": 8.0}, "compression": {"cpu": 3.0}}}] * 2}
    assert section.own_seconds(record) == {score.FULL: 8.0, "time_slicing_k10": 4.0, "compression": 5.0}


@pytest.mark.parametrize("text", [None, "{garbled"])
def test_missing_or_garbled_study_record_fails(tmp_path, text):
    from test_cli import ivshift, one_line
    if text is not None:
        (tmp_path / "study").mkdir()
        (tmp_path / "study" / "study.json").write_text(text)
    one_line(ivshift("report", "--study", "--root", str(tmp_path)), 2, "ivshift: error:",
             ["study.json: " + ("no study record" if text is None else "unreadable study record")])


def test_summary_by_hand():
    config = read_config()
    methods_run = study_run.method_names(config)

    def result(device, factor, converged=True):
        full = {name: 10.0 for name in config.times}
        entry = {method: {"dvth_mv": {name: 10.0 for name in config.times}} for method in methods_run}
        entry["compression"]["dvth_mv"] = {name: 10.0 * factor for name in config.times}
        if not converged:
            entry["extrapolation_cubic"] = {"dvth_mv": None, "message": "stopped", "evaluations": 9}
        return {"cell": "sg13g2_nand2_2", "device": device, "full": {"dvth_mv": full}, "methods": entry}

    # compression 3% high on one PMOS and 7% low on the other
    rows, unfitted = study_run.score_rows([result("XP0", 1.03), result("XP1", 0.93, converged=False)], config)
    table = study_run.summary(rows, unfitted, config, ["sg13g2_nand2_2"])
    entry = table["compression"]["sg13g2_nand2_2"]["1d"]
    print(entry, table["extrapolation_cubic"]["sg13g2_nand2_2"]["1d"])
    assert entry["median_pct"] == pytest.approx(-2.0) and entry["worst_pct"] == pytest.approx(-7.0)
    assert entry["misses"] == 1 and entry["count"] == 2
    assert table["extrapolation_cubic"]["sg13g2_nand2_2"]["1d"]["misses"] == 1
    keys = [key for key, _ in study_run.pending_rows(rows, unfitted, config.bound_pct)]
    assert keys == [f"study:compression:sg13g2_nand2_2:XP1:{name}" for name in config.times] + [
        "study:extrapolation_cubic:sg13g2_nand2_2:XP1:fit"]
