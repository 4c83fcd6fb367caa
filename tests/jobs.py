# Worker jobs for the engine tests

from pathlib import Path

from ivshift.char import decks
from ivshift.char.corner import Setup
from ivshift.char.measure import (
    ARC_MEASURES, START, CapacitanceJob, LeakageJob, Window, arc_params, drive_params, measure_capacitance,
    measure_leakage, measure_row, output_edge, run_arc_point, trigger_level,
)
from ivshift.netlist import offset_path, pmos_devices, read_shifts

CASES = Path(__file__).parent / "cases"


def inverter_setup(root):
    return Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=root)


def probe(engine, setup):
    device = pmos_devices(setup.kit, "sg13g2_inv_1")[0]
    return f"n.x1.{device.lower()}.nsg13_lv_pmos", offset_path(device)


def point_after_reset(engine, root, temperature, offset):
    """Output-rising delay and slew, and vth, at one point reached through alterparam and reset."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    device, source = probe(engine, setup)
    engine.load("o1_inverter", setup.decks["sg13g2_inv_1"]["arc"])
    job = setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 400)
    window = Window(0.174e-9 / 0.6, 1e-9)
    other = Window(0.5e-9 / 0.6, 2e-9)
    job.temperature = 27.0
    run_arc_point(engine, job, 0.3, other, 400)
    job.offsets, job.offset_source, job.temperature = {source: offset}, source, temperature
    engine.set_point(arc_params(job, 0.039, window, True), temperature, {source: offset})
    vth, read = engine.readback(device, source)
    values, settled = run_arc_point(engine, job, 0.039, window, 400)
    return vth, read, values["rise"]["delay1"], values["rise"]["slew1"]


def point_fresh(engine, root, temperature, offset):
    """The output-rising edge of the same point, on a circuit loaded once with every value written into the deck."""
    setup = Setup("tt_1p20V_25C_fresh", ["sg13g2_inv_1"], root=root, shifts={"sg13g2_inv_1": {"XP0": offset}})
    state = setup.states["sg13g2_inv_1"][0]
    device, _ = probe(engine, setup)
    job = setup.arc_job("sg13g2_inv_1", state, 0.174, [0.039], 400)
    window = Window(0.174e-9 / 0.6, 1e-9)
    params = arc_params(job, 0.039, window, True)
    lines = []
    for line in setup.decks["sg13g2_inv_1"]["arc"].splitlines():
        if line.startswith(".param"):
            names = [field.split("=")[0] for field in line.split()[1:]]
            line = ".param " + " ".join(
                f"{name}={params[name]:.12g}" if name in params else next(
                    field for field in line.split()[1:] if field.startswith(name + "=")
                ) for name in names
            )
        lines.append(line)
    lines.insert(1, f".options temp={temperature}")
    engine.load("o1_fresh", "\n".join(lines) + "\n")
    vth = engine.readback(device)[0]
    read = read_shifts(setup.netlists["sg13g2_inv_1"])["XP0"]
    step = window.tend / 400
    values = engine.tran(step, window.tend + step, ARC_MEASURES)
    return vth, read, values["delay1"], values["slew1"]


def memory_over_runs(engine, root, count):
    """Resident memory after a warm-up and after count more runs."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    engine.load("b5_inverter", setup.decks["sg13g2_inv_1"]["arc"])
    job = setup.arc_job("sg13g2_inv_1", state, 0.0186, [0.001], 100)
    window = Window(0.0186e-9 / 0.6, 0.1e-9)
    loads = (0.001, 0.002)
    for index in range(50):
        engine.set_point(arc_params(job, loads[index % 2], window, False), 25.0)
        run_arc_point(engine, job, loads[index % 2], window, 100)
    before = engine.rss_kb()
    for index in range(count):
        engine.set_point(arc_params(job, loads[index % 2], window, False), 25.0)
        run_arc_point(engine, job, loads[index % 2], window, 100)
    return before, engine.rss_kb()


def unreachable_crossing(engine, root):
    """A window far too short for the load, so the output crossing is never reached."""
    setup = inverter_setup(root)
    state = setup.states["sg13g2_inv_1"][0]
    engine.load("missing_crossing", setup.decks["sg13g2_inv_1"]["arc"])
    job = setup.arc_job("sg13g2_inv_1", state, 0.174, [0.3], 100)
    window = Window(0.174e-9 / 0.6, 1e-12)
    engine.set_point(arc_params(job, 0.3, window, False), 25.0)
    return run_arc_point(engine, job, 0.3, window, 100)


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
        slew=slew, load=load, slew_fraction=setup.header.slew_fraction, steps=steps, settle=2e-9,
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
                  "in2": 1 - trigger_level(setup.header.input_threshold, not start_high),
                  "out2": setup.header.output_threshold[edge] / 100}
        params.update(drive_params(job.levels, state.pin, start_high))
        engine.set_point(params, setup.corner.temperature)
        engine.check_batch(job.probe)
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
