"""SKY130 layers and device primitives"""
import os
import sys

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


# single vias with their landing pads
def via1_at(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2_at(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Write one leaf's GDS from the command line, OUT.gds or build/layout/NAME.gds
def write_leaf(name, draw):
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/layout/{name}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    cell = draw()
    LY.write(out)
    box = cell.dbbox()
    print(f"layout: wrote {out}, {name} {box.width():.2f} x {box.height():.2f} um "
          f"({box.width() * box.height():.0f} um2)")
