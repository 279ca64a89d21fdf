#!/usr/bin/env python3
"""Lock bench: the loop at N = 16 (or --n) closed from its preset code, and in lock.

The settling runs close the loop from the preset code with about 2 ns of
phase error, once with each sign. Their PFD, pump, filter, DAC and converter
are transistors, and the ring and dividers are one behavioural phase
integrator fitted to this bench's own open-loop points, so they step at the
reference's rate; it follows vctl through the ring mirror's pole, measured
here at the lock band and voltage. The two runs go on in turn, halting every
ten cycles from their fortieth, and stop at the first halt where the last 30
errors of both, fitted together with one constant and one time constant
(ragwort.settle), leave each run a remainder under 10 ps, or at their cycle
limit. The window run is the whole transistor loop started with its first
comparison at that constant and vctl at the lock voltage: one lead cycle,
then ten reference cycles at 200 steps a VCO cycle with no device bypassed,
then one comparison whose reference edge comes 20 ps late. A short run of
the same deck first reads where the first comparison lands, and the
reference moves by the difference. The window gives the edge counts, spe_ps
(the level of a decay with the settling runs' time constant fitted to its
errors), window_mean_ps, dj_pp_ps, window_drift_ps, the powers and the sign
of the pump's answer to the kick. A mismatch sample (SIGNOFF_SEED set) runs
the calibration and the settling runs alone.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails, when a mismatch sample does not
settle, or when the window's first comparison lands more than 3 ps off its
start.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragwort import blocks, loopdeck, measure, netlist, oscillator, settle, spice  # noqa: E402
from ragwort.corners import corners  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 16
F_TARGET = N * F_REF
T_VCO = T_REF / N
REF_DELAY = 5e-9
RELEASE_CYCLE = 2
RELEASE_OFFSET = 2.6e-9
START_ERROR = 2e-9
# the slow pole's time constant is 18 to 27 cycles over the corners, and a 2 ns start
# leaves under 10 ps after 5.3 of them; at ss_hot the runs settled at 131 and 141
# cycles, so the limit is 8 time constants of the slowest
SETTLE_CYCLES = 200
# the settling run stops at the first check after its settle point: the first check
# comes once the fit's 30 cycles have passed the fast transient, then one every 10
FIRST_CHECK = 40
CHECK_EVERY = 10
# steps no longer than a 25th of a reference cycle between comparisons
SETTLE_STEPS = 25
LEAD_CYCLES = 1
WINDOW_CYCLES = 10
# the reference edge after the window comes late by this, for the correction's sign: started
# at its settled error the loop's first comparison sits at the PFD's zero of charge, where
# the sign is the noise's
KICK = 20e-12
DRIFT_CYCLES = 3
# the window's first comparison lands this close to the settled constant it starts at
START_ALLOWANCE = 3e-12
COARSE_STEPS = 50
FINE_STEPS = 200
LOCK_WINDOW = 1e-9
# the open-loop points and the window run release the divider here
DIVIDER_FREE = 3e-9
PFD_FREE_IDLE = 2e-9
LAG_STOP = 7e-9
POINT_STOP = 28e-9
BAND_STOP = 20e-9
# guess of the oscillator's gain, which only places the lock points
GAIN_GUESS = 1.5e9
# the two lock points lie at least this far apart, so their frequency
# difference stands well above what one point's reading can be off
LOCK_POINT_SPAN = 2e-3
PROBES = ["v(ref)", "v(div_clk)", "v(clk_out)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.upb)",
          "v(xpll.dnb)", "v(xpll.vctl)"]
COLUMNS = ["ref", "fb", "clk", "up", "dn", "upb", "dnb", "vctl"]
SETTLE_PROBES = ["v(ref)", "v(div_clk)", "v(up)", "v(dn)", "v(vctl)", "v(vint)", "v(xphase.phi)"]
SETTLE_COLUMNS = ["ref", "fb", "up", "dn", "vctl", "vint", "phase"]
NO_BYPASS = ".options method=trap klu bypass=0"
# a charge tolerance below the PFD's gate charges lets the step control resolve each
# comparison; at the default the settled error wanders by 5 to 10 ps from cycle to cycle
SETTLE_OPTIONS = ".options method=trap klu bypass=0 chgtol=1e-16"
# runs that give no jitter or static phase error may bypass still devices
BYPASS = ".options method=trap klu bypass=1"
SIGNS = {"plus": 1, "minus": -1}


def control_waveforms(release_offset=RELEASE_OFFSET):
    """Pin levels of a settling run, in the order of the CLOSE state."""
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
    return {"osc_en": [(0, 1)], "dac_en": [(0, 1)], "dac_hold": [(0, 0)], "preset": [(0, 1)], "cp_en": [(0, 0)],
            "div_rst": [(0, 1)], "pfd_rst": [(0, 1)]}


def lock_voltage(initial):
    return {"xpll.vctl": initial, "xpll.vint": initial, "xpll.outp": 0}


def run_deck(folder, name, lines, step, stop, probes, columns):
    deck = lines + [
        ".control",
        "save " + " ".join(probes),
        f"tran {step:.4g} {stop:.6g}",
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
    pins.update({"dac_en": 1, "dac_hold": 0})
    lines = ["dac levels", f".include {header}", netlist.cells_text(behavioural), "vdd vdd 0 {vdd}"]
    for pin, level in pins.items():
        lines += loopdeck.static_pin(pin, level, vdd)
    lines += ["xdac code0 code1 code2 code3 code4 dac_en dac_hold out vdd 0 dac", ".control"]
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


def band_point(folder, header, band, vdd, behavioural, n=N):
    """Ring frequency at one band with the preset at code 16, loop open."""
    lines, _ = loopdeck.loop_deck(header, band, 16, n, vdd,
                                  loopdeck.pulse_reference(vdd, REF_DELAY, T_REF), band_waveforms(),
                                  options=BYPASS, behavioural=behavioural)
    data, cpu = run_deck(folder, f"band{band}", lines, T_REF / n / COARSE_STEPS, BAND_STOP,
                         ["v(clk_out)"], ["clk"])
    edges = rising(data, "clk", vdd)
    edges = edges[edges > BAND_STOP / 2]
    if edges.size < 4:
        raise measure.MeasureError(f"ring at band {band} gave {edges.size} edges in the second half")
    return measure.frequency(edges), cpu


def rise_time(t, v, vdd, after, longest=T_VCO):
    """10-90 % time of the first rising edge after a given time, longest at most."""
    low = measure.crossings(t, v, 0.1 * vdd, True, 0.05 * vdd)
    high = measure.crossings(t, v, 0.9 * vdd, True, 0.05 * vdd)
    low = low[low > after]
    if low.size == 0:
        raise measure.MeasureError("no rising edge to time")
    high = high[high > low[0]]
    if high.size == 0 or high[0] - low[0] > longest:
        raise measure.MeasureError("rising edge does not reach 90 %")
    return float(high[0] - low[0])


def open_point(folder, header, band, code, vctl, vdd, behavioural, name, steps=FINE_STEPS, n=N):
    """Ring frequency, divider edge and its rise time with the loop open at vctl."""
    t_vco = T_REF / n
    lines, _ = loopdeck.loop_deck(header, band, code, n, vdd,
                                  loopdeck.pulse_reference(vdd, REF_DELAY, T_REF), open_waveforms(),
                                  initial=lock_voltage(vctl), options=NO_BYPASS, behavioural=behavioural)
    data, cpu = run_deck(folder, name, lines, t_vco / steps, POINT_STOP,
                         ["v(ref)", "v(div_clk)", "v(clk_out)", "v(xpll.vctl)"],
                         ["ref", "fb", "clk", "vctl"])
    clk = rising(data, "clk", vdd)
    clk = clk[clk > DIVIDER_FREE + 1e-9]
    fb = rising(data, "fb", vdd)
    fb = fb[fb > DIVIDER_FREE]
    ref = rising(data, "ref", vdd)
    if clk.size < n + 1 or fb.size < 1 or ref.size < 1:
        raise measure.MeasureError(f"open-loop point at {vctl:.4f} V gave too few edges")
    # one whole divider cycle, as the loop averages its periods over one
    return {"vctl": vctl, "f_hz": measure.frequency(clk[-n - 1:]), "fb": fb[0],
            "fb_rise": rise_time(data["time"], data["fb"], vdd, DIVIDER_FREE, t_vco),
            "ref_lag": ref[0] - REF_DELAY, "cpu_s": cpu}


def reference_lag(folder, header, vdd, behavioural):
    """Delay from the reference source's edge to the PFD's ref input, the PFD idle.

    The kit buffer's delay depends on the PFD's state: into a PFD held in
    reset, as in the open-loop points, it is 8 ps shorter at tt than into an
    idle one, as at every comparison in lock. The pump, off, loads the PFD.
    """
    lines = ["reference into an idle pfd", f".include {header}", netlist.cells_text(behavioural),
             netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_1"]), "vdd vdd 0 {vdd}",
             "* reference through 50 ohm and a kit buffer",
             *loopdeck.pulse_reference(vdd, REF_DELAY, T_REF),
             "rref ref_src ref_pad 50",
             "xrefbuf ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1",
             "* feedback low, pfd released before the edge, pump off",
             "vfb fb 0 0",
             f"vctl vctl 0 {vdd / 2:.4g}",
             "ripump ipump 0 100k",
             *loopdeck.static_pin("cp_en", 0, vdd),
             f"v_pfd_rst src_pfd_rst 0 {loopdeck.pwl([(0, 1), (PFD_FREE_IDLE, 0)], vdd)}",
             netlist.driven("pfd_rst", "src_pfd_rst"),
             "xpfd ref fb pfd_rst up upb dn dnb late vdd 0 pfd",
             "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
             "xwires up upb dn dnb vctl 0 0 ipump 0 0 0 fb 0 wires",
             "xlogic_late late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1",
             NO_BYPASS]
    data, cpu = run_deck(folder, "reference_lag", lines, T_VCO / FINE_STEPS, LAG_STOP, ["v(ref)"],
                         ["ref"])
    ref = rising(data, "ref", vdd)
    if ref.size != 1:
        raise measure.MeasureError(f"reference lag run gave {ref.size} edges, not 1")
    return float(ref[0] - REF_DELAY), cpu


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


def outside(vctl, first, second):
    """How far vctl lies outside the span of two points, zero within it."""
    low, high = sorted((first["vctl"], second["vctl"]))
    return max(low - vctl, vctl - high, 0.0)


def nearest_pair(points, target):
    """The two points whose frequencies lie nearest the target, nearer first."""
    ranked = sorted(points, key=lambda point: abs(point["f_hz"] - target))
    return ranked[0], ranked[1]


def slew_factor(rise_s, f_divided):
    """Slew factor a of the phase integrator's output for a 10-90 % rise time.

    Near a crossing the output is tanh(2 pi a f t), which spans 10 to 90 % in
    2 atanh(0.8) / (2 pi a f).
    """
    if rise_s <= 0 or f_divided <= 0:
        raise measure.MeasureError("rise time and frequency must be positive")
    return 2 * np.arctanh(0.8) / (2 * np.pi * f_divided * rise_s)


def calibrate(folder, header, vdd, behavioural, steps=FINE_STEPS, n=N):
    """Band, code, the preset's frequency, the lock point and the tuning line there.

    The band comes from the SAR at code 16 with the loop open. The lock
    voltage comes from two open-loop points near the target, and the code is
    the SAR's pick on that tuning line. The line is straight within 0.1 MHz
    over one LSB either side at tt (four points at 200 steps a cycle), so it
    also serves the settling runs' phase integrator. Where the line's lock
    voltage lies more than LOCK_POINT_SPAN outside both points (the gain
    guess suits N = 16; at N = 8 it reached 12 to 40 mV out), a third point
    is taken there and the line runs through the two points nearest it.
    """
    folder = Path(folder)
    target = n * F_REF
    levels, cpu = dac_levels(folder, header, vdd, behavioural)
    cache = {}

    def f_band(band):
        if band not in cache:
            cache[band] = band_point(folder, header, band, vdd, behavioural, n)
        return cache[band][0]

    band = search_band(f_band, target)
    cpu += sum(c for _, c in cache.values())
    guess = levels[16] + float(np.clip((target - cache[band][0]) / GAIN_GUESS, -0.15, 0.15))
    first = open_point(folder, header, band, 16, guess, vdd, behavioural, "lock_point_a", steps, n)
    step = (target - first["f_hz"]) / GAIN_GUESS
    step = np.copysign(max(abs(step), LOCK_POINT_SPAN), step)
    second = open_point(folder, header, band, 16, guess + step, vdd, behavioural, "lock_point_b",
                        steps, n)
    cpu += first["cpu_s"] + second["cpu_s"]
    v_lock = secant(first, second, target)
    if outside(v_lock, first, second) > LOCK_POINT_SPAN:
        third = open_point(folder, header, band, 16, v_lock, vdd, behavioural, "lock_point_c",
                           steps, n)
        cpu += third["cpu_s"]
        first, second = nearest_pair([first, second, third], target)
        v_lock = secant(first, second, target)
    lag, used = reference_lag(folder, header, vdd, behavioural)
    cpu += used
    code = search_code(levels, v_lock)
    slope = (second["f_hz"] - first["f_hz"]) / (second["vctl"] - first["vctl"])
    share = (v_lock - first["vctl"]) / (second["vctl"] - first["vctl"])
    return {"band": band, "code": code, "n": n, "v_lock": v_lock, "v_preset": levels[code],
            "v_mid": levels[oscillator.CODES // 2],
            "f_preset_hz": first["f_hz"] + (levels[code] - first["vctl"]) * slope,
            "f_hz": first["f_hz"], "vctl": first["vctl"], "gain_hz_v": slope,
            "fb": first["fb"] + share * (second["fb"] - first["fb"]),
            "fb_rise": 0.5 * (first["fb_rise"] + second["fb_rise"]),
            "ref_lag": lag, "ref_lag_held": first["ref_lag"], "cpu_s": cpu}


def settle_deck(header, point, vdd, behavioural, start_error, mirror_tau):
    """The loop closed from the preset code, its first comparison start_error late.

    The integrator holds its phase while div_rst is high and starts as the
    divider is released, at the preset's frequency, so its start phase places
    the first compared feedback edge. It follows vctl through the mirror's
    pole. Returns the deck's lines and the PFD's release.
    """
    n = point["n"]
    waves = control_waveforms()
    divider_free = waves["div_rst"][-1][0] + loopdeck.EDGE / 2
    first_ref = REF_DELAY + (RELEASE_CYCLE + 1) * T_REF + point["ref_lag"]
    f_divided = point["f_preset_hz"] / n
    params = {"f0": point["f_hz"], "v0": point["vctl"], "k1": point["gain_hz_v"], "k2": 0, "n": n,
              "slew": slew_factor(point["fb_rise"], F_REF)}
    start_phase = -(first_ref + start_error - divider_free) * f_divided
    lines = loopdeck.phase_loop_deck(header, point["band"], point["code"], vdd,
                                     loopdeck.pulse_reference(vdd, REF_DELAY, T_REF), waves, params,
                                     start_phase, options=SETTLE_OPTIONS, behavioural=behavioural,
                                     mirror_tau=mirror_tau)
    return lines, waves["pfd_rst"][-1][0]


def settle_runs(folder, header, point, vdd, behavioural, mirror_tau, signs=SIGNS):
    """The settling runs of every sign, run in turn to each check and fitted together.

    They stop at the first check where the joint fit settles
    (settle.joint_settling), or at the cycle limit. Returns the records by
    sign, the joint settling, the CPU seconds and the PFD's release.
    """
    decks = {}
    for name, sign in signs.items():
        decks[name], pfd_free = settle_deck(header, point, vdd, behavioural, sign * START_ERROR,
                                            mirror_tau)
    checks = [pfd_free + (cycles + 0.25) * T_REF
              for cycles in range(FIRST_CHECK, SETTLE_CYCLES, CHECK_EVERY)]
    checks.append(pfd_free + (SETTLE_CYCLES + 0.25) * T_REF)

    def joint(records):
        edges = []
        for data in records.values():
            ref = rising(data, "ref", vdd)
            edges.append((ref[ref < data["time"][-1] - T_REF / 4], rising(data, "fb", vdd)))
        return settle.joint_settling(edges, T_REF, pfd_free)

    records, cpu = run_together(folder, {f"settle_{name}": lines for name, lines in decks.items()},
                                T_REF / SETTLE_STEPS, checks, SETTLE_PROBES, SETTLE_COLUMNS,
                                lambda records: joint(records)["settled"])
    records = {name: records[f"settle_{name}"] for name in decks}
    return records, joint(records), cpu, pfd_free


def run_in_stretches(folder, name, lines, step, checks, probes, columns, done):
    """One run of run_together: its data and CPU seconds, done(data) ending it."""
    records, cpu = run_together(folder, {name: lines}, step, checks, probes, columns,
                                lambda records: done(records[name]))
    return records[name], cpu


def run_together(folder, decks, step, checks, probes, columns, done):
    """Transients to checks[-1] that halt at each check time and end once done(records).

    Each deck is an ngspice process in pipe mode; at each check every run
    goes on to that time in turn, one at a time, and the bench reads the
    records by name and either resumes them or quits. Returns the records
    to the last halt and the CPU seconds that ngspice used.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = {}

    def send(name, commands, mark):
        proc, log = runs[name]["proc"], runs[name]["log"]
        proc.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        proc.stdin.flush()
        for line in proc.stdout:
            if line.strip() == mark:
                return
            log.append(line)
        raise spice.SpiceError(f"ngspice ended before {mark} on {runs[name]['deck']}")

    def read():
        return {name: spice.read_wrdata(folder / f"{name}.txt", columns) for name in decks}

    try:
        for name, lines in decks.items():
            deck = folder / f"{name}.sp"
            deck.write_text("\n".join(lines + [".end"]) + "\n")
            proc = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            runs[name] = {"proc": proc, "log": [], "deck": deck,
                          "record": [f"wrdata {name}.txt " + " ".join(probes)]}
        for name, run in runs.items():
            send(name, ["save " + " ".join(probes), f"stop when time > {checks[0]:.6g}",
                        f"tran {step:.4g} {checks[-1]:.6g}"] + run["record"], "halt_0")
        for k, when in enumerate(checks[1:], 1):
            records = read()
            if done(records):
                break
            for name, run in runs.items():
                send(name, ["delete all", f"stop when time > {when:.6g}", "resume"] + run["record"],
                     f"halt_{k}")
        else:
            records = read()
        for run in runs.values():
            run["proc"].stdin.write("quit\n")
            run["proc"].stdin.close()
            run["log"] += run["proc"].stdout.readlines()
            run["proc"].wait()
    finally:
        for run in runs.values():
            if run["proc"].poll() is None:
                run["proc"].kill()
                run["proc"].wait()
            run["deck"].with_suffix(".log").write_text("".join(run["log"]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for run in runs.values():
        spice.check_log(drop_own_halts("".join(run["log"]), len(checks)), run["proc"].returncode,
                        run["deck"])
    return records, cpu


def drop_own_halts(text, asked):
    """The log without the interruptions that the bench's own stop commands made.

    ngspice reports each halt of a `stop when` as an interrupted simulation,
    right after its "condition met" line. Only those, and no more of them
    than the bench asked for, are dropped; any other interruption stays for
    the log check to fail on.
    """
    kept, met, dropped = [], False, 0
    for line in text.splitlines():
        if "condition met: stop" in line:
            met = True
        elif met and re.fullmatch(r"\s*(tran )?simulation interrupted\s*", line, re.I) \
                and dropped < asked:
            met, dropped = False, dropped + 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def settle_figures(records, found, vdd, pfd_free):
    """Each settling run's own figures, with its share of the joint settling."""
    if not np.isfinite(found["constant"]):
        raise measure.MeasureError("a settling run ended without a feedback edge in its last cycles")
    runs = {}
    for (name, data), run, remainder in zip(records.items(), found["runs"], found["remainders"]):
        sign, start = first_correction_sign(data, vdd, pfd_free)
        runs[name] = {"remainder": remainder, "lock_time": run["time"], "start_error": start,
                      "sign": sign, "errors": run["errors"], "ref": run["ref"]}
    return runs


def kicked_reference(vdd, delay, period, count, kicked, kick, edge=loopdeck.EDGE):
    """A square reference rising at delay + k period, whose edge `kicked` comes kick late.

    Only that one cycle moves, so the loop sees one comparison off its
    settled error and the edges after it are back on the grid.
    """
    points = [(0.0, 0.0)]
    for k in range(count):
        rise = delay + k * period + (kick if k == kicked else 0.0)
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + edge, 0.0)]
    return ["vref ref_src 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"]


def window_deck(header, point, vdd, behavioural, delay, pfd_free, kicked):
    """The whole loop at its lock point, its reference edges from delay and edge `kicked` late."""
    return loopdeck.loop_deck(header, point["band"], point["code"], point["n"], vdd,
                              kicked_reference(vdd, delay, T_REF, kicked + 2, kicked, KICK),
                              window_waveforms(pfd_free), initial=lock_voltage(point["v_lock"]),
                              options=NO_BYPASS, behavioural=behavioural)


def centred(offset):
    """An offset less its whole reference cycles, within half a cycle of zero."""
    return (offset + T_REF / 2) % T_REF - T_REF / 2


def window_run(folder, header, point, vdd, behavioural, start_error, steps=FINE_STEPS):
    """The loop closed at its lock point, at 200 steps a cycle and no bypass from the start.

    The reference is first placed so that its first compared edge comes
    start_error before the divider's first edge as the open-loop points give
    it. A short run of the same deck to just past that comparison reads
    where it landed, and the reference moves by the difference, so the
    window starts at start_error whatever the divider's first edge does.
    One more comparison follows the window, its reference edge KICK late.
    """
    t_vco = T_REF / point["n"]
    fb_first = point["fb"]
    delay = (fb_first - start_error - point["ref_lag"]) % T_REF
    pfd_free = fb_first - T_REF / 2 + 0.3e-9
    if pfd_free <= DIVIDER_FREE:
        pfd_free += T_REF
    # the first reference edge at the PFD after its release, then the lead, the window, the kick
    first = int(np.ceil((pfd_free - point["ref_lag"] - delay) / T_REF))
    compared = delay + first * T_REF + point["ref_lag"]

    # where the first comparison lands
    lines, _ = window_deck(header, point, vdd, behavioural, delay, pfd_free,
                           first + LEAD_CYCLES + WINDOW_CYCLES + 1)
    aim, cpu_start = run_deck(folder, "window_start", lines, t_vco / steps,
                        compared + abs(start_error) + 1e-9, ["v(ref)", "v(div_clk)"], ["ref", "fb"])
    ref = rising(aim, "ref", vdd)
    ref = ref[ref > pfd_free]
    if ref.size == 0:
        raise measure.MeasureError("the window's start run ends before its first comparison")
    landed = measure.phase_errors(ref[:1], rising(aim, "fb", vdd), T_REF)[0]
    if not np.isfinite(landed):
        raise measure.MeasureError("the window's first comparison has no paired feedback edge")
    placement = {"window_start_shift_ps": (landed - start_error) * 1e12,
                 "window_fb_offset_ps": centred(ref[0] + landed - fb_first) * 1e12,
                 "window_ref_offset_ps": (ref[0] - compared) * 1e12}
    delay = (delay + landed - start_error) % T_REF
    first = int(np.ceil((pfd_free - point["ref_lag"] - delay) / T_REF))
    kicked = first + LEAD_CYCLES + WINDOW_CYCLES + 1
    stop = pfd_free + (LEAD_CYCLES + WINDOW_CYCLES + 1.5) * T_REF + 1e-9
    lines, rails = window_deck(header, point, vdd, behavioural, delay, pfd_free, kicked)
    currents = [f"i(v{rail})" for rail in rails]
    data, used = run_deck(folder, "window", lines, t_vco / steps, stop, PROBES + currents,
                          COLUMNS + rails)
    placement["cpu_window_start_s"] = cpu_start
    return data, used, pfd_free, rails, placement


def first_correction_sign(data, vdd, after):
    """+1 when the first pump action after the PFD's release shrinks the phase error.

    The action is read from the areas of the up and dn pulses of the first
    comparison: the pulse of the leading input must be the larger.
    """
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


def steering_difference(data, vdd, centre):
    """Up's time minus dn's in the comparison at centre, from both outputs of each pair.

    The PFD's output pairs skew their edges on purpose (each pump switch pair
    makes before it breaks), so one output's width is not the pump's; the
    mean of a pair's true and inverted outputs is.
    """
    t = data["time"]
    w = (t > centre - T_REF / 2) & (t < centre + T_REF / 2)
    up = (np.trapezoid(data["up"][w], t[w]) + np.trapezoid(vdd - data["upb"][w], t[w])) / (2 * vdd)
    dn = (np.trapezoid(data["dn"][w], t[w]) + np.trapezoid(vdd - data["dnb"][w], t[w])) / (2 * vdd)
    return up - dn


def kick_correction_sign(data, vdd, window_refs, window_errors, kick_ref, kick_error):
    """+1 when the kicked comparison's pump action moves against the kick.

    The kick's error and the PFD's up-less-dn time are both taken against
    the window's median, so the loop's settled offset and the PFD's zero of
    charge drop out. A kick that does not reach the PFD fails.
    """
    de = kick_error - float(np.median(window_errors))
    if abs(de) < KICK / 2:
        raise measure.MeasureError(f"the kicked comparison is {de * 1e12:.1f} ps off the window's "
                                   f"median, not about {KICK * 1e12:.0f} ps")
    settled = np.median([steering_difference(data, vdd, r) for r in window_refs])
    dd = steering_difference(data, vdd, kick_ref) - settled
    return (1 if (dd > 0) == (de > 0) else -1), de, dd


def window_drift(errors, count=DRIFT_CYCLES):
    """Mean phase error of the last count cycles minus that of the first count cycles."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1 or e.size < 2 * count or not np.all(np.isfinite(e)):
        raise measure.MeasureError(f"window drift needs {2 * count} or more paired phase errors")
    return float(np.mean(e[-count:]) - np.mean(e[:count]))


def edges_per_cycle(ref_edges, clk_edges, period):
    """Clock edges in each reference cycle between consecutive reference edges.

    Each cycle's bounds move by the same offset, half a clock period from the
    clock's mean phase, so that no edge sits on a bound.
    """
    ref = np.asarray(ref_edges, dtype=float)
    clk = np.asarray(clk_edges, dtype=float)
    if ref.size < 2 or clk.size == 0:
        raise measure.MeasureError("edge counts need two reference edges and a clock")
    phase = 2 * np.pi * (clk - ref[0]) / period
    offset = (np.angle(np.mean(np.exp(1j * phase))) / (2 * np.pi) + 0.5) % 1 * period
    bounds = ref + offset
    return np.array([np.count_nonzero((clk >= a) & (clk < b)) for a, b in zip(bounds[:-1], bounds[1:])])


def window_figures(data, vdd, pfd_free, rails, tau_cycles, start_error, n=N):
    """Edge counts, phase errors, jitter and power of the window run.

    The static phase error is the level of a decay fitted to the window's
    errors, since the window may still move toward it; the decay's time
    constant lies between one cycle and the settling runs' own, because a
    window started off its level moves first with the loop's fast mode. The
    level with the settling runs' time constant itself is printed beside it.
    """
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
    every = rising(data, "clk", vdd)
    counts = edges_per_cycle(ref[inside], every, T_REF / n)
    clk = every[(every >= window[0]) & (every <= window[1])]
    drift = window_drift(window_errors)
    level = settle.bounded_level_fit(window_errors, tau_cycles)
    slow = settle.level_fit(window_errors, tau_cycles)
    after = np.nonzero(ref > ref[inside][-1] + T_REF / 2)[0]
    if after.size == 0:
        raise measure.MeasureError("the run ends before the kicked comparison")
    sign, kick_error, kick_width = kick_correction_sign(data, vdd, ref[inside], window_errors,
                                                        ref[after[0]], errors[after[0]])
    result = {
        "held": int(bool(np.all(np.abs(errors) <= LOCK_WINDOW))),
        "window_edges_min": int(counts.min()),
        "window_edges_max": int(counts.max()),
        "correction_sign": sign,
        "kick_error_ps": kick_error * 1e12,
        "kick_steering_ps": kick_width * 1e12,
        "window_start_error_ps": errors[0] * 1e12,
        "window_start_offset_ps": (errors[0] - start_error) * 1e12,
        "spe_ps": abs(level["level"]) * 1e12,
        "spe_signed_ps": level["level"] * 1e12,
        "window_fit_remainder_ps": level["remainder"] * 1e12,
        "window_fit_tau_cycles": level["tau_cycles"],
        "window_fit_residual_ps": level["residual"] * 1e12,
        "window_level_joint_tau_ps": slow["level"] * 1e12,
        "window_level_joint_tau_residual_ps": slow["residual"] * 1e12,
        "window_mean_ps": float(np.mean(window_errors)) * 1e12,
        "dj_pp_ps": measure.tie_peak_to_peak(clk) * 1e12,
        "window_drift_ps": abs(drift) * 1e12,
        "window_drift_signed_ps": drift * 1e12,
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


def settle_summary(found, runs):
    """Figures of the settling runs: the joint fit's, each sign's own and the worse of them."""
    settled = bool(found["settled"])
    result = {"settled": int(settled), "settled_spe_ps": abs(found["constant"]) * 1e12,
              "settled_spe_signed_ps": found["constant"] * 1e12,
              "settle_tau_cycles": found["tau_cycles"], "settle_residual_ps": found["residual"] * 1e12}
    for name, run in runs.items():
        result[f"settle_remainder_{name}_ps"] = run["remainder"] * 1e12
        result[f"settle_start_{name}_ns"] = run["start_error"] * 1e9
        result[f"lock_time_{name}_us"] = run["lock_time"] * 1e6 if settled else -1
    result["settle_remainder_ps"] = abs(settle.worst([r["remainder"] for r in runs.values()])) * 1e12
    result["lock_time_us"] = max(r["lock_time"] for r in runs.values()) * 1e6 if settled else -1
    result["settle_correction_sign"] = min(run["sign"] for run in runs.values())
    return result


def division(text):
    """A division ratio from text such as '8' or '8.0', whole and within 8 to 16."""
    value = float(text)
    if value != int(value) or not 8 <= value <= 16:
        raise argparse.ArgumentTypeError(f"N = {text} is not a whole number from 8 to 16")
    return int(value)


def mirror_tau(folder, header, vdd, behavioural, point):
    """The ring mirror's pole at the lock band and voltage, and the CPU seconds.

    blocks.mirror_taus steps one point a band from band 0, so the bands
    below the lock band take the DAC's mid level and are not read.
    """
    if "vco" in behavioural:
        raise ValueError("the mirror's pole needs the drawn block on transistors, not a stand-in")
    band = point["band"]
    points = [point["v_mid"]] * band + [point["v_lock"]]
    taus, cpu = blocks.mirror_taus(folder, header, netlist.cells_text(behavioural), vdd, points)
    return taus[band], cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--n", type=division, default=os.environ.get("SIGNOFF_N", str(N)),
                        help="division ratio, 8 to 16 (signoff's --at n=8 sets SIGNOFF_N)")
    parser.add_argument("--behavioural", default="", help="blocks to stand in, comma separated")
    parser.add_argument("--fine-steps", type=int, default=FINE_STEPS,
                        help="steps a VCO cycle of the lock point and the window run")
    parser.add_argument("--aligned", action="store_true",
                        help="start the window run with its first compared edges aligned")
    args = parser.parse_args()
    folder = Path(args.folder or netlist.ROOT / f"build/lock/{args.corner}").resolve()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    header = spice.corner_header(args.corner)
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # calibration, coarser in a mismatch sample
    steps = COARSE_STEPS if sample else args.fine_steps
    point = calibrate(folder / "calibration", header, vdd, behavioural, steps, args.n)
    tau, cpu_mirror = mirror_tau(folder / "mirror", header, vdd, behavioural, point)

    # settling from either side, fitted together
    records, found, cpu_settle, free = settle_runs(folder, header, point, vdd, behavioural, tau)
    runs = settle_figures(records, found, vdd, free)
    result = settle_summary(found, runs)
    result.update({"n": args.n, "band": point["band"], "code": point["code"],
                   "f_preset_mhz": point["f_preset_hz"] / 1e6, "v_lock_v": point["v_lock"],
                   "v_preset_v": point["v_preset"], "gain_mhz_v": point["gain_hz_v"] / 1e6,
                   "mirror_tau_ns": tau * 1e9,
                   "divider_rise_ps": point["fb_rise"] * 1e12,
                   "reference_lag_ps": point["ref_lag"] * 1e12,
                   "reference_lag_held_ps": point["ref_lag_held"] * 1e12})
    cpu = {"cpu_calibration_s": point["cpu_s"], "cpu_mirror_s": cpu_mirror,
           "cpu_settle_s": cpu_settle}
    traces = {f"{name}_time": run["ref"] for name, run in runs.items()}
    traces.update({f"{name}_error": run["errors"] for name, run in runs.items()})
    stored = {f"settle_{k}": v for k, v in records["plus"].items()}
    stored.update({f"settle_minus_{k}": v for k, v in records["minus"].items()})

    # the whole transistor loop in lock, at a corner
    offset = 0.0
    if not sample:
        constant = 0.0 if args.aligned else found["constant"]
        if not np.isfinite(found["tau_cycles"]):
            raise measure.MeasureError("the settling runs gave no time constant for the window's fit")
        held, cpu["cpu_window_s"], free, rails, placement = window_run(
            folder, header, point, vdd, behavioural, constant, args.fine_steps)
        in_lock, window_trace = window_figures(held, vdd, free, rails, found["tau_cycles"], constant,
                                               args.n)
        cpu["cpu_window_start_s"] = placement.pop("cpu_window_start_s")
        result.update(placement)
        result.update(in_lock)
        offset = in_lock["window_start_offset_ps"] * 1e-12
        result["locked"] = int(result["settled"] and result["held"]
                               and in_lock["window_edges_min"] == args.n
                               == in_lock["window_edges_max"]
                               and in_lock["correction_sign"] == 1
                               and result["settle_correction_sign"] == 1)
        traces.update({"window_time": window_trace["time"], "window_error": window_trace["error"]})
        stored.update({f"fine_{k}": v for k, v in held.items()})
    result.update(cpu)
    result["cpu_s"] = sum(cpu.values())

    # the plot puts the window run after the settling run from +2 ns on one time axis
    time, error = traces["plus_time"], traces["plus_error"]
    if "window_time" in traces:
        time = np.r_[time, traces["window_time"] + records["plus"]["time"][-1]]
        error = np.r_[error, traces["window_error"]]
    np.savez(folder / "lock_errors.npz", time=time, error=error, **traces)
    np.savez_compressed(folder / "lock_waves.npz", **stored)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if sample and not result["settled"]:
        raise measure.MeasureError("the sample's loop did not settle, so it has no settled phase error")
    if abs(offset) > START_ALLOWANCE:
        raise measure.MeasureError(f"the window's first comparison is {offset * 1e12:.2f} ps off its "
                                   f"start, over {START_ALLOWANCE * 1e12:.0f} ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
