import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def instance(path, name):
    lines = [line.split("$")[0].split() for line in (ROOT / path).read_text().splitlines()]
    found = [words for words in lines if words and words[0].lower() == name]
    assert len(found) == 1, f"{path} has {len(found)} lines for {name}"
    return found[0]


# the mirror ratio depends on M1's DC source resistance, so the bench must carry the amplifier's Ls
def test_mirror_bench_uses_the_amplifiers_source_coil():
    amplifier = instance("circuits/carrier_lna.spice", "xls")
    bench = instance("benches/lna_mirror.sp", "xls")
    assert amplifier[amplifier.index("coil"):] == bench[bench.index("coil"):]
    assert any(re.fullmatch(r"rfeed=\S+", word) for word in bench)
