import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merged_extraction  # noqa: E402

EXTRACTED = """* preamp, extracted by Magic
.subckt preamp a b tail vdd vss
X0 a b tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=1 ps=5 w=20 l=0.7
X1 tail b a vdd sky130_fd_pr__pfet_01v8_lvt ad=3 pd=12 as=4 ps=14 w=20 l=0.7
X2 a b tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=4 l=1
X3 tail tail tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=20 l=0.7
X4 a vss vss sky130_fd_pr__res_high_po_1p41 l=10
Cw0 a b 1.5e-15
.ends preamp
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def test_fingers_join_in_either_orientation():
    merged = devices(merged_extraction.merge(EXTRACTED))
    assert len(merged) == 2
    pair = next(words for words in merged if "l=0.7" in words)
    sizes = dict(word.split("=") for word in pair[6:])
    assert pair[1:5] == ["a", "b", "tail", "vdd"]
    assert float(sizes["w"]) == 40 and sizes["nf"] == "2"
    # the second finger's drain is on tail, so its source area counts as drain here
    assert float(sizes["ad"]) == 2 + 4 and float(sizes["as"]) == 1 + 3
    assert float(sizes["pd"]) == 10 + 14 and float(sizes["ps"]) == 5 + 12


def test_other_length_dummy_and_passives():
    text = merged_extraction.merge(EXTRACTED)
    assert any("l=1" in words and "w=4" in words for words in devices(text))
    assert "tail tail tail" not in text
    assert "X4 a vss vss sky130_fd_pr__res_high_po_1p41 l=10" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.index("Xmerged") < text.index(".ends")


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        merged_extraction.merge(EXTRACTED.replace(" w=4 l=1", " l=1"))
    with pytest.raises(ValueError):
        merged_extraction.merge(EXTRACTED.replace(".ends preamp", ""))
    with pytest.raises(ValueError):
        merged_extraction.merge(".subckt empty a\n.ends\n")
