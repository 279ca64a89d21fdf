#!/usr/bin/env python3
"""Lock bench: the whole loop at N = 16 from preset codes with a phase error.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragwort import measure, netlist, oscillator, spice  # noqa: E402
from ragwort.corners import corners  # noqa: E402
from ragwort.rawfile import read_ascii  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 16
T_VCO = T_REF / N
REF_DELAY = 5e-9
RELEASE_CYCLE = 2
# released 2.6 ns after a reference edge for about 2 ns of error at the first
# comparison, because the divider's count starts on the next ring edge
RELEASE_OFFSET = 2.6e-9
SETTLE_CYCLES = 100
FINE_CYCLES = 10
LOCK_WINDOW = 1e-9
LOCK_COUNT = 16
CONTROL_PINS = ("osc_en", "cp_en", "preset", "dac_en", "div_rst", "pfd_rst")
EDGE = 100e-12


def control_waveforms(release_offset):
    """Pin levels over time in the order of the CLOSE state.

    The divider is released on a reference edge, the PFD on the next falling
    edge, then the preset opens, the DAC turns off and the pump turns on.
    """
    ref_edge = REF_DELAY + RELEASE_CYCLE * T_REF
    divider_free = ref_edge + release_offset
    pfd_free = ref_edge + T_REF / 2 + 0.3e-9
    close = ref_edge + T_REF / 2 + 2e-9
    return {
        "osc_en": [(0, 1)],
        "dac_en": [(0, 1), (close, 0)],
        "preset": [(0, 1), (close, 0)],
        "cp_en": [(0, 0), (close, 1)],
        "div_rst": [(0, 1), (divider_free, 0)],
        "pfd_rst": [(0, 1), (pfd_free, 0)],
    }


def pwl(changes, vdd, shift=0.0):
    """PWL source text for a pin's driver input; the kit inverter flips it back."""
    points = []
    for when, value in changes:
        v = vdd * (1 - value)
        when -= shift
        if not points:
            points.append((0.0, v))
        elif when > 0:
            points.append((when, points[-1][1]))
            points.append((when + EDGE, v))
        else:
            points[-1] = (0.0, v)
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def bench_deck(header, band, code, vdd, behavioural, release_offset, fine=False, shift=0.0,
               initial=None):
    """The loop with its drivers and loads.

    Both runs let ngspice bypass devices whose terminals are still, which more
    than halves their time. Bypass moves the free-running frequency by about
    0.04 %, so the two runs must share it: a fine run without it starts with a
    frequency step that the loop takes some 60 ps of phase to correct.
    """
    probe, ports, rails = netlist.pll_probe()
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    pins.update({f"n{k}": b for k, b in enumerate(oscillator.bits(N, 5))})
    waves = control_waveforms(release_offset)
    if fine:
        waves = {pin: [(0, changes[-1][1])] for pin, changes in waves.items()}
    lines = [
        "whole loop, lock from preset",
        f".include {header}",
        netlist.cells_text(behavioural),
        f".include {netlist.ROOT / 'spice/pll.spice'}",
        probe,
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__clkbuf_1"]),
        "vdd vdd 0 {vdd}",
        *[f"v{rail} {rail} 0 {{vdd}}" for rail in rails],
        "* reference through 50 ohm and a kit buffer, 100 ps edges",
        f"vref ref_src 0 pulse(0 {vdd} {(REF_DELAY - shift) % T_REF:.6g} {EDGE} {EDGE} "
        f"{T_REF / 2 - EDGE:.6g} {T_REF:.6g})",
        "rref ref_src ref_pad 50",
        "xrefbuf ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1",
        "* static pins through kit drivers",
        *oscillator.static_pins(pins, vdd),
        "* control sequence through kit drivers",
    ]
    for pin in CONTROL_PINS:
        lines.append(f"v_{pin} src_{pin} 0 {pwl(waves[pin], vdd, shift=shift)}")
        lines.append(netlist.driven(pin, f"src_{pin}"))
    connect = {p: p for p in ports}
    connect.update({"vdd": "vdd", "vss": "0"})
    lines += [
        "* the loop",
        "xpll " + " ".join(connect[p] for p in ports) + " " + " ".join(rails) + " pll_probe",
        "* loads: tile clock, logic inputs",
        "xtile clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "ctile clk_out 0 150f",
        "xlogic_div div_clk 0 0 vdd vdd div_seen sky130_fd_sc_hd__inv_1",
        "xlogic_late late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1",
    ]
    if initial:
        lines.append(".ic " + " ".join(f"v({n})={v:.6g}" for n, v in initial.items()))
    else:
        lines.append(".ic v(xpll.outp)=0")
    lines.append(".options method=trap klu bypass=1")
    return lines, rails


def simulate(folder, header, band, code, vdd, behavioural, release_offset):
    settle_stop = REF_DELAY + (RELEASE_CYCLE + SETTLE_CYCLES) * T_REF + 15e-9
    probes = ["v(ref)", "v(div_clk)", "v(clk_out)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctl)"]

    lines, rails = bench_deck(header, band, code, vdd, behavioural, release_offset)
    names_deck = lines + [".control", "op", "set filetype=ascii", "write names.raw", ".endc", ".end"]
    _, cpu_names = spice.run("\n".join(names_deck) + "\n", folder, "names")
    names, _ = read_ascii(folder / "names.raw")
    nodes = [n for n in names if not n.startswith("i(") and "#" not in n and n.lower() != "time"]
    nodes = [n[2:-1] if n.startswith("v(") else n for n in nodes]

    currents = [f"i(v{rail})" for rail in rails]
    saved = probes + currents + [f"v({n})" for n in nodes]
    settle = lines + [
        ".control",
        *["save " + " ".join(saved[k:k + 40]) for k in range(0, len(saved), 40)],
        f"tran {T_VCO / 50:.4g} {settle_stop:.6g}",
        "wrdata settle.txt " + " ".join(probes + currents),
        *[f"print v({n})[length(time)-1]" for n in nodes],
        ".endc", ".end",
    ]
    settle_text = "\n".join(settle)
    settle_log, cpu_settle = spice.run(settle_text + "\n", folder, "settle")
    initial = {}
    for line in settle_log.splitlines():
        if line.startswith("v(") and "[length(time)-1] =" in line:
            name = line[2:line.index(")[")]
            initial[name] = float(line.split("=")[1])
    missing = set(nodes) - set(initial)
    if missing:
        raise spice.SpiceError(f"settle run gave no final voltage for {len(missing)} nodes")

    fine_stop = FINE_CYCLES * T_REF
    fine_lines, _ = bench_deck(header, band, code, vdd, behavioural, release_offset, fine=True,
                               shift=settle_stop, initial=initial)
    fine = fine_lines + [
        ".control",
        f"tran {T_VCO / 200:.4g} {fine_stop:.6g}",
        "wrdata fine.txt " + " ".join(probes + currents),
        ".endc", ".end",
    ]
    _, cpu_fine = spice.run("\n".join(fine) + "\n", folder, "fine")
    columns = ["ref", "fb", "clk", "up", "dn", "vctl"] + rails
    return (spice.read_wrdata(folder / "settle.txt", columns),
            spice.read_wrdata(folder / "fine.txt", columns),
            cpu_names + cpu_settle + cpu_fine, rails)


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


def figures(settle, fine, vdd, rails):
    t = settle["time"]
    pfd_free = REF_DELAY + RELEASE_CYCLE * T_REF + T_REF / 2
    ref = measure.crossings(t, settle["ref"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, settle["fb"], vdd / 2, True, 0.1 * vdd)
    ref = ref[ref > pfd_free]
    errors = measure.phase_errors(ref, fb, T_REF)
    settled_at = measure.lock_point(errors, LOCK_WINDOW, LOCK_COUNT)
    sign, initial_error = first_correction_sign(settle, vdd, pfd_free)

    tf = fine["time"]
    ref_f = measure.crossings(tf, fine["ref"], vdd / 2, True, 0.1 * vdd)
    fb_f = measure.crossings(tf, fine["fb"], vdd / 2, True, 0.1 * vdd)
    fine_errors = measure.phase_errors(ref_f, fb_f, T_REF)
    held = bool(np.all(np.abs(fine_errors) <= LOCK_WINDOW))
    clk = measure.crossings(tf, fine["clk"], vdd / 2, True, 0.1 * vdd)
    window = (ref_f[0], ref_f[-1])
    clk = clk[(clk >= window[0]) & (clk <= window[1])]

    result = {
        "locked": int(settled_at is not None and held),
        "lock_time_us": (ref[settled_at] - pfd_free) * 1e6 if settled_at is not None else -1,
        "initial_error_ns": initial_error * 1e9,
        "first_correction_sign": sign,
        "spe_ps": abs(measure.static_phase_error(fine_errors)) * 1e12,
        "spe_signed_ps": measure.static_phase_error(fine_errors) * 1e12,
        "dj_pp_ps": measure.tie_peak_to_peak(clk) * 1e12,
        "f_out_mhz": measure.frequency(clk) / 1e6,
        "vctl_v": float(np.mean(fine["vctl"])),
    }
    total = 0.0
    for rail in rails:
        p = -measure.mean_power(tf, vdd + 0 * tf, fine[rail], *window)
        result[f"power_{rail[4:]}_mw"] = p * 1e3
        total += p
    result["power_mw"] = total * 1e3
    trace = {"time": np.r_[ref, ref_f + t[-1]], "error": np.r_[errors, fine_errors]}
    return result, trace


def calibrate(folder, header, vdd, behavioural, target=N * F_REF):
    """Band and code by the logic's search: SAR on band at code 16, then on code."""
    cache = {}

    def f(band, code):
        if (band, code) not in cache:
            cache[band, code] = oscillator.run_point(folder, header, band, code=code, vdd=vdd,
                                                     behavioural=behavioural)
        return cache[band, code]["f_hz"]

    band = 0
    for bit in (4, 2, 1):
        if f(band + bit, 16) <= target:
            band += bit
    if band < 7 and abs(f(band + 1, 16) - target) < abs(f(band, 16) - target):
        band += 1
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f(band, code + bit) <= target:
            code += bit
    if code < 31 and abs(f(band, code + 1) - target) < abs(f(band, code) - target):
        code += 1
    return band, code, f(band, code), sum(point["cpu_s"] for point in cache.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", default="", help="blocks to stand in, comma separated")
    parser.add_argument("--release-offset", type=float, default=RELEASE_OFFSET)
    args = parser.parse_args()
    folder = Path(args.folder or netlist.ROOT / f"build/lock/{args.corner}").resolve()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    header = spice.corner_header(args.corner)

    band, code, f_preset, cpu_calibration = calibrate(folder / "calibration", header, vdd,
                                                      behavioural)
    settle, fine, cpu, rails = simulate(folder, header, band, code, vdd, behavioural,
                                        args.release_offset)
    result, trace = figures(settle, fine, vdd, rails)
    np.savez(folder / "lock_errors.npz", **trace)
    result.update({"band": band, "code": code, "f_preset_mhz": f_preset / 1e6, "cpu_s": cpu + cpu_calibration})
    np.savez_compressed(folder / "lock_waves.npz", **{f"settle_{k}": v for k, v in settle.items()},
                        **{f"fine_{k}": v for k, v in fine.items()})
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"lock bench failed: {err}", file=sys.stderr)
        sys.exit(1)
