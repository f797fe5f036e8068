import subprocess
import sys

import pytest

from apulse import wiring
from apulse.wiring import WiringError

NETLIST = """* two stages, extracted
.subckt inner a b
C0 a b 1f
.ends inner
.subckt pair in mid out vdd vss
X0 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 mid vss 1.5e-15
C2 mid out 0.25f
+
C3 in mid 2.0e-16 $ coupling
c4 out vss 3fF
C5 IN vss 0.004p
Cself mid mid 9f
.ends pair
"""


def test_sums_and_coupling_on_both_nets():
    totals = wiring.capacitance(NETLIST, "pair", ["mid", "out", "in", "vdd"])
    assert totals["mid"] == pytest.approx(1.5 + 0.25 + 0.2, abs=1e-9)
    assert totals["out"] == pytest.approx(0.25 + 3.0, abs=1e-9)
    assert totals["in"] == pytest.approx(0.2 + 4.0, abs=1e-9)
    assert totals["vdd"] == 0.0


def test_other_subcircuit_not_counted():
    assert wiring.capacitance(NETLIST, "inner", ["a"])["a"] == pytest.approx(1.0)


@pytest.mark.parametrize("text, farads", [("3.3e-15", 3.3e-15), ("2f", 2e-15), ("2fF", 2e-15), ("0.5p", 5e-13),
                                          ("1meg", 1e6), ("4m", 4e-3), ("7", 7.0), (".5e-15", 5e-16)])
def test_suffixes(text, farads):
    assert wiring.value(text) == pytest.approx(farads, rel=1e-12)


def test_missing_subcircuit_fails():
    with pytest.raises(WiringError):
        wiring.capacitance(NETLIST, "nosuch", ["mid"])


def test_missing_net_fails():
    with pytest.raises(WiringError):
        wiring.capacitance(NETLIST, "pair", ["mid", "core9"])


def test_garbled_capacitor_fails():
    for line in ("C9 mid vss", "C9 mid vss fifteen", "C9 mid vss 1.5x-15"):
        with pytest.raises(WiringError):
            wiring.capacitance(NETLIST.replace("Cself mid mid 9f", line), "pair", ["mid"])


def test_unterminated_subcircuit_fails():
    with pytest.raises(WiringError):
        wiring.capacitance(NETLIST.replace(".ends pair", ""), "pair", ["mid"])


def test_command_line(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    run = subprocess.run([sys.executable, "-m", "apulse.wiring", str(path), "pair", "mid", "out"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.split() == ["mid", "1.95", "out", "3.25"]
    run = subprocess.run([sys.executable, "-m", "apulse.wiring", str(path), "pair", "core9"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    run = subprocess.run([sys.executable, "-m", "apulse.wiring", str(tmp_path / "none.spice"), "pair", "mid"],
                         capture_output=True, text=True)
    assert run.returncode != 0
