from pathlib import Path

import pytest

from dobbin import linearity

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def step_sweep():
    return linearity.read_sweep(CASES / "ramp_step_512.txt")


def test_known_step_dnl(step_sweep):
    # the step is 3 ideal LSB, read against the endpoint LSB, which the step stretches by 2/1023
    expected = 3 * 1023 / 1025 - 1
    code, value = linearity.worst(linearity.dnl(step_sweep))
    assert code == 512
    assert value == pytest.approx(expected, abs=1e-6)


def test_known_step_inl(step_sweep):
    # codes 511 and 512 sit 1022/1025 LSB under and over the stretched line, the most of any code
    code, value = linearity.worst(linearity.inl(step_sweep))
    assert code in (511, 512)
    assert abs(value) == pytest.approx(1022 / 1025, abs=1e-6)
    assert linearity.inl(step_sweep)[511] == pytest.approx(-1022 / 1025, abs=1e-6)
    assert linearity.inl(step_sweep)[512] == pytest.approx(1022 / 1025, abs=1e-6)
    assert linearity.inl(step_sweep)[0] == 0.0


def test_step_at_coarse_boundary(step_sweep):
    boundaries = linearity.boundary_dnl(step_sweep)
    assert len(boundaries) == 31
    assert boundaries[512] == pytest.approx(3 * 1023 / 1025 - 1, abs=1e-6)
    assert abs(boundaries[480]) < 0.01


def test_boundary_codes_only(step_sweep):
    codes = linearity.boundary_codes()
    assert len(codes) == 64
    partial = {code: step_sweep[code] for code in codes}
    assert linearity.boundary_dnl(partial) == pytest.approx(linearity.boundary_dnl(step_sweep))


@pytest.mark.parametrize("values, key, value", [
    ({"a": 0.1, "b": -0.3, "c": 0.2}, "b", -0.3),
    ({"c": 0.2, "b": -0.3, "a": 0.1}, "b", -0.3),
    ({"a": -0.1, "b": 0.4, "c": -0.35}, "b", 0.4),
    ({"c": -0.35, "b": 0.4, "a": -0.1}, "b", 0.4),
])
def test_worst_in_both_orders(values, key, value):
    assert linearity.worst(values) == (key, value)


def test_truncated_sweep_fails():
    with pytest.raises(linearity.SweepError, match="1000 codes"):
        linearity.read_sweep(CASES / "ramp_truncated.txt")


def test_garbled_sweep_fails():
    with pytest.raises(linearity.SweepError):
        linearity.read_sweep(CASES / "ramp_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        linearity.read_sweep(tmp_path / "absent.txt")


def test_empty_and_nan_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(linearity.SweepError):
        linearity.read_sweep(empty)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 0.2\n1 nan\n")
    with pytest.raises(linearity.SweepError):
        linearity.read_sweep(nan, codes=[0, 1])
