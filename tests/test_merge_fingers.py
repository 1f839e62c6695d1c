import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged(extracted_text):
    schematic = merge_fingers.schematic_devices((CASES / "merge_schematic.spice").read_text().splitlines())
    return merge_fingers.merge(extracted_text.splitlines(), schematic)


def test_fingers_merge_with_each_net_keeping_its_junctions():
    lines = merged((CASES / "merge_extracted.spice").read_text())
    main = next(line for line in lines if line.startswith("xmain "))
    # finger X1 has its drain on vss, so its drain junction belongs to vss
    assert main == "xmain drain a vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=8 as=8 pd=10 ps=10"


def test_drain_follows_the_schematic_not_the_extraction():
    lines = merged((CASES / "merge_extracted.spice").read_text())
    cascode = next(line for line in lines if line.startswith("xcascode "))
    assert cascode == "xcascode out b drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=3.5 as=1.5 pd=4.5 ps=2.5"


def test_capacitors_and_subcircuit_lines_stay():
    lines = merged((CASES / "merge_extracted.spice").read_text())
    assert lines[:2] == ["* pair, extracted", ".subckt pair a b out vss"]
    assert "X3 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in lines
    assert lines[-2:] == ["Cw0 drain vss 1.5e-15", ".ends pair"]
    assert sum("fet" in line for line in lines) == 2


def test_device_missing_from_the_schematic_fails():
    text = (CASES / "merge_extracted.spice").read_text().replace("X2 drain b out", "X2 drain a out")
    with pytest.raises(merge_fingers.NetlistError, match="no schematic sky130_fd_pr__nfet_g5v0d10v5 with gate a"):
        merged(text)


def test_garbled_parameter_fails():
    text = (CASES / "merge_extracted.spice").read_text().replace("ad=1 pd=2", "ad=one pd=2")
    with pytest.raises(merge_fingers.NetlistError, match="line 3: 'ad=one' is not a number"):
        merged(text)


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no transistor found"):
        merged("* empty\n.subckt pair a b out vss\n.ends pair\n")
