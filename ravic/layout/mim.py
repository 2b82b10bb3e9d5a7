"""MIM capacitor unit and common-centroid MIM array, drawn with gdstk."""

from dataclasses import dataclass

import gdstk

from ravic.layout import LayoutError
from ravic.layout.strap import kit_of, rule, rule_nm, strap_path, to_grid

DUMMY = "D"

# C is C_INC (two units), T is C_INT (five units), D a dummy tied to the
# bottom plate. Both centroids fall on the centre place. Each C unit has C_INT
# units on both sides and towards the centre, with the array edge on its fourth
# side. Both C units sit in the middle column, so one met4 track joins them.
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


def _column_sides(rows, top_net, bottom_net):
    """The capacitor whose track runs on the left and on the right of each column.

    A column with both capacitors gives its outer side to the one with fewer
    units. A column with one capacitor leaves out a side that would face the
    other capacitor's track across a channel, to keep the two nets apart.
    """
    count_rows, count_columns = len(rows), len(rows[0])
    present = [sorted({rows[row][column] for row in range(count_rows)} - {DUMMY}) for column in range(count_columns)]
    sides = {}
    for column, here in enumerate(present):
        if len(here) == 2:
            if 2 * column > count_columns - 1:
                sides[column] = (top_net, bottom_net)
            else:
                sides[column] = (bottom_net, top_net)
        elif not here:
            sides[column] = (None, None)

    def facing(column, side):
        if not 0 <= column < count_columns:
            return None
        if column in sides:
            return sides[column][side]
        return present[column][0]

    for column, here in enumerate(present):
        if len(here) != 1:
            continue
        net = here[0]
        left = facing(column - 1, 1) in (None, net)
        right = facing(column + 1, 0) in (None, net)
        if not (left or right):
            left = right = True
        sides[column] = (net if left else None, net if right else None)
    return sides


def mim_array(kit, pattern, units, name="mim_array"):
    """A common-centroid MIM array on met3, capm, via3 and met4 only.

    pattern is a list of equal-length strings, top row first, one capital
    letter per unit place, D for a dummy. units maps each letter to its (w, l)
    in um. Every place is sized for the largest unit and each unit is centred
    in its place. The units share one met3 bottom plate that covers the whole
    array. Each capacitor's units are joined on met4 by tracks in the channels
    beside the columns and a spine along the top (the capacitor with more
    units) or the bottom edge, which is its terminal.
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

    # Places over 3 um make the met4 plates huge metal, which needs m4.5b
    # instead of m4.2 to other met4.
    huge = max(place_w, place_l) > 3000
    space = rule_nm(kit, "m4.5b" if huge else "m4.2")
    track = rule_nm(kit, "m4.1")
    via = rule_nm(kit, "via3.1")
    via_gap = rule_nm(kit, "capm.5")
    via_cover = rule_nm(kit, "m4.3")
    grid = round(kit.GRID / kit.DBU)
    inset = rule_nm(kit, "capm.4") - via_cover

    # channels: a track for each neighbouring column, each kept clear of
    # the other units' plates
    clear = space - inset
    margin = clear + track
    channel = 2 * clear + 2 * track + space
    reach = via_gap + via + via_cover
    row_gap = max(rule_nm(kit, "capm.2a"), reach + space - inset, 2 * via_gap + via)
    if huge:
        # Magic's met4.5a takes the metal within m4.5b of a huge plate as a
        # halo and wants two halos m4.5b apart even along one track, so the
        # plates above and below a row gap must be three times m4.5b apart.
        row_gap = max(row_gap, 3 * space - 2 * inset)
    row_gap = -(-row_gap // (2 * grid)) * 2 * grid

    width = 2 * margin + count_columns * place_w + (count_columns - 1) * channel
    height = 2 * margin + count_rows * place_l + (count_rows - 1) * row_gap

    def place_box(row, column):
        x0 = margin + column * (place_w + channel)
        y0 = margin + (count_rows - 1 - row) * (place_l + row_gap)
        return (x0, y0, x0 + place_w, y0 + place_l)

    cell = gdstk.Cell(name)
    cell.add(_rectangle(kit, "met3", (0, 0, width, height)))

    # units
    unit_cells = {letter: _unit_cell(kit, geometry, f"{name}_{letter}") for letter, geometry in geometries.items()}
    placed = {}
    places = []
    for row, text in enumerate(rows):
        for column, letter in enumerate(text):
            box = place_box(row, column)
            geometry = geometries[letter]
            x = box[0] + (place_w - geometry.w) // 2 // grid * grid
            y = box[1] + (place_l - geometry.l) // 2 // grid * grid
            cell.add(gdstk.Reference(unit_cells[letter], (x * kit.DBU, y * kit.DBU)))
            plate = geometry.plate
            placed[row, column] = {
                "letter": letter,
                "capm": (x, y, x + geometry.w, y + geometry.l),
                "plate": (x + plate[0], y + plate[1], x + plate[2], y + plate[3]),
                "geometry": geometry,
            }
            places.append((letter, row, column, tuple(round(value * kit.DBU, 6) for value in box)))

    top_net, bottom_net = (nets + [None])[:2]
    sides = _column_sides(rows, top_net, bottom_net)

    tracks = []
    for column in range(count_columns):
        left, right = sides[column]
        x0 = margin + column * (place_w + channel)
        x1 = x0 + place_w
        if left is not None and not (column > 0 and sides[column - 1][1] == left):
            tracks.append({"net": left, "x": (x0 - clear - track, x0 - clear), "columns": [column]})
        if right is not None:
            if column + 1 < count_columns and sides[column + 1][0] == right:
                tracks.append({"net": right, "x": (x1 + clear, x1 + channel - clear), "columns": [column, column + 1]})
            else:
                tracks.append({"net": right, "x": (x1 + clear, x1 + clear + track), "columns": [column]})

    terminals = {}
    for net, at_top in ((top_net, True), (bottom_net, False)):
        if net is None:
            continue
        own = [entry for entry in tracks if entry["net"] == net]
        for entry in own:
            x0, x1 = entry["x"]
            plates = [
                placed[row, column]["plate"]
                for column in entry["columns"]
                for row in range(count_rows)
                if placed[row, column]["letter"] == net
            ]
            end = min(plate[1] for plate in plates) if at_top else max(plate[3] for plate in plates)
            start = height if at_top else 0
            centre = (x0 + x1) // 2
            cell.add(
                strap_path(kit, "met4", [(centre * kit.DBU, start * kit.DBU), (centre * kit.DBU, end * kit.DBU)],
                           (x1 - x0) * kit.DBU, ends="flush")
            )

            # stubs from each plate across to the track
            for plate in plates:
                if plate[2] <= x0:
                    cell.add(_rectangle(kit, "met4", (plate[2], plate[1], x1, plate[3])))
                else:
                    cell.add(_rectangle(kit, "met4", (x0, plate[1], plate[0], plate[3])))

        # spine along the edge, which is the terminal, at least as long as
        # the columns it serves are wide
        served = [margin + column * (place_w + channel) for entry in own for column in entry["columns"]]
        left = min([entry["x"][0] for entry in own] + served)
        right = max([entry["x"][1] for entry in own] + [x + place_w for x in served])
        level = height - track // 2 if at_top else track // 2
        cell.add(
            strap_path(kit, "met4", [(left * kit.DBU, level * kit.DBU), (right * kit.DBU, level * kit.DBU)],
                       track * kit.DBU, ends="flush")
        )
        spine = (left, level - track // 2, right, level + track // 2)
        terminals[net] = ("met4", tuple(round(value * kit.DBU, 6) for value in spine))

    # Dummy top plates tie to the bottom plate through via3 in the row gap
    # below them, or above for the bottom row. Two dummies facing across one
    # gap share a single via.
    ties = {}
    for (row, column), unit in placed.items():
        if unit["letter"] != DUMMY:
            continue
        if count_rows == 1:
            raise LayoutError(f"dummy at row 0, column {column} has no row gap for its via3 tie; use two rows or more")
        gap = row if row < count_rows - 1 else row - 1
        ties.setdefault((column, gap), []).append(row)
    for (column, gap), members in sorted(ties.items()):
        above = placed[gap, column]
        below = placed[gap + 1, column]
        geometry = placed[members[0], column]["geometry"]
        capm = placed[members[0], column]["capm"]
        vx = capm[0] + (geometry.w - via) // 2 // grid * grid
        if len(members) == 2:
            vy = below["capm"][3] + (above["capm"][1] - below["capm"][3] - via) // 2 // grid * grid
            pad = (vx - via_cover, below["plate"][3], vx + via + via_cover, above["plate"][1])
        elif members[0] == gap:
            vy = above["capm"][1] - via_gap - via
            pad = (vx - via_cover, vy - via_cover, vx + via + via_cover, above["plate"][1])
        else:
            vy = below["capm"][3] + via_gap
            pad = (vx - via_cover, below["plate"][3], vx + via + via_cover, vy + via + via_cover)
        cell.add(_rectangle(kit, "via3", (vx, vy, vx + via, vy + via)))
        cell.add(_rectangle(kit, "met4", pad))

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
