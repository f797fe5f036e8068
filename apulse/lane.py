import math

import numpy as np

from . import measure, ngspice, prbs, sources

UI_PS = 800.0
UI = 800e-12
SETTLE = 40e-9
HALVES = ("e", "o")
DECK = ngspice.ROOT / "benches" / "lane.sp"
# the generated sources of each rate the lane runs at, by unit interval in ps
SOURCES = {UI_PS: sources.TARGET, sources.FAST_UNIT_INTERVAL * 1000: sources.FAST_TARGET}
# The bench stops each rate's run once it has compared about 270 bits, where the rows need 254, since the sources
# run on to 362 bits at 1.25 Gb/s and 300 at 1.6 Gb/s.
BENCH_STOP_NS = {UI_PS: 263.0, sources.FAST_UNIT_INTERVAL * 1000: 214.0}


def code_parameters(chosen):
    """The static code levels as .param lines, one bit each, for the lane deck."""
    fields = {"band": (chosen["band"], 2), "sel": (chosen["pair"], 3), "dly": (chosen["delay"], 6),
              "codee": (chosen["reference_even"], 5), "codeo": (chosen["reference_odd"], 5)}
    lines = []
    for name, (value, width) in fields.items():
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{name} code {value} does not fit in {width} bits")
        lines += [f".param {name}{bit}_bit={(value >> bit) & 1}" for bit in range(width)]
    lines.append(f".param iref={chosen['iref_ua']}u")
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, chosen, aperture_ps, detail=False, stop_ns=None, ui_ps=UI_PS):
    """One lane run with the given codes, and its figures; aperture_ps is the slicer's aperture delay, and
    stop_ns ends the run before the deck's own stop time. ui_ps picks the sources of that rate."""
    if ui_ps not in SOURCES:
        raise ValueError(f"the lane has sources at unit intervals of {', '.join(f'{ui:g}' for ui in SOURCES)} ps, "
                         f"not {ui_ps!r}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sources.spice").write_text(SOURCES[ui_ps].read_text())
    codes = code_parameters(chosen)
    if stop_ns is not None:
        codes += stop_parameter(stop_ns)
    (folder / "codes.spice").write_text(codes)
    ngspice.run(DECK, folder, header, netlist)
    log = (folder / f"{DECK.stem}.log").read_text(errors="replace")
    starts(log)
    # the process's CPU time, since ngspice's own analysis time is read off the wall clock
    cpu = ngspice.cost(folder, DECK.stem)["cpu_s"]
    return figures(measure.read_table(folder / "lane.dat"), aperture_ps, cpu, detail, ui_ps / UI_PS * UI)


def stop_parameter(stop_ns):
    """The run's stop time as a .param line; the deck reads the codes after its sources, so this one is the last."""
    try:
        value = float(stop_ns)
    except (TypeError, ValueError):
        value = math.nan
    if not (math.isfinite(value) and SETTLE + 16 * UI < value * 1e-9 <= sources.STOP * 1e-9):
        raise ValueError(f"a lane run must stop more than 16 UI after its settling time and within its "
                         f"sources' {sources.STOP:g} ns, not at {stop_ns!r} ns")
    return f".param stop_time={value:g}n\n"


def starts(log):
    """Fails where ngspice dropped a starting point, which it only warns of, since the settle window relies on them."""
    dropped = [line.strip() for line in log.split("\n") if "IC on non-existent node" in line]
    if dropped:
        raise measure.MeasureError(f"the deck starts a node that the cells no longer have: {dropped[0]}")


def aperture(aperture_ps, ui=UI):
    """The slicer's aperture delay in seconds, from picoseconds."""
    try:
        value = float(aperture_ps)
    except (TypeError, ValueError):
        value = math.nan
    # an aperture of half a UI or more is not a delay after the clock pin, it is a unit slip
    if not (math.isfinite(value) and abs(value) < ui / 2 * 1e12):
        raise measure.MeasureError(f"aperture must be a delay in ps under half a UI, not {aperture_ps!r}")
    return value * 1e-12


def decisions(table, half, vdd, ui=UI):
    """Bits one half delivered, each with the instant its slicer's clock pin crossed vdd/2 before it."""
    instants, bits = [], []
    clock = table[f"ck{half}"]
    for k in range(4):
        taken, value = measure.captured_bits(table["time"], table[f"q{half}{k}"], table[f"ck{half}4_{k}"], vdd / 2, SETTLE)
        instants.append(taken)
        bits.append(value)
    captures, bits = np.concatenate(instants), np.concatenate(bits)
    edges = measure.crossings(table["time"], clock, vdd / 2, "rise")
    index = np.searchsorted(edges, captures) - 1
    if np.any(index < 0):
        raise measure.MeasureError(f"a capture of half {half} comes before any slicer clock")
    sampled = edges[index]
    if np.any(captures - sampled > ui * 1.5):
        raise measure.MeasureError(f"half {half} captured a bit more than 1.5 UI after its slicer clock")
    return sampled, bits


def figures(table, aperture_ps, cpu_s, detail=False, ui=UI):
    """Figures of a lane run at a unit interval of ui seconds; the slicers sample aperture_ps after their clock pins
    cross vdd/2, and cpu_s is ngspice's CPU time."""
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and 0 < ui < 1e-6):
        raise measure.MeasureError(f"the unit interval must be a positive number of seconds, not {ui!r}")
    delay = aperture(aperture_ps, ui)
    if not (isinstance(cpu_s, (int, float)) and math.isfinite(cpu_s) and cpu_s > 0):
        raise measure.MeasureError(f"CPU time must be a positive number of seconds, not {cpu_s!r}")
    time = table["time"]
    vdd = float(np.median(table["supply"]))
    sampled = {}
    for half in HALVES:
        pins, bits = decisions(table, half, vdd, ui)
        sampled[half] = (pins + delay, bits)
    instants, stream = measure.interleave(*sampled["e"], *sampled["o"])
    errors, compared, offset = measure.align(stream, prbs.prbs7(prbs.PERIOD))
    sent = prbs.prbs7(compared, offset)

    # eye at each slicer's sampling instants
    line = table["line"]
    values = measure.at(time, line, instants)
    even = np.isin(instants, sampled["e"][0])
    heights = [measure.eye_height(values[even == half], sent[even == half]) for half in (True, False)]
    middles = [(values[(even == half) & (sent == 1)].min() + values[(even == half) & (sent == 0)].max()) / 2 for half in (True, False)]
    level = (values[sent == 1].mean() + values[sent == 0].mean()) / 2
    crossings = measure.crossings(time, line, level, "both")
    crossings = crossings[crossings > SETTLE]
    centre = measure.centring(instants, crossings, ui)

    start, stop = SETTLE, time[-1]
    supplies = [(table["supply"], table["current"]), (table["supplyq"], table["currentq"])]
    energy = measure.energy_per_bit(time, supplies, start, stop, (stop - start) / ui)
    found = {"errors": errors, "bits": compared, "eye_mv": min(heights) * 1e3, "centre_ps": centre, "energy_pj": energy * 1e12,
             "cpu_s_per_bit": cpu_s / compared}
    if detail:
        phase = measure.eye_centre(crossings, ui)
        distance = (instants - phase + ui / 2) % ui - ui / 2
        found |= {"shift_ps": float(np.mean(distance)) * 1e12, "middle_even_mv": middles[0] * 1e3, "middle_odd_mv": middles[1] * 1e3}
    return found
