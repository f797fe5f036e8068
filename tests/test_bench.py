import io
import threading

import pytest

from apulse import bench, ngspice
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
    assert not {"lane", "drift", "offset", "ring"} & set(decks)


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

    def run(folder, header, netlist, chosen, aperture_ps, ui_ps, stop_ns=None):
        seen.update(chosen=chosen, aperture=aperture_ps, stop=stop_ns)
        return {"errors": 0, "bits": 300, "eye_mv": 150.0}

    monkeypatch.setattr(lane, "run", run)
    monkeypatch.setattr(bench, "trained_point", lambda parameters, codes: ((400.0, 1200.0), (60.0, 62.0)))
    monkeypatch.setattr(eye, "eye_height_mv", lambda parameters, even, odd: 165.0)
    found = bench.run_lane(tmp_path, tmp_path / "header.spice", None)
    assert seen["chosen"] == {"band": 3, "pair": 5, "delay": 20, "iref_ua": 50, "reference_even": 9, "reference_odd": 12}
    assert seen["aperture"] == 81.0
    assert seen["stop"] == 263.0
    assert found["agree_pct"] == pytest.approx(10.0)
    assert found["twin_pair"] == 5


def test_the_pool_takes_a_lower_rank_first():
    started, gate = [], threading.Event()
    pool = bench.Pool(1)
    pool.submit(0, gate.wait)
    runs = [pool.submit(rank, started.append, name) for rank, name in ((3, "later"), (1, "sooner"), (-1, "first"))]
    gate.set()
    bench.gather(pool, runs)
    pool.shutdown()
    assert started == ["first", "sooner", "later"]


def test_a_failed_run_cancels_the_queue_and_raises():
    started = []

    def fail():
        raise ngspice.SimulationError("ring_lag: timestep too small")

    pool = bench.Pool(1)
    runs = [pool.submit(0, fail), pool.submit(1, started.append, "delay_line")]
    with pytest.raises(ngspice.SimulationError, match="timestep"):
        bench.gather(pool, runs)
    assert started == [] and runs[1].cancelled()


def test_decks_keep_their_figures_in_the_order_asked_and_the_latency_starts_after_ring_lag(tmp_path, monkeypatch):
    order = []

    def run_deck(folder, header, netlist, name, ui_ps):
        order.append(name)
        return {f"{name}_ps": 1.0, "shared": len(order)} | ({"ring_band": 2.0} if name == "ring_lag" else {})

    def run_latency(folder, header, netlist, band, ui_ps):
        order.append("latency")
        return {"path_latency_ps": band}

    monkeypatch.setenv("APULSE_JOBS", "1")
    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "run_latency", run_latency)
    found = bench.run_decks(tmp_path, None, None, ["tx_ser8", "ring_lag", "delay_line"])
    assert order == ["ring_lag", "latency", "delay_line", "tx_ser8"]
    assert list(found) == ["tx_ser8_ps", "shared", "ring_lag_ps", "ring_band", "delay_line_ps"]
    assert found["shared"] == 3
    assert bench.STARTED.pop((tmp_path / "latency").resolve()).result() == {"path_latency_ps": 2.0}


@pytest.mark.parametrize("setting", ["0", "two", "-1", ""])
def test_a_bad_job_count_fails(monkeypatch, setting):
    monkeypatch.setenv("APULSE_JOBS", setting)
    with pytest.raises(ValueError, match="APULSE_JOBS"):
        bench.jobs()


def test_costs_add_up_every_run_but_the_benchs_own_process(tmp_path):
    (tmp_path / "ring_lag").mkdir()
    (tmp_path / "ring_lag" / "ring_lag.cost").write_text("cpu_s = 30\nwall_s = 32\n")
    (tmp_path / "pulse").mkdir()
    (tmp_path / "pulse" / "pulse.cost").write_text("cpu_s = 20\nwall_s = 21\n")
    (tmp_path / "bench.cost").write_text("cpu_s = 70\n")
    lines = io.StringIO()
    bench.print_costs(tmp_path, lines)
    assert "cost pulse/pulse: 20.0 CPU s, 21.0 s" in lines.getvalue()
    assert "bench" not in lines.getvalue().split("cost of")[0]
    assert lines.getvalue().rstrip().endswith("own runs: 50.0 CPU s, 53.0 s of runs")


def test_a_cost_file_without_its_times_fails(tmp_path):
    (tmp_path / "pulse").mkdir()
    (tmp_path / "pulse" / "pulse.cost").write_text("cpu_s = 20\n")
    with pytest.raises(ngspice.SimulationError):
        bench.print_costs(tmp_path, io.StringIO())


def test_decks_run_alone_start_no_latency(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_deck", lambda folder, header, netlist, name, ui_ps: {"ring_band": 1.0})
    monkeypatch.setattr(bench, "run_latency", lambda *args: pytest.fail("the latency ran"))
    assert bench.run_blocks(tmp_path, None, None, {"tx_ser8"}) == {"ring_band": 1.0}
    assert (tmp_path / "latency").resolve() not in bench.STARTED


def test_the_blocks_bench_runs_the_lag_deck_at_each_end_of_the_supply_range(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    asked = []

    def run_deck(folder, header, netlist, name, ui_ps, supply=None):
        asked.append((name, supply))
        return {} if supply else {"ring_band": 1.0}

    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "run_latency", lambda *args: pytest.fail("the latency ran"))
    monkeypatch.setattr("apulse.post_clocking.supply_figures",
                        lambda runs, ui_ps: {"supply_drift_ps": 850.0, "runs": [runs[s].name for s in sorted(runs)]})
    found = bench.run_blocks(tmp_path, tmp_path / "header.spice", None, {"ring_lag"})
    assert sorted(asked, key=str) == [("ring_lag", 1.71), ("ring_lag", 1.89), ("ring_lag", None)]
    assert found == {"ring_band": 1.0, "supply_drift_ps": 850.0, "runs": ["ring_lag_1v71", "ring_lag", "ring_lag_1v89"]}


def test_the_lane_bench_runs_the_lag_deck_at_the_corners_supply_alone(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(bench, "run_deck", lambda folder, header, netlist, name, ui_ps, supply=None: asked.append(supply) or {})
    bench.run_decks(tmp_path, None, None, ["ring_lag"], latency=False)
    assert asked == [None]


def statuses(*values):
    return {"bits": [{"status": value} for value in values]}


def test_trained_bits_counts_status_8_and_names_the_others():
    stream = io.StringIO()
    assert bench.trained_bits(statuses(*[8] * 16), stream) == 16 and stream.getvalue() == ""
    assert bench.trained_bits(statuses(8, 11, *[8] * 13, 13), stream) == 14
    assert stream.getvalue().splitlines() == ["bit 1 timed out in edges", "bit 15 timed out in reference"]
    assert bench.trained_bits(statuses(*[0] * 16), io.StringIO()) == 0


@pytest.mark.parametrize("bits", [statuses(*[8] * 15), statuses(*[8] * 15, 16), statuses(*[8] * 15, None),
                                  {"bits": [{}] * 16}])
def test_trained_bits_of_a_garbled_result_fails(bits):
    with pytest.raises((ValueError, RuntimeError, KeyError)):
        bench.trained_bits(bits, io.StringIO())


def references(even, odd):
    return {"reference_even": even, "reference_odd": odd}


@pytest.mark.parametrize("even, odd, expected", [(15, 16, 1.5), (16, 15, 1.5), (12, 17, 10.5), (17, 12, 10.5),
                                                 (20, 14, 13.5), (14, 20, 13.5), (0, 31, 46.5)])
def test_ladder_centring_is_the_larger_distance_from_the_middle_in_either_order(even, odd, expected):
    from model_cases import clean
    # clean() has a 3 mV ladder whose middle, between codes 15 and 16, sits at 75 mV
    assert bench.ladder_centring_mv(clean(), references(even, odd)) == pytest.approx(expected)


def test_ladder_centring_follows_the_ladders_own_middle_and_step():
    from model_cases import clean
    # code 18 lies two and a half steps above the middle wherever code 0 sits
    assert bench.ladder_centring_mv(clean(ladder_low_mv=75.0 - 15.5 * 3.0 + 6.0), references(18, 18)) == pytest.approx(7.5)
    assert bench.ladder_centring_mv(clean(ladder_step_mv=6.0, ladder_low_mv=75.0 - 15.5 * 6.0), references(18, 18)) == pytest.approx(15.0)


@pytest.mark.parametrize("codes", [references(32, 15), references(15, -1), {"reference_even": 15}])
def test_ladder_centring_of_a_garbled_code_fails(codes):
    from model_cases import clean
    with pytest.raises((ValueError, KeyError)):
        bench.ladder_centring_mv(clean(), codes)


def test_a_run_folder_without_its_runs_gives_no_parameters(tmp_path):
    with pytest.raises(ValueError, match="latency"):
        bench.run_parameters(tmp_path)
    (tmp_path / "latency").mkdir()
    (tmp_path / "latency" / "drift.txt").write_text("")
    with pytest.raises(ValueError):
        bench.run_parameters(tmp_path)


def test_reading_a_deck_that_the_folder_lacks_fails(tmp_path):
    with pytest.raises(ValueError, match="no pulse run"):
        bench.read_decks(tmp_path, ("pulse",))
