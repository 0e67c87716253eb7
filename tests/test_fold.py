"""Folding the extracted OTA's fingers."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("fold", Path(__file__).resolve().parent.parent / "layout" / "fold.py")
fold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fold)

FINGERS = [
    "* ota, extracted by Magic",
    ".subckt ota A B",
    "X0 a g b VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0",
    "X1 b g a VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=3u l=0.5u pre_layout=0",
    "X2 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0",
    "X3 a g b VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0",
    "Cw0 a b 5e-15",
    ".ends ota",
]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_on_the_same_nets_fold_with_their_junctions_on_the_right_nets():
    folded = devices(fold.fold(FINGERS))
    assert len(folded) == 2
    first = dict(word.split("=") for word in folded[0][6:])
    assert folded[0][1:4] == ["a", "g", "b"]
    assert (first["ng"], float(first["w"])) == ("2", pytest.approx(5e-6))
    assert float(first["ad"]) == pytest.approx(1e-12 + 1e-12)
    assert float(first["as"]) == pytest.approx(2e-12 + 3e-12)


def test_another_length_stays_apart_and_dummies_and_capacitors_are_handled():
    folded = fold.fold(FINGERS)
    assert [device[0] for device in devices(folded)] == ["X0", "X3"]
    assert "Cw0 a b 5e-15" in folded and folded[-1] == ".ends ota"


def test_a_garbled_or_incomplete_device_fails():
    with pytest.raises(ValueError, match="number"):
        fold.fold(["X0 a g b VSS sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=0.5u"])
    with pytest.raises(ValueError, match="no ps"):
        fold.fold(["X0 a g b VSS sg13_lv_nmos ad=1p pd=4u as=2p w=2u l=0.5u"])
    with pytest.raises(ValueError, match="single finger"):
        fold.fold(["X0 a g b VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u ng=2"])


def test_a_missing_netlist_fails(tmp_path):
    assert fold.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
