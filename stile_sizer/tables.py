import concurrent.futures
import functools
import hashlib
import io
import math
import os
import resource
import shutil
import time
import tomllib
import zipfile
import zlib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ROOT, kits, netlists, spice
from .files import write_atomic

TABLES = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "runs" / "tables"
TINY = ROOT / "tests" / "cases" / "tables"
TINY_CELLS = {"sky130": (("qsram9t", None), ("sram8t", None),
                         ("qsram9t", ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"),
                         ("qsram9t", ROOT / "tests" / "cases" / "qsram9t_65393ef.sizes.json"))}
LIMITS = {"sky130": ROOT / "signoff" / "qsram.limits.toml",
          "ihp-sg13g2": ROOT / "signoff" / "qsram_sg13g2.limits.toml"}
TERMINALS = ("drain", "gate", "source")
FORMAT = 1

# Voltages are written by ngspice with eight digits, so a grid point is matched to a microvolt.
MATCH = 1e-6


class TableError(RuntimeError):
    pass


class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{self.process}_{self.temp:g}"


class Grid(NamedTuple):
    vgs: tuple
    vds: tuple
    vsb: tuple

    @property
    def shape(self):
        return len(self.vsb), len(self.vds), len(self.vgs)


def corners(kit):
    """The corners of the kit's locked limits, in the order they are listed, then the project's own corners of
    cells/KIT/corners.toml where that file exists."""
    if kit.name not in LIMITS:
        raise kits.KitError(f"unknown kit {kit.name!r}, the known kits are {', '.join(LIMITS)}")
    found = listed_corners(LIMITS[kit.name])
    if not found:
        raise TableError(f"{LIMITS[kit.name]} lists no corners")
    own = ROOT / "cells" / kit.name / "corners.toml"
    if own.is_file():
        extra = listed_corners(own)
        if not extra or {corner.name for corner in extra} & {corner.name for corner in found}:
            raise TableError(f"{own} lists no corner, or one whose name the limits already use")
        found += extra
    return found


def listed_corners(file):
    try:
        listed = tomllib.loads(file.read_text()).get("corner", [])
        return [Corner(item["name"], item["process"], float(item["temp"]), float(item["vdd"])) for item in listed]
    except FileNotFoundError:
        raise TableError(f"{file} is missing, so its corners are unknown") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TableError(f"{file}: the corners cannot be read: {error}") from None


def steps(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + index * step, 4) for index in range(count + 1)]


# The gate axis reaches 0.3 V past the rails, room for a VT shift of 5 sigma of the smallest SKY130 bin
# (277 mV for nfet_01v8 at 0.42 by 0.15 um, by the kit's own mismatch term) on a device whose gate sits at a rail.
GATE_ROOM = 0.3
DRAIN_ROOM = 0.1


def full_grid(vdd):
    top = round(vdd + DRAIN_ROOM, 4)
    gate_top = round(vdd + GATE_ROOM, 4)
    vgs = sorted({*steps(-gate_top, -0.2, 0.05), *steps(-0.2, 0.2, 0.01), *steps(0.2, gate_top, 0.05)})
    vds = [0, 0.005, 0.01, 0.02, 0.035, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, *steps(0.4, top, 0.1)]
    vsb = [value for value in (0, 0.1, 0.2, 0.4, 0.6, 0.9) if value < vdd] + [vdd]
    return Grid(tuple(vgs), tuple(vds), tuple(vsb))


def tiny_grid(vdd):
    top = round(vdd + DRAIN_ROOM, 4)
    gate_top = round(vdd + GATE_ROOM, 4)
    vds = [0, 0.02, 0.1, 0.3, 0.6, 0.9, top]
    vsb = [0, 0.3, 0.6, vdd]
    return Grid(tuple(steps(-gate_top, gate_top, 0.1)), tuple(vds), tuple(vsb))


GRIDS = {"full": full_grid, "tiny": tiny_grid}


def pwl(control, values, sign):
    pairs = [f"{index}, {sign * value:g}" for index, value in enumerate(values)]
    lines = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"pwl(v({control}),\n+ " + ",\n+ ".join(lines) + ")"


def vectors(count):
    return ["v(g)", "v(d)", "v(b)", *(f"i(v{terminal}{index})" for index in range(count) for terminal in "dgs")]


def deck_body(chosen, device, sizes, grid):
    """One deck for every size of one device: the source is grounded, the body is stepped to each Vsb, and
    the gate and drain follow two index sweeps through piecewise-linear sources, so the grid can be uneven."""
    sign = -1 if chosen.is_p_channel(device) else 1
    lines = [
        "vx x 0 0",
        "vy y 0 0",
        "vb b 0 0",
        f"bg g 0 v = {pwl('x', grid.vgs, sign)}",
        f"bd d 0 v = {pwl('y', grid.vds, sign)}",
    ]
    for index, (w, l) in enumerate(sizes):
        lines += [f"vd{index} d d{index} 0", f"vg{index} g g{index} 0", f"vs{index} 0 s{index} 0",
                  chosen.instance(f"m{index}", [f"d{index}", f"g{index}", f"s{index}", "b"], device, w, l)]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for step, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc={-sign * vsb:g}",
                  f"dc vx 0 {len(grid.vgs) - 1} 1 vy 0 {len(grid.vds) - 1} 1",
                  f"wrdata vsb{step}.txt {' '.join(vectors(len(sizes)))}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


@functools.cache
def kit_digest(kit):
    digest = hashlib.sha256()
    for file in kit.model_files():
        digest.update(str(file.relative_to(kit.root)).encode() + b"\0")
        digest.update(hashlib.sha256(file.read_bytes()).digest())
    return digest.hexdigest()


def key(chosen, deck):
    digest = hashlib.sha256()
    for part in (deck, "\n".join(chosen.spiceinit_lines()), kit_digest(chosen)):
        digest.update(part.encode() + b"\0")
    return digest.hexdigest()


def read_sweep(path, grid, sign, count):
    """[size, terminal, vds, vgs] currents of one Vsb step, after the written voltages are held to the grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: ngspice wrote no sweep") from None
    names = ["v-sweep", *vectors(count)]
    if not lines or [word.lower() for word in lines[0].split()] != names:
        raise TableError(f"{path}: the header does not name the {len(names)} vectors of the deck")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise TableError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise TableError(f"{path}:{number}: {len(row)} values where the header names {len(names)}")
        rows.append(row)
    points = len(grid.vds) * len(grid.vgs)
    if len(rows) != points:
        raise TableError(f"{path}: {len(rows)} rows where the grid has {points}")

    table = np.array(rows)
    expected = {
        "v(g)": np.tile(grid.vgs, len(grid.vds)) * sign,
        "v(d)": np.repeat(grid.vds, len(grid.vgs)) * sign,
    }
    for column, name in ((1, "v(g)"), (2, "v(d)")):
        if np.max(np.abs(table[:, column] - expected[name])) > MATCH:
            raise TableError(f"{path}: {name} does not follow the grid")
    body = table[:, 3] * -sign
    if np.ptp(body) > MATCH:
        raise TableError(f"{path}: the body moves during the sweep")
    currents = table[:, 4:].reshape(len(grid.vds), len(grid.vgs), count, 3) * sign
    return currents.transpose(2, 3, 0, 1), body[0]


def to_bytes(fields):
    buffer = io.BytesIO()
    np.savez_compressed(buffer, **fields)
    return buffer.getvalue()


class Table:
    """The swept currents of every size of one device at one corner, as stored in one .npz."""

    REQUIRED = ("format", "kit", "device", "corner", "process", "temp", "vdd", "key", "options", "generator",
                "w", "l", "vgs", "vds", "vsb", *TERMINALS)

    def __init__(self, fields, path="table"):
        self.path = str(path)
        missing = [name for name in self.REQUIRED if name not in fields]
        if missing:
            raise TableError(f"{self.path}: lacks {', '.join(missing)}")
        try:
            self.format = int(fields["format"])
            self.kit, self.device, self.corner, self.process, self.key, self.options, self.generator = (
                str(fields[name][()]) for name in ("kit", "device", "corner", "process", "key", "options",
                                                   "generator"))
            self.temp, self.vdd = float(fields["temp"]), float(fields["vdd"])
            self.w, self.l = (np.asarray(fields[name], dtype=float) for name in ("w", "l"))
            self.grid = Grid(*(tuple(np.asarray(fields[name], dtype=float)) for name in ("vgs", "vds", "vsb")))
            self.currents = {name: np.asarray(fields[name], dtype=float) for name in TERMINALS}
        except (TypeError, ValueError) as error:
            raise TableError(f"{self.path}: a field has the wrong type: {error}") from None
        self.check()

    def check(self):
        if self.format != FORMAT:
            raise TableError(f"{self.path}: table format {self.format}, this tool reads {FORMAT}")
        if self.w.ndim != 1 or self.w.shape != self.l.shape or not self.w.size:
            raise TableError(f"{self.path}: the sizes are not two lists of one length")
        for name, values in zip(Grid._fields, self.grid):
            if len(values) < 2 or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: the {name} axis does not rise")
        if self.grid.vds[0] != 0:
            raise TableError(f"{self.path}: the vds axis does not start at 0 V")
        shape = (self.w.size, *self.grid.shape)
        for name, values in self.currents.items():
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} currents have shape {values.shape}, the grid needs {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} currents hold a value that is not a number")

    @property
    def sizes(self):
        return list(zip(self.w.tolist(), self.l.tolist()))

    @property
    def temp_kelvin(self):
        return self.temp + 273.15

    @property
    def name(self):
        return f"{self.kit} {self.device} {self.corner}"

    def index(self, w, l):
        for position, (table_w, table_l) in enumerate(self.sizes):
            if abs(table_w - w) <= kits.TOLERANCE and abs(table_l - l) <= kits.TOLERANCE:
                return position
        listed = ", ".join(f"{table_w:g}/{table_l:g}" for table_w, table_l in self.sizes)
        raise TableError(f"{self.name}: W {w:g} um L {l:g} um is not a tabled size (W/L in um: {listed})")

    def fields(self):
        return {"format": np.array(self.format), "kit": np.array(self.kit), "device": np.array(self.device),
                "corner": np.array(self.corner), "process": np.array(self.process), "temp": np.array(self.temp),
                "vdd": np.array(self.vdd), "key": np.array(self.key), "options": np.array(self.options),
                "generator": np.array(self.generator), "w": self.w, "l": self.l,
                **{name: np.array(values) for name, values in zip(Grid._fields, self.grid)},
                **{name: values.astype(np.float32) for name, values in self.currents.items()}}

    def save(self, path):
        write_atomic(path, to_bytes(self.fields()))


def load(path):
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            fields = {name: data[name] for name in data.files}
    except FileNotFoundError:
        raise TableError(f"{path}: no table; `stile-sizer tables` writes it") from None
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None
    return Table(fields, path)


def path_of(folder, kit, device, corner):
    return Path(folder) / kit.name / device / f"{corner.label}.npz"


def find(kit, device, corner_name, folder=TABLES):
    kit.model(device)
    for corner in corners(kit):
        if corner.name == corner_name:
            return load(path_of(folder, kit, device, corner))
    raise TableError(f"{kit.name} has no corner {corner_name!r}, the corners are "
                     f"{', '.join(corner.name for corner in corners(kit))}")


def tiny_sizes(kit):
    """The sizes of the committed tiny tables, those of the test cells."""
    if kit.name not in TINY_CELLS:
        raise TableError(f"{kit.name} has no test cells, so it has no tiny tables")
    return cell_sizes(kit, TINY_CELLS[kit.name])


def cell_sizes(kit, cells):
    """{device: sorted sizes} of the devices in the given (cell, sizes file) pairs."""
    found = {}
    for cell, sizes_file in cells:
        for *_, model, w, l in netlists.devices(netlists.render(kit, cell, sizes_file)).values():
            found.setdefault(kit.device_of(model), set()).add((w, l))
    return {device: sorted(sizes) for device, sizes in found.items()}


class Job(NamedTuple):
    device: str
    corner: Corner
    sizes: list
    grid: Grid
    body: str
    key: str
    target: Path


def plan(kit, folder=TABLES, grid_name="full", only=None, corner_names=None):
    jobs = []
    for corner in corners(kit):
        if corner_names is not None and corner.name not in corner_names:
            continue
        grid = GRIDS[grid_name](corner.vdd)
        for device in kit.devices:
            if only is not None and device not in only:
                continue
            sizes = only[device] if only is not None else kit.table_sizes(device)
            for w, l in sizes:
                kit.check_size(device, w, l, where=f"table of {device}")
            body = deck_body(kit, device, sizes, grid)
            deck = spice.deck(body, kit, corner.process, corner.temp)
            jobs.append(Job(device, corner, sizes, grid, body, key(kit, deck),
                            path_of(folder, kit, device, corner)))
    return jobs


def current(job):
    try:
        return load(job.target).key == job.key
    except TableError:
        return False


def run_job(kit, job, runs, generator):
    folder = Path(runs) / kit.name / job.device / job.corner.label
    shutil.rmtree(folder, ignore_errors=True)
    started = time.monotonic()
    spice.run(job.body, kit, job.corner.process, job.corner.temp, folder)

    sign = -1 if kit.is_p_channel(job.device) else 1
    shape = (len(job.sizes), len(TERMINALS), *job.grid.shape)
    currents = np.empty(shape)
    for step, vsb in enumerate(job.grid.vsb):
        sweep, body_volts = read_sweep(folder / f"vsb{step}.txt", job.grid, sign, len(job.sizes))
        if abs(body_volts - vsb) > MATCH:
            raise TableError(f"{folder}: the body sits at {body_volts:g} V in the sweep for Vsb {vsb:g} V")
        currents[:, :, step] = sweep

    fields = {"format": np.array(FORMAT), "kit": np.array(kit.name), "device": np.array(job.device),
              "corner": np.array(job.corner.name), "process": np.array(job.corner.process),
              "temp": np.array(job.corner.temp), "vdd": np.array(job.corner.vdd), "key": np.array(job.key),
              "options": np.array(spice.options(kit)), "generator": np.array(generator),
              "w": np.array([w for w, _ in job.sizes]), "l": np.array([l for _, l in job.sizes]),
              **{name: np.array(values) for name, values in zip(Grid._fields, job.grid)},
              **{name: currents[:, position] for position, name in enumerate(TERMINALS)}}
    Table(fields, job.target).save(job.target)
    return time.monotonic() - started


def cores():
    return len(os.sched_getaffinity(0))


def build(kit, folder=TABLES, grid_name="full", only=None, jobs=None, runs=RUNS,
          generator="stile-sizer tables", echo=print, corner_names=None):
    """Run every deck whose table is missing or keyed to another deck or kit, through a pool of workers."""
    planned = plan(kit, folder, grid_name, only, corner_names)
    pending = [job for job in planned if not current(job)]
    workers = max(1, min(jobs or cores(), len(pending) or 1))
    echo(f"tables {kit.name}: {len(planned)} decks, {len(planned) - len(pending)} reused, "
         f"{len(pending)} to run on {workers} workers")

    started, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, kit, job, runs, generator): job for job in pending}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                seconds = future.result()
            except (spice.SpiceError, TableError, kits.KitError) as error:
                failures.append(f"{kit.name} {job.device} {job.corner.name}: {error}")
                for other in futures:
                    other.cancel()
                continue
            echo(f"  {job.device} {job.corner.name}: {len(job.sizes)} sizes in {seconds:.1f} s")
    if failures:
        raise TableError("\n".join(failures))

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    wall_minutes = (time.monotonic() - started) / 60
    echo(f"tables {kit.name}: {core_minutes:.2f} core-minutes, {wall_minutes:.2f} wall minutes")
    return planned
