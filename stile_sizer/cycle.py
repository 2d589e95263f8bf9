import math
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ROOT, capacitance, kits, solve, tables

FIELDS = ("vdd", "process", "temp", "start_ns", "edge_ns", "write_pulse_ns", "ramp_us")
WRITES = ("0", "1")
WRITTEN_BITLINE = {"0": "wbl", "1": "wblb"}

# write margin: 10 mV steps of the written bitline, then six halvings of the last step, to 0.16 mV
SWEEP_STEP = 0.01
BISECTIONS = 6

# The batch of every level only finds where the old state seems lost, which the level's own solve from the
# level above then decides, so it may give up early on a root that it does not reach.
SWEEP_ITERATIONS = 8

# transient steps: each step may move a node by at most LARGEST_MOVE, and grows while it moves less than
# SMALL_MOVE
FIRST_STEP = 1e-12
LONGEST_STEP = 1e-9
SMALL_MOVE = 0.01
LARGEST_MOVE = 0.05
TRANSIENT_STEPS = 5000
SAME_TIME = 1e-16

# A step's Newton solve starts from the last step's slope and stops once its correction is under 1 mV, since
# the error left after that correction is of the order of its square.
STEP_CONVERGED = 1e-3


class CycleError(RuntimeError):
    pass


class Design(NamedTuple):
    vdd: float
    process: str
    temp: float
    start_ns: float
    edge_ns: float
    write_pulse_ns: float
    ramp_us: float

    @property
    def measured_at(self):
        """The time in s at which WWL begins to fall, the end of the write pulse. The level is taken before the
        edge, since WWLB rising through M9's gate overlap lifts VV and the written node for a while after it."""
        return (self.start_ns + self.write_pulse_ns) * 1e-9


def design_file(kit):
    return ROOT / "cells" / kit.name / "cycle.toml"


def finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def design(kit, file=None):
    """The write and read cycle of the kit's array at its low supply, from cells/KIT/cycle.toml."""
    file = Path(file or design_file(kit))
    try:
        found = tomllib.loads(file.read_text())
    except FileNotFoundError:
        raise CycleError(f"{file} is missing, so the cycle of {kit.name} is unknown") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CycleError(f"{file} is not valid TOML: {error}") from None

    missing = [key for key in FIELDS if key not in found]
    if missing:
        raise CycleError(f"{file} lacks {', '.join(missing)}")
    unknown = sorted(set(found) - set(FIELDS))
    if unknown:
        raise CycleError(f"{file} sets {', '.join(unknown)}, which no check reads")
    for key in FIELDS:
        value = found[key]
        if key == "process":
            if value not in kits.PROCESSES:
                raise CycleError(f"{file}: process = {value!r} is none of {', '.join(kits.PROCESSES)}")
        elif not finite(value):
            raise CycleError(f"{file}: {key} = {value!r} is not a number")
        elif key != "temp" and value <= 0:
            raise CycleError(f"{file}: {key} = {value!r} is not positive")
    if found["write_pulse_ns"] <= found["edge_ns"]:
        raise CycleError(f"{file}: a write pulse of {found['write_pulse_ns']!r} ns leaves WWL no time at VDD "
                         f"between edges of {found['edge_ns']!r} ns")
    return Design(**{key: found[key] if key == "process" else float(found[key]) for key in FIELDS})


def corner(kit, chosen=None):
    """The table corner of the cycle's process and temperature, at the cycle's supply."""
    chosen = chosen or design(kit)
    for found in tables.corners(kit):
        if found.process == chosen.process and found.temp == chosen.temp:
            return tables.Corner(found.name, chosen.process, chosen.temp, chosen.vdd)
    raise CycleError(f"{kit.name} has no table at {chosen.process} and {chosen.temp:g} C for the cycle")


def hold_bias(vdd, count):
    """The fixed voltages of count rows held with both write bitlines at VDD."""
    return solve.bias_voltages(vdd, [(solve.STATES[0], "high", "written")] * count)


def old_state(unknown, vdd, write):
    """The voltages of a cell that holds the state opposite to write, straight after its own write."""
    old = solve.OPPOSITE[write]
    start = np.full(len(unknown), vdd)
    start[unknown.index(solve.LOW_NODE[old])] = 0.0
    if "rn" in unknown:
        start[unknown.index("rn")] = 0.0
    return start


def circuit_of(kit, cell, sizes, folder, fixed):
    elements, unknown, instances = solve.parts(kit, cell, corner(kit), sizes, folder)
    return solve.Circuit(elements, unknown, fixed), instances


def settled(circuit, starts, rows, states):
    """The held root reached from starts, which hold states, with each row's high node first held where it
    starts, as a write leaves it, and then released."""
    held = np.zeros(starts.shape, dtype=bool)
    held[np.arange(len(rows)), [circuit.unknown.index(solve.HIGH_NODE[state]) for state in states]] = True
    try:
        return solve.released(circuit, starts, rows, held, states)
    except solve.RowError as error:
        raise error.kind(f"row {error.row}: {error.text}") from None


def write_margin(kit, sizes=None, folder=tables.TABLES, cell="qsram9t"):
    """{write: the highest level of the written bitline, in V, at which the cell flips} at the cycle corner, with
    WWL at VDD and WWLB at VSS.

    The old state is followed as a DC root while its written bitline is lowered from VDD in steps of SWEEP_STEP.
    Every level is solved in one batch from the old state's root at VDD. The first level at which no stable root
    of the old state is left is solved again from the root of the level above, as a sweep that follows the root
    reaches it, and where the old state still holds there the sweep goes on from that root. The loss is then
    bracketed and the bracket halved. Raises CycleError where a write does not flip the cell even with its bitline
    at VSS."""
    vdd = design(kit).vdd
    levels = [max(0.0, vdd - step * SWEEP_STEP) for step in range(int(round(vdd / SWEEP_STEP)) + 1)]
    count = len(WRITES)

    # the halving row of each write, then each write at every level
    writes = [*WRITES, *(write for write in WRITES for _ in levels)]
    fixed = hold_bias(vdd, len(writes)) | {"wwl": np.full(len(writes), vdd), "wwlb": np.zeros(len(writes))}
    sweeps = [count + number * len(levels) + np.arange(len(levels)) for number in range(count)]
    for write, rows in zip(WRITES, sweeps):
        fixed[WRITTEN_BITLINE[write]][rows] = levels
    circuit, _ = circuit_of(kit, cell, sizes, folder, fixed)
    width = len(circuit.unknown)
    free = np.zeros((len(writes), width), dtype=bool)

    # the old state at VDD, then every lower level from it
    tops = np.array([rows[0] for rows in sweeps])
    starts = np.stack([old_state(circuit.unknown, vdd, write) for write in WRITES])
    top, converged = solve.newton(circuit, starts, tops, free[tops], iterations=solve.ROOT_ITERATIONS)
    holding = keeps_old(circuit, top, tops, converged, WRITES)
    if not holding.all():
        write = WRITES[int(np.flatnonzero(~holding)[0])]
        raise CycleError(f"{cell} at {vdd:g} V: WWL alone writes '{write}' with both write bitlines at VDD")
    lower = np.concatenate([rows[1:] for rows in sweeps])
    found, converged = solve.newton(circuit, np.repeat(top, len(levels) - 1, axis=0), lower, free[lower],
                                    iterations=SWEEP_ITERATIONS)
    kept = keeps_old(circuit, found, lower, converged, [writes[row] for row in lower])
    roots = np.full((len(writes), width), np.nan)
    roots[tops], roots[lower] = top, found
    holds = np.zeros(len(writes), dtype=bool)
    holds[tops], holds[lower] = True, kept

    # the first loss of each write again from the level above, then on down where the old state still holds
    steps = np.array([int(np.flatnonzero(~holds[rows])[0]) if (~holds[rows]).any() else len(levels)
                      for rows in sweeps])
    going = np.flatnonzero(steps < len(levels))
    while going.size:
        here = np.array([sweeps[number][steps[number]] for number in going])
        above = np.array([sweeps[number][steps[number] - 1] for number in going])
        found, converged = solve.newton(circuit, roots[above], here, free[here])
        kept = keeps_old(circuit, found, here, converged, [WRITES[number] for number in going])
        roots[here[kept]] = found[kept]
        steps[going[kept]] += 1
        going = going[kept & (steps[going] < len(levels))]

    good, bad, voltages = np.zeros(count), np.zeros(count), np.zeros((count, width))
    for number, (write, rows) in enumerate(zip(WRITES, sweeps)):
        step = steps[number]
        if step == len(levels):
            raise CycleError(f"{cell} at {corner(kit).name} and {vdd:g} V: a write of '{write}' does not flip the "
                             f"cell even with {WRITTEN_BITLINE[write].upper()} at VSS")
        good[number], bad[number], voltages[number] = levels[step - 1], levels[step], roots[rows[step - 1]]

    halving = np.arange(count)
    for _ in range(BISECTIONS):
        middle = (good + bad) / 2
        for row, write in enumerate(WRITES):
            circuit.fixed[WRITTEN_BITLINE[write]][row] = middle[row]
        found, converged = solve.newton(circuit, voltages, halving, free[halving])
        holds_here = keeps_old(circuit, found, halving, converged, WRITES)
        voltages[holds_here] = found[holds_here]
        good = np.where(holds_here, middle, good)
        bad = np.where(holds_here, bad, middle)
    return {write: float(bad[row]) for row, write in enumerate(WRITES)}


def keeps_old(circuit, voltages, rows, converged, writes):
    """Whether each row, a write of writes, is a stable DC root that still holds the old state of its write."""
    q, qb = circuit.unknown.index("q"), circuit.unknown.index("qb")
    old_one = np.array([solve.OPPOSITE[write] == "1" for write in writes])
    stable = solve.unstable(circuit, voltages, rows) <= solve.UNSTABLE_SIEMENS
    return converged & stable & ((voltages[:, q] > voltages[:, qb]) == old_one)


def read_current(kit, sizes=None, folder=tables.TABLES, cell="qsram9t"):
    """(current drawn from RBL in A, levels) of a cell that holds '0' at its settled level, with RWL and RBL at
    VDD and the hold bias otherwise, at the cycle corner."""
    vdd = design(kit).vdd
    fixed = hold_bias(vdd, 1) | {"rwl": np.full(1, vdd)}
    circuit, _ = circuit_of(kit, cell, sizes, folder, fixed)
    start = old_state(circuit.unknown, vdd, "1")[None]
    root = settled(circuit, start, np.arange(1), ["0"])[0]
    levels = dict(zip(circuit.unknown, (float(value) for value in root)))
    if levels["qb"] <= levels["q"]:
        raise solve.SolveError(f"{cell} loses its '0' while it is read at {vdd:g} V: {solve.describe(circuit, root)}")
    total, _ = circuit.flows(root[None], np.arange(1))
    return float(total[0, circuit.index["rbl"]]), levels


def node_capacitance(kit, circuit, instances, folder=tables.TABLES, drawn=None):
    """The capacitance in F of each unknown node, the sum of the terminal capacitances of the devices on it,
    and where drawn gives the extracted cell's Layout, what its wiring and diffusions add."""
    place = corner(kit)
    found = np.zeros(len(circuit.unknown)) if drawn is None else np.array(drawn.added(instances, circuit.unknown))
    for drain, gate, source, _, device, w, l in instances.values():
        values = capacitance.load(kit, device, place, folder).of(float(w), float(l))
        for net, terminal in ((drain, "drain"), (gate, "gate"), (source, "source")):
            if net in circuit.unknown:
                found[circuit.unknown.index(net)] += values[terminal]
    return found


def capacitance_table(kit, drawn, sizes=None, folder=tables.TABLES, cell="qsram9t"):
    """The lines that give each unknown node's capacitance, the devices' alone and with what drawn adds."""
    circuit, instances = circuit_of(kit, cell, sizes, folder, hold_bias(design(kit).vdd, 1))
    own = node_capacitance(kit, circuit, instances, folder)
    added = drawn.added(instances, circuit.unknown)
    lines = [f"{'node':6} {'devices (fF)':>12} {'drawn adds (fF)':>15} {'extracted (fF)':>14}"]
    for node, value, more in zip(circuit.unknown, own, added):
        lines.append(f"{node.upper():6} {value * 1e15:12.3f} {more * 1e15:15.3f} {(value + more) * 1e15:14.3f}")
    return lines


def ramp(time, start, edge, low, high):
    """The level at time of a linear edge from low to high that begins at start."""
    fraction = np.clip((time - start) / edge, 0.0, 1.0)
    return low + (high - low) * fraction


def waveforms(chosen, time):
    """(WWL, WWLB, written bitline) of the write pulse at time, in V."""
    start, edge = chosen.start_ns * 1e-9, chosen.edge_ns * 1e-9
    end = start + chosen.write_pulse_ns * 1e-9
    vdd = chosen.vdd
    word = ramp(time, start, edge, 0.0, vdd) - ramp(time, end, edge, 0.0, vdd)
    bitline = vdd - ramp(time, start, edge, 0.0, vdd) + ramp(time, end + edge, edge, 0.0, vdd)
    return word, vdd - word, bitline


def breakpoints(chosen):
    start, edge = chosen.start_ns * 1e-9, chosen.edge_ns * 1e-9
    return sorted({start, start + edge, chosen.measured_at})


def write_transient(kit, sizes=None, folder=tables.TABLES, cell="qsram9t", drawn=None, chosen=None):
    """(unknown nodes, times in s, [time, write, node] voltages) of each write of WRITES from the settled old
    state until WWL begins to fall, at the cycle corner, by backward-Euler steps with each node's capacitance,
    the extracted cell's where drawn gives its Layout. chosen is the cycle, by default the kit's."""
    chosen = chosen or design(kit)
    vdd = chosen.vdd
    count = len(WRITES)
    fixed = hold_bias(vdd, count)
    circuit, instances = circuit_of(kit, cell, sizes, folder, fixed)
    unknown = circuit.unknown
    rows = np.arange(count)
    starts = np.stack([old_state(unknown, vdd, write) for write in WRITES])
    voltages = settled(circuit, starts, rows, [solve.OPPOSITE[write] for write in WRITES])
    for row, write in enumerate(WRITES):
        old = solve.OPPOSITE[write]
        if (voltages[row, unknown.index("qb")] > voltages[row, unknown.index("q")]) != (old == "0"):
            raise solve.SolveError(f"{cell} does not hold '{old}' at {vdd:g} V before the write: "
                                   f"{solve.describe(circuit, voltages[row])}")
    nodes = np.repeat(node_capacitance(kit, circuit, instances, folder, drawn)[None], count, axis=0)

    time, step, taken = 0.0, FIRST_STEP, 0
    times, trace = [time], [voltages]
    rate = np.zeros(voltages.shape)
    marks = breakpoints(chosen)
    held = np.zeros(voltages.shape, dtype=bool)
    end = chosen.measured_at
    while end - time > SAME_TIME:
        if taken >= TRANSIENT_STEPS:
            raise CycleError(f"{cell}: the write transient reached only {time * 1e9:.4g} ns in {TRANSIENT_STEPS} steps")
        following = next(mark for mark in marks if mark - time > SAME_TIME)
        length = min(step, following - time)
        word, bar, bitline = waveforms(chosen, time + length)
        circuit.fixed["wwl"][:] = word
        circuit.fixed["wwlb"][:] = bar
        for row, write in enumerate(WRITES):
            for line in ("wbl", "wblb"):
                circuit.fixed[line][row] = bitline if line == WRITTEN_BITLINE[write] else vdd
        guess = np.minimum(np.maximum(voltages + rate * length, 0.0), vdd)
        found, converged = solve.newton(circuit, guess, rows, held, voltages, np.full(count, length),
                                        capacitance=nodes, tolerance=STEP_CONVERGED)
        taken += 1
        move = np.abs(found - voltages).max()
        if not converged.all() or move > LARGEST_MOVE:
            step = length / 2
            if step < solve.SHORTEST_STEP:
                raise CycleError(f"{cell}: no step of the write transient converges at {time * 1e9:.4g} ns")
            continue
        rate = (found - voltages) / length
        voltages, time = found, time + length
        times.append(time)
        trace.append(voltages)
        step = min(LONGEST_STEP, length * 2) if move < SMALL_MOVE else length
    return unknown, np.array(times), np.stack(trace)


def written_level(kit, sizes=None, folder=tables.TABLES, cell="qsram9t", drawn=None):
    """{write: (level of the written high node when WWL begins to fall, that of the low node)} of
    write_transient."""
    unknown, _, trace = write_transient(kit, sizes, folder, cell, drawn)
    voltages = trace[-1]
    levels = {}
    for row, write in enumerate(WRITES):
        high, low = solve.HIGH_NODE[write], solve.LOW_NODE[write]
        levels[write] = (float(voltages[row, unknown.index(high)]), float(voltages[row, unknown.index(low)]))
    return levels


def predict(kit, sizes=None, folder=tables.TABLES, drawn=None):
    """The figures of qsram9t that verification compares with ngspice, keyed as verify keys them."""
    margins = write_margin(kit, sizes, folder)
    current, _ = read_current(kit, sizes, folder)
    levels = written_level(kit, sizes, folder, drawn=drawn)
    return {"write_margin_0": margins["0"], "write_margin_1": margins["1"], "read_current": current,
            "written_level_0": levels["0"][0], "written_level_1": levels["1"][0]}
