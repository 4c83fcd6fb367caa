# Timed paths of mux4 against ngspice, a table entry and a second simulation

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from faults.slow_arc import slow_arc
from ivshift.corners import Corner
from ivshift.kit import Kit
from ivshift.mapping import DESIGNS, read_netlist
from ivshift.netlist import write_netlist
from ivshift.paths import BOUND_PCT, LOAD, SLEW, error_pct, misses, prepare, run_path, time_vectors
from ivshift.runs import Pool
from test_measure import batch

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "ivshift_tt_1p20V_25C_fresh.lib"
CORNER = "tt_1p20V_25C_fresh"
# the second simulation runs at a 0.5 ps step; the product at 200 steps over its window
SECOND_PCT = 0.5


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    root = tmp_path_factory.mktemp("paths")
    kit, corner = Kit(), Corner.parse(CORNER)
    for cell in ("sg13g2_mux2_1", "sg13g2_a221oi_1"):
        write_netlist(kit, corner, cell, {}, root)
    prepared = prepare(corner, LIBRARY, root, designs={"mux4": DESIGNS["mux4"]})
    print(f"mux4 at {CORNER}: {len(prepared)} paths, one ngspice run each")
    with Pool(1, root=root / "run") as pool:
        delays = pool.map(run_path, [(item["job"],) for item in prepared])
    return root, {f"{item['report'].end} {item['report'].end_edge}": (item, delay)
                  for item, delay in zip(prepared, delays)}


def table_entry(text, cell, pin, when, table):
    """One entry of a cell's table at the paths' input transition and load, both grid points."""
    library = parse_liberty(text)
    found = [c for c in library.get_groups("cell") if str(c.args[0]) == cell][0]
    output = [p for p in found.get_groups("pin") if str(p.args[0]) == "Y"][0]
    for timing in output.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == pin and str(timing["when"]).strip('"') == when:
            group = timing.get_group(table)
            slews = [float(v) for v in str(group["index_1"][0]).strip('"').split(",")]
            loads = [float(v) for v in str(group["index_2"][0]).strip('"').split(",")]
            return group.get_array("values")[slews.index(SLEW)][loads.index(LOAD)]
    raise KeyError(f"{cell} has no arc from {pin} when {when}")


def first_stage(root, item):
    """Instance, input pin and that instance's connections, at the first cell of a path."""
    instance, pin = [p.pin for p in item["report"].points if "/" in p.pin][0].split("/")
    netlist = read_netlist(Path(root) / "paths" / CORNER / "mux4.v")
    connections = [pins for name, _, pins in netlist.instances if name == instance][0]
    return pin, connections


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_one_cell_path_is_its_table_entry(mux, edge):
    """busy is one sg13g2_a221oi_1, and 0.174 ns and 0.039 pF are grid points, so OpenSTA must read
    the entry of the when arc that the vector selects, with no interpolation."""
    root, paths = mux
    item, delay = paths[f"busy {edge}"]
    related, connections = first_stage(root, item)
    when = "&".join(name if item["vector"][net] else f"!{name}"
                    for name, net in connections.items() if name not in (related, "Y"))
    entry = table_entry(LIBRARY.read_text(), "sg13g2_a221oi_1", related, when, f"cell_{edge}")
    print(f"busy {edge} through {related} when {when}: OpenSTA {item['timed'].arrival:.5f} ns, "
          f"table {entry:.6f} ns, ngspice {delay:.5f} ns")
    assert item["timed"].arrival == pytest.approx(entry, abs=6e-6)
    assert error_pct(entry, delay) == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_path_against_second_simulation(mux, tmp_path, edge):
    _, paths = mux
    item, delay = paths[f"y {edge}"]
    assert item["start_edge"] == ("fall" if edge == "rise" else "rise")
    assert item["vector"]["d[0]"] == 1 and item["vector"]["s[1]"] == 0
    second = batch(ROOT / "tests" / "cases" / "path_second_mux4.sp", tmp_path)
    reference = second[f"{edge}_delay"] * 1e9
    print(f"y {edge} from s[0] {item['start_edge']}: path run {delay:.5f} ns, second simulation {reference:.5f} ns, "
          f"OpenSTA {item['timed'].arrival:.5f} ns")
    assert abs(error_pct(delay, reference)) <= SECOND_PCT


def test_slow_arc_fails_the_comparison(mux, tmp_path):
    """A 15% error in the arc that busy runs through must fail the comparison, which passes without it."""
    root, paths = mux
    item, delay = paths["busy rise"]
    related, _ = first_stage(root, item)
    copy = tmp_path / LIBRARY.name
    copy.write_text(slow_arc(LIBRARY.read_text(), "sg13g2_a221oi_1", related))
    netlist_path = Path(root) / "paths" / CORNER / "mux4.v"
    candidate = [(item["report"], item["start_edge"], item["vector"])]
    rows = []
    for library in (LIBRARY, copy):
        timed = time_vectors(library, netlist_path, read_netlist(netlist_path), candidate)[0]
        rows.append({"library": str(library), "error_pct": error_pct(timed.arrival, delay)})
        print(f"busy rise with {library}: OpenSTA {timed.arrival:.5f} ns, ngspice {delay:.5f} ns, "
              f"{rows[-1]['error_pct']:+.2f}%")
    assert not misses(rows[:1], BOUND_PCT)
    assert misses(rows[1:], BOUND_PCT)
