* ibuf_range: interpolation buffer on the bias block, range, trim, output resistance and loop margin
.option method=gear reltol=1e-4

.param vin=0.95
* far end of the fine string: one segment above vin, except at the top of the range
.param dfar=0.046875
.param code=32
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supply
VDD VDDA 0 {vdd}
VSUP VDDA VBUF 0

* bias block on the coarse string's mid taps, which set the trim step
IBIAS VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
* the string's taps are CT1 to CT31 here, apart from the trim word's T0 to T5 below
XCOARSE VREFH VREFL
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15
+ CT17 CT18 CT19 CT20 CT21 CT22 CT23 CT24 CT25 CT26 CT27 CT28 CT29 CT30 CT31
+ CT0 CT1 0 VDDA VDDA TAP_A TAP_B TAP_MID TAP_MIDH VDDA 0 coarse_string
VREFH REFH 0 1.7
RREFH REFH VREFH 10
VREFL REFL 0 0.2
RREFL REFL VREFL 10
XBIAS IBIAS TAP_MID TAP_MIDH IB_A IB_B IB_O IB_C ITRIM_A ITRIM_B VDDA 0 VDDA EN_COMP VDDA 0 bias

* bias inputs of buffer B, output buffer and comparator
XLB IB_B IB_B 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
XLO IB_O IB_O 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
XLC IB_C IB_C 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
XLT ITRIM_B ITRIM_B 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1

* buffer A behind the largest source resistance of the signal path at this corner, measured below on a
* copy of the string and its trees and set before the margin run; 28k only until then
.param rsource=28k
VIN INS 0 {vin}
RIN INS INP {rsource}
XBUF INP FB OUT T5 T4 T3 T2 T1 T0 TB5 TB4 TB3 TB2 TB1 TB0 IB_A ITRIM_A VBUF 0 ibuf

* FB is tied to OUT through the injection source of the loop gain
VINJ FB OUT dc 0 ac 0
IOUT 0 OUT dc 0 ac 0

* fine string to buffer B one coarse unit higher (lower at 1.7 V, where dfar is negative), comparator and wire
RSTR OUT FAR 900k
LFAR FARS FAR 1e12
CBOOT OUT FAR 1
VFAR FARS 0 {vin+dfar}
CL OUT 0 250f

* copy of the coarse string and its trees on their own references, for the source resistance. One DC
* sweep of an index: its low five bits are the coarse code, and the next two pick a probe of +1 uA or
* -1 uA into the cal switch's far side of A (TAP_A, where the buffer's input sits), then of B. The
* difference of the two probes, over 2 uA, cancels the switches' first-order nonlinearity.
VMREFH MREFH_S 0 1.7
RMREFH MREFH_S MREFH 10
VMREFL MREFL_S 0 0.2
RMREFL MREFL_S MREFL 10
XMSTRING MREFH MREFL
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31
+ MROOT_A MROOT_B 0 VDDA VDDA MTAP_A MTAP_B M16 M16H VDDA 0 coarse_string
XMTREES M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15 M16
+ M17 M18 M19 M20 M21 M22 M23 M24 M25 M26 M27 M28 M29 M30 M31 MREFH
+ MC0 MC1 MC2 MC3 MC4 MCB0 MCB1 MCB2 MCB3 MCB4 MROOT_A MROOT_B VDDA 0 coarse_trees
VMINDEX MINDEX 0 0
BMA 0 MTAP_A I = (v(mindex) < 31.5) ? 1e-6 : ((v(mindex) < 63.5) ? -1e-6 : 0)
BMB 0 MTAP_B I = (v(mindex) < 63.5) ? 0 : ((v(mindex) < 95.5) ? 1e-6 : -1e-6)
BMC0 MC0 0 V = {vdd}*(floor((v(mindex)+0.5)/1)-2*floor((v(mindex)+0.5)/2))
BMC1 MC1 0 V = {vdd}*(floor((v(mindex)+0.5)/2)-2*floor((v(mindex)+0.5)/4))
BMC2 MC2 0 V = {vdd}*(floor((v(mindex)+0.5)/4)-2*floor((v(mindex)+0.5)/8))
BMC3 MC3 0 V = {vdd}*(floor((v(mindex)+0.5)/8)-2*floor((v(mindex)+0.5)/16))
BMC4 MC4 0 V = {vdd}*(floor((v(mindex)+0.5)/16)-2*floor((v(mindex)+0.5)/32))
BMCB0 MCB0 0 V = {vdd}-v(mc0)
BMCB1 MCB1 0 V = {vdd}-v(mc1)
BMCB2 MCB2 0 V = {vdd}-v(mc2)
BMCB3 MCB3 0 V = {vdd}-v(mc3)
BMCB4 MCB4 0 V = {vdd}-v(mc4)

* trim word
VT5 T5S 0 {vdd*b5}
VT4 T4S 0 {vdd*b4}
VT3 T3S 0 {vdd*b3}
VT2 T2S 0 {vdd*b2}
VT1 T1S 0 {vdd*b1}
VT0 T0S 0 {vdd*b0}
VTB5 TB5S 0 {vdd*(1-b5)}
VTB4 TB4S 0 {vdd*(1-b4)}
VTB3 TB3S 0 {vdd*(1-b3)}
VTB2 TB2S 0 {vdd*(1-b2)}
VTB1 TB1S 0 {vdd*(1-b1)}
VTB0 TB0S 0 {vdd*(1-b0)}
RT5 T5S T5 1k
RT4 T4S T4 1k
RT3 T3S T3 1k
RT2 T2S T2 1k
RT1 T1S T1 1k
RT0 T0S T0 1k
RTB5 TB5S TB5 1k
RTB4 TB4S TB4 1k
RTB3 TB3S TB3 1k
RTB2 TB2S TB2 1k
RTB1 TB1S TB1 1k
RTB0 TB0S TB0 1k

.control
* largest source resistance of either buffer over the 32 coarse codes, the string in place
dc vmindex 0 127 1
let ra = abs(v(mtap_a)[0,31] - v(mtap_a)[32,63]) / 2e-6
let rb = abs(v(mtap_b)[64,95] - v(mtap_b)[96,127]) / 2e-6
let rra = abs(v(mroot_a)[0,31] - v(mroot_a)[32,63]) / 2e-6
let rrb = abs(v(mroot_b)[64,95] - v(mroot_b)[96,127]) / 2e-6
let rfeed = vecmax(ra)
let worst = 0
let k = 0
while k lt 32
  if ra[k] ge rfeed
    let worst = k
  end
  if rb[k] gt rfeed
    let rfeed = rb[k]
    let worst = k + 32
  end
  let k = k + 1
end
let feed_kohm = rfeed / 1e3
let root_kohm = vecmax(rra) / 1e3
if vecmax(rrb) gt vecmax(rra)
  let root_kohm = vecmax(rrb) / 1e3
end
echo "# largest source resistance $&feed_kohm kOhm, coarse code $&worst (32 and up: buffer B at code - 32)"
echo "source_kohm = $&feed_kohm"
echo "root_kohm = $&root_kohm"
set rsource = $&rfeed
destroy all

save v(out) v(inp) v(fb) i(vsup)

* supply current and error at mid-scale
op
let idd = i(vsup)*1e6
let err_mid = (v(out)-v(inp))*1e3
set err_mid = $&err_mid
echo "idd_ua = $&idd"

* error at the bottom tap
alterparam vin=0.2
reset
op
let err_low = (v(out)-v(inp))*1e3
let delta = err_low-$err_mid
echo "error_delta_mv = $&delta"

* error at the top tap; the top buffer's neighbour on the fine string sits one segment below it
alterparam vin=1.7
alterparam dfar=-0.046875
reset
op
let err_top = (v(out)-v(inp))*1e3
let delta_top = err_top-$err_mid
echo "error_delta_1v7_mv = $&delta_top"
alterparam dfar=0.046875

* trim end points at mid-scale
alterparam vin=0.95
alterparam code=0
reset
op
let out_low = v(out)
set out_low = $&out_low
alterparam code=63
reset
op
let out_high = v(out)
let step = (out_high-$out_low)/63*1e3
let span = (out_high-$out_low)/2*1e3
echo "trim_step_mv = $&step"
echo "trim_span_mv = $&span"

* the carry from 31 (011111) to 32 (100000), which the search crosses first: positive if monotonic there
alterparam code=31
reset
op
let out_31 = v(out)
set out_31 = $&out_31
alterparam code=32
reset
op
let step_31_32 = (v(out)-$out_31)*1e3
echo "trim_step_31_32_mv = $&step_31_32"

* open-loop gain at the bottom of the range
* The far end of the string follows OUT at AC here, so the figure is the gain of the buffer alone.
alterparam code=32
alterparam vin=0.2
reset
alter vinj acmag=1
ac lin 1 1 1
let gain_low = db(-v(out)/v(fb))
echo "gain_0v2_db = $&gain_low"
alterparam vin=0.25
reset
alter vinj acmag=1
ac lin 1 1 1
let gain_up = db(-v(out)/v(fb))
echo "gain_0v25_db = $&gain_up"

* open-loop gain at the top of the range, far end of the string one segment below
alterparam vin=1.7
alterparam dfar=-0.046875
reset
alter vinj acmag=1
ac lin 1 1 1
let gain_top = db(-v(out)/v(fb))
echo "gain_1v7_db = $&gain_top"
alterparam dfar=0.046875

* closed-loop output resistance
alterparam vin=0.95
reset
alter iout acmag=1
ac lin 1 1 1
let rout = mag(v(out))/1e3
echo "rout_kohm = $&rout"

* phase margin in place behind the largest source resistance, far end of the string held by its source
alterparam rsource = $rsource
reset
alter lfar=1e-9
alter cboot=1e-18
alter vinj acmag=1
ac dec 40 1k 1g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm = 180+phase_ugf
echo "pm_deg = $&pm"
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
