* level shifters lsup and lsdn, delay and static current
.option method=gear reltol=1e-4

* supplies, one pair per shifter
vddd_up up_vddd 0 {vddd}
vdda_up up_vdda 0 {vdd}
vddd_dn dn_vddd 0 {vddd}
vdda_dn dn_vdda 0 {vdd}

* stimulus through 1 kOhm, 1 ns edges
vin_up up_src 0 pulse(0 {vddd} 50n 1n 1n 99n 400n)
rin_up up_src up_a 1k
vin_dn dn_src 0 pulse(0 {vdd} 50n 1n 1n 99n 400n)
rin_dn dn_src dn_a 1k

xup up_a up_y up_yb up_vddd up_vdda 0 lsup
xdn dn_a dn_y dn_yb dn_vddd dn_vdda 0 lsdn

* next-stage loads
cup_y up_y 0 20f
cup_yb up_yb 0 20f
cdn_y dn_y 0 20f
cdn_yb dn_yb 0 20f

.control
save up_a up_y up_yb dn_a dn_y dn_yb up_vdda up_vddd i(vddd_up) i(vdda_up) i(vddd_dn) i(vdda_dn)
tran 0.05n 300n
let vda = v(up_vdda)[0]
let vdd_logic = v(up_vddd)[0]
let half_a = vda/2
let half_d = vdd_logic/2

* lsup edges
meas tran up_y_rise trig v(up_a) val=$&half_d rise=1 targ v(up_y) val=$&half_a rise=1
meas tran up_y_fall trig v(up_a) val=$&half_d fall=1 targ v(up_y) val=$&half_a fall=1
meas tran up_yb_fall trig v(up_a) val=$&half_d rise=1 targ v(up_yb) val=$&half_a fall=1
meas tran up_yb_rise trig v(up_a) val=$&half_d fall=1 targ v(up_yb) val=$&half_a rise=1
let up_worst = max(max(up_y_rise, up_y_fall), max(up_yb_rise, up_yb_fall))
let delay_up = up_worst*1e9

* lsdn edges
meas tran dn_y_rise trig v(dn_a) val=$&half_a rise=1 targ v(dn_y) val=$&half_d rise=1
meas tran dn_y_fall trig v(dn_a) val=$&half_a fall=1 targ v(dn_y) val=$&half_d fall=1
meas tran dn_yb_fall trig v(dn_a) val=$&half_a rise=1 targ v(dn_yb) val=$&half_d fall=1
meas tran dn_yb_rise trig v(dn_a) val=$&half_a fall=1 targ v(dn_yb) val=$&half_d rise=1
let dn_worst = max(max(dn_y_rise, dn_y_fall), max(dn_yb_rise, dn_yb_fall))
let delay_down = dn_worst*1e9

* settled states: low at 45 ns and 295 ns, high at 145 ns
let static = 0
let ok = 1
foreach at 45n 145n 295n
  meas tran i_up_d find i(vddd_up) at=$at
  meas tran i_up_a find i(vdda_up) at=$at
  meas tran i_dn_d find i(vddd_dn) at=$at
  meas tran i_dn_a find i(vdda_dn) at=$at
  let i_up = abs(i_up_d) + abs(i_up_a)
  let i_dn = abs(i_dn_d) + abs(i_dn_a)
  let static = max(static, max(i_up, i_dn))
  meas tran y_up find v(up_y) at=$at
  meas tran yb_up find v(up_yb) at=$at
  meas tran y_dn find v(dn_y) at=$at
  meas tran yb_dn find v(dn_yb) at=$at
  meas tran a_now find v(up_a) at=$at
  if a_now gt half_d
    let good = (y_up gt 0.9*vda) & (yb_up lt 0.1*vda) & (y_dn gt 0.9*vdd_logic) & (yb_dn lt 0.1*vdd_logic)
  else
    let good = (y_up lt 0.1*vda) & (yb_up gt 0.9*vda) & (y_dn lt 0.1*vdd_logic) & (yb_dn gt 0.9*vdd_logic)
  end
  let ok = ok & good
end
let static_ua = static*1e6

echo "delay_up_ns = $&delay_up"
echo "delay_down_ns = $&delay_down"
echo "static_ua = $&static_ua"
echo "ok = $&ok"
.endc
.end
