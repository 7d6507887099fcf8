#!/usr/bin/env python3
"""Writes the sweep cases of the linearity tests (generated files, rerun to renew)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
LSB = 1.5 / 1024


def write(name, points):
    lines = [f"{code} {volts:.9e}" for code, volts in points]
    (HERE / name).write_text("\n".join(lines) + "\n")


# ideal ramp from 0.2 V with one extra 2 LSB step into code 512
step_ramp = [(code, 0.2 + (code + 0.5) * LSB + (2 * LSB if code >= 512 else 0.0)) for code in range(1024)]
write("ramp_step_512.txt", step_ramp)
write("ramp_truncated.txt", step_ramp[:1000])
garbled = [f"{code} {volts:.9e}" for code, volts in step_ramp]
garbled[300] = "300 0.63x"
(HERE / "ramp_garbled.txt").write_text("\n".join(garbled) + "\n")
