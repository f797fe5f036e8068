import numpy as np
import pytest

from apulse import bench
from apulse import post_clocking as clocking
from apulse.post_clocking import ClockingError

from test_clocking import NANO, PICO, band_step_table

SUPPLY = 1.8


def trapezoid(time, period, rise, fall, supply=SUPPLY):
    """Clock whose rising edge takes rise and falling edge fall seconds from rail to rail."""
    phase = time % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return supply * np.where(phase < period / 2, up, 1 - down)


def taps(time, rises, falls, supply=SUPPLY):
    return [trapezoid(time, 1600 * PICO, rise * PICO, fall * PICO, supply) for rise, fall in zip(rises, falls)]


# tap edges

def test_tap_edges_of_known_ramps():
    time = np.arange(0, 8 * NANO, 1 * PICO)
    rise, fall = clocking.tap_edges_ps(time, taps(time, [200] * 8, [100] * 8), SUPPLY)
    assert rise == pytest.approx(0.6 * 200, abs=1)
    assert fall == pytest.approx(0.6 * 100, abs=1)


def test_tap_edges_at_another_supply():
    time = np.arange(0, 8 * NANO, 1 * PICO)
    rise, fall = clocking.tap_edges_ps(time, taps(time, [150] * 8, [300] * 8, 1.71), 1.71)
    assert rise == pytest.approx(90, abs=1)
    assert fall == pytest.approx(180, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_edges_take_the_slowest_tap_in_either_order(order):
    time = np.arange(0, 8 * NANO, 1 * PICO)
    rises = [200, 200, 200, 400, 200, 200, 200, 200][::order]
    falls = [100, 100, 100, 100, 100, 300, 100, 100][::order]
    rise, fall = clocking.tap_edges_ps(time, taps(time, rises, falls), SUPPLY)
    assert rise == pytest.approx(240, abs=1)
    assert fall == pytest.approx(180, abs=1)


def test_tap_edges_need_whole_edges():
    time = np.arange(0, 1 * NANO, 1 * PICO)
    with pytest.raises(ClockingError, match="whole rise edges"):
        clocking.tap_edges_ps(time, taps(time, [200] * 8, [100] * 8), SUPPLY)
    time = np.arange(0, 8 * NANO, 1 * PICO)
    flat = [np.full_like(time, 0.5 * SUPPLY)] * 8
    with pytest.raises(ClockingError, match="0 whole"):
        clocking.tap_edges_ps(time, flat, SUPPLY)


def test_tap_edges_of_garbled_waves_fail():
    time = np.arange(0, 8 * NANO, 1 * PICO)
    waves = taps(time, [200] * 8, [100] * 8)
    waves[3] = waves[3][:-5]
    with pytest.raises(ValueError):
        clocking.tap_edges_ps(time, waves, SUPPLY)
    waves = taps(time, [200] * 8, [100] * 8)
    waves[2][100] = np.nan
    with pytest.raises(ValueError):
        clocking.tap_edges_ps(time, waves, SUPPLY)


def test_ring_lag_figures_give_the_tap_edges(tmp_path):
    # the fixture's taps are linear edges of 40 ps rail to rail
    band_step_table(tmp_path / "ring_lag.txt", [900, 860, 790, 740], [0, 0, 1, 1], step_ps=205)
    figures = clocking.ring_lag_figures(tmp_path, {})
    assert figures["ring_tap_rise_ps"] == pytest.approx(24, abs=1.5)
    assert figures["ring_tap_fall_ps"] == pytest.approx(24, abs=1.5)


# kept bands over the supply range

def supply_runs(tmp_path, low, high, low_lags, high_lags, supplies=(1.71, 1.89)):
    runs = {}
    for supply, halves, lags in zip(supplies, (low, high), (low_lags, high_lags)):
        folder = tmp_path / f"run{supply}"
        folder.mkdir()
        band_step_table(folder / "ring_lag.txt", halves, lags, step_ps=205, supply=supply)
        runs[supply] = folder
    return runs


def test_supply_figures_of_known_runs(tmp_path):
    # band 3 kept at 1.71 V (880 ps) runs at 835 ps at 1.89 V, where band 2 (870 ps) is kept
    runs = supply_runs(tmp_path, [990, 950, 910, 880], [960, 910, 870, 835], [0, 0, 0, 0], [0, 0, 0, 1])
    figures = clocking.supply_figures(runs)
    assert figures["ring_band_low"] == 3
    assert figures["ring_band_high"] == 2
    assert figures["supply_drift_ps"] == pytest.approx(835, abs=0.5)
    assert figures["band_ceiling_ps"] == pytest.approx(910, abs=0.5)
    assert figures["ring_drift_ps"] == pytest.approx(45, abs=0.5)
    assert figures["ring_floor_ps"] == pytest.approx(850, abs=0.5)
    assert figures["ring_lag_ok"] == 1
    assert figures["ring_free_b1_high_ps"] == pytest.approx(910, abs=0.5)
    assert [figures[f"ring_lag_b{band}_high"] for band in range(4)] == [0, 0, 0, 1]
    assert [figures[f"ring_lag_b{band}_low"] for band in range(4)] == [0, 0, 0, 0]


def test_supply_figures_when_the_ring_slows_with_supply(tmp_path):
    runs = supply_runs(tmp_path, [960, 910, 870, 835], [990, 950, 910, 880], [0, 0, 0, 1], [0, 0, 0, 0])
    figures = clocking.supply_figures(runs)
    assert (figures["ring_band_low"], figures["ring_band_high"]) == (2, 3)
    assert figures["supply_drift_ps"] == pytest.approx(835, abs=0.5)
    assert figures["band_ceiling_ps"] == pytest.approx(910, abs=0.5)


def test_the_floor_rises_with_a_drift_wider_than_its_allowance(tmp_path):
    # band 3 drifts by 70 ps, so a band at 860 ps must lag as well
    runs = supply_runs(tmp_path, [1000, 960, 930, 900], [980, 920, 860, 830], [0, 0, 0, 0], [0, 0, 0, 1])
    figures = clocking.supply_figures(runs)
    assert figures["ring_drift_ps"] == pytest.approx(70, abs=0.5)
    assert figures["ring_floor_ps"] == pytest.approx(870, abs=0.5)
    assert figures["ring_lag_ok"] == 0
    (tmp_path / "lags").mkdir()
    runs = supply_runs(tmp_path / "lags", [1000, 960, 930, 900], [980, 920, 860, 830], [0, 0, 0, 0], [0, 0, 1, 1])
    assert clocking.supply_figures(runs)["ring_lag_ok"] == 1


def test_a_band_under_the_floor_without_lag_fails_the_flag(tmp_path):
    runs = supply_runs(tmp_path, [990, 950, 910, 880], [960, 910, 870, 835], [0, 0, 0, 0], [0, 0, 0, 0])
    figures = clocking.supply_figures(runs)
    assert figures["ring_lag_ok"] == 0
    assert figures["supply_drift_ps"] == pytest.approx(835, abs=0.5)


def test_no_band_kept_at_one_end_fails(tmp_path):
    runs = supply_runs(tmp_path, [990, 950, 910, 880], [840, 820, 800, 780], [0, 0, 0, 0], [1, 1, 1, 1])
    with pytest.raises(ClockingError, match="keeps no band at 1.89 V"):
        clocking.supply_figures(runs)


def test_supply_figures_need_both_ends_and_the_right_supply(tmp_path):
    runs = supply_runs(tmp_path, [990, 950, 910, 880], [960, 910, 870, 835], [0, 0, 0, 0], [0, 0, 0, 1])
    with pytest.raises(ClockingError, match="need both ends"):
        clocking.supply_figures({1.71: runs[1.71]})
    with pytest.raises(ClockingError, match="ran at 1.890 V"):
        clocking.supply_figures({1.71: runs[1.71], 1.8: runs[1.89]})


def test_supply_figures_of_a_missing_or_garbled_run_fail(tmp_path):
    runs = supply_runs(tmp_path, [990, 950, 910, 880], [960, 910, 870, 835], [0, 0, 0, 0], [0, 0, 0, 1])
    (runs[1.89] / "ring_lag.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        clocking.supply_figures(runs)
    (runs[1.89] / "ring_lag.txt").write_text("time v(vdd)\n0 1.89\n1e-9 oops\n")
    with pytest.raises(ValueError, match="not numbers"):
        clocking.supply_figures(runs)


# the bench's supply runs

def test_run_names_and_supply_files(tmp_path):
    assert bench.run_name("ring_lag") == "ring_lag"
    assert bench.run_name("ring_lag", 1.89) == "ring_lag_1v89"
    bench.write_supply(tmp_path / "own")
    assert (tmp_path / "own" / "supply.spice").read_text() == ".param supply={vdd}\n"
    bench.write_supply(tmp_path / "end", 1.71)
    assert (tmp_path / "end" / "supply.spice").read_text() == ".param supply=1.71\n"
    for garbled in ("1.89", 0.0, 18.0, float("nan")):
        with pytest.raises(ValueError, match="supply"):
            bench.write_supply(tmp_path / "bad", garbled)


@pytest.mark.parametrize("vdd, runs", [(1.8, ["ring_lag_1v71", "ring_lag", "ring_lag_1v89"]),
                                       (1.71, ["ring_lag", "ring_lag_1v89"]), (1.89, ["ring_lag_1v71", "ring_lag"])])
def test_supply_runs_leave_out_the_corners_own(tmp_path, vdd, runs):
    (tmp_path / "header.spice").write_text(f".temp 25\n.param vdd={vdd}\n.param vddq=0.45\n")
    found = bench.supply_runs(tmp_path, tmp_path / "header.spice")
    assert [found[supply].name for supply in sorted(found)] == runs


@pytest.mark.parametrize("text", [".temp 25\n", ".param vdd=1.8\n.param vdd=1.71\n", ".param vdd=high\n"])
def test_a_header_without_one_vdd_fails(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(ValueError):
        bench.corner_vdd(tmp_path / "header.spice")
