import copy
import re

import klayout.db as db
import pytest

from stile_sizer import ROOT, cli, kits, layout, sizes
from stile_sizer.layout.cells import draw
from stile_sizer.layout.rules_sky130 import LABELS, LAYERS

SKY130 = kits.kit("sky130")
INTERNAL = {"qsram9t": {"Q", "QB", "VV"}, "sram8t": {"Q", "QB"}, "sram8t_same": {"Q", "QB"}}


def hand_sizes(cell):
    return sizes.load(SKY130, cell)


def other_sizes(cell):
    devices = copy.deepcopy(hand_sizes(cell))
    devices["M1"]["w"] = 0.84
    if "M9" in devices:
        devices["M9"]["l"] = 1.0
    return devices


def ports(cell):
    text = (ROOT / "cells" / "sky130" / f"{cell}.spice.j2").read_text()
    return set(re.search(rf"^\.subckt {cell} (.*)$", text, re.M)[1].split())


def top_cell(path, cell):
    found = db.Layout()
    found.read(str(path))
    assert found.has_cell(cell)
    return found, found.cell(cell)


def area(path, cell):
    _, top = top_cell(path, cell)
    return top.dbbox().area()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return folder, layout.build(SKY130, folder)


def test_build_writes_every_cell(written):
    folder, paths = written
    assert sorted(paths) == sorted(folder / f"{cell}.gds" for cell in layout.CELLS + layout.PERIPHERY)
    assert all(path.stat().st_size > 0 for path in paths)


@pytest.mark.parametrize("cell", layout.CELLS)
def test_area_is_the_outline_for_hand_sizes(written, cell):
    folder, _ = written
    assert layout.area_um2(cell, hand_sizes(cell)) == pytest.approx(area(folder / f"{cell}.gds", cell), abs=1e-6)


@pytest.mark.parametrize("cell", layout.CELLS)
def test_area_is_the_outline_for_other_sizes(tmp_path, cell):
    devices = other_sizes(cell)
    path = draw(cell, devices).write(tmp_path / f"{cell}.gds", cell)
    assert layout.area_um2(cell, devices) == pytest.approx(area(path, cell), abs=1e-6)
    assert layout.area_um2(cell, devices) > layout.area_um2(cell, hand_sizes(cell))


@pytest.mark.parametrize("cell", layout.CELLS)
def test_ports_and_internal_nets_are_labelled_on_metal(written, cell):
    folder, _ = written
    found, top = top_cell(folder / f"{cell}.gds", cell)
    labelled = set()
    for metal, (number, purpose) in LABELS.items():
        shapes = db.Region(top.begin_shapes_rec(found.layer(*LAYERS[metal])))
        for shape in top.shapes(found.layer(number, purpose)).each(db.Shapes.STexts):
            text = shape.text
            assert shapes.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1))).count()
            labelled.add(text.string)
    assert ports(cell) | INTERNAL[cell] <= labelled


def drawing(canvas):
    return {layer: sorted(map(str, boxes)) for layer, boxes in canvas.boxes.items()}, sorted(canvas.labels)


def test_same_size_cell_is_the_8t_drawing_at_the_sizes_of_qsram9t():
    nine = other_sizes("qsram9t")
    same = sizes.load(SKY130, "sram8t_same", nine)
    assert sorted(same) == [f"M{number}" for number in range(1, 9)]
    assert all(same[name] == nine[name] for name in same)
    assert drawing(draw("sram8t_same", same)) == drawing(draw("sram8t", same))
    assert layout.area_um2("sram8t_same", same) > layout.area_um2("sram8t_same", hand_sizes("sram8t_same"))


def test_unknown_kit_fails(tmp_path, capsys):
    assert cli.main(["layout", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err

    # a kit that the command line cannot name, given straight to the generator
    class Nokit(kits.Sky130):
        name = "nokit"

    with pytest.raises(kits.KitError, match="no layout generator for the kit 'nokit'"):
        layout.build(Nokit(), tmp_path)
