import math
from pathlib import Path

import numpy as np

SHORTEST_STREAM = 14
COMMON_PHASE = 0.5


class MeasureError(ValueError):
    pass


class Table(dict):
    """Columns of a wrdata table by the names ngspice wrote; a missing name raises."""

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path} has no column {name}; it has {', '.join(self)}")


def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} values where {length} are needed")
    return array


def _timebase(time, *waves):
    time = _series("time", time)
    if time.size < 2:
        raise MeasureError("time needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, [_series(f"wave {index}", wave, time.size) for index, wave in enumerate(waves)]


def _along(name, values, length):
    """A waveform of length points, or one number held for all of them."""
    array = np.asarray(values, dtype=float)
    if array.ndim == 0:
        array = np.full(length, float(array))
    return _series(name, array, length)


def _bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of bits")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds a value that is not 0 or 1")
    return array.astype(np.uint8)


def _interval(ui):
    # times are in seconds, so a ui above a microsecond means picoseconds were passed in
    try:
        value = float(ui)
    except (TypeError, ValueError):
        value = math.nan
    if not 0 < value < 1e-6:
        raise MeasureError(f"ui must be a time in seconds, not {ui!r}")
    return value


def read_table(path, scale="time"):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames; scale names the first column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"table {path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"table {path} is empty")
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"table {path} does not open with a header whose first name is {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"table {path} repeats a name in its header: {' '.join(names)}")
    if len(lines) < 3:
        raise MeasureError(f"table {path} has fewer than two rows of data")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"table {path} line {number} has {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"table {path} line {number} is not numbers: {' '.join(words)}") from None
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"table {path} line {row + 2} has {names[column]} not finite")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"table {path} line {backwards[0] + 3} goes back in {scale}")
    return Table({name: data[:, index] for index, name in enumerate(names)}, path)


def crossings(time, wave, level, direction):
    """Interpolated times at which wave crosses level; direction is 'rise', 'fall' or 'both'."""
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both, not {direction!r}")
    time, (wave,) = _timebase(time, wave)
    high = wave >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])
    chosen = {"rise": rising, "fall": falling, "both": np.sort(np.concatenate([rising, falling]))}[direction]
    before, after = wave[chosen], wave[chosen + 1]
    return time[chosen] + (level - before) * (time[chosen + 1] - time[chosen]) / (after - before)


def at(time, wave, instants):
    """Values of wave at instants, interpolated between samples."""
    time, (wave,) = _timebase(time, wave)
    instants = _series("instants", instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"an instant lies outside the run from {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, wave)


def captured_bits(time, data, clock, threshold, settle):
    """Bits a flop took at each rising clock edge from settle on, with the instants of those edges.

    Each bit is read in the middle of the low phase before the next rising edge. By then the output
    has settled from the edge that took it, and it has not yet begun to follow the next one, which
    a fast flop does before the clock reaches the threshold.
    """
    time, (data, clock) = _timebase(time, data, clock)
    rises = crossings(time, clock, threshold, "rise")
    falls = crossings(time, clock, threshold, "fall")
    captures = rises[rises >= settle]
    if captures.size < 2:
        raise MeasureError(f"the clock has {captures.size} rising edges after {settle:.4g} s, at least two are needed")
    following = captures[1:]
    reads = (falls[np.searchsorted(falls, following) - 1] + following) / 2
    return captures[:-1], (at(time, data, reads) > threshold).astype(np.uint8)


def align(received, sent_period):
    """(errors, compared, offset) at the offset of the periodic sent sequence that gives the fewest errors.

    The inverted stream is never tried, so a polarity slip shows as errors.
    """
    received = _bits("received stream", received)
    sent_period = _bits("sent sequence", sent_period)
    if received.size < SHORTEST_STREAM:
        raise MeasureError(f"received stream has {received.size} bits, at least {SHORTEST_STREAM} are needed")
    if received.min() == received.max():
        raise MeasureError(f"received stream is stuck at {received[0]}")
    offsets = np.arange(sent_period.size)
    expected = sent_period[(offsets[:, None] + np.arange(received.size)[None, :]) % sent_period.size]
    errors = np.count_nonzero(expected != received[None, :], axis=1)
    best = int(np.argmin(errors))
    return int(errors[best]), int(received.size), best


def interleave(even_instants, even_bits, odd_instants, odd_bits):
    """One serial stream of both halves' bits in order of capture; each half may list its outputs in any order."""
    even_bits = _bits("even bits", even_bits)
    odd_bits = _bits("odd bits", odd_bits)
    even_instants = _series("even instants", even_instants, even_bits.size)
    odd_instants = _series("odd instants", odd_instants, odd_bits.size)
    instants = np.concatenate([even_instants, odd_instants])
    order = np.argsort(instants, kind="stable")
    if np.any(np.diff(instants[order]) == 0):
        raise MeasureError("two bits were captured at one instant, so their order is unknown")
    return instants[order], np.concatenate([even_bits, odd_bits])[order]


def eye_height(samples, bits):
    """Least sample among ones minus the greatest among zeros; negative when the eye is closed."""
    bits = _bits("bits", bits)
    samples = _series("samples", samples, bits.size)
    if not bits.any() or bits.all():
        raise MeasureError(f"eye height needs ones and zeros, the bits are all {bits[0]}")
    return float(samples[bits == 1].min() - samples[bits == 0].max())


def eye_centre(crossing_times, ui):
    """Phase within ui of the eye centre, half a UI from the circular mean of the crossing phases."""
    ui = _interval(ui)
    crossing_times = _series("crossing times", crossing_times)
    if crossing_times.size < 2:
        raise MeasureError("eye centre needs at least two crossings")
    angles = 2 * np.pi * crossing_times / ui
    mean = np.mean(np.exp(1j * angles))
    # uniformly spread crossings have no mean phase, and atan2 of a near-zero vector is noise
    if abs(mean) < COMMON_PHASE:
        raise MeasureError(f"crossings share no phase (resultant {abs(mean):.2f}), the eye is closed")
    return float((np.angle(mean) / (2 * np.pi) * ui + ui / 2) % ui)


def centring(sample_instants, crossing_times, ui):
    """Worst distance in ps between a sampling phase and the eye centre; instants and ui in seconds."""
    ui = _interval(ui)
    centre = eye_centre(crossing_times, ui)
    sample_instants = _series("sample instants", sample_instants)
    distance = (sample_instants - centre + ui / 2) % ui - ui / 2
    return float(np.max(np.abs(distance)) * 1e12)


def energy_per_bit(time, supplies, start, stop, bits):
    """Energy in joules per bit from start to stop; supplies are (volts, current drawn into the circuit) pairs.

    ngspice's i(v) of a supply is negative while it delivers, so pass its negation.
    """
    time, _ = _timebase(time)
    if not supplies:
        raise MeasureError("energy needs at least one supply")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"energy window {start:.4g} to {stop:.4g} s does not lie inside the run")
    if not (bits > 0):
        raise MeasureError(f"energy needs a positive bit count, not {bits!r}")
    power = np.zeros(time.size)
    for index, (volts, current) in enumerate(supplies):
        power += _along(f"supply {index} volts", volts, time.size) * _along(f"supply {index} current", current, time.size)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    energy = float(np.trapezoid(np.interp(grid, time, power), grid)) / bits
    if energy <= 0:
        raise MeasureError(f"energy per bit is {energy:.4g} J, not positive; check the sign of each current")
    return energy
