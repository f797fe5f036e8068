import math

import numpy as np

from . import measure
from .blocks import post

BANDS = 4
TAPS = 8
UI_PS = 800.0
CLOCK_PS = 2 * UI_PS
FIRST_DWELL_S = 16e-9
DWELL_S = 12e-9
SETTLE_S = 6e-9
LOCKED_PS = 3.0


class ClockingError(ValueError):
    pass


def half_period_ps(time, signal, level, periods=2):
    """Half period over the last one or two whole periods of a free-running tap."""
    edges = measure.crossings(time, signal, level, "rise")
    if len(edges) < 2:
        raise ClockingError(f"only {len(edges)} rising edges, need two for a half period")
    periods = min(periods, len(edges) - 1)
    return (edges[-1] - edges[-1 - periods]) / periods / 2 * 1e12


def settled_flag(signal, supply):
    """Logic value at the end of the run; a level between the rails is an error."""
    last = signal[-1] / supply
    if 0.2 < last < 0.8:
        raise ClockingError(f"flag ends at {last:.2f} of the supply, neither 0 nor 1")
    return int(last >= 0.8)


def tap_steps_ps(time, taps, level, clocks=2, clock_ps=CLOCK_PS):
    """Spacing of the tap rising edges over the last clock periods of clock_ps, split into the steps within a half
    period and the steps across a reset (tap 3 to 4 and tap 7 to 0)."""
    start = time[-1] - clocks * clock_ps * 1e-12
    events = sorted((edge, k) for k, tap in enumerate(taps) for edge in measure.crossings(time, tap, level, "rise") if edge >= start)
    if len(events) < TAPS + 1:
        raise ClockingError(f"only {len(events)} tap edges in the last {clocks} clock periods")
    steps = {k: [] for k in range(TAPS)}
    for (early, k), (late, following) in zip(events, events[1:]):
        if following != (k + 1) % TAPS:
            raise ClockingError(f"tap {following} rose after tap {k} at {late * 1e9:.3f} ns, out of order")
        steps[k].append((late - early) * 1e12)
    # each of the eight steps is averaged on its own first, so a window that ends mid-period weighs none twice
    means = {k: np.mean(found) for k, found in steps.items() if found}
    if len(means) < TAPS:
        raise ClockingError("no complete period of tap edges")
    within = [means[k] for k in range(TAPS) if k % 4 != 3]
    across = [means[k] for k in range(TAPS) if k % 4 == 3]
    return float(np.mean(within)), float(np.mean(across))


def kept_band(lags):
    """Band the bring-up step keeps: from the slowest band upward while lag stays 0; -1 when band 0 lags."""
    kept = -1
    for band, lag in enumerate(lags):
        if lag:
            break
        kept = band
    return kept


def lag_agrees(lags, halves, ui_ps=UI_PS):
    """Each band's flag reads 1 exactly where its free half period is under one unit interval, the clock's half period."""
    return all(bool(lag) == (half < ui_ps) for lag, half in zip(lags, halves, strict=True))


def chosen_band(halves):
    """Band whose free half period is the shortest not under a unit interval, as an exact flag would keep."""
    usable = [band for band, half in enumerate(halves) if half >= UI_PS]
    if not usable:
        raise ClockingError(f"no band runs at or above {UI_PS:.0f} ps: {', '.join(f'{h:.0f}' for h in halves)}")
    return max(usable)


def drift_range_ps(supplies):
    """Least and greatest free half period of the band kept at either supply extreme, over every supply.
    supplies maps a supply name to its four band half periods, and must hold the extremes low and high."""
    for extreme in ("low", "high"):
        if extreme not in supplies:
            raise ClockingError(f"no half periods at the {extreme} supply")
    kept = [chosen_band(supplies[extreme]) for extreme in ("low", "high")]
    seen = [halves[band] for band in kept for halves in supplies.values()]
    return min(seen), max(seen)


@post("ring")
def ring_figures(folder, values):
    supplies = {}
    for supply, tag in (("nominal", ""), ("low", "_lowvdd"), ("high", "_highvdd")):
        supplies[supply] = [values.get(f"ring_half_b{band}{tag}_ps") for band in range(BANDS)]
        if None in supplies[supply]:
            raise ClockingError(f"ring deck printed no half period at the {supply} supply for some band")
    energies = [values.get(f"ring_pj_b{band}") for band in range(BANDS)]
    if None in energies:
        raise ClockingError("ring deck printed no energy for some band")
    figures = {name: value for name, value in values.items() if name.startswith("ring_half_")}
    figures["ring_pj"] = energies[chosen_band(supplies["nominal"])]
    figures["ring_drift_min_ps"], figures["ring_drift_max_ps"] = drift_range_ps(supplies)
    return figures


@post("ring_lag")
def ring_lag_figures(folder, values, ui_ps=UI_PS):
    """Flags, kept band and tap steps of a run whose forwarded clock has a half period of ui_ps."""
    if not (isinstance(ui_ps, (int, float)) and math.isfinite(ui_ps) and ui_ps > 0):
        raise ClockingError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    table = measure.read_table(folder / "ring_lag.txt")
    time = table["time"]
    supply = float(np.median(table["v(vdd)"]))
    level = supply / 2
    ends = [FIRST_DWELL_S + band * DWELL_S for band in range(BANDS)]
    if time[-1] < ends[-1] * 0.999:
        raise ClockingError(f"run ends at {time[-1] * 1e9:.1f} ns, before the last band's dwell")
    lags, halves, windows = [], [], []
    for end in ends:
        settled = (time >= end - DWELL_S + SETTLE_S) & (time <= end)
        halves.append(half_period_ps(time[settled], table["v(free0)"][settled], level))
        lags.append(settled_flag(np.interp([end - 0.2e-9], time, table["v(lag)"]), supply))
        windows.append((time[settled], [table[f"v(ph{k})"][settled] for k in range(TAPS)], level))
    figures = {f"ring_lag_b{band}": float(lag) for band, lag in enumerate(lags)}
    band = kept_band(lags)
    figures["ring_band"] = float(band)
    figures["ring_lag_ok"] = float(lag_agrees(lags, halves, ui_ps))
    if band >= 0:
        step, reset_step = tap_steps_ps(*windows[band], clock_ps=2 * ui_ps)
        if abs(3 * step + reset_step - ui_ps) > LOCKED_PS:
            raise ClockingError(f"ring not locked to the clock in band {band}: "
                                f"a half period of taps spans {3 * step + reset_step:.1f} ps")
        figures["ring_step_ps"] = step
        figures["ring_reset_step_ps"] = reset_step
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ClockingError(f"{name} is not finite")
    return figures
