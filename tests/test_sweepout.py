import csv
import io

from nabix import ratings, sweep, sweepout
from nabix.lib import Corner
from conftest import ROOT

CARD = ratings.read_card("npn13G2", ROOT / "tests" / "fixtures" / "npn13g2_card.lib")
QUIET = {"vce": 0.5, "vbe": 0.5, "vbe_rev": 0.5, "vcb": 0.5, "ic": 1e-3}


def dut():
    found = sweep.Dut("bc_nand3_test", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], "Y", ROOT, card=CARD)
    found.hbts = [sweep.Hbt("Q1", "xq1", "vdd", "xdut.x", "y", 2), sweep.Hbt("Q2", "xq2", "y", "xdut.nb2", "vss", 4)]
    return found


def row(kind, vdd, q1_vce, q1_ic=1e-3, **more):
    figures = {"Q1": {**QUIET, "vce": q1_vce, "ic": q1_ic}, "Q2": dict(QUIET)}
    over = [("Q1", *item) for item in ratings.past(figures["Q1"], CARD, 2)]
    return {"kind": kind, "pin": "C", "vdd": vdd, "load_pf": 0.2, "hbt": figures, "over": over, **more}


def result(rate=1.2e8):
    delay = dict(tplh_ps=300.0, tphl_ps=330.0, tpd_ps=315.0, own_high=2.5, own_low=0.0, q2_crossed=True,
                 q2_nb2_v=0.01, q2_y_v=0.0, q2_saturated=False)
    rows = [row("delay", 2.0, 2.0, **delay), row("delay", 2.5, 1.3, **delay),
            row("toggle", 2.5, 2.5, q1_ic=7e-3, freq_mhz=120.0, settles_rails=True),
            row("supply current", 2.5, 2.5, freq_mhz=50.0, current_ua=39.0),
            row("static current", 2.5, 2.5, current_ua=1e-4,
                states=[{"state": f"{k:03b}", "current_na": 0.1, "y": 2.5} for k in range(8)])]
    toggle = {"rails": sweep.Toggle(rate_hz=rate), "own": sweep.Toggle(rate_hz=rate), "own_high": 2.5, "own_low": 0.0,
              "pin": "C"}
    return {"rows": rows, "points": {(2.5, 0.2): [rows[1]], (2.0, 0.2): [rows[0]]}, "toggles": {2.5: toggle},
            "supply": rows[3], "static": {2.5: rows[4]}}


def test_each_hbt_figure_stands_beside_its_ratings():
    table = list(csv.reader(io.StringIO(sweepout.csv_text(dut(), result()))))
    header = table[0]
    start = header.index("Q1_vce_v")
    assert header[start:start + 3] == ["Q1_vce_v", "Q1_vce_vce_max_v", "Q1_vce_BVCEO_v"]
    assert header[header.index("Q1_ic_ma") + 1] == "Q1_ic_valid_Ic_ma"
    assert table[1][0] == "sources"
    first = dict(zip(header, table[2]))
    assert first["Q1_vce_vce_max_v"] == "1.6" and first["Q1_ic_valid_Ic_ma"] == "6"
    assert first["out_of_rating"] == "Q1 vce 2 V > vce_max 1.6 V; Q1 vce 2 V > BVCEO 1.4 V"
    assert len([line for line in table if line[0].startswith("static state")]) == 8


def test_out_of_rating_names_every_run_that_passes():
    lines = sweepout.out_of_rating(dut(), result())
    assert lines[0].startswith("Q1 vce past vce_max 1.6 V (npn13G2 model card) in 4 of 5 runs, worst 2.5 V")
    assert lines[0].endswith("every run except delay: 2.5 V 0.2 pF (C)")
    assert lines[1].startswith("Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification")
    assert lines[2] == ("Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 1 of 5 runs, "
                        "worst 7 mA: toggle: C 2.5 V (120 MHz)")


def test_summary_names_the_command_the_missing_rivals_and_the_rerun():
    corner = Corner("typ", "tt", 2.5, 25)
    first = {"typ": {"bc_nand3_test": result()}, "_sessions": [{"corner": "typ", "runs": 5, "seconds": 1.0,
                                                                "peak_kb": 30000, "first_kb": 20000, "last_kb": 20000}]}
    second = {"typ": {"bc_nand3_test": result(rate=1.3e8)}, "_sessions": first["_sessions"]}
    text = sweepout.summary("nabix sweep nand3", ROOT, [dut()], ["bc_nand3_conv"], [corner], [first, second], [2.0, 2.5],
                            0.2, [first["_sessions"], second["_sessions"]])
    assert "Written by `nabix sweep nand3` at commit " in text
    assert "Not drawn yet, so not swept: bc_nand3_conv." in text
    assert "bc_nand3_test at typ, 2.5 V, rails: 120 MHz then 130 MHz" in text
    assert "| bc_nand3_test | 300 / 330 / 315 |" in text
