"""The shared parts' run: Q1's and Q2's Nx from 1 to 4 each for the three BiCMOS rivals alike, on the schematic at
typ, 2.5 V and 0.2 pF, and the pair that the plan's rule chooses (nabix/parts.py).

    build/venv/bin/python benches/shared_parts.py [JOBS]
    build/venv/bin/python benches/shared_parts.py --table     the table again from the committed CSV

Each rival keeps its logic unit and its own devices as drawn; only the Nx of XQ1 and XQ2 change. Writes
reports/shared_parts.csv and doc/shared_parts.rst, both generated, and prints the chosen pair."""

import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nabix import lib, parts, spice, sweep
from nabix.session import Session

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "parts"
CSV = ROOT / "reports" / "shared_parts.csv"
TABLE = ROOT / "doc" / "shared_parts.rst"
VDD, LOAD_PF = 2.5, 0.2
DRAWN = (2, 4)                   # the pair as drawn when the rule was set, before this run: the bar for the current
RIVALS = ["bc_nand3_fcepd", "bc_nand3_conv", "bc_nand3_qc"]
# the figure each rival reports in the study: FC-EPD reaches the rails, conv and QC stop short of both
FIGURE = {"bc_nand3_fcepd": "rails", "bc_nand3_conv": "own swing", "bc_nand3_qc": "own swing"}
SHORT = {"bc_nand3_fcepd": "FC-EPD", "bc_nand3_conv": "conv", "bc_nand3_qc": "QC"}


def schematic(cell, nx, folder):
    """The rival's CDL as ngspice runs it, with Q1 and Q2 at the pair NX."""
    path = spice.sized_schematic(ROOT / "cells" / cell / f"{cell}.cdl", {}, None, folder / f"{cell}.spice")
    text = path.read_text()
    for name, count in zip(("XQ1", "XQ2"), nx):
        text, found = re.subn(rf"^({name}\s.*\bNx=)\d+", rf"\g<1>{count}", text, flags=re.M | re.I)
        if found != 1:
            sys.exit(f"{cell}: {name} with an Nx is not found once in its CDL")
    path.write_text(text)
    return path


def measure(cell, nx):
    folder = RUNS / f"q1_{nx[0]}_q2_{nx[1]}" / cell
    folder.mkdir(parents=True, exist_ok=True)
    dut = sweep.read_dut(cell, schematic(cell, nx, folder), ROOT)
    corner = lib.corners(ROOT)["typ"]
    with Session(folder / "typ") as session:
        bench = sweep.Bench(session, dut, sweep.models_of(corner), lambda text: None, f"{cell} {nx}")
        rows = [bench.delay_point(pin, VDD, LOAD_PF) for pin in dut.inputs]
        worst = sweep.slowest(rows)
        high, low = worst["own_high"], worst["own_low"]
        if FIGURE[cell] == "rails":
            criteria = (VDD, 0.0, sweep.BAND * VDD)
            guess = sweep.estimate(worst["settle_rise_ns"], worst["settle_fall_ns"])
        else:
            criteria = (high, low, sweep.BAND * abs(high - low))
            guess = sweep.estimate(worst["own_settle_rise_ns"], worst["own_settle_fall_ns"])

        def settles(frequency):
            verdicts, _, _ = bench.toggle_run(worst["pin"], VDD, LOAD_PF, frequency, {FIGURE[cell]: criteria})
            return verdicts[FIGURE[cell]]

        toggle = sweep.search(settles, sweep.LOWER_HZ, sweep.UPPER_HZ, guess)
        session.close()
    peaks = {h.name: max(r["hbt"][h.name]["ic"] for r in rows) for h in dut.hbts}
    return {"q1_nx": nx[0], "q2_nx": nx[1], "rival": cell, "figure": FIGURE[cell],
            "rate_mhz": none_or(toggle.rate_hz, 1e-6), "ceiling_mhz": none_or(toggle.ceiling_hz, 1e-6),
            "greater": int(toggle.greater), "reason": toggle.reason, "tpd_ps": worst["tpd_ps"],
            "q1_ic_ma": peaks["Q1"] * 1e3, "q2_ic_ma": peaks["Q2"] * 1e3, "own_low_v": low, "own_high_v": high,
            "runs": bench.runs}


def none_or(value, scale):
    return None if value is None else value * scale


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def card_range_ma():
    return sweep.ratings.read_card("npn13G2").ic_per_emitter * 1e3


def table(grid, source):
    """The RST table of every pair, the bar and the choice."""
    chosen, pairs, bar = parts.choose(grid, DRAWN, RIVALS)
    card = card_range_ma()
    head = ["Q1, Q2 Nx"] + [f"{SHORT[r]} rate (MHz)" for r in RIVALS] + \
           ["geometric mean (MHz)", "mean delay FC-EPD / conv / QC (ps)",
            f"peak per emitter (mA; the card's valid range is {card:g})", "verdict"]
    body = []
    for nx, pair in sorted(pairs.items()):
        results = grid[nx]
        rates = [("> " if results[r].greater else "") + (f"{results[r].rate_hz / 1e6:.1f}"
                 if results[r].rate_hz is not None else "none") for r in RIVALS]
        mean = "none" if pair.mean_hz is None else \
            f"{pair.mean_hz / 1e6:.0f} (bracket to {pair.mean_ceiling_hz / 1e6:.0f})"
        delays = " / ".join("none" if results[r].tpd_ps is None else f"{results[r].tpd_ps:.0f}" for r in RIVALS)
        verdict = "chosen" if nx == chosen.nx else ("admitted" if pair.admitted else f"out: {pair.reason}")
        if nx == DRAWN:
            verdict += " (as drawn: the bar)"
        body.append([f"{nx[0]}, {nx[1]}"] + rates + [mean, delays, f"{pair.per_emitter_a * 1e3:.2f} ({pair.worst})",
                                                       verdict])
    lines = [f".. Generated by benches/shared_parts.py from {source}; run it again rather than edit this file.", "",
             ".. list-table:: Shared parts: Q1 and Q2 Nx for the three BiCMOS rivals, typ, 2.5 V, 0.2 pF, schematic",
             "   :header-rows: 1", ""]
    for row in [head] + body:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", f"The bar is the pair as drawn, {DRAWN[0]}, {DRAWN[1]}: {bar * 1e3:.2f} mA per emitter at most. "
              f"The card's valid range is {card:g} mA per emitter (npn13G2, sg13g2_hbt_mod.lib). Each rate is the "
              "highest frequency at which every judged cycle settled; the bracket is the geometric mean of the "
              "lowest frequencies that missed, so the true mean lies between the two. The chosen pair is "
              f"{chosen.nx[0]}, {chosen.nx[1]}, at {chosen.mean_hz / 1e6:.0f} MHz.", ""]
    return "\n".join(lines), chosen


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--table":
        grid, source = parts.read_grid(CSV)
        text, chosen = table(grid, source.removeprefix("generated by benches/shared_parts.py: "))
        TABLE.write_text(text)
        print(f"chosen pair: Q1 Nx = {chosen.nx[0]}, Q2 Nx = {chosen.nx[1]}")
        return
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    run_on = commit()            # the sources as the run reads them, before any edit made while it runs
    tasks = [(cell, (q1, q2)) for q1 in parts.NX_RANGE for q2 in parts.NX_RANGE for cell in RIVALS]
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda task: measure(*task), tasks))
    source = f"the run on commit {run_on}, {sum(r['runs'] for r in rows)} transient runs"
    with open(CSV, "w", newline="") as handle:
        handle.write(f"# generated by benches/shared_parts.py: {source}\n")
        writer = csv.DictWriter(handle, parts.COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: ("" if v is None else (f"{v:.6g}" if isinstance(v, float) else v))
                             for k, v in row.items()})
    grid, _ = parts.read_grid(CSV)
    text, chosen = table(grid, source)
    TABLE.write_text(text)
    print(text)
    print(f"chosen pair: Q1 Nx = {chosen.nx[0]}, Q2 Nx = {chosen.nx[1]}")


if __name__ == "__main__":
    main()
