import json

import numpy as np
import pytest

from stile_sizer import ROOT, cycle, kits, sizes, tables

SKY130 = kits.kit("sky130")
DESIGN = cycle.Design(vdd=0.8, process="ss", temp=27.0, start_ns=0.2, edge_ns=0.1, write_pulse_ns=2.0, ramp_us=10.0)


def test_the_committed_cycle_design():
    design = cycle.design(SKY130)
    assert (design.vdd, design.process, design.temp) == (0.8, "ss", 27.0)
    assert all(value > 0 for value in design[3:])


def test_an_unknown_kit_has_no_cycle_design():
    with pytest.raises(kits.KitError, match="nokit"):
        cycle.design(kits.kit("nokit"))


CYCLE_TEXT = """vdd = 0.8
process = "ss"
temp = 27
start_ns = 0.2
edge_ns = 0.1
write_pulse_ns = 2.0
ramp_us = 10.0
"""


@pytest.mark.parametrize("fault, message", [
    (("ramp_us = 10.0\n", ""), "lacks ramp_us"),
    (("vdd = 0.8", "vdd = \"0.8\""), "vdd = '0.8' is not a number"),
    (("temp = 27", "temp = true"), "temp = True is not a number"),
    (("temp = 27", "temp = nan"), "temp = nan is not a number"),
    (("process = \"ss\"", "process = \"slow\""), "process = 'slow' is none of"),
    (("edge_ns = 0.1", "edge_ns = 0"), "edge_ns = 0 is not positive"),
    (("write_pulse_ns = 2.0", "write_pulse_ns = 0.1"), "leaves WWL no time at VDD"),
    (("ramp_us = 10.0", "ramp_us = 10.0\nramp_ns = 1"), "sets ramp_ns, which no check reads"),
    (("vdd = 0.8", "vdd = 0.8 V"), "not valid TOML"),
])
def test_a_garbled_cycle_design_fails(tmp_path, fault, message):
    file = tmp_path / "cycle.toml"
    file.write_text(CYCLE_TEXT.replace(*fault))
    assert file.read_text() != CYCLE_TEXT
    with pytest.raises(cycle.CycleError, match=message):
        cycle.design(SKY130, file)


def test_a_missing_cycle_design_fails(tmp_path):
    file = tmp_path / "cycle.toml"
    with pytest.raises(cycle.CycleError, match="missing"):
        cycle.design(SKY130, file)
    file.write_text(CYCLE_TEXT)
    assert cycle.design(SKY130, file) == DESIGN


def test_the_cycle_corner_takes_the_table_of_its_process_at_its_supply():
    found = cycle.corner(SKY130)
    assert (found.name, found.process, found.vdd) == ("ss", "ss", 0.8)
    with pytest.raises(cycle.CycleError, match="no table at ss and 85 C"):
        cycle.corner(SKY130, DESIGN._replace(temp=85.0))


def test_the_write_pulse_waveforms():
    start, edge, end = 0.2e-9, 0.1e-9, 2.2e-9
    times = np.array([0.0, start, start + edge / 2, start + edge, end, end + edge / 2, end + edge,
                      end + 1.5 * edge, end + 2 * edge])
    word, bar, bitline = cycle.waveforms(DESIGN, times)
    assert word == pytest.approx([0, 0, 0.4, 0.8, 0.8, 0.4, 0, 0, 0])
    assert bar == pytest.approx(0.8 - word)
    assert bitline == pytest.approx([0.8, 0.8, 0.4, 0, 0, 0, 0, 0.4, 0.8])
    assert DESIGN.measured_at == pytest.approx(end)
    assert cycle.breakpoints(DESIGN) == pytest.approx([start, start + edge, end])


def test_the_committed_cell_is_written_and_read_on_the_tiny_tables():
    margins = cycle.write_margin(SKY130, None, tables.TINY)
    assert all(0.05 < margins[write] < 0.3 for write in cycle.WRITES)
    current, levels = cycle.read_current(SKY130, None, tables.TINY)
    assert current > 1e-7 and levels["qb"] > 0.7
    written = cycle.written_level(SKY130, None, tables.TINY)
    assert all(written[write][0] > 0.7 and written[write][1] < 0.05 for write in cycle.WRITES)


# Figures of the sequential sweep and of the write transient that the batch replaced, printed by
# tests/cases/hold_levels_65393ef.py on that commit.
TODAY = json.loads((ROOT / "tests" / "cases" / "hold_levels_65393ef.json").read_text())["cycle"]


@pytest.mark.parametrize("expected", TODAY, ids=[item["sizes"] for item in TODAY])
def test_the_write_and_read_figures_keep_those_of_the_sequential_sweep(expected, monkeypatch):
    # the figures were printed with the 20 ns write pulse of that commit
    committed = cycle.design
    monkeypatch.setattr(cycle, "design", lambda kit, file=None: committed(kit, file)._replace(write_pulse_ns=20.0))
    found = cycle.predict(SKY130, ROOT / expected["sizes"], tables.TINY)
    for name in ("write_margin_0", "write_margin_1"):
        assert found[name] == pytest.approx(expected[name], abs=0.5e-3), name
    for name in ("written_level_0", "written_level_1"):
        assert found[name] == pytest.approx(expected[name], abs=1e-3), name
    assert found["read_current"] == pytest.approx(expected["read_current"], rel=0.01)


def test_a_sweep_that_gives_up_early_is_carried_on_from_the_level_above(monkeypatch):
    sizes_file = ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"
    expected = cycle.write_margin(SKY130, sizes_file, tables.TINY)
    monkeypatch.setattr(cycle, "SWEEP_ITERATIONS", 1)
    assert cycle.write_margin(SKY130, sizes_file, tables.TINY) == expected


def test_a_long_header_charges_the_written_node_more_slowly(monkeypatch):
    monkeypatch.setattr(cycle, "design", lambda kit, file=None: DESIGN._replace(write_pulse_ns=5.0))
    long_header = tables.ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"
    short_header = sizes.load(SKY130, "qsram9t", long_header) | {"M9": {"w": 0.42, "l": 0.35}}
    short = cycle.written_level(SKY130, short_header, tables.TINY)
    long = cycle.written_level(SKY130, long_header, tables.TINY)
    assert all(long[write][0] < short[write][0] - 0.1 for write in cycle.WRITES)


def test_missing_capacitances_fail(tmp_path):
    with pytest.raises(cycle.capacitance.CapacitanceError, match="no capacitances"):
        cycle.capacitance.load(SKY130, "nfet_01v8", cycle.corner(SKY130), tmp_path)
