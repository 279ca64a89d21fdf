from types import SimpleNamespace

import numpy as np
import pytest

from ragwort import compare, steps
from ragwort.measure import MeasureError

T_REF = 20e-9
DECAY = 2 * np.pi * 0.9e6
RING = 2 * np.pi * 1.3e6
STATIC = 60e-12

# a loop of type two with a slow real pole, whose tail still decays where the windows end
FAST = 4 * T_REF
SLOW = 20 * T_REF
SHARE = 0.35
DRIFT = T_REF - T_REF / (1 + compare.FREQUENCY_STEP)
SCALE = DRIFT / (np.exp(-T_REF / SLOW) - np.exp(-T_REF / FAST))
PHASE_CYCLES = 50
FREQUENCY_CYCLES = 57


def phase_error_after_phase_step(t, jump):
    """Phase error of a second-order loop after a phase step, s / (s^2 + 2 a s + w^2)."""
    return jump * np.exp(-DECAY * t) * (np.cos(RING * t) - DECAY / RING * np.sin(RING * t))


def phase_error_after_frequency_step(t, rate):
    """Phase error of the same loop after a reference period change, rate = dT / T."""
    return rate / RING * np.exp(-DECAY * t) * np.sin(RING * t)


def sampled(response, *args, cycles=100):
    t = np.arange(cycles) * T_REF
    return t, STATIC + response(t, *args)


def last_crossing(response, args, band):
    """Settling time of the continuous response, from a fine grid."""
    fine = np.linspace(0, 80 * T_REF, 2_000_001)
    outside = np.nonzero(np.abs(response(fine, *args)) > band)[0]
    return fine[outside[-1]]


def slow_phase(t, jump=-1e-9):
    return jump * ((1 + SHARE) * np.exp(-t / FAST) - SHARE * np.exp(-t / SLOW))


def slow_frequency(t, scale=1.0):
    return scale * SCALE * (np.exp(-t / SLOW) - np.exp(-t / FAST))


def slow_record(phase_cycles=PHASE_CYCLES, extra=0, jump=-1e-9, scale=1.0):
    """A phase step at sample 0 and a frequency step after sample phase_cycles, on one tail."""
    t = np.arange(phase_cycles + FREQUENCY_CYCLES + extra) * T_REF
    after = np.clip(t - t[phase_cycles], 0, None)
    return t, STATIC + slow_phase(t, jump) + slow_frequency(after, scale)


def old_reading(t, e, phase_cycles, frequency_cycles):
    """The reading this bench once used, each final level the mean of the window's last five
    samples and the frequency step taken from the four samples before it."""
    d = e[:phase_cycles] - np.mean(e[phase_cycles - 5:phase_cycles])
    crossed = np.nonzero(d >= 0)[0][0]
    phase = steps.StepFigures(np.max(d[crossed:]),
                              steps.settling_time(t[:phase_cycles], d, 50e-12))
    inside = slice(phase_cycles, phase_cycles + frequency_cycles)
    d = e[inside] - np.mean(e[phase_cycles - 4:phase_cycles])
    peak = np.max(d)
    frequency = steps.StepFigures(peak, steps.settling_time(t[inside], d - np.mean(d[-5:]),
                                                           0.2 * peak))
    return phase, frequency


# single windows with known answers

@pytest.mark.parametrize("jump", [-1e-9, 0.6e-9])
def test_phase_step_overshoot_and_settling(jump):
    t, e = sampled(phase_error_after_phase_step, jump)
    figures = steps.phase_step(t, e, STATIC, jump, band=0.05)
    peak_time = np.arctan2(2 * DECAY * RING, DECAY**2 - RING**2) / RING
    peak = phase_error_after_phase_step(peak_time, jump)
    assert np.sign(figures.peak_s) == -np.sign(jump)
    assert figures.peak_s == pytest.approx(peak, rel=0.03)
    settle = last_crossing(phase_error_after_phase_step, (jump,), 0.05 * abs(jump))
    assert figures.settling_s == pytest.approx(settle, rel=0.03)


def test_tail_fit_finds_the_slow_pole_and_the_level():
    t, e = slow_record()
    tail = steps.tail_fit(t, e, PHASE_CYCLES, FREQUENCY_CYCLES)
    assert tail.level_s == pytest.approx(STATIC, abs=1.5e-12)
    assert tail.time_constant_s == pytest.approx(SLOW, rel=0.05)
    assert tail.origin_s == t[PHASE_CYCLES]
    after = t[PHASE_CYCLES:]
    assert tail.baseline(after) == pytest.approx(STATIC + slow_phase(after), abs=1.5e-12)


def test_tail_fit_refuses_a_tail_that_does_not_decay():
    t = np.arange(PHASE_CYCLES + FREQUENCY_CYCLES) * T_REF
    with pytest.raises(MeasureError):
        steps.tail_fit(t, STATIC + 1e-12 * t / T_REF, PHASE_CYCLES, FREQUENCY_CYCLES)


@pytest.mark.parametrize("rate", [5e-3, -2.5e-3])
def test_frequency_step_peak_and_settling(rate):
    t, e = sampled(phase_error_after_frequency_step, rate)
    drift = rate * T_REF
    figures = steps.frequency_step(t, e, STATIC, drift, band=0.1)
    peak_time = np.arctan2(RING, DECAY) / RING
    peak = phase_error_after_frequency_step(peak_time, rate)
    assert figures.peak_s == pytest.approx(peak, rel=0.01)
    settle = last_crossing(phase_error_after_frequency_step, (rate,), 0.1 * abs(peak))
    assert figures.settling_s == pytest.approx(settle, rel=0.03)


def test_phase_step_of_wrong_sign_is_refused():
    t, e = sampled(phase_error_after_phase_step, 1e-9)
    with pytest.raises(MeasureError):
        steps.phase_step(t, e, STATIC, -1e-9)


def test_frequency_step_of_wrong_sign_is_refused():
    t, e = sampled(phase_error_after_frequency_step, 5e-3)
    with pytest.raises(MeasureError):
        steps.frequency_step(t, e, STATIC, -5e-3 * T_REF)


# one record, both steps

def test_slow_tail_reads_the_continuous_figures():
    t, e = slow_record()
    phase, frequency, tail = steps.read_steps(t, e, PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    fine = np.linspace(0, 80 * T_REF, 800_001)
    assert tail.level_s == pytest.approx(STATIC, abs=1.5e-12)
    assert phase.peak_s == pytest.approx(np.max(slow_phase(fine)), rel=0.02)
    assert phase.settling_s == pytest.approx(last_crossing(slow_phase, (), 50e-12), rel=0.02)
    peak = np.max(slow_frequency(fine))
    assert frequency.peak_s == pytest.approx(peak, rel=0.01)
    assert frequency.settling_s == pytest.approx(last_crossing(slow_frequency, (), 0.2 * peak),
                                                 rel=0.01)


def test_slow_tail_reads_alike_on_long_and_cut_records():
    long_t, long_e = slow_record(300, extra=300 - FREQUENCY_CYCLES)
    cut_t, cut_e = slow_record()
    long = steps.read_steps(long_t, long_e, 300, 300, -1e-9, DRIFT)
    cut = steps.read_steps(cut_t, cut_e, PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    assert steps.relative_error_pct(cut[0], long[0]) < 2
    assert steps.relative_error_pct(cut[1], long[1]) < 2

    # read the old way, the cut record's phase step settled 9 cycles early and its frequency
    # step sat on the phase step's tail
    old_long = old_reading(long_t, long_e, 300, 300)
    old_cut = old_reading(cut_t, cut_e, PHASE_CYCLES, FREQUENCY_CYCLES)
    assert steps.relative_error_pct(old_cut[0], old_long[0]) > 20
    assert steps.relative_error_pct(old_cut[1], old_long[1]) > 15


def test_compare_reads_model_and_circuit_alike():
    model_record = slow_record(extra=200)
    circuit_record = slow_record()
    found = compare.agreement_figures(model_record, circuit_record, PHASE_CYCLES,
                                      FREQUENCY_CYCLES, T_REF)
    assert found["phase_step_error_pct"] == 0
    assert found["frequency_step_error_pct"] == 0
    assert found["static_error_ps_transistor"] == pytest.approx(STATIC * 1e12, abs=1.5)
    assert found["phase_peak_ps_model"] == found["phase_peak_ps_transistor"]

    # the same signal read over the model's own long windows, as the bench once read it
    old_model = old_reading(*slow_record(300, extra=300 - FREQUENCY_CYCLES), 300, 300)
    old_circuit = old_reading(*circuit_record, PHASE_CYCLES, FREQUENCY_CYCLES)
    assert steps.relative_error_pct(old_model[0], old_circuit[0]) > 20


def test_compare_runs_the_model_on_the_circuit_windows(tmp_path, monkeypatch):
    asked = []

    def model_run(params, band, code, vctl_v, jump_s, phase_cycles, frequency_cycles):
        asked.append((phase_cycles, frequency_cycles))
        t, e = slow_record(phase_cycles, extra=frequency_cycles - FREQUENCY_CYCLES, jump=jump_s)
        return t, e, STATIC

    monkeypatch.setattr(compare, "model_run", model_run)
    t, e = slow_record()
    found = compare.agreement(SimpleNamespace(t_ref_s=T_REF), 0, 13, 0.85, t, e, PHASE_CYCLES,
                              FREQUENCY_CYCLES, tmp_path)
    assert asked == [(PHASE_CYCLES, FREQUENCY_CYCLES)]
    assert found["phase_jump_ps"] == pytest.approx(-1000, abs=2)
    assert found["phase_step_error_pct"] < 0.5
    assert found["frequency_step_error_pct"] < 0.5


def test_compare_names_the_record_it_could_not_read(tmp_path):
    t = np.arange(PHASE_CYCLES + FREQUENCY_CYCLES) * T_REF
    ramp = STATIC + 1e-12 * t / T_REF
    ramp[0] = STATIC - 1e-9
    with pytest.raises(MeasureError, match="transistor record over 50 and 57 cycles"):
        compare.agreement(SimpleNamespace(t_ref_s=T_REF), 0, 13, 0.85, t, ramp, PHASE_CYCLES,
                          FREQUENCY_CYCLES, tmp_path)


def test_compare_sees_twice_the_response():
    model_record = slow_record(70)
    doubled = slow_record(70, jump=-2e-9, scale=2.0)
    found = compare.agreement_figures(model_record, doubled, 70, FREQUENCY_CYCLES, T_REF)
    # the phase band is the same 50 ps on both, so twice the response settles later
    assert found["phase_peak_ps_transistor"] == pytest.approx(2 * found["phase_peak_ps_model"],
                                                              rel=0.01)
    assert found["phase_settling_ns_transistor"] > 1.2 * found["phase_settling_ns_model"]
    assert found["phase_step_error_pct"] == pytest.approx(50, abs=1)
    assert found["frequency_step_error_pct"] == pytest.approx(50, abs=1)


def test_compare_refuses_a_step_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        compare.agreement_figures(slow_record(), slow_record(jump=1e-9), PHASE_CYCLES,
                                  FREQUENCY_CYCLES, T_REF)
    with pytest.raises(MeasureError):
        compare.agreement_figures(slow_record(), slow_record(scale=-1.0), PHASE_CYCLES,
                                  FREQUENCY_CYCLES, T_REF)


def test_record_shorter_than_its_windows_is_refused():
    t, e = slow_record()
    with pytest.raises(MeasureError):
        steps.read_steps(t[:-1], e[:-1], PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    with pytest.raises(MeasureError):
        steps.read_steps(t, e, PHASE_CYCLES, 0, -1e-9, DRIFT)


# figures and bad input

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
    t, e = slow_record()
    bad = e.copy()
    bad[40] = np.nan
    with pytest.raises(MeasureError):
        steps.read_steps(t, bad, PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    bad = e.copy()
    bad[PHASE_CYCLES + 30] = np.inf
    with pytest.raises(MeasureError):
        steps.read_steps(t, bad, PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    with pytest.raises(MeasureError):
        steps.read_steps(t[::-1], e[::-1], PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    with pytest.raises(MeasureError):
        steps.read_steps(t, e[:-1], PHASE_CYCLES, FREQUENCY_CYCLES, -1e-9, DRIFT)
    with pytest.raises(MeasureError):
        steps.read_steps(t.reshape(-1, 1), e.reshape(-1, 1), PHASE_CYCLES, FREQUENCY_CYCLES,
                         -1e-9, DRIFT)
    with pytest.raises(MeasureError):
        steps.phase_step(t[:7], e[:7], STATIC, -1e-9)
    with pytest.raises(MeasureError):
        steps.phase_step(t[:PHASE_CYCLES], e[:PHASE_CYCLES], np.nan, -1e-9)
    with pytest.raises(MeasureError):
        steps.frequency_step(t[:PHASE_CYCLES], e[:PHASE_CYCLES], np.nan, DRIFT)
    with pytest.raises(MeasureError):
        steps.tail_fit(t, e, 12, FREQUENCY_CYCLES)


def test_no_step_is_refused():
    t = np.arange(100) * T_REF
    flat = STATIC + 2e-12 * np.sin(t / T_REF)
    with pytest.raises(MeasureError):
        steps.phase_step(t, flat, STATIC, 1e-9)
    with pytest.raises(MeasureError):
        steps.frequency_step(t, flat, STATIC, 1e-10)
    with pytest.raises(MeasureError):
        steps.read_steps(t, flat, 50, 50, -1e-9, DRIFT)


def test_response_that_never_settles_is_refused():
    t, e = sampled(phase_error_after_phase_step, 1e-9, cycles=20)
    with pytest.raises(MeasureError):
        steps.phase_step(t, e, STATIC, 1e-9)
    t, e = slow_record(phase_cycles=30)
    with pytest.raises(MeasureError):
        steps.read_steps(t, e, 30, FREQUENCY_CYCLES, -1e-9, DRIFT)
    t = np.arange(100) * T_REF
    ramp = 1e-10 * t / T_REF
    with pytest.raises(MeasureError):
        steps.frequency_step(t, ramp, 0.0, 1e-10)
