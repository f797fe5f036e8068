import re

import numpy as np
import pytest

import apulse.blocks  # noqa: F401
import test_clocking
import test_lane
import test_pulse
from apulse import bench, drift, lane, logic, measure, ngspice, post_channel, post_clocking, post_pulse, prbs, sources
from model import eye

FAST_UI = 625e-12
FAST_LINES = {line.split()[0]: line for line in sources.text(sources.FAST_UNIT_INTERVAL, sources.FAST_STOP).split("\n")
              if line.startswith(("v", "b"))}


@pytest.fixture(autouse=True)
def short_settle(monkeypatch):
    monkeypatch.setattr(lane, "SETTLE", 8e-9)


def held_bit(line, instant):
    """Bit a generated stream gives after its kit inverter at an instant in ns."""
    level = None
    for time, value in re.findall(r"([\d.]+)n?,([01])\b", line.split("pwl(time,")[1]):
        if float(time) <= instant:
            level = 1 - int(value)
    return level


# sources

def test_the_committed_fast_sources_are_the_generators():
    assert sources.FAST_TARGET.read_text() == sources.text(sources.FAST_UNIT_INTERVAL, sources.FAST_STOP)
    assert ".param stop_time=232.5n" in sources.FAST_TARGET.read_text()


def test_fast_words_hold_eight_successive_bits_and_change_every_eight_unit_intervals():
    stream = prbs.prbs7(8 * 40)
    for n in range(1, 40):
        instant = 1.25 + 5.0 * n + 1.0
        word = [held_bit(FAST_LINES[f"bword{k}"], instant) for k in range(8)]
        assert word == list(stream[8 * n: 8 * n + 8])


def test_fast_neighbour_bits_fill_slots_of_one_fast_unit_interval():
    expected = prbs.prbs7(200, sources.NEIGHBOURS["n1"])
    for m in range(1, 199):
        start = 4.375 + 0.625 * m
        line = FAST_LINES[f"bn1_{'even' if m % 2 == 0 else 'odd'}"]
        assert [held_bit(line, start + offset) for offset in (0.001, 0.3, 0.624)] == [expected[m]] * 3, m


def test_fast_clocks_have_periods_of_two_four_and_eight_unit_intervals():
    periods = {name: float(re.search(r"\)/([\d.]+)n\)\)\)$", line)[1]) for name, line in FAST_LINES.items()
               if name.startswith("braw")}
    assert periods == {"braw625": 1.25, "braw625b": 1.25, "braw312": 2.5, "braw312b": 2.5, "braw156": 5.0, "braw156b": 5.0}


def test_fast_edges_lie_on_the_fast_grid():
    for name, line in FAST_LINES.items():
        if "pwl(" not in line:
            continue
        for time in (float(time) for time, _ in re.findall(r"([\d.]+)n?,([01])\b", line.split("pwl(time,")[1])):
            offset = time % 0.625
            assert min(offset, 0.625 - offset) < 1e-6 or abs(offset - 0.04) < 1e-6, (name, time)


def test_the_bit_reader_sees_a_slot_off_by_one():
    expected = prbs.prbs7(60, sources.NEIGHBOURS["n1"])
    held = [held_bit(FAST_LINES["bn1_even"], 4.375 + 0.625 * m + 0.3) for m in range(2, 58, 2)]
    assert held == list(expected[2:58:2])
    assert held != list(expected[3:59:2])


# rate of the decks

def test_rate_file_holds_the_unit_interval(tmp_path):
    ngspice.write_rate(tmp_path, 625.0)
    assert (tmp_path / "rate.spice").read_text() == ".param ui=625p\n"
    ngspice.write_rate(tmp_path, 800.0)
    assert (tmp_path / "rate.spice").read_text() == ".param ui=800p\n"


@pytest.mark.parametrize("ui", [0.0, -625.0, float("nan"), None, "fast"])
def test_rate_file_of_no_unit_interval_fails(tmp_path, ui):
    with pytest.raises(ngspice.SimulationError):
        ngspice.write_rate(tmp_path, ui)


@pytest.mark.parametrize("deck", ["ring_lag", "clk_rx", "pulse", "drift"])
def test_rated_decks_take_their_clock_from_the_rate_file(deck):
    text = (bench.DECKS / f"{deck}.sp").read_text()
    assert ".include rate.spice" in text
    assert "{2*ui}" in text and "1.6n" not in text and "1600p" not in text


# ring at the fast clock

def fast_band_table(path, halves, lags):
    """A band-step run locked to a clock of 1.25 ns: three tap steps of 187 ps and a step of 64 ps across a reset."""
    return test_clocking.band_step_table(path, halves, lags, step_ps=187.0, reset_ps=64.0)


def test_ring_at_the_fast_clock_keeps_the_last_band_and_its_steps(tmp_path):
    fast_band_table(tmp_path / "ring_lag.txt", [879, 826, 783, 748], [0, 0, 0, 0])
    figures = post_clocking.ring_lag_figures(tmp_path, {}, ui_ps=625.0)
    assert figures["ring_band"] == 3
    assert figures["ring_lag_ok"] == 1
    assert figures["ring_step_ps"] == pytest.approx(187.0, abs=0.2)
    assert figures["ring_reset_step_ps"] == pytest.approx(64.0, abs=0.2)


def test_a_band_under_the_fast_half_period_must_lag(tmp_path):
    fast_band_table(tmp_path / "ring_lag.txt", [879, 826, 700, 610], [0, 0, 0, 0])
    assert post_clocking.ring_lag_figures(tmp_path, {}, ui_ps=625.0)["ring_lag_ok"] == 0
    fast_band_table(tmp_path / "ring_lag.txt", [879, 826, 700, 610], [0, 0, 0, 1])
    assert post_clocking.ring_lag_figures(tmp_path, {}, ui_ps=625.0)["ring_lag_ok"] == 1


@pytest.mark.parametrize("ui", [800.0, 1250.0, 312.5])
def test_a_fast_ring_judged_at_another_rate_fails(tmp_path, ui):
    fast_band_table(tmp_path / "ring_lag.txt", [879, 826, 783, 748], [0, 0, 0, 0])
    with pytest.raises(post_clocking.ClockingError):
        post_clocking.ring_lag_figures(tmp_path, {}, ui_ps=ui)


@pytest.mark.parametrize("ui", [0.0, -625.0, float("nan"), None])
def test_ring_figures_of_no_unit_interval_fail(tmp_path, ui):
    fast_band_table(tmp_path / "ring_lag.txt", [879, 826, 783, 748], [0, 0, 0, 0])
    with pytest.raises(post_clocking.ClockingError, match="unit interval"):
        post_clocking.ring_lag_figures(tmp_path, {}, ui_ps=ui)


# pulses of a fast bit

def fast_pulse_table(delay=300e-12):
    columns = test_pulse.table()
    time = columns["time"]
    edges = [test_pulse.START, test_pulse.START + FAST_UI]
    for name in post_pulse.PULSES:
        columns[f"v({name}_d)"] = test_pulse.ramp(time, edges)
    clock_edges = [test_pulse.START + FAST_UI * k for k in range(int((time[-1] - test_pulse.START) / FAST_UI) + 1)]
    columns["v(clock_d)"] = test_pulse.ramp(time, clock_edges)
    columns["v(clock_pad)"] = np.where(time > test_pulse.START, test_pulse.clock_pad(time, delay, 2 * FAST_UI), 0.0)
    return columns


def test_pulses_of_a_fast_bit_and_the_fast_clock_delay(tmp_path):
    test_pulse.write(tmp_path, fast_pulse_table(delay=310e-12))
    figures = post_pulse.pulse_figures(tmp_path, {}, ui_ps=625.0)
    assert figures["clock_pad_ps"] == pytest.approx(310.0, abs=1.0)
    assert figures["pulse_peak_mv"] == pytest.approx(150.0, rel=2e-3)
    found = post_pulse.read_pulses(tmp_path, post_pulse.unit_interval(625.0))
    assert found["time"][np.argmax(found["victim"])] == pytest.approx(450e-12, abs=3e-12)


@pytest.mark.parametrize("ui", [800.0, 1250.0])
def test_a_fast_bit_read_at_another_rate_fails(tmp_path, ui):
    test_pulse.write(tmp_path, fast_pulse_table())
    with pytest.raises(post_pulse.PulseError):
        post_pulse.pulse_figures(tmp_path, {}, ui_ps=ui)


@pytest.mark.parametrize("ui", [0.0, float("inf"), None])
def test_pulses_of_no_unit_interval_fail(tmp_path, ui):
    test_pulse.write(tmp_path, fast_pulse_table())
    with pytest.raises(post_pulse.PulseError, match="unit interval"):
        post_pulse.pulse_figures(tmp_path, {}, ui_ps=ui)


def test_the_nominal_unit_interval_is_the_nominal_bit():
    assert post_pulse.unit_interval(800.0) == post_pulse.UI
    assert post_pulse.unit_interval(625.0) == pytest.approx(625e-12, rel=1e-12)


def test_clock_receiver_energy_is_per_fast_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(post_channel.measure, "read_table", lambda path: {})
    monkeypatch.setattr(post_channel.channel, "clock_figures", lambda table, supply, start, stop: {"duty_ps": 1.0})
    values = {"clk_rx_charge": -16e-12, "clk_rx_supply": 1.8}
    nominal = post_channel.clock_receiver_figures(tmp_path, values)
    fast = post_channel.clock_receiver_figures(tmp_path, values, ui_ps=625.0)
    assert nominal["clk_rx_pj"] == pytest.approx(16e-12 * 1.8 / 16 * 1e12)
    assert fast["clk_rx_pj"] == pytest.approx(nominal["clk_rx_pj"] * 625 / 800)
    assert post_channel.clock_receiver_figures(tmp_path, values, ui_ps=1250.0)["clk_rx_pj"] == pytest.approx(
        2 * fast["clk_rx_pj"])
    with pytest.raises(ValueError, match="unit interval"):
        post_channel.clock_receiver_figures(tmp_path, values, ui_ps=-625.0)


# clock path latency at the fast clock

def test_pair_zero_is_held_as_long_at_the_fast_clock():
    fast = drift.dwells(1.25e-9)
    assert fast[0][2] == pytest.approx(24 * 1.25e-9)
    assert fast[0][2] >= drift.dwells()[0][2]
    assert [stop - start for _, start, stop in fast[1:]] == pytest.approx([drift.PAIR_PERIODS * 1.25e-9] * 3)
    assert drift.dwells() == drift.dwells(drift.PERIOD)


def fast_pair_table(even, odd):
    """The run before training at a clock of 1.25 ns, cke and cko following the pad by even[k] and odd[k]."""
    period = 1.25e-9
    dwells = drift.dwells(period)
    time = np.arange(0, dwells[-1][2] + 1e-12, 2e-12)
    pads = 0.3e-9 + period * np.arange(int(dwells[-1][2] / period) + 1)

    def square(rises, high):
        wave = np.zeros_like(time)
        for rise in rises:
            wave += np.clip((time - rise) / 60e-12 + 0.5, 0, 1) - np.clip((time - rise - period / 2) / 60e-12 + 0.5, 0, 1)
        return high * wave

    waves = {}
    for column, latencies in (("v(cke)", even), ("v(cko)", odd)):
        rises = []
        for pair, start, end in dwells:
            rises += list(pads[(pads >= start) & (pads < end)] + latencies[pair])
        waves[column] = square(np.array(rises), 1.8)
    return {"time": time, "v(pad)": square(pads, 0.17), "v(path)": np.full_like(time, 1.8), **waves}


def test_pair_latencies_at_the_fast_clock():
    even = 1e-12 * np.array([180.0, 367.0, 554.0, 741.0])
    odd = 1e-12 * np.array([805.0, 992.0, 1179.0, 116.0])
    found = drift.figures(fast_pair_table(even, odd), ("nominal",), 1.25e-9)
    assert found["path_latency_even_p2_ps"] == pytest.approx(554.0, abs=0.2)
    assert found["path_latency_odd_p3_ps"] == pytest.approx(116.0, abs=0.2)
    assert found["path_latency_even_p7_ps"] == pytest.approx(116.0, abs=0.2)
    with pytest.raises(measure.MeasureError):
        drift.figures(fast_pair_table(even, odd), ("nominal",), 2.5e-9)


# lane figures at the fast rate

def fast_table(monkeypatch, **options):
    monkeypatch.setattr(test_lane, "UI", FAST_UI)
    return test_lane.synthetic(**options)


def test_a_clean_fast_lane_gives_known_figures(monkeypatch):
    found = lane.figures(fast_table(monkeypatch, late=30e-12), 0.0, test_lane.CPU, ui=FAST_UI)
    assert found["errors"] == 0
    assert found["bits"] > 70
    assert found["eye_mv"] == pytest.approx(150.0, abs=0.5)
    assert found["centre_ps"] == pytest.approx(30.0, abs=1.0)
    assert found["energy_pj"] == pytest.approx((5e-3 * 1.8 + 1e-3 * 0.45) * FAST_UI * 1e12, rel=1e-3)
    assert found["cpu_s_per_bit"] == pytest.approx(test_lane.CPU / found["bits"])


@pytest.mark.parametrize("ui", [2 * FAST_UI, lane.UI])
def test_a_fast_lane_read_at_another_unit_interval_fails(monkeypatch, ui):
    with pytest.raises(measure.MeasureError, match="eye is closed"):
        lane.figures(fast_table(monkeypatch, late=30e-12), 0.0, test_lane.CPU, ui=ui)


def test_an_aperture_of_half_a_fast_unit_interval_fails(monkeypatch):
    with pytest.raises(measure.MeasureError, match="aperture"):
        lane.figures(fast_table(monkeypatch), 320.0, test_lane.CPU, ui=FAST_UI)


@pytest.mark.parametrize("ui", [0.0, -FAST_UI, float("nan"), 625.0, None])
def test_lane_figures_of_no_unit_interval_fail(monkeypatch, ui):
    with pytest.raises(measure.MeasureError, match="unit interval"):
        lane.figures(fast_table(monkeypatch), 0.0, test_lane.CPU, ui=ui)


def test_a_fast_lane_run_reads_the_fast_sources(tmp_path, monkeypatch):
    test_lane.fake_ngspice(monkeypatch, fast_table(monkeypatch, late=30e-12), "")
    found = lane.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", test_lane.TRAINED, 0.0,
                           ui_ps=625.0)
    assert (tmp_path / "sources.spice").read_text() == sources.FAST_TARGET.read_text()
    assert found["errors"] == 0
    assert found["centre_ps"] == pytest.approx(30.0, abs=1.0)


def test_a_lane_run_at_a_rate_without_sources_fails(tmp_path):
    with pytest.raises(ValueError, match="sources"):
        lane.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", test_lane.TRAINED, 0.0, ui_ps=700.0)


# the word clock and the bench

def test_the_word_clock_is_sixteen_unit_intervals():
    assert logic.word_ns() == 12.8
    assert logic.word_ns(625.0) == pytest.approx(10.0)
    with pytest.raises(logic.LogicError):
        logic.word_ns(0.0)


def test_lane16_runs_every_step_at_the_fast_unit_interval(tmp_path, monkeypatch, capsys):
    seen = {}

    class Parameters:
        aperture_ps = 84.0

    def run_decks(folder, header, netlist, names, ui_ps):
        seen["decks"] = ui_ps
        return {"ring_band": 3.0}

    def model_parameters(folder, header, netlist, figures, ui_ps):
        seen["model"] = ui_ps
        return Parameters()

    def run(folder, header, netlist, chosen, aperture_ps, ui_ps, stop_ns=None):
        seen["lane"] = ui_ps
        seen["stop"] = stop_ns
        seen["chosen"] = chosen
        return {"errors": 0, "bits": 300, "eye_mv": 120.0}

    bits = [{"pair": 2, "delay": 30, "reference_even": 15, "reference_odd": 16, "status": 8}] * 16
    monkeypatch.setattr(bench, "run_decks", run_decks)
    monkeypatch.setattr(bench, "model_parameters", model_parameters)
    monkeypatch.setattr(bench, "own_netlist", lambda deck, folder: folder / "cells.spice")
    monkeypatch.setattr(logic, "train", lambda parameters, folder: {"band": 3, "words": 2000, "train_us": 20.0,
                                                                      "bits": bits})
    monkeypatch.setattr(lane, "run", run)
    monkeypatch.setattr(bench, "trained_point", lambda parameters, codes: ((400.0, 1000.0), (60.0, 62.0)))
    monkeypatch.setattr(eye, "eye_height_mv", lambda parameters, even, odd: 132.0)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["lane16"]) == 0
    assert seen["decks"] == seen["model"] == seen["lane"] == 625.0
    assert seen["chosen"]["band"] == 3
    assert seen["stop"] == 214.0
    printed = capsys.readouterr().out
    assert "errors = 0\n" in printed and "bits = 300\n" in printed and "twin_band = 3\n" in printed
    assert "agree_pct = 10\n" in printed
