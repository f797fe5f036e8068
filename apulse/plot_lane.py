import argparse
import sys
from pathlib import Path

from . import lane, measure, plots


def lane_eye(folder, output):
    """The eye at the slicer input of one lane run, with both slicers' sampling instants."""
    table = measure.read_table(Path(folder) / "lane.dat")
    time = table["time"]
    vdd = float(table["supply"][0])
    instants = [edge for name in ("cke", "cko") for edge in measure.crossings(time, table[name], vdd / 2, "rise")]
    return plots.eye_plot(time, table["line"], lane.UI, lane.SETTLE, output, samples=instants,
                          title="eye at the slicer input, lane at tt (schematic)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.plot_lane")
    parser.add_argument("run", nargs="?", default="build/lane/tt/lane", help="folder of a lane run")
    parser.add_argument("--output", default="doc/plots/eye_tt.png")
    args = parser.parse_args(argv)
    try:
        lane_eye(args.run, args.output)
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
