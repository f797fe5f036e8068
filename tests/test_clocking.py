import numpy as np
import pytest

from apulse import post_clocking as clocking
from apulse.post_clocking import ClockingError

PICO = 1e-12
NANO = 1e-9
SUPPLY = 1.8


def square(time, period, delay, rise=40 * PICO):
    """Clock with linear edges whose rising half-swing crossings fall at delay + k * period."""
    phase = (time - delay + period / 4) % period - period / 4
    return SUPPLY * np.clip(np.minimum(phase, period / 2 - phase) / rise + 0.5, 0, 1)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def band_step_table(path, halves, lags, step_ps=210.0, reset_ps=None, supply=SUPPLY):
    """A run of the band-step deck at supply: free-running copy with the given half periods, taps with equal steps
    inside each half period (locked to the clock unless a reset step is given), and the given settled flags."""
    ends = [clocking.FIRST_DWELL_S + band * clocking.DWELL_S for band in range(clocking.BANDS)]
    time = np.arange(0, ends[-1] + 2 * PICO, 2 * PICO)
    free = np.zeros_like(time)
    lag = np.zeros_like(time)
    # the last band first, so that each band's own wave holds at the instant its dwell ends
    for band, (half, flag, end) in reversed(list(enumerate(zip(halves, lags, ends)))):
        inside = (time >= end - clocking.DWELL_S) & (time <= end)
        free[inside] = square(time[inside], 2 * half * PICO, 100 * PICO)
        lag[inside] = flag * SUPPLY
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(lag)": lag, "v(free0)": free}
    half_ps = reset_ps + 3 * step_ps if reset_ps else clocking.UI_PS
    for k in range(clocking.TAPS):
        delay = (k // 4) * half_ps + (k % 4) * step_ps + 300
        columns[f"v(ph{k})"] = square(time, 2 * half_ps * PICO, delay * PICO)
    scaled = {name: wave if name == "time" else wave * supply / SUPPLY for name, wave in columns.items()}
    return write_table(path, scaled)


def test_half_period_of_a_known_clock():
    time = np.arange(0, 12 * NANO, 2 * PICO)
    assert clocking.half_period_ps(time, square(time, 1640 * PICO, 170 * PICO), SUPPLY / 2) == pytest.approx(820, abs=0.1)
    assert clocking.half_period_ps(time, square(time, 1000 * PICO, 0), SUPPLY / 2) == pytest.approx(500, abs=0.1)


def test_half_period_needs_edges():
    time = np.arange(0, 1 * NANO, 2 * PICO)
    with pytest.raises(ClockingError, match="need two"):
        clocking.half_period_ps(time, square(time, 1600 * PICO, 100 * PICO), SUPPLY / 2)


def test_settled_flag():
    assert clocking.settled_flag(np.array([0.0, SUPPLY]), SUPPLY) == 1
    assert clocking.settled_flag(np.array([SUPPLY, 0.01]), SUPPLY) == 0
    with pytest.raises(ClockingError, match="neither 0 nor 1"):
        clocking.settled_flag(np.array([0.0, 0.9]), SUPPLY)


def test_tap_steps_within_and_across_reset():
    time = np.arange(0, 8 * NANO, 2 * PICO)
    taps = [square(time, 1600 * PICO, ((k // 4) * 800 + (k % 4) * 210) * PICO) for k in range(8)]
    within, across = clocking.tap_steps_ps(time, taps, SUPPLY / 2)
    assert within == pytest.approx(210, abs=0.1)
    assert across == pytest.approx(800 - 3 * 210, abs=0.1)


def test_tap_steps_unequal_inside_half_period():
    time = np.arange(0, 7.3 * NANO, 2 * PICO)
    offsets = [0, 176, 391, 602]
    taps = [square(time, 1600 * PICO, ((k // 4) * 800 + offsets[k % 4]) * PICO) for k in range(8)]
    within, across = clocking.tap_steps_ps(time, taps, SUPPLY / 2)
    assert within == pytest.approx(602 / 3, abs=0.1)
    assert across == pytest.approx(198, abs=0.1)


def test_tap_steps_out_of_order():
    time = np.arange(0, 8 * NANO, 2 * PICO)
    taps = [square(time, 1600 * PICO, ((k // 4) * 800 + (k % 4) * 210) * PICO) for k in range(8)]
    taps[1], taps[2] = taps[2], taps[1]
    with pytest.raises(ClockingError, match="out of order"):
        clocking.tap_steps_ps(time, taps, SUPPLY / 2)


@pytest.mark.parametrize("lags, kept", [
    ([0, 0, 1, 1], 1),
    ([0, 0, 0, 0], 3),
    ([1, 1, 1, 1], -1),
    ([0, 1, 0, 1], 0),
    ([1, 0, 0, 0], -1),
])
def test_kept_band(lags, kept):
    assert clocking.kept_band(lags) == kept


def test_lag_covers_every_band_under_the_floor_in_both_orders():
    assert clocking.lag_covers([0, 0, 1, 1], [900, 860, 790, 740], 850)
    assert not clocking.lag_covers([0, 0, 0, 1], [900, 860, 790, 740], 850)
    assert clocking.lag_covers([1, 1, 0, 0], [740, 790, 840, 900], 800)
    assert not clocking.lag_covers([1, 1, 0, 0], [740, 790, 840, 900], 850)
    # a flag that reads 1 above the floor is the ceiling row's to judge
    assert clocking.lag_covers([0, 1, 1, 1], [900, 840, 790, 740], 850)
    with pytest.raises(ValueError):
        clocking.lag_covers([0, 0, 1], [900, 860, 790, 740], 850)


def test_designed_floor_follows_the_clock():
    assert clocking.designed_floor_ps() == clocking.FLOOR_PS
    assert clocking.designed_floor_ps(625.0) == 625.0 + clocking.FLOOR_PS - clocking.UI_PS


def test_chosen_band_in_both_orders():
    assert clocking.chosen_band([900, 850, 790, 700], 800) == 1
    assert clocking.chosen_band([700, 790, 850, 900], 800) == 3
    assert clocking.chosen_band([960, 900, 852, 849], 850) == 2
    with pytest.raises(ClockingError, match="no band"):
        clocking.chosen_band([700, 710, 720, 730], 800)


def test_chosen_band_of_a_partial_step_down():
    assert clocking.chosen_band([None, None, 870, 840], 850) == 2
    assert clocking.chosen_band([None, None, None, 880], 850) == 3
    with pytest.raises(ClockingError, match="band 3 did not run"):
        clocking.chosen_band([None, 900, 870, None], 850)
    with pytest.raises(ClockingError, match="not run"):
        clocking.chosen_band([None, None, None, 840], 850)


def ring_values(low, middle, high, nominal=(960, 900, 870, 830), floor=850.0, skew=0.0):
    """Ring deck values: the same half periods at both ends of iref, the higher iref's shorter by skew ps."""
    values = {"ring_floor_ps": floor, "first": 3e-9}
    values |= {f"ring_pj_b{band}": 4 + band * 0.3 for band in range(4)}
    values |= {f"ring_half_b{band}_ps": half for band, half in enumerate(nominal) if half is not None}
    for current, shift in ((475, 0.0), (525, skew)):
        for supply, halves in ((171, low), (180, middle), (189, high)):
            values |= {f"ring_half_b{band}_v{supply}_i{current}_ps": half - shift for band, half in enumerate(halves)
                       if half is not None}
    return values


def test_ring_figures_pick_energy_of_chosen_band():
    figures = clocking.ring_figures(None, ring_values([960, 900, 870, 820], [940, 890, 860, 810], [930, 880, 855, 805]))
    assert figures["ring_pj"] == pytest.approx(4.6)
    assert figures["ring_half_b2_v171_i475_ps"] == 870
    assert "first" not in figures and "ring_pj_b1" not in figures


def test_drift_of_bands_kept_at_each_extreme():
    # kept at 1.71 V is band 3 (880 ps), which runs at 820 ps at 1.89 V, where band 2 (860 ps) is kept
    figures = clocking.ring_figures(None, ring_values([990, 930, 905, 880], [960, 900, 880, 850], [940, 890, 860, 820]))
    assert figures["ring_drift_min_ps"] == 820
    assert figures["ring_drift_max_ps"] == 905


def test_drift_takes_the_worse_iref_end_in_both_orders():
    halves = ([990, 930, 905, 880], [960, 900, 880, 850], [940, 890, 860, 820])
    lower = clocking.ring_figures(None, ring_values(*halves, skew=5.0))
    assert lower["ring_drift_min_ps"] == 815
    assert lower["ring_drift_max_ps"] == 905
    higher = clocking.ring_figures(None, ring_values(*halves, skew=-5.0))
    assert higher["ring_drift_min_ps"] == 820
    assert higher["ring_drift_max_ps"] == 910


def test_ring_figures_need_the_flags_floor():
    values = ring_values([960, 900, 870, 820], [940, 890, 860, 810], [930, 880, 855, 805], floor=800.0)
    with pytest.raises(ClockingError, match="floor of 800"):
        clocking.ring_figures(None, values)
    del values["ring_floor_ps"]
    with pytest.raises(ClockingError, match="floor of None"):
        clocking.ring_figures(None, values)


def test_ring_figures_missing_band():
    with pytest.raises(ClockingError, match="no band runs at or above 850 ps: not run, not run"):
        clocking.ring_figures(None, {"ring_floor_ps": 850.0, "ring_half_b3_ps": 900, "ring_pj_b3": 4.0})
    with pytest.raises(ClockingError, match="no band runs at or above 850 ps: not run"):
        clocking.ring_figures(None, {"ring_floor_ps": 850.0, "ring_pj_b3": 4.0})
    # no band kept at 1.89 V, so the deck ran none at 1.80 V
    values = ring_values([960, 900, 870, 820], [None] * 4, [845, 830, 820, 805])
    with pytest.raises(ClockingError, match="no band runs at or above 850 ps: 845, 830, 820, 805"):
        clocking.ring_figures(None, values)
    values = ring_values([960, 900, 870, 820], [940, 890, 860, 810], [930, 880, 855, 805])
    del values["ring_half_b2_v180_i525_ps"]
    with pytest.raises(ClockingError, match="did not run at 1.80 V"):
        clocking.ring_figures(None, values)
    values = ring_values([960, 900, 870, 820], [940, 890, 860, 810], [930, 880, 855, 805])
    del values["ring_pj_b2"]
    with pytest.raises(ClockingError, match="no energy for band 2"):
        clocking.ring_figures(None, values)


def test_drift_in_both_orders():
    faster_low = {1.71: [940, 890, 860, 820], 1.8: [960, 900, 880, 850], 1.89: [990, 930, 905, 880]}
    assert clocking.drift_range_ps(faster_low, 850) == (820, 905)
    steady = {1.71: [900, 880, 862, 840], 1.8: [902, 881, 860, 841], 1.89: [899, 879, 858, 842]}
    assert clocking.drift_range_ps(steady, 850) == (858, 862)


def test_drift_needs_both_extremes():
    with pytest.raises(ClockingError, match="need both ends"):
        clocking.drift_range_ps({1.71: [900, 840, 790, 740]}, 800)
    with pytest.raises(ClockingError, match="no band"):
        clocking.drift_range_ps({1.71: [960, 900, 850, 800], 1.89: [790, 780, 770, 760]}, 800)


def test_ring_lag_figures_on_a_known_run(tmp_path):
    band_step_table(tmp_path / "ring_lag.txt", [900, 860, 790, 740], [0, 0, 1, 1], step_ps=205)
    figures = clocking.ring_lag_figures(tmp_path, {})
    assert [figures[f"ring_lag_b{band}"] for band in range(4)] == [0, 0, 1, 1]
    assert figures["ring_band"] == 1
    assert figures["ring_lag_ok"] == 1
    assert figures["ring_step_ps"] == pytest.approx(205, abs=0.2)
    assert figures["ring_reset_step_ps"] == pytest.approx(800 - 3 * 205, abs=0.2)


def test_ring_lag_figures_band_under_the_floor_without_lag(tmp_path):
    band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 0, 0, 1])
    figures = clocking.ring_lag_figures(tmp_path, {})
    assert figures["ring_band"] == 2
    assert figures["ring_lag_ok"] == 0
    band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 1, 1, 1])
    assert clocking.ring_lag_figures(tmp_path, {})["ring_lag_ok"] == 1


def test_ring_lag_figures_unlocked(tmp_path):
    band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 0, 1, 1], step_ps=205, reset_ps=190)
    with pytest.raises(ClockingError, match="not locked"):
        clocking.ring_lag_figures(tmp_path, {})


def test_ring_lag_figures_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        clocking.ring_lag_figures(tmp_path, {})


def test_garbled_table_fails(tmp_path):
    (tmp_path / "ring_lag.txt").write_text("time v(lag)\n0 1\n1e-9 oops\n")
    with pytest.raises(ValueError, match="not numbers"):
        clocking.ring_lag_figures(tmp_path, {})


def test_missing_column_fails(tmp_path):
    path = band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 0, 1, 1])
    text = path.read_text().split("\n")
    names = text[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(free0)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in text if line.strip()) + "\n")
    with pytest.raises(ValueError, match=r"no column v\(free0\)"):
        clocking.ring_lag_figures(tmp_path, {})
