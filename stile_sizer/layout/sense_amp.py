from dataclasses import dataclass

import klayout.db as db

from ..sizes import SizesError
from .canvas import Canvas, snap, snap_up, to_nm
from .device import CUT, HALF_CUT, TO_END, TO_GATE, column, poly_contact
from .router import Router
from .rules_sky130 import nm

PITCH = 460

# The first column sits at 220 nm so that column 8 falls on the cell's RBL at 3900 nm.
LEFT = 220
BOTTOM = 230

# a poly contact's centre from the diffusion edge, clear of licon.14 and of the contact pads by li.3
PAD_CLEARANCE = HALF_CUT + nm("li.5") + nm("li.3") + HALF_CUT + 10

TAP_SIDE = nm("difftap.1")
RING_LICON_HEIGHT = CUT + 2 * nm("licon.7")

PAIR_FINGERS = 4
PAIR_COLUMNS = (1, 8)
PAIR_GATES = ("dummy", "M1", "M1", "M2", "M2", "M2", "M2", "M1", "M1", "dummy")
PAIR_CONTACTS = ("TAIL", "TAIL", "DRBL", "TAIL", "DREF", "TAIL", "DREF", "TAIL", "DRBL", "TAIL", "TAIL")

PORTS = ("VDD", "VSS", "RBL", "VREF", "PREB", "SAE", "OUT", "OUTB")

# Power goes first, then the pair's and the latch's nets, so that the nets that set the offset get the
# shortest routes, and li1 costs four steps of metal, since it is resistive and blocks the device rows.
ROUTE_ORDER = ("VDD", "VSS", "TAIL", "DRBL", "DREF", "LRBL", "LREF", "RBL", "REF", "BRBL", "BREF", "SAE", "OUT",
               "OUTB", "PREB", "VREF")
LI_COST = 4


class SenseLayoutError(ValueError):
    pass


@dataclass
class Finger:
    device: str
    kind: str
    gate: str
    width: int
    length: int
    side: str = "above"

    @property
    def p_channel(self):
        return self.kind.startswith("pfet")

    @property
    def lvt(self):
        return self.kind.endswith("_lvt")


def x_of(column):
    return LEFT + column * PITCH


def y_of(row):
    return BOTTOM + row * PITCH


def row_at_or_above(y):
    return -(-(y - BOTTOM) // PITCH)


def row_at_or_below(y):
    return (y - BOTTOM) // PITCH


class Drawing:
    """The sense amplifier's shapes, with the li1 of every terminal and gate contact kept by net for routing."""

    def __init__(self, width):
        self.canvas = Canvas()
        self.width = width
        self.li = []
        self.pins = {}
        self.islands = []
        self.contacts = []
        self.gates = []

    def pin(self, net, node):
        self.pins.setdefault(net, []).append(node)

    def terminal(self, net, box, column_index):
        self.li.append((net, box))
        rows = range(row_at_or_above(box.bottom + 40), row_at_or_below(box.top - 40) + 1)
        if not rows:
            raise SenseLayoutError(f"the {net} contact at column {column_index} spans no routing row")
        self.pin(net, [("li", column_index, row) for row in rows])

    def gate_contact(self, net, column_index, row):
        pad = poly_contact(self.canvas, x_of(column_index), y_of(row))
        self.contacts.append((x_of(column_index), y_of(row)))
        self.li.append((net, pad))
        self.pin(net, ("li", column_index, row))


def island(drawing, first_column, bottom, nets, fingers, above_row, below_row):
    """A chain of gates on one diffusion with a contact at each grid column in nets, gates between them."""
    canvas = drawing.canvas
    if len(nets) != len(fingers) + 1:
        raise SenseLayoutError(f"{len(fingers)} gates need {len(fingers) + 1} terminals, not {len(nets)}")
    columns = [first_column]
    for finger in fingers:
        columns.append(columns[-1] + -(-(finger.length + 2 * TO_GATE) // PITCH))
    xs = [x_of(index) for index in columns]
    width = fingers[0].width
    if any(finger.width != width for finger in fingers):
        raise SenseLayoutError("the gates of one island share one width")

    left, right = xs[0] - TO_END, xs[-1] + TO_END
    canvas.box("diff", left, bottom, right, bottom + width)
    cuts, low, high = column(width)
    for net, x, index in zip(nets, xs, columns):
        for offset in cuts:
            canvas.box("licon", x - HALF_CUT, bottom + offset, x + HALF_CUT, bottom + offset + CUT)
        drawing.terminal(net, canvas.box("li", x - HALF_CUT, bottom + low, x + HALF_CUT, bottom + high), index)

    for finger, one, other, first, last in zip(fingers, xs, xs[1:], columns, columns[1:]):
        gate_left = snap((one + other) / 2 - finger.length / 2)
        gate_right = gate_left + finger.length
        top = bottom + width
        if finger.side == "above":
            pad_column = first + (last - first) // 2
            pad_y = y_of(above_row)
            canvas.box("poly", gate_left, bottom - nm("poly.8"), gate_right, pad_y)
        else:
            pad_column = first + -(-(last - first) // 2)
            pad_y = y_of(below_row)
            canvas.box("poly", gate_left, pad_y, gate_right, top + nm("poly.8"))
        pad_x = x_of(pad_column)
        half = nm("poly.1a") // 2
        canvas.box("poly", min(pad_x, gate_left), pad_y - half, max(pad_x, gate_right), pad_y + half)
        drawing.gate_contact(finger.gate, pad_column, above_row if finger.side == "above" else below_row)
        drawing.gates.append((finger, db.Box(gate_left, bottom, gate_right, top)))
    drawing.islands.append((fingers[0].p_channel, db.Box(left, bottom, right, bottom + width)))
    return columns


def tap_island(drawing, net, column_index, bottom, height, p_type):
    canvas = drawing.canvas
    x = x_of(column_index)
    side = HALF_CUT + nm("licon.5a")
    box = canvas.box("tap", x - side, bottom, x + side, bottom + height)
    cuts, low, high = column(height)
    for offset in cuts:
        canvas.box("licon", x - HALF_CUT, bottom + offset, x + HALF_CUT, bottom + offset + CUT)
    drawing.terminal(net, canvas.box("li", x - HALF_CUT, bottom + low, x + HALF_CUT, bottom + high), column_index)
    implant = "psdm" if p_type else "nsdm"
    enclosure = nm("psd.5b") if p_type else nm("nsd.5b")
    canvas.box(implant, box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
    return box


def pair(drawing, sizes, bottom_row):
    """The input pair, fingers across the cell stacked as dummy A A B B B B A A dummy, in a closed p-tap ring."""
    canvas = drawing.canvas
    finger_width = to_nm(sizes["M1"]["w"]) // PAIR_FINGERS
    other_width = to_nm(sizes["M2"]["w"]) // PAIR_FINGERS
    length = to_nm(sizes["M1"]["l"])
    if to_nm(sizes["M2"]["l"]) != length:
        raise SizesError("sense_amp: M1 and M2 differ in length, so they can't share the common-centroid group")
    step_rows = -(-(length + 2 * TO_GATE) // PITCH)
    step = step_rows * PITCH

    # The gate contacts take fixed columns of the routing grid, which is anchored to the cell's RBL rather than
    # to its width, and the diffusion is centred between them.
    left_column, right_column = PAIR_COLUMNS
    centre = snap((x_of(left_column) + x_of(right_column)) / 2)
    widest = max(finger_width, other_width)
    if x_of(left_column) + PAD_CLEARANCE > centre - widest // 2:
        raise SenseLayoutError(f"fingers of {widest / 1000:g} um don't fit between the pair's gate contacts at "
                               f"columns {left_column} and {right_column}")

    # contact rows and the ring
    first_contact = bottom_row + 2
    contact_rows = [first_contact + index * step_rows for index in range(len(PAIR_CONTACTS))]
    diff_bottom = y_of(contact_rows[0]) - TO_END
    diff_top = y_of(contact_rows[-1]) + TO_END

    # Every finger starts at one left edge, so that a narrower device keeps the pair's contact columns, and a
    # contact region between fingers of two widths steps out poly.4 clear of the narrower gate.
    widths = {"M1": finger_width, "M2": other_width}
    widths["dummy"] = finger_width
    full_left = centre - widest // 2
    full_right = full_left + widest
    gate_edges = []
    for index in range(len(PAIR_GATES)):
        low_edge = snap(y_of(contact_rows[index]) + step / 2 - length / 2)
        gate_edges.append((low_edge, low_edge + length))
    gate_widths = [widths[device] for device in PAIR_GATES]
    for index, (net, row) in enumerate(zip(PAIR_CONTACTS, contact_rows)):
        below = gate_widths[index - 1] if index else None
        above = gate_widths[index] if index < len(PAIR_GATES) else None
        start = gate_edges[index - 1][1] if index else diff_bottom
        stop = gate_edges[index][0] if index < len(PAIR_GATES) else diff_top
        narrow = min(width for width in (below, above) if width is not None)
        canvas.box("diff", full_left, start, full_left + narrow, stop)
        if below is not None and above is not None and below != above:
            if below > above:
                canvas.box("diff", full_left, start, full_left + below, stop - nm("poly.4"))
            else:
                canvas.box("diff", full_left, start + nm("poly.4"), full_left + above, stop)

        # contacts across the narrower width
        y = y_of(row)
        cuts, low, high = column(narrow)
        for offset in cuts:
            canvas.box("licon", full_left + offset, y - HALF_CUT, full_left + offset + CUT, y + HALF_CUT)
        strip = canvas.box("li", full_left + low, y - HALF_CUT, full_left + high, y + HALF_CUT)
        drawing.li.append((net, strip))
        inside = [index for index in range(drawing_columns(drawing))
                  if strip.left + 40 <= x_of(index) <= strip.right - 40]
        drawing.pin(net, [("li", index, row) for index in inside])

    # Gates and their contacts, A on the left and B on the right. Each dummy's gate is tied to the TAIL
    # diffusion on both its sides, so that it is one shorted device and carries no current.
    if step_rows % 2:
        raise SenseLayoutError("the pair's finger pitch must be an even number of rows")
    nets = {"M1": "RBL", "M2": "REF", "dummy": "TAIL"}
    for index, device in enumerate(PAIR_GATES):
        row = contact_rows[index] + step_rows // 2
        low_edge, high_edge = gate_edges[index]
        right = full_left + gate_widths[index]
        canvas.box("diff", full_left, low_edge, right, high_edge)
        gate = db.Box(full_left, low_edge, right, high_edge)
        if device == "M1" or (device == "dummy" and index == 0):
            canvas.box("poly", x_of(left_column), low_edge, right + nm("poly.8"), high_edge)
            drawing.gate_contact(nets[device], left_column, row)
        else:
            canvas.box("poly", full_left - nm("poly.8"), low_edge, x_of(right_column), high_edge)
            drawing.gate_contact(nets[device], right_column, row)
        drawing.gates.append((Finger(device, "nfet_01v8_lvt", nets[device], gate_widths[index], length), gate))
    drawing.islands.append((False, db.Box(full_left, diff_bottom, full_right, diff_top)))

    # ring: licons along the bottom and top, plain tap up the sides
    # the ring keeps licon.9 and psd.5a from the gate contacts' cuts, which is more than poly.5 from their pads
    clearance = HALF_CUT + nm("licon.9") + nm("psd.5a")
    inner_left = x_of(left_column) - clearance
    inner_right = x_of(right_column) + clearance
    inner_bottom = diff_bottom - nm("difftap.3")
    inner_top = diff_top + nm("difftap.3")
    ring_row_low = row_at_or_below(inner_bottom - RING_LICON_HEIGHT // 2)
    ring_row_high = row_at_or_above(inner_top + RING_LICON_HEIGHT // 2)
    outer_bottom = min(y_of(ring_row_low) - RING_LICON_HEIGHT // 2, inner_bottom - TAP_SIDE)
    outer_top = max(y_of(ring_row_high) + RING_LICON_HEIGHT // 2, inner_top + TAP_SIDE)
    outer_left, outer_right = inner_left - TAP_SIDE, inner_right + TAP_SIDE
    if outer_left < snap_up(nm("difftap.3") / 2) or outer_right > drawing.width - snap_up(nm("difftap.3") / 2):
        raise SenseLayoutError(f"the pair's ring spans {outer_left} to {outer_right} nm and leaves the cell's "
                               f"{drawing.width} nm")
    ring = db.Region(db.Box(outer_left, outer_bottom, outer_right, outer_top))
    ring -= db.Region(db.Box(inner_left, inner_bottom, inner_right, inner_top))
    for polygon in ring.each():
        for box in db.Region(polygon).decompose_trapezoids_to_region().each():
            canvas.box("tap", *box_tuple(box.bbox()))
    for row, y in ((ring_row_low, y_of(ring_row_low)), (ring_row_high, y_of(ring_row_high))):
        inside = [index for index in range(drawing_columns(drawing))
                  if outer_left + nm("licon.5a") + HALF_CUT <= x_of(index) <= outer_right - nm("licon.5a") - HALF_CUT]
        xs = [x_of(index) for index in inside]
        for x in xs:
            canvas.square("licon", x, y, CUT)
        strip = canvas.box("li", xs[0] - HALF_CUT - nm("li.5"), y - HALF_CUT, xs[-1] + HALF_CUT + nm("li.5"),
                           y + HALF_CUT)
        drawing.li.append(("VSS", strip))
        drawing.pin("VSS", [("li", index, row) for index in inside])
    enclosure = nm("psd.5b")
    # The implant runs out to the cell's sides, so that the rings of neighbouring amplifiers share it.
    implant = db.Region(db.Box(0, outer_bottom - enclosure, drawing.width, outer_top + enclosure))
    implant -= db.Region(db.Box(inner_left + enclosure, inner_bottom + enclosure, inner_right - enclosure,
                                inner_top - enclosure))
    for box in implant.decompose_trapezoids_to_region().each():
        canvas.box("psdm", *box_tuple(box.bbox()))
    enclosure = nm("nsd.5a")
    canvas.box("nsdm", full_left - enclosure, diff_bottom - enclosure, full_right + enclosure, diff_top + enclosure)
    return ring_row_high, db.Box(outer_left, outer_bottom, outer_right, outer_top)


def box_tuple(box):
    return box.left, box.bottom, box.right, box.top


def drawing_columns(drawing):
    return (drawing.width - LEFT - PITCH // 2) // PITCH + 1


def fingers_of(sizes, device, kind, gate, count=1, side="above"):
    w, l = (to_nm(sizes[device][key]) for key in ("w", "l"))
    if w % count:
        raise SizesError(f"sense_amp: {device} of {w} nm can't be split into {count} equal fingers")
    return [Finger(device, kind, gate, w // count, l, side) for _ in range(count)]


def rows_for(fingers, low_row):
    """Diffusion bottom and the pad row above for a row of islands whose pads below sit on low_row."""
    bottom = snap_up(y_of(low_row) + PAD_CLEARANCE)

    # Each contact column must hold a routing row, so a narrow row moves up until one falls inside its pads.
    def holds_row(width):
        _, low, high = column(width)
        return row_at_or_above(bottom + low + 40) <= row_at_or_below(bottom + high - 40)

    while not all(holds_row(finger.width) for finger in fingers):
        bottom += 5
    top = bottom + max(finger.width for finger in fingers)
    return bottom, row_at_or_above(top + PAD_CLEARANCE)


def draw(sizes, width):
    """The sense amplifier's layout for these sizes, drawn to a cell pitch of width nm."""
    drawing = Drawing(width)
    canvas = drawing.canvas
    pfet, pfet_lvt, nfet, nfet_lvt = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

    # the VDD rail on the bottom edge
    rail_half = 160
    canvas.box("met1", 0, 0, width, y_of(0) + rail_half)

    # p-channel rows
    latch_p = fingers_of(sizes, "M6", pfet_lvt, "LREF") + fingers_of(sizes, "M7", pfet_lvt, "LRBL")
    reset = (fingers_of(sizes, "M10", pfet, "SAE") + fingers_of(sizes, "M8", pfet, "SAE", side="below")
             + fingers_of(sizes, "M9", pfet, "SAE") + fingers_of(sizes, "M11", pfet, "SAE", side="below"))
    first_buffer = fingers_of(sizes, "M13", pfet, "LRBL") + fingers_of(sizes, "M17", pfet, "LREF", side="below")
    second_buffer = fingers_of(sizes, "M15", pfet, "BRBL") + fingers_of(sizes, "M19", pfet, "BREF", side="below")
    precharge = fingers_of(sizes, "M20", pfet, "PREB")

    row = 1
    bottom, above = rows_for(reset, row)
    island(drawing, 0, bottom, ["DRBL", "VDD", "LRBL"], reset[:2], above, row)
    island(drawing, 4, bottom, ["LREF", "VDD", "DREF"], reset[2:], above, row)
    ntap = tap_island(drawing, "VDD", 8, bottom, max(reset[0].width, nm("difftap.2")), p_type=False)
    well_bottom = bottom - nm("difftap.8")

    row = above + 3
    bottom, above = rows_for(first_buffer + second_buffer, row)
    island(drawing, 0, bottom, ["BRBL", "VDD", "BREF"], first_buffer, above, row)
    island(drawing, 4, bottom, ["OUTB", "VDD", "OUT"], second_buffer, above, row)

    row = above + 3
    bottom, above = rows_for(latch_p + precharge, row)
    island(drawing, 0, bottom, ["LRBL", "VDD", "LREF"], latch_p, above, row)
    island(drawing, 6, bottom, ["REF", "VREF"], precharge, above, row)
    well_top = max(box.top for p_type, box in drawing.islands if p_type) + nm("difftap.8")

    # n-channel rows
    first_n = fingers_of(sizes, "M12", nfet, "LRBL") + fingers_of(sizes, "M16", nfet, "LREF", side="below")
    second_n = fingers_of(sizes, "M14", nfet, "BRBL") + fingers_of(sizes, "M18", nfet, "BREF", side="below")
    latch_n = fingers_of(sizes, "M4", nfet_lvt, "LREF") + fingers_of(sizes, "M5", nfet_lvt, "LRBL")
    tail = fingers_of(sizes, "M3", nfet, "SAE", count=2)
    tail[1].side = "below"
    capacitor = fingers_of(sizes, "M21", nfet, "REF")

    row = max(above + 3, row_at_or_above(well_top + nm("difftap.9") - PAD_CLEARANCE) + 1)
    bottom, above = rows_for(first_n + second_n, row)
    island(drawing, 0, bottom, ["BRBL", "VSS", "BREF"], first_n, above, row)
    island(drawing, 4, bottom, ["OUTB", "VSS", "OUT"], second_n, above, row)

    row = above + 3
    bottom, above = rows_for(latch_n, row)
    island(drawing, 0, bottom, ["DRBL", "LRBL"], latch_n[:1], above, row)
    island(drawing, 4, bottom, ["LREF", "DREF"], latch_n[1:], above, row)

    row = above + 3
    bottom, above = rows_for(capacitor + tail, row)
    island(drawing, 1, bottom, ["VSS", "VSS"], capacitor, above, row)
    island(drawing, 6, bottom, ["VSS", "TAIL", "VSS"], tail, above, row)

    # the input pair in its ring, and the VSS rail on the top edge
    ring_row, ring = pair(drawing, sizes, above + 2)
    top_row = ring_row + 1
    height = y_of(top_row) + PITCH // 2
    canvas.box("met1", 0, y_of(top_row) - rail_half, width, height)

    # implants, wells and the nitride cut
    for p_type, box in drawing.islands:
        if box.top > ring.bottom:
            continue
        implant = "psdm" if p_type else "nsdm"
        enclosure = nm("psd.5a") if p_type else nm("nsd.5a")
        canvas.box(implant, box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)

    # The well runs past each side by what a p-diffusion on the first column lacks of difftap.8, 85 nm, which
    # the wells of neighbouring amplifiers share. Moving the first column in by a pitch instead rerouted the
    # latch and left a systematic offset near 20 mV.
    overhang = max(0, nm("difftap.8") - (x_of(0) - TO_END))
    canvas.box("nwell", -overhang, min(well_bottom, ntap.bottom - nm("difftap.8")), width + overhang, well_top)
    for finger, gate in drawing.gates:
        if finger.lvt:
            canvas.box("lvtn", gate.left - nm("lvtn.4b"), gate.bottom - nm("lvtn.4b"), gate.right + nm("lvtn.4b"),
                       gate.top + nm("lvtn.4b"))
    cut = nm("licon.15") + HALF_CUT
    for x, y in drawing.contacts:
        canvas.box("npc", x - cut, y - cut, x + cut, y + cut)
    for layer, gap in (("npc", nm("npc.2")), ("psdm", nm("psd.2")), ("nsdm", nm("nsd.2")), ("lvtn", nm("lvtn.2"))):
        closed = canvas.region(layer).sized(gap // 2).merged().sized(-(gap // 2))
        canvas.boxes[layer] = [polygon.bbox() for polygon in closed.decompose_trapezoids_to_region().each()]

    # routing
    router = Router(LEFT, BOTTOM, drawing_columns(drawing), top_row + 1, li_cost=LI_COST)
    for net, box in drawing.li:
        router.block("li", box, net)
    router.block("met1", (0, 0, width, y_of(0) + rail_half), "VDD")
    router.block("met1", (0, y_of(top_row) - rail_half, width, height), "VSS")
    columns = range(drawing_columns(drawing))
    drawing.pin("VDD", [("met1", index, 0) for index in columns])
    drawing.pin("VSS", [("met1", index, top_row) for index in columns])
    ports = {"RBL": ("met2", 8, top_row), "VREF": ("met2", 7, 0), "PREB": ("met2", 6, 0),
             "SAE": ("met2", 5, 0), "OUT": ("met2", 3, 0), "OUTB": ("met2", 2, 0)}
    for net, node in ports.items():
        drawing.pin(net, node)

    # A gate contact has one node, so the met1 above it and each port's node are kept for their own nets.
    for net, pins in drawing.pins.items():
        for pin in pins:
            if isinstance(pin, tuple):
                layer = "met1" if pin[0] == "li" else pin[0]
                router.block(layer, router.pad((layer, *pin[1:])), net)
    for net in ROUTE_ORDER:
        router.route(net, drawing.pins[net])
    routed = router.draw(canvas)

    # outline and labels
    canvas.box("boundary", 0, 0, width, height)
    canvas.label("met1", "VDD", width // 2, y_of(0))
    canvas.label("met1", "VSS", width // 2, y_of(top_row))
    for net, (layer, column_index, row_index) in ports.items():
        canvas.label(layer, net, x_of(column_index), y_of(row_index))

    # The reference line is labelled for the probes of the benches and for check-layout, and the latch nodes for
    # the offset bench's trim search, which reads their imbalance.
    for net in ("REF", "LRBL", "LREF"):
        layer, box = next((layer, box) for layer, box in routed[net] if layer in ("li", "met1", "met2"))
        canvas.label(layer, net, box.center().x, box.center().y)
    return canvas
