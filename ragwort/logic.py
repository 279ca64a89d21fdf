"""The control logic's cases in Icarus and cocotb, and its reset test."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["ragwort_pkg.sv", "ragwort_edge_sync.sv", "ragwort_late_catch.sv", "ragwort_window.sv",
       "ragwort_lock_detect.sv", "ragwort_regs.sv", "ragwort_sequencer.sv", "ragwort_ctrl.sv"]
CASES_DIR = ROOT / "benches/logic"
TOP = "logic_tb"

COLD_START = ["cold_start_n8", "cold_start_n12", "cold_start_n16"]
RELOCK = ["relock_n8", "relock_n12", "relock_n16"]
HOLD_TEN_MS = "hold_standby_ten_ms_relocks"
OUT_OF_BAND = ["target_below", "target_above"]
DRIFT = "relock_after_drift_since_calibration"
# the reset test's register reads, counted as one case
RESET_READ = "reset_values_read_back"


class LogicError(RuntimeError):
    """The logic's simulation could not run or left no results."""


def sources(root=ROOT):
    return [root / "rtl" / name for name in RTL]


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reset_test(folder, root=ROOT):
    """Unknown output bits after reset and registers that read back other than their
    reset values, from the Icarus reset testbench."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                            *map(str, sources(root)), str(root / "benches/logic/reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    result = {}
    for name in ("unknown_outputs", "reset_value_errors"):
        found = re.findall(rf"^{name} = (\d+)$", run.stdout, re.M)
        if run.returncode != 0 or len(found) != 1:
            raise LogicError(f"reset test gave no {name}:\n{run.stdout}{run.stderr}")
        result[name] = int(found[0])
    return result


def case_outcomes(results_xml):
    """Each case's name and whether it passed, from cocotb's JUnit results."""
    path = Path(results_xml)
    if not path.is_file():
        raise LogicError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise LogicError(f"unreadable results file {path}: {error}") from None
    outcomes = {}
    for case in root.iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        outcomes[case.get("name")] = not failed
    if not outcomes:
        raise LogicError(f"no cases in {path}")
    return outcomes


def figures_from(outcomes, records):
    """Bench figures from the cases' outcomes and the figures they recorded.

    A worst figure is nan when one of its cases recorded none, and
    out_of_band_flagged is 1 only when both ends were flagged.
    """
    def worst(names, key):
        values = [records[n][key] for n in names if key in records.get(n, {})]
        return max(values) if names and len(values) == len(names) else float("nan")

    cold = worst(COLD_START, "cold_lock_us")
    relock_names = [n for n in RELOCK + [HOLD_TEN_MS] if n in outcomes]
    relock = worst(relock_names, "relock_us") if relock_names else float("nan")
    flagged = all(records.get(n, {}).get("flagged") == 1 for n in OUT_OF_BAND)
    drift = records.get("relock_after_drift", {}).get("relock_us", float("nan"))
    return {
        "cases": len(outcomes),
        "failures": sum(1 for passed in outcomes.values() if not passed),
        "out_of_band_flagged": int(flagged),
        "cold_lock_us": cold,
        "relock_us": relock,
        "drift_relock_us": drift if DRIFT in outcomes else float("nan"),
    }


def run(params_path, folder, cases=None, root=ROOT):
    """Run the cases (all when cases is None) on a parameter file; return the figures."""
    from cocotb_tools.runner import get_runner

    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise LogicError(f"no parameter file {params_path}")
    folder = Path(folder).resolve()
    results = folder / "results"
    shutil.rmtree(results, ignore_errors=True)
    results.mkdir(parents=True)
    results_xml = folder / "results.xml"
    results_xml.unlink(missing_ok=True)
    cpu_start = children_cpu_s()

    reset = reset_test(folder / "reset", root)

    runner = get_runner("icarus")
    runner.build(sources=sources(root) + [root / "benches/logic/logic_tb.sv"], hdl_toplevel=TOP, build_dir=folder / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    # the runner hands this process's sys.path to the simulator's Python
    if str(root) not in sys.path:
        sys.path.insert(0, str(root))
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, test_dir=root / "benches/logic",
                build_dir=folder / "sim_build", testcase=cases, results_xml=str(results_xml),
                extra_env={"LOGIC_PARAMS": str(params_path), "LOGIC_RESULTS": str(results)},
                timescale=("1ns", "1ps"), log_file=folder / "cases.log")

    outcomes = case_outcomes(results_xml)
    if cases is not None:
        missing = sorted(set(cases) - set(outcomes))
        if missing:
            raise LogicError(f"cases did not run: {', '.join(missing)}")
    outcomes[RESET_READ] = reset["reset_value_errors"] == 0
    records = {p.stem: json.loads(p.read_text()) for p in sorted(results.glob("*.json"))}
    figures = figures_from(outcomes, records)
    figures["unknown_outputs"] = reset["unknown_outputs"]
    figures["cpu_s"] = children_cpu_s() - cpu_start
    figures["misses"] = sorted(name for name, passed in outcomes.items() if not passed)
    return figures
