"""Placement of the boundaries samples among the model Monte Carlo's parts, on a fake sign-off run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import model_mc  # noqa: E402
import performance  # noqa: E402


def model_parts(count, scale):
    """count parts whose every figure runs evenly from scale / count to scale."""
    parts = []
    for index in range(1, count + 1):
        value = scale * index / count
        entry = {"fail": 0}
        for state in ("trimmed", "untrimmed"):
            entry.update({f"{name}_{state}": value for name in model_mc.FIGURES})
        parts.append(entry)
    return parts


def model_log(count, scale, seed=1):
    lines = ["# coarse unit drop 46.8388 mV", "zero_sigmas = 0", f"# {count} parts drawn with seed {seed}",
             "yield_all = 1.0000"] + model_mc.percentile_lines(model_parts(count, scale)) + ["coarse_halving_scale = 8"]
    return "\n".join(lines) + "\n"


def boundaries_log(inl, dnl, residual):
    return (f"trim_a = 31\ntrim_b = 33\nalign_uv = 0.1\nresidual_offset_mv = {residual:.5f}\n"
            f"residual_offset_untrimmed_mv = 0.9\ndnl_boundary_lsb = {dnl:.5f}\ninl_boundary_lsb = {inl:.5f}\n"
            f"dnl_boundary_untrimmed_lsb = 0.1\ninl_boundary_untrimmed_lsb = 0.5\n")


def fake_run(tmp_path, samples, models=((1000, 1.0), (1000, 2.0))):
    run = tmp_path / "dobbin_taps"
    for index, (count, scale) in enumerate(models, 1):
        folder = run / "spec" / "model_mc" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(model_log(count, scale, index))
    for where, figures in samples.items():
        folder = run / "spec" / "boundaries" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(boundaries_log(*figures))
    return run


def rows_of(text):
    """The table's rows as lists of cells."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows


def test_read_percentiles_of_model_mc_lines():
    table = performance.read_percentiles(model_log(1000, 1.0))
    assert set(table) == {(state, figure) for state in ("trimmed", "untrimmed") for figure in model_mc.FIGURES.values()}
    assert table["trimmed", "inl_boundary_lsb"][50.0] == pytest.approx(0.5)
    assert table["trimmed", "inl_boundary_lsb"][99.9] == pytest.approx(0.999)
    assert table["trimmed", "inl_boundary_lsb"][100.0] == pytest.approx(1.0)


def test_placement_known_answers():
    percentiles = performance.read_percentiles(model_log(1000, 1.0))["trimmed", "dnl_boundary_lsb"]
    assert performance.placement(percentiles, 0.5) == (50.0, 60.0, False)
    assert performance.placement(percentiles, 0.55) == (50.0, 60.0, False)
    assert performance.placement(percentiles, 0.995) == (99.5, 99.9, False)
    assert performance.placement(percentiles, 0.0001) == (0.0, 1.0, False)
    assert performance.placement(percentiles, 1.0) == (100.0, 100.0, False)
    assert performance.placement(percentiles, 1.2) == (100.0, 100.0, True)
    del percentiles[100.0]
    with pytest.raises(ValueError):
        performance.placement(percentiles, 0.5)


def test_placement_table_of_a_fake_run(tmp_path):
    samples = {"tt_sample_1": (0.3, 0.12, 0.2), "tt_sample_2": (1.5, 0.19, 0.45), "ss_hot_sample_1": (0.85, 0.05, 2.5)}
    run = fake_run(tmp_path, samples)
    rst = tmp_path / "performance.rst"
    rst.write_text(".. Written by doc/performance.py\n")
    performance.write_placement(run, rst)
    text = rst.read_text()
    assert text.startswith(".. Written by doc/performance.py\n")
    assert "1000 parts at tt sample 1 and 1000 parts at tt sample 2" in " ".join(text.split())
    rows = rows_of(text)
    assert rows[0] == ["Sample", "Figure", "Value", "Parts at or below, model tt sample 1",
                       "Parts at or below, model tt sample 2", "Beyond the worst part"]
    body = {(row[0], row[1]): row[2:] for row in rows[1:]}
    assert len(body) == 9
    assert body["tt sample 1", "``inl_boundary_lsb``"] == ["0.3", "30 to 40 %", "10 to 20 %", "no"]
    assert body["tt sample 2", "``inl_boundary_lsb``"] == ["1.5", "100 %", "70 to 80 %", "yes, model tt sample 1"]
    assert body["tt sample 2", "``dnl_boundary_lsb``"] == ["0.19", "10 to 20 %", "5 to 10 %", "no"]
    assert body["ss_hot sample 1", "``residual_offset_mv``"] == ["2.5", "100 %", "100 %",
                                                                "yes, model tt sample 1 and tt sample 2"]
    # samples in the order of the corners and then of the samples
    assert [row[0] for row in rows[1::3]] == ["tt sample 1", "tt sample 2", "ss_hot sample 1"]


def test_sample_order_is_numeric_and_by_corner(tmp_path):
    samples = {f"{corner}_sample_{index}": (0.3, 0.1, 0.1) for index in (10, 2, 1) for corner in ("ff_hot", "tt")}
    run = fake_run(tmp_path, samples)
    rst = tmp_path / "performance.rst"
    performance.write_placement(run, rst)
    assert [row[0] for row in rows_of(rst.read_text())[1::3]] == [
        "tt sample 1", "tt sample 2", "tt sample 10", "ff_hot sample 1", "ff_hot sample 2", "ff_hot sample 10"]


def test_model_log_without_percentiles_fails(tmp_path):
    run = fake_run(tmp_path, {"tt_sample_1": (0.3, 0.1, 0.1)})
    log = run / "spec" / "model_mc" / "tt_sample_2" / "command.log"
    text = log.read_text()
    log.write_text("\n".join(line for line in text.splitlines() if "dnl_boundary_lsb p90 " not in line))
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")
    log.write_text("\n".join(line for line in text.splitlines()
                             if not line.startswith("# percentile trimmed residual_offset_mv")))
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")
    log.unlink()
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")


def test_model_log_without_its_part_count_fails(tmp_path):
    run = fake_run(tmp_path, {"tt_sample_1": (0.3, 0.1, 0.1)})
    log = run / "spec" / "model_mc" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("# 1000 parts drawn", "# parts drawn"))
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")


@pytest.mark.parametrize("figure", performance.PLACED)
def test_boundaries_log_without_a_figure_fails(tmp_path, figure):
    run = fake_run(tmp_path, {"tt_sample_1": (0.3, 0.1, 0.1), "ff_hot_sample_2": (0.3, 0.1, 0.1)})
    log = run / "spec" / "boundaries" / "ff_hot_sample_2" / "command.log"
    text = log.read_text()
    log.write_text("\n".join(line for line in text.splitlines() if not line.startswith(f"{figure} =")))
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")
    log.write_text(text + f"{figure} = 0.2\n")
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")
    for garbled in ("nan", "0.2?"):
        log.write_text("\n".join(f"{figure} = {garbled}" if line.startswith(f"{figure} =") else line
                                 for line in text.splitlines()))
        with pytest.raises(SystemExit):
            performance.write_placement(run, tmp_path / "performance.rst")


def test_run_without_model_or_boundaries_folders_fails(tmp_path):
    run = fake_run(tmp_path, {}, models=((100, 1.0),))
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")
    run = fake_run(tmp_path / "other", {"tt_sample_1": (0.3, 0.1, 0.1)}, models=())
    with pytest.raises(SystemExit):
        performance.write_placement(run, tmp_path / "performance.rst")


def test_listing_of_one_two_and_four():
    assert performance.listing(["tt sample 1"]) == "tt sample 1"
    assert performance.listing(["a", "b"]) == "a and b"
    assert performance.listing(["a", "b", "c", "d"]) == "a, b, c and d"
