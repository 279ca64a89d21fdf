"""Magic's antenna check on the drawn block (the sign-off tool runs no antenna rules).

The layout is built by make layout in a copy of its sources; Magic extracts it
with antenna data and runs antennacheck, which must finish and find nothing.
A planted patch that draws each band input as one met4 run straight down to
its gates must be found.
"""

import os
import re
import subprocess
from pathlib import Path

from layout_copy import ROOT, build_layout

# "antennacheck debug" makes each violation print; every one is also a feedback area
SCRIPT = """load vco
select top cell
extract do local
extract all
antennacheck debug
antennacheck
puts "antenna feedback areas: [feedback count]"
quit -noprompt
"""
FINISHED = "antennacheck finished."
FEEDBACK = re.compile(r"^antenna feedback areas: (\d+)$", re.M)
VIOLATION = re.compile(r"^Cell: (\S+)\nAntenna violation detected at plane (\S+)\n"
                       r"Effective antenna ratio ([0-9.]+) > limit ([0-9.]+)", re.M)


def antenna_violations(gds):
    folder = Path(gds).parent
    (folder / "antenna.tcl").write_text(SCRIPT)
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "antenna.tcl"],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          timeout=600)
    log = done.stdout + done.stderr
    assert FINISHED in log, f"magic's antenna check did not finish:\n{log[-2000:]}"
    areas = FEEDBACK.findall(log)
    assert len(areas) == 1, f"no feedback count in magic's log:\n{log[-2000:]}"
    found = VIOLATION.findall(log)
    # every violation that magic reports must be read, and none may go unprinted
    assert len(found) == log.count("Antenna violation detected"), log[-2000:]
    assert (int(areas[0]) == 0) == (not found), log[-2000:]
    return found


def test_the_drawn_block_has_no_antenna_violation(tmp_path):
    assert antenna_violations(build_layout(tmp_path)) == []


def test_band_inputs_in_one_met4_run_fail(tmp_path):
    found = antenna_violations(build_layout(tmp_path, ROOT / "tests/faults/vco_band_antenna.patch"))
    assert sorted(cell for cell, *_ in found) == ["xnand_p0", "xnand_p1", "xnand_p2"]
    assert all(plane == "metal4" and float(ratio) > float(limit) for _, plane, ratio, limit in found)
