import subprocess
import sys

import pytest

from apulse import post_ring
from apulse.post_clocking import ClockingError


def ring_log(low, middle, high, floor=850):
    """A ring deck's log with the same half periods at both ends of iref, as the deck prints them."""
    lines = ["ring tt", "first = 8.7e-09", f"ring_floor_ps = {floor}"]
    for current in (475, 525):
        for supply, halves in ((171, low), (180, middle), (189, high)):
            lines += [f"ring_half_b{band}_v{supply}_i{current}_ps = {half}" for band, half in enumerate(halves)]
    lines += ["ring_half_b3_ps = 870.5", "ring_pj_b3 = 5.2"]
    return "\n".join(lines) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "apulse.post_ring"], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def test_drift_of_a_known_log():
    # the band kept at 1.71 V is 3 (880 ps), which runs at 820 ps at 1.89 V, where band 2 (860 ps) is kept
    figures = post_ring.drift_figures(ring_log([990, 930, 905, 880], [960, 900, 880, 850], [940, 890, 860, 820]))
    assert figures == {"drift_min_ps": 820, "drift_max_ps": 905}


def test_drift_when_the_ring_slows_with_supply():
    figures = post_ring.drift_figures(ring_log([940, 890, 860, 820], [960, 900, 880, 850], [990, 930, 905, 880]))
    assert figures == {"drift_min_ps": 820, "drift_max_ps": 905}


def test_missing_half_period_fails():
    text = ring_log([990, 930, 905, 880], [960, 900, 880, 850], [940, 890, 860, 820])
    text = "\n".join(line for line in text.split("\n") if not line.startswith("ring_half_b2_v171_i525"))
    with pytest.raises(ClockingError, match="did not run at 1.71 V"):
        post_ring.drift_figures(text)


def test_a_log_kept_over_another_floor_fails():
    with pytest.raises(ClockingError, match="floor of 800"):
        post_ring.drift_figures(ring_log([990, 930, 905, 880], [960, 900, 880, 850], [940, 890, 860, 820], floor=800))


def test_prints_figures_from_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(ring_log([964.8, 895.3, 870.9, 842.1], [949.2, 884.0, 862.3, 840.0],
                                               [973.1, 901.2, 855.7, 839.2]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:2] == ["drift_min_ps = 855.70", "drift_max_ps = 870.90"]


def test_missing_or_garbled_log_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("ring_half_b0_ps = nan-ish\nnothing else\n")
    assert run_post(tmp_path).returncode != 0
