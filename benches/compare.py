#!/usr/bin/env python3
"""Compare bench: the model's blocks at one corner, then the transistor loop's steps against it.

The blocks are measured as the model bench measures them, with the pump and
charge at the lock point of N = 8 and without the hold deck; then a phase
step and a frequency step run on the transistor loop in the band that N = 8
locks in (`ragwort.compare`). Prints figures as `name = number` and exits
non-zero when a simulation or a measurement fails.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragwort import blocks, measure, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    from ragwort import compare, model

    corner, folder, vdd, header, cells = blocks.setup(args.corner, args.folder, "compare")
    d, summary, cpu = blocks.measure_blocks(folder, header, cells, vdd, args.corner, corner["temp"],
                                            compare.N, standby=False)
    blocks.write_params(d, folder, blocks.bench_command("benches/compare.py"))
    params = model.Params.from_dict(d)

    result = blocks.parameter_figures(d, summary, model)
    cpu_total = sum(cpu.values())
    for name, used in cpu.items():
        result[f"cpu_{name}_s"] = used

    band = model.calibration_band(params, compare.N)
    code = model.calibration_code(params, band, compare.N)
    try:
        steps = compare.run(params, band, code, header, vdd, folder / "compare")
    except compare.UnreadSteps as err:
        # the run still counts against the budget
        blocks.print_figures({"cpu_compare_s": err.cpu_s, "cpu_s": cpu_total + err.cpu_s})
        raise
    result["compare_band"] = band
    result["compare_code"] = code
    for name, value in steps.items():
        if isinstance(value, (int, float)) and name != "cpu_s":
            result[name] = value
    cpu_total += float(steps["cpu_s"])
    result["cpu_compare_s"] = float(steps["cpu_s"])
    result["cpu_s"] = cpu_total
    blocks.print_figures(result)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError, KeyError) as err:
        print(f"compare bench failed: {err}", file=sys.stderr)
        sys.exit(1)
