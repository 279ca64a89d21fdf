#!/usr/bin/env python3
"""Spur bench: the ripple on vctl in lock at 800 MHz and the oscillator's gain there.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

from ragwort import measure, netlist, oscillator, spice, spur  # noqa: E402
from ragwort.corners import corners  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 16
F_LOCK = N * F_REF
EDGE = 100e-12
FIRST_EDGE = 5e-9
RELEASE = 2.5e-9
# the ripple is read between quiet points 2 ns ahead of a reference edge
QUIET = 2e-9
SEARCH_CYCLES = (1, 2)
FINAL_CYCLES = (2, 2)
SEARCH_OFFSETS = (-30e-12, 30e-12)
# about what the drift of a short run resolves
SPO_TOLERANCE = 4e-12
FINAL_RUNS = 3
OSC_CYCLES = 6
# steps a period at most; with the default trtol the pulses' charge moved by a factor of
# two with this cap, so the decks set trtol=1 and the step control resolves the pulses
STEPS = 100
LEAST_SPAN = 0.04
SWEEP_SPAN = 0.15
SWEEP_STEP = 0.05
FINE_STEP = 0.001


def seeded_header(folder, header):
    """The corner header with ngspice's seed fixed.

    With mismatch on, each run must draw the same devices, or the search runs
    and the final run would see different pumps. Under the sign-off tool the
    seed is the sample's.
    """
    folder.mkdir(parents=True, exist_ok=True)
    # the sign-off tool writes its own header.spice in the same folder
    path = folder / "seeded_header.spice"
    if path.resolve() == Path(header).resolve():
        raise ValueError(f"{path} would include itself")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    path.write_text(f".include {Path(header).resolve()}\n.options seed={seed}\n")
    return path


def oscillator_point(folder, header, band, vctl, vdd, f_guess=F_LOCK):
    """Frequency and mean ring supply of the oscillator path with vctl from a source."""
    text, start, _ = oscillator.deck(header, band, vctl=vctl, vdd=vdd, cycles=OSC_CYCLES,
                                     f_guess=f_guess)
    name = f"osc_b{band}_v{vctl:.4f}"
    _, cpu = spice.run(text.replace("osc.txt", f"{name}.txt"), folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["clk", "vring", "idd"])
    t = data["time"]
    rises = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
    settled = rises[rises > start]
    if settled.size < 4:
        raise measure.MeasureError(f"oscillator at band {band} gave {settled.size} edges after start-up")
    keep = (t >= settled[0]) & (t <= settled[-1])
    return {"f_hz": measure.frequency(settled), "vring": float(np.mean(data["vring"][keep])),
            "band": band, "vctl": vctl}, cpu


def converter_deck(header, vdd, vring):
    """The converter in every band at once, vctl swept about the window centre.

    Each block's mirror output feeds a source at the ring's supply voltage,
    which reads i_ring, and its ring is parked with its supply and outputs at ground. The
    pump branch shares only the gate, so its drain goes to vdd.
    The sweep is coarse because at ff_cold every point needs gmin stepping.
    """
    centre = oscillator.dac_voltage(16, vdd)
    low, high = centre - SWEEP_SPAN, centre + SWEEP_SPAN + SWEEP_STEP / 2
    lines = [
        "converter ring current in every band",
        f".include {header}",
        netlist.cells_text(),
        netlist.vco_open(netlist.cells_text()),
        netlist.driver_cells(),
        "vdd vdd 0 {vdd}",
        f"vctl vctl 0 {low:.4f}",
        "* static levels through kit drivers",
        *oscillator.static_pins({"hi": 1, "lo": 0}, vdd),
    ]
    for band in range(oscillator.BANDS):
        levels = " ".join("hi" if b else "lo" for b in oscillator.bits(band, 3))
        lines += [f"xconverter{band} vctl {levels} hi vdd 0 0 vdd 0 vring{band} 0 vco_open",
                  f"vring{band} vring{band} 0 {vring:.4f}"]
    lines += [
        ".options klu",
        ".control",
        f"dc vctl {low:.4f} {high:.4f} {SWEEP_STEP}",
        "wrdata converter.txt " + " ".join(f"i(vring{b})" for b in range(oscillator.BANDS)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def converter_currents(folder, header, vdd, vring):
    _, cpu = spice.run(converter_deck(header, vdd, vring), folder, "converter")
    data = spice.read_wrdata(folder / "converter.txt", [f"b{b}" for b in range(oscillator.BANDS)])
    currents = np.array([data[f"b{b}"] for b in range(oscillator.BANDS)])
    if currents.shape[1] < 4 or np.any(currents <= 0) or np.any(np.diff(currents, axis=1) <= 0):
        raise measure.MeasureError("converter ring current is not positive and rising with vctl")
    curve = CubicSpline(data["time"], currents, axis=1)
    vctl = np.arange(data["time"][0], data["time"][-1], FINE_STEP)
    return vctl, curve(vctl), curve(vctl, 1), cpu


def lock_point(folder, header, vdd):
    """Band, lock vctl and oscillator gain at 800 MHz.

    The frequency depends on the band only through i_ring. Two oscillator
    points in band 4, one at the window centre (code 16, as calibration
    compares) and one near the current for 800 MHz, give f(i_ring) as a
    local power law. The converter's i_ring(vctl) in every band then gives
    the band whose f at the centre is nearest 800 MHz, the vctl that locks
    it, and the gain K = df/di_ring * di_ring/dvctl there. Both points are
    in one band because with mismatch each converter of the sweep draws its
    own devices, and only a ratio within one of them is free of that.
    """
    centre = oscillator.dac_voltage(16, vdd)
    first, cpu = oscillator_point(folder, header, 4, centre, vdd)
    vctl, currents, slopes, used = converter_currents(folder, header, vdd, first["vring"])
    cpu += used

    def current(band, v):
        return float(np.interp(v, vctl, currents[band]))

    def vctl_at(band, i_ring):
        if not currents[band][0] <= i_ring <= currents[band][-1]:
            raise measure.MeasureError(f"band {band} can't reach {i_ring * 1e3:.3g} mA in the sweep")
        return float(np.interp(i_ring, currents[band], vctl))

    # second point where f proportional to i_ring would give 800 MHz
    i_first = current(4, centre)
    target = i_first * F_LOCK / first["f_hz"]
    if abs(np.log(target / i_first)) < LEAST_SPAN:
        target = i_first * np.exp(LEAST_SPAN if target >= i_first else -LEAST_SPAN)
    target = float(np.clip(target, currents[4][1], currents[4][-2]))
    second, used = oscillator_point(folder, header, 4, vctl_at(4, target), vdd)
    cpu += used

    i_second = current(4, second["vctl"])
    alpha = np.log(second["f_hz"] / first["f_hz"]) / np.log(i_second / i_first)
    if not np.isfinite(alpha) or alpha <= 0:
        raise measure.MeasureError("oscillator frequency does not rise with i_ring")
    i_lock = i_second * (F_LOCK / second["f_hz"]) ** (1 / alpha)
    f_centre = [second["f_hz"] * (current(b, centre) / i_second) ** alpha for b in range(oscillator.BANDS)]
    band = int(np.argmin(np.abs(np.array(f_centre) - F_LOCK)))
    v_lock = vctl_at(band, i_lock)
    kvco = alpha * F_LOCK / i_lock * float(np.interp(v_lock, vctl, slopes[band]))
    return {"band": band, "vctl": v_lock, "kvco": kvco, "alpha": float(alpha),
            "i_ring": i_lock, "points": (first, second)}, cpu


def spur_deck(header, band, code, vdd, v_lock, offset, cycles):
    """PFD, pump, filter, DAC and converter as in lock, vint and vctl started at v_lock.

    ref and fb come from sources through 50 ohm and kit buffers, fb later by
    offset. The ring is parked with its supply and outputs at ground: the converter's
    gates load vctl, and its mirror output feeds only a node of its own.
    """
    pins = {f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))}
    pins.update({f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))})
    pins.update({"osc_en": 1, "cp_en": 1, "preset": 0, "dac_en": 0, "dac_hold": 0})
    stop = FIRST_EDGE + sum(cycles) * T_REF - QUIET
    clock = f"{EDGE} {EDGE} {T_REF / 2 - EDGE:.6g} {T_REF:.6g}"
    lines = [
        "pfd, pump and filter in lock",
        f".include {header}",
        netlist.cells_text(),
        netlist.vco_open(netlist.cells_text()),
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_1"]),
        "vdd vdd 0 {vdd}",
        "* reference and feedback through 50 ohm and kit buffers, 100 ps edges",
        f"vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE:.6g} {clock})",
        "rref ref_src ref_pad 50",
        "xrefbuf ref_pad 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_1",
        f"vfb fb_src 0 pulse(0 {vdd} {FIRST_EDGE + offset:.6g} {clock})",
        "rfb fb_src fb_pad 50",
        "xfbbuf fb_pad 0 0 vdd vdd fb sky130_fd_sc_hd__clkbuf_1",
        "* static pins through kit drivers",
        *oscillator.static_pins(pins, vdd),
        "* the pfd leaves reset with both inputs low, as the close sequence does",
        f"v_pfd_rst src_pfd_rst 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vdd})",
        netlist.driven("pfd_rst", "src_pfd_rst"),
        "* blocks as in the loop",
        "xpfd ref fb pfd_rst up upb dn dnb late vdd 0 pfd",
        "xpump up upb dn dnb cp_en vctl ipump vdd 0 pump",
        "xfilter vctl vint dac_out band0 band1 band2 preset vdd 0 filter",
        "xdac code0 code1 code2 code3 code4 dac_en dac_hold dac_out vdd 0 dac",
        "xconverter vctl band0 band1 band2 osc_en ipump 0 0 vdd 0 vmir 0 vco_open",
        "xwires up upb dn dnb vctl vint dac_out ipump 0 0 0 fb 0 wires",
        "* logic inputs and the reference's wire, so both inputs carry the same load",
        "xlogic_ref ref 0 0 vdd vdd ref_seen sky130_fd_sc_hd__inv_1",
        "xlogic_div fb 0 0 vdd vdd fb_seen sky130_fd_sc_hd__inv_1",
        "cref ref 0 5f",
        "xlogic_late late 0 0 vdd vdd late_seen sky130_fd_sc_hd__inv_1",
        f".ic v(vctl)={v_lock:.6g} v(vint)={v_lock:.6g}",
        ".options method=trap klu trtol=1",
        ".control",
        f"tran {T_REF / 400:.4g} {stop:.6g} 0 {T_REF / STEPS:.4g}",
        "wrdata spur.txt v(vctl) v(vint) v(ref) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spur_run(folder, name, header, band, code, vdd, v_lock, offset, cycles):
    """Ripple, filter steps and the offset at the PFD's inputs of one run.

    cycles gives the start-up cycles left out and the cycles measured.
    """
    text = spur_deck(header, band, code, vdd, v_lock, offset, cycles).replace("spur.txt", f"{name}.txt")
    _, cpu = spice.run(text, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["vctl", "vint", "ref", "fb"])
    t = data["time"]
    start = FIRST_EDGE + cycles[0] * T_REF - QUIET
    result = spur.ripple(t, data["vctl"], F_REF, start, cycles[1])
    result["vint_steps"] = spur.period_steps(t, data["vint"], F_REF, start, cycles[1])
    result["vctl_steps"] = spur.period_steps(t, data["vctl"], F_REF, start, cycles[1])
    ref = measure.crossings(t, data["ref"], vdd / 2, True, 0.1 * vdd)
    fb = measure.crossings(t, data["fb"], vdd / 2, True, 0.1 * vdd)
    errors = measure.phase_errors(ref[ref > start], fb, T_REF)
    result["offset_s"] = measure.static_phase_error(errors)
    return result, data, cpu


def final_pair(drifts):
    """The two final runs about zero drift, or the two nearest it, and where zero lies between them."""
    sides = spur.bracket(drifts)
    a, b = sides if sides is not None else sorted(int(k) for k in np.argsort(np.abs(drifts))[:2])
    return a, b, spur.zero_drift_offset((0.0, 1.0), [drifts[a], drifts[b]])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = Path(args.folder or netlist.ROOT / f"build/spur/{args.corner}").resolve()
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    header = seeded_header(folder, spice.corner_header(args.corner))

    lock, cpu = lock_point(folder / "oscillator", header, vdd)
    band, v_lock = lock["band"], lock["vctl"]
    code = int(np.argmin([abs(oscillator.dac_voltage(c, vdd) - v_lock) for c in range(oscillator.CODES)]))

    # static offset: zero drift by a line through two short runs
    runs = []
    for k, offset in enumerate(SEARCH_OFFSETS):
        run, _, used = spur_run(folder, f"search{k}", header, band, code, vdd, v_lock, offset,
                                SEARCH_CYCLES)
        cpu += used
        runs.append(run)
    drifts, _ = spur.charge_drifts([r["vint_steps"] for r in runs], [r["vctl_steps"] for r in runs])
    slope = (drifts[1] - drifts[0]) / (SEARCH_OFFSETS[1] - SEARCH_OFFSETS[0])
    offset = spur.zero_drift_offset(SEARCH_OFFSETS, drifts)

    # ripple there, or between two final runs about it when the line missed. When zero drift
    # lies too far beyond the two finals (a bend in the drift that the search's line missed,
    # as one mismatch sample has near lock), a third run goes between the runs nearest zero
    # drift on either side
    finals, final_offsets = [], []
    for attempt in range(FINAL_RUNS):
        final, data, used = spur_run(folder, f"final{attempt}", header, band, code, vdd, v_lock,
                                     offset, FINAL_CYCLES)
        cpu += used
        finals.append(final)
        final_offsets.append(offset)
        drifts, kappa = spur.charge_drifts([r["vint_steps"] for r in runs + finals],
                                           [r["vctl_steps"] for r in runs + finals])
        error = -drifts[-1] / slope
        if abs(error) <= SPO_TOLERANCE:
            break
        if len(finals) >= 2 and -1 <= final_pair(drifts[len(runs):])[2] <= 2:
            break
        sides = spur.bracket(drifts)
        if sides is None:
            offset += error
        else:
            offsets = list(SEARCH_OFFSETS) + final_offsets
            offset = spur.zero_drift_offset([offsets[k] for k in sides], [drifts[k] for k in sides])
    phasors = [f["amplitude_v"] * np.exp(1j * f["phase_rad"]) for f in finals]
    spo, phasor, nearest = finals[-1]["offset_s"], phasors[-1], finals[-1]
    if len(finals) >= 2:
        final_drifts = drifts[len(runs):]
        a, b, share = final_pair(final_drifts)
        if not -1 <= share <= 2:
            raise measure.MeasureError(f"zero drift lies {share:.3g} of the way between the final runs")
        spo = finals[a]["offset_s"] + share * (finals[b]["offset_s"] - finals[a]["offset_s"])
        phasor = phasors[a] + share * (phasors[b] - phasors[a])
        nearest = finals[a] if abs(final_drifts[a]) < abs(final_drifts[b]) else finals[b]
        error = 0.0

    result = {
        "ref_spur_dbc": spur.spur_dbc(lock["kvco"], abs(phasor), F_REF),
        "spo_ps": spo * 1e12,
        "kvco_mhz_per_v": lock["kvco"] / 1e6,
        "ripple_fundamental_mv": abs(phasor) * 1e3,
        "ripple_pp_mv": nearest["peak_to_peak_v"] * 1e3,
        "spo_error_ps": error * 1e12,
        "spo_span_ps": (max(f["offset_s"] for f in finals) - min(f["offset_s"] for f in finals)) * 1e12,
        "final_runs": len(finals),
        "search_drift_uv_low": drifts[0] * 1e6,
        "search_drift_uv_high": drifts[1] * 1e6,
        "final_drift_uv": drifts[-1] * 1e6,
        "filter_c2_over_c": kappa,
        "band": band,
        "code": code,
        "vctl_lock_v": v_lock,
        "i_ring_ma": lock["i_ring"] * 1e3,
        "alpha": lock["alpha"],
        "cpu_s": cpu,
    }
    for k, point in enumerate(lock["points"]):
        result[f"osc{k}_band"] = point["band"]
        result[f"osc{k}_vctl_v"] = point["vctl"]
        result[f"osc{k}_f_mhz"] = point["f_hz"] / 1e6
    np.savez_compressed(folder / "spur_waves.npz", **data)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"spur bench failed: {err}", file=sys.stderr)
        sys.exit(1)
