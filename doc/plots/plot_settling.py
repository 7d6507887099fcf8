#!/usr/bin/env python3
"""Full-scale steps and the wake from EN of the settling bench at the slow corners:
plot_settling.py --run NAME OUT.png RUN_FOLDER..."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_sources import netlist_source  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from dobbin.settling import LSB, WaveformError, read_columns, settle_time  # noqa: E402

# title, edge, end of the window, as in benches/settling_post.py
STEPS = (("code 0 to 1023", 19e-6, 23e-6), ("code 1023 to 0", 15e-6, 19e-6),
         ("EN rising at code 1023", 3e-6, 15e-6))
BAND_LSB = 0.5



def step_error(times, values, edge, end):
    """Times after the edge (us) and the error against the step's own final value (LSB), with the
    settling time (us) to within the band."""
    seconds, final = settle_time(times, values, edge, end, BAND_LSB * LSB)
    window = [(time, value) for time, value in zip(times, values) if edge <= time <= end]
    return ([(time - edge) * 1e6 for time, _ in window], [(value - final) / LSB for _, value in window],
            seconds * 1e6)


def main():
    parser = argparse.ArgumentParser(description="Full-scale steps of the settling bench")
    parser.add_argument("--run", required=True, help="name of the run shown on the plot")
    parser.add_argument("out", type=Path)
    parser.add_argument("folders", type=Path, nargs="+", help="settling run folder of each corner")
    args = parser.parse_args()

    sources = set()
    waveforms = []
    for folder in args.folders:
        waveform = folder / "settle.txt"
        if not waveform.is_file():
            raise SystemExit(f"{waveform}: no such file")
        try:
            times, (vout, _, _) = read_columns(waveform, 3)
        except WaveformError as error:
            raise SystemExit(f"settling plot: {error}") from None
        waveforms.append((folder.name, (times, vout)))
        sources.add(netlist_source(folder))
    if len(sources) != 1:
        raise SystemExit(f"the runs differ in their netlists: {sorted(sources)}")

    figure, axes = plt.subplots(2, 3, figsize=(10.5, 5.4), sharex="col")
    for column, (title, edge, end) in enumerate(STEPS):
        step_axis, error_axis = axes[0, column], axes[1, column]
        for index, (corner, (times, values)) in enumerate(waveforms):
            try:
                micro, error, settle = step_error(times, values, edge, end)
            except WaveformError as failure:
                raise SystemExit(f"settling plot, {corner}: {failure}") from None
            before = [((time - edge) * 1e6, value) for time, value in zip(times, values)
                      if edge - 0.2e-6 <= time <= end]
            step_axis.plot([m for m, _ in before], [v for _, v in before], color=f"C{index}", lw=0.9,
                           label=f"{corner}, {settle:.2f} us")
            error_axis.plot(micro, error, color=f"C{index}", lw=0.9)
        error_axis.axhspan(-BAND_LSB, BAND_LSB, color="0.85", label=f"+-{BAND_LSB} LSB")
        error_axis.set_ylim(-4, 4)
        error_axis.set_xlim(-0.2, (end - edge) * 1e6)
        step_axis.set_title(title, fontsize=9)
        step_axis.legend(title="settles within 0.5 LSB in", title_fontsize=7, fontsize=7, loc="center right")
        error_axis.set_xlabel("time after the edge (us)", fontsize=9)
    axes[0, 0].set_ylabel("VOUT (V)", fontsize=9)
    axes[1, 0].set_ylabel("error to final value (LSB)", fontsize=9)
    axes[1, 0].legend(fontsize=7, loc="lower right")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)

    figure.suptitle("dobbin-taps full-scale steps and wake from EN into 50 pF || 10 kOhm, settling bench", fontsize=9)
    figure.text(0.01, 0.01, f"Run: {args.run}\nNetlists: {sources.pop()}", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
