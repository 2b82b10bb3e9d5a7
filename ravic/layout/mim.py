"""MIM capacitor unit and common-centroid MIM array, drawn with gdstk."""

import heapq
import math
from dataclasses import dataclass

import gdstk

from ravic.layout import LayoutError
from ravic.layout.strap import kit_of, rule, rule_nm, to_grid

DUMMY = "D"
EDGES = ("top", "bottom", "left", "right")

# C is C_INC (two units), T is C_INT (five units) and D a dummy tied to the
# bottom plate. Both centroids fall on the centre place. Each C unit sits in
# the middle of the top or bottom edge with C_INT on both sides and towards
# the centre, so both see the same neighbours, and the dummies fill out the
# middle row. The two C units join along the lane beside the centre unit.
COUNTER_PATTERN = ("TCT", "DTD", "TCT")


@dataclass(frozen=True)
class UnitGeometry:
    """One unit in database units, with its capm at the origin."""

    w: int
    l: int
    plate: tuple
    via_origin: tuple
    via_counts: tuple
    via_size: int
    via_pitch: int
    enclosure: int


def unit_geometry(kit, w, l, what="MIM unit"):
    kit = kit_of(kit)
    w_nm = to_grid(kit, w, f"{what} w")
    l_nm = to_grid(kit, l, f"{what} l")

    least = rule(kit, "capm.1")
    for label, value, size in (("w", w, w_nm), ("l", l, l_nm)):
        if size < rule_nm(kit, "capm.1"):
            raise LayoutError(
                f"{what} {label} {float(value):g} um is under the minimum capm width {least:g} um (capm.1)"
            )
    ratio = max(w_nm, l_nm) / min(w_nm, l_nm)
    if ratio > rule(kit, "capm.6"):
        raise LayoutError(
            f"{what} {float(w):g} x {float(l):g} um has an aspect ratio of {ratio:g}, "
            f"over the maximum {rule(kit, 'capm.6'):g} (capm.6)"
        )

    via = rule_nm(kit, "via3.1")
    pitch = via + rule_nm(kit, "via3.2")
    inside = rule_nm(kit, "capm.4")
    grid = round(kit.GRID / kit.DBU)

    def fit(size):
        count = (size - 2 * inside + pitch - via) // pitch
        span = count * pitch - (pitch - via)
        start = (size - span) // 2 // grid * grid
        return start, count

    (x0, columns), (y0, rows) = fit(w_nm), fit(l_nm)

    # The met4 plate keeps the via3 enclosure of m4.3 and no more, which
    # leaves the most room for straps beside the unit.
    inset = inside - rule_nm(kit, "m4.3")
    return UnitGeometry(
        w=w_nm,
        l=l_nm,
        plate=(inset, inset, w_nm - inset, l_nm - inset),
        via_origin=(x0, y0),
        via_counts=(columns, rows),
        via_size=via,
        via_pitch=pitch,
        enclosure=rule_nm(kit, "capm.3"),
    )


def _rectangle(kit, layer, box):
    number, datatype = kit.LAYERS[layer]
    x0, y0, x1, y1 = (value * kit.DBU for value in box)
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def _unit_cell(kit, geometry, name):
    cell = gdstk.Cell(name)
    w, l, grow = geometry.w, geometry.l, geometry.enclosure
    cell.add(_rectangle(kit, "met3", (-grow, -grow, w + grow, l + grow)))
    cell.add(_rectangle(kit, "capm", (0, 0, w, l)))
    cell.add(_rectangle(kit, "met4", geometry.plate))

    x0, y0 = geometry.via_origin
    size = geometry.via_size
    via = _rectangle(kit, "via3", (x0, y0, x0 + size, y0 + size))
    columns, rows = geometry.via_counts
    pitch = geometry.via_pitch * kit.DBU
    via.repetition = gdstk.Repetition(columns=columns, rows=rows, spacing=(pitch, pitch))
    cell.add(via)
    return cell


def mim_unit(kit, w, l, name=None):
    """One cap_mim_m3_1 unit of capm size w x l (um), capm lower-left at the origin.

    The model's capacitance is ca (w + dw)(l + dw) with these w and l.
    """
    kit = kit_of(kit)
    geometry = unit_geometry(kit, w, l)
    return _unit_cell(kit, geometry, name or f"mim_unit_{geometry.w}x{geometry.l}")


def _check_pattern(pattern):
    if isinstance(pattern, str) or not hasattr(pattern, "__iter__"):
        raise LayoutError(f"pattern must be a list of strings, one per row, got {pattern!r}")
    rows = list(pattern)
    if not rows:
        raise LayoutError("pattern has no rows")
    for index, row in enumerate(rows):
        if not isinstance(row, str) or not row:
            raise LayoutError(f"pattern row {index} {row!r} is not a non-empty string")
        wrong = sorted({letter for letter in row if not ("A" <= letter <= "Z")})
        if wrong:
            raise LayoutError(f"pattern row {index} {row!r} holds {''.join(wrong)!r}; places are capital letters")
    if len({len(row) for row in rows}) != 1:
        raise LayoutError(f"pattern rows differ in length: {[len(row) for row in rows]}")
    return rows


def check_centroids(pattern):
    """Refuse a pattern in which some capacitor's centroid is off the array centre."""
    rows = _check_pattern(pattern)
    count_rows, count_columns = len(rows), len(rows[0])
    sums = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter == DUMMY:
                continue
            # doubled offsets from the centre keep the sums whole
            number, dx, dy = sums.get(letter, (0, 0, 0))
            sums[letter] = (number + 1, dx + 2 * column - (count_columns - 1), dy + (count_rows - 1) - 2 * row_index)
    for letter, (number, dx, dy) in sorted(sums.items()):
        if dx or dy:
            raise LayoutError(
                f"capacitor {letter} has its centroid {dx / (2 * number):+g}, {dy / (2 * number):+g} places "
                f"(x, y) from the array centre; a common-centroid pattern puts every capacitor on the centre"
            )


@dataclass
class MimArray:
    cell: gdstk.Cell
    width: float
    height: float
    terminals: dict
    pattern: tuple
    units: dict
    # (letter, row, column, place box in um), top row first
    places: list
    # distance in um that unrelated met3 keeps from the array's edge (capm.2b)
    keepout: float

    def check_centroids(self):
        check_centroids(self.pattern)


def _nets(rows):
    counts = {}
    for letter in "".join(rows):
        if letter != DUMMY:
            counts[letter] = counts.get(letter, 0) + 1
    if not counts:
        raise LayoutError(f"pattern {rows} holds only dummies")
    if len(counts) > 2:
        raise LayoutError(
            f"pattern {rows} holds {len(counts)} capacitors ({', '.join(sorted(counts))}); "
            "the array routes at most two on met4"
        )
    # the capacitor with more units takes the top spine
    return sorted(counts, key=lambda letter: (-counts[letter], letter))


def _unit_sizes(kit, rows, units):
    used = set("".join(rows))
    if not hasattr(units, "items"):
        raise LayoutError(f"units must map each letter to its (w, l), got {units!r}")
    extra = sorted(set(units) - used - {DUMMY})
    if extra:
        raise LayoutError(f"units name {', '.join(map(str, extra))}, which the pattern does not use")
    missing = sorted(used - set(units) - {DUMMY})
    if missing:
        raise LayoutError(f"pattern uses {', '.join(missing)} with no unit size in units")

    geometries = {}
    for letter in sorted(used - {DUMMY}) + ([DUMMY] if DUMMY in units and DUMMY in used else []):
        size = units[letter]
        try:
            w, l = size
        except (TypeError, ValueError):
            raise LayoutError(f"unit {letter} must be a (w, l) pair, got {size!r}") from None
        geometries[letter] = unit_geometry(kit, w, l, what=f"unit {letter}")
    if DUMMY in used and DUMMY not in geometries:
        largest = max(geometries.values(), key=lambda geometry: geometry.w * geometry.l)
        width = max(geometry.w for geometry in geometries.values())
        length = max(geometry.l for geometry in geometries.values())
        if (largest.w, largest.l) != (width, length):
            raise LayoutError(f"give the dummy's size in units; the capacitors' units {units} have no single largest")
        geometries[DUMMY] = largest
    return geometries


def _corners(row, column):
    """The crossings of the lanes at a place's corners: top left, top right, bottom left, bottom right."""
    return [(row + di, column + dj) for di in (0, 1) for dj in (0, 1)]


class _Lanes:
    """Routing of the capacitors along the lanes between the places.

    Crossing (i, j) lies where lane i (0 along the top edge) meets lane j (0 along
    the left edge). A crossing belongs to one capacitor at most. A unit reaches a
    crossing at one of its corners through a via3 there, and its capm joins the
    contacts of its own corners.
    """

    def __init__(self, rows, steps, contact, penalty):
        self.rows = rows
        self.count_rows, self.count_columns = len(rows), len(rows[0])
        self.steps = steps  # (lane length across, lane length up and down)
        self.contact = contact
        self.penalty = penalty
        self.owner = {}
        self.lanes = {}
        self.contacts = {}
        self.exits = {}
        self.edges = {}
        # Lengths are whole nanometres, and a path pays less than one nanometre in all for leaning.
        self.leaning = 1 / ((self.count_rows + 1) * (self.count_columns + 1) * (self.count_rows + self.count_columns + 1))

    def _lean(self, letter, crossing):
        """A crossing's share of the cost that makes a capacitor join along the lanes nearest its
        exit edge, out of paths of equal length; its exit then adds the fewest contacts and lanes."""
        i, j = crossing
        away = {"top": i, "bottom": self.count_rows - i, "left": j, "right": self.count_columns - j}[self.edges[letter]]
        return away * self.leaning

    def _neighbours(self, letter, node):
        kind, a, b = node
        if kind == "unit":
            for crossing in _corners(a, b):
                if self.owner.get(crossing, letter) == letter:
                    yield ("crossing", *crossing), self.contact + self.penalty.get(crossing, 0) + self._lean(letter, crossing)
            return
        for row, column in ((a - 1, b - 1), (a - 1, b), (a, b - 1), (a, b)):
            if 0 <= row < self.count_rows and 0 <= column < self.count_columns and self.rows[row][column] == letter:
                yield ("unit", row, column), self.contact
        across, down = self.steps
        for i, j, length in ((a, b - 1, across), (a, b + 1, across), (a - 1, b, down), (a + 1, b, down)):
            if 0 <= i <= self.count_rows and 0 <= j <= self.count_columns and self.owner.get((i, j), letter) == letter:
                yield ("crossing", i, j), length + self.penalty.get((i, j), 0) + self._lean(letter, (i, j))

    def _search(self, letter, tree, goal):
        best = {node: 0 for node in tree}
        came = {}
        heap = [(0, index, node) for index, node in enumerate(sorted(tree))]
        heapq.heapify(heap)
        count = len(heap)
        while heap:
            cost, _, node = heapq.heappop(heap)
            if cost > best[node]:
                continue
            if goal(node):
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for following, price in self._neighbours(letter, node):
                if cost + price < best.get(following, math.inf):
                    best[following] = cost + price
                    came[following] = node
                    count += 1
                    heapq.heappush(heap, (cost + price, count, following))
        return None

    def _claim(self, letter, path):
        for node in path:
            if node[0] == "crossing":
                self.owner[node[1:]] = letter
        for a, b in zip(path, path[1:]):
            if a[0] == b[0] == "crossing":
                self.lanes[tuple(sorted((a[1:], b[1:])))] = letter
            elif a[0] != b[0]:
                unit, crossing = (a, b) if a[0] == "unit" else (b, a)
                self.contacts[unit[1:], crossing[1:]] = letter

    def edge(self, edge):
        """The crossings along one edge of the array."""
        if edge in ("top", "bottom"):
            i = 0 if edge == "top" else self.count_rows
            return {(i, j) for j in range(self.count_columns + 1)}
        j = 0 if edge == "left" else self.count_columns
        return {(i, j) for i in range(self.count_rows + 1)}

    def route(self, letter, edge):
        """Join every unit of a capacitor and lead it out through a crossing on the given edge."""
        self.edges[letter] = edge
        places = [("unit", row, column) for row, text in enumerate(self.rows) for column, here in enumerate(text) if here == letter]
        tree = {places[0]}
        waiting = set(places[1:])
        while waiting:
            path = self._search(letter, tree, lambda node: node in waiting)
            if path is None:
                return False
            self._claim(letter, path)
            tree |= set(path)
            waiting -= set(path)
        side = self.edge(edge)
        path = self._search(letter, tree, lambda node: node[0] == "crossing" and node[1:] in side)
        if path is None:
            return False
        self._claim(letter, path)
        self.exits[letter] = path[-1][1:]
        return True

    def ties(self, row, column):
        """Places where a dummy's via3 can reach the bottom plate: its free corner crossings, then
        the middles of the free lanes along its edges."""
        top_left, top_right, bottom_left, bottom_right = _corners(row, column)
        crossings = [crossing for crossing in _corners(row, column) if crossing not in self.owner]
        lanes = [lane for lane in ((top_left, top_right), (bottom_left, bottom_right), (top_left, bottom_left), (top_right, bottom_right))
                 if lane not in self.lanes]
        return crossings + lanes


def _route(rows, order, edges, steps, contact):
    """Route the capacitors in order, leaving each dummy a place for its tie.

    A capacitor or dummy that finds no way makes the crossings at its corners
    dearer for those routed before it, and all start again.
    """
    dummies = [(row, column) for row, text in enumerate(rows) for column, here in enumerate(text) if here == DUMMY]
    penalty = {}
    for _ in range(4 * len(rows) * len(rows[0])):
        lanes = _Lanes(rows, steps, contact, penalty)
        blocked = None
        for letter in order:
            if not lanes.route(letter, edges[letter]):
                blocked = [crossing for row, text in enumerate(rows) for column, here in enumerate(text)
                           if here == letter for crossing in _corners(row, column)]
                blocked += sorted(lanes.edge(edges[letter]))
                what = f"capacitor {letter}"
                break
        else:
            for row, column in dummies:
                if not lanes.ties(row, column):
                    blocked = _corners(row, column)
                    what = f"the dummy at row {row}, column {column}"
                    break
            else:
                return lanes
        for crossing in blocked:
            if lanes.owner.get(crossing) is not None:
                penalty[crossing] = penalty.get(crossing, 0) + sum(steps)
    raise LayoutError(f"pattern {rows} leaves no met4 path along the lanes for {what}")


def _near(kit, polygons, others, space):
    """Whether two sets of polygons come closer than space (nm) anywhere."""
    if not polygons or not others:
        return False
    grow = (space - 2) / 2 * kit.DBU
    first = gdstk.offset(polygons, grow, join="round", tolerance=1e-4)
    second = gdstk.offset(others, grow, join="round", tolerance=1e-4)
    return bool(gdstk.boolean(first, second, "and"))


def check_spacing(kit, shapes, space):
    """Refuse met4 of two nets closer than space (nm); shapes maps each net to its polygons."""
    nets = sorted(shapes)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            if _near(kit, shapes[first], shapes[second], space):
                raise LayoutError(f"met4 of {first} and {second} come closer than {space * kit.DBU:g} um (m4.2)")


def mim_array(kit, pattern, units, name="mim_array", edges=None):
    """A common-centroid MIM array on met3, capm, via3 and met4 only.

    pattern is a list of equal-length strings, top row first, one capital
    letter per unit place, D for a dummy. units maps each letter to its (w, l)
    in um. Every place is sized for the largest unit and each unit is centred
    in its place. The units share one met3 bottom plate that covers the whole
    array. Each capacitor is joined on met4 along the lanes between the places
    and leaves the array through one crossing on its edge, which is its
    terminal. edges maps each capacitor to its edge, top, bottom, left or
    right; by default the capacitor with more units takes the top edge and the
    other the bottom.
    """
    kit = kit_of(kit)
    if not isinstance(name, str) or not name:
        raise LayoutError(f"array name {name!r} is not a non-empty string")
    rows = _check_pattern(pattern)
    nets = _nets(rows)
    geometries = _unit_sizes(kit, rows, units)
    check_centroids(rows)

    count_rows, count_columns = len(rows), len(rows[0])
    place_w = max(geometry.w for geometry in geometries.values())
    place_l = max(geometry.l for geometry in geometries.values())

    track = rule_nm(kit, "m4.1")
    space = rule_nm(kit, "m4.2")
    via = rule_nm(kit, "via3.1")
    via_gap = rule_nm(kit, "capm.5")
    cover = rule_nm(kit, "m4.3")
    inside = rule_nm(kit, "capm.4")
    grid = round(kit.GRID / kit.DBU)

    # Each top plate is contacted only in the corners that its capacitor uses,
    # and the capm joins a unit's contacts: met4 over a plate adds as much
    # fringe to the bottom plate along its edges as a strap of the same outline.
    # A lane holds one track, which keeps m4.2 from the contacts on both sides.
    gap = max(rule_nm(kit, "capm.2a"), track + 2 * (space - (inside - cover)), 2 * via_gap + via)
    gap = -(-gap // (2 * grid)) * 2 * grid
    margin = gap // 2 + track // 2

    width = 2 * margin + count_columns * place_w + (count_columns - 1) * gap
    height = 2 * margin + count_rows * place_l + (count_rows - 1) * gap

    def place_box(row, column):
        x0 = margin + column * (place_w + gap)
        y0 = margin + (count_rows - 1 - row) * (place_l + gap)
        return (x0, y0, x0 + place_w, y0 + place_l)

    def centre(crossing):
        i, j = crossing
        return margin - gap // 2 + j * (place_w + gap), height - margin + gap // 2 - i * (place_l + gap)

    cell = gdstk.Cell(name)
    cell.add(_rectangle(kit, "met3", (0, 0, width, height)))

    # units, with their contacts drawn at the array's level
    unit_cells = {}
    for letter, geometry in geometries.items():
        grow = geometry.enclosure
        unit_cells[letter] = gdstk.Cell(f"{name}_{letter}")
        unit_cells[letter].add(_rectangle(kit, "met3", (-grow, -grow, geometry.w + grow, geometry.l + grow)))
        unit_cells[letter].add(_rectangle(kit, "capm", (0, 0, geometry.w, geometry.l)))
    capms = {}
    places = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            box = place_box(row, column)
            geometry = geometries[letter]
            x = box[0] + (place_w - geometry.w) // 2 // grid * grid
            y = box[1] + (place_l - geometry.l) // 2 // grid * grid
            cell.add(gdstk.Reference(unit_cells[letter], (x * kit.DBU, y * kit.DBU)))
            capms[row, column] = (x, y, x + geometry.w, y + geometry.l)
            places.append((letter, row, column, tuple(round(value * kit.DBU, 6) for value in box)))

    if edges is None:
        edges = dict(zip(nets, ("top", "bottom")))
    if not hasattr(edges, "items") or set(edges) != set(nets) or not set(edges.values()) <= set(EDGES):
        raise LayoutError(f"edges must map each capacitor of the pattern ({', '.join(nets)}) to one of {', '.join(EDGES)}, got {edges!r}")

    # the capacitor with fewer units goes first, on the shortest lanes
    order = sorted(edges, key=lambda letter: ("".join(rows).count(letter), letter))
    lanes = _route(rows, order, edges, (place_w + gap, place_l + gap), via + 2 * cover + gap // 2)

    shapes = {}

    def metal(letter, box):
        shapes.setdefault(letter, []).append(_rectangle(kit, "met4", box))

    half = track // 2

    def contact(row, column, crossing):
        """The via3 in a unit's corner towards a crossing, and its met4 pad."""
        x0, y0, x1, y1 = capms[row, column]
        cx, cy = centre(crossing)
        vx = x0 + inside if cx < x0 else x1 - inside - via
        vy = y0 + inside if cy < y0 else y1 - inside - via
        return (vx, vy, vx + via, vy + via), (vx - cover, vy - cover, vx + via + cover, vy + via + cover)

    def spines(crossing, pads):
        """Met4 joining contact pads at a crossing: a spine through it with a stub to each pad,
        along the lane up and down or across it."""
        cx, cy = centre(crossing)
        along = [(min(pad[0], cx - half), pad[1] if pad[1] > cy else pad[3] - track,
                  max(pad[2], cx + half), (pad[1] if pad[1] > cy else pad[3] - track) + track) for pad in pads]
        along.append((cx - half, min([cy - half] + [pad[1] for pad in pads]), cx + half, max([cy + half] + [pad[3] for pad in pads])))
        across = [(pad[0] if pad[0] > cx else pad[2] - track, min(pad[1], cy - half),
                   (pad[0] if pad[0] > cx else pad[2] - track) + track, max(pad[3], cy + half)) for pad in pads]
        across.append((min([cx - half] + [pad[0] for pad in pads]), cy - half, max([cx + half] + [pad[2] for pad in pads]), cy + half))
        return {"along": along, "across": across}

    def clear(boxes, letter=None):
        others = [shape for other, polygons in shapes.items() if other != letter for shape in polygons]
        return not _near(kit, [_rectangle(kit, "met4", box) for box in boxes], others, space)

    # contacts and the used lanes
    at = {}
    for ((row, column), crossing), letter in sorted(lanes.contacts.items()):
        cut, pad = contact(row, column, crossing)
        cell.add(_rectangle(kit, "via3", cut))
        metal(letter, pad)
        at.setdefault(crossing, []).append(pad)
    for (first, second), letter in sorted(lanes.lanes.items()):
        (ax, ay), (bx, by) = centre(first), centre(second)
        metal(letter, (min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))

    # Junctions. Two facing contacts take one bar across the lane. Otherwise a spine joins
    # them, along the lane that the capacitor follows; where that runs within m4.2 of another
    # capacitor's junction, which happens under units of about 1.1 um, the spine turns across.
    for crossing, letter in sorted(lanes.owner.items()):
        pads = at.get(crossing, [])
        joined = [pair for pair in lanes.lanes if crossing in pair]
        leaves = edges[letter] if lanes.exits.get(letter) == crossing else None
        across = any(first[0] == second[0] for first, second in joined) or leaves in ("left", "right")
        along = any(first[1] == second[1] for first, second in joined) or leaves in ("top", "bottom")
        if not (across or along) and len(pads) == 2 and (pads[0][1] == pads[1][1] or pads[0][0] == pads[1][0]):
            metal(letter, (min(pads[0][0], pads[1][0]), min(pads[0][1], pads[1][1]),
                           max(pads[0][2], pads[1][2]), max(pads[0][3], pads[1][3])))
            continue
        ways = spines(crossing, pads)
        order = ["along", "across"] if along and not across else ["across", "along"]
        way = next((way for way in order if clear(ways[way], letter)), order[0])
        for box in ways[way]:
            metal(letter, box)

    # each capacitor's terminal, where its lane meets the array's edge
    terminals = {}
    for letter, crossing in sorted(lanes.exits.items()):
        cx, cy = centre(crossing)
        box = {
            "top": (cx - half, height - track, cx + half, height),
            "bottom": (cx - half, 0, cx + half, track),
            "left": (0, cy - half, track, cy + half),
            "right": (width - track, cy - half, width, cy + half),
        }[edges[letter]]
        metal(letter, (min(cx - half, box[0]), min(cy - half, box[1]), max(cx + half, box[2]), max(cy + half, box[3])))
        terminals[letter] = ("met4", tuple(round(value * kit.DBU, 6) for value in box))

    # Dummy top plates tie to the bottom plate through a via3 in a free corner crossing, or
    # else in the middle of a free lane along their edge, wherever it keeps m4.2 to the rest.
    # A crossing or lane on the array's edge lies track / 2 inside the plate's edge, short of
    # via3.4, so a tie there moves inwards to keep the via3.5 enclosure on every side.
    enclosure = max(rule_nm(kit, "via3.4"), rule_nm(kit, "via3.5"))

    def on_plate(x, y):
        return (min(max(x, enclosure), width - enclosure - via), min(max(y, enclosure), height - enclosure - via))

    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            if letter != DUMMY:
                continue
            choices = []
            for place in lanes.ties(row, column):
                if isinstance(place[0], tuple):
                    (ax, ay), (bx, by) = centre(place[0]), centre(place[1])
                    mx, my = (ax + bx) // 2 // grid * grid, (ay + by) // 2 // grid * grid
                    x0, y0, x1, y1 = capms[row, column]
                    if ay == by:
                        vx = (x0 + x1 - via) // 2 // grid * grid
                        cuts = [(vx, y0 + inside if my < y0 else y1 - inside - via), on_plate(vx, my - via // 2)]
                    else:
                        vy = (y0 + y1 - via) // 2 // grid * grid
                        cuts = [(x0 + inside if mx < x0 else x1 - inside - via, vy), on_plate(mx - via // 2, vy)]
                    (ux, uy), (tx, ty) = cuts
                    boxes = [(x - cover, y - cover, x + via + cover, y + via + cover) for x, y in cuts]
                    boxes.append((min(ux, tx) + via // 2 - half, min(uy, ty) + via // 2 - half,
                                  max(ux, tx) + via // 2 + half, max(uy, ty) + via // 2 + half))
                    choices.append((cuts, boxes))
                else:
                    cut, pad = contact(row, column, place)
                    cx, cy = centre(place)
                    tie = on_plate(cx - via // 2, cy - via // 2)
                    middle = (tie[0] - cover, tie[1] - cover, tie[0] + via + cover, tie[1] + via + cover)
                    for way in spines(place, [pad]).values():
                        choices.append(([cut[:2], tie], [pad, middle] + way))
            chosen = next((choice for choice in choices if clear(choice[1])), None)
            if chosen is None:
                raise LayoutError(f"the dummy at row {row}, column {column} finds no room within m4.2 for its via3 tie to the bottom plate")
            cuts, boxes = chosen
            for x, y in cuts:
                cell.add(_rectangle(kit, "via3", (x, y, x + via, y + via)))
            for box in boxes:
                metal(DUMMY, box)

    # Contacts and spines of one capacitor on a unit shorter than about 1.2 um leave notches
    # narrower than m4.2 between them; closing each net's met4 by m4.2 fills them.
    number, datatype = kit.LAYERS["met4"]
    for letter, polygons in shapes.items():
        grown = gdstk.offset(polygons, space / 2 * kit.DBU, join="miter", layer=number, datatype=datatype)
        shapes[letter] = gdstk.offset(grown, -space / 2 * kit.DBU, join="miter", layer=number, datatype=datatype)
        cell.add(*shapes[letter])
    check_spacing(kit, shapes, space)

    # a strip of the bottom plate at the left edge where via2 can land
    strip = margin - rule_nm(kit, "capm.8")
    terminals["bottom"] = ("met3", (0.0, 0.0, round(strip * kit.DBU, 6), round(height * kit.DBU, 6)))

    sizes = {
        letter: (round(geometry.w * kit.DBU, 6), round(geometry.l * kit.DBU, 6))
        for letter, geometry in geometries.items()
    }
    return MimArray(
        cell=cell,
        width=round(width * kit.DBU, 6),
        height=round(height * kit.DBU, 6),
        terminals=terminals,
        pattern=tuple(rows),
        units=sizes,
        places=places,
        keepout=rule(kit, "capm.2b"),
    )
