import subprocess
import sys

import pytest

from apulse import post_ring
from apulse.post_clocking import ClockingError


def ring_log(nominal, low, high):
    lines = ["ring tt", "first = 8.7e-09"]
    for tag, halves in (("", nominal), ("_lowvdd", low), ("_highvdd", high)):
        lines += [f"ring_half_b{band}{tag}_ps = {half}" for band, half in enumerate(halves)]
    lines += [f"ring_pj_b{band} = {4 + band / 4}" for band in range(4)]
    return "\n".join(lines) + "\n"


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "apulse.post_ring"], env={"SIGNOFF_DIR": str(folder), "PATH": ""},
                          capture_output=True, text=True)


def test_drift_of_a_known_log():
    # the band kept at the low supply is 3 (800 ps), which runs at 720 ps at the high supply
    figures = post_ring.drift_figures(ring_log([900, 840, 790, 740], [960, 900, 850, 800], [860, 805, 760, 720]))
    assert figures == {"drift_min_ps": 720, "drift_max_ps": 900}


def test_drift_when_the_ring_slows_with_supply():
    figures = post_ring.drift_figures(ring_log([900, 840, 790, 740], [860, 805, 760, 720], [960, 900, 850, 800]))
    assert figures == {"drift_min_ps": 720, "drift_max_ps": 900}


def test_missing_half_period_fails():
    text = ring_log([900, 840, 790, 740], [960, 900, 850, 800], [860, 805, 760, 720])
    text = "\n".join(line for line in text.split("\n") if not line.startswith("ring_half_b2_highvdd"))
    with pytest.raises(ClockingError, match="high supply"):
        post_ring.drift_figures(text)


def test_prints_figures_from_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text(ring_log([964.8, 895.3, 838.1, 790.3], [949.2, 884.0, 830.9, 786.9],
                                               [973.1, 901.2, 841.7, 791.8]))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:2] == ["drift_min_ps = 830.90", "drift_max_ps = 841.70"]


def test_missing_or_garbled_log_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "run.log").write_text("ring_half_b0_ps = nan-ish\nnothing else\n")
    assert run_post(tmp_path).returncode != 0
