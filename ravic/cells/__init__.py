"""Cells of the pixel, each drawn by a draw(kit, sizes) function."""
