* cal_core: the blocks that act in calibration, placed first so that a deck holding only them draws the same mismatch
.subckt cal_core VREFH VREFL IBIAS
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ ROOT_A ROOT_B TAP_MID
+ TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0
+ TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0
+ EN ENB CAL CALB SEL SELB STROBE CMP FA FBA FB FBB IB_O VDDA VSS

* ngspice draws mismatch in the order it expands instances, so this order must not change
xcoarse VREFH VREFL
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ ROOT_A ROOT_B CAL CALB EN tap_a tap_b TAP_MID tap_midh VDDA VSS coarse_string
xbufa tap_a FBA FA TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0 ib_a itrim_a VDDA VSS ibuf
xbufb tap_b FBB FB TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0 ib_b itrim_b VDDA VSS ibuf
xmux FA FB SEL SELB cmp_in VDDA VSS cal_mux
xcomp cmp_in TAP_MID STROBE en_comp CMP ib_c VDDA VSS comp
xbias IBIAS TAP_MID tap_midh ib_a ib_b IB_O ib_c itrim_a itrim_b EN ENB CALB en_comp VDDA VSS bias

* estimated wire loads of the floorplan
cw_tap_a tap_a VSS 60f
cw_tap_b tap_b VSS 60f
cw_fa FA VSS 150f
cw_fb FB VSS 150f
cw_mid TAP_MID VSS 80f
cw_cmp cmp_in VSS 30f
.ends cal_core
