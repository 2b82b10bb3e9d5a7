"""Copies gdstk cells into a klayout.db layout."""

import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb

from ravic.layout import LayoutError


def _children(cell):
    """Every cell below cell, once each.

    gdstk's own dependencies() keeps one cell per name, which would hide two
    different children that share a name.
    """
    found = {}
    waiting = [cell]
    while waiting:
        for reference in waiting.pop().references:
            child = reference.cell
            if not isinstance(child, (gdstk.Cell, gdstk.RawCell)):
                raise LayoutError(f"cell {cell.name} refers to {child!r}, which is not a gdstk cell")
            if id(child) not in found and child is not cell:
                found[id(child)] = child
                if isinstance(child, gdstk.Cell):
                    waiting.append(child)
    return list(found.values())


def import_cell(layout, cell):
    """Copy a gdstk cell and its children into layout and return the new klayout cell.

    The copy goes through a GDS file in a temporary folder. A name that the
    layout already holds gets a suffix from klayout ("name$1").
    """
    if not isinstance(layout, kdb.Layout):
        raise LayoutError(f"import_cell needs a klayout.db.Layout, got {type(layout).__name__}")
    if not isinstance(cell, gdstk.Cell):
        raise LayoutError(f"import_cell needs a gdstk.Cell, got {type(cell).__name__}")

    children = _children(cell)
    names = [cell.name] + [child.name for child in children]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise LayoutError(f"cell {cell.name} holds more than one cell named {', '.join(doubled)}")

    library = gdstk.Library(unit=1e-6, precision=layout.dbu * 1e-6)
    library.add(cell, *children)
    with tempfile.TemporaryDirectory(prefix="ravic_bridge_") as folder:
        path = Path(folder) / "cell.gds"
        library.write_gds(str(path))
        source = kdb.Layout()
        source.read(str(path))

    top = source.cell(cell.name)
    if top is None:
        raise LayoutError(f"cell {cell.name} was not found after the copy through GDS")
    target = layout.create_cell(cell.name)
    target.copy_tree(top)
    return target
