* dobbin-taps loop gain of each buffer in place, by series voltage injection at its inverting input
.include $ROOT/spice/cal_core.spice
.include $ROOT/spice/dac_core.spice

vdda vdda 0 {vdd}
vrefh vrefh_s 0 1.7
rrefh vrefh_s vrefh 10
vrefl vrefl_s 0 0.2
rrefl vrefl_s vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* code bits at VDDA level from one swept value, each through 1 kOhm
vcode vcode 0 0
.param hv = {vdd}
bc0 c0_s 0 v = hv * (floor((v(vcode) + 0.5) / 32) - 2 * floor((v(vcode) + 0.5) / 64))
bc1 c1_s 0 v = hv * (floor((v(vcode) + 0.5) / 64) - 2 * floor((v(vcode) + 0.5) / 128))
bc2 c2_s 0 v = hv * (floor((v(vcode) + 0.5) / 128) - 2 * floor((v(vcode) + 0.5) / 256))
bc3 c3_s 0 v = hv * (floor((v(vcode) + 0.5) / 256) - 2 * floor((v(vcode) + 0.5) / 512))
bc4 c4_s 0 v = hv * (floor((v(vcode) + 0.5) / 512) - 2 * floor((v(vcode) + 0.5) / 1024))
bf0 f0_s 0 v = hv * (floor((v(vcode) + 0.5) / 1) - 2 * floor((v(vcode) + 0.5) / 2))
bf1 f1_s 0 v = hv * (floor((v(vcode) + 0.5) / 2) - 2 * floor((v(vcode) + 0.5) / 4))
bf2 f2_s 0 v = hv * (floor((v(vcode) + 0.5) / 4) - 2 * floor((v(vcode) + 0.5) / 8))
bf3 f3_s 0 v = hv * (floor((v(vcode) + 0.5) / 8) - 2 * floor((v(vcode) + 0.5) / 16))
bf4 f4_s 0 v = hv * (floor((v(vcode) + 0.5) / 16) - 2 * floor((v(vcode) + 0.5) / 32))
bcb0 cb0_s 0 v = hv - v(c0_s)
bcb1 cb1_s 0 v = hv - v(c1_s)
bcb2 cb2_s 0 v = hv - v(c2_s)
bcb3 cb3_s 0 v = hv - v(c3_s)
bcb4 cb4_s 0 v = hv - v(c4_s)
bfn0 fn0_s 0 v = hv - v(f0_s)
bfn1 fn1_s 0 v = hv - v(f1_s)
bfn2 fn2_s 0 v = hv - v(f2_s)
bfn3 fn3_s 0 v = hv - v(f3_s)
bfn4 fn4_s 0 v = hv - v(f4_s)
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rcb0 cb0_s cb0 1k
rcb1 cb1_s cb1 1k
rcb2 cb2_s cb2 1k
rcb3 cb3_s cb3 1k
rcb4 cb4_s cb4 1k
rf0 f0_s f0 1k
rf1 f1_s f1 1k
rf2 f2_s f2 1k
rf3 f3_s f3 1k
rf4 f4_s f4 1k
rfn0 fn0_s fn0 1k
rfn1 fn1_s fn1 1k
rfn2 fn2_s fn2 1k
rfn3 fn3_s fn3 1k
rfn4 fn4_s fn4 1k

* calibration controls and trims at mid-code
vcalon calon 0 0
bcal cal_s 0 v = hv * v(calon)
bcalb calb_s 0 v = hv - v(cal_s)
rcal cal_s cal 1k
rcalb calb_s calb 1k
vsel sel_s 0 0
bselb selb_s 0 v = hv - v(sel_s)
rsel sel_s sel 1k
rselb selb_s selb 1k
vhigh hi_s 0 {vdd}
rhi hi_s hi 1k
rlo lo 0 1k

* injection at each inverting input; ac 0 keeps a loop closed
vinja fba fa dc 0 ac 0
vinjb fbb fb dc 0 ac 0
vinjo fbo vout dc 0 ac 0

xcore vrefh vrefl ibias c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ hi lo lo lo lo lo lo hi hi hi hi hi
+ hi lo lo lo lo lo lo hi hi hi hi hi
+ hi lo cal calb sel selb lo cmp fa fba fb fbb vout fbo vdda 0 dac_core
cload vout 0 50p
rload vout 0 10k

.control
let pm_a = 360
let pm_b = 360
let pm_o = 360
let pm = 0
let worst_code = 0

* obuf at code 0 (lowest output current), 16 (both) and 528 (mid fine tap)
alter vinjo acmag = 1
foreach code 0 16 528
  alter vcode dc = $code
  ac dec 20 10 1g
  let loop = -v(vout) / v(fbo)
  let loopmag = mag(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac fc when loopmag = 1 fall = 1
  meas ac phase find loopph at = fc
  let pm = 180 + phase
  echo "# obuf code $code crossover $&fc Hz margin $&pm deg"
  if pm lt pm_o
    let pm_o = pm
    let worst_code = $code
  end
  destroy
end

* loop gain at the code of least margin for the datasheet's plot
echo "# obuf loop plot at code $&worst_code"
alter vcode dc = $&worst_code
ac dec 20 10 1g
let loop = -v(vout) / v(fbo)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
wrdata loop_obuf.txt loop_db loop_deg
destroy
alter vinjo acmag = 0

* interpolation buffers at both ends, at T16 through the tree, buffer A on T22 (code 672), where
* ibuf_range finds the largest source resistance, and on the calibration switch; code -1 stands for
* calibration mode
foreach code 0 512 672 1023 -1
  if $code lt 0
    alter vcalon dc = 1
    alter vcode dc = 0
  else
    alter vcalon dc = 0
    alter vcode dc = $code
  end
  alter vinja acmag = 1
  ac dec 20 10 1g
  let loop = -v(fa) / v(fba)
  let loopmag = mag(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac fc when loopmag = 1 fall = 1
  meas ac phase find loopph at = fc
  let pm = 180 + phase
  echo "# buffer A at $code crossover $&fc Hz margin $&pm deg"
  if pm lt pm_a
    let pm_a = pm
  end
  destroy
  alter vinja acmag = 0
  alter vinjb acmag = 1
  ac dec 20 10 1g
  let loop = -v(fb) / v(fbb)
  let loopmag = mag(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac fc when loopmag = 1 fall = 1
  meas ac phase find loopph at = fc
  let pm = 180 + phase
  echo "# buffer B at $code crossover $&fc Hz margin $&pm deg"
  if pm lt pm_b
    let pm_b = pm
  end
  destroy
  alter vinjb acmag = 0
end

echo "pm_output_deg = $&pm_o"
echo "pm_buffer_a_deg = $&pm_a"
echo "pm_buffer_b_deg = $&pm_b"
.endc
.end
