"""Measurements of the model benches: INL and DNL differences, trim step, CAL_FAIL, Monte Carlo yields and
percentiles, and the pooled unit sigma."""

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


def test_dnl_difference_known_bump():
    # a bump of +0.5 LSB at code 300 is a step +0.5 LSB into it and -0.5 LSB out of it
    code, value = model.dnl_difference(ramp({300: 0.5}), ramp())
    assert code == 300
    assert value == pytest.approx(0.5, abs=1e-9)
    dnl = model.dnl_difference(ramp(), ramp({300: 0.5}))
    assert dnl == (300, pytest.approx(-0.5, abs=1e-9))


def test_dnl_difference_sign_and_worst_in_both_orders():
    model_sweep, transistor_sweep = ramp({300: 0.3}), ramp({700: -0.5})
    assert model.dnl_difference(model_sweep, transistor_sweep) == (700, pytest.approx(0.5, abs=1e-9))
    assert model.dnl_difference(transistor_sweep, model_sweep) == (700, pytest.approx(-0.5, abs=1e-9))
    model_sweep, transistor_sweep = ramp({300: 0.5}), ramp({700: -0.3})
    assert model.dnl_difference(model_sweep, transistor_sweep) == (300, pytest.approx(0.5, abs=1e-9))


def test_dnl_difference_sees_a_step_at_every_boundary():
    # 0.1 LSB more at each coarse boundary, as a current-flip term gives: the endpoint LSB grows by 3.1
    # LSB over 1023 codes, and each boundary step is 1.1 of the old LSB in the new one
    flip = {code: 0.1 * (code // 32) for code in range(1024)}
    gain = 1 + 3.1 / 1023
    code, value = model.dnl_difference(ramp(), ramp(flip))
    assert code % 32 == 0 and code > 0
    assert value == pytest.approx(1 - 1.1 / gain, abs=1e-9)
    assert value == pytest.approx(-0.0967, abs=1e-3)


def test_dnl_difference_truncated_sweep_fails():
    truncated = ramp()
    del truncated[512]
    with pytest.raises(linearity.SweepError):
        model.dnl_difference(truncated, ramp())
    with pytest.raises(linearity.SweepError):
        model.dnl_difference(ramp(), truncated)


def test_worst_differences_over_cases_in_both_orders():
    # steps +0.4, -0.3, -0.1 LSB at 600 to 602 and +0.2, -0.15, -0.05 LSB at 300 to 302, ties left out
    model_sweeps = {"calibrated": ramp({300: 0.2, 301: 0.05}), "forced": ramp({600: 0.4, 601: 0.1})}
    transistor_sweeps = {"calibrated": ramp(), "forced": ramp()}
    for tags in (["calibrated", "forced"], ["forced", "calibrated"]):
        worst = model.worst_differences(model_sweeps, transistor_sweeps, tags)
        assert worst["dnl"] == (pytest.approx(0.4, abs=1e-9), "forced", 600)
        assert worst["inl"] == (pytest.approx(0.4, abs=1e-9), "forced", 600)
    # the other way round, with the sign kept
    worst = model.worst_differences(transistor_sweeps, model_sweeps, ["calibrated", "forced"])
    assert worst["dnl"] == (pytest.approx(-0.4, abs=1e-9), "forced", 600)


def test_worst_differences_missing_case_fails():
    with pytest.raises(linearity.SweepError):
        model.worst_differences({"calibrated": ramp()}, {"calibrated": ramp()}, ["calibrated", "forced"])
    with pytest.raises(linearity.SweepError):
        model.worst_differences({"calibrated": ramp()}, {"calibrated": ramp()}, [])


def binary_steps(step, tap_scale=None):
    """Bit steps step * 2**bit at every tap, times tap_scale[k] where given."""
    scale = tap_scale or {}
    return {bit * model.TAPS + k: step * (1 << bit) * scale.get(k, 1.0)
            for bit in range(6) for k in range(model.TAPS)}


def test_trim_step_known_answer_at_the_mid_tap():
    # other taps twice and half the mid tap's steps must not enter
    steps = binary_steps(0.375e-3, {0: 2.0, 15: 0.5, 17: 2.0, 32: 0.5})
    assert model.trim_step(steps) == pytest.approx(0.375e-3, rel=1e-9)
    assert model.trim_step(binary_steps(-0.375e-3)) == pytest.approx(-0.375e-3, rel=1e-9)
    # a sixth bit 63 uV heavy moves the mean step by 1 uV
    steps[5 * model.TAPS + model.MID_TAP] += 63e-6
    assert model.trim_step(steps) == pytest.approx(0.376e-3, rel=1e-9)


def test_trim_step_missing_or_garbled_bit_fails():
    steps = binary_steps(0.375e-3)
    del steps[3 * model.TAPS + model.MID_TAP]
    with pytest.raises(ValueError):
        model.trim_step(steps)
    steps = binary_steps(0.375e-3)
    steps[0 * model.TAPS + model.MID_TAP] = float("nan")
    with pytest.raises(ValueError):
        model.trim_step(steps)


def fake_bench(monkeypatch, tmp_path, corner, fail, step=0.375e-3):
    """model.main with its block runs, model run and transistor comparison replaced."""
    params = {"step_a": binary_steps(step), "step_b": binary_steps(step * 1.1)}
    compared = []
    monkeypatch.setattr(model, "block_runs", lambda work, vdd, vddd: (params, ["a note"]))
    monkeypatch.setattr(model, "write_parameters", lambda path, values: None)
    monkeypatch.setattr(model, "run_model", lambda work, path, cases: ((31, 33, fail), {"calibrated": ramp({500: 0.25})}))
    monkeypatch.setattr(model, "compare", lambda *args: compared.append(args))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "3.3"), ("SIGNOFF_VDDD", "1.2"),
                        ("SIGNOFF_CORNER", corner)):
        monkeypatch.setenv(name, value)
    return compared


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot"])
def test_bench_fails_on_cal_fail_at_every_corner(monkeypatch, tmp_path, capsys, corner):
    compared = fake_bench(monkeypatch, tmp_path, corner, fail=1)
    with pytest.raises(SystemExit) as raised:
        model.main()
    assert raised.value.code not in (None, 0)
    out = capsys.readouterr().out
    # what it has is printed first
    assert "cal_fail = 1" in out
    assert "inl_lsb = 0.25000" in out
    assert len(compared) == (corner == "tt")


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_bench_prints_trim_step_and_passes_without_cal_fail(monkeypatch, tmp_path, capsys, corner):
    fake_bench(monkeypatch, tmp_path, corner, fail=0)
    model.main()
    out = capsys.readouterr().out
    # mean of buffer A at 0.375 mV and B at 0.4125 mV
    assert "trim_step_mv = 0.39375" in out
    assert "cal_fail = 0" in out
    assert "dnl_lsb = 0.25000" in out


def test_percentile_nearest_rank_known_answers():
    rng = random.Random(5)
    values = list(range(1, 101))
    rng.shuffle(values)
    # 100 parts: the 99th percentile is the 99th smallest, not the worst
    assert model_mc.percentile(values, 99) == 99
    assert model_mc.percentile(values, 50) == 50
    assert model_mc.percentile(values, 100) == 100
    assert model_mc.percentile(values, 58) == 58
    assert model_mc.percentile(values, 0.5) == 1
    assert model_mc.percentile(list(range(1, 11)), 99) == 10
    assert model_mc.percentile(list(range(1, 11)), 50) == 5
    assert model_mc.percentile(list(range(1000)), 99) == 989
    assert model_mc.percentile([3.0], 99) == 3.0


def test_percentile_in_both_orders():
    values = [0.9, 0.1, 0.5, 0.7, 0.3]
    assert model_mc.percentile(values, 80) == model_mc.percentile(list(reversed(values)), 80) == 0.7
    assert model_mc.percentile(sorted(values), 50) == model_mc.percentile(sorted(values, reverse=True), 50) == 0.5


def test_percentile_bad_input_fails():
    with pytest.raises(ValueError):
        model_mc.percentile([], 99)
    with pytest.raises(ValueError):
        model_mc.percentile([1.0, float("nan")], 99)
    with pytest.raises(ValueError):
        model_mc.percentile([1.0, 2.0], 0)
    with pytest.raises(ValueError):
        model_mc.percentile([1.0, 2.0], 101)


def test_describe_prints_the_nearest_rank_percentiles():
    figures = [part(inl=value / 100) for value in range(100, 0, -1)]
    text = model_mc.describe(figures, "inl", "trimmed")
    assert "median 0.5000" in text
    assert "99th percentile 0.9900" in text
    assert "worst 1.0000" in text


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


def test_transistor_sweeps_save_the_output():
    # the calibration's save list holds for the sweeps too; a sweep without v(vout) restarts at every code
    lines = model.transistor_control(1.2).splitlines()
    first_sweep = next(index for index, line in enumerate(lines) if line.startswith("dc vcode"))
    saves = [line.split()[1:] for line in lines[:first_sweep] if line.startswith("save ")]
    assert any("vout" in names for names in saves)
    tags = [line.split()[2] for line in lines if line.startswith("echo READBACK sweep_")]
    assert tags == ["sweep_calibrated"] + [f"sweep_{tag}" for tag, _, _ in model.FORCED]
