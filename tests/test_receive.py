import numpy as np
import pytest

import apulse.blocks  # noqa: F401
from apulse import post_receive

STEP = 10e-12
UI = 0.8e-9
FIRST = 1e-9


def square(time, first, period=1.6e-9, high=0.8e-9):
    phase = (time - first) % period
    return np.where((time >= first) & (phase < high), 1.8, 0.0)


def waves(shift=0, flip=None, end=45e-9, delays=(0.95e-9, 0.95e-9)):
    """A receive slice that captures each decision 950 ps after its slicer edge, as the divider does, or after the
    even and odd halves' delays."""
    time = np.arange(0, end, STEP)
    sent = np.random.default_rng(3).integers(0, 2, 64)
    index = np.clip(((time - FIRST) // UI).astype(int), 0, 63)
    table = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(vddq)": np.full_like(time, 0.45),
             "v(stimulus)": 0.45 * sent[index]}
    for (half, (clock, first)), delay in zip({"e": ("cke", 1.4e-9), "o": ("cko", 2.2e-9)}.items(), delays):
        table[f"v({clock})"] = square(time, first)
        for k in range(4):
            start = first + delay + k * 1.6e-9
            table[f"v({clock}4_{k})"] = square(time, start, 6.4e-9, 3.2e-9)
            held = np.zeros_like(time)
            for capture in np.arange(start, end, 6.4e-9):
                decision = capture - delay - shift * 1.6e-9
                bit = sent[int((decision - FIRST) // UI)]
                if flip is not None and abs(capture - flip[1]) < 1e-12 and flip[0] == (half, k):
                    bit = 1 - bit
                held[time >= capture + 0.1e-9] = 1.8 * bit
            table[f"v(q{half}{k})"] = held
    return table


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_right_captures_have_no_error():
    errors, bits, earliest = post_receive.count_errors(waves())
    assert errors == 0
    assert 40 <= bits <= 60
    assert earliest == pytest.approx(0.95e-9, abs=STEP + 1e-12)


@pytest.mark.parametrize("delays", [(0.95e-9, 0.7e-9), (0.7e-9, 0.95e-9)])
def test_earliest_capture_of_either_half(delays):
    errors, _, earliest = post_receive.count_errors(waves(delays=delays))
    assert errors == 0
    assert earliest == pytest.approx(0.7e-9, abs=STEP + 1e-12)


def test_one_wrong_bit_is_counted_once():
    capture = 1.4e-9 + 0.95e-9 + 2 * 1.6e-9 + 6.4e-9
    assert post_receive.count_errors(waves(flip=(("e", 2), capture)))[0] == 1


def test_capture_of_the_previous_decision_is_caught():
    errors, bits, _ = post_receive.count_errors(waves(shift=1))
    assert errors > bits // 4


def test_file_round_trip(tmp_path):
    write(tmp_path / "captures.txt", waves())
    found = post_receive.demux_figures(tmp_path, {"rx_data_pj": 0.5, "q1": 1.0})
    assert found["demux_errors"] == 0 and found["rx_data_pj"] == 0.5 and "q1" not in found
    assert found["demux_capture_ps"] == pytest.approx(950, abs=11)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no waveform file"):
        post_receive.demux_figures(tmp_path, {"rx_data_pj": 0.5})


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "captures.txt", waves())
    text = (tmp_path / "captures.txt").read_text().split("\n")
    text[40] = text[40].replace("e", "x", 3)
    (tmp_path / "captures.txt").write_text("\n".join(text))
    with pytest.raises(ValueError, match="not numbers"):
        post_receive.demux_figures(tmp_path, {"rx_data_pj": 0.5})


def test_missing_vector_fails():
    table = waves()
    del table["v(qo3)"]
    with pytest.raises(ValueError, match="v\\(qo3\\)"):
        post_receive.count_errors(table)


def test_short_run_fails():
    with pytest.raises(ValueError, match="fewer than 32"):
        post_receive.count_errors(waves(end=20e-9))


SLICER_VALUES = {"slicer_ok_2mv": 1, "slicer_tcq_2mv_ps": 400, "slicer_tcq_50mv_ps": 300, "slicer_kick_mv": 2,
                 "slicer_pj": 0.28, "slicer_aperture_ps": 82.3, "slicer_aperture_rise_ps": 80.9,
                 "slicer_aperture_fall_ps": 83.7, "slicer_aperture_bracket": 1, "slicer_aperture_resolution_ps": 0.7,
                 "slicer_input_reset_ff": 2.1, "slicer_input_decided_ff": 5.4, "slicer_input_split": 1,
                 "rising_clock": 1.07e-9}


def test_slicer_figures_keep_the_aperture():
    found = post_receive.slicer_figures(None, SLICER_VALUES)
    assert found["slicer_aperture_ps"] == 82.3 and found["slicer_aperture_fall_ps"] == 83.7
    assert "rising_clock" not in found and "slicer_aperture_bracket" not in found


def test_missing_figure_fails():
    values = {name: value for name, value in SLICER_VALUES.items() if name != "slicer_pj"}
    with pytest.raises(ValueError, match="slicer_pj"):
        post_receive.slicer_figures(None, values)


def test_missing_aperture_fails():
    values = {name: value for name, value in SLICER_VALUES.items() if name != "slicer_aperture_ps"}
    with pytest.raises(ValueError, match="slicer_aperture_ps"):
        post_receive.slicer_figures(None, values)


def test_aperture_without_a_bracket_fails():
    with pytest.raises(ValueError, match="either side"):
        post_receive.slicer_figures(None, {**SLICER_VALUES, "slicer_aperture_bracket": 0})


@pytest.mark.parametrize("resolution", [2.5, 0, -1])
def test_aperture_search_left_wide_fails(resolution):
    with pytest.raises(ValueError, match="wide"):
        post_receive.slicer_figures(None, {**SLICER_VALUES, "slicer_aperture_resolution_ps": resolution})


@pytest.mark.parametrize("reset, decided", [(2.1, 5.4), (5.4, 2.1)])
def test_input_capacitance_is_the_larger_state(reset, decided):
    values = {**SLICER_VALUES, "slicer_input_reset_ff": reset, "slicer_input_decided_ff": decided}
    found = post_receive.slicer_figures(None, values)
    assert found["slicer_input_ff"] == 5.4
    assert "slicer_input_reset_ff" not in found and "slicer_input_split" not in found


def test_input_capacitance_of_an_undecided_latch_fails():
    with pytest.raises(ValueError, match="did not decide"):
        post_receive.slicer_figures(None, {**SLICER_VALUES, "slicer_input_split": 2e-5})


@pytest.mark.parametrize("name", ["slicer_input_reset_ff", "slicer_input_decided_ff"])
@pytest.mark.parametrize("value", [-3.0, 0.0, 5.4e-15, 5400.0, float("nan")])
def test_input_capacitance_out_of_femtofarads_fails(name, value):
    with pytest.raises(ValueError, match="positive femtofarads"):
        post_receive.slicer_figures(None, {**SLICER_VALUES, name: value})


def test_missing_input_capacitance_fails():
    values = {name: value for name, value in SLICER_VALUES.items() if name != "slicer_input_decided_ff"}
    with pytest.raises(ValueError, match="slicer_input_decided_ff"):
        post_receive.slicer_figures(None, values)
