import json

import numpy as np
import pytest

from stile_sizer import ROOT, cycle, extracted, kits, netlists, sizes, solve, tables

SKY130 = kits.kit("sky130")
PAIR = ROOT / "tests" / "cases" / "extracted_pair.spice"
PAIR_INSTANCES = {"M1": ("mid", "a", "vss", "vss", "nfet_01v8", 0.42, 0.15),
                  "M2": ("b", "mid", "vss", "vss", "nfet_01v8", 0.55, 0.18)}


def test_a_nets_wiring_is_the_hand_sum_of_its_capacitors():
    netlist = extracted.read(PAIR)

    # mid: 1.5 fF to VSS, 0.2 fF to A and 0.25 fF to B, each on a piece of mid; the 0.3 fF between two pieces of
    # mid joins no other net
    assert netlist.wiring("mid") == pytest.approx(1.95e-15, rel=1e-9)
    assert netlist.wiring("b") == pytest.approx(0.29e-15, rel=1e-9)
    assert netlist.wiring("a") == pytest.approx(0.2e-15, rel=1e-9)
    assert netlist.cell == "pair" and netlist.ports == ("a", "b", "vss")
    second = netlist.devices[1]
    assert (second.drain, second.gate, second.source) == ("vss", "mid", "b")
    assert (second.w, second.l, second.geometry["as"]) == (0.55, 0.18, 0.11)


def test_a_node_missing_from_the_netlist_fails():
    with pytest.raises(extracted.ExtractedError, match="has no node qb"):
        extracted.read(PAIR).wiring("qb")


@pytest.mark.parametrize("fault, message", [
    (("C3 B__label2xt0 VSS 4e-17", "C3 B__label2xt0 VSS four"), "'four' is not a number"),
    (("R1 B B__label2xt0 80", "M1 B B__label2xt0 80"), "an unreadable line"),
    (("+ as=0.11 ps=1.3 w=0.55 l=0.18", "+ as=0.11 ps=1.3 w=0.55"), "X1 gives no l"),
    (("X0 mid A VSS VSS sky130_fd_pr__nfet_01v8", "X0 mid A VSS sky130_fd_pr__nfet_01v8"), "fewer than four nets"),
    (("R0 mid mid__label1xt0 120.5", "R0 mid A 120.5"), "join the nets a, mid"),
    ((".ends pair", ""), "no whole subcircuit"),
    ((".subckt pair A B VSS", ".subckt other A\n.subckt pair A B VSS"), "a second or empty .subckt"),
    (("C4 B mid__label1xt0 0.25f", "C4 B mid__label1xt0 0.25f\n.ends pair\nC5 A VSS 1f"), "after the end"),
])
def test_a_garbled_netlist_fails(tmp_path, fault, message):
    text = PAIR.read_text()
    assert fault[0] in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(*fault))
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.read(garbled)


def test_a_missing_or_unreadable_netlist_fails(tmp_path):
    with pytest.raises(extracted.ExtractedError, match="no extracted netlist"):
        extracted.read(tmp_path / "none.spice")
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00 not text")
    with pytest.raises(extracted.ExtractedError, match="not a netlist"):
        extracted.read(binary)
    half = tmp_path / "half.spice"
    half.write_text(PAIR.read_text()[:300])
    with pytest.raises(extracted.ExtractedError):
        extracted.read(half)


def test_devices_are_matched_by_gate_and_channel_in_either_direction():
    pairs = extracted.matched(SKY130, extracted.read(PAIR), PAIR_INSTANCES)
    assert {name: (item.name, swapped) for name, (item, swapped) in pairs.items()} == \
        {"M1": ("x0", False), "M2": ("x1", True)}

    # the second device's drain is the instance's source, so its source's diffusion is given as the drain's
    assert extracted.geometry_text(pairs["M2"][0].geometry, True) == "ad=0.11 pd=1.3 as=0.09 ps=1.1"


def test_an_unmatched_device_fails():
    netlist = extracted.read(PAIR)
    with pytest.raises(extracted.ExtractedError, match="0 extracted devices match M2"):
        extracted.matched(SKY130, netlist, PAIR_INSTANCES | {"M2": ("b", "a", "vss", "vss", "nfet_01v8", 0.55, 0.18)})
    with pytest.raises(extracted.ExtractedError, match="x1 match no instance"):
        extracted.matched(SKY130, netlist, {"M1": PAIR_INSTANCES["M1"]})


def test_the_added_capacitance_scales_each_diffusion_with_its_width():
    drawn = extracted.Layout(PAIR, {"mid": 1e-15, "b": 2e-16},
                             {"M1": {"drain": 1e-16, "source": 3e-16}, "M2": {"drain": 4e-17, "source": 5e-17}},
                             {"M1": 0.42, "M2": 0.55})
    wider = PAIR_INSTANCES | {"M1": ("mid", "a", "vss", "vss", "nfet_01v8", 0.84, 0.15)}

    # mid holds M1's drain at twice the drawn width, b holds M2's drain as drawn
    assert drawn.added(wider, ["mid", "b"]) == pytest.approx([1.2e-15, 2.4e-16], rel=1e-9)
    with pytest.raises(extracted.ExtractedError, match="no node vv"):
        drawn.added(wider, ["vv"])
    with pytest.raises(extracted.ExtractedError, match="differ in M3"):
        drawn.added(wider | {"M3": PAIR_INSTANCES["M1"]}, ["mid"])


def schematic(tmp_path, sizes_file=None):
    path = tmp_path / "qsram9t.spice"
    path.write_text(netlists.render(SKY130, "qsram9t", sizes_file))
    return path


def test_a_layout_of_other_sizes_fails(tmp_path):
    other = ROOT / "tests" / "cases" / "qsram9t_ratio_held.sizes.json"
    with pytest.raises(extracted.ExtractedError, match="draw and extract the layout of these sizes"):
        extracted.layout(SKY130, schematic(tmp_path, other), runs=tmp_path / "runs")


def test_a_layout_without_diffusions_or_wiring_adds_nothing(tmp_path):
    drawn = extracted.layout(SKY130, schematic(tmp_path), runs=tmp_path / "runs")
    circuit, instances = cycle.circuit_of(SKY130, "qsram9t", None, tables.TINY, cycle.hold_bias(0.8, 1))
    assert drawn.added(instances, circuit.unknown) == pytest.approx([0.0] * len(circuit.unknown), abs=1e-19)


def test_drawn_diffusions_match_the_junction_capacitance_by_hand(tmp_path):
    text = netlists.render(SKY130, "qsram9t")
    m2 = next(line for line in text.splitlines() if line.startswith("XM2 "))
    drawn = tmp_path / "qsram9t.spice"
    drawn.write_text(text.replace(m2, m2 + " ad=0.2 pd=1.9 as=0.2 ps=1.9"))
    found = extracted.layout(SKY130, drawn, runs=tmp_path / "runs").diffusions["M2"]

    # By hand, from the ss card of nfet_01v8: 0.83 fF/um2 of bottom wall under 0.2 um2 and near 0.1 fF/um of
    # side wall along 1.9 um, at zero bias, lowered by a third or so across the 0 and 0.8 V of the two drain
    # levels, give 0.2 to 0.4 fF.
    for terminal in ("drain", "source"):
        assert 0.2e-15 < found[terminal] < 0.4e-15, terminal
    assert found["drain"] == pytest.approx(found["source"], rel=0.05)


def test_the_written_level_falls_with_twice_the_capacitance_on_qb(monkeypatch):
    chosen = cycle.Design(vdd=0.8, process="ss", temp=27.0, start_ns=0.2, edge_ns=0.1, write_pulse_ns=60.0,
                          ramp_us=10.0)
    circuit, instances = cycle.circuit_of(SKY130, "qsram9t", None, tables.TINY, cycle.hold_bias(0.8, 1))
    own = cycle.node_capacitance(SKY130, circuit, instances, tables.TINY)
    qb = circuit.unknown.index("qb")
    doubled = extracted.Layout(PAIR, {node: (own[qb] if node == "qb" else 0.0) for node in circuit.unknown},
                               {name: {"drain": 0.0, "source": 0.0} for name in instances},
                               {name: float(instances[name][5]) for name in instances})

    times = {}
    for name, drawn in (("schematic", None), ("doubled", doubled)):
        unknown, steps, trace = cycle.write_transient(SKY130, None, tables.TINY, drawn=drawn, chosen=chosen)
        level = trace[:, cycle.WRITES.index("0"), unknown.index("qb")]
        times[name] = (crossing(steps, level, 0.5 * 0.8), crossing(steps, level, 0.9 * 0.8))
        capacitance = own[qb] * (2 if drawn else 1)
        assert times[name][1] - times[name][0] == pytest.approx(by_hand(capacitance, chosen), rel=0.2), name
    assert (times["doubled"][1] - times["doubled"][0]) / (times["schematic"][1] - times["schematic"][0]) == \
        pytest.approx(2.0, rel=0.2)
    assert times["doubled"][1] > 1.6 * times["schematic"][1]


def crossing(times, levels, level):
    above = [index for index, value in enumerate(levels) if value >= level]
    assert above, f"the level never reaches {level:g} V"
    first = above[0]
    fraction = (level - levels[first - 1]) / (levels[first] - levels[first - 1])
    return times[first - 1] + fraction * (times[first] - times[first - 1])


def by_hand(capacitance, chosen):
    """The time in s to charge QB of a write of '0' from half of VDD to 0.9 VDD: its capacitance over the
    current that charges it, with QB held at each level and every other node at its DC level."""
    vdd = chosen.vdd
    levels = np.linspace(0.5 * vdd, 0.9 * vdd, 41)
    fixed = cycle.hold_bias(vdd, len(levels)) | {"wwl": np.full(len(levels), vdd), "wwlb": np.zeros(len(levels)),
                                                  "wbl": np.zeros(len(levels))}
    circuit, _ = cycle.circuit_of(SKY130, "qsram9t", None, tables.TINY, fixed)
    qb = circuit.unknown.index("qb")
    start = np.tile(cycle.old_state(circuit.unknown, vdd, "1"), (len(levels), 1))
    start[:, circuit.unknown.index("q")] = 0.0
    start[:, qb] = levels
    held = np.zeros(start.shape, dtype=bool)
    held[:, qb] = True
    rows = np.arange(len(levels))
    voltages, converged = solve.newton(circuit, start, rows, held, iterations=solve.ROOT_ITERATIONS)
    assert converged.all()
    charging, _ = circuit.kcl(voltages, rows)
    current = charging[:, qb]
    assert (current > 0).all()
    return float(np.trapezoid(capacitance / current, levels))


def test_a_view_reads_back_the_layout_it_was_written_from(tmp_path):
    drawn = extracted.Layout(PAIR, {"q": 1.25e-15, "qb": 2.5e-16},
                             {name: {"drain": 1e-16, "source": -2e-17} for name in sizes_names()},
                             {name: 0.42 for name in sizes_names()})
    view = tmp_path / "qsram9t.drawn.json"
    view.write_text(extracted.view_text(SKY130, drawn))
    found = extracted.load_view(SKY130, view)
    assert found.wiring == pytest.approx(drawn.wiring, rel=1e-9)
    assert found.diffusions["M9"] == pytest.approx(drawn.diffusions["M9"], rel=1e-9)
    assert found.widths == {name: size["w"] for name, size in sizes.load(SKY130, "qsram9t").items()}


def sizes_names():
    return list(sizes.load(SKY130, "qsram9t"))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("wiring"), "not a drawn view"),
    (lambda data: data.update(format=2), "format 2"),
    (lambda data: data.update(kit="nokit"), "a view of qsram9t on nokit"),
    (lambda data: data.update(vdd=1.2), "not at the cycle's"),
    (lambda data: data["wiring"].update(qb="1.3"), "wiring of qb = '1.3' is not a number"),
    (lambda data: data["diffusions"]["M9"].pop("source"), "not a drawn view"),
    (lambda data: data["diffusions"].pop("M9"), "not a drawn view"),
    (lambda data: data["drawn"]["M9"].update(w=-0.42), "not a positive length"),
])
def test_a_garbled_view_fails(tmp_path, change, message):
    data = json.loads(extracted.view_path(SKY130).read_text())
    change(data)
    garbled = tmp_path / "garbled.drawn.json"
    garbled.write_text(json.dumps(data))
    with pytest.raises(extracted.ExtractedError, match=message):
        extracted.load_view(SKY130, garbled)
    garbled.write_text(extracted.view_path(SKY130).read_text()[:50])
    with pytest.raises(extracted.ExtractedError, match="not a drawn view"):
        extracted.load_view(SKY130, garbled)
    with pytest.raises(extracted.ExtractedError, match="no drawn view"):
        extracted.load_view(SKY130, tmp_path / "none.drawn.json")


def test_the_capacitance_table_adds_the_drawn_part_to_the_devices():
    circuit, instances = cycle.circuit_of(SKY130, "qsram9t", None, tables.TINY, cycle.hold_bias(0.8, 1))
    own = cycle.node_capacitance(SKY130, circuit, instances, tables.TINY)
    drawn = extracted.Layout(PAIR, {node: 1e-15 for node in circuit.unknown},
                             {name: {"drain": 0.0, "source": 0.0} for name in instances},
                             {name: float(instances[name][5]) for name in instances})
    lines = cycle.capacitance_table(SKY130, drawn, folder=tables.TINY)
    assert len(lines) == 1 + len(circuit.unknown)
    for line, node, value in zip(lines[1:], circuit.unknown, own):
        name, devices, added, total = line.split()
        assert name == node.upper()
        assert (float(devices), float(added), float(total)) == pytest.approx((value * 1e15, 1.0, value * 1e15 + 1.0),
                                                                             abs=1e-3)
