"""Trim DAC layout"""
from kit import LY, snap, rect, label, cut_array, vias, mos, mos_width, tap, ring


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
