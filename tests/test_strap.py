import gdstk
import pytest

from ravic import kits
from ravic.layout import LayoutError
from ravic.layout.strap import strap

KIT = kits.get("sky130")


def bounding_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return tuple(round(value, 6) for value in (x0, y0, x1, y1))


def test_strap_is_a_flexpath_covering_its_points():
    cell = strap(KIT, "met4", [(0, 0), (5, 0), (5, 4)], 0.3, name="route")
    assert isinstance(cell, gdstk.Cell)
    assert cell.name == "route"
    assert len(cell.paths) == 1 and isinstance(cell.paths[0], gdstk.FlexPath)
    assert (cell.paths[0].layers[0], cell.paths[0].datatypes[0]) == KIT.LAYERS["met4"]
    assert bounding_box(cell) == (-0.15, -0.15, 5.15, 4.15)


def test_strap_takes_a_kit_name():
    assert bounding_box(strap("sky130", "met5", [(0, 0), (0, 10)], 1.6)) == (-0.8, -0.8, 0.8, 10.8)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        strap("nokit", "met4", [(0, 0), (5, 0)], 0.3)


def test_module_that_is_no_kit_is_refused():
    with pytest.raises(LayoutError, match="unknown kit"):
        strap(gdstk, "met4", [(0, 0), (5, 0)], 0.3)


@pytest.mark.parametrize(
    "layer, narrow, least, rule",
    [
        ("met4", 0.29, 0.3, "m4.1"),
        ("met5", 1.59, 1.6, "m5.1"),
        ("met3", 0.29, 0.3, "m3.1"),
        ("met1", 0.13, 0.14, "m1.1"),
    ],
)
def test_width_just_under_the_minimum_is_refused(layer, narrow, least, rule):
    with pytest.raises(LayoutError, match=rf"{narrow:g} um on {layer} is under the minimum {least:g} um \({rule}\)"):
        strap(KIT, layer, [(0, 0), (20, 0)], narrow)
    strap(KIT, layer, [(0, 0), (20, 0)], least)


def test_width_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match=r"strap width 0.3025 um is off the 5 nm grid \(x.1b\)"):
        strap(KIT, "met4", [(0, 0), (5, 0)], 0.3025)


def test_width_that_puts_edges_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match=r"0.305 um puts the edges off the 5 nm grid \(x.1b\)"):
        strap(KIT, "met4", [(0, 0), (5, 0)], 0.305)
    strap(KIT, "met4", [(0, 0), (5, 0)], 0.31)


def test_point_off_the_grid_is_refused():
    with pytest.raises(LayoutError, match=r"strap point 1 y 0.0025 um is off the 5 nm grid"):
        strap(KIT, "met4", [(0, 0), (5, 0.0025)], 0.3)


def test_layer_without_straps_is_refused():
    with pytest.raises(LayoutError, match="no strap on layer 'poly'"):
        strap(KIT, "poly", [(0, 0), (5, 0)], 0.3)


@pytest.mark.parametrize(
    "points, message",
    [
        ([(0, 0)], "at least two points"),
        ([(0, 0), (3, 4)], "not horizontal or vertical"),
        ([(0, 0), (5, 0), (5, 0)], "coincide"),
        ([(0, 0), (5, 0), (2, 0)], "doubles back"),
        ([(0, 0), (5, 0, 1)], "not an \\(x, y\\) pair"),
        ([(0, 0), ("five", 0)], "not a number"),
    ],
)
def test_garbled_points_are_refused(points, message):
    with pytest.raises(LayoutError, match=message):
        strap(KIT, "met4", points, 0.3)
