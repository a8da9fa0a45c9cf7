#!/usr/bin/env python3
"""serldo_trimin layout"""

import argparse

from draw import NWELL_TAP, PITCH, TAP, TRACK, Drawing, Slot, Wiring, draw_row, drop, place_row, write_gds

BITS = 5
WELL_SPACE = 1300      # n-well to n-well of another net, over the kit's 1.27 um
GROUP_GAP = 600        # between the NMOS groups of two bits, for their tracks' ends
TRACK_SPACE = 300      # met3 to met3
BAR = 400              # met1 bars that join the VIN wells and the VOUT wells


def nmos(bit):
    return [
        Slot(f"xni{bit}", 420, [1000], f"TRIM{bit}", "VSS", f"pin_n{bit}", head="L"),
        Slot(f"xn1_{bit}", 1000, [500], f"TRIM{bit}", "VSS", f"A{bit}", head="L"),
        Slot(f"xn2_{bit}", 1000, [500], f"pin_n{bit}", "VSS", f"T{bit}", head="L"),
        Slot(f"xk{bit}", 420, [1000], f"A{bit}", "VSS", f"T{bit}", head="L"),
    ]


def pmos(bit):
    """The bit's PMOS as (well net, slots), VOUT's well first; odd bits mirrored, so that wells are shared."""
    parts = [
        ("VOUT", [Slot(f"xpi{bit}", 420, [1000], f"TRIM{bit}", f"pin_n{bit}", "VOUT")]),
        ("VIN", [Slot(f"xp1_{bit}", 420, [4000], f"T{bit}", f"A{bit}", "VIN"),
                 Slot(f"xp2_{bit}", 420, [4000], f"A{bit}", f"T{bit}", "VIN")]),
    ]
    if bit % 2:
        parts = [(net, slots[::-1]) for net, slots in parts[::-1]]
    return parts


def wells():
    """The PMOS band from the left: runs of slots that share a well, each as [net, slots]."""
    runs = []
    for bit in range(BITS):
        for net, slots in pmos(bit):
            if runs and runs[-1][0] == net:
                runs[-1][1].extend(slots)
            else:
                runs.append([net, list(slots)])

    # turn each gate's contact to the nearer side of its well
    for _, slots in runs:
        for index, slot in enumerate(slots):
            slot.head = "L" if index < (len(slots) + 1) // 2 else "R"
    return runs


def bit_of(slot):
    return int(slot.name[-1])


def check_tracks(wiring):
    """Asserts that tracks which share a height keep the met3 spacing."""
    rows = {}
    for (_, net), (y, x0, x1) in wiring.tracks.items():
        rows.setdefault(y, []).append((x0 - TRACK // 2, x1 + TRACK // 2, net))
    for y, spans in rows.items():
        spans.sort()
        for (_, end, left), (start, _, right) in zip(spans, spans[1:]):
            assert start - end >= TRACK_SPACE, f"tracks {left} and {right} at y = {y} are {start - end} nm apart"


def build():
    d = Drawing("serldo_trimin")
    wiring = Wiring(d)
    inner_x0 = NWELL_TAP + TAP

    # set out the wells of the PMOS band side by side
    runs = wells()
    band = []
    x = inner_x0
    for net, slots in runs:
        right = place_row(slots, x + 600) + 600
        band.append((net, slots, x, right))
        x = right + 2 * (TAP + NWELL_TAP) + WELL_SPACE
    band_x1 = band[-1][3]

    # centre each bit's NMOS under its PMOS, in one row
    columns = []
    groups = []
    end = inner_x0 + 600 - GROUP_GAP
    for bit in range(BITS):
        above = [slot for _, run, _, _ in band for slot in run if bit_of(slot) == bit]
        low = min(slot.x for slot in above)
        high = max(slot.x + slot.width for slot in above)
        slots = nmos(bit)
        width = place_row(slots, 0)
        start = max((low + high) // 2 - width // 2, end + GROUP_GAP)
        start -= start % 5
        end = place_row(slots, start)
        groups.append(slots)
        columns.append((min(low, start), max(high, end)))
    nmos_slots = [slot for group in groups for slot in group]
    inner_x1 = max(band_x1, end + 600)

    # NMOS row in its ring, on VSS
    ring_bottom = TAP
    n_top = draw_row(d, nmos_slots, ring_bottom + 700, "n")
    nring = d.ring(inner_x0, ring_bottom, inner_x1, n_top + 700, "p")
    for slot in nmos_slots:
        drop(d, slot.pins["bottom"], nring[1] + 205)

    # one channel for the NMOS and one for the PMOS, each bit's tracks at the same heights
    nets = ["T", "pin_n", "A", "TRIM"]
    cn_y0 = nring[3] + 600
    cp_y0 = cn_y0 + len(nets) * PITCH
    for bit in range(BITS):
        wiring.channel(f"n{bit}", cn_y0, [f"{net}{bit}" for net in nets])
        cp_top = wiring.channel(f"p{bit}", cp_y0, [f"{net}{bit}" for net in nets])

    # PMOS wells, each in its ring on its own net
    well_y0 = cp_top + 1500
    p_y0 = well_y0 + 700
    p_top = p_y0 + max(slot.height() for _, slots, _, _ in band for slot in slots)
    rings = []
    for net, slots, x0, x1 in band:
        draw_row(d, slots, p_y0, "p")
        ring = d.ring(x0, well_y0, x1, p_top + 700, "n")
        for slot in slots:
            drop(d, slot.pins["top"], ring[3] - 205)
        rings.append((net, ring))

    # join the VOUT wells by a bar under the band, the VIN wells by a bar over it
    vout_y1 = rings[0][1][1] - 350
    vin_y0 = rings[0][1][3] + NWELL_TAP + 200
    vout_x1 = inner_x1 + TAP + NWELL_TAP + 1000
    vout_bar = d.rect("met1", rings[0][1][0], vout_y1 - BAR, vout_x1, vout_y1)
    vin_bar = d.rect("met1", nring[0], vin_y0, nring[2], vin_y0 + BAR)
    for net, ring in rings:
        x0 = ring[0] + 60
        if net == "VOUT":
            d.rect("met1", x0, vout_bar[1], x0 + TAP - 120, ring[1] + 205)
        else:
            d.rect("met1", x0, ring[3] - 205, x0 + TAP - 120, vin_bar[3])

    # wire each pin by a met2 stub to its bit's track, the gates first
    for bit, group in enumerate(groups):
        for slot in group:
            wiring.stub(slot.pins["headL"], f"n{bit}", slot.gate)
            wiring.stub(slot.pins["top"], f"n{bit}", slot.top)
    for _, slots, _, _ in band:
        for slot in slots:
            channel = f"p{bit_of(slot)}"
            wiring.stub(slot.pins["head" + slot.head], channel, slot.gate)
            wiring.stub(slot.pins["bottom"], channel, slot.bottom)

    # join the channels by met4 trunks in the middle of each bit's column
    top = vin_bar[3]
    for bit, (low, high) in enumerate(columns):
        centre = (low + high) // 2
        for number, net in enumerate(nets):
            x = centre + (2 * number - len(nets) + 1) * PITCH // 2
            x -= x % 5
            trunk = wiring.trunk(f"{net}{bit}", x)

            # take TRIM up to the top edge and T down to the bottom edge as ports
            if net == "TRIM":
                d.rect("met4", x - TRACK // 2, trunk[1], x + TRACK // 2, top)
                d.label("met4", x, top - 500, f"TRIM{bit}")
            elif net == "T":
                d.rect("met4", x - TRACK // 2, 0, x + TRACK // 2, trunk[3])
                d.label("met4", x, 500, f"T{bit}")
    check_tracks(wiring)
    wiring.draw_tracks()

    # label the supplies on their ring and bars
    d.label("met1", (nring[0] + nring[2]) // 2, nring[1] + 205, "VSS")
    d.label("met1", vin_bar[2] - 500, (vin_bar[1] + vin_bar[3]) // 2, "VIN")
    d.label("met1", vout_x1 - 500, (vout_bar[1] + vout_bar[3]) // 2, "VOUT")
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_trimin.")
    parser.add_argument("--out", default="build/gds/serldo_trimin.gds")
    args = parser.parse_args()
    cell = build()
    write_gds([cell], args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"serldo_trimin: {x1 - x0:.2f} um by {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
