import math
import re
from pathlib import Path

import numpy as np

from . import measure
from .blocks import post

CODES = 64
PERIOD_PS = 1600.0
HALF_PS = 800.0
PAIRS = 8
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


def select_dwells(time, bits, level, shortest=100.0):
    """(start, end, pair) of each stretch in which the select bits hold one pair, from bit 0 up.

    Bits that change together cross the level a few ps apart, so a code held for less than
    shortest ps is a passing one and is merged into its neighbours."""
    time = np.asarray(time, dtype=float)
    code = sum((np.asarray(bit, dtype=float) >= level).astype(int) << place for place, bit in enumerate(bits))
    starts = np.concatenate([[0], np.flatnonzero(np.diff(code)) + 1])
    ends = np.append(starts[1:], len(code) - 1)
    dwells = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] < shortest:
            continue
        if dwells and dwells[-1][2] == code[first]:
            dwells[-1] = (dwells[-1][0], time[last], dwells[-1][2])
        else:
            dwells.append((time[first], time[last], int(code[first])))
    if not dwells:
        raise ValueError("the select holds no pair")
    for (_, _, before), (_, _, after) in zip(dwells, dwells[1:]):
        if (after - before) % PAIRS not in (1, PAIRS - 1):
            raise ValueError(f"the select moves from pair {before} to pair {after}, not one step")
    return dwells


def pair_delays(time, taps, output, dwells, level, start, offset):
    """Delays in ps from a rising edge of tap (pair + offset) mod 8 to the next rising edge of output, per pair.

    Each dwell that begins after start gives one, from the last tap edge before the select moves on,
    when the last change has long passed through both taps, or the edge before it where the record ends first."""
    ends = measure.crossings(time, output, level, "rise")
    found = {}
    for begin, end, pair in dwells:
        if begin < start:
            continue
        rises = measure.crossings(time, taps[(pair + offset) % PAIRS], level, "rise")
        rises = rises[(rises >= begin) & (rises < end)]
        later = [ends[ends > rise] for rise in rises]
        chosen = [(rise, after[0]) for rise, after in zip(rises, later) if len(after)]
        if not chosen or any(not len(after) and rise + HALF_PS <= time[-1] for rise, after in zip(rises, later)):
            raise ValueError(f"pair {pair} has no rising output edge after its tap within the record")
        rise, edge = chosen[-1]
        if edge - rise >= HALF_PS:
            raise ValueError(f"pair {pair}: the output rises {edge - rise:.0f} ps after its tap, over half a period")
        found.setdefault(pair, []).append(edge - rise)
    missing = sorted(set(range(PAIRS)) - set(found))
    if missing:
        raise ValueError(f"no steady dwell on pairs {missing}")
    return found


def pair_figures(time, taps, even, odd, bits, level, start):
    """Delay of each pair from its even tap to cke and from its odd tap to cko, and the worse spread."""
    dwells = select_dwells(time, bits, level)
    figures, spreads = {}, []
    for name, output, offset in (("even", even, 0), ("odd", odd, PAIRS // 2)):
        delays = pair_delays(time, taps, output, dwells, level, start, offset)
        for pair in range(PAIRS):
            figures[f"psel_delay_{name}_p{pair}_ps"] = float(np.mean(delays[pair]))
        every = np.concatenate([delays[pair] for pair in range(PAIRS)])
        spreads.append(every.max() - every.min())
    figures["psel_pair_spread_ps"] = float(max(spreads))
    return figures


@post("phase_sel")
def phase_sel_figures(folder, values):
    for name in ("psel_pj", "psel_level_v", "psel_settle_ns"):
        if name not in values:
            raise ValueError(f"phase_sel: the run printed no {name}")
    waves = measure.read_table(Path(folder) / "phase_sel_wave.txt")
    taps = [f"v(ph{tap})" for tap in range(PAIRS)]
    bits = [f"v(sel{bit})" for bit in range(3)]
    for name in ("v(cke_in)", "v(cko_in)", *taps, *bits):
        if name not in waves:
            raise ValueError(f"phase_sel: no {name} in the waveform file")
    time, level, start = waves["time"] * 1e12, values["psel_level_v"], values["psel_settle_ns"] * 1e3
    figures = select_figures(time, waves["v(cke_in)"], waves["v(cko_in)"], level, start)
    figures |= pair_figures(time, [waves[name] for name in taps], waves["v(cke_in)"], waves["v(cko_in)"],
                            [waves[name] for name in bits], level, start)
    figures["psel_pj"] = values["psel_pj"]
    return figures
