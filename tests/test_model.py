import json

import numpy as np
import pytest
from scipy.linalg import expm

from ragwort import model

F_REF = 50e6
OFFSETS = np.linspace(-600e-12, 600e-12, 49)


def params_dict(k_hz_per_v=1.2e9, i_pump_a=40e-6, mismatch=0.04, r_f=4.5e3, c=110e-12, c2=2.8e-12,
                slope=1.0, zero_s=0.0, tau_s=6e-9, per_pump_s=None, hold_drift_v_s=0.0,
                preset_tau_s=(60e-9, 80e-9), lock_leakage_a=(0.0, 0.0), deep_leakage_a=(0.0, 0.0),
                refresh_kick_v=0.0, wake_step_v=0.0):
    """Every band the same straight line, so the loop constants are known exactly.

    The charge curve is a line of slope through zero_s unless per_pump_s is given.
    """
    dac = [0.52 + 0.81 * code / 31 for code in range(32)]
    vctl = np.linspace(0.4, 1.45, 8)
    f = 800e6 + k_hz_per_v * (vctl - 0.9)
    band = {"vctl_v": list(vctl), "f_hz": list(f), "i_pump_a": [i_pump_a] * 8,
            "r_f_ohm": r_f, "c_f": c, "c2_f": c2}
    if per_pump_s is None:
        per_pump_s = slope * (OFFSETS - zero_s)
    charge = {"offset_s": list(OFFSETS), "per_pump_s": list(per_pump_s), "vctl_v": 0.9,
              "i_pump_a": i_pump_a, "band": 3}
    return {"corner": "tt", "vdd_v": 1.8, "temp_c": 27, "f_ref_hz": F_REF, "dac_v": dac,
            "dac_r_ohm": 300.0, "bands": [band] * 8, "pump_mismatch": mismatch,
            "leakage_a": 0.0, "t_reset_s": 250e-12, "divider_delay_s": 0.0,
            "late_threshold_s": 1e-9, "charge": charge, "mirror_tau_s": [tau_s] * 8,
            "hold_drift_v_s": list(np.broadcast_to(hold_drift_v_s, 8).astype(float)),
            "refresh_kick_v": list(np.broadcast_to(refresh_kick_v, 8).astype(float)),
            "wake_step_v": list(np.broadcast_to(wake_step_v, 8).astype(float)),
            "preset_tau_vctl_s": [preset_tau_s[0]] * 8, "preset_tau_vint_s": [preset_tau_s[1]] * 8,
            "leakage_levels_v": [0.5, 1.3],
            "lock_leakage_vctl_a": [[lock_leakage_a[0]] * 2] * 8,
            "lock_leakage_vint_a": [[lock_leakage_a[1]] * 2] * 8,
            "deep_leakage_vctl_a": [[deep_leakage_a[0]] * 2] * 8,
            "deep_leakage_vint_a": [[deep_leakage_a[1]] * 2] * 8}


def pulse_charge(offset_s, mismatch=0.04, t_reset_s=250e-12):
    """Charge over I_pump of the pump's two pulses at an offset, mismatch included."""
    e = np.asarray(offset_s, float)
    return ((1 + mismatch / 2) * (np.maximum(e, 0) + t_reset_s)
            - (1 - mismatch / 2) * (np.maximum(-e, 0) + t_reset_s))


def filter_open_loop(f_hz, i_pump_a=40e-6, k_hz_per_v=1.2e9, n=16, r_f=4.5e3, c=110e-12,
                     c2=2.8e-12):
    """The sampled loop with a charge of I_pump e and no mirror, as the model had it."""
    t = 1 / F_REF
    total = c + c2
    tz = r_f * c
    tp = r_f * c * c2 / total
    z = np.exp(2j * np.pi * np.asarray(f_hz, float) * t)
    sampled = (t * z / (z - 1) ** 2 + (tz - tp) * z / (z - 1)
               - (tz - tp) * z / (z - np.exp(-t / tp))) / total
    return t * i_pump_a * k_hz_per_v / n * sampled


def phase_samples(t_ref, r_f, c, c2, tau, count):
    """Phase per volt of gain at kT after a unit charge, from the circuit's state equations."""
    # states vctl, vint, mirror output, phase
    a = np.array([[-1 / (r_f * c2), 1 / (r_f * c2), 0, 0],
                  [1 / (r_f * c), -1 / (r_f * c), 0, 0],
                  [1 / tau, 0, -1 / tau, 0],
                  [0, 0, 1, 0]])
    step = expm(a * t_ref)
    x = np.array([1 / c2, 0, 0, 0])
    phase = []
    for _ in range(count):
        phase.append(x[3])
        x = step @ x
    return np.array(phase)


def locked_loop(p, n=16, vctl_v=0.9, cycles=400):
    """A loop closed at vctl_v and run until it settles; its controls and the last errors."""
    loop = model.Loop(p)
    loop.vint_offset_v = vctl_v - loop.vint
    controls = dict(band=0, code=14, n=n, osc_en=1, cp_en=1, preset=0, dac_en=0, dac_hold=0,
                    div_rst=0, pfd_rst=0)
    errors = [loop.cycle(controls).phase_error_s for _ in range(cycles)]
    return loop, controls, np.asarray(errors[-20:])


def sampled_step(p, n, step_s, count, points=4096, radius=1.01):
    """Phase errors of the z-domain closed loop after the reference is delayed by step_s.

    E(z) = -step z / (z - 1) / (1 + L(z)), inverted on a circle of radius
    greater than one, where the sum converges.
    """
    z = radius * np.exp(2j * np.pi * np.arange(points) / points)
    errors = -step_s * z / (z - 1) / (1 + model.loop_gain_z(p, 0, n, z, vctl_v=0.9))
    return (np.fft.ifft(errors) * radius ** np.arange(points))[:count].real


def test_low_frequency_gain_is_the_continuous_loop():
    # well below f_ref the sampled gain is I K R (1 + 1/(s R C)) / (N s) with C2 negligible
    p = model.Params.from_dict(params_dict())
    f = 20e3
    s = 2j * np.pi * f
    expected = 40e-6 * 1.2e9 * (1 / (s * (110e-12 + 2.8e-12)) + 4.5e3) / (16 * s)
    gain = model.open_loop(p, 3, 16, f, vctl_v=0.9)
    assert abs(gain / expected - 1) < 0.01


def test_bandwidth_scales_with_pump_current():
    low = model.Params.from_dict(params_dict(i_pump_a=20e-6))
    high = model.Params.from_dict(params_dict(i_pump_a=40e-6))
    f_low, _ = model.bandwidth_peaking(low, 0, 16, vctl_v=0.9)
    f_high, _ = model.bandwidth_peaking(high, 0, 16, vctl_v=0.9)
    # beyond the zero the loop is first order, so twice the current gives nearly twice the bandwidth
    assert 1.6 < f_high / f_low < 2.1
    assert model.closed_loop(high, 0, 16, [1e3], vctl_v=0.9)[0] == pytest.approx(1, abs=1e-3)


def test_ideal_charge_and_no_mirror_give_the_filter_loop():
    f = np.logspace(4, np.log10(F_REF / 2), 50)
    ideal = model.Params.from_dict(params_dict(tau_s=1e-18))
    assert model.charge_gain(ideal) == pytest.approx(1, abs=1e-12)
    gain = model.open_loop(ideal, 0, 16, f, vctl_v=0.9)
    assert np.max(np.abs(gain / filter_open_loop(f) - 1)) < 1e-9

    # a steeper curve scales the loop gain by its slope, wherever its zero is
    steep = model.Params.from_dict(params_dict(slope=1.3, zero_s=30e-12, tau_s=1e-18))
    assert model.lock_offset(steep) == pytest.approx(30e-12, abs=1e-18)
    assert model.charge_gain(steep) == pytest.approx(1.3, rel=1e-9)
    gain = model.open_loop(steep, 0, 16, f, vctl_v=0.9)
    assert np.max(np.abs(gain / (1.3 * filter_open_loop(f)) - 1)) < 1e-9


def test_sampled_gain_sums_the_impulse_response():
    t = 1 / F_REF
    r_f, c, c2 = 4.5e3, 110e-12, 2.8e-12
    tp = r_f * c * c2 / (c + c2)
    count = 1500
    # off the unit circle, where the sum converges; tau on the filter's pole as well, where the
    # model moves tau by a part in 1e8
    z = 1.05 * np.exp(1j * np.array([0.01, 0.3, 1.0, 2.5, np.pi]))
    for tau in (0.3 * tp, tp, 2.5 * tp):
        phase = phase_samples(t, r_f, c, c2, tau, count)
        brute = np.array([np.sum(phase * zk ** -np.arange(count)) for zk in z])
        closed = model.phase_per_charge_z(z, t, r_f, c, c2, tau)
        assert np.max(np.abs(closed / brute - 1)) < 1e-6


def test_charge_gain_and_lock_offset_of_a_bent_curve():
    # slope 1.3 within 100 ps of a zero at +30 ps, 1.05 beyond
    e = OFFSETS - 30e-12
    bent = np.where(np.abs(e) <= 100e-12, 1.3 * e, np.sign(e) * (130e-12 + 1.05 * (np.abs(e) - 100e-12)))
    p = model.Params.from_dict(params_dict(per_pump_s=bent))
    assert model.lock_offset(p) == pytest.approx(30e-12, abs=1e-18)
    assert model.charge_gain(p) == pytest.approx(1.3, rel=1e-6)
    # slope 1 beyond the curve's ends
    ends = model.charge_per_pump(p, [-800e-12, -600e-12, 600e-12, 900e-12])
    assert ends[0] - ends[1] == pytest.approx(-200e-12, rel=1e-9, abs=0)
    assert ends[3] - ends[2] == pytest.approx(300e-12, rel=1e-9, abs=0)


def test_bandwidth_follows_the_charge_gain_and_the_mirror():
    def figures(**kw):
        return model.bandwidth_peaking(model.Params.from_dict(params_dict(**kw)), 0, 16, vctl_v=0.9)

    base_bw, base_peak = figures(tau_s=1e-18)
    steep_bw, _ = figures(tau_s=1e-18, slope=1.3)
    # beyond the zero the loop is nearly first order, so bandwidth follows the gain
    assert 1.2 < steep_bw / base_bw < 1.4
    # the mirror's lag costs phase at the crossover, which at this gain raises peaking and with it
    # the -3 dB frequency
    previous = (base_bw, base_peak)
    for tau in (4e-9, 8e-9, 16e-9):
        found = figures(tau_s=tau)
        assert found[0] > previous[0] and found[1] > previous[1]
        previous = found


def test_phase_step_in_the_loop_follows_the_sampled_loop():
    step = 20e-12
    settling = {}
    for tau in (1e-12, 8e-9, 20e-9):
        p = model.Params.from_dict(params_dict(slope=1.3, zero_s=25e-12, tau_s=tau))
        loop, controls, settled = locked_loop(p)
        # the reference edge after this cycle comes step later
        loop.ref_phase_s = step
        record = np.array([loop.cycle(controls).phase_error_s for _ in range(121)])
        found = record[1:] - np.mean(settled)
        expected = sampled_step(p, 16, step, 120)
        assert np.max(np.abs(found - expected)) < 0.02 * step
        settling[tau] = np.sum(np.abs(found[:6]))
    # the mirror slows the first corrections
    assert settling[1e-12] < settling[8e-9] < settling[20e-9]
    assert settling[20e-9] > 1.1 * settling[1e-12]


def test_loop_locks_at_the_curves_zero():
    # a curve that is the pulses' own charge locks where the mismatch puts it, feedback leading
    own = model.Params.from_dict(params_dict(per_pump_s=pulse_charge(OFFSETS)))
    _, _, errors = locked_loop(own)
    assert np.mean(errors) == pytest.approx(-0.04 * 250e-12 / (1 - 0.02), abs=0.2e-12)

    # a measured curve sets the offset alone, whatever the pump's mismatch
    e = OFFSETS - 28e-12
    bent = np.where(np.abs(e) <= 100e-12, 1.3 * e, np.sign(e) * (130e-12 + 1.05 * (np.abs(e) - 100e-12)))
    for mismatch in (0.0, 0.08):
        p = model.Params.from_dict(params_dict(per_pump_s=bent, mismatch=mismatch))
        loop, controls, errors = locked_loop(p)
        assert np.ptp(errors) < 0.1e-12
        assert np.mean(errors) == pytest.approx(model.lock_offset(p), abs=0.2e-12)
        # the ripple leaves the end-of-cycle frequency a little under the mean
        assert loop.cycle(controls).f_vco_hz == pytest.approx(16 * F_REF, rel=1e-3)


def test_loop_from_preset_locks():
    p = model.Params.from_dict(params_dict(slope=1.3, zero_s=25e-12))
    loop = model.Loop(p)
    controls = dict(band=0, code=12, n=16, osc_en=1, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                    div_rst=1, pfd_rst=1)
    for _ in range(20):
        loop.cycle(controls)
    controls.update(div_rst=0)
    loop.cycle(controls)
    controls.update(pfd_rst=0, preset=0, dac_en=0, cp_en=1)
    errors = [loop.cycle(controls).phase_error_s for _ in range(400)]
    assert np.mean(errors[-20:]) == pytest.approx(25e-12, abs=0.2e-12)


def test_count_at_target_and_late_pulse():
    p = model.Params.from_dict(params_dict())
    loop = model.Loop(p)
    code = int(np.argmin(np.abs(np.asarray(p.dac_v) - 0.9)))
    controls = dict(band=0, code=code, n=16, osc_en=1, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                    div_rst=0, pfd_rst=0)
    for _ in range(16):
        loop.cycle(controls)
    f = model.vco_frequency(p, 0, p.dac_v[code])
    count = sum(len(loop.cycle(controls).fb_edges_s) for _ in range(64))
    assert abs(count - 64 * f / (16 * F_REF)) <= 1
    # 3 ns late feedback gives late from 1 ns until the reset after the feedback edge
    loop.ref_phase_s = -3e-9
    cycles = [loop.cycle(controls) for _ in range(3)]
    pulses = [pulse for c in cycles for pulse in c.late_pulses_s]
    assert pulses
    start, stop = pulses[0]
    assert stop > start


def test_bad_parameters_fail(tmp_path):
    d = params_dict()
    del d["dac_v"]
    with pytest.raises(model.ModelError):
        model.Params.from_dict(d)
    d = params_dict()
    d["bands"] = [dict(d["bands"][0], vctl_v=list(reversed(d["bands"][0]["vctl_v"])))] * 8
    with pytest.raises(model.ModelError):
        model.Params.from_dict(d)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(params_dict()))
    p = model.Params.load(path)
    p.save(tmp_path / "q.json", generator="test")
    assert model.Params.load(tmp_path / "q.json").generator == "test"
    with pytest.raises(model.ModelError):
        model.Loop(p).cycle({"band": 0})


def test_charge_and_mirror_are_required_and_checked():
    for key in ("charge", "mirror_tau_s", "hold_drift_v_s", "refresh_kick_v", "wake_step_v",
                "preset_tau_vint_s", "preset_tau_vctl_s", "leakage_levels_v", *model.LEAKAGES):
        d = params_dict()
        del d[key]
        with pytest.raises(model.ModelError, match=key):
            model.Params.from_dict(d)
    for key in ("offset_s", "per_pump_s", "vctl_v", "i_pump_a", "band"):
        d = params_dict()
        del d["charge"][key]
        with pytest.raises(model.ModelError, match=key):
            model.Params.from_dict(d)

    bad_charges = {
        "offset_s": list(OFFSETS[::-1]),
        "per_pump_s": list(-OFFSETS),
    }
    for key, value in bad_charges.items():
        d = params_dict()
        d["charge"][key] = value
        with pytest.raises(model.ModelError):
            model.Params.from_dict(d)
    d = params_dict()
    d["charge"]["offset_s"] = list(OFFSETS[:9])
    d["charge"]["per_pump_s"] = list(OFFSETS[:9] + 400e-12)
    with pytest.raises(model.ModelError):
        model.Params.from_dict(d)
    # twice through zero
    wavy = OFFSETS - 60e-12 * np.sin(OFFSETS / 40e-12)
    with pytest.raises(model.ModelError):
        model.Params.from_dict(params_dict(per_pump_s=wavy))
    nan = OFFSETS.copy()
    nan[5] = np.nan
    with pytest.raises(model.ModelError):
        model.Params.from_dict(params_dict(per_pump_s=nan))
    for taus in ([6e-9] * 7, [6e-9] * 7 + [0.0], [6e-9] * 7 + [np.inf]):
        d = params_dict()
        d["mirror_tau_s"] = taus
        with pytest.raises(model.ModelError):
            model.Params.from_dict(d)
    for drifts in ([1.0] * 7, [1.0] * 7 + [np.nan], [1.0] * 9):
        for key in ("hold_drift_v_s", "refresh_kick_v", "wake_step_v"):
            d = params_dict()
            d[key] = drifts
            with pytest.raises(model.ModelError, match="hold drift"):
                model.Params.from_dict(d)
    # a hold run gives all three or none
    d = params_dict()
    d["wake_step_v"] = None
    with pytest.raises(model.ModelError, match="one hold run"):
        model.Params.from_dict(d)
    for taus in ([60e-9] * 7, [60e-9] * 7 + [0.0], [60e-9] * 7 + [np.nan]):
        d = params_dict()
        d["preset_tau_vint_s"] = taus
        with pytest.raises(model.ModelError, match="preset"):
            model.Params.from_dict(d)
    d = params_dict()
    d["leakage_levels_v"] = [1.3, 0.5]
    with pytest.raises(model.ModelError, match="levels"):
        model.Params.from_dict(d)
    d = params_dict()
    d["lock_leakage_vint_a"] = [[0.0] * 3] * 8
    with pytest.raises(model.ModelError, match="lock_leakage_vint_a"):
        model.Params.from_dict(d)

    # round trip
    p = model.Params.from_dict(params_dict(slope=1.3, zero_s=30e-12, tau_s=7e-9))
    again = model.Params.from_dict(json.loads(json.dumps(p.to_dict())))
    assert np.array_equal(again.charge.per_pump_s, p.charge.per_pump_s)
    assert np.array_equal(again.charge.offset_s, p.charge.offset_s)
    assert np.array_equal(again.mirror_tau_s, p.mirror_tau_s)
    assert np.array_equal(again.hold_drift_v_s, p.hold_drift_v_s)
    assert np.array_equal(again.preset_tau_vint_s, p.preset_tau_vint_s)
    assert np.array_equal(again.lock_leakage_vctl_a, p.lock_leakage_vctl_a)
    assert (again.charge.vctl_v, again.charge.i_pump_a, again.charge.band) == (0.9, 40e-6, 3)


def released_loop(p, fast):
    """A loop with its ring fast by the fraction fast, released as CLOSE releases it."""
    loop = model.Loop(p)
    vctl = 0.9 + fast * 800e6 / 1.2e9
    code = int(np.argmin(np.abs(np.asarray(p.dac_v) - vctl)))
    loop.vint = loop.vctl = loop.vmirror = vctl
    controls = dict(band=0, code=code, n=16, osc_en=1, cp_en=1, preset=0, dac_en=0, dac_hold=0,
                    div_rst=1, pfd_rst=1)
    loop.cycle(controls)
    controls.update(div_rst=0)
    loop.cycle(controls)
    controls.update(pfd_rst=0)
    return loop, controls, vctl


def test_pfd_release_sees_an_early_feedback_edge():
    # ring 1 % fast: the first feedback edge comes just before the reference edge
    p = model.Params.from_dict(params_dict())
    loop, controls, vctl = released_loop(p, 0.01)
    assert -2e-9 < loop.last_fb < 0
    first = loop.cycle(controls)
    # a dn pulse of well under a nanosecond, not an up pulse of a whole period
    assert first.vctl_v < vctl
    assert vctl - first.vctl_v < 40e-6 * 2e-9 / 2.8e-12


@pytest.mark.parametrize("fast", [0.01, 0.08])
def test_first_comparison_after_release_has_the_curves_charge(fast):
    # 1 % fast puts the early edge on the curve, 8 % beyond its end
    p = model.Params.from_dict(params_dict(slope=1.3, zero_s=25e-12))
    loop, controls, _ = released_loop(p, fast)
    e = loop.last_fb
    before = 2.8e-12 * loop.vctl + 110e-12 * loop.vint
    loop.cycle(controls)
    after = 2.8e-12 * loop.vctl + 110e-12 * loop.vint
    # the next comparison's dn pulse is already running at the cycle's end
    assert loop.dn_since is not None and loop.up_since is None
    running = -40e-6 * (1 - 0.02) * -loop.dn_since
    end = OFFSETS[0]
    if e >= end:
        expected = 1.3 * (e - 25e-12)
    else:
        expected = 1.3 * (end - 25e-12) + pulse_charge(e) - pulse_charge(end)
    assert (fast == 0.01) == (e >= end)
    assert after - before - running == pytest.approx(40e-6 * expected, rel=1e-6, abs=0)


DRIFTS = [5.0 + band for band in range(8)]


def held(p, band, vint_v, seconds, **controls):
    """vint after a hold standby of seconds, started at vint_v with the given dac controls."""
    loop = model.Loop(p)
    loop.vint = loop.vctl = loop.vmirror = vint_v
    state = dict(band=band, code=14, n=16, osc_en=0, cp_en=0, preset=1, dac_en=0, dac_hold=1,
                 div_rst=1, pfd_rst=1)
    state.update(controls)
    loop.ref_period_s = seconds
    loop.cycle(state)
    return loop


@pytest.mark.parametrize("dac_en", [0, 1])
def test_hold_moves_both_nodes_at_the_bands_drift(dac_en):
    p = model.Params.from_dict(params_dict(hold_drift_v_s=DRIFTS))
    p.leakage_a = 5e-9
    for band in (0, 7):
        loop = held(p, band, 0.9, 1e-3, dac_en=dac_en)
        assert loop.vint == pytest.approx(0.9 + DRIFTS[band] * 1e-3, rel=1e-12)
        assert loop.vctl == pytest.approx(loop.vint, rel=1e-12)


def test_hold_drift_is_the_same_in_one_step_or_many():
    p = model.Params.from_dict(params_dict(hold_drift_v_s=DRIFTS))
    one = held(p, 3, 0.9, 512 / F_REF)
    many = held(p, 3, 0.9, 1 / F_REF)
    state = dict(band=3, code=14, n=16, osc_en=0, cp_en=0, preset=1, dac_en=0, dac_hold=1,
                 div_rst=1, pfd_rst=1)
    for _ in range(511):
        many.cycle(state)
    assert many.vint == pytest.approx(one.vint, rel=1e-12)


def test_dac_drives_each_node_with_its_measured_preset_time_constant():
    p = model.Params.from_dict(params_dict(hold_drift_v_s=DRIFTS, preset_tau_s=(60e-9, 80e-9)))
    level = p.dac_v[14]
    for seconds in (80e-9, 160e-9):
        loop = held(p, 0, level + 0.05, seconds, dac_en=1, dac_hold=0)
        assert loop.vctl - level == pytest.approx(0.05 * np.exp(-seconds / 60e-9), rel=1e-9)
        assert loop.vint - level == pytest.approx(0.05 * np.exp(-seconds / 80e-9), rel=1e-9)
    # in one step or many
    many = held(p, 0, level + 0.05, 1 / F_REF, dac_en=1, dac_hold=0)
    state = dict(band=0, code=14, n=16, osc_en=0, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                 div_rst=1, pfd_rst=1)
    for _ in range(7):
        many.cycle(state)
    assert many.vint - level == pytest.approx(0.05 * np.exp(-160e-9 / 80e-9), rel=1e-9)


def test_refresh_kick_lands_as_the_path_opens():
    kicks = [1e-3 * (band + 1) for band in range(8)]
    p = model.Params.from_dict(params_dict(refresh_kick_v=kicks, preset_tau_s=(1e-12, 1e-12)))
    level = p.dac_v[14]
    for band in (0, 5):
        loop = held(p, band, level, 1e-6, dac_en=1, dac_hold=0)
        hold = dict(band=band, code=14, n=16, osc_en=0, cp_en=0, preset=1, dac_en=1, dac_hold=1,
                    div_rst=1, pfd_rst=1)
        loop.cycle(hold)
        assert loop.vint - level == pytest.approx(kicks[band], rel=1e-9)
        assert loop.vctl - level == pytest.approx(kicks[band], rel=1e-9)
        # held on: no second kick
        loop.cycle(hold)
        assert loop.vint - level == pytest.approx(kicks[band], rel=1e-9)
        # the path closing drives it back, opening kicks again
        loop.cycle(dict(hold, dac_hold=0))
        assert loop.vint == pytest.approx(level, abs=1e-12)
        loop.cycle(hold)
        assert loop.vint - level == pytest.approx(kicks[band], rel=1e-9)


def test_wake_step_lands_as_osc_en_rises_under_the_preset():
    steps = [-2e-3 * (band + 1) for band in range(8)]
    p = model.Params.from_dict(params_dict(wake_step_v=steps, preset_tau_s=(40e-9, 70e-9)))
    level = p.dac_v[14]
    loop = held(p, 6, level, 1e-6, dac_en=1, dac_hold=0)
    loop.ref_period_s = 1 / F_REF
    assert loop.vint == pytest.approx(level, abs=1e-12)
    woken = dict(band=6, code=14, n=16, osc_en=1, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                 div_rst=1, pfd_rst=1)
    loop.cycle(woken)
    # the step, then one cycle of the preset
    assert loop.vint - level == pytest.approx(steps[6] * np.exp(-20e-9 / 70e-9), rel=1e-9)
    assert loop.vctl - level == pytest.approx(steps[6] * np.exp(-20e-9 / 40e-9), rel=1e-9)
    before = loop.vint
    loop.cycle(woken)
    assert loop.vint - level == pytest.approx((before - level) * np.exp(-20e-9 / 70e-9), rel=1e-9)


def test_wake_stops_without_a_measured_wake_step():
    d = params_dict()
    for key in ("hold_drift_v_s", "refresh_kick_v", "wake_step_v"):
        d[key] = None
    p = model.Params.from_dict(d)
    loop = model.Loop(p)
    state = dict(band=0, code=12, n=16, osc_en=0, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                 div_rst=1, pfd_rst=1)
    loop.cycle(state)
    with pytest.raises(model.ModelError, match="wake step"):
        loop.cycle(dict(state, osc_en=1))


@pytest.mark.parametrize("mode", ["lock", "deep"])
def test_leakage_moves_vctl_and_vint_with_the_preset_off(mode):
    # into vctl and out of vint, unequal, so a swap or a lost node shows
    leak = (3e-9, -1e-9)
    other = (40e-9, 40e-9)
    p = model.Params.from_dict(params_dict(lock_leakage_a=leak if mode == "lock" else other,
                                           deep_leakage_a=leak if mode == "deep" else other))
    loop = model.Loop(p)
    loop.vint = loop.vctl = loop.vmirror = 0.9
    on = int(mode == "lock")
    # lock with the pfd held, so that the pump's switches stay open
    state = dict(band=2, code=14, n=16, osc_en=on, cp_en=on, preset=0, dac_en=0, dac_hold=0,
                 div_rst=1, pfd_rst=1)
    loop.ref_period_s = 10e-6
    loop.cycle(state)
    moved = 2.8e-12 * (loop.vctl - 0.9) + 110e-12 * (loop.vint - 0.9)
    assert moved == pytest.approx((leak[0] + leak[1]) * 10e-6, rel=1e-6)
    # the pole of r_f and c2 is 12 ns, so 10 us leaves the difference at its end value
    tp = 4.5e3 * 110e-12 * 2.8e-12 / 112.8e-12
    assert loop.vctl - loop.vint == pytest.approx(tp * (leak[0] / 2.8e-12 - leak[1] / 110e-12),
                                                  rel=1e-6)


def test_preset_off_leaves_the_hold_drift_out():
    p = model.Params.from_dict(params_dict(hold_drift_v_s=DRIFTS))
    loop = held(p, 0, 0.9, 1e-3, preset=0)
    assert loop.vint == pytest.approx(0.9, abs=1e-9)


def test_hold_standby_stops_without_a_measured_hold():
    d = params_dict()
    for key in ("hold_drift_v_s", "refresh_kick_v", "wake_step_v"):
        d[key] = None
    p = model.Params.from_dict(d)
    assert p.hold_drift_v_s is None and p.to_dict()["hold_drift_v_s"] is None
    loop = model.Loop(p)
    controls = dict(band=0, code=12, n=16, osc_en=0, cp_en=0, preset=1, dac_en=0, dac_hold=1,
                    div_rst=1, pfd_rst=1)
    with pytest.raises(model.ModelError):
        loop.cycle(controls)
