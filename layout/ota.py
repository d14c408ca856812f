"""OTA layout"""
from kit import (
    LY, snap, rect, label, vias, wire, mos, mos_width, gate_bar, strip_vias, strap_multi, tap,
    ring, mim, RHEAD, res_hpo)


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
