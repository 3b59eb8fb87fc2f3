import importlib.util
import os

import pytest

_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout", "merge_fingers.py")
_SPEC = importlib.util.spec_from_file_location("merge_fingers", _PATH)
fingers = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(fingers)

NETLIST = """.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u
+ as=5p ps=12u w=10u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=1u pre_layout=0
X3 a b vss rppd l=10u w=0.5u
X4 a vss cap_cmim l=3.6u w=3.6u
.ends pair
"""


def devices(lines):
    return {words[0]: words for words in (line.split() for line in lines) if words and words[0].startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_add_up_in_the_first_finger_s_orientation():
    merged = devices(fingers.merge(NETLIST.splitlines()))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    first = parameters(merged["X0"])
    assert merged["X0"][1:5] == ["a", "g", "b", "vss"]
    assert float(first["w"]) == pytest.approx(20e-6)
    assert first["ng"] == "2"
    # X1 has drain and source the other way round: its source area is X0's drain side
    assert float(first["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(first["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(first["pd"]) == pytest.approx(4e-6 + 12e-6)
    assert float(first["ps"]) == pytest.approx(6e-6 + 8e-6)


def test_other_widths_and_other_devices_pass_unchanged():
    merged = devices(fingers.merge(NETLIST.splitlines()))
    assert float(parameters(merged["X2"])["w"]) == pytest.approx(5e-6)
    assert merged["X3"] == "X3 a b vss rppd l=10u w=0.5u".split()
    assert merged["X4"] == "X4 a vss cap_cmim l=3.6u w=3.6u".split()


def test_a_garbled_or_incomplete_finger_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=10u l=1u"])
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 a g b vss sg13_lv_nmos pd=4u as=2p ps=6u w=10u l=1u"])
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["+ w=1u"])


def test_a_missing_file_fails(tmp_path):
    assert fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
