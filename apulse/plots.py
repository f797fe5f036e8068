from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from .measure import MeasureError, _interval, _timebase, at

LARGEST_PLOT = 80_000


def eye_plot(time, wave, ui, t0, path, samples=None, title="eye at the slicer input"):
    """Waveform from t0 on, folded over two UIs into a small PNG, with the sampling instants marked."""
    ui = _interval(ui)
    time, (wave,) = _timebase(time, wave)
    kept = time >= t0
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"the run holds fewer than two points after {t0:.4g} s")
    time, wave = time[kept], wave[kept]
    phase = (time - t0) % (2 * ui)

    # a nan at each wrap stops the line running back across the plot
    wraps = np.flatnonzero(np.diff(phase) < 0) + 1
    phase = np.insert(phase, wraps, np.nan)
    level = np.insert(wave, wraps, np.nan)

    figure = Figure(figsize=(4, 3), dpi=100)
    axes = figure.add_subplot()
    axes.plot(phase * 1e12, level * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    if samples is not None:
        instants = np.asarray(samples, dtype=float)
        instants = instants[instants >= t0]
        values = at(time, wave, instants)
        axes.plot(((instants - t0) % (2 * ui)) * 1e12, values * 1e3, "o", color="tab:red", markersize=2)
    axes.set_xlim(0, 2 * ui * 1e12)
    axes.set_xlabel("time in two UIs (ps)")
    axes.set_ylabel("voltage (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    if path.stat().st_size > LARGEST_PLOT:
        raise MeasureError(f"eye plot {path} is {path.stat().st_size} bytes, above {LARGEST_PLOT}")
    return path
