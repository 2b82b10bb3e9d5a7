import klayout.db as db
import pytest

from ravic.kits import sky130
from ravic.layout import LayoutError
from ravic.layout.via import via_stack


def count(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).count()


def test_stack_from_diffusion_to_met4():
    stack = via_stack(sky130, "diff", "met4")
    assert [count(stack.cell, cut) for cut in ("licon", "mcon", "via", "via2", "via3")] == [1, 1, 1, 1, 1]
    assert set(stack.pads) == {"diff", "li", "met1", "met2", "met3", "met4"}
    # met3 and met4 grow to their least area
    assert stack.pads["met3"].width() * stack.pads["met3"].height() >= 0.24 - 1e-9


def test_poly_landing_has_npc():
    stack = via_stack(sky130, "poly", "met1")
    assert count(stack.cell, "npc") == 1


def test_cuts_fill_a_wide_stack():
    stack = via_stack(sky130, "met1", "met2", 1.0, 0.32)
    assert stack.cuts["via"] == 3


def test_smallest_size_passes():
    assert via_stack(sky130, "li", "met1", 0.29, 0.29).cuts["mcon"] == 1


@pytest.mark.parametrize(
    "arguments, words",
    [
        (("li", "met1", 0.285, 0.29), "ct.1"),
        (("met1", "met2", 0.32, 0.315), "via.1a"),
        (("li", "met1", 0.2912, 0.29), "grid"),
        (("met2", "met1"), "higher metal"),
        (("met2", "met2"), "higher metal"),
        (("met5", "met4"), "not one of"),
    ],
)
def test_refusals(arguments, words):
    with pytest.raises(LayoutError, match=words):
        via_stack(sky130, *arguments)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        via_stack("nokit", "li", "met1")
