import numpy as np
import pytest

from apulse import bench, delay_settled


def curve(step=9.0, start=1000.0):
    rise = start + step * np.arange(64)
    return rise, rise - 12.0 - 0.5 * np.arange(64), rise + 0.8


def log(rise, fall, odd, energy=0.85):
    lines = ["some ngspice output", f"dly_pj = {energy}"]
    lines += [f"delay_curve {code} {r:.4f} {f:.4f} {o:.4f}" for code, (r, f, o) in enumerate(zip(rise, fall, odd))]
    return "\n".join(lines) + "\n"


def test_a_curve_against_itself_differs_by_nothing():
    found = delay_settled.differences(curve(), curve())
    assert all(found[f"{name}_largest_ps"] == 0 and found[f"{name}_rms_ps"] == 0 for name in delay_settled.COLUMNS)
    assert all(found[f"difference_{name}"] == 0 for name in delay_settled.ROW_FIGURES)
    assert delay_settled.agrees(found)


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_a_shifted_curve_reads_its_shift(shift):
    settled = curve()
    found = delay_settled.differences([values + shift for values in settled], settled)
    for name in delay_settled.COLUMNS:
        assert found[f"{name}_largest_ps"] == pytest.approx(shift)
        assert found[f"{name}_rms_ps"] == pytest.approx(3.0)
    # a shift of the whole curve moves no step, span or mismatch
    assert all(found[f"difference_{name}"] == pytest.approx(0) for name in delay_settled.ROW_FIGURES)
    assert not delay_settled.agrees(found)


def test_each_column_is_read_from_its_own_curve():
    rise, fall, odd = curve()
    found = delay_settled.differences((rise, fall + 2.0, odd - 4.0), (rise, fall, odd))
    assert found["rise_largest_ps"] == 0
    assert found["fall_largest_ps"] == pytest.approx(2.0)
    assert found["odd_largest_ps"] == pytest.approx(-4.0)


@pytest.mark.parametrize("small, large", [(5, 40), (40, 5)])
def test_the_largest_difference_in_both_orders(small, large):
    settled = curve()
    rise = settled[0].copy()
    rise[small] += 2.0
    rise[large] -= 5.0
    found = delay_settled.differences((rise, *settled[1:]), settled)
    assert found["rise_largest_ps"] == pytest.approx(-5.0)
    assert found["rise_rms_ps"] == pytest.approx(np.sqrt((4 + 25) / 64))
    assert found["codes"]["rise"][small] == pytest.approx(2.0)


def test_a_halved_step_shows_in_the_row_figures():
    found = delay_settled.differences(curve(step=4.5), curve())
    assert found["stepped_dly_span_ps"] == pytest.approx(63 * 4.5)
    assert found["settled_dly_span_ps"] == pytest.approx(63 * 9.0)
    assert found["difference_dly_span_ps"] == pytest.approx(-63 * 4.5)
    assert found["difference_dly_step_min_ps"] == pytest.approx(-4.5)


def test_logs_are_read_and_compared(tmp_path):
    (tmp_path / "stepped.log").write_text(log(*[values + 0.5 for values in curve()], energy=0.804))
    (tmp_path / "settled.log").write_text(log(*curve(), energy=0.8))
    assert delay_settled.main(["--logs", str(tmp_path / "stepped.log"), str(tmp_path / "settled.log")]) == 0
    (stepped, _), (settled, _) = delay_settled.read(tmp_path / "stepped.log"), delay_settled.read(tmp_path / "settled.log")
    found = delay_settled.differences(stepped, settled)
    lines = delay_settled.report(found)
    assert "rise_largest_ps = 0.5" in lines and "delay_difference 17 0.500 0.500 0.500" in lines
    assert lines[-1] == "agree = 1"
    found["difference_dly_pct"] = delay_settled.energy_pct(0.88, 0.8)
    assert found["difference_dly_pct"] == pytest.approx(10.0)
    assert delay_settled.report(found)[-1] == "agree = 0"


@pytest.mark.parametrize("shift, agree", [(1.9, True), (2.1, False), (-2.1, False)])
def test_agreement_holds_to_the_tolerance_either_way(shift, agree):
    rise, fall, odd = curve()
    odd = odd.copy()
    odd[30] += shift
    assert delay_settled.agrees(delay_settled.differences((rise, fall, odd), curve())) == agree


def test_a_settled_run_without_energy_cannot_be_compared():
    with pytest.raises(ValueError, match="positive"):
        delay_settled.energy_pct(0.8, 0.0)


def test_a_missing_code_fails(tmp_path):
    text = "\n".join(line for line in log(*curve()).split("\n") if not line.startswith("delay_curve 17 "))
    (tmp_path / "stepped.log").write_text(text)
    with pytest.raises(ValueError, match="first 17"):
        delay_settled.read(tmp_path / "stepped.log")
    (tmp_path / "settled.log").write_text(log(*curve()))
    assert delay_settled.main(["--logs", str(tmp_path / "stepped.log"), str(tmp_path / "settled.log")]) == 1


def test_a_short_curve_fails():
    rise, fall, odd = curve()
    with pytest.raises(ValueError, match="64 codes"):
        delay_settled.differences((rise[:63], fall, odd), curve())


def test_a_log_without_energy_fails(tmp_path):
    text = "\n".join(line for line in log(*curve()).split("\n") if not line.startswith("dly_pj"))
    (tmp_path / "settled.log").write_text(text)
    with pytest.raises(ValueError, match="dly_pj"):
        delay_settled.read(tmp_path / "settled.log")


def test_the_decks_print_what_the_comparison_reads():
    for deck in (delay_settled.STEPPED, delay_settled.SETTLED):
        text = deck.read_text()
        assert "delay_curve $code $&rise_ps $&fall_ps $&odd_ps" in text and "dly_pj = $&energy" in text


def test_the_blocks_bench_does_not_run_the_reference():
    assert delay_settled.SETTLED.stem not in bench.block_decks() and "delay_line" in bench.block_decks()


def supply_log(delays):
    lines = ["some ngspice output"]
    lines += [f"delay_supply {supply} {code} {rise:.3f} {fall:.3f}" for (supply, code), (rise, fall) in delays.items()]
    return "\n".join(lines) + "\n"


def supply_delays(slope=100.0, step=15.0):
    return {(supply, code): (1000.0 + step * code + slope * (supply - 1.8), 990.0 + step * code)
            for supply in delay_settled.SUPPLIES for code in delay_settled.SUPPLY_CODES}


@pytest.mark.parametrize("slope", [200.0, -200.0])
def test_the_supply_move_reads_its_slope_and_sign(slope):
    moves = delay_settled.supply_moves(delay_settled.read_supply(supply_log(supply_delays(slope))))
    for code in delay_settled.SUPPLY_CODES:
        assert moves[f"dly_supply_move_c{code}_ps"] == pytest.approx(slope * 0.18, abs=0.01)
    assert moves["dly_rise_c32_1.71v_ps"] == pytest.approx(1000 + 15 * 32 - slope * 0.09, abs=0.01)


def test_the_supply_move_is_read_from_each_code_and_the_rising_edge():
    delays = supply_delays(slope=0.0)
    delays[(1.89, 63)] = (delays[(1.89, 63)][0] + 30.0, delays[(1.89, 63)][1] - 50.0)
    moves = delay_settled.supply_moves(delay_settled.read_supply(supply_log(delays)))
    assert moves["dly_supply_move_c63_ps"] == pytest.approx(30.0)
    assert moves["dly_supply_move_c0_ps"] == 0 and moves["dly_supply_move_c32_ps"] == 0


@pytest.mark.parametrize("line", ["delay_supply 1.89 63 1945.2", "delay_supply 1.89 63 1945.2 nan",
                                  "delay_supply 1.89 63 1945.2 fast"])
def test_a_garbled_supply_line_fails(line):
    delays = supply_delays()
    del delays[(1.89, 63)]
    with pytest.raises(ValueError):
        delay_settled.read_supply(supply_log(delays) + line + "\n")


def test_a_missing_supply_point_fails():
    delays = supply_delays()
    del delays[(1.71, 32)]
    with pytest.raises(ValueError, match="lacks 1 points"):
        delay_settled.read_supply(supply_log(delays))
    with pytest.raises(ValueError):
        delay_settled.read_supply("no figures at all\n")
