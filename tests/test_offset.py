import re
from pathlib import Path

import pytest

from stile_sizer import ROOT, kits, netlists, sense, spice

SKY130 = kits.kit("sky130")
STAND_IN = Path(__file__).parent / "cases" / "sense_amp_behavioural.spice"
DEFAULTS = {"offset": 0, "undecided": 0, "gain": 4, "power": 1, "high": 1, "low": 0, "halt": 0}
VDD = 1.2
RESOLUTION = 0.5e-3

# RBL moves by about 1 uV after SAE and the bench carries its level to 10 uV, so 0.05 mV covers both.
ACCURACY_MV = 1000 * RESOLUTION / 2 + 0.05


VREF = sense.design_values()["vref_fraction"] * VDD
WINDOW = 32e-3
LOWER = VREF - VDD / 2
UPPER = min(VDD, VREF + VDD / 2)


def halvings(width):
    count = 0
    while width > RESOLUTION:
        width /= 2
        count += 1
    return count


def stand_in(folder, **settings):
    text = STAND_IN.read_text()
    defaults = " ".join(f"{name}={value}" for name, value in DEFAULTS.items())
    assert text.count(defaults) == 1, f"{STAND_IN} no longer sets '{defaults}' once"
    path = folder / "sense_amp.spice"
    path.write_text(text.replace(defaults, " ".join(f"{name}={value:.9g}" for name, value in
                                                    {**DEFAULTS, **settings}.items())))
    return path


def run(folder, cell, offset, **settings):
    folder.mkdir()
    return sense.run_offset(SKY130, "tt", 27, VDD, folder / "run", [cell, stand_in(folder, offset=offset, **settings)])


def failure(folder, cell, **settings):
    with pytest.raises(spice.SpiceError, match="exited with status 1"):
        run(folder, cell, 0.0, **settings)
    return (folder / "run" / "ngspice.log").read_text()


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlists") / "qsram9t.spice"
    path.write_text(netlists.render(SKY130, "qsram9t"))
    return path


@pytest.fixture(scope="module")
def positive(tmp_path_factory, cell):
    return run(tmp_path_factory.mktemp("positive") / "search", cell, 7.3e-3)


def test_positive_offset_found(positive):
    assert positive["offset_mv"] == pytest.approx(7.3, abs=ACCURACY_MV)


# The trip lies below the window, and the imbalance of the lower bound at VREF - VDD/2 is held at VDD/2, so the
# bracket is halved twice before both ends read an imbalance, and regula falsi then closes it in two runs.
def test_saturated_end_is_halved_until_both_ends_read(positive):
    assert positive["trip_level_v"] < VREF - WINDOW
    assert positive["trim_steps"] == 6


# A linear imbalance puts the first estimate on the trip. That run is placed 0.45 of the resolution towards
# the farther end, and the next 0.95 of the resolution from it on the other side, which closes the bracket.
def test_linear_trip_inside_the_window_closes_in_four_runs(tmp_path, cell, positive):
    offset = VREF + 10e-3 - positive["rbl_static_v"]
    found = run(tmp_path / "window", cell, offset)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=ACCURACY_MV)
    assert found["trip_level_v"] == pytest.approx(VREF + 10e-3, abs=RESOLUTION / 2)
    assert found["trim_steps"] == 4


def test_negative_offset_found(tmp_path, cell, positive):
    found = run(tmp_path / "negative", cell, -12.1e-3)
    assert found["offset_mv"] == pytest.approx(-12.1, abs=ACCURACY_MV)
    assert found["rbl_static_v"] == pytest.approx(positive["rbl_static_v"], abs=1e-5)


# An imbalance in the cube of the input difference keeps regula falsi on one side of the trip, so the search
# leans on the Illinois step and on the pull towards the middle, which holds it to one run more than halving.
def test_cubic_imbalance_takes_at_most_one_run_more_than_halving(tmp_path, cell, positive):
    offset = VREF + 10e-3 - positive["rbl_static_v"]
    found = run(tmp_path / "cubic", cell, offset, power=3)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=ACCURACY_MV)
    assert found["trim_steps"] <= 2 + halvings(2 * WINDOW) + 1


# The offsets are set from the RBL level of the positive run, which no offset of the stand-in changes.
def test_just_inside_the_upper_bound(tmp_path, cell, positive):
    offset = UPPER - 1e-3 - positive["rbl_static_v"]
    found = run(tmp_path / "inside", cell, offset)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=ACCURACY_MV)
    assert found["trim_steps"] == 5


def test_just_past_the_upper_bound(tmp_path, cell, positive):
    found = run(tmp_path / "past", cell, UPPER + 1e-3 - positive["rbl_static_v"])
    assert found["offset_mv"] == pytest.approx(1000 * (UPPER - found["rbl_static_v"]), abs=0.01)
    assert found["trip_level_v"] == pytest.approx(UPPER)
    assert found["trim_steps"] == 3


def test_just_past_the_lower_bound(tmp_path, cell, positive):
    found = run(tmp_path / "past", cell, LOWER - 1e-3 - positive["rbl_static_v"])
    assert found["offset_mv"] == pytest.approx(1000 * (LOWER - found["rbl_static_v"]), abs=0.01)
    assert found["trip_level_v"] == pytest.approx(LOWER)
    assert found["trim_steps"] == 2


def test_undecided_latch_fails(tmp_path, cell):
    log = failure(tmp_path / "undecided", cell, undecided=1)
    assert re.search(r"^offset: step 1 at REF level \S+ V is undecided", log, re.M)


# outputs at 0.7 and 0.3 of VDD are complementary but neither reaches its rail
def test_outputs_part_way_are_undecided(tmp_path, cell):
    log = failure(tmp_path / "part_way", cell, high=0.7, low=0.3)
    assert re.search(r"^offset: step 1 at REF level \S+ V is undecided", log, re.M)


def test_transient_stopped_before_the_sampling_instant_fails(tmp_path, cell):
    log = failure(tmp_path / "halted", cell, halt=10e-9)
    assert re.search(r"^offset: step 1 at REF level \S+ V stopped at \S+ s.? before the sampling instant", log, re.M)


def test_missing_bench_fails(tmp_path, cell):
    with pytest.raises(sense.SenseError, match="no bench at"):
        sense.run_offset(SKY130, "tt", 27, VDD, tmp_path / "run", [cell, STAND_IN], bench=tmp_path / "absent.sp")
    assert not (tmp_path / "run").exists()


def test_override_of_an_unset_parameter_fails(tmp_path, cell):
    with pytest.raises(sense.SenseError, match="sets no parameter column_resistance"):
        sense.run_offset(SKY130, "tt", 27, VDD, tmp_path / "run", [cell, STAND_IN],
                         overrides={"column_resistance": "1k"})
    assert not (tmp_path / "run").exists()
