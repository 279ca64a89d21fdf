"""Settling of a closed loop's phase error, read from its reference and feedback edges."""

import numpy as np
from scipy.optimize import minimize_scalar

from ragwort.measure import MeasureError, phase_errors

FIT_CYCLES = 30
# the slow closed-loop pole near 0.44 MHz is about 18 reference cycles; the fit may move
# it by a factor of two either way, for the corners and bands
TAU_CYCLES = (9.0, 36.0)
TAU_POINTS = 61
REMAINDER = 10e-12
# a turning point, or any shape that is not one exponential, leaves residuals far above this
RESIDUAL = 3e-12


def _edges(edges, name):
    x = np.asarray(edges, dtype=float)
    if x.ndim != 1:
        raise MeasureError(f"{name} edges must be one-dimensional")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} edges must rise strictly")
    return x


def tail_fit(errors, tau_cycles=TAU_CYCLES, points=TAU_POINTS):
    """Constant plus one exponential fitted to a run of phase errors, one a cycle.

    The model is e[k] = c + a exp(-(k - last) / tau), a decay whose value at
    the last sample is a, the remainder still to settle. For a given tau, c
    and a follow from linear least squares. tau is scanned over a geometric
    grid within tau_cycles, and the squared residual is then minimised
    between the best grid point's neighbours (bounded Brent search). Returns
    c, a, tau and the largest residual's magnitude.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)):
        raise MeasureError("a tail fit needs three or more finite errors")
    k = np.arange(e.size) - (e.size - 1)

    def solve(tau):
        basis = np.column_stack([np.ones(e.size), np.exp(-k / tau)])
        coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
        residual = e - basis @ coef
        return float(residual @ residual), coef, residual

    grid = np.geomspace(*tau_cycles, points)
    best = int(np.argmin([solve(tau)[0] for tau in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, points - 1)])
    tau = minimize_scalar(lambda x: solve(x)[0], bounds=bounds, method="bounded",
                          options={"xatol": 1e-3}).x
    _, (constant, remainder), residual = solve(tau)
    return {"constant": float(constant), "remainder": float(remainder), "tau_cycles": float(tau),
            "residual": float(np.max(np.abs(residual)))}


def settling(ref_edges, fb_edges, period, start, count=FIT_CYCLES, remainder=REMAINDER,
             residual=RESIDUAL):
    """Settle point of a loop from its reference edges after start and its feedback edges.

    The last count errors up to each cycle are fitted by tail_fit, and a
    cycle passes when its fit leaves a remainder under remainder and no
    residual above residual. The loop is settled when the record's last
    cycle passes, and its settle point is the first cycle from which every
    later one passes: while the fast mode still mixes into the window, one
    early fit can pass on a short time constant and a constant 10 to 15 ps
    off, and the next ones fail. A reference edge with no feedback edge
    within half a period, anywhere in the record, reads not settled. Returns
    settled, the index and time from start of the settle cycle (None when not
    settled), the fit at the record's end (NaN when that end lacks an edge)
    and the errors.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "feedback")
    ref = ref[ref > start]
    if ref.size < count:
        raise MeasureError(f"settling needs {count} or more reference edges, not {ref.size}")
    errors = phase_errors(ref, fb, period)
    result = {"settled": False, "index": None, "time": None, "errors": errors}

    def fit_to(last):
        window = errors[last - count + 1:last + 1]
        if not np.all(np.isfinite(window)):
            return None
        return tail_fit(window)

    def passes(fit):
        return fit is not None and abs(fit["remainder"]) < remainder and fit["residual"] <= residual

    end = fit_to(errors.size - 1)
    result.update(end or {"constant": np.nan, "remainder": np.nan, "tau_cycles": np.nan,
                          "residual": np.nan})
    if not (np.all(np.isfinite(errors)) and passes(end)):
        return result
    # back from the end to the first cycle of the last unbroken run that passes
    since = errors.size - 1
    while since > count - 1 and passes(fit_to(since - 1)):
        since -= 1
    result.update(settled=True, index=since, time=float(ref[since] - start))
    return result


def worst(values):
    """The value of larger magnitude; the first where they tie."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("worst needs finite values")
    return max(values, key=abs)
