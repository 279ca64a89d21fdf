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
# a window run that starts off its level moves first with the loop's fast mode, a few cycles
WINDOW_TAU_SHORTEST = 1.0


def _edges(edges, name):
    x = np.asarray(edges, dtype=float)
    if x.ndim != 1:
        raise MeasureError(f"{name} edges must be one-dimensional")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} edges must rise strictly")
    return x


def joint_fit(runs, tau_cycles=TAU_CYCLES, points=TAU_POINTS):
    """One constant and one time constant fitted to several runs of phase errors, one a cycle.

    Run j is e_j[k] = c + a_j exp(-(k - last_j) / tau): the constant c and
    tau are shared, and a_j, run j's value of the decay at its last sample,
    is the remainder it still has to settle. For a given tau, c and the a_j
    follow from linear least squares over all runs at once. tau is scanned
    over a geometric grid within tau_cycles, and the squared residual is
    then minimised between the best grid point's neighbours (bounded Brent
    search). Returns c, the remainders in the runs' order, tau and the
    largest residual's magnitude over every run.
    """
    runs = [np.asarray(e, dtype=float) for e in runs]
    if not runs or any(e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)) for e in runs):
        raise MeasureError("a tail fit needs three or more finite errors in every run")
    e = np.concatenate(runs)
    ages = [np.arange(r.size) - (r.size - 1) for r in runs]

    def solve(tau):
        basis = np.zeros((e.size, 1 + len(runs)))
        basis[:, 0] = 1
        row = 0
        for j, k in enumerate(ages):
            basis[row:row + k.size, 1 + j] = np.exp(-k / tau)
            row += k.size
        coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
        residual = e - basis @ coef
        return float(residual @ residual), coef, residual

    grid = np.geomspace(*tau_cycles, points)
    best = int(np.argmin([solve(tau)[0] for tau in grid]))
    bounds = (grid[max(best - 1, 0)], grid[min(best + 1, points - 1)])
    tau = minimize_scalar(lambda x: solve(x)[0], bounds=bounds, method="bounded",
                          options={"xatol": 1e-3}).x
    _, coef, residual = solve(tau)
    return {"constant": float(coef[0]), "remainders": [float(a) for a in coef[1:]],
            "tau_cycles": float(tau), "residual": float(np.max(np.abs(residual)))}


def tail_fit(errors, tau_cycles=TAU_CYCLES, points=TAU_POINTS):
    """Constant plus one exponential fitted to one run of phase errors (joint_fit of one run)."""
    fit = joint_fit([errors], tau_cycles, points)
    return {"constant": fit["constant"], "remainder": fit["remainders"][0],
            "tau_cycles": fit["tau_cycles"], "residual": fit["residual"]}


def level_fit(errors, tau_cycles):
    """Level and amplitude of a decay with a given time constant, fitted to errors one a cycle.

    The model is e[k] = level + a exp(-k / tau_cycles), so a is the decay's
    value at the first sample. Returns the level, a and the largest
    residual's magnitude.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 3 or not np.all(np.isfinite(e)):
        raise MeasureError("a level fit needs three or more finite errors")
    if not np.isfinite(tau_cycles) or tau_cycles <= 0:
        raise MeasureError("a level fit needs a positive time constant")
    basis = np.column_stack([np.ones(e.size), np.exp(-np.arange(e.size) / tau_cycles)])
    coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
    residual = e - basis @ coef
    return {"level": float(coef[0]), "amplitude": float(coef[1]),
            "residual": float(np.max(np.abs(residual)))}


def bounded_level_fit(errors, longest, shortest=WINDOW_TAU_SHORTEST):
    """Level of a decay fitted to errors one a cycle, its time constant within shortest to longest.

    The model is e[k] = level + a exp(-(k - last) / tau), fitted as joint_fit
    fits one run, so a is what is left to move at the last sample. Returns
    the level, a, tau and the largest residual's magnitude.
    """
    if not np.isfinite(longest) or longest <= shortest:
        raise MeasureError(f"a level fit needs a longest time constant over {shortest} cycles")
    fit = joint_fit([errors], (shortest, longest))
    return {"level": fit["constant"], "remainder": fit["remainders"][0],
            "tau_cycles": fit["tau_cycles"], "residual": fit["residual"]}


def joint_settling(records, period, start, count=FIT_CYCLES, remainder=REMAINDER,
                   residual=RESIDUAL):
    """Settled constant of several runs of one loop, from each run's reference and feedback edges.

    records holds (reference edges, feedback edges) for each run, whose
    reference edges after start are compared. The last count errors of
    every run are fitted together by joint_fit, and the runs are settled
    when each run's remainder is under remainder and no residual is above
    residual. A reference edge with no feedback edge within half a period,
    anywhere in a run, reads not settled. Each run's settle point is the
    first cycle from which every later error lies within remainder of the
    constant (None when not settled). Returns settled, the joint fit (NaN
    when a run's last errors lack an edge) and, for each run, its errors,
    settle index and time from start.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    runs = []
    for ref_edges, fb_edges in records:
        ref = _edges(ref_edges, "reference")
        fb = _edges(fb_edges, "feedback")
        ref = ref[ref > start]
        if ref.size < count:
            raise MeasureError(f"settling needs {count} or more reference edges, not {ref.size}")
        runs.append({"ref": ref, "errors": phase_errors(ref, fb, period), "index": None,
                     "time": None})
    if not runs:
        raise MeasureError("settling needs one or more runs")
    tails = [run["errors"][-count:] for run in runs]
    result = {"settled": False, "runs": runs, "constant": np.nan,
              "remainders": [np.nan] * len(runs), "tau_cycles": np.nan, "residual": np.nan}
    if not all(np.all(np.isfinite(tail)) for tail in tails):
        return result
    result.update(joint_fit(tails))
    passes = (all(abs(a) < remainder for a in result["remainders"])
              and result["residual"] <= residual)
    if not (passes and all(np.all(np.isfinite(run["errors"])) for run in runs)):
        return result
    last = [np.nonzero(np.abs(run["errors"] - result["constant"]) >= remainder)[0] for run in runs]
    # a last error off by the remainder or more has not settled, whatever its fit says
    if any(outside.size and outside[-1] == run["errors"].size - 1 for outside, run in zip(last, runs)):
        return result
    result["settled"] = True
    for outside, run in zip(last, runs):
        index = int(outside[-1]) + 1 if outside.size else 0
        run.update(index=index, time=float(run["ref"][index] - start))
    return result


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
