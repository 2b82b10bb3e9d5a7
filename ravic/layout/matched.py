"""Matched pair of transistors on a common source, interdigitated or in two rows about a common centroid."""

import dataclasses
import functools

import klayout.db as db

from ravic.layout import LayoutError
from ravic.layout.transistor import KINDS, Canvas, existing, kit_of, new_layout, nm, rule, transistor

STYLES = ("interdigitated", "common_centroid")
BODY_SIDES = ("left", "right", None)
DRAINS = {"A": "drain_a", "B": "drain_b"}


@dataclasses.dataclass
class MatchedPair:
    """A drawn pair. Terminals are met1 pad centres in um, in the cell's own coordinates.

    pattern holds one string for each diffusion, a letter for each gate from the left: A, B or d
    for a dummy.
    """

    cell: db.Cell
    layout: db.Layout
    kind: str
    w: float
    l: float
    fingers: int
    style: str
    pitch: float
    pattern: list
    terminals: dict


def matched_pair(kit, kind, w, l, fingers=2, style="interdigitated", dummies=True, body="left", layout=None, track=None):
    """Draw devices A and B of `fingers` fingers each, `w` wide and `l` long, on a common source.

    interdigitated puts both on one diffusion in the order ABBA, so that their centroids meet.
    With a multiple of four fingers the order runs in pairs of fingers that share a drain, and the
    diffusion ends in the source. Otherwise it runs finger by finger and ends in A's drains.
    common_centroid splits each device's fingers between two diffusions, and the upper diffusion
    repeats the lower one with A and B exchanged (ABBA over BAAB). A's gates are contacted above
    each diffusion and B's below it, and every source and drain column rises or drops on met2 to
    its net's met1 bar beyond the gate rows. Each dummy has its gate, source and drain all on the
    net at its end of the diffusion (the common source wherever the diffusion ends in the source),
    so the LVS drops it as a shorted device. body is the side of each diffusion's tap, or None.
    """
    kit = kit_of(kit)
    if kind not in KINDS:
        raise LayoutError(f"kind {kind!r} is not one of {', '.join(KINDS)}")
    if style not in STYLES:
        raise LayoutError(f"style {style!r} is not one of {', '.join(STYLES)}")
    if body not in BODY_SIDES:
        raise LayoutError(f"body side {body!r} is not one of left, right or None; "
                          "the gate rows and the nets' bars take the top and bottom")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers={fingers!r} must be a whole number of at least 1")
    if fingers % 2:
        raise LayoutError(f"fingers={fingers} must be even, because the {style} style puts half of "
                          "each device's fingers on either side of the centroid")
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies={dummies!r} must be True or False")
    pad = rule(kit, "via.1a") + 2 * rule(kit, "via.5a")
    step = nm(kit, kit.TRACK if track is None else track, "track", pad + max(rule(kit, "m1.2"), rule(kit, "m2.2")),
              "m1.2 and m2.2 between via pads")

    # Measure the single fingers in a scratch layout, which leaves no unused cell in the caller's.
    scratch = new_layout(kit)
    top = transistor(kit, kind, w, l, 1, "top", None, scratch, step / 1000)
    bottom = transistor(kit, kind, w, l, 1, "bottom", None, scratch, step / 1000)
    tap = transistor(kit, kind, w, l, 1, "top", body, scratch, step / 1000) if body else None
    rows = _pattern(fingers, style, dummies)
    geometry = _Geometry(kit, top, bottom, tap, body, rows, step)

    layout = new_layout(kit, layout)
    name = f"matched_{kind}_w{w:g}_l{l:g}_f{fingers}_{style}_{'d' if dummies else 'nd'}_{body or 'nobody'}_t{step}"
    name = name.replace(".", "p")
    cell = existing(layout, name)
    if cell is None:
        canvas = Canvas(kit, layout, name)
        _draw(canvas, geometry, kind, w, l, body, step)
        cell = canvas.cell
    pattern = ["".join("d" if owner is None else owner for owner, _ in row["gates"]) for row in rows]
    return MatchedPair(cell, layout, kind, w, l, fingers, style, geometry.pitch / 1000, pattern, geometry.terminals())


def _order(length):
    return ["ABBA"[index % 4] for index in range(length)]


def _pattern(fingers, style, dummies):
    """Each diffusion as gates (owner, gate side) and the nets of its columns, left to right."""
    if style == "interdigitated":
        sequences = [_order(fingers) if fingers % 4 == 0 else _order(2 * fingers)]
    else:
        sequences = [_order(fingers // 2) if fingers % 4 == 0 else _order(fingers)]
        sequences.append(["B" if owner == "A" else "A" for owner in sequences[0]])
    paired = fingers % 4 == 0

    rows = []
    for sequence in sequences:
        owners = [owner for owner in sequence for _ in range(2)] if paired else list(sequence)
        nets = []
        for index in range(len(owners) + 1):
            if (index % 2 == 0) == paired:
                nets.append("source")
            else:
                owner = owners[min(index, len(owners) - 1)]
                nets.append(DRAINS[owner])
        gates = [(owner, "top" if owner == "A" else "bottom") for owner in owners]
        if dummies:
            gates = [(None, "bottom"), *gates, (None, "top")]
            nets = [nets[0], *nets, nets[-1]]
        rows.append({"gates": gates, "nets": nets})
    return rows


class _Geometry:
    """Columns, rows and bars in nm, from the two single-finger devices' terminals."""

    def __init__(self, kit, top, bottom, tap, body, rows, step):
        self.kit, self.rows, self.step = kit, rows, step
        self.pitch = round(top.pitch * 1000)
        self.gate_top = round(top.terminals["gate"][0].y * 1000)
        self.gate_bottom = round(bottom.terminals["gate"][0].y * 1000)
        self.bars = {
            "drain_a": self.gate_top + step,
            "source_top": self.gate_top + 2 * step,
            "drain_b": self.gate_bottom - step,
            "source_bottom": self.gate_bottom - 2 * step,
        }
        # the next diffusion up shares the lower one's top source bar
        self.row_pitch = self.bars["source_top"] - self.bars["source_bottom"]
        self.origins = [index * self.row_pitch for index in range(len(rows))]
        self.columns = len(rows[0]["nets"])
        self.taps = []
        if tap:
            x = round(tap.terminals["body"][0].x * 1000)
            if body == "right":
                x += self.x(self.columns - 2)
            self.taps = [(x, y) for y in self.origins]

            # Latch-up, measured as the kit's Magic deck does it: the farthest diffusion corner
            # within LU.2 of the tap's contact centre, along x and y apart.
            r = functools.partial(rule, kit)
            end = r("licon.1") // 2 + r("licon.5c")
            width = round(top.w * 1000)
            reach = max(abs(self.x(self.columns - 1) + end - x), abs(x + end), end, width - end)
            if reach > r("LU.2"):
                raise LayoutError(f"the diffusion reaches {reach / 1000:g} um from its tap, over LU.2 "
                                  f"({r('LU.2') / 1000:g} um)")

    def x(self, column):
        return column * self.pitch

    def gate_x(self, index):
        return index * self.pitch + self.pitch // 2

    def terminals(self):
        def point(x, y):
            return db.DPoint(x / 1000, y / 1000)

        found = {"gate_a": [], "gate_b": [], "drain_a": [], "drain_b": [], "source": []}
        for row, y in zip(self.rows, self.origins):
            for index, (owner, _) in enumerate(row["gates"]):
                if owner == "A":
                    found["gate_a"].append(point(self.gate_x(index), y + self.gate_top))
                elif owner == "B":
                    found["gate_b"].append(point(self.gate_x(index), y + self.gate_bottom))
            for column, net in enumerate(row["nets"]):
                found[net].append(point(self.x(column), y))
        if self.taps:
            found["body"] = [point(x, y) for x, y in self.taps]
        return found


def _draw(canvas, g, kind, w, l, body, step):
    kit = canvas.kit
    r = functools.partial(rule, kit)
    pad = r("via.1a") + 2 * r("via.5a")
    via = r("via.1a")
    last_gate = len(g.rows[0]["gates"]) - 1

    def wire(layer, x0, y0, x1, y1):
        canvas.box(layer, min(x0, x1) - pad // 2, min(y0, y1) - pad // 2, max(x0, x1) + pad // 2, max(y0, y1) + pad // 2)

    def drop(x, y0, y1):
        wire("met2", x, y0, x, y1)
        for y in (y0, y1):
            canvas.square("via", x, y, via)
            wire("met1", x, y, x, y)

    # devices, one finger each, sharing their source and drain columns
    for row, y in zip(g.rows, g.origins):
        for index, (_, side) in enumerate(row["gates"]):
            tie = body if (body == "left" and index == 0) or (body == "right" and index == last_gate) else None
            device = transistor(kit, kind, w, l, 1, side, tie, canvas.layout, step / 1000)
            canvas.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Vector(g.x(index), y))))

    # Cross-row nets join on met2 strips beside the diffusions, A's on the left and B's on the
    # right, outside the taps.
    taps = g.taps
    left = min([0] + [x for x, _ in taps])
    right = max([g.x(g.columns - 1)] + [x for x, _ in taps])
    strips = {}
    if len(g.rows) > 1:
        strips = {"gate_a": left - 2 * step, "drain_a": left - step, "drain_b": right + step, "gate_b": right + 2 * step}

    spans = {}
    for row, y in zip(g.rows, g.origins):
        # gate bars
        for owner, level, net in (("A", g.gate_top, "gate_a"), ("B", g.gate_bottom, "gate_b")):
            xs = [g.gate_x(index) for index, (who, _) in enumerate(row["gates"]) if who == owner]
            if net in strips:
                xs.append(strips[net])
            wire("met1", min(xs), y + level, max(xs), y + level)
            spans.setdefault(net, []).append(y + level)

        # dummies tied to their outer column, the left one below and the right one above
        if row["gates"][0][0] is None:
            wire("met1", g.x(0), y, g.x(0), y + g.gate_bottom)
            wire("met1", g.x(0), y + g.gate_bottom, g.gate_x(0), y + g.gate_bottom)
            wire("met1", g.x(g.columns - 1), y, g.x(g.columns - 1), y + g.gate_top)
            wire("met1", g.x(g.columns - 1), y + g.gate_top, g.gate_x(last_gate), y + g.gate_top)

        # columns down or up to their bars
        for net, bar in (("drain_a", "drain_a"), ("drain_b", "drain_b"), ("source", "source_top"), ("source", "source_bottom")):
            xs = [g.x(column) for column, which in enumerate(row["nets"]) if which == net]
            if not xs:
                continue
            level = y + g.bars[bar]
            for x in xs:
                drop(x, y, level)
            if net in strips:
                xs.append(strips[net])
                canvas.square("via", strips[net], level, via)
                spans.setdefault(net, []).append(level)
            wire("met1", min(xs), level, max(xs), level)

    # strips between the rows, with the gate bars' vias
    for net, x in strips.items():
        levels = spans[net]
        wire("met2", x, min(levels), x, max(levels))
        if net.startswith("gate"):
            for level in levels:
                canvas.square("via", x, level, via)
    if len(taps) > 1:
        x = taps[0][0]
        drop(x, taps[0][1], taps[-1][1])

    # one n-well over every pfet and tap
    if kind == "pfet":
        well = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("nwell"))).bbox()
        canvas.box("nwell", well.left, well.bottom, well.right, well.top)
