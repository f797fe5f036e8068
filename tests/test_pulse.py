import numpy as np
import pytest

import apulse.blocks  # noqa: F401
from apulse import measure, post_pulse

VDD = 1.8
START = 1.03e-9
PEAKS = {"victim": 0.150, "first": -0.008, "second": 0.005, "short": 0.190}
PEAK_AT = {"victim": 450e-12, "first": 380e-12, "second": 520e-12, "short": 300e-12}


def pulse(time, height, at):
    """A smooth pulse that starts at 0 and has its peak of the given height at `at`."""
    shape = (time / at) ** 2 * np.exp(2 * (1 - time / at))
    return np.where(time > 0, height * shape, 0.0)


def ramp(time, crossings, edge=40e-12):
    """A logic input that crosses half the supply at each instant in turn, rising first."""
    wave = np.zeros_like(time)
    for index, instant in enumerate(crossings):
        step = np.clip((time - instant) / edge + 0.5, 0, 1)
        wave += step if index % 2 == 0 else -step
    return VDD * wave


def clock_pad(time, delay, period=1.6e-9, low=0.0, high=0.2, edge=60e-12):
    """A square pad wave whose rising crossings of its mean fall at START + delay + k * period."""
    phase = (time - START - delay + period / 4) % period - period / 4
    return low + (high - low) * np.clip(np.minimum(phase, period / 2 - phase) / edge + 0.5, 0, 1)


def table(shifts=None, scale=1.0, quiet=0.002, end=9.0e-9, clock_delay=300e-12, bits=1, step=None):
    """A run of the pulse deck with known answers; the grid is uneven, as ngspice writes it."""
    shifts = shifts or {}
    if step is None:
        time = np.cumsum(np.tile([1.1e-12, 1.7e-12, 2.3e-12], int(end / 5.1e-12) + 1))
        time = np.concatenate([[0.0], time[time <= end]])
    else:
        time = np.arange(0, end, step)
    columns = {"time": time, "v(vddb)": np.full_like(time, VDD)}
    for name in post_pulse.PULSES:
        start = START + shifts.get(name, 0.0)
        edges = [START + 1.6e-9 * k + offset for k in range(bits) for offset in (0, 0.8e-9)]
        columns[f"v({name}_d)"] = ramp(time, [edge + shifts.get(name, 0.0) for edge in edges])
        columns[f"v({name}_pad)"] = quiet + scale * pulse(time - start, PEAKS[name], PEAK_AT[name])
    clock_edges = [START + 0.8e-9 * k for k in range(int((end - START) / 0.8e-9) + 1)]
    columns["v(clock_d)"] = ramp(time, clock_edges)
    columns["v(clock_pad)"] = np.where(time > START, clock_pad(time, clock_delay), 0.0)
    return columns


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = "\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows])
    (folder / "pulse.txt").write_text(text + "\n")


def test_known_pulses_on_one_grid(tmp_path):
    write(tmp_path, table())
    found = post_pulse.read_pulses(tmp_path)
    assert set(found) == {"time", "victim", "first", "second", "short"}
    time = found["time"]
    assert time[0] == 0
    assert np.allclose(np.diff(time), post_pulse.STEP)
    assert time[-1] == pytest.approx(post_pulse.RECORD)
    for name in post_pulse.PULSES:
        assert found[name].shape == time.shape
        expected = pulse(time, PEAKS[name], PEAK_AT[name])
        assert np.max(np.abs(found[name] - expected)) < 2e-3 * abs(PEAKS[name])
    assert time[np.argmax(found["victim"])] == pytest.approx(450e-12, abs=3e-12)
    assert time[np.argmin(found["first"])] == pytest.approx(380e-12, abs=3e-12)
    assert found["first"].min() == pytest.approx(-0.008, rel=1e-3)
    assert found["short"].max() == pytest.approx(0.190, rel=1e-3)


def test_each_pulse_starts_at_its_own_driver_input(tmp_path):
    write(tmp_path, table(shifts={"second": 100e-12, "victim": -37e-12}))
    found = post_pulse.read_pulses(tmp_path)
    assert found["time"][np.argmax(found["second"])] == pytest.approx(520e-12, abs=3e-12)
    assert found["time"][np.argmax(found["victim"])] == pytest.approx(450e-12, abs=3e-12)


def test_figures_of_a_known_run(tmp_path):
    write(tmp_path, table(scale=0.5, quiet=0.0031, clock_delay=287e-12))
    figures = post_pulse.pulse_figures(tmp_path, {})
    assert figures["pulse_low_mv"] == pytest.approx(3.1, abs=1e-6)
    assert figures["pulse_peak_mv"] == pytest.approx(75.0, rel=1e-3)
    assert figures["clock_pad_ps"] == pytest.approx(287.0, abs=0.5)


def test_clock_pad_follows_the_rising_edge(tmp_path):
    # a pad that falls after each rising input edge crosses upward half a period later
    columns = table(clock_delay=300e-12 + 0.8e-9)
    write(tmp_path, columns)
    assert post_pulse.pulse_figures(tmp_path, {})["clock_pad_ps"] == pytest.approx(1100.0, abs=0.5)


def test_clock_pad_delay_of_known_waves():
    time = np.arange(0, 9e-9, 1e-12)
    drive = ramp(time, [START + 0.8e-9 * k for k in range(10)])
    for delay in (210e-12, 640e-12):
        pad = np.where(time > START, clock_pad(time, delay), 0.0)
        assert post_pulse.clock_pad_delay(time, drive, pad, VDD / 2) == pytest.approx(delay, abs=0.5e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        post_pulse.read_pulses(tmp_path)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, table())
    lines = (tmp_path / "pulse.txt").read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 2)
    (tmp_path / "pulse.txt").write_text("\n".join(lines))
    with pytest.raises(measure.MeasureError, match="not numbers"):
        post_pulse.read_pulses(tmp_path)


def test_missing_column_fails(tmp_path):
    columns = table()
    del columns["v(second_pad)"]
    write(tmp_path, columns)
    with pytest.raises(measure.MeasureError, match=r"no column v\(second_pad\)"):
        post_pulse.read_pulses(tmp_path)


def test_short_record_fails(tmp_path):
    write(tmp_path, table(end=7.5e-9))
    with pytest.raises(post_pulse.PulseError, match="before the"):
        post_pulse.read_pulses(tmp_path)


def test_tail_that_has_not_died_fails(tmp_path):
    columns = table()
    time = columns["time"]
    columns["v(first_pad)"] = columns["v(first_pad)"] + np.where(time > START, 0.004, 0.0)
    write(tmp_path, columns)
    with pytest.raises(post_pulse.PulseError, match="first pulse is still"):
        post_pulse.read_pulses(tmp_path)


def test_two_bits_fail(tmp_path):
    write(tmp_path, table(bits=2))
    with pytest.raises(post_pulse.PulseError, match="one bit crosses once"):
        post_pulse.read_pulses(tmp_path)


def test_inverted_victim_fails(tmp_path):
    write(tmp_path, table(scale=-1.0))
    with pytest.raises(post_pulse.PulseError, match="further below"):
        post_pulse.read_pulses(tmp_path)


def test_inverted_driver_input_fails(tmp_path):
    columns = table()
    columns["v(victim_d)"] = VDD - columns["v(victim_d)"]
    write(tmp_path, columns)
    with pytest.raises(post_pulse.PulseError, match="long, not one UI"):
        post_pulse.read_pulses(tmp_path)
