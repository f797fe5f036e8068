import pytest

from apulse import bench
from model import eye


def test_agreement_is_the_difference_over_the_transistor_figure():
    assert bench.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert bench.agreement_pct(100.0, 50.0) == pytest.approx(100.0)
    assert bench.agreement_pct(50.0, 100.0) == pytest.approx(50.0)


@pytest.mark.parametrize("closed", [0.0, -12.0])
def test_agreement_with_a_closed_transistor_eye_fails(closed):
    with pytest.raises(ValueError, match="closed"):
        bench.agreement_pct(80.0, closed)


@pytest.fixture
def fake_eye(monkeypatch):
    """Margins that depend on the point alone: the eye centre sits at 400 ps and each side is 0.4 UI wide."""
    def margins(parameters, point, threshold):
        shift = (point - 400.0) / 800.0
        return 0.4 + shift - threshold * 0.001, 0.4 - shift
    monkeypatch.setattr(eye, "margins", margins)
    monkeypatch.setattr(eye, "drift_margin", lambda parameters, point, threshold, drift: min(margins(parameters, point + drift, threshold)))


@pytest.mark.parametrize("points", [(440.0, 380.0), (380.0, 440.0)])
def test_the_worse_half_is_kept_on_each_side_in_either_order(fake_eye, points):
    found = bench.worst_margins(None, points, (0.0, 0.0), (0.0,))
    assert found["margin_left_ui"] == pytest.approx(0.375)
    assert found["margin_right_ui"] == pytest.approx(0.35)


@pytest.mark.parametrize("drifts", [(-80.0, 160.0), (160.0, -80.0)])
def test_the_drift_margin_is_the_worse_side_at_the_worse_drift(fake_eye, drifts):
    found = bench.worst_margins(None, (400.0,), (0.0,), drifts)
    assert found["drift_margin_ui"] == pytest.approx(0.2)


def test_a_threshold_counts_for_its_own_half(fake_eye):
    found = bench.worst_margins(None, (400.0, 400.0), (0.0, 100.0), (0.0,))
    assert found["margin_left_ui"] == pytest.approx(0.3)


def test_halves_and_thresholds_must_pair_up(fake_eye):
    with pytest.raises(ValueError):
        bench.worst_margins(None, (400.0, 400.0), (0.0,), (0.0,))


def test_block_decks_leave_out_the_runs_with_their_own_flow():
    decks = bench.block_decks()
    assert "pulse" in decks and "ring_lag" in decks
    assert not {"lane", "drift", "offset"} & set(decks)


def test_the_lane_runs_with_the_twin_bits_trained_codes(tmp_path, monkeypatch):
    from apulse import lane, logic

    class Parameters:
        aperture_ps = 81.0

    seen = {}
    monkeypatch.setattr(bench, "run_decks", lambda folder, header, netlist, names, ui_ps: {"ring_band": 2.0})
    monkeypatch.setattr(bench, "model_parameters", lambda folder, header, netlist, figures, ui_ps: Parameters())
    monkeypatch.setattr(bench, "own_netlist", lambda deck, folder: folder / "cells.spice")
    bits = [{"pair": 5, "delay": 20, "reference_even": 9, "reference_odd": 12, "status": 8}]
    bits += [{"pair": 1, "delay": 40, "reference_even": 1, "reference_odd": 2, "status": 8}] * 15
    monkeypatch.setattr(logic, "train", lambda parameters, folder: {"band": 3, "words": 2000, "train_us": 25.6, "bits": bits})

    def run(folder, header, netlist, chosen, aperture_ps, ui_ps):
        seen.update(chosen=chosen, aperture=aperture_ps)
        return {"errors": 0, "bits": 300, "eye_mv": 150.0}

    monkeypatch.setattr(lane, "run", run)
    monkeypatch.setattr(bench, "trained_point", lambda parameters, codes: ((400.0, 1200.0), (60.0, 62.0)))
    monkeypatch.setattr(eye, "eye_height_mv", lambda parameters, even, odd: 165.0)
    found = bench.run_lane(tmp_path, tmp_path / "header.spice", None)
    assert seen["chosen"] == {"band": 3, "pair": 5, "delay": 20, "iref_ua": 50, "reference_even": 9, "reference_odd": 12}
    assert seen["aperture"] == 81.0
    assert found["agree_pct"] == pytest.approx(10.0)
    assert found["twin_pair"] == 5
