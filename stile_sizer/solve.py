import math
from typing import NamedTuple

import numpy as np

from . import benches, devices, netlists, tables

STATES = ("0", "1")
BIASES = ("high", "low")
HIGH_NODE = {"0": "qb", "1": "q"}
LOW_NODE = {"0": "q", "1": "qb"}
HIGH_BITLINE = {"0": "wblb", "1": "wbl"}
SUPPLIES = ("vdd", "wbl", "wblb", "rbl")
STARTS = ("written", "started", "opposite")
OPPOSITE = {"0": "1", "1": "0"}

# The pseudo-transient gives every free node the same capacitance. Its value sets the time scale of the
# steps, and could change the root reached only from a start near the boundary of two basins.
CAPACITANCE = 1e-15
FIRST_STEP = 1e-12
LAST_TIME = 1e4
GROWTH = 10.0
SHORTEST_STEP = 1e-18
STEP_LIMIT = 1000

ITERATIONS = 20
ROOT_ITERATIONS = 100
HALVINGS = 6
LARGEST_STEP = 0.5
CONVERGED = 1e-6

# A step of the settling that has not converged in STEP_ITERATIONS is retried ten times shorter, which costs
# less than iterating on. Its Newton solve stops at a correction of STEP_CONVERGED, since the settling ends on a
# root solved to CONVERGED and the steps only have to keep to the trajectory.
STEP_ITERATIONS = 6
STEP_CONVERGED = 1e-4
SAME_ROOT = 1e-3

# An eigenvalue of the node Jacobian above this conductance, in S, marks an unstable root. It lies far
# below the conductance of any off device, so the finite-difference noise of a stable root stays under it.
UNSTABLE_SIEMENS = 1e-20


class SolveError(RuntimeError):
    pass


class LeftTablesError(SolveError):
    pass


class NoRootError(SolveError):
    pass


class TwoRootsError(SolveError):
    pass


class UnstableError(SolveError):
    pass


class RowError(Exception):
    """A failure of one row of a batch, named by the caller, which knows what each row holds."""

    def __init__(self, kind, row, text):
        super().__init__(text)
        self.kind, self.row, self.text = kind, row, text


class Member(NamedTuple):
    """One transistor of a cell. layers names its table layer and shift its VT shift in V, each one value for
    every row of the batch or a value for each row."""
    name: str
    drain: str
    gate: str
    source: str
    body: str
    p_channel: bool
    layers: np.ndarray
    shift: np.ndarray


class Transistors:
    """Every transistor of a cell whose tables share one grid, evaluated in one query over devices, sizes and
    corners.

    Drain and source are swapped wherever the source side is the higher one (the lower one for a p-channel
    device), since the tables hold the forward sense only."""

    def __init__(self, pool, members):
        self.pool, self.members = pool, members
        self.signs = np.array([-1.0 if member.p_channel else 1.0 for member in members])

    def bind(self, index, count):
        """Take the circuit's node index and row count, so that a query reads and writes node columns."""
        members, width = len(self.members), len(index)
        self.terminals = np.array([[index[getattr(member, terminal)] for member in self.members]
                                   for terminal in ("drain", "gate", "source", "body")])
        number = np.arange(members)
        incidence = np.zeros((4, members, width))
        pairs = np.zeros((4, 4, members, width * width))
        for terminal, nodes in enumerate(self.terminals):
            incidence[terminal, number, nodes] = 1.0
            for other, others in enumerate(self.terminals):
                pairs[terminal, other, number, nodes * width + others] = 1.0
        self.incidence = incidence.reshape(-1, width)
        self.pairs = pairs.reshape(-1, width * width)
        self.layers = np.stack([np.broadcast_to(member.layers, (count,)) for member in self.members], axis=1)
        self.shifts = np.stack([np.broadcast_to(member.shift, (count,)) for member in self.members], axis=1)

    def currents(self, matrix, rows, slopes=False):
        """[row, terminal and member] current into each terminal for the node voltages of matrix. Where slopes is
        true, also [row, node by node] derivatives of the current into each node by the voltage of each node."""
        members = len(self.members)
        signed = matrix[:, self.terminals] * self.signs
        drain, gate, source, body = signed[:, 0], signed[:, 1], signed[:, 2], signed[:, 3]
        forward = drain >= source
        high, low = np.where(forward, drain, source), np.where(forward, source, drain)
        try:
            found = self.pool.terminals(self.layers[rows], gate - low, high - low, low - body, self.shifts[rows],
                                        slopes=slopes)
        except devices.OutsideError as error:
            point, member = divmod(error.index, members)
            raise RowError(LeftTablesError, rows[point], f"{self.members[member].name}: {error}") from None
        (into_high, into_gate, into_low), partials = found if slopes else (found, None)
        into = np.empty((len(rows), 4, members))
        into[:, 0] = np.where(forward, into_high, into_low)
        into[:, 1] = into_gate
        into[:, 2] = np.where(forward, into_low, into_high)
        into[:, :3] *= self.signs
        into[:, 3] = -into[:, :3].sum(axis=1)
        currents = into.reshape(len(rows), -1)
        if not slopes:
            return currents

        # chain rule through Vgs = G - L, Vds = H - L and Vsb = L - B, where H is the higher side of the channel;
        # the signs of a p-channel device cancel
        by_gate, by_channel, by_body = partials[:, 0], partials[:, 1], partials[:, 2]
        frame = np.empty((4, 4, len(rows), members))
        frame[:3, 0], frame[:3, 1], frame[:3, 3] = by_channel, by_gate, -by_body
        frame[:3, 2] = by_body - by_gate - by_channel
        frame[:3] = np.where(forward, frame[:3], frame[[2, 1, 0]][:, [2, 1, 0, 3]])
        frame[3] = -frame[:3].sum(axis=0)
        return currents, frame.transpose(2, 0, 1, 3).reshape(len(rows), -1) @ self.pairs


class Circuit:
    """Nodes, the elements between them and the voltages of the fixed nodes, one set for each row of a batch.

    A Transistors element is queried for the currents of all its terminals at once. Any other element has
    flows(voltages, rows), giving (node, current into the element at that node) pairs for the points of a
    batch, with voltages a dict by node name, and slopes(voltages, rows), giving (node, other node, derivative
    of the first's current by the second's voltage). The fixed voltages may be changed in place between solves."""

    def __init__(self, elements, unknown, fixed):
        self.elements, self.unknown = elements, tuple(unknown)
        values = [np.atleast_1d(np.asarray(value, dtype=float)) for value in fixed.values()]
        if len({len(value) for value in values}) != 1:
            raise SolveError("the fixed nodes give different numbers of rows, or there are none")
        self.fixed_matrix = np.stack(values, axis=1)
        self.fixed = {node: self.fixed_matrix[:, index] for index, node in enumerate(fixed)}
        self.lowest, self.highest = self.fixed_matrix.min(axis=1), self.fixed_matrix.max(axis=1)
        self.nodes = self.unknown + tuple(fixed)
        self.index = {node: index for index, node in enumerate(self.nodes)}
        for element in elements:
            if isinstance(element, Transistors):
                element.bind(self.index, len(self.fixed_matrix))

    def flows(self, voltages, rows, slopes=False):
        """([row, node] current into the elements at each node, [row, node] sum of the magnitudes of those
        currents) for points whose unknown voltages are given, the nodes in the order of self.nodes. Where slopes
        is true, also [row, node, node] derivatives of each node's current by each node's voltage."""
        matrix = np.concatenate((voltages, self.fixed_matrix[rows]), axis=1)
        width = matrix.shape[1]
        total, size = np.zeros(matrix.shape), np.zeros(matrix.shape)
        derivatives = np.zeros((len(rows), width * width)) if slopes else None
        named = None
        for element in self.elements:
            if isinstance(element, Transistors):
                found = element.currents(matrix, rows, slopes)
                current = found[0] if slopes else found
                total += current @ element.incidence
                size += np.abs(current) @ element.incidence
                if slopes:
                    derivatives += found[1]
                continue
            named = named or {node: matrix[:, index] for index, node in enumerate(self.nodes)}
            for node, current in element.flows(named, rows):
                total[:, self.index[node]] += current
                size[:, self.index[node]] += np.abs(current)
            if slopes:
                for node, other, value in element.slopes(named, rows):
                    derivatives[:, self.index[node] * width + self.index[other]] += value
        if not slopes:
            return total, size
        return total, size, derivatives.reshape(len(rows), width, width)

    def kcl(self, voltages, rows):
        """(current charging each unknown node, sum of the magnitudes of the currents at it)."""
        total, size = self.flows(voltages, rows)
        width = len(self.unknown)
        return -total[:, :width], size[:, :width]

    def jacobian(self, voltages, rows):
        """(charging currents, their sizes, d(charging current)/d(voltage)), the slopes taken from the tables'
        own interpolation and the law's derivatives."""
        total, size, derivatives = self.flows(voltages, rows, slopes=True)
        width = len(self.unknown)
        return -total[:, :width], size[:, :width], -derivatives[:, :width, :width]


def newton(circuit, voltages, rows, held, previous=None, step=None, iterations=ITERATIONS, capacitance=None,
           tolerance=CONVERGED):
    """Solve charge = C (v - previous) / step, or charge = 0 where step is None, for every row.

    C is CAPACITANCE on every node unless capacitance gives one for each row and node. Returns (voltages,
    converged), where a row has converged once its full Newton step is below tolerance. Held nodes keep their
    voltages. The tables are interpolated linearly, so a full Newton step can cycle between two grid cells,
    and a step that leaves a larger share of a free node's current unbalanced is halved up to HALVINGS times.
    Each point is evaluated once, its currents serving both that test and the next step."""
    voltages = voltages.copy()
    count, width = voltages.shape
    done = np.zeros(count, dtype=bool)
    identity = np.eye(width)
    if step is None:
        load = np.zeros(voltages.shape)
    else:
        nodes = np.full(voltages.shape, CAPACITANCE) if capacitance is None else capacitance
        load = nodes / np.asarray(step, dtype=float).reshape(-1, 1)

    def evaluate(positions, points):
        charge, size, slopes = circuit.jacobian(points, rows[positions])
        if previous is not None:
            offset = points - previous[positions]
            charge = charge - load[positions] * offset
            size = size + load[positions] * np.abs(offset)
            slopes = slopes - load[positions][:, :, None] * identity
        share = np.where(held[positions], 0.0, np.abs(charge) / np.maximum(size, 1e-300)).max(axis=1)
        return charge, slopes, share

    active = np.arange(count)
    charge, slopes, share = evaluate(active, voltages)
    for _ in range(iterations):
        if not active.size:
            break
        here, fixed = voltages[active], held[active]
        if fixed.any():
            charge = np.where(fixed, 0.0, charge)
            slopes = np.where(fixed[:, :, None], identity[None], slopes)
            slopes = np.where(fixed[:, None, :] & ~identity.astype(bool)[None], 0.0, slopes)
        try:
            change = -np.linalg.solve(slopes, charge[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            change = -np.einsum("pij,pj->pi", np.linalg.pinv(slopes), charge)
        if not np.isfinite(change).all():
            change = np.nan_to_num(change, nan=np.inf)
        largest = np.abs(change).max(axis=1)
        change = change * np.minimum(1.0, LARGEST_STEP / np.maximum(largest, 1e-300))[:, None]
        if not np.isfinite(change).all():
            change = np.nan_to_num(change)
        low, high = circuit.lowest[rows[active], None], circuit.highest[rows[active], None]
        moved = np.minimum(np.maximum(here + change, low), high)

        finished = largest < tolerance
        voltages[active[finished]] = moved[finished]
        done[active[finished]] = True
        going = np.flatnonzero(~finished)
        active, here, change, moved = active[going], here[going], change[going], moved[going]
        if not active.size:
            break
        low, high, before = low[going], high[going], share[going]
        charge, slopes, share = evaluate(active, moved)

        # Every halving of a step that leaves more current unbalanced is evaluated in one batch, and the first
        # that does not is taken, else the last.
        worse = np.flatnonzero(share > before)
        if worse.size:
            factors = 0.5 ** np.arange(1, HALVINGS + 1)
            tried = np.minimum(np.maximum(here[worse] + factors[:, None, None] * change[worse], low[worse]),
                               high[worse])
            found = evaluate(np.tile(active[worse], HALVINGS), tried.reshape(-1, width))
            shares = found[2].reshape(HALVINGS, len(worse))
            better = shares <= before[worse]
            better[-1] = True
            taken = np.argmax(better, axis=0)
            pick = taken * len(worse) + np.arange(len(worse))
            moved[worse] = tried[taken, np.arange(len(worse))]
            charge[worse], slopes[worse], share[worse] = found[0][pick], found[1][pick], found[2][pick]
        voltages[active] = moved
    return voltages, done


def settle(circuit, start, rows, held=None, last_time=LAST_TIME, failures=None):
    """Backward-Euler steps from start until last_time, then the DC root from there. A step that converges is
    followed by one up to GROWTH times longer, a step that fails is retried ten times shorter.

    A row that no step or root converges, or that needs more than STEP_LIMIT steps, raises RowError(NoRootError).
    Where failures is a dict, such a row's error is entered in it under the row instead, its voltages are NaN and
    the other rows go on."""
    held = np.zeros(start.shape, dtype=bool) if held is None else held
    voltages, time = start.copy(), np.zeros(len(rows))
    step = np.full(len(rows), FIRST_STEP)
    growth = np.full(len(rows), GROWTH)
    failed_rows = np.zeros(len(rows), dtype=bool)

    def fail(positions, found, text):
        for position, values in zip(positions, found):
            error = unbalanced(circuit, values[None], rows, held, position, text(position))
            if failures is None:
                raise error
            failures[int(rows[position])] = error
            failed_rows[position] = True
            voltages[position] = np.nan

    for _ in range(STEP_LIMIT):
        active = np.flatnonzero((time < last_time) & ~failed_rows)
        if not active.size:
            break
        length = np.minimum(step[active], last_time - time[active])
        found, converged = newton(circuit, voltages[active], rows[active], held[active], voltages[active], length,
                                  iterations=STEP_ITERATIONS, tolerance=STEP_CONVERGED)
        passed, failed = active[converged], active[~converged]
        voltages[passed] = found[converged]
        time[passed] += length[converged]
        step[passed] = length[converged] * growth[passed]
        growth[passed] = np.minimum(growth[passed] * 2, GROWTH)
        step[failed] = length[~converged] / GROWTH
        growth[failed] = 2.0
        short = step[failed] < SHORTEST_STEP
        if short.any():
            fail(failed[short], found[~converged][short],
                 lambda position: f"no step converges at {time[position]:.3g} s of the settling")
    else:
        late = np.flatnonzero((time < last_time) & ~failed_rows)
        fail(late, voltages[late], lambda position: f"the settling reached only {time[position]:.3g} s in "
                                                    f"{STEP_LIMIT} steps")

    alive = np.flatnonzero(~failed_rows)
    found, converged = newton(circuit, voltages[alive], rows[alive], held[alive], iterations=ROOT_ITERATIONS)
    voltages[alive] = found
    fail(alive[~converged], found[~converged], lambda position: "no root")
    return voltages


def unbalanced(circuit, voltages, rows, held, row, text):
    """The RowError of a row that found no root, naming the node that keeps the largest share of its current."""
    charge, size = circuit.kcl(voltages, rows[row:row + 1])
    share = np.where(held[row], 0.0, np.abs(charge[0]) / np.maximum(size[0], 1e-300))
    node = int(np.argmax(share))
    return RowError(NoRootError, rows[row], f"{text}: {circuit.unknown[node]} keeps a net current of "
                                            f"{charge[0, node]:.3g} A at {voltages[0, node]:.6g} V")


def unstable(circuit, voltages, rows):
    """The largest real part of the eigenvalues of the node Jacobian, in S, for each row."""
    _, _, slopes = circuit.jacobian(voltages, rows)
    return np.linalg.eigvals(slopes).real.max(axis=1)


class Hold(NamedTuple):
    cell: str
    corner: str
    state: str
    bias: str
    levels: dict
    leakage: float
    lost: bool


def cell_devices(kit, cell, sizes_file=None):
    """({instance: (drain, gate, source, body, device, w, l)}, ports) of a rendered cell netlist."""
    text = netlists.render(kit, cell, sizes_file)
    ports = next(line.split()[2:] for line in text.splitlines() if line.lower().startswith(".subckt"))
    found = {name: (*(net.lower() for net in nets), kit.device_of(model), w, l)
             for name, (*nets, model, w, l) in netlists.devices(text).items()}
    return found, [port.lower() for port in ports]


def cases():
    """(state, bias, start) of each row of a hold solve. The start 'opposite' writes the other state into the
    cell biased as for this one, to tell a cell that stores a bit from one with a single root."""
    return [(state, bias, start) for state in STATES for bias in BIASES for start in STARTS]


def supplies(places, count):
    """The supply of each of count rows, for one corner of every row or a list with the corner of each."""
    if isinstance(places, tables.Corner):
        return np.full(count, places.vdd)
    return np.array([place.vdd for place in places], dtype=float)


def bias_voltages(vdd, rows):
    """The fixed voltages of the hold biases, with vdd one supply for every row or one for each."""
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), (len(rows),))
    columns = {node: supply.copy() for node in ("vdd", "wwlb", "rbl", "wbl", "wblb")}
    columns |= {node: np.zeros(len(rows)) for node in ("vss", "wwl", "rwl")}
    for row, (state, bias, _) in enumerate(rows):
        if bias == "low":
            columns[HIGH_BITLINE[state]][row] = 0.0
    return columns


def build(kit, cell, places, sizes_file=None, folder=tables.TABLES, shifts=None, rows=None):
    """The circuit of a cell with the hold biases of rows. places is the corner of every row, or a list with the
    corner of each row.

    shifts maps an instance name to its VT shift in V, a number or one value for each row."""
    rows = rows or cases()
    elements, unknown, _ = parts(kit, cell, places, sizes_file, folder, shifts)
    return Circuit(elements, unknown, bias_voltages(supplies(places, len(rows)), rows))


def parts(kit, cell, places, sizes_file=None, folder=tables.TABLES, shifts=None):
    """(elements, unknown nodes, instances) of a cell, for a Circuit with any fixed voltages. places is the corner
    of every row, or a list with the corner of each row."""
    instances, ports = cell_devices(kit, cell, sizes_file)
    shifts = shifts or {}
    unknown_shifts = set(shifts) - set(instances)
    if unknown_shifts:
        raise SolveError(f"{cell} has no instance {', '.join(sorted(unknown_shifts))}")
    unknown = sorted({net for *nets, _, _, _ in instances.values() for net in nets} - set(ports),
                     key=lambda net: ("q", "qb", "vv").index(net) if net in ("q", "qb", "vv") else 3)
    if isinstance(places, tables.Corner):
        names, which = [places.name], 0
    else:
        names = list(dict.fromkeys(place.name for place in places))
        which = np.array([names.index(place.name) for place in places])
    groups = {}
    for name, (drain, gate, source, body, device, w, l) in instances.items():
        found = [devices.device(kit, device, float(w), float(l), corner, str(folder)) for corner in names]
        if any(item.pool is not found[0].pool for item in found):
            raise SolveError(f"the tables of {device} at {', '.join(names)} lie on different grids")
        layers = np.array([item.layer for item in found])[which]
        groups.setdefault(id(found[0].pool), (found[0].pool, []))[1].append(
            Member(name, drain, gate, source, body, kit.is_p_channel(device), layers,
                   np.asarray(shifts.get(name, 0.0), dtype=float)))
    return [Transistors(pool, members) for pool, members in groups.values()], unknown, instances


def written_state(state, start):
    """The state written into the cell of a row, which is the other one for the start 'opposite'."""
    return OPPOSITE[state] if start == "opposite" else state


def sizes_of(cell, sizes_file):
    """The sizes file of a cell: sizes_file for qsram9t, the committed sizes for sram8t."""
    return sizes_file if cell == "qsram9t" else None


def starts(circuit, vdd, rows):
    """The written start, with the high node, VV and the rest at VDD and the low node at VSS, and the started
    start, with the high node at 0.65 VDD, as the hold benches' second run begins. vdd is one supply for every
    row or one for each."""
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), (len(rows),))
    width = len(circuit.unknown)
    voltages = np.zeros((len(rows), width))
    held = np.zeros((len(rows), width), dtype=bool)
    for row, (state, _, start) in enumerate(rows):
        written = written_state(state, start)
        voltages[row] = benches.START_FRACTION * supply[row] if start == "started" else supply[row]
        voltages[row, circuit.unknown.index(LOW_NODE[written])] = 0.0
        held[row, circuit.unknown.index(HIGH_NODE[written])] = True
    return voltages, held


def named(error, cell, places, rows):
    state, bias, start = rows[error.row]
    place = places if isinstance(places, tables.Corner) else places[error.row]
    where = f"{cell} at {place.name}, hold '{state}' with bitlines {bias}, {start} start"
    return error.kind(f"{where}: {error.text}")


def hold_roots(circuit, rows, vdd):
    """(roots, failures) of the rows of a hold solve, where failures maps a row to the RowError that stopped it
    and its root is NaN. A row started at 0.65 VDD is always settled, since only its trajectory tells whether
    that start lies in the state's basin."""
    start, held = starts(circuit, vdd, rows)
    written = [written_state(state, begin) for state, _, begin in rows]
    trusted = np.array([begin != "started" for _, _, begin in rows])
    failures = {}
    return released(circuit, start, np.arange(len(rows)), held, written, trusted, failures), failures


def released(circuit, start, rows, held, written, trusted=None, failures=None):
    """The roots that rows begun at start reach with the held nodes first held, as a write leaves them, and then
    released, where written gives the state that the write left in each row.

    The held stage is one Newton solve, settled only where Newton fails. A row whose start is a written state at
    the rails is released by Newton too, and settled only where Newton does not converge or lands on an unstable
    root or one with the low node above the high node. Rows that are not trusted are always settled. Where
    failures is a dict, a row that no settling solves is entered in it and its root is NaN, else it raises."""
    trusted = np.ones(len(rows), dtype=bool) if trusted is None else trusted
    pinned, converged = newton(circuit, start, rows, held)
    again = np.flatnonzero(~converged)
    if again.size:
        pinned[again] = settle(circuit, start[again], rows[again], held[again], failures=failures)

    free = np.zeros(held.shape, dtype=bool)
    roots = np.full(start.shape, np.nan)
    alive = ~np.isnan(pinned[:, 0])
    quick = np.flatnonzero(alive & trusted)
    found, converged = newton(circuit, pinned[quick], rows[quick], free[quick])
    high = [circuit.unknown.index(HIGH_NODE[written[position]]) for position in quick]
    low = [circuit.unknown.index(LOW_NODE[written[position]]) for position in quick]
    positions = np.arange(len(quick))
    good = converged & (found[positions, high] > found[positions, low])
    if good.any():
        good[good] = unstable(circuit, found[good], rows[quick[good]]) <= UNSTABLE_SIEMENS
    roots[quick[good]] = found[good]

    slow = np.flatnonzero(alive & np.isnan(roots[:, 0]))
    if slow.size:
        roots[slow] = settle(circuit, pinned[slow], rows[slow], free[slow], failures=failures)
    return roots


def leakage(circuit, voltages, rows, vdd):
    """Current drawn from the supply and from every bitline held at VDD, with vdd one supply for every row or
    one for each."""
    total, _ = circuit.flows(voltages, rows)
    drawn = np.zeros(len(rows))
    for node in SUPPLIES:
        if node in circuit.fixed:
            at_supply = np.isclose(circuit.fixed[node][rows], vdd)
            drawn = drawn + np.where(at_supply, total[:, circuit.index[node]], 0.0)
    return drawn


def solved(kit, cell, corners, sizes_file=None, folder=tables.TABLES, shifts=None):
    """{corner name: a Hold for each state and bias, or the SolveError that stopped that corner} of a cell at
    every corner, solved in one batch. A point outside the tables stops the whole batch."""
    places = [corner for corner in corners for _ in cases()]
    rows = cases() * len(corners)
    return judged(build(kit, cell, places, sizes_file, folder, shifts, rows), cell, corners)


def judged(circuit, cell, corners):
    """{corner name: [Hold] or SolveError} of a circuit built with the biases of cases() at each corner in turn.

    A state is held when its written cell settles with the high node above the low node and the cell written
    the other way settles at another root. A cell with one root for both writes stores nothing, and both of
    its states are reported lost."""
    width = len(cases())
    rows = cases() * len(corners)
    places = [corner for corner in corners for _ in range(width)]
    supply = supplies(places, len(rows))
    try:
        roots, failures = hold_roots(circuit, rows, supply)
    except RowError as error:
        raise named(error, cell, places, rows) from None
    index = np.arange(len(rows))
    alive = np.flatnonzero(~np.isnan(roots[:, 0]))
    growth = np.full(len(rows), np.nan)
    growth[alive] = unstable(circuit, roots[alive], alive)
    drawn = np.full(len(rows), np.nan)
    drawn[alive] = leakage(circuit, roots[alive], alive, supply[alive])
    found = {}
    for number, corner in enumerate(corners):
        part = index[number * width:(number + 1) * width]
        try:
            found[corner.name] = corner_holds(circuit, cell, corner, rows, part, roots, growth, drawn, failures)
        except RowError as error:
            found[corner.name] = named(error, cell, places, rows)
    return found


def corner_holds(circuit, cell, corner, rows, part, roots, growth, drawn, failures):
    for row in part:
        if row in failures:
            raise failures[row]
    for row in part:
        if growth[row] > UNSTABLE_SIEMENS:
            raise RowError(UnstableError, row, f"the root ({describe(circuit, roots[row])}) is unstable, an "
                                               f"eigenvalue of its Jacobian is {growth[row]:.3g} S")
    q, qb = circuit.unknown.index("q"), circuit.unknown.index("qb")
    found = []
    for row in part[::len(STARTS)]:
        state, bias, _ = rows[row]
        written, started, opposite = roots[row:row + len(STARTS)]
        apart = np.abs(written - started).max()
        if apart > SAME_ROOT:
            kind = TwoRootsError if (started[qb] > started[q]) == (written[qb] > written[q]) else SolveError
            raise RowError(kind, row, f"the written cell settles at {describe(circuit, written)} and the one "
                                      f"started at 0.65 VDD at {describe(circuit, started)}, {apart * 1000:.3g} mV "
                                      f"apart")
        own_half = (written[qb] > written[q]) == (state == "0")
        bistable = np.abs(written - opposite).max() > SAME_ROOT
        levels = dict(zip(circuit.unknown, (float(value) for value in written)))
        found.append(Hold(cell, corner.name, state, bias, levels, float(drawn[row]), not (own_half and bistable)))
    return found


def held_states(circuit, cell, corner):
    """A Hold for each state and bias of a circuit with nodes q and qb, built with the biases of cases() at one
    corner."""
    found = judged(circuit, cell, [corner])[corner.name]
    if isinstance(found, SolveError):
        raise found
    return found


def holds(kit, cell, corner, sizes_file=None, folder=tables.TABLES, shifts=None):
    """A Hold for each state and bias of a cell at one corner."""
    found = solved(kit, cell, [corner], sizes_file, folder, shifts)[corner.name]
    if isinstance(found, SolveError):
        raise found
    return found


def describe(circuit, voltages):
    return ", ".join(f"{node} {value:.4g} V" for node, value in zip(circuit.unknown, voltages))


def solve(kit, sizes_file=None, folder=tables.TABLES, cells=("qsram9t", "sram8t"), corners=None):
    """Every Hold of the cells at every corner. sizes_file applies to qsram9t, sram8t keeps its committed sizes."""
    corners = corners or tables.corners(kit)
    by_cell = {cell: solved(kit, cell, corners, sizes_of(cell, sizes_file), folder) for cell in cells}
    found = []
    for corner in corners:
        for cell in cells:
            holds_here = by_cell[cell][corner.name]
            if isinstance(holds_here, SolveError):
                raise holds_here
            found += holds_here
    return found


def ratios(found, state="1"):
    """{corner: leakage of qsram9t over that of sram8t} for a stored state under the all-high bias."""
    leak = {(hold.cell, hold.corner): hold for hold in found if hold.state == state and hold.bias == "high"}
    result = {}
    for (cell, corner), hold in leak.items():
        if cell != "qsram9t" or ("sram8t", corner) not in leak:
            continue
        reference = leak[("sram8t", corner)]
        result[corner] = math.nan if hold.lost or reference.lost else hold.leakage / reference.leakage
    return result


def report(found):
    lines = [f"{'cell':9} {'corner':7} {'state':5} {'bias':5} {'Q (V)':>8} {'QB (V)':>8} {'VV (V)':>8} "
             f"{'leakage (pA)':>13}  state"]
    for hold in found:
        vv = f"{hold.levels['vv']:8.4f}" if "vv" in hold.levels else f"{'':8}"
        lines.append(f"{hold.cell:9} {hold.corner:7} {hold.state:5} {hold.bias:5} {hold.levels['q']:8.4f} "
                     f"{hold.levels['qb']:8.4f} {vv} {hold.leakage * 1e12:13.4g}  {'lost' if hold.lost else 'held'}")
    for state in STATES:
        found_ratios = ratios(found, state)
        if found_ratios:
            text = ", ".join(f"{corner} {'lost' if math.isnan(value) else format(value, '.3g')}"
                             for corner, value in found_ratios.items())
            lines.append(f"hold-'{state}' leakage of qsram9t over sram8t with bitlines high: {text}")
    return "\n".join(lines)
