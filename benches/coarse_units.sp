* dobbin-taps coarse string alone: unit mismatch and tap INL of one sample
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10

* roots on taps 0 and 1 as the trees leave them at code 0, calibration switches open
rlo lo 0 1k
vhigh hi_s 0 {vdd}
rhi hi_s hi 1k
x1 vrefh vrefl
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t0 t1 lo hi vdda tap_a tap_b tap_mid tap_midh vdda 0 coarse_string

.control
op
let taps = vector(33)
let taps[0] = v(t0)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let taps[$k] = v(t$k)
end
let taps[16] = v(tap_mid)
let taps[32] = v(vrefh)

* unit drops against their mean, and each tap against the endpoint line
let drops = taps[1,32] - taps[0,31]
let unit = mean(drops)
let spread = sqrt(mean((drops / unit - 1) ^ 2)) * 100
let lsb = (taps[32] - taps[0]) / 1024
let worst = 0
let k = 1
while k lt 32
  let error = abs(taps[k] - taps[0] - 32 * k * lsb) / lsb
  if error gt worst
    let worst = error
  end
  let k = k + 1
end
let mid_error = (taps[16] - taps[0] - 512 * lsb) / lsb
echo "unit_sigma_pct = $&spread"
echo "tap_inl_lsb = $&worst"
echo "t16_inl_lsb = $&mid_error"
.endc
.end
