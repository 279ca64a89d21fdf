"""Sampled loop model of the PLL, one step a reference cycle.

Every parameter comes from the block benches at one corner (benches/model.py
writes them). The frequency response is the exact sampled form of the charge
pump loop: each comparison delivers the measured charge I_pump * q(e) to the
filter, the oscillator's frequency follows the filter through the ring
mirror's pole, and the divider samples the oscillator's phase at the next
reference edge. The time-domain Loop steps the same blocks through one
reference cycle at a time for the logic's testbench.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES = 32
BANDS = 8
LEGS = 11
BASE_LEGS = 4
CHARGE_POINTS = 10
LEAKAGES = ("lock_leakage_vctl_a", "lock_leakage_vint_a", "deep_leakage_vctl_a",
            "deep_leakage_vint_a")
# the charge gain is the slope of a line fitted to the curve within this span of its zero
LOCK_SPAN_S = 60e-12


class ModelError(ValueError):
    """Parameters or a request that the model can't serve."""


@dataclass
class Band:
    vctl_v: np.ndarray
    f_hz: np.ndarray
    i_pump_a: np.ndarray
    r_f_ohm: float
    c_f: float
    c2_f: float


@dataclass
class Charge:
    """Charge per comparison over I_pump against offset, as measured at one vctl and band.

    The offset is the feedback edge's time less the reference edge's at the
    PFD, so a late feedback edge (e > 0) gives a longer up pulse and charge
    into vctl. An ideal PFD and pump give per_pump_s = e.
    """

    offset_s: np.ndarray
    per_pump_s: np.ndarray
    vctl_v: float
    i_pump_a: float
    band: int

    @classmethod
    def from_dict(cls, d):
        try:
            charge = cls(np.asarray(d["offset_s"], float), np.asarray(d["per_pump_s"], float),
                         float(d["vctl_v"]), float(d["i_pump_a"]), int(d["band"]))
        except KeyError as missing:
            raise ModelError(f"parameter charge[{missing}] missing") from None
        e, q = charge.offset_s, charge.per_pump_s
        if e.ndim != 1 or e.size < CHARGE_POINTS or e.shape != q.shape:
            raise ModelError(f"the charge curve needs equal offset and charge arrays of "
                             f"{CHARGE_POINTS} or more")
        if not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
            raise ModelError("the charge curve must be finite")
        if np.any(np.diff(e) <= 0):
            raise ModelError("charge offsets must rise")
        positive = q > 0
        if q[0] >= 0 or q[-1] <= 0 or np.count_nonzero(positive[1:] != positive[:-1]) != 1:
            raise ModelError("the charge must rise through zero once over the offsets")
        if not (np.isfinite(charge.vctl_v) and np.isfinite(charge.i_pump_a) and charge.i_pump_a > 0):
            raise ModelError("the charge curve's vctl and pump current must be finite and positive")
        if not 0 <= charge.band < BANDS:
            raise ModelError("the charge curve's band is out of range")
        return charge

    def to_dict(self):
        return {"offset_s": list(map(float, self.offset_s)),
                "per_pump_s": list(map(float, self.per_pump_s)),
                "vctl_v": self.vctl_v, "i_pump_a": self.i_pump_a, "band": self.band}


def optional_array(value):
    return None if value is None else np.asarray(value, float)


def optional_list(values):
    return None if values is None else list(map(float, values))


@dataclass
class Params:
    corner: str
    vdd_v: float
    temp_c: float
    f_ref_hz: float
    dac_v: np.ndarray
    dac_r_ohm: float
    bands: list
    pump_mismatch: float
    leakage_a: float
    t_reset_s: float
    divider_delay_s: float
    late_threshold_s: float
    charge: Charge
    # the ring mirror's time constant in each band
    mirror_tau_s: np.ndarray
    # the preset's time constants from an 8 LSB code step, vctl's and vint's, in each band
    preset_tau_vctl_s: np.ndarray
    preset_tau_vint_s: np.ndarray
    # current into vctl and into vint with the preset off and the dac's path open, in each
    # band (rows) at the levels of leakage_levels_v (columns): in lock, with the pump and
    # converter on, and in deep standby, with them and the dac off
    leakage_levels_v: np.ndarray
    lock_leakage_vctl_a: np.ndarray
    lock_leakage_vint_a: np.ndarray
    deep_leakage_vctl_a: np.ndarray
    deep_leakage_vint_a: np.ndarray
    # vint's drift in hold standby with the dac's output path open, its step as a refresh
    # opens the path, and its step as the converter's enable rises, in each band; None
    # where the file's run measured no hold (the compare bench's), so that a loop that
    # enters hold standby or enables the converter under the preset stops
    hold_drift_v_s: np.ndarray | None
    refresh_kick_v: np.ndarray | None
    wake_step_v: np.ndarray | None
    generator: str = ""
    extra: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, d):
        try:
            bands = []
            for b in d["bands"]:
                band = Band(np.asarray(b["vctl_v"], float), np.asarray(b["f_hz"], float),
                            np.asarray(b["i_pump_a"], float), float(b["r_f_ohm"]),
                            float(b["c_f"]), float(b["c2_f"]))
                if not (band.vctl_v.size >= 2 and band.vctl_v.shape == band.f_hz.shape
                        == band.i_pump_a.shape):
                    raise ModelError("a band needs equal vctl, f and i_pump arrays of two or more")
                if np.any(np.diff(band.vctl_v) <= 0):
                    raise ModelError("vctl points must rise")
                if min(band.r_f_ohm, band.c_f, band.c2_f) <= 0:
                    raise ModelError("filter values must be positive")
                bands.append(band)
            dac_v = np.asarray(d["dac_v"], float)
            params = cls(corner=str(d["corner"]), vdd_v=float(d["vdd_v"]),
                         temp_c=float(d["temp_c"]), f_ref_hz=float(d["f_ref_hz"]), dac_v=dac_v,
                         dac_r_ohm=float(d["dac_r_ohm"]), bands=bands,
                         pump_mismatch=float(d["pump_mismatch"]), leakage_a=float(d["leakage_a"]),
                         t_reset_s=float(d["t_reset_s"]),
                         divider_delay_s=float(d["divider_delay_s"]),
                         late_threshold_s=float(d["late_threshold_s"]),
                         charge=Charge.from_dict(d["charge"]),
                         mirror_tau_s=np.asarray(d["mirror_tau_s"], float),
                         preset_tau_vctl_s=np.asarray(d["preset_tau_vctl_s"], float),
                         preset_tau_vint_s=np.asarray(d["preset_tau_vint_s"], float),
                         leakage_levels_v=np.asarray(d["leakage_levels_v"], float),
                         lock_leakage_vctl_a=np.asarray(d["lock_leakage_vctl_a"], float),
                         lock_leakage_vint_a=np.asarray(d["lock_leakage_vint_a"], float),
                         deep_leakage_vctl_a=np.asarray(d["deep_leakage_vctl_a"], float),
                         deep_leakage_vint_a=np.asarray(d["deep_leakage_vint_a"], float),
                         hold_drift_v_s=optional_array(d["hold_drift_v_s"]),
                         refresh_kick_v=optional_array(d["refresh_kick_v"]),
                         wake_step_v=optional_array(d["wake_step_v"]),
                         generator=str(d.get("generator", "")), extra=dict(d.get("extra", {})))
        except KeyError as missing:
            raise ModelError(f"parameter {missing} missing") from None
        if len(params.bands) != BANDS or params.dac_v.size != CODES:
            raise ModelError(f"need {BANDS} bands and {CODES} dac levels")
        if np.any(np.diff(params.dac_v) <= 0):
            raise ModelError("dac levels must rise with the code")
        values = [params.vdd_v, params.f_ref_hz, params.dac_r_ohm, params.t_reset_s,
                  params.late_threshold_s]
        if not all(np.isfinite(v) and v > 0 for v in values):
            raise ModelError("vdd, f_ref, dac resistance, reset delay and late threshold must be positive")
        tau = params.mirror_tau_s
        if tau.shape != (BANDS,) or not np.all(np.isfinite(tau)) or np.any(tau <= 0):
            raise ModelError(f"need {BANDS} positive, finite mirror time constants")
        for name in ("preset_tau_vctl_s", "preset_tau_vint_s"):
            tau = getattr(params, name)
            if tau.shape != (BANDS,) or not np.all(np.isfinite(tau)) or np.any(tau <= 0):
                raise ModelError(f"need {BANDS} positive, finite preset time constants ({name})")
        levels = params.leakage_levels_v
        if levels.ndim != 1 or levels.size < 1 or np.any(np.diff(levels) <= 0):
            raise ModelError("leakage levels must rise")
        for name in LEAKAGES:
            leak = getattr(params, name)
            if leak.shape != (BANDS, levels.size) or not np.all(np.isfinite(leak)):
                raise ModelError(f"need {BANDS} finite rows of leakage, one a level ({name})")
        standby = [params.hold_drift_v_s, params.refresh_kick_v, params.wake_step_v]
        if any(x is None for x in standby) and not all(x is None for x in standby):
            raise ModelError("hold drift, refresh kick and wake step come from one hold run")
        for x in standby:
            if x is not None and (x.shape != (BANDS,) or not np.all(np.isfinite(x))):
                raise ModelError(f"need {BANDS} finite hold drift rates, refresh kicks and wake steps")
        return params

    @classmethod
    def load(cls, path):
        return cls.from_dict(json.loads(Path(path).read_text()))

    def to_dict(self):
        return {
            "generator": self.generator,
            "corner": self.corner, "vdd_v": self.vdd_v, "temp_c": self.temp_c,
            "f_ref_hz": self.f_ref_hz, "dac_v": list(map(float, self.dac_v)),
            "dac_r_ohm": self.dac_r_ohm,
            "bands": [{"vctl_v": list(map(float, b.vctl_v)), "f_hz": list(map(float, b.f_hz)),
                       "i_pump_a": list(map(float, b.i_pump_a)), "r_f_ohm": b.r_f_ohm,
                       "c_f": b.c_f, "c2_f": b.c2_f} for b in self.bands],
            "pump_mismatch": self.pump_mismatch, "leakage_a": self.leakage_a,
            "t_reset_s": self.t_reset_s, "divider_delay_s": self.divider_delay_s,
            "late_threshold_s": self.late_threshold_s, "charge": self.charge.to_dict(),
            "mirror_tau_s": list(map(float, self.mirror_tau_s)),
            "preset_tau_vctl_s": list(map(float, self.preset_tau_vctl_s)),
            "preset_tau_vint_s": list(map(float, self.preset_tau_vint_s)),
            "leakage_levels_v": list(map(float, self.leakage_levels_v)),
            **{name: [list(map(float, row)) for row in getattr(self, name)] for name in LEAKAGES},
            "hold_drift_v_s": optional_list(self.hold_drift_v_s),
            "refresh_kick_v": optional_list(self.refresh_kick_v),
            "wake_step_v": optional_list(self.wake_step_v),
            "extra": self.extra,
        }

    def save(self, path, generator=None):
        if generator is not None:
            self.generator = generator
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def lsb_v(self):
        return float((self.dac_v[-1] - self.dac_v[0]) / (CODES - 1))

    @property
    def window_v(self):
        return float(self.dac_v[0]), float(self.dac_v[-1])


# blocks

def vco_frequency(params, band, vctl_v):
    b = params.bands[band]
    return np.interp(vctl_v, b.vctl_v, b.f_hz)


def vco_gain_hz_per_v(params, band, vctl_v):
    b = params.bands[band]
    slopes = np.diff(b.f_hz) / np.diff(b.vctl_v)
    k = np.clip(np.searchsorted(b.vctl_v, vctl_v) - 1, 0, slopes.size - 1)
    return slopes[k]


def pump_current(params, band, vctl_v):
    b = params.bands[band]
    return np.interp(vctl_v, b.vctl_v, b.i_pump_a)


def charge_per_pump(params, offset_s):
    """Measured charge of a comparison over I_pump, interpolated over the measured offsets
    (± 5 ns from the model bench), with slope 1 beyond the curve's ends."""
    c = params.charge
    e = np.asarray(offset_s, float)
    q = np.interp(e, c.offset_s, c.per_pump_s)
    return q + np.minimum(e - c.offset_s[0], 0.0) + np.maximum(e - c.offset_s[-1], 0.0)


def leakage(params, band, vctl_v, deep=False):
    """Currents into vctl and into vint with the preset off and the dac's path open, in
    lock or in deep standby, held at the end values beyond the levels measured."""
    levels = params.leakage_levels_v
    into_vctl, into_vint = ((params.deep_leakage_vctl_a, params.deep_leakage_vint_a) if deep
                            else (params.lock_leakage_vctl_a, params.lock_leakage_vint_a))
    return (float(np.interp(vctl_v, levels, into_vctl[band])),
            float(np.interp(vctl_v, levels, into_vint[band])))


def lock_offset(params):
    """Offset of zero charge, where the loop settles with no leakage."""
    c = params.charge
    k = int(np.nonzero((c.per_pump_s[1:] > 0) != (c.per_pump_s[:-1] > 0))[0][0])
    return float(np.interp(0.0, c.per_pump_s[k:k + 2], c.offset_s[k:k + 2]))


def charge_gain(params):
    """Small-signal charge over I_pump per second of offset at the lock offset.

    It is the slope of a least-squares line through the interpolated curve,
    sampled every picosecond within LOCK_SPAN_S of the zero, so it does not
    depend on where the measured points fall.
    """
    zero = lock_offset(params)
    e = zero + np.linspace(-LOCK_SPAN_S, LOCK_SPAN_S, 121)
    return float(np.polyfit(e, charge_per_pump(params, e), 1)[0])


def lock_vctl(params, band, f_hz):
    """Control voltage that gives f_hz in band, or None outside the dac's window."""
    low, high = params.window_v
    grid = np.linspace(low, high, 400)
    f = vco_frequency(params, band, grid)
    if not (f[0] <= f_hz <= f[-1]) or np.any(np.diff(f) <= 0):
        return None
    return float(np.interp(f_hz, f, grid))


# calibration, as the logic searches

def calibration_band(params, n, f_ref_hz=None):
    target = n * (f_ref_hz or params.f_ref_hz)

    def f(band):
        return vco_frequency(params, band, params.dac_v[16])

    band = 0
    for bit in (4, 2, 1):
        if f(band + bit) <= target:
            band += bit
    if band < BANDS - 1 and abs(f(band + 1) - target) < abs(f(band) - target):
        band += 1
    return band


def calibration_code(params, band, n, f_ref_hz=None):
    target = n * (f_ref_hz or params.f_ref_hz)

    def f(code):
        return vco_frequency(params, band, params.dac_v[code])

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f(code + bit) <= target:
            code += bit
    if code < CODES - 1 and abs(f(code + 1) - target) < abs(f(code) - target):
        code += 1
    return code


def reachable_bands(params, n):
    """Bands whose window holds n times the reference."""
    return [band for band in range(BANDS)
            if lock_vctl(params, band, n * params.f_ref_hz) is not None]


# frequency response

def loop_constants(params, band, n, vctl_v=None):
    if vctl_v is None:
        vctl_v = lock_vctl(params, band, n * params.f_ref_hz)
        if vctl_v is None:
            raise ModelError(f"band {band} can't reach N = {n}")
    b = params.bands[band]
    return {"vctl_v": vctl_v, "i_pump_a": float(pump_current(params, band, vctl_v)),
            "charge_gain": charge_gain(params),
            "k_hz_per_v": float(vco_gain_hz_per_v(params, band, vctl_v)),
            "r_f_ohm": b.r_f_ohm, "c_f": b.c_f, "c2_f": b.c2_f,
            "mirror_tau_s": float(params.mirror_tau_s[band])}


def apart(tau_s, pole_s):
    """tau_s, or pole_s less a part in 1e8 when tau_s is nearer than that.

    The mirror's pole can fall on the filter's, and equal poles would leave
    their partial fractions 0 / 0. A part in 1e8 moves the response by about
    that much, and the two terms then cancel to within about 1e-7 of it.
    """
    if abs(tau_s - pole_s) < 1e-8 * pole_s:
        return pole_s * (1 - 1e-8)
    return tau_s


def phase_per_charge_z(z, t_ref_s, r_f_ohm, c_f, c2_f, tau_s):
    """Oscillator phase per volt of gain after a unit charge, sampled at kT and summed against z^-k.

    A charge q on vctl lifts it by q / (C + C2) [1 + ((tz - tp) / tp) exp(-t / tp)]
    and the frequency follows vctl through 1 / (1 + s tau), so the phase is
    q K g(t) with

        (C + C2) g(t) = t + A (1 - exp(-t / tp)) + B (1 - exp(-t / tau))
        A = tp (tz - tp) / (tp - tau),   B = -tau (tz - tau) / (tp - tau)

    and its samples sum exactly to

        (C + C2) G(z) = T z / (z - 1)^2 + (A + B) z / (z - 1)
                        - A z / (z - exp(-T / tp)) - B z / (z - exp(-T / tau))

    With tau = 0, B = 0 and A = tz - tp, the filter's own response.
    """
    c_total = c_f + c2_f
    tz = r_f_ohm * c_f
    tp = r_f_ohm * c_f * c2_f / c_total
    tau = apart(tau_s, tp)
    a = tp * (tz - tp) / (tp - tau)
    b = -tau * (tz - tau) / (tp - tau)
    z = np.asarray(z, complex)
    t = t_ref_s
    return (t * z / (z - 1) ** 2 + (a + b) * z / (z - 1) - a * z / (z - math.exp(-t / tp))
            - b * z / (z - math.exp(-t / tau))) / c_total


def loop_gain_z(params, band, n, z, vctl_v=None):
    """Loop gain at z, without the divider's delay.

    A comparison at offset e near the lock offset delivers I_pump q' e, with
    q' the curve's slope there (charge_gain), and moves the divided phase,
    in reference periods, by I_pump q' e K g(kT) / N at the k-th next edge:

        L(z) = T I_pump q' K / N G(z)
    """
    c = loop_constants(params, band, n, vctl_v)
    sampled = phase_per_charge_z(z, params.t_ref_s, c["r_f_ohm"], c["c_f"], c["c2_f"],
                                 c["mirror_tau_s"])
    return params.t_ref_s * c["i_pump_a"] * c["charge_gain"] * c["k_hz_per_v"] / n * sampled


def open_loop(params, band, n, f_hz, vctl_v=None):
    """Loop gain of the sampled loop at f_hz.

    It is L(z) at z = exp(j 2 pi f T), lagged by the divider's delay.
    """
    f = np.asarray(f_hz, float)
    z = np.exp(2j * np.pi * f * params.t_ref_s)
    return loop_gain_z(params, band, n, z, vctl_v) * np.exp(-2j * np.pi * f * params.divider_delay_s)


def closed_loop(params, band, n, f_hz, vctl_v=None):
    gain = open_loop(params, band, n, f_hz, vctl_v)
    return gain / (1 + gain)


def vco_noise_transfer(params, band, n, f_hz, vctl_v=None):
    return 1 / (1 + open_loop(params, band, n, f_hz, vctl_v))


def bandwidth_peaking(params, band, n, vctl_v=None):
    """Closed-loop -3 dB frequency and peaking in dB."""
    f = np.logspace(4, np.log10(params.f_ref_hz / 2), 2000)
    h = np.abs(closed_loop(params, band, n, f, vctl_v))
    db = 20 * np.log10(h)
    below = np.nonzero(db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"no -3 dB point for band {band}, N = {n}")
    k = below[0]
    f3 = np.exp(np.interp(-3.0103, [db[k], db[k - 1]], [np.log(f[k]), np.log(f[k - 1])]))
    return float(f3), float(max(db.max(), 0.0))


# time domain

@dataclass
class Cycle:
    fb_edges_s: list
    late_pulses_s: list
    phase_error_s: float
    vctl_v: float
    vint_v: float
    f_vco_hz: float


CONTROLS = ("band", "code", "n", "osc_en", "cp_en", "preset", "dac_en", "dac_hold",
            "div_rst", "pfd_rst")


class Loop:
    """The analog loop around the logic, stepped one reference cycle at a time.

    Inside a cycle the pump current is constant between events (reference and
    feedback edges, the PFD's reset), so the filter is solved exactly on each
    piece. The oscillator runs at f(v_m), where v_m is vctl through the ring
    mirror's pole, also solved exactly on each piece, and the divider counts
    f at v_m's mean over each piece, which is f's integral where f(vctl) is
    straight.

    The pump's pulses carry I_pump (1 + m/2) up and I_pump (1 - m/2) down, so
    a long pulse acquires frequency as the pump does. At the PFD's reset the
    comparison's charge is made the measured one: the charge I_pump p(e) that
    the two pulses deliver at offset e = (dn start) - (up start),

        p(e) = (1 + m/2) (max(e, 0) + t_rst) - (1 - m/2) (max(-e, 0) + t_rst)

    is replaced by I_pump q(e) from the curve, which holds the pump's
    mismatch at its own vctl. I_pump is taken at the reset's vctl, and its
    change over the pulses is left out. Within the curve's span the mismatch
    m thus shapes only when a comparison's charge arrives, never its total.
    Beyond the curve's ends e is held at the end, so the correction keeps its
    end value and the pulses carry the rest.
    """

    PIECES = 25

    def __init__(self, params, seed=0):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.fb_jitter_s = 0.0
        self.divider_max_hz = None
        self.ref_phase_s = 0.0
        self.ref_period_s = params.t_ref_s
        self.vint_offset_v = 0.0
        self.leakage_a = params.leakage_a
        low, high = params.window_v
        self.vctl = self.vint = self.vmirror = 0.5 * (low + high)
        self.time = 0.0
        self.phase_applied = 0.0
        self.vco_cycles = 0.0
        self.divider_left = None
        self.pending_fb = []
        self.last_fb = -np.inf
        self.up_since = None
        self.dn_since = None
        self.reset_at = None
        self.pfd_held = True
        self.slips = 0
        self.previous_controls = None

    def slip(self):
        self.slips += 1

    # filter pieces

    def _filter(self, band, currents, dt, preset, leak):
        """Move vctl and vint over dt; return vctl's path a + b s + g exp(-s / theta) on it.

        currents are those into vctl and into vint with the preset off.
        """
        b = self.params.bands[band]
        c, c2, r = b.c_f, b.c2_f, b.r_f_ohm
        if preset is not None and preset[0] == "drift":
            # the dac's output path is open and the preset switches tie both
            # nodes to it, so they move together at the measured rate
            rate = preset[1]
            path = (self.vctl, rate, 0.0, 1.0)
            self.vctl += rate * dt
            self.vint += rate * dt
            return path
        if preset is not None:
            _, tau_vctl, tau_vint, preset_v = preset
            # the off legs hang on the dac too, so the leakage sees every leg's capacitance
            load = (c + c2) * LEGS / (BASE_LEGS + band)
            path = (preset_v, leak / load, self.vctl - preset_v, tau_vctl)
            self.vctl += (preset_v - self.vctl) * -math.expm1(-dt / tau_vctl)
            self.vint += (preset_v - self.vint) * -math.expm1(-dt / tau_vint)
            self.vctl += leak * dt / load
            self.vint += leak * dt / load
            return path
        i_vctl, i_vint = currents
        total = c + c2
        charge = c2 * self.vctl + c * self.vint + (i_vctl + i_vint) * dt
        tp = r * c * c2 / total
        diff_end = tp * (i_vctl / c2 - i_vint / c)
        g = c * (self.vctl - self.vint - diff_end) / total
        path = (self.vctl - g, (i_vctl + i_vint) / total, g, tp)
        diff = diff_end + (self.vctl - self.vint - diff_end) * math.exp(-dt / tp)
        self.vctl = (charge + c * diff) / total
        self.vint = (charge - c2 * diff) / total
        return path

    def _mirror(self, path, dt, tau):
        """Move v_m over dt behind vctl's path; return its mean over dt.

        The lag w = vctl - v_m obeys w' = vctl' - w / tau, and with vctl =
        a + b s + g exp(-s / theta) on the piece

            w(s) = w0 exp(-s / tau) + b tau (1 - exp(-s / tau)) - (g / theta) J(s)
            J(s) = (exp(-s / theta) - exp(-s / tau)) / (1 / tau - 1 / theta)

        and the mean of v_m is vctl's less w's, each integrated in closed form.
        """
        if dt <= 0:
            return self.vmirror
        a, b, g, theta = path
        tau = apart(tau, theta)
        rate = 1 / tau - 1 / theta
        settled = -math.expm1(-dt / tau)
        settled_path = -math.expm1(-dt / theta)
        lag_start = a + g - self.vmirror
        j_end = (settled - settled_path) / rate
        j_area = (theta * settled_path - tau * settled) / rate
        lag = lag_start * (1 - settled) + b * tau * settled - g / theta * j_end
        lag_area = (lag_start * tau * settled + b * tau * (dt - tau * settled)
                    - g / theta * j_area)
        vctl_area = a * dt + b * dt * dt / 2 + g * theta * settled_path
        self.vmirror = self.vctl - lag
        return (vctl_area - lag_area) / dt

    def _advance(self, controls, currents, dt, preset, leak, tau):
        """Filter and mirror over dt; return the oscillator's cycles that the divider sees."""
        path = self._filter(controls["band"], currents, dt, preset, leak)
        mean_v = self._mirror(path, dt, tau)
        return self._seen(self._frequency(controls, mean_v)) * dt

    def _preset(self, controls):
        """What preset ties vctl and vint to: the dac driving them with the measured preset
        step's time constants, the dac's open output path with the hold's measured drift,
        or nothing."""
        if not controls["preset"]:
            return None
        p = self.params
        band = controls["band"]
        if controls["dac_hold"]:
            if p.hold_drift_v_s is None:
                raise ModelError("hold standby asked of a parameter file with no measured hold")
            return ("drift", float(p.hold_drift_v_s[band]))
        if controls["dac_en"]:
            return ("drive", float(p.preset_tau_vctl_s[band]), float(p.preset_tau_vint_s[band]),
                    float(p.dac_v[controls["code"]]))
        return None

    def _steps(self, controls):
        """The measured steps that a change of the controls puts on vctl and vint.

        A refresh kicks vint as the dac's output path opens (hold rises with the
        preset on after the dac drove), and the converter's enable draws its
        source nodes' charge from vctl as osc_en rises with the preset on.
        """
        before = self.previous_controls
        if before is None or not controls["preset"]:
            return 0.0
        p = self.params
        band = controls["band"]
        step = 0.0
        drove = before["preset"] and before["dac_en"] and not before["dac_hold"]
        if drove and controls["dac_hold"]:
            if p.refresh_kick_v is None:
                raise ModelError("hold standby asked of a parameter file with no measured hold")
            step += float(p.refresh_kick_v[band])
        if controls["osc_en"] and not before["osc_en"]:
            if p.wake_step_v is None:
                raise ModelError("a converter enabled under the preset, with no measured wake step")
            step += float(p.wake_step_v[band])
        return step

    def _current(self, controls):
        if not controls["cp_en"]:
            return 0.0
        i_pump = float(pump_current(self.params, controls["band"], self.vctl))
        m = self.params.pump_mismatch
        up = self.up_since is not None
        dn = self.dn_since is not None
        return i_pump * ((1 + m / 2) * up - (1 - m / 2) * dn)

    def _frequency(self, controls, vmirror_v):
        if not controls["osc_en"]:
            return 0.0
        return float(vco_frequency(self.params, controls["band"], vmirror_v))

    def _seen(self, f):
        limit = self.divider_max_hz
        return f if limit is None or f <= limit else limit * limit / f

    # pfd events

    def _pfd_edge(self, which, t):
        if which == "ref":
            if self.up_since is None:
                self.up_since = t
        elif self.dn_since is None:
            self.dn_since = t
        if self.up_since is not None and self.dn_since is not None and self.reset_at is None:
            self.reset_at = t + self.params.t_reset_s

    def _correction(self, band):
        """Charge that makes this comparison's total I_pump q(e)."""
        p = self.params
        e = self.dn_since - self.up_since
        e = min(max(e, p.charge.offset_s[0]), p.charge.offset_s[-1])
        m = p.pump_mismatch
        pulses = (1 + m / 2) * (max(e, 0.0) + p.t_reset_s) - (1 - m / 2) * (max(-e, 0.0) + p.t_reset_s)
        return float(pump_current(p, band, self.vctl)) * (float(charge_per_pump(p, e)) - pulses)

    def _pfd_reset(self, late, band, pumping):
        first = min(self.up_since, self.dn_since)
        if self.reset_at - first > self.params.late_threshold_s:
            start = max(first + self.params.late_threshold_s, 0.0)
            late.append((start, self.reset_at))
        if pumping:
            # the pump's output is vctl, so the charge lands on C2
            self.vctl += self._correction(band) / self.params.bands[band].c2_f
        self.up_since = self.dn_since = self.reset_at = None

    def cycle(self, controls):
        """One reference cycle from this reference edge to the next.

        Times inside are local to this cycle's reference edge, and what
        carries over (pending feedback edges, PFD state) is shifted by the
        cycle's length at its end, so precision does not fall as time grows.
        """
        missing = [k for k in CONTROLS if k not in controls]
        if missing:
            raise ModelError(f"controls missing: {', '.join(missing)}")
        controls = {k: int(controls[k]) for k in CONTROLS}
        if not 0 <= controls["band"] < BANDS or not 0 <= controls["code"] < CODES:
            raise ModelError("band or code out of range")
        p = self.params
        # a phase step moves the next reference edge, so this cycle is longer by it
        period = self.ref_period_s + (self.ref_phase_s - self.phase_applied)
        self.phase_applied = self.ref_phase_s
        if period <= 0:
            raise ModelError("a phase step of a whole period or more")
        if self.vint_offset_v:
            self.vint += self.vint_offset_v
            self.vctl += self.vint_offset_v
            self.vmirror += self.vint_offset_v
            self.vint_offset_v = 0.0

        pfd_on = not controls["pfd_rst"]
        released = pfd_on and self.pfd_held
        self.pfd_held = not pfd_on
        if not pfd_on:
            self.up_since = self.dn_since = self.reset_at = None
        if controls["div_rst"] or not controls["osc_en"]:
            self.divider_left = None
            self.pending_fb = []
        elif self.divider_left is None:
            self.divider_left = float(controls["n"])

        fb_edges, late = [], []
        previous_fb = self.last_fb
        if released and -period / 2 < self.last_fb < 0:
            # the logic releases the PFD on the falling edge before this
            # reference edge, so a feedback edge in that half cycle sets dn,
            # and its charge up to now goes onto C2 at once; the reset's
            # correction counts it in the comparison's total
            self.dn_since = self.last_fb
            if controls["cp_en"]:
                i_dn = float(pump_current(p, controls["band"], self.vctl)) * (1 - p.pump_mismatch / 2)
                self.vctl -= i_dn * (-self.last_fb) / p.bands[controls["band"]].c2_f
        if pfd_on:
            self._pfd_edge("ref", 0.0)
        preset = self._preset(controls)
        step = self._steps(controls)
        self.vctl += step
        self.vint += step
        self.previous_controls = controls
        # standby leakage with the preset on; with it off, deep standby's with the pump and
        # converter off, and lock's otherwise
        leak = self.leakage_a
        deep = not (controls["cp_en"] or controls["osc_en"])
        leak_vctl, leak_vint = leakage(p, controls["band"], self.vctl, deep)
        pumping = bool(controls["cp_en"]) and preset is None
        tau = float(p.mirror_tau_s[controls["band"]])
        grid = period * np.arange(1, self.PIECES + 1) / self.PIECES
        piece = 0
        t = 0.0
        while piece < self.PIECES:
            stop = grid[piece]
            if self.reset_at is not None:
                stop = min(stop, max(self.reset_at, t))
            if self.pending_fb:
                stop = min(stop, max(self.pending_fb[0], t))
            currents = (self._current(controls) + leak_vctl, leak_vint)
            saved = (self.vctl, self.vint, self.vmirror)
            cycles = self._advance(controls, currents, stop - t, preset, leak, tau)
            if self.divider_left is not None and cycles >= self.divider_left > 0:
                # cut the piece at the divider's edge
                cross = t + self.divider_left / cycles * (stop - t)
                self.vctl, self.vint, self.vmirror = saved
                self._advance(controls, currents, cross - t, preset, leak, tau)
                self.divider_left = float(controls["n"]) * (1 + self.slips)
                self.slips = 0
                jitter = self.rng.uniform(-1, 1) * self.fb_jitter_s if self.fb_jitter_s else 0.0
                self.pending_fb.append(cross + p.divider_delay_s + jitter)
                self.pending_fb.sort()
                t = cross
                continue
            if self.divider_left is not None:
                self.divider_left -= cycles
            t = stop
            if t >= grid[piece]:
                piece += 1
            while self.pending_fb and self.pending_fb[0] <= t:
                edge = self.pending_fb.pop(0)
                fb_edges.append(edge)
                if pfd_on:
                    self._pfd_edge("fb", edge)
                self.last_fb = edge
            if self.reset_at is not None and self.reset_at <= t:
                self._pfd_reset(late, controls["band"], pumping)
        # late still high at the cycle's end
        if self.up_since is not None or self.dn_since is not None:
            first = min(x for x in (self.up_since, self.dn_since) if x is not None)
            if period - first > p.late_threshold_s:
                late.append((max(first + p.late_threshold_s, 0.0), period))

        error = np.nan
        if pfd_on and self.divider_left is not None:
            near = [e for e in [previous_fb] + fb_edges if abs(e) < period / 2]
            if near:
                error = min(near, key=abs)
        f_now = self._frequency(controls, self.vmirror)

        # carry over to the next reference edge
        self.time += period
        self.pending_fb = [e - period for e in self.pending_fb]
        self.last_fb -= period
        for name in ("up_since", "dn_since", "reset_at"):
            if getattr(self, name) is not None:
                setattr(self, name, getattr(self, name) - period)
        return Cycle(fb_edges_s=sorted(fb_edges), late_pulses_s=late, phase_error_s=float(error),
                     vctl_v=float(self.vctl), vint_v=float(self.vint), f_vco_hz=f_now)
