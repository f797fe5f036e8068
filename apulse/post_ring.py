import os
import sys
from pathlib import Path

from . import ngspice
from .post_clocking import ClockingError, ring_figures


def drift_figures(log_text):
    """The ring bench's figures from the ring deck's log: the drift row's least half period and its partner."""
    figures = ring_figures(None, ngspice.figures(log_text))
    return {"drift_min_ps": figures["ring_drift_min_ps"], "drift_max_ps": figures["ring_drift_max_ps"]}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"no ring deck log at {log}")
    try:
        figures = drift_figures(log.read_text(errors="replace"))
    except ClockingError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
