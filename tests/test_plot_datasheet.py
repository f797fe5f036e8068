import json
import pickle

import pytest

from apulse import plot_datasheet, plots, scan
from model.parameters import Parameters

FACTS = {"corner": "tt", "commit": "0123456789ab", "date": "Sun Dec 20 17:40:00 UTC 2026", "band": 3, "pair": 2,
         "delay": 30, "reference_even": 16, "reference_odd": 16, "half": "even", "stop_ns": "112"}


def scan_run(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "parameters.pickle").write_bytes(pickle.dumps(Parameters.nominal()))
    (folder / "trained.json").write_text(json.dumps({"band": 3, "pair": 2, "delay": 30, "reference_even": 16,
                                                     "reference_odd": 16, "iref_ua": 50}))
    rows = [{"delay": delay, "reference_even": reference, "reference_odd": 16, "errors": 0, "errors_even": 0,
             "errors_odd": 0, "bits": 80, "cpu_s": 600.0} for delay in (0, 63) for reference in (1, 31)]
    rows[0] = {"delay": 0, "reference_even": 1, "reference_odd": 16, "failure": "received stream is stuck at 1"}
    scan.write_results(tmp_path / "tt.csv", FACTS, rows)
    return folder


def trace(words=40):
    steps = [1] * 5 + [2] * 10 + [3] * (words - 15)
    return [[word + 1, steps[word], 3, [[word % 8, word % 64, 16, 15]] * 16] for word in range(words)]


def test_a_scan_gives_a_small_eye_beside_its_counts(tmp_path):
    folder = scan_run(tmp_path)
    path = plot_datasheet.eye_scan(folder, tmp_path / "tt.csv", tmp_path / "eye.png")
    assert 0 < path.stat().st_size < plots.LARGEST_PLOT


def test_a_scan_without_its_model_parameters_gives_no_plot(tmp_path):
    folder = scan_run(tmp_path)
    (folder / "parameters.pickle").unlink()
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.eye_scan(folder, tmp_path / "tt.csv", tmp_path / "eye.png")
    assert not (tmp_path / "eye.png").exists()


def test_a_bathtub_needs_the_trained_codes(tmp_path):
    folder = scan_run(tmp_path)
    path = plot_datasheet.bathtub({"tt": folder}, tmp_path / "bathtub.png")
    assert path.stat().st_size < plots.LARGEST_PLOT
    (folder / "trained.json").unlink()
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.bathtub({"tt": folder}, tmp_path / "again.png")


def test_a_trace_reads_one_bit_through_the_steps(tmp_path):
    rows = trace()
    rows[7][3][5] = [6, 50, 20, 9]
    (tmp_path / "trace.json").write_text(json.dumps(rows))
    words, steps, bands, codes = plot_datasheet.read_trace(tmp_path / "trace.json", 5)
    assert words[0] == 1 and steps[6] == 2 and bands[0] == 3
    assert list(codes[7]) == [6, 50, 20, 9] and list(codes[8]) == [0, 8, 16, 15]
    path = plot_datasheet.training(tmp_path / "trace.json", tmp_path / "training.png")
    assert path.stat().st_size < plots.LARGEST_PLOT


@pytest.mark.parametrize("rows", [[], [[1, 1, 3]], [[2, 1, 3, [[0, 0, 0, 0]] * 16], [1, 1, 3, [[0, 0, 0, 0]] * 16]],
                                  [[1, 99, 3, [[0, 0, 0, 0]] * 16]]])
def test_a_garbled_trace_fails(tmp_path, rows):
    (tmp_path / "trace.json").write_text(json.dumps(rows))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_trace(tmp_path / "trace.json", 0)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_trace(tmp_path / "trace.json", 0)


def test_a_logic_result_without_a_scan_gives_no_plot(tmp_path):
    (tmp_path / "result.json").write_text(json.dumps({"complete": True, "skews_ps": [0.0] * 16}))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.logic_scan(tmp_path / "result.json", tmp_path / "scan.png")
    assert not (tmp_path / "scan.png").exists()


def test_missing_runs_make_the_command_fail(tmp_path):
    assert plot_datasheet.main(["--runs", str(tmp_path), "--scans", str(tmp_path), "--logic", str(tmp_path),
                                "--output", str(tmp_path / "plots")]) == 1
