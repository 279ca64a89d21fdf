"""CPU seconds that each bench printed in a sign-off run, with the total.

A command bench prints cpu_s in its command.log. A deck bench runs in one
ngspice process, whose own total analysis time (`rusage time`) in run.log
stands for its CPU time.
"""

import re
import sys
from pathlib import Path


def main(top):
    top = Path(top)
    logs = sorted(top.glob("*/spec/*/*/command.log"))
    logs += sorted(log for log in top.glob("*/spec/*/*/run.log") if not (log.parent / "command.log").exists())
    if not logs:
        print(f"no bench logs under {top}")
        return 1
    total = 0.0
    per_bench = {}
    for log in logs:
        config, bench, run = log.parts[-5], log.parts[-3], log.parts[-2]
        text = log.read_text(errors="replace")
        if log.name == "command.log":
            found = re.findall(r"^cpu_s = ([-+0-9.eE]+)\s*$", text, re.M)
        else:
            found = re.findall(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", text, re.M)
        if not found:
            print(f"{config} {bench} {run}: no cpu_s printed")
            continue
        seconds = float(found[-1])
        total += seconds
        per_bench.setdefault((config, bench), []).append((run, seconds))
    for (config, bench), runs in sorted(per_bench.items()):
        listed = ", ".join(f"{run} {seconds:.0f}" for run, seconds in runs)
        print(f"{config} {bench}: cpu_s {sum(s for _, s in runs):.0f} ({listed})")
    print(f"total cpu_s = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
