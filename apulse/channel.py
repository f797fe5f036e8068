import numpy as np

from . import measure


class ChannelError(ValueError):
    pass


def _uniform(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 4:
        raise ChannelError(f"{what} needs at least four samples")
    if not np.all(np.isfinite(values)):
        raise ChannelError(f"{what} has a value that is not finite")
    steps = np.diff(values)
    if steps[0] <= 0 or np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
        raise ChannelError(f"{what} is not a uniform rising grid")
    return values, steps[0]


def _same_length(first, second, what):
    first, second = np.asarray(first), np.asarray(second)
    if first.shape != second.shape:
        raise ChannelError(f"{what}: {len(first)} against {len(second)} samples")
    if not np.all(np.isfinite(second)):
        raise ChannelError(f"{what} has a value that is not finite")
    return second


def predicted_response(frequency, s21, source_time, incident):
    """Far-end wave from S21 times the spectrum of the incident wave (half the source's open-circuit voltage).

    S21 must be sampled on a uniform grid from dc. It is taken as zero above its last frequency, so that
    frequency must lie where the incident spectrum has died away.
    """
    frequency, step = _uniform(frequency, "frequency")
    if frequency[0] != 0:
        raise ChannelError("frequency must start at dc")
    s21 = _same_length(frequency, np.asarray(s21, dtype=complex), "s21")
    source_time, interval = _uniform(source_time, "source time")
    incident = _same_length(source_time, np.asarray(incident, dtype=float), "incident wave")
    if 1 / (2 * interval) < frequency[-1]:
        raise ChannelError("source time step is too coarse for the highest frequency")

    # zero padding to twice the record keeps the circular tail off the compared window
    count = 2 * len(source_time)
    bins = np.fft.rfftfreq(count, interval)
    if bins[1] < step:
        raise ChannelError("frequency step is coarser than the record length resolves")
    response = np.interp(bins, frequency, s21.real, right=0) + 1j * np.interp(bins, frequency, s21.imag, right=0)
    return np.fft.irfft(np.fft.rfft(incident, count) * response, count)[:len(source_time)]


def compare(measured_time, measured, source_time, predicted):
    """Agreement of a simulated pulse with its prediction: worst error over the peak, peak ratio and peak shift."""
    measured_time = np.asarray(measured_time, dtype=float)
    measured = _same_length(measured_time, np.asarray(measured, dtype=float), "measured wave")
    if len(measured_time) < 4 or np.any(np.diff(measured_time) <= 0):
        raise ChannelError("measured time must rise")
    source_time, _ = _uniform(source_time, "source time")
    predicted = _same_length(source_time, np.asarray(predicted, dtype=float), "predicted wave")
    inside = (source_time >= measured_time[0]) & (source_time <= measured_time[-1])
    if inside.sum() < 4:
        raise ChannelError("measured and predicted waves do not overlap")
    time = source_time[inside]
    expected = predicted[inside]
    actual = np.interp(time, measured_time, measured)
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ChannelError("predicted wave is zero")
    sign = np.sign(expected[np.argmax(np.abs(expected))])
    return {
        "error": float(np.max(np.abs(actual - expected)) / peak),
        "gain": float(np.max(sign * actual) / peak),
        "shift_ps": (_half_crossing(time, sign * actual, peak) - _half_crossing(time, sign * expected, peak)) * 1e12,
    }


def _half_crossing(time, wave, peak):
    """First rise through half the predicted peak; infinite where the wave never gets there."""
    if wave[0] >= peak / 2:
        return float(time[0])
    rises = measure.crossings(time, wave, peak / 2, "rise")
    return float(rises[0]) if rises.size else np.inf


def agrees(result, tolerance=0.05, shift_ps=10):
    return result["error"] <= tolerance and abs(result["gain"] - 1) <= tolerance and abs(result["shift_ps"]) <= shift_ps


def _nearest(times, targets):
    if len(times) == 0:
        raise ChannelError("no crossing to pair with")
    return np.array([times[np.argmin(np.abs(times - target))] for target in targets])


def worst(first, second):
    """The value of larger magnitude, sign kept."""
    return first if abs(first) >= abs(second) else second


def clock_figures(table, supply, start, stop, settle_ps=2.0):
    """Duty error, pad-to-ckp delay, ckp against ckn skew and duty settling of the clock receiver."""
    for name in ("time", "v(pad)", "v(ckp)", "v(ckn)"):
        if name not in table:
            raise ChannelError(f"clock wave has no column {name}")
    time = table["time"]
    if not np.all(np.diff(time) > 0) or time[-1] < stop or start >= stop:
        raise ChannelError("clock wave does not cover the measuring window")
    window = (time >= start) & (time <= stop)
    middle = supply / 2
    pad_level = float(np.mean(table["v(pad)"][window]))
    rises = measure.crossings(time, table["v(ckp)"], middle, "rise")
    falls = measure.crossings(time, table["v(ckp)"], middle, "fall")

    # duty of every whole cycle, rise to fall to rise
    cycles = []
    for rise in rises[:-1]:
        fall = falls[falls > rise]
        if len(fall) == 0:
            break
        following = rises[rises > fall[0]]
        if len(following) == 0:
            break
        cycles.append((rise, ((fall[0] - rise) - (following[0] - fall[0])) / 2))
    cycles = np.array([cycle for cycle in cycles if cycle[0] <= stop])
    inside = cycles[cycles[:, 0] >= start] if len(cycles) else cycles
    if len(inside) < 2:
        raise ChannelError("fewer than two whole ckp cycles in the measuring window")
    duty = float(np.mean(inside[:, 1]))
    outside = np.abs(cycles[:, 1] - duty) > settle_ps * 1e-12
    if outside[-1]:
        raise ChannelError(f"ckp duty still moves by more than {settle_ps} ps at the end of the window")
    settle = float(cycles[np.nonzero(outside)[0][-1] + 1, 0]) if outside.any() else float(cycles[0, 0])

    # delay from the pad crossing its own mean
    measured = rises[(rises >= start) & (rises <= stop)]
    pad_rises = measure.crossings(time, table["v(pad)"], pad_level, "rise")
    delays = []
    for rise in measured:
        earlier = pad_rises[pad_rises < rise]
        if len(earlier):
            delays.append(rise - earlier[-1])
    if not delays:
        raise ChannelError("no pad crossing before a ckp edge")

    # complement crossings
    ckn_falls = measure.crossings(time, table["v(ckn)"], middle, "fall")
    ckn_rises = measure.crossings(time, table["v(ckn)"], middle, "rise")
    measured_falls = falls[(falls >= start) & (falls <= stop)]
    rising_skew = float(np.mean(measured - _nearest(ckn_falls, measured)))
    falling_skew = float(np.mean(measured_falls - _nearest(ckn_rises, measured_falls)))
    return {
        "duty_ps": duty * 1e12,
        "delay_ps": float(np.mean(delays)) * 1e12,
        "skew_ps": worst(rising_skew, falling_skew) * 1e12,
        "settle_ns": settle * 1e9,
    }
