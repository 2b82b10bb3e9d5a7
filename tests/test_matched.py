import klayout.db as db
import pytest

from ravic.kits import sky130
from ravic.layout import LayoutError
from ravic.layout.matched import matched_pair

from layout_probe import Nets, covers, region

TRACK = round(sky130.TRACK * 1000)
STYLES = ("interdigitated", "common_centroid")


def terminal_nets(pair, nets):
    found = {}
    for key, points in pair.terminals.items():
        ids = {nets.net("met1", point) for point in points}
        assert len(ids) == 1, key
        found[key] = ids.pop()
    return found


def gates_by_owner(pair):
    """Each gate's centre in nm, under A, B or dummy by the net of its poly."""
    nets = Nets(pair.cell)
    found = terminal_nets(pair, nets)
    owners = {found["gate_a"]: "A", found["gate_b"]: "B"}
    gates = {"A": [], "B": [], "dummy": []}
    for gate in (region(pair.cell, "poly") & region(pair.cell, "diff")).each():
        centre = gate.bbox().center()
        owner = owners.get(nets.net("poly", db.DPoint(centre.x / 1000, centre.y / 1000)), "dummy")
        gates[owner].append((centre.x, centre.y))
    return gates, nets, found


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("fingers", [2, 4])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_gates_counted_and_sized(kind, fingers, style):
    pair = matched_pair(sky130, kind, 0.42, 0.15, fingers=fingers, style=style)
    rows = 1 if style == "interdigitated" else 2
    sizes = [(gate.bbox().width(), gate.bbox().height()) for gate in (region(pair.cell, "poly") & region(pair.cell, "diff")).each()]
    assert sizes == [(150, 420)] * (2 * fingers + 2 * rows)
    assert region(pair.cell, "diff").count() == rows


@pytest.mark.parametrize("fingers, style", [(2, "interdigitated"), (4, "interdigitated"), (6, "interdigitated"),
                                            (2, "common_centroid"), (4, "common_centroid"), (6, "common_centroid"),
                                            (8, "common_centroid")])
def test_centroids_meet(fingers, style):
    gates, _, _ = gates_by_owner(matched_pair(sky130, "nfet", 0.42, 0.15, fingers=fingers, style=style))
    assert len(gates["A"]) == len(gates["B"]) == fingers
    for axis in (0, 1):
        a = sum(centre[axis] for centre in gates["A"]) / fingers
        b = sum(centre[axis] for centre in gates["B"]) / fingers
        assert abs(a - b) <= 1


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_dummies_are_shorted(fingers, style):
    pair = matched_pair(sky130, "nfet", 0.42, 0.15, fingers=fingers, style=style)
    gates, nets, found = gates_by_owner(pair)
    assert len(gates["dummy"]) == 2 * len(pair.pattern)
    half = round(pair.pitch * 500)
    for x, y in gates["dummy"]:
        ids = {nets.net("poly", db.DPoint(x / 1000, y / 1000))}
        ids |= {nets.net("sd", db.DPoint((x + side) / 1000, y / 1000)) for side in (-half, half)}
        assert len(ids) == 1
        assert ids.pop() in (found["source"], found["drain_a"], found["drain_b"])


def dummies_on_source(fingers, style):
    pair = matched_pair(sky130, "nfet", 0.42, 0.15, fingers=fingers, style=style)
    gates, nets, found = gates_by_owner(pair)
    half = round(pair.pitch * 500)
    for x, y in gates["dummy"]:
        assert nets.net("poly", db.DPoint(x / 1000, y / 1000)) == found["source"]
        for side in (-half, half):
            assert nets.net("sd", db.DPoint((x + side) / 1000, y / 1000)) == found["source"]


@pytest.mark.parametrize("fingers, style", [(4, "interdigitated"), (4, "common_centroid"), (8, "common_centroid")])
def test_dummies_on_the_source(fingers, style):
    dummies_on_source(fingers, style)


@pytest.mark.xfail(strict=True, reason="a common centroid with 2 mod 4 fingers each needs drains at the diffusion's "
                                       "ends, so the dummies there are shorted on a drain net")
@pytest.mark.parametrize("fingers, style", [(2, "interdigitated"), (2, "common_centroid"), (6, "interdigitated")])
def test_dummies_on_the_source_at_two_mod_four(fingers, style):
    dummies_on_source(fingers, style)


@pytest.mark.parametrize("style", STYLES)
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_terminals_on_met1_and_track(kind, style):
    pair = matched_pair(sky130, kind, 0.6, 0.3, fingers=4, style=style)
    assert set(pair.terminals) == {"gate_a", "gate_b", "drain_a", "drain_b", "source", "body"}
    for points in pair.terminals.values():
        for point in points:
            assert covers(pair.cell, "met1", point)
            assert round(point.x * 1000) % TRACK == 0 and round(point.y * 1000) % TRACK == 0, point
    assert len(set(terminal_nets(pair, Nets(pair.cell)).values())) == 6


def test_pattern_without_dummies():
    pair = matched_pair(sky130, "nfet", 0.42, 0.15, fingers=2, dummies=False)
    assert pair.pattern == ["ABBA"]
    assert len(list((region(pair.cell, "poly") & region(pair.cell, "diff")).each())) == 4
    assert matched_pair(sky130, "nfet", 0.42, 0.15, fingers=4, style="common_centroid").pattern == ["dAABBd", "dBBAAd"]


def test_body_sides():
    right = matched_pair(sky130, "nfet", 0.42, 0.15, body="right")
    columns = [point.x for key in ("source", "drain_a", "drain_b") for point in right.terminals[key]]
    assert right.terminals["body"][0].x > max(columns)
    alone = matched_pair(sky130, "nfet", 0.42, 0.15, body=None)
    assert "body" not in alone.terminals
    assert region(alone.cell, "tap").is_empty()


def test_pfet_rows_share_one_well():
    pair = matched_pair(sky130, "pfet", 0.42, 0.15, fingers=2, style="common_centroid")
    well = region(pair.cell, "nwell")
    assert well.count() == 1
    assert (region(pair.cell, "diff") - well).is_empty()
    assert (region(pair.cell, "tap") - well).is_empty()


@pytest.mark.parametrize(
    "changes, words",
    [
        ({"fingers": 3}, "even"),
        ({"fingers": 3, "style": "common_centroid"}, "even"),
        ({"fingers": 0}, "fingers"),
        ({"fingers": 1.5}, "fingers"),
        ({"style": "ring"}, "style"),
        ({"kind": "nmos"}, "kind"),
        ({"w": 0.415}, "difftap.2"),
        ({"l": 0.145}, "poly.1a"),
        ({"w": 0.4225}, "grid"),
        ({"w": "wide"}, "number"),
        ({"body": "top"}, "body side"),
        ({"dummies": "yes"}, "dummies"),
        ({"track": 0.455}, "m1.2"),
        ({"fingers": 8}, "LU.2"),
        ({"w": 15.2}, "LU.2"),
    ],
)
def test_refusals(changes, words):
    arguments = {"kind": "nfet", "w": 0.42, "l": 0.15} | changes
    with pytest.raises(LayoutError, match=words):
        matched_pair(sky130, **arguments)


@pytest.mark.parametrize("changes", [{"fingers": 6}, {"w": 15.1}, {"track": 0.46}, {"fingers": 8, "style": "common_centroid"}])
def test_limits_that_pass(changes):
    matched_pair(sky130, **({"kind": "nfet", "w": 0.42, "l": 0.15} | changes))


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        matched_pair("nokit", "nfet", 0.42, 0.15)
