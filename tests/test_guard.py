import klayout.db as db
import pytest

from ravic.kits import sky130
from ravic.layout import LayoutError
from ravic.layout.guard import guard_ring

BOX = (0.0, 0.0, 3.0, 2.0)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_is_closed_around_the_box(kind, implant):
    ring = guard_ring(sky130, kind, BOX, "VSS" if kind == "p" else "VDD")
    (tap,) = list(region(ring.cell, "tap").each())
    assert tap.holes() == 1
    hole = db.Region(db.Polygon(list(tap.each_point_hole(0))))
    assert (db.Region(db.Box(0, 0, 3000, 2000)) - hole).is_empty()
    for name in (implant, "li", "met1"):
        (polygon,) = list(region(ring.cell, name).each())
        assert polygon.holes() == 1, name
    assert (region(ring.cell, "licon") - region(ring.cell, "tap")).is_empty()


def test_n_ring_sits_in_its_well():
    ring = guard_ring(sky130, "n", BOX, "VDD")
    well = region(ring.cell, "nwell")
    assert (region(ring.cell, "tap") - well).is_empty()
    assert (db.Region(db.Box(0, 0, 3000, 2000)) - well).is_empty()


def test_ring_carries_its_label():
    ring = guard_ring(sky130, "p", BOX, "VSS")
    layer = ring.cell.layout().layer(*sky130.LABELS["met1"])
    assert [shape.text.string for shape in ring.cell.shapes(layer).each()] == ["VSS"]


def test_smallest_box_passes():
    guard_ring(sky130, "p", (0.0, 0.0, 0.63, 0.63), "VSS")


@pytest.mark.parametrize(
    "arguments, words",
    [
        (("p", (0.0, 0.0, 0.625, 2.0), "VSS"), "n/psd.2"),
        (("p", (0.0, 0.0, 3.0, 0.625), "VSS"), "n/psd.2"),
        (("p", (0.0, 0.0, 3.0025, 2.0), "VSS"), "grid"),
        (("x", BOX, "VSS"), "kind"),
        (("p", BOX, ""), "name of its net"),
        (("p", (0.0, 0.0, 3.0), "VSS"), "left, bottom"),
    ],
)
def test_refusals(arguments, words):
    with pytest.raises(LayoutError, match=words):
        guard_ring(sky130, *arguments)


def test_contact_pitch_under_the_rules_is_refused():
    with pytest.raises(LayoutError, match="ct.2"):
        guard_ring(sky130, "p", BOX, "VSS", pitch=0.355)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        guard_ring("nokit", "p", BOX, "VSS")
