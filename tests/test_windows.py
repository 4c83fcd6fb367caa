# Run windows and the worst midpoint, on a stand-in engine

from dataclasses import replace

import pytest

from ivshift.char.corner import worst_for
from ivshift.char.measure import (
    ArcJob, NS, SPAN, START, Window, arc_values, arc_window, measure_point, measure_row,
)
from ivshift.spice import SpiceError


class StandIn:
    """Answers like the engine: a run settles only when its window reaches the output's settling time."""

    def __init__(self, needed):
        self.needed = needed
        self.runs = []
        self.context = ""

    def set_arc(self, values, temperature, offsets):
        self.values = values

    def check_offsets(self, device):
        pass

    def tran(self, step, stop, measures):
        _, _, t1, _, end, _ = self.values["@vsw[pwl]"]
        window = stop - step - t1
        self.runs.append((step, stop, window))
        reached = window - (end - t1) >= self.needed
        if self.values["@ein_a[gain]"] > 0:
            delay = {"delay_rise_fall": 0.1 * NS}
            return {**delay, "slew1": -0.08 * NS, "qdd1": -1e-3, "qload1": -1.2e-2, "idle0": -4e-11,
                    "level0": 1.2, "level1": 0.0 if reached else 0.5}
        delay = {"delay_fall_rise": 0.12 * NS}
        return {**delay, "slew1": 0.09 * NS, "qdd1": -6e-2, "qload1": 1.2e-2, "idle0": -5e-11,
                "level0": 0.0, "level1": 1.2 if reached else 0.5}


def job(slew=0.06):
    return ArcJob(
        corner="tt_1p20V_25C_fresh", cell="sg13g2_inv_1", deck="", circuit="inv", vdd=1.2, temperature=25.0,
        levels={"A": 0}, pin="A", sense="negative_unate", slew_fraction=0.6, slew=slew,
        loads=[0.01], steps=600, probe="p", offsets={},
    )


def test_each_edge_one_run_over_the_window():
    engine = StandIn(needed=0.3 * NS)
    result = measure_point(engine, job(), 0.01)
    print("runs (step, stop, window from the ramp start):", engine.runs)
    assert len(engine.runs) == 2
    for step, stop, window in engine.runs:
        assert window == pytest.approx(SPAN)
        assert step == pytest.approx((START + SPAN) / 600)
        assert stop == pytest.approx(START + SPAN + step)
    assert result["cell_fall"] == pytest.approx(0.1)
    assert result["fall_transition"] == pytest.approx(0.08)


def test_output_that_settles_just_inside_the_window():
    ramp = 0.06 * NS / 0.6
    measure_point(StandIn(needed=SPAN - ramp), job(), 0.01)


def test_output_that_settles_just_past_the_window_fails():
    ramp = 0.06 * NS / 0.6
    with pytest.raises(SpiceError, match="did not settle"):
        measure_point(StandIn(needed=(SPAN - ramp) * 1.001), job(), 0.01)


def test_ramp_past_the_window_fails():
    arc_window(SPAN * 0.999)
    with pytest.raises(ValueError, match="does not fit"):
        arc_window(SPAN)
    with pytest.raises(ValueError, match="does not fit"):
        measure_point(StandIn(needed=0.0), job(slew=SPAN / NS * 0.6), 0.01)


def row(name, simulated, interpolated):
    return (name, "A_none", "cell_rise", 0.1, 0.01, simulated, interpolated)


def test_worst_midpoint_both_orders():
    small, large = row("sg13g2_inv_1", 0.100, 0.101), row("sg13g2_inv_1", 0.100, 0.102)
    assert worst_for([small, large], "sg13g2_inv_1")["interpolated"] == 0.102
    assert worst_for([large, small], "sg13g2_inv_1")["interpolated"] == 0.102


def test_worst_midpoint_weighs_the_floor():
    print("1 ps at 20 ps is under the 1.2 ps floor; 2.7 ps at 100 ps is closer to its 3 ps bound")
    fast, slow = row("sg13g2_inv_1", 0.020, 0.021), row("sg13g2_inv_1", 0.100, 0.1027)
    assert worst_for([fast, slow], "sg13g2_inv_1")["simulated"] == 0.100
    assert worst_for([slow, fast], "sg13g2_inv_1")["simulated"] == 0.100


def test_worst_midpoint_without_checks_fails():
    with pytest.raises(ValueError):
        worst_for([row("sg13g2_nand2_2", 0.1, 0.1)], "sg13g2_inv_1")


def test_window_other_than_the_deck_fails():
    print("the deck's window end is written in its text, so a run over another window must not start")
    ramp = 0.06 * NS / 0.6
    arc_values(job(), 0.01, arc_window(ramp), False)
    with pytest.raises(ValueError, match="is not the deck's"):
        arc_values(job(), 0.01, Window(ramp, SPAN - ramp + 1e-12), False)


class Loading(StandIn):
    """The stand-in with the engine's circuit loading: it keeps each circuit it was asked to load."""

    def __init__(self, needed):
        super().__init__(needed)
        self.loaded, self.circuit, self.due = [], None, False

    def load(self, key, text):
        if key == self.circuit:
            return False
        self.circuit = key
        self.loaded.append(key)
        return True


def test_unsettled_point_runs_again_over_a_doubled_window():
    ramp = 0.06 * NS / 0.6
    engine = Loading(needed=(SPAN - ramp) * 1.5)
    rows = measure_row(engine, replace(job(), loads=[0.01, 0.02], doubled="doubled deck"))
    print("circuits loaded:", engine.loaded, "windows:", [round(w / NS, 3) for _, _, w in engine.runs])
    # each point: both edges over the window, then both over twice the window at twice the steps
    assert [round(w / NS, 6) for _, _, w in engine.runs] == [60.0, 60.0, 120.0, 120.0] * 2
    assert all(step == pytest.approx((START + 2 * SPAN) / 1200) for step, _, w in engine.runs if w > SPAN)
    assert engine.loaded == ["inv", "inv_doubled", "inv", "inv_doubled"]
    assert all("did not settle within" in row["doubled_window"] for row in rows)


def test_unsettled_point_without_a_doubled_deck_fails():
    ramp = 0.06 * NS / 0.6
    with pytest.raises(SpiceError, match="did not settle"):
        measure_row(Loading(needed=(SPAN - ramp) * 1.5), job())


def test_point_past_the_doubled_window_fails():
    ramp = 0.06 * NS / 0.6
    with pytest.raises(SpiceError, match="did not settle"):
        measure_row(Loading(needed=(2 * SPAN - ramp) * 1.001), replace(job(), doubled="doubled deck"))
