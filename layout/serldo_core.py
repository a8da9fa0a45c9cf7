#!/usr/bin/env python3
"""serldo_core layout"""

import argparse

from draw import (NWELL_TAP, PITCH, STRIP_LENGTH, STRIP_WIDTH, TAP, TRACK, Drawing, Slot, Wiring, draw_resistor,
                  draw_resistor_implants, draw_row, drop, extend_pin, joint, place_row, ring_beside, rise_to_met4,
                  switch_column, tie, via_grid, write_gds)

# pin of each code bit, bit 0 first
TRIM_PINS = ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

# trim string: 32 steps of eight parallel units, in four columns of eight steps side by side
UNIT_LENGTH = 3460
UNIT_WIDTH = 690
UNIT_SPAN = 2 * 2080 + UNIT_LENGTH
UNIT_PITCH = UNIT_WIDTH + 480      # the kit generator's spacing between units
ROW_PITCH = UNIT_SPAN + 520        # and between their ends
STEP_UNITS = 8
ROWS = 8
COLUMNS = 4
STRIPS = COLUMNS * STEP_UNITS + 2  # an end dummy at each end of every row
TAP_OFFSET = 600
FIELD_SPACE = 600      # ring or tap strip to the units or switches inside
LEVEL_PITCH = 2000
INVERTER_PITCH = 4000
CLAMP_MIM = 12000      # the clamp's sense capacitor, square


def n_slot(name, gate, top, **options):
    return Slot(name, 2500, [20000, 20000], gate, "VSS", top, **options)


def connect(d, source, pin):
    """Met2 along y = source's from its via to the pin's contact column, then met1 along the column to the pin."""
    x, y = source
    column = (pin[0] + pin[2]) // 2
    d.rect("met2", min(x, column) - 150, y - 160, max(x, column) + 150, y + 160)
    d.via1(column, y)
    d.rect("met1", pin[0], min(y, pin[1]), pin[2], max(y, pin[3]))


def switch_levels(d, x0, step, taps, gate_top):
    """Tap select levels fed from taps (x, y) in code order, level L at x0 + L * step.

    A level's strip sits midway between its two inputs, the lower code on its left contact.
    Returns the output's via (x, y) and each level's gate pads.
    """
    sources = taps
    gates = []
    level = 0
    while len(sources) > 1:
        pairs = [(sources[2 * number], sources[2 * number + 1]) for number in range(len(sources) // 2)]
        centres = [(low[1] + high[1]) // 2 // 10 * 10 for low, high in pairs]
        strips, pads = switch_column(d, x0 + level * step, centres, gate_top)
        outputs = []
        for (low, high), (left, middle, right), centre in zip(pairs, strips, centres):
            connect(d, low, left)
            connect(d, high, right)
            x = (middle[0] + middle[2]) // 2
            d.via1(x, centre)
            outputs.append((x, centre))
        gates.append(pads)
        sources = outputs
        level += 1
    return sources[0], gates


def band_of(code):
    """Column and band (0 at the top, ROWS at the bottom) of node r<code>.

    Columns run down, up, down, up, so that r8, r16 and r24 are head plates shared by two
    neighbouring columns.
    """
    column = min(code // STEP_UNITS, COLUMNS - 1)
    offset = code - column * STEP_UNITS
    return column, offset if column % 2 == 0 else ROWS - offset


def node_at(column, band):
    """Code of the node where a column meets a band, the inverse of band_of."""
    start = column // 2 * 2 * ROWS
    return start + (band if column % 2 == 0 else 2 * ROWS - band)


def draw_trim(d, wiring, right, ring_bottom):
    """Trim string and tap select in a p-tap ring whose outer right edge is at `right`.

    Returns the vias of the string's two ends (r0, r32) and of FB, and the ring.
    """
    # from the left: select for codes 0 to 15, the string, select for codes 16 to 31 with the last level
    group_widths = (6 * LEVEL_PITCH + STRIP_LENGTH, 7 * LEVEL_PITCH + STRIP_LENGTH)
    field_width = (STRIPS - 1) * UNIT_PITCH + UNIT_WIDTH
    inner_x1 = right - TAP
    inner_x0 = inner_x1 - (6 * FIELD_SPACE + 2 * TAP + field_width + sum(group_widths))
    left_x0 = inner_x0 + FIELD_SPACE
    strip_left = left_x0 + group_widths[0] + FIELD_SPACE
    field_x0 = strip_left + TAP + FIELD_SPACE
    strip_right = field_x0 + field_width + FIELD_SPACE
    right_x0 = strip_right + TAP + FIELD_SPACE

    def left_level(position):
        return left_x0 + position * LEVEL_PITCH

    def right_level(position):
        return right_x0 + position * LEVEL_PITCH

    def row_y(row):
        return ring_bottom + FIELD_SPACE + (ROWS - 1 - row) * ROW_PITCH

    def row_middle(row):
        return row_y(row) + UNIT_SPAN // 2

    # draw the units, rows numbered from the top
    field_y0 = row_y(ROWS - 1)
    field_y1 = row_y(0) + UNIT_SPAN
    units = [[draw_resistor(d, field_x0 + strip * UNIT_PITCH, row_y(row), UNIT_LENGTH) for strip in range(STRIPS)]
             for row in range(ROWS)]
    draw_resistor_implants(d, field_x0, field_y0, field_x0 + field_width, field_y1, FIELD_SPACE)

    def band_pads(band, strip):
        """Met1 pads of one strip's heads that meet at a band: the bottom of the row above, the top of the one below."""
        pads = []
        if band > 0:
            pads.append(units[band - 1][strip][0])
        if band < ROWS:
            pads.append(units[band][strip][1])
        return pads

    def plate(band, first, last):
        """Box over the heads of strips first to last at a band."""
        pads = band_pads(band, first) + band_pads(band, last)
        return (min(pad[0] for pad in pads), min(pad[1] for pad in pads),
                max(pad[2] for pad in pads), max(pad[3] for pad in pads))

    def band_y(band):
        box = plate(band, 0, 0)
        return (box[1] + box[3]) // 2 // 10 * 10

    def pad_x(strip):
        pad = units[0][strip][0]
        return (pad[0] + pad[2]) // 2

    # draw the ring, and the tap strips between the string and the select
    inner_y1 = field_y1 + FIELD_SPACE
    gate_top = field_y1
    ring = d.ring(inner_x0, ring_bottom, inner_x1, inner_y1, "p")
    for x in (strip_left, strip_right):
        d.tap_strip(x, ring_bottom, x + TAP, inner_y1, "p", reach=(300, 300))

    # join the heads by node and band: the eight units of a step to each other and to the step below.
    # Where the string turns into the next column, its current crosses a single row of heads, so met2
    # doubles that plate.
    turns = set()
    for band in range(ROWS + 1):
        columns = {}
        for column in range(COLUMNS):
            columns.setdefault(node_at(column, band), []).append(column)
        for code, shared in columns.items():
            box = plate(band, STEP_UNITS * shared[0] + 1, STEP_UNITS * shared[-1] + STEP_UNITS)
            d.rect("met1", *box)
            if len(shared) > 1:
                d.rect("met2", *box)
                via_grid(d, "via", *box)
                turns.add(code)

    # tie the dummies to the tap strips
    for band in range(ROWS + 1):
        for strip, tie_x in ((0, strip_left + TAP // 2), (STRIPS - 1, strip_right + TAP // 2)):
            box = plate(band, strip, strip)
            d.rect("met1", min(tie_x, box[0]), box[1], max(tie_x, box[2]), box[3])

    # taps: each via stands off its plate's middle towards its first switch, so that the taps of two
    # columns on one band pass each other; codes 0 to 15 leave to the left, 16 to 31 to the right
    taps = []
    for code in range(4 * ROWS):
        column, band = band_of(code)
        partner = band_of(code ^ 1)[1]
        sign = -1 if partner > band else 1
        strip = STEP_UNITS * column + (1 if column < 2 else STEP_UNITS)
        tap = (pad_x(strip), band_y(band) + sign * TAP_OFFSET)
        if code not in turns:
            d.via1(*tap)
        taps.append(tap)

    # take the string's ends up to met3
    r0 = taps[0]
    d.via2(*r0)
    r32 = (pad_x(STRIPS - 2), band_y(0) + TAP_OFFSET)
    d.via1(*r32)
    d.via2(*r32)

    # left select: codes 0 to 7 beside the string, 8 to 15 at the far side, level 3 between them
    out_0, gates_0 = switch_levels(d, left_level(6), -LEVEL_PITCH, taps[0:8], gate_top)
    out_1, gates_1 = switch_levels(d, left_level(0), LEVEL_PITCH, taps[8:16], gate_top)
    m3_0, [gates_3a] = switch_levels(d, left_level(3), 0, [out_0, out_1], gate_top)

    # right select: codes 24 to 31 beside the string, 16 to 23 at the far side, then levels 3 and 4
    out_2, gates_2 = switch_levels(d, right_level(6), -LEVEL_PITCH, taps[16:24], gate_top)
    out_3, gates_3 = switch_levels(d, right_level(0), LEVEL_PITCH, taps[24:32], gate_top)
    m3_1, [gates_3b] = switch_levels(d, right_level(3), 0, [out_2, out_3], gate_top)

    # last level near the top, to keep FB short
    last_y = row_middle(0)
    [(left, middle, right_pin)], last_gates = switch_column(d, right_level(7), [last_y], gate_top)
    connect(d, m3_1, right_pin)

    # m3_0 crosses the string in met3 and comes down to the last level from above
    d.via2(*m3_0)
    left_x = (left[0] + left[2]) // 2
    above = last_y + 1500
    d.rect("met3", m3_0[0] - 200, m3_0[1] - 200, left_x + 200, m3_0[1] + 200)
    d.rect("met3", left_x - 200, m3_0[1] - 200, left_x + 200, above + 200)
    d.via2(left_x, above)
    connect(d, (left_x, above), left)
    fb = ((middle[0] + middle[2]) // 2, last_y)
    d.via1(*fb)

    # cover both selects with lvtn
    low_y, high_y = row_middle(ROWS - 1) - STRIP_WIDTH // 2 - 180, last_y + STRIP_WIDTH // 2 + 180
    for x0, width in ((left_x0, group_widths[0]), (right_x0, group_widths[1])):
        d.rect("lvtn", x0 - 180, low_y, x0 + width + 180, high_y)

    # take the gate lines up to the channel: each level takes its lower input on its left gate
    for gates, first in ((gates_0, 0), (gates_1, 0), (gates_2, 0), (gates_3, 0), ([gates_3a], 3), ([gates_3b], 3)):
        for bit, (left_pad, right_pad) in enumerate(gates, start=first):
            wiring.stub(left_pad, "trim", f"trim{bit}_n")
            wiring.stub(right_pad, "trim", f"trim{bit}")
    # the last level's gates are the other way round, so that all pins low select the middle tap
    wiring.stub(last_gates[0], "trim", "trim4")
    wiring.stub(last_gates[1], "trim", "trim4_n")
    return {"r0": r0, "r32": r32, "FB": fb, "ring": ring}


def draw_inverters(d, wiring, x0, y0):
    """Pin inverters: NMOS in a p-tap ring with inner corner (x0, y0), PMOS in a well above them.

    Returns the two rings and the x of each bit's inverter.
    """
    nmos = [Slot(f"xin{bit}", 420, [150], f"trim{bit}", "VSS", f"trim{bit}_n", head="L") for bit in range(5)]
    pmos = [Slot(f"xip{bit}", 420, [150], f"trim{bit}", f"trim{bit}_n", "VIN", head="L") for bit in range(5)]
    for bit in range(5):
        nmos[bit].x = pmos[bit].x = x0 + FIELD_SPACE + 500 + bit * INVERTER_PITCH
    x1 = nmos[-1].x + 420 + 130 + FIELD_SPACE

    # NMOS ring
    n_top = draw_row(d, nmos, y0 + 700, "n")
    n_ring = d.ring(x0, y0, x1, n_top + 700, "p")
    for slot in nmos:
        drop(d, slot.pins["bottom"], y0 - 205)

    # PMOS well, 1 um of p-tap to n-well spacing above the NMOS ring
    well_y0 = n_ring[3] + 1000 + NWELL_TAP + TAP
    p_top = draw_row(d, pmos, well_y0 + 700, "p")
    well = d.ring(x0, well_y0, x1, p_top + 700, "n")
    for slot in pmos:
        drop(d, slot.pins["top"], p_top + 700 + 205)

    # trim channel above the PMOS well, for the inverters and the tap select's gates
    wiring.channel("trim", well[3] + 1500, [name for bit in range(5) for name in (f"trim{bit}_n", f"trim{bit}")])

    # gates and outputs to the channel; an output's via stands off its contact, since a via pad on the
    # contact itself comes within 0.135 um of the other contact across the short gate
    for bit in range(5):
        top = extend_pin(d, nmos[bit].pins["top"], True)
        bottom = extend_pin(d, pmos[bit].pins["bottom"], False)
        for slot in (nmos[bit], pmos[bit]):
            wiring.stub(slot.pins["headL"], "trim", f"trim{bit}")
        wiring.stub(top, "trim", f"trim{bit}_n")
        wiring.stub(bottom, "trim", f"trim{bit}_n")
    return n_ring, well, [slot.x for slot in nmos]


def centre(pin):
    return (pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2


def draw_clamp(d, wiring, nring, amp_well, trunk_x, head_y):
    """Overshoot clamp right of the NMOS bank, below the first channel.

    The PMOS sit in an n-well at the bottom and the NMOS above them, in a p-tap ring that shares
    the bank ring's right side, so that D, TRIP and vbl meet across the gap between the two. The
    sense capacitor sits over the bank's right end, below the bank's gate heads at head_y.
    Returns the capacitor's met3 bottom plate, for VTOP.
    """
    # PMOS: the rest source, the bias diode and the trip source on one lvt gate line, and the pull-up
    lvt = [Slot("xi0", 1000, [20000], "vbl", "VIN", "D", share=True),
           Slot("xmbd", 1000, [20000], "vbl", "VIN", "vbl", share=True),
           Slot("xmt", 5000, [20000], "vbl", "VIN", "TRIP", head="R")]
    xi0, xmbd, xmt = lvt
    xmu = Slot("xmu", 2000, [500], "TRIP", "OUT", "VIN", head="L")
    well_x0 = nring[2] + 1000 + NWELL_TAP + TAP

    # Start the well 0.7 um above the bank ring's inner edge: the macro's VSS rail covers the core's
    # bottom edge in met1, and the well's VIN ring must stay clear of it.
    well_y0 = nring[1] + TAP + 700
    well_x1 = place_row(lvt + [xmu], well_x0 + FIELD_SPACE) + FIELD_SPACE
    p_top = draw_row(d, lvt, well_y0 + 700, "p", lvt=True)

    # Align the pull-up's top with the row's, so that its gate meets TRIP at the drain of XMT.
    draw_row(d, [xmu], p_top - xmu.height(), "p")
    well = d.ring(well_x0, well_y0, well_x1, p_top + 700, "n")
    for slot in lvt:
        drop(d, slot.pins["bottom"], well[1] + 205)
    drop(d, xmu.pins["top"], well[3] - 205)

    # NMOS: the diode and its copy on one gate, and the three bias units in series
    nmos = [Slot("xmd", 1000, [2000], "D", "D", "VSS", head="L", share=True),
            Slot("xmv", 1000, [2000], "D", "TRIP", "VSS"),
            Slot("xmba", 500, [20000], "IB", "vbl", "mb_mid", head="L", share=True),
            Slot("xmbb", 500, [20000], "IB", "mb_low", "mb_mid", share=True),
            Slot("xmbc", 500, [20000], "IB", "mb_low", "VSS")]
    xmd, xmv, xmba, xmbb, xmbc = nmos
    ring_y0 = well[3] + NWELL_TAP + 1000 + TAP
    n_x1 = place_row(nmos, nring[2] + FIELD_SPACE) + FIELD_SPACE
    n_top = draw_row(d, nmos, ring_y0 + 700, "n")
    n_ring = ring_beside(d, nring[2], ring_y0, n_x1, n_top + 700, "p")
    drop(d, xmbc.pins["top"], n_ring[3] - 205)
    d.rect("met1", xmba.pins["top"][0], xmba.pins["top"][1], xmbb.pins["top"][2], xmbb.pins["top"][3])
    d.rect("met1", xmbb.pins["bottom"][0], xmbb.pins["bottom"][1], xmbc.pins["bottom"][2], xmbc.pins["bottom"][3])

    # tie the sources of XMD and XMV to the bank's ring
    sources = xmv.pins["top"]
    d.rect("met1", nring[2] - TAP // 2, sources[1], sources[2], sources[3])

    # tie the well to the amplifier's well, up beside the NMOS ring and along the amplifier well's bottom strip
    strap_x = n_ring[2] + 1000
    d.rect("met1", strap_x, well[3] - TAP, strap_x + 1000, amp_well[1] + TAP)
    d.rect("met1", amp_well[2] - TAP, amp_well[1], strap_x + 1000, amp_well[1] + TAP)

    # D: the diode's gate to its drain, then met2 past the drain of XI0 down to the capacitor's stack
    head = xmd.pins["headL"]
    joint(d, xmd.pins["bottom"], head, head[0], head[2])
    sense_x, sense_y = centre(xmd.pins["bottom"])
    rest_x, rest_y = centre(xi0.pins["top"])
    mim_y1 = head_y - 600
    mim_y0 = mim_y1 - CLAMP_MIM
    stack_y = mim_y1 - 600
    d.via1(sense_x, sense_y)
    d.via1(rest_x, rest_y)
    d.rect("met2", sense_x - 150, stack_y - 185, sense_x + 150, sense_y + 160)
    d.rect("met2", sense_x - 150, rest_y - 160, rest_x + 150, rest_y + 160)
    rise_to_met4(d, sense_x, stack_y, stack_y + 200)

    # draw the capacitor, its top plate reached in met4 from the stack
    mim_x0 = nring[2] - 1000 - CLAMP_MIM
    frame = d.mim(mim_x0, mim_y0, CLAMP_MIM, CLAMP_MIM)
    d.rect("met4", frame[2] - 400, stack_y - 200, sense_x + 200, stack_y + 200)

    # TRIP: the copy's drain to the drain of XMT in met3 across the gap, which vbl crosses in met2
    trip_x, trip_y = centre(xmv.pins["bottom"])
    source_x, source_y = xmt.pins["top"][0] + 150, centre(xmt.pins["top"])[1]
    gap_y = (well[3] + n_ring[1]) // 2
    for x, y in ((trip_x, trip_y), (source_x, source_y)):
        d.via1(x, y)
        d.via2(x, y)
    d.rect("met3", source_x - 200, source_y - 200, source_x + 200, gap_y + 200)
    d.rect("met3", trip_x - 200, gap_y - 200, source_x + 200, gap_y + 200)
    d.rect("met3", trip_x - 200, gap_y - 200, trip_x + 200, trip_y + 200)

    # and on to the pull-up's gate in met1, past the head of XMT
    bar_x0 = xmt.x + xmt.width + 540
    joint(d, xmu.pins["headL"], xmt.pins["top"], bar_x0, bar_x0 + 260)

    # vbl: the diode's drain up to the bias units' and down to the gate line's head
    diode_x, diode_y = centre(xmbd.pins["top"])
    unit_x, unit_y = centre(xmba.pins["bottom"])
    gate_x, gate_y = centre(xmt.pins["headR"])
    for x, y in ((diode_x, diode_y), (unit_x, unit_y), (gate_x, gate_y)):
        d.via1(x, y)
    d.rect("met2", diode_x - 150, gate_y - 160, diode_x + 150, unit_y + 160)
    d.rect("met2", diode_x - 150, unit_y - 160, unit_x + 150, unit_y + 160)
    d.rect("met2", diode_x - 150, gate_y - 160, gate_x + 150, gate_y + 160)

    # IB: the trunk down to the bias units' head
    head_x, ib_y = centre(xmba.pins["headL"])
    d.via1(head_x, ib_y)
    d.via2(head_x, ib_y)
    d.rect("met3", trunk_x["IB"] - 200, ib_y - 200, head_x + 200, ib_y + 200)
    d.via3(trunk_x["IB"], ib_y)
    d.rect("met4", trunk_x["IB"] - TRACK // 2, ib_y - 200, trunk_x["IB"] + TRACK // 2, wiring.track_y("c1", "IB"))

    # OUT: the pull-up's drain up beside the NMOS ring, across under the first channel and up the OUT trunk
    out_x, out_y = centre(xmu.pins["bottom"])
    cross_y = wiring.track_y("c1", "vbnc") - 1200
    d.via1(out_x, out_y)
    d.rect("met2", out_x - 150, out_y - 160, out_x + 150, cross_y + 185)
    d.via2(out_x, cross_y)
    d.rect("met3", trunk_x["OUT"] - 200, cross_y - 200, out_x + 200, cross_y + 200)
    d.via3(trunk_x["OUT"], cross_y)
    d.rect("met4", trunk_x["OUT"] - TRACK // 2, cross_y - 200, trunk_x["OUT"] + TRACK // 2,
           wiring.track_y("c2", "OUT"))
    return (mim_x0 - 200, mim_y0 - 200, mim_x0 + CLAMP_MIM + 200, mim_y1 + 200)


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

    # pin inverters above the divider, clear of the VTOP riser, with their rings on VSS and VIN
    top_end, bottom_end = 1, 0
    vtop_pad = pads[1][top_end]
    vtop_x = (vtop_pad[0] + vtop_pad[2]) // 2
    inverter_x0 = vtop_x + 2055
    inverter_y0 = div_ring[3] + 1000 + TAP
    inverter_ring, inverter_well, inverter_x = draw_inverters(d, wiring, inverter_x0, inverter_y0)
    d.rect("met1", inverter_x0 + 2000, div_ring[3] - 300, inverter_x0 + 3000, inverter_ring[1] + 300)

    # trim string and tap select left of the divider, their ring joined to the divider's
    trim = draw_trim(d, wiring, div_ring[0] - 1000, ring_bottom)
    for y in (ring_bottom + 2000, trim["ring"][3] - 2000):
        d.rect("met1", trim["ring"][2] - 300, y - 500, div_ring[0] + 300, y + 500)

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

    for a, b in ((4, 5), (8, 9), (12, 13)):
        link_met1(a, b, top_end)
    for a, b in ((3, 6), (7, 10), (11, 14)):
        link_met2(a, b, top_end, 1500)
    for a, b in ((2, 3), (6, 7), (10, 11), (14, 15)):
        link_met1(a, b, bottom_end)
    for a, b in ((1, 4), (5, 8), (9, 12), (13, 16)):
        link_met2(a, b, bottom_end, 1000)

    # divider ends: VSS at the bottom leg's end and on the dummies
    vss_pad = pads[15][top_end]
    d.rect("met1", vss_pad[0], vss_pad[1], vss_pad[2], div_ring[3] - 205)
    for index in (0, len(legs) - 1):
        for pad, ring_y in ((pads[index][bottom_end], div_ring[1] + 205), (pads[index][top_end], div_ring[3] - 205)):
            d.rect("met1", pad[0], min(pad[1], ring_y), pad[2], max(pad[3], ring_y))
    d.via1(vtop_x, vtop_pad[1] + 1500)
    d.rect("met2", vtop_x - 150, vtop_pad[1] + 1500, vtop_x + 150, div_ring[3] + 1000)
    d.label("met2", vtop_x, div_ring[3] + 800, "VTOP")

    # trim string between the legs: r0 on the top leg's end, r32 on the bottom leg's start, in met3 over the field.
    # r0 starts left of r32's riser, so it crosses above it.
    for node, unit, level in (("r0", 16, 1700), ("r32", 2, 500)):
        pad = pads[unit][top_end]
        x, y = (pad[0] + pad[2]) // 2, pad[1] + level
        d.via1(x, y)
        d.via2(x, y)
        end_x, end_y = trim[node]
        d.rect("met3", end_x - 200, y - 200, end_x + 200, end_y + 200)
        d.rect("met3", min(end_x, x) - 200, y - 200, max(end_x, x) + 200, y + 200)

    # FB leaves the tap select's last level in met2 across the divider, rises beside its ring and crosses
    # the amplifier over a row
    fb_start, fb_level = trim["FB"]
    fb_x = div_ring[2] - TAP // 2
    d.rect("met2", fb_start - 150, fb_level - 160, fb_x + 150, fb_level + 160)
    fb_y = (wiring.track_y("cp2", "FB") + 1000 + p4_top) // 2
    fb_y -= fb_y % 5
    assert fb_y < p4_top - 1000
    d.rect("met2", fb_x - 150, min(fb_y, fb_level) - 185, fb_x + 150, max(fb_y, fb_level) + 185)
    d.via2(fb_x, fb_y)
    d.rect("met3", fb_x - 200, fb_y - TRACK // 2, trunk_x["FB"] + 200, fb_y + TRACK // 2)

    # inverter well to the amplifier's well, and the trim lines out to the pins
    vin_y = (inverter_well[1] + inverter_well[3]) // 2
    d.rect("met1", inverter_well[2] - 300, vin_y - 500, well[0] + 300, vin_y + 500)
    pin_x = [x + INVERTER_PITCH // 2 for x in inverter_x]
    for bit, x in enumerate(pin_x):
        wiring.extend("trim", f"trim{bit}", x)

    # grounds joined
    bridge_y = (nring[1] + nring[3]) // 2
    d.rect("met1", div_ring[2] - 300, bridge_y - 1000, nring[0] + 300, bridge_y + 1000)

    # overshoot clamp
    plate = draw_clamp(d, wiring, nring, well, trunk_x, (n1_y0 + n1_top) // 2)

    # VTOP to the clamp's capacitor in met3: above the divider's ring, where it clears the r0 and r32 links,
    # down the divider's right side and across the bank
    vtop_y = div_ring[3] + 200
    vtop_column = div_ring[2] - 1200
    plate_y = (plate[1] + plate[3]) // 2
    d.via2(vtop_x, vtop_y)
    d.rect("met3", vtop_x - 200, vtop_y - 200, vtop_column + 200, vtop_y + 200)
    d.rect("met3", vtop_column - 200, plate_y - 200, vtop_column + 200, vtop_y + 200)
    d.rect("met3", vtop_column - 200, plate_y - 200, plate[0] + 200, plate_y + 200)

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

    # trim pins in met4 from their lines up to the core's top edge
    top = round(d.cell.bounding_box()[1][1] * 1000)
    for bit, pin in enumerate(TRIM_PINS):
        x, y = pin_x[bit], wiring.track_y("trim", f"trim{bit}")
        d.via3(x, y)
        d.rect("met4", x - TRACK // 2, y - 200, x + TRACK // 2, top)
        d.label("met4", x, top - 500, pin)

    # take SENSE in met4 from the link of XRT7 and XRT8 at the legs' bottom up to the core's top edge
    # It rises midway between TRIM4's pin and FB's riser, and meets FB only where FB's met2 crosses the divider.
    sense_pad = pads[16][bottom_end]
    sense_x = (pin_x[-1] + fb_x) // 2 // 10 * 10
    sense_y = sense_pad[1] + 1000
    d.rect("met2", (sense_pad[0] + sense_pad[2]) // 2, sense_y - 160, sense_x, sense_y + 160)
    rise_to_met4(d, sense_x, sense_y, top)
    d.label("met4", sense_x, top - 500, "SENSE")
    return d.cell


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of serldo_core.")
    parser.add_argument("--out", default="build/gds/serldo_core.gds")
    args = parser.parse_args()
    write_gds([build()], args.out)


if __name__ == "__main__":
    main()
