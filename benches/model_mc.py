#!/usr/bin/env python3
"""Monte Carlo of the real-number model: mismatch sigmas from repeated blocks of this sample, then
parts drawn on them, each calibrated by dac_cal with comparator noise and swept.

Percentiles of each part figure go to the log as '# percentile STATE FIGURE pN = VALUE', STATE being
trimmed or untrimmed, FIGURE the name that the linearity or boundaries bench prints, and pN a nearest-rank
percentile from PERCENTS or 'worst'; doc/performance.py reads them from there."""

import argparse
import math
import os
import random
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mc_blocks  # noqa: E402
import model  # noqa: E402
from dobbin import linearity  # noqa: E402

TAPS = 33
LSB_V = 1.5 / 1024

# the specification's limits
LIMITS = {"inl": 1.0, "dnl": 0.5, "dnl_boundary": 0.5, "residual_mv": 0.5}

# each part's figures, by the names that the linearity and boundaries benches print
FIGURES = {"inl": "inl_lsb", "dnl": "dnl_lsb", "dnl_boundary": "dnl_boundary_lsb", "inl_boundary": "inl_boundary_lsb",
           "residual_mv": "residual_offset_mv"}
PERCENTS = [1, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90, 95, 98, 99, 99.5, 99.9]

SOURCES = ["benches/model_mc_tb.sv", "model/dac_model.sv", "model/dac_analog.sv", "rtl/dac_cal.sv"]


def level_vectors(copies):
    """One vector a buffer copy: offset at T16 in V, offset at each other level less that at T16 in V,
    and the output resistance at each level over the copies' mean there."""
    others = [tap for tap in mc_blocks.LEVEL_TAPS if tap != 16]
    rcl_means = {tap: statistics.fmean(copy["rcl"][tap] for copy in copies) for tap in mc_blocks.LEVEL_TAPS}
    return [[copy["offset"][16]] + [copy["offset"][tap] - copy["offset"][16] for tap in others]
            + [copy["rcl"][tap] / rcl_means[tap] for tap in mc_blocks.LEVEL_TAPS] for copy in copies]


def draw_levels(rng, vectors):
    """One buffer's offset at T16, its offset shape's deviation from the copies' mean shape at each level,
    and its output resistance over the copies' mean at each level.

    The draw is the copies' mean plus their deviations weighted by independent unit Gaussians over
    sqrt(n - 1), a Gaussian with exactly the copies' covariance. It keeps the correlation between levels
    and between offset and Rcl, and unlike picking one measured copy it does not give every part one
    of only 32 shapes."""
    count = len(vectors)
    if count < 3:
        raise ValueError(f"{count} buffer copies are too few for their covariance")
    means = [statistics.fmean(column) for column in zip(*vectors)]
    weights = [rng.gauss(0, 1) / math.sqrt(count - 1) for _ in range(count)]
    drawn = [mean + sum(weight * (vector[index] - mean) for weight, vector in zip(weights, vectors))
             for index, mean in enumerate(means)]
    others = [tap for tap in mc_blocks.LEVEL_TAPS if tap != 16]
    shape = {16: 0.0}
    shape.update({tap: drawn[1 + index] - means[1 + index] for index, tap in enumerate(others)})
    rcl = {tap: drawn[len(others) + 1 + index] for index, tap in enumerate(mc_blocks.LEVEL_TAPS)}
    return drawn[0], shape, rcl


def interpolate(points, tap):
    """Piecewise linear between the measured levels {tap: value}."""
    taps = sorted(points)
    if not taps[0] <= tap <= taps[-1]:
        raise ValueError(f"tap {tap} outside the measured levels {taps}")
    for low, high in zip(taps, taps[1:]):
        if low <= tap <= high:
            return points[low] + (points[high] - points[low]) * (tap - low) / (high - low)
    return points[taps[0]]


def draw_part(rng, base, sigmas, vectors, noise_scale=1.0, coarse_scale=1.0):
    """Parameters of one part: the nominal block runs' shapes with this sample's sigmas drawn on, and
    each buffer's offset against level and its output resistance from the repeated buffers' vectors."""
    params = {name: dict(values) for name, values in base.items()}

    # coarse string: 32 units, tap k the sum of the units below it
    unit_sigma = sigmas["coarse_unit_sigma_pct"] / 100 * coarse_scale
    units = [1 + unit_sigma * rng.gauss(0, 1) for _ in range(32)]
    total = sum(units)
    params["coarse"] = {k: sum(units[:k]) / total for k in range(TAPS)}

    # fine string: R/2, 31 R, R/2, each half unit with sqrt(2) times the unit's sigma
    fine_sigma = sigmas["fine_unit_sigma_pct"] / 100
    elements = [0.5 * (1 + math.sqrt(2) * fine_sigma * rng.gauss(0, 1))]
    elements += [1 + fine_sigma * rng.gauss(0, 1) for _ in range(31)]
    elements += [0.5 * (1 + math.sqrt(2) * fine_sigma * rng.gauss(0, 1))]
    total = sum(elements)
    params["fine"] = {k: sum(elements[:k + 1]) / total for k in range(32)}

    # buffers: step scale of the trim replica, each bit's own weight, offset and Rcl against level
    for side in "ab":
        step = sigmas["trim_step_mean_mv"] * 1e-3 * (1 + sigmas["trim_step_sigma_pct"] / 100 * rng.gauss(0, 1))
        weights = [step * (1 << bit) * (1 + sigmas[f"trim_bit{bit}_relative_sigma_pct"] / 100 * rng.gauss(0, 1))
                   for bit in range(6)]
        offset_mid, level_shape, level_rcl = draw_levels(rng, vectors)
        nominal_steps = base[f"step_{side}"]
        steps = {}
        for bit in range(6):
            for k in range(TAPS):
                shape = nominal_steps[bit * TAPS + k] / nominal_steps[bit * TAPS + 16]
                steps[bit * TAPS + k] = weights[bit] * shape
        params[f"step_{side}"] = steps
        nominal_offset = base[f"offset_{side}"]
        at_zero = offset_mid - weights[5]
        params[f"offset_{side}"] = {k: at_zero + nominal_offset[k] - nominal_offset[16] + interpolate(level_shape, k)
                                    for k in range(TAPS)}
        params[f"rcl_{side}"] = {k: base[f"rcl_{side}"][k] * interpolate(level_rcl, k) for k in range(TAPS)}

    # comparator
    params["comp_offset"] = {0: (sigmas["comp_offset_mean_mv"] + sigmas["comp_offset_sigma_mv"] * rng.gauss(0, 1)) * 1e-3}
    params["comp_noise"] = {0: sigmas["comp_noise_mv"] * 1e-3 * noise_scale}
    params["noise_seed"] = {0: rng.randrange(1, 2 ** 30)}
    return params


def run_parts(work, tag, part_params):
    """One Icarus run over every part; returns {part: {"words": .., "residual_*": .., sweeps}}."""
    folder = work / tag
    folder.mkdir(exist_ok=True)
    for part, params in enumerate(part_params):
        model.write_parameters(folder / f"part_{part}.txt", params)
    image = work / "model_mc.vvp"
    if not image.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SystemExit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    output = folder / "sweeps.txt"
    run = subprocess.run(["vvp", "-n", str(image), f"+parts={len(part_params)}", f"+folder={folder}",
                          f"+out={output}"], capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise SystemExit(f"model Monte Carlo {tag} failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    results = [{"trimmed": {}, "untrimmed": {}} for _ in part_params]
    for line in output.read_text().splitlines():
        fields = line.split()
        part = int(fields[0])
        if fields[1] == "words":
            results[part]["words"] = (int(fields[2]), int(fields[3]), int(fields[4]))
        elif fields[1].startswith("residual_"):
            results[part][fields[1]] = float(fields[2])
        else:
            results[part][fields[1]][int(fields[2])] = float(fields[3])
    figures = []
    for part, result in enumerate(results):
        if "words" not in result or "residual_trimmed" not in result or "residual_untrimmed" not in result:
            raise SystemExit(f"model Monte Carlo {tag}: part {part} is incomplete")
        entry = {"fail": result["words"][2]}
        for state in ("trimmed", "untrimmed"):
            sweep = result[state]
            if sorted(sweep) != list(range(1024)):
                raise SystemExit(f"model Monte Carlo {tag}: part {part} {state} sweep is incomplete")
            entry[f"inl_{state}"] = abs(linearity.worst(linearity.inl(sweep))[1])
            entry[f"dnl_{state}"] = abs(linearity.worst(linearity.dnl(sweep))[1])
            entry[f"dnl_boundary_{state}"] = abs(linearity.worst(linearity.boundary_dnl(sweep))[1])
            entry[f"inl_boundary_{state}"] = inl_boundary(sweep)
            entry[f"residual_mv_{state}"] = abs(result[f"residual_{state}"]) * 1e3
        figures.append(entry)
    return figures


def inl_boundary(sweep):
    """Largest endpoint INL in LSB at the 64 boundary codes, as the boundaries bench reads it."""
    inl = linearity.inl(sweep)
    return abs(linearity.worst({code: inl[code] for code in linearity.boundary_codes()})[1])


def yields(figures, state):
    """Fraction of parts within each limit, and within all of them with CAL_FAIL low."""
    result = {}
    for name, limit in LIMITS.items():
        result[name] = sum(entry[f"{name}_{state}"] <= limit for entry in figures) / len(figures)
    result["all"] = sum(all(entry[f"{name}_{state}"] <= limit for name, limit in LIMITS.items())
                        and not entry["fail"] for entry in figures) / len(figures)
    return result


def percentile(values, percent):
    """Nearest-rank percentile: the smallest value with at least percent % of the values at or below
    it, the ceil(percent / 100 * n)-th smallest (index ceil(p n) - 1). For 100 parts the 99th
    percentile is the second worst and the median (50th) the 50th smallest."""
    if not 0 < percent <= 100:
        raise ValueError(f"percentile {percent} outside (0, 100]")
    ordered = sorted(values)
    if not ordered:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in ordered):
        raise ValueError("a value is not finite")
    # rounded before the ceiling, so that 0.58 * 100 = 57.99999999999999 is rank 58
    rank = math.ceil(round(percent * len(ordered) / 100, 9))
    return ordered[max(rank, 1) - 1]


def percentile_lines(figures):
    """Comment lines '# percentile STATE FIGURE pN = VALUE' for each of PERCENTS and 'worst', which
    doc/performance.py reads from the bench's log."""
    lines = []
    for state in ("trimmed", "untrimmed"):
        for name, figure in FIGURES.items():
            values = [entry[f"{name}_{state}"] for entry in figures]
            for percent in PERCENTS:
                lines.append(f"# percentile {state} {figure} p{percent:g} = {percentile(values, percent):.5f}")
            lines.append(f"# percentile {state} {figure} worst = {max(values):.5f}")
    return lines


def unit_area_law(width, length, header):
    """Relative sigma in % of one rppd unit by the mismatch law of the resistor library that the header
    loads: the sheet resistance's term over the square root of the area, the width's and length's
    absolute terms over the square root of the other side, on the body only, since the heads
    (rzspec / w at each end) have no mismatch. Returns the sigma and the kit's parameters."""
    loaded = re.search(r"^\.lib\s+(\S*cornerRES\.lib)\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not loaded:
        raise SystemExit(f"{header} loads no cornerRES.lib")
    corners, section_name = Path(loaded.group(1)), loaded.group(2)
    section = re.search(rf"^\.LIB {re.escape(section_name)}$(.*?)^\.ENDL", corners.read_text(), re.M | re.S | re.I)
    if not section:
        raise SystemExit(f"{corners} has no section {section_name}")
    sheet = re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.]+)", section.group(1), re.M)
    included = re.search(r"^\.include\s+(\S+)", section.group(1), re.M)
    if not sheet or not included:
        raise SystemExit(f"{corners} section {section_name} gives no rsh_rppd or no model file")
    models = corners.parent / included.group(1)
    found = re.search(r"^\.subckt rppd .*?^\.ends rppd", models.read_text(), re.M | re.S)
    if not found:
        raise SystemExit(f"{models} holds no rppd subcircuit")
    law = {"file": models.name, "rsh": float(sheet.group(1))}
    for name in ("smm_rsh", "smm_w", "smm_l", "rzspec", "xw"):
        value = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)", found.group(0), re.M)
        if not value:
            raise SystemExit(f"{models}: rppd has no {name}")
        law[name] = float(value.group(1))

    # the subcircuit passes w + 0.006 um as the drawn width, and the model adds its own xw for the body
    drawn_um = width * 1e6 + 0.006
    length_um = length * 1e6
    body_ohm = law["rsh"] * length_um / (drawn_um + law["xw"])
    heads_ohm = 2 * law["rzspec"] / width
    relative = math.sqrt((law["smm_rsh"] / 100) ** 2 / (drawn_um * length_um)
                         + (law["smm_w"] / math.sqrt(length_um) / (drawn_um + law["xw"])) ** 2
                         + (law["smm_l"] / math.sqrt(drawn_um) / length_um) ** 2)
    return 100 * relative * body_ohm / (body_ohm + heads_ohm), law


def coarse_unit_size(netlist):
    """Width and length in m of the coarse string's units, which must all be alike."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt coarse_string .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"{netlist} holds no coarse_string")
    sizes = set(re.findall(r"^XR\d+ T\d+ T\d+ \S+ rppd w=(\S+) l=(\S+)", found.group(0), re.M | re.I))
    if len(sizes) != 1:
        raise SystemExit(f"the coarse string's units between taps come in {len(sizes)} sizes")
    width, length = sizes.pop()
    return float(width), float(length)


def describe(figures, name, state):
    values = [entry[f"{name}_{state}"] for entry in figures]
    return (f"mean {statistics.fmean(values):.4f}, sigma {statistics.pstdev(values):.4f}, "
            f"median {percentile(values, 50):.4f}, 99th percentile {percentile(values, 99):.4f} (nearest rank), "
            f"worst {max(values):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--parts", type=int, default=int(os.environ.get("MODEL_MC_PARTS", "100")))
    parser.add_argument("--scales", default=os.environ.get("MODEL_MC_SCALES", "2,4,8,16"))
    args = parser.parse_args()
    work = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))

    # sigmas of this sample from repeated blocks
    copies = {}
    sigmas = mc_blocks.report(work, copies)
    vectors = level_vectors(copies["buffers"])

    # coarse unit against the kit's area law
    width, length = coarse_unit_size(os.environ["SIGNOFF_NETLIST"])
    law_pct, law = unit_area_law(width, length, os.environ["SIGNOFF_HEADER"])
    print(f"# coarse unit {width * 1e6:g} um by {length * 1e6:g} um: sigma {sigmas['coarse_unit_sigma_pct']:.4f} % "
          f"from {mc_blocks.STRING_COPIES} strings, {law_pct:.4f} % by the kit's area law (rppd in {law['file']}: "
          f"smm_rsh {law['smm_rsh']:g} %um, smm_w {law['smm_w']:g} um^1.5, smm_l {law['smm_l']:g} um^1.5, "
          f"rsh {law['rsh']:g} Ohm, heads rzspec {law['rzspec']:g} Ohm m, xw {law['xw']:g} um)")
    print(f"coarse_unit_law_sigma_pct = {law_pct:.5g}")

    # level shapes of offset, trim step and output resistance from one copy of each block
    blocks = work / "blocks"
    blocks.mkdir(exist_ok=True)
    base, _ = model.block_runs(blocks, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))
    for side in "ab":
        offsets, resistances = base[f"offset_{side}"], base[f"rcl_{side}"]
        offset_miss = max(abs(offsets[k] - interpolate({tap: offsets[tap] for tap in mc_blocks.LEVEL_TAPS}, k))
                          for k in range(TAPS))
        rcl_miss = max(abs(resistances[k] / interpolate({tap: resistances[tap] for tap in mc_blocks.LEVEL_TAPS}, k) - 1)
                       for k in range(TAPS))
        print(f"# buffer {side.upper()} in the block runs: offset off its line through the measured levels by "
              f"at most {offset_miss * 1e6:.1f} uV, Rcl by at most {100 * rcl_miss:.1f} %")

    rng = random.Random(seed)
    parts = [draw_part(rng, base, sigmas, vectors) for _ in range(args.parts)]
    figures = run_parts(work, "nominal", parts)
    names = [f"{name}_{state}" for state in ("trimmed", "untrimmed") for name in FIGURES] + ["fail"]
    with open(work / "parts.csv", "w") as table:
        table.write(",".join(names) + "\n")
        for entry in figures:
            table.write(",".join(f"{entry[name]:.6g}" for name in names) + "\n")
    print(f"# {len(figures)} parts drawn with seed {seed}")
    for state in ("trimmed", "untrimmed"):
        for name in FIGURES:
            print(f"# {state} {name}: {describe(figures, name, state)}")
        for name, value in yields(figures, state).items():
            suffix = "" if state == "trimmed" else "_untrimmed"
            print(f"yield_{name}{suffix} = {value:.4f}")
    print(f"cal_fail_parts = {sum(entry['fail'] for entry in figures)}")
    for line in percentile_lines(figures):
        print(line)

    # where the yield halves: comparator noise against the residual offset, coarse unit sigma against INL
    sweeps = (("noise", "residual_mv", "comparator noise", sigmas["comp_noise_mv"], "mV rms"),
              ("coarse", "inl", "coarse unit sigma", sigmas["coarse_unit_sigma_pct"], "%"))
    for kind, limit_name, label, nominal, unit in sweeps:
        start = yields(figures, "trimmed")[limit_name]
        halved = None
        for scale in (float(value) for value in args.scales.split(",")):
            rng = random.Random(seed * 1000 + round(scale * 10))
            drawn = [draw_part(rng, base, sigmas, vectors, **{f"{kind}_scale": scale}) for _ in range(args.parts)]
            scaled = yields(run_parts(work, f"{kind}_x{scale:g}", drawn), "trimmed")[limit_name]
            print(f"# {label} x{scale:g} ({nominal * scale:.4g} {unit}): {limit_name} yield {scaled:.3f}")
            if halved is None and scaled <= start / 2:
                halved = scale
        if halved is None:
            print(f"# {label}: the {limit_name} yield does not halve up to x{args.scales.split(',')[-1]}")
        else:
            print(f"{kind}_halving_scale = {halved:g}")


if __name__ == "__main__":
    main()
