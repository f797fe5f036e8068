import argparse
import json
import sys
import tomllib

from . import bench, lane, ngspice

STEPS = 3
LOWEST_DELAY, HIGHEST_DELAY = 8, 55


def next_codes(chosen, result, blocks):
    """Moves the pair and delay code by the measured distance from the eye centre, and each reference to the eye's middle."""
    move = -result["shift_ps"]
    pair_step = blocks["ring_step_ps"]
    code_step = blocks["dly_span_ps"] / 63
    position = chosen["pair"] * pair_step + chosen["delay"] * code_step + move
    pair, delay = chosen["pair"], chosen["delay"]
    for candidate in range(8):
        code = round((position - candidate * pair_step) / code_step)
        if LOWEST_DELAY <= code <= HIGHEST_DELAY:
            pair, delay = candidate, code
            break
    else:
        raise ValueError(f"no pair and code between {LOWEST_DELAY} and {HIGHEST_DELAY} reach {position:.0f} ps")
    updated = dict(chosen, pair=pair, delay=delay)
    for half, key in (("even", "reference_even"), ("odd", "reference_odd")):
        step = (blocks["ladder_high_mv"] - blocks["ladder_low_mv"]) / 31
        code = round((result[f"middle_{half}_mv"] - blocks["ladder_low_mv"]) / step)
        updated[key] = min(max(code, 0), 31)
    return updated


def sweep(corner, folder):
    header, _ = ngspice.local_inputs(folder, corner)
    blocks = bench.run_blocks(folder, header, None, {"ring_lag", "delay_line", "rx_ladder"})
    with open(lane.CODES, "rb") as stream:
        record = list(tomllib.load(stream)["corner"][corner].get("sweep", []))
    chosen = lane.codes(corner) | {"band": int(blocks["ring_band"])}
    for step in range(STEPS):
        run = folder / f"lane{step}"
        result = lane.run(run, header, bench.own_netlist(bench.DECKS / "lane.sp", run), chosen, detail=True)
        record.append({"codes": dict(chosen),
                       "result": {key: round(float(value), 2) for key, value in result.items()}})
        print(json.dumps(record[-1]), flush=True)
        if result["errors"] == 0 and abs(result["shift_ps"]) < 20:
            break
        chosen = next_codes(chosen, result, blocks)
    return chosen, record


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_codes(corner, chosen, record):
    """Rewrites the codes file with this corner's codes and the runs that chose them, keeping the other corners."""
    with open(lane.CODES, "rb") as stream:
        table = tomllib.load(stream)["corner"]
    table[corner] = dict(chosen, sweep=record)
    lines = ["# codes of the lane at each corner, with the sweep of lane runs that chose them (python3 -m apulse.choose)"]
    for name, entry in table.items():
        lines += ["", f"[corner.{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items() if key != "sweep"]
        for run in entry.get("sweep", []):
            lines += ["", f"[[corner.{name}.sweep]]"] + [f"{key} = {toml_value(value)}" for key, value in run.items()]
    lane.CODES.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.choose")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = ngspice.ROOT / "build" / "choose" / args.corner
    chosen, record = sweep(args.corner, folder)
    write_codes(args.corner, chosen, record)
    print(json.dumps({"corner": args.corner, "codes": chosen}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
