"""Settling time of a step: from the input edge to the last entry into the error band."""

import math
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the window asked."""


class StepError(ValueError):
    """A step that did not happen, or ended at the wrong level."""


VREFL = 0.2
LSB = 1.5 / 1024


def read_waveform(path):
    """(times, values) from 'time value' lines (ngspice wrdata)."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise WaveformError(f"{path}:{number}: expected 'time value', got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: bad point {line!r}")
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: no waveform")
    return times, values


def settle_time(times, values, edge, end, band, final_span=0.1e-6):
    """Time from edge to the first point from which the waveform stays within final +- band, final
    being its mean over the last final_span before end. On the simulator's own time points, whose
    steps grow where nothing moves, this errs late by at most one step and never early. A waveform
    still outside the band in that span reports the whole window."""
    if not times[0] <= edge < end <= times[-1]:
        raise WaveformError(f"window {edge}..{end} lies outside the waveform {times[0]}..{times[-1]}")
    tail = [v for t, v in zip(times, values) if end - final_span <= t <= end]
    if not tail:
        raise WaveformError("no points in the final span")
    final = sum(tail) / len(tail)
    last_outside = None
    settled_from = None
    for time, value in zip(times, values):
        if time < edge:
            continue
        if time > end:
            break
        if abs(value - final) > band:
            last_outside = time
            settled_from = None
        elif settled_from is None:
            settled_from = time
    if last_outside is None:
        return 0.0, final
    if last_outside >= end - final_span:
        return end - edge, final
    return settled_from - edge, final


def check_swing(high_final, low_final, high_code, low_code, tolerance=0.01):
    """The finals of a step up and a step down lie (high_code - low_code) LSB apart within tolerance, a share
    of that distance. A step that never happened settles at once and would pass settle_time."""
    want = (high_code - low_code) * LSB
    swing = high_final - low_final
    if abs(swing - want) > tolerance * want:
        raise StepError(f"finals {high_final:.5f} V and {low_final:.5f} V are {swing * 1e3:.2f} mV apart, "
                        f"expected {want * 1e3:.2f} mV within {tolerance:.0%}")
    return swing


def check_level(final, code, tolerance_lsb=2.0):
    """A final within tolerance_lsb of the ideal level of code, VREFL + (code + 0.5) LSB."""
    want = VREFL + (code + 0.5) * LSB
    error = (final - want) / LSB
    if abs(error) > tolerance_lsb:
        raise StepError(f"final {final:.5f} V is {error:+.2f} LSB from code {code}'s {want:.5f} V, "
                        f"allowed {tolerance_lsb} LSB")
    return error
