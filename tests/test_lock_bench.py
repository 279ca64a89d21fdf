import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock  # noqa: E402
from ragwort import loopdeck, measure  # noqa: E402

VDD = 1.8


def pulse(t, start, width, edge=20e-12):
    return VDD * (np.clip((t - start) / edge, 0, 1) - np.clip((t - start - width) / edge, 0, 1))


def comparison(ref_at, fb_at, reset=250e-12):
    """One PFD comparison: each output rises on its own edge, both clear after the later one."""
    t = np.linspace(0, 60e-9, 60001)
    later = max(ref_at, fb_at) + reset
    return {
        "time": t,
        "ref": pulse(t, ref_at, 10e-9),
        "fb": pulse(t, fb_at, 10e-9),
        "up": pulse(t, ref_at, later - ref_at),
        "dn": pulse(t, fb_at, later - fb_at),
    }


def clock(t, rises, width, edge=40e-12):
    """Square wave whose rising edges cross vdd/2 at the given times."""
    v = np.zeros_like(t)
    for at in rises:
        v += pulse(t, at - edge / 2, width, edge)
    return v


def test_first_correction_right_when_reference_leads():
    sign, error = lock.first_correction_sign(comparison(30e-9, 32e-9), VDD, 20e-9)
    assert sign == 1
    assert error == pytest.approx(2e-9, abs=30e-12)


def test_first_correction_right_when_feedback_leads():
    sign, error = lock.first_correction_sign(comparison(32e-9, 30e-9), VDD, 20e-9)
    assert sign == 1
    assert error == pytest.approx(-2e-9, abs=30e-12)


def test_first_correction_wrong_when_pump_pushes_away():
    data = comparison(30e-9, 32e-9)
    data["up"], data["dn"] = data["dn"], data["up"]
    assert lock.first_correction_sign(data, VDD, 20e-9)[0] == -1


def test_first_correction_needs_a_feedback_edge():
    data = comparison(30e-9, 32e-9)
    data["fb"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        lock.first_correction_sign(data, VDD, 20e-9)


def test_window_drift_of_a_ramp():
    errors = np.arange(11) * 2e-12
    assert lock.window_drift(errors) == pytest.approx(16e-12)
    assert lock.window_drift(errors[::-1]) == pytest.approx(-16e-12)


def test_window_drift_of_a_flat_window_with_ripple():
    errors = 60e-12 + np.where(np.arange(10) % 2, 3e-12, -3e-12)
    assert lock.window_drift(errors[:9]) == pytest.approx(0, abs=1e-15)
    assert lock.window_drift(errors) == pytest.approx(2e-12)


def test_window_drift_needs_six_paired_errors():
    with pytest.raises(measure.MeasureError):
        lock.window_drift(np.zeros(5))
    with pytest.raises(measure.MeasureError):
        lock.window_drift(np.r_[np.zeros(8), np.nan])


def window_data(errors, tie_pp, lead=lock.LEAD_CYCLES, clock_shift=0.0, reset=250e-12, n=lock.N):
    """A closed-loop run: reference every T_REF, feedback lagging by errors, PFD pulses, and a
    clock at n times the reference whose edge in each cycle's middle is late by tie_pp."""
    first = 30e-9
    count = len(errors)
    t = np.arange(0, first + count * lock.T_REF + 2e-9, 5e-12)
    ref = first + np.arange(count) * lock.T_REF
    fb = ref + np.asarray(errors)
    k = np.arange(count * n)
    clk = first + clock_shift + k * lock.T_REF / n + np.where(k % n == n // 2, tie_pp, 0.0)
    up = sum(pulse(t, r, max(r, f) + reset - r) for r, f in zip(ref, fb))
    dn = sum(pulse(t, f, max(r, f) + reset - f) for r, f in zip(ref, fb))
    data = {"time": t, "ref": clock(t, ref, 8e-9), "fb": clock(t, fb, 8e-9),
            "clk": clock(t, clk, lock.T_REF / n / 2), "vctl": np.full_like(t, 0.9),
            "up": up, "dn": dn, "upb": VDD - up, "dnb": VDD - dn, "vdd_ring": np.full_like(t, -1e-3)}
    return data, first - lock.T_REF / 2


def test_window_figures_read_the_last_ten_cycles():
    lead = lock.LEAD_CYCLES
    errors = np.r_[np.full(lead, 400e-12), 50e-12 + np.arange(11) * 1e-12, 35e-12]
    data, pfd_free = window_data(errors, 12e-12)
    result, trace = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, 397e-12)
    assert result["window_mean_ps"] == pytest.approx(55, abs=0.2)
    assert result["window_drift_ps"] == pytest.approx(8, abs=0.2)
    assert result["window_drift_signed_ps"] == pytest.approx(8, abs=0.2)
    assert result["dj_pp_ps"] == pytest.approx(12, abs=1.5)
    assert result["held"] == 1
    assert result["window_edges_min"] == result["window_edges_max"] == 16
    assert result["correction_sign"] == 1
    assert result["kick_error_ps"] == pytest.approx(-20, abs=0.2)
    assert result["kick_steering_ps"] == pytest.approx(-20, abs=0.5)
    assert result["window_start_error_ps"] == pytest.approx(400, abs=1)
    assert result["window_start_offset_ps"] == pytest.approx(3, abs=1)
    assert result["power_ring_mw"] == pytest.approx(1.8, rel=1e-6)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert result["f_out_mhz"] == pytest.approx(800, rel=1e-3)


def test_window_figures_read_the_level_a_moving_window_heads_for():
    # the window starts 5 ps off its level and decays toward it with the settling runs' time
    # constant; its mean stands 2 ps off the level, its fit does not
    k = np.arange(11)
    window = 10e-12 + 5e-12 * np.exp(-k / 20.0)
    errors = np.r_[np.full(lock.LEAD_CYCLES, 15.2e-12), window, -10e-12]
    data, pfd_free = window_data(errors, 0.0)
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 20.0, 15.2e-12)
    assert result["spe_ps"] == pytest.approx(10, abs=0.1)
    assert result["spe_signed_ps"] == pytest.approx(10, abs=0.1)
    assert result["window_fit_tau_cycles"] == pytest.approx(20, rel=0.01)
    assert result["window_level_joint_tau_ps"] == pytest.approx(10, abs=0.1)
    assert result["window_fit_remainder_ps"] == pytest.approx(5 * np.exp(-0.5), abs=0.1)
    assert result["window_mean_ps"] == pytest.approx(np.mean(window) * 1e12, abs=0.1)
    assert result["window_mean_ps"] - result["spe_ps"] > 1.5
    assert result["window_start_offset_ps"] == pytest.approx(0, abs=0.1)


def test_window_figures_fit_a_fast_start_within_the_slow_time_constant():
    # the window falls with the fast mode, 3.5 cycles, to its level; a fit held at the slow
    # time constant would read a level far beyond the window's flat end
    k = np.arange(11)
    window = 4e-12 + 6e-12 * np.exp(-k / 3.5)
    errors = np.r_[np.full(lock.LEAD_CYCLES, 11.5e-12), window, -16e-12]
    data, pfd_free = window_data(errors, 0.0)
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 27.0, 11.5e-12)
    assert result["spe_signed_ps"] == pytest.approx(4, abs=0.1)
    assert result["window_fit_tau_cycles"] == pytest.approx(3.5, rel=0.02)
    assert result["window_level_joint_tau_ps"] < 0


def test_window_figures_count_eight_edges_at_n_8():
    errors = np.r_[np.full(lock.LEAD_CYCLES, 20e-12), np.full(11, 20e-12), 0.0]
    data, pfd_free = window_data(errors, 0.0, n=8)
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, 20e-12, n=8)
    assert result["window_edges_min"] == result["window_edges_max"] == 8
    assert result["f_out_mhz"] == pytest.approx(400, rel=1e-3)


def test_window_figures_sign_of_a_leading_feedback():
    errors = np.r_[np.full(lock.LEAD_CYCLES, -60e-12), np.full(11, -75e-12), -95e-12]
    errors[-4:-1] -= 8e-12
    data, pfd_free = window_data(errors, 0.0)
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])
    assert result["spe_signed_ps"] < -70 and result["spe_ps"] == -result["spe_signed_ps"]
    assert result["window_drift_ps"] == pytest.approx(8, abs=0.2)
    assert result["window_drift_signed_ps"] == pytest.approx(-8, abs=0.2)
    assert result["correction_sign"] == 1


def test_window_figures_wrong_correction():
    errors = np.r_[np.full(lock.LEAD_CYCLES, 300e-12), np.full(11, 50e-12), 30e-12]
    data, pfd_free = window_data(errors, 0.0)
    data["up"], data["dn"] = data["dn"], data["up"]
    data["upb"], data["dnb"] = data["dnb"], data["upb"]
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])
    assert result["correction_sign"] == -1


def test_correction_sign_reads_both_outputs_of_a_skewed_pair():
    # up's true output rises 90 ps late and falls 90 ps early, as a pair that makes before it
    # breaks drives it; its inverted output carries the difference, so the sign still holds
    errors = np.r_[np.full(lock.LEAD_CYCLES, 10e-12), np.full(11, 10e-12), -10e-12]
    data, pfd_free = window_data(errors, 0.0)
    t = data["time"]
    ref = 30e-9 + np.arange(errors.size) * lock.T_REF
    fb = ref + errors
    data["up"] = sum(pulse(t, r + 90e-12, max(r, f) + 250e-12 - r - 180e-12) for r, f in zip(ref, fb))
    data["upb"] = VDD - sum(pulse(t, r - 90e-12, max(r, f) + 250e-12 - r + 180e-12)
                            for r, f in zip(ref, fb))
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])
    assert result["correction_sign"] == 1
    assert result["kick_steering_ps"] == pytest.approx(-20, abs=0.5)


def test_a_kick_that_does_not_reach_the_pfd_fails():
    errors = np.r_[np.full(lock.LEAD_CYCLES, 50e-12), np.full(11, 50e-12), 48e-12]
    data, pfd_free = window_data(errors, 0.0)
    with pytest.raises(measure.MeasureError):
        lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])


def test_kicked_reference_moves_one_edge():
    line = lock.kicked_reference(VDD, 1e-9, 20e-9, 4, 2, 20e-12, edge=100e-12)[0]
    values = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    rises = [times[k] for k in range(1, len(times), 4)]
    assert rises == pytest.approx([1e-9, 21e-9, 41.02e-9, 61e-9], abs=1e-15)


def test_window_figures_fail_on_a_short_run():
    errors = np.r_[np.full(lock.LEAD_CYCLES, 50e-12), np.full(6, 50e-12)]
    data, pfd_free = window_data(errors, 0.0)
    with pytest.raises(measure.MeasureError):
        lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])


def test_lost_lock_in_the_window_is_not_held():
    errors = np.r_[np.full(lock.LEAD_CYCLES, 50e-12), np.full(11, 50e-12), 30e-12]
    errors[lock.LEAD_CYCLES + 5] = 1.5e-9
    data, pfd_free = window_data(errors, 0.0)
    result, _ = lock.window_figures(data, VDD, pfd_free, ["vdd_ring"], 18.0, errors[0])
    assert result["held"] == 0


@pytest.mark.parametrize("shift", [0.0, 1e-12, -1e-12, lock.T_VCO / 2, 0.3e-9])
def test_edge_counts_hold_sixteen_wherever_the_clock_sits(shift):
    ref = 30e-9 + np.arange(11) * lock.T_REF
    clk = 30e-9 + shift + np.arange(-16, 11 * 16) * lock.T_VCO
    clk = clk + 0.5e-12 * (-1.0) ** np.arange(clk.size)
    counts = lock.edges_per_cycle(ref, clk, lock.T_VCO)
    assert counts.size == 10 and np.all(counts == 16)


def test_edge_counts_see_a_dropped_and_an_extra_edge():
    ref = 30e-9 + np.arange(11) * lock.T_REF
    clk = 30.4e-9 + np.arange(-16, 11 * 16) * lock.T_VCO
    counts = lock.edges_per_cycle(ref, np.delete(clk, 16 * 4 + 7), lock.T_VCO)
    assert counts.min() == 15 and counts.max() == 16
    counts = lock.edges_per_cycle(ref, np.sort(np.r_[clk, clk[16 * 6 + 3] + 0.3e-9]), lock.T_VCO)
    assert counts.max() == 17


def test_edge_counts_of_a_slow_clock():
    ref = 30e-9 + np.arange(11) * lock.T_REF
    clk = 30e-9 + np.arange(0, 200) * lock.T_VCO * 16 / 15
    counts = lock.edges_per_cycle(ref, clk, lock.T_VCO)
    assert counts.max() == 15


def test_slew_factor_gives_the_rise_time():
    a = lock.slew_factor(45e-12, lock.F_REF)
    t = np.linspace(-1e-9, 1e-9, 200001)
    v = 0.5 * (1 + np.tanh(a * np.sin(2 * np.pi * lock.F_REF * t)))
    rise = t[np.argmax(v >= 0.9)] - t[np.argmax(v >= 0.1)]
    assert rise == pytest.approx(45e-12, rel=0.01)
    with pytest.raises(measure.MeasureError):
        lock.slew_factor(0.0, lock.F_REF)


def settle_run_result(remainder, lock_time, sign=1):
    return {"remainder": remainder, "lock_time": lock_time, "start_error": 2e-9, "sign": sign}


def joint_result(constant, remainders, settled=True):
    return {"settled": settled, "constant": constant, "remainders": remainders, "tau_cycles": 18.0,
            "residual": 0.5e-12}


def test_settle_summary_takes_the_joint_constant_and_the_worse_sign_in_either_order():
    plus = settle_run_result(4e-12, 1.6e-6)
    minus = settle_run_result(-8e-12, 1.9e-6)
    for runs in ({"plus": plus, "minus": minus}, {"minus": minus, "plus": plus}):
        found = joint_result(-45e-12, [r["remainder"] for r in runs.values()])
        result = lock.settle_summary(found, runs)
        assert result["settled"] == 1
        assert result["settled_spe_ps"] == pytest.approx(45)
        assert result["settled_spe_signed_ps"] == pytest.approx(-45)
        assert result["settle_tau_cycles"] == pytest.approx(18)
        assert result["settle_remainder_ps"] == pytest.approx(8)
        assert result["settle_remainder_minus_ps"] == pytest.approx(-8)
        assert result["lock_time_us"] == pytest.approx(1.9)
        assert result["lock_time_plus_us"] == pytest.approx(1.6)
        assert result["settle_correction_sign"] == 1


def test_settle_summary_of_runs_not_settled():
    runs = {"plus": settle_run_result(4e-12, None),
            "minus": settle_run_result(60e-12, None, sign=-1)}
    result = lock.settle_summary(joint_result(-30e-12, [4e-12, 60e-12], settled=False), runs)
    assert result["settled"] == 0
    assert result["lock_time_us"] == -1 and result["lock_time_minus_us"] == -1
    assert result["settle_remainder_ps"] == pytest.approx(60)
    assert result["settle_correction_sign"] == -1


def test_band_search_picks_the_nearer_band():
    curve = {b: 500e6 + 100e6 * b for b in range(8)}
    assert lock.search_band(lambda b: curve[b], 790e6) == 3
    assert lock.search_band(lambda b: curve[b], 760e6) == 3
    assert lock.search_band(lambda b: curve[b], 740e6) == 2
    assert lock.search_band(lambda b: curve[b], 2e9) == 7
    assert lock.search_band(lambda b: curve[b], 100e6) == 0


def test_code_search_picks_the_nearer_code():
    levels = 0.5 + 0.025 * np.arange(32)
    assert lock.search_code(levels, 0.5 + 0.025 * 10.4) == 10
    assert lock.search_code(levels, 0.5 + 0.025 * 10.6) == 11
    assert lock.search_code(levels, 0.1) == 0
    assert lock.search_code(levels, 2.0) == 31


def test_secant_finds_the_target_on_a_line():
    first = {"vctl": 0.90, "f_hz": 760e6}
    second = {"vctl": 0.95, "f_hz": 840e6}
    assert lock.secant(first, second, 800e6) == pytest.approx(0.925)
    assert lock.secant(second, first, 800e6) == pytest.approx(0.925)
    with pytest.raises(measure.MeasureError):
        lock.secant(first, dict(first), 800e6)


def test_a_third_lock_point_only_far_outside_the_two():
    first = {"vctl": 0.914, "f_hz": 496e6}
    second = {"vctl": 0.850, "f_hz": 437e6}
    assert lock.outside(0.8095, first, second) == pytest.approx(0.0405)
    assert lock.outside(0.87, first, second) == 0
    third = {"vctl": 0.8095, "f_hz": 400.3e6}
    assert lock.nearest_pair([first, second, third], 400e6) == (third, second)


def test_control_sequence_follows_close_state():
    waves = lock.control_waveforms()
    ref_edge = lock.REF_DELAY + lock.RELEASE_CYCLE * lock.T_REF
    divider = waves["div_rst"][-1][0]
    pfd = waves["pfd_rst"][-1][0]
    close = waves["cp_en"][-1][0]
    assert ref_edge < divider < pfd < close < ref_edge + lock.T_REF
    assert pfd > ref_edge + lock.T_REF / 2
    assert waves["preset"][-1] == (close, 0) and waves["dac_en"][-1] == (close, 0)


def test_pwl_inverts_for_the_kit_driver():
    text = loopdeck.pwl([(0, 1), (5e-9, 0)], VDD)
    assert text.startswith("pwl(0 0 5e-09 0 5.1e-09 1.8")


def test_loop_deck_drives_control_pins_through_kit_drivers(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    waves = lock.window_waveforms(16e-9)
    lines, rails = loopdeck.loop_deck(header, 4, 15, 16, VDD,
                                      loopdeck.pulse_reference(VDD, 1e-9, lock.T_REF), waves,
                                      initial={"xpll.vctl": 0.91})
    text = "\n".join(lines)
    for pin in loopdeck.CONTROL_PINS:
        assert f"xdrv_{pin} src_{pin}" in text
    assert "v_cp_en src_cp_en 0 pwl(0 0)" in text and "v_preset src_preset 0 pwl(0 1.8)" in text
    assert "v_div_rst src_div_rst 0 pwl(0 0 3e-09 0 3.1e-09 1.8)" in text
    assert "v_pfd_rst src_pfd_rst 0 pwl(0 0 1.6e-08 0 1.61e-08 1.8)" in text
    assert "r_band2 src_band2 band2 1000" in text
    assert "v_band2 src_band2 0 1.8" in text and "v_code0 src_code0 0 1.8" in text
    assert "v_n4 src_n4 0 1.8" in text and "v_n0 src_n0 0 0" in text
    assert ".ic v(xpll.vctl)=0.91" in text
    assert "bypass=0" in lines[-1]
    assert "vdd_pump" in rails


def test_loop_deck_needs_every_control_pin(tmp_path):
    waves = loopdeck.locked_levels()
    del waves["pfd_rst"]
    with pytest.raises(ValueError):
        loopdeck.loop_deck(tmp_path / "corner.spice", 4, 15, 16, VDD, [], waves)


def test_phase_loop_deck_wires_the_blocks_as_the_loop(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    params = {"f0": 794e6, "v0": 0.965, "k1": 1.27e9, "k2": 0, "n": 16, "slew": 150}
    lines = loopdeck.phase_loop_deck(header, 3, 17, VDD,
                                     loopdeck.pulse_reference(VDD, 5e-9, lock.T_REF),
                                     lock.control_waveforms(), params, -0.9)
    text = "\n".join(lines)
    for pin in loopdeck.CONTROL_PINS:
        assert f"xdrv_{pin} src_{pin}" in text
    assert "xpfd ref div_clk pfd_rst up upb dn dnb late vdd 0 pfd" in text
    assert "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump" in text
    assert "xfilter vctl vint dac_out band0 band1 band2 preset vdd 0 filter" in text
    assert "xdac code0 code1 code2 code3 code4 dac_en dac_hold dac_out vdd 0 dac" in text
    assert "xvco vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vmir 0 vco_open" in text
    assert ".subckt vco_open" in text
    assert "xphase vctl div_rst div_clk vdd 0 phase_vco f0=794000000 v0=0.965" in text
    assert "xrefbuf ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1" in text
    assert ".ic v(xphase.phi)=-0.9" in text
    assert "pll_probe" not in text and "xdivider" not in text
    assert "bypass=0" in lines[-1]


def test_phase_loop_deck_follows_vctl_through_the_mirror_pole(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    params = {"f0": 794e6, "v0": 0.965, "k1": 1.27e9, "k2": 0, "n": 16, "slew": 150}
    lines = loopdeck.phase_loop_deck(header, 3, 17, VDD,
                                     loopdeck.pulse_reference(VDD, 5e-9, lock.T_REF),
                                     lock.control_waveforms(), params, -0.9, mirror_tau=2.5e-9)
    text = "\n".join(lines)
    assert "bmirror 0 vmirror i = (v(vctl) - v(vmirror)) / 2.5e-09" in text
    assert "cmirror vmirror 0 1" in text
    assert "xphase vmirror div_rst div_clk vdd 0 phase_vco" in text
    with pytest.raises(ValueError):
        loopdeck.mirror_pole(0.0)


def test_division_ratio_from_the_sign_off():
    assert lock.division("8.0") == 8 and lock.division("16") == 16
    for text in ("8.5", "7", "17"):
        with pytest.raises(lock.argparse.ArgumentTypeError):
            lock.division(text)


def test_centred_takes_whole_cycles_off():
    assert lock.centred(3 * lock.T_REF + 4e-12) == pytest.approx(4e-12, abs=1e-18)
    assert lock.centred(-lock.T_REF - 4e-12) == pytest.approx(-4e-12, abs=1e-18)


def test_phase_loop_deck_with_the_behavioural_converter(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n")
    params = {"f0": 794e6, "v0": 0.965, "k1": 1.27e9, "k2": 0, "n": 16, "slew": 150}
    lines = loopdeck.phase_loop_deck(header, 3, 17, VDD,
                                     loopdeck.pulse_reference(VDD, 5e-9, lock.T_REF),
                                     lock.control_waveforms(), params, -0.9,
                                     behavioural=("vco", "pfd"))
    text = "\n".join(lines)
    assert "xvco vctl band0 band1 band2 osc_en vmir ipump vdd 0 converter" in text
    assert "vco_open" not in text
    assert "behav/pfd.spice" in text


RC_DECK = ["* rc stage for the pipe-mode run",
           "v1 a 0 pulse(0 1.8 0 100p 100p 5n 10n)",
           "r1 a b 1k",
           "c1 b 0 1p"]


def test_stretches_halt_resume_and_stop_once_done(tmp_path):
    checks = [20e-9, 40e-9, 60e-9, 80e-9]
    seen = []

    def done(data):
        seen.append(data["time"][-1])
        return len(seen) == 2

    data, cpu = lock.run_in_stretches(tmp_path, "rc", RC_DECK, 0.1e-9, checks, ["v(b)"], ["b"], done)
    assert seen[0] == pytest.approx(20e-9, abs=0.2e-9)
    assert seen[1] == pytest.approx(40e-9, abs=0.2e-9)
    assert data["time"][-1] < 41e-9
    assert cpu >= 0


def test_stretches_fail_on_an_error_in_the_deck(tmp_path):
    deck = RC_DECK + ["x1 a b no_such_cell"]
    with pytest.raises(lock.spice.SpiceError):
        lock.run_in_stretches(tmp_path, "rc", deck, 0.1e-9, [20e-9, 40e-9], ["v(b)"], ["b"],
                              lambda data: False)


HALT = ["3 : condition met: stop  when time > 2e-08", "doAnalyses: pause requested", "",
        "tran simulation interrupted"]


def test_own_halts_are_dropped_from_the_log():
    text = "\n".join(HALT + ["ngspice 1 -> resume"] + HALT) + "\n"
    assert "interrupted" not in lock.drop_own_halts(text, 2)


def test_more_halts_than_asked_for_stay_in_the_log():
    text = "\n".join(HALT + HALT) + "\n"
    assert lock.drop_own_halts(text, 1).count("interrupted") == 1


def test_an_interruption_with_no_stop_stays_in_the_log():
    text = "doAnalyses: pause requested\ntran simulation interrupted\n"
    with pytest.raises(lock.spice.SpiceError):
        lock.spice.check_log(lock.drop_own_halts(text, 5), 0, "x.sp")
