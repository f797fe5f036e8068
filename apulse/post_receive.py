from pathlib import Path

import numpy as np

from . import measure
from .blocks import post

SLICER = ("slicer_ok_2mv", "slicer_tcq_2mv_ps", "slicer_tcq_50mv_ps", "slicer_kick_mv", "slicer_pj",
          "slicer_aperture_ps", "slicer_aperture_rise_ps", "slicer_aperture_fall_ps")
INPUT = ("slicer_input_reset_ff", "slicer_input_decided_ff", "slicer_input_split")
APERTURE_RESOLUTION_PS = 2.0
# the strongarm counts as decided when its outputs lie at least half the supply apart
DECIDED_SPLIT = 0.5
# an input capacitance outside this range in fF comes from a unit or a probe gone wrong
INPUT_FF = (0.1, 1000)
LADDER = ("ladder_lsb_min_mv", "ladder_lsb_max_mv", "ladder_mid_mv", "ladder_low_mv", "ladder_high_mv",
          "ladder_reach_low_mv", "ladder_reach_high_mv", "ladder_settle_ps", "ladder_ua")
HALVES = {"e": "cke", "o": "cko"}
START = 5e-9
EARLIEST = 0.4e-9
LATER = 0.5e-9
WORD = 6.4e-9
MINIMUM_BITS = 32


def keep(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{deck}: no figure {', '.join(missing)}")
    return {name: values[name] for name in names}


@post("rx_slicer")
def slicer_figures(folder, values):
    """The slicer's figures, once the aperture search has shown a bracket and closed it to its resolution."""
    found = keep(values, SLICER + INPUT + ("slicer_aperture_bracket", "slicer_aperture_resolution_ps"), "rx_slicer")
    if found["slicer_aperture_bracket"] != 1:
        raise ValueError("rx_slicer: the aperture search's first trials did not fall either side of the aperture")
    resolution = found["slicer_aperture_resolution_ps"]
    if not 0 < resolution <= APERTURE_RESOLUTION_PS:
        raise ValueError(f"rx_slicer: the aperture search ended {resolution:g} ps wide, "
                         f"not within {APERTURE_RESOLUTION_PS:g} ps")
    return {name: found[name] for name in SLICER} | {"slicer_input_ff": input_capacitance(found)}


def input_capacitance(found):
    """The larger of the input's capacitance with the clock low and with it held high after a decision, in fF."""
    if not found["slicer_input_split"] >= DECIDED_SPLIT:
        raise ValueError(f"rx_slicer: the strongarm's outputs lie {found['slicer_input_split']:g} of the supply apart "
                         f"with the clock held high, so it did not decide")
    states = [found["slicer_input_reset_ff"], found["slicer_input_decided_ff"]]
    if not all(INPUT_FF[0] <= value <= INPUT_FF[1] for value in states):
        raise ValueError(f"rx_slicer: input capacitances of {states[0]:g} and {states[1]:g} fF are not both "
                         f"positive femtofarads from {INPUT_FF[0]:g} to {INPUT_FF[1]:g}")
    return max(states)


@post("rx_ladder")
def ladder_figures(folder, values):
    return keep(values, LADDER, "rx_ladder")


def count_errors(waves):
    """Compares every demux capture with the pattern bit at the slicer edge that it should hold, and gives the errors,
    the bits compared and the shortest time from a slicer edge to the capture that holds its decision.

    A capture at t holds the decision of the last slicer edge at or before t - EARLIEST, and q is read LATER after t.
    """
    needed = ["time", "v(vdd)", "v(vddq)", "v(stimulus)"]
    for half, clock in HALVES.items():
        needed += [f"v({clock})"] + [f"v({clock}4_{k})" for k in range(4)] + [f"v(q{half}{k})" for k in range(4)]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    logic = waves["v(vdd)"][0] / 2
    line = waves["v(vddq)"][0] / 2
    errors = bits = 0
    earliest = np.inf
    for half, clock in HALVES.items():
        decisions = measure.crossings(time, waves[f"v({clock})"], logic, "rise")
        for k in range(4):
            captures = measure.crossings(time, waves[f"v({clock}4_{k})"], logic, "rise")
            for capture in captures:
                if capture < START or capture + LATER > time[-1]:
                    continue
                earlier = decisions[decisions <= capture - EARLIEST]
                if earlier.size == 0 or capture - EARLIEST - earlier[-1] > WORD:
                    raise ValueError(f"capture on {clock}4_{k} at {capture * 1e9:.3f} ns has no slicer edge before it")
                sent = np.interp(earlier[-1], time, waves["v(stimulus)"]) > line
                held = np.interp(capture + LATER, time, waves[f"v(q{half}{k})"]) > logic
                errors += int(sent != held)
                bits += 1
                earliest = min(earliest, capture - earlier[-1])
    if bits < MINIMUM_BITS:
        raise ValueError(f"only {bits} captures compared, fewer than {MINIMUM_BITS}")
    return errors, bits, earliest


@post("rx_demux")
def demux_figures(folder, values):
    path = Path(folder) / "captures.txt"
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    errors, bits, earliest = count_errors(measure.read_table(path))
    found = keep(values, ("rx_data_pj",), "rx_demux")
    return {"demux_errors": errors, "demux_bits": bits, "demux_capture_ps": earliest * 1e12, **found}
