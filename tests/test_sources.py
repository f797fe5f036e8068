import re

import numpy as np
import pytest

from apulse import prbs, sources


def held_bit(line, instant):
    """The bit a PWL source of the generator gives after its kit inverter, at an instant in ns."""
    points = re.findall(r"(\S+?)n? \{vdd\*(\d)\}", line.split("pwl(")[1])
    level = None
    for time, value in points:
        if float(time) <= instant:
            level = 1 - int(value)
    return level


def sources_by_name():
    return {line.split()[0]: line for line in sources.text().split("\n") if line.startswith("v")}


def test_committed_file_is_the_generators():
    assert sources.TARGET.read_text() == sources.text()


def test_each_word_holds_eight_successive_bits_d0_first():
    lines = sources_by_name()
    stream = prbs.prbs7(8 * 40)
    for n in range(1, 40):
        instant = sources.FIRST_WORD_CHANGE + sources.WORD_PERIOD * n + 1.0
        word = [held_bit(lines[f"vword{k}"], instant) for k in range(8)]
        assert word == list(stream[8 * n: 8 * n + 8])


def test_neighbours_are_the_stream_shifted():
    lines = sources_by_name()
    for name, shift in sources.NEIGHBOURS.items():
        bits = [held_bit(lines[f"v{name}"], sources.FIRST_SLOT + sources.NEIGHBOUR_LAG + sources.UNIT_INTERVAL * m + 0.4)
                for m in range(1, 200)]
        assert bits == list(prbs.prbs7(200, shift)[1:])
        assert bits != list(prbs.prbs7(200, shift + 1)[1:])


def test_an_empty_stream_fails():
    with pytest.raises(IndexError):
        sources.levels(np.array([], dtype=np.uint8), [])
