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


# GDS OUT

def write(draw):  # draws a cell in a new layout and writes build/gds/CELL.gds
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, f"{top.name}.gds"))
