import argparse
import sys
from pathlib import Path

from . import ngspice
from .post_timing import read_curve

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def delay_curve_plot(runs, output):
    """Rising delay against code, one line per corner, from the delay_line logs of block runs."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    curves = {}
    for corner in CORNERS:
        log = Path(runs) / corner / "delay_line" / "delay_line.log"
        if not log.exists():
            raise ValueError(f"no delay_line run at {corner}: {log}")
        curves[corner] = read_curve(log.read_text(errors="replace"))[0]

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=120)
    for corner, rise in curves.items():
        axes.plot(range(len(rise)), rise, marker=".", markersize=3, linewidth=1, label=corner)
    axes.set_xlabel("code")
    axes.set_ylabel("rising delay (ps)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.plot_timing")
    parser.add_argument("runs", help="folder that holds one block run folder per corner")
    parser.add_argument("--output", default=str(ngspice.ROOT / "doc" / "plots" / "delay_curve.png"))
    args = parser.parse_args(argv)
    try:
        delay_curve_plot(args.runs, args.output)
    except ValueError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
