from pathlib import Path

import numpy as np

from . import lane, measure, ngspice

DECK = ngspice.ROOT / "benches" / "drift.sp"
PERIOD = 1.6e-9
SCALES = {"nominal": 1.0, "low": 0.95, "high": 1.05}
FIRST_PERIODS = 18
STEP_PERIODS = 16
MEASURED_PERIODS = 4
RAMP = 0.4e-9
LOCKED = 2e-12
SETTLED = 1.5e-12


class DriftError(measure.MeasureError):
    pass


def schedule(supplies):
    """(name, start, stop) of each supply plateau in run order, nominal first."""
    unknown = [name for name in supplies if name not in SCALES]
    if unknown or "nominal" not in supplies or len(set(supplies)) != len(supplies):
        raise DriftError(f"supplies must hold nominal once and may add low and high, not {', '.join(supplies)}")
    plateaus = [("nominal", 0.0, FIRST_PERIODS * PERIOD)]
    for name in ("low", "high"):
        if name in supplies:
            start = plateaus[-1][2]
            plateaus.append((name, start, start + RAMP + STEP_PERIODS * PERIOD))
    return plateaus


def settings(codes, supplies):
    """The include of one run: static codes as .param lines and the supply steps the deck's source follows."""
    plateaus = schedule(supplies)
    chosen = {"reference_even": 0, "reference_odd": 0, **codes}
    lines = [lane.code_parameters(chosen).rstrip("\n")]
    stop = plateaus[-1][2]
    # a step the run does not ask for comes after its end, at the supply it already has
    ends = [end for _, _, end in plateaus[:-1]]
    scales = [SCALES[name] for name, _, _ in plateaus[1:]]
    while len(ends) < 2:
        ends.append(stop + (len(ends) + 1) * PERIOD)
        scales.append(scales[-1] if scales else 1.0)
    lines.append(f".param first_end={ends[0]:.6g} second_end={ends[1]:.6g} ramp={RAMP:.6g}")
    lines.append(f".param second_scale={scales[0]} third_scale={scales[1]}")
    lines.append(f".csparam stop_time={stop:.6g}")
    return "\n".join(lines) + "\n"


def window_mean(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def circular_mean(delays, period):
    """Mean of delays taken modulo period, each unwrapped to lie within half a period of the first."""
    delays = np.asarray(delays, dtype=float) % period
    unwrapped = delays[0] + (delays - delays[0] + period / 2) % period - period / 2
    return float(np.mean(unwrapped) % period)


def wrapped(difference, period):
    """A difference of two phases folded into half a period either side of zero."""
    return (difference + period / 2) % period - period / 2


def delays(time, pad, cke, supply, start, stop):
    """For each rising crossing of cke at half the supply within start to stop, its delay after the rising
    crossing of the pad's mean before it. The mean is taken over whole clock periods of the window."""
    time, (pad, cke, supply) = measure._timebase(time, pad, cke, supply)
    # the run's last point may fall a rounding error short of the stop time it was given
    if stop > time[-1] and stop - time[-1] < 1e-12:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise DriftError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    inside = (time >= start) & (time <= stop)
    periods = np.floor((stop - start) / PERIOD)
    if periods < 1:
        raise DriftError("the window holds no whole clock period")
    mean = window_mean(time, pad, stop - periods * PERIOD, stop)
    pad_rises = measure.crossings(time, pad, mean, "rise")
    level = float(np.median(supply[inside])) / 2
    cke_rises = measure.crossings(time, cke, level, "rise")
    cke_rises = cke_rises[(cke_rises >= start) & (cke_rises <= stop)]
    cke_rises = cke_rises[cke_rises > pad_rises[0]] if pad_rises.size else cke_rises[:0]
    if cke_rises.size < 2:
        raise DriftError(f"cke rises {cke_rises.size} times after a pad edge in the window from "
                         f"{start * 1e9:.2f} ns, at least two are needed")
    gaps = np.diff(cke_rises)
    if np.any(np.abs(gaps - PERIOD) > LOCKED):
        worst = gaps[np.argmax(np.abs(gaps - PERIOD))]
        raise DriftError(f"cke is not locked to the clock in the window from {start * 1e9:.2f} ns: "
                         f"a period of {worst * 1e12:.1f} ps")
    return cke_rises - pad_rises[np.searchsorted(pad_rises, cke_rises) - 1]


def latency(time, pad, cke, supply, stop, periods=MEASURED_PERIODS):
    """Latency modulo one clock period over the last periods before stop, in seconds.

    The periods before those are measured too, and the two means must agree within SETTLED; a run
    whose latency still moves fails rather than giving a value that is not yet the locked one."""
    later = delays(time, pad, cke, supply, stop - periods * PERIOD, stop)
    earlier = delays(time, pad, cke, supply, stop - 2 * periods * PERIOD, stop - periods * PERIOD)
    if min(later.size, earlier.size) < periods - 1:
        raise DriftError(f"fewer than {periods - 1} cke edges in each half of the last {2 * periods} periods")
    value = circular_mean(later, PERIOD)
    move = wrapped(value - circular_mean(earlier, PERIOD), PERIOD)
    if abs(move) > SETTLED:
        raise DriftError(f"the latency moved {move * 1e12:.1f} ps over the last {periods} periods before "
                         f"{stop * 1e9:.1f} ns, so it has not settled")
    return value


def drift(nominal, low=None, high=None, period=PERIOD * 1e12):
    """The supply's move of the latency with the larger magnitude, signed; each move is taken on the circle."""
    moves = [wrapped(other - nominal, period) for other in (low, high) if other is not None]
    if not moves:
        raise DriftError("drift needs the latency at the low or the high supply")
    return max(moves, key=abs)


def figures(table, supplies):
    """path_latency_ps at each supply of the run, and clock_drift_ps when low or high was run."""
    found = {}
    for name, _, stop in schedule(supplies):
        found[name] = latency(table["time"], table["v(pad)"], table["v(cke)"], table["v(path)"], stop) * 1e12
    result = {"path_latency_ps": found["nominal"]}
    for name in ("low", "high"):
        if name in found:
            result[f"path_latency_{name}_ps"] = found[name]
    if len(found) > 1:
        result["clock_drift_ps"] = drift(found["nominal"], found.get("low"), found.get("high"))
    return result


def run(folder, header, netlist, codes, supplies=("nominal",)):
    """One run of the drift deck at codes (band, pair, delay, iref_ua) over the supplies asked for, of
    nominal, low and high, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.spice").write_text(settings(codes, tuple(supplies)))
    ngspice.run(DECK, folder, header, netlist)
    return figures(measure.read_table(folder / "drift.txt"), tuple(supplies))
