import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
LSB = 1.5 / 1024


def load(name):
    spec = importlib.util.spec_from_file_location(name, PLOTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


layout_plot = load("plot_layout")
settling_plot = load("plot_settling")
loop_plot = load("plot_loop")
monte_carlo_plot = load("plot_monte_carlo")


# label placement
def test_spread_leaves_separate_names_alone():
    assert layout_plot.spread([30.0, 0.0, 10.0], 5) == [30.0, 0.0, 10.0]


def test_spread_centres_a_crowd_on_its_mean():
    placed = layout_plot.spread([10.0, 10.5, 11.0], 4)
    assert placed == pytest.approx([6.5, 10.5, 14.5])


def test_spread_keeps_order_and_pitch():
    positions = [27 + 2.3 * index for index in range(12)] + [20.0, 4.0]
    placed = layout_plot.spread(positions, 4)
    ordered = sorted(zip(positions, placed))
    assert [place for _, place in ordered] == sorted(placed)
    assert all(b - a >= 4 - 1e-9 for (_, a), (_, b) in zip(ordered, ordered[1:]))


def test_spread_of_nothing():
    assert layout_plot.spread([], 4) == []


@pytest.mark.parametrize("span, length", [(58.5, 50), (20.5, 20), (3.9, 2), (100, 100), (0.7, 0.5)])
def test_round_length(span, length):
    assert layout_plot.round_length(span) == pytest.approx(length)


def test_nearest_side_prefers_bottom_at_a_corner():
    assert layout_plot.nearest_side(1, 1, 0, 0, 82, 74) == "bottom"
    assert layout_plot.nearest_side(0.15, 34, 0, 0, 82, 74) == "left"
    assert layout_plot.nearest_side(81.85, 58.1, 0, 0, 82, 74) == "right"
    assert layout_plot.nearest_side(-1, 375.2, -117, 0, 117, 375.7) == "top"


def test_pin_labels_one_a_net_nearest_the_edge():
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("cell")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
    metal = layout.layer(8, 25)
    top.shapes(metal).insert(db.DText("VSS", db.DTrans(db.DVector(5, 5))))
    top.shapes(metal).insert(db.DText("VSS", db.DTrans(db.DVector(5, 0.5))))
    top.shapes(layout.layer(10, 25)).insert(db.DText("OUT", db.DTrans(db.DVector(19.5, 6))))
    child = layout.create_cell("child")
    child.shapes(metal).insert(db.DText("INNER", db.DTrans(db.DVector(1, 1))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    labels = layout_plot.pin_labels(top)
    assert sorted(labels) == [("OUT", pytest.approx(19.5), pytest.approx(6)),
                              ("VSS", pytest.approx(5), pytest.approx(0.5))]


# netlist sources
def test_netlist_source_names_the_extracted_cells(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench settling\n* ibuf, extracted by the project\n"
                                          "* ibuf\n* comp, extracted by the project\n* obuf\n")
    for module in (settling_plot, loop_plot, load("plot_linearity")):
        assert module.netlist_source(tmp_path).startswith("ibuf and comp extracted (Magic")


def test_netlist_source_of_schematics_only(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench settling\n* ibuf\n* comp\n")
    assert settling_plot.netlist_source(tmp_path) == "every block from its schematic"


def test_netlist_source_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit, match="cells.spice"):
        loop_plot.netlist_source(tmp_path)


# settling error
def test_step_error_against_own_final():
    tau = 100e-9
    times = [index * 1e-9 for index in range(8001)]
    values = [0.2 if t < 2e-6 else 1.7 - 1.5 * math.exp(-(t - 2e-6) / tau) for t in times]
    micro, error, settle = settling_plot.step_error(times, values, 2e-6, 6e-6)
    assert micro[0] == pytest.approx(0)
    assert micro[-1] == pytest.approx(4)
    assert error[-1] == pytest.approx(0, abs=1e-6)
    assert error[0] == pytest.approx(-1.5 / LSB, rel=1e-3)
    assert settle == pytest.approx(tau * math.log(1.5 / (0.5 * LSB)) * 1e6, rel=0.01)


def test_corner_of_sample_folder():
    assert monte_carlo_plot.corner_of(Path("/run/spec/model_mc/tt_sample_3")) == "tt"
    assert monte_carlo_plot.corner_of(Path("ss_cold_sample_12")) == "ss_cold"


def test_read_loop_rejects_garbled_lines(tmp_path):
    path = tmp_path / "loop_obuf.txt"
    path.write_text("10 100 10 -90\n20 94\n")
    with pytest.raises(SystemExit, match="unexpected line"):
        loop_plot.read_loop(path)


# missing inputs
@pytest.mark.parametrize("script, arguments", [
    ("plot_linearity", ["{missing}", "{out}"]),
    ("plot_settling", ["{out}", "{missing}"]),
    ("plot_loop", ["{missing}", "{out}"]),
    ("plot_monte_carlo", ["{out}", "{missing}"]),
    ("plot_layout", ["{missing}/cell.gds", "cell", "{out}"]),
])
def test_missing_input_fails_without_a_plot(tmp_path, script, arguments):
    out = tmp_path / "plot.png"
    filled = [argument.format(missing=tmp_path / "absent", out=out) for argument in arguments]
    result = subprocess.run([sys.executable, str(PLOTS / f"{script}.py"), "--run", "test", *filled],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not out.exists()


def test_run_name_is_required(tmp_path):
    result = subprocess.run([sys.executable, str(PLOTS / "plot_loop.py"), str(tmp_path), str(tmp_path / "a.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "--run" in result.stderr


def test_leader_leaves_by_the_nearest_edge():
    box = db.DBox(0, 0, 82, 74)
    assert layout_plot.leader("left", 0.15, 34, 30, box, 3) == [(0.15, 34), (0, 34), (-1, 34), (-3, 30)]
    assert layout_plot.leader("top", 40, 73.5, 42, box, 3) == [(40, 73.5), (40, 74), (40, 75), (42, 77)]


def test_monte_carlo_sample_without_parts_fails(tmp_path):
    (tmp_path / "parts.csv").write_text("inl_trimmed,dnl_trimmed\n")
    with pytest.raises(SystemExit, match="no parts"):
        monte_carlo_plot.read_parts(tmp_path)


def test_loop_code_reads_the_plotted_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("# obuf code 16 crossover 1.5E+06 Hz margin 74.7 deg\n# obuf loop plot at code 16\n")
    assert loop_plot.loop_code(log) == 16


@pytest.mark.parametrize("text", ["", "# obuf loop plot at code 16\n# obuf loop plot at code 0\n"])
def test_loop_code_needs_exactly_one_line(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        loop_plot.loop_code(log)


def test_loop_code_needs_the_log(tmp_path):
    with pytest.raises(SystemExit):
        loop_plot.loop_code(tmp_path / "run.log")


# boundaries plot: the sample where the trims move the INL most
def write_sample(folder, bow_untrimmed):
    from dobbin import linearity
    folder.mkdir(parents=True)
    for tag, bow in (("trimmed", 0.1), ("untrimmed", bow_untrimmed)):
        lines = []
        for code in linearity.boundary_codes():
            error = bow * math.sin(math.pi * code / 1023)
            lines.append(f"{code} {0.2 + (code + error) * LSB:.9e}\n")
        (folder / f"sweep_{tag}.txt").write_text("".join(lines))


def test_boundaries_plot_picks_the_largest_trim_effect(tmp_path):
    sys.path.insert(0, str(ROOT))
    boundaries_plot = load("plot_boundaries")
    write_sample(tmp_path / "tt_sample_1", 0.5)
    write_sample(tmp_path / "ss_hot_sample_2", 2.0)
    write_sample(tmp_path / "ff_hot_sample_1", 1.0)
    assert boundaries_plot.pick_sample(tmp_path).name == "ss_hot_sample_2"


def test_boundaries_plot_needs_both_sweeps(tmp_path):
    boundaries_plot = load("plot_boundaries")
    write_sample(tmp_path / "tt_sample_1", 0.5)
    (tmp_path / "tt_sample_1" / "sweep_untrimmed.txt").unlink()
    with pytest.raises(SystemExit):
        boundaries_plot.pick_sample(tmp_path)


def test_boundaries_plot_needs_a_sample(tmp_path):
    boundaries_plot = load("plot_boundaries")
    with pytest.raises(SystemExit):
        boundaries_plot.pick_sample(tmp_path)
