import klayout.db as db

SITES = 1


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    return width // tech.fill_sites
