import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell a b vdd vss
X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 vss b a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.26u pre_layout=0
X3 a b vdd vdd sg13_lv_pmos ad=1p pd=4u
+ as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 a vss cap_cmim l=10u w=10u
Cw0 a b 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_in_parallel_become_one_device():
    text, before, after = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert (before, after) == (4, 3)
    assert "X1" not in merged
    assert "w=4u" in merged["X0"] and "ng=2" in merged["X0"]
    # X1 runs from vss to a, so its drain area adds to X0's source area
    assert "ad=2p" in merged["X0"] and "as=5p" in merged["X0"]
    assert "pd=8u" in merged["X0"] and "ps=14u" in merged["X0"]


def test_other_length_model_and_lines_are_kept():
    text, _, _ = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert "w=3u l=0.26u ng=1" in merged["X2"]
    assert "sg13_lv_pmos w=5u" in merged["X3"]
    assert merged["X4"] == "X4 a vss cap_cmim l=10u w=10u"
    assert "Cw0 a b 1.5e-15" in text and ".ends" in text


def test_a_device_without_its_sizes_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a b vss vss sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a b vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2x l=0.13u\n")
