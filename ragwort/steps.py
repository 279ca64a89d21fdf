"""Peak and settling time of a loop's phase error after a reference step.

The phase error is sampled once a reference cycle (feedback minus reference
edge, as ragwort.measure.phase_errors gives it). Each figure is taken from a
deviation, so a static phase error drops out.
"""

from dataclasses import dataclass

import numpy as np

from ragwort.measure import MeasureError

BEFORE = 4
TAIL = 5


@dataclass(frozen=True)
class StepFigures:
    peak_s: float
    settling_s: float


def _window(times_s, errors_s, step_time_s, stop_time_s, before=0):
    t = np.asarray(times_s, dtype=float)
    e = np.asarray(errors_s, dtype=float)
    if t.ndim != 1 or t.shape != e.shape:
        raise MeasureError("times and errors must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise MeasureError("phase error holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("sample times must rise strictly")
    if not (np.isfinite(step_time_s) and np.isfinite(stop_time_s)) or stop_time_s <= step_time_s:
        raise MeasureError("the window must end after the step")
    earlier = e[t < step_time_s]
    inside = (t >= step_time_s) & (t < stop_time_s)
    if earlier.size < before:
        raise MeasureError(f"fewer than {before} samples before the step")
    if np.count_nonzero(inside) < TAIL + 3:
        raise MeasureError(f"fewer than {TAIL + 3} samples after the step")
    return t[inside], e[inside], earlier[earlier.size - before:]


def settling_time(times_s, deviation_s, step_time_s, band_s):
    """Time from the step until the deviation stays within band_s of its final value.

    The final value is the mean of the last TAIL samples, which must all lie
    within the band. The crossing into the band is interpolated between the
    last sample outside and the first inside.
    """
    t = np.asarray(times_s, dtype=float)
    d = np.asarray(deviation_s, dtype=float)
    if not band_s > 0:
        raise MeasureError("settling band must be positive")
    final = np.mean(d[-TAIL:])
    d = d - final
    outside = np.nonzero(np.abs(d) > band_s)[0]
    if outside.size == 0:
        raise MeasureError("the response never leaves its settling band")
    k = outside[-1]
    if k >= d.size - TAIL:
        raise MeasureError("the response does not settle within the window")
    target = np.sign(d[k]) * band_s
    fraction = (d[k] - target) / (d[k] - d[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - step_time_s)


def phase_step(times_s, errors_s, step_time_s, stop_time_s, jump_s, band=0.05):
    """Overshoot and settling time after a reference phase step.

    jump_s is the change of the phase error that the step makes at its first
    comparison (minus the reference's delay). That first sample is the step
    itself in any loop, so the peak given is the overshoot the other way,
    which a loop of type two always has. A loop of type two also ends at the
    phase error it had before the step, so the deviation is taken from the
    final level and the window may start at the step. The settling band is a
    fraction of the jump.
    """
    t, e, _ = _window(times_s, errors_s, step_time_s, stop_time_s)
    d = e - np.mean(e[-TAIL:])
    if not (np.isfinite(jump_s) and jump_s != 0):
        raise MeasureError("the phase step must be finite and non-zero")
    sign = np.sign(jump_s)
    if sign * d[0] < 0.5 * abs(jump_s):
        raise MeasureError("no phase step at the first comparison after it")
    crossed = np.nonzero(sign * d <= 0)[0]
    if crossed.size == 0:
        raise MeasureError("the phase step response has no overshoot")
    after = d[crossed[0]:]
    peak = after[np.argmax(-sign * after)]
    if peak == 0:
        raise MeasureError("the phase step response has no overshoot")
    return StepFigures(float(peak), settling_time(t, d, step_time_s, band * abs(jump_s)))


def frequency_step(times_s, errors_s, step_time_s, stop_time_s, drift_s, band=0.1):
    """Peak phase error and settling time after a reference frequency step.

    drift_s is the change of the phase error over the first reference cycle
    after the step, before the loop answers (old minus new reference period).
    The peak is taken from the mean of the BEFORE samples ahead of the step,
    and the settling band is a fraction of that peak.
    """
    t, e, earlier = _window(times_s, errors_s, step_time_s, stop_time_s, BEFORE)
    d = e - np.mean(earlier)
    if not (np.isfinite(drift_s) and drift_s != 0):
        raise MeasureError("the frequency step must be finite and non-zero")
    sign = np.sign(drift_s)
    k = np.argmax(sign * d)
    peak = d[k]
    if sign * peak < 0.5 * abs(drift_s):
        raise MeasureError("no frequency step in the response")
    if k >= d.size - TAIL:
        raise MeasureError("the response still grows at the end of the window")
    return StepFigures(float(peak), settling_time(t, d, step_time_s, band * abs(peak)))


def relative_error_pct(model, measured):
    """Worst relative error of peak and settling time, against the measured figures."""
    worst = 0.0
    for m, c in ((model.peak_s, measured.peak_s), (model.settling_s, measured.settling_s)):
        if not (np.isfinite(m) and np.isfinite(c)) or c == 0:
            raise MeasureError("step figures must be finite with a non-zero measurement")
        worst = max(worst, abs(m - c) / abs(c))
    return 100.0 * worst
