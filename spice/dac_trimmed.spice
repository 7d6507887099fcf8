* dac_trimmed: the analog core with the level shifters of the calibration path, code lines at VDDA levels
.subckt dac_trimmed VREFH VREFL IBIAS VOUT
+ C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4
+ F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4
+ EN CAL SEL_B STROBE TRIM_A5 TRIM_A4 TRIM_A3 TRIM_A2 TRIM_A1 TRIM_A0
+ TRIM_B5 TRIM_B4 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 CMP VDDA VDDD VSS

* core first, so that its mismatch draws come before those of the shifters
xcore VREFH VREFL IBIAS
+ C0 C1 C2 C3 C4 CB0 CB1 CB2 CB3 CB4
+ F0 F1 F2 F3 F4 FN0 FN1 FN2 FN3 FN4
+ ta5 ta4 ta3 ta2 ta1 ta0 tab5 tab4 tab3 tab2 tab1 tab0
+ tb5 tb4 tb3 tb2 tb1 tb0 tbb5 tbb4 tbb3 tbb2 tbb1 tbb0
+ en_hv enb_hv cal_hv calb_hv sel_hv selb_hv strobe_hv cmp_a fa fa fb fb VOUT VOUT VDDA VSS dac_core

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

* last, so the shifters above keep their mismatch draws
xls_en EN en_hv enb_hv VDDD VDDA VSS lsup
.ends dac_trimmed
