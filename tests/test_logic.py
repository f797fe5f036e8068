import json
import re

import numpy as np
import pytest

from apulse import logic, parameter_set
from model.parameters import Parameters


def result(**changes):
    found = {"complete": True, "band": 2, "words": 1300,
             "bits": [{"pair": 3, "delay": 40, "reference_even": 16, "reference_odd": 15, "status": 8}] * 16,
             "checks": [{"name": "bit 0 status", "pass": True, "detail": ""}]}
    found.update(changes)
    return found


def written(tmp_path, content):
    path = tmp_path / "result.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# result files

def test_a_whole_result_reads_back(tmp_path):
    found = logic.read_result(written(tmp_path, result()))
    assert found["band"] == 2 and len(found["bits"]) == 16


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no result"):
        logic.read_result(tmp_path / "result.json")


@pytest.mark.parametrize("content", ["", "{\"band\": 2", "[1, 2]", "\x00\x01"])
def test_a_garbled_result_fails(tmp_path, content):
    with pytest.raises(logic.LogicError):
        logic.read_result(written(tmp_path, content))


@pytest.mark.parametrize("changes", [
    {"complete": False},
    {"band": 4},
    {"band": "2"},
    {"words": -1},
    {"bits": []},
    {"bits": [{"pair": 8, "delay": 0, "reference_even": 0, "reference_odd": 0, "status": 8}] * 16},
    {"bits": [{"pair": 0, "delay": 64, "reference_even": 0, "reference_odd": 0, "status": 8}] * 16},
    {"bits": [{"pair": 0, "delay": 0, "reference_even": 0, "status": 8}] * 16},
    {"bits": [{"pair": True, "delay": 0, "reference_even": 0, "reference_odd": 0, "status": 8}] * 16},
    {"checks": [{"name": "bit 0 status", "pass": "yes"}]},
    {"checks": None},
])
def test_a_result_with_a_bad_field_fails(tmp_path, changes):
    with pytest.raises(logic.LogicError):
        logic.read_result(written(tmp_path, result(**changes)))


def test_the_reset_count_is_read_once():
    assert logic.parse_unknowns("compiling\nreset_unknowns = 7\n") == 7


@pytest.mark.parametrize("text, code", [("", 0), ("reset_unknowns = 1\nreset_unknowns = 0\n", 0),
                                        ("reset_unknowns = x\n", 0), ("reset_unknowns = 0\n", 1)])
def test_a_missing_or_doubtful_reset_count_fails(text, code):
    with pytest.raises(logic.LogicError):
        logic.parse_unknowns(text, code)


# measurement helpers

@pytest.mark.parametrize("first, second, distance", [(810.0, 790.0, 20.0), (790.0, 810.0, -20.0),
                                                      (20.0, 780.0, 40.0), (780.0, 20.0, -40.0),
                                                      (1630.0, 10.0, 20.0)])
def test_circular_distance_wraps_at_a_ui(first, second, distance):
    assert logic.circular_ps(first, second) == pytest.approx(distance)


def test_word_latency_finds_the_delay_of_every_cycle():
    sent = list(range(100, 140))
    counts = [10, 11, 12, 13]
    received = [sent[count - 3] for count in counts]
    assert logic.word_latency(received, sent, counts) == 3


def test_word_latency_refuses_a_slip():
    sent = list(range(100, 140))
    counts = [10, 11, 12, 13]
    received = [sent[7], sent[8], sent[10], sent[11]]
    assert logic.word_latency(received, sent, counts) is None


def test_word_latency_needs_cycles():
    with pytest.raises(logic.LogicError):
        logic.word_latency([], [1, 2], [])
    with pytest.raises(logic.LogicError):
        logic.word_latency([1], [1, 2], [1, 2])


@pytest.mark.parametrize("count, rate, agrees", [(0, 1e-15, True), (3, 1e-15, False), (5, 0.4, True), (0, 0.4, False),
                                                 (0, 1e-4, True), (9, 1e-4, True)])
def test_scan_points_against_the_model(count, rate, agrees):
    assert logic.scan_verdict(count, rate) is agrees


@pytest.mark.parametrize("count, rate", [(-1, 0.1), (0, float("nan")), (0, 1.5)])
def test_a_garbled_scan_point_fails(count, rate):
    with pytest.raises(logic.LogicError):
        logic.scan_verdict(count, rate)


@pytest.mark.parametrize("lags, band", [((0, 0, 0, 1), 2), ((0, 1, 0, 0), 0), ((0, 0, 0, 0), 3), ((1, 0, 0, 0), -1)])
def test_the_kept_band_is_the_last_without_lag(lags, band):
    assert logic.kept_band(lags) == band


@pytest.mark.parametrize("status, text", [(8, "trained"), (13, "timed out in reference"), (3, "in edges"),
                                          (9, "timed out in band"), (0, "idle")])
def test_status_codes_name_their_step(status, text):
    assert logic.status_text(status) == text


def test_a_status_beyond_four_bits_fails():
    with pytest.raises(logic.LogicError):
        logic.status_text(16)


@pytest.mark.parametrize("address, clocks", [(0x00, 1), (0x0a, 1), (0x1f, 1), (0x20, 18), (0x2f, 18), (0x30, 18),
                                             (0x3f, 18), (0x40, 1), (0xff, 1)])
def test_codes_and_references_read_back_after_the_chain(address, clocks):
    assert logic.read_latency(address) == clocks


@pytest.mark.parametrize("address", [-1, 256, "0x20", True, None, 32.0])
def test_a_register_address_outside_the_port_fails(address):
    with pytest.raises(logic.LogicError):
        logic.read_latency(address)


# parameter sets of the cases

def test_a_case_without_a_set_runs_on_the_nominal_one():
    assert logic.case_parameters({"case": "link", "seed": 1}).source == "nominal"


def test_the_slow_corner_case_loads_its_generated_set():
    parameters = logic.case_parameters(next(job for name, _, job in logic.CASES if name == "slow_corner"))
    assert parameters.source == "transistor block runs" and parameters.pair_latency_ps is not None
    text = logic.PARAMETER_SETS["slow_corner"].read_text()
    assert '"generated":"generated by python3 -m apulse.parameter_set' in text
    assert len(text) < 100_000


@pytest.mark.parametrize("content", [None, "", "{", '{"generated": "x"}'])
def test_a_missing_or_garbled_set_fails_the_case(tmp_path, monkeypatch, content):
    path = tmp_path / "set.json"
    if content is not None:
        path.write_text(content)
    monkeypatch.setitem(logic.PARAMETER_SETS, "slow_corner", path)
    with pytest.raises(logic.LogicError):
        logic.case_parameters({"case": "link", "seed": 6, "parameter_set": "slow_corner"})


def test_an_unknown_set_fails_the_case():
    with pytest.raises(logic.LogicError, match="no parameter set"):
        logic.case_parameters({"case": "link", "seed": 6, "parameter_set": "nokit_corner"})


def test_the_slow_corner_case_runs_on_the_generated_set_as_it_stands():
    parameters = logic.case_parameters(next(job for name, _, job in logic.CASES if name == "slow_corner"))
    loaded = parameter_set.load(logic.PARAMETER_SETS["slow_corner"])
    assert np.array_equal(parameters.delay_ps, loaded.delay_ps)
    assert loaded.delay_ps[63] - loaded.delay_ps[0] >= 950.0


# the ring's steps and the line's span

def test_stretching_scales_every_code_about_code_0():
    nominal = Parameters.nominal()
    found = logic.stretched(nominal, 2 * (nominal.delay_ps[63] - nominal.delay_ps[0]))
    assert np.diff(found.delay_ps) == pytest.approx(2 * np.diff(nominal.delay_ps))
    assert found.delay_ps[0] == nominal.delay_ps[0]


@pytest.mark.parametrize("span", [0.0, -950.0, float("nan"), "950"])
def test_a_stretch_to_no_span_fails(span):
    with pytest.raises(logic.LogicError):
        logic.stretched(Parameters.nominal(), span)


def test_the_ring_steps_set_each_pair_instant():
    nominal = Parameters.nominal()
    found = logic.stepped(nominal, [248.0, 206.5, 206.5, 139.0])
    evens = [found.pair_ps(pair)[0] - found.pair_ps(0)[0] for pair in range(8)]
    assert evens == pytest.approx([0.0, 248.0, 454.5, 661.0, 800.0, 1048.0, 1254.5, 1461.0])
    assert found.pair_ps(0)[0] == pytest.approx(nominal.pair_ps(0)[0])
    for pair in range(8):
        even, odd = found.pair_ps(pair)
        assert odd - even == pytest.approx(800.0)


def test_the_step_across_the_reset_is_the_last_of_the_four():
    found = logic.stepped(Parameters.nominal(), [139.0, 206.5, 206.5, 248.0])
    assert found.pair_ps(4)[0] - found.pair_ps(3)[0] == pytest.approx(248.0)
    assert found.pair_ps(1)[0] - found.pair_ps(0)[0] == pytest.approx(139.0)


@pytest.mark.parametrize("steps", [[200.0, 200.0, 200.0], [250.0, 200.0, 200.0, 200.0], [300.0, 300.0, 300.0, -100.0],
                                   [200.0, 200.0, float("nan"), 200.0]])
def test_steps_that_do_not_make_a_half_period_fail(steps):
    with pytest.raises(logic.LogicError):
        logic.stepped(Parameters.nominal(), steps)


def test_the_straddle_case_takes_the_drawn_ring_steps():
    job = next(job for name, _, job in logic.CASES if name == "reset_straddle")
    parameters = logic.case_parameters(job)
    assert parameters.pair_ps(4)[0] - parameters.pair_ps(3)[0] == pytest.approx(220.0 - 81.0)
    assert parameters.pair_ps(5)[0] - parameters.pair_ps(4)[0] == pytest.approx(220.0 + 28.0)


def test_the_bench_knows_the_sequencer_time_out_of_the_edges_step():
    text = (logic.RTL / "sequencer.sv").read_text()
    found = re.search(r"parameter int EDGES_WORDS\s*=\s*(\d+)", text)
    assert found and int(found.group(1)) == logic.EDGES_TIME_OUT
