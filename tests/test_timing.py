import re

import numpy as np
import pytest

from apulse import post_timing as timing


def curve_log(rise, fall, odd):
    lines = ["some ngspice output", "dly_pj = 1.2"]
    lines += [f"delay_curve {code} {r:g} {f:g} {o:g}" for code, (r, f, o) in enumerate(zip(rise, fall, odd))]
    return "\n".join(lines) + "\n"


def linear_curve(step=10.0, start=800.0):
    rise = start + step * np.arange(64)
    return rise, rise - 5.0 - 0.2 * np.arange(64), rise + 1.0


# delay curve

def test_curve_known_answer():
    rise, fall, odd = linear_curve()
    figures = timing.curve_figures(*timing.read_curve(curve_log(rise, fall, odd)))
    assert figures["dly_span_ps"] == pytest.approx(630.0)
    assert figures["dly_step_min_ps"] == pytest.approx(10.0)
    assert figures["dly_step_max_ps"] == pytest.approx(10.0)
    assert figures["dly_fall_span_ps"] == pytest.approx(630.0 - 12.6)
    assert figures["dly_mismatch_ps"] == pytest.approx(1.0)


def test_curve_halved_step_is_seen():
    figures = timing.curve_figures(*linear_curve(step=5.0))
    assert figures["dly_span_ps"] == pytest.approx(315.0)
    assert figures["dly_step_max_ps"] == pytest.approx(5.0)


def test_curve_falling_column_is_not_the_rising_one():
    rise, fall, odd = linear_curve()
    figures = timing.curve_figures(*timing.read_curve(curve_log(rise, 2 * fall, odd)))
    assert figures["dly_span_ps"] == pytest.approx(630.0)
    assert figures["dly_fall_span_ps"] == pytest.approx(2 * (630.0 - 12.6))


def test_curve_falling_delay_gives_negative_steps():
    rise, fall, odd = linear_curve()
    figures = timing.curve_figures(rise[::-1], fall, odd[::-1])
    assert figures["dly_span_ps"] == pytest.approx(-630.0)
    assert figures["dly_step_min_ps"] == pytest.approx(-10.0)


@pytest.mark.parametrize("low, high", [(3, 40), (40, 3)])
def test_curve_worst_steps_in_both_orders(low, high):
    steps = np.full(63, 10.0)
    steps[low], steps[high] = 2.0, 24.0
    rise = np.concatenate([[800.0], 800.0 + np.cumsum(steps)])
    figures = timing.curve_figures(rise, rise, rise)
    assert figures["dly_step_min_ps"] == pytest.approx(2.0)
    assert figures["dly_step_max_ps"] == pytest.approx(24.0)


@pytest.mark.parametrize("late, early", [(7, 50), (50, 7)])
def test_curve_mismatch_either_sign_and_order(late, early):
    rise, fall, odd = linear_curve()
    odd = rise.copy()
    odd[late] += 3.0
    odd[early] -= 6.0
    assert timing.curve_figures(rise, fall, odd)["dly_mismatch_ps"] == pytest.approx(6.0)


def test_curve_missing_code_fails():
    text = curve_log(*linear_curve())
    text = "\n".join(line for line in text.split("\n") if not line.startswith("delay_curve 17 "))
    with pytest.raises(ValueError, match="lacks 1 codes, first 17"):
        timing.read_curve(text)


@pytest.mark.parametrize("line", ["delay_curve 5 880 x 881", "delay_curve 5 880 875", "delay_curve 70 1 2 3",
                                  "delay_curve 5 nan 875 880"])
def test_curve_garbled_line_fails(line):
    text = curve_log(*linear_curve()) + line + "\n"
    with pytest.raises(ValueError, match="delay_curve"):
        timing.read_curve(text)


def test_delay_line_post_without_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        timing.delay_line_figures(tmp_path, {"dly_pj": 1.0})


def test_delay_line_post_without_energy_fails(tmp_path):
    (tmp_path / "delay_line.log").write_text(curve_log(*linear_curve()))
    with pytest.raises(ValueError, match="dly_pj"):
        timing.delay_line_figures(tmp_path, {})


# phase select

def clock(edges, stop, level=1.8, step=5.0):
    """A square wave from (rise, fall) pairs in ps, with 20 ps linear edges."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave = np.maximum(wave, np.clip((time - rise) / 20 + 0.5, 0, 1) * np.clip((fall - time) / 20 + 0.5, 0, 1))
    return time, wave * level


def regular(first, count, high=800.0, period=1600.0):
    return [(first + k * period, first + k * period + high) for k in range(count)]


def test_select_clean_clocks():
    time, even = clock(regular(100, 20), 33000)
    _, odd = clock(regular(900, 20), 33000)
    figures = timing.select_figures(time, even, odd, 0.9, 0)
    assert figures["psel_extra_edges"] == 0
    assert figures["psel_min_high_ps"] == pytest.approx(800, abs=1)
    assert figures["psel_min_low_ps"] == pytest.approx(800, abs=1)
    assert figures["psel_mismatch_ps"] == pytest.approx(0, abs=1)


def test_select_late_odd_clock_is_mismatch():
    time, even = clock(regular(100, 20), 33000)
    _, odd = clock(regular(930, 20), 33000)
    assert timing.select_figures(time, even, odd, 0.9, 0)["psel_mismatch_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("which", ["even", "odd"])
def test_select_runt_pulse_in_either_clock(which):
    runt = regular(100, 20) + [(1200, 1320)]
    time, with_runt = clock(runt, 33000)
    _, clean = clock(regular(900, 20), 33000)
    waves = (with_runt, clean) if which == "even" else (clean, with_runt)
    figures = timing.select_figures(time, *waves, 0.9, 0)
    assert figures["psel_min_high_ps"] == pytest.approx(120, abs=2)
    assert figures["psel_min_low_ps"] == pytest.approx(300, abs=2)
    assert figures["psel_extra_edges"] == 1


def test_select_lost_pulse_counts_negative():
    edges = regular(100, 20)
    del edges[8]
    time, even = clock(edges, 33000)
    _, odd = clock(regular(900, 20), 33000)
    assert timing.select_figures(time, even, odd, 0.9, 0)["psel_extra_edges"] == -1


def test_select_half_height_runt_is_an_edge_at_the_low_level():
    time, even = clock(regular(100, 20), 33000)
    _, bump = clock([(1200, 1320)], 33000, level=0.7)
    _, odd = clock(regular(900, 20), 33000)
    assert timing.select_figures(time, even + bump, odd, 0.9, 0)["psel_extra_edges"] == 1


def test_select_pair_step_is_not_a_fault():
    # one step later and back: a 1800 ps period, then a 1400 ps one
    edges = regular(100, 6) + regular(100 + 6 * 1600 + 200, 6) + regular(100 + 12 * 1600, 6)
    odd_edges = [(rise + 800, fall + 800) for rise, fall in edges]
    time, even = clock(edges, 31000)
    _, odd = clock(odd_edges, 31000)
    figures = timing.select_figures(time, even, odd, 0.9, 0)
    assert figures["psel_extra_edges"] == 0
    assert figures["psel_mismatch_ps"] == pytest.approx(0, abs=1)


def test_select_ends_on_another_pair_fails():
    time, even = clock(regular(100, 10) + regular(100 + 10 * 1600 + 200, 5), 26000)
    _, odd = clock(regular(900, 16), 26000)
    with pytest.raises(ValueError, match="not on one pair"):
        timing.select_figures(time, even, odd, 0.9, 0)


def test_select_flat_clock_fails():
    time, even = clock(regular(100, 20), 33000)
    with pytest.raises(ValueError):
        timing.select_figures(time, even, np.zeros_like(even), 0.9, 0)


PHASE_SEL_VALUES = {"psel_pj": 1.0, "psel_level_v": 0.9, "psel_settle_ns": 3}


def test_waves_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        timing.phase_sel_figures(tmp_path, PHASE_SEL_VALUES)


@pytest.mark.parametrize("text, message", [
    ("v(cke_in) v(cko_in)\n0 0 0\n1e-12 1 1\n", "header"),
    (" time v(cke_in) v(cko_in)\n0 0 0\n1e-12 1 oops\n", "not numbers"),
    (" time v(cke_in) v(cko_in)\n0 0 0\n1e-12 1\n", "2 values for 3 names"),
    (" time v(cke_in) v(cko_in)\n1e-12 0 0\n0 1 1\n", "back in time"),
])
def test_waves_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "phase_sel_wave.txt").write_text(text)
    with pytest.raises(ValueError, match=message):
        timing.phase_sel_figures(tmp_path, PHASE_SEL_VALUES)


def test_phase_sel_post_needs_its_figures(tmp_path):
    with pytest.raises(ValueError, match="psel_pj"):
        timing.phase_sel_figures(tmp_path, {"psel_level_v": 0.9, "psel_settle_ns": 3})


# pair delays

SCHEDULE = [0, 1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0]
STOP = 74200.0


def tap_rises(tap):
    first = 200 + 200 * (tap % 4) + 800 * (tap // 4)
    return first + 1600.0 * np.arange(int(STOP // 1600) + 1)


def dwell_bounds():
    changes = [0.0] + [4000 + 4915.0 * step for step in range(len(SCHEDULE) - 1)] + [STOP]
    return list(zip(changes, changes[1:], SCHEDULE))


def select_case(even_delays, odd_delays, tap_high=700.0, out_high=600.0, lag=1700.0):
    """Taps high for tap_high ps, the select stepping as the deck does, and each output
    rising its pair's delay after the selected tap, which follows the select lag ps late."""
    time = np.arange(0.0, STOP, 5.0)
    taps = [clock([(rise, rise + tap_high) for rise in tap_rises(tap)], STOP)[1] for tap in range(8)]
    outputs = []
    for delays, offset in ((even_delays, 0), (odd_delays, 4)):
        edges = []
        for begin, end, pair in dwell_bounds():
            rises = tap_rises((pair + offset) % 8)
            edges += [(rise + delays[pair], rise + delays[pair] + out_high) for rise in rises
                      if begin <= rise - lag < end or (begin == 0 and rise < lag)]
        outputs.append(clock(edges, STOP)[1])
    # bits cross a few ps apart, as buffered select lines do
    bits = []
    for bit in range(3):
        wave = np.zeros_like(time)
        for begin, end, pair in dwell_bounds():
            wave[(time >= begin + 10 * bit) & (time < end + 10 * bit)] = 1.8 * ((pair >> bit) & 1)
        bits.append(wave)
    return time, taps, outputs[0], outputs[1], bits


GROWING = [225.0, 248.0, 268.0, 284.0, 225.0, 248.0, 268.0, 284.0]
EVEN = [300.0 + 10 * pair for pair in range(8)]
ODD = [305.0] * 7 + [345.0]


def test_pair_delays_known_answer():
    time, taps, even, odd, bits = select_case(EVEN, ODD)
    figures = timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)
    for pair in range(8):
        assert figures[f"psel_delay_even_p{pair}_ps"] == pytest.approx(EVEN[pair], abs=1)
        assert figures[f"psel_delay_odd_p{pair}_ps"] == pytest.approx(ODD[pair], abs=1)
    assert figures["psel_pair_spread_ps"] == pytest.approx(70, abs=1)


def test_pair_delays_growing_with_the_stack():
    time, taps, even, odd, bits = select_case(GROWING, GROWING)
    assert timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)["psel_pair_spread_ps"] == pytest.approx(59, abs=1)


@pytest.mark.parametrize("even_delays, odd_delays", [(EVEN, ODD), (ODD, EVEN)])
def test_pair_spread_takes_the_worse_output(even_delays, odd_delays):
    time, taps, even, odd, bits = select_case(even_delays, odd_delays)
    assert timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)["psel_pair_spread_ps"] == pytest.approx(70, abs=1)


def test_pair_delays_unequal_visits_widen_the_spread():
    # pair 2 taken 30 ps later on the way back only
    time, taps, even, odd, bits = select_case([300.0] * 8, [300.0] * 8)
    _, _, late, _, _ = select_case([300.0, 300.0, 330.0] + [300.0] * 5, [300.0] * 8)
    back = time > dwell_bounds()[12][0]
    even = np.where(back, late, even)
    figures = timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)
    assert figures["psel_delay_even_p2_ps"] == pytest.approx(315, abs=1)
    assert figures["psel_pair_spread_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("which", ["tap", "output"])
def test_pair_delays_inverted_edge_fails(which):
    time, taps, even, odd, bits = select_case(EVEN, ODD)
    if which == "tap":
        taps[3] = 1.8 - taps[3]
    else:
        even = 1.8 - even
    with pytest.raises(ValueError, match="over half a period|no rising output edge"):
        timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)


def test_pair_delays_lost_output_pulse_fails():
    time, taps, even, odd, bits = select_case(EVEN, ODD)
    begin, end, pair = dwell_bounds()[5]
    rise = tap_rises(pair)[tap_rises(pair) < end][-1] + EVEN[pair]
    even = np.where((time > rise - 50) & (time < rise + 650), 0.0, even)
    with pytest.raises(ValueError, match="over half a period"):
        timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)


def test_pair_delays_need_every_pair():
    time, taps, even, odd, bits = select_case(EVEN, ODD)
    bits[2] = np.zeros_like(time)
    with pytest.raises(ValueError, match="not one step"):
        timing.pair_figures(time, taps, even, odd, bits, 0.9, 3000)


def test_select_that_never_moves_fails():
    time, taps, even, odd, bits = select_case(EVEN, ODD)
    with pytest.raises(ValueError, match=r"no steady dwell on pairs \[0, 1, 2, 3, 4, 5, 6, 7\]"):
        timing.pair_figures(time, taps, even, odd, [np.zeros_like(time)] * 3, 0.9, 3000)


def wave_file(path, time, taps, even, odd, bits, leave_out=None):
    columns = {"time": time * 1e-12, "v(cke_in)": even, "v(cko_in)": odd}
    columns |= {f"v(sel{bit})": wave for bit, wave in enumerate(bits)}
    columns |= {f"v(ph{tap})": wave for tap, wave in enumerate(taps)}
    columns.pop(leave_out, None)
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.6g}" for value in row) for row in rows))


def test_phase_sel_post_gives_pair_figures(tmp_path):
    time, taps, even, odd, bits = select_case(EVEN, ODD, tap_high=800.0, out_high=800.0)
    wave_file(tmp_path / "phase_sel_wave.txt", time, taps, even, odd, bits)
    figures = timing.phase_sel_figures(tmp_path, PHASE_SEL_VALUES)
    assert figures["psel_pair_spread_ps"] == pytest.approx(70, abs=1)
    assert figures["psel_delay_odd_p7_ps"] == pytest.approx(345, abs=1)
    assert figures["psel_pj"] == 1.0


@pytest.mark.parametrize("column", ["v(ph5)", "v(sel1)"])
def test_phase_sel_post_missing_column_fails(tmp_path, column):
    time, taps, even, odd, bits = select_case(EVEN, ODD, tap_high=800.0, out_high=800.0)
    wave_file(tmp_path / "phase_sel_wave.txt", time, taps, even, odd, bits, leave_out=column)
    with pytest.raises(ValueError, match=re.escape(f"no {column}")):
        timing.phase_sel_figures(tmp_path, PHASE_SEL_VALUES)
