import math
import weakref

import numpy as np
from scipy import optimize, special

from apulse import prbs

from .parameters import BANDS, CODES, LADDER_CODES, ParameterError

NEIGHBOURS = (42, 85)
STEP_PS = 1.0
STARTUP_HALVES = 16
# the slicer's raw offset, a third of the budget's 25 mV at 3 sigma
OFFSET_SIGMA_MV = 25.0 / 3
JITTER_NODES, JITTER_WEIGHTS = np.polynomial.hermite.hermgauss(21)
HALVES = {0: 0, 1: 1, "even": 0, "odd": 1}
# The logic trains a reference midway between the levels where the ones count passes these fractions, a
# sixty-fourth either side of the count in the gap between the transitions (64 of 127 over PRBS7). A count
# of 67 or more of 128 decisions passes half the time where 66.5 are expected.
ONES_ABOVE = 66.5 / 128
ONES_BELOW = 62.5 / 128


class EyeClosed(ValueError):
    pass


def q(x):
    """Gaussian tail probability, Q(x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def q_inverse(probability):
    return math.sqrt(2) * float(special.erfcinv(2 * probability))


def half_index(half):
    if half not in HALVES:
        raise ValueError(f"half must be 0 (even) or 1 (odd), not {half!r}")
    return HALVES[half]


class Received:
    """Slicer input in mV, above the steady-zero level, at any instant on the driver-input time axis."""

    def __init__(self, parameters):
        self.parameters = parameters
        ui = parameters.ui_ps
        self.ui_ps = ui
        self.samples = int(round(ui / STEP_PS))
        self.cursors = int(np.ceil(parameters.pulse_time_ps[-1] / ui)) + 1
        phases = np.arange(self.samples + 1) * STEP_PS

        # each bit the victim sends reaches its slicer through the victim's pulse, and through each
        # neighbour's crosstalk when that neighbour sends the same bit its shift of bits earlier
        rows = {}
        for pulse, lead in ((parameters.victim_mv, 0),) + tuple(zip((parameters.first_mv, parameters.second_mv),
                                                                     NEIGHBOURS)):
            for cursor, row in enumerate(self.table(pulse, phases)):
                rows[cursor - lead] = rows.get(cursor - lead, 0.0) + row
        # cursor k weighs the bit sent k UI before the instant's own UI; one row a phase, so that the
        # rows of a few instants are gathered at once
        self.offsets = np.array(sorted(rows), dtype=np.int64)
        response = np.array([rows[offset] for offset in self.offsets]).T
        self.response = np.ascontiguousarray(response[:-1])
        self.slope = np.ascontiguousarray(np.diff(response, axis=0))

        # the slicer input over one period of PRBS7 on the victim, as one periodic record
        self.pattern_ps = prbs.PERIOD * ui
        time = np.arange(prbs.PERIOD * self.samples) * STEP_PS
        self.pattern = np.concatenate([self.stream_mv(time[chunk:chunk + 4096], prbs.SEQUENCE, periodic=True)
                                       for chunk in range(0, time.size, 4096)])

        # bit 0's eye lies around the middle of the victim pulse's half-height crossings
        victim = parameters.victim_mv
        above = np.flatnonzero(victim >= victim.max() / 2)
        self.reference_ps = float((parameters.pulse_time_ps[above[0]] + parameters.pulse_time_ps[above[-1]]) / 2)
        self.high_mv = float(np.trapezoid(victim, parameters.pulse_time_ps) / ui)
        self.eyes = {}
        self.levels = {}
        self.crossing_found = None

    def table(self, pulse, phases):
        """Pulse at phase + k UI for cursor k, one row a cursor."""
        times = phases[None, :] + self.ui_ps * np.arange(self.cursors)[:, None]
        return np.interp(times, self.parameters.pulse_time_ps, pulse, left=0.0, right=0.0)

    def stream_mv(self, time, sent, periodic=False):
        """Slicer input at each time for the victim's serial stream sent, the neighbours sending it shifted.

        Bits before the stream are zeros, and a periodic stream repeats; otherwise a stream that ends before
        a bit the instants need raises.
        """
        start = np.floor(time / self.ui_ps).astype(np.int64)
        position = (time - start * self.ui_ps) / STEP_PS
        grid = np.minimum(position.astype(np.int64), self.samples - 1)
        index = start[:, None] - self.offsets
        if periodic:
            bits = sent[index % sent.size]
        else:
            if index.max() >= sent.size:
                raise ValueError(f"sent holds {sent.size} bits, the instants and the neighbours' shifts reach "
                                 f"bit {index.max()}")
            if index.min() < 0:
                bits = sent[np.maximum(index, 0)] * (index >= 0)
            else:
                bits = sent[index]
            if bits.max() > 1 or (sent.dtype.kind == "i" and bits.min() < 0):
                raise ValueError("sent must be a stream of 0 and 1")
        voltage = self.response[grid] + self.slope[grid] * (position - grid)[:, None]
        return np.einsum("nk,nk->n", voltage, bits)

    def pattern_mv(self, time):
        """Slicer input while the victim sends PRBS7 from its first bit at UI 0, as the lane does."""
        position = np.mod(time, self.pattern_ps) / STEP_PS
        grid = np.minimum(position.astype(np.int64), self.pattern.size - 1)
        following = (grid + 1) % self.pattern.size
        return self.pattern[grid] + (self.pattern[following] - self.pattern[grid]) * (position - grid)

    def eye(self, threshold_mv):
        """(left, right) edges in ps of bit 0's noise-free PRBS7 eye at a threshold, from every bit of the pattern."""
        threshold_mv = float(threshold_mv)
        if threshold_mv not in self.eyes:
            self.eyes[threshold_mv] = self.find_eye(threshold_mv)
        return self.eyes[threshold_mv]

    def find_eye(self, threshold_mv):
        phases = self.reference_ps + np.arange(-self.samples, self.samples) * STEP_PS
        time = phases[None, :] + self.ui_ps * np.arange(prbs.PERIOD)[:, None]
        voltage = self.pattern_mv(time.ravel()).reshape(time.shape)
        ones = prbs.SEQUENCE.astype(bool)
        clearance = np.minimum(voltage[ones].min(axis=0) - threshold_mv, threshold_mv - voltage[~ones].max(axis=0))
        inside = clearance > 0
        if not inside.any():
            raise EyeClosed(f"the eye is closed at {threshold_mv:.1f} mV")
        edges = np.flatnonzero(np.diff(np.concatenate([[0], inside.astype(np.int8), [0]])))
        starts, stops = edges[0::2], edges[1::2]
        longest = np.argmax(stops - starts)
        first, last = starts[longest], stops[longest] - 1
        if first == 0 or last == phases.size - 1:
            raise EyeClosed(f"the eye at {threshold_mv:.1f} mV is wider than the window around the pulse")

        def edge(outside, inside_index):
            fraction = clearance[outside] / (clearance[outside] - clearance[inside_index])
            return phases[outside] + fraction * (phases[inside_index] - phases[outside])

        return float(edge(first - 1, first)), float(edge(last + 1, last))

    def jittered_mv(self, instant):
        """Slicer input at an instant and one clock period after another over the PRBS7 pattern, (periods, nodes),
        at the Gauss-Hermite nodes of the stated jitter."""
        time = instant + self.parameters.period_ps * np.arange(prbs.PERIOD)
        jittered = time[:, None] + math.sqrt(2) * self.parameters.jitter_ps * JITTER_NODES[None, :]
        return self.pattern_mv(jittered.ravel()).reshape(jittered.shape)

    def ones_fraction(self, voltage, level_mv):
        """Expected share of ones decided against a level, over the pattern's voltages at the jitter nodes."""
        noise = self.parameters.noise_mv
        if noise > 0:
            above = q((level_mv - voltage) / noise)
        else:
            above = (voltage > level_mv).astype(float)
        return float(np.mean(above @ JITTER_WEIGHTS) / math.sqrt(math.pi))

    def count_levels(self, instant):
        """Levels where the expected ones count at this instant passes ONES_ABOVE and ONES_BELOW."""
        instant = float(instant)
        if not math.isfinite(instant):
            raise ParameterError(f"the sampling instant must be a finite number of ps, not {instant!r}")
        if instant not in self.levels:
            voltage = self.jittered_mv(instant)
            spread = 10 * (self.parameters.noise_mv + 1.0)
            low, high = voltage.min() - spread, voltage.max() + spread
            self.levels[instant] = tuple(
                optimize.brentq(lambda level: self.ones_fraction(voltage, level) - fraction, low, high, xtol=1e-6)
                for fraction in (ONES_ABOVE, ONES_BELOW))
        return self.levels[instant]

    def trained_level(self, instant):
        """Level a reference trained at this instant converges to, midway between its count levels."""
        return float(sum(self.count_levels(instant)) / 2)

    def crossing(self):
        """(time, level) of the crossing after bit 0's eye: the midpoint of the edges around it at half the high
        level, and the level a reference trained there converges to."""
        if self.crossing_found is None:
            left, right = self.eye(self.high_mv / 2)
            time = (right + left + self.ui_ps) / 2
            self.crossing_found = (float(time), self.trained_level(time))
        return self.crossing_found


RECEIVED = weakref.WeakValueDictionary()


def received(parameters):
    """One Received for each parameter set, shared by the bits that use it.

    Parameters hold arrays and cannot be hashed, so the key is their id, which stays theirs while
    the Received that holds them lives.
    """
    found = RECEIVED.get(id(parameters))
    if found is None or found.parameters is not parameters:
        found = Received(parameters)
        RECEIVED[id(parameters)] = found
    return found


class Bit:
    """One bit of the link as the training logic sees it: decisions for any pair, delay and reference codes."""

    def __init__(self, parameters, skew_ps=0.0, offset_mv=(0.0, 0.0), seed=0):
        self.parameters = parameters
        self.received = received(parameters)
        self.skew_ps = float(skew_ps)
        self.offset_mv = tuple(float(offset) for offset in offset_mv)
        if len(self.offset_mv) != 2 or not all(math.isfinite(value) for value in self.offset_mv + (self.skew_ps,)):
            raise ParameterError(f"skew and two offsets must be finite, not {skew_ps!r} and {offset_mv!r}")
        self.random = np.random.default_rng(seed)
        self.levels = np.array([parameters.reference_mv(code) for code in range(LADDER_CODES)])
        self.patterns = {}

    def reference_mv(self, code, half):
        if code not in range(LADDER_CODES):
            raise ParameterError(f"reference code must be 0 to {LADDER_CODES - 1}, not {code!r}")
        return self.levels[code] + self.offset_mv[half]

    def instants_ps(self, pair, code):
        """Even and odd sampling instants of clock period 0; period m adds m * 1600 ps."""
        parameters = self.parameters
        if code not in range(CODES):
            raise ParameterError(f"delay code must be 0 to {CODES - 1}, not {code!r}")
        common = (parameters.clock_pad_ps + parameters.delay_ps[code] - parameters.delay_ps[0]
                  + parameters.aperture_ps + self.skew_ps)
        even, odd = parameters.pair_ps(pair)
        return common + even, common + odd

    def sample(self, sent, first_period, periods, pair, code, reference_even, reference_odd):
        """Decisions (periods, 2) of the even and odd slicer in clock periods first_period onwards."""
        sent = np.asarray(sent)
        if sent.ndim != 1 or sent.dtype.kind not in "biu":
            raise ValueError("sent must be one serial stream of whole numbers")
        instants = ((first_period + np.arange(periods))[:, None] * self.parameters.period_ps
                    + np.array(self.instants_ps(pair, code))).ravel()
        jitter, noise = self.random.standard_normal((2, instants.size))
        voltage = self.received.stream_mv(instants + self.parameters.jitter_ps * jitter, sent)
        references = np.array([self.reference_mv(reference_even, 0), self.reference_mv(reference_odd, 1)])
        return (voltage.reshape(periods, 2) + self.parameters.noise_mv * noise.reshape(periods, 2) > references).astype(np.uint8)

    def error_rate(self, pair, code, reference, half):
        """Probability of a wrong decision at these codes, over PRBS7 with its crosstalk and the stated jitter and noise.

        The right bit is the one whose eye holds the instant, so the map shows every eye the codes reach.
        """
        half = half_index(half)
        threshold = self.reference_mv(reference, half)
        expected, voltage = self.pattern_at(self.instants_ps(pair, code)[half])
        distance = np.where(expected[:, None] == 1, voltage - threshold, threshold - voltage)
        if self.parameters.noise_mv > 0:
            wrong = q(distance / self.parameters.noise_mv)
        else:
            wrong = (distance <= 0).astype(float)
        return float(np.mean(wrong @ JITTER_WEIGHTS) / math.sqrt(math.pi))

    def pattern_at(self, instant):
        """Expected bits and slicer input at jittered instants, one row a clock period over the PRBS7 pattern."""
        if instant not in self.patterns:
            time = instant + self.parameters.period_ps * np.arange(prbs.PERIOD)
            nearest = np.round((time - self.centre_absolute_ps()) / self.parameters.ui_ps).astype(np.int64)
            self.patterns[instant] = (prbs.SEQUENCE[nearest % prbs.PERIOD], self.received.jittered_mv(instant))
        return self.patterns[instant]

    def centre_absolute_ps(self, reference_mv=None):
        threshold = self.received.crossing()[1] if reference_mv is None else float(reference_mv)
        left, right = self.received.eye(threshold)
        return (left + right) / 2

    def centre_ps(self, reference_mv=None):
        """Eye centre within a UI, midpoint of its edges at reference_mv, or at the crossing level when None."""
        return float(self.centre_absolute_ps(reference_mv) % self.parameters.ui_ps)

    def crossing_mv(self, half, instant_ps=None):
        """Level this half's reference code must train to: the trained level at the sampling instant it was
        trained at (the crossing when None), less the half's offset."""
        half = half_index(half)
        if instant_ps is None:
            level = self.received.crossing()[1]
        else:
            level = self.received.trained_level(instant_ps)
        return level - self.offset_mv[half]


class Ring:
    """Lag flag of each band, read 1 through a seeded start-up while the ring runs ahead of the resets."""

    def __init__(self, parameters, seed):
        self.flags = parameters.lag
        halves = int(np.random.default_rng(seed).integers(0, STARTUP_HALVES + 1))
        self.startup_ns = halves * parameters.ui_ps / 1000

    def lag(self, band, ns_since_start):
        if band not in range(BANDS):
            raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
        if not ns_since_start >= 0:
            raise ValueError(f"time since start must be a non-negative number of ns, not {ns_since_start!r}")
        if ns_since_start < self.startup_ns:
            return 1
        return self.flags[band]


def bits(parameters, seed, count=16, rail_mv=0.0):
    """The link's bits: bit 0 without skew or seeded offset, the rest with seeded skews across a UI and Gaussian
    offsets of OFFSET_SIGMA_MV rms, each half its own draw. rail_mv, one value for the die or one a bit, is added to
    every bit's offsets: the ladder's shift against the received swing where the two ends' vddq differ, positive
    where the ladder sits high."""
    rails = np.asarray(rail_mv, dtype=float)
    if rails.ndim == 0:
        rails = np.full(count, float(rails))
    if rails.shape != (count,) or not np.all(np.isfinite(rails)):
        raise ParameterError(f"the rail mismatch must be one finite number or one for each of {count} bits, not {rail_mv!r}")
    random = np.random.default_rng(seed)
    found = [Bit(parameters, offset_mv=(rails[0], rails[0]), seed=int(random.integers(2 ** 32)))]
    for index in range(1, count):
        skew = random.uniform(0, parameters.ui_ps)
        offset = tuple(random.normal(0.0, OFFSET_SIGMA_MV, 2) + rails[index])
        found.append(Bit(parameters, skew_ps=skew, offset_mv=offset, seed=int(random.integers(2 ** 32))))
    return found
