import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched(tmp_path, patch, path):
    target = tmp_path / path
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / path, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=tmp_path, check=True)
    return target.read_text()


def devices(text, model):
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    return [words for words in lines if words and words[-1] == model]


# the fault must still apply once the clamp's comments or devices move
def test_clamp_fault_leaves_one_forward_diode(tmp_path):
    text = patched(tmp_path, "tests/faults/clamp_string_one_diode_short.patch", "circuits/gate_clamp.spice")
    assert devices(text, "diodevdd_2kv") == [["xf1", "vss", "g", "vss", "diodevdd_2kv"]]
    assert len(devices(text, "diodevss_2kv")) == 1


def test_clamp_as_drawn_has_a_forward_string_of_two():
    assert len(devices((ROOT / "circuits/gate_clamp.spice").read_text(), "diodevdd_2kv")) == 2
