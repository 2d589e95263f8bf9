import json
import math
from collections.abc import Mapping
from pathlib import Path

from . import ROOT

# A cell here has no sizes file. It takes these devices from the named cell's sizes, so that the two never differ.
SAME_SIZE = {"sram8t_same": ("qsram9t", ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8"))}


class SizesError(ValueError):
    pass


def path(kit, cell):
    return ROOT / "cells" / kit.name / f"{cell}.sizes.json"


def checked(where, devices):
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{where}: has no devices")
    for name, size in devices.items():
        if not isinstance(size, dict) or set(size) != {"w", "l"}:
            raise SizesError(f"{where}: {name} needs w and l, and nothing else")
        for key, value in size.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizesError(f"{where}: {name}.{key} = {value!r} is not a positive length")
    return devices


def read(kit, cell, file=None):
    file = Path(file or path(kit, cell))
    try:
        data = json.loads(file.read_text())
    except FileNotFoundError:
        raise SizesError(f"{file}: no sizes file for {cell} on {kit.name}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{file}: not a sizes file: {error}") from None
    if (not isinstance(data, dict) or data.get("cell") != cell or data.get("kit") != kit.name
            or data.get("unit") != "um"):
        raise SizesError(f"{file}: names another cell, kit or unit than {cell} on {kit.name} in um")
    return checked(file, data.get("devices")), file


def load(kit, cell, file=None):
    """{device: {"w": um, "l": um}} of a cell, from its committed sizes file, from file, or from a dict of that
    form. For a cell of SAME_SIZE, file and the dict hold the sizes of the cell that it takes them from."""
    source, taken = SAME_SIZE.get(cell, (cell, None))
    if isinstance(file, Mapping):
        where = f"the sizes given for {source}"
        devices = checked(where, dict(file))
    else:
        devices, where = read(kit, source, file)
    if taken is None:
        return devices
    missing = [name for name in taken if name not in devices]
    if missing:
        raise SizesError(f"{where}: lacks {', '.join(missing)}, which {cell} takes from {source}")
    return {name: dict(devices[name]) for name in taken}
