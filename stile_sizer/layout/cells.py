from dataclasses import dataclass

from ..sizes import SizesError
from .canvas import Canvas, snap, snap_up, to_nm
from .device import (HALF_CUT, METAL_PAD_REACH, TO_END, TO_GATE, VIA_PAD_ALONG, Gate, column, gap, gate_poly,
                     poly_contact, row, tap, via_stack)
from .rules_sky130 import nm


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


QSRAM9T = (
    Device("M1", "nfet_01v8", "Q", "QB", "VSS", "VSS"),
    Device("M2", "nfet_01v8", "Q", "WWL", "WBL", "VSS"),
    Device("M3", "pfet_01v8", "Q", "QB", "VV", "VDD"),
    Device("M4", "nfet_01v8", "QB", "Q", "VSS", "VSS"),
    Device("M5", "nfet_01v8", "QB", "WWL", "WBLB", "VSS"),
    Device("M6", "pfet_01v8", "QB", "Q", "VV", "VDD"),
    Device("M7", "nfet_01v8_lvt", "RN", "QB", "VSS", "VSS"),
    Device("M8", "nfet_01v8", "RBL", "RWL", "RN", "VSS"),
    Device("M9", "pfet_01v8_lvt", "VV", "WWLB", "VDD", "VDD"),
)

SRAM8T = (
    Device("M1", "nfet_01v8", "Q", "QB", "VSS", "VSS"),
    Device("M2", "nfet_01v8", "Q", "WWL", "WBL", "VSS"),
    Device("M3", "pfet_01v8", "Q", "QB", "VDD", "VDD"),
    Device("M4", "nfet_01v8", "QB", "Q", "VSS", "VSS"),
    Device("M5", "nfet_01v8", "QB", "WWL", "WBLB", "VSS"),
    Device("M6", "pfet_01v8", "QB", "Q", "VDD", "VDD"),
    Device("M7", "nfet_01v8_lvt", "RN", "QB", "VSS", "VSS"),
    Device("M8", "nfet_01v8", "RBL", "RWL", "RN", "VSS"),
)

TABLES = {"qsram9t": QSRAM9T, "sram8t": SRAM8T, "sram8t_same": SRAM8T}

# rows of the floorplan, left to right; the header row exists only where the table has M9
WRITE_ROW = ("M2", "M1", "M4", "M5")
READ_ROW = ("M7", "M8")
PULL_UP_ROW = ("M3", "M6")
HEADER_ROW = ("M9",)

BITLINES = ("WBL", "WBLB", "RBL")

# half of each spacing rule is kept from the outline, so that mirrored neighbours abut cleanly
EDGE_DIFF = snap_up(nm("difftap.3") / 2)
EDGE_POLY = snap_up(nm("poly.2") / 2)
EDGE_LI = snap_up(nm("li.3") / 2)
TAP_HEIGHT = nm("difftap.2")
RAIL = nm("ct.1") + 2 * nm("m1.4")
WORD_LINE = nm("ct.1") + 2 * nm("m1.4")
BITLINE = nm("via.1a") + 2 * nm("m2.4")
STACK = nm("difftap.2") // 2


def chain(table, names, first=None):
    """The nets of a row's terminals, left to right, such that neighbours share a terminal."""
    devices = [table[name] for name in names]
    ends = [{one.drain, one.source} for one in devices]
    if len(devices) == 1:
        start = first if first in ends[0] else sorted(ends[0])[0]
        return [start, *(ends[0] - {start})] if len(ends[0]) == 2 else [start, start]
    nets = []
    for one, other in zip(ends, ends[1:]):
        shared = one & other
        if len(shared) != 1:
            raise LayoutError(f"{' '.join(names)} share no single terminal, so they can't be drawn as one row")
        nets.append(shared.pop())
    head = ends[0] - {nets[0]}
    tail = ends[-1] - {nets[-1]}
    return [head.pop() if head else nets[0], *nets, tail.pop() if tail else nets[-1]]


def check_kinds(table, names, polarity):
    for name in names:
        if not table[name].kind.startswith(polarity):
            raise LayoutError(f"{name} is a {table[name].kind}, and its place in the floorplan is for a {polarity}")


def gates_of(table, sizes, names):
    gates = []
    for name in names:
        width, length = (to_nm(sizes[name][key]) for key in ("w", "l"))
        least = nm("poly.1b") if table[name].kind == "pfet_01v8_lvt" else nm("poly.1a")
        if width < nm("difftap.2") or length < least:
            raise SizesError(f"{name}: W {width / 1000:g} um or L {length / 1000:g} um is below the kit's least")
        gates.append(Gate(name, table[name].kind, 0, length, width))
    return gates


def place_column(gates, centre):
    for gate in gates:
        gate.left = snap(centre - gate.length / 2)


def footprint(gates):
    return min(gate.left for gate in gates), max(gate.right for gate in gates)


def pad_span(height):
    _, low, high = column(height)
    return low, high


def drop(canvas, pad, y):
    """An mcon at height y over a contact column, with the li1 pad stretched to hold it."""
    x = pad.center().x
    canvas.box("li", pad.left, min(pad.bottom, y - HALF_CUT), pad.right, max(pad.top, y + HALF_CUT))
    canvas.square("mcon", x, y, nm("ct.1"))


def draw(cell, sizes):
    """The cell's layout for these sizes ({device: {"w": um, "l": um}})."""
    if cell not in TABLES:
        raise LayoutError(f"no floorplan for {cell}")
    table = {device.name: device for device in TABLES[cell]}
    missing = sorted(set(table) - set(sizes))
    if missing:
        raise SizesError(f"{cell}: the sizes lack {', '.join(missing)}")
    header = "M9" in table
    canvas = Canvas()

    # nets of the rows
    check_kinds(table, WRITE_ROW + READ_ROW, "nfet")
    check_kinds(table, PULL_UP_ROW + (HEADER_ROW if header else ()), "pfet")
    write_nets = chain(table, WRITE_ROW)
    read_nets = chain(table, READ_ROW, "VSS")
    up_nets = chain(table, PULL_UP_ROW)
    head_nets = chain(table, HEADER_ROW, "VDD") if header else []
    q, qb = write_nets[1], write_nets[3]
    if up_nets[0] != q or up_nets[2] != qb:
        raise LayoutError(f"{cell}: the pull-up row ends on {up_nets[0]} and {up_nets[2]}, not on {q} and {qb}")
    if table["M1"].gate != table["M3"].gate or table["M4"].gate != table["M6"].gate:
        raise LayoutError(f"{cell}: M1 and M3, or M4 and M6, have different gates and can't share a poly line")
    if table["M1"].gate != qb or table["M4"].gate != q or table["M7"].gate != qb:
        raise LayoutError(f"{cell}: the latch is not cross-coupled as the floorplan draws it")
    word_line, read_line = table["M2"].gate, table["M8"].gate
    ground, supply = table["M1"].body, table["M3"].body
    if table["M5"].gate != word_line:
        raise LayoutError(f"{cell}: M2 and M5 are on different word lines")
    for nets in (write_nets[::4], read_nets[2:]):
        if any(net not in BITLINES for net in nets):
            raise LayoutError(f"{cell}: a row ends on {nets}, which is no bitline")

    write = gates_of(table, sizes, WRITE_ROW)
    read = gates_of(table, sizes, READ_ROW)
    up = gates_of(table, sizes, PULL_UP_ROW)
    head = gates_of(table, sizes, HEADER_ROW) if header else []
    m2, m1, m4, m5 = write
    m3, m6 = up
    column1, column2 = [m1, m3], [m4, m6]

    # x of the write and pull-up rows
    bitline_contact = EDGE_DIFF + TO_END
    m2.left = bitline_contact + TO_GATE
    place_column(column1, 0)
    offset = m2.right + gap(m2, m1) - footprint(column1)[0]
    place_column(column1, offset)
    q_contact = min(m2.right + TO_GATE, footprint(column1)[0] - TO_GATE)

    # The cross-coupling poly contacts sit off their lines, clear of the Q and QB straps by li.3.
    strap_clear = 2 * HALF_CUT + nm("li.3")
    pad_half = HALF_CUT + nm("licon.8a")
    qb_gate_contact = max(q_contact + strap_clear, snap(sum(footprint(column1)) / 2))
    left2 = max(footprint(column1)[1] + gap(m1, m4), qb_gate_contact + pad_half + nm("poly.2"))
    while True:
        place_column(column2, 0)
        place_column(column2, left2 - footprint(column2)[0])
        qb_contact = footprint(column2)[1] + TO_GATE
        q_gate_contact = min(qb_contact - strap_clear, snap(sum(footprint(column2)) / 2))
        short = footprint(column1)[1] + nm("poly.2") - (q_gate_contact - pad_half)
        if short <= 0:
            break
        left2 += short
    middle = snap((footprint(column1)[1] + footprint(column2)[0]) / 2)
    m5.left = footprint(column2)[1] + gap(m4, m5)
    blb_contact = m5.right + TO_GATE
    word_contacts = (min(q_contact - strap_clear, m2.centre), max(qb_contact + strap_clear, m5.centre))

    # x of the read row and the substrate tap
    read_start = blb_contact + TO_END + nm("difftap.3")
    m7, m8 = read
    read_vss = read_start + TO_END
    m7.left = read_vss + TO_GATE
    m8.left = m7.right + gap(m7, m8, contacted=False)
    rbl_contact = m8.right + TO_GATE
    read_end = rbl_contact + TO_END
    ptap_contact = read_end + nm("difftap.3") + TO_END
    right = ptap_contact + TO_END + EDGE_DIFF

    # x of the n-well tap and the header
    up_start, up_end = q_contact - TO_END, qb_contact + TO_END
    ntap_contact = up_end + nm("difftap.3") + TO_END
    if header:
        m9 = head[0]
        head_vdd = ntap_contact + TO_END + nm("difftap.3") + TO_END
        m9.left = head_vdd + TO_GATE
        head_vv = m9.right + TO_GATE
        right = max(right, head_vv + TO_END + max(EDGE_DIFF, nm("difftap.8")))
    else:
        right = max(right, ntap_contact + TO_END + max(EDGE_DIFF, nm("difftap.10")))

    # y of the rows and of the poly contact tracks
    write_bottom = RAIL + nm("m1.2") + VIA_PAD_ALONG - STACK
    write_bottom = max(write_bottom, EDGE_POLY + nm("poly.8"))
    lower_top = write_bottom + max(max(gate.width for gate in write + read), TAP_HEIGHT)
    lower_pads = max(write_bottom + pad_span(gate.width)[1] for gate in write + read)
    read_track = max(lower_top + nm("licon.14") + HALF_CUT, lower_pads + nm("li.3") + METAL_PAD_REACH)
    write_track = read_track + max(2 * (HALF_CUT + nm("licon.8")) + nm("poly.2"),
                                   METAL_PAD_REACH + nm("li.3") + HALF_CUT)
    last_track = write_track
    if header:
        header_track = write_track + WORD_LINE + nm("m1.2")
        last_track = header_track
    upper_low = min(pad_span(gate.width)[0] for gate in up + head)
    upper_bottom = max(last_track + HALF_CUT + nm("licon.9") + nm("psd.5a"),
                       last_track + METAL_PAD_REACH + nm("li.3") - upper_low,
                       lower_top + nm("difftap.9") + nm("difftap.8"))
    upper_top = upper_bottom + max(max(gate.width for gate in up + head), TAP_HEIGHT)

    # rows
    write_pads = row(canvas, write_bottom, write, [bitline_contact, q_contact, middle, qb_contact, blb_contact])
    read_pads = row(canvas, write_bottom, read, [read_vss, None, rbl_contact])
    up_pads = row(canvas, upper_bottom, up, [q_contact, middle, qb_contact])
    head_pads = row(canvas, upper_bottom, head, [head_vdd, head_vv]) if header else []
    ptap, ptap_pad = tap(canvas, ptap_contact, write_bottom, TAP_HEIGHT)
    ntap, ntap_pad = tap(canvas, ntap_contact, upper_bottom, TAP_HEIGHT)

    # poly: gates, lines and contacts
    for gate in write + read:
        gate_poly(canvas, gate, write_bottom)
    for gate in up + head:
        gate_poly(canvas, gate, upper_bottom)
    contacts = []

    def contact(x, y, metal=False):
        contacts.append((x, y))
        return poly_contact(canvas, x, y, metal)

    # A shared line takes the width of its longest gate only where it is poly.4 clear of both bands, and each
    # gate reaches it at its own length.
    def line(gates, low, high):
        start, end = footprint(gates)
        canvas.box("poly", start, low, end, high)

    lower_edge, upper_edge = lower_top + nm("poly.4"), upper_bottom - nm("poly.4")
    for lower, upper in (column1, column2):
        line([lower], write_bottom + lower.width, lower_edge)
        line([upper], upper_edge, upper_bottom)
        line([lower, upper], lower_edge, upper_edge)
    line([m2], write_bottom + m2.width, write_track)
    line([m5], write_bottom + m5.width, write_track)
    line([m7], write_bottom + m7.width, read_track)
    line([m8], write_bottom + m8.width, read_track)
    qb_gate_pad = contact(qb_gate_contact, read_track)
    q_gate_pad = contact(q_gate_contact, write_track)
    read_gate_pad = contact(m7.centre, read_track)
    for x in word_contacts:
        contact(x, write_track, metal=True)
    contact(m8.centre, read_track, metal=True)
    if header:
        line([m9], header_track, upper_bottom)
        contact(m9.centre, header_track, metal=True)

    # li1: latch straps and cross-coupling
    canvas.box("li", q_contact - HALF_CUT, write_pads[1].bottom, q_contact + HALF_CUT, up_pads[0].top)
    canvas.box("li", qb_contact - HALF_CUT, write_pads[3].bottom, qb_contact + HALF_CUT, up_pads[2].top)
    canvas.box("li", qb_gate_pad.left, read_track - HALF_CUT, read_gate_pad.right, read_track + HALF_CUT)
    canvas.box("li", q_contact - HALF_CUT, write_track - HALF_CUT, q_gate_pad.right, write_track + HALF_CUT)

    # li1 and met1: ground
    sinks = [pad for pad, net in zip(write_pads + read_pads, write_nets + read_nets) if pad and net == ground]
    for pad in sinks + [ptap_pad]:
        canvas.box("li", pad.left, 0, pad.right, pad.top)
        canvas.square("mcon", pad.center().x, RAIL // 2, nm("ct.1"))
    canvas.box("met1", 0, 0, right, RAIL)

    # li1 and met1: supply and virtual supply
    upper = list(zip(up_pads + head_pads, up_nets + head_nets))
    stack_y = upper_bottom + STACK
    for pad in [ntap_pad] + [pad for pad, net in upper if pad and net == supply]:
        drop(canvas, pad, stack_y)
    rail_bottom = stack_y - HALF_CUT - nm("m1.4")
    well_bottom = upper_bottom - nm("difftap.8")
    top = max(upper_top + nm("poly.8") + EDGE_POLY, well_bottom + nm("nwell.1"))
    virtual = [pad for pad, net in upper if pad and net == up_nets[1] != supply]
    if virtual:
        covered = max(pad.top for pad in up_pads + head_pads + [ntap_pad] if pad)
        run = covered + nm("li.3")
        xs = [pad.center().x for pad in virtual]
        for pad in virtual:
            canvas.box("li", pad.left, pad.top - HALF_CUT, pad.right, run + nm("li.1"))
        canvas.box("li", min(xs) - HALF_CUT, run, max(xs) + HALF_CUT, run + nm("li.1"))
        canvas.label("li", up_nets[1], min(xs), run + nm("li.1") // 2)
        top = max(top, run + nm("li.1") + EDGE_LI)
    canvas.box("met1", 0, rail_bottom, right, top)

    # met1: word lines
    tracks = [(word_line, write_track), (read_line, read_track)]
    if header:
        tracks.append((table["M9"].gate, header_track))
    for net, y in tracks:
        canvas.box("met1", 0, y - WORD_LINE // 2, right, y + WORD_LINE // 2)
        canvas.label("met1", net, right // 2, y)

    # met2: bitlines
    bitlines = [(write_nets[0], write_pads[0]), (write_nets[4], write_pads[4]), (read_nets[2], read_pads[2])]
    for net, pad in bitlines:
        x = pad.center().x
        drop(canvas, pad, write_bottom + STACK)
        via_stack(canvas, x, write_bottom + STACK)
        canvas.box("met2", x - BITLINE // 2, 0, x + BITLINE // 2, top)
        canvas.label("met2", net, x, (write_bottom + STACK + top) // 2)

    # implants, wells and the nitride cut
    tap_split = read_end + nm("difftap.3") // 2
    canvas.box("nsdm", 0, write_bottom - nm("nsd.5a"), tap_split, lower_top + nm("nsd.5a"))
    canvas.box("psdm", tap_split, ptap.bottom - nm("psd.5b"), right, ptap.top + nm("psd.5b"))
    well_split = up_end + nm("difftap.3") // 2
    up_top = upper_bottom + max(gate.width for gate in up)
    canvas.box("psdm", up_start - nm("psd.5a"), upper_bottom - nm("psd.5a"), well_split, up_top + nm("psd.5a"))
    ntap_end = ntap.right + nm("difftap.3") // 2 if header else right
    canvas.box("nsdm", well_split, ntap.bottom - nm("nsd.5b"), ntap_end, ntap.top + nm("nsd.5b"))
    if header:
        canvas.box("psdm", ntap_end, upper_bottom - nm("psd.5a"), right, upper_bottom + m9.width + nm("psd.5a"))
    canvas.box("nwell", 0, well_bottom, right, top)
    for gate in write + read:
        if gate.lvt:
            canvas.box("lvtn", gate.left - nm("lvtn.4b"), write_bottom - nm("lvtn.4b"),
                       gate.right + nm("lvtn.4b"), write_bottom + gate.width + nm("lvtn.4b"))
    for gate in up + head:
        if gate.lvt:
            # The implant runs out to the n-well's bottom and top edges (and the header's to its right edge),
            # which lvtn.10 exempts from its enclosure.
            far = right if gate in head else gate.right + nm("lvtn.4b")
            canvas.box("lvtn", gate.left - nm("lvtn.4b"), well_bottom, far, top)
    cut = nm("licon.15") + HALF_CUT
    canvas.box("npc", min(x for x, _ in contacts) - cut, min(y for _, y in contacts) - cut,
               max(x for x, _ in contacts) + cut, max(y for _, y in contacts) + cut)

    # outline and labels
    canvas.box("boundary", 0, 0, right, top)
    canvas.label("met1", ground, right // 2, RAIL // 2)
    canvas.label("met1", supply, right // 2, (rail_bottom + top) // 2)
    canvas.label("li", q, q_contact, (read_track + write_track) // 2)
    canvas.label("li", qb, qb_contact, (read_track + write_track) // 2)
    return canvas
