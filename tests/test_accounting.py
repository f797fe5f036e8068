import io

import pytest

from apulse import accounting


def cost(folder, cpu):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / accounting.OWN).write_text(f"cpu_s = {cpu}\n")


def test_each_bench_and_corner_is_summed_with_faults_and_flow_apart(tmp_path):
    cost(tmp_path / "spec" / "blocks" / "tt", 600)
    cost(tmp_path / "spec" / "blocks" / "ss_cold", 700.5)
    cost(tmp_path / "spec" / "lane" / "tt", 900)
    cost(tmp_path / "spec" / "flow" / "tt" / "flow", 2000)
    cost(tmp_path / "spec" / "logic", 250)
    cost(tmp_path / "faults" / "delay_code_bits_swapped" / "run" / "spec" / "blocks" / "ss_cold", 650)
    rows = accounting.table(tmp_path)
    assert rows[("", "blocks", "ss_cold")] == {"seconds": 700.5, "measure": "cpu"}
    assert rows[("", "logic", "-")]["seconds"] == 250
    assert rows[("delay_code_bits_swapped", "blocks", "ss_cold")]["seconds"] == 650
    lines = io.StringIO()
    totals = accounting.report(tmp_path, lines)
    assert totals == {"benches": 2450.5, "faults": 650, "flow": 2000, "decks": 0}
    assert "cpu fault delay_code_bits_swapped, blocks ss_cold: 650 s" in lines.getvalue()
    assert "cpu blocks tt: 600 s" in lines.getvalue()


def test_the_process_counts_its_own_cpu(tmp_path):
    sum(value * value for value in range(300000))
    accounting.write_own(tmp_path)
    assert 0 < accounting.read_own(tmp_path / accounting.OWN) < 600


@pytest.mark.parametrize("text", ["cpu_s = lots\n", "wall_s = 3\n", "cpu_s = 3\ncpu_s = 4\n", "cpu_s = -2\n", "", "cpu_s = nan\n"])
def test_a_garbled_cost_fails(tmp_path, text):
    (tmp_path / "spec" / "blocks" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "blocks" / "tt" / accounting.OWN).write_text(text)
    with pytest.raises(accounting.AccountingError):
        accounting.table(tmp_path)


def test_a_run_folder_with_no_bench_cost_fails(tmp_path):
    (tmp_path / "spec" / "blocks" / "tt").mkdir(parents=True)
    with pytest.raises(accounting.AccountingError):
        accounting.table(tmp_path)
    with pytest.raises(accounting.AccountingError):
        accounting.table(tmp_path / "absent")


def test_a_cost_outside_a_bench_folder_fails(tmp_path):
    cost(tmp_path / "stray", 10)
    with pytest.raises(accounting.AccountingError):
        accounting.table(tmp_path)


def deck_run(folder, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    text = "ladder_lsb_min_mv = 3.0\n" + "".join(f"Total analysis time (seconds) = {value}\n" for value in seconds)
    (folder / accounting.DECK_LOG).write_text(text)


def test_a_deck_benchs_runs_count_their_last_analysis_time(tmp_path):
    deck_run(tmp_path / "spec" / "ladder" / "tt", [1.5, 4.25])
    deck_run(tmp_path / "spec" / "offset" / "tt.s01", [30])
    cost(tmp_path / "spec" / "blocks" / "tt", 600)
    deck_run(tmp_path / "spec" / "blocks" / "tt" / "inner", [99])
    rows = accounting.table(tmp_path)
    assert {place: row["seconds"] for place, row in rows.items()} == {("", "ladder", "tt"): 4.25, ("", "offset", "tt.s01"): 30,
                                                                      ("", "blocks", "tt"): 600}
    assert rows[("", "offset", "tt.s01")]["measure"] == "analysis"
    lines = io.StringIO()
    assert accounting.report(tmp_path, lines)["decks"] == 34.25
    assert "analysis ladder tt: 4 s of ngspice's wall clock" in lines.getvalue()


def test_a_deck_run_without_its_analysis_time_fails(tmp_path):
    (tmp_path / "spec" / "ladder" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "ladder" / "tt" / accounting.DECK_LOG).write_text("ladder_lsb_min_mv = 3.0\n")
    with pytest.raises(accounting.AccountingError):
        accounting.table(tmp_path)
