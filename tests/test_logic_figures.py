import math
import shutil
import subprocess
from pathlib import Path

import pytest

from ragwort import logic

JUNIT = """<testsuites><testsuite name="all">
<testcase name="cold_start_n8" classname="logic_cases"/>
<testcase name="relock_n12" classname="logic_cases"><failure message="relock 2.1 us"/></testcase>
<testcase name="register_writes" classname="logic_cases"/>
</testsuite></testsuites>
"""


def test_outcomes_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(JUNIT)
    assert logic.case_outcomes(path) == {"cold_start_n8": True, "relock_n12": False,
                                         "register_writes": True}


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite", "<testsuites></testsuites>"])
def test_outcomes_garbled_fails(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.case_outcomes(path)


def test_outcomes_missing_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.case_outcomes(tmp_path / "results.xml")


def cold_records(values):
    return {name: {"cold_lock_us": v} for name, v in zip(logic.COLD_START, values)}


@pytest.mark.parametrize("values", [(15.1, 15.7, 15.4), (15.7, 15.4, 15.1)])
def test_cold_lock_is_the_worst_in_either_order(values):
    outcomes = {name: True for name in logic.COLD_START}
    figures = logic.figures_from(outcomes, cold_records(values))
    assert figures["cold_lock_us"] == pytest.approx(15.7)
    assert figures["cases"] == 3 and figures["failures"] == 0


def test_relock_worst_and_failures_counted():
    outcomes = {"relock_n8": True, "relock_n12": False, "relock_n16": True}
    records = {"relock_n8": {"relock_us": 1.2}, "relock_n12": {"relock_us": 2.1},
               "relock_n16": {"relock_us": 0.9}}
    figures = logic.figures_from(outcomes, records)
    assert figures["relock_us"] == pytest.approx(2.1)
    assert figures["failures"] == 1 and figures["cases"] == 3


def test_missing_record_gives_nan():
    outcomes = {name: True for name in logic.COLD_START}
    records = cold_records((15.1, 15.7, 15.4))
    del records["cold_start_n12"]
    assert math.isnan(logic.figures_from(outcomes, records)["cold_lock_us"])


@pytest.mark.parametrize("below, above, flagged", [(1, 1, 1), (1, 0, 0), (0, 1, 0)])
def test_out_of_band_needs_both_ends(below, above, flagged):
    records = {"target_below": {"flagged": below}, "target_above": {"flagged": above}}
    outcomes = {"target_below_band0_code0_fails": True, "target_above_band7_code31_fails": True}
    assert logic.figures_from(outcomes, records)["out_of_band_flagged"] == flagged


def copy_logic(tmp_path):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(logic.ROOT / folder, tmp_path / folder)
    return tmp_path


def test_reset_test_clean():
    result = logic.reset_test(Path("build/logic/test_reset").resolve())
    assert result == {"unknown_outputs": 0, "reset_value_errors": 0}


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    root = copy_logic(tmp_path)
    sequencer = root / "rtl/ragwort_sequencer.sv"
    text = sequencer.read_text()
    assert "      band_q        <= ResetBand;\n" in text
    sequencer.write_text(text.replace("      band_q        <= ResetBand;\n", "", 1))
    # unknown while reset is held; the disabled sequencer loads the band once released
    assert logic.reset_test(tmp_path / "out", root) == {"unknown_outputs": 3,
                                                        "reset_value_errors": 0}


@pytest.mark.parametrize("line, reset", [
    ("      n_q         <= ResetN;\n", "      n_q         <= 5'd15;\n"),
    ("      irq_en_q    <= '0;\n", "      irq_en_q    <= 4'b0100;\n"),
])
def test_reset_test_catches_a_wrong_reset_value(tmp_path, line, reset):
    root = copy_logic(tmp_path)
    regs = root / "rtl/ragwort_regs.sv"
    text = regs.read_text()
    assert line in text
    regs.write_text(text.replace(line, reset, 1))
    assert logic.reset_test(tmp_path / "out", root) == {"unknown_outputs": 0,
                                                        "reset_value_errors": 1}


@pytest.mark.parametrize("name", ["unknown_outputs", "reset_value_errors"])
def test_reset_test_without_result_fails(tmp_path, name):
    root = copy_logic(tmp_path)
    bench = root / "benches/logic/reset_tb.sv"
    bench.write_text(bench.read_text().replace(f'$display("{name}', '$display("outputs'))
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path / "out", root)


def synthesis_check(root):
    shutil.copy(logic.ROOT / "rtl/check.sh", root / "rtl/check.sh")
    return subprocess.run(["bash", str(root / "rtl/check.sh")], capture_output=True, text=True)


def test_synthesis_check_passes_the_logic(tmp_path):
    run = synthesis_check(copy_logic(tmp_path))
    assert run.returncode == 0, run.stderr
    assert "synth_latches = 0" in run.stdout


@pytest.mark.parametrize("planted, connection", [
    # a latch on the lock detector's input
    ("  logic held;\n  always_comb begin\n    if (div_clk) held = late;\n  end\n", "held"),
    # a truncating assignment, which slang warns about under -Wconversion
    ("  logic [1:0] narrow;\n  assign narrow = {late, div_clk, late};\n", "narrow[0]"),
])
def test_synthesis_check_fails_on_a_slip(tmp_path, planted, connection):
    root = copy_logic(tmp_path)
    top = root / "rtl/ragwort_ctrl.sv"
    text = top.read_text()
    assert ".late_i      (late)," in text
    text = text.replace(".late_i      (late),", f".late_i      ({connection}),")
    anchor = "  state_e                state;\n"
    assert anchor in text
    top.write_text(text.replace(anchor, anchor + planted))
    assert synthesis_check(root).returncode != 0


def test_synthesis_check_fails_on_a_cell_left_unmapped(tmp_path):
    root = copy_logic(tmp_path)
    script = root / "rtl/synth.ys"
    text = script.read_text()
    assert "\nabc -liberty " in text
    script.write_text("\n".join(line for line in text.splitlines() if not line.startswith("abc ")) + "\n")
    run = synthesis_check(root)
    assert run.returncode != 0
    assert "cells left unmapped" in run.stderr


def test_synthesis_check_fails_on_an_asynchronous_load(tmp_path):
    # the catch flop loading rst_ni asynchronously, which sky130hd has no cell for
    root = copy_logic(tmp_path)
    catch = root / "rtl/ragwort_late_catch.sv"
    text = catch.read_text()
    flop = ("  always_ff @(negedge ref_clk or posedge set) begin\n"
            "    if (set) caught_q <= 1'b1;\n")
    assert flop in text
    catch.write_text(text.replace("assign set = late_i && rst_ni;", "assign set = late_i || !rst_ni;")
                     .replace(flop, flop.replace("caught_q <= 1'b1", "caught_q <= rst_ni")))
    assert synthesis_check(root).returncode != 0


def test_drift_relock_read_from_its_own_case():
    outcomes = {logic.DRIFT: True, "relock_n8": True}
    records = {"relock_after_drift": {"relock_us": 1.3}, "relock_n8": {"relock_us": 0.9}}
    figures = logic.figures_from(outcomes, records)
    assert figures["drift_relock_us"] == pytest.approx(1.3)
    assert figures["relock_us"] == pytest.approx(0.9)
    del records["relock_after_drift"]
    assert math.isnan(logic.figures_from(outcomes, records)["drift_relock_us"])
    assert math.isnan(logic.figures_from({"relock_n8": True}, {"relock_n8": {"relock_us": 0.9}})["drift_relock_us"])
