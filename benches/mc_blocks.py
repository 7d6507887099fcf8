#!/usr/bin/env python3
"""Mismatch sigmas of the analog blocks for the real-number model, from many copies in one netlist."""

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from statistics import mean, stdev

LSB = 1.5 / 1024
SEGMENT = 1.5 / 32
MID_LEVEL = 0.95

# Buffer levels: the taps at both ends, their neighbours and T16, each with a load current out of the
# output and then into it. The offset is the mean of the two, which matched a run without load within 1 nV.
LEVEL_TAPS = [0, 1, 16, 31, 32]
LOAD_CURRENT = 50e-9
REPEAT_TOLERANCE = 10e-6

STRING_COPIES = 8
BUFFER_COPIES = 32
COMPARATOR_COPIES = 32

# trim words of the buffer run: zero, each bit alone, all ones (100000 is also mid-code)
WORDS = [0, 1, 2, 4, 8, 16, 32, 63]

# comparator bisection from +-8 mV, one round a strobe period
SEARCH_SPAN = 8e-3
ROUNDS = 10
PERIOD = 400e-9

# The strobe rises at half period. The inputs move in a window 100 ns later, clear of both edges.
WINDOW_START = 300e-9
WINDOW_LENGTH = 20e-9
WINDOW_EDGE = 2e-9

# The DC decks run at reltol 1e-6 because the buffer outputs moved by up to 24 uV between 1e-4 and 1e-6.
# KLU needs 1 TOhm shunts to find these operating points, which move the buffer outputs by 0.3 uV.
# Gear stopped on 'timestep too small' at strobe edges, so the comparator transient runs under trap.
EXACT = "method=gear reltol=1e-6 vntol=1e-9"
KLU = "klu rshunt=1e12"
SEARCH = f"method=trap reltol=1e-4 {KLU}"

ERRORS = re.compile(r"^\s*(Error|Fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|doAnalyses|no such command|is not a valid|Undefined parameter|"
                    r"Unable to open|Too (few|many) parameters|Transient op|"
                    r"source stepping failed", re.M | re.I)


def environment():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def run_ngspice(work, name, title, body, control, env, options=EXACT):
    deck = "\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                      f".option {options}", body, ".control", "set noaskquit",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control,
                      ".endc", ".end"])
    (work / f"{name}.sp").write_text(deck + "\n")
    run_env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(work / f"{name}.log", "w") as log_file:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log_file,
                                stderr=subprocess.STDOUT, text=True, env=run_env)
    log = (work / f"{name}.log").read_text()
    failure = ERRORS.search(log)
    if result.returncode != 0 or failure:
        sys.stdout.write(log[-3000:])
        reason = failure.group(0).strip() if failure else f"exit code {result.returncode}"
        raise SystemExit(f"ngspice failed in {name} ({reason}), see {work / name}.log")
    return log


def read_table(path, names):
    """wrdata with one scale column and the named vectors, as the scale and one list of floats a vector."""
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise SystemExit(f"{path} is empty")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise SystemExit(f"{path}: expected {len(names) + 1} columns, the header has {len(header)}")
    scale, columns = [], [[] for _ in names]
    for line in lines[1:]:
        try:
            fields = [float(field) for field in line.split()]
        except ValueError:
            raise SystemExit(f"{path}: unparsable line {line!r}") from None
        if len(fields) != len(names) + 1:
            raise SystemExit(f"{path}: expected {len(names) + 1} columns in {line!r}")
        scale.append(fields[0])
        for column, value in zip(columns, fields[1:]):
            column.append(value)
    if not scale:
        raise SystemExit(f"{path} holds no data")
    return scale, columns


def pooled_ratio_sigma(rows):
    """Spread of each element over the mean of its position across copies, less one degree of freedom a position."""
    positions = len(rows[0])
    means = [mean([row[index] for row in rows]) for index in range(positions)]
    squares = sum((row[index] / means[index] - 1) ** 2 for row in rows for index in range(positions))
    return math.sqrt(squares / (len(rows) * positions - positions))


def bit_source(name, node, bit, vdd, control):
    return f"{name} {node} 0 v = {vdd} * (floor((v({control}) + 0.5) / {2 ** bit}) " \
           f"- 2 * floor((v({control}) + 0.5) / {2 ** (bit + 1)}))"


def taps(copy, with_mid):
    """Inner taps of one coarse string copy, T16 being its mid tap."""
    return " ".join(f"mid{copy}" if k == 16 else f"t{k}_{copy}" for k in range(1, 32) if with_mid or k != 16)


def strings_deck(vdd):
    lines = [f"vdda vdda 0 {vdd}"]

    # segment and fine tap lines from one index
    lines.append("vindex index 0 0")
    for bit in range(5):
        for prefix, bar in (("c", "cb"), ("f", "fn")):
            lines.append(bit_source(f"b{prefix}{bit}", f"{prefix}{bit}_s", bit, vdd, "index"))
            lines.append(f"b{bar}{bit} {bar}{bit}_s 0 v = {vdd} - v({prefix}{bit}_s)")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k")
            lines.append(f"r{bar}{bit} {bar}{bit}_s {bar}{bit} 1k")
    lines += ["rcal cal 0 1k", "rcalb vdda calb 1k", "rfine_c0 fine_c0 0 1k", "rfine_c0b vdda fine_c0b 1k"]

    # coarse strings, each on its own references
    for copy in range(STRING_COPIES):
        lines += [f"vrefh{copy} refh{copy} 0 1.7", f"rrefh{copy} refh{copy} vrefh{copy} 10",
                  f"vrefl{copy} refl{copy} 0 0.2", f"rrefl{copy} refl{copy} vrefl{copy} 10",
                  f"xcoarse{copy} vrefh{copy} vrefl{copy} t0_{copy} {taps(copy, with_mid=False)} root_a{copy} "
                  f"root_b{copy} cal calb vdda tap_a{copy} tap_b{copy} mid{copy} midh{copy} vdda 0 coarse_string",
                  f"xtrees{copy} t0_{copy} {taps(copy, with_mid=True)} vrefh{copy} c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 "
                  f"root_a{copy} root_b{copy} vdda 0 coarse_trees",
                  f"cw_a{copy} tap_a{copy} 0 60f", f"cw_b{copy} tap_b{copy} 0 60f"]

    # fine strings, each between its own sources one segment apart
    for copy in range(STRING_COPIES):
        lines += [f"vfa{copy} fa{copy} 0 1.0", f"vfb{copy} fb{copy} 0 {1.0 - SEGMENT}",
                  f"xfine{copy} fa{copy} fb{copy} f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4 fine_c0 fine_c0b "
                  f"fine{copy} vdda 0 fine_string",
                  f"cw_f{copy} fine{copy} 0 40f"]
    return "\n".join(lines)


def strings(work, env, figures, notes):
    coarse = [f"v(tap_a{copy})" for copy in range(STRING_COPIES)] + \
        [f"v(tap_b{copy})" for copy in range(STRING_COPIES)]
    fine = [f"v(fine{copy})" for copy in range(STRING_COPIES)]
    control = "\n".join(["dc vindex 0 31 1", f"wrdata strings.txt {' '.join(coarse + fine)}"])
    run_ngspice(work, "strings", "* dobbin-taps mismatch: coarse and fine strings", strings_deck(env["vdd"]),
                control, env)
    _, columns = read_table(work / "strings.txt", coarse + fine)
    if any(len(column) != 32 for column in columns):
        raise SystemExit("the string sweep does not have 32 points")

    # tree A gives T(c + c mod 2), tree B gives T(2 floor(c/2) + 1)
    drops, mid_errors = [], []
    for copy in range(STRING_COPIES):
        taps = {}
        for segment in range(32):
            taps[segment + segment % 2] = columns[copy][segment]
            taps[2 * (segment // 2) + 1] = columns[STRING_COPIES + copy][segment]
        if sorted(taps) != list(range(33)):
            raise SystemExit("the coarse sweep misses a tap")
        drops.append([taps[unit + 1] - taps[unit] for unit in range(32)])
        mid_errors.append((taps[16] - (taps[0] + taps[32]) / 2) / LSB)
    figures["coarse_unit_sigma_pct"] = 100 * pooled_ratio_sigma(drops)
    figures["t16_inl_sigma_lsb"] = stdev(mid_errors)
    notes.append(f"coarse unit drop {mean([mean(row) for row in drops]) * 1e3:.4f} mV, "
                 f"T16 INL mean {mean(mid_errors):+.4f} LSB")

    steps = []
    for copy in range(STRING_COPIES):
        taps = columns[2 * STRING_COPIES + copy]
        steps.append([abs(taps[index + 1] - taps[index]) for index in range(31)])
    figures["fine_unit_sigma_pct"] = 100 * pooled_ratio_sigma(steps)
    notes.append(f"fine unit step {mean([mean(row) for row in steps]) * 1e3:.4f} mV")


def level_expression():
    """Tap number of the sweep index v(level) as a B-source expression: two points a level, LEVEL_TAPS
    in turn."""
    expression = str(LEVEL_TAPS[-1])
    for index in range(len(LEVEL_TAPS) - 2, -1, -1):
        expression = f"(v(level) < {2 * index + 1.5} ? {LEVEL_TAPS[index]} : {expression})"
    return expression


def load_expression():
    """Load direction of the sweep index v(level): +1 (out of the output) at even points, -1 at odd
    points, and none while v(on) is low."""
    return "v(on) * (1 - 2 * (floor(v(level) + 0.5) - 2 * floor((v(level) + 0.5) / 2)))"


def tap_level(tap):
    return 0.2 + tap * SEGMENT


def closed_loop_resistance(out_loaded, in_loaded, current=LOAD_CURRENT):
    """Output resistance in Ohm from the output voltages with current flowing out of the output and the
    same current flowing into it."""
    if not current > 0:
        raise ValueError(f"load current {current} is not positive")
    return (in_loaded - out_loaded) / (2 * current)


def buffers_deck(vdd):
    lines = [f"vdda vdda 0 {vdd}"]

    # One coarse string gives every bias block its TAP_MID and TAP_MIDH. These drive gates only, and
    # the half unit's own spread (about 0.3 %) is small beside that of the trim replica pair.
    lines += ["vrefh refh 0 1.7", "rrefh refh vrefh 10", "vrefl refl 0 0.2", "rrefl refl vrefl 10",
              "rlo lo 0 1k", "rhi vdda hi 1k",
              f"xcoarse vrefh vrefl t0_ {taps('', with_mid=False)} t0_ t1_ lo hi vdda tap_a tap_b tap_mid tap_midh "
              "vdda 0 coarse_string"]

    # trim word from the index into WORDS, shared by every buffer
    lines.append("vword word 0 0")
    for bit in range(6):
        terms = " + ".join(f"(abs(v(word) - {index}) < 0.5)" for index, word in enumerate(WORDS)
                           if (word >> bit) & 1)
        lines += [f"bt{bit} t{bit}_s 0 v = {vdd} * ({terms})", f"btb{bit} tb{bit}_s 0 v = {vdd} - v(t{bit}_s)",
                  f"rt{bit} t{bit}_s t{bit} 1k", f"rtb{bit} tb{bit}_s tb{bit} 1k"]
    trims = " ".join(f"t{bit}" for bit in range(5, -1, -1)) + " " + " ".join(f"tb{bit}" for bit in range(5, -1, -1))

    # input level and load direction from one index, T16 (MID_LEVEL) without load for the trim sweep
    lines += [f"vlevel level 0 {2 * LEVEL_TAPS.index(16)}", "von on 0 0",
              f"bin in_s 0 v = 0.2 + {SEGMENT} * {level_expression()}", f"bdirection load 0 v = {load_expression()}"]
    for copy in range(BUFFER_COPIES):
        lines += [f"ibias{copy} vdda ibias{copy} 10u", f"rbias{copy} vdda ibias{copy} 10meg",
                  f"xbias{copy} ibias{copy} tap_mid tap_midh ib_a{copy} ib_b{copy} ib_o{copy} ib_c{copy} "
                  f"itrim_a{copy} itrim_b{copy} vdda 0 vdda en_comp{copy} vdda 0 bias",
                  f"xload_b{copy} ib_b{copy} ib_b{copy} 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1",
                  f"xload_o{copy} ib_o{copy} ib_o{copy} 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1",
                  f"xload_c{copy} ib_c{copy} ib_c{copy} 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1",
                  f"xload_t{copy} itrim_b{copy} itrim_b{copy} 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1",
                  f"rin{copy} in_s in{copy} 20k",
                  f"xbuf{copy} in{copy} out{copy} out{copy} {trims} ib_a{copy} itrim_a{copy} vdda 0 ibuf",
                  f"cw_out{copy} out{copy} 0 150f",
                  f"bload{copy} out{copy} 0 i = {LOAD_CURRENT} * v(load)"]
    return "\n".join(lines)


def buffers(work, env, figures, notes, copies=None):
    names = [name for copy in range(BUFFER_COPIES) for name in (f"v(in{copy})", f"v(out{copy})")]
    # Both load directions at one level come one after the other, so the sweep jumps between levels
    # only five times.
    control = [f"dc vword 0 {len(WORDS) - 1} 1", f"wrdata buffers.txt {' '.join(names)}", "destroy",
               f"alter vword dc = {WORDS.index(32)}", "alter von dc = 1",
               f"dc vlevel 0 {2 * len(LEVEL_TAPS) - 1} 1", f"wrdata levels.txt {' '.join(names)}", "destroy"]
    run_ngspice(work, "buffers", "* dobbin-taps mismatch: interpolation buffers on their own bias blocks",
                buffers_deck(env["vdd"]), "\n".join(control), env, f"{EXACT} {KLU}")
    _, columns = read_table(work / "buffers.txt", names)
    if any(len(column) != len(WORDS) for column in columns):
        raise SystemExit(f"the buffer sweep does not have {len(WORDS)} points")

    offsets, steps, weights, misfit = [], [], [[] for _ in range(6)], 0.0
    for copy in range(BUFFER_COPIES):
        level = columns[2 * copy][WORDS.index(32)]
        at = {word: columns[2 * copy + 1][index] for index, word in enumerate(WORDS)}
        if abs(at[32] - level) > 0.05:
            raise SystemExit(f"buffer copy {copy} sits at {at[32]:.4f} V for an input of {level:.4f} V")
        offsets.append((at[32] - level) * 1e3)
        steps.append((at[63] - at[0]) / 63 * 1e3)
        for bit in range(6):
            weights[bit].append((at[1 << bit] - at[0]) * 1e3)
        misfit = max(misfit, abs(sum(at[1 << bit] - at[0] for bit in range(6)) - (at[63] - at[0])) * 1e3)

    figures["ibuf_offset_sigma_mv"] = stdev(offsets)
    figures["ibuf_offset_mean_mv"] = mean(offsets)
    figures["trim_step_sigma_pct"] = 100 * stdev(steps) / abs(mean(steps))
    figures["trim_step_mean_mv"] = mean(steps)
    for bit in range(5, -1, -1):
        figures[f"trim_bit{bit}_sigma_pct"] = 100 * stdev(weights[bit]) / abs(mean(weights[bit]))

    # each bit against its own buffer's step, which leaves out the replica's share
    for bit in range(5, -1, -1):
        ratios = [weight / ((1 << bit) * step) for weight, step in zip(weights[bit], steps)]
        figures[f"trim_bit{bit}_relative_sigma_pct"] = 100 * stdev(ratios) / abs(mean(ratios))
    notes.append(f"buffer offset mean {mean(offsets):+.4f} mV at trim 100000, trim step mean {mean(steps):.5f} mV")
    notes.append("bit weight means " + ", ".join(f"bit{bit} {mean(weights[bit]):.5f} mV" for bit in range(5, -1, -1)))
    notes.append(f"single bits add up to trim 111111 within {misfit * 1e3:.1f} uV")
    levels(work, figures, notes, copies, [offset * 1e-3 for offset in offsets])


def levels(work, figures, notes, copies, offsets_t16):
    """Offset and closed-loop output resistance of every buffer copy at each of LEVEL_TAPS, trim 100000."""
    names = [name for copy in range(BUFFER_COPIES) for name in (f"v(in{copy})", f"v(out{copy})")]
    _, columns = read_table(work / "levels.txt", names)
    if any(len(column) != 2 * len(LEVEL_TAPS) for column in columns):
        raise SystemExit(f"the buffer level sweep does not have {2 * len(LEVEL_TAPS)} points")

    measured, repeat = [], 0.0
    for copy in range(BUFFER_COPIES):
        offset, rcl = {}, {}
        for index, tap in enumerate(LEVEL_TAPS):
            levels_seen = columns[2 * copy][2 * index:2 * index + 2]
            if any(abs(level - tap_level(tap)) > 1e-3 for level in levels_seen):
                raise SystemExit(f"buffer copy {copy} has its input at {levels_seen} V for tap T{tap}")
            level = levels_seen[0]
            out_loaded, in_loaded = columns[2 * copy + 1][2 * index:2 * index + 2]
            offset[tap] = (out_loaded + in_loaded) / 2 - level
            rcl[tap] = closed_loop_resistance(out_loaded, in_loaded)
            if not 0 < rcl[tap] < 1e6:
                raise SystemExit(f"buffer copy {copy} at T{tap}: closed-loop output resistance {rcl[tap]:.4g} Ohm")
        repeat = max(repeat, abs(offset[16] - offsets_t16[copy]))
        measured.append({"offset": offset, "rcl": rcl})
    if copies is not None:
        copies["buffers"] = measured

    # the level sweep at T16 and the trim sweep at 100000 are one operating point
    if repeat > REPEAT_TOLERANCE:
        raise SystemExit(f"buffer offsets at T16 differ by {repeat * 1e6:.2f} uV between the level and trim sweeps")

    for tap in LEVEL_TAPS:
        offsets = [entry["offset"][tap] * 1e3 for entry in measured]
        resistances = [entry["rcl"][tap] for entry in measured]
        figures[f"ibuf_offset_t{tap}_mean_mv"] = mean(offsets)
        figures[f"ibuf_offset_t{tap}_sigma_mv"] = stdev(offsets)
        if tap != 16:
            shape = [(entry["offset"][tap] - entry["offset"][16]) * 1e3 for entry in measured]
            figures[f"ibuf_shape_t{tap}_sigma_mv"] = stdev(shape)
        figures[f"ibuf_rcl_t{tap}_mean_kohm"] = mean(resistances) / 1e3
        figures[f"ibuf_rcl_t{tap}_sigma_pct"] = 100 * stdev(resistances) / mean(resistances)
    notes.append(f"buffer offsets at T16 in the level sweep against the trim sweep: within {repeat * 1e6:.3f} uV")


def search_rate():
    """PWL of the search rate in mV/ns, nonzero in the window after each decision."""
    points = ["0 0"]
    for round_index in range(ROUNDS):
        step_mv = SEARCH_SPAN / 2 ** (round_index + 1) * 1e3
        start = round_index * PERIOD + WINDOW_START
        rate = step_mv / ((WINDOW_LENGTH - WINDOW_EDGE) * 1e9)
        points += [f"{start:.4e} 0", f"{start + WINDOW_EDGE:.4e} {rate:.6e}",
                   f"{start + WINDOW_LENGTH - WINDOW_EDGE:.4e} {rate:.6e}", f"{start + WINDOW_LENGTH:.4e} 0"]
    return "pwl(" + " ".join(points) + ")"


def comparator_copy(name, inp_source):
    """One comparator behind its own mux, with 5 fF in place of the level shifter."""
    return [f"rinp{name} {inp_source} mux_in{name} 100",
            f"xmux{name} mux_in{name} mux_in{name} 0 vdda inp{name} vdda 0 cal_mux",
            f"cw_inp{name} inp{name} 0 30f",
            f"rinn{name} inn_s inn{name} 8k",
            f"rstrobe{name} strobe_s strobe{name} 1k", f"ren{name} vdda en{name} 1k",
            f"iib{name} vdda ib{name} 10u", f"rib{name} vdda ib{name} 10meg",
            f"xcomp{name} inp{name} inn{name} strobe{name} en{name} cmp{name} ib{name} vdda 0 comp",
            f"cload{name} cmp{name} 0 5f"]


def comparator_supplies(vdd):
    return [f"vdda vdda 0 {vdd}", f"vinn inn_s 0 {MID_LEVEL}",
            f"vstrobe strobe_s 0 pulse(0 {vdd} {PERIOD / 2:.4e} 1n 1n {PERIOD / 2 - 2e-9:.4e} {PERIOD:.4e})"]


def comparators_deck(vdd):
    lines = comparator_supplies(vdd) + [f"vrate rate 0 {search_rate()}"]

    # Each copy's input offset sits on a 1 pF integrator. In the window after each decision the
    # integrator moves down by the next step if the comparator decided high, and up otherwise.
    for copy in range(COMPARATOR_COPIES):
        lines += [f"cd{copy} d{copy} 0 1p", f"rd{copy} d{copy} 0 1e12",
                  f"bd{copy} 0 d{copy} i = 1e-6 * v(rate) * (v(cmp{copy}) > {vdd / 2} ? -1 : 1)",
                  f"binp{copy} inp_s{copy} 0 v = {MID_LEVEL} + v(d{copy})"]
        lines += comparator_copy(copy, f"inp_s{copy}")
    return "\n".join(lines)


def comparators_control():
    saved = " ".join(f"v(cmp{copy}) v(d{copy})" for copy in range(COMPARATOR_COPIES))
    return "\n".join([f"save {saved}", f"tran 1n {ROUNDS * PERIOD:.4e} 0 10n", f"wrdata comparators.txt {saved}"])


def noise_deck(vdd):
    return "\n".join(comparator_supplies(vdd) + [f"vinp inp_s 0 dc {MID_LEVEL} ac 1"]
                     + comparator_copy("", "inp_s"))


def noise_control():
    # Noise below 1 kHz is static over a calibration and counts as offset, so the preamp's output
    # noise is integrated from 1 kHz and divided by its dc gain. KLU is left out because it breaks .noise.
    return "\n".join(["op",
                      "noise v(xcomp.pap, xcomp.pan) vinp dec 20 1k 10g",
                      "let preamp_noise = onoise_total", "set preamp_noise = $&preamp_noise", "destroy",
                      f"dc vinp {MID_LEVEL - 1e-4} {MID_LEVEL + 1e-4} 2e-4",
                      "let gain = (v(xcomp.pap)[1] - v(xcomp.pap)[0] - v(xcomp.pan)[1] + v(xcomp.pan)[0]) / 2e-4",
                      "let noise = $preamp_noise / gain",
                      "echo PREAMP $&gain $&noise"])


def comparators(work, env, figures, notes):
    vdd = env["vdd"]
    run_ngspice(work, "comparators", "* dobbin-taps mismatch: comparators behind their muxes",
                comparators_deck(vdd), comparators_control(), env, SEARCH)
    names = [name for copy in range(COMPARATOR_COPIES) for name in (f"v(cmp{copy})", f"v(d{copy})")]
    times, columns = read_table(work / "comparators.txt", names)
    if times[-1] < ROUNDS * PERIOD * 0.999:
        raise SystemExit(f"the comparator transient ends at {times[-1] * 1e9:.1f} ns")

    def at(column, time):
        return column[bisect.bisect_right(times, time) - 1]

    # Decisions are read before each update window, probe levels before each strobe. The search is
    # replayed here from the decisions and must agree with the integrators.
    thresholds, drift = [], 0.0
    for copy in range(COMPARATOR_COPIES):
        output, offset = columns[2 * copy], columns[2 * copy + 1]
        estimate, decisions = 0.0, []
        for round_index in range(ROUNDS):
            start = round_index * PERIOD
            probe = at(offset, start + PERIOD / 2 - 10e-9)
            drift = max(drift, abs(probe - estimate))
            level = at(output, start + WINDOW_START - 10e-9)
            if 0.1 * vdd < level < 0.9 * vdd:
                raise SystemExit(f"comparator copy {copy} is undecided in round {round_index} ({level:.3f} V)")
            decisions.append(level > vdd / 2)
            step = SEARCH_SPAN / 2 ** (round_index + 1)
            estimate += -step if decisions[-1] else step
        drift = max(drift, abs(offset[-1] - estimate))
        if all(decisions) or not any(decisions):
            raise SystemExit(f"comparator copy {copy} has its threshold outside +-{SEARCH_SPAN * 1e3:g} mV")
        thresholds.append(estimate * 1e3)
    if drift > 1e-6:
        raise SystemExit(f"the search integrators are off their steps by up to {drift * 1e6:.2f} uV")

    figures["comp_offset_sigma_mv"] = stdev(thresholds)
    figures["comp_offset_mean_mv"] = mean(thresholds)
    notes.append(f"comparator threshold mean {mean(thresholds):+.4f} mV, resolution "
                 f"{2 * SEARCH_SPAN / 2 ** ROUNDS * 1e6:.1f} uV, integrators within {drift * 1e6:.3f} uV")

    log = run_ngspice(work, "noise", "* dobbin-taps mismatch: preamp noise of one comparator",
                      noise_deck(vdd), noise_control(), env)
    preamp = re.findall(r"^PREAMP (\S+) (\S+)$", log, re.M)
    if len(preamp) != 1:
        raise SystemExit("noise.log holds no single PREAMP line")
    try:
        gain, noise = (float(value) for value in preamp[0])
    except ValueError:
        raise SystemExit(f"unparsable PREAMP line {preamp[0]}") from None
    figures["comp_noise_mv"] = abs(noise) * 1e3
    notes.append(f"preamp gain {gain:.2f}, noise of the preamp and its sources from 1 kHz")


def measure(work: Path, notes=None, copies=None) -> dict:
    """Runs every block's copies in work and returns the figures. Comment lines are added to notes, and
    each buffer copy's offset and output resistance by level to copies["buffers"]."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    env = environment()
    notes = [] if notes is None else notes
    figures = {}
    strings(work, env, figures, notes)
    buffers(work, env, figures, notes, copies)
    comparators(work, env, figures, notes)
    figures["zero_sigmas"] = sum(1 for name, value in figures.items()
                                 if "sigma" in name and (value == 0 or not math.isfinite(value)))
    return figures


def report(work, copies=None):
    """Measures the sigmas in work, prints them with the notes, and fails when any is zero or not
    finite, which is what the kit's nominal sections give."""
    notes = []
    figures = measure(work, notes, copies)
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if name != "zero_sigmas" else f"{name} = {value}")
    if figures["zero_sigmas"]:
        raise SystemExit(f"{figures['zero_sigmas']} sigmas are zero or not finite: the mismatch models were not loaded")
    return figures


def main():
    report(Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    main()
