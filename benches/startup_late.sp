* dobbin-taps VDDA rising 20 us after reset, calibration retried by dac_cal
.include $ROOT/spice/cal_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/dac_trimmed.spice
.include $ROOT/spice/dobbin_dac.spice
.option interp

* KLU for speed, with 1 TOhm on every node so that it does not stop at the internal nodes of
* PSP devices that are off; trtol at the analog default instead of the 1 that XSPICE forces
.option klu rshunt=1e12 xtrtol=7

* supplies, references and bias
vddd vddd 0 pwl(0 0 0.1u 0 1.1u {vddd})
vdda vdda 0 pwl(0 0 25.0u 0 26.0u {vdd})
vrefh vrefh_s 0 pwl(0 0 26.0u 0 27.0u {1.7})
vrefl vrefl_s 0 pwl(0 0 26.0u 0 27.0u {0.2})
rrefh vrefh_s vrefh 10
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* 5 MHz clock and reset from the microcontroller, through 1 kOhm
vclk clk_s 0 pulse(0 {vddd} 100n 2n 2n 98n 200n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 5.0u 0 5.002u {vddd})
rrst rst_s rst_n 1k
rstart cal_start 0 1k
* EN high with VDDD
ren vddd en 1k

* probe codes once the calibration has ended
vcode0 code0_s 0 pwl(0 0 93.5u 0 93.502u {vddd} 95.5u {vddd} 95.502u 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 105.5u 0 105.502u {vddd})
rcode0 code0_s code0 1k
vcode1 code1_s 0 pwl(0 0 93.5u 0 93.502u {vddd} 95.5u {vddd} 95.502u 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 105.5u 0 105.502u {vddd})
rcode1 code1_s code1 1k
vcode2 code2_s 0 pwl(0 0 93.5u 0 93.502u {vddd} 95.5u {vddd} 95.502u 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 105.5u 0 105.502u {vddd})
rcode2 code2_s code2 1k
vcode3 code3_s 0 pwl(0 0 93.5u 0 93.502u {vddd} 95.5u {vddd} 95.502u 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 105.5u 0 105.502u {vddd})
rcode3 code3_s code3 1k
vcode4 code4_s 0 pwl(0 0 93.5u 0 93.502u {vddd} 95.5u {vddd} 95.502u 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 101.5u 0 101.502u {vddd} 103.5u {vddd} 103.502u 0 105.5u 0 105.502u {vddd})
rcode4 code4_s code4 1k
vcode5 code5_s 0 pwl(0 0 95.5u 0 95.502u {vddd} 99.5u {vddd} 99.502u 0 103.5u 0 103.502u {vddd})
rcode5 code5_s code5 1k
vcode6 code6_s 0 pwl(0 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 103.5u 0 103.502u {vddd})
rcode6 code6_s code6 1k
vcode7 code7_s 0 pwl(0 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 103.5u 0 103.502u {vddd})
rcode7 code7_s code7 1k
vcode8 code8_s 0 pwl(0 0 97.5u 0 97.502u {vddd} 99.5u {vddd} 99.502u 0 103.5u 0 103.502u {vddd})
rcode8 code8_s code8 1k
vcode9 code9_s 0 pwl(0 0 99.5u 0 99.502u {vddd})
rcode9 code9_s code9 1k

* dac_cal through d_cosim
.model to_logic adc_bridge(in_low = {0.3 * vddd} in_high = {0.7 * vddd})
.model to_volts dac_bridge(out_low = 0 out_high = {vddd} t_rise = 1n t_fall = 1n)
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
save vout vddd busy fail strobe i(vdda) trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5
tran 10n 107.5u 0 50n
let vddd_half = v(vddd)[length(v(vddd)) - 1] / 2
meas tran probe0 find v(vout) at = 93.3u
meas tran probe1 find v(vout) at = 95.3u
meas tran probe2 find v(vout) at = 97.3u
meas tran probe3 find v(vout) at = 99.3u
meas tran probe4 find v(vout) at = 101.3u
meas tran probe5 find v(vout) at = 103.3u
meas tran probe6 find v(vout) at = 105.3u
meas tran probe7 find v(vout) at = 107.3u
meas tran busy_end find v(busy) at = 107.3u
meas tran fail_end find v(fail) at = 107.3u
meas tran fail_peak max v(fail) from = 0 to = 107.5u
meas tran ta0 find v(trim_a0) at = 107.3u
meas tran ta1 find v(trim_a1) at = 107.3u
meas tran ta2 find v(trim_a2) at = 107.3u
meas tran ta3 find v(trim_a3) at = 107.3u
meas tran ta4 find v(trim_a4) at = 107.3u
meas tran ta5 find v(trim_a5) at = 107.3u
meas tran tb0 find v(trim_b0) at = 107.3u
meas tran tb1 find v(trim_b1) at = 107.3u
meas tran tb2 find v(trim_b2) at = 107.3u
meas tran tb3 find v(trim_b3) at = 107.3u
meas tran tb4 find v(trim_b4) at = 107.3u
meas tran tb5 find v(trim_b5) at = 107.3u
let lsb = (probe7 - probe0) / 1023
let worst = 0
let error = abs(probe0 - probe0 - 0 * lsb) / lsb
echo "# code 0: $&probe0 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe1 - probe0 - 31 * lsb) / lsb
echo "# code 31: $&probe1 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe2 - probe0 - 32 * lsb) / lsb
echo "# code 32: $&probe2 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe3 - probe0 - 511 * lsb) / lsb
echo "# code 511: $&probe3 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe4 - probe0 - 512 * lsb) / lsb
echo "# code 512: $&probe4 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe5 - probe0 - 528 * lsb) / lsb
echo "# code 528: $&probe5 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe6 - probe0 - 992 * lsb) / lsb
echo "# code 992: $&probe6 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let error = abs(probe7 - probe0 - 1023 * lsb) / lsb
echo "# code 1023: $&probe7 V, $&error LSB off the endpoint line"
if error gt worst
let worst = error
end
let trim_a = 1 * (ta0 gt vddd_half) + 2 * (ta1 gt vddd_half) + 4 * (ta2 gt vddd_half) + 8 * (ta3 gt vddd_half) + 16 * (ta4 gt vddd_half) + 32 * (ta5 gt vddd_half)
let trim_b = 1 * (tb0 gt vddd_half) + 2 * (tb1 gt vddd_half) + 4 * (tb2 gt vddd_half) + 8 * (tb3 gt vddd_half) + 16 * (tb4 gt vddd_half) + 32 * (tb5 gt vddd_half)
let busy_left = busy_end gt vddd_half
let fail_left = fail_end gt vddd_half
let fail_seen = fail_peak gt vddd_half
echo "code_error_lsb = $&worst"
echo "lsb_mv = $&lsb"
echo "trim_a = $&trim_a"
echo "trim_b = $&trim_b"
echo "busy_left = $&busy_left"
echo "fail_left = $&fail_left"
echo "fail_seen = $&fail_seen"
.endc
.end
