# -----------------------------------------------------------------------------
# stages.py : drawn output-stage array, klayout.db script
# -----------------------------------------------------------------------------

import os
import sys

from merge_fingers import MergeError, logical_lines, spice_number

# the coupling mode reads text only and runs without klayout
try:
    import klayout.db as db
except ImportError:
    db = None

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
STAGES = 5

# finger width, length and fingers of one device
PSRC_W, PSRC_L, PSRC_NF = 20.0, 2.0, 50
PPAIR_W, PPAIR_L, PPAIR_NF = 20.0, 0.5, 8
NPAIR_W, NPAIR_L, NPAIR_NF = 15.0, 0.5, 4
NSNK_W, NSNK_L, NSNK_NF = 20.0, 2.0, 20

SRC_UNIT_NF = 5                             # fingers of one source or sink island
RES_W, RES_L = 20.0, 29.6                   # degeneration, per stage
RES_SEGMENTS = 4

STAGE_CURRENT_MAX = 400e-6                  # code 31, hot
RAIL_DROP_LIMIT = 0.3e-3

# -----------------------------------------------------------------------------
# Kit layers and rules
# -----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
PIN_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70}

GRID = 0.005
STRIP = 0.29            # contacted source/drain strip between gates
CUT = 0.17              # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
M1_STRIP = 0.26
ENDCAP = 0.13
BAR_GAP = 0.40          # diff to contacted poly bar, clears a 0.13 endcap by 0.27
BAR_H = 0.45
VIA1, VIA1_SPACE = 0.15, 0.17
VIA2, VIA2_SPACE = 0.20, 0.20
SDM_OVER = 0.125
HV_OVER = 0.185
NWELL_OVER = 0.33
TAP_W = 0.29
RES_HEAD = 2.16
RES_SLOT_L, RES_SLOT_W, RES_SLOT_GAP = 2.0, 0.19, 0.52
RES_SPACE = 1.2         # between segment poly edges


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """One top cell drawn in microns."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((snap(x1), snap(x2)))
        ya, yb = sorted((snap(y1), snap(y2)))
        if xb - xa <= 0 or yb - ya <= 0:
            raise ValueError(f"empty {layer} box at {x1}, {y1}")
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(xa, ya, xb, yb).to_itype(self.layout.dbu))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Cuts centred in a box, as many as fit at the pitch."""
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.rect(layer, x0 + i * pitch, y0 + j * pitch,
                          x0 + i * pitch + size, y0 + j * pitch + size)

    def label(self, metal, net, x1, y1, x2, y2):
        number = PIN_LAYERS[metal]
        pin = self.layout.layer(number, 16)
        text = self.layout.layer(number, 5)
        cx, cy = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        inset_x = min(0.05, (x2 - x1) / 4)
        inset_y = min(0.05, (y2 - y1) / 4)
        self.cell.shapes(pin).insert(db.DBox(
            snap(x1 + inset_x), snap(y1 + inset_y),
            snap(x2 - inset_x), snap(y2 - inset_y)).to_itype(self.layout.dbu))
        self.cell.shapes(text).insert(db.DText(net, db.DTrans(cx, cy)).to_itype(self.layout.dbu))

    # contact stacks

    def li_to_m1(self, x1, y1, x2, y2):
        """li1 and met1 over a box, joined by mcons."""
        self.rect("li1", x1, y1, x2, y2)
        self.rect("met1", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.cuts("mcon", x1, y1, x2, y2, CUT, MCON_PITCH)

    def via1(self, x1, y1, x2, y2):
        """met1 to met2 over a box of at least 0.32 by 0.32."""
        self.rect("met1", x1, y1, x2, y2)
        self.rect("met2", x1, y1, x2, y2)
        self.cuts("via", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085,
                  VIA1, VIA1 + VIA1_SPACE)

    def via2(self, x1, y1, x2, y2):
        """met2 to met3 over a box of at least 0.4 by 0.4."""
        self.rect("met2", x1, y1, x2, y2)
        self.rect("met3", x1, y1, x2, y2)
        self.cuts("via2", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1,
                  VIA2, VIA2 + VIA2_SPACE)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
ISLAND_GAP = 0.6
BUS_H, BUS_GAP = 0.6, 0.3
TAP_H = 0.41
TAP_CLEAR = 0.4
TRACK_SPACE = 0.5
TRACK_MARGIN = 0.5
COLUMN_W = 2.0
COLUMN_PITCH = 6.0
RING_CLEAR = 0.8
RAIL_H = 8.0
RAIL_SHEET = 0.125          # met1, ohm/sq
EDGE = 3.0                  # pin stubs beyond the rings
STRAP_W = 1.0


class Island:
    """Fingers on one diff island: gate side per finger, net per strip."""

    def __init__(self, length, gates, nets, bars, dummy=False):
        self.length = length
        self.gates = gates
        self.nets = nets
        self.bars = bars
        self.dummy = dummy

    @property
    def width(self):
        return len(self.gates) * (self.length + STRIP) + STRIP


def dummy_island(length):
    return Island(length, ["top"], [None, None], {}, dummy=True)


def unit_island(length, fingers, stage, source, drain, gate, mirrored):
    nets = [f"{source}{stage}" if i % 2 == 0 else f"{drain}{stage}" for i in range(fingers + 1)]
    if mirrored:
        nets.reverse()
    return Island(length, ["top"] * fingers, nets, {"top": gate})


def pair_island(length, each, stage, drain, source, gate_a, gate_b):
    mirror = STAGES + 1 - stage
    gates, nets = [], []
    for j in range(2 * each):
        gates.append("top" if "abba"[j % 4] == "a" else "bottom")
    for i in range(2 * each + 1):
        if i % 2:
            nets.append(f"{source}{stage}")
        else:
            nets.append(f"{drain}{stage}" if (i // 2) % 2 == 0 else f"{drain}{mirror}")
    return Island(length, gates, nets, {"top": gate_a, "bottom": gate_b})


def cascode_island(length, fingers, stage, drain, source, gate):
    nets = [f"{drain}{stage}" if i % 2 == 0 else f"{source}{stage}" for i in range(fingers + 1)]
    return Island(length, ["top"] * fingers, nets, {"top": gate})


def centroid_row(row):
    """Stage order of one row, ABCDE EDCBA rotated by the row index."""
    base = [(k + row) % STAGES + 1 for k in range(STAGES)]
    return base + base[::-1]


# -----------------------------------------------------------------------------
# Row of islands
# -----------------------------------------------------------------------------

def row_extents(top_buses, bottom_buses):
    """Heights above and below the diff up to the tap strips."""
    def extent(buses):
        if not buses:
            return TAP_CLEAR
        centre = BAR_GAP + BAR_H / 2 + (len(buses) - 1) * (BUS_H + BUS_GAP)
        return centre + BUS_H / 2 + TAP_CLEAR
    return extent(top_buses), extent(bottom_buses)


def mos_row(canvas, nmos, y0, width, islands, tracks, span, top_buses, bottom_buses):
    """Islands centred on x = 0. Returns track boxes by net and bus boxes."""
    above, below = row_extents(top_buses, bottom_buses)
    y_end = y0 + width
    tap_above, tap_below = y_end + above, y0 - below

    total = sum(island.width for island in islands) + ISLAND_GAP * (len(islands) - 1)
    x = -total / 2

    pitch = (width - 2 * TRACK_MARGIN) / len(tracks)
    track_boxes = {}
    for i, net in enumerate(tracks):
        ty1 = snap(y0 + TRACK_MARGIN + i * pitch)
        ty2 = snap(ty1 + pitch - TRACK_SPACE)
        track_boxes[net] = (ty1, ty2)
        canvas.rect("met2", span[0], ty1, span[1], ty2)

    def bus_centre(side, index):
        offset = BAR_GAP + BAR_H / 2 + index * (BUS_H + BUS_GAP)
        return y_end + offset if side == "top" else y0 - offset

    buses = {}
    for side, names in (("top", top_buses), ("bottom", bottom_buses)):
        for index, net in enumerate(names):
            yc = bus_centre(side, index)
            buses[net] = (yc - BUS_H / 2, yc + BUS_H / 2)
            canvas.rect("met1", span[0], yc - BUS_H / 2, span[1], yc + BUS_H / 2)

    for island in islands:
        centres, box, bars = mos_island(canvas, x, y0, width, island.length, island.gates)
        for side, bar in bars.items():
            poly_bar_contacts(canvas, bar)
        if island.dummy:
            for xc in centres:
                canvas.rect("li1", xc - CUT / 2, tap_below - TAP_H / 2, xc + CUT / 2, y0 + 0.3)
            bx1, by1, bx2, by2 = bars["top"]
            canvas.rect("li1", bx1, (by1 + by2) / 2, bx2, tap_above + TAP_H / 2)
        else:
            for xc, net in zip(centres, island.nets):
                strip_to_track(canvas, xc, *track_boxes[net])
            for side, bar in bars.items():
                names = top_buses if side == "top" else bottom_buses
                index = names.index(island.bars[side])
                bx1, by1, bx2, by2 = bar
                yc = bus_centre(side, index)
                if index:
                    xm = (bx1 + bx2) / 2
                    canvas.rect("li1", xm - 0.5, min(yc, by1) - 0.15, xm + 0.5, max(yc, by2) + 0.15)
                    canvas.cuts("mcon", xm - 0.5, yc - 0.085, xm + 0.5, yc + 0.085, CUT, MCON_PITCH)
                else:
                    canvas.cuts("mcon", bx1 + 0.1, yc - 0.085, bx2 - 0.1, yc + 0.085, CUT, MCON_PITCH)
        x += island.width + ISLAND_GAP

    row_box = (-total / 2, y0, total / 2, y_end)
    implant = "nsdm" if nmos else "psdm"
    canvas.rect(implant, row_box[0] - SDM_OVER, y0 - SDM_OVER, row_box[2] + SDM_OVER, y_end + SDM_OVER)
    if nmos:
        canvas.rect("hvntm", row_box[0] - HV_OVER, y0 - HV_OVER, row_box[2] + HV_OVER, y_end + HV_OVER)
    return {"tracks": track_boxes, "buses": buses, "half": total / 2,
            "tap_above": tap_above, "tap_below": tap_below}


def mos_island(canvas, x0, y0, width, length, gates):
    """Fingers on one diff island, gates vertical, width along y.

    Each finger joins the contacted poly bar on its side ("top" or "bottom").
    Returns the strip centres, the diff box and the bar boxes.
    """
    nf = len(gates)
    pitch = length + STRIP
    x_end = x0 + nf * pitch + STRIP
    y_end = y0 + width
    canvas.rect("diff", x0, y0, x_end, y_end)

    centres = [x0 + STRIP / 2 + i * pitch for i in range(nf + 1)]
    for xc in centres:
        canvas.rect("li1", xc - CUT / 2, y0 + 0.06, xc + CUT / 2, y_end - 0.06)
        canvas.cuts("licon", xc - CUT / 2, y0 + 0.14, xc + CUT / 2, y_end - 0.14,
                    CUT, LICON_PITCH)
        canvas.rect("met1", xc - M1_STRIP / 2, y0 + 0.06, xc + M1_STRIP / 2, y_end - 0.06)
        canvas.cuts("mcon", xc - CUT / 2, y0 + 0.14, xc + CUT / 2, y_end - 0.14,
                    CUT, MCON_PITCH)

    bars = {}
    for side in ("top", "bottom"):
        if side not in gates:
            continue
        if side == "top":
            by1, by2 = y_end + BAR_GAP, y_end + BAR_GAP + BAR_H
        else:
            by1, by2 = y0 - BAR_GAP - BAR_H, y0 - BAR_GAP
        bars[side] = (x0 + STRIP, by1, x_end - STRIP, by2)
        canvas.rect("poly", *bars[side])

    for i, side in enumerate(gates):
        gx = x0 + STRIP + i * pitch
        if side == "top":
            canvas.rect("poly", gx, y0 - ENDCAP, gx + length, y_end + BAR_GAP)
        else:
            canvas.rect("poly", gx, y0 - BAR_GAP, gx + length, y_end + ENDCAP)
    return centres, (x0, y0, x_end, y_end), bars


def poly_bar_contacts(canvas, bar):
    """Licons along a poly bar with li1 over them, in npc."""
    x1, y1, x2, y2 = bar
    yc = (y1 + y2) / 2
    canvas.rect("npc", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    canvas.cuts("licon", x1 + 0.08, yc - CUT / 2, x2 - 0.08, yc + CUT / 2, CUT, LICON_PITCH)
    canvas.rect("li1", x1, yc - 0.15, x2, yc + 0.15)


def strip_to_track(canvas, xc, ty1, ty2):
    """via1 from a source/drain strip's met1 to a met2 track."""
    canvas.cuts("via", xc - VIA1 / 2, ty1 + 0.085, xc + VIA1 / 2, ty2 - 0.085,
                VIA1, VIA1 + VIA1_SPACE)


# -----------------------------------------------------------------------------
# Taps and wells
# -----------------------------------------------------------------------------

def tap_strip(canvas, nwell, x1, x2, y, metal=False):
    """Horizontal tap strip with licons and li1, optionally met1."""
    canvas.rect("tap", x1, y, x2, y + TAP_H)
    implant = "nsdm" if nwell else "psdm"
    canvas.rect(implant, x1 - SDM_OVER, y - SDM_OVER, x2 + SDM_OVER, y + TAP_H + SDM_OVER)
    canvas.rect("li1", x1, y, x2, y + TAP_H)
    canvas.cuts("licon", x1 + TAP_H + 0.12, y + 0.12, x2 - TAP_H - 0.12, y + TAP_H - 0.12,
                CUT, LICON_PITCH)
    if metal:
        canvas.cuts("mcon", x1 + TAP_H + 0.12, y + 0.12, x2 - TAP_H - 0.12, y + TAP_H - 0.12,
                    CUT, MCON_PITCH)


def tap_ring(canvas, nwell, half, strips):
    """Tap strips across the rows and the two sides, joined in li1."""
    outer = half + TAP_H
    for y in strips:
        tap_strip(canvas, nwell, -outer, outer, y)
    y1, y2 = min(strips), max(strips) + TAP_H
    implant = "nsdm" if nwell else "psdm"
    for x in (-outer, half):
        canvas.rect("tap", x, y1, x + TAP_H, y2)
        canvas.rect(implant, x - SDM_OVER, y1 - SDM_OVER, x + TAP_H + SDM_OVER, y2 + SDM_OVER)
        canvas.rect("li1", x, y1, x + TAP_H, y2)
    return (-outer, y1, outer, y2)


# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------

def resistor(canvas, x0, y0, width, length):
    """res_high_po segment, body along y. Returns the bottom and top head boxes."""
    total = length + 2 * RES_HEAD
    canvas.rect("poly", x0, y0, x0 + width, y0 + total)
    canvas.rect("polyres", x0, y0 + RES_HEAD, x0 + width, y0 + RES_HEAD + length)
    slots = max(1, int((width - 0.39 + RES_SLOT_GAP) / (RES_SLOT_W + RES_SLOT_GAP)))
    span = slots * RES_SLOT_W + (slots - 1) * RES_SLOT_GAP
    xa = snap(x0 + (width - span) / 2)
    heads = []
    for ya in (y0 + 0.08, y0 + total - 0.08 - RES_SLOT_L):
        for i in range(slots):
            sx = xa + i * (RES_SLOT_W + RES_SLOT_GAP)
            canvas.rect("licon", sx, ya, sx + RES_SLOT_W, ya + RES_SLOT_L)
        head = (xa - 0.08, ya, xa + span + 0.08, ya + RES_SLOT_L)
        canvas.li_to_m1(*head)
        heads.append(head)
    return heads


def resistor_row(canvas, y0, order):
    """Segments centred on x = 0, None for a dummy strip. Returns (x, stage, heads)."""
    seg_w = RES_W / RES_SEGMENTS
    pitch = seg_w + RES_SPACE
    total = len(order) * pitch - RES_SPACE
    x = -total / 2
    placed = []
    for stage in order:
        heads = resistor(canvas, x, y0, seg_w, RES_L)
        placed.append((x + seg_w / 2, stage, heads))
        x += pitch
    height = RES_L + 2 * RES_HEAD
    canvas.rect("rpm", -total / 2 - 0.2, y0 - 0.2, total / 2 + 0.2, y0 + height + 0.2)
    canvas.rect("psdm", -total / 2 - 0.11, y0 - 0.11, total / 2 + 0.11, y0 + height + 0.11)
    canvas.rect("npc", -total / 2 - 0.095, y0 - 0.095, total / 2 + 0.095, y0 + height + 0.095)
    return placed, total / 2


def resistor_order():
    base = centroid_row(0)
    order = []
    while len(order) < RES_SEGMENTS * STAGES:
        order += base
    return [None] + order[:RES_SEGMENTS * STAGES] + [None]


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def track_block(canvas, y0, nets, span, pitch=1.9, width=1.4):
    boxes = {}
    for i, net in enumerate(nets):
        ty1 = snap(y0 + i * pitch)
        boxes[net] = (ty1, snap(ty1 + width))
        canvas.rect("met2", span[0], ty1, span[1], ty1 + width)
    return boxes, y0 + len(nets) * pitch - (pitch - width)


def column(canvas, x, y1, y2, landings):
    """Vertical met3 line with via2 onto each landing track."""
    canvas.rect("met3", x - COLUMN_W / 2, y1, x + COLUMN_W / 2, y2)
    for ty1, ty2 in landings:
        canvas.via2(x - COLUMN_W / 2, ty1, x + COLUMN_W / 2, ty2)


def head_to_track(canvas, head, track):
    hx1, hy1, hx2, hy2 = head
    ty1, ty2 = track
    canvas.rect("met1", hx1 - 0.03, min(hy1, ty1), hx2 + 0.03, max(hy2, ty2))
    canvas.via1(hx1 - 0.03, ty1, hx2 + 0.03, ty2)


# -----------------------------------------------------------------------------
# Rail drop
# -----------------------------------------------------------------------------

def rail_drop_spread(taps, x_left, x_right, width, current):
    """Largest difference of the mean tap drop between stages.

    taps lists (x, stage) along a rail fed at both ends. The rail is a
    one-dimensional ladder of met1 and both feeds are held at zero.
    """
    points = sorted(taps)
    xs = [x_left] + [x for x, _ in points] + [x_right]
    loads = [0.0] + [current / RES_SEGMENTS if stage else 0.0 for _, stage in points] + [0.0]
    n = len(xs)
    conductance = [width / (RAIL_SHEET * (xs[i + 1] - xs[i])) for i in range(n - 1)]

    # tridiagonal solve for the inner nodes
    size = n - 2
    diag = [conductance[i] + conductance[i + 1] for i in range(size)]
    upper = [-conductance[i + 1] for i in range(size - 1)]
    rhs = [loads[i + 1] for i in range(size)]
    for i in range(1, size):
        factor = upper[i - 1] / diag[i - 1]
        diag[i] -= factor * upper[i - 1]
        rhs[i] -= factor * rhs[i - 1]
    drop = [0.0] * size
    drop[-1] = rhs[-1] / diag[-1]
    for i in range(size - 2, -1, -1):
        drop[i] = (rhs[i] - upper[i] * drop[i + 1]) / diag[i]

    per_stage = {}
    for (x, stage), value in zip(points, drop):
        if stage:
            per_stage.setdefault(stage, []).append(value)
    means = [sum(v) / len(v) for v in per_stage.values()]
    return max(means) - min(means), max(drop)


# -----------------------------------------------------------------------------
# Array
# -----------------------------------------------------------------------------

def stack_rows(canvas, nmos, y_tap, rows, span):
    """Rows bottom-up, a tap strip below, between and above them."""
    taps = [y_tap]
    placed = []
    for width, islands, tracks, top, bottom in rows:
        above, below = row_extents(top, bottom)
        y0 = taps[-1] + TAP_H + below
        placed.append(mos_row(canvas, nmos, y0, width, islands, tracks, span, top, bottom))
        taps.append(y0 + width + above)
    return placed, taps


def row_half(rows):
    half = 0.0
    for width, islands, *_ in rows:
        total = sum(island.width for island in islands) + ISLAND_GAP * (len(islands) - 1)
        half = max(half, total / 2)
    return half


def gate_strap(canvas, x, buses, net):
    """Vertical met2 strap at x joining every bus of one gate net."""
    y1 = min(b[0] for b in buses)
    y2 = max(b[1] for b in buses)
    canvas.rect("met2", x - STRAP_W / 2, y1, x + STRAP_W / 2, y2)
    for by1, by2 in buses:
        canvas.via1(x - STRAP_W / 2, by1, x + STRAP_W / 2, by2)
    canvas.label("met2", net, x - STRAP_W / 2, y1, x + STRAP_W / 2, y1 + BUS_H)


def build():
    canvas = Canvas("stages")
    stage_range = range(1, STAGES + 1)
    assert PSRC_NF % (2 * SRC_UNIT_NF) == 0 and NSNK_NF % (2 * SRC_UNIT_NF) == 0
    src_rows = PSRC_NF // (2 * SRC_UNIT_NF)
    snk_rows = NSNK_NF // (2 * SRC_UNIT_NF)

    # row contents
    def unit_row(row, length, source, drain, gate):
        order = centroid_row(row)
        islands = [dummy_island(length)]
        for i, stage in enumerate(order):
            islands.append(unit_island(length, SRC_UNIT_NF, stage, source, drain, gate,
                                       mirrored=i >= STAGES))
        return islands + [dummy_island(length)]

    def pair_row(length, each, drain, source, gate_a, gate_b, cascode):
        islands = [dummy_island(length)]
        for stage in stage_range:
            if stage == (STAGES + 1) // 2:
                islands.append(cascode_island(length, each, stage, drain, source, cascode))
            else:
                islands.append(pair_island(length, each, stage, drain, source, gate_a, gate_b))
        return islands + [dummy_island(length)]

    sp = [f"sp{k}" for k in stage_range]
    cp = [f"cp{k}" for k in stage_range]
    sn = [f"sn{k}" for k in stage_range]
    cn = [f"cn{k}" for k in stage_range]
    tn = [f"t{k}" for k in stage_range]
    bn = [f"b{k}" for k in stage_range]

    nmos_rows = [(NPAIR_W, pair_row(NPAIR_L, NPAIR_NF, "b", "cn", "na", "nb", "vncas"),
                  bn + cn, ["na", "vncas"], ["nb"])]
    nmos_rows += [(NSNK_W, unit_row(r, NSNK_L, "sn", "cn", "ng"), sn + cn, ["ng"], [])
                  for r in range(snk_rows)]
    pmos_rows = [(PSRC_W, unit_row(r, PSRC_L, "sp", "cp", "vpsrc"), sp + cp, ["vpsrc"], [])
                 for r in range(src_rows)]
    pmos_rows += [(PPAIR_W, pair_row(PPAIR_L, PPAIR_NF, "t", "cp", "pa", "pb", "vpcas"),
                   cp + tn, ["pa", "vpcas"], ["pb"])]

    inner = max(row_half(nmos_rows), row_half(pmos_rows)) + RING_CLEAR
    outer = inner + TAP_H
    span = (-inner + 0.5, inner - 0.5)
    strap_x = -outer - 2.0
    pin_x = -outer - 4.0

    columns_cp = {k: [s * (COLUMN_PITCH / 2 + COLUMN_PITCH * (k - 1)) for s in (-1, 1)]
                  for k in stage_range}
    columns_sp = {k: [s * (COLUMN_PITCH / 2 + COLUMN_PITCH * (STAGES + k - 1)) for s in (-1, 1)]
                  for k in stage_range}
    columns_t = {k: COLUMN_PITCH * (k - (STAGES + 1) // 2) for k in stage_range}

    # NMOS half
    nrows, ntaps = stack_rows(canvas, True, EDGE, nmos_rows, span)
    nring = tap_ring(canvas, False, inner, ntaps)
    tap_strip(canvas, False, -outer, outer, ntaps[-1], metal=True)
    canvas.rect("hvi", nring[0] - 0.5, nring[1] - 0.5, nring[2] + 0.5, nring[3] + 0.5)

    # rails and resistors
    seg_pitch = RES_W / RES_SEGMENTS + RES_SPACE
    res_half = (len(resistor_order()) * seg_pitch - RES_SPACE) / 2
    rail_x = max(outer, res_half) + 4.0
    height = RES_L + 2 * RES_HEAD

    vss_y1 = ntaps[-1]
    vss_y2 = vss_y1 + RAIL_H
    canvas.rect("met1", -rail_x, vss_y1, rail_x, vss_y2)
    rn_y = vss_y2 + 1.0
    rn, _ = resistor_row(canvas, rn_y, resistor_order())
    sn_tracks, top = track_block(canvas, rn_y + height + 1.0, sn, (-res_half, res_half))
    sp_tracks, top = track_block(canvas, top + 1.0, sp, (-res_half, res_half))
    rp_y = top + 1.0
    rp, _ = resistor_row(canvas, rp_y, resistor_order())
    vdd_y1 = rp_y + height + 1.0
    vdd_y2 = vdd_y1 + RAIL_H

    for x, stage, (low, high) in rn:
        canvas.rect("met1", low[0] - 0.03, vss_y2 - 0.5, low[2] + 0.03, low[3])
        if stage:
            head_to_track(canvas, high, sn_tracks[f"sn{stage}"])
        else:
            canvas.rect("met1", x - 0.5, low[1], x + 0.5, high[3])
    for x, stage, (low, high) in rp:
        canvas.rect("met1", high[0] - 0.03, high[1], high[2] + 0.03, vdd_y1 + 0.5)
        if stage:
            head_to_track(canvas, low, sp_tracks[f"sp{stage}"])
        else:
            canvas.rect("met1", x - 0.5, low[1], x + 0.5, high[3])

    # PMOS half
    prows, ptaps = stack_rows(canvas, False, vdd_y2 - TAP_H, pmos_rows, span)
    pring = tap_ring(canvas, True, inner, ptaps)
    tap_strip(canvas, True, -outer, outer, ptaps[0], metal=True)
    canvas.rect("met1", -rail_x, vdd_y1, rail_x, vdd_y2)
    well = (pring[0] - NWELL_OVER, pring[1] - NWELL_OVER, pring[2] + NWELL_OVER, pring[3] + NWELL_OVER)
    canvas.rect("nwell", *well)
    canvas.rect("hvi", *well)
    top_edge = pring[3] + EDGE

    # columns, PMOS half
    source_rows, ppair = prows[:-1], prows[-1]
    for k in stage_range:
        for x in columns_cp[k]:
            landings = [r["tracks"][f"cp{k}"] for r in prows]
            column(canvas, x, min(l[0] for l in landings), max(l[1] for l in landings), landings)
        for x in columns_sp[k]:
            landings = [sp_tracks[f"sp{k}"]] + [r["tracks"][f"sp{k}"] for r in source_rows]
            column(canvas, x, landings[0][0], max(l[1] for l in landings), landings)
        x = columns_t[k]
        landing = ppair["tracks"][f"t{k}"]
        column(canvas, x, landing[0], top_edge, [landing])
        canvas.label("met3", f"t{k}", x - COLUMN_W / 2, top_edge - 2.0, x + COLUMN_W / 2, top_edge)

    # columns, NMOS half
    sink_rows, npair = nrows[1:], nrows[0]
    for k in stage_range:
        for x in columns_cp[k]:
            landings = [r["tracks"][f"cn{k}"] for r in nrows]
            column(canvas, x, min(l[0] for l in landings), max(l[1] for l in landings), landings)
        for x in columns_sp[k]:
            landings = [sn_tracks[f"sn{k}"]] + [r["tracks"][f"sn{k}"] for r in sink_rows]
            column(canvas, x, min(l[0] for l in landings), landings[0][1], landings)
        x = columns_t[k]
        landing = npair["tracks"][f"b{k}"]
        column(canvas, x, 0.0, landing[1], [landing])
        canvas.label("met3", f"b{k}", x - COLUMN_W / 2, 0.0, x + COLUMN_W / 2, 2.0)

    # gate buses out to the left edge
    for rows, names in ((source_rows, ["vpsrc"]), (sink_rows, ["ng"]),
                        ([ppair], ["pa", "vpcas", "pb"]), ([npair], ["na", "vncas", "nb"])):
        for row in rows:
            for net in names:
                by1, by2 = row["buses"][net]
                canvas.rect("met1", pin_x, by1, span[0] + 0.1, by2)
    gate_strap(canvas, strap_x, [r["buses"]["vpsrc"] for r in source_rows], "vpsrc")
    gate_strap(canvas, strap_x, [r["buses"]["ng"] for r in sink_rows], "ng")
    for row, names in ((ppair, ["pa", "vpcas", "pb"]), (npair, ["na", "vncas", "nb"])):
        for net in names:
            by1, by2 = row["buses"][net]
            canvas.label("met1", net, pin_x, by1, pin_x + 1.5, by2)

    # rail pins
    for net, y1, y2 in (("vdd", vdd_y1, vdd_y2), ("vss", vss_y1, vss_y2)):
        canvas.label("met1", net, -rail_x, y1, -rail_x + 2.0, y2)
        canvas.label("met1", net, rail_x - 2.0, y1, rail_x, y2)

    rails = {
        "vdd": [(x, stage) for x, stage, _ in rp],
        "vss": [(x, stage) for x, stage, _ in rn],
    }
    size = (2 * rail_x, top_edge)
    return canvas, rails, rail_x, size


# -----------------------------------------------------------------------------
# Mirrored wiring capacitance
# -----------------------------------------------------------------------------
STAGE_NETS = ("t", "b", "cp", "cn", "sp", "sn")
CHOPPED_LINES = (("pa", "pb"), ("na", "nb"))
PLAIN_CARDS = (".ends", ".end", ".global")


class CouplingError(Exception):
    pass


def mirrored_pairs():
    """Nets of stage k against those of its mirror stage, then the chopper lines."""
    pairs = []
    for stage in range(1, (STAGES + 1) // 2):
        pairs += [(f"{net}{stage}", f"{net}{STAGES + 1 - stage}") for net in STAGE_NETS]
    return pairs + list(CHOPPED_LINES)


def net_capacitance(text):
    """Total capacitance on each net, every capacitor counted on both its nets."""
    try:
        lines = logical_lines(text)
    except MergeError as error:
        raise CouplingError(str(error)) from None

    totals = {}
    subckts = 0
    for number, line in lines:
        if not line or line.startswith("*") or line[0] in "Xx":
            continue
        fields = line.split()
        card = fields[0].lower()
        if card == ".subckt":
            subckts += 1
            if subckts > 1:
                raise CouplingError(f"line {number}: a second .subckt")
            continue
        if card in PLAIN_CARDS:
            continue
        if line[0] not in "Cc" or len(fields) != 4:
            raise CouplingError(f"line {number}: '{line}' is not a capacitor between two nets")
        if not subckts:
            raise CouplingError(f"line {number}: capacitor outside the .subckt")
        first, second = fields[1].lower(), fields[2].lower()
        if first == second:
            raise CouplingError(f"line {number}: capacitor from {first} to itself")
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise CouplingError(f"line {number}: capacitor value '{fields[3]}'") from None
        if value < 0:
            raise CouplingError(f"line {number}: negative capacitor value '{fields[3]}'")
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def mirrored_differences(totals):
    """Rows of (net, its mirror, their totals) for every mirrored pair."""
    rows = []
    for net, mirror in mirrored_pairs():
        for name in (net, mirror):
            if name not in totals:
                raise CouplingError(f"net {name} has no capacitor in the netlist")
        rows.append((net, mirror, totals[net], totals[mirror]))
    return rows


def largest_difference(rows):
    """The row whose totals differ most, the first one on a tie."""
    if not rows:
        raise CouplingError("no mirrored pair to compare")
    return max(rows, key=lambda row: abs(row[2] - row[3]))


def coupling_main(arguments):
    if len(arguments) != 1:
        print("usage: stages.py --coupling NETLIST", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        with open(path) as handle:
            rows = mirrored_differences(net_capacitance(handle.read()))
        net, mirror, value, other = largest_difference(rows)
    except (OSError, UnicodeDecodeError, CouplingError) as error:
        print(f"stages: {path}: {error}", file=sys.stderr)
        return 1

    print(f"mirrored wiring capacitance in {path}")
    print(f"{'net':<6}{'fF':>9}  {'mirror':<6}{'fF':>9}  {'difference fF':>14}")
    for row in rows:
        difference = round((row[2] - row[3]) * 1e15, 2) + 0.0
        print(f"{row[0]:<6}{row[2] * 1e15:9.2f}  {row[1]:<6}{row[3] * 1e15:9.2f}  {difference:14.2f}")
    print(f"largest mirrored capacitance difference = {abs(value - other) * 1e15:.2f} fF "
          f"({net} against {mirror})")
    return 0


def main():
    if sys.argv[1:2] == ["--coupling"]:
        return coupling_main(sys.argv[2:])
    if db is None:
        print("stages: the klayout module is missing, the array cannot be drawn", file=sys.stderr)
        return 1
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stages.gds"
    canvas, rails, rail_x, size = build()
    canvas.write(path)
    print(f"wrote {path}, {size[0]:.1f} x {size[1]:.1f} um")

    worst = 0.0
    for net, taps in rails.items():
        spread, peak = rail_drop_spread(taps, -rail_x, rail_x, RAIL_H, STAGE_CURRENT_MAX)
        print(f"{net} rail: largest drop {peak * 1e3:.3f} mV, "
              f"difference between stages {spread * 1e3:.4f} mV at {STAGE_CURRENT_MAX * 1e6:.0f} uA a stage")
        worst = max(worst, spread)
    print(f"rail drop difference between stages = {worst * 1e3:.4f} mV "
          f"(own estimate from the drawn rail widths and lengths, limit {RAIL_DROP_LIMIT * 1e3:.1f} mV)")
    if worst > RAIL_DROP_LIMIT:
        print("rail drop difference over its limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
