#!/usr/bin/env python3
"""Lock bench: the whole transistor loop at N = 16, from preset codes with a phase error, and in lock.

Two runs of the loop serve, because one run from preset that settles and then
gives the 10-cycle window at 200 steps a cycle without device bypass takes
several times the bench's CPU budget. The acquire run closes the loop from the
preset code with about 2 ns of error and gives locked, lock_time_us,
initial_error_ns and first_correction_sign. The window run starts closed at
the lock point that the calibration measured, runs at 200 steps a VCO cycle
with no device bypassed from its start, and gives spe_ps, dj_pp_ps,
window_drift_ps and the powers from its last 10 reference cycles. It starts
with the first compared edges aligned, and its first LEAD_CYCLES cycles let
the loop move to its static phase error; window_drift_ps shows what is left.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragwort import loopdeck, measure, netlist, oscillator, spice  # noqa: E402
from ragwort.corners import corners  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
T_VCO = T_REF / N
REF_DELAY = 5e-9
RELEASE_CYCLE = 2
# released 2.6 ns after a reference edge for about 2 ns of error at the first
# comparison, because the divider's count starts on the next ring edge
RELEASE_OFFSET = 2.6e-9
ACQUIRE_CYCLES = 28
LEAD_CYCLES = 4
WINDOW_CYCLES = 10
DRIFT_CYCLES = 3
COARSE_STEPS = 50
FINE_STEPS = 200
LOCK_WINDOW = 1e-9
LOCK_COUNT = 16
# the open-loop points and the window run release the divider here
DIVIDER_FREE = 3e-9
POINT_STOP = 28e-9
BAND_STOP = 20e-9
# guess of the oscillator's gain, which only places the lock points
GAIN_GUESS = 1.5e9
# the two lock points lie at least this far apart, so their frequency
# difference stands well above what one point's reading can be off
LOCK_POINT_SPAN = 2e-3
PROBES = ["v(ref)", "v(div_clk)", "v(clk_out)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctl)"]
COLUMNS = ["ref", "fb", "clk", "up", "dn", "vctl"]
NO_BYPASS = ".options method=trap klu bypass=0"
# runs that give no jitter or static phase error may bypass still devices
BYPASS = ".options method=trap klu bypass=1"


def control_waveforms(release_offset):
    """Pin levels of the acquire run, in the order of the CLOSE state."""
    return loopdeck.close_sequence(REF_DELAY + RELEASE_CYCLE * T_REF, release_offset, T_REF)


def open_waveforms():
    """Loop open at its lock point: preset off, pump off, PFD held, divider released."""
    waves = loopdeck.locked_levels()
    waves.update({"cp_en": [(0, 0)], "pfd_rst": [(0, 1)], "div_rst": [(0, 1), (DIVIDER_FREE, 0)]})
    return waves


def window_waveforms(pfd_free):
    """Loop closed from the start, divider released as in the open-loop points."""
    waves = loopdeck.locked_levels()
    waves.update({"div_rst": [(0, 1), (DIVIDER_FREE, 0)], "pfd_rst": [(0, 1), (pfd_free, 0)]})
    return waves


def band_waveforms():
    """The preset driving vctl from the DAC with the loop open, as in the band search."""
    return {"osc_en": [(0, 1)], "dac_en": [(0, 1)], "preset": [(0, 1)], "cp_en": [(0, 0)],
            "div_rst": [(0, 1)], "pfd_rst": [(0, 1)]}


def lock_voltage(initial):
    return {"xpll.vctl": initial, "xpll.vint": initial, "xpll.outp": 0}


def run_deck(folder, name, lines, steps, stop, probes, columns):
    deck = lines + [
        ".control",
        "save " + " ".join(probes),
        f"tran {T_VCO / steps:.4g} {stop:.6g}",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc", ".end",
    ]
    _, cpu = spice.run("\n".join(deck) + "\n", folder, name)
    return spice.read_wrdata(Path(folder) / f"{name}.txt", columns), cpu


def rising(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, True, 0.1 * vdd)


def dac_levels(folder, header, vdd, behavioural):
    """The DAC's output at every code, from one operating point a code."""
    pins = {f"code{k}": 0 for k in range(5)}
    pins["dac_en"] = 1
    lines = ["dac levels", f".include {header}", netlist.cells_text(behavioural), "vdd vdd 0 {vdd}"]
    for pin, level in pins.items():
        lines += loopdeck.static_pin(pin, level, vdd)
    lines += ["xdac code0 code1 code2 code3 code4 dac_en out vdd 0 dac", ".control"]
    for code in range(oscillator.CODES):
        for k, bit in enumerate(oscillator.bits(code, 5)):
            lines.append(f"alter v_code{k} dc = {vdd if bit else 0}")
        lines += ["op", "print v(out)"]
    lines += [".endc", ".end"]
    log, cpu = spice.run("\n".join(lines) + "\n", folder, "dac_levels")
    levels = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(out) =")]
    if len(levels) != oscillator.CODES:
        raise spice.SpiceError(f"dac levels run printed {len(levels)} of {oscillator.CODES} levels")
    return np.asarray(levels), cpu


def band_point(folder, header, band, vdd, behavioural):
    """Ring frequency at one band with the preset at code 16, loop open."""
    lines, _ = loopdeck.loop_deck(header, band, 16, N, vdd,
                                  loopdeck.pulse_reference(vdd, REF_DELAY, T_REF), band_waveforms(),
                                  options=BYPASS, behavioural=behavioural)
    data, cpu = run_deck(folder, f"band{band}", lines, COARSE_STEPS, BAND_STOP,
                         ["v(clk_out)"], ["clk"])
    edges = rising(data, "clk", vdd)
    edges = edges[edges > BAND_STOP / 2]
    if edges.size < 4:
        raise measure.MeasureError(f"ring at band {band} gave {edges.size} edges in the second half")
    return measure.frequency(edges), cpu


def open_point(folder, header, band, code, vctl, vdd, behavioural, name, steps=FINE_STEPS):
    """Ring frequency and divider edges with the loop open at vctl, at the window run's steps."""
    lines, _ = loopdeck.loop_deck(header, band, code, N, vdd,
                                  loopdeck.pulse_reference(vdd, REF_DELAY, T_REF), open_waveforms(),
                                  initial=lock_voltage(vctl), options=NO_BYPASS, behavioural=behavioural)
    data, cpu = run_deck(folder, name, lines, steps, POINT_STOP,
                         ["v(ref)", "v(div_clk)", "v(clk_out)", "v(xpll.vctl)"],
                         ["ref", "fb", "clk", "vctl"])
    clk = rising(data, "clk", vdd)
    clk = clk[clk > DIVIDER_FREE + 1e-9]
    fb = rising(data, "fb", vdd)
    fb = fb[fb > DIVIDER_FREE]
    ref = rising(data, "ref", vdd)
    if clk.size < N + 1 or fb.size < 1 or ref.size < 1:
        raise measure.MeasureError(f"open-loop point at {vctl:.4f} V gave too few edges")
    # one whole divider cycle, as the loop averages its periods over one
    return {"vctl": vctl, "f_hz": measure.frequency(clk[-N - 1:]), "fb": fb[0],
            "ref_lag": ref[0] - REF_DELAY, "cpu_s": cpu}


def search_band(frequency, target=F_TARGET):
    """Band by the logic's SAR at code 16, then the nearer of it and the next band."""
    band = 0
    for bit in (4, 2, 1):
        if frequency(band + bit) <= target:
            band += bit
    if band < oscillator.BANDS - 1 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band


def search_code(levels, v_lock):
    """Code by the logic's SAR on a frequency that rises with vctl: the last code at or
    below the lock voltage, or the next one where that is nearer."""
    below = np.nonzero(levels <= v_lock)[0]
    code = int(below[-1]) if below.size else 0
    if code < len(levels) - 1 and abs(levels[code + 1] - v_lock) < abs(levels[code] - v_lock):
        code += 1
    return code


def secant(first, second, target=F_TARGET):
    """Control voltage at target from two points on the tuning curve."""
    df = second["f_hz"] - first["f_hz"]
    if df == 0:
        raise measure.MeasureError("two lock points gave the same frequency")
    return first["vctl"] + (target - first["f_hz"]) * (second["vctl"] - first["vctl"]) / df


def calibrate(folder, header, vdd, behavioural, steps=FINE_STEPS):
    """Band, code, the preset's frequency and the lock point.

    The band comes from the SAR at code 16 with the loop open. The lock
    voltage comes from two open-loop points near 800 MHz at the window run's
    steps a cycle, and the code is the SAR's pick on that tuning line.
    """
    folder = Path(folder)
    levels, cpu = dac_levels(folder, header, vdd, behavioural)
    cache = {}

    def f_band(band):
        if band not in cache:
            cache[band] = band_point(folder, header, band, vdd, behavioural)
        return cache[band][0]

    band = search_band(f_band)
    cpu += sum(c for _, c in cache.values())
    guess = levels[16] + float(np.clip((F_TARGET - cache[band][0]) / GAIN_GUESS, -0.15, 0.15))
    first = open_point(folder, header, band, 16, guess, vdd, behavioural, "lock_point_a", steps)
    step = (F_TARGET - first["f_hz"]) / GAIN_GUESS
    step = np.copysign(max(abs(step), LOCK_POINT_SPAN), step)
    second = open_point(folder, header, band, 16, guess + step, vdd, behavioural, "lock_point_b",
                        steps)
    cpu += first["cpu_s"] + second["cpu_s"]
    v_lock = secant(first, second)
    code = search_code(levels, v_lock)
    slope = (second["f_hz"] - first["f_hz"]) / (second["vctl"] - first["vctl"])
    share = (v_lock - first["vctl"]) / (second["vctl"] - first["vctl"])
    return {"band": band, "code": code, "v_lock": v_lock, "v_preset": levels[code],
            "f_preset_hz": first["f_hz"] + (levels[code] - first["vctl"]) * slope,
            "fb": first["fb"] + share * (second["fb"] - first["fb"]),
            "ref_lag": first["ref_lag"], "cpu_s": cpu}


def acquire(folder, header, point, vdd, behavioural, release_offset):
    """The loop closed from the preset code with a phase error."""
    pfd_free = REF_DELAY + RELEASE_CYCLE * T_REF + T_REF / 2
    stop = pfd_free + ACQUIRE_CYCLES * T_REF + 2e-9
    lines, _ = loopdeck.loop_deck(header, point["band"], point["code"], N, vdd,
                                  loopdeck.pulse_reference(vdd, REF_DELAY, T_REF),
                                  control_waveforms(release_offset), options=BYPASS,
                                  behavioural=behavioural)
    data, cpu = run_deck(folder, "acquire", lines, COARSE_STEPS, stop, PROBES, COLUMNS)
    return data, cpu, pfd_free


def window_run(folder, header, point, vdd, behavioural, steps=FINE_STEPS):
    """The loop closed at its lock point, at 200 steps a cycle and no bypass from the start.

    The reference is placed so that its first compared edge meets the
    divider's first edge, as the open-loop points at the lock voltage put it.
    """
    fb_first = point["fb"]
    delay = (fb_first - point["ref_lag"]) % T_REF
    pfd_free = fb_first - T_REF / 2 + 0.3e-9
    if pfd_free <= DIVIDER_FREE:
        pfd_free += T_REF
    stop = pfd_free + (LEAD_CYCLES + WINDOW_CYCLES + 0.5) * T_REF + 1e-9
    lines, rails = loopdeck.loop_deck(header, point["band"], point["code"], N, vdd,
                                      loopdeck.pulse_reference(vdd, delay, T_REF),
                                      window_waveforms(pfd_free),
                                      initial=lock_voltage(point["v_lock"]), options=NO_BYPASS,
                                      behavioural=behavioural)
    currents = [f"i(v{rail})" for rail in rails]
    data, cpu = run_deck(folder, "window", lines, steps, stop, PROBES + currents,
                         COLUMNS + rails)
    return data, cpu, pfd_free, rails


def first_correction_sign(data, vdd, after):
    """+1 when the first pump action after the PFD's release shrinks the phase error."""
    t = data["time"]
    ref = measure.crossings(t, data["ref"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, data["fb"], vdd / 2, True, 0.1 * vdd)
    ref = ref[ref > after]
    fb = fb[fb > after - T_REF / 2]
    if ref.size == 0 or fb.size == 0:
        raise measure.MeasureError("no edges after the PFD's release")
    error = measure.phase_errors(ref[:1], fb, T_REF)[0]
    if not np.isfinite(error) or error == 0:
        raise measure.MeasureError("first comparison has no paired feedback edge")
    window = (t > ref[0] - T_REF / 2) & (t < ref[0] + T_REF / 2)
    up = np.trapezoid(data["up"][window], t[window])
    dn = np.trapezoid(data["dn"][window], t[window])
    if up == dn:
        raise measure.MeasureError("first comparison gave equal up and dn")
    return (1 if (up > dn) == (error > 0) else -1), error


def window_drift(errors, count=DRIFT_CYCLES):
    """Mean phase error of the last count cycles minus that of the first count cycles."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 2 * count or not np.all(np.isfinite(e)):
        raise measure.MeasureError(f"window drift needs {2 * count} or more paired phase errors")
    return float(np.mean(e[-count:]) - np.mean(e[:count]))


def acquire_figures(data, vdd, pfd_free):
    ref = rising(data, "ref", vdd)
    fb = rising(data, "fb", vdd)
    ref = ref[ref > pfd_free]
    errors = measure.phase_errors(ref, fb, T_REF)
    settled_at = measure.lock_point(errors, LOCK_WINDOW, LOCK_COUNT)
    sign, initial_error = first_correction_sign(data, vdd, pfd_free)
    result = {
        "acquired": int(settled_at is not None),
        "lock_time_us": (ref[settled_at] - pfd_free) * 1e6 if settled_at is not None else -1,
        "initial_error_ns": initial_error * 1e9,
        "first_correction_sign": sign,
    }
    return result, {"time": ref, "error": errors}


def window_figures(data, vdd, pfd_free, rails):
    t = data["time"]
    ref = rising(data, "ref", vdd)
    fb = rising(data, "fb", vdd)
    ref = ref[ref > pfd_free]
    errors = measure.phase_errors(ref, fb, T_REF)
    start = ref[0] + LEAD_CYCLES * T_REF - T_REF / 4
    inside = (ref >= start) & (ref <= start + (WINDOW_CYCLES + 0.5) * T_REF)
    if np.count_nonzero(inside) != WINDOW_CYCLES + 1:
        raise measure.MeasureError(f"window holds {np.count_nonzero(inside)} reference edges, "
                                   f"not {WINDOW_CYCLES + 1}")
    window_errors = errors[inside]
    window = (ref[inside][0], ref[inside][-1])
    clk = rising(data, "clk", vdd)
    clk = clk[(clk >= window[0]) & (clk <= window[1])]
    result = {
        "held": int(bool(np.all(np.abs(errors) <= LOCK_WINDOW))),
        "spe_ps": abs(measure.static_phase_error(window_errors)) * 1e12,
        "spe_signed_ps": measure.static_phase_error(window_errors) * 1e12,
        "dj_pp_ps": measure.tie_peak_to_peak(clk) * 1e12,
        "window_drift_ps": window_drift(window_errors) * 1e12,
        "window_start_error_ps": errors[0] * 1e12,
        "f_out_mhz": measure.frequency(clk) / 1e6,
        "vctl_v": float(np.mean(data["vctl"][(t >= window[0]) & (t <= window[1])])),
    }
    total = 0.0
    for rail in rails:
        p = -measure.mean_power(t, vdd + 0 * t, data[rail], *window)
        result[f"power_{rail[4:]}_mw"] = p * 1e3
        total += p
    result["power_mw"] = total * 1e3
    return result, {"time": ref, "error": errors}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", default="", help="blocks to stand in, comma separated")
    parser.add_argument("--release-offset", type=float, default=RELEASE_OFFSET)
    parser.add_argument("--fine-steps", type=int, default=FINE_STEPS,
                        help="steps a VCO cycle of the lock point and the window run")
    args = parser.parse_args()
    folder = Path(args.folder or netlist.ROOT / f"build/lock/{args.corner}").resolve()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    header = spice.corner_header(args.corner)

    point = calibrate(folder / "calibration", header, vdd, behavioural, args.fine_steps)
    acquired, cpu_acquire, acquire_free = acquire(folder, header, point, vdd, behavioural,
                                                  args.release_offset)
    held, cpu_window, window_free, rails = window_run(folder, header, point, vdd, behavioural,
                                                      args.fine_steps)
    result, acquire_trace = acquire_figures(acquired, vdd, acquire_free)
    in_lock, window_trace = window_figures(held, vdd, window_free, rails)
    result.update(in_lock)
    result["locked"] = int(result["acquired"] and result["held"])
    result.update({"band": point["band"], "code": point["code"],
                   "f_preset_mhz": point["f_preset_hz"] / 1e6, "v_lock_v": point["v_lock"],
                   "v_preset_v": point["v_preset"], "cpu_calibration_s": point["cpu_s"],
                   "cpu_acquire_s": cpu_acquire, "cpu_window_s": cpu_window,
                   "cpu_s": point["cpu_s"] + cpu_acquire + cpu_window})
    # the plot puts the window run after the acquire run on one time axis
    np.savez(folder / "lock_errors.npz",
             time=np.r_[acquire_trace["time"], window_trace["time"] + acquired["time"][-1]],
             error=np.r_[acquire_trace["error"], window_trace["error"]])
    np.savez_compressed(folder / "lock_waves.npz", **{f"settle_{k}": v for k, v in acquired.items()},
                        **{f"fine_{k}": v for k, v in held.items()})
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
