import argparse
import json
import pickle
import sys
from pathlib import Path

import numpy as np
from matplotlib.colors import BoundaryNorm, ListedColormap
from matplotlib.figure import Figure

from . import logic, ngspice, plots, scan

PLOTS = ngspice.ROOT / "doc" / "plots"
SCANS = ngspice.ROOT / "doc" / "scan"
RUNS = ngspice.ROOT / "build" / "scan"
CORNERS = ("tt", "ss_cold")
CONTOURS = (-12, -9, -6, -3)
TWIN = 0
SCANNED_BIT = 3


class PlotError(ValueError):
    pass


def save(figure, path):
    """A figure as a PNG, which must stay under the project's size for plots."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    if path.stat().st_size > plots.LARGEST_PLOT:
        raise PlotError(f"plot {path} is {path.stat().st_size} bytes, above {plots.LARGEST_PLOT}")
    return path


def read_parameters(folder):
    path = Path(folder) / "parameters.pickle"
    if not path.is_file():
        raise PlotError(f"no model parameters at {path}; make scan writes them")
    with open(path, "rb") as stream:
        return pickle.load(stream)


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {what} at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None


def trained_instant(parameters, facts, code=None):
    """The even slicer's instant at the trained pair and a delay code (the trained one when None)."""
    from model.link import Bit
    return Bit(parameters).instants_ps(facts["pair"], facts["delay"] if code is None else code)[0]


def eye_scan(folder, results, output):
    """The model's statistical eye at the scan's corner with the grid on it, beside the transistor counts."""
    from model import eye
    from model.link import Bit, received

    parameters = read_parameters(folder)
    facts, rows = scan.read_results(results)
    if facts["half"] != "even":
        raise PlotError(f"the eye is drawn for the even half's scan, not the {facts['half']} half's")
    point = trained_instant(parameters, facts)
    high = received(parameters).high_mv
    levels = np.arange(-10.0, high + 10.0, 2.0)
    phases, ber = eye.statistical_eye(parameters, levels, point)
    _, moved = eye.window(parameters, point)
    shift = moved - point

    figure = Figure(figsize=(9.5, 3.6), dpi=90)
    model, counts = figure.subplots(1, 2, gridspec_kw={"width_ratios": (1.2, 1)})
    logarithm = np.log10(np.maximum(ber, 1e-30))
    filled = model.contourf(phases - moved, levels, logarithm, levels=[-30, *CONTOURS, 0], cmap="Blues")
    model.contour(phases - moved, levels, logarithm, levels=CONTOURS, colors="k", linewidths=0.5)
    figure.colorbar(filled, ax=model, label="log10 BER (model)")
    delays = sorted({row["delay"] for row in rows})
    references = sorted({row["reference_even"] for row in rows})
    x = [trained_instant(parameters, facts, code) + shift - moved for code in delays]
    y = [parameters.reference_mv(code) for code in references]
    grid_x, grid_y = np.meshgrid(x, y)
    model.plot(grid_x.ravel(), grid_y.ravel(), "o", markerfacecolor="none", markeredgecolor="tab:orange", markersize=5)
    model.plot(0, parameters.reference_mv(facts["reference_even"]), "*", color="tab:red", markersize=9)
    model.set_xlim(-parameters.ui_ps * 0.75, parameters.ui_ps * 0.75)
    model.set_xlabel("sampling instant from the trained point (ps)")
    model.set_ylabel("threshold (mV)")
    model.set_title(f"model eye at {facts['corner']} (estimate), scan points and trained point", fontsize=8)

    table = np.full((len(references), len(delays)), np.nan)
    for row in rows:
        if row["errors"] is not None:
            table[references.index(row["reference_even"]), delays.index(row["delay"])] = row["errors"]
    counts.imshow(np.where(np.isnan(table), -1, table), origin="lower", aspect="auto",
                  cmap=ListedColormap(["lightgrey", "white", "mistyrose", "lightsalmon", "salmon"]),
                  norm=BoundaryNorm([-1.5, -0.5, 0.5, 3.5, 15.5, 1e9], 5))
    bit = Bit(parameters)
    for row in rows:
        column, line = delays.index(row["delay"]), references.index(row["reference_even"])
        if row["errors"] is None:
            counts.text(column, line, "failed", ha="center", va="center", fontsize=7)
            continue
        # each half decides every other bit compared
        expected = [bit.error_rate(facts["pair"], row["delay"], row[f"reference_{half}"], half) * row["bits"] / 2
                    for half in ("even", "odd")]
        counts.text(column, line, f"{row['errors_even']} + {row['errors_odd']} / {row['bits']}\n"
                    f"{expected[0]:.1f} + {expected[1]:.1f}", ha="center", va="center", fontsize=7)
    counts.set_xticks(range(len(delays)), delays)
    counts.set_yticks(range(len(references)), references)
    counts.set_xlabel(f"delay code (trained {facts['delay']}, pair {facts['pair']})")
    counts.set_ylabel(f"even reference code (trained {facts['reference_even']})")
    counts.set_title(f"transistor lane at {facts['corner']} (schematic, extracted ring; commit "
                     f"{facts['commit'].split()[0][:7]})\neven + odd errors / bits, the model's expected counts below",
                     fontsize=8)
    figure.tight_layout()
    return save(figure, output)


def bathtub(folders, output):
    """The model's bathtub at each corner's trained threshold, from the trained point."""
    from model import eye
    from model.link import Bit

    figure = Figure(figsize=(5, 3.2), dpi=90)
    axes = figure.add_subplot()
    for corner, folder in folders.items():
        parameters = read_parameters(folder)
        codes = read_json(Path(folder) / "trained.json", "trained codes")
        point = Bit(parameters).instants_ps(codes["pair"], codes["delay"])[0]
        threshold = parameters.reference_mv(codes["reference_even"])
        phases, ber = eye.bathtub(parameters, threshold, point)
        _, moved = eye.window(parameters, point)
        left, right = eye.margins(parameters, point, threshold)
        axes.semilogy((phases - moved) / parameters.ui_ps, np.maximum(ber, 1e-30),
                      label=f"{corner}, even slicer, {left:.3f} and {right:.3f} UI at 1e-12")
        assumed = f"{parameters.jitter_ps:.2f} ps rms jitter, {parameters.noise_mv:g} mV rms noise"
    axes.axhline(eye.BER, color="grey", linewidth=0.8)
    axes.axvline(0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_ylim(1e-18, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling instant from the trained point (UI)")
    axes.set_ylabel("BER (model estimate)")
    axes.set_title(f"bathtub at the trained threshold, model with {assumed}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    return save(figure, output)


def read_trace(path, bit):
    """Words, steps, band and one bit's pair, delay and reference codes through training, from trace.json."""
    rows = read_json(path, "training trace")
    if not isinstance(rows, list) or not rows:
        raise PlotError(f"{path} holds no training trace")
    try:
        words = np.array([row[0] for row in rows], dtype=int)
        steps = np.array([row[1] for row in rows], dtype=int)
        bands = np.array([row[2] for row in rows], dtype=int)
        codes = np.array([row[3][bit] for row in rows], dtype=int)
    except (IndexError, TypeError, ValueError):
        raise PlotError(f"{path} holds a garbled training trace") from None
    if codes.shape != (words.size, 4) or np.any(np.diff(words) <= 0) or not set(steps) <= set(range(len(logic.STEPS))):
        raise PlotError(f"{path} holds a garbled training trace")
    return words, steps, bands, codes


def training(path, output, bit=TWIN, title=""):
    words, steps, bands, codes = read_trace(path, bit)
    figure = Figure(figsize=(6, 4.2), dpi=90)
    axes = figure.subplots(3, 1, sharex=True)
    axes[0].step(words, codes[:, 0], where="post", label="pair")
    axes[0].step(words, bands, where="post", label="band", linestyle="--")
    axes[0].set_ylabel("code")
    axes[1].step(words, codes[:, 1], where="post", color="tab:green")
    axes[1].set_ylabel("delay code")
    axes[2].step(words, codes[:, 2], where="post", label="even reference")
    axes[2].step(words, codes[:, 3], where="post", label="odd reference", linestyle="--")
    axes[2].set_ylabel("reference code")
    axes[2].set_xlabel("words since training started")
    changes = np.flatnonzero(np.diff(steps)) + 1
    starts = np.concatenate([[0], changes])
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < starts.size else words.size - 1
        for panel in axes:
            if index % 2:
                panel.axvspan(words[start], words[stop], color="grey", alpha=0.12, linewidth=0)
        # names alternate in height so that short steps keep them apart, and the shortest go unnamed
        if words[stop] - words[start] >= 0.02 * (words[-1] - words[0]):
            axes[0].text((words[start] + words[stop]) / 2, 1.03 + 0.14 * (index % 2), logic.STEPS[steps[start]],
                         transform=axes[0].get_xaxis_transform(), ha="center", va="bottom", fontsize=6)
    for panel in (axes[0], axes[2]):
        panel.legend(fontsize=7, loc="right")
    if title:
        figure.suptitle(title, fontsize=8, y=0.995)
    figure.tight_layout()
    return save(figure, output)


def logic_scan(path, output):
    """The logic's margin scan of bit 3 on the model, beside the model's error probability at the same points."""
    from model.link import Bit
    from model.parameters import Parameters

    result = read_json(path, "logic bench result")
    try:
        points = np.array(result["scan"], dtype=float)
        skew = float(result["skews_ps"][SCANNED_BIT])
        offset = tuple(float(value) for value in result["offsets_mv"][SCANNED_BIT])
    except (KeyError, IndexError, TypeError, ValueError):
        raise PlotError(f"{path} holds no margin scan of bit {SCANNED_BIT}") from None
    if points.ndim != 2 or points.shape[1] != 4 or not points.size:
        raise PlotError(f"{path} holds a garbled margin scan")
    parameters = Parameters.nominal()
    bit = Bit(parameters, skew_ps=skew, offset_mv=offset)
    centre = bit.centre_absolute_ps()
    x = np.array([logic.circular_ps(bit.instants_ps(int(pair), int(code))[0], centre) for pair, code, _, _ in points])
    y = np.array([bit.reference_mv(int(reference), 0) for _, _, reference, _ in points])
    rates = np.array([bit.error_rate(int(pair), int(code), int(reference), 0) for pair, code, reference, _ in points])

    figure = Figure(figsize=(8, 3.2), dpi=90)
    counted, model = figure.subplots(1, 2, sharey=True)
    shown = counted.scatter(x, y, c=np.log10(points[:, 3] + 1), cmap="Reds", vmin=0, vmax=np.log10(16 * 8 + 1),
                            edgecolors="k", linewidths=0.3, s=28)
    figure.colorbar(shown, ax=counted, label="log10 (count + 1)")
    counted.set_title("logic's scan counts, bit 3 even slicer (model as link)", fontsize=8)
    shown = model.scatter(x, y, c=np.log10(np.maximum(rates, 1e-15)), cmap="Blues", vmin=-15, vmax=0,
                          edgecolors="k", linewidths=0.3, s=28)
    figure.colorbar(shown, ax=model, label="log10 error probability (model)")
    model.set_title("model's error probability at the same points", fontsize=8)
    for axes in (counted, model):
        axes.set_xlabel("even instant from the nearest eye centre (ps)")
        axes.grid(alpha=0.3)
    counted.set_ylabel("threshold (mV)")
    figure.tight_layout()
    return save(figure, output)


def datasheet(runs, scans, logic_run, output):
    made = []
    for corner in CORNERS:
        made.append(eye_scan(Path(runs) / corner, Path(scans) / f"{corner}.csv", Path(output) / f"eye_scan_{corner}.png"))
    made.append(bathtub({corner: Path(runs) / corner for corner in CORNERS}, Path(output) / "bathtub.png"))
    made.append(training(Path(runs) / "tt" / "logic" / "train" / "trace.json", Path(output) / "training_tt.png",
                         title="training of the lane's twin bit on the model at tt"))
    made.append(logic_scan(Path(logic_run) / "link" / "result.json", Path(output) / "logic_scan.png"))
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apulse.plot_datasheet")
    parser.add_argument("--runs", default=str(RUNS), help="folder holding make scan's run of each corner")
    parser.add_argument("--scans", default=str(SCANS), help="folder holding the scan results of each corner")
    parser.add_argument("--logic", default=str(ngspice.ROOT / "build" / "logic"), help="folder of a logic bench run")
    parser.add_argument("--output", default=str(PLOTS))
    args = parser.parse_args(argv)
    try:
        for path in datasheet(args.runs, args.scans, args.logic, args.output):
            print(f"wrote {path}")
    except (PlotError, scan.ScanError, OSError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
