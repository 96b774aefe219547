import os
import shutil

import pytest

from nabix import library
from conftest import ROOT, nabix


@pytest.fixture
def extracted(project):
    """A project copy with the extracted netlists of the drawn rivals and the build records of their views."""
    for folder in ("extracted", "gds"):
        (project / "build" / folder).mkdir(parents=True)
    for cell in ("hv_nand3_x1", "hv_nand3_x4", "bc_nand3_conv", "bc_nand3_qc", "bc_nand3_fcepd", "hv_aoi21_x2"):
        shutil.copy(ROOT / "build" / "extracted" / f"{cell}.spice", project / "build" / "extracted")
        shutil.copy(ROOT / "build" / "gds" / f"{cell}.sources.json", project / "build" / "gds")
    return project


def written(project):
    return [p for p in ("build/sweep", "reports") if (project / p).exists()]


@pytest.mark.parametrize("args, message", [
    (["nand4"], "unknown cell or variant: nand4"),
    (["hv_inv_x1"], "hv_inv_x1: neither a family of the sweep (nand3, aoi21, oai21, nor4) nor one of its variants"),
    (["all"], "all: neither a family of the sweep"),
    (["aoi21", "--corners", "typ,fast_2v5"], "unknown corner fast_2v5"),
    (["aoi21", "--vdd", "2.0:3.25"], "0.1 V apart"),
    (["hv_aoi21_x2", "--point", "--corners", "typ,slow"], "--point takes one corner"),
    (["oai21", "--corners", "typ,fast_2v5"], "unknown corner fast_2v5"),
    (["nor4", "--load", "0.2x"], "unknown SPICE suffix 'x'"),
    (["bc_nor4_fcepd", "--point", "--corners", "typ,slow"], "--point takes one corner"),
    (["nand3", "--corners", "typ,fast_2v5"], "unknown corner fast_2v5"),
    (["nand3", "--load", "0.2x"], "unknown SPICE suffix 'x'"),
    (["nand3", "--load=-0.2p"], "must be above 0"),
    (["nand3", "--load", "0p"], "must be above 0"),
    (["nand3", "--vdd", "3.3:2.0"], "must rise from a positive supply"),
    (["nand3", "--vdd", "2.0:3.25"], "0.1 V apart"),
    (["bc_nand3_fcepd", "--point", "--corners", "typ,slow"], "--point takes one corner"),
])
def test_bad_input_exits_2_and_writes_nothing(extracted, args, message):
    done = nabix(extracted, "sweep", *args)
    assert done.returncode == 2, done.stderr
    assert message in done.stderr
    assert written(extracted) == []


def test_missing_extracted_netlist_names_the_command_that_makes_it(project):
    done = nabix(project, "sweep", "nand3")
    assert done.returncode == 2
    assert "extracted netlist not found; signoff extract signoff/hvlib.toml hv_nand3_x1 writes it" in done.stderr
    assert written(project) == []


def test_missing_aoi21_netlist_names_the_command_that_makes_it(extracted):
    (extracted / "build" / "extracted" / "hv_aoi21_x2.spice").unlink()
    done = nabix(extracted, "sweep", "aoi21", "--corners", "typ")
    assert done.returncode == 2
    assert "extracted netlist not found; signoff extract signoff/hvlib.toml hv_aoi21_x2 writes it" in done.stderr
    assert written(extracted) == []


@pytest.mark.parametrize("family, cell", [("oai21", "hv_oai21_x2"), ("nor4", "bc_nor4_fcepd")])
def test_missing_netlist_of_a_new_pair_names_the_command_that_makes_it(extracted, family, cell):
    for other in library.FAMILIES[family]:
        if other != cell:
            shutil.copy(ROOT / "build" / "extracted" / f"{other}.spice", extracted / "build" / "extracted")
            shutil.copy(ROOT / "build" / "gds" / f"{other}.sources.json", extracted / "build" / "gds")
    done = nabix(extracted, "sweep", family, "--corners", "typ")
    assert done.returncode == 2
    assert f"extracted netlist not found; signoff extract signoff/hvlib.toml {cell} writes it" in done.stderr
    assert written(extracted) == []


def test_missing_build_record_names_make_gen(extracted):
    (extracted / "build" / "gds" / "bc_nand3_qc.sources.json").unlink()
    done = nabix(extracted, "sweep", "nand3")
    assert done.returncode == 2
    assert "bc_nand3_qc.sources.json: no build record of bc_nand3_qc; make gen writes it" in done.stderr
    assert written(extracted) == []


def test_missing_model_card_names_the_kit(extracted, tmp_path):
    empty = tmp_path / "nokit"
    empty.mkdir()
    done = nabix(extracted, "sweep", "nand3", env={"PDK_ROOT": str(empty)})
    assert done.returncode == 2
    assert "sg13g2_hbt_mod.lib: the kit's HBT model file is not found" in done.stderr
    assert written(extracted) == []


def test_pdk_root_unset_is_a_usage_error(extracted):
    done = nabix(extracted, "sweep", "nand3", env={"PDK_ROOT": None})
    assert done.returncode == 2 and "PDK_ROOT is not set" in done.stderr
    assert os.environ.get("PDK_ROOT")
