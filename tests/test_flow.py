from pathlib import Path

import pytest

from apulse import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_corner_report_gives_each_figure():
    found = flow.corner_figures(CASES / "slow.rpt", "slow")
    assert found == {"setup_ns": 3.215, "hold_ns": 0.118, "antenna_nets": 0, "cells": 81234, "area_um2": 612345.6,
                     "core_um2": 1547858.3}


def test_setup_and_hold_are_not_swapped_and_keep_their_sign():
    found = flow.corner_figures(CASES / "fast.rpt", "fast")
    assert found["setup_ns"] == 8.1
    assert found["hold_ns"] == -0.042


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="not the report of the slow corner"):
        flow.corner_figures(CASES / "fast.rpt", "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.corner_figures(tmp_path / "slow.rpt", "slow")
    with pytest.raises(flow.FlowError, match="missing"):
        flow.drc_violations(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("dropped", ["worst slack min", "antenna nets", "logic area"])
def test_report_without_a_figure_fails(tmp_path, dropped):
    lines = [line for line in (CASES / "slow.rpt").read_text().splitlines() if not line.startswith(dropped)]
    (tmp_path / "slow.rpt").write_text("\n".join(lines) + "\n")
    with pytest.raises(flow.FlowError, match="where one is needed"):
        flow.corner_figures(tmp_path / "slow.rpt", "slow")


@pytest.mark.parametrize("garbled", ["worst slack max INF", "worst slack max 1.0 ns extra", "Error: no timing", "worst slack max nan"])
def test_garbled_line_fails(tmp_path, garbled):
    text = (CASES / "slow.rpt").read_text().replace("worst slack max 3.2150", garbled)
    (tmp_path / "slow.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.corner_figures(tmp_path / "slow.rpt", "slow")


def test_repeated_figure_fails(tmp_path):
    text = (CASES / "slow.rpt").read_text() + "worst slack max -1.0\n"
    (tmp_path / "slow.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="gives 2 values of setup_ns"):
        flow.corner_figures(tmp_path / "slow.rpt", "slow")


def test_drc_report_counts_each_violation(tmp_path):
    assert flow.drc_violations(CASES / "route_drc.rpt") == 2
    (tmp_path / "empty.rpt").write_text("")
    assert flow.drc_violations(tmp_path / "empty.rpt") == 0


def test_summary_adds_antennas_to_routing_violations_and_keeps_corners_apart():
    slow = flow.corner_figures(CASES / "slow.rpt", "slow") | {"antenna_nets": 3}
    fast = flow.corner_figures(CASES / "fast.rpt", "fast") | {"antenna_nets": 3}
    found = flow.summary(2, {"slow": slow, "fast": fast}, 12.0)
    assert found["violations"] == 5
    assert (found["setup_slow_ns"], found["hold_slow_ns"]) == (3.215, 0.118)
    assert (found["setup_fast_ns"], found["hold_fast_ns"]) == (8.1, -0.042)


def test_corners_that_disagree_on_antennas_fail():
    slow = flow.corner_figures(CASES / "slow.rpt", "slow")
    fast = flow.corner_figures(CASES / "fast.rpt", "fast") | {"antenna_nets": 1}
    with pytest.raises(flow.FlowError, match="different antenna nets"):
        flow.summary(0, {"slow": slow, "fast": fast}, 1.0)


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.flow_command(Path("."), "finish")


def test_flow_gives_the_project_libraries(tmp_path):
    slow = flow.flow_variable(tmp_path, "SLOW_LIB_FILES", 1)
    fast = flow.flow_variable(tmp_path, "FAST_LIB_FILES", 1)
    assert slow.endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert fast.endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
