import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from . import NabixError, techfile

NX_RANGE = (1, 10)
SCRIPT = Path(__file__).with_name("npn_pcell.py")


def check_devices(devices):
    """Each npn13G2 needs an integer Nx from 1 to 10, as the PCell and the model card allow."""
    for name, nx in devices.items():
        if not isinstance(nx, int) or isinstance(nx, bool) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
            raise NabixError(f"{name}: Nx = {nx!r} must be a whole number from {NX_RANGE[0]} to {NX_RANGE[1]} "
                             "for npn13G2")


def pcell_path():
    path = techfile.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (path / "python" / "sg13g2_pycell_lib").is_dir():
        raise NabixError(f"{path}: PCell library SG13_dev (python/sg13g2_pycell_lib) not found")
    return path


def make_npn(devices, out, klayout_path=None):
    """GDS of one static npn13G2 cell per Nx, from the kit's PCell run in KLayout."""
    check_devices(devices)
    klayout = shutil.which("klayout")
    if not klayout:
        raise NabixError("klayout is not on PATH; the npn13G2 PCell runs in it")
    values = ",".join(str(n) for n in sorted(set(devices.values())))
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and
    # removes them again, so two runs at once (two fault builds) break each other. Each run gets its own.
    private = Path(out).parent / "pcell-tmp"
    private.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path or pcell_path()), TMPDIR=str(private))
    log = Path(out).with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run([klayout, "-zz", "-rd", f"nx={values}", "-rd", f"out={out}", "-r", str(SCRIPT)],
                                stdout=output, stderr=subprocess.STDOUT, text=True, env=env)
    if result.returncode != 0 or not Path(out).exists():
        lines = log.read_text(errors="replace").strip().splitlines()
        said = lines[-1][-200:] if lines else "it printed nothing"
        raise NabixError(f"npn13G2 PCell failed (exit {result.returncode}, {said}); see {log}")
    return Path(out)


class Wiring:
    """Manhattan wires and via stacks on Metal1 to Metal4, in database units, snapped to the 5 nm grid.

    Metal2 and Metal4 run vertically and Metal3 horizontally, and via pads follow that direction.
    """

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.tech = tech
        self.grid = tech.drawing_grid
        self.metal = {1: tech.metal1, 2: tech.metal2, 3: tech.metal3, 4: tech.metal4}
        self.vias = {1: tech.via1, 2: tech.via2, 3: tech.via3}
        self.pins = {1: tech.metal1_pin, 2: tech.metal2_pin, 3: tech.metal3_pin, 4: tech.metal4_pin}
        self.texts = {1: tech.metal1_text, 2: tech.metal2_text, 3: tech.metal3_text, 4: tech.metal4_text}
        self.via_size = {1: tech.V1_a, 2: tech.Vn_a, 3: tech.Vn_a}
        self.width = tech.Mn_a
        self.reach = tech.Vn_a // 2 + tech.Vn_c1      # a wire end covers a via there with its endcap

    def snap(self, point):
        return tuple(int(round(v / self.grid)) * self.grid for v in point)

    def shapes(self, pair):
        return self.cell.shapes(self.layout.layer(*pair))

    def wire(self, level, start, end):
        (x1, y1), (x2, y2) = self.snap(start), self.snap(end)
        if x1 != x2 and y1 != y2:
            raise NabixError(f"wire on Metal{level} from {start} to {end} is not straight")
        half, extend = self.width // 2, self.reach
        left, right = min(x1, x2), max(x1, x2)
        bottom, top = min(y1, y2), max(y1, y2)
        if y1 == y2:
            box = db.Box(left - extend, bottom - half, right + extend, top + half)
        else:
            box = db.Box(left - half, bottom - extend, right + half, top + extend)
        self.shapes(self.metal[level]).insert(box)

    def via(self, level, point):
        """Via from Metal(level) to Metal(level + 1) with both metals around it."""
        tech = self.tech
        x, y = self.snap(point)
        half = self.via_size[level] // 2
        self.shapes(self.vias[level]).insert(db.Box(x - half, y - half, x + half, y + half))
        for metal, side, cap in ((level, tech.Vn_c, tech.Vn_c1), (level + 1, tech.Mn_c, tech.Mn_c1)):
            if metal == 1:
                continue
            across, along = half + side, half + cap
            if metal % 2:
                pad = db.Box(x - along, y - across, x + along, y + across)
            else:
                pad = db.Box(x - across, y - along, x + across, y + along)
            self.shapes(self.metal[metal]).insert(pad)

    def m1_pad(self, point):
        """A Metal1 landing for Via1, laid along the Metal1 wire that it sits on."""
        tech = self.tech
        x, y = self.snap(point)
        half = tech.V1_a // 2
        across, along = half + tech.V1_c, half + tech.V1_c1
        metal = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*self.metal[1])))
        pads = [db.Box(x - across, y - along, x + across, y + along),
                db.Box(x - along, y - across, x + along, y + across)]
        pad = min(pads, key=lambda b: ((db.Region(b) - metal).area(), b.width()))
        # reach on along the wire to metal at least as wide as the pad, where it is closer than M1.b,
        # so that no notch is left between them
        vertical = pad.height() > pad.width()
        for side in (-1, 1):
            if vertical:
                edge = pad.top if side > 0 else pad.bottom
                band = db.Box(pad.left, edge, pad.right, edge + side * tech.M1_b)
            else:
                edge = pad.right if side > 0 else pad.left
                band = db.Box(edge, pad.bottom, edge + side * tech.M1_b, pad.top)
            wide = [p.bbox() for p in (metal & db.Region(band)).each()
                    if (vertical and p.bbox().left <= pad.left and p.bbox().right >= pad.right)
                    or (not vertical and p.bbox().bottom <= pad.bottom and p.bbox().top >= pad.top)]
            if not wide:
                continue
            if vertical:
                reach = min(b.bottom for b in wide) if side > 0 else max(b.top for b in wide)
                pad = pad + db.Box(pad.left, min(edge, reach), pad.right, max(edge, reach))
            else:
                reach = min(b.left for b in wide) if side > 0 else max(b.right for b in wide)
                pad = pad + db.Box(min(edge, reach), pad.bottom, max(edge, reach), pad.top)
        self.shapes(self.metal[1]).insert(pad)

    def stack(self, point, low, high):
        if low == 1:
            self.m1_pad(point)
        for level in range(low, high):
            self.via(level, point)

    def label(self, level, name, point, pin):
        self.shapes(self.pins[level]).insert(pin)
        self.name(level, name, point)

    def name(self, level, name, point):
        """A text that names the net under POINT, with no pin shape."""
        self.shapes(self.texts[level]).insert(db.Text(name, db.Trans(db.Point(*point))))


# HBT BLOCKS: A ROW OF MOS SUBCELLS BETWEEN TWO TAPS, FLIPPED SO THAT VSS FACES THE NPN13G2 ABOVE IT
HBT_GAP = 460          # row's VSS edge to the HBT pSD: pSD.j1 to the flipped nMOS gates, TGO.b to the ring
DEVICE_GAP = 500
Y_TRACK = 3360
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


class Block:
    """The row and the HBTs of a BiCMOS block, and the wiring that every such block shares.

    Q1 (collector VDD, emitter Y) and Q2 (collector Y, emitter VSS) sit side by side above the row; nets run
    on Metal3 tracks across the row and rise on Metal2 columns that keep a pitch from every other net's."""

    def __init__(self, name, layout, top, parts, subcells, devices, tech, wiring):
        self.name, self.layout, self.top, self.tech, self.w = name, layout, top, tech, wiring
        height = tech.row_height

        # ROW: TAP, SUBCELLS, TAP; a subcell placed again takes its count in the pins' keys (pu, pu2, pu3)
        x = 0
        self.pins = {}
        placed = {}
        for part_name in ["tap"] + subcells + ["tap"]:
            part = parts[part_name]
            top.insert(db.CellInstArray(part["cell"].cell_index(), db.Trans(db.Trans.M0, x, height)))
            placed[part_name] = placed.get(part_name, 0) + 1
            key = part_name if placed[part_name] == 1 else f"{part_name}{placed[part_name]}"
            for port, point in part["pins"].items():
                self.pins[(key, port)] = (x + point.x, height - point.y)
            x += part["width"]
        self.row_right = x

        # HBTS SIDE BY SIDE ABOVE THE ROW
        left = 0
        self.term = {}
        for device_name, device in devices.items():
            box = device.bbox()
            trans = db.Trans(left - box.left, height + HBT_GAP - box.bottom)
            top.insert(db.CellInstArray(device.cell_index(), trans))
            self.term[device_name] = terminals(layout, device, trans, tech)
            ring_ties(layout, top, device, trans, height, tech)
            left += box.width() + DEVICE_GAP
        self.right = left - DEVICE_GAP

        self.edge = (-tech.site_width, -tech.metal1_pitch)     # lower left corner of the boundary, on both grids
        self.bottom = self.edge[1]
        self.pitch = tech.site_width
        self.vdd_x = self.pitch
        self.vss_x = self.row_right - self.pitch
        self.link_x = (self.term["Q1"]["E"].right + self.term["Q2"]["E"].left) // 2
        self.taken = {}
        for (part_name, port), point in self.pins.items():
            self.taken.setdefault(port, []).append(point[0])
        for net, x in (("VDD", self.vdd_x), ("VSS", self.vss_x), ("Y", self.link_x)):
            self.taken.setdefault(net, []).append(x)

    def column(self, net, strip, near):
        """A Metal2 column over STRIP, a pitch clear of every other net's column."""
        pitch = self.pitch
        others = [x for n, xs in self.taken.items() if n != net for x in xs]
        first = -(-(strip.left + 300) // pitch) * pitch
        options = [x for x in range(first, strip.right - 300, pitch) if all(abs(x - o) >= pitch for o in others)]
        if not options:
            raise NabixError(f"{self.name}: no free Metal2 column for {net} over {strip}")
        x = min(options, key=lambda x: (abs(x - near), x))
        self.taken.setdefault(net, []).append(x)
        return x

    def down_to_track(self, point, track):
        self.w.stack(point, 1, 2)
        self.w.wire(2, point, (point[0], track))
        self.w.via(2, (point[0], track))

    def riser(self, strip, x, track):
        point = (x, strip.center().y)
        self.w.via(1, point)
        self.w.wire(2, point, (x, track))
        self.w.via(2, (x, track))

    def track(self, net, track, ends, named=True):
        """NET on Metal3 at TRACK between subcell pins ENDS, (part, port) each; an inner net is named there."""
        xs = []
        for end in ends:
            point = self.pins[end]
            self.down_to_track(point, track)
            xs.append(point[0])
        self.span(net, track, xs, named)

    def span(self, net, track, xs, named=True):
        # a column right over its pin leaves a lone via pad on the track, below M3.d, so it is stretched
        left, right = min(xs), max(xs)
        short = -(-self.tech.Mn_d // self.w.width) - 2 * self.w.reach - (right - left)
        if short > 0:
            grow = -(-short // (2 * self.w.grid)) * self.w.grid
            left, right = left - grow, right + grow
        self.w.wire(3, (left, track), (right, track))

        # an inner net is named in the top cell, because sign-off probes only named nets under a layout fault
        if named:
            self.w.name(3, net, ((left + right) // 2, track))

    def base(self, device, net, track, ends):
        """NET from subcell pins ENDS to the base of DEVICE, on Metal3 at TRACK."""
        xs = []
        for end in ends:
            point = self.pins[end]
            self.down_to_track(point, track)
            xs.append(point[0])
        strip = self.term[device]["B"]
        x = self.column(net, strip, xs[0])
        self.riser(strip, x, track)
        self.span(net, track, xs + [x])

    def finish(self, y_part, input_part, inputs=("A", "B", "C")):
        """Y, the supplies and the pins INPUTS of INPUT_PART, then the boundary with its lower left corner at the
        origin."""
        w, tech, term, pins = self.w, self.tech, self.term, self.pins
        height, bottom = tech.row_height, self.bottom

        # Y: THE ROW'S Y, Q1'S EMITTER, Q2'S COLLECTOR AND THE PIN
        y_pin = pins[(y_part, "Y")]
        link_x = self.link_x
        w.stack(y_pin, 1, 2)
        w.wire(2, (y_pin[0], bottom + w.reach), (y_pin[0], max(Y_TRACK, y_pin[1])))
        w.via(2, (y_pin[0], Y_TRACK))
        upper = term["Q2"]["C"].center().y
        w.wire(3, (min(link_x, y_pin[0]), Y_TRACK), (max(link_x, y_pin[0]), Y_TRACK))
        w.via(2, (link_x, Y_TRACK))
        w.wire(2, (link_x, Y_TRACK), (link_x, upper))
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
        vdd_x, vss_x = self.vdd_x, self.vss_x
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
        for port in inputs:
            point = pins[(input_part, port)]
            w.stack(point, 1, 2)
            w.wire(2, (point[0], bottom + w.reach), point)
        half = tech.Mn_a // 2
        for port, px in [(p, pins[(input_part, p)][0]) for p in inputs] + [("Y", y_pin[0])]:
            pin = db.Box(px - half, bottom, px + half, bottom + tech.metal1_pitch)
            w.label(2, port, (px, bottom + tech.metal1_pitch // 2), pin)

        # METAL2 ISLANDS UNDER M2.D: A DROP TO A TRACK ONE PITCH FROM ITS PIN, LENGTHENED ALONG ITS OWN COLUMN
        self.mend_metal2()

        # BOUNDARY, THEN THE LOWER LEFT CORNER TO THE ORIGIN
        edge_right = -(-max(self.right, self.row_right + tech.nwell_overhang) // tech.site_width) * tech.site_width
        self.top.shapes(self.layout.layer(*tech.prboundary)).insert(db.Box(self.edge[0], self.edge[1], edge_right, TOP))
        self.top.transform(db.Trans(-self.edge[0], -self.edge[1]))

    def mend_metal2(self):
        """Stretch each vertical Metal2 island below M2.d at both ends; every net's drops have a column of their own."""
        grid = self.w.grid
        index = self.layout.layer(*self.tech.metal2)
        metal = db.Region(self.top.begin_shapes_rec(index))
        metal.merge()
        for polygon in metal.each():
            box = polygon.bbox()
            if polygon.area() >= self.tech.Mn_d or box.height() < box.width():
                continue
            length = -(-self.tech.Mn_d // box.width())
            half = -(-(length - box.height()) // (2 * grid)) * grid
            self.top.shapes(index).insert(db.Box(box.left, box.bottom - half, box.right, box.top + half))
