"""Bootstrapped switch layout"""
from kit import LY, snap, rect, label, cut_array, vias, via1_at, via2_at, mos, mos_width, tap, mim


# ---------------------------------------------------------------------------
# channel routing, shared with the CMFB

TRACK_PITCH = 0.5        # m2 track pitch in a routing channel
COLUMN = 0.4       # m3 column width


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
            via1_at(cell, x, tracks[net])
            used.setdefault(net, []).append(x)
        else:
            continue
        rect(cell, "m1", x - 0.13, y0, x + 0.13, y1)
    for net, xs in used.items():
        if net in columns:
            xs = xs + [columns[net]]
            via2_at(cell, columns[net], tracks[net])
        cmfb_track(cell, tracks[net], xs)
    for net in tracks:
        if net not in used and net in columns:
            via2_at(cell, columns[net], tracks[net])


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
    via2_at(cell, columns["vdd"], sum(y_vdd) / 2)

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
