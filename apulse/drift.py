import math
from pathlib import Path

import numpy as np

from . import lane, measure, ngspice, wiring

DECK = ngspice.ROOT / "benches" / "drift.sp"
UI_PS = 800.0
PERIOD = 1.6e-9
SCALES = {"nominal": 1.0, "low": 0.95, "high": 1.05}
FIRST_PERIODS = 18
# At a trained code high in the delay line the latency still settles by about a fifth a period after 14
# periods, so the run over the supplies holds each plateau longer than the run at code 0 needs.
SUPPLY_FIRST_PERIODS = 28
STEP_PERIODS = 22
MEASURED_PERIODS = 4
RAMP = 0.4e-9
LOCKED = 2e-12
SETTLED = 1.5e-12
PAIRS = 8
# The run before training steps pairs 0 to 3 only and takes pair k + 4 from pair k with the halves exchanged,
# since pair k + 4 selects the same two taps as pair k and the two banks are alike.
STEPPED_PAIRS = PAIRS // 2
# A pair change passes both taps for a period and its last edge off the old tap reaches cke up to two and a
# half periods after the select moves at ss_cold, so each pair is measured from three periods after its step.
CHANGE_PERIODS = 3
PAIR_MEASURED_PERIODS = 2
PAIR_PERIODS = CHANGE_PERIODS + 2 * PAIR_MEASURED_PERIODS
MOVED = 50e-12
SELECT_EDGE = 50e-12
BOUNDARY = 0.5e-12
CLOCKS = {"even": "v(cke)", "odd": "v(cko)"}
# starved rails of each ring stage at the start, as fractions of vdd (pmos rail, nmos rail)
RAIL_STARTS = {"xstage0": (0.94, 0.046), "xstage1": (0.925, 0.06), "xstage2": (0.925, 0.055),
               "xstage3": (0.925, 0.055), "xdummy": (0.925, 0.055), "xbalance0": (0.963, 0.028),
               "xbalance1": (0.963, 0.028), "xbalance2": (0.963, 0.028)}


class DriftError(measure.MeasureError):
    pass


def stepped(supplies):
    """The run at the nominal supply alone is the one before training, which steps through pairs 0 to 3."""
    return tuple(supplies) == ("nominal",)


def dwells(period=PERIOD):
    """(pair, start, stop) of each pair in the run before training: pair 0 while the ring and the duty loop
    settle, then each further pair one step at a time, as the logic changes it. Pair 0 is held for at least the
    time it is held at the nominal rate, since the loops settle in time rather than in clock periods."""
    first = math.ceil(FIRST_PERIODS * PERIOD / period - 1e-6)
    found = [(0, 0.0, first * period)]
    for pair in range(1, STEPPED_PAIRS):
        start = found[-1][2]
        found.append((pair, start, start + PAIR_PERIODS * period))
    return found


def schedule(supplies, period=PERIOD):
    """(name, start, stop) of each supply plateau in run order, nominal first."""
    unknown = [name for name in supplies if name not in SCALES]
    if unknown or "nominal" not in supplies or len(set(supplies)) != len(supplies):
        raise DriftError(f"supplies must hold nominal once and may add low and high, not {', '.join(supplies)}")
    if stepped(supplies):
        return [("nominal", 0.0, dwells(period)[-1][2])]
    plateaus = [("nominal", 0.0, SUPPLY_FIRST_PERIODS * period)]
    for name in ("low", "high"):
        if name in supplies:
            start = plateaus[-1][2]
            plateaus.append((name, start, start + RAMP + STEP_PERIODS * period))
    return plateaus


def selects(pair, supplies, period=PERIOD):
    """Sources of the three select bits, 0 or 1: held at pair, or stepped through the dwells from pair 0."""
    if not stepped(supplies):
        return [f"vselect{bit} select{bit} 0 dc {(pair >> bit) & 1}" for bit in range(3)]
    if pair != 0:
        raise DriftError(f"the run at the nominal supply alone steps the pairs from 0, so it takes pair 0, not {pair}")
    lines = []
    for bit in range(3):
        points = ["0 0"]
        for step, start, _ in dwells(period)[1:]:
            before, after = ((step - 1) >> bit) & 1, (step >> bit) & 1
            if before != after:
                points.append(f"{start:.6g} {before} {start + SELECT_EDGE:.6g} {after}")
        lines.append(f"vselect{bit} select{bit} 0 pwl({' '.join(points)})")
    return lines


def settings(codes, supplies, period=PERIOD):
    """The include of one run: static codes as .param lines, the pair select's sources and the supply steps
    the deck's source follows."""
    plateaus = schedule(supplies, period)
    chosen = {"reference_even": 0, "reference_odd": 0, **codes}
    lines = [lane.code_parameters(chosen).rstrip("\n")]
    lines += selects(chosen["pair"], supplies, period)
    stop = plateaus[-1][2]
    # a step the run does not ask for comes after its end, at the supply it already has
    ends = [end for _, _, end in plateaus[:-1]]
    scales = [SCALES[name] for name, _, _ in plateaus[1:]]
    while len(ends) < 2:
        ends.append(stop + (len(ends) + 1) * period)
        scales.append(scales[-1] if scales else 1.0)
    lines.append(f".param first_end={ends[0]:.6g} second_end={ends[1]:.6g} ramp={RAMP:.6g}")
    lines.append(f".param second_scale={scales[0]} third_scale={scales[1]}")
    lines.append(f".csparam stop_time={stop:.6g}")
    return "\n".join(lines) + "\n"


def held_settings(codes, supply, period=PERIOD):
    """The include of a run that holds one supply from its start, with the codes and pair held, for as long as
    the run over the supplies holds its first plateau."""
    if supply not in SCALES:
        raise DriftError(f"no supply {supply}; known: {', '.join(SCALES)}")
    chosen = {"reference_even": 0, "reference_odd": 0, **codes}
    stop = SUPPLY_FIRST_PERIODS * period
    scale = SCALES[supply]
    lines = [lane.code_parameters(chosen).rstrip("\n")]
    lines += [f"vselect{bit} select{bit} 0 dc {(chosen['pair'] >> bit) & 1}" for bit in range(3)]
    lines.append(f".param first_scale={scale} first_end={stop + period:.6g} second_end={stop + 2 * period:.6g} "
                 f"ramp={RAMP:.6g}")
    lines.append(f".param second_scale={scale} third_scale={scale}")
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


def delays(time, pad, clock, supply, start, stop, name="cke", period=PERIOD):
    """For each rising crossing of the clock at half the supply within start to stop, its delay after the
    rising crossing of the pad's mean before it. The mean is taken over whole clock periods of the window."""
    time, (pad, clock, supply) = measure._timebase(time, pad, clock, supply)
    # the run's last point may fall a rounding error short of the stop time it was given
    if stop > time[-1] and stop - time[-1] < 1e-12:
        stop = time[-1]
    if start < time[0] or stop > time[-1]:
        raise DriftError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    inside = (time >= start) & (time <= stop)
    periods = np.floor((stop - start) / period)
    if periods < 1:
        raise DriftError("the window holds no whole clock period")
    mean = window_mean(time, pad, stop - periods * period, stop)
    pad_rises = measure.crossings(time, pad, mean, "rise")
    level = float(np.median(supply[inside])) / 2
    rises = measure.crossings(time, clock, level, "rise")
    # Windows are half open, each moved early by a tolerance, so that a clock locked with its edges on the window
    # boundaries counts each edge in exactly one window.
    rises = rises[(rises >= start - BOUNDARY) & (rises < stop - BOUNDARY)]
    rises = rises[rises > pad_rises[0]] if pad_rises.size else rises[:0]
    if rises.size < 2:
        raise DriftError(f"{name} rises {rises.size} times after a pad edge in the window from "
                         f"{start * 1e9:.2f} ns, at least two are needed")
    gaps = np.diff(rises)
    if np.any(np.abs(gaps - period) > LOCKED):
        worst = gaps[np.argmax(np.abs(gaps - period))]
        raise DriftError(f"{name} is not locked to the clock in the window from {start * 1e9:.2f} ns: "
                         f"a period of {worst * 1e12:.1f} ps")
    return rises - pad_rises[np.searchsorted(pad_rises, rises) - 1]


def latency(time, pad, clock, supply, stop, periods=MEASURED_PERIODS, name="cke", period=PERIOD):
    """Latency modulo one clock period over the last periods before stop, in seconds.

    The periods before those are measured too, and the two means must agree within SETTLED; a run
    whose latency still moves fails rather than giving a value that is not yet the locked one."""
    later = delays(time, pad, clock, supply, stop - periods * period, stop, name, period)
    earlier = delays(time, pad, clock, supply, stop - 2 * periods * period, stop - periods * period, name, period)
    if min(later.size, earlier.size) < periods - 1:
        raise DriftError(f"fewer than {periods - 1} {name} edges in each half of the last {2 * periods} periods")
    value = circular_mean(later, period)
    move = wrapped(value - circular_mean(earlier, period), period)
    if abs(move) > SETTLED:
        raise DriftError(f"the {name} latency moved {move * 1e12:.1f} ps over the last {periods} periods before "
                         f"{stop * 1e9:.1f} ns, so it has not settled")
    return value


def pair_latencies(table, period=PERIOD):
    """path_latency_even_p{k}_ps and path_latency_odd_p{k}_ps of each pair k, from cke and cko at pairs 0 to 3
    of the run before training. A step must move each clock later by a tap, so a select that did not follow
    fails. Pair k + 4 takes the even latency of pair k as its odd one and the odd latency as its even one."""
    found = {}
    for half, column in CLOCKS.items():
        name = column[2:-1]
        before = None
        for pair, _, stop in dwells(period):
            periods = MEASURED_PERIODS if pair == 0 else PAIR_MEASURED_PERIODS
            value = latency(table["time"], table["v(pad)"], table[column], table["v(path)"], stop, periods, name, period)
            if before is not None:
                move = wrapped(value - before, period)
                if move < MOVED:
                    raise DriftError(f"the step to pair {pair} moved {name} by {move * 1e12:.1f} ps, where a tap "
                                     f"later is more than {MOVED * 1e12:.0f} ps")
            found[f"path_latency_{half}_p{pair}_ps"] = value * 1e12
            before = value
    for pair in range(STEPPED_PAIRS, PAIRS):
        found[f"path_latency_even_p{pair}_ps"] = found[f"path_latency_odd_p{pair - STEPPED_PAIRS}_ps"]
        found[f"path_latency_odd_p{pair}_ps"] = found[f"path_latency_even_p{pair - STEPPED_PAIRS}_ps"]
    return found


def drift(nominal, low=None, high=None, period=PERIOD * 1e12):
    """The supply's move of the latency with the larger magnitude, signed; each move is taken on the circle."""
    moves = [wrapped(other - nominal, period) for other in (low, high) if other is not None]
    if not moves:
        raise DriftError("drift needs the latency at the low or the high supply")
    return max(moves, key=abs)


def figures(table, supplies, period=PERIOD):
    """path_latency_ps at each supply of the run, and clock_drift_ps when low or high was run; the run at
    the nominal supply alone gives each pair's latency of cke and cko, and path_latency_ps from pair 0."""
    if stepped(supplies):
        found = pair_latencies(table, period)
        return {"path_latency_ps": found["path_latency_even_p0_ps"], **found}
    found = {}
    for name, _, stop in schedule(supplies, period):
        found[name] = latency(table["time"], table["v(pad)"], table["v(cke)"], table["v(path)"], stop,
                              period=period) * 1e12
    result = {"path_latency_ps": found["nominal"]}
    for name in ("low", "high"):
        if name in found:
            result[f"path_latency_{name}_ps"] = found[name]
    if len(found) > 1:
        result["clock_drift_ps"] = drift(found["nominal"], found.get("low"), found.get("high"), period * 1e12)
    return result


def ring_body(netlist_text):
    """Element lines of the ring's subcircuit in a cell netlist, each as lower-case words."""
    defined = sum(card.lower().split()[:2] == [".subckt", "ring"] for card in wiring.cards(netlist_text))
    if defined != 1:
        raise DriftError(f"the cell netlist defines the ring {defined} times, where once is needed")
    try:
        return wiring.body(netlist_text, "ring")[1]
    except wiring.WiringError:
        raise DriftError("the ring's subcircuit has no end") from None


def rail_starts(netlist_text, rings=("xclocks.xring",)):
    """.ic lines for the stages' starved rails of each ring instance path. The schematic's rails are inside each
    stage's subcircuit, and the extracted ring is flat with the stage's name joined to the rail's by an underscore."""
    body = ring_body(netlist_text)
    nodes = {word for words in body for word in words[1:] if "=" not in word}
    stages = [words[0] for words in body if words[-1] == "ring_stage"]
    if set(RAIL_STARTS) <= set(stages):
        joint = "."
    elif all(f"{stage}_rail_{side}" in nodes for stage in RAIL_STARTS for side in "pn"):
        joint = "_"
    else:
        raise DriftError("the ring's netlist has neither the stage subcircuits nor the extracted stage rails")
    return "".join(f".ic v({ring}.{stage}{joint}rail_p)={{{high}*vdd}} v({ring}.{stage}{joint}rail_n)={{{low}*vdd}}\n"
                   for ring in rings for stage, (high, low) in RAIL_STARTS.items())


def run(folder, header, netlist, codes, supplies=("nominal",), ui_ps=UI_PS):
    """One run of the drift deck at codes (band, pair, delay, iref_ua) over the supplies asked for, of
    nominal, low and high, with a forwarded clock of two unit intervals of ui_ps, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_rate(folder, ui_ps)
    period = PERIOD * ui_ps / UI_PS
    (folder / "codes.spice").write_text(settings(codes, tuple(supplies), period))
    (folder / "rails.spice").write_text(rail_starts(Path(netlist).read_text()))
    ngspice.run(DECK, folder, header, netlist)
    lane.starts((folder / f"{DECK.stem}.log").read_text(errors="replace"))
    return figures(measure.read_table(folder / "drift.txt"), tuple(supplies), period)


def run_held(folder, header, netlist, codes, supply, ui_ps=UI_PS):
    """One run of the drift deck that holds one supply throughout, and path_latency_ps at it. The bench runs
    each supply so, three runs at once, since one run stepping through them takes three times as long."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_rate(folder, ui_ps)
    period = PERIOD * ui_ps / UI_PS
    (folder / "codes.spice").write_text(held_settings(codes, supply, period))
    (folder / "rails.spice").write_text(rail_starts(Path(netlist).read_text()))
    ngspice.run(DECK, folder, header, netlist)
    lane.starts((folder / f"{DECK.stem}.log").read_text(errors="replace"))
    table = measure.read_table(folder / "drift.txt")
    stop = SUPPLY_FIRST_PERIODS * period
    return {"path_latency_ps": latency(table["time"], table["v(pad)"], table["v(cke)"], table["v(path)"], stop,
                                       period=period) * 1e12}


def held_figures(latencies, period=PERIOD):
    """The figures of the run over the supplies from one held run a supply: path_latency_ps at nominal,
    path_latency_low_ps and path_latency_high_ps, and clock_drift_ps."""
    if "nominal" not in latencies or not set(latencies) - {"nominal"} or set(latencies) - set(SCALES):
        raise DriftError(f"drift needs the nominal supply and low or high, not {', '.join(latencies)}")
    found = {"path_latency_ps": latencies["nominal"]}
    found |= {f"path_latency_{name}_ps": value for name, value in latencies.items() if name != "nominal"}
    found["clock_drift_ps"] = drift(latencies["nominal"], latencies.get("low"), latencies.get("high"), period * 1e12)
    return found
