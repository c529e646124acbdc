"""Layout of the first integrator of ovedsm and of its leaf cells, drawn with klayout.db."""

import json
import math
import os

import klayout.db as db

GRID = 0.005
OUTPUT = os.path.join("build", "gds")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "lvtn": (125, 44), "met1_res": (68, 13), "met3_res": (70, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# source or drain strip, contact, implant margin, and the gate pad's gap to diffusion and size
STRIP = 0.29
CONTACT = 0.17
IMPLANT = 0.125
PAD_GAP = 0.17
PAD = 0.33
# a high pad clears a neighbouring gate's pad on the same row
RAISED = 0.7

# cut size and spacing, and the square pad of each metal around a single cut
CUTS = {"mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
VIA_PADS = {"mcon": {"li": 0.17, "met1": 0.29}, "via": {"met1": 0.32, "met2": 0.32},
            "via2": {"met2": 0.37, "met3": 0.40}, "via3": {"met3": 0.40, "met4": 0.40}}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


# average DC limits of the kit's technology LEF at 90 C, in mA a micrometre of
# width or mA a cut, lowered for 125 C by Black's law with an activation energy
# near 0.9 eV and a current exponent of 2
LEF_LIMITS_90C = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8,
                  "mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48}
DERATE_125C = 0.3
# paths are sized for half again their current at rest, which covers the bias
# spread over the corners
MARGIN = 1.5
SHEET_OHMS = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}

# poly sheet and poly contact resistance of the kit's extraction rules
POLY_OHMS = 48.2
POLY_CONTACT_OHMS = 152.0

# every path sized for its current, with the window in which its width or cuts
# are measured from the written GDS (doc/current_density.py)
SIZED_PATHS = []


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-9) * GRID


def limit_125c(layer):
    return LEF_LIMITS_90C[layer] * DERATE_125C


def width_for(metal, current, least):
    """Least width of metal that carries MARGIN times current (mA) at 125 C, and never under
    least, in steps of two grid points so that a centred wire stays on the grid."""
    return max(least, 2 * snap_up(MARGIN * current / limit_125c(metal) / 2))


def cuts_for(cut, current):
    return max(1, math.ceil(MARGIN * current / limit_125c(cut) - 1e-9))


def gate_ohms(width, length, fingers):
    """Series gate resistance of fingers in parallel, each a distributed poly line contacted at
    both ends (a twelfth of its resistance) behind its two end contacts in parallel."""
    return (POLY_OHMS * width / length / 12 + POLY_CONTACT_OHMS / 2) / fingers


def record(cell, path, net, layer, window, current, length=None):
    """Notes a sized path: a metal's cross-section window, or a window around a cut array."""
    SIZED_PATHS.append({"cell": cell, "path": path, "net": net, "layer": layer, "current_ma": current,
                        "window": [window.left, window.bottom, window.right, window.top],
                        "length_um": length})


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def cx(self):
        return (self.left + self.right) / 2

    @property
    def cy(self):
        return (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.cell.shapes(self.layer(name)).insert(box)
        return Box(box.left, box.bottom, box.right, box.top)

    def rect(self, name, box):
        return self.box(name, box.left, box.bottom, box.right, box.top)

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.DText(text, snap(x), snap(y)))

    def wire(self, metal, points, width):
        """Manhattan wire through points, squared off at both ends."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            half = width / 2
            self.box(metal, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def cuts(self, cut, area):
        """Largest array of cuts centred in area; returns their extent."""
        size, space = CUTS[cut]
        pitch = size + space
        columns = max(1, int((area.right - area.left - size) / pitch + 1e-6) + 1)
        rows = max(1, int((area.top - area.bottom - size) / pitch + 1e-6) + 1)
        x0 = snap(area.cx - ((columns - 1) * pitch + size) / 2)
        y0 = snap(area.cy - ((rows - 1) * pitch + size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cut, x, y, x + size, y + size)
        return Box(x0, y0, x0 + (columns - 1) * pitch + size, y0 + (rows - 1) * pitch + size)

    def via(self, x, y, lower, upper):
        """Stack of single cuts from metal lower up to metal upper, centred at x, y."""
        for metal in STACK[STACK.index(lower):STACK.index(upper)]:
            cut = CUT_ABOVE[metal]
            size = CUTS[cut][0]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for layer, pad in VIA_PADS[cut].items():
                self.box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        # met3 and met4 pads inside a stack are under their minimum area
        for metal in STACK[STACK.index(lower) + 1:STACK.index(upper)]:
            if metal in ("met3", "met4"):
                self.box(metal, x - 0.2, y - 0.33, x + 0.2, y + 0.33)


# devices

def mos(drawing, x, y, width, gates, kind="n", length=0.15, pads=None):
    """MOS row with one gate for each entry of gates (a net name) and a contacted strip between.

    Consecutive gates on one net share a poly bar. pads gives "top", "bottom" or "both" for
    each gate. Returns the li strips of the sources and drains and the li pads of the gates.
    """
    count = len(gates)
    pads = pads or ["top"] * count
    pitch = STRIP + length
    right = x + (count + 1) * STRIP + count * length
    diffusion = drawing.box("diff", x, y, right, y + width)
    drawing.rect("nsdm" if kind == "n" else "psdm", diffusion.grown(IMPLANT))

    strips = []
    for i in range(count + 1):
        centre = x + STRIP / 2 + i * pitch
        contacts = Box(centre - CONTACT / 2, y + 0.06, centre + CONTACT / 2, y + width - 0.06)
        placed = cut_column(drawing, "licon", contacts)
        strips.append(drawing.box("li", centre - CONTACT / 2, placed.bottom - 0.08,
                                  centre + CONTACT / 2, placed.top + 0.08))

    gate_boxes = []
    for i in range(count):
        left = x + STRIP + i * pitch
        gate_boxes.append(drawing.box("poly", left, y - 0.13, left + length, y + width + 0.13))

    pads_out = [None] * count
    below_out = [None] * count
    i = 0
    while i < count:
        j = i
        while j + 1 < count and gates[j + 1] == gates[i] and pads[j + 1] == pads[i]:
            j += 1
        sides = ["top", "bottom"] if pads[i] == "both" else [pads[i]]
        for side in sides:
            pad = gate_pad(drawing, gate_boxes[i:j + 1], y, width, side)
            for k in range(i, j + 1):
                if side == "bottom" and pads[i] == "both":
                    below_out[k] = pad
                else:
                    pads_out[k] = pad
        i = j + 1
    return {"strips": strips, "gates": pads_out, "gates_below": below_out, "diff": diffusion}


def gate_pad(drawing, gate_boxes, y, width, side):
    """Poly bar and li pad joining the gates of gate_boxes beyond one end of the diffusion."""
    first, last = gate_boxes[0], gate_boxes[-1]
    if side in ("top", "high"):
        low = y + width + PAD_GAP + (RAISED if side == "high" else 0.0)
        high = low + PAD
        for gate in gate_boxes:
            drawing.box("poly", gate.left, y + width, gate.right, low)
    else:
        low, high = y - PAD_GAP - PAD, y - PAD_GAP
        for gate in gate_boxes:
            drawing.box("poly", gate.left, high, gate.right, y)
    drawing.box("poly", first.cx - 0.135, low, last.cx + 0.135, high)
    for gate in gate_boxes:
        drawing.box("licon", gate.cx - CONTACT / 2, low + 0.08, gate.cx + CONTACT / 2, high - 0.08)
    drawing.box("npc", first.cx - 0.185, low - 0.02, last.cx + 0.185, high + 0.02)
    return drawing.box("li", first.cx - 0.165, low + 0.08, last.cx + 0.165, high - 0.08)


def cut_column(drawing, cut, area, pitch=0.34, size=0.17):
    """Column of contacts along the long side of area; returns their extent."""
    length = area.top - area.bottom
    count = max(1, int((length - size) / pitch + 1e-6) + 1)
    start = snap(area.cy - ((count - 1) * pitch + size) / 2)
    for k in range(count):
        bottom = start + k * pitch
        drawing.box(cut, area.cx - size / 2, bottom, area.cx + size / 2, bottom + size)
    return Box(area.cx - size / 2, start, area.cx + size / 2, start + (count - 1) * pitch + size)


def cut_row(drawing, cut, area, pitch=0.34, size=0.17):
    length = area.right - area.left
    count = max(1, int((length - size) / pitch + 1e-6) + 1)
    start = snap(area.cx - ((count - 1) * pitch + size) / 2)
    for k in range(count):
        left = start + k * pitch
        drawing.box(cut, left, area.cy - size / 2, left + size, area.cy + size / 2)
    return Box(start, area.cy - size / 2, start + (count - 1) * pitch + size, area.cy + size / 2)


def tap(drawing, box, kind="p"):
    """Contacted tap strip; returns its li."""
    drawing.rect("tap", box)
    drawing.rect("psdm" if kind == "p" else "nsdm", box.grown(IMPLANT))
    inner = box.grown(-0.12)
    if box.top - box.bottom >= box.right - box.left:
        placed = cut_column(drawing, "licon", inner)
        return drawing.box("li", box.cx - CONTACT / 2, placed.bottom - 0.08, box.cx + CONTACT / 2, placed.top + 0.08)
    placed = cut_row(drawing, "licon", inner)
    return drawing.box("li", placed.left - 0.08, box.cy - CONTACT / 2, placed.right + 0.08, box.cy + CONTACT / 2)


def tap_ring(drawing, outer, width, kind="n"):
    """Contacted tap ring of the given width inside outer; returns the centre line of its li."""
    inner = outer.grown(-width)
    ring = region_of(outer) - region_of(inner)
    drawing.region("tap", ring)
    drawing.region("psdm" if kind == "p" else "nsdm", ring.sized(int(IMPLANT * 1000)))
    middle = outer.grown(-width / 2)
    lane = CONTACT / 2
    inset = width + 0.1
    cut_row(drawing, "licon", Box(outer.left + inset, middle.bottom - lane, outer.right - inset, middle.bottom + lane))
    cut_row(drawing, "licon", Box(outer.left + inset, middle.top - lane, outer.right - inset, middle.top + lane))
    cut_column(drawing, "licon", Box(middle.left - lane, outer.bottom + inset, middle.left + lane, outer.top - inset))
    cut_column(drawing, "licon", Box(middle.right - lane, outer.bottom + inset, middle.right + lane, outer.top - inset))
    drawing.region("li", region_of(middle.grown(lane)) - region_of(middle.grown(-lane)))
    return middle


def region_of(box):
    return db.Region(db.DBox(box.left, box.bottom, box.right, box.top).to_itype(0.001))


def mim(drawing, x, y, width, length):
    """MIM unit with its capm at x, y; returns the met3 bottom plate and the met4 top plate."""
    capm = drawing.box("capm", x, y, x + width, y + length)
    bottom = drawing.rect("met3", capm.grown(0.14))
    inner = capm.grown(-0.3)
    drawing.cuts("via3", inner)
    top = drawing.rect("met4", capm.grown(-0.2))
    return bottom, top


# wiring

WIRE = 0.26
VIA_PITCH = 0.32
# tracks and strips under these currents (mA) are sized but left out of the table
RECORDED_MA = 0.15
RECORDED_STRIP_MA = 0.09
STRIP_METAL = 0.23


def drop(drawing, strip, target, via=True, width=0.23, vias=1):
    """Contacts li strip up to met1 and runs the met1 to height target, with vias to met2 there."""
    placed = cut_column(drawing, "mcon", Box(strip.left, strip.bottom, strip.right, strip.top), pitch=0.36)
    reach = 0.16 + (vias - 1) * VIA_PITCH / 2
    bottom = min(placed.bottom - 0.06, target - reach)
    top = max(placed.top + 0.06, target + reach)
    drawing.box("met1", strip.cx - width / 2, bottom, strip.cx + width / 2, top)
    if via:
        for k in range(vias):
            drawing.via(strip.cx, snap(target + (k - (vias - 1) / 2) * VIA_PITCH), "met1", "met2")
    return strip.cx


def rise(drawing, pad, x, target, via=True, contact=True):
    """Contacts a gate pad at x up to met1 and runs the met1 to height target."""
    if contact:
        drawing.via(x, pad.cy, "li", "met1")
    drawing.wire("met1", [(x, pad.cy), (x, target)], WIRE)
    if via:
        drawing.via(x, target, "met1", "met2")
    return x


def track(drawing, y, left, right, metal="met2"):
    drawing.wire(metal, [(left, y), (right, y)], WIRE)


def bridge(drawing, first, second, y):
    """li link below two li strips, at height y (the link's top)."""
    for strip in (first, second):
        drawing.box("li", strip.left, y - CONTACT, strip.right, strip.bottom)
    drawing.box("li", min(first.left, second.left), y - CONTACT, max(first.right, second.right), y)


# cells

def bootswitch(layout):
    """ovedsm_bootswitch: switch devices in an isolated p-well, boost capacitor over the devices."""
    drawing = Drawing(layout, "ovedsm_bootswitch")

    # isolated well: deep n-well, n-tap ring on vdd, p-tap to the well net
    deep = drawing.box("dnwell", 0.5, 0.5, 6.88, 7.71)
    ring = region_of(deep.grown(0.4)) - region_of(deep.grown(-1.03))
    drawing.region("nwell", ring)
    ring_li = tap_ring(drawing, deep.grown(-0.05), 0.41, "n")
    well_tap = tap(drawing, Box(1.66, 2.08, 2.07, 6.08), "p")
    wellon = mos(drawing, 2.34, 3.08, 3, ["gate"])
    boost_in = mos(drawing, 3.34, 4.08, 2, ["gate"])
    main = mos(drawing, 4.34, 2.08, 4, ["gate", "gate"])
    drawing.box("nsdm", 2.195, 1.955, 5.635, 6.205)

    # devices on the substrate
    welloff = mos(drawing, 1.72, 9.6, 1, ["phib"])
    cascode = mos(drawing, 2.72, 9.6, 2, ["top", "vdd"], pads=["high", "top"])
    pulldown = mos(drawing, 4.2, 9.6, 2, ["phib", "phib"])
    lift = mos(drawing, 6.0, 9.6, 2, ["phi"])
    kickon = mos(drawing, 7.3, 9.6, 1, ["phi"])
    kickhold = mos(drawing, 8.6, 9.6, 1, ["gate"])
    drawing.box("nsdm", 1.595, 9.475, 9.455, 11.725)
    substrate_tap = tap(drawing, Box(9.85, 9.6, 10.26, 10.6), "p")

    # pmos on the boosted rail, 4.5 um clear of the deep n-well
    drawing.box("nwell", 11.62, 3.82, 14.83, 6.18)
    charge = mos(drawing, 11.8, 4.0, 2, ["gate"], kind="p")
    gateon = mos(drawing, 12.8, 4.0, 2, ["kick", "kick"], kind="p")
    drawing.box("psdm", 11.675, 3.875, 14.095, 6.125)
    top_tap = tap(drawing, Box(14.24, 4.0, 14.65, 6.0), "n")

    # pmos on vdd
    drawing.box("nwell", 11.42, 9.42, 13.19, 10.78)
    kickoff = mos(drawing, 11.6, 9.6, 1, ["phi"], kind="p")
    kickoff_tap = tap(drawing, Box(12.6, 9.6, 13.01, 10.6), "n")

    # boost capacitor over the devices
    # Vias to the plates sit outside the capm, the top plate's on a met3 island
    # 1.34 um clear of it, since no via2 may lie under a capm.
    plate, top_plate = mim(drawing, 0.6, 1.5, 14, 14)
    bottom_x = boost_in["strips"][0].cx
    drawing.box("met3", bottom_x - 0.2, 0.9, bottom_x + 0.2, plate.bottom)
    drawing.via(bottom_x, 1.1, "met2", "met3")
    drawing.via(16.2, 3.3, "met2", "met4")
    drawing.box("met3", 15.95, 3.05, 16.45, 3.55)
    drawing.wire("met4", [(16.2, 3.3), (top_plate.right - 0.2, 3.3)], 0.4)

    # in down to a met1 bar, out up to met2
    in_y = 1.7
    for strip in (boost_in["strips"][1], main["strips"][0], main["strips"][2]):
        drop(drawing, strip, in_y, via=False)
    track(drawing, in_y, 0.13, main["strips"][2].cx, "met1")
    out_y = 6.9
    drop(drawing, main["strips"][1], out_y)
    track(drawing, out_y, main["strips"][1].cx, 16.47)

    # well
    drawing.box("li", well_tap.left, 3.3, wellon["strips"][0].right, 3.47)
    drop(drawing, well_tap, 6.0, via=False)
    drop(drawing, welloff["strips"][0], 6.0, via=False)

    # gate
    gate_bar = drawing.box("li", wellon["gates"][0].left, wellon["gates"][0].bottom,
                           main["gates"][1].right, main["gates"][1].top)
    gate_x = cascode["strips"][0].cx
    drawing.via(gate_x, gate_bar.cy, "li", "met1")
    drawing.wire("met1", [(gate_x, gate_bar.cy), (gate_x, 9.1)], WIRE)
    drop(drawing, cascode["strips"][0], 9.1)
    gate_column = 5.665
    track(drawing, 9.1, gate_x, gate_column)
    drawing.wire("met1", [(gate_column, 9.1), (gate_column, 13.9)], WIRE)
    drawing.via(gate_column, 9.1, "met1", "met2")
    drawing.via(gate_column, 13.9, "met1", "met2")
    rise(drawing, kickhold["gates"][0], kickhold["gates"][0].cx, 13.9)
    gate_right = 11.1
    track(drawing, 13.9, gate_column, gate_right)
    drawing.via(gate_right, 13.9, "met1", "met2")
    drawing.wire("met1", [(gate_right, 2.8), (gate_right, 13.9)], WIRE)
    drawing.via(gate_right, 2.8, "met1", "met2")
    drawing.via(gate_right, 7.4, "met1", "met2")
    track(drawing, 2.8, gate_right, gateon["strips"][1].cx)
    drop(drawing, gateon["strips"][1], 2.8)
    rise(drawing, charge["gates"][0], charge["gates"][0].cx, 7.4)
    track(drawing, 7.4, gate_right, charge["gates"][0].cx)

    # mid, between the cascodes, the pull-down and the lift; the li link passes
    # under the pull-down's other strips
    bridge(drawing, cascode["strips"][2], pulldown["strips"][0], 9.3)
    bridge(drawing, pulldown["strips"][0], lift["strips"][0], 9.3)

    # bottom plate
    bottom_y = 8.1
    plate_side = boost_in["strips"][0]
    drawing.box("li", wellon["strips"][1].left, 3.6, plate_side.right, 3.77)
    drawing.box("li", plate_side.left, 3.6, plate_side.right, plate_side.bottom)
    drop(drawing, plate_side, bottom_y)
    drawing.via(bottom_x, 4.3, "met1", "met2")
    drawing.wire("met2", [(bottom_x, 4.3), (bottom_x, 1.1)], WIRE)
    for strip in (pulldown["strips"][2], kickon["strips"][0], kickhold["strips"][1]):
        drop(drawing, strip, bottom_y)
    track(drawing, bottom_y, bottom_x, kickhold["strips"][1].cx)

    # kick
    kick_y = 8.6
    drop(drawing, kickon["strips"][1], kick_y)
    drop(drawing, kickhold["strips"][0], kick_y)
    kick_x = drop(drawing, kickoff["strips"][0], 7.9)
    drawing.via(kick_x, kick_y, "met1", "met2")
    track(drawing, kick_y, kickon["strips"][1].cx, kick_x)
    kick_pad_x = gateon["gates"][0].cx
    rise(drawing, gateon["gates"][0], kick_pad_x, 7.9)
    track(drawing, 7.9, kick_x, kick_pad_x)

    # top
    top_y = 3.3
    for strip in (charge["strips"][1], gateon["strips"][0], gateon["strips"][2], top_tap):
        drop(drawing, strip, top_y)
    track(drawing, top_y, charge["strips"][1].cx, 16.2)
    top_column, top_over = 15.5, 14.4
    top_x = cascode["gates"][0].cx - 0.08
    rise(drawing, cascode["gates"][0], top_x, top_over)
    track(drawing, top_over, top_x, top_column)
    drawing.wire("met1", [(top_column, top_y), (top_column, top_over)], WIRE)
    drawing.via(top_column, top_y, "met1", "met2")
    drawing.via(top_column, top_over, "met1", "met2")

    # vss
    vss_y = 7.6
    for strip in (welloff["strips"][1], pulldown["strips"][1], substrate_tap):
        drop(drawing, strip, vss_y)
    track(drawing, vss_y, 0.13, substrate_tap.cx)

    # vdd
    vdd_y = 12.9
    ring_x = ring_li.left
    drawing.via(ring_x, ring_li.top, "li", "met1")
    drawing.wire("met1", [(ring_x, ring_li.top), (ring_x, vdd_y)], WIRE)
    drawing.via(ring_x, vdd_y, "met1", "met2")
    rise(drawing, cascode["gates"][1], cascode["gates"][1].cx + 0.08, vdd_y)
    vdd_column = 10.6
    drawing.wire("met1", [(vdd_column, 2.3), (vdd_column, vdd_y)], WIRE)
    drawing.via(vdd_column, vdd_y, "met1", "met2")
    drawing.via(vdd_column, 2.3, "met1", "met2")
    drawing.via(vdd_column, 9.1, "met1", "met2")
    track(drawing, vdd_y, 0.13, vdd_column)
    drop(drawing, charge["strips"][0], 2.3)
    track(drawing, 2.3, vdd_column, charge["strips"][0].cx)
    drop(drawing, kickoff["strips"][1], 9.1)
    lift_vdd = lift["strips"][1]
    drop(drawing, lift_vdd, 11.0)
    drawing.wire("met2", [(lift_vdd.cx, 11.0), (lift_vdd.cx, vdd_y)], WIRE)
    drop(drawing, kickoff_tap, 9.1)
    track(drawing, 9.1, vdd_column, kickoff_tap.cx)

    # clocks
    phib_y, phi_y = 12.4, 13.4
    rise(drawing, welloff["gates"][0], welloff["gates"][0].cx, phib_y)
    rise(drawing, pulldown["gates"][0], pulldown["gates"][0].cx, phib_y)
    track(drawing, phib_y, 0.13, pulldown["gates"][0].cx)
    rise(drawing, kickon["gates"][0], kickon["gates"][0].cx, phi_y)
    rise(drawing, lift["gates"][0], lift["gates"][0].cx, phi_y)
    rise(drawing, kickoff["gates"][0], kickoff["gates"][0].cx, phi_y)
    track(drawing, phi_y, 0.13, kickoff["gates"][0].cx)

    # ports
    drawing.label("met1", "in", 0.2, in_y)
    drawing.label("met2", "out", 16.4, out_y)
    drawing.label("met2", "phi", 0.2, phi_y)
    drawing.label("met2", "phib", 0.2, phib_y)
    drawing.label("met2", "vdd", 0.2, vdd_y)
    drawing.label("met2", "vss", 0.2, vss_y)
    return drawing.cell



# rows of islands and their wiring

TRACK = 0.6
# least clear space between tracks, which also clears their via pads
TRACK_SPACE = 0.34


def options_of(group):
    """A group is a list of nets, or a dict with the list under nets and its own width, length, pads, lvt or gap."""
    if isinstance(group, dict):
        return group["nets"], group
    return group, {}


def sides_of(side, count):
    return [side] * count if isinstance(side, str) else list(side)


def strip_currents(nets, gate_nets, finger_ma):
    """Current (mA) of each strip: the fingers beside it whose two strips differ carry finger_ma of their gate."""
    currents = [0.0] * len(nets)
    for i, gate in enumerate(gate_nets):
        if nets[i] != nets[i + 1]:
            for k in (i, i + 1):
                currents[k] += finger_ma.get(gate, 0.0)
    return currents


def net_currents(groups, finger_ma):
    """Total current of each net's strips in a row, and the largest of any one strip."""
    totals, peaks = {}, {}
    for group in groups:
        group, _ = options_of(group)
        for net, current in zip(group[0::2], strip_currents(group[0::2], group[1::2], finger_ma)):
            totals[net] = totals.get(net, 0.0) + current
            peaks[net] = max(peaks.get(net, 0.0), current)
    return totals, peaks


def islands(drawing, x, y, width, groups, kind="n", length=1.0, pads="top", gap=0.5, finger_ma=None):
    """Diffusion islands left to right from x; each group alternates strip and gate nets.

    Returns the strips as (net, box, mA), the gate pads as (net, box, side) triples, each island's
    left, right and lvt, and the right end.
    """
    strips, gates, extents = [], [], []
    for group in groups:
        group, options = options_of(group)
        x += options.get("gap", 0.0)
        nets, gate_nets = group[0::2], group[1::2]
        sides = sides_of(options.get("pads", pads), len(gate_nets))
        row = mos(drawing, x, y, options.get("width", width), gate_nets, kind=kind,
                  length=options.get("length", length), pads=sides)
        if options.get("lvt"):
            drawing.box("lvtn", row["diff"].left - 0.3, y - 0.6, row["diff"].right + 0.3, row["diff"].top + 0.6)
        currents = strip_currents(nets, gate_nets, finger_ma or {})
        strips += list(zip(nets, row["strips"], currents))
        seen = set()
        for net, side, pad, below in zip(gate_nets, sides, row["gates"], row["gates_below"]):
            for placed, where in ((pad, "bottom" if side == "bottom" else "top"), (below, "bottom")):
                if placed is not None and id(placed) not in seen:
                    seen.add(id(placed))
                    gates.append((net, placed, where))
        extents.append((row["diff"].left, row["diff"].right, options.get("lvt", False)))
        x = row["diff"].right + gap
    return strips, gates, extents, x - gap


def extent(groups, length=1.0, gap=0.5):
    total = 0.0
    for group in groups:
        group, options = options_of(group)
        count = len(group) // 2
        total += (count + 1) * STRIP + count * options.get("length", length) + options.get("gap", 0.0)
    return total + gap * (len(groups) - 1)


def via_block(drawing, x, y, lower, upper, count, across, height):
    """At least count cuts on every level from metal lower up to upper, centred at x, y, inside a
    block whose metal pads fit across by height; returns the block of cuts."""
    size, pitch = 0.2, 0.4
    columns = max(1, int((across - 0.2 - size) / pitch + 1e-6) + 1)
    rows = math.ceil(count / columns)
    columns = math.ceil(count / rows)
    left = snap(x - ((columns - 1) * pitch + size) / 2)
    bottom = snap(y - ((rows - 1) * pitch + size) / 2)
    block = Box(left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size)
    if block.top - block.bottom + 0.2 > max(height, 0.4) + 1e-6:
        raise ValueError(f"{count} cuts at ({x:.2f}, {y:.2f}) do not fit {across} by {height} um")
    for metal in STACK[STACK.index(lower):STACK.index(upper)]:
        drawing.cuts(CUT_ABOVE[metal], block)
    for metal in STACK[STACK.index(lower):STACK.index(upper) + 1]:
        drawing.rect(metal, block.grown(0.1))
    return block


class Wiring:
    """Horizontal met2 tracks for each net, joined by met3 spines at the sides.

    Each track and its joint to the spine are sized for the current of the strips on it.
    """

    def __init__(self, drawing):
        self.drawing = drawing
        self.contacts = {}
        self.currents = {}
        self.widths = {}

    def add(self, net, y, x, current=0.0):
        key = (net, round(y, 3))
        self.contacts.setdefault(key, []).append(x)
        self.currents[key] = self.currents.get(key, 0.0) + current

    def strips(self, items, tracks, widest=STRIP_METAL):
        peaks = {}
        for net, strip, current in items:
            width = width_for("met1", current, STRIP_METAL)
            if width > widest:
                raise ValueError(f"strip of {net} needs {width} um of met1, more than its {widest} um")
            vias = cuts_for("via", current)
            drop(self.drawing, strip, tracks[net], width=width, vias=vias)
            self.add(net, tracks[net], strip.cx, current)
            if current > peaks.get(net, (0.0,))[0]:
                peaks[net] = (current, strip, width, vias)

        # the busiest strip of each net: its met1 just off the diffusion, and its vias
        cell = self.drawing.cell.name
        for net, (current, strip, width, vias) in peaks.items():
            if current < RECORDED_STRIP_MA:
                continue
            y = tracks[net]
            at = strip.top + 0.3 if y > strip.top else strip.bottom - 0.3
            record(cell, f"{net} strip to its track at y = {y:.1f}", net, "met1",
                   Box(strip.cx - width / 2 - 0.1, at - 0.05, strip.cx + width / 2 + 0.1, at + 0.05), current)
            reach = 0.16 + (vias - 1) * VIA_PITCH / 2
            record(cell, f"{net} strip vias at y = {y:.1f}", net, "via",
                   Box(strip.cx - 0.2, y - reach, strip.cx + 0.2, y + reach), current)

    def gates(self, items, tracks, spans=None, strapped=()):
        """Contacts each gate pad up or down to its track; spans gives more points of a pad, and
        a strapped pad is already contacted along its length."""
        for net, pad, side in items:
            for x in (spans or {}).get(id(pad), [pad.left + 0.165]):
                rise(self.drawing, pad, x, tracks[net], contact=id(pad) not in strapped)
                self.add(net, tracks[net], x)

    def finish(self, spines, spine_widths):
        ends = {}
        cell = self.drawing.cell.name
        for (net, y), xs in self.contacts.items():
            xs = list(xs)
            width = self.widths.get((net, y), WIRE)
            current = self.currents.get((net, y), 0.0)
            if net in spines:
                x = spines[net]
                count = cuts_for("via2", current)
                block = via_block(self.drawing, x, y, "met2", "met3", count, spine_widths[net], width + 0.1)
                ends.setdefault(net, []).append(y)
                if current >= RECORDED_MA:
                    record(cell, f"{net} track to spine at y = {y:.1f}", net, "via2", block.grown(0.05), current)
                    sign = 1 if sum(xs) / len(xs) > x else -1
                    at = x + sign * (spine_widths[net] / 2 + 0.6)
                    record(cell, f"{net} track at y = {y:.1f}", net, "met2",
                           Box(at - 0.05, y - width / 2 - 0.1, at + 0.05, y + width / 2 + 0.1), current)
                xs.append(x)
            self.drawing.wire("met2", [(min(xs), y), (max(xs), y)], width)
        for net, ys in ends.items():
            self.drawing.wire("met3", [(spines[net], min(ys) - 0.2), (spines[net], max(ys) + 0.2)], spine_widths[net])
        return ends


def track_positions(start, nets, widths, sign):
    """Centres of tracks from start outwards (sign +1 up, -1 down), each clear of the last by TRACK_SPACE."""
    positions, edge = {}, start - sign * WIRE / 2
    for net in nets:
        width = widths.get(net, WIRE)
        centre = snap(edge + sign * (width / 2 + (TRACK_SPACE if positions else 0.0)))
        positions[net] = centre
        edge = centre + sign * width / 2
    return positions


def interleaved(pattern, first, second):
    """Interdigitated units; pattern letters A and B pick first or second."""
    return [first if letter == "A" else second for letter in pattern]


def shared_source(source, gate, drains):
    """Two-finger units on one diffusion, drains between sources."""
    group = [source]
    for drain in drains:
        group += [gate, drain, gate, source]
    return group


def unit_islands(gate, pairs):
    """One two-finger island a unit, its sources at both ends."""
    return [[source, gate, drain, gate, source] for source, drain in pairs]


def own_islands(gate, pairs):
    """One two-finger island a unit, for units whose sources differ; dummies at the ends."""
    groups = [[source, gate, drain, gate, source] for source, drain in pairs]
    groups[0] = [groups[0][0]] * 2 + groups[0]
    groups[-1] = groups[-1] + [groups[-1][-1]] * 2
    return groups


class Rows:
    """Rows of islands stacked downwards from y, each with its own tracks above and below.

    A tap strip runs along both long sides of every row, joined to the taps at its ends,
    so no diffusion lies 15 um from a tap.
    """

    def __init__(self, drawing, wiring, y):
        self.drawing, self.wiring, self.y = drawing, wiring, y

    def row(self, groups, width, kind="n", length=1.0, pads="top", above=(), below=(), lvt=False,
            well="vss", gap=0.5, joined=None, finger_ma=None, strap=False, taps_between=False):
        """One row; strap contacts every gate bar at its ends and middle, and straps the
        bars below the diffusion in met1 (no strip may go down in such a row). taps_between
        puts a tap column in every gap between islands, for fingers too tall for the taps
        along the row's sides to reach."""
        if taps_between:
            gap = max(gap, 1.5)
        drawing = self.drawing
        sides = set()
        for group in [pads] + [options_of(group)[1].get("pads", pads) for group in groups]:
            for side in sides_of(group, 1) if isinstance(group, str) else group:
                sides |= {"top", "bottom"} if side == "both" else {"bottom" if side == "bottom" else "top"}
        start = {"top": 1.6 if "top" in sides else 1.2, "bottom": 1.6 if "bottom" in sides else 1.2}
        currents, peaks = net_currents(groups, finger_ma or {})
        widths = {net: width_for("met2", current, WIRE) for net, current in currents.items()}
        for net, current in peaks.items():
            vias = cuts_for("via", current)
            if vias > 1:
                widths[net] = max(widths.get(net, WIRE), snap_up((vias - 1) * VIA_PITCH + 0.32))

        # track bands, nearest the row first
        if joined:
            top = min(joined.values()) - start["top"]
        elif above:
            probe = track_positions(0.0, above, widths, 1)
            top = self.y - 0.6 - max(probe[net] + widths.get(net, WIRE) / 2 for net in above) - start["top"]
        else:
            top = self.y - 1.4
        bottom = top - width
        x = -extent(groups, length, gap) / 2
        strips, gates, extents, right = islands(drawing, x, bottom, width, groups, kind, length, pads, gap, finger_ma)
        blocks = [(x, right)] if not taps_between else [(left, end) for left, end, _ in extents]
        for left, end in blocks:
            drawing.box("nsdm" if kind == "n" else "psdm", left - IMPLANT, bottom - IMPLANT, end + IMPLANT, top + IMPLANT)
        up = joined or (track_positions(top + start["top"], above, widths, 1) if above else {})
        down = track_positions(bottom - start["bottom"], below, widths, -1) if below else {}
        for tracks in (up, down):
            for net, y in tracks.items():
                self.wiring.widths[(net, round(y, 3))] = widths.get(net, WIRE)

        # taps: a strip at each end, joined to strips along both sides
        tap_kind = "p" if kind == "n" else "n"
        high = top + (0.8 if "top" in sides else 0.4)
        low = bottom - (0.8 if "bottom" in sides else 0.4)
        # inner columns stop at the strips along the sides, clear of their contacts
        columns = [(x - 0.75, high + 0.41), (right + 0.75, high + 0.41)]
        if taps_between:
            columns += [(snap((extents[i][1] + extents[i + 1][0]) / 2), high) for i in range(len(extents) - 1)]
        devices = len(strips)
        for side_x, column_top in columns:
            strips.append((well, tap(drawing, Box(side_x - 0.205, low, side_x + 0.205, column_top), tap_kind), 0.0))
            drawing.box("li", side_x - 0.085, low - 0.29, side_x + 0.085, high + 0.29)
        for y in (low - 0.41, high):
            strip = drawing.box("tap", x - 0.955, y, right + 0.955, y + 0.41)
            drawing.rect("psdm" if tap_kind == "p" else "nsdm", strip.grown(IMPLANT))
            cut_row(drawing, "licon", Box(x - 0.4, y + 0.12, right + 0.4, y + 0.29))
            drawing.box("li", x - 0.835, y + 0.12, right + 0.835, y + 0.29)

        # a strip's met1 may widen into the gap beside it, short of a gate contact there
        widest = max(STRIP_METAL, length - 0.25)
        self.wiring.strips([item for item in strips if item[0] in up], up, widest)
        self.wiring.strips([item for item in strips if item[0] not in up], down, widest)
        spans, strapped = {}, set()
        if strap:
            if any(net not in up for net, _, _ in strips[:devices]):
                raise ValueError("a strapped row takes every strip up")
            pitch = STRIP + length
            for net, pad, side in gates:
                first, last = pad.left + 0.165, pad.right - 0.165
                count = round((last - first) / pitch) + 1
                spans[id(pad)] = sorted({first, snap(first + pitch * ((count - 1) // 2)), last})
                if side == "bottom":
                    strapped.add(id(pad))
                    drawing.box("met1", pad.left, pad.cy - 0.145, pad.right, pad.cy + 0.145)
                    cut_row(drawing, "mcon", Box(pad.left + 0.03, pad.cy - 0.085, pad.right - 0.03, pad.cy + 0.085), pitch=0.36)
        self.wiring.gates([(n, b, side) for n, b, side in gates if side == "top"], up, spans, strapped)
        self.wiring.gates([(n, b, side) for n, b, side in gates if side == "bottom"], down, spans, strapped)
        if kind == "p":
            drawing.box("nwell", x - 1.4, low - 0.8, right + 1.4, high + 0.8)
        if lvt:
            for left, end in blocks:
                drawing.box("lvtn", left - 0.3, bottom - 0.6, end + 0.3, top + 0.6)
        if below:
            self.y = min(y - widths.get(net, WIRE) / 2 for net, y in down.items()) - 0.3
        else:
            self.y = low - 0.41
        self.y -= 0.8
        return {"top": top, "bottom": bottom, "left": x, "right": right, "above": up, "below": down,
                "strips": strips, "gates": gates}


SPINE_START = 55.0
SPINE_SPACE = 0.5
# innermost first: the output spines take the capacitor plates' met3 from the inside
# the spines next to srcp and srcn, and the nets whose tracks cross them, are
# shared out between the sides so that both sources see the same coupling
SPINE_ORDER = {-1: ["outp", "foldp", "srcp", "ibias", "pc", "tail", "pt", "su", "nbx", "boostg", "rst_n", "reset", "vdd"],
               1: ["outn", "foldn", "srcn", "nc", "pb", "nb", "ctrlg", "vss"]}
# largest current along each spine (mA); the supply spines are widened for their IR drop
SPINE_MA = {"outp": 0.25, "outn": 0.25, "foldp": 0.5, "foldn": 0.5, "srcp": 0.25, "srcn": 0.25, "tail": 0.6}
SPINE_WIDTHS = {"vdd": 2.0, "vss": 2.0, "tail": 1.6, "foldp": 1.4, "foldn": 1.4, "srcp": 1.4, "srcn": 1.4,
                "outp": 1.4, "outn": 1.4}


def spine_layout():
    widths = {net: max(SPINE_WIDTHS.get(net, 0.4), width_for("met3", SPINE_MA.get(net, 0.0), 0.4))
              for nets in SPINE_ORDER.values() for net in nets}
    places = {}
    for sign, nets in SPINE_ORDER.items():
        edge = SPINE_START
        for net in nets:
            places[net] = sign * snap(edge + widths[net] / 2)
            edge = abs(places[net]) + widths[net] / 2 + SPINE_SPACE
    return places, widths


SPINES, SPINE_WIDTH = spine_layout()
EDGE = -(abs(SPINES["vdd"]) + SPINE_WIDTH["vdd"] / 2 + 1.0)
CMFB_UNIT = 6.92
LOAD_UNIT = 15.49

# input pair fingers, each side twelve
PAIR_WIDTH = 46.67
PAIR_LENGTH = 1.2
PAIR_FINGERS = 12

# operating currents at rest (mA), for the widths of tracks and joints
TAIL_MA = 0.56
TOP_MA = 0.2
BOTTOM_MA = 0.48
BOOST_MA = 0.04


def ota1(layout):
    """ovedsm_ota1: input pair at the top, pmos then nmos rows below it, cmfb and bottom sources at the bottom."""
    drawing = Drawing(layout, "ovedsm_ota1")
    wiring = Wiring(drawing)
    rows = Rows(drawing, wiring, 0.0)

    # input pair, a common-centroid quad of six-finger islands with the tail at
    # both ends of each, so every half sees the same edges. Every finger is
    # contacted at both ends, and the bars below are strapped in met1.
    def pair(left_drain, left_gate, right_drain, right_gate, fingers=PAIR_FINGERS // 2):
        halves = []
        for drain, gate in ((left_drain, left_gate), (right_drain, right_gate)):
            group = ["tail"]
            for i in range(fingers):
                group += [gate, drain if i % 2 == 0 else "tail"]
            halves.append({"nets": group, "pads": "both"})
        return halves

    pair_ma = {"inp": TAIL_MA / 2 / PAIR_FINGERS, "inn": TAIL_MA / 2 / PAIR_FINGERS}
    placed_pair = []
    for index, (order, gates) in enumerate(((["foldp", "foldn"], ["inn", "inp"]), (["foldn", "foldp"], ["inp", "inn"]))):
        rows.y -= 1.0 if index else 0.0
        sides = ("foldp", "inn", "foldn", "inp") if index == 0 else ("foldn", "inp", "foldp", "inn")
        placed_pair.append(rows.row(pair(*sides), PAIR_WIDTH, "p", PAIR_LENGTH, above=order + ["tail"] + gates, below=gates[::-1],
                                    lvt=True, well="tail", finger_ma=pair_ma, strap=True, taps_between=True))
    upper, lower = placed_pair
    drawing.box("nwell", lower["left"] - 1.4, min(lower["below"].values()), lower["right"] + 1.4, upper["top"])

    # the summing nodes come down on met4 to both rows' gate tracks
    for net, x in (("inn", -4.0), ("inp", 4.0)):
        ys = [placed[side][net] for placed in (upper, lower) for side in ("above", "below")]
        for y in ys:
            drawing.via(x, y, "met2", "met4")
            wiring.add(net, y, x)
        drawing.wire("met4", [(x, min(ys)), (x, max(upper["above"].values()) + 1.0)], 1.0)
        drawing.label("met4", net, x, max(upper["above"].values()) + 0.5)

    # tail, its cmfb part in the middle and its mirror diode at the right end;
    # beside it the pmos cascode bias diode, its decoupling and the start-up pull-up
    gates = ["pt"] * 2 + ["ctrlg"] * 4 + ["pt"] * 2
    group = ["vdd"]
    for i, gate in enumerate(gates):
        group += [gate, "tail" if i % 2 == 0 else "vdd"]
    aside = [{"nets": ["vdd", "pt", "pt"], "width": 9.06},
             {"nets": ["vdd", "pc", "vdd"], "width": 10, "length": 10, "lvt": True, "gap": 0.5},
             {"nets": ["vdd", "pc", "pc"], "width": 3.8, "length": 2, "lvt": True},
             {"nets": ["su", "vss", "vdd"], "width": 0.42, "length": 20, "gap": 1.5}]
    rows.y -= 2.0
    rows.row([group] + aside, 70, "p", pads="bottom", above=["tail"], below=["pt", "ctrlg", "vdd", "pc", "su", "vss"],
             well="vdd", finger_ma={"pt": TAIL_MA / 8, "ctrlg": TAIL_MA / 8, "pc": 0.01}, taps_between=True)

    # top sources in two rows of one unit a side, the order of their tracks
    # swapped between rows
    top_rows = []
    for pattern, order in (("AB", ["srcp", "srcn"]), ("BA", ["srcn", "srcp"])):
        rows.y -= 1.0
        units = [shared_source("vdd", "pb", interleaved(pattern, "srcp", "srcn"))]
        top_rows.append(rows.row(units, 93.75, "p", 3.0, above=order + ["pb", "vdd"], lvt=True, well="vdd",
                                 finger_ma={"pb": TOP_MA / 4}, taps_between=True))

    # bias row: the top sources' mirror diode, the nmos cascode bias source, the
    # bottom gate driver's four kept units, the start-up boost, and the pmos of
    # its gate switch, of its pull-up and of the reset inverter; the short gates
    # are contacted below, clear of their strips
    boost = ["vdd", "boostg", "nbx"]
    bias = [{"nets": ["pb", "pb", "vdd", "pb", "nc"], "lvt": True},
            {"nets": ["vdd", "pb", "nb", "pb", "vdd", "pb", "nb", "pb", "vdd"], "lvt": True},
            {"nets": boost, "lvt": True, "gap": 1.0},
            {"nets": ["pb", "rst_n", "boostg"], "width": 0.84, "length": 0.15, "pads": "bottom"},
            {"nets": ["boostg", "reset", "vdd"], "width": 0.84, "length": 0.15, "pads": "bottom"},
            {"nets": ["vdd", "rst_n", "reset"], "width": 0.84, "length": 0.15, "pads": "bottom"}]
    rows.y -= 1.0
    rows.row(bias, 18.75, "p", 3.0, above=["pb", "vdd", "nc", "nb", "nbx", "boostg", "reset"], below=["rst_n", "reset"],
             well="vdd", finger_ma={"pb": 0.01, "boostg": 0.01}, taps_between=True)

    # pmos cascodes, one island a unit since the two sides' sources differ
    rows.y -= 1.0
    casp = unit_islands("pc", interleaved("ABBAABBA", ("srcp", "outp"), ("srcn", "outn")))
    rows.row(casp, 70, "p", above=["srcp", "srcn", "pc", "vdd"], below=["outp", "outn"], lvt=True, well="vdd",
             finger_ma={"pc": TOP_MA / 8}, taps_between=True)

    # nmos cascodes in two rows, the order of their tracks swapped between
    # rows; beside the second the nmos cascode bias diode, its decoupling and
    # the start-up aid, whose follower's gate is contacted below, clear of its
    # short channel's strips
    aside = [{"nets": ["vss", "nc", "vss"], "width": 10, "length": 10, "gap": 0.5},
             {"nets": ["vss", "nc", "nc"], "width": 1, "length": 2},
             {"nets": ["su", "nb", "vss"], "width": 0.42, "length": 4, "pads": "top"},
             {"nets": ["nb", "su", "vdd"], "width": 4, "length": 0.5}]
    for pattern, outs, folds, extra, more_above, more_below in (
            ("AB", ["outp", "outn"], ["foldp", "foldn"], [], [], []),
            ("BA", ["outn", "outp"], ["foldn", "foldp"], aside, ["nb", "vdd"], ["su"])):
        rows.y -= 1.0
        rows.row(unit_islands("nc", interleaved(pattern, ("foldp", "outp"), ("foldn", "outn"))) + extra, 91,
                 length=0.7, pads="bottom", above=outs + more_above, below=folds + ["nc", "vss"] + more_below,
                 finger_ma={"nc": TOP_MA / 4}, taps_between=True)

    # cmfb switches: nmos over pmos, the same islands in both rows, so the strips
    # of one x meet on one track between them
    def switches(first, second):
        return [["vcm", second, "csop", first, "outp"],
                ["pt", second, "csip", first, "ctrl", first, "csin", second, "pt"],
                ["outn", first, "cson", second, "vcm"]]

    band = ["vcm", "csop", "outp", "pt", "csip", "ctrl", "csin", "outn", "cson"]
    rows.y -= 1.0
    nmos = rows.row(switches("phi1", "phi2"), 0.42, length=0.35, above=["vss", "phi1", "phi2"], below=band,
                    lvt=True, gap=3.0)
    pmos = rows.row(switches("phi1b", "phi2b"), 0.84, "p", length=0.35, pads="bottom", below=["vdd", "phi1b", "phi2b"],
                    lvt=True, well="vdd", gap=3.0, joined=nmos["below"])
    for placed, side in ((nmos, "above"), (pmos, "below"), (nmos, "below")):
        for net, y in placed[side].items():
            if net.startswith("phi") or net == "vcm":
                wiring.add(net, y, EDGE)
                drawing.label("met2", net, EDGE + 0.2, y)

    # cmfb capacitors: the sampled pair over the pairs on the outputs
    pitch = CMFB_UNIT + 2.0
    cs_y = rows.y - 3.0 - CMFB_UNIT
    cc_y = cs_y - 2.0 - CMFB_UNIT
    plates = {}
    for row_y, bottoms, tops in ((cs_y, ["csop", "csop", "cson", "cson"], ["csip", "csip", "csin", "csin"]),
                                 (cc_y, ["outp"] * 4 + ["outn"] * 4, ["ctrl"] * 8)):
        x0 = -len(tops) / 2 * pitch + 1.0
        placed = [mim(drawing, x0 + i * pitch, row_y, CMFB_UNIT, CMFB_UNIT) for i in range(len(tops))]
        mid = row_y + CMFB_UNIT / 2
        for i in range(len(tops) - 1):
            if bottoms[i] == bottoms[i + 1]:
                drawing.box("met3", placed[i][0].right, mid - 1.5, placed[i + 1][0].left, mid - 0.5)
            if tops[i] == tops[i + 1]:
                drawing.box("met4", placed[i][1].right, mid + 0.5, placed[i + 1][1].left, mid + 1.5)
        for i, unit in enumerate(placed):
            plates[bottoms[i], "bottom", row_y, i] = unit[0]
            plates[tops[i], "top", row_y, i] = unit[1]
    band_y = nmos["below"]
    for net, index in (("csop", 0), ("cson", 3)):
        plate = plates[net, "bottom", cs_y, index]
        drawing.wire("met3", [(plate.cx, plate.top), (plate.cx, band_y[net])], 0.5)
        drawing.via(plate.cx, band_y[net], "met2", "met3")
        wiring.add(net, band_y[net], plate.cx)
    for net, index in (("csip", 1), ("csin", 2)):
        plate = plates[net, "top", cs_y, index]
        drawing.wire("met4", [(plate.cx, plate.top), (plate.cx, band_y[net])], 0.5)
        drawing.via(plate.cx, band_y[net], "met2", "met4")
        wiring.add(net, band_y[net], plate.cx)
    drawing.wire("met4", [(0, cc_y + CMFB_UNIT / 2 + 1.0), (0, band_y["ctrl"])], 0.5)
    drawing.via(0, band_y["ctrl"], "met2", "met4")
    for net, index, sign in (("outp", 0, -1), ("outn", 7, 1)):
        plate = plates[net, "bottom", cc_y, index]
        drawing.wire("met3", [(SPINES[net], band_y[net]), (SPINES[net], plate.cy),
                              (plate.left if sign < 0 else plate.right, plate.cy)], 0.4)

    # output load: each side's bottom plates to its own spine on met3, the top
    # plates round the row on met4 to the other side's spine
    load_pitch = LOAD_UNIT + 2.0
    load_y = cc_y - 4.0 - LOAD_UNIT
    x0 = -2 * load_pitch + 1.0
    loads = [mim(drawing, x0 + i * load_pitch, load_y, LOAD_UNIT, LOAD_UNIT) for i in range(4)]
    mid = load_y + LOAD_UNIT / 2
    for i in (0, 2):
        drawing.box("met3", loads[i][0].right, mid - 2.5, loads[i + 1][0].left, mid - 1.5)
        drawing.box("met4", loads[i][1].right, mid + 1.5, loads[i + 1][1].left, mid + 2.5)
    high, low = load_y + LOAD_UNIT + 1.5, load_y - 1.5
    drawing.wire("met3", [(SPINES["outp"], band_y["outp"]), (SPINES["outp"], low), (SPINES["outp"], mid), (loads[0][0].left, mid)], 0.4)
    drawing.wire("met3", [(SPINES["outn"], band_y["outn"]), (SPINES["outn"], high), (SPINES["outn"], mid), (loads[3][0].right, mid)], 0.4)
    drawing.wire("met4", [(loads[0][1].cx, loads[0][1].top), (loads[0][1].cx, high), (SPINES["outn"], high)], 0.5)
    drawing.wire("met4", [(loads[3][1].cx, loads[3][1].bottom), (loads[3][1].cx, low), (SPINES["outp"], low)], 0.5)
    drawing.via(SPINES["outn"], high, "met3", "met4")
    drawing.via(SPINES["outp"], low, "met3", "met4")

    # control line, 20 um of met1 drawn as the kit's resistor, down from the band
    # under the ctrlg spine
    line_x = SPINES["ctrlg"]
    top = band_y["ctrl"]
    wiring.add("ctrl", top, line_x)
    drawing.via(line_x, top, "met1", "met2")
    drawing.box("met1", line_x - 0.25, top - 21.0, line_x + 0.25, top)
    drawing.box("met1_res", line_x - 0.25, top - 20.5, line_x + 0.25, top - 0.5)
    drawing.via(line_x, top - 20.8, "met1", "met2")
    wiring.add("ctrlg", top - 20.8, line_x)

    # bottom sources, two units of each side in each of two rows, the order of
    # the folding nodes' tracks swapped between rows
    rows.y = low - 1.0
    bottom_rows = []
    for pattern in ("ABBA", "BAAB"):
        units = unit_islands("nb", interleaved(pattern, ("vss", "foldp"), ("vss", "foldn")))
        folds = ["foldp", "foldn"] if pattern[0] == "A" else ["foldn", "foldp"]
        bottom_rows.append(rows.row(units, 86.4, length=12.0, above=folds + ["nb", "vss"],
                                    finger_ma={"nb": BOTTOM_MA / 8}, taps_between=True))

    # the boost's diode unit, the bottom gate driver's four kept units, the bias
    # diode and its branch sinks, the link from nbx to nb, the nmos of the
    # boost's gate switch and of the reset inverter, whose short gates are
    # contacted below
    switched = [["vss", "nbx", "nbx"]]
    groups = switched + [["vss", "nb", "nb", "nb", "vss"], ["vss", "nb", "nb", "nb", "vss"],
                         ["pb", "ibias", "vss", "ibias", "ibias"], ["pt", "ibias", "vss", "ibias", "pc"],
                         {"nets": ["nb", "reset", "nbx", "reset", "nb"], "width": 10, "length": 0.15, "pads": "bottom",
                          "gap": 1.0},
                         {"nets": ["pb", "reset", "boostg"], "width": 0.42, "length": 0.15, "pads": "bottom"},
                         {"nets": ["vss", "rst_n", "reset"], "width": 0.42, "length": 0.15, "pads": "bottom"}]
    diodes = rows.row(groups, 14.4, length=12.0, above=["nb", "nbx", "ibias", "vss", "pb", "pt", "pc", "boostg", "reset"],
                      below=["reset", "rst_n"], finger_ma={"ibias": 0.01, "nb": 0.01, "nbx": 0.01}, taps_between=True)
    rst_y = diodes["below"]["rst_n"]
    wiring.add("rst_n", rst_y, EDGE)
    drawing.label("met2", "rst_n", EDGE + 0.2, rst_y)

    ends = wiring.finish(SPINES, SPINE_WIDTH)
    for net in ("outp", "outn", "ibias", "vdd"):
        drawing.label("met3", net, SPINES[net], max(ends[net]))
    drawing.label("met3", "vss", SPINES["vss"], min(ends["vss"]))

    # spines that carry the supply, the tail and the folding nodes; the supply
    # ports sit at the ends nearest the tail and the bottom sources
    cell = drawing.cell.name
    for net, current in (("vdd", 1.1), ("vss", 1.1), ("tail", TAIL_MA), ("foldp", BOTTOM_MA), ("foldn", BOTTOM_MA)):
        record(cell, f"{net} spine", net, "met3", spine_window(net, ends[net]), current)
    for net, current, far in (("vdd", 2 * TOP_MA + BOOST_MA + 0.02, top_rows[-1]["above"]["vdd"]),
                              ("vss", 2 * BOTTOM_MA, bottom_rows[0]["above"]["vss"])):
        port = max(ends[net]) if net == "vdd" else min(ends[net])
        record(cell, f"{net} spine, port to the {'top' if net == 'vdd' else 'bottom'} sources", net, "met3",
               spine_window(net, ends[net]), current, length=abs(port - far))
    return drawing.cell


def spine_window(net, ys):
    """A thin window across a spine, in its longest stretch between joints."""
    x, width = SPINES[net], SPINE_WIDTH[net]
    ys = sorted(ys)
    at = max((b - a, (a + b) / 2) for a, b in zip(ys, ys[1:]))[1]
    return Box(x - width / 2 - 0.1, at - 0.05, x + width / 2 + 0.1, at + 0.05)


# capacitor array of the first integrator

UNIT = 22.21
GAP = 4.0
PITCH = UNIT + GAP

# Cs1 and Ci1 units by column and row, ringed by dummies so that every active unit
# has a unit beside it on each side and at each corner. Each side's Cs1 unit lies on
# the centroid of its five Ci1 units, so a linear gradient of MIM density moves Ci1
# and Cs1 alike and leaves the integrator's gain, and the n side is the p side
# mirrored about the core's axis.
ARRAY = ["dddddd", "dppnnd", "dnSspd", "dppnnd", "dddddd"]
ROLE = {"p": "ci1p", "n": "ci1n", "S": "cs1p", "s": "cs1n", "d": "dummy"}

# The summing nodes climb the gap at the axis on met4, 0.5 um clear of the
# dummies' plates, since plates over 3 um wide need 0.4 um.
SUM_LANE = 1.3
SUM_WIDTH = 0.8


def mim_array(drawing, x0, y0):
    """The array with its plates joined; returns its nets' points of attachment."""
    units = {}
    for row, line in enumerate(ARRAY):
        for column, kind in enumerate(line):
            x, y = x0 + column * PITCH, y0 + row * PITCH
            bottom, top = mim(drawing, x, y, UNIT, UNIT)
            units[column, row] = (ROLE[kind], Box(x, y, x + UNIT, y + UNIT), bottom, top)
    columns, rows = len(ARRAY[0]), len(ARRAY)
    axis = x0 + columns // 2 * PITCH - GAP / 2
    half = 0.5

    def join(first, second, metals=("met3", "met4"), sign=-1):
        """Joins two neighbours across their gap, met3 below or beside met4."""
        _, capm, bottom, top = units[first]
        _, _, next_bottom, next_top = units[second]
        if first[1] == second[1]:
            if "met3" in metals:
                drawing.box("met3", bottom.right, capm.cy - 4 - half, next_bottom.left, capm.cy - 4 + half)
            if "met4" in metals:
                drawing.box("met4", top.right, capm.cy + 4 - half, next_top.left, capm.cy + 4 + half)
            return
        if "met3" in metals:
            x = capm.cx + sign * 4
            drawing.box("met3", x - half, bottom.top, x + half, next_bottom.bottom)
        if "met4" in metals:
            x = capm.cx - sign * 4
            drawing.box("met4", x - half, top.top, x + half, next_top.bottom)

    # active neighbours of one role
    for (column, row), (role, *_) in units.items():
        right = units.get((column + 1, row))
        if role != "dummy" and right and right[0] == role:
            join((column, row), (column + 1, row))

    # The dummy ring is joined on both plates, except on met4 alone where the Ci1
    # bottom plates leave below the top row and on met3 alone where the summing
    # nodes enter at the axis.
    exit_row = rows - 1
    for (column, row), (role, *_) in units.items():
        if role != "dummy":
            continue
        right, up = units.get((column + 1, row)), units.get((column, row + 1))
        if right and right[0] == "dummy":
            at_axis = row == 0 and column + 1 == columns // 2
            join((column, row), (column + 1, row), ("met3",) if at_axis else ("met3", "met4"))
        if up and up[0] == "dummy":
            sign = -1 if column < columns // 2 else 1
            join((column, row), (column, row + 1), ("met4",) if row + 1 == exit_row else ("met3", "met4"), sign)

    # dummy ties to vss outside the corners, one for each piece of the met3 ring
    ties = {"p": [], "n": []}
    for side, column in (("p", 0), ("n", columns - 1)):
        for row in (0, rows - 1):
            _, capm, bottom, top = units[column, row]
            outward = -1 if side == "p" else 1
            x = (capm.left if side == "p" else capm.right) + outward * GAP / 2
            plates = (bottom.left, top.left) if side == "p" else (bottom.right, top.right)
            for metal, edge in zip(("met3", "met4"), plates):
                drawing.box(metal, min(x, edge), capm.cy - half, max(x, edge), capm.cy + half)
            pad = Box(x - 0.6, capm.cy - 0.6, x + 0.6, capm.cy + 0.6)
            for metal in ("met2", "met3", "met4"):
                drawing.rect(metal, pad)
            drawing.cuts("via2", pad.grown(-0.1))
            drawing.cuts("via3", pad.grown(-0.1))
            ties[side].append((x, capm.cy))

    def outline(points, metal):
        drawing.wire(metal, points, 2 * half)

    # p side plates: rows 1 and 3 round the left of the active units, the odd unit through the gap above row 2
    left = x0 + PITCH - GAP / 2
    low, high, odd = units[1, 1][1], units[1, 3][1], units[4, 2][1]
    for metal in ("met3", "met4"):
        outline([(low.left, low.cy), (left, low.cy), (left, high.cy), (high.left, high.cy)], metal)
    lane = odd.top + GAP / 2
    target = units[2, 3][1]
    for metal in ("met3", "met4"):
        outline([(odd.left + 2, odd.top), (odd.left + 2, lane), (target.right - 2, lane), (target.right - 2, target.bottom)], metal)

    # n side plates: the mirror image, the odd unit through the gap below row 2
    right = 2 * axis - left
    low, high, odd = units[4, 1][1], units[4, 3][1], units[1, 2][1]
    for metal in ("met3", "met4"):
        outline([(low.right, low.cy), (right, low.cy), (right, high.cy), (high.right, high.cy)], metal)
    lane = odd.bottom - GAP / 2
    target = units[3, 1][1]
    for metal in ("met3", "met4"):
        outline([(odd.right - 2, odd.bottom), (odd.right - 2, lane), (target.left + 2, lane), (target.left + 2, target.top)], metal)

    # Ci1 bottom plates out to the straps between the top dummy row and the row below it
    exit_y = high.top + GAP / 2
    for x in (left, right):
        outline([(x, high.cy), (x, exit_y)], "met3")

    # Cs1 plates leave by the axis on met2, the top plates down to the plate
    # switches, the bottom plates up to the input switches
    points = {}
    for sign, name in ((-1, "p"), (1, "n")):
        role, capm, bottom, top = units[(2, 2) if sign < 0 else (3, 2)]
        edge = top.right if sign < 0 else top.left
        x = axis + sign * 0.35
        y = capm.bottom + 3
        drawing.box("met4", min(edge, x), y - 0.2, max(edge, x), y + 0.2)
        drawing.via(x, y, "met2", "met4")
        drawing.box("met3", x - 0.2, y - 0.35, x + 0.2, y + 0.35)
        points["cs1b" + name] = (x, y)
        edge = bottom.right if sign < 0 else bottom.left
        x = axis + sign * 0.45
        y = capm.top - 3
        drawing.box("met3", min(edge, axis + sign * 0.15), y - 0.25, max(edge, axis + sign * 0.15), y + 0.25)
        drawing.via(x, y, "met2", "met3")
        points["cs1a" + name] = (x, y)

    points["axis"] = axis
    points["units"] = units
    points["ties"] = ties
    points["exit"] = (left, exit_y)
    points["box"] = Box(x0, y0, x0 + columns * PITCH - GAP, y0 + rows * PITCH - GAP)
    return points


def mirrored(side, axis, x):
    return x if side == "p" else 2 * axis - x


def mos_on(drawing, side, axis, x, y, width, gates, **options):
    """mos() on the p side at x, or its mirror image on the n side; strips count from the outside in."""
    if side == "p":
        return mos(drawing, x, y, width, gates, **options)
    length = options.get("length", 0.15)
    extent = (len(gates) + 1) * STRIP + len(gates) * length
    pads = options.pop("pads", None)
    row = mos(drawing, 2 * axis - x - extent, y, width, gates[::-1], pads=pads and pads[::-1], **options)
    return {"strips": row["strips"][::-1], "gates": row["gates"][::-1], "diff": row["diff"]}


def strap(drawing, x, bottom, width=1.0, length=100.0):
    """Vertical met3 resistor of the kit, with 1 um of plain met3 at each end."""
    drawing.box("met3", x - width / 2, bottom - 1, x + width / 2, bottom + length + 1)
    drawing.box("met3_res", x - width / 2, bottom, x + width / 2, bottom + length)


def int1_devices(drawing, points, strap_x):
    """Plate and feedback switches of both sides, and the output straps at strap_x and its mirror."""
    axis = points["axis"]
    units = points["units"]
    array = points["box"]
    floor, roof = array.bottom, array.top
    ends = {}
    for side in ("p", "n"):
        at = lambda x: mirrored(side, axis, x)

        # plate switches, to the summing node in phi2 and to vcmi in phi1
        sum_x = axis - 4.0
        top = floor - 2.5
        summing = mos_on(drawing, side, axis, sum_x - STRIP / 2, top - 10, 10, ["phi2e"], pads=["bottom"])
        common = mos_on(drawing, side, axis, sum_x - STRIP / 2 + 1.4, top - 10, 10, ["phi1e"], pads=["bottom"])
        drawing.via(at(sum_x), top - 1.5, "li", "met4")

        # summing node up the gap at the axis, past the bottom dummy row, into the Ci1 unit beside it
        entry = units[2, 1][3]
        jog = floor - 1.0
        drawing.wire("met4", [(at(sum_x), top - 1.5), (at(sum_x), jog), (at(axis - SUM_LANE), jog),
                              (at(axis - SUM_LANE), entry.cy), (at(entry.right), entry.cy)], SUM_WIDTH)

        plate_y = floor - 1.2
        for strip in (summing["strips"][1], common["strips"][0]):
            drop(drawing, strip, plate_y)
        plate_x = points["cs1b" + side][0]
        track(drawing, plate_y, summing["strips"][1].cx, plate_x)
        drawing.wire("met2", [(plate_x, plate_y), (plate_x, points["cs1b" + side][1])], WIRE)
        drop(drawing, common["strips"][1], floor - 2.0, via=False)
        drawing.via(common["strips"][1].cx, floor - 2.0, "met1", "met3")
        # phi2e is contacted clear of the summing node's met4, which passes over the pad
        pad = summing["gates"][0]
        clock_x = at(sum_x + 0.83)
        drawing.box("li", min(pad.left, clock_x - 0.165), pad.bottom, max(pad.right, clock_x + 0.165), pad.top)
        rise(drawing, Box(clock_x - 0.165, pad.bottom, clock_x + 0.165, pad.top), clock_x, floor - 15.0)
        rise(drawing, common["gates"][0], common["gates"][0].cx, floor - 15.6)
        ptap = tap(drawing, Box(at(sum_x - 1.5) - 0.205, top - 10, at(sum_x - 1.5) + 0.205, top), "p")
        drop(drawing, ptap, floor - 16.2)
        ends["plate_tap_" + side] = (ptap.cx, floor - 16.2)
        ends["vcmi_" + side] = common["strips"][1].cx
        ends["phi2e_" + side] = clock_x
        ends["phi1e_" + side] = common["gates"][0].cx
        ends["sum_" + side] = summing["strips"][0].cx

        # feedback switches, vref to the Cs1 bottom plate in phi2
        cs_x = points["cs1a" + side][0]
        base = roof + 3.36
        nmos = mos_on(drawing, side, axis, cs_x - 3.2, base, 5, ["fb0" if side == "p" else "fb1"] * 2)
        pmos = mos_on(drawing, side, axis, cs_x - 9.0, base, 12, ["fb1b" if side == "p" else "fb0b"] * 2,
                      kind="p", length=0.35)
        well = Box(min(at(cs_x - 10.4), at(cs_x - 4.6)), base - 1.2, max(at(cs_x - 10.4), at(cs_x - 4.6)), base + 13.2)
        drawing.rect("nwell", well)
        drawing.rect("lvtn", pmos["diff"].grown(0.3))
        ntap = tap(drawing, Box(at(cs_x - 5.4) - 0.205, base, at(cs_x - 5.4) + 0.205, base + 12), "n")
        ptap2 = tap(drawing, Box(at(cs_x - 3.8) - 0.205, base, at(cs_x - 3.8) + 0.205, base + 5), "p")
        drop(drawing, ntap, roof + 0.96)
        drop(drawing, ptap2, roof + 0.36)
        ends["fb_ntap_" + side] = (ntap.cx, roof + 0.96)
        ends["fb_ptap_" + side] = (ptap2.cx, roof + 0.36)
        out_y = base + 13.6
        for row in (nmos, pmos):
            drop(drawing, row["strips"][1], out_y)
        track(drawing, out_y, pmos["strips"][1].cx, cs_x)
        drawing.wire("met2", [(cs_x, points["cs1a" + side][1]), (cs_x, out_y)], WIRE)
        ends["cs_top_" + side] = (cs_x, out_y)
        for row, y in ((pmos, roof + 1.76), (nmos, roof + 2.56)):
            for strip in (row["strips"][0], row["strips"][2]):
                drop(drawing, strip, y, via=False)
                drawing.via(strip.cx, y, "met1", "met3")
        # The gates are contacted beyond the outer strips, because a 0.35 um
        # gate leaves no room for met1 between its pad and the middle strip.
        outer = []
        for row, y, toward in ((pmos, roof + 17.56, -1), (nmos, roof + 18.16, 1)):
            pad = row["gates"][0]
            x = at(cs_x - 9.4) if toward < 0 else at(cs_x - 1.6)
            drawing.box("li", min(pad.left, x - 0.165), pad.bottom, max(pad.right, x + 0.165), pad.top)
            outer.append((rise(drawing, Box(x - 0.165, pad.bottom, x + 0.165, pad.top), x, y), y))
        ends["fb_gates_" + side] = outer

        # output strap beside the array, hung from the Ci1 bottom plates' exit, and
        # met4 down from its foot
        lane_x, exit_y = points["exit"]
        drawing.wire("met3", [(at(lane_x), exit_y), (at(strap_x), exit_y)], 1.0)
        bottom = exit_y + 0.5 - 101
        strap(drawing, at(strap_x), bottom)
        foot = Box(at(strap_x) - 0.5, bottom - 1, at(strap_x) + 0.5, bottom)
        drawing.rect("met4", foot)
        drawing.cuts("via3", foot.grown(-0.1))
        ends["strap_" + side] = (at(strap_x), foot.cy)

    # references across the top of the array
    for y, net in ((roof + 1.76, "vrefp"), (roof + 2.56, "vrefn")):
        drawing.wire("met3", [(axis - 20.5, y), (axis + 20.5, y)], 0.5)
        drawing.label("met3", net, axis - 20.3, y)
    return ends


def labels_of(cell):
    """Port labels of a drawn cell: name to (layer, x, y)."""
    found = {}
    layout = cell.layout()
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (metal, shape.text_dpos.x, shape.text_dpos.y)
    return found


def clear_of(cell, origin, metal, corridor, port=None):
    """Fails unless the metal of cell, placed at origin, inside corridor is only the shape under port."""
    index = cell.layout().find_layer(*LAYERS[metal])
    if index is None:
        return
    shapes = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes.move(db.DVector(*origin).to_itype(cell.layout().dbu))
    if port is not None:
        mark = region_of(Box(port[0] - 0.01, port[1] - 0.01, port[0] + 0.01, port[1] + 0.01))
        shapes -= shapes.interacting(mark)
    if not (shapes & region_of(corridor)).is_empty():
        raise ValueError(f"{cell.name}: {metal} of another net lies on the way in, {corridor}")


# buses beside the strap, innermost first: distance from the strap's centre and width
BUSES = {"vss": (2.0, 1.0), "vdd": (3.6, 1.0), "phi1b": (4.8, 0.4), "phi1": (5.6, 0.4)}

# OTA1's supply current at start-up, above its 1.05 mA once settled
OTA1_SUPPLY_MA = 1.1


def supply_joint(drawing, net, port, bus_x, edge, current):
    """met3 from a bus straight into an OTA1 supply spine's top, with the core's port at the bus."""
    _, x, y = port
    toward = 1 if x > bus_x else -1
    width = width_for("met3", current, 2.0)
    end = x + toward * 0.2
    stub = drawing.box("met3", min(bus_x, end), y + 0.2 - width, max(bus_x, end), y + 0.2)
    drawing.label("met3", net, bus_x, stub.cy)
    middle = (bus_x + toward * BUSES[net][1] / 2 + edge) / 2
    window = Box(middle - 0.05, stub.bottom - 0.5, middle + 0.05, stub.top + 0.5)
    record("ovedsm_int1", f"{net} port to OTA1", net, "met3", window, current, abs(x - bus_x))
    return stub


def core(layout, cells):
    """ovedsm_int1: input and feedback switches over the array, plate switches and OTA1 below it."""
    drawing = Drawing(layout, "ovedsm_int1")
    points = mim_array(drawing, 0, 0)
    axis, array = points["axis"], points["box"]
    switch, ota = cells["ovedsm_bootswitch"], cells["ovedsm_ota1"]

    # OTA1 under the plate switches, its inputs either side of the axis
    own = labels_of(ota)
    bounds = ota.dbbox()
    ota_x = snap(axis - (own["inn"][1] + own["inp"][1]) / 2)
    ota_y = snap(array.bottom - 19.5 - bounds.top)
    drawing.cell.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(db.DVector(ota_x, ota_y))))
    ota_ports = {name: (metal, ota_x + x, ota_y + y) for name, (metal, x, y) in own.items()}
    ota_box = Box(ota_x + bounds.left, ota_y + bounds.bottom, ota_x + bounds.right, ota_y + bounds.top)

    # the straps beside the array and OTA1, the buses outside them
    reach = max(axis - min(array.left, ota_box.left), max(array.right, ota_box.right) - axis)
    strap_x = axis - reach - 4.5
    ends = int1_devices(drawing, points, strap_x)

    # input switches mirrored about the axis
    width = switch.dbbox().right
    switch_y = array.top + 21.16
    drawing.cell.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(axis - 1.2 - width, switch_y))))
    drawing.cell.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(axis + 1.2 + width, switch_y))))
    switch_ports = labels_of(switch)

    def bus_x(side, net):
        return mirrored(side, axis, strap_x - BUSES[net][0])

    lowest = {}

    def down_to(side, net, y):
        lowest[side, net] = min(lowest.get((side, net), y), y)

    def to_bus(side, net, x, y, metal="met2"):
        bus = bus_x(side, net)
        drawing.wire(metal, [(x, y), (bus, y)], WIRE)
        drawing.via(bus, y, metal, "met3")
        down_to(side, net, y - 0.35)

    edge = array.left - 3.0
    for side in ("p", "n"):
        at = lambda x: mirrored(side, axis, x)

        # input switch ports
        left = at(axis - 1.2 - width)
        for net, port in (("vss", "vss"), ("phi1b", "phib"), ("vdd", "vdd"), ("phi1", "phi")):
            to_bus(side, net, left, switch_y + switch_ports[port][2])
        in_y = switch_y + switch_ports["in"][2]
        drawing.wire("met1", [(left, in_y), (at(edge), in_y)], WIRE)
        drawing.label("met1", "vinp" if side == "p" else "vinn", at(edge + 0.2), in_y)
        cs_x, cs_y = ends["cs_top_" + side]
        out_y = switch_y + switch_ports["out"][2]
        drawing.wire("met2", [(cs_x, cs_y), (cs_x, out_y), (at(axis - 1.2 - width + switch_ports["out"][1]), out_y)], WIRE)

        # taps and the dummy ties
        to_bus(side, "vss", *ends["plate_tap_" + side])
        to_bus(side, "vdd", *ends["fb_ntap_" + side])
        to_bus(side, "vss", *ends["fb_ptap_" + side])
        for x, y in points["ties"][side]:
            to_bus(side, "vss", x, y)

        # feedback switch gates out to the side
        for (x, y), net in zip(ends["fb_gates_" + side], ("fb1b", "fb0") if side == "p" else ("fb0b", "fb1")):
            drawing.wire("met2", [(x, y), (at(edge), y)], WIRE)
            drawing.label("met2", net, at(edge + 0.2), y)

        # summing node on down to the OTA's gates, across above its top edge
        sum_x = ends["sum_" + side]
        metal, x, y = ota_ports["inn" if side == "p" else "inp"]
        clear_of(ota, (ota_x, ota_y), "met4", Box(x - 0.8, y, x + 0.8, ota_box.top + 1.0), (x, y))
        jog = ota_box.top + 1.1
        drawing.wire("met4", [(sum_x, array.bottom - 4.0), (sum_x, jog), (x, jog), (x, y)], 1.0)

        # OTA outputs from the straps' feet on met4, past the OTA's other spines
        strap_foot, foot_y = ends["strap_" + side]
        metal, x, y = ota_ports["outp" if side == "p" else "outn"]
        side_edge = ota_box.left if side == "p" else ota_box.right
        clear_of(ota, (ota_x, ota_y), "met4", Box(min(x, side_edge) - 0.8, y - 0.8, max(x, side_edge) + 0.8, y + 0.8))
        drawing.wire("met4", [(strap_foot, foot_y), (strap_foot, y), (x, y)], 1.0)
        drawing.via(x, y, "met3", "met4")

    # plate switch clocks and vcmi
    floor = array.bottom
    track(drawing, floor - 15.0, ends["phi2e_p"], ends["phi2e_n"])
    track(drawing, floor - 15.6, ends["phi1e_p"], ends["phi1e_n"])
    drawing.wire("met3", [(ends["vcmi_p"], floor - 2.0), (ends["vcmi_n"], floor - 2.0)], 0.4)
    drawing.label("met2", "phi2e", ends["phi2e_p"], floor - 15.0)
    drawing.label("met2", "phi1e", ends["phi1e_p"], floor - 15.6)
    drawing.label("met3", "vcmi", axis, floor - 2.0)
    for net, y in (("phi2eb", floor - 17.0), ("phi1eb", floor - 17.6)):
        drawing.wire("met2", [(axis - 1.0, y), (axis + 1.0, y)], WIRE)
        drawing.label("met2", net, axis, y)

    # OTA clocks to the buses on met2
    for net in ("phi1", "phi1b"):
        metal, x, y = ota_ports[net]
        side = "p" if x < axis else "n"
        x = x - 0.2 if side == "p" else x + 0.2
        clear_of(ota, (ota_x, ota_y), "met2", Box(min(x, bus_x(side, net)), y - 0.27, max(x, bus_x(side, net)), y + 0.27), (x, y))
        to_bus(side, net, x, y)

    # OTA supplies straight in on met3, each core port where its supply joins the bus
    stubs = []
    for net in ("vdd", "vss"):
        metal, x, y = ota_ports[net]
        side = "p" if x < axis else "n"
        side_edge = ota_box.left if side == "p" else ota_box.right
        bus = bus_x(side, net)
        width = width_for("met3", OTA1_SUPPLY_MA, 2.0)
        way = Box(min(bus, x - 0.5), y + 0.2 - width - 0.3, max(bus, x + 0.5), y + 0.5)
        clear_of(ota, (ota_x, ota_y), "met3", way, (x, y))
        stub = supply_joint(drawing, net, ota_ports[net], bus, side_edge, OTA1_SUPPLY_MA)
        down_to(side, net, stub.bottom)
        stubs.append((side, net, stub))

    # A bus inside a supply's must end above that supply's joint, since the joint
    # crosses its column on met3.
    for side, net, stub in stubs:
        for other, (offset, _) in BUSES.items():
            if offset < BUSES[net][0] and lowest.get((side, other), math.inf) < stub.top + 0.3:
                raise ValueError(f"the {other} bus on the {side} side crosses the {net} joint to OTA1")

    # buses down each side, joined over the input switches
    innermost = min(offset for offset, _ in BUSES.values())
    crossing = {net: switch_y + switch.dbbox().top + 2.0 + offset - innermost for net, (offset, _) in BUSES.items()}
    for net, (_, wide) in BUSES.items():
        for side in ("p", "n"):
            drawing.wire("met3", [(bus_x(side, net), lowest.get((side, net), crossing[net])), (bus_x(side, net), crossing[net])], wide)
        drawing.wire("met3", [(bus_x("p", net), crossing[net]), (bus_x("n", net), crossing[net])], wide)
    for net in ("phi1", "phi1b"):
        drawing.label("met3", net, bus_x("p", net), crossing[net])

    # remaining OTA ports labelled where the OTA has them
    for net in ("phi2", "phi2b", "vcm", "ibias", "rst_n"):
        metal, x, y = ota_ports[net]
        drawing.box(metal, x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        drawing.label(metal, net, x, y)

    # Ci1 bottom plates, on their lanes
    lane_x, _ = points["exit"]
    middle = points["units"][1, 2][1].cy
    drawing.label("met3", "v1p", lane_x, middle)
    drawing.label("met3", "v1n", mirrored("n", axis, lane_x), middle)
    return drawing.cell


CELLS = {"ovedsm_bootswitch": bootswitch, "ovedsm_ota1": ota1, "ovedsm_int1": core}


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    SIZED_PATHS.clear()
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name, draw in CELLS.items():
        cell = draw(layout, cells) if name == "ovedsm_int1" else draw(layout)
        cells[name] = cell
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(OUTPUT, f"{name}.gds"), options)
    with open(os.path.join(OUTPUT, "sized_paths.json"), "w") as handle:
        json.dump({"derate_125c": DERATE_125C, "limits_90c": LEF_LIMITS_90C, "sheet_ohms": SHEET_OHMS,
                   "paths": SIZED_PATHS}, handle, indent=1)


if __name__ == "__main__":
    main()
