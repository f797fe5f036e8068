import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import drift, ngspice, post_timing

STEPPED = ngspice.ROOT / "benches" / "delay_line.sp"
SETTLED = ngspice.ROOT / "benches" / "reference" / "delay_line_settled.sp"
SUPPLY = ngspice.ROOT / "benches" / "reference" / "delay_line_supply.sp"
SUPPLIES = tuple(drift.SUPPLIES.values())
SUPPLY_CODES = (0, 32, 63)
COLUMNS = ("rise", "fall", "odd")
ROW_FIGURES = ("dly_step_min_ps", "dly_step_max_ps", "dly_span_ps", "dly_fall_span_ps", "dly_mismatch_ps")
# About a quarter of the least code step, and well below the 7 to 16 ps by which the third edge after the
# operating point read short at some code at each corner.
TOLERANCE_PS = 2.0
ENERGY_TOLERANCE_PCT = 1.0


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def differences(stepped, settled):
    """Per-code differences of the stepped curve from the settled one, and their largest and rms for each column
    and the difference of each row figure. Each curve is (rise, fall, odd) in ps at every code."""
    found = {"codes": {}}
    for name, new, old in zip(COLUMNS, stepped, settled, strict=True):
        new, old = np.asarray(new, dtype=float), np.asarray(old, dtype=float)
        if len(new) != post_timing.CODES or len(old) != post_timing.CODES:
            raise ValueError(f"the {name} curves need {post_timing.CODES} codes, not {len(new)} and {len(old)}")
        change = new - old
        found["codes"][name] = change
        found[f"{name}_largest_ps"] = largest(change)
        found[f"{name}_rms_ps"] = float(np.sqrt(np.mean(change ** 2)))
    new, old = post_timing.curve_figures(*stepped), post_timing.curve_figures(*settled)
    for name in ROW_FIGURES:
        found[f"stepped_{name}"] = new[name]
        found[f"settled_{name}"] = old[name]
        found[f"difference_{name}"] = new[name] - old[name]
    return found


def energy_pct(stepped, settled):
    if not settled > 0:
        raise ValueError(f"the settled run's energy must be positive, not {settled}")
    return (stepped - settled) / settled * 100


def agrees(found, tolerance=TOLERANCE_PS):
    worst = [found[f"{name}_largest_ps"] for name in COLUMNS] + [found[f"difference_{name}"] for name in ROW_FIGURES]
    energy = abs(found.get("difference_dly_pct", 0.0)) <= ENERGY_TOLERANCE_PCT
    return energy and all(abs(value) <= tolerance for value in worst)


def report(found):
    lines = ["delay_difference code rise fall odd"]
    for code in range(post_timing.CODES):
        lines.append(f"delay_difference {code} " + " ".join(f"{found['codes'][name][code]:.3f}" for name in COLUMNS))
    lines += [f"{name} = {value:.4g}" for name, value in found.items() if name != "codes"]
    lines.append(f"agree = {int(agrees(found))}")
    return lines


def read(log):
    """The delay curve and the energy of one run's log."""
    text = Path(log).read_text(errors="replace")
    values = ngspice.figures(text)
    if "dly_pj" not in values:
        raise ValueError(f"{log}: the run printed no dly_pj")
    return post_timing.read_curve(text), values["dly_pj"]


def read_supply(text):
    """Rising and falling delay in ps by (supply, code), from the delay_supply lines of a log."""
    found = {}
    for line in re.findall(r"^delay_supply\s+(.*)$", text, re.M):
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"delay_supply line has {len(words)} fields, expected 4: {line!r}")
        try:
            supply, code, rise, fall = (float(word) for word in words)
        except ValueError:
            raise ValueError(f"delay_supply line is not numeric: {line!r}") from None
        if not (math.isfinite(rise) and math.isfinite(fall)):
            raise ValueError(f"delay_supply line has a non-finite delay: {line!r}")
        found[(round(supply, 3), int(code))] = (rise, fall)
    missing = [key for key in ((supply, code) for supply in SUPPLIES for code in SUPPLY_CODES) if key not in found]
    if missing:
        raise ValueError(f"delay_supply lacks {len(missing)} points, first {missing[0]}")
    return found


def supply_moves(delays):
    """Each code's rising delay at every supply, and its move from the lowest supply to the highest."""
    found = {}
    for code in SUPPLY_CODES:
        for supply in SUPPLIES:
            found[f"dly_rise_c{code}_{supply:.2f}v_ps"] = delays[(supply, code)][0]
        found[f"dly_supply_move_c{code}_ps"] = delays[(SUPPLIES[-1], code)][0] - delays[(SUPPLIES[0], code)][0]
    return found


def run(deck, folder, corner):
    header, cells = ngspice.local_inputs(folder, corner, deck)
    ngspice.run(deck, folder, header, cells)
    return read(Path(folder) / f"{deck.stem}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.delay_settled")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--logs", nargs=2, metavar=("STEPPED", "SETTLED"), help="compare two finished runs' logs")
    parser.add_argument("--supply", action="store_true", help="the line's delay at three codes over the supply range")
    args = parser.parse_args(argv)
    folder = Path(args.dir or ngspice.ROOT / "build" / "delay_settled" / args.corner).resolve()
    if args.supply:
        return supply_main(folder, args.corner)
    try:
        if args.logs:
            (stepped_curve, stepped_pj), (settled_curve, settled_pj) = (read(log) for log in args.logs)
        else:
            with ThreadPoolExecutor(2) as pool:
                stepped = pool.submit(run, STEPPED, folder / "stepped", args.corner)
                settled = pool.submit(run, SETTLED, folder / "settled", args.corner)
                (stepped_curve, stepped_pj), (settled_curve, settled_pj) = stepped.result(), settled.result()
        found = differences(stepped_curve, settled_curve)
        found["difference_dly_pct"] = energy_pct(stepped_pj, settled_pj)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"delay_settled failed: {error}", file=sys.stderr)
        return 1
    for line in report(found):
        print(line)
    if not args.logs:
        for name, deck in (("stepped", STEPPED), ("settled", SETTLED)):
            print(f"cost {name}: {ngspice.cost(folder / name, deck.stem)['cpu_s']:.1f} CPU s", file=sys.stderr)
    return 0 if agrees(found) else 1


def supply_main(folder, corner):
    try:
        header, cells = ngspice.local_inputs(folder, corner, SUPPLY)
        ngspice.run(SUPPLY, folder, header, cells)
        moves = supply_moves(read_supply((folder / f"{SUPPLY.stem}.log").read_text(errors="replace")))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"delay_settled failed: {error}", file=sys.stderr)
        return 1
    for name, value in moves.items():
        print(f"{name} = {value:.4g}")
    print(f"cost supply: {ngspice.cost(folder, SUPPLY.stem)['cpu_s']:.1f} CPU s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
