"""Rows of devices between routing channels"""

from kit import SD, RHEAD, snap, rect, label, via1_at, via2_at, mos, mos_width, tap, mim, res_hpo


# ---------------------------------------------------------------------------
# rows of devices between routing channels
#
# Terminals leave a row as straight met1 stubs (MIM plates on met3) into the
# channel above or below, where each net has a met2 track, and a net found in
# several channels gets one met3 column across the rows between them.

CLEAR = 0.8          # device area to the inner edge of its ring
RING = 0.41
HEAD = 0.7           # diffusion edge to the row edge on the contact-row side
MARGIN = 0.45        # channel edge to its outer tracks
TRACK = 0.32
TRACK_GAP = 0.22
REACH = {"m1": 0.45, "m3": 0.75}
COLUMN = 0.4
COLUMN_PITCH = 0.75
CAP_KEEPOUT = 1.6    # capm edge to a foreign met3 column's centre


class Mos:
    """Fingers of one diffusion: gates one net a finger, strips one net a strip."""

    def __init__(self, kind, w, l, gates, strips, lvt=False):
        assert len(strips) == len(gates) + 1
        self.kind, self.w, self.l, self.lvt = kind, w, l, lvt
        self.gates, self.strips = list(gates), list(strips)
        self.width = mos_width(l, len(gates))
        self.height = w + HEAD
        # short gates too close for separate contact heads share one bar
        self.merged = l < 0.27 and len(gates) > 1
        assert not self.merged or len(set(gates)) == 1

    def strip_x(self, x, i):
        return snap(x + i * (self.l + SD) + SD / 2)

    def gate_x(self, x, i):
        return snap(x + SD + i * (self.l + SD) + self.l / 2)


class Res:
    """Poly resistor; back = True brings the top terminal down beside the body on met1."""

    def __init__(self, w, l, a, b, back=False):
        self.w, self.l, self.a, self.b, self.back = w, l, a, b, back
        self.width = snap(w + 0.86) if back else w
        self.height = l + 2 * RHEAD


class Cap:
    """MIM capacitor; both plates are taken to the channel on side toward (+1 up, -1 down)."""

    def __init__(self, w, l, top, bottom, toward=1):
        self.w, self.l, self.top, self.bottom, self.toward = w, l, top, bottom, toward
        self.width = snap(w + 0.28)
        self.height = l + 1.0


class Tap:
    """A tie column inside a row, to keep every diffusion near a tap."""

    def __init__(self):
        self.width = RING
        self.height = 1.0


def interdigit(pattern, devices, source, kind, w, l, lvt=False):
    """One diffusion whose fingers follow pattern, a letter a finger.

    devices maps a letter to (gate, drain). The strips alternate between the
    shared source and the drains, so fingers next to one drain strip must
    belong to one device (pairs, with single fingers allowed at the ends).
    """
    n = len(pattern)
    for drain_parity in (1, 0):
        strips = []
        for i in range(n + 1):
            if i % 2 != drain_parity:
                strips.append(source)
                continue
            owners = {pattern[j] for j in (i - 1, i) if 0 <= j < n}
            if len(owners) != 1:
                break
            strips.append(devices[owners.pop()][1])
        else:
            return Mos(kind, w, l, [devices[c][0] for c in pattern], strips, lvt)
    raise ValueError(f"pattern {pattern} splits a drain strip")


def single(kind, w, l, fingers, gate, drain, source, lvt=False):
    """A device of its own diffusion, fingers in parallel, the source on the outer strips."""
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return Mos(kind, w, l, [gate] * fingers, strips, lvt)


def line_up(items, x0=RING + CLEAR, gap=1.0):
    """Place items left to right; an item may be (object, gap after it)."""
    placed, x = [], x0
    for item in items:
        obj, after = item if isinstance(item, tuple) else (item, gap)
        placed.append((snap(x), obj))
        x += obj.width + after
    return placed


class Row:
    def __init__(self, kind, items, head="t", ring=True):
        self.kind, self.items, self.head, self.ring = kind, items, head, ring
        self.height = max(obj.height for _, obj in items)
        self.right = max(x + obj.width for x, obj in items)


class Pin:
    def __init__(self, net, x, side, layer, key):
        self.net, self.x, self.side, self.layer, self.key = net, snap(x), side, layer, key


def row_pins(rows, width):
    """Pins of every row by channel; row r lies between channels r and r + 1."""
    pins = {c: [] for c in range(len(rows) + 1)}
    for r, row in enumerate(rows):
        lo, hi = (r, "hi"), (r + 1, "lo")
        strips_to, heads_to = (lo, hi) if row.head == "t" else (hi, lo)
        for k, (x, obj) in enumerate(row.items):
            if isinstance(obj, Mos):
                for i, net in enumerate(obj.strips):
                    c, side = strips_to
                    pins[c].append(Pin(net, obj.strip_x(x, i), side, "m1", (r, k, "strip")))
                c, side = heads_to
                if obj.merged:
                    i = len(obj.gates) // 2
                    pins[c].append(Pin(obj.gates[i], obj.gate_x(x, i), side, "m1", (r, k, "head")))
                else:
                    for i, net in enumerate(obj.gates):
                        pins[c].append(Pin(net, obj.gate_x(x, i), side, "m1", (r, k, "head")))
            elif isinstance(obj, Tap):
                c, side = strips_to
                supply = "vss" if row.kind == "n" else "vdd"
                pins[c].append(Pin(supply, x + RING / 2, side, "m1", (r, k, "tap")))
            elif isinstance(obj, Res):
                pins[lo[0]].append(Pin(obj.a, x + obj.w / 2, lo[1], "m1", (r, k, "a")))
                if obj.back:
                    pins[lo[0]].append(Pin(obj.b, x + obj.w + 0.6, lo[1], "m1", (r, k, "b")))
                else:
                    pins[hi[0]].append(Pin(obj.b, x + obj.w / 2, hi[1], "m1", (r, k, "b")))
            else:
                c, side = hi if obj.toward > 0 else lo
                pins[c].append(Pin(obj.top, x + obj.width / 2, side, "m3", (r, k, "top")))
                pins[c].append(Pin(obj.bottom, x + 0.2, side, "m3", (r, k, "bottom")))
        if row.ring:
            supply = "vss" if row.kind == "n" else "vdd"
            c, side = strips_to
            for x in (RING / 2, width - RING / 2):
                pins[c].append(Pin(supply, x, side, "m1", (r, None, "ring")))
    return pins


def choose_columns(rows, pins, width, order=()):
    """One met3 column a net that reaches several channels; returns {net: (x, c_lo, c_hi)}."""
    reach = {}
    for c, plist in pins.items():
        for p in plist:
            reach.setdefault(p.net, []).append((c, p.x))
    caps = []
    for r, row in enumerate(rows):
        for x, obj in row.items:
            if isinstance(obj, Cap):
                caps.append((r, x + 0.14, x + 0.14 + obj.w))
    taken = []
    for c, plist in pins.items():
        for p in plist:
            if p.layer == "m3":
                taken.append((p.x, c, c))

    def free(x, c_lo, c_hi):
        if x < 1.0 or x > width - 1.0:
            return False
        for tx, a, b in taken:
            if a <= c_hi and c_lo <= b and abs(tx - x) < COLUMN_PITCH:
                return False
        for r, x1, x2 in caps:
            if c_lo <= r < c_hi and x1 - CAP_KEEPOUT < x < x2 + CAP_KEEPOUT:
                return False
        return True

    def extent(net):
        cs = [c for c, _ in reach[net]]
        return min(cs), max(cs)

    nets = [n for n in reach if extent(n)[0] < extent(n)[1]]
    nets.sort(key=lambda n: (order.index(n) if n in order else len(order), extent(n)[0] - extent(n)[1]))
    columns = {}
    for net in nets:
        c_lo, c_hi = extent(net)
        xs = sorted(x for _, x in reach[net])
        centre = xs[len(xs) // 2]
        for k in range(20000):
            x = snap(centre + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1))
            if free(x, c_lo, c_hi):
                break
        else:
            raise RuntimeError(f"no room for the column of {net}")
        taken.append((x, c_lo, c_hi))
        columns[net] = (x, c_lo, c_hi)
    return columns


def assign_tracks(plist, columns, c):
    """Left-edge track packing, in the order forced by stubs that face each other."""
    xs = {}
    for p in plist:
        xs.setdefault(p.net, []).append(p.x)
    for net, (x, c_lo, c_hi) in columns.items():
        if net in xs and c_lo <= c <= c_hi:
            xs[net].append(x)
    span = {n: (snap(min(v) - 0.3), snap(max(v) + 0.3)) for n, v in xs.items()}
    below = {n: set() for n in xs}
    for a in plist:
        if a.side != "lo":
            continue
        for b in plist:
            if b.side == "hi" and b.layer == a.layer and b.net != a.net and abs(a.x - b.x) < REACH[a.layer]:
                below[b.net].add(a.net)
    order = sorted(xs, key=lambda n: span[n][0])
    tracks, done = [], set()
    while len(done) < len(order):
        line, end = [], -1e9
        for n in order:
            if n in done or not below[n] <= done or span[n][0] < end + 0.3:
                continue
            line.append(n)
            end = span[n][1]
        if not line:
            left = [n for n in order if n not in done]
            raise RuntimeError(f"channel {c}: facing stubs leave no order for {left}")
        tracks.append(line)
        done.update(line)
    return tracks, span


def via3_at(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - COLUMN / 2, y - COLUMN / 2, x + COLUMN / 2, y + COLUMN / 2)
    rect(cell, "m4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def guard_ring(cell, x1, y1, x2, y2, kind):
    """Taps around a row, with met1 only on the sides, so that stubs cross the top and bottom."""
    tap(cell, x1, y1, x2, y1 + RING, kind, metal=False)
    tap(cell, x1, y2 - RING, x2, y2, kind, metal=False)
    tap(cell, x1, y1 + RING, x1 + RING, y2 - RING, kind)
    tap(cell, x2 - RING, y1 + RING, x2, y2 - RING, kind)
    for layer in ("li", "m1"):
        rect(cell, layer, x1 + 0.04, y1 + 0.04, x1 + RING - 0.04, y2 - 0.04)
        rect(cell, layer, x2 - RING + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if kind == "n":
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def draw_row(cell, row, r, y1, width):
    """Devices of one row and its ring. Returns the row's top and where each terminal ends."""
    base = y1 + RING + CLEAR
    top = base + row.height
    y2 = top + CLEAR + RING
    ends = {(r, None, "ring"): (y1 + 0.2, y2 - 0.2)}

    # place the devices
    for k, (x, obj) in enumerate(row.items):
        if isinstance(obj, Mos):
            y0 = top - HEAD - obj.w if row.head == "t" else base + HEAD
            mos(cell, x, y0, obj.kind, obj.w, obj.l, row.head * len(obj.gates), lvt=obj.lvt, merge=obj.merged)
            strip = y0 if row.head == "t" else y0 + obj.w
            head = y0 + obj.w + 0.325 if row.head == "t" else y0 - 0.325
            ends[(r, k, "strip")] = (strip, strip)
            ends[(r, k, "head")] = (head, head)
        elif isinstance(obj, Tap):
            tap(cell, x, base, x + RING, top, "p" if row.kind == "n" else "n")
            ends[(r, k, "tap")] = (base + 0.2, top - 0.2)
        elif isinstance(obj, Res):
            res = res_hpo(cell, x, base, obj.w, 1, obj.l)
            ends[(r, k, "a")] = (res["a"][1] + 0.2, None)
            ends[(r, k, "b")] = (None, res["b"][3] - 0.2)
            if obj.back:
                xb = x + obj.w + 0.6
                rect(cell, "m1", res["b"][0], res["b"][1], xb + 0.13, res["b"][3])
                ends[(r, k, "b")] = (res["b"][3] - 0.2, None)
        else:
            yc = base + 0.5
            mim(cell, x + 0.14, yc, obj.w, obj.l)
            ends[(r, k, "top")] = (yc + 0.2, yc + obj.l - 0.2)
            ends[(r, k, "bottom")] = (yc, yc + obj.l)

    # cover each run of like transistors with one implant, and one lvtn
    runs, run = [], []
    for x, obj in row.items + [(None, None)]:
        if isinstance(obj, Mos) and run and run[-1][1].lvt == obj.lvt:
            run.append((x, obj))
            continue
        if run:
            runs.append(run)
        run = [(x, obj)] if isinstance(obj, Mos) else []
    for run in runs:
        xa = run[0][0]
        xb = run[-1][0] + run[-1][1].width
        w = max(o.w for _, o in run)
        ya, yb = (top - HEAD - w, top - HEAD) if row.head == "t" else (base + HEAD, base + HEAD + w)
        rect(cell, "nsdm" if row.kind == "n" else "psdm", xa - 0.125, ya - 0.125, xb + 0.125, yb + 0.125)
        if run[0][1].lvt:
            rect(cell, "lvtn", xa - 0.18, ya - 0.31, xb + 0.18, yb + 0.31)

    if row.ring:
        guard_ring(cell, 0, y1, width, y2, "p" if row.kind == "n" else "n")
    return y2, ends


def draw_pin(cell, p, ends, edge, ty, landed):
    """Stub from a terminal to its track: met1 with via1, or met3 with via2 for MIM plates.

    A stub that lands within 0.5 um of another of its net joins that one's via on met1,
    because two vias so close would overlap or break the via spacing.
    """
    lo_end, hi_end = ends[p.key]
    start = hi_end if p.side == "lo" else lo_end
    if p.layer == "m1":
        ya, yb = sorted((start, ty))
        rect(cell, "m1", p.x - 0.13, ya, p.x + 0.13, yb)
        near = [x for x in landed if abs(x - p.x) < 0.5]
        if near:
            rect(cell, "m1", min(near[0], p.x) - 0.13, ty - 0.16, max(near[0], p.x) + 0.13, ty + 0.16)
        else:
            via1_at(cell, p.x, ty)
            landed.append(p.x)
        return
    if p.key[2] == "top":
        # top plate on met4 out to a via3 landing just inside the channel
        land = snap(edge + (0.4 if p.side == "lo" else -0.4))
        ya, yb = sorted((start, land))
        rect(cell, "m4", p.x - 0.3, ya, p.x + 0.3, yb)
        via3_at(cell, p.x, land)
        start = land
    ya, yb = sorted((start, ty))
    rect(cell, "m3", p.x - COLUMN / 2, ya, p.x + COLUMN / 2, yb)
    via2_at(cell, p.x, ty)


def stack(cell, rows, ports=(), wide=(), order=(), name="block"):
    """Draw rows bottom to top with their channels, route every net and label the ports."""
    width = snap(max(row.right for row in rows) + CLEAR + RING)
    pins = row_pins(rows, width)
    columns = choose_columns(rows, pins, width, order)
    print(f"{name}: {sum(len(p) for p in pins.values())} pins, {len(columns)} columns")

    # pack the tracks of each channel
    plans = {}
    for c, plist in pins.items():
        tracks, span = assign_tracks(plist, columns, c)
        heights = [max(0.8 if n in wide else TRACK for n in line) for line in tracks]
        plans[c] = (tracks, span, heights)

    # set out the channels and rows from the bottom
    y = 0.0
    track_y, row_y, channel_y = {}, [], []
    for c in range(len(rows) + 1):
        tracks, span, heights = plans[c]
        start = y
        y += MARGIN
        for line, h in zip(tracks, heights):
            for n in line:
                track_y[(c, n)] = snap(y + h / 2)
            y += h + TRACK_GAP
        y = snap(max(y - TRACK_GAP + MARGIN, start + 1.5))
        channel_y.append((start, y))
        if c < len(rows):
            row_y.append(y)
            y = snap(y + 2 * (RING + CLEAR) + rows[c].height)
    height = y

    # draw the rows
    ends = {}
    tops = []
    for r, row in enumerate(rows):
        y2, row_ends = draw_row(cell, row, r, row_y[r], width)
        ends.update(row_ends)
        tops.append(y2)

    # join the n-wells of neighbouring PMOS rows across their channel
    for r in range(len(rows) - 1):
        if rows[r].kind == "p" and rows[r + 1].kind == "p" and rows[r].ring and rows[r + 1].ring:
            rect(cell, "nwell", -0.18, tops[r], width + 0.18, row_y[r + 1])

    # draw the stubs, tracks and columns
    landed = {}
    for c, plist in pins.items():
        for p in plist:
            edge = channel_y[c][0] if p.side == "lo" else channel_y[c][1]
            draw_pin(cell, p, ends, edge, track_y[(c, p.net)], landed.setdefault((c, p.net), []))
    for c, (tracks, span, heights) in plans.items():
        for line, h in zip(tracks, heights):
            for n in line:
                ty = track_y[(c, n)]
                rect(cell, "m2", span[n][0] + 0.14, ty - h / 2, span[n][1] - 0.14, ty + h / 2)
    for net, (x, c_lo, c_hi) in columns.items():
        ys = [track_y[(c, net)] for c in range(c_lo, c_hi + 1) if (c, net) in track_y]
        rect(cell, "m3", x - COLUMN / 2, min(ys), x + COLUMN / 2, max(ys))
        for yv in ys:
            via2_at(cell, x, yv)

    # label the ports on their tracks
    for port in ports:
        c = min(c for c, n in track_y if n == port)
        label(cell, "m2", plans[c][1][port][0] + 0.3, track_y[(c, port)], port)
    return width, height
