import numpy as np
import pytest

from ragwort import hold

CASES = hold.spice.ROOT / "tests/cases"
VDD = 1.8
CONSTANTS = {"RefreshPeriod": 512, "RefreshLead": 1, "RefreshWidth": 8, "RefreshTrail": 1,
             "HoldWakeHold": 4}


# package constants

def test_constants_read_from_a_package():
    text = (CASES / "hold_pkg.sv").read_text()
    assert hold.package_constants(text) == {"RefreshPeriod": 512, "RefreshLead": 2,
                                            "RefreshWidth": 8, "RefreshTrail": 1,
                                            "HoldWakeHold": 4}


def test_a_missing_constant_fails():
    text = (CASES / "hold_pkg.sv").read_text().replace("HoldWakeHold", "HoldWakeCycles")
    with pytest.raises(hold.HoldError, match="HoldWakeHold"):
        hold.package_constants(text)


def test_a_constant_that_is_not_a_number_fails():
    text = (CASES / "hold_pkg.sv").read_text().replace("= 10'd512", "= Period")
    with pytest.raises(hold.HoldError, match="RefreshPeriod"):
        hold.package_constants(text)


def test_the_logic_package_holds_the_schedule():
    constants = hold.read_constants()
    assert set(constants) == set(hold.SCHEDULE)


def test_a_pulse_longer_than_its_period_fails(tmp_path):
    text = (CASES / "hold_pkg.sv").read_text().replace("10'd512", "10'd10")
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(hold.HoldError, match="period"):
        hold.read_constants(tmp_path / "pkg.sv")


# schedule

def runs(levels, value):
    """Lengths of the runs of value in levels, in order."""
    edges = np.flatnonzero(np.diff(np.r_[0, levels == value, 0]))
    return list(edges[1::2] - edges[::2])


def test_schedule_refreshes_on_the_logic_pattern():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    en, hl = s["en"], s["hold"]
    assert s["entry"] == 4 and hl[3] == 0 and hl[4] == 1 and en[4] == 1 and en[5] == 0
    # hold rises exactly a period apart from the entry on
    rises = np.flatnonzero(np.diff(hl) == 1) + 1
    assert rises[0] == 4 and np.all(np.diff(rises[:-1]) == 512)
    # each refresh: en a lead before hold falls, a trail after it rises
    first = 4 + 512
    assert en[first - 9 - 1] == 0 and en[first - 9] == 1 and hl[first - 9] == 1
    assert hl[first - 8] == 0 and hl[first - 1] == 0 and hl[first] == 1
    assert en[first] == 1 and en[first + 1] == 0
    assert runs(hl[s["entry"]:s["wake"]], 0)[:3] == [8, 8, 8]
    assert runs(en[s["entry"] + 1:s["wake"]], 1)[:3] == [10, 10, 10]


def test_wake_has_its_lead_and_preset():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    wake = s["wake"]
    assert s["en"][wake - 1] == 0 and np.all(s["en"][wake:] == 1)
    assert s["hold"][wake] == 1 and s["wake_fall"] == wake + 1 and s["hold"][wake + 1] == 0
    assert s["end"] == wake + 1 + 4 and len(s["en"]) == s["end"] + 1


def test_a_wake_inside_a_refresh_waits_for_its_end():
    # 512 - 9 = 503 cycles after the entry the next refresh's en rises
    s = hold.schedule(CONSTANTS, hold_cycles=505, settle=4)
    assert s["wake"] == 4 + 512 + 1
    assert s["en"][s["wake"] - 1] == 1 and s["hold"][s["wake"]] == 1


def test_pwl_follows_levels():
    points = hold.pwl_points(np.array([1, 1, 0, 0, 1]), VDD)
    t = hold.T_REF
    assert points == [(0.0, VDD), (2.5 * t, VDD), (2.5 * t + hold.EDGE_S, 0.0),
                      (4.5 * t, 0.0), (4.5 * t + hold.EDGE_S, VDD)]


# figures from a record

def record(s, level, rate, kick=0.0, wake_offset=0.0):
    """vint that drifts at rate from each hold rise and sits at level + kick while hold is low."""
    t = np.linspace(0, hold.edge_time(s["end"]), 400001)
    cycle = np.clip(np.floor(t / hold.T_REF - 0.5).astype(int), -1, s["end"])
    held = np.where(cycle >= 0, s["hold"][np.maximum(cycle, 0)], 0)
    rises = np.flatnonzero(np.diff(s["hold"]) == 1) + 1
    start = np.full_like(t, np.nan)
    for rise in rises:
        start = np.where(cycle >= rise, hold.edge_time(rise), start)
    vint = np.where(held == 1, level + rate * (t - start), level + kick)
    vint = np.where(cycle < s["entry"], level, vint)
    vint = np.where(cycle >= s["wake_fall"], level + wake_offset, vint)
    return t, vint, np.full_like(t, -50e-6 / VDD)


def test_figures_read_a_steady_drift():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, i_vdd = record(s, 0.9, -100.0, wake_offset=0.02 * lsb)
    f = hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)
    quiet = (512 - 9 - 2) * hold.T_REF
    assert f["level_v"] == pytest.approx(0.9)
    assert f["drift_rate_v_per_s"] == pytest.approx(-100.0, rel=1e-3)
    assert f["drift_v"] == pytest.approx(100.0 * (512 - 8) * hold.T_REF, rel=1e-3)
    # read where each quiet stretch ends, at the next refresh's en
    assert f["settled_drift_lsb"] * lsb == pytest.approx(100.0 * (512 - 9) * hold.T_REF, rel=1e-3)
    assert f["drift_v"] > 100.0 * quiet
    assert f["wake_residue_lsb"] == pytest.approx(0.02, rel=1e-3)
    assert f["hold_power_w"] == pytest.approx(50e-6, rel=1e-6)


def test_a_refresh_kick_counts_in_the_drift_but_not_once_settled():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, i_vdd = record(s, 0.9, 0.0, kick=0.5 * lsb)
    f = hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)
    assert f["drift_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert f["settled_drift_lsb"] < 1e-9


def test_a_short_record_fails():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    t, vint, i_vdd = record(s, 0.9, 0.0)
    keep = t < 0.5 * t[-1]
    with pytest.raises(hold.HoldError, match="cover"):
        hold.record_figures(t[keep], vint[keep], i_vdd[keep], VDD, s, CONSTANTS)


def test_a_record_with_nan_fails():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    t, vint, i_vdd = record(s, 0.9, 0.0)
    vint[100] = np.nan
    with pytest.raises(hold.HoldError):
        hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)
