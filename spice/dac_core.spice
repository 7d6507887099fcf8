* dac_core: strings, interpolation buffers, output buffer, comparator and bias at VDDA logic levels
.subckt dac_core VREFH VREFL IBIAS
+ C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4
+ F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4
+ TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0
+ TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0
+ CAL CALB SEL SELB STROBE CMP FA FBA FB FBB VOUT FBO VDDA VSS

* references and taps
xcoarse VREFH VREFL C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4 CAL CALB tap_a tap_b tap_mid tap_midh VDDA VSS
+ coarse_string

* leapfrog buffers
xbufa tap_a FBA FA TA5 TA4 TA3 TA2 TA1 TA0 TAB5 TAB4 TAB3 TAB2 TAB1 TAB0 ib_a itrim_a VDDA VSS ibuf
xbufb tap_b FBB FB TB5 TB4 TB3 TB2 TB1 TB0 TBB5 TBB4 TBB3 TBB2 TBB1 TBB0 ib_b itrim_b VDDA VSS ibuf

xfine FA FB F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4 C0 CB0 tap_fine VDDA VSS fine_string

xobuf tap_fine FBO VOUT ib_o VDDA VSS obuf

* calibration path
xmux FA FB SEL SELB cmp_in VDDA VSS cal_mux
xcomp cmp_in tap_mid STROBE CAL CMP ib_c VDDA VSS comp

xbias IBIAS tap_mid tap_midh ib_a ib_b ib_o ib_c itrim_a itrim_b VDDA VSS bias

* estimated wire loads of the floorplan
cw_tap_a tap_a VSS 60f
cw_tap_b tap_b VSS 60f
cw_fa FA VSS 150f
cw_fb FB VSS 150f
cw_fine tap_fine VSS 40f
cw_mid tap_mid VSS 80f
cw_cmp cmp_in VSS 30f
cw_vout VOUT VSS 100f
.ends dac_core
