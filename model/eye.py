import math

import numpy as np
from scipy import ndimage, special

from apulse import prbs

from .link import received
from .parameters import ParameterError

PHASE_PS = 1.0
RESOLUTION_MV = 0.05
TAIL_SIGMAS = 12.0
WINDOW_PS = 100.0
ADJACENT = (-1, 1)
BER = 1e-12


def cumulative(x):
    """Gaussian distribution function, 1 - Q(x)."""
    return 0.5 * special.erfc(-np.asarray(x, dtype=float) / math.sqrt(2))


def gaussian_cells(sigma, width):
    """Probability of a Gaussian of rms sigma falling in each cell of a grid of this width, centred on 0."""
    if sigma == 0:
        return np.ones(1)
    half = int(math.ceil(TAIL_SIGMAS * sigma / width)) + 1
    bounds = (np.arange(-half, half + 2) - 0.5) * width / sigma
    return np.diff(cumulative(bounds))


def cursors(parameters, phases_ps, bits, pulse):
    """Contribution of each listed bit to the slicer input at each phase of bit 0: pulse(phase - n UI), (phases, bits)."""
    times = np.asarray(phases_ps)[:, None] - parameters.ui_ps * np.asarray(bits)[None, :]
    return np.interp(times, parameters.pulse_time_ps, pulse, left=0.0, right=0.0)


def span_bits(parameters):
    """Every bit whose pulse can reach bit 0's eye, earlier bits negative."""
    reach = int(math.ceil(parameters.pulse_time_ps[-1] / parameters.ui_ps)) + 1
    return np.arange(-reach, reach + 1)


def distribution(contributions, resolution_mv):
    """Distribution of the sum of independent equiprobable 0/1 bits, each times its contribution, at each phase.

    A negative contribution a is written a + |a| (1 - b), so every sum is the least sum plus non-negative
    steps, and each step lands on the grid split between the two nearest levels, which keeps its mean.
    Returns the least sum (phases,) and the probability of least + j * resolution_mv, (phases, levels).
    """
    least = np.sum(np.minimum(contributions, 0.0), axis=1)
    steps = np.abs(contributions) / resolution_mv
    steps = steps[:, np.any(steps > 0, axis=0)]
    phases = contributions.shape[0]
    # a split step can land one level above its whole part, so each step may widen the grid by one
    levels = int(np.max(np.sum(np.ceil(steps), axis=1))) + 2
    probability = np.zeros((phases, levels))
    probability[:, 0] = 1.0
    rows = np.arange(phases)[:, None] * levels
    reached = 1
    for step in steps.T:
        whole = np.floor(step).astype(np.int64)
        part = step - whole
        reached = min(levels, reached + int(whole.max()) + 1)
        columns = np.arange(reached)[None, :]
        before = probability[:, :reached]
        target = (rows + columns + whole[:, None]).ravel()
        size = phases * levels
        # only zeros run past a row's end, since its mass stays inside its own levels
        moved = np.bincount(target, weights=(0.5 * (1 - part)[:, None] * before).ravel(), minlength=size)[:size]
        moved += np.bincount(target + 1, weights=(0.5 * part[:, None] * before).ravel(), minlength=size)[:size]
        probability = 0.5 * probability + moved.reshape(phases, levels)
    return least, probability


class StatisticalEye:
    """Bit 0's eye from the pulse responses, with the neighbours' bits independent and equiprobable.

    At each phase the cursor and the two adjacent bits are kept apart and summed over exactly; the rest
    of the victim's ISI and both neighbours' crosstalk form one distribution by convolution, to which
    the slicer's input noise is added. Random jitter acts on the sampling phase.
    """

    def __init__(self, parameters, phases_ps):
        self.parameters = parameters
        self.phases_ps = np.asarray(phases_ps, dtype=float)
        every = span_bits(parameters)
        others = every[(every != 0) & ~np.isin(every, ADJACENT)]
        self.cursor_mv = cursors(parameters, self.phases_ps, [0], parameters.victim_mv)[:, 0]
        self.adjacent_mv = cursors(parameters, self.phases_ps, ADJACENT, parameters.victim_mv)
        isi = cursors(parameters, self.phases_ps, others, parameters.victim_mv)
        crosstalk = [cursors(parameters, self.phases_ps, every, pulse) for pulse in (parameters.first_mv, parameters.second_mv)]
        self.distortion_mv = np.concatenate([isi] + crosstalk, axis=1)

        least, probability = distribution(self.distortion_mv, RESOLUTION_MV)
        noise = gaussian_cells(parameters.noise_mv, RESOLUTION_MV)
        pad = noise.size // 2
        probability = ndimage.convolve1d(np.pad(probability, ((0, 0), (pad, pad))), noise, axis=1, mode="constant")
        self.least_mv = least - pad * RESOLUTION_MV
        # each level stands for a cell one step wide, and each tail is summed from its own end so that 1e-12 keeps its digits
        zeros = np.zeros((probability.shape[0], 1))
        self.below = np.concatenate([zeros, np.cumsum(probability, axis=1)], axis=1)
        self.above = np.concatenate([np.cumsum(probability[:, ::-1], axis=1)[:, ::-1], zeros], axis=1)

    def position(self, level_mv):
        """Column of the below and above tables at a level, per phase; level_mv is (phases,)."""
        return (level_mv - self.least_mv) / RESOLUTION_MV + 0.5

    def probability_below(self, level_mv):
        """P(distortion + noise < level) at each phase."""
        return self.interpolate(self.below, self.position(level_mv))

    def probability_above(self, level_mv):
        return self.interpolate(self.above, self.position(level_mv))

    @staticmethod
    def interpolate(table, position):
        """Each row at its fractional column, log-linear so that tails keep their digits, held at the ends."""
        position = np.clip(position, 0, table.shape[1] - 1)
        index = np.minimum(np.floor(position).astype(np.int64), table.shape[1] - 2)
        fraction = position - index
        rows = np.arange(table.shape[0])
        low, high = table[rows, index], table[rows, index + 1]
        linear = (1 - fraction) * low + fraction * high
        with np.errstate(divide="ignore", invalid="ignore"):
            logarithmic = np.exp((1 - fraction) * np.log(low) + fraction * np.log(high))
        return np.where((low > 0) & (high > 0), logarithmic, linear)

    def error_rate(self, threshold_mv):
        """BER at each phase before jitter: a one read below the threshold or a zero above it, over the adjacent bits."""
        ber = np.zeros(self.phases_ps.size)
        for previous in (0, 1):
            for following in (0, 1):
                adjacent = previous * self.adjacent_mv[:, 0] + following * self.adjacent_mv[:, 1]
                one = self.probability_below(threshold_mv - self.cursor_mv - adjacent)
                zero = self.probability_above(threshold_mv - adjacent)
                ber += 0.25 * (0.5 * one + 0.5 * zero)
        return ber

    def bathtub(self, threshold_mv):
        """BER at each phase with the stated random jitter on the sampling instant."""
        ber = self.error_rate(threshold_mv)
        jitter = gaussian_cells(self.parameters.jitter_ps, PHASE_PS)
        pad = jitter.size // 2
        return np.convolve(np.pad(ber, pad, mode="edge"), jitter, mode="valid")


def window(parameters, point_ps):
    """Cell centres on whole picoseconds around the eye that holds point_ps, and the point moved into bit 0's eye."""
    reference = received(parameters).reference_ps
    ui = parameters.ui_ps
    point = point_ps - round((point_ps - reference) / ui) * ui
    reach = ui / 2 + WINDOW_PS + TAIL_SIGMAS * parameters.jitter_ps
    first = math.floor((reference - reach) / PHASE_PS)
    last = math.ceil((reference + reach) / PHASE_PS)
    return (np.arange(first, last) + 0.5) * PHASE_PS, point


def bathtub(parameters, threshold_mv, point_ps=None):
    """(phases, BER) across the eye at a threshold, phases in ps of bit 0 on the driver-input time axis."""
    phases, _ = window(parameters, received(parameters).reference_ps if point_ps is None else point_ps)
    return phases, StatisticalEye(parameters, phases).bathtub(threshold_mv)


def statistical_eye(parameters, levels_mv, point_ps=None):
    """(phases, BER) with BER (levels, phases): the eye's contours at every threshold, with jitter."""
    phases, _ = window(parameters, received(parameters).reference_ps if point_ps is None else point_ps)
    eye = StatisticalEye(parameters, phases)
    return phases, np.array([eye.bathtub(level) for level in levels_mv])


def crossing_distance(phases, ber, point, target, direction):
    """Distance from point to where the BER first reaches target, walking one way, log-linear between cells."""
    log_ber = np.log(np.maximum(ber, 1e-300))
    log_target = math.log(target)
    log_point = np.interp(point, phases, log_ber)
    if log_point >= log_target:
        return 0.0
    start = np.searchsorted(phases, point)
    order = range(start - 1, -1, -1) if direction < 0 else range(start, phases.size)
    inside_phase, inside_value = point, log_point
    for index in order:
        if log_ber[index] >= log_target:
            fraction = (log_target - inside_value) / (log_ber[index] - inside_value)
            return abs(inside_phase + fraction * (phases[index] - inside_phase) - point)
        inside_phase, inside_value = phases[index], log_ber[index]
    raise ParameterError(f"the BER never reaches {target:g} within the window; the window is too short for this eye")


def margins(parameters, point_ps, threshold_mv, ber=BER):
    """Timing margin in UI before and after the trained point, to where the estimated BER reaches ber."""
    phases, point = window(parameters, point_ps)
    curve = StatisticalEye(parameters, phases).bathtub(threshold_mv)
    left = crossing_distance(phases, curve, point, ber, -1)
    right = crossing_distance(phases, curve, point, ber, 1)
    return left / parameters.ui_ps, right / parameters.ui_ps


def drift_margin(parameters, point_ps, threshold_mv, drift_ps=None, ber=BER):
    """The worse side's margin in UI with the trained point moved by the sampling edge's drift over the supply range."""
    drift = parameters.drift_ps if drift_ps is None else float(drift_ps)
    if drift is None or not math.isfinite(drift):
        raise ParameterError("no clock drift: the drift deck gives clock_drift_ps")
    return min(margins(parameters, point_ps + drift, threshold_mv, ber))


def eye_height_mv(parameters, point_ps, odd_point_ps=None):
    """Noise-free eye height at the sampling point over PRBS7 with both neighbours, as the lane measures it:
    least one less greatest zero over every bit of the pattern, the worse half when both points are given."""
    link = received(parameters)
    centre = link.reference_ps
    heights = []
    for point in (point_ps,) if odd_point_ps is None else (point_ps, odd_point_ps):
        time = point + parameters.period_ps * np.arange(prbs.PERIOD)
        voltage = link.pattern_mv(time)
        expected = prbs.SEQUENCE[np.round((time - centre) / parameters.ui_ps).astype(np.int64) % prbs.PERIOD] == 1
        heights.append(voltage[expected].min() - voltage[~expected].max())
    return float(min(heights))


def worst_eye_mv(parameters, point_ps):
    """Peak-distortion eye height at the point: the cursor less every other contribution's magnitude."""
    point = window(parameters, point_ps)[1]
    every = span_bits(parameters)
    victim = cursors(parameters, [point], every, parameters.victim_mv)[0]
    crosstalk = [cursors(parameters, [point], every, pulse)[0] for pulse in (parameters.first_mv, parameters.second_mv)]
    distortion = np.concatenate([victim[every != 0]] + crosstalk)
    return float(victim[every == 0][0] - np.sum(np.abs(distortion)))


def estimates(parameters, point_ps, threshold_mv, odd_point_ps=None, ber=BER):
    """The model's figures at a trained point, each an estimate under the stated jitter and noise."""
    left, right = margins(parameters, point_ps, threshold_mv, ber)
    found = {"margin_left_ui": left, "margin_right_ui": right,
             "eye_model_mv": eye_height_mv(parameters, point_ps, odd_point_ps),
             "eye_worst_mv": worst_eye_mv(parameters, point_ps)}
    if parameters.drift_ps is not None:
        found["drift_margin_ui"] = drift_margin(parameters, point_ps, threshold_mv, ber=ber)
    return found


def report(parameters, found):
    """Lines to print: each figure, then what the estimates assume."""
    lines = [f"{name} = {value:.6g}" for name, value in found.items()]
    lines.append(f"model ({parameters.source}): estimates at BER {BER:g} assume {parameters.assumptions()}")
    return lines
