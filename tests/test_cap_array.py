# ==============================================================================
# test_cap_array.py: placement and summing-node routing of the array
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


def node_layers(net):
    cell = gdstk.Cell(net)
    cap_array.summing_node(cell, net)
    layers = defaultdict(list)
    for polygon in cell.polygons:
        layers[polygon.layer, polygon.datatype].append(polygon)
    return layers


def crossings(route):
    saved = cap_array.ROUTE
    cap_array.ROUTE = route
    try:
        layers = {net: node_layers(net) for net in NETS}
    finally:
        cap_array.ROUTE = saved
    count = {}
    for first, second in itertools.combinations(NETS, 2):
        total = 0
        for upper, lower in ((first, second), (second, first)):
            overlap = gdstk.boolean(layers[upper][cap_array.MET5], layers[lower][cap_array.MET4], "and")
            total += len(overlap)
        count[first, second] = total
    return count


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
# Summing nodes
# ------------------------------------------------------------------------------

def test_summing_nodes_are_equally_long():
    assert len({sum(offsets) for offsets in cap_array.ROUTE.values()}) == 1
    for side in range(3):
        assert len({offsets[side] for offsets in cap_array.ROUTE.values()}) == 4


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
