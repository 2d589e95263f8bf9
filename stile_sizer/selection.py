from pathlib import Path

from . import ROOT, kits, size, tables

CASES = ROOT / "tests" / "cases"

# Beside the committed cells, the sizes files that verification, the mismatch case and the tests solve on
# the full tables.
USED = {"sky130": (*tables.TINY_CELLS["sky130"],
                   ("qsram9t", CASES / "qsram9t_mismatch.sizes.json"),
                   ("qsram9t", CASES / "qsram9t_sky130.sizes.json"))}
COMMITTED = ((size.CELL, None), (size.REFERENCE, None))


def every_bin(kit):
    return {device: kit.table_sizes(device) for device in kit.devices}


def used(kit):
    """(cell, sizes file) of every sized cell that is solved on the kit's tables; on a kit without cases, its
    committed cells that have a sizes file."""
    if kit.name in USED:
        return USED[kit.name]
    return tuple((cell, file) for cell, file in COMMITTED
                 if (ROOT / "cells" / kit.name / f"{cell}.sizes.json").is_file())


def merged(first, second):
    """The sizes of first, then those of second that no size of first already holds."""
    found = list(first)
    for w, l in second:
        if not any(abs(w - kept_w) <= kits.TOLERANCE and abs(l - kept_l) <= kits.TOLERANCE
                   for kept_w, kept_l in found):
            found.append((w, l))
    return found


def sizes(kit, settings=None, all_bins=False, echo=print):
    """{device: sorted (W, L) in um} that the tables and the Pelgrom coefficients hold: the bins that the sizing
    settings let the sizer choose and the sizes of the cells and cases that are solved, or every bin of the kit
    where all_bins is set. A kit without sizing settings has no sizer, so only its cells and cases are held."""
    if all_bins:
        echo(f"{kit.name}: every bin of the kit")
        return every_bin(kit)
    path = Path(settings or size.settings_file(kit))

    # the sizer's choices
    found = {}
    if path.exists():
        for device, allowed in size.allowed(kit, size.load_setting(kit, path)).values():
            found[device] = merged(found.get(device, []), allowed)
        source = f"the bins that {size.shown(path)} allows"
    else:
        source = f"no bin for a sizer, since {size.shown(path)} does not exist,"

    # the cells and cases
    for device, cell_sizes in tables.cell_sizes(kit, used(kit)).items():
        found[device] = merged(found.get(device, []), cell_sizes)

    chosen = {device: sorted(found[device]) for device in kit.devices if device in found}
    if not chosen:
        echo(f"{kit.name}: {source} and no cell or case is sized on the kit, so no size is selected; --all-bins "
             f"selects every bin")
        return chosen
    counts = ", ".join(f"{len(device_sizes)} of {device}" for device, device_sizes in chosen.items())
    echo(f"{kit.name}: {source} and the sizes of the cells and cases, {counts}")
    return chosen
