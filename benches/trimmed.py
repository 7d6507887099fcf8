#!/usr/bin/env python3
"""Trim search on the macro, then a code sweep, in one ngspice process (signoff command bench).

The search repeats dac_cal step for step: both range ends, then the SAR from the MSB, each step judged by
four strobed comparator decisions in one short transient, a 2:2 tie clearing the bit. Mismatch is drawn
once for the run, so the words found here are applied to the same sample that the sweep sees.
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

MID_CODE = 32
LSB_MV = 1500.0 / 1024

# strobe: 200 ns high every 400 ns from 100 ns; judged 350 ns after each rising edge
STROBE_TIMES_NS = (450, 850, 1250, 1650)
TRAN_STEP_NS = 10
TRAN_STOP_NS = 1700

BENCH = """\
.include {root}/spice/dac_core.spice
.include {root}/spice/dobbin_dac.spice
.option method=gear reltol=1e-4 interp klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* code generator: vcode is swept, each bit reaches its pin through 1 kOhm
{code_source}
{code_bits}
{controls}
vstb stb_src 0 dc 0 pulse(0 {vddd} 100n 2n 2n 198n 400n 4)
rstb stb_src strobe 1k

xdut vrefh vrefl ibias vout {code_pins} cal sel_b strobe
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
rload vout 0 10k
ccmp cmp 0 5f
"""


def code_bits(vddd):
    lines = []
    for bit in range(10):
        lines.append(f"bcode{bit} code{bit}_src 0 v = {vddd} * (floor((v(vcode) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(vcode) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"rcode{bit} code{bit}_src code{bit} 1k")
    return "\n".join(lines)


def controls():
    names = ["cal", "sel_b"] + [f"trim_{side}{bit}" for side in "ab" for bit in range(6)]
    lines = []
    for name in names:
        lines.append(f"v{name} {name}_src 0 0")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def set_word(side, vector, vddd):
    """Control lines that drive trim_<side> from the control vector."""
    lines = []
    for bit in range(6):
        lines.append(f"let level = {vddd} * (floor({vector} / {2 ** bit}) - 2 * floor({vector} / {2 ** (bit + 1)}))")
        lines.append(f"alter vtrim_{side}{bit} dc = $&level")
    return lines


def decide(vddd):
    """One transient, four strobes; leaves the count of high decisions in 'highs'."""
    lines = [f"tran {TRAN_STEP_NS}n {TRAN_STOP_NS}n", "let highs = 0"]
    for time_ns in STROBE_TIMES_NS:
        index = time_ns // TRAN_STEP_NS
        lines.append(f"if v(cmp)[{index}] gt {vddd / 2}")
        lines.append("let highs = highs + 1")
        lines.append("end")
    lines.append("destroy")
    return lines


def search(side, vddd):
    """Range check and SAR for one buffer, as dac_cal does it."""
    lines = [f"alter vsel_b dc = {vddd if side == 'b' else 0}", "let trial = 0"]
    lines += set_word(side, "trial", vddd) + decide(vddd)
    lines += ["let low_high = highs", "let trial = 63"]
    lines += set_word(side, "trial", vddd) + decide(vddd)
    lines += ["if low_high ge 2 | highs lt 2", "let range_fail = range_fail + 1", "end"]
    lines += [f"let word_{side} = 0", "let weight = 32", "while weight >= 1",
              f"let trial = word_{side} + weight"]
    lines += set_word(side, "trial", vddd) + decide(vddd)
    lines += ["if highs lt 2", f"let word_{side} = trial", "end",
              f"echo trim step {side} $&trial highs $&highs",
              "let weight = weight / 2", "end"]
    lines += set_word(side, f"word_{side}", vddd)
    return lines


def residual(tag):
    return ["op", f"let offset = (v(xdut.fa) - v(xdut.fb)) * 1000",
            f"echo RESIDUAL {tag} $&offset", "destroy"]


def code_source(codes):
    """All codes: vcode is the swept source. A list: an index is swept and vcode follows a table,
    so that one DC sweep visits the listed codes in order and each point starts from the last."""
    if codes is None:
        return "vcode vcode 0 0"
    table = ", ".join(f"{index}, {code}" for index, code in enumerate(codes))
    return f"vindex vindex 0 0\nbindex vcode 0 v = pwl(v(vindex), {table})"


def sweep(tag, codes):
    if codes is None:
        return ["dc vcode 0 1023 1", f"wrdata sweep_{tag}.txt v(vout)", "destroy"]
    return [f"dc vindex 0 {len(codes) - 1} 1", f"wrdata index_{tag}.txt v(vout)", "destroy"]


def control_script(vddd, codes):
    lines = [".control", "set noaskquit", "let range_fail = 0", "let word_a = 0", "let word_b = 0",
             "let highs = 0", "let low_high = 0", "let trial = 0", "let level = 0", "let weight = 0",
             "let offset = 0"]

    # untrimmed: both words at mid-code
    lines += ["let mid = 32"] + set_word("a", "mid", vddd) + set_word("b", "mid", vddd)
    lines += [f"alter vcal dc = {vddd}"] + residual("untrimmed")
    lines += ["alter vcal dc = 0"] + sweep("untrimmed", codes)

    # calibration run, then the trimmed figures
    lines += [f"alter vcal dc = {vddd}"] + search("a", vddd) + search("b", vddd)
    lines += ["if range_fail gt 0", "let mid = 32"] + set_word("a", "mid", vddd) + set_word("b", "mid", vddd)
    lines += ["end", "echo WORDS $&word_a $&word_b $&range_fail"]
    lines += residual("trimmed")
    lines += ["alter vcal dc = 0", "alter vsel_b dc = 0"] + sweep("trimmed", codes)
    lines += [".endc", ".end"]
    return "\n".join(lines)


def read_points(tag, codes, path):
    """The listed codes' sweep, from the index sweep."""
    by_index = linearity.read_sweep(path / f"index_{tag}.txt", codes=range(len(codes)))
    out = path / f"sweep_{tag}.txt"
    out.write_text("".join(f"{code} {by_index[index]:.9e}\n" for index, code in enumerate(codes)))
    return linearity.read_sweep(out, codes=codes)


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
    vddd = float(os.environ["SIGNOFF_VDDD"])
    codes = None if args.mode == "linearity" else linearity.boundary_codes()

    pins = " ".join(f"code{bit}" for bit in range(9, -1, -1))
    deck = "\n".join([
        f"* dobbin-taps {args.mode}: trim search and sweep",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        BENCH.format(root=ROOT, vdd=vdd, vddd=vddd, code_source=code_source(codes), code_bits=code_bits(vddd),
                     controls=controls(), code_pins=pins),
        control_script(vddd, codes),
    ])
    (work / "trimmed.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "trimmed.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "trimmed.log").write_text(log)
    if result.returncode != 0 or re.search(r"^Error|error:|doAnalyses: TRAN|Timestep too small", log, re.M | re.I):
        sys.stdout.write(log[-3000:])
        raise SystemExit("ngspice failed, see trimmed.log")

    word_a, word_b, range_fail = (round(float(value)) for value in one_value(log, r"^WORDS (\S+) (\S+) (\S+)$"))
    residuals = {tag: float(one_value(log, rf"^RESIDUAL {tag} (\S+)$")) for tag in ("untrimmed", "trimmed")}
    print(f"trim_a = {word_a}")
    print(f"trim_b = {word_b}")
    print(f"range_fail = {range_fail}")
    if args.mode == "boundaries":
        print(f"residual_offset_mv = {abs(residuals['trimmed']):.5f}")
        print(f"residual_offset_untrimmed_mv = {abs(residuals['untrimmed']):.5f}")

    for tag, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
        if codes is None:
            sweep_data = linearity.read_sweep(work / f"sweep_{tag}.txt")
            inl_code, inl_value = linearity.worst(linearity.inl(sweep_data))
            dnl_code, dnl_value = linearity.worst(linearity.dnl(sweep_data))
            print(f"inl{suffix}_lsb = {abs(inl_value):.5f}")
            print(f"dnl{suffix}_lsb = {abs(dnl_value):.5f}")
            print(f"# worst {tag} INL {inl_value:+.4f} LSB at code {inl_code}, DNL {dnl_value:+.4f} at {dnl_code}")
            lsb_mv = linearity.lsb_of(sweep_data) * 1000
            print(f"# {tag} endpoint LSB {lsb_mv:.5f} mV, ideal {LSB_MV:.5f} mV")
        else:
            sweep_data = read_points(tag, codes, work)
            code, value = linearity.worst(linearity.boundary_dnl(sweep_data))
            print(f"dnl_boundary{suffix}_lsb = {abs(value):.5f}")
            print(f"# worst {tag} boundary DNL {value:+.4f} LSB into code {code}")


if __name__ == "__main__":
    main()
