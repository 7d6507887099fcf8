#!/usr/bin/env python3
"""Settling figures from the settling deck's waveform: the wake from EN, the steps, the power-down cycle."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dobbin.settling import LSB, StepError, check_level, check_swing, read_waveform, settle_time  # noqa: E402

BAND = 0.5 * LSB
# each window runs from its edge (EN rising or a code change) to the next edge; the deck's comments give
# the codes
EDGES = {
    "wake at 1023": (3e-6, 15e-6),
    "fall": (15e-6, 19e-6),
    "rise": (19e-6, 23e-6),
    "mid": (23e-6, 27e-6),
    "wake at 528": (29e-6, 41e-6),
}

times, values = read_waveform(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
result = {name: settle_time(times, values, edge, end, BAND) for name, (edge, end) in EDGES.items()}
for name, (seconds, final) in result.items():
    print(f"# {name}: {seconds * 1e6:.3f} us to {final:.5f} V")
try:
    swing = check_swing(result["rise"][1], result["fall"][1], 1023, 0)
    mid_error = check_level(result["mid"][1], 528)
    # a wake that never happened would settle at once at VOUT's power-down level
    check_level(result["wake at 1023"][1], 1023)
    check_level(result["wake at 528"][1], 528)
except StepError as error:
    sys.exit(f"settling: {error}")
cycle = (result["wake at 528"][1] - result["mid"][1]) / LSB
print(f"# full-scale swing {swing * 1e3:.3f} mV, code 528 {mid_error:+.3f} LSB from its ideal level")
print(f"# code 528 after the power-down cycle {cycle:+.4f} LSB against before it")
print(f"settle_us = {max(result['rise'][0], result['fall'][0]) * 1e6:.4f}")
print(f"settle_mid_us = {result['mid'][0] * 1e6:.4f}")
print(f"wake_us = {max(result['wake at 1023'][0], result['wake at 528'][0]) * 1e6:.4f}")
print(f"pd_cycle_lsb = {abs(cycle):.6f}")
