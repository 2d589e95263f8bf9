import json
import math
import re

import numpy as np
import pytest

from stile_sizer import benches, cli, cycle, kits, solve, tables, verify

SKY130 = kits.kit("sky130")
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


DESIGN = cycle.Design(vdd=0.8, process="ss", temp=27.0, start_ns=0.2, edge_ns=0.1, write_pulse_ns=2.0,
                            ramp_us=10.0)
PREDICTED = {"write_margin_0": 0.3, "write_margin_1": 0.3, "read_current": 1e-6, "written_level_0": 0.7,
             "written_level_1": 0.7}
VOLTAGES = ("write_margin_0", "write_margin_1", "written_level_0", "written_level_1")


def cycle_row(predicted, simulated, figure):
    return {row.figure: row for row in verify.compare_cycle(predicted, simulated)}[figure]


@pytest.mark.parametrize("figure", VOLTAGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_cycle_voltage_just_inside_fifty_millivolts_passes_either_way(figure, sign):
    row = cycle_row(PREDICTED, PREDICTED | {figure: PREDICTED[figure] + sign * 0.0499}, figure)
    assert row.miss == ""
    assert row.difference == pytest.approx(-sign * 0.0499)


@pytest.mark.parametrize("figure", VOLTAGES)
@pytest.mark.parametrize("sign", [1, -1])
def test_a_cycle_voltage_just_past_fifty_millivolts_misses_either_way(figure, sign):
    row = cycle_row(PREDICTED, PREDICTED | {figure: PREDICTED[figure] + sign * 0.0501}, figure)
    assert row.miss == f"{-sign * 50.1:+.3g} mV apart"


@pytest.mark.parametrize("ratio", [1.199, 0.801])
def test_a_read_current_just_inside_twenty_percent_passes_either_way(ratio):
    row = cycle_row(PREDICTED, PREDICTED | {"read_current": 1e-6 / ratio}, "read_current")
    assert row.miss == ""
    assert row.difference == pytest.approx(ratio - 1)


@pytest.mark.parametrize("ratio", [1.201, 0.799])
def test_a_read_current_just_past_twenty_percent_misses_either_way(ratio):
    row = cycle_row(PREDICTED, PREDICTED | {"read_current": 1e-6 / ratio}, "read_current")
    assert row.miss == f"{(ratio - 1) * 100:+.3g} % apart"


def test_a_read_current_that_is_not_positive_misses():
    assert cycle_row(PREDICTED, PREDICTED | {"read_current": -1e-12}, "read_current").miss == \
        "a read current that is not positive"


@pytest.mark.parametrize("side", ["predicted", "simulated"])
@pytest.mark.parametrize("figure", [*VOLTAGES, "read_current"])
def test_a_missing_cycle_figure_fails(side, figure):
    short = {key: value for key, value in PREDICTED.items() if key != figure}
    values = (short, PREDICTED) if side == "predicted" else (PREDICTED, short)
    with pytest.raises(verify.VerifyError, match=f"the {side} figures of qsram9t lack {figure}"):
        verify.compare_cycle(*values)


@pytest.mark.parametrize("side", ["predicted", "simulated"])
@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.3"])
def test_a_cycle_figure_that_is_not_a_finite_number_fails(side, value):
    garbled = PREDICTED | {"written_level_1": value}
    values = (garbled, PREDICTED) if side == "predicted" else (PREDICTED, garbled)
    with pytest.raises(verify.VerifyError, match="not a finite number"):
        verify.compare_cycle(*values)


def test_sram8t_compares_its_read_current_only():
    rows = verify.compare_cycle({"read_current": 2e-6}, {"read_current": 2e-6}, cell="sram8t")
    assert [row.figure for row in rows] == ["read_current"]


def netlist(tmp_path, cell):
    """The cell's template with every device at 0.42 by 0.15 um."""
    template = (verify.ROOT / "cells" / "sky130" / f"{cell}.spice.j2").read_text()
    file = tmp_path / f"{cell}.spice"
    file.write_text(re.sub(r"\{\{ M\d\.([wl]) \}\}", lambda found: "0.42" if found.group(1) == "w" else "0.15",
                           template))
    return file


def pwl_corners(body, source):
    """[(time in ns, level in V)] of a PWL source of the deck body."""
    found = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)$", body, re.M)
    assert found, f"no PWL source {source}"
    words = found.group(1).split()
    return [(in_nanoseconds(time), float(level)) for time, level in zip(words[::2], words[1::2])]


def in_nanoseconds(time):
    scales = {"p": 1e-3, "n": 1.0, "u": 1e3}
    return float(time[:-1]) * scales[time[-1]] if time[-1] in scales else float(time) * 1e9


def dc_level(body, source):
    found = re.search(rf"^{source} \S+ 0 (\S+)$", body, re.M)
    assert found, f"no source {source}"
    return float(found.group(1))


@pytest.mark.parametrize("state, written, other", [("0", "wbl", "wblb"), ("1", "wblb", "wbl")])
def test_the_written_level_waveforms_follow_the_cycle_design(tmp_path, state, written, other):
    design = DESIGN._replace(start_ns=0.3, edge_ns=0.05, write_pulse_ns=1.5)
    body = verify.level_body(design, netlist(tmp_path, "qsram9t"))
    start, edge, pulse = 0.3, 0.05, 1.5
    expected = {"wwl": [(0, 0), (start, 0), (start + edge, 0.8), (start + pulse, 0.8), (start + pulse + edge, 0)],
                "wwlb": [(0, 0.8), (start, 0.8), (start + edge, 0), (start + pulse, 0), (start + pulse + edge, 0.8)],
                written: [(0, 0.8), (start, 0.8), (start + edge, 0), (start + pulse + edge, 0),
                          (start + pulse + 2 * edge, 0.8)]}
    for port, corners in expected.items():
        found = pwl_corners(body, f"v{port}_level_{state}")
        assert np.array(found) == pytest.approx(np.array(corners, dtype=float), abs=1e-12)
    for port, level in {other: 0.8, "rbl": 0.8, "vdd": 0.8, "rwl": 0.0}.items():
        assert dc_level(body, f"v{port}_level_{state}") == level

    high = "qb" if state == "0" else "q"
    low = "q" if state == "0" else "qb"
    assert f"meas tran written_level_{state} find v(xlevel_{state}.{high}) at=1.8n" in body
    assert f"meas tran written_low_{state} find v(xlevel_{state}.{low}) at=1.8n" in body
    assert f".nodeset v(xlevel_{state}.{low})=0.8 v(xlevel_{state}.{high})=0" in body
    assert "tran 100p 2.4n 0 100p" in body and body.startswith(".option method=gear\n")
    assert f"rload_wwlb_level_{state} wwlb_level_{state} 0 1meg" in body
    assert "uic" not in body


@pytest.mark.parametrize("state, written, other", [("0", "wbl", "wblb"), ("1", "wblb", "wbl")])
def test_the_write_margin_ramps_the_written_bitline_with_m9_on(tmp_path, state, written, other):
    body = verify.read_margin_body(DESIGN, netlist(tmp_path, "qsram9t"))
    assert pwl_corners(body, f"v{written}_margin_{state}") == [(0, 0.8), (10000.0, 0)]
    assert f"v{written}_margin_{state} {written}_margin_{state} 0 pwl(0 0.8 10u 0)" in body
    for port, level in {"wwl": 0.8, "wwlb": 0.0, other: 0.8, "rbl": 0.8, "rwl": 0.0}.items():
        assert dc_level(body, f"v{port}_margin_{state}") == level
    assert (f"meas tran write_margin_{state} find v({written}_margin_{state}) "
            f"when v(xmargin_{state}.q)=v(xmargin_{state}.qb)") in body
    assert "tran 5n 10u 0 5n" in body


def test_the_read_op_holds_0_with_rwl_and_rbl_at_vdd(tmp_path):
    body = verify.read_margin_body(DESIGN, netlist(tmp_path, "qsram9t"))
    for port, level in {"wwl": 0.0, "wwlb": 0.8, "rwl": 0.8, "wbl": 0.8, "wblb": 0.8, "rbl": 0.8}.items():
        assert dc_level(body, f"v{port}_read") == level
    assert ".nodeset v(xread.qb)=0.8 v(xread.q)=0" in body
    assert "let read_current = -i(vrbl_read)" in body
    assert "print read_current read_q read_qb read_vv" in body


def test_sram8t_has_a_read_op_only(tmp_path):
    body = verify.read_margin_body(DESIGN, netlist(tmp_path, "sram8t"))
    assert "xread vdd_read 0 wwl_read rwl_read wbl_read wblb_read rbl_read sram8t" in body
    assert "wwlb" not in body and "tran" not in body and "margin" not in body
    assert "print read_current read_q read_qb\n" in body
    assert verify.cycle_runs("sram8t") == ("read_and_margin",)
    with pytest.raises(verify.VerifyError, match="no written-level check"):
        verify.level_body(DESIGN, netlist(tmp_path, "sram8t"))


NODES = ("q", "qb", "rn", "vv")
READ_MARGIN_LOG = """Circuit: stile-sizer sky130 ss 27 C
read_current = 8.628012e-07
read_q = 2.876235e-08
read_qb = 7.982805e-01
read_vv = 7.982805e-01
margin_start_q_0 = 8.000000e-01
margin_start_qb_0 = 5.149516e-02
write_margin_0      =  1.114856e-01
margin_start_q_1 = 5.149516e-02
margin_start_qb_1 = 8.000000e-01
write_margin_1      =  1.109438e-01
run complete
"""
LEVEL_LOG = """level_start_q_0 = 7.982798e-01
level_start_qb_0 = 2.876826e-08
written_level_0     =  7.983171e-01
written_low_0       =  -2.409564e-02
level_start_q_1 = 2.876826e-08
level_start_qb_1 = 7.982798e-01
written_level_1     =  7.986135e-01
written_low_1       =  -2.105361e-02
run complete
"""


def cycle_logs(read_margin=READ_MARGIN_LOG, level=LEVEL_LOG):
    found = verify.read_cycle(read_margin, "read_and_margin", "qsram9t", NODES)
    return found | verify.read_cycle(level, "written_level", "qsram9t", NODES)


def test_clean_cycle_logs_give_every_figure():
    found = verify.cycle_figures(cycle_logs(), "qsram9t")
    assert found["write_margin_1"] == pytest.approx(0.1109438)
    assert found["written_low_0"] == pytest.approx(-0.02409564)
    assert set(verify.CYCLE_FIGURES["qsram9t"]) <= set(found)
    assert verify.compare_cycle(found, found)


@pytest.mark.parametrize("fault, message", [
    (("write_margin_0      =  1.114856e-01\n", ""), "printed no value for write_margin_0"),
    (("read_vv = 7.982805e-01", "read_vv = 7.98x805e-01"), "not a number"),
    (("run complete\n", ""), "truncated"),
    (("write_margin_1      =  1.109438e-01", " meas tran write_margin_1 find v(wblb_margin_1) when "
      "v(xmargin_1.q)=vexprint2 failed!"), "no write margin for '1'"),
    (("read_q = 2.876235e-08", "Error: no such vector xread.q"), "no such vector"),
])
def test_a_garbled_read_and_margin_log_fails(fault, message):
    text = READ_MARGIN_LOG.replace(*fault)
    assert text != READ_MARGIN_LOG
    with pytest.raises(verify.VerifyError, match=message):
        cycle_logs(read_margin=text)


def test_a_truncated_level_log_fails():
    with pytest.raises(verify.VerifyError, match="written_level run of qsram9t"):
        cycle_logs(level=LEVEL_LOG[: LEVEL_LOG.index("written_level_1")])


def test_a_read_op_that_does_not_hold_0_fails():
    found = cycle_logs() | {"read_q": 0.79, "read_qb": 0.01}
    with pytest.raises(verify.VerifyError, match="does not hold '0'"):
        verify.cycle_figures(found, "qsram9t")


@pytest.mark.parametrize("kind", ["margin", "level"])
def test_a_write_that_does_not_start_in_the_old_state_fails(kind):
    found = cycle_logs() | {f"{kind}_start_q_0": 0.0, f"{kind}_start_qb_0": 0.8}
    with pytest.raises(verify.VerifyError, match=f"the {kind} instance writing '0' into qsram9t does not start "
                                                 f"holding '1'"):
        verify.cycle_figures(found, "qsram9t")


def test_a_used_cycle_folder_fails(tmp_path):
    (tmp_path / "cycle" / "qsram9t").mkdir(parents=True)
    with pytest.raises(verify.VerifyError, match="already in use"):
        verify.simulate_cycle(SKY130, runs=tmp_path)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(verify.VerifyError, match="no extracted netlist"):
        verify.simulate_cycle(SKY130, runs=tmp_path, extracted=tmp_path / "none.spice")


def test_the_cycle_report_names_the_netlist_of_the_written_level():
    found = verify.cycle_figures(cycle_logs(), "qsram9t")
    compared = verify.compare_cycle(found, found)
    assert "written levels on the extracted cell x.spice" in verify.cycle_report(compared, "case", DESIGN, found,
                                                                                extracted="x.spice")
    assert "written levels on the schematic" in verify.cycle_report(compared, "case", DESIGN, found)


def test_the_cycle_report_lists_every_figure():
    found = verify.cycle_figures(cycle_logs(), "qsram9t")
    compared = verify.compare_cycle(found | {"read_current": found["read_current"] * 1.3}, found)
    text = verify.cycle_report(compared, "case", DESIGN, found)
    assert "read_current" in text and "+30.00 %" in text and "+30 % apart" in text
    assert "ngspice write of '1' at 2.2 ns: Q 0.7986 V and QB -0.0211 V" in text
    assert text.endswith("1 of 5 figures miss")


def cycle_rows(missed):
    return verify.compare_cycle(PREDICTED, PREDICTED | ({"written_level_0": 0.6} if missed else {}))


@pytest.mark.parametrize("missed, listed, passed", [(False, False, True), (True, True, True),
                                                     (True, False, False), (False, True, False)])
def test_a_cycle_miss_passes_only_while_listed_and_a_listed_pass_fails(tmp_path, missed, listed, passed):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n" + ("sizer:verify:case  the written level misses\n" if listed else ""))
    result, text = verify.verdict([row(3.0)], "case", pending, cycle=cycle_rows(missed))
    assert result is passed
    if missed and not listed:
        assert text == "verify case: cycle figures miss and sizer:verify:case is not in signoff/pending"


def test_hold_and_cycle_misses_are_named_together(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    compared = [row(3.0)._replace(miss="QB 40 mV apart")]
    assert verify.verdict(compared, "case", pending, cycle=cycle_rows(True))[1].startswith(
        "verify case: hold rows and cycle figures miss")


def untabled_case(tmp_path):
    """The ratio-held case with M9 at a bin of pfet_01v8_lvt that the tiny tables do not hold."""
    data = json.loads((tables.ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json").read_text())
    data["devices"]["M9"] = {"w": 1.0, "l": 1.0}
    path = tmp_path / "qsram9t_untabled.sizes.json"
    path.write_text(json.dumps(data))
    return path


def test_a_case_size_without_a_table_fails_naming_the_size(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(verify, "RUNS", tmp_path / "runs")
    argv = ["verify", "--kit", "sky130", "--sizes", str(untabled_case(tmp_path)), "--tables", str(tables.TINY),
            "--jobs", "1"]
    assert cli.main(argv) == 1
    assert re.search(r"^stile-sizer verify: sky130 pfet_01v8_lvt \w+: W 1 um L 1 um is not a tabled size",
                     capsys.readouterr().err)
