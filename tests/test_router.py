import copy
import itertools

import klayout.db as db
import pytest

from stile_sizer.layout.canvas import Canvas
from stile_sizer.layout.router import (CUT, LAYERS, MET1_MCON_END, MET2_VIA_END, MIN_PITCH, PAD, SPACING, WIRE,
                                       RouteError, Router)
from stile_sizer.layout.rules_sky130 import RULES, nm

# least areas in nm2
AREA = {"li": RULES["li.6"] * 1e6, "met1": RULES["m1.6"] * 1e6, "met2": RULES["m2.6"] * 1e6}


def strip(layer, column, first_row, last_row, pitch=460):
    """A vertical wire of the layer's width over one column of nodes, as a blockage."""
    half = WIRE[layer] // 2
    x = column * pitch
    return x - half, first_row * pitch - half, x + half, last_row * pitch + half


def connected(router, net):
    """Whether the net's nodes form one piece through neighbouring nodes and its vias."""
    nodes = router.paths[net]
    links = {(lower, column, row) for lower, column, row in router.vias[net]}
    seen, waiting = set(), [next(iter(sorted(nodes)))]
    while waiting:
        layer, column, row = node = waiting.pop()
        if node in seen:
            continue
        seen.add(node)
        level = LAYERS.index(layer)
        around = [(layer, column + dc, row + dr) for dc, dr in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        if (layer, column, row) in links:
            around.append((LAYERS[level + 1], column, row))
        if level and (LAYERS[level - 1], column, row) in links:
            around.append((LAYERS[level - 1], column, row))
        waiting.extend(other for other in around if other in nodes)
    return seen == nodes


def test_sizes_keep_the_rules():
    assert MIN_PITCH == 460
    for layer in LAYERS:
        assert PAD[layer] + SPACING[layer] <= 460
        assert (PAD[layer] + WIRE[layer]) // 2 + SPACING[layer] <= 460
        assert PAD[layer] ** 2 >= AREA[layer]
    assert WIRE["li"] >= nm("li.1") and WIRE["met1"] >= nm("m1.1") and WIRE["met2"] >= nm("m2.1")
    assert (PAD["met1"] - CUT["li"]) // 2 >= max(nm("m1.4"), MET1_MCON_END)
    assert (PAD["met1"] - CUT["met1"]) // 2 >= max(nm("via.4a"), nm("via.5a"))
    assert (PAD["met2"] - CUT["met1"]) // 2 >= max(nm("m2.4"), MET2_VIA_END)
    assert (WIRE["met1"] - CUT["met1"]) // 2 >= nm("via.4a")
    assert (WIRE["met2"] - CUT["met1"]) // 2 >= nm("m2.4")


def test_grid_off_the_manufacturing_grid_is_refused():
    with pytest.raises(ValueError, match="5 nm grid"):
        Router(2, 0, 4, 4)
    with pytest.raises(ValueError, match="5 nm grid"):
        Router(0, 0, 4, 4, pitch=462)
    with pytest.raises(ValueError, match="below"):
        Router(0, 0, 4, 4, pitch=455)


def test_route_goes_around_a_blockage_on_one_layer():
    # The wall shuts met1 at column 3, rows 0 and 1. Over row 2 costs 2 + 4 + 2 on met1, under it through
    # li costs 4 + 4 + 4.
    router = Router(0, 0, 7, 5)
    router.block("met1", strip("met1", 3, 0, 1))
    path = router.route("A", [("met1", 1, 1), ("met1", 5, 1)])

    assert len(path) == 7
    assert {layer for layer, _, _ in path} == {"met1"}
    assert router.vias["A"] == []
    assert not path & {("met1", 3, 0), ("met1", 3, 1)}
    assert ("met1", 3, 2) in path
    assert not router.is_open("A", ("met1", 3, 1))


def test_route_takes_li_under_a_taller_blockage():
    # Over the wall at row 4 now costs 6 + 4 + 6 on met1, against 12 for two vias and four steps under it.
    router = Router(0, 0, 7, 5)
    router.block("met1", strip("met1", 3, 0, 3))
    path = router.route("A", [("met1", 1, 1), ("met1", 5, 1)])

    assert len(router.vias["A"]) == 2 and len(path) == 7
    assert {row for _, _, row in path} == {1}
    assert ("li", 3, 1) in path


def test_unroutable_net_fails_and_leaves_earlier_routes():
    router = Router(0, 0, 5, 3)
    router.block("met1", strip("met1", 3, 0, 2))
    router.block("met2", strip("met2", 3, 0, 2))
    router.block("li", strip("li", 3, 0, 1))
    router.route("IN", [("li", 0, 2), ("li", 4, 2)])
    paths, vias = copy.deepcopy(router.paths), copy.deepcopy(router.vias)

    with pytest.raises(RouteError, match=r"^net OUT: no route to met1 \(4, 0\)$"):
        router.route("OUT", [("met1", 0, 0), ("met1", 4, 0)])

    assert router.paths == paths and router.vias == vias
    assert router.is_open("OTHER", ("met1", 1, 0))
    assert router.route("OUT", [("met1", 0, 0), ("met1", 2, 0)]) == {("met1", column, 0) for column in range(3)}


def test_bad_pins_and_a_second_route_fail():
    router = Router(0, 0, 4, 4)
    router.block("met1", router.pad(("met1", 3, 3)))
    router.route("A", [("met1", 0, 0), ("met1", 2, 0)])

    with pytest.raises(RouteError, match=r"net A is already routed"):
        router.route("A", [("met1", 0, 1)])
    with pytest.raises(RouteError, match=r"net B: pin \('met1', 4, 0\) is off the grid"):
        router.route("B", [("met1", 0, 1), ("met1", 4, 0)])
    with pytest.raises(RouteError, match=r"net B: pin \('poly', 1, 1\) is off the grid"):
        router.route("B", [("poly", 1, 1)])
    with pytest.raises(RouteError, match=r"net B: pin met1 \(3, 3\) is closed to this net"):
        router.route("B", [("met1", 0, 1), ("met1", 3, 3)])
    with pytest.raises(RouteError, match=r"net B: pin met1 \(1, 0\) is taken by net A"):
        router.route("B", [("met1", 1, 0)])
    assert list(router.paths) == ["A"]


def test_crossing_nets_share_no_node_and_the_second_changes_layer():
    # B crosses A's li row on met1, two vias and two wrong-way steps, 1 + 4 + 4 + 4 + 1, cheaper than any
    # other way over.
    router = Router(0, 0, 5, 5)
    router.route("A", [("li", 0, 2), ("li", 4, 2)])
    router.route("B", [("li", 2, 0), ("li", 2, 4)])

    for layer in LAYERS:
        on = [{node for node in router.paths[net] if node[0] == layer} for net in ("A", "B")]
        assert not on[0] & on[1]
    assert router.vias["B"] == [("li", 2, 1), ("li", 2, 3)]
    assert router.paths["B"] == {("li", 2, 0), ("li", 2, 1), ("met1", 2, 1), ("met1", 2, 2), ("met1", 2, 3),
                                 ("li", 2, 3), ("li", 2, 4)}


@pytest.mark.parametrize("via_cost, vias", [(3, 2), (5, 0)])
def test_via_cost_decides_between_detour_and_layer_change(via_cost, vias):
    # The li wall at column 3 leaves a detour over row 4 of 4 + 4 + 4; through met1 costs 2 vias and 4 steps,
    # so the two break even at a via cost of 4.
    router = Router(0, 0, 7, 5, via_cost=via_cost)
    router.block("li", strip("li", 3, 0, 3))
    path = router.route("A", [("li", 1, 0), ("li", 5, 0)])

    assert len(router.vias["A"]) == vias
    if vias:
        assert ("met1", 3, 0) in path and len(path) == 7
    else:
        assert {layer for layer, _, _ in path} == {"li"} and len(path) == 13
        assert ("li", 3, 4) in path


def test_three_pins_form_one_tree():
    router = Router(0, 0, 6, 6)
    pins = [("met1", 0, 0), ("met1", 5, 0), ("met2", 2, 5)]
    path = router.route("A", pins)

    assert set(pins) <= path
    assert connected(router, "A")
    assert {layer for layer, _, _ in path} == {"met1", "met2"}


def test_block_with_a_net_keeps_touching_nodes_for_it():
    # the box touches the pad of met1 (1, 1) and comes 60 nm from the pad of met1 (1, 2)
    router = Router(0, 0, 4, 3)
    router.block("met1", (400, 620, 520, 700), net="VDD")

    assert router.is_open("VDD", ("met1", 1, 1))
    assert not router.is_open("OUT", ("met1", 1, 1))
    assert not router.is_open("VDD", ("met1", 1, 2))
    assert not router.is_open("OUT", ("met1", 1, 2))
    with pytest.raises(RouteError, match=r"net OUT: pin met1 \(1, 1\) is closed to this net"):
        router.route("OUT", [("met1", 1, 1)])
    assert router.route("VDD", [("met1", 1, 1), ("met1", 1, 0)]) == {("met1", 1, 1), ("met1", 1, 0)}


def test_block_with_a_net_closes_its_wires_that_pass_too_near():
    # The box touches the pads of met1 (1, 1) and (1, 0) on their right, but the narrower wire between them
    # would leave a 30 nm slot beside it, so the net goes round by column 0.
    router = Router(0, 0, 4, 3)
    router.block("met1", (620, 100, 700, 520), net="VDD")
    path = router.route("VDD", [("met1", 1, 1), ("met1", 1, 0)])

    assert path == {("met1", 0, 0), ("met1", 0, 1), ("met1", 1, 0), ("met1", 1, 1)}


def test_block_without_a_net_closes_touching_nodes():
    router = Router(0, 0, 3, 1)
    router.block("li", router.pad(("li", 1, 0)))
    assert not router.is_open("A", ("li", 1, 0))


@pytest.mark.parametrize("layer", LAYERS)
@pytest.mark.parametrize("offset, open_", [(5, True), (0, True), (-5, False)])
def test_block_closes_nodes_nearer_than_the_spacing(layer, offset, open_):
    router = Router(0, 0, 3, 1)
    edge = PAD[layer] // 2 + SPACING[layer] + offset
    router.block(layer, (edge, -100, edge + 100, 100))
    assert router.is_open("A", (layer, 0, 0)) is open_


@pytest.mark.parametrize("gap, open_", [(100, True), (95, False)])
def test_block_measures_corners_as_the_crow_flies(gap, open_):
    # 100 nm apart on both axes is 141 nm across the corner, beyond m1.2; 95 on both is 134
    router = Router(0, 0, 3, 3)
    corner = PAD["met1"] // 2 + gap
    router.block("met1", (corner, corner, corner + 100, corner + 100))
    assert router.is_open("A", ("met1", 0, 0)) is open_


def test_search_stops_at_its_node_limit():
    router = Router(0, 0, 8, 8, limit=10)
    with pytest.raises(RouteError, match=r"net A: search for met1 \(7, 7\) stopped after 10 nodes"):
        router.route("A", [("met1", 0, 0), ("met1", 7, 7)])
    assert router.paths == {}


def test_ties_go_to_the_lower_column():
    # all six li paths cost 4, and the search keeps to column 0 as long as it can
    router = Router(0, 0, 3, 3)
    router.route("A", [("li", 0, 0), ("li", 2, 2)])
    assert router.paths["A"] == {("li", 0, 0), ("li", 0, 1), ("li", 0, 2), ("li", 1, 2), ("li", 2, 2)}


def test_drawn_nets_keep_spacing_enclosure_and_area():
    canvas = Canvas()
    router = Router(0, 0, 6, 6)
    rail = canvas.box("met1", -160, -130, 2460, 130)
    router.block("met1", rail, net="VSS")
    router.route("VSS", [("met1", 4, 0), ("li", 4, 2)])
    router.route("A", [("li", 0, 2), ("li", 3, 2)])
    router.route("B", [("li", 2, 1), ("li", 2, 4)])
    router.route("C", [("met1", 0, 4), ("met2", 5, 1), ("li", 5, 5)])
    router.route("D", [("met2", 1, 5)])
    drawn = router.draw(canvas)
    drawn["VSS"].append(("met1", rail))

    assert set(drawn) == {"VSS", "A", "B", "C", "D"}
    regions = {(net, layer): db.Region([box for on, box in shapes if on == layer]).merged()
               for net, shapes in drawn.items() for layer in (*LAYERS, "mcon", "via")}

    # spacing between nets
    checked = 0
    for layer, spacing in {**SPACING, "mcon": nm("ct.2"), "via": nm("via.2")}.items():
        for one, other in itertools.combinations(drawn, 2):
            first, second = regions[(one, layer)], regions[(other, layer)]
            if first.is_empty() or second.is_empty():
                continue
            assert (first & second).is_empty(), (layer, one, other)
            assert first.separation_check(second, spacing).is_empty(), (layer, one, other)
            checked += 1
    assert checked >= 8

    # width, notches and area within a net
    for (net, layer), region in regions.items():
        if layer in LAYERS:
            assert region.width_check(WIRE[layer]).is_empty(), (net, layer)
            assert region.notch_check(SPACING[layer]).is_empty(), (net, layer)
            assert all(polygon.area() >= AREA[layer] for polygon in region.each()), (net, layer)

    # cuts and their pads
    cuts = 0
    for net in drawn:
        for cut in regions[(net, "mcon")].each():
            box = cut.bbox()
            assert box.width() == box.height() == nm("ct.1")
            assert (db.Region(box) - regions[(net, "li")]).is_empty()
            assert (db.Region(box.enlarged(MET1_MCON_END, MET1_MCON_END)) - regions[(net, "met1")]).is_empty()
            cuts += 1
        for cut in regions[(net, "via")].each():
            box = cut.bbox()
            assert box.width() == box.height() == nm("via.1a")
            assert (db.Region(box.enlarged(nm("via.5a"), nm("via.5a"))) - regions[(net, "met1")]).is_empty()
            assert (db.Region(box.enlarged(MET2_VIA_END, MET2_VIA_END)) - regions[(net, "met2")]).is_empty()
            cuts += 1
    assert cuts == sum(len(found) for found in router.vias.values()) > 0
    assert {layer for layer, _, _ in router.vias["C"]} == {"li", "met1"}
    assert drawn["D"] == [("met2", db.Box(300, 2140, 620, 2460))]


# A pin given as a list is a shape of the net, and the route takes the nearest of its nodes: here column 3 of
# a strip that spans columns 1 to 3, two steps from the pin at column 5, where column 1 would be four.
def test_a_pin_of_several_nodes_uses_the_nearest_one():
    router = Router(0, 0, 7, 3)
    router.route("A", [[("li", column, 1) for column in (1, 2, 3)], ("li", 5, 1)])
    assert router.paths["A"] == {("li", 3, 1), ("li", 4, 1), ("li", 5, 1)}


def test_a_pin_of_several_nodes_with_none_open_fails():
    router = Router(0, 0, 7, 3)
    router.route("B", [("li", 1, 1), ("li", 2, 1)])
    with pytest.raises(RouteError, match="pin li \\(1, 1\\) is taken by net B"):
        router.route("A", [[("li", 1, 1), ("li", 2, 1)], ("li", 5, 1)])
    assert "A" not in router.paths


# Five steps on li cost 5 with li_cost 0 and 25 with li_cost 4, against 5 on met1 and 8 for its two vias, so the
# run climbs to met1 only in the second case.
@pytest.mark.parametrize("li_cost, layers", [(0, {"li"}), (4, {"li", "met1"})])
def test_li_cost_moves_a_long_run_to_metal(li_cost, layers):
    router = Router(0, 0, 6, 3, li_cost=li_cost)
    router.route("A", [("li", 0, 1), ("li", 5, 1)])
    assert {layer for layer, _, _ in router.paths["A"]} == layers


# A wire that leaves a same-net shape straight on, through a pad that covers the gap, leaves no notch and stays
# open. The shape ends 85 nm short of the node's pad edge on the way out, nearer than li's 170 nm spacing.
def test_a_wire_leaving_its_own_shape_through_a_pad_stays_open():
    router = Router(0, 0, 3, 4)
    router.block("li", (-85, 330, 85, 545), "A")
    router.route("A", [("li", 0, 1), ("li", 0, 3)])
    assert ("li", 0, 2) in router.paths["A"]


def image(router, nodes):
    return {router.mirror(node) for node in nodes}


def test_a_mirrored_pair_keeps_to_its_half_and_draws_its_image():
    # The wall at column 1 drives A over it on row 3. B gets the image, in the other half.
    router = Router(0, 0, 6, 4)
    router.block("met1", strip("met1", 1, 0, 2))
    router.block("met1", strip("met1", 4, 0, 2))
    router.route_mirrored("A", [("met1", 0, 1), ("met1", 2, 1)], partner="B")

    assert image(router, router.paths["A"]) == router.paths["B"]
    assert image(router, router.vias["A"]) == set(router.vias["B"])
    assert all(column < 3 for _, column, _ in router.paths["A"])
    assert ("met1", 1, 3) in router.paths["A"] and ("met1", 4, 3) in router.paths["B"]


def test_a_pair_whose_image_is_closed_is_routed_round_it():
    # met1 at column 4, row 1 is shut, so A may not take column 1 on row 1 and goes under on li.
    router = Router(0, 0, 6, 3)
    router.block("met1", router.pad(("met1", 4, 1)))
    router.route_mirrored("A", [("met1", 0, 1), ("met1", 2, 1)], partner="B")

    assert ("met1", 1, 1) not in router.paths["A"]
    assert not router.paths["B"] & {("met1", 4, 1)}
    assert image(router, router.paths["A"]) == router.paths["B"]


def test_a_pin_whose_image_is_closed_fails_and_changes_nothing():
    router = Router(0, 0, 6, 3)
    router.block("met1", router.pad(("met1", 5, 1)))
    with pytest.raises(RouteError, match=r"net A: the image of pin met1 \(0, 1\) is closed to B"):
        router.route_mirrored("A", [("met1", 0, 1), ("met1", 2, 1)], partner="B")
    assert router.paths == {}


def test_a_pair_with_a_pin_in_the_other_half_fails():
    router = Router(0, 0, 6, 3)
    with pytest.raises(RouteError, match="a pin lies wholly in B's half"):
        router.route_mirrored("A", [("met1", 0, 1), ("met1", 4, 1)], partner="B")


def test_a_net_routed_with_its_own_image_is_symmetric_and_joined():
    router = Router(0, 0, 6, 4)
    router.block("met1", strip("met1", 2, 0, 1))
    router.block("met1", strip("met1", 3, 0, 1))
    router.route_mirrored("S", [("met1", 0, 0), ("met1", 5, 0)])

    assert image(router, router.paths["S"]) == router.paths["S"]
    assert connected(router, "S")


def test_extend_joins_two_pieces_of_a_net():
    router = Router(0, 0, 6, 3)
    router.route_mirrored("A", [("met1", 0, 0), ("met1", 1, 0)], partner="B")
    router.route_mirrored("A", [("met1", 4, 2), ("met1", 5, 2)], partner="B")
    assert not connected(router, "A")
    left = {node for node in router.paths["A"] if node[1] < 3}
    router.extend("A", [[node for node in router.paths["A"] if node[1] >= 3]], start=left)
    assert connected(router, "A")
    with pytest.raises(RouteError, match="net C is not routed yet"):
        router.extend("C", [("met1", 2, 1)])
    with pytest.raises(RouteError, match="the start of the extension is not on its tree"):
        router.extend("A", [("met1", 2, 1)], start=[("li", 0, 2)])


def test_a_placed_path_is_drawn_and_a_closed_node_refused():
    router = Router(0, 0, 4, 4)
    router.place("T", [("met2", 1, 0), ("met2", 1, 1), ("met2", 1, 2), ("met1", 1, 2), ("li", 1, 2)],
                 vias=[("li", 1, 2), ("met1", 1, 2)], pins=[("li", 1, 2)])
    assert connected(router, "T")
    assert not router.is_open("U", ("met2", 1, 1))
    with pytest.raises(RouteError, match=r"net U: the placed node met2 \(1, 1\) is closed to it"):
        router.place("U", [("met2", 1, 1)])
