"""Via stack between two layers, from diffusion, tap or poly through licon up to met4."""

import dataclasses

import klayout.db as db

from ravic.layout import LayoutError
from ravic.layout.transistor import Canvas, area, down, existing, kit_of, new_layout, nm, rule

BOTTOMS = ("diff", "tap", "poly")
METALS = ("li", "met1", "met2", "met3", "met4")

# cut between a layer and the next metal up: (cut layer, size rule, space rule,
# enclosure rule of the layer below, enclosure rule of the layer above)
CUTS = {
    "diff": ("licon", "licon.1", "licon.2", "licon.5c", "li.5"),
    "tap": ("licon", "licon.1", "licon.2", "licon.7", "li.5"),
    "poly": ("licon", "licon.1", "licon.2", "licon.8a", "li.5"),
    "li": ("mcon", "ct.1", "ct.2", "ct.4", "m1.5"),
    "met1": ("via", "via.1a", "via.2", "via.5a", "m2.5"),
    "met2": ("via2", "via2.1a", "via2.2", "via2.5", "m3.4"),
    "met3": ("via3", "via3.1", "via3.2", "via3.5", "m4.3"),
}
LEAST_AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


@dataclasses.dataclass
class ViaStack:
    """A drawn stack, centred on the cell's origin; pads maps each layer to its rectangle in um."""

    cell: db.Cell
    layout: db.Layout
    bottom: str
    top: str
    pads: dict
    cuts: dict


def via_stack(kit, bottom, top, width=None, height=None, layout=None):
    """Stack from `bottom` up to `top`, every layer at least width x height um, with as many cuts as fit.

    Diffusion and tap get no implant here; a poly landing gets its npc.
    """
    kit = kit_of(kit)
    order = [*BOTTOMS, *METALS]
    for name in (bottom, top):
        if name not in order:
            raise LayoutError(f"layer {name!r} is not one of {', '.join(order)}")
    if bottom in BOTTOMS:
        layers = [bottom, *METALS[: METALS.index(top) + 1]] if top in METALS else None
    else:
        layers = [*METALS[METALS.index(bottom): METALS.index(top) + 1]] if top in METALS else None
    if not layers or len(layers) < 2:
        raise LayoutError(f"a via stack goes up from {bottom} to a higher metal, not to {top}")

    levels = [(below, *CUTS[below]) for below in layers[:-1]]
    least = max(rule(kit, size) + 2 * max(rule(kit, lower), rule(kit, upper)) for _, _, size, _, lower, upper in levels)
    wide = least if width is None else nm(kit, width, "width")
    high = least if height is None else nm(kit, height, "height")
    for value, what in ((wide, "width"), (high, "height")):
        for below, cut, size, space, lower, upper in levels:
            need = rule(kit, size) + 2 * max(rule(kit, lower), rule(kit, upper))
            if value < need:
                raise LayoutError(f"{what}={value / 1000:g} um is under the {need / 1000:g} um that one {cut} needs "
                                  f"({size} with {lower} and {upper})")

    layout = new_layout(kit, layout)
    name = f"via_{bottom}_{top}_{wide}x{high}"
    cell = existing(layout, name)
    canvas = None if cell else Canvas(kit, layout, name)
    pads, cuts = {}, {}
    for below, cut, size, space, lower, upper in levels:
        side, gap = rule(kit, size), rule(kit, space)
        margin = max(rule(kit, lower), rule(kit, upper))
        columns = (wide - 2 * margin + gap) // (side + gap)
        rows = (high - 2 * margin + gap) // (side + gap)
        cuts[cut] = columns * rows
        if canvas:
            span_x, span_y = columns * side + (columns - 1) * gap, rows * side + (rows - 1) * gap
            x0, y0 = _start(span_x), _start(span_y)
            for column in range(columns):
                for row in range(rows):
                    left, bottom_edge = x0 + column * (side + gap), y0 + row * (side + gap)
                    canvas.box(cut, left, bottom_edge, left + side, bottom_edge + side)
            if below == "poly":
                grow = rule(kit, "licon.15")
                canvas.box("npc", x0 - grow, y0 - grow, x0 + span_x + grow, y0 + span_y + grow)
    for layer in layers:
        box_w, box_h = wide, high
        if layer in LEAST_AREA:
            need = area(kit, LEAST_AREA[layer])
            while box_w * box_h < need:
                box_w, box_h = box_w + 10, box_h + 10
        box = db.Box(_start(box_w), _start(box_h), _start(box_w) + box_w, _start(box_h) + box_h)
        if canvas:
            canvas.box(layer, box.left, box.bottom, box.right, box.top)
        pads[layer] = db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    return ViaStack(cell or canvas.cell, layout, bottom, top, pads, cuts)


def _start(span):
    """Left end of a span centred on 0, on the 5 nm grid."""
    return -down(span // 2, 5)
