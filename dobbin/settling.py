"""Settling time of a step: from the input edge to the last entry into the error band."""

import math
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the window asked."""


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
    """Time from edge until the waveform last enters final +- band, final being its mean over the
    last final_span before end. A waveform still outside the band in that span reports the whole window."""
    if not times[0] <= edge < end <= times[-1]:
        raise WaveformError(f"window {edge}..{end} lies outside the waveform {times[0]}..{times[-1]}")
    tail = [v for t, v in zip(times, values) if end - final_span <= t <= end]
    if not tail:
        raise WaveformError("no points in the final span")
    final = sum(tail) / len(tail)
    last_outside = None
    for time, value in zip(times, values):
        if time < edge:
            continue
        if time > end:
            break
        if abs(value - final) > band:
            last_outside = time
    if last_outside is None:
        return 0.0, final
    if last_outside >= end - final_span:
        return end - edge, final
    return last_outside - edge, final
