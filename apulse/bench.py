import argparse
import math
import os
import sys
from pathlib import Path

from . import ngspice

DECKS = ngspice.ROOT / "benches"


def block_decks():
    return sorted(path.stem for path in DECKS.glob("*.sp") if not path.stem.startswith("lane"))


def inputs(args):
    """signoff's header and netlist where it runs the bench, else ones made here for the named corner."""
    if os.environ.get("SIGNOFF_HEADER"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(args.dir or ngspice.ROOT / "build" / "work" / args.corner).resolve()
    header, _ = ngspice.local_inputs(folder, args.corner)
    return folder, header, None


def own_netlist(deck, folder):
    """Outside signoff each deck gets only the cells it uses, so one cell's edit can't break another's run."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(ngspice.cell_netlist(deck))
    return path


def post_processing():
    from . import blocks
    return blocks.POST


def run_blocks(folder, header, netlist, only):
    posts = post_processing()
    found = {}
    for name in block_decks():
        if only and name not in only:
            continue
        deck = DECKS / f"{name}.sp"
        values = ngspice.run(deck, folder / name, header, netlist or own_netlist(deck, folder / name))
        if name in posts:
            values = posts[name](folder / name, values)
        found.update(values)
    return found


def run_lane(folder, header, netlist, corner):
    from . import lane
    deck = DECKS / "lane.sp"
    return lane.run(folder / "lane", header, netlist or own_netlist(deck, folder / "lane"), lane.codes(corner))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.bench")
    parser.add_argument("bench", choices=("blocks", "lane"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir")
    parser.add_argument("--only", default=os.environ.get("APULSE_ONLY", ""), help="block decks to run, with commas")
    args = parser.parse_args(argv)
    folder, header, netlist = inputs(args)
    only = {name for name in args.only.split(",") if name}
    try:
        if args.bench == "blocks":
            values = run_blocks(folder, header, netlist, only)
        else:
            values = run_lane(folder, header, netlist, args.corner)
    except (ngspice.SimulationError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
