"""Where the deck templates, the Tcl scripts and the committed plans are

pip installs decks/, tcl/ and the plans of lib/ as ivshift.templates, ivshift.tcl and ivshift.plans beside
the package (pyproject.toml); a run from the checkout reads them at its root.
"""

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent


def shipped(folder, checkout=None):
    """The installed folder beside the package, else the checkout's own (checkout names it where it differs)."""
    installed = PACKAGE / folder
    return installed if installed.is_dir() else PACKAGE.parent / (checkout or folder)


PLANS = shipped("plans", checkout="lib")
