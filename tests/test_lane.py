import re

import numpy as np
import pytest

from apulse import lane, measure, plot_lane, prbs

UI = 800e-12
VDD = 1.8
STEP = 10e-12
BITS = 96
CPU = 120.0
# the runner's cost file of a lane run, with the process's CPU apart from its wall time
ACCOUNT = "cpu_s = 465.203\nwall_s = 900.5\nmemory_mb = 1500\n"


def square(time, rises, high):
    """A clock that crosses half swing upward at each rise and downward `high` seconds later, with 20 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises - 10e-12:
        wave += np.clip((time - rise) / 20e-12, 0, 1) - np.clip((time - rise - high) / 20e-12, 0, 1)
    return VDD * wave


def held(time, instants, values):
    """A digital output that takes values[i] 60 ps after instants[i] and holds it."""
    wave = np.zeros_like(time)
    for instant, value in zip(instants, values):
        wave = np.where(time >= instant + 60e-12, VDD * value, wave)
    return wave


def synthetic(late=0.0, shift=0, low_half=None, current=5e-3, flipped=None):
    """A lane table whose answers are known: PRBS7 at 0 to 150 mV with crossings at whole UIs,
    slicers late by `late` from the eye centre, and the same demux and divider timing as the circuit."""
    time = np.arange(0, (BITS + 2) * UI, STEP)
    bits = prbs.prbs7(BITS + 2, shift)
    level = np.interp(time, (np.arange(BITS + 2) * UI)[:, None].repeat(2, 1).ravel()[1:],
                      np.repeat(bits, 2)[:-1].astype(float))
    line = 0.15 * level
    if low_half is not None:
        phase = np.floor(time / UI).astype(int) % 2
        line = np.where((phase == (0 if low_half == "e" else 1)) & (line > 0.1), line - 0.02, line)
    table = {"time": time, "line": line, "clock_line": line, "supply": np.full_like(time, VDD),
             "supplyq": np.full_like(time, 0.45), "current": np.full_like(time, current),
             "currentq": np.full_like(time, 1e-3)}
    for half, first in (("e", 0), ("o", 1)):
        samples = np.arange(first, BITS, 2) * UI + UI / 2 + late
        table[f"ck{half}"] = square(time, samples, UI)
        decisions = bits[first:BITS:2].copy()
        if flipped is not None and half == "e":
            decisions[flipped] ^= 1
        for k in range(4):
            captures = samples[k::4] + UI
            table[f"ck{half}4_{k}"] = square(time, captures, 2 * UI)
            table[f"q{half}{k}"] = held(time, captures, decisions[k::4])
    return measure.Table(table, "synthetic")


@pytest.fixture(autouse=True)
def short_settle(monkeypatch):
    monkeypatch.setattr(lane, "SETTLE", 8e-9)


def test_clean_lane_gives_known_figures():
    found = lane.figures(synthetic(late=100e-12), 0.0, CPU)
    assert found["errors"] == 0
    assert found["bits"] > 70
    assert found["eye_mv"] == pytest.approx(150, abs=1)
    assert found["centre_ps"] == pytest.approx(100, abs=3)
    assert found["energy_pj"] == pytest.approx((VDD * 5e-3 + 0.45 * 1e-3) * UI * 1e12, rel=0.01)


@pytest.mark.parametrize("late", [-150e-12, 50e-12, 150e-12])
def test_centring_is_the_distance_either_side(late):
    assert lane.figures(synthetic(late=late), 0.0, CPU)["centre_ps"] == pytest.approx(abs(late) * 1e12, abs=3)


def test_an_early_sample_also_finds_the_shift_sign():
    early = lane.figures(synthetic(late=-120e-12), 0.0, CPU, detail=True)["shift_ps"]
    late = lane.figures(synthetic(late=120e-12), 0.0, CPU, detail=True)["shift_ps"]
    assert early == pytest.approx(-120, abs=3)
    assert late == pytest.approx(120, abs=3)


def test_a_wrong_decision_counts_once():
    assert lane.figures(synthetic(flipped=10), 0.0, CPU)["errors"] == 1


def test_any_starting_point_of_the_sequence_aligns():
    assert lane.figures(synthetic(shift=37), 0.0, CPU)["errors"] == 0


@pytest.mark.parametrize("half", ["e", "o"])
def test_eye_is_the_worse_half(half):
    assert lane.figures(synthetic(low_half=half), 0.0, CPU)["eye_mv"] == pytest.approx(130, abs=1)


@pytest.mark.parametrize("late", [-40e-12, 40e-12])
@pytest.mark.parametrize("aperture", [-25.0, 25.0])
def test_the_aperture_moves_the_sampling_instant_by_exactly_its_delay(late, aperture):
    table = synthetic(late=late)
    pins = lane.figures(table, 0.0, CPU, detail=True)
    moved = lane.figures(table, aperture, CPU, detail=True)
    assert moved["shift_ps"] - pins["shift_ps"] == pytest.approx(aperture, abs=1e-6)
    assert moved["centre_ps"] == pytest.approx(abs(pins["shift_ps"] + aperture), abs=0.5)
    assert moved["centre_ps"] - pins["centre_ps"] == pytest.approx(aperture if late > 0 else -aperture, abs=1e-6)
    assert moved["eye_mv"] == pins["eye_mv"]


def test_an_aperture_that_cancels_a_late_clock_centres_the_samples():
    centred = lane.figures(synthetic(late=0.0), 0.0, CPU)["centre_ps"]
    assert centred < 3
    assert lane.figures(synthetic(late=60e-12), -60.0, CPU)["centre_ps"] == pytest.approx(centred, abs=1e-6)


def test_an_aperture_into_the_next_bit_closes_the_eye():
    assert lane.figures(synthetic(late=0.0), 395.0, CPU)["eye_mv"] < 0


@pytest.mark.parametrize("aperture", [float("nan"), 400.0, -800.0, None, "fast"])
def test_an_aperture_that_is_no_delay_in_ps_fails(aperture):
    with pytest.raises(measure.MeasureError):
        lane.figures(synthetic(), aperture, CPU)


def test_cpu_time_per_bit_is_the_time_over_the_bits_compared():
    found = lane.figures(synthetic(), 0.0, CPU)
    assert found["cpu_s_per_bit"] == pytest.approx(CPU / found["bits"])
    assert lane.figures(synthetic(), 0.0, 2 * CPU)["cpu_s_per_bit"] == pytest.approx(2 * CPU / found["bits"])


@pytest.mark.parametrize("cpu", [0.0, -1.0, float("nan"), float("inf"), None, "465.2"])
def test_a_cpu_time_that_is_not_positive_fails(cpu):
    with pytest.raises(measure.MeasureError):
        lane.figures(synthetic(), 0.0, cpu)


def test_energy_doubles_with_the_current():
    one = lane.figures(synthetic(current=5e-3), 0.0, CPU)["energy_pj"]
    two = lane.figures(synthetic(current=10e-3), 0.0, CPU)["energy_pj"]
    assert two - one == pytest.approx(VDD * 5e-3 * UI * 1e12, rel=0.01)


def test_supply_current_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        lane.figures(synthetic(current=-20e-3), 0.0, CPU)


def test_a_missing_column_fails():
    table = synthetic()
    del table["qo2"]
    with pytest.raises(measure.MeasureError):
        lane.figures(table, 0.0, CPU)


def test_a_missing_run_gives_no_plot(tmp_path):
    assert plot_lane.main([str(tmp_path), "--output", str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()


def test_codes_outside_their_width_fail():
    with pytest.raises(ValueError):
        lane.code_parameters({"band": 4, "pair": 0, "delay": 0, "reference_even": 0, "reference_odd": 0, "iref_ua": 50})


def test_code_bits_are_written_least_significant_first():
    text = lane.code_parameters({"band": 1, "pair": 5, "delay": 33, "reference_even": 16, "reference_odd": 3, "iref_ua": 50})
    assert ".param sel0_bit=1" in text and ".param sel1_bit=0" in text and ".param sel2_bit=1" in text
    assert ".param dly0_bit=1" in text and ".param dly5_bit=1" in text and ".param dly1_bit=0" in text
    assert ".param codee4_bit=1" in text and ".param codeo1_bit=1" in text
    assert ".param iref=50u" in text


TRAINED = {"band": 2, "iref_ua": 50, "pair": 3, "delay": 33, "reference_even": 10, "reference_odd": 11}


def fake_ngspice(monkeypatch, table, log, cost=ACCOUNT):
    """Replaces the ngspice runner with one that writes the given table, log and cost file where the lane deck and
    the runner write them."""
    from apulse import ngspice

    names = list(table)

    def run(deck, folder, header, netlist):
        assert deck.name == "lane.sp"
        assert ".param band1_bit=1" in (folder / "codes.spice").read_text()
        rows = np.column_stack([table[name] for name in names])
        (folder / "lane.dat").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
        (folder / "lane.log").write_text(log)
        (folder / "lane.cost").write_text(cost)
        return {}

    monkeypatch.setattr(ngspice, "run", run)


def test_a_lane_run_reads_its_table_its_accounting_and_the_aperture(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, synthetic(late=30e-12), "Note: Simulation executed from .control section\n")
    found = lane.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", TRAINED, -20.0)
    assert found["errors"] == 0
    assert found["centre_ps"] == pytest.approx(10, abs=3)
    assert found["cpu_s_per_bit"] == pytest.approx(465.203 / found["bits"])


@pytest.mark.parametrize("cost", ["", "cpu_s = 465.203\n", "cpu_s = lots\nwall_s = 900.5\n"])
def test_a_lane_run_without_its_cpu_time_fails(tmp_path, monkeypatch, cost):
    from apulse import ngspice

    fake_ngspice(monkeypatch, synthetic(), "Note: Simulation executed from .control section\n", cost)
    with pytest.raises(ngspice.SimulationError, match="CPU"):
        lane.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", TRAINED, 0.0)


def test_a_lane_run_whose_starting_point_names_no_node_fails(tmp_path, monkeypatch):
    dropped = "Warning : IC on non-existent node - xlane.xclocks.xreceiver.mean, ignored\n"
    fake_ngspice(monkeypatch, synthetic(), dropped)
    with pytest.raises(measure.MeasureError, match="no longer"):
        lane.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", TRAINED, 0.0)


def joined(text):
    """Netlist lines with their continuation lines joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits():
    from apulse import ngspice

    found = {}
    for path in [*sorted((ngspice.ROOT / "cells").glob("*.spice")), *sorted((ngspice.ROOT / "lane").glob("*.spice"))]:
        body = None
        for line in joined(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                body = found.setdefault(words[1].lower(), [" ".join(words[2:])])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(line)
    return found


def node_exists(lines, path, cells):
    """True where the dotted node path names a net inside the instances it walks through."""
    *instances, node = path.lower().split(".")
    for instance in instances:
        match = [line for line in lines if line.split()[0].lower() == instance]
        if len(match) != 1:
            return False
        cell = [word for word in match[0].split() if "=" not in word][-1].lower()
        if cell not in cells:
            return False
        lines = cells[cell]
    return any(node in (word.lower() for word in line.split()) for line in lines)


def test_every_starting_point_names_a_node_of_the_cells():
    deck = joined(lane.DECK.read_text())
    nodes = [node for line in deck if line.lower().startswith(".ic") for node in re.findall(r"v\(([\w.]+)\)", line)]
    assert len(nodes) == 11
    cells = subcircuits()
    missing = [node for node in nodes if not node_exists(deck, node, cells)]
    assert not missing


def test_a_starting_point_on_a_renamed_node_is_seen():
    deck = joined(lane.DECK.read_text())
    cells = subcircuits()
    assert node_exists(deck, "xlane.xclocks.xring.core3", cells)
    assert not node_exists(deck, "xlane.xclocks.xring.core8", cells)
    assert not node_exists(deck, "xlane.xclocks.xrings.core3", cells)


@pytest.mark.parametrize("unit_interval, full_bits", [(0.8, 362), (0.625, 300)])
def test_the_bench_stop_compares_about_270_bits(unit_interval, full_bits):
    """Each rate stops with a margin over the rows' 254 bits, and well before the bits of its sources' full run."""
    from apulse import sources
    stop = lane.BENCH_STOP_NS[unit_interval * 1000]
    full = sources.STOP if unit_interval == sources.UNIT_INTERVAL else sources.FAST_STOP
    assert lane.stop_parameter(stop) == f".param stop_time={stop:g}n\n"
    # a run compares eight bits fewer than its unit intervals after the 40 ns of settling
    assert round((full - 40) / unit_interval) - 8 == full_bits
    assert 266 <= round((stop - 40) / unit_interval) - 8 <= 274
