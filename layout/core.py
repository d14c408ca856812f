"""Ullsift core layout"""
import sys
import os
import klayout.db as kdb

# ---------------------------------------------------------------------------
# layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# cut: (layer below, layer above, size, space, enclosure below, enclosure above)
# Enclosures are the larger of each rule's two values (m1.5, via.5a, m2.5,
# via2.5, via3.5), so that any cut array is legal on every side.
CUTS = {
    "mcon": ("li", "m1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("m1", "m2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("m2", "m3", 0.20, 0.20, 0.085, 0.065),
    "via3": ("m3", "m4", 0.20, 0.20, 0.09, 0.065),
}
METALS = ["li", "m1", "m2", "m3", "m4"]
GRID = 0.005

LY = kdb.Layout()
LY.dbu = 0.001


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, name, x1, y1, x2, y2):
    """One rectangle, corners snapped to the manufacturing grid."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(LY.layer(*LAYERS[name])).insert(kdb.DBox(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def label(cell, metal, x, y, text, half=0.07):
    """A port: text on the metal's label purpose and a small pin shape."""
    cell.shapes(LY.layer(*LABEL[metal])).insert(kdb.DText(text, kdb.DTrans(snap(x), snap(y))))
    cell.shapes(LY.layer(*PIN[metal])).insert(
        kdb.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def cut_array(cell, name, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred; at least one."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    ox = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    oy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def vias(cell, x1, y1, x2, y2, lo, hi):
    """Stack from metal lo up to metal hi over one box, each metal drawn on the box."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1):
        below, above = METALS[k], METALS[k + 1]
        cutname = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}[below]
        _, _, size, space, eb, ea = CUTS[cutname]
        e = max(eb, ea)
        cut_array(cell, cutname, x1 + e, y1 + e, x2 - e, y2 - e, size, space)
    for k in range(i0, i1 + 1):
        rect(cell, METALS[k], x1, y1, x2, y2)


def wire(cell, metal, pts, w):
    """A Manhattan path of width w through the points, as rectangles."""
    h = w / 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(cell, metal, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


# ---------------------------------------------------------------------------
# MOS with fingers

SD = 0.29        # source/drain strip between gates: licon 0.17 + 2 x 0.06 to the gate
HEAD = (0.15, 0.50)  # poly contact row, from the diffusion edge: licon 0.24 clear of p+ diff (licon.9)


def mos(cell, x0, y0, kind, w, l, fingers, lvt=False, merge=False):
    """Fingers side by side along x, gates vertical, width w along y.

    fingers: one letter a gate, 't' or 'b' for the contact row (top or bottom)
    that the gate reaches, '-' for an uncontacted gate (ends 0.13 um past the
    diffusion). Every source/drain strip is contacted up to metal 1.
    merge: one poly, li and met1 bar along each contact row (needed under
    l = 0.27, where separate heads would sit closer than the poly spacing).
    Returns a dict: sd = centres of the strips (x), heads = {row: [(x1, x2)]},
    box = diffusion box, rows = met1 y-extents of the two contact rows.
    """
    nf = len(fingers)
    pitch = l + SD
    xl = x0
    xr = x0 + SD + nf * pitch
    rect(cell, "diff", xl, y0, xr, y0 + w)
    sd = []
    for i in range(nf + 1):
        xa = x0 + i * pitch + (0.0 if i == 0 else 0.0)
        cx = xa + SD / 2
        sd.append(snap(cx))
        # licon column, 0.06 inside the diffusion in y, 0.06 clear of the gates
        cut_array(cell, "licon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06, 0.17, 0.17)
        rect(cell, "li", cx - 0.085, y0 - 0.02, cx + 0.085, y0 + w + 0.02)
        cut_array(cell, "mcon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06, 0.17, 0.19)
        rect(cell, "m1", cx - 0.13, y0, cx + 0.13, y0 + w)
    heads = {"t": [], "b": []}
    wide = max(l, 0.27)
    for i, f in enumerate(fingers):
        gx1 = x0 + SD + i * pitch
        gx2 = gx1 + l
        top = y0 + w + (HEAD[1] if f == "t" else 0.13)
        bot = y0 - (HEAD[1] if f == "b" else 0.13)
        rect(cell, "poly", gx1, bot, gx2, top)
        if f in "tb":
            cx = (gx1 + gx2) / 2
            hx1, hx2 = cx - wide / 2, cx + wide / 2
            if f == "t":
                hy1, hy2 = y0 + w + HEAD[0], y0 + w + HEAD[1]
            else:
                hy1, hy2 = y0 - HEAD[1], y0 - HEAD[0]
            rect(cell, "poly", hx1, hy1, hx2, hy2)
            cy = (hy1 + hy2) / 2
            cut_array(cell, "licon", hx1 + 0.05, cy - 0.085, hx2 - 0.05, cy + 0.085, 0.17, 0.17)
            # li and met1 pads on the contact row
            lx1, lx2 = min(hx1 - 0.03, cx - 0.185), max(hx2 + 0.03, cx + 0.185)
            if not merge:
                rect(cell, "li", lx1, cy - 0.085, lx2, cy + 0.085)
                cut_array(cell, "mcon", lx1 + 0.06, cy - 0.085, lx2 - 0.06, cy + 0.085, 0.17, 0.19)
                rect(cell, "m1", lx1, cy - 0.145, lx2, cy + 0.145)
            heads[f].append((snap(lx1), snap(lx2)))
    if merge:
        for f in "tb":
            if not heads[f]:
                continue
            x1, x2 = heads[f][0][0], heads[f][-1][1]
            if f == "t":
                hy1, hy2 = y0 + w + HEAD[0], y0 + w + HEAD[1]
            else:
                hy1, hy2 = y0 - HEAD[1], y0 - HEAD[0]
            cy = (hy1 + hy2) / 2
            rect(cell, "poly", x1 + 0.03, hy1, x2 - 0.03, hy2)
            rect(cell, "li", x1, cy - 0.085, x2, cy + 0.085)
            cut_array(cell, "mcon", x1 + 0.06, cy - 0.085, x2 - 0.06, cy + 0.085, 0.17, 0.19)
            rect(cell, "m1", x1, cy - 0.145, x2, cy + 0.145)
    # nitride poly cut over both contact rows
    for f, (a, b) in (("t", (y0 + w + HEAD[0] - 0.01, y0 + w + HEAD[1] + 0.1)),
                      ("b", (y0 - HEAD[1] - 0.1, y0 - HEAD[0] + 0.01))):
        if heads[f]:
            rect(cell, "npc", heads[f][0][0] - 0.1, a, heads[f][-1][1] + 0.1, b)
    imp = "nsdm" if kind == "n" else "psdm"
    rect(cell, imp, xl - 0.125, y0 - 0.125, xr + 0.125, y0 + w + 0.125)
    if lvt:
        rect(cell, "lvtn", xl - 0.18, y0 - 0.31, xr + 0.18, y0 + w + 0.31)
    rows = {"t": (snap(y0 + w + 0.18), snap(y0 + w + 0.47)),
            "b": (snap(y0 - 0.47), snap(y0 - 0.18))}
    return {"sd": sd, "heads": heads, "box": (xl, y0, xr, y0 + w), "rows": rows}


def mos_width(l, nf):
    return snap(SD + nf * (l + SD))


def gate_bar(cell, dev, row, which=None):
    """Join the contact heads of one row with a met1 bar; which = indices in that row."""
    hs = dev["heads"][row]
    if which is not None:
        hs = [hs[i] for i in which]
    y1, y2 = dev["rows"][row]
    rect(cell, "m1", hs[0][0], y1, hs[-1][1], y2)
    return (hs[0][0], y1, hs[-1][1], y2)


def strip_vias(cell, dev, cols, y1, y2):
    """via1 columns over y1..y2 on the chosen source/drain strips, with no metal 2 drawn."""
    for i in cols:
        x = dev["sd"][i]
        cut_array(cell, "via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)


def strap_multi(cell, dev, cols, y1, y2):
    """A metal 2 band over y1..y2 joining the chosen source/drain strips by via1 columns."""
    xs = [dev["sd"][i] for i in cols]
    strip_vias(cell, dev, cols, y1, y2)
    rect(cell, "m2", xs[0] - 0.16, y1, xs[-1] + 0.16, y2)
    return (xs[0] - 0.16, y1, xs[-1] + 0.16, y2)


# ---------------------------------------------------------------------------
# substrate and well ties

def tap(cell, x1, y1, x2, y2, kind, metal=True):
    """A tie strip: ptap (kind 'p', to the p substrate) or ntap ('n', in an n-well).

    Tap 0.12 around each licon, implant 0.125 around the tap; an ntap gets its
    n-well 0.18 around. Contacted to li, and up to metal 1 unless metal is False,
    which leaves metal 1 free to pass over it.
    """
    rect(cell, "tap", x1, y1, x2, y2)
    cut_array(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    rect(cell, "li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if metal:
        cut_array(cell, "mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.17, 0.19)
        rect(cell, "m1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def ring(cell, x1, y1, x2, y2, kind, t=0.41):
    """A guard ring of tap strips t wide, outer edge on the box."""
    tap(cell, x1, y1, x2, y1 + t, kind)
    tap(cell, x1, y2 - t, x2, y2, kind)
    tap(cell, x1, y1 + t, x1 + t, y2 - t, kind)
    tap(cell, x2 - t, y1 + t, x2, y2 - t, kind)

    # close the li and met1 corners, which each strip's inset leaves open
    for layer in ("li", "m1"):
        rect(cell, layer, x1 + 0.04, y1 + 0.04, x1 + t - 0.04, y2 - 0.04)
        rect(cell, layer, x2 - t + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)


# ---------------------------------------------------------------------------
# MIM capacitor (sky130_fd_pr__cap_mim_m3_1): capm top plate w x l over a met3
# bottom plate, top plate taken to met4 through via3

def mim(cell, x0, y0, w, l, bot_ext=(0, 0, 0, 0)):
    """capm from (x0, y0); met3 0.14 around it (plus bot_ext = left, bottom, right, top
    to reach a via); a via3 band along the top plate's middle row, met4 on the plate."""
    rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    bl, bb, br, bt = bot_ext
    bot = rect(cell, "m3", x0 - 0.14 - bl, y0 - 0.14 - bb, x0 + w + 0.14 + br, y0 + l + 0.14 + bt)
    # via3 over the whole plate (0.14 inside capm) keeps the top plate's resistance low
    cut_array(cell, "via3", x0 + 0.14, y0 + 0.14, x0 + w - 0.14, y0 + l - 0.14, 0.2, 0.6)
    top = rect(cell, "m4", x0 + 0.04, y0 + 0.04, x0 + w - 0.04, y0 + l - 0.04)
    return {"bot": bot, "top": top}


# ---------------------------------------------------------------------------
# P+ poly resistor (sky130_fd_pr__res_high_po): body marked by poly.res, whose
# length is the model's l; each head holds 0.19 x 2.0 um contact slots

RHEAD = 2.2      # head length outside the body: slot 2.0 + 0.1 each end


def res_hpo(cell, x0, y0, w, segs, ls, pitch=None, first="bottom"):
    """segs vertical segments of width w and body length ls, in series by li.

    Segment k at x0 + k*pitch; heads joined alternately at top and bottom.
    Returns the two end terminals' li/met1 boxes.
    """
    pitch = pitch or snap(w + 0.65)
    nslot = max(1, int((w - 0.16 + 0.35) / (0.19 + 0.35)))
    ends = []
    ytop = y0 + RHEAD + ls
    for k in range(segs):
        x = x0 + k * pitch
        rect(cell, "poly", x, y0, x + w, ytop + RHEAD)
        rect(cell, "polyres", x, y0 + RHEAD, x + w, ytop)
        for ya in (y0, ytop):
            # slots centred in the head
            span = nslot * 0.19 + (nslot - 1) * 0.35
            sx = x + (w - span) / 2
            for s in range(nslot):
                rect(cell, "licon", sx + s * 0.54, ya + 0.1, sx + s * 0.54 + 0.19, ya + 2.1)
            rect(cell, "li", x, ya + 0.02, x + w, ya + 2.18)
    # li joins between neighbouring heads, alternating
    for k in range(segs - 1):
        x = x0 + k * pitch
        ya = ytop if (k % 2 == 0) == (first == "bottom") else y0
        rect(cell, "li", x, ya + 0.6, x + pitch + w, ya + 1.6)
    # terminals: first segment's free head and last segment's free head, to met1
    def term(k, ya):
        x = x0 + k * pitch
        cut_array(cell, "mcon", x, ya + 0.1, x + w, ya + 2.1, 0.17, 0.19)
        return rect(cell, "m1", x - 0.03 if w < 0.3 else x, ya + 0.04, x + w + (0.03 if w < 0.3 else 0), ya + 2.16)
    a = term(0, y0 if first == "bottom" else ytop)
    # segment k meets k+1 at the top when k is even (first head at the bottom)
    lastfree_bottom = ((segs - 1) % 2 == 1) == (first == "bottom")
    b = term(segs - 1, y0 if lastfree_bottom else ytop)
    xr = x0 + (segs - 1) * pitch + w
    rect(cell, "rpm", x0 - 0.2 - 0.46, y0 - 0.2, xr + 0.2 + 0.46, ytop + RHEAD + 0.2)
    rect(cell, "psdm", x0 - 0.11, y0 - 0.11, xr + 0.11, ytop + RHEAD + 0.11)
    rect(cell, "npc", x0 - 0.095, y0 - 0.095, xr + 0.095, ytop + RHEAD + 0.095)
    return {"a": a, "b": b, "box": (x0, y0, xr, ytop + RHEAD)}


# ---------------------------------------------------------------------------
# OTA

OTA_WIDTH = 138.4
CX = OTA_WIDTH / 2


def ota_mirror(x):
    return snap(2 * CX - x)


def ota_pin(cell, name, x1, y1, x2, y2, lx, ly):
    rect(cell, "m3", x1, y1, x2, y2)
    label(cell, "m3", lx, ly, name)


def ota_rail(cell, y1, y2, name):
    rect(cell, "m1", 0, y1, OTA_WIDTH, y2)
    vias(cell, 0.2, y1, OTA_WIDTH - 0.2, y2, "m1", "m2")
    rect(cell, "m2", 0, y1, OTA_WIDTH, y2)
    label(cell, "m2", 1.0, (y1 + y2) / 2, name)


def ota_unit_fingers(pattern, top, bottom):
    """Two fingers a unit; letters of the pattern name the device of each unit."""
    out = ""
    for c in pattern:
        out += (top if c == "A" else bottom) * 2
    return out


def draw_ota():
    cell = LY.create_cell("ota")

    # set out the rows from the bottom
    y6 = 3.4                          # second-stage NMOS row
    ytap_inner = y6 + 16.2            # ptap strip between the NMOS rows
    y34 = y6 + 17.2                   # first-stage loads
    w34 = 7.5
    ring_n_top = y34 + w34 + 1.71
    yvcm = ring_n_top + 0.5           # vcm1 line on metal 1
    ring_p_bot = yvcm + 1.4
    yp = ring_p_bot + 0.41 + 1.3      # input pair
    ring_p_top = yp + 15 + 1.71
    yt = ring_p_top + 1.5             # tail and reference
    y7 = yt + 15 + 1.6                # PMOS current sources
    height = snap(y7 + 15 + 2.6)

    # set out the columns as distances from the axis
    ring_n = 23.0                     # NMOS ring, wide enough for the first-stage trunks
    wp = mos_width(1.0, 26)
    ring_p = snap(wp / 2 + 2.245)     # pair ring
    x_in = 20.2                       # input verticals
    x_first = 21.7                    # first-stage output trunks
    wt = mos_width(2.0, 12)
    wr = mos_width(2.0, 2)
    edge_t = snap(wr / 2 + 0.8 + wt)  # tail row

    # The vdd strap and the output trunk above it run over the tail's outer finger,
    # so that the Miller capacitor can start at the tail row's edge and the OTA
    # stays within the trim DAC's width. The strap is wide metal and keeps 0.325 um
    # from the tail-node band.
    strap = (snap(edge_t - 1.95), snap(edge_t + 0.965))
    trunk = (snap(edge_t - 1.95), edge_t)

    # draw the supply rails
    ota_rail(cell, 0, 2.0, "vss")
    ota_rail(cell, height - 2.0, height, "vdd")

    # ------------------------------------------------------------------
    # ring the NMOS group with ptap on the vss rail
    ring(cell, CX - ring_n, 0.3, CX + ring_n, ring_n_top, "p")

    # place xm6a (A) and xm6b (B) as ABBA ABBA in two-finger units
    w6 = mos_width(1.0, 16)
    x6 = snap(CX - w6 / 2)
    m6 = mos(cell, x6, y6, "n", 15, 1.0, ota_unit_fingers("ABBAABBA", "t", "b"), lvt=True)
    a_drain = [1, 7, 9, 15]
    b_drain = [3, 5, 11, 13]
    sources = list(range(0, 17, 2))
    strip_vias(cell, m6, sources, y6 + 0.4, y6 + 4.4)
    rect(cell, "m2", x6 - 0.2, 1.0, x6 + w6 + 0.2, y6 + 4.4)
    outp6 = strap_multi(cell, m6, a_drain, y6 + 10.4, y6 + 14.4)
    outn6 = strap_multi(cell, m6, b_drain, y6 + 5.4, y6 + 9.4)
    gate_a6 = gate_bar(cell, m6, "t")
    gate_b6 = gate_bar(cell, m6, "b")

    # place the replica xm6r beside them
    x6r = snap(x6 + w6 + 1.0)
    m6r = mos(cell, x6r, y6 + 0.5, "n", 15, 1.0, "t", lvt=True)
    strip_vias(cell, m6r, [0], y6 + 0.6, y6 + 2.2)
    rect(cell, "m2", x6 + w6, y6 + 0.6, m6r["sd"][0] + 0.16, y6 + 2.2)
    gate_6r = gate_bar(cell, m6r, "t")
    xs = m6r["sd"][1]
    vias(cell, xs - 0.25, y6 + 3.4, xs + 0.25, y6 + 4.6, "m1", "m3")

    # tie the substrate between the NMOS rows
    tap(cell, CX - ring_n + 0.41, ytap_inner, CX + 9.5, ytap_inner + 0.41, "p")
    for layer in ("li", "m1"):
        rect(cell, layer, CX - ring_n + 0.04, ytap_inner + 0.04, CX - ring_n + 1.0, ytap_inner + 0.37)

    # place the loads xm3 (A) and xm4 (B) as ABBAABBA, one finger a letter
    w34x = mos_width(1.0, 8)
    x34 = snap(CX - w34x / 2)
    m34 = mos(cell, x34, y34, "n", w34, 1.0, "t" * 8, lvt=True)
    for i in (1, 3, 5, 7):
        x = m34["sd"][i]
        rect(cell, "m1", x - 0.13, ytap_inner + 0.2, x + 0.13, y34 + 0.1)
    band_a34 = (y34 + 4.0, y34 + 7.0)
    band_b34 = (y34 + 0.5, y34 + 3.5)
    strip_vias(cell, m34, [0, 4, 8], *band_a34)
    strip_vias(cell, m34, [2, 6], *band_b34)
    gate34 = gate_bar(cell, m34, "t")

    # join the load gates to the replica gate
    xg = gate_6r[2] - 0.2
    rect(cell, "m1", gate34[0], gate34[1], xg + 0.2, gate34[3])
    rect(cell, "m1", xg - 0.2, gate_6r[1], xg + 0.2, gate34[3])

    # hop over the ring to the vcm1 line
    vias(cell, CX - 1.6, gate34[1], CX - 0.8, gate34[3] + 0.3, "m1", "m2")
    rect(cell, "m2", CX - 1.6, gate34[1], CX - 0.8, yvcm + 0.6)
    vias(cell, CX - 1.6, yvcm, CX - 0.8, yvcm + 0.6, "m1", "m2")

    # ------------------------------------------------------------------
    # draw one n-well from the input pair up to the vdd rail
    rect(cell, "nwell", CX - edge_t - 1.355, ring_p_bot - 0.3, CX + edge_t + 1.355, height - 0.2)
    tap(cell, CX - edge_t - 0.955, height - 1.7, CX + edge_t + 0.955, height - 0.3, "n")
    for side in (-1, 1):
        xa, xb = sorted((CX + side * (edge_t + 0.555), CX + side * (edge_t + 0.965)))
        tap(cell, xa, yp + 12.5, xb, height - 1.7, "n")
        rect(cell, "m1", xa + 0.04, height - 2.0, xb - 0.04, height - 1.0)
        rect(cell, "li", xa + 0.04, height - 2.0, xb - 0.04, height - 1.5)
        vias(cell, xa + 0.04, yp + 12.5, xb - 0.04, yt + 14.5, "m1", "m2")

    # place the input pair as ABBAABBAABBA with a dummy finger at each end
    xp = snap(CX - wp / 2)
    fingers = "t" + ota_unit_fingers("ABBAABBAABBA", "t", "b") + "t"
    mp = mos(cell, xp, yp, "p", 15, 1.0, fingers, lvt=True)
    ring(cell, CX - ring_p, ring_p_bot, CX + ring_p, ring_p_top, "n")
    da = [2, 8, 10, 16, 18, 24]
    db = [4, 6, 12, 14, 20, 22]
    tail = [0] + list(range(1, 26, 2)) + [26]
    strip_vias(cell, mp, da, yp + 5.5, yp + 9.5)
    strip_vias(cell, mp, db, yp + 0.5, yp + 4.5)
    tailp = strap_multi(cell, mp, tail, yp + 10.5, yp + 14.5)
    heads = mp["heads"]["t"]
    gate_inp = gate_bar(cell, mp, "t", list(range(1, len(heads) - 1)))
    gate_inn = gate_bar(cell, mp, "b")

    # tie the dummy gates to their outer strips
    rows = mp["rows"]["t"]
    for k, strip in ((0, 0), (-1, -1)):
        x = mp["sd"][strip]
        hx1, hx2 = heads[k]
        rect(cell, "m1", x - 0.13, yp + 14.9, x + 0.13, rows[1])
        rect(cell, "m1", min(x - 0.13, hx1), rows[0], max(x + 0.13, hx2), rows[1])

    # tie the ring to the vdd bars
    for side in (-1, 1):
        xa = CX + side * ring_p
        xb = CX + side * (ring_p - 0.41)
        vias(cell, min(xa, xb) + 0.04, yp + 12.5, max(xa, xb) - 0.04, yp + 14.5, "m1", "m2")
        rect(cell, "m2", CX + side * strap[1], yp + 12.5, xb, yp + 14.5)

    # place xmtail in two halves of twelve fingers around xmref
    xr = snap(CX - wr / 2)
    xtl = snap(xr - 0.8 - wt)
    xtr = snap(xr + wr + 0.8)
    tl = mos(cell, xtl, yt, "p", 15, 2.0, "b" * 12, lvt=True)
    tr = mos(cell, xtr, yt, "p", 15, 2.0, "b" * 12, lvt=True)
    mr = mos(cell, xr, yt, "p", 7.5, 2.0, "bb", lvt=True)
    odd = list(range(1, 12, 2))
    even = list(range(0, 13, 2))
    for dev in (tl, tr):
        strip_vias(cell, dev, odd, yt + 0.5, yt + 4.5)
        strip_vias(cell, dev, even, yt + 5.2, yt + 14.5)
    strip_vias(cell, mr, [0, 2], yt + 5.2, yt + 7.4)
    rect(cell, "m2", tl["sd"][1] - 0.16, yt + 0.5, tr["sd"][11] + 0.16, yt + 4.5)
    rect(cell, "m2", CX - strap[1], yt + 5.2, CX + strap[1], yt + 14.5)
    y1, y2 = tl["rows"]["b"]
    rect(cell, "m1", tl["heads"]["b"][0][0], y1, tr["heads"]["b"][-1][1], y2)
    xm = mr["sd"][1]
    rect(cell, "m1", xm - 0.13, y1, xm + 0.13, yt + 0.1)

    # bring vdd down beside the tail row
    for side in (-1, 1):
        xa, xb = sorted((CX + side * strap[0], CX + side * strap[1]))
        rect(cell, "m2", xa, yp + 12.5, xb, height)

    # join the tail node of both rows
    for side in (-1, 1):
        rect(cell, "m2", CX + side * 5 - 0.5, yp + 10.5, CX + side * 5 + 0.5, yt + 4.5)

    # run iota down the middle to its pin
    vias(cell, CX - 0.4, y1 - 0.5, CX + 0.4, y2, "m1", "m3")
    rect(cell, "m1", CX - 0.4, y1 - 0.5, CX + 0.4, y2)
    rect(cell, "m3", CX - 0.3, 0, CX + 0.3, y2)
    ota_pin(cell, "iota", CX - 0.3, 0, CX + 0.3, 1.2, CX, 0.6)

    # place xm7a (A) and xm7b (B) under the vdd rail
    w7 = mos_width(0.5, 16)
    x7 = snap(CX - w7 / 2)
    m7 = mos(cell, x7, y7, "p", 15, 0.5, ota_unit_fingers("ABBAABBA", "b", "b"), lvt=True)
    for i in sources:
        x = m7["sd"][i]
        rect(cell, "m1", x - 0.13, y7 + 14.9, x + 0.13, height - 1.0)
    outp7 = strap_multi(cell, m7, a_drain, y7 + 8.0, y7 + 14.0)
    outn7 = strap_multi(cell, m7, b_drain, y7 + 1.0, y7 + 7.0)
    gate7 = gate_bar(cell, m7, "b")

    # well ties beside the current sources, so that no p+ diffusion is 15 um from one
    w7r = mos_width(0.5, 1)
    x7r = snap(x7 + w7 + 1.0)
    for xa in (x7 - 1.435, x7r + w7r + 0.6):
        tap(cell, xa, y7 + 0.3, xa + 0.41, height - 1.7, "n")
        rect(cell, "m1", xa + 0.04, height - 2.0, xa + 0.37, height - 1.0)
        rect(cell, "li", xa + 0.04, height - 2.0, xa + 0.37, height - 1.5)

    # take vctl up to its pin
    xv = snap(x7 - 3.035)
    rect(cell, "m1", xv - 0.4, gate7[1], gate7[0], gate7[3])
    vias(cell, xv - 0.4, gate7[1] - 0.5, xv + 0.4, gate7[3], "m1", "m3")
    rect(cell, "m3", xv - 0.3, gate7[1] - 0.5, xv + 0.3, height)
    ota_pin(cell, "vctl", xv - 0.3, height - 1.2, xv + 0.3, height, xv, height - 0.6)

    # place the replica xm7r beside them
    m7r = mos(cell, x7r, y7, "p", 15, 0.5, "b", lvt=True)
    x = m7r["sd"][0]
    rect(cell, "m1", x - 0.13, y7 + 14.9, x + 0.13, height - 1.0)
    gate7r = gate_bar(cell, m7r, "b")

    # take the replica gate to the vbref pin
    xb = CX + 19.5
    vias(cell, gate7r[0], gate7r[1] - 0.5, gate7r[2], gate7r[3], "m1", "m3")
    rect(cell, "m3", gate7r[0], gate7r[1] - 0.5, xb + 0.3, gate7r[1] + 0.1)
    rect(cell, "m3", xb - 0.3, gate7r[1] - 0.5, xb + 0.3, height)
    ota_pin(cell, "vbref", xb - 0.3, height - 1.2, xb + 0.3, height, xb, height - 0.6)

    # join the replica drains as vrep and take it to its pin, clear of the out1b trunk
    xrep = CX + 24.5
    xm = m7r["sd"][1]
    strip_vias(cell, m7r, [1], y7 + 0.5, y7 + 2.0)
    rect(cell, "m2", xm - 0.16, y7 + 0.5, xrep + 0.3, y7 + 2.0)
    vias(cell, xrep - 0.3, y7 + 0.5, xrep + 0.3, y7 + 2.0, "m2", "m3")
    rect(cell, "m3", xrep - 0.3, yt + 9.5, xrep + 0.3, height)
    vias(cell, xrep - 0.35, yt + 9.5, xrep + 0.35, yt + 10.5, "m3", "m4")
    rect(cell, "m4", xrep - 0.35, y6 + 10.5, xrep + 0.35, yt + 10.5)
    rect(cell, "m3", xs - 0.3, y6 + 3.4, xs + 0.3, y6 + 11.5)
    vias(cell, xs - 0.35, y6 + 10.5, xs + 0.35, y6 + 11.5, "m3", "m4")
    rect(cell, "m4", xs - 0.35, y6 + 10.5, xrep + 0.35, y6 + 11.5)
    ota_pin(cell, "vrep", xrep - 0.3, height - 1.2, xrep + 0.3, height, xrep, height - 0.6)

    # ------------------------------------------------------------------
    # carry the outputs on metal 4 trunks to the top pins
    for side, band6, band7, name in ((-1, outp6, outp7, "outp"), (1, outn6, outn7, "outn")):
        xt1, xt2 = sorted((CX + side * trunk[0], CX + side * trunk[1]))
        for band in (band6, band7):
            if side < 0:
                bx1, bx2 = band[0], band[0] + 1.6
            else:
                bx1, bx2 = band[2] - 1.6, band[2]
            vias(cell, bx1, band[1], bx2, band[3], "m2", "m4")
            rect(cell, "m4", min(bx1, xt1), band[1], max(bx2, xt2), band[3])
        rect(cell, "m4", xt1, band6[1], xt2, height - 1.6)
        xc = (xt1 + xt2) / 2
        vias(cell, xc - 0.3, height - 2.8, xc + 0.3, height - 1.6, "m3", "m4")
        ota_pin(cell, name, xc - 0.3, height - 2.8, xc + 0.3, height, xc, height - 0.6)

    # ------------------------------------------------------------------
    # collect the first-stage outputs on metal 2 trunks
    for side, name in ((-1, "out1a"), (1, "out1b")):
        xc = CX + side * x_first
        xt1, xt2 = xc - 0.5, xc + 0.5
        if side < 0:
            band_y = (yp + 5.5, yp + 9.5)
            rect(cell, "m2", xt1, band_y[0], mp["sd"][24] + 0.16, band_y[1])
            rect(cell, "m2", xt1, band_a34[0], m34["sd"][8] + 0.16, band_a34[1])
            rect(cell, "m1", xt1, gate_a6[1], gate_a6[0], gate_a6[3])
            ylow = gate_a6[1]
            vias(cell, xt1, ylow - 0.3, xt2, gate_a6[3], "m1", "m3")
            rect(cell, "m1", xt1, ylow - 0.3, xt2, gate_a6[3])
        else:
            band_y = (yp + 0.5, yp + 4.5)
            rect(cell, "m2", mp["sd"][4] - 0.16, band_y[0], xt2, band_y[1])
            rect(cell, "m2", m34["sd"][2] - 0.16, band_b34[0], xt2, band_b34[1])
            rect(cell, "m1", gate_b6[2], gate_b6[1], xt2, gate_b6[3])
            ylow = gate_b6[1] - 0.3
            vias(cell, xt1, ylow, xt2, gate_b6[3], "m1", "m3")
            rect(cell, "m1", xt1, ylow, xt2, gate_b6[3])
        rect(cell, "m2", xt1, ylow, xt2, band_y[1])
        rect(cell, "m3", xc - 0.3, 0, xc + 0.3, ylow + 0.5)
        ota_pin(cell, name, xc - 0.3, 0, xc + 0.3, 1.2, xc, 0.6)

    # ------------------------------------------------------------------
    # Take the inputs out to the side pins on metal 3. Each vertical runs the full
    # height between the two gate bars, the unused end as a stub, so that both
    # summing nodes pass the same neighbours in mirror image. With the verticals
    # cut at the exit, inp had 1.2 fF more to vdd than inn, which set the supply
    # rejection near 72 dB.
    yin = yp + 3.0
    span = ((gate_inn[1] - 0.4 + gate_inn[3]) / 2, (gate_inp[1] + gate_inp[3] + 0.4) / 2)
    for side, gate, name in ((-1, gate_inp, "inp"), (1, gate_inn, "inn")):
        xg = CX + side * 3.0
        if side < 0:
            gy1, gy2 = gate[1], gate[3] + 0.4
        else:
            gy1, gy2 = gate[1] - 0.4, gate[3]
        vias(cell, xg - 0.4, gy1, xg + 0.4, gy2, "m1", "m3")
        xj = CX + side * x_in
        ym = (gy1 + gy2) / 2
        wire(cell, "m3", [(xg, ym), (xj, ym)], 0.6)
        wire(cell, "m3", [(xj, span[0]), (xj, span[1])], 0.6)
        xe = 0.0 if side < 0 else OTA_WIDTH
        rect(cell, "m3", xe, yin - 0.3, xj, yin + 0.3)
        ota_pin(cell, name, min(xe, xe - side * 1.2), yin - 0.3, max(xe, xe - side * 1.2), yin + 0.3,
                xe - side * 0.3, yin)

    # ------------------------------------------------------------------
    # draw the passives of both sides and the vcm1 line between their sense resistors
    for side in (-1, 1):
        reach = ota_passives(cell, side, yp, yin, yvcm, height, x_first, trunk)
    rect(cell, "m1", CX - reach, yvcm, CX + reach, yvcm + 0.6)

    return cell


def ota_passives(cell, side, yp, yin, yvcm, height, first, trunk):
    """Miller cap, nulling resistor, sense resistor and bypass cap of one side.

    first (the first-stage trunk's centre) and trunk (the output trunk's edges) are
    distances from the axis. Returns the vcm1 line's half length.
    """
    def x_(x):
        return x if side < 0 else ota_mirror(x)

    def box(x1, y1, x2, y2):
        a, b = sorted((x_(x1), x_(x2)))
        return a, y1, b, y2

    xtrunk = CX + side * first

    # place the Miller capacitor with its bottom plate under the output trunk
    wc = 37.3
    cap_in = snap(trunk[1] + 0.555)
    xc1 = snap(CX - cap_in - wc)
    yc1 = height - 2.5 - wc
    ext = snap(cap_in - 0.14 - trunk[0])
    if side < 0:
        mim(cell, xc1, yc1, wc, wc, (0, 0, ext, 0))
    else:
        mim(cell, ota_mirror(xc1 + wc), yc1, wc, wc, (ext, 0, 0, 0))
    vias(cell, *box(CX - trunk[1], yc1 + 1.0, CX - trunk[1] + 1.0, yc1 + wc - 1.0), "m3", "m4")

    # place the nulling resistor between the first-stage output and the top plate
    wz = 1.41
    xz = snap(CX - cap_in - 3.0 - wz)
    yz = yp + 3.0
    if side < 0:
        rz = res_hpo(cell, xz, yz, wz, 1, 0.88)
    else:
        rz = res_hpo(cell, ota_mirror(xz + wz), yz, wz, 1, 0.88)
    a, b = rz["a"], rz["b"]
    vias(cell, a[0], a[1] + 0.2, a[2], a[3] - 0.2, "m1", "m2")
    rect(cell, "m2", min(a[0], xtrunk - 0.5), a[1] + 0.2, max(a[2], xtrunk + 0.5), a[3] - 0.2)
    vias(cell, b[0], b[1] + 0.2, b[2], b[3] - 0.2, "m1", "m4")
    rect(cell, "m4", b[0], b[1] + 0.2, b[2], yc1 + 1.0)

    # place the bypass capacitor clear of the output trunk, the sense resistor beyond it
    wb = 11.03
    xb1 = snap(CX - trunk[1] - 2.7 - wb)
    yb1 = 14.0
    yr = 4.0
    segs, ls = 10, 21.5
    span = 9 * 1.0 + 0.35
    xr = snap(xb1 - 2.65 - span)

    # place the sense resistor as ten segments, both ends at the top
    if side < 0:
        r = res_hpo(cell, xr, yr, 0.35, segs, ls, first="top")
        outer, inner = r["a"], r["b"]
    else:
        r = res_hpo(cell, ota_mirror(xr + span), yr, 0.35, segs, ls, first="top")
        outer, inner = r["b"], r["a"]
    ytop = yr + RHEAD + ls
    ybr = ytop + 0.4
    vias(cell, outer[0], ybr - 0.4, outer[2], ybr + 0.4, "m1", "m3")
    rect(cell, "m1", inner[0], inner[1], inner[2], yvcm + 0.6)

    # place the bypass capacitor
    if side < 0:
        bypass = mim(cell, xb1, yb1, wb, wb, (0, 0, 0, 3.0))
    else:
        bypass = mim(cell, ota_mirror(xb1 + wb), yb1, wb, wb, (0, 0, 0, 3.0))
    # branch the first-stage output to the resistor and the bypass cap
    rect(cell, "m3", *box(xr - 0.03, ybr - 0.4, CX - first + 0.5, ybr + 0.4))
    vias(cell, *box(CX - first - 0.5, ybr - 0.4, CX - first + 0.5, ybr + 0.4), "m2", "m3")
    # take the top plate down to the vcm1 line
    t = bypass["top"]
    xm = (t[0] + t[2]) / 2
    rect(cell, "m4", xm - 0.5, t[3] - 0.5, xm + 0.5, yvcm + 0.6)
    vias(cell, xm - 0.5, yvcm, xm + 0.5, yvcm + 0.6, "m1", "m4")
    return snap(CX - xr - 8.5)


# ---------------------------------------------------------------------------
# CMFB and its bootstrapped switches

TRACK_PITCH = 0.5        # m2 track pitch in a routing channel
COLUMN = 0.4       # m3 column width


def cmfb_via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def cmfb_via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def cmfb_column(cell, x, y1, y2):
    return rect(cell, "m3", x - COLUMN / 2, y1, x + COLUMN / 2, y2)


def cmfb_track(cell, y, xs):
    return rect(cell, "m2", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)


def cmfb_rail(cell, x1, y1, x2, y2):
    """m1 and m2 in one box, joined by a via1 array."""
    vias(cell, x1, y1, x2, y2, "m1", "m2")


def cmfb_route(cell, pins, tracks, columns, rails):
    """Join device pins to channel tracks, tracks to m3 columns.

    pins: (net, x, y_from, direction) m1 stubs leaving a device up (+1) or down (-1).
    tracks: {net: y} for the channel; columns: {net: x}; rails: {net: y_edge} for
    nets that run straight on m1 into a supply strip.
    """
    used = {}
    for net, x, y0, d in pins:
        if net in rails:
            y1 = rails[net]
        elif net in tracks:
            y1 = tracks[net] + d * 0.16
            cmfb_via1(cell, x, tracks[net])
            used.setdefault(net, []).append(x)
        else:
            continue
        rect(cell, "m1", x - 0.13, y0, x + 0.13, y1)
    for net, xs in used.items():
        if net in columns:
            xs = xs + [columns[net]]
            cmfb_via2(cell, columns[net], tracks[net])
        cmfb_track(cell, tracks[net], xs)
    for net in tracks:
        if net not in used and net in columns:
            cmfb_via2(cell, columns[net], tracks[net])


def cmfb_devices(cell, row, y0, kind, gate):
    """Devices along x, each with one gate net on contact row gate ('b' or 't').

    row: list of (x0, w, l, fingers, strip nets, gate nets, lvt). Returns the
    strip pins, the gate pins and the diffusion boxes.
    """
    strips, gates, boxes = [], [], []
    for x0, w, l, nf, snets, gnets, lvt in row:
        dev = mos(cell, x0, y0, kind, w, l, gate * nf, lvt=lvt, merge=l < 0.27)
        boxes.append(dev["box"])
        up = 1 if gate == "b" else -1
        edge = y0 + w if gate == "b" else y0
        for x, net in zip(dev["sd"], snets):
            strips.append((net, x, edge - up * 0.1, up))
        ry1, ry2 = dev["rows"][gate]
        heads = dev["heads"][gate]
        x = snap((heads[0][0] + heads[-1][1]) / 2)
        gates.append((gnets[0], x, ry1 + 0.05 if gate == "b" else ry2 - 0.05, -up))
    return strips, gates, boxes


# ---------------------------------------------------------------------------
# bootstrapped switch

BOOT_W = 15.6
# rows of the switch, shared with the centre of the CMFB
# m3 must stay 1.34 from the capacitor, so the devices start well above it
BASE = 1.2
PLAN = {
    "vdd": (BASE + 14.0, BASE + 14.8),
    "lower": {net: BASE + y for net, y in
              (("pg", 15.2), ("g", 15.7), ("enbi", 16.2), ("top", 16.7), ("b", 17.2), ("a", 17.7))},
    "p": BASE + 18.3,
    "middle": {net: BASE + y for net, y in
               (("pg", 21.2), ("enb", 21.7), ("g", 22.2), ("en", 22.7), ("enbi", 23.2), ("vdd", 23.7))},
    "n": BASE + 24.7,
    "upper": {net: BASE + y for net, y in
              (("n1", 28.2), ("bot", 28.7), ("g", 29.2), ("pg", 29.7), ("enbi", 30.2), ("b", 30.7), ("a", 31.2))},
    "vss": (BASE + 31.8, BASE + 32.6),
}
BOOT_H = BASE + 32.6


def draw_bootsw():
    cell = LY.create_cell("bootsw")
    width = BOOT_W

    y_vdd, lower, y_p, middle, y_n, upper, y_vss = (
        PLAN[k] for k in ("vdd", "lower", "p", "middle", "n", "upper", "vss"))
    height = BOOT_H

    columns = {"a": 0.25, "b": width - 0.25, "bot": 2.5, "top": 4.0, "g": 5.5, "pg": 6.5,
               "enbi": 7.5, "vdd": 8.5, "en": 9.5, "enb": 10.5}

    # NMOS row
    nmos = []
    x = 1.6
    for name, w, nf, snets, gnets in (
            ("xms", 2.5, 4, ["a", "b", "a", "b", "a"], ["g"]),
            ("xmnin", 2.0, 1, ["a", "bot"], ["g"]),
            ("xmnpga", 1.0, 1, ["bot", "pg"], ["g"]),
            ("xmnpgb", 1.0, 1, ["pg", "bot"], ["en"]),
            ("xmnbot", 2.0, 1, ["bot", "vss"], ["enbi"]),
            ("xmng1", 3.0, 1, ["g", "n1"], ["vdd"]),
            ("xmng2", 3.0, 1, ["n1", "vss"], ["enbi"]),
            ("xmiin", 1.0, 1, ["enbi", "vss"], ["en"])):
        nmos.append((x, w, 0.15, nf, snets, gnets, False))
        x = snap(x + mos_width(0.15, nf) + 0.45)
    n_right = x - 0.45
    n_strips, n_gates, n_boxes = cmfb_devices(cell, nmos, y_n, "n", "b")

    # join the stack node n1 above the diffusion
    n1 = [s for s in n_strips if s[0] == "n1"]
    top_n1 = y_n + 3.0
    rect(cell, "m1", n1[0][1] - 0.13, top_n1, n1[1][1] + 0.13, top_n1 + 0.3)
    n_strips = [s for s in n_strips if s[0] != "n1"]

    # PMOS rows: vdd well, then the well on the top plate
    pmos_vdd = [(2.0, 2.0, 0.15, 2, ["a", "b", "a"], ["enb"]),
                (3.65, 2.0, 0.15, 1, ["enbi", "vdd"], ["en"])]
    well_gap = 1.27
    x_top = 3.65 + mos_width(0.15, 1) + 0.18 + well_gap + 0.18 + 0.41 + 0.4
    pmos_top = [(x_top, 2.0, 0.15, 1, ["vdd", "top"], ["g"]),
                (x_top + 1.18, 2.0, 0.15, 1, ["top", "g"], ["pg"]),
                (x_top + 2.36, 0.42, 0.15, 1, ["top", "pg"], ["g"])]
    p_strips, p_gates, p_boxes = [], [], []
    for group in (pmos_vdd, pmos_top):
        s, g, b = cmfb_devices(cell, [d + (False,) for d in group], y_p, "p", "t")
        p_strips += s
        p_gates += g
        p_boxes += b

    # n-wells with their ntaps
    for group, boxes, net in ((pmos_vdd, p_boxes[:2], "vdd"), (pmos_top, p_boxes[2:], "top")):
        x1 = min(b[0] for b in boxes)
        x2 = max(b[2] for b in boxes)
        tx = x1 - 0.4 - 0.41
        tap(cell, tx, y_p, tx + 0.41, y_p + 2.0, "n")
        rect(cell, "nwell", tx - 0.18, y_p - 0.18, x2 + 0.18, y_p + 2.0 + 0.18)
        rect(cell, "psdm", x1 - 0.125, y_p - 0.125, x2 + 0.125, y_p + 2.125)
        p_strips.append((net, snap(tx + 0.205), y_p + 0.1, -1))

    # substrate ties around the NMOS row
    tap(cell, 0.35, y_vss[0], width - 0.35, y_vss[1], "p")
    for tx in (0.55, n_right + 0.65):
        tap(cell, tx, y_n - 0.6, tx + 0.41, y_vss[0], "p")
        rect(cell, "li", tx + 0.04, y_vss[0] - 0.2, tx + 0.37, y_vss[0] + 0.2)
        rect(cell, "m1", tx + 0.04, y_vss[0] - 0.2, tx + 0.37, y_vss[0] + 0.2)

    # one implant over each device row, so that no narrow gaps remain
    rect(cell, "nsdm", n_boxes[0][0] - 0.125, y_n - 0.125, n_right + 0.125, y_n + 3.125)

    # supply strips
    cmfb_rail(cell, 0, y_vss[0], width, y_vss[1])
    cmfb_rail(cell, 0, y_vdd[0], width, y_vdd[1])

    # channels
    cmfb_route(cell, n_strips, upper, columns, {"vss": y_vss[0] + 0.1})
    cmfb_route(cell, n_gates + p_gates, middle, columns, {})
    cmfb_route(cell, p_strips, lower, columns, {"vdd": y_vdd[1] - 0.1})
    cmfb_via2(cell, columns["vdd"], sum(y_vdd) / 2)

    # bootstrap capacitor below the vdd strip, top plate to an m3 island above it
    cap = mim(cell, 1.8, 0.6, 12.0, 12.0)
    island_y = (14.0, 14.6)
    xt = columns["top"]
    rect(cell, "m3", xt - 0.6, island_y[0], xt + 0.6, island_y[1])
    rect(cell, "m4", xt - 0.6, cap["top"][3] - 0.5, xt + 0.6, island_y[1])
    cut_array(cell, "via3", xt - 0.5, island_y[0] + 0.09, xt + 0.5, island_y[1] - 0.09, 0.2, 0.2)

    # m3 columns
    cmfb_column(cell, columns["a"], 0.0, upper["a"] + 0.2)
    cmfb_column(cell, columns["b"], 0.0, upper["b"] + 0.2)
    cmfb_column(cell, columns["bot"], cap["bot"][3] - 0.3, upper["bot"] + 0.2)
    cmfb_column(cell, columns["top"], island_y[0], lower["top"] + 0.2)
    for net in ("g", "pg", "enbi"):
        cmfb_column(cell, columns[net], lower[net] - 0.2, upper[net] + 0.2)
    cmfb_column(cell, columns["vdd"], y_vdd[0] + 0.2, middle["vdd"] + 0.2)
    cmfb_column(cell, columns["en"], middle["en"] - 0.2, height)
    cmfb_column(cell, columns["enb"], middle["enb"] - 0.2, height)

    # ports
    label(cell, "m3", columns["a"], 1.0, "a")
    label(cell, "m3", columns["b"], 1.0, "b")
    label(cell, "m3", columns["en"], height - 0.3, "en")
    label(cell, "m3", columns["enb"], height - 0.3, "enb")
    label(cell, "m2", width / 2, sum(y_vdd) / 2, "vdd")
    label(cell, "m2", width / 2, sum(y_vss) / 2, "vss")
    return cell


# ---------------------------------------------------------------------------
# CMFB

EDGE = 2.0                 # left and right margin for the vdd straps
CENTRE = 16.0              # width between the two inner switches
CAP = 11.03


def draw_cmfb():
    boot = draw_bootsw()
    cell = LY.create_cell("cmfb")

    # floor plan
    width = 2 * EDGE + 4 * BOOT_W + CENTRE
    centre = width / 2
    left = centre - CENTRE / 2
    right = centre + CENTRE / 2
    y_cap2 = 6.0
    y_cap1 = y_cap2 + CAP + 1.5
    y_boot = y_cap1 + CAP + 1.44
    y_bus = {"ph2": 0.6, "ph2b": 1.1, "ph1": 1.6, "ph1b": 2.1}
    y_bus = {net: y_boot + BOOT_H + y for net, y in y_bus.items()}
    y_top = (y_bus["ph1b"] + 0.7, y_bus["ph1b"] + 2.2)
    height = y_top[1]

    # bootstrapped switches, the inner pair mirrored so that b sides face each other
    mirror = kdb.DTrans.M90
    places = {"xs2p": (EDGE, False), "xs1p": (EDGE + 2 * BOOT_W, True),
              "xs1n": (right, False), "xs2n": (right + 2 * BOOT_W, True)}
    for name, (x, flip) in places.items():
        trans = kdb.DTrans(mirror, x, y_boot) if flip else kdb.DTrans(x, y_boot)
        cell.insert(kdb.DCellInstArray(boot.cell_index(), trans))

    def boot_x(name, local):
        x, flip = places[name]
        return snap(x - local if flip else x + local)

    col_a = 0.25
    col_b = BOOT_W - 0.25
    col_en, col_enb = 9.5, 10.5

    # supply rails and the straps up to the switch strips
    cmfb_rail(cell, 0, 0, width, 1.5)
    cmfb_rail(cell, 0, y_top[0], width, y_top[1])
    label(cell, "m2", width / 2, 0.75, "vdd")
    label(cell, "m2", width / 2, sum(y_top) / 2, "vss")
    y_vdd = [y_boot + v for v in PLAN["vdd"]]
    y_vss = [y_boot + v for v in PLAN["vss"]]
    for x1, x2 in ((0.2, 1.7), (width - 1.7, width - 0.2)):
        cmfb_rail(cell, x1, 1.5, x2, y_vdd[1])
    for x1, x2 in ((1.7, EDGE), (width - EDGE, width - 1.7)):
        rect(cell, "m1", x1, y_vdd[0], x2, y_vdd[1])
        rect(cell, "m2", x1, y_vdd[0], x2, y_vdd[1])
    for name in places:
        for local in (1.0, 14.0):
            x = boot_x(name, local)
            rect(cell, "m1", x - 0.4, y_vss[1] - 0.2, x + 0.4, y_top[0] + 0.2)
    for x in (centre - 7.2, centre + 7.2):
        rect(cell, "m1", x - 0.3, y_vss[1] - 0.2, x + 0.3, y_top[0] + 0.2)

    # pins on the top edge
    pins_top = {"ph2": -6.3, "ph1": -4.5, "rst": -2.7, "vcm": -0.9,
                "icmfb": 0.9, "rstb": 2.7, "ph1b": 4.5, "ph2b": 6.3}
    columns = {net: centre + dx for net, dx in pins_top.items()}
    columns.update({net: centre + dx for net, dx in
                    (("sbotp", -5.4), ("vbref", -3.6), ("ao", -1.8), ("vss", 0.0),
                     ("aen", 1.8), ("vctl", 3.6), ("sbotn", 5.4), ("vrep", -4.5))})
    for net, dx in pins_top.items():
        x = columns[net]
        rect(cell, "m3", x - 0.3, height - 1.2, x + 0.3, height)
        label(cell, "m3", x, height - 0.6, net)

    # clock bus above the switches
    for net, y in y_bus.items():
        en = "en" if not net.endswith("b") else "enb"
        local = col_en if en == "en" else col_enb
        users = ("xs2p", "xs2n") if net.startswith("ph2") else ("xs1p", "xs1n")
        xs = [boot_x(u, local) for u in users] + [columns[net]]
        cmfb_track(cell, y, xs)
        for x in xs:
            cmfb_via2(cell, x, y)
        for u in users:
            cmfb_column(cell, boot_x(u, local), y_boot + BOOT_H - 0.5, y + 0.2)

    # centre switches, on the rows of the bootstrapped switches
    plan_n = y_boot + PLAN["n"]
    plan_p = y_boot + PLAN["p"]
    upper = {net: y_boot + PLAN["upper"][slot] for net, slot in
             (("vbref", "bot"), ("sbotp", "g"), ("vctl", "pg"), ("ao", "enbi"), ("aen", "b"), ("sbotn", "a"))}
    middle = {net: y_boot + PLAN["middle"][slot] for net, slot in
              (("ph1b", "pg"), ("ph2b", "enb"), ("rstb", "g"), ("ph1", "en"), ("ph2", "enbi"), ("rst", "vdd"))}
    lower = {net: y_boot + PLAN["lower"][slot] for net, slot in
             (("vbref", "g"), ("sbotp", "enbi"), ("vctl", "top"), ("ao", "b"), ("sbotn", "a"))}
    nrow = [(-6.0, 1.0, ["vbref", "sbotp"], "ph1"), (-4.2, 1.0, ["sbotp", "vctl"], "ph2"),
            (-2.4, 1.0, ["vctl", "ao"], "rst"), (1.0, 2.0, ["aen", "vss"], "rst"),
            (3.0, 1.0, ["vctl", "sbotn"], "ph2"), (5.0, 1.0, ["sbotn", "vbref"], "ph1")]
    prow = [(-6.0, ["vbref", "sbotp"], "ph1b"), (-4.2, ["sbotp", "vctl"], "ph2b"),
            (-1.0, ["vctl", "ao"], "rstb"),
            (3.0, ["vctl", "sbotn"], "ph2b"), (5.0, ["sbotn", "vbref"], "ph1b")]
    n_strips, n_gates, n_boxes = cmfb_devices(
        cell, [(centre + dx, w, 0.15, 1, sn, [g], False) for dx, w, sn, g in nrow], plan_n, "n", "b")
    p_strips, p_gates, p_boxes = cmfb_devices(
        cell, [(centre + dx, 2.0, 0.15, 1, sn, [g], False) for dx, sn, g in prow], plan_p, "p", "t")
    rect(cell, "nsdm", n_boxes[0][0] - 0.125, plan_n - 0.125, n_boxes[-1][2] + 0.125, plan_n + 2.125)
    rect(cell, "psdm", p_boxes[0][0] - 0.125, plan_p - 0.125, p_boxes[-1][2] + 0.125, plan_p + 2.125)
    tx = p_boxes[-1][2] + 0.4
    tap(cell, tx, plan_p, tx + 0.41, plan_p + 2.0, "n")
    rect(cell, "nwell", p_boxes[0][0] - 0.18, plan_p - 0.18, tx + 0.59, plan_p + 2.18)
    p_strips.append(("vdd", snap(tx + 0.205), plan_p + 0.1, -1))
    tap(cell, left + 0.4, y_vss[0], right - 0.4, y_vss[1], "p")
    for x in (left + 0.6, right - 1.01):
        tap(cell, x, plan_n - 0.6, x + 0.41, y_vss[0], "p")
        rect(cell, "li", x + 0.04, y_vss[0] - 0.2, x + 0.37, y_vss[0] + 0.2)
        rect(cell, "m1", x + 0.04, y_vss[0] - 0.2, x + 0.37, y_vss[0] + 0.2)
    cmfb_rail(cell, left, y_vss[0], right, y_vss[1])
    cmfb_rail(cell, left, y_vdd[0], right, y_vdd[1])
    cmfb_route(cell, n_strips, upper, columns, {"vss": y_vss[0] + 0.1})
    cmfb_route(cell, n_gates + p_gates, middle, columns, {})
    cmfb_route(cell, p_strips, lower, columns, {"vdd": y_vdd[1] - 0.1})
    for net in ("ph1", "ph2", "rst", "ph1b", "ph2b", "rstb"):
        cmfb_column(cell, columns[net], middle[net] - 0.2, height)

    # vcm onto the a sides of the inner switches
    y_vcm = y_boot + 14.4
    xs = [boot_x("xs1p", col_a), boot_x("xs1n", col_a), columns["vcm"]]
    cmfb_track(cell, y_vcm, xs)
    for x in xs:
        cmfb_via2(cell, x, y_vcm)

    # sense and refresh capacitors
    x_out = boot_x("xs2p", col_a)
    x_stop = boot_x("xs2p", col_b)
    x_cap = EDGE + 2.0
    x_sp = EDGE + 16.9
    caps = {}
    for side in (1, -1):
        def sx(x, w=0.0):
            return x if side == 1 else width - x - w
        out = "outp" if side == 1 else "outn"
        col_out = sx(x_out)
        for key, y in (("c1", y_cap1), ("c2", y_cap2)):
            x = sx(x_cap, CAP)
            ext = (x_cap - 0.14 - (x_out - 0.2), 0, 0, 0)
            if side == -1:
                ext = (0, 0, ext[0], 0)
            caps[out + key] = mim(cell, x, y, CAP, CAP, bot_ext=ext)
        # top plates to vctl
        xm = sx(x_cap + 2.0)
        rect(cell, "m4", xm - 1.0, y_cap2 + 1.0, xm + 1.0, y_cap1 + 1.0)
        rect(cell, "m4", xm - 1.0, 2.2, xm + 1.0, y_cap2 + 1.0)
        rect(cell, "m3", xm - 1.0, 2.2, xm + 1.0, 3.8)
        cut_array(cell, "via3", xm - 0.9, 2.3, xm + 0.9, 3.7, 0.2, 0.2)
        cmfb_via2(cell, xm, 3.0)
        # refresh capacitor with its bottom plate under the b columns
        x = sx(x_sp, CAP)
        ext = (x_sp - 0.14 - (x_stop - 0.2), 0, 0, 0)
        if side == -1:
            ext = (0, 0, ext[0], 0)
        caps[out + "s"] = mim(cell, x, y_cap1, CAP, CAP, bot_ext=ext)
        # b columns down into the refresh plate, a column down to the pin
        for local in (x_stop, 2 * BOOT_W + 2 * EDGE - x_stop):
            cmfb_column(cell, sx(local), y_cap1 + 5.0, y_boot + 0.5)
        xb = sorted((sx(x_stop), sx(2 * BOOT_W + 2 * EDGE - x_stop)))
        rect(cell, "m3", xb[0] - 0.2, y_cap1 + 5.0, xb[1] + 0.2, y_boot + PLAN["upper"]["b"] + 0.2)
        for y in (PLAN["upper"]["b"], PLAN["lower"]["b"]):
            rect(cell, "m2", xb[0], y_boot + y - 0.185, xb[1], y_boot + y + 0.185)
        cmfb_column(cell, col_out, 0, y_boot + 0.5)
        rect(cell, "m3", col_out - 0.3, 0, col_out + 0.3, 1.2)
        label(cell, "m3", col_out, 0.6, out)
        # refresh top plate over to the centre column
        sbot = "sbotp" if side == 1 else "sbotn"
        xi = sx(x_sp + CAP + 1.5 + 0.6)
        yi = y_cap1 + 9.1
        rect(cell, "m4", sx(x_sp + CAP - 0.5) if side == 1 else xi - 0.6, yi - 0.6,
             xi + 0.6 if side == 1 else sx(x_sp + CAP - 0.5), yi + 0.6)
        rect(cell, "m3", xi - 0.6, yi - 0.6, xi + 0.6, yi + 0.6)
        cut_array(cell, "via3", xi - 0.5, yi - 0.5, xi + 0.5, yi + 0.5, 0.2, 0.2)
        xc = columns[sbot]
        rect(cell, "m3", min(xi, xc) - 0.2, yi - 0.4, max(xi, xc) + 0.2, yi + 0.4)
        cmfb_column(cell, xc, yi - 0.4, upper[sbot] + 0.2)

    # vctl bus under the capacitors, on to its pin
    cmfb_track(cell, 3.0, [x_cap + 2.0, width - x_cap - 2.0])
    cmfb_via2(cell, columns["vctl"], 3.0)
    cmfb_column(cell, columns["vctl"], 0, upper["vctl"] + 0.2)
    cmfb_column(cell, columns["vbref"], 0, upper["vbref"] + 0.2)
    for net in ("vctl", "vbref", "vrep"):
        x = columns[net]
        rect(cell, "m3", x - 0.3, 0, x + 0.3, 1.2)
        label(cell, "m3", x, 0.6, net)

    # sense resistors under the sense capacitors, both ends at the bottom
    y_res = 3.3
    seg = 10
    terms = []
    for side in (1, -1):
        x0 = EDGE + 2.5 if side == 1 else width - EDGE - 2.5 - (seg - 1) * 1.0 - 0.35
        res = res_hpo(cell, x0, y_res, 0.35, seg, 21.5, pitch=1.0)
        out_term, sense_term = (res["a"], res["b"]) if side == 1 else (res["b"], res["a"])
        col_out = x_out if side == 1 else width - x_out
        yo = 5.0
        rect(cell, "m1", min(col_out, out_term[0]) - 0.13, yo - 0.16, max(col_out, out_term[2]), yo + 0.16)
        cmfb_via1(cell, col_out, yo)
        cmfb_via2(cell, col_out, yo)
        xs = snap((sense_term[0] + sense_term[2]) / 2)
        cmfb_via1(cell, xs, 4.0)
        terms.append(xs)
    cmfb_track(cell, 4.0, terms)

    riser = cmfb_amp(cell, centre, columns, y_top, y_boot)
    cmfb_replica(cell, centre, columns, riser, 13.8)

    # replica Miller capacitor below the p-side refresh capacitor
    cap = mim(cell, x_sp, y_cap2, CAP, CAP)
    x_rep, x_ref = columns["vrep"], columns["vbref"]
    rect(cell, "m3", cap["bot"][2], 11.3, x_rep + 0.2, 12.1)
    rect(cell, "m4", cap["top"][2] - 0.5, 14.8, x_ref + 0.2, 15.6)
    vias(cell, x_ref - 0.2, 15.0, x_ref + 0.2, 15.4, "m3", "m4")
    return cell


def cmfb_mirror_straps(cell, mirror, md, x_link, y_diode, y_low, y_out, x_out):
    """Join a PMOS mirror's diode drains to its gates down the link at x_link, and its output drain to the column at x_out."""
    for x in (md[0], md[4]):
        cmfb_via1(cell, x, y_diode)
    rect(cell, "m2", md[0] - 0.16, y_diode - 0.16, x_link + 0.16, y_diode + 0.16)
    yg = sum(mirror["rows"]["t"]) / 2
    hs = mirror["heads"]["t"]
    xg = snap((hs[3][0] + hs[3][1]) / 2)
    cmfb_via1(cell, xg, yg)
    rect(cell, "m2", xg - 0.16, yg - 0.16, x_link + 0.16, yg + 0.16)
    rect(cell, "m2", x_link - 0.16, y_low - 0.16, x_link + 0.16, yg + 0.16)
    cmfb_via1(cell, md[2], y_out)
    rect(cell, "m2", x_out - 0.16, y_out - 0.16, md[2] + 0.16, y_out + 0.16)
    cmfb_via2(cell, x_out, y_out)


def cmfb_amp(cell, centre, columns, y_top, y_boot):
    """Reset-loop amplifier below the centre switches."""
    # input pair, ABBA: xa1 on the outer fingers
    xp = centre - mos_width(1.0, 4) / 2
    y_pair = 7.0
    pair = mos(cell, xp, y_pair, "n", 2.0, 1.0, "bttb", lvt=True)
    gate_bar(cell, pair, "b")
    gate_bar(cell, pair, "t")
    sd = pair["sd"]
    y_am, y_ao, y_at = 7.35, 8.0, 8.65

    # tail: xa5 on the left, xa6 on the right
    x5 = xp - 1.0 - mos_width(4.0, 1)
    x6 = xp + mos_width(1.0, 4) + 1.0
    tail = mos(cell, x5, 7.5, "n", 1.0, 4.0, "b")
    diode = mos(cell, x6, 7.5, "n", 1.0, 2.0, "b")
    gate_bar(cell, tail, "b")
    gate_bar(cell, diode, "b")

    # guard ring, its bottom split for the vsense riser
    rx1, rx2 = x5 - 0.9, x6 + mos_width(2.0, 1) + 0.9
    ry1, ry2 = 4.6, 9.9
    t = 0.41
    tap(cell, rx1, ry1, centre - 0.5, ry1 + t, "p")
    tap(cell, centre + 0.5, ry1, rx2, ry1 + t, "p")
    tap(cell, rx1, ry2, rx2, ry2 + t, "p")
    tap(cell, rx1, ry1 + t, rx1 + t, ry2, "p")
    tap(cell, rx2 - t, ry1 + t, rx2, ry2, "p")
    for x in (rx1, rx2 - t):
        for y in (ry1 + t, ry2):
            rect(cell, "li", x + 0.04, y - 0.2, x + t - 0.04, y + 0.2)
            rect(cell, "m1", x + 0.04, y - 0.2, x + t - 0.04, y + 0.2)

    # pair straps
    for x in (sd[0], sd[4]):
        cmfb_via1(cell, x, y_am)
    rect(cell, "m2", sd[0] - 0.16, y_am - 0.16, x6 - 0.5 + 0.16, y_am + 0.16)
    cmfb_via1(cell, sd[2], y_ao)
    rect(cell, "m2", columns["ao"] - 0.16, y_ao - 0.16, sd[2] + 0.16, y_ao + 0.16)
    cmfb_via2(cell, columns["ao"], y_ao)
    for x in (sd[1], sd[3]):
        cmfb_via1(cell, x, y_at)
    xt = tail["sd"][1]
    rect(cell, "m1", xt - 0.13, 8.4, xt + 0.13, y_at + 0.16)
    cmfb_via1(cell, xt, y_at)
    rect(cell, "m2", xt - 0.16, y_at - 0.16, sd[3] + 0.16, y_at + 0.16)

    # vsense riser through the ring gap
    ya = pair["rows"]["b"]
    rect(cell, "m1", centre - 0.13, 4.0 - 0.16, centre + 0.13, ya[1])
    cmfb_via1(cell, centre, 4.0)

    # vcm onto the B gates
    yb = sum(pair["rows"]["t"]) / 2
    xv = pair["heads"]["t"][0][0] + 0.2
    cmfb_via1(cell, xv, yb)
    rect(cell, "m2", columns["vcm"] - 0.185, yb - 0.16, xv + 0.16, yb + 0.16)
    cmfb_via2(cell, columns["vcm"], yb)
    cmfb_column(cell, columns["vcm"], yb - 0.2, y_top[1])

    # icmfb line under the pair
    y_ic = 5.4
    xs = []
    for dev in (tail, diode):
        h = dev["heads"]["b"][0]
        x = snap((h[0] + h[1]) / 2)
        cmfb_via1(cell, x, sum(dev["rows"]["b"]) / 2)
        rect(cell, "m2", x - 0.16, y_ic, x + 0.16, sum(dev["rows"]["b"]) / 2)
        xs.append(x)
    xd = diode["sd"][0]
    rect(cell, "m1", xd - 0.13, diode["rows"]["b"][0], xd + 0.13, 7.6)
    cmfb_track(cell, y_ic, xs + [columns["icmfb"]])
    cmfb_via2(cell, columns["icmfb"], y_ic)
    cmfb_column(cell, columns["icmfb"], y_ic - 0.2, y_top[1])

    # xa6 source into the ring
    xs6 = diode["sd"][1]
    rect(cell, "m1", xs6 - 0.13, 8.4, xs6 + 0.13, 9.2)
    rect(cell, "m1", xs6 - 0.13, 8.9, rx2 - 0.1, 9.2)

    # ring to vss
    cmfb_via1(cell, columns["vss"], ry2 + 0.2)
    cmfb_via2(cell, columns["vss"], ry2 + 0.2)
    cmfb_column(cell, columns["vss"], ry2, y_boot + PLAN["vss"][1] - 0.2)
    cmfb_via2(cell, columns["vss"], y_boot + sum(PLAN["vss"]) / 2)

    # aen from xa5 up to its column
    y_en = 10.9
    xa = tail["sd"][0]
    rect(cell, "m1", xa - 0.13, 8.4, xa + 0.13, 9.36)
    cmfb_via1(cell, xa, 9.2)
    rect(cell, "m2", xa - 0.16, 9.2, xa + 0.16, y_en)
    cmfb_track(cell, y_en, [xa, columns["aen"]])
    cmfb_via2(cell, columns["aen"], y_en)
    cmfb_column(cell, columns["aen"], y_en - 0.2, y_boot + PLAN["upper"]["b"] + 0.2)

    # PMOS mirror, ABBA, with vdd joined on m1 below the diffusion
    y_m = 11.4
    mirror = mos(cell, xp, y_m, "p", 1.0, 1.0, "tttt")
    gate_bar(cell, mirror, "t")
    md = mirror["sd"]
    xn = xp - 0.4 - 0.41
    tap(cell, xn, y_m, xn + 0.41, y_m + 1.0, "n")
    rect(cell, "nwell", xn - 0.18, y_m - 0.18, xp + mos_width(1.0, 4) + 0.18, y_m + 1.18)
    y_bar = (10.45, 10.75)
    x_vdd = x5 - 1.9
    for x in (md[1], md[3], xn + 0.205):
        rect(cell, "m1", x - 0.13, y_bar[0], x + 0.13, y_m + 0.1)
    rect(cell, "m1", x_vdd - 0.25, y_bar[0], md[3] + 0.13, y_bar[1])
    rect(cell, "m1", x_vdd - 0.25, 1.0, x_vdd + 0.25, y_bar[1])
    riser = (x_vdd, y_bar[0])

    # am strap with the gates, ao strap to its column
    y_ao2, y_mm = 11.65, 12.15
    x_link = x6 - 0.5
    cmfb_mirror_straps(cell, mirror, md, x_link, y_mm, y_am, y_ao2, columns["ao"])
    cmfb_column(cell, columns["ao"], y_ao - 0.2, y_boot + PLAN["upper"]["enbi"] + 0.2)
    return riser


def cmfb_replica(cell, centre, columns, riser, y0):
    """Replica-loop amplifier above the reset-loop amplifier, ring bottom at y0."""
    # input pair, ABBA: xr1 on the outer fingers
    xp = centre - mos_width(1.0, 4) / 2
    y_pair = y0 + 2.4
    pair = mos(cell, xp, y_pair, "n", 2.0, 1.0, "bttb", lvt=True)
    gate_bar(cell, pair, "b")
    gate_bar(cell, pair, "t")
    sd = pair["sd"]
    y_vb, y_rt, y_rd = y_pair + 0.35, y_pair + 1.0, y_pair + 1.65

    # tail xr5 on the right
    x5 = xp + mos_width(1.0, 4) + 1.0
    tail = mos(cell, x5, y_pair + 0.5, "n", 1.0, 2.0, "b")
    gate_bar(cell, tail, "b")
    x_link = x5 - 0.5

    # guard ring
    rx1, rx2 = xp - 1.6, x5 + mos_width(2.0, 1) + 0.9
    ry2 = y0 + 5.71
    ring(cell, rx1, y0, rx2, ry2, "p")

    # pair straps: rt to the tail, vbref to its column, rd over to the mirror
    xt = tail["sd"][0]
    for x in (sd[1], sd[3], xt):
        cmfb_via1(cell, x, y_rt)
    rect(cell, "m2", sd[1] - 0.16, y_rt - 0.16, xt + 0.16, y_rt + 0.16)
    cmfb_via1(cell, sd[2], y_vb)
    rect(cell, "m2", columns["vbref"] - 0.16, y_vb - 0.16, sd[2] + 0.16, y_vb + 0.16)
    cmfb_via2(cell, columns["vbref"], y_vb)
    for x in (sd[0], sd[4]):
        cmfb_via1(cell, x, y_rd)
    rect(cell, "m2", sd[0] - 0.16, y_rd - 0.16, x_link + 0.16, y_rd + 0.16)

    # vrep up its column onto the xr1 gates
    yb = sum(pair["rows"]["b"]) / 2
    hb = pair["heads"]["b"][0]
    xg = snap((hb[0] + hb[1]) / 2)
    cmfb_via1(cell, xg, yb)
    rect(cell, "m2", columns["vrep"] - 0.185, yb - 0.16, xg + 0.16, yb + 0.16)
    cmfb_via2(cell, columns["vrep"], yb)
    cmfb_column(cell, columns["vrep"], 0, yb + 0.2)

    # vcm onto the xr2 gates
    yv = sum(pair["rows"]["t"]) / 2
    xv = pair["heads"]["t"][0][0] + 0.2
    cmfb_via1(cell, xv, yv)
    rect(cell, "m2", columns["vcm"] - 0.185, yv - 0.16, xv + 0.16, yv + 0.16)
    cmfb_via2(cell, columns["vcm"], yv)

    # icmfb line under the pair
    y_ic = y0 + 0.8
    h = tail["heads"]["b"][0]
    x = snap((h[0] + h[1]) / 2)
    yg5 = sum(tail["rows"]["b"]) / 2
    cmfb_via1(cell, x, yg5)
    rect(cell, "m2", x - 0.16, y_ic, x + 0.16, yg5)
    cmfb_track(cell, y_ic, [x, columns["icmfb"]])
    cmfb_via2(cell, columns["icmfb"], y_ic)

    # xr5 source into the ring, ring to vss
    xs5 = tail["sd"][1]
    rect(cell, "m1", xs5 - 0.13, y_pair + 1.4, xs5 + 0.13, y_pair + 2.2)
    rect(cell, "m1", xs5 - 0.13, y_pair + 1.9, rx2 - 0.1, y_pair + 2.2)
    y_vss = ry2 - 0.205
    cmfb_via1(cell, columns["vss"], y_vss)
    cmfb_via2(cell, columns["vss"], y_vss)

    # PMOS mirror, ABBA, in a well with a tie on each side
    y_m = y0 + 6.8
    mirror = mos(cell, xp, y_m, "p", 1.0, 1.0, "tttt")
    gate_bar(cell, mirror, "t")
    md = mirror["sd"]
    ties = (xp - 0.81, xp + mos_width(1.0, 4) + 0.4)
    for xn in ties:
        tap(cell, xn, y_m, xn + 0.41, y_m + 1.0, "n")
    rect(cell, "nwell", ties[0] - 0.18, y_m - 0.18, ties[1] + 0.59, y_m + 1.18)

    # vdd bar under the mirror, fed by the reset amplifier's riser
    x_vdd, y_low = riser
    y_bar = (y0 + 5.85, y0 + 6.15)
    for x in (md[1], md[3], ties[0] + 0.205, ties[1] + 0.205):
        rect(cell, "m1", x - 0.13, y_bar[0], x + 0.13, y_m + 0.1)
    rect(cell, "m1", x_vdd - 0.25, y_bar[0], ties[1] + 0.335, y_bar[1])
    rect(cell, "m1", x_vdd - 0.25, y_low, x_vdd + 0.25, y_bar[1])

    # rd strap with the gates, vbref strap to its column
    y_vb2, y_rd2 = y_m + 0.25, y_m + 0.75
    cmfb_mirror_straps(cell, mirror, md, x_link, y_rd2, y_rd, y_vb2, columns["vbref"])


# ---------------------------------------------------------------------------
# trim DAC

# unit strip, heights above its lower diffusion edge
# A tie row splits the strip, because a 36 um strip would leave its middle more
# than 15 um from the ring (LU.2).
STRIP_PITCH = 1.6
DUMMIES = 2
LOW = (0.29, 16.29)
LOW_END = 16.58
TIE = (16.93, 17.34)
HIGH_START = 17.69
HIGH = (17.98, 33.98)
JOG = 34.23
CASCODE = (34.48, 36.48)
TOP = 36.77

# unit pairs of each net, in the order they are handed out
WEIGHTS = [("d5", 16), ("idac", 8), ("d4", 8), ("d3", 4), ("d2", 2), ("d1", 1)]
BITS = ["d0", "d1", "d2", "d3", "d4", "d5"]
TRACKS = ["idac"] + BITS


def trimdac_assignment():
    """Net of each of the 79 unit strips, mirror-symmetric about the centre strip."""
    pairs = sum(count for _, count in WEIGHTS)
    given = {net: 0 for net, _ in WEIGHTS}
    order = []
    for i in range(1, pairs + 1):
        net = max(WEIGHTS, key=lambda w: (w[1] * (i - 0.5) / pairs - given[w[0]], w[1]))[0]
        given[net] += 1
        order.append(net)
    return list(reversed(order)) + ["d0"] + order


def trimdac_poly_contact(cell, x, y, metal=True):
    """A poly contact at (x, y) on a poly region drawn elsewhere, li pad taller than wide."""
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        rect(cell, "m1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def trimdac_strip(cell, cx, y0, dummy=False):
    """One unit from vss up: a 0.5/16 sink, a gap for the tie row, a 0.5/16 sink, a 1/2 cascode."""
    rect(cell, "diff", cx - 0.25, y0, cx + 0.25, y0 + LOW_END)
    rect(cell, "diff", cx - 0.25, y0 + HIGH_START, cx + 0.25, y0 + JOG)
    rect(cell, "diff", cx - 0.5, y0 + JOG, cx + 0.5, y0 + TOP)

    # contact the source and both ends of the middle node
    for ya in (0.06, LOW_END - 0.23, HIGH_START + 0.06):
        rect(cell, "licon", cx - 0.085, y0 + ya, cx + 0.085, y0 + ya + 0.17)
        rect(cell, "mcon", cx - 0.085, y0 + ya, cx + 0.085, y0 + ya + 0.17)
    for ya in (LOW_END - 0.23, HIGH_START + 0.06):
        rect(cell, "li", cx - 0.085, y0 + ya - 0.08, cx + 0.085, y0 + ya + 0.25)

    # hop the middle node over the tie row
    rect(cell, "m1", cx - 0.13, y0 + LOW_END - 0.29, cx + 0.13, y0 + HIGH_START + 0.29)

    # contact the drain
    for dx in (-0.18, 0.18):
        rect(cell, "licon", cx + dx - 0.085, y0 + TOP - 0.23, cx + dx + 0.085, y0 + TOP - 0.06)
    rect(cell, "li", cx - 0.35, y0 + TOP - 0.27, cx + 0.35, y0 + TOP - 0.02)
    if not dummy:
        for dx in (-0.18, 0.18):
            rect(cell, "mcon", cx + dx - 0.085, y0 + TOP - 0.23, cx + dx + 0.085, y0 + TOP - 0.06)
        rect(cell, "m1", cx - 0.315, y0 + TOP - 0.29, cx + 0.315, y0 + TOP)
        return

    # Every node of a dummy is tied to vss by li, because LVS drops a dummy
    # only when all of its terminals share one net.
    ym = (HIGH[1] + CASCODE[0]) / 2
    rect(cell, "licon", cx - 0.085, y0 + ym - 0.085, cx + 0.085, y0 + ym + 0.085)
    rect(cell, "li", cx - 0.085, y0 - 0.02, cx + 0.085, y0 + TOP - 0.02)


def trimdac_array(cell, x0, y0, tracks_y):
    """The 79 units and their dummies as vertical strips under three shared poly gates."""
    nets = trimdac_assignment()
    count = len(nets) + 2 * DUMMIES
    xs = [snap(x0 + i * STRIP_PITCH) for i in range(count)]

    # draw the strips
    for i, cx in enumerate(xs):
        trimdac_strip(cell, cx, y0, dummy=not DUMMIES <= i < count - DUMMIES)

    # break the shared gates at the dummies
    gap = STRIP_PITCH - 1.0
    left_break = (xs[DUMMIES - 1] + 0.5 + gap / 2 - 0.125, xs[DUMMIES - 1] + 0.5 + gap / 2 + 0.125)
    right_break = (xs[-DUMMIES] - 0.5 - gap / 2 - 0.125, xs[-DUMMIES] - 0.5 - gap / 2 + 0.125)
    outer = 0.94
    for ya, yb in (LOW, HIGH, CASCODE):
        rect(cell, "poly", left_break[1], y0 + ya, right_break[0], y0 + yb)
        rect(cell, "poly", xs[0] - outer, y0 + ya, left_break[0], y0 + yb)
        rect(cell, "poly", right_break[1], y0 + ya, xs[-1] + outer, y0 + yb)

    # tie the dummy gates to their strips
    for side, cx in ((-1, xs[0]), (1, xs[-1])):
        px = cx + side * 0.775
        for ya, yb in (LOW, HIGH, CASCODE):
            ym = y0 + (ya + yb) / 2
            trimdac_poly_contact(cell, px, ym, metal=False)
            rect(cell, "li", px + side * 0.165, ym - 0.085, cx, ym + 0.085)

    # add the implants
    rect(cell, "nsdm", xs[0] - 0.625, y0 - 0.125, xs[-1] + 0.625, y0 + LOW_END + 0.125)
    rect(cell, "nsdm", xs[0] - 0.625, y0 + HIGH_START - 0.125, xs[-1] + 0.625, y0 + TOP + 0.125)
    rect(cell, "lvtn", xs[0] - 0.68, y0 + CASCODE[0] - 0.18, xs[-1] + 0.68, y0 + CASCODE[1] + 0.18)

    # join the sources
    rect(cell, "li", xs[0] - 0.085, y0 - 0.02, xs[-1] + 0.085, y0 + 0.31)

    # contact the gates in four gaps, symmetric about the centre
    units = len(nets)
    middle = units // 2
    contacts = []
    for k in (0, middle - 1, middle, units - 2):
        gx = snap((xs[DUMMIES + k] + xs[DUMMIES + k + 1]) / 2)
        for ya, yb in (LOW, HIGH, CASCODE):
            trimdac_poly_contact(cell, gx, y0 + (ya + yb) / 2)
        rect(cell, "m1", gx - 0.13, y0 + (LOW[0] + LOW[1]) / 2 - 0.145, gx + 0.13, tracks_y["idac"] + 0.16)
        cut_array(cell, "via1", gx - 0.075, tracks_y["idac"] - 0.075, gx + 0.075, tracks_y["idac"] + 0.075, 0.15, 0.17)
        contacts.append(gx)

    # take the drains up to their tracks
    for k, net in enumerate(nets):
        cx = xs[DUMMIES + k]
        ty = tracks_y[net]
        rect(cell, "m1", cx - 0.13, y0 + TOP - 0.29, cx + 0.13, ty + 0.16)
        cut_array(cell, "via1", cx - 0.075, ty - 0.075, cx + 0.075, ty + 0.075, 0.15, 0.17)

    return {"xs": xs, "nets": nets, "contacts": contacts}


def trimdac_logic(cell, x0, yp, channel):
    """Inverter and buffer of one bit, NMOS over PMOS with two fingers each.

    Finger 0 is the buffer (gate tb, output ta on strip 0) and finger 1 the
    inverter (gate t, output tb on strip 2).
    """
    gap = 1.2
    p = mos(cell, x0, yp, "p", 0.84, 0.15, "t-")
    yt = yp + 0.84
    yn = yt + gap
    n = mos(cell, x0, yn, "n", 0.42, 0.15, "-b")
    s0, s1, s2 = n["sd"]
    g0, g1 = snap((s0 + s1) / 2), snap((s1 + s2) / 2)

    # join the gates across the gap
    rect(cell, "poly", g0 - 0.075, yt + 0.4, g0 + 0.075, yn)
    rect(cell, "poly", g1 - 0.075, yt, g1 + 0.075, yn - 0.4)

    # Both contact rows get one npc, because two would leave a notch under 0.27 um.
    rect(cell, "npc", g0 - 0.285, yt + 0.14, g1 + 0.285, yn - 0.14)

    # carry the outputs across the gap on metal 2
    ymid_p, ymid_n = yp + 0.42, yn + 0.21
    for s in (s0, s2):
        for y in (ymid_p, ymid_n):
            cut_array(cell, "via1", s - 0.075, y - 0.075, s + 0.075, y + 0.075, 0.15, 0.17)
        rect(cell, "m2", s - 0.16, ymid_p - 0.16, s + 0.16, ymid_n + 0.16)

    # drive the buffer gate from tb
    low = p["rows"]["t"]
    rect(cell, "m1", g0 - 0.185, low[0], s2 + 0.16, low[1])
    cy = (low[0] + low[1]) / 2
    cut_array(cell, "via1", s2 - 0.075, cy - 0.075, s2 + 0.075, cy + 0.075, 0.15, 0.17)

    # bring the inverter gate out to the t landing
    high = n["rows"]["b"]
    tx = snap(s0 + 1.48)
    rect(cell, "m1", g1 - 0.185, high[0], tx + 0.185, high[1])
    cy = (high[0] + high[1]) / 2
    vias(cell, tx - 0.185, cy - 0.185, tx + 0.185, cy + 0.185, "m1", "m3")

    # tie the sources to the ntap and to the li tie
    rect(cell, "m1", s1 - 0.13, yp - 0.6, s1 + 0.13, yp)
    rect(cell, "li", s1 - 0.085, yn + 0.42, s1 + 0.085, yn + 0.42 + 0.5)

    # run the outputs up into the channel
    for s in (s0, s2):
        rect(cell, "m1", s - 0.13, yn + 0.42, s + 0.13, channel)
    return {"t": (tx, cy), "ta": s0, "vss": s1, "tb": s2, "top": yn + 0.42}


def trimdac_switches(cell, x0, ys, bits):
    """Two switches sharing their output strip (d, out, d), gates contacted below."""
    dev = mos(cell, x0, ys, "n", 1.0, 0.5, "bb")
    s0, s1, s2 = dev["sd"]
    g0, g1 = snap((s0 + s1) / 2), snap((s1 + s2) / 2)
    return {"d": {bits[0]: s0, bits[1]: s2}, "gate": {bits[0]: g0, bits[1]: g1},
            "out": s1, "row": dev["rows"]["b"]}


def draw_trimdac():
    cell = LY.create_cell("trimdac")

    # set the floor plan
    rail = 1.6
    ring_t = 0.41
    x_array = 3.6
    count = 79 + 2 * DUMMIES
    width = snap(2 * x_array + (count - 1) * STRIP_PITCH)
    centre = snap(width / 2)
    ring_x1, ring_x2 = snap(x_array - 2.01), snap(width - x_array + 2.01)
    y_ring = 2.2
    y_array = 3.6
    track_pitch = 0.7
    tracks_y = {net: snap(y_array + TOP + 0.73 + k * track_pitch) for k, net in enumerate(TRACKS)}
    y_ring_top = snap(tracks_y["d5"] + 0.9)

    # draw the unit array
    array = trimdac_array(cell, x_array, y_array, tracks_y)
    taps = {net: [] for net in TRACKS}
    for net, cx in zip(array["nets"], array["xs"][DUMMIES:]):
        taps[net].append(cx)
    taps["idac"] += array["contacts"]

    # ring the array and join the tie row and the sources to it
    ring(cell, ring_x1, y_ring, ring_x2, y_ring_top + ring_t, "p", t=ring_t)
    tap(cell, ring_x1 + ring_t, y_array + TIE[0], ring_x2 - ring_t, y_array + TIE[1], "p", metal=False)
    rect(cell, "li", ring_x1 + 0.04, y_array + TIE[0] + 0.04, ring_x2 - 0.04, y_array + TIE[1] - 0.04)
    rect(cell, "m1", ring_x1, y_array - 0.05, ring_x2, y_array + 0.34)
    y_ring_top = snap(y_ring_top + ring_t)

    # place the steering logic
    y_ntap = snap(y_ring_top + 1.3)
    y_pmos = snap(y_ntap + 0.41 + 0.49)
    column = 2.2
    logic_x = snap(centre - 6.46)
    y_nmos = snap(y_pmos + 0.84 + 1.2)
    y_tie = snap(y_nmos + 0.42 + 0.3)
    levels = [snap(y_tie + 0.41 + 0.53 + 0.6 * k) for k in range(6)]
    y_switch = snap(levels[-1] + 0.9)
    y_out = snap(y_switch + 1.6)
    height = snap(y_out + 0.2 + rail)

    logic = [trimdac_logic(cell, logic_x + k * column, y_pmos, levels[k] + 0.16) for k in range(6)]
    x_logic2 = logic_x + 5 * column + mos_width(0.15, 2)
    tap(cell, logic_x - 0.3, y_ntap, x_logic2 + 0.3, y_ntap + 0.41, "n")
    rect(cell, "nwell", logic_x - 0.5, y_ntap - 0.18, x_logic2 + 0.5, y_pmos + 0.84 + 0.5)
    tap(cell, logic_x - 0.3, y_tie, x_logic2 + 0.3, y_tie + 0.41, "p", metal=False)
    for part in logic:
        rect(cell, "m1", part["vss"] - 0.13, part["top"], part["vss"] + 0.13, height - rail + 0.2)

    # place the switches, the outa group left and its mirror image right
    step = 2.77
    sw_width = mos_width(0.5, 2)
    a_right = snap(logic_x - 1.2)
    groups = {"a": [], "b": []}
    for j, bits in enumerate(((1, 0), (3, 2), (5, 4))):
        xa = snap(a_right - sw_width - j * step)
        xb = snap(2 * centre - xa - sw_width)
        groups["a"].append(trimdac_switches(cell, xa, y_switch, bits))
        groups["b"].append(trimdac_switches(cell, xb, y_switch, bits[::-1]))

    for side, devices in groups.items():
        for dev in devices:
            # route the gates through their channel level
            for bit, gx in dev["gate"].items():
                ly = levels[bit]
                rect(cell, "m1", gx - 0.13, ly - 0.16, gx + 0.13, dev["row"][1])
                cut_array(cell, "via1", gx - 0.075, ly - 0.075, gx + 0.075, ly + 0.075, 0.15, 0.17)
                source = logic[bit]["ta" if side == "a" else "tb"]
                cut_array(cell, "via1", source - 0.075, ly - 0.075, source + 0.075, ly + 0.075, 0.15, 0.17)
                rect(cell, "m2", min(gx, source) - 0.16, ly - 0.15, max(gx, source) + 0.16, ly + 0.15)

            # bring the bit currents up from their tracks
            for bit, sx in dev["d"].items():
                ty = tracks_y["d%d" % bit]
                vias(cell, sx - 0.2, ty - 0.2, sx + 0.2, ty + 0.2, "m2", "m3")
                taps["d%d" % bit].append(sx)
                rect(cell, "m3", sx - 0.2, ty - 0.2, sx + 0.2, y_switch + 0.45)
                vias(cell, sx - 0.185, y_switch + 0.08, sx + 0.185, y_switch + 0.45, "m1", "m3")

            # take the output strip up to its line
            ox = dev["out"]
            vias(cell, ox - 0.185, y_switch + 0.55, ox + 0.185, y_switch + 0.92, "m1", "m3")
            rect(cell, "m3", ox - 0.2, y_switch + 0.55, ox + 0.2, y_out + 0.2)

        outs = [dev["out"] for dev in devices]
        rect(cell, "m3", min(outs) - 0.2, y_out - 0.2, max(outs) + 0.2, y_out + 0.2)

    # draw the rails and the tie under vss
    for y1, name in ((0.0, "vdd"), (height - rail, "vss")):
        vias(cell, 0.0, y1, width, y1 + rail, "m1", "m2")
        label(cell, "m2", centre, y1 + rail / 2, name)
    tap(cell, ring_x1, height - 1.2, ring_x2, height - 0.4, "p")

    # strap the guard ring up to vss
    for x in (ring_x1, ring_x2 - 1.0):
        rect(cell, "m1", x, y_ring_top - ring_t, x + 1.0, height - rail + 0.2)

    # run vdd up the sides to the ntap
    for x in (0.0, width - 1.0):
        rect(cell, "m2", x, 0.0, x + 1.0, y_ntap + 0.6)
    rect(cell, "m2", 0.0, y_ntap - 0.2, width, y_ntap + 0.6)
    cut_array(cell, "via1", logic_x - 0.1, y_ntap + 0.13, x_logic2 + 0.1, y_ntap + 0.28, 0.15, 0.17)

    # pin outa and outb on the top edge
    for side, name in (("a", "outa"), ("b", "outb")):
        px = groups[side][1]["out"]
        rect(cell, "m3", px - 0.3, y_out - 0.2, px + 0.3, height)
        label(cell, "m3", px, height - 0.5, name)

    # pin the trim bits and idac on the bottom edge
    for k, part in enumerate(logic):
        tx, ty = part["t"]
        rect(cell, "m3", tx - 0.3, 0.0, tx + 0.3, ty + 0.185)
        label(cell, "m3", tx, 0.5, "t%d" % k)
    ix = snap(centre + 17.0)
    iy = tracks_y["idac"]
    rect(cell, "m3", ix - 0.3, 0.0, ix + 0.3, iy + 0.2)
    vias(cell, ix - 0.2, iy - 0.2, ix + 0.2, iy + 0.2, "m2", "m3")
    label(cell, "m3", ix, 0.5, "idac")
    taps["idac"].append(ix)

    # Each track ends at its outermost tap, because a bit node loads outa or
    # outb through its switch.
    for net, ty in tracks_y.items():
        rect(cell, "m2", min(taps[net]) - 0.2, ty - 0.15, max(taps[net]) + 0.2, ty + 0.15)

    return cell


# ---------------------------------------------------------------------------
# core: trim DAC, OTA and CMFB in a column on the OTA's axis (x = 0), joined
# through two channels, with vdd and vss straps on met3 down both sides

CHANNEL_LOW = 5.0       # trim DAC to OTA: out1a, out1b, iota
CHANNEL_HIGH = 6.0      # OTA to CMFB: outp, outn, vctl, vbref, vrep
MARGIN = 2.0            # pin stubs past the blocks at the top and bottom edges
STRAP = 2.0             # supply strap width
PORTS = {"inp": "sumn", "inn": "sump", "t0": "trim0", "t1": "trim1", "t2": "trim2",
         "t3": "trim3", "t4": "trim4", "t5": "trim5"}


def block_pins(cell, dx, dy):
    """Pins of a placed block from its met3 labels: name -> [(edge, box)], each box the part
    of the pin's met3 within 1 um of the block edge it meets, in core coordinates."""
    drawn = kdb.Region(cell.begin_shapes_rec(LY.layer(*LAYERS["m3"]))).merged()
    frame = cell.bbox()
    band = round(1.0 / LY.dbu)
    bands = {"bottom": kdb.Box(frame.left, frame.bottom, frame.right, frame.bottom + band),
             "top": kdb.Box(frame.left, frame.top - band, frame.right, frame.top),
             "left": kdb.Box(frame.left, frame.bottom, frame.left + band, frame.top),
             "right": kdb.Box(frame.right - band, frame.bottom, frame.right, frame.top)}
    found = {}
    for shape in cell.shapes(LY.layer(*LABEL["m3"])).each():
        if not shape.is_text():
            continue
        point = kdb.Region(kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1))
        hit = drawn.interacting(point)
        if hit.is_empty():
            raise ValueError(f"{cell.name}: pin {shape.text.string} lies on no met3")
        for edge, box in bands.items():
            part = hit & kdb.Region(box)
            if not part.is_empty():
                found.setdefault(shape.text.string, []).append(
                    (edge, part.bbox().to_dtype(LY.dbu).moved(dx, dy)))
    return found


def pin_at(pins, name, edge):
    """x-centre (top, bottom) or y-centre (left, right) of a pin on one edge of its block."""
    for side, box in pins[name]:
        if side == edge:
            return snap(box.center().x if edge in ("top", "bottom") else box.center().y)
    raise ValueError(f"pin {name} does not meet the {edge} edge")


def via34(cell, x, y, half=0.3):
    vias(cell, x - half, y - half, x + half, y + half, "m3", "m4")


def jog(cell, x1, y1, x2, y2, track, width=0.6):
    """m3 from (x1, y1) to the track, m4 along it, m3 on to (x2, y2)."""
    h = width / 2
    rect(cell, "m3", x1 - 0.3, min(y1, track - h), x1 + 0.3, max(y1, track + h))
    rect(cell, "m3", x2 - 0.3, min(y2, track - h), x2 + 0.3, max(y2, track + h))
    if abs(x1 - x2) < 0.01:
        return
    via34(cell, x1, track, max(0.3, h))
    via34(cell, x2, track, max(0.3, h))
    rect(cell, "m4", min(x1, x2) - max(0.3, h), track - h, max(x1, x2) + max(0.3, h), track + h)


def rail_join(cell, x1, x2, y1, y2, step=20.0):
    """m1 and m2 straps 2 um wide between two rails; narrow enough to stay clear of the wide-metal rules."""
    count = int((x2 - x1 - 2.0) / step) + 1
    pitch = (x2 - x1 - 2.0) / max(count - 1, 1)
    for k in range(count):
        x = x1 + k * pitch
        for metal in ("m1", "m2"):
            rect(cell, metal, x, y1 - 0.5, x + 2.0, y2 + 0.5)
        vias(cell, x, y1 + 0.2, x + 2.0, y2 - 0.2, "m1", "m2")


def draw_core():
    dac, ota, cmfb = draw_trimdac(), draw_ota(), draw_cmfb()
    cell = LY.create_cell("core")
    boxes = {c.name: c.dbbox() for c in (dac, ota, cmfb)}

    # stack the blocks, each centred on x = 0
    y_dac = MARGIN
    y_ota = snap(y_dac + boxes["trimdac"].height() + CHANNEL_LOW)
    y_cmfb = snap(y_ota + boxes["ota"].height() + CHANNEL_HIGH)
    top = snap(y_cmfb + boxes["cmfb"].height() + MARGIN)
    place = {}
    for block, y in ((dac, y_dac), (ota, y_ota), (cmfb, y_cmfb)):
        dx = snap(-boxes[block.name].width() / 2)
        cell.insert(kdb.DCellInstArray(block.cell_index(), kdb.DTrans(dx, y)))
        place[block.name] = (dx, y, dx + boxes[block.name].width(), y + boxes[block.name].height())
    pins = {name: block_pins(c, place[name][0], place[name][1]) for name, c in
            (("trimdac", dac), ("ota", ota), ("cmfb", cmfb))}
    half = snap(max(b.width() for b in boxes.values()) / 2)
    x_vdd = half + 1.5                 # inner strap
    x_vss = x_vdd + STRAP + 1.0        # outer strap
    edge = x_vss + STRAP + 1.0

    # join the rails across the channels: vss below the OTA, vdd above it
    ota_box, dac_box, cmfb_box = place["ota"], place["trimdac"], place["cmfb"]
    rail_join(cell, ota_box[0], ota_box[2], dac_box[3], ota_box[1])
    rail_join(cell, cmfb_box[0], cmfb_box[2], ota_box[3], cmfb_box[1])

    # run the supply straps down both sides and take each rail out to its own strap
    rails = {"vdd": [(dac_box, 0.0, 1.6), (ota_box, -2.0, 0.0), (cmfb_box, 0.0, 1.5)],
             "vss": [(dac_box, -1.6, 0.0), (ota_box, 0.0, 2.0), (cmfb_box, -1.5, 0.0)]}
    for net, x0 in (("vdd", x_vdd), ("vss", x_vss)):
        for side in (-1, 1):
            xa, xb = sorted((side * x0, side * (x0 + STRAP)))
            rect(cell, "m3", xa, 0.5, xb, top - 0.5)
            for box, lo, hi in rails[net]:
                ya, yb = (box[1] + lo, box[1] + hi) if lo >= 0 else (box[3] + lo, box[3] + hi)
                xe = box[0] if side < 0 else box[2]
                for metal in ("m1", "m2"):
                    rect(cell, metal, min(xe, xa), ya, max(xe, xb), yb)
                vias(cell, min(xe + 0.5 * side, xa), ya, max(xe + 0.5 * side, xb), yb, "m1", "m2")
                vias(cell, xa, ya, xb, yb, "m2", "m3")
        label(cell, "m3", -(x0 + STRAP / 2), top / 2, net)

    # channel below the OTA: first-stage outputs to the DAC, iota out to the left edge
    low_top, low_bottom = ota_box[1], dac_box[3]
    for a, b in (("outa", "out1a"), ("outb", "out1b")):
        jog(cell, pin_at(pins["trimdac"], a, "top"), low_bottom,
            pin_at(pins["ota"], b, "bottom"), low_top, snap(low_bottom + 1.6))
    x_iota = pin_at(pins["ota"], "iota", "bottom")
    y_iota = snap(low_bottom + 3.2)
    jog(cell, x_iota, low_top, x_iota, y_iota, y_iota)
    via34(cell, x_iota, y_iota)
    rect(cell, "m4", -edge, y_iota - 0.3, x_iota + 0.3, y_iota + 0.3)
    label(cell, "m4", -edge + 0.5, y_iota, "iota")

    # channel above the OTA: outputs, control, reference and replica drain to the CMFB
    high_top, high_bottom = cmfb_box[1], ota_box[3]
    tracks = {"outp": 1.5, "outn": 1.5, "vctl": 3.0, "vbref": 4.5, "vrep": 1.5}
    for net, dy in tracks.items():
        width = 1.0 if net in ("outp", "outn") else 0.6
        jog(cell, pin_at(pins["ota"], net, "top"), high_bottom,
            pin_at(pins["cmfb"], net, "bottom"), high_top, snap(high_bottom + dy), width)
    y_out = snap(high_bottom + tracks["outp"])
    for net, side in (("outp", -1), ("outn", 1)):
        x = pin_at(pins["cmfb"], net, "bottom")
        xa, xb = sorted((x, side * edge))
        rect(cell, "m4", xa, y_out - 0.5, xb, y_out + 0.5)
        label(cell, "m4", side * (edge - 0.5), y_out, net)

    # summing-node inputs straight out to the side edges on met4
    for name, side in (("inp", -1), ("inn", 1)):
        box = [b for e, b in pins["ota"][name] if e == ("left" if side < 0 else "right")][0]
        y = snap(box.center().y)
        xin = box.left if side < 0 else box.right
        vias(cell, box.left, box.bottom, box.right, box.top, "m3", "m4")
        xa, xb = sorted((xin, side * edge))
        rect(cell, "m4", xa, y - 0.3, xb, y + 0.3)
        label(cell, "m4", side * (edge - 0.5), y, PORTS[name])

    # clock, reference and bias pins up to the top edge, trim pins down to the bottom edge
    for name, boxes_ in pins["cmfb"].items():
        for side, box in boxes_:
            if side == "top":
                rect(cell, "m3", box.left, box.top - 0.5, box.right, top)
                label(cell, "m3", box.center().x, top - 0.5, PORTS.get(name, name))
    for name, boxes_ in pins["trimdac"].items():
        for side, box in boxes_:
            if side == "bottom":
                rect(cell, "m3", box.left, 0.0, box.right, box.bottom + 0.5)
                label(cell, "m3", box.center().x, 0.5, PORTS.get(name, name))
    return cell


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core = draw_core()
    LY.write(out)
    box = core.dbbox()
    print(f"layout: wrote {out}, core {box.width():.2f} x {box.height():.2f} um")
