#!/usr/bin/env python3
# =============================================================================
# ring.py              ring and band bank layout
# =============================================================================
"""Draws the ring of spice/ring.spice into build/gds/ring.gds."""

import sys
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# -----------------------------------------------------------------------------
# Rules in nm
# -----------------------------------------------------------------------------
CUT = 170            # licon, mcon
SD = 280             # contacted source or drain: licon and 55 to each gate
ENDCAP = 130
BUS = 300            # met2 bus height
BUS_GAP = 200
COLUMN = 260         # met1 strap over a source or drain
TAP_W = 410
TRACK = 400          # met3 channel track
PLATE_GAP = 1200     # bottom plates, and bottom plate to other met3
NODE_LINE = 400
NODE_GAP = 800

cell = gdstk.Cell("ring")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                             layer=layer[0], datatype=layer[1]))


def label(layer, x, y, text):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def centred(lo, hi, size, pitch):
    """Positions of cuts of one size filling lo..hi at a pitch, centred."""
    count = max(1, (hi - lo - size) // pitch + 1)
    start = lo + (hi - lo - size - (count - 1) * pitch) // 2
    start -= start % 5
    return [start + i * pitch for i in range(count)]


def via1(x, y):
    box(VIA1, x - 75, y - 75, x + 75, y + 75)


def via2(x, y):
    box(VIA2, x - 100, y - 100, x + 100, y + 100)


def via3(x, y):
    box(VIA3, x - 100, y - 100, x + 100, y + 100)


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------
class Device:
    def __init__(self, name, w, l, nf, s, d, g, lvt=False):
        self.name, self.w, self.l, self.nf = name, w, l, nf
        self.s, self.d, self.g, self.lvt = s, d, g, lvt

    @property
    def width(self):
        return self.nf * (self.l + SD) + SD


def contact_column(x, y0, y1, mcon=True):
    """licons, li and mcons over one source or drain, x its left edge."""
    lo, hi = y0 + 60, y1 - 60
    for y in centred(lo, hi, CUT, 340):
        box(LICON, x + 55, y, x + 225, y + CUT)
    cuts = centred(lo, hi, CUT, 340)
    mcons = centred(lo, hi, CUT, 360) if mcon else []
    bottom, top = min(cuts + mcons) - 80, max(cuts + mcons) + CUT + 80
    middle = y0 + (y1 - y0) // 2
    box(LI, x + 55, min(bottom, middle - 170), x + 225, max(top, middle + 170))
    for y in mcons:
        box(MCON, x + 55, y, x + 225, y + CUT)
    return mcons[-1] + CUT + 60 if mcons else None


def draw_device(x, y, dev):
    """One multi-finger transistor; returns its strap columns and gate strip."""
    pitch = dev.l + SD
    right = x + dev.width
    box(DIFF, x, y, right, y + dev.w)
    top = y + dev.w
    columns = []
    for i in range(dev.nf + 1):
        rx = x + i * pitch
        columns.append((dev.s if i % 2 == 0 else dev.d, rx + SD // 2, contact_column(rx, y, top)))
    for i in range(dev.nf):
        gx = x + SD + i * pitch
        box(POLY, gx, y - ENDCAP, gx + dev.l, top + 520)

    # gate bar, contacted along its length
    bar0, bar1 = x + SD, right - SD
    if bar1 - bar0 < 400:
        mid = (bar0 + bar1) // 2
        bar0, bar1 = mid - 200, mid + 200
    box(POLY, bar0, top + 190, bar1, top + 520)
    cuts = centred(bar0 + 50, bar1 - 50, CUT, 340)
    for cx in cuts:
        box(LICON, cx, top + 270, cx + CUT, top + 440)
    box(NPC, cuts[0] - 100, top + 170, cuts[-1] + CUT + 100, top + 540)
    box(LI, bar0, top + 190, bar1, top + 520)
    for cx in centred(bar0 + 30, bar1 - 30, CUT, 360):
        box(MCON, cx, top + 270, cx + CUT, top + 440)
    box(MET1, bar0, top + 210, bar1, top + 500)
    if dev.lvt:
        box(LVTN, x - 180, y - 180, right + 180, top + 180)
    return columns, (bar0, bar1, top + 210)


class Row:
    """Devices side by side on one baseline, their nets on met2 levels."""

    def __init__(self, devices, bus=BUS, gap=600):
        self.devices, self.bus, self.gap = devices, bus, gap
        self.sd_nets, self.gate_nets = [], []
        for dev in devices:
            for net in (dev.s, dev.d):
                if net not in self.sd_nets:
                    self.sd_nets.append(net)
            if dev.g not in self.gate_nets:
                self.gate_nets.append(dev.g)
        self.width = sum(dev.width for dev in devices) + gap * (len(devices) - 1)
        self.tallest = max(dev.w for dev in devices)
        self.pitch = bus + BUS_GAP
        self.below = 250 + len(self.sd_nets) * self.pitch
        self.above = self.tallest + 700 + len(self.gate_nets) * self.pitch - BUS_GAP

    def level(self, y, net, gate=False):
        if gate:
            top = y + self.tallest + 700 + (self.gate_nets.index(net) + 1) * self.pitch - BUS_GAP
        else:
            top = y - 250 - self.sd_nets.index(net) * self.pitch
        return top - self.bus, top

    def draw(self, x, y):
        """Draws at diffusion baseline y; returns the buses as (net, y0, y1, x_left)."""
        lefts, gate_lefts = {}, {}
        for dev in self.devices:
            columns, (bar0, bar1, strip) = draw_device(x, y, dev)
            for net, cx, column_top in columns:
                y0, y1 = self.level(y, net)
                via_y = (y0 + y1) // 2
                box(MET1, cx - COLUMN // 2, via_y - 160, cx + COLUMN // 2, column_top)
                via1(cx, via_y)
                lefts[net] = min(lefts.get(net, cx), cx)
            y0, y1 = self.level(y, dev.g, gate=True)
            via_y = (y0 + y1) // 2
            cx = (bar0 + bar1) // 2
            cx -= cx % 5
            box(MET1, cx - COLUMN // 2, strip, cx + COLUMN // 2, via_y + 160)
            via1(cx, via_y)
            gate_lefts[dev.g] = min(gate_lefts.get(dev.g, cx), cx)
            x += dev.width + self.gap
        return ([(net, *self.level(y, net), lefts[net] - 160) for net in self.sd_nets]
                + [(net, *self.level(y, net, gate=True), gate_lefts[net] - 160) for net in self.gate_nets])


# -----------------------------------------------------------------------------
# Regions: rows inside a tap ring, buses out to a channel
# -----------------------------------------------------------------------------
def tap_piece(x0, y0, x1, y1, pol, along_x, inset=0):
    """A contacted tap strip (pol is the transistors' type around it); cuts keep inset from the ends."""
    box(TAP, x0, y0, x1, y1)
    box(PSDM if pol == "n" else NSDM, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    box(LI, x0, y0, x1, y1)
    box(MET1, x0, y0, x1, y1)
    if along_x:
        mid = (y0 + y1) // 2 - CUT // 2
        for cx in centred(x0 + inset + 300, x1 - inset - 300, CUT, 510):
            box(LICON, cx, mid, cx + CUT, mid + CUT)
        for cx in centred(x0 + inset + 300, x1 - inset - 300, CUT, 540):
            box(MCON, cx, mid, cx + CUT, mid + CUT)
    else:
        mid = (x0 + x1) // 2 - CUT // 2
        for cy in centred(y0 + 120, y1 - 120, CUT, 510):
            box(LICON, mid, cy, mid + CUT, cy + CUT)
        for cy in centred(y0 + 120, y1 - 120, CUT, 540):
            box(MCON, mid, cy, mid + CUT, cy + CUT)


class Region:
    """Rows of one transistor type in a guard ring, stacked upward from y0."""

    def __init__(self, rows, pol, supply):
        self.rows, self.pol, self.supply = rows, pol, supply
        self.inner = max(row.width for row in rows)
        self.width = 2 * TAP_W + 1600 + self.inner
        height = TAP_W
        for row in rows:
            height += 300 + row.below + row.above + 300 + TAP_W
        self.height = height

    def draw(self, x0, y0):
        xr = x0 + self.width - TAP_W
        tap_piece(x0, y0, x0 + TAP_W, y0 + self.height, self.pol, False)
        tap_piece(xr, y0, xr + TAP_W, y0 + self.height, self.pol, False)
        tap_piece(x0, y0, xr + TAP_W, y0 + TAP_W, self.pol, True, TAP_W)
        buses, strips = [], []
        cur = y0 + TAP_W + 300
        for row in self.rows:
            base = cur + row.below
            rx = x0 + TAP_W + 800
            buses += row.draw(rx, base)
            implant = NSDM if self.pol == "n" else PSDM
            box(implant, rx - 125, base - 125, rx + row.width + 125, base + row.tallest + 125)
            strip = base + row.above + 300
            tap_piece(x0, strip, xr + TAP_W, strip + TAP_W, self.pol, True, TAP_W)
            strips.append(strip)
            cur = strip + TAP_W + 300
        if self.pol == "p":
            box(NWELL, x0 - 180, y0 - 180, xr + TAP_W + 180, y0 + self.height + 180)

        # ring to its supply track, at every strip
        for strip in strips:
            via1(xr + TAP_W // 2, strip + TAP_W // 2)
            buses.append((self.supply, strip + 55, strip + TAP_W - 55, xr + TAP_W // 2 - 160))
        self.box = (x0, y0, xr + TAP_W, y0 + self.height)
        return buses


class Channel:
    """Vertical met3 tracks, one a net, that the buses of its regions reach."""

    def __init__(self, x0, nets, wide=()):
        self.x = {}
        x = x0
        for net in nets:
            width = 1200 if net in wide else TRACK
            self.x[net] = (x, x + width)
            x += width + 400
        self.right = x - 400
        self.span = {}

    def reach(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def cuts(self, net):
        x0, x1 = self.x[net]
        return centred(x0 + 100, x1 - 100, 200, 400)

    def bus(self, net, y0, y1, left):
        x0, x1 = self.x[net]
        box(MET2, left, y0, x1 + 85, y1)
        mid = (y0 + y1) // 2
        for cx in self.cuts(net):
            via2(cx + 100, mid)
        self.reach(net, mid)

    def drop(self, net, y):
        """A via3 from the track to a met4 line at y."""
        for cx in self.cuts(net):
            via3(cx + 100, y)
        self.reach(net, y)

    def draw(self):
        for net, (lo, hi) in self.span.items():
            x0, x1 = self.x[net]
            if hi - lo < 500:
                lo, hi = lo - 250, hi + 250
            box(MET3, x0, lo - 250, x1, hi + 250)


# -----------------------------------------------------------------------------
# Band bank: a MIM over its own switch, 3 x 5 a stage
# -----------------------------------------------------------------------------
# Each weight's units share the centre of the 3 x 5 array, so the binary steps
# stay binary under a gradient of MIM thickness or wire load.
BANK_BITS = [[3, 3, 2, 3, 3],
             [2, 1, 0, 1, 2],
             [3, 3, 2, 3, 3]]
MIM = 2200          # unit side
PLATE = MIM + 280    # bottom plate around the MIM
UNIT_X = PLATE + PLATE_GAP
UNIT_Y = 6800 + MIM - 1670
BAND_Y = [1300, 1800, 2300, 2800]
STAGE_P = 40         # starving fingers, 5 um each
STAGE_N = 31         # starving fingers, 2.7 um each
INV_P = 5000         # inverter finger widths, eight and four fingers
INV_N = 3500


def bank_unit(ux, uy, bit):
    """Switch at (ux, uy) below its MIM; the switch gate rises to band line bit."""
    box(TAP, ux, uy - 700, ux + TAP_W, uy + 1000)
    box(PSDM, ux - 125, uy - 825, ux + TAP_W + 125, uy + 1125)
    for cy in centred(uy - 580, uy + 880, CUT, 510):
        box(LICON, ux + 120, cy, ux + 290, cy + CUT)
    for cy in centred(uy - 580, uy + 880, CUT, 540):
        box(MCON, ux + 120, cy, ux + 290, cy + CUT)
    box(LI, ux, uy - 700, ux + TAP_W, uy + 1000)
    box(MET1, ux, uy - 1100, ux + TAP_W, uy + 1000)

    # switch, w 1 l 0.15, gate contacted at its foot
    box(DIFF, ux + 1100, uy, ux + 1810, uy + 1000)
    box(NSDM, ux + 975, uy - 125, ux + 1935, uy + 1125)
    box(POLY, ux + 1380, uy - 470, ux + 1530, uy + 1130)
    box(POLY, ux + 585, uy - 470, ux + 1530, uy - 200)
    box(LICON, ux + 665, uy - 420, ux + 835, uy - 250)
    box(NPC, ux + 565, uy - 520, ux + 935, uy - 150)
    box(LI, ux + 665, uy - 500, ux + 835, uy - 170)
    box(MCON, ux + 665, uy - 420, ux + 835, uy - 250)
    contact_column(ux + 1100, uy, uy + 1000, mcon=False)
    contact_column(ux + 1530, uy, uy + 1000)
    box(LI, ux, uy + 300, ux + 1325, uy + 640)
    line = uy + BAND_Y[bit] + 150
    box(MET1, ux + 620, uy - 480, ux + 880, line + 160)
    via1(ux + 750, line)

    # drain up to the bottom plate, the MIM above its via2
    box(MET1, ux + 1540, uy + 60, ux + 1800, uy + 3585)
    via1(ux + 1670, uy + 3425)
    box(MET2, ux + 1530, uy + 3240, ux + 1810, uy + 3610)
    via2(ux + 1670, uy + 3425)
    left = ux + 260
    box(MET3, left, uy + 3200, left + PLATE, uy + 3840 + MIM + 140)
    box(CAPM, left + 140, uy + 3840, left + 140 + MIM, uy + 3840 + MIM)
    for cx in centred(left + 280, left + MIM, 200, 400):
        for cy in centred(uy + 3980, uy + 3700 + MIM, 200, 400):
            via3(cx + 100, cy + 100)


def bank_rows(units, y0, right):
    """Three rows of units at x positions (x, stage, column); vss lines out to x right."""
    left = min(x for x, _, _ in units)
    rows = []
    for r in range(3):
        uy = y0 + r * UNIT_Y
        for x, stage, c in units:
            bank_unit(x, uy, BANK_BITS[r][c])
        box(MET1, left, uy - 1100, right, uy - 800)
        rows.append(uy)
    return rows, left, right


# -----------------------------------------------------------------------------
# Core: range decode, current legs, transconductor, sum node
# -----------------------------------------------------------------------------
def mirror(name, nf, drain):
    return Device(name, 1000, 1000, nf, "vdd", drain, "iring")


def switch(name, nf, source, drain, gate):
    return Device(name, 2000, 150, nf, source, drain, gate)


CORE_PMOS = [
    Row([switch("sw_base", 8, "leg_base", "iout", "vss"), switch("sw_a", 4, "leg_a", "iout", "leg_a_n"),
         switch("sw_b", 4, "leg_b", "iout", "r1_n"), switch("sw_c", 4, "leg_c", "iout", "leg_c_n")]),
    Row([switch("tsw_base", 1, "tleg_base", "tail_ref", "vss"), switch("tsw_a", 1, "tleg_a", "tail_ref", "leg_a_n"),
         switch("tsw_b", 1, "tleg_b", "tail_ref", "r1_n"), switch("tsw_c", 1, "tleg_c", "tail_ref", "leg_c_n"),
         Device("pbp", 5000, 300, 2, "vdd", "pbias", "pbias")]),
    Row([Device("dec1p", 1000, 150, 1, "vdd", "r1_n", "range1"),
         Device("nor1p", 2000, 150, 1, "vdd", "nor_mid", "range0"),
         Device("nor2p", 2000, 150, 1, "nor_mid", "leg_a_n", "range1"),
         Device("nand1p", 1000, 150, 1, "vdd", "leg_c_n", "range0"),
         Device("nand2p", 1000, 150, 1, "vdd", "leg_c_n", "range1")]),
    Row([Device("fold_d", 1000, 1000, 16, "vdd", "fold", "fold"),
         Device("fold_o", 1000, 1000, 16, "vdd", "iout", "fold")]),
    Row([Device("dump", 1000, 1000, 16, "vdd", "dump", "dump"), mirror("tleg_base", 26, "tleg_base")]),
    Row([mirror("leg_a", 28, "leg_a"), mirror("tleg_a", 8, "tleg_a")]),
    Row([mirror("leg_base", 40, "leg_base")]),
    Row([mirror("diode", 40, "iring")]),
    Row([mirror("leg_c", 26, "leg_c"), mirror("tleg_c", 16, "tleg_c")]),
    Row([mirror("diode", 40, "iring")]),
    Row([mirror("leg_b", 38, "leg_b")]),
    Row([mirror("diode", 40, "iring")]),
    Row([mirror("leg_c", 24, "leg_c"), mirror("tleg_b", 13, "tleg_b")]),
    Row([mirror("diode", 40, "iring")]),
    Row([mirror("leg_base", 40, "leg_base")]),
]

CORE_NMOS = [
    Row([Device("sum", 2700, 300, 4, "vss", "iout", "iout", lvt=True),
         Device("pbn", 2700, 300, 2, "vss", "pbias", "iout", lvt=True)], gap=800),
    Row([Device("pair_c", 4000, 1000, 8, "tail", "fold", "vctrl", lvt=True),
         Device("pair_r", 4000, 1000, 8, "tail", "dump", "vref", lvt=True)], gap=800),
    Row([Device("tref", 2000, 1000, 6, "vss", "tail_ref", "tail_ref"),
         Device("tail", 2000, 1000, 6, "vss", "tail", "tail_ref")]),
    Row([Device("dec1n", 500, 150, 1, "vss", "r1_n", "range1"),
         Device("nor1n", 500, 150, 1, "vss", "leg_a_n", "range0"),
         Device("nor2n", 500, 150, 1, "vss", "leg_a_n", "range1"),
         Device("nand1n", 1000, 150, 1, "nand_mid", "leg_c_n", "range0"),
         Device("nand2n", 1000, 150, 1, "vss", "nand_mid", "range1")]),
]

CORE_NETS = ["vdd", "vss", "iout", "pbias", "iring", "vctrl", "vref", "range0", "range1",
             "leg_base", "leg_a", "leg_b", "leg_c", "tleg_base", "tleg_a", "tleg_b", "tleg_c",
             "tail_ref", "tail", "fold", "dump", "r1_n", "nor_mid", "leg_a_n", "leg_c_n", "nand_mid"]
CORE_PORTS = ["vdd", "vss", "iout", "iring", "vctrl", "vref", "range0", "range1"]


# -----------------------------------------------------------------------------
# Stages
# -----------------------------------------------------------------------------
def stage_regions(k):
    top, bot, node, before, out = f"top{k}", f"bot{k}", f"n{k}", f"n{(k + 2) % 3}", f"p{k}"
    pmos = Region([Row([Device("stp", 5000, 300, STAGE_P, "vdd", top, "pbias"),
                        Device("invp", INV_P, 180, 8, top, node, before),
                        Device("bufp", 1500, 150, 2, "vdd", out, node)], bus=500)], "p", "vdd")
    nmos = Region([Row([Device("stn", 2700, 300, STAGE_N, "vss", bot, "iout", lvt=True),
                        Device("invn", INV_N, 180, 4, bot, node, before),
                        Device("bufn", 1500, 150, 1, "vss", out, node)], bus=500, gap=800)], "n", "vss")
    return nmos, pmos, [node, top, bot, "vdd", "vss", "pbias", "iout", out, before]


# -----------------------------------------------------------------------------
# Top
# -----------------------------------------------------------------------------
def build():
    nmos, pmos = Region(CORE_NMOS, "n", "vss"), Region(CORE_PMOS, "p", "vdd")
    buses = nmos.draw(0, 0)
    pmos_y = nmos.height + 1500
    buses += pmos.draw(0, pmos_y)
    core = Channel(max(nmos.width, pmos.width) + 1000, CORE_NETS, wide=("vdd", "vss"))
    for bus in buses:
        core.bus(*bus)

    # stages side by side, each over its bank
    tiles, units = [], []
    x = core.right + 3000
    for k in range(3):
        snmos, spmos, nets = stage_regions(k)
        buses = snmos.draw(x, 0)
        buses += spmos.draw(x, snmos.height + 1500)
        channel = Channel(x + max(snmos.width, spmos.width) + 1000, nets, wide=("vdd", "vss"))
        for bus in buses:
            channel.bus(*bus)
        tiles.append((x, channel))
        units += [(x + 800 + c * UNIT_X, k, c) for c in range(5)]
        stages_top = snmos.height + 1500 + spmos.height
        x = channel.right + 2500
    right = tiles[-1][1].right

    # ring nodes on met4 between the stages and the banks, each between vss shields
    node_lines = ["vss", "n0", "vss", "n1", "vss", "n2", "vss"]
    span0, span1 = tiles[0][1].x["n0"][0], right
    y = -1000
    for net in node_lines:
        box(MET4, span0, y - NODE_LINE, span1, y)
        for _, channel in tiles:
            if net in channel.x:
                channel.drop(net, y - NODE_LINE // 2)
        y -= NODE_LINE + NODE_GAP
    joiner_y = y - 600

    # banks below, each joined to its node's track under the node lines
    bank_y = joiner_y - 1500 - 3980 - MIM - 2 * UNIT_Y
    rows, bank_left, _ = bank_rows(units, bank_y, right)
    for b in range(4):
        vx = bank_left - 600 - (3 - b) * 700
        lines = [uy + BAND_Y[b] + 150 for uy in rows]
        box(MET1, vx - 130, lines[0] - 160, vx + 130, lines[-1] + 160)
        for line in lines:
            box(MET2, vx - 160, line - 150, right, line + 150)
            via1(vx, line)
        label(MET1, vx, lines[0], f"band{b}")
    for k, (tx, channel) in enumerate(tiles):
        last = tx + 800 + 4 * UNIT_X
        for uy in rows:
            box(MET4, tx + 800 + 400, uy + 3840, last + UNIT_X - 150, uy + 3840 + MIM)
        box(MET4, last + UNIT_X - 750, rows[0] + 3840, last + UNIT_X - 150, joiner_y + 300)
        xn = channel.x[f"n{k}"]
        box(MET4, last + UNIT_X - 750, joiner_y - 300, xn[1] + 100, joiner_y + 300)
        channel.drop(f"n{k}", joiner_y)
        xv = channel.x["vss"][0] + 200
        for uy in rows:
            via1(xv, uy - 950)
            box(MET2, xv - 185, uy - 1135, xv + 185, uy - 765)
            via2(xv, uy - 950)
            channel.reach("vss", uy - 950)

    # supplies and bias on met4 over the stages
    lines = [("vdd", 1500), ("vss", 1500), ("pbias", 600), ("iout", 600)]
    y = stages_top + 1500
    for net, width in lines:
        box(MET4, core.x["vdd"][0], y, right, y + width)
        mid = y + width // 2
        mid -= mid % 5
        if net in core.x:
            core.drop(net, mid)
        for _, channel in tiles:
            if net in channel.x:
                channel.drop(net, mid)
        y += width + 400

    core.draw()
    for _, channel in tiles:
        channel.draw()
    for net in CORE_PORTS:
        x0, x1 = core.x[net]
        label(MET3, (x0 + x1) // 2, core.span[net][0], net)
    for k, (_, channel) in enumerate(tiles):
        x0, x1 = channel.x[f"p{k}"]
        label(MET3, (x0 + x1) // 2, channel.span[f"p{k}"][0], f"p{k}")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(out))
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
