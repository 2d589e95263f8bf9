import math

import numpy as np
import pytest

from stile_sizer import benches, solve, verify

TIME = np.array([0.0, *benches.CHECKPOINTS])
LEVELS = {"q": 0.0, "qb": 0.8, "vv": 0.8}


def hold(levels=LEVELS, leakage=1e-12, lost=False):
    return solve.Hold("qsram9t", "tt", "0", "high", dict(levels), leakage, lost)


def simulated(levels=LEVELS, leakage=1e-12, lost=False, undecided=""):
    return verify.Simulated(dict(levels), leakage, lost, undecided)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_node_just_inside_thirty_millivolts_passes_either_way(sign):
    node, gap, _, miss = verify.compare(hold(), simulated(LEVELS | {"qb": 0.8 + sign * 0.0299}))
    assert (node, miss) == ("qb", "")
    assert gap == pytest.approx(29.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_node_just_past_thirty_millivolts_misses_either_way(sign):
    _, gap, _, miss = verify.compare(hold(), simulated(LEVELS | {"vv": 0.8 + sign * 0.0301}))
    assert miss == "VV 30.1 mV apart"
    assert gap == pytest.approx(30.1)


@pytest.mark.parametrize("ratio", [1.49, 1 / 1.49])
def test_a_leakage_just_inside_one_and_a_half_times_passes_either_way(ratio):
    _, _, factor, miss = verify.compare(hold(leakage=1e-12), simulated(leakage=1e-12 * ratio))
    assert miss == ""
    assert factor == pytest.approx(1.49)


@pytest.mark.parametrize("ratio", [1.51, 1 / 1.51])
def test_a_leakage_just_past_one_and_a_half_times_misses_either_way(ratio):
    _, _, factor, miss = verify.compare(hold(leakage=1e-12), simulated(leakage=1e-12 * ratio))
    assert miss == "leakage 1.51 times apart"


@pytest.mark.parametrize("first, second", [("q", "qb"), ("qb", "q")])
def test_the_worst_node_is_picked_in_either_order(first, second):
    levels = {first: LEVELS[first] + 0.005, second: LEVELS[second] + 0.012, "vv": 0.8}
    node, gap, _, _ = verify.compare(hold(), simulated(levels))
    assert node == second and gap == pytest.approx(12.0)


def row(gap):
    return verify.Row("qsram9t", "tt", "0", "high", hold(), simulated(), "qb", gap, 1.0, "")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_row_is_picked_in_either_order(order):
    rows = [row(3.0), row(7.0), row(math.nan)][::order]
    assert verify.worst(rows).node_mv == 7.0
    assert verify.worst([row(math.nan)]) is None


@pytest.mark.parametrize("predicted, simulated_lost", [(True, False), (False, True)])
def test_a_state_lost_by_one_side_only_misses(predicted, simulated_lost):
    miss = verify.compare(hold(lost=predicted), simulated(lost=simulated_lost))[3]
    assert "loses" in miss or "keeps" in miss


def test_a_state_lost_by_both_sides_agrees():
    assert verify.compare(hold(lost=True), simulated(LEVELS | {"qb": 0.1}, lost=True))[3] == ""


def test_an_undecided_simulation_misses():
    miss = verify.compare(hold(), simulated(undecided="v(xnine_0_high.qb) moved 2 mV"))[3]
    assert miss.startswith("ngspice left the state undecided")


def test_a_leakage_that_is_not_positive_misses():
    assert verify.compare(hold(), simulated(leakage=-1e-15))[3] == "a leakage that is not positive"


def test_the_bitlines_of_each_instance():
    assert verify.bitlines("0", "high", "written") == {"wbl": "write_data", "wblb": ""}
    assert verify.bitlines("0", "low", "written") == {"wbl": "write_data", "wblb": "left_low"}
    assert verify.bitlines("0", "low", "opposite") == {"wbl": "", "wblb": "written_low"}
    assert verify.bitlines("1", "low", "opposite") == {"wbl": "written_low", "wblb": ""}
    assert verify.sources("qsram9t", "1", "low", "written") == {
        "vdd_nine_1_low": True, "vrbl_nine_1_low": True, "v.xwbl_nine_1_low.vline": False,
        "v.xwblb_nine_1_low.vline": True}


def test_the_deck_reuses_the_hold_biases_and_starts_each_high_node_at_0_65_vdd():
    body = verify.deck_body(1.2, ["/a/qsram9t.spice", "/a/sram8t.spice"])
    assert f'.include "{verify.BIASES_FILE}"' in body
    assert "xnine_0_low vdd_nine_0_low vss wwl wwlb rwl wbl_nine_0_low wblb_nine_0_low rbl_nine_0_low qsram9t" in body
    assert ".ic v(xnine_0_low_opposite.q)={0.65*vdd*(1-written)}" in body
    assert "pwl" not in body
    assert body.count("alterparam written=0") == 1


def traces(levels_of, time=TIME, drop="", last_change=0.0):
    """Columns of one run of the verify deck: every instance at the levels that levels_of gives, settled."""
    columns = {"v(vdd)": np.full(time.size, 1.2)}
    for cell, state, bias, start in verify.rows():
        written = solve.written_state(state, start)
        for node, probe in zip(verify.node_names(cell), verify.probes(cell, state, bias, start)):
            values = np.full(time.size, levels_of(cell, written, node))
            values[-1] += last_change / 1000
            columns[probe] = values
        for source in verify.sources(cell, state, bias, start):
            columns[f"i({source})"] = np.full(time.size, -1e-12)
    columns.pop(drop, None)
    return columns


def levels(cell, written, node):
    found = {"q": 0.0, "qb": 0.0, "vv": 1.1, "rn": 0.0}
    found[solve.HIGH_NODE[written]] = 1.1
    return found[node]


def write(path, columns):
    names = ["time", *columns]
    lines = [" ".join(f"{value:.10e}" for value in (TIME[index], *(column[index] for column in columns.values())))
             for index in range(TIME.size)]
    path.write_text(" ".join(names) + "\n" + "\n".join(lines) + "\n")
    return path


def runs(tmp_path, written_columns, started_columns):
    high = {probe for probe in started_columns if probe.startswith("v(x")}
    for cell, state, bias, start in verify.rows():
        written = solve.written_state(state, start)
        probe = f"v({verify.instance(cell, state, bias, start)}.{solve.HIGH_NODE[written]})"
        if probe in high:
            started_columns[probe] = started_columns[probe].copy()
            started_columns[probe][0] = 0.78
    write(tmp_path / benches.TRACES, written_columns)
    write(tmp_path / benches.STARTED_LOW, started_columns)
    return verify.read_runs(tmp_path)


def test_settled_runs_give_a_held_state_and_its_leakage(tmp_path):
    found = verify.measure(*runs(tmp_path, traces(levels), traces(levels)))
    assert len(found) == 8
    result = found[("qsram9t", "0", "low")]
    assert result.levels == {"q": 0.0, "qb": 1.1, "vv": 1.1, "rn": 0.0}
    assert not result.lost and result.undecided == ""
    assert result.leakage == pytest.approx(3e-12)
    assert found[("sram8t", "1", "high")].leakage == pytest.approx(4e-12)


def test_a_node_moving_over_the_last_decade_is_undecided(tmp_path):
    found = verify.measure(*runs(tmp_path, traces(levels, last_change=1.5), traces(levels)))
    assert "moved by 1.5 mV over the last decade" in found[("qsram9t", "0", "high")].undecided


def test_one_root_for_both_writes_is_lost(tmp_path):
    def both_low(cell, written, node):
        return {"q": 0.04, "qb": 0.05, "vv": 0.2, "rn": 0.0}[node]

    found = verify.measure(*runs(tmp_path, traces(both_low), traces(both_low)))
    assert all(result.lost for result in found.values())


def test_a_run_started_away_from_0_65_vdd_is_undecided(tmp_path):
    written, started_run = runs(tmp_path, traces(levels), traces(levels))
    started_run["v(xeight_1_high.q)"][0] = 0.7
    found = verify.measure(written, started_run)
    assert "began the run started low at 0.7 V" in found[("sram8t", "1", "high")].undecided
    assert found[("sram8t", "0", "high")].undecided == ""


def test_runs_that_end_apart_are_undecided(tmp_path):
    written, started_run = runs(tmp_path, traces(levels), traces(levels))
    started_run["v(xnine_1_low.q)"] = started_run["v(xnine_1_low.q)"] - 0.002
    assert "not decided" in verify.measure(written, started_run)[("qsram9t", "1", "low")].undecided


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no i\\(vdd_eight_1_low\\)"):
        verify.measure(*runs(tmp_path, traces(levels, drop="i(vdd_eight_1_low)"), traces(levels)))
    with pytest.raises(verify.VerifyError, match="no v\\(vdd\\)"):
        verify.measure(*runs(tmp_path, traces(levels), traces(levels, drop="v(vdd)")))


def test_a_run_that_stops_before_ten_seconds_fails(tmp_path):
    written, started_run = runs(tmp_path, traces(levels), traces(levels))
    short = {name: values[:-1] for name, values in written.items()}
    with pytest.raises(verify.VerifyError, match="before the last checkpoint"):
        verify.measure(short, started_run)


def test_a_garbled_or_missing_output_fails(tmp_path):
    runs(tmp_path, traces(levels), traces(levels))
    path = tmp_path / benches.TRACES
    path.write_text(path.read_text().replace("1.1000000000e+00", "1.1000000000e+0x", 1))
    with pytest.raises(verify.VerifyError, match="not a row of numbers"):
        verify.read_runs(tmp_path)
    (tmp_path / benches.STARTED_LOW).unlink()
    path.write_text(path.read_text().replace("e+0x", "e+00"))
    with pytest.raises(verify.VerifyError, match="no traces"):
        verify.read_runs(tmp_path)


@pytest.mark.parametrize("missed, listed, passed", [(False, False, True), (True, True, True),
                                                     (True, False, False), (False, True, False)])
def test_a_miss_passes_only_while_listed_and_a_listed_pass_fails(tmp_path, missed, listed, passed):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + ("sizer:verify:case  two rows miss\n" if listed else ""))
    compared = [row(3.0)._replace(miss="QB 40 mV apart" if missed else "")]
    assert verify.verdict(compared, "case", pending)[0] is passed


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="missing"):
        verify.verdict([row(3.0)], "case", tmp_path / "absent")
