#!/usr/bin/env python3
"""Hold bench: vint through 10 ms of hold standby in bands 0 and 7, the wake, and standby power.

The hold deck (ragwort/hold.py) runs the pump, filter and DAC on the logic's
refresh schedule for 10 ms; the wake deck takes their state from it and
wakes them with the converter, ring and D2S as osc_en rises. An operating
point of the whole block gives its static power in each standby mode.
Prints figures as `name = number` and exits non-zero when a simulation or a
reading fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragwort import hold, loopdeck, measure, netlist, oscillator, spice  # noqa: E402
from ragwort.corners import HOT, corners, settings, write_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# band and code of each run: code 0 in band 0 and code 31 in band 7, the ends of the window
RUNS = ((0, 0), (7, 31))
PINS = ("ref", "band0", "band1", "band2", "code0", "code1", "code2", "code3", "code4",
        "n0", "n1", "n2", "n3", "n4", "osc_en", "cp_en", "preset", "dac_en", "dac_hold",
        "div_rst", "pfd_rst")


def corner_header(name, folder):
    """Header file and vdd of a corner: the sign-off tool's, or one written here."""
    if os.environ.get("SIGNOFF_HEADER"):
        return spice.corner_header(), float(os.environ.get("SIGNOFF_VDD", settings(name)["vdd"]))
    try:
        corner = settings(name)
    except KeyError:
        raise SystemExit(f"unknown corner {name}") from None
    return write_header(name, folder), float(corner["vdd"])


def standby_deck(header, cells, vdd, band, code):
    """The whole block's supply power in each standby mode, at one operating point.

    The pins are the STANDBY state's: ring and pump off, divider and PFD in
    reset, the reference low. Hold has preset on with the DAC's output path
    open between refreshes; deep has preset and the DAC off. osc_en low
    parks the D2S's level shifter, so it draws leakage alone.
    """
    levels = {**{f"band{k}": b for k, b in enumerate(oscillator.bits(band, 3))},
              **{f"code{k}": b for k, b in enumerate(oscillator.bits(code, 5))},
              **{f"n{k}": b for k, b in enumerate(oscillator.bits(16, 5))},
              "ref": 0, "osc_en": 0, "cp_en": 0, "preset": 1, "dac_en": 0, "dac_hold": 1,
              "div_rst": 1, "pfd_rst": 1}
    lines = ["whole block in standby", f".include {header}", cells,
             f".include {netlist.ROOT / 'spice/pll.spice'}", f"vdd vdd 0 {vdd}"]
    for pin in PINS:
        lines += loopdeck.static_pin(pin, levels[pin], vdd)
    lines += ["xpll ref clk_out div_clk late " + " ".join(PINS[1:]) + " vdd 0 pll",
              "cload clk_out 0 150f",
              ".control", "op",
              f"let p_hold = -i(vdd)*{vdd}", 'echo "static_hold_w = $&p_hold"',
              "alter v_preset dc=0", "alter v_dac_hold dc=0", "op",
              f"let p_deep = -i(vdd)*{vdd}", 'echo "static_deep_w = $&p_deep"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(corners()) + sorted(HOT))
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, build/hold/CORNER unless given")
    parser.add_argument("--package", type=Path, default=hold.PACKAGE,
                        help="the logic's package with the refresh schedule")
    parser.add_argument("--preset-cycles", type=int,
                        help="wake preset cycles in place of the package's HoldWakeHold, for trials")
    args = parser.parse_args()
    folder = Path(args.folder or ROOT / "build/hold" / args.corner).resolve()
    header, vdd = corner_header(args.corner, folder)
    cells = netlist.cells_text()
    constants = hold.read_constants(args.package)
    if args.preset_cycles is not None:
        constants["HoldWakeHold"] = args.preset_cycles

    figures = {}
    runs = {}
    cpu = 0.0
    for band, code in RUNS:
        runs[band] = r = hold.run(folder, header, cells, vdd, band, code, constants=constants)
        cpu += r["cpu_s"]
        lsb = hold.lsb_v(vdd)
        for name in ("drift_lsb", "settled_drift_lsb", "wake_step_lsb", "wake_residue_lsb",
                     "vctl_dip_lsb"):
            figures[f"{name}_b{band}"] = r[name]
        # signed, for the model
        for name in ("kick", "wake_step", "wake_residue"):
            figures[f"{name}_signed_lsb_b{band}"] = r[f"{name}_v"] / lsb
        figures[f"ring_edges_b{band}"] = r["ring_edges"]
        figures[f"converter_ma_b{band}"] = r["converter_a"] * 1e3
        figures[f"wake_cpu_s_b{band}"] = r["wake_cpu_s"]
        figures[f"rate_b{band}_uv_per_us"] = r["drift_rate_v_per_s"]
        figures[f"deck_power_b{band}_mw"] = r["hold_power_w"] * 1e3
        figures[f"refresh_power_b{band}_mw"] = (r["hold_power_w"] - r["quiet_power_w"]) * 1e3
        figures[f"deck_deep_b{band}_mw"] = r["deep_power_w"] * 1e3

    statics = []
    for band, code in RUNS:
        log, used = spice.run(standby_deck(header, cells, vdd, band, code),
                              folder / f"standby_b{band}", "standby")
        cpu += used
        statics.append(spice.figures(log, ["static_hold_w", "static_deep_w"]))

    values = list(runs.values())
    figures["hold_drift_lsb"] = max(r["drift_lsb"] for r in values)
    figures["hold_settled_drift_lsb"] = max(r["settled_drift_lsb"] for r in values)
    figures["wake_step_lsb"] = max(r["wake_step_lsb"] for r in values)
    figures["wake_residue_lsb"] = max(r["wake_residue_lsb"] for r in values)
    refresh_mw = max(figures[f"refresh_power_b{band}_mw"] for band, _ in RUNS)
    figures["hold_power_mw"] = max(r["hold_power_w"] for r in values) * 1e3
    figures["refresh_power_mw"] = refresh_mw
    figures["static_hold_uw"] = max(s["static_hold_w"] for s in statics) * 1e6
    figures["standby_hold_uw"] = figures["static_hold_uw"] + refresh_mw * 1e3
    figures["standby_deep_uw"] = max(s["static_deep_w"] for s in statics) * 1e6
    figures["lead_cycles"] = constants["RefreshLead"]
    figures["preset_cycles"] = constants["HoldWakeHold"]
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, hold.HoldError, ValueError, KeyError) as err:
        print(f"hold bench failed: {err}", file=sys.stderr)
        sys.exit(1)
