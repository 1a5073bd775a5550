"""The layout script's latch-up check: every part of a diffusion within 20 um of a tie."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import ROOT

KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def draw(tmp_path, patch=None):
    """Runs a copy of layout/core.py, patched if asked, into tmp_path."""
    for tool in ("klayout", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; the layout tests need it")
    if not KLAYOUT_PATH.is_dir():
        pytest.fail(f"no kit under {KLAYOUT_PATH}")
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "core.py", tmp_path / "layout" / "core.py")
    if patch:
        subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "faults" / patch)],
                       check=True, capture_output=True)
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), GDS_DIR=str(tmp_path), PNG_DIR=str(tmp_path))
    return subprocess.run(["klayout", "-zz", "-r", str(tmp_path / "layout" / "core.py")],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600)


def test_drawn_blocks_keep_every_diffusion_near_a_tie(tmp_path):
    run = draw(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    for block in ("ota", "sink"):
        assert f"{block}: 0 um2 of nMOS diffusion to a substrate tie beyond 20 um" in run.stdout
        assert f"{block}: 0 um2 of pMOS diffusion to a well tie beyond 20 um" in run.stdout
        assert (tmp_path / f"{block}.gds").is_file()


def test_sink_without_its_tie_columns_stops_the_build(tmp_path):
    run = draw(tmp_path, "sink_tie_columns_dropped.patch")
    assert run.returncode != 0
    output = run.stdout + run.stderr
    assert "sink: nMOS diffusion to a substrate tie farther than 20 um" in output
    assert not (tmp_path / "sink.gds").exists()
