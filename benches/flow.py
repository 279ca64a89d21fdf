#!/usr/bin/env python3
"""Flow bench: the control logic through the stock OpenROAD flow on sky130hd, at its slow and fast corners.

Prints figures as `name = number` for the sign-off tool and exits non-zero
when the flow fails or a report can't be read.
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ragwort import flow  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
# cells and area_um2 count tap cells and antenna diodes, and leave fill cells out
FIGURES = ("route_violations", "slow_setup_slack_ns", "slow_hold_slack_ns", "fast_setup_slack_ns",
           "fast_hold_slack_ns", "unconstrained_endpoints", "check_setup_warnings", "cells", "area_um2",
           "cpu_s")


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise flow.FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["make", "-f", str(Path(flow_home) / "Makefile"),
                               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}"],
                              cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise flow.FlowError(f"the flow exited with {done.returncode}, see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=1, help="flow threads (the sign-off uses 1)")
    args = parser.parse_args()
    folder = Path(args.folder or ROOT / "build/flow").resolve()
    work = folder / "orfs"
    stage = Path("sky130hd/ragwort_ctrl/base")

    try:
        run_flow(work, args.cores)
        figures, paths = flow.figures(work / "reports" / stage, work / "logs" / stage)
    except flow.FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for name, path in paths.items():
        if path["slack_ns"] < 0:
            print(f"{name}: {path['slack_ns']:.3f} ns from {path['start']} to {path['end']}",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
