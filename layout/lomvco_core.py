# =============================================================================
#  lomvco_core.py  KLayout script drawing the lomvco core
# =============================================================================

import os
import re
import sys

import pya

# -----------------------------------------------------------------------------
#  Device sizes (um)
# -----------------------------------------------------------------------------

PAIR       = dict(w=80.0, l=0.13, ng=40)
PAIR_DUMMY = dict(w=4.0, l=0.13, ng=2)
TAIL_UNIT  = dict(w=12.0, l=0.3, ng=2)
TAIL_MAIN  = 36
TAIL_B2    = 12
TAIL_REF   = 3
TAIL_IBUF  = 2
TAIL_DUMMY = 1         # at each end of each tail row
FILTER_CAP = dict(w=36.5, l=36.5)
BANK_CAP   = dict(w=9.7, l=9.7)
BANK_SW    = dict(w=90.0, l=0.13, ng=30)
BANK_PD    = dict(w=1.0, l=0.13, ng=1)
BANK_RES   = dict(w=0.5, l=47.45, b=3)    # four legs, 192 um of body in all
INV_P      = dict(w=2.0, l=0.13, ng=1)
INV_N      = dict(w=1.0, l=0.13, ng=1)

# (outer, inner) slot of each bank row, top to bottom; bits interleaved so each
# bit's centroid is central; the last inner slot stays empty (no padding)
BANK_SLOTS = [(4, 2), (5, 1), (6, 3), (7, None)]
BANK_BIT   = {1: "on0", 2: "on1", 3: "on1", 4: "on2", 5: "on2", 6: "on2", 7: "on2"}

# tail small devices: (name, kind, w, l, ng, drain, gate, source)
TAIL_NMOS = [
    ("minv1n",  "nmos", 1.0,  0.13, 1, "tail.en_n",   "en",           "vss"),
    ("minv2n",  "nmos", 1.0,  0.13, 1, "tail.en_buf", "tail.en_n",    "vss"),
    ("minv3n",  "nmos", 1.0,  0.13, 1, "tail.b2_n",   "b2",           "vss"),
    ("minv4n",  "nmos", 1.0,  0.13, 1, "tail.b2_buf", "tail.b2_n",    "vss"),
    ("menn",    "nmos", 40.0, 0.13, 8, "ibias",       "tail.en_buf",  "gate"),
    ("mb2n",    "nmos", 40.0, 0.13, 8, "gate",        "tail.b2_buf",  "gate_b2"),
    ("mdetpd",  "nmos", 0.5,  8.0,  1, "detect",      "vdd",          "vss"),
    ("mkinvn",  "nmos", 1.0,  0.13, 1, "kick_on",     "detect",       "vss"),
    ("mkarmn",  "nmos", 1.0,  0.13, 1, "kick_on",     "kick_done",    "vss"),
    ("mdonen1", "nmos", 1.0,  0.13, 1, "kick_done",   "kick_on",      "vss"),
    ("mdonen2", "nmos", 1.0,  0.13, 1, "kick_done",   "tail.en_n",    "vss"),
    ("mkick",   "nmos", 1.5,  0.13, 1, "gate",        "kick_on",      "kick_mid"),
    ("mken",    "nmos", 1.5,  0.13, 1, "kick_mid",    "tail.en_buf",  "vss"),
]
TAIL_PMOS = [
    ("minv1p",  "pmos", 2.0,  0.13, 1, "tail.en_n",   "en",           "vdd"),
    ("minv2p",  "pmos", 2.0,  0.13, 1, "tail.en_buf", "tail.en_n",    "vdd"),
    ("minv3p",  "pmos", 2.0,  0.13, 1, "tail.b2_n",   "b2",           "vdd"),
    ("minv4p",  "pmos", 2.0,  0.13, 1, "tail.b2_buf", "tail.b2_n",    "vdd"),
    ("menp",    "pmos", 8.0,  0.13, 2, "gate",        "tail.en_n",    "ibias"),
    ("moff",    "pmos", 4.0,  0.13, 2, "gate",        "tail.en_buf",  "vdd"),
    ("moffb2",  "pmos", 4.0,  0.13, 2, "gate_b2",     "tail.b2_buf",  "vdd"),
    ("mkinvp",  "pmos", 1.0,  0.13, 1, "kick_pu",     "detect",       "vdd"),
    ("mkarmp",  "pmos", 1.0,  0.13, 1, "kick_on",     "kick_done",    "kick_pu"),
    ("mdonep1", "pmos", 1.0,  0.13, 1, "done_pu",     "kick_on",      "vdd"),
    ("mdonep2", "pmos", 1.0,  0.13, 1, "kick_done",   "tail.en_n",    "done_pu"),
]
# the b2 gate switch has its well on gate_b2, so it gets a well of its own
TAIL_B2P = ("mb2p", "pmos", 40.0, 0.13, 8, "gate_b2", "tail.b2_n", "gate")

# -----------------------------------------------------------------------------
#  Floorplan (um)
# -----------------------------------------------------------------------------

TRUNK_GAP    = 6.0     # p or n trunk to the ct strap, TM2.bR
CT_STRAP_W   = 6.0
SLOT_GAP     = 1.2
PAIR_ROW_GAP = 3.0     # TopMetal1 of one pair row clear of the next
TRACK_W      = 0.3
TRACK_SPACE  = 0.3
SUPPLY_TRACK = 2.0
RES_PITCH    = 3.36    # folded rppd, SalBlock space Sal.b
RISER_PITCH  = 3.3
UNDER_GAP    = 0.2
PN_GAP       = 2.0
ROW_GAP      = 1.2
FILTER_STRIP = 4.8     # TopMetal2 strip over the filter, under the 5 um of TM2.bR

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "TV2": (133, 0), "TM2": (134, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS   = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1", "TM1": "TV2"}
# cut size, cut space, enclosure below, enclosure above
CUT_RULES = {"V1": (0.19, 0.29, 0.05, 0.05), "V2": (0.19, 0.29, 0.05, 0.05),
             "V3": (0.19, 0.29, 0.05, 0.05), "V4": (0.19, 0.29, 0.05, 0.05),
             "TV1": (0.42, 0.42, 0.10, 0.42), "TV2": (0.9, 1.06, 0.5, 0.5)}
TEXT_TYPE = 25

GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# -----------------------------------------------------------------------------
#  Drawing primitives
# -----------------------------------------------------------------------------

class Drawing:

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("lomvco_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        where = self.layout.layer(number, TEXT_TYPE)
        self.top.shapes(where).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: (f"{v:g}u" if isinstance(v, float) else str(v)) for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise LayoutError(f"no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        trans = pya.DCplxTrans(1.0, 0.0, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, layer):
        found = []
        for item in cell.begin_shapes_rec(self.index[layer]).each():
            box = item.shape().bbox().transformed(item.trans()).to_dtype(self.layout.dbu)
            found.append((box.left, box.bottom, box.right, box.top))
        return sorted(set(found))

    def cuts(self, cut, x0, y0, x1, y1):
        """Fill a box with as many cuts as fit, centred; returns the count."""
        size, space, _, _ = CUT_RULES[cut]

        def fit(length, gap):
            return int((length - size + 1e-6) / (size + gap)) + 1 if length >= size - 1e-6 else 0

        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        # arrays up to three cuts across may use the plain 0.22 um of V1.b
        if cut.startswith("V") and columns <= 3 and rows <= 3:
            narrow = fit(x1 - x0, 0.22), fit(y1 - y0, 0.22)
            if narrow[0] <= 3 or narrow[1] <= 3:
                (columns, rows), space = narrow, 0.22
        if columns == 0 or rows == 0:
            raise LayoutError(f"no room for {cut} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x0 + x1 - width) / 2)
        bottom = snap((y0 + y1 - height) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows


# -----------------------------------------------------------------------------
#  Rows of MOS devices
# -----------------------------------------------------------------------------

class Device:

    def __init__(self, name, kind, w, l, ng, drain, gate, source, down=()):
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.drain, self.gate, self.source = drain, gate, source
        self.down = set(down)
        self.x = 0.0

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def width(self):
        return self.ng * self.pitch + 0.3

    @property
    def finger(self):
        return self.w / self.ng


class Tap:

    def __init__(self, kind, net, down=False):
        self.kind, self.net, self.name = kind, net, f"{kind}_{net}"
        self.down = down
        self.width = 1.0
        self.x = 0.0


class Space:

    def __init__(self, width):
        self.width, self.name = width, "space"
        self.x = 0.0


def rail_gap(net):
    """The p and n rails of the pair sit apart to keep their coupling down."""
    if net in ("p", "n"):
        return PN_GAP
    return 0.5 if rail_width(net) > 0.39 else 0.3


def gate_rail_width(net):
    """Gates draw little current: only the cross-coupled gates get a wide rail."""
    return 1.0 if net in ("p", "n") else 0.3


def rail_width(net):
    if net in ("p", "n"):
        return 2.5
    if net in ("vdd", "vss", "ct"):
        return 1.0
    return 0.3


class Row:
    """Devices side by side; sources and drains go to M3 rails above (or just under) the row, gates drop to M2 rails."""

    def __init__(self, name, items, gap=0.6):
        self.name, self.items, self.gap = name, items, gap
        self.devices = [item for item in items if isinstance(item, Device)]
        terminals = [(net, net in device.down) for device in self.devices for net in (device.source, device.drain)]
        terminals += [(item.net, item.down) for item in items if isinstance(item, Tap)]
        self.sd_nets = list(dict.fromkeys(net for net, down in terminals if not down))
        self.under_nets = list(dict.fromkeys(net for net, down in terminals if down))
        self.gate_nets = list(dict.fromkeys(device.gate for device in self.devices))
        self.finger = max([device.finger for device in self.devices] + [1.0])

    @property
    def length(self):
        return sum(item.width for item in self.items) + self.gap * (len(self.items) - 1)

    def heights(self):
        below = 0.8 + sum(gate_rail_width(net) + rail_gap(net) for net in self.gate_nets)
        below += sum(rail_width(net) + rail_gap(net) for net in self.under_nets)
        below += UNDER_GAP if self.under_nets else 0.0
        above = self.finger + 0.6 + sum(rail_width(net) + rail_gap(net) for net in self.sd_nets)
        return below, above

    @property
    def height(self):
        below, above = self.heights()
        return below + above

    def draw(self, drawing, x, y):
        """Place the row with the active bottom at y; returns {net: [(layer, x0, x1, yc, width)]}."""
        self.y = y
        cursor = x
        strips = {}
        gate_stubs = {}
        for item in self.items:
            item.x = cursor
            if isinstance(item, Space):
                pass
            elif isinstance(item, Tap):
                cell = drawing.pcell(item.kind, w=1.0, l=1.0)
                drawing.place(cell, cursor, y)
                strips.setdefault((item.net, item.down), []).append((cursor + 0.5, y + 0.3, y + 0.7))
                drawing.cuts("V1", cursor + 0.405, y + 0.3, cursor + 0.595, y + 0.7)
            else:
                self._device(drawing, item, cursor, y, strips, gate_stubs)
            cursor += item.width + self.gap
        self.x0, self.x1 = x, cursor - self.gap

        # source and drain rails
        rails = {}
        level = y + self.finger + 0.6
        for net in self.sd_nets:
            width = rail_width(net)
            centre = level + width / 2
            level += width + rail_gap(net)
            xs = [column[0] for column in strips.get((net, False), [])]
            for cx, v0, v1 in strips.get((net, False), []):
                drawing.box("M2", cx - 0.105, v0 - 0.05, cx + 0.105, centre + 0.145)
                drawing.cuts("V2", cx - 0.095, centre - 0.095, cx + 0.095, centre + 0.095)
            rails[net] = [("M3", min(xs) - 0.2, max(xs) + 0.2, centre, width)]
            drawing.box("M3", min(xs) - 0.2, centre - width / 2, max(xs) + 0.2, centre + width / 2)
        # rails just under the row, for strips that drop past the gate bar
        level = y - 0.8
        for net in self.under_nets:
            width = rail_width(net)
            centre = level - width / 2
            level -= width + rail_gap(net)
            xs = [column[0] for column in strips[(net, True)]]
            for cx, v0, v1 in strips[(net, True)]:
                drawing.box("M2", cx - 0.105, centre - 0.145, cx + 0.105, v1 + 0.05)
                drawing.cuts("V2", cx - 0.095, centre - 0.095, cx + 0.095, centre + 0.095)
            rails.setdefault(net, []).append(("M3", min(xs) - 0.2, max(xs) + 0.2, centre, width))
            drawing.box("M3", min(xs) - 0.2, centre - width / 2, max(xs) + 0.2, centre + width / 2)
        # gate rails; their Metal3 pads at the tracks stand taller than the rails
        if self.under_nets:
            level -= UNDER_GAP
        for net in self.gate_nets:
            width = gate_rail_width(net)
            centre = level - width / 2
            level -= width + rail_gap(net)
            xs = []
            for cx, top in gate_stubs.get(net, []):
                drawing.box("M1", cx - 0.15, centre - 0.15, cx + 0.15, top)
                drawing.cuts("V1", cx - 0.095, centre - 0.095, cx + 0.095, centre + 0.095)
                xs.append(cx)
            rails.setdefault(net, []).append(("M2", min(xs) - 0.2, max(xs) + 0.2, centre, width))
            drawing.box("M2", min(xs) - 0.2, centre - width / 2, max(xs) + 0.2, centre + width / 2)
        self.rails = rails
        return rails

    def _device(self, drawing, device, x, y, strips, gate_stubs):
        cell = drawing.pcell(device.kind, w=device.w, l=device.l, ng=device.ng)
        drawing.place(cell, x, y)
        finger = device.finger
        poly = [box for box in drawing.shapes_of(cell, "GatPoly") if box[3] - box[1] > finger]
        metal = sorted({box for box in drawing.shapes_of(cell, "M1")})
        columns = sorted({round((box[0] + box[2]) / 2, 3) for box in metal})
        if len(columns) != device.ng + 1:
            raise LayoutError(f"{device.name}: {len(columns)} strips for ng={device.ng}")

        # gate bar under the fingers
        gx0 = x + min(box[0] for box in poly)
        gx1 = x + max(box[2] for box in poly)
        middle = (gx0 + gx1) / 2
        gx0, gx1 = min(gx0, middle - 0.15), max(gx1, middle + 0.15)
        drawing.box("GatPoly", gx0, y - 0.50, gx1, y - 0.18)
        count = max(1, int((gx1 - gx0 - 0.14 - 0.16) / 0.34) + 1)
        left = (gx0 + gx1) / 2 - ((count - 1) * 0.34 + 0.16) / 2
        for index in range(count):
            cx = left + index * 0.34
            drawing.box("Cont", cx, y - 0.43, cx + 0.16, y - 0.27)
        drawing.box("M1", min(gx0, left - 0.05), y - 0.48, max(gx1, left + (count - 1) * 0.34 + 0.21), y - 0.22)
        centre = snap((gx0 + gx1) / 2)
        gate_stubs.setdefault(device.gate, []).append((centre, y - 0.22))

        # via columns on every source and drain strip; where strips leave on
        # both sides, each keeps its vias on its own side to cut the coupling
        split = bool(device.down) and device.down != {device.source, device.drain}
        for index, column in enumerate(columns):
            net = device.source if index % 2 == 0 else device.drain
            down = net in device.down
            v0, v1 = y + 0.12, y + finger - 0.12
            if split:
                v0, v1 = (v0, y + 0.55 * finger) if down else (y + 0.45 * finger, v1)
            if v1 - v0 < 0.19:
                v0, v1 = y + finger / 2 - 0.095, y + finger / 2 + 0.095
            cx = x + column
            drawing.box("M1", cx - 0.105, v0 - 0.05, cx + 0.105, v1 + 0.05)
            drawing.cuts("V1", cx - 0.095, v0, cx + 0.095, v1)
            strips.setdefault((net, down), []).append((cx, v0, v1))


# -----------------------------------------------------------------------------
#  Core
# -----------------------------------------------------------------------------

class Core:
    """Floorplan: p trunk left of the axis, n trunk right, ct strap on it, channel further left."""

    def __init__(self, drawing, bank_half):
        self.drawing = drawing
        self.tracks = {}
        self.track_points = {}
        self.route = {}
        inner = CT_STRAP_W / 2 + TRUNK_GAP
        # over the bank each trunk covers two cap slots; over the pair it reaches in to the ct strap's gap
        bank_inner = bank_half + 0.8
        width = 2 * (BANK_CAP["w"] + 1.2) + SLOT_GAP
        self.trunk = {"p": (-bank_inner - width, -bank_inner), "n": (bank_inner, bank_inner + width)}
        self.trunk_top = {"p": (-bank_inner - 1.0, -inner), "n": (inner, bank_inner + 1.0)}
        self.channel_right = -bank_inner - width - 2.0

    # channel tracks ------------------------------------------------------
    def plan_tracks(self, nets):
        """One Metal4 track a net, the supplies nearest the core."""
        order = ["vss", "vdd"] + [net for net in nets if net not in ("vss", "vdd")]
        x = self.channel_right
        for net in order:
            width = SUPPLY_TRACK if net in ("vss", "vdd") else TRACK_W
            space = 0.8 if net in ("vss", "vdd") else TRACK_SPACE
            x -= width
            self.tracks[net] = (x, x + width)
            x -= space
        self.channel_left = x

    def to_track(self, net, layer, x0, x1, yc, width):
        tx0, tx1 = self.tracks[net]
        drawing = self.drawing
        y0, y1 = yc - width / 2, yc + width / 2
        drawing.box(layer, min(x0, tx0), y0, max(x1, tx1), y1)
        if layer == "M2":
            drawing.cuts("V2", tx0 + 0.05, y0 + 0.05, tx1 - 0.05, y1 - 0.05)
            grow = max(0.0, (0.5 - width) / 2)
            drawing.box("M3", tx0, y0 - grow, tx1, y1 + grow)
        drawing.cuts("V3", tx0 + 0.05, y0 + 0.05, tx1 - 0.05, y1 - 0.05)
        self.track_points.setdefault(net, []).extend([y0, y1])

    def draw_tracks(self):
        for net, (x0, x1) in self.tracks.items():
            points = self.track_points.get(net)
            if not points:
                raise LayoutError(f"track {net} has no connection")
            low, high = min(points), max(points)
            if high - low < 1.0:
                low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
            self.drawing.box("M4", x0, low, x1, high)

    # lifts to the top metals ----------------------------------------------
    def lift(self, layer, x0, x1, yc, width):
        """Cuts from a rail up to M5 and TopMetal1 over the rail's own box; TopMetal1 pad grown."""
        drawing = self.drawing
        levels = METALS[METALS.index(layer):METALS.index("M5") + 1]
        y0, y1 = yc - width / 2, yc + width / 2
        counts = {}
        for below, above in zip(levels, levels[1:]):
            drawing.box(above, x0, y0, x1, y1)
            counts[CUTS[below]] = drawing.cuts(CUTS[below], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
        grow = max(0.0, (0.62 - width) / 2)
        drawing.box("M5", x0, y0 - grow, x1, y1 + grow)
        pad = max(0.0, (2.0 - (y1 - y0 + 2 * grow)) / 2) + grow
        drawing.box("TM1", x0 - 0.32, y0 - pad, x1 + 0.32, y1 + pad)
        inset = max(0.1 - grow, 0.42 - pad)
        counts["TV1"] = drawing.cuts("TV1", x0 + 0.42, y0 + inset, x1 - 0.42, y1 - inset)
        return counts, (x0 - 0.32, y0 - pad, x1 + 0.32, y1 + pad)

    def tm2_over(self, box):
        x0, y0, x1, y1 = box
        self.drawing.box("TM2", x0, y0, x1, y1)
        return self.drawing.cuts("TV2", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)

    # rails of a row --------------------------------------------------------
    def connect(self, rails, lifted=()):
        for net, pieces in rails.items():
            for layer, x0, x1, yc, width in pieces:
                if net in lifted:
                    continue
                self.to_track(net, layer, x0, x1, yc, width)


def tail_rows():
    pattern = ["main", "main", "main", "b2"]
    body = [pattern[index % 4] for index in range(TAIL_MAIN + TAIL_B2)]
    half = len(body) // 2
    centre_one = ["ref", "ibuf", "ref"]
    centre_two = ["ibuf", "det", "ref"]
    rows = [body[:half // 2] + centre_one + body[half // 2:half],
            body[half:half + half // 2] + centre_two + body[half + half // 2:]]
    counts = {kind: sum(row.count(kind) for row in rows) for kind in ("main", "b2", "ref", "ibuf", "det")}
    assert counts == {"main": TAIL_MAIN, "b2": TAIL_B2, "ref": TAIL_REF, "ibuf": TAIL_IBUF, "det": 1}, counts
    nets = {"main": ("ct", "gate"), "b2": ("ct", "gate_b2"), "ref": ("gate", "gate"),
            "ibuf": ("ibuf", "gate"), "det": ("detect", "gate")}
    built = []
    for number, row in enumerate(rows):
        dummies = [Device(f"dummy{number}", "pmos", drain="vdd", gate="vdd", source="vdd", **TAIL_UNIT) for _ in range(TAIL_DUMMY)]
        items = [Tap("ntap1", "vdd")] + dummies
        for index, kind in enumerate(row):
            if index and index % 9 == 0:
                items.append(Tap("ntap1", "vdd"))
            drain, gate = nets[kind]
            items.append(Device(f"m{kind}{number}_{index}", "pmos", drain=drain, gate=gate, source="vdd", **TAIL_UNIT))
        items += dummies + [Tap("ntap1", "vdd")]
        built.append(Row(f"tail{number}", items, gap=0.7))
    return built


def bank_inverters():
    nmos, pmos = [], []
    for bit in range(3):
        inverted, on = f"bank.b{bit}_n", f"on{bit}"
        pmos += [Device(f"mpb{bit}a", "pmos", drain=inverted, gate=f"b{bit}", source="vdd", **INV_P),
                 Device(f"mpb{bit}b", "pmos", drain=on, gate=inverted, source="vdd", **INV_P)]
        nmos += [Device(f"mnb{bit}a", "nmos", drain=inverted, gate=f"b{bit}", source="vss", **INV_N),
                 Device(f"mnb{bit}b", "nmos", drain=on, gate=inverted, source="vss", **INV_N)]
    return nmos, pmos


def small(entry):
    name, kind, w, l, ng, drain, gate, source = entry
    return Device(name, kind, w, l, ng, drain, gate, source)


def bias_resistors(drawing, core, plate_rails, bottom):
    """The fourteen rppd, folded, under the cap columns of their own side.

    Both ends face down. The ct ends join one rail under the bank, lifted to
    the ct strap; each plate end jogs on Metal3 to a Metal4 riser that climbs
    to its plate rail, clear of the stacks under the caps.
    """
    resistor = drawing.pcell("rppd", w=BANK_RES["w"], l=BANK_RES["l"], b=BANK_RES["b"])
    legs = (BANK_RES["b"] + 1) * BANK_RES["w"] + BANK_RES["b"] * 0.18
    origin = bottom + 0.75
    ends = origin - 0.28
    jog = bottom - 1.0
    ct_rail = bottom - 2.2
    ct_ends = []
    for side in "pn":
        lo, hi = core.trunk[side]
        for index in range(7):
            net = f"plate_{side}{index + 1}"
            if side == "p":
                x = lo - 0.1 + index * RES_PITCH
                plate_end, ct_end, riser = x + legs - 0.25, x + 0.25, lo + 1.5 + RISER_PITCH * index
            else:
                x = hi + 0.1 - legs - index * RES_PITCH
                plate_end, ct_end, riser = x + 0.25, x + legs - 0.25, hi - 1.5 - RISER_PITCH * index
            drawing.place(resistor, x, origin)
            for cx, level in ((plate_end, jog), (ct_end, ct_rail)):
                drawing.box("M1", cx - 0.105, ends - 0.145, cx + 0.105, ends + 0.145)
                drawing.cuts("V1", cx - 0.095, ends - 0.095, cx + 0.095, ends + 0.095)
                drawing.box("M2", cx - 0.105, level - 0.145, cx + 0.105, ends + 0.145)
                drawing.cuts("V2", cx - 0.095, level - 0.095, cx + 0.095, level + 0.095)
            ct_ends.append(ct_end)
            layer, x0, x1, yc, width = plate_rails[net]
            drawing.box("M3", min(plate_end, riser) - 0.15, jog - 0.15, max(plate_end, riser) + 0.15, jog + 0.15)
            drawing.box("M3", min(x0, riser - 0.15), yc - width / 2, max(x1, riser + 0.15), yc + width / 2)
            drawing.box("M4", riser - 0.15, jog - 0.15, riser + 0.15, yc + width / 2)
            core.route.setdefault("risers", {})[net] = (riser, (jog + yc) / 2)
            for level in (jog, yc):
                drawing.cuts("V3", riser - 0.095, level - 0.095, riser + 0.095, level + 0.095)
    drawing.box("M3", min(ct_ends) - 0.2, ct_rail - 0.5, max(ct_ends) + 0.2, ct_rail + 0.5)
    _, box = core.lift("M3", -CT_STRAP_W / 2 + 0.5, CT_STRAP_W / 2 - 0.5, ct_rail, 1.0)
    core.tm2_over(box)


def pair_row(name, left, right):
    """Two pair devices (name, drain, gate) between dummies; every vss strip drops under the row.

    A device is 20.7 um long, so the taps at the row's ends alone leave its
    inner end 22 um from a tie (LU.b allows 20 um); the tap on the axis
    between the two devices brings every part within 11 um of one.
    """
    dummy = lambda label: Device(label, "nmos", drain="vss", gate="vss", source="vss", down=["vss"], **PAIR_DUMMY)
    first, second = [Device(device, "nmos", drain=drain, gate=gate, source="vss", down=["vss"], **PAIR)
                     for device, drain, gate in (left, right)]
    return Row(name, [Tap("ptap1", "vss", down=True), dummy(f"{name}_dummy_left"), first,
                      Tap("ptap1", "vss", down=True), second,
                      dummy(f"{name}_dummy_right"), Tap("ptap1", "vss", down=True)])


def build(drawing):
    centre = lambda row: -row.length / 2

    # rows, top to bottom
    pair_one = pair_row("pair1", ("m1a", "p", "n"), ("m2a", "n", "p"))
    pair_two = pair_row("pair2", ("m2b", "n", "p"), ("m1b", "p", "n"))
    banks = []
    for units in BANK_SLOTS:
        items = [Tap("ptap1", "vss")]
        for unit in [unit for unit in units if unit is not None]:
            on = BANK_BIT[unit]
            # plate_n leaves the switch downwards, away from plate_p
            items += [Device(f"ma{unit}", "nmos", drain=f"plate_p{unit}", gate=on, source="vss", **BANK_PD),
                      Device(f"ms{unit}", "nmos", drain=f"plate_p{unit}", gate=on, source=f"plate_n{unit}",
                             down=[f"plate_n{unit}"], **BANK_SW),
                      Device(f"mb{unit}", "nmos", drain=f"plate_n{unit}", gate=on, source="vss",
                             down=[f"plate_n{unit}"], **BANK_PD),
                      Tap("ptap1", "vss")]
        banks.append((units, Row("bank" + "".join(str(unit) for unit in units if unit), items)))
    inverter_n, inverter_p = bank_inverters()
    logic_n = Row("logic_n", [Tap("ptap1", "vss")] + inverter_n + [Tap("ptap1", "vss")]
                  + [small(entry) for entry in TAIL_NMOS] + [Tap("ptap1", "vss")], gap=0.8)
    well_gap = Space(3.0)
    logic_p = Row("logic_p", [Tap("ntap1", "vdd")] + inverter_p + [Tap("ntap1", "vdd")]
                  + [small(entry) for entry in TAIL_PMOS] + [Tap("ntap1", "vdd"), well_gap,
                                                             small(TAIL_B2P), Tap("ntap1", "gate_b2")], gap=0.8)
    tails = tail_rows()
    core = Core(drawing, max(row.length for _, row in banks) / 2)

    every = [pair_one, pair_two] + [row for _, row in banks] + [logic_n, logic_p] + tails
    plates = {f"plate_{side}{unit}" for side in "pn" for unit in range(1, 8)}
    nets = sorted({net for row in every for net in row.sd_nets + row.gate_nets} - {"p", "n", "ct"} - plates)
    core.plan_tracks(nets)

    top = 0.0
    cursor = top - 2.0

    # pair: two rows, common centroid
    pair_boxes = {"p": [], "n": []}
    for row in (pair_one, pair_two):
        below, above = row.heights()
        y = cursor - above
        rails = row.draw(drawing, centre(row), y)
        for net in ("p", "n"):
            lo, hi = core.trunk_top[net]
            a, b = max(lo, row.x0) + 0.5, min(hi, row.x1) - 0.5
            for layer, x0, x1, yc, width in rails[net]:
                drawing.box(layer, min(x0, a), yc - width / 2, max(x1, b), yc + width / 2)
                counts, box = core.lift(layer, a, b, yc, width)
                pair_boxes[net].append((box, counts, layer, (min(x0, a), max(x1, b), yc, width)))
        core.connect(rails, lifted=("p", "n"))
        cursor = y - below - PAIR_ROW_GAP
    for net in ("p", "n"):
        lo, hi = core.trunk_top[net]
        boxes = [box for box, *_ in pair_boxes[net]]
        x0, x1 = min(box[0] for box in boxes), max(box[2] for box in boxes)
        y0, y1 = min(box[1] for box in boxes), max(box[3] for box in boxes)
        drawing.box("TM1", x0, y0, x1, y1)
        core.route[f"{net}_pair_tv2"] = drawing.cuts("TV2", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)
    core.route["pair_boxes"] = pair_boxes
    pair_bottom = cursor + PAIR_ROW_GAP
    cursor -= 1.0

    # bank: four rows of two slots, outer and inner, on each side of the axis
    cap = drawing.pcell("cmim", w=BANK_CAP["w"], l=BANK_CAP["l"])
    plate = BANK_CAP["w"] + 1.2
    slot_x = {}
    plate_rails = {}
    for side in "pn":
        lo, hi = core.trunk[side]
        outer, inner = (lo, lo + plate + SLOT_GAP) if side == "p" else (hi - plate, hi - 2 * plate - SLOT_GAP)
        slot_x[side] = {"outer": outer, "inner": inner}
    for units, row in banks:
        below, above = row.heights()
        pitch = max(below + above, plate + 1.5)
        middle = cursor - pitch / 2
        y = middle - (above - below) / 2
        rails = row.draw(drawing, centre(row), y)
        for slot, unit in zip(("outer", "inner"), units):
            if unit is None:
                continue
            for side, net in (("p", f"plate_p{unit}"), ("n", f"plate_n{unit}")):
                left = slot_x[side][slot]
                mim_x = left + 0.6
                stack_x = left + plate - 0.55 if side == "p" else left + 0.05
                drawing.place(cap, mim_x, middle - BANK_CAP["l"] / 2)
                layer, x0, x1, yc, width = rails[net][0]
                rails[net][0] = (layer, min(x0, stack_x), max(x1, stack_x + 0.5), yc, width)
                plate_rails[net] = rails[net][0]
                drawing.box("M4", stack_x, yc - width / 2, stack_x + 0.5, yc + width / 2)
                drawing.cuts("V3", stack_x + 0.05, yc - width / 2 + 0.05, stack_x + 0.45, yc + width / 2 - 0.05)
                drawing.cuts("V4", stack_x + 0.05, yc - width / 2 + 0.05, stack_x + 0.45, yc + width / 2 - 0.05)
                edge = BANK_CAP["w"] - 0.94
                count = drawing.cuts("TV2", mim_x + 0.94, middle - BANK_CAP["l"] / 2 + 0.94, mim_x + edge, middle + BANK_CAP["l"] / 2 - 0.94)
                core.route.setdefault(f"{side}_bank", []).append((middle, count))
        # plate rails never leave the bank: the switch, the stack under the cap
        # and the resistor's riser are all they join
        core.connect(rails, lifted=plates)
        cursor -= pitch
    trunk_bottom = cursor
    # each trunk is an L: narrow over the pair, two slots wide over the bank,
    # and never wider than the 30 um of the slit rule
    for net, (lo, hi) in core.trunk.items():
        drawing.box("TM2", lo, trunk_bottom, hi, pair_bottom + 4.0)
        drawing.box("TM2", core.trunk_top[net][0], pair_bottom, core.trunk_top[net][1], top)
    core.route["trunk_span"] = (top, trunk_bottom)
    bias_resistors(drawing, core, plate_rails, trunk_bottom)
    cursor = trunk_bottom - 4.0

    # logic rows
    for row in (logic_n, logic_p):
        below, above = row.heights()
        y = cursor - above
        rails = row.draw(drawing, centre(row) - 6.0, y)
        if row is logic_p:
            drawing.box("NWell", row.x0 - 0.6, y - 0.65, well_gap.x - 0.6 + 0.6, y + row.finger + 0.6)
            drawing.box("NWell", well_gap.x + well_gap.width - 0.6, y - 0.65, row.x1 + 0.6, y + row.finger + 0.6)
        core.connect(rails)
        cursor = y - below - ROW_GAP

    # tail array
    ct_boxes = []
    for row in tails:
        below, above = row.heights()
        y = cursor - above
        rails = row.draw(drawing, centre(row), y)
        drawing.box("NWell", row.x0 - 0.6, y - 0.65, row.x1 + 0.6, y + row.finger + 0.6)
        for layer, x0, x1, yc, width in rails["ct"]:
            counts, box = core.lift(layer, -CT_STRAP_W / 2 + 0.5, CT_STRAP_W / 2 - 0.5, yc, width)
            ct_boxes.append(box)
        core.connect(rails, lifted=("ct",))
        cursor = y - below - ROW_GAP
    for box in ct_boxes:
        core.tm2_over((box[0], box[1], box[2], box[3]))

    # filter: 2 x 2 cmim on one bottom plate
    cursor -= 2.0
    big = drawing.pcell("cmim", w=FILTER_CAP["w"], l=FILTER_CAP["l"])
    step = FILTER_CAP["w"] + 1.2 + 1.0
    span = 2 * step - 1.0
    left = -span / 2 + 0.6
    filter_top = cursor
    filter_caps = []
    for column in range(2):
        for row in range(2):
            x = left + column * step
            y = cursor - 0.6 - FILTER_CAP["l"] - row * step
            drawing.place(big, x, y)
            filter_caps.append((x, y))
    filter_bottom = cursor - span
    drawing.box("M5", -span / 2, filter_bottom, span / 2, filter_top)
    strip = filter_top - 0.44
    while strip - FILTER_STRIP > filter_bottom + 0.44 - 1e-6:
        drawing.box("TM2", -span / 2 + 0.44, strip - FILTER_STRIP, span / 2 - 0.44, strip)
        strip -= FILTER_STRIP + 2.0
    for x, y in filter_caps:
        strip = filter_top - 0.44
        while strip - FILTER_STRIP > filter_bottom + 0.44 - 1e-6:
            low, high = max(strip - FILTER_STRIP, y + 0.94), min(strip, y + FILTER_CAP["l"] - 0.94)
            if high - low > 1.9:
                drawing.cuts("TV2", x + 0.94, low + 0.5, x + FILTER_CAP["w"] - 0.94, high - 0.5)
            strip -= FILTER_STRIP + 2.0
    vss_x0, vss_x1 = core.tracks["vss"]
    if vss_x0 < -span / 2:
        drawing.box("M5", vss_x0, filter_top - 6.0, -span / 2, filter_top - 2.0)
    drawing.cuts("V4", vss_x0 + 0.05, filter_top - 5.9, vss_x1 - 0.05, filter_top - 2.1)
    core.track_points["vss"].extend([filter_top - 6.0, filter_top - 2.0])
    drawing.box("TM2", -CT_STRAP_W / 2, filter_bottom + 0.44, CT_STRAP_W / 2, top)

    core.draw_tracks()

    # ports and probed nets
    for net in ("p", "n"):
        lo, hi = core.trunk_top[net]
        drawing.label("TM2", net, (lo + hi) / 2, top - 1.0)
    drawing.label("TM2", "ct", 0.0, top - 1.0)
    # inner nets bear the flattened schematic name (xbank/on0 is xbank_on0),
    # which the extraction keeps even where units of a bit are interchangeable
    inner = {"gate": "xtail_gate"} | {net: f"xbank_{net}" for net in ("on0", "on1", "on2")}
    for net in ("vdd", "vss", "ibias", "en", "b2", "b1", "b0", "ibuf") + tuple(inner):
        x0, x1 = core.tracks[net]
        drawing.label("M4", inner.get(net, net), (x0 + x1) / 2, max(core.track_points[net]) - 0.1)
    for net, (x, y) in core.route["risers"].items():
        drawing.label("M4", f"xbank_{net}", x, y)

    report_route(core)
    return core


def report_route(core):
    """Series resistance from the landing at the top edge, from drawn sizes and the kit's sheet and via figures."""
    sheet, via = kit_resistances()
    top, _ = core.route["trunk_span"]
    # layers side by side along a pair rail: TopMetal1 bar, then M3, M4 and M5 of the rail's width
    for net in ("p", "n"):
        lo, hi = core.trunk[net]
        top_lo, top_hi = core.trunk_top[net]
        paths = []
        landing = via["TopVia2"] / core.route[f"{net}_pair_tv2"]
        for box, counts, layer, (x0, x1, yc, width) in core.route["pair_boxes"][net]:
            if layer != "M3":
                continue
            # each drain rail feeds one device; the far one sits across the axis
            trunk = (top - yc) / (top_hi - top_lo) * sheet["TopMetal2"]
            vias = sum(via[VIA_NAMES[cut]] / count for cut, count in counts.items())
            middle = (box[0] + box[2]) / 2
            reach = max(abs(x0 - middle), abs(x1 - middle)) / 2
            lateral = reach / width * sheet["Metal3"]
            paths.append(trunk + landing * 2 + vias + lateral)
            if os.environ.get("LOMVCO_ROUTE_DETAIL"):
                print(f"  {net} rail at {yc:.2f}: trunk {trunk:.4f} tv2 {2 * landing:.4f} cuts {vias:.4f} lateral {lateral:.4f} {counts}")
        pair = 1.0 / sum(1.0 / value for value in paths)
        # bank: loss-equivalent series resistance of seven equal units along the trunk
        units = sorted(core.route[f"{net}_bank"], key=lambda item: -item[0])
        bank, above = 0.0, top
        for index, (middle, count) in enumerate(units):
            share = (len(units) - index) / len(units)
            bank += (above - middle) / (hi - lo) * sheet["TopMetal2"] * share ** 2
            above = middle
        bank += sum(via["TopVia2"] / count for _, count in units) / len(units) ** 2
        far = (top - units[-1][0]) / (hi - lo) * sheet["TopMetal2"] + via["TopVia2"] / units[-1][1]
        # the fine capacitors attach at the top edge, at the trunk's outer end
        fine = (top_hi - top_lo) / 2 / 4.0 * sheet["TopMetal2"]
        print(f"route_{net}_pair_ohm = {pair:.3f}")
        print(f"route_{net}_bank_ohm = {bank:.3f}")
        print(f"route_{net}_bank_far_ohm = {far:.3f}")
        print(f"route_{net}_fine_ohm = {fine:.3f}")
        print(f"route_{net}_ohm = {max(pair, bank, fine):.3f}")


VIA_NAMES = {"V1": "Via1", "V2": "Via2", "V3": "Via3", "V4": "Via4", "TV1": "TopVia1", "TV2": "TopVia2"}


def kit_resistances():
    """Sheet and via resistances from the kit's typical ITF file."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
    text = open(path).read()
    sheet = {name: float(value) for name, value in re.findall(r"CONDUCTOR\s+(\w+)\s+\{[^}]*RPSQ=([\d.]+)", text)}
    via = {name: float(value) for name, value in re.findall(r"VIA\s+(\w+)\s+\{[^}]*RPV=([\d.]+)", text)}
    for name in ("TopMetal2", "Metal3", "Metal2"):
        if name not in sheet:
            raise LayoutError(f"no sheet resistance for {name} in {path}")
    return sheet, via


def main():
    drawing = Drawing()
    try:
        build(drawing)
    except LayoutError as error:
        sys.stderr.write(f"lomvco_core.py: {error}\n")
        sys.exit(1)
    target = globals().get("gds") or os.environ.get("LOMVCO_GDS", "build/gds/lomvco_core.gds")
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(target, options)
    print(f"wrote {target}")


main()
