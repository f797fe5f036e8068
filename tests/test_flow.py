import subprocess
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


def block_summary(name, drc, minutes):
    return flow.summary(drc, {corner: flow.corner_figures(CASES / f"{name}{corner}.rpt", corner) for corner in flow.CORNERS},
                        minutes)


def test_blocks_give_the_worse_figure_and_the_summed_violations():
    slice_, control = block_summary("slice_", 1, 9.5), block_summary("", 2, 21.0)
    found = flow.combined({"receive_slice": slice_, "link_control": control})
    assert (found["violations"], found["drc"], found["antenna_nets"]) == (5, 3, 2)
    # the slice is worse in setup at both corners and in hold at the fast one, the control block in hold at the slow
    assert (found["setup_slow_ns"], found["setup_fast_ns"]) == (-1.45, 0.91)
    assert (found["hold_slow_ns"], found["hold_fast_ns"]) == (0.118, -0.042)
    assert (found["cells"], found["area_um2"], found["minutes"]) == (81234, 612345.6, 21.0)
    assert (found["slice_setup_slow_ns"], found["control_setup_slow_ns"]) == (-1.45, 3.215)
    assert (found["slice_hold_fast_ns"], found["control_hold_fast_ns"]) == (0.051, -0.042)
    assert (found["slice_violations"], found["control_violations"]) == (3, 2)
    assert (found["slice_cells"], found["control_cells"]) == (3912, 81234)
    assert (found["slice_area_um2"], found["control_area_um2"]) == (36210.4, 612345.6)
    assert (found["slice_minutes"], found["control_minutes"]) == (9.5, 21.0)


def test_blocks_swapped_give_the_same_worst_and_follow_their_names():
    slice_, control = block_summary("slice_", 1, 9.5), block_summary("", 2, 21.0)
    found = flow.combined({"receive_slice": slice_, "link_control": control})
    swapped = flow.combined({"receive_slice": control, "link_control": slice_})
    for name in ("violations", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "cells", "minutes"):
        assert swapped[name] == found[name]
    assert (swapped["slice_setup_slow_ns"], swapped["control_setup_slow_ns"]) == (3.215, -1.45)
    assert (swapped["slice_hold_slow_ns"], swapped["control_hold_slow_ns"]) == (0.118, 0.203)


def test_a_missing_block_fails():
    with pytest.raises(flow.FlowError, match="where link_control, receive_slice are needed"):
        flow.combined({"receive_slice": block_summary("slice_", 0, 1.0)})


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.flow_command(Path("."), "finish", "receive_slice")


def test_unknown_block_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no block named noblock"):
        flow.flow_command(tmp_path, "finish", "noblock")


def test_configuration_without_a_block_fails(tmp_path):
    command = [part for part in flow.flow_command(tmp_path, "print-DESIGN_NAME", "receive_slice")
               if not part.startswith("APULSE_BLOCK=")]
    done = subprocess.run(command, cwd=tmp_path, env=flow.environment(1), capture_output=True, text=True)
    assert done.returncode != 0
    assert "APULSE_BLOCK must be receive_slice or link_control" in done.stderr


@pytest.mark.parametrize("block", flow.BLOCKS)
def test_flow_gives_each_block_its_top_constraints_and_the_project_libraries(tmp_path, block):
    assert flow.flow_variable(tmp_path, "DESIGN_NAME", 1, block) == block
    assert flow.flow_variable(tmp_path, "SDC_FILE", 1, block).endswith(f"flow/{block}.sdc")
    slow = flow.flow_variable(tmp_path, "SLOW_LIB_FILES", 1, block)
    fast = flow.flow_variable(tmp_path, "FAST_LIB_FILES", 1, block)
    assert slow.endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert fast.endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
