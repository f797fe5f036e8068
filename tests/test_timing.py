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
