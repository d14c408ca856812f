"""Ullsift core layout"""

import klayout.db as kdb

from kit import write_leaf, LAYERS, LABEL, LY, snap, rect, label, vias
from ota import draw_ota
from cmfb import draw_cmfb
from trimdac import draw_trimdac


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
    write_leaf("core", draw_core)
