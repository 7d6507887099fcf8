"""Measurements of the model benches: INL and DNL differences, trim step, CAL_FAIL, Monte Carlo yields and
percentiles, and the pooled unit sigma."""

import importlib.util
import math
import random
import re
import statistics
import subprocess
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


def test_closed_loop_resistance_known_answer():
    # 1.2 kOhm: 50 nA out of the output drops it by 60 uV, 50 nA into it raises it by as much
    assert mc_blocks.closed_loop_resistance(0.95 - 60e-6, 0.95 + 60e-6) == pytest.approx(1.2e3, rel=1e-6)
    assert mc_blocks.closed_loop_resistance(0.95 - 60e-6, 0.95 + 60e-6, 100e-9) == pytest.approx(600, rel=1e-6)


def test_closed_loop_resistance_in_both_orders_and_bad_current():
    assert mc_blocks.closed_loop_resistance(0.95 + 60e-6, 0.95 - 60e-6) == pytest.approx(-1.2e3, rel=1e-6)
    for current in (0.0, -50e-9):
        with pytest.raises(ValueError):
            mc_blocks.closed_loop_resistance(0.95, 0.95, current)


def evaluate(expression, **nodes):
    """A B-source expression of ternaries, floor and arithmetic, evaluated in Python."""
    text = expression
    for name, value in nodes.items():
        text = text.replace(f"v({name})", repr(float(value)))
    while "?" in text:
        text = re.sub(r"\(([0-9.]+) < ([0-9.]+) \? ([0-9]+) : ([0-9]+)\)",
                      lambda match: match.group(3) if float(match.group(1)) < float(match.group(2)) else match.group(4),
                      text)
    return eval(text, {"floor": math.floor})


def test_level_and_load_expressions_pick_each_point():
    # two points a level, out of the output first, then into it
    for index, tap in enumerate(mc_blocks.LEVEL_TAPS):
        for point, sign in ((2 * index, 1), (2 * index + 1, -1)):
            assert evaluate(mc_blocks.level_expression(), level=point) == tap
            assert evaluate(mc_blocks.load_expression(), level=point, on=1) == sign
            assert evaluate(mc_blocks.load_expression(), level=point, on=0) == 0
    assert evaluate(mc_blocks.level_expression(), level=2 * mc_blocks.LEVEL_TAPS.index(16)) == 16
    assert mc_blocks.tap_level(16) == pytest.approx(mc_blocks.MID_LEVEL)


def level_copies(count=32, offset_spread=1e-3, shape_spread=0.2e-3, rcl_spread=0.05, seed=7):
    """Buffer copies with a random offset, a shape tilted against level and a scaled Rcl."""
    rng = random.Random(seed)
    copies = []
    for _ in range(count):
        offset, tilt, scale = rng.gauss(0, offset_spread), rng.gauss(0, shape_spread), 1 + rng.gauss(0, rcl_spread)
        copies.append({"offset": {tap: offset + tilt * (tap - 16) / 16 for tap in mc_blocks.LEVEL_TAPS},
                       "rcl": {tap: scale * (1000 + 20 * abs(tap - 16)) for tap in mc_blocks.LEVEL_TAPS}})
    return copies


def test_draw_levels_keeps_the_copies_covariance():
    vectors = model_mc.level_vectors(level_copies())
    rng = random.Random(11)
    draws = [model_mc.draw_levels(rng, vectors) for _ in range(20000)]
    offsets = [draw[0] for draw in draws]
    assert statistics.fmean(offsets) == pytest.approx(statistics.fmean(vector[0] for vector in vectors), abs=2e-5)
    assert statistics.stdev(offsets) == pytest.approx(statistics.stdev(vector[0] for vector in vectors), rel=0.03)

    # T0 and T32 lie either side of T16 on one tilt, so their deviations are opposite and equal
    low = [draw[1][0] for draw in draws]
    high = [draw[1][32] for draw in draws]
    assert statistics.correlation(low, high) == pytest.approx(-1.0, abs=1e-6)
    shape_sigma = statistics.stdev(vector[0] - vector[0] + vector[1] for vector in vectors)
    assert statistics.stdev(low) == pytest.approx(shape_sigma, rel=0.03)
    assert all(draw[1][16] == 0.0 for draw in draws)
    ratios = [draw[2][0] for draw in draws]
    assert statistics.fmean(ratios) == pytest.approx(1.0, abs=1e-3)
    assert statistics.stdev(ratios) == pytest.approx(statistics.stdev(vector[5] for vector in vectors), rel=0.03)


def test_draw_levels_of_identical_copies_is_the_nominal_shape():
    vectors = model_mc.level_vectors(level_copies(offset_spread=0, shape_spread=0, rcl_spread=0))
    offset, shape, rcl = model_mc.draw_levels(random.Random(3), vectors)
    assert offset == pytest.approx(0.0, abs=1e-15)
    assert all(value == pytest.approx(0.0, abs=1e-15) for value in shape.values())
    assert all(value == pytest.approx(1.0, abs=1e-12) for value in rcl.values())
    with pytest.raises(ValueError):
        model_mc.draw_levels(random.Random(3), vectors[:2])


def test_interpolate_between_the_levels():
    points = {0: 1.0, 1: 2.0, 16: 5.0, 31: -1.0, 32: 0.0}
    assert [model_mc.interpolate(points, tap) for tap in (0, 1, 16, 31, 32)] == [1.0, 2.0, 5.0, -1.0, 0.0]
    assert model_mc.interpolate(points, 6) == pytest.approx(3.0)
    assert model_mc.interpolate(points, 26) == pytest.approx(1.0)
    for tap in (-1, 33):
        with pytest.raises(ValueError):
            model_mc.interpolate(points, tap)


def fake_base():
    base = {"coarse": {k: k / 32 for k in range(33)}, "fine": {k: (k + 0.5) / 32 for k in range(32)}}
    for side in "ab":
        base[f"offset_{side}"] = {k: -12e-3 + 1e-6 * (k - 16) ** 2 for k in range(33)}
        base[f"step_{side}"] = {bit * 33 + k: 0.375e-3 * (1 << bit) for bit in range(6) for k in range(33)}
        base[f"rcl_{side}"] = {k: 1000.0 + 10 * abs(k - 16) for k in range(33)}
    return base


def fake_sigmas():
    sigmas = {"coarse_unit_sigma_pct": 0.1, "fine_unit_sigma_pct": 0.37, "trim_step_mean_mv": 0.375,
              "trim_step_sigma_pct": 6.0, "comp_offset_mean_mv": 0.0, "comp_offset_sigma_mv": 0.7,
              "comp_noise_mv": 0.048}
    sigmas.update({f"trim_bit{bit}_relative_sigma_pct": 0.5 for bit in range(6)})
    return sigmas


@pytest.mark.parametrize("side", "ab")
def test_draw_part_takes_shape_and_rcl_from_the_copies(side):
    base, sigmas = fake_base(), fake_sigmas()

    # identical copies: every part has the nominal shape and Rcl, as the draw before the level runs did
    vectors = model_mc.level_vectors(level_copies(offset_spread=0, shape_spread=0, rcl_spread=0))
    rng = random.Random(5)
    for _ in range(20):
        params = model_mc.draw_part(rng, base, sigmas, vectors)
        offsets = params[f"offset_{side}"]
        assert all(offsets[k] - offsets[16] == pytest.approx(base[f"offset_{side}"][k] - base[f"offset_{side}"][16],
                                                             abs=1e-12) for k in range(33))
        assert params[f"rcl_{side}"] == pytest.approx(base[f"rcl_{side}"], rel=1e-12)

    # copies with a tilt and an Rcl spread: T0 and T32 move against T16 part by part, and so does Rcl
    vectors = model_mc.level_vectors(level_copies())
    rng = random.Random(5)
    parts = [model_mc.draw_part(rng, base, sigmas, vectors) for _ in range(400)]
    for tap in (0, 32):
        shapes = [part[f"offset_{side}"][tap] - part[f"offset_{side}"][16] for part in parts]
        assert statistics.stdev(shapes) == pytest.approx(0.2e-3, rel=0.25)
        ratios = [part[f"rcl_{side}"][tap] / base[f"rcl_{side}"][tap] for part in parts]
        assert statistics.stdev(ratios) == pytest.approx(0.05, rel=0.25)
    # interpolated half way from T16 to T0
    shapes_8 = [part[f"offset_{side}"][8] - part[f"offset_{side}"][16] - base[f"offset_{side}"][8]
                + base[f"offset_{side}"][16] for part in parts]
    shapes_0 = [part[f"offset_{side}"][0] - part[f"offset_{side}"][16] - base[f"offset_{side}"][0]
                + base[f"offset_{side}"][16] for part in parts]
    assert shapes_8 == pytest.approx([value / 2 for value in shapes_0], abs=1e-12)


def test_the_two_buffers_draw_apart():
    vectors = model_mc.level_vectors(level_copies())
    params = model_mc.draw_part(random.Random(9), fake_base(), fake_sigmas(), vectors)
    assert params["offset_a"][0] != params["offset_b"][0]
    assert params["rcl_a"][0] != params["rcl_b"][0]


@pytest.mark.parametrize("code", [31, 32, 991, 992, 511, 512])
def test_inl_boundary_sees_a_bump_at_each_boundary_code(code):
    assert model_mc.inl_boundary(ramp({code: 0.4})) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("code", [30, 33, 300, 990])
def test_inl_boundary_leaves_other_codes_out(code):
    assert model_mc.inl_boundary(ramp({code: 0.4})) == pytest.approx(0.0, abs=1e-9)


def test_inl_boundary_of_a_truncated_sweep_fails():
    truncated = ramp()
    del truncated[32]
    with pytest.raises(KeyError):
        model_mc.inl_boundary(truncated)


def fake_kit(tmp_path, smm_rsh="1.5", smm_w="0.01", smm_l="0.01", rzspec="35e-6", section="res_typ_mismatch"):
    (tmp_path / "cornerRES.lib").write_text(
        f".LIB {section}\n  .param rsh_rppd  = 260.0\n\n.include resistors_mod_mismatch.lib\n.ENDL {section}\n")
    (tmp_path / "resistors_mod_mismatch.lib").write_text(
        ".subckt rhigh 1 2 bn\n+smm_rsh=5\n+smm_w=0.01\n+smm_l=0.01\n.ends rhigh\n\n"
        f".subckt rppd 1 2 bn\n+rzspec={rzspec}\n+xw=0.006\n+smm_rsh={smm_rsh} ; relative [%]\n"
        f"+smm_w={smm_w}  ; absolute [um]\n+smm_l={smm_l}\n.ends rppd\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt sample 1\n.lib {tmp_path / 'cornerRES.lib'} res_typ_mismatch\n")
    return header


def test_unit_area_law_known_answers(tmp_path):
    # sheet term alone, no heads: 1.5 % um over the square root of 8.006 um by 30.74 um
    header = fake_kit(tmp_path, smm_w="0", smm_l="0", rzspec="0")
    sigma, law = model_mc.unit_area_law(8e-6, 30.74e-6, header)
    assert sigma == pytest.approx(1.5 / math.sqrt(8.006 * 30.74), rel=1e-9)
    assert law["smm_rsh"] == 1.5 and law["rsh"] == 260.0

    # the kit's values: the resized unit near 0.098 %, the old 4 um by 15.25 um unit near 0.20 %
    header = fake_kit(tmp_path)
    assert model_mc.unit_area_law(8e-6, 30.74e-6, header)[0] == pytest.approx(0.0980, abs=2e-4)
    assert model_mc.unit_area_law(4e-6, 15.25e-6, header)[0] == pytest.approx(0.2013, abs=2e-4)


def test_unit_area_law_without_the_kit_fails(tmp_path):
    header = fake_kit(tmp_path, section="res_nokit")
    with pytest.raises(SystemExit):
        model_mc.unit_area_law(8e-6, 30.74e-6, header)
    header.write_text("* no resistor library\n")
    with pytest.raises(SystemExit):
        model_mc.unit_area_law(8e-6, 30.74e-6, header)
    header = fake_kit(tmp_path)
    (tmp_path / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_w=0.01\n.ends rppd\n")
    with pytest.raises(SystemExit):
        model_mc.unit_area_law(8e-6, 30.74e-6, header)


def test_coarse_unit_size(tmp_path):
    netlist = tmp_path / "cells.spice"
    units = "".join(f"XR{k + 1} T{k} T{k + 1} VSS rppd w=8e-06 l=3.074e-05 m=1 b=0\n" for k in range(3))
    netlist.write_text(f".subckt coarse_string VREFH VREFL T0 T1 T2 T3\n{units}.ends\n"
                       ".subckt fine_string FA FB\nXR1 FA S0 VSS rppd w=5e-07 l=2.767e-05 m=1 b=0\n.ends\n")
    assert model_mc.coarse_unit_size(netlist) == (8e-6, 3.074e-5)
    netlist.write_text(f".subckt coarse_string VREFH VREFL T0 T1 T2 T3\n{units}"
                       "XR9 T3 T4 VSS rppd w=4e-06 l=1.525e-05 m=1 b=0\n.ends\n")
    with pytest.raises(SystemExit):
        model_mc.coarse_unit_size(netlist)
    netlist.write_text(".subckt fine_string FA FB\n.ends\n")
    with pytest.raises(SystemExit):
        model_mc.coarse_unit_size(netlist)


def test_percentile_lines_carry_every_figure_and_state():
    figures = [part(inl=value / 100, boundary=value / 200) for value in range(1, 101)]
    for entry, value in zip(figures, range(1, 101)):
        entry["inl_boundary_trimmed"] = entry["inl_boundary_untrimmed"] = value / 400
    lines = model_mc.percentile_lines(figures)
    assert len(lines) == 2 * len(model_mc.FIGURES) * (len(model_mc.PERCENTS) + 1)
    assert "# percentile trimmed inl_lsb p50 = 0.50000" in lines
    assert "# percentile trimmed inl_lsb p99 = 0.99000" in lines
    assert "# percentile trimmed inl_lsb worst = 1.00000" in lines
    assert "# percentile untrimmed inl_boundary_lsb p90 = 0.22500" in lines
    assert "# percentile trimmed dnl_boundary_lsb p99.9 = 0.50000" in lines


def write_levels(folder, offsets, resistances, shift_t16=0.0, signs=(1, -1)):
    """levels.txt as wrdata writes it, every copy at the given offsets and Rcl, each level with the load
    out of the output and then into it."""
    names = [name for copy in range(mc_blocks.BUFFER_COPIES) for name in (f"v(in{copy})", f"v(out{copy})")]
    lines = ["v(level) " + " ".join(names)]
    for index, tap in enumerate(mc_blocks.LEVEL_TAPS):
        for point, sign in enumerate(signs):
            fields = [f"{2 * index + point}"]
            for copy in range(mc_blocks.BUFFER_COPIES):
                level = mc_blocks.tap_level(tap)
                out = level + offsets[copy][tap] + (shift_t16 if tap == 16 else 0.0) \
                    - sign * mc_blocks.LOAD_CURRENT * resistances[copy][tap]
                fields += [f"{level:.12e}", f"{out:.12e}"]
            lines.append(" ".join(fields))
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")


def test_levels_read_offset_and_rcl_of_every_copy(tmp_path):
    copies = level_copies(count=mc_blocks.BUFFER_COPIES)
    offsets = [copy["offset"] for copy in copies]
    resistances = [copy["rcl"] for copy in copies]
    write_levels(tmp_path, offsets, resistances)
    figures, notes, measured = {}, [], {}
    mc_blocks.levels(tmp_path, figures, notes, measured, [offset[16] for offset in offsets])
    for copy, entry in enumerate(measured["buffers"]):
        for tap in mc_blocks.LEVEL_TAPS:
            assert entry["offset"][tap] == pytest.approx(offsets[copy][tap], abs=1e-9)
            assert entry["rcl"][tap] == pytest.approx(resistances[copy][tap], rel=1e-5)
    assert figures["ibuf_offset_t0_sigma_mv"] == pytest.approx(
        statistics.stdev(offset[0] * 1e3 for offset in offsets), rel=1e-6)
    assert figures["ibuf_rcl_t32_mean_kohm"] == pytest.approx(
        statistics.fmean(resistance[32] for resistance in resistances) / 1e3, rel=1e-5)
    assert "ibuf_shape_t16_sigma_mv" not in figures
    assert figures["ibuf_shape_t31_sigma_mv"] == pytest.approx(
        statistics.stdev((offset[31] - offset[16]) * 1e3 for offset in offsets), rel=1e-5)


def test_levels_fail_on_a_t16_that_disagrees_with_the_trim_sweep(tmp_path):
    copies = level_copies(count=mc_blocks.BUFFER_COPIES)
    offsets = [copy["offset"] for copy in copies]
    write_levels(tmp_path, offsets, [copy["rcl"] for copy in copies], shift_t16=20e-6)
    with pytest.raises(SystemExit):
        mc_blocks.levels(tmp_path, {}, [], {}, [offset[16] for offset in offsets])


def test_levels_fail_on_a_missing_or_short_sweep(tmp_path):
    copies = level_copies(count=mc_blocks.BUFFER_COPIES)
    offsets = [copy["offset"] for copy in copies]
    write_levels(tmp_path, offsets, [copy["rcl"] for copy in copies])
    table = tmp_path / "levels.txt"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit):
        mc_blocks.levels(tmp_path, {}, [], {}, [offset[16] for offset in offsets])
    table.unlink()
    with pytest.raises(SystemExit):
        mc_blocks.levels(tmp_path, {}, [], {}, [offset[16] for offset in offsets])


def test_levels_fail_on_a_load_of_the_wrong_sign(tmp_path):
    # the load into the output first gives a negative Rcl
    copies = level_copies(count=mc_blocks.BUFFER_COPIES)
    offsets = [copy["offset"] for copy in copies]
    write_levels(tmp_path, offsets, [copy["rcl"] for copy in copies], signs=(-1, 1))
    with pytest.raises(SystemExit):
        mc_blocks.levels(tmp_path, {}, [], {}, [offset[16] for offset in offsets])


def liveness(module):
    """Spread over parts of each buffer's offset shape at T0 and its Rcl at T32, against the nominal."""
    base, sigmas = fake_base(), fake_sigmas()
    vectors = module.level_vectors(level_copies())
    rng = random.Random(13)
    parts = [module.draw_part(rng, base, sigmas, vectors) for _ in range(200)]
    spread = {}
    for side in "ab":
        nominal = base[f"offset_{side}"][0] - base[f"offset_{side}"][16]
        spread[side, "shape"] = statistics.pstdev(part[f"offset_{side}"][0] - part[f"offset_{side}"][16] - nominal
                                                  for part in parts)
        spread[side, "rcl"] = statistics.pstdev(part[f"rcl_{side}"][32] / base[f"rcl_{side}"][32] for part in parts)
    return spread


PLANTED_DRAWS = {
    "model_mc_nominal_shape": {("a", "shape"), ("a", "rcl"), ("b", "shape"), ("b", "rcl")},
    "model_mc_nominal_shape_a": {("a", "shape"), ("a", "rcl")},
    "model_mc_nominal_shape_b": {("b", "shape"), ("b", "rcl")},
    "model_mc_nominal_offset_shape": {("a", "shape"), ("b", "shape")},
    "model_mc_nominal_rcl": {("a", "rcl"), ("b", "rcl")},
}


def test_every_draw_is_live_in_the_product():
    assert all(value > 1e-5 for value in liveness(model_mc).values())


@pytest.mark.parametrize("patch", sorted(PLANTED_DRAWS))
def test_planted_nominal_draws_are_seen(tmp_path, patch):
    # the patch goes on a copy of model_mc.py, which is imported under its own name
    copy = tmp_path / "benches"
    copy.mkdir()
    (copy / "model_mc.py").write_text((ROOT / "benches" / "model_mc.py").read_text())
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / f"{patch}.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location(f"planted_{patch}", copy / "model_mc.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    spread = liveness(planted)
    dead = {key for key, value in spread.items() if value < 1e-12}
    assert dead == PLANTED_DRAWS[patch]
    assert all(spread[key] > 1e-5 for key in set(spread) - dead)


def test_levels_fail_on_an_input_at_the_wrong_level(tmp_path):
    copies = level_copies(count=mc_blocks.BUFFER_COPIES)
    offsets = [copy["offset"] for copy in copies]
    write_levels(tmp_path, offsets, [copy["rcl"] for copy in copies])
    table = tmp_path / "levels.txt"
    lines = table.read_text().splitlines()
    fields = lines[8].split()
    fields[1] = f"{mc_blocks.tap_level(32):.12e}"
    lines[8] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        mc_blocks.levels(tmp_path, {}, [], {}, [offset[16] for offset in offsets])
