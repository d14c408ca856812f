"""Clock generator layout"""

from kit import write_leaf, LY, snap
from rows import Mos, Res, Cap, Row, single, stack, RING, CLEAR


PORTS = ["clk", "ph1", "ph1b", "ph1e", "ph1eb", "ph2", "ph2b", "ph2e", "ph2eb", "vdd", "vss"]
GAP = 1.0
FINGER = 4.0


def fingers(w):
    """Fold a wide PMOS into fingers of at most 4 um, so that the PMOS row stays low."""
    n = -(-w // FINGER)
    return snap(w / n), int(n)


def inverter(i, o, wn, wp):
    wf, nf = fingers(wp)
    return [(single("n", wn, 0.15, 1, i, o, "vss"), single("p", wf, 0.15, nf, i, o, "vdd"))]


def nor2(name, a, b, o, flip=False):
    x = f"{name}_x"
    slots = [(single("n", 1, 0.15, 1, a, o, "vss"), Mos("p", 4, 0.15, [a], ["vdd", x])),
             (single("n", 1, 0.15, 1, b, o, "vss"), Mos("p", 4, 0.15, [b], [x, o]))]
    if flip:
        slots = [(n, Mos("p", p.w, p.l, p.gates, p.strips[::-1])) for n, p in slots[::-1]]
    return slots


def driver(name, i, out, outb, mirror=False):
    t, s, u, v = (f"{name}_{n}" for n in "tsuv")
    slots = [(Mos("n", 0.42, 0.15, ["vdd"], [i, t]), Mos("p", 1, 0.15, ["vss"], [i, t]))]
    slots += inverter(i, s, 0.42, 1)
    slots += inverter(t, u, 0.8, 3)
    slots += inverter(s, v, 0.8, 3)
    slots += inverter(u, out, 2, 7.5)
    slots += inverter(v, outb, 2, 7.5)
    caps = [(0.25, Cap(4, 4, u, "vss", toward=-1)), (0.75, Cap(4, 4, v, "vss", toward=-1))]
    if mirror:
        slots, caps = slots[::-1], [(1 - share, cap) for share, cap in caps]
    return slots, caps, []


def lead(name, i, o):
    r = f"{name}_r"
    slots = [(single("n", 2, 1, 1, r, "vss", "vss"), None)] + inverter(r, o, 3, 2)
    return slots, [], [Res(0.35, 12, i, r, back=True)]


def gap(name, i, o, mirror=False):
    # The delay node takes the lower head, next to its gates, and the input
    # comes back down beside the body, because every femtofarad on the delay
    # node lengthens the non-overlap time.
    r = f"{name}_r"
    slots = [(None, single("p", 3.5, 1.5, 2, r, "vdd", "vdd"))] + inverter(r, o, 2, 12)
    return slots[::-1] if mirror else slots, [], [Res(0.35, 22, r, i, back=True)]


def draw_clockgen():
    cell = LY.create_cell("clockgen")

    # Each delay sits beside the NOR input that it drives, and each NOR beside the
    # lead delay and early driver that it drives, because the wiring on f1, f2,
    # n1, n2 and the delay nodes adds straight to the non-overlap time. The late
    # nets l1b and l2b take the long way round.
    blocks = [
        driver("o1", "l1b", "ph1b", "ph1"),
        gap("g2", "l2b", "f2"),
        (nor2("nor1", "ckp", "f2", "n1", flip=True), [], []),
        lead("l1", "n1", "l1b"),
        driver("o1e", "n1", "ph1e", "ph1eb"),
        (inverter("clk", "ckn", 1, 2.5) + inverter("ckn", "ckp", 1, 2.5), [], []),
        driver("o2e", "n2", "ph2e", "ph2eb", mirror=True),
        lead("l2", "n2", "l2b"),
        (nor2("nor2", "ckn", "f1", "n2"), [], []),
        gap("g1", "l1b", "f1", mirror=True),
        driver("o2", "l2b", "ph2b", "ph2", mirror=True),
    ]

    # line the slots up, NMOS under PMOS
    x = RING + CLEAR
    nmos, pmos, res, caps_top = [], [], [], []
    for slots, caps, resistors in blocks:
        x_block = x
        for n, p in slots:
            if n is not None:
                nmos.append((snap(x), n))
            if p is not None:
                pmos.append((snap(x), p))
            x += max(d.width for d in (n, p) if d is not None) + GAP
        for r in resistors:
            res.append(((x_block + x) / 2, r))
        for share, cap in caps:
            caps_top.append((x_block + share * (x - x_block), cap))
    width = x

    # place the MIM loads under their nets and the driver loads over theirs
    load_nets = ["ckn", "ckp", "n1", "n2", "l1b", "l2b", "f1", "f2"]
    xs = {}
    for xd, d in nmos + pmos:
        for net in d.gates + d.strips:
            xs.setdefault(net, []).append(xd)
    wanted = sorted((sum(xs[n]) / len(xs[n]), Cap(3.2, 3.2, n, "vss", toward=1)) for n in load_nets)
    caps_bottom = spread(wanted, width)
    top = spread(res + caps_top, width, space=2.3)

    rows = [Row("n", caps_bottom), Row("n", nmos, head="t"), Row("p", pmos, head="b"), Row("n", top)]
    critical = ["g1_r", "g2_r", "f1", "f2", "n1", "n2"]
    width, height = stack(cell, rows, ports=PORTS, wide=("vdd", "vss"), order=critical, name="clockgen")
    return cell, width, height


def spread(wanted, width, space=1.7):
    """Place resistors and caps in a line near their wanted centres, at least space apart.

    Items that would overlap are merged into a cluster centred on their mean wish,
    which keeps the total displacement small.
    """
    clusters = []               # [wished left edge sum, count, items, total width]
    for centre, obj in sorted(wanted, key=lambda t: t[0]):
        clusters.append([centre - obj.width / 2, 1, [obj], obj.width])
        while len(clusters) > 1:
            a, b = clusters[-2], clusters[-1]
            left_a = a[0] / a[1]
            left_b = b[0] / b[1]
            if left_a + a[3] + space <= left_b:
                break
            offset = a[3] + space
            merged = [a[0] + b[0] - b[1] * offset, a[1] + b[1], a[2] + b[2], a[3] + space + b[3]]
            clusters[-2:] = [merged]
    placed = []
    lo, hi = RING + CLEAR, width - RING - CLEAR
    for total, count, objs, span in clusters:
        x = min(max(total / count, lo), hi - span)
        for obj in objs:
            placed.append((snap(x), obj))
            x += obj.width + space
    return placed


if __name__ == "__main__":
    write_leaf("clockgen", lambda: draw_clockgen()[0])
