import numpy as np
import pytest

from apulse import channel, measure, ngspice

RISE = 50e-12
BIT = 800e-12
START = 100e-12
STEP = 1e-12
RECORD = 10e-9


def bit_pulse(time, amplitude=1.0):
    corners = [0, START, START + RISE, START + BIT, START + BIT + RISE, RECORD]
    return np.interp(time, corners, [0, 0, amplitude, amplitude, 0, 0])


def delayed_half(frequency, delay):
    return 0.5 * np.exp(-2j * np.pi * frequency * delay)


@pytest.fixture
def grid():
    frequency = np.linspace(0, 40e9, 801)
    time = np.arange(0, RECORD, STEP)
    return frequency, time


# known answer: half the amplitude, 100 ps late

def test_delay_and_gain_are_reproduced(grid):
    frequency, time = grid
    predicted = channel.predicted_response(frequency, delayed_half(frequency, 100e-12), time, bit_pulse(time))
    exact = 0.5 * bit_pulse(time - 100e-12)
    assert np.max(np.abs(predicted - exact)) < 0.02
    assert channel.agrees(channel.compare(time, exact, time, predicted))


def test_factor_of_two_fails(grid):
    frequency, time = grid
    predicted = channel.predicted_response(frequency, delayed_half(frequency, 100e-12), time, bit_pulse(time))
    for scale in (2.0, 0.5):
        result = channel.compare(time, scale * predicted, time, predicted)
        assert not channel.agrees(result)
        assert result["gain"] == pytest.approx(scale, rel=0.01)


def test_shifted_delay_fails(grid):
    frequency, time = grid
    predicted = channel.predicted_response(frequency, delayed_half(frequency, 100e-12), time, bit_pulse(time))
    for shift in (30e-12, -30e-12):
        late = channel.predicted_response(frequency, delayed_half(frequency, 100e-12 + shift), time, bit_pulse(time))
        assert not channel.agrees(channel.compare(time, late, time, predicted))


def test_sign_flip_fails(grid):
    frequency, time = grid
    predicted = channel.predicted_response(frequency, delayed_half(frequency, 100e-12), time, bit_pulse(time))
    assert not channel.agrees(channel.compare(time, -predicted, time, predicted))


def test_garbled_grids_are_refused(grid):
    frequency, time = grid
    s21 = delayed_half(frequency, 100e-12)
    with pytest.raises(channel.ChannelError, match="start at dc"):
        channel.predicted_response(frequency + 1e6, s21, time, bit_pulse(time))
    with pytest.raises(channel.ChannelError, match="uniform"):
        channel.predicted_response(frequency ** 1.1, s21, time, bit_pulse(time))
    with pytest.raises(channel.ChannelError, match="samples"):
        channel.predicted_response(frequency, s21[:-1], time, bit_pulse(time))
    broken = s21.copy()
    broken[5] = np.nan
    with pytest.raises(channel.ChannelError, match="finite"):
        channel.predicted_response(frequency, broken, time, bit_pulse(time))


PULSE_DECK = f"""channel pulse response against its s21
.include $ROOT/lane/ch_long.spice
vsource source 0 dc 0 ac 2 pwl(0 0 {START} 0 {START + RISE} 1 {START + BIT} 1 {START + BIT + RISE} 0)
rsource source a2 50
ra1 a1 0 50
ra3 a3 0 50
rb1 b1 0 50
rb2 b2 0 50
rb3 b3 0 50
xroute a1 a2 a3 b1 b2 b3 0 ch_long
.control
set wr_singlescale
set wr_vecnames
tran 1p {RECORD} 0 1p
wrdata pulse.txt v(b2)
ac lin 801 0 40g
let s21_real = real(v(b2))
let s21_imaginary = imag(v(b2))
wrdata s21.txt s21_real s21_imaginary
.endc
.end
"""


def test_pulse_matches_inverse_fft_of_s21():
    folder = ngspice.ROOT / "build" / "test_channel"
    header, netlist = ngspice.local_inputs(folder, "tt")
    deck = folder / "pulse_deck.sp"
    deck.write_text(PULSE_DECK)
    ngspice.run(deck, folder / "run", header, netlist)
    pulse = measure.read_table(folder / "run" / "pulse.txt")
    sweep = measure.read_table(folder / "run" / "s21.txt", scale="frequency")
    time = np.arange(0, RECORD, STEP)
    s21 = sweep["s21_real"] + 1j * sweep["s21_imaginary"]
    predicted = channel.predicted_response(sweep["frequency"], s21, time, bit_pulse(time, 0.5))
    result = channel.compare(pulse["time"], pulse["v(b2)"], time, predicted)
    assert channel.agrees(result, tolerance=0.03, shift_ps=5), result
    assert 0.25 < np.max(pulse["v(b2)"]) < 0.45


# clock receiver figures

SUPPLY = 1.8
PERIOD = 1.6e-9


def clock(time, first_rise, high, low=None, top=SUPPLY, edge=20e-12):
    low = PERIOD - high if low is None else low
    corners, levels = [0.0], [0.0]
    rise = first_rise
    while rise < time[-1] + PERIOD:
        corners += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0, top, top, 0]
        rise += high + low
    return np.interp(time, corners, levels)


def clock_table(ckp_high=810e-12, rise_lag=5e-12, fall_lag=12e-12, delay=300e-12):
    time = np.arange(0, 80e-9, 1e-12)
    pad = clock(time, 1e-9, 800e-12, top=0.2, edge=100e-12)
    ckp = clock(time, 1e-9 + delay, ckp_high)
    ckn = SUPPLY - clock(time, 1e-9 + delay, ckp_high)
    # complement edges moved on their own: falls late by rise_lag, rises late by fall_lag
    shifted_fall = SUPPLY - clock(time, 1e-9 + delay + rise_lag, ckp_high + fall_lag - rise_lag, PERIOD - ckp_high - fall_lag + rise_lag)
    return {"time": time, "v(pad)": pad, "v(ckp)": ckp, "v(ckn)": shifted_fall if (rise_lag or fall_lag) else ckn}


def test_clock_known_answer():
    found = channel.clock_figures(clock_table(), SUPPLY, 60e-9, 76e-9)
    assert found["duty_ps"] == pytest.approx(10.0, abs=0.2)
    assert found["delay_ps"] == pytest.approx(300.0, abs=1.0)
    assert found["skew_ps"] == pytest.approx(-12.0, abs=0.3)
    assert found["settle_ns"] < 2


def test_clock_skew_worst_in_both_orders():
    first = channel.clock_figures(clock_table(rise_lag=12e-12, fall_lag=5e-12), SUPPLY, 60e-9, 76e-9)
    second = channel.clock_figures(clock_table(rise_lag=5e-12, fall_lag=12e-12), SUPPLY, 60e-9, 76e-9)
    assert first["skew_ps"] == pytest.approx(-12.0, abs=0.3)
    assert second["skew_ps"] == pytest.approx(-12.0, abs=0.3)
    assert channel.worst(-12.0, 5.0) == -12.0
    assert channel.worst(5.0, -12.0) == -12.0


def test_clock_swapped_outputs_flip_duty():
    table = clock_table(ckp_high=830e-12, rise_lag=0, fall_lag=0)
    normal = channel.clock_figures(table, SUPPLY, 60e-9, 76e-9)
    swapped = dict(table, **{"v(ckp)": table["v(ckn)"], "v(ckn)": table["v(ckp)"]})
    flipped = channel.clock_figures(swapped, SUPPLY, 60e-9, 76e-9)
    assert normal["duty_ps"] == pytest.approx(30.0, abs=0.3)
    assert flipped["duty_ps"] == pytest.approx(-30.0, abs=0.3)


def test_clock_settling_is_found():
    table = clock_table(rise_lag=0, fall_lag=0)
    time = table["time"]
    late = clock(time, 1e-9 + 300e-12, 900e-12)
    table["v(ckp)"] = np.where(time < 20e-9, late, table["v(ckp)"])
    found = channel.clock_figures(table, SUPPLY, 60e-9, 76e-9)
    assert 19 < found["settle_ns"] < 22


def test_clock_bad_input_fails():
    table = clock_table()
    with pytest.raises(channel.ChannelError, match="no column"):
        channel.clock_figures({name: table[name] for name in ("time", "v(pad)", "v(ckp)")}, SUPPLY, 60e-9, 76e-9)
    with pytest.raises(channel.ChannelError, match="window"):
        channel.clock_figures(table, SUPPLY, 60e-9, 90e-9)
    flat = dict(table, **{"v(ckp)": np.zeros_like(table["time"])})
    with pytest.raises(channel.ChannelError, match="cycles"):
        channel.clock_figures(flat, SUPPLY, 60e-9, 76e-9)
