#!/usr/bin/env python3
"""Output buffer loop gain from the stability bench: plot_loop.py --run NAME RUN_FOLDER OUT.png"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_sources import finish, netlist_source  # noqa: E402


def read_loop(path):
    """(frequency, gain in dB, phase in degrees) rows of the wrdata file of loop_db and loop_deg."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise SystemExit(f"{path}:{number}: unexpected line {line!r}")
        rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    if len(rows) < 2:
        raise SystemExit(f"{path}: no loop gain")
    return rows


def loop_code(log):
    """The code that the stability bench plotted, from its '# obuf loop plot at code N' line."""
    if not log.is_file():
        raise SystemExit(f"{log}: no such file")
    found = re.findall(r"^# obuf loop plot at code (\d+)$", log.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{log}: expected one line naming the plotted code, found {len(found)}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Output buffer loop gain of a stability run")
    parser.add_argument("--run", required=True, help="name of the run shown on the plot")
    parser.add_argument("folder", type=Path, help="stability run folder of one corner")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    path = args.folder / "loop_obuf.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    rows = read_loop(path)
    code = loop_code(args.folder / "run.log")
    source = netlist_source(args.folder)

    frequency = [row[0] for row in rows]
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    gain_axis.semilogx(frequency, [row[1] for row in rows], color="C0")
    phase_axis.semilogx(frequency, [row[2] for row in rows], color="C1")
    gain_axis.axhline(0, color="0.5", lw=0.7)
    phase_axis.axhline(-180, color="0.5", lw=0.7)
    gain_axis.set_ylabel("loop gain (dB)", fontsize=9)
    phase_axis.set_ylabel("phase (deg)", fontsize=9)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=9)
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
        axis.tick_params(labelsize=8)

    gain_axis.set_title(f"dobbin-taps obuf loop gain at code {code} (least margin), 50 pF || 10 kOhm, "
                        f"stability bench at {args.folder.name}", fontsize=9)
    finish(figure, args.run, source, args.out, dpi=110)


if __name__ == "__main__":
    main()
