from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from .rules_sky130 import GRID, LABELS, LAYERS

PAIR = ("RBL", "REF")
CONDUCTORS = ("met2", "met1", "li", "poly")
CHAIN = (("met2", "via", "met1"), ("met1", "mcon", "li"), ("li", "poly_contact", "poly"))
DRAWN = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "psdm", "nwell")
GDS_HEADER = b"\x00\x06\x00\x02"
REACH_UM = 5.0


class RingError(ValueError):
    pass


class Ring(NamedTuple):
    cell: str
    box: tuple
    pair_gates: int
    dummy_gates: int


class Gate(NamedTuple):
    net: str
    shape: db.Polygon

    @property
    def name(self):
        return f"gate of {self.net}" if self.net else "dummy gate"


def check(path, cell="sense_amp"):
    """The substrate tap ring that encloses the input pair of the cell, or a RingError."""
    layout, top = read(path, cell)
    dbu = layout.dbu
    shapes = {name: drawn(layout, top, name) for name in DRAWN}

    # licon that lands on diffusion contacts a source or drain, so only the cuts on poly outside it join li
    shapes["poly_contact"] = ((shapes["licon"] & shapes["poly"]) - shapes["diff"]).merged()
    shapes["gate"] = (shapes["poly"] & shapes["diff"]).merged()

    # pair nets
    nets = {net: trace(shapes, net, labels(layout, top, net), dbu) for net in PAIR}
    for metal in CONDUCTORS:
        shared = nets["RBL"][metal] & nets["REF"][metal]
        if not shared.is_empty():
            raise RingError(f"RBL and REF are one net in {cell}, both reach the {metal} at "
                            f"{extent(shared.bbox(), dbu)}")

    # Pair and dummy gates. The pair's diffusion is the one that carries gates of both nets, since REF also
    # drives the gate of the line's own load capacitor.
    found = {}
    for net in PAIR:
        found[net] = shapes["gate"].overlapping(nets[net]["poly"])
        if found[net].is_empty():
            raise RingError(f"the {net} poly at {extent(nets[net]['poly'].bbox(), dbu)} crosses no diffusion, "
                            f"so the pair has no {net} gate")
    islands = shapes["diff"].overlapping(found["RBL"]).overlapping(found["REF"])
    if islands.is_empty():
        raise RingError(f"no diffusion of {cell} carries both an RBL and a REF gate, so it has no input pair")
    pair = [Gate(net, polygon) for net in PAIR for polygon in ordered(found[net].overlapping(islands))]
    pair_shapes = db.Region([gate.shape for gate in pair])
    others = shapes["gate"].overlapping(islands).not_overlapping(pair_shapes)
    dummies = [Gate("", polygon) for polygon in ordered(others)]
    if len(dummies) < 2:
        raise RingError(f"the pair has {len(dummies)} dummy gate{'' if len(dummies) == 1 else 's'}, two are needed "
                        f"on its diffusion at {extent(islands.bbox(), dbu)}")
    gates = pair + dummies

    # substrate tap ring
    taps = ((shapes["tap"] & shapes["psdm"]) - shapes["nwell"]).merged()
    rings = enclosures(taps, gates)
    if rings and len(rings[0][1]) == len(gates):
        box = rings[0][0].bbox()
        corners = tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
        return Ring(cell, corners, len(pair), len(dummies))
    if rings and rings[0][1]:
        raise RingError(outside(rings[0][0], gates, dbu))

    reach = round(REACH_UM / dbu)
    around = db.Region(db.Region([gate.shape for gate in gates]).bbox().enlarged(reach))
    near = taps.interacting(around)
    if near.is_empty():
        raise RingError(missing(shapes["tap"].interacting(around), gates, dbu))
    gap = opening(near, gates, max(1, round(GRID / dbu)), reach)
    if gap is not None:
        spots = " and ".join(extent(polygon.bbox(), dbu) for polygon in ordered(gap))
        raise RingError(f"the tap ring around the input pair is open at {spots}")
    closed = enclosures(near, gates)
    if closed:
        raise RingError(outside(closed[0][0], gates, dbu))
    raise RingError(f"the tap ring around the input pair is open, the substrate tap near it spans "
                    f"{extent(near.bbox(), dbu)} and closes around none of its gates")


def report(result):
    """The one-line pass message of the check."""
    left, bottom, right, top = result.box
    return (f"{result.cell}: a closed tap ring at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) encloses "
            f"{result.pair_gates} pair gates and {result.dummy_gates} dummy gates")


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise RingError(f"{path} is not a GDS file, it does not begin with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} is not a readable GDS file: {error}") from error
    if not layout.has_cell(cell):
        names = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise RingError(f"{path} has no cell {cell}, its top cells are {names}")
    return layout, layout.cell(cell)


def drawn(layout, top, name):
    """The merged shapes of one drawing layer, flattened below the top cell."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def labels(layout, top, net):
    """{metal: [points]} of the net's text labels in the top cell."""
    found = {}
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text.string == net:
                found.setdefault(metal, []).append(shape.text.position())
    if not found:
        *metals, last = LABELS
        raise RingError(f"no {net} label in {top.name} on {', '.join(metals)} or {last}")
    return found


def trace(shapes, net, points, dbu):
    """{conductor: merged shapes} of the net, grown from its labels through the cuts."""
    reached = {metal: db.Region() for metal in CONDUCTORS}
    for metal, spots in points.items():
        for point in spots:
            hit = shapes[metal].interacting(db.Region(db.Box(point, point).enlarged(1)))
            if hit.is_empty():
                raise RingError(f"the {net} label at {position(point, dbu)} sits on no {metal} shape")
            reached[metal] += hit

    # Each pass keeps whole merged shapes, so the count of shapes stops growing once the net is complete. A pass
    # either adds a shape or ends the trace, so one pass per conductor shape and one more always suffice.
    passes = sum(shapes[metal].count() for metal in CONDUCTORS) + 1
    for _ in range(passes):
        before = sum(region.count() for region in reached.values())
        for upper, cut, lower in CHAIN:
            bridge = shapes[cut].overlapping(reached[upper]) + shapes[cut].overlapping(reached[lower])
            reached[upper] = shapes[upper].overlapping(reached[upper] + bridge)
            reached[lower] = shapes[lower].overlapping(reached[lower] + bridge)
        if sum(region.count() for region in reached.values()) == before:
            break
    else:
        raise RingError(f"the net {net} still reaches new shapes after {passes} passes, more than the "
                        f"{passes - 1} conductor shapes of the cell can need")

    if reached["poly"].is_empty():
        start = next(iter(points.values()))[0]
        raise RingError(f"the net {net} reaches no poly from its label at {position(start, dbu)}")
    return reached


def ordered(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def enclosed(gate, hole, ring):
    shape = db.Region(gate.shape)
    return not shape.inside(hole).is_empty() and shape.interacting(ring).is_empty()


def enclosures(taps, gates):
    """(tap polygon, gates inside one of its holes) for every hole, most gates and then smallest hole first."""
    found = []
    for polygon in taps.each():
        ring = db.Region(polygon)
        for hole in holes(polygon):
            found.append((polygon, [gate for gate in gates if enclosed(gate, hole, ring)], hole.area()))
    found.sort(key=lambda item: (-len(item[1]), item[2]))
    return [(polygon, inside) for polygon, inside, _ in found]


def opening(near, gates, step, reach):
    """The pieces that close the nearby tap around a gate at the least closing distance, or None."""
    distance = step
    while distance <= reach:
        closed = near.sized(distance).sized(-distance)
        if any(inside for _, inside in enclosures(closed, gates)):
            return (closed - near).merged()
        distance *= 2
    return None


def outside(polygon, gates, dbu):
    ring = db.Region(polygon)
    loose = [gate for gate in gates if not any(enclosed(gate, hole, ring) for hole in holes(polygon))]
    first = loose[0]
    touching = not db.Region(first.shape).interacting(ring).is_empty()
    text = (f"{first.name} at {position(first.shape.bbox().center(), dbu)} "
            f"{'touches' if touching else 'lies outside'} the tap ring at {extent(polygon.bbox(), dbu)}")
    more = len(loose) - 1
    if more:
        text += f", with {more} more gate{'s' if more > 1 else ''} not enclosed"
    return text


def missing(taps, gates, dbu):
    box = db.Region([gate.shape for gate in gates]).bbox()
    if not taps.is_empty():
        return (f"no tap ring around the input pair at {extent(box, dbu)}, the tap at {extent(taps.bbox(), dbu)} "
                f"is not substrate tap, it lacks psdm or lies in nwell")
    return (f"no tap ring around the input pair, no substrate tap lies within {REACH_UM:g} um of its gates at "
            f"{extent(box, dbu)}")


def position(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def extent(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"
