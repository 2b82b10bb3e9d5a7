import tomllib
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from ravic import kits
from ravic.layout import LayoutError
from ravic.layout.bridge import import_cell
from ravic.layout.mim import COUNTER_PATTERN, check_centroids, check_spacing, mim_array, mim_unit

KIT = kits.get("sky130")
ROOT = Path(__file__).resolve().parent.parent
COUNTER_UNITS = {"C": (2.0, 2.0), "T": (2.0, 2.0)}
# the counter's earlier pattern, C_INC of four units, with no dummies
FOUR_FIVE = ["TCT", "CTC", "TCT"]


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


def test_counter_pattern_gives_every_c_inc_unit_the_same_neighbours():
    rows = COUNTER_PATTERN
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != "C":
                continue
            beside = [rows[row + dy][column + dx] for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))
                      if 0 <= row + dy < len(rows) and 0 <= column + dx < len(text)]
            assert beside == ["T"] * 3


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
        "T": ("met4", (2.84, 8.52, 3.14, 8.82)),
        "C": ("met4", (2.84, 0.0, 3.14, 0.3)),
        "bottom": ("met3", (0.0, 0.0, 0.43, 8.82)),
    }
    assert (counter.width, counter.height) == (8.82, 8.82)
    for layer, box in counter.terminals.values():
        assert (kdb.Region(nm(box)) - region(counter.cell, layer)).is_empty()


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE])
@pytest.mark.parametrize("edge, side", [("top", 3), ("bottom", 1), ("left", 0), ("right", 2)])
def test_terminal_leaves_by_the_edge_asked(edge, side, pattern):
    array = mim_array(KIT, pattern, COUNTER_UNITS, edges={"C": edge, "T": "top" if edge != "top" else "bottom"})
    box = array.terminals["C"][1]
    assert box[side] == (0.0 if side < 2 else (array.width if side == 2 else array.height))
    assert {letter for letter, _ in nets_of(array) if letter} - {"D"} == {"C", "T"}


@pytest.mark.parametrize("edge", ["left", "right"])
def test_capacitor_joins_on_the_side_of_its_exit(edge):
    array = mim_array(KIT, COUNTER_PATTERN, COUNTER_UNITS, edges={"C": edge, "T": "top"})
    (shapes,) = [shapes for name, (_, _, shapes) in nets_of(array) if name == "C"]
    middle = round(array.width / KIT.DBU) // 2
    assert shapes.bbox().left > middle if edge == "right" else shapes.bbox().right < middle


@pytest.mark.parametrize(
    "edges",
    [{"C": "middle", "T": "top"}, {"C": "right"}, {"C": "right", "T": "top", "X": "left"}, "right", 5],
)
def test_bad_edges_are_refused(edges):
    with pytest.raises(LayoutError, match="edges must map each capacitor"):
        mim_array(KIT, COUNTER_PATTERN, COUNTER_UNITS, edges=edges)


def test_bottom_terminal_keeps_capm_8_from_capm(counter):
    strip = kdb.Region(nm(counter.terminals["bottom"][1]))
    assert strip.separation_check(region(counter.cell, "capm"), 140).is_empty()
    assert strip.overlapping(region(counter.cell, "capm")).is_empty()


def nets_of(array):
    """The nets of met4 and capm joined through via3, each as (letter, (tied, letters, met4)).

    letters are those of the net's units and letter the one they share; tied tells whether a
    via3 off the capm takes the net to the bottom plate.
    """
    met4 = list(region(array.cell, "met4").each())
    capm = list(region(array.cell, "capm").each())
    parent = list(range(len(met4) + len(capm)))

    def find(index):
        while parent[index] != index:
            index = parent[index]
        return index

    tied = set()
    for cut in region(array.cell, "via3").each():
        (top,) = [index for index, polygon in enumerate(met4) if (kdb.Region(cut) - kdb.Region(polygon)).is_empty()]
        under = [index for index, polygon in enumerate(capm) if (kdb.Region(cut) - kdb.Region(polygon)).is_empty()]
        if under:
            parent[find(len(met4) + under[0])] = find(top)
        else:
            tied.add(top)
    groups = {}
    for index in range(len(parent)):
        groups.setdefault(find(index), []).append(index)
    nets = []
    for members in groups.values():
        letters = sorted(letter_of(array, capm[index - len(met4)].bbox()) for index in members if index >= len(met4))
        shapes = kdb.Region([met4[index] for index in members if index < len(met4)])
        letter = letters[0] if len(set(letters)) == 1 else None
        nets.append((letter, (bool(tied & set(members)), letters, shapes)))
    return nets


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE])
@pytest.mark.parametrize("edges", [None, {"C": "right", "T": "top"}])
def test_each_capacitor_is_one_net_to_its_terminal(pattern, edges):
    array = mim_array(KIT, pattern, COUNTER_UNITS, edges=edges)
    nets = nets_of(array)
    for letter in "CT":
        own = [details for name, details in nets if name == letter]
        assert len(own) == 1
        tie, letters, shapes = own[0]
        assert letters == [letter] * "".join(pattern).count(letter)
        assert not tie
        assert (kdb.Region(nm(array.terminals[letter][1])) - shapes).is_empty()
    assert all(name is not None for name, _ in nets)


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE])
def test_top_plates_are_contacted_at_their_corners_only(pattern):
    array = mim_array(KIT, pattern, COUNTER_UNITS)
    met4 = region(array.cell, "met4")
    for unit in region(array.cell, "capm").each():
        if letter_of(array, unit.bbox()) == "D":
            continue
        over = met4 & kdb.Region(unit)
        assert over.area() < 0.1 * unit.area()
        corners = [kdb.Point(x, y) for x in (unit.bbox().left, unit.bbox().right) for y in (unit.bbox().bottom, unit.bbox().top)]
        for piece in over.each():
            assert min(piece.bbox().center().distance(corner) for corner in corners) < 600


@pytest.mark.parametrize("edges", [None, {"C": "right", "T": "top"}, {"C": "left", "T": "bottom"}])
def test_dummies_tie_to_the_bottom_plate(edges):
    array = mim_array(KIT, COUNTER_PATTERN, COUNTER_UNITS, edges=edges)
    dummies = [(tie, letters) for name, (tie, letters, _) in nets_of(array) if name == "D"]
    assert sorted(letters for _, letters in dummies) == [["D"], ["D"]]
    assert all(tie for tie, _ in dummies)


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, ["DDC", "TDT", "CDD"], ["DCD", "TDT", "DCD"]])
@pytest.mark.parametrize("edge", ["top", "bottom", "left", "right"])
def test_ties_on_the_array_edge_keep_via3_5_in_the_bottom_plate(pattern, edge):
    array = mim_array(KIT, pattern, COUNTER_UNITS, edges={"C": edge, "T": "top" if edge != "top" else "bottom"})
    assert region(array.cell, "met3").enclosing_check(region(array.cell, "via3"), 90).is_empty()


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE, ["CTC", "DCD", "CTC"]])
def test_no_met4_runs_over_another_capacitors_plate(pattern):
    array = mim_array(KIT, pattern, COUNTER_UNITS)
    capm = region(array.cell, "capm")
    for name, (_, letters, shapes) in nets_of(array):
        foreign = [unit for unit in capm.each() if letter_of(array, unit.bbox()) not in letters]
        assert (shapes & kdb.Region(foreign)).is_empty()


@pytest.mark.parametrize("units", [{"C": (2.0, 2.0), "T": (2.0, 1.0)}, {"C": (1.2, 1.2), "T": (1.2, 1.2)}])
@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE])
def test_short_units_leave_no_met4_notch(units, pattern):
    array = mim_array(KIT, pattern, units, edges={"C": "right", "T": "top"})
    assert region(array.cell, "met4").space_check(300).is_empty()


def test_spacing_check_refuses_met4_just_inside_m4_2():
    first = [gdstk.rectangle((0, 0), (1, 0.3))]
    check_spacing(KIT, {"A": first, "B": [gdstk.rectangle((1.3, 0), (2, 0.3))]}, 300)
    with pytest.raises(LayoutError, match="met4 of A and B come closer than 0.3 um"):
        check_spacing(KIT, {"A": first, "B": [gdstk.rectangle((1.295, 0), (2, 0.3))]}, 300)
    with pytest.raises(LayoutError, match="met4 of A and B come closer"):
        check_spacing(KIT, {"A": first, "B": [gdstk.rectangle((1.2, 0.5), (2, 0.8))]}, 300)


def test_dummy_with_no_room_for_its_tie_is_refused():
    with pytest.raises(LayoutError, match="dummy at row 2, column 1 finds no room"):
        mim_array(KIT, ["DDC", "TDT", "CDD"], {"C": (1.0, 1.0), "T": (1.0, 1.0)})
    mim_array(KIT, ["DDC", "TDT", "CDD"], COUNTER_UNITS)


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE])
@pytest.mark.parametrize(
    "units", [COUNTER_UNITS, {"C": (2.0, 2.0), "T": (1.0, 2.0)}, {"C": (1.5, 1.0), "T": (2.0, 2.0)}]
)
def test_capm_area_of_each_capacitor(units, pattern):
    array = mim_array(KIT, pattern, units)
    areas = {}
    for unit in region(array.cell, "capm").each():
        letter = letter_of(array, unit.bbox())
        areas[letter] = areas.get(letter, 0) + unit.area()
    letters = "".join(pattern)
    largest = max(units.values(), key=lambda size: size[0] * size[1])
    expected = {letter: letters.count(letter) * round(w * 1000) * round(l * 1000) for letter, (w, l) in units.items()}
    if "D" in letters:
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


@pytest.mark.parametrize("pattern", [COUNTER_PATTERN, FOUR_FIVE, ["CDC"]])
def test_array_at_capm_minimum_is_drawn(pattern):
    units = {letter: (1.0, 1.0) for letter in "CT" if letter in "".join(pattern)}
    array = mim_array(KIT, pattern, units)
    assert region(array.cell, "capm").count() == len("".join(pattern))
    assert sorted(name for name, _ in nets_of(array) if name != "D") == sorted(units)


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
