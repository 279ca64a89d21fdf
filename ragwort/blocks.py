"""The blocks at one corner, measured for the loop model by the model and compare benches.

Each function runs a deck on the corner's header and the cells given, and
reads it with `ragwort.measure`; `measure_blocks` gathers the model's whole
parameter file. A simulation or a reading that fails raises.
"""

import json
import math
import os
import shlex
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from ragwort import measure, netlist, oscillator, spice
from ragwort.corners import settings

F_REF = 50e6
BANDS = oscillator.BANDS
CODES = oscillator.CODES
R_STATIC = 1e3
TARGET_BW = 2.5e6

# control grid of the parameter file, as fractions of vdd; the dac's window is 0.29 to 0.74
GRID_LOW = 0.28
GRID_HIGH = 0.77
GRID_STEP = 0.01
# the converter's sweeps reach lower, where band 7 gives band 0's lowest current
SWEEP_LOW = 0.15
SWEEP_HIGH = 0.85

# the converter's ring branch works into a source at a typical ring supply
RING_LOAD = 2 / 3
# kappa is read across the pump cell's string of the unit that band bit 0 switches (unit 4),
# whose nets keep their names in the extraction; bands with bit 0 set have it on
KAPPA_TOP = "xconv_xu4_sp"
KAPPA_BOTTOM = "xconv_xu4_bp"
KAPPA_BAND = 1

# ring sweeps: band 0 over the low ring currents, band 7 over the high ones, each
# with vctl from a source stepped downward, so the ring starts at its fastest
SWEEP_POINTS = 12
SWEEP_SPLIT = 6
SWEEP_LEAD = 20e-9
# the ring mirror's gate settles with a time constant of about 4 ns at 0.9 mA of
# ring current and grows as the current falls, so each step waits five of them
SWEEP_SETTLE_A_S = 1.7e-11
SWEEP_SETTLE_MIN = 10e-9
SWEEP_MEASURE_MIN = 8e-9
SWEEP_MEASURE_CYCLES = 4
SWEEP_STEPS_PER_CYCLE = 50
# first guess of the ring's hz per ampere, from the first loop's tuning at its low end
SWEEP_GUESS_HZ_PER_A = 7e11
# the exponent that scales a known point to a higher current, above the ring's alpha
SWEEP_GUESS_ALPHA = 0.95

FILTER_SWEEP = "ac dec 3 1k 25meg"
# the legs' switches and the resistors' own capacitance bend the admittance by a few percent
# near 25 mhz, which the model's two-branch filter leaves out
FILTER_MISFIT = 0.1
LEAKAGE_CODES = (0, 8, 16, 24, 31)
LOCK_LEAKAGE_CODES = (0, 16, 31)
# the leakage grows by the same step with each band's leg (tt, every band run), so the bands
# between take a line through the two ends
LOCK_LEAKAGE_BANDS = (0, 7)

# cycles of 8 ns rather than the reference's 20 ns save steps; every comparison is over within 2 ns
PFD_PERIOD = 8e-9
PFD_FIRST_EDGE = 4e-9
# feedback minus reference for each cycle: the first settles the flops, the zero one gives the
# reset delay, and the others straddle the pulse width at which late rises
PFD_OFFSETS = (0.0, 0.0, 0.6e-9, 0.75e-9, 0.9e-9, -0.75e-9, -0.9e-9)

# charge per comparison, one a reference period as in lock; the first repeats the first offset
# and only wakes the flops, and rising offsets keep what one comparison leaves in the next small.
# A comparison's window opens CHARGE_LEAD before the earlier of its two edges and lasts a
# period and CHARGE_TAIL_SPAN times its offset, because the pump's slow tail grows with the
# pulse: with a period and one offset, the 5 ns comparisons of a tt die at 125 C and 1.71 V
# still carried 374 and 499 na of 23.5 ua at their window's end, and with three offsets the
# -5 ns comparison at ss_hot's N = 8 lock point 152 na, just over its 1 %
CHARGE_PERIOD = 1 / F_REF
CHARGE_FIRST_EDGE = 8e-9
CHARGE_LEAD = 2e-9
CHARGE_TAIL_SPAN = 5
# a 50 ps step moved the offsets at the inputs by up to 3 ps and the charges by up to 40 ps, and
# 30 ps stopped on a time step too small
CHARGE_MAX_STEP = 20e-12
# the pump leaves a tail of 4 to 6 ns in vctl, and at ss_hot the 600 ps comparisons still carry
# 4 ps of I_pump in their window's last nanosecond; taking out what each comparison leaves in the
# next moved the zero there by 0.6 ps, so a comparison counts as settled under 10 ps
CHARGE_TAIL = 1e-9
CHARGE_SETTLED = 0.01
# finely within 600 ps of zero, coarsely out to 5 ns, where acquisition and relock start
CHARGE_COARSE = (800, 1000, 1500, 2000, 3000, 4000, 5000)
CHARGE_FINE = (0, 25, 50, 75, 100, 150, 200, 300, 400, 600)
CHARGE_OFFSETS = tuple(1e-12 * np.r_[[-x for x in (CHARGE_FINE + CHARGE_COARSE)[:0:-1]],
                                     CHARGE_FINE, CHARGE_COARSE])
CHARGE_SLOPE_SPAN = 150e-12
CHARGE_NEAR_SPAN = 60e-12
CHARGE_ZERO_ALLOWANCE = 10e-12

# the ring mirror's pole: a small vctl step at the lock point, or mid-window in a band that
# does not reach it; the ring nfets' gate-drain capacitance kicks the mirror's gate the wrong
# way first, so the fit starts half a nanosecond after the step
MIRROR_STEP_V = 15e-3
MIRROR_STEP_AT = 5e-9
MIRROR_RECORD = 80e-9
MIRROR_FIT_DELAY = 0.5e-9

DIVIDER_N = 16
DIVIDER_IN_HZ = 800e6
DIVIDER_OUTPUTS = 1


# static pins

def static_pin(pin, level, vdd):
    return [f"v_{pin} src_{pin} 0 {vdd if level else 0}", f"r_{pin} src_{pin} {pin} {R_STATIC:g}"]


def band_levels(band):
    return {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}


def alter_pins(levels, vdd):
    return [f"alter v_{pin} dc={vdd if level else 0}" for pin, level in levels.items()]


def control_grid(vdd, low=GRID_LOW, high=GRID_HIGH):
    count = int(round((high - low) / GRID_STEP)) + 1
    return vdd * np.linspace(low, high, count)


# dac

def dac_deck(header, cells, vdd):
    lines = ["dac levels and thevenin resistance", f".include {header}", cells,
             f"vdd vdd 0 {vdd}", "* code and enable through 1 kohm"]
    for k in range(5):
        lines += static_pin(f"code{k}", 0, vdd)
    lines += static_pin("en", 1, vdd)
    lines += static_pin("hold", 0, vdd)
    lines += ["iprobe out 0 dc 0", "xdac code0 code1 code2 code3 code4 en hold out vdd 0 dac",
              ".control"]
    for code in range(CODES):
        lines += alter_pins({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))}, vdd)
        lines += ["op", f'echo "dac_code{code} = $&v(out)"']
        if code == CODES // 2:
            # thevenin resistance from a 100 ua step of load current
            lines += ["alter iprobe dc=100u", "op", f'echo "dac_probe{code} = $&v(out)"',
                      "alter iprobe dc=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_levels(folder, header, cells, vdd):
    log, cpu = spice.run(dac_deck(header, cells, vdd), folder, "dac")
    names = [f"dac_code{c}" for c in range(CODES)] + [f"dac_probe{CODES // 2}"]
    values = spice.figures(log, names)
    levels = np.array([values[f"dac_code{c}"] for c in range(CODES)])
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("dac levels do not rise with the code")
    r_ohm = (levels[CODES // 2] - values[f"dac_probe{CODES // 2}"]) / 100e-6
    return levels, float(r_ohm), cpu


# converter and pump over the control grid

def converter_head(title, header, cells, vdd):
    """A deck's first lines for the converter and pump: cells, supply, pins at band 0, switches off."""
    lines = [title, f".include {header}", cells, netlist.vco_open(cells), f"vdd vdd 0 {vdd}",
             "* static pins through 1 kohm"]
    for pin, level in {**band_levels(0), "osc_en": 1, "cp_en": 1, "up": 0, "upb": 1, "dn": 0,
                       "dnb": 1}.items():
        lines += static_pin(pin, level, vdd)
    return lines


def converter_deck(header, cells, vdd, bands, sides):
    """DC sweeps of vctl with the pump's up or dn switch held on.

    The converter's pump branch feeds the pump's bias diode as in the loop
    (through vipump, which reads it), and the block's mirror output works
    into a source at a typical ring supply, with the ring parked. The pump's
    output goes into the vctl source, so i(vctl) is I_up with up on and
    -I_dn with dn on.
    """
    grid = control_grid(vdd, SWEEP_LOW, SWEEP_HIGH)
    step = grid[1] - grid[0]
    lines = converter_head("converter and pump over the control window", header, cells, vdd)
    lines += [
        "* control voltage, ring load and pump branch",
        f"vctl vctl 0 {grid[0]:.5g}",
        f"vring vring 0 {RING_LOAD * vdd:.5g}",
        "vipump ipump_pump ipump 0",
        "* dut",
        "xpump up upb dn dnb cp_en vctl ipump_pump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vring 0 vco_open",
        "cwire vctl 0 5f",
        ".control",
    ]
    on = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
    for band in bands:
        lines += alter_pins(band_levels(band), vdd)
        for side in sides:
            lines += alter_pins(on[side], vdd)
            lines += [f"dc vctl {grid[0]:.6g} {grid[-1] + step / 2:.6g} {step:.6g}",
                      f"wrdata converter_{side}_b{band}.txt i(vctl) i(vring) i(vipump) "
                      f"v(xconverter.{KAPPA_TOP}) v(xconverter.{KAPPA_BOTTOM})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 10 or data.shape[0] < 8 or not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path}: not a sweep of three currents and two voltages")
    return {"vctl_v": data[:, 0], "i_out_a": data[:, 1], "i_ring_a": data[:, 3],
            "i_branch_a": data[:, 5], "v_rs_v": data[:, 7] - data[:, 9]}


def converter_sweeps(folder, header, cells, vdd, bands=range(BANDS), sides=("up", "dn")):
    """Per band: vctl, I_ring, the pump branch current, I_up and I_dn."""
    _, cpu = spice.run(converter_deck(header, cells, vdd, bands, sides), folder, "converter")
    result = {}
    for band in bands:
        entry = {}
        for side in sides:
            sweep = read_sweep(Path(folder) / f"converter_{side}_b{band}.txt")
            entry["vctl_v"] = sweep["vctl_v"]
            entry["i_ring_a"] = sweep["i_ring_a"]
            entry["i_branch_a"] = sweep["i_branch_a"]
            entry["v_rs_v"] = sweep["v_rs_v"]
            entry["i_up_a" if side == "up" else "i_dn_a"] = (1 if side == "up" else -1) * sweep["i_out_a"]
        if np.any(np.diff(entry["i_ring_a"]) <= 0):
            raise measure.MeasureError(f"I_ring does not rise with vctl in band {band}")
        result[band] = entry
    return result, cpu


# ring: frequency against the converter's ring current

def sweep_plan(sweeps, vdd):
    """Ring currents of the two sweeps, spaced evenly in log I_ring, and their vctl.

    They span the ring currents that every band needs over the control
    grid, from band 0 at the grid's bottom to band 7 at its top. Band 0
    takes the lower part, band 7 the upper, and both run the point where they
    meet, which checks that the band changes only the current.
    """
    low = float(np.interp(GRID_LOW * vdd, sweeps[0]["vctl_v"], sweeps[0]["i_ring_a"]))
    high = float(np.interp(GRID_HIGH * vdd, sweeps[BANDS - 1]["vctl_v"], sweeps[BANDS - 1]["i_ring_a"]))
    currents = np.geomspace(0.97 * low, 1.02 * high, SWEEP_POINTS)
    plans = []
    for band, part in ((0, currents[:SWEEP_SPLIT + 1]), (BANDS - 1, currents[SWEEP_SPLIT:])):
        s = sweeps[band]
        if part[0] < s["i_ring_a"][0] or part[-1] > s["i_ring_a"][-1]:
            raise measure.MeasureError(f"band {band}'s sweep does not span the ring currents it must run")
        plans.append((band, np.interp(part, s["i_ring_a"], s["vctl_v"])[::-1], part[::-1]))
    return plans


def sweep_windows(guesses_hz, currents_a):
    """Start, measure start and end of each step."""
    t = SWEEP_LEAD
    windows = []
    for f, current in zip(guesses_hz, currents_a):
        settle = max(SWEEP_SETTLE_MIN, SWEEP_SETTLE_A_S / current)
        span = max(SWEEP_MEASURE_MIN, SWEEP_MEASURE_CYCLES / f)
        windows.append((t, t + settle, t + settle + span))
        t += settle + span
    return windows


def ring_deck(header, cells, vdd, band, vctl_points, windows, f_top_hz):
    points = [(0.0, vctl_points[0])]
    for k in range(1, len(vctl_points)):
        start = windows[k][0]
        points += [(start, vctl_points[k - 1]), (start + 1e-9, vctl_points[k])]
    pwl = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"
    pins = {**band_levels(band), "osc_en": 1, "cp_en": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    lines = [f"ring frequency against its current, band {band} with vctl stepped", f".include {header}",
             cells, netlist.driver_cells(), f"vdd vdd 0 {vdd}", f"vosc vdd_osc 0 {vdd}",
             "* static pins through 1 kohm"]
    for pin, level in pins.items():
        lines += static_pin(pin, level, vdd)
    lines += [
        "* control voltage from a source",
        f"vvctl vctl 0 {pwl}",
        "* dut, the pump's bias diode loads the pump branch",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xvco vctl band0 band1 band2 osc_en ipump outp outn vdd_osc 0 vco",
        "xd2s outp outn osc_en clk vdd 0 d2s",
        "* divider input and wire",
        "xload clk 0 0 vdd vdd clk_seen sky130_fd_sc_hd__inv_2",
        "cwire clk 0 5f",
        ".ic v(outp)=0",
        ".options method=trap klu bypass=1",
        ".control",
        f"tran {1 / f_top_hz / SWEEP_STEPS_PER_CYCLE:.4g} {windows[-1][2]:.6g}",
        f"wrdata ring_b{band}.txt v(clk) v(xvco.vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_frequencies(t, clk, vdd, windows):
    """Frequency over each step's measuring window, and how far its two halves differ."""
    rises = measure.crossings(t, clk, vdd / 2, True, 0.1 * vdd)
    freqs, drift = [], []
    for _, lo, hi in windows:
        edges = rises[(rises >= lo) & (rises <= hi)]
        if edges.size < 3:
            freqs.append(0.0)
            drift.append(0.0)
            continue
        freqs.append(measure.frequency(edges))
        half = edges.size // 2
        if half >= 2 and edges.size - half >= 2:
            drift.append(measure.frequency(edges[half:]) / measure.frequency(edges[:half + 1]) - 1)
        else:
            drift.append(0.0)
    return np.array(freqs), np.array(drift)


def ring_run(folder, header, cells, vdd, band, vctl, guesses, currents):
    """One stepped transient; rerun once with a finer step if the ring outran its guess."""
    cpu = 0.0
    for _ in range(2):
        windows = sweep_windows(guesses, currents)
        f_top = 1.1 * max(guesses)
        _, used = spice.run(ring_deck(header, cells, vdd, band, vctl, windows, f_top), folder,
                            f"ring_b{band}")
        cpu += used
        data = spice.read_wrdata(Path(folder) / f"ring_b{band}.txt", ["clk", "vring"])
        freqs, drift = step_frequencies(data["time"], data["clk"], vdd, windows)
        if freqs.max() <= 1.25 * f_top:
            return freqs, drift, cpu
        guesses = np.maximum(guesses, freqs)
    raise measure.MeasureError(f"ring in band {band} ran above its time step's limit twice")


def ring_curve(folder, header, cells, vdd, sweeps):
    """Ring frequency against the converter's ring current, from band 0 and band 7."""
    (low_band, low_vctl, low_i), (high_band, high_vctl, high_i) = sweep_plan(sweeps, vdd)
    low_f, low_drift, cpu = ring_run(folder, header, cells, vdd, low_band, low_vctl,
                                     SWEEP_GUESS_HZ_PER_A * low_i, low_i)
    if low_f[0] <= 0:
        raise measure.MeasureError(f"ring did not run at the top of band {low_band}'s sweep")
    guesses = low_f[0] * (high_i / low_i[0]) ** SWEEP_GUESS_ALPHA
    high_f, high_drift, used = ring_run(folder, header, cells, vdd, high_band, high_vctl, guesses,
                                        high_i)
    cpu += used
    # both bands ran the current where they meet
    if high_f[-1] <= 0:
        raise measure.MeasureError("ring did not run where the two sweeps meet")
    meeting = 100 * (low_f[0] / high_f[-1] - 1)
    curve = {
        "i_ring_a": np.r_[low_i[::-1], high_i[::-1][1:]],
        "f_hz": np.r_[low_f[::-1], high_f[::-1][1:]],
        "band": np.r_[np.full(low_i.size, low_band), np.full(high_i.size - 1, high_band)],
        "vctl_v": np.r_[low_vctl[::-1], high_vctl[::-1][1:]],
        "drift": np.r_[low_drift[::-1], high_drift[::-1][1:]],
    }
    return curve, meeting, cpu


def frequency_of_current(curve):
    """Monotone interpolation of f against I_ring on log scales, over the points that ran."""
    i = np.asarray(curve["i_ring_a"], float)
    f = np.asarray(curve["f_hz"], float)
    ran = f > 0
    if np.count_nonzero(ran) < 6:
        raise measure.MeasureError("ring ran at fewer than six points of its sweep")
    i, f = i[ran], f[ran]
    if np.any(np.diff(i) <= 0) or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("ring frequency does not rise with its current")
    spline = PchipInterpolator(np.log(i), np.log(f), extrapolate=False)
    return (lambda current: np.exp(spline(np.log(current)))), (i[0], i[-1])


def band_tuning(sweep, f_of_i, span, window, grid):
    """vctl, f and I_ring of one band over the grid points whose current the ring sweep covers."""
    i_ring = sweep["i_ring_a"]
    vctl = sweep["vctl_v"]
    keep = (i_ring >= span[0]) & (i_ring <= span[1])
    keep &= (vctl >= grid[0] - 1e-9) & (vctl <= grid[1] + 1e-9)
    vctl = vctl[keep]
    if vctl.size < 8 or vctl[0] > window[0] + 1e-9 or vctl[-1] < window[1] - 1e-9:
        raise measure.MeasureError("a band's tuning does not cover the dac's window")
    return vctl, f_of_i(i_ring[keep]), keep


# filter at vctl and leakage in standby

def filter_deck(header, cells, vdd, bands, bias_v, leakage_levels):
    """Admittance at vctl per band in lock, then leakage with the loop in hold standby.

    In lock the pump's switches are off and the converter's gates load
    vctl; the dac pin, on which the off legs hang, is held at the bias. In
    standby the pump and converter are off and preset ties vctl and vint to
    the dac pin, so the two sources supply all of the leakage.
    """
    lines = ["filter admittance at vctl and standby leakage", f".include {header}", cells,
             netlist.vco_open(cells), f"vdd vdd 0 {vdd}", "* static pins through 1 kohm"]
    for pin, level in {**band_levels(0), "osc_en": 1, "cp_en": 1, "up": 0, "upb": 1, "dn": 0,
                       "dnb": 1, "preset": 0}.items():
        lines += static_pin(pin, level, vdd)
    lines += [
        "* control voltage with the probe, dac pin",
        f"vctl vctl 0 dc {bias_v:.5g} ac 1",
        f"vdac dac 0 {bias_v:.5g}",
        f"vring vring 0 {RING_LOAD * vdd:.5g}",
        "* dut with the converter's gates and the pump on vctl",
        "xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vring 0 vco_open",
        "cwire vctl 0 5f",
        "cwire_int vint 0 5f",
        ".control",
    ]
    for band in bands:
        lines += alter_pins(band_levels(band), vdd)
        lines += [FILTER_SWEEP, "let y = -i(vctl)", "let yr = real(y)", "let yi = imag(y)",
                  f"wrdata filter_b{band}.txt yr yi"]
    lines += alter_pins({"preset": 1, "osc_en": 0, "cp_en": 0}, vdd)
    for band in bands:
        lines += alter_pins(band_levels(band), vdd)
        for k, level in enumerate(leakage_levels):
            lines += [f"alter vctl dc={level:.6g}", f"alter vdac dc={level:.6g}", "op",
                      "let leak = i(vctl) + i(vdac)",
                      f'echo "leak_b{band}_{k} = $&leak"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_elements(freqs_hz, admittance):
    """R_F, C and C2 of the filter's two-branch form fitted to its admittance at vctl.

    Y = jwC2 + jwC / (1 + jwR_F C). Returns the elements and the largest
    relative misfit over the frequencies.
    """
    f = np.asarray(freqs_hz, float)
    y = np.asarray(admittance, complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 4 or not np.all(np.isfinite(y)):
        raise measure.MeasureError("filter admittance needs four or more finite points")
    w = 2 * np.pi * f
    total = y.imag[0] / w[0]
    if total <= 0:
        raise measure.MeasureError("filter admittance is not capacitive at low frequency")
    late = y[-1]
    c2_guess = max(late.imag / w[-1], 0.01 * total)
    r_guess = max(late.real / max(abs(late) ** 2, 1e-30) if late.real > 0 else 1e3, 1.0)
    guess = np.log([r_guess, max(total - c2_guess, 0.5 * total), c2_guess])

    def model(x):
        r, c, c2 = np.exp(x)
        return 1j * w * c2 + 1j * w * c / (1 + 1j * w * r * c)

    def misfit(x):
        e = (model(x) - y) / np.abs(y)
        return np.r_[e.real, e.imag]

    fit = least_squares(misfit, guess, xtol=1e-12, ftol=1e-12)
    r, c, c2 = np.exp(fit.x)
    worst = float(np.max(np.abs(model(fit.x) - y) / np.abs(y)))
    return {"r_f_ohm": float(r), "c_f": float(c), "c2_f": float(c2), "misfit": worst}


def filter_and_leakage(folder, header, cells, vdd, bands, bias_v, leakage_levels):
    log, cpu = spice.run(filter_deck(header, cells, vdd, bands, bias_v, leakage_levels), folder,
                         "filter")
    elements = {}
    leakage = {}
    names = [f"leak_b{b}_{k}" for b in bands for k in range(len(leakage_levels))]
    values = spice.figures(log, names)
    for band in bands:
        data = np.loadtxt(Path(folder) / f"filter_b{band}.txt", ndmin=2)
        if data.shape[0] < 8 or data.shape[1] != 4:
            raise spice.SpiceError(f"filter admittance of band {band} is incomplete")
        y = data[:, 1] + 1j * data[:, 3]
        elements[band] = filter_elements(data[:, 0], y)
        if elements[band]["misfit"] > FILTER_MISFIT:
            raise measure.MeasureError(f"filter of band {band} does not fit R_F, C and C2 "
                                       f"(misfit {elements[band]['misfit']:.3f})")
        leakage[band] = np.array([values[f"leak_b{band}_{k}"] for k in range(len(leakage_levels))])
    return elements, leakage, cpu


# leakage of vctl and vint with the preset off

def leakage_deck(header, cells, vdd, bands, levels):
    """Currents into vctl and vint, each held by a source, with the preset off and the dac's
    path open: in lock (pump and converter on, their switches still) and in deep standby
    (pump, converter and dac off)."""
    lines = ["vctl and vint leakage in lock and in deep standby", f".include {header}", cells,
             netlist.vco_open(cells), f"vdd vdd 0 {vdd}", "* static pins through 1 kohm"]
    code = {f"code{k}": b for k, b in enumerate(oscillator.bits(CODES // 2, 5))}
    for pin, level in {**band_levels(0), **code, "osc_en": 1, "cp_en": 1, "up": 0, "upb": 1,
                       "dn": 0, "dnb": 1, "preset": 0, "en": 0, "hold": 0}.items():
        lines += static_pin(pin, level, vdd)
    lines += [
        "* vctl and vint held, ring load",
        f"vctl vctl 0 {levels[0]:.5g}",
        f"vint vint 0 {levels[0]:.5g}",
        f"vring vring 0 {RING_LOAD * vdd:.5g}",
        "* dut: filter, dac with its path open, pump and converter",
        "xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter",
        "xdac code0 code1 code2 code3 code4 en hold dac vdd 0 dac",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vring 0 vco_open",
        "cwire_dac dac 0 5f",
        ".control",
    ]
    for mode, enables in (("lock", {"osc_en": 1, "cp_en": 1}), ("deep", {"osc_en": 0, "cp_en": 0})):
        lines += alter_pins(enables, vdd)
        for band in bands:
            lines += alter_pins(band_levels(band), vdd)
            for k, level in enumerate(levels):
                lines += [f"alter vctl dc={level:.6g}", f"alter vint dc={level:.6g}", "op",
                          f'echo "{mode}_vctl_b{band}_{k} = $&i(vctl)"',
                          f'echo "{mode}_vint_b{band}_{k} = $&i(vint)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakages(folder, header, cells, vdd, bands, levels):
    """Per mode and node, a row of currents over the levels for every band, on a line in the
    band through the bands run."""
    log, cpu = spice.run(leakage_deck(header, cells, vdd, bands, levels), folder, "leakage")
    names = [f"{mode}_{node}_b{band}_{k}" for mode in ("lock", "deep") for node in ("vctl", "vint")
             for band in bands for k in range(len(levels))]
    values = spice.figures(log, names)
    found = {}
    for mode in ("lock", "deep"):
        for node in ("vctl", "vint"):
            rows = np.array([[values[f"{mode}_{node}_b{band}_{k}"] for k in range(len(levels))]
                             for band in bands])
            found[f"{mode}_leakage_{node}_a"] = [
                [float(np.interp(band, list(bands), rows[:, k])) for k in range(len(levels))]
                for band in range(BANDS)]
    return found, cpu


# the preset's step: the dac driving the filter with the preset on

# an 8 LSB step up at PRESET_STEP_AT and back a span later, mid-window
PRESET_CODES = (12, 20)
PRESET_STEP_AT = 20e-9
PRESET_SPAN = 600e-9
# every leg hangs on the dac in every band, so the step moves little with the band (60.9, 61.5
# and 62.9 ns in bands 0, 3 and 7 at tt); the bands between take a line through their capacitance
PRESET_BANDS = (0, 7)
PRESET_MAX_STEP = 2e-9
# the fit takes vint's error from the step down to this fraction of an LSB
PRESET_FIT_FLOOR_LSB = 1 / 8
PRESET_SETTLE_LSB = 1 / 4
# the level a step settles to, from the end of its span
PRESET_FINAL_S = 10e-9


def preset_deck(header, cells, vdd, bands):
    """The dac driving vctl and vint through the preset, an 8 LSB code step up and back,
    with the off legs on the dac, the pump off and the converter's gates on vctl."""
    low, high = PRESET_CODES
    t_up = PRESET_STEP_AT
    t_down = PRESET_STEP_AT + PRESET_SPAN
    lines = ["preset step of the dac into the filter", f".include {header}", cells,
             netlist.vco_open(cells), f"vdd vdd 0 {vdd}", "* static pins through 1 kohm"]
    for pin, level in {**band_levels(0), "osc_en": 1, "cp_en": 0, "up": 0, "upb": 1, "dn": 0,
                       "dnb": 1, "preset": 1, "en": 1, "hold": 0}.items():
        lines += static_pin(pin, level, vdd)
    lines += ["* code steps through 1 kohm, 100 ps edges"]
    for k, (a, b) in enumerate(zip(oscillator.bits(low, 5), oscillator.bits(high, 5))):
        va, vb = vdd * a, vdd * b
        lines += [f"v_code{k} src_code{k} 0 pwl(0 {va} {t_up:.6g} {va} {t_up + 100e-12:.6g} {vb} "
                  f"{t_down:.6g} {vb} {t_down + 100e-12:.6g} {va})",
                  f"r_code{k} src_code{k} code{k} {R_STATIC:g}"]
    lines += [
        f"vring vring 0 {RING_LOAD * vdd:.5g}",
        "* dut",
        "xdac code0 code1 code2 code3 code4 en hold dac vdd 0 dac",
        "xfilter vctl vint dac band0 band1 band2 preset vdd 0 filter",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vring 0 vco_open",
        "cwire vctl 0 5f", "cwire_int vint 0 5f", "cwire_dac dac 0 5f",
        ".options method=trap",
        ".control",
    ]
    for band in bands:
        lines += alter_pins(band_levels(band), vdd)
        lines += [f"tran 1n {t_down + PRESET_SPAN:.6g} 0 {PRESET_MAX_STEP:.3g}",
                  f"wrdata preset_b{band}.txt v(vint) v(vctl)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_settling(t, v, t_step, t_end, lsb_v):
    """Time constant and settling time of one preset step.

    The time constant is the least-squares slope of the log of the error, as
    a fraction of the step, through zero at the step, over the samples whose
    error lies between the step and PRESET_FIT_FLOOR_LSB. The level reached
    is the mean over the span's last PRESET_FINAL_S, less what an exponential
    of that time constant still has to go there, found in a few rounds. The
    settling time is the last time the error exceeds PRESET_SETTLE_LSB.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise measure.MeasureError("preset record vectors differ or are not finite")
    if t[0] > t_step or t[-1] < t_end * (1 - 1e-9):
        raise measure.MeasureError("preset record does not cover the step")
    start = float(np.interp(t_step, t, v))
    tail = (t >= t_end - PRESET_FINAL_S) & (t <= t_end)
    reached = float(np.mean(v[tail]))
    if abs(reached - start) < 4 * lsb_v:
        raise measure.MeasureError(f"preset step of {(reached - start) / lsb_v:.2f} LSB, under 4")
    span = (t > t_step) & (t <= t_end)
    ts = t[span] - t_step
    final = reached
    for _ in range(4):
        step = final - start
        error = (final - v[span]) / step
        fit = (error > PRESET_FIT_FLOOR_LSB * lsb_v / abs(step)) & (error <= 1)
        if np.count_nonzero(fit) < 10:
            raise measure.MeasureError("preset step has fewer than ten points to fit")
        tau = float(-np.sum(ts[fit] ** 2) / np.sum(ts[fit] * np.log(error[fit])))
        if not 0 < tau < (t_end - t_step) / 4:
            raise measure.MeasureError(f"preset step did not settle within its span (tau {tau:.3g} s)")
        left = math.exp(-(t_end - PRESET_FINAL_S / 2 - t_step) / tau)
        final = reached + (reached - start) * left / (1 - left)
    outside = np.nonzero(np.abs(error * step) > PRESET_SETTLE_LSB * lsb_v)[0]
    settle = float(ts[outside[-1]]) if outside.size else 0.0
    return tau, settle


def preset_steps(folder, header, cells, vdd, bands, lsb_v):
    """Per band, the slower of the up and down steps' time constants for vctl and vint, and
    vint's slower settling time."""
    _, cpu = spice.run(preset_deck(header, cells, vdd, bands), folder, "preset")
    found = {}
    spans = [(PRESET_STEP_AT, PRESET_STEP_AT + PRESET_SPAN),
             (PRESET_STEP_AT + PRESET_SPAN, PRESET_STEP_AT + 2 * PRESET_SPAN)]
    for band in bands:
        data = spice.read_wrdata(Path(folder) / f"preset_b{band}.txt", ["vint", "vctl"])
        entry = {}
        for node in ("vint", "vctl"):
            fits = [step_settling(data["time"], data[node], a, b, lsb_v) for a, b in spans]
            entry[f"tau_{node}_s"] = max(f[0] for f in fits)
            entry[f"settle_{node}_s"] = max(f[1] for f in fits)
        found[band] = entry
    return found, cpu


def preset_taus(presets, capacitance_f, node):
    """Every band's preset time constant on a line through the measured bands' capacitance."""
    measured = sorted(presets, key=lambda band: capacitance_f[band])
    return [float(np.interp(capacitance_f[band], [capacitance_f[b] for b in measured],
                            [presets[b][f"tau_{node}_s"] for b in measured]))
            for band in range(BANDS)]


# pfd and divider

def falling_pwl(edges, high_s, vdd):
    """Source falling at each edge for high_s; the kit inverter makes it a rising input edge."""
    points = [(0.0, vdd)]
    for e in edges:
        points += [(e, vdd), (e + 100e-12, 0.0), (e + high_s, 0.0), (e + high_s + 100e-12, vdd)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def pfd_drive(vdd, ref_edges, fb_edges, high_s, vctl_v, i_branch_a):
    """Inputs, rst, the pump as the PFD's load into a held vctl, and late's load."""
    return [
        "* reference and feedback, 100 ps edges through 50 ohm and a kit inverter",
        f"vref_src ref_src 0 {falling_pwl(ref_edges, high_s, vdd)}", "rref ref_src ref_drv 50",
        "xref_inv ref_drv 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        f"vfb_src fb_src 0 {falling_pwl(fb_edges, high_s, vdd)}", "rfb fb_src fb_drv 50",
        "xfb_inv fb_drv 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
        "* rst clears the flops for the first nanosecond",
        f"vrst_src rst_src 0 pwl(0 0 1n 0 1.1n {vdd})", "rrst rst_src rst_drv 50",
        "xrst_inv rst_drv 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2",
        "* dut loaded by the pump's switches",
        "xpfd ref fb rst up upb dn dnb late vdd 0 pfd",
        "xpump up upb dn dnb en vctl ipump vdd 0 pump",
        *static_pin("en", 1, vdd), f"vctl vctl 0 {vctl_v:.5g}", f"ipump ipump 0 {i_branch_a:.5g}",
        "cwire_up up 0 5f", "cwire_upb upb 0 5f", "cwire_dn dn 0 5f", "cwire_dnb dnb 0 5f",
        "* lock logic input on late",
        "xlate late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1", "cwire_late late 0 5f",
    ]


def pfd_run_lines(title, header, cells, vdd, drive, tran, record):
    """A deck of the PFD into the pump: its drive, one transient and what it records."""
    return [title, f".include {header}", cells, netlist.driver_cells(), f"vdd vdd 0 {vdd}", *drive,
            ".options method=trap", ".control", tran, f"wrdata {record}", ".endc", ".end"]


def pfd_deck(header, vdd, cells):
    """The PFD on its real-edged inputs, one reference cycle per feedback offset."""
    ref_edges = [PFD_FIRST_EDGE + k * PFD_PERIOD for k in range(len(PFD_OFFSETS))]
    fb_edges = [e + o for e, o in zip(ref_edges, PFD_OFFSETS)]
    stop = ref_edges[-1] + PFD_PERIOD * 0.75
    lines = pfd_run_lines("pfd reset delay and late threshold", header, cells, vdd,
                          pfd_drive(vdd, ref_edges, fb_edges, PFD_PERIOD / 2, vdd / 2, 30e-6),
                          f"tran 10p {stop:.6g} 0 20p", "pfd.txt v(ref) v(fb) v(up) v(dn) v(late)")
    return "\n".join(lines) + "\n", ref_edges


def pulse_widths(t, v, vdd):
    rise = measure.crossings(t, v, vdd / 2, True, 0.1 * vdd)
    fall = measure.crossings(t, v, vdd / 2, False, 0.1 * vdd)
    pulses = []
    for r in rise:
        later = fall[fall > r]
        if later.size:
            pulses.append((r, later[0]))
    return pulses


def pfd_timing(data, vdd, ref_edges, offsets):
    """Reset delay from the cycles with no offset, late threshold from the others.

    The reset delay is the time from the later of up and dn rising to the
    first of them falling. The late threshold is in the model's terms, the
    offset at the inputs at which late's peak crosses half the supply plus
    the reset delay, interpolated between the cycles that straddle it: the
    model raises late once |offset| + reset delay passes it. The outputs'
    own widths would not serve, since the output pairs skew their edges on
    purpose (up's and dn's 50 % widths differ by about 180 ps at tt).
    """
    t = data["time"]
    up = pulse_widths(t, data["up"], vdd)
    dn = pulse_widths(t, data["dn"], vdd)
    delays, widths, peaks = [], [], []
    for k, (edge, offset) in enumerate(zip(ref_edges, offsets)):
        if k == 0:
            continue
        lo, hi = edge - 2e-9, edge + 4e-9

        def inside(pulses):
            found = [p for p in pulses if lo <= p[0] <= hi]
            if len(found) != 1:
                raise measure.MeasureError(f"pfd cycle {k} gave {len(found)} pulses on an output")
            return found[0]

        u, d = inside(up), inside(dn)
        if offset == 0:
            delays.append(min(u[1], d[1]) - max(u[0], d[0]))
            continue
        long = u if offset > 0 else d
        keep = (t >= long[0]) & (t <= long[1] + 1e-9)
        widths.append(abs(offset))
        peaks.append(float(np.max(data["late"][keep])))
    if not delays:
        raise measure.MeasureError("pfd run gave no reset delay")
    widths = list(np.asarray(widths) + np.mean(delays))
    order = np.argsort(widths)
    w = np.asarray(widths)[order]
    p = np.asarray(peaks)[order]
    above = np.nonzero(p >= vdd / 2)[0]
    if above.size == 0 or above[0] == 0 or np.any(p[above[0]:] < vdd / 2):
        raise measure.MeasureError("pfd's late does not rise at one pulse width within the cycles run")
    k = above[0]
    threshold = np.interp(vdd / 2, [p[k - 1], p[k]], [w[k - 1], w[k]])
    return float(np.mean(delays)), float(threshold)


def divider_deck(header, cells, vdd):
    period = 1 / DIVIDER_IN_HZ
    release = 2.05 * period
    stop = release + (DIVIDER_OUTPUTS + 1.5) * DIVIDER_N * period
    edge = 40e-12
    pins = {f"n{k}": b for k, b in enumerate(oscillator.bits(DIVIDER_N, 5))}
    lines = ["divider delay", f".include {header}", cells, netlist.driver_cells(), f"vdd vdd 0 {vdd}",
             "* input clock through two kit inverters",
             f"vclk clk0 0 pulse(0 {vdd} {period / 2:.6g} {edge:.3g} {edge:.3g} "
             f"{period / 2 - edge:.6g} {period:.6g})",
             "xi1 clk0 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2",
             "xi2 clk1 0 0 vdd vdd in sky130_fd_sc_hd__inv_2",
             "* reset released after an input falling edge",
             f"vrst rst0 0 pwl(0 {vdd} {release:.6g} {vdd} {release + edge:.6g} 0)",
             "xr1 rst0 0 0 vdd vdd rst1 sky130_fd_sc_hd__inv_2",
             "xr2 rst1 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2"]
    for pin, level in pins.items():
        lines += static_pin(pin, level, vdd)
    lines += ["xdivider in out n0 n1 n2 n3 n4 rst vdd 0 divider",
              "* pfd input, logic and wire",
              "xl1 out 0 0 vdd vdd out_seen sky130_fd_sc_hd__inv_2", "cl out 0 10f",
              ".options method=trap",
              ".control", f"tran {period / 50:.4g} {stop:.6g}", "wrdata divider.txt v(in) v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", release


def divider_delay(data, vdd, release):
    """Delay from the input's rising edge to each output rising edge, and the count between."""
    t = data["time"]
    inputs = measure.crossings(t, data["in"], vdd / 2, True, 0.1 * vdd)
    outputs = measure.crossings(t, data["out"], vdd / 2, True, 0.1 * vdd)
    outputs = outputs[outputs > release]
    if outputs.size < 2:
        raise measure.MeasureError("divider gave fewer than two output edges")
    delays = []
    for out in outputs:
        before = inputs[inputs < out]
        if before.size == 0:
            raise measure.MeasureError("divider output edge before any input edge")
        delays.append(out - before[-1])
    if max(delays) > 0.5 / DIVIDER_IN_HZ:
        raise measure.MeasureError("divider delay is not well inside one input period")
    counts = [int(np.count_nonzero((inputs > a) & (inputs <= b))) for a, b in zip(outputs[:-1], outputs[1:])]
    if any(c != DIVIDER_N for c in counts):
        raise measure.MeasureError(f"divider counted {counts}, not {DIVIDER_N}")
    return float(np.mean(delays))


def pfd_and_divider(folder, header, cells, vdd):
    text, ref_edges = pfd_deck(header, vdd, cells)
    _, cpu = spice.run(text, folder, "pfd")
    data = spice.read_wrdata(Path(folder) / "pfd.txt", ["ref", "fb", "up", "dn", "late"])
    t_reset, late = pfd_timing(data, vdd, ref_edges, PFD_OFFSETS)
    text, release = divider_deck(header, cells, vdd)
    _, used = spice.run(text, folder, "divider")
    data = spice.read_wrdata(Path(folder) / "divider.txt", ["in", "out"])
    return t_reset, late, divider_delay(data, vdd, release), cpu + used


# charge per comparison

def charge_windows(offsets, first_edge=CHARGE_FIRST_EDGE, period=CHARGE_PERIOD,
                   lead=CHARGE_LEAD, tail_span=CHARGE_TAIL_SPAN):
    """Reference edges and reading windows of the comparisons at the offsets given.

    A first comparison at the first offset only wakes the flops. Returns
    every reference edge, that one's included, and each read comparison's
    window (start, end).
    """
    offsets = [offsets[0], *offsets]
    refs, windows = [], []
    start = first_edge - lead - max(-offsets[0], 0.0)
    for offset in offsets:
        ref = start + lead + max(-offset, 0.0)
        end = start + period + tail_span * abs(offset)
        refs.append(ref)
        windows.append((start, end))
        start = end
    return refs, windows[1:]


def charge_deck(header, cells, vdd, vctl_v, i_branch_a, offsets=CHARGE_OFFSETS):
    """The PFD into the pump at a held vctl, one comparison per reference period.

    The pump's bias comes from a source at the pump branch's current at that
    vctl, and i(vctl) is the current the pump delivers into vctl. Returns the
    deck and the read comparisons' windows.
    """
    refs, windows = charge_windows(offsets)
    fb_edges = [r + o for r, o in zip(refs, (offsets[0], *offsets))]
    # past the last window's end, which the record must hold
    stop = windows[-1][1] + CHARGE_LEAD
    lines = pfd_run_lines("charge per comparison against offset", header, cells, vdd,
                          pfd_drive(vdd, refs, fb_edges, CHARGE_PERIOD / 2, vctl_v, i_branch_a),
                          f"tran 10p {stop:.6g} 0 {CHARGE_MAX_STEP:.3g}",
                          "charge.txt v(ref) v(fb) v(up) v(dn) i(vctl)")
    return "\n".join(lines) + "\n", windows


def window_integral(t, y, lo, hi):
    """Trapezoidal integral of y over [lo, hi], with the ends interpolated."""
    inside = (t > lo) & (t < hi)
    tk = np.r_[lo, t[inside], hi]
    yk = np.r_[np.interp(lo, t, y), y[inside], np.interp(hi, t, y)]
    return float(np.sum(0.5 * (yk[1:] + yk[:-1]) * np.diff(tk)))


def comparison_charges(data, vdd, windows, i_pump_a):
    """Offset at the PFD's inputs and charge into vctl of each comparison.

    Each window must hold one reference edge, one feedback edge and one
    pulse on each of up and dn, and end with the current settled; the
    charge is i(vctl) integrated over it.
    """
    t = data["time"]
    ref = measure.crossings(t, data["ref"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, data["fb"], vdd / 2, True, 0.1 * vdd)
    up = [p[0] for p in pulse_widths(t, data["up"], vdd)]
    dn = [p[0] for p in pulse_widths(t, data["dn"], vdd)]
    offsets, charges = [], []
    for k, (lo, hi) in enumerate(windows):
        if lo < t[0] or hi > t[-1]:
            raise measure.MeasureError(f"comparison {k} lies outside the record")
        counts = [int(np.count_nonzero((np.asarray(x) >= lo) & (np.asarray(x) < hi)))
                  for x in (ref, fb, up, dn)]
        if counts != [1, 1, 1, 1]:
            raise measure.MeasureError(f"comparison {k} gave {counts} reference, feedback, up and "
                                       "dn edges, not one each")
        r = ref[(ref >= lo) & (ref < hi)][0]
        f = fb[(fb >= lo) & (fb < hi)][0]
        tail = window_integral(t, np.abs(data["i_vctl"]), hi - CHARGE_TAIL, hi) / CHARGE_TAIL
        if tail > CHARGE_SETTLED * i_pump_a:
            raise measure.MeasureError(f"comparison {k} had not settled by the next one "
                                       f"({tail * 1e9:.3g} na at its end)")
        offsets.append(f - r)
        charges.append(window_integral(t, data["i_vctl"], lo, hi))
    return np.array(offsets), np.array(charges)


def charge_zero(offsets_s, per_pump_s):
    """Offset of zero charge, interpolated at the curve's one sign change."""
    e = np.asarray(offsets_s, float)
    q = np.asarray(per_pump_s, float)
    if e.size < 3 or e.shape != q.shape or not np.all(np.isfinite(q)) or np.any(np.diff(e) <= 0):
        raise measure.MeasureError("charge curve needs three or more finite points on rising offsets")
    changes = np.nonzero(np.diff(np.sign(q)) != 0)[0]
    if changes.size != 1 or q[changes[0] + 1] < q[changes[0]]:
        raise measure.MeasureError(f"charge crosses zero {changes.size} times, not once rising")
    k = changes[0]
    return float(np.interp(0.0, q[k:k + 2], e[k:k + 2]))


def charge_slope(offsets_s, per_pump_s, centre_s, span_s=CHARGE_SLOPE_SPAN):
    """Least-squares slope of charge over I_pump against offset within span of centre."""
    e = np.asarray(offsets_s, float)
    q = np.asarray(per_pump_s, float)
    keep = np.abs(e - centre_s) <= span_s + 1e-15
    if np.count_nonzero(keep) < 4:
        raise measure.MeasureError(f"fewer than four comparisons within {span_s * 1e12:.0f} ps of "
                                   f"{centre_s * 1e12:.0f} ps")
    return float(np.polyfit(e[keep], q[keep], 1)[0])


def charge_curve(folder, header, cells, vdd, vctl_v, i_branch_a, i_pump_a):
    text, windows = charge_deck(header, cells, vdd, vctl_v, i_branch_a)
    _, cpu = spice.run(text, folder, "charge")
    data = spice.read_wrdata(Path(folder) / "charge.txt", ["ref", "fb", "up", "dn", "i_vctl"])
    offsets, charges = comparison_charges(data, vdd, windows, i_pump_a)
    order = np.argsort(offsets)
    return offsets[order], charges[order] / i_pump_a, cpu


# the ring mirror's pole

def mirror_deck(header, cells, vdd, points):
    """The converter into the ring supply source, a small vctl step at one point per band.

    The source stands for the running ring, whose supply node adds its own
    capacitance. With the ring running (schematic, tt) the fitted time
    constant of its frequency was 2.44 ns in band 3 at the N = 16 lock point
    and 3.19 ns in band 0 mid-window, against 2.43 and 3.31 ns into the source.
    """
    lines = converter_head("ring mirror's step response per band", header, cells, vdd)
    lines += [
        "* control voltage, its step and the ring load",
        f"vbase vctl_base 0 {points[0]:.5g}",
        f"vstep vctl vctl_base pwl(0 0 {MIRROR_STEP_AT:.4g} 0 {MIRROR_STEP_AT + 100e-12:.4g} "
        f"{MIRROR_STEP_V:.4g})",
        f"vring vring 0 {RING_LOAD * vdd:.5g}",
        "* dut, the pump's bias diode loads the pump branch",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vring 0 vco_open",
        "cwire vctl 0 5f",
        ".options method=trap",
        ".control",
    ]
    for band, vctl in enumerate(points):
        lines += alter_pins(band_levels(band), vdd)
        lines += [f"alter vbase dc={vctl:.6g}",
                  f"tran 50p {MIRROR_STEP_AT + MIRROR_RECORD:.4g} 0 100p",
                  f"wrdata mirror_b{band}.txt i(vring)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_tau(t, y, t_step, delay=MIRROR_FIT_DELAY):
    """Time constant of one exponential fitted to a step response from delay after the step.

    The record must hold a settled level before the step, a step of a
    thousandth of that level or more, and a tail that settles within it.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    before = y[t < t_step]
    keep = t >= t_step + delay
    if before.size < 3 or np.count_nonzero(keep) < 10 or not np.all(np.isfinite(y)):
        raise measure.MeasureError("step record needs points before the step and ten after it")
    tk, yk = t[keep] - t_step, y[keep]
    base = float(np.mean(before[before.size // 2:]))
    final_guess = float(np.mean(yk[-max(3, yk.size // 10):]))
    if abs(final_guess - base) < 1e-3 * max(abs(base), abs(final_guess), 1e-30):
        raise measure.MeasureError("record shows no step")
    gap = np.abs(yk - final_guess)
    below = np.nonzero(gap <= gap[0] / np.e)[0]
    tau_guess = float(tk[below[0]]) if below.size else float(tk[-1])

    def misfit(x):
        final, amplitude, log_tau = x
        return (final + amplitude * np.exp(-tk / np.exp(log_tau)) - yk) / (final_guess - base)

    fit = least_squares(misfit, [final_guess, yk[0] - final_guess, np.log(max(tau_guess, 1e-12))],
                        xtol=1e-12, ftol=1e-12)
    tau = float(np.exp(fit.x[2]))
    if tau > tk[-1] / 4:
        raise measure.MeasureError(f"step response did not settle within its record (tau {tau:.3g} s)")
    if np.sqrt(np.mean(fit.fun ** 2)) > 0.05:
        raise measure.MeasureError("step response does not fit one exponential")
    return tau


def mirror_taus(folder, header, cells, vdd, points):
    _, cpu = spice.run(mirror_deck(header, cells, vdd, points), folder, "mirror")
    taus = []
    for band in range(len(points)):
        data = spice.read_wrdata(Path(folder) / f"mirror_b{band}.txt", ["i_ring"])
        taus.append(step_tau(data["time"], data["i_ring"], MIRROR_STEP_AT + 100e-12))
    return taus, cpu


# loop figures

def worst_bandwidth(values_hz):
    """The bandwidth farthest from the target on a log scale."""
    values = np.asarray(values_hz, float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise measure.MeasureError("bandwidths must be positive and finite")
    return float(values[np.argmax(np.abs(np.log(values / TARGET_BW)))])


def loop_figures(params, model, n_values=(8, 16)):
    """Bandwidth and peaking over every band that calibration can choose for each N."""
    result = {}
    for n in n_values:
        bands = model.reachable_bands(params, n)
        if not bands:
            raise measure.MeasureError(f"no band reaches N = {n}")
        found = {band: model.bandwidth_peaking(params, band, n) for band in bands}
        bw = [found[b][0] for b in bands]
        chosen = model.calibration_band(params, n)
        result[f"bw_n{n}_mhz"] = worst_bandwidth(bw) / 1e6
        result[f"bw_n{n}_min_mhz"] = min(bw) / 1e6
        result[f"bw_n{n}_max_mhz"] = max(bw) / 1e6
        result[f"peaking_n{n}_db"] = max(found[b][1] for b in bands)
        result[f"bands_n{n}"] = len(bands)
        result[f"band_n{n}_cal"] = chosen
        if chosen in found:
            result[f"bw_n{n}_cal_mhz"] = found[chosen][0] / 1e6
            result[f"peaking_n{n}_cal_db"] = found[chosen][1]
        for band in bands:
            result[f"bw_n{n}_b{band}_mhz"] = found[band][0] / 1e6
            result[f"peaking_n{n}_b{band}_db"] = found[band][1]
    return result


# standby: the dac's hold

HOLD_POINTS = ((0, 0), (7, 31))
# refresh periods of hold in the model's own hold runs: the drift rate is read over the last
# periods before the wake, past the entry's first period
HOLD_PERIODS = 6


def hold_runs(folder, header, cells, vdd):
    """The hold deck in band 0 at code 0 and band 7 at code 31, for the hold the model takes.

    The runs are the hold bench's deck over HOLD_PERIODS refresh periods, not
    its 10 ms, each with its wake. Every band takes the faster of the two
    measured drift rates, with its sign, because the two runs bound the
    window and no band was run between them. The refresh kick and the wake
    step are taken in each band on a line through the two runs' values.
    """
    from ragwort import hold

    period = hold.read_constants()["RefreshPeriod"]
    runs = {}
    cpu = 0.0
    for band, code in HOLD_POINTS:
        runs[band] = hold.run(folder, header, cells, vdd, band, code,
                              hold_cycles=HOLD_PERIODS * period)
        cpu += runs[band]["cpu_s"]
    rate = max((r["drift_rate_v_per_s"] for r in runs.values()), key=abs)
    measured = sorted(runs)
    per_band = {}
    for key in ("kick_v", "wake_step_v"):
        per_band[key] = list(map(float, np.interp(range(BANDS), measured,
                                                  [runs[b][key] for b in measured])))
    figures = {}
    for band, r in runs.items():
        figures[f"hold_rate_b{band}_uv_per_us"] = r["drift_rate_v_per_s"]
        figures[f"refresh_kick_b{band}_lsb"] = r["kick_v"] / hold.lsb_v(vdd)
        figures[f"wake_step_b{band}_lsb"] = r["wake_step_v"] / hold.lsb_v(vdd)
    return {"hold_drift_v_s": [float(rate)] * BANDS, "refresh_kick_v": per_band["kick_v"],
            "wake_step_v": per_band["wake_step_v"]}, figures, cpu


# the whole measurement

def measure_blocks(folder, header, cells, vdd, corner, temp_c, lock_n=16, standby=True):
    """Every parameter of the loop model at this corner, and the CPU seconds spent.

    The pump's mismatch and the charge per comparison are read at the lock
    point of lock_n, and the mirror's pole at each band's lock point for it.
    Without standby the hold deck is not run and the file's hold drift,
    refresh kick and wake step are null, so a model run that enters hold
    standby or enables the converter under the preset stops.
    """
    from ragwort import model

    folder = Path(folder)
    cpu = {}
    dac_v, dac_r, cpu["dac"] = dac_levels(folder, header, cells, vdd)
    window = (dac_v[0], dac_v[-1])
    sweeps, cpu["converter"] = converter_sweeps(folder, header, cells, vdd)
    curve, meeting_pct, cpu["ring"] = ring_curve(folder, header, cells, vdd, sweeps)
    f_of_i, span = frequency_of_current(curve)

    bands = []
    extra = {"ring_sweep": {k: list(map(float, v)) for k, v in curve.items()}, "i_ring_a": []}
    for band in range(BANDS):
        s = sweeps[band]
        vctl, f, keep = band_tuning(s, f_of_i, span, window, (GRID_LOW * vdd, GRID_HIGH * vdd))
        i_pump = 0.5 * (s["i_up_a"][keep] + s["i_dn_a"][keep])
        bands.append({"vctl_v": vctl, "f_hz": f, "i_pump_a": i_pump,
                      "i_branch_a": s["i_branch_a"][keep], "i_ring_a": s["i_ring_a"][keep],
                      "v_rs_v": s["v_rs_v"][keep],
                      "mismatch": (s["i_up_a"][keep] - s["i_dn_a"][keep]) / i_pump})

    bias = float(dac_v[CODES // 2])
    levels = [float(dac_v[c]) for c in LEAKAGE_CODES]
    elements, leakage, cpu["filter"] = filter_and_leakage(folder, header, cells, vdd, range(BANDS),
                                                          bias, levels)
    t_reset, late, t_div, cpu["pfd_divider"] = pfd_and_divider(folder, header, cells, vdd)
    capacitance = [elements[band]["c_f"] for band in range(BANDS)]
    leakage_levels = [float(dac_v[c]) for c in LOCK_LEAKAGE_CODES]
    leaks, cpu["leakage"] = leakages(folder, header, cells, vdd, LOCK_LEAKAGE_BANDS, leakage_levels)
    lsb = float((dac_v[-1] - dac_v[0]) / (CODES - 1))
    presets, cpu["preset"] = preset_steps(folder, header, cells, vdd, PRESET_BANDS, lsb)
    hold = {"hold_drift_v_s": None, "refresh_kick_v": None, "wake_step_v": None}
    standby_figures = {}
    if standby:
        hold, standby_figures, cpu["hold"] = hold_runs(folder, header, cells, vdd)

    d = {
        "generator": "",
        "corner": corner, "vdd_v": vdd, "temp_c": temp_c, "f_ref_hz": F_REF,
        "dac_v": list(map(float, dac_v)), "dac_r_ohm": dac_r,
        "bands": [],
        "pump_mismatch": 0.0,
        "leakage_a": float(max((v for b in leakage.values() for v in b), key=abs)),
        "t_reset_s": t_reset, "divider_delay_s": t_div, "late_threshold_s": late,
        "preset_tau_vctl_s": preset_taus(presets, capacitance, "vctl"),
        "preset_tau_vint_s": preset_taus(presets, capacitance, "vint"),
        "leakage_levels_v": leakage_levels, **leaks, **hold,
    }
    for band, b in enumerate(bands):
        e = elements[band]
        d["bands"].append({"vctl_v": list(map(float, b["vctl_v"])), "f_hz": list(map(float, b["f_hz"])),
                           "i_pump_a": list(map(float, b["i_pump_a"])), "r_f_ohm": e["r_f_ohm"],
                           "c_f": e["c_f"], "c2_f": e["c2_f"]})
        extra["i_ring_a"].append(list(map(float, b["i_ring_a"])))
    params = tuning_params(d, model)

    # mismatch and charge at the lock point in the band calibration picks
    lock_band = model.calibration_band(params, lock_n)
    lock_vctl = model.lock_vctl(params, lock_band, lock_n * F_REF)
    if lock_vctl is None:
        raise measure.MeasureError(f"band {lock_band} can't reach N = {lock_n}")
    b = bands[lock_band]
    d["pump_mismatch"] = float(np.interp(lock_vctl, b["vctl_v"], b["mismatch"]))
    i_pump = float(np.interp(lock_vctl, b["vctl_v"], b["i_pump_a"]))
    i_branch = float(np.interp(lock_vctl, b["vctl_v"], b["i_branch_a"]))
    offsets, per_pump, cpu["charge"] = charge_curve(folder, header, cells, vdd, lock_vctl, i_branch,
                                                    i_pump)
    d["charge"] = {"offset_s": list(map(float, offsets)), "per_pump_s": list(map(float, per_pump)),
                   "vctl_v": lock_vctl, "i_pump_a": i_pump, "band": lock_band}

    # the mirror's pole at each band's lock point, mid-window where a band can't reach it
    mirror_points = []
    for band in range(BANDS):
        vctl = model.lock_vctl(params, band, lock_n * F_REF)
        mirror_points.append(float(dac_v[CODES // 2]) if vctl is None else vctl)
    taus, cpu["mirror"] = mirror_taus(folder, header, cells, vdd, mirror_points)
    d["mirror_tau_s"] = taus
    extra["filter_misfit"] = {str(k): v["misfit"] for k, v in elements.items()}
    extra["leakage_by_band_a"] = {str(k): list(map(float, v)) for k, v in leakage.items()}
    d["extra"] = extra
    summary = {"meeting_pct": meeting_pct, "ring_drift_pct": 100 * float(np.max(np.abs(curve["drift"]))),
               "bands": bands, "elements": elements, "leakage": leakage, "lock_band": lock_band,
               "lock_vctl": lock_vctl, "window": window, "f_span": span, "standby": standby_figures,
               "presets": presets}
    return d, summary, cpu


def tuning_params(d, model):
    """The model's parameters for calibration's band and the lock point, which read the tuning alone.

    The charge curve and the mirror's poles are measured at that point, so
    until then an ideal curve and no pole stand in for them.
    """
    ideal = list(np.linspace(-600e-12, 600e-12, 13))
    stand_in = {"offset_s": ideal, "per_pump_s": ideal, "vctl_v": d["dac_v"][CODES // 2],
                "i_pump_a": 1.0, "band": 0}
    return model.Params.from_dict({**d, "charge": stand_in, "mirror_tau_s": [1e-15] * BANDS})


def charge_figures(charge, pump_mismatch, t_reset_s):
    """Slope over I_pump about the zero of charge, the zero, and the zero's aim."""
    e = np.asarray(charge["offset_s"], float)
    q = np.asarray(charge["per_pump_s"], float)
    zero = charge_zero(e, q)
    return {"pfd_slope": charge_slope(e, q, zero),
            "pfd_slope_60ps": charge_slope(e, q, zero, CHARGE_NEAR_SPAN),
            "pfd_zero_ps": zero * 1e12,
            "pfd_zero_aim_ps": (abs(pump_mismatch) * t_reset_s + CHARGE_ZERO_ALLOWANCE) * 1e12,
            "charge_vctl_v": float(charge["vctl_v"])}


def mirror_figures(taus_s, lock_band):
    result = {f"mirror_tau_b{band}_ns": tau * 1e9 for band, tau in enumerate(taus_s)}
    result["mirror_tau_ns_max"] = max(taus_s) * 1e9
    result["mirror_tau_ns_lock"] = taus_s[lock_band] * 1e9
    return result


def parameter_figures(params_dict, summary, model):
    params = model.Params.from_dict(params_dict)
    result = {}
    low, high = summary["window"]
    result["dac_code0_v"] = low
    result["dac_code31_v"] = high
    result["dac_r_ohm"] = params.dac_r_ohm
    result["ring_bands_agree_pct"] = summary["meeting_pct"]
    result["ring_settle_drift_max_pct"] = summary["ring_drift_pct"]
    result["filter_misfit_max_pct"] = 100 * max(e["misfit"] for e in summary["elements"].values())
    # I_ring over the converter's pump branch in every band (the pump delivers 32/36 of that
    # branch), and kappa = dV(R_S)/dvctl at mid-window
    ratios = [b["i_ring_a"] / b["i_branch_a"] for b in summary["bands"]]
    result["b_window_min"] = float(min(r.min() for r in ratios))
    result["b_window_max"] = float(max(r.max() for r in ratios))
    b = summary["bands"][KAPPA_BAND]
    mid = float(params.dac_v[CODES // 2])
    result["kappa_mid"] = float(np.interp(mid, b["vctl_v"], np.gradient(b["v_rs_v"], b["vctl_v"])))
    for band in range(BANDS):
        b = summary["bands"][band]
        f_low = float(model.vco_frequency(params, band, low))
        f_high = float(model.vco_frequency(params, band, high))
        result[f"f_b{band}_c0_mhz"] = f_low / 1e6
        result[f"f_b{band}_c31_mhz"] = f_high / 1e6
        result[f"i_pump_b{band}_c0_ua"] = float(np.interp(low, b["vctl_v"], b["i_pump_a"])) * 1e6
        result[f"i_pump_b{band}_c31_ua"] = float(np.interp(high, b["vctl_v"], b["i_pump_a"])) * 1e6
        e = summary["elements"][band]
        result[f"r_f_b{band}_kohm"] = e["r_f_ohm"] / 1e3
        result[f"c_b{band}_pf"] = e["c_f"] * 1e12
        result[f"c2_b{band}_pf"] = e["c2_f"] * 1e12
    for n in (8, 16):
        band = model.calibration_band(params, n)
        vctl = model.lock_vctl(params, band, n * F_REF)
        if vctl is None:
            continue
        b = summary["bands"][band]
        i_ring = float(np.interp(vctl, b["vctl_v"], b["i_ring_a"]))
        k = float(model.vco_gain_hz_per_v(params, band, vctl))
        di = np.gradient(np.log(b["i_ring_a"]), b["vctl_v"])
        result[f"lock_n{n}_band"] = band
        result[f"lock_n{n}_vctl_v"] = vctl
        result[f"lock_n{n}_i_ring_ma"] = i_ring * 1e3
        result[f"lock_n{n}_i_pump_ua"] = float(model.pump_current(params, band, vctl)) * 1e6
        result[f"lock_n{n}_k_vco_mhz_per_v"] = k / 1e6
        # alpha = d ln f / d ln I_ring at the lock point
        result[f"lock_n{n}_alpha"] = k / (n * F_REF) / float(np.interp(vctl, b["vctl_v"], di))
        result[f"lock_n{n}_mismatch_pct"] = 100 * float(np.interp(vctl, b["vctl_v"], b["mismatch"]))
    worst = max((abs(m) for b in summary["bands"] for v, m in zip(b["vctl_v"], b["mismatch"])
                 if low <= v <= high), default=float("nan"))
    result["mismatch_window_max_pct"] = 100 * worst
    result["pump_mismatch_pct"] = 100 * params.pump_mismatch
    result["leakage_na"] = params.leakage_a * 1e9
    for mode in ("lock", "deep"):
        for node in ("vctl", "vint"):
            values = np.asarray(params_dict[f"{mode}_leakage_{node}_a"], float)
            result[f"{mode}_leakage_{node}_na"] = float(values.flat[np.argmax(np.abs(values))]) * 1e9
    for band, preset in summary["presets"].items():
        result[f"preset_tau_vint_b{band}_ns"] = preset["tau_vint_s"] * 1e9
        result[f"preset_tau_vctl_b{band}_ns"] = preset["tau_vctl_s"] * 1e9
        result[f"preset_settle_b{band}_ns"] = preset["settle_vint_s"] * 1e9
    result["t_reset_ps"] = params.t_reset_s * 1e12
    result["late_threshold_ps"] = params.late_threshold_s * 1e12
    result["divider_delay_ps"] = params.divider_delay_s * 1e12
    result.update(charge_figures(params_dict["charge"], params.pump_mismatch, params.t_reset_s))
    # the slope that the model's loop gain takes, at the lock offset
    result["pfd_gain_lock"] = model.charge_gain(params)
    result.update(mirror_figures(params_dict["mirror_tau_s"], summary["lock_band"]))
    return result


def oscillator_check(folder, header, cells_behavioural, vdd, params, model, points):
    """Direct oscillator runs at (band, code) points against the parameter file's f(vctl)."""
    result = {}
    cpu = 0.0
    worst = 0.0
    for band, code in points:
        vctl = float(params.dac_v[code])
        predicted = float(model.vco_frequency(params, band, vctl))
        point = oscillator.run_point(folder, header, band, vctl=vctl, vdd=vdd, f_guess=predicted)
        cpu += point["cpu_s"]
        error = 100 * (predicted / point["f_hz"] - 1)
        result[f"check_b{band}_c{code}_mhz"] = point["f_hz"] / 1e6
        result[f"check_b{band}_c{code}_error_pct"] = error
        worst = max(worst, abs(error))
    result["check_error_max_pct"] = worst
    return result, cpu


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def setup(corner_name, folder_arg, bench):
    """Corner settings, run folder, vdd, header and cells for one bench run."""
    corner = settings(corner_name)
    folder = Path(folder_arg or netlist.ROOT / f"build/{bench}/{corner_name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
    return corner, folder, vdd, spice.corner_header(corner_name), netlist.cells_text()


def write_params(d, folder, command, extra_path=None):
    """Name the file's generator and cells, write params.json (and extra_path), return its path."""
    # the cells: the schematics, or the file the sign-off gives, named by its first comment line
    given = os.environ.get("SIGNOFF_NETLIST")
    cells_from = "the schematics"
    if given:
        first = Path(given).read_text().splitlines()[:1]
        cells_from = first[0].lstrip("* ").strip() if first and first[0].startswith("*") else given
    d["generator"] = f"generated by {command} on {cells_from}; do not edit"
    # the file holds what was measured; the model fills in what it defaults
    text = json.dumps(d, indent=1) + "\n"
    path = Path(folder) / "params.json"
    path.write_text(text)
    if extra_path:
        Path(extra_path).write_text(text)
    return path


def bench_command(script):
    return " ".join([f"python3 {script}", *map(shlex.quote, sys.argv[1:])])
