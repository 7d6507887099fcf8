* dobbin-taps supply current at mid-scale, load current excluded
.include ../spice/cal_core.spice
.include ../spice/dac_core.spice
.include ../spice/dac_trimmed.spice
.include ../spice/dobbin_dac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh vrefh_s 0 1.7
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.2
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* code 512, EN high, calibration idle, trims at mid-code
vhigh hi_s 0 {vddd}
rhi hi_s hi 1k
rlo lo 0 1k
rstb strobe 0 1k

xdut vrefh vrefl ibias vout hi lo lo lo lo lo lo lo lo lo hi lo lo strobe
+ hi lo lo lo lo lo hi lo lo lo lo lo
+ cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
rload vout 0 10k
ccmp cmp 0 5f

.control
tran 20n 20u
meas tran idda avg i(vdda) from=15u to=20u
meas tran iddd avg i(vddd) from=15u to=20u
meas tran vout_avg avg v(vout) from=15u to=20u
let idd = (-idda - iddd - vout_avg / 10k) * 1e6
echo "idd_ua = $&idd"
echo "vout_mid_v = $&vout_avg"
.endc
.end
