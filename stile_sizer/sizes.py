import json
import math
from pathlib import Path

from . import ROOT


class SizesError(ValueError):
    pass


def path(kit, cell):
    return ROOT / "cells" / kit / f"{cell}.sizes.json"


def load(kit, cell, file=None):
    file = Path(file or path(kit, cell))
    try:
        data = json.loads(file.read_text())
    except FileNotFoundError:
        raise SizesError(f"{file}: no sizes file for {cell} on {kit}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{file}: not a sizes file: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("kit") != kit or data.get("unit") != "um":
        raise SizesError(f"{file}: names another cell, kit or unit than {cell} on {kit} in um")
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise SizesError(f"{file}: has no devices")
    for name, size in devices.items():
        if not isinstance(size, dict) or set(size) != {"w", "l"}:
            raise SizesError(f"{file}: {name} needs w and l, and nothing else")
        for key, value in size.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizesError(f"{file}: {name}.{key} = {value!r} is not a positive length")
    return devices
