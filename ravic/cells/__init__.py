"""Cells of the pixel, each drawn by a draw(kit, *tables) function from the sizing tables it names."""
