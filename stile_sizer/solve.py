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
PROBE = 1e-9
LARGEST_STEP = 0.5
CONVERGED = 1e-6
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


class Transistors:
    """Every instance of one tabled device, evaluated in one query.

    Drain and source are swapped wherever the source side is the higher one (the lower one for a p-channel
    device), since the tables hold the forward sense only."""

    def __init__(self, device, p_channel, members):
        self.device, self.sign, self.members = device, -1.0 if p_channel else 1.0, members

    def flows(self, voltages, rows):
        count = len(rows)
        stacked = [np.concatenate([voltages[member[index]] for member in self.members]) * self.sign
                   for index in (1, 2, 3, 4)]
        drain, gate, source, body = stacked
        shift = np.concatenate([member[5][rows] if np.ndim(member[5]) else np.full(count, float(member[5]))
                                for member in self.members])
        forward = drain >= source
        high, low = np.where(forward, drain, source), np.where(forward, source, drain)
        try:
            into_high, into_gate, into_low = self.device.terminals(gate - low, high - low, low - body, shift)
        except devices.OutsideError as error:
            member, point = divmod(error.index, count)
            raise RowError(LeftTablesError, rows[point], f"{self.members[member][0]}: {error}") from None
        into_drain = np.where(forward, into_high, into_low) * self.sign
        into_source = np.where(forward, into_low, into_high) * self.sign
        into_gate = into_gate * self.sign
        into_body = -(into_drain + into_gate + into_source)
        found = []
        for number, member in enumerate(self.members):
            part = slice(number * count, (number + 1) * count)
            found += [(node, current[part]) for node, current in
                      zip(member[1:5], (into_drain, into_gate, into_source, into_body))]
        return found


class Circuit:
    """Nodes, the elements between them and the voltages of the fixed nodes, one set for each row of a batch.

    Each element has flows(voltages, rows), giving (node, current into the element at that node) pairs for
    the points of a batch."""

    def __init__(self, elements, unknown, fixed):
        self.elements, self.unknown = elements, tuple(unknown)
        self.fixed = {node: np.atleast_1d(np.asarray(value, dtype=float)) for node, value in fixed.items()}
        if len({len(value) for value in self.fixed.values()}) != 1:
            raise SolveError("the fixed nodes give different numbers of rows, or there are none")
        stacked = np.stack(list(self.fixed.values()))
        self.lowest, self.highest = stacked.min(axis=0), stacked.max(axis=0)

    def flows(self, voltages, rows):
        """{node: current into the elements at that node} for points whose unknown voltages are given."""
        named = {node: voltages[:, index] for index, node in enumerate(self.unknown)}
        named |= {node: value[rows] for node, value in self.fixed.items()}
        total = {node: np.zeros(len(rows)) for node in named}
        size = {node: np.zeros(len(rows)) for node in named}
        for element in self.elements:
            for node, current in element.flows(named, rows):
                total[node] = total[node] + current
                size[node] = size[node] + np.abs(current)
        return total, size

    def kcl(self, voltages, rows):
        """(current charging each unknown node, sum of the magnitudes of the currents at it)."""
        total, size = self.flows(voltages, rows)
        return (-np.stack([total[node] for node in self.unknown], axis=1),
                np.stack([size[node] for node in self.unknown], axis=1))

    def jacobian(self, voltages, rows):
        """(charging currents, their sizes, d(charging current)/d(voltage)).

        The slow mode of a held cell, near 1e-13 S, is the small difference of conductances near 1e-4 S between
        the high node and VV, which forward differences of a microvolt get wrong in sign. The slopes are
        therefore central differences of PROBE, each side shortened to stay between the rails."""
        count, width = voltages.shape
        upper = np.minimum(PROBE, self.highest[rows, None] - voltages)
        lower = np.minimum(PROBE, voltages - self.lowest[rows, None])
        probes = np.repeat(voltages[None], 2 * width + 1, axis=0)
        for index in range(width):
            probes[2 * index + 1, :, index] += upper[:, index]
            probes[2 * index + 2, :, index] -= lower[:, index]
        charge, size = self.kcl(probes.reshape(-1, width), np.tile(rows, 2 * width + 1))
        charge, size = charge.reshape(2 * width + 1, count, width), size.reshape(2 * width + 1, count, width)
        slopes = (charge[1::2] - charge[2::2]) / np.maximum(upper + lower, 1e-300).T[:, :, None]
        return charge[0], size[0], np.transpose(slopes, (1, 2, 0))


def merit(circuit, voltages, rows, held, previous, load):
    """Largest share of a free node's current left unbalanced, the Newton step's measure of progress."""
    charge, size = circuit.kcl(voltages, rows)
    if previous is not None:
        charge = charge - load * (voltages - previous)
        size = size + load * np.abs(voltages - previous)
    return np.where(held, 0.0, np.abs(charge) / np.maximum(size, 1e-300)).max(axis=1)


def newton(circuit, voltages, rows, held, previous=None, step=None, iterations=ITERATIONS, capacitance=None):
    """Solve charge = C (v - previous) / step, or charge = 0 where step is None, for every row.

    C is CAPACITANCE on every node unless capacitance gives one for each row and node. Returns (voltages,
    converged), where a row has converged once its full Newton step is below CONVERGED. Held nodes keep their
    voltages. The tables are interpolated linearly, so a full Newton step can cycle between two grid cells,
    and a step that leaves more current unbalanced is halved up to HALVINGS times."""
    voltages = voltages.copy()
    done = np.zeros(len(rows), dtype=bool)
    width = voltages.shape[1]
    if step is None:
        load = np.zeros(voltages.shape)
    else:
        nodes = np.full(voltages.shape, CAPACITANCE) if capacitance is None else capacitance
        load = nodes / np.asarray(step, dtype=float).reshape(-1, 1)
    for _ in range(iterations):
        active = np.flatnonzero(~done)
        if not active.size:
            break
        here, where, fixed = voltages[active], rows[active], held[active]
        before = None if previous is None else previous[active]
        charge, size, slopes = circuit.jacobian(here, where)
        if previous is not None:
            charge = charge - load[active] * (here - before)
            slopes = slopes - load[active][:, :, None] * np.eye(width)
        start = np.where(fixed, 0.0, np.abs(charge) / np.maximum(size, 1e-300)).max(axis=1)
        charge = np.where(fixed, 0.0, charge)
        slopes = np.where(fixed[:, :, None], np.eye(width)[None], slopes)
        slopes = np.where(fixed[:, None, :] & ~np.eye(width, dtype=bool)[None], 0.0, slopes)
        try:
            change = -np.linalg.solve(slopes, charge[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            change = -np.einsum("pij,pj->pi", np.linalg.pinv(slopes), charge)
        change = np.nan_to_num(change, nan=np.inf)
        largest = np.abs(change).max(axis=1)
        change = np.nan_to_num(change * np.minimum(1.0, LARGEST_STEP / np.maximum(largest, 1e-300))[:, None])
        low, high = circuit.lowest[where, None], circuit.highest[where, None]
        moved = np.clip(here + change, low, high)
        for _ in range(HALVINGS):
            worse = merit(circuit, moved, where, fixed, before, load[active]) > start
            if not np.any(worse):
                break
            change[worse] *= 0.5
            moved[worse] = np.clip(here[worse] + change[worse], low[worse], high[worse])
        voltages[active] = moved
        done[active] = largest < CONVERGED
    return voltages, done


def settle(circuit, start, rows, held=None, last_time=LAST_TIME):
    """Backward-Euler steps from start until last_time, then the DC root from there. A step that converges is
    followed by one up to GROWTH times longer, a step that fails is retried ten times shorter. Raises
    RowError(NoRootError) for a row that no step or root converges, or that needs more than STEP_LIMIT steps."""
    held = np.zeros(start.shape, dtype=bool) if held is None else held
    voltages, time = start.copy(), np.zeros(len(rows))
    step = np.full(len(rows), FIRST_STEP)
    growth = np.full(len(rows), GROWTH)
    for _ in range(STEP_LIMIT):
        active = np.flatnonzero(time < last_time)
        if not active.size:
            break
        length = np.minimum(step[active], last_time - time[active])
        found, converged = newton(circuit, voltages[active], rows[active], held[active], voltages[active], length)
        passed, failed = active[converged], active[~converged]
        voltages[passed] = found[converged]
        time[passed] += length[converged]
        step[passed] = length[converged] * growth[passed]
        growth[passed] = np.minimum(growth[passed] * 2, GROWTH)
        step[failed] = length[~converged] / GROWTH
        growth[failed] = 2.0
        short = failed[step[failed] < SHORTEST_STEP]
        if short.size:
            raise unbalanced(circuit, found[np.searchsorted(active, short[:1])], rows, held, short[0],
                             f"no step converges at {time[short[0]]:.3g} s of the settling")
    else:
        late = np.flatnonzero(time < last_time)
        if late.size:
            raise unbalanced(circuit, voltages[late[:1]], rows, held, late[0],
                             f"the settling reached only {time[late[0]]:.3g} s in {STEP_LIMIT} steps")

    found, converged = newton(circuit, voltages, rows, held, iterations=ROOT_ITERATIONS)
    failed = np.flatnonzero(~converged)
    if failed.size:
        raise unbalanced(circuit, found[failed[:1]], rows, held, failed[0], "no root")
    return found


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


def bias_voltages(vdd, rows):
    fixed = {"vdd": vdd, "vss": 0.0, "wwl": 0.0, "wwlb": vdd, "rwl": 0.0, "rbl": vdd, "wbl": vdd, "wblb": vdd}
    columns = {node: np.full(len(rows), value) for node, value in fixed.items()}
    for row, (state, bias, _) in enumerate(rows):
        if bias == "low":
            columns[HIGH_BITLINE[state]][row] = 0.0
    return columns


def build(kit, cell, corner, sizes_file=None, folder=tables.TABLES, shifts=None, rows=None):
    """The circuit of a cell at a corner with the hold biases of rows, and its unknown nodes.

    shifts maps an instance name to its VT shift in V, a number or one value for each row."""
    elements, unknown, _ = parts(kit, cell, corner, sizes_file, folder, shifts)
    return Circuit(elements, unknown, bias_voltages(corner.vdd, rows or cases()))


def parts(kit, cell, corner, sizes_file=None, folder=tables.TABLES, shifts=None):
    """(elements, unknown nodes, instances) of a cell at a corner, for a Circuit with any fixed voltages."""
    instances, ports = cell_devices(kit, cell, sizes_file)
    shifts = shifts or {}
    unknown = sorted({net for *nets, _, _, _ in instances.values() for net in nets} - set(ports),
                     key=lambda net: ("q", "qb", "vv").index(net) if net in ("q", "qb", "vv") else 3)
    groups = {}
    for name, (drain, gate, source, body, device, w, l) in instances.items():
        query = devices.device(kit, device, float(w), float(l), corner.name, str(folder))
        groups.setdefault(id(query), (query, kit.is_p_channel(device), []))[2].append(
            (name, drain, gate, source, body, np.asarray(shifts.get(name, 0.0), dtype=float)))
    unknown_shifts = set(shifts) - set(instances)
    if unknown_shifts:
        raise SolveError(f"{cell} has no instance {', '.join(sorted(unknown_shifts))}")
    return [Transistors(*group) for group in groups.values()], unknown, instances


def written_state(state, start):
    """The state written into the cell of a row, which is the other one for the start 'opposite'."""
    return OPPOSITE[state] if start == "opposite" else state


def sizes_of(cell, sizes_file):
    """The sizes file of a cell: sizes_file for qsram9t, the committed sizes for sram8t."""
    return sizes_file if cell == "qsram9t" else None


def starts(circuit, vdd, rows):
    """The written start, with the high node, VV and the rest at VDD and the low node at VSS, and the started
    start, with the high node at 0.65 VDD, as the hold benches' second run begins."""
    width = len(circuit.unknown)
    voltages = np.zeros((len(rows), width))
    held = np.zeros((len(rows), width), dtype=bool)
    for row, (state, _, start) in enumerate(rows):
        written = written_state(state, start)
        voltages[row] = benches.START_FRACTION * vdd if start == "started" else vdd
        voltages[row, circuit.unknown.index(LOW_NODE[written])] = 0.0
        held[row, circuit.unknown.index(HIGH_NODE[written])] = True
    return voltages, held


def named(error, cell, corner, rows):
    state, bias, start = rows[error.row]
    where = f"{cell} at {corner.name}, hold '{state}' with bitlines {bias}, {start} start"
    return error.kind(f"{where}: {error.text}")


def hold_roots(circuit, cell, corner):
    """The root that each row of cases() settles to, for a circuit built with the biases of cases()."""
    rows = cases()
    index = np.arange(len(rows))
    try:
        start, held = starts(circuit, corner.vdd, rows)
        begun = settle(circuit, start, index, held)
        roots = settle(circuit, begun, index)
        growth = unstable(circuit, roots, index)
    except RowError as error:
        raise named(error, cell, corner, rows) from None
    for row in np.flatnonzero(growth > UNSTABLE_SIEMENS):
        text = (f"the root ({describe(circuit, roots[row])}) is unstable, an eigenvalue of its Jacobian is "
                f"{growth[row]:.3g} S")
        raise named(RowError(UnstableError, row, text), cell, corner, rows)
    return roots


def leakage(circuit, voltages, rows, vdd):
    """Current drawn from the supply and from every bitline held at VDD."""
    total, _ = circuit.flows(voltages, rows)
    drawn = np.zeros(len(rows))
    for node in SUPPLIES:
        if node in circuit.fixed:
            at_supply = np.isclose(circuit.fixed[node][rows], vdd)
            drawn = drawn + np.where(at_supply, total[node], 0.0)
    return drawn


def holds(kit, cell, corner, sizes_file=None, folder=tables.TABLES, shifts=None):
    """A Hold for each state and bias of a cell at one corner."""
    return held_states(build(kit, cell, corner, sizes_file, folder, shifts, cases()), cell, corner)


def held_states(circuit, cell, corner):
    """A Hold for each state and bias of a circuit with nodes q and qb, built with the biases of cases().

    A state is held when its written cell settles with the high node above the low node and the cell written
    the other way settles at another root. A cell with one root for both writes stores nothing, and both of
    its states are reported lost."""
    rows = cases()
    roots = hold_roots(circuit, cell, corner)
    index = np.arange(len(rows))
    drawn = leakage(circuit, roots, index, corner.vdd)
    q, qb = circuit.unknown.index("q"), circuit.unknown.index("qb")
    found = []
    for row in range(0, len(rows), len(STARTS)):
        state, bias, _ = rows[row]
        written, started, opposite = roots[row:row + len(STARTS)]
        apart = np.abs(written - started).max()
        if apart > SAME_ROOT:
            kind = TwoRootsError if (started[qb] > started[q]) == (written[qb] > written[q]) else SolveError
            text = (f"the written cell settles at {describe(circuit, written)} and the one started at 0.65 VDD at "
                    f"{describe(circuit, started)}, {apart * 1000:.3g} mV apart")
            raise named(RowError(kind, row, text), cell, corner, rows)
        own_half = (written[qb] > written[q]) == (state == "0")
        bistable = np.abs(written - opposite).max() > SAME_ROOT
        levels = dict(zip(circuit.unknown, (float(value) for value in written)))
        found.append(Hold(cell, corner.name, state, bias, levels, float(drawn[row]), not (own_half and bistable)))
    return found


def describe(circuit, voltages):
    return ", ".join(f"{node} {value:.4g} V" for node, value in zip(circuit.unknown, voltages))


def solve(kit, sizes_file=None, folder=tables.TABLES, cells=("qsram9t", "sram8t"), corners=None):
    """Every Hold of the cells at every corner. sizes_file applies to qsram9t, sram8t keeps its committed sizes."""
    found = []
    for corner in corners or tables.corners(kit):
        for cell in cells:
            found += holds(kit, cell, corner, sizes_of(cell, sizes_file), folder)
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
