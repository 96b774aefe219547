import shutil

import pytest

from nabix import NabixError, gen, library, post
from conftest import CASES, ROOT, nabix

BICMOS = ("bc_nand3_conv", "bc_nand3_qc", "bc_nand3_fcepd")     # HBT blocks, which take a PCell run each


def one_line_error(result, *words, code=1):
    assert result.returncode == code
    assert "Traceback" not in result.stderr
    lines = [line for line in result.stderr.splitlines() if line.startswith("nabix: ")]
    assert lines, result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    return lines


def put(project, case, cell, name=None):
    source = CASES / case
    shutil.copy(source, project / "cells" / cell / (name or source.name))


# BAD SOURCES: A LINE THAT NAMES THE FILE, AND NOTHING WRITTEN
@pytest.mark.parametrize("case, says", [("truncated.json", "line 1"), ("empty.json", "line 1"),
                                        ("list.json", "not a placement of lclayout")])
def test_garbled_placement_is_refused(project, case, says):
    put(project, f"placement/{case}", "hv_inv_x1", "placement.json")
    one_line_error(nabix(project, "gen", "hv_inv_x1"), "cells/hv_inv_x1/placement.json: not a placement", says)
    assert not (project / "build").exists()


def test_layout_netlist_that_is_not_utf8_is_refused(project):
    put(project, "not_utf8/layout.sp", "hv_inv_x1")
    one_line_error(nabix(project, "gen", "hv_inv_x1"), "cells/hv_inv_x1/layout.sp:3: byte 0xb5 is not UTF-8")
    assert not (project / "build").exists()


@pytest.mark.parametrize("case, cell, says", [
    ("syntax_error/layout.py", "hv_fill", "cells/hv_fill/layout.py:8: syntax error"),
    ("draw_raises/layout.py", "hv_fill", "cells/hv_fill/layout.py:8: AttributeError"),
    ("hbt_syntax/hbt.py", "bc_nand3_qc", "cells/bc_nand3_qc/hbt.py:3: syntax error"),
    ("hbt_raises/hbt.py", "bc_nand3_qc", "cells/bc_nand3_qc/hbt.py:8: KeyError: 'row'"),
])
def test_error_in_a_cell_script_names_its_line(project, case, cell, says):
    put(project, case, cell)
    one_line_error(nabix(project, "gen", cell), says)
    assert not (project / "build" / "gds" / f"{cell}.gds").exists()


@pytest.mark.parametrize("case, says", [("nx_float", "Nx = 2.0"), ("nx_string", "Nx = '4'"),
                                        ("no_devices", "DEVICES names no npn13G2")])
def test_bad_device_table_is_refused(project, case, says):
    put(project, f"{case}/hbt.py", "bc_nand3_qc")
    one_line_error(nabix(project, "gen", "bc_nand3_qc"), "hbt.py", says)
    assert not (project / "build").exists()


# BUILD FOLDER
def test_build_folder_that_is_a_file_is_refused(project):
    shutil.copy(CASES / "build_is_a_file" / "build", project / "build")
    one_line_error(nabix(project, "gen", "hv_fill"), "build: cannot make the build folder")


def test_lef_that_cannot_be_written_leaves_no_view(project):
    (project / "build" / "lef" / "hv_fill.lef").mkdir(parents=True)
    one_line_error(nabix(project, "gen", "hv_fill"), "build/lef/hv_fill.lef")
    assert not (project / "build" / "gds" / "hv_fill.gds").exists()


def test_short_gds_from_a_full_disk_is_refused(monkeypatch, tech, tmp_path):
    def short_save(layout, path):
        post.save.__wrapped__(layout, path)
        with open(path, "r+b") as out:
            out.truncate(512)

    short_save.__wrapped__ = post.save
    monkeypatch.setattr(post, "save", short_save)
    failed = gen.generate(["hv_tap"], tech, root=ROOT, build=tmp_path, log=lambda text: None)
    assert "does not read back" in failed["hv_tap"]
    assert not (tmp_path / "gds" / "hv_tap.gds").exists()
    assert not (tmp_path / "lef" / "hv_tap.lef").exists()
    assert list((tmp_path / "gds").iterdir()) == []


def test_interrupted_build_leaves_no_view(monkeypatch, tech, tmp_path):
    assert gen.generate(["hv_tap"], tech, root=ROOT, build=tmp_path, log=lambda text: None) == {}

    def interrupted(*args):
        raise KeyboardInterrupt

    monkeypatch.setattr(gen, "run_drawn", interrupted)
    with pytest.raises(KeyboardInterrupt):
        gen.generate(["hv_tap"], tech, root=ROOT, build=tmp_path, log=lambda text: None)
    assert list((tmp_path / "gds").iterdir()) == []
    assert [p.name for p in (tmp_path / "lef").iterdir()] == ["hv_site.lef"]


# WHERE NABIX RUNS
def test_nabix_finds_the_root_from_a_cell_folder(project):
    result = nabix(project / "cells" / "hv_fill", "gen", "hv_fill")
    assert result.returncode == 0, result.stderr
    assert (project / "build" / "gds" / "hv_fill.gds").exists()
    assert not (project / "cells" / "hv_fill" / "build").exists()


def test_nabix_outside_the_project_says_where_to_run(tmp_path):
    one_line_error(nabix(tmp_path, "gen", "hv_fill"), "not inside the nabix project", "project's root", code=2)
    assert list(tmp_path.iterdir()) == []


def test_lclayout_on_path_is_never_taken(monkeypatch, tmp_path):
    (tmp_path / "bin").mkdir()
    (tmp_path / "bin" / "lclayout").write_text("#!/bin/sh\nexit 0\n")
    (tmp_path / "bin" / "lclayout").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr("sys.executable", str(tmp_path / "python"))
    with pytest.raises(NabixError, match="lclayout is not installed beside"):
        gen.lclayout_command()


# GEN ALL AND FAMILIES
# the HBT blocks are left out of these copies because their builds are the slow ones
def test_gen_all_reports_the_failed_cell_and_builds_the_rest(project):
    for cell in [c for c in library.cells(project) if c.startswith("bc_")]:
        shutil.rmtree(project / "cells" / cell)
    put(project, "draw_raises/layout.py", "hv_fill")
    cells = library.cells(project)
    lines = one_line_error(nabix(project, "gen", "all"), f"built {len(cells) - 1} of {len(cells)} cells; failed: hv_fill")
    assert any(line.startswith("nabix: hv_fill: cells/hv_fill/layout.py:8") for line in lines)
    assert sorted(p.name for p in (project / "build" / "gds").glob("*.gds")) == [
        f"{cell}.gds" for cell in cells if cell != "hv_fill"]


def test_family_names_the_rivals_not_drawn_yet(project):
    for cell in BICMOS:
        shutil.rmtree(project / "cells" / cell)
    assert library.not_drawn("nand3", project) == ["bc_nand3_conv", "bc_nand3_qc", "bc_nand3_fcepd"]
    assert library.not_drawn("all", project) == []
    result = nabix(project, "gen", "nand3")
    assert result.returncode == 0, result.stderr
    assert "nabix: nand3: not drawn yet: bc_nand3_conv, bc_nand3_qc, bc_nand3_fcepd" in result.stderr
    assert (project / "build" / "gds" / "hv_nand3_x4.gds").exists()


def test_family_with_no_cell_drawn_exits_2(project):
    for cell in ("hv_nand3_x1", "hv_nand3_x4", *BICMOS):
        shutil.rmtree(project / "cells" / cell)
    one_line_error(nabix(project, "gen", "nand3"), "nand3: none of its cells is drawn yet", code=2)
    assert not (project / "build").exists()
