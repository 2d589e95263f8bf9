import concurrent.futures
import os
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from . import ROOT, spice, tables
from .capacitance import FREQUENCY
from .files import write_atomic
from .layout.sense_amp import PORTS
from .verify import SUBCIRCUIT

BENCH = ROOT / "benches" / "offset.sp"
EXTRACTED = ROOT / "build" / "extracted"
COLUMN = 16
MATCH = 0.015
NETS_MATCH = 0.02
PAIRS = (("DRBL", "DREF"), ("LRBL", "LREF"), ("BRBL", "BREF"), ("OUTB", "OUT"))
NETS = tuple(net for pair in PAIRS for net in pair)
RESET_LOW = ("BRBL", "BREF")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.I)


class SenseError(RuntimeError):
    pass


class Nets(NamedTuple):
    corner: str
    capacitances: dict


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


def read_extracted(extracted, cell):
    path = Path(extracted) / f"{cell}.spice"
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SenseError(f"no extracted netlist at {path}; run signoff extract first") from None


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
    netlists = {cell: read_extracted(extracted, cell) for cell in ("qsram9t", "sense_amp")}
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


def nominal_offsets(kit, runs, extracted=EXTRACTED, corners=None, jobs=None):
    """{corner: offset in mV} of one run of the offset bench without mismatch at each corner of the limits, on the
    extracted cells."""
    corners = corners or tables.listed_corners(tables.LIMITS[kit.name])
    files = [Path(extracted) / f"{cell}.spice" for cell in ("qsram9t", "sense_amp")]

    def offset(corner):
        folder = Path(runs) / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        try:
            found = run_offset(kit, corner.process, corner.temp, corner.vdd, folder, files)
        except spice.SpiceError as error:
            raise SenseError(f"the offset run at {corner.name} failed: {error}") from None
        return corner.name, found["offset_mv"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        return dict(pool.map(offset, corners))


def nets_body(vdd, level, netlists):
    """Each net of PAIRS in an amplifier of its own held in reset and precharge, SAE and PREB low with RBL and
    VREF at the given level, and driven with a unit AC source at its reset level. PREB is low so that REF is
    held at the level as RBL is, since a floating REF settles elsewhere and biases one side of the pair."""
    lines = [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f"vdd vdd 0 {vdd:g}", f"vlevel level 0 {level:g}"]

    # The outputs that an instance does not measure are tied to VDD, where reset holds them.
    for net in NETS:
        node = net.lower()
        reset = 0 if net in RESET_LOW else vdd
        lines.append(f"v{node} {node} 0 dc {reset:g} ac 1")
        out = node if net == "OUT" else "vdd"
        outb = node if net == "OUTB" else "vdd"
        ports = f"vdd 0 level level 0 0 {out} {outb}"
        if net in PORTS:
            lines.append(f"x{node} {ports} sense_amp")
        else:
            lines.append(f"x{node} {ports} {node} sense_amp_{net}")

    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for net in NETS:
        lines.append(f"let {net.lower()}_ff = -1e15*imag(i(v{net.lower()}))/(2*pi*{FREQUENCY:g})")
    lines += ["print " + " ".join(f"{net.lower()}_ff" for net in NETS), ".endc"]
    return "\n".join(lines) + "\n"


def net_capacitances(kit, runs, extracted=EXTRACTED, corners=None, fraction=None, jobs=None):
    """The capacitance in fF of each net of PAIRS in the extracted amplifier at each corner of the limits, in
    reset and precharge."""
    fraction = fraction if fraction is not None else design_values()["vref_fraction"]
    corners = corners or tables.listed_corners(tables.LIMITS[kit.name])
    text = read_extracted(extracted, "sense_amp")
    header = [match for match in SUBCIRCUIT.finditer(text) if match[1] == "sense_amp"]
    if len(header) != 1 or header[0][2].upper().split() != list(PORTS):
        raise SenseError(f"{Path(extracted) / 'sense_amp.spice'} holds no subcircuit sense_amp with the ports "
                         f"{' '.join(PORTS)}")

    files = [Path(extracted) / "sense_amp.spice"]
    for net in (net for net in NETS if net not in PORTS):
        files.append(write_atomic(Path(runs) / f"sense_amp_{net}.spice", with_port(text, "sense_amp", net)))

    def measure(corner):
        folder = Path(runs) / corner.name
        shutil.rmtree(folder, ignore_errors=True)
        body = nets_body(corner.vdd, fraction * corner.vdd, files)
        wanted = [f"{net.lower()}_ff" for net in NETS]
        try:
            values = spice.run(body, kit, corner.process, corner.temp, folder, wanted=wanted)
        except spice.SpiceError as error:
            raise SenseError(f"the nets of sense_amp at {corner.name} were not measured: {error}") from None
        return Nets(corner.name, {net: values[f"{net.lower()}_ff"] for net in NETS})

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        return list(pool.map(measure, corners))


def judge_lines(lines, offsets):
    """(passed, report) of REF against RBL within 1.5% at every corner, with each corner's nominal offset in mV
    printed beside it and not judged."""
    if not lines:
        return False, "no corner was measured"
    rows = ["| corner | RBL of the column, fF | REF, fF | REF / RBL | nominal offset, mV | RBL of one cell, fF |",
            "|---|---|---|---|---|---|"]
    misses = []
    for line in lines:
        offset = offsets.get(line.corner)
        ratio = f"{line.ratio:.4f}" if line.column > 0 else "none"
        printed = f"{offset:.2f}" if offset is not None else "none"
        rows.append(f"| {line.corner} | {line.column:.2f} | {line.reference:.2f} | {ratio} | {printed} | "
                    f"{line.cell:.3f} |")
        if not (line.column > 0 and line.reference > 0) or abs(line.ratio - 1) > MATCH:
            misses.append(f"REF is {line.reference:.2f} fF against RBL's {line.column:.2f} fF at {line.corner}, "
                          f"outside {MATCH * 100:g}%")
        if offset is None:
            misses.append(f"no nominal offset at {line.corner}")
    rows += [f"miss: {miss}" for miss in misses] or ["REF matches RBL at every corner."]
    return not misses, "\n".join(rows)


def judge_pairs(pairs):
    """(passed, report) of each net of PAIRS against its mirror within 2% at every corner."""
    if not pairs:
        return False, "no corner was measured"
    heads = [f"{first}, fF | {second}, fF | {first} / {second}" for first, second in PAIRS]
    rows = [f"| corner | {' | '.join(heads)} |", "|---" * (1 + 3 * len(PAIRS)) + "|"]
    misses = []
    for measured in pairs:
        cells = [measured.corner]
        for first, second in PAIRS:
            values = [measured.capacitances.get(first), measured.capacitances.get(second)]
            if None in values:
                missing = first if values[0] is None else second
                misses.append(f"no capacitance of {missing} at {measured.corner}")
                cells += ["none"] * 3
                continue
            if not (values[0] > 0 and values[1] > 0):
                misses.append(f"{first} is {values[0]:.2f} fF and {second} {values[1]:.2f} fF at {measured.corner}, "
                              f"where both must be positive")
                cells += [f"{values[0]:.2f}", f"{values[1]:.2f}", "none"]
                continue
            ratio = values[0] / values[1]
            cells += [f"{values[0]:.2f}", f"{values[1]:.2f}", f"{ratio:.3f}"]
            if abs(ratio - 1) > NETS_MATCH:
                misses.append(f"{first} is {values[0]:.2f} fF against {second}'s {values[1]:.2f} fF at "
                              f"{measured.corner}, outside {NETS_MATCH * 100:g}%")
        rows.append(f"| {' | '.join(cells)} |")
    rows += [f"miss: {miss}" for miss in misses] or ["Each net matches its mirror at every corner."]
    return not misses, "\n".join(rows)
