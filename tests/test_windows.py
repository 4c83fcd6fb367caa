# Run windows and the worst midpoint, on a stand-in engine

import pytest

from ivshift.char.corner import worst_for
from ivshift.char.measure import ArcJob, NS, measure_point
from ivshift.spice import SpiceError


class StandIn:
    """Answers like the engine: a run settles only when its window reaches the output's settling time."""

    def __init__(self, needed, fail_first=False):
        self.needed = needed
        self.fail_first = fail_first
        self.windows = []
        self.context = ""

    def set_point(self, params, temperature, offsets=None):
        self.params = params

    def check_batch(self, device, source=None):
        return 0.4, 0.0

    def tran(self, step, stop, measures):
        settle = self.params["tend"] - self.params["t1"] - self.params["ramp"]
        self.windows.append(settle)
        if self.fail_first and len(self.windows) == 1:
            raise SpiceError("measure failed: delay1")
        reached = settle >= self.needed
        if self.params["gain_A"] > 0:
            return {"delay1": 0.1 * NS, "slew1": -0.08 * NS, "charge1": -1e-15, "chargeload": -1.2e-14, "idle0": -4e-11,
                    "level0": 1.2, "level1": 0.0 if reached else 0.5}
        return {"delay1": 0.12 * NS, "slew1": 0.09 * NS, "charge1": -6e-14, "chargeload": 1.2e-14, "idle0": -5e-11,
                "level0": 0.0, "level1": 1.2 if reached else 0.5}


def job():
    return ArcJob(
        corner="tt_1p20V_25C_fresh", cell="sg13g2_inv_1", deck="", vdd=1.2, temperature=25.0,
        levels={"A": 0}, pin="A", sense="negative_unate", slew_fraction=0.6,
        input_threshold={"rise": 50.0, "fall": 50.0}, output_threshold={"rise": 50.0, "fall": 50.0}, slew=0.06, loads=[0.01], steps=600, probe="p",
    )


def test_short_window_doubled_once():
    engine = StandIn(needed=0.3 * NS)
    result = measure_point(engine, job(), 0.01, 0.2 * NS, 0.1 * NS)
    print("windows of each edge's run", engine.windows)
    assert engine.windows[:4] == pytest.approx([0.2 * NS, 0.2 * NS, 0.4 * NS, 0.4 * NS])
    assert result["cell_fall"] == pytest.approx(0.1)
    assert result["fall_transition"] == pytest.approx(0.08)


def test_failed_measure_doubled_once():
    engine = StandIn(needed=0.1 * NS, fail_first=True)
    measure_point(engine, job(), 0.01, 0.2 * NS, 0.1 * NS)
    print("windows of each edge's run", engine.windows)
    assert engine.windows[1:3] == pytest.approx([0.4 * NS, 0.4 * NS])


def test_window_that_never_settles_fails():
    engine = StandIn(needed=10 * NS)
    with pytest.raises(SpiceError, match="did not settle"):
        measure_point(engine, job(), 0.01, 0.2 * NS, 0.1 * NS)


def test_long_window_trimmed_just_past_the_slack():
    print("settling time here is 0.12 - 0.05 + 3 x 0.09 = 0.34 ns, target 1.5 x 0.34 = 0.51 ns, slack 1.5 x 0.51")
    target = 1.5 * ((0.12 - 0.05) + 3 * 0.09) * NS
    engine = StandIn(needed=0.0)
    measure_point(engine, job(), 0.01, 1.5 * target * 0.999, 0.1 * NS)
    assert len(engine.windows) == 2
    engine = StandIn(needed=0.0)
    measure_point(engine, job(), 0.01, 1.5 * target * 1.001, 0.1 * NS)
    assert engine.windows[2:] == pytest.approx([target, target])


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
