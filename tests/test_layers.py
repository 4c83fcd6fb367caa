# Import graph: no module of the package imports from a layer above its own

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "ivshift"

# lowest first; a module may import from its own layer and the layers below it
LAYERS = {
    "ivshift.corners": 0, "ivshift.files": 0, "ivshift.kit": 0, "ivshift.rd": 0,
    "ivshift.spice": 1, "ivshift.netlist": 1,
    "ivshift.runs": 2, "ivshift.decks": 2,
    "ivshift.char.arcs": 3, "ivshift.char.grid": 3, "ivshift.char.measure": 3,
    "ivshift.char.capacitance": 4, "ivshift.char.plan": 4,
    "ivshift.char.corner": 5, "ivshift.char.settled": 6, "ivshift.char.bench": 6, "ivshift.char.held": 6,
    "ivshift.stress": 5, "ivshift.mapping": 3,
    "ivshift.ageing": 6, "ivshift.liberty": 6,
    "ivshift.release": 7, "ivshift.aged": 7, "ivshift.paths": 7, "ivshift.leaveout": 7,
    "ivshift.study.config": 6, "ivshift.study.phases": 6, "ivshift.study.waveform": 6, "ivshift.study.methods": 6,
    "ivshift.study.fits": 6, "ivshift.study.score": 6,
    "ivshift.study.run": 7, "ivshift.study.section": 8,
    "ivshift.inversion": 8, "ivshift.cluster": 8,
    "ivshift.report": 9,
    "ivshift.__main__": 10,
}
# the subjects above the run machinery, which char/ must not reach
ABOVE_CHAR = ("ivshift.release", "ivshift.ageing", "ivshift.stress", "ivshift.rd", "ivshift.liberty")


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts)


def modules():
    return sorted(module_name(p) for p in PACKAGE.rglob("*.py") if p.name != "__init__.py")


def imports(name):
    """Every ivshift module that the module imports, at the top or inside a function."""
    path = PACKAGE.parent / (name.replace(".", "/") + ".py")
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {a.name for a in node.names if a.name.startswith("ivshift")}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("ivshift"):
            for alias in node.names:
                # "from ivshift.char import grid" names a module, "from ivshift.kit import Kit" a name
                inner = f"{node.module}.{alias.name}"
                found.add(inner if inner in LAYERS else node.module)
    return found - {"ivshift", "ivshift.char"}


def upward(graph, layers):
    return sorted((module, target) for module, targets in graph.items() for target in targets
                  if layers[target] > layers[module])


def test_every_module_has_a_layer():
    print(f"layers: {len(modules())} modules")
    assert set(modules()) == set(LAYERS), "a module was added or removed: give it its layer in LAYERS"


def test_no_module_imports_from_a_layer_above_its_own():
    graph = {name: imports(name) for name in modules()}
    unknown = sorted(t for targets in graph.values() for t in targets if t not in LAYERS)
    assert not unknown, f"imports of modules that do not exist: {unknown}"
    assert upward(graph, LAYERS) == []


def test_char_imports_neither_the_release_nor_the_ageing():
    for name in modules():
        if name.startswith("ivshift.char."):
            assert not imports(name) & set(ABOVE_CHAR), name


def test_upward_import_is_found():
    layers = {"low": 0, "high": 1}
    assert upward({"low": {"high"}, "high": set()}, layers) == [("low", "high")]
    assert upward({"high": {"low"}, "low": set()}, layers) == []


def test_import_inside_a_function_counts(tmp_path, monkeypatch):
    source = tmp_path / "ivshift" / "char"
    source.mkdir(parents=True)
    (source / "corner.py").write_text("def later():\n    from ivshift import release\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", tmp_path / "ivshift")
    assert imports("ivshift.char.corner") == {"ivshift.release"}


def test_garbled_module_fails(tmp_path, monkeypatch):
    (tmp_path / "ivshift").mkdir()
    (tmp_path / "ivshift" / "runs.py").write_text("from ivshift import (\n")
    monkeypatch.setattr(__import__(__name__), "PACKAGE", tmp_path / "ivshift")
    with pytest.raises(SyntaxError):
        imports("ivshift.runs")
