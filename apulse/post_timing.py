import math
import re
from pathlib import Path

import numpy as np

from . import measure
from .blocks import post

CODES = 64
PERIOD_PS = 1600.0
HALF_PS = 800.0
CURVE = re.compile(r"^delay_curve\s+(.*)$", re.M)


def read_curve(text):
    """Rising, falling and odd-path delay in ps for each code, from the delay_curve lines of a log."""
    rows = {}
    for line in CURVE.findall(text):
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"delay_curve line has {len(words)} fields, expected 4: {line!r}")
        try:
            code, *delays = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"delay_curve line is not numeric: {line!r}") from None
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"delay_curve code out of range: {line!r}")
        if not all(math.isfinite(delay) for delay in delays):
            raise ValueError(f"delay_curve line has a non-finite delay: {line!r}")
        rows[int(code)] = delays
    missing = sorted(set(range(CODES)) - set(rows))
    if missing:
        raise ValueError(f"delay curve lacks {len(missing)} codes, first {missing[0]}")
    table = np.array([rows[code] for code in range(CODES)])
    return table[:, 0], table[:, 1], table[:, 2]


def curve_figures(rise, fall, odd):
    rise, fall, odd = (np.asarray(values, dtype=float) for values in (rise, fall, odd))
    if not all(len(values) == CODES for values in (rise, fall, odd)):
        raise ValueError(f"delay curve needs {CODES} codes")
    steps = np.diff(rise)
    return {
        "dly_step_min_ps": float(steps.min()),
        "dly_step_max_ps": float(steps.max()),
        "dly_span_ps": float(rise[-1] - rise[0]),
        "dly_fall_span_ps": float(fall[-1] - fall[0]),
        "dly_mismatch_ps": float(np.abs(odd - rise).max()),
    }


@post("delay_line")
def delay_line_figures(folder, values):
    log = Path(folder) / "delay_line.log"
    if not log.exists():
        raise ValueError(f"delay_line: no log at {log}")
    if "dly_pj" not in values:
        raise ValueError("delay_line: the run printed no dly_pj")
    figures = curve_figures(*read_curve(log.read_text(errors="replace")))
    figures["dly_pj"] = values["dly_pj"]
    return figures


def pulse_widths(rises, falls):
    """Shortest high and low time between successive crossings."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    high = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 1]
    low = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if a[1] == 0]
    if not high or not low:
        raise ValueError("clock has no complete high and low pulse")
    return min(high), min(low)


def extra_edges(rises):
    """Rising edges seen minus those a clock at the same phase at both ends would have.

    The window starts and ends on the same pair, so the net phase move is zero and the
    first-to-last span holds a whole number of periods."""
    if len(rises) < 2:
        raise ValueError("fewer than two rising edges")
    periods = (rises[-1] - rises[0]) / PERIOD_PS
    if abs(periods - round(periods)) > 0.1:
        raise ValueError(f"first and last rising edges are {periods:.2f} periods apart, not on one pair")
    return len(rises) - (round(periods) + 1)


def steady(rises, tolerance=40.0):
    """Rising edges whose previous and next periods are both one tap period."""
    rises = np.asarray(rises)
    before = np.diff(rises, prepend=-np.inf)
    after = np.diff(rises, append=np.inf)
    keep = (np.abs(before - PERIOD_PS) < tolerance) & (np.abs(after - PERIOD_PS) < tolerance)
    return rises[keep]


def pair_mismatch(even_rises, odd_rises):
    """Largest |odd - even - half period| over steady edges, each even edge with the next odd one."""
    even, odd = steady(even_rises), steady(odd_rises)
    gaps = []
    for edge in even:
        later = odd[(odd > edge) & (odd < edge + PERIOD_PS)]
        if len(later):
            gaps.append(abs(later[0] - edge - HALF_PS))
    if not gaps:
        raise ValueError("no steady pair of even and odd edges")
    return max(gaps)


def select_figures(time, even, odd, level, start):
    keep = time >= start
    time, even, odd = time[keep], even[keep], odd[keep]
    highs, lows, counts = [], [], []
    edges = {}
    for name, wave in (("even", even), ("odd", odd)):
        rises = measure.crossings(time, wave, level, "rise")
        falls = measure.crossings(time, wave, level, "fall")
        high, low = pulse_widths(rises, falls)
        highs.append(high)
        lows.append(low)
        edges[name] = rises
        # an edge that reaches only one of the outer levels shows as a count difference there
        for fraction in (0.5, 1.5):
            counts.append(extra_edges(measure.crossings(time, wave, level * fraction, "rise")))
    return {
        "psel_min_high_ps": float(min(highs)),
        "psel_min_low_ps": float(min(lows)),
        "psel_extra_edges": float(max(counts, key=abs)),
        "psel_mismatch_ps": float(pair_mismatch(edges["even"], edges["odd"])),
    }


@post("phase_sel")
def phase_sel_figures(folder, values):
    for name in ("psel_pj", "psel_level_v", "psel_settle_ns"):
        if name not in values:
            raise ValueError(f"phase_sel: the run printed no {name}")
    waves = measure.read_table(Path(folder) / "phase_sel_wave.txt")
    for name in ("v(cke_in)", "v(cko_in)"):
        if name not in waves:
            raise ValueError(f"phase_sel: no {name} in the waveform file")
    figures = select_figures(waves["time"] * 1e12, waves["v(cke_in)"], waves["v(cko_in)"], values["psel_level_v"],
                             values["psel_settle_ns"] * 1e3)
    figures["psel_pj"] = values["psel_pj"]
    return figures
