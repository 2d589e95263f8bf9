import json
from pathlib import Path

import pytest

from stile_sizer import devices, kits, netlists, sizes, tables

SKY130 = kits.kit("sky130")
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def sky130():
    return kits.kit("sky130")


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")


def test_missing_kit_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="sky130.lib.spice"):
        kits.kit("sky130")


def test_objects_of_one_kit_are_equal_and_share_the_caches():
    first, second = kits.kit("sky130"), kits.kit("sky130")
    assert first is not second
    assert first == second and hash(first) == hash(second)
    assert first != kits.kit("ihp-sg13g2") and first != "sky130"
    folder = str(tables.TINY)
    assert devices.table_of(first, "nfet_01v8", "tt", folder) is devices.table_of(second, "nfet_01v8", "tt", folder)


def test_unknown_device_fails(sky130):
    with pytest.raises(kits.KitError, match="nfet_99v9"):
        sky130.model("nfet_99v9")
    with pytest.raises(kits.KitError, match="sky130_fd_pr__nfet_99v9"):
        sky130.device_of("sky130_fd_pr__nfet_99v9")
    with pytest.raises(kits.KitError, match="nfet_99v9"):
        sky130.check_size("nfet_99v9", 0.42, 0.15)


def test_model_names(sky130):
    assert sky130.devices == ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
    assert sky130.model("pfet_01v8_lvt") == "sky130_fd_pr__pfet_01v8_lvt"
    assert sky130.device_of("sky130_fd_pr__nfet_01v8") == "nfet_01v8"
    assert sky130.device_of("nfet_01v8") == "nfet_01v8"


def test_bins_are_read_from_the_kit(sky130):
    # nshort_model.48 in continuous/models_fet.spice
    assert kits.Bin(0.15, 0.18, 0.42, 0.55) in sky130.bins("nfet_01v8")
    assert len(sky130.bins("nfet_01v8")) == 48
    assert min(size_bin.lmin for size_bin in sky130.bins("pfet_01v8_lvt")) == pytest.approx(0.35)
    assert kits.kit("ihp-sg13g2").bins("sg13_lv_nmos") == [kits.Bin(0.13, 10.0, 0.15, 10.0)]


def test_size_outside_every_bin_fails(sky130):
    with pytest.raises(kits.KitError, match=r"qsram9t\.M7.*nfet_01v8_lvt.*W 0\.36"):
        sky130.check_size("nfet_01v8_lvt", 0.36, 0.15, where="qsram9t.M7")
    with pytest.raises(kits.KitError, match="pfet_01v8_lvt"):
        sky130.check_size("pfet_01v8_lvt", 0.42, 0.345)


def test_size_just_inside_passes(sky130):
    assert sky130.check_size("nfet_01v8_lvt", 0.42, 0.15) == kits.Bin(0.15, 0.18, 0.42, 1.0)
    assert sky130.check_size("pfet_01v8_lvt", 0.42, 0.35) == kits.Bin(0.35, 0.5, 0.42, 0.55)


def test_bin_edges_follow_the_kit(sky130):
    assert sky130.bin_of("nfet_01v8", 0.42, 0.18).lmin == pytest.approx(0.18)
    assert sky130.bin_of("nfet_01v8", 0.545, 0.175) == kits.Bin(0.15, 0.18, 0.42, 0.55)
    assert sky130.bin_of("nfet_01v8", 0.55, 0.15).wmin == pytest.approx(0.55)


def test_corners(sky130):
    sg13g2 = kits.kit("ihp-sg13g2")
    assert sky130.sections("tt") == "tt"
    assert sky130.sections("sf", mismatch=True) == "sf_mm"
    assert sg13g2.sections("ff") == "mos_ff"
    assert sg13g2.sections("tt", mismatch=True) == "mos_tt_mismatch"
    assert sky130.model_lines("ss")[0].endswith("sky130.lib.spice ss")
    with pytest.raises(kits.KitError, match="sky130.*xx"):
        sky130.sections("xx")


def test_spiceinit_lines(sky130):
    assert sky130.spiceinit_lines() == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
    lines = kits.kit("ihp-sg13g2").spiceinit_lines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") and "psp103.osdi" in line for line in lines)


@pytest.mark.parametrize("cell", netlists.CELLS)
def test_committed_sizes_fit_the_bins(cell):
    assert netlists.devices(netlists.render(SKY130, cell))


def test_garbled_sizes_file_fails(tmp_path):
    text = (CASES / "qsram9t_sky130.sizes.json").read_text()
    garbled = tmp_path / "qsram9t.sizes.json"
    garbled.write_text(text.replace('"w": 0.42', '"w": 0.4#2', 1))
    with pytest.raises(sizes.SizesError, match="not a sizes file"):
        sizes.load(SKY130, "qsram9t", garbled)


def test_truncated_sizes_file_fails(tmp_path):
    text = (CASES / "qsram9t_sky130.sizes.json").read_text()
    truncated = tmp_path / "qsram9t.sizes.json"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(sizes.SizesError, match="not a sizes file"):
        sizes.load(SKY130, "qsram9t", truncated)


def test_netlist_with_a_size_outside_every_bin_fails(tmp_path):
    text = (CASES / "qsram9t_sky130.sizes.json").read_text()
    data = json.loads(text)
    data["devices"]["M7"]["w"] = 0.36
    unbinned = tmp_path / "qsram9t.sizes.json"
    unbinned.write_text(json.dumps(data))
    with pytest.raises(kits.KitError, match=r"qsram9t\.M7.*nfet_01v8_lvt"):
        netlists.render(SKY130, "qsram9t", unbinned)


RATIO_HELD = CASES / "qsram9t_ratio_held.sizes.json"
EIGHT = tuple(f"M{number}" for number in range(1, 9))


def distinct_sizes():
    """The ratio-held case with M1 to M8 each given a size of its own."""
    devices = json.loads(RATIO_HELD.read_text())["devices"]
    for number, name in enumerate(EIGHT, 1):
        devices[name] = {"w": round(0.42 + 0.02 * number, 3), "l": round(0.15 + 0.01 * number, 3)}
    return devices


def sizes_in(text):
    return {name: (w, l) for name, (*_, w, l) in netlists.devices(text).items()}


def with_devices(tmp_path, devices):
    data = json.loads(RATIO_HELD.read_text()) | {"devices": devices}
    path = tmp_path / "qsram9t.sizes.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("source", ["ratio_held", "distinct_file", "distinct_dict"])
def test_same_size_netlist_takes_m1_to_m8_of_qsram9t(tmp_path, source):
    given = {"ratio_held": RATIO_HELD, "distinct_file": with_devices(tmp_path, distinct_sizes()),
             "distinct_dict": distinct_sizes()}[source]
    nine = netlists.devices(netlists.render(SKY130, "qsram9t", given))
    same = netlists.devices(netlists.render(SKY130, "sram8t_same", given))
    eight = netlists.devices(netlists.render(SKY130, "sram8t"))
    assert sorted(same) == list(EIGHT)
    assert {name: device[5:] for name, device in same.items()} == {name: nine[name][5:] for name in EIGHT}
    assert {name: device[:5] for name, device in same.items()} == {name: device[:5] for name, device in eight.items()}


def test_same_size_netlist_follows_the_committed_qsram9t_sizes():
    nine = sizes_in(netlists.render(SKY130, "qsram9t"))
    assert sizes_in(netlists.render(SKY130, "sram8t_same")) == {name: nine[name] for name in EIGHT}


def test_same_size_netlist_without_m8_fails(tmp_path):
    devices = json.loads(RATIO_HELD.read_text())["devices"]
    del devices["M8"]
    with pytest.raises(sizes.SizesError, match="lacks M8, which sram8t_same takes from qsram9t"):
        netlists.render(SKY130, "sram8t_same", with_devices(tmp_path, devices))
    with pytest.raises(sizes.SizesError, match="lacks M8, which sram8t_same takes from qsram9t"):
        sizes.load(SKY130, "sram8t_same", devices)


def test_same_size_cell_refuses_a_sizes_file_of_another_cell():
    with pytest.raises(sizes.SizesError, match="than qsram9t on sky130"):
        sizes.load(SKY130, "sram8t_same", sizes.path(SKY130, "sram8t"))


@pytest.mark.parametrize("cell", ["qsram9t", "sram8t_same"])
@pytest.mark.parametrize("garbled, message", [
    ({"w": -0.42, "l": 0.15}, r"M3\.w = -0\.42 is not a positive length"),
    ({"w": 0.42, "l": 0.15, "m": 2}, "M3 needs w and l, and nothing else"),
    ({"w": 0.42}, "M3 needs w and l, and nothing else"),
    ({"w": 0.42, "l": float("nan")}, r"M3\.l = nan is not a positive length"),
    ({"w": True, "l": 0.15}, r"M3\.w = True is not a positive length"),
])
def test_garbled_sizes_dict_fails(cell, garbled, message):
    devices = json.loads(RATIO_HELD.read_text())["devices"] | {"M3": garbled}
    with pytest.raises(sizes.SizesError, match=f"the sizes given for qsram9t: {message}"):
        sizes.load(SKY130, cell, devices)


def test_empty_sizes_dict_fails():
    with pytest.raises(sizes.SizesError, match="has no devices"):
        sizes.load(SKY130, "sram8t_same", {})
