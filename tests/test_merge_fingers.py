import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

HEAD = [".subckt cell A B VDDA VSS"]
TAIL = ["Cw0 A VSS 1e-15", ".ends cell"]


def devices(lines):
    return [line for line in lines if line.startswith("XM")]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_in_both_orientations_become_one_device():
    lines, kept, dropped = merge_fingers.merge(HEAD + [
        "X0 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u",
        "X1 VSS B A VSS sg13_hv_nmos ad=5p pd=12u as=7p ps=16u w=2u l=1u",
    ] + TAIL)
    assert (kept, dropped) == (1, 0)
    (line,) = devices(lines)
    assert line.split()[1:6] == ["A", "B", "VSS", "VSS", "sg13_hv_nmos"]
    values = {key: merge_fingers.value(text) for key, text in params(line).items() if key != "l"}
    assert values["w"] == pytest.approx(4e-6)
    assert values["ng"] == 2
    # the second finger is turned round, so its source diffusion joins the drain side
    assert values["ad"] == pytest.approx(8e-12)
    assert values["as"] == pytest.approx(8e-12)
    assert values["pd"] == pytest.approx(20e-6)
    assert values["ps"] == pytest.approx(20e-6)


def test_other_gate_or_length_stays_apart():
    lines, kept, _ = merge_fingers.merge(HEAD + [
        "X0 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 A VDDA VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X2 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u",
    ] + TAIL)
    assert kept == 3
    assert len(devices(lines)) == 3


def test_shorted_dummy_dropped_and_passives_kept():
    lines, kept, dropped = merge_fingers.merge(HEAD + [
        "X0 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X1 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u",
        "X2 A B rppd w=0.5u l=10u",
    ] + TAIL)
    assert (kept, dropped) == (1, 1)
    assert "X2 A B rppd w=0.5u l=10u" in lines
    assert "Cw0 A VSS 1e-15" in lines
    assert lines[0] == HEAD[0] and lines[-1] == TAIL[-1]


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X0 A B VSS VSS sg13_hv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=1u"] + TAIL)


def test_missing_geometry_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X0 A B VSS VSS sg13_hv_nmos w=2u l=1u"] + TAIL)


def test_truncated_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X0 A B VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u"])
