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
