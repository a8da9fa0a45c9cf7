#!/usr/bin/env python3
"""serldo_bias layout"""

import argparse

from draw import (NWELL_TAP, TAP, Drawing, Slot, Wiring, draw_resistor, draw_resistor_implants, draw_row, drop, joint,
                  place_row, ring_beside, ring_tap, rise_to_met4, tie, write_gds)


# device slots

def n_unit(name, bottom, top, **options):
    return Slot(name, 2000, [2000], "nbias", bottom, top, **options)


def n_dummy(name, side):
    return Slot(name, 2000, [2000], "VSS", "VSS", "VSS", head=side, dummy=True)


def p_unit(name, bottom, top, **options):
    return Slot(name, 2000, [8000], "pbias", bottom, top, **options)


def p_dummy(name, side):
    return Slot(name, 2000, [8000], "VIN", "VIN", "VIN", head=side, dummy=True)


def build():
    d = Drawing("serldo_bias")
    wiring = Wiring(d)

    # draw the four legs side by side with an end dummy at each side
    units = ["dummy", "xr4", "xr3", "xr2", "xr1", "dummy"]
    unit_pitch = 1000
    head = 2080
    body = 120000
    res_x0 = TAP + 600
    res_y0 = TAP + 600
    res_top = res_y0 + 2 * head + body
    res_x1 = res_x0 + (len(units) - 1) * unit_pitch + 350
    pads = [draw_resistor(d, res_x0 + index * unit_pitch, res_y0, body, width=350) for index in range(len(units))]
    draw_resistor_implants(d, res_x0, res_y0, res_x1, res_top, 600)
    res_ring = d.ring(res_x0 - 600, res_y0 - 600, res_x1 + 600, res_top + 600, "p")

    # place the NMOS rows in a ring that shares the resistors' ring's side
    col_x0 = res_ring[2]
    col_x1 = col_x0 + 14840
    row_x0 = col_x0 + 600
    n1 = [n_dummy("dummy_n1l", "L"), n_unit("xms2a", "VSS", "start", share=True),
          n_unit("xms2b", "VSS", "start", share=True), n_unit("xms2c", "VSS", "start", head="R"),
          n_dummy("dummy_n1r", "R")]
    n2 = [n_dummy("dummy_n2l", "L"), n_unit("xms2d", "start", "VSS", share=True),
          n_unit("xms2e", "start", "VSS", share=True), n_unit("xms2f", "start", "VSS", head="R"),
          n_dummy("dummy_n2r", "R")]
    n3 = [n_dummy("dummy_n3l", "L"), n_unit("xms2g", "VSS", "start", share=True),
          n_unit("xms2h", "VSS", "start", head="R"), n_dummy("dummy_n3r", "R")]

    # surround XM1 with its eight XM2 units, three rows of three
    n4 = [n_dummy("dummy_n4l", "L"), n_unit("xm2a", "rtop", "pbias", share=True),
          n_unit("xm2b", "rtop", "pbias", share=True), n_unit("xm2c", "rtop", "pbias", head="R"),
          n_dummy("dummy_n4r", "R")]
    n5 = [n_dummy("dummy_n5l", "L"), n_unit("xm2d", "pbias", "rtop", share=True),
          n_unit("xm1", "nbias", "VSS", share=True), n_unit("xm2e", "pbias", "rtop", head="R"),
          n_dummy("dummy_n5r", "R")]
    n6 = [n_dummy("dummy_n6l", "L"), n_unit("xm2f", "rtop", "pbias", share=True),
          n_unit("xm2g", "rtop", "pbias", share=True), n_unit("xm2h", "rtop", "pbias", head="R"),
          n_dummy("dummy_n6r", "R")]

    # add the latch NMOS and the capacitor on running
    n7 = [Slot("xms3", 420, [1000], "start", "pbias", "VSS", head="L", share=True),
          Slot("xms5", 420, [1000], "start", "running", "VSS"),
          Slot("xmc2", 1000, [2000], "running", "VSS", "VSS", head="L")]
    for row in (n1, n2, n3, n4, n5, n6, n7):
        place_row(row, row_x0)

    # stack the start-up units, the grid and the latch from the ring's bottom up
    ring_bottom = TAP
    n1_top = draw_row(d, n1, ring_bottom + 700, "n")
    c1_top = wiring.channel("c1", n1_top + 1100, ["start", "nbias"])
    n2_top = draw_row(d, n2, c1_top + 1100, "n")
    strip = (n2_top + 600, n2_top + 600 + TAP)
    n3_top = draw_row(d, n3, strip[1] + 600, "n")
    c2_top = wiring.channel("c2", n3_top + 1100, ["start", "nbias", "rtop"])

    # The grid's rows are spaced evenly about XM1, for the widest channel between them,
    # so that the centroids of XM1 and XM2 coincide in y as well as in x.
    grid_pitch = n4[1].height() + 2 * 1100 + 2 * 800
    n4_y0 = c2_top + 1100
    n4_top = draw_row(d, n4, n4_y0, "n")
    wiring.channel("c3", n4_top + 1100, ["pbias", "nbias"])
    n5_top = draw_row(d, n5, n4_y0 + grid_pitch, "n")
    c4_top = wiring.channel("c4", n5_top + 1100, ["VSS", "rtop", "nbias"])
    n6_top = draw_row(d, n6, n4_y0 + 2 * grid_pitch, "n")
    assert n6_top - n4[1].height() == c4_top + 1100, "the grid's rows are not evenly spaced"
    c5_top = wiring.channel("c5", n6_top + 1100, ["pbias", "start", "running"])
    n7_top = draw_row(d, n7, c5_top + 1100, "n")
    nring = ring_beside(d, col_x0, ring_bottom, col_x1, n7_top + 700, "p")
    d.tap_strip(col_x0, strip[0], col_x1, strip[1], "p", reach=(300, 300))

    # tie sources and dummies to the ring and the strip
    for slot in n1:
        drop(d, slot.pins["bottom"], nring[1] + 205)
    for slot in n2:
        drop(d, slot.pins["top"], strip[0] + 205)
    for slot in n3:
        drop(d, slot.pins["bottom"], strip[0] + 205)
    for slot in n7[:2]:
        drop(d, slot.pins["top"], nring[3] - 205)
    for row in (n1, n2, n3, n4, n5, n6):
        tie(d, row[0], "L", reach=col_x0 - TAP // 2)
        tie(d, row[-1], "R", reach=col_x1 + TAP // 2)
    tie(d, n7[2], "R", reach=col_x1 + TAP // 2)

    # interleave the mirror halves across two rows, A B C over C B A, with the IBPG half at the upper row's end
    well_x0 = res_ring[2] + 1000 + NWELL_TAP + TAP
    well_x1 = well_x0 + 14840
    prow_x0 = well_x0 + 600
    p1 = [p_dummy("dummy_p1l", "L"), p_unit("xm3a", "pbias", "VIN", share=True),
          p_unit("xm4a", "nbias", "VIN", share=True), p_unit("xm5a", "IB", "VIN", head="R"),
          p_dummy("dummy_p1r", "R")]
    p2 = [p_dummy("dummy_p2l", "L"), p_unit("xm5b", "VIN", "IB", share=True),
          p_unit("xm4b", "VIN", "nbias", share=True), p_unit("xm3b", "VIN", "pbias", head="R"),
          p_unit("xm6", "VIN", "IBPG", head="R")]

    # add the capacitor on start, the copy that sets running, the limiter and the switch
    p3 = [Slot("xmc1", 1000, [2000], "start", "VIN", "VIN", head="R"),
          Slot("xms4", 420, [8000], "pbias", "running", "VIN", head="R"),
          Slot("xms6", 420, [20000], "VSS", "limit", "VIN", head="R"),
          Slot("xms1", 420, [1000], "running", "start", "limit", head="R")]
    for row in (p1, p2, p3):
        place_row(row, prow_x0)

    # stack the well's rows on the NMOS ring and run its ring up to the cell's top edge
    # The rows sit at the bottom of the well so that the trunks between the NMOS and the
    # PMOS channels stay short, which keeps start and running off the other nets.
    cm_top = wiring.channel("cm", nring[3] + 600, ["pbias", "nbias", "IB"])
    well_y0 = cm_top + 1500
    p1_y0 = well_y0 + 700
    p1_top = draw_row(d, p1, p1_y0, "p", lvt=True)
    strip1 = (p1_top + 600, p1_top + 600 + TAP)
    p2_top = draw_row(d, p2, strip1[1] + 600, "p", lvt=True)
    cp_top = wiring.channel("cp", p2_top + 1100, ["IB", "nbias", "running", "VSS", "pbias", "start"])
    p3_top = draw_row(d, p3, cp_top + 1100, "p", lvt=True)
    strip2 = (p3_top + 600, p3_top + 600 + TAP)
    well_top = res_ring[3] - TAP
    assert strip2[1] + 600 < well_top, "the well's rows reach above the resistors"
    well = d.ring(well_x0, well_y0, well_x1, well_top, "n")
    for strip in (strip1, strip2):
        d.tap_strip(well_x0, strip[0], well_x1, strip[1], "n", reach=(300, 300))

    for slot in p1:
        drop(d, slot.pins["top"], strip1[0] + 205)
    for slot in p2:
        drop(d, slot.pins["bottom"], strip1[0] + 205)
    for row in (p1, p2):
        tie(d, row[0], "L", reach=well_x0 - TAP // 2)
    tie(d, p1[-1], "R", reach=well_x1 + TAP // 2)
    for slot in p3[1:3]:
        drop(d, slot.pins["top"], strip2[0] + 205)
    tie(d, p3[0], "L", reach=well_x0 - TAP // 2)

    # join the limiter's drain to the switch's source between their columns
    limiter, switch = p3[2], p3[3]
    bar_x0 = limiter.x + limiter.width + 250
    joint(d, limiter.pins["bottom"], switch.pins["top"], bar_x0, bar_x0 + 250)

    # wire each pin by a met2 stub to its net's track in the channel named
    wires = [(slot, "top", "c1") for slot in n1[1:-1]]
    wires += [(slot, "bottom", "c1") for slot in n2[1:-1]]
    wires += [(n1[3], "headR", "c1"), (n2[3], "headR", "c1")]
    wires += [(slot, "top", "c2") for slot in n3[1:-1]]
    wires += [(slot, "bottom", "c2") for slot in n4[1:-1]]
    wires += [(n3[2], "headR", "c2")]
    wires += [(slot, "top", "c3") for slot in n4[1:-1]]
    wires += [(slot, "bottom", "c3") for slot in n5[1:-1]]
    wires += [(n4[3], "headR", "c3"), (n5[3], "headR", "c3")]
    wires += [(slot, "top", "c4") for slot in n5[1:-1]]
    wires += [(slot, "bottom", "c4") for slot in n6[1:-1]]
    wires += [(n6[3], "headR", "c4")]
    wires += [(slot, "top", "c5") for slot in n6[1:-1]]
    wires += [(slot, "bottom", "c5") for slot in n7[:2]]
    wires += [(n7[0], "headL", "c5"), (n7[2], "headL", "c5")]
    wires += [(slot, "bottom", "cm") for slot in p1[1:-1]]
    wires += [(p1[3], "headR", "cm")]
    wires += [(slot, "top", "cp") for slot in p2[1:-1]]
    wires += [(p2[3], "headR", "cp"), (p2[4], "headR", "cp")]
    wires += [(p3[1], "bottom", "cp"), (p3[3], "bottom", "cp")]
    wires += [(slot, "headR", "cp") for slot in p3]
    for slot, pin, channel in wires:
        net = slot.gate if pin.startswith("head") else getattr(slot, pin)
        wiring.stub(slot.pins[pin], channel, net)

    # chain the legs, with rtop at the bottom of XR1 and VSS at the bottom of XR4
    def link(a, b, end):
        pa, pb = pads[a][end], pads[b][end]
        d.rect("met1", pa[0], pa[1] + 400, pb[2], pa[3] - 400)

    bottom_end, top_end = 0, 1
    link(3, 4, top_end)
    link(2, 3, bottom_end)
    link(1, 2, top_end)
    drop(d, pads[1][bottom_end], res_ring[1] + 205)
    for index in (0, len(units) - 1):
        drop(d, pads[index][bottom_end], res_ring[1] + 205)
        drop(d, pads[index][top_end], res_ring[3] - 205)
    wiring.stub(pads[4][bottom_end], "c2", "rtop")

    # bring the ground track of XM1 onto the ring
    ring_tap(d, wiring, "c4", "VSS", col_x1 + TAP // 2)

    # run the trunks over the rows, and IB on a wide trunk at the right edge
    # Keep start beside pbias and running beside VSS, 1.2 um apart: the coupling between the
    # trunks decides how far start rises on a fast supply ramp before the latch resolves.
    trunk_nets = ["running", "VSS", "rtop", "nbias", "pbias", "start"]
    trunk_x = {net: col_x1 - 800 - number * 1200 for number, net in enumerate(trunk_nets)}
    trunks = {net: wiring.trunk(net, trunk_x[net]) for net in trunk_nets}
    ib_x = well[2] + NWELL_TAP - 600
    ib_trunk = wiring.trunk("IB", ib_x)
    ib_box = d.rect("met4", ib_x - 600, ib_trunk[1], ib_x + 600, ib_trunk[3])
    wiring.draw_tracks()

    # take IBPG from the drain of XM6 up to the cell's top edge, between the running and IB trunks
    top = round(d.cell.bounding_box()[1][1] * 1000)
    ibpg_pin = p2[4].pins["top"]
    ibpg_x = (trunks["running"][2] + ib_box[0]) // 2 // 10 * 10
    ibpg_y = (ibpg_pin[1] + ibpg_pin[3]) // 2
    assert ibpg_pin[0] <= ibpg_x - 150 and ibpg_x + 150 <= ibpg_pin[2], "IBPG's via is off the drain of XM6"
    d.via1(ibpg_x, ibpg_y)
    rise_to_met4(d, ibpg_x, ibpg_y, top)

    # label the ports, and start and running for the benches' nodesets
    d.label("met4", ib_x, (ib_box[1] + ib_box[3]) // 2, "IB")
    d.label("met4", ibpg_x, top - 500, "IBPG")
    d.label("met1", (nring[0] + nring[2]) // 2, nring[1] + 205, "VSS")
    d.label("met1", (well[0] + well[2]) // 2, well[3] - 205, "VIN")
    for net in ("start", "running"):
        box = trunks[net]
        d.label("met4", trunk_x[net], (box[1] + box[3]) // 2, net)
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_bias.")
    parser.add_argument("--out", default="build/gds/serldo_bias.gds")
    args = parser.parse_args()
    write_gds([build()], args.out)


if __name__ == "__main__":
    main()
