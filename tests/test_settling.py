import math

import pytest

from dobbin.settling import WaveformError, read_waveform, settle_time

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
