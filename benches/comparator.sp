* comparator comp, noise, preamp gain, decision time and supply current
.option method=gear reltol=1e-4

* supplies, comp on its own source for the current figures
vdda cmp_vdda 0 {vdd}
vaux aux_vdda 0 {vdd}
vlogic logic_vddd 0 {vddd}

* bias current from the bias block
iib aux_vdda ib 10u
rib aux_vdda ib 10meg

* tap T16 through the rppd string
vinn inn_src 0 0.95
rinn inn_src inn 8k noisy=0

* buffer output through the mux, d = -5, +0.1, +5, -0.1 mV before the strobes at 1, 2, 3, 4 us
vinp inp_src 0 dc 0.95 ac 1 pwl(0 0.95 0.3u 0.95 0.301u 0.945 1.3u 0.945 1.301u 0.9501 2.3u 0.9501 2.301u 0.955 3.3u 0.955 3.301u 0.9499)
rinp inp_src inp 5k noisy=0

* strobe every 1 us for 100 ns, enable drops at 4.6 us while the strobe keeps running
vstrobe strobe_src 0 pulse(0 {vdd} 1u 1n 1n 99n 1u)
rstrobe strobe_src strobe 1k
ven en_src 0 pwl(0 {vdd} 4.6u {vdd} 4.601u 0)
ren en_src en 1k

x1 inp inn strobe en out ib cmp_vdda 0 comp

* die temperature for kT, read back at the operating point
btemp die_temp 0 v=temper

* next stage
xload out load_y load_yb logic_vddd aux_vdda 0 lsdn

* Replicas of the latch input pair for their gm. Device currents of the extracted cell
* cannot be probed, so each replica sees the cell's own gate, drain and source voltages.
bxn rep_xn 0 v=v(x1.xn)
bxp rep_xp 0 v=v(x1.xp)
bpap rep_pap 0 v=v(x1.pap)
bpan rep_pan 0 v=v(x1.pan)
btail rep_tail 0 v=v(x1.latch_tail)
xrep1 rep_xn rep_pap rep_tail 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xrep2 rep_xp rep_pan rep_tail 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1

.control

* supply current and noise at the balanced point
* Noise below 1 kHz is static over a whole calibration and counts as offset, so the
* preamp output noise is integrated from 1 kHz and divided by the dc gain.
op
let idd_on = -i(vdda)*1e6
set idd_on_ua = $&idd_on
let four_kt = 4*1.380649e-23*(v(die_temp) + 273.15)
set four_kt = $&four_kt
noise v(x1.pap, x1.pan) vinp dec 20 1k 10g
let own_noise = onoise_total
set own_noise = $&own_noise

* same again with the source resistances noisy
alter rinp noisy=1
alter rinn noisy=1
noise v(x1.pap, x1.pan) vinp dec 20 1k 10g
let with_source = onoise_total
set with_source = $&with_source
alter rinp noisy=0
alter rinn noisy=0

* preamp gain from a 0.2 mV dc step
dc vinp 0.9499 0.9501 0.0002
let vout = v(x1.pap) - v(x1.pan)
let gain = (vout[1] - vout[0])/0.0002
set preamp_gain = $&gain
let preamp_noise = $own_noise/gain
let source_noise = $with_source/gain
set preamp_noise = $&preamp_noise
set source_noise = $&source_noise

* decisions
save inp inn strobe en out cmp_vdda i(vdda) x1.outn x1.outp @n.xrep1.nsg13_hv_nmos[gm] @n.xrep2.nsg13_hv_nmos[gm]
tran 0.1n 5.6u
let half = v(cmp_vdda)[0]/2
meas tran t_rise trig v(strobe) val=$&half td=1.5u rise=1 targ v(out) val=$&half td=1.5u rise=1
meas tran t_fall trig v(strobe) val=$&half td=3.5u rise=1 targ v(out) val=$&half td=3.5u fall=1
let decision = max(t_rise, t_fall)*1e9
meas tran out_1 find v(out) at=1.5u
meas tran out_2 find v(out) at=2.5u
meas tran out_3 find v(out) at=3.5u
meas tran out_4 find v(out) at=4.5u
meas tran out_5 find v(out) at=5.5u
let decision_ok = (out_1 lt 0.1*half) & (out_2 gt 1.8*half) & (out_3 gt 1.8*half) & (out_4 lt 0.1*half) & (out_5 lt 0.1*half)

* A wrong decision in either polarity fails the row through a time far beyond its limit.
if decision_ok = 0
  let decision = 1e4
end

* disabled, strobe high and strobe low
meas tran i_off_high find i(vdda) at=5.05u
meas tran i_off_low find i(vdda) at=5.5u
let idd_off = max(abs(i_off_high), abs(i_off_low))*1e6

* latch noise, 4kT/(integral of gm) of the input pair from the strobe edge until outn or outp
* has fallen by about a PMOS threshold (20% of VDDA), referred through the preamp gain
let latch_gm = (@n.xrep1.nsg13_hv_nmos[gm] + @n.xrep2.nsg13_hv_nmos[gm])/2
let gm_time = integ(latch_gm)
let lower_out = (v(x1.outn) + v(x1.outp) - abs(v(x1.outn) - v(x1.outp)))/2
meas tran t_start when v(strobe)=$&half td=1.5u rise=1
let regen_level = 1.6*half
meas tran t_stop when lower_out=$&regen_level td=1.5u fall=1
meas tran gm_start find gm_time at=t_start
meas tran gm_stop find gm_time at=t_stop
let latch_noise = sqrt($four_kt/(gm_stop - gm_start))/$preamp_gain
let total = sqrt($preamp_noise^2 + latch_noise^2)*1e3
let with_source = sqrt($source_noise^2 + latch_noise^2)*1e3
let latch_uv = latch_noise*1e6

echo "noise_mv = $&total"
echo "noise_source_mv = $&with_source"
echo "latch_noise_uv = $&latch_uv"
echo "preamp_gain = $preamp_gain"
echo "decision_ns = $&decision"
echo "decision_ok = $&decision_ok"
echo "idd_on_ua = $idd_on_ua"
echo "idd_off_ua = $&idd_off"
.endc
.end
