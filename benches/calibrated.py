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
because in a DC sweep every flip of one of those latches costs a gmin-stepping solve. A second
process then calibrates the boundaries bench's calibration deck at the same corner, and the two
transients are compared strobe by strobe at the comparator's preamp output.

boundaries: two processes, for time. The calibration transient runs on cal_core alone, the blocks
that act in calibration, with the fine string's resistors as the buffers' load and the FSM's lines at
VDDA level. ngspice draws mismatch in the order in which it expands instances, and cal_core comes
first in dac_trimmed too, so the residual point and the sweeps then run on the whole dac_trimmed in
a second process with the same draws. Both processes print FA - T16, FB - T16 and the comparator's
preamp output at words 000000 and 111111 and at the words found, and their differences show that the
draws agree.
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
from dobbin.settling import ideal_level, level_error  # noqa: E402

LSB_MV = 1500.0 / 1024

# T16, where both buffers sit in calibration, with VREFH 1.7 V and VREFL 0.2 V
MID_TAP_V = 0.95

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

* The fine string's inner nodes meet nothing but rppd units here. From 0 V the first Newton attempt of
* each operating point drove them past the model's vmax, 564 and 5,578 warnings in two logs at tt, so
* they start at T16.
{nodeset}
"""

# Sweep deck of the boundaries bench: the whole dac_trimmed, the FSM's lines from sources at VDDD
SWEEP_BENCH = """\
.include {root}/spice/cal_core.spice
.include {root}/spice/dac_core.spice
.include {root}/spice/dac_trimmed.spice
* reltol 1e-4 let VOUT off by about 0.1 mV at 1.3 to 1.7 V on a jump of the sweep, which read as
* 0.19 LSB of boundary DNL at code 768 against 0.108 at 1e-6
.option method=gear reltol=1e-6 vntol=1e-9 interp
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

# comparator preamp outputs and inputs (pap, pan, mux output, T16) in each deck
MACRO_COMPARATOR = ("xdut.xcore.xcal.xcomp.pap", "xdut.xcore.xcal.xcomp.pan", "xdut.xcore.xcal.cmp_in",
                    "xdut.xcore.tap_mid")
CAL_COMPARATOR = ("xcal.xcomp.pap", "xcal.xcomp.pan", "xcal.cmp_in", "tap_mid")

# strobes of a whole run: range ends and six bits, four decisions each, for two buffers
STROBES = 2 * 8 * 4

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
    """The fine string's rppd units from the cells' netlist, as a subcircuit between FA and FB, and the
    chain's inner nodes. A unit counts when both its ends lie on the chain from FA to FB, so tied
    dummies stay out."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt fine_string (FA FB .*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"no fine_string subcircuit in {netlist}")
    units = []
    for line in found.group(2).splitlines():
        fields = line.split()
        if any(field.lower() == "rppd" for field in fields[3:]):
            units.append((fields[1].upper(), fields[2].upper(), line))

    # shortest path of units from FA to FB
    neighbours = {}
    for first, second, _ in units:
        if first != second:
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)
    previous = {"FA": None}
    queue = ["FA"]
    while queue and "FB" not in previous:
        node = queue.pop(0)
        for neighbour in sorted(neighbours.get(node, ())):
            if neighbour not in previous:
                previous[neighbour] = node
                queue.append(neighbour)
    if "FB" not in previous:
        raise SystemExit(f"no chain of rppd units from FA to FB in fine_string of {netlist}")
    chain = ["FB"]
    while chain[-1] != "FA":
        chain.append(previous[chain[-1]])
    chain.reverse()

    links = {frozenset(pair) for pair in zip(chain, chain[1:])}
    on_chain = [line for first, second, line in units if frozenset((first, second)) in links]
    if len(on_chain) != 33:
        raise SystemExit(f"expected 33 rppd units on fine_string's chain from FA to FB, found {len(on_chain)}")
    subcircuit = "\n".join([".subckt fine_load FA FB VSS"] + on_chain + [".ends fine_load"])
    return subcircuit, [node.lower() for node in chain[1:-1]]


def cal_deck_body(vdd, vddd, netlist):
    bridged = [line for _, line, _ in LINES if line] + [name for name, line, _ in LINES if not line]
    inverted = [(name, bar) for name, _, bar in LINES if bar]
    load, chain = fine_load(netlist)
    chain = [f"xfine.{node}" for node in chain]
    return CAL_BENCH.format(
        root=ROOT, solver=SOLVER, supplies=SUPPLIES.format(vdd=vdd, vddd=vddd),
        clock=CLOCK.format(vddd=vddd, reset_us=RESET_US, reset_end_us=RESET_US + 0.002),
        vdd=vdd, in_low=0.3 * vddd, in_high=0.7 * vddd, cmp_low=f"{0.3 * vdd:.4g}", cmp_high=f"{0.7 * vdd:.4g}",
        digital=" ".join(f"d_{name}" for name, _, _ in LINES),
        bridged=" ".join(f"{line or name}_o" for name, line, _ in LINES),
        digital_inverted=" ".join(f"d_{name}" for name, _ in inverted),
        bridged_inverted=" ".join(f"{bar}_o" for _, bar in inverted),
        holds=holds(bridged + [bar for _, bar in inverted]),
        taps=" ".join(f"t{k}" for k in range(0, 32) if k != 16), fine_load=load,
        nodeset=".nodeset " + " ".join(f"v({node})={MID_TAP_V}" for node in ["fa", "fb"] + chain))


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


def calibrate(threshold, bridged, pins, later, trace=None):
    """The calibration transient, then the FSM's final levels from its bridge outputs. The save list
    holds for every later analysis too, so it names the nodes that those read. trace = (file,
    comparator) writes the strobe line and the preamp's differential output of the whole transient."""
    saved = " ".join([bridged(name) for name in OUTPUTS] + [pins(side, bit) for side in "ab" for bit in range(6)]
                     + list(later))
    lines = [f"save {saved}", f"tran 10n {CAL_STOP_US}u 0 50n"]
    for name in OUTPUTS:
        lines.append(f"let final_{name} = v({bridged(name)})[length(v({bridged(name)})) - 1] gt {threshold}")
    for side in "ab":
        weights = " + ".join(f"{2 ** bit} * final_trim_{side}{bit}" for bit in range(6))
        lines.append(f"let word_{side} = {weights}")

    # a run that never ends has no falling edge to measure, and a failed meas is an error line
    lines += ["echo WORDS $&word_a $&word_b", "echo END $&final_busy $&final_fail $&final_cal",
              "if final_busy eq 0",
              f"meas tran busy_fall when v({bridged('busy')}) = {threshold} fall = last",
              "let cal_us = busy_fall * 1e6",
              "echo CALIBRATED $&cal_us",
              "else",
              "echo CALIBRATED never",
              "end"]
    if trace:
        path, (pap, pan, _, _) = trace
        lines += [f"let preamp_trace = v({pap}) - v({pan})", f"wrdata {path} v({bridged('strobe')}) preamp_trace"]
    lines += read_back("calibration", threshold, pins, scalar=False)
    lines += ["destroy"]
    return lines


def preamp_points(apply, word_a, word_b, comparator, pins, threshold):
    """Preamp output and comparator input at the words found and with buffer A one step up (one down
    from 63), cal high and sel_b low, for the preamp's gain at the decision point."""
    pap, pan, mux, mid = comparator
    lines = [f"let word_step = {word_a} + 1 - 2 * ({word_a} gt 62)"]
    for tag, word in (("decision", word_a), ("decision_step", "word_step")):
        lines += apply(word, word_b) + ["op", f"let preamp_out = v({pap}) - v({pan})",
                                        f"let preamp_in = v({mux}) - v({mid})",
                                        f"echo PREAMP_POINT {tag} $&preamp_out $&preamp_in"]
        lines += read_back(tag, threshold, pins) + ["destroy"]
    return lines


def residual(tag, fa, fb, pins, threshold):
    return ["op", f"let offset = (v({fa}) - v({fb})) * 1000", f"echo RESIDUAL {tag} $&offset"] \
        + read_back(tag, threshold, pins) + ["destroy"]


def align(tag, fa, fb, comparator, pins, threshold, inverted_pins=None):
    """FA - T16 and FB - T16 in uV and the preamp's differential output (on FA), the trims at the words
    that the caller applied."""
    pap, pan, _, mid = comparator
    lines = ["op", f"let offset_a = (v({fa}) - v({mid})) * 1e6", f"let offset_b = (v({fb}) - v({mid})) * 1e6",
             f"echo ALIGN {tag} $&offset_a $&offset_b", f"let preamp_out = v({pap}) - v({pan})",
             f"echo PREAMP_POINT {tag} $&preamp_out"] + read_back(tag, threshold, pins)
    if inverted_pins:
        lines += read_back(f"{tag}_inverted", threshold, inverted_pins, inverted=True)
    return lines + ["destroy"]


def sweep(tag, codes, threshold, pins, reference_pins=False):
    """DC sweep of the code, restarted from a fresh operating point wherever a step fails to converge.

    A point that even a fresh operating point misses is left out, so the sweep then fails its
    completeness check rather than being filled in. reference_pins also writes VREFH and VREFL after
    their 10 Ohm at every point.
    """
    source, last = ("vcode", 1023) if codes is None else ("vindex", len(codes) - 1)
    references = [f"wrdata pins_{tag}.part v(vrefh) v(vrefl)"] if reference_pins else []
    return ["let start = 0",
            f"while start le {last}",
            f"echo SWEEP {tag} from $&start",
            f"dc {source} $&start {last} 1",
            "let done = length(v(vout))",
            f"wrdata sweep_{tag}.part v(vout)"] + references \
        + read_back(f"sweep_{tag}", threshold, pins, scalar=False) + [
            "destroy",
            "if done lt 1",
            "let done = 1",
            "end",
            "let start = start + done",
            "end"]


VARIABLES = ["start", "done", "level", "offset", "offset_a", "offset_b", "pin_a", "pin_b", "word_a", "word_b",
             "busy_fall", "cal_us", "preamp_out", "preamp_in", "word_step"] + [f"final_{name}" for name in OUTPUTS]


def control(lines):
    return "\n".join([".control", "set noaskquit", "set appendwrite"] + [f"let {name} = 0" for name in VARIABLES]
                     + lines + [".endc", ".end"])


def linearity_control(vddd):
    threshold = vddd / 2
    later = ["vout", "xdut.fa", "xdut.fb"] + list(MACRO_COMPARATOR)
    lines = calibrate(threshold, lambda name: f"{name}_o", trim_pins, later, ("strobes_macro.txt", MACRO_COMPARATOR))
    lines += preamp_points(lambda word_a, word_b: apply_words(vddd, word_a, word_b, 1), "word_a", "word_b",
                           MACRO_COMPARATOR, trim_pins, threshold)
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


def reduced_calibration(vdd, trace=None):
    """Calibration on cal_core and the preamp at the words found."""
    threshold = vdd / 2
    inverted = [cal_line_inverted(side, bit) for side in "ab" for bit in range(6)]
    lines = calibrate(threshold, cal_bridged, cal_line, ["fa", "fb"] + list(CAL_COMPARATOR) + inverted, trace)
    lines += preamp_points(lambda word_a, word_b: apply_words_vdda(vdd, word_a, word_b, 1), "word_a", "word_b",
                           CAL_COMPARATOR, cal_line, threshold)
    return lines


def linearity_cal_control(vdd):
    """The boundaries bench's calibration deck, for the linearity bench's comparison."""
    return control(reduced_calibration(vdd, ("strobes_reduced.txt", CAL_COMPARATOR)))


def boundaries_cal_control(vdd, vddd):
    """Calibration on cal_core, then the buffers against T16 at both ends of the trim range."""
    threshold = vdd / 2
    lines = reduced_calibration(vdd)
    for word in (0, 63):
        lines += apply_words_vdda(vdd, word, word, 1)
        lines += align(f"word{word}", "fa", "fb", CAL_COMPARATOR, cal_line, threshold, cal_line_inverted)
    return control(lines)


def boundaries_sweep_control(vdd, vddd, codes, word_a, word_b):
    """The same comparison on the whole dac_trimmed, the residual point and the boundary sweeps, with
    the trim lines read back after the level shifters."""
    threshold = vdd / 2

    def shifted(side, bit):
        return f"xdut.t{side}{bit}"

    lines = [f"alter vindex dc = {codes.index(ALIGN_CODE)}"]
    lines += preamp_points(lambda word, other: apply_words(vddd, word, other, 1), word_a, word_b,
                           MACRO_COMPARATOR, shifted, threshold)
    for word in (0, 63):
        lines += apply_words(vddd, word, word, 1)
        lines += align(f"word{word}", "xdut.fa", "xdut.fb", MACRO_COMPARATOR, shifted, threshold)
    lines += ["alter vindex dc = 0"]
    for tag, words in (("trimmed", (word_a, word_b)), ("untrimmed", (32, 32))):
        lines += apply_words(vddd, *words, 1) + residual(tag, "xdut.fa", "xdut.fb", shifted, threshold)
        lines += apply_words(vddd, *words, 0) + sweep(tag, codes, threshold, shifted, tag == "trimmed")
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
    # stderr goes to its own file: ngspice buffers stdout, and a warning written between two of its
    # flushes once split an echoed line in a shared log, which then failed to parse
    with open(work / f"{name}.log", "w") as log_file, open(work / f"{name}.err", "w") as error_file:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log_file,
                                stderr=error_file, text=True)
    log = (work / f"{name}.log").read_text()
    errors = (work / f"{name}.err").read_text()
    failed = re.compile(r"^Error|error:|doAnalyses: TRAN|Timestep too small", re.M | re.I)
    if result.returncode != 0 or failed.search(log) or failed.search(errors):
        sys.stdout.write(log[-3000:] + errors[-2000:])
        raise SystemExit(f"ngspice failed, see {name}.log and {name}.err")
    return log


def report_calibration(log):
    word_a, word_b = (round(float(value)) for value in one_match(log, r"^WORDS (\S+) (\S+)$"))
    busy, fail, _ = (round(float(value)) for value in one_match(log, r"^END (\S+) (\S+) (\S+)$"))
    print(f"trim_a = {word_a}")
    print(f"trim_b = {word_b}")
    print(f"cal_busy = {busy}")
    print(f"cal_fail = {fail}")
    fell = one_match(log, r"^CALIBRATED (\S+)$")
    if fell == "never":
        print(f"# CAL_BUSY still high at {CAL_STOP_US} us")
    else:
        print(f"# CAL_BUSY fell at {float(fell):.2f} us")
    return word_a, word_b


def preamp_gain(log, deck):
    """Preamp gain at the decision point: the chord of its differential output over the comparator's
    input between the two operating points one trim step of buffer A apart."""
    points = {tag: [float(value) for value in one_match(log, rf"^PREAMP_POINT {tag} (\S+) (\S+)$")]
              for tag in ("decision", "decision_step")}
    (out, into), (out_step, into_step) = points["decision"], points["decision_step"]
    if into_step == into:
        raise SystemExit(f"{deck}: one trim step left the comparator's input unchanged")
    gain = (out_step - out) / (into_step - into)
    if not abs(gain) > 1:
        raise SystemExit(f"{deck}: preamp gain {gain:.4g} at the decision point")
    print(f"# {deck}: preamp gain {gain:.3f} at the decision point, input {into * 1e6:+.2f} and "
          f"{into_step * 1e6:+.2f} uV")
    return gain


def strobe_readings(path, level):
    """(time, preamp output) just before each rise of the strobe line, from a trace of calibrate().

    The reading is the last time point before the rise at which the line sits within 5% of the level
    from 0 V. The trace comes interpolated to 10 ns steps, and the step that falls on the bridge's edge
    can overshoot far below 0 V, with a preamp value that no time point had. The time is that of the
    rise through half the level.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise SystemExit(f"{path}:{number}: expected time, strobe, time, preamp, got {line!r}")
        rows.append((float(fields[0]), float(fields[1]), float(fields[3])))
    readings = []
    for index in range(1, len(rows)):
        (time_before, strobe_before, _), (time, strobe, _) = rows[index - 1], rows[index]
        if strobe_before < level / 2 <= strobe:
            crossing = time_before + (level / 2 - strobe_before) / (strobe - strobe_before) * (time - time_before)
            low = index - 1
            while low > 0 and abs(rows[low][1]) > 0.05 * level:
                low -= 1
            readings.append((crossing, rows[low][2]))
    return readings


def report_sweeps(log, codes, work):
    restarts = len(re.findall(r"^SWEEP \S+ from [1-9]", log, re.M))
    print(f"# {restarts} sweep restarts from a fresh operating point")
    sweeps = {}
    for tag, suffix in (("trimmed", ""), ("untrimmed", "_untrimmed")):
        sweep_data = sweeps[tag] = read_sweep(tag, codes, work)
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
    return sweeps


def decision_words(word_a, word_b):
    """Read-back of the two operating points of preamp_points()."""
    return {"decision": (word_a, word_b), "decision_step": (word_a + 1 if word_a < 63 else word_a - 1, word_b)}


def deck_preamp(work, macro_log, cal_log, vdd, vddd):
    """Largest difference in uV between the two decks' preamp outputs just before the same strobe,
    each referred to the input through its own deck's gain at the decision point."""
    readings = {}
    for deck, log, level in (("whole deck", macro_log, vddd), ("calibration deck", cal_log, vdd)):
        gain = preamp_gain(log, deck)
        trace = "strobes_macro.txt" if deck == "whole deck" else "strobes_reduced.txt"
        found = strobe_readings(work / trace, level)
        if len(found) != STROBES:
            raise SystemExit(f"{deck}: {len(found)} strobes in the calibration transient, expected {STROBES}")
        readings[deck] = [(time, output / gain * 1e6) for time, output in found]
    worst, worst_index = 0.0, 0
    for index, ((time, whole), (time_reduced, reduced)) in enumerate(zip(readings["whole deck"],
                                                                         readings["calibration deck"])):
        if abs(time - time_reduced) > 1e-9:
            raise SystemExit(f"strobe {index + 1} at {time * 1e6:.4f} us in the whole deck and "
                             f"{time_reduced * 1e6:.4f} us in the calibration deck")
        if abs(whole - reduced) > worst:
            worst, worst_index = abs(whole - reduced), index
    time, whole = readings["whole deck"][worst_index]
    reduced = readings["calibration deck"][worst_index][1]
    print(f"# {2 * STROBES} strobes at equal times; largest preamp difference at strobe {worst_index + 1} "
          f"({time * 1e6:.2f} us): {whole:+.2f} uV whole deck, {reduced:+.2f} uV calibration deck, input-referred")
    return worst


def reference_pins(tag, codes, path):
    """VREFH and VREFL after their 10 Ohm, keyed by code."""
    pins = {}
    part = path / f"pins_{tag}.part"
    if not part.exists():
        raise SystemExit(f"no {part.name}")
    for number, line in enumerate(part.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4:
            raise SystemExit(f"{part.name}:{number}: expected index, VREFH, index, VREFL, got {line!r}")
        pins[codes[round(float(fields[0]))]] = (float(fields[1]), float(fields[3]))
    return pins


def end_errors(sweep_data, pins):
    """Offset and gain error in LSB against the datasheet's line VREFL + (CODE + 0.5) LSB, with LSB
    (VREFH - VREFL) / 1024 from the pin voltages at each end code."""
    last = linearity.CODES - 1
    for code in (0, last):
        if code not in pins or code not in sweep_data:
            raise SystemExit(f"no output or pin voltages at code {code}")
        print(f"# code {code}: VOUT {sweep_data[code]:.6f} V, pins VREFH {pins[code][0]:.6f} V, "
              f"VREFL {pins[code][1]:.6f} V")

    offset = level_error(sweep_data[0], 0, *pins[0])
    lsb = (pins[0][0] - pins[0][1]) / linearity.CODES
    gain = ((sweep_data[last] - sweep_data[0]) - (ideal_level(last, *pins[last]) - ideal_level(0, *pins[0]))) / lsb
    print(f"offset_error_lsb = {offset:.5f}")
    print(f"gain_error_lsb = {gain:.5f}")


def alignment(cal_log, sweep_log):
    """Largest difference in uV between the two decks' FA - T16 and FB - T16, and between their preamp
    outputs at words 000000 and 111111 and at the words found, referred to the input."""
    preamp = {}
    for deck, log in (("calibration", cal_log), ("whole", sweep_log)):
        gain = preamp_gain(log, f"{deck} deck")
        for tag in ("word0", "word63", "decision"):
            preamp[deck, tag] = float(one_match(log, rf"^PREAMP_POINT {tag} (\S+)(?: \S+)?$")) / gain * 1e6
    worst_preamp = 0.0
    for tag in ("word0", "word63", "decision"):
        print(f"# preamp output at {tag}, input-referred: {preamp['calibration', tag]:+.3f} uV calibration deck, "
              f"{preamp['whole', tag]:+.3f} uV whole deck")
        worst_preamp = max(worst_preamp, abs(preamp["calibration", tag] - preamp["whole", tag]))
    print(f"align_preamp_uv = {worst_preamp:.4f}")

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
                                        "untrimmed": (32, 32), **decision_words(word_a, word_b)})
        print(f"# trim pins read back after {checked} analyses, all equal to the words applied")
        report_sweeps(log, None, work)

        # the boundaries bench's calibration deck at this corner, then both transients strobe by strobe
        cal_log = run_deck(work, "calibration", "* dobbin-taps linearity: the boundaries bench's calibration deck",
                           cal_deck_body(vdd, vddd, os.environ["SIGNOFF_NETLIST"]), linearity_cal_control(vdd))
        reduced = [round(float(value)) for value in one_match(cal_log, r"^WORDS (\S+) (\S+)$")]
        busy, fail, _ = (round(float(value)) for value in one_match(cal_log, r"^END (\S+) (\S+) (\S+)$"))
        print(f"# calibration deck: words {reduced[0]} and {reduced[1]}, CAL_BUSY {busy}, CAL_FAIL {fail}")
        check_read_back(cal_log, {"calibration": tuple(reduced), **decision_words(*reduced)})
        print(f"deck_word_steps = {abs(reduced[0] - word_a) + abs(reduced[1] - word_b)}")
        print(f"deck_preamp_uv = {deck_preamp(work, log, cal_log, vdd, vddd):.4f}")
        return

    codes = linearity.boundary_codes()
    cal_log = run_deck(work, "calibration", "* dobbin-taps boundaries: calibration by dac_cal on cal_core",
                       cal_deck_body(vdd, vddd, os.environ["SIGNOFF_NETLIST"]), boundaries_cal_control(vdd, vddd))
    word_a, word_b = report_calibration(cal_log)
    checked = check_read_back(cal_log, {"calibration": (word_a, word_b), "word0": (0, 0), "word63": (63, 63),
                                        **decision_words(word_a, word_b)})
    print(f"# calibration deck: trim lines read back after {checked} analyses, all equal to the words applied")

    sweep_log = run_deck(work, "sweep", "* dobbin-taps boundaries: residual and boundary sweeps on dac_trimmed",
                         sweep_deck_body(vdd, vddd, codes), boundaries_sweep_control(vdd, vddd, codes, word_a, word_b))
    checked = check_read_back(sweep_log, {"word0": (0, 0), "word63": (63, 63), "trimmed": (word_a, word_b),
                                          "untrimmed": (32, 32), **decision_words(word_a, word_b)})
    print(f"# whole deck: trim lines read back after {checked} analyses, all equal to the words applied")
    print(f"align_uv = {alignment(cal_log, sweep_log):.4f}")

    residuals = {tag: float(one_match(sweep_log, rf"^RESIDUAL {tag} (\S+)$")) for tag in ("untrimmed", "trimmed")}
    print(f"residual_offset_mv = {abs(residuals['trimmed']):.5f}")
    print(f"residual_offset_untrimmed_mv = {abs(residuals['untrimmed']):.5f}")
    sweeps = report_sweeps(sweep_log, codes, work)
    end_errors(sweeps["trimmed"], reference_pins("trimmed", codes, work))


if __name__ == "__main__":
    main()
