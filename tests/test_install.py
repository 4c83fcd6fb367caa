# The installed package runs from outside the checkout: its deck templates, Tcl scripts and plans come with it

import os
import re
import subprocess
import sys
import tomllib
from fnmatch import fnmatchcase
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


def ivshift(away, env, *args, status=0):
    print(f"ivshift {' '.join(args)}", flush=True)
    run = subprocess.run([sys.executable, "-m", "ivshift", *args], cwd=away, capture_output=True, text=True, env=env)
    print(run.stdout[-600:], run.stderr)
    assert run.returncode == status, run.stderr
    return run


def named_files(help_text, root, corner, design):
    """The file patterns under ROOT/paths/<corner>/ that a help text names, as globs for one run."""
    text = " ".join(help_text.split())
    names = re.findall(r"ROOT/paths/<corner>/([\w<>.-]+?)(?=[,.]? |[,.]?$)", text)
    assert names, "the help names no file under ROOT/paths/<corner>/"
    return [f"{root}/paths/{corner}/" + name.replace("<design>", design).replace("<definition>", "*")
            for name in names]


def leave_out_row(away, env, pending, *options):
    """A listed arc whose part passes: the companion run judges it from this folder and the build fails."""
    run = ivshift(away, env, "lib", "--corner", CORNER, "--cell", "sg13g2_inv_1", "--cell", "sg13g2_nand2_2",
                  "--cell", "sg13g2_nor3_1", "-j", "2", "--root", "build", *options, status=2)
    assert run.stderr.startswith(f"ivshift: error: {pending}: listed parts now pass signoff's arcs check")
    assert "No such file" not in run.stdout + run.stderr
    report = away / "build" / "signoff" / f"ivshift-companion-{CORNER}" / "report.json"
    assert report.is_file()
    report.unlink()


def test_installed_package_runs_from_another_folder(tmp_path):
    target, away, env = installed(tmp_path)
    where = subprocess.run([sys.executable, "-c", "import ivshift, ivshift.decks as d, ivshift.paths as p, "
                            "ivshift.files as f; print(ivshift.__file__); print(d.DECKS); print(p.PATHS_SCRIPT); "
                            "print(f.PLANS); print(f.LIMITS)"],
                           cwd=away, capture_output=True, text=True, env=env)
    print(where.stdout, where.stderr)
    package, decks, script, plans, limits = where.stdout.split()
    assert all(path.startswith(str(target)) for path in (package, decks, script, plans, limits))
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

    # every file that paths --help names was written, and every file written is named there
    patterns = named_files(ivshift(away, env, "paths", "--help").stdout, "build", CORNER, "flip")
    written = sorted(str(p.relative_to(away)) for p in (away / "build" / "paths" / CORNER).iterdir()
                     if not p.name.startswith("journal-"))
    print("named:", patterns, "written:", written)
    assert all(any(fnmatchcase(name, pattern) for name in written) for pattern in patterns)
    assert all(any(fnmatchcase(name, pattern) for pattern in patterns) for name in written)
    copies = [name for name in written if fnmatchcase(name, "*/capacitance_*.lib")]
    assert len(copies) == 2

    # the release's configurations and the limits they include are written here, and signoff reads each
    ivshift(away, env, "release", "--config-out", "--root", "build/release")
    written = tomllib.loads((away / "signoff" / "ivshift-release.toml").read_text())
    assert len(written["corner"]) == 164 and written["include"] == "signoff/ivshift.limits.toml"
    limits = away / "signoff" / "ivshift.limits.toml"
    assert limits.read_bytes() == (ROOT / "signoff" / "ivshift.limits.toml").read_bytes()
    configurations = sorted((away / "signoff").glob("*.toml"))
    assert len(configurations) == 8
    for path in configurations:
        check = subprocess.run(["signoff", "validate", str(path.relative_to(away))], cwd=away, capture_output=True,
                               text=True)
        print(path.name, check.returncode, check.stdout.strip()[-200:], check.stderr.strip()[-200:])
        assert check.returncode == 0, check.stdout + check.stderr
    (away / "one.toml").write_text(f'[[corner]]\nname = "{CORNER}"\n')
    ivshift(away, env, "release", "--config", "one.toml", "--cell", "sg13g2_inv_1", "-j", "2", "--root",
            "build/release")
    assert (away / "build" / "release" / "lib" / f"ivshift_{CORNER}.lib").is_file()

    # a listed arc is judged by a companion run from this folder, with the list here or given from elsewhere
    limits.unlink()
    (away / "signoff" / "pending").write_text(f"arc:{CORNER}:sg13g2_nor3_1/A/-/cell_rise   +6.1% between points\n")
    leave_out_row(away, env, Path("signoff") / "pending")
    assert limits.read_bytes() == (ROOT / "signoff" / "ivshift.limits.toml").read_bytes()
    scratch = tmp_path / "scratch" / "rows"
    scratch.parent.mkdir()
    (away / "signoff" / "pending").rename(scratch)
    leave_out_row(away, env, scratch, "--pending", str(scratch))
    assert not (tmp_path / "build").exists()
