#!/usr/bin/env python3
"""Model bench: block runs give the real-number model its parameters at this corner, the model
calibrates with dac_cal and sweeps every code, and at tt the transistors do the same in one ngspice
process, with the words they find and with forced unequal words."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibrated  # noqa: E402
from dobbin import linearity  # noqa: E402

TAPS = 33
MID_TAP = 16
FINE_TAPS = 32
SEGMENT_V = 1.5 / 32
WORDS = [0, 1, 2, 4, 8, 16, 32, 63]
PROBE_CURRENT = 50e-9

# comparator threshold: bisection over +-1.28 mV, two strobes at the FSM's rate a round
BISECTIONS = 9
SEARCH_V = 1.28e-3
PERIOD = 400e-9

# unequal words forced on the transistors and the model, A against B
FORCED = [("a0_b63", 0, 63), ("a63_b0", 63, 0), ("a20_b44", 20, 44)]

MODEL_SOURCES = ["benches/model_tb.sv", "model/dac_model.sv", "model/dac_analog.sv", "rtl/dac_cal.sv"]


def trim_sources(vdd):
    lines = []
    for side, prefix in (("a", "t"), ("b", "t")):
        for bit in range(6):
            true_net = f"{prefix}{side}{bit}"
            bar_net = f"{prefix}{side}b{bit}" if side == "a" else f"tbb{bit}"
            lines.append(f"v{true_net} {true_net} 0 0")
            lines.append(f"v{bar_net} {bar_net} 0 {vdd}")
    return "\n".join(lines)


def set_word(word, vdd):
    lines = []
    for side in "ab":
        for bit in range(6):
            level = vdd if (word >> bit) & 1 else 0.0
            bar = f"v{'tab' if side == 'a' else 'tbb'}{bit}"
            lines.append(f"alter vt{side}{bit} dc = {level}")
            lines.append(f"alter {bar} dc = {vdd - level}")
    return lines


def strobe(vdd):
    return f"pulse(0 {vdd} {PERIOD / 2:.4e} 1n 1n {PERIOD / 2 - 2e-9:.4e} {PERIOD:.4e})"


def block_control(vdd):
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]

    # coarse taps through both trees
    lines += ["dc vcode 0 31 1", "wrdata coarse.txt v(tap_a) v(tap_b)", "destroy"]

    # buffers at every tap level, one sweep a trim word, then the output resistance at mid-code
    for word in WORDS:
        lines += set_word(word, vdd)
        lines += ["dc vindex 0 32 1", f"wrdata buffers_{word}.txt v(in_s) v(fa) v(fb)", "destroy"]
    lines += set_word(32, vdd)
    for sign, name in ((1, "push"), (-1, "pull")):
        current = sign * PROBE_CURRENT
        lines += [f"alter iout_a dc = {current}", f"alter iout_b dc = {current}",
                  "dc vindex 0 32 1", f"wrdata buffers_{name}.txt v(in_s) v(fa) v(fb)", "destroy"]
    lines += ["alter iout_a dc = 0", "alter iout_b dc = 0"]

    # fine taps and the output buffer
    lines += ["dc vfine 0 31 1", "wrdata fine.txt v(fine_tap) i(vfa)", "destroy"]
    lines += ["dc vindex 0 32 1", "wrdata obuf.txt v(ob_s) v(ob_out)", "destroy", ".endc", ".end"]
    return "\n".join(lines)


def comparator_control(vdd):
    # Noise below 1 kHz is static over a calibration and counts as offset, so the preamp's output
    # noise is integrated from 1 kHz and divided by its dc gain.
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {name} = 0" for name in ("low", "high", "middle", "decided", "round")]
    lines += ["op",
             "noise v(xcomp.pap, xcomp.pan) vstep dec 20 1k 10g",
             "let preamp_noise = onoise_total", "set preamp_noise = $&preamp_noise", "destroy",
             "dc vstep -1e-4 1e-4 2e-4",
             "let gain = (v(xcomp.pap)[1] - v(xcomp.pap)[0] - v(xcomp.pan)[1] + v(xcomp.pan)[0]) / 2e-4",
             "let noise = $preamp_noise / gain",
             "echo PREAMP $&gain $&noise", "destroy"]

    # threshold by bisection; the second decision of each round counts, so the latch has been
    # through one whole strobe from its operating point
    lines += ["option reltol=1e-4", "save v(cmp)",
              f"let low = {-SEARCH_V}", f"let high = {SEARCH_V}",
              f"while round lt {BISECTIONS}",
              "let middle = (low + high) / 2",
              "alter vstep dc = $&middle",
              f"tran 2n {2 * PERIOD + PERIOD / 8:.4e}",
              "let decided = v(cmp)[length(v(cmp)) - 1]",
              f"if decided gt {vdd / 2}",
              "let high = middle",
              "else",
              "let low = middle",
              "end",
              "destroy",
              "let round = round + 1",
              "end",
              "echo THRESHOLD $&low $&high", ".endc", ".end"]
    return "\n".join(lines)


def run_ngspice(work, name, deck):
    (work / f"{name}.sp").write_text(deck + "\n")
    with open(work / f"{name}.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True)
    log = (work / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^Error|error:|Timestep too small|doAnalyses", log, re.M | re.I):
        sys.stdout.write(log[-3000:])
        raise SystemExit(f"ngspice failed, see {name}.log")
    return log


def read_table(path, columns):
    """wrdata with one scale column and named vectors, as a list of rows of floats."""
    lines = Path(path).read_text().split("\n")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SystemExit(f"{path}: unparsable line {line!r}") from None
        if len(fields) != columns:
            raise SystemExit(f"{path}: expected {columns} columns, got {line!r}")
        rows.append(fields)
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def block_parameters(work, log):
    params = {"vrefh": {0: 1.7}, "vrefl": {0: 0.2}}
    notes = []

    # coarse taps: tree A gives T(c + c mod 2), tree B gives T(2 floor(c/2) + 1)
    rows = read_table(work / "coarse.txt", 3)
    if len(rows) != 32:
        raise SystemExit(f"coarse sweep has {len(rows)} points")
    taps = {}
    for segment, (_, tap_a, tap_b) in enumerate(rows):
        taps[segment + segment % 2] = tap_a
        taps[2 * (segment // 2) + 1] = tap_b
    if sorted(taps) != list(range(TAPS)):
        raise SystemExit("coarse sweep misses a tap")
    params["coarse"] = {k: (taps[k] - 0.2) / 1.5 for k in range(TAPS)}

    # buffers: offset at each tap level with trim 000000, one step a bit, checked at 111111
    sweeps = {}
    for word in WORDS + ["push", "pull"]:
        rows = read_table(work / f"buffers_{word}.txt", 4)
        if len(rows) != TAPS:
            raise SystemExit(f"buffer sweep {word} has {len(rows)} points")
        sweeps[word] = rows
    for column, side in ((2, "a"), (3, "b")):
        zero = [row[column] for row in sweeps[0]]
        inputs = [row[1] for row in sweeps[0]]
        params[f"offset_{side}"] = {k: zero[k] - inputs[k] for k in range(TAPS)}
        steps = {}
        for bit in range(6):
            for k in range(TAPS):
                steps[bit * TAPS + k] = sweeps[1 << bit][k][column] - zero[k]
        params[f"step_{side}"] = steps
        predicted = [zero[k] + sum(steps[bit * TAPS + k] for bit in range(6)) for k in range(TAPS)]
        error = max(abs(predicted[k] - sweeps[63][k][column]) for k in range(TAPS))
        notes.append(f"buffer {side.upper()}: bit steps add up to trim 111111 within {error * 1e6:.1f} uV")
        params[f"rcl_{side}"] = {k: (sweeps["push"][k][column] - sweeps["pull"][k][column]) / (2 * PROBE_CURRENT)
                                 for k in range(TAPS)}
        notes.append(f"buffer {side.upper()} at T16: offset {params[f'offset_{side}'][MID_TAP] * 1e3:+.4f} mV at 000000, "
                     f"trim step {trim_step(steps) * 1e3:.4f} mV, Rcl {params[f'rcl_{side}'][MID_TAP] / 1e3:.3f} kOhm")

    # fine string between 1.0 V and 0.953125 V
    rows = read_table(work / "fine.txt", 3)
    if len(rows) != FINE_TAPS:
        raise SystemExit(f"fine sweep has {len(rows)} points")
    params["fine"] = {k: (rows[k][1] - 1.0) / (0.953125 - 1.0) for k in range(FINE_TAPS)}
    params["fine_ohm"] = {0: (1.0 - 0.953125) / abs(rows[0][2])}
    notes.append(f"fine string {params['fine_ohm'][0] / 1e3:.1f} kOhm end to end")

    # output buffer: offset at mid-scale and gain error, from a line through the sweep
    rows = read_table(work / "obuf.txt", 3)
    inputs = [row[1] for row in rows]
    errors = [row[2] - row[1] for row in rows]
    count = len(rows)
    mean_in = sum(inputs) / count
    mean_error = sum(errors) / count
    slope = sum((x - mean_in) * (y - mean_error) for x, y in zip(inputs, errors)) \
        / sum((x - mean_in) ** 2 for x in inputs)
    params["obuf_mid"] = {0: 0.95}
    params["obuf_offset"] = {0: mean_error + slope * (0.95 - mean_in)}
    params["obuf_gain_error"] = {0: slope}
    residual = max(abs(y - (mean_error + slope * (x - mean_in))) for x, y in zip(inputs, errors))
    notes.append(f"output buffer offset {params['obuf_offset'][0] * 1e3:+.4f} mV at 0.95 V, gain error "
                 f"{slope * 1e6:+.1f} ppm, off its line by at most {residual * 1e6:.1f} uV")

    # comparator noise and threshold
    gain, noise = (float(value) for value in calibrated.one_match(log, r"^PREAMP (\S+) (\S+)$"))
    params["comp_noise"] = {0: noise}
    low, high = (float(value) for value in calibrated.one_match(log, r"^THRESHOLD (\S+) (\S+)$"))
    if low <= -SEARCH_V or high >= SEARCH_V:
        raise SystemExit(f"comparator threshold beyond the +-{SEARCH_V * 1e3} mV searched")
    threshold = (low + high) / 2
    params["comp_offset"] = {0: threshold}
    notes.append(f"comparator threshold {threshold * 1e3:+.3f} mV, preamp gain {gain:.1f}, "
                 f"noise {noise * 1e3:.4f} mV rms (preamp and its sources, latch left out)")
    return params, notes


def trim_step(steps, tap=MID_TAP):
    """Mean trim step in volts at one tap level, the span of the word from 000000 to 111111 over its 63
    steps, as the model adds it: the six bit steps it took from the block runs, summed, over 63. The
    model adds the steps to its tap voltage ahead of the buffer, so the step is input-referred as the
    model uses it. Every bit's step must be there and finite."""
    values = []
    for bit in range(6):
        value = steps.get(bit * TAPS + tap)
        if value is None or not math.isfinite(value):
            raise ValueError(f"trim bit {bit} at tap {tap}: step {value}")
        values.append(value)
    return sum(values) / 63


def write_parameters(path, params):
    with open(path, "w") as file:
        for name, values in params.items():
            for index, value in sorted(values.items()):
                file.write(f"{name} {index} {value:.12e}\n")


def run_model(work, parameter_file, cases):
    (work / "cases.txt").write_text("".join(f"{tag} {a} {b}\n" for tag, a, b in cases))
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + sources, cwd=work,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", "model.vvp", f"+params={parameter_file}", "+out=model_sweeps.txt",
                          "+cases=cases.txt", "+noiseless"], cwd=work, capture_output=True, text=True)
    (work / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise SystemExit(f"model run failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    words = None
    sweeps = {}
    for line in (work / "model_sweeps.txt").read_text().splitlines():
        fields = line.split()
        if fields[0] == "WORDS":
            words = (int(fields[1]), int(fields[2]), int(fields[3]))
            continue
        sweeps.setdefault(fields[0], {})[int(fields[1])] = float(fields[2])
    if words is None:
        raise SystemExit("the model wrote no calibration words")
    for tag in ["calibrated"] + [case[0] for case in cases]:
        if sorted(sweeps.get(tag, {})) != list(range(1024)):
            raise SystemExit(f"model sweep {tag} is incomplete")
    return words, sweeps


def transistor_control(vddd):
    """The linearity bench's calibration on dac_trimmed, then sweeps with the words found and forced."""
    threshold = vddd / 2
    pins = calibrated.trim_pins
    lines = calibrated.calibrate(threshold, lambda name: f"{name}_o", pins, ["vout"])

    # sweeps as exact as the block runs
    lines += ["option reltol=1e-6 vntol=1e-9"]
    lines += calibrated.apply_words(vddd, "word_a", "word_b", 0) + calibrated.sweep("calibrated", None, threshold, pins)
    for tag, word_a, word_b in FORCED:
        lines += calibrated.apply_words(vddd, word_a, word_b, 0) + calibrated.sweep(tag, None, threshold, pins)
    return calibrated.control(lines)


def transistors(work, vdd, vddd):
    deck = "\n".join([
        "* dobbin-taps model bench: calibration by dac_cal, then sweeps with the words found and forced",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        calibrated.deck_body(vdd, vddd, None),
        transistor_control(vddd),
    ])
    log = run_ngspice(work, "transistors", deck)
    word_a, word_b = (round(float(value)) for value in calibrated.one_match(log, r"^WORDS (\S+) (\S+)$"))
    expected = {"calibration": (word_a, word_b), "calibrated": (word_a, word_b)}
    expected.update({tag: (a, b) for tag, a, b in FORCED})
    calibrated.check_read_back(log, expected)
    sweeps = {tag: calibrated.read_sweep(tag, None, work) for tag in ["calibrated"] + [case[0] for case in FORCED]}
    return (word_a, word_b), sweeps


def check_whole(*sweeps):
    for sweep in sweeps:
        if sorted(sweep) != list(range(linearity.CODES)):
            raise linearity.SweepError(f"a sweep holds {len(sweep)} of {linearity.CODES} codes")


def inl_difference(model_sweep, transistor_sweep):
    """(code, model minus transistor INL in LSB) where the two differ most; both sweeps must be whole."""
    check_whole(model_sweep, transistor_sweep)
    model_inl = linearity.inl(model_sweep)
    transistor_inl = linearity.inl(transistor_sweep)
    return linearity.worst({code: model_inl[code] - transistor_inl[code] for code in model_inl})


def dnl_difference(model_sweep, transistor_sweep):
    """(code, model minus transistor DNL in LSB) where the two differ most, over the steps code-1 to
    code of codes 1 to 1023, each sweep on its own endpoint LSB; both sweeps must be whole."""
    check_whole(model_sweep, transistor_sweep)
    model_dnl = linearity.dnl(model_sweep)
    transistor_dnl = linearity.dnl(transistor_sweep)
    return linearity.worst({code: model_dnl[code] - transistor_dnl[code] for code in model_dnl})


def worst_differences(model, transistor, tags):
    """Largest |model - transistor| INL and DNL over the cases tags, each with its case and code:
    {"inl": (value, tag, code), "dnl": (value, tag, code)}; a case missing on either side fails."""
    if not tags:
        raise linearity.SweepError("no cases to compare")
    result = {}
    for name, difference in (("inl", inl_difference), ("dnl", dnl_difference)):
        best = None
        for tag in tags:
            if tag not in model or tag not in transistor:
                raise linearity.SweepError(f"case {tag} is missing from the model or the transistors")
            code, value = difference(model[tag], transistor[tag])
            if best is None or abs(value) > abs(best[0]):
                best = (value, tag, code)
        result[name] = best
    return result


def block_runs(work, vdd, vddd):
    """Every block deck of the model at this corner, and the parameters read from them."""
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    fill = {"{vdd}": str(vdd), "{vddd}": str(vddd), "{trim_sources}": trim_sources(vdd),
            "{strobe}": strobe(vdd)}
    logs = {}
    for name, control in (("blocks", block_control(vdd)), ("comparator", comparator_control(vdd))):
        title, rest = (ROOT / f"benches/model_{name}.sp").read_text().split("\n", 1)
        for key, value in fill.items():
            rest = rest.replace(key, value)
        logs[name] = run_ngspice(work, name, "\n".join([title] + header + [rest, control]))
    return block_parameters(work, logs["comparator"])


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    params, notes = block_runs(work, vdd, vddd)
    write_parameters(work / "parameters.txt", params)
    for note in notes:
        print(f"# {note}")

    # the trim step the model took, mean of both buffers at the mid tap where they calibrate
    steps = {side: trim_step(params[f"step_{side}"]) for side in "ab"}
    print(f"# model trim step at T16: A {steps['a'] * 1e3:.4f} mV, B {steps['b'] * 1e3:.4f} mV "
          "(six bit steps summed, over 63)")
    print(f"trim_step_mv = {(steps['a'] + steps['b']) / 2 * 1e3:.5f}")

    cases = FORCED if corner == "tt" else []
    (model_a, model_b, model_fail), model = run_model(work, "parameters.txt", cases)
    print(f"# model calibration: words {model_a} and {model_b}, fail {model_fail}")
    print(f"cal_fail = {model_fail}")
    inl_code, inl_value = linearity.worst(linearity.inl(model["calibrated"]))
    dnl_code, dnl_value = linearity.worst(linearity.dnl(model["calibrated"]))
    print(f"inl_lsb = {abs(inl_value):.5f}")
    print(f"dnl_lsb = {abs(dnl_value):.5f}")
    print(f"# model INL {inl_value:+.4f} LSB at code {inl_code}, DNL {dnl_value:+.4f} LSB at code {dnl_code}")
    if corner == "tt":
        compare(work, vdd, vddd, model, (model_a, model_b))
    else:
        print("# no transistor sweep at this corner: the model's figures come from its block runs alone")
    if model_fail:
        raise SystemExit(f"the model's calibration ended with CAL_FAIL high at {corner}")


def compare(work, vdd, vddd, model, model_words):
    """The transistors with the words they find and the forced ones, against the model's sweeps."""
    (word_a, word_b), transistor = transistors(work, vdd, vddd)
    print(f"# transistor calibration: words {word_a} and {word_b}")
    print(f"word_mismatch = {(model_words[0] != word_a) + (model_words[1] != word_b)}")
    tags = ["calibrated"] + [case[0] for case in FORCED]
    for tag in tags:
        inl_code, inl_value = inl_difference(model[tag], transistor[tag])
        dnl_code, dnl_value = dnl_difference(model[tag], transistor[tag])
        _, transistor_inl = linearity.worst(linearity.inl(transistor[tag]))
        _, transistor_dnl = linearity.worst(linearity.dnl(transistor[tag]))
        print(f"# {tag}: transistor INL {abs(transistor_inl):.4f} LSB, DNL {abs(transistor_dnl):.4f} LSB; "
              f"model minus transistor INL {inl_value:+.4f} LSB at code {inl_code}, "
              f"DNL {dnl_value:+.4f} LSB at code {dnl_code}")
    worst = worst_differences(model, transistor, tags)
    print(f"inl_error_lsb = {abs(worst['inl'][0]):.5f}")
    print(f"dnl_error_lsb = {abs(worst['dnl'][0]):.5f}")


if __name__ == "__main__":
    main()
