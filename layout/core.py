#!/usr/bin/env python3
# Drawn core of the channel (cells/core.spice), written as GDS by klayout.db

import sys

import klayout.db as db

# Device sizes: total W, L and fingers, as in cells/preamp.spice and
# cells/reset_loop.spice. The placement below is by hand and reads these.
SIZES = {
    "pre.XM1": (400, 0.35, 20),
    "pre.XM2": (400, 0.35, 20),
    "pre.XM3": (320, 2, 32),
    "pre.XM4": (288, 8, 72),
    "pre.XMB": (16, 8, 4),
    "pre.XMC": (360, 10, 36),
    "pre.XMR": (120, 0.5, 6),
    "pre.XMS": (240, 10, 24),
    "pre.XMA": (120, 0.5, 6),
    "pre.XMN1": (2, 4, 1),
    "pre.XMN2": (2, 4, 1),
    "pre.XMP": (120, 0.5, 6),
    "rst.XMD": (1, 4, 1),
    "rst.XMS": (1, 4, 1),
    "rst.XMP1": (1, 4, 1),
    "rst.XMP2": (1, 4, 1),
    "rst.XM1": (4, 1, 4),
    "rst.XM2": (4, 1, 4),
    "rst.XM3": (0.42, 6, 1),
    "rst.XM4": (0.42, 6, 1),
}

# Poly resistors: W and total L; each is drawn as straight segments of at
# most the given length, joined at their heads in li.
RESISTORS = {
    "pre.XR4": (2, 6.8, 6.8),
    "pre.XRC": (0.35, 24, 12),
    "pre.XRB": (0.35, 21.5, 10.75),
    "pre.XRF": (0.35, 4300, 43),
    "pre.XRR": (0.5, 280, 40),
    "pre.XRX": (0.5, 600, 40),
    "pre.XRS": (0.35, 1080, 43.2),
    "pre.XRN1": (0.35, 96, 16),
    "pre.XRN2": (0.35, 96, 16),
    "pre.XRP": (0.5, 280, 40),
}

# MIM capacitors: W, L
MIMS = {
    "core.XCF": (6.92, 6.92),
    "core.XCT": (3.01, 3.01),
    "pre.XCC": (16, 16),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20),
    "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

SD = 0.36        # source/drain strip between gates
LEVEL = 0.9      # pitch of bar levels beside a device
BAR = 0.4        # met2 bar height
WIRE = 0.4       # met3 drop and met4 trunk width
TRACK = 1.0      # trunk pitch in a band
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Dev:
    """Shapes in local coordinates, with met2 bars by net."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.bars = {}
        self.ox = 0.0
        self.oy = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def bar(self, net, x0, x1, yc):
        self.rect("met2", x0, yc - BAR / 2, x1, yc + BAR / 2)
        self.bars.setdefault(net, []).append((x0, x1, yc))

    def bbox(self):
        boxes = self.shapes
        return (min(s[1] for s in boxes), min(s[2] for s in boxes),
                max(s[3] for s in boxes), max(s[4] for s in boxes))

    def top(self):
        return self.bbox()[3] + self.oy

    def right(self):
        return self.bbox()[2] + self.ox

    def global_bars(self, net):
        return [(x0 + self.ox, x1 + self.ox, yc + self.oy) for x0, x1, yc in self.bars[net]]


def cuts(dev, layer, x0, y0, x1, y1, size, space):
    """An array of square cuts centred in a rectangle."""
    nx = max(1, int((x1 - x0 + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 + space + 1e-6) // (size + space)))
    assert x1 - x0 >= size - 1e-6 and y1 - y0 >= size - 1e-6, (dev.name, layer, x0, y0, x1, y1)
    sx = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
    sy = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = sx + i * (size + space)
            cy = sy + j * (size + space)
            dev.rect(layer, cx, cy, cx + size, cy + size)


def licons(dev, x0, y0, x1, y1):
    cuts(dev, "licon", x0, y0, x1, y1, 0.17, 0.17)


def mcons(dev, x0, y0, x1, y1):
    cuts(dev, "mcon", x0, y0, x1, y1, 0.17, 0.19)


def via1s(dev, x0, y0, x1, y1):
    cuts(dev, "via1", x0, y0, x1, y1, 0.15, 0.17)


def contact_column(dev, xc, y0, y1):
    """licon, li, mcon and met1 along a diffusion or tap strip from y0 to y1."""
    licons(dev, xc - 0.085, y0, xc + 0.085, y1)
    count = max(1, int((y1 - y0 + 0.17 + 1e-6) // 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    ly0 = snap((y0 + y1) / 2 - span / 2) - 0.08
    ly1 = ly0 + span + 0.16
    dev.rect("li", xc - 0.085, ly0, xc + 0.085, ly1)
    mcons(dev, xc - 0.085, ly0, xc + 0.085, ly1)
    return ly0 - 0.03, ly1 + 0.03


def mos(name, kind, wf, length, gates, strips, gate_at, bar_at, body, taps=("L", "R")):
    """A MOS row of vertical fingers on one diffusion.

    gates: net of each finger; strips: net of each diffusion strip (None for an
    uncontacted series node); gate_at: net -> (side, level) of its gate bar;
    bar_at: net -> ("in", fraction of the finger) or ("below", level);
    body: the well or substrate net, tied by tap columns at the chosen ends.
    """
    dev = Dev(name)
    nf = len(gates)
    assert len(strips) == nf + 1
    pitch = length + SD
    x_end = nf * pitch + SD
    implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    dev.rect("diff", 0, 0, x_end, wf)
    dev.rect(implant, -0.17, -0.13, x_end + 0.17, wf + 0.13)

    # gate fingers and their contacts
    def level_y(side, level):
        if side == "top":
            y0 = wf + 0.25 + level * LEVEL
        else:
            y0 = -0.25 - level * LEVEL - 0.17
        return y0, y0 + 0.17

    reach = {"top": [wf + 0.15] * nf, "bottom": [-0.15] * nf}
    contacts = {}
    for j, net in enumerate(gates):
        for side, level in gate_at[net]:
            y0, y1 = level_y(side, level)
            if side == "top":
                reach["top"][j] = max(reach["top"][j], y1 + 0.08)
            else:
                reach["bottom"][j] = min(reach["bottom"][j], y0 - 0.08)
            contacts.setdefault((side, level), []).append(j)
    for j in range(nf):
        xg = SD + j * pitch
        dev.rect("poly", xg, reach["bottom"][j], xg + length, reach["top"][j])
    for (side, level), fingers in contacts.items():
        y0, y1 = level_y(side, level)
        for j in fingers:
            xg = SD + j * pitch
            licons(dev, xg + 0.09, y0, xg + length - 0.09, y1)
        first = SD + min(fingers) * pitch
        last = SD + max(fingers) * pitch + length
        dev.rect("npc", first - 0.1, y0 - 0.1, last + 0.1, y1 + 0.1)
        # one bar for each run of fingers of a net, split where another net
        # is contacted on the same level
        runs = []
        for j in sorted(fingers):
            if runs and gates[runs[-1][-1]] == gates[j]:
                runs[-1].append(j)
            else:
                runs.append([j])
        for run in runs:
            net = gates[run[0]]
            bx0 = SD + run[0] * pitch
            bx1 = SD + run[-1] * pitch + length
            dev.rect("li", bx0, y0, bx1, y1)
            mcons(dev, bx0 + 0.06, y0, bx1 - 0.06, y1)
            dev.rect("met1", bx0, y0 - 0.06, bx1, y1 + 0.06)
            via1s(dev, bx0 + 0.1, y0 - 0.06 + 0.07, bx1 - 0.1, y1 + 0.06 - 0.07)
            dev.bar(net, bx0, bx1, (y0 + y1) / 2)

    # diffusion strips and tap columns, each a column of contacts to met1
    columns = []
    for i, net in enumerate(strips):
        if net is not None:
            columns.append((net, i * pitch + SD / 2))
    tap_w = 0.34
    tap_h = max(wf, 0.6)
    tap_y0 = wf / 2 - tap_h / 2
    for end in taps:
        tx0 = -0.34 - tap_w if end == "L" else x_end + 0.34
        dev.rect("tap", tx0, tap_y0, tx0 + tap_w, tap_y0 + tap_h)
        dev.rect(tap_implant, tx0 - 0.17, tap_y0 - 0.13, tx0 + tap_w + 0.17, tap_y0 + tap_h + 0.13)
        columns.append((body, tx0 + tap_w / 2))
    for net, xc in columns:
        if abs(xc - x_end / 2) > x_end / 2:
            m0, m1 = contact_column(dev, xc, tap_y0 + 0.13, tap_y0 + tap_h - 0.13)
        else:
            m0, m1 = contact_column(dev, xc, 0.1, wf - 0.1)
        side, where = bar_at[net]
        if side == "in":
            yc = snap(wf * where)
        else:
            yc = -0.75 - where * LEVEL
            m0 = min(m0, yc - BAR / 2)
        dev.rect("met1", xc - 0.13, m0, xc + 0.13, m1)
        via1s(dev, xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
    for net in bar_at:
        xs = [xc for n, xc in columns if n == net]
        if not xs:
            continue
        side, where = bar_at[net]
        yc = snap(wf * where) if side == "in" else -0.75 - where * LEVEL
        dev.bar(net, min(xs) - 0.2, max(xs) + 0.2, yc)

    # a long row keeps every diffusion within 15 um of a tap (latch-up), so a
    # tap row runs under it, tied to the end columns
    tap_row = None
    if x_end > 20:
        below = [yc for side, yc in [(bar_at[n][0], -0.75 - bar_at[n][1] * LEVEL) for n in bar_at] if side == "below"]
        ry1 = (min(below) - BAR / 2 - 0.4) if below else -0.34
        ry0 = ry1 - 0.34
        tap_row = (ry0, ry1)
        dev.rect("tap", -0.34 - tap_w, ry0, x_end + 0.34 + tap_w, ry1)
        dev.rect(tap_implant, -0.34 - tap_w - 0.17, ry0 - 0.13, x_end + 0.34 + tap_w + 0.17,
                 ry1 + 0.13 if below else -0.13)
        licons(dev, -0.34 - tap_w + 0.2, ry0 + 0.085, x_end + 0.34 + tap_w - 0.2, ry1 - 0.085)
        dev.rect("li", -0.34 - tap_w, ry0 + 0.085, x_end + 0.34 + tap_w, ry1 - 0.085)
        for end in taps:
            xc = -0.34 - tap_w / 2 if end == "L" else x_end + 0.34 + tap_w / 2
            if below:
                mcons(dev, xc - 0.085, ry0 + 0.085, xc + 0.085, ry1 - 0.085)
                dev.rect("met1", xc - 0.13, ry0 + 0.025, xc + 0.13, tap_y0 + 0.5)
            else:
                dev.rect("tap", xc - tap_w / 2, ry1 - 0.01, xc + tap_w / 2, tap_y0 + 0.01)
                dev.rect("li", xc - 0.085, ry0 + 0.085, xc + 0.085, tap_y0 + 0.3)


    if kind == "p":
        tx0 = -0.34 - tap_w if "L" in taps else 0
        tx1 = x_end + 0.34 + tap_w if "R" in taps else x_end
        bottom = min(0, tap_y0) if tap_row is None else tap_row[0]
        dev.rect("nwell", tx0 - 0.3, bottom - 0.3, tx1 + 0.3, max(wf, tap_y0 + tap_h) + 0.3)
    return dev


def resistor(name, width, total, longest, net_a, net_b):
    """res_high_po as vertical segments joined at alternate heads in li."""
    dev = Dev(name)
    nseg = max(1, int(-(-total // longest)))
    seg = snap(total / nseg)
    assert abs(seg * nseg - total) < 1e-3 * total, (name, seg, nseg)
    pitch = snap(width + 0.5)
    head = 2.08
    height = head + seg + head
    contact_n = max(1, int((width - 0.16 + 0.35) // 0.54))
    for k in range(nseg):
        x = k * pitch
        dev.rect("poly", x, 0, x + width, height)
        dev.rect("polyres", x, head, x + width, head + seg)
        for y0 in (0.08, head + seg):
            span = contact_n * 0.19 + (contact_n - 1) * 0.35
            cx = snap(x + width / 2 - span / 2)
            for c in range(contact_n):
                dev.rect("licon", cx + c * 0.54, y0, cx + c * 0.54 + 0.19, y0 + 2.0)
        dev.rect("li", x, 0, x + width, head + 0.08)
        dev.rect("li", x, head + seg - 0.08, x + width, height)
    # joints alternate between the bottom and the top heads
    for k in range(nseg - 1):
        x0 = k * pitch
        x1 = (k + 1) * pitch + width
        if k % 2 == 0:
            dev.rect("li", x0, height - 0.6, x1, height)
        else:
            dev.rect("li", x0, 0, x1, 0.6)
    xl = (nseg - 1) * pitch
    # net_a at the bottom of the first segment, net_b at the free head of the last
    ends = [(net_a, 0, 0), (net_b, xl, 0 if nseg % 2 == 0 else head + seg - 0.08)]
    # a wide body takes its two terminals apart so that their drops can pass
    dev.term = {}
    for (net, x, y), offset in zip(ends, (0.35, width - 0.35) if width >= 1.5 else (width / 2, width / 2)):
        y0, y1 = (y, y + head + 0.08) if y == 0 else (y, height)
        xc = x + offset
        dev.term[net] = xc
        mcons(dev, xc - 0.085, y0 + 0.1, xc + 0.085, y1 - 0.1)
        dev.rect("met1", xc - 0.145, y0 + 0.04, xc + 0.145, y1 - 0.04)
        via1s(dev, xc - 0.075, y0 + 0.15, xc + 0.075, y1 - 0.15)
        dev.bar(net, xc - 0.3, xc + 0.3, (y0 + y1) / 2)
        dev.rect("met2", xc - 0.3, y0 + 0.1, xc + 0.3, y1 - 0.1)
    x_right = xl + width
    dev.rect("npc", -0.095, -0.095, x_right + 0.095, height + 0.095)
    dev.rect("psdm", -0.3, -0.3, x_right + 0.3, height + 0.3)
    grow = max(0.2, (1.27 - x_right) / 2)
    dev.rect("rpm", -grow, -0.2, x_right + grow, height + 0.2)
    return dev


def mim(name, width, length, tab=False, top_pad=False, top_left=False):
    """cap_mim_m3_1: bottom plate in met3, capm, and a small met4 contact to
    the top plate at its right edge.

    Magic counts met4 over the plate as met4 to met3 capacitance in parallel
    with the device, so the top plate is reached by a small pad rather than a
    met4 plate. tab adds a contact tab left of the bottom plate for the top
    plate of the unit before; top_pad brings the top plate to a met3 pad on the left,
    and top_left to a met4 pad on the left.
    """
    dev = Dev(name)
    mid = length / 2
    dev.rect("capm", 0, 0, width, length)
    dev.rect("met3", -0.2, -0.2, width + 0.2, length + 0.2)
    cuts(dev, "via3", width - 0.9, mid - 0.5, width - 0.2, mid + 0.5, 0.2, 0.2)
    dev.rect("met4", width - 1.0, mid - 0.6, width - 0.1, mid + 0.6)
    if tab:
        dev.rect("met3", -1.8, mid - 0.6, -0.2, mid + 0.6)
        cuts(dev, "via3", -1.7, mid - 0.5, -0.9, mid + 0.5, 0.2, 0.2)
    if top_left:
        cuts(dev, "via3", 0.2, mid - 0.5, 0.9, mid + 0.5, 0.2, 0.2)
        dev.rect("met4", -1.0, mid - 0.6, 1.0, mid + 0.6)
    if top_pad:
        cuts(dev, "via3", 0.2, mid - 0.5, 0.9, mid + 0.5, 0.2, 0.2)
        dev.rect("met4", -2.7, mid - 0.6, 1.0, mid + 0.6)
        dev.rect("met3", -2.7, mid - 0.6, -1.9, mid + 0.6)
        cuts(dev, "via3", -2.6, mid - 0.5, -2.0, mid + 0.5, 0.2, 0.2)
    return dev


def stack(name, parts):
    """Several devices drawn as one, each moved by (dx, dy)."""
    dev = Dev(name)
    for part, dx, dy in parts:
        for layer, x0, y0, x1, y1 in part.shapes:
            dev.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for net, bars in part.bars.items():
            for x0, x1, yc in bars:
                dev.bars.setdefault(net, []).append((x0 + dx, x1 + dx, yc + dy))
    return dev


def tie(name, net, width=2.0):
    """A substrate tap with a met2 bar, for a track that no device reaches."""
    dev = Dev(name)
    dev.rect("tap", 0, 0, width, 0.6)
    dev.rect("psdm", -0.13, -0.13, width + 0.13, 0.73)
    licons(dev, 0.2, 0.13, width - 0.2, 0.47)
    dev.rect("li", 0.1, 0.05, width - 0.1, 0.55)
    mcons(dev, 0.15, 0.12, width - 0.15, 0.48)
    dev.rect("met1", 0.05, 0.02, width - 0.05, 0.58)
    via1s(dev, 0.2, 0.2, width - 0.2, 0.4)
    dev.bar(net, 0, width, 0.3)
    return dev


def ring(name, x0, y0, x1, y1, width=0.34):
    """p-tap guard ring with its contacts, tied to met1 all round."""
    dev = Dev(name)
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        dev.rect("tap", bx0, by0, bx1, by1)
        dev.rect("psdm", bx0 - 0.13, by0 - 0.13, bx1 + 0.13, by1 + 0.13)
        dev.rect("li", bx0 + 0.085, by0 + 0.085, bx1 - 0.085, by1 - 0.085)
        dev.rect("met1", bx0 + 0.04, by0 + 0.04, bx1 - 0.04, by1 - 0.04)
    for bx0, by0, bx1, by1 in ((x0 + 0.6, y0, x1 - 0.6, y0 + width), (x0 + 0.6, y1 - width, x1 - 0.6, y1)):
        cuts(dev, "licon", bx0, by0 + 0.085, bx1, by1 - 0.085, 0.17, 0.17)
        cuts(dev, "mcon", bx0, by0 + 0.085, bx1, by1 - 0.085, 0.17, 0.19)
    for bx0, by0, bx1, by1 in ((x0, y0 + 0.6, x0 + width, y1 - 0.6), (x1 - width, y0 + 0.6, x1, y1 - 0.6)):
        cuts(dev, "licon", bx0 + 0.085, by0, bx1 - 0.085, by1, 0.17, 0.17)
        cuts(dev, "mcon", bx0 + 0.085, by0, bx1 - 0.085, by1, 0.17, 0.19)
    for xb, yc in ((x0 + 0.5, y1 - width / 2), (x1 - 2.7, y0 + width / 2)):
        via1s(dev, xb + 0.1, yc - 0.075, xb + 2.1, yc + 0.075)
        dev.bar("vss", xb, xb + 2.2, yc)
    return dev
class Routing:
    """met3 drops from device bars to met4 trunks in the bands between rows,
    and met3 spines on the right joining a net's trunks in several bands."""

    def __init__(self):
        self.wires = Dev("wires")
        self.bands = {}
        self.trunks = {}
        self.drops = []
        self.keepout = []

    def band(self, name, y0, tracks):
        self.bands[name] = (y0, list(tracks))
        return y0 + 0.6 + len(tracks) * TRACK

    def track_y(self, band, track):
        y0, tracks = self.bands[band]
        return y0 + 0.5 + tracks.index(track) * TRACK

    def via2(self, x, y):
        self.wires.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        self.wires.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def vertical(self, net, x, y0, y1):
        self.wires.rect("met3", x - WIRE / 2, y0, x + WIRE / 2, y1)
        self.drops.append((net, x, y0, y1))

    def reach(self, band, track, x):
        span = self.trunks.setdefault((band, track), [x, x])
        span[0] = min(span[0], x)
        span[1] = max(span[1], x)

    def drop(self, dev, net, bands, lx, track=None):
        """A met3 drop at x = lx in dev from the net's bars there to its track in each band."""
        bars = dev.global_bars(net)
        x = snap(dev.ox + lx)
        hits = [b for b in bars if b[0] + 0.19 <= x <= b[1] - 0.19]
        assert hits, (dev.name, net, x)
        if isinstance(bands, str):
            bands = (bands,)
        track = track or net
        ys = [b[2] for b in hits] + [self.track_y(band, track) for band in bands]
        self.vertical(net, x, min(ys) - 0.2, max(ys) + 0.2)
        for b in hits:
            self.via2(x, b[2])
        for band in bands:
            self.via3(x, self.track_y(band, track))
            self.reach(band, track, x)
        return x

    def plate_drop(self, net, x, y, band, track=None):
        """A met3 drop that starts on met3 (a MIM plate or pad)."""
        track = track or net
        ty = self.track_y(band, track)
        self.vertical(net, x, min(y, ty - 0.2), max(y, ty + 0.2))
        self.via3(x, ty)
        self.reach(band, track, x)

    def spine(self, net, x, tracks):
        ys = []
        for band, track in tracks:
            ty = self.track_y(band, track)
            self.reach(band, track, x)
            self.via3(x, ty)
            ys.append(ty)
        self.vertical(net, x, min(ys) - 0.2, max(ys) + 0.2)

    def finish(self):
        for (band, track), (x0, x1) in self.trunks.items():
            ty = self.track_y(band, track)
            self.wires.rect("met4", x0 - 0.2, ty - WIRE / 2, max(x1, x0 + 0.6) + 0.2, ty + WIRE / 2)

    def check(self):
        """Stop on met3 wires of two nets closer than the spacing rule."""
        drops = sorted(self.drops, key=lambda d: d[1])
        for i, (net, x, y0, y1) in enumerate(drops):
            for other, ox, oy0, oy1 in drops[i + 1:]:
                if ox - x >= WIRE + 0.3:
                    break
                if other != net and oy0 < y1 + 0.3 and y0 < oy1 + 0.3:
                    raise SystemExit("met3 %s at x=%.2f meets %s at x=%.2f" % (net, x, other, ox))
            for kx0, ky0, kx1, ky1, nets in self.keepout:
                if net not in nets and x + WIRE / 2 > kx0 and x - WIRE / 2 < kx1 and y1 > ky0 and y0 < ky1:
                    raise SystemExit("met3 %s at x=%.2f crosses a capacitor of %s" % (net, x, knet))


def main(path):
    routing = Routing()
    placed = []

    def fingers(key):
        width, length, count = SIZES[key]
        return width / count, length, count

    def at(dev, x, y):
        dev.ox, dev.oy = x, y
        placed.append(dev)
        return dev

    def alternate(count, even, odd):
        return [even if i % 2 == 0 else odd for i in range(count + 1)]

    # row 1: Cf as five units in series and the test capacitor
    cf_w, cf_l = MIMS["core.XCF"]
    ct_w, ct_l = MIMS["core.XCT"]
    # XCF1 and XCT sit at the right end of the in trunk, so that the trunk ends
    # short of the units that carry the inner nodes and pre_out
    x_cf1 = 117.5
    xct = at(mim("XCT", ct_w, ct_l), x_cf1 - 5.0, 0)
    units = []
    # XCF5 is turned over, pre_out on its bottom plate and its top plate met
    # from XCF4's, so that only three inner nodes carry a bottom plate
    for k in range(5):
        units.append(at(mim("XCF%d" % (k + 1), cf_w, cf_l, tab=0 < k < 4, top_left=k == 4), x_cf1 + k * 10.2, 0))
    for k in range(4):
        x0 = units[k].ox + cf_w - 0.1
        x1 = units[k + 1].ox - 0.8
        routing.wires.rect("met4", x0, cf_l / 2 - 0.6, x1, cf_l / 2 + 0.6)
    for k, unit in enumerate(units):
        routing.keepout.append((unit.ox - 1.8 - 1.34, -1.34, unit.ox + cf_w + 1.34, cf_l + 1.34,
                                ("in",) if k == 0 else ()))
    routing.keepout.append((xct.ox - 1.34, -1.34, xct.ox + ct_w + 1.34, ct_l + 1.34, ("in",)))
    ground = at(tie("tie", "vss"), 10.0, 2.0)
    row1_top = cf_l + 0.2

    b1 = row1_top + 1.5
    b1_top = routing.band("B1", b1, ["vss", "in", "vss2"])

    # row 2: input device between the two halves of its cascode, then the
    # reset mirror, the reset pair and the tail mirror
    wf, length, count = fingers("pre.XM1")
    xm1 = mos("pre.XM1", "p", wf, length, ["in"] * count, alternate(count, "vdd_in", "input_drain"),
              {"in": [("top", 0), ("bottom", 0)]}, {"vdd_in": ("in", 0.3), "input_drain": ("in", 0.7)},
              "vdd_in")
    wf, length, count = fingers("pre.XM2")
    half = count // 2
    xm2 = [mos("pre.XM2" + side, "p", wf, length, ["cas"] * half, alternate(half, "input_drain", "pre_amp"),
               {"cas": [("top", 0)]}, {"input_drain": ("in", 0.3), "pre_amp": ("in", 0.7)}, "input_drain")
           for side in "ab"]
    wf, length, count = fingers("pre.XMA")
    xma = mos("pre.XMA", "p", wf, length, ["shift_gate"] * count, alternate(count, "input_drain", "aux_mirror"),
              {"shift_gate": [("top", 0)]}, {"input_drain": ("in", 0.3), "aux_mirror": ("in", 0.7)},
              "input_drain", taps=("R",))

    wf, length, _ = fingers("rst.XM3")
    dummy_l = mos("rst.dummy3", "n", wf, length, ["vss"], ["vss", "vss"], {"vss": [("top", 0)]},
                  {"vss": ("below", 0)}, "vss", taps=("L",))
    mirror = mos("rst.XM34", "n", wf, length, ["m1", "m1"], ["m1", "vss", "in"], {"m1": [("top", 0)]},
                 {"vss": ("below", 0), "m1": ("below", 1), "in": ("below", 2)}, "vss", taps=())
    dummy_r = mos("rst.dummy4", "n", wf, length, ["vss"], ["vss", "vss"], {"vss": [("top", 0)]},
                  {"vss": ("below", 0)}, "vss", taps=("R",))

    # ABBA of unit fingers, AABBBBAA with a dummy tied to the tail at each end
    wf, length, count = fingers("rst.XM1")
    pair_gates = ["tail", "rst_sense", "rst_sense", "vref", "vref", "vref", "vref", "rst_sense", "rst_sense", "tail"]
    pair_strips = ["tail", "tail", "m1", "tail", "in", "tail", "in", "tail", "m1", "tail", "tail"]
    pair = mos("rst.XM12", "p", wf, length, pair_gates, pair_strips,
               {"tail": [("top", 0)], "rst_sense": [("top", 1)], "vref": [("top", 2)]},
               {"tail": ("below", 0), "m1": ("below", 1), "in": ("below", 2), "vdd": ("below", 3)},
               "vdd", taps=("L",))
    wf, length, _ = fingers("rst.XMP1")
    tail_mirror = mos("rst.XMP12", "p", wf, length, ["ptail_g", "ptail_g"], ["ptail_g", "vdd", "tail"],
                      {"ptail_g": [("top", 0)]}, {"vdd": ("below", 0), "ptail_g": ("below", 1), "tail": ("below", 2)},
                      "vdd", taps=("R",))

    # The aux mirror sits beside XMA, because aux_mirror is the high-impedance
    # node inside the cascode's loop and a long wire there costs phase margin.
    wf, length, _ = fingers("pre.XMN1")
    xmn1 = mos("pre.XMN1", "n", wf, length, ["aux_mirror"], ["aux_n1", "aux_mirror"], {"aux_mirror": [("top", 0)]},
               {"aux_n1": ("in", 0.2), "vss": ("in", 0.5), "aux_mirror": ("in", 0.8)}, "vss")
    xmn2 = mos("pre.XMN2", "n", wf, length, ["aux_mirror"], ["aux_n2", "aux"], {"aux_mirror": [("top", 0)]},
               {"aux_n2": ("in", 0.2), "vss": ("in", 0.5), "aux": ("in", 0.8)}, "vss")
    xrn1 = resistor("pre.XRN1", *RESISTORS["pre.XRN1"], "aux_n1", "vss")
    xrn2 = resistor("pre.XRN2", *RESISTORS["pre.XRN2"], "aux_n2", "vss")

    y2 = b1_top + 1.0 + 2.0
    at(xm2[0], 0.0, y2)
    at(xm1, 10.7, y2)
    at(xm2[1], 28.5, y2)
    at(xma, 37.0, y2)
    guard = at(ring("guard", -2.2, -1.9, 45.0, fingers("pre.XM1")[0] + 2.0), 0.0, y2)
    at(xmn1, 47.5, y2)
    at(xrn1, xmn1.right() + 2.0, y2)
    at(xmn2, xrn1.right() + 2.0, y2)
    at(xrn2, xmn2.right() + 2.0, y2)
    at(dummy_l, xrn2.right() + 3.0, y2)
    at(mirror, dummy_l.ox + dummy_l.bbox()[2] + 0.6, y2)
    at(dummy_r, mirror.ox + mirror.bbox()[2] + 0.6, y2)
    at(pair, dummy_r.ox + dummy_r.bbox()[2] + 3.0, y2)
    at(tail_mirror, pair.ox + 14.3, y2)
    row2_top = max(d.top() for d in placed[-14:])

    b2 = row2_top + 1.0
    b2_top = routing.band("B2", b2, ["vss", "vdd", "vdd_in", "input_drain", "cas", "aux_mirror", "aux_n1", "aux_n2", "aux",
                                     "shift_gate", "pre_amp", "m1", "tail", "vref", "rst_sense", "ptail_g", "irst"])

    # row 3: load cascode, irst divider, bias resistors
    wf, length, count = fingers("pre.XM3")
    xm3 = mos("pre.XM3", "n", wf, length, ["ibias_pre"] * count, alternate(count, "load_mid", "pre_amp"),
              {"ibias_pre": [("top", 0)]}, {"pre_amp": ("in", 0.2), "vss": ("in", 0.5), "load_mid": ("in", 0.8)},
              "vss")
    sink_units = 12
    wf, length, _ = fingers("rst.XMD")
    divider = mos("rst.XMD", "n", wf, length, ["irst"] * sink_units, alternate(sink_units, "vss", "irst"),
                  {"irst": [("top", 0)]}, {"vss": ("below", 0), "irst": ("below", 1)}, "vss")
    wf, length, _ = fingers("rst.XMS")
    series = mos("rst.XMS", "n", wf, length, ["irst"] * sink_units,
                 ["vss"] + [None] * (sink_units - 1) + ["ptail_g"],
                 {"irst": [("top", 0)]}, {"vss": ("below", 0), "ptail_g": ("below", 1)}, "vss")
    sink = stack("rst.sink", [(divider, 0, 0), (series, 0, wf + 3.6)])
    xrc = resistor("pre.XRC", *RESISTORS["pre.XRC"], "ibias_pre", "bias_gate")
    xrb = resistor("pre.XRB", *RESISTORS["pre.XRB"], "bias_source", "vss")
    xr4 = resistor("pre.XR4", *RESISTORS["pre.XR4"], "load_source", "vss")

    y3 = b2_top + 1.0 + 0.2
    at(xm3, 0.7, y3)
    at(sink, xm3.right() + 2.0, y3 + 2.0)
    at(xrc, sink.right() + 2.0, y3)
    at(xrb, xrc.right() + 2.0, y3)
    at(xr4, xrb.right() + 2.0, y3)
    row3 = [xm3, sink, xrc, xrb, xr4]
    row3_top = max(d.top() for d in row3)

    b3 = row3_top + 1.0
    b3_top = routing.band("B3", b3, ["vss", "ibias_pre", "load_mid", "load_source", "bias_source", "bias_gate"])

    # row 4: load in eight rows of nine fingers, its reference beside it
    wf, length, count = fingers("pre.XM4")
    rows = 8
    assert count % rows == 0
    per_row = count // rows
    load_rows = [mos("pre.XM4", "n", wf, length, ["load_gate"] * per_row,
                     alternate(per_row, "load_source", "load_mid"), {"load_gate": [("top", 0)]},
                     {"load_mid": ("in", 0.2), "vss": ("in", 0.5), "load_source": ("in", 0.8)}, "vss")
                 for _ in range(rows)]
    load = stack("pre.XM4", [(part, 0, k * (wf + 1.8)) for k, part in enumerate(load_rows)])
    wf, length, count = fingers("pre.XMB")
    xmb = mos("pre.XMB", "n", wf, length, ["bias_gate"] * count, alternate(count, "bias_source", "bias_gate"),
              {"bias_gate": [("top", 0)]},
              {"bias_source": ("in", 0.2), "vss": ("in", 0.5), "bias_gate": ("in", 0.8)}, "vss")
    y4 = b3_top + 1.0 + 0.2
    at(load, 0.7, y4)
    at(xmb, load.right() + 2.0, y4)
    row4_top = max(load.top(), xmb.top())

    b4 = row4_top + 1.0
    b4_top = routing.band("B4", b4, ["vss", "load_gate", "bias_gate"])

    # row 5: load gate filter and its MOS capacitor beside it
    xrf = resistor("pre.XRF", *RESISTORS["pre.XRF"], "bias_gate", "load_gate")
    wf, length, count = fingers("pre.XMC")
    cap_rows = 4
    assert count % cap_rows == 0
    per_row = count // cap_rows
    cap_parts = [mos("pre.XMC", "n", wf, length, ["load_gate"] * per_row, ["vss"] * (per_row + 1),
                     {"load_gate": [("top", 0)]}, {"vss": ("in", 0.5)}, "vss") for _ in range(cap_rows)]
    xmc = stack("pre.XMC", [(part, 0, k * (wf + 2.0)) for k, part in enumerate(cap_parts)])
    y5 = b4_top + 1.0
    at(xrf, 0.7, y5)
    at(xmc, xrf.right() + 2.5, y5 + 0.5)
    row5_top = max(xrf.top(), xmc.top())

    b5 = row5_top + 1.0
    b5_top = routing.band("B5", b5, ["vdd_in", "shift_gate", "shift_diode"])

    # row 6: shift diode filter, its MOS capacitor and the diode load
    wf, length, count = fingers("pre.XMS")
    cap_rows = 3
    assert count % cap_rows == 0
    per_row = count // cap_rows
    scap_parts = [mos("pre.XMS", "p", wf, length, ["shift_gate"] * per_row, ["vdd_in"] * (per_row + 1),
                      {"shift_gate": [("top", 0)]}, {"vdd_in": ("in", 0.5)}, "vdd_in") for _ in range(cap_rows)]
    # the wells of the rows are 1.27 um apart, not merged
    xms = stack("pre.XMS", [(part, 0, k * (wf + 2.8)) for k, part in enumerate(scap_parts)])
    xrs = resistor("pre.XRS", *RESISTORS["pre.XRS"], "shift_diode", "shift_gate")
    xrx = resistor("pre.XRX", *RESISTORS["pre.XRX"], "shift_diode", "vss")
    y6 = b5_top + 1.0
    at(xms, 1.0, y6 + 0.5)
    at(xrs, xms.right() + 2.5, y6)
    at(xrx, xrs.right() + 2.0, y6)
    row6_top = max(xms.top(), xrs.top(), xrx.top())

    b6 = row6_top + 1.0
    b6_top = routing.band("B6", b6, ["vss", "vdd_in", "shift_gate", "shift_diode", "ref_source", "aux_source",
                                     "aux"])

    # row 7: auxiliary amplifier
    wf, length, count = fingers("pre.XMR")
    xmr = mos("pre.XMR", "p", wf, length, ["shift_diode"] * count, alternate(count, "ref_source", "shift_diode"),
              {"shift_diode": [("top", 0)]}, {"ref_source": ("in", 0.3), "shift_diode": ("in", 0.7)}, "ref_source")
    wf, length, count = fingers("pre.XMP")
    xmp = mos("pre.XMP", "p", wf, length, ["shift_gate"] * count, alternate(count, "aux_source", "aux"),
              {"shift_gate": [("top", 0)]}, {"aux_source": ("in", 0.3), "aux": ("in", 0.7)}, "aux_source")
    xrr = resistor("pre.XRR", *RESISTORS["pre.XRR"], "vdd_in", "ref_source")
    xrp = resistor("pre.XRP", *RESISTORS["pre.XRP"], "vdd_in", "aux_source")
    cc_w, cc_l = MIMS["pre.XCC"]
    xcc = mim("XCC", cc_w, cc_l, top_pad=True)
    y7 = b6_top + 1.0
    at(xrr, 1.0, y7)
    at(xmr, xrr.right() + 2.5, y7 + 0.5)
    at(xrp, xmr.right() + 2.5, y7)
    at(xmp, xrp.right() + 2.5, y7 + 0.5)
    at(xcc, xmp.right() + 5.0, y7 + 0.5)
    routing.keepout.append((xcc.ox - 1.34, xcc.oy - 1.34, xcc.ox + cc_w + 1.34, xcc.oy + cc_l + 1.34,
                            ("aux", "vss")))

    # drops, row by row
    drops = [
        # row 2, input device and cascode
        (xm2[0], "input_drain", "B2", -0.51), (xm2[0], "pre_amp", "B2", 1.5), (xm2[0], "cas", "B2", 3.0),
        # two drops join the gate bars at both ends of every finger and take in down to B1
        (xm1, "in", "B1", 7.0), (xm1, "in", "B1", 11.0), (xm1, "vdd_in", "B2", 2.0), (xm1, "input_drain", "B2", 4.0),
        (xm2[1], "input_drain", "B2", -0.51), (xm2[1], "pre_amp", "B2", 1.5), (xm2[1], "cas", "B2", 3.0),
        (xma, "input_drain", "B2", 0.5), (xma, "aux_mirror", "B2", 2.0), (xma, "shift_gate", "B2", 3.5),
        (guard, "vss", "B2", -1.4), (guard, "vss", "B1", 43.4, "vss2"), (ground, "vss", "B1", 1.0),
        # row 2, aux mirror
        (xmn1, "aux_n1", "B2", 0.18), (xmn1, "vss", "B2", 1.3), (xmn1, "aux_mirror", "B2", 2.5),
        (xmn1, "aux_mirror", "B2", 4.54),
        (xrn1, "aux_n1", "B2", xrn1.term["aux_n1"]), (xrn1, "vss", "B2", xrn1.term["vss"]),
        (xmn2, "aux_n2", "B2", 0.18), (xmn2, "vss", "B2", 1.3), (xmn2, "aux_mirror", "B2", 2.5),
        (xmn2, "aux", "B2", 4.54),
        (xrn2, "aux_n2", "B2", xrn2.term["aux_n2"]), (xrn2, "vss", "B2", xrn2.term["vss"]),
        # row 2, reset mirror, pair and tail mirror
        (dummy_l, "vss", "B2", 3.0), (dummy_r, "vss", "B2", 3.0),
        (mirror, "m1", "B2", 3.0), (mirror, "m1", "B2", 0.18), (mirror, "vss", "B2", 6.54),
        (mirror, "in", "B1", 12.9),
        (pair, "vdd", "B2", -0.51), (pair, "tail", "B2", 0.86), (pair, "tail", "B2", 13.1),
        (pair, "rst_sense", "B2", 2.2), (pair, "m1", "B2", 3.4), (pair, "vref", "B2", 5.0),
        (pair, "in", "B1", 7.0),
        (tail_mirror, "ptail_g", "B2", 2.0), (tail_mirror, "ptail_g", "B2", 0.18),
        (tail_mirror, "vdd", "B2", 5.5), (tail_mirror, "tail", "B2", 8.9),
        # row 3
        (xm3, "pre_amp", "B2", 10.0), (xm3, "ibias_pre", "B3", 20.0), (xm3, "load_mid", "B3", 30.0),
        (xm3, "vss", "B3", 40.0),
        (sink, "irst", "B2", 10.0), (sink, "vss", "B3", 20.0), (sink, "ptail_g", "B2", 52.5),
        (xrc, "ibias_pre", "B3", xrc.term["ibias_pre"]), (xrc, "bias_gate", "B3", xrc.term["bias_gate"]),
        (xrb, "bias_source", "B3", xrb.term["bias_source"]), (xrb, "vss", "B3", xrb.term["vss"]),
        (xr4, "load_source", "B3", xr4.term["load_source"]), (xr4, "vss", "B3", xr4.term["vss"]),
        # row 4
        (load, "load_mid", "B3", 20.0), (load, "load_source", "B3", 30.0), (load, "load_gate", "B4", 40.0),
        (load, "vss", "B4", 50.0),
        (xmb, "bias_source", "B3", 4.0), (xmb, "bias_gate", ("B3", "B4"), 12.0), (xmb, "vss", "B4", 20.0),
        # row 5
        (xrf, "bias_gate", "B4", xrf.term["bias_gate"]), (xrf, "load_gate", "B4", xrf.term["load_gate"]),
        (xmc, "load_gate", "B4", 20.0), (xmc, "vss", "B4", 40.0),
        # row 6
        (xms, "shift_gate", "B5", 20.0), (xms, "vdd_in", "B5", 40.0),
        (xrs, "shift_diode", "B5", xrs.term["shift_diode"]), (xrs, "shift_gate", "B6", xrs.term["shift_gate"]),
        (xrx, "shift_diode", "B5", xrx.term["shift_diode"]), (xrx, "vss", "B6", xrx.term["vss"]),
        # row 7
        (xrr, "vdd_in", "B6", xrr.term["vdd_in"]), (xrr, "ref_source", "B6", xrr.term["ref_source"]),
        (xmr, "ref_source", "B6", -0.51), (xmr, "shift_diode", "B6", 2.0),
        (xrp, "vdd_in", "B6", xrp.term["vdd_in"]), (xrp, "aux_source", "B6", xrp.term["aux_source"]),
        (xmp, "aux_source", "B6", -0.51), (xmp, "aux", "B6", 2.0), (xmp, "shift_gate", "B6", 3.5),
    ]
    for dev, net, bands, lx, *track in drops:
        routing.drop(dev, net, bands, lx, *track)

    # capacitor plates
    routing.plate_drop("in", xct.ox + ct_w / 2, ct_l, "B1")
    routing.plate_drop("in", units[0].ox + 1.0, cf_l, "B1")
    routing.plate_drop("vss", xcc.ox + cc_w / 2, xcc.oy, "B6")
    routing.plate_drop("aux", xcc.ox - 2.3, xcc.oy + cc_l / 2, "B6")

    # grounded tracks on both sides of in, a little longer than it and no
    # further, to keep metal away from the floating nodes of the Cf string
    x0, x1 = routing.trunks[("B1", "in")]
    for track in ("vss", "vss2"):
        routing.reach("B1", track, x0 - 2.0)
        routing.reach("B1", track, x1 + 2.0)

    # spines
    x_spine = max(d.right() for d in placed) + 3.0
    spines = [
        ("vss", [("B2", "vss"), ("B3", "vss"), ("B4", "vss"), ("B6", "vss")]),
        ("vdd_in", [("B2", "vdd_in"), ("B5", "vdd_in"), ("B6", "vdd_in")]),
        ("shift_gate", [("B2", "shift_gate"), ("B5", "shift_gate"), ("B6", "shift_gate")]),
        ("shift_diode", [("B5", "shift_diode"), ("B6", "shift_diode")]),
        ("aux", [("B2", "aux"), ("B6", "aux")]),
    ]
    for k, (net, tracks) in enumerate(spines):
        routing.spine(net, x_spine + k * TRACK, tracks)

    routing.check()
    routing.finish()
    if "--report" in sys.argv:
        for dev in placed:
            print("%-12s x %8.2f .. %8.2f  y %8.2f .. %8.2f" % (dev.name, dev.ox + dev.bbox()[0], dev.right(),
                                                             dev.oy + dev.bbox()[1], dev.top()))
        for (band, track), (x0, x1) in sorted(routing.trunks.items()):
            print("trunk %s %-12s %8.2f .. %8.2f" % (band, track, x0, x1))

    # port labels on the trunks, pre_out on its bottom plate and test on its top plate
    labels = []
    for net, band in (("vdd", "B2"), ("vdd_in", "B2"), ("vss", "B2"), ("in", "B1"), ("pre_amp", "B2"), ("rst_sense", "B2"),
                      ("vref", "B2"), ("ibias_pre", "B3"), ("irst", "B2"), ("aux", "B6"), ("cas", "B2")):
        x0, x1 = routing.trunks[(band, net)]
        labels.append((net, "met4", x0, routing.track_y(band, net)))
    # inner nets that the benches hold, named in the top cell so that
    # extraction keeps their names
    inner = []
    for net, band in (("load_gate", "B4"), ("shift_gate", "B5")):
        x0, x1 = routing.trunks[(band, net)]
        inner.append((net, "met4", x0, routing.track_y(band, net)))
    labels.append(("pre_out", "met3", units[4].ox + cf_w / 2, 1.0))
    labels.append(("test", "met4", xct.ox + ct_w - 0.55, ct_l / 2))

    write(path, placed + [routing.wires], labels, inner)


def write(path, devs, labels, inner):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    regions = {}
    for dev in devs:
        for layer, x0, y0, x1, y1 in dev.shapes:
            box = db.Box(int(round(snap(x0 + dev.ox) * 1000)), int(round(snap(y0 + dev.oy) * 1000)),
                         int(round(snap(x1 + dev.ox) * 1000)), int(round(snap(y1 + dev.oy) * 1000)))
            regions.setdefault(layer, db.Region()).insert(box)
    for layer, region in regions.items():
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(region.merged())
    for net, layer, x, y in labels:
        cx, cy = int(round(snap(x) * 1000)), int(round(snap(y) * 1000))
        pin = layout.layer(*PIN_LAYERS[layer])
        top.shapes(pin).insert(db.Box(cx - 150, cy - 150, cx + 150, cy + 150))
        top.shapes(pin).insert(db.Text(net, db.Trans(cx, cy)))
        top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(db.Text(net, db.Trans(cx, cy)))
    for net, layer, x, y in inner:
        cx, cy = int(round(snap(x) * 1000)), int(round(snap(y) * 1000))
        top.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(db.Text(net, db.Trans(cx, cy)))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
