"""CMOS inverter between a VSS and a VDD rail, with the PMOS-to-NMOS strength as its sizing knob."""

import dataclasses
import functools

import klayout.db as db

from ravic.layout import LayoutError
from ravic.layout.transistor import Canvas, existing, kit_of, new_layout, nm, rule, transistor, up

RAIL = 480  # rail width in nm


@dataclasses.dataclass
class Inverter:
    """A drawn inverter. Terminals are met1 points in um, on the track grid of the cell's own coordinates.

    The cell's box is (0, 0, width, height), and the VSS and VDD rails run along its bottom and top
    edges, centred on them at rails["vss"] and rails["vdd"], so inverters abut side by side into a row.
    """

    cell: db.Cell
    layout: db.Layout
    w: float
    l: float
    ratio: float
    n_fingers: int
    p_fingers: int
    pitch: float
    width: float
    height: float
    rails: dict
    terminals: dict

    @property
    def strength(self):
        return strength(self.ratio, self.n_fingers, self.p_fingers)


def strength(ratio, n_fingers=1, p_fingers=1):
    """PMOS-to-NMOS strength: the ratio of total W/L, which sets the switching threshold."""
    _ratio(ratio)
    _fingers(n_fingers, "n_fingers")
    _fingers(p_fingers, "p_fingers")
    return ratio * p_fingers / n_fingers


def _ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)):
        raise LayoutError(f"ratio must be a number, not {ratio!r}")
    if not ratio > 0:
        raise LayoutError(f"ratio={ratio!r} must be above 0")


def _fingers(fingers, what):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{what}={fingers!r} must be a whole number of at least 1")


def inverter(kit, w, l, ratio=2.0, n_fingers=1, p_fingers=1, layout=None, track=None, height=None):
    """Draw an inverter: an NMOS of n_fingers fingers `w` wide and a PMOS of p_fingers fingers ratio * w wide.

    Both devices are `l` long. The NMOS sits mirrored over the VSS rail and the PMOS under the VDD
    rail, each with its body tap on its rail, and the n-well runs across the whole cell. At the least
    height the two devices share one row of gate contacts, where their gates meet in poly. A taller
    cell (`height` in um, a whole number of tracks) joins the two gate rows with a poly strip, so
    inverters of several sizes can share one pair of rails.
    """
    kit = kit_of(kit)
    width_n, width_p, length, step = _sizes(kit, w, l, ratio, n_fingers, p_fingers, track)

    layout = new_layout(kit, layout)
    nmos = transistor(kit, "nfet", width_n / 1000, length / 1000, n_fingers, "bottom", "top", layout, step / 1000)
    pmos = transistor(kit, "pfet", width_p / 1000, length / 1000, p_fingers, "bottom", "top", layout, step / 1000)
    geometry = _Geometry(kit, nmos, pmos, step, height)

    name = (f"inverter_wn{w:g}_wp{width_p / 1000:g}_l{l:g}_nf{n_fingers}_pf{p_fingers}_t{step}"
            f"_h{geometry.height}").replace(".", "p")
    cell = existing(layout, name)
    if cell is None:
        canvas = Canvas(kit, layout, name)
        _draw(canvas, geometry, nmos, pmos)
        cell = canvas.cell
    return Inverter(cell, layout, w, l, ratio, n_fingers, p_fingers, geometry.pitch / 1000, geometry.width / 1000,
                    geometry.height / 1000, {"vss": 0.0, "vdd": geometry.height / 1000}, geometry.terminals())


def least_height(kit, w, l, ratio=2.0, track=None):
    """Height in um of the shortest inverter of these sizes; fingers don't change it."""
    kit = kit_of(kit)
    width_n, width_p, length, step = _sizes(kit, w, l, ratio, 1, 1, track)
    scratch = new_layout(kit)
    nmos = transistor(kit, "nfet", width_n / 1000, length / 1000, 1, "bottom", "top", scratch, step / 1000)
    pmos = transistor(kit, "pfet", width_p / 1000, length / 1000, 1, "bottom", "top", scratch, step / 1000)
    return _Geometry(kit, nmos, pmos, step).height / 1000


def _sizes(kit, w, l, ratio, n_fingers, p_fingers, track):
    """NMOS width, PMOS width, length and track in nm, each checked."""
    _ratio(ratio)
    _fingers(n_fingers, "n_fingers")
    _fingers(p_fingers, "p_fingers")
    width_n = nm(kit, w, "w", rule(kit, "difftap.2"), "difftap.2")
    length = nm(kit, l, "l", rule(kit, "poly.1a"), "poly.1a")
    step = nm(kit, kit.TRACK if track is None else track, "track", _least_track(kit), "m1.2 between met1 pads")

    grid = round(kit.GRID * 1000)
    exact = width_n * ratio
    width_p = round(exact)
    if abs(exact - width_p) > 1e-6 or width_p % grid:
        raise LayoutError(f"PMOS width ratio * w = {exact / 1000:g} um is off the {kit.GRID:g} um grid")
    if width_p < rule(kit, "difftap.2"):
        raise LayoutError(f"PMOS width ratio * w = {width_p / 1000:g} um is under difftap.2 "
                          f"({rule(kit, 'difftap.2') / 1000:g} um)")
    return width_n, width_p, length, step


def _least_track(kit):
    pad = rule(kit, "via.1a") + 2 * rule(kit, "via.5a")
    return pad + rule(kit, "m1.2")


def _nm(point):
    return round(point.x * 1000), round(point.y * 1000)


class _Geometry:
    """Rows and columns of the cell in nm, from the two devices' own terminals."""

    def __init__(self, kit, nmos, pmos, step, height=None):
        self.kit, self.step = kit, step
        self.pitch = round(nmos.pitch * 1000)
        self.margin = up(_margin(kit), step)
        self.pad_half_x = max(rule(kit, "licon.1") // 2 + rule(kit, "licon.8"), round(nmos.l * 1000) // 2)

        # Rows. Each device's own frame has its source and drain row at 0, its gate row under it
        # and its tap over it; the NMOS is mirrored so that its tap lands on the VSS rail.
        tap_n = _nm(nmos.terminals["body"][0])[1]
        gate_n = -_nm(nmos.terminals["gate"][0])[1]
        gate_p = -_nm(pmos.terminals["gate"][0])[1]
        tap_p = _nm(pmos.terminals["body"][0])[1]
        least = tap_n + gate_n + gate_p + tap_p
        if height is None:
            self.height = least
        else:
            self.height = nm(kit, height, "height", least, "the least height of these devices")
            if self.height % step:
                raise LayoutError(f"height={height:g} um is not a whole number of {step / 1000:g} um tracks")
        self.row_n = tap_n
        self.row_p = self.height - tap_p
        self.gate_n = self.row_n + gate_n
        self.gate_p = self.row_p - gate_p
        self.bar_n = self.row_n + step
        self.bar_p = self.row_p - step

        self.place_n = db.Trans(db.Trans.M0, db.Vector(self.margin, self.row_n))
        self.place_p = db.Trans(db.Vector(self.margin, self.row_p))
        self.nmos = {key: [self._move(self.place_n, point) for point in points] for key, points in nmos.terminals.items()}
        self.pmos = {key: [self._move(self.place_p, point) for point in points] for key, points in pmos.terminals.items()}
        last = max(x for x, _ in self.nmos["drains"] + self.nmos["sources"] + self.pmos["drains"] + self.pmos["sources"])
        self.width = last + self.margin

        # Latch-up, measured as the kit's Magic deck does it: the farthest diffusion corner
        # within LU.2 of the tap's contact centre, along x and y apart.
        r = functools.partial(rule, kit)
        end = r("licon.1") // 2 + r("licon.5c")
        for name, device, width in (("NMOS", self.nmos, round(nmos.w * 1000)), ("PMOS", self.pmos, round(pmos.w * 1000))):
            columns = [x for x, _ in device["sources"] + device["drains"]]
            tap_x, tap_y = device["body"][0]
            row = device["sources"][0][1]
            reach = max(max(columns) + end - tap_x, tap_x - min(columns) + end, abs(row - tap_y) + width - end)
            if reach > r("LU.2"):
                raise LayoutError(f"the {name} diffusion reaches {reach / 1000:g} um from its tap, over LU.2 "
                                  f"({r('LU.2') / 1000:g} um)")

    @staticmethod
    def _move(trans, point):
        x, y = _nm(point)
        moved = trans * db.Point(x, y)
        return moved.x, moved.y

    def terminals(self):
        def point(x, y):
            return db.DPoint(x / 1000, y / 1000)

        gates = sorted(set(self.nmos["gate"] + self.pmos["gate"]), key=lambda spot: (spot[1], spot[0]))
        rail = range(self.step, self.width, self.step)
        return {
            "in": [point(*spot) for spot in gates],
            "out": [point(*spot) for spot in self.nmos["drains"] + self.pmos["drains"]],
            "vss": [point(x, 0) for x in rail],
            "vdd": [point(x, self.height) for x in rail],
        }


def _margin(kit):
    """Reach of the devices' layers past their outer source and drain columns, with half a spacing beyond."""
    r = functools.partial(rule, kit)
    half = r("licon.1") // 2
    diffusion = half + r("licon.5c")
    pad = (r("via.1a") + 2 * r("via.5a")) // 2
    return max(diffusion + r("n/psd.5a") + up(r("n/psd.2"), 10) // 2,
               diffusion + up(r("difftap.3"), 10) // 2,
               pad + up(r("m1.2"), 10) // 2)


def _draw(canvas, g, nmos, pmos):
    kit = canvas.kit
    r = functools.partial(rule, kit)
    pad = r("via.1a") + 2 * r("via.5a")
    canvas.cell.insert(db.CellInstArray(nmos.cell.cell_index(), g.place_n))
    canvas.cell.insert(db.CellInstArray(pmos.cell.cell_index(), g.place_p))

    def wire(x0, y0, x1, y1):
        canvas.box("met1", min(x0, x1) - pad // 2, min(y0, y1) - pad // 2, max(x0, x1) + pad // 2, max(y0, y1) + pad // 2)

    # rails
    for y in (0, g.height):
        canvas.box("met1", 0, y - RAIL // 2, g.width, y + RAIL // 2)

    # sources down to VSS and up to VDD
    for x, y in g.nmos["sources"]:
        wire(x, y, x, 0)
    for x, y in g.pmos["sources"]:
        wire(x, y, x, g.height)

    # drains, joined on a bar beside each device and once across the gate row
    for drains, bar in ((g.nmos["drains"], g.bar_n), (g.pmos["drains"], g.bar_p)):
        if len(drains) > 1:
            for x, y in drains:
                wire(x, y, x, bar)
            wire(drains[0][0], bar, drains[-1][0], bar)
    x = g.nmos["drains"][0][0]
    wire(x, g.row_n, x, g.row_p)

    # Gate rows, apart in a cell taller than the least. Rows closer than the spacing of their
    # poly, li and npc pads are filled between them over the gates that both rows hold.
    if g.gate_p != g.gate_n:
        half = r("licon.1") // 2
        pad_half_y = half + r("licon.8a")
        li_half = half + r("li.5") + 20
        npc_half = half + r("licon.15")
        apart = max(2 * pad_half_y + r("poly.2"), 2 * li_half + r("li.3"), 2 * npc_half + r("npc.2"))
        both = sorted({x for x, _ in g.nmos["gate"]} & {x for x, _ in g.pmos["gate"]})
        if g.gate_p - g.gate_n >= apart:
            canvas.box("poly", both[0] - g.pad_half_x, g.gate_n, both[0] + g.pad_half_x, g.gate_p)
        else:
            canvas.box("poly", both[0] - g.pad_half_x, g.gate_n, both[-1] + g.pad_half_x, g.gate_p)
            canvas.box("li", both[0] - half, g.gate_n, both[-1] + half, g.gate_p)
            canvas.box("npc", both[0] - npc_half, g.gate_n, both[-1] + npc_half, g.gate_p)

    # n-well across the cell, over the PMOS and its tap on the VDD rail
    top = g.height + r("licon.1") // 2 + r("licon.7") + r("difftap.10")
    bottom = g.row_p + r("licon.1") // 2 + r("licon.5c") - round(pmos.w * 1000) - r("difftap.8")
    canvas.box("nwell", 0, bottom, g.width, top)
