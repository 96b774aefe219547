from pathlib import Path

from . import UsageError

CELLS_DIR = Path("cells")

# RIVALS OF THE STUDY
FAMILIES = {
    "nand3": ["hv_nand3_x1", "hv_nand3_x4", "bc_nand3_conv", "bc_nand3_qc", "bc_nand3_fcepd"],
    "aoi21": ["hv_aoi21_x2", "bc_aoi21_fcepd"],
    "oai21": ["hv_oai21_x2", "bc_oai21_fcepd"],
    "nor4": ["hv_nor4_x2", "bc_nor4_fcepd"],
}


def cells(root="."):
    base = Path(root) / CELLS_DIR
    return sorted(p.name for p in base.iterdir() if p.is_dir() and not p.name.startswith("."))


def not_drawn(name, root="."):
    """Members of family NAME that have no cell folder yet."""
    present = cells(root)
    return [c for c in FAMILIES.get(name, []) if c not in present]


def resolve(name, root="."):
    """Cell names for a cell, a variant, a family or all."""
    present = cells(root)
    if name == "all":
        return present
    if name in FAMILIES:
        return [c for c in FAMILIES[name] if c in present]
    if name in present:
        return [name]
    for prefix in ("hv_", "bc_"):
        if prefix + name in present:
            return [prefix + name]
    raise UsageError(f"unknown cell or variant: {name} (known: all, {', '.join(sorted(FAMILIES))}, {', '.join(present)})")


def family_of(name, root="."):
    """The family that NAME is or belongs to, or None for a cell of no family and for all."""
    if name in FAMILIES:
        return name
    found = resolve(name, root)
    if name == "all" or len(found) != 1:
        return None
    return next((family for family, members in FAMILIES.items() if found[0] in members), None)
