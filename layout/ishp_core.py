import pya

from draw import LABEL, PIN, layer, port, rect, via, wire, write
from ishp_bias import draw_ishp_bias
from ishp_driver import draw_ishp_driver
from ishp_input import draw_ishp_input
from ishp_lvlshift import draw_ishp_lvlshift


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


if __name__ == "__main__":
    write(draw_ishp_core)
