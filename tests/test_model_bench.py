import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest


from ragwort import blocks as bench  # noqa: E402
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


def pfd_waves(reset, threshold, offsets, swap=False, up_early=0.0):
    t = np.linspace(0, 60e-9, 120001)
    ref = [2e-9 + 8e-9 * k for k in range(len(offsets))]
    up_edges, up_widths, dn_edges, dn_widths, late = [], [], [], [], np.zeros_like(t)
    for r, o in zip(ref, offsets):
        fb = r + o
        end = max(r, fb) + reset
        up_edges.append(r)
        up_widths.append(end - r - up_early)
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


def test_pfd_timing_threshold_in_the_models_terms_with_skewed_outputs():
    # up falls 180 ps before dn: the threshold less the reset delay is still the
    # offset at which late rises, which is what the model compares
    offsets = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)
    data, ref = pfd_waves(250e-12, 0.97e-9, offsets, up_early=180e-12)
    reset, threshold = bench.pfd_timing(data, VDD, ref, offsets)
    assert reset == pytest.approx(70e-12, abs=5e-12)
    assert threshold - reset == pytest.approx(0.97e-9 - 250e-12, abs=20e-12)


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


# charge per comparison

I_PUMP = 30e-6


def charge_record(offsets, reset=250e-12, tail_c=0.0, tail_tau=3e-9, drop=None):
    """PFD inputs and outputs with the pump's current into vctl, on the deck's own edges.

    Each up or dn pulse puts I_PUMP into or out of vctl while it is high, and
    each comparison adds a decaying tail of charge tail_c.
    """
    period = bench.CHARGE_PERIOD
    edges, windows = bench.charge_windows(offsets)
    ref = edges[1:]
    t = np.linspace(0, windows[-1][1], int(round(windows[-1][1] / 2e-12)) + 1)
    fb = [r + o for r, o in zip(ref, offsets)]
    end = [max(r, f) + reset for r, f in zip(ref, fb)]
    up_edges, dn_edges = list(ref), list(fb)
    if drop is not None:
        up_edges[drop] = -1.0
    data = {"time": t, "ref": square(t, ref, [period / 2] * len(ref)),
            "fb": square(t, fb, [period / 2] * len(fb)),
            "up": square(t, up_edges, [e - r for e, r in zip(end, ref)]),
            "dn": square(t, dn_edges, [e - f for e, f in zip(end, fb)])}
    current = I_PUMP * (data["up"] - data["dn"]) / VDD
    for e in end:
        after = t >= e
        current[after] += tail_c / tail_tau * np.exp(-(t[after] - e) / tail_tau)
    data["i_vctl"] = current
    return data, windows


@pytest.mark.parametrize("offsets", [[-400e-12, -50e-12, 0.0, 30e-12, 500e-12],
                                     [-5e-9, -2e-9, -600e-12, 0.0, 800e-12, 3e-9, 5e-9]])
def test_comparison_charges_read_each_pulse_pair(offsets):
    data, windows = charge_record(offsets, tail_c=I_PUMP * 20e-12)
    e, q = bench.comparison_charges(data, VDD, windows, I_PUMP)
    assert e == pytest.approx(offsets, abs=0.2e-12)
    assert q / I_PUMP == pytest.approx(np.array(offsets) + 20e-12, abs=0.2e-12)


def test_charge_windows_give_each_comparison_time_to_settle():
    offsets = bench.CHARGE_OFFSETS
    edges, windows = bench.charge_windows(offsets)
    assert len(edges) == len(offsets) + 1 and len(windows) == len(offsets)
    assert min(offsets) == pytest.approx(-5e-9) and max(offsets) == pytest.approx(5e-9)
    # the wake comparison's feedback edge comes after rst has cleared the flops
    assert edges[0] + offsets[0] > 1.5e-9
    for (lo, hi), ref, offset in zip(windows, edges[1:], offsets):
        first, last = min(ref, ref + offset), max(ref, ref + offset)
        assert first - lo == pytest.approx(bench.CHARGE_LEAD)
        assert hi - last == pytest.approx(bench.CHARGE_PERIOD - bench.CHARGE_LEAD
                                          + (bench.CHARGE_TAIL_SPAN - 1) * abs(offset))
    # windows tile the record, and the reference edges stay a period apart or more
    assert all(a[1] == b[0] for a, b in zip(windows, windows[1:]))
    assert np.min(np.diff(edges)) >= bench.CHARGE_PERIOD * (1 - 1e-12)


def test_comparison_charges_refuse_a_missing_comparison():
    offsets = [-400e-12, -50e-12, 0.0, 30e-12, 500e-12]
    data, windows = charge_record(offsets, drop=2)
    with pytest.raises(measure.MeasureError, match="comparison 2"):
        bench.comparison_charges(data, VDD, windows, I_PUMP)


def test_comparison_charges_refuse_an_unsettled_tail():
    offsets = [-400e-12, -50e-12, 0.0, 30e-12, 500e-12]
    data, windows = charge_record(offsets, tail_c=I_PUMP * 1e-9, tail_tau=8e-9)
    with pytest.raises(measure.MeasureError, match="settled"):
        bench.comparison_charges(data, VDD, windows, I_PUMP)


def test_comparison_charges_refuse_a_window_beyond_the_record():
    offsets = [-400e-12, -50e-12, 0.0, 30e-12, 500e-12]
    data, windows = charge_record(offsets)
    windows = windows[:-1] + [(windows[-1][0], windows[-1][1] + 5e-9)]
    with pytest.raises(measure.MeasureError, match="outside the record"):
        bench.comparison_charges(data, VDD, windows, I_PUMP)


def bent_curve(zero, near, far, knee=60e-12):
    """Charge over I_pump with one slope within knee of its zero and another beyond."""
    e = 1e-12 * np.r_[-600, -500, -400, -300, -250, np.arange(-200, 201, 25), 250, 300, 400, 500, 600]
    x = e - zero
    inner = np.clip(x, -knee, knee)
    return e, near * inner + far * (x - inner)


def test_charge_slope_and_zero_on_a_known_curve():
    e, q = bent_curve(30e-12, 1.3, 1.0)
    zero = bench.charge_zero(e, q)
    assert zero == pytest.approx(30e-12, abs=0.01e-12)
    assert bench.charge_slope(e, q, zero, 60e-12) == pytest.approx(1.3, rel=1e-6)
    e, q = bent_curve(-12e-12, 1.05, 1.05)
    zero = bench.charge_zero(e, q)
    assert zero == pytest.approx(-12e-12, abs=0.01e-12)
    assert bench.charge_slope(e, q, zero) == pytest.approx(1.05, rel=1e-6)


def test_charge_slope_spans_the_points_about_the_zero():
    e, q = bent_curve(30e-12, 1.3, 1.0)
    wide = bench.charge_slope(e, q, 30e-12)
    assert 1.0 < wide < 1.3
    with pytest.raises(measure.MeasureError):
        bench.charge_slope(e, q, 30e-12, span_s=10e-12)


@pytest.mark.parametrize("bad", ["never", "twice", "falling"])
def test_charge_zero_refuses_a_curve_without_one_rising_crossing(bad):
    e, q = bent_curve(30e-12, 1.3, 1.0)
    if bad == "never":
        q = q - q.min() + 1e-12
    elif bad == "twice":
        q = q.copy()
        q[-1] = -1e-12
    else:
        q = -q
    with pytest.raises(measure.MeasureError):
        bench.charge_zero(e, q)


def test_charge_figures_aim_at_the_pump_offset():
    e, q = bent_curve(30e-12, 1.3, 1.0)
    charge = {"offset_s": list(e), "per_pump_s": list(q), "vctl_v": 0.96, "i_pump_a": I_PUMP,
              "band": 3}
    found = bench.charge_figures(charge, -0.04, 250e-12)
    assert found["pfd_zero_ps"] == pytest.approx(30, abs=0.01)
    assert found["pfd_zero_aim_ps"] == pytest.approx(20)
    assert found["pfd_slope_60ps"] == pytest.approx(1.3, rel=1e-6)


def test_charge_deck_puts_one_comparison_a_window():
    text, windows = bench.charge_deck("header.spice", "", VDD, 0.96, 29e-6)
    assert len(windows) == len(bench.CHARGE_OFFSETS)
    assert f"tran 10p {windows[-1][1] + bench.CHARGE_LEAD:.6g} " in text
    assert "vctl vctl 0 0.96" in text
    assert "ipump ipump 0 2.9e-05" in text


# the preset's step

LSB = 0.45 * VDD / 31


def preset_record(tau, step=8 * LSB, fast=0.0, t_step=20e-9, span=600e-9):
    """An up step at t_step and back a span later; fast is the share that settles in 2 ns."""
    t = np.r_[np.linspace(0, t_step, 21), t_step + np.geomspace(1e-12, 2 * span, 3000)]
    v = np.full_like(t, 0.8)
    for at, sign in ((t_step, 1), (t_step + span, -1)):
        x = np.maximum(t - at, 0)
        moved = step * (1 - fast * np.exp(-x / 2e-9) - (1 - fast) * np.exp(-x / tau))
        v += sign * np.where(t > at, moved, 0)
    return t, v


@pytest.mark.parametrize("tau", [40e-9, 95e-9])
def test_step_settling_of_an_exponential(tau):
    t, v = preset_record(tau)
    found, settle = bench.step_settling(t, v, 20e-9, 620e-9, LSB)
    assert found == pytest.approx(tau, rel=0.01)
    assert settle == pytest.approx(tau * np.log(32), rel=0.01)
    # the step back down
    found, settle = bench.step_settling(t, v, 620e-9, 1220e-9, LSB)
    assert found == pytest.approx(tau, rel=0.01)


def test_step_settling_of_a_fast_share_and_a_slow_one():
    # a third settles at once: the fit lies between, and the settle time is the slow part's
    t, v = preset_record(70e-9, fast=1 / 3)
    found, settle = bench.step_settling(t, v, 20e-9, 620e-9, LSB)
    assert 40e-9 < found < 70e-9
    assert settle == pytest.approx(70e-9 * np.log(32 * 2 / 3), rel=0.02)


@pytest.mark.parametrize("bad", ["small", "unsettled", "nan", "short"])
def test_step_settling_refuses_bad_records(bad):
    t, v = preset_record(60e-9, step=2 * LSB if bad == "small" else 8 * LSB)
    if bad == "unsettled":
        t, v = preset_record(200e-9)
    if bad == "nan":
        v[100] = np.nan
    if bad == "short":
        t, v = t[t < 300e-9], v[t < 300e-9]
    with pytest.raises(measure.MeasureError):
        bench.step_settling(t, v, 20e-9, 620e-9, LSB)


def test_preset_taus_follow_the_capacitance_between_measured_bands():
    presets = {0: {"tau_vint_s": 60e-9}, 3: {"tau_vint_s": 66e-9}, 7: {"tau_vint_s": 62e-9}}
    capacitance = [55e-12 + 13.75e-12 * band for band in range(8)]
    taus = bench.preset_taus(presets, capacitance, "vint")
    assert taus[0] == 60e-9 and taus[3] == 66e-9 and taus[7] == 62e-9
    assert taus[1] == pytest.approx(62e-9) and taus[5] == pytest.approx(64e-9)


def test_preset_deck_steps_eight_codes_in_each_band():
    cells = (bench.netlist.ROOT / "spice/vco.spice").read_text()
    text = bench.preset_deck("header.spice", cells, VDD, bench.PRESET_BANDS)
    assert text.count("\ntran ") == len(bench.PRESET_BANDS)
    low, high = bench.PRESET_CODES
    assert high - low == 8
    # code bit 2 (4) is high in 12 and 20 alike, bits 3 and 4 change
    assert f"v_code2 src_code2 0 pwl(0 {VDD}" in text
    assert "v_code3 src_code3 0 pwl(0 1.8 2e-08 1.8 2.01e-08 0" in text


def test_leakage_deck_measures_lock_and_deep_in_every_band():
    cells = (bench.netlist.ROOT / "spice/vco.spice").read_text()
    text = bench.leakage_deck("header.spice", cells, VDD, range(8), [0.52, 0.93, 1.33])
    assert text.count("\nop") == 2 * 8 * 3
    assert 'echo "lock_vint_b7_2 = $&i(vint)"' in text
    assert 'echo "deep_vctl_b0_0 = $&i(vctl)"' in text


# ring mirror's pole

def step_record(tau, step=40e-6, kick=-30e-6, stop=80e-9):
    t = np.linspace(0, stop, 4001)
    t0 = 5e-9
    y = np.full_like(t, 1.41e-3)
    after = t >= t0
    x = t[after] - t0
    # the gate's coupling kicks the current the wrong way before it settles
    y[after] += step * (1 - np.exp(-x / tau)) + kick * np.exp(-x / 0.05e-9)
    return t, y, t0


@pytest.mark.parametrize("tau", [2.5e-9, 9e-9])
def test_step_tau_of_an_exponential(tau):
    t, y, t0 = step_record(tau)
    assert bench.step_tau(t, y, t0) == pytest.approx(tau, rel=1e-3)


def test_step_tau_refuses_a_record_with_no_step():
    t, y, t0 = step_record(2.5e-9, step=0.0, kick=0.0)
    with pytest.raises(measure.MeasureError, match="no step"):
        bench.step_tau(t, y, t0)


def test_step_tau_refuses_an_unsettled_step():
    t, y, t0 = step_record(40e-9)
    with pytest.raises(measure.MeasureError, match="settle"):
        bench.step_tau(t, y, t0)


def test_mirror_deck_runs_every_band():
    cells = (bench.netlist.ROOT / "spice/vco.spice").read_text()
    text = bench.mirror_deck("header.spice", cells, VDD, [0.9 + 0.01 * b for b in range(8)])
    assert text.count("\ntran ") == 8
    assert text.count("wrdata mirror_b") == 8


# the hold the model takes

@pytest.mark.parametrize("order", [1, -1])
def test_hold_runs_take_the_faster_drift_and_a_line_through_kick_and_wake(monkeypatch, order):
    from ragwort import hold

    runs = {0: {"drift_rate_v_per_s": -3.0 * order, "kick_v": 1e-3, "wake_step_v": -7e-3,
                "cpu_s": 2.0},
            7: {"drift_rate_v_per_s": 5.0 * order, "kick_v": 3.1e-3, "wake_step_v": 0.0,
                "cpu_s": 3.0}}
    monkeypatch.setattr(hold, "run", lambda folder, header, cells, vdd, band, code, hold_cycles:
                        runs[band])
    found, figures, cpu = bench.hold_runs("folder", "header", "cells", VDD)
    assert found["hold_drift_v_s"] == [5.0 * order] * 8
    assert found["refresh_kick_v"] == pytest.approx(1e-3 + 0.3e-3 * np.arange(8))
    assert found["wake_step_v"] == pytest.approx(-7e-3 + 1e-3 * np.arange(8))
    assert cpu == 5.0
    assert figures["wake_step_b0_lsb"] == pytest.approx(-7e-3 / (0.45 * VDD / 31))


def test_hold_runs_fail_without_a_wake_step(monkeypatch):
    from ragwort import hold

    run = {"drift_rate_v_per_s": 1.0, "kick_v": 1e-3, "cpu_s": 1.0}
    monkeypatch.setattr(hold, "run", lambda *args, **kwargs: run)
    with pytest.raises(KeyError):
        bench.hold_runs("folder", "header", "cells", VDD)


def test_leakages_take_a_line_through_the_bands_run(monkeypatch):
    levels = [0.52, 0.93, 1.33]
    lines = []
    for mode, scale in (("lock", 1.0), ("deep", -2.0)):
        for node, sign in (("vctl", 1.0), ("vint", -1.0)):
            for band in (0, 7):
                for k in range(3):
                    lines.append(f"{mode}_{node}_b{band}_{k} = {scale * sign * (band + 1) * (k + 1)}e-9")
    monkeypatch.setattr(bench.spice, "run", lambda text, folder, name: ("\n".join(lines), 1.0))
    cells = (bench.netlist.ROOT / "spice/vco.spice").read_text()
    found, cpu = bench.leakages("folder", "header", cells, VDD, (0, 7), levels)
    assert np.array(found["lock_leakage_vctl_a"]) == pytest.approx(
        1e-9 * np.outer(np.arange(1, 9), [1, 2, 3]))
    assert np.array(found["deep_leakage_vint_a"])[3] == pytest.approx([8e-9, 16e-9, 24e-9])
    lines.pop()
    with pytest.raises(spice.SpiceError):
        bench.leakages("folder", "header", cells, VDD, (0, 7), levels)
