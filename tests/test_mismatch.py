import json
import math
import re
import shutil

import numpy as np
import pytest

from stile_sizer import benches, cli, fit, kits, mismatch, pelgrom, solve, spice, tables

SKY130 = kits.kit("sky130")
RATIO_HELD = tables.ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"
INSTANCES = [("M1", "nfet_01v8"), ("M9", "pfet_01v8_lvt")]


@pytest.mark.parametrize("values", [[0.9, 0.7], [0.7, 0.9]])
def test_worst_picks_the_lower_of_two_in_either_order(values):
    assert mismatch.worst(values) == 0.7


def test_worst_is_found_as_the_last_sample():
    assert mismatch.worst([0.95, 0.93, 0.97, 0.91]) == 0.91


def test_worst_is_found_as_the_first_sample():
    assert mismatch.worst([0.88, 0.93, 0.97, 0.91]) == 0.88


def test_share_is_the_median_of_the_lowest_of_forty():
    assert mismatch.share() == pytest.approx(0.01718, abs=1e-5)
    assert (1 - mismatch.share()) ** 40 == pytest.approx(0.5)


def test_median_worst_of_evenly_spread_levels():
    levels = np.arange(1, 10001) / 10000
    assert mismatch.median_worst(levels) == pytest.approx(0.0172, abs=1e-6)
    assert mismatch.median_worst(levels[::-1]) == mismatch.median_worst(levels)


def test_median_worst_counts_the_draws_set_aside_at_the_low_end():
    levels = np.arange(1, 10001) / 10000

    # 1.718% of 10,100 draws is 173.5, so the 174th of them, which is the 74th level
    assert mismatch.median_worst(levels, set_aside=100) == pytest.approx(0.0074, abs=1e-6)


def test_median_worst_with_too_many_draws_set_aside_fails():
    with pytest.raises(mismatch.MismatchError, match="set aside"):
        mismatch.median_worst(np.arange(10) / 10, set_aside=1000)


def test_median_worst_without_draws_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.median_worst(np.array([]))


def test_chance_outside_matches_a_hand_calculation():
    levels = np.array([0.1, 0.5, 0.5, 0.5, 0.9])

    # one level in five below 0.45 and one above 0.55, so the lowest of two lies below 0.45 with
    # 1 - 0.8^2 = 0.36 and above 0.55 with 0.2^2 = 0.04
    assert mismatch.chance_outside(levels, 0, 0.5, window=0.05, count=2) == pytest.approx(0.40)


def sample(number, level, solved=None, state="0", undecided=""):
    return mismatch.Sample(number, state, level, undecided, {}, level if solved is None else solved)


def prediction(median_worst, state="0"):
    levels = np.linspace(median_worst - 0.05, median_worst + 0.2, 1000)
    return mismatch.Prediction(state, levels, 0, median_worst)


def spread(lowest, span=0.15, count=40):
    return [sample(number, lowest + span * number / (count - 1)) for number in range(count)]


@pytest.mark.parametrize("gap, passed", [(0.0399, True), (0.0401, False), (-0.0399, True), (-0.0401, False)])
def test_transistor_worst_just_inside_and_past_the_window(gap, passed):
    judged = mismatch.judge(prediction(0.9), spread(0.9 + gap))
    assert (judged.miss == "") == passed


@pytest.mark.parametrize("span, passed", [(0.0801, True), (0.0799, False)])
def test_samples_that_barely_spread_are_undecided(span, passed):
    judged = mismatch.judge(prediction(0.9), spread(0.9, span))
    assert (judged.miss == "") == passed
    if not passed:
        assert judged.miss.startswith("undecided")


def test_an_undecided_sample_fails_the_state():
    found = spread(0.9)
    found[5] = found[5]._replace(undecided="qb moved by 2 mV over the last decade")
    assert "sample 5 is undecided" in mismatch.judge(prediction(0.9), found).miss


def test_judge_reads_only_its_own_state():
    found = spread(0.9) + [sample(number, 0.2, state="1") for number in range(40)]
    judged = mismatch.judge(prediction(0.9), found)
    assert judged.simulated_worst == pytest.approx(0.9) and judged.miss == ""


def test_model_error_is_the_largest_paired_difference():
    found = spread(0.9)
    found[3] = found[3]._replace(solved=found[3].level + 0.004)
    found[7] = found[7]._replace(solved=found[7].level - 0.006)
    assert mismatch.judge(prediction(0.9), found).model_error == pytest.approx(0.006)


def judged(miss):
    return [mismatch.Judged("0", 0.9, 0.9, 0.9, 0.1, 0.001, 0.01, miss)]


def test_a_miss_passes_only_while_pending_lists_it(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    assert mismatch.verdict(judged(""), "case", pending)[0]
    assert not mismatch.verdict(judged("outside"), "case", pending)[0]
    pending.write_text("sizer:mismatch:case  the transistor worst lies 45 mV from the prediction\n")
    assert mismatch.verdict(judged("outside"), "case", pending)[0]


def printed_values(samples, value=0.01):
    found = {}
    for number in range(samples):
        for state in mismatch.STATES:
            for device, kind in INSTANCES:
                found[mismatch.delvto_name(SKY130, mismatch.instance_name(number, state), device, kind).lower()] = value
    return found


def traces(samples, level=0.95, stop=10.0):
    time = np.array([0.0, *benches.CHECKPOINTS])
    time = time[time <= stop]
    found = {"time": time, "v(vdd)": np.full(time.size, 1.2)}
    for number in range(samples):
        for state in mismatch.STATES:
            for node in ("q", "qb", "vv"):
                found[f"v({mismatch.instance_name(number, state)}.{node})"] = np.full(time.size, level)
    return found


def nominal_values():
    return {mismatch.delvto_name(SKY130, "xnominal", device, kind).lower(): 0.0 for device, kind in INSTANCES}


def test_samples_carry_shifts_in_each_device_own_sense():
    found = mismatch.read_samples(SKY130, INSTANCES, nominal_values(), printed_values(2), traces(2), traces(2), 2)
    assert len(found) == 4
    assert found[0].shifts == {"M1": pytest.approx(0.01), "M9": pytest.approx(-0.01)}
    assert found[0].level == 0.95


def test_missing_delvto_fails():
    printed = printed_values(2)
    printed.pop(next(iter(printed)))
    with pytest.raises(mismatch.MismatchError, match="printed no"):
        mismatch.read_samples(SKY130, INSTANCES, nominal_values(), printed, traces(2), traces(2), 2)


def test_traces_cut_short_fail():
    with pytest.raises(mismatch.MismatchError, match="before the last checkpoint"):
        mismatch.read_samples(SKY130, INSTANCES, nominal_values(), printed_values(2), traces(2, stop=1.0),
                              traces(2), 2)


def test_traces_lacking_a_sample_fail():
    with pytest.raises(mismatch.MismatchError, match="hold no"):
        mismatch.read_samples(SKY130, INSTANCES, nominal_values(), printed_values(3), traces(2), traces(2), 3)


def test_garbled_traces_fail(tmp_path):
    (tmp_path / benches.TRACES).write_text("time v(xs0_0.qb)\n0 0.9\n1e-6 garbled\n")
    with pytest.raises(benches.BenchError):
        benches.read_traces(tmp_path / benches.TRACES)


def test_nokit_fails(capsys):
    assert cli.main(["mismatch", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_draws_are_fixed_by_the_seed():
    sigmas = {"M1": 0.02, "M9": 0.01}
    first, second = mismatch.draw(sigmas, 1000), mismatch.draw(sigmas, 1000)
    assert np.array_equal(first["M1"], second["M1"])
    assert np.std(first["M1"]) == pytest.approx(0.02, rel=0.1)
    assert np.std(first["M9"]) == pytest.approx(0.01, rel=0.1)


def test_solved_levels_from_the_nominal_root_match_the_settled_ones():
    sigmas = {name: 0.03 for name in ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9")}
    shifts = mismatch.draw(sigmas, 6, seed=2)
    fast = mismatch.solve_levels(SKY130, RATIO_HELD, shifts, "0", tables.TINY)
    corner = pelgrom.corner(SKY130)
    rows = [("0", "high", "written")] * 6
    circuit = solve.build(SKY130, "qsram9t", corner, RATIO_HELD, tables.TINY, shifts, rows)
    index = np.arange(6)
    start, held = solve.starts(circuit, corner.vdd, rows)
    settled = solve.settle(circuit, solve.settle(circuit, start, index, held), index)
    assert fast == pytest.approx(settled[:, circuit.unknown.index("qb")], abs=1e-5)


def shift_deck(instances):
    lines = ["vg g 0 0"]
    for number, (kind, sign) in enumerate(instances):
        lines += [f"vd{number} d{number} 0 {sign * 0.1:g}",
                  SKY130.instance(f"i{number}", [f"d{number}", f"g{number}", "0", "0"], kind, 0.42, 0.15),
                  f"eg{number} g{number} 0 g 0 {sign}"]
    printed = [f"print @{SKY130.vt_path(f'xi{number}', kind)}[delvto]" for number, (kind, _) in enumerate(instances)]
    return "\n".join([*lines, ".control", "set filetype=binary", "dc vg 0 1.2 0.005", "write sweep.raw",
                      *printed, ".endc"]) + "\n"


def thresholds(folder, instances):
    names, values = spice.read_raw(folder / "sweep.raw")
    column = {name: index for index, name in enumerate(names)}
    gate = values[:, column["v(g)"]]
    currents = np.column_stack([-values[:, column[f"i(vd{number})"]] * sign
                                for number, (_, sign) in enumerate(instances)])
    found, bad = pelgrom.thresholds(gate, currents, fit.K_PER_SQUARE * 0.42 / 0.15)
    assert bad is None
    return found


def test_delvto_shift_is_the_constant_current_shift_of_either_channel(tmp_path):
    instances = [("nfet_01v8", 1)] * 3 + [("pfet_01v8", -1)] * 3
    body = shift_deck(instances)
    nominal_values = spice.run(body, SKY130, "tt", 27, tmp_path / "nominal")
    printed = spice.run(body, SKY130, "tt", 27, tmp_path / "mismatch", mismatch=True, seed=4)
    measured = thresholds(tmp_path / "mismatch", instances) - thresholds(tmp_path / "nominal", instances)
    for number, (kind, _) in enumerate(instances):
        name = f"@{SKY130.vt_path(f'xi{number}', kind)}[delvto]".lower()
        change = printed[name] - nominal_values[name]
        assert abs(change) > 0.002

        # The constant-current shift is 1.02 times delvto for nfet_01v8 and 0.93 times for pfet_01v8.
        assert mismatch.own_shift(SKY130, kind, change) == pytest.approx(measured[number], rel=0.1)


def test_a_prediction_counts_its_set_aside_draws_in_its_chance():
    levels = np.linspace(0.85, 1.05, 1000)
    item = mismatch.Prediction("0", levels, 0, mismatch.median_worst(levels))
    wider = mismatch.Prediction("0", levels, 10, mismatch.median_worst(levels, 10))
    assert math.isfinite(item.chance_outside()) and wider.chance_outside() > item.chance_outside()


def untabled_case(tmp_path):
    """The ratio-held case with M9 at a bin of pfet_01v8_lvt that the tiny tables do not hold."""
    data = json.loads(RATIO_HELD.read_text())
    data["devices"]["M9"] = {"w": 1.0, "l": 1.0}
    path = tmp_path / "qsram9t_untabled.sizes.json"
    path.write_text(json.dumps(data))
    return path


def tiny_with_coefficients(tmp_path, extra):
    """A copy of the tiny tables with coefficients of their sizes and of extra, keyed to their own decks."""
    folder = tmp_path / "tables"
    shutil.copytree(tables.TINY / "sky130", folder / "sky130")
    measured = tables.tiny_sizes(SKY130)
    for device, size in extra:
        measured[device].append(size)
    found = [pelgrom.Coefficient(device, w, l, pelgrom.INSTANCES, 0.01, 0.01 * math.sqrt(w * l),
                                 0.01 * math.sqrt(w * l), 0.003)
             for device, device_sizes in measured.items() for w, l in device_sizes]
    pelgrom.save(SKY130, found, pelgrom.path_of(folder, SKY130), pelgrom.key(SKY130, pelgrom.measured(found)))
    return folder


@pytest.mark.parametrize("missing, extra", [("coefficient", []), ("table", [("pfet_01v8_lvt", (1.0, 1.0))])])
def test_a_case_size_without_a_coefficient_or_table_fails_naming_the_size(tmp_path, capsys, missing, extra):
    folder = tiny_with_coefficients(tmp_path, extra)
    assert cli.main(["mismatch", "--kit", "sky130", "--sizes", str(untabled_case(tmp_path)),
                     "--tables", str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("stile-sizer mismatch: ")
    assert re.search(r"pfet_01v8_lvt.* W 1( um)? L 1 um", error) and missing in error


# the adverse point of the sizer

def linear_levels(slopes, base=1.0):
    """A held_levels stand-in whose level falls linearly with each instance's shift, in V per V."""
    def held_levels(kit, sizes_file, places, rows, shifts, folder=tables.TABLES):
        level = np.full(len(rows), base)
        for name, slope in slopes.items():
            level = level + slope * np.asarray(shifts[name])
        return np.maximum(level, 0.0)
    return held_levels


@pytest.mark.parametrize("order", [("M4", "M9"), ("M9", "M4")])
def test_the_adverse_point_leans_on_the_steeper_device_in_either_order(monkeypatch, order):
    slopes = {"M4": 3.0, "M9": -1.0}
    monkeypatch.setattr(mismatch, "held_levels", linear_levels(slopes))
    found_sigmas = {name: 0.01 for name in order}
    found = mismatch.adverse_levels(SKY130, None, [pelgrom.corner(SKY130)], found_sigmas, 3.0)

    # 3 sigmas along (3, -1) / sqrt(10) lower a linear level by 3 * 0.01 * sqrt(10)
    assert found["0", "tt"][0] == pytest.approx(1.0)
    assert found["0", "tt"][1] == pytest.approx(1.0 - 0.03 * math.sqrt(10), abs=1e-9)


def test_a_single_shift_lower_than_the_joint_point_sets_the_adverse_level(monkeypatch):
    def held_levels(kit, sizes_file, places, rows, shifts, folder=tables.TABLES):
        # a cliff that M4 alone reaches, pushed down by more than 2.75 sigma, past a steep M9
        return np.where(np.asarray(shifts["M4"]) < -0.0275, 0.0, 1.0 + 10 * np.asarray(shifts["M9"]))
    monkeypatch.setattr(mismatch, "held_levels", held_levels)
    found = mismatch.adverse_levels(SKY130, None, [pelgrom.corner(SKY130)], {"M4": 0.01, "M9": 0.01}, 3.0)
    assert found["1", "tt"][1] == 0.0


def test_an_adverse_point_past_the_gate_room_fails_naming_the_device():
    found_sigmas = {"M4": tables.GATE_ROOM / 3, "M9": 0.01}
    with pytest.raises(mismatch.MismatchError, match="of M4 reaches"):
        mismatch.adverse_levels(SKY130, None, [pelgrom.corner(SKY130)], found_sigmas, 3.0, tables.TINY)


def test_adverse_levels_at_no_sigmas_are_the_nominal_ones_and_fall_with_more():
    corners = [tables.corners(SKY130)[index] for index in (0, 3)]
    found_sigmas = {name: SKY130.vt_sigma(device, w, l)
                    for name, (*_, device, w, l) in solve.cell_devices(SKY130, "qsram9t")[0].items()}
    none = mismatch.adverse_levels(SKY130, None, corners, found_sigmas, 0.0, tables.TINY)
    three = mismatch.adverse_levels(SKY130, None, corners, found_sigmas, 3.0, tables.TINY)
    assert set(none) == {(state, corner.name) for state in mismatch.STATES for corner in corners}
    for case, (nominal, adverse) in none.items():
        assert adverse == pytest.approx(nominal, abs=1e-6)
        assert three[case][0] == pytest.approx(nominal, abs=1e-6)
        assert three[case][1] < nominal - 1e-4


def test_a_row_that_no_solve_settles_counts_as_zero(monkeypatch):
    def released(circuit, start, rows, held, written, trusted=None, failures=None):
        roots = np.full(start.shape, 1.0)
        roots[1] = np.nan
        return roots
    monkeypatch.setattr(solve, "released", released)
    corner = pelgrom.corner(SKY130)
    rows = [("0", "high", "written")] * 2
    found = mismatch.held_levels(SKY130, None, [corner, corner], rows, {}, tables.TINY)
    assert list(found) == [1.0, 0.0]


# the held levels of the prediction

def test_the_hold_fraction_is_the_locked_one_and_a_garbled_file_fails(tmp_path, monkeypatch):
    assert mismatch.hold_fraction(SKY130) == 0.65
    for text in ("[[spec]]\nname = \"hold0_qb_mismatch\"\n", "not toml [", "[[spec]]\nname = \"other\"\nmin = 0.6\n"):
        path = tmp_path / "limits.toml"
        path.write_text(text)
        monkeypatch.setitem(tables.LIMITS, "sky130", path)
        with pytest.raises(mismatch.MismatchError, match="hold0_qb_mismatch"):
            mismatch.hold_fraction(SKY130)
    monkeypatch.setitem(tables.LIMITS, "sky130", tmp_path / "missing.toml")
    with pytest.raises(mismatch.MismatchError):
        mismatch.hold_fraction(SKY130)


def test_the_chance_under_a_level_matches_a_hand_calculation():
    levels = np.linspace(0.0, 1.0, 1001)
    item = mismatch.Prediction("0", levels, 0, mismatch.median_worst(levels))

    # 10 of 1001 levels lie under 0.01, and the worst of 40 misses that with (1 - 10/1001)^40
    assert mismatch.chance_under(item, 0.01) == pytest.approx(1 - (1 - 10 / 1001) ** 40)
    assert mismatch.chance_under(item._replace(set_aside=5), 0.01) == pytest.approx(1 - (1 - 15 / 1006) ** 40)


@pytest.mark.parametrize("level, passed", [(0.6499 * 1.2, False), (0.65 * 1.2, True)])
def test_a_median_worst_just_under_the_limit_is_lost(level, passed):
    corner = pelgrom.corner(SKY130)
    item = mismatch.Prediction("0", np.array([level, 1.2]), 0, level)
    found = mismatch.held([(corner, item)], 0.65)
    assert [row.passed for row in found] == [passed]
    assert found[0].median_worst == pytest.approx(level / 1.2)


@pytest.mark.parametrize("order", [(0.5, 0.9), (0.9, 0.5)])
def test_every_corner_and_state_is_held_in_either_order(order):
    corners = tables.corners(SKY130)[:2]
    predictions = [(corner, mismatch.Prediction(state, np.array([value]), 0, value * corner.vdd))
                   for corner, value in zip(corners, order) for state in mismatch.STATES]
    found = mismatch.held(predictions, 0.65)
    lost = [(row.corner, row.state) for row in found if not row.passed]
    low = corners[order.index(0.5)].name
    assert lost == [(low, "0"), (low, "1")]


def test_an_unknown_corner_fails(capsys):
    assert cli.main(["mismatch", "--kit", "sky130", "--corner", "nocorner"]) == 1
    assert "no corner nocorner" in capsys.readouterr().err
