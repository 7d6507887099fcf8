#!/usr/bin/env python3
"""Writes the figures of one whole sign-off run into doc/performance.rst and the README's results table.

    performance.py SIGNOFF_FOLDER COMMIT

SIGNOFF_FOLDER holds the output folders of the three configurations (build/signoff after `make test`).
"""

import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["dobbin_taps", "ibuf", "comp"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
README_START = "<!-- results: written by doc/performance.py from one sign-off run, do not edit -->"
README_END = "<!-- end of results -->"

# what each bench simulates besides the netlist that signoff names; extracted cells carry no well capacitance
EXTRACTED = "Magic, capacitance only, no well capacitance"
MACRO = f"macro: ibuf and comp extracted ({EXTRACTED}), other blocks schematic"
SOURCES = {"boundaries": MACRO, "linearity": MACRO, "settling": MACRO, "stability": MACRO, "supply": MACRO,
           "startup": MACRO, "startup_late": MACRO, "power_down": MACRO,
           "ibuf_range": f"ibuf extracted ({EXTRACTED}), bias and coarse string schematic",
           "comparator": f"comp extracted ({EXTRACTED}), lsdn schematic",
           "obuf_step": "schematic", "level_shift": "schematic", "coarse_units": "schematic",
           "model": "model against the macro", "model_mc": "model on sigmas of repeated blocks",
           "logic": "RTL in Icarus", "flow": "routed netlist, OpenSTA"}

# rows of the README's table: configuration, row, short name
README_ROWS = [
    ("dobbin_taps", "inl", "INL after calibration"),
    ("dobbin_taps", "dnl", "DNL after calibration"),
    ("dobbin_taps", "dnl_untrimmed", "DNL, trims at mid-code"),
    ("dobbin_taps", "dnl_boundary", "DNL at coarse boundaries after calibration"),
    ("dobbin_taps", "dnl_boundary_untrimmed", "DNL at coarse boundaries, trims at mid-code"),
    ("dobbin_taps", "inl_boundary", "Endpoint INL at the boundary codes after calibration"),
    ("dobbin_taps", "inl_boundary_untrimmed", "Endpoint INL at the boundary codes, trims at mid-code"),
    ("dobbin_taps", "residual_offset", "Residual offset between buffers after calibration"),
    ("dobbin_taps", "boundaries_alignment", "Calibration deck against whole deck, FA and FB at T16"),
    ("dobbin_taps", "boundaries_preamp_alignment", "Calibration deck against whole deck, comparator preamp"),
    ("dobbin_taps", "cal_deck_preamp", "Calibration deck against the macro, preamp at each strobe"),
    ("dobbin_taps", "cal_deck_words", "Calibration deck against the macro, trim words"),
    ("dobbin_taps", "boundaries_cal_no_fail", "CAL_FAIL at the end of each boundaries calibration"),
    ("dobbin_taps", "offset_error", "Offset error at code 0 after calibration, pin voltages"),
    ("dobbin_taps", "gain_error", "Gain error from code 0 to 1023 after calibration, pin voltages"),
    ("dobbin_taps", "settling", "Full-scale settling to 0.5 LSB"),
    ("dobbin_taps", "settling_1us", "Full-scale settling, stretch"),
    ("dobbin_taps", "pm_output", "Phase margin, output buffer"),
    ("dobbin_taps", "pm_buffer_a", "Phase margin, interpolation buffer A"),
    ("dobbin_taps", "pm_buffer_b", "Phase margin, interpolation buffer B"),
    ("dobbin_taps", "ibuf_source", "Largest source resistance at a buffer input, string in place"),
    ("dobbin_taps", "supply_current", "Supply current at mid-scale, load excluded"),
    ("dobbin_taps", "model_inl", "Model against transistor INL"),
    ("dobbin_taps", "model_dnl", "Model against transistor DNL"),
    ("dobbin_taps", "comparator_noise", "Comparator input noise, estimate from .noise"),
    ("dobbin_taps", "cal_no_fail", "CAL_FAIL at the end of the macro's calibration"),
    ("dobbin_taps", "pd_vdda_current", "VDDA current with EN low, IBIAS source off"),
    ("dobbin_taps", "pd_ibias_high", "IBIAS pin with EN low, source left on"),
    ("dobbin_taps", "pd_vrefh_current", "Current out of VREFH with EN low"),
    ("dobbin_taps", "pd_vout_low", "Current into VOUT at 0.2 V with EN low"),
    ("dobbin_taps", "pd_vout_high", "Current into VOUT at 1.7 V with EN low"),
    ("dobbin_taps", "pd_switch", "Power-down switch at VREFL, EN high"),
    ("dobbin_taps", "wake", "EN rising to VOUT within 0.5 LSB, codes 528 and 1023"),
    ("dobbin_taps", "pd_cycle", "Code 528 after a power-down cycle against before"),
    ("dobbin_taps", "startup_tt", "Start-up with dac_cal in the loop, probe codes"),
    ("dobbin_taps", "startup_pending", "Reset with EN low: request pending until EN rises"),
    ("dobbin_taps", "startup_wake", "Reset with EN low: EN rising to the first strobe"),
    ("dobbin_taps", "late_vdda_recovered", "VDDA 20 us after reset, probe codes after the retry"),
    ("dobbin_taps", "logic_bench", "Self-checking bench of dac_cal, failed checks"),
    ("dobbin_taps", "logic_wake", "dac_cal's wait from EN rising to its first strobe"),
    ("dobbin_taps", "flow_setup_slack", "Routed dac_cal, setup slack at slow and fast corners"),
    ("dobbin_taps", "flow_hold_slack", "Routed dac_cal, hold slack at slow and fast corners"),
    ("ibuf", "pm_buffer", "Drawn ibuf alone, phase margin"),
    ("comp", "comp_decision", "Drawn comp alone, decision time"),
]


def rows_of(config):
    """Every [[spec]] row of a configuration, its included limits first."""
    data = tomllib.loads(config.read_text())
    rows = []
    if data.get("include"):
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_values(folder):
    """{row: [(where, value, netlist)]} from a run's spec/values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}: run the whole sign-off first")
    values = {}
    with open(path) as table:
        for entry in csv.DictReader(table):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["netlist"]))
    return values


def worst(row, values):
    """The entry that comes closest to the row's limit, or the largest magnitude where it has none."""
    if "max" in row and "min" in row:
        return max(values, key=lambda item: max(item[1] - row["max"], row["min"] - item[1]))
    if "max" in row:
        return max(values, key=lambda item: item[1])
    if "min" in row or "yield" in row["figure"]:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts) if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") and parts else "")


def status_text(row, value):
    """met, missed or reported; a stretch row's miss gates nothing, so it says so."""
    if "min" not in row and "max" not in row:
        return "reported"
    met = row.get("min", value) <= value <= row.get("max", value)
    if met:
        return "met"
    return "missed (stretch, gates nothing)" if row.get("stretch") else "missed"


def figure_text(row, value):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return f"{value:.4g}{unit}"


def source_text(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise SystemExit(f"no source named for bench {bench}")
    return f"{SOURCES[bench]}, ``{bench}``"


# benches that run once, outside the analog corners, and what stands in the table's where column
NO_CORNER = {"flow": "slow and fast corners of one flow run", "logic": "logic simulation, no analog corner"}


def where_text(row, where):
    bench = row["figure"].split(".")[0]
    return NO_CORNER.get(bench, where)


def corner_of(where):
    return where.split()[0]


def collect(signoff):
    """[(config, row, worst entry, every entry)] over the three configurations."""
    table = []
    for config in CONFIGS:
        values = read_values(signoff / config)
        for row in rows_of(ROOT / "signoff" / f"{config}.toml"):
            if row["name"] not in values:
                raise SystemExit(f"row {row['name']} of {config} has no value in {signoff / config}")
            table.append((config, row, worst(row, values[row["name"]]), values[row["name"]]))
    return table


def performance_rst(table, commit):
    lines = [".. Written by doc/performance.py from one whole sign-off run; do not edit.", "",
             f"Figures from ``signoff run --release`` of commit ``{commit}`` in ``.ci/run``. Where gives the",
             "corner and, for rows with mismatch, the sample. Extracted cells come from Magic with capacitance",
             "only, and Magic gives no well capacitance with the kit's technology.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 13 11 9 12 21", "",
             "   * - Row", "     - Limit", "     - Worst figure", "     - Status", "     - Where",
             "     - Source, bench"]
    for config, row, (where, value, _), _ in table:
        about = row["about"] if config == "dobbin_taps" else f"{config}: {row['about']}"
        lines += [f"   * - {about}", f"     - {limit_text(row)}", f"     - {figure_text(row, value)}",
                  f"     - {status_text(row, value)}", f"     - {where_text(row, where)}",
                  f"     - {source_text(row)}"]

    # rows that run at more than one corner without samples, corner by corner
    lines += ["", "The rows that run at several corners without mismatch, corner by corner:", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Row"] + [f"     - {corner}" for corner in CORNERS]
    for config, row, _, entries in table:
        by_corner = {where: value for where, value, _ in entries if where in CORNERS}
        if config != "dobbin_taps" or len(by_corner) < 2 or len(by_corner) != len(entries):
            continue
        lines.append(f"   * - ``{row['name']}`` ({row.get('unit', 'figure')})")
        lines += [f"     - {by_corner[corner]:.4g}" if corner in by_corner else "     - " for corner in CORNERS]
    return "\n".join(lines) + "\n"


def figures_rst(table, commit):
    """Substitutions for the datasheet, so that a figure it shares with the tables comes from the same run:
    |ROW| is the worst figure, |ROW where| its corner and sample, |ROW, WHERE| one entry."""
    lines = [".. Written by doc/performance.py from one whole sign-off run; do not edit.",
             f".. Every substitution below comes from ``signoff run --release`` of commit ``{commit}``.", "",
             f".. |run| replace:: the clean-clone sign-off run of commit ``{commit}``"]
    for config, row, (where, value, _), entries in table:
        prefix = "" if config == "dobbin_taps" else f"{config} "
        name = f"{prefix}{row['name']}"
        lines.append(f".. |{name}| replace:: {figure_text(row, value)}")
        lines.append(f".. |{name} where| replace:: {where_text(row, where)}")
        # a row that prints more than one value at a place (two windows of one run) gives its worst there
        places = {}
        for entry in entries:
            places.setdefault(entry[0], []).append(entry)
        for entry_where, found in places.items():
            lines.append(f".. |{name}, {entry_where}| replace:: {figure_text(row, worst(row, found)[1])}")
    return "\n".join(lines) + "\n"


# short names of the netlists for the README, which explains them
README_SOURCES = {"boundaries": "macro", "linearity": "macro", "settling": "macro", "stability": "macro",
                  "supply": "macro", "startup": "macro", "startup_late": "macro", "power_down": "macro",
                  "model": "model and macro",
                  "comparator": "comp extracted", "ibuf_range": "ibuf extracted", "logic": "RTL in Icarus",
                  "flow": "routed netlist"}


def readme_table(table, commit):
    found = {(config, row["name"]): (row, entry) for config, row, entry, _ in table}
    lines = [README_START, "",
             f"From `signoff run --release` of commit `{commit}` in `.ci/run`, worst over the corners and samples.", "",
             "| Row | Limit | Worst figure, where | Source, bench |", "|---|---|---|---|"]
    for config, name, label in README_ROWS:
        if (config, name) not in found:
            raise SystemExit(f"README row {config}:{name} is not a row of the run")
        row, (where, value, _) = found[config, name]
        bench = row["figure"].split(".")[0]
        lines.append(f"| {label} | {limit_text(row)} | {figure_text(row, value)}, {where_text(row, where)} | "
                     f"{README_SOURCES[bench]}, `{bench}` |")
    return "\n".join(lines + ["", README_END])


# boundaries figures placed in the model's Monte Carlo, by the names that both benches print
PLACED = ["inl_boundary_lsb", "dnl_boundary_lsb", "residual_offset_mv"]
PERCENTILE_LINE = re.compile(r"^# percentile (\S+) (\S+) (p[0-9.]+|worst) = (\S+)$", re.M)


def read_percentiles(log):
    """{(state, figure): {percent: value}} from model_mc's percentile lines, the worst part under 100."""
    table = {}
    for state, figure, label, value in PERCENTILE_LINE.findall(log):
        percent = 100.0 if label == "worst" else float(label[1:])
        table.setdefault((state, figure), {})[percent] = float(value)
    return table


def read_figure(log, name):
    """The one value that a bench printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise SystemExit(f"expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"unparsable value in '{name} = {found[0]}'") from None
    if not math.isfinite(value):
        raise SystemExit(f"'{name} = {found[0]}' is not finite")
    return value


def placement(percentiles, value):
    """(low, high, beyond): at least low % and under high % of the model's parts lie at or below value,
    by nearest-rank percentiles; beyond is True where value exceeds the worst part."""
    if 100.0 not in percentiles:
        raise ValueError("the percentiles lack the worst part")
    below = [percent for percent, level in percentiles.items() if level <= value]
    above = [percent for percent, level in percentiles.items() if level > value]
    low = max(below, default=0.0)
    high = min(above, default=100.0)
    return low, high, value > percentiles[100.0]


def sample_folders(bench_folder):
    """A bench's sample folders (tt_sample_3), corner by corner in the order of CORNERS, then by sample."""
    def order(path):
        corner, sample = path.name.rsplit("_sample_", 1)
        return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner, int(sample))

    folders = sorted(bench_folder.glob("*_sample_*"), key=order)
    if not folders:
        raise SystemExit(f"no sample folders in {bench_folder}")
    return folders


def where_of(folder):
    corner, sample = folder.name.rsplit("_sample_", 1)
    return f"{corner} sample {sample}"


def listing(items):
    """The items as one phrase, for example "a, b and c"."""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def write_placement(run, path):
    """Adds to path where each boundaries sample of the run lies among the model_mc parts of each of its
    samples, at or below which fraction and whether beyond the worst part."""
    models = []
    for folder in sample_folders(run / "spec" / "model_mc"):
        log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        parts = re.findall(r"^# (\d+) parts drawn with seed", log, re.M)
        percentiles = read_percentiles(log)
        wanted = {percent for key in percentiles for percent in percentiles[key]} | {50.0, 90.0, 99.0, 100.0}
        for figure in PLACED:
            if set(percentiles.get(("trimmed", figure), {})) != wanted:
                raise SystemExit(f"{folder}: the percentiles of the trimmed {figure} are missing or incomplete")
        if len(parts) != 1:
            raise SystemExit(f"{folder}: no single line giving the number of parts")
        models.append((where_of(folder), int(parts[0]), percentiles))

    samples = []
    for folder in sample_folders(run / "spec" / "boundaries"):
        log_path = folder / "command.log"
        if not log_path.is_file():
            raise SystemExit(f"no {log_path}")
        log = log_path.read_text()
        samples.append((where_of(folder), {figure: read_figure(log, figure) for figure in PLACED}))

    counts = listing([f"{count} parts at {where}" for where, count, _ in models])
    text = (f"Each boundaries sample against the model's Monte Carlo after calibration (``model_mc``, {counts}). "
            "A column gives the share of the model's parts at or below the sample, bracketed by the nearest-rank "
            "percentiles that ``model_mc`` prints. The model runs at tt only, so a sample at another corner is "
            "set against the tt distribution. A sample above the model's worst part is marked in the last column.")
    lines = [""] + textwrap.wrap(text, 100) + ["", ".. list-table::", "   :header-rows: 1", "", "   * - Sample",
                                               "     - Figure", "     - Value"]
    lines += [f"     - Parts at or below, model {where}" for where, _, _ in models]
    lines.append("     - Beyond the worst part")
    for where, values in samples:
        for figure in PLACED:
            lines += [f"   * - {where}", f"     - ``{figure}``", f"     - {values[figure]:.4g}"]
            beyond = []
            for model_where, _, percentiles in models:
                low, high, outside = placement(percentiles["trimmed", figure], values[figure])
                lines.append("     - 100 %" if low == 100.0 else f"     - {low:g} to {high:g} %")
                if outside:
                    beyond.append(model_where)
            lines.append(f"     - yes, model {listing(beyond)}" if beyond else "     - no")
    with open(path, "a") as file:
        file.write("\n".join(lines) + "\n")


def replace_marked(path, start, end, text):
    """Puts text, which begins with the start marker and ends with the end marker, in place of the
    part of the file between them."""
    whole = path.read_text()
    if whole.count(start) != 1 or whole.count(end) != 1:
        raise SystemExit(f"{path} must hold the results markers once each")
    before, rest = whole.split(start)
    _, after = rest.split(end)
    path.write_text(before + text + after)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: performance.py SIGNOFF_FOLDER COMMIT")
    signoff, commit = Path(sys.argv[1]), sys.argv[2]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SystemExit(f"not a commit: {commit}")
    table = collect(signoff)
    (ROOT / "doc" / "performance.rst").write_text(performance_rst(table, commit))
    write_placement(signoff / "dobbin_taps", ROOT / "doc" / "performance.rst")
    (ROOT / "doc" / "figures.rst").write_text(figures_rst(table, commit))

    replace_marked(ROOT / "README.md", README_START, README_END, readme_table(table, commit))


if __name__ == "__main__":
    main()
