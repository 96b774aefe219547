from conftest import CASES, fake_signoff, nabix

CONFIG = CASES / "two_cells.toml"


def test_unknown_name_exits_2(project):
    result = nabix(project, "check", "nand9")
    assert result.returncode == 2
    assert "unknown cell or variant: nand9" in result.stderr


def test_output_and_exit_code_pass_through(project, tmp_path):
    assert nabix(project, "gen", "hv_fill").returncode == 0
    assert nabix(project, "gen", "hv_tap").returncode == 0
    result = nabix(project, "check", "hv_tap", "--config", str(CONFIG), path=fake_signoff(tmp_path / "bin"))
    assert result.returncode == 3
    assert result.stdout == (f"nabix check: signoff checks drc and lvs of every cell in {CONFIG} (hv_fill, hv_tap)\n"
                             f"fake signoff run {CONFIG} --only drc,lvs\nSIGNOFF FAIL fake\n")


def test_every_listed_cell_needs_current_views(project, tmp_path):
    assert nabix(project, "gen", "hv_tap").returncode == 0
    result = nabix(project, "check", "hv_tap", "--config", str(CONFIG), path=fake_signoff(tmp_path / "bin"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "hv_fill: no finished views in build; run nabix gen hv_fill" in result.stderr


def test_changed_source_makes_views_stale(project, tmp_path):
    assert nabix(project, "gen", "hv_fill").returncode == 0
    assert nabix(project, "gen", "hv_tap").returncode == 0
    script = project / "cells" / "hv_fill" / "layout.py"
    script.write_text(script.read_text() + "\n")
    result = nabix(project, "check", "hv_tap", "--config", str(CONFIG), path=fake_signoff(tmp_path / "bin"))
    assert result.returncode == 1
    assert "hv_fill: its views were built from other sources (cells/hv_fill/layout.py changed)" in result.stderr


def test_replaced_gds_is_not_current(project, tmp_path):
    assert nabix(project, "gen", "hv_fill").returncode == 0
    assert nabix(project, "gen", "hv_tap").returncode == 0
    (project / "build" / "gds" / "hv_fill.gds").write_bytes((project / "build" / "gds" / "hv_tap.gds").read_bytes())
    result = nabix(project, "check", "hv_tap", "--config", str(CONFIG), path=fake_signoff(tmp_path / "bin"))
    assert result.returncode == 1
    assert "build/gds/hv_fill.gds is not the file that gen wrote" in result.stderr


def test_missing_configuration_fails(project, tmp_path):
    result = nabix(project, "check", "hv_tap", "--config", str(tmp_path / "none.toml"))
    assert result.returncode == 1
    assert "none.toml: signoff configuration not found" in result.stderr


def test_missing_signoff_fails(project, tmp_path):
    assert nabix(project, "gen", "hv_fill").returncode == 0
    assert nabix(project, "gen", "hv_tap").returncode == 0
    result = nabix(project, "check", "hv_tap", "--config", str(CONFIG), path=str(tmp_path))
    assert result.returncode == 1
    assert "signoff is not on PATH" in result.stderr
