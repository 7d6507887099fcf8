* dac_core: strings, interpolation buffers, output buffer, comparator and bias at VDDA logic levels
.subckt dac_core VREFH VREFL IBIAS
+ C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4
+ F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4
+ TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0
+ TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0
+ EN ENB CAL CALB SEL SELB STROBE CMP FA FBA FB FBB VOUT FBO VDDA VSS

* calibration blocks first, see cal_core
xcal VREFH VREFL IBIAS
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ root_a root_b tap_mid
+ TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0
+ TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0
+ EN ENB CAL CALB SEL SELB STROBE CMP FA FBA FB FBB ib_o VDDA VSS cal_core

* leapfrog taps
xtrees t0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ tap_mid
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ VREFH C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4 root_a root_b VDDA VSS coarse_trees

xfine FA FB F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4 C0 CB0 tap_fine VDDA VSS fine_string

xobuf tap_fine FBO VOUT ib_o EN VDDA VSS obuf

* estimated wire loads of the floorplan
cw_fine tap_fine VSS 40f
cw_vout VOUT VSS 100f
.ends dac_core
