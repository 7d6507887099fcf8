* dobbin_dac: the analog macro with its level shifters and closed buffer loops; dac_cal sits beside it on the VDDD pins
.subckt dobbin_dac VREFH VREFL IBIAS VOUT
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CAL SEL_B STROBE TRIM_A5 TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+ TRIM_B5 TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 CMP VDDA VDDD VSS

* code: coarse c = CODE[9:5], fine f = CODE[4:0]
xls_c0 CODE5 c0 cb0 VDDD VDDA VSS lsup
xls_c1 CODE6 c1 cb1 VDDD VDDA VSS lsup
xls_c2 CODE7 c2 cb2 VDDD VDDA VSS lsup
xls_c3 CODE8 c3 cb3 VDDD VDDA VSS lsup
xls_c4 CODE9 c4 cb4 VDDD VDDA VSS lsup
xls_f0 CODE0 f0 fn0 VDDD VDDA VSS lsup
xls_f1 CODE1 f1 fn1 VDDD VDDA VSS lsup
xls_f2 CODE2 f2 fn2 VDDD VDDA VSS lsup
xls_f3 CODE3 f3 fn3 VDDD VDDA VSS lsup
xls_f4 CODE4 f4 fn4 VDDD VDDA VSS lsup

* calibration controls; SPICE names are case-blind, so VDDA-side nets carry _hv
xls_cal CAL cal_hv calb_hv VDDD VDDA VSS lsup
xls_sel SEL_B sel_hv selb_hv VDDD VDDA VSS lsup
xls_stb STROBE strobe_hv strobeb_hv VDDD VDDA VSS lsup
xls_ta5 TRIM_A5 ta5 tab5 VDDD VDDA VSS lsup
xls_ta4 TRIM_A4 ta4 tab4 VDDD VDDA VSS lsup
xls_ta3 TRIM_A3 ta3 tab3 VDDD VDDA VSS lsup
xls_ta2 TRIM_A2 ta2 tab2 VDDD VDDA VSS lsup
xls_ta1 TRIM_A1 ta1 tab1 VDDD VDDA VSS lsup
xls_ta0 TRIM_A0 ta0 tab0 VDDD VDDA VSS lsup
xls_tb5 TRIM_B5 tb5 tbb5 VDDD VDDA VSS lsup
xls_tb4 TRIM_B4 tb4 tbb4 VDDD VDDA VSS lsup
xls_tb3 TRIM_B3 tb3 tbb3 VDDD VDDA VSS lsup
xls_tb2 TRIM_B2 tb2 tbb2 VDDD VDDA VSS lsup
xls_tb1 TRIM_B1 tb1 tbb1 VDDD VDDA VSS lsup
xls_tb0 TRIM_B0 tb0 tbb0 VDDD VDDA VSS lsup
xls_cmp cmp_a CMP cmpb VDDD VDDA VSS lsdn

xcore VREFH VREFL IBIAS
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0
+ tb5 tb4 tb3 tb2 tb1 tb0 tbb5 tbb4 tbb3 tbb2 tbb1 tbb0
+ cal_hv calb_hv sel_hv selb_hv strobe_hv cmp_a fa fa fb fb VOUT VOUT VDDA VSS dac_core
.ends dobbin_dac
