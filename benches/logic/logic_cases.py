import bisect
import dataclasses
import json
import os
import pickle
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from apulse import logic
from model import link

BITS = logic.BITS
# the bench's own route delay, so that the sent stream is known well ahead of every decision and of the
# bits the neighbours send up to 85 bits ahead of it
DELAY_PS = 100000
LOOK_PS = 16000
PERIODS = 12
FEED = PERIODS * 54 + 4
ORIGIN_PS = 20000
DIVIDER_PS = 300
RESET_WORDS = 6
TRAINING_LIMIT = 8000
RECORD_WORDS = 32
REFERENCE_STEP = logic.STEPS.index("reference")
EDGES_STEP = logic.STEPS.index("edges")
ALL = (1 << 16) - 1

CONTROL, WORDS, BAND = 0x00, 0x01, 0x02
SCAN_SELECT, SCAN_PAIRS, SCAN_CODES, SCAN_REFERENCES, SCAN_STEPS, SCAN_WINDOW, SCAN_POINT, SCAN_COUNT = range(3, 11)
STATUS, CODES, REFERENCES, ERRORS = 0x10, 0x20, 0x30, 0x40


class BenchError(RuntimeError):
    pass


class Link:
    """The model's sixteen bits around the logic: sent streams from the transmit logic, slicer clocks
    and demux words from the model's instants and decisions, and the ring's lag flag."""

    def __init__(self, dut, parameters, bits, seed):
        self.dut = dut
        self.parameters = parameters
        # slicer clock periods of the parameters' rate, and eight of them a word, 1.6 ns and 12.8 ns at 1.25 Gb/s
        self.period_ps = parameters.period_ps
        self.half_ps = parameters.ui_ps
        self.bits = bits
        random = np.random.default_rng(seed)
        self.states = random.integers(0, 4, (BITS, 2))
        self.word_phase = int(random.integers(0, 8))
        self.ring = link.Ring(parameters, seed)
        self.sent = np.zeros((BITS, 1 << 20), np.uint8)
        self.known = 0
        self.latest = None
        self.word_starts = []
        self.next_period = [None] * BITS
        self.last_capture = np.zeros((BITS, 2))
        self.pairs = [0] * BITS
        self.wraps = []
        self.lost = 0
        self.cycles = 0
        self.recording = None
        self.strobe = 0

    async def start(self):
        dut = self.dut
        parameters = self.parameters
        word_first = (ORIGIN_PS + DELAY_PS + self.word_phase * self.period_ps + parameters.clock_pad_ps
                      + parameters.latency_ps + DIVIDER_PS)
        dut.transmit_first.value = ORIGIN_PS
        dut.word_half.value = int(round(4 * self.period_ps))
        dut.transmit_half.value = int(round(2 * self.period_ps))
        dut.word_first.value = int(round(word_first))
        dut.reset.value = 1
        dut.lag.value = 1
        dut.go.value = 1
        self.start_ps = get_sim_time("ps")
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.receive())
        for _ in range(RESET_WORDS):
            await RisingEdge(dut.word_clock)
        dut.reset.value = 0
        for _ in range(RESET_WORDS):
            await RisingEdge(dut.word_clock)

    # bits 7:0 of a word leave in the group after the shared edge of both transmit clocks
    async def transmit(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.tx_clock)
            data = int(dut.tx_data.value)
            high = int(dut.tx_word_clock.value)
            groups = np.array([(data >> (8 * b)) & 0xFF for b in range(BITS)], dtype=np.uint8)
            self.sent[:, self.known:self.known + 8] = np.unpackbits(groups[:, None], axis=1, bitorder="little")
            if not high:
                self.word_starts.append(self.known)
            self.known += 8

    def sent_words(self, bit):
        """Every whole word sent on a bit, first bit out in bit 0."""
        weights = 1 << np.arange(16)
        return [int(self.sent[bit, start:start + 16] @ weights) for start in self.word_starts
                if start + 16 <= self.known]

    def sent_count(self):
        return bisect.bisect_right(self.word_starts, self.known - 16)

    def codes(self):
        dut = self.dut
        pairs, delays = int(dut.pair.value), int(dut.delay.value)
        evens, odds = int(dut.reference_even.value), int(dut.reference_odd.value)
        return [((pairs >> 3 * b) & 7, (delays >> 6 * b) & 63, (evens >> 5 * b) & 31, (odds >> 5 * b) & 31)
                for b in range(BITS)]

    def periods(self, bit, pair, code, now):
        """Periods from the next one whose even capture falls before now + LOOK_PS, and their captures."""
        even, odd = self.bits[bit].instants_ps(pair, code)
        base = ORIGIN_PS + DELAY_PS + self.half_ps
        first = self.next_period[bit]
        # the slicer clocks start with the first period still ahead
        if first is None:
            first = max(0, int(np.ceil((now + 1000 - base - min(even, odd)) / self.period_ps)))
        count = 0
        while count < PERIODS and base + (first + count) * self.period_ps + even < now + LOOK_PS:
            count += 1
        periods = first + np.arange(count)
        return periods, base + periods * self.period_ps + even, base + periods * self.period_ps + odd

    async def receive(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.word_clock)
            now = get_sim_time("ps")
            self.cycles += 1
            feed = 0
            self.latest = self.codes()
            for bit, (pair, code, even_code, odd_code) in enumerate(self.latest):
                feed |= self.load(bit, pair, code, even_code, odd_code, now) << (FEED * bit)
            dut.feed.value = feed
            self.strobe ^= 1
            dut.strobe.value = self.strobe
            band = int(dut.band.value)
            dut.lag.value = self.ring.lag(band, (now - self.start_ps) / 1000)
            if self.recording is not None:
                self.recording.append((self.sent_count(), int(dut.rx_word.value)))

    def load(self, bit, pair, code, even_code, odd_code, now):
        if pair != self.pairs[bit]:
            if abs(pair - self.pairs[bit]) != 1:
                self.wraps.append((self.cycles, bit, self.pairs[bit], pair))
            self.pairs[bit] = pair
        periods, even, odd = self.periods(bit, pair, code, now)
        if periods.size == 0:
            return 0
        decisions = self.bits[bit].sample(self.sent[bit, :self.known], int(periods[0]), periods.size, pair, code,
                                          even_code, odd_code)
        self.next_period[bit] = int(periods[-1]) + 1

        # a slicer clock moved to within 600 ps of its last edge, as by a pair change from 7 to 0 or a sweep
        # back across a whole line of more than 1,000 ps, loses that edge, so both dividers fall a count behind
        if min(even[0] - self.last_capture[bit, 0], odd[0] - self.last_capture[bit, 1]) < 600:
            self.lost += 1
            self.states[bit] += 1
            periods, even, odd, decisions = periods[1:], even[1:], odd[1:], decisions[1:]
            if periods.size == 0:
                return 0
        self.last_capture[bit] = even[-1], odd[-1]
        even_offset = np.rint(even - now).astype(np.int64)
        odd_offset = np.rint(odd - now).astype(np.int64)
        if min(even_offset[0], odd_offset[0]) <= 0:
            raise BenchError(f"bit {bit} period {periods[0]} is due before it was loaded")
        entries = (even_offset | odd_offset << 24 | ((periods - self.states[bit, 0]) % 4) << 48
                   | ((periods - self.states[bit, 1]) % 4) << 50 | decisions[:, 0].astype(np.int64) << 52
                   | decisions[:, 1].astype(np.int64) << 53)
        word = periods.size
        for index, entry in enumerate(entries.tolist()):
            word |= entry << (4 + 54 * index)
        return word

    # register port
    async def write(self, address, data):
        dut = self.dut
        dut.address.value = address
        dut.write_data.value = data
        dut.write.value = 1
        await RisingEdge(dut.word_clock)
        dut.write.value = 0

    async def read(self, address, strobe=False):
        """A register's value, read as many clocks after the address as its latency, the address held."""
        dut = self.dut
        dut.address.value = address
        dut.read.value = int(strobe)
        await RisingEdge(dut.word_clock)
        dut.read.value = 0
        await self.words(logic.read_latency(address))
        return int(dut.read_data.value)

    async def words(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.word_clock)


def bit_of(parameters, skew_ps, offset_mv, seed):
    return link.Bit(parameters, skew_ps=skew_ps, offset_mv=tuple(offset_mv), seed=seed)


def skew_for(parameters, pair, code, shift_ps):
    """Skew that puts the model's eye centre at the even instant of pair and code, plus shift_ps."""
    plain = link.Bit(parameters)
    return float((plain.centre_absolute_ps() - plain.instants_ps(pair, code)[0] + shift_ps) % parameters.ui_ps)


def link_bits(parameters, job):
    bits = link.bits(parameters, job["seed"], rail_mv=job.get("rail_mv", 0.0))
    for index, offset in job.get("offsets", {}).items():
        old = bits[int(index)]
        bits[int(index)] = bit_of(parameters, old.skew_ps, offset, int(index) + 1000 * job["seed"])
    for index, shift in job.get("instants", {}).items():
        old = bits[int(index)]
        bits[int(index)] = bit_of(parameters, skew_for(parameters, 0, 0, shift), old.offset_mv, int(index) + 1000 * job["seed"])
    return bits


async def train(bench, job):
    """Start training and wait for its end, by count of words; then read every bit's codes and status."""
    dut = bench.dut
    await bench.write(CONTROL, 1)
    started_training = bench.cycles
    finished = False
    # words spent in each step, from the sequencer's step register, and each bit's codes in the reference
    # step, which it ends at the crossing it trained its references at
    steps, started = {}, bench.cycles
    step = int(dut.dut.control.step.value)
    crossing = [None] * BITS
    trace = []
    for _ in range(TRAINING_LIMIT):
        await RisingEdge(dut.word_clock)
        now = int(dut.dut.control.step.value)
        if bench.latest is not None:
            trace.append([bench.cycles - started_training, now, int(dut.band.value), bench.latest])
        if now == REFERENCE_STEP and bench.latest is not None:
            crossing = [codes[:2] for codes in bench.latest]
        if now != step:
            if step:
                steps[logic.STEPS[step]] = bench.cycles - started
            step, started = now, bench.cycles
        if int(dut.rx_valid.value):
            finished = True
            break
    result = {"finished": finished, "words": await bench.read(WORDS), "band": await bench.read(BAND) & 3, "bits": [],
              "steps": steps, "trace": trace}
    for bit in range(BITS):
        status = await bench.read(STATUS + bit)
        codes = await bench.read(CODES + bit)
        references = await bench.read(REFERENCES + bit)
        result["bits"].append({"pair": codes & 7, "delay": (codes >> 3) & 63, "reference_even": references & 31,
                               "reference_odd": (references >> 5) & 31, "status": status & 15,
                               "odd_offset": (status >> 4) & 7, "framing": (status >> 7) & 63,
                               "word_delay": (status >> 13) & 3, "span_short": status >> 15,
                               "crossing": crossing[bit]})
    return result


async def record(bench, words):
    bench.recording = []
    await bench.words(words)
    recorded, bench.recording = bench.recording, None
    return recorded


def latencies(bench, recorded, bits):
    counts = [count for count, _ in recorded]
    found = {}
    for bit in bits:
        received = [(word >> (16 * bit)) & ALL for _, word in recorded]
        found[bit] = logic.word_latency(received, bench.sent_words(bit), counts)
    return found


def training_checks(bench, result, job, expected=None):
    """Checks on one training: its end, band, status, centring, references, words and pair moves."""
    parameters = bench.parameters
    failing = {int(index): status for index, status in job.get("failing", {}).items()}
    checks = [logic.check("training ends within the bench's limit", result["finished"],
                          f"{result['words']} words")]
    checks.append(logic.check("training time within the specification's 100 us",
                              result["words"] * logic.word_ns(parameters.ui_ps) / 1000 <= logic.SPEC_US,
                              f"{result['words'] * logic.word_ns(parameters.ui_ps) / 1000:.2f} us"))
    band = logic.kept_band(parameters.lag)
    checks.append(logic.check("band is the last without lag", result["band"] == band,
                              f"band {result['band']}, expected {band}"))
    edges = result["steps"].get("edges")
    checks.append(logic.check("edges step ends within its time-out",
                              edges is not None and edges < logic.EDGES_TIME_OUT,
                              f"{edges} words against {logic.EDGES_TIME_OUT}"))
    short = [index for index, found in enumerate(result["bits"]) if found["span_short"]]
    expected_short = sorted(int(index) for index in job.get("short", ()))
    checks.append(logic.check("the line holds both edges of each eye under one pair where it can", short == expected_short,
                              f"bits {short} short, expected {expected_short}"))
    trained = []
    for index, (bit, found) in enumerate(zip(bench.bits, result["bits"])):
        want = failing.get(index, logic.TRAINED)
        checks.append(logic.check(f"bit {index} status", found["status"] == want,
                                  f"{logic.status_text(found['status'])}, expected {logic.status_text(want)}"))
        if found["status"] != logic.TRAINED:
            continue
        trained.append(index)
        centre = bit.centre_ps()
        instants = bit.instants_ps(found["pair"], found["delay"])
        errors = [logic.circular_ps(instant, centre, parameters.ui_ps) for instant in instants]
        found["centring_ps"] = [round(error, 1) for error in errors]
        checks.append(logic.check(f"bit {index} centring", max(map(abs, errors)) <= logic.CENTRING_PS,
                                  f"even {errors[0]:.1f} ps, odd {errors[1]:.1f} ps at pair {found['pair']} "
                                  f"code {found['delay']}"))
        if found["crossing"] is None:
            checks.append(logic.check(f"bit {index} references trained at a crossing", False, "no codes seen"))
            continue
        trained_at = bit.instants_ps(*found["crossing"])
        for half, key in enumerate(("reference_even", "reference_odd")):
            error = parameters.reference_mv(found[key]) - bit.crossing_mv(half, trained_at[half])
            found[f"{key}_error_mv"] = round(error, 2)
            checks.append(logic.check(f"bit {index} {key.replace('_', ' ')}",
                                      abs(error) <= parameters.ladder_step_mv,
                                      f"code {found[key]}, {error:+.2f} mV from the crossing"))
        if expected is not None and index in expected:
            checks.append(logic.check(f"bit {index} trained at pairs 4 to 7", found["pair"] >= 4,
                                      f"pair {found['pair']}"))
    checks.append(logic.check("no pair change other than one step", not bench.wraps, f"{bench.wraps[:4]}"))
    checks.append(logic.check("no slicer clock lost", bench.lost == 0, f"{bench.lost} lost"))
    return checks, trained


async def alignment_checks(bench, trained):
    recorded = await record(bench, RECORD_WORDS)
    found = latencies(bench, recorded, trained)
    values = {latency for latency in found.values()}
    checks = [logic.check(f"bit {bit} returns the sent words in order", latency is not None, f"latency {latency}")
              for bit, latency in found.items()]
    checks.append(logic.check("every trained bit returns its word in the same cycle",
                              len(values) == 1 and None not in values, f"latencies {sorted(found.items())}"))
    return checks, found


async def case_link(dut, job, parameters, bits=None, expected=None):
    bits = bits if bits is not None else link_bits(parameters, job)
    bench = Link(dut, parameters, bits, job["seed"])
    await bench.start()
    result = await train(bench, job)
    checks, trained = training_checks(bench, result, job, expected)
    if result["finished"] and trained:
        found, _ = await alignment_checks(bench, trained)
        checks += found
    result["checks"] = checks
    result["states"] = bench.states.tolist()
    result["skews_ps"] = [round(bit.skew_ps, 1) for bit in bits]
    result["offsets_mv"] = [list(bit.offset_mv) for bit in bits]
    return result, bench


def straddles(bit, found):
    """The trained eye holds the step across a reset at the trained code: the instants of pairs 3 and 4, or of
    pair 7 and the next period's pair 0, lie inside its edges at the crossing level."""
    left, right = bit.received.eye(bit.received.crossing()[1])
    half = (right - left) / 2
    code = found["delay"]
    instant = bit.instants_ps(found["pair"], code)[0]
    centre = instant - logic.circular_ps(instant, bit.centre_ps(), bit.parameters.ui_ps)
    period = bit.parameters.period_ps
    steps = ((bit.instants_ps(3, code)[0], bit.instants_ps(4, code)[0]),
             (bit.instants_ps(7, code)[0], bit.instants_ps(0, code)[0] + period))
    for before, after in steps:
        for shift in (-2, -1, 0, 1, 2):
            if centre - half < before + shift * period and after + shift * period < centre + half:
                return True
    return False


async def case_straddle(dut, job, parameters):
    # eight eyes centred on the middle of a step across a reset at several codes, four on each reset
    bits = link_bits(parameters, job)
    reset_step = parameters.pair_ps(4)[0] - parameters.pair_ps(3)[0]
    chosen = dict(zip(range(1, 9), ((3, 14), (3, 20), (3, 26), (3, 32), (0, 28), (0, 32), (0, 36), (0, 40))))
    for index, (pair, code) in chosen.items():
        shift = -reset_step / 2 if pair == 3 else reset_step / 2
        bits[index] = bit_of(parameters, skew_for(parameters, pair, code, shift), bits[index].offset_mv, 7 + index)
    result, bench = await case_link(dut, job, parameters, bits)
    for index in chosen:
        found = result["bits"][index]
        if found["status"] == logic.TRAINED:
            result["checks"].append(logic.check(f"bit {index} trained on an eye straddling a reset",
                                                straddles(bits[index], found),
                                                f"pair {found['pair']} code {found['delay']}"))
    return result, bench


def shifted_latency(bench, recorded, bit, shift):
    """Words between a sent word and its return, for words that start shift bits after each sent word."""
    weights = 1 << np.arange(16)
    sent = [int(bench.sent[bit, start + shift:start + shift + 16] @ weights) if start + shift >= 0 else -1
            for start in bench.word_starts if start + shift + 16 <= bench.known]
    counts = [count for count, _ in recorded]
    received = [(word >> (16 * bit)) & ALL for _, word in recorded]
    return logic.word_latency(received, sent, counts)


async def case_upper(dut, job, parameters):
    # the host moves six trained bits to the pair four above (or below), one unit interval later (or earlier),
    # where each slicer takes the other's decisions, so the word must come back one bit later (or earlier)
    moved = range(1, 7)
    result, bench = await case_link(dut, job, parameters)
    checks = result["checks"]
    trained = [index for index, found in enumerate(result["bits"]) if found["status"] == logic.TRAINED]
    before = latencies(bench, await record(bench, 16), trained)
    for index in moved:
        found = result["bits"][index]
        if index in trained:
            await bench.write(CODES + index, (found["pair"] ^ 4) | found["delay"] << 3)
    await bench.words(24)
    recorded = await record(bench, RECORD_WORDS)
    for index in moved:
        found = result["bits"][index]
        if index not in trained:
            checks.append(logic.check(f"bit {index} moved four pairs", False, "bit did not train"))
            continue
        codes = await bench.read(CODES + index)
        shift = 1 if found["pair"] < 4 else -1
        latency = shifted_latency(bench, recorded, index, shift)
        checks.append(logic.check(f"bit {index} moved to pair {found['pair'] ^ 4}", codes & 7 == found["pair"] ^ 4,
                                  f"pair {codes & 7}"))
        checks.append(logic.check(f"bit {index} returns the sent words {shift:+d} bit at pair {codes & 7}",
                                  latency == before[index], f"latency {latency}, before {before[index]}"))
    others = [index for index in trained if index not in moved]
    during = latencies(bench, recorded, others)
    checks.append(logic.check("the other bits' words continue", all(during[index] == before[index] for index in others),
                              f"{sorted(during.items())}"))
    checks.append(logic.check("no pair change other than one step after the move", not bench.wraps,
                              f"{bench.wraps[:4]}"))
    checks.append(logic.check("no slicer clock lost after the move", bench.lost == 0, f"{bench.lost} lost"))
    return result, bench


async def scan(bench, settings, during=None):
    """Write the scan's settings, run it to its end, and read every point; during(point) runs after each point
    is read. The scanned bit's words are recorded from the start to 16 words after the end."""
    for address, value in settings:
        await bench.write(address, value)
    bench.recording = []
    await bench.write(CONTROL, 2)
    points = []
    for _ in range(TRAINING_LIMIT):
        control = await bench.read(CONTROL)
        if control & 8:
            point = await bench.read(SCAN_POINT)
            count = await bench.read(SCAN_COUNT, strobe=True)
            points.append((point & 7, (point >> 3) & 63, (point >> 9) & 31, count))
            if during is not None:
                await during(points[-1], (point >> 14) & 1)
        elif control & 16:
            break
    await bench.words(16)
    recorded, bench.recording = bench.recording, None
    return points, recorded


def scan_checks(bench, trained, scanned, half, points, grid, before, recorded, after, loud_least):
    """The points visited against the grid and the model's error map, and the words of every bit through the scan."""
    bit = bench.bits[scanned]
    visited = [point[:3] for point in points]
    checks = [logic.check("scan visits every point", visited == grid,
                          f"{len(points)} of {len(grid)}, first differing "
                          f"{next((found for found, want in zip(visited, grid) if found != want), None)}")]
    disagree, loud = [], 0
    for pair, code, reference, count in points:
        rate = bit.error_rate(pair, code, reference, half)
        loud += rate > 0.2
        if not logic.scan_verdict(count, rate):
            disagree.append((pair, code, reference, count, f"{rate:.2e}"))
    checks.append(logic.check("scan counts follow the model's error map", not disagree, f"{disagree[:6]}"))
    checks.append(logic.check("scan map holds points of high error rate", loud >= loud_least, f"{loud} points above 0.2"))
    others = [index for index in trained if index != scanned]
    during = latencies(bench, recorded, others)
    slips = [index for index in others if during[index] != before[index]]
    checks.append(logic.check("other bits' words continuous through every pair and code move of the scan",
                              not slips, f"bits {slips}"))
    checks.append(logic.check("scanned bit's words return at the same latency", after[scanned] == before[scanned],
                              f"before {before[scanned]}, after {after[scanned]}"))
    checks.append(logic.check("no pair change other than one step during the scan", not bench.wraps,
                              f"{bench.wraps[:4]}"))
    checks.append(logic.check("no slicer clock lost during the scan", bench.lost == 0, f"{bench.lost} lost"))
    return checks


async def case_scan(dut, job, parameters):
    result, bench = await case_link(dut, job, parameters)
    checks = result["checks"]
    scanned, half = 3, 0
    trained = [index for index, found in enumerate(result["bits"]) if found["status"] == logic.TRAINED]
    if scanned not in trained:
        checks.append(logic.check("scanned bit trained", False, "bit 3 did not train"))
        return result, bench
    before = latencies(bench, await record(bench, 16), trained)
    settings = ((SCAN_SELECT, scanned | half << 4), (SCAN_PAIRS, 0 | 7 << 4), (SCAN_CODES, 0 | 48 << 6),
                (SCAN_STEPS, 16 | 15 << 8), (SCAN_REFERENCES, 0 | 30 << 5), (SCAN_WINDOW, 8))
    points, recorded = await scan(bench, settings)
    after = latencies(bench, await record(bench, 16), trained)
    grid = [(pair, code, reference) for pair in range(8) for code in (0, 16, 32, 48) for reference in (0, 15, 30)]
    checks += scan_checks(bench, trained, scanned, half, points, grid, before, recorded, after, 5)
    result["scan"] = points
    return result, bench


async def unknown_words(bench, words):
    """Count the word clocks at which an output of the logic is unknown, until stopped."""
    dut = bench.dut
    outputs = (dut.band, dut.pair, dut.delay, dut.reference_even, dut.reference_odd, dut.marker_request, dut.rx_word,
               dut.rx_valid, dut.read_data, dut.tx_data)
    while True:
        await FallingEdge(dut.word_clock)
        words["checked"] += 1
        if not all(output.value.is_resolvable for output in outputs):
            words["unknown"] += 1


async def case_reset(dut, job, parameters):
    # reset in the middle of training, then training again from its start, then a scan of bit 3 into which
    # the host writes another bit's select, slicer and limits
    bits = link_bits(parameters, job)
    bench = Link(dut, parameters, bits, job["seed"])
    await bench.start()
    await bench.write(CONTROL, 1)
    step = 0
    for _ in range(TRAINING_LIMIT):
        await RisingEdge(dut.word_clock)
        step = int(dut.dut.control.step.value)
        if step == EDGES_STEP:
            break
    await bench.words(job["reset_after"])
    at_reset = logic.STEPS[int(dut.dut.control.step.value)]
    dut.reset.value = 1
    await bench.words(RESET_WORDS)
    dut.reset.value = 0
    words = {"checked": 0, "unknown": 0}
    watch = cocotb.start_soon(unknown_words(bench, words))
    await bench.words(RESET_WORDS)
    control = await bench.read(CONTROL)
    statuses = [await bench.read(STATUS + bit) & 15 for bit in range(BITS)]
    # the reset moves every pair to 0 in one word, as it would on the chip, so moves and lost edges count from here
    moved, lost = bench.wraps, bench.lost
    bench.wraps, bench.lost = [], 0
    result = await train(bench, job)
    checks = [logic.check("reset came in the edges step", at_reset == "edges", at_reset),
              logic.check("no training runs or has ended after reset", control & 0xE3 == 0, f"control {control:#06x}"),
              logic.check("every bit idle after reset", not any(statuses), f"statuses {statuses}"),
              logic.check("training runs again through every step",
                          list(result["steps"]) == list(logic.STEPS[1:]), f"steps {list(result['steps'])}")]
    found, trained = training_checks(bench, result, job)
    checks += found
    if result["finished"] and trained:
        found, before = await alignment_checks(bench, trained)
        checks += found
    scanned, half, other = 3, 0, 7
    if result["finished"] and scanned in trained:
        checks += await refused_writes(bench, trained, scanned, half, other, before)
    watch.cancel()
    checks.append(logic.check("no output unknown at any word after reset is released", words["unknown"] == 0,
                              f"{words['unknown']} of {words['checked']} words"))
    result["checks"] = checks
    result["reset"] = {"step": at_reset, "moves": moved[:8], "lost": lost, "words_checked": words["checked"]}
    return result, bench


async def refused_writes(bench, trained, scanned, half, other, before):
    """A scan of one slicer over every pair at one code and two references, one inside the eye and one above it;
    at pair 4 the host writes another bit's select, the other slicer, other limits, codes for that bit, a band
    and a start of training."""
    code, references = 24, (15, 30)
    settings = ((SCAN_SELECT, scanned | half << 4), (SCAN_PAIRS, 0 | 7 << 4), (SCAN_CODES, code | code << 6),
                (SCAN_STEPS, 0 | 15 << 8), (SCAN_REFERENCES, references[0] | references[1] << 5), (SCAN_WINDOW, 8))
    kept = {address: await bench.read(address) for address in (BAND, CODES + other, REFERENCES + other)}
    kept.update({address: value for address, value in settings})
    written = ((SCAN_SELECT, other | (1 - half) << 4), (SCAN_PAIRS, 7 | 0 << 4), (SCAN_CODES, 40 | 63 << 6),
               (SCAN_STEPS, 1 | 1 << 8), (SCAN_REFERENCES, 2 | 30 << 5), (SCAN_WINDOW, 1),
               (CODES + other, (kept[CODES + other] & 7) ^ 7 | 5 << 3), (REFERENCES + other, 3 | 28 << 5),
               (BAND, kept[BAND] ^ 3), (CONTROL, 1))
    halves = []

    async def hostile(point, point_half):
        halves.append(point_half)
        if point[:3] == (4, code, references[0]):
            for address, value in written:
                await bench.write(address, value)

    points, recorded = await scan(bench, settings, hostile)
    after = latencies(bench, await record(bench, 16), trained)
    grid = [(pair, code, reference) for pair in range(8) for reference in references]
    checks = scan_checks(bench, trained, scanned, half, points, grid, before, recorded, after, 4)
    checks.append(logic.check("the scan kept its slicer after the write", halves == [half] * len(halves),
                              f"slicers {halves}"))
    control = await bench.read(CONTROL)
    checks.append(logic.check("the scan ended and no training started", control & 0x13 == 0x12,
                              f"control {control:#06x}"))
    for address, value in kept.items():
        found = await bench.read(address)
        checks.append(logic.check(f"register {address:#04x} refused the write during the scan", found == value,
                                  f"read {found:#06x}, held {value:#06x}"))
    return checks


CASES = {"link": case_link, "train": case_link, "straddle": case_straddle, "upper": case_upper, "scan": case_scan,
         "reset": case_reset}


@cocotb.test()
async def logic_job(dut):
    job = json.loads(Path(os.environ["LOGIC_JOB"]).read_text())
    with open(job["parameters"], "rb") as stream:
        parameters = pickle.load(stream)
    result, bench = await CASES[job["case"]](dut, job, parameters)
    result["complete"] = True
    result["word_phase"] = bench.word_phase
    # each word's codes of every bit during training go beside the result, since they would swamp it
    trace = result.pop("trace", None)
    if trace is not None:
        Path(job["result"]).with_name("trace.json").write_text(json.dumps(trace))
    Path(job["result"]).write_text(json.dumps(result, indent=1, default=str))

