import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

SD = 0.29          # source/drain stripe with one contact column
CUT = 0.17         # licon and mcon
ENDCAP = 0.13
HEAD = 0.32        # gate contact centre beyond the diffusion edge
STRAP = 0.26       # met1 over a contact column
TRACK = 0.26       # met2
TAP = 0.29
SPINE = 0.4       # met3
PITCH = 0.7        # met2 tracks in a channel, spaced out against coupling
LONG = 8           # devices of this length or more stand upright, in 5 V rows
RESISTOR_X = 5.5


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.trans = db.DTrans()  # applied to every box; an upright device draws under M45

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def cuts(self, layer, x1, y1, x2, y2, space=0.19, size=CUT):
        """As many cuts as fit in the box, centred in it."""
        across = [max(1, int((high - low - size) / (size + space) + 1e-6) + 1) for low, high in ((x1, x2), (y1, y2))]
        start_x = snap((x1 + x2 - across[0] * size - (across[0] - 1) * space) / 2)
        start_y = snap((y1 + y2 - across[1] * size - (across[1] - 1) * space) / 2)
        for i in range(across[0]):
            for j in range(across[1]):
                x, y = start_x + i * (size + space), start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)


def snap(value):
    return round(value / 0.005) * 0.005


# DEVICES

def stripe(sheet, x, y1, y2, metal=True):
    sheet.cuts("licon", x - CUT / 2, y1 + 0.08, x + CUT / 2, y2 - 0.08, space=0.17)
    sheet.box("li", x - CUT / 2, y1, x + CUT / 2, y2)
    if metal:
        sheet.cuts("mcon", x - CUT / 2, y1 + 0.08, x + CUT / 2, y2 - 0.08)
        sheet.box("met1", x - STRAP / 2, y1 + 0.02, x + STRAP / 2, y2 - 0.02)


def mos(sheet, x, y, w, l, fingers, bare=(), metal=None):
    """Diffusion from (x, y) with its gates; returns the x of every stripe and every gate."""
    sheet.box("diff", x, y, x + fingers * l + (fingers + 1) * SD, y + w)
    stripes = [snap(x + SD / 2 + i * (SD + l)) for i in range(fingers + 1)]
    gates = [snap(x + SD + l / 2 + i * (SD + l)) for i in range(fingers)]
    for gate in gates:
        sheet.box("poly", gate - l / 2, y - ENDCAP, gate + l / 2, y + w + ENDCAP)
    for i, stripe_x in enumerate(stripes):
        if i not in bare:
            stripe(sheet, stripe_x, y, y + w, metal is None or i in metal)
    return stripes, gates


def upright(sheet, x, y, w, l, foot=False):
    """A long one-finger device with its gate across x, drain stripe at the top and source at the
    bottom, or the other way round with foot; the gate contact sits left of the diffusion near its
    foot. Without foot a met1 riser takes the source up the device's right side. Returns the top
    strap, the lower terminal (riser or foot) and the gate contact, each as (x, y)."""
    sheet.trans = db.DTrans(db.DTrans.M45, db.DVector(x, y))
    (bottom, top), _ = mos(sheet, 0, 0, w, l, 1)
    sheet.box("poly", SD, 0, SD + 0.6, -HEAD)
    poly_contact(sheet, SD + 0.3, -HEAD, metal=True)
    sheet.trans = db.DTrans()
    if foot:
        lower = (x + w / 2, y + bottom + 0.1)
    else:
        lower = (x + w + 0.35, y + top - 0.2)
        wire(sheet, "met1", x + w / 2, y + bottom, lower[0], y + bottom)
        wire(sheet, "met1", lower[0], y + bottom, lower[0], y + top)
    return (x + w / 2, y + top - 0.2), lower, (x - HEAD, y + SD + 0.3)


def poly_contact(sheet, x, y, metal=False):
    sheet.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    sheet.box("licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("li", x - 0.165, y - 0.095, x + 0.165, y + 0.095)
    if metal:
        mcon(sheet, x, y)


def head(sheet, x, edge, l, down=True, metal=False):
    """Gate contact beyond the diffusion edge; returns its y."""
    y = edge - HEAD if down else edge + HEAD
    sheet.box("poly", x - l / 2, edge, x + l / 2, y)
    poly_contact(sheet, x, y, metal)
    return y


def mcon(sheet, x, y):
    sheet.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    sheet.box("mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    sheet.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def via(sheet, x, y):
    sheet.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    sheet.box("met2", x - 0.17, y - 0.13, x + 0.17, y + 0.13)


def via2(sheet, x, y):
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    sheet.box("met3", x - SPINE / 2, y - 0.2, x + SPINE / 2, y + 0.2)


def via3(sheet, x, y):
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met3", x - SPINE / 2, y - 0.2, x + SPINE / 2, y + 0.2)
    sheet.box("met4", x - SPINE / 2, y - 0.2, x + SPINE / 2, y + 0.2)


def wire(sheet, layer, x1, y1, x2, y2, width=STRAP):
    """Straight wire between two centre points."""
    half = width / 2
    if y1 == y2:
        sheet.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        sheet.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def lead(sheet, x1, y1, x2, y2):
    """li from a gate contact down and across to a via onto a met2 track."""
    wire(sheet, "li", x1, y1, x1, y2, CUT)
    wire(sheet, "li", x1, y2, x2, y2, CUT)
    mcon(sheet, x2, y2)
    via(sheet, x2, y2)


# TAPS AND RINGS

def tap(sheet, x1, y1, x2, y2, ntype, metal=True):
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box("nsdm" if ntype else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    sheet.box("li", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
    tap_contacts(sheet, x1, y1, x2, y2, metal)


def inset(x1, y1, x2, y2):
    """A tap's contact area: 0.14 clear of its ends for licon.7, centred across."""
    along = (0.14, 0.06) if x2 - x1 > y2 - y1 else (0.06, 0.14)
    return x1 + along[0], y1 + along[1], x2 - along[0], y2 - along[1]


def tap_contacts(sheet, x1, y1, x2, y2, metal=False):
    sheet.cuts("licon", *inset(x1, y1, x2, y2), space=0.17)
    if metal:
        rail(sheet, x1, y1, x2, y2)


def rail(sheet, x1, y1, x2, y2):
    """met1 over part of a contacted tap."""
    sheet.cuts("mcon", *inset(x1, y1, x2, y2))
    sheet.box("met1", x1, y1, x2, y2)


def ring(sheet, x1, y1, x2, y2, ntype, metal=()):
    """Guard ring around the box; metal names the sides that carry met1. Returns its outline."""
    outer = db.DBox(x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP)
    inner = db.DBox(x1, y1, x2, y2)

    def band(outside, inside):
        return db.Region(outer.enlarged(outside, outside).to_itype(0.001)) - db.Region(
            inner.enlarged(-inside, -inside).to_itype(0.001))

    sheet.region("tap", band(0, 0))
    sheet.region("nsdm" if ntype else "psdm", band(0.125, 0.125))
    sheet.region("li", band(-0.06, -0.06))
    sides = {"bottom": (x1, y1 - TAP, x2, y1), "top": (x1, y2, x2, y2 + TAP),
             "left": (x1 - TAP, y1, x1, y2), "right": (x2, y1, x2 + TAP, y2)}
    for side, box in sides.items():
        tap_contacts(sheet, *box, side in metal)
    return outer


# LEVEL SHIFTER

def level_shifter(layout):
    sheet = Sheet(layout, "level_shifter")

    # CURRENT LIMITS AND REFERENCE
    # Drains A B B A give MLIM (A) and MLIMB (B) one centroid; the end gates are dummies.
    finger = 6  # MLIM and MLIMB
    top_array = 0.0
    y_array = top_array - finger
    array, gates = mos(sheet, -6.595, y_array, finger, 1, 10)
    ref, (ref_gate,) = mos(sheet, -8.775, top_array - 2, 2, 1, 1)
    y_bar = top_array + 0.505
    sheet.box("poly", ref_gate - 0.5, y_bar - 0.165, gates[8] + 0.5, y_bar + 0.165)
    for x in [ref_gate] + gates[1:9]:
        sheet.box("poly", x - 0.5, top_array, x + 0.5, y_bar)
        sheet.box("licon", x - CUT / 2, y_bar - CUT / 2, x + CUT / 2, y_bar + CUT / 2)
    sheet.box("npc", ref_gate - 0.185, y_bar - 0.185, gates[8] + 0.185, y_bar + 0.185)
    sheet.box("li", ref[1] - 0.085, y_bar - 0.095, gates[8] + 0.165, y_bar + 0.095)
    wire(sheet, "li", ref[1], top_array - 1, ref[1], y_bar, CUT)
    for gate, pair in ((gates[0], array[0:2]), (gates[9], array[9:11])):
        y = head(sheet, gate, y_array, 1)
        wire(sheet, "li", pair[0], y, pair[1], y, 0.19)
        for x in pair:
            wire(sheet, "li", x, y_array + 0.5, x, y, CUT)

    # LATCH
    # D A B B A D with each latch device in two halves; sources go up to TOP and
    # TOP_B, drains and the cross-coupled gates down to OUT and OUTB.
    y_top, y_top_b = y_array - 0.95, y_array - 1.45
    y_latch = y_top_b - 2.5
    y_out, y_out_b = y_latch - 0.95, y_latch - 1.95
    for x, y in ((array[2], y_top), (array[8], y_top), (array[4], y_top_b), (array[6], y_top_b)):
        wire(sheet, "met1", x, y_array + 0.2, x, y)
        via(sheet, x, y)
    halves = [mos(sheet, -4.49 + 1.58 * i, y_latch, 2, 0.5, 1, metal=() if i in (0, 5) else None) for i in range(6)]
    roles = {  # source stripe, drain stripe, and the tracks of source, drain and gate
        1: (0, 1, y_top, y_out, y_out_b), 2: (1, 0, y_top_b, y_out_b, y_out),
        3: (0, 1, y_top_b, y_out_b, y_out), 4: (1, 0, y_top, y_out, y_out_b)}
    for i, (source, drain, y_source, y_drain, y_gate) in roles.items():
        stripes, (gate,) = halves[i]
        for x, y in ((stripes[source], y_source), (stripes[drain], y_drain)):
            wire(sheet, "met1", x, y_latch + 1, x, y)
            via(sheet, x, y)
        lead(sheet, gate, head(sheet, gate, y_latch, 0.5), gate + (0.2 if source else -0.2), y_gate)
    wire(sheet, "met2", array[2], y_top, array[8], y_top, TRACK)
    wire(sheet, "met2", array[4], y_top_b, array[6], y_top_b, TRACK)
    wire(sheet, "met2", halves[1][0][1], y_out, halves[4][0][0], y_out, TRACK)
    wire(sheet, "met2", halves[1][1][0] - 0.2, y_out_b, halves[4][1][0] + 0.2, y_out_b, TRACK)

    # 5 V PMOS RING
    p_ring = ring(sheet, -9.275, y_out_b - 0.55, 7.095, top_array + 1.02, True, ("top",))
    for x in [array[i] for i in (0, 1, 3, 5, 7, 9, 10)] + [ref[0]]:
        wire(sheet, "met1", x, top_array - 0.2, x, top_array + 1.1)
    for i in (0, 5):
        stripes, (gate,) = halves[i]
        y = head(sheet, gate, y_latch, 0.5)
        wire(sheet, "li", stripes[0], y, stripes[1], y, 0.19)
        for x in stripes:
            wire(sheet, "li", x, y_latch + 0.5, x, y, CUT)
        wire(sheet, "li", gate, y, gate, p_ring.bottom + 0.15, CUT)
    sheet.box("psdm", -8.9, y_latch - 0.125, 6.72, top_array + 0.125)
    sheet.box("nwell", p_ring.left - 0.33, p_ring.bottom - 0.33, p_ring.right + 0.33, p_ring.top + 0.33)

    # CASCODES AND CLAMP
    # MCASB and MCAS mirror about x = 0, their drains straight under the latch's.
    n_top = p_ring.bottom - 0.8 - TAP
    y_cascode = n_top - 6.7
    top_cascode = y_cascode + 6
    cascode_b, gates_b = mos(sheet, -2.91, y_cascode, 6, 0.5, 2)
    cascode, gates_a = mos(sheet, 1.04, y_cascode, 6, 0.5, 2)
    clamp, (clamp_gate,) = mos(sheet, 3.31, y_cascode + 2, 4, 0.5, 1, metal=(0,))
    y_link = top_cascode + 0.35
    wire(sheet, "met1", cascode[1], y_out, cascode[1], top_cascode - 0.2)
    wire(sheet, "met1", cascode_b[1], y_out_b, cascode_b[1], top_cascode - 0.2)
    via(sheet, cascode_b[1], y_out_b)
    wire(sheet, "met1", cascode[1], y_link, clamp[0], y_link)
    wire(sheet, "met1", clamp[0], top_cascode - 0.2, clamp[0], y_link)
    y_bar = y_cascode - 0.505
    sheet.box("poly", gates_b[0] - 0.25, y_bar - 0.165, gates_a[1] + 0.25, y_bar + 0.165)
    for x in gates_b + gates_a:
        sheet.box("poly", x - 0.25, y_cascode, x + 0.25, y_bar)
    poly_contact(sheet, 0, y_bar, metal=True)
    y_clamp = head(sheet, clamp_gate, y_cascode + 2, 0.5, metal=True)
    y_foot = y_cascode - 1.02
    for stripes in (cascode_b, cascode):
        wire(sheet, "met1", stripes[0], y_foot, stripes[2], y_foot)
        for x in (stripes[0], stripes[2]):
            wire(sheet, "met1", x, y_cascode + 0.2, x, y_foot)
    n_ring = ring(sheet, -3.31, y_cascode - 1.6, 4.79, n_top - TAP, False)
    wire(sheet, "li", clamp[1], y_cascode + 4, n_ring.right - 0.15, y_cascode + 4, CUT)
    rail(sheet, n_ring.left, n_ring.bottom, -1.6, n_ring.bottom + TAP)
    rail(sheet, 1.6, n_ring.bottom, n_ring.right, n_ring.bottom + TAP)
    sheet.box("nsdm", -3.035, y_cascode - 0.125, 4.515, top_cascode + 0.125)
    sheet.box("hvntm", -3.095, y_cascode - 0.185, 4.575, top_cascode + 0.185)
    sheet.box("hvi", p_ring.left - 0.33, n_ring.bottom - 0.185, p_ring.right + 0.33, p_ring.top + 0.33)

    # THIN PULL-DOWNS AND GATING
    # NMOS sources go up to the VSS tap and PMOS sources down to the VDD tap. The
    # gating's N and P devices share their gate poly across the gap between them.
    vss_tap = n_ring.bottom - 0.7 - TAP
    y_n = vss_tap - 4.5
    y_p = y_n - 2.3
    vdd_tap = y_p - 4.5 - TAP
    x_inv, x_nor, x_inn = -6.0, -4.77, -3.1
    pulldown_b, (gate_b,) = mos(sheet, -1.77, y_n, 4, 0.15, 1)
    pulldown, (gate,) = mos(sheet, 1.04, y_n, 4, 0.15, 1)
    inv_n, (gate_in,) = mos(sheet, x_inv, y_n, 0.5, 0.15, 1)
    nor_n, (gate_in_b, gate_hold) = mos(sheet, x_nor, y_n, 1, 0.15, 2)
    inn_n, (gate_inp,) = mos(sheet, x_inn, y_n, 2, 0.15, 1)
    inv_p, _ = mos(sheet, x_inv, y_p - 1, 1, 0.15, 1)
    nor_p, _ = mos(sheet, x_nor, y_p - 4, 4, 0.15, 2, bare=(1,))
    inn_p, _ = mos(sheet, x_inn, y_p - 4, 4, 0.15, 1)
    for x in (gate_in, gate_in_b, gate_hold, gate_inp):
        sheet.box("poly", x - 0.075, y_p, x + 0.075, y_n)
    for x in (pulldown_b[0], pulldown[1], inv_n[0], nor_n[0], nor_n[2], inn_n[0]):
        wire(sheet, "met1", x, y_n + 0.2, x, vss_tap + 0.145)
    for x in (inv_p[0], nor_p[2], inn_p[0]):
        wire(sheet, "met1", x, y_p - 0.2, x, vdd_tap + 0.145)
    for x in (pulldown_b[1], pulldown[0]):
        wire(sheet, "met1", x, y_n + 3.8, x, y_foot)
    tap(sheet, x_inv - 0.3, vss_tap, 2.1, vss_tap + TAP, False, metal=False)
    rail(sheet, x_inv - 0.3, vss_tap, -1.6, vss_tap + TAP)
    rail(sheet, 1.495, vss_tap, 2.1, vss_tap + TAP)
    wire(sheet, "met1", -2.5, vss_tap + 0.145, -2.5, n_ring.bottom + 0.145)
    tap(sheet, x_inv - 0.3, vdd_tap, x_inn + 1.03, vdd_tap + TAP, True)
    wire(sheet, "met1", x_inn + 1.03, vdd_tap + 0.145, 0, vdd_tap + 0.145, TAP)
    wire(sheet, "met1", 0, vdd_tap + 0.145, 0, y_bar)

    # GATING WIRES
    # Gate contacts sit in two rows; where a drain strap passes close by, the
    # contact's met1 is moved 0.2 um to the side clear of it.
    y_a, y_b = y_n - 0.32, y_p + 0.32
    y_inp, y_inn = y_n - 0.85, y_n - 1.35
    for x, shift in ((gate_in, -0.2), (gate_hold, 0.2)):
        poly_contact(sheet, x, y_a)
        wire(sheet, "li", x, y_a, x + shift, y_a, CUT)
        mcon(sheet, x + shift, y_a)
    poly_contact(sheet, gate_in_b, y_b)
    wire(sheet, "li", inv_n[1], y_b, gate_in_b, y_b, CUT)
    mcon(sheet, inv_n[1], y_b)
    wire(sheet, "met1", inv_n[1], y_n + 0.2, inv_n[1], y_p - 0.2)
    poly_contact(sheet, gate_inp, y_b)
    wire(sheet, "li", gate_inp - 0.2, y_b, gate_inp, y_b, CUT)
    mcon(sheet, gate_inp - 0.2, y_b)
    wire(sheet, "met1", gate_inp - 0.2, y_b, gate_inp - 0.2, y_inp)
    wire(sheet, "met1", nor_n[1], y_n + 0.2, nor_n[1], y_inp)
    wire(sheet, "met1", nor_p[0], y_p - 0.2, nor_p[0], y_inp)
    for x in (gate_inp - 0.2, nor_n[1], nor_p[0]):
        via(sheet, x, y_inp)
    wire(sheet, "met1", inn_n[1], y_n + 0.2, inn_n[1], y_p - 0.2)
    via(sheet, inn_n[1], y_inn)
    for x, y_track in ((gate_b, y_inp), (gate, y_inn)):
        lead(sheet, x, head(sheet, x, y_n, 0.15), x, y_track)
    wire(sheet, "met2", nor_p[0], y_inp, gate_b, y_inp, TRACK)
    wire(sheet, "met2", inn_n[1], y_inn, gate, y_inn, TRACK)
    sheet.box("nsdm", x_inv - 0.125, y_n - 0.125, 1.895, y_n + 4.125)
    sheet.box("psdm", x_inv - 0.125, y_p - 4.125, x_inn + 0.855, y_p + 0.125)
    sheet.box("nwell", x_inv - 0.5, vdd_tap - 0.2, x_inn + 1.23, y_p + 0.6)

    # PORTS
    sheet.label("met1", "VDDH", -1.0, p_ring.top - 0.145)
    sheet.label("met1", "IBN", ref[1], top_array - 1)
    sheet.label("met2", "OUT", 0, y_out)
    sheet.label("met1", "CLAMP", clamp_gate, y_clamp)
    sheet.label("met1", "VSS", -2.5, n_ring.bottom + 0.145)
    sheet.label("met1", "IN", gate_in - 0.2, y_a)
    sheet.label("met1", "HOLD", gate_hold + 0.2, y_a)
    sheet.label("met1", "VDD", -1.0, vdd_tap + 0.145)
    return sheet


# PASSIVES

def resistor(sheet, x, y, length):
    """res_high_po strip 0.35 um wide along x, centred on y; returns the centres of its end contacts."""
    sheet.box("poly", x - 2.08, y - 0.175, x + length + 2.08, y + 0.175)
    sheet.box("polyres", x, y - 0.175, x + length, y + 0.175)
    sheet.box("npc", x - 2.175, y - 0.27, x + length + 2.175, y + 0.27)
    ends = (x - 1.0, x + length + 1.0)
    for centre in ends:
        sheet.box("licon", centre - 1.0, y - 0.095, centre + 1.0, y + 0.095)
        sheet.box("li", centre - 1.08, y - 0.175, centre + 1.08, y + 0.175)
        sheet.cuts("mcon", centre - 1.0, y - 0.085, centre + 1.0, y + 0.085)
        sheet.box("met1", centre - 1.055, y - 0.125, centre + 1.055, y + 0.125)
    return ends


def mim(sheet, x, y, width, length):
    """cap_mim_m3_1 with capm from (x, y); the bottom plate's via3 strip is on the right."""
    sheet.box("capm", x, y, x + width, y + length)
    sheet.box("met3", x - 0.2, y - 0.2, x + width + 1.66, y + length + 0.2)
    sheet.cuts("via3", x + 0.4, y + 0.4, x + width - 0.4, y + length - 0.4, space=0.2, size=0.2)
    sheet.box("met4", x + 0.195, y + 0.195, x + width - 0.195, y + length - 0.195)
    sheet.cuts("via3", x + width + 1.3, y, x + width + 1.5, y + length, space=0.2, size=0.2)
    sheet.box("met4", x + width + 1.16, y - 0.14, x + width + 1.64, y + length + 0.14)


def resistor_array(sheet, x, y, order, chains, length=200, pitch=0.83):
    """Strips from y up, one for each chain named in order, between two dummy strips on VSS.
    chains gives each chain's first side (0 left, 1 right) and the nets of its named nodes,
    node 0 being its start; a chain turns at alternate ends. Neighbouring strips join in
    met1, strips further apart in met2 on a column of their chain's own. Every named node
    and dummy end leaves sideways and runs down beside the array in met1; returns them as
    (net, x, y) under the array."""
    names = ["dummy"] + order + ["dummy"]
    ends = [resistor(sheet, x, y + pitch * i, length) for i in range(len(names))]
    top = len(names) - 1
    leaving = [(0, 0, "VSS"), (0, 1, "VSS"), (top, 0, "VSS"), (top, 1, "VSS")]
    for column, (chain, (start, nets)) in enumerate(chains.items()):
        strips = [i for i, name in enumerate(names) if name == chain]
        for node in range(len(strips) + 1):
            side = (start + node) % 2
            joined = strips[max(node - 1, 0):node + 1]
            if node in nets:
                leaving.append((joined[0], side, nets[node]))
            if len(joined) < 2:
                continue
            centre = ends[joined[0]][side]
            low, high = (y + pitch * strip for strip in joined)
            if joined[1] == joined[0] + 1:
                sheet.box("met1", centre - 1.055, low - 0.125, centre + 1.055, high + 0.125)
                continue
            column_x = centre + (column - 0.5) * (1 if side else -1)
            via(sheet, column_x, low)
            via(sheet, column_x, high)
            wire(sheet, "met2", column_x, low, column_x, high, TRACK)
    sheet.box("psdm", x - 2.19, y - 0.285, x + length + 2.19, y + pitch * top + 0.285)
    sheet.box("rpm", x - 2.54, y - 0.375, x + length + 2.54, y + pitch * top + 0.375)

    # Exits: the lowest strip of a side takes the column nearest the array, so that no exit crosses another.
    foot = y - 1.0
    terminals = []
    for side in (0, 1):
        for i, (strip, _, net) in enumerate(sorted(exit for exit in leaving if exit[1] == side)):
            pad, level = ends[strip][side], y + pitch * strip
            column_x = pad + (1.6 + 0.7 * i) * (1 if side else -1)
            wire(sheet, "met1", pad, level, column_x, level)
            wire(sheet, "met1", column_x, level, column_x, foot)
            terminals.append((net, column_x, foot))
    return terminals


PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.7


def pnp_array(sheet, x, y):
    """The kit's PNP cell nine by nine from (x, y) in a guard ring on VSS: Q1 in the middle, the
    48 Q2 cells round it, and dummies in the outer ring, where the middle one at the top is Q3.
    Returns the emitter leads above the ring as (net, x, y), with the ring's VSS strap."""
    layout = sheet.layout
    if not layout.has_cell(PNP):
        kit = db.Layout()
        kit.read(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_pr/gds",
                              "sky130_fd_pr.gds"))
        layout.create_cell(PNP).copy_tree(kit.cell(PNP))
    cell = layout.cell(PNP).cell_index()
    size = 9 * PNP_PITCH
    centre = PNP_PITCH / 2
    holes, tap_holes = db.Region(), db.Region()
    for row in range(9):
        for column in range(9):
            left, bottom = x + PNP_PITCH * column, y + PNP_PITCH * row
            sheet.cell.insert(db.DCellInstArray(cell, db.DTrans(left, bottom)))
            holes.insert(db.DBox(left + 0.625, bottom + 0.625, left + 6.075, bottom + 6.075).to_itype(0.001))
            tap_holes.insert(db.DBox(left + 0.635, bottom + 0.635, left + 6.065, bottom + 6.065).to_itype(0.001))
            dummy = row in (0, 8) or column in (0, 8)
            if (row, column) == (8, 4):
                dummy = False
            # base on the collector in li; a dummy's emitter too
            sheet.box("li", left + 0.13, bottom + 3.2, left + (1.7 if dummy else 1.305), bottom + 3.5)
            if 0 < row < 8 and 0 < column < 8 and (row, column) != (4, 4):
                via(sheet, left + centre, bottom + centre)

    # The collectors' taps are merged into one grid, since abutting cells leave them 0.26 um apart.
    outline = db.DBox(x, y, x + size, y + size)
    sheet.region("tap", db.Region(outline.to_itype(0.001)) - tap_holes)
    sheet.region("li", db.Region(outline.enlarged(TAP - 0.06, TAP - 0.06).to_itype(0.001)) - holes)
    outer = ring(sheet, x, y, x + size, y + size, False, ("left", "right"))
    rail(sheet, x + 0.15, y + size, x + 1.15, y + size + TAP)

    # E2 rows and their two risers
    exit_y = y + size + TAP + 0.3
    for row in range(1, 8):
        level = y + PNP_PITCH * row + centre
        wire(sheet, "met2", x + centre, level, x + size - centre, level, TRACK)
    leads = [("VSS", x + 0.65, y + size + TAP / 2)]
    for column_x in (x + centre, x + size - centre):
        wire(sheet, "met2", column_x, y + PNP_PITCH + centre, column_x, exit_y, TRACK)
        via(sheet, column_x, exit_y)
        leads.append(("E2", column_x, exit_y))

    # E1 out between the middle columns, E3 straight up
    middle = y + 4 * PNP_PITCH + centre
    gap = x + 5 * PNP_PITCH
    wire(sheet, "met1", x + 4 * PNP_PITCH + centre, middle, gap, middle)
    wire(sheet, "met1", gap, middle, gap, exit_y)
    wire(sheet, "met1", x + 4 * PNP_PITCH + centre, y + 8 * PNP_PITCH + centre, x + 4 * PNP_PITCH + centre, exit_y)
    leads += [("E1", gap, exit_y), ("E3", x + 4 * PNP_PITCH + centre, exit_y)]
    return leads, outer


# ROWS AND BUSES

ROWS = {  # implant, n-type ring, body net
    "p5": ("psdm", True, "VDDH"), "n5": ("nsdm", False, "VSS"),
    "n18": ("nsdm", False, "VSS"), "p18": ("psdm", True, "VDD"), "p5v": ("psdm", True, "VDD")}


def device_row(sheet, kind, devices, x, y, foot=(), stand=True):
    """Devices side by side in one guard ring, diffusions from y up; gate leads go down, straps up.
    Where stand is set, a device of L = LONG or more stands upright, its length along y; those
    named in foot stand drain down, and their drain leaves with the gates."""
    implant, ntype, body = ROWS[kind]
    gates, straps = [], []
    left = x + 1.5
    height = 0
    for name, drain, gate, source, w, l, fingers in devices:
        if stand and l >= LONG:
            left += 0.5
            upper, lower, contact = upright(sheet, left, y, w, l, name in foot)
            if name in foot:
                straps.append((source, *upper))
                gates += [(drain, *lower), (gate, *contact)]
            else:
                straps += [(drain, *upper), (source, *lower)]
                gates.append((gate, *contact))
            left += w + 0.48 + 0.8
            height = max(height, l + 2 * SD)
            continue
        stripes, poly = mos(sheet, left, y, w / fingers, l, fingers)
        for i, stripe_x in enumerate(stripes):
            straps.append((drain if i % 2 else source, stripe_x, y + w / fingers - 0.2))
        for gate_x in poly:
            gates.append((gate, gate_x, head(sheet, gate_x, y, l, metal=True)))
        left = stripes[-1] + SD / 2 + 0.8
        height = max(height, w / fingers)
    sheet.box(implant, x + 1.375, y - 0.125, left - 0.675, y + height + 0.125)
    if kind == "n5":
        sheet.box("hvntm", x + 1.315, y - 0.185, left - 0.615, y + height + 0.185)
    top = y + height + 0.8
    outer = ring(sheet, x, y - 1.0, left, top, ntype)
    rail(sheet, x + 0.15, top, x + 1.15, top + TAP)
    straps.append((body, x + 0.65, top + TAP / 2))
    if kind in ("p5", "p18", "p5v"):
        sheet.box("nwell", outer.left - 0.33, outer.bottom - 0.33, outer.right + 0.33, outer.top + 0.33)
    if kind in ("p5", "n5", "p5v"):
        sheet.box("hvi", outer.left - 0.33, outer.bottom - 0.33, outer.right + 0.33, outer.top + 0.33)
    return gates, straps, outer


class Bus:
    """met2 tracks in channels, joined across channels by met3 spines. A draft pass gives one
    track to each net of a channel and places the spines; the final pass packs nets whose
    spans, spine included, lie apart onto one track."""

    def __init__(self, sheet, urgent=(), draft=None):
        self.sheet = sheet
        self.urgent = list(urgent)
        self.draft = draft
        self.tracks = {}
        self.leads = {}
        self.spans = []      # terminal x of each net, for each channel in order
        self.levels = {}     # channel of each track
        self.bounds = []     # bottom and top of each channel
        self.plan = {}       # spine x of each net, from the draft
        self.blocks = []     # left edge, bottom and top of areas that no spine may reach

    def order(self, nets):
        return sorted(nets, key=lambda net: self.urgent.index(net) if net in self.urgent else len(self.urgent))

    def slots(self, spans):
        """Track number of each net, nearest the row first, and the number of tracks."""
        nets = self.order(spans)
        if self.draft is None:
            return {net: i for i, net in enumerate(nets)}, len(nets)
        slots, used = {}, []
        for net in nets:
            xs = spans[net] + ([self.draft.plan[net]] if net in self.draft.plan else [])
            low, high = min(xs) - 0.5, max(xs) + 0.5
            slot = 0
            while slot < len(used) and any(left < high and low < right for left, right in used[slot]):
                slot += 1
            if slot == len(used):
                used.append([])
            used[slot].append((low, high))
            slots[net] = slot
        return slots, len(used)

    def height(self, spans):
        """Height of the next channel, from the draft's terminals where there is a draft."""
        if self.draft is not None:
            spans = self.draft.spans[len(self.spans)]
        return PITCH * self.slots(spans)[1]

    def channel(self, terminals, bottom, below=False):
        """Tracks from bottom up; the urgent nets take the tracks nearest the row."""
        spans = {}
        for net, x, *_ in terminals:
            spans.setdefault(net, []).append(x)
        slots, count = self.slots(spans)
        if below:
            slots = {net: count - 1 - slot for net, slot in slots.items()}
        heights = {net: bottom + PITCH / 2 + PITCH * slot for net, slot in slots.items()}
        for net, x, y, *layer in terminals:
            if layer:
                via(self.sheet, x, y)
                wire(self.sheet, "met2", x, y, x, heights[net], TRACK)
            else:
                wire(self.sheet, "met1", x, y, x, heights[net])
                via(self.sheet, x, heights[net])
            self.tracks.setdefault((net, heights[net]), []).append(x)
            self.levels[(net, heights[net])] = len(self.spans)
        self.spans.append(spans)
        self.bounds.append((bottom, bottom + PITCH * count))
        return bottom + PITCH * count

    def place(self, wanted, per_net):
        """Spine x of each net, as near the middle of its terminals as the spines already
        placed allow; two spines clash where they overlap in channels, not in microns."""
        def level(y):
            return sum(1 for _, top in self.bounds if top <= y) - 0.5

        taken = []
        blocks = [(left, level(bottom), level(top)) for left, bottom, top in self.blocks]
        for net, xs in sorted(wanted.items(), key=lambda item: -len(item[1])):
            levels = [self.levels[(net, y)] for y, _ in per_net[net]] + [level(y) for y in self.leads.get(net, [])]
            low, high = min(levels), max(levels)
            middle = round(xs[len(xs) // 2] / 0.7)
            for step in range(400):
                x = snap(0.7 * (middle + (step + 1) // 2 * (1 if step % 2 else -1)))
                if all(x < left - 0.5 or high < bottom or low > top for left, bottom, top in blocks) and all(
                        abs(x - other) > 0.65 or high < bottom or low > top for other, bottom, top in taken):
                    break
            self.plan[net] = x
            taken.append((x, low, high))

    def spines(self, ports):
        """A met3 spine for every net on more than one track; returns the spine x of each."""
        per_net = {}
        for (net, y), xs in self.tracks.items():
            per_net.setdefault(net, []).append((y, xs))
        wanted = {net: sorted(x for _, xs in tracks for x in xs) for net, tracks in per_net.items()
                  if len(tracks) > 1 or net in self.leads}
        if self.draft is None:
            self.place(wanted, per_net)
        else:
            self.plan = self.draft.plan
        spines = {net: self.plan[net] for net in wanted}
        for net, x in spines.items():
            heights = [y for y, _ in per_net[net]] + self.leads.get(net, [])
            wire(self.sheet, "met3", x, min(heights), x, max(heights), SPINE)
        for (net, y), xs in self.tracks.items():
            ends = xs + [spines[net]] if net in spines else xs
            wire(self.sheet, "met2", min(ends), y, max(ends), y, TRACK)
            if net in spines:
                via2(self.sheet, spines[net], y)
        for net in ports:
            if net in spines:
                self.sheet.label("met3", net, spines[net], per_net[net][0][0])
            else:
                ((y, xs),) = per_net[net]
                self.sheet.label("met2", net, min(xs), y)
        return spines


# DETECTOR

def detector(layout):
    draft = draw_detector(db.Layout(), None)[1]
    return draw_detector(layout, draft)[0]


def draw_detector(layout, draft):
    sheet = Sheet(layout, "detector")

    # DEVICES
    # Each entry is name, drain, gate, source, W, L and fingers. Dummies have
    # every terminal on the body net, so LVS drops them.
    thin_n = [
        ("M96", "RAIL_OK", "ROKB", "VSS", 0.42, 2, 1), ("M105", "ROKB", "RAIL_OK", "VSS", 0.42, 0.15, 1),
        ("M99", "RAIL_OK", "NX", "VSS", 0.42, 0.15, 1), ("M51", "PDB", "PD", "VSS", 0.42, 0.5, 1),
        ("M57", "NL2", "PDB", "VSS", 2, 0.15, 1), ("M55", "NL1", "PD", "VSS", 2, 0.15, 1)]
    thin_p = [("M104", "ROKB", "RAIL_OK", "VDD", 0.42, 0.15, 1), ("M50", "PDB", "PD", "VDD", 0.84, 0.5, 1),
              ("M100", "ND46", "NX", "VDD", 1, 0.15, 1)]
    n_logic = [  # HS and RAIL_OK, then GOOD's inverter, the tap switches, BAD, the CLAMP OR and the PD latch
        ("M81", "NV0", "NV0", "NV1", 0.42, 2, 1), ("M82", "NV1", "NV1", "HS", 0.42, 2, 1),
        ("M86", "HS", "HSB", "NH4", 0.42, 0.5, 1), ("M87", "HSB", "HS", "VSS", 0.42, 1, 1),
        ("M93", "GOODH", "HSB", "VSS", 0.42, 0.5, 1), ("M92", "GOODH", "CLAMP", "VSS", 0.42, 0.5, 1),
        ("M95", "GOODHB", "GOODH", "VSS", 0.42, 0.5, 1), ("M46", "ND46", "GOODH", "RAIL_OK", 1, 0.5, 1),
        ("M47", "RAIL_OK", "GOODHB", "VSS", 0.42, 0.5, 1), ("M98", "NX", "HS", "VSS", 0.42, 0.5, 1),
        ("M45", "ND", "NB", "VSS", 16, 2, 4), ("M84", "HS", "NB", "VSS", 12, 2, 3),
        ("M85", "NH4", "NB", "VSS", 8, 2, 2), ("M48", "NC", "NC", "VSS", 0.42, 1, 1),
        ("M42", "GOOD", "SENSE", "NC", 0.42, 1, 1), ("M127", "GOODB", "GOOD", "VSS", 0.42, 1, 1),
        ("M117", "VSEL", "GOOD", "RL", 0.42, 1, 1), ("M118", "VSEL", "GOODB", "RH", 0.42, 1, 1),
        ("M136", "VSF", "CLAMPB", "RF", 0.42, 1, 1), ("M137", "VSF", "CLAMP", "RH", 0.42, 1, 1),
        ("M39", "NN", "FAST_GOOD", "ND", 0.42, 0.5, 1), ("M44", "BAD", "GOOD", "NN", 0.42, 0.5, 1),
        ("M135", "ND", "CLAMPB", "VSS", 0.42, 0.5, 1),
        ("M63", "CLAMPB", "BAD", "VSS", 0.42, 0.5, 1), ("M65", "CLAMP", "CLAMPB", "VSS", 1, 0.5, 1),
        ("M62", "CLAMPB", "PDH", "VSS", 0.42, 0.5, 1), ("M103", "HS", "PDH", "VSS", 0.42, 0.5, 1),
        ("M56", "PDH", "VDD", "NL2", 2, 0.5, 1), ("M54", "PDHB", "VDD", "NL1", 2, 0.5, 1)]
    p_core = [("M97", "NX", "HS", "VDD", 0.42, 0.5, 1)]  # thick, in its own well on VDD
    p_logic = [  # the PD latch and CLAMP OR next to their NMOS, then BAD's NAND and GOOD's inverter
        ("M53", "PDH", "PDHB", "VDDH", 0.42, 2.5, 1), ("M52", "PDHB", "PDH", "VDDH", 0.42, 2.5, 1),
        ("M80", "NV0", "PDH", "VDDH", 0.42, 0.5, 1), ("M60", "NO", "PDH", "VDDH", 1, 0.5, 1),
        ("M61", "CLAMPB", "BAD", "NO", 1, 0.5, 1), ("M64", "CLAMP", "CLAMPB", "VDDH", 2, 0.5, 1),
        ("M43", "BAD", "GOOD", "VDDH", 0.42, 0.5, 1), ("M49", "BAD", "FAST_GOOD", "VDDH", 0.42, 0.5, 1),
        ("M41", "GOOD", "SENSE", "NG", 0.42, 0.5, 1), ("M40", "NG", "PBF", "VDDH", 33.6, 2, 1),
        ("M119", "GOODB", "GOOD", "VDDH", 0.42, 1, 1), ("M88", "HSB", "PBF", "VDDH", 11.76, 2, 1),
        ("M91", "GOODH", "HSB", "NG1", 0.84, 0.5, 1), ("M90", "NG1", "CLAMP", "VDDH", 0.84, 0.5, 1),
        ("M94", "GOODHB", "GOODH", "VDDH", 0.42, 0.5, 1)]
    n_bias = [  # the bias diode, PBF's unit and the start-up ties of RH and GOOD
        ("M1", "NB", "NB", "VSS", 3.9, 2, 1), ("M70", "PBF", "NB", "VSS", 3, 2, 1),
        ("M116", "RH", "STARTB", "VDD", 0.42, 1, 1), ("M128", "GOOD", "STARTB", "VSS", 0.42, 1, 1)]

    # Each pair runs D A B B A D in its own ring, the dummies with every terminal on the body.
    accurate = [("dummy", "VDDH", "VDDH", "VDDH", 2.5, 5, 1), ("M121a", "SENSE", "VDD", "NTA", 2.5, 5, 1),
                ("M122a", "NAD", "VSEL", "NTA", 2.5, 5, 1), ("M122b", "NAD", "VSEL", "NTA", 2.5, 5, 1),
                ("M121b", "SENSE", "VDD", "NTA", 2.5, 5, 1), ("dummy", "VDDH", "VDDH", "VDDH", 2.5, 5, 1)]
    accurate_load = [("M123", "NAD", "NAD", "VSS", 1, 4, 1), ("M124", "SENSE", "NAD", "VSS", 1, 4, 1)]
    fast = [("dummy", "VDDH", "VDDH", "VDDH", 5, 2.5, 1), ("M132a", "NFD", "VSF", "NTF", 5, 2.5, 1),
            ("M131a", "FAST", "VDD", "NTF", 5, 2.5, 1), ("M131b", "FAST", "VDD", "NTF", 5, 2.5, 1),
            ("M132b", "NFD", "VSF", "NTF", 5, 2.5, 1), ("dummy", "VDDH", "VDDH", "VDDH", 5, 2.5, 1)]
    fast_load = [  # with FAST's own pull-down and inverter, to keep FAST short
        ("M134", "FAST", "NFD", "VSS", 4, 2, 1), ("M34", "FAST", "PDH", "VSS", 0.42, 0.5, 1),
        ("M37", "FAST_GOOD", "FAST", "VSS", 0.42, 1, 1), ("M133", "NFD", "NFD", "VSS", 4, 2, 1)]
    p_bias = [  # FAST's inverter, the comparators' tails and the start-up
        ("M36", "FAST_GOOD", "FAST", "NF", 0.42, 0.5, 1), ("M35", "NF", "PBF", "VDDH", 1.68, 2, 1),
        ("M138", "NF2", "PBF", "VDDH", 6.72, 2, 1), ("M139", "NF", "PDH", "NF2", 0.42, 0.5, 1),
        ("M71", "PBF", "PBF", "VDDH", 0.42, 2, 1), ("M71b", "PBF", "PBF", "VDDH", 0.42, 2, 1),
        ("M120", "NTA", "PBF", "VDDH", 0.42, 2, 1),
        ("M125", "NTA", "PBF", "NW", 15.12, 2, 1),
        ("M15", "NW", "PDH", "VDDH", 2, 0.5, 1), ("M130", "NTF", "PBF", "NW", 201.6, 2, 24),
        ("M106", "STARTB", "START", "VDDH", 0.42, 1, 1), ("M5", "N1", "START", "VDDH", 0.42, 4, 1),
        ("M108", "NB", "START", "VDDH", 0.42, 8, 1)]

    # The mirror stacks on PB stand upright. M110, M111 and M112 run A B C C B A twice, so that
    # each stack's four segments share one centroid; M113 and M6 follow.
    stacks = {"M110": ("PB", 0.42), "M111": ("N1", 0.42), "M112": ("RH", 0.63), "M113": ("NB", 0.42)}

    def segment(stack, index, count):
        output, width = stacks[stack]
        drain = output if index == 0 else f"{stack}_{index}"
        source = "VDDH" if index == count - 1 else f"{stack}_{index + 1}"
        return (stack + "abcdefgh"[index], drain, "PB", source, width, 20, 1)

    p_dummy = ("dummy", "VDDH", "VDDH", "VDDH", 0.42, 20, 1)
    columns = [("M110", "M111", "M112")[i] for i in (0, 1, 2, 2, 1, 0) * 2]
    p_mirror = [p_dummy] + [segment(stack, columns[:i].count(stack), 4) for i, stack in enumerate(columns)]
    p_mirror += [segment("M113", i, 8) for i in range(8)]
    p_mirror += [("M6", "START", "PB", "VDDH", 0.42, 20, 1), p_dummy]
    n_dummy = ("dummy", "VSS", "VSS", "VSS", 10, 20, 1)
    n_pair = [n_dummy, ("M114a", "N1", "N1", "E1", 10, 20, 1), ("M115a", "PB", "N1", "R1T", 10, 20, 1),
              ("M115b", "PB", "N1", "R1T", 10, 20, 1), ("M114b", "N1", "N1", "E1", 10, 20, 1), n_dummy]
    n_long = [  # the HS reader's hysteresis leg and the start-up's own long devices
        ("M101", "HS", "NX", "NH5", 0.42, 20, 1), ("M102", "NH5", "NX", "VSS", 0.42, 20, 1),
        ("M107", "STARTB", "START", "VSS", 0.42, 8, 1)]
    foot = ("M101",)
    # The comparators' nodes carry nA and PDH rises through a long PMOS, so their wires are kept shortest.
    bus = Bus(sheet, ["FAST", "PDH", "CLAMP", "NFD", "NTF", "NW", "FAST_GOOD", "BAD", "CLAMPB", "PDHB",
                      "SENSE", "NAD", "NTA", "VSEL", "VSF", "GOOD", "GOODB", "GOODH", "GOODHB", "HS", "HSB"], draft)

    # DEVICE ROWS
    # Every row has its gate channel below it. Rings within 5 um of one height share a
    # strap channel above them, and a taller ring's channel lies above the lower one's.
    groups = (("logic", (("p5v", p_core), ("n18", thin_n), ("p18", thin_p), ("n5", n_logic), ("p5", p_logic),
                         ("n5", n_bias))),
              ("compare", (("p5", accurate), ("n5", accurate_load), ("p5", fast), ("n5", fast_load), ("p5", p_bias))),
              ("mirror", (("p5", p_mirror), ("n5", n_pair), ("n5", n_long))))
    rings, tops, y = {}, {}, 0.0
    for name, parts in groups:
        devices = [device for _, row in parts for device in row]
        gate_nets = [device[2] for device in devices] + [device[1] for device in devices if device[0] in foot]
        bottom = y + 0.6
        y = bottom + bus.height({net: [0.0] for net in gate_nets}) + 0.6 + TAP + 1.0
        x, gates, straps = 0.0, [], []
        for kind, row in parts:
            row_gates, row_straps, outer = device_row(sheet, kind, row, x, y, foot, kind in ("p5", "n5", "p5v"))
            gates += row_gates
            straps.append((outer.top, row_straps))
            x = outer.right + 2.5
            rings.setdefault(name, []).append(outer)
        bus.channel(gates, bottom, below=True)
        levels = {}
        for top, row_straps in straps:
            level = max(other for other, _ in straps if abs(other - top) < 5)
            levels.setdefault(level, []).extend(row_straps)
        y = 0.0
        for top in sorted(levels):
            y = bus.channel(levels[top], max(top + 0.6, y))
        tops[name] = y

    # PNP ARRAY
    # Right of the upper rows and over the logic row's channel, with its emitters rising
    # into the resistor's channel.
    right = max(outer.right for name in ("compare", "mirror") for outer in rings[name])
    emitters, pnp_ring = pnp_array(sheet, right + 3.0, tops["logic"] + 0.6 + TAP)
    bus.blocks.append((pnp_ring.left, pnp_ring.bottom, pnp_ring.top))

    # RESISTOR
    # The nine RP strips, which carry the delta VBE from R1T to E2, lie evenly among the 48 of
    # RH and RL, so that both share one centroid. R1T leaves on the left and E2 on the right,
    # next to the PNP array, and E3 leaves there too.
    order = []
    for index in range(9):
        order += ["RL"] * (int((index + 0.5) * 57 / 9) - len(order)) + ["RP"]
    order += ["RL"] * (57 - len(order))
    chains = {"RL": (1, {0: "RH", 3: "RF", 5: "RL", 48: "E3"}), "RP": (0, {0: "R1T", 9: "E2"})}
    bottom = max(y, pnp_ring.top) + 0.6
    y_array = bottom + bus.height({net: [0.0] for net in ("VSS", "RH", "RF", "RL", "E3", "R1T", "E2", "E1")}) + 1.0
    leads = resistor_array(sheet, RESISTOR_X, y_array, order, chains)
    bus.channel(leads + emitters, bottom, below=True)

    # MIM CAPACITORS
    # C3 (START over VSS), C18 (VDDH over HS) and C17 (VDDH over CLAMP) stand right of the
    # logic row, under the PNP array, and reach the spines in met4; the bottom plate's lead
    # rises over its capacitor. Every lead lies level with the logic row or its strap channel,
    # so that the draft places the spines for leads at the same levels as the final pass.
    caps, y_cap = [], bus.bounds[0][1] - 2.2
    for top_net, bottom_net, size in (("START", "VSS", 4), ("VDDH", "HS", 5.5), ("VDDH", "CLAMP", 7)):
        caps.append((top_net, bottom_net, size, y_cap))
        bus.leads.setdefault(top_net, []).append(y_cap + size / 2)
        bus.leads.setdefault(bottom_net, []).append(y_cap + size + 0.8)
        y_cap += size + 1.8
    spines = bus.spines(["VDDH", "VSS", "VDD", "PD", "CLAMP", "RAIL_OK"])
    x_cap = max(list(spines.values()) + [outer.right for outer in rings["logic"]]) + 2.0
    for top_net, bottom_net, size, y_cap in caps:
        mim(sheet, x_cap, y_cap, size, size)
        wire(sheet, "met4", spines[top_net], y_cap + size / 2, x_cap + 1, y_cap + size / 2, SPINE)
        via3(sheet, spines[top_net], y_cap + size / 2)
        strip = x_cap + size + 1.4
        wire(sheet, "met4", strip, y_cap + size, strip, y_cap + size + 0.8, SPINE)
        wire(sheet, "met4", spines[bottom_net], y_cap + size + 0.8, strip, y_cap + size + 0.8, SPINE)
        via3(sheet, spines[bottom_net], y_cap + size + 0.8)
    return sheet, bus


def main(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (level_shifter, detector):
        sheet = draw(layout)
        corner = sheet.cell.dbbox().p1
        sheet.cell.transform(db.DTrans(-corner.x, -corner.y))
        sheet.cell.write(str(folder / f"{sheet.cell.name}.gds"))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
