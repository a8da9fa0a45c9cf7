#!/usr/bin/env python3
"""serldo macro layout"""

import argparse

import gdstk

import serldo_bias
import serldo_core
import serldo_pass
import serldo_pg
import serldo_trimin
from draw import LAYER, LAYER_NAMES, LEF_LAYERS, Drawing, layer_extents, port_boxes, write_gds, write_lef

RAIL = 3000            # VIN rail, and the VSS pin's met3
VSS_RAIL = 2000        # met1 under 3 um, to keep clear of the wide-metal spacing
ROW = 600              # met3 rows above the core
ROW_PITCH = 1200
CELL_GAP = 3000        # between the monitor and the bias, and between the bias and the core
ROUTE_GAP = 4000       # between the core and the pass, for the GATE and CC drops
RISER = 300            # met2 risers from a leaf's ring to a rail
TRIM_GAP = 500         # between the level shifters and the VTOP riser on their right


def box_of(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def port(cell, net, origin, layer=None, pick=min):
    """One port box of a placed leaf, in the macro's coordinates; pick chooses among several by area."""
    boxes = [box for box in port_boxes(cell, net) if layer is None or box[0] == layer]
    layer_name, *box = pick(boxes, key=lambda b: (b[3] - b[1]) * (b[4] - b[2]))
    return shifted(tuple(box), *origin)


def boxes_of(cell, origin, layer):
    """The bounding boxes of the cell's shapes on `layer`, in the macro's coordinates."""
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) == LAYER[layer]:
            (a, b), (c, e) = polygon.bounding_box()
            yield shifted((round(a * 1000), round(b * 1000), round(c * 1000), round(e * 1000)), *origin)


def clear_spots(cell, origin, layer, x0, x1, y0, y1, count, keep=500):
    """Up to `count` x positions in [x0, x1] where a riser of `layer` from y0 to y1 meets none of the cell's shapes."""
    blocked = [(box[0] - keep, box[2] + keep) for box in boxes_of(cell, origin, layer) if box[1] < y1 and box[3] > y0]
    free = [x for x in range(x0, x1, 100) if not any(lo < x < hi for lo, hi in blocked)]
    assert len(free) >= count, f"no room for {count} {layer} risers in {cell.name}"
    step = len(free) // count
    return [free[step // 2 + number * step] for number in range(count)]


def highest(cell, origin, layer, x0, x1):
    """Top edge of the cell's shapes of `layer` that overlap [x0, x1], in the macro's coordinates."""
    return max((box[3] for box in boxes_of(cell, origin, layer) if box[0] < x1 and box[2] > x0), default=None)


def build():
    bias, core, passing, monitor = serldo_bias.build(), serldo_core.build(), serldo_pass.build(), serldo_pg.build()
    trimin = serldo_trimin.build()
    d = Drawing("serldo")

    # placement: monitor, bias, core and pass in a row above the VSS rail
    bias_box, core_box, pass_box, pg_box = box_of(bias), box_of(core), box_of(passing), box_of(monitor)
    vss_top = VSS_RAIL
    bias_vss = min(port_boxes(bias, "VSS"), key=lambda b: b[2])
    core_vss = min(port_boxes(core, "VSS"), key=lambda b: b[2])
    pg_vss = min(port_boxes(monitor, "VSS"), key=lambda b: b[2])
    pg_at = (-pg_box[0], vss_top - 150 - pg_vss[2])
    bias_at = (pg_at[0] + pg_box[2] + CELL_GAP - bias_box[0], vss_top - 150 - bias_vss[2])
    core_at = (bias_at[0] + bias_box[2] + CELL_GAP - core_box[0], vss_top - 150 - core_vss[2])
    pass_at = (core_at[0] + core_box[2] + ROUTE_GAP - pass_box[0], core_at[1] + core_box[1] - pass_box[1])
    for cell, at in ((monitor, pg_at), (bias, bias_at), (core, core_at), (passing, pass_at)):
        d.cell.add(gdstk.Reference(cell, (at[0] / 1000, at[1] / 1000)))
    right = pass_at[0] + pass_box[2]
    core_right = core_at[0] + core_box[2]

    # VSS rail under the monitor, the bias and the core, met1 onto their rings and met3 for the pin
    d.rect("met1", 0, 0, core_right, vss_top)
    vss_pin = d.rect("met3", 0, 0, core_right, vss_top - 400)
    for x in range(1000, core_right - 500, 4000):
        d.via1(x, 800)
        d.via2(x, 800)

    # VIN rail above every leaf
    tops = [pg_at[1] + pg_box[3], bias_at[1] + bias_box[3], core_at[1] + core_box[3], pass_at[1] + pass_box[3]]
    vin_y0 = max(tops) + 900
    vin_pin = d.rect("met3", 0, vin_y0, right, vin_y0 + RAIL)
    vin_mid = vin_y0 + RAIL // 2

    # place the level shifters over the divider
    vtop = port(core, "VTOP", core_at)
    trim_box = box_of(trimin)
    trim_at = (vtop[0] - TRIM_GAP - trim_box[2], vin_y0 - 900 - trim_box[3])
    trim_x0, trim_x1 = trim_at[0] + trim_box[0], trim_at[0] + trim_box[2]
    assert trim_x0 >= bias_at[0] + bias_box[2] + 1000, "the level shifters reach the bias"
    below = max(highest(core, core_at, layer, trim_x0, trim_x1) or 0 for layer in ("nwell", "met1", "met2", "met3"))
    assert trim_at[1] + trim_box[1] >= below + 1000, "the level shifters meet the core"
    d.cell.add(gdstk.Reference(trimin, (trim_at[0] / 1000, trim_at[1] / 1000)))

    # VIN from the leaves' rings and the level shifters' bar, by met2 risers
    for cell, at in ((monitor, pg_at), (bias, bias_at), (core, core_at), (trimin, trim_at)):
        ring = max(port_boxes(cell, "VIN"), key=lambda b: b[3] - b[1])
        ring = shifted(tuple(ring[1:]), *at)
        ring_y = (ring[1] + ring[3]) // 2
        for x in clear_spots(cell, at, "met2", ring[0] + 1000, ring[2] - 1000, ring_y - 500, vin_y0 + 500, 3):
            # the ring's own met1 encloses the cut, so no met1 pad sticks out of it
            d.rect("via", x - 75, ring_y - 75, x + 75, ring_y + 75)
            d.rect("met2", x - RISER // 2, ring_y - 160, x + RISER // 2, vin_mid + 185)
            d.via2(x, vin_mid)

    # VIN of the pass, its top strap widened up into the rail
    pass_vin = port(passing, "VIN", pass_at)
    d.rect("met3", pass_vin[0], pass_vin[1], pass_vin[2], vin_y0 + 100)

    # rows above the VIN rail, one a net
    nets = ("IB", "OUT", "CC", "sense", "IBPG", "SENSE", "REF")
    row_y = {net: vin_y0 + RAIL + 900 + number * ROW_PITCH for number, net in enumerate(nets)}
    top = row_y[nets[-1]] + ROW // 2 + 1200

    def row(net, x0, x1):
        y = row_y[net]
        d.rect("met3", min(x0, x1) - 200, y - ROW // 2, max(x0, x1) + 200, y + ROW // 2)

    def riser(x, y0, y1):
        d.rect("met4", x - 200, min(y0, y1), x + 200, max(y0, y1))

    # core trunks carried up through the rail to their rows
    trunks = {net: port(core, net, core_at) for net in ("IB", "OUT", "CC", "INP")}
    centre = {net: (box[0] + box[2]) // 2 for net, box in trunks.items()}
    for net in ("IB", "OUT", "CC"):
        riser(centre[net], trunks[net][3], row_y[net] + 200)
        d.via3(centre[net], row_y[net])

    # IB across to the bias, and down to its port
    bias_ib = port(bias, "IB", bias_at)
    ib_x = (bias_ib[0] + bias_ib[2]) // 2
    row("IB", ib_x, centre["IB"])
    d.via3(ib_x, row_y["IB"])
    riser(ib_x, bias_ib[3] - 200, row_y["IB"] + 200)

    # GATE and CC down the gap to the pass, each on its own drop
    gate_x = core_right + 1000
    cc_x = gate_x + 1200
    gate = port(passing, "GATE", pass_at, layer="met3", pick=max)
    cc = port(passing, "CC", pass_at)
    gate_y = (gate[1] + gate[3]) // 2
    cc_y = (cc[1] + cc[3]) // 2
    row("OUT", centre["OUT"], gate_x)
    d.via3(gate_x, row_y["OUT"])
    riser(gate_x, gate_y - 200, row_y["OUT"] + 200)
    d.via3(gate_x, gate_y)
    d.rect("met3", gate_x - 200, gate_y - 300, gate[0] + 400, gate_y + 300)
    row("CC", centre["CC"], cc_x)
    d.via3(cc_x, row_y["CC"])
    riser(cc_x, cc_y - 200, row_y["CC"] + 200)
    d.rect("met4", cc_x - 200, cc_y - 300, cc[0] + 400, cc_y + 300)

    # sense wire: VTOP of the divider to VOUT at the pass device's drain
    drain = port(passing, "VOUT", pass_at, layer="met3", pick=min)
    sense_x = (drain[0] + drain[2]) // 2
    sense_y = drain[3] - 600
    d.via3(sense_x, sense_y)
    riser(sense_x, sense_y - 200, row_y["sense"] + 200)
    d.via3(sense_x, row_y["sense"])
    vtop_x = (vtop[0] + vtop[2]) // 2
    d.rect("met2", vtop[0], vtop[1], vtop[2], row_y["sense"] + 185)
    d.via2(vtop_x, row_y["sense"])
    row("sense", vtop_x, sense_x)

    # VREF straight up from the INP trunk to the top edge
    vref_pin = d.rect("met4", trunks["INP"][0], trunks["INP"][3] - 200, trunks["INP"][2], top)

    # monitor: its bias copy from the bias, SENSE from the core and REF from VREF, each on a row
    sources = {"IBPG": port(bias, "IBPG", bias_at), "SENSE": port(core, "SENSE", core_at), "REF": vref_pin}
    inputs = {"IBPG": "IB", "SENSE": "SENSE", "REF": "REF"}
    for net, source in sources.items():
        source_x = (source[0] + source[2]) // 2
        target = port(monitor, inputs[net], pg_at)
        target_x = (target[0] + target[2]) // 2
        if net != "REF":
            riser(source_x, source[3] - 200, row_y[net] + 200)
        d.via3(source_x, row_y[net])
        row(net, target_x, source_x)
        d.via3(target_x, row_y[net])
        riser(target_x, target[3] - 200, row_y[net] + 200)

    # PG straight up to the top edge
    pg_port = port(monitor, "PG", pg_at)
    pg_pin = d.rect("met4", pg_port[0], pg_port[3] - 200, pg_port[2], top)

    # trim pins straight up from the level shifters' inputs
    trim_pins = []
    for net in serldo_core.TRIM_PINS:
        box = port(trimin, net, trim_at)
        trim_pins.append((net, "INPUT", "SIGNAL", "met4", d.rect("met4", box[0], box[3] - 200, box[2], top)))

    # run each shifted trim line to the core's port of the pin's name
    # The lines cross on met3 under the level shifters' NMOS row, where the leaf draws no met3.
    lines = [(port(trimin, net.replace("TRIM", "T"), trim_at), port(core, net, core_at))
             for net in serldo_core.TRIM_PINS]
    line_y0 = min(source[1] for source, _ in lines) + 300
    line_x1 = max(target[2] for _, target in lines)
    core_top = highest(core, core_at, "met3", trim_x0, line_x1)
    assert line_y0 - 200 >= core_top + 300, "the trim lines meet the core's met3"
    for number, (source, target) in enumerate(lines):
        source_x, target_x = (source[0] + source[2]) // 2, (target[0] + target[2]) // 2
        y = line_y0 + number * 800
        assert source[1] + 200 <= y <= source[3] - 200 and target[1] + 200 <= y <= target[3] - 200
        d.via3(source_x, y)
        d.rect("met3", source_x - 200, y - 200, target_x + 200, y + 200)
        d.via3(target_x, y)

    # tap VOUT from the VTOP riser
    vout = port(trimin, "VOUT", trim_at)
    vout_x, vout_y = vout[2] - 300, (vout[1] + vout[3]) // 2
    d.via1(vout_x, vout_y)
    d.rect("met2", vout_x - 150, vout_y - 160, vtop[2], vout_y + 160)

    # take VSS down beside the bias to the rail
    trim_vss = port(trimin, "VSS", trim_at, pick=max)
    gap_x = (bias_at[0] + bias_box[2] + core_at[0] + core_box[0]) // 2
    d.rect("met1", gap_x - 300, trim_vss[3] - 600, trim_vss[0] + 400, trim_vss[3])
    d.rect("met1", gap_x - 300, 0, gap_x + 300, trim_vss[3])

    # VOUT from the Cc plate down to the bottom edge
    plate = port(passing, "VOUT", pass_at, layer="met3", pick=max)
    vout_pin = d.rect("met3", plate[0] + 2000, 0, plate[2] - 2000, plate[1] + 500)

    # pins at the edges
    pins = [("VIN", "INOUT", "POWER", "met3", vin_pin), ("VSS", "INOUT", "GROUND", "met3", vss_pin),
            ("VREF", "INPUT", "ANALOG", "met4", vref_pin), ("VOUT", "INOUT", "POWER", "met3", vout_pin)] + trim_pins
    pins.append(("PG", "OUTPUT", "SIGNAL", "met4", pg_pin))
    for net, _, _, layer, box in pins:
        d.label(layer, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2, net)
    size = (right, top)
    placed = [(monitor, pg_at), (bias, bias_at), (core, core_at), (passing, pass_at), (trimin, trim_at)]
    return d.cell, placed, pins, size


def obstructions(cell, placed, pins):
    """Each leaf's extent on every routing layer, and every macro shape that is not a pin."""
    boxes = []
    for leaf, at in placed:
        boxes += [(layer, shifted(box, *at)) for layer, box in layer_extents(leaf).items()]
    pin_boxes = {(layer, box) for _, _, _, layer, box in pins}
    for polygon in cell.polygons:
        layer = LAYER_NAMES.get((polygon.layer, polygon.datatype))
        if layer not in LEF_LAYERS:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        if (layer, box) not in pin_boxes:
            boxes.append((layer, box))
    return boxes


def main():
    parser = argparse.ArgumentParser(description="Write the GDS and LEF of the serldo macro.")
    parser.add_argument("--out", default="build/gds/serldo.gds")
    parser.add_argument("--lef", default="build/lef/serldo.lef")
    args = parser.parse_args()
    cell, placed, pins, size = build()
    write_gds([cell] + [leaf for leaf, _ in placed], args.out)
    write_lef("serldo", size, pins, obstructions(cell, placed, pins), args.lef, "layout/serldo.py")
    print(f"serldo: {size[0] / 1000:.1f} um by {size[1] / 1000:.1f} um, {size[0] * size[1] / 1e6:,.0f} um2")


if __name__ == "__main__":
    main()
