import re

import jinja2

from . import ROOT, kits, sizes
from .files import write_atomic

CELLS = ("qsram9t", "sram8t", "sram8t_same", "sense_amp")
DEVICE = re.compile(r"^X(M\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$", re.M)


def template(kit, cell):
    folder = ROOT / "cells" / kit.name
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        return environment.get_template(f"{cell}.spice.j2")
    except jinja2.TemplateNotFound:
        raise kits.KitError(f"no netlist template for {cell} on {kit.name}") from None


def devices(text):
    """{name: (drain, gate, source, body, model, w, l)} of a rendered cell netlist."""
    return {name: (*nets, model, float(w), float(l)) for name, *nets, model, w, l in DEVICE.findall(text)}


def render(kit, cell, sizes_file=None):
    """The cell netlist for the committed sizes, a sizes file or a dict of sizes, as sizes.load takes them."""
    sized = sizes.load(kit, cell, sizes_file)
    try:
        text = template(kit, cell).render(**sized)
    except jinja2.UndefinedError as error:
        raise sizes.SizesError(f"{cell} on {kit.name}: the sizes lack a device: {error}") from None
    found = devices(text)
    if set(found) != set(sized):
        raise sizes.SizesError(f"{cell} on {kit.name}: the template has {sorted(found)} and the sizes {sorted(sized)}")
    for name, (*_, model, w, l) in found.items():
        kit.check_size(kit.device_of(model), w, l, where=f"{cell}.{name}")
    return text


def build(kit, folder=None):
    folder = folder or ROOT / "build" / "netlists"
    written = []
    for cell in CELLS:
        target = folder / f"{cell}.spice"
        write_atomic(target, render(kit, cell))
        written.append(target)
    return written
