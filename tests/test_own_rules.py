import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "own_rules.py"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a Metal1 scrap away from everything, since every checked cell must have Metal1
SCRAP = [("Metal1", (-100, -100, -99, -99))]


def write_gds(path, shapes, top="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, top="TOP"):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), top],
                            capture_output=True, text=True, check=False)
    lines = result.stdout.splitlines()
    assert lines, result.stderr
    return result.returncode, lines[:-1], lines[-1]


def check(tmp_path, shapes):
    return run(write_gds(tmp_path / "case.gds", SCRAP + shapes))


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def assert_clean(code, violations, summary):
    assert (code, violations) == (0, []), violations
    assert summary.endswith(": 0 violation(s) of 12 rules")


def assert_flags(code, violations, summary, rule, layer):
    assert code == 1, summary
    assert violations and all(line.split()[:2] == [rule, layer] for line in violations), violations
    assert summary.endswith(f": {len(violations)} violation(s) of 12 rules")


# LU.b

def test_strip_with_tie_at_one_end_fails(tmp_path):
    code, violations, summary = check(tmp_path, tie(0, 0, 2, 2) + nplus(2, 0, 47, 2))
    assert_flags(code, violations, summary, "LU.b", "Activ")
    assert violations[0].endswith("at (22.000, 0.000) to (47.000, 2.000)")


def test_area_25_um_from_a_tie_fails(tmp_path):
    code, violations, summary = check(tmp_path, tie(0, 0, 2, 2) + nplus(27, 0, 29, 2))
    assert_flags(code, violations, summary, "LU.b", "Activ")
    assert violations[0].endswith("at (27.000, 0.000) to (29.000, 2.000)")


@pytest.mark.parametrize("length, clean", [(19.99, True), (20.0, True), (20.01, False)])
def test_strip_end_at_tie_reach(tmp_path, length, clean):
    code, violations, summary = check(tmp_path, tie(0, 0, 2, 2) + nplus(2, 0, 2 + length, 2))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "LU.b", "Activ")


@pytest.mark.parametrize("length, clean", [(40.0, True), (40.02, False)])
def test_strip_between_two_ties(tmp_path, length, clean):
    shapes = tie(0, 0, 2, 2) + nplus(2, 0, 2 + length, 2) + tie(2 + length, 0, 4 + length, 2)
    code, violations, summary = check(tmp_path, shapes)
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "LU.b", "Activ")


@pytest.mark.parametrize("reach, clean", [(14.1, True), (14.2, False)])
def test_diagonal_distance_is_euclidean(tmp_path, reach, clean):
    # far corner at 19.94 um and 20.08 um from the tie corner, both inside a square grown by 20 um
    code, violations, summary = check(tmp_path, tie(0, 0, 2, 2) + nplus(3, 3, 2 + reach, 2 + reach))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "LU.b", "Activ")


def test_ties_everywhere_within_reach_pass(tmp_path):
    ring = tie(0, 0, 60, 2) + tie(0, 58, 60, 60) + tie(0, 0, 2, 60) + tie(58, 0, 60, 60)
    middle = tie(2, 29, 58, 31)
    fingers = nplus(5, 5, 55, 25) + nplus(5, 35, 55, 55)
    assert_clean(*check(tmp_path, ring + middle + fingers))


def test_p_plus_inside_nwell_is_no_tie(tmp_path):
    shapes = tie(0, 0, 2, 2) + [("NWell", (-1, -1, 3, 3))] + nplus(5, 0, 30, 2)
    code, violations, summary = check(tmp_path, shapes)
    assert_flags(code, violations, summary, "LU.b", "Activ")
    assert violations[0].endswith("at (5.000, 0.000) to (30.000, 2.000)")


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    assert_clean(*check(tmp_path, nplus(0, 0, 50, 2) + [("NWell", (-1, -1, 51, 3))]))


def test_tie_in_child_cell_counts_after_flattening(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    child = layout.create_cell("TIE")
    for layer in ("Activ", "pSD"):
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(0, 0, 2, 2))
    for x in (0, 42):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    top.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(2, 0, 42, 2))
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 44, 2))
    layout.write(str(tmp_path / "hier.gds"))
    assert_clean(*run(tmp_path / "hier.gds"))


# wide-line spacing on Metal1 to Metal5

LOWER = [("Metal1", "M1", 0.22, 0.3)] + [(f"Metal{n}", f"M{n}", 0.24, 0.39) for n in range(2, 6)]


def lines(layer, width, gap, run, other_width=None):
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, run, width)), (layer, (0, width + gap, run, width + gap + other_width))]


def test_metal1_wide_lines_0_2_apart_fail(tmp_path):
    code, violations, summary = check(tmp_path, lines("Metal1", 0.5, 0.2, 2))
    assert_flags(code, violations, summary, "M1.e", "Metal1")
    assert violations == ["M1.e    Metal1     space 0.200 um at (0.000, 0.500) to (2.000, 0.700)"]


def test_metal2_wide_lines_at_0_23_fail(tmp_path):
    code, violations, summary = check(tmp_path, lines("Metal2", 0.5, 0.23, 2))
    assert_flags(code, violations, summary, "M2.e", "Metal2")


@pytest.mark.parametrize("layer, prefix, space, width", LOWER)
@pytest.mark.parametrize("short, clean", [(0.001, False), (0, True)])
def test_wide_line_space_edge(tmp_path, layer, prefix, space, width, short, clean):
    code, violations, summary = check(tmp_path, lines(layer, 0.5, space - short, 2))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, f"{prefix}.e", layer)


@pytest.mark.parametrize("layer, prefix, space, width", LOWER)
@pytest.mark.parametrize("extra, clean", [(0.01, False), (0, True)])
def test_wide_line_width_edge(tmp_path, layer, prefix, space, width, extra, clean):
    code, violations, summary = check(tmp_path, lines(layer, width + extra, space - 0.01, 2, 0.2))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, f"{prefix}.e", layer)


@pytest.mark.parametrize("overlap, clean", [(1.0, True), (1.01, False)])
def test_wide_line_run_edge(tmp_path, overlap, clean):
    shapes = [("Metal2", (0, 0, 5, 0.5)), ("Metal2", (5 - overlap, 0.73, 8, 0.93))]
    code, violations, summary = check(tmp_path, shapes)
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "M2.e", "Metal2")


@pytest.mark.parametrize("layer, space", [("Metal1", 0.18), ("Metal2", 0.21), ("Metal5", 0.21)])
def test_narrow_lines_at_own_space_pass(tmp_path, layer, space):
    assert_clean(*check(tmp_path, lines(layer, 0.2, space, 20)))


def test_metal3_11_um_lines_at_0_5_fail(tmp_path):
    code, violations, summary = check(tmp_path, lines("Metal3", 11, 0.5, 11))
    assert_flags(code, violations, summary, "M3.f", "Metal3")


@pytest.mark.parametrize("layer, prefix", [(layer, prefix) for layer, prefix, _, _ in LOWER])
@pytest.mark.parametrize("gap, clean", [(0.599, False), (0.6, True)])
def test_very_wide_line_space_edge(tmp_path, layer, prefix, gap, clean):
    code, violations, summary = check(tmp_path, lines(layer, 11, gap, 11))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, f"{prefix}.f", layer)


@pytest.mark.parametrize("width, run, clean", [(10.0, 11, True), (10.01, 11, False),
                                               (11, 10.0, True), (11, 10.01, False)])
def test_very_wide_line_width_and_run_edges(tmp_path, width, run, clean):
    code, violations, summary = check(tmp_path, lines("Metal3", width, 0.5, run))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "M3.f", "Metal3")


# wide-line spacing on TopMetal2

def test_topmetal2_at_4_um_beside_6_um_line_fails(tmp_path):
    code, violations, summary = check(tmp_path, lines("TopMetal2", 6, 4, 60, 2))
    assert_flags(code, violations, summary, "TM2.bR", "TopMetal2")


@pytest.mark.parametrize("width, gap, run, clean", [
    (6, 4.99, 60, False), (6, 5.0, 60, True),
    (5.0, 4, 60, True), (5.01, 4, 60, False),
    (6, 4, 50.0, True), (6, 4, 50.01, False),
])
def test_topmetal2_edges(tmp_path, width, gap, run, clean):
    code, violations, summary = check(tmp_path, lines("TopMetal2", width, gap, run, 2))
    if clean:
        assert_clean(code, violations, summary)
    else:
        assert_flags(code, violations, summary, "TM2.bR", "TopMetal2")


# unreadable or incomplete input

def test_missing_file_fails(tmp_path):
    code, violations, summary = run(tmp_path / "absent.gds")
    assert code == 2 and not violations
    assert "no such file" in summary


def test_missing_top_cell_fails(tmp_path):
    code, _, summary = run(write_gds(tmp_path / "case.gds", SCRAP), top="OTHER")
    assert code == 2
    assert "no cell OTHER" in summary


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    code, _, summary = run(garbled)
    assert code == 2
    assert "cannot read" in summary


def test_truncated_file_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", SCRAP + lines("Metal2", 0.5, 0.3, 2)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    code, _, summary = run(cut)
    assert code == 2
    assert "cannot read" in summary


def test_layout_without_metal1_fails(tmp_path):
    code, _, summary = run(write_gds(tmp_path / "case.gds", lines("Metal2", 0.5, 0.3, 2)))
    assert code == 2
    assert summary.endswith("no shapes on Metal1")


NMOS = tie(0, 0, 2, 2) + nplus(3, 0, 6, 2) + [("GatPoly", (4, -0.5, 4.5, 2.5))]
PMOS = tie(10, 0, 13, 2) + [("GatPoly", (11, -0.5, 11.5, 2.5))]


def test_nmos_cell_without_nwell_passes(tmp_path):
    assert_clean(*check(tmp_path, NMOS))


def test_pmos_without_nwell_fails(tmp_path):
    code, _, summary = check(tmp_path, NMOS + PMOS)
    assert code == 2
    assert summary.endswith("no shapes on NWell")


def test_transistor_cell_without_psd_fails(tmp_path):
    shapes = [shape for shape in NMOS if shape[0] != "pSD"]
    code, _, summary = check(tmp_path, shapes)
    assert code == 2
    assert summary.endswith("no shapes on pSD")


def test_gatpoly_without_activ_fails(tmp_path):
    code, _, summary = check(tmp_path, [("GatPoly", (0, 0, 0.5, 5)), ("pSD", (0, 0, 1, 5))])
    assert code == 2
    assert summary.endswith("no shapes on Activ")


def test_complete_cmos_cell_passes(tmp_path):
    assert_clean(*check(tmp_path, NMOS + PMOS + [("NWell", (9, -1, 14, 3))]))
