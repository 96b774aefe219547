import csv
import io
import re
import subprocess

import pytest

from nabix import ratings, sweep, sweepout
from nabix.locked import Corner
from conftest import ROOT

CARD = ratings.read_card("npn13G2", ROOT / "tests" / "fixtures" / "npn13g2_card.lib")
QUIET = {"vce": 0.5, "vbe": 0.5, "vbe_rev": 0.5, "vcb": 0.5, "ic": 1e-3}


def dut():
    found = sweep.Dut("bc_nand3_test", ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], "Y", ROOT, card=CARD)
    found.hbts = [sweep.Hbt("Q1", "xq1", "vdd", "xdut.x", "y", 2), sweep.Hbt("Q2", "xq2", "y", "xdut.nb2", "vss", 4)]
    return found


def row(kind, vdd, q1_vce, q1_ic=1e-3, pin="C", **more):
    figures = {"Q1": {**QUIET, "vce": q1_vce, "ic": q1_ic}, "Q2": dict(QUIET)}
    over = [("Q1", *item) for item in ratings.past(figures["Q1"], CARD, 2)]
    moved = {} if kind == "static current" else {"pin": pin, "side": " ".join(f"{p}=1" for p in "ABC" if p != pin)}
    return {"kind": kind, **moved, "vdd": vdd, "load_pf": 0.2, "hbt": figures, "over": over, **more}


def result(rate=1.2e8):
    delay = dict(tplh_ps=300.0, tphl_ps=330.0, tpd_ps=315.0, own_high=2.5, own_low=0.0, q2_crossed=True,
                 q2_nb2_v=0.01, q2_y_v=0.0, q2_saturated=False)
    faster = {**delay, "tpd_ps": 290.0}
    rows = [row("delay", 2.0, 2.0, **delay), row("delay", 2.5, 1.3, **delay),
            row("toggle", 2.5, 2.5, q1_ic=7e-3, freq_mhz=120.0, settles_rails=True),
            row("supply current", 2.5, 2.5, freq_mhz=50.0, current_ua=39.0),
            row("static current", 2.5, 2.5, current_ua=1e-4,
                states=[{"state": f"{k:03b}", "current_na": 0.1, "y": 2.5} for k in range(8)]),
            row("delay", 2.5, 1.3, pin="A", **faster), row("delay", 2.5, 1.3, pin="B", **faster)]
    toggle = {"rails": sweep.Toggle(rate_hz=rate), "own": sweep.Toggle(rate_hz=rate), "own_high": 2.5, "own_low": 0.0,
              "pin": "C", "side": "A=1 B=1"}
    return {"rows": rows, "points": {(2.5, 0.2): [rows[5], rows[6], rows[1]], (2.0, 0.2): [rows[0]]},
            "toggles": {2.5: toggle}, "supply": rows[3], "static": {2.5: rows[4]}}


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


def test_side_stands_after_the_pin_in_every_row_that_moves_an_input():
    table = list(csv.DictReader(io.StringIO(sweepout.csv_text(dut(), result()))))
    header = list(table[0])
    assert header[header.index("pin") + 1] == "side"
    sides = {(line["kind"], line["pin"]): line["side"] for line in table}
    assert sides[("delay", "C")] == "A=1 B=1" and sides[("delay", "A")] == "B=1 C=1"
    assert sides[("toggle", "C")] == sides[("supply current", "C")] == sides[("toggle rate", "C")] == "A=1 B=1"
    assert sides[("static current", "")] == "" and sides[("static state 000", "")] == ""


def test_out_of_rating_names_every_run_that_passes():
    lines = sweepout.out_of_rating(dut(), result())
    assert lines[0].startswith("Q1 vce past vce_max 1.6 V (npn13G2 model card) in 4 of 7 runs, worst 2.5 V")
    assert lines[0].endswith("every run except delay: 2.5 V 0.2 pF (all 3)")
    assert lines[1].startswith("Q1 vce past BVCEO 1.4 V (SG13G2 Process Specification")
    assert lines[2] == ("Q1 ic past valid Ic 6 mA (npn13G2 model card, valid range of 3 mA x Nx) in 1 of 7 runs, "
                        "worst 7 mA: toggle: C 2.5 V (120 MHz)")


def test_out_of_rating_names_the_side_where_an_input_runs_under_several():
    found = result()
    rows = found["rows"]
    again = {**rows[1], "side": "A=0 B=1", "hbt": rows[0]["hbt"], "over": rows[0]["over"]}
    rows.append(again)
    text = sweepout.points_text([rows[0], again], rows)
    assert text == "delay: 2 V 0.2 pF (C), 2.5 V 0.2 pF (C with A=0 B=1)"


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
    assert text.startswith("# NAND3 sweep\n")
    assert "| bc_nand3_test | 300 / 330 / 315, C with A=1 B=1 | 120 MHz; own swing 120 MHz (0.00 to 2.50 V); " \
           "C with A=1 B=1 | 39.0, C with A=1 B=1 |" in text
    assert "- bc_nand3_test at typ: A with B=1 C=1 (290 ps); B with A=1 C=1 (290 ps); C with A=1 B=1 (315 ps)." in text


def test_summary_is_titled_by_family_and_lists_each_side_slowest_first():
    corner = Corner("typ", "tt", 2.5, 25)
    found = result()
    rows = found["rows"]
    extra = [{**rows[1], "side": side, "tpd_ps": tpd} for side, tpd in (("A=0 B=1", 250.0), ("A=1 B=0", 340.0))]
    found["points"][(2.5, 0.2)] += extra
    sessions = [{"corner": "typ", "runs": 5, "seconds": 1.0, "peak_kb": 30000, "first_kb": 20000, "last_kb": 20000}]
    first = {"typ": {"bc_nand3_test": found}, "_sessions": sessions}
    text = sweepout.summary("nabix sweep aoi21", ROOT, [dut()], ["bc_aoi21_fcepd"], [corner], [first], [2.5], 0.2,
                            [sessions], "aoi21")
    assert text.startswith("# AOI21 sweep\n")
    assert "C with A=1 B=0 (340 ps), then A=1 B=1 (315 ps), A=0 B=1 (250 ps)." in text
    assert "Not drawn yet, so not swept: bc_aoi21_fcepd." in text
    assert "No rival swept has a Q2." not in text


def test_summary_of_rivals_without_q2_says_so():
    corner = Corner("typ", "tt", 2.5, 25)
    sessions = [{"corner": "typ", "runs": 5, "seconds": 1.0, "peak_kb": 30000, "first_kb": 20000, "last_kb": 20000}]
    static = dut()
    static.hbts = []
    found = result()
    for row in found["rows"]:
        row["hbt"], row["over"] = {}, []
        for key in ("q2_crossed", "q2_nb2_v", "q2_y_v", "q2_saturated"):
            row.pop(key, None)
    first = {"typ": {"bc_nand3_test": found}, "_sessions": sessions}
    text = sweepout.summary("nabix sweep aoi21", ROOT, [static], [], [corner], [first], [2.5], 0.2, [sessions], "aoi21")
    assert "## Q2 after each fall\n\nNo rival swept has a Q2.\n" in text


def test_summary_lands_by_family_and_by_whole():
    from pathlib import Path
    assert sweepout.summary_path("nand3", True) == Path("reports/sweep.md")
    assert sweepout.summary_path("aoi21", True) == Path("reports/sweep_aoi21.md")
    assert sweepout.summary_path("nand3", False) == Path("build/sweep/summary.md")
    assert sweepout.summary_path("aoi21", False) == Path("build/sweep/summary_aoi21.md")
    assert sweepout.summary_path("nor4", True) == Path("reports/sweep_nor4.md")
    assert sweepout.summary_path("oai21", False) == Path("build/sweep/summary_oai21.md")


# THE COMMIT THAT A SWEEP NAMES
@pytest.fixture
def repository(tmp_path):
    def git(*args):
        subprocess.run(["git", "-c", "user.name=nabix", "-c", "user.email=nabix@localhost", *args], cwd=tmp_path,
                       check=True, capture_output=True)

    for path in ("nabix/sweep.py", "reports/sweep.md"):
        (tmp_path / path).parent.mkdir(exist_ok=True)
        (tmp_path / path).write_text("first\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    return tmp_path


def test_a_clean_tree_names_its_commit(repository):
    assert re.fullmatch(r"[0-9a-f]{12}", sweepout.commit_of(repository))


def test_a_summary_written_by_the_sweep_before_leaves_the_tree_clean(repository):
    (repository / "reports" / "sweep.md").write_text("written by the nand3 sweep\n")
    assert re.fullmatch(r"[0-9a-f]{12}", sweepout.commit_of(repository))


def test_a_changed_source_is_named(repository):
    (repository / "nabix" / "sweep.py").write_text("changed\n")
    assert sweepout.commit_of(repository).endswith(", with uncommitted changes")


def test_a_folder_outside_git_has_no_commit(tmp_path):
    assert sweepout.commit_of(tmp_path) == "no git commit"
