"""Scoring of the study's methods"""

import math
import statistics

import numpy as np

FULL = "full_integration"


def relative_error(value, reference):
    """Error of a method's ΔVth against full integration in percent; a value that is not a finite number
    counts as an infinite error."""
    if not math.isfinite(value):
        return math.inf
    return 100.0 * (value / reference - 1.0)


def missed(error, bound_pct):
    """Past the bound, which itself is inside."""
    return not abs(error) <= bound_pct


def worst(errors):
    """The error of largest size, signed; the first of equal sizes."""
    chosen = None
    for error in errors:
        if chosen is None or abs(error) > abs(chosen):
            chosen = error
    if chosen is None:
        raise ValueError("no error to pick the worst of")
    return chosen


def median(errors):
    return statistics.median(errors)


def histogram(errors, edges):
    """Counts of errors in the bins between ascending edges, with open bins below the first edge and
    at or above the last. A bin holds its lower edge."""
    counts = [0] * (len(edges) + 1)
    for error in errors:
        counts[int(np.searchsorted(edges, error, side="right"))] += 1
    return counts


def bin_labels(edges):
    labels = [f"< {edges[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(edges[:-1], edges[1:])]
    return labels + [f">= {edges[-1]:g}"]


def format_error(error):
    if math.isinf(error):
        return "+inf%" if error > 0 else "-inf%"
    if abs(error) < 1000:
        return f"{error:+.2f}%"
    return f"{error:+.3g}%"


def speedups(costs):
    """Full integration's CPU seconds over each method's, from total CPU seconds by method."""
    reference = costs[FULL]
    return {method: (reference / seconds if seconds > 0 else math.inf) for method, seconds in costs.items()}


def verdict(misses, speed, methods):
    """The method the study would use: the fastest shortcut with no miss that is faster than full
    integration, else full integration.

    misses and speed are by method; methods lists the shortcuts in the study's order.
    """
    best = None
    for method in methods:
        if misses.get(method, 0) == 0 and speed[method] > 1 and (best is None or speed[method] > speed[best]):
            best = method
    if best is None:
        return FULL, None
    return best, speed[best]
