import shutil
from pathlib import Path

import numpy as np
import pytest

from stile_sizer import ROOT, capacitance, cli, kits, pelgrom, selection, size, tables

SKY130 = kits.kit("sky130")
TINY = tables.TINY
SMALL = tables.Grid((-0.1, 0.0, 0.1), (0.0, 0.6), (0.0, 0.3))


def tiny(device="nfet_01v8", corner="tt"):
    return tables.find(SKY130, device, corner, TINY)


@pytest.mark.parametrize("name, own", [("sky130", ["sf_hot"]), ("ihp-sg13g2", [])])
def test_full_grid_spans_every_terminal_voltage_a_cell_can_give(name, own):
    found = tables.corners(kits.kit(name))
    assert [corner.name for corner in found] == ["tt", "ss", "ff", "sf", "fs", "ff_hot", *own]
    for corner in found:
        grid = tables.full_grid(corner.vdd)
        top = corner.vdd + 0.1
        assert (grid.vgs[0], grid.vgs[-1]) == pytest.approx((-corner.vdd - 0.3, corner.vdd + 0.3))
        assert (grid.vds[0], grid.vds[-1]) == pytest.approx((0, top))
        assert (grid.vsb[0], grid.vsb[-1]) == pytest.approx((0, corner.vdd))
        near_zero = [value for value in grid.vgs if -0.2 <= value <= 0.2]
        assert max(np.diff(near_zero)) <= 0.01 + 1e-9
        assert max(np.diff(grid.vgs)) <= 0.05 + 1e-9


def test_tiny_tables_hold_the_test_cells_at_every_corner_and_match_the_deck_and_kit():
    planned = tables.plan(SKY130, TINY, "tiny", tables.tiny_sizes(SKY130))
    assert len(planned) == 7 * 4
    for job in planned:
        table = tables.load(job.target)
        assert table.key == job.key, f"{job.target} is stale; rerun the commands in tests/cases/tables/README.md"
        assert (table.grid.vgs[0], table.grid.vgs[-1]) == pytest.approx((-1.5, 1.5))
        assert (table.grid.vds[-1], table.grid.vsb[-1]) == pytest.approx((1.3, 1.2))
        for w, l in job.sizes:
            table.index(w, l)


def test_a_table_whose_key_differs_is_run_again(tmp_path):
    only = {"nfet_01v8": tables.tiny_sizes(SKY130)["nfet_01v8"]}
    job = tables.plan(SKY130, tmp_path, "tiny", only, ["tt"])[0]
    assert not tables.current(job)
    shutil.copytree(TINY / "sky130", tmp_path / "sky130")
    assert tables.current(job)
    table = tables.load(job.target)
    table.key = "0" * 64
    table.save(job.target)
    assert not tables.current(job)


def sweep_text(grid, sign=1, count=1, header=None, drop=0, voltage_error=0.0):
    names = header or ["v-sweep", *tables.vectors(count)]
    lines = [" ".join(names)]
    index = 0
    for vds in grid.vds:
        for vgs in grid.vgs:
            currents = [value for size in range(count) for value in (1e-12 * (index + 1), 0.0, -1e-12 * (index + 1))]
            row = [index, sign * vgs + voltage_error, sign * vds, -sign * 0.3, *currents]
            lines.append(" ".join(f"{value:.7e}" for value in row))
            index += 1
    return "\n".join(lines[:len(lines) - drop]) + "\n"


@pytest.mark.parametrize("sign", [1, -1])
def test_a_sweep_is_read_in_the_device_sense(tmp_path, sign):
    path = tmp_path / "vsb1.txt"
    path.write_text(sweep_text(SMALL, sign))
    currents, body = tables.read_sweep(path, SMALL, sign, 1)
    assert body == pytest.approx(0.3)
    assert currents.shape == (1, 3, 2, 3)
    assert currents[0, 0, 1, 2] == pytest.approx(sign * 6e-12)
    assert currents[0, 2, 1, 2] == pytest.approx(-sign * 6e-12)


@pytest.mark.parametrize("change, message", [
    ({"header": ["v-sweep", "v(g)", "v(d)", "v(b)", "i(vd0)", "i(vs0)", "i(vg0)"]}, "header"),
    ({"drop": 1}, "rows where the grid has"),
    ({"voltage_error": 2e-6}, "does not follow the grid"),
])
def test_a_sweep_that_does_not_match_its_deck_fails(tmp_path, change, message):
    path = tmp_path / "vsb1.txt"
    path.write_text(sweep_text(SMALL, **change))
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(path, SMALL, 1, 1)


def test_a_sweep_with_a_garbled_row_or_no_file_fails(tmp_path):
    path = tmp_path / "vsb1.txt"
    lines = sweep_text(SMALL).splitlines()
    path.write_text("\n".join([*lines[:3], lines[3].replace("e", "x", 1), *lines[4:]]) + "\n")
    with pytest.raises(tables.TableError, match="not a row of numbers"):
        tables.read_sweep(path, SMALL, 1, 1)
    path.write_text("\n".join([*lines[:3], " ".join(lines[3].split()[:-1]), *lines[4:]]) + "\n")
    with pytest.raises(tables.TableError, match="values where the header names"):
        tables.read_sweep(path, SMALL, 1, 1)
    with pytest.raises(tables.TableError, match="wrote no sweep"):
        tables.read_sweep(tmp_path / "missing.txt", SMALL, 1, 1)


def test_a_garbled_or_truncated_table_fails(tmp_path):
    source = tables.path_of(TINY, SKY130, "nfet_01v8", tables.corners(SKY130)[0])
    data = source.read_bytes()
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(data[:len(data) // 2])
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not a table" * 100)
    for path in (truncated, garbled):
        with pytest.raises(tables.TableError, match="not a readable table"):
            tables.load(path)
    with pytest.raises(tables.TableError, match="no table"):
        tables.load(tmp_path / "missing.npz")


def test_a_table_that_lacks_a_field_or_holds_a_nan_fails(tmp_path):
    fields = tiny().fields()
    without = {name: value for name, value in fields.items() if name != "source"}
    with pytest.raises(tables.TableError, match="lacks source"):
        tables.Table(without)
    drain = fields["drain"].astype(float)
    drain[0, 0, 3, 3] = np.nan
    with pytest.raises(tables.TableError, match="not a number"):
        tables.Table({**fields, "drain": drain})
    with pytest.raises(tables.TableError, match="shape"):
        tables.Table({**fields, "gate": fields["gate"][:, :, :-1]})


def test_an_unknown_kit_device_corner_or_size_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        tables.find(kits.kit("nokit"), "nfet_01v8", "tt", TINY)
    with pytest.raises(kits.KitError, match="unknown device"):
        tables.find(SKY130, "nfet_5v0", "tt", TINY)
    with pytest.raises(tables.TableError, match="no corner 'tt_hot'"):
        tables.find(SKY130, "nfet_01v8", "tt_hot", TINY)
    with pytest.raises(tables.TableError, match="W 0.5 um L 0.15 um is not a tabled size"):
        tiny().index(0.5, 0.15)
    with pytest.raises(tables.TableError, match="no test cells"):
        tables.tiny_sizes(kits.kit("ihp-sg13g2"))


def test_own_corners_follow_the_limits_and_may_not_reuse_a_name(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    monkeypatch.setitem(tables.LIMITS, "sky130", limits)
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    own = tmp_path / "cells" / "sky130" / "corners.toml"
    own.parent.mkdir(parents=True)
    own.write_text('[[corner]]\nname = "sf_hot"\nprocess = "sf"\nvdd = 1.2\ntemp = 85\n')
    assert [corner.name for corner in tables.corners(SKY130)] == ["tt", "sf_hot"]
    own.write_text('[[corner]]\nname = "tt"\nprocess = "sf"\nvdd = 1.2\ntemp = 85\n')
    with pytest.raises(tables.TableError, match="already use"):
        tables.corners(SKY130)
    own.write_text('[[corner]]\nname = "sf_hot"\nprocess = "sf"\n')
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.corners(SKY130)


def planned_sizes(tmp_path, only):
    return {job.device: job.sizes for job in tables.plan(SKY130, tmp_path, only=only, corner_names=["tt"])}


def test_the_bins_the_settings_allow_are_planned_and_others_only_with_every_bin(tmp_path):
    chosen = planned_sizes(tmp_path, selection.sizes(SKY130, echo=lambda line: None))
    assert (0.55, 0.5) in chosen["nfet_01v8"] and (0.55, 1.5) in chosen["pfet_01v8_lvt"]
    assert (1.0, 0.15) not in chosen["nfet_01v8"] and (7.0, 8.0) not in chosen["nfet_01v8"]
    every = planned_sizes(tmp_path, selection.sizes(SKY130, all_bins=True, echo=lambda line: None))
    assert {(1.0, 0.15), (7.0, 8.0)} <= set(every["nfet_01v8"])
    assert every == {device: SKY130.table_sizes(device) for device in SKY130.devices}


def test_a_size_used_only_by_a_case_is_planned(tmp_path):
    chosen = planned_sizes(tmp_path, selection.sizes(SKY130, echo=lambda line: None))
    assert (3.0, 0.15) in chosen["pfet_01v8"]
    assert {(0.42, 4.0), (1.0, 1.0)} <= set(chosen["pfet_01v8_lvt"])


def test_every_case_that_the_makefile_or_the_tests_name_is_tabled():
    texts = [(ROOT / "Makefile").read_text(), *(path.read_text() for path in (ROOT / "tests").glob("*.py"))]
    named = {path for path in (ROOT / "tests" / "cases").glob("*.sizes.json")
             if any(path.name in text for text in texts)}
    assert named and named <= {Path(sizes_file) for _, sizes_file in selection.used(SKY130) if sizes_file}


def test_a_kit_without_settings_holds_only_its_cells_and_cases(tmp_path):
    printed = []
    chosen = selection.sizes(SKY130, tmp_path / "none.toml", echo=printed.append)
    assert chosen == {device: sorted(sizes) for device, sizes in
                      tables.cell_sizes(SKY130, selection.used(SKY130)).items()}
    assert (0.55, 0.5) not in chosen["nfet_01v8"]
    assert len(printed) == 1 and "does not exist" in printed[0]


def test_a_kit_without_settings_cells_or_cases_selects_nothing_and_plans_no_deck(tmp_path):
    printed = []
    chosen = selection.sizes(kits.kit("ihp-sg13g2"), echo=printed.append)
    assert chosen == {}
    assert tables.plan(kits.kit("ihp-sg13g2"), tmp_path, only=chosen) == []
    assert len(printed) == 1 and "no size is selected" in printed[0]


def test_garbled_settings_fail_rather_than_keep_every_bin(tmp_path):
    path = tmp_path / "qsram9t.sizing.toml"
    path.write_text(size.settings_file(SKY130).read_text().replace("M1 = {w = 0.55, l = 0.5}", "M1 = {w = 0.55"))
    with pytest.raises(size.SizeError, match="not readable"):
        selection.sizes(SKY130, path)
    path.write_text(size.settings_file(SKY130).read_text().replace("M9 = {w = 0.55, l = 1.5}\n", ""))
    with pytest.raises(size.SizeError, match="must name exactly"):
        selection.sizes(SKY130, path)


@pytest.mark.parametrize("flags, every", [([], False), (["--all-bins"], True)])
def test_tables_and_pelgrom_take_the_selection_or_every_bin(tmp_path, monkeypatch, capsys, flags, every):
    taken = {}
    monkeypatch.setattr(tables, "build", lambda kit, **given: taken.setdefault("tables", given["only"]))
    monkeypatch.setattr(capacitance, "build", lambda kit, place, folder, only, *rest, **given:
                        taken.setdefault("capacitance", only))
    monkeypatch.setattr(pelgrom, "run", lambda kit, **given: taken.setdefault("pelgrom", given["sizes"]))
    assert cli.main(["tables", "--kit", "sky130", "--out", str(tmp_path), *flags]) == 0
    assert cli.main(["pelgrom", "--kit", "sky130", "--tables", str(tmp_path), *flags]) == 0
    expected = selection.sizes(SKY130, all_bins=every, echo=lambda line: None)
    assert taken == {"tables": expected, "capacitance": expected, "pelgrom": expected}
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in printed] == ["tables sky130", "pelgrom sky130"]
