import tomllib
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from ravic import kits
from ravic.layout import LayoutError
from ravic.layout.bridge import import_cell
from ravic.layout.mim import COUNTER_PATTERN, check_centroids, mim_array, mim_unit

KIT = kits.get("sky130")
ROOT = Path(__file__).resolve().parent.parent
COUNTER_UNITS = {"C": (2.0, 2.0), "T": (2.0, 2.0)}


def region(cell, layer):
    number, datatype = KIT.LAYERS[layer]
    shapes = kdb.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        points = [kdb.Point(round(x / KIT.DBU), round(y / KIT.DBU)) for x, y in polygon.points]
        shapes.insert(kdb.Polygon(points))
    return shapes.merged()


def nm(box):
    return kdb.Box(*(round(value / KIT.DBU) for value in box))


def letter_of(array, box):
    for letter, _, _, place in array.places:
        if nm(place).contains(box.center()):
            return letter
    raise AssertionError(f"{box} lies in no place")


def used_layers(cell):
    found = {(polygon.layer, polygon.datatype) for polygon in cell.get_polygons()}
    names = {pair: name for name, pair in KIT.LAYERS.items()}
    return {names.get(pair, pair) for pair in found}


# unit

def test_unit_draws_capm_vias_and_plates():
    cell = mim_unit(KIT, 2.0, 2.0)
    capm = region(cell, "capm")
    vias = region(cell, "via3")
    assert capm.area() == 2000 * 2000
    assert vias.count() == 16
    assert (vias - capm).is_empty()
    assert (vias - region(cell, "met4")).is_empty()
    assert region(cell, "met3").bbox() == kdb.Box(-140, -140, 2140, 2140)
    assert used_layers(cell) == {"met3", "capm", "via3", "met4"}


@pytest.mark.parametrize("w, l, count", [(1.0, 1.0, 4), (1.0, 20.0, 2 * 49), (2.005, 1.995, 16)])
def test_unit_vias_fit_every_size(w, l, count):
    cell = mim_unit(KIT, w, l)
    vias = region(cell, "via3")
    assert vias.count() == count
    assert (vias - region(cell, "capm")).is_empty()


@pytest.mark.parametrize("w, l, side", [(0.995, 2.0, "w 0.995"), (2.0, 0.995, "l 0.995")])
def test_unit_under_capm_minimum_is_refused(w, l, side):
    with pytest.raises(LayoutError, match=rf"{side} um is under the minimum capm width 1 um \(capm.1\)"):
        mim_unit(KIT, w, l)


def test_unit_at_capm_minimum_is_drawn():
    assert region(mim_unit(KIT, 1.0, 1.0), "capm").area() == 1000 * 1000


@pytest.mark.parametrize("w, l", [(1.0, 20.005), (20.005, 1.0)])
def test_unit_past_aspect_ratio_is_refused(w, l):
    with pytest.raises(LayoutError, match=r"over the maximum 20 \(capm.6\)"):
        mim_unit(KIT, w, l)


def test_unit_off_grid_is_refused():
    with pytest.raises(LayoutError, match=r"MIM unit w 2.0025 um is off the 5 nm grid \(x.1b\)"):
        mim_unit(KIT, 2.0025, 2.0)


def test_unit_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        mim_unit("nokit", 2.0, 2.0)


def test_unit_garbled_size_is_refused():
    with pytest.raises(LayoutError, match="not a number"):
        mim_unit(KIT, "two", 2.0)


# counter pattern

def test_counter_pattern_matches_sizing():
    with open(ROOT / "sizing" / "sky130.toml", "rb") as handle:
        sizing = tomllib.load(handle)["charge_counter"]
    letters = "".join(COUNTER_PATTERN)
    assert letters.count("C") == sizing["c_inc_units"]
    assert letters.count("T") == sizing["c_int_units"]
    check_centroids(COUNTER_PATTERN)


def test_counter_pattern_puts_c_int_beside_every_c_inc_unit():
    rows = COUNTER_PATTERN
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != "C":
                continue
            assert 0 < column < len(text) - 1 and row != len(rows) // 2
            towards_centre = rows[row + (1 if row < len(rows) // 2 else -1)][column]
            assert (text[column - 1], text[column + 1], towards_centre) == ("T", "T", "T")


# array

@pytest.fixture(scope="module")
def counter():
    return mim_array(KIT, COUNTER_PATTERN, COUNTER_UNITS)


def test_array_is_compact_and_uses_upper_layers_only(counter):
    assert counter.width <= 12 and counter.height <= 12
    assert used_layers(counter.cell) == {"met3", "capm", "via3", "met4"}
    outline = kdb.Box(0, 0, round(counter.width / KIT.DBU), round(counter.height / KIT.DBU))
    assert region(counter.cell, "met3").bbox() == outline


def test_array_terminals_lie_on_the_edge(counter):
    assert counter.terminals == {
        "T": ("met4", (0.0, 8.43, 9.75, 8.73)),
        "C": ("met4", (3.35, 0.0, 5.875, 0.3)),
        "bottom": ("met3", (0.0, 0.0, 0.385, 8.73)),
    }
    assert (counter.width, counter.height) == (9.75, 8.73)
    for layer, box in counter.terminals.values():
        assert (kdb.Region(nm(box)) - region(counter.cell, layer)).is_empty()


def test_bottom_terminal_keeps_capm_8_from_capm(counter):
    strip = kdb.Region(nm(counter.terminals["bottom"][1]))
    assert strip.separation_check(region(counter.cell, "capm"), 140).is_empty()
    assert strip.overlapping(region(counter.cell, "capm")).is_empty()


def net_letters(array):
    """Letters of the units under each merged met4 net, dummies included through their via3 ties."""
    met4 = region(array.cell, "met4")
    capm = region(array.cell, "capm")
    ties = region(array.cell, "via3") - capm
    nets = []
    for polygon in met4.each():
        piece = kdb.Region(polygon)
        letters = sorted(letter_of(array, unit.bbox()) for unit in capm.interacting(piece).each())
        nets.append((letters, not ties.interacting(piece).is_empty(), piece))
    return nets


def test_each_capacitor_is_one_met4_net_to_its_terminal(counter):
    nets = net_letters(counter)
    for letter, count in (("C", 2), ("T", 5)):
        own = [(letters, tie, piece) for letters, tie, piece in nets if letter in letters]
        assert len(own) == 1
        letters, tie, piece = own[0]
        assert letters == [letter] * count
        assert not tie
        assert (kdb.Region(nm(counter.terminals[letter][1])) - piece).is_empty()


def test_dummies_tie_to_the_bottom_plate(counter):
    dummies = [(letters, tie) for letters, tie, _ in net_letters(counter) if "D" in letters]
    assert sorted(letters for letters, _ in dummies) == [["D"], ["D"]]
    assert all(tie for _, tie in dummies)


def test_no_strap_crosses_another_units_top_plate(counter):
    met4 = region(counter.cell, "met4")
    capm = region(counter.cell, "capm")
    for letters, _, piece in net_letters(counter):
        foreign = [unit for unit in capm.each() if letter_of(counter, unit.bbox()) not in letters]
        assert (piece & kdb.Region(foreign)).is_empty()
    assert met4.count() == 4


@pytest.mark.parametrize(
    "units", [COUNTER_UNITS, {"C": (2.0, 2.0), "T": (1.0, 2.0)}, {"C": (1.5, 1.0), "T": (2.0, 2.0)}]
)
def test_capm_area_of_each_capacitor(units):
    array = mim_array(KIT, COUNTER_PATTERN, units)
    areas = {}
    for unit in region(array.cell, "capm").each():
        letter = letter_of(array, unit.bbox())
        areas[letter] = areas.get(letter, 0) + unit.area()
    letters = "".join(COUNTER_PATTERN)
    largest = max(units.values(), key=lambda size: size[0] * size[1])
    expected = {letter: letters.count(letter) * round(w * 1000) * round(l * 1000) for letter, (w, l) in units.items()}
    expected["D"] = letters.count("D") * round(largest[0] * 1000) * round(largest[1] * 1000)
    assert areas == expected


def test_halved_unit_is_centred_in_its_place():
    array = mim_array(KIT, COUNTER_PATTERN, {"C": (2.0, 2.0), "T": (1.0, 2.0)})
    for unit in region(array.cell, "capm").each():
        for letter, _, _, place in array.places:
            if nm(place).contains(unit.bbox().center()):
                assert unit.bbox().center() == nm(place).center()


def test_array_object_checks_its_centroids(counter):
    counter.check_centroids()
    assert counter.pattern == tuple(COUNTER_PATTERN)


@pytest.mark.parametrize(
    "pattern", [["TCT", "DTD", "TTC"], ["TCT", "DTD", "CTT"], ["TCT", "TTD", "TCT"], ["TCT", "DTT", "TCT"]]
)
def test_off_centre_pattern_is_refused(pattern):
    with pytest.raises(LayoutError, match="centroid"):
        check_centroids(pattern)
    with pytest.raises(LayoutError, match="centroid"):
        mim_array(KIT, pattern, COUNTER_UNITS)


@pytest.mark.parametrize(
    "pattern, message",
    [
        (["TCT", "DTD", "TC"], "differ in length"),
        (["TCT", "DtD", "TCT"], "capital letters"),
        (["TCT", "D D", "TCT"], "capital letters"),
        ("TCTDTDTCT", "list of strings"),
        ([], "no rows"),
        (["TCT", "", "TCT"], "non-empty string"),
        (["TCT", 5, "TCT"], "non-empty string"),
        (["DDD", "DDD", "DDD"], "only dummies"),
        (["TCA", "DTD", "ACT"], "3 capacitors"),
        (["CDC"], "no row gap"),
    ],
)
def test_bad_pattern_is_refused(pattern, message):
    used = "".join(row for row in pattern if isinstance(row, str))
    units = {letter: (2.0, 2.0) for letter in "ACT" if letter in used}
    with pytest.raises(LayoutError, match=message):
        mim_array(KIT, pattern, units)


@pytest.mark.parametrize(
    "units, message",
    [
        ({"C": (2.0, 2.0)}, "uses T with no unit size"),
        ({"C": (2.0, 2.0), "T": (2.0, 2.0), "X": (2.0, 2.0)}, "X, which the pattern does not use"),
        ({"C": (2.0, 2.0), "T": (0.995, 2.0)}, r"unit T w 0.995 um is under the minimum capm width 1 um \(capm.1\)"),
        ({"C": (2.0, 2.0025), "T": (2.0, 2.0)}, r"unit C l 2.0025 um is off the 5 nm grid \(x.1b\)"),
        ({"C": 2.0, "T": (2.0, 2.0)}, "must be a \\(w, l\\) pair"),
        ({"C": (2.0, 1.0), "T": (1.0, 2.0)}, "give the dummy's size"),
        ([("C", (2.0, 2.0))], "must map each letter"),
    ],
)
def test_bad_units_are_refused(units, message):
    with pytest.raises(LayoutError, match=message):
        mim_array(KIT, COUNTER_PATTERN, units)


@pytest.mark.parametrize("units", [{"C": (2.0, 2.0), "T": (1.0, 2.0)}, {"C": (1.0, 2.0), "T": (2.0, 2.0)}])
def test_places_follow_the_largest_unit_in_either_order(units, counter):
    array = mim_array(KIT, COUNTER_PATTERN, units)
    assert (array.width, array.height) == (counter.width, counter.height)
    assert [place for *_, place in array.places] == [place for *_, place in counter.places]


@pytest.mark.parametrize("pattern, top", [(COUNTER_PATTERN, "T"), (["CTC", "DCD", "CTC"], "C")])
def test_capacitor_with_more_units_takes_the_top_edge(pattern, top):
    array = mim_array(KIT, pattern, COUNTER_UNITS)
    assert array.terminals[top][1][3] == array.height
    bottom = ({"C", "T"} - {top}).pop()
    assert array.terminals[bottom][1][1] == 0


def test_array_at_capm_minimum_is_drawn():
    array = mim_array(KIT, COUNTER_PATTERN, {"C": (1.0, 1.0), "T": (1.0, 1.0)})
    assert region(array.cell, "capm").count() == 9


def test_array_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        mim_array("nokit", COUNTER_PATTERN, COUNTER_UNITS)


def test_array_dummy_size_can_be_given():
    array = mim_array(KIT, COUNTER_PATTERN, {"C": (2.0, 2.0), "T": (2.0, 2.0), "D": (1.5, 1.5)})
    assert array.units["D"] == (1.5, 1.5)


# bridge

def test_bridge_copies_the_tree_into_klayout(counter):
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    top = import_cell(layout, counter.cell)
    assert top.name == "mim_array"
    names = sorted(cell.name for cell in layout.each_cell())
    assert names == ["mim_array", "mim_array_C", "mim_array_D", "mim_array_T"]
    for layer in ("met3", "capm", "via3", "met4"):
        copied = kdb.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS[layer]))).merged()
        assert (copied ^ region(counter.cell, layer)).is_empty()


def test_bridge_renames_a_second_copy(counter):
    layout = kdb.Layout()
    layout.dbu = KIT.DBU
    first = import_cell(layout, counter.cell)
    second = import_cell(layout, counter.cell)
    assert (first.name, second.name) == ("mim_array", "mim_array$1")


def test_bridge_refuses_what_is_not_a_layout_or_a_cell(counter):
    with pytest.raises(LayoutError, match="klayout.db.Layout"):
        import_cell(None, counter.cell)
    with pytest.raises(LayoutError, match="gdstk.Cell"):
        import_cell(kdb.Layout(), "mim_array")


def test_bridge_refuses_two_children_of_one_name():
    top = gdstk.Cell("top")
    for offset in (0, 5):
        child = gdstk.Cell("child")
        child.add(gdstk.rectangle((0, 0), (1, 1), layer=71, datatype=20))
        top.add(gdstk.Reference(child, (offset, 0)))
    with pytest.raises(LayoutError, match="more than one cell named child"):
        import_cell(kdb.Layout(), top)


def test_bridge_refuses_a_reference_by_name():
    top = gdstk.Cell("top")
    top.add(gdstk.Reference("elsewhere"))
    with pytest.raises(LayoutError, match="not a gdstk cell"):
        import_cell(kdb.Layout(), top)
