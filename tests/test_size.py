import math
import re

import pytest

from stile_sizer import cli, cycle, kits, mismatch, size, sizes, solve, tables

SKY130 = kits.kit("sky130")
LIMITS = {"hold_fraction": 0.65, "hold_margin": 0.03, "leakage_ratio": 0.5, "leakage_margin": 1.5,
          "write_margin_fraction": 0.1, "write_margin_margin": 0.05,
          "read_current_ratio": 0.5, "read_current_margin": 0.2, "written_level_fraction": 0.9,
          "written_level_margin": 0.05, "area_ratio": 1.35, "mismatch_sigmas": 3.0}
VDD = {"tt": 1.2, "sf": 1.2}


def settings_copy(tmp_path, **changes):
    text = size.settings_file(SKY130).read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "qsram9t.sizing.toml"
    path.write_text(text)
    return path


def hold(corner, state, level, leakage=1e-12, lost=False, bias="high"):
    high = solve.HIGH_NODE[state]
    levels = {"q": 0.0, "qb": 0.0, "vv": level}
    levels[high] = level
    return solve.Hold("qsram9t", corner, state, bias, levels, leakage, lost)


# settings

def test_committed_settings_load():
    setting = size.load_setting(SKY130)
    assert setting.trials >= 1 and set(setting.limits) == set(size.LIMITS)
    assert set(setting.largest) == {f"M{index}" for index in range(1, 10)}


@pytest.mark.parametrize("key, value, words", [
    ("trials", "-3", "not a number"),
    ("trials", "2.5", "whole number"),
    ("seed", '"nine"', "not a number"),
    ("area_ratio", "nan", "not a number"),
])
def test_garbled_settings_fail(tmp_path, key, value, words):
    with pytest.raises(size.SizeError, match=words):
        size.load_setting(SKY130, settings_copy(tmp_path, **{key: value}))


def test_settings_missing_a_limit_or_a_device_fail(tmp_path):
    path = settings_copy(tmp_path)
    path.write_text(path.read_text().replace("area_ratio = 1.35\n", ""))
    with pytest.raises(size.SizeError, match="limits needs exactly"):
        size.load_setting(SKY130, path)
    path = settings_copy(tmp_path)
    path.write_text(path.read_text().replace("M9 = {w = 0.55, l = 1.5}\n", ""))
    setting = size.load_setting(SKY130, path)
    with pytest.raises(size.SizeError, match="must name exactly"):
        size.choices(SKY130, setting, tables.TINY)


def test_settings_missing_or_unknown_corner_fail(tmp_path):
    with pytest.raises(size.SizeError, match="no sizing settings"):
        size.load_setting(SKY130, tmp_path / "none.toml")
    path = settings_copy(tmp_path)
    path.write_text(path.read_text().replace('corners = ["tt", "ff_hot"]', 'corners = ["tt", "hot"]'))
    with pytest.raises(size.SizeError, match="objective.corners and objective.held_corners"):
        size.load_setting(SKY130, path)


def test_nokit_fails(capsys):
    assert cli.main(["size", "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


# constraints

def test_hold_verdict_takes_the_lowest_level_in_either_order():
    levels = [("0", "tt", "high", 1.19, "a"), ("0", "sf", "low", 0.9, "b"),
              ("1", "tt", "high", 1.0, "c"), ("1", "sf", "high", 1.1, "d")]
    for ordered in (levels, levels[::-1]):
        verdicts = size.hold_verdicts(ordered, LIMITS, VDD)
        assert verdicts["hold0"].where.startswith("sf, bitlines low")
        assert verdicts["hold1"].where.startswith("tt, bitlines high")
        assert verdicts["hold0"].value == pytest.approx(0.65 * 1.2 + 0.03 - 0.9)


def test_hold_verdict_just_past_the_limit():
    need = 0.65 * 1.2 + 0.03
    inside = [("0", "tt", "high", need + 1e-6, ""), ("1", "tt", "high", 1.2, "")]
    past = [("0", "tt", "high", need - 1e-6, ""), ("1", "tt", "high", 1.2, "")]
    assert size.hold_verdicts(inside, LIMITS, VDD)["hold0"].value <= 0
    assert size.hold_verdicts(past, LIMITS, VDD)["hold0"].value > 0


def test_lost_state_counts_as_a_high_node_at_zero():
    found = size.high_levels([hold("tt", "0", 1.1, lost=True), hold("tt", "1", 1.1)])
    assert found[0][3] == 0.0 and "lost" in found[0][4]
    assert found[1][3] == 1.1


def test_hold_verdict_without_a_state_fails():
    with pytest.raises(size.SizeError, match="no hold '1'"):
        size.hold_verdicts([("0", "tt", "high", 1.0, "")], LIMITS, VDD)


def test_mismatch_verdict_just_past_the_limit():
    need = 0.65 * 1.2 + 0.03
    inside = {("0", "tt"): (1.2, need + 1e-6), ("1", "tt"): (1.2, 1.2)}
    past = {("0", "tt"): (1.2, need - 1e-6), ("1", "tt"): (1.2, 1.2)}
    assert size.mismatch_verdicts(inside, LIMITS, VDD)["hold0_mismatch"].value <= 0
    assert size.mismatch_verdicts(past, LIMITS, VDD)["hold0_mismatch"].value > 0


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_mismatch_verdict_takes_the_lowest_adverse_level_in_either_order(order):
    levels = {"tt": 1.1, "sf": 0.9}
    found = {(state, corner): (1.2, levels[corner]) for corner in order for state in solve.STATES}
    verdicts = size.mismatch_verdicts(found, LIMITS, VDD)
    for state in solve.STATES:
        verdict = verdicts[f"hold{state}_mismatch"]
        assert verdict.value == pytest.approx(0.65 * 1.2 + 0.03 - 0.9) and verdict.where.startswith("sf,")


def test_mismatch_verdict_without_a_state_fails():
    with pytest.raises(size.SizeError, match="hold '1'"):
        size.mismatch_verdicts({("0", "tt"): (1.2, 1.2)}, LIMITS, VDD)


def test_objective_takes_the_larger_ratio_in_either_order():
    reference = {"tt": 2e-12, "ff_hot": 1e-10}
    found = [hold("tt", "1", 1.2, leakage=1e-12), hold("ff_hot", "1", 1.2, leakage=3e-11)]
    for corners in (("tt", "ff_hot"), ("ff_hot", "tt")):
        for ordered in (found, found[::-1]):
            assert size.objective_value(ordered, reference, corners) == (pytest.approx(0.5), "tt")
    found[0] = hold("tt", "1", 1.2, leakage=1e-13)
    assert size.objective_value(found, reference, ("tt", "ff_hot")) == (pytest.approx(0.3), "ff_hot")


def test_objective_of_a_lost_or_missing_state():
    reference = {"tt": 1e-12}
    assert size.objective_value([hold("tt", "1", 0.1, lost=True)], reference, ("tt",))[0] == math.inf
    with pytest.raises(size.SizeError, match="no hold-'1' leakage"):
        size.objective_value([hold("tt", "1", 1.2, bias="low")], reference, ("tt",))


def cycle_figures(margins=(0.2, 0.2), current=1e-6, levels=(0.8, 0.8)):
    return {"write_margin": dict(zip("01", margins)), "read_current": current,
            "written_level": {write: (level, 0.0) for write, level in zip("01", levels)}}


def test_cycle_verdicts_take_the_worse_write_in_either_order():
    for margins, write in (((0.15, 0.3), "0"), ((0.3, 0.15), "1")):
        verdict = size.cycle_verdicts(cycle_figures(margins=margins), LIMITS, 0.8, 1e-6)["write_margin"]
        assert verdict.where.startswith(f"write of '{write}'")
        assert verdict.value == pytest.approx(0.08 + 0.05 - 0.15)
    for levels, write in (((0.7, 0.79), "0"), ((0.79, 0.7), "1")):
        verdict = size.cycle_verdicts(cycle_figures(levels=levels), LIMITS, 0.8, 1e-6)["written_level"]
        assert verdict.where.startswith(f"write of '{write}'")
        assert verdict.value == pytest.approx(0.72 + 0.05 - 0.7)


def test_cycle_verdicts_just_past_each_limit():
    margin, level, ratio = 0.08 + 0.05, 0.72 + 0.05, 0.5 / 0.8
    inside = size.cycle_verdicts(cycle_figures((margin + 1e-6,) * 2, ratio * 1.0001e-6, (level + 1e-6,) * 2),
                                 LIMITS, 0.8, 1e-6)
    past = size.cycle_verdicts(cycle_figures((margin - 1e-6,) * 2, ratio * 0.9999e-6, (level - 1e-6,) * 2),
                               LIMITS, 0.8, 1e-6)
    for name in size.CYCLE_CONSTRAINTS:
        assert inside[name].value <= 0 < past[name].value, name


def test_leakage_verdict_just_past_the_limit_and_for_a_lost_state():
    assert size.leakage_verdict(0.5 / 1.5 - 1e-6, "sf_hot", LIMITS).value <= 0
    assert size.leakage_verdict(0.5 / 1.5 + 1e-6, "sf_hot", LIMITS).value > 0
    assert 0 < size.leakage_verdict(math.inf, "sf_hot", LIMITS).value < math.inf


def test_area_verdict_just_past_the_limit():
    assert size.area_verdict(1.35 * 10 - 1e-6, 10.0, LIMITS).value <= 0
    assert size.area_verdict(1.35 * 10 + 1e-6, 10.0, LIMITS).value > 0


def evaluation(**values):
    verdicts = {name: size.Verdict(value, name) if value is not None else size.Verdict(1.0, "skipped", False)
                for name, value in values.items()}
    return size.Evaluation(1.0, "tt", verdicts, {})


def test_binding_names_the_worst_measured_constraint_of_the_least_violated_trial():
    near = evaluation(area=-0.1, hold0=0.02, hold1=-0.1, write_margin=None)
    far = evaluation(area=0.5, hold0=None, hold1=None, write_margin=None)
    for trials in ([(0, near), (1, far)], [(1, far), (0, near)]):
        name, verdict, number = size.binding(trials)
        assert (name, number) == ("hold0", 0)


def test_binding_counts_met_constraints_as_zero_in_either_order():
    near = evaluation(area=-0.5, hold0=-0.2, hold1=1.5, write_margin=-0.3)
    far = evaluation(area=0.9, hold0=0.9, hold1=0.9, write_margin=None)
    for trials in ([(0, near), (1, far)], [(1, far), (0, near)]):
        name, verdict, number = size.binding(trials)
        assert (name, number) == ("hold1", 0)


def test_binding_without_trials_fails():
    with pytest.raises(size.SizeError, match="no trial"):
        size.binding([])


# the study on the tiny tables

def tiny_settings(tmp_path, **changes):
    changes = {"mismatch_sigmas": 0.0} | changes
    path = settings_copy(tmp_path, trials=3, startup_trials=2, **changes)

    # the tiny tables hold M9 at 0.35 and 4 um only
    path.write_text(path.read_text().replace("M9 = {w = 0.55, l = 1.5}", "M9 = {w = 0.55, l = 4.0}"))
    return path


def test_holds_exactly_at_their_limit_get_the_write_and_read_figures(tmp_path, monkeypatch):
    setting = size.load_setting(SKY130, tiny_settings(tmp_path, area_ratio=10))
    limits = setting.limits

    # every high node exactly at the hold limit
    def solved(kit, cell, corners, *args, **kwargs):
        found = {}
        for corner in corners:
            level = limits["hold_fraction"] * corner.vdd + limits["hold_margin"]
            found[corner.name] = [hold(corner.name, state, level, bias=bias)
                                  for state in solve.STATES for bias in solve.BIASES]
        return found

    def adverse_levels(kit, sizes_file, corners, found_sigmas, sigmas, folder):
        level = {corner.name: limits["hold_fraction"] * corner.vdd + limits["hold_margin"] for corner in corners}
        return {(state, corner.name): (level[corner.name], level[corner.name])
                for state in solve.STATES for corner in corners}

    monkeypatch.setattr(solve, "solved", solved)
    monkeypatch.setattr(mismatch, "adverse_levels", adverse_levels)
    monkeypatch.setattr(cycle, "write_margin", lambda *args, **kwargs: {"0": 0.3, "1": 0.3})
    monkeypatch.setattr(cycle, "read_current", lambda *args, **kwargs: (1e-6, {}))
    monkeypatch.setattr(cycle, "written_level", lambda *args, **kwargs: {"0": (1.5, 0.0), "1": (1.5, 0.0)})
    sizer = size.Sizer(SKY130, setting, tables.TINY)
    evaluation = sizer.evaluate({name: options[0] for name, options in sizer.choices.items()})
    assert all(evaluation.verdicts[name].value == 0 for name in size.HOLD_CONSTRAINTS)
    assert set(size.CYCLE_CONSTRAINTS) <= set(evaluation.figures)
    for name in size.CYCLE_CONSTRAINTS:
        assert evaluation.verdicts[name].measured and evaluation.verdicts[name].value <= 0, name


def test_same_seed_gives_the_same_sizes(tmp_path):
    path = tiny_settings(tmp_path, write_margin_fraction=0.0, written_level_fraction=0.5, leakage_ratio=5)
    first = size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=lambda text: None)
    second = size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=lambda text: None)
    assert first[0] == second[0] and first[1] == second[1]
    assert [item[2] for item in first[3]] == [item[2] for item in second[3]]


def test_infeasible_area_names_the_area(tmp_path):
    path = tiny_settings(tmp_path, area_ratio=1.0)
    with pytest.raises(size.SizeError, match="binding constraint is area"):
        size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=lambda text: None)


def test_infeasible_hold_names_a_hold(tmp_path):
    path = tiny_settings(tmp_path, hold_fraction=0.99, leakage_ratio=5)
    with pytest.raises(size.SizeError, match=r"binding constraint is hold[01]"):
        size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=lambda text: None)


def test_infeasible_adverse_point_names_a_mismatch_hold(tmp_path):
    path = tiny_settings(tmp_path, mismatch_sigmas=4.5, leakage_ratio=5, write_margin_fraction=0.0,
                         written_level_fraction=0.5)
    with pytest.raises(size.SizeError, match=r"binding constraint is hold[01]_mismatch"):
        size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=lambda text: None)


def test_sizes_file_names_its_origin(tmp_path):
    setting = size.load_setting(SKY130)
    picked = {f"M{index}": (0.42, 0.15) for index in range(1, 9)} | {"M9": (0.42, 0.35)}
    text = size.sizes_text(SKY130, setting, 7, picked)
    target = tmp_path / "qsram9t.sizes.json"
    target.write_text(text)
    assert sizes.load(SKY130, "qsram9t", target)["M9"] == {"w": 0.42, "l": 0.35}
    assert '"seed": ' in text and '"trial": 7' in text and "stile-sizer size" in text


def test_a_study_prints_its_progress_every_ten_trials(tmp_path):
    path = tiny_settings(tmp_path, write_margin_fraction=0.0, written_level_fraction=0.5, leakage_ratio=5)
    path.write_text(path.read_text().replace("trials = 3\n", "trials = 25\n"))
    printed = []
    size.optimise(SKY130, size.load_setting(SKY130, path), tables.TINY, echo=printed.append)
    progress = [line for line in printed if " of 25 trials, " in line]
    assert [line.split(" of 25")[0] for line in progress] == ["size sky130: 10", "size sky130: 20"]
    assert all(line.endswith(" s") for line in progress)


def test_the_progress_line_names_the_best_feasible_objective_in_either_order():
    setting = size.load_setting(SKY130)
    feasible = size.Evaluation(0.2, "tt", {name: size.Verdict(-1.0, "") for name in size.CONSTRAINTS}, {})
    better = feasible._replace(objective=0.1)
    unmet = feasible._replace(objective=0.01, verdicts=feasible.verdicts | {"area": size.Verdict(0.1, "")})
    for ordered in ([feasible, better, unmet], [unmet, better, feasible]):
        line = size.progress(SKY130, setting, [(number, item, {}) for number, item in enumerate(ordered)], 2.0)
        assert "best feasible objective 0.1," in line and line.endswith("2.0 s")
    assert "no feasible trial yet" in size.progress(SKY130, setting, [(0, unmet, {})], 1.0)
