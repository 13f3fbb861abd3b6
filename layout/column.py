"""Draw one column of sram16x16 from the kit's PCells, and three of them abutted: build/gds/column.gds,
build/gds/sense_amp.gds and build/gds/column_array.gds."""

import argparse
import os

import klayout.db as db

from drawing import Drawing, new_layout

CELL_WIDTH = 4.10
CELL_HEIGHT = 1.53
ROWS = 16


def draw_bitcell_half(drawing):
    """Q side of the cell; the QB side is this half turned about the cell's centre."""
    draw = drawing.box
    drawing.mos("nmos", 0.45, 0.13, 0.27, -0.15, rotation=90)
    drawing.mos("nmos", 0.30, 0.13, 0.345, 0.87, rotation=90)
    drawing.mos("pmos", 0.15, 0.13, 1.34, -0.15, rotation=90)

    # gate of the Q-side inverter, carried over to the contact that the QB side places
    draw("gatpoly", 0.85, 0.19, 1.26, 0.35)
    draw("gatpoly", 1.70, 0.22, 2.23, 0.35)
    drawing.poly_contact(1.87, 1.245)

    # node Q
    draw("metal1", 0.345, 0.43, 0.645, 1.10)
    draw("metal1", 0.27, 0.43, 0.72, 0.845)
    draw("metal1", 0.345, 0.685, 1.95, 0.845)
    draw("metal1", 1.79, 0.685, 1.95, 1.325)
    draw("metal1", 1.36, 0.49, 1.62, 0.845)

    # wordline
    draw("gatpoly", 0.80, 1.21, 1.03, 1.34)
    drawing.poly_contact(1.03, 1.275)
    drawing.via1(1.03, 1.275, metal1=(0.30, 0.32))
    drawing.box("metal2", 0.805, 1.0, 1.18, 1.40)
    drawing.via2(1.03, 1.275)
    draw("metal3", 0.0, 1.175, 2.15, 1.375)
    draw("metal3", 1.95, 0.155, 2.15, 1.375)

    # supplies and bitline
    draw("metal1", -0.145, -0.08, 0.27, 0.08)
    drawing.via1(0.0, 0.0, vertical=True)
    drawing.via1(0.495, CELL_HEIGHT, vertical=True, metal1=(0.30, 0.32))
    drawing.via1(1.49, 0.0, vertical=True, metal1=(0.30, 0.32))
    draw("metal2", -0.10, 0.0, 0.10, CELL_HEIGHT)
    draw("metal2", 0.395, 0.0, 0.595, CELL_HEIGHT)
    draw("metal2", 1.39, 0.0, 1.59, CELL_HEIGHT)
    draw("nwell", 1.03, 0.0, CELL_WIDTH / 2, CELL_HEIGHT)


def make_bitcell(layout):
    half = layout.create_cell("bitcell_half")
    draw_bitcell_half(Drawing(layout, half))
    bitcell = layout.create_cell("bitcell")
    bitcell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    bitcell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1.0, 180, False, CELL_WIDTH, CELL_HEIGHT)))
    return bitcell


TAP_HEIGHT = 3.18


def row_base(row):
    return row * CELL_HEIGHT + (TAP_HEIGHT if row >= ROWS // 2 else 0.0)


# substrate tie strip and VDD strap of the tap row, from its bottom
TAP_STRIP = 0.99
TAP_VDD = 2.19
VSS_TRACK_X = CELL_WIDTH / 2


def draw_array(drawing, bitcell):
    """Sixteen cells, mirrored in pairs so that neighbours share their contacts, and a tap row in the middle.

    The edge rails carry the pull-down sources (VSSA). The substrate ties take VSS from a track of their own
    between the VDD rails of the lower eight rows."""
    draw = drawing.box
    for row in range(ROWS):
        base = row_base(row)
        if row % 2:
            trans = db.DCplxTrans(1.0, 0, True, 0, base + CELL_HEIGHT)
        else:
            trans = db.DCplxTrans(0, base)
        drawing.cell.insert(db.DCellInstArray(bitcell.cell_index(), trans))

    # substrate ties on VSS, joined across the column and to the neighbours in Metal1
    bottom = row_base(ROWS // 2 - 1) + CELL_HEIGHT
    top = row_base(ROWS // 2)
    strip = bottom + TAP_STRIP
    substrate = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate, 0.0, strip - 0.39)
    drawing.place(substrate, CELL_WIDTH - 0.78, strip - 0.39)
    draw("metal1", -0.145, strip - 0.15, CELL_WIDTH + 0.145, strip + 0.15)
    drawing.via1(VSS_TRACK_X, strip, vertical=True)
    draw("metal2", VSS_TRACK_X - 0.1, -0.2, VSS_TRACK_X + 0.1, strip + 0.145)

    # well tie on VDD, and a Metal3 strap that joins VDD to the neighbours
    strap = bottom + TAP_VDD
    tap = drawing.pcell("ntap1", w="1u", l="0.78u")
    drawing.place(tap, 1.55, strap - 0.39)
    for x in (1.49, 2.61):
        drawing.via1(x, strap)
        drawing.via2(x, strap)
    draw("metal3", 0.0, strap - 0.15, CELL_WIDTH, strap + 0.15)

    for x in (0.0, 0.495, 1.49, 2.61, CELL_WIDTH - 0.495, CELL_WIDTH):
        draw("metal2", x - 0.10, bottom, x + 0.10, top)
    draw("nwell", 1.03, bottom, CELL_WIDTH - 1.03, top)
    return strip


NMOS_LEFT = 0.65
GAP_MIDDLE = 1.96
PMOS_LEFT = 2.27
WELL_LEFT = 1.96
SNB_X = 1.16
TAIL_X = 1.57
SN_X = 1.98
# the latch's tail strips reach under SN's track as they do under SNB's, so TAIL couples alike to both
TAIL_REACH = 2.09


def inverter(drawing, y, wn, wp, input_x):
    """Output inverter across the well edge, devices upright; returns the output strip's y."""
    draw = drawing.box
    nmos = drawing.mos("nmos", wn, 0.13, 1.65 - 0.81, y)
    pmos = drawing.mos("pmos", wp, 0.13, PMOS_LEFT, y, rotation=180, mirror=True)
    top = y + max(wn, wp)
    bridge = top + 0.30
    ngate, pgate = nmos.gate(), pmos.gate()
    draw("gatpoly", ngate.left, ngate.top - 0.05, ngate.right, bridge + 0.065)
    draw("gatpoly", pgate.left, pgate.top - 0.05, pgate.right, bridge + 0.065)
    draw("gatpoly", ngate.left, bridge - 0.065, pgate.right, bridge + 0.065)
    drawing.poly_contact(GAP_MIDDLE, bridge)
    draw("metal1", min(GAP_MIDDLE, input_x) - 0.13, bridge - 0.08, max(GAP_MIDDLE, input_x) + 0.13, bridge + 0.08)
    drawing.via1(input_x, bridge, vertical=True, metal1=(0.30, 0.32))

    # output strip at mid height of the n device
    out = y + wn / 2
    drain_n, drain_p = nmos.contact(1), pmos.contact(1)
    draw("metal1", drain_n.x - 0.08, out - 0.08, drain_p.x + 0.08, out + 0.08)
    source_n, source_p = nmos.contact(0), pmos.contact(0)
    draw("metal1", -0.145, out - 0.08, source_n.x + 0.08, out + 0.08)
    drawing.via1(0.0, out, vertical=True)
    draw("metal1", source_p.x - 0.08, out - 0.08, CELL_WIDTH + 0.145, out + 0.08)
    drawing.via1(CELL_WIDTH, out, vertical=True)
    return out, bridge


def dummy_pair(drawing, y, n_to_tail=False):
    """Shorted dummies at one end of the latch: p side tied to VDDP on the right, n side to VSS on the left
    or, with n_to_tail, to TAIL."""
    draw = drawing.box
    n = drawing.mos("nmos", 1.0, 0.3, NMOS_LEFT, y, rotation=90)
    p = drawing.mos("pmos", 1.0, 0.3, PMOS_LEFT, y, rotation=90)
    gate = n.gate().center().y
    draw("gatpoly", 0.19, gate - 0.15, NMOS_LEFT, gate + 0.15)
    drawing.poly_contact(0.34, gate)
    if n_to_tail:
        draw("metal1", 0.21, y + 0.07, NMOS_LEFT + 0.1, y + 1.05)
        drawing.via1(TAIL_X, n.contact(0).y, vertical=True)
    else:
        draw("metal1", -0.145, y + 0.07, NMOS_LEFT + 0.1, y + 1.05)
        drawing.via1(0.0, gate, vertical=True)
    draw("gatpoly", PMOS_LEFT + 1.0, gate - 0.15, 3.73, gate + 0.15)
    drawing.poly_contact(3.58, gate)
    draw("metal1", PMOS_LEFT + 0.9, y + 0.07, CELL_WIDTH + 0.145, y + 1.05)
    drawing.via1(CELL_WIDTH, gate, vertical=True)
    return n, p


def draw_sense_amp(drawing):
    draw = drawing.box

    # output inverters: SO from SNB, SOB from SN
    y_so = 0.10
    so, so_input = inverter(drawing, y_so, 0.5, 1.0, SNB_X)
    drawing.via1(SN_X, so, vertical=True)
    draw("metal2", SN_X - 0.1, 0.0, SN_X + 0.1, y_so + 0.9)
    y_sob = y_so + 1.85
    sob, sob_input = inverter(drawing, y_sob, 0.5, 1.0, SN_X)
    drawing.via1(2.40, sob, vertical=True)
    draw("metal2", 2.30, 0.0, 2.50, sob + 0.1)
    draw("psd", PMOS_LEFT - 0.18, y_so + 0.9, PMOS_LEFT + 0.99, y_sob + 0.1)

    # tail, enabled by SAE, centred between the SNB and SN tracks; its gate is a ring joined below the
    # device, so the SAE poly lies alike beside both tracks and its via sits midway between them
    y_tail = y_sob + 2.60
    tail = drawing.mos("nmos", 2.0, 0.13, TAIL_X - 0.5, y_tail, rotation=90, ng=2)
    for index in (0, 2):
        c = tail.contact(index)
        draw("metal1", -0.145, c.y - 0.08, tail.activ.left + 0.1, c.y + 0.08)
        drawing.via1(0.0, c.y, vertical=True)
    drawing.via1(TAIL_X, tail.contact(1).y, vertical=True)
    sae_y = y_tail - 0.40
    left, right, gate_top = tail.gate(0).left, tail.gate(0).right, tail.gate(1).top
    draw("gatpoly", left - 0.30, sae_y - 0.15, left + 0.05, gate_top)
    draw("gatpoly", right - 0.05, sae_y - 0.15, right + 0.30, gate_top)
    draw("gatpoly", left - 0.30, sae_y - 0.15, right + 0.30, sae_y + 0.15)
    drawing.poly_contact(TAIL_X, sae_y)
    drawing.via1(TAIL_X, sae_y, vertical=True)
    drawing.via1(TAIL_X, sae_y, vertical=True, metal1=(0.30, 0.32), metal2=(0.20, 0.76))
    drawing.via2(TAIL_X, sae_y, vertical=True)
    draw("metal3", 0.0, sae_y - 0.1, CELL_WIDTH, sae_y + 0.1)
    notch = (y_tail - 0.31, tail.activ.top + 0.31, tail.activ.right + 0.31)

    # latch between its dummies, fingers ABBA in one orientation, source below and drain above;
    # A drains SN and takes SNB, B the reverse. Every finger has diffusion of its own, so both
    # latch nodes carry the same junction.
    y_dummy = y_tail + 2.00
    dummy_pair(drawing, y_dummy)
    y_latch = y_dummy + 1.33
    sources, drains, gates = [], [], []
    for index, kind in enumerate("ABBA"):
        y = y_latch + 1.33 * index
        n = drawing.mos("nmos", 1.0, 0.3, NMOS_LEFT, y, rotation=90)
        drawing.mos("pmos", 1.0, 0.3, PMOS_LEFT, y, rotation=90)
        source, drain, gate = n.contact(0).y, n.contact(1).y, n.gate().center().y
        sources.append(source)
        drains.append(drain)
        gates.append(gate)
        draw("gatpoly", 1.80, gate - 0.15, 2.12, gate + 0.15)
        draw("metal1", NMOS_LEFT, drain - 0.08, PMOS_LEFT + 1.0, drain + 0.08)
        drawing.via1(TAIL_X, source, vertical=True)
        draw("metal1", NMOS_LEFT, source - 0.08, TAIL_REACH, source + 0.08)
        drawing.via1(2.77, source, vertical=True)
        if kind == "A":
            draw("gatpoly", 0.19, gate - 0.15, NMOS_LEFT, gate + 0.15)
            drawing.poly_contact(0.34, gate)
            draw("metal1", PMOS_LEFT + 1.0, drain - 0.08, 3.71, drain + 0.08)
            drawing.via1(SN_X, drain, vertical=True)
        else:
            draw("gatpoly", PMOS_LEFT + 1.0, gate - 0.15, 3.73, gate + 0.15)
            drawing.poly_contact(3.58, gate)
            draw("metal1", 0.21, drain - 0.08, NMOS_LEFT, drain + 0.08)
            drawing.via1(SNB_X, drain, vertical=True)

    # SNB on the left, SN on the right
    draw("metal1", 0.21, gates[0] - 0.08, 0.47, gates[3] + 0.08)
    draw("metal1", 3.45, drains[0] - 0.08, 3.71, drains[3] + 0.08)

    # tail and supply of the pairs
    draw("metal2", TAIL_X - 0.1, tail.contact(1).y, TAIL_X + 0.1, sources[3])
    draw("metal2", 2.67, sources[0], 2.87, sources[3])
    draw("metal2", 2.67, sources[0] - 0.1, CELL_WIDTH + 0.1, sources[0] + 0.1)
    latch_top = y_latch + 1.33 * 3 + 1.12

    # the upper n dummy sits on TAIL, so the top drain (SN) has a TAIL strip above it as the others do
    y_dummy2 = latch_top + 0.21
    upper, _ = dummy_pair(drawing, y_dummy2, n_to_tail=True)
    draw("metal2", TAIL_X - 0.1, sources[3], TAIL_X + 0.1, upper.contact(0).y + 0.145)

    # isolation, same orientation: bitline below, latch node above, SAI on the right
    y_iso = y_dummy2 + 1.33
    iso_bl = drawing.mos("pmos", 0.5, 0.13, PMOS_LEFT, y_iso, rotation=90)
    iso_blb = drawing.mos("pmos", 0.5, 0.13, PMOS_LEFT, y_iso + 1.02, rotation=90)
    top = y_iso + 1.02 + 0.81 + 0.70
    for device, node_x in ((iso_bl, SN_X), (iso_blb, SNB_X)):
        source, drain, gate = device.contact(0), device.contact(1), device.gate()
        draw("metal1", node_x - 0.13, drain.y - 0.08, PMOS_LEFT, drain.y + 0.08)
        drawing.via1(node_x, drain.y, vertical=True)
        draw("gatpoly", PMOS_LEFT + 0.5, gate.bottom, 3.30, gate.top)
        drawing.poly_contact(3.15, gate.center().y)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, 0.0, y_iso + 1.62)

    # The well tie sits here rather than beside the tail: mirrored neighbours merge their wells into one
    # wide enough for the deck to generate nBuLay, and a tie by the well's step round the tail would
    # leave a notch in it.
    well_tie = drawing.pcell("ntap1", w="0.7u", l="0.78u")
    drawing.place(well_tie, CELL_WIDTH - 0.7, y_iso + 0.10)
    draw("metal1", CELL_WIDTH - 0.62, y_iso + 0.34, CELL_WIDTH + 0.145, y_iso + 0.64)
    drawing.via1(CELL_WIDTH, y_iso + 0.49, vertical=True)
    draw("metal1", -0.145, y_iso + 1.85, 0.30, y_iso + 2.15)
    drawing.via1(0.0, y_iso + 2.0, vertical=True)
    sai_low, sai_high = iso_bl.gate().center().y, iso_blb.gate().center().y
    draw("metal1", 3.05, sai_low - 0.08, 3.25, sai_high + 0.08)
    sai_y = sai_low
    drawing.via1(3.15, sai_y, vertical=True, metal2=(0.20, 0.76))
    drawing.via2(3.15, sai_y, vertical=True)
    draw("metal3", 0.0, sai_y - 0.1, CELL_WIDTH, sai_y + 0.1)

    # latch nodes and bitlines
    draw("metal2", SN_X - 0.1, sob_input, SN_X + 0.1, iso_bl.contact(1).y + 0.145)
    draw("metal2", SNB_X - 0.1, so_input, SNB_X + 0.1, iso_blb.contact(1).y + 0.145)
    source = iso_bl.contact(0)
    draw("metal1", BL_X - 0.105, source.y - 0.08, PMOS_LEFT, source.y + 0.08)
    drawing.via1(BL_X, source.y, vertical=True)
    draw("metal2", BL_X - 0.1, source.y - 0.145, BL_X + 0.1, top)
    source = iso_blb.contact(0)
    drawing.via1(2.52, source.y)
    draw("metal2", 2.375, source.y - 0.1, BLB_X + 0.1, source.y + 0.1)
    draw("metal2", BLB_X - 0.1, source.y - 0.1, BLB_X + 0.1, top)

    # rails and wells; the well steps back round the tail
    draw("metal2", -0.10, 0.0, 0.10, top)
    draw("metal2", CELL_WIDTH - 0.10, 0.0, CELL_WIDTH + 0.10, top)
    low, high, edge = notch
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, low)
    draw("nwell", edge, low, CELL_WIDTH, high)
    draw("nwell", WELL_LEFT, high, CELL_WIDTH, top)
    return top, {"SAE": sae_y, "SAI": sai_y}


def make_sense_amp(layout):
    cell = layout.create_cell("sense_amp")
    drawing = Drawing(layout, cell)
    top, lines = draw_sense_amp(drawing)
    drawing.label("metal2", "BL", 0.495, top - 0.1)
    drawing.label("metal2", "BLB", CELL_WIDTH - 0.495, top - 0.1)
    drawing.label("metal3", "SAE", 0.1, lines["SAE"])
    drawing.label("metal3", "SAI", 0.1, lines["SAI"])
    drawing.label("metal2", "SO", SN_X, 0.1)
    drawing.label("metal2", "SOB", 2.40, 0.1)
    drawing.label("metal2", "VDDP", CELL_WIDTH, 0.2)
    drawing.label("metal2", "VSS", 0.0, 0.2)
    return cell, top, lines


TRACKS = (1.15, 1.57, 1.98, 2.40, 2.82)
# Metal4 tracks of the per-column lines, clear of both edges and of the capacitor's pads
WEN_X = 0.35
DW_X = CELL_WIDTH - 0.35
BL_X = 0.495
BLB_X = CELL_WIDTH - 0.495
CAP_SIDE = 1.67


class Rows:
    """Placing helpers for the periphery, n devices left of the well edge, p devices right of it."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.draw = drawing.box

    def pair(self, y, wn, wp, ng_n=1, ng_p=1):
        n = p = None
        if wn:
            n = self.drawing.mos("nmos", wn, 0.13, 1.65 - (0.30 + 0.51 * ng_n), y, ng=ng_n)
        if wp:
            p = self.drawing.mos("pmos", wp, 0.13, PMOS_LEFT, y, rotation=180, mirror=True, ng=ng_p)
        return n, p

    def contact_via(self, x, y, track):
        """Poly contact at (x, y), Metal1 over to the track and Via1 there."""
        self.drawing.poly_contact(x, y)
        self.draw("metal1", min(x, track) - 0.13, y - 0.08, max(x, track) + 0.13, y + 0.08)
        self.drawing.via1(track, y, vertical=True, metal1=(0.30, 0.32))

    def bridge(self, gates, y):
        """Join gate fingers with poly above them at y."""
        left = min(g.left for g in gates)
        right = max(g.right for g in gates)
        for g in gates:
            self.draw("gatpoly", g.left, g.top - 0.05, g.right, y + 0.065)
        self.draw("gatpoly", left, y - 0.065, right, y + 0.065)

    def to_vss(self, point, height=0.16):
        self.draw("metal1", -0.145, point.y - height / 2, point.x + 0.08, point.y + height / 2)
        self.drawing.via1(0.0, point.y, vertical=True)

    def to_vddp(self, point, height=0.16):
        self.draw("metal1", point.x - 0.08, point.y - height / 2, CELL_WIDTH + 0.145, point.y + height / 2)
        self.drawing.via1(CELL_WIDTH, point.y, vertical=True)

    def join_below(self, first, second, bottom):
        """Tie two contact columns of one device under its diffusion."""
        y = bottom - 0.26
        self.draw("metal1", first.x - 0.08, y - 0.08, first.x + 0.08, bottom + 0.05)
        self.draw("metal1", second.x - 0.08, y - 0.08, second.x + 0.08, bottom + 0.05)
        self.draw("metal1", min(first.x, second.x) - 0.08, y - 0.08, max(first.x, second.x) + 0.08, y + 0.08)

    def inverter(self, y, wn, wp, input_track, output_track):
        n, p = self.pair(y, wn, wp)
        top = y + max(wn, wp)
        bridge = top + 0.38
        self.bridge([n.gate(), p.gate()], bridge)
        self.contact_via(GAP_MIDDLE, bridge, input_track)
        out = y + min(wn, wp) / 2
        self.draw("metal1", n.contact(1).x - 0.08, out - 0.08, p.contact(1).x + 0.08, out + 0.08)
        self.drawing.via1(output_track, out, vertical=True)
        self.to_vss(db.DPoint(n.contact(0).x, out))
        self.to_vddp(db.DPoint(p.contact(0).x, out))
        return bridge + 0.45

    def nand(self, y, wn, wp, inner_track, outer_track, output_track):
        """Series n pair (inner input next to the output), parallel p pair with its drain in the middle."""
        n, p = self.pair(y, 2 * wn, 2 * wp, 2, 2)
        top = y + max(wn, wp)
        self.to_vss(db.DPoint(n.contact(0).x, y + wn / 2))
        self.to_vddp(db.DPoint(p.contact(0).x, y + wp / 2))
        self.join_below(p.contact(0), p.contact(2), y)

        # output over the devices, clear of the gate bridges
        out = top + 0.36
        drain_n, drain_p = n.contact(2), p.contact(1)
        self.draw("metal1", drain_n.x - 0.08, y + 0.1, drain_n.x + 0.08, out + 0.08)
        self.draw("metal1", drain_p.x - 0.08, y + 0.1, drain_p.x + 0.08, out + 0.08)
        self.draw("metal1", drain_n.x - 0.08, out - 0.08, drain_p.x + 0.08, out + 0.08)
        self.drawing.via1(output_track, out, vertical=True, metal1=(0.30, 0.32))

        inner = out + 0.50
        outer = inner + 0.55
        self.bridge([n.gate(1), p.gate(1)], inner)
        self.bridge([n.gate(0), p.gate(0)], outer)
        self.contact_via(GAP_MIDDLE, inner, inner_track)
        self.drawing.poly_contact(outer_track, outer)
        self.drawing.via1(outer_track, outer, vertical=True, metal1=(0.30, 0.32))
        return outer + 0.45


def draw_write_driver(drawing):
    rows = Rows(drawing)
    draw = drawing.box
    t1, t2, t3, t4, t5 = TRACKS
    spans = {}

    def track(name, x, y):
        low, high, _ = spans.get(name, (y, y, x))
        spans[name] = (min(low, y), max(high, y), x)

    def own_track(x, y, track_x):
        """Metal3 from a Metal2 track over to the line's own Metal4 track, which the column takes down."""
        drawing.via2(x, y, vertical=True)
        draw("metal3", min(x, track_x) - 0.1, y - 0.1, max(x, track_x) + 0.1, y + 0.1)
        drawing.via3(track_x, y, vertical=True)
        return track_x, y

    # boost chain: BOOST_N, BOOST_D, then the plate driver
    y = 0.15
    top = rows.inverter(y, 0.60, 1.20, t1, t3)
    boost_y = top - 0.45
    drawing.via2(t1, boost_y, vertical=True)
    drawing.via3(t1, boost_y, vertical=True)
    draw("metal3", t1 - 0.15, boost_y - 0.25, t1 + 0.15, boost_y + 0.25)
    draw("metal2", t1 - 0.1, boost_y - 0.38, t1 + 0.1, boost_y + 0.38)
    lines = {"BOOST": (t1, boost_y)}
    track("BOOST_N", t3, y + 0.30)
    y = top + 0.25
    top = rows.inverter(y, 0.60, 1.20, t3, t4)
    track("BOOST_N", t3, top - 0.45)
    track("BOOST_D", t4, y + 0.30)
    y = top + 0.25
    n, p = rows.pair(y, 2.0, 2.0, 2, 2)
    mid = y + 0.5
    rows.to_vss(db.DPoint(n.contact(0).x, mid))
    rows.join_below(n.contact(0), n.contact(2), y)
    rows.to_vddp(db.DPoint(p.contact(0).x, mid))
    rows.join_below(p.contact(0), p.contact(2), y)
    bridge = y + 1.0 + 0.38
    rows.bridge([n.gate(0), n.gate(1), p.gate(0), p.gate(1)], bridge)
    rows.contact_via(GAP_MIDDLE, bridge, t4)
    track("BOOST_D", t4, bridge)
    plate = []
    for device in (n, p):
        c = device.contact(1)
        drawing.via1(c.x, mid, vertical=True, metal2=(0.20, 0.76))
        drawing.via2(c.x, mid, vertical=True)
        plate.append(c.x)
    plate_y = mid
    draw("metal3", plate[0] - 0.1, plate_y - 0.1, plate[1] + 0.1, plate_y + 0.1)
    y = bridge + 0.45

    # footer, n only, gate from BOOST_N
    y += 0.25
    n, _ = rows.pair(y, 2.0, 0, 2)
    mid = y + 0.5
    rows.to_vss(db.DPoint(n.contact(0).x, mid))
    rows.join_below(n.contact(0), n.contact(2), y)
    bridge = y + 1.0 + 0.30
    rows.bridge([n.gate(0), n.gate(1)], bridge)
    draw("gatpoly", n.gate(1).right - 0.05, bridge - 0.065, GAP_MIDDLE, bridge + 0.065)
    rows.contact_via(GAP_MIDDLE, bridge, t3)
    track("BOOST_N", t3, bridge)
    footer_nbl = n.contact(1)
    drawing.via1(footer_nbl.x, mid, vertical=True)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, -0.39, 2.35)
    well_tie = drawing.pcell("ntap1", w="1u", l="0.78u")
    drawing.place(well_tie, 2.93, y + 0.11)
    draw("metal1", 3.5, mid - 0.15, CELL_WIDTH + 0.145, mid + 0.15)
    drawing.via1(CELL_WIDTH, mid, vertical=True)
    footer_y = mid
    y = bridge + 0.45

    # pass devices, gates from GBL and GBLB
    y += 0.05
    n, _ = rows.pair(y, 3.0, 0, 2)
    mid = y + 0.75
    drawing.via1(n.contact(0).x + 0.015, mid, vertical=True)
    drawing.via1(n.contact(1).x, mid, vertical=True)
    draw("metal2", footer_nbl.x - 0.1, footer_y, footer_nbl.x + 0.1, mid)
    nbl = (footer_nbl.x, footer_y, mid)
    c = n.contact(2)
    draw("metal1", c.x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    top = y + 1.5
    g1, g2 = n.gate(0), n.gate(1)
    draw("gatpoly", g1.left, g1.top - 0.05, g1.right, top + 0.95)
    draw("gatpoly", g2.left, g2.top - 0.05, g2.right, top + 0.45)
    rows.contact_via(g1.center().x, top + 0.80, t2)
    rows.contact_via(g2.center().x, top + 0.30, t3)
    track("GBL", t2, top + 0.80)
    track("GBLB", t3, top + 0.30)
    y = top + 1.20

    # gate drivers of the pass devices
    y += 0.05
    top = rows.inverter(y, 0.50, 1.00, t5, t2)
    track("GBL", t2, y + 0.25)
    track("SELBL_N", t5, top - 0.45)
    y = top + 0.25
    top = rows.inverter(y, 0.50, 1.00, t4, t3)
    track("GBLB", t3, y + 0.25)
    track("SELBLB_N", t4, top - 0.45)
    y = top + 0.25

    # data selects
    top = rows.nand(y, 0.60, 0.60, t1, t2, t5)
    track("SELBL_N", t5, y + 0.86)
    track("WEN", t1, top - 1.0)
    track("DWN", t2, top - 0.45)
    y = top + 0.25
    top = rows.nand(y, 0.60, 0.60, t1, t3, t4)
    track("SELBLB_N", t4, y + 0.86)
    track("WEN", t1, top - 1.0)
    lines["WEN"] = own_track(t1, top - 1.0, WEN_X)
    track("DW", t3, top - 0.45)
    y = top + 0.25
    top = rows.inverter(y, 0.30, 0.60, t3, t2)
    track("DWN", t2, y + 0.15)
    track("DW", t3, top - 0.45)
    lines["DW"] = own_track(t3, top - 0.45, DW_X)
    y = top + 0.25

    # keepers of the high bitline: keep_bl drains to BL on the left, keep_blb to BLB on the right
    y += 0.30
    _, p = rows.pair(y, 0, 0.30)
    mid = y + 0.15
    drain, source = p.contact(1), p.contact(0)
    draw("metal1", BL_X - 0.1, mid - 0.08, drain.x + 0.08, mid + 0.08)
    drawing.via1(BL_X, mid, vertical=True)
    rows.to_vddp(source)
    g = p.gate()
    draw("gatpoly", g.left, g.bottom - 0.30, g.right, g.bottom + 0.05)
    rows.contact_via(g.center().x, y - 0.40, t4)
    track("SELBLB_N", t4, y - 0.40)
    y += 0.30 + 1.10

    p = drawing.mos("pmos", 0.30, 0.13, PMOS_LEFT, y)
    mid = y + 0.15
    source, drain = p.contact(0), p.contact(1)
    draw("metal1", drain.x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    drawing.via1(source.x, mid, vertical=True, metal1=(0.30, 0.32))
    draw("metal2", source.x - 0.1, mid - 0.1, source.x + 0.1, mid + 0.62)
    drawing.via2(source.x, mid, vertical=True)
    # VDDP crosses the column here, so a row of columns shares it at both edges
    draw("metal3", 0.0, mid - 0.1, CELL_WIDTH, mid + 0.1)
    drawing.via2(CELL_WIDTH, mid, vertical=True)
    g = p.gate()
    draw("gatpoly", g.left, g.bottom - 0.30, g.right, g.bottom + 0.05)
    rows.contact_via(g.center().x, y - 0.40, t5)
    track("SELBL_N", t5, y - 0.40)
    substrate_tie = drawing.pcell("ptap1", w="0.78u", l="0.78u")
    drawing.place(substrate_tie, 0.0, y - 0.40)
    draw("metal1", -0.145, y - 0.16, 0.30, y + 0.14)
    drawing.via1(0.0, y - 0.01, vertical=True)
    top = y + 0.30 + 0.30

    for name, (low, high, x) in spans.items():
        draw("metal2", x - 0.1, low - 0.1, x + 0.1, high + 0.1)
    draw("metal2", -0.10, 0.0, 0.10, top)
    draw("metal2", CELL_WIDTH - 0.10, 0.0, CELL_WIDTH + 0.10, top)
    draw("metal2", BL_X - 0.10, 0.0, BL_X + 0.10, top)
    draw("metal2", BLB_X - 0.10, 0.0, BLB_X + 0.10, top)
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, top)
    return top, lines, plate, plate_y, nbl


def draw_cap(drawing, plate, plate_y, nbl):
    """Boost capacitor over the boost chain: bottom plate on the driver's output, top plate to NBL."""
    draw = drawing.box
    cap = drawing.pcell("cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    x0 = CELL_WIDTH / 2 - CAP_SIDE / 2
    y0 = plate_y - CAP_SIDE / 2
    drawing.place(cap, x0, y0)
    for x in plate:
        drawing.box("via3", x - 0.095, plate_y - 0.095, x + 0.095, plate_y + 0.095)
        drawing.box("metal4", x - 0.2, plate_y - 0.2, x + 0.2, plate_y + 0.2)
        drawing.box("via4", x - 0.095, plate_y - 0.095, x + 0.095, plate_y + 0.095)
    draw("metal3", plate[0] - 0.145, plate_y - 0.145, plate[1] + 0.145, plate_y + 0.145)
    draw("metal5", min(plate[0], x0 - 0.6) - 0.145, plate_y - 0.3, max(plate[1], x0 + CAP_SIDE + 0.6) + 0.145, plate_y + 0.3)

    # NBL from the pass devices over to the middle in Metal3, up to TopMetal1 and over the capacitor;
    # TopMetal1 stays 1.23 um inside both edges, so mirrored neighbours stand 2.46 um apart
    x, low, high = nbl
    landing = (low + high) / 2
    middle = CELL_WIDTH / 2
    drawing.via2(x, landing)
    draw("metal3", x - 0.145, landing - 0.1, middle, landing + 0.1)
    drawing.via("Metal3", "TopMetal1", middle, landing)
    draw("metal4", middle - 0.2, landing - 0.2, middle + 0.2, landing + 0.2)
    draw("topmetal1", middle - 0.82, y0 + 0.12, middle + 0.82, landing + 0.82)


def make_write_driver(layout):
    cell = layout.create_cell("write_driver")
    drawing = Drawing(layout, cell)
    top, lines, plate, plate_y, nbl = draw_write_driver(drawing)
    draw_cap(drawing, plate, plate_y, nbl)
    return cell, top, lines



def draw_precharge(drawing):
    draw = drawing.box
    y = 0.55
    pair = drawing.mos("pmos", 3.0, 0.13, PMOS_LEFT, y, ng=2)
    top = y + 1.5
    bl, vddp, blb = pair.contact(0), pair.contact(1), pair.contact(2)
    draw("metal1", BL_X - 0.1, y + 0.42, bl.x + 0.08, y + 0.58)
    drawing.via1(BL_X, y + 0.5, vertical=True)
    draw("metal1", blb.x - 0.08, y + 0.67, BLB_X + 0.1, y + 0.83)
    drawing.via1(BLB_X, y + 0.75, vertical=True)
    draw("metal1", vddp.x - 0.08, top - 0.2, vddp.x + 0.08, top + 0.42)
    draw("metal1", vddp.x - 0.08, top + 0.26, CELL_WIDTH + 0.145, top + 0.42)
    drawing.via1(CELL_WIDTH, top + 0.34, vertical=True)

    # PRE_N under the pair, carried up to the equaliser's gate
    g1, g2 = pair.gate(0), pair.gate(1)
    pre_y = y - 0.38
    for g in (g1, g2):
        draw("gatpoly", g.left, pre_y - 0.065, g.right, g.bottom + 0.05)
    draw("gatpoly", GAP_MIDDLE, pre_y - 0.065, g2.right, pre_y + 0.065)
    drawing.poly_contact(GAP_MIDDLE, pre_y)
    drawing.via1(GAP_MIDDLE, pre_y, vertical=True, metal1=(0.30, 0.32), metal2=(0.20, 0.76))
    drawing.via2(GAP_MIDDLE, pre_y)
    draw("metal3", 0.0, pre_y - 0.1, CELL_WIDTH, pre_y + 0.1)

    y_eq = top + 0.80
    draw("psd", PMOS_LEFT - 0.18, top, PMOS_LEFT + 0.81 + 0.18, y_eq)
    eq = drawing.mos("pmos", 1.0, 0.13, PMOS_LEFT, y_eq)
    mid = y_eq + 0.5
    draw("metal1", BL_X - 0.1, mid - 0.08, eq.contact(0).x + 0.08, mid + 0.08)
    drawing.via1(BL_X, mid, vertical=True)
    draw("metal1", eq.contact(1).x - 0.08, mid - 0.08, BLB_X + 0.1, mid + 0.08)
    drawing.via1(BLB_X, mid, vertical=True)
    g = eq.gate()
    draw("gatpoly", g.left, g1.top - 0.05, g.right, g.bottom + 0.05)

    well_tie = drawing.pcell("ntap1", w="1u", l="0.78u")
    tie_y = y_eq + 1.0 + 0.45
    drawing.place(well_tie, 2.93, tie_y)
    draw("metal1", 3.0, tie_y + 0.24, CELL_WIDTH + 0.145, tie_y + 0.54)
    drawing.via1(CELL_WIDTH, tie_y + 0.39, vertical=True)
    top = tie_y + 0.78 + 0.24
    draw("nwell", WELL_LEFT, 0.0, CELL_WIDTH, top)
    return top, {"PRE_N": pre_y}


FEN_X = 1.20


def draw_rail(drawing):
    """Footer and clamp of the array's source rail, in the p-well that parts the VDDP and VDD wells."""
    draw = drawing.box
    footer_y = 0.70
    footer = drawing.mos("nmos", 5.0, 0.13, 0.80, footer_y, rotation=90, ng=2)
    low, middle, high = (footer.contact(index).y for index in range(3))

    # FEN: fingers joined on the left and brought round under the device
    fen_y = footer_y - 0.40
    gate_left = footer.gate(0).left
    draw("gatpoly", gate_left - 0.30, fen_y - 0.15, gate_left + 0.05, footer.gate(1).top)
    draw("gatpoly", gate_left - 0.30, fen_y - 0.15, FEN_X + 0.15, fen_y + 0.15)
    drawing.poly_contact(FEN_X, fen_y)
    drawing.via1(FEN_X, fen_y, vertical=True, metal1=(0.30, 0.32), metal2=(0.20, 0.76))
    drawing.via2(FEN_X, fen_y, vertical=True)
    draw("metal3", 0.0, fen_y - 0.1, CELL_WIDTH, fen_y + 0.1)

    # outer rows on VSS, the upper one across the column; middle row on VSSA at both edges
    draw("metal1", -0.145, low - 0.08, footer.activ.left + 0.1, low + 0.08)
    drawing.via1(0.0, low, vertical=True)
    for y in (low, high):
        drawing.via1(VSS_TRACK_X, y, vertical=True)
    draw("metal1", -0.145, high - 0.08, CELL_WIDTH + 0.145, high + 0.08)
    draw("metal1", -0.145, middle - 0.08, CELL_WIDTH + 0.145, middle + 0.08)
    for x in (0.0, CELL_WIDTH):
        drawing.via1(x, middle, vertical=True)

    # clamp, diode-connected, its source on the upper VSS row
    clamp = drawing.mos("nmos", 0.30, 0.13, 3.45, footer.activ.top + 0.25, rotation=90)
    source, drain, gate = clamp.contact(0), clamp.contact(1), clamp.gate()
    draw("metal1", source.x - 0.08, high - 0.08, source.x + 0.08, source.y)
    contact_x, gate_y = gate.left - 0.30, gate.center().y
    draw("gatpoly", contact_x - 0.15, gate_y - 0.15, contact_x + 0.15, gate_y + 0.15)
    draw("gatpoly", contact_x, gate.bottom, gate.left + 0.05, gate.top)
    drawing.poly_contact(contact_x, gate_y)
    draw("metal1", contact_x - 0.13, gate_y - 0.08, contact_x + 0.13, drain.y + 0.08)
    draw("metal1", contact_x - 0.13, drain.y - 0.08, CELL_WIDTH + 0.145, drain.y + 0.08)
    drawing.via1(CELL_WIDTH, drain.y, vertical=True)

    top = 3.50
    for x in (0.0, CELL_WIDTH):
        draw("metal2", x - 0.1, middle - 0.145, x + 0.1, top + 0.2)
    draw("metal2", VSS_TRACK_X - 0.1, low - 0.145, VSS_TRACK_X + 0.1, top + 0.2)
    return top, {"FEN": fen_y}, low


PORT_ORDER = (["BL", "BLB"] + [f"WL{row}" for row in range(ROWS)]
              + ["PRE_N", "DW", "WEN", "BOOST", "SAE", "SAI", "SO", "SOB", "FEN", "VDD", "VDDP", "VSSA", "VSS"])
# lines of one column alone; every other port is shared along a row of columns
OWN_PORTS = ("BL", "BLB", "DW", "WEN", "BOOST", "SO", "SOB")


def build_column(layout):
    sense_amp, sa_top, sa_lines = make_sense_amp(layout)
    write_driver, wd_top, wd_lines = make_write_driver(layout)
    precharge = layout.create_cell("precharge")
    pre_top, pre_lines = draw_precharge(Drawing(layout, precharge))
    rail = layout.create_cell("array_rail")
    rail_top, rail_lines, rail_vss = draw_rail(Drawing(layout, rail))
    bitcell = make_bitcell(layout)

    column = layout.create_cell("column")
    drawing = Drawing(layout, column)
    draw = drawing.box
    labels = {}

    # periphery from the bottom: sense amplifier, write driver, precharge, then the rail's footer
    wd_base = sa_top + 0.10
    pre_base = wd_base + wd_top + 0.40
    rail_base = pre_base + pre_top
    array_base = rail_base + rail_top
    for cell, base in ((sense_amp, 0.0), (write_driver, wd_base), (precharge, pre_base), (rail, rail_base)):
        column.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(0, base)))
    for name, y in sa_lines.items():
        labels[name] = ("metal3", 0.1, y)
    for name, y in pre_lines.items():
        labels[name] = ("metal3", 0.1, pre_base + y)
    for name, y in rail_lines.items():
        labels[name] = ("metal3", 0.1, rail_base + y)

    # per-column lines down to the bottom edge on their own Metal4 tracks
    for name, (x, y) in wd_lines.items():
        draw("metal4", x - 0.1, 0.0, x + 0.1, wd_base + y + 0.145)
        labels[name] = ("metal4", x, 0.1)

    # array
    array = layout.create_cell("array")
    draw_array(Drawing(layout, array), bitcell)
    column.insert(db.DCellInstArray(array.cell_index(), db.DCplxTrans(0, array_base)))
    top = array_base + row_base(ROWS - 1) + CELL_HEIGHT
    for row in range(ROWS):
        y = array_base + row_base(row) + (CELL_HEIGHT - 1.275 if row % 2 else 1.275)
        labels[f"WL{row}"] = ("metal3", 0.1, y)

    # rails and bitlines through the periphery: VSS on the left edge, VDDP on the right
    for x in (BL_X, BLB_X):
        draw("metal2", x - 0.1, sa_top - 0.3, x + 0.1, array_base + 0.2)
    draw("metal2", -0.1, sa_top - 0.3, 0.1, rail_base + rail_vss + 0.145)
    draw("metal2", CELL_WIDTH - 0.1, 0.0, CELL_WIDTH + 0.1, rail_base)
    draw("nwell", WELL_LEFT, sa_top - 0.1, CELL_WIDTH, rail_base)
    labels["BL"] = ("metal2", BL_X, top - 0.4)
    labels["BLB"] = ("metal2", BLB_X, top - 0.4)
    labels["VDD"] = ("metal2", 1.49, top - 0.4)
    labels["VSSA"] = ("metal2", 0.0, top - 0.4)
    labels["VSS"] = ("metal2", 0.0, 0.5)
    labels["VDDP"] = ("metal2", CELL_WIDTH, 0.5)
    labels["SO"] = ("metal2", SN_X, 0.1)
    labels["SOB"] = ("metal2", 2.40, 0.1)
    for name in PORT_ORDER:
        layer, x, y = labels[name]
        drawing.label(layer, name, x, y)
    return column, sense_amp, top, labels


def build_column_array(layout):
    """Three columns, the middle one mirrored, so that both kinds of junction are present."""
    column, _, height, labels = build_column(layout)
    for cell in layout.each_cell():
        if cell.is_proxy():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)

    row = layout.create_cell("column_array")
    placements = [db.DCplxTrans(0, 0), db.DCplxTrans(1.0, 180, True, 2 * CELL_WIDTH, 0),
                  db.DCplxTrans(2 * CELL_WIDTH, 0)]
    for trans in placements:
        row.insert(db.DCellInstArray(column.cell_index(), trans))
    drawing = Drawing(layout, row)
    for name in PORT_ORDER:
        layer, x, y = labels[name]
        if name not in OWN_PORTS:
            drawing.label(layer, name, x, y)
            continue
        for number, trans in enumerate(placements):
            point = trans * db.DPoint(x, y)
            drawing.label(layer, f"{name}{number}", point.x, point.y)
    return row, height


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    layout = new_layout()
    column, sense_amp, height, _ = build_column(layout)
    layout.write(os.path.join(args.out, "column.gds"))
    options = db.SaveLayoutOptions()
    options.add_cell(sense_amp.cell_index())
    layout.write(os.path.join(args.out, "sense_amp.gds"), options)

    # the abutted row is drawn in a layout of its own, with the columns' labels taken off
    layout = new_layout()
    row, _ = build_column_array(layout)
    layout.write(os.path.join(args.out, "column_array.gds"))

    print(f"bitcell {CELL_WIDTH:.2f} x {CELL_HEIGHT:.2f} um = {CELL_WIDTH * CELL_HEIGHT:.2f} um2")
    print(f"column {CELL_WIDTH:.2f} x {height:.2f} um")
    print(f"column_array {3 * CELL_WIDTH:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
