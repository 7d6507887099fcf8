* dobbin-taps full-scale and mid-tap settling into 50 pF || 10 kOhm
.include $ROOT/spice/cal_core.spice
.include $ROOT/spice/dac_core.spice
.include $ROOT/spice/dac_trimmed.spice
.include $ROOT/spice/dobbin_dac.spice
.option interp

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh vrefh_s 0 1.7
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.2
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* codes: 0, 1023 at 2 us, 0 at 6 us, 528 at 10 us
vfull full_s 0 pwl(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0)
vpart part_s 0 pwl(0 0 2u 0 2.001u {vddd} 6u {vddd} 6.001u 0 10u 0 10.001u {vddd})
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

* calibration idle, trims at mid-code
vhigh hi_s 0 {vddd}
rhi hi_s hi 1k
rlo lo 0 1k
rstb strobe 0 1k

xdut vrefh vrefl ibias vout code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 lo lo strobe
+ hi lo lo lo lo lo hi lo lo lo lo lo
+ cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
rload vout 0 10k
ccmp cmp 0 5f

.control
tran 2n 14u
wrdata settle.txt v(vout)
.endc
.end
