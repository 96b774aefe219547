import klayout.db as db

from nabix import NabixError

# NPN13G2 DEVICES AND THEIR EMITTER COUNT
DEVICES = {"Q1": 2, "Q2": 4}

# MOS SUBCELLS OF layout.sp, LEFT TO RIGHT BETWEEN TWO TAPS
SUBCELLS = ["lu", "nb", "fb"]

HBT_GAP = 460          # row's VSS edge to the HBT pSD: pSD.j1 to the flipped nMOS gates, TGO.b to the ring
DEVICE_GAP = 500
TRACK = {"X": 840, "NB2": 1260, "F": 1680, "Y": 3360}
VDD_TRACK = 13000      # above both HBTs
VSS_LINK = 6000        # between the VSS rail and Q2's base strip
STRIPE = 800           # Metal4 supply stripes, the block's power pins
TOP = 13440
STRAP_INSET = 500      # VSS straps of a ring, in from its inner corners


def terminals(layout, device, trans, tech):
    """C, B and E of an npn13G2 cell: the top and bottom Metal1 strips and the Metal2 emitter."""
    strips = sorted(db.Region(device.shapes(layout.layer(*tech.metal1))).each(), key=lambda p: p.bbox().width())[-2:]
    strips = sorted((p.bbox() for p in strips), key=lambda b: b.bottom)
    emitter = db.Region(device.shapes(layout.layer(*tech.metal2))).bbox()
    return {"B": strips[0].transformed(trans), "C": strips[1].transformed(trans), "E": emitter.transformed(trans)}


def ring_ties(layout, top, device, trans, rail_y, tech):
    """Contacts along the bottom side of an HBT's substrate ring, strapped on Metal1 to the VSS rail."""
    ring, size, cap = tech.npn_ring_width, tech.Cnt_a, tech.M1_c1
    pitch = size + tech.Cnt_b
    box = device.bbox_per_layer(layout.layer(*tech.activ)).transformed(trans)
    y = box.bottom + ring // 2
    cont, metal = top.shapes(layout.layer(*tech.cont)), top.shapes(layout.layer(*tech.metal1))
    x = box.left + ring
    while x + size <= box.right - ring:
        cont.insert(db.Box(x, y - size // 2, x + size, y + size // 2))
        x += pitch
    metal.insert(db.Box(box.left + ring - cap, y - size // 2 - cap, x - pitch + size + cap, y + size // 2 + cap))
    half_strap = tech.rail_width // 2
    for strap in (box.left + ring + STRAP_INSET, box.right - ring - STRAP_INSET):
        metal.insert(db.Box(strap - half_strap, rail_y, strap + half_strap, y))


def build(layout, top, parts, devices, tech, wiring):
    height = tech.row_height
    mirror = db.Trans.M0

    # ROW: TAP, SUBCELLS, TAP, FLIPPED SO THAT VSS FACES THE HBTS
    x = 0
    pins = {}
    for name in ["tap"] + SUBCELLS + ["tap"]:
        part = parts[name]
        top.insert(db.CellInstArray(part["cell"].cell_index(), db.Trans(mirror, x, height)))
        for port, point in part["pins"].items():
            pins[(name, port)] = (x + point.x, height - point.y)
        x += part["width"]
    row_right = x

    # HBTS SIDE BY SIDE ABOVE THE ROW
    left = 0
    term = {}
    for name in DEVICES:
        device = devices[name]
        box = device.bbox()
        trans = db.Trans(left - box.left, height + HBT_GAP - box.bottom)
        top.insert(db.CellInstArray(device.cell_index(), trans))
        term[name] = terminals(layout, device, trans, tech)
        ring_ties(layout, top, device, trans, height, tech)
        left += box.width() + DEVICE_GAP
    right = left - DEVICE_GAP

    w = wiring
    edge = (-tech.site_width, -tech.metal1_pitch)     # lower left corner of the boundary, on both grids
    bottom = edge[1]
    pitch = tech.site_width
    vdd_x = pitch
    vss_x = row_right - pitch
    link_x = (term["Q1"]["E"].right + term["Q2"]["E"].left) // 2
    taken = {net: [] for net in ("A", "B", "C", "X", "NB2", "F", "Y", "VDD", "VSS")}
    for (part, port), point in pins.items():
        taken[port].append(point[0])
    taken["VDD"].append(vdd_x)
    taken["VSS"].append(vss_x)
    taken["Y"].append(link_x)

    def column(net, strip, near):
        """A Metal2 column over STRIP, a pitch clear of every other net's column."""
        others = [x for n, xs in taken.items() if n != net for x in xs]
        first = -(-(strip.left + 300) // pitch) * pitch
        options = [x for x in range(first, strip.right - 300, pitch) if all(abs(x - o) >= pitch for o in others)]
        if not options:
            raise NabixError(f"bc_nand3_fcepd: no free Metal2 column for {net} over {strip}")
        x = min(options, key=lambda x: (abs(x - near), x))
        taken[net].append(x)
        return x

    def down_to_track(point, track):
        w.stack(point, 1, 2)
        w.wire(2, point, (point[0], track))
        w.via(2, (point[0], track))

    def riser(strip, x, track):
        point = (x, strip.center().y)
        w.via(1, point)
        w.wire(2, point, (x, track))
        w.via(2, (x, track))

    # X, NB2 and F are named in the top cell, because sign-off probes only named nets under a layout fault

    # X: LOGIC UNIT, BASE DRIVE AND Q1'S BASE
    lu_x, nb_x = pins[("lu", "X")], pins[("nb", "X")]
    down_to_track(lu_x, TRACK["X"])
    down_to_track(nb_x, TRACK["X"])
    q1b_x = column("X", term["Q1"]["B"], lu_x[0])
    riser(term["Q1"]["B"], q1b_x, TRACK["X"])
    xs = [lu_x[0], nb_x[0], q1b_x]
    w.wire(3, (min(xs), TRACK["X"]), (max(xs), TRACK["X"]))
    w.name(3, "X", ((min(xs) + max(xs)) // 2, TRACK["X"]))

    # NB2: BASE DRIVE TO Q2'S BASE
    nb2 = pins[("nb", "NB2")]
    down_to_track(nb2, TRACK["NB2"])
    q2b_x = column("NB2", term["Q2"]["B"], nb2[0])
    riser(term["Q2"]["B"], q2b_x, TRACK["NB2"])
    w.wire(3, (min(nb2[0], q2b_x), TRACK["NB2"]), (max(nb2[0], q2b_x), TRACK["NB2"]))
    w.name(3, "NB2", ((nb2[0] + q2b_x) // 2, TRACK["NB2"]))

    # F: FBI1 TO MP2 AND MN3
    f1, f2 = pins[("nb", "F")], pins[("fb", "F")]
    down_to_track(f1, TRACK["F"])
    down_to_track(f2, TRACK["F"])
    w.wire(3, (min(f1[0], f2[0]), TRACK["F"]), (max(f1[0], f2[0]), TRACK["F"]))
    w.name(3, "F", ((f1[0] + f2[0]) // 2, TRACK["F"]))

    # Y: FBI2, Q1'S EMITTER, Q2'S COLLECTOR AND THE PIN
    y_pin = pins[("fb", "Y")]
    w.stack(y_pin, 1, 2)
    w.wire(2, (y_pin[0], bottom + w.reach), (y_pin[0], TRACK["Y"]))
    w.via(2, (y_pin[0], TRACK["Y"]))
    upper = term["Q2"]["C"].center().y
    w.wire(3, (min(link_x, y_pin[0]), TRACK["Y"]), (max(link_x, y_pin[0]), TRACK["Y"]))
    w.via(2, (link_x, TRACK["Y"]))
    w.wire(2, (link_x, TRACK["Y"]), (link_x, upper))
    w.via(2, (link_x, upper))
    e1 = (term["Q1"]["E"].right - 600, term["Q1"]["E"].center().y)
    w.via(2, e1)
    w.wire(3, e1, (e1[0], upper))
    c2 = (term["Q2"]["C"].center().x, upper)
    w.via(1, c2)
    w.wire(2, (c2[0] - 300, upper), (c2[0] + 300, upper))
    w.via(2, c2)
    w.wire(3, (e1[0], upper), c2)

    # VDD: Q1'S COLLECTOR OVER THE TOP AND DOWN THE LEFT SIDE TO THE RAIL
    c1 = (term["Q1"]["C"].left + 600, term["Q1"]["C"].center().y)
    w.via(1, c1)
    w.wire(2, c1, (c1[0], VDD_TRACK))
    w.via(2, (c1[0], VDD_TRACK))
    w.wire(3, (vdd_x, VDD_TRACK), (c1[0], VDD_TRACK))
    w.via(2, (vdd_x, VDD_TRACK))
    w.wire(2, (vdd_x, 0), (vdd_x, VDD_TRACK))
    w.via(1, (vdd_x, 0))

    # VSS: Q2'S EMITTER DOWN TO THE RAIL
    emitter = term["Q2"]["E"]
    w.wire(2, (vss_x, height), (vss_x, emitter.center().y))
    if vss_x > emitter.right:
        # the row reaches past Q2, so the rail's column meets the emitter from the right
        w.wire(2, (emitter.center().x, emitter.center().y), (vss_x, emitter.center().y))
    w.via(1, (vss_x, height))

    # SUPPLY STRIPES ON METAL4 OVER THE FULL HEIGHT, FOR THE BLOCK'S POWER GRID
    w.via(3, (vdd_x, VDD_TRACK))
    w.via(2, (vss_x, VSS_LINK))
    w.wire(3, (vss_x - 300, VSS_LINK), (vss_x + 300, VSS_LINK))
    w.via(3, (vss_x, VSS_LINK))
    for port, x in (("VDD", vdd_x), ("VSS", vss_x)):
        stripe = db.Box(x - STRIPE // 2, bottom, x + STRIPE // 2, TOP)
        w.shapes(tech.metal4).insert(stripe)
        w.label(4, port, (x, bottom + tech.metal1_pitch // 2), stripe)

    # PINS ON METAL2 AT THE LOWER EDGE
    for port, part in (("A", "lu"), ("B", "lu"), ("C", "lu")):
        point = pins[(part, port)]
        w.stack(point, 1, 2)
        w.wire(2, (point[0], bottom + w.reach), point)
    half = tech.Mn_a // 2
    for port, px in (("A", pins[("lu", "A")][0]), ("B", pins[("lu", "B")][0]), ("C", pins[("lu", "C")][0]),
                     ("Y", y_pin[0])):
        pin = db.Box(px - half, bottom, px + half, bottom + tech.metal1_pitch)
        w.label(2, port, (px, bottom + tech.metal1_pitch // 2), pin)

    # BOUNDARY, THEN THE LOWER LEFT CORNER TO THE ORIGIN
    edge_right = -(-max(right, row_right + tech.nwell_overhang) // tech.site_width) * tech.site_width
    top.shapes(layout.layer(*tech.prboundary)).insert(db.Box(edge[0], edge[1], edge_right, TOP))
    top.transform(db.Trans(-edge[0], -edge[1]))
