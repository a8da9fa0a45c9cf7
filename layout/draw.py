"""Drawing primitives for the serldo cells"""

import pathlib

import gdstk

# layers (GDS layer, datatype)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# rules in nm, from the kit's Magic technology file
CONTACT_ROW = 290      # diffusion beyond a gate that holds one licon row
STACK_GAP = 300        # diffusion between two gates of a series stack
ENDCAP = 130
HEAD = 500             # poly beyond the diffusion where a gate is contacted
SLOT_GAP = 600         # diffusion to diffusion where the poly is shared
POLY_SPACE = 210
TAP = 410              # tap strip width, licon centred with 120 either side
IMPLANT = 125
NWELL_TAP = 180
STUB = 300             # met2 stub width, takes a via2 with 50 either side
TRACK = 400            # met3 track and met4 trunk width
PITCH = 800
MIM_CUT_INSET = 260    # via3 inside the capm: the kit's 0.2 um contact surround and via3's own 0.06 um
MIM_STRIP_PITCH = 16000  # met4 strips over a MIM's capm, three on a 33 um unit
SPINE_SPACE = 330      # diffusion to the poly spine that joins parallel gates
SPINE = 370            # spine width, takes a licon with 100 either side
CUT = {"via": (150, 320), "via2": (200, 400), "via3": (200, 400)}
CUT_INSET = 100        # metal beyond a via array on every side, above every via's directional enclosure


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((x0, x1))
        ya, yb = sorted((y0, y1))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((xa / 1000, ya / 1000), (xb / 1000, yb / 1000),
                                      layer=number, datatype=datatype))
        return (xa, ya, xb, yb)

    def label(self, layer, x, y, text):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))

    # contacts and vias
    def cuts(self, layer, size, pitch, low, high, at, vertical=False):
        """Square cuts centred in [low, high], as many as fit, along x or along y at `at`."""
        count = max(1, (high - low - size) // pitch + 1)
        start = (low + high) // 2 - ((count - 1) * pitch + size) // 2
        start -= start % 5
        for number in range(count):
            along = start + number * pitch
            if vertical:
                self.rect(layer, at, along, at + size, along + size)
            else:
                self.rect(layer, along, at, along + size, at + size)
        return start, start + (count - 1) * pitch + size

    def via1(self, x, y):
        """Via1 centred at (x, y) with met1 and met2 pads."""
        self.rect("via", x - 75, y - 75, x + 75, y + 75)
        self.rect("met1", x - 150, y - 160, x + 150, y + 160)
        self.rect("met2", x - 150, y - 160, x + 150, y + 160)

    def via2(self, x, y):
        self.rect("via2", x - 100, y - 100, x + 100, y + 100)
        self.rect("met2", x - 150, y - 185, x + 150, y + 185)
        self.rect("met3", x - 200, y - 200, x + 200, y + 200)

    def via3(self, x, y):
        self.rect("via3", x - 100, y - 100, x + 100, y + 100)
        self.rect("met3", x - 200, y - 200, x + 200, y + 200)
        self.rect("met4", x - 200, y - 200, x + 200, y + 200)

    def mim(self, x0, y0, width, length):
        """cap_mim_m3_1 unit with the capm's lower-left corner at (x0, y0).

        The met3 bottom plate surrounds the capm by 0.2 um, as the kit's generator draws it. The
        top plate is reached by a met4 frame inside the capm with strips across it, each strip over
        one row of via3. Returns the frame's box.
        """
        self.rect("met3", x0 - 200, y0 - 200, x0 + width + 200, y0 + length + 200)
        self.rect("capm", x0, y0, x0 + width, y0 + length)

        # Keep the met4 over the capm sparse. Magic counts met4 against the met3 plate through
        # the capm, which shields them in silicon, so a full met4 plate adds a false 0.09 fF/um2.
        frame = (x0 + 195, y0 + 195, x0 + width - 195, y0 + length - 195)
        low, high = frame[1] + 200, frame[3] - 200
        count = (high - low) // MIM_STRIP_PITCH + 1
        for number in range(count):
            centre = low + (high - low) * number // max(1, count - 1)
            centre -= centre % 5
            self.cuts("via3", 200, 400, x0 + MIM_CUT_INSET - 5, x0 + width - MIM_CUT_INSET + 5, centre - 100)
            self.rect("met4", frame[0], centre - 200, frame[2], centre + 200)
        for x in (frame[0], frame[2] - 400):
            self.rect("met4", x, frame[1], x + 400, frame[3])
        return frame

    # strips of contacts
    def diff_contacts(self, x0, x1, y0):
        """Licon row on diffusion [x0, x1] whose contact region starts at y0 (290 tall)."""
        lx0, lx1 = self.cuts("licon", 170, 340, x0 + 100, x1 - 100, y0 + 60)
        self.rect("li", lx0 - 80, y0 + 60, lx1 + 80, y0 + 230)
        mx0, mx1 = self.cuts("mcon", 170, 360, lx0 - 80, lx1 + 80, y0 + 60)
        mid = (mx0 + mx1) // 2
        half = max((mx1 - mx0) // 2 + 60, 160)
        return self.rect("met1", mid - half, y0, mid + half, y0 + 290)

    def tap_strip(self, x0, y0, x1, y1, kind, reach=(0, 0)):
        """Tap strip with licons, li and met1 along its length.

        reach extends the met1 past both ends, onto a ring that the strip abuts.
        """
        self.rect("tap", x0, y0, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.rect("li", x0, y0, x1, y1)
        if x1 - x0 >= y1 - y0:
            yc = (y0 + y1) // 2
            self.cuts("licon", 170, 340, x0 + 120, x1 - 120, yc - 85)
            self.cuts("mcon", 170, 360, x0 + 120, x1 - 120, yc - 85)
            return self.rect("met1", x0 - reach[0], yc - 145, x1 + reach[1], yc + 145)
        xc = (x0 + x1) // 2
        self.cuts("licon", 170, 340, y0 + 120, y1 - 120, xc - 85, vertical=True)
        self.cuts("mcon", 170, 360, y0 + 120, y1 - 120, xc - 85, vertical=True)
        return self.rect("met1", xc - 145, y0 - reach[0], xc + 145, y1 + reach[1])

    def ring(self, x0, y0, x1, y1, kind):
        """Tap ring whose inner edge is the box (x0, y0, x1, y1)."""
        self.tap_strip(x0 - TAP, y0 - TAP, x1 + TAP, y0, kind)
        self.tap_strip(x0 - TAP, y1, x1 + TAP, y1 + TAP, kind)
        self.tap_strip(x0 - TAP, y0, x0, y1, kind)
        self.tap_strip(x1, y0, x1 + TAP, y1, kind)
        for cx, cy in ((x0 - TAP, y0 - TAP), (x1, y0 - TAP), (x0 - TAP, y1), (x1, y1)):
            self.rect("met1", cx, cy, cx + TAP, cy + TAP)
        if kind == "n":
            self.rect("nwell", x0 - TAP - NWELL_TAP, y0 - TAP - NWELL_TAP,
                      x1 + TAP + NWELL_TAP, y1 + TAP + NWELL_TAP)
        return (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)


class Slot:
    """One device column of a row: a diffusion strip with its gates across it.

    gates lists the gate lengths from the bottom up; a stack has no contact between
    its gates unless the slot is a dummy, whose every terminal is tied to one net.
    """

    def __init__(self, name, width, gates, gate, bottom, top, head="", share=False, dummy=False):
        self.name, self.width, self.gates, self.gate = name, width, gates, gate
        self.bottom, self.top, self.head, self.share, self.dummy = bottom, top, head, share, dummy
        self.pins = {}

    def height(self):
        return 2 * CONTACT_ROW + sum(self.gates) + STACK_GAP * (len(self.gates) - 1)

    def extension(self, side):
        return HEAD if side in self.head else ENDCAP


def place_row(slots, x0):
    """Sets each slot's x from the left end x0 and returns the row's right end."""
    x = x0 + slots[0].extension("L")
    for index, slot in enumerate(slots):
        if index:
            previous = slots[index - 1]
            if previous.share:
                gap = SLOT_GAP
            elif "R" in previous.head and "L" in slot.head:
                gap = 2 * 520 + 280  # npc spacing between facing gate contacts
            else:
                gap = max(SLOT_GAP, previous.extension("R") + POLY_SPACE + slot.extension("L"))
            x += gap
        slot.x = x
        x += slot.width
    return x + slots[-1].extension("R")


def draw_row(d, slots, y0, kind, lvt=False):
    """Draws placed slots with their bottoms at y0 and returns the row's top."""
    top_y = y0 + max(slot.height() for slot in slots)
    for index, slot in enumerate(slots):
        draw_slot(d, slot, y0)
        if slot.share:
            following = slots[index + 1]
            assert following.gates == slot.gates, slot.name
            for g0, g1 in slot.gate_spans:
                d.rect("poly", slot.x + slot.width, g0, following.x, g1)

    # implant and threshold adjust over the diffusion
    implant = "nsdm" if kind == "n" else "psdm"
    x_first = slots[0].x
    x_last = slots[-1].x + slots[-1].width
    d.rect(implant, x_first - IMPLANT, y0 - IMPLANT, x_last + IMPLANT, top_y + IMPLANT)
    if lvt:
        d.rect("lvtn", x_first - 180, y0 - 180, x_last + 180, top_y + 180)
    return top_y


def tie(d, slot, side, reach=None):
    """Joins every contact of a slot on one side, for a dummy or a MOS capacitor.

    reach, an x, extends the bar to a ring or strip of the same net.
    """
    edge = slot.x if side == "L" else slot.x + slot.width
    sign = -1 if side == "L" else 1
    bar_x0, bar_x1 = sorted((edge + sign * 190, edge + sign * 480))
    pins = [slot.pins["bottom"], slot.pins["top"]] + slot.pins.get("mid", [])
    for pin in pins:
        d.rect("met1", min(pin[0], bar_x0), pin[1], max(pin[2], bar_x1), pin[3])
    d.rect("met1", bar_x0, slot.pins["bottom"][1], bar_x1, slot.pins["top"][3])
    if reach is not None:
        mid = (slot.pins["bottom"][1] + slot.pins["top"][3]) // 2
        d.rect("met1", min(reach, bar_x0), mid - 500, max(reach, bar_x1), mid + 500)


def drop(d, pin, y):
    """Extends a source or drain strip in met1 to a strip or ring at height y."""
    d.rect("met1", pin[0], min(pin[1], y), pin[2], max(pin[3], y))


def extend_pin(d, pin, upward):
    """Runs a contact row's met1 0.32 um away from its gate and returns the extension, for a via.

    The devices of 0.15 um have their two contact rows 0.15 um apart, and a via pad on the row itself
    would come within 0.135 um of the other row.
    """
    if upward:
        d.rect("met1", pin[0], pin[3] - 100, pin[2], pin[3] + 320)
        return (pin[0], pin[3], pin[2], pin[3] + 320)
    d.rect("met1", pin[0], pin[1] - 320, pin[2], pin[1] + 100)
    return (pin[0], pin[1] - 320, pin[2], pin[1])


def rise_to_met4(d, x, y, top):
    """Via2 and via3 stacked at (x, y) on a met2 wire, and a met4 trunk from there up to height top."""
    d.via2(x, y)
    d.via3(x, y)
    # Stretch the met3 between the stacked vias: their pads alone hold 0.16 um2, under the 0.24 um2 minimum.
    d.rect("met3", x - 200, y - 350, x + 200, y + 350)
    d.rect("met4", x - TRACK // 2, y - 200, x + TRACK // 2, top)


class Wiring:
    """Met2 stubs from pins to met3 tracks, and met4 trunks between tracks.

    Wires are drawn where they are asked for; the class only keeps the stubs apart.
    """

    def __init__(self, d):
        self.d = d
        self.stubs = []
        self.tracks = {}

    def channel(self, name, y0, nets):
        """Tracks at PITCH from y0 upwards, one a net, and returns the channel's top."""
        for number, net in enumerate(nets):
            self.tracks[(name, net)] = [y0 + number * PITCH, None, None]
        return y0 + (len(nets) - 1) * PITCH

    def track_y(self, channel, net):
        return self.tracks[(channel, net)][0]

    def extend(self, channel, net, x):
        track = self.tracks[(channel, net)]
        track[1] = x if track[1] is None else min(track[1], x)
        track[2] = x if track[2] is None else max(track[2], x)

    def free(self, x, y0, y1, net):
        for sx, sy0, sy1, snet in self.stubs:
            if snet != net and abs(sx - x) < STUB + 140 and sy0 < y1 + 200 and y0 < sy1 + 200:
                return False
        return True

    def stub(self, pin, channel, net, x=None):
        """Via1 on a met1 pin, a met2 stub to the net's track, and via2."""
        ty = self.track_y(channel, net)
        py = (pin[1] + pin[3]) // 2
        y0, y1 = sorted((py, ty))
        if x is None:
            centre = (pin[0] + pin[2]) // 2
            half = max(0, (pin[2] - pin[0]) // 2 - 160)
            candidates = [centre]
            for step in range(100, half + 1, 100):
                candidates += [centre - step, centre + step]
            x = next((c for c in candidates if self.free(c, y0, y1, net)), None)
            assert x is not None, f"no room for a stub of {net} at {pin}"
        else:
            assert self.free(x, y0, y1, net), f"stub of {net} at x = {x} meets another"
        x -= x % 5
        self.stubs.append((x, y0, y1, net))
        self.d.via1(x, py)
        self.d.rect("met2", x - STUB // 2, y0 - 185, x + STUB // 2, y1 + 185)
        self.d.via2(x, ty)
        self.extend(channel, net, x)
        return x

    def trunk(self, net, x, extra=()):
        """Met4 from the lowest to the highest track of a net, with a via3 on each."""
        ys = list(extra)
        for (channel, track_net), track in self.tracks.items():
            if track_net == net:
                self.extend(channel, net, x)
                ys.append(track[0])
        for y in ys:
            self.d.via3(x, y)
        self.d.rect("met4", x - TRACK // 2, min(ys) - 200, x + TRACK // 2, max(ys) + 200)
        return (x - TRACK // 2, min(ys) - 200, x + TRACK // 2, max(ys) + 200)

    def draw_tracks(self):
        for (channel, net), (y, x0, x1) in self.tracks.items():
            assert x0 is not None, f"track {net} in {channel} has no connection"
            self.d.rect("met3", x0 - 200, y - TRACK // 2, x1 + 200, y + TRACK // 2)


def draw_slot(d, slot, y0):
    x0, x1 = slot.x, slot.x + slot.width
    height = slot.height()
    d.rect("diff", x0, y0, x1, y0 + height)

    # gates
    slot.gate_spans = []
    y = y0 + CONTACT_ROW
    for number, length in enumerate(slot.gates):
        if number:
            y += STACK_GAP
        left = x0 - slot.extension("L")
        right = x1 + slot.extension("R")
        d.rect("poly", left, y, right, y + length)
        slot.gate_spans.append((y, y + length))
        y += length

    # source and drain rows
    slot.pins["bottom"] = d.diff_contacts(x0, x1, y0)
    slot.pins["top"] = d.diff_contacts(x0, x1, y0 + height - CONTACT_ROW)
    if slot.dummy and len(slot.gates) > 1:
        for (_, g1), (g2, _) in zip(slot.gate_spans, slot.gate_spans[1:]):
            lx0, lx1 = d.cuts("licon", 170, 340, x0 + 100, x1 - 100, g1 + 65)
            d.rect("li", lx0 - 80, g1 + 65, lx1 + 80, g1 + 235)
            mx0, mx1 = d.cuts("mcon", 170, 360, lx0 - 80, lx1 + 80, g1 + 65)
            slot.pins.setdefault("mid", []).append(d.rect("met1", mx0 - 60, g1, mx1 + 60, g2))

    # gate contacts
    for side in ("L", "R"):
        if side in slot.head:
            slot.pins["head" + side] = draw_head(d, slot, side)


def draw_head(d, slot, side):
    """Poly contacts beside the diffusion on one side, joined by li over every gate of the slot."""
    sign = -1 if side == "L" else 1
    edge = slot.x if side == "L" else slot.x + slot.width

    def span(a, b):
        xa, xb = edge + sign * a, edge + sign * b
        return min(xa, xb), max(xa, xb)

    lic_x0, lic_x1 = span(250, 420)
    li_x0, li_x1 = span(170, 500)
    npc_x0, npc_x1 = span(150, 520)
    centres = []
    for g0, g1 in slot.gate_spans:
        if g1 - g0 < 330:
            centre = (g0 + g1) // 2
            pad_x0, pad_x1 = span(100, HEAD)
            d.rect("poly", pad_x0, centre - 165, pad_x1, centre + 165)
            c0, c1 = centre - 165, centre + 165
        else:
            c0, c1 = g0, g1
        # keep a few contacts near the middle of a long gate
        middle = (c0 + c1) // 2
        reach = min((c1 - c0) // 2 - 50, 3 * 340 // 2 + 85)
        ya, yb = d.cuts("licon", 170, 340, middle - reach, middle + reach, lic_x0, vertical=True)
        d.rect("npc", npc_x0, ya - 100, npc_x1, yb + 100)
        centres.append((ya, yb))
    li_y0 = min(c[0] for c in centres)
    li_y1 = max(c[1] for c in centres)
    d.rect("li", li_x0, li_y0, li_x1, li_y1)
    # met1 pad on the middle of the li
    mid = (li_y0 + li_y1) // 2
    d.rect("mcon", lic_x0, mid - 85, lic_x1, mid + 85)
    return d.rect("met1", li_x0 + 20, mid - 160, li_x1 - 20, mid + 160)


def draw_resistor(d, x0, y0, length, width=690):
    """res_high_po unit of width 0.69 um or 0.35 um, body length `length`, bottom-left of the poly at (x0, y0).

    The body is the polyres span. Magic's xhrpoly is 0.16 um shorter and its device line adds the
    0.16 um back, so the extracted l equals `length`. Returns the met1 pads of the bottom and top heads.
    """
    head = 2080
    top = y0 + 2 * head + length
    d.rect("poly", x0, y0, x0 + width, top)
    d.rect("polyres", x0, y0 + head, x0 + width, y0 + head + length)
    columns = (80, width - 250) if width >= 690 else ((width - 170) // 2,)
    pads = []
    for hy in (y0, top - head):
        # 0.19 um by 2.0 um poly contact, opening onto li and met1
        ly0 = hy + 80 if hy == y0 else hy
        d.rect("licon", x0 + (width - 190) // 2, ly0, x0 + (width + 190) // 2, ly0 + 2000)
        d.rect("li", x0, hy, x0 + width, hy + head)
        for column in columns:
            d.cuts("mcon", 170, 360, hy + 70, hy + head - 70, x0 + column, vertical=True)
        pads.append(d.rect("met1", x0 + 50, hy + 25, x0 + width - 50, hy + head - 25))
    return pads


def draw_resistor_implants(d, x0, y0, x1, y1, ring_space):
    """psdm, npc and rpm over a field of resistor units whose poly spans (x0, y0, x1, y1).

    The psdm reaches the tap ring ring_space away, to leave no narrow gap beside the ring's own.
    """
    d.rect("psdm", x0 - ring_space, y0 - ring_space, x1 + ring_space, y1 + ring_space)
    d.rect("npc", x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    d.rect("rpm", x0 - 290, y0 - 200, x1 + 290, y1 + 200)


# two-gate switch strips
GATE = 150
STRIP_WIDTH = 1000
STRIP_LENGTH = 3 * CONTACT_ROW + 2 * GATE
POLY_PAD = 370


def column_contacts(d, x0, y0, y1):
    """Licon column on a 0.29 um wide stretch of diffusion from x0, between y0 and y1, with li and met1."""
    ly0, ly1 = d.cuts("licon", 170, 340, y0 + 100, y1 - 100, x0 + 60, vertical=True)
    d.rect("li", x0 + 60, ly0 - 80, x0 + 230, ly1 + 80)
    my0, my1 = d.cuts("mcon", 170, 360, ly0 - 80, ly1 + 80, x0 + 60, vertical=True)
    return d.rect("met1", x0, my0 - 60, x0 + CONTACT_ROW, my1 + 60)


def poly_contact(d, x0, y0):
    """Poly pad with one licon, li, mcon and a met1 pad that takes a via1, lower-left corner at (x0, y0)."""
    d.rect("poly", x0, y0, x0 + POLY_PAD, y0 + POLY_PAD)
    d.rect("npc", x0, y0, x0 + POLY_PAD, y0 + POLY_PAD)
    d.rect("licon", x0 + 100, y0 + 100, x0 + 270, y0 + 270)
    d.rect("li", x0 + 20, y0 + 20, x0 + 350, y0 + 350)
    d.rect("mcon", x0 + 100, y0 + 100, x0 + 270, y0 + 270)
    return d.rect("met1", x0 + 35, y0 + 25, x0 + 335, y0 + 345)


def switch_column(d, x0, centres, gate_top):
    """Two-gate NMOS strips, input | gate | output | gate | input, on two vertical gate lines.

    Each strip's diffusion runs along x from x0 and is STRIP_WIDTH tall about its centre. Both gate
    lines run up to gate_top, where each ends in a contact on its outer side. Returns each strip's met1
    pins (left, middle, right) and the met1 pads of the left and right gate contacts.
    """
    lines = (x0 + CONTACT_ROW, x0 + 2 * CONTACT_ROW + GATE)
    x1 = x0 + STRIP_LENGTH
    strips = []
    for centre in centres:
        y0, y1 = centre - STRIP_WIDTH // 2, centre + STRIP_WIDTH // 2
        d.rect("diff", x0, y0, x1, y1)
        strips.append([column_contacts(d, x, y0, y1) for x in (x0, lines[0] + GATE, lines[1] + GATE)])

    # gate lines and their contacts
    bottom = min(centres) - STRIP_WIDTH // 2 - ENDCAP
    pads = []
    for number, line in enumerate(lines):
        d.rect("poly", line, bottom, line + GATE, gate_top)
        pad_x = line + GATE - POLY_PAD if number == 0 else line
        pads.append(poly_contact(d, pad_x, gate_top - POLY_PAD))

    d.rect("nsdm", x0 - IMPLANT, min(centres) - STRIP_WIDTH // 2 - IMPLANT,
           x1 + IMPLANT, max(centres) + STRIP_WIDTH // 2 + IMPLANT)
    return strips, pads


def write_gds(cells, out):
    """Writes the cells, the top one first, to one GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{cells[0].name}: wrote {out}")


def finger_column(d, x0, y0, width, length, count, kind="p"):
    """Parallel fingers of one device: a diffusion strip with a contact row between every two gates.

    A poly spine at each end joins the gates, with licon, li and met1 along it.
    Returns the met1 of the contact rows from the bottom up and of the left and right spines.
    """
    x1 = x0 + width
    height = (count + 1) * CONTACT_ROW + count * length
    d.rect("diff", x0, y0, x1, y0 + height)
    rows = [d.diff_contacts(x0, x1, y0 + number * (CONTACT_ROW + length)) for number in range(count + 1)]

    # draw the gates and the spines that join them
    gate_y0 = y0 + CONTACT_ROW
    gate_y1 = y0 + height - CONTACT_ROW
    left = x0 - SPINE_SPACE - SPINE
    right = x1 + SPINE_SPACE
    for number in range(count):
        y = gate_y0 + number * (CONTACT_ROW + length)
        d.rect("poly", left, y, right + SPINE, y + length)
    spines = []
    for edge in (left, right):
        d.rect("poly", edge, gate_y0, edge + SPINE, gate_y1)
        ya, yb = d.cuts("licon", 170, 340, gate_y0 + 80, gate_y1 - 80, edge + 100, vertical=True)
        d.rect("npc", edge, ya - 100, edge + SPINE, yb + 100)
        d.rect("li", edge + 20, ya, edge + SPINE - 20, yb)
        ma, mb = d.cuts("mcon", 170, 360, ya, yb, edge + 100, vertical=True)
        spines.append(d.rect("met1", edge + 40, ma - 30, edge + SPINE - 40, mb + 30))

    # cover the diffusion with its implant
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + height + IMPLANT)
    return rows, spines


def via_grid(d, layer, x0, y0, x1, y1):
    """As many cuts of a via layer as fit in the box, CUT_INSET inside its edges."""
    size, pitch = CUT[layer]
    count = max(1, (y1 - y0 - 2 * CUT_INSET - size) // pitch + 1)
    start = (y0 + y1) // 2 - ((count - 1) * pitch + size) // 2
    start -= start % 5
    for number in range(count):
        d.cuts(layer, size, pitch, x0 + CUT_INSET, x1 - CUT_INSET, start + number * pitch)


def strap(d, rows, x0, x1, reach=None):
    """Met2 strap over contact rows of one net, with via1 along each row.

    reach, a y, stretches the strap to a ring or strip above or below the rows.
    """
    for row in rows:
        centre = (row[1] + row[3]) // 2
        d.cuts("via", 150, 320, x0 + 85, x1 - 85, centre - 75)
    ys = [row[1] for row in rows] + [row[3] for row in rows] + ([] if reach is None else [reach])
    return d.rect("met2", x0, min(ys), x1, max(ys))


def resistor_chain(d, x0, y0, count, body, pitch=1500):
    """Resistor units side by side, in series by met1 links at alternate ends.

    The chain starts at the top of the first unit. Returns the met1 pads of its two ends.
    """
    pads = [draw_resistor(d, x0 + number * pitch, y0, body) for number in range(count)]
    for number in range(count - 1):
        end = number % 2
        a, b = pads[number][end], pads[number + 1][end]
        d.rect("met1", a[0], a[1] + 400, b[2], a[3] - 400)
    return pads[0][1], pads[-1][1 - count % 2]


def ring_beside(d, x0, y0, x1, y1, kind):
    """Tap ring whose left side is the right side of a ring already drawn, inner edge (x0, y0, x1, y1).

    The top and bottom strips start at x0 and carry their met1 onto the neighbour's, so that no
    cuts of the two rings overlap.
    """
    d.tap_strip(x0, y0 - TAP, x1 + TAP, y0, kind, reach=(300, 0))
    d.tap_strip(x0, y1, x1 + TAP, y1 + TAP, kind, reach=(300, 0))
    d.tap_strip(x1, y0, x1 + TAP, y1, kind)
    for cy in (y0 - TAP, y1):
        d.rect("met1", x1, cy, x1 + TAP, cy + TAP)
    return (x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP)


def ring_tap(d, wiring, channel, net, x):
    """Brings a track down onto the met1 of a tap ring or strip at x."""
    y = wiring.track_y(channel, net)
    d.via1(x, y)
    d.via2(x, y)
    wiring.extend(channel, net, x)


def joint(d, low, high, x0, x1):
    """Joins two met1 pins at different heights by a met1 bar between x0 and x1."""
    d.rect("met1", min(low[0], x0), low[1], max(low[2], x1), low[3])
    d.rect("met1", x0, min(low[1], high[1]), x1, max(low[3], high[3]))
    d.rect("met1", min(high[0], x0), high[1], max(high[2], x1), high[3])


# macro assembly
LAYER_NAMES = {LAYER[name]: name for name in LAYER}
LAYER_NAMES[(72, 20)] = "met5"
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}


def port_boxes(cell, net):
    """Boxes in nm of the metal shapes that carry a label `net` at the cell's top level."""
    boxes = []
    for label in cell.labels:
        if label.text != net:
            continue
        layer = next(name for name, pair in LABEL.items() if pair == (label.layer, label.texttype))
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) != LAYER[layer]:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                boxes.append((layer, round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    assert boxes, f"{cell.name} has no shape under its label {net}"
    return boxes


def layer_extents(cell):
    """Bounding box in nm of each routing layer's shapes in a cell, references included."""
    extents = {}
    for polygon in cell.get_polygons(include_paths=True):
        name = LAYER_NAMES.get((polygon.layer, polygon.datatype))
        if name not in LEF_LAYERS:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        old = extents.get(name, box)
        extents[name] = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
    return extents


def write_lef(name, size, pins, obstructions, out, writer):
    """LEF view of a block: its size, pins as (net, direction, use, layer, box) and obstructions as (layer, box), in nm."""
    def rect(box):
        return "RECT " + " ".join(f"{value / 1000:.3f}" for value in box) + " ;"

    lines = [f"# {name} LEF view, written by {writer} (make lef); edit the script, not this file", "",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {size[0] / 1000:.3f} BY {size[1] / 1000:.3f} ;"]
    for net in dict.fromkeys(pin[0] for pin in pins):
        direction, use = next(pin[1:3] for pin in pins if pin[0] == net)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for _, _, _, layer, box in (pin for pin in pins if pin[0] == net):
            lines += [f"      LAYER {LEF_LAYERS[layer]} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {net}"]
    lines += ["  OBS"]
    for layer in LEF_LAYERS:
        boxes = [box for obstruction_layer, box in obstructions if obstruction_layer == layer]
        if boxes:
            lines += [f"    LAYER {LEF_LAYERS[layer]} ;"] + [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"{name}: wrote {out}")
