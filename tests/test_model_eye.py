import numpy as np
import pytest

from model import eye, link
from model.parameters import ParameterError
from model_cases import UI, clean, trapezoid

TIME = np.arange(0.0, 8000.5, 0.5)


def ideal(jitter_ps=10.0, noise_mv=1.0, height=150.0):
    """A rectangular 150 mV pulse one UI long: the eye is open from 0 to 800 ps and shut outside."""
    pulse = np.where(TIME < UI, height, 0.0)
    return clean(pulse_time_ps=TIME, victim_mv=pulse, first_mv=0 * TIME, second_mv=0 * TIME, short_mv=pulse,
                 clock_jitter_ps=jitter_ps, tx_jitter_ps=0.0, noise_mv=noise_mv)


def with_postcursor(size, height=150.0):
    """A 150 mV trapezoid whose eye centre is at 500 ps with one postcursor of the given size, flat across the next UI."""
    time = np.arange(0.0, 8001.0)
    main = trapezoid(time, 50.0, UI + 100.0, 100.0, height)
    return clean(victim_mv=main + trapezoid(time, 850.0, UI + 100.0, 100.0, size))


# Gaussian jitter alone

def test_q_of_1e_12_is_7_03_sigma():
    assert link.q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert link.q(7.034) == pytest.approx(1e-12, rel=0.01)


@pytest.mark.parametrize("sigma", [10.0, 2.0])
def test_an_ideal_eye_keeps_half_a_ui_less_its_jitter_tail(sigma):
    # random data crosses at one edge in two, so the tail is Q(2e-12) = 6.93 sigma rather than Q(1e-12) = 7.03 sigma
    left, right = eye.margins(ideal(sigma), 400.0, 75.0)
    expected = (400.0 - link.q_inverse(2e-12) * sigma) / UI
    assert left * UI == pytest.approx(expected * UI, abs=0.05)
    assert right * UI == pytest.approx(expected * UI, abs=0.05)


def test_the_tail_is_not_7_03_sigma_at_random_data():
    left, _ = eye.margins(ideal(10.0), 400.0, 75.0)
    assert abs(left * UI - (400.0 - 70.34)) > 0.8


def test_doubled_jitter_doubles_the_lost_margin():
    lost = [400.0 - eye.margins(ideal(sigma), 400.0, 75.0)[0] * UI for sigma in (5.0, 10.0)]
    assert lost[1] == pytest.approx(2 * lost[0], rel=0.005)


def test_jitter_is_both_sources_together():
    both = clean(pulse_time_ps=TIME, victim_mv=np.where(TIME < UI, 150.0, 0.0), first_mv=0 * TIME, second_mv=0 * TIME,
                 short_mv=np.where(TIME < UI, 150.0, 0.0), clock_jitter_ps=6.0, tx_jitter_ps=8.0)
    assert eye.margins(both, 400.0, 75.0)[0] == pytest.approx(eye.margins(ideal(10.0), 400.0, 75.0)[0], abs=1e-6)


@pytest.mark.parametrize("point, early, late", [(450.0, 450.0, 350.0), (330.0, 330.0, 470.0)])
def test_a_point_off_centre_trades_one_side_for_the_other(point, early, late):
    tail = link.q_inverse(2e-12) * 10.0
    left, right = eye.margins(ideal(), point, 75.0)
    assert left * UI == pytest.approx(early - tail, abs=0.05)
    assert right * UI == pytest.approx(late - tail, abs=0.05)


def test_the_point_may_be_given_in_any_ui():
    assert eye.margins(ideal(), 400.0 + 5 * UI, 75.0) == pytest.approx(eye.margins(ideal(), 400.0, 75.0), abs=1e-9)


def test_without_jitter_the_margin_is_the_whole_half_eye():
    left, right = eye.margins(ideal(0.0), 400.0, 75.0)
    assert left * UI == pytest.approx(400.0, abs=0.5) and right * UI == pytest.approx(400.0, abs=0.5)


def test_a_point_outside_the_eye_has_no_margin():
    assert eye.margins(ideal(), 400.0, 160.0) == (0.0, 0.0)


# noise

def test_noise_alone_gives_half_the_ones_times_q():
    # at the centre a one sits 5 mV over a 145 mV threshold and a zero far below it
    parameters = ideal(noise_mv=1.0)
    statistical = eye.StatisticalEye(parameters, np.array([400.5]))
    assert statistical.error_rate(145.0)[0] == pytest.approx(0.5 * link.q(5.0), rel=0.01)
    assert statistical.error_rate(5.0)[0] == pytest.approx(0.5 * link.q(5.0), rel=0.01)


def test_doubled_noise_halves_the_q_argument():
    statistical = eye.StatisticalEye(ideal(noise_mv=2.0), np.array([400.5]))
    assert statistical.error_rate(140.0)[0] == pytest.approx(0.5 * link.q(5.0), rel=0.01)


# distributions of ISI and crosstalk

def test_two_cursors_make_four_equal_levels():
    least, probability = eye.distribution(np.array([[1.0, 2.5]]), 0.5)
    assert least[0] == 0.0
    assert np.flatnonzero(probability[0] > 0).tolist() == [0, 2, 5, 7]
    assert probability[0, [0, 2, 5, 7]] == pytest.approx([0.25] * 4)


def test_a_negative_cursor_starts_the_grid_below_zero():
    least, probability = eye.distribution(np.array([[-1.5, 1.0]]), 0.5)
    assert least[0] == -1.5
    levels = least[0] + 0.5 * np.flatnonzero(probability[0] > 0)
    assert levels.tolist() == [-1.5, -0.5, 0.0, 1.0]


def test_equal_cursors_make_a_binomial():
    least, probability = eye.distribution(np.ones((1, 10)), 0.05)
    counts = probability[0, ::20][:11] * 2 ** 10
    assert counts == pytest.approx([1, 10, 45, 120, 210, 252, 210, 120, 45, 10, 1])
    assert probability.sum() == pytest.approx(1.0)


def test_a_cursor_between_levels_keeps_its_mean():
    least, probability = eye.distribution(np.array([[0.13]]), 0.05)
    levels = least[0] + 0.05 * np.arange(probability.shape[1])
    assert np.sum(probability[0] * levels) == pytest.approx(0.065)


def test_each_phase_has_its_own_distribution():
    least, probability = eye.distribution(np.array([[1.0, 0.0], [0.0, -2.0]]), 0.5)
    assert least.tolist() == [0.0, -2.0]
    assert np.flatnonzero(probability[0]).tolist() == [0, 2]
    assert np.flatnonzero(probability[1]).tolist() == [0, 4]


# eye height

@pytest.mark.parametrize("size", [20.0, -20.0])
def test_one_postcursor_closes_the_eye_by_its_size(size):
    # a one after a one sits at 150 + c and after a zero at 150, a zero at c or 0, so the eye is 150 - |c|
    parameters = with_postcursor(size)
    assert eye.eye_height_mv(parameters, 500.0) == pytest.approx(150.0 - abs(size), abs=1e-6)
    assert eye.worst_eye_mv(parameters, 500.0) == pytest.approx(150.0 - abs(size), abs=1e-6)


def test_twice_the_pulse_makes_twice_the_eye():
    time = np.arange(0.0, 8001.0)
    victim = trapezoid(time, 50.0, UI + 100.0, 300.0, 150.0) + trapezoid(time, 850.0, UI + 100.0, 100.0, 12.0)
    crosstalk = trapezoid(time, 0.0, 300.0, 150.0, 9.0) - trapezoid(time, 150.0, 300.0, 150.0, 9.0)
    single = clean(victim_mv=victim, first_mv=crosstalk, second_mv=-crosstalk)
    double = clean(victim_mv=2 * victim, first_mv=2 * crosstalk, second_mv=-2 * crosstalk)
    for point in (420.0, 500.0, 610.0):
        assert eye.eye_height_mv(double, point) == pytest.approx(2 * eye.eye_height_mv(single, point))
        assert eye.worst_eye_mv(double, point) == pytest.approx(2 * eye.worst_eye_mv(single, point))
    assert eye.eye_height_mv(single, 420.0) < 150.0 - 12.0 - 1.0


def test_the_worst_case_eye_is_no_taller_than_the_pattern_eye():
    parameters = clean(first_mv=trapezoid(np.arange(0.0, 8001.0), 0.0, 1600.0, 400.0, 6.0))
    assert eye.worst_eye_mv(parameters, 500.0) <= eye.eye_height_mv(parameters, 500.0) + 1e-9
    # neighbour bits 0 and -1 reach 500 ps with 6 and 4.5 mV
    assert eye.worst_eye_mv(parameters, 500.0) == pytest.approx(150.0 - 6.0 - 4.5, abs=1e-6)


@pytest.mark.parametrize("order", [(500.0, 120.0), (120.0, 500.0)])
def test_the_eye_height_is_the_worse_half(order):
    # 70 ps into the 100 ps edges a rising one has reached 105 mV and a falling zero is down to 45 mV
    assert eye.eye_height_mv(clean(), 500.0) == pytest.approx(150.0)
    assert eye.eye_height_mv(clean(), *order) == pytest.approx(60.0)


def test_the_eye_is_shut_at_the_crossing():
    assert eye.eye_height_mv(clean(), 900.0) == pytest.approx(0.0, abs=1e-9)


# where the eye sits

def test_a_postcursor_moves_the_margins_later_and_a_mirrored_precursor_earlier():
    time = np.arange(0.0, 8001.0)
    main = trapezoid(time, 850.0, UI + 100.0, 100.0, 150.0)
    post = clean(victim_mv=main + trapezoid(time, 1650.0, 400.0, 200.0, 20.0))
    pre = clean(victim_mv=main + trapezoid(time, 550.0, 400.0, 200.0, 20.0))
    threshold = link.Bit(post).crossing_mv(0)
    post_left, post_right = eye.margins(post, 1300.0, threshold)
    pre_left, pre_right = eye.margins(pre, 1300.0, threshold)
    assert post_right > post_left + 1.0 / UI
    assert pre_left == pytest.approx(post_right, abs=0.02 / UI)
    assert pre_right == pytest.approx(post_left, abs=0.02 / UI)


# drift

@pytest.mark.parametrize("drift", [60.0, -60.0])
def test_drift_takes_its_size_off_the_worse_side(drift):
    tail = link.q_inverse(2e-12) * 10.0
    assert eye.drift_margin(ideal(), 400.0, 75.0, drift) * UI == pytest.approx(400.0 - 60.0 - tail, abs=0.05)


def test_drift_comes_from_the_parameters_when_not_given():
    parameters = clean(pulse_time_ps=TIME, victim_mv=np.where(TIME < UI, 150.0, 0.0), first_mv=0 * TIME,
                       second_mv=0 * TIME, short_mv=np.where(TIME < UI, 150.0, 0.0), drift_ps=-25.0)
    assert eye.drift_margin(parameters, 400.0, 75.0) == pytest.approx(eye.margins(parameters, 375.0, 75.0)[0])


def test_drift_margin_without_a_drift_fails():
    with pytest.raises(ParameterError, match="drift"):
        eye.drift_margin(ideal(), 400.0, 75.0)


# contours and figures

def test_the_statistical_eye_is_shut_outside_and_open_inside():
    phases, ber = eye.statistical_eye(ideal(2.0), [40.0, 75.0, 110.0], point_ps=400.0)
    assert ber.shape == (3, phases.size)
    inside = np.abs(phases - 400.0) < 300.0
    outside = (phases < -50.0) | (phases > 850.0)
    assert np.all(ber[:, inside] < 1e-30)
    assert np.all(np.abs(ber[:, outside] - 0.5) < 1e-6)


def test_the_bathtub_rises_to_a_half_at_each_edge():
    phases, ber = eye.bathtub(ideal(2.0), 75.0)
    assert np.interp(0.0, phases, ber) == pytest.approx(0.25, abs=0.02)
    assert np.interp(800.0, phases, ber) == pytest.approx(0.25, abs=0.02)


def test_estimates_are_printed_with_their_assumptions():
    parameters = clean(drift_ps=10.0)
    found = eye.estimates(parameters, 500.0, 75.0)
    assert set(found) == {"margin_left_ui", "margin_right_ui", "eye_model_mv", "eye_worst_mv", "drift_margin_ui"}
    lines = eye.report(parameters, found)
    assert any(line.startswith("margin_left_ui = ") for line in lines)
    assert "2 ps rms clock path" in lines[-1] and "1 ps rms transmitter" in lines[-1] and "1 mV rms" in lines[-1]
