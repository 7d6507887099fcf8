#!/usr/bin/env python3
"""Settling figures from the settling deck's waveform."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dobbin.settling import StepError, check_level, check_swing, read_waveform, settle_time  # noqa: E402

BAND = 0.5 * 1.5 / 1024
EDGES = {"rise": (2e-6, 6e-6), "fall": (6e-6, 10e-6), "mid": (10e-6, 14e-6)}

times, values = read_waveform(Path(os.environ["SIGNOFF_DIR"]) / "settle.txt")
result = {name: settle_time(times, values, edge, end, BAND) for name, (edge, end) in EDGES.items()}
for name, (seconds, final) in result.items():
    print(f"# {name}: {seconds * 1e6:.3f} us to {final:.5f} V")
try:
    swing = check_swing(result["rise"][1], result["fall"][1], 1023, 0)
    mid_error = check_level(result["mid"][1], 528)
except StepError as error:
    sys.exit(f"settling: {error}")
print(f"# full-scale swing {swing * 1e3:.3f} mV, code 528 {mid_error:+.3f} LSB from its ideal level")
print(f"settle_us = {max(result['rise'][0], result['fall'][0]) * 1e6:.4f}")
print(f"settle_mid_us = {result['mid'][0] * 1e6:.4f}")
