import math

import pytest

from dobbin.settling import LSB, VREFL, StepError, WaveformError, check_level, check_swing, read_waveform, settle_time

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
        read_waveform(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0.2\n2e-9 0.3\n1e-9 0.4\n")
    with pytest.raises(WaveformError):
        read_waveform(backwards)
    with pytest.raises(FileNotFoundError):
        read_waveform(tmp_path / "absent.txt")


def level(code):
    return VREFL + (code + 0.5) * LSB


def full_scale_finals(times, values):
    rise = settle_time(times, values, 1e-6, 5e-6, BAND)[1]
    fall = settle_time(times, values, 5e-6, 9e-6, BAND)[1]
    return rise, fall


def up_and_down(low, high, points=40001):
    end = 9e-6
    times = [end * index / (points - 1) for index in range(points)]
    values = []
    for t in times:
        if t < 1e-6:
            values.append(low)
        elif t < 5e-6:
            values.append(high + (low - high) * math.exp(-(t - 1e-6) / TAU))
        else:
            values.append(low + (high - low) * math.exp(-(t - 5e-6) / TAU))
    return times, values


def test_full_scale_steps_pass():
    rise, fall = full_scale_finals(*up_and_down(level(0), level(1023)))
    assert check_swing(rise, fall, 1023, 0) == pytest.approx(1023 * LSB, rel=1e-6)


def test_flat_output_fails():
    # settles at once, so settle_time alone reports 0 us on both edges
    times, values = up_and_down(0.2007, 0.2007)
    rise, fall = full_scale_finals(times, values)
    assert settle_time(times, values, 1e-6, 5e-6, BAND)[0] == 0.0
    with pytest.raises(StepError):
        check_swing(rise, fall, 1023, 0)


def test_half_height_step_fails():
    rise, fall = full_scale_finals(*up_and_down(level(0), level(512)))
    with pytest.raises(StepError):
        check_swing(rise, fall, 1023, 0)


def test_swapped_finals_fail():
    rise, fall = full_scale_finals(*up_and_down(level(0), level(1023)))
    with pytest.raises(StepError):
        check_swing(fall, rise, 1023, 0)


def test_swing_tolerance_edges():
    want = 1023 * LSB
    check_swing(0.2 + 0.995 * want, 0.2, 1023, 0)
    with pytest.raises(StepError):
        check_swing(0.2 + 0.985 * want, 0.2, 1023, 0)
    with pytest.raises(StepError):
        check_swing(0.2 + 1.015 * want, 0.2, 1023, 0)


def test_mid_level():
    assert check_level(level(528), 528) == pytest.approx(0.0, abs=1e-9)
    assert check_level(level(528) + 1.5 * LSB, 528) == pytest.approx(1.5)
    assert check_level(level(528) - 1.5 * LSB, 528) == pytest.approx(-1.5)
    with pytest.raises(StepError):
        check_level(level(528) + 2.5 * LSB, 528)
    with pytest.raises(StepError):
        check_level(level(528) - 2.5 * LSB, 528)
    # the half-height step of a stuck code bit: 512 where 528 was asked
    with pytest.raises(StepError):
        check_level(level(512), 528)
