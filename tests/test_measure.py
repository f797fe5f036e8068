import numpy as np
import pytest

from apulse import measure
from apulse.measure import MeasureError
from apulse.plots import eye_plot
from apulse.prbs import prbs7

UI = 800e-12
PICO = 1e-12


def write_table(path, names, rows):
    """Text laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" if isinstance(value, float) else value for value in row) for row in rows]
    path.write_text("\n".join(lines) + " \n")
    return path


def square_clock(time, period, delay, rise=40e-12, high=1.8):
    """Clock with linear edges whose rising crossings of half swing fall at delay + k * period."""
    phase = (time - delay + period / 4) % period - period / 4
    return high * np.clip(np.minimum(phase, period / 2 - phase) / rise + 0.5, 0, 1)


# read_table


def test_table_reads_names_and_values(tmp_path):
    names = ["time", "v(xlane.pad)", "i(vvdd)"]
    rows = [[0.0, 0.0, 0.0], [1e-10, 0.21, -1.5e-3], [2e-10, 0.05, -2.5e-3]]
    table = measure.read_table(write_table(tmp_path / "lane.txt", names, rows))
    assert list(table) == names
    assert np.allclose(table["time"], [0, 1e-10, 2e-10], rtol=0, atol=1e-20)
    assert np.allclose(table["v(xlane.pad)"], [0, 0.21, 0.05])
    assert np.allclose(table["i(vvdd)"], [0, -1.5e-3, -2.5e-3])


def test_table_column_missing(tmp_path):
    table = measure.read_table(write_table(tmp_path / "lane.txt", ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]]))
    with pytest.raises(MeasureError, match=r"no column v\(b\).*v\(a\)"):
        table["v(b)"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "fewer than two rows"),
    (" time v(a)\n 0 1\n", "fewer than two rows"),
    (" 0.0 1.0\n 1e-9 2.0\n", "header"),
    (" time time\n 0 1\n 1e-9 2\n", "repeats"),
    (" time v(a)\n 0 1\n 1e-9\n", "line 3 has 1 values for 2 names"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "line 3 is not numbers"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", r"line 3 has v\(a\) not finite"),
    (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "line 4 goes back in time"),
])
def test_table_garbled(tmp_path, text, message):
    path = tmp_path / "lane.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(tmp_path / "absent.txt")


# crossings and values


def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 3.0, 0.0])
    assert np.allclose(measure.crossings(time, wave, 2.0, "rise"), [1.5])
    assert np.allclose(measure.crossings(time, wave, 2.0, "fall"), [2 + 1 / 3])
    assert np.allclose(measure.crossings(time, wave, 2.0, "both"), [1.5, 2 + 1 / 3])


def test_crossings_of_a_sine_keep_rise_and_fall_apart():
    time = np.linspace(0, 5e-9, 5001)
    wave = 0.1 + 0.05 * np.sin(2 * np.pi * time / 1e-9)
    assert np.allclose(measure.crossings(time, wave, 0.1, "rise"), np.arange(1, 5) * 1e-9, atol=0.1 * PICO)
    assert np.allclose(measure.crossings(time, wave, 0.1, "fall"), (np.arange(5) + 0.5) * 1e-9, atol=0.1 * PICO)
    assert np.allclose(measure.crossings(time, wave, 0.125, "rise"), np.arange(5) * 1e-9 + 1e-9 / 12, atol=0.1 * PICO)


def test_crossings_none_found():
    assert measure.crossings([0, 1, 2], [0, 0.1, 0], 0.5, "both").size == 0


@pytest.mark.parametrize("time, wave, direction, message", [
    ([0, 1, 2], [0, 1, 0], "up", "direction"),
    ([0, 1, 2], [0, 1], "rise", "wave 0 has 2 values where 3"),
    ([0, 2, 1], [0, 1, 0], "rise", "backwards"),
    ([0, 1, 2], [0, np.nan, 0], "rise", "not finite"),
    ([], [], "rise", "non-empty"),
])
def test_crossings_bad_input(time, wave, direction, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(time, wave, 0.5, direction)


def test_values_at_instants():
    assert np.allclose(measure.at([0, 1e-9, 2e-9], [0, 0.2, -0.2], [0.25e-9, 1.5e-9]), [0.05, 0.0])


def test_values_outside_the_run():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.at([0, 1e-9], [0, 1], [2e-9])


# captured bits


def flop_output(time, edges, bits, clock_to_output):
    """Output that takes bits[k] a fixed time after edges[k], with a 30 ps edge."""
    wave = np.zeros_like(time)
    previous = 0
    for edge, bit in zip(edges, bits):
        step = np.clip((time - edge - clock_to_output) / 30e-12, 0, 1)
        wave += 1.8 * (int(bit) - previous) * step
        previous = int(bit)
    return wave


@pytest.mark.parametrize("clock_to_output", [-40e-12, 120e-12])
def test_captured_bits_belong_to_their_own_edge(clock_to_output):
    period, delay = 1.6e-9, 0.3e-9
    time = np.arange(0, 40e-9, 5e-12)
    clock = square_clock(time, period, delay)
    edges = delay + period * np.arange(25)
    sent = prbs7(25, 3)
    data = flop_output(time, edges, sent, clock_to_output)
    instants, bits = measure.captured_bits(time, data, clock, 0.9, 3e-9)
    kept = edges >= 3e-9
    assert np.allclose(instants, edges[kept][:-1], atol=0.5 * PICO)
    assert np.array_equal(bits, sent[kept][:-1])


def test_captured_bits_skip_edges_before_settle():
    period, delay = 1.6e-9, 0.3e-9
    time = np.arange(0, 20e-9, 5e-12)
    clock = square_clock(time, period, delay)
    early, _ = measure.captured_bits(time, np.zeros_like(time), clock, 0.9, 0)
    late, _ = measure.captured_bits(time, np.zeros_like(time), clock, 0.9, 5e-9)
    assert early.size == late.size + 3
    assert late[0] == pytest.approx(delay + 3 * period, abs=0.5 * PICO)


def test_captured_bits_need_a_running_clock():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasureError, match="rising edges"):
        measure.captured_bits(time, np.zeros_like(time), np.zeros_like(time), 0.9, 0)


# alignment


@pytest.mark.parametrize("shift", [0, 33, 126])
def test_align_finds_the_offset(shift):
    assert measure.align(prbs7(60, shift), prbs7(127)) == (0, 60, shift)


@pytest.mark.parametrize("shift", [0, 126])
def test_align_counts_errors(shift):
    received = prbs7(60, shift)
    received[[5, 20, 59]] ^= 1
    assert measure.align(received, prbs7(127)) == (3, 60, shift)


def test_align_never_takes_the_inverse():
    errors, compared, _ = measure.align(1 - prbs7(60, 33), prbs7(127))
    assert compared == 60
    assert errors > 15


def test_align_shortest_stream():
    assert measure.align(prbs7(14, 9), prbs7(127)) == (0, 14, 9)
    with pytest.raises(MeasureError, match="13 bits"):
        measure.align(prbs7(13, 9), prbs7(127))


@pytest.mark.parametrize("received, message", [
    (np.zeros(40, dtype=int), "stuck at 0"),
    (np.ones(40, dtype=int), "stuck at 1"),
    (np.r_[prbs7(39), 2], "not 0 or 1"),
    ([], "non-empty"),
])
def test_align_bad_stream(received, message):
    with pytest.raises(MeasureError, match=message):
        measure.align(received, prbs7(127))


# interleaving


def test_interleave_orders_by_instant():
    instants, bits = measure.interleave([0, 2, 4], [1, 0, 1], [1, 3, 5], [0, 0, 1])
    assert np.array_equal(bits, [1, 0, 0, 0, 1, 1])
    assert np.array_equal(instants, [0, 1, 2, 3, 4, 5])
    _, bits = measure.interleave([1, 3, 5], [1, 0, 1], [0, 2, 4], [0, 0, 1])
    assert np.array_equal(bits, [0, 1, 0, 0, 1, 1])


def test_interleave_sorts_each_half():
    _, bits = measure.interleave([4, 0, 6, 2], [1, 1, 0, 0], [3, 7, 1, 5], [1, 1, 0, 0])
    assert np.array_equal(bits, [1, 0, 0, 1, 1, 0, 0, 1])


@pytest.mark.parametrize("arguments, message", [
    (([0, 2], [1, 0], [1], [0, 1]), "odd instants has 1 values where 2"),
    (([0, 2], [1, 0], [1, 2], [0, 1]), "one instant"),
    (([0, 2], [1, 3], [1, 3], [0, 1]), "not 0 or 1"),
])
def test_interleave_bad_input(arguments, message):
    with pytest.raises(MeasureError, match=message):
        measure.interleave(*arguments)


# eye height


def test_eye_height_least_one_over_greatest_zero():
    samples = [0.18, 0.05, 0.20, 0.01, 0.21, 0.02]
    bits = [1, 0, 1, 0, 1, 0]
    assert measure.eye_height(samples, bits) == pytest.approx(0.13)
    assert measure.eye_height(samples[::-1], bits[::-1]) == pytest.approx(0.13)


def test_eye_height_closed_is_negative():
    assert measure.eye_height([0.10, 0.12, 0.2], [1, 0, 1]) == pytest.approx(-0.02)


@pytest.mark.parametrize("samples, bits, message", [
    ([0.2, 0.2], [1, 1], "all 1"),
    ([0.0, 0.0], [0, 0], "all 0"),
    ([0.2, 0.0, 0.1], [1, 0], "3 values where 2"),
    ([0.2, np.nan], [1, 0], "not finite"),
])
def test_eye_height_bad_input(samples, bits, message):
    with pytest.raises(MeasureError, match=message):
        measure.eye_height(samples, bits)


# eye centre and centring


def test_eye_centre_half_a_ui_from_crossings():
    crossings = 100 * PICO + UI * np.arange(20) + np.tile([-20, 20], 10) * PICO
    assert measure.eye_centre(crossings, UI) == pytest.approx(500 * PICO, abs=0.01 * PICO)


def test_eye_centre_across_the_wrap():
    crossings = UI * np.arange(10) + np.tile([-10, 10], 5) * PICO
    assert measure.eye_centre(crossings, UI) == pytest.approx(400 * PICO, abs=0.01 * PICO)


@pytest.mark.parametrize("crossings, ui, message", [
    (UI * np.arange(40) / 8, UI, "share no phase"),
    ([100 * PICO], UI, "two crossings"),
    ([100, 900], 800, "seconds"),
    ([100 * PICO, np.nan], UI, "not finite"),
])
def test_eye_centre_bad_input(crossings, ui, message):
    with pytest.raises(MeasureError, match=message):
        measure.eye_centre(crossings, ui)


def test_centring_worst_distance_in_ps():
    crossings = 100 * PICO + UI * np.arange(10)
    early_late = (np.array([470, 520]) + UI / PICO * np.array([3, 7])) * PICO
    assert measure.centring(early_late, crossings, UI) == pytest.approx(30, abs=0.01)
    assert measure.centring(early_late[::-1], crossings, UI) == pytest.approx(30, abs=0.01)
    assert measure.centring([450 * PICO], crossings, UI) == pytest.approx(50, abs=0.01)
    assert measure.centring([560 * PICO], crossings, UI) == pytest.approx(60, abs=0.01)


def test_centring_across_the_wrap():
    crossings = 380 * PICO + UI * np.arange(10)
    assert measure.centring([UI * 5 + 20 * PICO], crossings, UI) == pytest.approx(40, abs=0.01)


# energy


def test_energy_of_two_supplies():
    time = np.linspace(0, 10e-9, 11)
    supplies = [(1.8, np.full(11, 1e-3)), (np.full(11, 0.45), 2e-3)]
    assert measure.energy_per_bit(time, supplies, 0, 10e-9, 10) == pytest.approx(2.7e-12, rel=1e-9)


def test_energy_window_between_samples():
    time = np.array([0, 4e-9, 10e-9])
    current = np.array([0, 4e-3, 10e-3])
    energy = measure.energy_per_bit(time, [(1.0, current)], 1e-9, 3e-9, 2)
    assert energy == pytest.approx(0.5 * 1e6 * ((3e-9) ** 2 - (1e-9) ** 2) / 2, rel=1e-9)


@pytest.mark.parametrize("supplies, start, stop, bits, message", [
    ([(1.8, -1e-3)], 0, 1e-9, 1, "not positive"),
    ([(1.8, 0.0)], 0, 1e-9, 1, "not positive"),
    ([], 0, 1e-9, 1, "at least one supply"),
    ([(1.8, 1e-3)], 0, 3e-9, 1, "inside the run"),
    ([(1.8, 1e-3)], 1e-9, 0, 1, "inside the run"),
    ([(1.8, 1e-3)], 0, 1e-9, 0, "bit count"),
    ([(1.8, [1e-3, 1e-3])], 0, 1e-9, 1, "2 values where 3"),
    ([(1.8, [1e-3, np.nan, 1e-3])], 0, 1e-9, 1, "not finite"),
])
def test_energy_bad_input(supplies, start, stop, bits, message):
    with pytest.raises(MeasureError, match=message):
        measure.energy_per_bit([0, 1e-9, 2e-9], supplies, start, stop, bits)


# eye plot


def received_wave(count):
    time = np.arange(0, count * UI, 10 * PICO)
    levels = 0.22 * prbs7(count).astype(float)
    wave = np.interp(time, UI * np.arange(count), levels)
    return time, wave


def test_eye_plot_is_a_small_png(tmp_path):
    time, wave = received_wave(300)
    samples = 400 * PICO + UI * np.arange(10, 290)
    path = eye_plot(time, wave, UI, 8 * UI, tmp_path / "eye.png", samples=samples)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 80_000


def test_eye_plot_bad_input_leaves_no_file(tmp_path):
    time, wave = received_wave(40)
    wave[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        eye_plot(time, wave, UI, 0, tmp_path / "eye.png")
    with pytest.raises(MeasureError, match="fewer than two points"):
        eye_plot(time, np.nan_to_num(wave), UI, time[-1] + 1e-9, tmp_path / "eye.png")
    assert not (tmp_path / "eye.png").exists()


def test_a_frequency_table_needs_its_scale_named(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency s21\n1e6 0.9\n2e6 0.8\n")
    assert list(measure.read_table(path, scale="frequency")["s21"]) == [0.9, 0.8]
    with pytest.raises(measure.MeasureError, match="time"):
        measure.read_table(path)
