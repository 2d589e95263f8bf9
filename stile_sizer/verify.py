import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from . import ROOT, benches, netlists, solve, spice, tables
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
        lines += [f"vdd_{short} vdd_{short} 0 {{vdd}}", f"vrbl_{short} rbl_{short} 0 {{vdd}}"]
        for line, drive in bitlines(state, bias, start).items():
            if drive:
                lines.append(f"x{line}_{short} {line}_{short} {drive}")
            else:
                lines.append(f"v{line}_{short} {line}_{short} 0 {{vdd}}")
        word_lines = "wwl wwlb rwl" if cell == "qsram9t" else "wwl rwl"
        lines.append(f"{name} vdd_{short} vss {word_lines} wbl_{short} wblb_{short} rbl_{short} {cell}")
        high = solve.HIGH_NODE[solve.written_state(state, start)]
        starts.append(f"v({name}.{high})={{{benches.START_FRACTION}*vdd*(1-written)}}")
        saved += probes(cell, state, bias, start) + [f"i({source})" for source in sources(cell, state, bias, start)]
        lines.append("")
    lines += [f".ic {item}" for item in starts]
    vectors = " ".join(saved)
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale",
              "tran 10n 10 0 1", f"wrdata {benches.TRACES} {vectors}",
              "alterparam written=0", "reset",
              "tran 10n 10 0 1", f"wrdata {benches.STARTED_LOW} {vectors}", ".endc"]
    return "\n".join(lines) + "\n"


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


def corner_rows(kit_name, sizes_file, corner, folder, runs):
    predicted = {(hold.cell, hold.state, hold.bias): hold for cell in CELLS
                 for hold in solve.holds(kit_name, cell, corner, solve.sizes_of(cell, sizes_file), folder)}
    run = runs / corner.name
    run.mkdir(parents=True)
    files = []
    for cell in CELLS:
        file = run / f"{cell}.spice"
        write_atomic(file, netlists.render(kit_name, cell, solve.sizes_of(cell, sizes_file)))
        files.append(file)
    simulation = run / "ngspice"
    spice.run(deck_body(corner.vdd, files), kit_name, corner.process, corner.temp, simulation)
    simulated = measure(*read_runs(simulation))
    return [Row(cell, corner.name, state, bias, predicted[(cell, state, bias)], simulated[(cell, state, bias)],
                *compare(predicted[(cell, state, bias)], simulated[(cell, state, bias)]))
            for cell, state, bias in predicted]


def verify(kit_name, sizes_file=None, folder=tables.TABLES, jobs=None, runs=None, name=None):
    name = name or (Path(sizes_file).name.removesuffix(".sizes.json") if sizes_file else "qsram9t")
    runs = Path(runs or RUNS / name)
    shutil.rmtree(runs, ignore_errors=True)
    chosen = tables.corners(kit_name)
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        found = list(pool.map(lambda corner: corner_rows(kit_name, sizes_file, corner, folder, runs), chosen))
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


def verdict(compared, name, pending_file=PENDING):
    """(passed, text): a miss passes only while signoff/pending lists the case, and a listed case that no
    longer misses fails, so that its row is removed."""
    key = pending_key(name)
    missed = any(row.miss for row in compared)
    held = key in listed(pending_file)
    if missed and not held:
        return False, f"verify {name}: rows miss and {key} is not in signoff/pending"
    if held and not missed:
        return False, f"verify {name}: every row passes, so {key} must leave signoff/pending"
    if missed:
        return True, f"verify {name}: the misses stand in signoff/pending as {key}"
    return True, f"verify {name}: every row passes"
