#!/usr/bin/env python3
"""Full-scale steps of the settling bench at the slow corners: plot_settling.py OUT.png RUN_FOLDER..."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobbin.settling import read_waveform  # noqa: E402

out, runs = Path(sys.argv[1]), [Path(arg) for arg in sys.argv[2:]]
figure, (step_axis, error_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
lsb = 1.5 / 1024
for index, run in enumerate(runs):
    times, values = read_waveform(run / "settle.txt")
    micro = [(time - 2e-6) * 1e6 for time in times]
    step_axis.plot(micro, values, color=f"C{index}", lw=0.9, label=run.name)

    # error against the final value of the rising step, in LSB
    final = values[max(i for i, time in enumerate(times) if time <= 6e-6)]
    window = [(m, (value - final) / lsb) for m, time, value in zip(micro, times, values) if 2e-6 <= time <= 6e-6]
    error_axis.plot([m for m, _ in window], [e for _, e in window], color=f"C{index}", lw=0.9, label=run.name)
error_axis.axhspan(-0.5, 0.5, color="0.85")
error_axis.set_ylim(-4, 4)
error_axis.set_xlim(-0.2, 4)
step_axis.set_ylabel("VOUT (V)")
error_axis.set_ylabel("rising step error (LSB)")
error_axis.set_xlabel("time after the code step (us)")
step_axis.legend(loc="center right", fontsize=8)
step_axis.set_title("dobbin-taps code 0 to 1023 into 50 pF || 10 kOhm, whole macro, settling bench", fontsize=9)
for axis in (step_axis, error_axis):
    axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(out, dpi=110)
