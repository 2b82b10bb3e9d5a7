import klayout.db as db
import pytest

from ravic.kits import sky130
from ravic.layout import LayoutError
from ravic.layout.inverter import inverter, least_height, strength

from layout_probe import Nets, covers, region

TRACK = round(sky130.TRACK * 1000)


def gates(cell):
    return sorted(((gate.bbox().width(), gate.bbox().height()) for gate in (region(cell, "poly") & region(cell, "diff")).each()))


def test_smallest_inverter():
    drawn = inverter(sky130, 0.42, 0.15)
    assert gates(drawn.cell) == [(150, 420), (150, 840)]
    well = region(drawn.cell, "nwell")
    (pmos,) = [gate for gate in (region(drawn.cell, "poly") & region(drawn.cell, "diff")).each() if gate.bbox().height() == 840]
    (nmos,) = [gate for gate in (region(drawn.cell, "poly") & region(drawn.cell, "diff")).each() if gate.bbox().height() == 420]
    assert (db.Region(pmos) - well).is_empty()
    assert (db.Region(nmos) & well).is_empty()
    assert nmos.bbox().top < pmos.bbox().bottom
    assert drawn.strength == 2.0


def test_fingers_and_ratio():
    drawn = inverter(sky130, 0.5, 0.15, ratio=3.0, n_fingers=3, p_fingers=2)
    assert gates(drawn.cell) == [(150, 500)] * 3 + [(150, 1500)] * 2
    assert len(drawn.terminals["out"]) == 3
    assert drawn.strength == 2.0


CASES = [
    {"w": 0.42, "l": 0.15},
    {"w": 0.5, "l": 0.15, "ratio": 3.0, "n_fingers": 3, "p_fingers": 2},
    {"w": 0.42, "l": 0.5, "n_fingers": 2, "p_fingers": 4, "height": 4.8},
    {"w": 0.42, "l": 0.15, "n_fingers": 3, "p_fingers": 3, "height": 5.76},
]


@pytest.mark.parametrize("sizes", CASES)
def test_terminals_on_met1_and_track(sizes):
    drawn = inverter(sky130, **sizes)
    for points in drawn.terminals.values():
        for point in points:
            assert covers(drawn.cell, "met1", point)
            assert round(point.x * 1000) % TRACK == 0 and round(point.y * 1000) % TRACK == 0, point


@pytest.mark.parametrize("sizes", CASES)
def test_four_nets(sizes):
    drawn = inverter(sky130, **sizes)
    nets = Nets(drawn.cell)
    found = {}
    for key, points in drawn.terminals.items():
        ids = {nets.net("met1", point) for point in points}
        assert len(ids) == 1, key
        found[key] = ids.pop()
    assert len(set(found.values())) == 4

    # every gate finger on the input
    for gate in (region(drawn.cell, "poly") & region(drawn.cell, "diff")).each():
        centre = gate.bbox().center()
        assert nets.net("poly", db.DPoint(centre.x / 1000, centre.y / 1000)) == found["in"]


def test_rails_taps_and_well():
    drawn = inverter(sky130, 0.42, 0.15, p_fingers=2)
    width, height = round(drawn.width * 1000), round(drawn.height * 1000)
    assert drawn.rails == {"vss": 0.0, "vdd": drawn.height}
    metal = region(drawn.cell, "met1")
    for y in (0, height):
        assert (db.Region(db.Box(0, y - 100, width, y + 100)) - metal).is_empty()
    taps = sorted(tap.bbox().center().y for tap in region(drawn.cell, "tap").each())
    assert taps == [0, height]
    well = region(drawn.cell, "nwell")
    assert ((region(drawn.cell, "tap") & db.Region(db.Box(0, height - 1, width, height + 1))) - well).is_empty()
    assert well.bbox().left == 0 and well.bbox().right == width
    assert (region(drawn.cell, "tap") & db.Region(db.Box(0, -1, width, 1)) & well).is_empty()


def test_sizes_abut_on_one_height():
    sizes = [{"w": 0.42, "l": 0.15}, {"w": 0.42, "l": 0.15, "ratio": 6.0}, {"w": 0.84, "l": 0.15, "ratio": 1.0, "n_fingers": 2}]
    height = max(least_height(sky130, size["w"], size["l"], size.get("ratio", 2.0)) for size in sizes)
    assert height == 5.76
    layout = db.Layout()
    layout.dbu = sky130.DBU
    row = layout.create_cell("row")
    x = 0
    for size in sizes:
        drawn = inverter(sky130, layout=layout, height=height, **size)
        assert drawn.height == height
        row.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Vector(x, 0))))
        x += round(drawn.width * 1000)
    for y in (0, round(height * 1000)):
        rail = region(row, "met1") & db.Region(db.Box(0, y - 100, x, y + 100))
        assert rail.count() == 1 and rail.bbox().width() == x
    assert region(row, "nwell").count() == 1


def test_strength():
    assert strength(2.0) == 2.0
    assert strength(3.0, n_fingers=3, p_fingers=2) == 2.0
    assert strength(1.5, n_fingers=2, p_fingers=4) == 3.0


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"ratio": 0}, "above 0"),
        ({"ratio": -1.0}, "above 0"),
        ({"ratio": "2"}, "number"),
        ({"w": 0.83, "ratio": 0.5}, "PMOS width .* difftap.2"),
        ({"ratio": 2.01}, "PMOS width .* grid"),
        ({"w": 0.415}, "difftap.2"),
        ({"l": 0.145}, "poly.1a"),
        ({"w": 0.4225}, "grid"),
        ({"n_fingers": 0}, "n_fingers"),
        ({"n_fingers": 1.5}, "n_fingers"),
        ({"p_fingers": 0}, "p_fingers"),
        ({"p_fingers": "2"}, "p_fingers"),
        ({"n_fingers": 31}, "NMOS .* LU.2"),
        ({"track": 0.455}, "m1.2"),
        ({"height": 4.315}, "least height"),
        ({"height": 4.5}, "whole number"),
    ],
)
def test_refusals(changes, words):
    arguments = {"w": 0.42, "l": 0.15} | changes
    with pytest.raises(LayoutError, match=words):
        inverter(sky130, **arguments)


@pytest.mark.parametrize("changes", [{"w": 0.84, "ratio": 0.5}, {"n_fingers": 30, "p_fingers": 30}, {"height": 4.32},
                                     {"track": 0.46}])
def test_limits_that_pass(changes):
    inverter(sky130, **({"w": 0.42, "l": 0.15} | changes))


@pytest.mark.parametrize("arguments, words", [((0, 1, 1), "above 0"), ((2.0, 0, 1), "n_fingers"), ((2.0, 1, 1.0), "p_fingers")])
def test_strength_refusals(arguments, words):
    with pytest.raises(LayoutError, match=words):
        strength(*arguments)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        inverter("nokit", 0.42, 0.15)
    with pytest.raises(LayoutError, match="nokit"):
        least_height("nokit", 0.42, 0.15)
