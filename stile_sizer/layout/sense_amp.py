from dataclasses import dataclass, replace

import klayout.db as db

from ..sizes import SizesError
from .canvas import Canvas, snap, snap_up, to_nm
from .device import CUT, HALF_CUT, TO_END, TO_GATE, column, poly_contact
from .router import PAD, Router
from .rules_sky130 import RULES, nm

PITCH = 460

# The first column sits at 220 nm so that column 8 falls on the cell's RBL at 3900 nm.
LEFT = 220
BOTTOM = 230

# a poly contact's centre from the diffusion edge, clear of licon.14 and of the contact pads by li.3
PAD_CLEARANCE = HALF_CUT + nm("li.5") + nm("li.3") + HALF_CUT + 10

TAP_SIDE = nm("difftap.1")
PAD_HALF = PAD["met1"] // 2
RING_LICON_HEIGHT = CUT + 2 * nm("licon.7")

PAIR_FINGERS = 4
PAIR_COLUMNS = (1, 8)
PAIR_GATES = ("dummy", "M1", "M1", "M2", "M2", "M2", "M2", "M1", "M1", "dummy")
PAIR_CONTACTS = ("TAIL", "TAIL", "DRBL", "TAIL", "DREF", "TAIL", "DREF", "TAIL", "DRBL", "TAIL", "TAIL")

PORTS = ("VDD", "VSS", "RBL", "VREF", "PREB", "SAE", "OUT", "OUTB")

# The REF half is drawn and mirrored about the cell's middle grid line into the RBL half, so each device and net
# of one half has its image in the other.
IMAGES = {"DREF": "DRBL", "LREF": "LRBL", "BREF": "BRBL", "OUT": "OUTB", "M2": "M1", "M5": "M4", "M7": "M6",
          "M9": "M8", "M11": "M10", "M16": "M12", "M17": "M13", "M18": "M14", "M19": "M15"}
IMAGES.update({image: name for name, image in list(IMAGES.items())})

# REF's trunk runs up the column of M2's gate contacts, and RBL's up its image
INPUT_COLUMN = PAIR_COLUMNS[0]

# The comb of REF's load spans these grid columns, its fingers at the least met1 and met2 pitch.
COMB_COLUMNS = (1, 6)
COMB_PITCH = nm("m1.1") + nm("m1.2")
COMB_ROWS = 10

# the replica of the column's read devices on REF, fingers sharing drains
REPLICA_FINGERS = 6

# li1 costs four steps of metal, since it is resistive and blocks the device rows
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


def image(name):
    return IMAGES.get(name, name)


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
        self.trunks = {}
        self.drain_columns = None

    def pin(self, net, node):
        self.pins.setdefault(net, []).append(node)

    def terminal(self, net, box, column_index):
        self.li.append((net, box))
        rows = range(row_at_or_above(box.bottom + 40), row_at_or_below(box.top - 40) + 1)
        if not rows:
            raise SenseLayoutError(f"the {net} contact at column {column_index} spans no routing row")
        self.pin(net, [("li", column_index, row) for row in rows])

    @property
    def last_column(self):
        return drawing_columns(self) - 1

    def mark(self):
        """What is drawn so far, for mirror_since."""
        return ({layer: len(boxes) for layer, boxes in self.canvas.boxes.items()},
                {net: len(pins) for net, pins in self.pins.items()},
                len(self.li), len(self.islands), len(self.contacts), len(self.gates))

    def mirror_since(self, mark):
        """Draw the image of everything drawn since the mark about the middle grid line, nets and devices renamed."""
        boxes, pins, li, islands, contacts, gates = mark
        axis = x_of(0) + x_of(self.last_column)

        def flip(box):
            return db.Box(axis - box.right, box.bottom, axis - box.left, box.top)

        for layer in list(self.canvas.boxes):
            for box in self.canvas.boxes[layer][boxes.get(layer, 0):]:
                self.canvas.boxes[layer].append(flip(box))
        new = [(net, pin) for net in self.pins for pin in self.pins[net][pins.get(net, 0):]]
        for net, pin in new:
            nodes = pin if isinstance(pin, list) else [pin]
            images = [(layer, self.last_column - column, row) for layer, column, row in nodes]
            self.pin(image(net), images if isinstance(pin, list) else images[0])
        self.li += [(image(net), flip(box)) for net, box in self.li[li:]]
        self.islands += [(p_type, flip(box)) for p_type, box in self.islands[islands:]]
        self.contacts += [(axis - x, y) for x, y in self.contacts[contacts:]]
        self.gates += [(replace(finger, device=image(finger.device), gate=image(finger.gate)), flip(box))
                       for finger, box in self.gates[gates:]]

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
        if finger.side in ("above", "bar"):
            pad_column = first + (last - first) // 2
            pad_y = y_of(above_row)
            canvas.box("poly", gate_left, bottom - nm("poly.8"), gate_right, pad_y)
        else:
            pad_column = first + -(-(last - first) // 2)
            pad_y = y_of(below_row)
            canvas.box("poly", gate_left, pad_y, gate_right, top + nm("poly.8"))
        drawing.gates.append((finger, db.Box(gate_left, bottom, gate_right, top)))
        if finger.side == "bar":
            continue
        pad_x = x_of(pad_column)
        half = nm("poly.1a") // 2
        canvas.box("poly", min(pad_x, gate_left), pad_y - half, max(pad_x, gate_right), pad_y + half)
        drawing.gate_contact(finger.gate, pad_column, above_row if finger.side == "above" else below_row)

    # Gates on a bar are joined above the island by one poly strip with a single contact over the middle gap,
    # since a contact for each gate on neighbouring columns would break poly.2.
    barred = [gate for finger, gate in drawing.gates[-len(fingers):] if finger.side == "bar"]
    if barred:
        half = nm("poly.1a") // 2
        canvas.box("poly", barred[0].left, y_of(above_row) - half, barred[-1].right, y_of(above_row) + half)
        drawing.gate_contact(fingers[0].gate, columns[len(columns) // 2], above_row)
    drawing.islands.append((fingers[0].p_channel, db.Box(left, bottom, right, bottom + width)))
    return columns


def tap_island(drawing, net, columns, bottom, height, p_type):
    """A tap with a contact column at each of the given grid columns."""
    canvas = drawing.canvas
    side = HALF_CUT + nm("licon.5a")
    box = canvas.box("tap", x_of(columns[0]) - side, bottom, x_of(columns[-1]) + side, bottom + height)
    cuts, low, high = column(height)
    for column_index in columns:
        x = x_of(column_index)
        for offset in cuts:
            canvas.box("licon", x - HALF_CUT, bottom + offset, x + HALF_CUT, bottom + offset + CUT)
        drawing.terminal(net, canvas.box("li", x - HALF_CUT, bottom + low, x + HALF_CUT, bottom + high), column_index)
    implant = "psdm" if p_type else "nsdm"
    enclosure = nm("psd.5b") if p_type else nm("nsd.5b")
    canvas.box(implant, box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
    return box


def pair(drawing, sizes, bottom_row):
    """The input pair, fingers across the cell stacked as dummy A A B B B B A A dummy, in a closed p-tap ring.

    Each drain is joined by a met2 trunk over the stack, DREF's on a column over its contacts and DRBL's on its
    image, and both trunks span the rows of all four drain contacts, so that they are drawn alike although DRBL's
    contacts lie further apart. The rows of the drain contacts and of the gate contacts are kept by net in
    drawing.trunks."""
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

    # Every finger is centred on the cell's middle grid line, so that the stack is its own image whatever the two
    # devices' widths, and a contact region between fingers of two widths steps out poly.4 clear of the narrower
    # gate.
    widths = {"M1": finger_width, "M2": other_width}
    widths["dummy"] = finger_width

    def across(width):
        left = snap(centre - width / 2)
        return left, left + width

    full_left, full_right = across(widest)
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
        left, right = across(narrow)
        canvas.box("diff", left, start, right, stop)
        if below is not None and above is not None and below != above:
            if below > above:
                canvas.box("diff", across(below)[0], start, across(below)[1], stop - nm("poly.4"))
            else:
                canvas.box("diff", across(above)[0], start + nm("poly.4"), across(above)[1], stop)

        # contacts across the narrower width
        y = y_of(row)
        cuts, low, high = column(narrow)
        for offset in cuts:
            canvas.box("licon", left + offset, y - HALF_CUT, left + offset + CUT, y + HALF_CUT)
        strip = canvas.box("li", left + low, y - HALF_CUT, left + high, y + HALF_CUT)
        drawing.li.append((net, strip))
        inside = [index for index in range(drawing_columns(drawing))
                  if strip.left + 40 <= x_of(index) <= strip.right - 40]
        if net in ("DRBL", "DREF"):
            drawing.trunks.setdefault(net, []).append(row)
            known = inside if drawing.drain_columns is None else drawing.drain_columns
            drawing.drain_columns = [index for index in known if index in inside]
        else:
            drawing.pin(net, [("li", index, row) for index in inside])

    # Gates and their contacts, A on the right under RBL and B on the left. Each dummy's gate is tied to the TAIL
    # diffusion on both its sides, so that it is one shorted device and carries no current, and is contacted at
    # both ends, as the image of itself.
    if step_rows % 2:
        raise SenseLayoutError("the pair's finger pitch must be an even number of rows")
    nets = {"M1": "RBL", "M2": "REF", "dummy": "TAIL"}
    for index, device in enumerate(PAIR_GATES):
        row = contact_rows[index] + step_rows // 2
        low_edge, high_edge = gate_edges[index]
        left, right = across(gate_widths[index])
        canvas.box("diff", left, low_edge, right, high_edge)
        gate = db.Box(left, low_edge, right, high_edge)
        if device == "dummy":
            canvas.box("poly", x_of(left_column), low_edge, x_of(right_column), high_edge)
            drawing.gate_contact(nets[device], left_column, row)
            drawing.gate_contact(nets[device], right_column, row)
        elif device == "M2":
            canvas.box("poly", x_of(left_column), low_edge, right + nm("poly.8"), high_edge)
            drawing.gate_contact(nets[device], left_column, row)
        else:
            canvas.box("poly", left - nm("poly.8"), low_edge, x_of(right_column), high_edge)
            drawing.gate_contact(nets[device], right_column, row)
        drawing.trunks.setdefault(nets[device], []).append(row)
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


def comb(drawing, first_row, rows):
    """REF's wire load: met1 fingers across and met2 fingers along the cell, alternately REF and VSS, over the
    given grid rows. REF's met1 spine lies under REF's trunk on the first comb column, and VSS's met1 spine on the
    last, with a via to the VSS spine of the met2 fingers there. VSS's spine runs down to the row below, where its
    node is clear of the fingers. Returns each net's drawn (layer, box) shapes."""
    canvas = drawing.canvas
    left, right = (x_of(column_index) for column_index in COMB_COLUMNS)
    half_pad = PAD_HALF
    bottom, top = y_of(first_row) - half_pad, y_of(first_row + rows - 1) + half_pad
    shapes = {"REF": [], "VSS": []}

    def draw_box(net, layer, *box):
        shapes[net].append((layer, canvas.box(layer, *box)))

    # met1 spines and fingers
    draw_box("REF", "met1", left - half_pad, bottom, left + half_pad, top)
    draw_box("VSS", "met1", right - half_pad, y_of(first_row - 1) - half_pad, right + half_pad, top)
    width = nm("m1.1")
    y, index = bottom, 0
    while y + width <= top:
        if index % 2:
            draw_box("REF", "met1", left + half_pad, y, right - half_pad - nm("m1.2"), y + width)
        else:
            draw_box("VSS", "met1", left + half_pad + nm("m1.2"), y, right - half_pad, y + width)
        y += COMB_PITCH
        index += 1

    # met2 fingers, REF's joined along the top to its trunk and VSS's along the bottom, with a via to its spine
    spine = nm("m2.1") * 2
    first = left + half_pad + nm("m2.2")
    x, index = first, 0
    while x + nm("m2.1") <= right + half_pad:
        if index % 2:
            draw_box("REF", "met2", x, bottom + spine + nm("m2.2"), x + nm("m2.1"), top)
        else:
            draw_box("VSS", "met2", x, bottom, x + nm("m2.1"), top - spine - nm("m2.2"))
        last = x
        x += COMB_PITCH
        index += 1
    draw_box("REF", "met2", left - half_pad, top - spine, last + nm("m2.1"), top)
    draw_box("VSS", "met2", first, bottom, right + half_pad, bottom + spine)
    canvas.square("via", right, bottom + spine // 2, nm("via.1a"))
    return shapes


def draw(sizes, width):
    """The sense amplifier's layout for these sizes, drawn to a cell pitch of width nm."""
    return plan(sizes, width)[0]


def plan(sizes, width):
    """The canvas of the sense amplifier with the drawing and the router that made it."""
    drawing = Drawing(width)
    canvas = drawing.canvas
    last = drawing.last_column
    if last % 2 == 0:
        raise SenseLayoutError(f"a pitch of {width} nm gives {last + 1} grid columns, and the mirror needs an even "
                               f"number")
    pfet, pfet_lvt, nfet, nfet_lvt = "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt"

    # the VDD rail on the bottom edge
    rail_half = 160
    canvas.box("met1", 0, 0, width, y_of(0) + rail_half)

    # fingers of the REF half; the RBL half is their image
    reset = fingers_of(sizes, "M11", pfet, "SAE") + fingers_of(sizes, "M9", pfet, "SAE", side="below")
    buffer_p = fingers_of(sizes, "M19", pfet, "BREF") + fingers_of(sizes, "M17", pfet, "LREF", side="below")
    precharge = fingers_of(sizes, "M20", pfet, "PREB")
    latch_p = fingers_of(sizes, "M7", pfet_lvt, "LRBL")
    buffer_n = fingers_of(sizes, "M18", nfet, "BREF") + fingers_of(sizes, "M16", nfet, "LREF", side="below")
    latch_n = fingers_of(sizes, "M5", nfet_lvt, "LRBL")
    tail = fingers_of(sizes, "M3", nfet, "SAE", count=2)[:1]
    replica = fingers_of(sizes, "M21", nfet, "VSS", count=REPLICA_FINGERS, side="bar")

    # p-channel rows
    row = 1
    bottom, above = rows_for(reset, row)
    mark = drawing.mark()
    island(drawing, 0, bottom, ["DREF", "VDD", "LREF"], reset, above, row)
    drawing.mirror_since(mark)
    ntap = tap_island(drawing, "VDD", [last // 2, last // 2 + 1], bottom, max(reset[0].width, nm("difftap.2")),
                      p_type=False)
    well_bottom = bottom - nm("difftap.8")

    row = above + 3
    bottom, above = rows_for(buffer_p, row)
    mark = drawing.mark()
    island(drawing, 0, bottom, ["OUT", "VDD", "BREF"], buffer_p, above, row)
    drawing.mirror_since(mark)

    row = above + 3
    bottom, above = rows_for(latch_p, row)
    mark = drawing.mark()
    island(drawing, 1, bottom, ["VDD", "LREF"], latch_p, above, row)
    drawing.mirror_since(mark)
    well_top = max(box.top for p_type, box in drawing.islands if p_type) + nm("difftap.8")

    # n-channel rows
    row = max(above + 3, row_at_or_above(well_top + nm("difftap.9") - PAD_CLEARANCE) + 1)
    bottom, above = rows_for(buffer_n, row)
    mark = drawing.mark()
    island(drawing, 0, bottom, ["OUT", "VSS", "BREF"], buffer_n, above, row)
    drawing.mirror_since(mark)

    # a substrate tap within LU.2 of the n-channel rows, which lie far from the pair's ring
    tap_height = nm("difftap.2")
    tap_island(drawing, "VSS", [last // 2, last // 2 + 1], y_of(row_at_or_above(bottom + tap_height // 2)) -
               tap_height // 2, tap_height, p_type=True)

    row = above + 3
    bottom, above = rows_for(latch_n, row)
    mark = drawing.mark()
    island(drawing, 1, bottom, ["DREF", "LREF"], latch_n, above, row)
    drawing.mirror_since(mark)

    row = above + 3
    bottom, above = rows_for(tail, row)
    mark = drawing.mark()
    island(drawing, 2, bottom, ["VSS", "TAIL"], tail, above, row)
    drawing.mirror_since(mark)

    # the input pair in its ring
    ring_row, ring = pair(drawing, sizes, above + 2)

    # REF's load above the ring: the comb, the replica of the column's read devices and REF's precharge device
    comb_row = ring_row + 1
    row = comb_row + COMB_ROWS
    bottom, above = rows_for(replica, row)
    island(drawing, 0, bottom, ["VSS", "REF"] * (len(replica) // 2) + ["VSS"], replica, above, row)
    replica_top = bottom + replica[0].width

    # The precharge device's well is tied to VREF, its source, so that no VDD runs up to it past the latch.
    row = above + 3
    while rows_for(precharge, row)[0] - nm("difftap.8") < replica_top + nm("difftap.9"):
        row += 1
    bottom, above = rows_for(precharge, row)
    island(drawing, INPUT_COLUMN, bottom, ["REF", "VREF"], precharge, above, row)
    tap_height = nm("difftap.2")
    tap = tap_island(drawing, "VREF", [INPUT_COLUMN + 3], y_of(row_at_or_above(bottom + tap_height // 2)) -
                     tap_height // 2, tap_height, p_type=False)
    top_well = (drawing.islands[-1][1] + tap).enlarged(nm("difftap.8"))

    # the VSS rail on the top edge
    top_row = above + 2
    height = y_of(top_row) + PITCH // 2
    canvas.box("met1", 0, y_of(top_row) - rail_half, width, height)

    # implants, wells and the nitride cut
    for p_type, box in drawing.islands:
        if ring.contains(box.center()):
            continue
        implant = "psdm" if p_type else "nsdm"
        enclosure = nm("psd.5a") if p_type else nm("nsd.5a")
        canvas.box(implant, box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)

    # The well runs past each side by what a p-diffusion on the first column lacks of difftap.8, 85 nm, which
    # the wells of neighbouring amplifiers share.
    overhang = max(0, nm("difftap.8") - (x_of(0) - TO_END))
    canvas.box("nwell", -overhang, min(well_bottom, ntap.bottom - nm("difftap.8")), width + overhang, well_top)
    canvas.box("nwell", *box_tuple(top_well))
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

    # routing grid, blockages and ports
    router = Router(LEFT, BOTTOM, last + 1, top_row + 1, li_cost=LI_COST)
    for net, box in drawing.li:
        router.block("li", box, net)
    router.block("met1", (0, 0, width, y_of(0) + rail_half), "VDD")
    router.block("met1", (0, y_of(top_row) - rail_half, width, height), "VSS")
    combed = comb(drawing, comb_row, COMB_ROWS)
    for net, shapes in combed.items():
        for layer, box in shapes:
            router.block(layer, box, net)
    columns = range(last + 1)
    drawing.pin("VDD", [("met1", index, 0) for index in columns])
    rail = [("met1", index, top_row) for index in columns]
    ports = {"RBL": ("met2", last - INPUT_COLUMN, top_row), "OUT": ("met2", 2, 0), "OUTB": ("met2", last - 2, 0),
             "SAE": ("met2", last // 2, 0), "VREF": ("met2", INPUT_COLUMN + 1, top_row),
             "PREB": ("met2", INPUT_COLUMN + 2, top_row)}
    for net, node in ports.items():
        drawing.pin(net, node)

    # A gate contact has one node, so the met1 above it and each port's node are kept for their own nets.
    for net, pins in drawing.pins.items():
        for pin in pins:
            if isinstance(pin, tuple):
                layer = "met1" if pin[0] == "li" else pin[0]
                router.block(layer, router.pad((layer, *pin[1:])), net)

    # The pair's drains and inputs are joined by met2 trunks laid out here rather than searched, each the image of
    # its partner's and of its length, with vias down to its own contacts. The input trunks run on to the top
    # edge, where RBL is a port, and REF's is joined there by its load. DREF's trunk takes the first column over
    # every drain contact, and DRBL's its image.
    trunk_column = min(drawing.drain_columns or [last])
    if last - trunk_column not in drawing.drain_columns:
        raise SenseLayoutError("the pair's drain contacts hold no pair of grid columns that are images")
    drains = range(min(drawing.trunks["DRBL"] + drawing.trunks["DREF"]),
                   max(drawing.trunks["DRBL"] + drawing.trunks["DREF"]) + 1)
    inputs = range(min(drawing.trunks["RBL"] + drawing.trunks["REF"]), top_row + 1)
    trunks = (("DREF", trunk_column, drains, drawing.trunks["DREF"]),
              ("DRBL", last - trunk_column, drains, drawing.trunks["DRBL"]),
              ("REF", INPUT_COLUMN, inputs, drawing.trunks["REF"]),
              ("RBL", last - INPUT_COLUMN, inputs, drawing.trunks["RBL"]))
    for net, trunk_column, span, contacts in trunks:
        for layer in ("met1", "met2"):
            for row_index in contacts:
                router.block(layer, router.pad((layer, trunk_column, row_index)), net)
        router.block("met2", router.wire("met2", (trunk_column, span[0]), (trunk_column, span[-1])), net)
    for net, trunk_column, span, contacts in trunks:
        nodes = [("met2", trunk_column, row_index) for row_index in span]
        vias = [(layer, trunk_column, row_index) for row_index in contacts for layer in ("li", "met1")]
        for row_index in contacts:
            nodes += [("met1", trunk_column, row_index), ("li", trunk_column, row_index)]
        if net == "REF":
            joined = [comb_row, comb_row + COMB_ROWS - 1]
            nodes += [("met1", trunk_column, row_index) for row_index in joined]
            vias += [("met1", trunk_column, row_index) for row_index in joined]
        router.place(net, nodes, vias=vias, pins=[("li", trunk_column, row_index) for row_index in contacts])
        if net in ("DRBL", "DREF"):
            drawing.pin(net, [("met2", trunk_column, row_index) for row_index in span])

    # Nets of one half are routed in the REF half and mirrored, and the nets common to both halves are routed
    # with their images. The latch nodes cross the middle once each, the only wiring that is not mirrored. The
    # nets of REF's load and precharge, which have no image, are routed first, since they keep to the top rows.
    half = (last + 1) // 2

    def of_half(net, left):
        found = []
        for pin in drawing.pins[net]:
            nodes = pin if isinstance(pin, list) else [pin]
            if all((node[1] < half) == left for node in nodes):
                found.append(pin)
        return found

    for net in ("PREB", "VREF"):
        router.route(net, drawing.pins[net])
    router.extend("REF", [pin for pin in drawing.pins["REF"] if not in_pair(pin, ring)])
    symmetric = [pin for pin in drawing.pins["VSS"] if not beyond(pin, ring_row)]
    router.route_mirrored("VSS", symmetric)
    router.extend("VSS", [pin for pin in drawing.pins["VSS"] if beyond(pin, ring_row)] + [rail] +
                  [("met1", COMB_COLUMNS[1], ring_row)])
    for net in ("VDD", "TAIL"):
        router.route_mirrored(net, drawing.pins[net])
    router.route_mirrored("DREF", drawing.pins["DREF"], partner="DRBL")
    for left in (True, False):
        router.route_mirrored("LREF", of_half("LREF", left), partner="LRBL")
    for net in ("LREF", "LRBL"):
        drains = [node for node in router.paths[net] if (node[1] < half) == (net == "LREF")]
        router.extend(net, [[node for node in router.paths[net] if (node[1] < half) != (net == "LREF")]],
                      start=drains)
    router.route_mirrored("BREF", drawing.pins["BREF"], partner="BRBL")
    router.route_mirrored("SAE", [pin for pin in drawing.pins["SAE"] if pin != ports["SAE"]])
    router.extend("SAE", [ports["SAE"]])
    router.route_mirrored("OUT", drawing.pins["OUT"], partner="OUTB")
    routed = router.draw(canvas)
    fill_holes(canvas)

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
    return canvas, drawing, router


def in_pair(pin, ring):
    nodes = pin if isinstance(pin, list) else [pin]
    return all(ring.bottom <= y_of(row) <= ring.top for _, _, row in nodes)


def beyond(pin, row):
    nodes = pin if isinstance(pin, list) else [pin]
    return all(node[2] > row for node in nodes)


def fill_holes(canvas):
    """Fill each hole in the drawn met1 and met2 below the least area of m1.7 and m2.7 that holds no other shape.
    A net routed with its own image may close a loop round such a hole."""
    for layer, rule in (("met1", "m1.7"), ("met2", "m2.7")):
        merged = canvas.region(layer)
        for polygon in merged.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                if hole.area() >= RULES[rule] * 1e6:
                    continue
                box = hole.bbox()
                if (merged & db.Region(box)).area() == box.area() - hole.area():
                    canvas.box(layer, *box_tuple(box))
