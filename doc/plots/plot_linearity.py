#!/usr/bin/env python3
"""INL and DNL plot of a linearity run: plot_linearity.py --run NAME RUN_FOLDER OUT.png"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_sources import finish, netlist_source  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobbin import linearity  # noqa: E402


def inl_dnl_axes(sweeps, dnl_of, inl_label, dnl_label, untrimmed_style, trimmed_style):
    """INL over DNL of both trim states against code, on a shared code axis."""
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    for tag, style in (("untrimmed", untrimmed_style), ("trimmed", trimmed_style)):
        inl = linearity.inl(sweeps[tag])
        dnl = dnl_of(sweeps[tag])
        inl_axis.plot(list(inl), list(inl.values()), label=tag, **style)
        dnl_axis.plot(list(dnl), list(dnl.values()), label=tag, **style)
    inl_axis.set_ylabel(inl_label, fontsize=9)
    dnl_axis.set_ylabel(dnl_label, fontsize=9)
    dnl_axis.set_xlabel("code", fontsize=9)
    dnl_axis.set_xlim(0, 1023)
    inl_axis.legend(loc="upper right", fontsize=8)
    for axis in (inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    return figure, (inl_axis, dnl_axis)


def main():
    parser = argparse.ArgumentParser(description="INL and DNL of a linearity run")
    parser.add_argument("--run", required=True, help="name of the run shown on the plot")
    parser.add_argument("folder", type=Path, help="linearity run folder of one corner")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    sweeps = {}
    for tag in ("untrimmed", "trimmed"):
        path = args.folder / f"sweep_{tag}.txt"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        sweeps[tag] = linearity.read_sweep(path)
    source = netlist_source(args.folder)

    figure, (inl_axis, dnl_axis) = inl_dnl_axes(sweeps, linearity.dnl, "INL (LSB)", "DNL (LSB)",
                                                dict(color="0.6", lw=0.7), dict(color="C0", lw=0.9))
    inl_axis.set_title(f"dobbin-taps linearity bench at {args.folder.name}", fontsize=9)
    finish(figure, args.run, source, args.out)


if __name__ == "__main__":
    main()
