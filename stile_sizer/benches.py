import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

CHECKPOINTS = tuple(10.0 ** power for power in range(-6, 2))
SETTLED_MV = 1.0
TRACES = "traces.txt"
STARTED_LOW = "started_low.txt"
START_FRACTION = 0.65
START_MV = 10.0


class BenchError(RuntimeError):
    pass


def read_traces(path):
    """{vector name in lower case: values} from an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise BenchError(f"{path}: no traces were written") from None
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path}: the first line is not a header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: {len(values)} values where the header names {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: holds no transient")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise from row to row")
    return dict(zip(names, table.T))


def trace(traces, name):
    try:
        return traces[name.lower()]
    except KeyError:
        raise BenchError(f"the traces hold no {name}") from None


def at_checkpoints(traces, name):
    time = trace(traces, "time")
    if time[-1] < CHECKPOINTS[-1] * (1 - 1e-9):
        raise BenchError(f"the transient ends at {time[-1]:.4g} s, before the last checkpoint at {CHECKPOINTS[-1]:g} s")
    return np.interp(CHECKPOINTS, time, trace(traces, name))


def settling(traces, nodes):
    """(checkpoint from which every node stays within SETTLED_MV, the largest change over the last decade in mV, its node)."""
    settled_by, worst, worst_node = CHECKPOINTS[0], -1.0, ""
    for node in nodes:
        changes = np.abs(np.diff(at_checkpoints(traces, node))) * 1000
        moving = np.flatnonzero(changes >= SETTLED_MV)
        if moving.size:
            settled_by = max(settled_by, CHECKPOINTS[moving[-1] + 1])
        if changes[-1] > worst:
            worst, worst_node = changes[-1], node
    if worst < 0:
        raise BenchError("no node was named for the settling check")
    if worst >= SETTLED_MV:
        raise BenchError(f"{worst_node} moved by {worst:.4g} mV over the last decade, so the hold has not settled")
    return settled_by, worst, worst_node


def final(traces, name):
    return float(at_checkpoints(traces, name)[-1])


def check_start(started, node):
    """Fail unless node began the run started low at START_FRACTION of VDD."""
    begun = float(trace(started, node)[0])
    wanted = START_FRACTION * float(trace(started, "v(vdd)")[0])
    if abs(begun - wanted) * 1000 >= START_MV:
        raise BenchError(f"{node} began the run started low at {begun:.6g} V instead of {wanted:.6g} V, "
                         f"so that run proves nothing about settling")


def start_gap(written, started, nodes):
    """(largest difference at the last checkpoint between the written run and the run started low, in mV, its node)."""
    ends = {node: (final(written, node), final(started, node)) for node in nodes}
    if not ends:
        raise BenchError("no node was named for the comparison of the two runs")
    node = max(ends, key=lambda name: abs(ends[name][0] - ends[name][1]))
    gap = abs(ends[node][0] - ends[node][1]) * 1000
    if gap >= SETTLED_MV:
        raise BenchError(f"{node} ends at {ends[node][0]:.6g} V in the written run and at {ends[node][1]:.6g} V in "
                         f"the run started at 0.65 VDD, {gap:.4g} mV apart, so the held level is not decided")
    return gap, node


def level_figures(written, started, cell, node, figure, supply_name):
    """The settled level of the high node of a cell and of its twin with the write bitline at VSS."""
    low = f"{cell}_low"
    nodes = [f"v({one}.{probe})" for one in (cell, low) for probe in (node, "vv")]
    settled_by, change, _ = settling(written, nodes)
    started_by, started_change, _ = settling(started, nodes)
    for one in (cell, low):
        check_start(started, f"v({one}.{node})")
    gap, _ = start_gap(written, started, nodes)
    supply = final(written, "v(vdd)")
    return {
        figure: final(written, f"v({cell}.{node})") / supply,
        f"{figure}_bitline_low": final(written, f"v({low}.{node})") / supply,
        supply_name: final(written, f"v({cell}.vv)"),
        "settled_by": max(settled_by, started_by),
        "last_decade_mv": max(change, started_change),
        "start_gap_mv": gap,
    }


def hold_figures(written, started):
    return level_figures(written, started, "xzero", "qb", "qb0_frac", "vv0")


def hold_one_figures(written, started):
    return level_figures(written, started, "xone", "q", "q1_frac", "vv1")


LEAK_CELLS = {"nine_zero": (0, "vv"), "nine_one": (1, "vv"), "eight_zero": (0, ""), "eight_one": (1, ""),
              "same_zero": (0, ""), "same_one": (1, "")}


def leak_sources(cell, stored):
    """The supply and bitline sources of one cell of the leak bench. The written bitline is driven by the
    write_data waveform of the hold biases, whose source sits inside that subcircuit."""
    written = "wblb" if stored else "wbl"
    held = "wbl" if stored else "wblb"
    return [f"vdd_{cell}", f"v.x{written}_{cell}.vline", f"v{held}_{cell}", f"vrbl_{cell}"]


def leakage_pa(traces, cell):
    """Current drawn from the cell's supply and its three bitlines, in pA."""
    return -sum(final(traces, f"i({source})") for source in leak_sources(cell, LEAK_CELLS[cell][0])) * 1e12


def leak_figures(traces):
    nodes = [f"v(x{cell}.{node})" for cell, (_, extra) in LEAK_CELLS.items() for node in ("q", "qb", extra) if node]
    settled_by, change, _ = settling(traces, nodes)
    for cell, (stored, _) in LEAK_CELLS.items():
        q, qb = final(traces, f"v(x{cell}.q)"), final(traces, f"v(x{cell}.qb)")
        if (q > qb) != bool(stored):
            raise BenchError(f"x{cell} was written {stored} and now holds Q = {q:.4g} V, QB = {qb:.4g} V, so its leakage is not reported")
    currents = {f"{cell}_pa": leakage_pa(traces, cell) for cell in LEAK_CELLS}
    for name, value in currents.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:.4g} pA, and a held cell draws current")
    return currents | {
        "hold1_ratio": currents["nine_one_pa"] / currents["eight_one_pa"],
        "hold0_ratio": currents["nine_zero_pa"] / currents["eight_zero_pa"],
        "hold1_ratio_same_size": currents["nine_one_pa"] / currents["same_one_pa"],
        "hold0_ratio_same_size": currents["nine_zero_pa"] / currents["same_zero_pa"],
        "settled_by": settled_by,
        "last_decade_mv": change,
    }


FIGURES = {
    "hold": (hold_figures, (TRACES, STARTED_LOW)),
    "hold_one": (hold_one_figures, (TRACES, STARTED_LOW)),
    "leak": (leak_figures, (TRACES,)),
}


def measure(bench, folder):
    """The figures of one bench from the traces that its deck wrote into folder."""
    function, files = FIGURES[bench]
    return function(*(read_traces(Path(folder) / name) for name in files))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stile_sizer.benches")
    parser.add_argument("bench", choices=FIGURES)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.bench, args.folder)
    except BenchError as error:
        print(f"Error: {args.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
