"""Routed straps on one metal, drawn with gdstk."""

import gdstk

from ravic.layout import LayoutError, kit_of, rule_um

# minimum width rule of each routing metal
WIDTH_RULES = {
    "li": "li.1",
    "met1": "m1.1",
    "met2": "m2.1",
    "met3": "m3.1",
    "met4": "m4.1",
    "met5": "m5.1",
}


rule = rule_um


def rule_nm(kit, name):
    return round(rule(kit, name) / kit.DBU)


def to_grid(kit, value, what):
    """A length in um as database units, refusing one off the kit's grid (x.1b)."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} {value!r} is not a number") from None
    units = value / kit.DBU
    grid = round(kit.GRID / kit.DBU)
    whole = round(units)
    if abs(units - whole) > 1e-6 or whole % grid:
        raise LayoutError(f"{what} {value:g} um is off the {kit.GRID * 1000:g} nm grid (x.1b)")
    return whole


def layer_of(kit, layer):
    if layer not in WIDTH_RULES or layer not in kit.LAYERS:
        raise LayoutError(f"no strap on layer {layer!r}; straps run on {', '.join(WIDTH_RULES)}")
    return kit.LAYERS[layer]


def strap_path(kit, layer, points, width, ends="extended"):
    """A checked gdstk.FlexPath along Manhattan points, in um."""
    kit = kit_of(kit)
    number, datatype = layer_of(kit, layer)

    width_nm = to_grid(kit, width, "strap width")
    least = rule(kit, WIDTH_RULES[layer])
    if width_nm < round(least / kit.DBU):
        raise LayoutError(
            f"strap width {width:g} um on {layer} is under the minimum {least:g} um ({WIDTH_RULES[layer]})"
        )

    # The edges lie half a width from the centre line, so an odd multiple of
    # the grid would put them between grid points.
    grid = round(kit.GRID / kit.DBU)
    if width_nm % (2 * grid):
        raise LayoutError(
            f"strap width {width:g} um puts the edges off the {kit.GRID * 1000:g} nm grid (x.1b); "
            f"use a multiple of {2 * kit.GRID * 1000:g} nm"
        )

    points = list(points)
    if len(points) < 2:
        raise LayoutError(f"a strap needs at least two points, got {len(points)}")
    grid_points = []
    for index, point in enumerate(points):
        try:
            x, y = point
        except (TypeError, ValueError):
            raise LayoutError(f"strap point {index} {point!r} is not an (x, y) pair") from None
        grid_points.append((to_grid(kit, x, f"strap point {index} x"), to_grid(kit, y, f"strap point {index} y")))
    for index, (start, end) in enumerate(zip(grid_points, grid_points[1:])):
        if start == end:
            raise LayoutError(f"strap points {index} and {index + 1} coincide at {points[index]}")
        if start[0] != end[0] and start[1] != end[1]:
            raise LayoutError(
                f"strap segment {index} from {points[index]} to {points[index + 1]} is not horizontal or vertical"
            )
    for index, (first, middle, last) in enumerate(zip(grid_points, grid_points[1:], grid_points[2:])):
        turn = (middle[0] - first[0]) * (last[0] - middle[0]) + (middle[1] - first[1]) * (last[1] - middle[1])
        if turn < 0:
            raise LayoutError(f"strap doubles back on itself at point {index + 1} {points[index + 1]}")

    scale = kit.DBU
    centre_line = [(x * scale, y * scale) for x, y in grid_points]
    return gdstk.FlexPath(
        centre_line, width_nm * scale, joins="natural", ends=ends, layer=number, datatype=datatype
    )


def strap(kit, layer, points, width, name=None):
    """A strap on one metal along points (um), as a gdstk.Cell.

    The ends extend half a width past the first and last points, so a strap
    covers every point it is given.
    """
    path = strap_path(kit, layer, points, width)
    cell = gdstk.Cell(name or f"strap_{layer}")
    cell.add(path)
    return cell
