# The installed package runs from outside the checkout: its deck templates, Tcl scripts and plans come with it

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ff_1p32V_m40C_fresh"
# ABC maps only onto a library of three cell kinds or more, so the library holds three cells
DESIGN = """module flip (input a, input b, output y);
  assign y = ~(a & b);
endmodule
"""


def installed(tmp_path):
    target = tmp_path / "site"
    # pip builds with the backend that pyproject.toml names, as .ci/run does; the dependencies are those of the
    # running tests
    install = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                              "--no-deps", "--target", str(target), str(ROOT)],
                             capture_output=True, text=True)
    assert install.returncode == 0, install.stderr
    away = tmp_path / "elsewhere"
    away.mkdir()
    return target, away, dict(os.environ, PYTHONPATH=str(target))


def ivshift(away, env, *args):
    print(f"ivshift {' '.join(args)}", flush=True)
    run = subprocess.run([sys.executable, "-m", "ivshift", *args], cwd=away, capture_output=True, text=True, env=env)
    print(run.stdout[-600:], run.stderr)
    assert run.returncode == 0, run.stderr
    return run


def test_installed_package_runs_from_another_folder(tmp_path):
    target, away, env = installed(tmp_path)
    where = subprocess.run([sys.executable, "-c", "import ivshift, ivshift.decks as d, ivshift.paths as p, "
                            "ivshift.files as f; print(ivshift.__file__); print(d.DECKS); print(p.PATHS_SCRIPT); "
                            "print(f.PLANS)"],
                           cwd=away, capture_output=True, text=True, env=env)
    print(where.stdout, where.stderr)
    package, decks, script, plans = where.stdout.split()
    assert all(path.startswith(str(target)) for path in (package, decks, script, plans))
    assert sorted(p.name for p in Path(plans).iterdir()) == sorted(p.name for p in ROOT.glob("lib/*.plan.toml"))

    # lib takes the plans that came with the package
    ivshift(away, env, "lib", "--corner", CORNER, "--cell", "sg13g2_inv_1", "--cell", "sg13g2_nand2_2", "--cell",
            "sg13g2_nor3_1", "-j", "2", "--root", "build")
    assert (away / "build" / "lib" / f"ivshift_{CORNER}.lib").is_file()

    # a design of the user's own, mapped and timed on that library
    (away / "flip.v").write_text(DESIGN)
    ivshift(away, env, "paths", "--corner", CORNER, "--design", "flip.v", "--top", "flip", "-j", "2", "--root",
            "build")
    assert (away / "build" / "paths" / CORNER / "paths.json").is_file()

    # the release's configurations are written here, and a release of one corner runs from its own list
    ivshift(away, env, "release", "--config-out", "--root", "build/release")
    written = tomllib.loads((away / "signoff" / "ivshift-release.toml").read_text())
    assert len(written["corner"]) == 164 and written["include"] == "signoff/ivshift.limits.toml"
    (away / "one.toml").write_text(f'[[corner]]\nname = "{CORNER}"\n')
    ivshift(away, env, "release", "--config", "one.toml", "--cell", "sg13g2_inv_1", "-j", "2", "--root",
            "build/release")
    assert (away / "build" / "release" / "lib" / f"ivshift_{CORNER}.lib").is_file()
