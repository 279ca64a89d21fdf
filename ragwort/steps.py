"""Peak and settling time of a loop's phase error after a reference step.

The phase error is sampled once a reference cycle (feedback minus reference
edge, as ragwort.measure.phase_errors gives it). A record holds a phase step
at its first sample and a frequency step phase_cycles samples later. Every
record is cut and read by `read_steps`, so a model and a circuit read with the
same windows differ only where their responses differ.

The windows end while the loop's slow tail still decays. The final level of
both steps is the constant of one fit to the later half of both windows, a
constant plus the slowest closed-loop pole with an amplitude for each step,
because every step response of a linear loop ends on that pole. The frequency
step is read from the phase step's fitted tail carried on into its window.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

from ragwort.measure import MeasureError

TAIL = 5
FIT_GRID = 200
LONGEST_TAIL = 5.0


@dataclass(frozen=True)
class StepFigures:
    peak_s: float
    settling_s: float


@dataclass(frozen=True)
class Tail:
    level_s: float
    phase_amplitude_s: float
    frequency_amplitude_s: float
    time_constant_s: float
    origin_s: float

    def baseline(self, times_s):
        """The level with the phase step's tail, without the frequency step."""
        t = np.asarray(times_s, dtype=float)
        return self.level_s + self.phase_amplitude_s * np.exp(-(t - self.origin_s)
                                                              / self.time_constant_s)


def _record(times_s, errors_s):
    t = np.asarray(times_s, dtype=float)
    e = np.asarray(errors_s, dtype=float)
    if t.ndim != 1 or t.shape != e.shape:
        raise MeasureError("times and errors must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))):
        raise MeasureError("phase error holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("sample times must rise strictly")
    return t, e


def tail_fit(times_s, errors_s, phase_cycles, frequency_cycles):
    """Level, slow pole and amplitudes fitted to the later half of both windows.

    For each time constant the level and the two amplitudes are linear, so
    the search is over the time constant alone, from one sample spacing to
    LONGEST_TAIL times the span of the fitted samples. A time constant longer
    than that span leaves the level undetermined, and is refused.
    """
    t, e = _record(times_s, errors_s)
    phase_cycles, frequency_cycles = int(phase_cycles), int(frequency_cycles)
    if min(phase_cycles, frequency_cycles) < 2 * (TAIL + 3):
        raise MeasureError(f"each window needs {2 * (TAIL + 3)} samples or more")
    if t.size < phase_cycles + frequency_cycles:
        raise MeasureError(f"record of {t.size} samples is shorter than its windows "
                           f"({phase_cycles} and {frequency_cycles})")
    index = np.r_[phase_cycles // 2:phase_cycles,
                  phase_cycles + frequency_cycles // 2:phase_cycles + frequency_cycles]
    origin = t[phase_cycles]
    times, values = t[index], e[index]
    after = (index >= phase_cycles).astype(float)

    def solve(tau):
        decay = np.exp(-(times - origin) / tau)
        basis = np.column_stack([np.ones_like(times), decay, decay * after])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        residue = values - basis @ coefficients
        return float(residue @ residue), coefficients

    span = times[-1] - times[0]
    grid = np.geomspace(np.min(np.diff(t)), LONGEST_TAIL * span, FIT_GRID)
    k = int(np.argmin([solve(tau)[0] for tau in grid]))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]
    tau = minimize_scalar(lambda x: solve(x)[0], bounds=(low, high), method="bounded",
                          options={"xatol": 1e-6 * low}).x
    if tau > span:
        raise MeasureError(f"the phase error's tail does not decay as one pole within the "
                           f"windows (fitted time constant {tau * 1e9:.0f} ns)")
    _, (level, phase_amplitude, frequency_amplitude) = solve(tau)
    return Tail(float(level), float(phase_amplitude), float(frequency_amplitude), float(tau),
                float(origin))


def settling_time(times_s, deviation_s, band_s):
    """Time from the first sample until the deviation stays within band_s of zero.

    The last TAIL samples must all lie within the band. The crossing into the
    band is interpolated between the last sample outside and the first inside.
    """
    t = np.asarray(times_s, dtype=float)
    d = np.asarray(deviation_s, dtype=float)
    if not band_s > 0:
        raise MeasureError("settling band must be positive")
    outside = np.nonzero(np.abs(d) > band_s)[0]
    if outside.size == 0:
        raise MeasureError("the response never leaves its settling band")
    k = outside[-1]
    if k >= d.size - TAIL:
        raise MeasureError("the response does not settle within the window")
    target = np.sign(d[k]) * band_s
    fraction = (d[k] - target) / (d[k] - d[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - t[0])


def phase_step(times_s, errors_s, level_s, jump_s, band=0.05):
    """Overshoot and settling time of a window that starts at a phase step.

    jump_s is the change of the phase error that the step makes at its first
    comparison, which is the window's first sample. That sample is the step
    itself in any loop, so the peak given is the overshoot the other way,
    which a loop of type two always has. The response settles to level_s,
    and the settling band is a fraction of the jump.
    """
    t, e = _record(times_s, errors_s)
    if t.size < TAIL + 3:
        raise MeasureError(f"fewer than {TAIL + 3} samples after the phase step")
    if not np.isfinite(level_s):
        raise MeasureError("the final level is not finite")
    if not (np.isfinite(jump_s) and jump_s != 0):
        raise MeasureError("the phase step must be finite and non-zero")
    d = e - level_s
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
    return StepFigures(float(peak), settling_time(t, d, band * abs(jump_s)))


def frequency_step(times_s, errors_s, baseline_s, drift_s, band=0.2):
    """Peak phase error and settling time of a window that starts at a frequency step.

    The window's first sample is the last comparison before the reference
    period changes. drift_s is the change of the phase error over the first
    cycle after it, before the loop answers (old minus new reference period).
    baseline_s is the level each sample would have without the step, to
    which a loop of type two returns; the peak is taken from it and the
    settling band is a fraction of that peak.
    """
    t, e = _record(times_s, errors_s)
    base = np.broadcast_to(np.asarray(baseline_s, dtype=float), e.shape)
    if t.size < TAIL + 3:
        raise MeasureError(f"fewer than {TAIL + 3} samples after the frequency step")
    if not np.all(np.isfinite(base)):
        raise MeasureError("the baseline holds a value that is not finite")
    if not (np.isfinite(drift_s) and drift_s != 0):
        raise MeasureError("the frequency step must be finite and non-zero")
    d = e - base
    sign = np.sign(drift_s)
    k = np.argmax(sign * d)
    peak = d[k]
    if sign * peak < 0.5 * abs(drift_s):
        raise MeasureError("no frequency step in the response")
    if k >= d.size - TAIL:
        raise MeasureError("the response still grows at the end of the window")
    return StepFigures(float(peak), settling_time(t, d, band * abs(peak)))


def read_steps(times_s, errors_s, phase_cycles, frequency_cycles, jump_s, drift_s,
               phase_band=0.05, frequency_band=0.2):
    """Phase and frequency step figures of one record, and its fitted tail.

    The record is cut to phase_cycles samples from the phase step and
    frequency_cycles from the frequency step, whatever its length, so two
    records read with the same windows are read over the same cycles.
    """
    t, e = _record(times_s, errors_s)
    tail = tail_fit(t, e, phase_cycles, frequency_cycles)
    phase_cycles, frequency_cycles = int(phase_cycles), int(frequency_cycles)
    phase = phase_step(t[:phase_cycles], e[:phase_cycles], tail.level_s, jump_s, phase_band)
    inside = slice(phase_cycles, phase_cycles + frequency_cycles)
    frequency = frequency_step(t[inside], e[inside], tail.baseline(t[inside]), drift_s,
                               frequency_band)
    return phase, frequency, tail


def relative_error_pct(model, measured):
    """Worst relative error of peak and settling time, against the measured figures."""
    worst = 0.0
    for m, c in ((model.peak_s, measured.peak_s), (model.settling_s, measured.settling_s)):
        if not (np.isfinite(m) and np.isfinite(c)) or c == 0:
            raise MeasureError("step figures must be finite with a non-zero measurement")
        worst = max(worst, abs(m - c) / abs(c))
    return 100.0 * worst
