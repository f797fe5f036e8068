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


def test_nominal_alone_gives_no_drift():
    found = drift.figures(pair_table(EVEN, ODD), ("nominal",))
    assert "clock_drift_ps" not in found and "path_latency_low_ps" not in found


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


@pytest.mark.parametrize("supplies", [("low",), ("nominal", "nominal"), ("nominal", "high"), ()])
def test_the_stepped_run_is_only_the_one_before_training(supplies):
    with pytest.raises(drift.DriftError, match="before training"):
        drift.settings({"band": 2, "pair": 0, "delay": 0, "iref_ua": 50}, supplies)
    with pytest.raises(drift.DriftError, match="before training"):
        drift.figures(pair_table(EVEN, ODD), supplies)


def test_the_run_before_training_keeps_the_corners_own_supply():
    text = drift.settings({"band": 2, "pair": 0, "delay": 38, "iref_ua": 50})
    assert "path_supply" not in text and ".param dly5_bit=1" in text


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


@pytest.mark.parametrize("supply, volts", [("low", "1.71"), ("middle", "1.8"), ("high", "1.89")])
def test_a_held_run_holds_its_supply_in_volts(supply, volts):
    text = drift.held_settings({"band": 1, "pair": 6, "delay": 40, "iref_ua": 50}, supply)
    assert f".param path_supply={volts}\n" in text
    assert "vdd" not in text
    assert f".csparam stop_time={drift.SUPPLY_FIRST_PERIODS * PERIOD:.6g}" in text
    assert "vselect0 select0 0 dc 0" in text and "vselect1 select1 0 dc 1" in text and "vselect2 select2 0 dc 1" in text
    assert "pwl" not in text
    assert text.endswith(".options method=gear\n")


@pytest.mark.parametrize("supply", ["nominal", "brownout", 1.8])
def test_a_held_run_of_an_unknown_supply_fails(supply):
    with pytest.raises(drift.DriftError, match="no supply"):
        drift.held_settings({"band": 1, "pair": 3, "delay": 40, "iref_ua": 50}, supply)


def held_table(latency, step=2e-12, settle=0.0, periods=2):
    """A held run whose cke follows the pad by latency, settling from settle seconds more with a time constant of
    the given number of periods."""
    stop = drift.SUPPLY_FIRST_PERIODS * PERIOD
    time = np.arange(0, stop + step / 2, step)
    pad_rises = FIRST + PERIOD * np.arange(int(stop / PERIOD) + 1)
    rises = pad_rises + latency + settle * np.exp(-pad_rises / (periods * PERIOD))
    return {"time": time, "v(pad)": square(time, pad_rises, 0.0, 0.17), "v(cke)": square(time, rises, 0.0, 1.89),
            "v(path)": np.full_like(time, 1.89)}


PRINTED = {"corner_vdd": 1.71, "path_supply": 1.89}


def test_a_held_run_gives_its_latency_and_the_corners_vdd():
    found = drift.held_latency(held_table(712.4e-12), PRINTED, "high")
    assert found == {"path_latency_ps": pytest.approx(712.4, abs=0.2), "corner_vdd": 1.71}
    assert drift.held_latency(held_table(1612.4e-12), PRINTED, "high")["path_latency_ps"] == pytest.approx(12.4, abs=0.2)


def test_a_held_run_at_another_supply_than_asked_fails():
    with pytest.raises(drift.DriftError, match="at 1.89 V, not at the low supply's 1.71 V"):
        drift.held_latency(held_table(712.4e-12), PRINTED, "low")


@pytest.mark.parametrize("name", ["corner_vdd", "path_supply"])
def test_a_held_run_that_printed_no_supply_fails(name):
    printed = {key: value for key, value in PRINTED.items() if key != name}
    with pytest.raises(drift.DriftError, match=f"printed no {name}"):
        drift.held_latency(held_table(712.4e-12), printed, "high")


def test_a_held_run_that_still_moves_fails():
    with pytest.raises(drift.DriftError, match="not settled"):
        drift.held_latency(held_table(712.4e-12, settle=60e-12, periods=8), PRINTED, "high")


@pytest.mark.parametrize("corner_vdd, trained", [(1.8, "middle"), (1.71, "low"), (1.89, "high"), (1.8004, "middle")])
def test_the_trained_supply_is_the_corners_own(corner_vdd, trained):
    assert drift.trained_supply(corner_vdd) == trained


@pytest.mark.parametrize("corner_vdd", [1.62, 1.7955, 1.85])
def test_a_corner_off_the_range_fails(corner_vdd):
    with pytest.raises(drift.DriftError, match="none of the range"):
        drift.trained_supply(corner_vdd)


def test_drift_is_taken_from_the_middle_at_a_typical_corner():
    found = drift.held_figures({"low": 781.0, "middle": 700.0, "high": 640.0}, 1.8)
    assert found == {"path_latency_ps": 700.0, "path_latency_low_ps": 781.0, "path_latency_middle_ps": 700.0,
                     "path_latency_high_ps": 640.0, "clock_drift_ps": pytest.approx(81.0)}


def test_drift_is_taken_from_the_low_end_at_a_slow_corner():
    # both other supplies lie above the trained one, and the farther one moves most
    found = drift.held_figures({"low": 700.0, "middle": 600.0, "high": 520.0}, 1.71)
    assert found["path_latency_ps"] == 700.0
    assert found["clock_drift_ps"] == pytest.approx(-180.0)
    assert drift.moves({"low": 700.0, "middle": 600.0, "high": 520.0}, 1.71) == {
        "middle": pytest.approx(-100.0), "high": pytest.approx(-180.0)}


def test_drift_is_taken_from_the_high_end_at_a_fast_corner():
    found = drift.held_figures({"low": 730.0, "middle": 690.0, "high": 670.0}, 1.89)
    assert found["path_latency_ps"] == 670.0
    assert found["clock_drift_ps"] == pytest.approx(60.0)


@pytest.mark.parametrize("low, high, expected", [(790.0, 640.0, 90.0), (760.0, 610.0, -90.0), (610.0, 760.0, -90.0),
                                                 (640.0, 790.0, 90.0)])
def test_drift_keeps_the_larger_move_with_its_sign(low, high, expected):
    assert drift.drift({"low": low, "middle": 700.0, "high": high}, 1.8) == pytest.approx(expected)


def test_drift_across_the_end_of_a_period():
    found = drift.held_figures({"low": 1580.0, "middle": 40.0, "high": 70.0}, 1.71)
    assert found["clock_drift_ps"] == pytest.approx(90.0)
    found = drift.held_figures({"low": 20.0, "middle": 1560.0, "high": 1540.0}, 1.71)
    assert found["clock_drift_ps"] == pytest.approx(-80.0)


@pytest.mark.parametrize("latencies, message", [
    ({"middle": 700.0}, "another supply"),
    ({"low": 700.0, "high": 650.0}, "trained middle supply of 1.8 V"),
    ({"middle": 700.0, "nominal": 690.0}, "no supply nominal"),
])
def test_drift_needs_the_trained_supply_and_another(latencies, message):
    with pytest.raises(drift.DriftError, match=message):
        drift.held_figures(latencies, 1.8)


def test_rail_starts_follow_the_held_supply():
    lines = drift.rail_starts(EXTRACTED_RING, supply="path_supply").strip().split("\n")
    assert lines[0] == (".ic v(xclocks.xring.xstage0_rail_p)={0.94*path_supply} "
                        "v(xclocks.xring.xstage0_rail_n)={0.046*path_supply}")


def test_the_deck_holds_the_clock_path_at_its_own_supply_and_prints_it():
    deck = drift.DECK.read_text()
    assert re.search(r"^vpath path 0 dc \{path_supply\}$", deck, re.M)
    assert re.search(r"^\.param path_supply=\{vdd\}$", deck, re.M)
    assert deck.index(".param path_supply") < deck.index(".include codes.spice")
    assert 'echo "corner_vdd = $&corner_vdd"' in deck and 'echo "path_supply = $&held_supply"' in deck


def test_the_deck_starts_the_receivers_reference_from_its_first_operating_point():
    deck = drift.DECK.read_text()
    for node, start in (("bias", "bias_start"), ("reference_n", "reference_start")):
        assert f"v(xclocks.xreceiver.{node})={{{start}}}" in deck
        assert f"alterparam {start} = $" in deck
        assert deck.index(f"alterparam {start}") < deck.index("\nreset\n") < deck.index("\ntran ")
