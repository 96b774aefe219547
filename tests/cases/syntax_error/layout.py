import klayout.db as db

SITES = 1


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    metal = cell.shapes(layout.layer(*tech.metal1)
    return width
