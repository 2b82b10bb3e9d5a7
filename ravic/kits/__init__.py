"""Kit descriptions, one module per kit."""

import importlib

KITS = ("sky130",)


class KitError(ValueError):
    pass


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    return importlib.import_module(f"ravic.kits.{name}")
