import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/lu_b/strip.py"
SCRIPT = ROOT / "layout/lu_b.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a python with the klayout module) is not set"
    return python


def stranded(tmp_path, gap):
    gds = tmp_path / "strip.gds"
    subprocess.run([klayout_python(), str(CASE), str(gds), str(gap)], check=True)
    result = subprocess.run([klayout_python(), str(SCRIPT), str(gds)], capture_output=True, text=True, check=True)
    match = re.fullmatch(r"lu_b_strip_um2 = ([0-9.]+)\n", result.stdout)
    assert match, result.stdout
    return float(match[1])


# tie 1.5 um beyond one end: the strip's last 22.5 um lie beyond 20 um, though one end is near
def test_far_end_of_a_long_strip_is_counted(tmp_path):
    assert stranded(tmp_path, 1.5) == pytest.approx(22.5, abs=0.1)


def test_strip_out_of_reach_is_counted_whole(tmp_path):
    assert stranded(tmp_path, 24.0) == pytest.approx(41.0, abs=0.01)


def test_tie_in_the_middle_of_the_strip_leaves_nothing(tmp_path):
    assert stranded(tmp_path, -21.0) == 0.0


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([klayout_python(), str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR" in result.stderr
