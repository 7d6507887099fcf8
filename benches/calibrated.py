#!/usr/bin/env python3
"""Calibration by dac_cal through d_cosim, then the code sweep (signoff command bench).

Mismatch is drawn once for each ngspice process, so the words that dac_cal finds in the transient must
be applied to the same draw that the sweep sees. Every new analysis resets the XSPICE parts and
d_cosim's outputs then sit at 0 V, so each FSM output reaches the macro through a hold source in
series after its bridge. The hold sources stay at 0 V during the transient and are then set to the
FSM's final levels, which carries the words into every later analysis. The trim pins are read back
after each analysis and the run fails on any difference.

linearity: one process on dac_trimmed, every block and level shifter that acts in calibration. The
ten code level shifters of dobbin_dac are left out and the code lines are driven at VDDA level,
because in a DC sweep every flip of one of those latches costs a gmin-stepping solve.

boundaries: two processes, for time. The calibration transient runs on cal_core alone, the blocks
that act in calibration, with the fine string's resistors as the buffers' load and the FSM's lines at
VDDA level. ngspice draws mismatch in the order in which it expands instances, and cal_core comes
first in dac_trimmed too, so the residual point and the sweeps then run on the whole dac_trimmed in
a second process with the same draws. Both processes print FA - T16 and FB - T16 at words 000000 and
111111, and their difference shows that the draws agree.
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

# reset released at 1 us with EN already high; dac_cal's EN synchroniser resets low, so it first
# waits the wake interval (two synchroniser clocks, 64 counted and the clock that leaves WAIT, 67
# clocks of 200 ns), then the range checks and six bits for each buffer take 208 clocks, so CAL_BUSY
# falls near 55.9 us
RESET_US = 1.0
CAL_STOP_US = 56.5

# FSM outputs in the order of dac_cal_cosim's output vector
OUTPUTS = ["cal", "sel_b", "strobe"] + [f"trim_a{bit}" for bit in range(5, -1, -1)] \
    + [f"trim_b{bit}" for bit in range(5, -1, -1)] + ["busy", "fail"]

SUPPLIES = """\
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg
"""

# KLU factors this matrix twenty times faster than Sparse, but it finds the matrix singular at the
# internal nodes of PSP devices that are off, so every node gets 1 TOhm to ground. trtol stays at
# the analog default of 7 instead of the 1 that XSPICE parts otherwise force. The trapezoidal rule
# takes a fifth fewer Newton iterations than gear over the calibration.
SOLVER = ".option klu rshunt=1e12 xtrtol=7 method=trap"

CLOCK = """\
* 5 MHz clock and reset from the microcontroller, through 1 kOhm
vclk clk_s 0 pulse(0 {vddd} 100n 2n 2n 98n 200n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {reset_us}u 0 {reset_end_us}u {vddd})
rrst rst_s rst_n 1k
rstart cal_start 0 1k
* EN high from the start, through 1 kOhm
ren vddd en 1k
"""

BENCH = """\
.include {root}/spice/cal_core.spice
.include {root}/spice/dac_core.spice
.include {root}/spice/dac_trimmed.spice
.option method=gear reltol=1e-4 interp
{solver}

{supplies}
{clock}
* code lines at VDDA level, each through 1 kOhm
{code_bits}

* dac_cal through d_cosim; each output passes a hold source after its bridge
.model to_logic adc_bridge(in_low = {in_low} in_high = {in_high})
.model to_volts dac_bridge(out_low = 0 out_high = {vddd} t_rise = 1n t_fall = 1n)
.model fsm d_cosim simulation = "{root}/build/cosim/dac_cal_cosim.so"
ain [clk rst_n cal_start en cmp] [d_clk d_rst_n d_start d_en d_cmp] to_logic
afsm [d_clk d_rst_n d_start d_en d_cmp] [{digital}] fsm
aout [{digital}] [{bridged}] to_volts
{holds}

xdut vrefh vrefl ibias vout c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ en cal sel_b strobe trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cmp vdda vddd 0 dac_trimmed
cload vout 0 50p
rload vout 0 10k
"""

# Calibration deck of the boundaries bench: cal_core and the loads that it sees in the macro. The
# FSM's lines reach it at VDDA level, each with its complement from a bridge of inverted levels,
# where the level shifters of dac_trimmed would stand. The trees would hold both roots on a tap, so
# the roots sit where they are at code 512 (A on T16, B on T17).
CAL_BENCH = """\
.include {root}/spice/cal_core.spice
.option method=gear reltol=1e-4 interp
{solver}
* On this smaller matrix KLU warned of singular pivots and took about 30 Newton iterations a time
* point, Sparse 4 (tt, first microsecond), so this deck goes back to Sparse.
.option sparse

{supplies}
{clock}
* dac_cal through d_cosim; each line passes a hold source after its bridge
.model to_logic adc_bridge(in_low = {in_low} in_high = {in_high})
.model cmp_to_logic adc_bridge(in_low = {cmp_low} in_high = {cmp_high})
.model to_vdda dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
.model to_vdda_inverted dac_bridge(out_low = {vdd} out_high = 0 t_rise = 1n t_fall = 1n)
.model fsm d_cosim simulation = "{root}/build/cosim/dac_cal_cosim.so"
ain [clk rst_n cal_start en] [d_clk d_rst_n d_start d_en] to_logic
acmp [cmp] [d_cmp] cmp_to_logic
afsm [d_clk d_rst_n d_start d_en d_cmp] [{digital}] fsm
aout [{digital}] [{bridged}] to_vdda
aoutb [{digital_inverted}] [{bridged_inverted}] to_vdda_inverted
{holds}

* EN's lines at VDDA level where its level shifter would stand: the core enabled
ren_hv vdda en_hv 1k
renb_hv enb_hv 0 1k

xcal vrefh vrefl ibias {taps} tap_mid t17 tap_mid
+ ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0
+ tb5 tb4 tb3 tb2 tb1 tb0 tbb5 tbb4 tbb3 tbb2 tbb1 tbb0
+ en_hv enb_hv cal calb sel selb strobe cmp fa fa fb fb ib_o vdda 0 cal_core

* fine string resistors, obuf's bias input and lsdn's input, after cal_core
xfine fa fb 0 fine_load
xload_o ib_o ib_o 0 0 sg13_hv_nmos w=40u l=2u ng=8 m=1
ccmp cmp 0 5f
{fine_load}
"""

# Sweep deck of the boundaries bench: the whole dac_trimmed, the FSM's lines from sources at VDDD
SWEEP_BENCH = """\
.include {root}/spice/cal_core.spice
.include {root}/spice/dac_core.spice
.include {root}/spice/dac_trimmed.spice
.option method=gear reltol=1e-4 interp
.option klu rshunt=1e12

{supplies}
* code lines at VDDA level, each through 1 kOhm
{code_bits}

* FSM lines, set by alter
{holds}
rstart cal_start 0 1k
ren vddd en 1k
ccmp cmp 0 5f

xdut vrefh vrefl ibias vout c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ en cal sel_b strobe trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cmp vdda vddd 0 dac_trimmed
cload vout 0 50p
rload vout 0 10k
"""

# VDDA-level lines of the calibration deck: FSM output, its line, its complement
LINES = [("cal", "cal", "calb"), ("sel_b", "sel", "selb"), ("strobe", "strobe", None)] \
    + [(f"trim_a{bit}", f"ta{bit}", f"tab{bit}") for bit in range(5, -1, -1)] \
    + [(f"trim_b{bit}", f"tb{bit}", f"tbb{bit}") for bit in range(5, -1, -1)] \
    + [("busy", None, None), ("fail", None, None)]

# the code at which both decks compare the buffers: its trees hold the roots where CAL_BENCH puts them
ALIGN_CODE = 512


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


def holds(names, source=True):
    """Hold sources after each bridge output NAME_o (or, with source False, from ground), each through 1 kOhm."""
    lines = []
    for name in names:
        lines.append(f"vh_{name} {name}_h {name + '_o' if source else '0'} 0")
        lines.append(f"r_{name} {name}_h {name} 1k")
    return "\n".join(lines)


def deck_body(vdd, vddd, codes):
    return BENCH.format(
        root=ROOT, solver=SOLVER, supplies=SUPPLIES.format(vdd=vdd, vddd=vddd),
        clock=CLOCK.format(vddd=vddd, reset_us=RESET_US, reset_end_us=RESET_US + 0.002),
        vddd=vddd, in_low=0.3 * vddd, in_high=0.7 * vddd, code_bits=code_bits(vdd, codes),
        digital=" ".join(f"d_{name}" for name in OUTPUTS),
        bridged=" ".join(f"{name}_o" for name in OUTPUTS), holds=holds(OUTPUTS))


def fine_load(netlist):
    """The fine string's rppd units from the cells' netlist, as a subcircuit between FA and FB."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt fine_string (FA FB .*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"no fine_string subcircuit in {netlist}")
    units = [line for line in found.group(2).splitlines() if re.search(r"\srppd\s", line, re.I)]
    if len(units) != 33:
        raise SystemExit(f"expected 33 rppd units in fine_string, found {len(units)}")
    return "\n".join([".subckt fine_load FA FB VSS"] + units + [".ends fine_load"])


def cal_deck_body(vdd, vddd, netlist):
    bridged = [line for _, line, _ in LINES if line] + [name for name, line, _ in LINES if not line]
    inverted = [(name, bar) for name, _, bar in LINES if bar]
    return CAL_BENCH.format(
        root=ROOT, solver=SOLVER, supplies=SUPPLIES.format(vdd=vdd, vddd=vddd),
        clock=CLOCK.format(vddd=vddd, reset_us=RESET_US, reset_end_us=RESET_US + 0.002),
        vdd=vdd, in_low=0.3 * vddd, in_high=0.7 * vddd, cmp_low=f"{0.3 * vdd:.4g}", cmp_high=f"{0.7 * vdd:.4g}",
        digital=" ".join(f"d_{name}" for name, _, _ in LINES),
        bridged=" ".join(f"{line or name}_o" for name, line, _ in LINES),
        digital_inverted=" ".join(f"d_{name}" for name, _ in inverted),
        bridged_inverted=" ".join(f"{bar}_o" for _, bar in inverted),
        holds=holds(bridged + [bar for _, bar in inverted]),
        taps=" ".join(f"t{k}" for k in range(0, 32) if k != 16), fine_load=fine_load(netlist))


def sweep_deck_body(vdd, vddd, codes):
    return SWEEP_BENCH.format(
        root=ROOT, supplies=SUPPLIES.format(vdd=vdd, vddd=vddd), code_bits=code_bits(vdd, codes),
        holds=holds(OUTPUTS[:-2], source=False))


def hold(name, level):
    return [f"let level = {level}", f"alter vh_{name} dc = $&level"]


def bit_of(word, bit):
    return f"(floor({word} / {2 ** bit}) - 2 * floor({word} / {2 ** (bit + 1)}))"


def apply_words(vddd, word_a, word_b, cal):
    """Hold sources for a static analysis at VDDD level: cal as given, strobe and sel_b low, trims at the words."""
    lines = hold("cal", f"{vddd} * {cal}") + hold("sel_b", "0") + hold("strobe", "0")
    for side, word in (("a", word_a), ("b", word_b)):
        for bit in range(6):
            lines += hold(f"trim_{side}{bit}", f"{vddd} * {bit_of(word, bit)}")
    return lines


def apply_words_vdda(vdd, word_a, word_b, cal):
    """The same on the calibration deck's VDDA lines. With its input at 0 an inverted bridge sits at
    VDDA, so the hold of a complement is minus VDDA where its line must be low."""
    lines = hold("cal", f"{vdd} * {cal}") + hold("calb", f"-{vdd} * {cal}")
    lines += hold("sel", "0") + hold("selb", "0") + hold("strobe", "0")
    for side, word in (("a", word_a), ("b", word_b)):
        for bit in range(6):
            lines += hold(f"t{side}{bit}", f"{vdd} * {bit_of(word, bit)}")
            lines += hold(f"t{side}b{bit}", f"-{vdd} * {bit_of(word, bit)}")
    return lines


def read_back(tag, threshold, pins, scalar=True, inverted=False):
    """Prints the words on the trim lines at the last point of the analysis just run (an operating
    point holds scalars, which ngspice refuses to index). pins(side, bit) names a line."""
    lines = ["let pin_a = 0", "let pin_b = 0"]
    compare = "lt" if inverted else "gt"
    for side in "ab":
        for bit in range(6):
            net = pins(side, bit)
            level = f"v({net})" if scalar else f"v({net})[length(v({net})) - 1]"
            lines.append(f"let pin_{side} = pin_{side} + {2 ** bit} * ({level} {compare} {threshold})")
    lines.append(f"echo READBACK {tag} $&pin_a $&pin_b")
    return lines


def trim_pins(side, bit):
    return f"trim_{side}{bit}"


def calibrate(threshold, bridged, pins, later):
    """The calibration transient, then the FSM's final levels from its bridge outputs. The save list
    holds for every later analysis too, so it names the nodes that those read."""
    saved = " ".join([bridged(name) for name in OUTPUTS] + [pins(side, bit) for side in "ab" for bit in range(6)]
                     + list(later))
    lines = [f"save {saved}", f"tran 10n {CAL_STOP_US}u 0 50n"]
    for name in OUTPUTS:
        lines.append(f"let final_{name} = v({bridged(name)})[length(v({bridged(name)})) - 1] gt {threshold}")
    for side in "ab":
        weights = " + ".join(f"{2 ** bit} * final_trim_{side}{bit}" for bit in range(6))
        lines.append(f"let word_{side} = {weights}")
    lines += [f"meas tran busy_fall when v({bridged('busy')}) = {threshold} fall = last",
              "let cal_us = busy_fall * 1e6",
              "echo WORDS $&word_a $&word_b", "echo END $&final_busy $&final_fail $&final_cal",
              "echo CALIBRATED $&cal_us"]
    lines += read_back("calibration", threshold, pins, scalar=False)
    lines += ["destroy"]
    return lines


def residual(tag, fa, fb, pins, threshold):
    return ["op", f"let offset = (v({fa}) - v({fb})) * 1000", f"echo RESIDUAL {tag} $&offset"] \
        + read_back(tag, threshold, pins) + ["destroy"]


def align(tag, fa, fb, mid, pins, threshold, inverted_pins=None):
    """FA - T16 and FB - T16 in uV, the trims at the words that the caller applied."""
    lines = ["op", f"let offset_a = (v({fa}) - v({mid})) * 1e6", f"let offset_b = (v({fb}) - v({mid})) * 1e6",
             f"echo ALIGN {tag} $&offset_a $&offset_b"] + read_back(tag, threshold, pins)
    if inverted_pins:
        lines += read_back(f"{tag}_inverted", threshold, inverted_pins, inverted=True)
    return lines + ["destroy"]


def sweep(tag, codes, threshold, pins):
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
            f"wrdata sweep_{tag}.part v(vout)"] + read_back(f"sweep_{tag}", threshold, pins, scalar=False) + [
            "destroy",
            "if done lt 1",
            "let done = 1",
            "end",
            "let start = start + done",
            "end"]


VARIABLES = ["start", "done", "level", "offset", "offset_a", "offset_b", "pin_a", "pin_b", "word_a", "word_b",
             "busy_fall", "cal_us"] + [f"final_{name}" for name in OUTPUTS]


def control(lines):
    return "\n".join([".control", "set noaskquit", "set appendwrite"] + [f"let {name} = 0" for name in VARIABLES]
                     + lines + [".endc", ".end"])


def linearity_control(vddd):
    threshold = vddd / 2
    lines = calibrate(threshold, lambda name: f"{name}_o", trim_pins, ["vout", "xdut.fa", "xdut.fb"])
    lines += apply_words(vddd, "word_a", "word_b", 0) + sweep("trimmed", None, threshold, trim_pins)

    # untrimmed: both words at mid-code
    lines += apply_words(vddd, 32, 32, 0) + sweep("untrimmed", None, threshold, trim_pins)
    return control(lines)


def cal_line(side, bit):
    return f"t{side}{bit}"


def cal_line_inverted(side, bit):
    return f"t{side}b{bit}"


def cal_bridged(name):
    line = {output: line for output, line, _ in LINES}[name]
    return f"{line or name}_o"


def boundaries_cal_control(vdd, vddd):
    """Calibration on cal_core, then the buffers against T16 at both ends of the trim range."""
    threshold = vdd / 2
    inverted = [cal_line_inverted(side, bit) for side in "ab" for bit in range(6)]
    lines = calibrate(threshold, cal_bridged, cal_line, ["fa", "fb", "tap_mid"] + inverted)
    for word in (0, 63):
        lines += apply_words_vdda(vdd, word, word, 1)
        lines += align(f"word{word}", "fa", "fb", "tap_mid", cal_line, threshold, cal_line_inverted)
    return control(lines)


def boundaries_sweep_control(vdd, vddd, codes, word_a, word_b):
    """The same comparison on the whole dac_trimmed, the residual point and the boundary sweeps, with
    the trim lines read back after the level shifters."""
    threshold = vdd / 2

    def shifted(side, bit):
        return f"xdut.t{side}{bit}"

    lines = [f"alter vindex dc = {codes.index(ALIGN_CODE)}"]
    for word in (0, 63):
        lines += apply_words(vddd, word, word, 1)
        lines += align(f"word{word}", "xdut.fa", "xdut.fb", "xdut.xcore.tap_mid", shifted, threshold)
    lines += ["alter vindex dc = 0"]
    for tag, words in (("trimmed", (word_a, word_b)), ("untrimmed", (32, 32))):
        lines += apply_words(vddd, *words, 1) + residual(tag, "xdut.fa", "xdut.fb", shifted, threshold)
        lines += apply_words(vddd, *words, 0) + sweep(tag, codes, threshold, shifted)
    return control(lines)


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
        want = expected[tag.replace("sweep_", "").replace("_inverted", "")]
        got = (round(float(pin_a)), round(float(pin_b)))
        if got != want:
            raise SystemExit(f"trim pins read {got} after {tag}, expected {want}")
    return len(lines)


def run_deck(work, name, title, body, control_text):
    """Writes and runs one deck in the run folder; any ngspice error fails the bench."""
    deck = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      body, control_text])
    (work / f"{name}.sp").write_text(deck + "\n")
    with open(work / f"{name}.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True)
    log = (work / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^Error|error:|doAnalyses: TRAN|Timestep too small", log, re.M | re.I):
        sys.stdout.write(log[-3000:])
        raise SystemExit(f"ngspice failed, see {name}.log")
    return log


def report_calibration(log):
    word_a, word_b = (round(float(value)) for value in one_match(log, r"^WORDS (\S+) (\S+)$"))
    busy, fail, _ = (round(float(value)) for value in one_match(log, r"^END (\S+) (\S+) (\S+)$"))
    print(f"trim_a = {word_a}")
    print(f"trim_b = {word_b}")
    print(f"cal_busy = {busy}")
    print(f"cal_fail = {fail}")
    fell_us = float(one_match(log, r"^CALIBRATED (\S+)$"))
    print(f"# CAL_BUSY fell at {fell_us:.2f} us")
    return word_a, word_b


def report_sweeps(log, codes, work):
    restarts = len(re.findall(r"^SWEEP \S+ from [1-9]", log, re.M))
    print(f"# {restarts} sweep restarts from a fresh operating point")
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


def alignment(cal_log, sweep_log):
    """Largest difference in uV between the two decks' FA - T16 and FB - T16."""
    offsets = {}
    for deck, log in (("calibration", cal_log), ("sweep", sweep_log)):
        for word in (0, 63):
            offsets[deck, word] = [float(value) for value in one_match(log, rf"^ALIGN word{word} (\S+) (\S+)$")]
    worst = 0.0
    for word in (0, 63):
        for index, side in enumerate("ab"):
            calibration, whole = offsets["calibration", word][index], offsets["sweep", word][index]
            print(f"# F{side.upper()} - T16 at word {word}: {calibration:+.3f} uV calibration deck, "
                  f"{whole:+.3f} uV whole deck")
            worst = max(worst, abs(calibration - whole))
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["linearity", "boundaries"])
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    if args.mode == "linearity":
        log = run_deck(work, "calibrated", "* dobbin-taps linearity: calibration by dac_cal, then the code sweep",
                       deck_body(vdd, vddd, None), linearity_control(vddd))
        word_a, word_b = report_calibration(log)
        checked = check_read_back(log, {"calibration": (word_a, word_b), "trimmed": (word_a, word_b),
                                        "untrimmed": (32, 32)})
        print(f"# trim pins read back after {checked} analyses, all equal to the words applied")
        report_sweeps(log, None, work)
        return

    codes = linearity.boundary_codes()
    cal_log = run_deck(work, "calibration", "* dobbin-taps boundaries: calibration by dac_cal on cal_core",
                       cal_deck_body(vdd, vddd, os.environ["SIGNOFF_NETLIST"]), boundaries_cal_control(vdd, vddd))
    word_a, word_b = report_calibration(cal_log)
    checked = check_read_back(cal_log, {"calibration": (word_a, word_b), "word0": (0, 0), "word63": (63, 63)})
    print(f"# calibration deck: trim lines read back after {checked} analyses, all equal to the words applied")

    sweep_log = run_deck(work, "sweep", "* dobbin-taps boundaries: residual and boundary sweeps on dac_trimmed",
                         sweep_deck_body(vdd, vddd, codes), boundaries_sweep_control(vdd, vddd, codes, word_a, word_b))
    checked = check_read_back(sweep_log, {"word0": (0, 0), "word63": (63, 63), "trimmed": (word_a, word_b),
                                          "untrimmed": (32, 32)})
    print(f"# whole deck: trim lines read back after {checked} analyses, all equal to the words applied")
    print(f"align_uv = {alignment(cal_log, sweep_log):.4f}")

    residuals = {tag: float(one_match(sweep_log, rf"^RESIDUAL {tag} (\S+)$")) for tag in ("untrimmed", "trimmed")}
    print(f"residual_offset_mv = {abs(residuals['trimmed']):.5f}")
    print(f"residual_offset_untrimmed_mv = {abs(residuals['untrimmed']):.5f}")
    report_sweeps(sweep_log, codes, work)


if __name__ == "__main__":
    main()
