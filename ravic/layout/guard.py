"""Closed guard rings: p+ tap in the substrate, or n+ tap in an n-well, with li and met1 over the tap."""

import dataclasses

import klayout.db as db

from ravic.layout import LayoutError
from ravic.layout.transistor import Canvas, down, existing, kit_of, new_layout, nm, rule

KINDS = {"p": ("psdm", None), "n": ("nsdm", "nwell")}


@dataclasses.dataclass
class GuardRing:
    """A drawn ring. inner is the box it was drawn around, centre the line of its contacts and met1, in um."""

    cell: db.Cell
    layout: db.Layout
    kind: str
    net: str
    inner: db.DBox
    centre: db.DBox
    outer: db.DBox


def guard_ring(kit, kind, box, net, pitch=None, layout=None):
    """A closed tap ring whose inner edge is `box` (left, bottom, right, top in um), labelled `net` on met1.

    kind "p" is a p+ ring in the substrate; kind "n" an n+ ring whose n-well also fills the inside.
    Contacts sit on the ring's centre line at `pitch` or a little more (default: the kit's TRACK).
    """
    kit = kit_of(kit)
    if kind not in KINDS:
        raise LayoutError(f"ring kind {kind!r} is not p or n")
    if not isinstance(net, str) or not net:
        raise LayoutError("a guard ring needs the name of its net")
    if len(box) != 4:
        raise LayoutError(f"box {box!r} must be (left, bottom, right, top) in um")
    left, bottom, right, top = (nm(kit, value, what) for value, what in zip(box, ("left", "bottom", "right", "top")))
    least = rule(kit, "n/psd.2") + 2 * rule(kit, "n/psd.5b")
    for size, what in ((right - left, "width"), (top - bottom, "height")):
        if size < least:
            raise LayoutError(f"box {what}={size / 1000:g} um is under the {least / 1000:g} um that the implant's hole needs "
                              "(n/psd.2 with n/psd.5b on both sides)")
    least_pitch = max(rule(kit, "licon.1") + rule(kit, "licon.2"), rule(kit, "ct.1") + rule(kit, "ct.2"))
    step = nm(kit, kit.TRACK if pitch is None else pitch, "pitch", least_pitch, "licon.2 and ct.2")

    cut = rule(kit, "licon.1")
    width = cut + 2 * rule(kit, "licon.7")
    half = width // 2
    centre = db.Box(left - half, bottom - half, right + half, top + half)
    outer = db.Box(left - width, bottom - width, right + width, top + width)
    implant, well = KINDS[kind]

    layout = new_layout(kit, layout)
    name = f"guard_{kind}_{net}_{left}_{bottom}_{right}_{top}_{step}".replace("-", "m")
    cell = existing(layout, name)
    if cell is None:
        canvas = Canvas(kit, layout, name)
        _sides(canvas, "tap", outer, width)
        grow = rule(kit, "n/psd.5b")
        _sides(canvas, implant, outer.enlarged(grow, grow), width + 2 * grow)
        strip = cut + 2 * rule(kit, "li.5")
        _sides(canvas, "li", centre.enlarged(strip // 2, strip // 2), strip)
        pad = rule(kit, "via.1a") + 2 * rule(kit, "via.5a")
        _sides(canvas, "met1", centre.enlarged(pad // 2, pad // 2), pad)
        for x, y in _contacts(centre, step):
            canvas.square("licon", x, y, cut)
            canvas.square("mcon", x, y, rule(kit, "ct.1"))
        if well:
            grow = rule(kit, "difftap.10")
            canvas.box(well, outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
        canvas.label("met1", net, (centre.left + centre.right) // 2 // 5 * 5, centre.bottom)
        cell = canvas.cell
    return GuardRing(cell, layout, kind, net, _um(db.Box(left, bottom, right, top)), _um(centre), _um(outer))


def _um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _sides(canvas, layer, outer, width):
    """Four rectangles `width` wide inside the box `outer`, which close into one ring."""
    canvas.box(layer, outer.left, outer.bottom, outer.right, outer.bottom + width)
    canvas.box(layer, outer.left, outer.top - width, outer.right, outer.top)
    canvas.box(layer, outer.left, outer.bottom + width, outer.left + width, outer.top - width)
    canvas.box(layer, outer.right - width, outer.bottom + width, outer.right, outer.top - width)


def _contacts(centre, step):
    """Points on the ring's centre line, the corners included, no closer than step."""
    corners = [(centre.left, centre.bottom), (centre.right, centre.bottom), (centre.right, centre.top), (centre.left, centre.top)]
    points = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        gaps = max(1, length // (step + 5))
        for index in range(gaps):
            offset = down(length * index // gaps, 5)
            points.append((x0 + (offset if x1 > x0 else -offset if x1 < x0 else 0),
                           y0 + (offset if y1 > y0 else -offset if y1 < y0 else 0)))
    return points
