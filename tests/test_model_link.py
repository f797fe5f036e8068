import sys

import numpy as np
import pytest

from apulse import prbs
from model import link
from model.parameters import ParameterError
from model_cases import UI, clean, trapezoid


def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)


# sampling instants

def test_instants_follow_the_taps_and_the_delay_line():
    bit = link.Bit(clean())
    assert bit.instants_ps(0, 0) == pytest.approx((1100.0, 1900.0))
    assert bit.instants_ps(3, 0) == pytest.approx((1700.0, 2500.0))
    assert bit.instants_ps(4, 0) == pytest.approx((1900.0, 2700.0))
    assert bit.instants_ps(7, 5) == pytest.approx((2550.0, 3350.0))


def test_the_step_across_a_reset_is_the_reset_step():
    bit = link.Bit(clean(tap_step_ps=210.0, reset_step_ps=170.0))
    assert bit.instants_ps(4, 0)[0] - bit.instants_ps(3, 0)[0] == pytest.approx(170.0)
    assert bit.instants_ps(3, 0)[0] - bit.instants_ps(2, 0)[0] == pytest.approx(210.0)
    assert bit.instants_ps(0, 0)[0] + 1600.0 - bit.instants_ps(7, 0)[0] == pytest.approx(170.0)


@pytest.mark.parametrize("duty", [12.0, -12.0])
def test_duty_moves_the_falling_reset_taps_only(duty):
    bit = link.Bit(clean(duty_ps=duty))
    for pair in range(4):
        even, odd = bit.instants_ps(pair, 0)
        assert odd - even == pytest.approx(UI + duty)
    for pair in range(4, 8):
        even, odd = bit.instants_ps(pair, 0)
        assert odd - even == pytest.approx(UI - duty)
        assert even == pytest.approx(bit.instants_ps(pair - 4, 0)[0] + UI + duty)


def test_skew_and_aperture_delay_both_slicers():
    plain = link.Bit(clean()).instants_ps(2, 9)
    late = link.Bit(clean(aperture_ps=35.0), skew_ps=-20.0).instants_ps(2, 9)
    assert np.subtract(late, plain) == pytest.approx((15.0, 15.0))


def test_the_delay_code_adds_its_curve_less_code_0():
    curve = 600.0 + 10.0 * np.arange(64) + 0.5 * np.arange(64) ** 1.5
    bit = link.Bit(clean(delay_ps=curve))
    assert bit.instants_ps(0, 40)[0] - bit.instants_ps(0, 0)[0] == pytest.approx(curve[40] - curve[0])


@pytest.mark.parametrize("pair, code", [(8, 0), (-1, 0), (0, 64)])
def test_codes_out_of_range_fail(pair, code):
    with pytest.raises(ParameterError):
        link.Bit(clean()).instants_ps(pair, code)


# decisions

def test_at_the_centre_every_bit_comes_back_in_order():
    sent = random_bits(4100)
    decisions = link.Bit(clean(), seed=5).sample(sent, 0, 2000, 1, 0, 15, 16)
    assert decisions.dtype == np.uint8 and decisions.shape == (2000, 2)
    assert np.array_equal(decisions.ravel(), sent[1:4001])


def test_one_ui_later_returns_the_next_bit():
    sent = random_bits(4100)
    bit = link.Bit(clean(), seed=5)
    later = bit.sample(sent, 0, 2000, 5, 0, 15, 16)
    assert bit.instants_ps(5, 0)[0] - bit.instants_ps(1, 0)[0] == pytest.approx(UI)
    assert np.array_equal(later.ravel(), sent[2:4002])


def test_later_periods_continue_the_stream():
    sent = random_bits(400)
    decisions = link.Bit(clean()).sample(sent, 37, 20, 1, 0, 15, 16)
    assert np.array_equal(decisions.ravel(), sent[75:115])


def test_a_reference_above_the_high_level_reads_all_zeros():
    bit = link.Bit(clean(ladder_low_mv=160.0))
    decisions = bit.sample(np.ones(600, dtype=np.uint8), 0, 250, 1, 0, 0, 0)
    assert not decisions.any()


def test_a_reference_below_the_low_level_reads_all_ones():
    bit = link.Bit(clean(ladder_low_mv=-10.0, ladder_step_mv=0.1))
    assert bit.sample(np.zeros(600, dtype=np.uint8), 0, 250, 1, 0, 0, 0).all()


def test_each_half_has_its_own_offset():
    bit = link.Bit(clean(), offset_mv=(80.0, 0.0))
    decisions = bit.sample(np.ones(600, dtype=np.uint8), 0, 250, 1, 0, 15, 15)
    assert not decisions[:, 0].any() and decisions[:, 1].all()


def test_the_pulse_low_level_is_the_ladders_zero():
    # a ladder 70 mV up with the pad's steady zero also 70 mV up decides as the clean link does
    sent = random_bits(600)
    raised = link.Bit(clean(ladder_low_mv=98.5, pulse_low_mv=70.0), seed=2).sample(sent, 0, 250, 1, 0, 15, 16)
    assert np.array_equal(raised.ravel(), sent[1:501])


def faint_victim(**changes):
    """A victim pulse of 1 mV, so that decisions against 5 mV or -5 mV read a neighbour's 10 mV crosstalk."""
    time = np.arange(0.0, 8001.0)
    return clean(victim_mv=trapezoid(time, 50.0, UI + 100.0, 100.0, 1.0), ladder_step_mv=1.0, **changes)


def test_decisions_read_the_first_neighbour_sending_the_stream_42_bits_ahead():
    # neighbour 1's pulses land like the victim's, so the slicer reads the bit it sends, the victim's bit n + 42
    sent = random_bits(500)
    parameters = faint_victim(first_mv=trapezoid(np.arange(0.0, 8001.0), 50.0, UI + 100.0, 100.0, 10.0),
                              ladder_low_mv=5.0)
    decisions = link.Bit(parameters, seed=1).sample(sent, 0, 127, 1, 0, 0, 0)
    assert np.array_equal(decisions.ravel(), sent[1 + 42:1 + 42 + 254])


def test_the_second_neighbour_sends_the_stream_85_bits_ahead():
    sent = random_bits(500)
    parameters = faint_victim(second_mv=trapezoid(np.arange(0.0, 8001.0), 50.0, UI + 100.0, 100.0, -10.0),
                              ladder_low_mv=-5.0)
    decisions = link.Bit(parameters, seed=1).sample(sent, 0, 127, 1, 0, 0, 0)
    assert np.array_equal(decisions.ravel(), 1 - sent[1 + 85:1 + 85 + 254])


def test_the_crosstalk_moves_with_the_stream_not_the_time_origin():
    # the same stream sent 37 periods later gives the same decisions 37 periods later, neighbours included
    parameters = clean(first_mv=trapezoid(np.arange(0.0, 8001.0), 50.0, UI + 100.0, 100.0, 40.0))
    sent = random_bits(700)
    early = link.Bit(parameters, seed=6).sample(sent, 0, 250, 3, 0, 16, 16)
    late = link.Bit(parameters, seed=6).sample(np.concatenate([np.zeros(74, np.uint8), sent]), 37, 250, 3, 0, 16, 16)
    assert np.array_equal(early, late)


def test_a_stream_that_ends_before_the_neighbours_shift_fails():
    # the decision at bit 21 needs bit 21 + 85 from the second neighbour
    with pytest.raises(ValueError, match="sent holds"):
        link.Bit(clean()).sample(random_bits(100), 0, 10, 1, 0, 15, 16)


def test_the_same_seed_gives_the_same_decisions():
    sent = random_bits(700)

    def noisy(seed):
        # at the crossing level on an edge every decision is a coin toss
        return link.Bit(clean(), seed=seed).sample(sent, 0, 300, 3, 0, 15, 16)

    assert np.array_equal(noisy(4), noisy(4))
    assert not np.array_equal(noisy(4), noisy(5))


def test_a_stream_too_short_for_the_instants_fails():
    with pytest.raises(ValueError, match="sent holds"):
        link.Bit(clean()).sample(random_bits(100), 0, 100, 1, 0, 15, 16)


def test_a_stream_that_is_not_bits_fails():
    sent = random_bits(600).astype(int)
    sent[101] = 2
    with pytest.raises(ValueError, match="0 and 1"):
        link.Bit(clean()).sample(sent, 0, 250, 1, 0, 15, 16)


def test_offsets_must_be_two_finite_numbers():
    with pytest.raises(ParameterError):
        link.Bit(clean(), offset_mv=(1.0, float("nan")))
    with pytest.raises(ParameterError):
        link.Bit(clean(), offset_mv=(1.0,))


def test_one_call_costs_the_same_count_of_functions_for_any_length():
    # a loop over periods in Python would add calls with the length; the bench needs one call in well under a millisecond
    bit = link.Bit(clean())
    sent = random_bits(20000)
    bit.sample(sent, 0, 4, 1, 0, 15, 16)

    def calls(periods):
        count = 0

        def profile(frame, event, argument):
            nonlocal count
            count += event in ("call", "c_call")

        sys.setprofile(profile)
        try:
            bit.sample(sent, 100, periods, 1, 0, 15, 16)
        finally:
            sys.setprofile(None)
        return count

    assert calls(4) == calls(4000)
    assert calls(4) < 150


# eye centre, crossing and error rate

def test_the_centre_of_a_clean_eye_is_known():
    bit = link.Bit(clean())
    assert bit.centre_ps() == pytest.approx(500.0, abs=0.01)
    assert bit.centre_ps(30.0) == pytest.approx(500.0, abs=0.01)


def test_the_centre_does_not_follow_the_bits_skew():
    assert link.Bit(clean(), skew_ps=130.0).centre_ps() == pytest.approx(500.0, abs=0.01)


def test_the_crossing_level_of_a_symmetric_pulse_is_half_its_height():
    assert link.Bit(clean()).crossing_mv(0) == pytest.approx(75.0, abs=0.01)


@pytest.mark.parametrize("shift", [-6.0, -2.0, 3.0, 6.0])
def test_a_symmetric_pulse_trains_to_half_its_height_a_few_ps_off_the_crossing(shift):
    # 6 ps off, the rising transitions sit 9 mV above the falling ones
    bit = link.Bit(clean())
    instant = bit.received.crossing()[0] + shift
    assert bit.crossing_mv(0, instant) == pytest.approx(75.0, abs=0.02)
    upper, lower = bit.received.count_levels(instant)
    assert upper < 75.0 < lower


@pytest.mark.parametrize("offsets", [(12.0, -7.0), (-7.0, 12.0)])
def test_an_offset_moves_the_trained_crossing_by_exactly_that_much(offsets):
    plain = link.Bit(clean())
    offset = link.Bit(clean(), offset_mv=offsets)
    instant = plain.received.crossing()[0] + 4.0
    for half in (0, 1):
        assert offset.crossing_mv(half) - plain.crossing_mv(half) == pytest.approx(-offsets[half], abs=1e-9)
        assert offset.crossing_mv(half, instant) - plain.crossing_mv(half, instant) == pytest.approx(-offsets[half],
                                                                                                    abs=1e-9)
    assert offset.crossing_mv("odd") == offset.crossing_mv(1)


def test_the_count_levels_are_where_the_ones_count_passes_its_fractions():
    # decisions of the nominal link at each level, over 2,000 periods of the pattern, count ones as the logic does
    from model.parameters import Parameters

    parameters = Parameters.nominal()
    bit = link.Bit(parameters, seed=4)
    instant = bit.received.crossing()[0] + 5.0
    upper, lower = bit.received.count_levels(instant)
    assert lower - upper > 3.0
    time = instant + parameters.period_ps * np.arange(prbs.PERIOD * 2000)
    random = np.random.default_rng(8)
    voltage = (bit.received.pattern_mv(time + parameters.jitter_ps * random.standard_normal(time.size))
               + parameters.noise_mv * random.standard_normal(time.size))
    for level, fraction in ((upper, link.ONES_ABOVE), (lower, link.ONES_BELOW)):
        assert np.mean(voltage > level) == pytest.approx(fraction, abs=0.002)
    assert np.mean(voltage > upper + 1.0) < link.ONES_ABOVE - 0.004
    assert np.mean(voltage > lower - 1.0) > link.ONES_BELOW + 0.004


def test_the_nominal_crossing_holds_where_the_median_moves():
    from model.parameters import Parameters

    bit = link.Bit(Parameters.nominal())
    crossing = bit.received.crossing()[0]
    levels = [bit.crossing_mv(0, crossing + shift) for shift in (-10.0, -5.0, 0.0, 5.0, 10.0)]
    medians = [np.median(bit.received.pattern_mv(crossing + shift + 1600.0 * np.arange(prbs.PERIOD)))
               for shift in (-5.0, 5.0)]
    assert max(levels) - min(levels) < 0.3
    assert abs(medians[0] - medians[1]) > 5.0


@pytest.mark.parametrize("instant", [float("nan"), float("inf")])
def test_a_crossing_at_no_instant_fails(instant):
    with pytest.raises(ParameterError):
        link.Bit(clean()).crossing_mv(0, instant)


def test_a_postcursor_moves_the_centre_later_and_a_precursor_earlier():
    # the two pulses are mirror images about the main pulse's centre at 1300 ps
    time = np.arange(0.0, 8001.0)
    main = trapezoid(time, 850.0, UI + 100.0, 100.0, 150.0)
    post = link.Bit(clean(victim_mv=main + trapezoid(time, 1650.0, 400.0, 200.0, 20.0))).centre_ps()
    pre = link.Bit(clean(victim_mv=main + trapezoid(time, 550.0, 400.0, 200.0, 20.0))).centre_ps()
    assert link.Bit(clean(victim_mv=main)).centre_ps() == pytest.approx(500.0, abs=0.01)
    assert post > 501.0
    assert pre - 500.0 == pytest.approx(500.0 - post, abs=0.01)


def test_a_closed_eye_has_no_centre():
    with pytest.raises(link.EyeClosed):
        link.Bit(clean()).centre_ps(200.0)


def test_error_rate_is_nil_at_the_centre_and_half_the_transitions_at_the_crossing():
    bit = link.Bit(clean())
    assert bit.error_rate(1, 0, 15, 0) < 1e-12
    # at the crossing instant every transition sits at the 75 mV level, so one in two is read wrong
    transitions = np.count_nonzero(np.diff(np.concatenate([prbs.SEQUENCE, prbs.SEQUENCE[:1]])))
    crossing = bit.error_rate(3, 0, 16, 0)
    assert crossing == pytest.approx(0.5 * transitions / prbs.PERIOD, abs=0.02)


def test_error_rate_with_the_reference_above_the_high_level_counts_the_ones():
    bit = link.Bit(clean(ladder_low_mv=160.0))
    assert bit.error_rate(1, 0, 0, "even") == pytest.approx(64 / 127, abs=1e-6)


def test_error_rate_rises_as_the_reference_nears_the_ones():
    bit = link.Bit(clean(ladder_low_mv=140.0, ladder_step_mv=1.0))
    rates = [bit.error_rate(1, 0, code, 1) for code in (0, 5, 8)]
    assert rates[0] < rates[1] < rates[2]
    assert rates[1] == pytest.approx(64 / 127 * link.q(5.0), rel=1e-3)


def test_a_half_that_is_not_0_or_1_fails():
    with pytest.raises(ValueError):
        link.Bit(clean()).error_rate(1, 0, 15, 2)


# the bits of the link

def test_bit_0_of_the_link_has_no_skew_or_offset_and_the_rest_spread():
    found = link.bits(clean(), seed=7)
    assert len(found) == 16
    assert found[0].skew_ps == 0.0 and found[0].offset_mv == (0.0, 0.0)
    skews = [bit.skew_ps for bit in found[1:]]
    assert min(skews) >= 0 and max(skews) < UI and max(skews) - min(skews) > UI / 2
    assert all(abs(offset) <= 5 * link.OFFSET_SIGMA_MV for bit in found for offset in bit.offset_mv)
    again = link.bits(clean(), seed=7)
    assert [bit.skew_ps for bit in again] == [bit.skew_ps for bit in found]
    assert [bit.offset_mv for bit in again] == [bit.offset_mv for bit in found]


def seeded_offsets(seeds, rail_mv=0.0):
    """Even and odd offsets of bits 1 to 15 over many seeds, (draws, 2)."""
    return np.array([bit.offset_mv for seed in seeds for bit in link.bits(clean(), seed, rail_mv=rail_mv)[1:]])


def test_the_seeded_offsets_are_gaussian_with_the_slicers_sigma():
    offsets = seeded_offsets(range(200))
    # 3,000 draws a half put the mean within 0.5 mV and the sigma within 4 % at about 3 standard errors
    assert np.abs(offsets.mean(axis=0)).max() < 0.5
    assert offsets.std(axis=0) == pytest.approx([25.0 / 3] * 2, rel=0.04)
    # a uniform spread of the same sigma has no tail beyond 1.73 sigma, a Gaussian 8 % of its draws
    beyond = np.mean(np.abs(offsets) > 2 * 25.0 / 3)
    assert 0.03 < beyond < 0.07


def test_each_half_draws_its_own_offset():
    offsets = seeded_offsets(range(200))
    assert abs(np.corrcoef(offsets.T)[0, 1]) < 0.06
    assert np.all(offsets[:, 0] != offsets[:, 1])


def test_the_rail_mismatch_adds_to_every_bits_offsets_with_its_sign():
    plain = link.bits(clean(), seed=7)
    high = link.bits(clean(), seed=7, rail_mv=11.0)
    low = link.bits(clean(), seed=7, rail_mv=-11.0)
    for before, up, down in zip(plain, high, low):
        assert np.allclose(np.subtract(up.offset_mv, before.offset_mv), 11.0)
        assert np.allclose(np.subtract(down.offset_mv, before.offset_mv), -11.0)
        assert up.skew_ps == before.skew_ps
    # a ladder that sits high against the swing needs a lower code at the crossing
    assert high[0].crossing_mv(0) == pytest.approx(plain[0].crossing_mv(0) - 11.0, abs=1e-9)


def test_the_rail_mismatch_can_differ_from_bit_to_bit():
    rails = [11.0] * 8 + [-11.0] * 8
    found = link.bits(clean(), seed=7, rail_mv=rails)
    plain = link.bits(clean(), seed=7)
    shifts = [np.subtract(bit.offset_mv, before.offset_mv) for bit, before in zip(found, plain)]
    assert np.allclose(shifts, np.array(rails)[:, None])


@pytest.mark.parametrize("rail", [float("nan"), [1.0] * 15, [[1.0] * 16], "high"])
def test_a_wrong_rail_mismatch_fails(rail):
    with pytest.raises(ValueError):
        link.bits(clean(), seed=7, rail_mv=rail)


# ring

def test_ring_reads_the_flags_after_start_up():
    ring = link.Ring(clean(lag=(0, 1, 0, 1)), seed=3)
    late = ring.startup_ns + 0.01
    assert [ring.lag(band, late) for band in range(4)] == [0, 1, 0, 1]


def test_ring_reads_lag_through_its_start_up():
    ring = next(link.Ring(clean(), seed=seed) for seed in range(50) if link.Ring(clean(), seed=seed).startup_ns > 0)
    assert ring.lag(0, 0.0) == 1
    assert ring.lag(0, ring.startup_ns * 0.99) == 1
    assert ring.lag(0, ring.startup_ns) == 0


def test_ring_start_up_is_seeded_and_at_most_16_half_periods():
    startups = [link.Ring(clean(), seed=seed).startup_ns for seed in range(40)]
    assert max(startups) <= 16 * 0.8 + 1e-9 and min(startups) >= 0
    assert len(set(startups)) > 5
    assert link.Ring(clean(), seed=11).startup_ns == link.Ring(clean(), seed=11).startup_ns


@pytest.mark.parametrize("band, time", [(4, 100.0), (-1, 100.0), (0, -1.0), (0, float("nan"))])
def test_ring_refuses_a_wrong_band_or_time(band, time):
    with pytest.raises(ValueError):
        link.Ring(clean(), seed=1).lag(band, time)


@pytest.mark.parametrize("reference", [-1, 32])
def test_a_reference_code_out_of_range_fails(reference):
    bit = link.Bit(clean())
    with pytest.raises(ParameterError):
        bit.sample(random_bits(600), 0, 250, 1, 0, reference, 16)
    with pytest.raises(ParameterError):
        bit.error_rate(1, 0, reference, 0)


def test_the_nominal_link_returns_every_bit_near_its_eye_centre():
    from model.parameters import Parameters

    parameters = Parameters.nominal()
    bit = link.Bit(parameters, seed=9)
    centre = bit.centre_ps()
    pair, code = min(((pair, code) for pair in range(8) for code in range(64)),
                     key=lambda codes: abs((bit.instants_ps(*codes)[0] - centre + UI / 2) % UI - UI / 2))
    even = bit.instants_ps(pair, code)[0]
    assert abs((even - centre + UI / 2) % UI - UI / 2) < 9.0
    first = int(round((even - centre) / UI))
    sent = random_bits(4200)
    decisions = bit.sample(sent, 0, 2000, pair, code, 16, 16)
    assert np.array_equal(decisions.ravel(), sent[first:first + 4000])
