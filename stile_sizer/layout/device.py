from dataclasses import dataclass

from .canvas import snap
from .rules_sky130 import nm

CUT = nm("licon.1")
CUT_PITCH = nm("licon.1") + nm("licon.2")
HALF_CUT = CUT // 2

# contact centre to gate edge, and to the end of the diffusion
TO_GATE = nm("licon.11") + HALF_CUT
TO_END = nm("licon.5a") + HALF_CUT

# li1 pads of poly contacts, from the licon's centre along the pad; one that carries only an mcon is made
# 10 nm longer to keep clear of li.6
PAD_REACH = HALF_CUT + nm("li.5")
METAL_PAD_REACH = PAD_REACH + 10

# met1 pad of a via1 drop, from the via's centre; five more nm along keep it clear of m1.6
VIA_PAD_ACROSS = nm("via.1a") // 2 + nm("via.4a")
VIA_PAD_ALONG = nm("via.1a") // 2 + nm("via.5a") + 5


@dataclass
class Gate:
    """One transistor of a row: its gate edges and channel width, in nm."""

    name: str
    kind: str
    left: int
    length: int
    width: int

    @property
    def right(self):
        return self.left + self.length

    @property
    def centre(self):
        return snap(self.left + self.length / 2)

    @property
    def lvt(self):
        return self.kind.endswith("_lvt")


def column(height):
    """Offsets of the licons in a contact column over diffusion of this height, and the li1 pad's extent."""
    count = max(1, (height - 2 * nm("licon.5c") + nm("licon.2")) // CUT_PITCH)
    span = count * CUT_PITCH - nm("licon.2")
    first = snap((height - span) / 2)
    cuts = [first + n * CUT_PITCH for n in range(count)]
    return cuts, cuts[0] - nm("li.5"), cuts[-1] + CUT + nm("li.5")


def gap(one, other, contacted=True):
    """Least distance between the facing gate edges of two neighbours in a row."""
    least = 2 * TO_GATE if contacted else nm("poly.7")
    if one.width != other.width:
        # The wider device keeps poly.7 of full-width diffusion, set back poly.4 from the narrower gate.
        least = max(least, nm("poly.7") + nm("poly.4"))
    if one.lvt != other.lvt:
        least = max(least, nm("lvtn.4b") + nm("lvtn.3b"))
    return least


def row(canvas, bottom, gates, contacts):
    """Diffusion and licons of transistors in a row; contacts has an x or None for each terminal.

    Returns the li1 pad of each terminal, or None where it has no contact.
    """
    left, right = contacts[0] - TO_END, contacts[-1] + TO_END
    regions = [(left, gates[0].left, gates[0].width, gates[0].width)]
    for one, other in zip(gates, gates[1:]):
        regions.append((one.right, other.left, one.width, other.width))
    regions.append((gates[-1].right, right, gates[-1].width, gates[-1].width))

    for gate in gates:
        canvas.box("diff", gate.left, bottom, gate.right, bottom + gate.width)

    pads = []
    for (start, end, before, after), x in zip(regions, contacts):
        narrow = min(before, after)
        canvas.box("diff", start, bottom, end, bottom + narrow)
        if before > after:
            canvas.box("diff", start, bottom, end - nm("poly.4"), bottom + before)
        elif after > before:
            canvas.box("diff", start + nm("poly.4"), bottom, end, bottom + after)
        if x is None:
            pads.append(None)
            continue
        cuts, low, high = column(narrow)
        for offset in cuts:
            canvas.box("licon", x - HALF_CUT, bottom + offset, x + HALF_CUT, bottom + offset + CUT)
        pads.append(canvas.box("li", x - HALF_CUT, bottom + low, x + HALF_CUT, bottom + high))
    return pads


def gate_poly(canvas, gate, bottom):
    """The gate over its diffusion with both end caps."""
    return canvas.box("poly", gate.left, bottom - nm("poly.8"), gate.right, bottom + gate.width + nm("poly.8"))


def poly_contact(canvas, x, y, metal=False):
    """A licon on a poly pad, wider across than along, under li1 (and an mcon to met1 when metal)."""
    canvas.square("licon", x, y, CUT)
    across, along = HALF_CUT + nm("licon.8a"), HALF_CUT + nm("licon.8")
    canvas.box("poly", x - across, y - along, x + across, y + along)
    reach = METAL_PAD_REACH if metal else PAD_REACH
    pad = canvas.box("li", x - HALF_CUT, y - reach, x + HALF_CUT, y + reach)
    if metal:
        canvas.square("mcon", x, y, nm("ct.1"))
    return pad


def tap(canvas, x, bottom, height):
    """A tap island with one licon and its li1 pad; x is the licon's centre."""
    height = max(height, CUT + 2 * nm("licon.7"))
    side = HALF_CUT + nm("licon.5a")
    island = canvas.box("tap", x - side, bottom, x + side, bottom + height)
    centre = bottom + snap(height / 2)
    canvas.box("licon", x - HALF_CUT, centre - HALF_CUT, x + HALF_CUT, centre + HALF_CUT)
    pad = canvas.box("li", x - HALF_CUT, centre - HALF_CUT - nm("li.5"), x + HALF_CUT, centre + HALF_CUT + nm("li.5"))
    return island, pad


def via_stack(canvas, x, y):
    """A met1 pad and via1 over an mcon, for a bitline's drop to its diffusion."""
    canvas.box("met1", x - VIA_PAD_ACROSS, y - VIA_PAD_ALONG, x + VIA_PAD_ACROSS, y + VIA_PAD_ALONG)
    canvas.square("via", x, y, nm("via.1a"))
