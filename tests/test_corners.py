import copy
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, Unsettled, cellmodel, decks, grid, leakage, lib, library, libwriter, locked, ngspice, report, reuse, sweep
from conftest import ROOT, nabix
from test_report import current_build, made_up, write_sweep

FULL_SET = ["typ", "slow", "fast", "typ_3v3", "slow_3v3", "fast_3v3"]
EXTRACTED = ROOT / "build" / "extracted"
SUPPLIES = sweep.with_corner_supplies(sweep.supply_range("2.0:3.3"))


def project(tmp_path, limits=None, full_set=None, configs=True):
    """A project with the two locked files, as committed or as given, and the two configurations."""
    (tmp_path / "signoff").mkdir()
    for name, text in (("hvlib.limits.toml", limits), ("hvlib_corners.limits.toml", full_set)):
        target = tmp_path / "signoff" / name
        if text is None:
            shutil.copy(ROOT / "signoff" / name, target)
        else:
            target.write_text(text)
    if configs:
        for name in ("hvlib.toml", "hvlib_corners.toml"):
            shutil.copy(ROOT / "signoff" / name, tmp_path / "signoff" / name)
    return tmp_path


CORNER = '[[corner]]\nname = "{name}"\nprocess = "tt"\nvdd = {vdd}\ntemp = 25\n'


# THE CORNER TABLE
def test_corners_of_both_locked_files_in_order():
    corners = locked.corners(ROOT)
    assert list(corners) == FULL_SET
    assert corners["fast"] == locked.Corner("fast", "ff", 2.75, -40.0, "bcs", "bcs", "bcs")
    assert corners["slow_3v3"] == locked.Corner("slow_3v3", "ss", 3.0, 125.0, "wcs", "wcs", "wcs")
    assert list(locked.corners(ROOT, full=False)) == ["typ", "slow"]


def test_name_in_both_locked_files_fails(tmp_path):
    root = project(tmp_path, full_set='kind = "cells"\n' + CORNER.format(name="typ", vdd=3.3))
    with pytest.raises(NabixError, match="corner typ stands in .*hvlib.limits.toml as well"):
        locked.corners(root)


def test_missing_full_set_fails(tmp_path):
    root = project(tmp_path)
    (root / "signoff" / "hvlib_corners.limits.toml").unlink()
    with pytest.raises(NabixError, match="hvlib_corners.limits.toml: not found"):
        locked.corners(root)


def test_full_set_without_a_corner_fails(tmp_path):
    root = project(tmp_path, full_set='kind = "cells"\n')
    with pytest.raises(NabixError, match="hvlib_corners.limits.toml: no corner"):
        locked.corners(root)


@pytest.mark.parametrize("command", ["lib", "sweep", "report"])
def test_unknown_corner_exits_2_with_the_known_ones(command):
    family = "hv_inv_x1" if command == "lib" else "nand3"
    result = nabix(ROOT, command, family, "--corners", "typ,fast_2v5")
    assert result.returncode == 2, result.stderr
    assert "unknown corner fast_2v5 (known: " + ", ".join(FULL_SET) + ")" in result.stderr


def test_every_locked_corner_has_its_committed_liberty():
    for name in FULL_SET:
        path = locked.liberty_of(name, ROOT)
        assert path == ROOT / "lib" / f"nabix_hv_{name}.lib"
        assert path.is_file(), f"make views copies {path.name} from build/lib"


def test_corner_without_a_liberty_file_fails(tmp_path):
    root = project(tmp_path)
    config = root / "signoff" / "hvlib_corners.toml"
    config.write_text(config.read_text().replace('name = "fast"\nlib = ["lib/nabix_hv_fast.lib"]\n', ""))
    assert locked.liberty_of("typ_3v3", root) == root / "lib" / "nabix_hv_typ_3v3.lib"
    with pytest.raises(NabixError, match="corner fast: neither .* names its Liberty"):
        locked.liberty_of("fast", root)


def test_corner_with_two_liberty_files_fails(tmp_path):
    root = project(tmp_path)
    config = root / "signoff" / "hvlib_corners.toml"
    config.write_text(config.read_text() + '\n[[corner]]\nname = "fast"\nlib = ["lib/other.lib"]\n')
    with pytest.raises(NabixError, match="corner fast: 2 Liberty files"):
        locked.liberty_of("fast", root)


# SOLVER OPTIONS, SIGN-OFF'S AND NABIX'S ALIKE
def test_nabix_runs_with_the_options_of_the_configuration():
    assert decks.shared_options() == "trtol=1"
    assert decks.OPTIONS.split()[-1] == "trtol=1"
    assert decks.header(locked.corners(ROOT)["fast_3v3"]).rstrip().endswith(".option method=gear reltol=1e-4 trtol=1")


@pytest.mark.parametrize("text, message", [("[vars]\nblock = 1\n", "no \\[spice\\] options"),
                                           ("[spice]\noptions = \"  \"\n", "not a list of options"),
                                           ("[spice]\noptions = [\"trtol=1\"]\n", "not a list of options"),
                                           ("[spice\noptions = 1\n", "hvlib.toml: ")])
def test_configuration_without_its_options_fails(tmp_path, text, message):
    config = tmp_path / "hvlib.toml"
    config.write_text(text)
    with pytest.raises(NabixError, match=message):
        decks.shared_options(config)
    with pytest.raises(NabixError, match="not found"):
        decks.shared_options(tmp_path / "none.toml")


# SWEPT CORNERS AND THEIR SUPPLIES
def test_each_corner_is_swept_as_the_first_with_its_models():
    assert {name: locked.swept_corner(name, ROOT) for name in FULL_SET} == {
        "typ": "typ", "slow": "slow", "fast": "fast", "typ_3v3": "typ", "slow_3v3": "slow", "fast_3v3": "fast"}
    assert locked.own_supplies("slow", ROOT) == [2.25, 3.0]
    assert locked.own_supplies("slow_3v3", ROOT) == []


def test_corner_of_other_temperature_is_swept_alone(tmp_path):
    warm = CORNER.format(name="typ_hot", vdd=3.3).replace("temp = 25", "temp = 85")
    root = project(tmp_path, full_set='kind = "cells"\n' + warm)
    assert locked.swept_corner("typ_hot", root) == "typ_hot"
    assert locked.own_supplies("typ", root) == [2.5]


def test_sweep_of_a_served_corner_is_refused():
    result = nabix(ROOT, "sweep", "nand3", "--corners", "typ_3v3")
    assert result.returncode == 2, result.stderr
    assert "typ_3v3 shares the models and temperature of typ" in result.stderr


def test_corner_supplies_join_the_range_only_inside_it():
    assert SUPPLIES == sorted({round(2.0 + 0.1 * k, 1) for k in range(14)} | {2.25, 2.75})
    assert sweep.with_corner_supplies([2.3, 2.4, 2.5, 2.6, 2.7]) == [2.3, 2.4, 2.5, 2.6, 2.7]
    assert sweep.with_corner_supplies([2.0, 2.1, 2.2, 2.3]) == [2.0, 2.1, 2.2, 2.25, 2.3]


def test_toggle_supplies_add_the_served_corners_inside_the_range():
    assert sweep.toggle_supplies(SUPPLIES) == [2.0, 2.5, 3.3]
    assert sweep.toggle_supplies(SUPPLIES, [2.25, 3.0]) == [2.0, 2.25, 2.5, 3.0, 3.3]
    assert sweep.toggle_supplies(SUPPLIES, [3.3, 2.75]) == [2.0, 2.5, 2.75, 3.3]
    assert sweep.toggle_supplies([2.0, 2.1, 2.2, 2.25], [2.25, 3.0]) == [2.0, 2.25]


# REUSE OF A CURRENT SWEEP
def complete(cell, supplies):
    """The report's made-up sweep of CELL with a delay point at every one of SUPPLIES, and the toggle rates and
    static currents that the slow corner serves (2.25 and 3.0 V)."""
    result = made_up(cell)
    rows = result["rows"]
    rows[:] = [r for r in rows if r["kind"] != "delay" or r["load_pf"] != 0.2 or r["vdd"] in supplies]
    at = {(r["pin"], r["vdd"]) for r in rows if r["kind"] == "delay" and r["load_pf"] == 0.2}
    typical = {r["pin"]: r for r in rows if r["kind"] == "delay" and r["load_pf"] == 0.2 and r["vdd"] == 2.5}
    rows += [{**copy.deepcopy(typical[pin]), "vdd": vdd} for vdd in supplies for pin in "ABC"
             if (pin, vdd) not in at]
    static = next(r for r in rows if r["kind"] == "static current")
    for vdd in (2.25, 3.0):
        rows.append({**copy.deepcopy(static), "vdd": vdd})
        result["toggles"][vdd] = copy.deepcopy(result["toggles"][2.5])
    return result


@pytest.fixture
def swept(tmp_path):
    for part in ("cells", "tech", "signoff", "lib", "lef"):
        shutil.copytree(ROOT / part, tmp_path / part)
    for cell in sweep_cells():
        current_build(tmp_path, cell)
        write_sweep(tmp_path, cell, "slow", complete(cell, SUPPLIES))
    return tmp_path


def sweep_cells():
    return library.resolve("nand3", ROOT)


def test_current_sweep_stands(swept):
    assert reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, root=swept) == []


def test_sweep_of_other_views_runs_again(swept):
    (swept / "build" / "extracted" / "bc_nand3_fcepd.spice").write_text("another netlist\n")
    [reason] = reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, root=swept)
    assert reason.startswith("bc_nand3_fcepd slow:") and "another" in reason


def test_sweep_short_of_a_served_supply_runs_again(swept):
    result = complete("hv_nand3_x4", SUPPLIES)
    del result["toggles"][3.0]
    write_sweep(swept, "hv_nand3_x4", "slow", result)
    [reason] = reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, root=swept)
    assert "hv_nand3_x4 slow" in reason and "no toggle rate at 3 V" in reason


def test_sweep_short_of_a_corner_supply_runs_again(swept):
    result = complete("hv_nand3_x4", [v for v in SUPPLIES if v != 2.75])
    write_sweep(swept, "hv_nand3_x4", "slow", result)
    [reason] = reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, root=swept)
    assert "no delay point at 2.75 V and 0.2 pF" in reason


def test_missing_rerun_or_corner_runs_again(swept):
    assert reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, repeat=True, root=swept)
    reasons = reuse.reasons_to_sweep("nand3", ["fast"], SUPPLIES, 0.2, root=swept)
    assert len(reasons) == len(sweep_cells()) and all("sweep not found; make corners" in r for r in reasons)


def test_garbled_sweep_runs_again(swept):
    path = swept / "build" / "sweep" / "hv_nand3_x1" / "slow.csv"
    path.write_text(path.read_text().replace("delay,", "delya,", 1))
    [reason] = reuse.reasons_to_sweep("nand3", ["slow"], SUPPLIES, 0.2, root=swept)
    assert reason.startswith("hv_nand3_x1 slow:")


# EACH NEW CORNER AGAINST A SECOND ROUTE: HV_INV_X1'S FALL DELAY FROM THE LIBERTY AND FROM A RUN OF ITS OWN
def liberty_entry(corner, cell, name, slew, load):
    library = parse_liberty((ROOT / "lib" / f"nabix_hv_{corner}.lib").read_text())
    pin = library.get_group("cell", cell).get_group("pin", "Y")
    [timing] = pin.get_groups("timing")
    table = next(t for t in timing.groups if t.group_name == name)
    i = list(table.get_array("index_1")[0]).index(slew)
    j = list(table.get_array("index_2")[0]).index(load)
    return table.get_array("values")[i][j]


INVERTER_DECK = """* hv_inv_x1 fall delay at {name}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
.include {netlist}
xinv a y vdd vss hv_inv_x1
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 2n 0 {rise_end}n {vdd})
cl y 0 {load}p
.option method=gear reltol=1e-5 trtol=1
.tran 5p 12n
.meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.end
"""


@pytest.mark.parametrize("corner", ["fast", "typ_3v3", "slow_3v3", "fast_3v3"])
def test_inverter_fall_at_each_new_corner_matches_a_run_of_its_own(corner, tmp_path):
    # the ramp is straight, 0.1 ns from 10% to 90%, so 0.125 ns rail to rail; the delay runs from 50% to 50%
    netlist = EXTRACTED / "hv_inv_x1.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    found = locked.corners(ROOT)[corner]
    slew, load = 0.1, 0.02
    assert grid.DELAY_AT == 0.5 and grid.SLEW_HIGH - grid.SLEW_LOW == 0.8
    deck = INVERTER_DECK.format(models=decks.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models",
                                netlist=netlist, rise_end=2 + slew / 0.8, half=found.vdd / 2, load=load,
                                **vars(found))
    (tmp_path / "inv.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {path}\n" for path in sorted((decks.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi")
                                            .glob("*.osdi"))))
    result = subprocess.run(["ngspice", "-b", "inv.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    measured = re.search(r"^tphl\s*=\s*(\S+)", result.stdout, re.M)
    assert measured, result.stdout[-2000:] + result.stderr[-2000:]
    fall_ns = float(measured.group(1)) * 1e9
    rise_ns = liberty_entry(corner, "hv_inv_x1", "cell_rise", slew, load)
    assert fall_ns == pytest.approx(liberty_entry(corner, "hv_inv_x1", "cell_fall", slew, load), rel=0.03)
    # the two edges differ by more than the tolerance, so a swapped edge shows
    assert abs(rise_ns - fall_ns) > 0.1 * fall_ns


# A SESSION THAT STOPS ON A TIMESTEP TOO SMALL RUNS ONCE MORE WITH A TIGHTER CHARGE TOLERANCE
STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 2.56e-09: trouble with xdut.xq1"


def fake_runs(monkeypatch, answers):
    """ngspice answered in turn by ANSWERS: a list of lines, or an error text; returns the decks it was given."""
    given = []

    def run_once(text, folder, name, progress=None):
        given.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("log\n")
        answer = answers[len(given) - 1]
        if isinstance(answer, str):
            raise NabixError(f"{folder / name}.sp: ngspice failed ({answer})")
        return answer

    monkeypatch.setattr(ngspice, "run_once", run_once)
    return given


def test_option_joins_the_first_option_line():
    assert ngspice.with_option("* t\n.option reltol=1e-4\n.option seed=1\n", "chgtol=1e-15") == \
        "* t\n.option reltol=1e-4 chgtol=1e-15\n.option seed=1\n"
    assert ngspice.with_option("* t\n.tran 1n 2n\n", "chgtol=1e-15") is None


def test_stopped_session_runs_again_with_the_tighter_tolerance(monkeypatch, tmp_path):
    given = fake_runs(monkeypatch, [STOPPED, ["nabix point 0 d=1"]])
    said = []
    lines = ngspice.run_deck("* t\n.option reltol=1e-4\n", tmp_path, "tables", log=said.append)
    assert lines == ["nabix point 0 d=1", "nabix retried tables chgtol=1e-15"]
    assert ".option reltol=1e-4 chgtol=1e-15" in given[1] and "chgtol" not in given[0]
    assert "stopped on a timestep too small" in said[0] and (tmp_path / "tables.stopped.log").is_file()


@pytest.mark.parametrize("answers", [[STOPPED, STOPPED], ["Error: Transient op failed, timestep too small"],
                                     ["meas tran sa failed!"]])
def test_second_stop_an_unsolved_point_or_another_error_fails(monkeypatch, tmp_path, answers):
    given = fake_runs(monkeypatch, answers)
    with pytest.raises(NabixError, match="ngspice failed"):
        ngspice.run_deck("* t\n.option reltol=1e-4\n", tmp_path, "tables")
    assert len(given) == len(answers)


def test_rerun_counts_as_a_second_session(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [STOPPED, ["nabix point 0 d=1"]])
    tally = lib.new_tally()
    lib.session(tally, "* t\n.option reltol=1e-4\ntran 1p 2n\n", tmp_path, "tables")
    assert (tally["sessions"], tally["transient"], tally["retried"]) == (2, 2, 1)


# AN OUTPUT THAT RINGS THROUGH ITS HOLDS: THE HOLD STOPS AT ITS COUNT AND THE CELL IS LEFT OUT
NOR4 = cellmodel.read_cell("bc_nor4_fcepd", ROOT)
NAND3 = cellmodel.read_cell("hv_nand3_x4", ROOT)


def held_log(folder, points, reached_us):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held.log").write_text(f"nabix ended points={points} time={reached_us * 1e-6:g}\n")


def test_hold_deck_stops_at_its_count():
    deck = decks.hold_deck(NOR4, locked.corners(ROOT)["slow_3v3"], "n.spice", NOR4.states())
    assert f"stop after {decks.HOLD_POINTS * 17}" in deck and 'echo "nabix ended points=' in deck


def test_hold_that_stopped_at_its_count_is_unsettled(tmp_path):
    corner, states = locked.corners(ROOT)["slow_3v3"], NOR4.states()
    held_log(tmp_path, decks.hold_points(states), 3.596)
    finding = leakage.unsettled(NOR4, corner, tmp_path, states)
    assert isinstance(finding, Unsettled)
    assert f"Y does not settle in state {states[1]}: the hold took its 17000 time points by 3.596 us of 33 us" in \
        str(finding)


@pytest.mark.parametrize("points, reached", [(16999, 3.596), (17000, 33.0)])
def test_hold_short_of_its_count_or_at_its_end_is_no_finding(tmp_path, points, reached):
    held_log(tmp_path, points, reached)
    assert leakage.unsettled(NOR4, locked.corners(ROOT)["slow_3v3"], tmp_path, NOR4.states()) is None


@pytest.mark.parametrize("text", ["", "nabix ended points=many time=3u\n", "nabix state 0 i=1 y=0\n"])
def test_missing_or_garbled_end_of_a_hold_is_no_finding(tmp_path, text):
    (tmp_path / "held.log").write_text(text)
    assert leakage.unsettled(NOR4, locked.corners(ROOT)["slow_3v3"], tmp_path, NOR4.states()) is None
    assert leakage.unsettled(NOR4, locked.corners(ROOT)["slow_3v3"], tmp_path / "none", NOR4.states()) is None


def fake_characterisations(monkeypatch, unsettled_cells):
    def start(self):
        if self.cell.name in unsettled_cells:
            raise Unsettled(f"{self.cell.name} at {self.corner.name}: Y does not settle")
        return self

    monkeypatch.setattr(lib.Characterisation, "start", start)
    monkeypatch.setattr(lib.Characterisation, "run_tables", lambda self: None)
    monkeypatch.setattr(lib.Characterisation, "finish", lambda self: self.result)
    monkeypatch.setattr(lib, "area", lambda cell, build: 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_unsettled_cell_is_left_out_of_its_corner_alone(monkeypatch, tmp_path, order):
    fake_characterisations(monkeypatch, {"bc_nor4_fcepd"})
    findings = {}
    names = ["hv_inv_x1", "bc_nor4_fcepd"][::order]
    results = lib.characterise_all(names, ["slow_3v3"], ROOT, tmp_path, log=lambda text: None, findings=findings)
    assert [r["cell"].name for r in results["slow_3v3"]] == ["hv_inv_x1"]
    assert findings == {"slow_3v3": {"bc_nor4_fcepd": "bc_nor4_fcepd at slow_3v3: Y does not settle"}}


def test_unsettled_cell_fails_a_run_that_keeps_no_findings(monkeypatch, tmp_path):
    fake_characterisations(monkeypatch, {"bc_nor4_fcepd"})
    with pytest.raises(Unsettled, match="bc_nor4_fcepd at slow_3v3"):
        lib.characterise_all(["hv_inv_x1", "bc_nor4_fcepd"], ["slow_3v3"], ROOT, tmp_path, log=lambda text: None)


def test_liberty_names_each_cell_it_leaves_out_and_the_report_reads_them(tmp_path):
    corner = locked.corners(ROOT)["slow_3v3"]
    findings = {"bc_nor4_fcepd": "Y does not settle in state 0001", "bc_aoi21_fcepd": "Y does not settle in state 101"}
    text = libwriter.library("nabix_hv_slow_3v3", corner, [], "test", findings)
    assert "Left out: bc_aoi21_fcepd, because Y does not settle in state 101. Left out: bc_nor4_fcepd" in text
    path = tmp_path / "nabix_hv_slow_3v3.lib"
    path.write_text(text)
    assert report.left_out(path) == findings
    assert report.pin_capacitance(None, path, "bc_nor4_fcepd", ["A"]) == {}
    with pytest.raises(NabixError, match="no cell hv_inv_x1"):
        report.pin_capacitance(parse_liberty(text), path, "hv_inv_x1", ["A"])


# A TABLE POINT THAT STOPS RUNS AGAIN ALONE
POINTS = [decks.Point("A", {"B": 1, "C": 1}, "negative_unate", slew, 0.2, 5.0) for slew in (0.02, 0.1, 0.5)]
VALUES = "da=1e-10 loa=1 hia=2 qa=-1e-12 ca=1e-14 ya=0 sa=3 db=1e-10 lob=4 hib=5 qb=-1e-12 cb=1e-14 yb=2.5 sb=6"


def fake_point_sessions(monkeypatch, answers):
    given = []

    def session(tally, text, folder, name, progress=None, log=None, partial=False):
        given.append((name, text, partial))
        answer = answers[len(given) - 1]
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(lib, "session", session)
    return given


def test_stopped_point_alone_runs_again(monkeypatch, tmp_path):
    empty = "da= loa= hia= qa=-1e-14 ca=1e-14 ya= sa= db= lob= hib= qb=0 cb=0 yb= sb="
    given = fake_point_sessions(monkeypatch, [
        [f"nabix point 0 {VALUES}", f"nabix point 1 {empty}", f"nabix point 2 {VALUES}", "nabix stopped tables"],
        [f"nabix point 1 {VALUES.replace('da=1e-10', 'da=2e-10')}"]])
    said, tally = [], lib.new_tally()
    values = lib.point_session(tally, NAND3, locked.corners(ROOT)["typ_3v3"], "n.spice", POINTS, lib.KEPT, tmp_path,
                               "tables", log=said.append)
    assert [v["da"] for v in values] == [1e-10, 2e-10, 1e-10]
    assert given[0][2] and not given[1][2] and given[1][0] == "tables.retry"
    assert "chgtol=1e-15" in given[1][1] and "chgtol" not in given[0][1]
    assert given[1][1].count("\ntran ") == 1 and 'echo "nabix point 1 ' in given[1][1]
    assert "1 of 3 points" in said[0] and tally["retried"] == 1


def test_stop_with_every_point_measured_fails(monkeypatch, tmp_path):
    fake_point_sessions(monkeypatch, [[f"nabix point {k} {VALUES}" for k in range(3)] + ["nabix stopped tables"]])
    with pytest.raises(NabixError, match="every point has its values"):
        lib.point_session(lib.new_tally(), NAND3, locked.corners(ROOT)["typ"], "n.spice", POINTS, lib.KEPT, tmp_path,
                          "tables")


def test_point_that_stops_again_fails(monkeypatch, tmp_path):
    empty = "da= loa= hia= qa= ca= ya= sa= db= lob= hib= qb= cb= yb= sb="
    fake_point_sessions(monkeypatch, [
        [f"nabix point 0 {VALUES}", f"nabix point 1 {VALUES}", f"nabix point 2 {empty}", "nabix stopped tables"],
        NabixError("tables.retry.sp: ngspice failed (Timestep too small)")])
    with pytest.raises(NabixError, match="tables.retry.sp: ngspice failed"):
        lib.point_session(lib.new_tally(), NAND3, locked.corners(ROOT)["typ"], "n.spice", POINTS, lib.KEPT, tmp_path,
                          "tables")


def test_session_that_runs_through_is_read_as_before(monkeypatch, tmp_path):
    given = fake_point_sessions(monkeypatch, [[f"nabix point {k} {VALUES}" for k in range(3)]])
    values = lib.point_session(lib.new_tally(), NAND3, locked.corners(ROOT)["typ"], "n.spice", POINTS, lib.KEPT,
                               tmp_path, "tables")
    assert len(values) == 3 and len(given) == 1


# AN HBT BLOCK IS HELD THROUGH ITS STATES EVEN WHERE EVERY SOLVE LANDS
def fake_leakage_runs(monkeypatch, held_lines, held_error=None):
    ran = []
    corner = locked.corners(ROOT)["slow_3v3"]

    def run_deck(text, folder, name, progress=None, log=None):
        ran.append(name)
        if name == "leakage":
            return [f"nabix state {k} i=-{k + 1}e-12 y={corner.vdd if NAND3.value(s) else 0}"
                    for k, s in enumerate(NAND3.states())]
        if held_error:
            held_log(folder, decks.hold_points(NAND3.states()), 3.0)
            raise NabixError(held_error)
        return held_lines

    monkeypatch.setattr(leakage, "run_deck", run_deck)
    return ran, corner


def test_held_block_keeps_the_values_of_its_solves(monkeypatch, tmp_path):
    held = [f"nabix state {k} i=-5e-9 y=1.0" for k in range(len(NAND3.states()))]
    ran, corner = fake_leakage_runs(monkeypatch, held)
    powers, missed = leakage.leakage(NAND3, corner, "n.spice", tmp_path, lambda text: None, hold=True)
    assert ran == ["leakage", "held"] and missed == []
    assert powers[0][1] == pytest.approx(1e-12 * corner.vdd)
    ran.clear()
    leakage.leakage(NAND3, corner, "n.spice", tmp_path, lambda text: None)
    assert ran == ["leakage"]


def test_held_block_that_rings_is_unsettled_though_its_solves_land(monkeypatch, tmp_path):
    _, corner = fake_leakage_runs(monkeypatch, [], "held.sp: ngspice failed (meas tran y7 failed!)")
    with pytest.raises(Unsettled, match="Y does not settle in state"):
        leakage.leakage(NAND3, corner, "n.spice", tmp_path, lambda text: None, hold=True)


# SIGN-OFF CANNOT START BC_NOR4_FCEPD'S ARCS AT TYP_3V3, SO ONE DELAY OF EACH EDGE IS HELD HERE
NOR4_DECK = """* bc_nor4_fcepd A to Y at typ_3v3, B, C and D low
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 25
.include {netlist}
xdut a b c d y vdd vss bc_nor4_fcepd
vdd vdd 0 {vdd}
vss vss 0 0
vb b 0 0
vc c 0 0
vd d 0 0
va a 0 pwl(0 0 2n 0 2.125n {vdd} 12n {vdd} 12.125n 0)
cl y 0 0.2p
.option method=gear reltol=1e-4 trtol=1
.tran 10p 22n
.meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1
.end
"""


def test_nor4_fcepd_delays_at_typ_3v3_match_a_run_of_their_own(tmp_path):
    netlist = EXTRACTED / "bc_nor4_fcepd.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    corner = locked.corners(ROOT)["typ_3v3"]
    models = decks.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    (tmp_path / "nor4.sp").write_text(NOR4_DECK.format(models=models, netlist=netlist, vdd=corner.vdd,
                                                        half=corner.vdd / 2))
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit())
    result = subprocess.run(["ngspice", "-b", "nor4.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {name: re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.M) for name in ("tphl", "tplh")}
    assert all(found.values()), result.stdout[-2000:] + result.stderr[-2000:]
    library = parse_liberty((ROOT / "lib" / "nabix_hv_typ_3v3.lib").read_text())
    [timing] = [t for t in library.get_group("cell", "bc_nor4_fcepd").get_group("pin", "Y").get_groups("timing")
                if t["related_pin"].value == "A"]
    for name, table in (("tphl", "cell_fall"), ("tplh", "cell_rise")):
        group = next(t for t in timing.groups if t.group_name == table)
        i, j = list(group.get_array("index_1")[0]).index(0.1), list(group.get_array("index_2")[0]).index(0.2)
        assert float(found[name].group(1)) * 1e9 == pytest.approx(group.get_array("values")[i][j], rel=0.05), name


# SIGN-OFF TAKES ONE SIDE OF B'S ARC, THE LIBERTY THE SLOWEST: THE SIDE SIGN-OFF RUNS, RUN HERE, AGAINST ITS FIGURE
@pytest.mark.parametrize("cell, corner, side, slew, load, signoff_ps", [
    ("bc_oai21_fcepd", "fast", {"A1": 1, "A2": 0}, 0.2, 0.05, 232.1),
    ("bc_aoi21_fcepd", "fast_3v3", {"A1": 0, "A2": 1}, 0.1, 0.01, 159.5)])
def test_rise_slew_of_the_side_that_signoff_runs_matches_it(tmp_path, cell, corner, side, slew, load, signoff_ps):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), "make extract writes build/extracted"
    model, found = cellmodel.read_cell(cell, ROOT), locked.corners(ROOT)[corner]
    point = decks.Point("B", side, model.sense("B"), slew, load, 20.0)
    text = decks.deck(model, found, netlist, decks.point_lines(model, found, point, 0))
    [values] = ngspice.read_points(ngspice.run_deck(text, tmp_path, "side"), 1, tmp_path / "side.sp")
    rise_ps = abs(values["hib"] - values["lob"]) * 1e12
    assert rise_ps == pytest.approx(signoff_ps, rel=0.02)
    library = parse_liberty((ROOT / "lib" / f"nabix_hv_{corner}.lib").read_text())
    [timing] = [t for t in library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")
                if t["related_pin"].value == "B"]
    table = next(t for t in timing.groups if t.group_name == "rise_transition")
    i, j = list(table.get_array("index_1")[0]).index(slew), list(table.get_array("index_2")[0]).index(load)
    # the Liberty's arc has no when, so it holds the slowest side, which is slower than this one here
    assert table.get_array("values")[i][j] * 1e3 > 1.05 * rise_ps
