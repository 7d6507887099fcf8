import math

import pytest

from dobbin.settling import LSB, StepError, WaveformError, check_level, ideal_level, read_columns, settle_time

TAU = 100e-9
BAND = 0.5 * 1.5 / 1024


def step(start, final, edge=1e-6, end=5e-6, points=20001):
    times = [end * index / (points - 1) for index in range(points)]
    values = [start if t < edge else final + (start - final) * math.exp(-(t - edge) / TAU) for t in times]
    return times, values


@pytest.mark.parametrize("start, final", [(0.2, 1.7), (1.7, 0.2)])
def test_exponential_both_edges(start, final):
    times, values = step(start, final)
    seconds, settled = settle_time(times, values, 1e-6, 5e-6, BAND)
    assert settled == pytest.approx(final, abs=1e-9)
    assert seconds == pytest.approx(TAU * math.log(1.5 / BAND), rel=0.01)


def test_ringing_counts_last_exit():
    times, values = step(0.2, 1.7)
    values = [v + (3 * BAND if 3e-6 <= t < 3.1e-6 else 0.0) for t, v in zip(times, values)]
    seconds, _ = settle_time(times, values, 1e-6, 5e-6, BAND)
    assert seconds == pytest.approx(2.1e-6 - (5e-6 / 20000), rel=0.01)


def test_sparse_points_never_early():
    # raw simulator points 20 ns apart: the figure is the first point inside the band, at most one
    # step after the true entry and never before it
    times, values = step(0.2, 1.7, points=251)
    seconds, _ = settle_time(times, values, 1e-6, 5e-6, BAND)
    true = TAU * math.log(1.5 / BAND)
    assert true <= seconds <= true + 20e-9


def test_unsettled_reports_window():
    times, values = step(0.2, 1.7)
    values = [v + 3 * BAND * math.sin(2 * math.pi * 50e6 * t) for t, v in zip(times, values)]
    seconds, _ = settle_time(times, values, 1e-6, 5e-6, BAND)
    assert seconds == pytest.approx(4e-6)


def test_window_outside_waveform_fails():
    times, values = step(0.2, 1.7)
    with pytest.raises(WaveformError):
        settle_time(times, values, 1e-6, 6e-6, BAND)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.2\n1e-9 x\n")
    with pytest.raises(WaveformError):
        read_columns(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 0.2 1.7 0.2\n1e-9 0.2 1.7\n")
    with pytest.raises(WaveformError):
        read_columns(short, 3)
    with pytest.raises(WaveformError):
        read_columns(garbled, 3)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0.2\n2e-9 0.3\n1e-9 0.4\n")
    with pytest.raises(WaveformError):
        read_columns(backwards, 1)
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt", 1)


def test_columns_with_pins(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text(" 0.000000e+00  2.007e-01  1.69953e+00  2.00465e-01\n 1.0e-08  2.008e-01  1.69953e+00  2.00465e-01\n")
    times, (vout, vrefh, vrefl) = read_columns(path, 3)
    assert times == [0.0, 1e-8]
    assert vout == [0.2007, 0.2008]
    assert vrefh == [1.69953, 1.69953]
    assert vrefl == [0.200465, 0.200465]


def level(code):
    return 0.2 + (code + 0.5) * LSB


def test_level_against_nominal_pins():
    assert check_level(level(528), 528, 1.7, 0.2) == pytest.approx(0.0, abs=1e-9)
    assert check_level(level(528) + 0.5 * LSB, 528, 1.7, 0.2) == pytest.approx(0.5)
    assert check_level(level(528) - 0.5 * LSB, 528, 1.7, 0.2) == pytest.approx(-0.5)
    for error in (0.6, -0.6, 1.0, -1.0):
        with pytest.raises(StepError):
            check_level(level(528) + error * LSB, 528, 1.7, 0.2)
    with pytest.raises(StepError):
        check_level(math.nan, 528, 1.7, 0.2)


def test_level_from_pin_voltages():
    # 47 uA through each 10 Ohm feed: the ideal level follows the pins, not the sources
    vrefh, vrefl = 1.7 - 0.47e-3, 0.2 + 0.47e-3
    assert ideal_level(0, vrefh, vrefl) == pytest.approx(vrefl + 0.5 * (vrefh - vrefl) / 1024)
    assert check_level(ideal_level(0, vrefh, vrefl), 0, vrefh, vrefl) == pytest.approx(0.0, abs=1e-9)
    # on the sources' levels the pins' offset at code 0 is 0.32 LSB
    assert check_level(ideal_level(0, vrefh, vrefl), 0, 1.7, 0.2) == pytest.approx(0.47e-3 / LSB, rel=0.01)


def test_stuck_low_bit_0_fails_at_full_scale():
    vrefh, vrefl = 1.7 - 0.47e-3, 0.2 + 0.47e-3
    with pytest.raises(StepError):
        check_level(ideal_level(1022, vrefh, vrefl), 1023, vrefh, vrefl)
    with pytest.raises(StepError):
        check_level(ideal_level(1, vrefh, vrefl), 0, vrefh, vrefl)
