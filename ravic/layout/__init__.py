"""Layout primitives drawn from a kit description."""


class LayoutError(ValueError):
    pass
