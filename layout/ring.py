import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
          "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20)}
PINS = {"m1": ((68, 5), (68, 16)), "m2": ((69, 5), (69, 16))}
SPACING = {"poly": 210, "li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300}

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

    def via3(self, x, y, net):
        """A via2 with a via3 on it, for a met4 bar."""
        self.via2(x, y, net)
        self.box("m3", x - 250, y - 250, x + 250, y + 250, net)
        self.box("via3", x - 100, y - 100, x + 100, y + 100)
        self.box("m4", x - 165, y - 165, x + 165, y + 165, net)

    def high_bar(self, y, x1, x2, net):
        """Horizontal met4 between two via3 centres."""
        self.box("m4", min(x1, x2) - 165, y - 165, max(x1, x2) + 165, y + 165, net)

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


def rails(sheet, x1, x2, vss, vdd):
    """The vss rail at height vss and the vdd rail at vdd, from x1 to x2, each tapped along its length."""
    for rail, net, kind in ((vss, "vss", "p"), (vdd, "vdd", "n")):
        sheet.box("m1", x1, rail, x2, rail + RAIL, net)
        sheet.box("tap", x1 + 200, rail + 125, x2 - 200, rail + 475)
        sheet.box("nsdm" if kind == "n" else "psdm", x1, rail, x2, rail + RAIL)
        sheet.box("li", x1 + 200, rail + 205, x2 - 200, rail + 395, net)
        for x in range(x1 + 340, x2 - 420, 680):
            sheet.box("licon", x, rail + 215, x + 170, rail + 385)
            if x + 510 < x2 - 200:
                sheet.box("mcon", x + 340, rail + 215, x + 510, rail + 385)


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
        rails(sheet, x1, x2, self.y, self.rail_p)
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


class Level:
    """One device row of a stack, in the terms mos() takes."""

    def __init__(self, stack, top_n=None, bottom_p=None):
        self.top_n, self.bottom_p, self.vss, self.vdd = top_n, bottom_p, stack.vss, None


class Stack:
    """Heights of the switching rows: vss rail, outer nmos, nmos tracks, inner nmos, gates, inner pmos, pmos tracks,
    outer pmos, vdd rail. Every gate strap faces the middle, so the outer rows' straps sit beside the tracks."""

    def __init__(self, y=0):
        self.y = y
        self.vss = y + RAIL // 2
        self.low = [y + 2600 + PITCH * k for k in range(4)]
        self.inner_n = Level(self, top_n=self.low[-1] + 430 + 840)
        self.outer_n = Level(self, top_n=y + 1800)
        self.inner_p = Level(self, bottom_p=self.inner_n.top_n + 1380)
        self.high = [self.inner_p.bottom_p + 1680 + 430 + PITCH * k for k in range(4)]
        self.outer_p = Level(self, bottom_p=self.high[-1] + 800)
        self.rail_p = self.outer_p.bottom_p + 2250
        self.vdd = self.rail_p + RAIL // 2
        self.top = self.rail_p + RAIL
        for level in (self.inner_n, self.outer_n, self.inner_p, self.outer_p):
            level.vss, level.vdd = self.vss, self.vdd
        self.gate_n = self.inner_n.top_n + 365
        self.gate_p = self.inner_p.bottom_p - 365
        self.middle = (self.gate_n + self.gate_p) // 2
        well = (self.inner_n.top_n + 340 + self.inner_p.bottom_p - 180) // 2
        self.well = well - well % 5

    def draw(self, sheet, x1, x2):
        rails(sheet, x1, x2, self.y, self.rail_p)
        sheet.box("nwell", x1, self.well, x2, self.top + 60)
        sheet.box("nsdm", x1, self.outer_n.top_n - 1000 - 125, x2, self.inner_n.top_n + 125)
        sheet.box("psdm", x1, self.inner_p.bottom_p - 125, x2, self.outer_p.bottom_p + 2000 + 125)


# columns 0 and 2 hold two fingers, 1 and 3 one
WIDTHS = (1170, 730, 1170, 730)


def column(k):
    """Left edge of device column k of a slot, its gap on the left and its centre."""
    left = 660 + sum(WIDTHS[:k]) + GAP * k
    return left, left - 325, left + 365


def ring_stage(sheet, stack, supplies, x, nets, tap=None):
    """One starved stage in a slot of four columns. The inverting pair, the cross coupling and the tap's input
    inverter sit in the inner rows around the gates, lift and drop gates and the second cross coupled pair in the
    outer rows, the starving devices in two rows up in supplies. Returns the met2 ends of its pins."""
    n = dict(nets)
    # a strip from an inner row always ends on a nearer track than one from the outer row beside it, and the rail
    # track runs between the two outputs so they do not couple along it
    up = {"vdd": stack.vdd, n["out_b"]: stack.high[3], n["rail_p"]: stack.high[2], n["out_a"]: stack.high[1]}
    down = {"vss": stack.vss, n["out_b"]: stack.low[0], n["rail_n"]: stack.low[1], n["out_a"]: stack.low[2]}
    edge = [x + column(k)[0] for k in range(4)]
    gap = [x + column(k)[1] for k in range(4)] + [x + column(4)[1]]
    centre = [x + column(k)[2] for k in range(4)]

    def device(level, kind, k, w, sd, gate, side):
        table = up if kind == "p" else down
        return mos(sheet, level, kind, edge[k], w, 150, len(sd) - 1, [(net, table[net]) for net in sd], "pad", gate,
                   side)

    p_in, o_p = stack.inner_p, stack.outer_p
    n_in, o_n = stack.inner_n, stack.outer_n
    # inner rows: inverting pairs and the first cross coupled pair
    device(p_in, "p", 0, 1680, [n["rail_p"], n["out_a"], n["rail_p"]], n["in_a"], "l")
    device(n_in, "n", 0, 840, [n["rail_n"], n["out_a"], n["rail_n"]], n["in_a"], "l")
    device(p_in, "p", 1, 1680, [n["rail_p"], n["out_a"]], n["out_b"], "l")
    device(n_in, "n", 1, 840, [n["rail_n"], n["out_a"]], n["out_b"], "l")
    device(p_in, "p", 2, 1680, [n["rail_p"], n["out_b"], n["rail_p"]], n["in_b"], "l")
    device(n_in, "n", 2, 840, [n["rail_n"], n["out_b"], n["rail_n"]], n["in_b"], "l")
    # outer rows: lift and drop gates, the second cross coupled pair
    lift_a = device(o_p, "p", 0, 2000, ["vdd", n["out_a"], "vdd"], n["lift_a"], "l")
    drop_a = device(o_n, "n", 0, 1000, ["vss", n["out_a"], "vss"], n["drop_a"], "l")
    cross_p = device(o_p, "p", 1, 1680, [n["rail_p"], n["out_b"]], n["out_a"], "r")
    cross_n = device(o_n, "n", 1, 840, [n["rail_n"], n["out_b"]], n["out_a"], "r")
    lift_b = device(o_p, "p", 2, 2000, ["vdd", n["out_b"], "vdd"], n["lift_b"], "r")
    drop_b = device(o_n, "n", 2, 1000, ["vss", n["out_b"], "vss"], n["drop_b"], "r")
    # out_a's line reaches on to the outer cross coupled gates, and meets them along their straps in met1
    reach = {"out_a": (cross_n[1], cross_p[1]), "out_b": (down[n["out_b"]], up[n["out_b"]])}
    for _, strap in (cross_p, cross_n):
        sheet.track(n["out_a"], strap, cross_p[0] - 145, cross_p[0] + 145)
    pins = {"in_a": (gap[0], stack.gate_n, stack.gate_p), "in_b": (gap[2], stack.gate_n, stack.gate_p)}
    for name, lx in (("out_a", edge[0] + SD + 150 + SD // 2), ("out_b", gap[1])):
        levels = sorted({down[n[name]], up[n[name]], *reach[name]})
        for y in levels:
            sheet.via(lx, y, n[name])
        sheet.line(lx, levels[0], levels[-1], n[name])
        pins[name] = (lx, levels[0], levels[-1])
    for name in ("in_a", "in_b"):
        sheet.line(pins[name][0], stack.gate_n, stack.gate_p, n[name])
    pins.update(lift_a=lift_a, lift_b=lift_b, drop_a=drop_a, drop_b=drop_b)
    # starving devices, twelve fingers each, folded into two rows of six
    for supply in supplies:
        mos(sheet, supply, "p", x + 595, 2750, 500, 6, [("vdd", supply.vdd), (n["rail_p"], supply.high[0])] * 3
            + [("vdd", supply.vdd)], supply.gate_p[0], n["biasp"])
        mos(sheet, supply, "n", x + 595, 1700, 500, 6, [("vss", supply.vss), (n["rail_n"], supply.low[0])] * 3
            + [("vss", supply.vss)], supply.gate_n[0], n["biasn"])
    for net, lx, levels in ((n["rail_p"], centre[1], [up[n["rail_p"]]] + [supply.high[0] for supply in supplies]),
                            (n["rail_n"], centre[2], [down[n["rail_n"]]] + [supply.low[0] for supply in supplies])):
        for level in levels:
            sheet.via(lx, level, net)
        sheet.line(lx, min(levels), max(levels), net)
    if tap:
        pins["tap"] = tap_input(sheet, stack, x, *tap)
    return pins


def tap_input(sheet, stack, x, a, y):
    """A tap's first inverter in column 3 of a slot; its output leaves downwards in met2 from the column's centre."""
    left, gap, centre = column(3)
    mos(sheet, stack.inner_p, "p", x + left, 840, 150, 1, [("vdd", stack.vdd), (y, stack.high[0])], "pad", a, "l")
    mos(sheet, stack.inner_n, "n", x + left, 420, 150, 1, [("vss", stack.vss), (y, stack.low[3])], "pad", a, "l")
    sheet.line(x + gap, stack.gate_n, stack.gate_p, a)
    for level in (stack.low[3], stack.high[0]):
        sheet.via(x + centre, level, y)
    return {"in": (x + gap, stack.gate_n, stack.gate_p), "out": (x + centre, stack.low[3], stack.high[0])}


def gate_copy(sheet, stack, x, k, net):
    """One stage input's gates, sources and drains on the rails, in column k of a slot."""
    left, gap, _ = column(k)
    mos(sheet, stack.inner_p, "p", x + left, 1680, 150, 2, [("vdd", stack.vdd)] * 3, "pad", net, "l")
    mos(sheet, stack.inner_n, "n", x + left, 840, 150, 2, [("vss", stack.vss)] * 3, "pad", net, "l")
    sheet.line(x + gap, stack.gate_n, stack.gate_p, net)
    return x + gap, stack.gate_n, stack.gate_p


def inverter(sheet, frame, x, a, y, track):
    """The reset driver: input pad on the right, output strap over the drain."""
    gx, gy = mos(sheet, frame, "p", x + 660, 3360, 150, 1, [("vdd", frame.vdd), (y, frame.high[track])], "pad", a)
    mos(sheet, frame, "n", x + 660, 1680, 150, 1, [("vss", frame.vss), (y, frame.low[track])], "pad", a)
    sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, a)
    out = x + 660 + SD + 150 + SD // 2
    for level in (frame.high[track], frame.low[track]):
        sheet.via(out, level, y)
    sheet.line(out, frame.low[track], frame.high[track], y)
    return {"a": (gx, frame.bottom_p - 365), "y": (out, frame.low[track])}


def buffer(sheet, frame, x, a, y, stages, internal):
    """Inverters in a row, each stage's gate contact on its right with the strap of the stage before it."""
    nets = list(internal) + [y]
    gates = [a] + nets[:-1]
    offset, straps = 660, []
    for k, (wp, wn, fingers) in enumerate(stages):
        columns_p = [("vdd", frame.vdd), (nets[k], frame.high[k])] * ((fingers + 1) // 2)
        columns_n = [("vss", frame.vss), (nets[k], frame.low[k])] * ((fingers + 1) // 2)
        gx, _ = mos(sheet, frame, "p", x + offset, wp, 150, fingers, columns_p, "pad", gates[k])
        mos(sheet, frame, "n", x + offset, wn, 150, fingers, columns_n, "pad", gates[k])
        sheet.line(gx, frame.top_n + 365, frame.bottom_p - 365, gates[k])
        straps.append(gx)
        offset += fingers * 150 + (fingers + 1) * SD + GAP
    straps.append(straps[-1] + 470)
    for k in range(1, len(stages) + 1):
        for level in (frame.high[k - 1], frame.low[k - 1]):
            sheet.via(straps[k], level, nets[k - 1])
        sheet.line(straps[k], frame.low[k - 1], frame.high[k - 1], nets[k - 1])
    return {"in": (straps[0], frame.bottom_p - 365), "out": (straps[-1], frame.low[len(stages) - 1])}


def tap_output(sheet, frame, x, name, y):
    """The tap's second and third inverters, driven from its first in the stage row."""
    return buffer(sheet, frame, x, name + "_mid1", y, [(4000, 2000, 1), (4000, 2000, 5)], (name + "_mid2",))


def probe_output(sheet, frame, x, name, y):
    return buffer(sheet, frame, x, name + "_mid1", y, [(840, 420, 1), (1680, 840, 1)], (name + "_mid2",))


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
        ("diodep", "p", 3200, 500, 3, [("vdd", "vdd"), ("biasp", "Ua")] * 2, "G", "biasp"),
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


ORDER = ["dummy", "stage3", "balance2", "stage0", "stage2", "stage1", "balance0", "balance1"]
STAGES = {"stage0": ("core3", "core7", "core0", "core4"), "stage1": ("core0", "core4", "core5", "core1"),
          "stage2": ("core5", "core1", "core2", "core6"), "stage3": ("core2", "core6", "core7", "core3"),
          "dummy": ("core3", "core7", "dummy_a", "dummy_b"), "balance0": ("core0", "core4", "spare_a0", "spare_b0"),
          "balance1": ("core5", "core1", "spare_a1", "spare_b1"), "balance2": ("core2", "core6", "spare_a2", "spare_b2")}
# the slot whose spare column holds the first inverter of the tap on each core node, inside that node's span
TAPS = {"core3": 0, "core2": 1, "core7": 2, "core0": 3, "core6": 4, "core4": 5, "core5": 6, "core1": 7}
SLOT = column(3)[0] + WIDTHS[3] + 200
BAR = 1000
TRACKS = 7
# weight of a neighbouring bar's run by how many tracks away it is
NEAR = {1: 1.0, 2: 0.2}
# the dummy's loads sit in slots with no other devices, so its outputs' bars run on this far to carry the load of
# core0 and core4, as the extraction measures it
DUMMY = {"dummy_a": 1000, "dummy_b": 11000}
START = 4 * SLOT


def assign(bars):
    """A track for each bar such that bars on one track keep 1 um apart and bars on near tracks run side by side
    as little as possible, found by moving one bar at a time from a greedy start."""
    names = sorted(bars, key=lambda net: (bars[net][0], net))
    beside = {}
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            (a1, a2), (b1, b2) = bars[a], bars[b]
            beside[a, b] = (min(a2, b2) - max(a1, b1), a1 <= b2 + 1000 and b1 <= a2 + 1000)

    def cost(tracks):
        each = dict.fromkeys(names, 0.0)
        for (a, b), (run, clash) in beside.items():
            if a not in tracks or b not in tracks:
                continue
            distance = abs(tracks[a] - tracks[b])
            if distance == 0 and clash:
                return float("inf")
            if run > 0:
                each[a] += run * NEAR.get(distance, 0.0)
                each[b] += run * NEAR.get(distance, 0.0)
        return sum(each.values()) + len(names) * max(each.values())

    tracks = {}
    for net in names:
        tracks[net] = min(range(TRACKS), key=lambda t: cost({**tracks, net: t}))
    best = cost(tracks)
    better = True
    while better:
        better = False
        for net in names:
            for t in range(TRACKS):
                trial = {**tracks, net: t}
                if cost(trial) < best - 1e-6:
                    tracks, best, better = trial, cost(trial), True
        for a in names:
            for b in names:
                trial = {**tracks, a: tracks[b], b: tracks[a]}
                if cost(trial) < best - 1e-6:
                    tracks, best, better = trial, cost(trial), True
    return tracks


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
    sheet = Sheet()
    taps = Frame(2, 2000, 0, 0, 4000, 2)
    stack = Stack(taps.top + 400)
    supply = Frame(1, 1700, 1, 1, 2750, 1, stack.top + 400)
    upper = Frame(1, 1700, 1, 1, 2750, 1, supply.top + 400)
    bottom = taps.y - 400
    level = {"rst_r_b": stack.y + 11500, "rst_f_b": stack.y + 12200, "rst_f": stack.y + 1600, "rst_r": stack.y + 900}
    spans, ends = {}, {}

    def reach(net, x, y1, y2=None):
        """A met2 pin end carried to its met3 track, or noted for one not placed yet."""
        y2 = y1 if y2 is None else y2
        if net in level:
            sheet.line(x, min(y1, level[net]), max(y2, level[net]), net)
            sheet.via2(x, level[net], net)
        else:
            ends.setdefault(net, []).append((x, y1, y2))
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    def rail(x, y, net):
        target = stack.vdd if net == "vdd" else stack.vss
        sheet.line(x, y, target, net)
        sheet.via(x, target, net, track=False)

    def edge(x, start, net):
        sheet.line(x, start, bottom + 160, net)
        sheet.pin("m2", x - 130, bottom, x + 130, bottom + 500, net)

    def output(pins, name, y):
        """The rest of a tap or probe in the row below, fed from its first inverter's centre line."""
        x, _, high = pins["out"]
        builder = probe_output if name.startswith("probe") else tap_output
        rest = builder(sheet, taps, x - 1715, name, y)
        sheet.line(x, rest["in"][1], high, name + "_mid1")
        edge(rest["out"][0], rest["out"][1], y)

    # reset drivers at the left end, in the tap row
    for x, a, y in ((0, "rst_r", "rst_r_b"), (2400, "rst_f", "rst_f_b")):
        pins = inverter(sheet, taps, x, a, y, 1)
        gx, gy = pins["a"]
        reach(a, gx, taps.top_n + 365, gy)
        sheet.pin("m2", gx - 130, taps.top_n + 205, gx + 130, taps.top_n + 525, a)
        ox, oy = pins["y"]
        reach(y, ox, oy, taps.high[1])
    # the core row
    for k, name in enumerate(ORDER):
        x = START + k * SLOT
        in_a, in_b, out_a, out_b = STAGES[name]
        resets = ("rst_r_b", "rst_f_b", "rst_f", "rst_r") if name == "stage0" else ("vdd", "vdd", "vss", "vss")
        nets = dict(in_a=in_a, in_b=in_b, out_a=out_a, out_b=out_b, rail_p=name + "_rail_p",
                    rail_n=name + "_rail_n", biasp="biasp", biasn="biasn",
                    **dict(zip(("lift_a", "lift_b", "drop_a", "drop_b"), resets)))
        node = next(net for net, slot in TAPS.items() if slot == k)
        tap = f"tap{(int(node[4:]) + 4) % 8}"
        pins = ring_stage(sheet, stack, (supply, upper), x, nets, (node, tap + "_mid1"))
        for pin in ("in_a", "in_b", "out_a", "out_b"):
            if not nets[pin].startswith("spare"):
                reach(nets[pin], *pins[pin])
        reach(node, *pins["tap"]["in"])
        output(pins["tap"], tap, "ph" + tap[3:])
        for pin in ("lift_a", "lift_b", "drop_a", "drop_b"):
            net, (px, py) = nets[pin], pins[pin]
            if net in level:
                reach(net, px, py)
            else:
                rail(px, py, net)
    # the dummy's loads mirror stage 0's to its left: two stage inputs on each output and a probe
    for k, net in ((-2, "dummy_a"), (-3, "dummy_a")):
        reach(net, *gate_copy(sheet, stack, START + k * SLOT, 0, net))
    for k, net in ((-2, "dummy_b"), (-3, "dummy_b")):
        reach(net, *gate_copy(sheet, stack, START + k * SLOT, 2, net))
    for k, net, name, y in ((-1, "dummy_a", "probe4", "dummy4"), (-2, "dummy_b", "probe0", "dummy0")):
        pins = tap_input(sheet, stack, START + k * SLOT, net, name + "_mid1")
        reach(net, *pins["in"])
        output(pins, name, y)
    # every core node and dummy output gets the same length of met4, on a track of its own where it runs, as far
    # from its partner as the free tracks allow
    length = max(high - low for net, (low, high) in spans.items() if net not in level)
    bars = {}
    for net, (low, high) in spans.items():
        if net not in level:
            grow = (length - (high - low)) // 10 * 5
            bars[net] = (low - grow, high + grow)
    tracks = assign(bars)
    for net, extra in DUMMY.items():
        bars[net] = (bars[net][0] - extra, bars[net][1])
    for net, t in tracks.items():
        level[net] = stack.middle + (TRACKS - 1 - 2 * t) * BAR // 2
    for net, pins in ends.items():
        for x, y1, y2 in pins:
            sheet.line(x, min(y1, level[net]), max(y2, level[net]), net)
            sheet.via3(x, level[net], net)
    for net, (x1, x2) in spans.items():
        (sheet.high_bar if net in bars else sheet.bar)(level[net], x1, x2, net)
    for net, (x1, x2) in bars.items():
        sheet.high_bar(level[net], x1, x2, net)
    # supply straps, bias block and its two bias lines over met3
    # the last tap's output sits this far past the row
    end = START + len(ORDER) * SLOT + 1800
    right = end + 3800
    frames = (taps, stack, supply, upper)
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
    for net, x, at in (("biasp", end + 500, supply.gate_p[0] + 400), ("biasn", end + 1000, supply.gate_n[0] - 400)):
        gates = [frame.gate_p[0] if net == "biasp" else frame.gate_n[0] for frame in (supply, upper)]
        for gate in gates:
            sheet.via(x, gate, net)
        sheet.line(x, min(gates + [at]), max(gates + [at]), net)
        sheet.via2(x, at, net)
        sheet.via2(pins[net][0], at, net)
        sheet.bar(at, x, pins[net][0], net)
    for net in ("iref", "band0", "band1"):
        edge(*pins[net], net)
    # the bias block's rails reach the right-hand straps
    sheet.box("m1", end + 1400, shared.rail_p, right, shared.rail_p + RAIL, "vdd")
    sheet.via(end + 1600, shared.vdd, "vdd", track=False)
    sheet.box("m1", end + 2000, shared.y, right, shared.y + RAIL, "vss")
    sheet.via(end + 2200, shared.vss, "vss", track=False)
    sheet.line(end + 1600, min(frame.vdd for frame in frames), max(shared.vdd, upper.vdd), "vdd")
    sheet.line(end + 2200, min(frame.vss for frame in frames), max(shared.vss, upper.vss), "vss")
    sheet.pin("m1", -2400, stack.rail_p + 100, -1900, stack.rail_p + RAIL - 100, "vdd")
    sheet.pin("m1", -2400, stack.y + 100, -1900, stack.y + RAIL - 100, "vss")
    sheet.finish()
    problems = sheet.shorts()
    for problem in problems[:20]:
        print("short", *problem)
    sheet.write("ring", out)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
