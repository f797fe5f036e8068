import dataclasses

import numpy as np
import pytest

from model import channel
from model.parameters import Parameters, ParameterError
from model_cases import clean, trapezoid

FIGURES = {
    "pulse_low_mv": 4.0,
    "clock_pad_ps": 130.0,
    "path_latency_ps": 1180.0,
    "ring_step_ps": 205.0,
    "ring_reset_step_ps": 185.0,
    "clk_rx_duty_ps": -3.5,
    "slicer_aperture_ps": 42.0,
    "ladder_low_mv": 31.0,
    "ladder_high_mv": 124.0,
    "ring_lag_b0": 0.0,
    "ring_lag_b1": 0.0,
    "ring_lag_b2": 1.0,
    "ring_lag_b3": 1.0,
}


def bench_pulses():
    """The pulse deck's arrays, in seconds and volts."""
    time = np.arange(0.0, 8001.0)
    victim = trapezoid(time, 50.0, 900.0, 100.0, 150.0) * 1e-3
    return {"time": time * 1e-12, "victim": victim, "first": victim * 0.02, "second": -victim * 0.03, "short": victim}


def curve():
    return 650.0 + 9.0 * np.arange(64)


def test_bench_figures_land_in_their_fields():
    parameters = Parameters.from_bench(FIGURES, bench_pulses(), curve())
    assert parameters.latency_ps == 1180.0
    assert parameters.tap_step_ps == 205.0 and parameters.reset_step_ps == 185.0
    assert parameters.duty_ps == -3.5 and parameters.aperture_ps == 42.0
    assert parameters.clock_pad_ps == 130.0
    assert parameters.lag == (0, 0, 1, 1)
    assert parameters.drift_ps is None
    assert parameters.delay_ps[63] == pytest.approx(650.0 + 9.0 * 63)


def test_bench_pulses_come_in_as_ps_and_mv():
    parameters = Parameters.from_bench(FIGURES, bench_pulses(), curve())
    assert parameters.pulse_time_ps[1] - parameters.pulse_time_ps[0] == pytest.approx(1.0)
    assert parameters.victim_mv.max() == pytest.approx(150.0)
    assert parameters.first_mv.max() == pytest.approx(3.0)
    assert parameters.second_mv.min() == pytest.approx(-4.5)


def test_ladder_step_spans_31_codes_and_references_sit_above_the_low_level():
    parameters = Parameters.from_bench(FIGURES, bench_pulses(), curve())
    assert parameters.ladder_step_mv == pytest.approx(3.0)
    assert parameters.reference_mv(0) == pytest.approx(27.0)
    assert parameters.reference_mv(31) == pytest.approx(120.0)


def test_drift_is_taken_when_the_bench_gives_it():
    parameters = Parameters.from_bench(FIGURES | {"clock_drift_ps": -21.0}, bench_pulses(), curve())
    assert parameters.drift_ps == -21.0


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_a_missing_figure_fails_by_name(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(ParameterError, match=name):
        Parameters.from_bench(figures, bench_pulses(), curve())


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "fast", None])
def test_a_figure_that_is_not_a_finite_number_fails(value):
    with pytest.raises(ParameterError, match="ring_step_ps"):
        Parameters.from_bench(FIGURES | {"ring_step_ps": value}, bench_pulses(), curve())


def test_a_non_finite_drift_fails():
    with pytest.raises(ParameterError, match="clock_drift_ps"):
        Parameters.from_bench(FIGURES | {"clock_drift_ps": float("nan")}, bench_pulses(), curve())


def test_a_lag_flag_that_is_not_a_bit_fails():
    with pytest.raises(ParameterError, match="ring_lag_b2"):
        Parameters.from_bench(FIGURES | {"ring_lag_b2": 0.5}, bench_pulses(), curve())


@pytest.mark.parametrize("name", ["time", "victim", "first", "second", "short"])
def test_a_missing_pulse_fails(name):
    pulses = bench_pulses()
    del pulses[name]
    with pytest.raises(ParameterError, match=name):
        Parameters.from_bench(FIGURES, pulses, curve())


def test_a_pulse_with_a_nan_fails():
    pulses = bench_pulses()
    pulses["first"][300] = np.nan
    with pytest.raises(ParameterError, match="first"):
        Parameters.from_bench(FIGURES, pulses, curve())


def test_pulses_in_millivolts_fail():
    pulses = bench_pulses()
    pulses["victim"] = pulses["victim"] * 1e3
    with pytest.raises(ParameterError, match="volts"):
        Parameters.from_bench(FIGURES, pulses, curve())


def test_pulse_time_in_picoseconds_fails():
    pulses = bench_pulses()
    pulses["time"] = pulses["time"] * 1e12
    with pytest.raises(ParameterError, match="seconds"):
        Parameters.from_bench(FIGURES, pulses, curve())


def test_a_pulse_record_that_ends_before_the_pulse_settles_fails():
    pulses = {name: values[:2001] for name, values in bench_pulses().items()}
    pulses["victim"] = trapezoid(np.arange(0.0, 2001.0), 50.0, 5000.0, 100.0, 0.15)
    with pytest.raises(ParameterError, match="not settled"):
        Parameters.from_bench(FIGURES, pulses, curve())


def test_a_delay_curve_without_64_codes_fails():
    with pytest.raises(ParameterError, match="64"):
        Parameters.from_bench(FIGURES, bench_pulses(), curve()[:63])


def test_a_delay_curve_with_a_nan_fails():
    values = curve()
    values[10] = np.nan
    with pytest.raises(ParameterError, match="delay"):
        Parameters.from_bench(FIGURES, bench_pulses(), values)


def test_a_negative_noise_or_a_zero_step_fails():
    with pytest.raises(ParameterError, match="noise_mv"):
        clean(noise_mv=-1.0)
    with pytest.raises(ParameterError, match="tap_step_ps"):
        clean(tap_step_ps=0.0)


def test_parameters_cannot_be_changed_in_place():
    parameters = clean()
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters.latency_ps = 0.0
    with pytest.raises(ValueError):
        parameters.victim_mv[10] = 1.0


# nominal set

@pytest.fixture(scope="module")
def nominal():
    return Parameters.nominal()


def test_nominal_has_the_design_steps(nominal):
    assert nominal.tap_step_ps == 200.0 and nominal.reset_step_ps == 200.0
    assert np.diff(nominal.delay_ps) == pytest.approx(np.full(63, 16.0))
    assert nominal.duty_ps == 0.0 and nominal.aperture_ps == 0.0
    assert nominal.source == "nominal"


def test_nominal_ladder_is_centred_on_half_the_swing(nominal):
    assert nominal.ladder_step_mv == 3.0
    assert (nominal.reference_mv(15) + nominal.reference_mv(16)) / 2 == pytest.approx(75.0)


def test_nominal_keeps_band_2(nominal):
    # free half periods of 1060, 940, 830 and 740 ps
    assert nominal.lag == (0, 0, 0, 1)


def test_nominal_steady_one_is_150_mv(nominal):
    step = np.diff(nominal.pulse_time_ps)[0]
    assert np.sum(nominal.victim_mv) * step / nominal.ui_ps == pytest.approx(150.0, rel=0.005)
    assert np.sum(nominal.short_mv) * step / nominal.ui_ps == pytest.approx(150.0, rel=0.005)


def test_nominal_crosstalk_carries_no_dc(nominal):
    assert abs(np.sum(nominal.first_mv)) < 1e-3 * np.sum(np.abs(nominal.first_mv))


def test_nominal_clock_reaches_its_pad_with_the_data(nominal):
    # the clock leaves a copy of the data driver, so its pad crosses its mean when a data step crosses half its swing
    time = np.arange(0.0, 1600.0, 0.25)
    step = sum(np.interp(time - 800.0 * n, nominal.pulse_time_ps, nominal.victim_mv, left=0.0) for n in range(3))
    assert nominal.clock_pad_ps == pytest.approx(time[np.argmax(step >= 75.0)], abs=5.0)


def test_nominal_states_its_jitter_and_noise(nominal):
    assert (nominal.clock_jitter_ps, nominal.tx_jitter_ps, nominal.noise_mv) == (2.0, 1.0, 1.0)
    text = nominal.assumptions()
    assert "2 ps rms clock path" in text and "1 ps rms transmitter" in text and "1 mV rms" in text
    assert nominal.jitter_ps == pytest.approx(5 ** 0.5)


def test_the_routes_lose_3_and_1_db_at_625_mhz():
    skin = channel.skin_term(3.0)
    assert channel.insertion_loss_db(channel.ROUTE_MM, skin) == pytest.approx(3.0, abs=1e-6)
    assert channel.insertion_loss_db(channel.length_mm(1.0, skin), skin) == pytest.approx(1.0, abs=1e-6)


def test_crosstalk_is_26_db_under_the_dc_level_at_625_mhz():
    frequency = np.array([0.0, 625e6, 1250e6])
    victim, coupling, short = channel.responses(frequency, 3.0, 1.0, 150e-15, -26.0)
    assert abs(victim[0]) == pytest.approx(1.0) and abs(short[0]) == pytest.approx(1.0)
    assert 20 * np.log10(abs(coupling[1])) == pytest.approx(-26.0, abs=1e-9)
    assert abs(coupling[0]) == 0
    assert abs(coupling[2]) > 1.5 * abs(coupling[1])


def test_a_route_whose_dc_loss_is_over_the_target_fails():
    with pytest.raises(ValueError):
        channel.skin_term(1.0)
