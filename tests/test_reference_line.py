import pytest

from stile_sizer import kits, sense, tables
from stile_sizer.sense import Line

SKY130 = kits.kit("sky130")
TT = tables.Corner("tt", "tt", 27.0, 1.2)
OFFSETS = {"tt": -0.44, "ss": 1.2, "ff": 2.0, "sf": 0.5, "fs": -3.9}


def lines(ratio, cell=0.952, column=30.0):
    return [Line("tt", column, column * ratio, cell), Line("ss", column, column, cell)]


@pytest.mark.parametrize("ratio", [1.0149, 0.9851])
def test_reference_just_inside_the_match_passes(ratio):
    passed, text = sense.judge_lines(lines(ratio), OFFSETS)
    assert passed, text
    assert "| tt | 30.00 |" in text and "| -0.44 |" in text


@pytest.mark.parametrize("ratio", [1.0151, 0.9849])
def test_reference_just_past_the_match_fails(ratio):
    passed, text = sense.judge_lines(lines(ratio), OFFSETS)
    assert not passed
    assert "at tt, outside 1.5%" in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_named_in_either_order(order):
    found = [Line("ff", 30.0, 30.6, 0.95), Line("sf", 30.0, 33.6, 0.95)][::order]
    passed, text = sense.judge_lines(found, OFFSETS)
    assert not passed
    assert "REF is 33.60 fF against RBL's 30.00 fF at sf, outside 1.5%" in text
    assert "at ff, outside 1.5%" in text


def test_no_corner_fails():
    assert sense.judge_lines([], OFFSETS) == (False, "no corner was measured")


def test_a_corner_without_its_offset_fails():
    passed, text = sense.judge_lines(lines(1.0), {"ss": 1.2})
    assert not passed
    assert "no nominal offset at tt" in text


def nets(first, second, corner="tt"):
    values = dict.fromkeys(sense.NETS, 6.0)
    values.update(DRBL=first, DREF=second)
    return sense.Nets(corner, values)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_pair_just_inside_the_match_passes(ratio):
    passed, text = sense.judge_pairs([nets(6.0 * ratio, 6.0), nets(6.0, 6.0, "ss")])
    assert passed, text


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_pair_just_past_the_match_fails(ratio):
    passed, text = sense.judge_pairs([nets(6.0, 6.0, "ss"), nets(6.0 * ratio, 6.0)])
    assert not passed
    assert f"DRBL is {6.0 * ratio:.2f} fF against DREF's 6.00 fF at tt, outside 2%" in text
    assert "at ss" not in text


def test_two_pairs_that_miss_are_both_named():
    found = nets(5.4, 8.4)
    found.capacitances.update(LRBL=6.5, LREF=7.2)
    passed, text = sense.judge_pairs([found])
    assert not passed
    assert "DRBL is 5.40 fF against DREF's 8.40 fF at tt, outside 2%" in text
    assert "LRBL is 6.50 fF against LREF's 7.20 fF at tt, outside 2%" in text


def test_no_corner_of_nets_fails():
    assert sense.judge_pairs([]) == (False, "no corner was measured")


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_a_net_not_positive_fails(value):
    passed, text = sense.judge_pairs([nets(value, value)])
    assert not passed
    assert "where both must be positive" in text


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


def test_a_failed_offset_run_fails(tmp_path):
    for cell in ("qsram9t", "sense_amp"):
        (tmp_path / f"{cell}.spice").write_text("* not a netlist\n")
    with pytest.raises(sense.SenseError, match="the offset run at tt failed"):
        sense.nominal_offsets(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])


def test_design_values_are_read(tmp_path):
    path = tmp_path / "sense.inc"
    path.write_text(".param vref_fraction=0.9\n.param sae_delay={vdd < 1.0 ? 5n : 1n}\n")
    assert sense.design_values(path) == {"vref_fraction": 0.9}
    path.write_text(".param sae_delay=1n\n")
    with pytest.raises(sense.SenseError, match="sets no vref_fraction"):
        sense.design_values(path)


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


def amplifier(nets):
    lines = [".subckt sense_amp VDD VSS RBL VREF PREB SAE OUT OUTB"]
    for index, (net, value) in enumerate(nets.items()):
        level = "VSS" if net in sense.RESET_LOW else "VDD"
        lines += [f"c{index} {net.lower()} VSS {value}f", f"r{index} {net.lower()} {level} 1meg"]
    return "\n".join(lines + [".ends sense_amp", ""])


def test_missing_net_fails(tmp_path):
    nets = {net: 1.0 for net in sense.NETS if net != "LREF"}
    (tmp_path / "sense_amp.spice").write_text(amplifier(nets))
    with pytest.raises(sense.SenseError, match="has no net LREF"):
        sense.net_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])


def test_garbled_amplifier_fails(tmp_path):
    (tmp_path / "sense_amp.spice").write_text("* not a netlist\nsense_amp drbl dref\n")
    with pytest.raises(sense.SenseError, match="holds no subcircuit sense_amp"):
        sense.net_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])


def test_garbled_line_in_the_amplifier_fails(tmp_path):
    nets = dict.fromkeys(sense.NETS, 1.0)
    (tmp_path / "sense_amp.spice").write_text(amplifier(nets).replace(".ends", "c99 drbl\n.ends"))
    with pytest.raises(sense.SenseError, match="were not measured"):
        sense.net_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])


# Hand calculation: every net of the stand-in amplifier has its own capacitor to VSS and a resistor to its reset
# level, whose current is in phase with the drive, so each net reads its capacitor alone. The values differ from
# net to net, so a swapped pair, a net read in another's place or a factor of 2 falls outside 1%.
def test_net_capacitances_against_a_hand_calculation(tmp_path):
    nets = {"DRBL": 5.0, "DREF": 5.2, "LRBL": 3.0, "LREF": 3.3, "BRBL": 1.5, "BREF": 1.7, "OUTB": 2.2, "OUT": 2.5}
    (tmp_path / "sense_amp.spice").write_text(amplifier(nets))
    found, = sense.net_capacitances(SKY130, tmp_path / "runs", extracted=tmp_path, corners=[TT])
    assert found.corner == "tt"
    for net, value in nets.items():
        assert found.capacitances[net] == pytest.approx(value, rel=0.01), net
