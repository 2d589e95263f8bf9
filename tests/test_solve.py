import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from stile_sizer import ROOT, benches, fit, kits, solve, tables

SKY130 = kits.kit("sky130")
TINY = tables.TINY
RATIO_HELD = tables.ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"
CORNERS = {corner.name: corner for corner in tables.corners(SKY130)}
VDD = 1.2


class Resistor:
    def __init__(self, one, other, ohms):
        self.one, self.other, self.ohms = one, other, ohms

    def flows(self, voltages, rows):
        current = (voltages[self.one] - voltages[self.other]) / self.ohms
        return [(self.one, current), (self.other, -current)]

    def slopes(self, voltages, rows):
        conductance = 1 / self.ohms
        return [(self.one, self.one, conductance), (self.one, self.other, -conductance),
                (self.other, self.one, -conductance), (self.other, self.other, conductance)]


class Sink:
    """A fixed current drawn from a node, whatever its voltage."""

    def __init__(self, node, amperes):
        self.node, self.amperes = node, amperes

    def flows(self, voltages, rows):
        return [(self.node, np.full(len(rows), self.amperes))]

    def slopes(self, voltages, rows):
        return []


class Cubic:
    """Current into the element of k (v - a)(v - b)(v - c) with a < b < c, so that a and c are stable roots of a
    node it loads alone and b is unstable."""

    def __init__(self, node, roots, k=1e-9):
        self.node, self.roots, self.k = node, roots, k

    def flows(self, voltages, rows):
        v = voltages[self.node]
        a, b, c = self.roots
        return [(self.node, self.k * (v - a) * (v - b) * (v - c))]

    def slopes(self, voltages, rows):
        v = voltages[self.node]
        a, b, c = self.roots
        return [(self.node, self.node, self.k * ((v - b) * (v - c) + (v - a) * (v - c) + (v - a) * (v - b)))]


def one_node(elements, start):
    circuit = solve.Circuit(elements, ["mid"], {"vdd": [VDD], "vss": [0.0]})
    return circuit, solve.settle(circuit, np.array([[start]]), np.array([0]))


def test_a_divider_settles_at_its_hand_worked_root():
    # 1.2 V across 1 Mohm over 3 Mohm leaves 1.2 * 3 / 4 = 0.9 V at the middle
    circuit, root = one_node([Resistor("vdd", "mid", 1e6), Resistor("mid", "vss", 3e6)], 0.0)
    assert root[0, 0] == pytest.approx(0.9, abs=1e-6)
    assert solve.unstable(circuit, root, np.array([0]))[0] < 0


def test_a_node_with_no_root_between_the_rails_fails():
    # 1 Mohm from 1.2 V cannot feed 10 uA, so the node would need -8.8 V
    with pytest.raises(solve.RowError) as caught:
        one_node([Resistor("vdd", "mid", 1e6), Sink("mid", 1e-5)], 0.6)
    assert caught.value.kind is solve.NoRootError
    assert "mid" in caught.value.text


def test_the_settling_finds_the_stable_root_of_each_side():
    element = Cubic("mid", (0.3, 0.6, 0.9))
    assert one_node([element], 0.0)[1][0, 0] == pytest.approx(0.3, abs=1e-6)
    assert one_node([element], 1.2)[1][0, 0] == pytest.approx(0.9, abs=1e-6)


def test_the_stability_of_each_root_of_a_cubic():
    circuit = solve.Circuit([Cubic("mid", (0.3, 0.6, 0.9))], ["mid"], {"vdd": [VDD], "vss": [0.0]})
    growth = solve.unstable(circuit, np.array([[0.3], [0.6], [0.9]]), np.zeros(3, dtype=int))
    assert growth[0] < 0 and growth[1] > 0 and growth[2] < 0
    assert growth[1] == pytest.approx(1e-9 * 0.3 * 0.3, rel=1e-3)


def two_node_cell(qb_element):
    """q held near 0.1 V by a divider and qb loaded by qb_element, with the fixed nodes of the hold biases."""
    fixed = solve.bias_voltages(VDD, solve.cases())
    elements = [Resistor("vdd", "q", 11e6), Resistor("q", "vss", 1e6), qb_element]
    return solve.Circuit(elements, ["q", "qb"], fixed)


def test_two_stable_roots_in_one_basin_fail():
    # the written cell starts qb at 1.2 V and settles at 1.1 V, the one started at 0.78 V settles at 0.7 V
    circuit = two_node_cell(Cubic("qb", (0.7, 0.9, 1.1)))
    with pytest.raises(solve.TwoRootsError, match="hold '0' with bitlines high"):
        solve.held_states(circuit, "test", CORNERS["tt"])


def test_a_start_on_an_unstable_root_fails():
    # the run started at 0.65 VDD begins on the unstable root and has no current to leave it
    start = benches.START_FRACTION * VDD
    circuit = two_node_cell(Cubic("qb", (start - 0.3, start, start + 0.3)))
    with pytest.raises(solve.UnstableError, match="started start"):
        solve.held_states(circuit, "test", CORNERS["tt"])


def test_a_cell_with_one_root_stores_nothing():
    # qb is pulled to 0.5 V whatever was written, so both writes end at one root
    circuit = two_node_cell(Resistor("qb", "vss", 1e6))
    circuit.elements.append(Resistor("vdd", "qb", 1.4e6))
    found = solve.held_states(circuit, "test", CORNERS["tt"])
    assert all(hold.lost for hold in found)


def test_a_point_outside_the_tables_names_corner_state_and_device():
    with pytest.raises(solve.LeftTablesError, match=r"at ss, hold '0'.*M3: sky130 pfet_01v8"):
        solve.holds(SKY130, "qsram9t", CORNERS["ss"], None, TINY, {"M3": -0.5})


def test_a_shift_of_an_instance_the_cell_lacks_fails():
    with pytest.raises(solve.SolveError, match="no instance M9"):
        solve.holds(SKY130, "sram8t", CORNERS["tt"], None, TINY, {"M9": 0.01})


def test_an_unknown_kit_fails():
    found = subprocess.run([sys.executable, "-m", "stile_sizer", "solve", "--kit", "nokit"], cwd=tables.ROOT,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert found.returncode == 1
    assert "nokit" in found.stderr


def off_current(device, corner="tt"):
    table = tables.find(SKY130, device, corner, TINY)
    law = fit.load(table)[table.index(0.42, 0.15)]
    return math.exp(fit.law(law, 0.0, VDD, 0.0, 27.0))


def test_the_leakage_of_a_held_zero_against_the_fitted_law_by_hand():
    # With Q at VSS and QB at VDD, M2, M3, M4 and M8 each see the full supply with Vgs = 0, and M5 sees none.
    hold = solve.holds(SKY130, "sram8t", CORNERS["tt"], None, TINY)[0]
    assert (hold.state, hold.bias, hold.lost) == ("0", "high", False)
    by_hand = 3 * off_current("nfet_01v8") + off_current("pfet_01v8")
    assert hold.leakage == pytest.approx(by_hand, rel=0.25)


def test_the_committed_cell_holds_both_states_near_the_rails_at_tt():
    found = solve.holds(SKY130, "qsram9t", CORNERS["tt"], None, TINY)
    assert [(hold.state, hold.bias) for hold in found] == [("0", "high"), ("0", "low"), ("1", "high"), ("1", "low")]
    for hold in found:
        high, low = ("qb", "q") if hold.state == "0" else ("q", "qb")
        assert not hold.lost
        assert hold.levels[high] > 0.95 * VDD and hold.levels[low] < 0.01 * VDD
        assert hold.levels["vv"] == pytest.approx(hold.levels[high], abs=1e-3)


def test_the_ratio_held_case_settles_between_the_rails_at_tt_and_loses_its_state_at_sf():
    held = solve.holds(SKY130, "qsram9t", CORNERS["tt"], RATIO_HELD, TINY)
    assert all(0.6 < hold.levels["vv"] < 1.0 and not hold.lost for hold in held)
    assert all(hold.lost for hold in solve.holds(SKY130, "qsram9t", CORNERS["sf"], RATIO_HELD, TINY))


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_pair_each_corner_in_either_order(order):
    def hold(cell, corner, leakage, lost=False):
        return solve.Hold(cell, corner, "1", "high", {"q": 1.0, "qb": 0.0}, leakage, lost)

    found = [hold("qsram9t", "tt", 2.0), hold("sram8t", "tt", 8.0), hold("qsram9t", "ss", 3.0),
             hold("sram8t", "ss", 2.0), hold("qsram9t", "sf", 1.0, lost=True), hold("sram8t", "sf", 1.0)][::order]
    ratios = solve.ratios(found)
    assert ratios["tt"] == pytest.approx(0.25) and ratios["ss"] == pytest.approx(1.5)
    assert math.isnan(ratios["sf"])


def shifted_cells(sigma):
    """(cell, sizes file, shifts) with every device at +5 and at -5 times sigma(device, w, l)."""
    for cell, sizes_file in (("qsram9t", None), ("sram8t", None), ("qsram9t", RATIO_HELD)):
        instances, _ = solve.cell_devices(SKY130, cell, sizes_file)
        for sign in (1, -1):
            yield cell, sizes_file, {name: sign * 5 * sigma(device, w, l)
                                     for name, (*_, device, w, l) in instances.items()}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_hold_solves_inside_the_tiny_table_with_every_vt_shifted_five_sigma_of_the_slope(corner):
    for cell, sizes_file, shifts in shifted_cells(lambda device, w, l: SKY130.vt_slope(device) / math.sqrt(w * l)):
        assert len(solve.holds(SKY130, cell, CORNERS[corner], sizes_file, TINY, shifts)) == 4


# Every VT shifted by 5 sigma of the kit's whole term the same way can leave a cell with one root, which the
# solve reports, so only a solve that leaves the table fails here.
@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_hold_stays_inside_the_tiny_table_with_every_vt_shifted_five_sigma(corner):
    for cell, sizes_file, shifts in shifted_cells(SKY130.vt_sigma):
        try:
            found = solve.holds(SKY130, cell, CORNERS[corner], sizes_file, TINY, shifts)
        except solve.SolveError as error:
            assert not isinstance(error, solve.LeftTablesError), str(error)
        else:
            assert len(found) == 4


# the batch over corners

def exchanged_tables(tmp_path, one, other):
    """A copy of the tiny tables with the tables and fits of two corners at one temperature exchanged."""
    folder = tmp_path / "tables"
    shutil.copytree(TINY, folder)
    for device in SKY130.devices:
        place = folder / "sky130" / device
        for suffix in (".npz", ".fit.json"):
            first, second = place / f"{one.label}{suffix}", place / f"{other.label}{suffix}"
            swap = place / f"swap{suffix}"
            first.rename(swap)
            second.rename(first)
            swap.rename(second)
    return folder


@pytest.mark.parametrize("order", [("tt", "sf"), ("sf", "tt")])
def test_the_batched_levels_follow_the_tables_of_their_corner_in_either_order(tmp_path, order):
    # a case whose QB sits well apart at the two corners, so that the exchange shows
    case = ROOT / "tests" / "cases" / "qsram9t_65393ef.sizes.json"
    tt, sf = CORNERS["tt"], CORNERS["sf"]
    own = solve.solved(SKY130, "qsram9t", [tt, sf], case, TINY)
    swapped = solve.solved(SKY130, "qsram9t", [CORNERS[name] for name in order], case,
                           exchanged_tables(tmp_path, tt, sf))
    for corner, other in (("tt", "sf"), ("sf", "tt")):
        for found, expected in zip(swapped[corner], own[other]):
            assert found.levels == pytest.approx(expected.levels, abs=1e-7)
            assert found.leakage == pytest.approx(expected.leakage, rel=1e-6)
    assert own["sf"][1].levels["qb"] < own["tt"][1].levels["qb"] - 0.01


# Numbers of the per-row solve that the batch replaced, printed by tests/cases/hold_levels_65393ef.py on that
# commit and held in tests/cases/hold_levels_65393ef.json.
TODAY = json.loads((ROOT / "tests" / "cases" / "hold_levels_65393ef.json").read_text())


@pytest.mark.parametrize("sizes_file, corner", sorted({(item["sizes"], item["corner"]) for item in TODAY["holds"]}))
def test_the_batched_solve_keeps_the_levels_of_the_per_row_solve(sizes_file, corner):
    found = solve.holds(SKY130, "qsram9t", CORNERS[corner], ROOT / sizes_file, TINY)
    expected = [item for item in TODAY["holds"] if (item["sizes"], item["corner"]) == (sizes_file, corner)]
    assert [(hold.state, hold.bias) for hold in found] == [(item["state"], item["bias"]) for item in expected]
    for hold, item in zip(found, expected):
        assert hold.lost == item["lost"]
        assert hold.levels == pytest.approx(item["levels"], abs=1e-4)
        assert hold.leakage == pytest.approx(item["leakage"], rel=0.01)


def test_the_jacobian_is_the_slope_of_the_node_currents():
    rows = solve.cases()
    circuit = solve.build(SKY130, "qsram9t", CORNERS["sf"], None, TINY, None, rows)
    generator = np.random.default_rng(3)
    voltages = generator.uniform(0.05, 1.15, (len(rows), len(circuit.unknown)))
    index = np.arange(len(rows))
    _, size, slopes = circuit.jacobian(voltages, index)
    step = 1e-7

    # A difference of two node currents carries the rounding of the largest current at the node.
    noise = 1e-15 * size / step
    for node in range(len(circuit.unknown)):
        up, down = voltages.copy(), voltages.copy()
        up[:, node] += step
        down[:, node] -= step
        expected = (circuit.kcl(up, index)[0] - circuit.kcl(down, index)[0]) / (2 * step)
        assert np.all(np.abs(slopes[:, :, node] - expected) <= 1e-3 * np.abs(expected) + noise), node
