import numpy as np
import pytest

from ragwort import spur
from ragwort.measure import MeasureError

F_REF = 50e6
PERIOD = 1 / F_REF
START = 3e-9


def uneven_time(stop, step=20e-12, seed=1):
    """Strictly rising time points with steps between half and one and a half of step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    t = np.r_[0.0, np.cumsum(steps)]
    return t[t <= stop]


def pulse_train(t, height, width, delay=5e-9, edge=2e-12):
    """Pulses of the given height and width at f_ref with short linear edges."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return height * (rise - fall)


def test_sine_with_drift_gives_its_amplitude():
    t = uneven_time(5 * PERIOD)
    drift_per_period = 40e-6
    v = 0.9 + 1e-3 * np.cos(2 * np.pi * F_REF * t + 0.7) + drift_per_period * t / PERIOD
    result = spur.ripple(t, v, F_REF, START, 3)
    assert result["amplitude_v"] == pytest.approx(1e-3, rel=1e-3)
    assert result["drift_v"] == pytest.approx(drift_per_period, rel=1e-3)
    expected_phase = np.angle(np.exp(1j * (2 * np.pi * F_REF * START + 0.7)))
    assert result["phase_rad"] == pytest.approx(expected_phase, abs=1e-3)
    assert result["peak_to_peak_v"] == pytest.approx(2e-3, rel=1e-3)


def test_pulse_train_fundamental():
    t = np.arange(0, 5 * PERIOD, 1e-12)
    height, width = 2e-3, PERIOD / 4
    v = pulse_train(t, height, width, edge=1e-12) - 15e-6 * t / PERIOD
    result = spur.ripple(t, v, F_REF, START, 3)
    assert result["amplitude_v"] == pytest.approx(2 * height / np.pi * np.sin(np.pi / 4), rel=1e-3)
    assert result["drift_v"] == pytest.approx(-15e-6, rel=1e-3)


def test_narrow_pulse_is_its_area():
    t = uneven_time(5 * PERIOD, step=2e-12)
    height, width = 0.5e-3, 250e-12
    v = pulse_train(t, height, width)
    result = spur.ripple(t, v, F_REF, START, 4)
    assert result["amplitude_v"] == pytest.approx(2 * height * width / PERIOD, rel=2e-3)


def test_second_harmonic_is_not_the_fundamental():
    t = uneven_time(5 * PERIOD)
    v = 1e-3 * np.sin(4 * np.pi * F_REF * t) + 1e-5 * np.sin(2 * np.pi * F_REF * t)
    assert spur.ripple(t, v, F_REF, START, 3)["amplitude_v"] == pytest.approx(1e-5, rel=2e-2)


def test_pure_drift_has_no_ripple():
    t = uneven_time(5 * PERIOD)
    v = 1.0 + 2e-4 * t / PERIOD
    result = spur.ripple(t, v, F_REF, START, 4)
    assert result["amplitude_v"] < 1e-9
    assert result["drift_v"] == pytest.approx(2e-4, rel=1e-6)


def test_spur_of_known_ripple():
    assert spur.spur_dbc(1.5e9, 1e-3, F_REF) == pytest.approx(20 * np.log10(0.015), abs=1e-9)
    # twice the ripple is 6 dB more
    assert spur.spur_dbc(1.5e9, 2e-3, F_REF) - spur.spur_dbc(1.5e9, 1e-3, F_REF) == pytest.approx(
        20 * np.log10(2), abs=1e-9)


def test_spur_from_synthetic_control_voltage():
    t = uneven_time(5 * PERIOD)
    v = 0.95 + 0.2e-3 * np.sin(2 * np.pi * F_REF * t) + 3e-6 * t / PERIOD
    amplitude = spur.ripple(t, v, F_REF, START, 3)["amplitude_v"]
    # 1.3 GHz/V and 0.2 mV move the carrier by 260 kHz, beta = 5.2e-3
    assert spur.spur_dbc(1.3e9, amplitude, F_REF) == pytest.approx(20 * np.log10(2.6e-3), abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, f_ref", [
    (1.5e9, 0.0, F_REF), (0.0, 1e-3, F_REF), (1.5e9, 1e-3, 0.0), (np.nan, 1e-3, F_REF),
    (1.5e9, np.inf, F_REF),
])
def test_spur_rejects_bad_inputs(kvco, amplitude, f_ref):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, f_ref)


def garbled_records():
    t = uneven_time(5 * PERIOD)
    v = 1e-3 * np.sin(2 * np.pi * F_REF * t)
    not_finite = v.copy()
    not_finite[100] = np.nan
    gap = (t < 40e-9) | (t > 45e-9)
    backwards = t.copy()
    backwards[[200, 201]] = backwards[[201, 200]]
    cases = [
        ("not finite", t, not_finite, START, 3),
        ("too short", t[t < 1.5 * PERIOD], v[t < 1.5 * PERIOD], START, 2),
        ("gap in time", t[gap], v[gap], START, 3),
        ("time backwards", backwards, v, START, 3),
        ("start after the record", t, v, 2 * PERIOD, 4),
        ("start before the record", t + 1e-9, v, 0.0, 2),
        ("one period", t, v, START, 1),
        ("part of a period", t, v, START, 2.5),
        ("unequal lengths", t, v[:-1], START, 3),
    ]
    return [pytest.param(*case[1:], id=case[0]) for case in cases]


@pytest.mark.parametrize("t, v, start, periods", garbled_records())
def test_ripple_rejects_garbled_records(t, v, start, periods):
    with pytest.raises(MeasureError):
        spur.ripple(t, v, F_REF, start, periods)


def test_period_steps_of_a_ramp_and_a_sine():
    t = uneven_time(5 * PERIOD)
    v = 3e-5 * t / PERIOD + 1e-3 * np.sin(2 * np.pi * F_REF * t)
    assert np.allclose(spur.period_steps(t, v, F_REF, START, 3), 3e-5, rtol=1e-3)


def test_charge_drifts_remove_the_filter_settling():
    kappa = 0.04
    settle = 60e-6 * 0.5 ** np.arange(3)
    runs = [(-25e-6, settle), (4e-6, -0.3 * settle)]
    vctl = [drift + part for drift, part in runs]
    vint = [drift - kappa * part for drift, part in runs]
    drifts, fitted = spur.charge_drifts(vint, vctl)
    assert fitted == pytest.approx(kappa, rel=1e-6)
    assert drifts == pytest.approx([-25e-6, 4e-6], rel=1e-6)
    # vctl alone reads the settling as drift
    assert abs(np.mean(vctl[0]) - -25e-6) > 10e-6


def test_charge_drifts_of_a_settled_run():
    drifts, _ = spur.charge_drifts([np.full(3, 5e-6)], [np.full(3, 5e-6)])
    assert drifts == pytest.approx([5e-6])


@pytest.mark.parametrize("vint, vctl", [
    ([np.array([1e-6])], [np.array([1e-6])]),
    ([np.array([1e-6, 2e-6])], [np.array([1e-6])]),
    ([np.array([1e-6, np.nan])], [np.array([1e-6, 2e-6])]),
    ([], []),
    # vint moving with vctl is no filter: C2 / C would be negative
    ([np.array([1e-6, 5e-6, 9e-6])], [np.array([1e-6, 5e-6, 9e-6]) * 2]),
])
def test_charge_drifts_reject_garbled_steps(vint, vctl):
    with pytest.raises(MeasureError):
        spur.charge_drifts(vint, vctl)


def test_zero_drift_offset_either_order():
    offsets, drifts = (-30e-12, 30e-12), (-60e-6, 30e-6)
    assert spur.zero_drift_offset(offsets, drifts) == pytest.approx(10e-12, rel=1e-9)
    assert spur.zero_drift_offset(offsets[::-1], drifts[::-1]) == pytest.approx(10e-12, rel=1e-9)


@pytest.mark.parametrize("offsets, drifts", [
    ((1e-12, 1e-12), (1e-6, 2e-6)),
    ((1e-12, 2e-12), (1e-6, 1e-6)),
    ((1e-12, np.nan), (1e-6, 2e-6)),
])
def test_zero_drift_offset_rejects_garbled(offsets, drifts):
    with pytest.raises(MeasureError):
        spur.zero_drift_offset(offsets, drifts)


def test_seeded_header_leaves_the_tools_header(tmp_path, monkeypatch):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import spur as bench
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    seeded = bench.seeded_header(tmp_path, header)
    assert header.read_text() == "* corner\n"
    assert seeded.read_text() == f".include {header.resolve()}\n.options seed=7\n"
    with pytest.raises(ValueError):
        bench.seeded_header(tmp_path, tmp_path / "seeded_header.spice")


def test_bracket_takes_the_runs_nearest_zero_on_either_side():
    assert spur.bracket([-5.7, 10.5, 1.4, 1.1]) == (0, 3)
    assert spur.bracket([2.0, -0.5, -3.0, 0.2]) == (1, 3)


def test_bracket_is_none_when_every_run_lies_on_one_side():
    assert spur.bracket([1.4, 1.1, 3.0]) is None
    assert spur.bracket([-1.4, -1.1]) is None


@pytest.mark.parametrize("drifts", [[1.0, float("nan")], [[1.0, -1.0]]])
def test_bracket_rejects_garbled(drifts):
    with pytest.raises(MeasureError):
        spur.bracket(drifts)
