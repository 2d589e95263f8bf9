import os
from pathlib import Path

from .. import ROOT, sizes
from ..kits import KitError
from .cells import LayoutError, draw

__all__ = ["CELLS", "LayoutError", "area_um2", "build"]

CELLS = ("qsram9t", "sram8t", "sram8t_same")
KITS = ("sky130",)


def area_um2(cell, devices):
    """The cell's outline in um2 for these sizes, {device: {"w": um, "l": um}}."""
    box = draw(cell, devices).outline
    return box.width() * box.height() / 1e6


def build(kit, folder=None):
    if kit not in KITS:
        raise KitError(f"no layout generator for the kit {kit!r}; there is one for {', '.join(KITS)}")
    folder = Path(folder) if folder else ROOT / "build" / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        target = folder / f"{cell}.gds"
        partial = target.with_name(f".{cell}.partial.gds")
        draw(cell, sizes.load(kit, cell)).write(partial, cell)
        os.replace(partial, target)
        written.append(target)
    return written
