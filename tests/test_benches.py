import numpy as np
import pytest

from stile_sizer import ROOT, benches
from stile_sizer.benches import BenchError

TIME = np.array([0.0, *benches.CHECKPOINTS])


def write(path, columns, time=TIME):
    names = ["time", *columns]
    rows = [" ".join(f"{value:.10e}" for value in (moment, *(column[index] for column in columns.values())))
            for index, moment in enumerate(time)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def relaxing(final, last_change_mv):
    """A node that reaches final, moving by last_change_mv over the last decade."""
    values = np.full(TIME.size, final)
    values[:-1] = final - last_change_mv / 1000
    values[0] = 0.0
    return values


def test_settled_just_inside(tmp_path):
    traces = benches.read_traces(write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.99)}))
    settled_by, change, node = benches.settling(traces, ["v(a)"])
    assert change == pytest.approx(0.99, abs=1e-6)
    assert node == "v(a)"


def test_unsettled_just_past(tmp_path):
    traces = benches.read_traces(write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 1.01)}))
    with pytest.raises(BenchError, match="has not settled"):
        benches.settling(traces, ["v(a)"])


@pytest.mark.parametrize("order", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_worst_node_in_either_order(tmp_path, order):
    columns = {"v(a)": relaxing(1.2, 0.3), "v(b)": relaxing(0.9, 0.6)}
    traces = benches.read_traces(write(tmp_path / "t.txt", {name: columns[name] for name in order}))
    _, change, node = benches.settling(traces, list(order))
    assert node == "v(b)"
    assert change == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_settled_by_is_the_latest_move(tmp_path, order):
    early = np.array([0, 1.0, 1.1, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])
    late = np.array([0, 0.5, 0.6, 0.7, 0.8, 0.9, 0.9, 0.9, 0.9])
    columns = [("v(a)", early), ("v(b)", late)][::1 if order else -1]
    traces = benches.read_traces(write(tmp_path / "t.txt", dict(columns)))
    settled_by, _, _ = benches.settling(traces, [name for name, _ in columns])
    assert settled_by == pytest.approx(1e-2)


def test_settling_without_a_node_fails(tmp_path):
    traces = benches.read_traces(write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)}))
    with pytest.raises(BenchError, match="no node was named for the settling check"):
        benches.settling(traces, [])


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no traces"):
        benches.read_traces(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)})
    path.write_text(path.read_text().replace("1.0000000000e-04", "1.0000000000e-0x", 1))
    with pytest.raises(BenchError, match="not a row of numbers"):
        benches.read_traces(path)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)})
    path.write_text(path.read_text() + "2.0e+01\n")
    with pytest.raises(BenchError, match="values where the header"):
        benches.read_traces(path)


def test_missing_header_fails(tmp_path):
    path = write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)})
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(BenchError, match="header"):
        benches.read_traces(path)


def test_truncated_transient_fails(tmp_path):
    traces = benches.read_traces(write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)[:-1]}, TIME[:-1]))
    with pytest.raises(BenchError, match="before the last checkpoint"):
        benches.settling(traces, ["v(a)"])


def test_absent_vector_fails(tmp_path):
    traces = benches.read_traces(write(tmp_path / "t.txt", {"v(a)": relaxing(1.2, 0.1)}))
    with pytest.raises(BenchError, match="no v\\(b\\)"):
        benches.settling(traces, ["v(b)"])


def hold_columns(bench, level, started_offset_mv=0.0, begin=None):
    cells = ("xzero", "xzero_low") if bench == "hold" else ("xone", "xone_low")
    node = "qb" if bench == "hold" else "q"
    columns = {"v(vdd)": np.full(TIME.size, 1.2)}
    final = level + started_offset_mv / 1000
    for cell in cells:
        high = np.full(TIME.size, final)
        if begin is not None:
            high[0] = begin
        columns |= {f"v({cell}.{node})": high, f"v({cell}.vv)": np.full(TIME.size, final)}
    return columns


def hold_runs(tmp_path, bench, level, started_offset_mv=0.0, begin=0.78):
    written = benches.read_traces(write(tmp_path / "written.txt", hold_columns(bench, level, begin=0.0)))
    started = benches.read_traces(write(tmp_path / "started.txt",
                                        hold_columns(bench, level, started_offset_mv, begin=begin)))
    return written, started


def test_hold_fraction_against_a_hand_calculation(tmp_path):
    figures = benches.hold_figures(*hold_runs(tmp_path, "hold", 0.9))
    assert figures["qb0_frac"] == pytest.approx(0.75)


def test_hold_one_fraction_against_a_hand_calculation(tmp_path):
    figures = benches.hold_one_figures(*hold_runs(tmp_path, "hold_one", 0.6))
    assert figures["q1_frac"] == pytest.approx(0.5)


def test_hold_needs_its_own_nodes(tmp_path):
    with pytest.raises(BenchError, match="no v\\(xzero.qb\\)"):
        benches.hold_figures(*hold_runs(tmp_path, "hold_one", 0.6))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("bench", ["hold", "hold_one"])
def test_started_low_just_inside(tmp_path, bench, sign):
    function = benches.hold_figures if bench == "hold" else benches.hold_one_figures
    figures = function(*hold_runs(tmp_path, bench, 0.9, sign * 0.9))
    assert figures["start_gap_mv"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("bench", ["hold", "hold_one"])
def test_started_low_just_past(tmp_path, bench, sign):
    function = benches.hold_figures if bench == "hold" else benches.hold_one_figures
    with pytest.raises(BenchError, match="0.65 VDD"):
        function(*hold_runs(tmp_path, bench, 0.9, sign * 1.1))


@pytest.mark.parametrize("order", [0, 1])
def test_start_gap_names_the_worst_node(tmp_path, order):
    nodes = ["v(a)", "v(b)"]
    written = {"v(a)": np.full(TIME.size, 1.0), "v(b)": np.full(TIME.size, 0.8)}
    started = {"v(a)": np.full(TIME.size, 1.0003), "v(b)": np.full(TIME.size, 0.8007)}
    if order:
        nodes.reverse()
    traces = [benches.read_traces(write(tmp_path / f"{name}.txt", {node: columns[node] for node in nodes}))
              for name, columns in (("written", written), ("started", started))]
    gap, node = benches.start_gap(*traces, nodes)
    assert node == "v(b)"
    assert gap == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("bench", ["hold", "hold_one"])
@pytest.mark.parametrize("sign", [1, -1])
def test_started_low_begins_within_ten_millivolts(tmp_path, bench, sign):
    function = benches.hold_figures if bench == "hold" else benches.hold_one_figures
    function(*hold_runs(tmp_path, bench, 0.9, begin=0.78 + sign * 0.009))
    with pytest.raises(BenchError, match="began the run started low"):
        function(*hold_runs(tmp_path, bench, 0.9, begin=0.78 + sign * 0.011))


@pytest.mark.parametrize("begin", [0.0217, 0.0017])
def test_started_low_begun_exactly_ten_millivolts_off_fails(begin):
    # An 18 mV supply keeps both levels fine enough in binary that the difference comes out at 10 mV exactly.
    started = {"v(vdd)": np.array([0.018]), "v(xzero.qb)": np.array([begin])}
    assert abs(begin - benches.START_FRACTION * 0.018) * 1000 == benches.START_MV
    with pytest.raises(BenchError, match="began the run started low"):
        benches.check_start(started, "v(xzero.qb)")


def test_started_low_run_that_was_written_fails(tmp_path):
    with pytest.raises(BenchError, match="began the run started low at 0 V"):
        benches.hold_figures(*hold_runs(tmp_path, "hold", 0.9, begin=0.0))


def test_missing_started_low_run_fails(tmp_path):
    write(tmp_path / benches.TRACES, hold_columns("hold", 0.9))
    with pytest.raises(BenchError, match="no traces"):
        benches.measure("hold", tmp_path)


def test_measure_reads_both_runs(tmp_path):
    write(tmp_path / benches.TRACES, hold_columns("hold", 0.9, begin=0.0))
    write(tmp_path / benches.STARTED_LOW, hold_columns("hold", 0.9, -0.4, begin=0.78))
    figures = benches.measure("hold", tmp_path)
    assert figures["start_gap_mv"] == pytest.approx(0.4, abs=1e-6)


def leak_columns(currents, flipped=""):
    columns = {}
    for cell, (stored, extra) in benches.LEAK_CELLS.items():
        high, low = (1.2, 0.0) if (stored == 1) != (cell == flipped) else (0.0, 1.2)
        columns |= {f"v(x{cell}.q)": np.full(TIME.size, high), f"v(x{cell}.qb)": np.full(TIME.size, low)}
        if extra:
            columns[f"v(x{cell}.vv)"] = np.full(TIME.size, 1.2)
        for index, source in enumerate(benches.leak_sources(cell, stored)):
            columns[f"i({source})"] = np.full(TIME.size, -currents[cell] * 1e-12 / (2 ** (index + 1)))
    return columns


def test_leak_ratio_against_a_hand_calculation(tmp_path):
    # each cell's four sources carry 1/2, 1/4, 1/8 and 1/16 of its current, so the sums are 15/16 of the figures given
    currents = {"nine_zero": 4.0, "nine_one": 2.0, "eight_zero": 8.0, "eight_one": 10.0, "same_zero": 16.0,
                "same_one": 5.0}
    figures = benches.leak_figures(benches.read_traces(write(tmp_path / "t.txt", leak_columns(currents))))
    assert figures["nine_one_pa"] == pytest.approx(2.0 * 15 / 16)
    assert figures["hold1_ratio"] == pytest.approx(0.2)
    assert figures["hold0_ratio"] == pytest.approx(0.5)


def test_same_size_ratio_against_a_hand_calculation(tmp_path):
    currents = {"nine_zero": 3.0, "nine_one": 1.5, "eight_zero": 6.0, "eight_one": 6.0, "same_zero": 12.0,
                "same_one": 2.5}
    figures = benches.leak_figures(benches.read_traces(write(tmp_path / "t.txt", leak_columns(currents))))
    assert figures["same_one_pa"] == pytest.approx(2.5 * 15 / 16)
    assert figures["hold1_ratio_same_size"] == pytest.approx(0.6)
    assert figures["hold0_ratio_same_size"] == pytest.approx(0.25)
    assert figures["hold1_ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize("cell", ["nine_one", "eight_zero", "same_zero", "same_one"])
def test_leak_refuses_a_lost_state(tmp_path, cell):
    currents = dict.fromkeys(benches.LEAK_CELLS, 5.0)
    with pytest.raises(BenchError, match=f"x{cell} was written"):
        benches.leak_figures(benches.read_traces(write(tmp_path / "t.txt", leak_columns(currents, flipped=cell))))


def test_leak_prints_no_figure_when_a_same_size_cell_lost_its_state(tmp_path, capsys):
    write(tmp_path / benches.TRACES, leak_columns(dict.fromkeys(benches.LEAK_CELLS, 5.0), flipped="same_one"))
    assert benches.main(["leak", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "Error: leak: xsame_one was written 1 and now holds Q = 0 V, QB = 1.2 V, so its leakage is not reported"]


def test_leak_deck_saves_every_vector_of_its_cells():
    lines = (ROOT / "benches" / "leak.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    saved = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        saved += line[1:].split()
    wanted = set(leak_columns(dict.fromkeys(benches.LEAK_CELLS, 1.0)))
    assert wanted <= set(saved)


def test_leak_refuses_a_negative_current(tmp_path):
    currents = dict.fromkeys(benches.LEAK_CELLS, 5.0) | {"eight_one": -1.0}
    with pytest.raises(BenchError, match="draws current"):
        benches.leak_figures(benches.read_traces(write(tmp_path / "t.txt", leak_columns(currents))))


def test_main_prints_error_and_fails(tmp_path, capsys):
    assert benches.main(["hold", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("Error: hold:")
