#!/usr/bin/env python3
import argparse
import collections
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PORTS = "vdd vss pg ctl na nb vref vrc vc g4 trim0 trim1 trim2 trim3 trim4".split()
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
LAYER = dict(diff=(65, 20), tap=(65, 44), nwell=(64, 20), poly=(66, 20), licon=(66, 44), li=(67, 20),
             mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), nsdm=(93, 44), psdm=(94, 20), npc=(95, 20))
TEXT = dict(m1=(68, 5), m2=(69, 5))

SD = 0.29                      # a source or drain region between gates (licon 0.17 and 0.06 to each gate)
ROW = 2.4                      # row pitch of the 1.5 um wide units
TRACK = [-0.06, 0.34, 0.74, 1.14]   # metal 1 track centres over a row, from its diffusion's lower edge
SLOT0, SLOT = 0.2, 0.4         # metal 2 line k over a 6 um gate lies at x = gate + SLOT0 + k * SLOT
TAPGAP = 0.62                  # extra row spacing where a substrate tap strip runs between rows


def grid(value):
    return int(round(value * 200)) * 5


class Draw:
    """Rectangles in um on a 5 nm grid, and the devices that the drawing holds."""

    def __init__(self, layout, cell):
        self.layout, self.cell, self.devices, self.dummies = layout, cell, [], collections.Counter()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = sorted((x0, x1)) + sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(grid(x0), grid(y0), grid(x1), grid(y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(name, grid(x), grid(y)))

    def device(self, model, w, l, d, g, s, b, group):
        self.devices.append((model, w, l, d, g, s, b, group))

    # contacts
    def sd_column(self, xc, y0, w, ylo=None, yhi=None):
        """licons up a source or drain region of width w (in y), and a li column over them."""
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        start = y0 + (w - (2 * count - 1) * 0.17) / 2
        for k in range(count):
            self.box("licon", xc - 0.085, start + 0.34 * k, xc + 0.085, start + 0.34 * k + 0.17)
        lo, hi = start - 0.08, start + (2 * count - 1) * 0.17 + 0.08
        self.box("li", xc - 0.085, min(lo, ylo if ylo is not None else lo), xc + 0.085, max(hi, yhi if yhi is not None else hi))

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)

    def via(self, x, y):
        self.square("via", x, y, 0.075)

    def gate_contact(self, x, yl, pad=True):
        """A poly contact whose licon starts at yl, with li, mcon and a metal 1 pad that holds a via."""
        self.box("licon", x - 0.085, yl, x + 0.085, yl + 0.17)
        self.box("li", x - 0.085, yl - 0.09, x + 0.085, yl + 0.26)
        if pad:
            self.box("mcon", x - 0.085, yl, x + 0.085, yl + 0.17)
            self.box("m1", x - 0.145, yl - 0.075, x + 0.145, yl + 0.245)

    def track(self, x0, x1, yc):
        self.box("m1", x0, yc - 0.13, x1, yc + 0.13)

    def line(self, x, y0, y1):
        self.box("m2", x - 0.13, y0, x + 0.13, y1)

    def ptap(self, x0, x1, y, kind="p"):
        """A substrate (or n-well) tap strip from x0 to x1 with its lower edge at y, metal 1 over it."""
        self.box("tap", x0, y, x1, y + 0.29)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.415)
        count = int((x1 - x0 - 0.26 - 0.17) / 0.34) + 1
        start = x0 + (x1 - x0 - (2 * count - 1) * 0.17) / 2
        for k in range(count):
            self.box("licon", start + 0.34 * k, y + 0.06, start + 0.34 * k + 0.17, y + 0.23)
        self.box("li", start - 0.08, y + 0.06, start + (2 * count - 1) * 0.17 + 0.08, y + 0.23)
        step = max(1, count // max(1, int((x1 - x0) / 1.0)))
        for k in range(0, count, step):
            self.mcon(start + 0.34 * k + 0.085, y + 0.145)
        self.box("m1", x0, y, x1, y + 0.29)


# the schematic


def read_schematic(path):
    """{subckt: (ports, [(name, nets, model, params)])} from a SPICE file and its includes."""
    subckts, current = {}, None
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            subckts.update(read_schematic(path.parent / words[1].strip("'\"")))
        elif head == ".subckt":
            current = subckts.setdefault(words[1].lower(), ([w.lower() for w in words[2:] if "=" not in w], []))
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            plain = [w.lower() for w in words[1:] if "=" not in w]
            current[1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def schematic_units(top="core"):
    """The schematic's MOS units, m expanded, as (model, w, l, {d, s}, g, b) with local net names."""
    subckts = read_schematic(ROOT / "cells" / "core.spice")
    units = collections.Counter()

    def expand(name, nets):
        ports, lines = subckts[name]
        bound = dict(zip(ports, nets))
        for inst, pins, model, params in lines:
            pins = [bound.get(pin, pin) for pin in pins]
            if model in subckts:
                expand(model, pins)
            else:
                count = int(float(params.get("m", 1)) * (float(params.get("mult", 1)) if "m" not in params else 1))
                d, g, s, b = pins
                units[(model, float(params["w"]), float(params["l"]), tuple(sorted((d, s))), g, b)] += count
    expand(top, subckts[top][0])
    return units, subckts[top][0]


# the pair arrays


def spread(count, total):
    """count indices spread evenly over range(total)."""
    return [int((k + 0.5) * total / count) for k in range(count)]


def pair_array(rows, big, small, singles):
    """Units of one pair array: {(row, col): (group, gate, drain)}.

    Each row has pair slots p = 0..7 (columns 2p, 2p+1 left of the centre break, 2p+2, 2p+3 right of it)
    that share a drain, and single units at the break (columns 8 and 9).
    small: [(drain, [(group, gate, units)])]: each drain type fills point-symmetric pairs of pair slots,
    spread over the array. singles: [(row, col, group, gate, drain)] placed first. The rest is big.
    """
    units = {}
    for row, col, group, gate, drain in singles:
        units[row, col] = (group, gate, drain)
    half = rows // 2
    top = [(r, p) for r in range(half) for p in range(8)]
    need = sum(sum(n for _, _, n in groups) // 4 for _, groups in small)
    chosen = [top[k] for k in spread(need, len(top))]
    kinds = {}              # which drain type takes which chosen slot: the fewer spread first
    for drain, groups in sorted(small, key=lambda item: sum(n for _, _, n in item[1])):
        for k in spread(sum(n for _, _, n in groups) // 4, need):
            while k in kinds:
                k = (k + 1) % need
            kinds[k] = drain
    for drain, groups in small:
        slots = [chosen[k] for k in sorted(kinds) if kinds[k] == drain]
        pairs = []          # point-symmetric unit pairs
        for r, p in slots:
            cols = (2 * p, 2 * p + 1) if p < 4 else (2 * p + 2, 2 * p + 3)
            for c in cols:
                pairs.append(((r, c), (rows - 1 - r, 17 - c)))
        order = []
        for group, gate, n in sorted(groups, key=lambda item: item[2]):
            order += [(group, gate, k) for k in spread(n // 2, len(pairs))]
        taken = {}
        for group, gate, k in sorted(order, key=lambda item: -sum(1 for o in order if o[0] == item[0])):
            while k in taken:
                k = (k + 1) % len(pairs)
            taken[k] = (group, gate)
        for k, (group, gate) in taken.items():
            for pos in pairs[k]:
                units[pos] = (group, gate, drain)
    group, gate, drain = big
    for r in range(rows):
        for c in range(18):
            units.setdefault((r, c), (group, gate, drain))
    return units


class Arrays:
    """The s1 array (17 rows) over the s2 array (19 rows), on one column grid."""

    S1 = dict(g4=0, s1=1, g6=2, d3=3, vref=4, **{f"gs7_{k}": 5 + k for k in range(5)}, **{f"gs6_{k}": 10 + k for k in range(5)})
    S2 = dict(g4=0, s1=1, g6=2, d5=3, vref=4, **{f"gs7_{k}": 5 + k for k in range(5)}, s2=10, vrc=11)
    UP = {"g6", "d3", "vref", *(f"gs{b}_{k}" for b in (6, 7) for k in range(5))}   # vref in column 0 only
    DOWN = {"g4", "s1", "g6", "vref", "vrc", "s2", "d5"}

    ROWS = dict(s1=17, s2=19)

    def __init__(self, d, x0, y0):
        self.d = d
        seg6 = [(f"M6_{k}", f"gs6_{k}", 2 ** k) for k in range(1, 5)]
        seg7 = [(f"M7_{k}", f"gs7_{k}", 2 ** k) for k in range(1, 5)]
        # 34 base units fill whole pair slots with the segments; the other two stand at the break
        rows, last = self.ROWS, {name: rows - 1 for name, rows in self.ROWS.items()}
        self.s1 = pair_array(rows["s1"], ("M3", "g4", "d3"), [("g6", [("M6", "g6", 34), *seg6])],
                             [(rows["s1"] // 2, 8, "M6_0", "gs6_0", "g6"), (2, 8, "M6", "g6", "g6"),
                              (last["s1"] - 2, 9, "M6", "g6", "g6")])
        self.s2 = pair_array(rows["s2"], ("M5", "g6", "d5"), [("vref", [("M7", "vref", 34), *seg7]), ("vrc", [("M7C", "vrc", 28)])],
                             [(rows["s2"] // 2, 8, "M7_0", "gs7_0", "vref"), (2, 8, "M7", "vref", "vref"),
                              (last["s2"] - 2, 9, "M7", "vref", "vref")])
        self.x0 = x0
        self.lines = collections.defaultdict(list)     # (x, net) -> [y of each via]
        self.pins_up, self.pins_down = [], []
        self.draw(y0)

    def xg(self, col):
        return self.x0 + 6.29 * col + 0.69 * (col >= 9)

    def draw(self, y0):
        d = self.d
        # rows, bottom to top: s2 rows, then s1 rows; a tap strip every six to nine rows
        layout = [("s2", r) for r in range(self.ROWS["s2"])] + [("s1", r) for r in range(self.ROWS["s1"])]
        taps_after = {("s2", 6), ("s2", 12), ("s2", 18), ("s1", 8), ("s1", 16)}
        y = y0 + 0.72
        self.bottom = y0
        tap_ys = [y0]
        self.rows = []
        for which, r in layout:
            self.rows.append((which, r, y))
            if (which, r) in taps_after:
                tap_ys.append(y + 2.3)
                y += ROW + TAPGAP
            else:
                y += ROW
        self.top = tap_ys[-1] + 0.29
        left = self.xg(0) - 6.98 - 0.29 - 0.4
        self.cascode_x = self.xg(17) + 6.98 * 2 + 0.4       # clear of the row's nsdm
        right = self.cascode_x + 6.29 + 0.4
        self.tap_ys = tap_ys
        for ty in tap_ys:
            d.ptap(left, right, ty)
        for which, r, yr in self.rows:
            self.row(which, r, yr)
        self.cascodes()
        self.draw_lines()

    def row(self, which, r, y0):
        d = self.d
        units = self.s1 if which == "s1" else self.s2
        slots = self.S1 if which == "s1" else self.S2
        source = "s1" if which == "s1" else "s2"
        tracks = dict(s1=[source, "d3", "g6"], s2=[source, "d5", "vref", "vrc"])[which]
        cols = list(range(18))
        regions = {}
        for c in cols:
            group, gate, drain = units[r, c]
            mirrored = (17 - c) if c >= 9 else c
            drain_right = (mirrored % 2 == 0) != (c >= 9)
            left_net, right_net = (source, drain) if drain_right else (drain, source)
            for key, net in ((("L", c), left_net), (("R", c), right_net)):
                regions[key] = net
            d.device(NFET, 1.5, 6.0, drain, gate, source, "vss", group)
            gx = self.xg(c)
            d.box("poly", gx, y0 - 0.13, gx + 6.0, y0 + 2.0)
            sx = gx + SLOT0 + SLOT * slots[gate]
            d.gate_contact(sx, y0 + 1.75)
            d.via(sx, y0 + 1.835)
            self.lines[sx, gate].append(y0 + 1.835)
        # regions: shared between neighbours inside a half row
        for half in ([c for c in cols if c <= 8], [c for c in cols if c >= 9]):
            x_a, x_b = self.xg(half[0]) - SD, self.xg(half[-1]) + 6.0 + SD
            d.box("diff", x_a, y0, x_b, y0 + 1.5)
            for c in half:
                for side, xc in (("L", self.xg(c) - SD / 2), ("R", self.xg(c) + 6.0 + SD / 2)):
                    if side == "L" and c != half[0]:
                        assert regions["R", c - 1] == regions["L", c], (which, r, c)
                        continue
                    net = regions[side, c]
                    d.sd_column(xc, y0, 1.5, y0 - 0.145, y0 + 1.425)
                    d.mcon(xc, y0 + TRACK[tracks.index(net)])
        x_a, x_b = self.xg(cols[0]) - SD, self.xg(cols[-1]) + 6.0 + SD
        for k, net in enumerate(tracks):
            d.track(x_a, x_b, y0 + TRACK[k])
        # dummies at both ends, with gate, source and drain on vss
        for gx in (self.xg(cols[0]) - 6.98, self.xg(cols[-1]) + 6.98):
            self.dummy(gx, y0, "vss")
        d.box("nsdm", self.xg(cols[0]) - 6.98 - SD - 0.125, y0 - 0.125, self.xg(cols[-1]) + 6.98 + 6.0 + SD + 0.125, y0 + 1.625)
        d.box("npc", self.xg(cols[0]) - 6.98, y0 + 1.65, self.xg(cols[-1]) + 6.98 + 6.0, y0 + 2.02)
        # vias from the tracks to the lines of the source and drain nets, in every column of the row
        for c in cols:
            for k, net in enumerate(tracks):
                if net in slots:
                    sx = self.xg(c) + SLOT0 + SLOT * slots[net]
                    d.via(sx, y0 + TRACK[k])
                    self.lines[sx, net].append(y0 + TRACK[k])

    def dummy(self, gx, y0, net, slot=14):
        """One 1.5/6 unit on its own diffusion, all of it on net through a metal 1 plate and a line."""
        d = self.d
        d.box("diff", gx - SD, y0, gx + 6.0 + SD, y0 + 1.5)
        d.box("poly", gx, y0 - 0.13, gx + 6.0, y0 + 2.0)
        for xc in (gx - SD / 2, gx + 6.0 + SD / 2):
            d.sd_column(xc, y0, 1.5, y0 - 0.145, y0 + 1.425)
            d.mcon(xc, y0 + TRACK[1])
        sx = gx + SLOT0 + SLOT * slot
        d.gate_contact(sx, y0 + 1.75)
        d.box("m1", gx - SD, y0 + TRACK[1] - 0.13, gx + 6.0 + SD, y0 + 1.995)
        d.via(sx, y0 + 1.835)
        self.lines[sx, net].append(y0 + 1.835)
        d.dummies["nfet 1.5/6"] += 1

    def cascodes(self):
        """M3C at the top of s1 and M5C at the bottom of s2, in a column of their own at the drain end."""
        d = self.d
        gx = self.cascode_x
        for which, r, yr in self.rows:
            if (which, r) not in (("s1", self.ROWS["s1"] - 1), ("s2", 0)):
                continue
            drain_source = "d3" if which == "s1" else "d5"
            name = "M3C" if which == "s1" else "M5C"
            d.device(NFET, 1.5, 6.0, "vdd", "vc", drain_source, "vss", name)
            d.box("diff", gx - SD, yr, gx + 6.0 + SD, yr + 1.5)
            d.box("poly", gx, yr - 0.13, gx + 6.0, yr + 2.0)
            d.box("nsdm", gx - SD - 0.125, yr - 0.125, gx + 6.0 + SD + 0.125, yr + 1.625)
            d.box("npc", gx, yr + 1.65, gx + 6.0, yr + 2.02)
            for xc, net, k in ((gx - SD / 2, drain_source, 1), (gx + 6.0 + SD / 2, "vdd", 2)):
                d.sd_column(xc, yr, 1.5, yr - 0.145, yr + 1.425)
                d.mcon(xc, yr + TRACK[k])
            for k, net, slot in ((1, drain_source, 3), (2, "vdd", 5)):
                d.track(gx - SD, gx + 6.0 + SD, yr + TRACK[k])
                sx = gx + SLOT0 + SLOT * slot
                d.via(sx, yr + TRACK[k])
                self.lines[sx, net].append(yr + TRACK[k])
            sx = gx + SLOT0 + SLOT * 8
            d.gate_contact(sx, yr + 1.75)
            d.via(sx, yr + 1.835)
            self.lines[sx, "vc"].append(yr + 1.835)
        # vdd runs from channel A to channel C; vc only joins the two gates
        for (x, net), ys in list(self.lines.items()):
            if net == "vdd":
                self.lines[x, net] += [self.bottom, self.top]

    def draw_lines(self):
        d = self.d
        for (x, net), ys in self.lines.items():
            lo, hi = min(ys) - 0.16, max(ys) + 0.16
            if net in self.DOWN or net in ("vss", "vdd"):
                lo = self.bottom - 0.2
                self.pins_down.append((x, net))
            if (net in self.UP or net in ("vss", "vdd")) and (net != "vref" or x == self.xg(0) + SLOT0 + SLOT * 4):
                hi = self.top + 0.2
                self.pins_up.append((x, net))
            d.line(x, lo, hi)
            if net == "vss":                # the tap strips join vss in metal at every vss line
                for ty in self.tap_ys:
                    if lo < ty + 0.145 - 0.16 and ty + 0.145 + 0.16 < hi:
                        d.via(x, ty + 0.145)
            if net == "vc":
                d.text("m2", "vc", x, (lo + hi) / 2)


# channels


def channel_height(low, high):
    return 0.35 + 0.4 * (len(low) + len(high)) + 0.35


def channel(d, y0, below, above, x_margin, labels=()):
    """Horizontal metal 1 buses between two blocks, reached by vertical metal 2 lines.

    below and above are [(x, net)] of lines that end at y0 (from below) and at the channel's top
    (from above). Nets met from both sides get a bus on each side, joined at the left margin.
    Returns the channel's top.
    """
    low = sorted({net for _, net in below})
    high = sorted({net for _, net in above})
    both = [net for net in low if net in high]
    ys, y = {}, y0 + 0.35
    for net in low:
        ys["low", net] = y
        y += 0.4
    y += 0.4 * bool(low and high)
    for net in high:
        ys["high", net] = y
        y += 0.4
    top = y - 0.4 + 0.35
    join = {net: x_margin - 0.4 * k for k, net in enumerate(both)}
    for side, pins in (("low", below), ("high", above)):
        for net in {net for _, net in pins}:
            xs = [x for x, n in pins if n == net] + ([join[net]] if net in join else [])
            yc = ys[side, net]
            d.track(min(xs) - 0.2, max(xs) + 0.2, yc)
            for x in xs:
                d.via(x, yc)
            if net in labels and side == "low":
                d.text("m1", net, min(xs), yc)
    for x, net in below:
        d.line(x, y0 - 0.2, ys["low", net] + 0.16)
    for x, net in above:
        d.line(x, ys["high", net] - 0.16, top + 0.2)
    for net, x in join.items():
        d.line(x, ys["low", net] - 0.16, ys["high", net] + 0.16)
    return top


# the blocks under channel C


def pmos_row(d, x0, y0):
    """The 1.5/5 PMOS sources in one n-well: islands of units on one diffusion, gates on pg.

    An island lists its regions and gates from left to right. MP1 and MP2 share the middle
    island; a dummy at each end. Returns (top, [(x, net)], x_end).
    """
    islands = [
        ["dummy"],
        ["vrc", "P7C", "vdd"],
        ["g4", "P4", "vdd", "P6", "g6"],
        ["vref", "P7", "vdd", "P6", "g6"],
        ["na", "MP1", "vdd", "MP2", "nb"],
        ["g6", "P6", "vdd", "P7", "vref"],
        ["g4", "P4", "vdd", "MPD", "pg"],
        ["dummy"],
    ]
    top, pins, x = y0 + 2.6, [], x0
    gates = []
    for island in islands:
        if island == ["dummy"]:
            d.box("diff", x, y0, x + 5.58, y0 + 1.5)
            d.box("poly", x + SD, y0 - 0.13, x + SD + 5.0, y0 + 2.0)
            for xc in (x + SD / 2, x + 5.58 - SD / 2):
                d.sd_column(xc, y0, 1.5, y0 - 0.145, y0 + 1.425)
                d.mcon(xc, y0 + TRACK[0])
            d.gate_contact(x + 2.79, y0 + 1.75)
            d.box("m1", x, y0 - 0.19, x + 5.58, y0 + 1.995)
            d.dummies["pfet 1.5/5"] += 1
            if not pins:
                d.via(x + 1.5, y0 + TRACK[0])
                d.line(x + 1.5, y0 + TRACK[0] - 0.16, top)
                pins.append((x + 1.5, "vdd"))
            x += 5.58 + 0.4
            continue
        regions, names = island[0::2], island[1::2]
        length = SD + 5.29 * len(names)
        d.box("diff", x, y0, x + length, y0 + 1.5)
        for k, name in enumerate(names):
            gx = x + SD + k * 5.29
            d.device(PFET, 1.5, 5.0, regions[k], "pg", regions[k + 1], "vdd", name)
            d.box("poly", gx, y0 - 0.13, gx + 5.0, y0 + 2.0)
            d.gate_contact(gx + 2.5, y0 + 1.75)
            gates.append(gx + 2.5)
        for k, net in enumerate(regions):
            xc = x + SD / 2 + k * 5.29
            d.sd_column(xc, y0, 1.5, y0 - 0.145, y0 + 1.425)
            if net == "vdd":
                d.mcon(xc, y0 + TRACK[0])
                continue
            d.mcon(xc, y0 + TRACK[3])
            d.box("m1", xc - 0.145, y0 + TRACK[3] - 0.16, xc + 0.145, y0 + TRACK[3] + 0.16)
            d.via(xc, y0 + TRACK[3])
            d.line(xc, y0 + TRACK[3] - 0.16, top)
            pins.append((xc, net))
        x += length + 0.4
    x_end = x - 0.4
    d.box("m1", gates[0] - 0.145, y0 + 1.675, gates[-1] + 0.145, y0 + 1.995)     # the gate line pg
    xp = gates[len(gates) // 2 - 1] + 1.0
    d.via(xp, y0 + 1.835)
    d.line(xp, y0 + 1.835 - 0.16, top)
    pins.append((xp, "pg"))
    d.via(x_end - 1.5, y0 + TRACK[0])
    d.line(x_end - 1.5, y0 + TRACK[0] - 0.16, top)
    pins.append((x_end - 1.5, "vdd"))
    d.ptap(x0, x_end, y0 - 0.75, kind="n")
    d.box("m1", x0, y0 - 0.75, x_end, y0 + TRACK[0] + 0.13)                     # vdd over the n-taps
    d.box("psdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + 1.625)
    d.box("npc", x0, y0 + 1.65, x_end, y0 + 2.02)
    d.box("nwell", x0 - 0.4, y0 - 1.05, x_end + 0.4, y0 + 1.95)
    return top, pins, x_end


def m1m2_block(d, x0, y0):
    """M1 in the middle of a 3 x 3 common centroid of M2 units, a ring of dummies, and MS beside it.

    Every unit is an island with its source on the left. Returns (top, [(x, net)], x_end).
    """
    P = 6.98
    tracks = ["vss", "na", "nb", "nr"]
    slots = dict(vss=0, na=1, nb=2, nr=3, pg=2, ctl=4, bound=0)
    units = {}
    for r in range(5):
        for c in range(5):
            units[r, c] = ("dummy", "vss", "vss", "vss")
    for r in range(1, 4):
        for c in range(1, 4):
            units[r, c] = ("M2", "na", "nb", "nr")
    units[2, 2] = ("M1", "na", "na", "vss")
    units[2, 5] = ("MS", "ctl", "pg", "bound")
    ys = [y0 + 0.72 + ROW * r for r in range(5)]
    lines = collections.defaultdict(list)
    for (r, c), (name, gate, drain, source) in units.items():
        gx, yr = x0 + SD + P * c, ys[r]
        d.box("diff", gx - SD, yr, gx + 6.0 + SD, yr + 1.5)
        d.box("poly", gx, yr - 0.13, gx + 6.0, yr + 2.0)
        mine = ["bound", "na", "pg", "nr"] if name == "MS" else tracks
        for xc, net in ((gx - SD / 2, source), (gx + 6.0 + SD / 2, drain)):
            d.sd_column(xc, yr, 1.5, yr - 0.145, yr + 1.425)
            d.mcon(xc, yr + TRACK[mine.index(net)])
        sx = gx + SLOT0 + SLOT * slots[gate]
        d.gate_contact(sx, yr + 1.75)
        d.via(sx, yr + 1.835)
        lines[sx, gate].append(yr + 1.835)
        if name == "dummy":
            d.dummies["nfet 1.5/6"] += 1
        else:
            d.device(NFET, 1.5, 6.0, drain, gate, source, "vss", name)
        if name == "MS":
            for k, net in ((0, "bound"), (2, "pg")):
                d.track(gx - SD, gx + 6.0 + SD, yr + TRACK[k])
                sx = gx + SLOT0 + SLOT * slots[net]
                d.via(sx, yr + TRACK[k])
                lines[sx, net].append(yr + TRACK[k])
    for r in range(5):
        yr = ys[r]
        nets = tracks if 1 <= r <= 3 else ["vss"]
        for net in nets:
            k = tracks.index(net)
            d.track(x0, x0 + 5 * P - 0.4, yr + TRACK[k])
            for c in range(5):
                if net == "vss" or 1 <= c <= 3:
                    sx = x0 + SD + P * c + SLOT0 + SLOT * slots[net]
                    d.via(sx, yr + TRACK[k])
                    lines[sx, net].append(yr + TRACK[k])
        x_end = x0 + (6 if r == 2 else 5) * P - 0.4
        d.box("nsdm", x0 - 0.125, yr - 0.125, x_end + 0.125, yr + 1.625)
        d.box("npc", x0, yr + 1.65, x_end, yr + 2.02)
    x_end = x0 + 6 * P - 0.4
    taps = [y0, ys[-1] + 2.3]
    for ty in taps:
        d.ptap(x0, x_end, ty)
    top = taps[-1] + 0.6
    pins = []
    for (x, net), at in lines.items():
        if net == "vss":
            for ty in taps:
                d.via(x, ty + 0.145)
            at = at + [taps[0] + 0.145]
        d.line(x, min(at) - 0.16, top)
        pins.append((x, net))
        if net == "ctl":
            d.text("m2", "ctl", x, top - 0.3)
    return top, [pin for pin in pins if pin[1] != "ctl"], x_end


def long_row(d, x0, y0):
    """MR1 (8), M4 (2), T1 (4), T2 (4) and MB (2), 0.5/15 units standing side by side, drains up.

    The order is symmetric about the row's centre, so every group has its centroid there, and
    a dummy stands at each end. Returns (top, [(x, net)], x_end).
    """
    half = ["MB", "R", "T1", "R", "T2", "M4", "R", "T1", "T2", "R"]
    order = half + half[::-1]
    devices, chain = [("dummy", "vss", "vss", "vss")], 0
    for kind in order:
        if kind == "R":
            devices.append((f"R1_{chain}", "nr" if chain == 0 else f"r{chain}", "vrc", "vss" if chain == 7 else f"r{chain + 1}"))
            chain += 1
        else:
            devices.append((kind, dict(M4="g4", T1="s1", T2="s2", MB="bound")[kind], "g4", "vss"))
    devices.append(("dummy", "vss", "vss", "vss"))
    P, Y = 1.6, y0 + 1.5
    gate_y = dict(vrc=Y + 7.0, g4=Y + 7.6, vss=Y + 8.2)
    bottom_tap, top_tap, top = y0, Y + 16.5, Y + 17.1
    r_top, r_bottom = Y + 16.0, Y - 0.42
    pins, crossing = [], {}
    at = {}
    for k, (name, drain, gate, source) in enumerate(devices):
        x = x0 + P * k
        d.box("diff", x, Y, x + 0.5, Y + 15.58)
        d.box("poly", x - 0.13, Y + 0.29, x + 1.0, Y + 15.29)
        d.box("npc", x + 0.65, gate_y[gate] - 0.185, x + 1.02, gate_y[gate] + 0.185)
        d.gate_contact(x + 0.835, gate_y[gate] - 0.085)
        for yl, net, up in ((Y + 15.35, drain, True), (Y + 0.06, source, False)):
            d.box("licon", x + 0.165, yl, x + 0.335, yl + 0.17)
            d.box("li", x + 0.085, yl - 0.02, x + 0.415, yl + 0.19)
            d.box("mcon", x + 0.165, yl, x + 0.335, yl + 0.17)
            d.box("m1", x + 0.105, yl - 0.075, x + 0.395, yl + 0.245)
            d.via(x + 0.25, yl + 0.085)
            at[k, up] = (x + 0.25, yl + 0.085, net)
        if name == "dummy":
            d.dummies["nfet 0.5/15"] += 1
        else:
            d.device(NFET, 0.5, 15.0, drain, gate, source, "vss", name.split("_")[0].replace("R1", "MR1"))
    position = {name: k for k, (name, *_) in enumerate(devices)}
    for (k, up), (x, y, net) in at.items():
        if re.fullmatch(r"r\d", net):
            if up:              # the top of R1_k meets the crossing after R1_(k-1)
                xc = x0 + P * position[f"R1_{int(net[1]) - 1}"] + 1.05
                d.line(x, y - 0.16, r_top + 0.16)
                d.via(x, r_top)
                d.track(min(x, xc) - 0.2, max(x, xc) + 0.2, r_top)
            else:
                xc = x + 0.8
                d.line(x, r_bottom - 0.16, y + 0.16)
                d.via(x, r_bottom)
                d.track(x - 0.2, xc + 0.2, r_bottom)
                d.line(xc, r_bottom - 0.16, r_top + 0.16)
                d.via(xc, r_bottom)
                d.via(xc, r_top)
                crossing[xc] = net
        elif net == "vss":
            if up:
                d.line(x, y - 0.16, top_tap + 0.305)
                d.via(x, top_tap + 0.145)
            else:
                d.line(x, bottom_tap + 0.145 - 0.16, y + 0.16)
                d.via(x, bottom_tap + 0.145)
        else:
            d.line(x, y - 0.16, top)
            pins.append((x, net))
    x_end = x0 + P * (len(devices) - 1) + 1.0
    for net, yc in gate_y.items():
        d.track(x0 - 0.2, x_end + 0.2, yc)
    free = [x0 + P * k + 1.05 for k in range(len(devices) - 1) if x0 + P * k + 1.05 not in crossing]
    for x, net in ((free[len(free) // 2 - 1], "vrc"), (free[len(free) // 2], "g4")):
        d.via(x, gate_y[net])
        d.line(x, gate_y[net] - 0.16, top)
        pins.append((x, net))
    x = free[-1]
    for y in (bottom_tap + 0.145, gate_y["vss"], top_tap + 0.145):
        d.via(x, y)
    d.line(x, bottom_tap - 0.015, top)
    pins.append((x, "vss"))
    d.ptap(x0 - 0.3, x_end, bottom_tap)
    d.ptap(x0 - 0.3, x_end, top_tap)
    d.box("nsdm", x0 - 0.3, Y - 0.125, x_end, Y + 15.705)
    return top, pins, x_end


# the trim logic over channel A


def trim_row(d, x0, y0):
    """Five bit cells in a row: two inverters (PMOS over NMOS) and the four gate switches.

    Returns (top, [(x, net)] of the lines down into channel A).
    """
    pins = []
    P = 9.0
    for k in range(5):
        x, y = x0 + P * k, y0
        on, off, trim = f"on{k}", f"off{k}", f"trim{k}"
        for name, model, w, l, dn, g, s, b in (
                ("IN", NFET, 0.5, 0.5, off, trim, "vss", "vss"), ("IP", PFET, 1.0, 0.5, off, trim, "vdd", "vdd"),
                ("JN", NFET, 0.5, 0.5, on, off, "vss", "vss"), ("JP", PFET, 1.0, 0.5, on, off, "vdd", "vdd"),
                ("S6", NFET, 0.5, 1.0, f"gs6_{k}", on, "g6", "vss"), ("D6", NFET, 0.5, 1.0, f"gs6_{k}", off, "vss", "vss"),
                ("S7", NFET, 0.5, 1.0, f"gs7_{k}", on, "vref", "vss"), ("D7", NFET, 0.5, 1.0, f"gs7_{k}", off, "vss", "vss")):
            d.device(model, w, l, dn, g, s, b, name)
        yn, yp = y + 1.2, y + 2.9
        # the inverters: NMOS strip and PMOS strip on shared gates
        d.box("diff", x + 0.3, yn, x + 2.17, yn + 0.5)
        d.box("diff", x + 0.3, yp, x + 2.17, yp + 1.0)
        d.box("poly", x + 0.59, yn - 0.5, x + 1.09, yp + 1.13)
        d.box("poly", x + 1.38, yn - 0.13, x + 1.88, yp + 1.13)
        d.gate_contact(x + 0.84, yn - 0.42)
        d.box("npc", x + 0.64, yn - 0.52, x + 1.04, yn - 0.15)
        d.via(x + 0.84, yn - 0.335)
        d.line(x + 0.84, yn - 0.5, y + 5.2)
        d.text("m2", trim, x + 0.84, y + 5.0)
        d.gate_contact(x + 1.63, yn + 0.75, pad=False)
        for xc in (x + 0.445, x + 2.025):
            d.sd_column(xc, yn, 0.5)
            d.sd_column(xc, yp, 1.0)
            d.box("li", xc - 0.085, yn + 0.25, xc + 0.085, yp + 0.5)
        d.box("li", x + 0.36, yn + 0.75, x + 1.715, yn + 0.92)        # off to the gate of J
        d.sd_column(x + 1.235, yn, 0.5, y + 0.26)                      # NMOS sources down to the tap
        d.sd_column(x + 1.235, yp, 1.0, None, y + 4.53)                # PMOS sources up to the n-tap
        # the switches: g6 | S6 | gs6 | D6 | vss | D7 | gs7 | S7 | vref
        d.box("diff", x + 2.9, yn, x + 8.35, yn + 0.5)
        nets = ["g6", f"gs6_{k}", "vss", f"gs7_{k}", "vref"]
        for j, net in enumerate(nets):
            xc = x + 2.9 + SD / 2 + 1.29 * j
            if net == "vss":
                d.sd_column(xc, yn, 0.5, y + 0.26)
                continue
            d.sd_column(xc, yn, 0.5)
            d.mcon(xc, yn + 0.25)
            d.box("m1", xc - 0.145, yn + 0.09, xc + 0.145, yn + 0.41)
            d.via(xc, yn + 0.25)
            d.line(xc, y - 0.2, yn + 0.41)
            pins.append((xc, net))
        for j, net in enumerate([on, off, off, on]):
            gx = x + 3.19 + 1.29 * j
            d.box("poly", gx, yn - 0.13, gx + 1.0, yn + 1.0)
            d.box("licon", gx + 0.415, yn + 0.75, gx + 0.585, yn + 0.92)
            ym = yn + 0.835 if net == on else yn + 1.235
            d.box("li", gx + 0.415, yn + 0.66, gx + 0.585, ym + 0.165)
            d.mcon(gx + 0.5, ym)
        d.mcon(x + 2.025, yn + 0.835)
        d.mcon(x + 0.445, yn + 1.235)
        d.track(x + 1.825, x + 7.76, yn + 0.835)                       # on
        d.track(x + 0.3, x + 6.47, yn + 1.235)                         # off
        d.box("npc", x + 1.445, yn + 0.65, x + 8.35, yn + 1.02)
        d.box("nsdm", x + 0.175, yn - 0.125, x + 8.475, yn + 0.625)
        d.box("psdm", x + 0.175, yp - 0.125, x + 2.295, yp + 1.125)
        d.box("nwell", x, yp - 0.18 - 0.1, x + 2.47, y + 4.59 + 0.21)
        d.ptap(x + 0.3, x + 2.17, y + 4.3, kind="n")
    x_end = x0 + P * 4 + 8.35
    d.ptap(x0 + 0.3, x_end, y0 + 0.2)
    d.box("m1", x0 + 0.3, y0 + 4.3, x_end, y0 + 4.59)                   # vdd
    for x, net, yc in ((x0 + 2.55, "vdd", y0 + 4.445), (x0 + 8.7, "vss", y0 + 0.345)):
        d.via(x, yc)
        d.line(x, y0 - 0.2, yc + 0.16)
        pins.append((x, net))
    return y0 + 5.2, pins, x_end




def check(d):
    """The drawn units against the schematic's, m expanded: kinds, sizes and nets. Returns problems."""
    wanted, ports = schematic_units()
    drawn = collections.Counter((model, w, l, tuple(sorted((dn, s))), g, b) for model, w, l, dn, g, s, b, _ in d.devices)
    problems = []
    for key in sorted(set(wanted) | set(drawn)):
        if wanted[key] != drawn[key]:
            problems.append(f"{key}: schematic {wanted[key]}, drawn {drawn[key]}")
    net_names = lambda units: {net for _, _, _, ds, g, b in units for net in (*ds, g, b)}
    if net_names(wanted) != net_names(drawn):
        problems.append(f"nets only in the schematic: {sorted(net_names(wanted) - net_names(drawn))}; "
                        f"only drawn: {sorted(net_names(drawn) - net_names(wanted))}")
    if [p.lower() for p in ports] != PORTS:
        problems.append(f"the schematic's ports are {ports}, the layout's {PORTS}")
    return problems


def summary(d, box, arrays):
    by_kind = collections.Counter(f"{'nfet' if m == NFET else 'pfet'} {w:g}/{l:g}" for m, w, l, *_ in d.devices)
    print(f"core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um = {box.width() * box.height() / 1e6:.0f} um2")
    print(f"devices: {len(d.devices)} ({', '.join(f'{n} {k}' for k, n in sorted(by_kind.items()))}); "
          f"dummies: {', '.join(f'{n} {k}' for k, n in sorted(d.dummies.items()))}")
    for name, units, rows in (("s1", arrays.s1, arrays.ROWS["s1"]), ("s2", arrays.s2, arrays.ROWS["s2"])):
        groups = collections.defaultdict(list)
        for (r, c), (group, *_) in units.items():
            groups[group].append((arrays.xg(c) + 3.0, r))
        centre = ((arrays.xg(8) + 6.0 + arrays.xg(9)) / 2, (rows - 1) / 2)
        parts = []
        for group, at in sorted(groups.items()):
            cx = sum(x for x, _ in at) / len(at) - centre[0]
            cy = sum(y for _, y in at) / len(at) - centre[1]
            parts.append(f"{group} {len(at)} ({cx:+.2f} um, {cy:+.2f} rows)")
        print(f"{name} centroids from the array centre: " + "; ".join(parts))


def main():
    parser = argparse.ArgumentParser(description="draw the core and write its GDS")
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    d = Draw(layout, top)

    # the blocks under channel C, left to right, their tops level with the long row's
    top_l, pins_l, end_l = long_row(d, 0.0, 0.0)
    top_m, pins_m, end_m = m1m2_block(d, end_l + 2.0, top_l - 13.22)
    top_p, pins_p, end_p = pmos_row(d, end_m + 2.0, top_l - 2.6)
    y_c = max(top_l, top_m, top_p)
    below = pins_l + pins_m + pins_p
    for (x, _), y in zip(below, [top_l] * len(pins_l) + [top_m] * len(pins_m) + [top_p] * len(pins_p)):
        d.line(x, y - 0.2, y_c)
    # the arrays over channel C, channel A over them, and the trim logic over channel A
    low = {net for _, net in below}
    arrays = Arrays(d, 14.5, y_c + channel_height(low, Arrays.DOWN | {"vss", "vdd"}))
    margin = min(x for x, _ in below + arrays.pins_down) - 0.6
    y_top_c = channel(d, y_c, below, arrays.pins_down, margin,
                      labels=("vdd", "vss", "pg", "na", "nb", "vref", "vrc", "g4"))
    assert abs(y_top_c - arrays.bottom) < 1e-6, (y_top_c, arrays.bottom)
    trim_nets = {"g6", "vref", "vdd", "vss", *(f"gs{b}_{k}" for b in (6, 7) for k in range(5))}
    y_trim = arrays.top + channel_height({net for _, net in arrays.pins_up}, trim_nets)
    _, pins_t, _ = trim_row(d, arrays.xg(0), y_trim)
    assert {net for _, net in pins_t} == trim_nets
    margin = min(x for x, _ in arrays.pins_up + pins_t) - 0.6
    y_top_a = channel(d, arrays.top, arrays.pins_up, pins_t, margin)
    assert abs(y_top_a - y_trim) < 1e-6, (y_top_a, y_trim)

    problems = check(d)
    if problems:
        print("the drawing does not match cells/core.spice:\n  " + "\n  ".join(problems[:20]), file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    summary(d, top.bbox(), arrays)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
