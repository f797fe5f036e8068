import numpy as np
import pytest

from apulse import lane, measure, ngspice, scan
from test_lane import ACCOUNT, synthetic

TRAINED = {"band": 1, "iref_ua": 50, "pair": 1, "delay": 34, "reference_even": 16, "reference_odd": 15}
FACTS = {"corner": "tt", "commit": "0123456789ab", "date": "Sun Dec 20 17:40:00 UTC 2026", "band": 1, "pair": 1,
         "delay": 34, "reference_even": 16, "reference_odd": 15, "half": "even", "stop_ns": "112"}


@pytest.fixture(autouse=True)
def short_settle(monkeypatch):
    monkeypatch.setattr(lane, "SETTLE", 8e-9)


def test_grid_steps_like_the_scan_registers():
    assert scan.steps("0:63:21", "delay") == [0, 21, 42, 63]
    assert scan.steps("1:31:10", "reference") == [1, 11, 21, 31]
    assert scan.steps("5:5:1", "reference") == [5]


@pytest.mark.parametrize("text", ["0:64:21", "0:32:10", "10:0:1", "0:63:0", "0:63", "a:b:c", ""])
def test_a_grid_outside_the_codes_or_garbled_fails(text):
    kind = "delay" if text.startswith("0:64") else "reference"
    with pytest.raises(scan.ScanError):
        scan.steps(text, kind)


def test_points_step_the_reference_inside_the_delay_at_the_trained_pair():
    points = scan.grid(TRAINED, [0, 21], [1, 11, 21], "even")
    assert [(point["delay"], point["reference_even"]) for point in points] == \
        [(0, 1), (0, 11), (0, 21), (21, 1), (21, 11), (21, 21)]
    assert {(point["pair"], point["band"], point["reference_odd"]) for point in points} == {(1, 1, 15)}


def test_the_odd_half_steps_its_own_reference_and_keeps_the_even_one():
    points = scan.grid(TRAINED, [40], [3, 9], "odd")
    assert [point["reference_odd"] for point in points] == [3, 9]
    assert {point["reference_even"] for point in points} == {16}
    with pytest.raises(scan.ScanError):
        scan.grid(TRAINED, [40], [3], "both")


def test_a_clean_run_has_no_error_in_either_half():
    found = scan.half_errors(synthetic())
    assert found["errors"] == found["errors_even"] == found["errors_odd"] == 0
    assert found["bits"] > 60


@pytest.mark.parametrize("flipped", [[10], [10, 20]])
def test_each_wrong_even_decision_counts_once_in_the_even_half(flipped):
    found = scan.half_errors(synthetic(flipped=np.array(flipped)))
    assert (found["errors"], found["errors_even"], found["errors_odd"]) == (len(flipped), len(flipped), 0)


def test_a_wrong_odd_decision_counts_in_the_odd_half():
    table = synthetic()
    table["qo1"] = np.where(table["time"] > 20e-9, 1.8 - table["qo1"], table["qo1"])
    found = scan.half_errors(table)
    assert found["errors_even"] == 0
    assert found["errors_odd"] == found["errors"] > 0


def test_half_counts_add_up_to_the_lane_figures():
    table = synthetic(flipped=np.array([12, 15, 19]))
    found = scan.half_errors(table)
    figures = lane.figures(table, 0.0, 100.0)
    assert (found["errors"], found["bits"]) == (figures["errors"], figures["bits"])


def test_a_missing_output_fails():
    table = synthetic()
    del table["qe2"]
    with pytest.raises(measure.MeasureError):
        scan.half_errors(table)


def fake_lane(monkeypatch, table, log=""):
    """Replaces the ngspice runner with one that writes the given table and log where the lane deck writes them, and
    the runner's cost file."""
    names = list(table)
    seen = []

    def run(deck, folder, header, netlist):
        seen.append((folder / "codes.spice").read_text())
        rows = np.column_stack([table[name] for name in names])
        (folder / "lane.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row)
                                                                            for row in rows) + "\n")
        (folder / "lane.log").write_text(log)
        (folder / "lane.cost").write_text(ACCOUNT)
        return {}

    monkeypatch.setattr(ngspice, "run", run)
    return seen


def test_a_point_runs_the_lane_with_its_codes_and_stop_time(tmp_path, monkeypatch):
    seen = fake_lane(monkeypatch, synthetic(flipped=np.array([12])))
    chosen = TRAINED | {"delay": 21, "reference_even": 11}
    row = scan.run_point(tmp_path, tmp_path / "h", tmp_path / "c", chosen, 84.0, 112.0)
    assert row == {"delay": 21, "reference_even": 11, "reference_odd": 15, "errors": 1, "errors_even": 1,
                   "errors_odd": 0, "bits": row["bits"], "cpu_s": 465.2}
    assert ".param dly0_bit=1" in seen[0] and ".param dly2_bit=1" in seen[0] and ".param codee3_bit=1" in seen[0]
    assert seen[0].rstrip().endswith(".param stop_time=112n")


def test_a_point_whose_run_fails_is_kept_with_its_reason(tmp_path, monkeypatch):
    table = synthetic()
    for k in range(4):
        table[f"qe{k}"] = np.zeros_like(table["time"])
        table[f"qo{k}"] = np.zeros_like(table["time"])
    fake_lane(monkeypatch, table)
    row = scan.run_point(tmp_path, tmp_path / "h", tmp_path / "c", TRAINED, 84.0, 112.0)
    assert "stuck" in row["failure"] and "errors" not in row
    assert row["cpu_s"] == 465.2


def test_a_stop_time_inside_the_settling_or_past_the_sources_fails():
    assert lane.stop_parameter(112) == ".param stop_time=112n\n"
    for stop in (8, 20, 400, "nan", None):
        with pytest.raises(ValueError):
            lane.stop_parameter(stop)


ROWS = [{"delay": 0, "reference_even": 1, "reference_odd": 15, "errors": 3, "errors_even": 2, "errors_odd": 1,
         "bits": 80, "cpu_s": 640.5},
        {"delay": 0, "reference_even": 11, "reference_odd": 15, "failure": "received stream is stuck at 1",
         "cpu_s": 650.0}]


def test_results_read_back_as_written(tmp_path):
    path = tmp_path / "tt.csv"
    scan.write_results(path, FACTS, ROWS)
    assert path.read_text().startswith("# written by make scan CORNER=tt")
    facts, rows = scan.read_results(path)
    assert facts["delay"] == 34 and facts["reference_odd"] == 15 and facts["stop_ns"] == 112.0
    assert facts["date"] == FACTS["date"] and facts["commit"] == FACTS["commit"]
    assert rows[0] == ROWS[0] | {"failure": ""}
    assert rows[1]["failure"] == ROWS[1]["failure"] and rows[1]["errors"] is None


def test_missing_results_fail(tmp_path):
    with pytest.raises(scan.ScanError):
        scan.read_results(tmp_path / "none.csv")
    with pytest.raises(scan.ScanError):
        scan.write_results(tmp_path / "tt.csv", {key: value for key, value in FACTS.items() if key != "commit"}, ROWS)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("# written by make scan", "# written by hand"),
    lambda text: text.replace("# pair = 1\n", ""),
    lambda text: text.replace("# band = 1", "# band = one"),
    lambda text: text.replace("0,1,15,3,2,1,80", "0,1,15,3,2,2,80"),
    lambda text: text.replace("0,1,15,3,2,1,80", "0,1,15,3,2,1,0"),
    lambda text: text.replace("0,1,15,3,2,1,80", "0,x,15,3,2,1,80"),
    lambda text: text.replace("0,11,15,,,,,650.0,received stream is stuck at 1", "0,11,15,,,,,650.0,"),
    lambda text: text.replace("failure", "reason"),
    lambda text: text.split("delay,")[0],
])
def test_garbled_results_fail(tmp_path, edit):
    path = tmp_path / "tt.csv"
    scan.write_results(path, FACTS, ROWS)
    path.write_text(edit(path.read_text()))
    with pytest.raises(scan.ScanError):
        scan.read_results(path)
