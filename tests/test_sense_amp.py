import concurrent.futures
import copy
import math
import os
import shutil
import statistics

import klayout.db as db
import pytest

from stile_sizer import kits, layout, netlists, sense, sizes, tables
from stile_sizer.layout import ring, sense_amp
from stile_sizer.layout.canvas import Canvas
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


@pytest.fixture(scope="module")
def matched(tmp_path_factory, schematics):
    """The schematics and a copy of the offset bench with REF and RBL made equal at tt. The schematic carries none
    of the wiring and junctions that the layout matches REF to RBL with, so the smaller line of the two gets a
    capacitor, REF's in a copy of the amplifier's netlist and RBL's in the copy of the bench."""
    folder = tmp_path_factory.mktemp("matched")
    line, = sense.line_capacitances(SKY130, folder / "caps", extracted=schematics, corners=[TT])
    trim = line.reference - line.column
    amplifier = folder / "sense_amp.spice"
    text = (schematics / "sense_amp.spice").read_text()
    if trim < 0:
        assert text.count(".ends sense_amp") == 1
        text = text.replace(".ends sense_amp", f"ctrim REF VSS {-trim:.3f}f\n.ends sense_amp")
    amplifier.write_text(text)

    bench = folder / "offset.sp"
    shutil.copy(sense.BENCH.parent / "sense.inc", folder / "sense.inc")
    text = sense.BENCH.read_text()
    assert text.count("\nxsense ") == 1
    if trim > 0:
        text = text.replace("\nxsense ", f"\nctrim rbl vss {trim:.3f}f\nxsense ")
    bench.write_text(text)
    return [schematics / "qsram9t.spice", amplifier], bench


def test_reference_line_cuts_the_kick_against_a_driven_vref(tmp_path, matched):
    files, bench = matched
    found = {}
    for driven in (0, 1):
        found[driven] = sense.run_offset(SKY130, "tt", 27, 1.2, tmp_path / f"driven_{driven}", files,
                                         {"driven": driven}, bench=bench)
    print(f"offset at tt on the schematic with REF matched: {found[0]['offset_mv']:.2f} mV, "
          f"with VREF driven: {found[1]['offset_mv']:.2f} mV")
    assert abs(found[1]["offset_mv"]) > 4 * abs(found[0]["offset_mv"])
    assert abs(found[1]["offset_mv"]) > 18


# Hand calculation: the pair alone gives sigma = sqrt(2) A_VT / sqrt(W L), with A_VT of one finger from the
# kit's own mismatch term at the finger's size. The latch adds to it and never takes from it, so the simulated
# sigma of 16 samples lies from 0.9 to 2.2 times the hand figure, and a factor of 2 either way falls outside.
def test_offset_sigma_against_a_hand_calculation(tmp_path, matched):
    devices = committed()
    finger_width = devices["M1"]["w"] / sense_amp.PAIR_FINGERS
    length = devices["M1"]["l"]
    a_vt = SKY130.vt_sigma("nfet_01v8_lvt", finger_width, length) * math.sqrt(finger_width * length)
    hand_mv = 1000 * math.sqrt(2) * a_vt / math.sqrt(devices["M1"]["w"] * length)

    files, bench = matched

    def sample(seed):
        return sense.run_offset(SKY130, "tt", 27, 1.2, tmp_path / f"seed_{seed}", files, mismatch=True,
                                seed=seed, bench=bench)["offset_mv"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=min(4, os.cpu_count())) as pool:
        offsets = list(pool.map(sample, range(1, 17)))
    simulated = statistics.stdev(offsets)
    print(f"offset sigma at tt on the schematic, 16 samples: {simulated:.2f} mV; the pair alone from the hand "
          f"calculation: {hand_mv:.2f} mV")
    assert 0.9 * hand_mv < simulated < 2.2 * hand_mv


def mirrored_box(box, axis):
    return (axis - box.right, box.bottom, axis - box.left, box.top)


@pytest.mark.parametrize("latch", [None, {"M4": 4.0, "M5": 4.0, "M6": 2.5, "M7": 2.5}])
def test_the_latch_halves_are_images_of_each_other(latch):
    devices = copy.deepcopy(committed())
    for name, width in (latch or {}).items():
        devices[name]["w"] = width
    _, drawing, router = sense_amp.plan(devices, layout.drawn(SKY130, "qsram9t").outline.width())
    axis = sense_amp.x_of(0) + sense_amp.x_of(drawing.last_column)

    drawn = {(finger.device, finger.width, sense_amp.box_tuple(box)) for finger, box in drawing.gates}
    for finger, box in drawing.gates:
        if finger.device in sense_amp.IMAGES and finger.device not in ("M1", "M2"):
            assert (sense_amp.image(finger.device), finger.width, mirrored_box(box, axis)) in drawn, finger.device

    # Only the pair's vias to its own drain contacts and the latch nodes' one crossing are drawn otherwise.
    for net in ("DREF", "BREF", "OUT", "LREF"):
        image = {router.mirror(node) for node in router.paths[net]}
        partner = router.paths[sense_amp.image(net)]
        differ = image ^ partner
        if net == "DREF":
            assert all(node[0] in ("li", "met1") and node[2] in drawing.trunks["DREF"] + drawing.trunks["DRBL"]
                       for node in differ)
        elif net == "LREF":
            assert 0 < len(differ) <= 12 and all(node[0] != "li" for node in differ)
        else:
            assert not differ, net


def test_a_small_hole_in_one_net_is_filled_and_a_large_or_occupied_one_is_not():
    canvas = Canvas()
    for left, bottom, right, top in ((0, 0, 600, 140), (0, 340, 600, 480), (0, 0, 140, 480), (460, 0, 600, 480)):
        canvas.box("met1", left, bottom, right, top)
    for left, bottom, right, top in ((1000, 0, 2000, 140), (1000, 860, 2000, 1000), (1000, 0, 1140, 1000),
                                     (1860, 0, 2000, 1000)):
        canvas.box("met1", left, bottom, right, top)
    for left, bottom, right, top in ((3000, 0, 3600, 140), (3000, 340, 3600, 480), (3000, 0, 3140, 480),
                                     (3460, 0, 3600, 480)):
        canvas.box("met2", left, bottom, right, top)
    canvas.box("met2", 3290, 230, 3310, 250)
    sense_amp.fill_holes(canvas)
    holes = [polygon.holes() for layer in ("met1", "met2") for polygon in canvas.region(layer).each()]
    assert sorted(holes) == [0, 0, 1, 1]
