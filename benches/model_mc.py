#!/usr/bin/env python3
"""Monte Carlo of the real-number model: mismatch sigmas from repeated blocks of this sample, then
parts drawn on them, each calibrated by dac_cal with comparator noise and swept."""

import argparse
import math
import os
import random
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

SOURCES = ["benches/model_mc_tb.sv", "model/dac_model.sv", "model/dac_analog.sv", "rtl/dac_cal.sv"]


def draw_part(rng, base, sigmas, noise_scale=1.0, coarse_scale=1.0):
    """Parameters of one part: the nominal block runs' shapes with this sample's sigmas drawn on."""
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

    # buffers: offset at mid-code, step scale of the trim replica, and each bit's own weight
    for side in "ab":
        step = sigmas["trim_step_mean_mv"] * 1e-3 * (1 + sigmas["trim_step_sigma_pct"] / 100 * rng.gauss(0, 1))
        weights = [step * (1 << bit) * (1 + sigmas[f"trim_bit{bit}_relative_sigma_pct"] / 100 * rng.gauss(0, 1))
                   for bit in range(6)]
        offset_mid = (sigmas["ibuf_offset_mean_mv"] + sigmas["ibuf_offset_sigma_mv"] * rng.gauss(0, 1)) * 1e-3
        nominal_steps = base[f"step_{side}"]
        steps = {}
        for bit in range(6):
            for k in range(TAPS):
                shape = nominal_steps[bit * TAPS + k] / nominal_steps[bit * TAPS + 16]
                steps[bit * TAPS + k] = weights[bit] * shape
        params[f"step_{side}"] = steps
        nominal_offset = base[f"offset_{side}"]
        at_zero = offset_mid - weights[5]
        params[f"offset_{side}"] = {k: at_zero + nominal_offset[k] - nominal_offset[16] for k in range(TAPS)}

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
            entry[f"residual_mv_{state}"] = abs(result[f"residual_{state}"]) * 1e3
        figures.append(entry)
    return figures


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
    sigmas = mc_blocks.report(work)

    # level shapes of offset, trim step and output resistance from one copy of each block
    blocks = work / "blocks"
    blocks.mkdir(exist_ok=True)
    base, _ = model.block_runs(blocks, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))

    rng = random.Random(seed)
    parts = [draw_part(rng, base, sigmas) for _ in range(args.parts)]
    figures = run_parts(work, "nominal", parts)
    names = [f"{name}_{state}" for state in ("trimmed", "untrimmed") for name in LIMITS] + ["fail"]
    with open(work / "parts.csv", "w") as table:
        table.write(",".join(names) + "\n")
        for entry in figures:
            table.write(",".join(f"{entry[name]:.6g}" for name in names) + "\n")
    print(f"# {len(figures)} parts drawn with seed {seed}")
    for state in ("trimmed", "untrimmed"):
        for name in LIMITS:
            print(f"# {state} {name}: {describe(figures, name, state)}")
        for name, value in yields(figures, state).items():
            suffix = "" if state == "trimmed" else "_untrimmed"
            print(f"yield_{name}{suffix} = {value:.4f}")
    print(f"cal_fail_parts = {sum(entry['fail'] for entry in figures)}")

    # where the yield halves: comparator noise against the residual offset, coarse unit sigma against INL
    sweeps = (("noise", "residual_mv", "comparator noise", sigmas["comp_noise_mv"], "mV rms"),
              ("coarse", "inl", "coarse unit sigma", sigmas["coarse_unit_sigma_pct"], "%"))
    for kind, limit_name, label, nominal, unit in sweeps:
        start = yields(figures, "trimmed")[limit_name]
        halved = None
        for scale in (float(value) for value in args.scales.split(",")):
            rng = random.Random(seed * 1000 + round(scale * 10))
            drawn = [draw_part(rng, base, sigmas, **{f"{kind}_scale": scale}) for _ in range(args.parts)]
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
