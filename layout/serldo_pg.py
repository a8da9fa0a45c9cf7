#!/usr/bin/env python3
"""serldo_pg layout"""

import argparse

from draw import (NWELL_TAP, TAP, TRACK, Drawing, Slot, Wiring, draw_row, drop, extend_pin, place_row, tie,
                  write_gds)

PORT_PITCH = 2500      # met4 port trunks at the top edge, 2.1 um apart
TRUNK_PITCH = 800


def dummy(name, width, length, net, side):
    return Slot(name, width, [length], net, net, net, head=side, dummy=True)


def build():
    d = Drawing("serldo_pg")
    wiring = Wiring(d)
    inner_x0 = NWELL_TAP + TAP
    row_x0 = inner_x0 + 600

    # set out the bias, the mirror, the hold capacitor and the buffer's NMOS, sources down
    n1 = [
        Slot("xmca", 2000, [4000], "armed", "VSS", "VSS", head="R"),
        Slot("xmb", 1000, [4000], "IB", "VSS", "IB", share=True),
        Slot("xmt", 1000, [4000], "IB", "VSS", "tail", head="R"),
        Slot("xm9", 1000, [2000], "o1", "VSS", "o1", share=True),
        Slot("xm10", 1000, [2000], "o1", "VSS", "bad", head="R"),
        Slot("xi1n", 420, [500], "bad", "VSS", "good", head="L"),
        Slot("xi2n", 420, [150], "good", "VSS", "goodb", head="L"),
        Slot("xi3n", 500, [150], "goodb", "VSS", "PG", head="L"),
    ]

    # split the input pair into halves in A B B A, a dummy at each end
    n2 = [
        dummy("dummy_n0", 4000, 4000, "VSS", "L"),
        Slot("xm1a", 4000, [4000], "SENSE", "tail", "d1", head="L"),
        Slot("xm2a", 4000, [4000], "REF", "tail", "d2", share=True),
        Slot("xm2b", 4000, [4000], "REF", "tail", "d2", head="R"),
        Slot("xm1b", 4000, [4000], "SENSE", "tail", "d1", head="R"),
        dummy("dummy_n1", 4000, 4000, "VSS", "R"),
    ]

    # set the diode loads and the cross-coupled loads each between their own dummies
    p1 = [
        dummy("dummy_p0", 1000, 8000, "VIN", "L"),
        Slot("xm3", 1000, [8000], "d1", "d1", "VIN", head="L"),
        Slot("xm4", 1000, [8000], "d2", "d2", "VIN", head="R"),
        dummy("dummy_p1", 1000, 8000, "VIN", "R"),
        dummy("dummy_p2", 1300, 8000, "VIN", "L"),
        Slot("xm5", 1300, [8000], "d1", "d2", "VIN", head="L"),
        Slot("xm6", 1300, [8000], "d2", "d1", "VIN", head="R"),
        dummy("dummy_p3", 1300, 8000, "VIN", "R"),
    ]

    # put the output stage and the hold in lvt, then the hold switch and the buffer's PMOS
    p2 = [
        Slot("xm7", 500, [8000], "d1", "o1", "VIN", head="L"),
        Slot("xm8", 500, [8000], "d2", "bad", "VIN", head="R"),
        Slot("xma1", 420, [2000], "d1", "armed", "VIN", head="L"),
        Slot("xma2", 420, [2000], "d2", "armed", "VIN", head="R"),
        Slot("xmh", 420, [500], "armed", "bad", "VIN", head="L"),
        Slot("xi1p", 420, [500], "bad", "good", "VIN", head="L"),
        Slot("xi2p", 420, [150], "good", "goodb", "VIN", head="L"),
        Slot("xi3p", 1000, [150], "goodb", "PG", "VIN", head="L"),
    ]
    inner_x1 = max(place_row(row, row_x0) for row in (n1, n2, p1, p2)) + 600

    # stack the bias row, a channel and the pair in the NMOS ring
    ring_bottom = TAP
    n1_top = draw_row(d, n1, ring_bottom + 700, "n")
    c1_top = wiring.channel("c1", n1_top + 1100, ["IB", "o1", "armed", "bad", "good", "goodb", "PG", "tail"])
    n2_top = draw_row(d, n2, c1_top + 1100, "n", lvt=True)
    nring = d.ring(inner_x0, ring_bottom, inner_x1, n2_top + 700, "p")
    for slot in n1:
        drop(d, slot.pins["bottom"], nring[1] + 205)
    tie(d, n1[0], "L", reach=inner_x0 - TAP // 2)
    tie(d, n2[0], "L", reach=inner_x0 - TAP // 2)
    tie(d, n2[-1], "R", reach=inner_x1 + TAP // 2)

    # add a channel between the rings for the pair's gates and drains
    # REF's track runs next to the ring, with SENSE between it and the drains, so that the
    # drains' swing couples into VREF as little as the channel allows.
    c2_top = wiring.channel("c2", nring[3] + 600, ["REF", "SENSE", "d1", "d2"])

    # stack the loads, a tap strip, a channel and the output row in the n-well
    well_y0 = c2_top + 1500
    p1_top = draw_row(d, p1, well_y0 + 700, "p", lvt=True)
    strip = (p1_top + 600, p1_top + 600 + TAP)
    c3_top = wiring.channel("c3", strip[1] + 1100, ["d1", "d2", "o1", "bad", "armed", "good", "goodb", "PG"])
    p2_y0 = c3_top + 1100
    p2_top = draw_row(d, p2[:4], p2_y0, "p", lvt=True)
    draw_row(d, p2[4:], p2_y0, "p")
    well = d.ring(inner_x0, well_y0, inner_x1, p2_top + 700, "n")
    d.tap_strip(inner_x0, strip[0], inner_x1, strip[1], "n", reach=(300, 300))
    for slot in p1:
        drop(d, slot.pins["top"], strip[0] + 205)
    for slot in p2:
        drop(d, slot.pins["top"], well[3] - 205)
    tie(d, p1[0], "L", reach=inner_x0 - TAP // 2)
    tie(d, p1[3], "R")
    tie(d, p1[4], "L")
    tie(d, p1[-1], "R", reach=inner_x1 + TAP // 2)

    # wire each pin by a met2 stub to its net's track, the narrow pins first
    short_drains = {"xi2n": True, "xi3n": True, "xi2p": False, "xi3p": False}
    wires = []
    for slot in n1[1:]:
        pin = slot.pins["top"]
        if slot.name in short_drains:
            pin = extend_pin(d, pin, short_drains[slot.name])
        wires.append((pin, "c1", slot.top))
    wires += [(slot.pins["head" + slot.head], "c1", slot.gate) for slot in n1 if slot.head]
    for slot in p2:
        pin = slot.pins["bottom"]
        if slot.name in short_drains:
            pin = extend_pin(d, pin, short_drains[slot.name])
        wires.append((pin, "c3", slot.bottom))
    wires += [(slot.pins["head" + slot.head], "c3", slot.gate) for slot in p2]
    wires += [(slot.pins["bottom"], "c2", slot.bottom) for slot in p1 if not slot.dummy]
    wires += [(slot.pins["head" + slot.head], "c2", slot.gate) for slot in p1 if not slot.dummy]
    wires += [(slot.pins["head" + slot.head], "c2", slot.gate) for slot in n2[1:-1] if slot.head]
    wires += [(slot.pins["top"], "c2", slot.top) for slot in n2[1:-1]]
    wires += [(slot.pins["bottom"], "c1", slot.bottom) for slot in n2[1:-1]]
    for pin, channel, net in wires:
        wiring.stub(pin, channel, net)

    # run the inner trunks on the left, the port trunks on the right
    inner_nets = ["d1", "d2", "o1", "bad", "armed", "good", "goodb"]
    # PG's full swing sits at the far end from REF
    port_nets = ["PG", "IB", "SENSE", "REF"]
    trunk_x = {net: row_x0 + 400 + number * TRUNK_PITCH for number, net in enumerate(inner_nets)}
    port_x0 = inner_x1 - 800 - (len(port_nets) - 1) * PORT_PITCH
    trunk_x.update({net: port_x0 + number * PORT_PITCH for number, net in enumerate(port_nets)})
    assert trunk_x["goodb"] + TRUNK_PITCH <= trunk_x[port_nets[0]], "the trunks overlap"
    trunks = {net: wiring.trunk(net, x) for net, x in trunk_x.items()}
    wiring.draw_tracks()

    # take the port trunks up to the top edge and label them there
    top = round(d.cell.bounding_box()[1][1] * 1000)
    for net in port_nets:
        x = trunk_x[net]
        d.rect("met4", x - TRACK // 2, trunks[net][1], x + TRACK // 2, top)
        d.label("met4", x, top - 500, net)
    d.label("met1", (nring[0] + nring[2]) // 2, nring[1] + 205, "VSS")
    d.label("met1", (well[0] + well[2]) // 2, well[3] - 205, "VIN")
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_pg.")
    parser.add_argument("--out", default="build/gds/serldo_pg.gds")
    args = parser.parse_args()
    write_gds([build()], args.out)


if __name__ == "__main__":
    main()
