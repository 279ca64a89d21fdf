#!/usr/bin/env python3
"""Writes doc/phase_noise_tt.png, the estimated phase noise by source at tt, from a noise run.

The run folder holds phase_noise.json, which ragwort.noise.random_jitter writes.
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"ring": "C0", "converter": "C1", "pump": "C2", "filter": "C3"}


def plot(data, run, out):
    f = np.asarray(data["f_hz"])
    by_n = data["by_n"]
    fig, axes = plt.subplots(1, len(by_n), figsize=(4.2 * len(by_n), 3.8), dpi=100, sharey=True,
                             squeeze=False)
    for ax, (n, entry) in zip(axes[0], sorted(by_n.items(), key=lambda kv: int(kv[0]))):
        total = np.zeros(f.size)
        for name, db in entry["l_dbc_per_hz"].items():
            ax.semilogx(f, db, color=COLOURS.get(name), lw=1,
                        label=f"{name} {entry['shares_ps'][name]:.2f} ps")
            total += 10 ** (np.asarray(db) / 10)
        ax.semilogx(f, 10 * np.log10(total), color="k", lw=1.5, label=f"total {entry['rj_ps']:.2f} ps")
        ax.set_title(f"N = {n}, {entry['f_out_hz'] / 1e6:.0f} MHz, band {entry['band']}", fontsize=9)
        ax.set_xlabel("offset (Hz)")
        ax.grid(alpha=0.3, which="both")
        ax.legend(fontsize=7, loc="lower left")
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    fig.suptitle(f"estimated phase noise in lock at {data['corner']}, {run}\n"
                 "an estimate from .noise and the ring's impulse sensitivity, not a measurement", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=ROOT / "build/noise/tt", type=Path, help="folder with phase_noise.json")
    parser.add_argument("--label", required=True, help="the circuits and the run, named in the title")
    args = parser.parse_args()
    data = json.loads((args.run / "phase_noise.json").read_text())
    plot(data, args.label, ROOT / "doc/phase_noise_tt.png")


if __name__ == "__main__":
    main()
