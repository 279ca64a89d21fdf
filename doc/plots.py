#!/usr/bin/env python3
"""Writes doc/tuning_tt.png and doc/lock_tt.png from the tt runs of the vco and lock benches.

Run `make tuning lock CORNER=tt` first, or give the run folders.
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def tuning(folder, out, circuits):
    data = json.loads((folder / "tuning.json").read_text())
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(data["bands"].items(), key=lambda kv: int(kv[0])):
        codes = [p["code"] for p in points]
        ax.plot(codes, [p["f_hz"] / 1e6 for p in points], marker=".", label=f"band {band}")
    ax.axhspan(400, 800, color="0.9", zorder=0)
    ax.set_xlabel("DAC code")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title(f"oscillator tuning at {data['corner']}, {circuits} (make tuning)")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock(folder, out, circuits):
    waves = np.load(folder / "lock_waves.npz")
    errors = np.load(folder / "lock_errors.npz")
    fig, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=100)
    top.set_title(f"lock at tt, N = 16, {circuits}:\nsettling runs, then the window run", fontsize=9)
    for key, label in (("settle", "from +2 ns"), ("settle_minus", "from -2 ns")):
        top.plot(waves[f"{key}_time"] * 1e6, waves[f"{key}_vctl"], lw=0.8, label=label)
    top.set_ylabel("vctl (V)")
    top.set_xlabel("time (us)")
    top.legend(fontsize=7)

    # settling runs' errors against the PFD's release, each from its first comparison
    for name, label in (("plus", "from +2 ns"), ("minus", "from -2 ns")):
        time = errors[f"{name}_time"]
        middle.plot((time - time[0]) * 1e6, errors[f"{name}_error"] * 1e9, ".", ms=3, label=label)
    middle.axhspan(-1, 1, color="0.9", zorder=0)
    middle.set_ylabel("phase error (ns)")
    middle.set_xlabel("time from the first comparison (us)")
    middle.legend(fontsize=7)

    # the last comparison is the kicked one, its reference edge 20 ps late
    window = errors["window_error"] * 1e12
    cycles = np.arange(window.size)
    bottom.plot(cycles[:-1], window[:-1], "o-", ms=3, lw=0.8, label="lead cycle and window")
    bottom.plot(cycles[-1:], window[-1:], "s", ms=4, color="C3", label="kicked comparison")
    bottom.set_ylabel("window phase error (ps)")
    bottom.set_xlabel("reference cycle of the window run")
    bottom.legend(fontsize=7)
    for ax in (top, middle, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", default=ROOT / "build/tuning/tt", type=Path)
    parser.add_argument("--lock", default=ROOT / "build/lock/tt", type=Path)
    parser.add_argument("--only", choices=("tuning", "lock"), help="draw one plot")
    parser.add_argument("--circuits", default="schematic",
                        help="what the runs simulated, named in the titles (make runs the schematics)")
    args = parser.parse_args()
    if args.only != "lock":
        tuning(args.vco, ROOT / "doc/tuning_tt.png", args.circuits)
    if args.only != "tuning":
        lock(args.lock, ROOT / "doc/lock_tt.png", args.circuits)


if __name__ == "__main__":
    main()
