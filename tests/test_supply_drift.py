import pytest

from apulse import bench, drift


def held(corner_vdd, low, middle, high):
    return {name: {"path_latency_ps": value, "corner_vdd": corner_vdd}
            for name, value in (("low", low), ("middle", middle), ("high", high))}


def test_the_bench_takes_the_drift_from_the_corners_own_supply():
    figures, moves = bench.supply_figures(held(1.71, 700.0, 600.0, 520.0), drift.PERIOD)
    assert figures["path_latency_ps"] == 700.0 and figures["clock_drift_ps"] == pytest.approx(-180.0)
    assert sorted(moves) == pytest.approx([-180.0, -100.0])


def test_the_bench_gives_both_moves_at_a_typical_corner():
    figures, moves = bench.supply_figures(held(1.8, 781.0, 700.0, 640.0), drift.PERIOD)
    assert figures["path_latency_ps"] == 700.0 and figures["clock_drift_ps"] == pytest.approx(81.0)
    assert sorted(moves) == pytest.approx([-60.0, 81.0])


def test_held_runs_of_different_corners_fail():
    runs = held(1.8, 781.0, 700.0, 640.0)
    runs["high"]["corner_vdd"] = 1.71
    with pytest.raises(ValueError, match="corners of 1.71, 1.8 V"):
        bench.supply_figures(runs, drift.PERIOD)


def test_the_bench_holds_each_supply_of_the_range():
    assert {drift.SUPPLIES[name] for name in bench.SUPPLIES} == {1.71, 1.8, 1.89}
