import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

SD = 0.29          # source/drain stripe with one contact column
CUT = 0.17         # licon and mcon
ENDCAP = 0.13
HEAD = 0.32        # gate contact centre beyond the diffusion edge
STRAP = 0.26       # met1 over a contact column
TRACK = 0.26       # met2
TAP = 0.29


class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x, y))

    def cuts(self, layer, x1, y1, x2, y2, space=0.19):
        """As many cuts as fit in the box, centred in it."""
        across = [max(1, int((high - low - CUT) / (CUT + space) + 1e-6) + 1) for low, high in ((x1, x2), (y1, y2))]
        start_x = snap((x1 + x2 - across[0] * CUT - (across[0] - 1) * space) / 2)
        start_y = snap((y1 + y2 - across[1] * CUT - (across[1] - 1) * space) / 2)
        for i in range(across[0]):
            for j in range(across[1]):
                x, y = start_x + i * (CUT + space), start_y + j * (CUT + space)
                self.box(layer, x, y, x + CUT, y + CUT)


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


def main(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (level_shifter,):
        sheet = draw(layout)
        corner = sheet.cell.dbbox().p1
        sheet.cell.transform(db.DTrans(-corner.x, -corner.y))
        sheet.cell.write(str(folder / f"{sheet.cell.name}.gds"))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
