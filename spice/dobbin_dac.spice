* dobbin_dac: the analog macro, its code level shifters around dac_trimmed; dac_cal sits beside it on the VDDD pins
.subckt dobbin_dac VREFH VREFL IBIAS VOUT
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN
+ CAL SEL_B STROBE TRIM_A5 TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+ TRIM_B5 TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 CMP VDDA VDDD VSS

xtrimmed VREFH VREFL IBIAS VOUT
+ c0 c1 c2 c3 c4 cb0 cb1 cb2 cb3 cb4
+ f0 f1 f2 f3 f4 fn0 fn1 fn2 fn3 fn4
+ EN CAL SEL_B STROBE TRIM_A5 TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+ TRIM_B5 TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 CMP VDDA VDDD VSS dac_trimmed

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
.ends dobbin_dac
