import os
import re
from pathlib import Path

from . import NabixError, UsageError
from .script import load_module

KIT = "ihp-sg13g2"
DB_UNIT = 1e-9                 # gen draws in nm, at a KLayout dbu of 0.001 um

# KEYS THAT GEN, THE CELL SCRIPTS AND THE BLOCK FLOW READ
METAL_LAYERS = [f"{metal}{purpose}" for metal in ("metal1", "metal2", "metal3", "metal4", "metal5",
                                                  "topmetal1", "topmetal2") for purpose in ("", "_pin", "_text")]
LAYERS = ["activ", "gatpoly", "cont", "psd", "nwell", "thickgateox", "prboundary", "via1", "via2", "via3"] + METAL_LAYERS
RULES = ["Act_a", "Act_b", "NW_a", "NW_b", "NW_c1", "NW_d1", "Gat_a3", "Gat_b", "Gat_c", "Gat_d", "pSD_d", "pSD_d1",
         "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "M1_a", "M1_b", "M1_c1", "V1_a", "V1_c", "V1_c1",
         "Mn_a", "Mn_c", "Mn_c1", "Vn_a", "Vn_c", "Vn_c1"]
TEMPLATE = ["drawing_grid", "site_width", "metal1_pitch", "row_height", "gate_pitch", "rail_width", "mos_offset",
            "channel_width", "well_edge", "nwell_overhang", "nwell_top", "psd_top", "tgo_overhang", "tie_psd_margin",
            "tap_distance", "npn_ring_width", "gate_length", "minimum_pin_width"]
MAY_BE_ZERO = ["M1_c"]
AREAS = ["M1_d"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    return Path(root)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def validate(tech, path):
    """Every key that the build reads is present, of its type and in its range."""
    def value(key):
        if not hasattr(tech, key):
            raise NabixError(f"{path}: no {key}")
        return getattr(tech, key)

    def fail(key, wanted):
        raise NabixError(f"{path}: {key} = {getattr(tech, key)!r} must be {wanted}")

    def layer(item):
        return (isinstance(item, (tuple, list)) and len(item) == 2 and all(whole(n) and 0 <= n <= 65535 for n in item))

    for key in LAYERS:
        if not layer(value(key)):
            fail(key, "a GDS layer and datatype, two integers from 0 to 65535")
    if value("db_unit") != DB_UNIT:
        fail("db_unit", f"{DB_UNIT}, the database unit that gen draws in")
    grid = value("drawing_grid")
    if not whole(grid) or grid <= 0:
        fail("drawing_grid", "a positive whole number of nm")
    for key in RULES + TEMPLATE:
        if not whole(value(key)) or value(key) <= 0 or value(key) % grid:
            fail(key, f"a positive whole number of nm on the {grid} nm drawing grid")
    for key in MAY_BE_ZERO:
        if not whole(value(key)) or value(key) < 0 or value(key) % grid:
            fail(key, f"a whole number of nm, zero or more, on the {grid} nm drawing grid")
    for key in AREAS:
        if not whole(value(key)) or value(key) <= 0:
            fail(key, "a positive area in nm2")
    if not isinstance(value("site_name"), str) or not re.fullmatch(r"[A-Za-z_]\w*", tech.site_name):
        fail("site_name", "a LEF site name")

    metals = value("metals")
    if not isinstance(metals, list) or not metals or not all(
            isinstance(m, tuple) and len(m) == 4 and isinstance(m[0], str) and all(layer(n) for n in m[1:])
            for m in metals):
        fail("metals", "a list of (LEF name, drawing, pin, text layer)")
    tracks = value("tracks")
    if not isinstance(tracks, dict) or not tracks or not all(
            isinstance(t, tuple) and len(t) == 4 and all(whole(n) and n >= 0 for n in t) and t[1] > 0 and t[3] > 0
            for t in tracks.values()):
        fail("tracks", "a table of (x offset, x pitch, y offset, y pitch) in nm with positive pitches")

    # ROWS AND SITES ON THE ROUTING GRID
    if tech.row_height % tech.metal1_pitch:
        fail("row_height", f"a whole number of Metal1 tracks of {tech.metal1_pitch} nm")
    if tech.gate_pitch % tech.site_width:
        fail("gate_pitch", f"a whole number of sites of {tech.site_width} nm")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise NabixError(f"{path}: technology file not found")
    tech = load_module(path, "nabix_tech")

    kit = getattr(tech, "kit", None)
    if kit is None:
        raise NabixError(f"{path}: no kit")
    if kit != KIT:
        raise UsageError(f"{path}: kit {kit} is not supported; nabix builds cells for {KIT} only")
    if not (pdk_root() / kit).is_dir():
        raise UsageError(f"{path}: kit {kit} is not installed under {pdk_root()}")
    validate(tech, path)
    tech.path = path
    return tech
