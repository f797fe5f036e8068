import subprocess
import sys

import pytest

from apulse import merge, wiring
from apulse.merge import MergeError

NETLIST = """* cell, extracted by Magic
.subckt cell in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.1218 ps=1.13 w=0.84 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.13 as=0 ps=0 w=0.84 l=0.15
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.2436 ps=1.97 w=1.68 l=0.15
X4 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.2436 ps=1.97 w=1.68
+ l=0.15
X5 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=0.84 l=0.5
X7 out vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X8 out in vss vdd sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 in out 2.8312e-16
Cw1 out vss 1.5e-15
Cw2 out vss 1.5e-15
Cw3 in vdd 0.25f
.ends cell
"""


def devices(text):
    found = {}
    for card in wiring.cards(text):
        words = card.split()
        if words[0].startswith("X"):
            sizes = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(value) for key, value in sizes.items()})
    return found


def test_parallel_devices_become_one_with_m():
    found = devices(merge.merge(NETLIST))
    nets, sizes = found["X2"]
    assert nets == ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert sizes["m"] == 3
    assert (sizes["w"], sizes["l"]) == (1.68, 0.15)
    # per device, so that m times each gives the drawn totals
    assert sizes["ad"] == pytest.approx(0.4872)
    assert sizes["as"] == pytest.approx((0.4872 + 0.2436 + 0.2436) / 3)
    assert sizes["pd"] == pytest.approx(3.94)
    assert sizes["ps"] == pytest.approx((3.94 + 1.97 + 1.97) / 3)
    assert "X3" not in found and "X4" not in found


def test_exchanged_drain_and_source_merge_with_their_junctions():
    nets, sizes = devices(merge.merge(NETLIST))["X0"]
    assert nets[:4] == ["out", "in", "vss", "vss"]
    assert sizes["m"] == 2
    assert sizes["ad"] == pytest.approx((0.2436 + 0) / 2)
    assert sizes["as"] == pytest.approx((0.1218 + 0.1218) / 2)
    assert sizes["pd"] == pytest.approx((2.26 + 0) / 2)
    assert sizes["ps"] == pytest.approx((1.13 + 1.13) / 2)
    assert "X1" not in devices(merge.merge(NETLIST))


def test_drain_and_source_are_put_in_name_order():
    text = NETLIST.replace("X0 out in vss vss", "X0 vss in out vss").replace("X1 vss in out vss", "X1 out in vss vss")
    nets, sizes = devices(merge.merge(text))["X0"]
    assert nets[:4] == ["out", "in", "vss", "vss"]
    assert sizes["ad"] == pytest.approx((0.1218 + 0.1218) / 2)
    assert sizes["as"] == pytest.approx((0.2436 + 0) / 2)


def test_other_width_length_gate_or_bulk_stay_apart():
    found = devices(merge.merge(NETLIST))
    assert set(found) == {"X0", "X2", "X5", "X6", "X7", "X8"}
    for name in ("X5", "X6", "X7", "X8"):
        assert "m" not in found[name][1]
    assert found["X7"][0][1] == "vdd"
    assert found["X8"][0][3] == "vdd"


def test_junction_totals_and_device_count_kept():
    def totals(text):
        found = devices(text).values()
        count = sum(sizes.get("m", 1) for _, sizes in found)
        return [count] + [sum(sizes.get("m", 1) * sizes[side] for _, sizes in found) for side in ("ad", "as", "pd", "ps")]
    before, after = totals(NETLIST), totals(merge.merge(NETLIST))
    assert after[0] == before[0] == 9
    assert sum(after[1:3]) == pytest.approx(sum(before[1:3]), rel=1e-14)
    assert sum(after[3:]) == pytest.approx(sum(before[3:]), rel=1e-14)


def test_capacitors_all_kept_with_their_values():
    lines = merge.merge(NETLIST).splitlines()
    assert [line for line in lines if line.startswith("C")] == [
        "Cw0 in out 2.8312e-16", "Cw1 out vss 1.5e-15", "Cw2 out vss 1.5e-15", "Cw3 in vdd 0.25f"]
    nets = ["in", "out", "vdd", "vss"]
    assert wiring.capacitance(merge.merge(NETLIST), "cell", nets) == wiring.capacitance(NETLIST, "cell", nets)


def test_first_comment_says_it_is_generated():
    first = merge.merge(NETLIST).splitlines()[0]
    assert first.startswith("* written by python3 -m apulse.merge from signoff extract's netlist")
    assert "do not edit or commit" in first


@pytest.mark.parametrize("old, new", [
    ("Cw1 out vss 1.5e-15", "Cw1 out vss"),
    ("Cw1 out vss 1.5e-15", "Cw1 out vss 1.5x"),
    ("Cw1 out vss 1.5e-15", "R1 out vss 10"),
    ("X5 out in vss vss", "X5 out in vss"),
    ("w=1 l=0.15", "w=1 l=0.15 nf=2"),
    ("w=1 l=0.15", "w=1 l=0.15 mult=2"),
    ("w=1 l=0.15", "w=1"),
    ("w=1 l=0.15", "w=1 l=0.15 l=0.15"),
    ("w=1 l=0.15", "w=1 0.15"),
    ("w=1 l=0.15", "w=one l=0.15"),
    ("X6 out in vss vss sky130_fd_pr__nfet_01v8", "X6 out in vss vss sky130_fd_pr__res_generic_po"),
    (".ends cell", ""),
    (".ends cell", ".ends other"),
    ("Cw3 in vdd 0.25f", ".param scale=1"),
    (".subckt cell in out vdd vss", ".subckt cell in out vdd vss\n.subckt inner a b"),
    ("* cell, extracted by Magic", "+ l=0.15"),
])
def test_garbled_line_fails(old, new):
    assert old in NETLIST
    with pytest.raises(MergeError):
        merge.merge(NETLIST.replace(old, new))


def test_line_outside_the_subcircuit_fails():
    with pytest.raises(MergeError, match="outside"):
        merge.merge(NETLIST + "C9 in out 1f\n")


@pytest.mark.parametrize("text", ["", "\n\n", "* only a comment\n"])
def test_empty_netlist_fails(text):
    with pytest.raises(MergeError, match="no subcircuit"):
        merge.merge(text)


def test_command_writes_the_copy_and_fails_on_a_missing_input(tmp_path):
    source, target = tmp_path / "cell.spice", tmp_path / "cell_merged.spice"
    command = [sys.executable, "-m", "apulse.merge", str(source), str(target)]
    missing = subprocess.run(command, capture_output=True, text=True)
    assert missing.returncode != 0 and "no netlist" in missing.stderr
    source.write_text("X0 out in vss vss\n")
    garbled = subprocess.run(command, capture_output=True, text=True)
    assert garbled.returncode != 0 and not target.exists()
    source.write_text(NETLIST)
    subprocess.run(command, check=True)
    assert target.read_text() == merge.merge(NETLIST, f"signoff extract's netlist {source}")
