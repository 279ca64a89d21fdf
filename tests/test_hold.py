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


def test_constants_given_in_place_of_the_package_are_checked():
    assert hold.checked(dict(CONSTANTS, HoldWakeHold=8))["HoldWakeHold"] == 8
    with pytest.raises(hold.HoldError, match="HoldWakeHold"):
        hold.checked({k: v for k, v in CONSTANTS.items() if k != "HoldWakeHold"})
    with pytest.raises(hold.HoldError, match="one cycle"):
        hold.checked(dict(CONSTANTS, HoldWakeHold=0))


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
    # osc_en rises on the edge at which the output path closes
    assert np.all(s["osc_en"][:wake + 1] == 0) and np.all(s["osc_en"][wake + 1:] == 1)
    assert s["start"] == wake - hold.WAKE_START_CYCLES
    assert hold.schedule(dict(CONSTANTS, HoldWakeHold=8), hold_cycles=5000)["end"] == wake + 1 + 8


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

def record(s, level, rate, kick=0.0, wake_offset=0.0, left=0.0):
    """vint that drifts at rate from each hold rise and sits at level + kick while hold is low.

    Each refresh leaves vint at level + left as its path opens."""
    t = np.linspace(0, hold.edge_time(s["end"]), 400001)
    cycle = np.clip(np.floor(t / hold.T_REF - 0.5).astype(int), -1, s["end"])
    held = np.where(cycle >= 0, s["hold"][np.maximum(cycle, 0)], 0)
    rises = np.flatnonzero(np.diff(s["hold"]) == 1) + 1
    start = np.full_like(t, np.nan)
    for rise in rises:
        start = np.where(cycle >= rise, hold.edge_time(rise), start)
    vint = np.where(held == 1, level + rate * (t - start), level + kick)
    vint = np.where((held == 1) & (start > hold.edge_time(s["entry"])), vint + left, vint)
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
    # with no kick a refresh leaves what two cycles of drift give
    assert f["kick_v"] == pytest.approx(-100.0 * hold.RATE_START_CYCLES * hold.T_REF, rel=1e-2)
    assert f["hold_power_w"] == pytest.approx(50e-6, rel=1e-6)


def test_a_refresh_kick_counts_in_the_drift_but_not_once_settled():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, i_vdd = record(s, 0.9, 0.0, kick=0.5 * lsb)
    f = hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)
    assert f["drift_lsb"] == pytest.approx(0.5, rel=1e-9)
    assert f["settled_drift_lsb"] < 1e-9
    # the path closed again before the kick's end, so it leaves nothing
    assert f["kick_v"] == 0.0


def test_kick_is_what_a_refresh_leaves_as_its_path_opens():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, i_vdd = record(s, 0.9, 0.0, left=-0.3 * lsb)
    f = hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)
    assert f["kick_v"] == pytest.approx(-0.3 * lsb, rel=1e-9)
    assert f["kick_lsb"] == pytest.approx(-0.3, rel=1e-9)
    assert f["settled_drift_lsb"] == pytest.approx(0.3, rel=1e-9)


def test_a_hold_with_no_refresh_fails():
    s = hold.schedule(CONSTANTS, hold_cycles=600, settle=4)
    t, vint, i_vdd = record(s, 0.9, 0.0)
    with pytest.raises(hold.HoldError, match="refresh"):
        hold.record_figures(t, vint, i_vdd, VDD, s, CONSTANTS)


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


# the wake run

def wake_record(s, level, dip, step, residue, tau_s=40e-9, ring=True, woken=True):
    """A wake run's record in its own time: vctl dips by dip and vint by step where the path
    closes, both decaying to level + residue at the preset's end, the converter's supply current
    and a clock once osc_en is up."""
    t = np.linspace(0, hold.edge_time(s["end"]) - hold.start_time(s), 20001)
    absolute = t + hold.start_time(s)
    fall = hold.edge_time(s["wake_fall"])
    span = hold.edge_time(s["end"]) - fall
    after = absolute >= fall
    x = np.clip(absolute - fall, 0, None)
    shape = np.exp(-x / tau_s)
    tail = (1 - np.exp(-x / tau_s)) / (1 - np.exp(-span / tau_s))
    vint = np.where(after, level + step * shape * (1 - tail) + residue * tail, level)
    vctl = np.where(after, level + dip * shape * (1 - tail) + residue * tail, level)
    clk = np.where(after & ring, VDD * (np.sin(2 * np.pi * 1e9 * (absolute - fall - 5e-9)) > 0)
                   * (absolute > fall + 5e-9), 0.0)
    i_osc = np.where(after & woken, -2e-3, -1e-9)
    return t, vint, vctl, clk, i_osc


def test_wake_figures_keep_their_sign():
    s = hold.schedule(dict(CONSTANTS, HoldWakeHold=8), hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, vctl, clk, i_osc = wake_record(s, 0.9, -7.0 * lsb, -0.45 * lsb, -0.03 * lsb)
    f = hold.wake_figures(t, vint, vctl, clk, i_osc, VDD, s, 0.9)
    assert f["wake_step_v"] == pytest.approx(-0.45 * lsb, rel=2e-3)
    assert f["wake_step_lsb"] == pytest.approx(0.45, rel=2e-3)
    assert f["vctl_dip_v"] == pytest.approx(-7.0 * lsb, rel=2e-3)
    assert f["wake_residue_v"] == pytest.approx(-0.03 * lsb, rel=1e-6)
    assert f["wake_residue_lsb"] == pytest.approx(0.03, rel=1e-6)
    assert abs(f["restart_v"]) < 1e-12
    assert f["converter_a"] == pytest.approx(2e-3, rel=1e-6)
    # a 1 GHz clock from 5 ns after the path closes to the preset's end
    assert f["ring_edges"] == pytest.approx(8 * hold.T_REF * 1e9 - 5, abs=1)


def test_a_wake_read_against_another_level_moves_every_figure():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    lsb = hold.lsb_v(VDD)
    t, vint, vctl, clk, i_osc = wake_record(s, 0.9, -7.0 * lsb, -0.45 * lsb, 0.0)
    f = hold.wake_figures(t, vint, vctl, clk, i_osc, VDD, s, 0.9 - lsb)
    assert f["wake_residue_v"] == pytest.approx(lsb, rel=1e-6)
    assert f["wake_step_v"] == pytest.approx(lsb, rel=1e-6)


def test_a_ring_that_starts_after_the_preset_is_counted_not_failed():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    t, vint, vctl, clk, i_osc = wake_record(s, 0.9, -0.2, -0.01, 0.0, ring=False)
    assert hold.wake_figures(t, vint, vctl, clk, i_osc, VDD, s, 0.9)["ring_edges"] == 0


def test_a_wake_whose_converter_never_woke_fails():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    t, vint, vctl, clk, i_osc = wake_record(s, 0.9, -0.2, -0.01, 0.0, woken=False)
    with pytest.raises(hold.HoldError, match="converter"):
        hold.wake_figures(t, vint, vctl, clk, i_osc, VDD, s, 0.9)


def test_a_wake_record_short_of_the_preset_end_fails():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    t, vint, vctl, clk, i_osc = wake_record(s, 0.9, -0.2, -0.01, 0.0)
    keep = t < t[-1] - hold.T_REF
    with pytest.raises(hold.HoldError, match="cover"):
        hold.wake_figures(t[keep], vint[keep], vctl[keep], clk[keep], i_osc[keep], VDD, s, 0.9)


def pwl_rises(deck_text, source):
    """Times at which a PWL source of the deck first reaches its high level."""
    lines = deck_text.splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith(f"{source} "))
    words = []
    for line in lines[k + 1:]:
        if line.strip() == "+ )":
            break
        words += line[1:].split()
    points = list(zip(map(float, words[::2]), map(float, words[1::2])))
    return [t for (t0, v0), (t, v) in zip(points, points[1:]) if v0 < VDD / 2 <= v]


def test_wake_deck_starts_from_the_hold_state_and_raises_osc_en_with_the_path():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    state = {"vint": 0.91, "vctl": 0.92, "dac": 0.93}
    text = hold.wake_deck("corner.spice", "", VDD, 7, 31, s, state)
    assert ".ic v(vint)=0.91 v(vctl)=0.92 v(dac)=0.93" in text
    assert "xvco vctl band0 band1 band2 osc_en ipump outp outn vdd_osc 0 vco" in text
    assert "xd2s outp outn osc_en clk_int vdd 0 d2s" in text
    lead = CONSTANTS["RefreshLead"]
    closes = hold.edge_time(hold.WAKE_START_CYCLES + lead) + hold.EDGE_S
    assert pwl_rises(text, "v_osc_en") == [pytest.approx(closes)]
    assert pwl_rises(text, "v_en") == [pytest.approx(hold.edge_time(hold.WAKE_START_CYCLES)
                                                     + hold.EDGE_S)]


def test_hold_deck_ends_where_the_wake_run_starts():
    s = hold.schedule(CONSTANTS, hold_cycles=5000, settle=4)
    text = hold.deck("corner.spice", "", VDD, 0, 0, s)
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(hold.start_time(s))
