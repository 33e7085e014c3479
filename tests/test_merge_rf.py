import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/merge_rf"
SCRIPT = ROOT / "layout/merge_rf.py"
# Hand-written inputs in the form of Magic's output, each copied under the name that Magic gives
# it; flat.ext is kept as flat_ext.txt, so that no tracked file passes for extraction output.
TEXTS = {"flat_ext.txt": "flat.ext", "flat.spice": "flat.spice", "extract.log": "extract.log",
         "extracted.spice": "extracted.spice", "schematic.spice": "schematic.spice"}

MERGED = "X1 x g s vss sg13_lv_nmos ad=0.47p pd=2.94u as=0.6p ps=4.6u w=2u l=0.13u ng=2 pre_layout=0 rfmode=1"
DUMMY_EXT = [
    'device msubckt sg13_lv_nmos 2060 0 2061 1 l=26 w=200 "label2x" "label2x" 52 0 "label2x" 0 0 "label2x" 400 12000,460',
    'device msubckt sg13_lv_nmos 2180 0 2181 1 l=26 w=200 "label2x" "label2x" 52 0 "label2x" 0 0 "label2x" 400 9400,294',
]
DUMMY_FLAT = [
    "X3 label2x label2x label2x label2x sg13_lv_nmos ad=0.3p pd=2.3u as=5p ps=20u w=1u l=0.13u",
    "X4 label2x label2x label2x label2x sg13_lv_nmos ad=0.235p pd=1.47u as=0 ps=0 w=1u l=0.13u",
]


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE (a python with the klayout module) is not set"
    return python


def run_case(tmp_path, fingers=2, copies=1, edits=()):
    """The tiny case with (file, old, new) edits; returns the finished process and the output path."""
    for case, name in TEXTS.items():
        shutil.copy(CASE / case, tmp_path / name)
    for name, old, new in edits:
        text = (tmp_path / name).read_text()
        assert old in text, old
        (tmp_path / name).write_text(text.replace(old, new, 1) if old else text + new)
    gds = tmp_path / "tiny.gds"
    subprocess.run([klayout_python(), str(CASE / "draw.py"), str(gds), str(fingers), str(copies)], check=True)
    out = tmp_path / "merged" / "tiny.spice"
    result = subprocess.run([klayout_python(), str(SCRIPT), "tiny", "--gds", str(gds), "--magic", str(tmp_path),
                             "--netlist", str(tmp_path / "extracted.spice"), "--schematic", str(tmp_path / "schematic.spice"),
                             "--out", str(out)], capture_output=True, text=True)
    return result, out


def assert_refused(result, out, words):
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ERROR"), result.stderr
    assert words in lines[0]
    assert not out.parent.exists()


# KNOWN MERGE
def test_two_fingers_become_one_cell(tmp_path):
    result, out = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert MERGED in lines
    assert not any(line.startswith("X2 ") for line in lines)
    assert "X0 y g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0" in lines
    assert "Cw0 g s 1.5e-15" in lines
    assert "1 x sg13_lv_nmos w=2u l=0.13u ng=2 on x g s vss" in result.stdout


def test_dummy_cell_keeps_its_fingers(tmp_path):
    result, out = run_case(tmp_path, copies=2, edits=[
        ("flat.ext", "", "\n".join(DUMMY_EXT) + "\n"),
        ("flat.spice", ".ends", "\n".join(DUMMY_FLAT) + "\n.ends"),
        ("extracted.spice", ".ends", "".join(line.replace("label2x", "vss") + " pre_layout=0\n" for line in DUMMY_FLAT) + ".ends"),
    ])
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert MERGED in text
    assert "X3 vss vss vss vss sg13_lv_nmos" in text and "X4 vss vss vss vss sg13_lv_nmos" in text
    assert "1 dummy cells" in result.stdout


# REFUSED CASES
def test_finger_count_unlike_the_drawn_ng(tmp_path):
    result, out = run_case(tmp_path, fingers=3)
    assert_refused(result, out, "has 2 fingers in the extraction, drawn with ng=3")


@pytest.mark.parametrize("edits, words", [
    ([("schematic.spice", "xmp y g vss vss sg13_lv_nmos w=1u l=0.13u\n", "")], "outside every drawn RF cell"),
    ([("flat.ext", "1000 0 1001 1", "-100 -100 -99 -99")], "on none of its gates"),
])
def test_left_over_finger(tmp_path, edits, words):
    result, out = run_case(tmp_path, edits=edits)
    assert_refused(result, out, words)


def test_schematic_cell_with_no_drawn_cell(tmp_path):
    extra = "xm2 x g s vss sg13_lv_nmos w=2u l=0.13u ng=2 rfmode=1\n"
    result, out = run_case(tmp_path, edits=[("schematic.spice", ".ends", extra + ".ends")])
    assert_refused(result, out, "missing device: xm2")


def test_drawn_cell_with_no_fingers(tmp_path):
    result, out = run_case(tmp_path, copies=2)
    assert_refused(result, out, "missing device: the rfnmos at (10.000, 0.000) has no fingers")


@pytest.mark.parametrize("edits", [
    [("flat.ext", "l=26 w=200", "l=26 w=2x0")],
    [("flat.ext", '"label1x" 200 12000,460\n', '"label1x" 200\n')],
    [("extracted.spice", "ad=0.235p", "ad=0.235q")],
    [("flat.spice", "X0 a_1000_0# label0x label2x label2x sg13_lv_nmos", "X0 a_1000_0#")],
])
def test_unreadable_line(tmp_path, edits):
    result, out = run_case(tmp_path, edits=edits)
    assert_refused(result, out, "cannot read")
