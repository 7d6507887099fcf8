#!/usr/bin/env python3
"""INL and DNL at the boundary codes of one boundaries sample, trimmed and untrimmed:
plot_boundaries.py --run NAME BOUNDARIES_FOLDER OUT.png

The sample plotted is the one whose INL at the boundary codes moves most between the two trim
states, so the plot shows what the calibration does where it does most."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_linearity import inl_dnl_axes  # noqa: E402
from plot_sources import finish, netlist_source  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobbin import linearity  # noqa: E402

TAGS = ("untrimmed", "trimmed")


def read_sample(folder):
    """Both sweeps of one sample, each keyed by code, with every boundary code present."""
    sweeps = {}
    for tag in TAGS:
        path = folder / f"sweep_{tag}.txt"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        sweep = linearity.read_sweep(path, codes=linearity.boundary_codes())
        if sorted(sweep) != linearity.boundary_codes():
            raise SystemExit(f"{path}: the boundary codes are not all there")
        sweeps[tag] = sweep
    return sweeps


def trim_effect(sweeps):
    """Worst INL at the boundary codes untrimmed less trimmed, in LSB."""
    worst = {tag: abs(linearity.worst(linearity.inl(sweeps[tag]))[1]) for tag in TAGS}
    return worst["untrimmed"] - worst["trimmed"]


def pick_sample(folder):
    """The sample folder (CORNER_sample_N) where calibration moves the worst INL most."""
    samples = sorted(path for path in folder.iterdir() if path.is_dir() and "_sample_" in path.name)
    if not samples:
        raise SystemExit(f"{folder}: no sample folders")
    return max(samples, key=lambda path: trim_effect(read_sample(path)))


def main():
    parser = argparse.ArgumentParser(description="Boundary-code INL and DNL of one boundaries sample")
    parser.add_argument("--run", required=True, help="name of the run shown on the plot")
    parser.add_argument("folder", type=Path, help="the boundaries bench's folder, holding its sample folders")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    sample = pick_sample(args.folder)
    sweeps = read_sample(sample)
    source = netlist_source(sample)

    figure, (inl_axis, dnl_axis) = inl_dnl_axes(sweeps, linearity.boundary_dnl, "INL at boundary codes (LSB)",
                                                "boundary DNL (LSB)", dict(color="0.55", marker="o", ms=2.5, lw=0.7),
                                                dict(color="C0", marker="o", ms=2.5, lw=0.9))
    dnl_axis.axhline(0.5, color="C3", lw=0.7, ls="--")
    dnl_axis.axhline(-0.5, color="C3", lw=0.7, ls="--")

    inl_axis.set_title(f"dobbin-taps boundaries bench at {sample.name.replace('_sample_', ' sample ')}, "
                       f"the largest trim effect on INL", fontsize=9)
    finish(figure, args.run, source, args.out)


if __name__ == "__main__":
    main()
