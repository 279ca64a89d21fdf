#!/usr/bin/env python3
"""Writes doc/closed_loop_tt.png, the loop model's closed-loop response at N = 8 and 16.

It reads a parameter file of the model bench (benches/logic/params_tt.json
unless one is given) and draws each N in the band that calibration picks.
"""

import argparse
import json
import re
import textwrap
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ragwort import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", nargs="?", default=ROOT / "benches/logic/params_tt.json", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/closed_loop_tt.png", type=Path)
    parser.add_argument("--run", help="the run that made the parameter file, for the title")
    args = parser.parse_args()

    params = model.Params.load(args.params)
    generator = json.loads(args.params.read_text()).get("generator", "")
    found = re.search(r"\((python3 [^)]*)\)(?: on ([^;]*))?", generator)
    run = args.run or (" on ".join(g for g in found.groups() if g) if found else str(args.params))
    f = np.logspace(4, np.log10(params.f_ref_hz / 2), 400)

    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for n in (8, 16):
        band = model.calibration_band(params, n)
        bandwidth, peaking = model.bandwidth_peaking(params, band, n)
        h = np.abs(model.closed_loop(params, band, n, f))
        ax.semilogx(f / 1e6, 20 * np.log10(h),
                    label=f"N = {n}, band {band}: {bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB peaking")
    ax.axhline(-3, color="0.6", lw=0.8, ls="--")
    ax.axvspan(1.875, 3.125, color="0.92", zorder=0, label="bandwidth limits")
    ax.set_ylim(-20, 4)
    ax.set_xlabel("offset frequency (MHz)")
    ax.set_ylabel("|H| (dB)")
    title = textwrap.fill(f"closed loop at {params.corner}, loop model with parameters from {run}", 95)
    ax.set_title(title, fontsize=7)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
