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


def band_step_table(path, halves, lags, step_ps=210.0, reset_ps=None):
    """A run of the band-step deck: free-running copy with the given half periods, taps with equal steps inside
    each half period (locked to the clock unless a reset step is given), and the given settled flags."""
    ends = [clocking.FIRST_DWELL_S + band * clocking.DWELL_S for band in range(clocking.BANDS)]
    time = np.arange(0, ends[-1] + 2 * PICO, 2 * PICO)
    free = np.zeros_like(time)
    lag = np.zeros_like(time)
    for band, (half, flag, end) in enumerate(zip(halves, lags, ends)):
        inside = (time >= end - clocking.DWELL_S) & (time <= end)
        free[inside] = square(time[inside], 2 * half * PICO, 100 * PICO)
        lag[inside] = flag * SUPPLY
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(lag)": lag, "v(free0)": free}
    half_ps = reset_ps + 3 * step_ps if reset_ps else clocking.UI_PS
    for k in range(clocking.TAPS):
        delay = (k // 4) * half_ps + (k % 4) * step_ps + 300
        columns[f"v(ph{k})"] = square(time, 2 * half_ps * PICO, delay * PICO)
    return write_table(path, columns)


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


def test_lag_agrees_in_both_orders():
    assert clocking.lag_agrees([0, 0, 1, 1], [900, 840, 790, 740])
    assert not clocking.lag_agrees([0, 0, 0, 1], [900, 840, 790, 740])
    assert clocking.lag_agrees([1, 1, 0, 0], [740, 790, 840, 900])
    assert not clocking.lag_agrees([1, 0, 0, 0], [740, 790, 840, 900])


def test_chosen_band_in_both_orders():
    assert clocking.chosen_band([900, 850, 790, 700]) == 1
    assert clocking.chosen_band([700, 790, 850, 900]) == 3
    with pytest.raises(ClockingError, match="no band"):
        clocking.chosen_band([700, 710, 720, 730])


def ring_values(nominal, low, high):
    values = {"ring_pj_b0": 4.0, "ring_pj_b1": 4.3, "ring_pj_b2": 4.6, "ring_pj_b3": 4.9, "first": 3e-9}
    for tag, halves in (("", nominal), ("_lowvdd", low), ("_highvdd", high)):
        values.update({f"ring_half_b{band}{tag}_ps": half for band, half in enumerate(halves)})
    return values


def test_ring_figures_pick_energy_of_chosen_band():
    values = ring_values([900, 840, 790, 740], [960, 900, 850, 800], [860, 805, 760, 720])
    figures = clocking.ring_figures(None, values)
    assert figures["ring_pj"] == 4.3
    assert figures["ring_half_b2_lowvdd_ps"] == 850
    assert "first" not in figures and "ring_pj_b1" not in figures


def test_ring_figures_missing_band():
    with pytest.raises(ClockingError, match="no half period at the nominal"):
        clocking.ring_figures(None, {"ring_half_b0_ps": 900, "ring_pj_b0": 4.0})
    values = ring_values([900, 840, 790, 740], [960, 900, 850, 800], [860, 805, 760, 720])
    del values["ring_half_b3_lowvdd_ps"]
    with pytest.raises(ClockingError, match="no half period at the low"):
        clocking.ring_figures(None, values)


def test_drift_of_bands_kept_at_each_extreme():
    # kept at the low supply is band 3 (800 ps), which runs at 720 ps high; kept at the high supply is band 1
    figures = clocking.ring_figures(None, ring_values([900, 840, 790, 740], [960, 900, 850, 800], [860, 805, 760, 720]))
    assert figures["ring_drift_min_ps"] == 720
    assert figures["ring_drift_max_ps"] == 900


def test_drift_in_both_orders():
    faster_low = {"nominal": [900, 840, 790, 740], "low": [860, 805, 760, 720], "high": [960, 900, 850, 800]}
    assert clocking.drift_range_ps(faster_low) == (720, 900)
    steady = {"nominal": [895, 845, 808, 785], "low": [900, 850, 810, 790], "high": [890, 840, 805, 780]}
    assert clocking.drift_range_ps(steady) == (805, 810)


def test_drift_needs_both_extremes():
    with pytest.raises(ClockingError, match="high supply"):
        clocking.drift_range_ps({"nominal": [900, 840, 790, 740], "low": [960, 900, 850, 800]})
    with pytest.raises(ClockingError, match="no band"):
        clocking.drift_range_ps({"low": [960, 900, 850, 800], "high": [790, 780, 770, 760]})


def test_ring_lag_figures_on_a_known_run(tmp_path):
    band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 0, 1, 1], step_ps=205)
    figures = clocking.ring_lag_figures(tmp_path, {})
    assert [figures[f"ring_lag_b{band}"] for band in range(4)] == [0, 0, 1, 1]
    assert figures["ring_band"] == 1
    assert figures["ring_lag_ok"] == 1
    assert figures["ring_step_ps"] == pytest.approx(205, abs=0.2)
    assert figures["ring_reset_step_ps"] == pytest.approx(800 - 3 * 205, abs=0.2)


def test_ring_lag_figures_flag_disagrees(tmp_path):
    band_step_table(tmp_path / "ring_lag.txt", [900, 840, 790, 740], [0, 1, 1, 1])
    figures = clocking.ring_lag_figures(tmp_path, {})
    assert figures["ring_band"] == 0
    assert figures["ring_lag_ok"] == 0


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
