v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=STROBE}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -700 240 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -700 280 0 0 {name=p8 lab=VSS}
T {bias} -60 150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {IB diode, 10 uA, L=2u to match MB2} -60 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l6 lab=bias_sw}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8 lab=VSS}
T {1:1 copy, 10 uA into MB4} 940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MB3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l11 lab=bias_sw}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l12 lab=VSS}
T {enable switch, small drop at 10 uA} 1940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MB4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l16 lab=VDDA}
T {PMOS diode, one tail unit, L=2u for matching} 2940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 300 0 0 {name=MB5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l17 lab=EN}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l20 lab=VDDA}
T {turns the tail off when EN is low, minimum size} 3940 350 0 0 0.20 0.20 {}
T {preamp} -60 750 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MP0 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 20 870 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 20 930 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 20 900 0 1 {name=l24 lab=VDDA}
T {tail 20 uA, two units of MB4} -60 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=MP1 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l25 lab=INP}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l27 lab=pan}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l28 lab=VDDA}
T {weak inversion for gm/Id near 20, L=1u because dL mismatch dominates at short L, body on VDDA for drain headroom when hot} 940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MP2 l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l29 lab=INN}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l31 lab=pap}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l32 lab=VDDA}
T {matched to MP1} 1940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3000 900 0 0 {name=R1 w=0.5u l=270u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3000 870 0 1 {name=l33 lab=pan}
C {devices/lab_pin.sym} 3000 930 0 1 {name=l34 lab=VSS}
T {137 kOhm at tt (125 to 153 kOhm over the corners), 1.37 V drop at 10 uA, a gain of 20 or more also with low-value resistors at ss hot} 2940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4000 900 0 0 {name=R2 w=0.5u l=270u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 870 0 1 {name=l35 lab=pap}
C {devices/lab_pin.sym} 4000 930 0 1 {name=l36 lab=VSS}
T {matched to R1} 3940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5000 900 0 0 {name=C1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 870 0 1 {name=l37 lab=pap}
C {devices/lab_pin.sym} 5000 930 0 1 {name=l38 lab=pan}
T {51 fF across the outputs, halves the latch kickback for 60 ns more settling} 4940 950 0 0 0.20 0.20 {}
T {strobe gating} -60 1350 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MG1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l39 lab=STROBE}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l41 lab=clkb}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l42 lab=VDDA}
T {NAND of STROBE and EN, logic size} -60 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MG2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l43 lab=EN}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l46 lab=VDDA}
T {logic size} 940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MG3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l47 lab=STROBE}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l48 lab=clkb}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l49 lab=gate_mid}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l50 lab=VSS}
T {series pair, double width} 1940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=MG4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l52 lab=gate_mid}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l54 lab=VSS}
T {series pair, double width} 2940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1500 0 0 {name=MG5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l55 lab=clkb}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l57 lab=clk}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l58 lab=VDDA}
T {drives five latch gates, sub-ns edge} 3940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1500 0 0 {name=MG6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1500 0 0 {name=l59 lab=clkb}
C {devices/lab_pin.sym} 5020 1470 0 1 {name=l60 lab=clk}
C {devices/lab_pin.sym} 5020 1530 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 5020 1500 0 1 {name=l62 lab=VSS}
T {drives five latch gates} 4940 1550 0 0 0.20 0.20 {}
T {StrongARM latch} -60 1950 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=ML0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l64 lab=latch_tail}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l66 lab=VSS}
T {tail switch, wide for a fast start} -60 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2100 0 0 {name=ML1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l67 lab=pap}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l68 lab=xn}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l69 lab=latch_tail}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l70 lab=VSS}
T {input pair, kept small because its kickback into the 137 kOhm preamp outputs can flip a 2 mV signal} 940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=ML2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l71 lab=pan}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l72 lab=xp}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l73 lab=latch_tail}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l74 lab=VSS}
T {matched to ML1} 1940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2100 0 0 {name=ML3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l75 lab=outp}
C {devices/lab_pin.sym} 3020 2070 0 1 {name=l76 lab=outn}
C {devices/lab_pin.sym} 3020 2130 0 1 {name=l77 lab=xn}
C {devices/lab_pin.sym} 3020 2100 0 1 {name=l78 lab=VSS}
T {cross-coupled NMOS} 2940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 2100 0 0 {name=ML4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2100 0 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 4020 2070 0 1 {name=l80 lab=outp}
C {devices/lab_pin.sym} 4020 2130 0 1 {name=l81 lab=xp}
C {devices/lab_pin.sym} 4020 2100 0 1 {name=l82 lab=VSS}
T {cross-coupled NMOS} 3940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 2100 0 0 {name=ML5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 2100 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 5020 2070 0 1 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 5020 2130 0 1 {name=l85 lab=outn}
C {devices/lab_pin.sym} 5020 2100 0 1 {name=l86 lab=VDDA}
T {cross-coupled PMOS, about as strong as ML3} 4940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=ML6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l90 lab=VDDA}
T {cross-coupled PMOS} -60 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2400 0 0 {name=ML7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l91 lab=clk}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l93 lab=outn}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l94 lab=VDDA}
T {reset, minimum size} 940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=ML8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l95 lab=clk}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l96 lab=VDDA}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l97 lab=outp}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l98 lab=VDDA}
T {reset, minimum size} 1940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2400 0 0 {name=ML9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l99 lab=clk}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l100 lab=VDDA}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l101 lab=xn}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l102 lab=VDDA}
T {reset of the integration node} 2940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 2400 0 0 {name=ML10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2400 0 0 {name=l103 lab=clk}
C {devices/lab_pin.sym} 4020 2370 0 1 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} 4020 2430 0 1 {name=l105 lab=xp}
C {devices/lab_pin.sym} 4020 2400 0 1 {name=l106 lab=VDDA}
T {reset of the integration node} 3940 2450 0 0 0.20 0.20 {}
T {output buffers} -60 2850 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MQ1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l107 lab=outn}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l108 lab=VDDA}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l109 lab=set_p}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l110 lab=VDDA}
T {same on both sides, so outn and outp see equal loads in every state} -60 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3000 0 0 {name=MQ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l111 lab=outn}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l112 lab=set_p}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l114 lab=VSS}
T {logic size} 940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3000 0 0 {name=MQ3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l115 lab=set_p}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l116 lab=VDDA}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l117 lab=set_n}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l118 lab=VDDA}
T {logic size} 1940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3000 0 0 {name=MQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 3000 0 0 {name=l119 lab=set_p}
C {devices/lab_pin.sym} 3020 2970 0 1 {name=l120 lab=set_n}
C {devices/lab_pin.sym} 3020 3030 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 3020 3000 0 1 {name=l122 lab=VSS}
T {logic size} 2940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 3000 0 0 {name=MQ5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 3000 0 0 {name=l123 lab=outp}
C {devices/lab_pin.sym} 4020 2970 0 1 {name=l124 lab=VDDA}
C {devices/lab_pin.sym} 4020 3030 0 1 {name=l125 lab=reset_p}
C {devices/lab_pin.sym} 4020 3000 0 1 {name=l126 lab=VDDA}
T {copy of MQ1} 3940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 3000 0 0 {name=MQ6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 3000 0 0 {name=l127 lab=outp}
C {devices/lab_pin.sym} 5020 2970 0 1 {name=l128 lab=reset_p}
C {devices/lab_pin.sym} 5020 3030 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 5020 3000 0 1 {name=l130 lab=VSS}
T {copy of MQ2} 4940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MQ7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l131 lab=reset_p}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l132 lab=VDDA}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l133 lab=reset_n}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l134 lab=VDDA}
T {copy of MQ3} -60 3350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3300 0 0 {name=MQ8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3300 0 0 {name=l135 lab=reset_p}
C {devices/lab_pin.sym} 1020 3270 0 1 {name=l136 lab=reset_n}
C {devices/lab_pin.sym} 1020 3330 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 1020 3300 0 1 {name=l138 lab=VSS}
T {copy of MQ4} 940 3350 0 0 0.20 0.20 {}
T {hold latch} -60 3750 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MS1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l139 lab=set_n}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l140 lab=VDDA}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l141 lab=q}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l142 lab=VDDA}
T {NAND2, logic size} -60 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3900 0 0 {name=MS2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l143 lab=qb}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l144 lab=VDDA}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l145 lab=q}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l146 lab=VDDA}
T {NAND2, logic size} 940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3900 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l147 lab=set_n}
C {devices/lab_pin.sym} 2020 3870 0 1 {name=l148 lab=q}
C {devices/lab_pin.sym} 2020 3930 0 1 {name=l149 lab=set_mid}
C {devices/lab_pin.sym} 2020 3900 0 1 {name=l150 lab=VSS}
T {series pair, double width} 1940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3900 0 0 {name=MS4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 3900 0 0 {name=l151 lab=qb}
C {devices/lab_pin.sym} 3020 3870 0 1 {name=l152 lab=set_mid}
C {devices/lab_pin.sym} 3020 3930 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 3020 3900 0 1 {name=l154 lab=VSS}
T {series pair, double width} 2940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 3900 0 0 {name=MS5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 3900 0 0 {name=l155 lab=reset_n}
C {devices/lab_pin.sym} 4020 3870 0 1 {name=l156 lab=VDDA}
C {devices/lab_pin.sym} 4020 3930 0 1 {name=l157 lab=qb}
C {devices/lab_pin.sym} 4020 3900 0 1 {name=l158 lab=VDDA}
T {NAND3, EN low holds qb high and OUT low} 3940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 3900 0 0 {name=MS6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 3900 0 0 {name=l159 lab=q}
C {devices/lab_pin.sym} 5020 3870 0 1 {name=l160 lab=VDDA}
C {devices/lab_pin.sym} 5020 3930 0 1 {name=l161 lab=qb}
C {devices/lab_pin.sym} 5020 3900 0 1 {name=l162 lab=VDDA}
T {NAND3, logic size} 4940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4200 0 0 {name=MS7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l163 lab=EN}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l164 lab=VDDA}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l165 lab=qb}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l166 lab=VDDA}
T {NAND3, logic size} -60 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4200 0 0 {name=MS8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 4200 0 0 {name=l167 lab=reset_n}
C {devices/lab_pin.sym} 1020 4170 0 1 {name=l168 lab=qb}
C {devices/lab_pin.sym} 1020 4230 0 1 {name=l169 lab=reset_mid}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l170 lab=VSS}
T {series stack of three, double width} 940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4200 0 0 {name=MS9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l171 lab=q}
C {devices/lab_pin.sym} 2020 4170 0 1 {name=l172 lab=reset_mid}
C {devices/lab_pin.sym} 2020 4230 0 1 {name=l173 lab=reset_low}
C {devices/lab_pin.sym} 2020 4200 0 1 {name=l174 lab=VSS}
T {series stack of three} 1940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 4200 0 0 {name=MS10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 4200 0 0 {name=l175 lab=EN}
C {devices/lab_pin.sym} 3020 4170 0 1 {name=l176 lab=reset_low}
C {devices/lab_pin.sym} 3020 4230 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 3020 4200 0 1 {name=l178 lab=VSS}
T {series stack of three} 2940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 4200 0 0 {name=MO1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 4200 0 0 {name=l179 lab=qb}
C {devices/lab_pin.sym} 4020 4170 0 1 {name=l180 lab=VDDA}
C {devices/lab_pin.sym} 4020 4230 0 1 {name=l181 lab=OUT}
C {devices/lab_pin.sym} 4020 4200 0 1 {name=l182 lab=VDDA}
T {drives the lsdn input, 1 ns edges} 3940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 4200 0 0 {name=MO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 4200 0 0 {name=l183 lab=qb}
C {devices/lab_pin.sym} 5020 4170 0 1 {name=l184 lab=OUT}
C {devices/lab_pin.sym} 5020 4230 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 5020 4200 0 1 {name=l186 lab=VSS}
T {drives the lsdn input} 4940 4250 0 0 0.20 0.20 {}
