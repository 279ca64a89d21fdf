#!/usr/bin/env python3
"""Oscillator bench: converter, ring and D2S in every band at codes 0, 16 and 31, then the divider.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails.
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
        "xd2s outp outn clk vdd 0 d2s",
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

    result = {}
    curves = {}
    cpu = 0.0
    for band in range(oscillator.BANDS):
        if args.curves:
            top = oscillator.run_point(folder, header, band, code=31, vdd=vdd,
                                       behavioural=behavioural, f_guess=1.5e9)
            points, used = oscillator.sweep_band(folder, header, band, vdd, CURVE_CODES,
                                                 behavioural, 1.1 * top["f_hz"])
            cpu += used + top["cpu_s"]
        else:
            points = []
            f_guess = 300e6
            for code in CODES:
                point = oscillator.run_point(folder, header, band, code=code, vdd=vdd,
                                             behavioural=behavioural, f_guess=f_guess)
                cpu += point["cpu_s"]
                points.append({"code": code, "f_hz": point["f_hz"], "duty": point["duty"],
                               "power_w": point["power_w"]})
                f_guess = point["f_hz"] * (3.3 if code == 0 else 1.7)
        curves[band] = points
        result[f"f_b{band}_c0_mhz"] = points[0]["f_hz"] / 1e6
        result[f"f_b{band}_c31_mhz"] = points[-1]["f_hz"] / 1e6

    low = [curves[b][0]["f_hz"] for b in range(oscillator.BANDS)]
    high = [curves[b][-1]["f_hz"] for b in range(oscillator.BANDS)]
    result["f_min_mhz"] = low[0] / 1e6
    result["f_max_mhz"] = high[-1] / 1e6
    result["overlap_min_pct"] = measure.band_overlap_pct(low, high)

    top = oscillator.run_point(folder, header, oscillator.BANDS - 1, vctl=vdd - 0.1, vdd=vdd,
                               behavioural=behavioural, f_guess=max(high[-1], 1e8))
    cpu += top["cpu_s"]
    result["f_top_mhz"] = top["f_hz"] / 1e6

    f_check = 1.1 * max(high[-1], top["f_hz"])
    ok = 1
    for modulus in DIVIDER_MODULI:
        seen, used = counts(folder, header, f_check, modulus, vdd, behavioural)
        cpu += used
        good = len(seen) >= OUTPUT_CYCLES - 1 and all(c == modulus for c in seen)
        result[f"divider_n{modulus}_ok"] = int(good)
        ok &= int(good)
    result["divider_check_mhz"] = f_check / 1e6
    result["divider_counts_ok"] = ok
    result["cpu_s"] = cpu

    (folder / "tuning.json").write_text(json.dumps(
        {"corner": args.corner, "vdd": vdd, "bands": {str(b): curves[b] for b in curves}}, indent=1))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as err:
        print(f"vco bench failed: {err}", file=sys.stderr)
        sys.exit(1)
