import klayout.db as db

# NWELL TIE AND SUBSTRATE TIE, EACH A CONTACT COLUMN UNDER ITS RAIL
SITES = 3
TIE_WIDTH = 300
CONTACT = 160
CONTACT_SPACE = 180
ENCLOSURE = 70
PSD_MARGIN = 100
END_CAP = 50
PSD_BAND = False            # drawn here, with a hole that keeps the NWell tie N+


def contacts(shapes, x, bottom, top):
    """A column of contacts inside [bottom, top]; returns the span it covers."""
    y = bottom + ENCLOSURE
    first = y
    while y + CONTACT <= top - ENCLOSURE:
        shapes.insert(db.Box(x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT))
        last = y + CONTACT
        y += CONTACT + CONTACT_SPACE
    return first, last


def draw(layout, cell, tech):
    width = SITES * tech.site_width
    height = tech.row_height
    x = width // 2
    left, right = x - TIE_WIDTH // 2, x + TIE_WIDTH // 2
    activ = cell.shapes(layout.layer(*tech.activ))
    cont = cell.shapes(layout.layer(*tech.cont))
    metal = cell.shapes(layout.layer(*tech.metal1))
    psd = cell.shapes(layout.layer(*tech.psd))
    half_rail = tech.rail_width // 2

    low, high = tech.mos_offset, tech.mos_offset + tech.channel_width
    activ.insert(db.Box(left, low, right, high))
    first, last = contacts(cont, x, low, high)
    psd.insert(db.Box(left - PSD_MARGIN, low - PSD_MARGIN, right + PSD_MARGIN, high + PSD_MARGIN))
    metal.insert(db.Box(0, -half_rail, width, half_rail))
    metal.insert(db.Box(x - CONTACT // 2, 0, x + CONTACT // 2, last + END_CAP))

    low, high = height - tech.mos_offset - tech.channel_width, height - tech.mos_offset
    activ.insert(db.Box(left, low, right, high))
    band = db.Region(db.Box(0, tech.well_edge, width, height + tech.psd_top))
    band -= db.Region(db.Box(left - PSD_MARGIN, low - PSD_MARGIN, right + PSD_MARGIN, high + PSD_MARGIN))
    psd.insert(band)
    first, last = contacts(cont, x, low, high)
    metal.insert(db.Box(0, height - half_rail, width, height + half_rail))
    metal.insert(db.Box(x - CONTACT // 2, first - END_CAP, x + CONTACT // 2, height))
    return width
