import numpy as np
import pytest

from ragwort import measure


def square(t, period, delay=0.0, duty=0.5, edge=20e-12, high=1.8):
    """Trapezoidal clock with linear edges."""
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


T = np.linspace(0, 200e-9, 400001)


def test_crossings_find_known_edges():
    v = square(T, 10e-9, delay=1e-9)
    rises = measure.crossings(T, v, 0.9, True, 0.1)
    falls = measure.crossings(T, v, 0.9, False, 0.1)
    assert rises[0] == pytest.approx(1e-9 + 10e-12, abs=1e-13)
    assert falls[0] == pytest.approx(6e-9 + 10e-12, abs=1e-13)
    assert rises.size == 20


def test_crossings_hysteresis_ignores_ringing():
    t = np.linspace(0, 4, 9)
    v = np.array([0, 1, 0.95, 1.05, 0.98, 1.2, 2, 0, 2])
    assert measure.crossings(t, v, 1.0, True, 0.0).size == 4
    assert measure.crossings(t, v, 1.0, True, 0.5).size == 2


@pytest.mark.parametrize("bad", [
    (np.array([0, 1, 2]), np.array([0, 1])),
    (np.array([0, 1, 2]), np.array([0, np.nan, 1])),
    (np.array([0, 2, 1]), np.array([0, 1, 2])),
    (np.array([0.0]), np.array([1.0])),
])
def test_crossings_reject_garbled(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(bad[0], bad[1], 0.5)


def test_frequency_of_known_clock():
    v = square(T, 1.25e-9)
    assert measure.frequency(measure.crossings(T, v, 0.9)) == pytest.approx(800e6, rel=1e-6)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency([2e-9, 1e-9])


def test_duty_cycle_known_and_swapped():
    v = square(T, 10e-9, duty=0.3)
    rises = measure.crossings(T, v, 0.9, True)
    falls = measure.crossings(T, v, 0.9, False)
    assert measure.duty_cycle(rises, falls) == pytest.approx(0.3, abs=1e-4)
    # edges swapped give the complement, not the same answer
    assert measure.duty_cycle(falls, rises) == pytest.approx(0.7, abs=1e-4)


def test_duty_cycle_rejects_missing_fall():
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle([0, 1e-9, 2e-9], [0.5e-9])


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 20e-9
    fb = ref + 2e-9
    errors = measure.phase_errors(ref, fb, 20e-9)
    assert np.allclose(errors, 2e-9)
    assert np.allclose(measure.phase_errors(fb, ref, 20e-9), -2e-9)


def test_phase_errors_missing_feedback_is_nan():
    ref = np.arange(5) * 20e-9
    fb = np.array([0.5e-9, 20.5e-9, 64e-9])
    errors = measure.phase_errors(ref, fb, 20e-9)
    assert np.isnan(errors[2]) and np.isnan(errors[4])
    assert errors[3] == pytest.approx(4e-9)
    assert np.all(np.isnan(measure.phase_errors(ref, [], 20e-9)))


def test_static_phase_error_mean_and_sign():
    assert measure.static_phase_error([100e-12, 120e-12, 80e-12]) == pytest.approx(100e-12)
    assert measure.static_phase_error([-40e-12, -60e-12]) == pytest.approx(-50e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([1e-12, np.nan])
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([])


def test_tie_peak_to_peak_of_known_modulation():
    k = np.arange(400)
    edges = k * 1.25e-9 + 5e-12 * np.sin(2 * np.pi * k / 16)
    assert measure.tie_peak_to_peak(edges) == pytest.approx(10e-12, rel=0.02)


def test_tie_ignores_frequency_offset():
    edges = np.arange(100) * 1.2501e-9
    assert measure.tie_peak_to_peak(edges) < 1e-15


def test_tie_rejects_unsorted():
    with pytest.raises(measure.MeasureError):
        measure.tie_peak_to_peak([0, 2e-9, 1e-9, 3e-9])


def test_band_overlap_picks_least_in_both_orders():
    low = [300e6, 400e6, 500e6]
    high = [480e6, 600e6, 900e6]
    # band 0 to 1: 20 %, band 1 to 2: 20 %; make them unequal both ways
    assert measure.band_overlap_pct(low, [440e6, 600e6, 900e6]) == pytest.approx(10.0)
    assert measure.band_overlap_pct(low, [480e6, 550e6, 900e6]) == pytest.approx(10.0)
    assert measure.band_overlap_pct(low, high) == pytest.approx(20.0)


def test_band_overlap_negative_when_gap():
    assert measure.band_overlap_pct([300e6, 500e6], [450e6, 900e6]) == pytest.approx(-10.0)


@pytest.mark.parametrize("low, high", [
    ([300e6], [400e6]),
    ([300e6, 0.0], [400e6, 500e6]),
    ([300e6, np.nan], [400e6, 500e6]),
    ([300e6, 400e6], [400e6]),
])
def test_band_overlap_rejects_garbled(low, high):
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct(low, high)


def test_mean_power_of_known_waveform():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 1e-3, 3e-3)
    v = np.full_like(t, 1.8)
    assert measure.mean_power(t, v, i) == pytest.approx(1.8 * 2e-3, rel=1e-3)
    assert measure.mean_power(t, v, i, 6e-9, 9e-9) == pytest.approx(1.8 * 3e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(t, v, i, 9e-9, 6e-9)
