# Worker jobs for the engine tests

from dataclasses import replace
from pathlib import Path

from ivshift import decks
from ivshift.char.bench import written_deck
from ivshift.char.capacitance import capacitance_slew, fo4_job, measure_fo4
from ivshift.char.corner import Setup
from ivshift.char.measure import (
    ARC_MEASURES, START, CapacitanceJob, LeakageJob, arc_window, drive_params, energy, measure_capacitance,
    measure_leakage, measure_row, output_edge, run_arc_point, run_edge,
)
from ivshift.netlist import offset_path, pmos_devices

CASES = Path(__file__).parent / "cases"


def inverter_setup(root):
    return Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=root)


def fresh_deck(setup, job, load, start_high):
    """The arc deck of one edge with every value written in (the benchmark's batch deck, without its
    transient), for a circuit loaded for that edge alone."""
    return written_deck(setup, job, load, start_high, transient=False), arc_window(job.slew * 1e-9 / job.slew_fraction,
                                                                                   job.span)


def fresh_point(engine, setup, job, load, steps):
    """Both edges of one point, each on a circuit loaded for it with every value written in."""
    result = {}
    for start_high in (False, True):
        text, window = fresh_deck(setup, job, load, start_high)
        engine.load(f"fresh_{job.cell}_{start_high}", text)
        engine.check_offsets(job.probe)
        values = engine.tran(window.tend / steps, window.tend + window.tend / steps, ARC_MEASURES)
        edge = output_edge(job.sense, start_high)
        result[f"cell_{edge}"] = values[f"delay_{'fall' if start_high else 'rise'}_{edge}"]
        result[f"{edge}_transition"] = abs(values["slew1"])
        result[f"qdd_{edge}"] = values["qdd1"]
    return result


def altered_point(engine, job, load, steps):
    """Both edges of one point in the circuit as it is, by the product's own run_edge."""
    window = arc_window(job.slew * 1e-9 / job.slew_fraction, job.span)
    engine.load(job.circuit, job.deck)
    engine.due = True
    result = {}
    for start_high in (False, True):
        values, _ = run_edge(engine, job, load, window, steps, start_high)
        edge = output_edge(job.sense, start_high)
        result[f"cell_{edge}"] = values["delay1"]
        result[f"{edge}_transition"] = abs(values["slew1"])
        result[f"qdd_{edge}"] = values["qdd1"]
    return result


# the four moves of design review T1, each in both orders of the two points
MOVES = ("hot to cold", "cold to hot", "fresh to aged", "aged to fresh")
CONDITIONS = {"hot": (125.0, False), "cold": (-40.0, False), "fresh": (25.0, False), "aged": (25.0, True)}
AGED_SHIFT = 0.0953


def chain():
    """Points and conditions visited in one circuit, and the move that each visit checks.

    Point a is the fastest grid point, b the largest slew into the largest load: the largest
    change of load and slew between two points.
    """
    visits = []
    for before, after in (("hot", "cold"), ("fresh", "aged")):
        visits += [("a", before, None), ("b", after, f"{before} to {after}"), ("a", before, f"{after} to {before}"),
                   ("b", before, None), ("a", after, f"{before} to {after}"), ("b", before, f"{after} to {before}")]
    return visits


def moved_points(engine, root, cell, steps):
    """Each visit of the chain in one loaded circuit, against the same point on a circuit loaded for it."""
    fresh = Setup("tt_1p20V_25C_fresh", [cell], root=f"{root}/fresh")
    devices = pmos_devices(fresh.kit, cell)
    aged = Setup("tt_1p20V_25C_10y", [cell], root=f"{root}/aged", shifts={cell: {d: AGED_SHIFT for d in devices}})
    points = {"a": (min(fresh.header.slew_index), min(fresh.header.load_index)),
              "b": (max(fresh.header.slew_index), max(fresh.header.load_index))}
    state = fresh.states[cell][0]

    def job_for(point, condition):
        slew, load = points[point]
        temperature, old = CONDITIONS[condition]
        setup = aged if old else fresh
        job = setup.arc_job(cell, state, slew, [load], steps)
        return setup, replace(job, temperature=temperature), load

    moved = []
    for point, condition, move in chain():
        setup, job, load = job_for(point, condition)
        result = altered_point(engine, job, load, steps)
        if move:
            moved.append((move, point, condition, result))
    checks = []
    for move, point, condition, result in moved:
        setup, job, load = job_for(point, condition)
        checks.append((move, point, condition, result, fresh_point(engine, setup, job, load, steps)))
    return checks


def offset_behind_the_engine(engine, root):
    """A run of an aged inverter whose offset source is altered after the engine set it."""
    setup = Setup("tt_1p20V_25C_10y", ["sg13g2_inv_1"], root=root, shifts={"sg13g2_inv_1": {"XP0": 0.0953}})
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], 0.174, [0.039], 35)
    engine.load(job.circuit, job.deck)
    window = arc_window(0.174e-9 / 0.6)
    run_arc_point(engine, job, 0.039, window, 35)
    engine.command("alter v.x1.vshift_xp0 dc=0.0954")
    engine.due = True
    return run_arc_point(engine, job, 0.039, window, 35)


def memory_over_runs(engine, root, count):
    """Resident memory after a warm-up and after count more runs."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    job = setup.arc_job("sg13g2_inv_1", state, 0.0186, [0.001], 35)
    engine.load(job.circuit, job.deck)
    window = arc_window(0.0186e-9 / 0.6)
    loads = (0.001, 0.002)
    for index in range(50):
        run_arc_point(engine, job, loads[index % 2], window, 35)
    before = engine.rss_kb()
    for index in range(count):
        run_arc_point(engine, job, loads[index % 2], window, 35)
    return before, engine.rss_kb()


def unreachable_crossing(engine, root):
    """A window far too short for the load, so the output crossing is never reached."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    span = 0.3e-9
    deck = decks.fill_arc(setup.kit, setup.corner, setup.cells["sg13g2_inv_1"], setup.root / "netlist" / "sg13g2_inv_1.sp",
                          setup.header, span=span)
    job = replace(setup.arc_job("sg13g2_inv_1", state, 0.174, [0.3], 100), deck=deck, span=span, circuit="short")
    engine.load(job.circuit, job.deck)
    return run_arc_point(engine, job, 0.3, arc_window(0.174e-9 / 0.6, span), 100)


def started(engine):
    return engine.run_dir.name


def inverter_figures(engine, root, slew, load, steps):
    """Arc, capacitance and leakage of sg13g2_inv_1 at one point, by the product's own code."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    arc = measure_row(engine, setup.arc_job("sg13g2_inv_1", state, slew, [load], steps))[0]
    cell = setup.cells["sg13g2_inv_1"]
    capacitance = measure_capacitance(engine, CapacitanceJob(
        corner=setup.corner.name, cell=cell.name, deck=setup.decks[cell.name]["capacitance"],
        vdd=setup.corner.vdd, temperature=setup.corner.temperature, pin="A", levels={"A": 0},
        slews=(slew, slew), load=load, slew_fraction=setup.header.slew_fraction, steps=steps, settle=2e-9,
        threshold=setup.header.input_threshold,
    ))
    leakage = measure_leakage(engine, LeakageJob(
        corner=setup.corner.name, cell=cell.name, deck=setup.decks[cell.name]["leakage"],
        vdd=setup.corner.vdd, temperature=setup.corner.temperature, states=list(cell.states()),
    ))
    return arc, capacitance, leakage


def alternate_circuits(engine, root):
    """One point of two cells in turn, so the first circuit is made current again."""
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1", "sg13g2_nand2_2"], root=root)
    inverter = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], 0.174, [0.039], 400)
    nand = setup.arc_job("sg13g2_nand2_2", setup.states["sg13g2_nand2_2"][0], 0.5, [0.1], 400)
    first = measure_row(engine, inverter)[0]
    other = measure_row(engine, nand)[0]
    again = measure_row(engine, inverter)[0]
    return first, other, again, engine.loads


def a221oi_figures(engine, root, key, slew, load, steps):
    """Arc of one side state and leakage in every input state of sg13g2_a221oi_1, by the product's own code."""
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_a221oi_1"], root=root)
    state = next(s for s in setup.states["sg13g2_a221oi_1"] if s.key == key)
    arc = measure_row(engine, setup.arc_job("sg13g2_a221oi_1", state, slew, [load], steps))[0]
    cell = setup.cells["sg13g2_a221oi_1"]
    states = list(cell.states())
    leakage = measure_leakage(engine, LeakageJob(
        corner=setup.corner.name, cell=cell.name, deck=setup.decks[cell.name]["leakage"],
        vdd=setup.corner.vdd, temperature=setup.corner.temperature, states=states,
    ))
    return arc, list(zip(states, leakage))


def second_edges(engine, root, cell, key, slew, load, steps, between):
    """Each edge of a point from the product, and as the second edge of a toggle that waits between edges.

    The toggle starts from the other level of the switching input, so its first edge leaves the
    cell's internal nodes where the other edge put them.
    """
    setup = Setup("tt_1p20V_25C_fresh", [cell], root=root)
    state = next(s for s in setup.states[cell] if s.key == key)
    job = setup.arc_job(cell, state, slew, [load], steps)
    product = measure_row(engine, job)[0]
    text = (CASES / "arc_two_edges.sp").read_text().format(
        **decks.fields(setup.kit, setup.corner, setup.cells[cell], setup.netlists[cell], setup.header)
    )
    engine.load(f"two_edges_{cell}", text)
    ramp = slew * 1e-9 / setup.header.slew_fraction
    t2 = START + ramp + between
    tend = t2 + ramp + product["window"]
    second = {}
    for start_high in (False, True):
        edge = output_edge(state.sense, not start_high)
        params = {"ramp": ramp, "cload": load * 1e-12, "t1": START, "t2": t2, "tend": tend,
                  "in2": 1 - decks.trigger_level(setup.header.input_threshold, not start_high),
                  "out2": setup.header.output_threshold[edge] / 100}
        params.update(drive_params(job.levels, state.pin, start_high))
        engine.set_point(params, setup.corner.temperature)
        engine.check_offsets(job.probe)
        values = engine.tran(tend / steps, tend + tend / steps, ("delay2", "slew2", "level2"))
        second[f"cell_{edge}"] = values["delay2"] * 1e9
        second[f"{edge}_transition"] = abs(values["slew2"]) * 1e9
    return product, second


def planned_rows(engine, root, cell, key, slews, loads, steps):
    """Whole rows of the planned grid for one state, as `make sample` measures them, by slew and load."""
    setup = Setup("tt_1p20V_25C_fresh", [cell], root=root)
    state = next(s for s in setup.states[cell] if s.key == key)
    points = {}
    for slew in slews:
        for load, result in zip(loads, measure_row(engine, setup.arc_job(cell, state, slew, loads, steps))):
            points[(slew, load)] = result
    return points


def charge_readings(engine, root, temperature, slew, load, steps):
    """Internal energy of both edges of sg13g2_inv_1 at one point by both charge readings, at the
    step count given and with a 1 ps step."""
    setup = inverter_setup(root)
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], slew, [load], steps)
    job = replace(job, temperature=temperature)
    engine.load(job.circuit, job.deck)
    window = arc_window(slew * 1e-9 / 0.6)
    found = {}
    for name, count in (("run", steps), ("1 ps", int(round(window.tend / 1e-12)))):
        values, _ = run_arc_point(engine, job, load, window, count)
        for edge in ("rise", "fall"):
            other = values["fall" if edge == "rise" else "rise"]
            for reading in ("capacitor", "integral"):
                found[(name, edge, reading)] = energy(values[edge], other["idle0"], edge, job.vdd, window, reading) / 1e-12
    return found


def inverter_capacitance(engine, root, corner="tt_1p20V_25C_fresh"):
    """sg13g2_inv_1 A at a corner as a corner's run measures it: the FO4 transition, then every capacitance
    definition, the transition and whole-swing ones at the capacitance slew, the midpoint one at the FO4
    transition. The settling time is thirty FO4 transitions, far past the inverter's own edges."""
    setup = Setup(corner, ["sg13g2_inv_1"], root=root)
    fo4 = measure_fo4(engine, fo4_job(setup))
    slew = capacitance_slew(setup.header)
    cell = setup.cells["sg13g2_inv_1"]
    found = {"fo4_ns": fo4, "slew": slew}
    for definitions, slews in ((("transition", "swing"), (slew, slew)), (("midpoint",), tuple(fo4))):
        result = measure_capacitance(engine, CapacitanceJob(
            corner=setup.corner.name, cell=cell.name, deck=setup.decks[cell.name]["capacitance"],
            vdd=setup.corner.vdd, temperature=setup.corner.temperature, pin="A", levels={"A": 0},
            slews=slews, load=setup.header.load_index[0], slew_fraction=setup.header.slew_fraction, steps=25,
            settle=30 * max(fo4) * 1e-9, threshold=setup.header.input_threshold,
        ))
        for definition in definitions:
            found[f"rise_{definition}"], found[f"fall_{definition}"] = result[definition]
    return found


def inverter_under_offsets(engine, root, slew, load, offsets, steps):
    """cell_rise and cell_fall of sg13g2_inv_1 at one point with each gate offset in volts, by the product's run."""
    setup = inverter_setup(root)
    job = setup.arc_job("sg13g2_inv_1", setup.states["sg13g2_inv_1"][0], slew, [load], steps)
    path = offset_path(pmos_devices(setup.kit, "sg13g2_inv_1")[0])
    delays = {}
    for offset in offsets:
        point = measure_row(engine, replace(job, offsets={path: offset}))[0]
        delays[offset] = (point["cell_rise"], point["cell_fall"])
    return delays


def bumped_output(engine, root, slews):
    """sg13g2_xnor2_1 B (A=1) at tt 0.55 V -40 C into 1 fF, whose rising output first bumps to about 20%
    of the supply, at trtol 1 over the supply's 9.7 us window: each slew's output transitions."""
    from ivshift.corners import Corner
    setup = Setup(Corner("tt", 0.55, -40.0, "fresh"), ["sg13g2_xnor2_1"], root=root, span=9.7e-6)
    setup.use_tolerances({"sg13g2_xnor2_1": 1})
    state = next(s for s in setup.states["sg13g2_xnor2_1"] if s.key == "B_A1")
    return [measure_row(engine, setup.arc_job("sg13g2_xnor2_1", state, slew, [0.001], 200))[0] for slew in slews]
