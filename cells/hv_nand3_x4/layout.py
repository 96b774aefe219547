import klayout.db as db

REASON = "lclayout's router gave no layout that is clean and LVS-correct for 24 devices"

# COLUMNS: FOUR A GATES, ONE EMPTY SLOT, FOUR B GATES, FOUR C GATES
GATES = "AAAA-BBBBCCCC"
NMOS_NETS = ["VSS", "N1", "VSS", "N1", "VSS", "N2", "N1", "N2", "N1", "N2", "Y", "N2", "Y", "N2"]
PMOS_NETS = ["VDD", "Y", "VDD", "Y", "VDD", "VDD", "Y", "VDD", "Y", "VDD", "Y", "VDD", "Y", "VDD"]

POLY_BAR = (1950, 2250)     # joins the gates of one input, clear of both device rows
INPUT_Y = 2100              # Metal1 track of the input pins
OUTPUT_Y = 2940             # Metal1 track of the output bus
PIN_SPAN = {"A": (1, 2), "B": (6, 7), "C": (10, 11)}


def box(shapes, left, bottom, right, top):
    shapes.insert(db.Box(left, bottom, right, top))


def draw(layout, cell, tech):
    pitch = tech.gate_pitch
    width = (len(GATES) + 1) * pitch
    height = tech.row_height
    activ = cell.shapes(layout.layer(*tech.activ))
    poly = cell.shapes(layout.layer(*tech.gatpoly))
    cont = cell.shapes(layout.layer(*tech.cont))
    metal = cell.shapes(layout.layer(*tech.metal1))
    contact, enclosure, cap = tech.Cnt_a, tech.Cnt_c, tech.M1_c1
    gate_half = tech.gate_length // 2
    half = tech.M1_a // 2
    gate_x = [(slot + 1) * pitch for slot in range(len(GATES))]
    sd_x = [x - pitch // 2 for x in gate_x] + [gate_x[-1] + pitch // 2]
    rows = {"n": (tech.mos_offset, tech.mos_offset + tech.channel_width),
            "p": (height - tech.mos_offset - tech.channel_width, height - tech.mos_offset)}

    # DIFFUSION, ONE ISLAND ON EACH SIDE OF THE EMPTY SLOT
    reach = pitch // 2 + contact // 2 + enclosure
    runs = [(0, 3), (5, 12)]
    for first, last in runs:
        for low, high in rows.values():
            box(activ, gate_x[first] - reach, low, gate_x[last] + reach, high)

    # GATES AND THE POLY BAR OF EACH INPUT
    for x, name in zip(gate_x, GATES):
        if name == "-":
            continue
        box(poly, x - gate_half, rows["n"][0] - tech.Gat_c, x + gate_half, rows["p"][1] + tech.Gat_c)
    for name in "ABC":
        columns = [x for x, g in zip(gate_x, GATES) if g == name]
        box(poly, columns[0] - gate_half, POLY_BAR[0], columns[-1] + gate_half, POLY_BAR[1])

    # SOURCE AND DRAIN CONTACTS; N1 ON THE UPPER PAIR, N2 AND VSS ON THE LOWER PAIR
    def contact_rows(low, high, which):
        ys = []
        y = low + enclosure
        while y + contact <= high - enclosure:
            ys.append(y)
            y += contact + tech.Cnt_b
        return {"all": ys, "low": ys[:2], "high": ys[-2:]}[which]

    placement = {"VSS": "low", "N2": "low", "N1": "high", "Y": "high", "VDD": "all"}
    spans = {}
    for row, nets in (("n", NMOS_NETS), ("p", PMOS_NETS)):
        low, high = rows[row]
        for x, net in zip(sd_x, nets):
            ys = contact_rows(low, high, "all" if row == "p" else placement[net])
            for y in ys:
                box(cont, x - contact // 2, y, x + contact // 2, y + contact)
            spans[(row, x)] = (net, ys[0] - cap, ys[-1] + contact + cap)

    # METAL1: RAIL STRAPS, N1 AND N2 BUSES, OUTPUT COLUMNS AND BUS
    half_rail = tech.rail_width // 2
    box(metal, 0, -half_rail, width, half_rail)
    box(metal, 0, height - half_rail, width, height + half_rail)
    for (row, x), (net, bottom, top) in spans.items():
        if net == "VSS":
            bottom = 0
        elif net == "VDD":
            top = height
        elif net == "Y":
            bottom, top = (bottom, OUTPUT_Y + half) if row == "n" else (OUTPUT_Y - half, top)
        box(metal, x - half, bottom, x + half, top)
    for net in ("N1", "N2"):
        xs = [x for (row, x), (n, _, _) in spans.items() if row == "n" and n == net]
        ys = [(b, t) for (row, x), (n, b, t) in spans.items() if row == "n" and n == net]
        level = ys[0][1] - cap - contact if net == "N1" else ys[0][0] + cap
        box(metal, min(xs) - half, level, max(xs) + half, level + tech.M1_a)
    ys_out = [x for (row, x), (n, _, _) in spans.items() if n == "Y"]
    box(metal, min(ys_out) - half, OUTPUT_Y - half, max(ys_out) + half, OUTPUT_Y + half)

    # INPUT PINS: TWO POLY CONTACTS UNDER A SHORT METAL1 STRIP
    seeds = {}
    for name, (first, last) in PIN_SPAN.items():
        for slot in (first, last):
            x = gate_x[slot]
            box(cont, x - contact // 2, INPUT_Y - contact // 2, x + contact // 2, INPUT_Y + contact // 2)
        box(metal, gate_x[first] - contact // 2 - cap, INPUT_Y - half,
            gate_x[last] + contact // 2 + cap, INPUT_Y + half)
        seeds[name] = db.Point((gate_x[first] + gate_x[last]) // 2, INPUT_Y)
    seeds["Y"] = db.Point(ys_out[0], OUTPUT_Y)
    return width, seeds
