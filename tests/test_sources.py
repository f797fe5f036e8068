import re
from pathlib import Path

import numpy as np
import pytest

from apulse import prbs, sources

GRID = 0.8
CLOCK_EDGE = 0.04
BENCHES = Path(sources.__file__).resolve().parent.parent / "benches"


def points(line):
    """(time in ns, level as a fraction of vdd) of each point of one generated stream's pwl of time."""
    return [(float(time), int(value)) for time, value in re.findall(r"([\d.]+)n?,([01])\b", line.split("pwl(time,")[1])]


def held_bit(line, instant):
    """The bit a stream of the generator gives after its kit inverter, at an instant in ns."""
    level = None
    for time, value in points(line):
        if time <= instant:
            level = 1 - value
    return level


def sources_by_name():
    return {line.split()[0]: line for line in sources.text().split("\n") if "pwl(" in line}


def on_grid(time):
    """True where an instant in ns is a multiple of the grid or one clock edge after one."""
    offset = time % GRID
    return min(offset, GRID - offset) < 1e-6 or abs(offset - CLOCK_EDGE) < 1e-6


def pulse_breakpoints(line, stop):
    """Corners of a PULSE source up to stop, in ns."""
    words = re.search(r"pulse\(([^)]*)\)", line)[1].split()
    delay, rise, fall, width, period = (float(word.rstrip("pn")) * (1e-3 if word.endswith("p") else 1) for word in words[2:7])
    corners = []
    for start in np.arange(delay, stop, period):
        corners += [start, start + rise, start + rise + width, start + rise + width + fall]
    return corners


def test_committed_file_is_the_generators():
    assert sources.TARGET.read_text() == sources.text()


def test_each_word_holds_eight_successive_bits_d0_first():
    lines = sources_by_name()
    stream = prbs.prbs7(8 * 40)
    for n in range(1, 40):
        instant = sources.FIRST_WORD_CHANGE + sources.WORD_PERIOD * n + 1.0
        word = [held_bit(lines[f"bword{k}"], instant) for k in range(8)]
        assert word == list(stream[8 * n: 8 * n + 8])


@pytest.mark.parametrize("name", list(sources.NEIGHBOURS))
def test_neighbour_bits_are_held_through_their_slots(name):
    """Bit m of a neighbour is on the mux input that passes it from the start to the end of slot m."""
    lines = sources_by_name()
    shift = sources.NEIGHBOURS[name]
    expected = prbs.prbs7(200, shift)
    for m in range(1, 199):
        start = sources.FIRST_SLOT + sources.UNIT_INTERVAL * m
        line = lines[f"b{name}_{'even' if m % 2 == 0 else 'odd'}"]
        held = [held_bit(line, start + offset) for offset in (0.001, 0.4, 0.799)]
        assert held == [expected[m]] * 3, m
    wrong = prbs.prbs7(200, shift + 1)
    assert [held_bit(lines[f"b{name}_even"], sources.FIRST_SLOT + 1.6 * j + 0.4) for j in range(1, 99)] != list(wrong[2:198:2])


def test_neighbour_inputs_change_only_while_the_mux_ignores_them():
    """The even input ramps while ck625 is high and the odd input while it is low, ck625 rising at multiples of 1.6 ns."""
    lines = sources_by_name()
    for name in sources.NEIGHBOURS:
        for half, phase in (("even", 0), ("odd", 1)):
            corners = [time for time, _ in points(lines[f"b{name}_{half}"])][1:]
            assert len(corners) > 100
            for start, end in zip(corners[::2], corners[1::2]):
                assert start / 0.8 == pytest.approx(round(start / 0.8), abs=1e-6)
                assert round(start / 0.8) % 2 == phase
                assert end - start == pytest.approx(0.8)


def clock_wave(line, time):
    """Volts of one generated bench clock at times in ns, with vdd = 1.8 V."""
    expression = line.split("v=", 1)[1].replace("vdd", "1.8").replace("pi", "np.pi").replace("tanh", "np.tanh")
    expression = re.sub(r"\bsin\(", "np.sin(", expression)
    expression = re.sub(r"(\d+(?:\.\d+)?)p\b", r"(\1e-3)", expression)
    expression = re.sub(r"(\d+(?:\.\d+)?)n\b", r"(\1)", expression)
    return eval(expression, {"np": np, "time": time})


def test_every_pwl_edge_is_on_the_grid():
    pwl = [line for line in sources.text().split("\n") if "pwl(" in line]
    assert len(pwl) == 12
    for line in pwl:
        assert all(on_grid(time) for time, _ in points(line)), line.split()[0]


def test_no_source_sets_a_breakpoint():
    """Every stream is a B source's pwl of time and every clock a smooth B source, so the run's steps never restart small."""
    elements = [line for line in sources.text().split("\n") if line and line[0] not in "*."]
    assert not [line.split()[0] for line in elements if line[0] not in "bx"]
    assert all("v=vdd*pwl(time, " in line or "tanh(" in line for line in elements if line[0] == "b")


def test_a_stream_is_read_back_as_written():
    line = sources.stream("word0", "raw0", sources.levels([1, 1, 0, 1], [0.0, 1.6, 8.0, 14.4]))
    assert line == "bword0 raw0 vss v=vdd*pwl(time, 0,0, 8.0000n,0, 8.0400n,1, 14.4000n,1, 14.4400n,0)"
    assert [held_bit(line, instant) for instant in (1.0, 9.0, 14.5)] == [1, 0, 1]


def test_the_lane_clocks_cross_where_the_transmitter_decks_pulses_do():
    """Each smooth clock crosses vdd/2 at the middle of each edge of the matching PULSE and rises from 10 to 90 % as fast."""
    pulses = {line.split()[0].removeprefix("vsource"): line
              for line in (BENCHES / "tx_sources.spice").read_text().split("\n") if line.startswith("vsource")}
    clocks = {line.split()[0].removeprefix("braw"): line for line in sources.text().split("\n") if line.startswith("braw")}
    assert set(clocks) == set(pulses) and len(clocks) == 6
    time = np.arange(0, 13.0, 1e-4)
    for name, line in clocks.items():
        wave = clock_wave(line, time)
        corners = pulse_breakpoints(pulses[name], 13.0)
        middles = sorted([(start + end) / 2 for start, end in zip(corners[0::2], corners[1::2])])
        above = wave >= 0.9
        crossings = time[np.flatnonzero(above[:-1] != above[1:])]
        assert crossings == pytest.approx(middles[:len(crossings)], abs=2e-4), name
        assert len(crossings) == len([middle for middle in middles if middle < 13.0 - 1e-3])
        rise = np.flatnonzero((wave[:-1] < 0.9) & (wave[1:] >= 0.9))[1]
        window = slice(rise - 500, rise + 500)
        low, high = np.interp([0.18, 1.62], wave[window], time[window])
        assert high - low == pytest.approx(0.032, abs=1e-3), name
    assert "pulse(" not in sources.text() and "pwl(" not in "\n".join(clocks.values())


def test_the_clock_check_sees_a_shifted_clock():
    line = sources.clock("625", 1.6, "+").replace("time-20p", "time-25p")
    time = np.arange(0, 2.0, 1e-4)
    above = clock_wave(line, time) >= 0.9
    crossing = time[np.flatnonzero(above[:-1] != above[1:])][0]
    assert crossing == pytest.approx(0.025, abs=2e-4)


def test_an_off_grid_edge_is_seen():
    assert on_grid(20.8) and on_grid(20.84)
    assert not on_grid(20.85) and not on_grid(21.1)


def test_an_empty_stream_fails():
    with pytest.raises(IndexError):
        sources.levels(np.array([], dtype=np.uint8), [])
