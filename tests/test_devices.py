import concurrent.futures
import shutil

import numpy as np
import pytest

from stile_sizer import devices, fit, kits, spice, tables

SKY130 = kits.kit("sky130")
TINY = tables.TINY


def query(device, w, l, corner, vgs, vds, vsb, terminal="drain", folder=TINY):
    return devices.current(SKY130, device, w, l, corner, vgs, vds, vsb, terminal, folder=folder)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs", "ff_hot"])
def test_the_hold_states_and_a_mismatch_room_lie_inside_the_tiny_table(corner):
    node = np.linspace(0.6, 1.2, 13)
    for shift in (-0.1, 0.0, 0.1):
        access = query("nfet_01v8", 0.42, 0.15, corner, -node + shift, 1.2 - node, node)
        pull_down = query("nfet_01v8", 0.42, 0.15, corner, node + shift, 0.0 * node, 0.0 * node)
        header = query("pfet_01v8_lvt", 0.42, 4.0, corner, shift + 0.0 * node, 1.2 - node, 0.0 * node)
        pull_up = query("pfet_01v8", 0.42, 0.15, corner, shift + 0.0 * node, node, 1.2 - node)
        for found in (access, pull_down, header, pull_up):
            assert found.shape == node.shape and np.all(np.isfinite(found))


@pytest.mark.parametrize("point, axis", [((1.51, 0.6, 0.0), "Vgs 1.51"), ((-1.51, 0.6, 0.0), "Vgs -1.51"),
                                         ((0.0, -0.01, 0.0), "Vds -0.01"), ((0.0, 1.31, 0.0), "Vds 1.31"),
                                         ((0.0, 0.6, 1.21), "Vsb 1.21")])
def test_a_point_outside_the_table_raises(point, axis):
    with pytest.raises(devices.OutsideError, match=axis):
        query("nfet_01v8", 0.42, 0.15, "tt", *point)


def test_the_table_edges_themselves_are_inside():
    assert query("nfet_01v8", 0.42, 0.15, "tt", 1.4, 1.3, 0.0) > 1e-5
    assert query("nfet_01v8", 0.42, 0.15, "tt", -1.4, 0.0, 1.2) >= 0


def test_the_query_returns_the_table_at_its_grid_points():
    table = tables.find(SKY130, "nfet_01v8", "sf", TINY)
    index = table.index(0.42, 0.15)
    for vgs, vds, vsb in ((0.0, 1.3, 0.0), (0.1, 0.3, 0.6), (1.0, 0.6, 0.3)):
        point = (index, table.grid.vsb.index(vsb), table.grid.vds.index(vds), table.grid.vgs.index(vgs))
        for terminal in tables.TERMINALS:
            expected = table.currents[terminal][point]
            assert query("nfet_01v8", 0.42, 0.15, "sf", vgs, vds, vsb, terminal) == \
                pytest.approx(expected, rel=1e-5, abs=1e-22)


def test_a_p_channel_device_is_queried_in_its_own_sense():
    on = query("pfet_01v8", 0.42, 0.15, "tt", 1.2, 1.2, 0.0)
    assert on > 1e-6
    assert query("pfet_01v8", 0.42, 0.15, "tt", 1.2, 1.2, 0.0, "source") == pytest.approx(-on, rel=1e-3)
    assert query("pfet_01v8", 0.42, 0.15, "tt", 0.0, 1.2, 0.0) < 1e-9


def test_an_unknown_kit_device_size_or_terminal_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        devices.current(kits.kit("nokit"), "nfet_01v8", 0.42, 0.15, "tt", 0, 1.2, 0)
    with pytest.raises(kits.KitError, match="unknown device"):
        query("nfet_01v8_hvt", 0.42, 0.15, "tt", 0, 1.2, 0)
    with pytest.raises(tables.TableError, match="not a tabled size"):
        query("nfet_01v8", 1.0, 0.15, "tt", 0, 1.2, 0)
    with pytest.raises(ValueError, match="unknown terminal"):
        query("nfet_01v8", 0.42, 0.15, "tt", 0, 1.2, 0, "body")


def operating_point(device, w, l, corner, vgs, vds, vsb, folder):
    sign = -1 if SKY130.is_p_channel(device) else 1
    body = "\n".join([
        f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}", f"vb b 0 {-sign * vsb:g}", "vs 0 s 0",
        "vsense d dd 0", SKY130.instance("m1", ["dd", "g", "s", "b"], device, w, l),
        ".control", "op", f"let drain = {sign} * i(vsense)", "print drain", ".endc", ""])
    found = [item for item in tables.corners(SKY130) if item.name == corner][0]
    return spice.run(body, SKY130, found.process, found.temp, folder, wanted=["drain"])["drain"]


def test_the_full_table_agrees_with_a_second_simulation_off_its_grid(tmp_path):
    tables.build(SKY130, folder=tmp_path / "tables", only={"nfet_01v8": [(0.42, 0.15)]}, jobs=1,
                 runs=tmp_path / "runs", corner_names=["tt"], echo=lambda line: None)
    fit.fit_file(tables.path_of(tmp_path / "tables", SKY130, "nfet_01v8", tables.corners(SKY130)[0]))
    for number, point in enumerate([(0.055, 0.65, 0.3), (0.975, 0.45, 0.3)]):
        second = operating_point("nfet_01v8", 0.42, 0.15, "tt", *point, tmp_path / f"op{number}")
        found = query("nfet_01v8", 0.42, 0.15, "tt", *point, folder=tmp_path / "tables")
        assert found == pytest.approx(second, rel=0.02), f"at Vgs, Vds, Vsb {point}: table {found:.5g} A, " \
                                                         f"operating point {second:.5g} A"


@pytest.mark.parametrize("device, w, l", [("nfet_01v8", 0.42, 0.15), ("pfet_01v8_lvt", 0.42, 0.35)])
def test_the_slopes_are_those_of_the_currents_themselves(device, w, l):
    found = devices.device(SKY130, device, w, l, "tt", str(TINY))
    generator = np.random.default_rng(7)
    vgs, vds, vsb = generator.uniform(-1.2, 1.2, 200), generator.uniform(0.0, 1.2, 200), generator.uniform(0, 1, 200)
    vds[:3] = 0.0
    layers = np.full(200, found.layer)
    _, slopes = found.pool.terminals(layers, vgs, vds, vsb, 0.0, slopes=True)
    step = 1e-7
    for axis in range(3):
        shifted = [np.array(value) for value in (vgs, vds, vsb)]
        up, down = [value.copy() for value in shifted], [value.copy() for value in shifted]
        up[axis] += step
        down[axis] = np.maximum(down[axis] - step, 0.0) if axis == 1 else down[axis] - step
        width = up[axis] - down[axis]
        differences = (np.array(found.pool.terminals(layers, *up)) - np.array(found.pool.terminals(layers, *down)))
        expected = differences / width
        assert np.all(np.abs(slopes[:, axis] - expected) <= 1e-3 * np.abs(expected) + 1e-22), axis


def test_devices_made_in_threads_keep_their_own_layers(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TINY, folder)
    corners = [corner.name for corner in tables.corners(SKY130)]
    work = [(device, w, l, corner) for device, sizes in tables.tiny_sizes(SKY130).items() for w, l in sizes
            for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        found = list(pool.map(lambda item: devices.current(SKY130, *item, 0.1, 0.9, 0.2, folder=folder), work))
    for item, current in zip(work, found):
        assert current == devices.current(SKY130, *item, 0.1, 0.9, 0.2, folder=TINY), item
