"""Layout primitives drawn from a kit description."""

from ravic import kits


class LayoutError(ValueError):
    pass


def kit_of(kit):
    """The kit module for a kit or its name; an unknown kit is a LayoutError."""
    name = kit if isinstance(kit, str) else getattr(kit, "NAME", None)
    try:
        module = kits.get(name)
    except kits.KitError as error:
        raise LayoutError(str(error)) from None
    if not hasattr(module, "RULES"):
        raise LayoutError(f"kit {name} has no drawing rules")
    return module


def rule_um(kit, name):
    """A drawing rule of the kit in um, from RULES or, for the MIM and upper metals, MIM_RULES."""
    table = dict(getattr(kit, "MIM_RULES", {})) | kit.RULES
    if name not in table:
        raise LayoutError(f"kit {kit.NAME} has no rule {name}")
    return table[name]
