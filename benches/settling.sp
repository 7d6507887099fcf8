* dobbin-taps settling into 50 pF || 10 kOhm: wake from EN, full-scale, mid-tap and carry steps, a power-down cycle
.include $ROOT/spice/cal_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/dac_trimmed.spice
.include $ROOT/spice/dobbin_dac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh vrefh_s 0 1.7
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.2
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* EN: high for the operating point at code 0, low from 0.1 us so VOUT decays to 0 V through the load,
* rises at 3 us; low again from 27 us to 29 us
ven en_s 0 pwl(0 {vddd} 0.1u {vddd} 0.101u 0 3u 0 3.001u {vddd} 27u {vddd} 27.001u 0 29u 0 29.001u {vddd})
ren en_s en 1k

* codes: 0 for the operating point, 1023 from 2 us while EN is low (the wake), 0 at 15 us (fall), 1023
* at 19 us (rise), 528 from 23 us (mid, then the power-down cycle and the wake at 528), 495 at 41 us
* (carry). 495 is the complement of 528, so the two mid-scale finals hold every code bit at both levels,
* and the carry switches all ten code shifters at once. The 33 LSB step settles in under 0.5 us at every
* corner, well inside its 1.5 us.
vfull full_s 0 pwl(0 0 2u 0 2.001u {vddd} 15u {vddd} 15.001u 0 19u 0 19.001u {vddd} 23u {vddd} 23.001u 0
+ 41u 0 41.001u {vddd})
vpart part_s 0 pwl(0 0 2u 0 2.001u {vddd} 15u {vddd} 15.001u 0 19u 0 19.001u {vddd} 41u {vddd} 41.001u 0)
rc9 part_s code9 1k
rc8 full_s code8 1k
rc7 full_s code7 1k
rc6 full_s code6 1k
rc5 full_s code5 1k
rc4 part_s code4 1k
rc3 full_s code3 1k
rc2 full_s code2 1k
rc1 full_s code1 1k
rc0 full_s code0 1k

* calibration idle, trims at mid-code: the same words before and after the power-down cycle
vhigh hi_s 0 {vddd}
rhi hi_s hi 1k
rlo lo 0 1k
rstb strobe 0 1k

xdut vrefh vrefl ibias vout code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 en lo lo strobe
+ hi lo lo lo lo lo hi lo lo lo lo lo
+ cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
rload vout 0 10k
ccmp cmp 0 5f

.control
* steps of at most 10 ns and the simulator's own points: a print step alone caps every step at it
* (10.4 CPU-minutes at tt against 3.6), and interpolated output with longer steps wrote rows that did
* not follow the run. settle_time takes the first point inside the band, at most a step late.
tran 2n 42.5u 0 10n
* the pin voltages beside VOUT, since each reference comes through 10 Ohm (0.47 mV at 47 uA)
set wr_singlescale
wrdata settle.txt v(vout) v(vrefh) v(vrefl)
.endc
.end
