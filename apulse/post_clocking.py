import math
from pathlib import Path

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
# The flag's designed floor: it reads 1 in a band whose free half period is under this, which is the clock's half
# period plus the kept band's largest drift over the supply range at either end of iref's.
FLOOR_PS = 850.0
# the ring deck's supplies in units of 10 mV and iref's ends in units of 0.1 uA, as its names print them
SUPPLY_STEPS = (171, 180, 189)
IREF_STEPS = (475, 525)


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


def lag_covers(lags, halves, floor_ps):
    """Each band whose free half period is under floor_ps has its flag at 1."""
    return all(lag or half >= floor_ps for lag, half in zip(lags, halves, strict=True))


def designed_floor_ps(ui_ps=UI_PS):
    """The flag's designed floor for a clock whose half period is ui_ps."""
    return ui_ps + FLOOR_PS - UI_PS


def chosen_band(halves, floor_ps=FLOOR_PS):
    """Band whose free half period is the shortest at or above the flag's floor, as the bring-up step would keep.
    A band not run is None, and every band faster than the chosen one must have run."""
    usable = [band for band, half in enumerate(halves) if half is not None and half >= floor_ps]
    if not usable:
        shown = ", ".join("not run" if half is None else f"{half:.0f}" for half in halves)
        raise ClockingError(f"no band runs at or above {floor_ps:.0f} ps: {shown}")
    chosen = max(usable)
    if None in halves[chosen:]:
        raise ClockingError(f"band {halves.index(None, chosen)} did not run, so band {chosen} can't be the kept one")
    return chosen


def drift_range_ps(supplies, floor_ps=FLOOR_PS):
    """Least and greatest free half period of the bands kept at the lowest and the highest supply, each run at
    every supply. supplies maps a supply in volts to its four band half periods, None where a band did not run."""
    if len(supplies) < 2:
        raise ClockingError(f"half periods at {len(supplies)} supplies, need both ends of the range")
    ends = (min(supplies), max(supplies))
    kept = {chosen_band(supplies[end], floor_ps) for end in ends}
    seen = []
    for band in sorted(kept):
        for supply, halves in supplies.items():
            if halves[band] is None:
                raise ClockingError(f"band {band}, kept at an end of the supply range, did not run at {supply:.2f} V")
            seen.append(halves[band])
    return min(seen), max(seen)


def ring_halves(values, tag):
    """The four band half periods printed under one tag, None for a band that did not run. A supply where no
    band ran is judged by the kept band that should have run there."""
    return [values.get(f"ring_half_b{band}{tag}_ps") for band in range(BANDS)]


@post("ring")
def ring_figures(folder, values):
    """Energy of the band kept at the corner's own supply and nominal iref, and the least and greatest free half
    period of the bands kept at each end of the supply range, run over the whole range at both ends of iref's."""
    if values.get("ring_floor_ps") != FLOOR_PS:
        raise ClockingError(f"the ring deck kept its bands over a floor of {values.get('ring_floor_ps')} ps, "
                            f"not the flag's {FLOOR_PS:.0f}")
    figures = {name: value for name, value in values.items() if name.startswith("ring_half_")}
    kept = chosen_band(ring_halves(values, ""))
    if f"ring_pj_b{kept}" not in values:
        raise ClockingError(f"ring deck printed no energy for band {kept}")
    figures["ring_pj"] = values[f"ring_pj_b{kept}"]
    ranges = []
    for current in IREF_STEPS:
        supplies = {supply / 100: ring_halves(values, f"_v{supply}_i{current}") for supply in SUPPLY_STEPS}
        ranges.append(drift_range_ps(supplies))
    figures["ring_drift_min_ps"] = min(low for low, _ in ranges)
    figures["ring_drift_max_ps"] = max(high for _, high in ranges)
    return figures


def tap_edges_ps(time, taps, supply):
    """Greatest mean 20 to 80 % rising and falling time over the taps, each edge from the last crossing of its
    starting level before it reaches the other."""
    found = {"rise": [], "fall": []}
    for k, tap in enumerate(taps):
        for direction, start, stop in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
            begins = measure.crossings(time, tap, start * supply, direction)
            times = []
            for end in measure.crossings(time, tap, stop * supply, direction):
                before = begins[begins < end]
                if before.size:
                    times.append(end - before[-1])
            if len(times) < 2:
                raise ClockingError(f"tap {k} has {len(times)} whole {direction} edges, need two")
            found[direction].append(float(np.mean(times)) * 1e12)
    return max(found["rise"]), max(found["fall"])


def band_steps(folder):
    """Supply, settled flag, free half period and tap window of each band of one run of the band-step deck."""
    table = measure.read_table(Path(folder) / "ring_lag.txt")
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
        windows.append((time[settled], [table[f"v(ph{k})"][settled] for k in range(TAPS)]))
    return supply, lags, halves, windows


def finite(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ClockingError(f"{name} is not finite")
    return figures


def unit_interval(ui_ps):
    if not (isinstance(ui_ps, (int, float)) and math.isfinite(ui_ps) and ui_ps > 0):
        raise ClockingError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    return float(ui_ps)


@post("ring_lag")
def ring_lag_figures(folder, values, ui_ps=UI_PS):
    """Flags, kept band, tap steps and tap edges of a run whose forwarded clock has a half period of ui_ps. The
    flag is judged here against its designed floor alone, and supply_figures judges it against the drift too."""
    ui_ps = unit_interval(ui_ps)
    supply, lags, halves, windows = band_steps(folder)
    figures = {f"ring_lag_b{band}": float(lag) for band, lag in enumerate(lags)}
    figures |= {f"ring_free_b{band}_ps": half for band, half in enumerate(halves)}
    band = kept_band(lags)
    figures["ring_band"] = float(band)
    figures["ring_lag_ok"] = float(lag_covers(lags, halves, designed_floor_ps(ui_ps)))
    if band >= 0:
        step, reset_step = tap_steps_ps(*windows[band], supply / 2, clock_ps=2 * ui_ps)
        if abs(3 * step + reset_step - ui_ps) > LOCKED_PS:
            raise ClockingError(f"ring not locked to the clock in band {band}: "
                                f"a half period of taps spans {3 * step + reset_step:.1f} ps")
        figures["ring_step_ps"] = step
        figures["ring_reset_step_ps"] = reset_step
    figures["ring_tap_rise_ps"], figures["ring_tap_fall_ps"] = tap_edges_ps(*windows[max(band, 0)], supply)
    return finite(figures)


def supply_figures(runs, ui_ps=UI_PS):
    """The bands that the flag keeps at the lowest and the highest supply of runs (supply in volts to the run
    folder of the band-step deck), each run at both ends: their least and greatest free half period, their
    largest drift between the ends, and whether the flag reads 1 in every band under its designed floor and under
    the clock's half period plus that drift, in every run."""
    ui_ps = unit_interval(ui_ps)
    if len(runs) < 2:
        raise ClockingError(f"band-step runs at {len(runs)} supplies, need both ends of the range")
    steps = {supply: band_steps(folder) for supply, folder in runs.items()}
    ends = (min(steps), max(steps))
    for supply, (measured, *_) in steps.items():
        if abs(measured - supply) > 0.005:
            raise ClockingError(f"the run for {supply:.2f} V ran at {measured:.3f} V")
    kept = [kept_band(steps[end][1]) for end in ends]
    for end, band in zip(ends, kept):
        if band < 0:
            raise ClockingError(f"the flag keeps no band at {end:.2f} V, band 0 lags")
    seen = [steps[end][2][band] for band in set(kept) for end in ends]
    drift = max(abs(steps[ends[0]][2][band] - steps[ends[1]][2][band]) for band in set(kept))
    floor = max(designed_floor_ps(ui_ps), ui_ps + drift)
    figures = {"ring_band_low": float(kept[0]), "ring_band_high": float(kept[1]), "supply_drift_ps": min(seen),
               "band_ceiling_ps": max(seen), "ring_drift_ps": drift, "ring_floor_ps": floor,
               "ring_lag_ok": float(all(lag_covers(lags, halves, floor) for _, lags, halves, _ in steps.values()))}
    for end, tag in zip(ends, ("low", "high")):
        figures |= {f"ring_free_b{band}_{tag}_ps": half for band, half in enumerate(steps[end][2])}
        figures |= {f"ring_lag_b{band}_{tag}": float(lag) for band, lag in enumerate(steps[end][1])}
    return finite(figures)
