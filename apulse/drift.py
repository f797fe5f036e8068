import math
from pathlib import Path

import numpy as np

from . import lane, measure, ngspice, wiring

DECK = ngspice.ROOT / "benches" / "drift.sp"
UI_PS = 800.0
PERIOD = 1.6e-9
# The specification's supply range holds at every corner, so the clock path's supply steps over it in volts, and
# the trained point lies at the corner's own vdd, which is one of these.
SUPPLIES = {"low": 1.71, "middle": 1.8, "high": 1.89}
# a corner's vdd within this of a supply of the range is that supply
SAME_SUPPLY = 1e-3
FIRST_PERIODS = 18
# At a trained code high in the delay line the latency still settles by about a fifth a period after 14
# periods, so a held run lasts longer than the run at code 0 needs.
SUPPLY_FIRST_PERIODS = 28
MEASURED_PERIODS = 4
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


def before_training(supplies):
    """The stepped run is the one before training, at the corner's own supply, which steps through pairs 0 to 3."""
    if tuple(supplies) != ("nominal",):
        raise DriftError(f"the stepped run is the one before training, at the corner's own supply alone, "
                         f"not at {', '.join(supplies) or 'no supply'}; the supplies of the range are held runs")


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


def selects(pair, period=PERIOD):
    """Sources of the three select bits, 0 or 1, stepped through the dwells from pair 0."""
    if pair != 0:
        raise DriftError(f"the run before training steps the pairs from 0, so it takes pair 0, not {pair}")
    lines = []
    for bit in range(3):
        points = ["0 0"]
        for step, start, _ in dwells(period)[1:]:
            before, after = ((step - 1) >> bit) & 1, (step >> bit) & 1
            if before != after:
                points.append(f"{start:.6g} {before} {start + SELECT_EDGE:.6g} {after}")
        lines.append(f"vselect{bit} select{bit} 0 pwl({' '.join(points)})")
    return lines


def settings(codes, supplies=("nominal",), period=PERIOD):
    """The include of the run before training: static codes as .param lines and the pair select's sources. The
    clock path runs at the corner's own vdd, the deck's default."""
    before_training(supplies)
    chosen = {"reference_even": 0, "reference_odd": 0, **codes}
    lines = [lane.code_parameters(chosen).rstrip("\n")]
    lines += selects(chosen["pair"], period)
    lines.append(f".csparam stop_time={dwells(period)[-1][2]:.6g}")
    return "\n".join(lines) + "\n"


HELD_OPTIONS = ".options method=gear"


def held_settings(codes, supply, period=PERIOD):
    """The include of a run that holds the clock path at one supply of the range, in volts, with the codes and
    pair held, for as long as the run before training holds pair 0 and more."""
    if supply not in SUPPLIES:
        raise DriftError(f"no supply {supply}; known: {', '.join(SUPPLIES)}")
    chosen = {"reference_even": 0, "reference_odd": 0, **codes}
    lines = [lane.code_parameters(chosen).rstrip("\n")]
    lines += [f"vselect{bit} select{bit} 0 dc {(chosen['pair'] >> bit) & 1}" for bit in range(3)]
    lines.append(f".param path_supply={SUPPLIES[supply]}")
    lines.append(f".csparam stop_time={SUPPLY_FIRST_PERIODS * period:.6g}")
    # Gear, since the trapezoidal rule stalled at 0.9 ns at ss_hot and 1.8 V.
    lines.append(HELD_OPTIONS)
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


def figures(table, supplies=("nominal",), period=PERIOD):
    """Each pair's latency of cke and cko from the run before training, and path_latency_ps from pair 0."""
    before_training(supplies)
    found = pair_latencies(table, period)
    return {"path_latency_ps": found["path_latency_even_p0_ps"], **found}


def ring_body(netlist_text):
    """Element lines of the ring's subcircuit in a cell netlist, each as lower-case words."""
    defined = sum(card.lower().split()[:2] == [".subckt", "ring"] for card in wiring.cards(netlist_text))
    if defined != 1:
        raise DriftError(f"the cell netlist defines the ring {defined} times, where once is needed")
    try:
        return wiring.body(netlist_text, "ring")[1]
    except wiring.WiringError:
        raise DriftError("the ring's subcircuit has no end") from None


def rail_starts(netlist_text, rings=("xclocks.xring",), supply="vdd"):
    """.ic lines for the stages' starved rails of each ring instance path, as fractions of the parameter supply.
    The schematic's rails are inside each stage's subcircuit, and the extracted ring is flat with the stage's name
    joined to the rail's by an underscore."""
    body = ring_body(netlist_text)
    nodes = {word for words in body for word in words[1:] if "=" not in word}
    stages = [words[0] for words in body if words[-1] == "ring_stage"]
    if set(RAIL_STARTS) <= set(stages):
        joint = "."
    elif all(f"{stage}_rail_{side}" in nodes for stage in RAIL_STARTS for side in "pn"):
        joint = "_"
    else:
        raise DriftError("the ring's netlist has neither the stage subcircuits nor the extracted stage rails")
    return "".join(f".ic v({ring}.{stage}{joint}rail_p)={{{high}*{supply}}} v({ring}.{stage}{joint}rail_n)={{{low}*{supply}}}\n"
                   for ring in rings for stage, (high, low) in RAIL_STARTS.items())


def run(folder, header, netlist, codes, supplies=("nominal",), ui_ps=UI_PS):
    """The run before training: the drift deck at codes (band, pair 0, delay, iref_ua) at the corner's own supply,
    stepping pairs 0 to 3, with a forwarded clock of two unit intervals of ui_ps, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_rate(folder, ui_ps)
    period = PERIOD * ui_ps / UI_PS
    (folder / "codes.spice").write_text(settings(codes, tuple(supplies), period))
    (folder / "rails.spice").write_text(rail_starts(Path(netlist).read_text(), supply="path_supply"))
    ngspice.run(DECK, folder, header, netlist)
    lane.starts((folder / f"{DECK.stem}.log").read_text(errors="replace"))
    return figures(measure.read_table(folder / "drift.txt"), tuple(supplies), period)


def run_held(folder, header, netlist, codes, supply, ui_ps=UI_PS):
    """One run of the drift deck that holds the clock path at one supply of the range throughout, its
    path_latency_ps there and the corner's vdd that the deck printed. The bench runs the three supplies at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.write_rate(folder, ui_ps)
    period = PERIOD * ui_ps / UI_PS
    (folder / "codes.spice").write_text(held_settings(codes, supply, period))
    (folder / "rails.spice").write_text(rail_starts(Path(netlist).read_text(), supply="path_supply"))
    printed = ngspice.run(DECK, folder, header, netlist)
    lane.starts((folder / f"{DECK.stem}.log").read_text(errors="replace"))
    return held_latency(measure.read_table(folder / "drift.txt"), printed, supply, period)


def held_latency(table, printed, supply, period=PERIOD):
    """path_latency_ps at the end of a held run, and corner_vdd as the deck printed it. A run whose clock path
    was not at the supply asked for fails."""
    missing = {"corner_vdd", "path_supply"} - set(printed)
    if missing:
        raise DriftError(f"the drift deck printed no {' or '.join(sorted(missing))}")
    if abs(printed["path_supply"] - SUPPLIES[supply]) > SAME_SUPPLY:
        raise DriftError(f"the run held the clock path at {printed['path_supply']:g} V, not at the "
                         f"{supply} supply's {SUPPLIES[supply]:g} V")
    stop = SUPPLY_FIRST_PERIODS * period
    value = latency(table["time"], table["v(pad)"], table["v(cke)"], table["v(path)"], stop, period=period)
    return {"path_latency_ps": value * 1e12, "corner_vdd": printed["corner_vdd"]}


def trained_supply(corner_vdd):
    """The supply of the range at the corner's own vdd, where training sets the codes."""
    found = [name for name, volts in SUPPLIES.items() if abs(volts - corner_vdd) <= SAME_SUPPLY]
    if not found:
        raise DriftError(f"the corner's vdd of {corner_vdd:g} V is none of the range's supplies "
                         f"({', '.join(f'{volts:g}' for volts in SUPPLIES.values())} V)")
    return found[0]


def moves(latencies, corner_vdd, period=PERIOD):
    """Each other supply's move of the latency in ps from the trained supply's, taken on the circle."""
    unknown = set(latencies) - set(SUPPLIES)
    if unknown:
        raise DriftError(f"no supply {', '.join(sorted(unknown))}; known: {', '.join(SUPPLIES)}")
    trained = trained_supply(corner_vdd)
    if trained not in latencies:
        raise DriftError(f"drift needs the latency at the trained {trained} supply of {SUPPLIES[trained]:g} V")
    found = {name: wrapped(value - latencies[trained], period * 1e12) for name, value in latencies.items()
             if name != trained}
    if not found:
        raise DriftError("drift needs the latency at another supply of the range than the trained one")
    return found


def drift(latencies, corner_vdd, period=PERIOD):
    """The move of the latency from the trained supply with the largest magnitude, signed."""
    return max(moves(latencies, corner_vdd, period).values(), key=abs)


def held_figures(latencies, corner_vdd, period=PERIOD):
    """The figures from one held run a supply: path_latency_ps at the corner's own vdd, where training sets the
    codes, path_latency_low_ps, path_latency_middle_ps and path_latency_high_ps at 1.71, 1.8 and 1.89 V, and
    clock_drift_ps, the latency's largest move from the trained supply to the others."""
    trained = trained_supply(corner_vdd)
    found = {"clock_drift_ps": drift(latencies, corner_vdd, period), "path_latency_ps": latencies[trained]}
    found |= {f"path_latency_{name}_ps": latencies[name] for name in SUPPLIES if name in latencies}
    return found
