import pya

from draw import Mos, gate_strap, ntap, place_mos, port, ptap, rect, via, wire, write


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


if __name__ == "__main__":
    write(draw_ishp_input)
