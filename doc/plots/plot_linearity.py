#!/usr/bin/env python3
"""INL and DNL plot of a linearity run: plot_linearity.py RUN_FOLDER OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobbin import linearity  # noqa: E402

run, out = Path(sys.argv[1]), Path(sys.argv[2])
figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
for tag, style in (("untrimmed", dict(color="0.6", lw=0.7)), ("trimmed", dict(color="C0", lw=0.9))):
    sweep = linearity.read_sweep(run / f"sweep_{tag}.txt")
    inl = linearity.inl(sweep)
    dnl = linearity.dnl(sweep)
    inl_axis.plot(list(inl), list(inl.values()), label=tag, **style)
    dnl_axis.plot(list(dnl), list(dnl.values()), label=tag, **style)
inl_axis.set_ylabel("INL (LSB)")
dnl_axis.set_ylabel("DNL (LSB)")
dnl_axis.set_xlabel("code")
inl_axis.legend(loc="upper right", fontsize=8)
inl_axis.set_title(f"dobbin-taps, drawn ibuf and comp extracted, {run.name} corner, linearity bench", fontsize=9)
for axis in (inl_axis, dnl_axis):
    axis.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(out, dpi=90)
