import json
import shutil
from pathlib import Path

import pytest

from ragwort import flow
from ragwort.flow import FlowError

CASES = Path(__file__).parent / "cases/flow"
REPORT = (CASES / flow.CORNERS_REPORT).read_text()


def swap_paths(text, title):
    """The report with the two paths of one section in the other order."""
    head, rest = text.split(title + "\n", 1)
    rule, rest = rest.split("\n", 1)
    body, tail = rest.split("\n\n=", 1)
    first, second = body.split("\n\n\nStartpoint:", 1)
    swapped = "Startpoint:" + second + "\n\n\n" + first
    return head + title + "\n" + rule + "\n" + swapped + "\n\n=" + tail


def test_worst_slack_of_each_corner_and_check():
    assert flow.worst_path(REPORT, "slow", "setup")["slack_ns"] == 0.304
    assert flow.worst_path(REPORT, "slow", "hold")["slack_ns"] == 0.452
    assert flow.worst_path(REPORT, "fast", "setup")["slack_ns"] == -0.125
    assert flow.worst_path(REPORT, "fast", "hold")["slack_ns"] == 0.160


def test_worst_path_names_its_ends():
    path = flow.worst_path(REPORT, "fast", "setup")
    assert path["start"] == "u_sequencer.state_q[1]$_DFF_PN0_"
    assert path["end"] == "u_sequencer.code_q[4]$_DFFE_PN1P_"


@pytest.mark.parametrize("corner, check, slack", [
    ("slow", "setup", 0.304), ("slow", "hold", 0.452), ("fast", "setup", -0.125), ("fast", "hold", 0.160)])
def test_worst_slack_in_either_order(corner, check, slack):
    swapped = swap_paths(REPORT, f"finish {corner} {check}")
    assert swapped != REPORT
    assert flow.worst_path(swapped, corner, check)["slack_ns"] == slack


def test_unconstrained_endpoints():
    assert flow.unconstrained_endpoints(REPORT) == 2


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert flow.route_violations(flow.read_metrics(CASES / flow.ROUTE_METRICS)) == 5


def test_cells_and_area_leave_fill_out():
    assert flow.cells(flow.read_metrics(CASES / flow.FINAL_METRICS)) == (2389, 17569.4)


def test_figures_from_a_folder():
    figures, paths = flow.figures(CASES, CASES)
    assert figures == {"route_violations": 5, "slow_setup_slack_ns": 0.304, "slow_hold_slack_ns": 0.452,
                       "fast_setup_slack_ns": -0.125, "fast_hold_slack_ns": 0.160,
                       "unconstrained_endpoints": 2, "check_setup_warnings": 1, "cells": 2389,
                       "area_um2": 17569.4}
    assert paths["slow_setup_slack_ns"]["end"] == "u_window.start_q[7]$_DFFE_PN0P_"


@pytest.mark.parametrize("old, new", [
    ("0.304   slack (MET)", "0.3O4   slack (MET)"),
    ("0.304   slack (MET)", "0.304   slack"),
    ("-0.125   slack (VIOLATED)", "-0.125   slack (MET)"),
    ("0.160   slack (MET)", "0.160   slack (VIOLATED)"),
    ("finish fast hold", "finish fast hold again"),
    ("Corner: fast", "Corner: slow"),
    ("Path Type: min\nCorner: slow", "Path Type: max\nCorner: slow"),
    ("Startpoint: psel", "Startpoint:"),
    ("unconstrained endpoints 2", "unconstrained endpoints 3"),
    ("unconstrained endpoints 2", "unconstrained endpoints two"),
    ("finish slow setup\n" + "-" * 74, "finish slow setup"),
])
def test_garbled_report_raises(old, new):
    assert old in REPORT
    garbled = REPORT.replace(old, new, 1)
    with pytest.raises(FlowError):
        flow.timing(garbled)


def test_section_with_no_path_raises():
    empty = REPORT.replace("Startpoint: psel", "No paths found.\n\nStartpoint: psel", 1)
    with pytest.raises(FlowError):
        flow.worst_path(empty, "fast", "hold")


@pytest.mark.parametrize("name, key, value", [
    (flow.ROUTE_METRICS, "detailedroute__route__drc_errors", None),
    (flow.ROUTE_METRICS, "detailedroute__antenna__violating__nets", "0"),
    (flow.ROUTE_METRICS, "detailedroute__route__drc_errors", 1.5),
    (flow.FINAL_METRICS, "finish__design__instance__count__stdcell", None),
    (flow.FINAL_METRICS, "finish__design__instance__area__stdcell", "N/A"),
])
def test_garbled_metrics_raise(tmp_path, name, key, value):
    for case in (flow.CORNERS_REPORT, flow.ROUTE_METRICS, flow.FINAL_METRICS):
        shutil.copy(CASES / case, tmp_path / case)
    metrics = json.loads((tmp_path / name).read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    (tmp_path / name).write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        flow.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("missing", [flow.CORNERS_REPORT, flow.ROUTE_METRICS, flow.FINAL_METRICS])
def test_missing_file_raises(tmp_path, missing):
    for case in (flow.CORNERS_REPORT, flow.ROUTE_METRICS, flow.FINAL_METRICS):
        if case != missing:
            shutil.copy(CASES / case, tmp_path / case)
    with pytest.raises(FlowError):
        flow.figures(tmp_path, tmp_path)


def test_truncated_metrics_raise(tmp_path):
    (tmp_path / flow.ROUTE_METRICS).write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(FlowError):
        flow.read_metrics(tmp_path / flow.ROUTE_METRICS)


def test_check_setup_lines_counted():
    assert flow.check_setup_warnings(REPORT) == 1
    clean = REPORT.replace("Warning: There are 2 unconstrained endpoints.\n", "", 1)
    assert clean != REPORT
    assert flow.check_setup_warnings(clean) == 0
    looped = REPORT.replace("Warning: There are 2 unconstrained endpoints.",
                            "Warning: There are 2 unconstrained endpoints.\nWarning: There is 1 combinational loop.", 1)
    assert flow.check_setup_warnings(looped) == 2


def test_missing_check_setup_section_raises():
    cut = REPORT[:REPORT.index("finish check_setup")].rstrip().rsplit("\n", 1)[0]
    with pytest.raises(FlowError):
        flow.check_setup_warnings(cut)
