import re
from pathlib import Path

import pytest

from stile_sizer import ROOT, kits, netlists, sense, spice

SKY130 = kits.kit("sky130")
STAND_IN = Path(__file__).parent / "cases" / "sense_amp_behavioural.spice"
DEFAULTS = "offset=0 undecided=0"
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


def expected_steps(trip):
    """Steps of the search for a trip level inside the range: the window either side of VREF first, then the
    bound on the side where the trip lies, then the halvings of the bracket."""
    if VREF - WINDOW < trip < VREF + WINDOW:
        return 2 + halvings(2 * WINDOW)
    if trip <= VREF - WINDOW:
        return 2 + halvings(VREF - WINDOW - LOWER)
    return 3 + halvings(UPPER - VREF - WINDOW)


def stand_in(folder, offset, undecided=0):
    text = STAND_IN.read_text()
    assert text.count(DEFAULTS) == 1, f"{STAND_IN} no longer sets '{DEFAULTS}' once"
    path = folder / "sense_amp.spice"
    path.write_text(text.replace(DEFAULTS, f"offset={offset:.9g} undecided={undecided}"))
    return path


def run(folder, cell, offset, undecided=0):
    folder.mkdir()
    return sense.run_offset(SKY130, "tt", 27, VDD, folder / "run", [cell, stand_in(folder, offset, undecided)])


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


def test_search_closes_at_the_resolution(positive):
    assert positive["trim_steps"] == expected_steps(positive["rbl_static_v"] + 7.3e-3)


def test_trip_inside_the_window_takes_the_short_search(tmp_path, cell, positive):
    offset = VREF + 10e-3 - positive["rbl_static_v"]
    found = run(tmp_path / "window", cell, offset)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=ACCURACY_MV)
    assert found["trim_steps"] == expected_steps(VREF + 10e-3) == 2 + halvings(2 * WINDOW)


def test_negative_offset_found(tmp_path, cell, positive):
    found = run(tmp_path / "negative", cell, -12.1e-3)
    assert found["offset_mv"] == pytest.approx(-12.1, abs=ACCURACY_MV)
    assert found["rbl_static_v"] == pytest.approx(positive["rbl_static_v"], abs=1e-5)


# The offsets are set from the RBL level of the positive run, which no offset of the stand-in changes.
def test_just_inside_the_upper_bound(tmp_path, cell, positive):
    offset = UPPER - 1e-3 - positive["rbl_static_v"]
    found = run(tmp_path / "inside", cell, offset)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=ACCURACY_MV)
    assert found["trim_steps"] == expected_steps(UPPER - 1e-3)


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
    with pytest.raises(spice.SpiceError, match="exited with status 1"):
        run(tmp_path / "undecided", cell, 0.0, undecided=1)
    log = (tmp_path / "undecided" / "run" / "ngspice.log").read_text()
    assert re.search(r"^offset: step 1 at REF level \S+ V is undecided", log, re.M)


def test_missing_bench_fails(tmp_path, cell):
    with pytest.raises(sense.SenseError, match="no bench at"):
        sense.run_offset(SKY130, "tt", 27, VDD, tmp_path / "run", [cell, STAND_IN], bench=tmp_path / "absent.sp")
    assert not (tmp_path / "run").exists()


def test_override_of_an_unset_parameter_fails(tmp_path, cell):
    with pytest.raises(sense.SenseError, match="sets no parameter column_resistance"):
        sense.run_offset(SKY130, "tt", 27, VDD, tmp_path / "run", [cell, STAND_IN],
                         overrides={"column_resistance": "1k"})
    assert not (tmp_path / "run").exists()
