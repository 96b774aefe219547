import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

from . import NabixError, techfile

NX_RANGE = (1, 10)
SCRIPT = Path(__file__).with_name("npn_pcell.py")

# METAL STACK OF THE BLOCK WIRING
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA_SIZE = 190
WIRE = 200            # Mn.a
END = 145             # half a via plus the 0.05 endcap (V1.c1, Vn.c1)
M1_PAD = (210, 290)   # V1.c across a Metal1 wire, V1.c1 along it


def check_devices(devices):
    """Each npn13G2 needs an integer Nx from 1 to 10, as the PCell and the model card allow."""
    for name, nx in devices.items():
        if not isinstance(nx, int) or isinstance(nx, bool) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
            raise NabixError(f"{name}: Nx = {nx!r} is outside {NX_RANGE[0]} to {NX_RANGE[1]} for npn13G2")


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
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_path or pcell_path()))
    result = subprocess.run([klayout, "-zz", "-rd", f"nx={values}", "-rd", f"out={out}", "-r", str(SCRIPT)],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0 or not Path(out).exists():
        raise NabixError(f"npn13G2 PCell failed (exit {result.returncode}): {result.stderr.strip()[-300:]}")
    return Path(out)


class Wiring:
    """Manhattan wires and via stacks on Metal1 to Metal4, in database units, snapped to the 5 nm grid.

    Metal2 and Metal4 run vertically and Metal3 horizontally, and via pads follow that direction.
    """

    def __init__(self, layout, cell, tech):
        self.layout = layout
        self.cell = cell
        self.grid = tech.drawing_grid
        self.metal1_space = tech.metal1_space

    def snap(self, point):
        return tuple(int(round(v / self.grid)) * self.grid for v in point)

    def shapes(self, pair):
        return self.cell.shapes(self.layout.layer(*pair))

    def wire(self, level, start, end, width=WIRE, extend=END):
        (x1, y1), (x2, y2) = self.snap(start), self.snap(end)
        if x1 != x2 and y1 != y2:
            raise NabixError(f"wire on Metal{level} from {start} to {end} is not straight")
        half = width // 2
        left, right = min(x1, x2), max(x1, x2)
        bottom, top = min(y1, y2), max(y1, y2)
        if y1 == y2:
            box = db.Box(left - extend, bottom - half, right + extend, top + half)
        else:
            box = db.Box(left - half, bottom - extend, right + half, top + extend)
        self.shapes(METAL[level]).insert(box)

    def via(self, level, point):
        """Via from Metal(level) to Metal(level + 1) with both metals around it."""
        x, y = self.snap(point)
        half = VIA_SIZE // 2
        self.shapes(VIA[level]).insert(db.Box(x - half, y - half, x + half, y + half))
        for metal in (level, level + 1):
            if metal == 1:
                continue
            if metal % 2:
                pad = db.Box(x - END, y - half - 5, x + END, y + half + 5)
            else:
                pad = db.Box(x - half - 5, y - END, x + half + 5, y + END)
            self.shapes(METAL[metal]).insert(pad)

    def m1_pad(self, point):
        """A Metal1 landing for Via1, laid along the Metal1 wire that it sits on."""
        x, y = self.snap(point)
        across, along = M1_PAD
        metal = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*METAL[1])))
        pads = [db.Box(x - across // 2, y - along // 2, x + across // 2, y + along // 2),
                db.Box(x - along // 2, y - across // 2, x + along // 2, y + across // 2)]
        pad = min(pads, key=lambda b: ((db.Region(b) - metal).area(), b.width()))
        # reach on along the wire to metal at least as wide as the pad, where it is closer than M1.b,
        # so that no notch is left between them
        vertical = pad.height() > pad.width()
        for side in (-1, 1):
            if vertical:
                edge = pad.top if side > 0 else pad.bottom
                band = db.Box(pad.left, edge, pad.right, edge + side * self.metal1_space)
            else:
                edge = pad.right if side > 0 else pad.left
                band = db.Box(edge, pad.bottom, edge + side * self.metal1_space, pad.top)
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
        self.shapes(METAL[1]).insert(pad)

    def stack(self, point, low, high):
        if low == 1:
            self.m1_pad(point)
        for level in range(low, high):
            self.via(level, point)

    def label(self, level, name, point, pin):
        self.shapes(PIN[level]).insert(pin)
        self.shapes(TEXT[level]).insert(db.Text(name, db.Trans(db.Point(*point))))
