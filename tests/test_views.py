import json
import shutil

from conftest import CASES, fake_signoff, nabix


def views(project, cell):
    return [path for path in (project / "build" / "gds" / f"{cell}.gds", project / "build" / "lef" / f"{cell}.lef")
            if path.exists()]


def refused_by_check(project, tmp_path, cell):
    result = nabix(project, "check", cell, path=fake_signoff(tmp_path / "bin"))
    assert result.returncode == 1
    assert "fake signoff" not in result.stdout
    assert f"{cell}:" in result.stderr and "nabix gen" in result.stderr
    return result


# SERIOUS CASES: A WRONG OR OLD VIEW MUST NEVER PASS
def test_flipped_direction_in_the_verilog_model_is_refused(project):
    shutil.copy(CASES / "flipped_direction" / "hv_inv_x1.v", project / "cells" / "hv_inv_x1" / "hv_inv_x1.v")
    result = nabix(project, "gen", "hv_inv_x1")
    assert result.returncode == 1
    assert "cells/hv_inv_x1/hv_inv_x1.v" in result.stderr and "cells/hv_inv_x1/hv_inv_x1.cdl" in result.stderr
    assert "Traceback" not in result.stderr
    assert views(project, "hv_inv_x1") == []


def test_rejected_layout_leaves_no_view(project, tmp_path):
    assert nabix(project, "gen", "hv_tap").returncode == 0
    assert len(views(project, "hv_tap")) == 2
    shutil.copy(CASES / "second_vss_label" / "layout.py", project / "cells" / "hv_tap" / "layout.py")
    result = nabix(project, "gen", "hv_tap")
    assert result.returncode == 1
    assert "port VSS of hv_tap has 2 labels" in result.stderr
    assert "Traceback" not in result.stderr
    assert views(project, "hv_tap") == []
    refused_by_check(project, tmp_path, "hv_tap")


def test_failed_lclayout_run_leaves_no_view(project, tmp_path):
    assert nabix(project, "gen", "hv_inv_x1").returncode == 0
    shutil.copy(CASES / "inv_m2" / "layout.sp", project / "cells" / "hv_inv_x1" / "layout.sp")
    result = nabix(project, "gen", "hv_inv_x1")
    assert result.returncode == 1
    assert "hv_inv_x1" in result.stderr
    assert "Traceback" not in result.stderr
    assert views(project, "hv_inv_x1") == []
    refused_by_check(project, tmp_path, "hv_inv_x1")


# PLACEMENTS LAND IN BUILD
def tree(folder):
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def test_faulted_copy_places_afresh_into_build(project):
    import subprocess

    from conftest import ROOT

    patch = ROOT / "tests" / "faults" / "fcepd_mn3_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    before = tree(project / "cells")
    result = nabix(project, "gen", "bc_nand3_fcepd")
    assert result.returncode == 0, result.stderr
    assert "bc_nand3_fcepd_nb: the stored placement no longer fits layout.sp" in result.stderr
    assert tree(project / "cells") == before
    built = json.loads((project / "build" / "placements" / "bc_nand3_fcepd" / "placement.json").read_text())
    devices = built["bc_nand3_fcepd_nb"]["transistor_nets"]
    assert "N3" not in devices and "N2" in devices
    assert built != json.loads(before["bc_nand3_fcepd/placement.json"])
    assert len(views(project, "bc_nand3_fcepd")) == 2
