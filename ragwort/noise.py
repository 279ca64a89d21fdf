"""Random jitter of the locked loop, an estimate from device noise and simulated sensitivities.

ngspice's devices are silent in transient and it has no periodic noise
analysis, so no run here shows random jitter. The ring's phase noise comes
from its impulse sensitivity function, measured with small charge kicks in
one noiseless transient, applied to the device noise that `.noise` gives
with the ring frozen at bias points of its cycle (Hajimiri's form: white
noise through the ISF's rms, flicker through its mean, both with each
device's own noise modulation). The converter's, pump's and filter's noise
come from `.noise` at the lock point. The loop model shapes each source,
and the jitter is the phase noise integrated over the offset band.
"""

import json
from pathlib import Path

import numpy as np

from ragwort import measure, netlist, oscillator, spice
from ragwort.measure import MeasureError

BAND_HZ = (10e3, 25e6)
GRID_POINTS = 241
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e8
NOISE_POINTS_PER_DECADE = 4
WHITE_AT_HZ = 1e6

SNAPSHOTS = 16
KICKS_PER_NODE = 8
KICK_NODES = ("outp", "outn", "ap", "an", "vring")
CYCLES_PER_KICK = 5
SKIP_EDGES = 2
STEPS_PER_CYCLE = 100
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12
# small against a node's charge swing; vring holds far more capacitance than a ring node
KICK_CHARGE_C = {"outp": 3e-15, "outn": 3e-15, "ap": 3e-15, "an": 3e-15, "vring": 20e-15}
SETTLE_CYCLES = 30
SETTLE_MIN_S = 40e-9
MEASURE_CYCLES = 12
SOURCES = ("ring", "converter", "pump", "filter")


# integration

def check_spectrum(f_hz, values, name="spectrum"):
    f = np.asarray(f_hz, dtype=float)
    s = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise MeasureError(f"{name}: frequency and value must be equal arrays of two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError(f"{name}: frequency must be positive and rise strictly")
    if np.any(s < 0):
        raise MeasureError(f"{name}: a density can't be negative")
    return f, s


def integrate_density(f_hz, density, low_hz, high_hz):
    """Integral of a density over [low_hz, high_hz], a power law between points.

    The power law is exact for the flat, 1/f^2 and 1/f^3 stretches of phase
    noise, where a trapezoid on a log grid is not.
    """
    f, s = check_spectrum(f_hz, density)
    if not (f[0] <= low_hz < high_hz <= f[-1] * (1 + 1e-12)):
        raise MeasureError(f"spectrum from {f[0]:.4g} to {f[-1]:.4g} Hz does not cover the band")
    edges = np.unique(np.r_[low_hz, f[(f > low_hz) & (f < high_hz)], high_hz])
    level = np.exp(np.interp(np.log(edges), np.log(f), np.log(np.maximum(s, 1e-300))))
    level[np.interp(edges, f, s) == 0] = 0.0
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], level[:-1], level[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def rms_jitter_s(f_hz, l_per_hz, f_out_hz, band=BAND_HZ):
    """rms jitter of a clock at f_out_hz from its single-sideband phase noise L(f), linear."""
    if not (np.isfinite(f_out_hz) and f_out_hz > 0):
        raise MeasureError("output frequency must be positive")
    power = integrate_density(f_hz, l_per_hz, *band)
    return float(np.sqrt(2 * power) / (2 * np.pi * f_out_hz))


def phase_noise_from_time(s_x, f_out_hz):
    """L(f) from the one-sided density of the excess time, s^2/Hz."""
    return 0.5 * (2 * np.pi * f_out_hz) ** 2 * np.asarray(s_x, dtype=float)


# impulse sensitivity

def impulse_sensitivity(edges_s, kick_times_s, kick_charges_c, skip_edges=SKIP_EDGES):
    """Phase and time advance per coulomb of each kick, with the period.

    edges_s are the oscillator's rising edges from a little before the first
    kick to the end, one every cycle. The edges between kicks lie on one line
    of common period with an offset of their own, and the shift of that
    offset across a kick is the kick's effect. The first skip_edges edges
    after each kick are left out while the ring recovers its amplitude. The
    phase is the kick's time after the last rising edge, over the period.
    A kick that advances the edges gives a positive sensitivity.
    """
    edges = np.asarray(edges_s, dtype=float)
    kicks = np.asarray(kick_times_s, dtype=float)
    charges = np.asarray(kick_charges_c, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.shape != charges.shape:
        raise MeasureError("edges, kick times and charges must be one-dimensional, kicks and charges equal")
    if kicks.size == 0 or edges.size < 3:
        raise MeasureError("no kicks or too few edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks)) and np.all(np.isfinite(charges))):
        raise MeasureError("edges, kicks or charges not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges and kicks must rise strictly")
    if np.any(charges == 0):
        raise MeasureError("a kick needs a charge")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise MeasureError("every kick must lie between edges")

    window = np.searchsorted(kicks, edges)
    keep = np.ones(edges.size, bool)
    for k in range(1, kicks.size + 1):
        inside = np.nonzero(window == k)[0]
        keep[inside[:skip_edges]] = False
    count = kicks.size + 1
    for k in range(count):
        if np.count_nonzero(keep & (window == k)) < 2:
            raise MeasureError(f"window {k} between kicks holds fewer than two edges")

    index = np.arange(edges.size)
    rows = np.nonzero(keep)[0]
    design = np.zeros((rows.size, count + 1))
    design[np.arange(rows.size), window[rows]] = 1.0
    design[:, count] = index[rows]
    solution, *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
    offsets, period = solution[:count], solution[count]
    if period <= 0:
        raise MeasureError("edges give no positive period")

    shift = np.diff(offsets)
    phase = np.mod((kicks - offsets[:-1]) / period, 1.0)
    return phase, -shift / charges, float(period)


def periodic_interp(phase, values, at, period=1.0):
    """Linear interpolation of samples of a periodic function."""
    p = np.mod(np.asarray(phase, dtype=float), period)
    v = np.asarray(values, dtype=float)
    if p.size < 2 or p.shape != v.shape:
        raise MeasureError("periodic interpolation needs two or more samples")
    order = np.argsort(p)
    p, v = p[order], v[order]
    return np.interp(np.mod(np.asarray(at, dtype=float), period), np.r_[p[-1] - period, p, p[0] + period],
                     np.r_[v[-1], v, v[0]])


def gamma_ratio(h):
    """Gamma_dc over Gamma_rms of evenly spread samples of a sensitivity."""
    h = np.asarray(h, dtype=float)
    return float(abs(np.mean(h)) / np.sqrt(np.mean(h ** 2)))


# ring noise

def ring_time_density(f_hz, sensitivity, white, flicker, flicker_f_hz):
    """One-sided density of the ring's excess time, s^2/Hz, at f_hz.

    sensitivity[d, j] is the time advance per coulomb for device d's noise
    current at snapshot j (drain node's sensitivity less the source node's),
    white[d, j] its white noise and flicker[d, j, m] its flicker noise at
    flicker_f_hz[m], all A^2/Hz, with the snapshots spread evenly over a
    cycle. White noise goes through the mean square of the product, flicker
    through the square of its mean.
    """
    g = np.asarray(sensitivity, dtype=float)
    w = np.asarray(white, dtype=float)
    fl = np.asarray(flicker, dtype=float)
    if g.shape != w.shape or fl.shape[:2] != g.shape or fl.shape[2] != len(flicker_f_hz):
        raise MeasureError("sensitivity, white and flicker arrays do not match")
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(w)) and np.all(np.isfinite(fl))):
        raise MeasureError("ring noise holds a value that is not finite")
    white_part = float(np.sum(np.mean(g ** 2 * np.maximum(w, 0), axis=1)))
    flicker_part = np.sum(np.mean(g[:, :, None] * np.sqrt(np.maximum(fl, 0)), axis=1) ** 2, axis=0)
    f = np.asarray(f_hz, dtype=float)
    flicker_at = loglog_interp(flicker_f_hz, flicker_part, f)
    return (white_part + flicker_at) / (2 * np.pi * f) ** 2, white_part, flicker_part


def loglog_interp(f_known, values, f_at):
    f_known, values = check_spectrum(f_known, values)
    floor = 1e-300
    return np.exp(np.interp(np.log(f_at), np.log(f_known), np.log(np.maximum(values, floor))))


def worst_n(jitter_by_n):
    """The N of the largest jitter."""
    if not jitter_by_n:
        raise MeasureError("no jitter to compare")
    values = {n: float(v) for n, v in jitter_by_n.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasureError("jitter not finite")
    return max(values, key=values.get)


# netlist pieces

def _pins(points, vdd):
    """Static control pins, each from a source through 1 kohm."""
    values = {"osc_en": 1, "cp_en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1, "preset": 0,
              "cp_on": 1, "up_on": 1, "dn_on": 1, "upb_on": 0, "dnb_on": 0}
    for o, point in enumerate(points):
        values.update({f"band{k}_{o}": b for k, b in enumerate(oscillator.bits(point["band"], 3))})
    lines = []
    for pin, level in values.items():
        lines += [f"v_{pin} src_{pin} 0 {vdd if level else 0}", f"r_{pin} src_{pin} {pin} 1k"]
    return lines


def _kick_pwl(times, charge):
    level = charge / (KICK_RISE_S + KICK_FLAT_S)
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + KICK_RISE_S, level), (t + KICK_RISE_S + KICK_FLAT_S, level),
                   (t + 2 * KICK_RISE_S + KICK_FLAT_S, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def oscillator_deck(header, cells_text, probe, vdd, points, stop_s, step_s, kicks=None):
    """The drawn block's converter and ring, and the D2S, at each lock point, vctl from a source.

    The block's own ring is parked, and its mirror output feeds a copy of
    the ring with inner ports through a sense source. The converter's pump
    branch does not feed the ring, so its drain goes to vdd rather than to a
    pump, and the D2S drives its own design load; both keep the run short.
    """
    # a stop that is no whole number of written steps ended the ss_hot kick run with a
    # step of 3e-23 s at the stop time, so the stop is rounded up to one
    step = float(f"{step_s:.4g}")
    stop = np.ceil(stop_s / step - 1e-6) * step
    lines = ["ring and converter at the lock points", f".include {header}", cells_text, probe,
             "vdd vdd 0 {vdd}", "* control pins", *_pins(points, vdd)]
    for o, point in enumerate(points):
        lines += [
            f"* lock point {o}",
            f"vvctl{o} vctl{o} 0 {point['vctl_v']:.6f}",
            f"xconverter{o} vctl{o} band0_{o} band1_{o} band2_{o} osc_en vdd 0 0 vdd 0 vconv{o} 0 vco_open",
            f"vsense{o} vconv{o} vring{o} 0",
            f"xring{o} vring{o} outp{o} outn{o} 0 an{o} ap{o} ring_probe",
            f"cw_outp{o} outp{o} 0 5f",
            f"cw_outn{o} outn{o} 0 5f",
            f"xd2s{o} outp{o} outn{o} osc_en clk{o} vdd 0 d2s",
            f"cload{o} clk{o} 0 25f",
        ]
        if kicks:
            for node in KICK_NODES:
                times = [t for n, t in kicks[o] if n == node]
                lines.append(f"ikick_{node}{o} 0 {node}{o} {_kick_pwl(times, KICK_CHARGE_C[node])}")
    lines += ["* one latch state to start from",
              ".ic " + " ".join(f"v(outp{o})=0" for o in range(len(points))),
              ".options method=trap",
              ".control",
              f"tran {step:.4g} {stop:.9g} 0 {step:.4g}"]
    for o in range(len(points)):
        lines.append(f"wrdata ring{o}.txt v(outp{o}) v(outn{o}) v(ap{o}) v(an{o}) v(vring{o}) i(vsense{o})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, cells_text, probe, vdd, points, snapshots):
    """Frozen rings at each snapshot, and the converter, pump and filter at each lock point.

    Every analysed node is held by a source whose current a behavioural source
    turns into the output voltage, so the output is the noise current into
    that node. The ring's analysis sums the four ring nodes of every copy and
    writes each device's share; each device drives one held ring node.
    """
    lines = ["device noise at the lock points", f".include {header}", cells_text, probe,
             "vdd vdd 0 {vdd}", "vin noise_in 0 0 ac 1", "* control pins", *_pins(points, vdd)]
    ring_terms = []
    for o, point in enumerate(points):
        for j, levels in enumerate(snapshots[o]):
            tag = f"{o}_{j}"
            lines.append(f"* ring {o} frozen at snapshot {j}")
            for node in ("outp", "outn", "ap", "an", "vring"):
                lines.append(f"vh_{node}{tag} {node}{tag} 0 {levels[node]:.6f}")
            lines.append(f"xr{tag} vring{tag} outp{tag} outn{tag} 0 an{tag} ap{tag} ring_probe")
            ring_terms += [f"i(vh_{node}{tag})" for node in ("outp", "outn", "ap", "an")]
        vctl = point["vctl_v"]
        vring = point["vring_v"]
        lines += [
            f"* converter {o}, output current into the ring",
            f"vvctl_c{o} vctl_c{o} 0 {vctl:.6f}",
            f"xconverter_c{o} vctl_c{o} band0_{o} band1_{o} band2_{o} osc_en vdd 0 0 vdd 0 vring_c{o} 0 vco_open",
            f"vh_ring_c{o} vring_c{o} 0 {vring:.6f}",
            f"bconverter{o} out_converter{o} 0 v = i(vh_ring_c{o})",
            f"* pump {o} with up and dn both on, as in the reset pulse",
            f"vvctl_p{o} vctl_p{o} 0 {vctl:.6f}",
            f"vbias_p{o} bias_p{o} 0 {vctl:.6f}",
            f"xpump_p{o} up_on upb_on dn_on dnb_on cp_on vctl_p{o} ipump_p{o} vdd 0 pump",
            f"xconverter_p{o} bias_p{o} band0_{o} band1_{o} band2_{o} osc_en ipump_p{o} 0 0 vdd 0 vring_p{o} 0 vco_open",
            f"vh_ring_p{o} vring_p{o} 0 {vring:.6f}",
            f"bpump{o} out_pump{o} 0 v = i(vvctl_p{o})",
            f"* filter {o}, legs of the band on",
            f"vvctl_f{o} vctl_f{o} 0 {vctl:.6f}",
            f"vdac_f{o} dac_f{o} 0 {vctl:.6f}",
            f"xfilter{o} vctl_f{o} vint_f{o} dac_f{o} band0_{o} band1_{o} band2_{o} preset vdd 0 filter",
            f"bfilter{o} out_filter{o} 0 v = i(vvctl_f{o})",
        ]
    lines.append("bring ring_sum 0 v = 0")
    for k in range(0, len(ring_terms), 8):
        lines.append("+ + " + " + ".join(ring_terms[k:k + 8]))

    sweep = f"dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}"
    control = [".control", f"noise v(ring_sum) vin {sweep} 1", "setplot noise1"]
    return lines, control, sweep


def _device_vectors(devices, tag):
    names = []
    for d in devices:
        base = f"onoise.m.xr{tag}.{d['path']}.m{d['model']}".lower()
        names += [base, base + ".1overf"]
    return names


# the whole estimate

def _lock_points(params, n_values):
    from ragwort import model
    points = []
    for n in n_values:
        f_out = n * params.f_ref_hz
        band = model.calibration_band(params, n)
        vctl = model.lock_vctl(params, band, f_out)
        if vctl is None:
            raise MeasureError(f"band {band} that calibration picks can't reach N = {n}")
        points.append({"n": n, "band": band, "vctl_v": vctl, "f_out_hz": f_out})
    return points


def refine_crossings(t, v, edges, level=0.0):
    """Crossings moved from the chord to a cubic through the four nearest samples.

    A chord across a curved edge errs by a few hundred femtoseconds at a
    hundred steps a cycle, which is as much as a small kick moves the edge.
    """
    refined = []
    for edge in edges:
        i = int(np.clip(np.searchsorted(t, edge), 2, t.size - 2))
        span = slice(i - 2, i + 2)
        coefficients = np.polyfit(t[span] - edge, v[span] - level, 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-30].real
        roots = roots[np.abs(roots) <= t[i + 1] - t[i - 2]]
        refined.append(edge + roots[np.argmin(np.abs(roots))] if roots.size else edge)
    return np.asarray(refined)


def _crossings(t, data, o):
    vd = data[f"outp{o}"] - data[f"outn{o}"]
    swing = np.percentile(vd, 95) - np.percentile(vd, 5)
    return refine_crossings(t, vd, measure.crossings(t, vd, 0.0, True, 0.1 * swing))


def _read_ring(path):
    return spice.read_wrdata(path, ["outp0", "outn0", "ap0", "an0", "vring0", "iring0"])


def characterise_operating(folder, header, cells_text, probe, vdd, point, o):
    """Period, snapshots and I_ring at one lock point from a noiseless transient."""
    period_guess = 1 / point["f_out_hz"]
    stop = max(SETTLE_MIN_S, SETTLE_CYCLES * period_guess) + MEASURE_CYCLES * period_guess
    text = oscillator_deck(header, cells_text, probe, vdd, [point], stop, period_guess / STEPS_PER_CYCLE)
    _, cpu = spice.run(text.replace("ring0.txt", f"operating{o}.txt"), folder, f"operating{o}")
    data = _read_ring(folder / f"operating{o}.txt")
    t = data["time"]
    rises = _crossings(t, data, 0)
    late = rises[rises > stop - MEASURE_CYCLES * period_guess]
    if late.size < 6:
        raise MeasureError(f"ring at lock point {o} gave {late.size} edges after start-up")
    half = late.size // 2
    early_f = measure.frequency(late[:half + 1])
    late_f = measure.frequency(late[half:])
    if abs(late_f / early_f - 1) > 2e-3:
        raise MeasureError(f"ring at lock point {o} still settling: {early_f:.5g} then {late_f:.5g} Hz")
    period = 1 / measure.frequency(late)
    reference = late[-2]
    snaps = []
    for j in range(SNAPSHOTS):
        at = reference + j * period / SNAPSHOTS
        snaps.append({node: float(np.interp(at, t, data[f"{node}0"]))
                      for node in ("outp", "outn", "ap", "an", "vring")})
    window = (t >= late[0]) & (t <= late[-1])
    tw = t[window]
    point.update({
        "f_ring_hz": 1 / period, "period_s": period, "edge_s": float(late[-1]), "start_s": stop,
        "i_ring_a": float(np.trapezoid(data["iring0"][window], tw) / (tw[-1] - tw[0])),
        "vring_v": float(np.trapezoid(data["vring0"][window], tw) / (tw[-1] - tw[0])),
        "snapshots": snaps,
    })
    return cpu


def _kick_plan(point):
    """Kick times at one lock point: KICKS_PER_NODE on each node, interleaved.

    outn's kicks sit a sixteenth of a cycle after outp's, so with the ring's
    symmetry (outn is outp half a cycle later) the pair samples outp's
    sensitivity at 16 phases; ap and an likewise. vring repeats every half
    cycle, so its kicks cover the half cycle.
    """
    period, edge, start = point["period_s"], point["edge_s"], point["start_s"]
    window = CYCLES_PER_KICK * period
    offsets = {"outp": 1 / 32, "outn": 1 / 32 + 1 / 16, "ap": 1 / 32, "an": 1 / 32 + 1 / 16}
    plan = []
    for k in range(KICKS_PER_NODE):
        for m, node in enumerate(KICK_NODES):
            i = k * len(KICK_NODES) + m
            if node == "vring":
                phase = k / (2 * KICKS_PER_NODE) + 1 / 32
            else:
                phase = k / KICKS_PER_NODE + offsets[node]
            cycles = np.ceil((start + i * window - edge) / period)
            plan.append((node, float(edge + (cycles + phase) * period)))
    return plan, start + KICKS_PER_NODE * len(KICK_NODES) * window + 2 * period


def characterise_sensitivity(folder, header, cells_text, probe, vdd, point, o):
    """Each ring node's time advance per coulomb against phase, from kicks in one transient."""
    plan, stop = _kick_plan(point)
    period = point["period_s"]
    text = oscillator_deck(header, cells_text, probe, vdd, [point], stop, period / STEPS_PER_CYCLE, [plan])
    _, cpu = spice.run(text.replace("ring0.txt", f"kicks{o}.txt"), folder, f"kicks{o}")
    data = _read_ring(folder / f"kicks{o}.txt")
    rises = _crossings(data["time"], data, 0)
    kick_times = np.array([t for _, t in plan])
    charges = np.array([KICK_CHARGE_C[node] for node, _ in plan])
    edges = rises[rises > kick_times[0] - (CYCLES_PER_KICK - 1) * period]
    phase, advance, kick_period = impulse_sensitivity(edges, kick_times, charges)
    nodes = np.array([node for node, _ in plan])
    sens = {}
    for first, second in (("outp", "outn"), ("ap", "an")):
        a, b = nodes == first, nodes == second
        sens[first] = (np.r_[phase[a], phase[b] + 0.5], np.r_[advance[a], advance[b]])
        sens[second] = (np.r_[phase[a] + 0.5, phase[b]], np.r_[advance[a], advance[b]])
    v = nodes == "vring"
    sens["vring"] = (np.r_[phase[v], phase[v] + 0.5], np.r_[advance[v], advance[v]])
    point["sensitivity"] = {k: (np.mod(p, 1.0), h) for k, (p, h) in sens.items()}
    point["kick_period_s"] = kick_period
    point["gamma_dc_over_rms_outp"] = gamma_ratio(periodic_interp(*sens["outp"], np.arange(64) / 64))
    return cpu


def device_noise(folder, header, cells_text, probe, devices, vdd, points):
    """White and flicker noise of every ring device at each snapshot, and the block noise currents."""
    snapshots = [p["snapshots"] for p in points]
    lines, control, sweep = noise_deck(header, cells_text, probe, vdd, points, snapshots)
    files = []
    for o in range(len(points)):
        for j in range(SNAPSHOTS):
            name = f"ringnoise{o}_{j}.txt"
            control.append(f"wrdata {name} " + " ".join(_device_vectors(devices, f"{o}_{j}")))
            files.append(name)
    # each further analysis makes the next pair of noise plots
    plot = 3
    for o in range(len(points)):
        for block in ("converter", "pump", "filter"):
            control += [f"noise v(out_{block}{o}) vin {sweep}", f"setplot noise{plot}",
                        f"wrdata {block}{o}.txt onoise_spectrum"]
            plot += 2
    text = "\n".join(lines + control + [".endc", ".end"]) + "\n"
    _, cpu = spice.run(text, folder, "noise")

    for o, point in enumerate(points):
        white = np.zeros((len(devices), SNAPSHOTS))
        flicker = None
        for j in range(SNAPSHOTS):
            columns = spice.read_wrdata(folder / f"ringnoise{o}_{j}.txt",
                                        [f"v{k}" for k in range(2 * len(devices))])
            f = columns["time"]
            if flicker is None:
                flicker = np.zeros((len(devices), SNAPSHOTS, f.size))
                point["noise_f_hz"] = f
            at = int(np.argmin(np.abs(np.log(f / WHITE_AT_HZ))))
            for d in range(len(devices)):
                total = columns[f"v{2 * d}"] ** 2
                one_over_f = columns[f"v{2 * d + 1}"] ** 2
                white[d, j] = max(total[at] - one_over_f[at], 0.0)
                flicker[d, j] = one_over_f
        point["ring_white"] = white
        point["ring_flicker"] = flicker
        for block in ("converter", "pump", "filter"):
            spectrum = spice.read_wrdata(folder / f"{block}{o}.txt", ["s"])
            point[f"{block}_f_hz"] = spectrum["time"]
            point[f"{block}_a2_per_hz"] = spectrum["s"] ** 2
    return cpu


def _device_sensitivity(point, devices):
    phases = np.arange(SNAPSHOTS) / SNAPSHOTS
    sens = point["sensitivity"]
    g = np.zeros((len(devices), SNAPSHOTS))
    for d, device in enumerate(devices):
        for net, sign in ((device["drain"], 1.0), (device["source"], -1.0)):
            if net is not None:
                g[d] += sign * periodic_interp(*sens[net], phases)
    return g


def loop_spectra(params, point, devices, f_hz):
    """Each source's phase noise at the output in lock, L(f) linear, and its open-loop excess time."""
    from ragwort import model
    band, n, vctl, f_out = point["band"], point["n"], point["vctl_v"], point["f_out_hz"]

    ring_s_x, white, flicker = ring_time_density(
        f_hz, _device_sensitivity(point, devices), point["ring_white"], point["ring_flicker"],
        point["noise_f_hz"])

    # the converter's current noise enters at vring, whose kicks give df/dI_ring
    # (their mean times f); the tuning curves give it too, as a check
    vring_h = periodic_interp(*point["sensitivity"]["vring"], np.arange(SNAPSHOTS) / SNAPSHOTS)
    s_i = loglog_interp(point["converter_f_hz"], point["converter_a2_per_hz"], f_hz)
    s_i_white = float(loglog_interp(point["converter_f_hz"], point["converter_a2_per_hz"], [WHITE_AT_HZ * 10])[0])
    converter_s_x = (np.mean(vring_h) ** 2 * s_i + np.var(vring_h) * s_i_white) / (2 * np.pi * f_hz) ** 2
    hz_per_a = float(np.mean(vring_h)) * point["f_ring_hz"]
    step = 0.02
    ratio_f = model.vco_frequency(params, band, vctl + step) / model.vco_frequency(params, band, vctl - step)
    ratio_i = model.pump_current(params, band, vctl + step) / model.pump_current(params, band, vctl - step)
    alpha = float(np.log(ratio_f) / np.log(ratio_i))
    hz_per_a_curves = alpha * point["f_ring_hz"] / point["i_ring_a"]

    b = params.bands[band]
    r_f, c_f, c2_f = b.r_f_ohm, b.c_f, b.c2_f
    w = 2j * np.pi * f_hz
    z_filter = 1 / (w * c2_f + 1 / (r_f + 1 / (w * c_f)))
    k_vco = float(model.vco_gain_hz_per_v(params, band, vctl))
    # the frequency follows vctl through the ring mirror's pole
    mirror = 1 / np.abs(1 + w * float(params.mirror_tau_s[band])) ** 2
    to_time = np.abs(z_filter) ** 2 * mirror * (k_vco / f_out) ** 2 / (2 * np.pi * f_hz) ** 2

    # the pump's output is on only during the reset pulse each reference cycle
    duty = params.t_reset_s * params.f_ref_hz
    pump = loglog_interp(point["pump_f_hz"], point["pump_a2_per_hz"], f_hz)
    pump_white = point["pump_a2_per_hz"][-1]
    pump_s_i = duty * pump_white + duty ** 2 * np.maximum(pump - pump_white, 0.0)
    filter_s_i = loglog_interp(point["filter_f_hz"], point["filter_a2_per_hz"], f_hz)

    shaping = np.abs(model.vco_noise_transfer(params, band, n, f_hz, vctl)) ** 2
    open_loop_s_x = {"ring": ring_s_x, "converter": converter_s_x,
                     "pump": to_time * pump_s_i, "filter": to_time * filter_s_i}
    closed = {name: phase_noise_from_time(s * shaping, f_out) for name, s in open_loop_s_x.items()}
    extra = {"alpha": alpha, "hz_per_a": hz_per_a, "hz_per_a_curves": hz_per_a_curves,
             "k_vco_hz_per_v": k_vco, "pump_duty": duty, "ring_white_s2": white}
    return closed, open_loop_s_x, extra


def random_jitter(header, cells_text, vdd, folder, params, n_values=(8, 16)):
    """Random jitter in lock at each N, an estimate from device noise and simulated sensitivities.

    Not a measurement: ngspice's devices are silent in transient. Each N is
    taken at the band that calibration picks and at its lock point. The ring,
    converter, pump and filter are characterised there: two noiseless
    transients a lock point (the operating point, then the charge kicks)
    and one run of `.noise` for all lock points. The lock points of
    different N have different ring currents, so nothing is shared between
    them but the runs. Returns the worst rms jitter over N from 10 kHz to
    25 MHz, each source's share at that N and at every N, the CPU seconds and
    the phase noise by source.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe, _, devices = netlist.ring_probe(cells_text)
    probe += netlist.vco_open(cells_text)
    points = _lock_points(params, n_values)
    cpu = {"operating": 0.0, "kicks": 0.0, "noise": 0.0}
    for o, point in enumerate(points):
        cpu["operating"] += characterise_operating(folder, header, cells_text, probe, vdd, point, o)
        cpu["kicks"] += characterise_sensitivity(folder, header, cells_text, probe, vdd, point, o)
    cpu["noise"] = device_noise(folder, header, cells_text, probe, devices, vdd, points)

    f_hz = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), GRID_POINTS)
    result = {}
    spectra = {"f_hz": list(f_hz), "corner": params.corner, "by_n": {}}
    for point in points:
        n = point["n"]
        closed, _, extra = loop_spectra(params, point, devices, f_hz)
        total = sum(closed.values())
        rj_ps = rms_jitter_s(f_hz, total, point["f_out_hz"]) * 1e12
        shares = {name: rms_jitter_s(f_hz, l, point["f_out_hz"]) * 1e12 for name, l in closed.items()}
        result[f"rj_n{n}_ps"] = rj_ps
        for name, value in shares.items():
            result[f"rj_{name}_n{n}_ps"] = value
        result[f"band_n{n}"] = point["band"]
        result[f"vctl_n{n}_v"] = point["vctl_v"]
        result[f"i_ring_n{n}_ma"] = point["i_ring_a"] * 1e3
        result[f"f_ring_n{n}_mhz"] = point["f_ring_hz"] / 1e6
        result[f"gamma_dc_over_rms_n{n}"] = point["gamma_dc_over_rms_outp"]
        result[f"alpha_n{n}"] = extra["alpha"]
        result[f"df_di_ring_n{n}_mhz_per_ma"] = extra["hz_per_a"] * 1e-9
        result[f"df_di_ring_curves_n{n}_mhz_per_ma"] = extra["hz_per_a_curves"] * 1e-9
        spectra["by_n"][str(n)] = {
            "band": point["band"], "f_out_hz": point["f_out_hz"], "rj_ps": rj_ps,
            "shares_ps": shares,
            "l_dbc_per_hz": {name: list(10 * np.log10(np.maximum(l, 1e-30))) for name, l in closed.items()},
        }
    worst = worst_n({p["n"]: result[f"rj_n{p['n']}_ps"] for p in points})
    result["rj_rms_ps"] = result[f"rj_n{worst}_ps"]
    for name in SOURCES:
        result[f"rj_{name}_ps"] = result[f"rj_{name}_n{worst}_ps"]
    result["rj_worst_n"] = worst
    for stage, used in cpu.items():
        result[f"cpu_{stage}_s"] = used
    result["cpu_s"] = sum(cpu.values())
    (folder / "phase_noise.json").write_text(json.dumps(spectra, indent=1) + "\n")
    result["spectra"] = spectra
    return result
