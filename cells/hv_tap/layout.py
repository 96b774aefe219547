import klayout.db as db

# NWELL TIE AND SUBSTRATE TIE, EACH A CONTACT COLUMN UNDER ITS RAIL
SITES = 3
PSD_BAND = False            # drawn here, with a hole that keeps the NWell tie N+


def contacts(shapes, x, bottom, top, tech):
    """A column of contacts inside [bottom, top]; returns the span it covers."""
    size = tech.Cnt_a
    y = bottom + tech.Cnt_c
    first = y
    while y + size <= top - tech.Cnt_c:
        shapes.insert(db.Box(x - size // 2, y, x + size // 2, y + size))
        last = y + size
        y += size + tech.Cnt_b
    return first, last


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    height = tech.row_height
    x = width // 2
    tie = tech.Cnt_a + 2 * tech.Cnt_c
    left, right = x - tie // 2, x + tie // 2
    margin = tech.tie_psd_margin
    cap = tech.M1_c1
    activ = cell.shapes(layout.layer(*tech.activ))
    cont = cell.shapes(layout.layer(*tech.cont))
    metal = cell.shapes(layout.layer(*tech.metal1))
    psd = cell.shapes(layout.layer(*tech.psd))
    half_rail = tech.rail_width // 2

    low, high = tech.mos_offset, tech.mos_offset + tech.channel_width
    activ.insert(db.Box(left, low, right, high))
    first, last = contacts(cont, x, low, high, tech)
    psd.insert(db.Box(left - margin, low - margin, right + margin, high + margin))
    metal.insert(db.Box(0, -half_rail, width, half_rail))
    metal.insert(db.Box(x - tech.Cnt_a // 2, 0, x + tech.Cnt_a // 2, last + cap))

    low, high = height - tech.mos_offset - tech.channel_width, height - tech.mos_offset
    activ.insert(db.Box(left, low, right, high))
    band = db.Region(db.Box(0, tech.well_edge, width, height + tech.psd_top))
    band -= db.Region(db.Box(left - margin, low - margin, right + margin, high + margin))
    psd.insert(band)
    first, last = contacts(cont, x, low, high, tech)
    metal.insert(db.Box(0, height - half_rail, width, height + half_rail))
    metal.insert(db.Box(x - tech.Cnt_a // 2, first - cap, x + tech.Cnt_a // 2, height))
    return width
