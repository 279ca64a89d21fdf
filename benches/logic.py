#!/usr/bin/env python3
"""Logic bench: the control logic's cases around the loop model, and its reset test.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when the simulation can't run or leaves no results.
"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragwort import logic  # noqa: E402

FIGURES = ("cases", "failures", "out_of_band_flagged", "unknown_outputs", "cold_lock_us",
           "relock_us", "drift_relock_us", "cpu_s")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(logic.ROOT / "benches/logic/params_tt.json"),
                        help="loop model parameter file")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cases", nargs="+", help="run only these cases")
    args = parser.parse_args()
    folder = Path(args.folder or logic.ROOT / "build/logic/bench").resolve()

    try:
        figures = logic.run(args.params, folder, args.cases)
    except Exception as error:  # a crash or a missing tool is a failed run
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        value = figures[name]
        text = f"{value:.3f}" if isinstance(value, float) and not math.isnan(value) else value
        print(f"{name} = {text}")
    for name in figures["misses"]:
        print(f"missed case: {name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
