#!/usr/bin/env python3
"""Histograms of the model's Monte Carlo: plot_monte_carlo.py OUT.png SAMPLE_FOLDER..."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

out, folders = Path(sys.argv[1]), [Path(arg) for arg in sys.argv[2:]]
rows = []
for folder in folders:
    with open(folder / "parts.csv") as table:
        rows += list(csv.DictReader(table))
if not rows:
    raise SystemExit("no parts found")

panels = [("inl", "INL (LSB)", 1.0), ("dnl", "DNL (LSB)", 0.5),
          ("dnl_boundary", "boundary DNL (LSB)", 0.5), ("residual_mv", "residual offset (mV)", 0.5)]
figure, axes = plt.subplots(2, 2, figsize=(7, 5))
for axis, (name, label, limit) in zip(axes.flat, panels):
    for state, color in (("untrimmed", "0.6"), ("trimmed", "C0")):
        values = [float(row[f"{name}_{state}"]) for row in rows]
        axis.hist(values, bins=40, color=color, alpha=0.8, label=state)
    axis.axvline(limit, color="C3", lw=1)
    axis.set_xlabel(label, fontsize=8)
    axis.tick_params(labelsize=7)
axes.flat[0].legend(fontsize=7)
figure.suptitle(f"dobbin-taps model Monte Carlo, {len(rows)} parts over {len(folders)} mismatch samples at tt, "
                "limits in red", fontsize=9)
figure.tight_layout()
figure.savefig(out, dpi=100)
