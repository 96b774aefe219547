import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nabix import locked, spice, sweep
from nabix.session import Session

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "bc_nand3_fcepd" / "bc_nand3_fcepd.cdl"
RUNS = ROOT / "build" / "sizing"
BUDGET_UM = 20.0
VDD, LOAD_PF = 2.5, 0.2
OVERRIDE_VDD = 2.0
FINGER_UM = 1.5          # widest finger of the row template; a wider device is split into equal fingers

# CANDIDATES: TOTAL WIDTH IN UM OF THE DEVICES THAT DIFFER FROM THE OTHER RIVALS
DEVICES = ["MF2P", "MF2N", "MF1P", "MF1N", "MP2", "MP3", "MN3", "MN2"]
CANDIDATES = [
    [0.52, 0.31, 1.04, 0.52, 4.5, 4.5, 1.04, 0.52],
    [1.04, 0.31, 1.04, 0.52, 4.5, 4.5, 1.04, 0.52],
    [2.08, 0.31, 1.04, 0.52, 4.5, 4.5, 1.04, 0.52],
    [3.12, 0.31, 1.04, 0.52, 4.5, 4.5, 1.04, 0.52],
    [4.5, 0.31, 1.04, 0.52, 4.5, 4.5, 1.04, 0.52],
    [3.12, 0.31, 1.04, 1.04, 4.5, 4.5, 1.04, 0.52],
    [3.12, 0.31, 0.52, 1.04, 4.5, 4.5, 1.04, 0.52],
    [4.5, 0.31, 1.04, 1.04, 3.0, 3.0, 1.04, 0.52],
    [6.0, 0.31, 1.04, 1.04, 3.0, 3.0, 1.04, 0.52],
    [6.0, 0.31, 1.04, 1.04, 4.5, 4.5, 1.04, 0.52],
    [7.5, 0.31, 1.04, 1.04, 3.0, 3.0, 1.04, 0.52],
    [6.0, 0.52, 1.04, 1.04, 3.0, 3.0, 1.04, 0.52],
    [6.0, 0.31, 1.04, 1.04, 3.0, 3.0, 2.08, 0.52],
    [6.0, 0.31, 1.04, 1.04, 1.5, 1.5, 1.04, 0.52],
    [9.0, 0.31, 1.04, 1.04, 3.0, 3.0, 1.04, 0.52],
    [7.5, 0.31, 0.52, 1.56, 3.0, 3.0, 1.04, 0.52],
    [7.5, 0.31, 1.04, 1.04, 2.25, 2.25, 1.04, 0.52],
    [9.0, 0.31, 1.04, 1.56, 2.25, 2.25, 1.04, 0.52],
    [10.5, 0.31, 1.04, 1.04, 2.25, 2.25, 1.04, 0.52],
    [9.0, 0.31, 1.04, 1.04, 1.5, 1.5, 1.04, 0.52],
    [12.0, 0.31, 1.04, 1.04, 1.5, 1.5, 1.04, 0.52],
    [12.0, 0.31, 0.52, 1.56, 1.5, 1.5, 1.04, 0.52],
    [10.5, 0.31, 0.52, 2.08, 1.5, 1.5, 1.04, 0.52],
    [12.0, 0.31, 1.04, 1.56, 1.5, 1.5, 1.04, 0.52],
    [10.5, 0.31, 0.52, 1.56, 2.25, 2.25, 1.04, 0.52],
    [9.0, 0.31, 0.52, 1.56, 3.0, 3.0, 1.04, 0.52],
    [12.0, 0.31, 0.52, 1.56, 1.5, 1.5, 0.52, 0.52],
]


def netlist(sizes, folder):
    """The schematic with the candidate's widths, as ngspice runs it."""
    return spice.sized_schematic(SCHEMATIC, sizes, lambda device, width: math.ceil(width / FINGER_UM - 1e-9),
                                 folder / "bc_nand3_fcepd.spice")


def measure(index, widths):
    sizes = dict(zip(DEVICES, widths))
    folder = RUNS / f"candidate{index}"
    folder.mkdir(parents=True, exist_ok=True)
    dut = sweep.read_dut("bc_nand3_fcepd", netlist(sizes, folder), ROOT)
    corners = locked.corners(ROOT)
    found = {"index": index, "sizes": sizes, "total": sum(widths)}
    quiet = lambda text: None

    with Session(folder / "typ") as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corners["typ"]), quiet, f"candidate {index}")
        rows = [bench.delay_point(pin, VDD, LOAD_PF) for pin in dut.inputs]
        worst = sweep.slowest(rows)

        def rails(frequency):
            verdicts, _, _ = bench.toggle_run(worst["pin"], VDD, LOAD_PF, frequency, {"rails": (VDD, 0.0, 0.1 * VDD)})
            return verdicts["rails"]

        found["toggle"] = sweep.search(rails, sweep.LOWER_HZ, sweep.UPPER_HZ,
                                       sweep.estimate(worst["settle_rise_ns"], worst["settle_fall_ns"]))
        found["worst"] = worst
        found["static_na"] = bench.static_current(VDD, LOAD_PF)["current_ua"] * 1e3
        session.close()

    # Q2 MUST STILL TAKE Y DOWN PAST FBI2 AT THE SLOW CORNER AND 2.0 V
    with Session(folder / "slow") as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corners["slow"]), quiet, f"candidate {index}")
        slow = [bench.delay_point(pin, OVERRIDE_VDD, LOAD_PF) for pin in dut.inputs]
        found["override"] = all(r["settle_fall_ns"] is not None for r in slow)
        found["slow_static_na"] = bench.static_current(corners["slow"].vdd, LOAD_PF)["current_ua"] * 1e3
        session.close()
    return found


def main():
    over = [k for k, widths in enumerate(CANDIDATES) if sum(widths) > BUDGET_UM + 1e-9]
    if over:
        sys.exit(f"candidates {over} pass the {BUDGET_UM:g} um budget")
    with ThreadPoolExecutor(int(sys.argv[1]) if len(sys.argv) > 1 else 2) as pool:
        results = list(pool.map(lambda item: measure(*item), enumerate(CANDIDATES)))
    print(" | ".join(DEVICES + ["total (um)", "toggle rate (MHz)", "mean delay (ps)", "rise / fall settle (ns)",
                                "Q2 overrides at slow, 2.0 V", "static typ / slow (nA)"]))
    for found in results:
        worst, toggle = found["worst"], found["toggle"]
        print(" | ".join([f"{found['sizes'][d]:g}" for d in DEVICES] +
                         [f"{found['total']:.2f}", sweep.toggle_text(toggle).removesuffix(" MHz"),
                          f"{worst['tpd_ps']:.0f}", f"{worst['settle_rise_ns']:.2f} / {worst['settle_fall_ns']:.2f}",
                          "yes" if found["override"] else "no",
                          f"{found['static_na']:.3g} / {found['slow_static_na']:.3g}"]))


if __name__ == "__main__":
    main()
