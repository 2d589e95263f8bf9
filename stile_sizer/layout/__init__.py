import os
from pathlib import Path

from .. import ROOT, sizes
from ..kits import KitError
from . import sense_amp
from .cells import LayoutError, draw

__all__ = ["CELLS", "PERIPHERY", "LayoutError", "area_um2", "build", "drawn"]

CELLS = ("qsram9t", "sram8t", "sram8t_same")
PERIPHERY = ("sense_amp",)
KITS = ("sky130",)


def area_um2(cell, devices):
    """The cell's outline in um2 for these sizes, {device: {"w": um, "l": um}}."""
    box = draw(cell, devices).outline
    return box.width() * box.height() / 1e6


def drawn(kit, cell):
    """The canvas of a cell for its committed sizes; the sense amplifier takes qsram9t's width as its pitch."""
    if cell == "sense_amp":
        pitch = draw("qsram9t", sizes.load(kit, "qsram9t")).outline.width()
        return sense_amp.draw(sizes.load(kit, cell), pitch)
    return draw(cell, sizes.load(kit, cell))


def build(kit, folder=None):
    if kit.name not in KITS:
        raise KitError(f"no layout generator for the kit {kit.name!r}; there is one for {', '.join(KITS)}")
    folder = Path(folder) if folder else ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS + PERIPHERY:
        target = folder / f"{cell}.gds"
        partial = target.with_name(f".{cell}.partial.gds")
        drawn(kit, cell).write(partial, cell)
        os.replace(partial, target)
        written.append(target)
    return written
