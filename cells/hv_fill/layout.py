import klayout.db as db

# ONE SITE: RAILS AND THE TEMPLATE BANDS ONLY; THE BANDS' OVERHANGS KEEP A LONE FILL CLEAN
SITES = 1


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    metal = cell.shapes(layout.layer(*tech.metal1))
    half_rail = tech.rail_width // 2
    metal.insert(db.Box(0, -half_rail, width, half_rail))
    metal.insert(db.Box(0, tech.row_height - half_rail, width, tech.row_height + half_rail))
    return width
