import argparse
import json
import sys
import tomllib

from . import bench, lane, ngspice

STEPS = 3
LOWEST_DELAY, HIGHEST_DELAY = 8, 55


def block_figures(folder, header, corner, names):
    found = {}
    for name in names:
        deck = bench.DECKS / f"{name}.sp"
        values = ngspice.run(deck, folder / name, header, bench.own_netlist(deck, folder / name))
        posts = bench.post_processing()
        found.update(posts[name](folder / name, values) if name in posts else values)
    return found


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
        code = round((result[f"middle_{half}_mv"] - blocks["ladder_low_mv"]) / blocks["ladder_lsb_mean_mv"])
        updated[key] = min(max(code, 0), 31)
    return updated


def sweep(corner, folder):
    header, _ = ngspice.local_inputs(folder, corner)
    blocks = block_figures(folder, header, corner, ["ring_lag", "delay_line", "rx_ladder"])
    with open(lane.CODES, "rb") as stream:
        chosen = tomllib.load(stream)["corner"][corner]
    chosen = dict(chosen, band=int(blocks["ring_band"]))
    record = []
    for step in range(STEPS):
        run = folder / f"lane{step}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "codes.spice").write_text(lane.code_parameters(chosen))
        ngspice.run(ngspice.ROOT / "benches" / "lane.sp", run, header, bench.own_netlist(ngspice.ROOT / "benches" / "lane.sp", run), minutes=50)
        result = lane.figures(lane.measure.read_table(run / "lane.dat"), detail=True)
        record.append({"codes": dict(chosen), "result": {key: round(value, 2) for key, value in result.items()}})
        print(json.dumps(record[-1]), flush=True)
        if result["errors"] == 0 and abs(result["shift_ps"]) < 20:
            break
        chosen = next_codes(chosen, result, blocks)
    return chosen, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.choose")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = ngspice.ROOT / "build" / "choose" / args.corner
    chosen, record = sweep(args.corner, folder)
    (folder / "record.json").write_text(json.dumps({"corner": args.corner, "codes": chosen, "runs": record}, indent=1))
    print(json.dumps({"corner": args.corner, "codes": chosen}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
