import tomllib

import numpy as np

from . import measure, ngspice, prbs

CODES = ngspice.ROOT / "lane" / "codes.toml"
UI = 800e-12
SETTLE = 60e-9
HALVES = ("e", "o")


def codes(corner):
    with open(CODES, "rb") as stream:
        table = tomllib.load(stream)
    if corner not in table.get("corner", {}):
        raise ValueError(f"{CODES.name} holds no codes for corner {corner}")
    return {key: value for key, value in table["corner"][corner].items() if key != "sweep"}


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


def run(folder, header, netlist, chosen, detail=False):
    """One lane run with the given codes, and its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.spice").write_text(code_parameters(chosen))
    ngspice.run(ngspice.ROOT / "benches" / "lane.sp", folder, header, netlist)
    return figures(measure.read_table(folder / "lane.dat"), detail)


def decisions(table, half, vdd):
    """Bits one half delivered, each with the instant its slicer sampled it."""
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
    if np.any(captures - sampled > UI * 1.5):
        raise measure.MeasureError(f"half {half} captured a bit more than 1.5 UI after its slicer clock")
    return sampled, bits


def figures(table, detail=False):
    time = table["time"]
    vdd = float(np.median(table["supply"]))
    sampled = {half: decisions(table, half, vdd) for half in HALVES}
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
    centre = measure.centring(instants, crossings, UI)

    start, stop = SETTLE, time[-1]
    supplies = [(table["supply"], table["current"]), (table["supplyq"], table["currentq"])]
    energy = measure.energy_per_bit(time, supplies, start, stop, (stop - start) / UI)
    found = {"errors": errors, "bits": compared, "eye_mv": min(heights) * 1e3, "centre_ps": centre, "energy_pj": energy * 1e12}
    if detail:
        phase = measure.eye_centre(crossings, UI)
        distance = (instants - phase + UI / 2) % UI - UI / 2
        found |= {"shift_ps": float(np.mean(distance)) * 1e12, "middle_even_mv": middles[0] * 1e3, "middle_odd_mv": middles[1] * 1e3}
    return found
