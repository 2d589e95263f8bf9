import concurrent.futures
import copy
import math
import os
import statistics

import klayout.db as db
import pytest

from stile_sizer import kits, layout, netlists, sense, sizes, tables
from stile_sizer.layout import ring, sense_amp
from stile_sizer.layout.rules_sky130 import LABELS, LAYERS

SKY130 = kits.kit("sky130")
TT = tables.Corner("tt", "tt", 27.0, 1.2)
PORTS = set(sense_amp.PORTS)


def committed():
    return sizes.load(SKY130, "sense_amp")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    path = folder / "sense_amp.gds"
    layout.drawn(SKY130, "sense_amp").write(path, "sense_amp")
    return path


def test_drawn_to_the_cell_pitch(built):
    found = db.Layout()
    found.read(str(built))
    cell_width = layout.drawn(SKY130, "qsram9t").outline.width()
    boundary = found.top_cell().bbox_per_layer(found.layer(*LAYERS["boundary"]))
    assert boundary.width() == cell_width


def test_every_port_is_labelled_on_its_metal(built):
    found = db.Layout()
    found.read(str(built))
    top = found.top_cell()
    labelled = {}
    for layer, number in LABELS.items():
        drawn = db.Region(top.begin_shapes_rec(found.layer(*LAYERS[layer])))
        for shape in top.shapes(found.layer(*number)).each():
            point = db.Point(shape.text.x, shape.text.y)
            assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count(), shape.text.string
            labelled[shape.text.string] = layer
    assert PORTS <= set(labelled)
    assert labelled["REF"] in LAYERS


def test_pair_is_common_centroid_with_dummies_at_both_ends():
    order = sense_amp.PAIR_GATES
    assert order[0] == order[-1] == "dummy"
    for device in ("M1", "M2"):
        places = [index for index, name in enumerate(order) if name == device]
        assert len(places) == sense_amp.PAIR_FINGERS
        assert statistics.mean(places) == pytest.approx((len(order) - 1) / 2)


def test_guard_ring_encloses_the_pair(built):
    found = ring.check(built)
    assert (found.pair_gates, found.dummy_gates) == (2 * sense_amp.PAIR_FINGERS, 2)


def test_a_half_width_input_device_is_still_drawn_in_its_ring(tmp_path):
    halved = copy.deepcopy(committed())
    halved["M1"]["w"] /= 2
    path = tmp_path / "sense_amp.gds"
    sense_amp.draw(halved, layout.drawn(SKY130, "qsram9t").outline.width()).write(path, "sense_amp")
    assert ring.check(path).pair_gates == 2 * sense_amp.PAIR_FINGERS


def test_a_pair_wider_than_the_pitch_fails():
    wide = copy.deepcopy(committed())
    wide["M1"]["w"] = wide["M2"]["w"] = 4 * 3.0
    with pytest.raises(sense_amp.SenseLayoutError, match="don't fit between the pair's gate contacts"):
        sense_amp.draw(wide, layout.drawn(SKY130, "qsram9t").outline.width())


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    for cell in ("qsram9t", "sense_amp"):
        (folder / f"{cell}.spice").write_text(netlists.render(SKY130, cell))
    return folder


# The schematic carries none of the wiring that the layout matches REF to RBL with, so the column is set so that
# RBL equals the schematic's own REF before the reference line is compared with a driven VREF.
def test_reference_line_cuts_the_kick_against_a_driven_vref(tmp_path, schematics):
    line, = sense.line_capacitances(SKY130, tmp_path / "caps", extracted=schematics, corners=[TT])
    bare = line.column - sense.COLUMN * line.cell
    column_cap = line.reference - bare - line.cell
    assert column_cap > 0
    files = [schematics / "qsram9t.spice", schematics / "sense_amp.spice"]
    found = {}
    for driven in (0, 1):
        overrides = {"column_cap": f"{column_cap:.3f}f", "driven": driven}
        found[driven] = sense.run_offset(SKY130, "tt", 27, 1.2, tmp_path / f"driven_{driven}", files, overrides)
    print(f"offset at tt on the schematic with REF matched: {found[0]['offset_mv']:.2f} mV, "
          f"with VREF driven: {found[1]['offset_mv']:.2f} mV")
    assert abs(found[1]["offset_mv"]) > 4 * abs(found[0]["offset_mv"])
    assert abs(found[1]["offset_mv"]) > 18


# Hand calculation: the pair alone gives sigma = sqrt(2) A_VT / sqrt(W L), with A_VT of one finger from the
# kit's own mismatch term at the finger's size. The latch adds to it and never takes from it, so the simulated
# sigma of 16 samples lies from 0.9 to 2.2 times the hand figure, and a factor of 2 either way falls outside.
def test_offset_sigma_against_a_hand_calculation(tmp_path, schematics):
    devices = committed()
    finger_width = devices["M1"]["w"] / sense_amp.PAIR_FINGERS
    length = devices["M1"]["l"]
    a_vt = SKY130.vt_sigma("nfet_01v8_lvt", finger_width, length) * math.sqrt(finger_width * length)
    hand_mv = 1000 * math.sqrt(2) * a_vt / math.sqrt(devices["M1"]["w"] * length)

    files = [schematics / "qsram9t.spice", schematics / "sense_amp.spice"]
    def sample(seed):
        return sense.run_offset(SKY130, "tt", 27, 1.2, tmp_path / f"seed_{seed}", files, mismatch=True,
                                seed=seed)["offset_mv"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(4, os.cpu_count())) as pool:
        offsets = list(pool.map(sample, range(1, 17)))
    simulated = statistics.stdev(offsets)
    print(f"offset sigma at tt on the schematic, 16 samples: {simulated:.2f} mV; the pair alone from the hand "
          f"calculation: {hand_mv:.2f} mV")
    assert 0.9 * hand_mv < simulated < 2.2 * hand_mv
