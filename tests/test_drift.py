import re

import numpy as np
import pytest

from apulse import drift, measure

PERIOD = drift.PERIOD
VDD = 1.8
FIRST = 0.3e-9


def square(time, rises, low, high, edge=60e-12):
    """A clock between low and high whose rising crossings of the middle fall at the given instants,
    each high for half a period."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0, 1)
    return low + (high - low) * wave


def run_table(latencies, supplies=("nominal",), step=2e-12, settle=None, periods=2):
    """A drift run whose cke follows the pad by latencies[name] in each plateau, optionally settling from
    settle[name] seconds more with a time constant of the given number of periods."""
    plateaus = drift.schedule(supplies)
    stop = plateaus[-1][2]
    time = np.arange(0, stop + step / 2, step)
    pad_rises = FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1)
    cke_rises, level = [], np.full_like(time, VDD)
    for name, start, end in plateaus:
        inside = pad_rises[(pad_rises >= start) & (pad_rises < end)]
        extra = 0.0 if settle is None else settle.get(name, 0.0)
        cke_rises += list(inside + latencies[name] + extra * np.exp(-(inside - start) / (periods * PERIOD)))
        level[(time >= start) & (time <= end)] = VDD * drift.SCALES[name]
    cke = np.zeros_like(time)
    for rise in cke_rises:
        cke += np.clip((time - rise) / 40e-12 + 0.5, 0, 1) - np.clip((time - rise - PERIOD / 2) / 40e-12 + 0.5, 0, 1)
    return {"time": time, "v(pad)": square(time, pad_rises, 0.0, 0.17), "v(cke)": level * cke, "v(path)": level}


def pair_table(even, odd, stop=None, settle=None, periods=2, period=PERIOD):
    """The run before training: cke and cko follow the pad by even[k] and odd[k] through the dwell of pair k,
    cke optionally settling from settle[k] seconds more with a time constant of the given number of periods.
    The clocks' own period is the given one, so an unlocked path can be made."""
    dwells = drift.dwells()
    stop = dwells[-1][2] if stop is None else stop
    time = np.arange(0, stop + 1e-12, 2e-12)
    pad_rises = FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1)
    waves = {}
    for column, latencies in (("v(cke)", even), ("v(cko)", odd)):
        rises = []
        for pair, start, end in dwells:
            inside = np.flatnonzero((pad_rises >= start) & (pad_rises < end))
            extra = 0.0 if settle is None or column == "v(cko)" else settle.get(pair, 0.0)
            offsets = pad_rises[inside] - start
            rises += list(start + offsets * period / PERIOD + latencies[pair]
                          + extra * np.exp(-offsets / (periods * PERIOD)))
        waves[column] = square(time, np.array(rises), 0.0, VDD)
    return {"time": time, "v(pad)": square(time, pad_rises, 0.0, 0.17), "v(path)": np.full_like(time, VDD), **waves}


EVEN = 1e-12 * np.array([180.0, 392.2, 618.8, 837.3])
ODD = 1e-12 * np.array([977.4, 1192.2, 1418.9, 1637.3])


def test_latency_of_each_pair():
    found = drift.figures(pair_table(EVEN, ODD), ("nominal",))
    even = [180.0, 392.2, 618.8, 837.3, 977.4, 1192.2, 1418.9, 37.3]
    odd = [977.4, 1192.2, 1418.9, 37.3, 180.0, 392.2, 618.8, 837.3]
    expected = {"path_latency_ps": 180.0}
    for pair in range(8):
        expected[f"path_latency_even_p{pair}_ps"] = even[pair]
        expected[f"path_latency_odd_p{pair}_ps"] = odd[pair]
    assert found == pytest.approx(expected, abs=0.2)


def test_pairs_four_to_seven_take_the_other_half():
    odd = ODD.copy()
    odd[1] += 30e-12
    found = drift.figures(pair_table(EVEN, odd), ("nominal",))
    assert found["path_latency_even_p5_ps"] == pytest.approx(1222.2, abs=0.2)
    assert found["path_latency_odd_p5_ps"] == pytest.approx(392.2, abs=0.2)
    assert found["path_latency_even_p4_ps"] == pytest.approx(977.4, abs=0.2)


def test_pair_step_moves_only_its_own_figures():
    even = EVEN.copy()
    even[2:] += 40e-12
    found = drift.figures(pair_table(even, ODD), ("nominal",))
    assert found["path_latency_even_p1_ps"] == pytest.approx(392.2, abs=0.2)
    assert found["path_latency_even_p2_ps"] == pytest.approx(658.8, abs=0.2)
    assert found["path_latency_odd_p2_ps"] == pytest.approx(1418.9, abs=0.2)
    assert found["path_latency_odd_p6_ps"] == pytest.approx(658.8, abs=0.2)
    assert found["path_latency_even_p6_ps"] == pytest.approx(1418.9, abs=0.2)


def test_latency_is_taken_modulo_one_period():
    found = drift.figures(pair_table(EVEN + 1600e-12, ODD + 3200e-12), ("nominal",))
    assert found["path_latency_ps"] == pytest.approx(180.0, abs=0.2)
    assert found["path_latency_odd_p3_ps"] == pytest.approx(37.3, abs=0.2)
    assert found["path_latency_even_p7_ps"] == pytest.approx(37.3, abs=0.2)


@pytest.mark.parametrize("latency", [0.3e-12, 1599.7e-12, 1600e-12])
def test_pair_latency_near_a_whole_period_is_not_split(latency):
    # pair 3 sits at the period's end; its edges jitter by 0.8 ps either way, so they fall on both sides
    even = latency + 200e-12 * (np.arange(4) - 3)
    table = pair_table(even, ODD)
    rises = []
    for pair, start, end in drift.dwells():
        pads = FIRST + PERIOD * np.arange(int(end / PERIOD) + 1)
        pads = pads[pads >= start]
        rises += list(pads + even[pair] + 0.8e-12 * (-1) ** np.arange(pads.size))
    table["v(cke)"] = square(table["time"], np.array(rises), 0.0, VDD)
    found = drift.figures(table, ("nominal",))
    assert abs(drift.wrapped(found["path_latency_even_p3_ps"] * 1e-12 - latency, PERIOD)) < 0.3e-12
    assert abs(drift.wrapped(found["path_latency_odd_p7_ps"] * 1e-12 - latency, PERIOD)) < 0.3e-12
    assert found["path_latency_even_p2_ps"] == pytest.approx((latency * 1e12 - 200) % 1600, abs=0.3)


@pytest.mark.parametrize("latency", [0.3e-12, 1599.7e-12, 1600e-12])
def test_latency_near_a_whole_period_is_not_split(latency):
    time = np.arange(0, 30e-9, 2e-12)
    pad_rises = FIRST + PERIOD * np.arange(19)
    # edges jitter by 0.8 ps either way, so they fall on both sides of the period's end
    jitter = 0.8e-12 * (-1) ** np.arange(pad_rises.size)
    cke = square(time, pad_rises + latency + jitter, 0.0, VDD)
    found = drift.latency(time, square(time, pad_rises, 0.0, 0.17), cke, np.full_like(time, VDD), 28.8e-9)
    distance = drift.wrapped(found - latency, PERIOD)
    assert abs(distance) < 0.3e-12


def test_circular_mean_both_sides_of_zero():
    for delays in ([1599e-12, 1e-12, 1599e-12, 1e-12], [3e-12, 1597e-12], [1e-12, 1599e-12, 1600e-12]):
        assert abs(drift.wrapped(drift.circular_mean(delays, PERIOD), PERIOD)) < 1e-15
    assert drift.circular_mean([795e-12, 805e-12], PERIOD) == pytest.approx(800e-12)


def test_drift_at_every_supply():
    table = run_table({"nominal": 700e-12, "low": 781e-12, "high": 640e-12}, ("nominal", "low", "high"))
    found = drift.figures(table, ("nominal", "low", "high"))
    assert found["path_latency_ps"] == pytest.approx(700.0, abs=0.2)
    assert found["path_latency_low_ps"] == pytest.approx(781.0, abs=0.2)
    assert found["path_latency_high_ps"] == pytest.approx(640.0, abs=0.2)
    assert found["clock_drift_ps"] == pytest.approx(81.0, abs=0.3)


def test_drift_across_the_end_of_a_period():
    table = run_table({"nominal": 1590e-12, "low": 1650e-12}, ("nominal", "low"))
    found = drift.figures(table, ("nominal", "low"))
    assert found["path_latency_low_ps"] == pytest.approx(50.0, abs=0.2)
    assert found["clock_drift_ps"] == pytest.approx(60.0, abs=0.3)
    assert "path_latency_high_ps" not in found


@pytest.mark.parametrize("low, high, expected", [(150, 80, 50), (90, 170, 70), (40, 130, -60), (130, 40, -60)])
def test_drift_keeps_the_larger_move_with_its_sign(low, high, expected):
    assert drift.drift(100.0, low, high) == pytest.approx(expected)


def test_drift_needs_another_supply():
    with pytest.raises(drift.DriftError, match="low or the high"):
        drift.drift(100.0)


def test_nominal_alone_gives_no_drift():
    found = drift.figures(pair_table(EVEN, ODD), ("nominal",))
    assert "clock_drift_ps" not in found and "path_latency_low_ps" not in found


def test_supply_steps_give_no_pair_figures():
    table = run_table({"nominal": 700e-12, "high": 640e-12}, ("nominal", "high"))
    assert not [name for name in drift.figures(table, ("nominal", "high")) if re.search(r"_p\d", name)]


@pytest.mark.parametrize("pair", [1, 2, 3])
def test_pair_whose_select_did_not_follow_fails(pair):
    even = EVEN.copy()
    even[pair:] -= EVEN[pair] - EVEN[pair - 1]
    with pytest.raises(drift.DriftError, match=f"step to pair {pair} moved cke by -?0.0 ps"):
        drift.figures(pair_table(even, ODD), ("nominal",))


def test_pair_step_backwards_fails():
    odd = ODD.copy()
    odd[2:] -= 400e-12
    with pytest.raises(drift.DriftError, match="step to pair 2 moved cko by -173.3 ps"):
        drift.figures(pair_table(EVEN, odd), ("nominal",))


def test_run_that_ends_before_the_last_pair_fails():
    stop = drift.dwells()[-1][1] + 3 * PERIOD
    with pytest.raises(drift.DriftError, match="outside the run"):
        drift.figures(pair_table(EVEN, ODD, stop=stop), ("nominal",))


def test_unlocked_pair_fails():
    table = pair_table(EVEN, ODD, period=1616e-12)
    with pytest.raises(drift.DriftError, match="cke is not locked"):
        drift.figures(table, ("nominal",))


def test_unlocked_odd_clock_fails():
    table = pair_table(EVEN, ODD)
    rises = measure.crossings(table["time"], table["v(cko)"], VDD / 2, "rise")
    # one edge of pair 2's measured periods comes 5 ps late
    stop = drift.dwells()[2][2]
    rises[np.flatnonzero(rises > stop - 3 * PERIOD)[0]] += 5e-12
    table["v(cko)"] = square(table["time"], rises, 0.0, VDD)
    with pytest.raises(drift.DriftError, match="cko is not locked .* a period of 1605.0 ps"):
        drift.figures(table, ("nominal",))


def test_pair_latency_that_still_moves_fails():
    table = pair_table(EVEN, ODD, settle={2: 12e-12}, periods=4)
    with pytest.raises(drift.DriftError, match="cke latency moved .* not settled"):
        drift.figures(table, ("nominal",))


def test_unlocked_clock_fails():
    time = np.arange(0, 30e-9, 2e-12)
    pad_rises = FIRST + PERIOD * np.arange(19)
    cke = square(time, FIRST + 500e-12 + 1616e-12 * np.arange(18), 0.0, VDD)
    with pytest.raises(drift.DriftError, match="not locked"):
        drift.latency(time, square(time, pad_rises, 0.0, 0.17), cke, np.full_like(time, VDD), 28.8e-9)


def test_latency_that_still_moves_fails():
    table = pair_table(EVEN, ODD, settle={0: 40e-12}, periods=8)
    with pytest.raises(drift.DriftError, match="not settled"):
        drift.figures(table, ("nominal",))


def test_settled_tail_passes():
    table = pair_table(EVEN, ODD, settle={0: 40e-12, 3: 6e-12})
    found = drift.figures(table, ("nominal",))
    assert found["path_latency_ps"] == pytest.approx(180.0, abs=0.3)
    assert found["path_latency_even_p3_ps"] == pytest.approx(837.3, abs=0.5)


def test_supply_run_that_still_moves_fails():
    table = run_table({"nominal": 900e-12, "low": 950e-12}, ("nominal", "low"), settle={"low": 40e-12}, periods=8)
    with pytest.raises(drift.DriftError, match="not settled"):
        drift.figures(table, ("nominal", "low"))


@pytest.mark.parametrize("supplies", [("low",), ("nominal", "nominal"), ("nominal", "lowest")])
def test_wrong_supplies_fail(supplies):
    with pytest.raises(drift.DriftError, match="supplies"):
        drift.settings({"band": 2, "pair": 0, "delay": 0, "iref_ua": 50}, supplies)


def test_settings_step_only_to_the_supplies_asked_for():
    text = drift.settings({"band": 2, "pair": 5, "delay": 38, "iref_ua": 50}, ("nominal", "high"))
    assert ".param sel0_bit=1" in text and ".param sel2_bit=1" in text and ".param dly5_bit=1" in text
    assert ".param second_scale=1.05 third_scale=1.05" in text
    stop = drift.schedule(("nominal", "high"))[-1][2]
    assert f".csparam stop_time={stop:.6g}" in text


def select_levels(text, instant):
    """The pair the select sources of an include give at an instant."""
    pair = 0
    for bit in range(3):
        words = re.search(rf"^vselect{bit} select{bit} 0 (.*)$", text, re.M)[1]
        if words.startswith("dc "):
            level = float(words[3:])
        else:
            points = np.array(words[4:-1].split(), dtype=float).reshape(-1, 2)
            level = np.interp(instant, points[:, 0], points[:, 1])
        pair += round(level) << bit
    return pair


def test_settings_step_the_pairs_one_at_a_time():
    text = drift.settings({"band": 2, "pair": 0, "delay": 0, "iref_ua": 50}, ("nominal",))
    dwells = drift.dwells()
    assert [pair for pair, _, _ in dwells] == list(range(4))
    for pair, start, stop in dwells:
        assert select_levels(text, start + drift.SELECT_EDGE + 1e-12) == pair
        assert select_levels(text, stop - 1e-12) == pair
    assert dwells[0][2] == pytest.approx(drift.FIRST_PERIODS * PERIOD)
    assert dwells[-1][2] == pytest.approx((drift.FIRST_PERIODS + 3 * drift.PAIR_PERIODS) * PERIOD)
    assert f".csparam stop_time={dwells[-1][2]:.6g}" in text


def test_settings_hold_the_pair_when_supplies_step():
    text = drift.settings({"band": 2, "pair": 5, "delay": 38, "iref_ua": 50}, ("nominal", "low", "high"))
    assert all(select_levels(text, instant) == 5 for instant in (0.0, 20e-9, 50e-9))


def test_run_before_training_needs_pair_zero():
    with pytest.raises(drift.DriftError, match="steps the pairs from 0"):
        drift.settings({"band": 2, "pair": 3, "delay": 0, "iref_ua": 50}, ("nominal",))


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="dly code 64"):
        drift.settings({"band": 2, "pair": 0, "delay": 64, "iref_ua": 50}, ("nominal",))


@pytest.mark.parametrize("column", ["v(cke)", "v(cko)"])
def test_missing_column_fails(column):
    table = measure.Table(pair_table(EVEN, ODD), "synthetic")
    del table[column]
    with pytest.raises(measure.MeasureError, match=re.escape(f"no column {column}")):
        drift.figures(table, ("nominal",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "drift.txt")


SCHEMATIC_RING = """.subckt ring_stage in_a in_b out_a out_b lift_a lift_b drop_a drop_b biasp biasn vdd vss
xsource rail_p biasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.5
.ends ring_stage
.subckt ring rst_r rst_f band0 band1 iref vdd vss
""" + "".join(f"x{name} a b c d e f g h biasp biasn vdd vss ring_stage\n" for name in
              ("stage0", "stage1", "stage2", "stage3", "dummy", "balance0", "balance1", "balance2")) + ".ends ring\n"

EXTRACTED_RING = ".subckt ring rst_r rst_f band0 band1 iref vdd vss\n" + "".join(
    f"X{index} x{name}_rail_p biasp vdd vdd sky130_fd_pr__pfet_01v8 w=2.75 l=0.5\n"
    f"X{index + 20} x{name}_rail_n biasn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.5\n"
    for index, name in enumerate(("stage0", "stage1", "stage2", "stage3", "dummy", "balance0", "balance1", "balance2"))
) + "C1 xstage0_rail_p vss 1.2e-16\n.ends\n"


def test_rail_starts_of_the_schematic():
    lines = drift.rail_starts(SCHEMATIC_RING).strip().split("\n")
    assert len(lines) == 8
    assert lines[0] == ".ic v(xclocks.xring.xstage0.rail_p)={0.94*vdd} v(xclocks.xring.xstage0.rail_n)={0.046*vdd}"
    assert lines[5].startswith(".ic v(xclocks.xring.xbalance0.rail_p)={0.963*vdd}")


def test_rail_starts_of_the_extracted_ring():
    lines = drift.rail_starts(EXTRACTED_RING).strip().split("\n")
    assert lines[0] == ".ic v(xclocks.xring.xstage0_rail_p)={0.94*vdd} v(xclocks.xring.xstage0_rail_n)={0.046*vdd}"
    assert lines[4] == ".ic v(xclocks.xring.xdummy_rail_p)={0.925*vdd} v(xclocks.xring.xdummy_rail_n)={0.055*vdd}"


def test_rail_starts_need_the_ring():
    with pytest.raises(drift.DriftError, match="0 times"):
        drift.rail_starts(SCHEMATIC_RING.replace(".subckt ring rst_r", ".subckt rung rst_r"))
    with pytest.raises(drift.DriftError, match="neither"):
        drift.rail_starts(EXTRACTED_RING.replace("xdummy_rail_n", "net17"))
    with pytest.raises(drift.DriftError, match="no end"):
        drift.rail_starts(EXTRACTED_RING.replace(".ends", ""))


def test_rail_starts_of_two_rings():
    lines = drift.rail_starts(EXTRACTED_RING, ("xring", "xfree")).strip().split("\n")
    assert len(lines) == 16
    assert lines[0].startswith(".ic v(xring.xstage0_rail_p)={0.94*vdd} v(xring.xstage0_rail_n)")
    assert lines[8].startswith(".ic v(xfree.xstage0_rail_p)={0.94*vdd}")


def test_clock_edges_on_the_window_boundaries():
    # pad edges fall at FIRST plus whole periods, so the last pair's latency puts its cke edges on the window ends; the edges
    # creep later by 0.2 ps a period, so the first edge of a window falls just before it and the last just after
    on_boundary = PERIOD - FIRST
    even = on_boundary - 1e-12 * np.array([637.0, 425.0, 212.0, 0.0])
    table = pair_table(even, ODD)
    rises = []
    for pair, start, end in drift.dwells():
        pads = FIRST + PERIOD * np.arange(int(end / PERIOD) + 1)
        pads = pads[pads >= start]
        rises += list(pads + even[pair] + 0.2e-12 * (pads + even[pair] - (end - 3 * PERIOD)) / PERIOD)
    table["v(cke)"] = square(table["time"], np.array(rises), 0.0, VDD)
    found = drift.figures(table, ("nominal",))
    assert found["path_latency_even_p0_ps"] == pytest.approx(663.2, abs=0.15)
    assert found["path_latency_even_p3_ps"] == pytest.approx(1300.3, abs=0.15)
    assert found["path_latency_odd_p7_ps"] == pytest.approx(1300.3, abs=0.15)


def test_a_held_run_starts_at_its_supply_and_holds_it():
    text = drift.held_settings({"band": 1, "pair": 6, "delay": 40, "iref_ua": 50}, "low")
    stop = drift.SUPPLY_FIRST_PERIODS * PERIOD
    assert f".csparam stop_time={stop:.6g}" in text
    assert ".param first_scale=0.95 " in text
    assert ".param second_scale=0.95 third_scale=0.95" in text
    ends = re.search(r"first_end=(\S+) second_end=(\S+)", text)
    assert float(ends[1]) > stop and float(ends[2]) > stop
    assert "vselect0 select0 0 dc 0" in text and "vselect1 select1 0 dc 1" in text and "vselect2 select2 0 dc 1" in text
    assert "pwl" not in text


def test_a_held_run_at_the_nominal_supply_keeps_its_pair():
    text = drift.held_settings({"band": 1, "pair": 3, "delay": 40, "iref_ua": 50}, "nominal")
    assert ".param first_scale=1.0 " in text and "vselect1 select1 0 dc 1" in text


def test_a_held_run_of_an_unknown_supply_fails():
    with pytest.raises(drift.DriftError, match="no supply"):
        drift.held_settings({"band": 1, "pair": 3, "delay": 40, "iref_ua": 50}, "brownout")


def test_held_runs_give_the_figures_of_the_run_over_the_supplies():
    found = drift.held_figures({"nominal": 700.0, "low": 790.0, "high": 640.0})
    assert found == {"path_latency_ps": 700.0, "path_latency_low_ps": 790.0, "path_latency_high_ps": 640.0,
                     "clock_drift_ps": pytest.approx(90.0)}


def test_held_runs_wrap_the_drift_across_a_period():
    found = drift.held_figures({"nominal": 1580.0, "low": 40.0, "high": 1500.0})
    assert found["clock_drift_ps"] == pytest.approx(-80.0)


@pytest.mark.parametrize("latencies", [{"nominal": 700.0}, {"low": 700.0, "high": 650.0}, {"nominal": 700.0, "cold": 1.0}])
def test_held_runs_need_nominal_and_another_supply(latencies):
    with pytest.raises(drift.DriftError, match="nominal"):
        drift.held_figures(latencies)

