import json
from pathlib import Path

import pytest

from apulse import crossed
from apulse.crossed import CrossedError

CASES = Path(__file__).parent / "cases"
ROWS = (CASES / "crossed_rows.toml", CASES / "crossed_design_rows.toml")
LINE = {"dly_step_min_ps": 9.1, "dly_step_max_ps": 10.8, "dly_span_ps": 628.0}


def verdicts(deck, values):
    return {row: verdict for row, _, _, verdict in crossed.judge(deck, values, crossed.rows(ROWS))}


def test_rows_keep_block_figures_of_both_files_and_drop_stretch_and_lane():
    table = crossed.rows(ROWS)
    assert [row["name"] for row in table["dly_span_ps"]] == ["span", "span_design"]
    assert table["dly_step_max_ps"] == [{"name": "step", "min": None, "max": 25}]
    assert "train_us" not in table and "errors" not in table


def test_the_project_rows_hold_every_figure_a_deck_is_judged_on():
    table = crossed.rows()
    for deck, figures in crossed.ROW_FIGURES.items():
        assert all(figure in table for figure in figures), deck


def test_a_row_holds_at_every_crossing_whatever_its_corner_list():
    assert verdicts("delay_line", LINE) == {"span": "held", "span_design": "held", "step": "held", "monotonic": "held"}
    short = verdicts("delay_line", {**LINE, "dly_span_ps": 480.0})
    assert short["span"] == "held" and short["span_design"] == "missed"
    assert verdicts("delay_line", {**LINE, "dly_span_ps": 240.0})["span"] == "missed"


def test_max_and_min_are_not_swapped():
    assert verdicts("delay_line", {**LINE, "dly_step_max_ps": 50.0})["step"] == "missed"
    assert verdicts("delay_line", {**LINE, "dly_step_max_ps": 12.5})["step"] == "held"
    assert verdicts("delay_line", {**LINE, "dly_step_min_ps": -9.1})["monotonic"] == "missed"


def test_a_two_sided_row_catches_either_sign():
    assert verdicts("clk_rx", {"clk_rx_duty_ps": 7.5}) == {"duty": "held"}
    assert verdicts("clk_rx", {"clk_rx_duty_ps": -7.5}) == {"duty": "held"}
    assert verdicts("clk_rx", {"clk_rx_duty_ps": 30.0}) == {"duty": "missed"}
    assert verdicts("clk_rx", {"clk_rx_duty_ps": -30.0}) == {"duty": "missed"}


def test_a_figure_the_deck_did_not_print_is_missing_not_held():
    assert verdicts("clk_rx", {}) == {"duty": "missing"}
    assert verdicts("clk_rx", {"clk_rx_duty_ps": float("nan")}) == {"duty": "missing"}


def test_a_figure_no_row_holds_is_an_error():
    with pytest.raises(CrossedError, match="no row holds dly_step_min_ps"):
        crossed.judge("delay_line", LINE, {})


def test_a_deck_without_rows_is_judged_on_nothing():
    assert crossed.judge("rx_slicer", {"slicer_ok_2mv": 1.0}, crossed.rows(ROWS)) == []


def test_garbled_or_missing_configuration_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(ValueError):
        crossed.rows([garbled])
    with pytest.raises(FileNotFoundError):
        crossed.rows([tmp_path / "absent.toml"])
    bare = tmp_path / "bare.toml"
    bare.write_text('[[spec]]\nname = "bare"\nfigure = "blocks.pad_ff"\n')
    with pytest.raises(CrossedError, match="neither min nor max"):
        crossed.rows([bare])


def test_split_supplies_put_vdd_and_vddq_at_opposite_ends():
    locked = {name: {"name": name, "process": process, "vdd": 1.8, "temp": temp, "params": {"vddq": 0.45}}
              for name, process, temp in (("tt", "tt", 25), ("ss_cold", "ss", -40), ("ss_hot", "ss", 125),
                                          ("ff_hot", "ff", 125))}
    locked["ss_cold"]["res"] = "high"
    cases = crossed.split_cases(locked)
    assert len(cases) == 8
    low = cases["ss_cold_line_low"]
    assert (low["process"], low["temp"], low["res"], low["vdd"], low["params"]["vddq"]) == ("ss", -40, "high", 1.89, 0.4275)
    high = cases["ss_cold_line_high"]
    assert (high["vdd"], high["params"]["vddq"]) == (1.71, 0.4725)
    assert locked["ss_cold"]["vdd"] == 1.8 and locked["ss_cold"]["params"]["vddq"] == 0.45
    del locked["ff_hot"]
    with pytest.raises(CrossedError, match="ff_hot"):
        crossed.split_cases(locked)


def test_crossings_stay_inside_the_supply_range():
    for corner in crossed.CROSSINGS.values():
        assert 1.71 <= corner["vdd"] <= 1.89
        assert corner["params"]["vddq"] == pytest.approx(corner["vdd"] / 4)
        assert corner["res"] == corner["cap"]


def test_failures_count_errors_misses_and_missing_figures():
    held = {"rows": [("span", "dly_span_ps", 600.0, "held")]}
    missed = {"rows": [("span", "dly_span_ps", 300.0, "missed")]}
    missing = {"rows": [("span", "dly_span_ps", None, "missing")]}
    broken = {"rows": [], "error": "ring: timestep too small"}
    assert crossed.failures([held, missed, missing, broken]) == [missed, missing, broken]
    assert crossed.failures([held]) == []


def test_a_rerun_replaces_only_its_own_runs(tmp_path):
    path = tmp_path / "results.json"
    crossed.merge(path, [{"case": "a", "deck": "ring", "cpu_s": 1}, {"case": "a", "deck": "rx_term", "cpu_s": 2}])
    kept = crossed.merge(path, [{"case": "a", "deck": "ring", "cpu_s": 3}])
    assert sorted((record["deck"], record["cpu_s"]) for record in kept) == [("ring", 3), ("rx_term", 2)]
    assert json.loads(path.read_text()) == kept


def test_deck_files_follow_includes_and_cells():
    assert crossed.deck_files("rx_term") == ["benches/rx_term.sp", "cells/rx_term.spice"]
    files = crossed.deck_files("rx_demux")
    assert "lane/rx_slice.spice" in files and "cells/rx_ladder.spice" in files and "cells/ring.spice" not in files
    assert not any(path.startswith("/") for path in crossed.deck_files("tx_ser8"))


def test_an_exported_commit_is_that_commit_and_reports_no_edits(tmp_path):
    commit, tree = crossed.export("HEAD", tmp_path)
    assert tree == tmp_path / "source" / commit
    committed = crossed.git("show", f"{commit}:benches/rx_term.sp")
    assert (tree / "benches" / "rx_term.sp").read_bytes() == committed
    assert crossed.export("HEAD", tmp_path) == (commit, tree)
    state, hashes = crossed.source_state(["benches/rx_term.sp"], commit)
    assert state["head"] == commit and state["changed"] == [] and hashes == {}
    assert state["last"] == crossed.git("log", "-1", "--format=%h", commit, "--", "benches/rx_term.sp").decode().strip()


def test_an_unknown_commit_fails(tmp_path):
    with pytest.raises(CrossedError, match="rev-parse"):
        crossed.export("no-such-revision", tmp_path)


def test_middle_supply_keeps_the_corner_and_centres_both_supplies():
    locked = {name: {"name": name, "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high",
                     "params": {"vddq": 0.4275}} for name in ("ss_cold", "ss_hot", "ff_hot")}
    middle = crossed.middle_cases(locked)["ss_cold_middle_supply"]
    assert (middle["process"], middle["temp"], middle["res"]) == ("ss", -40, "high")
    assert (middle["vdd"], middle["params"]["vddq"]) == (1.8, 0.45)
    assert 0.95 * middle["vdd"] == pytest.approx(1.71) and 1.05 * middle["vdd"] == pytest.approx(1.89)
    assert "name" not in middle
    del locked["ss_hot"]
    with pytest.raises(CrossedError, match="ss_hot"):
        crossed.middle_cases(locked)


def test_every_case_runs_known_decks():
    cases = crossed.all_cases()
    assert len(cases) == 4 + 8 + 3
    assert all(set(decks) <= set(crossed.DECKS) for _, decks in cases.values())


def test_markdown_marks_misses_failures_and_absent_runs():
    table = crossed.rows(ROWS)
    records = [
        {"case": "hot", "deck": "clk_rx", "figures": {"clk_rx_duty_ps": -15.76, "clk_rx_delay_ps": 452.6},
         "rows": [("duty", "clk_rx_duty_ps", -15.76, "missed")]},
        {"case": "cold", "deck": "clk_rx", "figures": {"clk_rx_duty_ps": 8.66, "clk_rx_skew_ps": 1.5},
         "rows": [("duty", "clk_rx_duty_ps", 8.66, "held")]},
        {"case": "cold", "deck": "delay_line", "error": "delay_line: timestep too small"},
    ]
    lines = crossed.markdown(records, ["cold", "hot", "fast"], table).splitlines()
    assert lines[0] == "| Deck | Figure | Row limit | cold | hot | fast |"
    assert lines[1] == "|---|---|---|---|---|---|"
    body = {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line for line in lines[2:]}
    assert body[("delay_line", "dly_span_ps")].endswith("| at least 400, at least 560 | failed | not run | not run |")
    assert body[("clk_rx", "clk_rx_duty_ps")].endswith("| -15 to 15 | 8.66 | -15.76 missed | not run |")
    assert body[("clk_rx", "clk_rx_delay_ps")].endswith("| no row | not printed | 452.6 | not run |")
    assert body[("clk_rx", "clk_rx_skew_ps")].endswith("| no row | 1.5 | not printed | not run |")


def test_limit_text_reads_each_kind_of_row():
    assert crossed.limit_text([{"min": 0, "max": 0}]) == "0"
    assert crossed.limit_text([{"min": 0.85, "max": 1.15}]) == "0.85 to 1.15"
    assert crossed.limit_text([{"min": None, "max": 25}]) == "at most 25"
    assert crossed.limit_text([{"min": 800, "max": None}]) == "at least 800"
    assert crossed.limit_text([]) == "no row"
