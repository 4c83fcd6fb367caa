"""Extrapolation families"""

import math
from dataclasses import dataclass

import lmfit
import numpy as np

# leastsq stops on these relative changes, well below the 1e-6 that the family tests ask of it
TOLERANCE = 1e-13


@dataclass(frozen=True)
class Family:
    name: str
    formula: str
    parameters: tuple
    function: object
    start: object


def _mean_start(names):
    """Coefficients at zero and the constant at the mean, for families linear in their parameters."""
    def start(x, y):
        values = {name: 0.0 for name in names}
        values[names[-1]] = float(np.mean(y))
        return values
    return start


def _exponential_start(x, y):
    slope, offset = np.polyfit(x, np.log(np.clip(y, 1e-300, None)), 1)
    return {"a": math.exp(offset), "b": float(slope)}


def _posynomial_start(x, y):
    slope, offset = np.polyfit(np.log(x), np.log(np.clip(y, 1e-300, None)), 1)
    return {"a": math.exp(offset), "b": float(slope)}


# Online NBTI Wear-out Estimation, Table 5, names the families but its transcription lost their
# formulas; x is the time over the fit window's length.
FAMILIES = {
    family.name: family for family in (
        Family("linear", "a·x + b", ("a", "b"), lambda x, p: p["a"] * x + p["b"], _mean_start(("a", "b"))),
        Family("exponential", "a·exp(b·x)", ("a", "b"), lambda x, p: p["a"] * np.exp(p["b"] * x),
               _exponential_start),
        Family("quadratic", "a·x² + b·x + c", ("a", "b", "c"),
               lambda x, p: (p["a"] * x + p["b"]) * x + p["c"], _mean_start(("a", "b", "c"))),
        Family("cubic", "a·x³ + b·x² + c·x + d", ("a", "b", "c", "d"),
               lambda x, p: ((p["a"] * x + p["b"]) * x + p["c"]) * x + p["d"], _mean_start(("a", "b", "c", "d"))),
        Family("posynomial", "a·x^b", ("a", "b"), lambda x, p: p["a"] * np.power(x, p["b"]), _posynomial_start),
        Family("log1", "a·ln(x) + b", ("a", "b"), lambda x, p: p["a"] * np.log(x) + p["b"], _mean_start(("a", "b"))),
        Family("log2", "a·ln(x) + b·ln(x)² + c", ("a", "b", "c"),
               lambda x, p: (p["a"] + p["b"] * np.log(x)) * np.log(x) + p["c"], _mean_start(("a", "b", "c"))),
    )
}
TITLES = {"linear": "linear", "exponential": "exponential", "quadratic": "quadratic polynomial",
          "cubic": "cubic polynomial", "posynomial": "posynomial", "log1": "first-order logarithmic",
          "log2": "second-order logarithmic"}


def r_squared(y, fitted):
    residual = float(np.sum((y - fitted) ** 2))
    total = float(np.sum((y - np.mean(y)) ** 2))
    return 1.0 - residual / total if total > 0 else float("nan")


def fit(family, x, y, max_evaluations):
    """Least-squares fit of a family by lmfit, with its parameters, R² and whether it converged.

    A fit converges when leastsq reports success within max_evaluations function evaluations and
    every parameter is finite; any other outcome is returned as not converged, never as a value.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    parameters = lmfit.Parameters()
    for name, value in family.start(x, y).items():
        parameters.add(name, value=value if math.isfinite(value) else 0.0)

    def residual(params):
        with np.errstate(all="ignore"):
            return family.function(x, params.valuesdict()) - y

    try:
        result = lmfit.minimize(residual, parameters, method="leastsq", max_nfev=max_evaluations,
                                nan_policy="raise", xtol=TOLERANCE, ftol=TOLERANCE)
    except ValueError as error:
        return {"converged": False, "message": f"lmfit stopped: {error}", "evaluations": None,
                "parameters": None, "r2": None}
    values = result.params.valuesdict()
    finite = all(math.isfinite(v) for v in values.values())
    converged = bool(result.success) and finite and result.nfev < max_evaluations
    outcome = {"converged": converged, "message": str(result.message), "evaluations": int(result.nfev),
               "parameters": None, "r2": None}
    if converged:
        outcome["parameters"] = {name: float(value) for name, value in values.items()}
        outcome["r2"] = r_squared(y, family.function(x, values))
    return outcome


def predict(family, parameters, x):
    """The fitted family at x; a value past the range of a double is infinite."""
    with np.errstate(over="ignore", invalid="ignore"):
        return float(family.function(np.float64(x), parameters))
