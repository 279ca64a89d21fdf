import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock  # noqa: E402
from ragwort import measure  # noqa: E402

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


def test_control_sequence_follows_close_state():
    waves = lock.control_waveforms(lock.RELEASE_OFFSET)
    ref_edge = lock.REF_DELAY + lock.RELEASE_CYCLE * lock.T_REF
    divider = waves["div_rst"][-1][0]
    pfd = waves["pfd_rst"][-1][0]
    close = waves["cp_en"][-1][0]
    assert ref_edge < divider < pfd < close < ref_edge + lock.T_REF
    assert pfd > ref_edge + lock.T_REF / 2
    assert waves["preset"][-1] == (close, 0) and waves["dac_en"][-1] == (close, 0)


def test_pwl_inverts_for_the_kit_driver():
    text = lock.pwl([(0, 1), (5e-9, 0)], VDD)
    assert text.startswith("pwl(0 0 5e-09 0 5.1e-09 1.8")

