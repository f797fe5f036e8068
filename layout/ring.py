import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
          "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20)}
PINS = {"m1": ((68, 5), (68, 16)), "m2": ((69, 5), (69, 16))}
SPACING = {"poly": 210, "li": 170, "m1": 140, "m2": 140, "m3": 300}

# all lengths in nm
SD = 290      # source or drain: a 170 contact and 60 to each gate
GAP = 660     # diffusion to diffusion with a gate contact between
PITCH = 440   # met1 tracks 260 wide
RAIL = 600


class Sheet:
    """Shapes of the flat cell, each wire with its net for the short check."""

    def __init__(self):
        self.shapes = []
        self.tracks = {}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
        self.shapes.append((layer, (x1, y1, x2, y2), net))

    def track(self, net, y, x1, x2):
        low, high = self.tracks.get((net, y), (x1, x2))
        self.tracks[(net, y)] = (min(low, x1), max(high, x2))

    def mcon(self, x, y, net):
        self.box("mcon", x - 85, y - 85, x + 85, y + 85)
        self.track(net, y, x - 145, x + 145)

    def via(self, x, y, net, track=True):
        self.box("via", x - 75, y - 75, x + 75, y + 75)
        if track:
            self.track(net, y, x - 160, x + 160)

    def via2(self, x, y, net):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("m2", x - 150, y - 185, x + 150, y + 185, net)
        self.box("m3", x - 185, y - 170, x + 185, y + 170, net)

    def line(self, x, y1, y2, net):
        """Vertical met2 from one via centre to another."""
        self.box("m2", x - 130, min(y1, y2) - 160, x + 130, max(y1, y2) + 160, net)

    def bar(self, y, x1, x2, net):
        """Horizontal met3 between two via2 centres."""
        self.box("m3", min(x1, x2) - 185, y - 170, max(x1, x2) + 185, y + 170, net)

    def pin(self, layer, x1, y1, x2, y2, name):
        self.labels.append((layer, (x1, y1, x2, y2), name))

    def finish(self):
        for (net, y), (x1, x2) in self.tracks.items():
            grow = max(0, 350 - (x2 - x1)) // 10 * 5
            self.box("m1", x1 - grow, y - 130, x2 + grow, y + 130, net)

    def shorts(self):
        """Pairs of wires of different nets closer than their spacing."""
        found = []
        for layer, space in SPACING.items():
            wires = sorted((box, net) for name, box, net in self.shapes if name == layer and net)
            for i, (a, net_a) in enumerate(wires):
                for b, net_b in wires[i + 1:]:
                    if b[0] >= a[2] + space:
                        break
                    if net_a != net_b and b[1] < a[3] + space and a[1] < b[3] + space:
                        found.append((layer, net_a, a, net_b, b))
        return found

    def write(self, name, path):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, box, _ in self.shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))
        for layer, box, text in self.labels:
            label, pin = PINS[layer]
            cell.shapes(layout.layer(*pin)).insert(db.Box(*box))
            middle = db.Trans(db.Vector((box[0] + box[2]) // 10 * 5, (box[1] + box[3]) // 10 * 5))
            cell.shapes(layout.layer(*label)).insert(db.Text(text, middle))
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


class Frame:
    """Heights of one row: vss rail, nmos tracks, nmos, gate tracks, pmos, pmos tracks, vdd rail."""

    def __init__(self, low, wn, gates_n, gates_p, wp, high, y=0):
        self.y = y
        self.vss = y + RAIL // 2
        self.low = [y + 910 + PITCH * (low - 1 - k) for k in range(low)]
        self.top_n = self.low[0] + 130 + 300 + wn
        self.gate_n = [self.top_n + 800 + PITCH * k for k in range(gates_n)]
        span_n = 930 + PITCH * (gates_n - 1) if gates_n else 525
        span_p = 930 + PITCH * (gates_p - 1) if gates_p else 525
        self.bottom_p = self.top_n + max(span_n + 140 + span_p, 1380)
        self.gate_p = [self.bottom_p - 800 - PITCH * k for k in range(gates_p)]
        self.high = [self.bottom_p + wp + 430 + PITCH * k for k in range(high)]
        self.rail_p = self.high[-1] + 310
        self.vdd = self.rail_p + RAIL // 2
        self.top = self.rail_p + RAIL
        self.wn, self.wp = wn, wp
        well = (self.top_n + 340 + self.bottom_p - 180) // 2
        self.well = well - well % 5

    def draw(self, sheet, x1, x2):
        """Rails with their taps, the well and the implant bands, from x1 to x2."""
        for rail, net, kind in ((self.y, "vss", "p"), (self.rail_p, "vdd", "n")):
            sheet.box("m1", x1, rail, x2, rail + RAIL, net)
            sheet.box("tap", x1 + 200, rail + 125, x2 - 200, rail + 475)
            sheet.box("nsdm" if kind == "n" else "psdm", x1, rail, x2, rail + RAIL)
            sheet.box("li", x1 + 200, rail + 205, x2 - 200, rail + 395, net)
            for x in range(x1 + 340, x2 - 420, 680):
                sheet.box("licon", x, rail + 215, x + 170, rail + 385)
                if x + 510 < x2 - 200:
                    sheet.box("mcon", x + 340, rail + 215, x + 510, rail + 385)
        sheet.box("nwell", x1, self.well, x2, self.top + 60)
        sheet.box("nsdm", x1, self.top_n - self.wn - 125, x2, self.top_n + 125)
        sheet.box("psdm", x1, self.bottom_p - 125, x2, self.bottom_p + self.wp + 125)


def mos(sheet, frame, kind, x, w, l, fingers, columns, gate, net, side="r"):
    """One device of a few fingers on a shared diffusion, its left edge at x.

    columns names the net of each source or drain and the height (a track or a rail) its strip goes to.
    gate: "pad" stacks a contact up to met2 beside the diffusion (on side), a height runs the gate strip
    to that track, from beside the diffusion for one finger or from between the fingers for more.
    Returns the centre of the first gate contact.
    """
    assert len(columns) == fingers + 1 and w >= 420
    width = fingers * l + (fingers + 1) * SD
    if kind == "n":
        y2, y1, strap = frame.top_n, frame.top_n - w, frame.top_n + 365
    else:
        y1, y2, strap = frame.bottom_p, frame.bottom_p + w, frame.bottom_p - 365
    sheet.box("diff", x, y1, x + width, y2)
    count = max(1, (w - 120 + 170) // 340)
    first = y1 + (w - (2 * count - 1) * 170) // 2
    first -= first % 5
    for i, (name, target) in enumerate(columns):
        centre = x + i * (SD + l) + SD // 2
        for k in range(count):
            sheet.box("licon", centre - 85, first + 340 * k, centre + 85, first + 340 * k + 170)
        low, high = first - 80, first + 340 * (count - 1) + 250
        if target is not None:
            low, high = min(low, target - 85), max(high, target + 85)
            if target not in (frame.vss, frame.vdd):
                sheet.mcon(centre, target, name)
        sheet.box("li", centre - 85, low, centre + 85, high, name)
    # fingers and their strap
    outer = y1 - 130 if kind == "n" else y2 + 130
    gates = [x + SD + i * (SD + l) for i in range(fingers)]
    for left in gates:
        sheet.box("poly", left, outer, left + l, strap, net)
    if gate == "pad" or fingers == 1:
        contacts = [x + width + 325 if side == "r" else x - 325]
        sheet.box("poly", min(gates[0], contacts[0] - 135), strap - 165, max(gates[-1] + l, contacts[0] + 135),
                  strap + 165, net)
    else:
        contacts = [x + i * (SD + l) + SD // 2 for i in range(1, fingers)]
        sheet.box("poly", gates[0], strap - 165, gates[-1] + l, strap + 165, net)
    sheet.box("npc", contacts[0] - 185, strap - 185, contacts[-1] + 185, strap + 185)
    for centre in contacts:
        sheet.box("licon", centre - 85, strap - 85, centre + 85, strap + 85)
        if gate == "pad":
            sheet.box("li", centre - 85, strap - 175, centre + 85, strap + 175, net)
            sheet.box("mcon", centre - 85, strap - 85, centre + 85, strap + 85)
            sheet.box("m1", centre - 160, strap - 160, centre + 160, strap + 160, net)
            sheet.box("via", centre - 75, strap - 75, centre + 75, strap + 75)
            sheet.box("m2", centre - 130, strap - 160, centre + 130, strap + 160, net)
        else:
            sheet.box("li", centre - 85, min(strap - 175, gate - 85), centre + 85, max(strap + 175, gate + 85), net)
            sheet.mcon(centre, gate, net)
    return contacts[0], strap


def ring_stage(sheet, frame, supply, x, nets):
    """One starved stage in two rows. The switching devices sit in frame, lift and drop gates outside, the cross
    coupling in the middle, with out_a on the near pmos and far nmos track and out_b the other way round so both
    see the same wire. The starving devices sit above in supply and reach the switching rows over met2.
    Returns the met2 ends of its pins."""
    n = dict(nets)
    up = {"vdd": frame.vdd, n["out_a"]: frame.high[0], n["out_b"]: frame.high[1], n["rail_p"]: frame.high[2]}
    down = {"vss": frame.vss, n["out_b"]: frame.low[0], n["out_a"]: frame.low[1], n["rail_n"]: frame.low[2]}

    def pair(k, wp, wn, pnets, nnets, gate, side):
        left = x + 660 + 1390 * k
        gp = mos(sheet, frame, "p", left, wp, 150, 1, [(net, up[net]) for net in pnets], "pad", gate[0], side)
        gn = mos(sheet, frame, "n", left, wn, 150, 1, [(net, down[net]) for net in nnets], "pad", gate[1], side)
        return gp, gn

    lift_a, drop_a = pair(0, 2000, 1000, ["vdd", n["out_a"]], ["vss", n["out_a"]], (n["lift_a"], n["drop_a"]), "l")
    in_a, _ = pair(1, 1680, 840, [n["out_a"], n["rail_p"]], [n["out_a"], n["rail_n"]], (n["in_a"],) * 2, "l")
    out_b, _ = pair(2, 840, 420, [n["out_a"], n["rail_p"]], [n["out_a"], n["rail_n"]], (n["out_b"],) * 2, "l")
    out_a, _ = pair(3, 840, 420, [n["rail_p"], n["out_b"]], [n["rail_n"], n["out_b"]], (n["out_a"],) * 2, "r")
    in_b, _ = pair(4, 1680, 840, [n["rail_p"], n["out_b"]], [n["rail_n"], n["out_b"]], (n["in_b"],) * 2, "r")
    lift_b, drop_b = pair(5, 2000, 1000, [n["out_b"], "vdd"], [n["out_b"], "vss"], (n["lift_b"], n["drop_b"]), "r")
    # starving devices, six fingers each, one row up
    mos(sheet, supply, "p", x + 1985, 2750, 500, 6, [("vdd", supply.vdd), (n["rail_p"], supply.high[0])] * 3
        + [("vdd", supply.vdd)], supply.gate_p[0], n["biasp"])
    mos(sheet, supply, "n", x + 1985, 1700, 500, 6, [("vss", supply.vss), (n["rail_n"], supply.low[0])] * 3
        + [("vss", supply.vss)], supply.gate_n[0], n["biasn"])
    for net, lx, low, high in ((n["rail_p"], x + 3805, frame.high[2], supply.high[0]),
                               (n["rail_n"], x + 5195, frame.low[2], supply.low[0])):
        for level in (low, high):
            sheet.via(lx, level, net)
        sheet.line(lx, low, high, net)
    pins = {}
    for name, (gx, _) in (("in_a", in_a), ("in_b", in_b)):
        sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, n[name])
        pins[name] = (gx, frame.top_n + 365, frame.bottom_p - 365)
    for name, (gx, _) in (("out_a", out_a), ("out_b", out_b)):
        low, high = down[n[name]], up[n[name]]
        for y in (high, low):
            sheet.via(gx, y, n[name])
        sheet.line(gx, low, high, n[name])
        pins[name] = (gx, low, high)
    pins.update(lift_a=lift_a, lift_b=lift_b, drop_a=drop_a, drop_b=drop_b)
    return pins


def inverter(sheet, frame, x, a, y, track):
    """The reset driver: input pad on the right, output strap over the drain."""
    gx, gy = mos(sheet, frame, "p", x + 660, 1680, 150, 1, [("vdd", frame.vdd), (y, frame.high[track])], "pad", a)
    mos(sheet, frame, "n", x + 660, 840, 150, 1, [("vss", frame.vss), (y, frame.low[track])], "pad", a)
    sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, a)
    out = x + 660 + SD + 150 + SD // 2
    for level in (frame.high[track], frame.low[track]):
        sheet.via(out, level, y)
    sheet.line(out, frame.low[track], frame.high[track], y)
    return {"a": (gx, frame.bottom_p - 365), "y": (out, frame.low[track])}


def buffer(sheet, frame, x, a, y, stages, internal):
    """Three inverters in a row, each stage's gate contact on its right with the strap of the stage before it."""
    mid1, mid2 = internal
    nets = [mid1, mid2, y]
    offset, straps = 660, []
    for k, (wp, wn, fingers) in enumerate(stages):
        gate = [a, mid1, mid2][k]
        columns_p = [("vdd", frame.vdd), (nets[k], frame.high[k])] * ((fingers + 1) // 2)
        columns_n = [("vss", frame.vss), (nets[k], frame.low[k])] * ((fingers + 1) // 2)
        gx, _ = mos(sheet, frame, "p", x + offset, wp, 150, fingers, columns_p, "pad", gate)
        mos(sheet, frame, "n", x + offset, wn, 150, fingers, columns_n, "pad", gate)
        sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, gate)
        straps.append(gx)
        offset += fingers * 150 + (fingers + 1) * SD + GAP
    straps.append(straps[-1] + 470)
    for k in (1, 2, 3):
        for level in (frame.high[k - 1], frame.low[k - 1]):
            sheet.via(straps[k], level, nets[k - 1])
        sheet.line(straps[k], frame.low[k - 1], frame.high[k - 1], nets[k - 1])
    return {"in": (straps[0], frame.bottom_p - 365), "out": (straps[3], frame.low[2])}


def ring_tap(sheet, frame, x, a, y, name):
    return buffer(sheet, frame, x, a, y, [(840, 420, 1), (3000, 1500, 1), (4000, 2000, 3)],
                  (name + "_mid1", name + "_mid2"))


def ring_probe(sheet, frame, x, a, y, name):
    return buffer(sheet, frame, x, a, y, [(840, 420, 1), (840, 420, 1), (1680, 840, 1)],
                  (name + "_mid1", name + "_mid2"))


def gate_loads(sheet, frame, x, a, b):
    """Gate copies of two stage inputs on each dummy output, sources and drains on the rails."""
    pins = {}
    for offset, net in ((660, a), (2490, b)):
        gx, gy = mos(sheet, frame, "p", x + offset, 1680, 150, 2, [("vdd", frame.vdd)] * 3, "pad", net)
        mos(sheet, frame, "n", x + offset, 840, 150, 2, [("vss", frame.vss)] * 3, "pad", net)
        sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, net)
        pins[net] = (gx, gy)
    return pins


def place(sheet, frame, x, devices):
    """Devices left to right with a gate contact's room between; returns each one's left edge and gate contact."""
    where = {}
    for name, kind, w, l, fingers, columns, gate, net in devices:
        levels = {**dict(zip(("Ta", "Tb"), frame.low)), **dict(zip(("Ua", "Ub"), frame.high)),
                  "vdd": frame.vdd, "vss": frame.vss, "G": (frame.gate_n if kind == "n" else frame.gate_p)[0]}
        columns = [(c, levels[t]) for c, t in columns]
        contact = mos(sheet, frame, kind, x, w, l, fingers, columns, "pad" if gate == "pad" else levels[gate], net)
        where[name] = (x, contact)
        x += fingers * l + (fingers + 1) * SD + GAP
    return where


def bias(sheet, frame, x):
    """Reference mirror, band legs and switches, supply sink and the stage bias diodes."""
    n = place(sheet, frame, x + 660, [
        ("sensediode", "n", 1000, 1000, 1, [("sense", "Ta"), ("vss", "vss")], "G", "sense"),
        ("sink", "n", 1000, 1000, 1, [("vss", "vss"), ("iref", "Ta")], "G", "sense"),
        ("diode", "n", 1000, 1000, 7, [("vss", "vss"), ("iref", "Ta")] * 4, "G", "iref"),
        ("limitref", "n", 1000, 1000, 3, [("vss", "vss"), ("limitp", "Ta")] * 2, "G", "iref"),
        ("base", "n", 1000, 1000, 10, [("vss", "vss"), ("leg_base", "Ta")] * 5 + [("vss", "vss")], "G", "iref"),
        ("onbase", "n", 1000, 150, 1, [("leg_base", "Ta"), ("biasp", "Tb")], "pad", "vdd"),
        ("step0", "n", 1000, 1000, 1, [("vss", "vss"), ("leg_step0", "Ta")], "G", "iref"),
        ("onstep0", "n", 1000, 150, 1, [("leg_step0", "Ta"), ("biasp", "Tb")], "pad", "band0"),
        ("step1", "n", 1000, 1000, 2, [("vss", "vss"), ("leg_step1", "Ta"), ("vss", "vss")], "G", "iref"),
        ("onstep1", "n", 1000, 150, 1, [("leg_step1", "Ta"), ("biasp", "Tb")], "pad", "band1"),
        ("dioden", "n", 1500, 500, 4, [("vss", "vss"), ("biasn", "Ta")] * 2 + [("vss", "vss")], "G", "biasn"),
        ("decoupn", "n", 4000, 4000, 1, [("vss", "vss")] * 2, "G", "biasn")])
    p = place(sheet, frame, x + 660, [
        ("sense", "p", 1000, 2000, 3, [("limit", "Ua"), ("sense", "Ub")] * 2, "pad", "vss"),
        ("limit", "p", 3000, 500, 10, [("vdd", "vdd"), ("limit", "Ua")] * 5 + [("vdd", "vdd")], "G", "limitp"),
        ("limitdiode", "p", 3000, 500, 6, [("vdd", "vdd"), ("limitp", "Ua")] * 3 + [("vdd", "vdd")], "G", "limitp"),
        ("diodep", "p", 3000, 500, 4, [("vdd", "vdd"), ("biasp", "Ua")] * 2 + [("vdd", "vdd")], "G", "biasp"),
        ("copyp", "p", 3000, 500, 4, [("vdd", "vdd"), ("biasn", "Ua")] * 2 + [("vdd", "vdd")], "G", "biasp"),
        ("decoupp", "p", 4000, 4000, 1, [("vdd", "vdd")] * 2, "G", "biasp")])
    ta, tb = frame.low
    ua, ub = frame.high
    gn, gp = frame.gate_n[0], frame.gate_p[0]
    lines = {
        "sense": (n["sink"][0] + 160, [ub, gn, ta]),
        "limitp": (p["limitdiode"][0] - 330, [ua, gp, ta]),
        "biasp": (p["diodep"][0] + 2 * (SD + 500) + SD // 2, [ua, gp, tb]),
        "biasn": (n["dioden"][0] + 2 * (SD + 500) + SD // 2, [ua, gn, ta]),
        "iref": (n["diode"][0] + 5 * (SD + 1000) + SD // 2, [gn, ta]),
    }
    for net, (lx, levels) in lines.items():
        for level in levels:
            sheet.via(lx, level, net)
        sheet.line(lx, min(levels), max(levels), net)
    # gate ties and band pins
    gx, gy = p["sense"][1]
    sheet.line(gx, frame.vss, gy, "vss")
    sheet.via(gx, frame.vss, "vss", track=False)
    gx, gy = n["onbase"][1]
    sheet.line(gx, gy, frame.vdd, "vdd")
    sheet.via(gx, frame.vdd, "vdd", track=False)
    pins = {net: (lx, min(levels)) for net, (lx, levels) in lines.items()}
    pins["band0"] = n["onstep0"][1]
    pins["band1"] = n["onstep1"][1]
    end = max(x0 + 4000 + 580 + 660 for x0, _ in (n["decoupn"], p["decoupp"]))
    return pins, end


ORDER = ["balance1", "balance0", "stage1", "stage2", "stage0", "balance2", "stage3", "dummy"]
STAGES = {"stage0": ("core3", "core7", "core0", "core4"), "stage1": ("core0", "core4", "core5", "core1"),
          "stage2": ("core5", "core1", "core2", "core6"), "stage3": ("core2", "core6", "core7", "core3"),
          "dummy": ("core3", "core7", "dummy_a", "dummy_b"), "balance0": ("core0", "core4", "spare_a0", "spare_b0"),
          "balance1": ("core5", "core1", "spare_a1", "spare_b1"), "balance2": ("core2", "core6", "spare_a2", "spare_b2")}
# met3 slot of each core node, counted down from the top; pairs that never share a column share a slot
SLOTS = {"core5": 0, "core7": 0, "core0": 1, "dummy_a": 1, "core2": 2, "core1": 3, "core3": 3, "core4": 4,
         "dummy_b": 4, "core6": 5}
# tap k reads core (k + 4) mod 8; each sits under a column its node spans
TAPS = [1, 5, 0, 4, 2, 6, 3, 7]
SLOT = 9000
START = 4800


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
    sheet = Sheet()
    taps = Frame(3, 2000, 0, 0, 4000, 3)
    row = Frame(3, 1000, 0, 0, 2000, 3, taps.top + 400)
    supply = Frame(1, 1700, 1, 1, 2750, 1, row.top + 400)
    bottom = taps.y - 400
    middle = (row.top_n + row.bottom_p) // 2
    slot = {net: middle + (5 - 2 * k) * 350 for net, k in SLOTS.items()}
    slot.update({"rst_r_b": middle + 2450, "rst_f_b": middle + 3150, "rst_f": middle - 2450, "rst_r": middle - 3150})
    spans = {}

    def reach(net, x, y1, y2=None):
        """A met2 pin end carried to its met3 slot."""
        y2 = y1 if y2 is None else y2
        level = slot[net]
        sheet.line(x, min(y1, level), max(y2, level), net)
        sheet.via2(x, level, net)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    def rail(x, y, net):
        frame_level = row.vdd if net == "vdd" else row.vss
        sheet.line(x, y, frame_level, net)
        sheet.via(x, frame_level, net, track=False)

    def edge(x, start, net):
        sheet.line(x, start, bottom + 160, net)
        sheet.pin("m2", x - 130, bottom, x + 130, bottom + 500, net)

    # reset drivers at the left end
    for x, a, y in ((0, "rst_r", "rst_r_b"), (2400, "rst_f", "rst_f_b")):
        pins = inverter(sheet, row, x, a, y, 1)
        gx, gy = pins["a"]
        reach(a, gx, row.top_n + 365, gy)
        sheet.pin("m2", gx - 130, row.top_n + 205, gx + 130, row.top_n + 525, a)
        ox, oy = pins["y"]
        reach(y, ox, oy, row.high[1])
    # the core row
    for k, name in enumerate(ORDER):
        x = START + k * SLOT
        in_a, in_b, out_a, out_b = STAGES[name]
        resets = ("rst_r_b", "rst_f_b", "rst_f", "rst_r") if name == "stage0" else ("vdd", "vdd", "vss", "vss")
        nets = dict(in_a=in_a, in_b=in_b, out_a=out_a, out_b=out_b, rail_p=name + "_rail_p",
                    rail_n=name + "_rail_n", biasp="biasp", biasn="biasn",
                    **dict(zip(("lift_a", "lift_b", "drop_a", "drop_b"), resets)))
        pins = ring_stage(sheet, row, supply, x, nets)
        for pin in ("in_a", "in_b", "out_a", "out_b"):
            if nets[pin] in slot:
                reach(nets[pin], *pins[pin])
        for pin in ("lift_a", "lift_b", "drop_a", "drop_b"):
            net, (px, py) = nets[pin], pins[pin]
            if net in slot:
                reach(net, px, py)
            else:
                rail(px, py, net)
    # taps under the row, each input straight below a free met2 column of its stage
    for k, tap in enumerate(TAPS):
        x = START + k * SLOT + (2415 if k % 2 else 1025) - 1715
        node = f"core{(tap + 4) % 8}"
        pins = ring_tap(sheet, taps, x, node, f"ph{tap}", f"tap{tap}")
        px, py = pins["in"]
        reach(node, px, py, row.y)
        edge(pins["out"][0], pins["out"][1], f"ph{tap}")
    # the dummy's loads and probes, spread to the right as core0's are to the left of stage 0
    end = START + len(ORDER) * SLOT
    x = end - 700
    for net, (px, py) in gate_loads(sheet, taps, x, "dummy_a", "dummy_b").items():
        reach(net, px, py, row.y)
    for k, (a, y) in enumerate((("dummy_b", "dummy0"), ("dummy_a", "dummy4"))):
        pins = ring_probe(sheet, taps, x + 4600 + k * 5200, a, y, "probe" + y[-1])
        px, py = pins["in"]
        reach(a, px, py, row.y)
        edge(pins["out"][0], pins["out"][1], y)
    end += 3 * SLOT
    # the dummy's two outputs run as far as stage 0's do
    length = max(spans["core0"][1] - spans["core0"][0], spans["core4"][1] - spans["core4"][0])
    for net in ("dummy_a", "dummy_b"):
        spans[net] = (spans[net][0], max(spans[net][1], spans[net][0] + length))
    for net, (x1, x2) in spans.items():
        sheet.bar(slot[net], x1, x2, net)
    # supply straps, bias block and its two bias lines over met3
    right = end + 3800
    frames = (taps, row, supply)
    for x, net in ((-1800, "vdd"), (-1200, "vss"), (end + 1600, "vdd"), (end + 2200, "vss")):
        levels = [frame.vdd if net == "vdd" else frame.vss for frame in frames]
        for y in levels:
            sheet.via(x, y, net, track=False)
        sheet.line(x, min(levels), max(levels), net)
    for frame in frames:
        frame.draw(sheet, -2400, end + 2500)
    shared = Frame(2, 4000, 1, 1, 4000, 2, supply.top - 13560)
    pins, width = bias(sheet, shared, right)
    shared.draw(sheet, right, width)
    for net, x, level in (("biasp", end + 500, supply.gate_p[0] + 400), ("biasn", end + 1000, supply.gate_n[0] - 400)):
        gate = supply.gate_p[0] if net == "biasp" else supply.gate_n[0]
        sheet.via(x, gate, net)
        sheet.line(x, gate, level, net)
        sheet.via2(x, level, net)
        sheet.via2(pins[net][0], level, net)
        sheet.bar(level, x, pins[net][0], net)
    for net in ("iref", "band0", "band1"):
        edge(*pins[net], net)
    # the bias block's rails reach the right-hand straps
    sheet.box("m1", end + 1400, shared.rail_p, right, shared.rail_p + RAIL, "vdd")
    sheet.via(end + 1600, shared.vdd, "vdd", track=False)
    sheet.box("m1", end + 2000, shared.y, right, shared.y + RAIL, "vss")
    sheet.via(end + 2200, shared.vss, "vss", track=False)
    low = min(frame.vdd for frame in frames)
    sheet.line(end + 1600, low, shared.vdd, "vdd")
    sheet.line(end + 2200, min(frame.vss for frame in frames), max(shared.vss, supply.vss), "vss")
    sheet.pin("m1", -2400, row.rail_p + 100, -1900, row.rail_p + RAIL - 100, "vdd")
    sheet.pin("m1", -2400, row.y + 100, -1900, row.y + RAIL - 100, "vss")
    sheet.finish()
    problems = sheet.shorts()
    for problem in problems[:20]:
        print("short", *problem)
    sheet.write("ring", out)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
