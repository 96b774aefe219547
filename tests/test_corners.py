import copy
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from nabix import NabixError, decks, grid, library, locked, reuse, sweep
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
    assert len(reasons) == len(sweep_cells()) and all("sweep not found" in r for r in reasons)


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
.tran 1p 12n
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
