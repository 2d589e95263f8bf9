import json
import re
import shutil
from pathlib import Path
from typing import NamedTuple

from . import ROOT, capacitance, cycle, kits, sizes, solve

NETLIST = ROOT / "build" / "extracted" / "qsram9t.spice"
GEOMETRY = ("ad", "as", "pd", "ps")
VIEW_FORMAT = 1
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


class ExtractedError(RuntimeError):
    pass


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    geometry: dict


class Netlist(NamedTuple):
    """A flat extracted cell: its devices on whole nets, and the wiring capacitors between nets."""
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    capacitors: tuple

    def nets(self):
        found = {net for device in self.devices for net in (device.drain, device.gate, device.source, device.body)}
        return found | set(self.ports) | {net for pair in self.capacitors for net in pair[:2]}

    def wiring(self, net):
        """The wiring capacitance on net in F, every capacitor to another net counted in full."""
        if net not in self.nets():
            raise ExtractedError(f"{self.path}: the extracted {self.cell} has no node {net}")
        return sum(value for one, other, value in self.capacitors if net in (one, other) and one != other)


def value_of(text, where):
    found = NUMBER.match(text)
    if not found:
        raise ExtractedError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def logical_lines(text):
    """(line number, words) of each statement, continuation lines joined and comments left out."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise ExtractedError(f"line {number}: a continuation with nothing before it")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


class Joined:
    """The pieces of each net, which the wire resistors join."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)

    def names(self, where):
        """{piece: net}, the net being the one piece of each group whose name holds no '__'."""
        groups = {}
        for piece in list(self.parent):
            groups.setdefault(self.find(piece), []).append(piece)
        named = {}
        for pieces in groups.values():
            whole = sorted(piece for piece in pieces if "__" not in piece)
            if len(whole) > 1:
                raise ExtractedError(f"{where}: wire resistors join the nets {', '.join(whole)}")
            net = whole[0] if whole else min(pieces)
            named.update({piece: net for piece in pieces})
        return named


def read(path):
    """The extracted netlist of one cell, as `signoff extract` writes it. A line of any other kind, a second
    subcircuit or a device without W and L fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractedError(f"no extracted netlist at {path}; run signoff extract first") from None
    except UnicodeDecodeError as error:
        raise ExtractedError(f"{path}: not a netlist: {error}") from None

    cell, ports, ended = None, (), False
    devices, resistors, capacitors = [], [], []
    for number, words in logical_lines(text):
        where = f"{path}:{number}"
        head = words[0].lower()
        if ended:
            raise ExtractedError(f"{where}: {words[0]} after the end of the subcircuit")
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise ExtractedError(f"{where}: a second or empty .subckt line")
            cell, ports = words[1].lower(), tuple(word.lower() for word in words[2:])
            continue
        if cell is None:
            raise ExtractedError(f"{where}: {words[0]} outside a subcircuit")
        if head == ".ends":
            ended = True
        elif head[0] == "x":
            devices.append(device_line(words, where))
        elif head[0] in "rc" and len(words) == 4:
            element = (words[1].lower(), words[2].lower(), value_of(words[3], where))
            (resistors if head[0] == "r" else capacitors).append(element)
        else:
            raise ExtractedError(f"{where}: an unreadable line: {' '.join(words)}")
    if cell is None or not ended:
        raise ExtractedError(f"{path}: no whole subcircuit")
    if not devices:
        raise ExtractedError(f"{path}: the subcircuit {cell} has no devices")

    joined = Joined()
    for one, other, _ in resistors:
        joined.join(one, other)
    for device in devices:
        for net in device[1:5]:
            joined.find(net)
    for piece in [*(one for one, _, _ in capacitors), *(other for _, other, _ in capacitors), *ports]:
        joined.find(piece)
    net = joined.names(path)
    named = tuple(device._replace(**{terminal: net[getattr(device, terminal)]
                                     for terminal in ("drain", "gate", "source", "body")}) for device in devices)
    return Netlist(path, cell, ports, named, tuple((net[one], net[other], value) for one, other, value in capacitors))


def device_line(words, where):
    """A device line: name, drain, gate, source, body, model and its parameters, of which W and L are needed."""
    if len(words) < 6 or "=" in words[5]:
        raise ExtractedError(f"{where}: a device line with fewer than four nets and a model")
    parameters = {}
    for word in words[6:]:
        found = PARAMETER.match(word)
        if not found:
            raise ExtractedError(f"{where}: {word!r} is not a parameter")
        parameters[found[1].lower()] = value_of(found[2], where)
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise ExtractedError(f"{where}: {words[0]} gives no {' and '.join(missing)}")
    return Device(words[0].lower(), *(word.lower() for word in words[1:5]), words[5].lower(), parameters["w"],
                  parameters["l"], {key: parameters.get(key, 0.0) for key in GEOMETRY})


class Layout(NamedTuple):
    """What the drawn cell adds to each node beyond its devices' channels and overlaps, which the tables hold: the
    wiring, and each device's drain and source diffusions, which the schematic's devices are not given."""
    path: Path
    wiring: dict
    diffusions: dict
    widths: dict

    def added(self, instances, nodes):
        """[capacitance in F added on each of nodes] for a cell of instances, as solve.parts gives them. Each
        diffusion is scaled by its device's W over the drawn W, and the wiring is taken as drawn."""
        missing = [node for node in nodes if node not in self.wiring]
        if missing:
            raise ExtractedError(f"{self.path}: the extracted cell has no node {', '.join(missing)}")
        unknown = sorted(set(self.diffusions) ^ set(instances))
        if unknown:
            raise ExtractedError(f"{self.path}: the drawn cell and the sized one differ in {', '.join(unknown)}")
        found = []
        for node in nodes:
            total = self.wiring[node]
            for name, (drain, _, source, _, _, w, _) in instances.items():
                scale = float(w) / self.widths[name]
                total += scale * sum(self.diffusions[name][terminal]
                                     for terminal, net in (("drain", drain), ("source", source)) if net == node)
            found.append(total)
        return found


def matched(kit, netlist, instances):
    """{instance: (extracted device, whether its drain is the instance's source)}, each instance matched by its
    device, its gate and the pair of nets on its channel."""
    pairs, used = {}, set()
    for name, (drain, gate, source, _, device, _, _) in instances.items():
        found = [item for item in netlist.devices if kit.device_of(item.model) == device and item.gate == gate
                 and {item.drain, item.source} == {drain, source}]
        if len(found) != 1:
            raise ExtractedError(f"{netlist.path}: {len(found)} extracted devices match {name}, one is needed")
        if found[0].name in used:
            raise ExtractedError(f"{netlist.path}: {found[0].name} matches two instances")
        used.add(found[0].name)
        pairs[name] = (found[0], found[0].drain != drain)
    left = sorted(item.name for item in netlist.devices if item.name not in used)
    if left:
        raise ExtractedError(f"{netlist.path}: the extracted devices {', '.join(left)} match no instance")
    return pairs


def geometry_text(geometry, swapped):
    """The diffusion parameters of a device, its drain's and its source's exchanged where swapped."""
    drain, source = (("as", "ps"), ("ad", "pd")) if swapped else (("ad", "pd"), ("as", "ps"))
    area, perimeter = (geometry[key] for key in drain)
    other_area, other_perimeter = (geometry[key] for key in source)
    return f"ad={area:g} pd={perimeter:g} as={other_area:g} ps={other_perimeter:g}"


def layout(kit, path=NETLIST, sizes_file=None, runs=ROOT / "build" / "runs" / "extracted", cell="qsram9t"):
    """The Layout of the extracted cell, whose devices must have the sizes of sizes_file. The diffusions are
    measured at the cycle corner, each device with its drawn areas and perimeters against the same device
    without them."""
    netlist = read(path)
    instances, ports = solve.cell_devices(kit, cell, sizes_file)
    if netlist.cell != cell or list(netlist.ports) != ports:
        raise ExtractedError(f"{path}: the extracted {netlist.cell} ({' '.join(netlist.ports)}) is not {cell} "
                             f"({' '.join(ports)})")
    pairs = matched(kit, netlist, instances)
    for name, (item, _) in pairs.items():
        w, l = instances[name][5:]
        if abs(item.w - w) > kits.TOLERANCE or abs(item.l - l) > kits.TOLERANCE:
            raise ExtractedError(f"{path}: {name} is drawn W {item.w:g} L {item.l:g} um where the sizes give W {w:g} "
                                 f"L {l:g} um; draw and extract the layout of these sizes")

    place = cycle.corner(kit)
    diffusions = {}
    kinds = sorted({instances[name][4] for name in pairs})
    for kind in kinds:
        names = [name for name in pairs if instances[name][4] == kind]
        entries = []
        for name in names:
            item, swapped = pairs[name]
            entries += [(item.w, item.l), (item.w, item.l, geometry_text(item.geometry, swapped)),
                        (item.w, item.l, geometry_text(item.geometry, not swapped))]
        folder = Path(runs) / kind
        shutil.rmtree(folder, ignore_errors=True)
        drains = capacitance.measure(kit, kind, entries, place, folder)["drain"]
        for number, name in enumerate(names):
            plain, drawn, reversed_ = drains[3 * number:3 * number + 3]
            diffusions[name] = {"drain": drawn - plain, "source": reversed_ - plain}
    wiring = {net: netlist.wiring(net) for net in netlist.nets()}
    return Layout(Path(path), wiring, diffusions, {name: pairs[name][0].w for name in pairs})


def view_path(kit, cell="qsram9t"):
    return ROOT / "cells" / kit.name / f"{cell}.drawn.json"


def view_text(kit, drawn, sizes_file=None, cell="qsram9t"):
    """The view of a Layout that the sizer reads, in fF, naming the sizes that were drawn and extracted."""
    origin = sizes.load(kit, cell, sizes_file)
    place = cycle.corner(kit)
    data = {"format": VIEW_FORMAT, "cell": cell, "kit": kit.name,
            "generator": "written by stile-sizer drawn from the netlist of signoff extract, do not edit",
            "process": place.process, "temp": place.temp, "vdd": place.vdd, "drawn": origin, "unit": "fF",
            "wiring": {net: round(value * 1e15, 6) for net, value in sorted(drawn.wiring.items())},
            "diffusions": {name: {terminal: round(value * 1e15, 6) for terminal, value in found.items()}
                           for name, found in sorted(drawn.diffusions.items())}}
    return json.dumps(data, indent=1) + "\n"


def femtofarads(value, where):
    if not cycle.finite(value):
        raise ExtractedError(f"{where} = {value!r} is not a number")
    return float(value) * 1e-15


def load_view(kit, path=None, cell="qsram9t"):
    """The Layout of a view written by view_text. A view of another cell, kit or corner fails, and so does a
    view whose devices lack a diffusion or a positive drawn width."""
    path = Path(path or view_path(kit, cell))
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ExtractedError(f"{path}: no drawn view; `stile-sizer drawn` writes it") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ExtractedError(f"{path}: not a drawn view: {error}") from None
    place = cycle.corner(kit)
    try:
        if data["format"] != VIEW_FORMAT or data["unit"] != "fF":
            raise ExtractedError(f"{path}: format {data['format']!r} in {data['unit']!r}, not {VIEW_FORMAT} in fF")
        if (data["cell"], data["kit"]) != (cell, kit.name):
            raise ExtractedError(f"{path}: a view of {data['cell']} on {data['kit']}, not of {cell} on {kit.name}")
        if (data["process"], data["temp"], data["vdd"]) != (place.process, place.temp, place.vdd):
            raise ExtractedError(f"{path}: measured at {data['process']}, {data['temp']} C and {data['vdd']} V, not "
                                 f"at the cycle's {place.process}, {place.temp:g} C and {place.vdd:g} V")
        drawn = sizes.checked(path, data["drawn"])
        wiring = {net: femtofarads(value, f"{path}: wiring of {net}") for net, value in data["wiring"].items()}
        diffusions = {name: {terminal: femtofarads(data["diffusions"][name][terminal],
                                                   f"{path}: {terminal} diffusion of {name}")
                             for terminal in ("drain", "source")} for name in drawn}
    except (KeyError, TypeError, AttributeError) as error:
        raise ExtractedError(f"{path}: not a drawn view: {error!r}") from None
    except sizes.SizesError as error:
        raise ExtractedError(str(error)) from None
    if set(data["diffusions"]) != set(drawn):
        raise ExtractedError(f"{path}: the diffusions and the drawn sizes name different devices")
    return Layout(path, wiring, diffusions, {name: float(size["w"]) for name, size in drawn.items()})
