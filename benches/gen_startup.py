#!/usr/bin/env python3
"""Types out the two start-up decks, startup.sp and startup_late.sp (generated files, rerun to renew)."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
PROBES = [0, 31, 32, 511, 512, 528, 992, 1023]
PROBE_US = 2.0
EDGE_NS = 2

CASES = {
    # a microcontroller's sequence: references up last, reset released with EN low once every input is
    # settled, so the calibration request waits; EN rises 1 us later and the run starts after the wake
    # (67 clocks, 13.4 us) and takes 208 clocks (41.6 us)
    "startup": dict(title="whole macro from power-up, EN raised after reset, calibration by dac_cal through d_cosim",
                    vdda_us=0.5, ref_us=2.0, reset_us=5.0, en_us=6.0, probe_us=61.5),
    # EN high from the start and VDDA up 20 us after reset: the first range check, after the wake, must
    # fail, and the retry 128 clocks later passes
    "startup_late": dict(title="VDDA rising 20 us after reset, calibration retried by dac_cal",
                         vdda_us=25.0, ref_us=26.0, reset_us=5.0, en_us=None, probe_us=91.5),
}


def ramp(name, node, start_us, rise_us, level):
    return (f"v{name} {node} 0 pwl(0 0 {start_us}u 0 {start_us + rise_us}u {{{level}}})")


def code_sources(probe_us):
    lines = []
    for bit in range(10):
        points = ["0 0"]
        level = 0
        for index, code in enumerate(PROBES):
            new = (code >> bit) & 1
            if new != level:
                start = probe_us + index * PROBE_US
                points.append(f"{start}u {level}")
                points.append(f"{start + EDGE_NS / 1000:.3f}u {new}")
                level = new
        scaled = " ".join(f"{t} {{vddd}}" if v == "1" else f"{t} 0" for t, v in (p.split() for p in points))
        lines.append(f"vcode{bit} code{bit}_s 0 pwl({scaled})")
        lines.append(f"rcode{bit} code{bit}_s code{bit} 1k")
    return "\n".join(lines)


def measures(probe_us, en_us):
    lines = []
    if en_us is not None:
        # the request made by reset waits with CAL_BUSY high and CAL_FAIL low until EN rises
        lines.append(f"meas tran busy_waiting find v(busy) at = {en_us - 0.2:.1f}u")
        lines.append(f"meas tran fail_waiting find v(fail) at = {en_us - 0.2:.1f}u")
        # and its first strobe comes a whole wake after EN rises, not soon after reset; 0.5 V lies
        # between the logic thresholds at every VDDD
        lines.append("meas tran strobe_first when v(strobe) = 0.5 rise = 1")
        # VDDA current and VOUT while the run strobes, from the end of the wake to just before
        # CAL_BUSY falls; the load's share comes off so the figure compares with the supply row
        lines.append(f"meas tran idda_cal avg i(vdda) from = {en_us + 15:.1f}u to = {en_us + 53:.1f}u")
        lines.append(f"meas tran vout_cal avg v(vout) from = {en_us + 15:.1f}u to = {en_us + 53:.1f}u")
        lines.append(f"meas tran vout_cal_min min v(vout) from = {en_us + 15:.1f}u to = {en_us + 53:.1f}u")
        lines.append(f"meas tran vout_cal_max max v(vout) from = {en_us + 15:.1f}u to = {en_us + 53:.1f}u")
    for index, code in enumerate(PROBES):
        at = probe_us + (index + 1) * PROBE_US - 0.2
        lines.append(f"meas tran probe{index} find v(vout) at = {at:.1f}u")
    end = probe_us + len(PROBES) * PROBE_US
    lines.append(f"meas tran busy_end find v(busy) at = {end - 0.2:.1f}u")
    lines.append(f"meas tran fail_end find v(fail) at = {end - 0.2:.1f}u")
    lines.append(f"meas tran fail_peak max v(fail) from = 0 to = {end:.1f}u")
    for side in "ab":
        for bit in range(6):
            lines.append(f"meas tran t{side}{bit} find v(trim_{side}{bit}) at = {end - 0.2:.1f}u")
    last = len(PROBES) - 1
    lines.append(f"let lsb = (probe{last} - probe0) / {PROBES[-1]}")
    lines.append("let worst = 0")
    for index, code in enumerate(PROBES):
        lines.append(f"let error = abs(probe{index} - probe0 - {code} * lsb) / lsb")
        lines.append(f"echo \"# code {code}: $&probe{index} V, $&error LSB off the endpoint line\"")
        lines.append("if error gt worst")
        lines.append("let worst = error")
        lines.append("end")
    for side in "ab":
        terms = " + ".join(f"{2 ** bit} * (t{side}{bit} gt vddd_half)" for bit in range(6))
        lines.append(f"let trim_{side} = {terms}")
    lines.append("let busy_left = busy_end gt vddd_half")
    lines.append("let fail_left = fail_end gt vddd_half")
    lines.append("let fail_seen = fail_peak gt vddd_half")
    lines.append("echo \"code_error_lsb = $&worst\"")
    lines.append("echo \"lsb_mv = $&lsb\"")
    names = ["trim_a", "trim_b", "busy_left", "fail_left", "fail_seen"]
    if en_us is not None:
        lines.append("let pending = (busy_waiting gt vddd_half) * (fail_waiting lt vddd_half)")
        lines.append(f"let strobe_after_en_us = strobe_first * 1e6 - {en_us}")
        lines.append("let idda_cal_ua = (-idda_cal - vout_cal / 10k) * 1e6")
        lines.append("echo \"# VOUT while calibrating: $&vout_cal_min V to $&vout_cal_max V\"")
        names += ["pending", "strobe_after_en_us", "idda_cal_ua", "vout_cal"]
    for name in names:
        lines.append(f"echo \"{name} = $&{name}\"")
    return "\n".join(lines), end


def enable(en_us):
    if en_us is None:
        return "* EN high with VDDD\nren vddd en 1k"
    return (f"* EN from the microcontroller, low until after reset\n"
            f"ven en_s 0 pwl(0 0 {en_us}u 0 {en_us + 0.002:.3f}u {{vddd}})\nren en_s en 1k")


def deck(name, title, vdda_us, ref_us, reset_us, en_us, probe_us):
    measure_lines, end = measures(probe_us, en_us)
    saved = " ".join(f"trim_{side}{bit}" for side in "ab" for bit in range(6))
    return f"""\
* dobbin-taps {title}
.include $ROOT/spice/cal_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/dac_trimmed.spice
.include $ROOT/spice/dobbin_dac.spice
.option interp

* KLU for speed, with 1 TOhm on every node so that it does not stop at the internal nodes of
* PSP devices that are off; trtol at the analog default instead of the 1 that XSPICE forces
.option klu rshunt=1e12 xtrtol=7

* supplies, references and bias
{ramp("ddd", "vddd", 0.1, 1, "vddd")}
{ramp("dda", "vdda", vdda_us, 1, "vdd")}
{ramp("refh", "vrefh_s", ref_us, 1, "1.7")}
{ramp("refl", "vrefl_s", ref_us, 1, "0.2")}
rrefh vrefh_s vrefh 10
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* 5 MHz clock and reset from the microcontroller, through 1 kOhm
vclk clk_s 0 pulse(0 {{vddd}} 100n 2n 2n 98n 200n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 {reset_us}u 0 {reset_us + 0.002:.3f}u {{vddd}})
rrst rst_s rst_n 1k
rstart cal_start 0 1k
{enable(en_us)}

* probe codes once the calibration has ended
{code_sources(probe_us)}

* dac_cal through d_cosim
.model to_logic adc_bridge(in_low = {{0.3 * vddd}} in_high = {{0.7 * vddd}})
.model to_volts dac_bridge(out_low = 0 out_high = {{vddd}} t_rise = 1n t_fall = 1n)
.model fsm d_cosim simulation = "$ROOT/build/cosim/dac_cal_cosim.so"
ain [clk rst_n cal_start en cmp] [d_clk d_rst_n d_start d_en d_cmp] to_logic
afsm [d_clk d_rst_n d_start d_en d_cmp] [d_cal d_sel d_stb d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0
+ d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_busy d_fail] fsm
aout [d_cal d_sel d_stb d_ta5 d_ta4 d_ta3 d_ta2 d_ta1 d_ta0 d_tb5 d_tb4 d_tb3 d_tb2 d_tb1 d_tb0 d_busy d_fail]
+ [cal_o sel_o stb_o ta5_o ta4_o ta3_o ta2_o ta1_o ta0_o tb5_o tb4_o tb3_o tb2_o tb1_o tb0_o busy fail] to_volts
rcal cal_o cal 1k
rsel sel_o sel_b 1k
rstb stb_o strobe 1k
rta5 ta5_o trim_a5 1k
rta4 ta4_o trim_a4 1k
rta3 ta3_o trim_a3 1k
rta2 ta2_o trim_a2 1k
rta1 ta1_o trim_a1 1k
rta0 ta0_o trim_a0 1k
rtb5 tb5_o trim_b5 1k
rtb4 tb4_o trim_b4 1k
rtb3 tb3_o trim_b3 1k
rtb2 tb2_o trim_b2 1k
rtb1 tb1_o trim_b1 1k
rtb0 tb0_o trim_b0 1k

xdut vrefh vrefl ibias vout code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 en
+ cal sel_b strobe trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
rload vout 0 10k

.control
let vddd_half = 0
save vout vddd busy fail strobe i(vdda) {saved}
tran 10n {end:.1f}u 0 50n
let vddd_half = v(vddd)[length(v(vddd)) - 1] / 2
{measure_lines}
.endc
.end
"""


if __name__ == "__main__":
    for name, case in CASES.items():
        (HERE / f"{name}.sp").write_text(deck(name, **case))
