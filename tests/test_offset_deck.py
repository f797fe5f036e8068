import re

from apulse import ngspice

ROUTE = ngspice.ROOT / "lane" / "ch_long.spice"
DECK = ngspice.ROOT / "benches" / "offset.sp"


def subcircuit(text, name):
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    assert body, f"no subcircuit {name}"
    return body[0]


def route_dc_ohm(text):
    """Resistance of line 1 of ch_long at dc: each segment's dc resistor, since its skin resistors lie across
    inductors."""
    segment = subcircuit(text, "ch_long_segment")
    series = re.search(r"^rdc1 a1 s1 ([\d.]+)\s*$", segment, re.M)
    shorted = re.findall(r"^rskin1\w (\w+) (\w+) ", segment, re.M)
    inductors = {tuple(pair) for pair in re.findall(r"^lskin1\w (\w+) (\w+) ", segment, re.M)}
    assert series and shorted and all(tuple(pair) in inductors for pair in shorted)
    segments = re.findall(r"^xsegment\d+ .* ch_long_segment\s*$", subcircuit(text, "ch_long"), re.M)
    return len(segments) * float(series[1])


def test_route_of_the_replica_is_ch_long_at_dc():
    deck = DECK.read_text()
    route = re.search(r"^\.param route = ([\d.]+)\s*$", deck, re.M)
    assert route and float(route[1]) == route_dc_ohm(ROUTE.read_text())


def test_route_reads_segments_and_series_resistance():
    text = ROUTE.read_text()
    assert route_dc_ohm(text) == 35
    assert route_dc_ohm(text.replace("rdc1 a1 s1 3.5", "rdc1 a1 s1 7")) == 70
    assert route_dc_ohm(text.replace("xsegment10 ", "* xsegment10 ")) == 31.5


def test_replica_holds_the_lane_cells_at_both_levels():
    deck = DECK.read_text()
    assert re.search(r"^xsend_high replica_vdd sent_high replica_vdd replica_vddq 0 tx_driver$", deck, re.M)
    assert re.search(r"^xsend_low 0 sent_low replica_vdd replica_vddq 0 tx_driver$", deck, re.M)
    assert re.search(r"^vreplica replica_vdd 0 \{vdd\}$", deck, re.M)
    assert re.search(r"^vreplica_quiet replica_vddq 0 \{vddq\}$", deck, re.M)
    for level in ("high", "low"):
        assert re.search(rf"^xterm_{level} received_{level} 0 rx_term$", deck, re.M)
        assert re.search(rf"^xreceived_{level}_pad received_{level} replica_vdd 0 pad_esd$", deck, re.M)
        assert re.search(rf"^xsent_{level}_pad sent_{level} replica_vdd 0 pad_esd$", deck, re.M)
