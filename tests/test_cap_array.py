# ==============================================================================
# test_cap_array.py: placement, contacts and summing-node routing of the array
# ==============================================================================

import importlib.util
import itertools
from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

SOURCE = Path(__file__).resolve().parents[1] / "layout" / "cap_array.py"
spec = importlib.util.spec_from_file_location("cap_array", SOURCE)
cap_array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cap_array)

NETS = ["tpa", "tpb", "tna", "tnb"]


def by_layer(polygons):
    layers = defaultdict(list)
    for polygon in polygons:
        layers[polygon.layer, polygon.datatype].append(polygon)
    return layers


def node_layers(net):
    cell = gdstk.Cell(net)
    cap_array.summing_node(cell, net)
    return by_layer(cell.polygons)


def with_route(route, action):
    saved = cap_array.ROUTE
    cap_array.ROUTE = route
    try:
        return action()
    finally:
        cap_array.ROUTE = saved


def crossings(route):
    layers = with_route(route, lambda: {net: node_layers(net) for net in NETS})
    count = {}
    for first, second in itertools.combinations(NETS, 2):
        total = 0
        for upper, lower in ((first, second), (second, first)):
            overlap = gdstk.boolean(layers[upper][cap_array.MET5], layers[lower][cap_array.MET4], "and")
            total += len(overlap)
        count[first, second] = total
    return count


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def metal_area(route):
    layers = with_route(route, lambda: {net: node_layers(net) for net in NETS})
    return {net: area(layers[net][cap_array.MET4]) + area(layers[net][cap_array.MET5]) for net in NETS}


@pytest.fixture(scope="module")
def array():
    return by_layer(cap_array.build().top_level()[0].polygons)


def units(layers):
    return [polygon.bounding_box() for polygon in layers[cap_array.CAPM]]


def inside(layers, layer, corner):
    (x0, y0), (x1, y1) = corner
    window = gdstk.rectangle((x0, y0), (x1, y1))
    return gdstk.boolean(layers[layer], window, "and")


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_each_capacitor_has_two_units_about_the_centre():
    places = defaultdict(list)
    for (row, col), code in cap_array.codes().items():
        places[code].append((row, col))
    assert sorted(places) == sorted(c + s + p for c in "sf" for s in "ab" for p in "pn")
    for code, units in places.items():
        assert len(units) == 2, code
        (row, col), (other_row, other_col) = units
        assert (row + other_row, col + other_col) == (5, 5), code


# ------------------------------------------------------------------------------
# Top-plate contacts
# ------------------------------------------------------------------------------

def test_array_has_a_ring_of_dummies_around_sixteen_units(array):
    assert len(units(array)) == 36


def test_only_the_landing_lies_over_each_unit(array):
    landing = cap_array.DEPTH * cap_array.LANDING
    for corner in units(array):
        assert area(inside(array, cap_array.MET4, corner)) == pytest.approx(landing, abs=1e-6), corner
        assert inside(array, cap_array.MET5, corner) == [], corner


def test_landing_check_sees_a_pad(array):
    (x0, y0), (x1, y1) = units(array)[0]
    pad = {**array, cap_array.MET4: array[cap_array.MET4] + [gdstk.rectangle((x0 + 1, y0 + 1), (x0 + 3, y0 + 3))]}
    landing = cap_array.DEPTH * cap_array.LANDING
    assert area(inside(pad, cap_array.MET4, units(array)[0])) > landing + 1


def test_every_top_plate_has_its_via3(array):
    for corner in units(array):
        assert len(inside(array, cap_array.VIA3, corner)) == cap_array.VIAS, corner


# ------------------------------------------------------------------------------
# Summing nodes
# ------------------------------------------------------------------------------

def test_route_offsets_are_distinct_on_each_side():
    assert len({sum(offsets) for offsets in cap_array.ROUTE.values()}) == 1
    for side in range(3):
        assert len({offsets[side] for offsets in cap_array.ROUTE.values()}) == 4


def test_summing_nodes_carry_equal_metal():
    metal = metal_area(cap_array.ROUTE)
    assert max(metal.values()) - min(metal.values()) < 1e-6


def test_metal_check_sees_a_longer_node():
    route = {"tpa": (1, 2, 3), "tpb": (0, 4, 1), "tna": (3, 0, 2), "tnb": (2, 3, 0)}
    metal = metal_area(route)
    longer = 2 * cap_array.STEP * cap_array.STRAP
    assert metal["tpa"] - metal["tpb"] == pytest.approx(longer, rel=1e-3)


def test_each_node_crosses_every_other_three_times():
    assert set(crossings(cap_array.ROUTE).values()) == {3}


def test_crossing_count_sees_a_changed_route():
    route = {"tpa": (0, 3, 2), "tpb": (2, 0, 3), "tna": (1, 4, 0), "tnb": (3, 1, 1)}
    count = crossings(route)
    assert count["tpa", "tna"] == 1
    assert count["tpa", "tpb"] == 3


@pytest.mark.parametrize("net", NETS)
def test_node_is_labelled_on_its_channel(net):
    cell = gdstk.Cell(net)
    cap_array.summing_node(cell, net)
    assert [label.text for label in cell.labels] == [net]
