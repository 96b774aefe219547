import klayout.db as db

from . import NabixError

SUPPLIES = ("VDD", "VSS")


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def template_layers(layout, cell, width, tech, psd=True):
    """NWell, pSD and ThickGateOx bands of the row template, and the boundary."""
    height = tech.row_height
    cell.shapes(layer(layout, tech.prboundary)).insert(db.Box(0, 0, width, height))
    cell.shapes(layer(layout, tech.thickgateox)).insert(
        db.Box(-tech.tgo_overhang, -tech.tgo_overhang, width + tech.tgo_overhang, height + tech.tgo_overhang))
    cell.shapes(layer(layout, tech.nwell)).insert(
        db.Box(-tech.nwell_overhang, tech.well_edge, width + tech.nwell_overhang, height + tech.nwell_top))
    if psd:
        cell.shapes(layer(layout, tech.psd)).insert(db.Box(0, tech.well_edge, width, height + tech.psd_top))


def on_grid(region, tech):
    """Track crossings (Metal2 column, Metal1 row) where a Via1 lands wholly on REGION."""
    half = tech.minimum_pin_width // 2
    box = region.bbox()
    points = []
    x = (box.left // tech.site_width) * tech.site_width
    while x <= box.right:
        y = (box.bottom // tech.metal1_pitch) * tech.metal1_pitch
        while y <= box.top:
            probe = db.Region(db.Box(x - half, y - half, x + half, y + half))
            if (probe - region).is_empty():
                points.append(db.Point(x, y))
            y += tech.metal1_pitch
        x += tech.site_width
    return points


def label_ports(layout, cell, ports, tech, seeds):
    """One pin shape and one text on Metal1 for each port; SEEDS maps a signal port to a point on its metal."""
    metal = db.Region(cell.shapes(layer(layout, tech.metal1)))
    metal.merge()
    pins = cell.shapes(layer(layout, tech.metal1_pin))
    texts = cell.shapes(layer(layout, tech.metal1_text))
    width = cell.bbox_per_layer(layer(layout, tech.prboundary)).width()
    height = tech.row_height
    half_rail = tech.rail_width // 2

    for name in ports:
        if name in SUPPLIES:
            y = height if name == "VDD" else 0
            rail = db.Box(0, y - half_rail, width, y + half_rail)
            if not (db.Region(rail) - metal).is_empty():
                raise NabixError(f"{cell.name}: no Metal1 rail for {name}")
            pins.insert(rail)
            texts.insert(db.Text(name, db.Trans(db.Point(width // 2, y))))
            continue

        if name not in seeds:
            raise NabixError(f"{cell.name}: port {name} has no metal")
        seed = seeds[name]
        touch = db.Region(db.Box(seed.x - 1, seed.y - 1, seed.x + 1, seed.y + 1))
        piece = metal.interacting(touch)
        if piece.count() != 1:
            raise NabixError(f"{cell.name}: port {name} has no Metal1 under its point {seed}")
        points = on_grid(piece, tech)
        if not points:
            raise NabixError(f"{cell.name}: port {name} has no Metal1 on a track crossing")
        centre = piece.bbox().center()
        point = min(points, key=lambda p: (abs(p.y - height // 2), abs(p.x - centre.x), p.x, p.y))
        pins.insert(piece)
        texts.insert(db.Text(name, db.Trans(point)))


def separate_columns(layout, cell, points, tech):
    """The signal pins of a block's subcell, POINTS by port, each in a Metal2 column that no other signal pin
    takes; the block drops every pin on its own column, so two pins above each other would be shorted there."""
    metal = db.Region(cell.shapes(layer(layout, tech.metal1)))
    metal.merge()
    height = tech.row_height
    moved = {name: point for name, point in points.items() if name in SUPPLIES}
    choices = {}
    for name, point in points.items():
        if name not in SUPPLIES:
            piece = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            choices[name] = on_grid(piece, tech)

    # the port with the fewest columns chooses first, and a port keeps its own point where that column is free
    taken = set()
    for name in sorted(choices, key=lambda n: (len({p.x for p in choices[n]}), n)):
        point = points[name]
        if point.x in taken:
            free = [p for p in choices[name] if p.x not in taken]
            if not free:
                raise NabixError(f"{cell.name}: port {name} has no track crossing in a column of its own")
            point = min(free, key=lambda p: (abs(p.y - height // 2), abs(p.x - point.x), p.x, p.y))
        moved[name] = point
        taken.add(point.x)
    return {name: moved[name] for name in points}


def mend_metal1_area(layout, cell, tech):
    """Stretch Metal1 islands under M1.d along their long side, as far as the spacing rule allows."""
    index = layer(layout, tech.metal1)
    metal = db.Region(cell.shapes(index))
    metal.merge()
    need = tech.min_area[tech.l_metal1]
    space = tech.min_spacing[(tech.l_metal1, tech.l_metal1)]
    mended = db.Region()
    for polygon in metal.each():
        if polygon.area() >= need:
            continue
        box = polygon.bbox()
        others = metal - db.Region(polygon)
        grown = None
        vertical = box.height() >= box.width()
        length = (need + box.width() - 1) // box.width() if vertical else (need + box.height() - 1) // box.height()
        grid = tech.drawing_grid
        length = -(-length // grid) * grid
        extra = length - (box.height() if vertical else box.width())
        for share in (extra // 2 // grid * grid, 0, extra):
            low, high = share, extra - share
            if vertical:
                trial = db.Box(box.left, box.bottom - low, box.right, box.top + high)
            else:
                trial = db.Box(box.left - low, box.bottom, box.right + high, box.top)
            keep = db.Region(trial).sized(space - 1)
            if (keep & others).is_empty():
                grown = trial
                break
        if grown is None:
            raise NabixError(f"{cell.name}: Metal1 island at {box} is under M1.d and cannot grow")
        mended.insert(grown)
    cell.shapes(index).insert(mended)
    return mended.count()


def add_endcaps(layout, cell, tech):
    """M1.c1: each contact gets 0.05 of Metal1 on two opposite sides, on the axis where it adds no M1.b fault."""
    index = layer(layout, tech.metal1)
    metal = db.Region(cell.shapes(index))
    metal.merge()
    space = tech.M1_b
    cap = tech.M1_c1
    added = 0
    for shape in cell.shapes(layer(layout, tech.cont)).each():
        contact = shape.bbox()
        options = [contact.enlarged(cap, 0), contact.enlarged(0, cap)]
        if any((db.Region(box) - metal).is_empty() for box in options):
            continue
        faults = metal.space_check(space).count()
        for box in sorted(options, key=lambda b: (db.Region(b) - metal).area()):
            trial = (metal + db.Region(box)).merged()
            if trial.space_check(space).count() <= faults:
                metal = trial
                added += 1
                break
        else:
            raise NabixError(f"{cell.name}: no room for a Metal1 endcap on the contact at {contact}")
    cell.shapes(index).clear()
    cell.shapes(index).insert(metal)
    return added


def finish_row_cell(source, name, ports, tech):
    """Post-step on lclayout's GDS: template layers, no stray texts, one label per port, M1.d."""
    raw = db.Layout()
    raw.read(str(source))
    top = raw.cell(name)
    if top is None:
        raise NabixError(f"{source}: no cell {name}")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    keep = [tech.activ, tech.gatpoly, tech.cont, tech.metal1]
    seeds = {}
    for index in raw.layer_indexes():
        info = raw.get_info(index)
        pair = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                if pair == tech.metal1_text and shape.text_string not in seeds:
                    seeds[shape.text_string] = shape.text_pos
                continue
            if pair in keep:
                cell.shapes(layer(layout, pair)).insert(shape.polygon if not shape.is_box() else shape.box)

    # lclayout's float arithmetic leaves some edges a few nm off the 5 nm drawing grid
    for pair in keep:
        index = layer(layout, pair)
        snapped = db.Region(cell.shapes(index)).snapped(tech.drawing_grid, tech.drawing_grid)
        cell.shapes(index).clear()
        cell.shapes(index).insert(snapped)

    boundary = top.bbox_per_layer(raw.layer(*tech.prboundary))
    if boundary.empty():
        raise NabixError(f"{source}: lclayout wrote no abutment box")
    add_endcaps(layout, cell, tech)
    mended = mend_metal1_area(layout, cell, tech)

    template_layers(layout, cell, boundary.width(), tech)
    label_ports(layout, cell, ports, tech, seeds)
    return layout, mended
