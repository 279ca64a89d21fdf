import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from ragwort import measure, oscillator  # noqa: E402

VDD = 1.8


def clock(periods, start=0.0, stop=None, edge=30e-12, step=5e-12):
    """Full-swing clock from start with the given periods, high for the first half of each; low outside."""
    rises = start + np.concatenate([[0.0], np.cumsum(periods)])
    stop = rises[-1] + 5e-9 if stop is None else stop
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for a, b in zip(rises[:-1], rises[1:]):
        mid = a + (b - a) / 2
        v = np.maximum(v, VDD * np.clip((t - a) / edge, 0, 1) * np.clip((mid - t) / edge + 1, 0, 1))
    return t, v


def judge(t, v, lo, hi):
    rises = measure.crossings(t, v, VDD / 2, True, 0.1 * VDD)
    falls = measure.crossings(t, v, VDD / 2, False, 0.1 * VDD)
    return oscillator.steady_frequency(rises, falls, lo, hi)


def test_steady_ring_gives_its_frequency():
    t, v = clock([2e-9] * 30)
    freq, why = judge(t, v, 10e-9, 50e-9)
    assert why == "steady"
    assert freq == pytest.approx(500e6, rel=1e-3)


def test_faster_ring_reads_twice_the_frequency():
    t, v = clock([1e-9] * 60)
    assert judge(t, v, 10e-9, 50e-9)[0] == pytest.approx(1e9, rel=1e-3)


def test_dead_ring_low_is_no_oscillation():
    t = np.linspace(0, 60e-9, 6001)
    freq, why = judge(t, np.zeros_like(t), 10e-9, 50e-9)
    assert freq is None
    assert why.startswith("0 rising edges")


def test_dead_ring_high_is_no_oscillation():
    t = np.linspace(0, 60e-9, 6001)
    assert judge(t, np.full_like(t, VDD), 10e-9, 50e-9)[0] is None


def test_ring_that_dies_in_the_window_is_no_oscillation():
    t, v = clock([2e-9] * 15, stop=60e-9)
    freq, why = judge(t, v, 10e-9, 50e-9)
    assert freq is None
    assert "no edge" in why


def test_ring_that_starts_late_in_the_window_is_no_oscillation():
    t, v = clock([2e-9] * 15, start=28e-9, stop=70e-9)
    freq, why = judge(t, v, 10e-9, 50e-9)
    assert freq is None
    assert "no edge" in why


def test_ring_that_slows_as_it_dies_is_no_oscillation():
    periods = 2e-9 * 1.08 ** np.arange(14)
    t, v = clock(periods, stop=80e-9)
    freq, why = judge(t, v, 2e-9, 40e-9)
    assert freq is None
    assert "spread" in why


@pytest.mark.parametrize("sign", [1, -1])
def test_ring_still_settling_is_no_oscillation(sign):
    periods = 2e-9 * (1 + sign * 0.006 * np.arange(20))
    t, v = clock(periods, stop=60e-9)
    freq, why = judge(t, v, 20e-9, 31e-9)
    assert freq is None
    assert "drifts" in why
    assert why.startswith("period drifts " + ("+" if sign > 0 else "-"))


def test_ring_settled_within_the_drift_limit_is_steady():
    periods = 2e-9 * (1 + 0.001 * np.arange(20))
    t, v = clock(periods, stop=60e-9)
    assert judge(t, v, 20e-9, 31e-9)[0] is not None


@pytest.mark.parametrize("pair", [(2e-9, 2.4e-9), (2.4e-9, 2e-9)])
def test_uneven_periods_in_either_order_are_no_oscillation(pair):
    t, v = clock(list(pair) * 12)
    freq, why = judge(t, v, 5e-9, 45e-9)
    assert freq is None
    assert "spread" in why


def test_few_edges_are_no_oscillation():
    t, v = clock([2e-9] * 30)
    assert judge(t, v, 10.5e-9, 16.5e-9)[0] is None
    assert judge(t, v, 10.5e-9, 18.5e-9)[0] == pytest.approx(500e6, rel=1e-3)


def test_period_without_one_fall_is_no_oscillation():
    rises = np.arange(10) * 2e-9
    falls = np.delete(rises + 1e-9, 4)
    freq, why = oscillator.steady_frequency(rises, falls, 0.0, 19e-9)
    assert freq is None
    assert "fall" in why


@pytest.mark.parametrize("rises, lo, hi", [
    ([0.0, 2e-9, math.nan, 6e-9], 0.0, 8e-9),
    ([0.0, 4e-9, 2e-9, 6e-9], 0.0, 8e-9),
    ([0.0, 2e-9, 4e-9, 6e-9], 8e-9, 0.0),
    ([0.0, 2e-9, 4e-9, 6e-9], 0.0, math.inf),
])
def test_garbled_edges_or_window_fail(rises, lo, hi):
    with pytest.raises(measure.MeasureError):
        oscillator.steady_frequency(rises, [1e-9, 3e-9, 5e-9], lo, hi)


def test_schedule_gives_start_settle_and_windows():
    schedule = oscillator.hold_schedule([40e-9, 2e-9, 1e-9])
    assert schedule[0] == pytest.approx((0.0, 120e-9, 320e-9))
    assert schedule[1] == pytest.approx((320e-9, 400e-9, 410e-9))
    assert schedule[2] == pytest.approx((410e-9, 490e-9, 495e-9))


def test_schedule_keeps_a_least_start_time():
    assert oscillator.hold_schedule([0.5e-9])[0] == pytest.approx((0.0, 80e-9, 82.5e-9))


def test_code_bit_steps_at_its_start_times():
    # bit 4 of codes 0, 16, 31 goes 0, 1, 1; the driver's input is its complement
    wave = oscillator.code_waveform(4, [0, 16, 31], VDD, [0.0, 40e-9, 70e-9])
    assert wave == "pwl(0 1.8 4e-08 1.8 4.01e-08 0)"
    wave = oscillator.code_waveform(0, [0, 16, 31], VDD, [0.0, 40e-9, 70e-9])
    assert wave == "pwl(0 1.8 7e-08 1.8 7.01e-08 0)"


def test_latch_states_set_opposite_outputs():
    low = oscillator.path_deck("h.spice", 0, VDD, 10e-9, 1e9, latch="outp_low", divider=False)
    high = oscillator.path_deck("h.spice", 0, VDD, 10e-9, 1e9, latch="outp_high", divider=False)
    assert ".ic v(outp)=0" in low and ".ic v(outn)=0" not in low
    assert ".ic v(outn)=0" in high and ".ic v(outp)=0" not in high
    assert "xdivider" not in low
    with pytest.raises(ValueError):
        oscillator.path_deck("h.spice", 0, VDD, 10e-9, 1e9, latch="both", divider=False)


def point(f_hz, steady=True):
    return {"f_hz": f_hz if steady else 0.0, "steady": steady}


def curves(bottom=True, top=True):
    bands = {b: [point(150e6 * (1 + 0.3 * b)), point(500e6 * (1 + 0.3 * b)), point(800e6 * (1 + 0.3 * b))]
             for b in range(8)}
    if not bottom:
        bands[0][0] = point(0, False)
    if not top:
        bands[7][-1] = point(0, False)
    return bands


def test_range_from_oscillating_ends():
    figures = vco.range_figures(curves())
    assert figures["f_min_mhz"] == (pytest.approx(150), True)
    assert figures["f_max_mhz"] == (pytest.approx(800 * 3.1), True)
    assert figures["overlap_min_pct"][0] == pytest.approx((800 * 1.0 / (150 * 1.3) - 1) * 100)


def test_dead_bottom_fails_f_min_and_overlap():
    figures = vco.range_figures(curves(bottom=False))
    assert vco.printed(*figures["f_min_mhz"]) == "failed"
    assert vco.printed(*figures["overlap_min_pct"]) == "failed"
    assert vco.printed(*figures["f_max_mhz"]) == "2480"


def test_dead_top_fails_f_max_and_overlap():
    figures = vco.range_figures(curves(top=False))
    assert vco.printed(*figures["f_max_mhz"]) == "failed"
    assert vco.printed(*figures["overlap_min_pct"]) == "failed"
    assert vco.printed(*figures["f_min_mhz"]) == "150"


def test_printed_figure_never_reads_zero_for_a_dead_point():
    assert vco.printed(0.0, False) == "failed"
    assert vco.printed(float("nan")) == "failed"
    assert vco.printed(0.0) == "0"


def test_next_band_guess_scales_by_units():
    below = [point(200e6), point(600e6), point(1000e6)]
    assert vco.band_guess(3, below) == pytest.approx([200e6 * 7 / 6, 600e6 * 7 / 6, 1000e6 * 7 / 6])
    below[1] = point(0, False)
    assert vco.band_guess(3, below) == pytest.approx([f * 7 / 4 for f in vco.BAND0_GUESS_HZ])


def fake_runs(monkeypatch, answers):
    """Stand-in for the oscillator runs: each call returns the next answer and records its guesses."""
    calls = []

    def hold_points(folder, name, header, band, vdd, periods, f_top, codes, vctl, latch, behavioural, start_cycles):
        calls.append({"periods": periods, "f_top": f_top, "start_cycles": start_cycles})
        return answers[len(calls) - 1], 10.0

    monkeypatch.setattr(vco.oscillator, "hold_points", hold_points)
    return calls


def run_of(*points):
    """Points of one held run from (frequency, edge spacing); a ring with a spacing has edges."""
    return [{"code": code, "steady": f > 0, "f_hz": f, "spacing_s": s, "edges": 5 if f > 0 or s > 0 else 0,
             "why": "steady" if f > 0 else "none"}
            for code, (f, s) in zip((0, 16, 31) if len(points) > 1 else (31,), points)]


def test_held_runs_once_when_guess_holds(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((150e6, 0), (460e6, 0), (760e6, 0))])
    points, cpu = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 1 and cpu == 10.0
    assert calls[0]["f_top"] == 760e6
    assert calls[0]["start_cycles"] == oscillator.START_CYCLES
    assert [p["f_hz"] for p in points] == [150e6, 460e6, 760e6]


def test_held_runs_again_when_top_runs_fast(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((150e6, 0), (460e6, 0), (1000e6, 0)),
                                    run_of((150e6, 0), (460e6, 0), (1001e6, 0))])
    points, cpu = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 2 and cpu == 20.0
    assert calls[1]["f_top"] == 1000e6
    assert points[-1]["f_hz"] == 1001e6


def test_held_runs_again_with_longer_hold_for_a_slow_ring(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((0, 0), (0, 10e-9), (760e6, 0)),
                                    run_of((0, 0), (101e6, 0), (760e6, 0))])
    points, _ = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 2
    assert calls[1]["periods"] == pytest.approx([1 / 150e6, 10e-9, 1 / 760e6])
    assert [p["steady"] for p in points] == [False, True, True]


def test_held_keeps_a_dead_ring_dead_after_one_rerun(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((0, 20e-9), (0, 0), (0, 0)),
                                    run_of((0, 40e-9), (0, 0), (0, 0))])
    points, _ = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 2
    assert not any(p["steady"] for p in points)


def test_held_counts_a_ring_stopped_after_a_step_without_running_it_alone(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((150e6, 0), (0, 0), (760e6, 0)), run_of((460e6, 0))])
    points, cpu = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 1 and cpu == 10.0
    assert [p["steady"] for p in points] == [True, False, True]
    assert points[1]["why"].startswith("stopped after the code step")


def test_held_reads_a_stopped_record_as_a_start_failure(monkeypatch):
    periods = [1 / 150e6, 1 / 460e6, 1 / 760e6]
    schedule = oscillator.hold_schedule(periods)
    # steady at code 0, dead from the step to code 16 on
    t, v = clock([periods[0]] * 40, stop=schedule[-1][2] + 1e-9)
    v[t >= schedule[1][0]] = 0.0
    record = {"time": t, "clk": v, "vctl": np.full_like(t, 0.9), "iosc": np.full_like(t, -1e-3)}
    runs = []

    def run(text, folder, name):
        runs.append(name)
        return "", 5.0

    monkeypatch.setattr(oscillator.spice, "run", run)
    monkeypatch.setattr(oscillator.spice, "read_wrdata", lambda path, names: record)
    monkeypatch.setattr(oscillator, "path_deck", lambda *args, **kwargs: "deck path.txt\n")
    points, cpu = vco.held(Path("run"), "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert runs == ["b0"] and cpu == 5.0
    assert points[0]["steady"] and points[0]["f_hz"] == pytest.approx(150e6, rel=1e-3)
    assert [p["steady"] for p in points[1:]] == [False, False]
    assert all(p["edges"] == 0 and p["why"].startswith("stopped") for p in points[1:])


def test_held_measures_a_point_still_settling_alone(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((150e6, 0), (460e6, 0), (0, 1 / 700e6)),
                                    run_of((702e6, 0))])
    points, cpu = vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 2 and cpu == 20.0
    assert calls[1]["periods"] == pytest.approx([1 / 700e6])
    assert [p["f_hz"] for p in points] == [150e6, 460e6, 702e6]
    assert points[-1]["steady"]


def test_held_does_not_run_again_for_a_ring_near_its_guess(monkeypatch):
    calls = fake_runs(monkeypatch, [run_of((0, 1.2 / 150e6), (460e6, 0), (760e6, 0))])
    vco.held(None, "b0", None, 0, VDD, [150e6, 460e6, 760e6], ())
    assert len(calls) == 1

