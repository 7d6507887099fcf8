"""Settling time of a step, from the input edge to the last entry into the error band, and its final
level against the transfer function."""

import math
from pathlib import Path


class WaveformError(ValueError):
    """A waveform that is missing, garbled or too short for the window asked."""


class StepError(ValueError):
    """A step that did not happen, or ended at the wrong level."""


LSB = 1.5 / 1024
# Healthy finals of the settling bench reach +0.44 LSB (code 0 at ff_hot), and bit 0 stuck low
# leaves the carry's final at 495 only 0.68 LSB off there, so the limit sits between the two.
LEVEL_TOLERANCE_LSB = 0.55


def read_columns(path, count):
    """(times, [values, ...]) from lines of a time and count values (ngspice wrdata with
    wr_singlescale)."""
    times = []
    columns = [[] for _ in range(count)]
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise WaveformError(f"{path}:{number}: expected a time and {count} values, got {line!r}")
        try:
            point = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in point):
            raise WaveformError(f"{path}:{number}: bad point {line!r}")
        if times and point[0] <= times[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        times.append(point[0])
        for column, value in zip(columns, point[1:]):
            column.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: no waveform")
    return times, columns


def final_value(times, values, end, final_span=0.1e-6):
    """Mean of the waveform over the last final_span before end."""
    tail = [v for t, v in zip(times, values) if end - final_span <= t <= end]
    if not tail:
        raise WaveformError("no points in the final span")
    return sum(tail) / len(tail)


def settle_time(times, values, edge, end, band, final_span=0.1e-6):
    """Time from edge to the first point from which the waveform stays within final +- band, final
    being its mean over the last final_span before end. On the simulator's own time points, whose
    steps grow where nothing moves, this errs late by at most one step and never early. A waveform
    still outside the band in that span reports the whole window."""
    if not times[0] <= edge < end <= times[-1]:
        raise WaveformError(f"window {edge}..{end} lies outside the waveform {times[0]}..{times[-1]}")
    final = final_value(times, values, end, final_span)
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


def ideal_level(code, vrefh, vrefl):
    """VOUT of code on the datasheet's transfer function, VREFL + (code + 0.5) LSB, from the
    reference voltages at the pins."""
    return vrefl + (code + 0.5) * (vrefh - vrefl) / 1024


def level_error(final, code, vrefh, vrefl):
    """Error of a final against the ideal level of code, in LSB of the pin voltages."""
    return (final - ideal_level(code, vrefh, vrefl)) / ((vrefh - vrefl) / 1024)


def check_level(final, code, vrefh, vrefl, tolerance_lsb=LEVEL_TOLERANCE_LSB):
    """level_error, or a StepError beyond tolerance_lsb."""
    error = level_error(final, code, vrefh, vrefl)
    if not abs(error) <= tolerance_lsb:
        raise StepError(f"final {final:.5f} V is {error:+.2f} LSB from code {code}'s "
                        f"{ideal_level(code, vrefh, vrefl):.5f} V, allowed {tolerance_lsb} LSB")
    return error
