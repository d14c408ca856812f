"""Switched-capacitor network layout"""

import klayout.db as kdb

from kit import write_leaf, LY, snap, rect, label, cut_array, vias, via1_at, via2_at, mos, tap, ring, mim
from bootsw import BOOT_W, BOOT_H, draw_bootsw


# ---------------------------------------------------------------------------
# capacitor array: 7 x 11 units of 0.25 pF, the outer ring and the centre column dummies

UNIT = 11.03
GAP = 1.6                 # keeps neighbouring bottom plates 1.2 apart (capm.2b)
PITCH = UNIT + GAP
COLUMNS = 5               # columns -5 .. 5, rows -3 .. 3
ROWS = 3

# channel heights between rows (lower, upper), and the channels that each row's
# top and bottom plates reach
CHANNEL = {(-3, -2): 6.9, (-2, -1): 4.5, (-1, 0): 3.9, (0, 1): 3.9, (1, 2): 4.5, (2, 3): 6.9}
TAPS = {2: {"top": (2, 3), "bottom": (2, 3)},
        1: {"top": (1, 2), "bottom": (1, 2)},
        0: {"top": (0, 1), "bottom": (-1, 0)},
        -1: {"top": (-2, -1), "bottom": (-2, -1)},
        -2: {"top": (-3, -2), "bottom": (-3, -2)}}
# channel -> (row that taps it, 1 if the channel lies above that row, else -1)
TAPPED_FROM = {channel: (row, 1 if channel[0] == row else -1)
               for row, plates in TAPS.items() for channel in plates.values()}

# m2 slots in a channel, counted from the tapping row's plate edge. Each pair of
# mirrored nets takes two slots: slot A carries the p net on the left half and the
# n net on the right half, slot B the other halves, and the two swap at the centre.
# Top-plate slots lie 1.34 um or more from both rows' capm (the islands' m3).
# An empty slot separates the nets that move between the phases (c1l, c3r, out)
# from the summing-node island (sum, c1r, c3l), because coupling across that
# boundary moves charge into the island and shifts the gain and the pole.
SLOT0 = 0.45
SLOT = 0.6
SLOTS = {(2, 3): {"c1l": 0, "c3r": 2, "c1r": 5, "c3l": 7},
         (-3, -2): {"c1l": 0, "c3r": 2, "c1r": 5, "c3l": 7},
         (1, 2): {"out": 0, "sum": 3},
         (-2, -1): {"out": 0, "sum": 3},
         (0, 1): {"sum": 2},
         (-1, 0): {"out": 0}}

# capacitors: top-plate net and bottom-plate net, without the side letter
NETS = {"c1": ("c1r", "c1l"), "c2": ("sum", "out"), "c3": ("c3l", "c3r")}

# right half of rows 2, 1 and 0 (columns 1 to 4); None is a dummy
RIGHT_HALF = {2: [("c1", "p"), ("c3", "p"), ("c3", "n"), ("c1", "n")],
              1: [("c2", "p"), ("c2", "n"), ("c2", "n"), ("c2", "p")],
              0: [("c2", "p"), ("c2", "p"), ("c2", "n"), None]}

TAB = 2.5                 # tap offset from a unit's centre
CROSS = 1.0               # crossover jogs at -CROSS (p, m2) and +CROSS (n, m1)
CROSS_BACK = 0.8          # the n track returns to m2 this far left of -CROSS


def swap(side):
    return "n" if side == "p" else "p"


def unit_at(i, j):
    """(capacitor, side) of the unit in column i, row j, or None for a dummy.

    The left half mirrors the right half with p and n exchanged, and the lower rows
    are the upper rows turned by 180 degrees, so every capacitor of each side has
    its centroid at the array's centre. The centre column holds dummies because a
    unit on the axis would be its own mirror image.
    """
    if abs(i) == COLUMNS or abs(j) == ROWS or i == 0:
        return None
    if j < 0:
        i, j = -i, -j
    if i > 0:
        return RIGHT_HALF[j][i - 1]
    unit = RIGHT_HALF[j][-i - 1]
    return None if unit is None else (unit[0], swap(unit[1]))


def column_x(i):
    return snap(i * PITCH)


def row_bottom(j):
    y = 0.0
    for k in range(-ROWS, j):
        y += UNIT + CHANNEL[(k, k + 1)]
    return snap(y)


def row_top(j):
    return snap(row_bottom(j) + UNIT)


def slot_y(channel, index):
    row, direction = TAPPED_FROM[channel]
    if direction > 0:
        return snap(row_top(row) + SLOT0 + SLOT * index)
    return snap(row_bottom(row) - SLOT0 - SLOT * index)


ARRAY_HALF = snap(COLUMNS * PITCH + UNIT / 2)
ARRAY_TOP = row_top(ROWS)


# ---------------------------------------------------------------------------
# supply and clock lines in a band under the array, on met4

# Each clock family lies beside its own edges only, with the supplies between the
# families and round vcmi. With ph1eb beside ph2, 30 fF of coupling lifted ph2 past
# 50 mV on the phase-1 edge at ff_cold, and the strobe's lead on ph2 read 0.94 ns.
BAND = ["ph1e", "ph1eb", "ph1", "ph1b", "vss", "vcmi", "vdd", "ph2", "ph2b",
        "ph2e", "ph2eb", "rst", "rstb"]
BAND_TOP = -2.5
BAND_PITCH = 1.2
BAND_Y = {net: snap(BAND_TOP - BAND_PITCH * k) for k, net in enumerate(BAND)}
BAND_W = 0.8


# ---------------------------------------------------------------------------
# side block (p side, left of the array; the n side is its mirror image)

SIDE_W = 46.5
SIDE_GAP = 1.0            # side block to the ring's capm
RING_GAP = 0.7            # keeps the ring's implant 0.38 from the switch's own ties
RING_T = 0.41
BOOT_X = snap(1.0 + RING_T + RING_GAP)
S1_Y = 0.0
S7_Y = snap(ARRAY_TOP - BOOT_H)
VSS_X, VDD_X = 19.4, 20.9
# the static rst pair keeps the two clock families apart, as in the band
CLOCKS = ["ph1e", "ph1eb", "ph1", "ph1b", "rst", "rstb", "ph2", "ph2b", "ph2e", "ph2eb"]
CLOCK_X = {net: snap(22.3 + 0.8 * k) for k, net in enumerate(CLOCKS)}
# moving nets first, vcmi between them and the island
BUSES = ["c1l", "c3r", "out", "vcmi", "c3l", "c1r", "sum"]
BUS_X = {net: snap(39.2 + 1.0 * k) for k, net in enumerate(BUSES)}
BUS_W = 0.6
TG_X = 30.5
TG_Y0 = 14.0
TG_PITCH = 10.6
# transmission gates from the bottom: (name, a, b, en, enb)
GATES = [("s8", "c3r", "vcmi", "ph1", "ph1b"),
         ("s2", "c1l", "vcmi", "ph2", "ph2b"),
         ("s3", "c1r", "vcmi", "ph1e", "ph1eb"),
         ("s6", "c3l", "vcmi", "ph1e", "ph1eb"),
         ("s4", "c1r", "sum", "ph2e", "ph2eb"),
         ("s5", "c3l", "sum", "ph2e", "ph2eb"),
         ("s9", "sum", "vcmi", "rst", "rstb")]
SIDE_X = snap(-(ARRAY_HALF + SIDE_GAP + SIDE_W))


def via34(cell, x, y, half=0.25):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - half, y - half, x + half, y + half)
    rect(cell, "m4", x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------------------
# transmission gate in its guard ring

TG_W = 5.95
TG_H = 8.81
TG_PINS = {"a": (6.55, 0.95), "b": (7.55, 1.75), "vss": (-0.3, 3.0), "vdd": (-0.3, 6.8),
           "en": (-0.3, TG_H + 0.6), "enb": (-0.3, TG_H + 1.2)}


def draw_tgate():
    cell = LY.create_cell("network_tgate")
    y_diff = 2.3

    # draw the NMOS (2 x 5 um) and PMOS (2 x 1 um), strips a b a, gates contacted on top
    nmos = mos(cell, 1.01, y_diff, "n", 5.0, 0.15, "tt", merge=True)
    pmos = mos(cell, 2.85, y_diff + 4.0, "p", 1.0, 0.15, "tt", merge=True)

    # add the PMOS well and its vdd tie
    tap(cell, 4.42, y_diff + 4.0, 4.83, y_diff + 5.0, "n")
    rect(cell, "nwell", 2.67, y_diff + 3.82, 5.01, y_diff + 5.18)

    # surround both with a vss guard ring
    ring(cell, 0, 0, TG_W, TG_H, "p")

    # take the strips down to the a and b bars, and those out to met4
    ya, yb = TG_PINS["a"][1], TG_PINS["b"][1]
    for dev, bottom in ((nmos, y_diff), (pmos, y_diff + 4.0)):
        for k, x in enumerate(dev["sd"]):
            y = ya if k != 1 else yb
            rect(cell, "m1", x - 0.13, y - 0.16, x + 0.13, bottom + 0.1)
            via1_at(cell, x, y)
    rect(cell, "m2", nmos["sd"][0] - 0.16, ya - 0.15, TG_PINS["a"][0], ya + 0.15)
    rect(cell, "m2", nmos["sd"][1] - 0.16, yb - 0.15, TG_PINS["b"][0], yb + 0.15)
    for pin in ("a", "b"):
        x, y = TG_PINS[pin]
        vias(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "m2", "m4")

    # bring the ring and the well tie out to the left
    via1_at(cell, 0.205, TG_PINS["vss"][1])
    rect(cell, "m2", TG_PINS["vss"][0], TG_PINS["vss"][1] - 0.15, 0.365, TG_PINS["vss"][1] + 0.15)
    x_tie = 4.625
    via1_at(cell, x_tie, TG_PINS["vdd"][1])
    rect(cell, "m2", TG_PINS["vdd"][0], TG_PINS["vdd"][1] - 0.15, x_tie + 0.16, TG_PINS["vdd"][1] + 0.15)

    # bring the gates up through the ring, then out to the left
    for dev, pin in ((nmos, "en"), (pmos, "enb")):
        heads = dev["heads"]["t"]
        x = snap((heads[0][0] + heads[-1][1]) / 2)
        y = snap(sum(dev["rows"]["t"]) / 2)
        via1_at(cell, x, y)
        top = TG_PINS[pin][1]
        rect(cell, "m2", x - 0.15, y, x + 0.15, top + 0.15)
        rect(cell, "m2", TG_PINS[pin][0], top - 0.15, x + 0.15, top + 0.15)
    return cell


# ---------------------------------------------------------------------------
# side block

def guard_bootsw(cell, x0, y0):
    """A vss guard ring around a bootstrapped switch at (x0, y0), joined to its vss rail."""
    g = RING_GAP + RING_T
    ring(cell, x0 - g, y0 - g, x0 + BOOT_W + g, y0 + BOOT_H + g, "p")
    for x in (1.0, 7.0, 13.0):
        rect(cell, "m1", x0 + x - 0.3, y0 + BOOT_H - 0.4, x0 + x + 0.3, y0 + BOOT_H + RING_GAP + 0.2)


def draw_side():
    boot = draw_bootsw()
    gate = draw_tgate()
    cell = LY.create_cell("network_side")
    reach = {}                # lowest and highest connection of every vertical line

    def touch(net, y):
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))

    def to_bus(net, x_from, y):
        """met4 from x_from to a net bus, down to it by via3."""
        x = BUS_X[net]
        rect(cell, "m4", x_from, y - 0.2, x + 0.25, y + 0.2)
        via34(cell, x, y)
        touch(net, y)

    def to_clock(net, x_from, y, metal):
        x = CLOCK_X[net]
        if metal == "m4":
            rect(cell, "m4", x_from, y - 0.2, x + 0.25, y + 0.2)
            via34(cell, x, y)
        else:
            rect(cell, "m2", x - 0.185, y - 0.15, x_from, y + 0.15)
            via2_at(cell, x, y)
        touch(net, y)

    # place S1 (inp to c1l, ph1) at the bottom and S7 (out to c3r, ph2) on top
    for y0, a_net, b_net, en, enb in ((S1_Y, None, "c1l", "ph1", "ph1b"),
                                     (S7_Y, "out", "c3r", "ph2", "ph2b")):
        cell.insert(kdb.DCellInstArray(boot.cell_index(), kdb.DTrans(BOOT_X, y0)))
        guard_bootsw(cell, BOOT_X, y0)

        # extend the rails to the supply lines
        y_vdd = (y0 + 15.2, y0 + 16.0)
        y_vss = (y0 + BOOT_H - 0.8, y0 + BOOT_H)
        rect(cell, "m2", BOOT_X + BOOT_W - 0.5, y_vdd[0], VDD_X + 0.5, y_vdd[1])
        vias(cell, VDD_X - 0.5, y_vdd[0], VDD_X + 0.5, y_vdd[1], "m2", "m3")
        rect(cell, "m2", BOOT_X + BOOT_W - 0.5, y_vss[0], VSS_X + 0.5, y_vss[1])
        vias(cell, VSS_X - 0.5, y_vss[0], VSS_X + 0.5, y_vss[1], "m2", "m3")
        touch("vdd", y_vdd[0])
        touch("vss", y_vss[0])

        # take the enables up through the ring and over to their clock lines
        for local, net, dy in ((9.5, en, 1.8), (10.5, enb, 2.6)):
            x = BOOT_X + local
            y = snap(y0 + BOOT_H + dy)
            rect(cell, "m3", x - 0.2, y0 + BOOT_H - 0.2, x + 0.2, y + 0.25)
            via34(cell, x, y)
            to_clock(net, x, y, "m4")

        # run the switch terminals across to the net buses
        x_a, x_b = BOOT_X + 0.25, BOOT_X + BOOT_W - 0.25
        y_b = snap(y0 + (23.0 if a_net is None else 20.6))
        rect(cell, "via3", x_b - 0.1, y_b - 0.1, x_b + 0.1, y_b + 0.1)
        to_bus(b_net, x_b - 0.25, y_b)
        y_a = snap(y0 + 19.6)
        rect(cell, "via3", x_a - 0.1, y_a - 0.1, x_a + 0.1, y_a + 0.1)
        if a_net is None:
            # filter input out to the block's outer edge
            rect(cell, "m4", 0.0, y_a - 0.3, x_a + 0.25, y_a + 0.3)
        else:
            to_bus(a_net, x_a - 0.25, y_a)

    # place the transmission gates and wire them to the lines
    for k, (_, a_net, b_net, en, enb) in enumerate(GATES):
        y0 = snap(TG_Y0 + TG_PITCH * k)
        cell.insert(kdb.DCellInstArray(gate.cell_index(), kdb.DTrans(TG_X, y0)))
        x_pin = TG_X + TG_PINS["a"][0]
        to_bus(a_net, x_pin - 0.25, y0 + TG_PINS["a"][1])
        x_pin = TG_X + TG_PINS["b"][0]
        to_bus(b_net, x_pin - 0.25, y0 + TG_PINS["b"][1])
        for pin, net in (("en", en), ("enb", enb)):
            to_clock(net, TG_X + TG_PINS[pin][0], y0 + TG_PINS[pin][1], "m2")
        for pin, x in (("vss", VSS_X), ("vdd", VDD_X)):
            y = y0 + TG_PINS[pin][1]
            rect(cell, "m2", x - 0.185, y - 0.15, TG_X + TG_PINS[pin][0], y + 0.15)
            via2_at(cell, x, y)
            touch(pin, y)

    # draw the vertical lines: supplies, clocks and vcmi down into the band, net buses
    # between their ends
    for net in ["vss", "vdd"] + CLOCKS + ["vcmi"]:
        touch(net, BAND_Y[net])
    for channel, pairs in SLOTS.items():
        for base, first in pairs.items():
            touch(base, slot_y(channel, first))
    for net, (low, high) in reach.items():
        if net in ("vss", "vdd"):
            x, half = (VSS_X if net == "vss" else VDD_X), 0.5
        elif net in CLOCK_X:
            x, half = CLOCK_X[net], 0.2
        else:
            x, half = BUS_X[net], BUS_W / 2
        rect(cell, "m3", x - half, low - 0.45, x + half, high + 0.25)
        if net in BAND_Y:
            cut_array(cell, "via3", x - half + 0.06, BAND_Y[net] - 0.3, x + half - 0.06, BAND_Y[net] + 0.3, 0.2, 0.2)
            rect(cell, "m4", x - half, BAND_Y[net] - BAND_W / 2, x + half, BAND_Y[net] + BAND_W / 2)
    return cell, reach


# ---------------------------------------------------------------------------
# array

def bridge(cell, a, b):
    """Join two neighbouring dummies: met3 between the bottom plates, met4 with via3
    over it to both top plates, so that each dummy is shorted."""
    (i1, j1), (i2, j2) = sorted((a, b))
    if j1 == j2:
        x1, x2 = column_x(i1) + UNIT / 2, column_x(i2) - UNIT / 2
        yc = row_bottom(j1) + UNIT / 2
        rect(cell, "m3", x1, yc - 1.0, x2, yc + 1.0)
        cut_array(cell, "via3", x1 + 0.3, yc - 0.8, x2 - 0.3, yc + 0.8, 0.2, 0.2)
        rect(cell, "m4", x1 - 0.3, yc - 1.0, x2 + 0.3, yc + 1.0)
    else:
        y1, y2 = row_top(j1), row_bottom(j2)
        xc = column_x(i1)
        rect(cell, "m3", xc - 1.0, y1, xc + 1.0, y2)
        cut_array(cell, "via3", xc - 0.8, y1 + 0.3, xc + 0.8, y2 - 0.3, 0.2, 0.2)
        rect(cell, "m4", xc - 1.0, y1 - 0.3, xc + 1.0, y2 + 0.3)


def draw_array(cell, bus_x):
    """Units, dummies, taps and channel tracks. bus_x(net) gives each net's bus."""
    taps = {}                 # (channel, net without side, side) -> {slot: [x]}
    for i in range(-COLUMNS, COLUMNS + 1):
        for j in range(-ROWS, ROWS + 1):
            mim(cell, column_x(i) - UNIT / 2, row_bottom(j), UNIT, UNIT)
            unit = unit_at(i, j)
            if unit is None:
                continue
            cap, side = unit
            sign = 1 if side == "p" else -1
            near = (side == "p") == (i < 0)
            for plate, base, offset in (("top", NETS[cap][0], TAB), ("bottom", NETS[cap][1], -TAB)):
                channel = TAPS[j][plate]
                up = channel[0] == j
                index = SLOTS[channel][base] + (0 if near else 1)
                y = slot_y(channel, index)
                x = snap(column_x(i) + sign * offset)
                edge = row_top(j) if up else row_bottom(j)
                end = y + 0.25 if up else y - 0.25
                if plate == "top":
                    # reach an island of met3 clear of every capm on met4
                    inside = edge - 0.5 if up else edge + 0.5
                    rect(cell, "m4", x - 0.25, inside, x + 0.25, end)
                    rect(cell, "m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
                    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                else:
                    rect(cell, "m3", x - 0.25, edge, x + 0.25, end)
                rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                taps.setdefault((channel, base, side), {}).setdefault(index, []).append(x)

    # bridge every neighbouring pair of dummies, and the bottom centre one down to vss
    dummies = {(i, j) for i in range(-COLUMNS, COLUMNS + 1) for j in range(-ROWS, ROWS + 1)
               if unit_at(i, j) is None}
    for i, j in sorted(dummies):
        for other in ((i + 1, j), (i, j + 1)):
            if other in dummies:
                bridge(cell, (i, j), other)
    y_vss = BAND_Y["vss"]
    rect(cell, "m3", -1.0, y_vss - 0.4, 1.0, row_bottom(-ROWS))
    cut_array(cell, "via3", -0.8, y_vss - 0.3, 0.8, y_vss + 0.3, 0.2, 0.2)

    # route the tracks: p nets out to the left, n nets out to the right, crossed at
    # the centre where a net has taps on both halves
    for channel, pairs in SLOTS.items():
        for base, first in pairs.items():
            y_a, y_b = slot_y(channel, first), slot_y(channel, first + 1)
            p = taps.get((channel, base, "p"), {})
            n = taps.get((channel, base, "n"), {})
            p_a, p_b = p.get(first, []), p.get(first + 1, [])
            n_a, n_b = n.get(first, []), n.get(first + 1, [])
            xp, xn = bus_x(base + "p"), bus_x(base + "n")
            via2_at(cell, xp, y_a)
            via2_at(cell, xn, y_a)
            if not p_b:
                rect(cell, "m2", xp - 0.2, y_a - 0.15, max(p_a) + 0.2, y_a + 0.15)
                rect(cell, "m2", min(n_a) - 0.2, y_a - 0.15, xn + 0.2, y_a + 0.15)
                continue

            # run p on A from its bus to the jog, then on B to the last tap
            rect(cell, "m2", xp - 0.2, y_a - 0.15, -CROSS + 0.15, y_a + 0.15)
            rect(cell, "m2", -CROSS - 0.15, min(y_a, y_b) - 0.15, -CROSS + 0.15, max(y_a, y_b) + 0.15)
            rect(cell, "m2", -CROSS - 0.15, y_b - 0.15, max(p_b) + 0.2, y_b + 0.15)

            # run n on A from its bus, under the p track on m1, back to m2 on B
            back = -CROSS - CROSS_BACK
            rect(cell, "m2", CROSS - 0.16, y_a - 0.15, xn + 0.2, y_a + 0.15)
            via1_at(cell, CROSS, y_a)
            rect(cell, "m1", CROSS - 0.13, min(y_a, y_b) - 0.13, CROSS + 0.13, max(y_a, y_b) + 0.13)
            rect(cell, "m1", back - 0.13, y_b - 0.13, CROSS + 0.13, y_b + 0.13)
            via1_at(cell, back, y_b)
            rect(cell, "m2", min(n_b) - 0.2, y_b - 0.15, back + 0.16, y_b + 0.15)
    return taps


# ---------------------------------------------------------------------------
# leaf

def draw_network():
    side, reach = draw_side()
    cell = LY.create_cell("network")

    # place the side blocks, the n side mirrored about the array's axis
    cell.insert(kdb.DCellInstArray(side.cell_index(), kdb.DTrans(SIDE_X, 0)))
    cell.insert(kdb.DCellInstArray(side.cell_index(), kdb.DTrans(kdb.DTrans.M90, -SIDE_X, 0)))

    def bus_x(net):
        x = snap(SIDE_X + BUS_X[net[:-1]])
        return x if net.endswith("p") else -x

    draw_array(cell, bus_x)

    # join the two sides through the band
    for net, y in BAND_Y.items():
        if net in ("vss", "vdd"):
            x = SIDE_X + (VSS_X if net == "vss" else VDD_X) - 0.5
        elif net == "vcmi":
            x = SIDE_X + BUS_X["vcmi"] - BUS_W / 2
        else:
            x = SIDE_X + CLOCK_X[net] - 0.2
        rect(cell, "m4", x, y - BAND_W / 2, -x, y + BAND_W / 2)
        label(cell, "m4", 0, y, net)

    # label the ports and plate nets on their buses
    y_label = {"sum": 60.0, "out": 62.0, "c1r": 64.0, "c3l": 66.0, "c1l": 68.0, "c3r": 57.0}
    for base, y in y_label.items():
        low, high = reach[base]
        assert low < y < high, base
        for side_letter in "pn":
            x = bus_x(base + side_letter)
            rect(cell, "m3", x - BUS_W / 2, y - 0.3, x + BUS_W / 2, y + 0.3)
            label(cell, "m3", x, y, base + side_letter)

    # label the filter inputs on the outer edges
    y_in = S1_Y + 19.6
    for name, sign in (("inp", 1), ("inn", -1)):
        x = sign * (SIDE_X + 0.3)
        rect(cell, "m4", x - 0.3, y_in - 0.3, x + 0.3, y_in + 0.3)
        label(cell, "m4", x, y_in, name)
    return cell


if __name__ == "__main__":
    write_leaf("network", draw_network)
