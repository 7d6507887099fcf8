"""fine_load of the boundaries bench: the fine string's chain of units from FA to FB, found by nets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibrated  # noqa: E402

HEADER = ".subckt fine_string FA FB F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4 C0 C0B TAP VDDA VSS"
SWITCH = "XM1 F0 C0B SEL0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"


def chain_units():
    nodes = ["FA"] + [f"S{k}" for k in range(32)] + ["FB"]
    units = []
    for index, (first, second) in enumerate(zip(nodes, nodes[1:]), 1):
        length = "2.767e-05" if index in (1, 33) else "5.56e-05"
        units.append(f"XR{index} {first} {second} VSS rppd w=5e-07 l={length} m=1 b=0")
    return units


def write(tmp_path, lines):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(["* cells", HEADER] + lines + [".ends fine_string", ""]))
    return path


def test_plain_string(tmp_path):
    subcircuit, chain = calibrated.fine_load(write(tmp_path, chain_units() + [SWITCH]))
    assert subcircuit.count(" rppd ") == 33
    assert "XM1" not in subcircuit
    assert chain == [f"s{k}" for k in range(32)]


def test_tied_dummies_left_out(tmp_path):
    dummies = ["XRD1 VSS VSS VSS rppd w=5e-07 l=5.56e-05 m=1 b=0",
               "XRD2 FA FA VSS rppd w=5e-07 l=5.56e-05 m=1 b=0",
               "XRD3 S5 VSS VSS rppd w=5e-07 l=5.56e-05 m=1 b=0",
               "XRD4 FB DUMMY_END VSS rppd w=5e-07 l=5.56e-05 m=1 b=0"]
    units = chain_units()
    subcircuit, chain = calibrated.fine_load(write(tmp_path, dummies[:2] + units[:16] + dummies[2:] + units[16:]))
    lines = subcircuit.splitlines()
    assert lines[0] == ".subckt fine_load FA FB VSS" and lines[-1] == ".ends fine_load"
    assert lines[1:-1] == units
    assert len(chain) == 32


def test_missing_unit_stops(tmp_path):
    units = chain_units()
    with pytest.raises(SystemExit, match="no chain of rppd units from FA to FB"):
        calibrated.fine_load(write(tmp_path, units[:16] + units[17:]))


def test_shorted_unit_stops(tmp_path):
    # the unit between S3 and S4 replaced by a wire: a chain of 32 units
    units = [line.replace("S4", "S3") for line in chain_units() if not line.startswith("XR5 ")]
    with pytest.raises(SystemExit, match="expected 33 rppd units"):
        calibrated.fine_load(write(tmp_path, units))


def test_no_fine_string(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt coarse_string VREFH VREFL\n.ends coarse_string\n")
    with pytest.raises(SystemExit, match="no fine_string subcircuit"):
        calibrated.fine_load(path)
