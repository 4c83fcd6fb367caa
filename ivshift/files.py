"""Where the deck templates, the Tcl scripts, the committed plans and the locked limits are

pip installs decks/, tcl/, the plans of lib/ and signoff/ivshift.limits.toml as ivshift.templates, ivshift.tcl,
ivshift.plans and ivshift.limits beside the package (pyproject.toml); a run from the checkout reads them at its
root.
"""

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent


def shipped(folder, checkout=None):
    """The installed folder beside the package, else the checkout's own (checkout names it where it differs)."""
    installed = PACKAGE / folder
    return installed if installed.is_dir() else PACKAGE.parent / (checkout or folder)


PLANS = shipped("plans", checkout="lib")
# the specification's limits, which every signoff configuration of the project includes
LIMITS = shipped("limits", checkout="signoff") / "ivshift.limits.toml"
LIMITS_INCLUDE = "signoff/ivshift.limits.toml"
