import klayout.db as db

# RAILS, AND A SECOND VSS TEXT BESIDE THE ONE THAT GEN ADDS
SITES = 3


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    metal = cell.shapes(layout.layer(*tech.metal1))
    half_rail = tech.rail_width // 2
    metal.insert(db.Box(0, -half_rail, width, half_rail))
    metal.insert(db.Box(0, tech.row_height - half_rail, width, tech.row_height + half_rail))
    cell.shapes(layout.layer(*tech.metal1_text)).insert(db.Text("VSS", db.Trans(db.Point(0, 0))))
    return width
