import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from . import ROOT, benches, cycle, kits, netlists, solve, spice, tables
from .files import write_atomic

RUNS = ROOT / "build" / "runs" / "verify"
BIASES_FILE = ROOT / "benches" / "hold_bias.inc"
PENDING = ROOT / "signoff" / "pending"
CELLS = ("qsram9t", "sram8t")
NODE_MV = 30.0
LEAKAGE_FACTOR = 1.5
COMPARED = ("q", "qb", "vv")


class VerifyError(RuntimeError):
    pass


class Simulated(NamedTuple):
    levels: dict
    leakage: float
    lost: bool
    undecided: str


class Row(NamedTuple):
    cell: str
    corner: str
    state: str
    bias: str
    predicted: solve.Hold
    simulated: Simulated
    node: str
    node_mv: float
    factor: float
    miss: str


def instance(cell, state, bias, start):
    tag = "nine" if cell == "qsram9t" else "eight"
    return f"x{tag}_{state}_{bias}" + ("_opposite" if start == "opposite" else "")


def bitlines(state, bias, start):
    """{bitline: subcircuit of hold_bias.inc driving it, or '' for a DC source at VDD}."""
    written = solve.written_state(state, start)
    data = "wbl" if written == "0" else "wblb"
    low = solve.HIGH_BITLINE[state] if bias == "low" else ""
    drives = {}
    for line in ("wbl", "wblb"):
        if line == data:
            drives[line] = "written_low" if line == low else "write_data"
        else:
            drives[line] = "left_low" if line == low else ""
    return drives


def sources(cell, state, bias, start):
    """{source: True where it stays at VDD through the hold} of one instance."""
    name = instance(cell, state, bias, start)[1:]
    found = {f"vdd_{name}": True, f"vrbl_{name}": True}
    for line, drive in bitlines(state, bias, start).items():
        found[f"v.x{line}_{name}.vline" if drive else f"v{line}_{name}"] = drive in ("", "write_data")
    return found


def node_names(cell):
    return ("q", "qb", "vv", "rn") if cell == "qsram9t" else ("q", "qb", "rn")


def probes(cell, state, bias, start):
    name = instance(cell, state, bias, start)
    return [f"v({name}.{node})" for node in node_names(cell)]


def rows(cells=CELLS):
    return [(cell, state, bias, start) for cell in cells for state in solve.STATES for bias in solve.BIASES
            for start in ("written", "opposite")]


def deck_body(vdd, netlist_files, cells=CELLS):
    """Every cell, state and bias in one deck, written and held as the hold benches do, then rerun with the
    high node started at 0.65 VDD."""
    lines = [f".param vdd={vdd:g}", f'.include "{BIASES_FILE}"',
             *(f'.include "{file}"' for file in netlist_files), "", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
    starts, saved = [], ["v(vdd)"]
    for cell, state, bias, start in rows(cells):
        name = instance(cell, state, bias, start)
        short = name[1:]
        lines += [f"vdd_{short} vdd_{short} 0 {{vdd}}", f"vrbl_{short} rbl_{short} 0 {{vdd}}",
                  *bitline_sources(state, bias, start, short)]
        word_lines = "wwl wwlb rwl" if cell == "qsram9t" else "wwl rwl"
        lines.append(f"{name} vdd_{short} vss {word_lines} wbl_{short} wblb_{short} rbl_{short} {cell}")
        high = solve.HIGH_NODE[solve.written_state(state, start)]
        starts.append(f"v({name}.{high})={{{benches.START_FRACTION}*vdd*(1-written)}}")
        saved += probes(cell, state, bias, start) + [f"i({source})" for source in sources(cell, state, bias, start)]
        lines.append("")
    lines += [f".ic {item}" for item in starts]
    return "\n".join(lines + ["", *two_runs(saved)]) + "\n"


def bitline_sources(state, bias, start, short):
    """The sources of the two write bitlines of one instance, named after it."""
    return [f"x{line}_{short} {line}_{short} {drive}" if drive else f"v{line}_{short} {line}_{short} 0 {{vdd}}"
            for line, drive in bitlines(state, bias, start).items()]


def two_runs(saved, between=()):
    """The control block of the hold benches: the written run, then the same cells run again without a write
    from their .ic values. between holds commands run after the first run's traces are written."""
    vectors = " ".join(saved)
    return [".control", "set wr_vecnames", "set wr_singlescale",
            "tran 10n 10 0 1", f"wrdata {benches.TRACES} {vectors}", *between,
            "alterparam written=0", "reset",
            "tran 10n 10 0 1", f"wrdata {benches.STARTED_LOW} {vectors}", ".endc"]


def undecided(written, started, nodes, high):
    """Why ngspice has not decided a held level under the rules of the hold benches, or '' where it has.
    The traces must already hold every node to the last checkpoint."""
    try:
        benches.settling(written, nodes)
        benches.settling(started, nodes)
        benches.check_start(started, high)
        benches.start_gap(written, started, nodes)
    except benches.BenchError as error:
        return str(error)
    return ""


def measure(written, started):
    """{(cell, state, bias): Simulated} from the two runs of a verify deck. A missing vector or a run that
    stops short of the last checkpoint fails."""
    ends = {}
    try:
        for cell, state, bias, start in rows():
            nodes = probes(cell, state, bias, start)
            name = instance(cell, state, bias, start)
            high = f"v({name}.{solve.HIGH_NODE[solve.written_state(state, start)]})"
            levels = {node: benches.final(written, probe) for node, probe in zip(node_names(cell), nodes)}
            for probe in [*nodes, high, "v(vdd)"]:
                benches.final(started, probe)
            drawn = -sum(benches.final(written, f"i({source})")
                         for source, at_supply in sources(cell, state, bias, start).items() if at_supply)
            ends[(cell, state, bias, start)] = (levels, drawn, undecided(written, started, nodes, high))
    except benches.BenchError as error:
        raise VerifyError(f"the verify run's traces: {error}") from None

    found = {}
    for cell, state, bias, start in rows():
        if start != "written":
            continue
        levels, drawn, reason = ends[(cell, state, bias, "written")]
        other_levels, _, other_reason = ends[(cell, state, bias, "opposite")]
        own_half = (levels["qb"] > levels["q"]) == (state == "0")
        bistable = max(abs(levels[node] - other_levels[node]) for node in levels) > solve.SAME_ROOT
        reason = reason or (f"in the cell written the other way, {other_reason}" if other_reason else "")
        found[(cell, state, bias)] = Simulated(levels, drawn, not (own_half and bistable), reason)
    return found


def read_runs(folder):
    """The written run and the run started low of a verify deck."""
    try:
        return [benches.read_traces(Path(folder) / file) for file in (benches.TRACES, benches.STARTED_LOW)]
    except benches.BenchError as error:
        raise VerifyError(str(error)) from None


def compare(predicted, simulated):
    """Row fields (node, node_mv, factor, miss) of one state: the worst of Q, QB and VV against NODE_MV and
    the leakage against LEAKAGE_FACTOR, either way."""
    if simulated.undecided:
        return "", math.nan, math.nan, f"ngspice left the state undecided: {simulated.undecided}"
    if predicted.lost != simulated.lost:
        said = "loses" if simulated.lost else "keeps"
        return "", math.nan, math.nan, f"ngspice {said} the state and the solver does not"
    if predicted.lost:
        return "", math.nan, math.nan, ""
    gaps = {node: abs(predicted.levels[node] - simulated.levels[node]) * 1000
            for node in COMPARED if node in predicted.levels}
    if not gaps or set(gaps) - set(simulated.levels):
        raise VerifyError(f"the solver and ngspice name different nodes: {sorted(gaps)} and {sorted(simulated.levels)}")
    node = max(gaps, key=gaps.get)
    if predicted.leakage <= 0 or simulated.leakage <= 0:
        return node, gaps[node], math.nan, "a leakage that is not positive"
    factor = max(predicted.leakage / simulated.leakage, simulated.leakage / predicted.leakage)
    misses = []
    if gaps[node] > NODE_MV:
        misses.append(f"{node.upper()} {gaps[node]:.3g} mV apart")
    if factor > LEAKAGE_FACTOR:
        misses.append(f"leakage {factor:.3g} times apart")
    return node, gaps[node], factor, ", ".join(misses)


def worst(compared):
    """The row with the largest node difference, or None when no row has one."""
    judged = [row for row in compared if not math.isnan(row.node_mv)]
    return max(judged, key=lambda row: row.node_mv) if judged else None


def corner_rows(kit, sizes_file, corner, folder, runs):
    predicted = {(hold.cell, hold.state, hold.bias): hold for cell in CELLS
                 for hold in solve.holds(kit, cell, corner, solve.sizes_of(cell, sizes_file), folder)}
    run = runs / corner.name
    run.mkdir(parents=True)
    files = []
    for cell in CELLS:
        file = run / f"{cell}.spice"
        write_atomic(file, netlists.render(kit, cell, solve.sizes_of(cell, sizes_file)))
        files.append(file)
    simulation = run / "ngspice"
    spice.run(deck_body(corner.vdd, files), kit, corner.process, corner.temp, simulation)
    simulated = measure(*read_runs(simulation))
    return [Row(cell, corner.name, state, bias, predicted[(cell, state, bias)], simulated[(cell, state, bias)],
                *compare(predicted[(cell, state, bias)], simulated[(cell, state, bias)]))
            for cell, state, bias in predicted]


def verify(kit, sizes_file=None, folder=tables.TABLES, jobs=None, runs=None, name=None):
    name = name or (Path(sizes_file).name.removesuffix(".sizes.json") if sizes_file else "qsram9t")
    runs = Path(runs or RUNS / name)
    shutil.rmtree(runs, ignore_errors=True)
    chosen = tables.corners(kit)
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        found = list(pool.map(lambda corner: corner_rows(kit, sizes_file, corner, folder, runs), chosen))
    return [row for rows_of_corner in found for row in rows_of_corner]


def level_text(levels):
    vv = f"{levels['vv']:6.3f}" if "vv" in levels else f"{'':6}"
    return f"{levels['q']:6.3f} {levels['qb']:6.3f} {vv}"


def held_text(lost):
    return "lost" if lost else "held"


def report(compared, name):
    lines = [f"verify {name}: predicted against ngspice, {NODE_MV:g} mV on Q, QB and VV and {LEAKAGE_FACTOR:g} "
             f"times on leakage",
             f"{'cell':8} {'corner':7} {'state':5} {'bias':5} {'predicted Q QB VV (V)':>21} "
             f"{'simulated Q QB VV (V)':>21} {'pred/sim':>9} {'leak pred (pA)':>14} {'leak sim (pA)':>13} "
             f"{'worst (mV)':>10} {'factor':>6}  miss"]
    for row in compared:
        worst_text = f"{row.node.upper():>3} {row.node_mv:6.2f}" if row.node else ""
        factor = f"{row.factor:6.3f}" if not math.isnan(row.factor) else ""
        held = f"{held_text(row.predicted.lost)}/{held_text(row.simulated.lost)}"
        lines.append(f"{row.cell:8} {row.corner:7} {row.state:5} {row.bias:5} "
                     f"{level_text(row.predicted.levels):>21} {level_text(row.simulated.levels):>21} {held:>9} "
                     f"{row.predicted.leakage * 1e12:14.4g} {row.simulated.leakage * 1e12:13.4g} "
                     f"{worst_text:>10} {factor:>6}  {row.miss or 'pass'}")
    misses = [row for row in compared if row.miss]
    top = worst(compared)
    if top:
        lines.append(f"largest node difference: {top.node.upper()} {top.node_mv:.3g} mV, {top.cell} at {top.corner}, "
                     f"hold '{top.state}' with bitlines {top.bias}")
    factors = [row for row in compared if not math.isnan(row.factor)]
    if factors:
        top = max(factors, key=lambda row: row.factor)
        lines.append(f"largest leakage factor: {top.factor:.4g}, {top.cell} at {top.corner}, hold '{top.state}' "
                     f"with bitlines {top.bias}")
    lines.append(f"{len(misses)} of {len(compared)} rows miss")
    return "\n".join(lines)


def pending_key(name):
    return f"sizer:verify:{name}"


def listed(pending_file=PENDING):
    try:
        text = Path(pending_file).read_text()
    except FileNotFoundError:
        raise VerifyError(f"{pending_file} is missing, so no miss can be listed") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def verdict(compared, name, pending_file=PENDING, cycle=()):
    """(passed, text): a miss of a hold row or a cycle figure passes only while signoff/pending lists the case,
    and a listed case that no longer misses fails, so that its row is removed."""
    key = pending_key(name)
    missed = [kind for kind, found in (("hold rows", compared), ("cycle figures", cycle))
              if any(row.miss for row in found)]
    held = key in listed(pending_file)
    if missed and not held:
        return False, f"verify {name}: {' and '.join(missed)} miss and {key} is not in signoff/pending"
    if held and not missed:
        return False, f"verify {name}: every row passes, so {key} must leave signoff/pending"
    if missed:
        return True, f"verify {name}: the misses stand in signoff/pending as {key}"
    return True, f"verify {name}: every row passes"


CYCLE_FIGURES = {"qsram9t": ("write_margin_0", "write_margin_1", "read_current", "written_level_0", "written_level_1")}
READ_FIGURES = ("read_current",)
VOLTAGE_MV = 50.0
CURRENT_RATIO = 0.2
MARGIN_STEPS = 2000
# With the trapezoidal rule the written-level run stops within its first picoseconds at the project's floors,
# with a timestep too small on the branch of a word-line source, so that run integrates with gear.
LEVEL_STEP_PS = 100.0
LEVEL_TAIL_NS = 0.5
READ_NODES = ("q", "qb", "vv")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.+)$", re.I | re.M)
UNWRITTEN = re.compile(r"^\s*meas\s+tran\s+write_margin_([01])\b.*failed!", re.I | re.M)


class CycleRow(NamedTuple):
    figure: str
    predicted: float
    simulated: float
    difference: float
    miss: str


def subcircuit(text):
    """(cell, ports, internal nodes) of a rendered cell netlist, in lower case."""
    found = SUBCIRCUIT.search(text)
    if not found:
        raise VerifyError("the cell netlist has no .subckt line")
    ports = tuple(found.group(2).lower().split())
    nets = {net.lower() for *terminals, _, _, _ in netlists.devices(text).values() for net in terminals}
    return found.group(1).lower(), ports, tuple(sorted(nets - set(ports)))


def nanoseconds(value):
    return f"{value:.12g}n"


def level_time(design):
    """When WWL begins to fall, in ns, where the written level is taken."""
    return design.measured_at * 1e9


def level_stop(design):
    return design.start_ns + design.write_pulse_ns + 2 * design.edge_ns + LEVEL_TAIL_NS


def level_waveforms(design):
    """{port: PWL source} of a written-level instance, the written bitline under the key 'bitline'."""
    vdd = f"{design.vdd:g}"
    start, edge, pulse = design.start_ns, design.edge_ns, design.write_pulse_ns
    word_times = (start, start + edge, start + pulse, start + pulse + edge)
    corners = {"wwl": (word_times, ("0", vdd, vdd, "0")),
               "wwlb": (word_times, (vdd, "0", "0", vdd)),
               "bitline": ((start, start + edge, start + pulse + edge, start + pulse + 2 * edge), (vdd, "0", "0", vdd))}
    return {port: f"pwl(0 {levels[0]} " + " ".join(f"{nanoseconds(time)} {level}" for time, level in zip(times, levels))
            + ")" for port, (times, levels) in corners.items()}


def cycle_instance(name, cell, ports, vdd, drives):
    """An instance of the cell with a source of its own on every port but VSS, at the hold bias unless drives
    gives the port's source."""
    hold = {"wwl": "0", "wwlb": f"{vdd:g}", "rwl": "0"}
    lines, nets = [], []
    for port in ports:
        if port == "vss":
            nets.append("0")
            continue
        net = f"{port}_{name}"
        lines.append(f"v{net} {net} 0 {drives.get(port, hold.get(port, f'{vdd:g}'))}")
        nets.append(net)
    return [*lines, f"x{name} {' '.join(nets)} {cell}"]


def nodeset(name, state, vdd):
    return f".nodeset v(x{name}.{solve.HIGH_NODE[state]})={vdd:g} v(x{name}.{solve.LOW_NODE[state]})=0"


def cycle_runs(cell):
    """The run folders of a cell's cycle check. Only qsram9t is written."""
    return ("read_and_margin", "written_level") if cell in CYCLE_FIGURES else ("read_and_margin",)


def cycle_printed(run, cell, nodes):
    """Names of the values that one cycle run of a cell prints."""
    if run == "written_level":
        return [name for state in solve.STATES for name in (
            f"level_start_q_{state}", f"level_start_qb_{state}", f"written_level_{state}", f"written_low_{state}")]
    names = ["read_current", *(f"read_{node}" for node in READ_NODES if node in nodes)]
    if cell in CYCLE_FIGURES:
        names += [name for state in solve.STATES for name in (
            f"margin_start_q_{state}", f"margin_start_qb_{state}", f"write_margin_{state}")]
    return names


def read_margin_body(design, netlist_file):
    """The read op of the cell holding '0' and, for qsram9t, the bitline ramps of both writes."""
    cell, ports, nodes = subcircuit(Path(netlist_file).read_text())
    vdd = design.vdd
    lines = [f'.include "{netlist_file}"', "", "* read current",
             *cycle_instance("read", cell, ports, vdd, {"rwl": f"{vdd:g}"}), nodeset("read", "0", vdd)]
    control = [".control", "op", "let read_current = -i(vrbl_read)",
               *(f"let read_{node} = v(xread.{node})" for node in READ_NODES if node in nodes),
               "print " + " ".join(name for name in cycle_printed("read_and_margin", cell, nodes)
                                   if name.startswith("read_"))]
    if cell not in CYCLE_FIGURES:
        return "\n".join([*lines, "", *control, ".endc"]) + "\n"

    ramp = f"pwl(0 {vdd:g} {design.ramp_us:g}u 0)"
    step = nanoseconds(design.ramp_us * 1000 / MARGIN_STEPS)
    control.append(f"tran {step} {design.ramp_us:g}u 0 {step}")
    for state in solve.STATES:
        bitline = cycle.WRITTEN_BITLINE[state]
        lines += ["", f"* write margin of '{state}'",
                  *cycle_instance(f"margin_{state}", cell, ports, vdd, {"wwl": f"{vdd:g}", "wwlb": "0", bitline: ramp}),
                  nodeset(f"margin_{state}", solve.OPPOSITE[state], vdd)]
        control += [*(f"let margin_start_{node}_{state} = v(xmargin_{state}.{node})[0]" for node in ("q", "qb")),
                    f"print margin_start_q_{state} margin_start_qb_{state}",
                    f"meas tran write_margin_{state} find v({bitline}_margin_{state}) "
                    f"when v(xmargin_{state}.q)=v(xmargin_{state}.qb)"]
    return "\n".join([*lines, "", *control, ".endc"]) + "\n"


def level_body(design, netlist_file):
    """Both writes of qsram9t through one write pulse, from the hold of the old state."""
    cell, ports, _ = subcircuit(Path(netlist_file).read_text())
    if cell not in CYCLE_FIGURES:
        raise VerifyError(f"{cell} has no written-level check")
    waveforms = level_waveforms(design)
    step = f"{LEVEL_STEP_PS:g}p"
    sample = nanoseconds(level_time(design))
    lines = [".option method=gear", f'.include "{netlist_file}"']
    control = [".control", f"tran {step} {nanoseconds(level_stop(design))} 0 {step}"]
    for state in solve.STATES:
        drives = {"wwl": waveforms["wwl"], "wwlb": waveforms["wwlb"],
                  cycle.WRITTEN_BITLINE[state]: waveforms["bitline"]}
        name = f"level_{state}"
        lines += ["", f"* written level of '{state}'", *cycle_instance(name, cell, ports, design.vdd, drives),
                  nodeset(name, solve.OPPOSITE[state], design.vdd)]

        # Each word-line source also drives 1 Mohm, so that its branch carries near a microampere. A source that
        # feeds gates only carries a current near the abstol of 1e-19 A, and the first time points fail there.
        lines += [f"rload_wwl_{name} wwl_{name} 0 1meg", f"rload_wwlb_{name} wwlb_{name} 0 1meg",
                  f"rload_rwl_{name} rwl_{name} vdd_{name} 1meg"]
        control += [*(f"let level_start_{node}_{state} = v(xlevel_{state}.{node})[0]" for node in ("q", "qb")),
                    f"print level_start_q_{state} level_start_qb_{state}",
                    f"meas tran written_level_{state} find v(xlevel_{state}.{solve.HIGH_NODE[state]}) at={sample}",
                    f"meas tran written_low_{state} find v(xlevel_{state}.{solve.LOW_NODE[state]}) at={sample}"]
    return "\n".join([*lines, "", *control, ".endc"]) + "\n"


CYCLE_BODIES = {"read_and_margin": read_margin_body, "written_level": level_body}


def check_written(text, cell):
    """Fail when a write margin's measure found no crossing of Q and QB, since the write then does not happen."""
    unwritten = sorted(set(UNWRITTEN.findall(text)))
    if unwritten:
        raise VerifyError(f"{cell} has no write margin for {' and '.join(repr(state) for state in unwritten)}: "
                          f"Q and QB never cross while the written bitline falls to 0, so the write does not happen")


def read_cycle(text, run, cell, nodes):
    """{name: value} that one cycle run printed in its ngspice log."""
    check_written(text, cell)
    wanted = cycle_printed(run, cell, nodes)
    try:
        found = spice.values(text, wanted=wanted)
    except spice.SpiceError as error:
        raise VerifyError(f"the {run} run of {cell}: {error}") from None
    return {name: found[name] for name in wanted}


def cycle_figures(found, cell):
    """The figures and levels of a cell's cycle runs. A cell that does not start in its old state fails, and so
    does a read op that does not hold '0'."""
    if found["read_q"] >= found["read_qb"]:
        raise VerifyError(f"the read op of {cell} does not hold '0': Q is at {found['read_q']:.4g} V and "
                          f"QB at {found['read_qb']:.4g} V")
    if cell in CYCLE_FIGURES:
        for state in solve.STATES:
            old = solve.OPPOSITE[state]
            for kind in ("margin", "level"):
                high = found[f"{kind}_start_{solve.HIGH_NODE[old]}_{state}"]
                low = found[f"{kind}_start_{solve.LOW_NODE[old]}_{state}"]
                if high <= low:
                    raise VerifyError(f"the {kind} instance writing '{state}' into {cell} does not start holding "
                                      f"'{old}': its high node begins at {high:.4g} V and its low node at {low:.4g} V")
    return dict(found)


def simulate_cycle(kit, sizes_file=None, runs=None, cell="qsram9t", extracted=None):
    """ngspice's figures and levels of a cell at the cycle corner of its kit. For sram8t only the read op is run.
    The written level is run on the extracted netlist where one is given, the rest on the schematic."""
    design = cycle.design(kit)
    name = Path(sizes_file).name.removesuffix(".sizes.json") if sizes_file else "qsram9t"
    folder = Path(runs or RUNS / name).resolve() / "cycle" / cell
    if folder.exists():
        raise VerifyError(f"run folder {folder} is already in use, each run needs a fresh one")
    text = netlists.render(kit, cell, solve.sizes_of(cell, sizes_file))
    netlist = write_atomic(folder / f"{cell}.spice", text)
    _, _, nodes = subcircuit(text)
    decks = {run: netlist for run in cycle_runs(cell)}
    if extracted is not None and "written_level" in decks:
        if not Path(extracted).is_file():
            raise VerifyError(f"no extracted netlist at {extracted}; run signoff extract first")
        decks["written_level"] = Path(extracted).resolve()

    found = {}
    for run in cycle_runs(cell):
        body = CYCLE_BODIES[run]
        simulation = folder / run
        log = simulation / "ngspice.log"
        try:
            spice.run(body(design, decks[run]), kit, design.process, design.temp, simulation,
                      wanted=cycle_printed(run, cell, nodes))
        except spice.SpiceError as error:
            if log.is_file():
                check_written(log.read_text(errors="replace"), cell)
            raise VerifyError(f"the {run} run of {cell}: {error}") from None
        found |= read_cycle(log.read_text(errors="replace"), run, cell, nodes)
    return cycle_figures(found, cell)


def compare_cycle(predicted, simulated, cell="qsram9t"):
    """A row per figure of the cell. A voltage passes within VOLTAGE_MV either way, its difference being
    predicted less simulated in V. The read current passes with predicted over simulated within CURRENT_RATIO
    of 1, its difference being that ratio less 1."""
    figures = CYCLE_FIGURES.get(cell, READ_FIGURES)
    for side, values in (("predicted", predicted), ("simulated", simulated)):
        for figure in figures:
            if figure not in values:
                raise VerifyError(f"the {side} figures of {cell} lack {figure}")
            if not cycle.finite(values[figure]):
                raise VerifyError(f"the {side} {figure} of {cell} is {values[figure]!r}, not a finite number")

    compared = []
    for figure in figures:
        ours, theirs = float(predicted[figure]), float(simulated[figure])
        if figure == "read_current":
            if ours <= 0 or theirs <= 0:
                compared.append(CycleRow(figure, ours, theirs, math.nan, "a read current that is not positive"))
                continue
            difference = ours / theirs - 1
            miss = f"{difference * 100:+.3g} % apart" if abs(difference) > CURRENT_RATIO else ""
        else:
            difference = ours - theirs
            miss = f"{difference * 1000:+.3g} mV apart" if abs(difference) * 1000 > VOLTAGE_MV else ""
        compared.append(CycleRow(figure, ours, theirs, difference, miss))
    return compared


def figure_text(figure, value):
    return f"{value * 1e6:.4g} uA" if figure == "read_current" else f"{value:.4f} V"


def difference_text(row):
    if math.isnan(row.difference):
        return ""
    if row.figure == "read_current":
        return f"{row.difference * 100:+.2f} %"
    return f"{row.difference * 1000:+.2f} mV"


def cycle_report(compared, name, design, simulated=None, cell="qsram9t", extracted=None):
    voltages = f"{VOLTAGE_MV:g} mV on write margins and written levels and " if cell in CYCLE_FIGURES else ""
    lines = [f"cycle {name}: {cell} predicted against ngspice at {design.process}, {design.temp:g} C and "
             f"{design.vdd:g} V, {voltages}{CURRENT_RATIO * 100:g} % on the read current"]
    if cell in CYCLE_FIGURES:
        lines.append(f"written levels on the extracted cell {extracted}, its wiring and diffusions in the prediction"
                     if extracted else "written levels on the schematic, with its devices' capacitances alone")
    lines.append(f"{'figure':16} {'predicted':>12} {'simulated':>12} {'difference':>11}  miss")
    for row in compared:
        lines.append(f"{row.figure:16} {figure_text(row.figure, row.predicted):>12} "
                     f"{figure_text(row.figure, row.simulated):>12} {difference_text(row):>11}  {row.miss or 'pass'}")
    if simulated:
        held = ", ".join(f"{node.upper()} {simulated[f'read_{node}']:.4f} V" for node in READ_NODES
                         if f"read_{node}" in simulated)
        lines.append(f"ngspice read op holding '0': {held}")
        for state in solve.STATES:
            if f"written_low_{state}" in simulated:
                lines.append(f"ngspice write of '{state}' at {level_time(design):.4g} ns: "
                             f"{solve.HIGH_NODE[state].upper()} {simulated[f'written_level_{state}']:.4f} V and "
                             f"{solve.LOW_NODE[state].upper()} {simulated[f'written_low_{state}']:.4f} V")
    misses = sum(1 for row in compared if row.miss)
    lines.append(f"{misses} of {len(compared)} figures miss")
    return "\n".join(lines)
