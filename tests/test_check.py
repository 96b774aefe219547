import os
import shutil
import subprocess
import sys

from conftest import CASES


def nabix(cwd, *args, path=None):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "nabix", *args], cwd=cwd, capture_output=True, text=True, env=env)


def test_unknown_name_exits_2(project):
    result = nabix(project, "check", "nand9")
    assert result.returncode == 2
    assert "unknown cell or variant: nand9" in result.stderr


def test_output_and_exit_code_pass_through(project, tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    shutil.copy(CASES / "fake_signoff", bin_dir / "signoff")
    result = nabix(project, "check", "nand3_fcepd", path=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    assert result.returncode == 3
    assert result.stdout == "fake signoff run signoff/hvlib.toml --only drc,lvs\nSIGNOFF FAIL fake\n"


def test_missing_signoff_fails(project, tmp_path):
    result = nabix(project, "check", "hv_inv_x1", path=str(tmp_path))
    assert result.returncode == 1
    assert "signoff is not on PATH" in result.stderr
