#!/usr/bin/env python3
"""Output buffer loop gain from the stability bench: plot_loop.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

run, out = Path(sys.argv[1]), Path(sys.argv[2])
rows = []
for line in (run / "loop_obuf.txt").read_text().splitlines():
    fields = line.split()
    if len(fields) != 4:
        raise SystemExit(f"loop_obuf.txt: unexpected line {line!r}")
    rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
frequency = [row[0] for row in rows]
figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
gain_axis.semilogx(frequency, [row[1] for row in rows], color="C0")
phase_axis.semilogx(frequency, [row[2] for row in rows], color="C1")
gain_axis.axhline(0, color="0.5", lw=0.7)
phase_axis.axhline(-180, color="0.5", lw=0.7)
gain_axis.set_ylabel("loop gain (dB)")
phase_axis.set_ylabel("phase (deg)")
phase_axis.set_xlabel("frequency (Hz)")
gain_axis.set_title(f"obuf loop gain in place at code 528, 50 pF || 10 kOhm, {run.name}, stability bench", fontsize=9)
for axis in (gain_axis, phase_axis):
    axis.grid(alpha=0.3, which="both")
figure.tight_layout()
figure.savefig(out, dpi=110)
