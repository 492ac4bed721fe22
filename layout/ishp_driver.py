import pya

from draw import (GRID, WIDTH, cmim, cover, gate_strap, ntap, place_mos, port, ptap, rect, rppd, sd_strap, via,
                  via_field, wire, write)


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


if __name__ == "__main__":
    write(draw_ishp_driver)
