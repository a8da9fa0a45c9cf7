#!/usr/bin/env python3
"""serldo_core layout"""

import argparse

from draw import (NWELL_TAP, PITCH, TAP, TRACK, Drawing, Slot, Wiring, draw_resistor, draw_resistor_implants,
                  draw_row, drop, place_row, tie, write_gds)


def n_slot(name, gate, top, **options):
    return Slot(name, 2500, [20000, 20000], gate, "VSS", top, **options)


def build():
    d = Drawing("serldo_core")
    wiring = Wiring(d)

    # divider field: end dummies and the legs interleaved as T B B T
    legs = "DTBBTTBBTTBBTTBBTD"
    unit_pitch = 1500
    head = 2080
    body = 78400
    ring_bottom = 1000
    div_x0 = 1000
    div_y0 = ring_bottom + 600
    div_top = div_y0 + 2 * head + body
    pads = []
    for index in range(len(legs)):
        pads.append(draw_resistor(d, div_x0 + index * unit_pitch, div_y0, body))
    div_x1 = div_x0 + (len(legs) - 1) * unit_pitch + 690
    draw_resistor_implants(d, div_x0, div_y0, div_x1, div_top, 600)
    div_ring = d.ring(div_x0 - 600, div_y0 - 600, div_x1 + 600, div_top + 600, "p")

    # NMOS bank: folding sinks (A, B) and bias units in common centroid about MN0
    col_x0 = div_ring[2] + 1000 + TAP
    bank_left = [
        n_slot("dummy_n0", "VSS", "VSS", head="L", dummy=True),
        n_slot("mn1", "IB", "vbp", head="L", share=True),
        n_slot("ms1a", "IB", "CC", share=True),
        n_slot("ms2a", "IB", "fold", share=True),
        n_slot("ms2b", "IB", "fold", share=True),
        n_slot("mn0", "IB", "IB", head="R"),
    ]
    bank_right = [
        n_slot("ms1b", "IB", "CC", head="L", share=True),
        n_slot("ms1c", "IB", "CC", share=True),
        n_slot("ms2c", "IB", "fold", share=True),
        Slot("mn3", 1250, [20000, 20000], "IB", "VSS", "vbpc", head="R"),
        n_slot("dummy_n1", "VSS", "VSS", head="R", dummy=True),
        Slot("mn2", 500, [20000, 20000], "vbnc", "VSS", "vbnc", head="R"),
    ]
    end_left = place_row(bank_left, col_x0 + 600)
    column_x = end_left + 600
    end_right = place_row(bank_right, column_x + TAP + 600)
    nring_x1 = end_right + 600
    n1_y0 = ring_bottom + 700
    n1_top = draw_row(d, bank_left, n1_y0, "n")
    draw_row(d, bank_right, n1_y0, "n")
    d.tap_strip(column_x, ring_bottom, column_x + TAP, n1_top + 100, "p", reach=(300, 0))
    tie(d, bank_left[0], "L")
    tie(d, bank_right[4], "R")

    # first channel: the bank's drains below, the cascodes and the pair above
    c1_y0 = n1_top + 1100
    c1_top = wiring.channel("c1", c1_y0, ["vbnc", "vbpc", "IB", "vbp", "fold", "CC", "INP", "FB"])

    # cascodes and the hold capacitor
    cascodes = [
        Slot("mn5", 4000, [5000], "hold", "VSS", "VSS", head="R"),
        Slot("mc1", 10000, [1000], "vbnc", "CC", "OUT", head="L", share=True),
        Slot("mc2", 10000, [1000], "vbnc", "fold", "mirror", head="R"),
    ]
    place_row(cascodes, col_x0 + 1000)
    n2_y0 = c1_top + 1100
    n2_top = draw_row(d, cascodes, n2_y0, "n")
    tie(d, cascodes[0], "L", reach=col_x0 - TAP // 2)
    nring = d.ring(col_x0, ring_bottom, nring_x1, n2_top + 700, "p")
    for slot in bank_left + bank_right:
        drop(d, slot.pins["bottom"], ring_bottom - 205)

    # second channel, between the NMOS ring and the PMOS well
    c2_y0 = nring[3] + 600
    c2_top = wiring.channel("c2", c2_y0, ["OUT", "mirror", "vbnc", "hold", "vbp", "tail"])

    # PMOS well: bias mirror, cascodes and hold, cascode mirror
    well_y0 = c2_top + 1500
    p1 = [
        Slot("mp1a", 2000, [10000], "vbp", "tail", "VIN", head="L", share=True),
        Slot("mp0", 2000, [10000], "vbp", "vbp", "VIN", share=True),
        Slot("mp1b", 2000, [10000], "vbp", "tail", "VIN", share=True),
        Slot("mp2", 1000, [10000], "vbp", "vbnc", "VIN", share=True),
        Slot("mp4", 1000, [10000], "vbp", "hold", "VIN", head="R"),
    ]
    p3 = [
        Slot("mpc1", 8000, [4000], "vbpc", "mirror", "pmid1", head="L", share=True),
        Slot("mpc2", 8000, [4000], "vbpc", "OUT", "pmid2", head="R"),
        Slot("mh", 1000, [180], "hold", "OUT", "VIN", head="R"),
        Slot("mk", 420, [2000], "hold", "IB", "VIN", head="R"),
    ]
    p4 = [
        Slot("dummy_p0", 5000, [20000], "VIN", "VIN", "VIN", head="L", dummy=True),
        Slot("mm1a", 5000, [20000], "mirror", "pmid1", "VIN", head="L", share=True),
        Slot("mm2a", 5000, [20000], "mirror", "pmid2", "VIN", share=True),
        Slot("mm2b", 5000, [20000], "mirror", "pmid2", "VIN", share=True),
        Slot("mm1b", 5000, [20000], "mirror", "pmid1", "VIN", head="R"),
        Slot("dummy_p1", 5000, [20000], "VIN", "VIN", "VIN", head="R", dummy=True),
        Slot("mp3a", 800, [20000], "vbpc", "mp3_mid", "VIN", head="L", share=True),
        Slot("mp3b", 800, [20000], "vbpc", "mp3_mid", "vbpc", head="R"),
    ]
    well_x1 = max(place_row(row, col_x0 + 600) for row in (p1, p3, p4)) + 600
    p1_y0 = well_y0 + 700
    p1_top = draw_row(d, p1, p1_y0, "p")
    strip3 = (p1_top + 600, p1_top + 600 + TAP)
    c3_y0 = strip3[1] + 1100
    c3_top = wiring.channel("c3", c3_y0, ["IB", "OUT", "mirror", "hold", "vbpc"])
    p3_y0 = c3_top + 1100
    p3_top = draw_row(d, p3, p3_y0, "p")
    strip4 = (p3_top + 600, p3_top + 600 + TAP)
    c4_y0 = strip4[1] + 1100
    c4_top = wiring.channel("c4", c4_y0, ["pmid1", "pmid2"])
    p4_y0 = c4_top + 1100
    p4_top = draw_row(d, p4[:6], p4_y0, "p", lvt=True)
    draw_row(d, p4[6:], p4_y0, "p")
    well = d.ring(col_x0, well_y0, well_x1, p4_top + 700, "n")
    for strip in (strip3, strip4):
        d.tap_strip(col_x0, strip[0], well_x1, strip[1], "n", reach=(300, 300))
    for slot in p1:
        drop(d, slot.pins["top"], strip3[0] + 205)
    for slot in p3[2:]:
        drop(d, slot.pins["top"], strip4[0] + 205)
    for slot in p4[:7]:
        drop(d, slot.pins["top"], p4_top + 700 + 205)
    tie(d, p4[0], "L")
    tie(d, p4[5], "R")
    bridge = (p4[6].pins["bottom"], p4[7].pins["bottom"])
    d.rect("met1", bridge[0][0], bridge[0][1], bridge[1][2], bridge[1][3])
    c5_y0 = well[3] + 1000
    wiring.channel("c5", c5_y0, ["mirror", "vbpc"])

    # trunks between the amplifier and the pair
    column_x1 = max(nring[2], well[2])
    trunk_nets = ["IB", "vbp", "vbnc", "vbpc", "OUT", "mirror", "hold", "CC", "fold", "INP", "FB"]
    trunk_x = {net: column_x1 + 1000 + number * PITCH for number, net in enumerate(trunk_nets)}

    # input pair: cross-coupled quad in its own well on the common source
    def pair_slot(name, gate, bottom, top, **options):
        return Slot(name, 4000, [20000], gate, bottom, top, **options)

    q1 = [
        pair_slot("dummy_q0", "tail", "tail", "tail", head="L", dummy=True),
        pair_slot("mip1", "INP", "CC", "tail", head="L"),
        pair_slot("min1", "FB", "fold", "tail", head="R"),
        pair_slot("dummy_q1", "tail", "tail", "tail", head="R", dummy=True),
    ]
    q2 = [
        pair_slot("dummy_q2", "tail", "tail", "tail", head="L", dummy=True),
        pair_slot("min2", "FB", "tail", "fold", head="L"),
        pair_slot("mip2", "INP", "tail", "CC", head="R"),
        pair_slot("dummy_q3", "tail", "tail", "tail", head="R", dummy=True),
    ]
    pair_x0 = trunk_x["FB"] + 1000 + TAP + NWELL_TAP
    pair_x1 = max(place_row(row, pair_x0 + 600) for row in (q1, q2)) + 600
    pair_y0 = c1_top + 1500
    q1_y0 = pair_y0 + 700
    q1_top = draw_row(d, q1, q1_y0, "p", lvt=True)
    strip_q = (q1_top + 600, q1_top + 600 + TAP)
    q2_y0 = strip_q[1] + 600
    q2_top = draw_row(d, q2, q2_y0, "p", lvt=True)
    pair_ring = d.ring(pair_x0, pair_y0, pair_x1, q2_top + 700, "n")
    d.tap_strip(pair_x0, strip_q[0], pair_x1, strip_q[1], "n", reach=(300, 300))
    for slot in q1:
        drop(d, slot.pins["top"], strip_q[0] + 205)
    for slot in q2:
        drop(d, slot.pins["bottom"], strip_q[0] + 205)
    for row in (q1, q2):
        tie(d, row[0], "L")
        tie(d, row[3], "R")
    cp2_y0 = pair_ring[3] + 1000
    wiring.channel("cp2", cp2_y0, ["CC", "fold", "INP", "FB"])

    # wire table: each pin goes by a met2 stub to its net's track in the channel named
    wires = [(slot, "top", "c1") for slot in bank_left[1:] + bank_right[:4] + bank_right[5:]]
    wires += [(bank_left[1], "headL", "c1"), (bank_left[5], "headR", "c1"), (bank_right[0], "headL", "c1"),
              (bank_right[3], "headR", "c1"), (bank_right[5], "headR", "c1")]
    wires += [(cascodes[1], "bottom", "c1"), (cascodes[2], "bottom", "c1"),
              (cascodes[1], "top", "c2"), (cascodes[2], "top", "c2"),
              (cascodes[1], "headL", "c2"), (cascodes[2], "headR", "c2"), (cascodes[0], "headR", "c2")]
    wires += [(slot, "bottom", "c2") for slot in p1]
    wires += [(p1[0], "headL", "c2"), (p1[4], "headR", "c2")]
    wires += [(slot, "bottom", "c3") for slot in p3]
    wires += [(p3[0], "headL", "c3"), (p3[1], "headR", "c3"), (p3[2], "headR", "c3"), (p3[3], "headR", "c3")]
    wires += [(slot, "top", "c4") for slot in p3[:2]]
    wires += [(slot, "bottom", "c4") for slot in p4[1:5]]
    wires += [(p4[1], "headL", "c5"), (p4[4], "headR", "c5"), (p4[6], "headL", "c5"), (p4[7], "headR", "c5"),
              (p4[7], "top", "c5")]
    wires += [(slot, "bottom", "c1") for slot in q1[1:3]]
    wires += [(q1[1], "headL", "c1"), (q1[2], "headR", "c1")]
    wires += [(slot, "top", "cp2") for slot in q2[1:3]]
    wires += [(q2[1], "headL", "cp2"), (q2[2], "headR", "cp2")]
    for slot, pin, channel in wires:
        net = slot.gate if pin.startswith("head") else getattr(slot, pin)
        wiring.stub(slot.pins[pin], channel, net)

    # tail: the bias mirror's drains to the pair's well ring
    tail_x = pair_x0 - TAP // 2
    tail_y = wiring.track_y("c2", "tail")
    d.via1(tail_x, tail_y)
    d.via2(tail_x, tail_y)
    wiring.extend("c2", "tail", tail_x)

    # divider links, top and bottom
    def link_met1(a, b, end):
        pa, pb = pads[a][end], pads[b][end]
        d.rect("met1", pa[0], pa[1] + 400, pb[2], pa[3] - 400)

    def link_met2(a, b, end, level):
        pa, pb = pads[a][end], pads[b][end]
        y = pa[1] + level
        for pad in (pa, pb):
            d.via1((pad[0] + pad[2]) // 2, y)
        d.rect("met2", (pa[0] + pa[2]) // 2 - 150, y - 160, (pb[0] + pb[2]) // 2 + 150, y + 160)

    top_end, bottom_end = 1, 0
    for a, b in ((4, 5), (8, 9), (12, 13)):
        link_met1(a, b, top_end)
    for a, b in ((3, 6), (7, 10), (11, 14)):
        link_met2(a, b, top_end, 1500)
    for a, b in ((2, 3), (6, 7), (10, 11), (14, 15)):
        link_met1(a, b, bottom_end)
    for a, b in ((1, 4), (5, 8), (9, 12), (13, 16)):
        link_met2(a, b, bottom_end, 1000)

    # divider ends: the legs joined at the top, VSS at the bottom leg's end and on the dummies
    link_met2(2, 16, top_end, 500)
    vss_pad = pads[15][top_end]
    d.rect("met1", vss_pad[0], vss_pad[1], vss_pad[2], div_ring[3] - 205)
    for index in (0, len(legs) - 1):
        for pad, ring_y in ((pads[index][bottom_end], div_ring[1] + 205), (pads[index][top_end], div_ring[3] - 205)):
            d.rect("met1", pad[0], min(pad[1], ring_y), pad[2], max(pad[3], ring_y))
    vtop_pad = pads[1][top_end]
    vtop_x = (vtop_pad[0] + vtop_pad[2]) // 2
    d.via1(vtop_x, vtop_pad[1] + 1500)
    d.rect("met2", vtop_x - 150, vtop_pad[1] + 1500, vtop_x + 150, div_ring[3] + 1000)
    d.label("met2", vtop_x, div_ring[3] + 800, "VTOP")

    # FB leaves the divider where the legs meet, in met2 beside its ring, and crosses the amplifier over a row
    fb_end, fb_unit = top_end, 16
    fb_pad = pads[fb_unit][fb_end]
    fb_level = fb_pad[1] + 500
    fb_x = div_ring[2] - TAP // 2
    d.via1((fb_pad[0] + fb_pad[2]) // 2, fb_level)
    d.rect("met2", (fb_pad[0] + fb_pad[2]) // 2, fb_level - 160, fb_x + 150, fb_level + 160)
    fb_y = (wiring.track_y("cp2", "FB") + 1000 + p4_top) // 2
    fb_y -= fb_y % 5
    assert fb_y < p4_top - 1000
    d.rect("met2", fb_x - 150, min(fb_y, fb_level) - 185, fb_x + 150, max(fb_y, fb_level) + 185)
    d.via2(fb_x, fb_y)
    d.rect("met3", fb_x - 200, fb_y - TRACK // 2, trunk_x["FB"] + 200, fb_y + TRACK // 2)

    # grounds joined
    bridge_y = (nring[1] + nring[3]) // 2
    d.rect("met1", div_ring[2] - 300, bridge_y - 1000, nring[0] + 300, bridge_y + 1000)

    # trunks and ports
    port_trunks = {}
    for net in trunk_nets:
        extra = [fb_y] if net == "FB" else []
        port_trunks[net] = wiring.trunk(net, trunk_x[net], extra)
    wiring.draw_tracks()
    for net in ("INP", "FB", "OUT", "CC", "IB"):
        box = port_trunks[net]
        d.label("met4", (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, net)
    d.label("met1", (nring[0] + nring[2]) // 2, nring[1] + 205, "VSS")
    d.label("met1", (well[0] + well[2]) // 2, well[3] - 205, "VIN")
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_core.")
    parser.add_argument("--out", default="build/gds/serldo_core.gds")
    args = parser.parse_args()
    write_gds([build()], args.out)


if __name__ == "__main__":
    main()
