import json
import subprocess
from pathlib import Path

import pytest

from apulse import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_corner_report_gives_each_figure():
    found = flow.corner_figures(CASES / "slow.rpt", "slow")
    assert found == {"setup_ns": 3.215, "hold_ns": 0.118, "antenna_nets": 0, "cells": 81234, "area_um2": 612345.6,
                     "core_um2": 1547858.3, "ports": 1827, "period_ns": 12.8, "mean_arrival_ns": 1.3763,
                     "outputs": {"command[0]": (2.0, 0.9), "command[1]": (3.1, 0.8), "read_data[0]": (1.7, 1.2)},
                     "inputs": {"bit_done[0]": (4.0, -0.5), "bit_done[1]": (5.0, -0.2), "write_data[15]": (None, None)}}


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


@pytest.mark.parametrize("dropped", ["worst slack min", "antenna nets", "logic area", "ports", "word clock"])
def test_report_without_a_figure_fails(tmp_path, dropped):
    lines = [line for line in (CASES / "slow.rpt").read_text().splitlines() if not line.startswith(dropped)]
    (tmp_path / "slow.rpt").write_text("\n".join(lines) + "\n")
    with pytest.raises(flow.FlowError, match="where one is needed"):
        flow.corner_figures(tmp_path / "slow.rpt", "slow")


@pytest.mark.parametrize("line, garbled", [
    ("worst slack max 3.2150", "worst slack max INF"), ("worst slack max 3.2150", "worst slack max 1.0 ns extra"),
    ("worst slack max 3.2150", "Error: no timing"), ("worst slack max 3.2150", "worst slack max nan"),
    ("output command[0] latest 2.0000 earliest 0.9000", "output command[0] latest 2.0000"),
    ("output command[0] latest 2.0000 earliest 0.9000", "output command[0] latest -INF earliest 0.9000"),
    ("input bit_done[0] setup 4.0000 hold -0.5000", "input bit_done[0] hold -0.5000 setup 4.0000"),
    ("input bit_done[0] setup 4.0000 hold -0.5000", "input bit_done[1] setup 4.0000 hold -0.5000"),
    ("word clock period 12.8000 mean arrival 1.3763", "word clock period 0.0000 mean arrival 1.3763")])
def test_garbled_line_fails(tmp_path, line, garbled):
    text = (CASES / "slow.rpt").read_text()
    assert line in text
    (tmp_path / "slow.rpt").write_text(text.replace(line, garbled))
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
    found = flow.summary(2, {"slow": slow, "fast": fast}, 12.0, 700.0)
    assert found["violations"] == 5
    assert (found["setup_slow_ns"], found["hold_slow_ns"]) == (3.215, 0.118)
    assert (found["setup_fast_ns"], found["hold_fast_ns"]) == (8.1, -0.042)


def test_corners_that_disagree_on_antennas_fail():
    slow = flow.corner_figures(CASES / "slow.rpt", "slow")
    fast = flow.corner_figures(CASES / "fast.rpt", "fast") | {"antenna_nets": 1}
    with pytest.raises(flow.FlowError, match="different antenna nets"):
        flow.summary(0, {"slow": slow, "fast": fast}, 1.0, 1.0)


def block_summary(name, drc, minutes, cpu=100.0):
    return flow.summary(drc, {corner: flow.corner_figures(CASES / f"{name}{corner}.rpt", corner) for corner in flow.CORNERS},
                        minutes, cpu)


# links that the blocks' own slacks bound at every corner
EASY_LINKS = {"setup_slow_ns": 9.0, "hold_slow_ns": 9.0, "setup_fast_ns": 9.0, "hold_fast_ns": 9.0}


def test_blocks_give_the_worse_figure_and_the_summed_violations():
    slice_, control = block_summary("slice_", 1, 9.5, 400.0), block_summary("", 2, 21.0, 900.0)
    found = flow.combined({"receive_slice": slice_, "link_control": control}, EASY_LINKS)
    assert (found["violations"], found["drc"], found["antenna_nets"]) == (5, 3, 2)
    assert (found["cpu_s"], found["slice_cpu_s"], found["control_cpu_s"]) == (1300.0, 400.0, 900.0)
    assert (found["slice_ports"], found["control_ports"]) == (108, 1827)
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
    found = flow.combined({"receive_slice": slice_, "link_control": control}, EASY_LINKS)
    swapped = flow.combined({"receive_slice": control, "link_control": slice_}, EASY_LINKS)
    for name in ("violations", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "cells", "minutes"):
        assert swapped[name] == found[name]
    assert (swapped["slice_setup_slow_ns"], swapped["control_setup_slow_ns"]) == (3.215, -1.45)
    assert (swapped["slice_hold_slow_ns"], swapped["control_hold_slow_ns"]) == (0.118, 0.203)


def test_a_missing_block_fails():
    with pytest.raises(flow.FlowError, match="where link_control, receive_slice are needed"):
        flow.combined({"receive_slice": block_summary("slice_", 0, 1.0)}, EASY_LINKS)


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


LINKS = [("link_control", "command[0]", "receive_slice", "command[0]"),
         ("link_control", "command[1]", "receive_slice", "command[1]"),
         ("receive_slice", "done", "link_control", "bit_done[0]"),
         ("receive_slice", "done", "link_control", "bit_done[1]")]


def corner_reports(corner, control="", slice_="slice_", folder=CASES):
    return {"link_control": flow.corner_figures(folder / f"{control}{corner}.rpt", corner),
            "receive_slice": flow.corner_figures(folder / f"{slice_}{corner}.rpt", corner)}


def test_links_join_each_port_to_the_ports_on_its_net_and_skip_constants():
    # the read chain runs from the control block through each slice in turn and back
    chain = [("link_control", "read_first", "receive_slice", "read_in"),
             ("receive_slice", "read_out", "receive_slice", "read_in"),
             ("receive_slice", "read_out", "link_control", "read_last")]
    assert flow.read_links(CASES / "links.json") == sorted(LINKS + chain)


@pytest.mark.parametrize("text", ["", "{\"modules\": {}}", "{\"modules\": {\"link_logic\": {\"cells\": {}}}}"])
def test_missing_or_empty_connectivity_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_links(tmp_path / "absent.json")
    (tmp_path / "links.json").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_links(tmp_path / "links.json")


def test_connectivity_in_one_direction_only_fails(tmp_path):
    top = json.loads((CASES / "links.json").read_text())
    for cell in top["modules"]["link_logic"]["cells"].values():
        for port in ("done", "read_out"):
            cell["connections"].pop(port, None)
    (tmp_path / "links.json").write_text(json.dumps(top))
    with pytest.raises(flow.FlowError, match="one direction"):
        flow.read_links(tmp_path / "links.json")


def test_links_of_the_rtl_join_the_control_block_to_the_slices(tmp_path):
    links = flow.connectivity(tmp_path)
    assert ("link_control", "step_start", "receive_slice", "start") in links
    assert ("receive_slice", "done", "link_control", "bit_done[15]") in links
    assert ("receive_slice", "read_out[9]", "receive_slice", "read_in[9]") in links
    assert {link[0] for link in links} == set(flow.BLOCKS)


def test_link_slack_is_the_period_less_arrival_and_need():
    # setup: 12.8 - 2.0 - 6.0 on command[0]; hold: 0.8 - 0.1 on command[1]
    (setup, setup_link), (hold, hold_link) = flow.link_slacks(LINKS, corner_reports("slow"))
    assert setup == pytest.approx(4.8) and setup_link == LINKS[0]
    assert hold == pytest.approx(0.7) and hold_link == LINKS[1]
    (setup, _), (hold, _) = flow.link_slacks(LINKS, corner_reports("fast"))
    assert (setup, hold) == (pytest.approx(8.8), pytest.approx(0.3))


def test_link_worst_does_not_follow_the_order_of_links():
    forward = flow.link_slacks(LINKS, corner_reports("slow"))
    assert flow.link_slacks(LINKS[::-1], corner_reports("slow")) == forward


def test_link_worst_follows_the_ports_figures(tmp_path):
    # the slice's setup needs swapped between command[0] and command[1], so command[1] is now the worst
    text = (CASES / "slice_slow.rpt").read_text()
    text = text.replace("command[0] setup 6.0000", "command[0] setup X").replace("command[1] setup 4.5000", "command[1] setup 6.0000")
    (tmp_path / "slice_slow.rpt").write_text(text.replace("command[0] setup X", "command[0] setup 4.5000"))
    (setup, setup_link), _ = flow.link_slacks(LINKS, corner_reports("slow", control=str(CASES) + "/", folder=tmp_path))
    assert setup == pytest.approx(12.8 - 3.1 - 6.0) and setup_link == LINKS[1]


def test_link_figures_fold_into_the_combined_slacks():
    figures = {block: {corner: corner_reports(corner)[block] for corner in flow.CORNERS} for block in flow.BLOCKS}
    links = flow.link_figures(LINKS, figures)
    assert links["hold_slow_ns"] == pytest.approx(0.7) and links["hold_fast_link"] == LINKS[1]
    found = flow.combined({"receive_slice": block_summary("slice_", 0, 1.0), "link_control": block_summary("", 0, 1.0)},
                          links)
    assert found["link_setup_slow_ns"] == pytest.approx(4.8)
    # the blocks' own slacks are worse than the links' here, and a worse link's slack replaces them
    assert found["setup_slow_ns"] == -1.45
    assert found["hold_slow_ns"] == 0.118
    assert found["hold_fast_ns"] == -0.042
    worse = links | {"hold_slow_ns": -0.2}
    assert flow.combined({"receive_slice": block_summary("slice_", 0, 1.0), "link_control": block_summary("", 0, 1.0)},
                         worse)["hold_slow_ns"] == -0.2


def test_a_link_whose_port_is_not_reported_fails():
    with pytest.raises(flow.FlowError, match="gives no input bit_done\\[2\\]"):
        flow.link_slacks(LINKS + [("receive_slice", "done", "link_control", "bit_done[2]")], corner_reports("slow"))


def test_links_that_no_path_crosses_fail():
    quiet = [("link_control", "read_data[0]", "link_control", "write_data[15]")]
    with pytest.raises(flow.FlowError, match="no path crosses"):
        flow.link_slacks(quiet, corner_reports("slow"))


def test_blocks_on_other_periods_fail(tmp_path):
    text = (CASES / "slice_slow.rpt").read_text().replace("period 12.8000", "period 6.4000")
    (tmp_path / "slice_slow.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="periods"):
        flow.link_slacks(LINKS, corner_reports("slow", control=str(CASES) + "/", folder=tmp_path))


def test_budgets_take_each_port_from_the_other_block():
    table = flow.budgets(LINKS, corner_reports("slow"), corner_reports("fast"))
    # inputs: the sender's latest at the slow corner and earliest at the fast one
    assert table["receive_slice"]["input"] == {"command[0]": (2.0, 0.4), "command[1]": (3.1, 0.35)}
    assert table["link_control"]["input"] == {"bit_done[0]": (1.5, 0.5), "bit_done[1]": (1.5, 0.5)}
    # outputs: the receivers' worst setup need at the slow corner and the negated worst hold need at the fast one
    assert table["link_control"]["output"] == {"command[0]": (6.0, 0.1), "command[1]": (4.5, -0.05)}
    assert table["receive_slice"]["output"] == {"done": (5.0, 0.1)}


def test_budget_file_names_its_command_and_run_and_reads_as_tcl(tmp_path):
    table = flow.budgets(LINKS, corner_reports("slow"), corner_reports("fast"))
    text = flow.budget_text(table, "python3 -m apulse.flow --budgets build/flow", "the flow run of commit abc1234")
    assert text.startswith("# Generated by `python3 -m apulse.flow --budgets build/flow` from the reports of the flow run "
                           "of commit abc1234")
    assert "dict set ::port_delays receive_slice input {command[1]} {3.1000 0.3500}" in text
    # the flow sources the constraints inside a procedure, so the table must be global
    (tmp_path / "budgets.tcl").write_text(text)
    (tmp_path / "read.tcl").write_text(f"proc read {{}} {{ source {tmp_path / 'budgets.tcl'} }}\nread\n"
                                       "puts [dict get $::port_delays link_control output {command[1]}]\n")
    done = subprocess.run(["tclsh", str(tmp_path / "read.tcl")], capture_output=True, text=True)
    assert done.stdout.split() == ["4.5000", "-0.0500"]


def test_budgets_of_a_run_without_its_commit_or_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names no commit"):
        flow.write_budgets(tmp_path, tmp_path / "budgets.tcl")
    (tmp_path / "commit").write_text("abc1234\n")
    (tmp_path / "links.json").write_text((CASES / "links.json").read_text())
    with pytest.raises(flow.FlowError, match="missing"):
        flow.write_budgets(tmp_path, tmp_path / "budgets.tcl")
    assert not (tmp_path / "budgets.tcl").exists()
