#!/usr/bin/env python3
"""Oscillator bench: converter, ring and D2S in every band at codes 0, 16 and 31, then the divider.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails. A point where the ring gives no
steady oscillation counts in start_failures, and every figure that needs it
is printed as failed.
"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragwort import measure, netlist, oscillator, spice  # noqa: E402
from ragwort.corners import corners  # noqa: E402

CODES = (0, 16, 31)
# band 0 at CODES, schematic at tt
BAND0_GUESS_HZ = (150e6, 460e6, 760e6)
FAST_RERUN = 1.25
# Band 0, code 0 and band 7, code 31 start from each latch state with a longer allowance. At
# ff_cold the operating point from outp low at band 0, code 0 came out with the ring fighting the
# held node and 60 mA in the converter, and the first edge came only after 30 ns.
NAMED_START_CYCLES = 12
SLOW_RERUN = 1.5
CURVE_CODES = tuple(range(0, 31, 2)) + (31,)
DIVIDER_MODULI = (8, 12, 16)
OUTPUT_CYCLES = 6


def divider_deck(header, f_in, modulus, vdd, behavioural):
    """Real-edged differential source into the D2S, which drives the divider and the buffer."""
    period = 1 / f_in
    swing = 0.75 * vdd
    edge = 0.15 * period
    stop = 3e-9 + (OUTPUT_CYCLES + 2) * modulus * period
    pins = {f"n{k}": b for k, b in enumerate(oscillator.bits(modulus, 5))}
    lines = [
        "d2s and divider at the top frequency",
        f".include {header}",
        netlist.cells_text(behavioural),
        netlist.driver_cells(["sky130_fd_sc_hd__clkbuf_16"]),
        "vdd vdd 0 {vdd}",
        "* differential clock through 50 ohm",
        f"vp src_p 0 pulse(0 {swing:.4g} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g})",
        f"vn src_n 0 pulse({swing:.4g} 0 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g})",
        "rp src_p outp 50",
        "rn src_n outn 50",
        "* static pins and reset release through kit drivers",
        *oscillator.static_pins(pins, vdd),
        f"v_div_rst src_div_rst 0 pwl(0 0 2n 0 2.1n {vdd})",
        netlist.driven("div_rst", "src_div_rst"),
        "* dut with its loads",
        "xd2s outp outn vdd clk vdd 0 d2s",
        "xdivider clk div_clk n0 n1 n2 n3 n4 div_rst vdd 0 divider",
        "xclkbuf clk clk_out vdd 0 clkbuf",
        "xload clk_out 0 0 vdd vdd tile_clk sky130_fd_sc_hd__clkbuf_16",
        "cwire clk_out 0 150f",
        "xlogic div_clk 0 0 vdd vdd div_seen sky130_fd_sc_hd__inv_1",
        ".options method=trap klu",
        ".control",
        f"tran {period / 50:.4g} {stop:.4g}",
        "wrdata divide.txt v(clk) v(div_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def counts(folder, header, f_in, modulus, vdd, behavioural):
    """Input edges between successive divider output edges, after the first output edge."""
    name = f"divide_n{modulus}"
    text = divider_deck(header, f_in, modulus, vdd, behavioural).replace("divide.txt", f"{name}.txt")
    _, cpu = spice.run(text, folder, name)
    data = spice.read_wrdata(folder / f"{name}.txt", ["clk", "div"])
    t = data["time"]
    clk = measure.crossings(t, data["clk"], vdd / 2, True, 0.1 * vdd)
    div = measure.crossings(t, data["div"], vdd / 2, True, 0.1 * vdd)
    if div.size < 3:
        return [], cpu
    return [int(np.count_nonzero((clk > a) & (clk <= b))) for a, b in zip(div[:-1], div[1:])], cpu


def band_guess(band, previous):
    """Expected frequencies at CODES: the band below scaled by the unit count, n = 4 + band."""
    if previous is None or not all(p["steady"] for p in previous):
        return [f * (4 + band) / 4 for f in BAND0_GUESS_HZ]
    return [p["f_hz"] * (4 + band) / (3 + band) for p in previous]


def held(folder, name, header, band, vdd, guess, behavioural, codes=CODES, vctl=None, latch="outp_low",
         start_cycles=oscillator.START_CYCLES):
    """Codes held one after another in one transient from a latch state, run again once if the guess was far off.

    guess holds the expected frequency at each code. The run goes again when
    its top ran faster than FAST_RERUN times the guess, so under 40 steps a
    cycle, or when a point's edges came slower than 1 / SLOW_RERUN of its
    guess, so that its window held too few of them. A point after a code step
    whose window holds no edge has stopped, and counts as a start failure as
    it stands. One that still runs without a steady oscillation, most often
    because the ring supply was still settling at the bottom of a band, is
    then measured alone from outp low at its own operating point, and that
    run judges it.
    """
    cpu = 0.0
    for attempt in range(2):
        points, used = oscillator.hold_points(folder, name, header, band, vdd, [1 / f for f in guess],
                                              max(guess), codes, vctl, latch, behavioural, start_cycles)
        cpu += used
        fast = any(p["steady"] and p["f_hz"] > FAST_RERUN * max(guess) for p in points)
        slow = [k for k, p in enumerate(points) if not p["steady"] and p["spacing_s"] * guess[k] > SLOW_RERUN]
        if attempt or not (fast or slow):
            break
        guess = [p["f_hz"] if p["steady"] else (1 / p["spacing_s"] if k in slow else g)
                 for k, (p, g) in enumerate(zip(points, guess))]

    # points after a step: a stopped ring stays a failure, a settling one runs alone
    for k, point in enumerate(points[1:], start=1):
        if not point["steady"] and point["edges"] == 0:
            points[k] = {**point, "why": f"stopped after the code step, {point['why']}"}
        elif not point["steady"]:
            f_guess = 1 / point["spacing_s"] if point["spacing_s"] else guess[k]
            (alone,), used = held(folder, f"{name}_c{point['code']}", header, band, vdd, [f_guess],
                                  behavioural, (point["code"],), vctl)
            cpu += used
            points[k] = {**alone, "in_sweep": point["why"]}
    return points, cpu


def range_figures(curves):
    """f_min, f_max and the least band overlap, each with whether every point it needs oscillates steadily.

    curves holds each band's points from the bottom code to the top one.
    """
    bands = sorted(curves)
    bottom, high = curves[bands[0]][0], curves[bands[-1]][-1]
    ends = all(curves[b][k]["steady"] for b in bands for k in (0, -1))
    overlap = measure.band_overlap_pct([curves[b][0]["f_hz"] for b in bands],
                                       [curves[b][-1]["f_hz"] for b in bands]) if ends else float("nan")
    return {"f_min_mhz": (bottom["f_hz"] / 1e6, bottom["steady"]),
            "f_max_mhz": (high["f_hz"] / 1e6, high["steady"]),
            "overlap_min_pct": (overlap, ends)}


def printed(value, steady=True):
    """A figure's text; one that needs a point without steady oscillation reads as a failed measure."""
    return f"{value:.6g}" if steady and np.isfinite(value) else "failed"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", default="", help="blocks to stand in, comma separated")
    parser.add_argument("--curves", action="store_true", help="every other code of every band, for the tuning curves")
    args = parser.parse_args()
    folder = Path(args.folder or netlist.ROOT / f"build/vco/{args.corner}").resolve()
    behavioural = tuple(b for b in args.behavioural.split(",") if b)
    vdd = float(os.environ.get("SIGNOFF_VDD", corners()[args.corner]["vdd"]))
    header = spice.corner_header(args.corner)

    if args.curves:
        curves, cpu = tuning_curves(folder, header, vdd, behavioural)
        (folder / "tuning.json").write_text(json.dumps(
            {"corner": args.corner, "vdd": vdd, "bands": {str(b): curves[b] for b in curves}}, indent=1))
        print(f"cpu_s = {cpu:.6g}")
        return

    result = {}
    cases = []
    curves = {}
    cpu = 0.0
    previous = None
    for band in range(oscillator.BANDS):
        start = NAMED_START_CYCLES if band == 0 else oscillator.START_CYCLES
        points, used = held(folder, f"band{band}", header, band, vdd, band_guess(band, previous), behavioural,
                            start_cycles=start)
        cpu += used
        curves[band] = points
        previous = points
        for point in points:
            cases.append({"case": f"band {band}, code {point['code']}" + ", outp low" * (point is points[0]),
                          **point})
        result[f"f_b{band}_c0_mhz"] = (points[0]["f_hz"] / 1e6, points[0]["steady"])
        result[f"f_b{band}_c31_mhz"] = (points[-1]["f_hz"] / 1e6, points[-1]["steady"])

    # other start-ups at the ends of the range
    top_band = oscillator.BANDS - 1
    starts = [(0, CODES[0], "outp_high"), (top_band, CODES[-1], "outp_low"), (top_band, CODES[-1], "outp_high")]
    for band, code, latch in starts:
        known = curves[band][CODES.index(code)]
        f_guess = known["f_hz"] if known["steady"] else band_guess(band, None)[CODES.index(code)]
        (point,), used = held(folder, f"start_b{band}_c{code}_{latch}", header, band, vdd, [f_guess],
                              behavioural, (code,), latch=latch, start_cycles=NAMED_START_CYCLES)
        cpu += used
        cases.append({"case": f"band {band}, code {code}, {latch.replace('_', ' ')}", **point})

    result.update(range_figures(curves))
    high = curves[top_band][-1]

    f_guess = 1.1 * high["f_hz"] if high["steady"] else band_guess(top_band, None)[-1]
    (top,), used = held(folder, "top", header, top_band, vdd, [f_guess], behavioural, (0,), vctl=vdd - 0.1)
    cpu += used
    cases.append({"case": f"band {top_band}, vctl {vdd - 0.1:.3g} V, outp low", **top})
    result["f_top_mhz"] = (top["f_hz"] / 1e6, top["steady"])

    reached = [p["f_hz"] for p in (high, top) if p["steady"]]
    f_check = 1.1 * max(reached) if reached else float("nan")
    ok = 1
    for modulus in DIVIDER_MODULI:
        good = False
        if reached:
            seen, used = counts(folder, header, f_check, modulus, vdd, behavioural)
            cpu += used
            good = len(seen) >= OUTPUT_CYCLES - 1 and all(c == modulus for c in seen)
        result[f"divider_n{modulus}_ok"] = (int(good), True)
        ok &= int(good)
    result["divider_check_mhz"] = (f_check / 1e6, bool(reached))
    result["divider_counts_ok"] = (ok, True)
    result["start_failures"] = (sum(not c["steady"] for c in cases), True)
    result["cpu_s"] = (cpu, True)

    (folder / "tuning.json").write_text(json.dumps(
        {"corner": args.corner, "vdd": vdd, "bands": {str(b): curves[b] for b in curves}}, indent=1))
    (folder / "start.json").write_text(json.dumps(cases, indent=1))
    for case in cases:
        if not case["steady"]:
            print(f"no steady oscillation at {case['case']}: {case['why']}", file=sys.stderr)
    for name, (value, steady) in result.items():
        print(f"{name} = {printed(value, steady)}")


def tuning_curves(folder, header, vdd, behavioural):
    """Every other code of every band, one transient a band, for the tuning curves."""
    curves = {}
    cpu = 0.0
    for band in range(oscillator.BANDS):
        top = oscillator.run_point(folder, header, band, code=31, vdd=vdd,
                                   behavioural=behavioural, f_guess=1.5e9)
        points, used = oscillator.sweep_band(folder, header, band, vdd, CURVE_CODES,
                                             behavioural, 1.1 * top["f_hz"])
        cpu += used + top["cpu_s"]
        curves[band] = points
    return curves, cpu


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"vco bench failed: {err}", file=sys.stderr)
        sys.exit(1)
