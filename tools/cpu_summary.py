"""CPU seconds that each bench printed in a sign-off run, with the total."""

import re
import sys
from pathlib import Path


def main(top):
    top = Path(top)
    logs = sorted(top.glob("*/spec/*/*/command.log"))
    if not logs:
        print(f"no bench logs under {top}")
        return 1
    total = 0.0
    per_bench = {}
    for log in logs:
        config, bench, run = log.parts[-5], log.parts[-3], log.parts[-2]
        found = re.findall(r"^cpu_s = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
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
