#!/usr/bin/env python3
"""Settling figures from the settling deck's waveform: the wake from EN, the steps, the power-down cycle."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dobbin.settling import (LEVEL_TOLERANCE_LSB, LSB, StepError, WaveformError, check_level, final_value,  # noqa: E402
                             level_error, read_columns, settle_time)

BAND = 0.5 * LSB

# Each window runs from its edge (EN rising or a code change) to the next edge, and its final is held
# to the ideal level of its code; the deck's comments give the codes.
WINDOWS = {
    "wake at 1023": (3e-6, 15e-6, 1023),
    "fall": (15e-6, 19e-6, 0),
    "rise": (19e-6, 23e-6, 1023),
    "mid": (23e-6, 27e-6, 528),
    "wake at 528": (29e-6, 41e-6, 528),
    "carry": (41e-6, 42.5e-6, 495),
}


def measure(times, vout, vrefh, vrefl):
    """Settling time (s), final (V) and level error (LSB) of every window, and the list of its
    failures: finals off their codes' levels, and a carry that did not settle."""
    result = {}
    failures = []
    for name, (edge, end, code) in WINDOWS.items():
        seconds, final = settle_time(times, vout, edge, end, BAND)
        high, low = final_value(times, vrefh, end), final_value(times, vrefl, end)
        result[name] = (seconds, final, level_error(final, code, high, low))

        # An unsettled step reports its whole window, which the rows catch, but no figure carries the
        # carry's time, so the carry must settle or its final would be checked mid-step.
        if name == "carry" and seconds >= end - edge:
            failures.append(f"{name}: VOUT did not settle within 0.5 LSB before {end * 1e6:g} us")

        # a wake that never happened settles at once, at VOUT's power-down level, and fails here
        try:
            check_level(final, code, high, low)
        except StepError as failure:
            failures.append(f"{name}: {failure}")
    return result, failures


def figures(result):
    """The bench's figures from the windows, each the worse of its pair where it has one."""
    cycle = (result["wake at 528"][1] - result["mid"][1]) / LSB
    return {
        "settle_us": max(result["rise"][0], result["fall"][0]) * 1e6,
        "settle_mid_us": result["mid"][0] * 1e6,
        "wake_us": max(result["wake at 1023"][0], result["wake at 528"][0]) * 1e6,
        "pd_cycle_lsb": abs(cycle),
    }


def main():
    try:
        times, (vout, vrefh, vrefl) = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt", 3)
        result, failures = measure(times, vout, vrefh, vrefl)
    except (OSError, WaveformError) as error:
        sys.exit(f"settling: {error}")
    for name, (seconds, final, error) in result.items():
        print(f"# {name}: {seconds * 1e6:.3f} us to {final:.5f} V, {error:+.3f} LSB from its ideal level")
    if failures:
        sys.exit("settling: " + "; ".join(failures))
    worst = max(result, key=lambda name: abs(result[name][2]))
    print(f"# worst level error {result[worst][2]:+.3f} LSB ({worst}), allowed {LEVEL_TOLERANCE_LSB} LSB")
    values = figures(result)
    print(f"settle_us = {values['settle_us']:.4f}")
    print(f"settle_mid_us = {values['settle_mid_us']:.4f}")
    print(f"wake_us = {values['wake_us']:.4f}")
    print(f"pd_cycle_lsb = {values['pd_cycle_lsb']:.6f}")


if __name__ == "__main__":
    main()
