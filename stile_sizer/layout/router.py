import heapq

import klayout.db as db

from .canvas import STEP
from .rules_sky130 import nm

LAYERS = ("li", "met1", "met2")

# one-axis enclosures of mcon by met1 (m1.5) and of via by met2 (m2.5), which the rule table lacks
MET1_MCON_END = 60
MET2_VIA_END = 85

# A met wire is via.1a plus via.4a on both sides, 260 against m1.1 and m2.1 of 140, so that a wire running
# straight over a via encloses it across without its pad.
WIRE = {"li": nm("li.1"), "met1": nm("via.1a") + 2 * nm("via.4a"), "met2": nm("via.1a") + 2 * nm("m2.4")}

# Met pads are via.1a plus via.5a on every side, which also meets m2.5 and encloses the mcon by 75 against
# m1.5 of 60, whichever way the wire leaves. The li pad of 250 keeps 11 % over the li.6 area, where 240
# would pass by 3 %.
PAD = {"li": 250, "met1": nm("via.1a") + 2 * nm("via.5a"), "met2": nm("via.1a") + 2 * MET2_VIA_END}

SPACING = {"li": nm("li.3"), "met1": nm("m1.2"), "met2": nm("m2.2")}
PREFERRED = {"li": None, "met1": "horizontal", "met2": "vertical"}

# cuts by the lower layer they join
CUT_LAYER = {"li": "mcon", "met1": "via"}
CUT = {"li": nm("ct.1"), "met1": nm("via.1a")}

# two via pads of different nets on neighbouring nodes set the least pitch, 460 nm
MIN_PITCH = max(PAD[layer] + SPACING[layer] for layer in LAYERS)

CLOSED = object()


class RouteError(ValueError):
    pass


def name(node):
    """A node as layer (column, row), for messages."""
    layer, column, row = node
    return f"{layer} ({column}, {row})"


def reach(shape, box, spacing):
    """How a shape stands to a box, as "touch" where they overlap or meet, "near" within spacing, or "clear"."""
    dx = max(box[0] - shape[2], shape[0] - box[2])
    dy = max(box[1] - shape[3], shape[1] - box[3])
    if dx <= 0 and dy <= 0:
        return "touch"
    if max(dx, 0) ** 2 + max(dy, 0) ** 2 < spacing ** 2:
        return "near"
    return "clear"


def bridged(shape, box, pad):
    """Whether the gap between a wire and a box of its own net lies wholly under a pad, so it leaves no notch."""
    gap = []
    for low, high in ((0, 2), (1, 3)):
        start, end = max(shape[low], box[low]), min(shape[high], box[high])
        if start > end:
            start, end = end, start
        gap += [start, end]
    left, right, bottom, top = gap
    return pad[0] <= left and right <= pad[2] and pad[1] <= bottom and top <= pad[3]


def closing(state, net):
    """A node's or step's state after one more block. None is open, a net keeps it for itself, CLOSED shuts it."""
    if net is CLOSED or state is CLOSED:
        return CLOSED
    if state is None or state == net:
        return net
    return CLOSED


class Router:
    """A grid maze router on li, met1 and met2, one net at a time, in nm."""

    def __init__(self, left, bottom, columns, rows, pitch=460, *, via_cost=4, wrong_way_cost=1, li_cost=0,
                 limit=100_000):
        if columns < 1 or rows < 1:
            raise ValueError(f"a routing grid needs at least one column and one row, not {columns} x {rows}")
        if pitch < MIN_PITCH:
            raise ValueError(f"a pitch of {pitch} nm is below the {MIN_PITCH} nm that via pads need")
        for value in (left, bottom, pitch):
            if value % STEP:
                raise ValueError(f"grid nodes at {left} + n * {pitch}, {bottom} + n * {pitch} nm miss the "
                                 f"{STEP} nm grid")
        if via_cost < 0 or wrong_way_cost < 0 or li_cost < 0:
            raise ValueError("route costs can't be negative")
        self.left, self.bottom = left, bottom
        self.columns, self.rows, self.pitch = columns, rows, pitch
        self.via_cost, self.wrong_way_cost, self.limit = via_cost, wrong_way_cost, limit
        self.li_cost = li_cost
        self.paths = {}
        self.vias = {}
        self._pins = {}
        self._wires = {}
        self._nodes = {}
        self._steps = {}
        self._owner = {}

    def centre(self, column, row):
        """A node's position in nm."""
        return self.left + column * self.pitch, self.bottom + row * self.pitch

    def on_grid(self, node):
        """Whether a node lies on the router's layers, columns and rows."""
        layer, column, row = node
        return layer in LAYERS and 0 <= column < self.columns and 0 <= row < self.rows

    def pad(self, node):
        """The box of a node's via pad."""
        layer, column, row = node
        x, y = self.centre(column, row)
        half = PAD[layer] // 2
        return x - half, y - half, x + half, y + half

    def wire(self, layer, one, other):
        """The box of a wire between two nodes of a layer, given as (column, row)."""
        (x1, y1), (x2, y2) = self.centre(*one), self.centre(*other)
        half = WIRE[layer] // 2
        return min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half

    def block(self, layer, box, net=None):
        """Close the nodes and steps near a drawn box; those touching it stay open to its net, if given."""
        if layer not in LAYERS:
            raise ValueError(f"the router has no layer {layer}")
        if isinstance(box, db.Box):
            box = (box.left, box.bottom, box.right, box.top)
        if box[2] <= box[0] or box[3] <= box[1]:
            raise ValueError(f"empty {layer} box {box}")

        spacing = SPACING[layer]
        margin = PAD[layer] // 2 + spacing
        first = max(0, (box[0] - margin - self.left) // self.pitch - 1)
        last = min(self.columns - 1, -(-(box[2] + margin - self.left) // self.pitch))
        low = max(0, (box[1] - margin - self.bottom) // self.pitch - 1)
        high = min(self.rows - 1, -(-(box[3] + margin - self.bottom) // self.pitch))

        def mark(states, key, found):
            if found == "touch":
                states[key] = closing(states.get(key), CLOSED if net is None else net)
            elif found == "near":
                states[key] = CLOSED

        # nodes
        touching = set()
        for column in range(first, last + 1):
            for row in range(low, high + 1):
                found = reach(self.pad((layer, column, row)), box, spacing)
                mark(self._nodes, (layer, column, row), found)
                if found == "touch" and net is not None:
                    touching.add((column, row))

        # Steps of the net are judged only where the wire leaves the pads that touch the box, since those pads
        # are drawn and fill the slot that a narrower wire would leave beside it.
        for column in range(first, last + 1):
            for row in range(low, high + 1):
                for after in ((column + 1, row), (column, row + 1)):
                    if not self.on_grid((layer, *after)):
                        continue
                    shape = list(self.wire(layer, (column, row), after))
                    axis = 0 if after[1] == row else 1
                    if (column, row) in touching:
                        shape[axis] = self.centre(column, row)[axis] + PAD[layer] // 2
                    if after in touching:
                        shape[axis + 2] = self.centre(*after)[axis] - PAD[layer] // 2
                    if shape[axis] < shape[axis + 2]:
                        found = reach(shape, box, spacing)
                        ends = [node for node in ((column, row), after) if node in touching]
                        if found == "near" and any(bridged(shape, box, self.pad((layer, *node))) for node in ends):
                            found = "clear"
                        mark(self._steps, (layer, (column, row), after), found)

    def is_open(self, net, node):
        """Whether the net may use this node."""
        if not self.on_grid(node):
            return False
        state = self._nodes.get(node)
        if state is CLOSED or (state is not None and state != net):
            return False
        return self._owner.get(node, net) == net

    def _step_open(self, net, layer, one, other):
        state = self._steps.get((layer, *sorted((one, other))))
        return state is None or state == net

    def _neighbours(self, net, node, allowed=None):
        layer, column, row = node
        level = LAYERS.index(layer)
        for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            after = (layer, column + dc, row + dr)
            if self.is_open(net, after) and self._step_open(net, layer, (column, row), after[1:]):
                if allowed and not allowed(node, after):
                    continue
                against = PREFERRED[layer] == ("vertical" if dr == 0 else "horizontal")
                yield after, 1 + (self.wrong_way_cost if against else 0) + (self.li_cost if layer == "li" else 0)
        for other in (level - 1, level + 1):
            if 0 <= other < len(LAYERS):
                after = (LAYERS[other], column, row)
                if self.is_open(net, after) and (not allowed or allowed(node, after)):
                    yield after, self.via_cost

    def _search(self, net, tree, targets, allowed=None):
        """The cheapest path from the tree to the nearest target, or None. Ties go to the lower layer, column, row."""
        def estimate(node):
            level = LAYERS.index(node[0])
            return min(abs(node[1] - column) + abs(node[2] - row) + self.via_cost * abs(level - LAYERS.index(layer))
                       for layer, column, row in targets)

        def key(node, cost):
            remaining = estimate(node)
            return cost + remaining, remaining, LAYERS.index(node[0]), node[1], node[2]

        best = {node: 0 for node in tree}
        parent = {}
        queue = [(*key(node, 0), 0) for node in tree]
        heapq.heapify(queue)
        expanded = 0
        while queue:
            *_, level, column, row, cost = heapq.heappop(queue)
            node = (LAYERS[level], column, row)
            if cost > best[node]:
                continue
            if node in targets:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            expanded += 1
            if expanded > self.limit:
                raise RouteError(f"net {net}: search for {name(targets[0])} stopped after {self.limit} nodes")
            for after, step in self._neighbours(net, node, allowed):
                total = cost + step
                if total < best.get(after, total + 1):
                    best[after] = total
                    parent[after] = node
                    heapq.heappush(queue, (*key(after, total), total))
        return None

    def route(self, net, pins):
        """Connect the pins into one tree of the net; a failure changes nothing.

        A pin is a node (layer, column, row), or a list of nodes on one drawn shape of the net, any of which
        will do."""
        if net in self.paths:
            raise RouteError(f"net {net} is already routed")
        self._commit(net, *self._grow(net, self._groups(net, pins)))
        return self.paths[net]

    def extend(self, net, pins, start=None):
        """Connect more pins to a routed net's tree, or to the given nodes of it."""
        if net not in self.paths:
            raise RouteError(f"net {net} is not routed yet")
        start = set(start) if start else self.paths[net]
        if not start <= self.paths[net]:
            raise RouteError(f"net {net}: the start of the extension is not on its tree")
        self._commit(net, *self._grow(net, self._groups(net, pins), start=start))
        return self.paths[net]

    def place(self, net, nodes, vias=(), pins=()):
        """Commit a path that the caller lays out itself: nodes of the net in order along its wires, vias by their
        lower node, and the pins that take pads."""
        nodes = [tuple(node) for node in nodes]
        for node in nodes:
            if not self.is_open(net, node):
                raise RouteError(f"net {net}: the placed node {name(node)} is closed to it")
        wires = {(one[0], *sorted((one[1:], other[1:]))) for one, other in zip(nodes, nodes[1:])
                 if one[0] == other[0] and abs(one[1] - other[1]) + abs(one[2] - other[2]) == 1}
        self._commit(net, set(nodes), wires, [tuple(via) for via in vias], [tuple(pin) for pin in pins])

    def mirror(self, node):
        """A node's image about the grid's middle column line."""
        layer, column, row = node
        return layer, self.columns - 1 - column, row

    def route_mirrored(self, net, pins, partner=None):
        """Connect the pins and draw the mirror image of the route about the grid's middle as the partner net.

        Without a partner the image is drawn as more of the net itself, so that the net's tree is symmetric.
        With one, the net keeps to the half of the grid that holds its first pin and the partner to the other,
        and its pins are those of the partner's shapes mirrored. Either net may already be routed, and the new
        route is then added to it as a piece of its own, for `extend` to join; a failure changes nothing."""
        image = partner or net
        groups = self._groups(net, pins)
        if partner and partner != net:
            side = (groups[0][0][1] * 2 < self.columns - 1)

            def within(node):
                return (node[1] * 2 < self.columns - 1) == side

            groups = [[node for node in group if within(node)] for group in groups]
            if not all(groups):
                raise RouteError(f"net {net}: a pin lies wholly in {partner}'s half of the grid")
        else:
            def within(node):
                return True

        def allowed(node, after):
            if not within(after) or not self.is_open(image, self.mirror(after)):
                return False
            if node[0] == after[0]:
                one, other = self.mirror(node)[1:], self.mirror(after)[1:]
                return self._step_open(image, after[0], one, other)
            return True

        for group in groups:
            for node in group:
                if not self.is_open(image, self.mirror(node)):
                    raise RouteError(f"net {net}: the image of pin {name(node)} is closed to {image}")
        tree, wires, vias, pins = self._grow(net, groups, allowed)
        mirrored = ({self.mirror(node) for node in tree},
                    {(layer, *sorted(self.mirror((layer, *end))[1:] for end in (one, other)))
                     for layer, one, other in wires},
                    [self.mirror(via) for via in vias], [self.mirror(pin) for pin in pins])
        if image == net:
            self._commit(net, tree | mirrored[0], wires | mirrored[1], vias + mirrored[2], pins + mirrored[3])
        else:
            self._commit(net, tree, wires, vias, pins)
            self._commit(image, *mirrored)
        return self.paths[net]

    def _groups(self, net, pins):
        if not pins:
            raise RouteError(f"net {net} has no pins")
        groups = [[tuple(node) for node in pin] if isinstance(pin, list) else [tuple(pin)] for pin in pins]
        for group in groups:
            if not group:
                raise RouteError(f"net {net} has a pin with no nodes")
            for pin in group:
                if len(pin) != 3 or not self.on_grid(pin):
                    raise RouteError(f"net {net}: pin {pin} is off the grid")
                if pin in self._owner and self._owner[pin] != net:
                    raise RouteError(f"net {net}: pin {name(pin)} is taken by net {self._owner[pin]}")
                if not self.is_open(net, pin):
                    raise RouteError(f"net {net}: pin {name(pin)} is closed to this net")
        return groups

    def _grow(self, net, groups, allowed=None, start=None):
        """The tree, wires, vias and used pins that join the groups, and the start's nodes where given, without
        committing them."""
        tree = set(start) if start else set(groups[0])
        wires, vias = set(), []
        targets = [group for group in (groups if start else groups[1:]) if not tree & set(group)]
        while targets:
            path = self._search(net, tree, [node for group in targets for node in group], allowed)
            if path is None:
                raise RouteError(f"net {net}: no route to {name(targets[0][0])}")
            for one, other in zip(path, path[1:]):
                if one[0] == other[0]:
                    wires.add((one[0], *sorted((one[1:], other[1:]))))
                else:
                    lower = min(one[0], other[0], key=LAYERS.index)
                    vias.append((lower, one[1], one[2]))
            tree.update(path)
            targets = [group for group in targets if not tree & set(group)]

        # The nodes of a group that no path used stay off the tree and are not drawn.
        touched = {(layer, *end) for layer, one, other in wires for end in (one, other)}
        touched.update((lower, column, row) for lower, column, row in vias)
        touched.update((LAYERS[LAYERS.index(lower) + 1], column, row) for lower, column, row in vias)
        if not touched:
            touched = {groups[0][0]}
        tree = {node for node in tree if node in touched or (len(groups) == 1 and not start)}
        pins = [node for group in groups for node in group if node in tree or (start and node in start)]
        return tree, wires, vias, pins or [groups[0][0]]

    def _commit(self, net, tree, wires, vias, pins):
        self.paths[net] = self.paths.get(net, set()) | tree
        self.vias[net] = self.vias.get(net, []) + [via for via in vias if via not in self.vias.get(net, [])]
        self._pins[net] = self._pins.get(net, []) + list(pins)
        self._wires[net] = self._wires.get(net, set()) | wires
        for node in tree:
            self._owner[node] = net

    def draw(self, canvas):
        """Draw every routed net; returns each net's (layer, box) shapes."""
        drawn = {}
        for net, tree in self.paths.items():
            shapes = []
            for layer, one, other in sorted(self._wires[net]):
                shapes.append((layer, canvas.box(layer, *self.wire(layer, one, other))))

            # pads and cuts
            pads = set(self._pins[net]) | {node for node in tree if self._nodes.get(node) == net}
            for lower, column, row in self.vias[net]:
                upper = LAYERS[LAYERS.index(lower) + 1]
                pads.update({(lower, column, row), (upper, column, row)})
            for node in sorted(pads, key=lambda node: (LAYERS.index(node[0]), node[1:])):
                shapes.append((node[0], canvas.box(node[0], *self.pad(node))))
            for lower, column, row in self.vias[net]:
                cut = canvas.square(CUT_LAYER[lower], *self.centre(column, row), CUT[lower])
                shapes.append((CUT_LAYER[lower], cut))
            drawn[net] = shapes
        return drawn
