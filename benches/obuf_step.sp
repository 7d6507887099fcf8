obuf full-scale step, loop gain and supply current into 50 pF || 10 kOhm
.option method=gear reltol=1e-4

* step through 10 kOhm, follower closed at the pin
vdd_step vdd_step 0 {vdd}
vstep step_src 0 pulse(0.2 1.7 1u 5n 5n 5u 12u)
rstep step_src step_in 10k
ibias_step 0 ib_step 10u
rbias_step ib_step 0 10meg
xstep step_in step_out step_out ib_step vdd_step vdd_step 0 obuf
cload_step step_out 0 50p
rload_step step_out 0 10k

* loop gain by voltage injection between OUT and FB
* FB is a gate, so the series source alone gives the loop gain exactly.
.subckt loop_case vdd_pin out_pin inp
ibias 0 ib 10u
rbias ib 0 10meg
xbuf inp fb out_pin ib vdd_pin vdd_pin 0 obuf
vinj fb out_pin dc 0 ac 1
cload out_pin 0 50p
rload out_pin 0 10k
.ends

* outputs 0.2, 0.95 and 1.7 V, each from an ideal source and from the 0.26 MOhm mid tap
vdd_low vdd_low 0 {vdd}
vin_low in_low 0 0.2
xlow vdd_low out_low in_low loop_case
vdd_low_tap vdd_low_tap 0 {vdd}
vin_low_tap src_low_tap 0 0.2
rsrc_low_tap src_low_tap in_low_tap 260k
xlow_tap vdd_low_tap out_low_tap in_low_tap loop_case

vdd_mid vdd_mid 0 {vdd}
vin_mid in_mid 0 0.95
xmid vdd_mid out_mid in_mid loop_case
vdd_mid_tap vdd_mid_tap 0 {vdd}
vin_mid_tap src_mid_tap 0 0.95
rsrc_mid_tap src_mid_tap in_mid_tap 260k
xmid_tap vdd_mid_tap out_mid_tap in_mid_tap loop_case

vdd_high vdd_high 0 {vdd}
vin_high in_high 0 1.7
xhigh vdd_high out_high in_high loop_case
vdd_high_tap vdd_high_tap 0 {vdd}
vin_high_tap src_high_tap 0 1.7
rsrc_high_tap src_high_tap in_high_tap 260k
xhigh_tap vdd_high_tap out_high_tap in_high_tap loop_case

.control
save step_out vdd_mid#branch
+ out_low xlow.fb out_low_tap xlow_tap.fb out_mid xmid.fb out_mid_tap xmid_tap.fb
+ out_high xhigh.fb out_high_tap xhigh_tap.fb

* supply current at mid-scale without the load current
op
let idd = (-vdd_mid#branch - v(out_mid)/10k)*1e6
echo "idd_ua = $&idd"

* open-loop gain and phase margin of each case
ac dec 40 0.1 1g
foreach case low mid high
  let gain = db(-v(out_{$case})/v(x{$case}.fb))
  meas ac gain_{$case} find gain at=0.1
end
echo "gain_0v2_db = $&gain_low"
echo "gain_0v95_db = $&gain_mid"
echo "gain_1v7_db = $&gain_high"
let pm_worst = 180
foreach case low low_tap mid mid_tap high high_tap
  let loop = -v(out_{$case})/v(x{$case}.fb)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  let phase_{$case} = -180
  meas ac phase_{$case} find loop_deg when loop_db=0 fall=1
  let pm_case = 180 + phase_{$case}
  if pm_case < pm_worst
    let pm_worst = pm_case
  end
  echo "pm_{$case}_deg = $&pm_case"
end
echo "pm_deg = $&pm_worst"

* full-scale step up at 1 us and down at 6.005 us
tran 2n 11u 0 2n
meas tran final_high avg v(step_out) from=5.8u to=6u
meas tran final_low avg v(step_out) from=10.8u to=11u
let error_high = abs(v(step_out) - final_high)
let error_low = abs(v(step_out) - final_low)

* a failed meas keeps the old value, so both start at an obvious 1 s
let enter_high = 1
let enter_low = 1
meas tran enter_high when error_high=0.73m cross=last from=1u to=6u
meas tran enter_low when error_low=0.73m cross=last from=6.005u to=11u
let settle_rise = (enter_high - 1u)*1e6
let settle_fall = (enter_low - 6.005u)*1e6
echo "settle_rise_us = $&settle_rise"
echo "settle_fall_us = $&settle_fall"

* slew between 20 and 80 percent of the step
let rise_time = 1
let fall_time = 1
meas tran rise_time trig v(step_out) val=0.5 rise=1 targ v(step_out) val=1.4 rise=1
meas tran fall_time trig v(step_out) val=1.4 fall=1 targ v(step_out) val=0.5 fall=1
let slew_rise = 0.9/rise_time*1e-6
let slew_fall = 0.9/fall_time*1e-6
echo "slew_rise_vus = $&slew_rise"
echo "slew_fall_vus = $&slew_fall"
.endc
.end
