"""CMFB layout"""
import klayout.db as kdb

from kit import (
    LY, snap, rect, label, cut_array, vias, via1_at, via2_at, mos, mos_width, gate_bar, tap, ring, mim, res_hpo)
from bootsw import (
    cmfb_column, cmfb_track, cmfb_rail, cmfb_route, cmfb_devices, BOOT_W,
    PLAN, BOOT_H, draw_bootsw)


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
            via2_at(cell, x, y)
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
        via2_at(cell, x, y_vcm)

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
        via2_at(cell, xm, 3.0)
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
    via2_at(cell, columns["vctl"], 3.0)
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
        via1_at(cell, col_out, yo)
        via2_at(cell, col_out, yo)
        xs = snap((sense_term[0] + sense_term[2]) / 2)
        via1_at(cell, xs, 4.0)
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
        via1_at(cell, x, y_diode)
    rect(cell, "m2", md[0] - 0.16, y_diode - 0.16, x_link + 0.16, y_diode + 0.16)
    yg = sum(mirror["rows"]["t"]) / 2
    hs = mirror["heads"]["t"]
    xg = snap((hs[3][0] + hs[3][1]) / 2)
    via1_at(cell, xg, yg)
    rect(cell, "m2", xg - 0.16, yg - 0.16, x_link + 0.16, yg + 0.16)
    rect(cell, "m2", x_link - 0.16, y_low - 0.16, x_link + 0.16, yg + 0.16)
    via1_at(cell, md[2], y_out)
    rect(cell, "m2", x_out - 0.16, y_out - 0.16, md[2] + 0.16, y_out + 0.16)
    via2_at(cell, x_out, y_out)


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
        via1_at(cell, x, y_am)
    rect(cell, "m2", sd[0] - 0.16, y_am - 0.16, x6 - 0.5 + 0.16, y_am + 0.16)
    via1_at(cell, sd[2], y_ao)
    rect(cell, "m2", columns["ao"] - 0.16, y_ao - 0.16, sd[2] + 0.16, y_ao + 0.16)
    via2_at(cell, columns["ao"], y_ao)
    for x in (sd[1], sd[3]):
        via1_at(cell, x, y_at)
    xt = tail["sd"][1]
    rect(cell, "m1", xt - 0.13, 8.4, xt + 0.13, y_at + 0.16)
    via1_at(cell, xt, y_at)
    rect(cell, "m2", xt - 0.16, y_at - 0.16, sd[3] + 0.16, y_at + 0.16)

    # vsense riser through the ring gap
    ya = pair["rows"]["b"]
    rect(cell, "m1", centre - 0.13, 4.0 - 0.16, centre + 0.13, ya[1])
    via1_at(cell, centre, 4.0)

    # vcm onto the B gates
    yb = sum(pair["rows"]["t"]) / 2
    xv = pair["heads"]["t"][0][0] + 0.2
    via1_at(cell, xv, yb)
    rect(cell, "m2", columns["vcm"] - 0.185, yb - 0.16, xv + 0.16, yb + 0.16)
    via2_at(cell, columns["vcm"], yb)
    cmfb_column(cell, columns["vcm"], yb - 0.2, y_top[1])

    # icmfb line under the pair
    y_ic = 5.4
    xs = []
    for dev in (tail, diode):
        h = dev["heads"]["b"][0]
        x = snap((h[0] + h[1]) / 2)
        via1_at(cell, x, sum(dev["rows"]["b"]) / 2)
        rect(cell, "m2", x - 0.16, y_ic, x + 0.16, sum(dev["rows"]["b"]) / 2)
        xs.append(x)
    xd = diode["sd"][0]
    rect(cell, "m1", xd - 0.13, diode["rows"]["b"][0], xd + 0.13, 7.6)
    cmfb_track(cell, y_ic, xs + [columns["icmfb"]])
    via2_at(cell, columns["icmfb"], y_ic)
    cmfb_column(cell, columns["icmfb"], y_ic - 0.2, y_top[1])

    # xa6 source into the ring
    xs6 = diode["sd"][1]
    rect(cell, "m1", xs6 - 0.13, 8.4, xs6 + 0.13, 9.2)
    rect(cell, "m1", xs6 - 0.13, 8.9, rx2 - 0.1, 9.2)

    # ring to vss
    via1_at(cell, columns["vss"], ry2 + 0.2)
    via2_at(cell, columns["vss"], ry2 + 0.2)
    cmfb_column(cell, columns["vss"], ry2, y_boot + PLAN["vss"][1] - 0.2)
    via2_at(cell, columns["vss"], y_boot + sum(PLAN["vss"]) / 2)

    # aen from xa5 up to its column
    y_en = 10.9
    xa = tail["sd"][0]
    rect(cell, "m1", xa - 0.13, 8.4, xa + 0.13, 9.36)
    via1_at(cell, xa, 9.2)
    rect(cell, "m2", xa - 0.16, 9.2, xa + 0.16, y_en)
    cmfb_track(cell, y_en, [xa, columns["aen"]])
    via2_at(cell, columns["aen"], y_en)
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
        via1_at(cell, x, y_rt)
    rect(cell, "m2", sd[1] - 0.16, y_rt - 0.16, xt + 0.16, y_rt + 0.16)
    via1_at(cell, sd[2], y_vb)
    rect(cell, "m2", columns["vbref"] - 0.16, y_vb - 0.16, sd[2] + 0.16, y_vb + 0.16)
    via2_at(cell, columns["vbref"], y_vb)
    for x in (sd[0], sd[4]):
        via1_at(cell, x, y_rd)
    rect(cell, "m2", sd[0] - 0.16, y_rd - 0.16, x_link + 0.16, y_rd + 0.16)

    # vrep up its column onto the xr1 gates
    yb = sum(pair["rows"]["b"]) / 2
    hb = pair["heads"]["b"][0]
    xg = snap((hb[0] + hb[1]) / 2)
    via1_at(cell, xg, yb)
    rect(cell, "m2", columns["vrep"] - 0.185, yb - 0.16, xg + 0.16, yb + 0.16)
    via2_at(cell, columns["vrep"], yb)
    cmfb_column(cell, columns["vrep"], 0, yb + 0.2)

    # vcm onto the xr2 gates
    yv = sum(pair["rows"]["t"]) / 2
    xv = pair["heads"]["t"][0][0] + 0.2
    via1_at(cell, xv, yv)
    rect(cell, "m2", columns["vcm"] - 0.185, yv - 0.16, xv + 0.16, yv + 0.16)
    via2_at(cell, columns["vcm"], yv)

    # icmfb line under the pair
    y_ic = y0 + 0.8
    h = tail["heads"]["b"][0]
    x = snap((h[0] + h[1]) / 2)
    yg5 = sum(tail["rows"]["b"]) / 2
    via1_at(cell, x, yg5)
    rect(cell, "m2", x - 0.16, y_ic, x + 0.16, yg5)
    cmfb_track(cell, y_ic, [x, columns["icmfb"]])
    via2_at(cell, columns["icmfb"], y_ic)

    # xr5 source into the ring, ring to vss
    xs5 = tail["sd"][1]
    rect(cell, "m1", xs5 - 0.13, y_pair + 1.4, xs5 + 0.13, y_pair + 2.2)
    rect(cell, "m1", xs5 - 0.13, y_pair + 1.9, rx2 - 0.1, y_pair + 2.2)
    y_vss = ry2 - 0.205
    via1_at(cell, columns["vss"], y_vss)
    via2_at(cell, columns["vss"], y_vss)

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
