import concurrent.futures
import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from . import ROOT, spice, tables
from .capacitance import FREQUENCY
from .files import write_atomic
from .verify import SUBCIRCUIT

BENCH = ROOT / "benches" / "offset.sp"
EXTRACTED = ROOT / "build" / "extracted"
COLUMN = 16
MATCH = 0.10
BENCH_CAP = 0.05
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.I)
COLUMN_CAP = re.compile(r"^\.param\s+column_cap\s*=\s*([0-9.eE+-]+)f\s*$", re.I | re.M)


class SenseError(RuntimeError):
    pass


def bench_body(vdd, netlists, overrides=(), bench=BENCH):
    """A bench deck as the body of a runner deck: the cells' netlists first, its includes inlined, VDD and the
    overridden parameters set in place, and its title and .end left to the runner."""
    bench = Path(bench)
    try:
        lines = bench.read_text().splitlines()
    except FileNotFoundError:
        raise SenseError(f"no bench at {bench}") from None
    overrides = {"vdd": f"{vdd:g}", **dict(overrides)}
    body = []
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise SenseError(f"no netlist at {netlist}")
        body.append(f".include {Path(netlist).resolve()}")

    for line in lines[1:]:
        included = INCLUDE.match(line)
        if included:
            try:
                line = (bench.parent / included[1]).read_text().rstrip("\n")
            except FileNotFoundError:
                raise SenseError(f"{bench}: the include {included[1]} is missing") from None
        parameter = PARAMETER.match(line)
        if parameter and parameter[1].lower() in overrides and line.count("=") == 1:
            line = f".param {parameter[1]}={overrides.pop(parameter[1].lower())}"
        if line.strip().lower() != ".end":
            body.append(line)
    if overrides:
        raise SenseError(f"{bench} sets no parameter {', '.join(sorted(overrides))} on a line of its own")
    return "\n".join(body) + "\n"


def run_offset(kit, process, temp, vdd, folder, netlists, overrides=(), mismatch=False, seed=None, bench=BENCH):
    """offset_mv, trip_level_v, rbl_static_v, ref_static_v and trim_steps of one run of the offset bench."""
    body = bench_body(vdd, netlists, overrides, bench)
    return spice.run(body, kit, process, temp, folder, mismatch=mismatch, seed=seed,
                     wanted=("offset_mv", "trip_level_v", "rbl_static_v", "ref_static_v", "trim_steps"))


class Line(NamedTuple):
    corner: str
    column: float
    reference: float
    cell: float

    @property
    def ratio(self):
        return self.reference / self.column


def with_port(text, cell, net):
    """The netlist with its subcircuit renamed to CELL_NET and the inner net brought out as its last port."""
    found = [match for match in SUBCIRCUIT.finditer(text) if match[1] == cell]
    if len(found) != 1:
        raise SenseError(f"the netlist holds {len(found)} subcircuits named {cell}, one is needed")
    if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w])", text[found[0].end():], re.I):
        raise SenseError(f"the netlist of {cell} has no net {net}")
    header = f".subckt {cell}_{net} {found[0][2].strip()} {net}"
    renamed = text[:found[0].start()] + header + text[found[0].end():]
    return re.sub(rf"^\.ends\s+{cell}\s*$", f".ends {cell}_{net}", renamed, flags=re.I | re.M)


def capacitance_body(vdd, level, netlists):
    """RBL of a column of 16 cells storing '0' with its precharge device and amplifier, the same without the
    cells, and the amplifier's REF, each driven with a unit AC source at the given level while PREB is high and
    SAE low."""
    lines = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f"vdd vdd 0 {vdd:g}", f"vlevel level 0 {level:g}"]
    for node in ("rbl", "bare", "ref"):
        lines.append(f"v{node} {node} 0 dc {level:g} ac 1")
    lines += [f"xcell{index} vdd 0 0 vdd 0 vdd vdd rbl qsram9t" for index in range(COLUMN)]
    lines.append(".nodeset " + " ".join(f"v(xcell{index}.qb)={vdd:g}" for index in range(COLUMN)))
    for node in ("rbl", "bare"):
        lines += [f"xprecharge_{node} {node} vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                  f"xsense_{node} vdd 0 {node} level vdd 0 out_{node} outb_{node} sense_amp"]
    lines += ["xline vdd 0 level level vdd 0 out_line outb_line ref sense_amp_REF",
              ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for node in ("rbl", "bare", "ref"):
        lines.append(f"let {node}_ff = -1e15*imag(i(v{node}))/(2*pi*{FREQUENCY:g})")
    lines += ["print rbl_ff bare_ff ref_ff", ".endc"]
    return "\n".join(lines) + "\n"


def line_capacitances(kit, runs, extracted=EXTRACTED, corners=None, fraction=None, jobs=None):
    """REF's capacitance against RBL's in a 16-cell column at each corner of the limits, in fF, at VREF."""
    fraction = fraction if fraction is not None else design_values()["vref_fraction"]
    corners = corners or tables.listed_corners(tables.LIMITS[kit.name])
    netlists = {}
    for cell in ("qsram9t", "sense_amp"):
        path = Path(extracted) / f"{cell}.spice"
        try:
            netlists[cell] = path.read_text()
        except FileNotFoundError:
            raise SenseError(f"no extracted netlist at {path}; run signoff extract first") from None
    line = Path(runs) / "sense_amp_REF.spice"
    write_atomic(line, with_port(netlists["sense_amp"], "sense_amp", "REF"))
    files = [Path(extracted) / "qsram9t.spice", Path(extracted) / "sense_amp.spice", line]

    def measure(corner):
        folder = Path(runs) / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        body = capacitance_body(corner.vdd, fraction * corner.vdd, files)
        values = spice.run(body, kit, corner.process, corner.temp, folder, wanted=("rbl_ff", "bare_ff", "ref_ff"))
        return Line(corner.name, values["rbl_ff"], values["ref_ff"], (values["rbl_ff"] - values["bare_ff"]) / COLUMN)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        return list(pool.map(measure, corners))


def design_values(path=ROOT / "benches" / "sense.inc"):
    """The fixed design values of the read, by name, from the bench include; only plain numbers are read."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SenseError(f"no design values at {path}") from None
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)\s*$", text, re.M):
        values[name.lower()] = float(value)
    if "vref_fraction" not in values:
        raise SenseError(f"{path} sets no vref_fraction")
    return values


def bench_column_cap(bench=BENCH):
    """The column capacitance that the offset bench puts on RBL, in fF."""
    try:
        found = COLUMN_CAP.findall(Path(bench).read_text())
    except FileNotFoundError:
        raise SenseError(f"no bench at {bench}") from None
    if len(found) != 1:
        raise SenseError(f"{bench} sets column_cap in fF {len(found)} times, once is needed")
    return float(found[0])


def judge_lines(lines, bench_cap):
    """(passed, report) of REF against RBL within 10% at every corner, and of the bench's column capacitance
    against the extracted RBL of the other 15 cells at the first corner within 5%."""
    if not lines:
        return False, "no corner was measured"
    rows = ["| corner | RBL of the column, fF | REF, fF | REF / RBL | RBL of one cell, fF |", "|---|---|---|---|---|"]
    misses = []
    for line in lines:
        rows.append(f"| {line.corner} | {line.column:.2f} | {line.reference:.2f} | {line.ratio:.3f} | "
                    f"{line.cell:.3f} |")
        if not (line.column > 0 and line.reference > 0) or abs(line.ratio - 1) > MATCH:
            misses.append(f"REF is {line.reference:.2f} fF against RBL's {line.column:.2f} fF at {line.corner}, "
                          f"outside {MATCH:.0%}")
    others = (COLUMN - 1) * lines[0].cell
    rows.append("")
    rows.append(f"The offset bench puts {bench_cap:g} fF on RBL for the other {COLUMN - 1} cells, whose extracted "
                f"RBL is {others:.2f} fF at {lines[0].corner}.")
    if not others > 0 or abs(bench_cap / others - 1) > BENCH_CAP:
        misses.append(f"the offset bench's {bench_cap:g} fF is outside {BENCH_CAP:.0%} of {others:.2f} fF")
    rows += [f"miss: {miss}" for miss in misses] or ["REF matches RBL at every corner."]
    return not misses, "\n".join(rows)
