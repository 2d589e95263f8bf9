import json

import pytest

from stile_sizer import capacitance, cycle, kits, tables

SKY130 = kits.kit("sky130")


def test_the_tiny_capacitances_of_the_minimum_nfet():
    values = capacitance.load(SKY130, "nfet_01v8", cycle.corner(SKY130), tables.TINY).of(0.42, 0.15)

    # By hand, 8.5 fF/um2 of thin oxide over 0.063 um2 and overlaps of 0.24 fF/um on each side give 0.74 fF
    # on and 0.2 fF off, a mean near 0.45 fF over the three gate levels.
    assert 0.25e-15 < values["gate"] < 0.7e-15
    assert 0.1e-15 < values["drain"] < 0.5e-15
    assert values["source"] == values["drain"]


def test_a_size_that_was_not_measured_fails():
    measured = capacitance.load(SKY130, "nfet_01v8", cycle.corner(SKY130), tables.TINY)
    with pytest.raises(capacitance.CapacitanceError, match="not among the measured sizes"):
        measured.of(7.0, 8.0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("gate"), "not a capacitance file"),
    (lambda data: data.update(gate=data["gate"][:-1]), "do not match"),
    (lambda data: data.update(drain=[-value for value in data["drain"]]), "not positive"),
    (lambda data: data.update(format=2), "format 2"),
])
def test_a_garbled_capacitance_file_fails(tmp_path, change, message):
    path = capacitance.path_of(tables.TINY, SKY130, "nfet_01v8", cycle.corner(SKY130))
    data = json.loads(path.read_text())
    change(data)
    garbled = tmp_path / "garbled.caps.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(capacitance.CapacitanceError, match=message):
        capacitance.Capacitances(garbled)
    garbled.write_text(path.read_text()[:40])
    with pytest.raises(capacitance.CapacitanceError, match="not a capacitance file"):
        capacitance.Capacitances(garbled)


def test_the_deck_drives_the_gate_and_then_the_drain_at_each_point():
    body = capacitance.deck_body(SKY130, "pfet_01v8", [(0.42, 0.15)], 0.8)
    points = capacitance.points()
    assert body.count("ac lin 1 1e+06 1e+06") == 2 * len(points)
    assert body.count("alter vg acmag=1") == len(points) and body.count("alter vd acmag=1") == len(points)
    assert "alter vg dc=-0.8" in body and "alter vd dc=-0.8" in body
    assert "let gate_0_0 = imag(i(vg0))" in body and "let drain_0_0 = imag(i(vd0))" in body
