import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44),
}
PIN_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# metal stack, and for each cut: size, space, enclosure below, enclosure above
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
    "via4": (0.8, 0.8, 0.19, 0.31),
}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
PAD = {"li": 0.35, "met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5, "met5": 2.0}

# device rules
LICON = 0.17
SD = 0.29             # source or drain length, licon with 0.06 either side
ENDCAP = 0.13
GATE_PAD = (0.22, 0.55)  # poly contact above the diffusion
IMPLANT = 0.125
LVTN = 0.18
NWELL = 0.2
TAP = 0.41
TRACK = 0.5           # met2 track pitch next to a strip


def nm(value):
    return int(round(value * 200.0)) * 5


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins = {}
        self.probes = {}

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(index).insert(box)
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def pin(self, net, layer, box):
        """Port on a metal box; its label is written only where the cell is the top."""
        self.pins.setdefault(net, []).append((layer, box))

    def write_pins(self):
        for net, places in self.pins.items():
            for layer, box in places:
                x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
                for purpose in (PIN_LAYERS[layer], LAYERS[layer]):
                    index = self.layout.layer(*purpose)
                    self.cell.shapes(index).insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Instance of child with its origin at (x, y); mirror_x flips x, mirror_y flips y."""
        rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, mirror_y)]
        trans = db.Trans(rotation, nm(x), nm(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))
        return Placed(child, x, y, mirror_x, mirror_y)

    def bbox(self):
        box = self.cell.bbox()
        return (box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0)

    def hwire(self, layer, x0, x1, y, width=None):
        half = (width or WIDTH[layer]) / 2
        return self.rect(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def vwire(self, layer, x, y0, y1, width=None):
        half = (width or WIDTH[layer]) / 2
        return self.rect(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred array of square cuts inside a box, on the grid."""
        count = []
        for low, high in ((x0, x1), (y0, y1)):
            count.append(max(1, int((high - low + space) / (size + space) + 1e-6)))
        span_x = count[0] * size + (count[0] - 1) * space
        span_y = count[1] * size + (count[1] - 1) * space
        start_x = nm((x0 + x1 - span_x) / 2) / 1000.0
        start_y = nm((y0 + y1 - span_y) / 2) / 1000.0
        for i in range(count[0]):
            for j in range(count[1]):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)
        return (start_x, start_y, start_x + span_x, start_y + span_y)

    def stack(self, x, y, lower, upper, nx=1, ny=1):
        """Via stack centred at (x, y) with nx by ny cuts at every level."""
        first, last = METALS.index(lower), METALS.index(upper)
        pads = {}
        for level in range(first, last):
            metal = METALS[level]
            cut = CUT_ABOVE[metal]
            size, space, below, above = CUTS[cut]
            wx = nx * size + (nx - 1) * space
            wy = ny * size + (ny - 1) * space
            x0, y0 = x - wx / 2, y - wy / 2
            self.cuts(cut, x0, y0, x0 + wx, y0 + wy, size, space)
            for name, margin in ((metal, below), (METALS[level + 1], above)):
                half_x = max(wx / 2 + margin, PAD[name] / 2)
                half_y = max(wy / 2 + margin, PAD[name] / 2)
                box = (x - half_x, y - half_y, x + half_x, y + half_y)
                if name in pads:
                    old = pads[name]
                    box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
                pads[name] = box
        for name, box in pads.items():
            self.rect(name, *box)
        return pads


class Placed:
    """A placed instance: maps the child's coordinates into the parent's."""

    def __init__(self, child, x, y, mirror_x, mirror_y):
        self.child, self.x, self.y = child, x, y
        self.sx, self.sy = (-1 if mirror_x else 1), (-1 if mirror_y else 1)

    def pt(self, x, y):
        return (self.x + self.sx * x, self.y + self.sy * y)

    def box(self, box):
        (ax, ay), (bx, by) = self.pt(box[0], box[1]), self.pt(box[2], box[3])
        return (min(ax, bx), min(ay, by), max(ax, bx), max(ay, by))

    def pin(self, net, index=0):
        """Box of the child's port in the parent."""
        return self.box(self.child.pins[net][index][1])


# TAPS AND RINGS

def tap(c, x0, y0, x1, y1, kind, metal=True):
    """Substrate (kind 'p') or n-well (kind 'n') tap with licons and li, and met1 if asked."""
    implant = "psdm" if kind == "p" else "nsdm"
    c.rect("tap", x0, y0, x1, y1)
    c.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind == "n":
        c.rect("nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    c.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, LICON, 0.17)
    c.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    if metal:
        c.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        c.rect("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def ring(c, x0, y0, x1, y1, kind, width=TAP, metal_sides="lr"):
    """Tap ring around the box (x0, y0, x1, y1); met1 only on the named sides."""
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    if kind == "n":
        c.rect("nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
    tap(c, ox0, oy0, ox1, y0, kind, "b" in metal_sides)
    tap(c, ox0, y1, ox1, oy1, kind, "t" in metal_sides)
    tap(c, ox0, y0 + 0.17, x0, y1 - 0.17, kind, "l" in metal_sides)
    tap(c, x1, y0 + 0.17, ox1, y1 - 0.17, kind, "r" in metal_sides)
    c.rect("tap", ox0, oy0, x0, oy1)
    c.rect("tap", x1, oy0, ox1, oy1)
    c.rect("li", ox0 + 0.04, oy0 + 0.04, x0 - 0.04, oy1 - 0.04)
    c.rect("li", x1 + 0.04, oy0 + 0.04, ox1 - 0.04, oy1 - 0.04)
    return (ox0, oy0, ox1, oy1)


def iso_ring(c, x0, y0, x1, y1):
    """Deep n-well with its n-well ring around an isolated p-well (x0, y0, x1, y1).
    Returns the outer box and the n-tap boxes of the ring (left, right)."""
    # n-well reaches 1.03 inside and 0.4 outside the deep n-well edge
    inner = 0.13
    wx0, wy0, wx1, wy1 = x0 - inner, y0 - inner, x1 + inner, y1 + inner
    dx0, dy0, dx1, dy1 = wx0 - 1.03, wy0 - 1.03, wx1 + 1.03, wy1 + 1.03
    c.rect("dnwell", dx0, dy0, dx1, dy1)
    nx0, ny0, nx1, ny1 = dx0 - 0.4, dy0 - 0.4, dx1 + 0.4, dy1 + 0.4
    c.rect("nwell", nx0, ny0, nx1, wy0)
    c.rect("nwell", nx0, wy1, nx1, ny1)
    c.rect("nwell", nx0, wy0, wx0, wy1)
    c.rect("nwell", wx1, wy0, nx1, wy1)
    # n-tap in the middle of the ring
    mid = (1.43 - TAP) / 2
    taps = []
    tx0, ty0, tx1, ty1 = nx0 + mid, ny0 + mid, nx1 - mid, ny1 - mid
    tap(c, tx0, ty0, tx1, ty0 + TAP, "n", False)
    tap(c, tx0, ty1 - TAP, tx1, ty1, "n", False)
    tap(c, tx0, ty0 + TAP, tx0 + TAP, ty1 - TAP, "n", True)
    tap(c, tx1 - TAP, ty0 + TAP, tx1, ty1 - TAP, "n", True)
    c.rect("li", tx0 + 0.04, ty0 + 0.04, tx0 + TAP - 0.04, ty1 - 0.04)
    c.rect("li", tx1 - TAP + 0.04, ty0 + 0.04, tx1 - 0.04, ty1 - 0.04)
    taps.append((tx0, ty0 + TAP, tx0 + TAP, ty1 - TAP))
    taps.append((tx1 - TAP, ty0 + TAP, tx1, ty1 - TAP))
    return (nx0, ny0, nx1, ny1), taps


# TRANSISTORS

class Strip:
    """Fingers in one diffusion: regions[i] and regions[i + 1] on either side of gates[i].
    Region nets get met2 tracks below the diffusion, gate nets met2 tracks above it."""

    def __init__(self, kind, w, l, regions, gates, lvt=False, dummy=True, below=None, above=None):
        self.kind, self.w, self.l, self.lvt = kind, w, l, lvt
        self.regions, self.gates = list(regions), list(gates)
        # end fingers with gate, source and drain on the end region's net; "left" or "right"
        # puts one only at that end, for a matched array split over several diffusions
        if dummy in (True, "left"):
            self.gates = [None] + self.gates
            self.regions = [self.regions[0]] + self.regions
        if dummy in (True, "right"):
            self.gates = self.gates + [None]
            self.regions = self.regions + [self.regions[-1]]
        order = lambda items: sorted(set(items), key=items.index)
        self.below = below or order(self.regions)
        self.above = above or order([g for g in self.gates if g])
        self.pitch = l + SD
        self.length = len(self.gates) * self.pitch + SD
        self.lo = 0.9 + (len(self.below) - 1) * TRACK + 0.16
        self.hi = w + 0.95 + (len(self.above) - 1) * TRACK + 0.16
        self.height = self.lo + self.hi

    def draw(self, c, x, y):
        """Draws with the lower left corner of the track bands at (x, y)."""
        w, l, pitch = self.w, self.l, self.pitch
        y = y + self.lo
        self.c, self.x, self.y = c, x, y
        length = self.length
        self.diff = c.rect("diff", x, y, x + length, y + w)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.rect(implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        if self.lvt:
            c.rect("lvtn", x - LVTN, y - LVTN, x + length + LVTN, y + w + LVTN)
        if self.kind == "p":
            c.rect("nwell", x - NWELL, y - NWELL, x + length + NWELL, y + w + NWELL)

        self.track = {}
        for i, net in enumerate(self.below):
            self.track[("s", net)] = y - 0.9 - i * TRACK
        for i, net in enumerate(self.above):
            self.track[("g", net)] = y + w + 0.95 + i * TRACK
        self.region_x = [x + SD / 2 + i * pitch for i in range(len(self.regions))]
        self.gate_x = [x + SD + i * pitch + l / 2 for i in range(len(self.gates))]
        xs = self.region_x + self.gate_x
        self.left, self.right = min(xs) - PAD["met2"] / 2, max(xs) + PAD["met2"] / 2

        # sources and drains
        for cx, net in zip(self.region_x, self.regions):
            c.cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06, LICON, 0.17)
            c.rect("li", cx - 0.085, y - 0.02, cx + 0.085, y + w + 0.02)
            box = c.cuts("mcon", cx - 0.085, y, cx + 0.085, y + w, 0.17, 0.19)
            ty = self.track[("s", net)]
            c.rect("met1", cx - 0.115, ty, cx + 0.115, box[3] + 0.06)
            c.stack(cx, ty, "met1", "met2")

        # gates
        half = max(l, 0.33) / 2
        pad_lo, pad_hi = y + w + GATE_PAD[0], y + w + GATE_PAD[1]
        for i, (gx, net) in enumerate(zip(self.gate_x, self.gates)):
            if net is None:
                # dummy gate tied to its outer region below the diffusion
                outer = self.region_x[0] if i == 0 else self.region_x[-1]
                c.rect("poly", gx - l / 2, y - 0.55, gx + l / 2, y + w + ENDCAP)
                c.rect("poly", gx - half, y - 0.55, gx + half, y - 0.22)
                c.cuts("licon", gx - l / 2 + 0.08, y - 0.47, gx + l / 2 - 0.08, y - 0.30, LICON, 0.17)
                c.rect("npc", gx - half - 0.1, y - 0.57, gx + half + 0.1, y - 0.20)
                c.rect("li", min(gx, outer) - 0.085, y - 0.55, max(gx, outer) + 0.085, y - 0.22)
                c.rect("li", outer - 0.085, y - 0.55, outer + 0.085, y)
                continue
            c.rect("poly", gx - l / 2, y - ENDCAP, gx + l / 2, pad_hi)
            c.rect("poly", gx - half, pad_lo, gx + half, pad_hi)
            box = c.cuts("licon", gx - half + 0.08, pad_lo + 0.08, gx + half - 0.08, pad_hi - 0.08, LICON, 0.17)
            c.rect("li", box[0] - 0.01, pad_lo, box[2] + 0.01, pad_hi)
            mbox = c.rect("mcon", gx - 0.085, box[1], gx + 0.085, box[3])
            ty = self.track[("g", net)]
            c.rect("met1", gx - 0.115, mbox[1] - 0.06, gx + 0.115, ty)
            c.stack(gx, ty, "met1", "met2")
        real = [gx for gx, net in zip(self.gate_x, self.gates) if net]
        c.rect("npc", min(real) - half - 0.1, pad_lo - 0.02, max(real) + half + 0.1, pad_hi + 0.02)

        for ty in self.track.values():
            c.hwire("met2", self.left + 0.16, self.right - 0.16, ty, 0.32)
        self.box = (x, y - self.lo, x + length, y - self.lo + self.height)
        return self

    def at(self, net, gate=False):
        """y of the met2 track of a region (or gate) net."""
        return self.track[("g" if gate else "s", net)]

    def extend(self, net, x, gate=False):
        """Carries the track of net to x."""
        ty = self.at(net, gate)
        if x < self.left + 0.16:
            self.c.hwire("met2", x, self.left + 0.16, ty, 0.32)
        if x > self.right - 0.16:
            self.c.hwire("met2", self.right - 0.16, x, ty, 0.32)
        return (x, ty)

    def drop(self, net, x, gate=False):
        """Carries the track of net to x and up to met3 there; returns the point."""
        point = self.extend(net, x, gate)
        self.c.stack(x, point[1], "met2", "met3")
        return point


def spine(c, x, points, width=0.3):
    """Vertical met3 at x through the given points (their y)."""
    ys = [p[1] for p in points]
    return c.vwire("met3", x, min(ys), max(ys), width)


def drop_ring(c, x, y):
    """From a ring's met1 side up to met3 at (x, y)."""
    c.stack(x, y, "met1", "met3")
    return (x, y)


# PASSIVES

def mim(c, x, y, w, l, margin=0.14):
    """cap_mim_m3_1 of w by l um at (x, y), bottom plate met3 reaching margin past the capm.
    Returns the bottom plate box and the outer box of the top plate ring."""
    c.rect("capm", x, y, x + w, y + l)
    bottom = c.rect("met3", x - margin, y - margin, x + w + margin, y + l + margin)
    # Magic counts met4 over the capm as wiring capacitance to the bottom plate on top of
    # the device, so the top plate is reached by a narrow met4 ring, not a full sheet.
    inset, width = 0.2, RING
    x0, y0, x1, y1 = x + inset, y + inset, x + w - inset, y + l - inset
    c.rect("met4", x0, y0, x1, y0 + width)
    c.rect("met4", x0, y1 - width, x1, y1)
    c.rect("met4", x0, y0, x0 + width, y1)
    c.rect("met4", x1 - width, y0, x1, y1)
    mid = width / 2
    for cx0, cy0, cx1, cy1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)):
        c.cuts("via3", cx0 + 0.2, cy0 + mid - 0.1, cx1 - 0.2, cy0 + mid + 0.1, 0.2, 1.8)
    for cx0, cx1 in ((x0, x0 + width), (x1 - width, x1)):
        c.cuts("via3", cx0 + mid - 0.1, y0 + 2.2, cx0 + mid + 0.1, y1 - 2.2, 0.2, 1.8)
    return bottom, (x0, y0, x1, y1)


def ring_side(top, side="bottom"):
    """One side of a top plate ring, for a label."""
    x0, y0, x1, y1 = top
    return (x0, y0, x1, y0 + RING) if side == "bottom" else (x0, y1 - RING, x1, y1)


def plate_via(c, x0, y0, x1, y1):
    """via3 from a bottom plate's met3 margin up to a met4 pad filling the box."""
    c.cuts("via3", x0 + 0.065, y0 + 0.065, x1 - 0.065, y1 - 0.065, 0.2, 0.2)
    return c.rect("met4", x0, y0, x1, y1)


RING = 0.6            # width of a MIM top plate ring
RES_WIDTH = 0.35
RES_HEAD = 2.08       # poly past the marker at each end
RES_PITCH = 0.6
BEND = 0.1


def resistor_height(legs, length):
    """Height of the poly of a resistor drawn by resistor()."""
    return leg_length(legs, length) + (2 if legs % 2 else 1) * RES_HEAD


def leg_length(legs, length):
    # Magic extracts a bent body 0.1 um short for each bend, so every leg is drawn longer
    return nm((length + BEND * (legs - 1)) / legs) / 1000.0


def resistor(c, x, y, legs, length):
    """res_high_po_0p35 of l = length in vertical legs at RES_PITCH, one poly body bent at
    alternate ends, so that Magic extracts a single device. Returns the li boxes of the two
    heads, both at the bottom for an even number of legs."""
    w, leg = RES_WIDTH, leg_length(legs, length)
    base, top = y + RES_HEAD, y + RES_HEAD + leg
    first_x, last_x = x, x + (legs - 1) * RES_PITCH
    last_at_top = legs % 2 == 1

    # BODY
    for i in range(legs):
        px = x + i * RES_PITCH
        lo = y if px == first_x or (px == last_x and not last_at_top) else base
        hi = top + RES_HEAD if px == last_x and last_at_top else top
        c.rect("poly", px, lo, px + w, hi)
        c.rect("polyres", px, base, px + w, top)
    for i in range(legs - 1):
        px = x + i * RES_PITCH
        y0, y1 = (top - w, top) if i % 2 == 0 else (base, base + w)
        for layer in ("poly", "polyres"):
            c.rect(layer, px, y0, px + RES_PITCH + w, y1)

    # HEADS
    heads = []
    for px, hy in ((first_x, y + 0.06), (last_x, top + 0.02 if last_at_top else y + 0.06)):
        c.rect("licon", px + 0.08, hy, px + 0.27, hy + 2.0)
        heads.append(c.rect("li", px + 0.08, hy - 0.08, px + 0.27, hy + 2.08))

    x0, x1 = x - 0.2, last_x + w + 0.2
    if x1 - x0 < 1.27:
        grow = (1.27 - (x1 - x0)) / 2
        x0, x1 = x0 - grow, x1 + grow
    for layer in ("rpm", "psdm", "npc"):
        c.rect(layer, x0, y - 0.2, x1, y + resistor_height(legs, length) + 0.2)
    return heads[0], heads[1]


def strap(c, source, target, centre, width=4.0):
    """met4 from the top plate of capm box source to the bottom plate margin of capm box
    target, across the channel between them, centred on centre along the channel."""
    lo, hi = centre - width / 2, centre + width / 2
    if target[0] >= source[2]:
        edge = target[0]
        c.rect("met4", source[2] - 1.0, lo, edge - 0.275, hi)
        c.cuts("via3", edge - 0.54, lo + 0.1, edge - 0.34, hi - 0.1, 0.2, 0.2)
    elif target[2] <= source[0]:
        edge = target[2]
        c.rect("met4", edge + 0.275, lo, source[0] + 1.0, hi)
        c.cuts("via3", edge + 0.34, lo + 0.1, edge + 0.54, hi - 0.1, 0.2, 0.2)
    elif target[1] >= source[3]:
        edge = target[1]
        c.rect("met4", lo, source[3] - 1.0, hi, edge - 0.275)
        c.cuts("via3", lo + 0.1, edge - 0.54, hi - 0.1, edge - 0.34, 0.2, 0.2)
    else:
        edge = target[3]
        c.rect("met4", lo, edge + 0.275, hi, source[1] + 1.0)
        c.cuts("via3", lo + 0.1, edge + 0.34, hi - 0.1, edge + 0.54, 0.2, 0.2)


# C_m ARRAY
# squares in um: C_m units, crossed trim capacitors, CMFB compensation; resistors as l and
# an even number of legs: each half of the damping resistor, each trim resistor
CM_SIZES = {"unit": 68.55, "trim": 26.0, "comp": 15.7, "damping": (1000, 16), "trim_res": (40, 2)}
CM_GAP = 3.0
CM_MARGIN = 1.0


def cm_array(layout):
    """C_m in four units, the crossed trim and compensation capacitors in a row below them,
    the damping resistor under the units and the trim resistors under the crossed capacitors."""
    c = Canvas(layout, "cm_array")
    u, g, m = CM_SIZES["unit"], CM_GAP, CM_MARGIN
    span = 2 * u + g
    # outn on top of 1 and 3, outp on top of 2 and 4
    units = {1: (0, 0), 2: (u + g, 0), 3: (u + g, u + g), 4: (0, u + g)}
    capm = {}
    for k, (x, y) in units.items():
        mim(c, x, y, u, u, m)
        capm[k] = (x, y, x + u, y + u)

    # each top plate to the bottom plates of its two neighbours, placed with 180 degree symmetry
    near, far = 0.3 * u, 0.7 * u
    strap(c, capm[1], capm[2], far)
    strap(c, capm[2], capm[1], near)
    strap(c, capm[3], capm[4], span - far)
    strap(c, capm[4], capm[3], span - near)
    strap(c, capm[1], capm[4], near)
    strap(c, capm[4], capm[1], far)
    strap(c, capm[3], capm[2], span - near)
    strap(c, capm[2], capm[3], span - far)

    # crossed trim and compensation capacitors in a row below, mirrored about the centre
    trim, comp = CM_SIZES["trim"], CM_SIZES["comp"]
    top = -5.0
    small = {"cxn": (10.0, trim), "cgn": (45.0, comp),
             "cgp": (span - 45.0 - comp, comp), "cxp": (span - 10.0 - trim, trim)}
    plates = {}
    for name, (x, size) in small.items():
        mim(c, x, top - size, size, size, m)
        plates[name] = (x, top - size, x + size, top)

    # outn from unit 1 to cxn and cgn, outp from unit 2 to cgp and cxp
    leads = {}
    for net, cross, comp_cap, sign in (("outn", "cxn", "cgn", 1), ("outp", "cxp", "cgp", -1)):
        cx = 23.0 if sign > 0 else span - 23.0
        leads[net] = c.rect("met4", cx - 5.0, top - 0.6, cx + 5.0, 1.0)
        a, b = plates[cross], plates[comp_cap]
        x0, x1 = (a[2] - 0.5, b[0] + 0.5) if sign > 0 else (b[2] - 0.5, a[0] + 0.5)
        c.rect("met4", x0, top - 12.0, x1, top - 8.0)
        c.pin(net, "met4", leads[net])

    # damping resistor, a half under each bottom unit, ends on the leads
    length, legs = CM_SIZES["damping"]
    gap_y = top / 2
    width = (legs - 1) * RES_PITCH + RES_WIDTH
    halves = {"outn": resistor(c, 20.0, 2.0, legs, length),
              "outp": resistor(c, span - 20.0 - width, 2.0, legs, length)}
    mids = []
    for net, (first, last) in halves.items():
        end, mid = (first, last) if net == "outn" else (last, first)
        for box in (end, mid):
            x = (box[0] + box[2]) / 2
            riser(c, x, gap_y, (box[1] + box[3]) / 2)
        c.stack((end[0] + end[2]) / 2, gap_y, "met2", "met4")
        mids.append((mid[0] + mid[2]) / 2)
    c.hwire("met2", mids[0], mids[1], gap_y, 0.32)

    # trim resistors under the crossed capacitors, one end into its plate's margin
    length, legs = CM_SIZES["trim_res"]
    width = (legs - 1) * RES_PITCH + RES_WIDTH
    line = plates["cxn"][1] - 3.5
    ends = []
    for name, x in (("cxn", 12.0), ("cxp", span - 12.0 - width)):
        first, last = resistor(c, x, plates[name][1] + 1.5, legs, length)
        plate_end, vcmfb_end = (first, last) if name == "cxn" else (last, first)
        x = (plate_end[0] + plate_end[2]) / 2
        c.vwire("met1", x, plates[name][1] - 0.6, (plate_end[1] + plate_end[3]) / 2, 0.3)
        c.stack(x, (plate_end[1] + plate_end[3]) / 2, "li", "met1")
        c.stack(x, plates[name][1] - 0.6, "met1", "met3")
        x = (vcmfb_end[0] + vcmfb_end[2]) / 2
        riser(c, x, line, (vcmfb_end[1] + vcmfb_end[3]) / 2)
        ends.append(x)
    c.hwire("met2", -3.0, ends[1], line, 0.32)
    c.pin("vcmfb", "met2", (-3.0, line - 0.16, -2.0, line + 0.16))

    # bottom plates of the small capacitors, reached on met3 from below
    c.rect("met3", plates["cgn"][2], plates["cgn"][1] - 1.0, plates["cgp"][0], plates["cgn"][1] - 0.5)
    for name, net in (("cxn", "trimp"), ("cxp", "trimn"), ("cgn", "vss"), ("cgp", "vss")):
        box = plates[name]
        mid = (box[0] + box[2]) / 2
        c.pin(net, "met3", (mid - 2.0, box[1] - 1.0, mid + 2.0, box[1] - 0.5))
    return c


# C_loop
CLOOP_SIZE = 141.0


def cloop(layout):
    c = Canvas(layout, "cloop")
    s = CLOOP_SIZE
    bottom, top = mim(c, 0, 0, s, s, CM_MARGIN)
    c.pin("vtune", "met4", ring_side(top))
    pad = plate_via(c, s / 2 - 10.0, -0.9, s / 2 + 10.0, -0.3)
    c.pin("vss", "met4", pad)
    return c


# FINGER PATTERNS

def abba(drain_a, drain_b, source, gate_a, gate_b, fingers):
    """Two devices interdigitated A B B A about shared sources, fingers each (even)."""
    regions = [drain_a, source, drain_b, source] * (fingers // 2) + [drain_a]
    gates = [gate_a, gate_b, gate_b, gate_a] * (fingers // 2)
    return regions, gates


def single(drain, source, gate, fingers):
    """One device, sources outside."""
    regions = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return regions, [gate] * fingers


def split(size):
    """(w, l, fingers) to the finger width, l and fingers."""
    w, l, fingers = size
    return w / fingers, l, fingers


class TapRow:
    """Tap strip across a group of rows, reaching the ring on both sides."""

    def __init__(self, kind, length):
        self.kind, self.length, self.height = kind, length, 1.01
        self.lo, self.hi = 0.0, 1.01

    def draw(self, c, x, y):
        x0, x1 = x - 0.6, x + self.length + 0.6
        tap(c, x0, y + 0.3, x1, y + 0.71, self.kind)
        for layer in ("li", "met1"):
            c.rect(layer, x0 - TAP + 0.04, y + 0.34, x1 + TAP - 0.04, y + 0.67)
        self.box = (x, y, x + self.length, y + self.height)
        return self


def draw_row(c, y, row):
    """Draws (strip, x) pairs above y with their diffusions bottom-aligned, so that the
    tracks of equal rank line up; returns the top."""
    lo = max(strip.lo for strip, _ in row)
    for strip, x in row:
        strip.draw(c, x, y + lo - strip.lo)
    return max(strip.box[3] for strip, _ in row)


def stack_rows(c, x, y, rows, gap=0.5):
    """Draws rows of (strip, x offset) from y upwards; returns the top."""
    for row in rows:
        y = draw_row(c, y, [(strip, x + dx) for strip, dx in row]) + gap
    return y - gap


# V-TO-I CONVERTER
# w, l and fingers of each device of design/vtoi.spice
VTOI = {
    "input": (160, 8, 2),       # XM1 to XM4, one finger in each diffusion
    "unit": (2, 1, 1),          # XMt1, XMt2, XMbps, XMfs, XMfbs
    "fixed_bias": (80, 20, 4),  # XMfb
    "fixed": (56, 20, 4),       # XMfx, XMfy
    "load": (48, 12, 2),        # XMpx, XMpy, XMpo, XMpm
    "pcascode": (24, 2, 2),     # XMcx, XMcy, XMco, XMcm
    "sink": (20, 20, 2),        # XMnm, XMno
    "ncascode": (8, 2, 2),      # XMcn, XMcno
    "pbias": (2, 2, 1),         # XMbp
    "nbias": (1, 4, 1),         # XMbn
    "pbias_source": (4, 1, 1),  # XMbns
    "follower": (20, 1, 2),     # XMf
}

# met3 spine of each net, from the left edge of the device column. Strips that share a row
# have their tracks at the same heights, so each drops only to spines inside its own span.
VTOI_SPINES = {
    "px": 5.0, "x": 9.0, "tail1": 21.0, "tail2": 24.5, "po": 31.0, "no": 33.0, "vtune": 38.0,
    "vbn": 57.0, "vbf": 62.0, "py": 87.0, "y": 91.0, "nm": 111.0, "pm": 113.0, "ny": 116.0,
    "vss": 128.0, "vbp": 130.5, "vcn": 132.0, "vcp": 145.0, "vctrl": 149.0, "vdd": 152.5,
    "a_out": 180.0, "a_ref": 183.0, "b_ref": 186.0, "b_out": 189.0,
}
# port heights on the right edge: the rectifier outputs, then the supply and bias rails
VTOI_PORTS = {
    "a_out": 128.0, "a_ref": 129.5, "vdd": 157.5, "vss": 161.5, "vbp": 165.5, "vbn": 169.5,
    "vctrl": 173.5, "b_ref": 200.8, "b_out": 202.3,
}
# strip positions from the left edge of the device column
VTOI_AT = {
    "tails": 20.0, "fbs": 60.0, "units": 144.0, "cascode_o": 32.0, "cascode_m": 110.0,
    "nbias": 125.0, "follower": 148.0, "sink": 2.0, "cascodes": (4.0, 86.0, 30.0, 112.0),
    "pbias_source": 129.0, "pbias": 142.0, "loads_x": 2.0, "loads_y": 84.0, "fixed": 2.0,
    "fixed_bias": 2.0,
}
SPLIT_GAP = 1.21      # diffusion to diffusion across a tap column


def split_row(kind, w, l, units, below, above):
    """One finger in each diffusion, for fingers too tall to reach a tap above or below.
    units are (regions, gate) of each finger; returns the strips and their x offsets."""
    strips = [Strip(kind, w, l, regions, [gate], below=below, above=above) for regions, gate in units]
    x, row = 0.0, []
    for strip in strips:
        row.append((strip, x))
        x += strip.length + SPLIT_GAP
    return row


def join_split_row(c, row, kind, low, high):
    """Tracks of a split row carried across the gaps, with a tap column in each gap that
    reaches the taps at low and high. The contacts stay clear of those taps' own."""
    strips = [strip for strip, _ in row]
    implant = "psdm" if kind == "p" else "nsdm"
    for strip, after in zip(strips, strips[1:]):
        for net in strip.below:
            strip.extend(net, after.left + 0.2)
        for net in strip.above:
            strip.extend(net, after.left + 0.2, True)
        x0 = strip.box[2] + 0.4
        tap(c, x0, strip.box[1], x0 + TAP, strip.box[3], kind, False)
        c.rect("tap", x0, low, x0 + TAP, high)
        c.rect(implant, x0 - IMPLANT, low - IMPLANT, x0 + TAP + IMPLANT, high + IMPLANT)


def vtoi(layout):
    c = Canvas(layout, "vtoi")
    sx, at = VTOI_SPINES, VTOI_AT

    def mos(kind, key, regions, gates, lvt=False, below=None):
        w, l, fingers = split(VTOI[key])
        return Strip(kind, w, l, regions, gates, lvt, below=below)

    # NMOS: input quad, sink mirror, cascodes, follower and the vbn units
    w, l, f = split(VTOI["input"])
    inputs = split_row("n", w, l, [
        (["x", "tail1"], "b_out"), (["y", "tail1"], "a_out"), (["tail1", "y"], "a_out"), (["tail1", "x"], "b_out"),
        (["y", "tail2"], "b_ref"), (["x", "tail2"], "a_ref"), (["tail2", "x"], "a_ref"), (["tail2", "y"], "b_ref")],
        below=["x", "y", "tail1", "tail2"], above=["b_out", "a_out", "b_ref", "a_ref"])
    w, l, f = split(VTOI["sink"])
    sink = Strip("n", w, l, *abba("nm", "no", "vss", "ny", "ny", f))
    w, l, f = split(VTOI["ncascode"])
    cascode_o = Strip("n", w, l, *single("vtune", "no", "vcn", f))
    cascode_m = Strip("n", w, l, *single("ny", "nm", "vcn", f))
    nbias = mos("n", "nbias", ["vcn", "vss"], ["vcn"])
    follower = mos("n", "follower", *single("vdd", "vctrl", "vtune", VTOI["follower"][2]), lvt=True)
    tails = mos("n", "unit", ["tail1", "vss", "tail2"], ["vbn", "vbn"], below=["vss", "tail1", "tail2"])
    fbs = mos("n", "unit", ["vbf", "vss"], ["vbn"], below=["vss", "vbf"])
    units = mos("n", "unit", ["vcp", "vss", "vctrl"], ["vbn", "vbn"], below=["vss", "vcp", "vctrl"])

    # PMOS: cascodes and bias, the two load pairs, the fixed loads and their diode
    w, l, f = split(VTOI["pcascode"])
    cascodes = [Strip("p", w, l, *single(d, s, "vcp", f), lvt=True)
                for d, s in (("x", "px"), ("y", "py"), ("vtune", "po"), ("ny", "pm"))]
    pbias_source = mos("p", "pbias_source", ["vcn", "vdd"], ["vbp"])
    pbias = mos("p", "pbias", ["vcp", "vdd"], ["vcp"], lvt=True)
    w, l, f = split(VTOI["load"])
    loads_x = Strip("p", w, l, *abba("px", "po", "vdd", "x", "x", f), lvt=True)
    loads_y = Strip("p", w, l, *abba("py", "pm", "vdd", "y", "y", f), lvt=True)
    w, l, f = split(VTOI["fixed"])
    fixed = Strip("p", w, l, *abba("x", "y", "vdd", "vbf", "vbf", f))
    w, l, f = split(VTOI["fixed_bias"])
    fixed_bias = Strip("p", w, l, *single("vbf", "vdd", "vbf", f))

    # NMOS rows inside a substrate ring, PMOS rows above inside an n-well ring
    base = 2.0
    width = sum(strip.length for strip, _ in inputs) + SPLIT_GAP * (len(inputs) - 1)
    nmos_rows = [inputs, [(TapRow("p", width), 0.0)], [(sink, at["sink"])], [(TapRow("p", width), 0.0)],
                 [(cascode_o, at["cascode_o"]), (cascode_m, at["cascode_m"]), (nbias, at["nbias"]),
                  (follower, at["follower"])],
                 [(tails, at["tails"]), (fbs, at["fbs"]), (units, at["units"])]]
    top = stack_rows(c, 0.0, base, nmos_rows)
    join_split_row(c, inputs, "p", base - 0.4, nmos_rows[1][0][0].box[1] + 0.3)
    nring = ring(c, -0.6, base - 0.4, width + 0.6, top + 0.4, "p", metal_sides="lrtb")
    pbase = nring[3] + 1.2
    p1 = [(strip, x) for strip, x in zip(cascodes, at["cascodes"])]
    pmos_rows = [p1 + [(pbias_source, at["pbias_source"]), (pbias, at["pbias"])],
                 [(TapRow("n", width), 0.0)], [(loads_x, at["loads_x"]), (loads_y, at["loads_y"])],
                 [(TapRow("n", width), 0.0)], [(fixed, at["fixed"])],
                 [(TapRow("n", width), 0.0)], [(fixed_bias, at["fixed_bias"])]]
    ptop = stack_rows(c, 0.0, pbase, pmos_rows)
    pring = ring(c, -0.6, pbase - 0.4, width + 0.6, ptop + 0.4, "n", metal_sides="lrtb")

    # SPINES
    taps = {net: [] for net in sx}

    def hook(strip, net, gate=False):
        taps[net].append(strip.drop(net, sx[net], gate))

    first = inputs[0][0]
    for net in ("x", "y", "tail1", "tail2"):
        hook(first, net)
    for net in ("b_out", "a_out", "b_ref", "a_ref"):
        hook(first, net, True)
    for net in ("nm", "no", "ny"):
        hook(sink, net, net == "ny")
    sink.extend("vss", sx["vss"])
    hook(sink, "vss")
    hook(cascode_o, "no")
    hook(cascode_o, "vtune")
    hook(cascode_m, "nm")
    hook(cascode_m, "ny")
    hook(cascode_m, "vcn", True)
    cascode_o.extend("vcn", cascode_m.left + 0.2, True)
    for net in ("vcn", "vss"):
        hook(nbias, net)
    hook(nbias, "vcn", True)
    for net in ("vctrl", "vdd"):
        hook(follower, net)
    hook(follower, "vtune", True)
    tails.extend("vss", units.right - 0.2)
    tails.extend("vbn", units.right - 0.2, True)
    hook(tails, "vss")
    hook(tails, "vbn", True)
    for net in ("tail1", "tail2"):
        hook(tails, net)
    hook(fbs, "vbf")
    for net in ("vcp", "vctrl"):
        hook(units, net)

    for strip, nets in zip(cascodes, (("px", "x"), ("py", "y"), ("po", "vtune"), ("pm", "ny"))):
        for net in nets:
            hook(strip, net)
    ordered = sorted(cascodes, key=lambda strip: strip.left)
    for strip, after in zip(ordered, ordered[1:]):
        strip.extend("vcp", after.left + 0.2, True)
    ordered[-1].extend("vcp", sx["vcp"], True)
    hook(ordered[-1], "vcp", True)
    for net in ("vcn", "vdd"):
        hook(pbias_source, net)
    hook(pbias_source, "vbp", True)
    pbias_source.extend("vdd", pbias.left + 0.2)
    hook(pbias, "vcp")
    hook(pbias, "vcp", True)
    pbias.extend("vdd", sx["vdd"])
    loads_x.extend("vdd", loads_y.left + 0.2)
    for strip, nets, gate in ((loads_x, ("px", "po"), "x"), (loads_y, ("py", "pm", "vdd"), "y")):
        for net in nets:
            hook(strip, net)
        hook(strip, gate, True)
    for net in ("x", "y", "vdd"):
        hook(fixed, net)
    hook(fixed, "vbf", True)
    fixed_bias.extend("vdd", sx["vdd"])
    for net in ("vbf", "vdd"):
        hook(fixed_bias, net)
    hook(fixed_bias, "vbf", True)

    # rings to their rails
    taps["vss"].append(drop_ring(c, sx["vss"], nring[1] + TAP / 2))
    taps["vdd"].append(drop_ring(c, sx["vdd"], pring[3] - TAP / 2))

    # C_loop above the columns, vtune and vss reach it on met4
    loop = build(layout, "cloop")
    size = CLOOP_SIZE
    loop_y = pring[3] + 4.0
    loop_x = (width - size) / 2
    loop_at = c.place(loop, loop_x, loop_y)
    reach = pring[3] + 1.5
    for net in ("vtune", "vss"):
        taps[net].append((sx[net], reach))
        c.stack(sx[net], reach, "met3", "met4")
    plate = loop_at.pin("vtune")
    c.rect("met4", sx["vtune"] - 1.0, reach - 1.0, sx["vtune"] + 1.0, plate[1] + RING)
    vss_pad = loop_at.pin("vss")
    c.rect("met4", sx["vss"] - 1.0, reach - 1.0, sx["vss"] + 1.0, vss_pad[3])
    c.rect("met4", min(sx["vss"] - 1.0, vss_pad[0]), vss_pad[1], max(sx["vss"] + 1.0, vss_pad[2]), vss_pad[3])

    # ports on met4 at the right edge
    edge = width + 1.0
    for net, y in VTOI_PORTS.items():
        taps[net].append((sx[net], y))
        c.stack(sx[net], y, "met3", "met4")
        c.hwire("met4", sx[net], edge, y, 1.0)
        c.pin(net, "met4", (edge - 1.0, y - 0.5, edge, y + 0.5))
    for net, points in taps.items():
        spine(c, sx[net], points)
    c.pin("vtune", "met4", plate)
    return c


def around(strips, dx=0.4, dy=0.3):
    """Inner box of a ring around drawn strips."""
    boxes = [strip.box for strip in strips]
    return (min(b[0] for b in boxes) - dx, min(b[1] for b in boxes) - dy,
            max(b[2] for b in boxes) + dx, max(b[3] for b in boxes) + dy)


def riser(c, x, y_bus, y_end, top="li"):
    """met1 from a met2 bus at y_bus up to a contact at y_end on li (a resistor head)
    or on met3 (a bottom plate margin)."""
    c.stack(x, y_bus, "met1", "met2")
    c.vwire("met1", x, y_bus, y_end, 0.3)
    if top == "li":
        c.stack(x, y_end, "li", "met1")
    else:
        c.stack(x, y_end, "met1", "met3")


# RECTIFIER
# sizes of design/rectifier.spice; resistors as l and an even number of legs, MOS as w, l, fingers
RECT = {
    "coupling": 64.0,           # XCc_p, XCc_n squares
    "filter_cap": 32.0,         # XCf_o, XCf_r
    "bias_res": (150, 4),       # XRb_p, XRb_n
    "mid_res": (300, 6),        # XRm_p, XRm_n
    "filter_res": (265, 10),    # XRf_o, XRf_r
    "follower": (400, 2, 4),    # XMp, XMn, XMr1, XMr2
    "tail": (20, 20, 2),        # XMt, XMtr, XMpd
    "pbias": (4, 1, 1),         # XMb
    "ndiode": (2, 1, 1),        # XMnd
    "nmirror": (1, 1, 1),       # XMnm
}
TOP_BUSES = ["in_p", "in_n", "mid", "vss"]
BOTTOM_BUSES = ["rect", "level", "vss", "out", "ref"]


class Flipped:
    """Canvas stand-in that mirrors every box about the line y = axis."""

    def __init__(self, c, axis):
        self.c, self.axis = c, axis

    def rect(self, layer, x0, y0, x1, y1):
        return self.c.rect(layer, x0, 2 * self.axis - y0, x1, 2 * self.axis - y1)


def rectifier(layout):
    """Coupling and filter capacitors in a column on each side, the followers between them,
    the tail rows below. Gate nets meet on buses above, drain nets on buses below."""
    c = Canvas(layout, "rectifier")
    cc, cf = RECT["coupling"], RECT["filter_cap"]
    net_of = lambda name: name.rsplit("_", 1)[0] if name[-2:] in ("_l", "_m", "_r") else name

    # FOLLOWERS, one well each, ring tops level with the coupling capacitors
    w, l, f = split(RECT["follower"])
    per_well = f // 2
    follow_l = Strip("p", w, l, *abba("rect", "rect", "vss", "in_p", "in_n", per_well))
    follow_r = Strip("p", w, l, *abba("rect", "rect", "vss", "in_n", "in_p", per_well))
    follow_m = Strip("p", w, l, *single("vss", "level", "mid", 2 * f))
    xl = cc + 3.0
    xm = xl + follow_l.length + 3.3
    xr = xm + follow_m.length + 3.3
    width = xr + follow_r.length + 3.0 + cc
    y = -0.71 - follow_l.height
    wells = {}
    for strip, x in ((follow_l, xl), (follow_m, xm), (follow_r, xr)):
        strip.draw(c, x, y)
        wells[strip] = ring(c, *around([strip]), "n", metal_sides="lrtb")
    follower_bottom = min(box[1] for box in wells.values())

    # CAPACITORS, coupling on top, filter below it on the outer side
    plate = {"cc_p": (0.0, -cc), "cc_n": (width - cc, -cc),
             "cf_o": (0.0, -cc - 3.2 - cf), "cf_r": (width - cf, -cc - 3.2 - cf)}
    top_ring = {}
    for name, (x, y0) in plate.items():
        size = cc if name.startswith("cc") else cf
        _, top_ring[name] = mim(c, x, y0, size, size, 1.0)
        plate[name] = (x, y0, x + size, y0 + size)

    # RESISTORS: bias and midpoint under the coupling capacitors with their heads at the top,
    # output filters under the filter capacitors with their heads at the bottom
    def res(key, x, y, flip=False):
        length, legs = RECT[key]
        return resistor(Flipped(c, y) if flip else c, x, y, legs, length)

    span = lambda key: (RECT[key][1] - 1) * RES_PITCH + RES_WIDTH
    heads = {
        "rb_p": res("bias_res", 4.0, -1.0, True), "rm_p": res("mid_res", 10.0, -1.0, True),
        "rm_n": res("mid_res", width - 10.0 - span("mid_res"), -1.0, True),
        "rb_n": res("bias_res", width - 4.0 - span("bias_res"), -1.0, True),
        "rf_o": res("filter_res", 12.0, plate["cf_o"][1] + 0.6),
        "rf_r": res("filter_res", width - 12.0 - span("filter_res"), plate["cf_r"][1] + 0.6),
    }

    # TAIL ROWS: the tail pair with the bias PMOS, then the tail diode; NMOS bias on the right
    w, l, f = split(RECT["tail"])
    tails = Strip("p", w, l, *abba("rect", "level", "vdd", "pd", "pd", f))
    tail_ref = Strip("p", w, l, *single("pd", "vdd", "pd", f), below=["vdd", "pd"])
    w, l, f = split(RECT["pbias"])
    pbias = Strip("p", w, l, ["nd", "vdd"], ["vbp"], below=["nd", "vdd"])
    w, l, f = split(RECT["ndiode"])
    ndiode = Strip("n", w, l, ["nd", "vss"], ["nd"], below=["vss", "nd"])
    w, l, f = split(RECT["nmirror"])
    nmirror = Strip("n", w, l, ["pd", "vss"], ["nd"], below=["vss", "pd"])
    bus_top = follower_bottom - 1.2
    bottom_bus = {net: bus_top - 0.5 * i for i, net in enumerate(BOTTOM_BUSES)}
    tail_x = (width - tails.length) / 2
    pbias_x = tail_x + tails.length + 4.0
    first = [(tails, tail_x), (pbias, pbias_x)]
    y = min(bottom_bus.values()) - 1.2 - 0.71 - max(s.lo for s, _ in first) - max(s.hi for s, _ in first)
    draw_row(c, y, first)
    second = [(tail_ref, tail_x)]
    draw_row(c, y - 0.5 - tail_ref.height, second)
    pring = ring(c, *around([tails, tail_ref, pbias]), "n", metal_sides="lrtb")
    nmos_x = pring[2] + 2.0 + 0.71
    draw_row(c, tail_ref.box[1], [(nmirror, nmos_x), (ndiode, nmos_x + nmirror.length + 1.0)])
    nring = ring(c, *around([nmirror, ndiode]), "p", metal_sides="lrtb")

    # SPINES
    sx = {"in_p_l": xl + 2.0, "in_n_l": xl + 4.5, "rect_l": xl + 9.0, "vss_l": xl + 12.0,
          "level": xm + 4.0, "vss_m": xm + follow_m.length / 2, "mid": xm + 19.0,
          "vss_r": xr + 2.0, "rect_r": xr + 5.0, "in_n_r": xr + 9.5, "in_p_r": xr + 12.0,
          "vdd": tail_x + 1.0, "pd": (tails.box[2] + pbias_x) / 2, "vbp": pbias_x + 2.0,
          "nd": (nring[0] + nring[2]) / 2, "vss": nring[0] + 0.9}
    taps = {name: [] for name in sx}

    def hook(strip, name, gate=False):
        taps[name].append(strip.drop(net_of(name), sx[name], gate))

    for strip, side in ((follow_l, "l"), (follow_r, "r")):
        for net in ("rect", "vss"):
            hook(strip, f"{net}_{side}")
        for net in ("in_p", "in_n"):
            hook(strip, f"{net}_{side}", True)
        taps[f"rect_{side}"].append(drop_ring(c, sx[f"rect_{side}"], wells[strip][3] - TAP / 2))
    hook(follow_m, "level")
    hook(follow_m, "vss_m")
    hook(follow_m, "mid", True)
    taps["level"].append(drop_ring(c, sx["level"], wells[follow_m][3] - TAP / 2))
    for name in ("rect_l", "rect_r", "level", "vdd"):
        hook(tails, name)
    hook(tails, "pd", True)
    pbias.extend("vdd", tails.right - 0.2)
    hook(pbias, "nd")
    hook(pbias, "vbp", True)
    hook(tail_ref, "vdd")
    hook(tail_ref, "pd")
    hook(tail_ref, "pd", True)
    taps["vdd"].append(drop_ring(c, sx["vdd"], pring[1] + TAP / 2))
    hook(nmirror, "pd")
    hook(nmirror, "nd", True)
    hook(ndiode, "nd", True)
    hook(ndiode, "nd")
    for strip in (nmirror, ndiode):
        hook(strip, "vss")
    taps["vss"].append(drop_ring(c, sx["vss"], nring[3] - TAP / 2))

    # BUSES above and below
    top_bus = {net: 2.0 + 0.5 * i for i, net in enumerate(TOP_BUSES)}
    for name in ("in_p_l", "in_n_l", "mid", "vss_m", "in_n_r", "in_p_r"):
        taps[name].append((sx[name], top_bus[net_of(name)]))
        c.stack(sx[name], top_bus[net_of(name)], "met2", "met3")
    for name in ("rect_l", "vss_l", "level", "vss_m", "vss_r", "rect_r", "vss"):
        taps[name].append((sx[name], bottom_bus[net_of(name)]))
        c.stack(sx[name], bottom_bus[net_of(name)], "met2", "met3")
    bottom = nring[1] - 1.0
    for name in ("vdd", "vss", "vbp"):
        taps[name].append((sx[name], bottom))
    for name, points in taps.items():
        spine(c, sx[name], points)

    head_y = lambda box: (box[1] + box[3]) / 2
    centre = lambda box: (box[0] + box[2]) / 2
    ends = {"top": [], "bottom": []}
    for key, nets, side in (("rb_p", ("vss", "in_p"), "top"), ("rm_p", ("in_p", "mid"), "top"),
                            ("rm_n", ("mid", "in_n"), "top"), ("rb_n", ("in_n", "vss"), "top"),
                            ("rf_o", ("out", "rect"), "bottom"), ("rf_r", ("level", "ref"), "bottom")):
        bus = top_bus if side == "top" else bottom_bus
        for box, net in zip(heads[key], nets):
            riser(c, centre(box), bus[net], head_y(box))
            ends[side].append((centre(box), net))
    for name, net, x in (("cc_p", "in_p", 30.0), ("cc_n", "in_n", width - 30.0)):
        riser(c, x, top_bus[net], plate[name][3] + 0.6, top="met3")
        ends["top"].append((x, net))
    for name, net, x in (("cf_o", "vss", 26.0), ("cf_r", "vss", width - 26.0)):
        riser(c, x, bottom_bus[net], plate[name][1] - 0.6, top="met3")
        ends["bottom"].append((x, net))
    for side, bus in (("top", top_bus), ("bottom", bottom_bus)):
        for net, y in bus.items():
            xs = [x for x, n in ends[side] if n == net] + [sx[k] for k in sx if net_of(k) == net
                                                           and any(p[1] == y for p in taps[k])]
            c.hwire("met2", min(xs), max(xs), y, 0.32)

    # out and ref from their buses up to the top plates of the filter capacitors, and
    # out to the left edge on met4 over the tail rows, ref below it
    line = {"out": min(bottom_bus.values()) - 2.0, "ref": min(bottom_bus.values()) - 3.5}
    for name, net in (("cf_o", "out"), ("cf_r", "ref")):
        x = [e for e, n in ends["bottom"] if n == net][0]
        x = x + 2.0 if name == "cf_o" else x - 2.0
        c.hwire("met2", x, [e for e, n in ends["bottom"] if n == net][0], bottom_bus[net], 0.32)
        c.stack(x, bottom_bus[net], "met2", "met4")
        c.rect("met4", x - 1.0, line[net] - 0.5, x + 1.0, plate[name][1] + 1.0)
        c.hwire("met4", -1.0, x, line[net], 1.0)
        c.pin(net, "met4", (-1.0, line[net] - 0.5, 0.0, line[net] + 0.5))

    for net, name in (("sig_p", "cc_p"), ("sig_n", "cc_n")):
        c.pin(net, "met4", ring_side(top_ring[name], "top"))
    for name in ("vss", "vdd", "vbp"):
        x = sx[name]
        c.pin(name, "met3", (x - 0.15, bottom, x + 0.15, bottom + 0.3))
    return c


# CMFB AMPLIFIER
# w, l and fingers of each device of design/cmfb_amp.spice
CMFB = {
    "sense": (6, 12, 1),        # XS_p, XR_p, XS_n, XR_n, each pair in its own p-well on its source
    "tail": (2, 1, 1),          # XT_p, XT_n
    "mirror": (80, 4, 2),       # XM_d, XM_o
}
CMFB_SPINES = {
    "dsum": 10.0, "sense_p": 14.0, "src_p": 18.0, "vcm": 22.0, "vcmfb": 26.0, "sense_n": 30.0,
    "src_n": 34.0, "vss": 38.0, "vbn": 42.0,
}


def iso_well(c, strip, x, y):
    """Strip in a p-well of its own: substrate-type ring, then deep n-well and n-well ring.
    Draws from (x, y); returns the p-ring and the deep n-well ring outer boxes."""
    margin = 0.4 + TAP + 0.13 + 1.43
    strip.draw(c, x, y + margin)
    inner = ring(c, *around([strip]), "p", metal_sides="lrtb")
    outer, taps = iso_ring(c, *inner)
    return inner, outer, taps


def cmfb_amp(layout):
    c = Canvas(layout, "cmfb_amp")
    sx = CMFB_SPINES
    w, l, f = split(CMFB["sense"])
    sense = {side: Strip("n", w, l, ["dsum", f"src_{side}", "vcmfb"], [f"sense_{side}", "vcm"], lvt=True)
             for side in ("p", "n")}
    w, l, f = split(CMFB["tail"])
    tails = Strip("n", w, l, ["src_p", "vss", "src_n"], ["vbn", "vbn"])
    w, l, f = split(CMFB["mirror"])
    mirror = Strip("p", w, l, *abba("dsum", "vcmfb", "vdd", "dsum", "dsum", f), lvt=True)

    x0 = 6.0
    tails.draw(c, 16.5, 1.0)
    tring = ring(c, *around([tails]), "p", metal_sides="lrtb")
    y = tring[3] + 0.5
    inner = {}
    outer = {}
    wells = {}
    for side in ("p", "n"):
        inner[side], outer[side], wells[side] = iso_well(c, sense[side], x0, y)
        y = outer[side][3] + 6.3 - 0.8
    y = outer["n"][3] + 4.5
    mirror.draw(c, 8.0, y + 0.3 + TAP)
    mring = ring(c, *around([mirror]), "n", metal_sides="lrtb")

    taps = {net: [] for net in sx}

    def hook(strip, net, gate=False):
        taps[net].append(strip.drop(net, sx[net], gate))

    for side in ("p", "n"):
        strip = sense[side]
        for net in ("dsum", f"src_{side}", "vcmfb"):
            hook(strip, net)
        hook(strip, f"sense_{side}", True)
        hook(strip, "vcm", True)
        taps[f"src_{side}"].append(drop_ring(c, sx[f"src_{side}"], inner[side][3] - TAP / 2))
    for net in ("src_p", "vss", "src_n"):
        hook(tails, net)
    hook(tails, "vbn", True)
    c.stack(tring[2] - TAP / 2, tails.at("vss"), "met1", "met2")
    for net in ("dsum", "vcmfb"):
        hook(mirror, net)
    hook(mirror, "dsum", True)

    # vdd along the left side of the deep n-well rings, into the mirror's source track
    vdd_x = (wells["p"][0][0] + wells["p"][0][2]) / 2
    vdd = [drop_ring(c, vdd_x, (box[1] + box[3]) / 2) for box in (wells["p"][0], wells["n"][0])]
    vdd.append(mirror.drop("vdd", vdd_x))
    left_side = mring[0] + TAP / 2
    c.stack(left_side, mirror.at("vdd"), "met1", "met2")

    bottom = tring[1] - 1.0
    for net in ("sense_p", "sense_n", "vcm", "vbn", "vss"):
        taps[net].append((sx[net], bottom))
    top = mring[3] + 1.0
    taps["vcmfb"].append((sx["vcmfb"], top))
    vdd.append((vdd_x, top))
    for net, points in taps.items():
        spine(c, sx[net], points)
    spine(c, vdd_x, vdd)
    for net in ("sense_p", "sense_n", "vcm", "vbn", "vss"):
        c.pin(net, "met3", (sx[net] - 0.15, bottom, sx[net] + 0.15, bottom + 0.3))
    c.pin("vcmfb", "met3", (sx["vcmfb"] - 0.15, top - 0.3, sx["vcmfb"] + 0.15, top))
    c.pin("vdd", "met3", (vdd_x - 0.15, top - 0.3, vdd_x + 0.15, top))
    return c


# TRANSCONDUCTOR
# w, l and fingers of each device of design/gm_cell.spice; the triode quad is drawn in gm_cell
GM = {
    "triode": (7, 1.5, 1),      # XT_a, XT_b of both halves
    "cascode": (80, 0.5, 4),    # XMC
    "a1_tail": (28, 1, 1),      # XA_tail
    "a1_pair": (400, 0.5, 8),   # XA_ref, XA_in
    "a1_mirror": (36, 8, 2),    # XA_md, XA_mo
    "a1_res": (8, 4),           # XA_rd, XA_ro as l and legs
    "load_cascode": (900, 1.5, 18),  # XP_cas, two diffusions of 9
    "load": (960, 2, 20),       # XP_load, two diffusions of 10
    "trim": (288, 2, 6),        # XP_trim
    "tail": (864, 1, 36),       # XM_tail
    "c_cmfb": 26.0,             # XC_cmfb square
    "c_rgc": 16.0,              # XC_rgc square
}
HALF_SPINES = {
    "vcmfb": 4.0, "a1md": 8.0, "a1mo": 14.0, "vdp": 19.0, "vdd": 25.0, "vss": 38.0, "a1m": 50.0,
    "a1_out": 51.0, "out": 56.5, "casc_gate": 57.5, "drain": 58.5, "vctrl": 60.0, "a1s": 66.0,
    "vbc": 75.0, "vbp": 100.5,
}
PMOS_BELOW = ["vdd", "pnode", "out", "a1s"]


def pmos_row(c, y, groups):
    """PMOS strips side by side with a tap column between every two. groups are lists of
    strips of one finger width; their gate tracks are joined inside a group, and the region
    tracks, which every strip lists in the same order, along the whole row."""
    row, x = [], 0.5
    for group in groups:
        for strip in group:
            row.append((strip, x))
            x += strip.length + SPLIT_GAP
    draw_row(c, y, row)
    strips = [strip for strip, _ in row]
    inner = around(strips)
    for strip, after in zip(strips, strips[1:]):
        for net in strip.below:
            strip.extend(net, after.left + 0.2)
        if any(strip in group and after in group for group in groups):
            for net in strip.above:
                strip.extend(net, after.left + 0.2, True)
        x0 = strip.box[2] + 0.4
        tap(c, x0, strip.box[1], x0 + TAP, strip.box[3], "n", False)
        c.rect("tap", x0, inner[1], x0 + TAP, inner[3])
        c.rect("nsdm", x0 - IMPLANT, inner[1] - IMPLANT, x0 + TAP + IMPLANT, inner[3] + IMPLANT)
    return strips, ring(c, *inner, "n", metal_sides="lrtb")


def gm_half(layout):
    c = Canvas(layout, "gm_half")
    sx = HALF_SPINES

    # A1 mirror A B B A in three diffusions, because the two sources are apart
    w, l, f = split(GM["a1_mirror"])
    mirror_below = ["a1m", "a1_out", "a1md", "a1mo"]
    mirror = [Strip("n", w, l, ["a1m", "a1md"], ["a1m"], lvt=True, dummy="left", below=mirror_below),
              Strip("n", w, l, ["a1_out", "a1mo", "a1_out"], ["a1m", "a1m"], lvt=True, dummy=False,
                    below=mirror_below, above=["a1m"]),
              Strip("n", w, l, ["a1md", "a1m"], ["a1m"], lvt=True, dummy="right", below=mirror_below)]
    w, l, f = split(GM["cascode"])
    cascode = Strip("n", w, l, *single("out", "drain", "casc_gate", f), lvt=True, dummy=False)
    w, l, f = split(GM["a1_pair"])
    a1_pair = Strip("p", w, l, *abba("a1m", "a1_out", "a1s", "vctrl", "drain", f))

    def pmos(key, drain, source, gate, pieces, above, lvt=True):
        w, l, f = split(GM[key])
        return [Strip("p", w, l, *single(drain, source, gate, f // pieces), lvt=lvt, dummy=False,
                      below=PMOS_BELOW, above=above) for _ in range(pieces)]

    trim = pmos("trim", "pnode", "vdd", "vcmfb", 1, ["vcmfb", "vdp"])
    load = pmos("load", "pnode", "vdd", "vdp", 2, ["vcmfb", "vdp"])
    load_cascode = pmos("load_cascode", "out", "pnode", "vbc", 2, ["vbc"])
    a1_tail = pmos("a1_tail", "a1s", "vdd", "vbp", 1, ["vbp"], lvt=False)

    # NMOS row with the degeneration resistors above it, A1 pair and capacitors, PMOS row
    x = 2.0
    row = []
    for strip in mirror:
        row.append((strip, x))
        x += strip.length + 1.0
    row.append((cascode, 56.0))
    draw_row(c, 1.0, row)
    for strip, after in zip(mirror, mirror[1:]):
        for net in mirror_below:
            strip.extend(net, after.left + 0.2)
        strip.extend("a1m", after.left + 0.2, True)
    nring = ring(c, *around(mirror + [cascode]), "p", metal_sides="lrtb")
    length, legs = GM["a1_res"]
    res_y = nring[3] + 0.75
    res_heads = {net: resistor(c, sx[net] - 0.175, res_y, legs, length) for net in ("a1md", "a1mo")}
    # The A1 pair stands beside the NMOS row, with its region tracks at the height of the
    # NMOS diffusions, where they cross only met1 on their way to the mirror spines.
    a1_pair.draw(c, 64.0, mirror[0].y + 5.5 - a1_pair.lo)
    well = ring(c, *around([a1_pair]), "n", metal_sides="lrtb")
    big, small = GM["c_cmfb"], GM["c_rgc"]
    cap_y = nring[3] + 3.5
    mim(c, 1.0, cap_y, big, big, 1.0)
    mim(c, 30.0, cap_y, small, small, 1.0)
    y = max(well[3], cap_y + big + 1.0) + 2.0 + 0.3 + TAP
    strips, pring = pmos_row(c, y, [trim + load, load_cascode, a1_tail])

    taps = {net: [] for net in sx}

    def hook(strip, net, gate=False):
        taps[net].append(strip.drop(net, sx[net], gate))

    for net in ("a1m", "a1_out", "a1md", "a1mo"):
        hook(mirror[0] if net in ("a1md", "a1mo") else mirror[2], net)
    hook(mirror[2], "a1m", True)
    for net in ("drain", "out"):
        hook(cascode, net)
    hook(cascode, "casc_gate", True)
    for net in ("a1m", "a1s", "a1_out"):
        hook(a1_pair, net)
    for net in ("vctrl", "drain"):
        hook(a1_pair, net, True)
    taps["a1s"].append(drop_ring(c, sx["a1s"], well[3] - TAP / 2))
    hook(trim[0], "vcmfb", True)
    hook(load[0], "vdp", True)
    hook(load_cascode[0], "vbc", True)
    hook(a1_tail[0], "vbp", True)
    for net in ("out", "a1s", "vdd"):
        hook(strips[0], net)
    for side in (pring[0] + TAP / 2, pring[2] - TAP / 2):
        strips[0].extend("vdd", side)
        c.stack(side, strips[0].at("vdd"), "met1", "met2")
    taps["vss"].append(drop_ring(c, sx["vss"], nring[1] + TAP / 2))
    taps["vdd"].append(drop_ring(c, sx["vdd"], pring[3] - TAP / 2))

    # degeneration resistors: a1md or a1mo head up from the mirror, the other onto the ring
    for net, (first, last) in res_heads.items():
        head_y = (first[1] + first[3]) / 2
        c.stack(sx[net], head_y, "li", "met3")
        taps[net].append((sx[net], head_y))
        x = (last[0] + last[2]) / 2
        c.stack(x, head_y, "li", "met1")
        c.vwire("met1", x, nring[3] - TAP / 2, head_y, 0.3)

    # capacitor plates: bottoms met3 to the spines, tops met4 to them
    cmfb_plate = (1.0, cap_y, 1.0 + big, cap_y + big)
    rgc_plate = (30.0, cap_y, 30.0 + small, cap_y + small)
    taps["vcmfb"].append((sx["vcmfb"], cmfb_plate[3] + 0.5))
    taps["vss"].append((sx["vss"], rgc_plate[1] - 0.5))
    for net, plate, y in (("out", cmfb_plate, cmfb_plate[3] - 4.0), ("casc_gate", rgc_plate, rgc_plate[1] + small / 2)):
        c.rect("met4", plate[2] - 1.0, y - 1.0, sx[net] + 0.25, y + 1.0)
        c.stack(sx[net], y, "met3", "met4")
        taps[net].append((sx[net], y))

    bottom, top = nring[1] - 1.0, pring[3] + 1.0
    taps["out"].append((sx["out"], top))
    c.pin("out", "met3", (sx["out"] - 0.15, top - 0.3, sx["out"] + 0.15, top))
    for net in ("out", "drain", "a1_out", "casc_gate", "vss"):
        taps[net].append((sx[net], bottom))
        c.pin(net, "met3", (sx[net] - 0.15, bottom, sx[net] + 0.15, bottom + 0.3))
    for net in ("vbc", "vdp", "vcmfb", "vbp", "vctrl", "vdd"):
        taps[net].append((sx[net], top))
        c.pin(net, "met3", (sx[net] - 0.15, top - 0.3, sx[net] + 0.15, top))
    for net, points in taps.items():
        spine(c, sx[net], points)
    return c


def met4_link(c, x0, x1, y, width=1.0):
    """met4 at y between met3 spines at x0 and x1, with via3 at both."""
    c.hwire("met4", x0, x1, y, width)
    for x in (x0, x1):
        c.stack(x, y, "met3", "met4")


def gm_cell(layout):
    c = Canvas(layout, "gm_cell")
    half = build(layout, "gm_half")
    hx0, hy0, hx1, hy1 = half.bbox()
    gap = 4.0
    mirror_at = 2 * hx1 + gap
    centre = mirror_at / 2
    base = 0.0
    w, l, f = split(GM["tail"])
    tail = Strip("n", w, l, *single("tail", "vss", "vbt", f), dummy=False)
    w, l, f = split(GM["triode"])
    # A B B A of the two halves: half n on drain_n, half p on drain_p, one source and p-well
    quad = Strip("n", w, l, ["drain_n", "tail", "drain_p", "tail", "drain_n"],
                 ["ina_p", "ina_n", "inb_n", "inb_p"], lvt=True)

    tail.draw(c, centre - tail.length / 2, base + 0.3 + TAP)
    tring = ring(c, *around([tail]), "p", metal_sides="lrtb")
    p_ring, iso, iso_taps = iso_well(c, quad, centre - quad.length / 2, tring[3] + 0.5)
    channel = iso[3] + 1.0
    levels = [channel + 1.0 + 1.5 * i for i in range(6)]
    half_y = levels[-1] + 1.5 - hy0
    left = c.place(half, 0.0, half_y)
    right = c.place(half, mirror_at, half_y, mirror_x=True)

    qx = {"drain_n": centre - 4.5, "ina_p": centre - 3.0, "ina_n": centre - 1.5, "tail": centre,
          "inb_n": centre + 1.5, "inb_p": centre + 3.0, "drain_p": centre + 4.5}
    taps = {net: [] for net in qx}
    for net in ("drain_n", "tail", "drain_p"):
        taps[net].append(quad.drop(net, qx[net]))
    for net in ("ina_p", "ina_n", "inb_n", "inb_p"):
        taps[net].append(quad.drop(net, qx[net], True))
    taps["tail"].append(drop_ring(c, qx["tail"], p_ring[1] + TAP / 2))
    taps["tail"].append(tail.drop("tail", qx["tail"]))
    vbt_x, vss_x = centre - 9.0, centre + 9.0
    vbt = [tail.drop("vbt", vbt_x, True)]
    vss = [tail.drop("vss", vss_x), drop_ring(c, vss_x, tring[1] + TAP / 2)]

    # halves: spines carried down into the channel, joined on met4
    def pin_x(placed, net):
        box = placed.pin(net)
        return (box[0] + box[2]) / 2, box[1]

    def down(placed, net, y):
        x, top = pin_x(placed, net)
        c.vwire("met3", x, y, top + 0.3, 0.3)
        return x

    for placed, side, edge in ((left, "n", hx0 - 1.0), (right, "p", mirror_at - hx0 + 1.0)):
        a = down(placed, "a1_out", levels[5])
        g = down(placed, "casc_gate", levels[5])
        met4_link(c, a, g, levels[5])
        x = down(placed, "drain", levels[3])
        met4_link(c, x, qx[f"drain_{side}"], levels[3])
        taps[f"drain_{side}"].append((qx[f"drain_{side}"], levels[3]))
        x = down(placed, "vss", levels[2])
        met4_link(c, x, vss_x, levels[2])
    vss.append((vss_x, levels[2]))

    # top: one met4 bus per shared input above the halves
    top = hy1 + half_y
    for i, net in enumerate(("vdp", "vdd", "vbc", "vctrl", "vbp")):
        y = top + 1.5 + 1.5 * i
        xs = []
        for placed in (left, right):
            x, y_pin = pin_x(placed, net)
            c.vwire("met3", x, y_pin, y, 0.3)
            xs.append(x)
        met4_link(c, xs[0], xs[1], y)
        c.pin(net, "met4", (xs[0], y - 0.5, xs[1], y + 0.5))
        if net == "vdd":
            vdd_y = y
    for placed, side in ((left, "n"), (right, "p")):
        c.pin(f"vcmfb_{side}", "met3", placed.pin("vcmfb"))
        box = placed.pin("out", 1)
        x = (box[0] + box[2]) / 2
        c.vwire("met3", x, box[1], top + 9.0, 0.3)
        c.pin(f"out_{side}", "met3", (x - 0.15, top + 8.7, x + 0.15, top + 9.0))

    # deep n-well ring to vdd, down the gap between the halves
    tap_x = (iso_taps[0][0] + iso_taps[0][2]) / 2
    tap_y = (iso_taps[0][1] + iso_taps[0][3]) / 2
    c.stack(centre, vdd_y, "met3", "met4")
    c.vwire("met3", centre, levels[0], vdd_y, 0.3)
    c.stack(centre, levels[0], "met3", "met4")
    c.hwire("met4", tap_x, centre, levels[0], 1.0)
    c.vwire("met4", tap_x, tap_y, levels[0], 1.0)
    c.stack(tap_x, tap_y, "met1", "met4")

    bottom = tring[1] - 1.0
    for net in ("ina_p", "ina_n", "inb_n", "inb_p"):
        taps[net].append((qx[net], bottom))
        c.pin(net, "met3", (qx[net] - 0.15, bottom, qx[net] + 0.15, bottom + 0.3))
    vbt.append((vbt_x, bottom))
    vss.append((vss_x, bottom))
    for net, points in taps.items():
        spine(c, qx[net], points)
    spine(c, vbt_x, vbt)
    spine(c, vss_x, vss)
    c.pin("vbt", "met3", (vbt_x - 0.15, bottom, vbt_x + 0.15, bottom + 0.3))
    c.pin("vss", "met3", (vss_x - 0.15, bottom, vss_x + 0.15, bottom + 0.3))
    # vbn is a port of the cell with nothing on it
    c.rect("met3", centre + 6.85, bottom, centre + 7.15, bottom + 1.0)
    c.pin("vbn", "met3", (centre + 6.85, bottom, centre + 7.15, bottom + 1.0))
    return c


# SERVO
# w, l and fingers of each device of design/servo.spice; resistors as l and an even number
# of legs; capacitor squares
SERVO = {
    "amp_tail": (2, 10, 1),     # XA_tail
    "amp_pair": (8, 4, 1),      # XA_p, XA_n, in a p-well on their tail
    "amp_load": (16, 20, 1),    # XL_d, XL_o, XB_p, XB_rp
    "balance": (1, 10, 1),      # XB_n, XB_rn
    "clamp": (0.42, 8, 1),      # XK_h, XK_l
    "out_tail": (2, 5, 1),      # XO_tp, XO_tn
    "out_pair": (4, 1, 1),      # XO_p, XO_n
    "out_source": (7.2, 5, 1),  # XS_p, XS_n
    "r_in": (18000, 288),       # XR_in, XR_ref_in
    "r_zero": (1750, 28),       # XR_zero, XR_ref_zero
    "r_out": (420, 42),         # XR_out
    "c_int": 67.0,              # XC_int, XC_ref_int
    "c_roll": 28.0,             # XC_roll, XC_ref_roll
}
SERVO_SPINES = {
    "vss": 5.0, "mirror": 12.0, "ref": 14.0, "tail": 17.0, "sum": 21.0, "integ": 25.0, "vbn": 30.0,
    "vdd": 60.0, "trim_p": 88.0, "out_sp": 89.5, "vbp": 94.0, "trim_n": 100.0, "out_sn": 101.0,
    "level": 115.0, "ref_level": 180.0,
}


def servo(layout):
    c = Canvas(layout, "servo")
    sx = SERVO_SPINES

    def mos(kind, key, regions, gates, lvt=False, **extra):
        w, l, f = split(SERVO[key])
        return Strip(kind, w, l, regions, gates, lvt, **extra)

    amp_tail = mos("n", "amp_tail", ["tail", "vss"], ["vbn"])
    out_tail = mos("n", "out_tail", ["out_sp", "vss", "out_sn"], ["vbn", "vbn"])
    balance = mos("n", "balance", ["level", "vss", "ref_level"], ["vbn", "vbn"])
    clamp = mos("n", "clamp", ["integ", "sum", "integ"], ["integ", "sum"])
    out_p = mos("n", "out_pair", ["trim_p", "out_sp"], ["integ"])
    out_n = mos("n", "out_pair", ["trim_n", "out_sn"], ["level"])
    pair = mos("n", "amp_pair", ["mirror", "tail", "integ"], ["ref", "sum"], lvt=True)
    loads = mos("p", "amp_load", ["mirror", "vdd", "integ"], ["mirror", "mirror"], lvt=True)
    sources = mos("p", "out_source", ["trim_p", "vdd", "trim_n"], ["vbp", "vbp"])
    balance_p = mos("p", "amp_load", ["level", "vdd", "ref_level"], ["level", "ref_level"], lvt=True)

    # DEVICES: two NMOS rows in a substrate ring, the amplifier pair in its p-well, PMOS row
    low = 0.3 + TAP
    top = draw_row(c, low, [(amp_tail, 0.0), (out_tail, 85.0), (balance, 110.0)])
    length, legs = SERVO["r_out"]
    r_out = resistor(c, 120.0, top + 3.5, legs, length)
    draw_row(c, top + 0.5, [(clamp, 15.0), (out_p, 86.0), (out_n, 98.0)])
    r_out_top = top + 3.5 + resistor_height(legs, length)
    nbox = around([amp_tail, out_tail, balance, clamp, out_p, out_n])
    nring = ring(c, nbox[0], nbox[1], max(nbox[2], 146.0), max(nbox[3], r_out_top + 0.8), "p", metal_sides="lrtb")
    well, iso, iso_taps = iso_well(c, pair, 10.0, nring[3] + 0.5)
    y = iso[3] + 4.7 + low
    draw_row(c, y, [(loads, 0.0), (sources, 84.0), (balance_p, 108.0)])
    pring = ring(c, *around([loads, sources, balance_p]), "n", metal_sides="lrtb")

    taps = {net: [] for net in sx}

    def hook(strip, net, gate=False):
        taps[net].append(strip.drop(net, sx[net], gate))

    hook(amp_tail, "tail")
    hook(amp_tail, "vss")
    hook(amp_tail, "vbn", True)
    for strip in (out_tail, balance):
        strip.extend("vss", amp_tail.right - 0.2)
    out_tail.extend("vbn", amp_tail.right - 0.2, True)
    hook(balance, "vbn", True)
    hook(out_tail, "out_sp")
    hook(out_tail, "out_sn")
    hook(balance, "level")
    hook(balance, "ref_level")
    hook(clamp, "integ")
    hook(clamp, "sum")
    hook(clamp, "integ", True)
    hook(clamp, "sum", True)
    for strip, pins, gate in ((out_p, ("trim_p", "out_sp"), "integ"), (out_n, ("trim_n", "out_sn"), "level")):
        for net in pins:
            hook(strip, net)
        hook(strip, gate, True)
    for net in ("mirror", "tail", "integ"):
        hook(pair, net)
    for net in ("ref", "sum"):
        hook(pair, net, True)
    taps["tail"].append(drop_ring(c, sx["tail"], well[3] - TAP / 2))
    for net in ("mirror", "integ", "vdd"):
        hook(loads, net)
    hook(loads, "mirror", True)
    for net in ("trim_p", "trim_n"):
        hook(sources, net)
    hook(sources, "vbp", True)
    for net in ("level", "ref_level"):
        hook(balance_p, net)
        hook(balance_p, net, True)
    sources.extend("vdd", loads.right - 0.2)
    balance_p.extend("vdd", sources.right - 0.2)
    taps["vss"].append(drop_ring(c, sx["vss"], nring[1] + TAP / 2))
    taps["vdd"].append(drop_ring(c, sx["vdd"], pring[1] + TAP / 2))

    # deep n-well ring to the PMOS ring above it
    tx = (iso_taps[1][0] + iso_taps[1][2]) / 2
    ty = (iso_taps[1][1] + iso_taps[1][3]) / 2
    c.stack(tx, ty, "met1", "met3")
    c.vwire("met3", tx, ty, pring[1] + TAP / 2, 0.3)
    drop_ring(c, tx, pring[1] + TAP / 2)

    # R_out ends on met4 to their spines
    for box, net, dy in ((r_out[0], "out_sp", 0.0), (r_out[1], "out_sn", 1.5)):
        x, y = (box[0] + box[2]) / 2, box[1] - 1.0 - dy
        c.vwire("met1", x, y, (box[1] + box[3]) / 2, 0.3)
        c.stack(x, (box[1] + box[3]) / 2, "li", "met1")
        c.stack(x, y, "met1", "met4")
        c.hwire("met4", x, sx[net], y, 1.0)
        c.stack(sx[net], y, "met3", "met4")
        taps[net].append((sx[net], y))

    # RESISTOR ROWS, each under its integrating and roll-off capacitors
    big, small = SERVO["c_int"], SERVO["c_roll"]
    length, legs = SERVO["r_in"]
    zlength, zlegs = SERVO["r_zero"]
    rows = {}
    y = pring[3] + 7.0
    for name in ("main", "ref"):
        zero = resistor(c, 0.0, y, zlegs, zlength)
        inp = resistor(c, 19.0, y, legs, length)
        mim(c, 0.0, y - 0.2, big, big, 1.0)
        mim(c, 71.0, y - 0.2, small, small, 1.0)
        c.rect("met3", big, y - 1.2, 71.0, y + small - 0.2)
        rows[name] = (y, zero, inp)
        y += big + 6.0

    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    right_edge = 196.0

    def head_down(box, y_to, layer="met4"):
        x, y = centre(box)
        c.stack(x, y, "li", "met1")
        c.vwire("met1", x, y_to, y, 0.3)
        c.stack(x, y_to, "met1", layer)
        return x

    # main row: R_in into the sum plate, R_zero between integ and the C_int top plate
    y0, zero, inp = rows["main"]
    plate_y = y0 - 0.7
    head_down(inp[0], plate_y, "met3")
    taps["sum"].append((sx["sum"], plate_y))
    y_ref, y_integ, y_zero = y0 - 4.5, y0 - 3.0, y0 - 3.0
    x = head_down(zero[0], y_zero)
    c.vwire("met4", x, y_zero, y0 + 2.0, 1.0)
    x = head_down(zero[1], y_integ)
    c.hwire("met4", x, 85.0, y_integ, 1.0)
    c.vwire("met4", 85.0, y_integ, y0 + 2.0, 1.0)
    c.stack(sx["integ"], y_integ, "met3", "met4")
    taps["integ"].append((sx["integ"], y_integ))
    x = head_down(inp[1], y_integ)
    c.hwire("met4", x, right_edge, y_integ, 1.0)
    c.pin("sense_p", "met4", (right_edge - 1.0, y_integ - 0.5, right_edge, y_integ + 0.5))

    # ref row: R_ref_in into the ref plate, R_ref_zero between ref_level and the C_ref_int top plate
    y1, zero, inp = rows["ref"]
    head_down(inp[0], y1 - 0.7, "met3")
    ref_line = y1 - 1.35
    ref_x = 105.0
    c.hwire("met3", 10.0, ref_x, ref_line, 0.3)
    c.vwire("met3", ref_x, y_ref, ref_line, 0.3)
    c.stack(ref_x, y_ref, "met3", "met4")
    c.hwire("met4", sx["ref"], ref_x, y_ref, 1.0)
    c.stack(sx["ref"], y_ref, "met3", "met4")
    taps["ref"].append((sx["ref"], y_ref))
    x = head_down(zero[0], y1 - 3.0)
    c.vwire("met4", x, y1 - 3.0, y1 + 2.0, 1.0)
    x = head_down(zero[1], y1 - 4.5)
    c.hwire("met4", x, sx["ref_level"], y1 - 4.5, 1.0)
    c.vwire("met4", 85.0, y1 - 4.5, y1 + 2.0, 1.0)
    c.stack(sx["ref_level"], y1 - 4.5, "met3", "met4")
    taps["ref_level"].append((sx["ref_level"], y1 - 4.5))
    x = head_down(inp[1], y1 - 3.0)
    c.hwire("met4", x, right_edge, y1 - 3.0, 1.0)
    c.pin("sense_n", "met4", (right_edge - 1.0, y1 - 3.5, right_edge, y1 - 2.5))

    bottom = nring[1] - 1.0
    for net in ("vss", "vbn", "trim_p", "vbp", "trim_n"):
        taps[net].append((sx[net], bottom))
        c.pin(net, "met3", (sx[net] - 0.15, bottom, sx[net] + 0.15, bottom + 0.3))
    taps["vdd"].append((sx["vdd"], pring[3] + 1.0))
    c.pin("vdd", "met3", (sx["vdd"] - 0.15, pring[3] + 0.7, sx["vdd"] + 0.15, pring[3] + 1.0))
    for net, points in taps.items():
        spine(c, sx[net], points)
    c.probes = {"integ": ("met3", (sx["integ"] - 0.15, y_integ - 0.15, sx["integ"] + 0.15, y_integ + 0.15))}
    return c


# MASTER INTEGRATOR
# reference coupling: capacitor square, bias resistor as l and an even number of legs
COUPLING = {"cap": 100.0, "bias_res": (125, 2)}


def coupling(layout):
    """Reference coupling capacitors with the gate bias resistors beneath them."""
    c = Canvas(layout, "coupling")
    size = COUPLING["cap"]
    length, legs = COUPLING["bias_res"]
    gap = 4.0
    vcm_y = -3.0
    ends = []
    for net, ref, x in (("gatep", "refp", 0.0), ("gaten", "refn", size + gap)):
        bottom, top = mim(c, x, 0.0, size, size, 1.0)
        c.pin(ref, "met4", ring_side(top))
        first, last = resistor(c, x + 3.0, 2.0, legs, length)
        plate_end, vcm_end = (first, last) if net == "gatep" else (last, first)
        px = (plate_end[0] + plate_end[2]) / 2
        c.vwire("met1", px, -0.6, (plate_end[1] + plate_end[3]) / 2, 0.3)
        c.stack(px, (plate_end[1] + plate_end[3]) / 2, "li", "met1")
        c.stack(px, -0.6, "met1", "met3")
        c.pin(net, "met3", (px - 0.25, -0.85, px + 0.25, -0.35))
        vx = (vcm_end[0] + vcm_end[2]) / 2
        riser(c, vx, vcm_y, (vcm_end[1] + vcm_end[3]) / 2)
        ends.append(vx)
    c.hwire("met2", ends[0], ends[1], vcm_y, 0.32)
    c.pin("vcm", "met2", (ends[0] - 0.16, vcm_y - 0.16, ends[0] + 0.16, vcm_y + 0.16))
    # substrate tie under the bias resistors
    tap(c, ends[0], vcm_y - 1.5, ends[1], vcm_y - 1.09, "p")
    c.pin("vss", "met1", (ends[0], vcm_y - 1.46, ends[0] + 1.0, vcm_y - 1.13))
    return c


def master_integrator(layout):
    c = Canvas(layout, "master_integrator")
    gm = c.place(build(layout, "gm_cell"), 0.0, 0.0)
    gm_box = gm.box(gm.child.bbox())
    cm_y = gm_box[3] + 20.0 + 34.66
    cm = c.place(build(layout, "cm_array"), 5.0, cm_y)
    ref = c.place(build(layout, "coupling"), gm_box[2] + 2.5, 0.0)
    amp = build(layout, "cmfb_amp")
    amp_top = cm_y + 38.0
    cmfb = c.place(amp, -70.0, amp_top + 0.86, mirror_y=True)

    def mid(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def via_down(x, y_from, y_to, layer_to="met4"):
        """met3 from y_from to y_to at x, then up to met4 there."""
        c.vwire("met3", x, y_from, y_to, 0.3)
        c.stack(x, y_to, "met3", layer_to)

    # GATES AND REFERENCE, the coupling capacitors to the right of gm_cell
    xs = {net: mid(gm.pin(net))[0] for net in ("ina_p", "inb_p", "ina_n", "inb_n", "vbt", "vss", "vbn")}
    gate_y = {"gatep": -4.5, "gaten": -3.0}
    plate = {net: ref.pin(net) for net in ("gatep", "gaten")}
    for net, pins in (("gatep", ("ina_p", "inb_p")), ("gaten", ("ina_n", "inb_n"))):
        y, side = gate_y[net], mid(plate[net])[0]
        for pin in pins:
            via_down(xs[pin], gm.pin(pin)[1], y)
        c.hwire("met4", min(side, *[xs[p] for p in pins]), max(side, *[xs[p] for p in pins]), y, 1.0)
        c.stack(side, y, "met3", "met4")
        c.vwire("met3", side, plate[net][1], y, 0.3)
    bottom = -10.0
    for net in ("vbt", "vss", "vbn"):
        c.vwire("met3", xs[net], bottom, gm.pin(net)[1], 0.3)

    # OUTPUTS, TRIMS AND C_m
    trim_y = {"trimn": gm_box[3] + 5.0, "trimp": gm_box[3] + 7.0}
    for net, pin in (("trimn", "vcmfb_n"), ("trimp", "vcmfb_p")):
        x, y = mid(gm.pin(pin))
        via_down(x, y, trim_y[net])
        px, py = mid(cm.pin(net))
        c.hwire("met4", x, px, trim_y[net], 1.0)
        c.stack(px, trim_y[net], "met3", "met4")
        c.vwire("met3", px, trim_y[net], cm.pin(net)[3], 0.3)
    # each output rises into the top plate ring of its CMFB compensation capacitor
    span = 2 * CM_SIZES["unit"] + CM_GAP
    comp_x = {"outn": 5.0 + 45.0 + CM_SIZES["comp"] / 2, "outp": 5.0 + span - 45.0 - CM_SIZES["comp"] / 2}
    for net, pin in (("outn", "out_n"), ("outp", "out_p")):
        x, y = mid(gm.pin(pin))
        y_to = trim_y["trimp"] + 2.0
        via_down(x, y, y_to)
        c.hwire("met4", x, comp_x[net], y_to, 1.0)
        c.vwire("met4", comp_x[net], y_to, cm_y - 15.0, 1.0)
    vss_y = trim_y["trimn"] - 2.0
    vss_x = mid(cm.pin("vss"))[0] + 12.0
    via_down(vss_x, cm.pin("vss")[1], vss_y)
    c.vwire("met3", vss_x, cm.pin("vss")[1], cm.pin("vss")[3], 0.3)

    # CMFB AMPLIFIER on the left, its inputs into the left column of C_m
    sense = {net: mid(cmfb.pin(net)) for net in ("sense_p", "sense_n", "vcm", "vbn", "vss", "vcmfb", "vdd")}
    x, y = sense["sense_n"]
    c.stack(x, y, "met3", "met4")
    c.hwire("met4", x, 6.0, cm_y + 38.0 if y < cm_y + 38.0 else y, 1.0)
    c.vwire("met4", x, y, cm_y + 38.0, 1.0)
    x, y = sense["sense_p"]
    via_down(x, y, cm_y + 100.0)
    c.hwire("met4", x, 6.0, cm_y + 100.0, 1.0)
    x, y = sense["vcmfb"]
    sx, sy = mid(cm.pin("vcmfb"))
    c.stack(sx, sy, "met2", "met3")
    c.hwire("met3", x, sx, sy, 0.3)
    c.vwire("met3", x, sy, y, 0.3)

    # RAILS on the far left: vcm, vbn, vss; the gm_cell's top buses carried out to the left edge
    rail = {"vcm": -75.0, "vbn": -77.0, "vss": -79.0}
    top_rail = amp_top + 6.0
    edge = -81.0
    for i, net in enumerate(("vcm", "vbn", "vss")):
        x, y = sense[net]
        y_link = amp_top + 2.0 + 1.5 * i
        via_down(x, y, y_link)
        c.hwire("met4", x, rail[net], y_link, 1.0)
        c.stack(rail[net], y_link, "met3", "met4")
        c.vwire("met3", rail[net], bottom, y_link, 0.3)
    for net in ("vdp", "vdd", "vbc", "vctrl", "vbp"):
        box = gm.pin(net)
        c.rect("met4", edge, box[1], box[0] + 1.0, box[3])
        c.pin(net, "met4", (edge, box[1], edge + 1.0, box[3]))
    x, y = sense["vdd"]
    via_down(x, y, mid(gm.pin("vdd"))[1])
    # cm vss line to the rail
    c.hwire("met4", rail["vss"], vss_x, vss_y, 1.0)
    c.stack(rail["vss"], vss_y, "met3", "met4")
    # vcm rail into the coupling's bias line, vbn and vss rails to the gm_cell's spines
    vx, vy = mid(ref.pin("vcm"))
    c.hwire("met2", rail["vcm"], vx, vy, 0.32)
    c.stack(rail["vcm"], vy, "met2", "met3")
    for i, net in enumerate(("vbn", "vss")):
        y = bottom + 1.5 + 1.5 * i
        c.hwire("met4", rail[net], xs[net], y, 1.0)
        for x in (rail[net], xs[net]):
            c.stack(x, y, "met3", "met4")

    # SERVO on the right, its inputs into the right column of C_m
    unit = CM_SIZES["unit"] + CM_GAP
    sv = build(layout, "servo")
    right = 346.5
    sense_y = cm_y + 30.0
    servo = c.place(sv, right, sense_y - mid(sv.pins["sense_p"][0][1])[1], mirror_x=True)
    for net, plate_y in (("sense_p", sense_y), ("sense_n", sense_y + unit)):
        box = servo.pin(net)
        c.hwire("met4", 5.0 + 2 * CM_SIZES["unit"] + CM_GAP - 1.0, box[2], mid(box)[1], 1.0)
    servo_bottom = servo.pin("vss")[1]
    lines = {"vbn": trim_y["trimn"] - 3.5, "vss": vss_y, "trim_n": trim_y["trimn"], "trim_p": trim_y["trimp"],
             "vbp": mid(gm.pin("vbp"))[1]}
    starts = {"vbn": rail["vbn"], "vss": vss_x, "trim_n": mid(cm.pin("trimn"))[0],
              "trim_p": mid(gm.pin("vcmfb_p"))[0], "vbp": gm.pin("vbp")[2] - 0.5}
    for net, y in lines.items():
        x = mid(servo.pin(net))[0]
        c.hwire("met4", starts[net], x, y, 1.0)
        via_down(x, servo_bottom + 0.3, y)
    c.stack(rail["vbn"], lines["vbn"], "met3", "met4")
    vdd_y = mid(gm.pin("vdd"))[1]
    x = mid(servo.pin("vdd"))[0]
    c.hwire("met4", gm.pin("vdd")[2] - 0.5, x, vdd_y, 1.0)
    via_down(x, servo.pin("vdd")[1], vdd_y)

    # PORTS
    for net in ("refp", "refn"):
        c.pin(net, "met4", ref.pin(net))
    for net in ("gatep", "gaten"):
        y = gate_y[net]
        c.pin(net, "met4", (xs["ina_p"] - 0.5, y - 0.5, xs["ina_p"] + 0.5, y + 0.5) if net == "gatep"
              else (xs["ina_n"] - 0.5, y - 0.5, xs["ina_n"] + 0.5, y + 0.5))
    for net in ("vbt", "vss", "vbn"):
        c.pin(net, "met3", (xs[net] - 0.15, bottom, xs[net] + 0.15, bottom + 0.3))
    c.pin("vcm", "met3", (rail["vcm"] - 0.15, bottom, rail["vcm"] + 0.15, bottom + 0.3))
    c.pin("outp", "met4", cm.pin("outp"))
    c.pin("outn", "met4", cm.pin("outn"))
    c.probes = {"vcmfb": ("met2", cm.pin("vcmfb")), "integ": ("met3", servo.box(sv.probes["integ"][1]))}
    for net, y in (("outn", cm_y + 38.0), ("outp", cm_y + 100.0)):
        x = sense[f"sense_{net[-1]}"][0]
        c.probes[f"{net}_wire"] = ("met4", (x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    for net, y in (("trimn", trim_y["trimn"]), ("trimp", trim_y["trimp"])):
        c.probes[net] = ("met4", (150.0, y - 0.5, 151.0, y + 0.5))
    return c


# TUNING CORE
# ports of design/tuning_core.spice in order; the second line are nets inside the master
# and the rectifiers that the benches probe or hold
PORTS = ["refp", "refn", "vtune", "vctrl", "vcm", "vdp", "vbn", "vbp", "vbc", "vbt", "vdd", "vss",
         "gatep", "gaten", "outp", "outn", "vcmfb", "trimp", "trimn", "integ", "a_out", "a_ref", "b_out", "b_ref"]


def tuning_core(layout):
    c = Canvas(layout, "tuning_core")
    mid = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    master = c.place(build(layout, "master_integrator"), 0.0, 0.0)
    m = master.child
    rect = build(layout, "rectifier")
    loop_cell = build(layout, "vtoi")

    # FLOORPLAN: V-to-I on the left, rectifier A below B between it and the master.
    # Each rectifier is placed so that its out and ref lines meet the V-to-I ports level.
    x_rect = -100.0 - rect.bbox()[2]
    y_loop = -10.0 - loop_cell.bbox()[1]
    loop = c.place(loop_cell, x_rect - 1.0 - 8.0 - loop_cell.bbox()[2], y_loop)
    line = {net: mid(rect.pins[net][0][1])[1] for net in ("out", "ref")}
    port = {net: y_loop + mid(loop_cell.pins[net][0][1])[1] for net in VTOI_PORTS}
    y_a, y_b = port["a_out"] + line["out"], port["b_out"] - line["out"]
    for net, y in (("a_ref", y_a - line["ref"]), ("b_ref", y_b + line["ref"])):
        if abs(y - port[net]) > 1e-6:
            raise ValueError(f"{net} line at {y} misses the V-to-I port at {port[net]}")
    rect_a = c.place(rect, x_rect, y_a, mirror_y=True)
    rect_b = c.place(rect, x_rect, y_b)

    # rectifier outputs straight into the V-to-I ports
    for net in ("a_out", "a_ref", "b_out", "b_ref"):
        placed = rect_a if net[0] == "a" else rect_b
        target = loop.pin(net)
        start = placed.pin(net[2:])
        c.hwire("met4", target[2] - 0.5, start[0] + 0.5, mid(start)[1], 1.0)

    # rectifier A on the master gates: each gate line runs left below A, then up into the
    # top plate of its coupling capacitor
    for net, sig in (("gatep", "sig_p"), ("gaten", "sig_n")):
        pin, target = master.pin(net), rect_a.pin(sig)
        x, y = mid(target)[0], mid(pin)[1]
        c.hwire("met4", x, pin[2], y, 1.0)
        c.vwire("met4", x, y, target[3], 1.0)

    # rectifier B on the master outputs: outn onto the right side of its capacitor's top
    # plate ring, outp over the top of B into the top side of its own
    top_b = rect_b.box(rect.bbox())[3]
    for net, sig, x_turn in (("outn", "sig_n", -97.0), ("outp", "sig_p", -95.0)):
        x, y = mid(master.box(m.probes[f"{net}_wire"][1]))
        target = rect_b.pin(sig)
        c.hwire("met4", x_turn, x, y, 1.0)
        if net == "outn":
            ring_x, ring_y = target[2] - 0.3, target[1] - CM_SIZES["unit"] / 2
            c.vwire("met4", x_turn, y, ring_y, 1.0)
            c.hwire("met4", ring_x, x_turn, ring_y, 1.0)
        else:
            c.vwire("met4", x_turn, y, top_b + 2.0, 1.0)
            c.hwire("met4", mid(target)[0], x_turn, top_b + 2.0, 1.0)
            c.vwire("met4", mid(target)[0], target[1], top_b + 2.0, 1.0)

    # SUPPLIES AND BIAS on met5 between the rectifiers, level with the V-to-I ports
    rails = ("vdd", "vss", "vbp", "vbn", "vctrl")
    bus = {net: master.pin(net) for net in ("vdd", "vbp", "vctrl")}
    ends = {"vdd": -93.0, "vbp": -88.0, "vctrl": -84.0, "vbn": -77.0, "vss": -79.0}
    for net in rails:
        y = port[net]
        start = loop.pin(net)[2] - 1.0
        c.stack(start, y, "met4", "met5")
        c.hwire("met5", start, ends[net], y, 1.6)
        c.stack(ends[net], y, "met4" if net == "vdd" else "met3", "met5")
    for net in ("vdd", "vss", "vbp"):
        for placed in (rect_a, rect_b):
            x, y = mid(placed.pin(net))
            c.vwire("met3", x, y, port[net], 0.3)
            c.stack(x, port[net], "met3", "met5")
    # master ends: vdd on met4 down into its bus, vbp and vctrl on met3, vss and vbn onto their rails
    c.rect("met4", ends["vdd"] - 0.5, bus["vdd"][1], bus["vdd"][0] + 0.5, bus["vdd"][3])
    c.vwire("met4", ends["vdd"], port["vdd"], mid(bus["vdd"])[1], 1.0)
    for net in ("vbp", "vctrl"):
        box = bus[net]
        c.rect("met4", ends[net] - 0.5, box[1], box[0] + 0.5, box[3])
        c.vwire("met3", ends[net], port[net], mid(box)[1], 0.3)
        c.stack(ends[net], mid(box)[1], "met3", "met4")

    # PORTS
    places = {net: m.pins[net][0] + (master,) for net in
              ("refp", "refn", "vcm", "vbn", "vbt", "vss", "vdp", "vbc", "gatep", "gaten", "outp", "outn")}
    places.update({net: m.probes[net] + (master,) for net in ("vcmfb", "trimp", "trimn", "integ")})
    for net in ("a_out", "a_ref", "b_out", "b_ref"):
        places[net] = ("met4", rect.pins[net[2:]][0][1], rect_a if net[0] == "a" else rect_b)
    for net in PORTS:
        if net in places:
            layer, box, placed = places[net]
            c.pin(net, layer, placed.box(box))
        elif net == "vtune":
            c.pin(net, "met4", loop.pin(net))
        else:
            c.pin(net, "met4", bus[net])
    return c


# BUILD
CELLS = {"cm_array": cm_array, "cloop": cloop, "vtoi": vtoi, "rectifier": rectifier, "cmfb_amp": cmfb_amp, "gm_half": gm_half, "gm_cell": gm_cell, "coupling": coupling, "servo": servo, "master_integrator": master_integrator,
         "tuning_core": tuning_core}
_built = {}


def build(layout, name):
    key = (id(layout), name)
    if key not in _built:
        _built[key] = CELLS[name](layout)
    return _built[key]


def write(name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = build(layout, name)
    cell.write_pins()
    layout.write(path)


def main(argv):
    """tuning_core.py FOLDER [CELL ...] writes FOLDER/CELL.gds for each cell (default tuning_core)."""
    args = argv[1:]
    folder = args[0] if args else "build/layout"
    for name in args[1:] or ["tuning_core"]:
        write(name, f"{folder}/{name}.gds")


if __name__ == "__main__":
    main(sys.argv)
