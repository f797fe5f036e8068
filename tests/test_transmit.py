import numpy as np
import pytest

from apulse import post_transmit as transmit

UI = transmit.UNIT_INTERVAL
STEP = 2e-12
SWING = 0.22
NAMES = ["v(pad)", "v(clock_pad)", *transmit.INPUTS]


def prbs7(count):
    state, bits = [1] * 7, []
    for _ in range(count):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return bits


def levels(time, edges, values, high, ramp=30e-12):
    """A waveform holding values[i] from edges[i], with linear ramps of the given width centred on each edge."""
    ideal = high * np.asarray(values)[np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)]
    width = int(round(ramp / STEP))
    padded = np.concatenate([np.full(width, ideal[0]), ideal, np.full(width, ideal[-1])])
    return np.convolve(padded, np.ones(width) / width, "same")[width:-width]


def waveforms(bits, delay=300e-12, extra_rise=0.0, clock_delay=300e-12, clock_high=UI, pad_bits=None):
    words = len(bits) // 8
    time = np.arange(0, transmit.FIRST_SLOT + len(bits) * UI + 0.5e-9, STEP)
    sent = np.array(bits).reshape(words, 8)
    word_edges = np.array([0.0] + [1.6e-9 + 6.4e-9 * n for n in range(1, words)])
    columns = {"time": time}
    for k in range(8):
        columns[f"v(d{k})"] = levels(time, word_edges, sent[:, k], 1.8)
    shown = list(bits if pad_bits is None else pad_bits)
    edges = transmit.FIRST_SLOT + delay + UI * np.arange(len(shown))
    rising = np.array([b == 1 and (i == 0 or shown[i - 1] == 0) for i, b in enumerate(shown)])
    edges = edges + extra_rise * rising
    columns["v(pad)"] = levels(time, np.concatenate([[0.0], edges]), [0, *shown], SWING)
    starts = transmit.FIRST_SLOT + clock_delay + 2 * UI * np.arange(len(bits) // 2)
    clock_edges = np.sort(np.concatenate([[0.0], starts, starts + clock_high]))
    clock_values = [0] + [1, 0] * (len(bits) // 2)
    columns["v(clock_pad)"] = levels(time, clock_edges, clock_values, SWING)
    return columns


def write(path, columns, names=NAMES):
    rows = np.column_stack([columns["time"], *[columns[name] for name in names]])
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_clean_pattern_has_no_errors_and_known_delays():
    figures = transmit.check_serialiser(waveforms(prbs7(32)))
    assert figures["tx_ser8_errors"] == 0
    assert figures["tx_ser8_bits"] == 32
    assert figures["tx_ser8_delay_ps"] == pytest.approx(300, abs=3)
    assert figures["tx_ser8_eye_mv"] == pytest.approx(220, abs=2)
    assert figures["tx_clock_skew_ps"] == pytest.approx(0, abs=3)
    assert figures["tx_clock_duty_ps"] == pytest.approx(0, abs=3)
    assert figures["tx_ser8_dcd_ps"] == pytest.approx(0, abs=3)


def test_each_wrong_bit_counts_once():
    bits = prbs7(32)
    for flips in ([5], [5, 17]):
        shown = list(bits)
        for index in flips:
            shown[index] ^= 1
        assert transmit.check_serialiser(waveforms(bits, pad_bits=shown))["tx_ser8_errors"] == len(flips)


def test_reversed_word_order_is_caught():
    bits = prbs7(32)
    reversed_words = [bit for n in range(4) for bit in bits[8 * n:8 * n + 8][::-1]]
    assert transmit.check_serialiser(waveforms(bits, pad_bits=reversed_words))["tx_ser8_errors"] > 8


def test_delay_follows_the_pad():
    early = transmit.check_serialiser(waveforms(prbs7(32), delay=150e-12, clock_delay=150e-12))
    late = transmit.check_serialiser(waveforms(prbs7(32), delay=600e-12, clock_delay=600e-12))
    assert early["tx_ser8_delay_ps"] == pytest.approx(150, abs=3)
    assert late["tx_ser8_delay_ps"] == pytest.approx(600, abs=3)
    assert early["tx_ser8_errors"] == late["tx_ser8_errors"] == 0


def test_clock_skew_and_duty_signs():
    leading = transmit.check_serialiser(waveforms(prbs7(32), clock_delay=260e-12))
    lagging = transmit.check_serialiser(waveforms(prbs7(32), clock_delay=340e-12))
    assert leading["tx_clock_skew_ps"] == pytest.approx(-40, abs=3)
    assert lagging["tx_clock_skew_ps"] == pytest.approx(40, abs=3)
    long_high = transmit.check_serialiser(waveforms(prbs7(32), clock_high=UI + 20e-12))
    short_high = transmit.check_serialiser(waveforms(prbs7(32), clock_high=UI - 20e-12))
    assert long_high["tx_clock_duty_ps"] == pytest.approx(20, abs=3)
    assert short_high["tx_clock_duty_ps"] == pytest.approx(-20, abs=3)


def test_inverted_clock_shows_a_whole_interval_of_skew():
    figures = transmit.check_serialiser(waveforms(prbs7(32), clock_delay=300e-12 + UI))
    assert abs(figures["tx_clock_skew_ps"]) == pytest.approx(800, abs=5)


def test_late_rising_edges_give_negative_dcd():
    figures = transmit.check_serialiser(waveforms(prbs7(32), extra_rise=20e-12))
    assert figures["tx_ser8_dcd_ps"] == pytest.approx(-20, abs=3)


def test_eye_takes_the_worst_sample_of_either_level():
    bits = prbs7(32)
    columns = waveforms(bits)
    moments = transmit.FIRST_SLOT + 300e-12 + (np.arange(32) + 0.5) * UI
    low, high = bits.index(0), bits.index(1)
    for index, shift in ((low, 0.05), (high, -0.03)):
        changed = dict(columns)
        pad = columns["v(pad)"].copy()
        pad[np.abs(columns["time"] - moments[index]) < 20e-12] += shift
        changed["v(pad)"] = pad
        assert transmit.check_serialiser(changed)["tx_ser8_eye_mv"] == pytest.approx(220 - abs(shift) * 1e3, abs=2)


def test_figures_from_a_written_run(tmp_path):
    write(tmp_path / "tx_ser8.data", waveforms(prbs7(32)))
    figures = transmit.tx_ser8_figures(tmp_path, {"tx_data_pj": 1.5, "tx_clock_pj": 2.0, "data_energy": 1e-10})
    assert figures["tx_ser8_errors"] == 0 and figures["tx_data_pj"] == 1.5 and "data_energy" not in figures


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        transmit.tx_ser8_figures(tmp_path, {"tx_data_pj": 1.5, "tx_clock_pj": 2.0})


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "tx_ser8.data"
    write(path, waveforms(prbs7(32)))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="not numbers"):
        transmit.tx_ser8_figures(tmp_path, {"tx_data_pj": 1.5, "tx_clock_pj": 2.0})


def test_missing_column_fails(tmp_path):
    write(tmp_path / "tx_ser8.data", waveforms(prbs7(32)), names=NAMES[:-1])
    with pytest.raises(ValueError, match="no column"):
        transmit.tx_ser8_figures(tmp_path, {"tx_data_pj": 1.5, "tx_clock_pj": 2.0})


def test_missing_energy_fails(tmp_path):
    write(tmp_path / "tx_ser8.data", waveforms(prbs7(32)))
    with pytest.raises(ValueError, match="tx_clock_pj"):
        transmit.tx_ser8_figures(tmp_path, {"tx_data_pj": 1.5})


def test_still_inputs_or_pad_fail():
    columns = waveforms(prbs7(32))
    still = dict(columns, **{name: np.full_like(columns["time"], 1.8) for name in transmit.INPUTS})
    with pytest.raises(ValueError, match="never change"):
        transmit.check_serialiser(still)
    flat = dict(columns, **{"v(pad)": np.zeros_like(columns["time"])})
    with pytest.raises(ValueError, match="never crosses"):
        transmit.check_serialiser(flat)


def test_driver_figures_are_filtered_and_complete():
    names = ["drv_high_ohm", "drv_low_ohm", "drv_ratio_high", "drv_ratio_low", "drv_rise_ps", "drv_fall_ps",
             "drv_delay_ps", "drv_dcd_ps", "drv_swing_mv"]
    values = {name: 1.0 for name in names} | {"level_low": 0.0}
    assert set(transmit.tx_driver_figures(None, values)) == set(names)
    with pytest.raises(ValueError, match="drv_fall_ps"):
        transmit.tx_driver_figures(None, {name: 1.0 for name in names if name != "drv_fall_ps"})
