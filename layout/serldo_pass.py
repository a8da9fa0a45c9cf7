#!/usr/bin/env python3
"""serldo_pass layout"""

import argparse

from draw import (CONTACT_ROW, IMPLANT, SPINE, SPINE_SPACE, TAP, Drawing, draw_resistor_implants, finger_column,
                  resistor_chain, strap, via_grid, write_gds)

# placement
MIM_UNIT = 33000
MIM_GAP = 1000          # between Cc units, on one met3 plate
PLATE_LEFT = 1400       # Cc plate left of its capm, where VOUT and CC meet the edge
ROW_GAP = 2000          # Cc capm to snubber capm, for capm.11 on both plates
SNUB_MIM = 32000
STRAP = 2000            # VIN met3 along the top edge
FINGERS = 16
FINGER_WIDTH = 10000
FINGER_LENGTH = 180
RING_SPACE = 600        # diffusion to its tap ring
SPINE_RING = 500        # spine to the tap ring
UNITS = 16
# Magic's xhrpoly stops 0.16 um short of the drawn body and its device line adds the 0.16 um back,
# so each body is drawn at exactly its share of the 420 um.
UNIT_BODY = 420000 // UNITS
UNIT_PITCH = 1500
FIELD_SPACE = 700       # resistor poly to its n-tap ring, at least 0.525 um by rpm.6
SENSE_GAP = 500         # wide met3 spacing between the VOUT point and the VIN strap


def build():
    d = Drawing("serldo_pass")

    # draw Cc as four units on one VOUT plate, their top plates joined in met4
    origins = [(PLATE_LEFT + column * (MIM_UNIT + MIM_GAP), 200 + row * (MIM_UNIT + MIM_GAP))
               for row in (0, 1) for column in (0, 1)]
    tops = [d.mim(x, y, MIM_UNIT, MIM_UNIT) for x, y in origins]
    cc_x1 = origins[-1][0] + MIM_UNIT
    cc_y1 = origins[-1][1] + MIM_UNIT
    plate = d.rect("met3", 0, 0, cc_x1 + 200, cc_y1 + 200)
    for a, b in ((0, 1), (2, 3)):
        middle = (tops[a][1] + tops[a][3]) // 2
        d.rect("met4", tops[a][2], middle - 1500, tops[b][0], middle + 1500)
    for a, b in ((0, 2), (1, 3)):
        middle = (tops[a][0] + tops[a][2]) // 2
        d.rect("met4", middle - 1500, tops[a][3], middle + 1500, tops[b][1])

    # run VIN along the top edge, over the pass device and the snubber
    snub_y0 = cc_y1 + ROW_GAP
    top = snub_y0 + SNUB_MIM + 200 + STRAP
    vin = d.rect("met3", 0, top - STRAP, plate[2], top)

    # place the pass device top left, its n-well reaching the top edge
    inner_top = top - 180 - TAP
    diff_height = (FINGERS + 1) * CONTACT_ROW + FINGERS * FINGER_LENGTH
    diff_x0 = 180 + TAP + SPINE_RING + SPINE + SPINE_SPACE
    diff_x1 = diff_x0 + FINGER_WIDTH
    diff_y1 = inner_top - RING_SPACE
    diff_y0 = diff_y1 - diff_height
    rows, spines = finger_column(d, diff_x0, diff_y0, FINGER_WIDTH, FINGER_LENGTH, FINGERS)
    edge = SPINE + SPINE_SPACE + SPINE_RING
    pass_ring = d.ring(diff_x0 - edge, diff_y0 - RING_SPACE, diff_x1 + edge, inner_top, "n")

    # strap the sources on the left half and the drains on the right
    middle = (diff_x0 + diff_x1) // 2
    ring_y = pass_ring[3] - TAP // 2
    source = strap(d, rows[0::2], diff_x0 + 200, middle - 300, reach=pass_ring[3])
    drain = strap(d, rows[1::2], middle + 300, diff_x1 - 200)
    d.cuts("via", 150, 320, source[0] + 85, source[2] - 85, ring_y - 75)
    via_grid(d, "via2", source[0], vin[1], source[2], ring_y - 400)

    # take the drains down to the Cc plate in met3, the second VOUT point over the strap
    sense_top = vin[1] - SENSE_GAP
    via_grid(d, "via2", drain[0], drain[1], drain[2], sense_top)
    d.rect("met3", drain[0], plate[3] - 200, drain[2], sense_top)

    # draw the snubber resistor in an n-well ring at VIN, beside the pass device's ring
    field_x0 = pass_ring[2] + 760 + TAP + FIELD_SPACE
    field_top = inner_top - FIELD_SPACE
    field_y0 = field_top - 2 * 2080 - UNIT_BODY
    gate_end, snub_end = resistor_chain(d, field_x0, field_y0, UNITS, UNIT_BODY, UNIT_PITCH)
    field_x1 = field_x0 + (UNITS - 1) * UNIT_PITCH + 690
    draw_resistor_implants(d, field_x0, field_y0, field_x1, field_top, FIELD_SPACE - IMPLANT)
    field_ring = d.ring(field_x0 - FIELD_SPACE, field_y0 - FIELD_SPACE, field_x1 + FIELD_SPACE, inner_top, "n")
    d.rect("nwell", pass_ring[2], pass_ring[1] - 180, field_ring[0], top)
    for x in range(field_ring[0] + 3000, field_ring[2] - 2000, 6000):
        d.via1(x, ring_y)
        d.via2(x, ring_y - 500)
        d.rect("met2", x - 150, ring_y - 500, x + 150, ring_y)

    # put the snubber capacitor over the resistor, its VIN plate joined to the strap
    snub_x0 = pass_ring[2] + 600
    snub_top = d.mim(snub_x0, snub_y0, SNUB_MIM, SNUB_MIM)

    # join GATE from the right spine to the resistor's first unit
    link_y = (gate_end[1] + gate_end[3]) // 2 - 500
    spine_x = (spines[1][0] + spines[1][2]) // 2
    gate_x = (gate_end[0] + gate_end[2]) // 2
    d.via1(spine_x, link_y)
    d.via1(gate_x, link_y)
    d.rect("met2", spine_x - 150, link_y - 160, gate_x + 150, link_y + 160)

    # bring GATE from the left spine to the left edge in met3
    port_y = (diff_y0 + diff_y1) // 2
    spine_x = (spines[0][0] + spines[0][2]) // 2
    d.via1(spine_x, port_y)
    d.via2(600, port_y)
    d.rect("met2", 450, port_y - 185, spine_x + 150, port_y + 185)
    d.rect("met3", 0, port_y - 1500, 1600, port_y + 1500)

    # join the resistor's last unit to the snubber's top plate, right of its plate
    snub_x = (snub_end[0] + snub_end[2]) // 2
    stack_x = snub_x0 + SNUB_MIM + 1700
    d.via1(snub_x, link_y)
    d.via2(stack_x, link_y)
    d.via3(stack_x + 800, link_y)
    d.rect("met2", snub_x - 150, link_y - 160, stack_x + 150, link_y + 160)
    d.rect("met3", stack_x - 200, link_y - 200, stack_x + 1000, link_y + 200)
    d.rect("met4", snub_top[2] - 1000, link_y - 200, stack_x + 1000, link_y + 200)

    # bring CC to the left edge in met4
    cc_port = d.rect("met4", 0, cc_y1 - 7000, tops[2][0] + 200, cc_y1 - 4000)

    # label the ports
    d.label("met3", (vin[0] + vin[2]) // 2, (vin[1] + vin[3]) // 2, "VIN")
    d.label("met3", 800, port_y, "GATE")
    d.label("met3", PLATE_LEFT // 2, plate[1] + 20000, "VOUT")
    d.label("met3", (drain[0] + drain[2]) // 2, (drain[1] + drain[3]) // 2, "VOUT")
    d.label("met4", 500, (cc_port[1] + cc_port[3]) // 2, "CC")
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_pass.")
    parser.add_argument("--out", default="build/gds/serldo_pass.gds")
    args = parser.parse_args()
    write_gds([build()], args.out)


if __name__ == "__main__":
    main()
