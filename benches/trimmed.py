#!/usr/bin/env python3
"""Trim search on the analog core, then a code sweep, in one ngspice process (signoff command bench).

The search repeats dac_cal step for step: both range ends, then the SAR from the MSB, each step judged by
four strobed comparator decisions in one short transient, a 2:2 tie clearing the bit. Mismatch is drawn
once for the run, so the words found here are applied to the same sample that the sweep sees.

The bench drives dac_core at VDDA levels. The 26 level shifters of dobbin_dac are latches, and in a DC
sweep every flip of one cost a gmin-stepping solve, about 2 s a code; they are covered by the
level_shift bench and by the start-up run of the whole macro.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dobbin import linearity  # noqa: E402

LSB_MV = 1500.0 / 1024

# strobe: 200 ns high every 400 ns from 100 ns; judged 350 ns after each rising edge
STROBE_TIMES_NS = (450, 850, 1250, 1650)
TRAN_STEP_NS = 10
TRAN_STOP_NS = 1700

BENCH = """\
.include {root}/spice/dac_core.spice
.option method=gear reltol=1e-4 interp

vdda vdda 0 {vdd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* code bits and their complements at VDDA level, each through 1 kOhm
{code_bits}

* calibration controls and trims, each through 1 kOhm
{controls}
vstb stb_src 0 dc 0 pulse(0 {vdd} 100n 2n 2n 198n 400n 4)
rstb stb_src strobe 1k

xcore vrefh vrefl ibias c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0 tb5 tb4 tb3 tb2 tb1 tb0 tbb5 tbb4 tbb3 tbb2 tbb1 tbb0
+ cal calb sel selb strobe cmp fa fa fb fb vout vout vdda 0 dac_core
cload vout 0 50p
rload vout 0 10k
ccmp cmp 0 5f
"""


def code_bits(vdd, codes):
    """All codes: the bits follow the swept source vcode. A list of codes: an index is swept and vcode
    follows a table of the codes, so one DC sweep visits them in order."""
    lines = []
    if codes is None:
        lines.append("vcode vcode 0 0")
    else:
        table = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
        lines += ["vindex vindex 0 0", f"bindex vcode 0 v = pwl(v(vindex), {table})"]
    names = [f"f{bit}" for bit in range(5)] + [f"c{bit}" for bit in range(5)]
    for bit, name in enumerate(names):
        complement = name.replace("f", "fn") if name.startswith("f") else name.replace("c", "cb")
        lines.append(f"b{name} {name}_src 0 v = {vdd} * (floor((v(vcode) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(vcode) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"b{complement} {complement}_src 0 v = {vdd} - v({name}_src)")
        lines.append(f"r{name} {name}_src {name} 1k")
        lines.append(f"r{complement} {complement}_src {complement} 1k")
    return "\n".join(lines)


def controls():
    pairs = [("cal", "calb"), ("sel", "selb")]
    pairs += [(f"t{side}{bit}", f"t{side}b{bit}") for side in "ab" for bit in range(6)]
    lines = []
    for name, complement in pairs:
        for node in (name, complement):
            lines.append(f"v{node} {node}_src 0 0")
            lines.append(f"r{node} {node}_src {node} 1k")
    return "\n".join(lines)


def drive(name, complement, level, vdd):
    """Control lines that set a control and its complement from a 0/1 control expression."""
    return [f"let level = {vdd} * ({level})", f"alter v{name} dc = $&level",
            f"let level = {vdd} * (1 - ({level}))", f"alter v{complement} dc = $&level"]


def set_word(side, vector, vdd):
    """Control lines that drive trim word <side> from the control vector."""
    lines = []
    for bit in range(6):
        level = f"floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)})"
        lines += drive(f"t{side}{bit}", f"t{side}b{bit}", level, vdd)
    return lines


def decide(vdd):
    """One transient, four strobes; leaves the count of high decisions in 'highs'."""
    lines = [f"tran {TRAN_STEP_NS}n {TRAN_STOP_NS}n", "let highs = 0"]
    for time_ns in STROBE_TIMES_NS:
        lines += [f"if v(cmp)[{time_ns // TRAN_STEP_NS}] gt {vdd / 2}", "let highs = highs + 1", "end"]
    lines.append("destroy")
    return lines


def search(side, vdd):
    """Range check and SAR for one buffer, as dac_cal does it."""
    lines = drive("sel", "selb", "1" if side == "b" else "0", vdd)
    lines += ["let trial = 0"] + set_word(side, "trial", vdd) + decide(vdd)
    lines += ["let low_high = highs", "let trial = 63"] + set_word(side, "trial", vdd) + decide(vdd)
    lines += ["if low_high ge 2 | highs lt 2", "let range_fail = range_fail + 1", "end"]
    lines += [f"let word_{side} = 0", "let weight = 32", "while weight ge 1",
              f"let trial = word_{side} + weight"]
    lines += set_word(side, "trial", vdd) + decide(vdd)
    lines += ["if highs lt 2", f"let word_{side} = trial", "end",
              f"echo TRIAL {side} $&trial highs $&highs",
              "let weight = weight / 2", "end"]
    lines += set_word(side, f"word_{side}", vdd)
    return lines


def residual(tag):
    return ["op", "let offset = (v(fa) - v(fb)) * 1000", f"echo RESIDUAL {tag} $&offset", "destroy"]


def sweep(tag, codes):
    """DC sweep of the code, restarted from a fresh operating point wherever a step fails to converge.

    A point that even a fresh operating point misses is left out, so the sweep then fails its
    completeness check rather than being filled in.
    """
    source, last = ("vcode", 1023) if codes is None else ("vindex", len(codes) - 1)
    return ["let start = 0",
            f"while start le {last}",
            f"echo SWEEP {tag} from $&start",
            f"dc {source} $&start {last} 1",
            "let done = length(v(vout))",
            f"wrdata sweep_{tag}.part v(vout)",
            "destroy",
            "if done lt 1",
            "let done = 1",
            "end",
            "let start = start + done",
            "end"]


def control_script(vdd, codes):
    lines = [".control", "set noaskquit", "set appendwrite"]
    for name in ("range_fail", "start", "done", "word_a", "word_b", "highs", "low_high", "trial", "level",
                 "weight", "offset", "mid"):
        lines.append(f"let {name} = 0")

    # untrimmed: both words at mid-code, comparator input on FA
    lines += drive("sel", "selb", "0", vdd)
    lines += ["let mid = 32"] + set_word("a", "mid", vdd) + set_word("b", "mid", vdd)
    lines += drive("cal", "calb", "1", vdd) + residual("untrimmed")
    lines += drive("cal", "calb", "0", vdd) + sweep("untrimmed", codes)

    # calibration run, then the trimmed figures
    lines += drive("cal", "calb", "1", vdd) + search("a", vdd) + search("b", vdd)
    lines += ["if range_fail gt 0"] + set_word("a", "mid", vdd) + set_word("b", "mid", vdd)
    lines += ["end", "echo WORDS $&word_a $&word_b $&range_fail"]
    lines += residual("trimmed")
    lines += drive("cal", "calb", "0", vdd) + drive("sel", "selb", "0", vdd) + sweep("trimmed", codes)
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_sweep(tag, codes, path):
    """The sweep of one tag, keyed by code."""
    part = path / f"sweep_{tag}.part"
    if codes is None:
        sweep_data = linearity.read_sweep(part)
    else:
        by_index = linearity.read_sweep(part, codes=range(len(codes)))
        sweep_data = {code: by_index[index] for index, code in enumerate(codes)}
    (path / f"sweep_{tag}.txt").write_text("".join(f"{code} {volts:.9e}\n" for code, volts in sweep_data.items()))
    return sweep_data


def one_value(log, pattern):
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise SystemExit(f"expected one line matching {pattern!r} in the log, found {len(found)}")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["linearity", "boundaries"])
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = None if args.mode == "linearity" else linearity.boundary_codes()

    deck = "\n".join([
        f"* dobbin-taps {args.mode}: trim search and sweep",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        BENCH.format(root=ROOT, vdd=vdd, code_bits=code_bits(vdd, codes), controls=controls()),
        control_script(vdd, codes),
    ])
    (work / "trimmed.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "trimmed.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "trimmed.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|error:|doAnalyses: TRAN|Timestep too small", log, re.M | re.I):
        sys.stdout.write(log[-3000:])
        raise SystemExit("ngspice failed, see trimmed.log")

    restarts = len(re.findall(r"^SWEEP \S+ from [1-9]", log, re.M))
    print(f"# {restarts} sweep restarts from a fresh operating point")
    word_a, word_b, range_fail = (round(float(value)) for value in one_value(log, r"^WORDS (\S+) (\S+) (\S+)$"))
    residuals = {tag: float(one_value(log, rf"^RESIDUAL {tag} (\S+)$")) for tag in ("untrimmed", "trimmed")}
    print(f"trim_a = {word_a}")
    print(f"trim_b = {word_b}")
    print(f"range_fail = {range_fail}")
    if args.mode == "boundaries":
        print(f"residual_offset_mv = {abs(residuals['trimmed']):.5f}")
        print(f"residual_offset_untrimmed_mv = {abs(residuals['untrimmed']):.5f}")

    for tag, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
        sweep_data = read_sweep(tag, codes, work)
        if codes is None:
            inl_code, inl_value = linearity.worst(linearity.inl(sweep_data))
            dnl_code, dnl_value = linearity.worst(linearity.dnl(sweep_data))
            print(f"inl{suffix}_lsb = {abs(inl_value):.5f}")
            print(f"dnl{suffix}_lsb = {abs(dnl_value):.5f}")
            print(f"# worst {tag} INL {inl_value:+.4f} LSB at code {inl_code}, DNL {dnl_value:+.4f} at {dnl_code}")
            lsb_mv = linearity.lsb_of(sweep_data) * 1000
            print(f"# {tag} endpoint LSB {lsb_mv:.5f} mV, ideal {LSB_MV:.5f} mV")
        else:
            code, value = linearity.worst(linearity.boundary_dnl(sweep_data))
            print(f"dnl_boundary{suffix}_lsb = {abs(value):.5f}")
            print(f"# worst {tag} boundary DNL {value:+.4f} LSB into code {code}")


if __name__ == "__main__":
    main()
