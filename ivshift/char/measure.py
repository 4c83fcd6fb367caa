"""Arc, capacitance and leakage measurements in one worker"""

import math
from dataclasses import dataclass, replace

from ivshift.decks import NS, SPAN, START
from ivshift.spice import SpiceError

PF = 1e-12
SETTLED = 0.02
# Internal energy reads the supply and load charge from the deck's capacitors, which truncation
# control holds, rather than from its .meas integrals over the accepted time points. At 35 steps
# per run, sg13g2_inv_1's falling output at 125 C, 0.0186 ns into 1 fF reads -0.03% off a 1 ps
# run by the capacitors and -1.04% by the integrals; at 25 C, 4.5 ns into 0.3 pF both are within
# 0.3% (tests/test_measure.py, test_charge_readings_agree).
CHARGE_READING = "capacitor"
ARC_MEASURES = (
    "delay_rise_rise", "delay_rise_fall", "delay_fall_rise", "delay_fall_fall", "slew1",
    "charge1", "chargeload", "qdd1", "qload1", "idle0", "level0", "level1",
)
# the capacitors of decks/arc.sp onto which supply and load charge are integrated
CHARGE_CAPACITOR = 1e-12


@dataclass
class ArcJob:
    """Points of one sensitising state at one input slew, loads ascending.

    offsets holds every gate-offset source of the cell by its ngspice path, zeros included: the
    circuit serves every age of its supply, so a source missing here would keep the value of the
    job before.
    """

    corner: str
    cell: str
    deck: str
    circuit: str
    vdd: float
    temperature: float
    levels: dict
    pin: str
    sense: str
    slew_fraction: float
    slew: float
    loads: list
    steps: int
    probe: str
    offsets: dict
    max_step: float = None
    span: float = SPAN
    # the same deck over twice the window, for a run whose output crossing the window does not reach
    doubled: str = None

    def step_count(self, window):
        if self.max_step:
            return int(math.ceil(window.tend / self.max_step))
        return self.steps


@dataclass
class Window:
    """Edge times of one run, in seconds."""

    ramp: float
    settle: float

    @property
    def t1(self):
        return START

    @property
    def tend(self):
        return START + self.ramp + self.settle


def output_edge(sense, start_high=False):
    """Output edge of a rising input, or of a falling one when the input starts high."""
    if sense == "positive_unate":
        edge = "rise"
    elif sense == "negative_unate":
        edge = "fall"
    else:
        raise ValueError(f"a single side state has a unate sense, not {sense}")
    if start_high:
        return "fall" if edge == "rise" else "rise"
    return edge


def drive_levels(levels, pin, start_high=False):
    """(gain on sw, fixed level as a share of the supply) of every input.

    The switching pin follows the ramp, or its mirror when it starts high; other inputs hold.
    """
    drive = {}
    for other, level in levels.items():
        if other == pin:
            drive[other] = (-1.0, 1.0) if start_high else (1.0, 0.0)
        else:
            drive[other] = (0.0, float(level))
    return drive


def drive_params(levels, pin, start_high=False):
    """drive_levels as the gain_ and level_ parameters of the capacitance and leakage decks."""
    params = {}
    for other, (gain, level) in drive_levels(levels, pin, start_high).items():
        params[f"gain_{other}"] = gain
        params[f"level_{other}"] = level
    return params


def arc_values(job, load, window, start_high):
    """Instance values of one edge in decks/arc.sp: the load, the ramp and every input source."""
    if abs(window.tend - (START + job.span)) > 1e-15:
        raise ValueError(f"a window ending at {window.tend:.6g} s is not the deck's {START + job.span:.6g} s")
    values = {
        "@cload[capacitance]": load * PF,
        "@vsw[pwl]": (0.0, 0.0, window.t1, 0.0, window.t1 + window.ramp, job.vdd),
    }
    for pin, (gain, level) in drive_levels(job.levels, job.pin, start_high).items():
        values[f"@ein_{pin.lower()}[gain]"] = gain
        values[f"@vin_{pin.lower()}[dc]"] = level * job.vdd
    return values


def context(job, load, what="arc"):
    side = ",".join(f"{p}={v}" for p, v in job.levels.items() if p != job.pin) or "none"
    return f"corner {job.corner}, cell {job.cell}, {what} {job.pin} ({side}), point slew {job.slew} ns load {load} pF"


def run_edge(engine, job, load, window, steps, start_high):
    """One input edge from the operating point of the state before it."""
    engine.context = context(job, load)
    engine.set_arc(arc_values(job, load, window, start_high), job.temperature, job.offsets)
    engine.check_offsets(job.probe)
    step = window.tend / steps
    values = engine.tran(step, window.tend + step, ARC_MEASURES)
    edge = output_edge(job.sense, start_high)
    values["delay1"] = values[f"delay_{'fall' if start_high else 'rise'}_{edge}"]
    start_level = 0.0 if edge == "rise" else job.vdd
    levels = (values["level0"], values["level1"])
    targets = (start_level, job.vdd - start_level)
    return values, is_settled(levels, targets, job.vdd)


def run_arc_point(engine, job, load, window, steps):
    """Both edges of a point, each in its own run, with the input rising and then falling."""
    values, settled = {}, True
    for start_high in (False, True):
        edge_values, edge_settled = run_edge(engine, job, load, window, steps, start_high)
        values[output_edge(job.sense, start_high)] = edge_values
        settled = settled and edge_settled
    return values, settled


def is_settled(levels, targets, vdd):
    """Each level within 2% of the supply of its rail."""
    return all(abs(level - target) <= SETTLED * vdd for level, target in zip(levels, targets))


def charges(values, reading):
    """Supply and load charge of one run in coulombs, from the capacitors or from the integrals."""
    if reading == "capacitor":
        return values["qdd1"] * CHARGE_CAPACITOR, values["qload1"] * CHARGE_CAPACITOR
    if reading == "integral":
        return values["charge1"], values["chargeload"]
    raise ValueError(f"no charge reading {reading!r}")


def energy(values, static, edge, vdd, window, reading=None):
    """Internal energy of one edge in joules: supply energy less leakage and what the load received.

    static is the supply current of the state the edge ends in, read at the start of the other
    edge's run, where that state is an operating point. The current at the end of this run can
    still be charging a stack node.

    On a rising output the supply also charges the load. Its energy there is the supply voltage
    times the charge the load received in this run, integrated over the same time points as the
    supply's charge, not the ideal load times the supply squared. At large loads the load's share
    is a hundred times the internal energy, so either a window that ends a little before the
    output reaches the rail, or the integration rule's error on the load's charge, would pass
    whole into the difference. On a falling output the load discharges to ground and draws
    nothing from the supply.
    """
    supply, load = charges(values, reading or CHARGE_READING)
    supplied = -vdd * supply
    leaked = -vdd * static * (window.tend - window.t1)
    load_energy = vdd * load if edge == "rise" else 0.0
    return supplied - leaked - load_energy


def point_result(job, values, load, window):
    """Delay, transition and internal energy of both output edges, from one run per edge."""
    result = {}
    for edge, edge_values in values.items():
        other = values["fall" if edge == "rise" else "rise"]
        result[f"cell_{edge}"] = edge_values["delay1"] / NS
        result[f"{edge}_transition"] = abs(edge_values["slew1"]) / NS
        result[f"{edge}_power"] = energy(edge_values, other["idle0"], edge, job.vdd, window) / PF
    return result


def settle_time(result, ramp):
    worst = max(result["cell_rise"], result["cell_fall"]) * NS
    slew = max(result["rise_transition"], result["fall_transition"]) * NS
    return max(worst - ramp / 2, 0.0) + 3.0 * slew


def arc_window(ramp, span=SPAN):
    """The window of every arc run: span from the start of the input ramp."""
    if ramp >= span:
        raise ValueError(f"an input ramp of {ramp / NS:.4g} ns does not fit the arc window of {span / NS:.4g} ns")
    return Window(ramp, span - ramp)


def measure_point(engine, job, load):
    """Both edges of one point, each in one run over the arc window."""
    window = arc_window(job.slew * NS / job.slew_fraction, job.span)
    values, settled = run_arc_point(engine, job, load, window, job.step_count(window))
    if not settled:
        raise SpiceError(f"{context(job, load)}: output did not settle within {window.tend:.4g} s")
    result = point_result(job, values, load, window)
    result["window"] = window.tend
    return result


UNREACHED = ("measure failed", "did not settle")


def measure_row(engine, job):
    """Measure each load of one slew row.

    A point whose output crossing, or settling, lies past the window runs once more over twice the
    window at twice the step count, so its step size stays; its result names the first run's error.
    """
    results = []
    for load in job.loads:
        # the row's first point reads the operating point, as does the first after a doubled run
        if engine.load(job.circuit, job.deck) or not results:
            engine.due = True
        try:
            results.append(measure_point(engine, job, load))
        except SpiceError as error:
            if job.doubled is None or not any(text in str(error) for text in UNREACHED):
                raise
            longer = replace(job, deck=job.doubled, circuit=f"{job.circuit}_doubled", span=2 * job.span,
                             steps=2 * job.steps, doubled=None)
            engine.load(longer.circuit, longer.deck)
            engine.due = True
            result = measure_point(engine, longer, load)
            result["doubled_window"] = str(error)
            results.append(result)
    return results


@dataclass
class CapacitanceJob:
    corner: str
    cell: str
    deck: str
    vdd: float
    temperature: float
    pin: str
    levels: dict
    # Liberty slews in ns of the rising and of the falling input ramp
    slews: tuple
    load: float
    slew_fraction: float
    steps: int
    settle: float
    # the input threshold crossed on each edge, as a share of the supply
    threshold: dict


def measure_capacitance(engine, job):
    """Rise and fall capacitance of one pin in pF, by three definitions, from one run whose input rises
    and falls at the job's slews.

    transition: the charge from the start of the ramp until the input reaches the rail, over the swing.
    midpoint: the charge from the start of the ramp until the input crosses its threshold, over the part
    of the swing covered by then.
    swing: the charge until the cell has settled, over the swing.
    """
    engine.load(f"{job.corner}_{job.cell}_capacitance", job.deck)
    rise, fall = (slew * NS / job.slew_fraction for slew in job.slews)
    t2 = START + rise + job.settle
    tend = t2 + fall + job.settle
    params = {"ramp_rise": rise, "ramp_fall": fall, "cload": job.load * PF, "t1": START, "t2": t2, "tend": tend}
    params.update(drive_params(job.levels, job.pin))
    engine.context = f"corner {job.corner}, cell {job.cell}, capacitance of {job.pin}"
    engine.set_point(params, job.temperature)
    name = job.pin.lower()
    step = tend / job.steps
    measures = [f"{kind}_{edge}_{name}" for kind in ("charge", "mid", "swing") for edge in ("rise", "fall")]
    values = engine.tran(step, tend + step, measures)
    # the share of the swing that the input has covered at its threshold crossing, on each edge
    crossed = {"rise": job.threshold["rise"] / 100, "fall": 1 - job.threshold["fall"] / 100}

    # the source delivers negative current while the pin rises
    def capacitance(kind, edge):
        sign = -1.0 if edge == "rise" else 1.0
        share = crossed[edge] if kind == "mid" else 1.0
        return sign * values[f"{kind}_{edge}_{name}"] / (share * job.vdd) / PF

    return {f"{definition}": (capacitance(kind, "rise"), capacitance(kind, "fall"))
            for definition, kind in (("transition", "charge"), ("midpoint", "mid"), ("swing", "swing"))}


@dataclass
class LeakageJob:
    corner: str
    cell: str
    deck: str
    vdd: float
    temperature: float
    states: list


def measure_leakage(engine, job):
    """Static power in pW delivered by every source, for each input state."""
    engine.load(f"{job.corner}_{job.cell}_leakage", job.deck)
    powers = []
    pins = list(job.states[0])
    for state in job.states:
        params = {f"gain_{p}": 0.0 for p in pins}
        params.update({f"level_{p}": float(v) for p, v in state.items()})
        engine.context = f"corner {job.corner}, cell {job.cell}, leakage in state {state}"
        engine.set_point(params, job.temperature)
        vectors = ["vdd#branch"] + [f"vin_{p.lower()}#branch" for p in pins]
        values = engine.op(vectors)
        power = -job.vdd * values["vdd#branch"]
        power -= sum(job.vdd * state[p] * values[f"vin_{p.lower()}#branch"] for p in pins)
        powers.append(power / 1e-12)
    return powers
