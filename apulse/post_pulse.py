import math
from pathlib import Path

import numpy as np

from . import measure
from .blocks import post

UI_PS = 800.0
UI = 800e-12
CLOCK_PERIOD = 2 * UI
STEP = 2e-12
RECORD = 7.2e-9
QUIET = 0.3e-9
TAIL = 0.01
CLOCK_PERIODS = 2
PULSES = ("victim", "first", "second", "short")


class PulseError(measure.MeasureError):
    pass


def bit_start(time, drive, level, ui=UI):
    """Instant the driver input crosses level upward at the start of its one bit; the bit must be one UI long."""
    rises = measure.crossings(time, drive, level, "rise")
    falls = measure.crossings(time, drive, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise PulseError(f"the driver input crosses {level:.3g} V upward {rises.size} times and downward "
                         f"{falls.size} times, where one bit crosses once each way")
    width = falls[0] - rises[0]
    if abs(width - ui) > 0.1 * ui:
        raise PulseError(f"the bit at the driver input is {width * 1e12:.0f} ps long, not one UI of {ui * 1e12:.0f} ps")
    return float(rises[0])


def window_mean(time, wave, start, stop):
    """Time average of wave from start to stop, on any grid of samples."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def aligned(time, drive, pad, level, ui=UI):
    """Pad voltage above its quiet level on a uniform grid from the driver input's crossing, and that level."""
    start = bit_start(time, drive, level, ui)
    if start - QUIET < time[0]:
        raise PulseError(f"the run starts {(start - time[0]) * 1e12:.0f} ps before the bit, "
                         f"less than the {QUIET * 1e12:.0f} ps that give the quiet level")
    if start + RECORD > time[-1]:
        raise PulseError(f"the run ends {(time[-1] - start) * 1e9:.2f} ns after the bit starts, "
                         f"before the {RECORD * 1e9:.1f} ns record")
    quiet = window_mean(time, pad, start - QUIET, start)
    grid = np.arange(round(RECORD / STEP) + 1) * STEP
    return grid, np.interp(start + grid, time, pad) - quiet, quiet


def responses(table, ui=UI):
    """Pulses of one bit of ui seconds on one grid from each driver input's crossing, and the victim's quiet level
    in volts."""
    time = table["time"]
    level = float(np.median(table["v(vddb)"])) / 2
    found = {}
    for name in PULSES:
        grid, found[name], quiet = aligned(time, table[f"v({name}_d)"], table[f"v({name}_pad)"], level, ui)
        if name == "victim":
            low = quiet
    found["time"] = grid
    peak = float(found["victim"].max())
    if peak <= -float(found["victim"].min()):
        raise PulseError("the victim's pulse goes further below its quiet level than above it")
    last = grid >= grid[-1] - ui
    for name in PULSES:
        tail = float(np.abs(found[name][last]).max())
        if tail > TAIL * peak:
            raise PulseError(f"the {name} pulse is still {tail * 1e3:.2f} mV in the last UI of the record, "
                             f"more than {TAIL:.0%} of the victim's peak")
    return found, low


def read_pulses(folder, ui=UI):
    """time, victim, first, second and short on one uniform grid, t = 0 at the victim driver input's crossing."""
    found, _ = responses(measure.read_table(Path(folder) / "pulse.txt"), ui)
    return found


def clock_pad_delay(time, drive, pad, level, period=CLOCK_PERIOD):
    """Delay from a clock driver input's rising crossing to the pad's next rising crossing of its own mean.

    The mean is taken over the last whole periods, and the delay is averaged over them."""
    rises = measure.crossings(time, drive, level, "rise")
    if rises.size < CLOCK_PERIODS + 1:
        raise PulseError(f"the clock driver input rises {rises.size} times, {CLOCK_PERIODS + 1} are needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods - period) > 0.05 * period):
        raise PulseError("the clock driver input does not rise once every clock period")
    starts = rises[-1 - CLOCK_PERIODS:-1]
    mean = window_mean(time, pad, starts[0], rises[-1])
    pad_rises = measure.crossings(time, pad, mean, "rise")
    delays = []
    for start in starts:
        later = pad_rises[(pad_rises > start) & (pad_rises < start + period)]
        if later.size != 1:
            raise PulseError(f"the clock pad rises through its mean {later.size} times in the period from "
                             f"{start * 1e9:.3f} ns, not once")
        delays.append(later[0] - start)
    return float(np.mean(delays))


def unit_interval(ui_ps):
    """A unit interval in seconds from picoseconds, which must be a positive number."""
    if not (isinstance(ui_ps, (int, float)) and math.isfinite(ui_ps) and ui_ps > 0):
        raise PulseError(f"the unit interval must be a positive number of ps, not {ui_ps!r}")
    return ui_ps / UI_PS * UI


@post("pulse")
def pulse_figures(folder, values, ui_ps=UI_PS):
    ui = unit_interval(ui_ps)
    table = measure.read_table(Path(folder) / "pulse.txt")
    found, low = responses(table, ui)
    level = float(np.median(table["v(vddb)"])) / 2
    delay = clock_pad_delay(table["time"], table["v(clock_d)"], table["v(clock_pad)"], level, 2 * ui)
    return {"pulse_low_mv": low * 1e3, "pulse_peak_mv": float(found["victim"].max()) * 1e3,
            "clock_pad_ps": delay * 1e12}
