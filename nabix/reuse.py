"""Whether the sweep of a family at some corners can stand, so that make corners sweeps only what is missing."""
from pathlib import Path

from . import NabixError, library, locked
from .cellmodel import read_cell
from .sweep import BUILD, LOAD_SWEEP_VDD, LOADS_PF, toggle_supplies


def reasons_to_sweep(name, corner_names, supplies, load_pf, repeat=False, root="."):
    """Why the sweep of NAME at CORNER_NAMES must run again: a CSV (or, with REPEAT, its rerun) that is missing,
    garbled, made on other views or lacking a point of SUPPLIES. An empty list lets the sweep stand."""
    from .report import read_sweep, refuse_stale

    root = Path(root)
    signed_off = locked.corners(root, full=False)
    reasons = []
    for corner in locked.chosen_corners(corner_names, root):
        command = "make sweep" if corner.name in signed_off else "make corners"
        served = locked.own_supplies(corner.name, root)
        for cell in library.resolve(name, root):
            model = read_cell(cell, root)
            paths = [root / BUILD / "sweep" / cell / f"{corner.name}.csv"]
            if repeat:
                paths.append(paths[0].with_suffix(".rerun.csv"))
            for path in paths:
                try:
                    found = read_sweep(path, model, command)
                    refuse_stale(cell, found, root)
                    for vdd in supplies:
                        found.delay(vdd, load_pf)
                    for load in LOADS_PF:
                        found.delay(LOAD_SWEEP_VDD, load)
                    for vdd in toggle_supplies(supplies, served):
                        found.toggle(vdd)
                        found.worst_static(vdd)
                except NabixError as err:
                    reasons.append(f"{cell} {corner.name}: {err}")
    return reasons
