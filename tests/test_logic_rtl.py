import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from apulse import logic, prbs

CASES = Path(__file__).parent / "cases" / "logic"
MARKERS = (0xD48B, 0xC36B)


def simulate(tmp_path, bench, top, defines=(), sources=None):
    """Compile the logic with a bench (of tests/cases/logic unless a path) and run it; its printed lines."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    binary = tmp_path / f"{top}.vvp"
    sources = sources or logic.sources()
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", top, *[f"-D{define}" for define in defines],
               *map(str, sources), str(CASES / bench if isinstance(bench, str) else bench)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return ran.stdout.splitlines()


def stream_of(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=np.uint8)


def follows_prbs7(bits):
    return bool(np.all(bits[7:] == bits[1:-6] ^ bits[:-7]))


# transmit

@pytest.fixture(scope="module")
def transmitted(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("transmit"), "transmit_bench.sv", "transmit_bench", ["MARKER_AT=24"])
    words = [int(line.split()[1], 16) for line in lines if line.startswith("word")]
    groups = [(int(line.split()[1], 16), int(line.split()[2])) for line in lines if line.startswith("byte")]
    return words, groups


def test_the_generator_sends_prbs7_from_reset(transmitted):
    words, _ = transmitted
    first = next(index for index, word in enumerate(words) if word)
    sent = stream_of(words[first:first + 12])
    assert np.array_equal(sent, prbs.prbs7(sent.size))


def test_marker_frames_follow_the_request(transmitted):
    words, _ = transmitted
    start = words.index(MARKERS[0])
    frames = words[start:start + 24]
    assert frames == [MARKERS[0], 0, 0, 0, MARKERS[1], 0, 0, 0] * 3


def test_the_serialiser_sends_bits_7_to_0_first(transmitted):
    words, groups = transmitted
    # a byte read while the word clock is low opens a word
    opening = next(index for index, (_, high) in enumerate(groups) if not high and groups[index][0])
    pairs = [(groups[index][0] | groups[index + 1][0] << 8) for index in range(opening, opening + 16, 2)]
    assert all(high == 0 for _, high in groups[opening:opening + 16:2])
    start = words.index(pairs[0])
    assert pairs == words[start:start + 8]


# checker

@pytest.mark.parametrize("bit, half", [(4, "even"), (9, "odd")])
def test_the_checker_counts_a_planted_error(tmp_path, bit, half):
    lines = simulate(tmp_path, "check_bench.sv", "check_bench", ["FLIP=12", f"BIT={bit}", "SHIFT=0"])
    counts = np.array([[int(value) for value in line.split()[1:]] for line in lines if line.startswith("counts")])
    locked = counts[counts[:, 0] >= 8]
    assert locked[:, 1].sum() == 1
    even, odd = locked[:, 2].sum(), locked[:, 3].sum()
    assert (even, odd) == ((3, 0) if half == "even" else (0, 3))


def test_a_clean_stream_counts_nothing_after_lock(tmp_path):
    lines = simulate(tmp_path, "check_bench.sv", "check_bench", ["FLIP=1000", "BIT=0", "SHIFT=0"])
    counts = np.array([[int(value) for value in line.split()[1:]] for line in lines if line.startswith("counts")])
    locked = counts[counts[:, 0] >= 8]
    assert locked[:, 1:4].sum() == 0
    assert locked[:, 4].sum() + locked[:, 5].sum() == pytest.approx(8 * len(locked), rel=0.1)


@pytest.mark.parametrize("shift", [1, 2])
def test_the_neighbouring_eye_fails_the_locked_check(tmp_path, shift):
    lines = simulate(tmp_path, "check_bench.sv", "check_bench", ["FLIP=1000", "BIT=0", f"SHIFT={shift}"])
    counts = np.array([[int(value) for value in line.split()[1:]] for line in lines if line.startswith("counts")])
    locked = counts[counts[:, 0] >= 8]
    assert locked[:, 1].mean() > 4
    assert locked[:, 2:4].sum() == 0


# word order of the 1:2

@pytest.mark.parametrize("even_start", range(4))
@pytest.mark.parametrize("odd_start", range(4))
def test_one_odd_offset_reads_the_word_in_sampling_order(tmp_path, even_start, odd_start):
    lines = simulate(tmp_path, "gearbox_bench.sv", "gearbox_bench", [f"EVEN_START={even_start}", f"ODD_START={odd_start}"])
    words = {offset: [] for offset in range(5)}
    for line in lines:
        if line.startswith("word"):
            _, offset, value = line.split()
            words[int(offset)].append(int(value, 16))
    ordered = [offset for offset, found in words.items() if follows_prbs7(stream_of(found[4:]))]
    assert len(ordered) == 1
    assert 1 <= ordered[0] <= 4


# reset

def test_the_reset_bench_catches_a_flop_without_reset(tmp_path):
    copies = tmp_path / "rtl"
    copies.mkdir()
    for source in logic.sources():
        text = source.read_text()
        if source.name == "tx_serialiser.sv":
            text, count = re.subn(r"\n\s*data <= '0;", "", text)
            assert count == 1
        (copies / source.name).write_text(text)
    lines = simulate(tmp_path, logic.BENCH / "reset_bench.sv", "reset_bench", ["WORDS=100"],
                     sources=sorted(copies.glob("*.sv")))
    assert logic.parse_unknowns("\n".join(lines)) > 0


# registers

@pytest.mark.parametrize("bit", [0, 6, 15])
def test_codes_and_references_read_back_after_their_latency_and_keep_each_other(tmp_path, bit):
    lines = simulate(tmp_path, "register_bench.sv", "register_bench", [f"BIT={bit}"])
    clocks, reads = {}, []
    for line in lines:
        fields = line.split()
        if fields[0] == "clock":
            clocks[int(fields[1])] = (int(fields[3], 16), tuple(int(value) for value in fields[5:9]))
        elif fields[0] == "read":
            reads.append((int(fields[1], 16), int(fields[3])))
    latency = logic.read_latency(0x20)
    codes, references, moved = 6 | 17 << 3, 9 | 21 << 5, 2 | 40 << 3
    expected = [(0x20 + bit, codes), (0x30 + bit, references), (0x30 + bit, references), (0x20 + bit, moved)]
    assert [address for address, _ in reads] == [address for address, _ in expected]
    # bit b's value comes along the chain's last 16 - b slices, so it arrives b clocks before the latency
    for (_, at), (_, value) in zip(reads, expected):
        assert clocks[at + latency - bit - 1][0] == 0
        assert all(clocks[clock][0] == value for clock in range(at + latency - bit, at + latency + 1))
    pairs = [clocks[clock][1][0] for clock in sorted(clocks)]
    assert max(abs(later - earlier) for earlier, later in zip(pairs, pairs[1:])) == 1
    assert clocks[max(clocks)][1] == (2, 40, 9, 21)
