"""Waveform measurements shared by the benches and the model."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the figure asked for."""


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not run backwards")
    return t, v


def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Times at which v crosses level in one direction, linearly interpolated.

    A crossing counts only after the signal has been beyond level by the
    hysteresis on the other side, so ringing near the threshold gives one edge.
    """
    t, v = _series(t, v)
    sign = 1.0 if rising else -1.0
    s = sign * (v - level)
    armed = s[0] < -hysteresis
    edges = []
    for i in range(1, s.size):
        if not armed:
            armed = s[i] < -hysteresis
            continue
        if s[i - 1] < 0 <= s[i]:
            dt = t[i] - t[i - 1]
            dv = s[i] - s[i - 1]
            edges.append(t[i - 1] - s[i - 1] * dt / dv if dv else t[i])
            armed = False
            if s[i] < -hysteresis:
                armed = True
    return np.asarray(edges)


def phase_errors(ref_edges, fb_edges, period):
    """Feedback minus reference edge time for every reference edge.

    Positive means the reference leads. A reference edge with no feedback edge
    within half a period gives nan, which no lock window accepts.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if ref.size == 0:
        raise MeasureError("no reference edges")
    errors = np.full(ref.size, np.nan)
    if fb.size == 0:
        return errors
    pos = np.searchsorted(fb, ref)
    for k, (r, p) in enumerate(zip(ref, pos)):
        candidates = [fb[j] for j in (p - 1, p) if 0 <= j < fb.size]
        best = min(candidates, key=lambda x: abs(x - r))
        if abs(best - r) < period / 2:
            errors[k] = best - r
    return errors


def static_phase_error(errors):
    """Mean reference-to-feedback offset; positive when the reference leads."""
    e = np.asarray(errors, dtype=float)
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise MeasureError("static phase error needs a full set of paired edges")
    return float(np.mean(e))


def tie_peak_to_peak(edges):
    """Peak-to-peak time interval error against the best straight-line clock."""
    x = np.asarray(edges, dtype=float)
    if x.size < 3 or not np.all(np.isfinite(x)):
        raise MeasureError("time interval error needs three or more edges")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("edges must rise strictly")
    k = np.arange(x.size)
    slope, offset = np.polyfit(k, x, 1)
    tie = x - (offset + slope * k)
    return float(tie.max() - tie.min())


def frequency(edges):
    """Mean frequency from a run of edges of one direction."""
    x = np.asarray(edges, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("frequency needs two or more edges")
    span = x[-1] - x[0]
    if span <= 0:
        raise MeasureError("edges must rise strictly")
    return (x.size - 1) / span


def duty_cycle(rise_edges, fall_edges):
    """High time over period, averaged over whole cycles that start on a rise."""
    rise = np.asarray(rise_edges, dtype=float)
    fall = np.asarray(fall_edges, dtype=float)
    if rise.size < 2 or fall.size < 1:
        raise MeasureError("duty cycle needs two rises and a fall")
    highs = []
    for a, b in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > a) & (fall < b)]
        if inside.size != 1:
            raise MeasureError("each cycle must hold exactly one fall")
        highs.append((inside[0] - a) / (b - a))
    return float(np.mean(highs))


def band_overlap_pct(f_low, f_high):
    """Least overlap of adjacent bands, f_high(k) / f_low(k + 1) - 1, in percent.

    f_low and f_high are each band's frequency at the bottom and top code,
    ordered from band 0 up.
    """
    lo = np.asarray(f_low, dtype=float)
    hi = np.asarray(f_high, dtype=float)
    if lo.shape != hi.shape or lo.ndim != 1 or lo.size < 2:
        raise MeasureError("overlap needs two or more bands with both ends")
    if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
        raise MeasureError("band frequency is not finite")
    if np.any(lo <= 0) or np.any(hi <= 0):
        raise MeasureError("band frequency must be positive")
    return float(np.min(hi[:-1] / lo[1:] - 1.0) * 100.0)


def mean_power(t, v, i, start=None, stop=None):
    """Mean of v times i over [start, stop] on a non-uniform time grid."""
    t, v = _series(t, v)
    t2, i = _series(t, i)
    if not np.array_equal(t, t2):
        raise MeasureError("voltage and current must share one time axis")
    lo = t[0] if start is None else start
    hi = t[-1] if stop is None else stop
    keep = (t >= lo) & (t <= hi)
    if np.count_nonzero(keep) < 2 or hi <= lo:
        raise MeasureError("power window holds fewer than two points")
    p = v[keep] * i[keep]
    tk = t[keep]
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tk)) / (tk[-1] - tk[0]))
