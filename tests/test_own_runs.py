import subprocess

from apulse import ngspice

DECK = """rc step
v1 a 0 pulse(0 1 0.1n 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 100f
.control
tran 1p 3n
meas tran settled find v(b) at=1n
.endc
.end
"""


def tree(root):
    """Every file of the project outside build/ and the caches that Python and pytest keep, with its size and time."""
    found = {}
    for path in root.rglob("*"):
        parts = path.relative_to(root).parts
        if parts[0] in ("build", ".git", ".pytest_cache") or "__pycache__" in parts or not path.is_file():
            continue
        found[path] = (path.stat().st_size, path.stat().st_mtime_ns)
    return found


def test_every_run_simulates_and_writes_only_its_own_folder(tmp_path, monkeypatch):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    started = []
    real = subprocess.Popen

    def popen(argv, **options):
        started.append(options["cwd"])
        return real(argv, **options)

    monkeypatch.setattr(subprocess, "Popen", popen)
    before = tree(ngspice.ROOT)
    first = ngspice.run(deck, tmp_path / "first", header, netlist)
    second = ngspice.run(deck, tmp_path / "second", header, netlist)
    assert first["settled"] > 0.99 and first == second
    assert [str(folder) for folder in started] == [str(tmp_path / "first"), str(tmp_path / "second")]
    for name in ("first", "second"):
        assert ngspice.cost(tmp_path / name, "rc")["wall_s"] > 0
        assert "rc step" in (tmp_path / name / "rc.log").read_text()
    assert tree(ngspice.ROOT) == before


def test_no_module_keeps_a_store_of_runs():
    for path in sorted((ngspice.ROOT / "apulse").glob("*.py")):
        text = path.read_text()
        assert "build/cache" not in text and '"cache"' not in text, f"{path.name} names a store of runs"
    assert not (ngspice.ROOT / "apulse" / "cache.py").exists()
