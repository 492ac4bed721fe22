import os

import pya


# PRIMITIVES
#
# Coordinates are in um. A MOS is placed by the lower left corner of its Activ, always with the
# poly vertical, so that source and drain are vertical Metal1 strips (even strips are sources).
# Metal1 stays inside and just above the devices (strips, stubs, straps, rails). Between devices
# Metal2 runs horizontal and Metal3 vertical, between leaves Metal4 horizontal and Metal5 vertical.
# Via pads are sized for a wire of the same metal to meet them. A lone pad is below minimum area.

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "SalBlock": (28, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0), "Substrate": (40, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "TEXT": (63, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "Vmim": (129, 0),
}
PIN, LABEL = 2, 25  # datatypes of pin boxes and port text on a metal

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
HORIZONTAL = {"Metal2", "Metal4"}
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}

# cut size, cut pitch, enclosure below (side, end), enclosure above (side, end)
CUT_RULES = {
    "Via1": (0.19, 0.41, (0.01, 0.05), (0.01, 0.05)),
    "Via2": (0.19, 0.41, (0.01, 0.05), (0.01, 0.05)),
    "Via3": (0.19, 0.41, (0.01, 0.05), (0.01, 0.05)),
    "Via4": (0.19, 0.41, (0.01, 0.05), (0.01, 0.05)),
    "TopVia1": (0.42, 0.84, (0.1, 0.1), (0.61, 0.61)),
}

# gate strap: gap to the Activ, bar height, contact size, pad height
BAR_GAP, BAR_HEIGHT, CONT, PAD_HEIGHT = 0.16, 0.30, 0.16, 0.58


def snap(value):
    return round(value / GRID) * GRID


def layer(layout, name, purpose=0):  # layer index of a kit layer, purpose 0, PIN or LABEL
    number, datatype = LAYERS[name]
    return layout.layer(number, purpose if purpose else datatype)


def rect(cell, name, box, purpose=0):  # draws a DBox or (x1, y1, x2, y2) on the grid; returns the DBox
    if not isinstance(box, pya.DBox):
        box = pya.DBox(*box)
    box = pya.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layer(cell.layout(), name, purpose)).insert(box)
    return box


def cover(cell, name, boxes, margin=0.0):  # one box of a layer over all boxes, grown by margin
    hull = pya.DBox()
    for box in boxes:
        hull += box
    return rect(cell, name, hull.enlarged(margin, margin))


def pcell_boxes(cell, name):  # distinct boxes of a layer in a PCell variant, left to right
    found = {(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top)
             for s in cell.shapes(layer(cell.layout(), name)).each() if s.is_box()}
    return [pya.DBox(*b) for b in sorted(found)]


def place_pcell(cell, name, params, x, y, anchor, mirror=False):  # anchor box of the PCell lands at x, y; returns variant, transformation, instance
    layout = cell.layout()
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise RuntimeError(f"PCell {name} not found: run klayout with KLAYOUT_PATH set to the kit")
    corner = anchor(device)
    if mirror:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + corner.right, y - corner.bottom))
    else:
        trans = pya.DTrans(pya.DVector(x - corner.left, y - corner.bottom))
    instance = cell.insert(pya.DCellInstArray(device.cell_index(), trans))
    return device, trans, instance


def um(value):
    return f"{value:g}u"


class Mos:
    def __init__(self, kind, w, l, ng, instance, active, fingers, source, drain, box):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.instance = instance
        self.active = active      # Activ of the channel, DBox
        self.fingers = fingers    # GatPoly fingers, left to right
        self.source = source      # Metal1 strips on the source columns, left to right
        self.drain = drain        # Metal1 strips on the drain columns, left to right
        self.box = box            # PCell outline with its wells and implants
        self.gate = None          # Metal1 pad of the gate contact, once strapped
        self.gate_side = None

    def strip_x(self, terminal, index=0):  # centre x of a source or drain strip
        return getattr(self, terminal)[index].center().x


def place_mos(cell, kind, w, l, ng=1, x=0.0, y=0.0, mirror=False):  # kind nmos pmos nmosHV pmosHV, w total, Activ corner at x, y; returns a Mos
    finger = w / ng
    if finger < 0.15 or (finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6):
        raise ValueError(f"{kind} w={w} ng={ng}: finger width {finger:g} um gives a broken PCell")
    params = {"w": um(w), "l": um(l), "ng": str(ng)}
    device, trans, instance = place_pcell(
        cell, kind, params, x, y, lambda d: max(pcell_boxes(d, "Activ"), key=lambda b: b.area()), mirror)
    active = max(pcell_boxes(device, "Activ"), key=lambda b: b.area())
    fingers = pcell_boxes(device, "GatPoly")
    strips = pcell_boxes(device, "Metal1")
    if len(fingers) != ng or len(strips) != ng + 1:
        raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: unexpected PCell geometry")

    def moved(boxes):
        return sorted((trans * b for b in boxes), key=lambda b: b.left)

    return Mos(kind, w, l, ng, instance, trans * active, moved(fingers),
               moved(strips[0::2]), moved(strips[1::2]), trans * device.dbbox())


def gate_strap(cell, mos, side="top", at=None):  # poly bar joining the fingers, contact at x=at (middle finger); returns its Metal1 pad
    fingers = mos.fingers
    if at is None:
        at = fingers[len(fingers) // 2].center().x
    low, high = at - BAR_HEIGHT / 2, at + BAR_HEIGHT / 2
    if len(fingers) > 1 or not (fingers[0].left <= low and high <= fingers[0].right):
        low, high = min(low, fingers[0].left), max(high, fingers[-1].right)
    active = mos.active
    if side == "top":
        bar = (active.top + BAR_GAP, active.top + BAR_GAP + BAR_HEIGHT)
        contact = bar[0] + 0.07
        pad = (contact - 0.05, contact - 0.05 + PAD_HEIGHT)
    else:
        bar = (active.bottom - BAR_GAP - BAR_HEIGHT, active.bottom - BAR_GAP)
        contact = bar[1] - 0.07 - CONT
        pad = (contact + CONT + 0.05 - PAD_HEIGHT, contact + CONT + 0.05)
    rect(cell, "GatPoly", (low, bar[0], high, bar[1]))
    rect(cell, "Cont", (at - CONT / 2, contact, at + CONT / 2, contact + CONT))
    mos.gate = rect(cell, "Metal1", (at - 0.08, pad[0], at + 0.08, pad[1]))
    mos.gate_side = side
    return mos.gate


def sd_strap(cell, mos, terminal, side="bottom", width=0.26):  # Metal1 bar joining the "source" or "drain" strips beyond the Activ; returns the bar
    strips = getattr(mos, terminal)
    active = mos.active
    gap = 0.18 + (PAD_HEIGHT + 0.18 if side == mos.gate_side else 0.0)
    if side == "top":
        low = active.top + gap
        for strip in strips:
            rect(cell, "Metal1", (strip.left, strip.top, strip.right, low + width))
    else:
        low = active.bottom - gap - width
        for strip in strips:
            rect(cell, "Metal1", (strip.left, low, strip.right, strip.bottom))
    return rect(cell, "Metal1", (strips[0].left, low, strips[-1].right, low + width))


def cut_array(x, y, size, pitch, cuts):
    columns, rows = cuts
    left = x - ((columns - 1) * pitch + size) / 2
    bottom = y - ((rows - 1) * pitch + size) / 2
    return [pya.DBox(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def enclose(metal, box, side_end, turned=False):
    side, end = side_end
    if (metal in HORIZONTAL) != turned:
        return box.enlarged(end, side)
    return box.enlarged(side, end)


def via(cell, x, y, bottom="Metal1", top="Metal2", cuts=(1, 1), across=()):  # stack at x, y; cuts (columns, rows); across: metals with turned pads; returns top pad
    first, last = METALS.index(bottom), METALS.index(top)
    pads = {metal: [] for metal in METALS[first:last + 1]}
    for index in range(first, last):
        lower, upper = METALS[index], METALS[index + 1]
        name = CUT_ABOVE[lower]
        size, pitch, enclosure_below, enclosure_above = CUT_RULES[name]
        hull = pya.DBox()
        for box in cut_array(x, y, size, pitch, cuts):
            hull += rect(cell, name, box)
        pads[lower].append(enclose(lower, hull, enclosure_below, lower in across))
        pads[upper].append(enclose(upper, hull, enclosure_above, upper in across))
    for metal, boxes in pads.items():
        pad = boxes[0]
        if len(boxes) == 2:
            # Inner metals of a stack stand alone, so their pads are grown to the minimum area
            pad = boxes[0] + boxes[1]
            short = max(0.0, 0.39 - min(pad.width(), pad.height())) / 2
            pad = pad.enlarged(short, short)
        pads[metal] = rect(cell, metal, pad)
    return pads[top]


def wire(cell, metal, points, width=None):  # Manhattan path through (x, y) points, ends extended by half the width; returns its boxes
    half = (width or WIDTH[metal]) / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{metal} wire from {x1, y1} to {x2, y2} is not Manhattan")
        boxes.append(rect(cell, metal, (min(x1, x2) - half, min(y1, y2) - half,
                                        max(x1, x2) + half, max(y1, y2) + half)))
    return boxes


def via_field(cell, box, bottom="Metal1", top="Metal2"):  # box filled with cuts at every level, its metals drawn; returns cuts per level
    # Rows are 0.48 um apart, so that an array of more than three rows and columns keeps V*.b1
    size, pitch, rise = 0.19, 0.41, 0.48
    columns = int((box.width() - 0.1 - size) / pitch + 1e-6) + 1
    rows = int((box.height() - 0.1 - size) / rise + 1e-6) + 1
    left = snap(box.center().x - ((columns - 1) * pitch + size) / 2)
    low = snap(box.center().y - ((rows - 1) * rise + size) / 2)
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(cell, metal, box)
    for metal in METALS[first:last]:
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, low + j * rise
                rect(cell, CUT_ABOVE[metal], (x, y, x + size, y + size))
    return columns * rows


def centre(box):  # centre of a box as an (x, y) point
    return box.center().x, box.center().y


def track(cell, y, points, metal="Metal2"):  # Metal1 stubs from (x, y0) points up or down to a horizontal track at y; returns the track
    for x, start in points:
        if abs(start - y) > GRID:
            wire(cell, "Metal1", [(x, start), (x, y)])
        via(cell, x, y, "Metal1", metal)
    xs = [x for x, _ in points]
    return wire(cell, metal, [(min(xs), y), (max(xs), y)])[0]


def tap_metal(cell, device, trans):
    # The PCell centres its contact array and leaves Metal1 short of the Activ ends, so Metal1
    # is drawn over the whole Activ to let strips land anywhere on the rail.
    return rect(cell, "Metal1", trans * pcell_boxes(device, "Activ")[0])


def ptap(cell, x, y, w, h):  # ptap1, Activ w by h at x, y; returns the Metal1 drawn over it
    device, trans, _ = place_pcell(cell, "ptap1", {"w": um(w), "l": um(h)}, x, y,
                                   lambda d: pcell_boxes(d, "Activ")[0])
    return tap_metal(cell, device, trans)


def ntap(cell, x, y, w, h):  # ntap1 as ptap, at least 1 by 1 um (NBL.a); returns the Metal1 drawn over it
    if w < 1.0 or h < 1.0:
        raise ValueError("ntap1 must be at least 1 um by 1 um (NBL.a)")
    device, trans, _ = place_pcell(cell, "ntap1", {"w": um(w), "l": um(h)}, x, y,
                                   lambda d: pcell_boxes(d, "Activ")[0])
    return tap_metal(cell, device, trans)


def tap_ring(cell, box, kind="ptap", width=1.0):  # taps filling a band of the given width inside box; returns the Metal1 sides
    place = ptap if kind == "ptap" else ntap
    gap = 0.21
    inner = box.height() - 2 * (width + gap)
    place(cell, box.left, box.bottom, box.width(), width)
    place(cell, box.left, box.top - width, box.width(), width)
    place(cell, box.left, box.bottom + width + gap, width, inner)
    place(cell, box.right - width, box.bottom + width + gap, width, inner)
    if kind == "ptap":
        # pSD of the four PCells would leave notches at the corners (pSD.b)
        outer = box.enlarged(0.03, 0.03)
        for band in ((outer.left, outer.bottom, outer.right, box.bottom + width + 0.03),
                     (outer.left, box.top - width - 0.03, outer.right, outer.top),
                     (outer.left, outer.bottom, box.left + width + 0.03, outer.top),
                     (box.right - width - 0.03, outer.bottom, outer.right, outer.top)):
            rect(cell, "pSD", band)
    edge = 0.08
    return [rect(cell, "Metal1", (box.left + edge, box.bottom + edge, box.right - edge, box.bottom + width - edge)),
            rect(cell, "Metal1", (box.left + edge, box.top - width + edge, box.right - edge, box.top - edge)),
            rect(cell, "Metal1", (box.left + edge, box.bottom + edge, box.left + width - edge, box.top - edge)),
            rect(cell, "Metal1", (box.right - width + edge, box.bottom + edge, box.right - edge, box.top - edge))]


def port(cell, metal, box, name):  # pin box and text of a port on metal, drawn in the top cell of the leaf
    box = rect(cell, metal, box)
    rect(cell, metal, box, PIN)
    text = pya.DText(name, pya.DTrans(box.center().x, box.center().y))
    text.size = 0.2
    cell.shapes(layer(cell.layout(), metal, LABEL)).insert(text)
    return box


def rppd(cell, w, l, x, y):  # rppd with b=0, body w by l upward from x, y; returns the Metal1 ends, bottom first
    device, trans, _ = place_pcell(cell, "rppd", {"w": um(w), "l": um(l), "b": "0"}, x, y,
                                   lambda d: pcell_boxes(d, "PolyRes")[0])
    return sorted((trans * b for b in pcell_boxes(device, "Metal1")), key=lambda b: b.bottom)


def cmim(cell, w, l, x, y):  # cap_cmim with its MIM at x, y; returns (top plate on TopMetal1, bottom plate on Metal5)
    device, trans, _ = place_pcell(cell, "cmim", {"w": um(w), "l": um(l)}, x, y,
                                   lambda d: pcell_boxes(d, "MIM")[0])
    return trans * pcell_boxes(device, "TopMetal1")[0], trans * pcell_boxes(device, "Metal5")[0]


# DRAW ISHP_LVLSHIFT
#
# All channels end at one height, so gate pads and drains rise straight into six Metal2 tracks.
# M11 (l = 100 um) sets the width of the cell and lies across its top with its own tap rail.

def draw_ishp_lvlshift(layout):
    cell = layout.create_cell("ishp_lvlshift")
    rail = 0.62                        # bottom of the tap rails
    top = rail + 1.0 + 0.5 + 4.0       # every channel ends here, under its gate strap
    tracks = [top + 0.62 + 0.46 * k for k in range(6)]
    row = tracks[-1] + 0.615           # bottom of the Activ of M11

    def device(kind, w, l, x, mirror=False):
        return place_mos(cell, kind, w, l, 1, x, top - w, mirror)

    # VDDD inverters, sg13_lv
    m1 = device("pmos", 1.0, 0.13, 1.6)
    m3 = device("pmos", 2.0, 0.13, 2.7)
    m2 = device("nmos", 0.5, 0.13, 4.5)
    m4 = device("nmos", 1.0, 0.13, 5.6)
    thick = m4.active.right + 0.39     # left edge of ThickGateOx

    # Latch, detector and output stages, sg13_hv; the latch stacks share their diffusions
    m12 = device("nmosHV", 0.5, 0.45, thick + 0.4)
    m15 = device("nmosHV", 2.0, 0.45, m12.active.right + 0.45)
    m5 = device("nmosHV", 4.0, 0.45, m15.active.right + 0.45, mirror=True)
    m6 = device("nmosHV", 4.0, 0.45, m5.active.right - 0.3)
    m17 = device("nmosHV", 2.0, 0.45, m6.active.right + 0.45, mirror=True)
    m13 = device("nmosHV", 1.0, 0.45, m17.active.right + 0.45)
    m14 = device("pmosHV", 4.0, 0.45, m13.active.right + 1.32)
    m7 = device("pmosHV", 0.5, 0.45, m14.active.right + 0.45, mirror=True)
    m8 = device("pmosHV", 0.5, 2.0, m7.active.right - 0.3, mirror=True)
    m10 = device("pmosHV", 0.5, 2.0, m8.active.right - 0.3)
    m9 = device("pmosHV", 0.5, 0.45, m10.active.right - 0.3)
    m16 = device("pmosHV", 4.0, 0.45, m9.active.right + 0.45, mirror=True)
    m11 = place_mos(cell, "pmosHV", 0.3, 100.0, 1, 0.62, row, mirror=True)

    # Gate straps; an sg13_lv gate is too short for a contact between its strips
    for mos in (m1, m3, m2, m4):
        gate_strap(cell, mos, "top", at=mos.strip_x("source"))
    for mos in (m12, m15, m5, m6, m17, m13, m14, m7, m8, m10, m9, m16):
        gate_strap(cell, mos, "top")
    vddd_x = 1.2
    gate_strap(cell, m11, "bottom", at=vddd_x)

    # Tap rails
    vddd_rail = ntap(cell, 0.9, rail, m3.active.right + 0.29 - 0.9, 1.0)
    lv_rail = ptap(cell, m2.active.left + 0.1, rail, m4.active.right - m2.active.left - 0.01, 1.0)
    vss_left, vss_right = thick + 0.3, m14.active.left - 1.3
    vss_rail = ptap(cell, vss_left, rail, vss_right - vss_left, 1.0)
    vdd_left, vdd_right = m14.active.left, m16.active.right + 0.52
    vdd_rail = ntap(cell, vdd_left, rail, vdd_right - vdd_left, 1.0)
    top_rail = ntap(cell, m11.active.left, row + 0.75, m11.active.width(), 1.0)
    rect(cell, "Metal1", (lv_rail.right - 0.2, lv_rail.bottom, vss_rail.left + 0.2, lv_rail.top))

    # Sources to the rails
    for mos, target in ((m1, vddd_rail), (m3, vddd_rail), (m2, lv_rail), (m4, lv_rail),
                        (m12, vss_rail), (m15, vss_rail), (m5, vss_rail), (m17, vss_rail),
                        (m13, vss_rail), (m14, vdd_rail), (m8, vdd_rail), (m16, vdd_rail)):
        strip = mos.source[0]
        rect(cell, "Metal1", (strip.left, target.center().y, strip.right, strip.bottom))
    strip = m11.source[0]
    rect(cell, "Metal1", (strip.left, strip.top, strip.right, top_rail.center().y))

    # Inner strips of the series stacks meet no wire: lengthen them to the minimum Metal1 area
    for strip in (m7.source[0], m10.drain[0]):
        rect(cell, "Metal1", (strip.left, strip.bottom - 0.2, strip.right, strip.bottom))

    # Wells, implants and thick oxide
    rect(cell, "NWell", (min(vddd_rail.left - 0.24, m1.active.left - 0.31), rail - 0.24,
                         max(vddd_rail.right + 0.24, m3.active.right + 0.31), top + 0.31))
    rect(cell, "NWell", (m14.active.left - 0.62, rail - 0.62, vdd_right + 0.62, row - 0.62))
    upper = rect(cell, "NWell", (m11.active.left - 0.62, row - 0.62, m11.active.right + 0.62, row + 2.37))
    rect(cell, "ThickGateOx", (thick, rail - 0.62, vdd_right + 0.62, row - 0.62))
    rect(cell, "ThickGateOx", upper)
    rect(cell, "pSD", (m1.active.left - 0.18, m3.active.bottom - 0.3, m3.active.right + 0.18, top + 0.3))
    rect(cell, "pSD", (m14.active.left - 0.18, m14.active.bottom - 0.4, m16.active.right + 0.18, top + 0.4))

    # Channel, one net a track segment
    wire(cell, "Metal1", [(vddd_x, vddd_rail.center().y), (vddd_x, m11.gate.top)])
    a = track(cell, tracks[0], [centre(m1.gate), centre(m2.gate)])
    latch_inv = [centre(m15.gate), centre(m5.drain[0]), centre(m14.gate), centre(m7.drain[0]), centre(m9.gate)]
    track(cell, tracks[0], latch_inv)
    a_inv = [centre(m1.drain[0]), centre(m2.drain[0]), centre(m3.gate), centre(m4.gate), centre(m6.gate)]
    track(cell, tracks[1], a_inv)
    yb = track(cell, tracks[1], [centre(m17.drain[0]), centre(m16.drain[0])])
    a_buf = [centre(m3.drain[0]), centre(m4.drain[0]), centre(m5.gate)]
    track(cell, tracks[2], a_buf)
    latch = [centre(m6.drain[0]), centre(m17.gate), centre(m13.drain[0]), centre(m7.gate), centre(m9.drain[0]),
             centre(m16.gate)]
    track(cell, tracks[2], latch)
    vss = [centre(m5.source[0]), centre(m8.gate), centre(m10.gate)]
    track(cell, tracks[3], vss)
    vddd = [(vddd_x, tracks[4]), centre(m12.gate)]
    track(cell, tracks[4], vddd)
    y = track(cell, tracks[4], [centre(m15.drain[0]), centre(m14.drain[0])])
    no_vddd = [centre(m11.drain[0]), centre(m12.drain[0]), centre(m13.gate)]
    track(cell, tracks[5], no_vddd)

    # VDD rails of the row and of M11 joined on Metal3
    link = vdd_right - 0.25
    via(cell, link, vdd_rail.center().y, "Metal1", "Metal3")
    via(cell, link, top_rail.center().y, "Metal1", "Metal3")
    wire(cell, "Metal3", [(link, vdd_rail.center().y), (link, top_rail.center().y)])

    # Ports
    port(cell, "Metal1", vddd_rail, "VDDD")
    port(cell, "Metal1", vdd_rail, "VDD")
    port(cell, "Metal1", vss_rail, "VSS")
    port(cell, "Metal2", a, "A")
    port(cell, "Metal2", y, "Y")
    port(cell, "Metal2", yb, "YB")
    return cell


# DRAW ISHP_BIAS
#
# Rows from the bottom: VSS rail, NMOS mirror, channel T1, NMOS cascodes and small NMOS, inner VSS rail,
# channel T2, PMOS cascodes beside the two rppd and XMOKD, channel T3, PMOS mirror and small PMOS, VDD
# rail. Gates and drains drop to the channel below their row. Metal2 runs horizontal in the channels,
# Metal3 vertical between them and out to the pins.

def draw_ishp_bias(layout):
    cell = layout.create_cell("ishp_bias")

    # DEVICE SIZES, um
    N_UNIT, N_MIRROR_L = 5.0, 8.0            # finger of XMB0..XMB3 and XMCN, set by XMCN
    N_CASCODE_W, N_CASCODE_L = 10.0, 2.0     # one finger of XMB0C..XMB3C
    P_UNIT, P_MIRROR_L = 10.0, 4.0           # finger of XMP1 and XMP4..XMP6
    P_CASCODE_W, P_CASCODE_L = 20.0, 1.0     # XMP4C..XMP6C and each half of XMP1C, two fingers
    XMN4 = (10.0, 8.0)
    XMN5 = (10.0, 1.0)
    XMN6 = (10.0, 8.0)
    XMN7 = (2.0, 6.0)
    XMOKD = (0.5, 20.0)
    XMP2 = (3.0, 4.0)
    XMP3 = (20.0, 4.0)                       # two fingers
    XMCP = (0.5, 40.0)
    SWITCH = (1.0, 0.5)                      # XMSW, XMND1..7, XMPD1..6, XMGN, XMGP, XMOK
    RPPD_W, RPPD_L = 0.5, 38.0
    DUMMY_L = 2.0                            # row-end dummies, unit finger wide

    # Mirror order, one drain column per pair of unit fingers; XMCN closes the NMOS row alone
    N_PAIRS = ["XMB1", "XMB0", "XMB2", "XMB3", "XMB0", "XMB1"]
    P_PAIRS = ["XMP4", "XMP1", "XMP5", "XMP1", "XMP6"]

    edge = 1.2                               # cell side to the first Activ
    pitch = 0.46                             # Metal2 track pitch
    space = 0.6                              # Activ to Activ of unrelated devices

    def channel(bottom, count):
        return [bottom + pitch * k for k in range(count)]

    # ROW HEIGHTS
    vss_y = 0.3
    n1_y = vss_y + 1.6 + 0.6
    t1 = channel(n1_y + N_UNIT + 1.0, 10)
    n2_y = t1[-1] + 1.25
    inner_y = n2_y + max(XMN4[0], XMN5[0], XMN6[0], N_CASCODE_W) + 0.5
    t2 = channel(inner_y + 1.0 + 0.45, 5)
    p2_y = t2[-1] + 1.25
    p2_top = p2_y + P_CASCODE_W / 2
    t3 = channel(p2_top + 0.44 + 0.4, 7)
    p1_y = t3[-1] + 1.25
    vdd_y = p1_y + max(P_UNIT, XMP3[0] / 2) + 0.6
    height = vdd_y + 1.6 + 0.62

    # HELPERS
    def run(y, terminals=(), columns=()):
        # Metal1 stubs from (x, start) and Via2 landings at columns, on one Metal2 track
        xs = []
        for x, start in terminals:
            if abs(start - y) > GRID:
                wire(cell, "Metal1", [(x, start), (x, y)])
            via(cell, x, y, "Metal1", "Metal2")
            xs.append(x)
        for x in columns:
            via(cell, x, y, "Metal2", "Metal3")
            xs.append(x)
        if max(xs) - min(xs) > GRID:
            # as tall as the via pads, so that close pads leave no notch
            wire(cell, "Metal2", [(min(xs), y), (max(xs), y)], 0.21)

    def column(x, low, high):
        wire(cell, "Metal3", [(x, low), (x, high)])

    def down(strip):                         # terminal at the lower end of a strip
        return strip.center().x, strip.bottom

    def on(x, y):                            # terminal on a wire already drawn through y
        return x, y

    def gate(mos):
        return mos.gate.center().x, mos.gate.center().y

    def to_rail(strip, rail):
        if rail.bottom > strip.top:
            rect(cell, "Metal1", (strip.left, strip.top, strip.right, rail.bottom + 0.1))
        else:
            rect(cell, "Metal1", (strip.left, rail.top - 0.1, strip.right, strip.bottom))

    def after(mos):
        return mos.active.right + space

    def pair(kind, w, l, x, y):
        # two single-finger devices abutted on a shared source, drains outside; returns (left, right)
        left = place_mos(cell, kind, w, l, 1, x, y, mirror=True)
        right = place_mos(cell, kind, w, l, 1, left.active.right - 0.3, y)
        return left, right

    def rppd_across(x, y):
        # rppd turned to run along x, body from (x, y); returns its Metal1 heads, left first
        device = layout.create_cell("rppd", "SG13_dev", {"w": um(RPPD_W), "l": um(RPPD_L), "b": "0"})
        turn = pya.DTrans(pya.DTrans.R90)
        body = turn * pcell_boxes(device, "PolyRes")[0]
        trans = pya.DTrans(pya.DVector(x - body.left, y - body.bottom)) * turn
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return sorted((trans * box for box in pcell_boxes(device, "Metal1")), key=lambda box: box.left)

    # NMOS MIRROR
    dummy_nl = place_mos(cell, "nmosHV", N_UNIT, DUMMY_L, 1, edge, n1_y)
    n_fingers = 2 * len(N_PAIRS) + 1
    mirror_n = place_mos(cell, "nmosHV", N_UNIT * n_fingers, N_MIRROR_L, n_fingers,
                         dummy_nl.active.right - 0.3, n1_y)
    # XMCN's drain ends the row, so the right dummy stands on its own Activ
    dummy_nr = place_mos(cell, "nmosHV", N_UNIT, DUMMY_L, 1, mirror_n.active.right + 0.4, n1_y)
    n_drain = [strip.center().x for strip in mirror_n.drain]
    gate_strap(cell, mirror_n, "top", at=mirror_n.fingers[3].center().x)

    # NMOS CASCODES AND SMALL NMOS
    cascodes_n = []
    for x in n_drain[:-1]:
        cascodes_n.append(place_mos(cell, "nmosHV", N_CASCODE_W, N_CASCODE_L, 1, x - 0.15, n2_y))
        wire(cell, "Metal1", [(x, mirror_n.active.top), (x, n2_y)])
    xmn4 = place_mos(cell, "nmosHV", *XMN4, 1, edge, n2_y)
    xmn6 = place_mos(cell, "nmosHV", *XMN6, 1, after(cascodes_n[0]), n2_y)
    xmn5 = place_mos(cell, "nmosHV", *XMN5, 1, xmn6.active.right - 0.3, n2_y)
    xmnd3, xmnd1 = pair("nmosHV", *SWITCH, after(cascodes_n[1]), n2_y)
    xmnd2, xmnd7 = pair("nmosHV", *SWITCH, after(xmnd1), n2_y)
    xmsw, xmnd4 = pair("nmosHV", *SWITCH, after(xmnd7), n2_y)
    xmnd5, xmnd6 = pair("nmosHV", *SWITCH, after(cascodes_n[2]), n2_y)
    xmn7 = place_mos(cell, "nmosHV", *XMN7, 1, after(xmnd6), n2_y)
    xmgn = place_mos(cell, "nmosHV", *SWITCH, 1, after(cascodes_n[4]), n2_y)
    xmok = place_mos(cell, "nmosHV", *SWITCH, 1, after(xmgn), n2_y)
    row_n2 = cascodes_n + [xmn7, xmn4, xmn6, xmn5, xmnd3, xmnd1, xmnd2, xmnd7, xmsw, xmnd4, xmnd5, xmnd6,
                           xmgn, xmok]
    for mos in row_n2:
        gate_strap(cell, mos, "bottom")

    # PMOS MIRROR AND SMALL PMOS
    dummy_pl = place_mos(cell, "pmosHV", P_UNIT, DUMMY_L, 1, edge, p1_y)
    p_fingers = 2 * len(P_PAIRS)
    mirror_p = place_mos(cell, "pmosHV", P_UNIT * p_fingers, P_MIRROR_L, p_fingers,
                         dummy_pl.active.right - 0.3, p1_y)
    dummy_pr = place_mos(cell, "pmosHV", P_UNIT, DUMMY_L, 1, mirror_p.active.right - 0.3, p1_y)
    p_drain = [strip.center().x for strip in mirror_p.drain]
    gate_strap(cell, mirror_p, "bottom")
    xmpd1, xmpd2 = pair("pmosHV", *SWITCH, after(dummy_pr), p1_y)
    xmpd3, xmpd4 = pair("pmosHV", *SWITCH, after(xmpd2), p1_y)
    xmpd5, xmpd6 = pair("pmosHV", *SWITCH, after(xmpd4), p1_y)
    xmgp = place_mos(cell, "pmosHV", *SWITCH, 1, after(xmpd6), p1_y)
    xmp2 = place_mos(cell, "pmosHV", *XMP2, 1, after(xmgp), p1_y)
    xmp3 = place_mos(cell, "pmosHV", *XMP3, 2, after(xmp2), p1_y)
    xmcp = place_mos(cell, "pmosHV", *XMCP, 1, after(xmp3), p1_y)
    row_p1 = [dummy_pl, mirror_p, dummy_pr, xmpd1, xmpd2, xmpd3, xmpd4, xmpd5, xmpd6, xmgp, xmp2, xmp3, xmcp]
    for mos in (xmpd1, xmpd2, xmpd3, xmpd4, xmpd5, xmpd6, xmgp, xmp2, xmp3):
        gate_strap(cell, mos, "bottom")
    width = max(dummy_nr.active.right, xmcp.active.right) + edge

    # PMOS CASCODES
    cascodes_p = []
    for x in p_drain:
        mos = place_mos(cell, "pmosHV", P_CASCODE_W, P_CASCODE_L, 2, x - 1.53, p2_y)
        gate_strap(cell, mos, "bottom")
        sd_strap(cell, mos, "source", "top")
        wire(cell, "Metal1", [(x, p2_top + 0.3), (x, p1_y)])
        cascodes_p.append(mos)

    # RPPD AND XMOKD BESIDE THE PMOS CASCODES
    # XRBN lies below XRBP, shifted so that their Metal3 exits pass each other
    x_vcp = cascodes_n[2].drain[0].center().x
    res_x = x_vcp + 2.0
    rbn = rppd_across(res_x + 0.7, p2_y + 1.0)
    rbp = rppd_across(res_x, p2_y + 2.5)
    xmokd = place_mos(cell, "nmosHV", *XMOKD, 1, rbn[1].right + 0.9, p2_y + 1.0)
    x_vddd = xmokd.active.right - 3.6
    gate_strap(cell, xmokd, "top", at=x_vddd)

    # RAILS AND TAPS
    vss_rail = ptap(cell, 0.3, vss_y, width - 0.6, 1.6)
    inner_rail = ptap(cell, 0.3, inner_y, width - 0.6, 1.0)
    vdd_rail = ntap(cell, 0.92, vdd_y, width - 1.84, 1.6)
    # Well ties in the outer gaps of the PMOS cascode row keep its P+ within the latch-up distance
    ties = []
    for k in (0, len(cascodes_p) - 2):
        x = (cascodes_p[k].active.right + cascodes_p[k + 1].active.left) / 2
        ties.append(ntap(cell, x - 0.5, p2_y, 1.0, P_CASCODE_W / 2))
    vss_rail = rect(cell, "Metal1", (0, vss_rail.bottom, width, vss_rail.top))
    vdd_rail = rect(cell, "Metal1", (0, vdd_rail.bottom, width, vdd_rail.top))
    for rail in (vss_rail, vdd_rail):
        cuts = int((width - 1.0) / 0.41)
        via(cell, width / 2, rail.center().y, "Metal1", "Metal2", cuts=(cuts, 3))
        rect(cell, "Metal2", rail)
    for x in (0.55, width - 0.55):
        wire(cell, "Metal1", [(x, vss_rail.top - 0.2), (x, inner_rail.bottom + 0.2)], 0.5)
    for tie in ties:
        x = tie.center().x
        via(cell, x, tie.center().y, "Metal1", "Metal3")
        via(cell, x, vdd_rail.center().y, "Metal2", "Metal3")
        column(x, tie.center().y, vdd_rail.center().y)

    for dummy in (dummy_nl, dummy_nr):
        gate_strap(cell, dummy, "bottom")
        for strip in dummy.source + dummy.drain:
            to_rail(strip, vss_rail)
    for strip in mirror_n.source:
        to_rail(strip, vss_rail)
    for mos in (xmn7, xmn4, xmn6, xmnd3, xmnd2, xmsw, xmnd5, xmgn):
        to_rail(mos.source[0], inner_rail)
    strip = xmokd.source[0]
    rect(cell, "Metal1", (strip.left, inner_rail.top - 0.1, strip.right, strip.bottom))
    for dummy in (dummy_pl, dummy_pr):
        gate_strap(cell, dummy, "top")
        for strip in dummy.source + dummy.drain:
            to_rail(strip, vdd_rail)
    for mos in (mirror_p, xmpd1, xmpd3, xmpd5, xmgp, xmp2, xmp3, xmcp):
        for strip in mos.source:
            to_rail(strip, vdd_rail)

    # WELLS, IMPLANTS AND THICK OXIDE
    rect(cell, "NWell", (0.3, p1_y - 0.62, width - 0.3, height))
    rect(cell, "NWell", (0.3, p2_y - 0.62, cascodes_p[-1].active.right + 0.62, p1_y))
    hull = pya.DBox()
    for mos in row_p1:
        hull += mos.active
    rect(cell, "pSD", hull.enlarged(0.18, 0.4))
    rect(cell, "ThickGateOx", (0, 0, width, height))

    # METAL3 COLUMNS
    pins = {name: width - 1.2 - 0.8 * k
            for k, name in enumerate(["BG", "VCP", "VBP", "VBPT", "VCN", "VBN", "VBNT"])}
    x_nmir, x_pcas = rbn[0].center().x, rbp[0].center().x
    x_ibias = rbn[1].center().x
    x_vbnt, x_vbn, x_vcn = p_drain[0], p_drain[2], p_drain[4]
    x_vbp = cascodes_n[3].drain[0].center().x
    x_ebb = cascodes_n[2].active.left - 4.0
    x_eb = xmpd5.active.left - 0.3
    x_cmp = cascodes_n[5].active.right + 2.0
    x_bg = xmok.active.left - 0.05
    x_bias_ok = xmokd.drain[0].center().x
    vss_x = x_cmp + 3.5                      # gate contact of XMCP, tied to VSS on Metal3
    gate_strap(cell, xmcp, "bottom", at=vss_x)

    # CHANNEL T1
    # One row a net; nets that lie side by side share a row
    row = dict(zip(["NMIR", "NC0", "IBIAS", "NC1", "PCAS", "VBNT", "VCN", "VBN", "NBN", "EBB"], t1))
    row.update(CMP=row["NC0"], NC2=row["VBNT"], NC3=row["VBNT"], BG=row["VBNT"], VDDD=row["VCN"],
               BIAS_OK=row["VBN"])
    b0 = [k for k, name in enumerate(N_PAIRS) if name == "XMB0"]
    b1 = [k for k, name in enumerate(N_PAIRS) if name == "XMB1"]
    run(row["NMIR"], [gate(mirror_n)] + [down(cascodes_n[k].drain[0]) for k in b0], [x_nmir])
    run(row["NC0"], [on(n_drain[k], row["NC0"]) for k in b0])
    run(row["NC1"], [on(n_drain[k], row["NC1"]) for k in b1] + [down(xmnd4.drain[0])])
    run(row["NC2"], [on(n_drain[2], row["NC2"]), down(xmnd5.drain[0])])
    run(row["NC3"], [on(n_drain[3], row["NC3"]), down(xmnd6.drain[0])])
    run(row["IBIAS"], [gate(mos) for mos in cascodes_n] + [down(xmsw.drain[0])], [x_ibias])
    run(row["PCAS"], [down(cascodes_n[k].drain[0]) for k in b1], [x_pcas])
    run(row["VBNT"], [down(xmn4.drain[0]), gate(xmn4), down(xmnd3.drain[0])], [x_vbnt])
    run(row["VCN"], [down(xmn7.drain[0]), gate(xmn7), gate(xmn5), down(xmnd2.drain[0])], [x_vcn])
    run(row["VBN"], [gate(xmn6), down(xmn5.drain[0]), down(xmnd1.drain[0])], [x_vbn])
    run(row["NBN"], [down(xmn6.drain[0]), down(xmnd7.drain[0])])
    run(row["EBB"], [gate(mos) for mos in (xmnd3, xmnd1, xmnd2, xmnd7, xmsw, xmnd4, xmnd5, xmnd6)], [x_ebb])
    run(row["CMP"], [(n_drain[-1], mirror_n.active.top), gate(xmgn)], [x_cmp])
    run(row["BG"], [down(xmgn.drain[0]), gate(xmok)], [x_bg])
    run(row["VDDD"], [down(xmok.drain[0])], [x_vddd])
    run(row["BIAS_OK"], [down(xmok.source[0])], [x_bias_ok])

    # CHANNEL T2
    row2 = dict(zip(["PCAS", "VBPT", "VBNT", "VBN", "VCN"], t2))
    p1c = [k for k, name in enumerate(P_PAIRS) if name == "XMP1"]
    run(row2["PCAS"], [gate(mos) for mos in cascodes_p], [x_pcas])
    run(row2["VBPT"], [down(cascodes_p[k].drain[0]) for k in p1c], [pins["VBPT"]])
    for name, k, x in (("VBNT", 0, x_vbnt), ("VBN", 2, x_vbn), ("VCN", 4, x_vcn)):
        run(row2[name], [down(cascodes_p[k].drain[0])], [x, pins[name]])
        column(x, row[name], row2[name])
        column(pins[name], row2[name], height - 0.1)

    # CHANNEL T3
    row3 = dict(zip(["PC4", "PC5", "PC6", "PC1", "VBPT", "VCP", "VBP"], t3))
    row3.update(BG=row3["PC5"], CMP=row3["PC6"], EB=row3["PC1"])
    run(row3["PC4"], [on(p_drain[0], row3["PC4"]), down(xmpd4.drain[0])])
    run(row3["PC5"], [on(p_drain[2], row3["PC5"]), down(xmpd5.drain[0])])
    run(row3["PC6"], [on(p_drain[4], row3["PC6"]), down(xmpd6.drain[0])])
    run(row3["PC1"], [on(p_drain[k], row3["PC1"]) for k in p1c])
    run(row3["VBPT"], [gate(mirror_p), down(xmpd1.drain[0])], [pins["VBPT"]])
    run(row3["VCP"], [down(xmpd2.drain[0]), down(xmp2.drain[0]), gate(xmp2)], [x_vcp, pins["VCP"]])
    run(row3["VBP"], [down(xmpd3.drain[0]), down(xmp3.drain[0]), gate(xmp3)], [x_vbp, pins["VBP"]])
    run(row3["BG"], [down(xmgp.drain[0])], [x_bg, pins["BG"]])
    run(row3["CMP"], [gate(xmgp), down(xmcp.drain[0])], [x_cmp])
    run(row3["EB"], [gate(mos) for mos in (xmpd1, xmpd2, xmpd3, xmpd4, xmpd5, xmpd6)], [x_eb])

    # Channel to channel and up to the pins
    column(pins["VBPT"], row2["VBPT"], height - 0.1)
    for name in ("BG", "VCP", "VBP"):
        column(pins[name], row3[name], height - 0.1)
    column(x_bg, row["BG"], row3["BG"])
    column(x_cmp, row["CMP"], row3["CMP"])
    for x, name in ((x_vcp, "VCP"), (x_vbp, "VBP")):
        via(cell, x, n2_y + 0.5, "Metal1", "Metal3")
        column(x, n2_y + 0.5, row3[name])

    # Resistor heads
    for head in (rbn[0], rbn[1], rbp[0]):
        via(cell, head.center().x, head.center().y, "Metal1", "Metal3")
    column(x_nmir, row["NMIR"], rbn[0].center().y)
    column(x_ibias, 0.1, rbn[1].center().y)
    column(x_pcas, row["PCAS"], rbp[0].center().y)
    run(rbp[1].center().y, [on(*centre(rbp[1]))], [pins["VBPT"]])

    # XMCP gate to the inner rail
    via(cell, vss_x, xmcp.gate.center().y, "Metal1", "Metal3")
    via(cell, vss_x, inner_rail.center().y, "Metal1", "Metal3")
    column(vss_x, inner_rail.center().y, xmcp.gate.center().y)

    # Down to the bottom pins
    column(x_ebb, 0.1, row["EBB"])
    column(x_eb, 0.1, row3["EB"])
    via(cell, x_vddd, xmokd.gate.center().y, "Metal1", "Metal3")
    via(cell, x_bias_ok, xmokd.active.center().y, "Metal1", "Metal3")
    column(x_vddd, 0.1, xmokd.gate.center().y)
    column(x_bias_ok, 0.1, xmokd.active.center().y)

    # PORTS
    port(cell, "Metal1", vss_rail, "VSS")
    port(cell, "Metal1", vdd_rail, "VDD")
    for name, x in pins.items():
        port(cell, "Metal3", (x - 0.25, height - 1.0, x + 0.25, height), name)
    for name, x in (("IBIAS", x_ibias), ("EBB", x_ebb), ("EB", x_eb), ("VDDD", x_vddd), ("BIAS_OK", x_bias_ok)):
        port(cell, "Metal3", (x - 0.25, 0, x + 0.25, 1.0), name)
    return cell


# DRAW ISHP_INPUT
#
# Bands from the bottom: VSS rail, sinks XMS with the cascodes XMK at their right end, N pair between
# the halves of its tail, P pair in its own well on SP, XMPT, mirror XMM with the cascodes XMC at its
# right end, VDD rail. The pairs are point-symmetric about their centre, and the Metal3 columns that
# join the bands are mirror-symmetric about the pairs' axis.

def draw_ishp_input(layout):
    cell = layout.create_cell("ishp_input")

    # Device sizes as (w, l, ng) of one device, ng as drawn
    PAIR_N = (16.0, 4.0, 4)        # XMN1 XMN2, ng 2 in the schematic
    PAIR_P = (32.0, 4.0, 4)        # XMP1 XMP2
    TAIL_N = (20.0, 8.0, 2)        # XMNT, one finger each side of the N pair
    TAIL_P = (40.0, 4.0, 4)        # XMPT
    MIRROR = (80.0, 4.0, 8)        # XMM1 XMM2, half of each device per row
    SINK = (40.0, 8.0, 4)          # XMS1 XMS2, half of each device per row
    CASCODE_P = (20.0, 1.0, 2)     # XMC1 XMC2
    CASCODE_N = (10.0, 1.0, 1)     # XMK1 XMK2
    SWITCH = (0.5, 2.0, 1)         # the eight power-down switches, weak

    GAP = 0.5                      # Activ to Activ beside a dummy
    ROW_GAP = 1.6                  # Activ to Activ of two rows whose gate straps face each other
    PIN = 0.5                      # width of a Metal3 pin
    WIDTH_METAL3 = 0.2

    def activ_width(l, ng):
        return ng * (l + 0.38) + 0.3

    def finger(size):
        return size[0] / size[2]

    # Columns on Metal3, offsets from the pairs' axis
    SP_COLUMN, BOTTOM_DRAIN, TOP_DRAIN, GATE = 0.0, 1.0, 2.0, 3.0
    GAP_CONTACT = 0.5              # gate contacts of the inner fingers, either side of the axis
    LEFT_PINS = [0.75 + k for k in range(4)]
    SN_COLUMN = 4.75

    sink_half = activ_width(SINK[1], SINK[2]) / 2 + GAP + activ_width(SINK[1], 1)
    axis = 0.5 + sink_half
    cascode_n_width = activ_width(CASCODE_N[1], CASCODE_N[2])
    width = axis + sink_half + 0.6 + 2 * cascode_n_width + 0.5 + 0.55
    height = float("inf")          # set once the top rail is placed

    # PRIMITIVES OF THIS CELL

    def metal2(y, x1, x2):
        return wire(cell, "Metal2", [(x1, y), (x2, y)])[0]

    def metal3(x, y1, y2):  # a column that reaches an edge stops there
        half = WIDTH_METAL3 / 2
        low = y1 if y1 <= 0.0 else y1 - half
        high = y2 if y2 >= height else y2 + half
        return rect(cell, "Metal3", (x - half, low, x + half, high))

    def up(x, y, top="Metal2"):
        return via(cell, x, y, "Metal1", top)

    def up2(x, y):
        return via(cell, x, y, "Metal2", "Metal3")

    def centre_x(box):
        return box.center().x

    def strips(mos):  # source and drain strips, left to right
        return sorted(mos.source + mos.drain, key=lambda b: b.left)

    def strap(mos, first, last, side, at=None):  # gate strap over some of the fingers of a row
        part = Mos(mos.kind, mos.w, mos.l, mos.ng, mos.instance, mos.active,
                   mos.fingers[first:last + 1], mos.source, mos.drain, mos.box)
        return gate_strap(cell, part, side, at)

    def contacted_strap(mos, side):
        # A contact on every finger and Metal1 along the bar give both matched devices of a
        # wide row the same low gate resistance.
        pad = gate_strap(cell, mos, side)
        low = mos.active.top + 0.23 if side == "top" else mos.active.bottom - 0.39
        for gate in mos.fingers:
            x = gate.center().x
            if abs(x - pad.center().x) > 0.2:
                rect(cell, "Cont", (x - 0.08, low, x + 0.08, low + 0.16))
        rect(cell, "Metal1", (mos.fingers[0].center().x - 0.13, low - 0.05,
                              mos.fingers[-1].center().x + 0.13, low + 0.21))
        return pad

    def dummy(kind, w, l, x, y, side):
        mos = place_mos(cell, kind, w, l, 1, x, y)
        pad = gate_strap(cell, mos, side)
        left, right = mos.source[0], mos.drain[0]
        if side == "top":
            low, high = mos.active.top, pad.top
        else:
            low, high = pad.bottom, mos.active.bottom
        for strip in (left, right):
            rect(cell, "Metal1", (strip.left, low, strip.right, high))
        tie = rect(cell, "Metal1", (left.left, pad.bottom, right.right, pad.top))
        return mos, tie

    def dummy_pair(kind, w, l, x, lower_y, upper_y):
        # one dummy under the other, gates strapped into the gap and tied together there
        lower, lower_tie = dummy(kind, w, l, x, lower_y, "top")
        upper, upper_tie = dummy(kind, w, l, x, upper_y, "bottom")
        rect(cell, "Metal1", (lower_tie.left, lower_tie.bottom, lower_tie.right, upper_tie.top))
        return lower, upper

    def to_metal1(strip, y):  # strip extended in Metal1 to a rail or tap at y
        rect(cell, "Metal1", (strip.left, min(y, strip.bottom), strip.right, max(y, strip.top)))

    def pins_label(name, x, top):
        y1, y2 = (height - 1.0, height) if top else (0.0, 1.0)
        port(cell, "Metal3", (x - PIN / 2, y1, x + PIN / 2, y2), name)

    # PAIR
    #
    # Two rows of one PCell each, ABBA over BAAB (A the device on FB). The upper row has its A
    # fingers outside, contacted on top, and its B fingers inside, strapped below. The lower row is
    # the same turned by 180 degrees, so both devices get the same gate and drain wiring.

    def pair(kind, size, y, drain_offset):
        w, l, ng = size
        unit = finger(size)
        main = activ_width(l, ng)
        dummy_w = activ_width(l, 1)
        left = axis - main / 2
        lower = place_mos(cell, kind, w, l, ng, left, y)
        upper = place_mos(cell, kind, w, l, ng, left, y + unit + ROW_GAP)
        dummies = [dummy_pair(kind, unit, l, x, lower.active.bottom, upper.active.bottom)
                   for x in (left - GAP - dummy_w, left + main + GAP)]

        # A gates outside on the upper row, inside on the lower
        fb_pads = [strap(upper, 0, 0, "top"), strap(upper, 3, 3, "top")]
        fb_inner = strap(lower, 1, 2, "top", at=axis - GAP_CONTACT)
        in_pads = [strap(lower, 0, 0, "bottom"), strap(lower, 3, 3, "bottom")]
        in_inner = strap(upper, 1, 2, "bottom", at=axis + GAP_CONTACT)
        ys = {}
        for pads, net in ((fb_pads, "FB"), (in_pads, "IN")):
            y_track = pads[0].center().y
            for pad in pads:
                up(centre_x(pad), y_track)
            metal2(y_track, centre_x(pads[0]), centre_x(pads[1]))
            x = axis - GATE if net == "FB" else axis + GATE
            up2(x, y_track)
            ys[net] = [y_track]
        for pad, net, sign in ((fb_inner, "FB", -1), (in_inner, "IN", 1)):
            y_track = pad.center().y
            up(centre_x(pad), y_track)
            metal2(y_track, centre_x(pad), axis + sign * GATE)
            up2(axis + sign * GATE, y_track)
            ys[net].append(y_track)

        # upper row S DA S DB S, lower row turned
        s_level, a_level, b_level = 0.2 * unit, 0.5 * unit, 0.8 * unit
        up_strips, low_strips = strips(upper), strips(lower)
        source_y = [upper.active.bottom + s_level, lower.active.bottom + unit - s_level]
        for row, y_s in zip((up_strips, low_strips), source_y):
            for k in (1, 3):
                up(centre_x(row[k]), y_s)
        ys["A"], ys["B"] = [], []
        for row, y_full, y_stub, full, stub, sign in (
                (up_strips, upper.active.bottom + a_level, upper.active.bottom + b_level, "A", "B", 1),
                (low_strips, lower.active.bottom + unit - a_level, lower.active.bottom + unit - b_level, "B", "A", -1)):
            for k in (0, 4):
                up(centre_x(row[k]), y_full)
            metal2(y_full, centre_x(row[0]), centre_x(row[4]))
            full_x = axis - drain_offset if full == "A" else axis + drain_offset
            up2(full_x, y_full)
            up(centre_x(row[2]), y_stub)
            metal2(y_stub, axis, axis + sign * drain_offset)
            up2(axis + sign * drain_offset, y_stub)
            ys[full].append(y_full)
            ys[stub].append(y_stub)
        return {"lower": lower, "upper": upper, "dummies": dummies, "source_y": source_y, "y": ys}

    # VSS RAIL
    rail = 1.5
    ptap(cell, 0.3, 0.3, width - 0.6, rail)
    vss_rail = rect(cell, "Metal1", (0.0, 0.3, width, 0.3 + rail))
    rect(cell, "Metal2", vss_rail)

    # SINKS XMS1 (A) AND XMS2 (B)
    # row a S A A S B B S under row b S B B S A A S
    w, l, ng = SINK
    unit = finger(SINK)
    main = activ_width(l, ng)
    dummy_w = activ_width(l, 1)
    sink_left = axis - main / 2
    row_a_y = vss_rail.top + 0.6
    row_b_y = row_a_y + unit + ROW_GAP
    row_a = place_mos(cell, "nmosHV", w, l, ng, sink_left, row_a_y)
    row_b = place_mos(cell, "nmosHV", w, l, ng, sink_left, row_b_y)
    sink_dummies = [dummy_pair("nmosHV", unit, l, x, row_a_y, row_b_y)
                    for x in (sink_left - GAP - dummy_w, sink_left + main + GAP)]
    pad_a = contacted_strap(row_a, "top")
    pad_b = contacted_strap(row_b, "bottom")
    rect(cell, "Metal1", (pad_a.left, pad_a.bottom, pad_a.right, pad_b.top))
    vbn_y = (row_a.active.top + row_b.active.bottom) / 2
    up(centre_x(pad_a), vbn_y)

    # tap strip between the sinks and the N pair
    tap_low_y = row_b.active.top + 1.2
    ptap(cell, 0.3, tap_low_y, width - 0.6, 1.0)
    tap_low = rect(cell, "Metal1", (0.3, tap_low_y, width - 0.3, tap_low_y + 1.0))

    for strip in row_a.source:
        to_metal1(strip, vss_rail.top)
    for strip in row_b.source:
        to_metal1(strip, tap_low.bottom)
    for lower, upper in sink_dummies:
        to_metal1(lower.source[0], vss_rail.top)
        to_metal1(lower.drain[0], vss_rail.top)
        to_metal1(upper.source[0], tap_low.bottom)
        to_metal1(upper.drain[0], tap_low.bottom)

    # cascodes XMK1 (BL XB) and XMK2 (GN BR), mirrored, at the right end of row b
    w, l, ng = CASCODE_N
    k1 = place_mos(cell, "nmosHV", w, l, ng, sink_left + main + GAP + dummy_w + 0.6, row_b_y)
    k2 = place_mos(cell, "nmosHV", w, l, ng, k1.active.right + 0.5, row_b_y, mirror=True)
    vcn_pads = [gate_strap(cell, k, "top") for k in (k1, k2)]
    vcn_y = vcn_pads[0].center().y

    # power-down switches of BL BR XB, stacked at the right end of row a
    def switch_stack(kind, x, ys, side):
        devices = [place_mos(cell, kind, SWITCH[0], SWITCH[1], SWITCH[2], x, y - SWITCH[0] / 2)
                   for y in ys]
        pads = [gate_strap(cell, d, side) for d in devices]
        return devices, pads

    bl_a_y, br_a_y, ebb_y = row_a_y + 3.0, row_a_y + 5.5, row_a_y + 1.0
    xb_switch_y = row_a_y + 8.0
    n_switches, n_pads = switch_stack("nmosHV", k1.active.left, [bl_a_y, br_a_y, xb_switch_y], "top")
    ndl, ndr, ndx = n_switches
    spine_x = centre_x(n_pads[0])
    wire(cell, "Metal1", [(spine_x, ebb_y), (spine_x, n_pads[-1].top - 0.08)])
    to_metal1(ndx.source[0], vss_rail.top)   # sources of the whole switch stack

    # sink tracks
    xb_x, gn_x = centre_x(k1.drain[0]), centre_x(k2.drain[0])
    bl_x, br_x = axis - BOTTOM_DRAIN, axis + BOTTOM_DRAIN
    up(centre_x(row_a.drain[0]), bl_a_y)
    up(centre_x(row_a.drain[1]), br_a_y)
    up(centre_x(ndl.drain[0]), bl_a_y)
    up(centre_x(ndr.drain[0]), br_a_y)
    metal2(bl_a_y, centre_x(row_a.drain[0]), centre_x(ndl.drain[0]))
    metal2(br_a_y, br_x, centre_x(ndr.drain[0]))
    up2(bl_x, bl_a_y)
    up2(br_x, br_a_y)
    bl_b_y, br_b_y = row_b_y + 3.0, row_b_y + 5.5
    up(centre_x(row_b.drain[1]), bl_b_y)
    up(centre_x(row_b.drain[0]), br_b_y)
    up(centre_x(k1.source[0]), bl_b_y)
    up(centre_x(k2.source[0]), br_b_y)
    metal2(bl_b_y, bl_x, centre_x(k1.source[0]))
    metal2(br_b_y, centre_x(row_b.drain[0]), centre_x(k2.source[0]))
    up2(bl_x, bl_b_y)
    up2(br_x, br_b_y)

    # XB and GN to the bottom edge
    cascode_y = row_b_y + 8.0
    for x in (xb_x, gn_x):
        up(x, cascode_y, "Metal3")
        metal3(x, 0.0, cascode_y)
    up(centre_x(ndx.drain[0]), xb_switch_y)
    metal2(xb_switch_y, centre_x(ndx.drain[0]), xb_x)
    up2(xb_x, xb_switch_y)

    # N PAIR WITH ITS TAIL
    w, l, ng = TAIL_N
    tail_w = activ_width(l, 1)
    pair_half = activ_width(PAIR_N[1], PAIR_N[2]) / 2 + GAP + activ_width(PAIR_N[1], 1)
    tail_y = tap_low.top + 1.1
    n_y = tail_y + 1.2
    tail_left = place_mos(cell, "nmosHV", w / 2, l, 1, axis - pair_half - 1.5 - tail_w, tail_y)
    tail_right = place_mos(cell, "nmosHV", w / 2, l, 1, axis + pair_half + 1.5, tail_y, mirror=True)
    tail_pads = [gate_strap(cell, t, "bottom") for t in (tail_left, tail_right)]
    vbnt_y = tail_pads[0].center().y
    for t in (tail_left, tail_right):
        to_metal1(t.source[0], tap_low.top)

    npair = pair("nmosHV", PAIR_N, n_y, TOP_DRAIN)
    for lower, upper in npair["dummies"]:
        to_metal1(lower.source[0], tap_low.top)
        to_metal1(lower.drain[0], tap_low.top)
    sn_left, sn_right = centre_x(tail_left.drain[0]), centre_x(tail_right.drain[0])
    for y in npair["source_y"]:
        up(sn_left, y)
        up(sn_right, y)
    metal2(npair["source_y"][0], sn_left, sn_right)
    metal2(npair["source_y"][1], SN_COLUMN, sn_right)
    up2(SN_COLUMN, npair["source_y"][1])

    # tap strip between the N pair and the P well
    n_top = max(npair["upper"].active.top + 0.76, tail_left.active.top)
    tap_high_y = n_top + 0.55
    ptap(cell, 0.3, tap_high_y, width - 0.6, 1.0)
    tap_high = rect(cell, "Metal1", (0.3, tap_high_y, width - 0.3, tap_high_y + 1.0))
    for lower, upper in npair["dummies"]:
        to_metal1(upper.source[0], tap_high.bottom)
        to_metal1(upper.drain[0], tap_high.bottom)

    # P PAIR IN ITS WELL ON SP
    well_sp_bottom = tap_high.top + 0.8
    p_y = well_sp_bottom + 1.0
    ppair = pair("pmosHV", PAIR_P, p_y, BOTTOM_DRAIN)
    p_half = activ_width(PAIR_P[1], PAIR_P[2]) / 2 + GAP + activ_width(PAIR_P[1], 1)
    sp_taps = []
    p_top = ppair["upper"].active.top
    for x in (axis - p_half - 0.6 - 1.0, axis + p_half + 0.6):
        sp_taps.append(ntap(cell, x, p_y, 1.0, p_top - p_y))
    well_sp = rect(cell, "NWell", (sp_taps[0].left - 0.62, well_sp_bottom, sp_taps[1].right + 0.62, p_top + 1.0))
    rect(cell, "pSD", (ppair["dummies"][0][0].active.left - 0.18, p_y - 0.4,
                       ppair["dummies"][1][0].active.right + 0.18, p_top + 0.4))
    for (lower, upper), tap in zip(ppair["dummies"], sp_taps):
        strip = lower.source[0] if tap.left < lower.active.left else lower.drain[0]
        rect(cell, "Metal1", (min(tap.right, strip.left), lower.active.top,
                              max(tap.left, strip.right), upper.active.bottom))
    sp_left, sp_right = centre_x(sp_taps[0]), centre_x(sp_taps[1])
    for y in ppair["source_y"]:
        up(sp_left, y)
        up(sp_right, y)
        metal2(y, sp_left, sp_right)
        up2(axis + SP_COLUMN, y)

    # SP power-down switch in the substrate left of the well
    w, l, ng = SWITCH
    ndp_y = ppair["source_y"][1]
    ndp = place_mos(cell, "nmosHV", w, l, ng, well_sp.left - 0.62 - 1.0 - activ_width(l, ng), ndp_y - w / 2)
    ndp_pad = gate_strap(cell, ndp, "top")
    to_metal1(ndp.source[0], tap_high.top)
    up(centre_x(ndp.drain[0]), ndp_y)
    metal2(ndp_y, centre_x(ndp.drain[0]), sp_left)

    # VDD WELL WITH XMPT
    well_vdd_bottom = well_sp.top + 2.0
    w, l, ng = TAIL_P
    tail_p_y = well_vdd_bottom + 0.8
    tail_p = place_mos(cell, "pmosHV", w, l, ng, axis - activ_width(l, ng) / 2, tail_p_y, mirror=True)
    vbpt_pad = gate_strap(cell, tail_p, "top")
    tail_sp_y, tail_vdd_y = tail_p_y + 2.5, tail_p_y + 6.0
    for strip in tail_p.source:   # outer and middle strips are SP
        up(centre_x(strip), tail_sp_y)
    metal2(tail_sp_y, centre_x(tail_p.source[0]), centre_x(tail_p.source[-1]))
    up2(axis + SP_COLUMN, tail_sp_y)
    vdd_taps = [ntap(cell, tail_p.active.left - 0.8 - 1.0, tail_p_y, 1.0, finger(TAIL_P)),
                ntap(cell, tail_p.active.right + 0.8, tail_p_y, 1.0, finger(TAIL_P))]
    vdd_x = [centre_x(s) for s in tail_p.drain]

    # SN power-down switch, left of XMPT
    w, l, ng = SWITCH
    pdn_y = tail_p_y + 2.0
    pdn = place_mos(cell, "pmosHV", w, l, ng, SN_COLUMN + 0.6, pdn_y - w / 2)
    pdn_pad = gate_strap(cell, pdn, "top")
    up(centre_x(pdn.source[0]), pdn_y)
    metal2(pdn_y, SN_COLUMN, centre_x(pdn.source[0]))
    up2(SN_COLUMN, pdn_y)
    for strip in tail_p.drain:
        up(centre_x(strip), tail_vdd_y)
    metal2(tail_vdd_y, centre_x(pdn.drain[0]), centre_x(vdd_taps[1]))
    for x in (centre_x(pdn.drain[0]), centre_x(vdd_taps[0]), centre_x(vdd_taps[1])):
        up(x, tail_vdd_y)
    rect(cell, "Metal1", (pdn.drain[0].left, pdn.drain[0].bottom, pdn.drain[0].right, tail_vdd_y))

    # MIRROR XMM1 (A) AND XMM2 (B)
    # units A B B A in row 1 over B A A B in row 2
    w, l, ng = MIRROR
    m_unit = finger(MIRROR)
    main = activ_width(l, ng)
    dummy_w = activ_width(l, 1)
    mirror_left = axis - main / 2
    row2_y = tail_p.active.top + 2.6
    row1_y = row2_y + m_unit + ROW_GAP
    row2 = place_mos(cell, "pmosHV", w, l, ng, mirror_left, row2_y)
    row1 = place_mos(cell, "pmosHV", w, l, ng, mirror_left, row1_y)
    mirror_dummies = [dummy_pair("pmosHV", m_unit, l, x, row2_y, row1_y)
                      for x in (mirror_left - GAP - dummy_w, mirror_left + main + GAP)]
    pad2 = contacted_strap(row2, "top")
    pad1 = contacted_strap(row1, "bottom")
    rect(cell, "Metal1", (pad2.left, pad2.bottom, pad2.right, pad1.top))
    xt_y = (row2.active.top + row1.active.bottom) / 2
    up(centre_x(pad2), xt_y)

    # cascodes XMC1 (XT TL XT) and XMC2 (GP TR GP) at the right end of row 2
    w, l, ng = CASCODE_P
    c1 = place_mos(cell, "pmosHV", w, l, ng, mirror_left + main + GAP + dummy_w + 0.6, row2_y, mirror=True)
    c2 = place_mos(cell, "pmosHV", w, l, ng, c1.active.right + 0.5, row2_y, mirror=True)
    vcp_pads = [gate_strap(cell, c, "bottom") for c in (c1, c2)]
    vcp_y = vcp_pads[0].center().y

    # power-down switches of XT TL TR, stacked at the right end of row 1
    tl1_y, tr1_y, xt_switch_y = row1_y + 4.0, row1_y + 6.5, row1_y + 1.5
    p_switches, p_pads = switch_stack("pmosHV", c1.active.left, [xt_switch_y, tl1_y, tr1_y], "top")
    pdx, pdl, pdr = p_switches
    eb_y = row1.active.top + 0.6
    p_spine_x = centre_x(p_pads[0])
    wire(cell, "Metal1", [(p_spine_x, p_pads[0].bottom + 0.08), (p_spine_x, eb_y)])

    # supply rail on top
    vdd_rail_y = eb_y + 0.6
    well_vdd = pya.DBox(mirror_dummies[0][0].active.left - 0.62 - 0.4, well_vdd_bottom,
                        width - 0.3, vdd_rail_y + rail + 0.62)
    height = well_vdd.top
    ntap(cell, well_vdd.left + 0.62, vdd_rail_y, well_vdd.width() - 1.24, rail)
    vdd_rail = rect(cell, "Metal1", (0.0, vdd_rail_y, width, vdd_rail_y + rail))
    rect(cell, "Metal2", vdd_rail)
    rect(cell, "NWell", well_vdd)
    rect(cell, "ThickGateOx", (0.0, 0.0, width, height))

    for strip in row1.source:
        to_metal1(strip, vdd_rail.bottom)
    for lower, upper in mirror_dummies:
        to_metal1(upper.source[0], vdd_rail.bottom)
        to_metal1(upper.drain[0], vdd_rail.bottom)
    to_metal1(pdx.source[0], vdd_rail.bottom)   # sources of the whole switch stack

    # mirror tracks
    tl_x, tr_x = axis - TOP_DRAIN, axis + TOP_DRAIN
    vdd2_y, tl2_y, tr2_y, out_y = row2_y + 1.5, row2_y + 4.0, row2_y + 6.5, row2_y + 8.5
    strips1, strips2 = strips(row1), strips(row2)
    for k in (1, 7):
        up(centre_x(strips1[k]), tl1_y)
        up(centre_x(strips2[k]), tr2_y)
    for k in (3, 5):
        up(centre_x(strips1[k]), tr1_y)
        up(centre_x(strips2[k]), tl2_y)
    metal2(tl1_y, centre_x(strips1[1]), centre_x(pdl.drain[0]))
    metal2(tr1_y, centre_x(strips1[1]), centre_x(pdr.drain[0]))
    up(centre_x(pdl.drain[0]), tl1_y)
    up(centre_x(pdr.drain[0]), tr1_y)
    metal2(tl2_y, centre_x(strips2[1]), centre_x(c1.drain[0]))
    metal2(tr2_y, centre_x(strips2[1]), centre_x(c2.drain[0]))
    up(centre_x(c1.drain[0]), tl2_y)
    up(centre_x(c2.drain[0]), tr2_y)
    for strip in row2.source:
        up(centre_x(strip), vdd2_y)
    for lower, upper in mirror_dummies:
        up(centre_x(lower.source[0]), vdd2_y)
        up(centre_x(lower.drain[0]), vdd2_y)
    metal2(vdd2_y, centre_x(mirror_dummies[0][0].source[0]), centre_x(mirror_dummies[1][0].drain[0]))
    for y in (tl1_y, tl2_y):
        up2(tl_x, y)
    for y in (tr1_y, tr2_y):
        up2(tr_x, y)

    # XT and GP to the top edge
    xt_x = (c1.source[0].right + c1.drain[0].left) / 2
    gp_x = (c2.source[0].right + c2.drain[0].left) / 2
    for c, x in ((c1, xt_x), (c2, gp_x)):
        for strip in c.source:
            up(centre_x(strip), out_y)
        metal2(out_y, centre_x(c.source[0]), centre_x(c.source[-1]))
        up2(x, out_y)
        metal3(x, out_y, height)
    metal2(xt_y, axis - GATE - 0.5, xt_x)   # crosses the columns of both sides alike
    up2(xt_x, xt_y)
    up(centre_x(pdx.drain[0]), xt_switch_y)
    metal2(xt_switch_y, centre_x(pdx.drain[0]), xt_x - 0.4)   # long enough for the Metal2 area rule
    up2(xt_x, xt_switch_y)

    # VDD columns from XMPT and row 2 up to the rail
    vdd_top = vdd_rail.center().y
    for x in vdd_x:
        up2(x, tail_vdd_y)
        up2(x, vdd2_y)
        up2(x, vdd_top)
        metal3(x, tail_vdd_y, vdd_top)

    # COLUMNS OF THE PAIRS
    n_levels, p_levels = npair["y"], ppair["y"]
    gate_low = min(n_levels["FB"] + n_levels["IN"])
    metal3(axis - GATE, gate_low, height)
    metal3(axis + GATE, gate_low, height)
    low = min(n_levels["A"] + n_levels["B"])
    metal3(tl_x, low, max(tl1_y, tr1_y))
    metal3(tr_x, low, max(tl1_y, tr1_y))
    metal3(bl_x, min(bl_a_y, br_a_y), max(p_levels["A"] + p_levels["B"]))
    metal3(br_x, min(bl_a_y, br_a_y), max(p_levels["A"] + p_levels["B"]))
    metal3(axis + SP_COLUMN, min(ppair["source_y"]), tail_sp_y)
    metal3(SN_COLUMN, npair["source_y"][1], pdn_y)

    # BIAS AND ENABLE LINES FROM THE LEFT
    vbn_x, vcn_x, vbnt_x, ebb_x = LEFT_PINS
    vcp_x, vbpt_x, eb_x = LEFT_PINS[:3]
    metal3(vbn_x, 0.0, vbn_y)
    up2(vbn_x, vbn_y)
    metal2(vbn_y, vbn_x, centre_x(pad_a))
    metal3(vcn_x, 0.0, vcn_y)
    up2(vcn_x, vcn_y)
    metal2(vcn_y, vcn_x, centre_x(vcn_pads[1]))
    for pad in vcn_pads:
        up(centre_x(pad), vcn_y)
    metal3(vbnt_x, 0.0, vbnt_y)
    up2(vbnt_x, vbnt_y)
    metal2(vbnt_y, vbnt_x, centre_x(tail_pads[1]))
    for pad in tail_pads:
        up(centre_x(pad), vbnt_y)
    ndp_gate_y = ndp_pad.center().y
    metal3(ebb_x, 0.0, ndp_gate_y)
    for y in (ebb_y, ndp_gate_y):
        up2(ebb_x, y)
    metal2(ebb_y, ebb_x, spine_x)
    up(spine_x, ebb_y)
    up(centre_x(ndp_pad), ndp_gate_y)
    metal2(ndp_gate_y, ebb_x, centre_x(ndp_pad))

    metal3(vcp_x, vcp_y, height)
    up2(vcp_x, vcp_y)
    metal2(vcp_y, vcp_x, centre_x(vcp_pads[1]))
    for pad in vcp_pads:
        up(centre_x(pad), vcp_y)
    vbpt_y = vbpt_pad.center().y
    metal3(vbpt_x, vbpt_y, height)
    up2(vbpt_x, vbpt_y)
    metal2(vbpt_y, vbpt_x, axis + GATE + 0.5)
    up(centre_x(vbpt_pad), vbpt_y)
    pdn_gate_y = pdn_pad.center().y
    metal3(eb_x, pdn_gate_y, height)
    for y in (eb_y, pdn_gate_y):
        up2(eb_x, y)
    metal2(eb_y, eb_x, p_spine_x)
    up(p_spine_x, eb_y)
    up(centre_x(pdn_pad), pdn_gate_y)
    metal2(pdn_gate_y, eb_x, centre_x(pdn_pad))

    # IMPLANTS AND RAIL VIAS
    groups = [[row1, row2, c1, c2] + [d for stack in mirror_dummies for d in stack] + p_switches,
              [tail_p], [pdn]]
    for group in groups:
        hull = pya.DBox()
        for mos in group:
            hull += mos.active
        rect(cell, "pSD", (hull.left - 0.18, hull.bottom - 0.4, hull.right + 0.18, hull.top + 0.4))
    for x in [2.0 + 5.0 * k for k in range(int((width - 3.0) / 5.0) + 1)]:
        via(cell, x, vss_rail.center().y, "Metal1", "Metal2", cuts=(4, 3))
        via(cell, x, vdd_rail.center().y, "Metal1", "Metal2", cuts=(4, 3))

    # PORTS
    port(cell, "Metal1", vdd_rail, "VDD")
    port(cell, "Metal1", vss_rail, "VSS")
    for name, x, top in (("VCP", vcp_x, True), ("VBPT", vbpt_x, True), ("EB", eb_x, True),
                         ("FB", axis - GATE, True), ("IN", axis + GATE, True),
                         ("XT", xt_x, True), ("GP", gp_x, True),
                         ("VBN", vbn_x, False), ("VCN", vcn_x, False), ("VBNT", vbnt_x, False),
                         ("EBB", ebb_x, False), ("XB", xb_x, False), ("GN", gn_x, False)):
        pins_label(name, x, top)
    return cell


# DRAW ISHP_DRIVER
#
# The class-AB control and the output stage share one cell under the two Miller capacitors. PMOS fill
# the top below the VDD and VDDO rails, NMOS the bottom above the VSS and VSSO rails, and the Miller
# resistors sit in the middle where the capacitor plates come out. Metal2 tracks run from the devices
# to a Metal3 bus along the left edge, whose columns end as the signal pins.

def draw_ishp_driver(layout):
    cell = layout.create_cell("ishp_driver")

    # Device sizes, (w, l) or (w, l, ng) as drawn
    P_OUT = (120.0, 1.0, 12)       # XMP
    N_OUT = (30.0, 1.0, 12)        # XMN, drawn as two halves around XMRN
    P_REPLICA = (10.0, 1.0)        # XMRP, one XMP finger
    N_REPLICA = (2.5, 1.0)         # XMRN, one XMN finger
    P_UNIT = (3.0, 1.0)            # fingers of XMRAP (2), XMFP (3), XMAP (3)
    N_UNIT = (1.0, 1.0)            # fingers of XMRAN (2), XMFN (3), XMAN (3)
    P_SOURCE = (19.0, 4.0, 2)      # XMSP
    N_SOURCE = (9.5, 8.0, 1)       # XMSN
    SWITCH = (1.0, 0.5)
    WIDE = (2.0, 0.5)              # XMCP, XMR1, XMR2, XMIP
    RZ = (1.0, 13.0)               # XRZP, XRZN
    CC = (57.7, 57.7)              # XCCP, XCCN

    # Outline, rails and rows
    width, height = 66.4, 122.0
    rail, rail_gap = 2.0, 0.4
    pitch = 0.45                   # Metal2 tracks
    gap = 0.6                      # between device islands
    left = 14.02                   # first Activ of every row
    middle = height / 2
    mim_gap = 4.0                  # between the two MIMs, room for the plate exits
    exits = (16.0, 20.0)           # x of the XCCP and XCCN plate exits, apart by TopMetal1 spacing
    out_width = 12.0               # OUT band through the right edge, Metal3
    bridge = 3.0                   # Metal5 bridge between the capacitor plates

    p_top = height - 2 * rail - rail_gap - 2.4   # source side of the PMOS row
    n_top = 2 * rail + rail_gap + 5.1            # gate side of the NMOS row
    p2_top = p_top - 15.2                        # PMOS bias, switches and logic
    n2_bottom = n_top + 6.8                      # NMOS bias, switches and logic

    links = {}

    def span(l, ng=1):  # Activ width of a PCell
        return ng * (l + 0.38) + 0.3

    def link(net, y, x, start):  # Metal1 stub from (x, start) to the Metal2 track of net at y
        if abs(start - y) > GRID:
            wire(cell, "Metal1", [(x, start), (x, y)])
        via(cell, x, y, "Metal1", "Metal2")
        links.setdefault((net, round(y, 3)), []).append(x)

    def gate_end(mos):
        pad = mos.gate
        return pad.center().x, pad.bottom if mos.gate_side == "bottom" else pad.top

    def bottom_end(strip):
        return strip.center().x, strip.bottom

    def top_end(strip):
        return strip.center().x, strip.top

    def extend(strip, y):
        return rect(cell, "Metal1", (strip.left, min(y, strip.bottom), strip.right, max(y, strip.top)))

    def join_gate(mos, strips):  # Metal1 jog from the gate pad to strips, on the gate side
        pad = mos.gate
        low, high = (pad.bottom, pad.bottom + 0.26) if mos.gate_side == "bottom" else (pad.top - 0.26, pad.top)
        for strip in strips:
            extend(strip, low if mos.gate_side == "bottom" else high)
        xs = [s.left for s in strips] + [s.right for s in strips] + [pad.left, pad.right]
        rect(cell, "Metal1", (min(xs), low, max(xs), high))

    def device(kind, size, x, y, hanging, gate_side):  # hanging: y is the top of the Activ
        w, l = size[0], size[1]
        ng = size[2] if len(size) > 2 else 1
        mos = place_mos(cell, kind, w, l, ng, x, y - w / ng if hanging else y)
        gate_strap(cell, mos, gate_side)
        return mos


    def small_row(kind, devices, y, hanging, gate_side, rail, tracks, end):  # rail: (net, tap y)
        x, placed = left, []
        for name, size, source, gate, drain in devices:
            mos = device(kind, size, x, y, hanging, gate_side)
            for strip in mos.source:
                if source == rail[0]:
                    extend(strip, rail[1])
                else:
                    link(source, tracks[source], *end(strip))
            for strip in mos.drain:
                link(drain, tracks[drain], *end(strip))
            link(gate, tracks[gate], *gate_end(mos))
            placed.append(mos)
            x = mos.active.right + gap
        return placed
    def dummy(mos):  # gate, source and drain joined, so LVS drops it
        join_gate(mos, [mos.source[0], mos.drain[0]])
        return mos

    # RAILS
    vdd_rail = rect(cell, "Metal1", (0, height - rail, width, height))
    vddo_rail = rect(cell, "Metal1", (0, height - 2 * rail - rail_gap, width, height - rail - rail_gap))
    vsso_rail = rect(cell, "Metal1", (0, rail + rail_gap, width, 2 * rail + rail_gap))
    vss_rail = rect(cell, "Metal1", (0, 0, width, rail))
    for box in (vdd_rail, vddo_rail, vsso_rail, vss_rail):
        rect(cell, "Metal2", box)
    ptap(cell, 0.3, 0.3, width - 0.6, rail - 0.6)

    # PMOS ROW
    # Loop fingers interleaved (A = XMAP, F = XMFP, R = XMRAP) between dummies, then XMRP with a
    # dummy of its own height. XMP, its abutted dummies and the clamp XMCP are in the VDDO well.
    above = {"VDD": p_top + 1.8, "PS": p_top + 1.35, "XT": p_top + 0.9, "GP": p_top + 0.45}
    below = {"VFP": p_top - P_UNIT[0] - 1.3, "XB": p_top - P_UNIT[0] - 1.75,
             "GN": p_top - P_UNIT[0] - 2.2, "FPG": p_top - P_UNIT[0] - 2.65}
    loop = {"A": ("GP", "FPG", "GN"), "F": ("XT", "VFP", "XB"), "R": ("PS", "VFP", "VFP")}
    pattern = "AFRAFRFA"

    vdd_dummies = [dummy(device("pmosHV", P_UNIT, left, p_top, True, "bottom"))]
    x = vdd_dummies[0].active.right + gap
    p_loop = []
    for name in pattern:
        source, gate, drain = loop[name]
        mos = device("pmosHV", P_UNIT, x, p_top, True, "bottom")
        link(source, above[source], *top_end(mos.source[0]))
        if gate == drain:
            join_gate(mos, [mos.drain[0]])
        else:
            link(gate, below[gate], *gate_end(mos))
        link(drain, below[drain], *bottom_end(mos.drain[0]))
        p_loop.append(mos)
        x = mos.active.right + gap
    vdd_dummies.append(dummy(device("pmosHV", P_UNIT, x, p_top, True, "bottom")))
    xmrp = device("pmosHV", P_REPLICA, vdd_dummies[-1].active.right + gap, p_top, True, "bottom")
    join_gate(xmrp, [xmrp.drain[0]])
    link("VDD", above["VDD"], *top_end(xmrp.source[0]))
    link("PS", above["PS"], *top_end(xmrp.drain[0]))
    vdd_dummies.append(dummy(device("pmosHV", P_REPLICA, xmrp.active.right + gap, p_top, True, "bottom")))
    for mos in vdd_dummies:
        link("VDD", above["VDD"], *top_end(mos.source[0]))
    loop_right = vdd_dummies[-1].active.right

    vdd_well = [left - 1.0, p2_top - P_SOURCE[0] / P_SOURCE[2] - 0.62, loop_right + 0.62, height - 0.03]
    finger = P_OUT[0] / P_OUT[2]
    column = span(P_OUT[1]) - 0.3
    xmp = device("pmosHV", P_OUT, vdd_well[2] + 1.8 + 0.62 + column, p_top, True, "bottom")
    vddo_dummies = [dummy(device("pmosHV", (finger, P_OUT[1]), xmp.active.left - column, p_top, True, "bottom")),
                    dummy(device("pmosHV", (finger, P_OUT[1]), xmp.active.right - 0.3, p_top, True, "bottom"))]
    xmcp = device("pmosHV", WIDE, vddo_dummies[1].active.right + gap, p_top, True, "bottom")

    # XMP sources, their dummies and the clamp into the VDDO rail
    for strip in xmp.source + [vddo_dummies[0].source[0], vddo_dummies[1].drain[0], xmcp.source[0]]:
        extend(strip, vddo_rail.bottom)
    vddo_bar = rect(cell, "Metal1", (vddo_dummies[0].source[0].left, p_top + 0.18, xmcp.source[0].right,
                                     vddo_rail.bottom))

    # XMP drains on Metal1 and Metal2, gate and clamp on GP
    out_high = sd_strap(cell, xmp, "drain", "bottom", 2.0)
    rect(cell, "Metal2", out_high)
    gp_y = xmp.gate.center().y
    link("GP", gp_y, xmp.gate.center().x, gp_y)
    link("GP", gp_y, *bottom_end(xmcp.drain[0]))
    link("DRV", out_high.bottom - 0.56, *gate_end(xmcp))

    # PMOS BIAS, SWITCHES AND LOGIC
    # Sources rise to their own tap, and gates and drains drop to the tracks below XMSP.
    p_row = [("XMSP", P_SOURCE, "VDD", "VBP", "VFN"), ("XMPDS", SWITCH, "VDD", "EB", "PS"),
             ("XMPDF", SWITCH, "VDD", "EB", "VFP"), ("XMOFP", SWITCH, "VDD", "DRV", "FPG"),
             ("XMTPP", SWITCH, "FPG", "DRVB", "VFP"), ("XMTNP", SWITCH, "FNG", "DRVB", "VFN"),
             ("XMGP", SWITCH, "VDD", "BG", "BGB"), ("XMR1", WIDE, "VDD", "EDB", "NR"),
             ("XMR2", WIDE, "NR", "BGB", "DRV"), ("XMIP", WIDE, "VDD", "DRV", "DRVB")]
    p_nets = ["VFN", "VBP", "VFP", "PS", "EB", "FPG", "DRVB", "FNG", "DRV", "BGB", "BG", "NR", "EDB"]
    p_tap_y = p2_top + 1.0
    p_low = p2_top - P_SOURCE[0] / P_SOURCE[2] - 1.1
    p_tracks = {net: p_low - k * pitch for k, net in enumerate(p_nets)}
    p_small = small_row("pmosHV", p_row, p2_top, True, "bottom", ("VDD", p_tap_y), p_tracks, bottom_end)

    # NMOS ROW
    # XMRN sits between the two halves of XMN, both with dummies at the ends, and the clamp XMCN
    # follows. The loop fingers (A = XMAN, F = XMFN, R = XMRAN) are interleaved to the left.
    under = {"VSS": n_top - 4.5, "NS": n_top - 4.05, "XB": n_top - 3.6, "GN": n_top - 3.15}
    over = {"VFN": n_top + 1.4, "XT": n_top + 1.85, "GP": n_top + 2.3, "FNG": n_top + 2.75,
            "NS": n_top + 4.2, "DRVB": n_top + 4.65}
    loop = {"A": ("GN", "FNG", "GP"), "F": ("XB", "VFN", "XT"), "R": ("NS", "VFN", "VFN")}

    vss_dummies = [dummy(device("nmosHV", N_UNIT, left, n_top, True, "top"))]
    x = vss_dummies[0].active.right + gap
    for name in pattern:
        source, gate, drain = loop[name]
        mos = device("nmosHV", N_UNIT, x, n_top, True, "top")
        link(source, under[source], *bottom_end(mos.source[0]))
        if gate == drain:
            join_gate(mos, [mos.drain[0]])
        else:
            link(gate, over[gate], *gate_end(mos))
        link(drain, over[drain], *top_end(mos.drain[0]))
        x = mos.active.right + gap
    vss_dummies.append(dummy(device("nmosHV", N_UNIT, x, n_top, True, "top")))
    vss_strap = vss_dummies[-1].drain[0].center().x

    half = (N_OUT[0] / 2, N_OUT[1], N_OUT[2] // 2)
    n_finger = N_OUT[0] / N_OUT[2]
    x = xmcp.active.right - (3 * span(N_OUT[1]) + 2 * span(N_OUT[1], half[2]) + span(SWITCH[1]) + 5 * gap)
    xmn_dummies = [dummy(device("nmosHV", (n_finger, N_OUT[1]), x, n_top, True, "top"))]
    xmn = [device("nmosHV", half, xmn_dummies[0].active.right + gap, n_top, True, "top")]
    xmrn = device("nmosHV", N_REPLICA, xmn[0].active.right + gap, n_top, True, "top")
    xmn.append(device("nmosHV", half, xmrn.active.right + gap, n_top, True, "top"))
    xmn_dummies.append(dummy(device("nmosHV", (n_finger, N_OUT[1]), xmn[1].active.right + gap, n_top, True,
                                    "top")))
    xmcn = device("nmosHV", SWITCH, xmn_dummies[1].active.right + gap, n_top, True, "top")
    for mos in vss_dummies + xmn_dummies:
        link("VSS", under["VSS"], *bottom_end(mos.source[0]))
    link("VSS", under["VSS"], *bottom_end(xmrn.source[0]))
    join_gate(xmrn, [xmrn.drain[0]])
    link("NS", over["NS"], *top_end(xmrn.drain[0]))

    # XMN sources and the clamp into the VSSO rail
    vsso_bars = []
    for mos in xmn:
        for strip in mos.source:
            extend(strip, vsso_rail.top)
        vsso_bars.append(rect(cell, "Metal1", (mos.source[0].left, vsso_rail.top, mos.source[-1].right,
                                               mos.active.bottom - 0.18)))
    extend(xmcn.source[0], vsso_rail.top)

    # XMN drains on Metal1 and Metal2, gates and clamp on GN
    straps = [sd_strap(cell, mos, "drain", "top", 2.0) for mos in xmn]
    out_low = rect(cell, "Metal2", (straps[0].left, straps[0].bottom, straps[1].right, straps[1].top))
    gn_y = xmn[0].gate.center().y
    for mos in xmn:
        link("GN", gn_y, mos.gate.center().x, gn_y)
    link("GN", gn_y, *top_end(xmcn.drain[0]))
    link("DRVB", over["DRVB"], *gate_end(xmcn))

    # NMOS BIAS, SWITCHES AND LOGIC
    # Sources drop to their own tap, and gates and drains rise to the tracks above XMSN.
    n_row = [("XMSN", N_SOURCE, "VSS", "VBN", "VFP"), ("XMNDS", SWITCH, "VSS", "EBB", "NS"),
             ("XMNDF", SWITCH, "VSS", "EBB", "VFN"), ("XMOFN", SWITCH, "VSS", "DRVB", "FNG"),
             ("XMTPN", SWITCH, "FPG", "DRV", "VFP"), ("XMTNN", SWITCH, "FNG", "DRV", "VFN"),
             ("XMGN", SWITCH, "VSS", "BG", "BGB"), ("XMR3", SWITCH, "VSS", "EDB", "DRV"),
             ("XMR4", SWITCH, "VSS", "BGB", "DRV"), ("XMIN", SWITCH, "VSS", "DRV", "DRVB"),
             ("XMR5", SWITCH, "DRV", "EDB", "NR")]
    n_nets = ["VFP", "VBN", "FPG", "DRV", "VFN", "FNG", "DRVB", "EBB", "NS", "BGB", "BG", "EDB", "NR"]
    n_tap_y = n2_bottom - 1.0
    n_high = n2_bottom + N_SOURCE[0] / N_SOURCE[2] + 1.2
    n_tracks = {net: n_high + k * pitch for k, net in enumerate(n_nets)}
    n_small = small_row("nmosHV", n_row, n2_bottom, False, "top", ("VSS", n_tap_y), n_tracks, top_end)

    # TAPS, WELLS, IMPLANT AND THICK OXIDE
    vddo_well = [vddo_dummies[0].active.left - 0.62, p_top - finger - 0.62, xmcp.active.right + 0.62,
                 vddo_rail.bottom + 0.25 + 1.1 + 0.62]
    rect(cell, "NWell", vdd_well)
    rect(cell, "NWell", vddo_well)
    # The nBuLay of ntap1 must stay 2.2 um from a well of another net, so these taps stop 1 um inside
    ntap(cell, vdd_well[0] + 1.0, vdd_rail.bottom + 0.25, vdd_well[2] - vdd_well[0] - 2.0, 1.1)
    ntap(cell, vddo_well[0] + 1.0, vddo_rail.bottom + 0.25, vddo_well[2] - vddo_well[0] - 2.0, 1.1)
    p_tap = ntap(cell, left - 0.3, p_tap_y - 0.5, vdd_well[2] - 1.2 - left + 0.3, 1.0)
    row_right = n_small[-1].active.right
    ptap(cell, left - 0.3, n_tap_y - 0.5, row_right - left + 0.6, 1.0)
    rect(cell, "ThickGateOx", (0, vdd_well[1] - 0.2, width, height))
    rect(cell, "ThickGateOx", (0, 0, width, n_high - 0.3))
    for group in (p_loop + vdd_dummies + [xmrp], vddo_dummies + [xmp, xmcp], p_small):
        cover(cell, "pSD", [mos.active for mos in group], 0.4)

    # SUPPLY STRAPS
    # VDD and VSS cross the VDDO and VSSO rails on Metal3.
    vdd_strap = p_tap.right - 0.3
    via(cell, vdd_strap, p_tap_y, "Metal1", "Metal3", cuts=(1, 2))
    via(cell, vdd_strap, above["VDD"], "Metal2", "Metal3")
    links[("VDD", round(above["VDD"], 3))].append(vdd_strap)
    via(cell, vdd_strap, vdd_rail.center().y, "Metal1", "Metal3", cuts=(1, 3))
    wire(cell, "Metal3", [(vdd_strap, p_tap_y), (vdd_strap, vdd_rail.center().y)], 0.5)
    via(cell, vss_strap, n_tap_y, "Metal1", "Metal3", cuts=(1, 2))
    via(cell, vss_strap, under["VSS"], "Metal2", "Metal3")
    links[("VSS", round(under["VSS"], 3))].append(vss_strap)
    via(cell, vss_strap, vss_rail.center().y, "Metal1", "Metal3", cuts=(1, 3))
    wire(cell, "Metal3", [(vss_strap, n_tap_y), (vss_strap, vss_rail.center().y)], 0.5)

    # OUTPUT SUPPLY BANDS
    # VDDO and VSSO leave on Metal3 bands over the source bars, through the top and bottom edges. Via
    # fields over the bars and rails lift the source current straight into the bands, so the rails
    # carry it only across their own height.
    vddo_band = rect(cell, "Metal3", (vddo_bar.left, vddo_bar.bottom, vddo_bar.right, height))
    via_field(cell, pya.DBox(vddo_bar.left, vddo_bar.bottom, vddo_bar.right, vddo_rail.top), "Metal1", "Metal3")
    vsso_band = rect(cell, "Metal3", (vsso_bars[0].left, 0.0, vsso_bars[-1].right, vsso_bars[0].top))
    via_field(cell, pya.DBox(vsso_band.left, vsso_rail.bottom, vsso_band.right, vsso_rail.top), "Metal1", "Metal3")
    # Metal2 on the bars stops clear of the VSS track that runs under the XMN row
    island_low = under["VSS"] + WIDTH["Metal2"] / 2 + 0.25
    for bar in vsso_bars:
        via_field(cell, pya.DBox(bar.left, island_low, bar.right, bar.top), "Metal1", "Metal3")

    # Metal2 over every rail, tied down every 2 um away from the strap stacks and the via fields
    for box, keep_out in ((vdd_rail, (vdd_strap - 1.0, vdd_strap + 1.0)),
                          (vddo_rail, (vddo_band.left - 0.5, vddo_band.right + 0.5)),
                          (vsso_rail, (vsso_band.left - 0.5, vsso_band.right + 0.5)),
                          (vss_rail, (vss_strap - 1.0, vss_strap + 1.0))):
        for k in range(int((width - 1.0) / 2.0) + 1):
            x = 0.5 + 2.0 * k
            if not keep_out[0] <= x <= keep_out[1]:
                via(cell, x, box.center().y, "Metal1", "Metal2", cuts=(1, 3))

    # MILLER BRANCHES
    # Each top plate leaves its MIM on TopMetal1 into the gap between the MIMs and drops there to the
    # end of its rppd. The resistors point away from the gap, and the two branches mirror each other.
    mim_left = (width - CC[0]) / 2
    top_p, plate_p = cmim(cell, CC[0], CC[1], mim_left, middle + mim_gap / 2)
    top_n, plate_n = cmim(cell, CC[0], CC[1], mim_left, middle - mim_gap / 2 - CC[1])
    for x, plate, rz_y, ends in ((exits[0], top_p, middle + mim_gap / 2, "GP"),
                                 (exits[1], top_n, middle - mim_gap / 2 - RZ[1], "GN")):
        rect(cell, "Metal5", (x - 0.5, middle - 0.5, x + 0.5, middle + 0.5))
        via(cell, x, middle, "Metal5", "TopMetal1")
        if plate.bottom > middle:
            rect(cell, "TopMetal1", (x - 0.82, middle - 0.82, x + 0.82, plate.bottom + 0.1))
        else:
            rect(cell, "TopMetal1", (x - 0.82, plate.top - 0.1, x + 0.82, middle + 0.82))
        via(cell, x, middle, "Metal1", "Metal5")
        low, high = rppd(cell, RZ[0], RZ[1], x - RZ[0] / 2, rz_y)
        near, far = (low, high) if low.bottom > middle else (high, low)
        wire(cell, "Metal1", [(x, middle), (x, near.center().y)], 0.3)
        link(ends, far.center().y, x, far.center().y)

    # OUT
    # One Metal3 trunk covers both drain straps over their whole length, with via fields along them,
    # so a drain strip's current rises where it lands. The trunk joins the capacitor plates through a
    # Metal5 bridge in the gap and leaves through the right edge.
    out_x = xmn[1].drain[1].center().x
    trunk = rect(cell, "Metal3", (min(out_low.left, out_high.left), out_low.bottom,
                                  max(out_low.right, out_high.right), out_high.top))
    for strap in [out_high] + straps:
        via_field(cell, strap, "Metal1", "Metal3")
    out_exit = rect(cell, "Metal3", (trunk.left, middle - out_width / 2, width, middle + out_width / 2))
    rect(cell, "Metal5", (out_x - bridge / 2, plate_n.top - 0.1, out_x + bridge / 2, plate_p.bottom + 0.1))
    via(cell, out_x, middle, "Metal3", "Metal5", cuts=(3, 3))

    # TRACKS AND BUS
    # Metal3 columns at the left edge, pins first. Nets that live in one half share a column.
    columns = ["VBP VBN", "EB EBB", "BG", "EDB", "XT", "XB", "GP", "GN", "VFP", "FPG", "VFN", "FNG", "DRV",
               "DRVB", "BGB", "NR", "PS NS"]
    top_pins = {"VBP", "EB", "BG", "XT", "GP"}
    bottom_pins = {"VBN", "EBB", "EDB", "XB", "GN"}
    bus = {net: 0.55 + 0.75 * k for k, names in enumerate(columns) for net in names.split()}
    for (net, y), xs in sorted(links.items()):
        if net in bus:
            xs = xs + [bus[net]]
            via(cell, bus[net], y, "Metal2", "Metal3")
        wire(cell, "Metal2", [(min(xs), y), (max(xs), y)])
    pins = {}
    for net, x in bus.items():
        ys = [y for (name, y) in links if name == net]
        low, high = min(ys) - 0.145, max(ys) + 0.145
        half_width = 0.15
        if net in top_pins:
            high, half_width = height, 0.25
        if net in bottom_pins:
            low, half_width = 0.0, 0.25
        rect(cell, "Metal3", (x - half_width, low, x + half_width, high))
        if net in top_pins:
            pins[net] = (x - 0.25, height - 1.0, x + 0.25, height)
        if net in bottom_pins:
            pins[net] = (x - 0.25, 0.0, x + 0.25, 1.0)
    pins["ED"] = (bus["VFP"] - 0.25, height - 1.0, bus["VFP"] + 0.25, height)

    # PORTS
    port(cell, "Metal1", vdd_rail, "VDD")
    port(cell, "Metal1", vss_rail, "VSS")
    port(cell, "Metal3", (vddo_band.left, height - 1.0, vddo_band.right, height), "VDDO")
    port(cell, "Metal3", (vsso_band.left, 0.0, vsso_band.right, 1.0), "VSSO")
    for net, box in pins.items():
        port(cell, "Metal3", box, net)
    port(cell, "Metal3", (width - 1.0, out_exit.bottom, width, out_exit.top), "OUT")
    return cell


# DRAW ISHP_CORE
#
# Left to right: the bias with both level shifters stacked above it, the input pairs and the driver,
# VSS rails on one line. Signal pins drop on Metal3 into a channel under all leaves or one over the
# driver, where every net has a Metal4 track, and Metal5 runs between the channels and out of the
# level shifters. The left margin holds the VDDD and VSS spines of the shifters. VDD straps rise on
# Metal3 to a bus along the top edge, and OUT, VDDO and VSSO extend the driver's Metal3 bands to the
# right, top and bottom edges.

def leaf_ports(leaf):  # name -> pin box of every labelled port of a leaf
    layout = leaf.layout()
    ports = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        boxes = [shape.dbox for shape in leaf.shapes(layer(layout, metal, PIN)).each() if shape.is_box()]
        for shape in leaf.shapes(layer(layout, metal, LABEL)).each():
            if shape.is_text():
                spot = pya.DPoint(shape.dtext.x, shape.dtext.y)
                ports[shape.dtext.string] = next(box for box in boxes if box.contains(spot))
    return ports


def draw_ishp_core(layout):
    shifter = draw_ishp_lvlshift(layout)
    bias = draw_ishp_bias(layout)
    inputs = draw_ishp_input(layout)
    driver = draw_ishp_driver(layout)
    cell = layout.create_cell("ishp_core")

    pitch = 0.6                    # Metal4 tracks
    margin = 5.0                   # left of the bias, for the spines
    gap = 2.0                      # bias, input pairs and driver
    stack_gap = 3.0                # bias and shifters, for NBL.c between their buried layers
    spine_vddd, spine_vss = 1.0, 3.0
    low_nets = ["VDDD", "EB", "EBB", "EDB", "VBNT", "VBN", "VCN", "XB", "GN"]
    high_nets = ["VBPT", "VBP", "VCP", "BG", "EB", "ED", "XT", "GP"]
    # VDD straps at these offsets into each leaf miss the leaf's own Metal3
    strap_x = {"bias": 106.5, "input": 9.0, "driver": 25.0}

    low_y = {net: 1.2 + pitch * k for k, net in enumerate(low_nets)}
    base = low_y[low_nets[-1]] + 1.0

    def place(leaf, x, y):
        offset = pya.DVector(x, y)
        cell.insert(pya.DCellInstArray(leaf.cell_index(), pya.DTrans(offset)))
        ports = {name: box.moved(offset) for name, box in leaf_ports(leaf).items()}
        return ports, leaf.dbbox().moved(offset)

    # PLACEMENT
    bias_pins, bias_box = place(bias, margin, base)
    input_pins, input_box = place(inputs, bias_box.right + gap, base)
    driver_pins, driver_box = place(driver, input_box.right + gap, base)
    first, first_box = place(shifter, margin, bias_box.top + stack_gap)       # EN_BIAS
    second, second_box = place(shifter, margin, first_box.top + stack_gap)    # EN_DRIVE

    high_y = {net: driver_box.top + 1.0 + pitch * k for k, net in enumerate(high_nets)}
    height = high_y[high_nets[-1]] + 3.0
    right = driver_box.right + 0.6
    low_x = {net: [] for net in low_nets}
    high_x = {net: [] for net in high_nets}

    # SIGNAL PINS INTO THE CHANNELS
    def drop(pin, net):
        x = pin.center().x
        if pin.center().y > base + 1.0:
            wire(cell, "Metal3", [(x, pin.top), (x, high_y[net])])
            via(cell, x, high_y[net], "Metal3", "Metal4")
            high_x[net].append(x)
        else:
            wire(cell, "Metal3", [(x, pin.bottom), (x, low_y[net])])
            via(cell, x, low_y[net], "Metal3", "Metal4")
            low_x[net].append(x)

    for net in ("EBB", "EB", "VDDD", "VBPT", "VBP", "VCP", "BG"):
        drop(bias_pins[net], net)
    for net in ("VBN", "VCN", "VBNT", "EBB", "XB", "GN", "VCP", "VBPT", "EB", "XT", "GP"):
        drop(input_pins[net], net)
    for net in ("VBN", "EBB", "EDB", "XB", "GN", "VBP", "EB", "BG", "XT", "GP", "ED"):
        drop(driver_pins[net], net)

    # METAL5 RISERS
    # The bias lines for the bottom pins of the input pairs rise one um over the bias and come down on
    # Metal5 across it. The shifter outputs leave their Metal2 tracks on stacks to Metal5.
    def riser(x, y, bottom, low=None, high=None):
        via(cell, x, y, bottom, "Metal5")
        ends = [y]
        for net, tracks, xs in ((low, low_y, low_x), (high, high_y, high_x)):
            if net:
                via(cell, x, tracks[net], "Metal4", "Metal5")
                xs[net].append(x)
                ends.append(tracks[net])
        wire(cell, "Metal5", [(x, min(ends)), (x, max(ends))])

    for net in ("VBNT", "VBN", "VCN"):
        pin = bias_pins[net]
        x = pin.center().x
        wire(cell, "Metal3", [(x, pin.top), (x, pin.top + 1.0)])
        riser(x, pin.top + 1.0, "Metal3", low=net)
    # A stack close to the via pad at a track end would leave a Metal2 notch (M2.b), so the risers
    # stand well inside the tracks.
    riser(first["Y"].left + 1.0, first["Y"].center().y, "Metal2", low="EB", high="EB")
    riser(first["YB"].right - 1.8, first["YB"].center().y, "Metal2", low="EBB")
    riser(second["Y"].left + 2.0, second["Y"].center().y, "Metal2", high="ED")
    riser(second["YB"].right - 0.8, second["YB"].center().y, "Metal2", low="EDB")

    # SHIFTER SUPPLIES
    # VDDD and VSS of both shifters reach spines in the left margin. Each VDD rail drops on Metal1 to the
    # VDD rail below it, which is the bias rail or the tap rail of M11 across the top of the lower shifter.
    vss_rail = bias_pins["VSS"]
    rect(cell, "Metal1", (0.0, vss_rail.bottom, vss_rail.left + 1.0, vss_rail.top))
    vss_port = rect(cell, "Metal2", (0.0, vss_rail.bottom, vss_rail.left + 1.0, vss_rail.top))
    via(cell, spine_vss, vss_rail.center().y, "Metal2", "Metal3", cuts=(2, 3))
    via(cell, spine_vddd, low_y["VDDD"], "Metal3", "Metal4", cuts=(2, 1))
    low_x["VDDD"].append(spine_vddd)
    top_rail = max((shape.dbox for shape in shifter.shapes(layer(layout, "Metal1")).each() if shape.is_box()),
                   key=lambda box: box.top)
    below = [bias_pins["VDD"], top_rail.moved(pya.DVector(first_box.left, first_box.bottom))]
    for pins, rail in zip((first, second), below):
        vddd, vss, vdd = pins["VDDD"], pins["VSS"], pins["VDD"]
        rect(cell, "Metal1", (spine_vddd - 0.5, vddd.bottom, vddd.left + 0.5, vddd.top))
        via(cell, spine_vddd, vddd.center().y, "Metal1", "Metal3", cuts=(1, 2))
        via(cell, vss.center().x, vss.center().y, "Metal1", "Metal2", cuts=(2, 2))
        wire(cell, "Metal2", [(spine_vss, vss.center().y), (vss.center().x, vss.center().y)], 0.5)
        via(cell, spine_vss, vss.center().y, "Metal2", "Metal3", cuts=(2, 1))
        rect(cell, "Metal1", (vdd.left + 1.0, rail.center().y, vdd.left + 3.0, vdd.center().y))
    wire(cell, "Metal3", [(spine_vddd, low_y["VDDD"]), (spine_vddd, second["VDDD"].center().y)], 1.0)
    wire(cell, "Metal3", [(spine_vss, vss_rail.center().y), (spine_vss, second["VSS"].center().y)], 1.0)

    # VSS RAILS BRIDGED ACROSS THE GAPS
    for left, right_rail in ((bias_pins["VSS"], input_pins["VSS"]), (input_pins["VSS"], driver_pins["VSS"])):
        span = (left.right - 0.5, max(left.bottom, right_rail.bottom), right_rail.left + 0.5,
                min(left.top, right_rail.top))
        rect(cell, "Metal1", span)
        rect(cell, "Metal2", span)

    # VDD STRAPS AND BUS
    bus = rect(cell, "Metal2", (bias_box.left + strap_x["bias"] - 1.0, height - 2.0,
                                driver_box.left + strap_x["driver"] + 1.0, height))
    for rail, box, name in ((bias_pins["VDD"], bias_box, "bias"), (input_pins["VDD"], input_box, "input"),
                            (driver_pins["VDD"], driver_box, "driver")):
        x = box.left + strap_x[name]
        wire(cell, "Metal3", [(x, rail.center().y), (x, bus.center().y)], 2.0)
        via(cell, x, rail.center().y, "Metal2", "Metal3", cuts=(4, 3))
        via(cell, x, bus.center().y, "Metal2", "Metal3", cuts=(4, 3))

    # TRACKS
    for tracks, xs in ((low_y, low_x), (high_y, high_x)):
        for net, y in tracks.items():
            wire(cell, "Metal4", [(min(xs[net]), y), (max(xs[net]), y)])

    # MACRO PORTS
    port(cell, "Metal2", vss_port, "VSS")
    port(cell, "Metal2", bus, "VDD")
    out = driver_pins["OUT"]
    rect(cell, "Metal3", (out.left, out.bottom, right, out.top))
    port(cell, "Metal3", (right - 1.0, out.bottom, right, out.top), "OUT")
    vddo = driver_pins["VDDO"]
    rect(cell, "Metal3", (vddo.left, vddo.bottom, vddo.right, height))
    port(cell, "Metal3", (vddo.left, height - 1.0, vddo.right, height), "VDDO")
    vsso = driver_pins["VSSO"]
    rect(cell, "Metal3", (vsso.left, 0.0, vsso.right, vsso.top))
    port(cell, "Metal3", (vsso.left, 0.0, vsso.right, 1.0), "VSSO")
    for net in ("FB", "IN"):
        pin = input_pins[net]
        rect(cell, "Metal3", (pin.left, pin.bottom, pin.right, height))
        port(cell, "Metal3", (pin.left, height - 1.0, pin.right, height), net)
    for net in ("IBIAS", "VDDD", "BIAS_OK"):
        pin = bias_pins[net]
        rect(cell, "Metal3", (pin.left, 0.0, pin.right, pin.top))
        port(cell, "Metal3", (pin.left, 0.0, pin.right, 1.0), net)
    for pins, net in ((first, "EN_BIAS"), (second, "EN_DRIVE")):
        pin = pins["A"]
        rect(cell, "Metal2", (0.0, pin.bottom, pin.left + 0.4, pin.top))
        port(cell, "Metal2", (0.0, pin.bottom, 1.0, pin.top), net)
    return cell


# MAIN

DRAWINGS = {"ishp_lvlshift": draw_ishp_lvlshift, "ishp_bias": draw_ishp_bias, "ishp_input": draw_ishp_input,
            "ishp_driver": draw_ishp_driver, "ishp_core": draw_ishp_core}


def main(name):
    if name not in DRAWINGS:
        raise ValueError(f"no drawing for cell {name}, known: {', '.join(DRAWINGS)}")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = DRAWINGS[name](layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, f"{top.name}.gds"))


if __name__ == "__main__":
    main(globals().get("cell", "ishp_lvlshift"))
