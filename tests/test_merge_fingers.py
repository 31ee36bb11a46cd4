import importlib.util
import os

import pytest

HERE = os.path.dirname(__file__)
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(HERE, "..", "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.6u
X1 vss g a vss sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=10u l=0.6u
X5 a g vss vss sg13_hv_nmos ad=3p pd=8u as=3p ps=8u w=10u l=0.6u
X2 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u
X6 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.6u
X3 b g vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u
X4 a b vss rppd l=78u w=1u
Cw0 a b 1e-16
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5].startswith("sg13"):
            found[fields[0]] = dict(field.split("=") for field in fields[6:])
    return found


def test_parallel_fingers_become_one_device():
    out = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    found = devices(out)
    assert set(found) == {"X0", "X2", "X3", "X6"}
    assert found["X0"]["w"] == "10u"
    assert found["X0"]["m"] == "3"
    assert found["X0"]["ad"] == "1.66667p"
    assert found["X0"]["as"] == "2.33333p"
    assert found["X0"]["pd"] == "5.33333u"
    assert found["X0"]["ps"] == "6.66667u"
    assert found["X2"]["m"] == "1"
    assert found["X6"]["w"] == "5u"
    assert found["X3"]["m"] == "1"


def test_other_lines_are_kept_in_order():
    out = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert out[0].startswith("* cell")
    assert "X4 a b vss rppd l=78u w=1u\n" in out
    assert out.index("X4 a b vss rppd l=78u w=1u\n") < out.index("Cw0 a b 1e-16\n")
    assert out[-1] == ".ends cell\n"


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g vss vss sg13_hv_nmos w=ten l=0.6u\n"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g vss vss sg13_hv_nmos w=1u l=0.6u ad=two\n"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("X0 a g vss vss sg13_hv_nmos w=1u l=0.6u\n")
    assert merge_fingers.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1
