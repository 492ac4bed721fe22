import pya

from draw import (GRID, centre, gate_strap, ntap, pcell_boxes, place_mos, port, ptap, rect, sd_strap, um, via, wire,
                  write)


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


if __name__ == "__main__":
    write(draw_ishp_bias)
