# The installed package runs from outside the checkout: its deck templates and Tcl scripts come with it

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_installed_package_characterises_from_another_folder(tmp_path):
    target = tmp_path / "site"
    # pip builds with the backend that pyproject.toml names, as .ci/run does; the dependencies are those of the
    # running tests
    install = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                              "--no-deps", "--target", str(target), str(ROOT)],
                             capture_output=True, text=True)
    assert install.returncode == 0, install.stderr
    python = sys.executable
    env = dict(os.environ, PYTHONPATH=str(target))
    away = tmp_path / "elsewhere"
    away.mkdir()
    where = subprocess.run([str(python), "-c", "import ivshift, ivshift.decks as d, ivshift.paths as p; "
                            "print(ivshift.__file__); print(d.DECKS); print(p.PATHS_SCRIPT)"],
                           cwd=away, capture_output=True, text=True, env=env)
    print(where.stdout)
    package, decks, script = where.stdout.split()
    assert package.startswith(str(target)) and decks.startswith(str(target)) and script.startswith(str(target))
    run = subprocess.run([str(python), "-m", "ivshift", "lib", "--corner", "ff_1p32V_m40C_fresh", "--cell",
                          "sg13g2_inv_1", "--plan", str(ROOT / "lib"), "-j", "2", "--root", "build"],
                         cwd=away, capture_output=True, text=True, env=env)
    print(run.stdout[-600:], run.stderr)
    assert run.returncode == 0, run.stderr
    assert (away / "build" / "lib" / "ivshift_ff_1p32V_m40C_fresh.lib").is_file()
