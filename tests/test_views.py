import json
import shutil
from pathlib import Path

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


def rebuilt_from(project, tmp_path, cell, case, says):
    """A cell built once, then rebuilt from CASE, which fails: neither view may stay, and check refuses."""
    assert nabix(project, "gen", cell).returncode == 0
    assert len(views(project, cell)) == 2
    shutil.copy(CASES / case, project / "cells" / cell / Path(case).name)
    result = nabix(project, "gen", cell)
    assert result.returncode == 1
    assert says in result.stderr
    assert "Traceback" not in result.stderr
    assert views(project, cell) == []
    refused_by_check(project, tmp_path, cell)


def test_rejected_layout_leaves_no_view(project, tmp_path):
    rebuilt_from(project, tmp_path, "hv_tap", "second_vss_label/layout.py", "port VSS of hv_tap has 2 labels")


def test_failed_lclayout_run_leaves_no_view(project, tmp_path):
    rebuilt_from(project, tmp_path, "hv_inv_x1", "inv_m2/layout.sp", "lclayout failed on hv_inv_x1")


# PLACEMENTS LAND IN BUILD
def tree(folder):
    return {str(p.relative_to(folder)): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


def test_faulted_copy_places_afresh_into_build(project):
    import subprocess

    from conftest import ROOT

    patch = ROOT / "tests" / "faults" / "fcepd_mn3_removed.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    # the fault acts on the shared driver, whose placement gen writes beside the gate's own
    before, parts = tree(project / "cells"), tree(project / "parts")
    result = nabix(project, "gen", "bc_nand3_fcepd")
    assert result.returncode == 0, result.stderr
    assert "fcepd_driver_nb: the stored placement no longer fits layout.sp" in result.stderr
    assert tree(project / "cells") == before and tree(project / "parts") == parts
    placements = project / "build" / "placements"
    built = json.loads((placements / "parts" / "fcepd_driver" / "placement.json").read_text())
    devices = built["fcepd_driver_nb"]["transistor_nets"]
    assert "N3" not in devices and "N2" in devices
    assert built != json.loads(parts["fcepd_driver/placement.json"])
    own = json.loads((placements / "bc_nand3_fcepd" / "placement.json").read_text())
    assert own == json.loads(before["bc_nand3_fcepd/placement.json"])
    assert len(views(project, "bc_nand3_fcepd")) == 2
