import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model as bench  # noqa: E402
from ragwort import measure, spice  # noqa: E402

VDD = 1.8


def admittance(f, r, c, c2):
    w = 2 * np.pi * np.asarray(f)
    return 1j * w * c2 + 1j * w * c / (1 + 1j * w * r * c)


# filter elements

def test_filter_elements_recovered():
    f = np.geomspace(1e3, 25e6, 14)
    found = bench.filter_elements(f, admittance(f, 4.5e3, 110e-12, 3.1e-12))
    assert found["r_f_ohm"] == pytest.approx(4.5e3, rel=1e-3)
    assert found["c_f"] == pytest.approx(110e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(3.1e-12, rel=1e-3)
    assert found["misfit"] < 1e-6


def test_filter_elements_tell_c_from_c2():
    f = np.geomspace(1e3, 25e6, 14)
    small = bench.filter_elements(f, admittance(f, 9e3, 55e-12, 2.3e-12))
    large = bench.filter_elements(f, admittance(f, 9e3, 55e-12, 4.6e-12))
    assert large["c2_f"] / small["c2_f"] == pytest.approx(2, rel=1e-3)
    assert large["c_f"] == pytest.approx(small["c_f"], rel=1e-3)


def test_filter_elements_misfit_shows_a_wrong_form():
    f = np.geomspace(1e3, 25e6, 14)
    y = admittance(f, 9e3, 55e-12, 2.3e-12) + 1 / 2e3
    assert bench.filter_elements(f, y)["misfit"] > 0.05


@pytest.mark.parametrize("bad", ["nan", "short", "inductive"])
def test_filter_elements_refuses_bad_input(bad):
    f = np.geomspace(1e3, 25e6, 14)
    y = admittance(f, 9e3, 55e-12, 2.3e-12)
    if bad == "nan":
        y[3] = np.nan
    elif bad == "short":
        f, y = f[:3], y[:3]
    else:
        y = np.conj(y)
    with pytest.raises(measure.MeasureError):
        bench.filter_elements(f, y)


# tuning from the ring's current

def ring_law(current):
    return 6e11 * current ** 0.9 * 1e-3 ** 0.1


def sweeps_of(units):
    vctl = np.linspace(0.27, 1.53, 71)
    return {"vctl_v": vctl, "i_ring_a": units * 1e-4 * (vctl - 0.2) ** 1.3}


def test_band_tuning_follows_each_band_current():
    curve = {"i_ring_a": np.geomspace(1e-5, 1e-2, 12)}
    curve["f_hz"] = ring_law(curve["i_ring_a"])
    f_of_i, span = bench.frequency_of_current(curve)
    for units in (4, 11):
        s = sweeps_of(units)
        vctl, f, keep = bench.band_tuning(s, f_of_i, span, (0.52, 1.33), (0.5, 1.39))
        assert vctl[0] <= 0.52 and vctl[-1] >= 1.33
        assert np.allclose(f, ring_law(s["i_ring_a"][keep]), rtol=2e-3)
    low = bench.band_tuning(sweeps_of(4), f_of_i, span, (0.52, 1.33), (0.5, 1.39))[1]
    high = bench.band_tuning(sweeps_of(11), f_of_i, span, (0.52, 1.33), (0.5, 1.39))[1]
    assert np.allclose(high / low, (11 / 4) ** 0.9, rtol=2e-3)


def test_band_tuning_refuses_an_uncovered_window():
    curve = {"i_ring_a": np.geomspace(1e-4, 1e-2, 12)}
    curve["f_hz"] = ring_law(curve["i_ring_a"])
    f_of_i, span = bench.frequency_of_current(curve)
    with pytest.raises(measure.MeasureError):
        bench.band_tuning(sweeps_of(4), f_of_i, span, (0.52, 1.33), (0.5, 1.39))


def test_frequency_of_current_skips_points_that_did_not_run():
    curve = {"i_ring_a": np.geomspace(1e-4, 1e-2, 12)}
    curve["f_hz"] = ring_law(curve["i_ring_a"])
    curve["f_hz"][0] = 0.0
    f_of_i, span = bench.frequency_of_current(curve)
    assert span[0] == pytest.approx(curve["i_ring_a"][1])
    assert f_of_i(1e-3) == pytest.approx(ring_law(1e-3), rel=1e-3)


def test_frequency_of_current_refuses_a_falling_curve():
    curve = {"i_ring_a": np.geomspace(1e-4, 1e-2, 12)}
    curve["f_hz"] = ring_law(curve["i_ring_a"])[::-1]
    with pytest.raises(measure.MeasureError):
        bench.frequency_of_current(curve)


def test_step_frequencies_per_window():
    t = np.linspace(0, 60e-9, 60001)
    f = np.where(t < 30e-9, 500e6, 250e6)
    phase = np.cumsum(f) * (t[1] - t[0])
    clk = VDD * (np.sin(2 * np.pi * phase) > 0)
    windows = [(0, 5e-9, 29e-9), (30e-9, 35e-9, 59e-9)]
    freqs, drift = bench.step_frequencies(t, clk, VDD, windows)
    assert freqs == pytest.approx([500e6, 250e6], rel=2e-3)
    assert np.all(np.abs(drift) < 5e-3)


def test_read_sweep_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0.5 1e-6 0.5 2e-4\n0.6 2e-6 0.6 3e-4\n")
    with pytest.raises((spice.SpiceError, ValueError)):
        bench.read_sweep(path)


# pfd and divider timing

def square(t, edges, widths, edge=20e-12):
    v = np.zeros_like(t)
    for start, width in zip(edges, widths):
        v += VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))
    return v


def pfd_waves(reset, threshold, offsets, swap=False):
    t = np.linspace(0, 60e-9, 120001)
    ref = [2e-9 + 8e-9 * k for k in range(len(offsets))]
    up_edges, up_widths, dn_edges, dn_widths, late = [], [], [], [], np.zeros_like(t)
    for r, o in zip(ref, offsets):
        fb = r + o
        end = max(r, fb) + reset
        up_edges.append(r)
        up_widths.append(end - r)
        dn_edges.append(fb)
        dn_widths.append(end - fb)
        width = end - min(r, fb)
        # late's peak grows with the pulse's excess over the threshold
        peak = VDD * np.clip(0.5 + (width - threshold) / 0.4e-9, 0, 1)
        late += peak * ((t > min(r, fb) + threshold - 0.2e-9) & (t < end))
    up, dn = square(t, up_edges, up_widths), square(t, dn_edges, dn_widths)
    if swap:
        up, dn = dn, up
    return {"time": t, "up": up, "dn": dn, "late": late}, ref


def test_pfd_timing_reset_delay_and_threshold():
    offsets = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)
    data, ref = pfd_waves(250e-12, 0.97e-9, offsets)
    reset, threshold = bench.pfd_timing(data, VDD, ref, offsets)
    assert reset == pytest.approx(250e-12, abs=5e-12)
    assert threshold == pytest.approx(0.97e-9, abs=20e-12)


def test_pfd_timing_reset_delay_follows_the_circuit():
    offsets = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)
    data, ref = pfd_waves(150e-12, 0.97e-9, offsets)
    short = bench.pfd_timing(data, VDD, ref, offsets)[0]
    data, ref = pfd_waves(300e-12, 0.97e-9, offsets)
    long = bench.pfd_timing(data, VDD, ref, offsets)[0]
    assert long / short == pytest.approx(2, rel=0.05)


def test_pfd_timing_needs_late_to_rise():
    offsets = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)
    data, ref = pfd_waves(250e-12, 3e-9, offsets)
    with pytest.raises(measure.MeasureError):
        bench.pfd_timing(data, VDD, ref, offsets)


def test_pfd_timing_needs_one_pulse_each():
    offsets = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)
    data, ref = pfd_waves(250e-12, 0.97e-9, offsets)
    data["dn"] = np.zeros_like(data["dn"])
    with pytest.raises(measure.MeasureError):
        bench.pfd_timing(data, VDD, ref, offsets)


def divider_waves(delay, count=bench.DIVIDER_N):
    period = 1 / bench.DIVIDER_IN_HZ
    t = np.linspace(0, 70e-9, 140001)
    inputs = np.arange(1, 60) * period
    outputs = [inputs[k] + delay for k in (4, 4 + count, 4 + 2 * count) if k < inputs.size]
    return {"time": t, "in": square(t, inputs, [period / 2] * inputs.size),
            "out": square(t, outputs, [4 * period] * len(outputs))}


def test_divider_delay_from_input_edge():
    assert bench.divider_delay(divider_waves(190e-12), VDD, 1e-9) == pytest.approx(190e-12, abs=5e-12)
    assert bench.divider_delay(divider_waves(380e-12), VDD, 1e-9) == pytest.approx(380e-12, abs=5e-12)


def test_divider_delay_refuses_a_wrong_count():
    with pytest.raises(measure.MeasureError):
        bench.divider_delay(divider_waves(190e-12, count=bench.DIVIDER_N - 1), VDD, 1e-9)


# loop figures

def test_worst_bandwidth_is_farthest_on_a_log_scale():
    assert bench.worst_bandwidth([2.0e6, 3.0e6]) == 2.0e6
    assert bench.worst_bandwidth([3.0e6, 2.0e6]) == 2.0e6
    assert bench.worst_bandwidth([2.2e6, 3.2e6]) == 3.2e6
    assert bench.worst_bandwidth([3.2e6, 2.2e6]) == 3.2e6


@pytest.mark.parametrize("bad", [[], [2e6, np.nan], [2e6, -1.0]])
def test_worst_bandwidth_refuses_bad_input(bad):
    with pytest.raises(measure.MeasureError):
        bench.worst_bandwidth(bad)


def fake_model(reach, figures, chosen):
    return SimpleNamespace(
        reachable_bands=lambda params, n: reach[n],
        bandwidth_peaking=lambda params, band, n: figures[(band, n)],
        calibration_band=lambda params, n: chosen[n])


@pytest.mark.parametrize("order", [1, -1])
def test_loop_figures_take_the_worst_band(order):
    reach = {8: [0, 1, 2][::order], 16: [3, 4][::order]}
    figures = {(0, 8): (2.7e6, 1.1), (1, 8): (1.8e6, 0.9), (2, 8): (2.4e6, 1.9),
               (3, 16): (2.6e6, 1.2), (4, 16): (3.3e6, 0.8)}
    result = bench.loop_figures(None, fake_model(reach, figures, {8: 0, 16: 3}))
    assert result["bw_n8_mhz"] == pytest.approx(1.8)
    assert result["bw_n8_min_mhz"] == pytest.approx(1.8)
    assert result["bw_n8_max_mhz"] == pytest.approx(2.7)
    assert result["peaking_n8_db"] == pytest.approx(1.9)
    assert result["bw_n16_mhz"] == pytest.approx(3.3)
    assert result["peaking_n16_db"] == pytest.approx(1.2)
    assert result["bw_n8_cal_mhz"] == pytest.approx(2.7)
    assert result["bands_n16"] == 2


def test_loop_figures_need_a_band():
    with pytest.raises(measure.MeasureError):
        bench.loop_figures(None, fake_model({8: [], 16: [3]}, {(3, 16): (2.5e6, 1.0)}, {8: 0, 16: 3}))
