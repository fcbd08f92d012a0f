# =============================================================================
# search.py: least strike amplitude that trips, by bisection
# =============================================================================

import math
import numbers
from dataclasses import dataclass, field

import numpy


class SearchError(ValueError):
    pass


@dataclass
class Result:
    threshold: float                            # least amplitude seen to trip
    below:     float                            # greatest amplitude seen not to trip
    record:    list = field(default_factory=list)   # (amplitude, tripped) in run order

    @property
    def runs(self):
        return len(self.record)


# -----------------------------------------------------------------------------
# Run count
# -----------------------------------------------------------------------------

def check_bracket(low, high, tolerance):
    for name, value in (("low", low), ("high", high), ("tolerance", tolerance)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise SearchError(f"{name} {value!r} must be a positive number")
    if not high > low:
        raise SearchError(f"bracket top {high:g} is not above its bottom {low:g}")


def runs_needed(low, high, tolerance):
    """Both ends of the bracket, then one run per halving of its log width."""
    check_bracket(low, high, tolerance)
    halvings = math.log2(math.log(high / low) / math.log1p(tolerance))
    return 2 + max(0, math.ceil(halvings))


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def search(trips, low, high, runs, tolerance=0.01):
    needed = runs_needed(low, high, tolerance)
    if isinstance(runs, bool) or not isinstance(runs, numbers.Integral):
        raise SearchError(f"run count {runs!r} is not a whole number")
    if runs < needed:
        raise SearchError(f"bracket {low:g} to {high:g} at {tolerance:g} would need {needed} runs, "
                          f"count is {runs}")
    record = []

    def run(amplitude):
        # anything but a plain answer stops the search, so a failed run never reads as no trip
        tripped = trips(amplitude)
        if not isinstance(tripped, (bool, numpy.bool_)):
            raise SearchError(f"run at {amplitude:g} answered {tripped!r}, not True or False")
        record.append((amplitude, bool(tripped)))
        return bool(tripped)

    if not run(high):
        raise SearchError(f"top of the bracket never trips ({high:g})")
    if run(low):
        raise SearchError(f"bottom of the bracket trips ({low:g})")

    while high / low - 1 > tolerance:
        if len(record) >= needed:
            raise SearchError(f"bracket {low:g} to {high:g} still open after {len(record)} runs")
        middle = math.sqrt(low * high)
        if run(middle):
            high = middle
        else:
            low = middle
    return Result(high, low, record)


# -----------------------------------------------------------------------------
# Least threshold over positions
# -----------------------------------------------------------------------------

def least(results):
    """Position and threshold of the least threshold, ties to the first position in order."""
    if not results:
        raise SearchError("no results to pick the least threshold from")
    best = None
    for position in sorted(results):
        found = results[position]
        threshold = found.threshold if isinstance(found, Result) else found
        if not (isinstance(threshold, numbers.Real) and math.isfinite(threshold)):
            raise SearchError(f"position {position!r}: {threshold!r} is not a threshold")
        if best is None or threshold < best[1]:
            best = (position, threshold)
    return best
