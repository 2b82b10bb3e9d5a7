"""MOS transistor with fingers, contacted up to met1, with its implant, well and body tie."""

import dataclasses
import functools

import klayout.db as db

from ravic.layout import LayoutError, kit_of, rule_um

KINDS = ("nfet", "pfet")
GATE_SIDES = ("top", "bottom")
BODY_SIDES = ("left", "right", "top", "bottom", None)


# shared by the klayout.db primitives

def rule(kit, name):
    """A length rule of the kit in nm."""
    return round(rule_um(kit, name) * 1000)


def area(kit, name):
    """An area rule of the kit in nm2."""
    return round(rule_um(kit, name) * 1e6)


def nm(kit, value, what, least=None, least_rule=None):
    """A length in um as integer nm, refused off the kit's grid or under a least value in nm."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LayoutError(f"{what} must be a number in um, not {value!r}")
    grid = round(kit.GRID * 1000)
    length = value * 1000
    if abs(length - round(length / grid) * grid) > 1e-6:
        raise LayoutError(f"{what}={value:g} um is off the {kit.GRID:g} um grid")
    if least is not None and round(length) < least:
        raise LayoutError(f"{what}={value:g} um is under {least_rule} ({least / 1000:g} um)")
    return round(length)


def up(value, step):
    return -(-value // step) * step


def down(value, step):
    return (value // step) * step


class Canvas:
    """Shapes of one cell, given in nm on the kit's named layers."""

    def __init__(self, kit, layout, name):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        if name not in self.kit.LAYERS:
            raise LayoutError(f"kit {self.kit.NAME} has no layer {name}")
        return self.layout.layer(*self.kit.LAYERS[name])

    def box(self, name, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def square(self, name, x, y, size):
        return self.box(name, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    def label(self, name, text, x, y):
        layer = self.layout.layer(*self.kit.LABELS[name])
        self.cell.shapes(layer).insert(db.Text(text, db.Trans(db.Point(x, y))))


def new_layout(kit, layout=None):
    if layout is None:
        layout = db.Layout()
        layout.dbu = kit.DBU
    elif abs(layout.dbu - kit.DBU) > 1e-12:
        raise LayoutError(f"the layout has a dbu of {layout.dbu} um, the kit draws at {kit.DBU} um")
    return layout


def existing(layout, name):
    return layout.cell(name) if layout.has_cell(name) else None



@dataclasses.dataclass
class Transistor:
    """A drawn transistor. Terminals are met1 pad centres in um, in the cell's own coordinates.

    The gate pads are joined inside the cell; sources and drains are left for the caller to join.
    """

    cell: db.Cell
    layout: db.Layout
    kind: str
    w: float
    l: float
    fingers: int
    pitch: float
    terminals: dict


def transistor(kit, kind, w, l, fingers=1, gate="top", body="left", layout=None, track=None):
    """Draw a transistor of `fingers` gates, each `w` wide (w is per finger) and `l` long.

    Source and drain contacts sit on one row, at multiples of the routing track, and the gate
    contacts on a row above (gate="top") or below the diffusion. The body tie is a contacted tap
    beside the device, or none (body=None) where a guard ring ties the body.
    """
    kit = kit_of(kit)
    if kind not in KINDS:
        raise LayoutError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if gate not in GATE_SIDES:
        raise LayoutError(f"gate side {gate!r} is not one of {', '.join(GATE_SIDES)}")
    if body not in BODY_SIDES:
        raise LayoutError(f"body side {body!r} is not one of left, right, top, bottom or None")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers={fingers!r} must be a whole number of at least 1")
    width = nm(kit, w, "w", rule(kit, "difftap.2"), "difftap.2")
    length = nm(kit, l, "l", rule(kit, "poly.1a"), "poly.1a")
    step = nm(kit, kit.TRACK if track is None else track, "track", 1, "a positive track")

    layout = new_layout(kit, layout)
    name = f"{kind}_w{w:g}_l{l:g}_f{fingers}_{gate}_{body or 'nobody'}_t{step}".replace(".", "p")
    geometry = _Geometry(kit, width, length, fingers, gate, body, step)
    cell = existing(layout, name)
    if cell is None:
        canvas = Canvas(kit, layout, name)
        _draw(canvas, kind, geometry)
        cell = canvas.cell
    return Transistor(cell, layout, kind, w, l, fingers, geometry.pitch / 1000, geometry.terminals())


class _Geometry:
    def __init__(self, kit, width, length, fingers, gate, body, step):
        r = functools.partial(rule, kit)
        self.kit, self.width, self.length, self.fingers, self.step = kit, width, length, fingers, step
        self.gate_side, self.body_side = gate, body
        self.cut = r("licon.1")
        self.half = self.cut // 2
        self.end = r("licon.5c")

        # Source and drain columns, with every gate on a track. The gate keeps poly.4 from a diffusion end
        # around its neighbour's contacts, so devices of other widths can share those contacts.
        least = length + 2 * max(r("licon.11") + self.half, self.half + r("licon.5c") + r("poly.4"))
        self.pitch = up(least, 2 * step)
        self.columns = [index * self.pitch for index in range(fingers + 1)]
        self.gates = [column + self.pitch // 2 for column in self.columns[:-1]]

        # diffusion, with the first contact on the terminal row
        self.diff_top = self.half + self.end
        self.diff_bottom = self.diff_top - width
        self.diff_left = -self.half - self.end
        self.diff_right = self.columns[-1] + self.half + self.end
        self.contacts = []
        y = 0
        while y - self.half >= self.diff_bottom + self.end:
            self.contacts.append(y)
            y -= self.cut + r("licon.2")

        # gate contact row, clear of the p+ implant of either kind (licon.9 beyond n/psd.5a)
        clear = r("licon.9") + r("n/psd.5a") + self.half
        if gate == "top":
            self.gate_row = up(self.diff_top + clear, step)
        else:
            self.gate_row = down(self.diff_bottom - clear, step)
        self.pad_half_x = max(self.half + r("licon.8"), length // 2)
        self.pad_half_y = self.half + r("licon.8a")
        self.npc_half = self.half + r("licon.15")

        self.tap_half = self.half + r("licon.7")
        self.body = self._body(r) if body else None

    def _body(self, r):
        step, tap = self.step, self.tap_half
        if self.body_side in ("left", "right"):
            reach = self.half + self.end + r("difftap.3") + tap
            x = -up(reach, step) if self.body_side == "left" else self.columns[-1] + up(reach, step)
            return x, 0
        x = down(self.columns[-1] // 2, step)
        gate_here = self.gate_side == self.body_side
        if self.body_side == "top":
            edge = self.diff_top + r("difftap.3")
            if gate_here:
                licon_top = self.gate_row + self.half
                edge = max(edge, self.gate_row + self.pad_half_y + r("poly.5"), licon_top + r("licon.14"),
                           licon_top + r("licon.9") + r("n/psd.5b"), self.gate_row + self.npc_half + r("licon.13") - r("licon.7"))
            else:
                edge = max(edge, self.diff_top + r("poly.8") + r("poly.5"))
            return x, up(edge + tap, step)
        edge = self.diff_bottom - r("difftap.3")
        if gate_here:
            licon_bottom = self.gate_row - self.half
            edge = min(edge, self.gate_row - self.pad_half_y - r("poly.5"), licon_bottom - r("licon.14"),
                       licon_bottom - r("licon.9") - r("n/psd.5b"), self.gate_row - self.npc_half - r("licon.13") + r("licon.7"))
        else:
            edge = min(edge, self.diff_bottom - r("poly.8") - r("poly.5"))
        return x, down(edge - tap, step)

    def terminals(self):
        def point(x, y):
            return db.DPoint(x / 1000, y / 1000)

        return {
            "gate": [point(x, self.gate_row) for x in self.gates],
            "sources": [point(x, 0) for x in self.columns[0::2]],
            "drains": [point(x, 0) for x in self.columns[1::2]],
            "body": [point(*self.body)] if self.body else [],
        }


def _draw(canvas, kind, g):
    kit = canvas.kit
    r = functools.partial(rule, kit)
    implant, tie_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    li_half = g.half + r("li.5") + 20  # 20 nm over li.5 keeps the pad above li.6
    pad = r("via.1a") + 2 * r("via.5a")

    # diffusion and implant
    canvas.box("diff", g.diff_left, g.diff_bottom, g.diff_right, g.diff_top)
    grow = r("n/psd.5a")
    canvas.box(implant, g.diff_left - grow, g.diff_bottom - grow, g.diff_right + grow, g.diff_top + grow)

    # source and drain contacts
    for x in g.columns:
        for y in g.contacts:
            canvas.square("licon", x, y, g.cut)
        canvas.box("li", x - g.half, g.contacts[-1] - li_half, x + g.half, li_half)
        canvas.square("mcon", x, 0, r("ct.1"))
        canvas.square("met1", x, 0, pad)

    # gates and their contacts
    row = g.gate_row
    for x in g.gates:
        left = x - down(g.length // 2, 5)
        if g.gate_side == "top":
            canvas.box("poly", left, g.diff_bottom - r("poly.8"), left + g.length, row)
        else:
            canvas.box("poly", left, row, left + g.length, g.diff_top + r("poly.8"))
        canvas.box("poly", x - g.pad_half_x, row - g.pad_half_y, x + g.pad_half_x, row + g.pad_half_y)
        canvas.square("licon", x, row, g.cut)
        canvas.square("npc", x, row, 2 * g.npc_half)
        canvas.box("li", x - g.half, row - li_half, x + g.half, row + li_half)
        canvas.square("mcon", x, row, r("ct.1"))
        canvas.square("met1", x, row, pad)
    if len(g.gates) > 1:
        canvas.box("poly", g.gates[0] - g.pad_half_x, row - g.pad_half_y, g.gates[-1] + g.pad_half_x, row + g.pad_half_y)
        canvas.box("li", g.gates[0], row - g.half, g.gates[-1], row + g.half)

    # body tie
    taps = []
    if g.body:
        x, y = g.body
        taps.append(canvas.square("tap", x, y, 2 * g.tap_half))
        grow = r("n/psd.5b")
        canvas.square(tie_implant, x, y, 2 * (g.tap_half + grow))
        canvas.square("licon", x, y, g.cut)
        canvas.box("li", x - g.half, y - li_half, x + g.half, y + li_half)
        canvas.square("mcon", x, y, r("ct.1"))
        canvas.square("met1", x, y, pad)

    # n-well of the pfet, over its diffusion and its tap
    if kind == "pfet":
        well = db.Box(g.diff_left, g.diff_bottom, g.diff_right, g.diff_top).enlarged(r("difftap.8"), r("difftap.8"))
        for tap in taps:
            well += tap.enlarged(r("difftap.10"), r("difftap.10"))
        least = r("nwell.1")
        grow_x = up(max(0, least - well.width()), 10) // 2
        grow_y = up(max(0, least - well.height()), 10) // 2
        well = well.enlarged(grow_x, grow_y)
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)
