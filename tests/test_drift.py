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


def test_latency_of_a_known_path():
    table = run_table({"nominal": 1234e-12})
    assert drift.figures(table, ("nominal",)) == {"path_latency_ps": pytest.approx(1234.0, abs=0.2)}


def test_latency_is_taken_modulo_one_period():
    table = run_table({"nominal": 2345e-12})
    assert drift.figures(table, ("nominal",))["path_latency_ps"] == pytest.approx(745.0, abs=0.2)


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
    table = run_table({"nominal": 300e-12})
    assert "clock_drift_ps" not in drift.figures(table, ("nominal",))


def test_unlocked_clock_fails():
    time = np.arange(0, 30e-9, 2e-12)
    pad_rises = FIRST + PERIOD * np.arange(19)
    cke = square(time, FIRST + 500e-12 + 1616e-12 * np.arange(18), 0.0, VDD)
    with pytest.raises(drift.DriftError, match="not locked"):
        drift.latency(time, square(time, pad_rises, 0.0, 0.17), cke, np.full_like(time, VDD), 28.8e-9)


def test_latency_that_still_moves_fails():
    table = run_table({"nominal": 900e-12}, settle={"nominal": 40e-12}, periods=8)
    with pytest.raises(drift.DriftError, match="not settled"):
        drift.figures(table, ("nominal",))


def test_settled_tail_passes():
    table = run_table({"nominal": 900e-12}, settle={"nominal": 40e-12})
    assert drift.figures(table, ("nominal",))["path_latency_ps"] == pytest.approx(900.0, abs=0.3)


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


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="dly code 64"):
        drift.settings({"band": 2, "pair": 0, "delay": 64, "iref_ua": 50}, ("nominal",))


def test_missing_column_fails():
    table = measure.Table(run_table({"nominal": 300e-12}), "synthetic")
    del table["v(cke)"]
    with pytest.raises(measure.MeasureError, match=r"no column v\(cke\)"):
        drift.figures(table, ("nominal",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "drift.txt")
