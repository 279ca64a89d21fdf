import numpy as np
import pytest

from ragwort import steps
from ragwort.measure import MeasureError

T_REF = 20e-9
STEP_TIME = 10 * T_REF
DECAY = 2 * np.pi * 0.9e6
RING = 2 * np.pi * 1.3e6
STATIC = 60e-12


def phase_error_after_phase_step(t, jump):
    """Phase error of a second-order loop after a phase step, s / (s^2 + 2 a s + w^2)."""
    return jump * np.exp(-DECAY * t) * (np.cos(RING * t) - DECAY / RING * np.sin(RING * t))


def phase_error_after_frequency_step(t, rate):
    """Phase error of the same loop after a reference period change, rate = dT / T."""
    return rate / RING * np.exp(-DECAY * t) * np.sin(RING * t)


def sampled(response, *args, cycles=100):
    t = np.arange(cycles) * T_REF
    after = np.clip(t - STEP_TIME, 0, None)
    e = STATIC + np.where(t >= STEP_TIME, response(after, *args), 0.0)
    return t, e


def last_crossing(response, args, band):
    """Settling time of the continuous response, from a fine grid."""
    fine = np.linspace(0, 60 * T_REF, 2_000_001)
    outside = np.nonzero(np.abs(response(fine, *args)) > band)[0]
    return fine[outside[-1]]


@pytest.mark.parametrize("jump", [-1e-9, 0.6e-9])
def test_phase_step_overshoot_and_settling(jump):
    t, e = sampled(phase_error_after_phase_step, jump)
    figures = steps.phase_step(t, e, STEP_TIME, t[-1] + T_REF, jump, band=0.05)
    peak_time = np.arctan2(2 * DECAY * RING, DECAY**2 - RING**2) / RING
    peak = phase_error_after_phase_step(peak_time, jump)
    assert np.sign(figures.peak_s) == -np.sign(jump)
    assert figures.peak_s == pytest.approx(peak, rel=0.03)
    settle = last_crossing(phase_error_after_phase_step, (jump,), 0.05 * abs(jump))
    assert figures.settling_s == pytest.approx(settle, rel=0.03)


def test_phase_step_needs_no_samples_before_it():
    t, e = sampled(phase_error_after_phase_step, -1e-9)
    whole = steps.phase_step(t, e, STEP_TIME, t[-1] + T_REF, -1e-9)
    late = steps.phase_step(t[10:], e[10:], STEP_TIME, t[-1] + T_REF, -1e-9)
    assert late == whole


@pytest.mark.parametrize("rate", [5e-3, -2.5e-3])
def test_frequency_step_peak_and_settling(rate):
    t, e = sampled(phase_error_after_frequency_step, rate)
    drift = rate * T_REF
    figures = steps.frequency_step(t, e, STEP_TIME, t[-1] + T_REF, drift, band=0.1)
    peak_time = np.arctan2(RING, DECAY) / RING
    peak = phase_error_after_frequency_step(peak_time, rate)
    assert figures.peak_s == pytest.approx(peak, rel=0.01)
    settle = last_crossing(phase_error_after_frequency_step, (rate,), 0.1 * abs(peak))
    assert figures.settling_s == pytest.approx(settle, rel=0.03)


def test_phase_step_of_wrong_sign_is_refused():
    t, e = sampled(phase_error_after_phase_step, 1e-9)
    with pytest.raises(MeasureError):
        steps.phase_step(t, e, STEP_TIME, t[-1] + T_REF, -1e-9)


def test_frequency_step_of_wrong_sign_is_refused():
    t, e = sampled(phase_error_after_frequency_step, 5e-3)
    with pytest.raises(MeasureError):
        steps.frequency_step(t, e, STEP_TIME, t[-1] + T_REF, -5e-3 * T_REF)


def test_relative_error_in_both_orders():
    small = steps.StepFigures(100e-12, 1.0e-6)
    large = steps.StepFigures(130e-12, 0.9e-6)
    assert steps.relative_error_pct(small, large) == pytest.approx(100 * 30 / 130)
    assert steps.relative_error_pct(large, small) == pytest.approx(30.0)
    slow = steps.StepFigures(100e-12, 1.5e-6)
    assert steps.relative_error_pct(slow, small) == pytest.approx(50.0)
    assert steps.relative_error_pct(small, slow) == pytest.approx(100 * 0.5 / 1.5)


def test_relative_error_needs_a_measurement():
    good = steps.StepFigures(100e-12, 1e-6)
    with pytest.raises(MeasureError):
        steps.relative_error_pct(good, steps.StepFigures(0.0, 1e-6))
    with pytest.raises(MeasureError):
        steps.relative_error_pct(steps.StepFigures(np.nan, 1e-6), good)


def test_garbled_input_is_refused():
    t, e = sampled(phase_error_after_phase_step, 1e-9)
    stop = t[-1] + T_REF
    bad = e.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        steps.phase_step(t, bad, STEP_TIME, stop, 1e-9)
    with pytest.raises(MeasureError):
        steps.phase_step(t[:14], e[:14], STEP_TIME, stop, 1e-9)
    with pytest.raises(MeasureError):
        steps.frequency_step(t[8:], e[8:], STEP_TIME, stop, 1e-10)
    with pytest.raises(MeasureError):
        steps.phase_step(t[::-1], e[::-1], STEP_TIME, stop, 1e-9)
    with pytest.raises(MeasureError):
        steps.phase_step(t, e[:-1], STEP_TIME, stop, 1e-9)


def test_no_step_is_refused():
    t = np.arange(100) * T_REF
    flat = STATIC + 2e-12 * np.sin(t / T_REF)
    with pytest.raises(MeasureError):
        steps.phase_step(t, flat, STEP_TIME, t[-1] + T_REF, 1e-9)
    with pytest.raises(MeasureError):
        steps.frequency_step(t, flat, STEP_TIME, t[-1] + T_REF, 1e-10)


def test_response_that_never_settles_is_refused():
    t, e = sampled(phase_error_after_phase_step, 1e-9, cycles=30)
    with pytest.raises(MeasureError):
        steps.phase_step(t, e, STEP_TIME, t[-1] + T_REF, 1e-9)
    t = np.arange(100) * T_REF
    ramp = np.where(t >= STEP_TIME, 1e-10 * (t - STEP_TIME) / T_REF, 0.0)
    with pytest.raises(MeasureError):
        steps.frequency_step(t, ramp, STEP_TIME, t[-1] + T_REF, 1e-10)
