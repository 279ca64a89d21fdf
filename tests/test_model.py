import json

import numpy as np
import pytest

from ragwort import model

F_REF = 50e6


def params_dict(k_hz_per_v=1.2e9, i_pump_a=40e-6, mismatch=0.04, r_f=4.5e3, c=110e-12, c2=2.8e-12):
    """Every band the same straight line, so the loop constants are known exactly."""
    dac = [0.52 + 0.81 * code / 31 for code in range(32)]
    vctl = np.linspace(0.4, 1.45, 8)
    f = 800e6 + k_hz_per_v * (vctl - 0.9)
    band = {"vctl_v": list(vctl), "f_hz": list(f), "i_pump_a": [i_pump_a] * 8,
            "r_f_ohm": r_f, "c_f": c, "c2_f": c2}
    return {"corner": "tt", "vdd_v": 1.8, "temp_c": 27, "f_ref_hz": F_REF, "dac_v": dac,
            "dac_r_ohm": 300.0, "bands": [band] * 8, "pump_mismatch": mismatch,
            "leakage_a": 0.0, "t_reset_s": 250e-12, "divider_delay_s": 0.0,
            "late_threshold_s": 1e-9}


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


def test_loop_locks_at_the_mismatch_offset():
    p = model.Params.from_dict(params_dict())
    loop = model.Loop(p)
    controls = dict(band=0, code=12, n=16, osc_en=1, cp_en=0, preset=1, dac_en=1, dac_hold=0,
                    div_rst=1, pfd_rst=1)
    for _ in range(20):
        loop.cycle(controls)
    controls.update(div_rst=0)
    loop.cycle(controls)
    controls.update(pfd_rst=0, preset=0, dac_en=0, cp_en=1)
    errors = [loop.cycle(controls).phase_error_s for _ in range(400)]
    # up stronger by m, so dn must run m * t_reset longer: feedback leads
    assert np.mean(errors[-20:]) == pytest.approx(-0.04 * 250e-12, abs=2e-12)
    # the ripple leaves the end-of-cycle frequency a little under the mean
    assert loop.cycle(controls).f_vco_hz == pytest.approx(16 * F_REF, rel=1e-3)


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


def test_pfd_release_sees_an_early_feedback_edge():
    # ring 1 % fast: the first feedback edge comes just before the reference edge
    p = model.Params.from_dict(params_dict())
    loop = model.Loop(p)
    vctl = 0.9 + 0.01 * 800e6 / 1.2e9
    code = int(np.argmin(np.abs(np.asarray(p.dac_v) - vctl)))
    loop.vint = loop.vctl = vctl
    controls = dict(band=0, code=code, n=16, osc_en=1, cp_en=1, preset=0, dac_en=0, dac_hold=0,
                    div_rst=1, pfd_rst=1)
    loop.cycle(controls)
    controls.update(div_rst=0)
    loop.cycle(controls)
    assert -2e-9 < loop.last_fb < 0
    controls.update(pfd_rst=0)
    first = loop.cycle(controls)
    # a dn pulse of well under a nanosecond, not an up pulse of a whole period
    assert first.vctl_v < vctl
    assert vctl - first.vctl_v < 40e-6 * 2e-9 / 2.8e-12
