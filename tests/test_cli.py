import os
import shutil
import subprocess
import sys

from conftest import CASES


def nabix(cwd, *args):
    return subprocess.run([sys.executable, "-m", "nabix", *args], cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ))


def test_unknown_name_exits_2_and_writes_nothing(project):
    result = nabix(project, "gen", "nand7_x9")
    assert result.returncode == 2
    assert "unknown cell or variant: nand7_x9" in result.stderr
    assert not (project / "build").exists()


def test_unknown_option_exits_2(project):
    result = nabix(project, "gen", "all", "--corner", "typ")
    assert result.returncode == 2


def test_kit_not_on_this_machine_exits_2(project):
    result = nabix(project, "gen", "hv_inv_x1", "--tech", str(CASES / "nokit_tech.py"))
    assert result.returncode == 2
    assert "kit nokit is not supported" in result.stderr
    assert not (project / "build").exists()


def test_missing_layout_netlist_names_the_file(project):
    (project / "cells" / "hv_inv_x1" / "layout.sp").unlink()
    result = nabix(project, "gen", "hv_inv_x1")
    assert result.returncode == 1
    assert "cells/hv_inv_x1/layout.sp: layout netlist not found" in result.stderr
    assert not (project / "build").exists()


def test_garbled_layout_netlist_names_the_file(project):
    (project / "cells" / "hv_inv_x1" / "layout.sp").write_text((CASES / "garbled" / "layout.sp").read_text())
    result = nabix(project, "gen", "hv_inv_x1")
    assert result.returncode == 1
    assert "cells/hv_inv_x1/layout.sp:" in result.stderr
    assert not (project / "build").exists()


def test_variant_and_family_names(project):
    from nabix import library

    assert library.resolve("nand3_x4", project) == ["hv_nand3_x4"]
    assert library.resolve("inv_x1", project) == ["hv_inv_x1"]
    assert library.resolve("nand3", project) == ["hv_nand3_x1", "hv_nand3_x4", "bc_nand3_conv", "bc_nand3_qc",
                                                 "bc_nand3_fcepd"]
    assert library.resolve("buf_x4", project) == ["hv_buf_x4"]
    assert library.resolve("aoi21_x2", project) == ["hv_aoi21_x2"]
    assert library.resolve("aoi21", project) == ["hv_aoi21_x2", "bc_aoi21_fcepd"]
    assert library.not_drawn("aoi21", project) == []
    assert library.resolve("oai21", project) == ["hv_oai21_x2", "bc_oai21_fcepd"]
    assert library.resolve("nor4", project) == ["hv_nor4_x2", "bc_nor4_fcepd"]
    assert library.resolve("nor4_fcepd", project) == ["bc_nor4_fcepd"]
    assert library.resolve("all", project) == ["bc_aoi21_fcepd", "bc_nand3_conv", "bc_nand3_fcepd", "bc_nand3_qc",
                                               "bc_nor4_fcepd", "bc_oai21_fcepd", "hv_aoi21_x2", "hv_buf_x4",
                                               "hv_fill", "hv_inv_x1", "hv_nand2_x1", "hv_nand3_x1", "hv_nand3_x4",
                                               "hv_nor4_x2", "hv_oai21_x2", "hv_tap", "hv_tie"]

    # a member without a cell folder is named as not drawn
    shutil.rmtree(project / "cells" / "bc_aoi21_fcepd")
    assert library.resolve("aoi21", project) == ["hv_aoi21_x2"]
    assert library.not_drawn("aoi21", project) == ["bc_aoi21_fcepd"]


def test_lib_with_an_unknown_corner_exits_2_and_writes_nothing(project):
    result = nabix(project, "lib", "hv_inv_x1", "--corners", "typ,fast_2v5")
    assert result.returncode == 2
    assert "unknown corner fast_2v5 (known: typ, slow, fast, typ_3v3, slow_3v3, fast_3v3)" in result.stderr
    assert not (project / "build").exists()


def test_lib_without_extracted_netlists_names_the_command(project):
    result = nabix(project, "lib", "hv_inv_x1", "--corners", "typ")
    assert result.returncode == 1
    assert "build/extracted/hv_inv_x1.spice: extracted netlist not found (signoff extract" in result.stderr
    assert not (project / "build" / "lib" / "nabix_hv_typ.lib").exists()


def test_lib_needs_one_job_or_more(project):
    assert nabix(project, "lib", "--jobs", "0").returncode == 2


def test_lib_with_no_corner_exits_2(project):
    result = nabix(project, "lib", "hv_tap", "--corners", ",")
    assert result.returncode == 2
    assert "no corner given" in result.stderr


def test_library_of_some_cells_lands_apart(project):
    (project / "build" / "lef").mkdir(parents=True)
    (project / "build" / "lef" / "hv_tap.lef").write_text("MACRO hv_tap\n  SIZE 1.440 BY 5.040 ;\nEND hv_tap\n")
    result = nabix(project, "lib", "hv_tap", "--corners", "typ")
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "lib" / "part" / "nabix_hv_typ.lib").is_file()
    assert not (project / "build" / "lib" / "nabix_hv_typ.lib").exists()


def test_family_of_a_family_a_variant_and_a_cell_of_none(project):
    from nabix import library

    assert library.family_of("aoi21", project) == "aoi21"
    assert library.family_of("aoi21_x2", project) == "aoi21"
    assert library.family_of("oai21_fcepd", project) == "oai21"
    assert library.family_of("hv_nor4_x2", project) == "nor4"
    assert library.family_of("bc_nand3_fcepd", project) == "nand3"
    assert library.family_of("hv_inv_x1", project) is None
    assert library.family_of("all", project) is None
