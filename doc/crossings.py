#!/usr/bin/env python3
"""Writes the result table of doc/crossings.rst from one `make crossings` run.

    crossings.py CROSSINGS_FOLDER COMMIT

CROSSINGS_FOLDER holds one signoff sim folder a bench and crossing (build/crossings after `make crossings`).
"""

import re
import sys
from pathlib import Path

import performance

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold_3v6", "ff_hot_3v0", "ss_cold_bcs", "ss_hot_bcs", "ff_hot_wcs"]
START = ".. results: written by doc/crossings.py from one make crossings run, do not edit"
END = ".. end of results"

# table rows: label, then (bench, rows) for each figure in the cell; several rows of one figure
# (a shifter's delay at each supply pairing) give their worst
TABLE = [
    ("largest source resistance at an ibuf input, string in place (kOhm, reported)",
     [("ibuf_range", ["ibuf_source"], max)]),
    ("ibuf phase margin behind that resistance (deg, at least 60)", [("ibuf_range", ["ibuf_pm_alone"], min)]),
    ("ibuf gain at 0.2 V and 1.7 V in (dB, at least 60 and 70)",
     [("ibuf_range", ["ibuf_gain_0v2"], min), ("ibuf_range", ["ibuf_gain_1v7"], min)]),
    ("ibuf error change from 0.95 V to 0.2 V and to 1.7 V (mV, within 0.44)",
     [("ibuf_range", ["ibuf_error_delta"], max), ("ibuf_range", ["ibuf_error_delta_1v7"], min)]),
    ("trim step, mean and from word 31 to 32 (mV, 0.35 to 0.40, and at least 0.19)",
     [("ibuf_range", ["trim_step_low"], min), ("ibuf_range", ["trim_step_carry"], min)]),
    ("obuf gain at 0.2 V out (dB, at least 80)", [("obuf_step", ["obuf_gain_0v2"], min)]),
    ("obuf slew, rising and falling (V/us, at least 3)",
     [("obuf_step", ["obuf_slew_rise"], min), ("obuf_step", ["obuf_slew_fall"], min)]),
    ("comparator preamplifier gain (at least 20)", [("comparator", ["comp_preamp_gain"], min)]),
    ("comparator decision for 0.1 mV (ns, at most 100)", [("comparator", ["comp_decision"], max)]),
    ("lsup delay, worst supply pairing (ns, at most 10)",
     [("level_shift", ["ls_delay_up", "ls_up_1v08_3v6", "ls_up_1v32_3v0"], max)]),
    ("phase margin in place, obuf and buffers A, B (deg, at least 55)",
     [("stability", ["pm_output"], min), ("stability", ["pm_buffer_a"], min), ("stability", ["pm_buffer_b"], min)]),
]


def read_values(folder):
    """{row: [value]} of one run."""
    return {row: [value for _, value, _ in entries] for row, entries in performance.read_values(folder).items()}


def cell(runs, crossing, figures):
    texts = []
    for bench, rows, pick in figures:
        values = runs[bench, crossing]
        found = [value for row in rows for value in values.get(row, [])]
        if not found:
            raise SystemExit(f"{bench} at {crossing} has no value of {', '.join(rows)}")
        texts.append(f"{pick(found):.4g}")
    return ", ".join(texts)


def table(folder, commit):
    benches = sorted({bench for _, figures in TABLE for bench, _, _ in figures})
    runs = {(bench, crossing): read_values(folder / f"{bench}.{crossing}") for bench in benches for crossing in CROSSINGS}
    lines = [START, "", f"From ``make crossings`` at commit ``{commit}``, ``ibuf`` and ``comp`` extracted "
             "(Magic, capacitance only, no well capacitance), the other blocks schematic.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure"] + [f"     - {name}" for name in CROSSINGS]
    for label, figures in TABLE:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell(runs, crossing, figures)}" for crossing in CROSSINGS]
    return "\n".join(lines + ["", END])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings.py CROSSINGS_FOLDER COMMIT")
    folder, commit = Path(sys.argv[1]), sys.argv[2]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SystemExit(f"not a commit: {commit}")
    performance.replace_marked(ROOT / "doc" / "crossings.rst", START, END, table(folder, commit))


if __name__ == "__main__":
    main()
