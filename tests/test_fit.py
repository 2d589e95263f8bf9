import json
import math
import shutil

import numpy as np
import pytest

from stile_sizer import fit, kits, tables

SKY130 = kits.kit("sky130")
TINY = tables.TINY


def tiny(device="nfet_01v8", corner="tt"):
    return tables.find(SKY130, device, corner, TINY)


def test_the_law_at_a_table_point_worked_by_hand():
    table = tiny()
    index = table.index(0.42, 0.15)
    law = fit.load(table)[index]
    vgs, vds, vsb = 0.0, 0.9, 0.3

    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    threshold = law.vt0 + law.gamma * (math.sqrt(law.phi + vsb) - math.sqrt(law.phi))
    slope = 1 + (law.n0 - 1) * math.sqrt(law.phi) / math.sqrt(law.phi + vsb)
    by_hand = 1e-7 * 0.42 / 0.15 * (1 - math.exp(-vds / thermal)) * math.exp((vgs - threshold + law.eta * vds)
                                                                                / (slope * thermal))
    assert math.exp(fit.law(law, vgs, vds, vsb, 27)) == pytest.approx(by_hand, rel=1e-6)

    point = (table.grid.vsb.index(vsb), table.grid.vds.index(vds), table.grid.vgs.index(vgs))
    assert fit.region(table, index)[point]
    simulated = fit.channel(table)[index][point]
    assert abs(math.log10(by_hand / simulated)) <= law.worst_decades
    assert 1e-15 < simulated < 1e-13


def fake(worst, w=0.42, l=0.15):
    return fit.Fit(w, l, 1e-7, 0.5, 0.4, 0.8, 1.4, 0.05, worst, (0.0, 1.2, 0.0), 100, True)


def test_the_worst_fit_is_picked_in_either_order():
    low, high = fake(0.1, l=4.0), fake(0.3, l=0.35)
    assert fit.worst_fit([low, high]) is high
    assert fit.worst_fit([high, low]) is high


def test_a_fit_just_past_its_bound_is_named_and_one_just_inside_is_not():
    table = tiny("pfet_01v8_lvt")
    fits = fit.load(table)
    worst = fit.worst_fit(fits)
    assert fit.over_bound(table, fits, worst.worst_decades * 1.0001) == []
    named = fit.over_bound(table, fits, worst.worst_decades * 0.9999)
    assert len(named) == 1
    assert named[0].startswith(f"sky130 pfet_01v8_lvt tt: W {worst.w:g} L {worst.l:g} um")


def test_a_fit_over_its_bound_fails_the_command(tmp_path):
    shutil.copytree(TINY / "sky130", tmp_path / "sky130")
    with pytest.raises(fit.FitError) as failure:
        fit.run(SKY130, folder=tmp_path, jobs=2, bound=0.01, echo=lambda line: None)
    assert "sky130 nfet_01v8 tt: W 0.42 L 0.15 um fits to" in str(failure.value)
    assert "sky130 pfet_01v8_lvt ff_hot: W 0.42 L 4 um" in str(failure.value)


def synthetic(channel, parasitic, kit="sky130"):
    grid = tables.Grid((-0.1, 0.0, 0.1), (0.0, 0.5), (0.0, 0.6))
    source = np.empty((1, 2, 2, 3))
    source[:, :, 0, :] = parasitic
    source[:, :, 1, :] = parasitic - channel
    zero = np.zeros_like(source)
    return tables.Table({"format": np.array(tables.FORMAT), "kit": np.array(kit), "device": np.array("nfet_01v8"),
                         "corner": np.array("tt"), "process": np.array("tt"), "temp": np.array(27.0),
                         "vdd": np.array(1.2), "key": np.array(""), "options": np.array(""),
                         "generator": np.array("test"), "w": np.array([0.42]), "l": np.array([0.15]),
                         "vgs": np.array(grid.vgs), "vds": np.array(grid.vds), "vsb": np.array(grid.vsb),
                         "drain": zero - source, "gate": zero, "source": source})


def test_the_channel_is_the_source_current_less_its_value_at_zero_drain_bias():
    table = synthetic(3e-14, 1e-14)
    assert fit.channel(table)[0, :, 1, :] == pytest.approx(np.full((2, 3), 3e-14))
    assert np.all(fit.channel(table)[0, :, 0, :] == 0)


@pytest.mark.parametrize("channel, parasitic, kept", [
    (1.01e-17, 0.0, True), (0.99e-17, 0.0, False),
    (1.01e-13, 1e-12, True), (0.99e-13, 1e-12, False),
])
def test_the_floor_and_the_parasitic_share_bound_the_trusted_points(channel, parasitic, kept):
    assert bool(fit.reliable(synthetic(channel, parasitic))[0, 0, 1, 1]) is kept


def test_the_sg13g2_floor_is_its_own_and_an_unknown_kit_has_none():
    assert bool(fit.reliable(synthetic(1.01e-14, 0.0, "ihp-sg13g2"))[0, 0, 1, 1])
    assert not fit.reliable(synthetic(0.99e-14, 0.0, "ihp-sg13g2"))[0, 0, 1, 1]
    with pytest.raises(fit.FitError, match="no current floor"):
        fit.reliable(synthetic(1e-12, 0.0, "nokit"))


def test_the_threshold_is_found_and_a_curve_that_starts_above_it_fails():
    table = tiny()
    index = table.index(0.42, 0.15)
    found = fit.threshold(table, index)
    assert found[0] == pytest.approx(0.64, abs=0.1)
    assert np.all(np.diff(found) > 0)
    table.currents["source"][:, :, 1:, :] -= 1.0
    with pytest.raises(fit.FitError, match="already at Vgs -1.5 V"):
        fit.threshold(table, index)


def test_a_stale_garbled_or_missing_fit_fails(tmp_path):
    shutil.copytree(TINY / "sky130", tmp_path / "sky130")
    table = tables.find(SKY130, "nfet_01v8", "tt", tmp_path)
    path = fit.fit_path(table.path)
    data = json.loads(path.read_text())
    path.write_text(json.dumps({**data, "table_key": "0" * 64}))
    with pytest.raises(fit.FitError, match="fitted to another table"):
        fit.load(table)
    path.write_text(json.dumps(data)[:200])
    with pytest.raises(fit.FitError, match="not a fit file"):
        fit.load(table)
    path.unlink()
    with pytest.raises(fit.FitError, match="no fit"):
        fit.load(table)
