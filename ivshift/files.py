"""Where the deck templates and the Tcl scripts are

pip installs decks/ and tcl/ as ivshift.decks and ivshift.tcl beside the package (pyproject.toml); a
run from the checkout reads them at its root.
"""

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent


def shipped(folder):
    """The installed folder beside the package, else the checkout's own."""
    installed = PACKAGE / folder
    return installed if installed.is_dir() else PACKAGE.parent / folder
