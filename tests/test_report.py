import json
import re
import shutil
import subprocess
import sys

import pytest

from nabix import NabixError, UsageError, cellmodel, gen, library, ratings, report, spice, sweep, sweepout
from nabix.library import FAMILIES
from conftest import CASES, ROOT, nabix

CARD = ratings.read_card("npn13G2", ROOT / "tests" / "fixtures" / "npn13g2_card.lib")
RIVALS = FAMILIES["nand3"]
SUPPLIES = sorted({round(2.0 + 0.1 * k, 1) for k in range(14)} | {2.25, 2.75})

# RATES AND LEVELS OF THE MADE-UP SWEEP AT 2.5 V: (rails MHz, own MHz, own low, own high, mean delay ps)
FIGURES = {"hv_nand3_x1": (150, 150, 0.0, 2.5, 1380), "hv_nand3_x4": (480, 480, 0.0, 2.5, 420),
           "bc_nand3_conv": (None, 850, 0.58, 1.86, 190), "bc_nand3_qc": (None, 230, 0.24, 1.86, 400),
           "bc_nand3_fcepd": (760, 760, 0.0, 2.5, 380)}

# EACH SWEPT CORNER: ITS SCALE ON DELAY AND RATE, AND THE SUPPLIES OF ITS TOGGLE AND STATIC ROWS
SCALES = {"typ": 1.0, "slow": 0.7, "fast": 1.3}
TOGGLED = {"typ": (2.0, 2.5, 3.3), "slow": (2.0, 2.25, 2.5, 3.0, 3.3), "fast": (2.0, 2.5, 2.75, 3.3)}
FULL_SET = ["typ", "slow", "fast", "typ_3v3", "slow_3v3", "fast_3v3"]


def nand3_side(inputs, pin):
    """The side of PIN in a NAND3: every other input high."""
    return " ".join(f"{other}=1" for other in inputs if other != pin)


# A MADE-UP SWEEP, WRITTEN BY THE SWEEP'S OWN CSV WRITER
def dut_of(cell, root):
    found = sweep.Dut(cell, ["A", "B", "C", "Y", "VDD", "VSS"], ["A", "B", "C"], "Y", root, card=CARD)
    if cell.startswith("bc_"):
        found.hbts = [sweep.Hbt("Q1", "xq1", "vdd", "xdut.x", "y", 2), sweep.Hbt("Q2", "xq2", "y", "xdut.nb2", "vss", 4)]
    found.sources = sweep.sources_of(cell, root / "build" / "extracted" / f"{cell}.spice", root)
    return found


def made_up(cell, scale=1.0, figures=None, toggled=TOGGLED["typ"]):
    """A sweep whose delay and rates follow the supply and SCALE, and whose static current grows with the supply
    and falls with SCALE, so that a figure read at another supply or corner shows."""
    rails, own, low, high, tpd = (figures or FIGURES)[cell]
    peaks = {"vce": 2.6, "vbe": 0.9, "vbe_rev": 1.2, "vcb": 1.0, "ic": 5e-3}
    hbt = {"Q1": dict(peaks), "Q2": {**peaks, "vce": 1.5}} if cell.startswith("bc_") else {}
    over = [(name, *item) for name in hbt for item in ratings.past(hbt[name], CARD, 2 if name == "Q1" else 4)]

    def delay(pin, vdd, load):
        mean = tpd * scale * (1 + (pin == "C") * 0.1) * (load / 0.2) ** 0.5 * (2.5 / vdd)
        return {"kind": "delay", "pin": pin, "side": nand3_side("ABC", pin), "held": {o: 1 for o in "ABC" if o != pin},
                "vdd": vdd, "load_pf": load, "tplh_ps": mean * 1.1, "tphl_ps": mean * 0.9,
                "tpd_ps": mean, "own_high": high, "own_low": low, "cycle_charge_pc": 0.6, "hbt": hbt, "over": over}

    rows = [delay(pin, 2.5, load) for load in sweep.LOADS_PF for pin in "ABC"]
    rows += [delay(pin, vdd, 0.2) for vdd in SUPPLIES if vdd != 2.5 for pin in "ABC"]
    rows += [{"kind": "supply current", "pin": "C", "side": "A=1 B=1", "held": {"A": 1, "B": 1}, "vdd": 2.5,
              "load_pf": 0.2, "freq_mhz": 50.0, "current_ua": 30.0,
              "hbt": hbt, "over": over}]
    for vdd in toggled:
        leak = (vdd / 2.5) ** 2 / scale
        states = [{"state": f"{k:03b}", "current_na": (0.1 + k * 0.01) * leak, "y": vdd} for k in range(8)]
        rows.append({"kind": "static current", "vdd": vdd, "load_pf": 0.2, "current_ua": 1.7e-4 * leak,
                     "states": states, "hbt": hbt, "over": over})

    def toggle(rate, vdd):
        if rate is None:
            return sweep.Toggle(reason="misses at the lower bound 10 MHz")
        return sweep.Toggle(rate_hz=rate * 1e6 * scale * vdd / 2.5)

    # a full swing follows the supply, and a reduced one keeps its low level and stays 0.64 V below VDD
    toggles = {vdd: {"pin": "C", "side": "A=1 B=1", "rails": toggle(rails, vdd), "own": toggle(own, vdd),
                     "own_low": low, "own_high": vdd if high == 2.5 else round(vdd - 0.64, 6), "load_pf": 0.2}
               for vdd in toggled}
    return {"rows": rows, "toggles": toggles}


def current_build(root, cell):
    """A build record that gen.stale takes as current, with stand-in views and netlist."""
    build = root / "build"
    for path in (build / "gds" / f"{cell}.gds", build / "lef" / f"{cell}.lef", build / "extracted" / f"{cell}.spice"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"stand-in {path.name}\n")
    record = {"cell": cell, "tech": "tech/sg13g2_hv.py",
              "sources": gen.sources(cell, root, root / "tech" / "sg13g2_hv.py"),
              "views": {f"gds/{cell}.gds": gen.digest(build / "gds" / f"{cell}.gds"),
                        f"lef/{cell}.lef": gen.digest(build / "lef" / f"{cell}.lef")}}
    (build / "gds" / f"{cell}.sources.json").write_text(json.dumps(record))


def write_sweep(root, cell, corner, result, rerun=False):
    path = root / "build" / "sweep" / cell / f"{corner}{'.rerun' if rerun else ''}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sweepout.csv_text(dut_of(cell, root), result, "abc123def456"))
    return path


def sweep_corner(root, corner, rerun=False, cells=RIVALS):
    for cell in cells:
        write_sweep(root, cell, corner, made_up(cell, SCALES[corner], toggled=TOGGLED[corner]), rerun=rerun)


def made_up_study(root):
    for part in ("cells", "tech", "signoff", "lib", "lef"):
        shutil.copytree(ROOT / part, root / part)
    for cell in RIVALS:
        current_build(root, cell)
    for corner in ("typ", "slow"):
        sweep_corner(root, corner)
    return root


def full_set_liberty(root):
    """The Liberty of the four corners that the full set adds, copied from typ's."""
    for corner in FULL_SET[2:]:
        shutil.copy(root / "lib" / "nabix_hv_typ.lib", root / "lib" / f"nabix_hv_{corner}.lib")
    return root


@pytest.fixture
def study_root(tmp_path):
    return made_up_study(tmp_path)


@pytest.fixture(scope="module")
def gathered(tmp_path_factory):
    """The made-up study as read once, for the tests that only read it."""
    rivals, columns = report.gather("nand3", made_up_study(tmp_path_factory.mktemp("study")), log=lambda text: None)
    return with_receiver(rivals, columns), columns


def simulated():
    kit = {"cell": "sg13g2_nand3_1", "area_um2": 9.07,
           "pins": {p: {"capacitance_pf": 0.0024, "cell_rise_ps": 618.0, "cell_fall_ps": 1267.0, "when": []}
                    for p in "ABC"}}
    reference = {"cell": "sg13g2_nand3_1", "slowest": "C", "side": {"A": 1, "B": 1}, "side_text": "A=1 B=1",
                 "tplh_ps": 607.0, "tphl_ps": 1260.0, "tpd_ps": 933.5, "pins": {}, "runs": 3}
    return {"reference": reference, "kit_liberty": kit, "runs": 40}


def with_receiver(rivals, columns):
    """Stand-ins for the receiver and the settled currents: the receiver draws LEVEL * (VDD - LEVEL) uA."""
    for column in columns:
        points = {level: {"input_v": level, "current_ua": level * (column.vdd - level),
                          "y_v": column.vdd if level < column.vdd / 2 else 0.0}
                  for level in report.receiver_levels(rivals, column)}
        for rival in rivals:
            rival.receiver[column.name] = points
            if rival.cell in report.SETTLED_RIVALS:
                rival.settled[column.name] = {"states": {f"{k:03b}": 0.1 for k in range(8)}, "worst_na": 0.1,
                                              "worst_state": "000"}
    return rivals


def names(columns):
    return [c.name for c in columns]


# INPUTS
def test_current_sweep_is_read(gathered):
    rivals, columns = gathered
    assert names(columns) == ["typ", "slow"] and [r.cell for r in rivals] == RIVALS
    fcepd = rivals[-1].sweeps["typ"]
    assert fcepd.sources["commit"] == "abc123def456"
    assert fcepd.toggle(2.5)["rails"].rate_hz == pytest.approx(760e6)
    assert fcepd.delay(2.5, 0.2)["pin"] == "C"
    assert fcepd.worst_static(2.5)["worst_na"] == pytest.approx(0.17)
    # every run is past Q1's vce_max and none past Q2's
    items = {(rating, name): count for name, rows in fcepd.ratings.items() for _, rating, _, count in rows}
    assert items[("vce_max", "Q1")] == fcepd.runs and items[("vce_max", "Q2")] == 0


@pytest.mark.parametrize("corners, command", [(["typ", "slow"], "make sweep"), (["fast"], "make corners")])
@pytest.mark.parametrize("change", ["record", "netlist", "source"])
def test_sweep_of_other_views_is_refused(study_root, change, corners, command):
    cell = "bc_nand3_qc"
    if "fast" in corners:
        sweep_corner(full_set_liberty(study_root), "fast")
    if change == "record":
        path = study_root / "build" / "gds" / f"{cell}.sources.json"
        path.write_text(path.read_text() + "\n")
    elif change == "netlist":
        (study_root / "build" / "extracted" / f"{cell}.spice").write_text("another extraction\n")
    else:
        path = study_root / "cells" / cell / f"{cell}.cdl"
        path.write_text(path.read_text() + "* changed\n")
    with pytest.raises(NabixError) as caught:
        report.gather("nand3", study_root, log=lambda text: None, corner_names=corners)
    message = str(caught.value)
    assert message.startswith(f"{cell}: ") and message.endswith(f"; {command} sweeps the current views")


def test_missing_sweep_names_the_file_and_make_sweep(study_root):
    (study_root / "build" / "sweep" / "hv_nand3_x4" / "slow.csv").unlink()
    with pytest.raises(UsageError, match=r"hv_nand3_x4/slow\.csv: sweep not found; make sweep writes it"):
        report.gather("nand3", study_root, log=lambda text: None)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], r"fields, the header has"),
    (lambda text: re.sub(r"^(toggle rate,C,[^,]*,)2\.5,", r"\1two,", text, flags=re.M), r"vdd is 'two', not a number"),
    (lambda text: text.replace("own swing", "own sway"), r"toggle rate row with figure 'own sway'"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sources")), r"no sources row"),
    (lambda text: "", r"empty"),
])
def test_garbled_sweep_is_refused_naming_it(study_root, garble, message):
    path = study_root / "build" / "sweep" / "bc_nand3_fcepd" / "typ.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(NabixError, match=message):
        report.read_sweep(path, cellmodel.read_cell("bc_nand3_fcepd", study_root))


def test_sweep_without_the_toggle_supplies_is_refused(study_root):
    path = study_root / "build" / "sweep" / "hv_nand3_x1" / "typ.csv"
    kept = [line for line in path.read_text().splitlines() if not re.match(r"toggle rate,C,[^,]*,3\.3,", line)]
    path.write_text("\n".join(kept))
    with pytest.raises(NabixError, match=r"no toggle rate at 3.3 V; make sweep"):
        report.gather("nand3", study_root, log=lambda text: None)


@pytest.mark.parametrize("missing, message", [
    ("build/sweep/bc_nand3_qc/typ.csv", "sweep not found; make sweep writes it"),
    ("lib/nabix_hv_slow.lib", "Liberty not found; make views copies it from build/lib"),
    ("lef/bc_nand3_fcepd.lef", "LEF not found; make views copies it from build/lef"),
    ("cells/hv_nand3_x1/hv_nand3_x1.cdl", "schematic not found"),
])
def test_missing_input_exits_2_naming_it_and_writes_nothing(study_root, missing, message):
    (study_root / missing).unlink()
    with pytest.raises(UsageError) as caught:
        report.report("nand3", study_root, log=lambda text: None)
    assert caught.value.exit_code == 2
    assert f"{missing}: {message}" in str(caught.value)
    assert not (study_root / "reports").exists() and not (study_root / "build" / "report").exists()


def test_missing_kit_is_named_before_anything_runs(study_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(study_root / "nokit"))
    with pytest.raises(UsageError, match=r"nokit/ihp-sg13g2/libs\.ref/sg13g2_stdcell/spice/sg13g2_stdcell\.spice"):
        report.report("nand3", study_root, log=lambda text: None)
    assert not (study_root / "build" / "report").exists()


def test_report_on_a_fresh_clone_names_make_sweep_and_writes_nothing(project):
    for part in ("lib", "lef"):
        shutil.copytree(ROOT / part, project / part)
    done = nabix(project, "report")
    assert done.returncode == 2
    assert "sweep not found; make sweep writes it" in done.stderr
    assert not (project / "reports").exists() and not (project / "build" / "report").exists()


def test_unknown_family_is_refused(study_root):
    with pytest.raises(UsageError, match="nokit: not a family"):
        report.report("nokit", study_root, log=lambda text: None)


# CORNERS, EACH AT ITS OWN SUPPLY
def test_slow_column_is_read_at_its_own_supply(gathered):
    rivals, columns = gathered
    x4 = next(r for r in rivals if r.cell == "hv_nand3_x4")
    text = report.datasheet(x4, columns, simulated(), ["abc123def456"])
    assert "| figure | typ (2.5 V) | slow (2.25 V) | sg13g2_nand3_1 (1.2 V, typ) |" in text
    # slow's 2.25 V rows: input C at 420 ps * 0.7 * 1.1 * 2.5 / 2.25, where the 2.5 V rows give 323 ps
    assert "| mean delay (ps) | 462 | 359 | 934 |" in text
    # 480 MHz * 0.7 * 2.25 / 2.5, where 2.5 V gives 336 MHz
    assert "| toggle rate rail to rail | 480 MHz | 302.4 MHz | not run |" in text
    # 0.6 pC * 2.25 V / 2, and 0.17 nA * (2.25 / 2.5) ** 2 / 0.7, where 2.5 V gives 0.243 nA
    assert "| energy per transition (pJ) | 0.750 | 0.675 | not run |" in text
    assert "| worst static current, each state held 2 us (nA) | 0.17 | 0.197 | not run |" in text
    assert "| 111 | 0.17 | 0.197 |" in text
    # the fixed supplies stay and say so
    assert "| mean supply current at 50 MHz and 2.5 V (uA) | 30.0 | 30.0 | not run |" in text
    assert "| toggle rate rail to rail at 2.5 V | 480 MHz | 336 MHz |" in text
    assert "Mean delay of the slowest input at 2.5 V at every corner (ps)." in text

    study = report.study(rivals, columns, simulated(), ["abc123def456"], ROOT)
    assert ("### slow (2.25 V)\n\n- Ranking by rail-to-rail toggle rate at 2.25 V: 1. bc_nand3_fcepd (478.8 MHz), "
            "2. hv_nand3_x4 (302.4 MHz), 3. hv_nand3_x1 (94.5 MHz); not ranked") in study
    # conventional BiCMOS stops 0.64 V below the supply, so 1.61 V at 2.25 V
    assert "| input of hv_inv_x1 at 2.25 V | level (V) | VDD current | output (V) |" in study
    assert "| bc_nand3_conv own high | 1.61 | 1.03 uA | 0.00 |" in study
    assert "| VDD | 2.25 | 0 pA | 0.00 |" in study
    assert "- slow (2.25 V): 1. bc_nand3_conv (163 ps), 2. bc_nand3_fcepd (325 ps)" in study
    # the paper's point stays at 2.5 V: 190 and 380 ps * 0.7 * 1.1
    assert "- slow: conventional 146 ps, FC-EPD 293 ps" in study


def test_receiver_and_settled_currents_run_at_the_corner_own_supply_and_models(study_root, monkeypatch):
    calls = []

    def receiver(corner, vdd, levels, folder, root, log):
        calls.append(("hv_inv_x1", corner.process, corner.temp, vdd, levels))
        return [{"input_v": level, "current_ua": 0.0, "y_v": 0.0} for level in levels]

    def settled(cell, corner, vdd, folder, root, log):
        calls.append((cell, corner.process, corner.temp, vdd))
        return {"states": {}, "worst_na": 0.0, "worst_state": "000"}

    monkeypatch.setattr(report.reference, "reference_delays", lambda folder, family, log: simulated()["reference"])
    monkeypatch.setattr(report.reference, "kit_liberty", lambda family: simulated()["kit_liberty"])
    monkeypatch.setattr(report.reference, "receiver", receiver)
    monkeypatch.setattr(report.reference, "settled_current", settled)
    rivals, columns = report.gather("nand3", study_root, log=lambda text: None, corner_names=["slow"])
    report.simulate(rivals, columns, "nand3", study_root, log=lambda text: None)
    # both rails, then the own levels of conventional and QC BiCMOS at 2.25 V
    assert calls == [("hv_inv_x1", "ss", 125.0, 2.25, [0.0, 2.25, 0.58, 1.61, 0.24, 1.61]),
                     ("bc_nand3_conv", "ss", 125.0, 2.25), ("bc_nand3_qc", "ss", 125.0, 2.25)]


def test_typ_3v3_is_read_from_the_sweep_of_typ_at_3v3(study_root):
    full_set_liberty(study_root)
    rivals, columns = report.gather("nand3", study_root, log=lambda text: None, corner_names=["typ_3v3"])
    assert [(c.name, c.swept, c.vdd, str(c.liberty)) for c in columns] == [
        ("typ_3v3", "typ", 3.3, "lib/nabix_hv_typ_3v3.lib")]
    fcepd = rivals[-1]
    assert list(fcepd.sweeps) == ["typ"] and fcepd.sweeps["typ"].path.name == "typ.csv"
    text = report.datasheet(fcepd, columns, simulated(), ["abc123def456"])
    # typ's 3.3 V rows: 760 MHz * 3.3 / 2.5, and input C at 380 ps * 1.1 * 2.5 / 3.3
    assert "| figure | typ_3v3 (3.3 V) | sg13g2_nand3_1 (1.2 V, typ) |" in text
    assert "| toggle rate rail to rail | 1003 MHz | not run |" in text
    assert "| mean delay (ps) | 317 | 934 |" in text
    assert "| energy per transition (pJ) | 0.990 | not run |" in text


@pytest.mark.parametrize("chosen, folder", [
    (["slow", "typ"], "reports"),
    (list(reversed(FULL_SET)), "reports/corners"),
    (["typ", "fast"], "build/report/corners"),
    (["typ"], "build/report/corners"),
])
def test_report_folder_follows_the_corner_set(study_root, monkeypatch, chosen, folder):
    full_set_liberty(study_root)
    sweep_corner(study_root, "fast")

    def stand_in(rivals, columns, family, root, log):
        with_receiver(rivals, columns)
        return {**simulated(), "seconds": 0.0}

    monkeypatch.setattr(report, "simulate", stand_in)
    monkeypatch.setattr(report, "pages", lambda *args: [])
    written = report.report("nand3", study_root, log=lambda text: None, corner_names=chosen)
    assert written == [study_root / folder / "datasheets" / f"{cell}.md" for cell in RIVALS] + [
        study_root / folder / "study.md"]
    assert all(path.is_file() for path in written)
    reports = study_root / "reports"
    assert sorted(p.relative_to(study_root).as_posix() for p in study_root.glob("reports/**/*.md")) == sorted(
        p.relative_to(study_root).as_posix() for p in written if reports in p.parents)
    # the columns follow the locked files' order, whatever the order given
    headings = re.findall(r"^### (\S+) \(", (study_root / folder / "study.md").read_text(), re.M)
    assert headings[:len(chosen)] == [c for c in FULL_SET if c in chosen]


@pytest.mark.parametrize("chosen, message", [
    (["typ", "tt"], r"unknown corner tt \(known: typ, slow, fast, typ_3v3, slow_3v3, fast_3v3\)"),
    (["typ", "typ"], r"corner typ given twice"),
    ([], r"no corner given"),
])
def test_unknown_corner_exits_2_before_anything_runs(study_root, chosen, message):
    with pytest.raises(UsageError, match=message) as caught:
        report.report("nand3", study_root, log=lambda text: None, corner_names=chosen)
    assert caught.value.exit_code == 2
    assert not (study_root / "reports").exists() and not (study_root / "build" / "report").exists()


def test_unknown_corner_exits_2_through_the_command_line(project):
    done = nabix(project, "report", "--corners", "typ,tt")
    assert done.returncode == 2
    assert "unknown corner tt (known: typ, slow, fast, typ_3v3, slow_3v3, fast_3v3)" in done.stderr


@pytest.mark.parametrize("corner, swept, command", [
    ("fast", "fast", "make corners"), ("fast_3v3", "fast", "make corners"), ("slow", "slow", "make sweep"),
    ("slow_3v3", "slow", "make sweep"),
])
def test_missing_sweep_names_the_command_that_makes_it(study_root, corner, swept, command):
    full_set_liberty(study_root)
    if swept == "fast":
        sweep_corner(study_root, "fast")
    (study_root / "build" / "sweep" / "hv_nand3_x4" / f"{swept}.csv").unlink()
    with pytest.raises(UsageError, match=rf"hv_nand3_x4/{swept}\.csv: sweep not found; {command} writes it"):
        report.gather("nand3", study_root, log=lambda text: None, corner_names=["typ", corner])


@pytest.mark.parametrize("corner, vdd, kind, message, command", [
    ("slow", "2.25", "toggle rate", "no toggle rate at 2.25 V", "make sweep"),
    ("slow", "2.25", "static", "no static current at 2.25 V", "make sweep"),
    ("slow", "2.25", "delay", "no delay point at 2.25 V and 0.2 pF", "make sweep"),
    ("slow_3v3", "3", "toggle rate", "no toggle rate at 3 V", "make sweep"),
    ("fast", "2.75", "static", "no static current at 2.75 V", "make corners"),
])
def test_sweep_without_the_corner_own_supply_is_refused_naming_it(study_root, corner, vdd, kind, message, command):
    full_set_liberty(study_root)
    swept = corner.removesuffix("_3v3")
    if swept == "fast":
        sweep_corner(study_root, "fast")
    path = study_root / "build" / "sweep" / "bc_nand3_qc" / f"{swept}.csv"
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not (line.startswith(kind) and line.split(",")[3] == vdd)]
    assert len(kept) < len(lines)
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(NabixError, match=rf"bc_nand3_qc/{swept}\.csv: {message}; {command} writes it"):
        report.gather("nand3", study_root, log=lambda text: None, corner_names=[corner])


@pytest.mark.parametrize("corner, how", [("slow", "make sweep"), ("fast", "nabix sweep nand3 --corners fast --repeat")])
@pytest.mark.parametrize("having", [RIVALS[0], RIVALS[-1]])
def test_rerun_of_one_rival_alone_is_refused_in_either_order(study_root, having, corner, how):
    if corner == "fast":
        sweep_corner(full_set_liberty(study_root), "fast")
    sweep_corner(study_root, corner, rerun=True, cells=[having])
    lacking = next(cell for cell in RIVALS if cell != having)
    with pytest.raises(NabixError, match=rf"^{lacking}: no rerun at {corner}, where {having} has one; {how} reruns "
                                         r"every rival there$"):
        report.gather("nand3", study_root, log=lambda text: None, corner_names=["typ", corner])


def test_corner_swept_once_is_named_beside_the_rerun(study_root):
    full_set_liberty(study_root)
    sweep_corner(study_root, "fast")
    for corner in ("typ", "slow"):
        sweep_corner(study_root, corner, rerun=True)
    rivals, columns = report.gather("nand3", study_root, log=lambda text: None, corner_names=["typ", "slow", "fast"])
    text = report.study(with_receiver(rivals, columns), columns, simulated(), ["abc123def456"], study_root)
    assert "gave both rankings and every toggle figure again at typ and slow." in text
    assert "The sweep at fast was not rerun, so no rerun is compared there (`make corners` sweeps fast once)." in text
    assert "(`make sweep` and `make corners`)" in text


# CDL AND LEF
def test_devices_are_read_from_the_cdl():
    devices = {d["name"]: d for d in spice.read_devices(ROOT / "cells" / "bc_nand3_fcepd" / "bc_nand3_fcepd.cdl",
                                                            "bc_nand3_fcepd")}
    assert devices["XQ2"]["nx"] == 2 and devices["XQ1"]["nx"] == 2
    assert devices["MF2P"]["w_um"] == pytest.approx(12.0) and devices["MF2P"]["ng"] == 8
    assert devices["MN2"]["l_um"] == pytest.approx(0.45) and devices["MN2"]["nets"] == ["NB2", "X", "VSS", "VSS"]
    assert len(devices) == 16


def test_garbled_cdl_names_its_line():
    with pytest.raises(NabixError, match=r"garbled\.cdl:4: cannot read device MN0"):
        spice.read_devices(CASES / "report" / "garbled.cdl", "hv_nand3_x1")
    with pytest.raises(UsageError, match="schematic not found"):
        spice.read_devices(CASES / "report" / "absent.cdl", "hv_nand3_x1")
    with pytest.raises(NabixError, match="no subcircuit hv_inv_x1"):
        spice.read_devices(CASES / "report" / "garbled.cdl", "hv_inv_x1")


def test_area_is_the_lef_size():
    assert report.lef_size(ROOT / "lef" / "hv_nand3_x4.lef", "hv_nand3_x4") == (13.44, 5.04)
    with pytest.raises(NabixError, match="no SIZE of MACRO hv_nand3_x9"):
        report.lef_size(ROOT / "lef" / "hv_nand3_x4.lef", "hv_nand3_x9")


# THE STUDY'S TEXT
def test_study_answers_rail_to_rail_first_and_lists_the_reduced_swings(gathered):
    rivals, columns = gathered
    text = report.study(rivals, columns, simulated(), ["abc123def456"], ROOT)
    assert ("- Ranking by rail-to-rail toggle rate at 2.5 V: 1. bc_nand3_fcepd (760 MHz), 2. hv_nand3_x4 (480 MHz), "
            "3. hv_nand3_x1 (150 MHz); not ranked, because Y stops short of a rail or has no rate: bc_nand3_conv (Y swings from 0.58 to 1.86 V), "
            "bc_nand3_qc (Y swings from 0.24 to 1.86 V).") in text
    assert "- By toggle rate at own swing at 2.5 V: 1. bc_nand3_conv (850 MHz, 0.58 to 1.86 V)" in text
    # 0.58 V into the receiver at 2.5 V, so 0.58 * 1.92 uA
    assert "| bc_nand3_conv own low | 0.58 | 1.11 uA | 2.50 |" in text
    assert text.index("## The answer") < text.index("## Toggle rate at own swing") < text.index("## Mean delay")
    assert "Generated by `nabix report` from the sweep of commit abc123def456" in text
    assert "The sweep was not rerun" in text
    assert ("- The AOI21, OAI21 and NOR4 pairs, each of which has a study of its own (`nabix report aoi21`, "
            "`nabix report oai21` and `nabix report nor4`).") in text


def test_rerun_that_differs_is_named(study_root):
    for cell in RIVALS:
        for corner in ("typ", "slow"):
            scale = SCALES[corner] * (1.1 if cell == "hv_nand3_x4" else 1.0)
            write_sweep(study_root, cell, corner, made_up(cell, scale, toggled=TOGGLED[corner]), rerun=True)
    rivals, columns = report.gather("nand3", study_root, log=lambda text: None)
    text = report.study(with_receiver(rivals, columns), columns, simulated(), ["abc123def456"], study_root)
    assert "hv_nand3_x4 at typ, 2.5 V, rails: 480 MHz then 528 MHz" in text


def test_paper_comparison_gives_the_sense_of_the_difference(gathered):
    rivals, columns = gathered
    text = report.study(rivals, columns, simulated(), ["abc123def456"], ROOT)
    # FC-EPD's 380 ps (slowest input, C, 10% above the mean) against conventional's 190 ps: twice, not 35% less
    assert "- typ: conventional 209 ps, FC-EPD 418 ps, so FC-EPD's delay is 100% above conventional's." in text


@pytest.mark.parametrize("order", [RIVALS, list(reversed(RIVALS))])
def test_delay_ranking_puts_the_fastest_first_in_either_order(gathered, order):
    rivals, columns = gathered
    by_cell = {r.cell: r for r in rivals}
    ranked = report.delay_ranking([by_cell[c] for c in order], columns[0])
    assert [cell for _, cell, _ in ranked] == ["bc_nand3_conv", "bc_nand3_fcepd", "bc_nand3_qc", "hv_nand3_x4",
                                                "hv_nand3_x1"]


def test_datasheet_sets_the_kit_cell_beside_each_corner(gathered):
    rivals, columns = gathered
    text = report.datasheet(rivals[2], columns, simulated(), ["abc123def456"])
    assert "| figure | typ (2.5 V) | slow (2.25 V) | sg13g2_nand3_1 (1.2 V, typ) |" in text
    assert "| toggle rate rail to rail at 2.5 V | none (Y swings from 0.58 to 1.86 V) |" in text
    assert "| area (um2) | 372.56 | 372.56 | 9.07 |" in text
    assert "no wiring parasitics" in text
    assert "| XQ2 | npn13G2 | Y NB2 VSS VSS | | | | 2 |" in text
    assert "settled at typ, 2.5 V (nA)" in text
    assert "| other inputs of the slowest input | A=1 B=1 | A=1 B=1 | A=1 B=1 |" in text


# THE SIDE COLUMN
@pytest.mark.parametrize("side, message", [
    ("B=2 C=1", r"side 'B=2 C=1' is not a list of INPUT=0 or INPUT=1"),
    ("B=1 B=1", r"side 'B=1 B=1' is not a list"),
    ("B=1,C=1", r"\d+ fields, the header has \d+"),
    ("B=1", r"A does not move Y alone with B=1"),
    ("B=0 C=1", r"A does not move Y alone with B=0 C=1"),
    ("A=1 B=1", r"A does not move Y alone with A=1 B=1"),
    ("", r"A does not move Y alone with no side"),
])
def test_garbled_side_is_refused_naming_the_line(study_root, side, message):
    path = study_root / "build" / "sweep" / "bc_nand3_fcepd" / "typ.csv"
    text = path.read_text()
    garbled = text.replace("delay,A,B=1 C=1,2.5,0.2,", f"delay,A,{side},2.5,0.2,", 1)
    assert garbled != text
    line = garbled.splitlines().index(next(l for l in garbled.splitlines() if l.startswith(f"delay,A,{side},2.5,0.2,")))
    path.write_text(garbled)
    with pytest.raises(NabixError, match=rf"typ\.csv:{line + 1}: {message}"):
        report.read_sweep(path, cellmodel.read_cell("bc_nand3_fcepd", study_root))


def test_sweep_without_the_side_column_is_refused_naming_it(study_root):
    path = study_root / "build" / "sweep" / "hv_nand3_x4" / "typ.csv"
    rows = [line.split(",") for line in path.read_text().splitlines()]
    column = rows[0].index("side")
    path.write_text("\n".join(",".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(NabixError, match=r"hv_nand3_x4/typ\.csv:1: no column side; not a sweep of this nabix"):
        report.gather("nand3", study_root, log=lambda text: None)


def test_static_current_with_a_side_is_refused(study_root):
    path = study_root / "build" / "sweep" / "hv_nand3_x1" / "typ.csv"
    path.write_text(path.read_text().replace("static current,,,2.5,", "static current,,A=1,2.5,", 1))
    with pytest.raises(NabixError, match=r"static current row with side 'A=1'"):
        report.read_sweep(path, cellmodel.read_cell("hv_nand3_x1", study_root))


def test_second_delay_row_of_one_side_is_refused(study_root):
    path = study_root / "build" / "sweep" / "hv_nand3_x1" / "typ.csv"
    lines = path.read_text().splitlines()
    first = next(line for line in lines if line.startswith("delay,A,B=1 C=1,2.5,0.2,"))
    path.write_text("\n".join(lines + [first]) + "\n")
    with pytest.raises(NabixError, match=r"a second delay row of A with B=1 C=1 at 2.5 V and 0.2 pF"):
        report.read_sweep(path, cellmodel.read_cell("hv_nand3_x1", study_root))


# THE AOI21 PAIR FROM WRITTEN SWEEPS
PAIR = ["hv_aoi21_x2", "bc_aoi21_fcepd"]


def without_cell(text, cell):
    """A Liberty text without the group of CELL, where it has one."""
    start = text.find(f"  cell ({cell})")
    if start < 0:
        return text
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:start] + text[index + 1:].lstrip(" ").removeprefix("\n")
    raise AssertionError(f"the group of {cell} is not closed")


def pair_case(family, root):
    """The pair of FAMILY in ROOT: each cell's written sweep at both corners, given the digests of the current build,
    and any model, CDL, LEF or Liberty group that the case folder holds in place of the committed one."""
    case = CASES / f"report_{family}"
    for part in ("cells", "tech", "signoff", "lib", "lef"):
        shutil.copytree(ROOT / part, root / part)
    for cell in report.PAIRS[family]:
        folder = root / "cells" / cell
        folder.mkdir(exist_ok=True)
        for suffix in ("v", "cdl"):
            if (case / f"{cell}.{suffix}").is_file():
                shutil.copy(case / f"{cell}.{suffix}", folder / f"{cell}.{suffix}")
        if (case / f"{cell}.lef").is_file():
            shutil.copy(case / f"{cell}.lef", root / "lef" / f"{cell}.lef")
        if (case / f"{cell}.lib").is_file():
            for corner in ("typ", "slow"):
                path = root / "lib" / f"nabix_hv_{corner}.lib"
                text = without_cell(path.read_text(), cell)
                first = text.index("  cell (")
                path.write_text(text[:first] + (case / f"{cell}.lib").read_text() + text[first:])
        current_build(root, cell)
        digests = sweep.sources_of(cell, root / "build" / "extracted" / f"{cell}.spice", root)
        for corner in ("typ", "slow"):
            text = (case / cell / f"{corner}.csv").read_text()
            text = text.replace("RECORD_SHA256", digests["record_sha256"]).replace("NETLIST_SHA256",
                                                                                   digests["netlist_sha256"])
            path = root / "build" / "sweep" / cell / f"{corner}.csv"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return root


@pytest.fixture
def pair_root(tmp_path):
    return pair_case("aoi21", tmp_path)


def kit_simulated():
    kit = {"cell": "sg13g2_a21oi_1", "area_um2": 9.072,
           "pins": {"A1": {"capacitance_pf": 0.0026, "cell_rise_ps": 1221.0, "cell_fall_ps": 887.0, "when": []},
                    "A2": {"capacitance_pf": 0.0028, "cell_rise_ps": 1232.0, "cell_fall_ps": 887.0, "when": []},
                    "B1": {"capacitance_pf": 0.0025, "cell_rise_ps": 1225.0, "cell_fall_ps": 503.0, "when": []}}}
    reference = {"cell": "sg13g2_a21oi_1", "slowest": "A2", "side": {"A1": 1, "B1": 0}, "side_text": "A1=1 B1=0",
                 "tplh_ps": 1222.0, "tphl_ps": 879.0, "tpd_ps": 1050.5, "pins": {}, "runs": 5}
    return {"reference": reference, "kit_liberty": kit, "runs": 5}


def test_aoi21_pair_is_read_from_the_written_sweeps(pair_root):
    rivals, columns = report.gather("aoi21", pair_root, log=lambda text: None)
    assert [r.cell for r in rivals] == PAIR and names(columns) == ["typ", "slow"]
    gate = rivals[1].sweeps["typ"].delay(2.5, 0.2)
    assert (gate["pin"], gate["side_text"]) == ("B", "A1=1 A2=0")
    # at every other point each input keeps its slowest side alone
    assert [(r["pin"], r["side_text"]) for r in rivals[0].sweeps["slow"].delays if r["vdd"] == 3.3] == [
        ("A1", "A2=1 B=0"), ("A2", "A1=1 B=0"), ("B", "A1=1 A2=0")]


def test_aoi21_study_sets_the_gate_beside_the_cmos_cell(pair_root):
    rivals, columns = report.gather("aoi21", pair_root, log=lambda text: None)
    text = report.pair_study("aoi21", rivals, columns, kit_simulated(), pair_root)
    typ = text[text.index("## typ"):text.index("## slow")]
    slow = text[text.index("## slow"):text.index("## Definitions")]
    run = "`make sweep` on abc123def456, typ"

    # hand calculation at typ: B with A1=1 A2=0 is the slowest input of both; 310/640, 130/240, 220/440 ps
    assert (f"| slowest input | B (A1=1 A2=0) | B (A1=1 A2=0) |  | A2 (A1=1 B1=0) | {run}; "
            "`nabix report`, kit netlist at 1.2 V |") in typ
    assert f"| tpLH (ps) | 640 | 310 | 0.484 | 1222 | {run}; `nabix report`, kit netlist at 1.2 V |" in typ
    assert f"| tpHL (ps) | 240 | 130 | 0.542 | 879 |" in typ
    assert f"| mean delay (ps) | 440 | 220 | 0.5 | 1050 |" in typ
    # 800 MHz against 400 MHz; 1.6 and 0.5 pC times 2.5 V, halved; 60 against 20 uA; 0.08 against 0.1 nA
    assert f"| toggle rate rail to rail at 2.5 V | 400 MHz | 800 MHz | 2 | not run | {run} |" in typ
    assert "| energy per transition (pJ) | 0.625 | 2.000 | 3.2 | not run |" in typ
    assert "| supply current at 50 MHz and 2.5 V (uA) | 20.0 | 60.0 | 3 | not run |" in typ
    assert "| static current, worst state held 2 us (nA) | 0.1 | 0.08 | 0.8 | not run |" in typ
    # 24.00 x 13.86 um over 6.72 x 5.04 um, and 0.018 pF over hv_aoi21_x2's 0.0124 pF in the committed Liberty
    assert ("| area (um2) | 33.87 | 332.64 | 9.82 | 9.07 | lef/hv_aoi21_x2.lef; lef/bc_aoi21_fcepd.lef; "
            "kit typ Liberty |") in typ
    capacitance = report.pin_capacitance(report.read_liberty(pair_root / "lib" / "nabix_hv_typ.lib"), "typ",
                                         "hv_aoi21_x2", ["A1", "A2", "B"])
    assert max(capacitance.values()) == pytest.approx(0.0124, abs=5e-5)
    assert (f"| largest input capacitance (pF) | {max(capacitance.values()):.4f} | 0.0180 | "
            f"{0.018 / max(capacitance.values()):.3g} | 0.0028 | lib/nabix_hv_typ.lib; kit typ Liberty |") in typ

    # slow at its own 2.25 V: 1.5 times the delays, 0.8 times the rates and charge and 1.25 times the static current
    # of the case's 2.5 V rows (1.4 times the delays and 0.75 times the rates of typ) for both, so the ratios hold;
    # the sweep's 2.0, 2.5 and 3.3 V stand beside them, and there is no kit column
    assert "| tpLH (ps) | 1344 | 651 | 0.484 | `make sweep` on abc123def456, slow |" in slow
    assert "| toggle rate rail to rail at 2.25 V | 240 MHz | 480 MHz | 2 |" in slow
    assert "| toggle rate rail to rail at 3.3 V | 375 MHz | 825 MHz | 2.2 |" in slow
    assert "| energy per transition (pJ) | 0.450 | 1.440 | 3.2 |" in slow
    assert "| static current, worst state held 2 us (nA) | 0.125 | 0.1 | 0.8 |" in slow
    assert "sg13g2_a21oi_1" not in slow
    assert "- slow, 2.25 V: bc_aoi21_fcepd toggles rail to rail at 480 MHz against 240 MHz (2 times)" in text
    assert ("- typ, 2.5 V: bc_aoi21_fcepd toggles rail to rail at 800 MHz against 400 MHz (2 times), with a mean "
            "delay of 220 ps against 440 ps (0.5 times). It takes 9.82 times the area, 3.2 times the energy") in text
    assert text.startswith("# AOI21 study\n\nGenerated by `nabix report aoi21`")
    assert "Beside the paper" not in text


def test_aoi21_datasheet_names_the_slowest_input_and_side(pair_root):
    rivals, columns = report.gather("aoi21", pair_root, log=lambda text: None)
    text = report.datasheet(rivals[1], columns, kit_simulated(), ["abc123def456"])
    assert "| figure | typ (2.5 V) | slow (2.25 V) | sg13g2_a21oi_1 (1.2 V, typ) |" in text
    assert "| slowest input | B | B | A2 |" in text
    assert "| other inputs of the slowest input | A1=1 A2=0 | A1=1 A2=0 | A1=1 B1=0 |" in text
    assert "| B | A1=0 A2=0 | 250 / 110 / 180 | 350 / 154 / 252 |" in text
    assert "which gives 1232 ps (tpLH) and 887 ps (tpHL) for input A2 at 0.2 pF" in text
    assert "Each input state from 000 to 111 (A1 A2 B)" in text
    assert "| XQ2 | npn13G2 | Y NB2 VSS VSS | | | | 2 |" in text


def test_ratio_has_none_where_a_figure_is_missing():
    assert report.ratio(310.0, 640.0) == pytest.approx(0.484375)
    assert report.ratio(None, 640.0) is None and report.ratio(310.0, None) is None and report.ratio(1.0, 0.0) is None
    assert report.rate_of({"rails": sweep.Toggle(rate_hz=3e9, greater=True)}) is None
    assert report.rate_of({"rails": sweep.Toggle(reason="misses at the lower bound")}) is None
    assert report.rate_of({"rails": sweep.Toggle(rate_hz=8e8)}) == pytest.approx(800)


def test_aoi21_report_writes_its_own_study_beside_the_kit_a21oi(pair_root):
    # The report runs in a process of its own, because matplotlib would stay in this one's memory, and the
    # sweep's memory test reads an ngspice peak that starts from the memory of the process that started it.
    script = ("from nabix import report\n"
              "for path in report.report('aoi21', '.', log=lambda text: None): print(path)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=pair_root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = sorted(done.stdout.split())
    assert names == ["build/report/bc_aoi21_fcepd.pdf", "build/report/hv_aoi21_x2.pdf",
                     "reports/datasheets/bc_aoi21_fcepd.md", "reports/datasheets/hv_aoi21_x2.md",
                     "reports/study_aoi21.md"]
    text = (pair_root / "reports" / "study_aoi21.md").read_text()
    # the kit's A2 with A1 high and B1 low, about 1050 ps at 1.2 V (1232 and 887 ps in the kit's Liberty)
    kit = re.search(r"\| mean delay \(ps\) \| 440 \| 220 \| 0.5 \| (\d+) \|", text)
    assert kit and 900 < int(kit.group(1)) < 1200
    assert "| slowest input | B (A1=1 A2=0) | B (A1=1 A2=0) |  | A2 (A1=1 B1=0) |" in text
    assert "The report ran 5 ngspice analyses" in text


def test_pair_without_its_gate_is_refused_before_anything_runs(pair_root):
    shutil.rmtree(pair_root / "cells" / "bc_aoi21_fcepd")
    with pytest.raises(UsageError, match="bc_aoi21_fcepd: not drawn, and the aoi21 study sets hv_aoi21_x2 beside "
                                         "bc_aoi21_fcepd") as caught:
        report.report("aoi21", pair_root, log=lambda text: None)
    assert caught.value.exit_code == 2
    assert not (pair_root / "reports").exists() and not (pair_root / "build" / "report").exists()


# THE OAI21 AND NOR4 PAIRS FROM WRITTEN SWEEPS
KIT_RUN = "`nabix report`, kit netlist at 1.2 V"


def kit_stand_in(family):
    """Stand-in figures of the family's kit cell, near those of the reference bench, so that the study's text can
    be read without ngspice."""
    if family == "oai21":
        pins = {"A1": (0.00337, 1459.0, 897.0), "A2": (0.00334, 1455.0, 886.0), "B1": (0.00321, 727.0, 881.0)}
        slowest, side, delays = "A1", {"A2": 0, "B1": 1}, (1457.0, 885.0, 1171.0)
        cell, area, runs = "sg13g2_o21ai_1", 9.072, 5
    else:
        pins = {"A": (0.00299, 2475.0, 514.0), "B": (0.00300, 2471.0, 513.0), "C": (0.00297, 2457.0, 509.0),
                "D": (0.00283, 2434.0, 505.0)}
        slowest, side, delays = "A", {"B": 0, "C": 0, "D": 0}, (2475.0, 497.0, 1486.0)
        cell, area, runs = "sg13g2_nor4_1", 10.8864, 4
    kit = {"cell": cell, "area_um2": area,
           "pins": {pin: {"capacitance_pf": c, "cell_rise_ps": rise, "cell_fall_ps": fall, "when": []}
                    for pin, (c, rise, fall) in pins.items()}}
    reference = {"cell": cell, "slowest": slowest, "side": side,
                 "side_text": " ".join(f"{pin}={bit}" for pin, bit in side.items()),
                 **dict(zip(("tplh_ps", "tphl_ps", "tpd_ps"), delays)), "pins": {}, "runs": runs}
    return {"reference": reference, "kit_liberty": kit, "runs": runs}


@pytest.fixture(params=["oai21", "nor4"])
def new_pair(request, tmp_path):
    return request.param, pair_case(request.param, tmp_path)


def study_tables(text):
    return text[text.index("## typ"):text.index("## slow")], text[text.index("## slow"):text.index("## Definitions")]


def test_oai21_and_nor4_pairs_are_read_with_the_slowest_side_of_each(new_pair):
    family, root = new_pair
    rivals, columns = report.gather(family, root, log=lambda text: None)
    assert [r.cell for r in rivals] == list(report.PAIRS[family]) and names(columns) == ["typ", "slow"]
    slowest = {r.cell: (r.sweeps[c].delay(2.5, 0.2)["pin"], r.sweeps[c].delay(2.5, 0.2)["side_text"])
               for r in rivals for c in ("typ", "slow")}
    if family == "oai21":
        assert slowest == {"hv_oai21_x2": ("A2", "A1=0 B=1"), "bc_oai21_fcepd": ("B", "A1=1 A2=0")}
        assert [(r["pin"], r["side_text"]) for r in rivals[1].sweeps["typ"].delays if r["vdd"] == 3.3] == [
            ("A1", "A2=0 B=1"), ("A2", "A1=0 B=1"), ("B", "A1=1 A2=0")]
    else:
        assert slowest == {"hv_nor4_x2": ("A", "B=0 C=0 D=0"), "bc_nor4_fcepd": ("D", "A=0 B=0 C=0")}
        assert len(rivals[0].sweeps["slow"].worst_static(2.5)["states"]) == 16


def test_oai21_study_sets_the_gate_beside_the_cmos_cell(tmp_path):
    root = pair_case("oai21", tmp_path)
    rivals, columns = report.gather("oai21", root, log=lambda text: None)
    text = report.pair_study("oai21", rivals, columns, kit_stand_in("oai21"), root)
    typ, slow = study_tables(text)
    run = "`make sweep` on abc123def456, typ"

    # hand calculation at typ: A2 with A1=0 B=1 is the CMOS cell's slowest input, 1000/320/660 ps, and B with
    # A1=1 A2=0 the gate's, 340/200/270 ps
    assert f"| slowest input | A2 (A1=0 B=1) | B (A1=1 A2=0) |  | A1 (A2=0 B1=1) | {run}; {KIT_RUN} |" in typ
    assert f"| tpLH (ps) | 1000 | 340 | 0.34 | 1457 | {run}; {KIT_RUN} |" in typ
    assert "| tpHL (ps) | 320 | 200 | 0.625 | 885 |" in typ
    assert "| mean delay (ps) | 660 | 270 | 0.409 | 1171 |" in typ
    # 800 against 140 MHz; 1.6 and 0.5 pC times 2.5 V, halved; 60 against 20 uA; 0.08 against 0.1 nA
    assert f"| toggle rate rail to rail at 2.5 V | 140 MHz | 800 MHz | 5.71 | not run | {run} |" in typ
    assert "| energy per transition (pJ) | 0.625 | 2.000 | 3.2 | not run |" in typ
    assert "| supply current at 50 MHz and 2.5 V (uA) | 20.0 | 60.0 | 3 | not run |" in typ
    assert "| static current, worst state held 2 us (nA) | 0.1 | 0.08 | 0.8 | not run |" in typ
    # 27.84 x 13.86 um over 6.72 x 5.04 um; 0.015 over 0.0062 pF, from the case's Liberty groups
    assert ("| area (um2) | 33.87 | 385.86 | 11.4 | 9.07 | lef/hv_oai21_x2.lef; lef/bc_oai21_fcepd.lef; "
            "kit typ Liberty |") in typ
    assert "| largest input capacitance (pF) | 0.0062 | 0.0150 | 2.42 | 0.0034 | lib/nabix_hv_typ.lib; kit typ" in typ

    # slow at its own 2.25 V: 1.5 times the delays of the case's 2.5 V rows (1.4 times typ's), so the ratios hold
    assert "| tpLH (ps) | 2100 | 714 | 0.34 | `make sweep` on abc123def456, slow |" in slow
    assert "| toggle rate rail to rail at 3.3 V | 135 MHz | 825 MHz | 6.11 |" in slow
    assert "sg13g2_o21ai_1" not in slow
    assert text.startswith("# OAI21 study\n\nGenerated by `nabix report oai21` from the sweeps of hv_oai21_x2 and "
                           "bc_oai21_fcepd")
    assert "- typ, 2.5 V: bc_oai21_fcepd toggles rail to rail at 800 MHz against 140 MHz (5.71 times)" in text


def test_nor4_study_sets_the_gate_beside_the_cmos_cell(tmp_path):
    root = pair_case("nor4", tmp_path)
    rivals, columns = report.gather("nor4", root, log=lambda text: None)
    text = report.pair_study("nor4", rivals, columns, kit_stand_in("nor4"), root)
    typ, slow = study_tables(text)
    run = "`make sweep` on abc123def456, typ"

    # hand calculation at typ: A is the CMOS cell's slowest input, 2000/300/1150 ps, and D the gate's, 440/180/310 ps
    assert (f"| slowest input | A (B=0 C=0 D=0) | D (A=0 B=0 C=0) |  | A (B=0 C=0 D=0) | {run}; {KIT_RUN} |"
            in typ)
    assert "| tpLH (ps) | 2000 | 440 | 0.22 | 2475 |" in typ
    assert "| tpHL (ps) | 300 | 180 | 0.6 | 497 |" in typ
    assert "| mean delay (ps) | 1150 | 310 | 0.27 | 1486 |" in typ
    # 700 against 65 MHz; 1.8 and 0.56 pC times 2.5 V, halved; 64 against 18 uA; 0.12 against 0.2 nA
    assert f"| toggle rate rail to rail at 2.5 V | 65 MHz | 700 MHz | 10.8 | not run | {run} |" in typ
    assert "| toggle rate rail to rail at 2 V | 50 MHz | 500 MHz | 10 |" in typ
    assert "| energy per transition (pJ) | 0.700 | 2.250 | 3.21 | not run |" in typ
    assert "| supply current at 50 MHz and 2.5 V (uA) | 18.0 | 64.0 | 3.56 | not run |" in typ
    assert "| static current, worst state held 2 us (nA) | 0.2 | 0.12 | 0.6 | not run |" in typ
    # 53.28 x 13.86 um over 8.64 x 5.04 um; 0.0213 over 0.006 pF
    assert "| area (um2) | 43.55 | 738.46 | 17 | 10.89 |" in typ
    assert "| largest input capacitance (pF) | 0.0060 | 0.0213 | 3.55 | 0.0030 |" in typ

    assert "| mean delay (ps) | 2415 | 651 | 0.27 | `make sweep` on abc123def456, slow |" in slow
    assert "| toggle rate rail to rail at 2.5 V | 48.75 MHz | 525 MHz | 10.8 |" in slow
    assert text.startswith("# NOR4 study\n\nGenerated by `nabix report nor4`")


@pytest.mark.parametrize("family, cell, rows", [
    ("oai21", "hv_oai21_x2", ["| slowest input | A2 | A2 | A1 |", "| other inputs of the slowest input | A1=0 B=1 | "
                              "A1=0 B=1 | A2=0 B1=1 |", "| B | A1=1 A2=1 | 500 / 300 / 400 | 700 / 420 / 560 |",
                              "Each input state from 000 to 111 (A1 A2 B)", "which gives 1459 ps (tpLH) and 897 ps "
                              "(tpHL) for input A1 at 0.2 pF"]),
    ("oai21", "bc_oai21_fcepd", ["| slowest input | B | B | A1 |", "| other inputs of the slowest input | A1=1 A2=0 | "
                                 "A1=1 A2=0 | A2=0 B1=1 |", "| B | A1=0 A2=1 | 330 / 190 / 260 | 462 / 266 / 364 |",
                                 "| XQ2 | npn13G2 |"]),
    ("nor4", "bc_nor4_fcepd", ["| slowest input | D | D | A |", "| other inputs of the slowest input | A=0 B=0 C=0 | "
                               "A=0 B=0 C=0 | B=0 C=0 D=0 |", "| C | A=0 B=0 D=0 | 420 / 180 / 300 | 588 / 252 / 420 |",
                               "Each input state from 0000 to 1111 (A B C D)", "| 1111 | 0.12 | 0.15 |",
                               "| A | input | 0.0210 | 0.0210 |"]),
])
def test_new_datasheets_name_the_slowest_input_and_side(tmp_path, family, cell, rows):
    root = pair_case(family, tmp_path)
    rivals, columns = report.gather(family, root, log=lambda text: None)
    text = report.datasheet(next(r for r in rivals if r.cell == cell), columns, kit_stand_in(family), ["abc123def456"])
    for row in rows:
        assert row in text


@pytest.mark.parametrize("family, cell, row, side, message", [
    ("oai21", "hv_oai21_x2", "delay,B,A1=1 A2=1,", "A1=0 A2=0", "B does not move Y alone with A1=0 A2=0"),
    ("oai21", "bc_oai21_fcepd", "delay,A1,A2=0 B=1,", "A2=1 B=1", "A1 does not move Y alone with A2=1 B=1"),
    ("nor4", "bc_nor4_fcepd", "delay,D,A=0 B=0 C=0,", "A=0 B=1 C=0", "D does not move Y alone with A=0 B=1 C=0"),
    ("nor4", "hv_nor4_x2", "delay,A,B=0 C=0 D=0,", "B=0 C=0", "A does not move Y alone with B=0 C=0"),
])
def test_new_pair_refuses_a_side_that_does_not_sensitise(tmp_path, family, cell, row, side, message):
    root = pair_case(family, tmp_path)
    path = root / "build" / "sweep" / cell / "typ.csv"
    lines = path.read_text().splitlines()
    number = next(k for k, line in enumerate(lines, 1) if line.startswith(row))
    pin = row.split(",")[1]
    lines[number - 1] = lines[number - 1].replace(row, f"delay,{pin},{side},", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(NabixError, match=rf"typ\.csv:{number}: {message}"):
        report.read_sweep(path, cellmodel.read_cell(cell, root))


def test_nor4_report_writes_its_own_study_beside_the_kit_nor4(tmp_path):
    # in a process of its own, for the reason that the aoi21 report's test gives
    root = pair_case("nor4", tmp_path)
    script = ("from nabix import report\n"
              "for path in report.report('nor4', '.', log=lambda text: None): print(path)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(done.stdout.split()) == ["build/report/bc_nor4_fcepd.pdf", "build/report/hv_nor4_x2.pdf",
                                           "reports/datasheets/bc_nor4_fcepd.md", "reports/datasheets/hv_nor4_x2.md",
                                           "reports/study_nor4.md"]
    text = (root / "reports" / "study_nor4.md").read_text()
    # the kit's four series pMOS at 1.2 V, about 1490 ps mean (2475 and 514 ps for A in the kit's Liberty)
    kit = re.search(r"\| mean delay \(ps\) \| 1150 \| 310 \| 0.27 \| (\d+) \|", text)
    assert kit and 1300 < int(kit.group(1)) < 1700
    assert re.search(r"\| slowest input \| A \(B=0 C=0 D=0\) \| D \(A=0 B=0 C=0\) \|  \| [ABCD] \([ABCD=0 ]+\) \|", text)
    assert "The report ran 4 ngspice analyses" in text


def test_family_without_a_kit_cell_is_refused(study_root, monkeypatch):
    monkeypatch.setitem(library.FAMILIES, "nokit", ["hv_nand3_x1"])
    with pytest.raises(UsageError, match=r"nokit: no kit cell stands beside this family \(known: nand3, aoi21, oai21, "
                                         r"nor4\)"):
        report.report("nokit", study_root, log=lambda text: None)


def test_unknown_family_exits_2_through_the_command_line(project):
    done = nabix(project, "report", "nokit")
    assert done.returncode == 2
    assert "nokit: not a family" in done.stderr
    assert not (project / "reports").exists()
