import math

import numpy as np
import pytest

from stile_sizer import cli, fit, kits, pelgrom, spice, tables

SKY130 = kits.kit("sky130")


def sweep(shifts, w=0.42, l=0.15, p_channel=False):
    """Names and values of a sweep whose instances follow one exponential law, each shifted in VT."""
    sign = -1 if p_channel else 1
    gate = np.arange(0, 1.2001, pelgrom.STEP)
    threshold = 0.5
    currents = [fit.K_PER_SQUARE * w / l * np.exp((gate - threshold - shift) / 0.04) for shift in shifts]
    names = ["v(g)", *(f"i(vd{pelgrom.instance_name(0, number)})" for number in range(len(shifts)))]
    values = np.column_stack([gate * sign, *(-current * sign for current in currents)])
    return names, values


def test_kit_term_of_nfet_01v8_matches_a_hand_calculation():
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / (0.42 * 0.15) + 0.999)
    assert SKY130.vt_sigma("nfet_01v8", 0.42, 0.15) == pytest.approx(3.356e-3 * factor / math.sqrt(0.063), rel=1e-9)
    assert factor == pytest.approx(4.147, abs=1e-3)


def test_kit_term_of_pfet_01v8_is_its_slope_over_root_area():
    assert SKY130.vt_sigma("pfet_01v8", 0.42, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.063), rel=1e-9)
    assert SKY130.vt_sigma("pfet_01v8_lvt", 1.0, 4.0) == pytest.approx(10.89e-3 / 2.0, rel=1e-9)


def test_a_vt_of_one_bin_matches_a_hand_calculation():
    shifts = [-0.03, -0.01, 0.0, 0.01, 0.03]
    names, values = sweep(shifts)
    found = pelgrom.coefficients_of(SKY130, "nfet_01v8", [(0.42, 0.15)], names, values, instances=5)[0]

    # sample deviation of the five shifts, in V
    sigma = math.sqrt((0.03 ** 2 * 2 + 0.01 ** 2 * 2) / 4)
    assert sigma == pytest.approx(0.02236, abs=1e-5)
    assert found.sigma == pytest.approx(sigma, abs=1e-5)
    assert found.a_vt == pytest.approx(sigma * math.sqrt(0.42 * 0.15), abs=1e-6)


def test_p_channel_sweep_reads_the_same_shifts():
    shifts = [-0.02, 0.0, 0.02]
    names, values = sweep(shifts, p_channel=True)
    found = pelgrom.coefficients_of(SKY130, "pfet_01v8", [(0.42, 0.15)], names, values, instances=3)[0]
    assert found.sigma == pytest.approx(0.02, abs=1e-5)


def coefficient(sigma, kit_sigma=0.02):
    area = math.sqrt(0.42 * 0.15)
    return pelgrom.Coefficient("nfet_01v8", 0.42, 0.15, 100, sigma, sigma * area, kit_sigma * area, 3.356e-3)


@pytest.mark.parametrize("ratio, flagged", [(1.49, False), (1.51, True), (1 / 1.49, False), (1 / 1.51, True)])
def test_a_coefficient_just_past_the_factor_is_named(ratio, flagged):
    lines = pelgrom.outside([coefficient(0.02 * ratio)])
    assert bool(lines) == flagged
    if flagged:
        assert "nfet_01v8 W 0.42 L 0.15 um" in lines[0]


def test_a_bin_without_spread_fails_rather_than_giving_zero():
    lines = pelgrom.outside([coefficient(0.0)])
    assert lines and "drew no mismatch" in lines[0]


def test_an_instance_that_never_crosses_the_current_fails():
    names, values = sweep([0.0, 0.9])
    with pytest.raises(pelgrom.PelgromError, match="instance 1 does not cross"):
        pelgrom.coefficients_of(SKY130, "nfet_01v8", [(0.42, 0.15)], names, values, instances=2)


def test_a_sweep_that_lacks_an_instance_fails():
    names, values = sweep([0.0, 0.01])
    with pytest.raises(pelgrom.PelgromError, match="lacks"):
        pelgrom.coefficients_of(SKY130, "nfet_01v8", [(0.42, 0.15)], names[:-1], values[:, :-1], instances=2)


def test_nokit_fails(capsys):
    assert cli.main(["pelgrom", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_a_garbled_coefficient_file_fails(tmp_path):
    path = pelgrom.path_of(tmp_path, SKY130)
    path.parent.mkdir()
    path.write_text('{"format": 1, "kit": "sky130"')
    with pytest.raises(pelgrom.PelgromError, match="not a coefficient file"):
        pelgrom.load(SKY130, tmp_path, digest="any")


def test_a_coefficient_file_of_other_decks_fails(tmp_path):
    path = pelgrom.path_of(tmp_path, SKY130)
    path.parent.mkdir()
    pelgrom.save(SKY130, [coefficient(0.02)], path, "old")
    with pytest.raises(pelgrom.PelgromError, match="other models or decks"):
        pelgrom.load(SKY130, tmp_path, digest="new")
    assert pelgrom.load(SKY130, tmp_path, digest="old")[("nfet_01v8", 0.42, 0.15)].sigma == 0.02


def run_small(tmp_path, mismatch):
    sizes = [(0.42, 0.15)]
    body = pelgrom.deck_body(SKY130, "nfet_01v8", sizes, 1.2, instances=8)
    spice.run(body, SKY130, "tt", 27, tmp_path / "run", mismatch=mismatch, seed=1 if mismatch else None)
    names, values = spice.read_raw(tmp_path / "run" / "sweep.raw")
    return pelgrom.coefficients_of(SKY130, "nfet_01v8", sizes, names, values, instances=8)


def test_a_deck_without_the_mismatch_section_is_caught(tmp_path):
    found = run_small(tmp_path, mismatch=False)
    assert found[0].sigma < pelgrom.SPREAD_FLOOR
    assert pelgrom.outside(found)


def test_a_deck_with_the_mismatch_section_spreads(tmp_path):
    found = run_small(tmp_path, mismatch=True)
    assert found[0].sigma > 0.01


def test_sigma_of_an_unmeasured_size_fails():
    with pytest.raises(pelgrom.PelgromError, match="no coefficient"):
        pelgrom.sigma({("nfet_01v8", 0.42, 0.15): coefficient(0.02)}, "nfet_01v8", 0.55, 0.15)


def test_gate_room_holds_five_sigma_of_every_table_size():
    largest = max(SKY130.vt_sigma(device, w, l) for device in SKY130.devices for w, l in SKY130.table_sizes(device))
    assert 5 * largest < tables.GATE_ROOM


def test_a_gate_sweep_with_a_repeated_point_fails():
    names, values = sweep([0.0, 0.01])
    values = np.insert(values, 10, values[10], axis=0)
    with pytest.raises(pelgrom.PelgromError, match="the gate sweep does not rise"):
        pelgrom.coefficients_of(SKY130, "nfet_01v8", [(0.42, 0.15)], names, values, instances=2)
