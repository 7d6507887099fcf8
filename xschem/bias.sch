v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: reference currents and trim unit current from a replica of the ibuf pair} -700 -300 0 0 0.40 0.40 {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=IBIAS}
C {devices/ipin.sym} -700 40 0 0 {name=p2 lab=TAP_MID}
C {devices/ipin.sym} -700 80 0 0 {name=p3 lab=TAP_MIDH}
C {devices/opin.sym} -700 120 0 0 {name=p4 lab=IB_A}
C {devices/opin.sym} -700 160 0 0 {name=p5 lab=IB_B}
C {devices/opin.sym} -700 200 0 0 {name=p6 lab=IB_O}
C {devices/opin.sym} -700 240 0 0 {name=p7 lab=IB_C}
C {devices/opin.sym} -700 280 0 0 {name=p8 lab=ITRIM_A}
C {devices/opin.sym} -700 320 0 0 {name=p9 lab=ITRIM_B}
C {devices/ipin.sym} -700 360 0 0 {name=p10 lab=EN}
C {devices/ipin.sym} -700 400 0 0 {name=p11 lab=ENB}
C {devices/ipin.sym} -700 440 0 0 {name=p12 lab=CALB}
C {devices/opin.sym} -700 480 0 0 {name=p13 lab=EN_COMP}
C {devices/iopin.sym} -700 520 0 0 {name=p14 lab=VDDA}
C {devices/iopin.sym} -700 560 0 0 {name=p15 lab=VSS}
T {reference mirrors} -60 150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNB l=8u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {IBIAS diode, 10 uA, long for low DIBL} -60 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNR l=8u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8 lab=VSS}
T {half of IBIAS to save current} 940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPD l=8u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l12 lab=VDDA}
T {PMOS diode, 2.5 uA a 10u/8u finger} 1940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MPOA l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l15 lab=IB_A}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l16 lab=VDDA}
T {10 uA out, L=8u for output resistance} 2940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 300 0 0 {name=MPOB l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l19 lab=IB_B}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l20 lab=VDDA}
T {10 uA out, L=8u for output resistance} 3940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPOO l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 300 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 5020 270 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l23 lab=IB_O}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l24 lab=VDDA}
T {10 uA out, L=8u for output resistance} 4940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPOC l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=IB_C}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VDDA}
T {10 uA out, L=8u for output resistance} -60 650 0 0 0.20 0.20 {}
T {trim replica} -60 1050 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPRT l=8u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l31 lab=RT}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l32 lab=VDDA}
T {replica tail 7.5 uA, an eighth of the ibuf tail} -60 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MRA l=0.5u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l33 lab=TAP_MID}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l34 lab=RT}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l35 lab=RA}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l36 lab=RT}
T {an eighth of the ibuf input device, same density} 940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MRB l=0.5u w=100u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l37 lab=TAP_MIDH}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l38 lab=RT}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l39 lab=RB}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l40 lab=RT}
T {matched to MRA, gate 23.4 mV higher} 1940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=MNDB l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l41 lab=RB}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l42 lab=RB}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l44 lab=VSS}
T {takes the smaller replica current} 2940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1200 0 0 {name=MNDM l=10u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l45 lab=RB}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l46 lab=RA}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l48 lab=VSS}
T {subtracts it from the larger one} 3940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1200 0 0 {name=MNDD l=10u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1200 0 0 {name=l49 lab=RA}
C {devices/lab_pin.sym} 5020 1170 0 1 {name=l50 lab=RA}
C {devices/lab_pin.sym} 5020 1230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 5020 1200 0 1 {name=l52 lab=VSS}
T {difference diode, 15 fingers of 4u/10u} 4940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MNDO l=10u w=28u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l53 lab=RA}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l54 lab=VTR}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l56 lab=VSS}
T {7 of 15 fingers, sets the step to 0.375 mV} -60 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPTR l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l57 lab=VTR}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l58 lab=VDDA}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l59 lab=VTR}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l60 lab=VDDA}
T {trim current diode} 940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MPTA l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l61 lab=VTR}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l63 lab=ITRIM_A}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l64 lab=VDDA}
T {about 1 uA to ibuf A} 1940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1500 0 0 {name=MPTB l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l65 lab=VTR}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l67 lab=ITRIM_B}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l68 lab=VDDA}
T {about 1 uA to ibuf B} 2940 1550 0 0 0.20 0.20 {}
T {power-down: every gate line to its off rail with EN low} -60 1850 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MXI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l69 lab=ENB}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l72 lab=VSS}
T {holds the IBIAS pin at VSS, 11 mV at ss_hot if the 10 uA source is left on} -60 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2100 0 0 {name=MXP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l73 lab=EN}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l74 lab=VDDA}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l75 lab=VBP}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l76 lab=VDDA}
T {VBP to VDDA turns every PMOS mirror and the replica tail off} 940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MXA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l77 lab=ENB}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l78 lab=IB_A}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l80 lab=VSS}
T {ibuf A sinks, cascodes and PMOS reference off} 1940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2100 0 0 {name=MXB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l81 lab=ENB}
C {devices/lab_pin.sym} 3020 2070 0 1 {name=l82 lab=IB_B}
C {devices/lab_pin.sym} 3020 2130 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 3020 2100 0 1 {name=l84 lab=VSS}
T {same for ibuf B} 2940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 2100 0 0 {name=MXO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2100 0 0 {name=l85 lab=ENB}
C {devices/lab_pin.sym} 4020 2070 0 1 {name=l86 lab=IB_O}
C {devices/lab_pin.sym} 4020 2130 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 4020 2100 0 1 {name=l88 lab=VSS}
T {obuf sinks and tails off} 3940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 2100 0 0 {name=MXC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 2100 0 0 {name=l89 lab=ENB}
C {devices/lab_pin.sym} 5020 2070 0 1 {name=l90 lab=IB_C}
C {devices/lab_pin.sym} 5020 2130 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 5020 2100 0 1 {name=l92 lab=VSS}
T {the comparator's own bias branch off} 4940 2150 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MXTA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l93 lab=ENB}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l94 lab=ITRIM_A}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l96 lab=VSS}
T {trim units of ibuf A off} -60 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=MXTB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l97 lab=ENB}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l98 lab=ITRIM_B}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l100 lab=VSS}
T {trim units of ibuf B off} 940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MXRA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l101 lab=ENB}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l102 lab=RA}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l104 lab=VSS}
T {replica diodes off} 1940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2400 0 0 {name=MXRB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l105 lab=ENB}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l106 lab=RB}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l108 lab=VSS}
T {replica diodes off} 2940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 2400 0 0 {name=MXV l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2400 0 0 {name=l109 lab=EN}
C {devices/lab_pin.sym} 4020 2370 0 1 {name=l110 lab=VDDA}
C {devices/lab_pin.sym} 4020 2430 0 1 {name=l111 lab=VTR}
C {devices/lab_pin.sym} 4020 2400 0 1 {name=l112 lab=VDDA}
T {trim current mirror off} 3940 2450 0 0 0.20 0.20 {}
T {comparator enable: NOR of CALB and ENB, so cal and EN together} -60 2650 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MEP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l113 lab=CALB}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l115 lab=EN_MID}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l116 lab=VDDA}
T {series pair, double width} -60 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2900 0 0 {name=MEP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l117 lab=ENB}
C {devices/lab_pin.sym} 1020 2870 0 1 {name=l118 lab=EN_MID}
C {devices/lab_pin.sym} 1020 2930 0 1 {name=l119 lab=EN_COMP}
C {devices/lab_pin.sym} 1020 2900 0 1 {name=l120 lab=VDDA}
T {series pair, drives six logic gates in comp} 940 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2900 0 0 {name=MEN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2900 0 0 {name=l121 lab=CALB}
C {devices/lab_pin.sym} 2020 2870 0 1 {name=l122 lab=EN_COMP}
C {devices/lab_pin.sym} 2020 2930 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2020 2900 0 1 {name=l124 lab=VSS}
T {logic size} 1940 2950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2900 0 0 {name=MEN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2900 0 0 {name=l125 lab=ENB}
C {devices/lab_pin.sym} 3020 2870 0 1 {name=l126 lab=EN_COMP}
C {devices/lab_pin.sym} 3020 2930 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3020 2900 0 1 {name=l128 lab=VSS}
T {logic size} 2940 2950 0 0 0.20 0.20 {}
