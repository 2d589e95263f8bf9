import pytest

from stile_sizer import kits, sense, tables
from stile_sizer.sense import Line

SKY130 = kits.kit("sky130")
TT = tables.Corner("tt", "tt", 27.0, 1.2)


def lines(ratio, cell=0.952, column=30.0):
    return [Line("tt", column, column * ratio, cell), Line("ss", column, column, cell)]


@pytest.mark.parametrize("ratio", [1.099, 0.901])
def test_reference_just_inside_ten_percent_passes(ratio):
    passed, text = sense.judge_lines(lines(ratio), 15 * 0.952)
    assert passed, text


@pytest.mark.parametrize("ratio", [1.101, 0.899])
def test_reference_just_past_ten_percent_fails(ratio):
    passed, text = sense.judge_lines(lines(ratio), 15 * 0.952)
    assert not passed
    assert "at tt, outside 10%" in text


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_is_named_in_either_order(order):
    found = [Line("ff", 30.0, 30.3, 0.95), Line("sf", 30.0, 33.6, 0.95)][::1 if order else -1]
    passed, text = sense.judge_lines(found, 15 * 0.95)
    assert not passed
    assert "at sf, outside" in text and "at ff, outside" not in text


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_bench_column_within_five_percent(scale, passes):
    passed, text = sense.judge_lines(lines(1.0), 15 * 0.952 * scale)
    assert passed == passes, text


def test_no_corner_fails():
    assert sense.judge_lines([], 14.3) == (False, "no corner was measured")


def test_with_port_brings_the_net_out():
    text = ".subckt sense_amp VDD VSS RBL\nR1 ref x 1\nC1 x VSS 1f\n.ends sense_amp\n"
    found = sense.with_port(text, "sense_amp", "REF")
    assert ".subckt sense_amp_REF VDD VSS RBL REF\n" in found
    assert found.rstrip().endswith(".ends sense_amp_REF")


def test_with_port_of_a_missing_net_fails():
    with pytest.raises(sense.SenseError, match="has no net REF"):
        sense.with_port(".subckt sense_amp VDD VSS\nR1 refx x 1\n.ends sense_amp\n", "sense_amp", "REF")


def test_with_port_of_a_garbled_netlist_fails():
    with pytest.raises(sense.SenseError, match="0 subcircuits named sense_amp"):
        sense.with_port("* not a netlist\n", "sense_amp", "REF")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(sense.SenseError, match="no extracted netlist"):
        sense.line_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])


def test_design_values_are_read(tmp_path):
    path = tmp_path / "sense.inc"
    path.write_text(".param vref_fraction=0.9\n.param sae_delay={vdd < 1.0 ? 5n : 1n}\n")
    assert sense.design_values(path) == {"vref_fraction": 0.9}
    path.write_text(".param sae_delay=1n\n")
    with pytest.raises(sense.SenseError, match="sets no vref_fraction"):
        sense.design_values(path)


def test_bench_column_cap_must_be_set_once(tmp_path):
    path = tmp_path / "offset.sp"
    path.write_text("* offset\n.param column_cap=14.3f\n")
    assert sense.bench_column_cap(path) == pytest.approx(14.3)
    path.write_text("* offset\n.param column_cap=14.3p\n")
    with pytest.raises(sense.SenseError, match="0 times"):
        sense.bench_column_cap(path)
    with pytest.raises(sense.SenseError, match="no bench at"):
        sense.bench_column_cap(tmp_path / "absent.sp")


# Hand calculation: each stand-in cell puts 1 fF on RBL, the stand-in amplifier 5 fF on RBL and 21 fF on REF,
# so the column reads 16 + 5 fF plus the precharge device's drain, the bare line 5 fF plus that drain, one cell
# their difference over 16, and REF 21 fF.
def test_capacitances_against_a_hand_calculation(tmp_path):
    (tmp_path / "qsram9t.spice").write_text(
        ".subckt qsram9t VDD VSS WWL WWLB RWL WBL WBLB RBL\nc1 RBL VSS 1f\nrq qb VSS 1meg\n.ends qsram9t\n")
    (tmp_path / "sense_amp.spice").write_text(
        ".subckt sense_amp VDD VSS RBL VREF PREB SAE OUT OUTB\nc1 RBL VSS 5f\nc2 ref VSS 21f\n"
        "r1 ref VREF 1e15\n.ends sense_amp\n")
    found, = sense.line_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])
    assert found.reference == pytest.approx(21.0, rel=0.01)
    assert found.cell == pytest.approx(1.0, rel=0.01)
    drain = found.column - 16 - 5
    assert 0 < drain < 2
