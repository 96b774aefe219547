import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nabix import locked, spice, sweep
from nabix.session import Session

ROOT = Path(__file__).resolve().parent.parent
BUDGET_UM = 20.0
VDD, LOAD_PF = 2.5, 0.2
GRID_NM = 5
FINGER_UM = 1.5          # widest finger of the row template; a wider device is split into equal fingers

# CANDIDATES: WIDTH IN UM OF EACH DEVICE THAT DIFFERS FROM THE OTHER RIVALS
CELLS = {
    "bc_nand3_conv": {
        "devices": ["MD1A", "MD1B", "MD1C", "MN2"],
        "odd": ["MD1A", "MD1B", "MD1C"],           # Y to NB2 in one strip of diffusion
        "candidates": [
            [1.5, 1.5, 1.5, 0.52],
            [3.0, 3.0, 3.0, 0.52],
            [4.5, 4.5, 4.5, 0.52],
            [6.0, 6.0, 6.0, 0.52],
            [3.0, 3.0, 3.0, 1.04],
            [4.5, 4.5, 4.5, 1.04],
            [6.0, 6.0, 6.0, 1.04],
            [4.5, 4.5, 4.5, 2.08],
            [6.0, 6.0, 6.0, 2.0],
            [4.5, 4.5, 6.0, 1.04],
            [6.0, 4.5, 4.5, 1.04],
            [4.5, 6.0, 6.0, 1.04],
            [6.0, 6.0, 6.0, 0.31],
            [6.3, 6.3, 6.3, 0.52],
            [7.5, 6.0, 6.0, 0.31],
            [6.0, 7.5, 6.0, 0.31],
            [6.5, 6.5, 6.5, 0.31],
        ],
    },
    "bc_nand3_qc": {
        "devices": ["MP2", "MN2"],
        "candidates": [
            [1.5, 0.52],
            [3.0, 0.52],
            [6.0, 0.52],
            [9.0, 0.52],
            [12.0, 0.52],
            [15.0, 0.52],
            [18.0, 0.52],
            [6.0, 1.04],
            [9.0, 1.04],
            [12.0, 1.04],
            [15.0, 1.04],
            [18.0, 2.0],
            [15.0, 3.0],
            [16.5, 0.52],
            [18.0, 1.04],
            [18.0, 0.31],
            [19.5, 0.31],
        ],
    },
}


def fingers(cell, device, width):
    """Equal fingers no wider than the template allows, an odd count where the device ends on both nets."""
    count = math.ceil(width / FINGER_UM - 1e-9)
    if device in CELLS[cell].get("odd", []) and count % 2 == 0:
        count += 1
    return count


def netlist(cell, sizes, folder):
    """The schematic of CELL with the candidate's widths, as ngspice runs it."""
    return spice.sized_schematic(ROOT / "cells" / cell / f"{cell}.cdl", sizes,
                                 lambda device, width: fingers(cell, device, width), folder / f"{cell}.spice")


def measure(cell, index, widths):
    sizes = dict(zip(CELLS[cell]["devices"], widths))
    folder = ROOT / "build" / "sizing" / cell / f"candidate{index}"
    folder.mkdir(parents=True, exist_ok=True)
    dut = sweep.read_dut(cell, netlist(cell, sizes, folder), ROOT)
    corner = locked.corners(ROOT)["typ"]
    found = {"index": index, "sizes": sizes, "total": sum(widths)}

    with Session(folder / "typ") as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, f"candidate {index}")
        worst = sweep.slowest([bench.delay_point(pin, VDD, LOAD_PF) for pin in dut.inputs])
        high, low = worst["own_high"], worst["own_low"]
        criteria = {"own swing": (high, low, sweep.BAND * (high - low))}

        def own(frequency):
            verdicts, _, _ = bench.toggle_run(worst["pin"], VDD, LOAD_PF, frequency, criteria)
            return verdicts["own swing"]

        found["toggle"] = (sweep.search(own, sweep.LOWER_HZ, sweep.UPPER_HZ,
                                        sweep.estimate(worst["own_settle_rise_ns"], worst["own_settle_fall_ns"]))
                           if high > low else None)
        found["worst"] = worst
        session.close()
    return found


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in CELLS:
        sys.exit(f"usage: nand3_swing_sizing.py {{{','.join(CELLS)}}} [JOBS]")
    cell = sys.argv[1]
    jobs = int(sys.argv[2]) if len(sys.argv) > 2 else 2
    candidates = CELLS[cell]["candidates"]
    over = [k for k, widths in enumerate(candidates) if sum(widths) > BUDGET_UM + 1e-9]
    if over:
        sys.exit(f"candidates {over} pass the {BUDGET_UM:g} um budget")
    devices = CELLS[cell]["devices"]
    off_grid = [k for k, widths in enumerate(candidates) for device, width in zip(devices, widths)
                if round(width * 1000) % (fingers(cell, device, width) * GRID_NM)]
    if off_grid:
        sys.exit(f"candidates {sorted(set(off_grid))} have fingers off the {GRID_NM} nm grid")
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: measure(cell, *item), enumerate(candidates)))
    print(" | ".join(CELLS[cell]["devices"] + ["total (um)", "toggle rate at own swing (MHz)", "mean delay (ps)",
                                               "own low / high (V)", "tpLH / tpHL (ps)"]))
    for found in results:
        worst, toggle = found["worst"], found["toggle"]
        rate = "none (no swing)" if toggle is None else sweep.toggle_text(toggle).removesuffix(" MHz")
        print(" | ".join([f"{found['sizes'][d]:g}" for d in CELLS[cell]["devices"]] +
                         [f"{found['total']:.2f}", rate, sweep.text_or(worst["tpd_ps"], "{:.0f}"),
                          f"{worst['own_low']:.3f} / {worst['own_high']:.3f}",
                          f"{sweep.text_or(worst['tplh_ps'], '{:.0f}')} / {sweep.text_or(worst['tphl_ps'], '{:.0f}')}"]))


if __name__ == "__main__":
    main()
