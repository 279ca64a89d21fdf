#!/usr/bin/env python3
"""Model bench: the blocks at one corner, the loop model's parameters, then its figures.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when a simulation or a measurement fails. The blocks are measured by
`ragwort.blocks`; the comparison with the transistor loop is benches/compare.py.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ragwort import blocks, measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--write-params", metavar="PATH",
                        help="write the parameter file to PATH as well (the committed logic parameters)")
    parser.add_argument("--check", action="store_true",
                        help="direct oscillator runs against the derived f(vctl)")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the blocks and the loop's bandwidth, without random jitter and the logic")
    args = parser.parse_args()

    from ragwort import model

    corner, folder, vdd, header, cells = blocks.setup(args.corner, args.folder, "model")
    d, summary, cpu = blocks.measure_blocks(folder, header, cells, vdd, args.corner, corner["temp"])
    params_path = blocks.write_params(d, folder, blocks.bench_command("benches/model.py"),
                                      args.write_params)
    params = model.Params.from_dict(d)

    result = blocks.parameter_figures(d, summary, model)
    result.update(summary["standby"])
    cpu_total = sum(cpu.values())
    for name, used in cpu.items():
        result[f"cpu_{name}_s"] = used

    if args.check:
        checks, used = blocks.oscillator_check(folder / "check", header, cells, vdd, params, model,
                                               [(3, 16), (0, 31)])
        result.update(checks)
        result["cpu_check_s"] = used
        cpu_total += used

    result.update(blocks.loop_figures(params, model))
    if not args.blocks_only:
        from ragwort import logic, noise

        jitter = noise.random_jitter(header, cells, vdd, folder / "noise", params, n_values=(8, 16))
        for name, value in jitter.items():
            if name.startswith("rj_") or name.startswith("alpha_"):
                result[name] = value
        result["cpu_noise_s"] = float(jitter["cpu_s"])
        cpu_total += float(jitter["cpu_s"])
        lock = logic.run(params_path, folder / "logic",
                         cases=logic.COLD_START + logic.RELOCK + [logic.HOLD_TEN_MS])
        if lock["failures"]:
            print(f"logic cases failed: {', '.join(lock['misses'])}", file=sys.stderr)
        result["cold_lock_us"] = lock["cold_lock_us"]
        result["relock_us"] = lock["relock_us"]
        result["logic_failures"] = lock["failures"]
        result["cpu_logic_s"] = float(lock["cpu_s"])
        cpu_total += float(lock["cpu_s"])
        # a case that never locked records no time; its figure is printed as nan, which no
        # limit accepts, and the other rows are still judged
        bad = [k for k in ("cold_lock_us", "relock_us") if not np.isfinite(result[k])]
        if bad:
            print(f"the logic's cases recorded no {', '.join(bad)}", file=sys.stderr)

    result["cpu_s"] = cpu_total
    blocks.print_figures(result)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError, KeyError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
