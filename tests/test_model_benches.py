"""Measurements of the model benches: INL difference, Monte Carlo yields and the pooled unit sigma."""

import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mc_blocks  # noqa: E402
import model  # noqa: E402
import model_mc  # noqa: E402
from dobbin import linearity  # noqa: E402

LSB = 1.5 / 1024


def ramp(bumps=None):
    sweep = {code: 0.2 + (code + 0.5) * LSB for code in range(1024)}
    for code, lsb in (bumps or {}).items():
        sweep[code] += lsb * LSB
    return sweep


def test_inl_difference_known_bump():
    code, value = model.inl_difference(ramp({300: 0.5}), ramp())
    assert code == 300
    assert value == pytest.approx(0.5, abs=1e-9)


def test_inl_difference_sign_and_worst_in_both_orders():
    model_sweep, transistor_sweep = ramp({300: 0.3}), ramp({700: -0.5})
    assert model.inl_difference(model_sweep, transistor_sweep) == (700, pytest.approx(0.5, abs=1e-9))
    assert model.inl_difference(transistor_sweep, model_sweep) == (700, pytest.approx(-0.5, abs=1e-9))
    model_sweep, transistor_sweep = ramp({300: 0.5}), ramp({700: -0.3})
    assert model.inl_difference(model_sweep, transistor_sweep) == (300, pytest.approx(0.5, abs=1e-9))


def test_inl_difference_truncated_sweep_fails():
    truncated = ramp()
    del truncated[1023]
    with pytest.raises(linearity.SweepError):
        model.inl_difference(truncated, ramp())
    with pytest.raises(linearity.SweepError):
        model.inl_difference(ramp(), truncated)


def part(inl=0.2, dnl=0.1, boundary=0.1, residual=0.1, fail=0):
    entry = {"fail": fail}
    for state in ("trimmed", "untrimmed"):
        entry.update({f"inl_{state}": inl, f"dnl_{state}": dnl, f"dnl_boundary_{state}": boundary,
                      f"residual_mv_{state}": residual})
    return entry


def test_yields_count_each_limit():
    figures = [part(), part(inl=1.2), part(residual=0.6), part(boundary=0.5), part(fail=1)]
    result = model_mc.yields(figures, "trimmed")
    assert result["inl"] == pytest.approx(4 / 5)
    assert result["residual_mv"] == pytest.approx(4 / 5)
    assert result["dnl_boundary"] == pytest.approx(1.0)
    assert result["all"] == pytest.approx(2 / 5)


def test_yields_in_both_orders():
    figures = [part(inl=1.5), part(dnl=0.7), part()]
    assert model_mc.yields(figures, "trimmed") == model_mc.yields(list(reversed(figures)), "trimmed")


def test_pooled_ratio_sigma_known_answer():
    # two copies of three units, each position off its mean by exactly +-2 %
    rows = [[1.02, 2.04, 0.98], [0.98, 1.96, 1.02]]
    assert mc_blocks.pooled_ratio_sigma(rows) == pytest.approx(0.02 * math.sqrt(2), rel=1e-9)


def test_pooled_ratio_sigma_of_drawn_units():
    rng = random.Random(3)
    rows = [[1 + 0.004 * rng.gauss(0, 1) for _ in range(32)] for _ in range(400)]
    assert mc_blocks.pooled_ratio_sigma(rows) == pytest.approx(0.004, rel=0.03)


def test_garbled_tables_fail(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("index v(a) v(b)\n0 1.0 2.0\n1 1.1 oops\n")
    with pytest.raises(SystemExit):
        mc_blocks.read_table(table, ["v(a)", "v(b)"])
    with pytest.raises(SystemExit):
        model.read_table(table, 3)
    table.write_text("index v(a) v(b)\n0 1.0 2.0\n1 1.1\n")
    with pytest.raises(SystemExit):
        mc_blocks.read_table(table, ["v(a)", "v(b)"])
    with pytest.raises(SystemExit):
        model.read_table(table, 3)
