#!/usr/bin/env python3
"""Histograms of the model's Monte Carlo: plot_monte_carlo.py --run NAME OUT.png SAMPLE_FOLDER..."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PANELS = [("inl", "INL (LSB)", 1.0), ("dnl", "DNL (LSB)", 0.5),
          ("dnl_boundary", "boundary DNL (LSB)", 0.5), ("residual_mv", "residual offset (mV)", 0.5)]


def read_parts(folder):
    path = folder / "parts.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise SystemExit(f"{path}: no parts")
    wanted = [f"{name}_{state}" for name, _, _ in PANELS for state in ("untrimmed", "trimmed")]
    missing = [column for column in wanted if column not in rows[0]]
    if missing:
        raise SystemExit(f"{path}: no column {', '.join(missing)}")
    return rows


def corner_of(folder):
    """tt from a sample folder named tt_sample_3."""
    return folder.name.rsplit("_sample_", 1)[0]


def main():
    parser = argparse.ArgumentParser(description="Histograms of the model's Monte Carlo")
    parser.add_argument("--run", required=True, help="name of the run shown on the plot")
    parser.add_argument("out", type=Path)
    parser.add_argument("folders", type=Path, nargs="+", help="model_mc sample folders")
    args = parser.parse_args()

    rows = [row for folder in args.folders for row in read_parts(folder)]
    corners = " and ".join(sorted({corner_of(folder) for folder in args.folders}))

    figure, axes = plt.subplots(2, 2, figsize=(7, 5.4))
    for axis, (name, label, limit) in zip(axes.flat, PANELS):
        for state, color in (("untrimmed", "0.6"), ("trimmed", "C0")):
            values = [float(row[f"{name}_{state}"]) for row in rows]
            axis.hist(values, bins=40, color=color, alpha=0.8, label=state)
        axis.axvline(limit, color="C3", lw=1, label="limit")
        axis.set_xlabel(label, fontsize=9)
        axis.set_ylabel("parts", fontsize=9)
        axis.tick_params(labelsize=8)
    axes.flat[0].legend(fontsize=7)

    samples = f"{len(args.folders)} mismatch sample" + ("s" if len(args.folders) > 1 else "")
    figure.suptitle(f"dobbin-taps model Monte Carlo, {len(rows)} parts over {samples} at {corners}", fontsize=9)
    figure.text(0.01, 0.01, f"Run: {args.run}\nSource: the real-number model, its parts drawn on the sigmas of "
                "repeated blocks of each mismatch sample", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
