"""The settling bench's post-processing on made-up waveforms of the deck's schedule."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

POST = Path(__file__).resolve().parent.parent / "benches" / "settling_post.py"
sys.path.insert(0, str(POST.parent))

import settling_post  # noqa: E402
from dobbin.settling import ideal_level  # noqa: E402

DROP = 0.465e-3
TAU = 100e-9
LOAD_TAU = 0.5e-6
STEP = 5e-9
END = 42.5e-6

# the deck's code sequence: time, code, or None where EN is low
SCHEDULE = [(0.0, 0), (0.1e-6, None), (3e-6, 1023), (15e-6, 0), (19e-6, 1023), (23e-6, 528), (27e-6, None),
            (29e-6, 528), (41e-6, 495)]


def pins(enabled):
    return (1.7 - DROP, 0.2 + DROP) if enabled else (1.7, 0.2)


def waveform(to_code=lambda code: code, offset=0.0, error_lsb=None):
    """VOUT and the pin voltages: first-order steps to each code's ideal level plus offset and the
    code's error_lsb (with the load's own decay while EN is low), codes mapped through to_code as a
    broken code path would."""
    times, vout, vrefh, vrefl = [], [], [], []
    value = ideal_level(0, *pins(True))
    segments = SCHEDULE + [(END, None)]
    for (start, code), (stop, _) in zip(segments, segments[1:]):
        high, low = pins(code is not None)
        if code is None:
            target = 0.0
        else:
            error = (error_lsb or {}).get(code, 0.0) * (high - low) / 1024
            target = ideal_level(to_code(code), high, low) + offset + error
        tau = LOAD_TAU if code is None else TAU
        begin = value
        count = round((stop - start) / STEP)
        for index in range(count):
            time = start + index * STEP
            value = target + (begin - target) * math.exp(-(time - start) / tau)
            times.append(time)
            vout.append(value)
            vrefh.append(high)
            vrefl.append(low)
        value = target + (begin - target) * math.exp(-(stop - start) / tau)
    times.append(END)
    vout.append(value)
    vrefh.append(vrefh[-1])
    vrefl.append(vrefl[-1])
    return times, vout, vrefh, vrefl


def failures(to_code=lambda code: code, **options):
    return settling_post.measure(*waveform(to_code, **options))[1]


def result(seconds):
    """Windows with the given settling times (us) and finals at their levels."""
    finals = {"wake at 1023": 1.6988, "fall": 0.2012, "rise": 1.6988, "mid": 0.97416, "wake at 528": 0.97416,
              "carry": 0.92583}
    return {name: (seconds.get(name, 0.5) * 1e-6, finals[name], 0.0) for name in finals}


def test_schedule_matches_windows():
    edges = {edge for edge, _, _ in settling_post.WINDOWS.values()}
    assert edges == {3e-6, 15e-6, 19e-6, 23e-6, 29e-6, 41e-6}
    assert max(end for _, end, _ in settling_post.WINDOWS.values()) == END


def test_healthy_waveform_passes():
    measured, found = settling_post.measure(*waveform())
    assert found == []
    assert set(measured) == set(settling_post.WINDOWS)
    for seconds, _, error in measured.values():
        assert abs(error) < 0.01
        assert seconds < 1.5e-6


@pytest.mark.parametrize("bit", range(10))
@pytest.mark.parametrize("stuck", ["low", "high"])
def test_every_stuck_code_bit_fails(bit, stuck):
    mask = 1 << bit
    to_code = (lambda code: code & ~mask) if stuck == "low" else (lambda code: code | mask)
    assert failures(to_code)


def test_stuck_bit_0_fails_on_the_mid_scale_pair_alone():
    # 495 is the complement of 528, so either of them alone shows bit 0 stuck one way
    found = failures(lambda code: code & ~1 if code == 495 else code)
    assert len(found) == 1 and found[0].startswith("carry: ")
    found = failures(lambda code: code | 1 if code == 528 else code)
    assert [failure.split(":")[0] for failure in found] == ["mid", "wake at 528"]


def test_offset_limits():
    assert failures(offset=0.5 * 1.5 / 1024) == []
    assert failures(offset=-0.5 * 1.5 / 1024) == []
    assert len(failures(offset=0.6 * 1.5 / 1024)) == 6
    assert len(failures(offset=-0.6 * 1.5 / 1024)) == 6


# level errors (LSB) of the healthy macro at ff_hot, the corner with the least margin
FF_HOT_ERRORS = {0: 0.437, 1023: 0.088, 528: 0.312, 495: 0.320}


@pytest.mark.parametrize("stuck", ["low", "high"])
def test_bit_0_stuck_fails_with_the_ff_hot_errors(stuck):
    assert failures(error_lsb=FF_HOT_ERRORS) == []
    to_code = (lambda code: code & ~1) if stuck == "low" else (lambda code: code | 1)
    # every final with the stuck bit's other level fails, the carry's included
    found = [failure.split(":")[0] for failure in failures(to_code, error_lsb=FF_HOT_ERRORS)]
    assert found == (["wake at 1023", "rise", "carry"] if stuck == "low" else ["fall", "mid", "wake at 528"])


def test_flat_output_fails():
    times, vout, vrefh, vrefl = waveform()
    assert settling_post.measure(times, [0.2007] * len(times), vrefh, vrefl)[1]


def test_no_wake_fails():
    # VOUT left at the load's 0 V after EN rises
    times, vout, vrefh, vrefl = waveform()
    vout = [0.0 if 3e-6 <= time < 15e-6 else value for time, value in zip(times, vout)]
    found = settling_post.measure(times, vout, vrefh, vrefl)[1]
    assert [failure.split(":")[0] for failure in found] == ["wake at 1023"]


def test_unsettled_carry_fails():
    times, vout, vrefh, vrefl = waveform()
    vout = [value + (2e-3 * math.sin(2 * math.pi * 20e6 * time) if time >= 41e-6 else 0.0)
            for time, value in zip(times, vout)]
    found = settling_post.measure(times, vout, vrefh, vrefl)[1]
    assert any(failure.startswith("carry: VOUT did not settle") for failure in found)


def test_settle_worse_of_rise_and_fall():
    assert settling_post.figures(result({"rise": 1.2, "fall": 0.9}))["settle_us"] == pytest.approx(1.2)
    assert settling_post.figures(result({"rise": 0.9, "fall": 1.2}))["settle_us"] == pytest.approx(1.2)


def test_wake_worse_of_both_codes():
    assert settling_post.figures(result({"wake at 1023": 2.8, "wake at 528": 2.1}))["wake_us"] == pytest.approx(2.8)
    assert settling_post.figures(result({"wake at 1023": 2.1, "wake at 528": 2.8}))["wake_us"] == pytest.approx(2.8)


def test_mid_and_carry_times_stay_out_of_settle():
    figures = settling_post.figures(result({"rise": 0.8, "fall": 0.9, "mid": 1.7, "carry": 1.4}))
    assert figures["settle_us"] == pytest.approx(0.9)
    assert figures["settle_mid_us"] == pytest.approx(1.7)


@pytest.mark.parametrize("shift", [+0.05, -0.05])
def test_power_down_cycle_either_sign(shift):
    windows = result({})
    seconds, final, error = windows["wake at 528"]
    windows["wake at 528"] = (seconds, final + shift * 1.5 / 1024, error)
    assert settling_post.figures(windows)["pd_cycle_lsb"] == pytest.approx(0.05)


def run_post(folder, to_code=None):
    if to_code:
        times, vout, vrefh, vrefl = waveform(to_code)
        lines = [" ".join(f"{value:.9e}" for value in point) for point in zip(times, vout, vrefh, vrefl)]
        (folder / "settle.txt").write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_bench_prints_figures(tmp_path):
    done = run_post(tmp_path, lambda code: code)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if not line.startswith("#")]
    assert names == ["settle_us", "settle_mid_us", "wake_us", "pd_cycle_lsb"]


def test_bench_fails_on_bit_3_stuck_low(tmp_path):
    done = run_post(tmp_path, lambda code: code & ~8)
    assert done.returncode == 1
    assert done.stderr.startswith("settling: wake at 1023: final ")
    assert "settle_us" not in done.stdout


def test_bench_fails_without_its_waveform(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stderr.startswith("settling: ")
    (tmp_path / "settle.txt").write_text("0 0.2\n1e-9 0.2\n")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "expected a time and 3 values" in done.stderr
