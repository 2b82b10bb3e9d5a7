import pytest

from ravic.kits import sky130
from ravic.layout import LayoutError
from ravic.layout.transistor import transistor

from layout_probe import covers, region


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_smallest_device_is_drawn(kind):
    drawn = transistor(sky130, kind, 0.42, 0.15)
    gates = (region(drawn.cell, "poly") & region(drawn.cell, "diff")).each()
    (gate,) = list(gates)
    assert (gate.bbox().width(), gate.bbox().height()) == (150, 420)


def test_terminals_of_two_fingers():
    drawn = transistor(sky130, "nfet", 0.84, 0.15, fingers=2, gate="top", body="left")
    spots = {key: [(point.x, point.y) for point in points] for key, points in drawn.terminals.items()}
    assert spots == {
        "gate": [(0.48, 0.48), (1.44, 0.48)],
        "sources": [(0.0, 0.0), (1.92, 0.0)],
        "drains": [(0.96, 0.0)],
        "body": [(-0.96, 0.0)],
    }
    for points in drawn.terminals.values():
        for point in points:
            assert covers(drawn.cell, "met1", point)
    gates = list((region(drawn.cell, "poly") & region(drawn.cell, "diff")).each())
    assert sorted((gate.bbox().width(), gate.bbox().height()) for gate in gates) == [(150, 840), (150, 840)]


def test_gate_below_and_body_above():
    drawn = transistor(sky130, "pfet", 0.42, 0.5, gate="bottom", body="top")
    assert drawn.terminals["gate"][0].y < 0 < drawn.terminals["body"][0].y
    assert not region(drawn.cell, "nwell").is_empty()


def test_no_body_tie():
    drawn = transistor(sky130, "nfet", 0.42, 0.15, body=None)
    assert drawn.terminals["body"] == []
    assert region(drawn.cell, "tap").is_empty()


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"w": 0.415}, "difftap.2"),
        ({"l": 0.145}, "poly.1a"),
        ({"fingers": 0}, "fingers"),
        ({"fingers": 1.5}, "fingers"),
        ({"w": 0.4225}, "grid"),
        ({"l": 0.1525}, "grid"),
        ({"kind": "nmos"}, "kind"),
        ({"gate": "left"}, "gate side"),
        ({"body": "under"}, "body side"),
        ({"w": "wide"}, "number"),
    ],
)
def test_refusals(changes, words):
    arguments = {"kind": "nfet", "w": 0.42, "l": 0.15, "fingers": 1} | changes
    with pytest.raises(LayoutError, match=words):
        transistor(sky130, **arguments)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        transistor("nokit", "nfet", 0.42, 0.15)
