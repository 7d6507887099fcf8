* dobbin-taps power-down: pin currents with EN low
.include ../spice/cal_core.spice
.include ../spice/dac_core.spice
.include ../spice/dac_trimmed.spice
.include ../spice/dobbin_dac.spice

* VDDA pin on its own source; the bias current comes from another supply, so it never counts here
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsystem system 0 {vdd}
vrefh vrefh_s 0 1.7
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.2
rrefl vrefl_s vrefl 10

* bias source left on for 6 us after EN falls, then turned off as the integration rule asks
ibias system ibias pwl(0 10u 8u 10u 8.1u 0)
rbias system ibias 10meg

* EN falls at 2 us
ven en_s 0 pwl(0 {vddd} 2u {vddd} 2.01u 0)
ren en_s en 1k

* code 528, calibration idle, trims at mid-code
vhigh hi_s 0 {vddd}
rhi hi_s hi 1k
rlo lo 0 1k
rstb strobe 0 1k

* VOUT held through the rated load's resistance, at 0.2 V and from 24 us at 1.7 V
vhold hold 0 pwl(0 0.2 24u 0.2 24.1u 1.7)
rhold hold vout 10k

xdut vrefh vrefl ibias vout hi lo lo lo lo hi lo lo lo lo en lo lo strobe
+ hi lo lo lo lo lo hi lo lo lo lo lo
+ cmp vdda vddd 0 dobbin_dac
cload vout 0 50p
ccmp cmp 0 5f

.control
* no interpolated output: with steps of up to 100 ns it wrote rows that did not follow the run
tran 10n 34u 0 100n

* pin currents as magnitudes, each taken as its worst over a window long after its last edge
let idda = abs(i(vdda)) * 1e6
let irefh = abs(i(vrefh)) * 1e6
let ivout = abs(i(vhold)) * 1e6
meas tran idda_on avg idda from=1u to=2u
meas tran idda_ua max idda from=20u to=24u
meas tran idda_late_ua max idda from=30u to=34u
meas tran irefh_ua max irefh from=20u to=24u
meas tran vout_low_ua max ivout from=20u to=24u
meas tran vout_high_ua max ivout from=30u to=34u
meas tran ibias_max_v max v(ibias) from=6u to=8u
meas tran ibias_min_v min v(ibias) from=6u to=8u
meas tran vout_on avg v(vout) from=1.5u to=2u
* EN high: the power-down switch's resistance from the drop between T0 and the VREFL pin net over the
* string's current
let vswitch = v(xdut.xtrimmed.xcore.t0) - v(vrefl)
meas tran vswitch_on avg vswitch from=1.5u to=2u
meas tran irefh_on avg irefh from=1.5u to=2u
let switch_ohm = vswitch_on / (irefh_on * 1e-6)

echo "# EN high: VDDA pin $&idda_on uA, VOUT $&vout_on V against the hold's 0.2 V"
echo "# VDDA pin with VOUT at 1.7 V: $&idda_late_ua uA"
let idda_pd = max(idda_ua, idda_late_ua)
echo "# EN high: string current $&irefh_on uA"
echo "switch_ohm = $&switch_ohm"
echo "idda_pd_ua = $&idda_pd"
echo "ibias_max_v = $&ibias_max_v"
echo "ibias_min_v = $&ibias_min_v"
echo "irefh_pd_ua = $&irefh_ua"
echo "vout_low_pd_ua = $&vout_low_ua"
echo "vout_high_pd_ua = $&vout_high_ua"
wrdata power_down.txt v(vout) v(ibias) i(vdda)
.endc
.end
