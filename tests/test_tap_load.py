from apulse import ngspice, wiring

CELL = (ngspice.ROOT / "cells" / "phase_sel.spice").read_text()
COPY = (ngspice.ROOT / "lane" / "tap_load.spice").read_text()


def devices(text, subckt, gates):
    """(name, model, w, l) of each device in subckt whose gate is one of gates."""
    found = []
    for words in wiring.body(text, subckt)[1]:
        if words[0].startswith("x") and words[5].startswith("sky130_fd_pr__") and words[2] in gates:
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            found.append((words[0], words[5], sizes["w"], sizes["l"]))
    return sorted(found)


def test_the_copy_holds_every_device_on_the_tap_and_its_clock_inverter():
    cell = devices(CELL, "phase_sel_register", {"clock", "clock_bar"}) + devices(CELL, "phase_sel_tap", {"ph"})
    copy = devices(COPY, "tap_load_one", {"ph", "clock_bar"})
    assert copy == sorted(cell)


def test_each_tap_carries_both_banks():
    _, lines = wiring.body(COPY, "tap_load")
    taps = sorted(words[1] for words in lines if words[-2] == "tap_load_one")
    assert taps == [f"ph{k}" for k in range(8)]
    assert all(words[-1] == "copies={2*copies}" for words in lines)
    banks = sum(words[1:3] == ["ph0", "want0"] or words[1] == "ph0" for words in wiring.body(CELL, "phase_sel_bank")[1])
    assert banks == 1
    assert sum(words[-1] == "phase_sel_bank" for words in wiring.body(CELL, "phase_sel")[1]) == 2


PATH = (ngspice.ROOT / "lane" / "clock_path.spice").read_text()


def loads(text, subckt=None):
    """(copies, wire per tap) of the tap_load instance and the capacitors on each tap of a netlist or deck."""
    lines = wiring.body(text, subckt)[1] if subckt else [line.lower().split() for line in text.split("\n")]
    copies = [words[-1] for words in lines if len(words) > 2 and words[-2] == "tap_load"]
    taps = {f"ph{k}": [] for k in range(8)}
    for words in lines:
        if words and words[0].startswith("c") and len(words) > 3 and words[1] in taps and words[2] in ("vss", "0"):
            taps[words[1]].append(words[3])
    ports = [words[1:9] for words in lines if len(words) > 2 and words[-2] == "tap_load"]
    return copies, taps, ports


def test_the_clock_path_loads_each_tap_with_fifteen_more_bits_and_their_wire():
    copies, taps, ports = loads(PATH, "clock_path")
    assert copies == ["copies=15"]
    assert ports == [[f"ph{k}" for k in range(8)]]
    assert all(caps == ["200f"] for caps in taps.values())


def test_the_clock_receivers_ring_carries_sixteen_bits():
    deck = (ngspice.ROOT / "benches" / "clk_rx.sp").read_text()
    copies, taps, ports = loads(deck)
    assert copies == ["copies=16"] and ports == [[f"ph{k}" for k in range(8)]]
    assert all(caps == ["200f"] for caps in taps.values())


def test_every_deck_of_the_clock_path_reads_the_copy():
    for name in ("drift", "lane", "clk_rx"):
        deck = (ngspice.ROOT / "benches" / f"{name}.sp").read_text()
        assert ".include $ROOT/lane/tap_load.spice" in deck, name


def test_no_copy_conducts_from_vdd_to_vss():
    for words in wiring.body(COPY, "tap_load_one")[1]:
        if words[0].startswith("x"):
            assert {words[1], words[3]} != {"vdd", "vss"}, words[0]


def test_the_stack_under_the_tap_device_matches_the_cell():
    cell = [words for words in wiring.body(CELL, "phase_sel_tap")[1] if words[0] == "xng2"]
    copy = [words for words in wiring.body(COPY, "tap_load_one")[1] if words[0] == "xng2"]
    assert len(cell) == len(copy) == 1
    assert [word for word in copy[0] if word.split("=")[0] in ("w", "l")] == [
        word for word in cell[0] if word.split("=")[0] in ("w", "l")]
