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
