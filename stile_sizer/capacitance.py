import concurrent.futures
import json
import math
import shutil
from pathlib import Path

from . import kits, spice, tables
from .files import write_atomic

FREQUENCY = 1e6
FORMAT = 1

# Each terminal's capacitance is the mean over these points, as fractions of VDD, so that a node that swings
# across the supply sees one value between the device's off and on states.
GATE_VOLTS = (0.0, 0.5, 1.0)
DRAIN_VOLTS = (0.0, 1.0)


class CapacitanceError(tables.TableError):
    pass


def points():
    return [(gate, drain) for gate in GATE_VOLTS for drain in DRAIN_VOLTS]


def deck_body(chosen, device, sizes, vdd):
    """Small-signal capacitances of every size of one device at each bias point: the gate and then the drain is
    driven with a unit AC source while the other terminals stay at their DC levels. A size is (W, L) or
    (W, L, the instance's further parameters)."""
    sign = -1 if chosen.is_p_channel(device) else 1
    lines = ["vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, (w, l, *further) in enumerate(sizes):
        instance = chosen.instance(f"m{index}", [f"d{index}", f"g{index}", f"s{index}", "b"], device, w, l)
        lines += [f"vd{index} d d{index} 0", f"vg{index} g g{index} 0", f"vs{index} 0 s{index} 0",
                  " ".join([instance, *further])]
    lines += [".control", "option numdgt=7"]
    omega = 2 * math.pi * FREQUENCY
    for number, (gate, drain) in enumerate(points()):
        lines += [f"alter vg dc={sign * gate * vdd:g}", f"alter vd dc={sign * drain * vdd:g}"]
        for terminal, source, other in (("gate", "vg", "vd"), ("drain", "vd", "vg")):
            lines += [f"alter {source} acmag=1", f"alter {other} acmag=0",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
            for index in range(len(sizes)):
                name = f"{terminal}_{number}_{index}"
                lines += [f"let {name} = imag(i({source}{index}))/{omega:.10g}", f"print {name}"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def path_of(folder, kit, device, corner):
    return Path(folder) / kit.name / device / f"{corner.label}_{corner.vdd:g}V.caps.json"


def measure(kit, device, sizes, corner, folder):
    """{terminal: [mean capacitance in F of each size]} for the gate and the drain, measured in folder."""
    body = deck_body(kit, device, sizes, corner.vdd)
    wanted = [f"{terminal}_{number}_{index}" for terminal in ("gate", "drain")
              for number in range(len(points())) for index in range(len(sizes))]
    found = spice.run(body, kit, corner.process, corner.temp, folder, wanted=wanted)
    values = {}
    for terminal in ("gate", "drain"):
        means = []
        for index in range(len(sizes)):
            samples = [found[f"{terminal}_{number}_{index}"] for number in range(len(points()))]
            # BSIM4's charge partition can give a slightly negative drain capacitance at Vds = 0, so only the
            # mean must be positive.
            mean = sum(samples) / len(samples)
            if not all(math.isfinite(value) for value in samples) or mean <= 0:
                raise CapacitanceError(f"{folder}: {device} W {sizes[index][0]:g} L {sizes[index][1]:g} um has a "
                                       f"{terminal} capacitance whose mean is not positive: {samples}")
            means.append(mean)
        values[terminal] = means
    return values


def run(kit, device, sizes, corner, folder, runs, generator):
    """Measure and write the capacitances of the sizes of one device at a corner and supply."""
    run_folder = Path(runs) / kit.name / device / f"{corner.label}_{corner.vdd:g}V_caps"
    shutil.rmtree(run_folder, ignore_errors=True)
    values = measure(kit, device, sizes, corner, run_folder)
    data = {"format": FORMAT, "kit": kit.name, "device": device, "process": corner.process, "temp": corner.temp,
            "vdd": corner.vdd, "generator": generator, "sizes": [list(size) for size in sizes],
            "gate": values["gate"], "drain": values["drain"]}
    target = path_of(folder, kit, device, corner)
    write_atomic(target, json.dumps(data, indent=1) + "\n")
    return target


class Capacitances:
    """Gate and drain capacitances in F of the tabled sizes of one device at one corner and supply. The
    source is taken equal to the drain, as the devices are drawn symmetric."""

    def __init__(self, path):
        try:
            data = json.loads(Path(path).read_text())
        except FileNotFoundError:
            raise CapacitanceError(f"{path}: no capacitances; `stile-sizer tables` writes them") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise CapacitanceError(f"{path}: not a capacitance file: {error}") from None
        try:
            if data["format"] != FORMAT:
                raise CapacitanceError(f"{path}: format {data['format']} is not {FORMAT}")
            sizes = [(float(w), float(l)) for w, l in data["sizes"]]
            gate, drain = [float(value) for value in data["gate"]], [float(value) for value in data["drain"]]
        except (KeyError, TypeError, ValueError) as error:
            raise CapacitanceError(f"{path}: not a capacitance file: {error!r}") from None
        if not (len(sizes) == len(gate) == len(drain)) or not all(value > 0 for value in gate + drain):
            raise CapacitanceError(f"{path}: sizes and capacitances do not match, or one is not positive")
        self.path, self.sizes = path, sizes
        self.values = {size: {"gate": g, "drain": d, "source": d} for size, g, d in zip(sizes, gate, drain)}

    def of(self, w, l):
        for (width, length), value in self.values.items():
            if abs(width - w) < kits.TOLERANCE and abs(length - l) < kits.TOLERANCE:
                return value
        raise CapacitanceError(f"{self.path}: W {w:g} L {l:g} um is not among the measured sizes")


def load(kit, device, corner, folder=tables.TABLES):
    return Capacitances(path_of(folder, kit, device, corner))


def build(kit, place, folder=tables.TABLES, only=None, jobs=None, runs=tables.RUNS,
          generator="stile-sizer tables", echo=print):
    """Measure every device of the kit, or the sizes of only, at one corner and supply."""
    work = {device: (only[device] if only is not None else kit.table_sizes(device))
            for device in kit.devices if only is None or device in only}
    workers = max(1, min(jobs or tables.cores(), len(work)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, kit, device, sizes, place, folder, runs, generator): device
                   for device, sizes in work.items()}
        written = [future.result() for future in futures]
    echo(f"capacitances {kit.name}: {len(written)} devices at {place.name} and {place.vdd:g} V")
    return written
