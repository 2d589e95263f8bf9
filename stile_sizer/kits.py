import functools
import math
import os
import re
from pathlib import Path
from typing import NamedTuple

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Sizes sit on a 5 nm grid, so a value within a nanometre of a bin edge is taken as lying on that edge.
TOLERANCE = 1e-3


class KitError(ValueError):
    pass


class Bin(NamedTuple):
    lmin: float
    lmax: float
    wmin: float
    wmax: float


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so no kit can be found")
    return Path(root)


def joined_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


@functools.cache
def subcircuit_lines(file, subcircuit):
    """The joined lines inside one subcircuit of a model file, its .subckt and .ends lines left out."""
    found, inside = [], False
    for line in joined_lines(Path(file).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            found.append(line)
    return tuple(found)


@functools.cache
def model_card_bins(file, subcircuit):
    """Bins in um from the binned .model cards inside one subcircuit of a model file."""
    bins = []
    for line in subcircuit_lines(file, subcircuit):
        words = line.split()
        if words[0].lower() != ".model":
            continue
        fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        try:
            bins.append(Bin(*(float(fields[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))))
        except (KeyError, ValueError):
            raise KitError(f"{file}: model card {words[1]} of {subcircuit} has no numeric lmin, lmax, wmin "
                           f"and wmax") from None
    if not bins:
        raise KitError(f"{file}: no binned model cards for {subcircuit}")
    return tuple(sorted(bins))


@functools.cache
def validity_range(file):
    """The model's valid L and W range in um, as stated in the header of a corner library."""
    text = Path(file).read_text()
    found = re.search(r"Valid range for model:\s*L\s*=\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*um\s*\n"
                      r"\*\s*W\s*=\s*\(([\d.]+)\s*-\s*([\d.]+)\)\s*um", text)
    if not found:
        raise KitError(f"{file}: the valid L and W range of the model is not stated")
    lmin, lmax, wmin, wmax = (float(value) for value in found.groups())
    return (Bin(lmin, lmax, wmin, wmax),)


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp, "log": math.log}


def assignments(text):
    return {name.lower(): value.strip("{}'").lower() for name, value in ASSIGNMENT.findall(text)}


@functools.cache
def delvto_term(file, subcircuit):
    """(delvto expression, {name: expression} of the subcircuit's own parameters) of a device subcircuit."""
    local, expression = {}, None
    for line in subcircuit_lines(file, subcircuit):
        keyword = line.split()[0].lower()
        if keyword == ".param":
            local |= assignments(line)
        elif keyword.startswith("m"):
            expression = assignments(line).get("delvto")
    if expression is None:
        raise KitError(f"{file}: {subcircuit} has no transistor with a delvto")
    return expression, local


@functools.cache
def global_parameters(file):
    return {name: value for line in joined_lines(Path(file).read_text()) if line.lower().startswith(".param")
            for name, value in assignments(line).items()}


@functools.cache
def section_parameters(file, section):
    found, inside = {}, False
    for line in joined_lines(Path(file).read_text()):
        words = line.lower().split()
        if words[:2] == [".lib", section]:
            inside = True
        elif inside and words[0] == ".endl":
            return found
        elif inside and words[0] == ".param":
            found |= assignments(line)
    raise KitError(f"{file}: no section {section}")


class Names(dict):
    """Parameter values for eval, each expression evaluated when first named. A name that no file defines
    is a corner shift of another section and is taken as zero."""

    def __init__(self, expressions, draw):
        super().__init__(FUNCTIONS, agauss=lambda *_: draw)
        self.expressions = expressions

    def __missing__(self, name):
        if name not in self.expressions:
            return 0.0
        text = self.expressions[name]
        self[name] = eval(text, {"__builtins__": {}}, self) if isinstance(text, str) else text
        return self[name]


def evaluate(expression, expressions, draw):
    try:
        return float(eval(expression, {"__builtins__": {}}, Names(expressions, draw)))
    except (SyntaxError, NameError, TypeError, ZeroDivisionError, RecursionError) as error:
        raise KitError(f"the kit's expression {expression!r} cannot be evaluated: {error}") from None


class Kit:
    name = ""
    folder = ""
    library = ""
    subcircuits = {}
    closed = False

    def __init__(self):
        self.root = pdk_root() / self.folder
        self.library_file = self.root / self.library
        if not self.library_file.is_file():
            raise KitError(f"{self.name}: model library {self.library_file} is missing")

    # Two objects of one kit are equal, so that the caches keyed on a kit hit for either.
    def __eq__(self, other):
        if not isinstance(other, Kit):
            return NotImplemented
        return self.name == other.name

    def __hash__(self):
        return hash(self.name)

    @property
    def devices(self):
        return tuple(self.subcircuits)

    def is_p_channel(self, device):
        self.model(device)
        return device in self.p_channel

    def model_files(self):
        """Every file under the kit's model folders, whose content keys the device tables."""
        files = []
        for folder in self.model_folders:
            path = self.root / folder
            if not path.is_dir():
                raise KitError(f"{self.name}: model folder {path} is missing")
            files += [file for file in path.rglob("*") if file.is_file()]
        return sorted(files)

    def model(self, device):
        try:
            return self.subcircuits[device]
        except KeyError:
            raise KitError(f"{self.name}: unknown device {device!r}, the kit has {', '.join(self.devices)}") from None

    def device_of(self, model_name):
        wanted = str(model_name).lower()
        for device, subcircuit in self.subcircuits.items():
            if wanted in (device, subcircuit):
                return device
        raise KitError(f"{self.name}: unknown device model {model_name!r}")

    def bins(self, device):
        self.model(device)
        return list(self.read_bins(device))

    def holds(self, size_bin, w, l):
        if self.closed:
            return (size_bin.lmin - TOLERANCE <= l <= size_bin.lmax + TOLERANCE
                    and size_bin.wmin - TOLERANCE <= w <= size_bin.wmax + TOLERANCE)
        return (size_bin.lmin - TOLERANCE <= l < size_bin.lmax - TOLERANCE
                and size_bin.wmin - TOLERANCE <= w < size_bin.wmax - TOLERANCE)

    def bin_of(self, device, w, l):
        size_bins = self.bins(device)
        for size_bin in size_bins:
            if self.holds(size_bin, w, l):
                return size_bin
        lengths = f"{min(b.lmin for b in size_bins):g} to {max(b.lmax for b in size_bins):g}"
        widths = f"{min(b.wmin for b in size_bins):g} to {max(b.wmax for b in size_bins):g}"
        raise KitError(f"{self.name} {device}: W {w:g} um L {l:g} um lies in no bin "
                       f"(the bins cover L {lengths} um and W {widths} um)")

    def table_sizes(self, device):
        """(W, L) in um at which the tables hold a device, one for each choice the sizer has."""
        return [(size_bin.wmin, size_bin.lmin) for size_bin in self.bins(device)]

    def vt_slope(self, device):
        raise KitError(f"{self.name}: no vth0 mismatch slope is read from this kit")

    def vt_sigma(self, device, w, l):
        """sigma(VT) in V of one device of W by L um as the kit's own mismatch term gives it."""
        return self.vt_slope(device) / (w * l) ** 0.5

    def instance(self, name, nodes, device, w, l):
        return f"x{name} {' '.join(nodes)} {self.model(device)} {self.size_text(w, l)}"

    def check_size(self, device, w, l, where=""):
        try:
            return self.bin_of(device, w, l)
        except KitError as error:
            if where:
                raise KitError(f"{where}: {error}") from None
            raise

    def sections(self, process, mismatch=False):
        if process not in PROCESSES:
            raise KitError(f"{self.name}: unknown process corner {process!r}, the kit has {', '.join(PROCESSES)}")
        return self.section_name(process, mismatch)

    def model_lines(self, process, mismatch=False):
        return [f".lib {self.library_file} {self.sections(process, mismatch)}"]

    def spiceinit_lines(self):
        return [*self.init_lines(), "set num_threads=1"]


class Sky130(Kit):
    name = "sky130"
    folder = "sky130A"
    library = "libs.tech/combined/sky130.lib.spice"
    subcircuits = {device: f"sky130_fd_pr__{device}"
                   for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")}
    p_channel = ("pfet_01v8", "pfet_01v8_lvt")
    model_folders = ("libs.tech/combined",)

    # The kit's library sets .option scale=1e-6, so sizes are given in um without a unit.
    def size_text(self, w, l):
        return f"w={w:g} l={l:g}"

    def read_bins(self, device):
        file = self.root / "libs.tech/combined/continuous/models_fet.spice"
        if not file.is_file():
            raise KitError(f"{self.name}: device model file {file} is missing")
        return model_card_bins(file, self.subcircuits[device])

    def section_name(self, process, mismatch):
        return f"{process}_mm" if mismatch else process

    def vt_slope(self, device):
        """The kit's vth0 mismatch slope of a device in V um, so that sigma(VT) = slope / sqrt(W L)."""
        file = self.root / "libs.tech/combined/continuous/models_global.spice"
        if not file.is_file():
            raise KitError(f"{self.name}: global model parameters {file} are missing")
        name = f"sw_mm_vth0_{self.model(device)}"
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", file.read_text())
        if not found:
            raise KitError(f"{self.name}: {file} sets no {name}")
        return float(found.group(1))

    def vt_sigma(self, device, w, l):
        """The coefficient of the unit Gaussian draw in the delvto of the device's subcircuit, in V.

        For nfet_01v8 the kit multiplies the whole VT shift, its mismatch part included, by a factor of W and L
        that reaches 4.2 at 0.42 by 0.15 um, so the slope alone understates the term of its small bins."""
        expression, local = delvto_term(self.root / "libs.tech/combined/continuous/models_fet.spice",
                                        self.model(device))
        shared = {**global_parameters(self.root / "libs.tech/combined/continuous/models_global.spice"),
                  **section_parameters(self.library_file, self.section_name("tt", True))}
        size = {"w": float(w), "l": float(l), "mult": 1.0, "nf": 1.0}
        values = [evaluate(expression, {**shared, **local, **size}, draw) for draw in (0.0, 1.0, 2.0)]
        if abs((values[2] - values[1]) - (values[1] - values[0])) > 1e-9 * max(1.0, abs(values[1])):
            raise KitError(f"{self.name} {device}: the delvto of {self.model(device)} is not linear in its draw")
        return values[1] - values[0]

    def vt_path(self, instance, device):
        """The ngspice name of the kit's transistor inside a device instance, under its subcircuit path."""
        return f"m.{instance}.m{self.model(device)}"

    def init_lines(self):
        return ["set ngbehavior=hsa", "set ng_nomodcheck"]


class Sg13g2(Kit):
    name = "ihp-sg13g2"
    folder = "ihp-sg13g2"
    library = "libs.tech/ngspice/models/cornerMOSlv.lib"
    subcircuits = {"sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos"}
    p_channel = ("sg13_lv_pmos",)
    model_folders = ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi")
    table_widths = (0.15, 0.3, 0.5, 1.0, 3.0)
    table_lengths = (0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)

    # The PSP models are not binned. The header of cornerMOSlv.lib states their valid range
    # (L 0.13 to 10 um, W 0.15 to 10 um, matching wmin=0.15e-6 on the subcircuits), taken as one closed bin.
    closed = True

    def read_bins(self, device):
        return validity_range(self.library_file)

    # With one bin there is nothing to choose, so the tables hold a fixed set of sizes inside the valid range.
    def table_sizes(self, device):
        self.model(device)
        return [(w, l) for l in self.table_lengths for w in self.table_widths]

    def size_text(self, w, l):
        return f"w={w:g}u l={l:g}u"

    def section_name(self, process, mismatch):
        return f"mos_{process}_mismatch" if mismatch else f"mos_{process}"

    def init_lines(self):
        file = self.root / "libs.tech/ngspice/.spiceinit"
        if not file.is_file():
            raise KitError(f"{self.name}: ngspice init file {file} is missing")
        lines = [line.strip() for line in file.read_text().splitlines() if line.strip().startswith("osdi")]
        if not lines:
            raise KitError(f"{self.name}: {file} loads no osdi models")

        # The kit's lines name $PDK_ROOT/$PDK, and PDK may not be set in the caller's environment.
        lines = [line.replace("$PDK_ROOT/$PDK", str(self.root)) for line in lines]
        for line in lines:
            target = Path(line.split(None, 1)[1].strip("'\""))
            if not target.is_file():
                raise KitError(f"{self.name}: osdi model {target} is missing")
        return lines


KITS = {kit_class.name: kit_class for kit_class in (Sky130, Sg13g2)}


def kit(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}, the known kits are {', '.join(KITS)}")
    return KITS[name]()
