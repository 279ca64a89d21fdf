"""Reference spur from the control voltage's ripple in lock."""

import numpy as np

from ragwort.measure import MeasureError

# a step longer than this share of a period is a gap in the record
MAX_STEP_SHARE = 0.02


def _record(t, v, f_ref, start, periods):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise MeasureError("reference frequency must be positive")
    if int(periods) != periods or periods < 2:
        raise MeasureError("the ripple needs two or more whole periods")
    period = 1.0 / f_ref
    stop = start + periods * period
    if t.size < 3 or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError("record does not hold the whole periods asked for")
    inside = (t > start) & (t < stop)
    grid = np.r_[start, t[inside], stop]
    steps = np.diff(grid)
    if steps.max() > MAX_STEP_SHARE * period:
        raise MeasureError(f"record has a gap of {steps.max() / period:.3g} periods")
    return grid, np.interp(grid, t, v), period


def _mean(grid, values):
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


def _coefficient(grid, values, frequency):
    """Integral of v(t) exp(-j w t) from the first point, v linear between points."""
    a = -2j * np.pi * frequency
    turn = np.exp(a * (grid - grid[0]))
    slopes = np.diff(values) / np.diff(grid)
    ends = turn[-1] * values[-1] - turn[0] * values[0]
    return (ends - np.sum(slopes * np.diff(turn)) / a) / a


def ripple(t, v, f_ref, start, periods):
    """Drift and the component at f_ref of a ripple that repeats every period.

    The record from start over the given whole periods is taken as a periodic
    waveform plus a straight drift. The drift is the change of the period
    means from the first period to the last, which is exact for that form,
    and it is removed before the Fourier coefficient at f_ref is taken.
    Returns the drift (volts a period), the amplitude and phase of the
    fundamental, and the ripple's peak-to-peak value with the drift removed.
    """
    grid, values, period = _record(t, v, f_ref, start, periods)
    first = grid <= start + period
    last = grid >= start + (periods - 1) * period
    first_grid = np.r_[grid[first], start + period]
    first_mean = _mean(first_grid, np.interp(first_grid, grid, values))
    last_grid = np.r_[start + (periods - 1) * period, grid[last]]
    last_mean = _mean(last_grid, np.interp(last_grid, grid, values))
    drift = (last_mean - first_mean) / (periods - 1)

    flat = values - drift * (grid - start) / period
    phasor = 2 * _coefficient(grid, flat, f_ref) / (periods * period)
    return {
        "drift_v": drift,
        "amplitude_v": float(abs(phasor)),
        "phase_rad": float(np.angle(phasor)),
        "peak_to_peak_v": float(flat.max() - flat.min()),
    }


def period_steps(t, v, f_ref, start, periods):
    """Change of v over each period, sampled at start and every period after it."""
    grid, values, period = _record(t, v, f_ref, start, periods)
    samples = np.interp(start + period * np.arange(periods + 1), grid, values)
    return np.diff(samples)


def charge_drifts(vint_steps, vctl_steps):
    """Drift a period of each run's filter charge, and the ratio C2 / C.

    Charge that moves through R_F between C2 (on vctl) and C (on vint)
    leaves C2 vctl + C vint as it is, so the steps of a run with drift d obey
    dvint = (1 + kappa) d - kappa dvctl with kappa = C2 / C. kappa is shared
    by the runs and fitted with their drifts by least squares, which takes
    the filter's slow settling out of a short run's drift. A run whose vctl
    steps are all equal has settled, and its drift is then that step.
    """
    runs = [(np.asarray(i, dtype=float), np.asarray(c, dtype=float))
            for i, c in zip(vint_steps, vctl_steps, strict=True)]
    if not runs or any(i.shape != c.shape or i.ndim != 1 or i.size < 2 for i, c in runs):
        raise MeasureError("each run needs two or more steps of vint and vctl")
    if not all(np.all(np.isfinite(i)) and np.all(np.isfinite(c)) for i, c in runs):
        raise MeasureError("steps must be finite")
    rows = sum(i.size for i, _ in runs)
    matrix = np.zeros((rows, len(runs) + 1))
    target = np.zeros(rows)
    row = 0
    for k, (i, c) in enumerate(runs):
        matrix[row:row + i.size, 0] = -c
        matrix[row:row + i.size, k + 1] = 1.0
        target[row:row + i.size] = i
        row += i.size
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        return [float(np.mean(i)) for i, _ in runs], float("nan")
    kappa = float(solution[0])
    if not 0 <= kappa < 1:
        raise MeasureError(f"filter charge fit gives C2 / C = {kappa:.3g}")
    return [float(a / (1 + kappa)) for a in solution[1:]], kappa


def spur_dbc(kvco_hz_per_v, amplitude_v, f_ref):
    """Sideband at f_ref from the carrier for a control ripple of the given amplitude.

    The ripple moves the frequency by K A, a phase modulation of index
    beta = K A / f_ref, whose first sidebands stand beta / 2 below the carrier
    while beta is small (0.036 at -35 dBc, where the narrowband form is within
    0.002 dB of the Bessel one).
    """
    if not (np.isfinite(kvco_hz_per_v) and np.isfinite(amplitude_v) and np.isfinite(f_ref)):
        raise MeasureError("spur inputs must be finite")
    if f_ref <= 0 or amplitude_v <= 0 or kvco_hz_per_v == 0:
        raise MeasureError("spur needs a positive reference, a ripple and a gain")
    return float(20 * np.log10(abs(kvco_hz_per_v) * amplitude_v / (2 * f_ref)))


def zero_drift_offset(offsets, drifts):
    """Offset at which the drift is zero, by a straight line through two runs."""
    (x1, x2), (d1, d2) = offsets, drifts
    values = np.array([x1, x2, d1, d2], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("offsets and drifts must be finite")
    if x1 == x2 or d1 == d2:
        raise MeasureError("two different offsets with different drifts are needed")
    return float(x1 - d1 * (x2 - x1) / (d2 - d1))


def bracket(drifts):
    """Indices of the runs nearest zero drift on either side of it, or None when all lie on one side."""
    d = np.asarray(drifts, dtype=float)
    if d.ndim != 1 or not np.all(np.isfinite(d)):
        raise MeasureError("drifts must be a finite list")
    above = np.flatnonzero(d > 0)
    below = np.flatnonzero(d < 0)
    if not above.size or not below.size:
        return None
    return int(below[np.argmax(d[below])]), int(above[np.argmin(d[above])])

