from draw import centre, gate_strap, ntap, place_mos, port, ptap, rect, track, via, wire, write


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


if __name__ == "__main__":
    write(draw_ishp_lvlshift)
