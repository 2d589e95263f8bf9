import concurrent.futures
import json
import math
import shutil
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ROOT, fit, kits, spice, tables
from .files import write_atomic

RUNS = ROOT / "build" / "runs" / "pelgrom"
INSTANCES = 100
SEED = 11
DRAIN = 0.1
STEP = 0.02
FACTOR = 1.5
CORNER = "tt"
FORMAT = 1

# A bin whose VT spreads less than this has drawn no mismatch.
SPREAD_FLOOR = 1e-6


class PelgromError(RuntimeError):
    pass


class Coefficient(NamedTuple):
    device: str
    w: float
    l: float
    instances: int
    sigma: float
    a_vt: float
    kit_a_vt: float
    slope: float

    @property
    def ratio(self):
        return self.a_vt / self.kit_a_vt if self.kit_a_vt > 0 else math.inf


def corner(kit):
    found = [item for item in tables.corners(kit) if item.name == CORNER]
    if not found:
        raise PelgromError(f"{kit.name}: the limits list no corner {CORNER}")
    return found[0]


def path_of(folder, kit):
    return Path(folder) / kit.name / "pelgrom.json"


def instance_name(size_index, number):
    return f"b{size_index}_{number}"


def deck_body(chosen, device, sizes, vdd, instances=INSTANCES):
    """Every instance of every bin of one device on one gate sweep, each with a drain source of its own."""
    sign = -1 if chosen.is_p_channel(device) else 1
    lines = ["vg g 0 0"]
    for size_index, (w, l) in enumerate(sizes):
        for number in range(instances):
            name = instance_name(size_index, number)
            lines += [f"vd{name} d{name} 0 {sign * DRAIN:g}",
                      chosen.instance(name, [f"d{name}", "g", "0", "0"], device, w, l)]
    lines += [".control", "set filetype=binary", f"dc vg 0 {sign * vdd:g} {sign * STEP:g}", "write sweep.raw",
              ".endc"]
    return "\n".join(lines) + "\n"


def thresholds(gate, currents, target):
    """Gate voltage at which each column of currents first reaches target, interpolated in log current. Returns
    (thresholds, index of the first column that never reaches it or starts above it, or None)."""
    logarithm = np.log(np.clip(currents, 1e-300, None))
    above = logarithm >= math.log(target)
    reached = above.any(axis=0)
    first = np.argmax(above, axis=0)
    bad = np.flatnonzero(~reached | (first == 0))
    if bad.size:
        return None, int(bad[0])
    columns = np.arange(currents.shape[1])
    low, high = logarithm[first - 1, columns], logarithm[first, columns]
    share = (math.log(target) - low) / (high - low)
    return gate[first - 1] + share * (gate[first] - gate[first - 1]), None


def coefficients_of(chosen, device, sizes, names, values, instances=INSTANCES):
    """A Coefficient for each bin from the sweep of one device deck."""
    sign = -1 if chosen.is_p_channel(device) else 1
    column = {name: index for index, name in enumerate(names)}
    if "v(g)" not in column:
        raise PelgromError(f"{chosen.name} {device}: the sweep holds no gate voltage")
    gate = values[:, column["v(g)"]] * sign
    if gate.size < 3 or np.any(np.diff(gate) <= 0):
        raise PelgromError(f"{chosen.name} {device}: the gate sweep does not rise")
    found = []
    for size_index, (w, l) in enumerate(sizes):
        wanted = [f"i(vd{instance_name(size_index, number)})" for number in range(instances)]
        missing = [name for name in wanted if name not in column]
        if missing:
            raise PelgromError(f"{chosen.name} {device} W {w:g} L {l:g} um: the sweep lacks {missing[0]}")

        # The drain source carries the channel current out of the drain, so its current is negated.
        currents = -values[:, [column[name] for name in wanted]] * sign
        target = fit.K_PER_SQUARE * w / l
        found_vt, bad = thresholds(gate, currents, target)
        if found_vt is None:
            raise PelgromError(f"{chosen.name} {device} W {w:g} L {l:g} um: instance {bad} does not cross "
                               f"{target:.3g} A inside the gate sweep")
        sigma = float(np.std(found_vt, ddof=1))
        area = math.sqrt(w * l)
        found.append(Coefficient(device, w, l, instances, sigma, sigma * area,
                                 chosen.vt_sigma(device, w, l) * area, chosen.vt_slope(device)))
    return found


def outside(coefficients, factor=FACTOR):
    """A line for each bin whose A_VT lies more than factor from the kit's own term, or has no spread."""
    lines = []
    for item in coefficients:
        where = f"{item.device} W {item.w:g} L {item.l:g} um"
        if item.sigma < SPREAD_FLOOR:
            lines.append(f"{where}: the {item.instances} instances give one VT, so the deck drew no mismatch")
        elif not 1 / factor <= item.ratio <= factor:
            lines.append(f"{where}: A_VT {item.a_vt * 1e3:.3g} mV um is {item.ratio:.3g} times the kit's "
                         f"{item.kit_a_vt * 1e3:.3g} mV um, outside a factor of {factor:g}")
    return lines


def seed_of(kit, device):
    return SEED + kit.devices.index(device)


def run_device(kit, device, sizes, process, temp, vdd, runs):
    folder = Path(runs) / device
    shutil.rmtree(folder, ignore_errors=True)
    spice.run(deck_body(kit, device, sizes, vdd), kit, process, temp, folder, mismatch=True,
              seed=seed_of(kit, device))
    names, values = spice.read_raw(folder / "sweep.raw")
    return coefficients_of(kit, device, sizes, names, values)


def key(kit, sizes):
    """The key of the decks that measure sizes, {device: [(W, L)]}, with the kit's models."""
    at = corner(kit)
    decks = [spice.deck(deck_body(kit, device, device_sizes, at.vdd), kit, at.process, at.temp, mismatch=True,
                        seed=seed_of(kit, device))
             for device, device_sizes in sizes.items()]
    return tables.key(kit, "\n".join(decks))


def measured(coefficients):
    """{device: [(W, L)]} of a list of coefficients, in the order they were measured."""
    found = {}
    for item in coefficients:
        found.setdefault(item.device, []).append((item.w, item.l))
    return found


def save(kit, coefficients, path, digest):
    at = corner(kit)
    data = {"format": FORMAT, "kit": kit.name, "generator": "written by stile-sizer pelgrom, do not edit",
            "corner": at._asdict(), "instances": INSTANCES, "seed": SEED, "key": digest,
            "coefficients": [item._asdict() for item in coefficients]}
    write_atomic(path, json.dumps(data, indent=1) + "\n")


def load(kit, folder=tables.TABLES, digest=None):
    """{(device, w, l): Coefficient} of the kit. The file's key must equal digest, or where digest is None, the
    key of the decks of the sizes it holds with the kit's models as they are."""
    path = path_of(folder, kit)
    try:
        data = json.loads(path.read_text())
        if data["format"] != FORMAT or data["kit"] != kit.name:
            raise PelgromError(f"{path}: not a coefficient file of {kit.name} in format {FORMAT}")
        found = [Coefficient(**item) for item in data["coefficients"]]
        if data["key"] != (digest or key(kit, measured(found))):
            raise PelgromError(f"{path}: made from other models or decks; run `stile-sizer pelgrom`")
    except FileNotFoundError:
        raise PelgromError(f"{path}: no coefficients; `stile-sizer pelgrom --kit {kit.name}` writes them") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise PelgromError(f"{path}: not a coefficient file: {error}") from None
    return {(item.device, item.w, item.l): item for item in found}


def sigma(coefficients, device, w, l):
    """sigma(VT) in V of a device at a measured size."""
    for (name, measured_w, measured_l), item in coefficients.items():
        if name == device and math.isclose(measured_w, w, abs_tol=kits.TOLERANCE) \
                and math.isclose(measured_l, l, abs_tol=kits.TOLERANCE):
            return item.sigma
    raise PelgromError(f"no coefficient of {device} at W {w:g} L {l:g} um")


def run(kit, folder=tables.TABLES, jobs=None, runs=RUNS, echo=print, sizes=None):
    """Measure sizes, {device: [(W, L)]}, by default every bin of every device of the kit, or reuse the file
    where its key is current, print the report and fail for a bin outside the factor."""
    at = corner(kit)
    sizes = sizes if sizes is not None else {device: kit.table_sizes(device) for device in kit.devices}
    digest = key(kit, sizes)
    path = path_of(folder, kit)
    try:
        found, reused = list(load(kit, folder, digest).values()), True
        echo(f"pelgrom {kit.name}: reused {path}")
    except PelgromError:
        reused = False
        workers = max(1, min(jobs or tables.cores(), len(sizes)))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            parts = list(pool.map(lambda pair: run_device(kit, *pair, at.process, at.temp, at.vdd, runs),
                                  sizes.items()))
        found = [item for part in parts for item in part]
        echo(f"pelgrom {kit.name}: {len(found)} bins of {INSTANCES} instances")
    for line in report(kit, found):
        echo(line)
    failures = outside(found)
    if failures:
        raise PelgromError("\n".join(failures))
    if not reused:
        save(kit, found, path, digest)
    return found


def report(kit, coefficients):
    lines = [f"pelgrom {kit.name}: sigma(VT) at {fit.K_PER_SQUARE * 1e9:g} nA per square and |Vds| {DRAIN:g} V, "
             f"{CORNER} with mismatch, A_VT = sigma(VT) sqrt(WL) against the kit's own term within {FACTOR:g} times",
             "",
             "| device | W/L, um | instances | sigma(VT), mV | A_VT, mV um | kit's term, mV um | ratio "
             "| kit's slope, mV um |",
             "|---|---|---|---|---|---|---|---|"]
    for item in coefficients:
        lines.append(f"| {item.device} | {item.w:g}/{item.l:g} | {item.instances} | {item.sigma * 1e3:.2f} | "
                     f"{item.a_vt * 1e3:.3f} | {item.kit_a_vt * 1e3:.3f} | {item.ratio:.3f} | {item.slope * 1e3:.3f} |")
    return lines
