from pathlib import Path

import numpy as np
import pytest

from ragwort import settle
from ragwort.measure import MeasureError

T_REF = 20e-9
START = 10e-9


def record(errors):
    """Reference edges every T_REF after START and feedback edges late by errors (nan drops one)."""
    errors = np.asarray(errors, dtype=float)
    ref = START + T_REF / 2 + np.arange(errors.size) * T_REF
    fb = ref + errors
    return ref, fb[np.isfinite(fb)]


def loop_record(cycles, constant=40e-12, slow=-1.5e-9, tau=18.0, fast=-0.6e-9, tau_fast=3.0,
                ripple=0.3e-12):
    """A second-order loop's errors: a constant, a slow and a fast exponential, and a small
    alternating numerical ripple."""
    k = np.arange(cycles)
    return (constant + slow * np.exp(-k / tau) + fast * np.exp(-k / tau_fast)
            + ripple * (-1.0) ** k)


def test_settled_record_gives_its_constant():
    found = settle.settling(*record(loop_record(150)), T_REF, START)
    assert found["settled"]
    assert found["constant"] == pytest.approx(40e-12, abs=2e-12)
    assert abs(found["remainder"]) < 10e-12
    # 1.5 ns down to 10 ps takes ln(150) = 5 time constants, about 90 cycles
    assert 80 <= found["index"] <= 100
    assert found["time"] == pytest.approx((found["index"] + 0.5) * T_REF)


def test_settled_record_from_the_other_side():
    found = settle.settling(*record(loop_record(150, constant=-25e-12, slow=1.4e-9, fast=0.5e-9)),
                            T_REF, START)
    assert found["settled"]
    assert found["constant"] == pytest.approx(-25e-12, abs=2e-12)


def test_slow_tail_is_not_settled():
    # the slow pole still holds 200 ps at the record's end
    errors = 40e-12 + 200e-12 * np.exp(-(np.arange(42) - 41) / 18.0)
    found = settle.settling(*record(errors), T_REF, START)
    assert not found["settled"]
    assert found["index"] is None and found["time"] is None
    assert found["remainder"] == pytest.approx(200e-12, rel=0.05)


def test_tail_slower_than_the_fit_range_is_not_settled():
    k = np.arange(150)
    errors = 40e-12 - 1.5e-9 * np.exp(-k / 90.0)
    assert not settle.settling(*record(errors), T_REF, START)["settled"]


def test_turning_point_is_not_settled():
    # from -2 ns with a frequency error the phase swings through a turning point at 855 ps;
    # the record ends on the far side of it, still far from its final value
    k = np.arange(70)
    errors = 40e-12 + 815e-12 * np.cos(2 * np.pi * (k - 45) / 90.0) * np.exp(-np.abs(k - 45) / 200.0)
    errors[:20] = np.linspace(-2e-9, errors[20], 20)
    assert np.max(errors) == pytest.approx(855e-12, abs=1e-12)
    found = settle.settling(*record(errors), T_REF, START)
    assert not found["settled"]


def test_flat_top_at_the_turning_point_is_not_settled():
    # the last 30 cycles straddle the turning point symmetrically
    k = np.arange(60)
    errors = 855e-12 - 0.6e-12 * (k - 45.0) ** 2
    assert not settle.settling(*record(errors), T_REF, START)["settled"]


def test_missing_feedback_edge_is_not_settled():
    errors = loop_record(150)
    errors[120] = np.nan
    found = settle.settling(*record(errors), T_REF, START)
    assert not found["settled"]
    errors = loop_record(150)
    errors[10] = np.nan
    assert not settle.settling(*record(errors), T_REF, START)["settled"]


def test_feedback_too_far_away_is_not_settled():
    errors = loop_record(150)
    errors[130] = 11e-9
    assert not settle.settling(*record(errors), T_REF, START)["settled"]


def test_settle_point_is_the_first_that_passes():
    errors = loop_record(150)
    found = settle.settling(*record(errors), T_REF, START)
    earlier = settle.settling(*record(errors[:found["index"]]), T_REF, START)
    assert not earlier["settled"]
    again = settle.settling(*record(errors[:found["index"] + 1]), T_REF, START)
    assert again["settled"] and again["index"] == found["index"]


def test_edges_before_the_start_are_left_out():
    ref, fb = record(loop_record(150))
    early = ref[0] - np.array([3, 2, 1]) * T_REF
    found = settle.settling(np.r_[early, ref], np.r_[early + 5e-9, fb], T_REF, START)
    assert found["settled"] and found["errors"].size == 150


@pytest.mark.parametrize("garble", [
    lambda ref, fb: (np.r_[ref[:-1], np.nan], fb),
    lambda ref, fb: (ref, np.r_[fb[:5], np.nan, fb[6:]]),
    lambda ref, fb: (ref.reshape(2, -1), fb),
    lambda ref, fb: (ref[:20], fb[:20]),
    lambda ref, fb: (ref[::-1], fb),
    lambda ref, fb: (np.r_[ref[:50], ref[49], ref[50:]], fb),
])
def test_garbled_record_fails(garble):
    ref, fb = record(loop_record(150))
    with pytest.raises(MeasureError):
        settle.settling(*garble(ref, fb), T_REF, START)


def test_needs_a_positive_period():
    with pytest.raises(MeasureError):
        settle.settling(*record(loop_record(150)), 0.0, START)


def test_tail_fit_recovers_a_known_tail():
    k = np.arange(30) - 29
    fit = settle.tail_fit(12e-12 + 55e-12 * np.exp(-k / 20.0))
    assert fit["constant"] == pytest.approx(12e-12, abs=0.2e-12)
    assert fit["remainder"] == pytest.approx(55e-12, abs=0.2e-12)
    assert fit["tau_cycles"] == pytest.approx(20.0, rel=0.05)
    assert fit["residual"] < 0.1e-12


def test_tail_fit_rejects_garbled():
    with pytest.raises(MeasureError):
        settle.tail_fit([1e-12, 2e-12])
    with pytest.raises(MeasureError):
        settle.tail_fit(np.r_[np.zeros(29), np.nan])


def test_worst_picks_the_larger_magnitude_in_either_order():
    assert settle.worst([30e-12, -45e-12]) == -45e-12
    assert settle.worst([-45e-12, 30e-12]) == -45e-12
    assert settle.worst([12e-12, 7e-12]) == 12e-12
    assert settle.worst([7e-12, 12e-12]) == 12e-12
    with pytest.raises(MeasureError):
        settle.worst([1e-12, np.nan])
    with pytest.raises(MeasureError):
        settle.worst([])


def test_an_early_pass_on_the_fast_mode_is_not_a_settle():
    # a recorded run whose fits passed at cycles 51, 52, 54 and 55 on a 11 to 14 cycle time
    # constant and a constant of 21 to 14 ps, then failed to its end at 60 on 17 cycles and 9 ps
    errors = 1e-12 * np.loadtxt(Path(__file__).parent / "cases/settle_plus_tt.txt")
    found = settle.settling(*record(errors), T_REF, START)
    assert not found["settled"]
    assert found["constant"] == pytest.approx(8.9e-12, abs=0.2e-12)
    # cut at cycle 55, where the fit passed, the record reads settled from 54
    cut = settle.settling(*record(errors[:55]), T_REF, START)
    assert cut["settled"] and cut["index"] == 53


def test_settle_point_is_where_it_passes_for_good():
    errors = loop_record(150)
    found = settle.settling(*record(errors), T_REF, START)
    for last in range(found["index"], 150):
        assert settle.settling(*record(errors[:last + 1]), T_REF, START)["index"] == found["index"]


def pair(constants=(40e-12, 40e-12), tau=18.0, cycles=(150, 130), ripple=0.3e-12):
    """Plus and minus runs of one loop, each with its own start and length."""
    plus = loop_record(cycles[0], constant=constants[0], slow=1.5e-9, tau=tau, fast=0.6e-9,
                       ripple=ripple)
    minus = loop_record(cycles[1], constant=constants[1], slow=-1.4e-9, tau=tau, fast=-0.5e-9,
                        ripple=ripple)
    return [record(plus), record(minus)]


def test_joint_fit_recovers_one_constant_and_time_constant():
    k = np.arange(30)
    plus = 12e-12 + 9e-12 * np.exp(-(k - 29) / 22.0)
    minus = 12e-12 - 6e-12 * np.exp(-(k - 29) / 22.0)
    fit = settle.joint_fit([plus, minus])
    assert fit["constant"] == pytest.approx(12e-12, abs=0.01e-12)
    assert fit["tau_cycles"] == pytest.approx(22.0, rel=1e-3)
    assert fit["remainders"] == pytest.approx([9e-12, -6e-12], abs=0.01e-12)
    assert fit["residual"] < 0.01e-12


def test_joint_settling_of_two_runs_of_one_loop():
    found = settle.joint_settling(pair(), T_REF, START)
    assert found["settled"]
    assert found["constant"] == pytest.approx(40e-12, abs=0.5e-12)
    assert found["tau_cycles"] == pytest.approx(18.0, rel=0.05)
    assert all(abs(a) < 10e-12 for a in found["remainders"])
    for run in found["runs"]:
        # 1.5 ns down to 10 ps takes about 5 time constants
        assert 80 <= run["index"] <= 100
        assert np.all(np.abs(run["errors"][run["index"]:] - 40e-12) < 10e-12)
        assert run["time"] == pytest.approx((run["index"] + 0.5) * T_REF)


def test_runs_of_different_constants_show_in_the_residual():
    same = settle.joint_settling(pair(), T_REF, START)
    apart = settle.joint_settling(pair(constants=(30e-12, 50e-12)), T_REF, START)
    assert same["residual"] < 1e-12
    assert apart["residual"] > 4e-12
    assert not apart["settled"]


def test_joint_settling_waits_for_the_slower_run():
    records = pair(cycles=(150, 60))
    found = settle.joint_settling(records, T_REF, START)
    assert not found["settled"]
    assert abs(found["remainders"][1]) > 10e-12
    assert found["runs"][1]["index"] is None


def test_joint_settling_of_a_run_with_a_missing_edge():
    ref, fb = pair()[0]
    records = [(ref, np.delete(fb, 40)), pair()[1]]
    assert not settle.joint_settling(records, T_REF, START)["settled"]


def test_level_fit_with_the_time_constant_given():
    k = np.arange(11)
    errors = 10e-12 + 3.6e-12 * np.exp(-k / 20.0)
    fit = settle.level_fit(errors, 20.0)
    assert fit["level"] == pytest.approx(10e-12, abs=1e-15)
    assert fit["amplitude"] == pytest.approx(3.6e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        settle.level_fit(errors, 0.0)


def test_bounded_level_fit_finds_a_fast_decay():
    k = np.arange(11)
    errors = 4e-12 + 6e-12 * np.exp(-k / 3.5)
    fit = settle.bounded_level_fit(errors, 27.0)
    assert fit["level"] == pytest.approx(4e-12, abs=0.01e-12)
    assert fit["tau_cycles"] == pytest.approx(3.5, rel=1e-3)
    assert fit["remainder"] == pytest.approx(6e-12 * np.exp(-10 / 3.5), abs=0.01e-12)
    with pytest.raises(MeasureError):
        settle.bounded_level_fit(errors, 0.5)


def test_joint_settling_of_a_run_at_its_turning_point():
    k = np.arange(70)
    errors = 40e-12 + 815e-12 * np.cos(2 * np.pi * (k - 45) / 90.0) * np.exp(-np.abs(k - 45) / 200.0)
    errors[:20] = np.linspace(-2e-9, errors[20], 20)
    assert not settle.joint_settling([record(errors), pair()[1]], T_REF, START)["settled"]


@pytest.mark.parametrize("garble", [
    lambda ref, fb: (np.r_[ref[:-1], np.nan], fb),
    lambda ref, fb: (ref[:20], fb[:20]),
    lambda ref, fb: (ref[::-1], fb),
])
def test_joint_settling_of_a_garbled_run_fails(garble):
    with pytest.raises(MeasureError):
        settle.joint_settling([garble(*pair()[0]), pair()[1]], T_REF, START)
    with pytest.raises(MeasureError):
        settle.joint_settling(pair(), 0.0, START)
