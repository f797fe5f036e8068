import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

from . import measure, ngspice

DECK = ngspice.ROOT / "benches" / "channel.sp"


def sweep(folder):
    header, netlist = ngspice.local_inputs(folder, "tt", DECK)
    ngspice.run(DECK, folder / "channel", header, netlist)
    return measure.read_table(folder / "channel" / "channel_ac.txt", scale="frequency")


def draw(table, path):
    gigahertz = table["frequency"] / 1e9
    figure, (loss, coupling) = plot.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    loss.semilogx(gigahertz, table["loss_db"], label="long route")
    loss.semilogx(gigahertz, table["clock_db"], "--", label="clock route")
    loss.semilogx(gigahertz, table["short_db"], label="short route")
    loss.set_ylabel("insertion loss (dB)")
    coupling.semilogx(gigahertz, table["first_db"], label="first neighbour")
    coupling.semilogx(gigahertz, table["second_db"], ":", label="second neighbour")
    coupling.set_ylabel("far-end coupling (dB)")
    coupling.set_xlabel("frequency (GHz)")
    for axes in (loss, coupling):
        axes.axvline(0.625, color="grey", linewidth=0.8)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.plot_channel")
    parser.add_argument("--dir", default=str(ngspice.ROOT / "build" / "plot_channel"))
    parser.add_argument("--out", default=str(ngspice.ROOT / "doc" / "plots" / "channel_loss.png"))
    args = parser.parse_args(argv)
    try:
        table = sweep(Path(args.dir).resolve())
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    draw(table, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
