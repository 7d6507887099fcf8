* model blocks: each block of the core on its own bench sources, for the real-number model's parameters
* The script puts the kit header and the cells ahead of this file and fills in {vdd}.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefh refh 0 1.7
rrefh refh vrefh 10
vrefl refl 0 0.2
rrefl refl vrefl 10
ibias vdda ibias 10u
rbias vdda ibias 10meg

* coarse string, segment from vcode, cal from vcal
vcode vcode 0 0
bc0 c0_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / 1) - 2 * floor((v(vcode) + 0.5) / 2))
bc1 c1_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / 2) - 2 * floor((v(vcode) + 0.5) / 4))
bc2 c2_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / 4) - 2 * floor((v(vcode) + 0.5) / 8))
bc3 c3_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / 8) - 2 * floor((v(vcode) + 0.5) / 16))
bc4 c4_s 0 v = {vdd} * (floor((v(vcode) + 0.5) / 16) - 2 * floor((v(vcode) + 0.5) / 32))
bcb0 cb0_s 0 v = {vdd} - v(c0_s)
bcb1 cb1_s 0 v = {vdd} - v(c1_s)
bcb2 cb2_s 0 v = {vdd} - v(c2_s)
bcb3 cb3_s 0 v = {vdd} - v(c3_s)
bcb4 cb4_s 0 v = {vdd} - v(c4_s)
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
vcal cal_s 0 0
bcalb calb_s 0 v = {vdd} - v(cal_s)
rcal cal_s cal 1k
rcalb calb_s calb 1k
xcoarse vrefh vrefl
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ root_a root_b cal calb vdda tap_a tap_b tap_mid tap_midh vdda 0 coarse_string
xtrees t0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tap_mid
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ vrefh c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4 root_a root_b vdda 0 coarse_trees
cw_tap_a tap_a 0 60f
cw_tap_b tap_b 0 60f
cw_mid tap_mid 0 80f

xbias ibias tap_mid tap_midh ib_a ib_b ib_o ib_c itrim_a itrim_b vdda 0 calb en_comp vdda 0 bias
xload_c ib_c ib_c 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1

* both buffers on one input, through the resistance of a tap tree, words from the trim sources
vindex vindex 0 0
bin in_s 0 v = 0.2 + 0.046875 * v(vindex)
rin_a in_s in_a 20k
rin_b in_s in_b 20k
xbufa in_a fa fa ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0 ib_a itrim_a vdda 0 ibuf
xbufb in_b fb fb tb5 tb4 tb3 tb2 tb1 tb0 tbb5 tbb4 tbb3 tbb2 tbb1 tbb0 ib_b itrim_b vdda 0 ibuf
iout_a 0 fa 0
iout_b 0 fb 0
cw_fa fa 0 150f
cw_fb fb 0 150f
{trim_sources}

* fine string between two sources one segment apart, tap from vfine
vfa fine_a 0 1.0
vfb fine_b 0 0.953125
vfine vfine 0 0
bf0 f0_s 0 v = {vdd} * (floor((v(vfine) + 0.5) / 1) - 2 * floor((v(vfine) + 0.5) / 2))
bf1 f1_s 0 v = {vdd} * (floor((v(vfine) + 0.5) / 2) - 2 * floor((v(vfine) + 0.5) / 4))
bf2 f2_s 0 v = {vdd} * (floor((v(vfine) + 0.5) / 4) - 2 * floor((v(vfine) + 0.5) / 8))
bf3 f3_s 0 v = {vdd} * (floor((v(vfine) + 0.5) / 8) - 2 * floor((v(vfine) + 0.5) / 16))
bf4 f4_s 0 v = {vdd} * (floor((v(vfine) + 0.5) / 16) - 2 * floor((v(vfine) + 0.5) / 32))
bfn0 fn0_s 0 v = {vdd} - v(f0_s)
bfn1 fn1_s 0 v = {vdd} - v(f1_s)
bfn2 fn2_s 0 v = {vdd} - v(f2_s)
bfn3 fn3_s 0 v = {vdd} - v(f3_s)
bfn4 fn4_s 0 v = {vdd} - v(f4_s)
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
rfc0 0 fine_c0 1k
rfc0b vdda fine_c0b 1k
xfine fine_a fine_b f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4 fine_c0 fine_c0b fine_tap vdda 0 fine_string
cw_fine fine_tap 0 40f

* output buffer into the rated load
bob ob_s 0 v = 0.2 + 0.046875 * v(vindex)
rob ob_s ob_in 1k
xobuf ob_in ob_out ob_out ib_o vdda vdda 0 obuf
cw_vout ob_out 0 100f
rload ob_out 0 10k
cload ob_out 0 50p
