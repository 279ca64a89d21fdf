import sys
from pathlib import Path

import numpy as np
import pytest

from ragwort import noise
from ragwort.measure import MeasureError

F_OUT = 800e6


def test_flat_phase_noise_gives_hand_jitter():
    # -100 dBc/Hz over 10 kHz to 25 MHz: sqrt(2 * 1e-10 * 24.99e6) / (2 pi 800 MHz) = 14.0646 ps
    f = np.logspace(3, 8, 51)
    l = np.full(f.size, 1e-10)
    jitter = noise.rms_jitter_s(f, l, F_OUT)
    assert jitter == pytest.approx(np.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * np.pi * F_OUT), rel=1e-9)
    assert jitter * 1e12 == pytest.approx(14.0646, abs=1e-3)


def test_falling_phase_noise_integrates_exactly_on_a_coarse_grid():
    # L = A / f^2 integrates to A (1/f1 - 1/f2), which a trapezoid on 6 points misses by far
    a = 1e-2
    f = np.logspace(4, np.log10(25e6), 6)
    power = noise.integrate_density(f, a / f ** 2, 10e3, 25e6)
    assert power == pytest.approx(a * (1 / 10e3 - 1 / 25e6), rel=1e-9)


def test_band_edges_cut_a_wider_spectrum():
    f = np.logspace(2, 9, 71)
    inside = noise.integrate_density(f, np.ones(f.size), 10e3, 25e6)
    assert inside == pytest.approx(25e6 - 10e3, rel=1e-9)


@pytest.mark.parametrize("f, l", [
    (np.array([]), np.array([])),
    (np.array([1e4, 1e6, 3e7]), np.array([1e-10, np.nan, 1e-10])),
    (np.array([1e4, 3e7, 1e6]), np.array([1e-10, 1e-10, 1e-10])),
    (np.array([1e4, 1e6, 1e6, 3e7]), np.array([1e-10] * 4)),
    (np.array([1e4, 1e6, 3e7]), np.array([1e-10, -1e-10, 1e-10])),
    (np.array([1e4, 1e6, 3e7]), np.array([1e-10, 1e-10])),
    (np.array([2e4, 1e6, 3e7]), np.array([1e-10] * 3)),
    (np.array([1e4, 1e6, 2e7]), np.array([1e-10] * 3)),
])
def test_garbled_spectrum_raises(f, l):
    with pytest.raises(MeasureError):
        noise.rms_jitter_s(f, l, F_OUT)


def test_output_frequency_must_be_positive():
    f = np.logspace(3, 8, 11)
    with pytest.raises(MeasureError):
        noise.rms_jitter_s(f, np.full(f.size, 1e-10), 0.0)


PERIOD = 1.25e-9
Q_MAX = 300e-15


def gamma(phase):
    return 0.6 * np.cos(2 * np.pi * phase + 0.3) + 0.15


def kicked_edges(phases, charge, cycles_per_kick=5, recovery=(0.4e-12, 0.1e-12)):
    """Rising edges of an oscillator kicked once every few cycles at the given phases.

    Each kick advances every later edge by Gamma q T / (2 pi q_max); the first
    edges after a kick carry an extra, decaying error as a ring's amplitude
    recovery would.
    """
    count = (len(phases) + 2) * cycles_per_kick
    t0 = 3.1e-9
    ideal = t0 + PERIOD * np.arange(count)
    advance = gamma(np.asarray(phases)) * charge * PERIOD / (2 * np.pi * Q_MAX)
    # each kick sits at its phase of the edges as earlier kicks left them
    before = np.r_[0.0, np.cumsum(advance)[:-1]]
    kicks = np.array([t0 + PERIOD * ((k + 1) * cycles_per_kick + p) for k, p in enumerate(phases)]) - before
    edges = ideal.copy()
    for time, shift in zip(kicks, advance):
        later = np.nonzero(edges > time)[0]
        edges[later] -= shift
        for k, extra in enumerate(recovery):
            edges[later[k]] += extra * np.sign(shift)
    return edges, kicks, advance


def test_kicks_give_known_gamma():
    phases = (np.arange(24) + 0.37) / 24
    edges, kicks, advance = kicked_edges(phases, 3e-15)
    phase, per_coulomb, period = noise.impulse_sensitivity(edges, kicks, np.full(kicks.size, 3e-15))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert phase == pytest.approx(phases, abs=1e-6)
    recovered = per_coulomb * 2 * np.pi * Q_MAX / PERIOD
    assert recovered == pytest.approx(gamma(phases), abs=1e-6)
    assert noise.gamma_ratio(recovered) == pytest.approx(0.15 / np.sqrt(0.6 ** 2 / 2 + 0.15 ** 2), rel=1e-4)


def test_kick_that_delays_edges_has_negative_sensitivity():
    phases = (np.arange(20) + 0.5) / 20
    edges, kicks, _ = kicked_edges(phases, -3e-15)
    _, per_coulomb, _ = noise.impulse_sensitivity(edges, kicks, np.full(kicks.size, -3e-15))
    # the same gamma from a negative charge; a flipped sign of the shift would negate it
    assert per_coulomb * 2 * np.pi * Q_MAX / PERIOD == pytest.approx(gamma(phases), abs=1e-6)


@pytest.mark.parametrize("case", ["empty", "nan", "unsorted", "outside", "crowded", "no charge"])
def test_garbled_kick_record_raises(case):
    phases = (np.arange(20) + 0.5) / 20
    edges, kicks, _ = kicked_edges(phases, 3e-15)
    charges = np.full(kicks.size, 3e-15)
    if case == "empty":
        kicks, charges = kicks[:0], charges[:0]
    elif case == "nan":
        edges[7] = np.nan
    elif case == "unsorted":
        edges[[7, 8]] = edges[[8, 7]]
    elif case == "outside":
        kicks[-1] = edges[-1] + PERIOD
    elif case == "crowded":
        kicks[3] = kicks[2] + 0.2 * PERIOD
        kicks = np.sort(kicks)
    elif case == "no charge":
        charges[4] = 0.0
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity(edges, kicks, charges)


def test_white_noise_takes_the_rms_and_flicker_the_mean():
    # one device, sensitivity h0 sin: white gives h0^2 W / 2, flicker none
    snapshots = 16
    phase = np.arange(snapshots) / snapshots
    h0, white, corner = 200.0, 1e-22, 1e6
    f_known = np.array([1e3, 1e5, 1e7])
    flicker = white * corner / f_known
    f = np.array([1e4, 1e6])
    g = h0 * np.sin(2 * np.pi * phase)[None, :]
    w = np.full((1, snapshots), white)
    fl = np.broadcast_to(flicker, (1, snapshots, 3)).copy()
    s_x, white_part, flicker_part = noise.ring_time_density(f, g, w, fl, f_known)
    assert white_part == pytest.approx(h0 ** 2 * white / 2, rel=1e-9)
    assert np.max(flicker_part) < 1e-12 * white_part

    # constant sensitivity: flicker gets through whole
    g = np.full((1, snapshots), h0)
    s_x, white_part, flicker_part = noise.ring_time_density(f, g, w, fl, f_known)
    assert white_part == pytest.approx(h0 ** 2 * white, rel=1e-9)
    expected = h0 ** 2 * (white + white * corner / f) / (2 * np.pi * f) ** 2
    assert s_x == pytest.approx(expected, rel=1e-9)


def test_ring_noise_arrays_must_match():
    with pytest.raises(MeasureError):
        noise.ring_time_density([1e4], np.ones((2, 16)), np.ones((2, 8)), np.ones((2, 16, 3)), [1, 2, 3])


@pytest.mark.parametrize("order", [(8, 16), (16, 8)])
def test_worst_n_is_picked_in_either_order(order):
    jitter = {8: 7.5, 16: 5.25}
    assert noise.worst_n({n: jitter[n] for n in order}) == 8


def test_cubic_crossing_beats_the_chord_on_a_coarse_sine():
    period = 1.25e-9
    t = np.sort(np.r_[np.linspace(0, 10 * period, 1001), 3.3e-12 + np.arange(0, 10 * period, period)])
    v = np.sin(2 * np.pi * t / period + 0.4)
    chord = noise.measure.crossings(t, v, 0.0, True, 0.2)
    exact = (np.arange(chord.size) + 1 - 0.4 / (2 * np.pi)) * period
    refined = noise.refine_crossings(t, v, chord)
    assert np.max(np.abs(refined - exact)) < 1e-16
    assert np.max(np.abs(chord - exact)) > 100 * np.max(np.abs(refined - exact))


def _point():
    f = np.logspace(3, 8, 11)
    phases = np.arange(noise.SNAPSHOTS) / noise.SNAPSHOTS
    flat = (phases, np.full(noise.SNAPSHOTS, 1e-3))
    return {"band": 3, "n": 16, "vctl_v": 0.9, "f_out_hz": 800e6, "f_ring_hz": 800e6,
            "i_ring_a": 1.4e-3, "sensitivity": {"vring": flat, "a": flat},
            "ring_white": np.full((1, noise.SNAPSHOTS), 1e-24),
            "ring_flicker": np.zeros((1, noise.SNAPSHOTS, f.size)), "noise_f_hz": list(f),
            "converter_f_hz": f, "converter_a2_per_hz": np.full(f.size, 1e-22),
            "pump_f_hz": f, "pump_a2_per_hz": np.full(f.size, 1e-22),
            "filter_f_hz": f, "filter_a2_per_hz": np.full(f.size, 1e-22)}


def test_pump_and_filter_noise_pass_the_mirror_pole():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_model import params_dict
    from ragwort import model

    f = np.logspace(4, 7.4, 9)
    devices = [{"drain": "a", "source": None}]
    spectra = {}
    for tau in (1e-15, 6e-9):
        d = params_dict(tau_s=tau)
        d["bands"] = [dict(b, i_pump_a=list(np.linspace(20e-6, 60e-6, 8))) for b in d["bands"]]
        params = model.Params.from_dict(d)
        _, open_loop, _ = noise.loop_spectra(params, _point(), devices, f)
        spectra[tau] = open_loop
    factor = 1 / (1 + (2 * np.pi * f * 6e-9) ** 2)
    for name in ("pump", "filter"):
        assert spectra[6e-9][name] / spectra[1e-15][name] == pytest.approx(factor, rel=1e-9)
    assert spectra[6e-9]["ring"] == pytest.approx(spectra[1e-15]["ring"], rel=1e-12)
