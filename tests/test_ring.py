import random

import klayout.db as db
import pytest

from stile_sizer.layout import ring as ring_module
from stile_sizer.layout.ring import RingError, check, report
from stile_sizer.layout.rules_sky130 import LABELS, LAYERS

# fingers from the bottom of the strip, in nm
FINGERS = ("", "RBL", "REF", "REF", "RBL", "")
PITCH = 500
HOLE = (-1400, -600, 2600, 3600)
WIDTH = 300


def centre(index):
    return 250 + index * PITCH


class Drawing:
    """One top cell drawn in nm."""

    def __init__(self, name="sense_amp"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.region(layer, db.Box(left, bottom, right, top))

    def region(self, layer, shapes):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shapes)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[metal])).insert(db.Text(text, x, y))

    def write(self, path):
        self.layout.write(str(path))
        return path


def pair(drawing, fingers=FINGERS, labels=("RBL", "REF"), ref_on_met2=False):
    drawing.box("diff", 0, 0, 1000, len(fingers) * PITCH)
    for index, net in enumerate(fingers):
        y = centre(index)
        if net == "RBL":
            drawing.box("poly", -1000, y - 75, 1200, y + 75)
            drawing.box("poly", -1000, y - 150, -700, y + 150)
            drawing.box("licon", -935, y - 85, -765, y + 85)
        elif net == "REF":
            drawing.box("poly", -200, y - 75, 2200, y + 75)
            drawing.box("poly", 1900, y - 150, 2200, y + 150)
            drawing.box("licon", 1965, y - 85, 2135, y + 85)
            drawing.box("li", 1900, y - 150, 2200, y + 150)
            drawing.box("mcon", 1965, y - 85, 2135, y + 85)
        else:
            drawing.box("poly", -200, y - 75, 1200, y + 75)

    # strips join the fingers of each net
    drawing.box("li", -1000, 600, -700, 2400)
    if "RBL" in labels:
        drawing.label("li", "RBL", -850, 1500)
    if ref_on_met2:
        drawing.box("met1", 1900, 1100, 2200, 1900)
        drawing.box("via", 1975, 1425, 2125, 1575)
        drawing.box("met2", 1900, 1350, 2200, 1650)
        if "REF" in labels:
            drawing.label("met2", "REF", 2050, 1500)
    else:
        drawing.box("li", 1900, 1100, 2200, 1900)
        if "REF" in labels:
            drawing.label("li", "REF", 2050, 1500)
    return drawing


def ring(drawing, hole=HOLE, gaps=(), implant="psdm", well=False):
    inner = db.Box(*hole)
    outer = inner.enlarged(WIDTH)
    tap = db.Region(outer) - db.Region(inner)
    for gap in gaps:
        tap -= db.Region(db.Box(*gap))
    drawing.region("tap", tap)
    drawing.region(implant, db.Region(outer.enlarged(125)) - db.Region(inner.enlarged(-125)))
    if well:
        drawing.region("nwell", db.Region(outer.enlarged(400)))
    return drawing


def test_closed_ring_passes(tmp_path):
    found = check(ring(pair(Drawing())).write(tmp_path / "sense_amp.gds"))
    assert found.box == pytest.approx((-1.7, -0.9, 2.9, 3.9))
    assert (found.pair_gates, found.dummy_gates) == (4, 2)
    assert report(found) == ("sense_amp: a closed tap ring at (-1.700, -0.900; 2.900, 3.900) encloses "
                             "4 pair gates and 2 dummy gates")


def test_net_is_traced_from_a_met2_label(tmp_path):
    found = check(ring(pair(Drawing(), ref_on_met2=True)).write(tmp_path / "sense_amp.gds"))
    assert (found.pair_gates, found.dummy_gates) == (4, 2)


def test_ring_with_a_gap_is_open(tmp_path):
    path = ring(pair(Drawing()), gaps=[(2600, 1400, 2900, 1600)]).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"ring around the input pair is open at \(2\.600, 1\.400; 2\.900, 1\.600\)"):
        check(path)


def test_stepped_gap_narrower_than_the_grid_is_reported_whole(tmp_path):
    # off grid, 3 nm wide over the inner half of the bar and 9 nm over the outer half
    gaps = [(2600, 1400, 2750, 1403), (2750, 1400, 2900, 1409)]
    path = ring(pair(Drawing()), gaps=gaps).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"ring around the input pair is open at \(2\.600, 1\.400; 2\.900, 1\.409\)$"):
        check(path)


def test_closed_ring_beside_an_open_one_does_not_hide_the_gap(tmp_path):
    drawing = ring(pair(Drawing()), gaps=[(2600, 1400, 2900, 1600)])
    path = ring(drawing, hole=(3800, 1300, 4700, 2200)).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"ring around the input pair is open at \(2\.600, 1\.400; 2\.900, 1\.600\)$"):
        check(path)


def test_missing_ring_fails(tmp_path):
    with pytest.raises(RingError, match="no tap ring around the input pair, no substrate tap lies within 5 um"):
        check(pair(Drawing()).write(tmp_path / "sense_amp.gds"))


def test_ring_that_leaves_a_dummy_outside_names_it(tmp_path):
    path = ring(pair(Drawing()), hole=(-1400, -600, 2600, 2350)).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"^dummy gate at \(0\.500, 2\.750\) lies outside the tap ring at "
                                        r"\(-1\.700, -0\.900; 2\.900, 2\.650\)$"):
        check(path)


def test_ring_that_leaves_a_pair_gate_outside_names_it(tmp_path):
    path = ring(pair(Drawing()), hole=(-1400, -600, 2600, 1850)).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"^gate of RBL at \(0\.500, 2\.250\) lies outside .*, with 1 more gate not"):
        check(path)


def test_gate_that_touches_the_ring_is_not_enclosed(tmp_path):
    path = ring(pair(Drawing()), hole=(-1400, -600, 2600, 2400)).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"^dummy gate at \(0\.500, 2\.750\) touches the tap ring"):
        check(path)


def test_shorted_pair_fails(tmp_path):
    drawing = ring(pair(Drawing()))
    drawing.box("li", -1000, 1850, 2200, 1900)
    with pytest.raises(RingError, match=r"RBL and REF are one net in sense_amp, both reach the li at"):
        check(drawing.write(tmp_path / "sense_amp.gds"))


@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
def test_tap_inside_an_nwell_is_no_substrate_ring(tmp_path, implant):
    path = ring(pair(Drawing()), implant=implant, well=True).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match=r"no tap ring .* the tap at \(-1\.700, -0\.900; 2\.900, 3\.900\) is not "):
        check(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RingError, match="no GDS file at"):
        check(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sense_amp.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(RingError, match="is not a GDS file"):
        check(path)


def test_truncated_file_fails(tmp_path):
    path = ring(pair(Drawing())).write(tmp_path / "sense_amp.gds")
    path.write_bytes(path.read_bytes()[:300] + random.Random(7).randbytes(300))
    with pytest.raises(RingError, match="is not a readable GDS file"):
        check(path)


def test_file_without_the_top_cell_fails(tmp_path):
    with pytest.raises(RingError, match="has no cell sense_amp, its top cells are other"):
        check(ring(pair(Drawing("other"))).write(tmp_path / "other.gds"))


def test_missing_ref_label_fails(tmp_path):
    with pytest.raises(RingError, match="no REF label in sense_amp"):
        check(ring(pair(Drawing(), labels=("RBL",))).write(tmp_path / "sense_amp.gds"))


def test_net_without_poly_fails(tmp_path):
    drawing = ring(pair(Drawing(), labels=("REF",)))
    drawing.box("li", -3000, 0, -2800, 200)
    drawing.label("li", "RBL", -2900, 100)
    with pytest.raises(RingError, match=r"the net RBL reaches no poly from its label at \(-2\.900, 0\.100\)"):
        check(drawing.write(tmp_path / "sense_amp.gds"))


def test_single_dummy_fails(tmp_path):
    path = ring(pair(Drawing(), fingers=FINGERS[:-1])).write(tmp_path / "sense_amp.gds")
    with pytest.raises(RingError, match="the pair has 1 dummy gate, two are needed"):
        check(path)


def load_capacitor(drawing):
    """A REF gate on a diffusion of its own outside the ring, as the reference line's load capacitor."""
    drawing.box("diff", 3500, 1000, 4500, 2000)
    drawing.box("poly", 2100, 1425, 4700, 1575)
    return drawing


def test_ref_gate_off_the_pair_diffusion_is_not_a_pair_gate(tmp_path):
    found = check(ring(load_capacitor(pair(Drawing()))).write(tmp_path / "sense_amp.gds"))
    assert (found.pair_gates, found.dummy_gates) == (4, 2)


def test_pair_split_over_two_diffusions_fails(tmp_path):
    drawing = pair(Drawing(), fingers=("", "RBL", "", "", "RBL", ""))
    drawing.box("diff", 3500, 1000, 4500, 2000)
    drawing.box("poly", 1900, 1425, 4700, 1575)
    drawing.box("poly", 1900, 1350, 2200, 1650)
    drawing.box("licon", 1965, 1415, 2135, 1585)
    with pytest.raises(RingError, match="no diffusion of sense_amp carries both an RBL and a REF gate"):
        check(ring(drawing).write(tmp_path / "sense_amp.gds"))


class Endless:
    """A met2 layer that shows one more shape each time it is searched."""

    def __init__(self, region):
        self.region = region
        self.extra = db.Region()

    def count(self):
        return self.region.count()

    def interacting(self, other):
        return self.region.interacting(other)

    def overlapping(self, other):
        left = 10000 + 1000 * self.extra.count()
        self.extra.insert(db.Box(left, 0, left + 500, 500))
        return self.region + self.extra


def test_trace_that_never_settles_fails(tmp_path, monkeypatch):
    path = ring(pair(Drawing(), ref_on_met2=True)).write(tmp_path / "sense_amp.gds")
    plain = ring_module.drawn
    layers = {}

    def drawn(layout, top, name):
        layers[name] = plain(layout, top, name)
        return Endless(layers[name]) if name == "met2" else layers[name]

    monkeypatch.setattr(ring_module, "drawn", drawn)
    with pytest.raises(RingError, match=r"^the net RBL still reaches new shapes after \d+ passes") as failure:
        check(path)
    shapes = sum(layers[name].count() for name in ("met2", "met1", "li", "poly"))
    assert f"after {shapes + 1} passes" in str(failure.value)
