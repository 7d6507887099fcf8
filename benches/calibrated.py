#!/usr/bin/env python3
"""Calibration by dac_cal through d_cosim, then the code sweep, in one ngspice process (signoff command bench).

Mismatch is drawn once for the process, so the words that dac_cal finds in the transient are applied
to the same sample that the sweep sees. Every new analysis resets the XSPICE parts and d_cosim's
outputs then sit at 0 V, so each FSM output reaches the macro through a hold source in series after
its bridge. The hold sources stay at 0 V during the transient and are then set to the FSM's final
levels, which carries the words into every later analysis. The trim pins are read back after each
analysis and the run fails on any difference.

The macro is dac_trimmed: every block and level shifter that acts in calibration. The ten code level
shifters of dobbin_dac are left out and the code lines are driven at VDDA level, because in a DC
sweep every flip of one of those latches costs a gmin-stepping solve, several seconds a code.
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

# reset released at 1 us; range checks and six bits for each buffer take 208 clocks of 200 ns, so
# CAL_BUSY falls at 42.5 us
RESET_US = 1.0
CAL_STOP_US = 43.0

# FSM outputs in the order of dac_cal_cosim's output vector
OUTPUTS = ["cal", "sel_b", "strobe"] + [f"trim_a{bit}" for bit in range(5, -1, -1)] \
    + [f"trim_b{bit}" for bit in range(5, -1, -1)] + ["busy", "fail"]
TRIMS = [f"trim_{side}{bit}" for side in "ab" for bit in range(6)]

BENCH = """\
.include {root}/spice/dac_core.spice
.include {root}/spice/dac_trimmed.spice
.option method=gear reltol=1e-4 interp

* KLU factors this matrix twenty times faster than Sparse, but it finds the matrix singular at the
* internal nodes of PSP devices that are off, so every node gets 1 TOhm to ground. trtol stays at
* the analog default of 7 instead of the 1 that XSPICE parts otherwise force. The trapezoidal rule
* takes a fifth fewer Newton iterations than gear over the calibration.
.option klu rshunt=1e12 xtrtol=7 method=trap

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* 5 MHz clock and reset from the microcontroller, through 1 kOhm
vclk clk_s 0 pulse(0 {vddd} 100n 2n 2n 98n 200n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {reset_us}u 0 {reset_end_us}u {vddd})
rrst rst_s rst_n 1k
rstart cal_start 0 1k

* code lines at VDDA level, each through 1 kOhm
{code_bits}

* dac_cal through d_cosim; each output passes a hold source after its bridge
.model to_logic adc_bridge(in_low = {in_low} in_high = {in_high})
.model to_volts dac_bridge(out_low = 0 out_high = {vddd} t_rise = 1n t_fall = 1n)
.model fsm d_cosim simulation = "{root}/build/cosim/dac_cal_cosim.so"
ain [clk rst_n cal_start cmp] [d_clk d_rst_n d_start d_cmp] to_logic
afsm [d_clk d_rst_n d_start d_cmp] [{digital}] fsm
aout [{digital}] [{bridged}] to_volts
{holds}

xdut vrefh vrefl ibias vout c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ cal sel_b strobe trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cmp vdda vddd 0 dac_trimmed
cload vout 0 50p
rload vout 0 10k
"""


def code_bits(vdd, codes):
    """All codes: the lines follow the swept source vcode. A list of codes: an index is swept and vcode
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
        lines.append(f"b{name} {name}_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / {2 ** bit})"
                     f" - 2 * floor((v(vcode) + 0.5) / {2 ** (bit + 1)}))")
        lines.append(f"b{complement} {complement}_s 0 v = {vdd} - v({name}_s)")
        lines.append(f"r{name} {name}_s {name} 1k")
        lines.append(f"r{complement} {complement}_s {complement} 1k")
    return "\n".join(lines)


def holds():
    lines = []
    for name in OUTPUTS:
        lines.append(f"vh_{name} {name}_h {name}_o 0")
        lines.append(f"r_{name} {name}_h {name} 1k")
    return "\n".join(lines)


def deck_body(vdd, vddd, codes):
    return BENCH.format(
        root=ROOT, vdd=vdd, vddd=vddd, reset_us=RESET_US, reset_end_us=RESET_US + 0.002,
        in_low=0.3 * vddd, in_high=0.7 * vddd, code_bits=code_bits(vdd, codes),
        digital=" ".join(f"d_{name}" for name in OUTPUTS),
        bridged=" ".join(f"{name}_o" for name in OUTPUTS), holds=holds())


def hold(name, level):
    return [f"let level = {level}", f"alter vh_{name} dc = $&level"]


def apply_words(vddd, word_a, word_b, cal):
    """Hold sources for a static analysis: cal as given, strobe and sel_b low, trims at the words."""
    lines = hold("cal", f"{vddd} * {cal}") + hold("sel_b", "0") + hold("strobe", "0")
    for side, word in (("a", word_a), ("b", word_b)):
        for bit in range(6):
            lines += hold(f"trim_{side}{bit}", f"{vddd} * (floor({word} / {2 ** bit}) - 2 * floor({word} / {2 ** (bit + 1)}))")
    return lines


def read_back(tag, vddd, scalar=True):
    """Prints the words on the trim pins at the last point of the analysis just run (an operating
    point holds scalars, which ngspice refuses to index)."""
    lines = ["let pin_a = 0", "let pin_b = 0"]
    for side in "ab":
        for bit in range(6):
            level = f"v(trim_{side}{bit})" if scalar else f"v(trim_{side}{bit})[length(v(trim_{side}{bit})) - 1]"
            lines.append(f"let pin_{side} = pin_{side} + {2 ** bit} * ({level} gt {vddd / 2})")
    lines.append(f"echo READBACK {tag} $&pin_a $&pin_b")
    return lines


def calibrate(vddd):
    """The calibration transient, then the FSM's final levels from its bridge outputs."""
    saved = " ".join([f"{name}_o" for name in OUTPUTS] + TRIMS + ["vout", "xdut.fa", "xdut.fb"])
    lines = [f"save {saved}", f"tran 10n {CAL_STOP_US}u 0 50n"]
    for name in OUTPUTS:
        lines.append(f"let final_{name} = v({name}_o)[length(v({name}_o)) - 1] gt {vddd / 2}")
    for side in "ab":
        weights = " + ".join(f"{2 ** bit} * final_trim_{side}{bit}" for bit in range(6))
        lines.append(f"let word_{side} = {weights}")
    lines += [f"meas tran busy_fall when v(busy_o) = {vddd / 2} fall = last",
              "let cal_us = busy_fall * 1e6",
              "echo WORDS $&word_a $&word_b", "echo END $&final_busy $&final_fail $&final_cal",
              "echo CALIBRATED $&cal_us"]
    lines += read_back("calibration", vddd, scalar=False)
    lines += ["destroy"]
    return lines


def residual(tag, vddd):
    return ["op", "let offset = (v(xdut.fa) - v(xdut.fb)) * 1000", f"echo RESIDUAL {tag} $&offset"] \
        + read_back(tag, vddd) + ["destroy"]


def sweep(tag, codes, vddd):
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
            f"wrdata sweep_{tag}.part v(vout)"] + read_back(f"sweep_{tag}", vddd, scalar=False) + [
            "destroy",
            "if done lt 1",
            "let done = 1",
            "end",
            "let start = start + done",
            "end"]


def control_script(vddd, codes, mode):
    lines = [".control", "set noaskquit", "set appendwrite"]
    names = ["start", "done", "level", "offset", "pin_a", "pin_b", "word_a", "word_b", "busy_fall", "cal_us"]
    names += [f"final_{name}" for name in OUTPUTS]
    lines += [f"let {name} = 0" for name in names]

    lines += calibrate(vddd)
    if mode == "boundaries":
        lines += apply_words(vddd, "word_a", "word_b", 1) + residual("trimmed", vddd)
    lines += apply_words(vddd, "word_a", "word_b", 0) + sweep("trimmed", codes, vddd)

    # untrimmed: both words at mid-code
    if mode == "boundaries":
        lines += apply_words(vddd, 32, 32, 1) + residual("untrimmed", vddd)
    lines += apply_words(vddd, 32, 32, 0) + sweep("untrimmed", codes, vddd)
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


def one_match(log, pattern):
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise SystemExit(f"expected one line matching {pattern!r} in the log, found {len(found)}")
    return found[0]


def check_read_back(log, expected):
    """Every READBACK line must carry the words that its analysis was meant to apply."""
    lines = re.findall(r"^READBACK (\S+) (\S+) (\S+)$", log, re.M)
    if not lines:
        raise SystemExit("no trim read-back in the log")
    for tag, pin_a, pin_b in lines:
        want = expected[tag.replace("sweep_", "")]
        got = (round(float(pin_a)), round(float(pin_b)))
        if got != want:
            raise SystemExit(f"trim pins read {got} after {tag}, expected {want}")
    return len(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["linearity", "boundaries"])
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    codes = None if args.mode == "linearity" else linearity.boundary_codes()

    deck = "\n".join([
        f"* dobbin-taps {args.mode}: calibration by dac_cal, then the code sweep",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        deck_body(vdd, vddd, codes),
        control_script(vddd, codes, args.mode),
    ])
    (work / "calibrated.sp").write_text(deck + "\n")
    with open(work / "calibrated.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", "calibrated.sp"], cwd=work, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True)
    log = (work / "calibrated.log").read_text()
    if result.returncode != 0 or re.search(r"^Error|error:|doAnalyses: TRAN|Timestep too small", log, re.M | re.I):
        sys.stdout.write(log[-3000:])
        raise SystemExit("ngspice failed, see calibrated.log")

    restarts = len(re.findall(r"^SWEEP \S+ from [1-9]", log, re.M))
    print(f"# {restarts} sweep restarts from a fresh operating point")
    word_a, word_b = (round(float(value)) for value in one_match(log, r"^WORDS (\S+) (\S+)$"))
    busy, fail, cal = (round(float(value)) for value in one_match(log, r"^END (\S+) (\S+) (\S+)$"))
    print(f"trim_a = {word_a}")
    print(f"trim_b = {word_b}")
    print(f"cal_busy = {busy}")
    print(f"cal_fail = {fail}")
    fell_us = float(one_match(log, r"^CALIBRATED (\S+)$"))
    print(f"# CAL_BUSY fell at {fell_us:.2f} us")
    checked = check_read_back(log, {"calibration": (word_a, word_b), "trimmed": (word_a, word_b),
                                    "untrimmed": (32, 32)})
    print(f"# trim pins read back after {checked} analyses, all equal to the words applied")

    if args.mode == "boundaries":
        residuals = {tag: float(one_match(log, rf"^RESIDUAL {tag} (\S+)$")) for tag in ("untrimmed", "trimmed")}
        print(f"residual_offset_mv = {abs(residuals['trimmed']):.5f}")
        print(f"residual_offset_untrimmed_mv = {abs(residuals['untrimmed']):.5f}")

    for tag, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
        sweep_data = read_sweep(tag, codes, work)
        inl_code, inl_value = linearity.worst(linearity.inl(sweep_data))
        if codes is None:
            dnl_code, dnl_value = linearity.worst(linearity.dnl(sweep_data))
            print(f"inl{suffix}_lsb = {abs(inl_value):.5f}")
            print(f"dnl{suffix}_lsb = {abs(dnl_value):.5f}")
            print(f"# worst {tag} INL {inl_value:+.4f} LSB at code {inl_code}, DNL {dnl_value:+.4f} at {dnl_code}")
            lsb_mv = linearity.lsb_of(sweep_data) * 1000
            print(f"# {tag} endpoint LSB {lsb_mv:.5f} mV, ideal {LSB_MV:.5f} mV")
        else:
            code, value = linearity.worst(linearity.boundary_dnl(sweep_data))
            print(f"dnl_boundary{suffix}_lsb = {abs(value):.5f}")
            print(f"inl_boundary{suffix}_lsb = {abs(inl_value):.5f}")
            print(f"# worst {tag} boundary DNL {value:+.4f} LSB into code {code}, INL {inl_value:+.4f} at {inl_code}")


if __name__ == "__main__":
    main()
