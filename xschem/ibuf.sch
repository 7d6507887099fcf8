v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ibuf: folded-cascode interpolation buffer with 6-bit offset trim} -700 -300 0 0 0.40 0.40 {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 40 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -700 80 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=TRIM5}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=TRIM4}
C {devices/ipin.sym} -700 200 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -700 240 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -700 280 0 0 {name=p8 lab=TRIM1}
C {devices/ipin.sym} -700 320 0 0 {name=p9 lab=TRIM0}
C {devices/ipin.sym} -700 360 0 0 {name=p10 lab=TRIMB5}
C {devices/ipin.sym} -700 400 0 0 {name=p11 lab=TRIMB4}
C {devices/ipin.sym} -700 440 0 0 {name=p12 lab=TRIMB3}
C {devices/ipin.sym} -700 480 0 0 {name=p13 lab=TRIMB2}
C {devices/ipin.sym} -700 520 0 0 {name=p14 lab=TRIMB1}
C {devices/ipin.sym} -700 560 0 0 {name=p15 lab=TRIMB0}
C {devices/ipin.sym} -700 600 0 0 {name=p16 lab=IB}
C {devices/ipin.sym} -700 640 0 0 {name=p17 lab=ITRIM}
C {devices/iopin.sym} -700 680 0 0 {name=p18 lab=VDDA}
C {devices/iopin.sym} -700 720 0 0 {name=p19 lab=VSS}
T {bias from IB} -60 150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNB l=4u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VSS}
T {IB diode, 1 uA a 20u/4u finger, weak inversion like the sinks} -60 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNP l=4u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l6 lab=NPX}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8 lab=VSS}
T {10 uA for the PMOS reference, drain held at the fold voltage so the tail tracks the sinks} 940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNPC l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l9 lab=VCN}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l11 lab=NPX}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l12 lab=VSS}
T {cascode at the density of MC1/MC2, so NPX is the fold reference} 1940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MPB l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l16 lab=VDDA}
T {PMOS reference, 2.5 uA a 10u/4u finger} 2940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MNCP l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} 4020 270 0 1 {name=l18 lab=VCP}
C {devices/lab_pin.sym} 4020 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 4020 300 0 1 {name=l20 lab=VSS}
T {2 uA for the cascode biases, no cascode, so it always starts} 3940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPCP l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 300 0 0 {name=l21 lab=VCP}
C {devices/lab_pin.sym} 5020 270 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 5020 330 0 1 {name=l23 lab=VCP}
C {devices/lab_pin.sym} 5020 300 0 1 {name=l24 lab=VDDA}
T {long diode, VCP leaves 0.4 V on MP5/MP6} 4940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPCN l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=VCP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l27 lab=VCN}
C {devices/lab_pin.sym} 20 600 0 1 {name=l28 lab=VDDA}
T {copy of the VCP branch feeds the VCN diode} -60 650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNCN l=2u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l29 lab=VCN}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l30 lab=VCN}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l32 lab=VSS}
T {sets NPX near 0.11 V at 27 C and 0.13 V at 105 C} 940 650 0 0 0.20 0.20 {}
T {input pair and folded cascode} -60 1050 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPT l=4u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l36 lab=VDDA}
T {tail 60 uA} -60 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1200 0 0 {name=MP1 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l38 lab=TAIL}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l39 lab=X1}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l40 lab=TAIL}
T {30 uA a side in weak inversion, gm 0.53 mS at ss_hot, W*L 400 for offset} 940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MP2 l=0.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l41 lab=FB}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l43 lab=X2}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l44 lab=TAIL}
T {matched to MP1, well on TAIL for the 1.7 V input} 1940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1200 0 0 {name=MS1 l=4u w=880u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l45 lab=IB}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l46 lab=X1}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l48 lab=VSS}
T {sink 44 uA, weak inversion so it works at 0.1 V, 20u fingers so every point lies within 20 um of a tie} 2940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1200 0 0 {name=MS2 l=4u w=880u ng=44 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 1200 0 0 {name=l49 lab=IB}
C {devices/lab_pin.sym} 4020 1170 0 1 {name=l50 lab=X2}
C {devices/lab_pin.sym} 4020 1230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 4020 1200 0 1 {name=l52 lab=VSS}
T {matched to MS1} 3940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1200 0 0 {name=MC1 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 1200 0 0 {name=l53 lab=G1}
C {devices/lab_pin.sym} 5020 1170 0 1 {name=l54 lab=MG}
C {devices/lab_pin.sym} 5020 1230 0 1 {name=l55 lab=X1}
C {devices/lab_pin.sym} 5020 1200 0 1 {name=l56 lab=VSS}
T {cascode 10 uA, gate from the booster} 4940 1250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MC2 l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l57 lab=G2}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l59 lab=X2}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l60 lab=VSS}
T {cascode 10 uA, 80 mV of Vds left at OUT = 0.2 V} -60 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MP5 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l61 lab=MG}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l63 lab=PA}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l64 lab=VDDA}
T {mirror 10 uA, Vov 0.3 V for matching} 940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MP6 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l65 lab=MG}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l67 lab=PB}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l68 lab=VDDA}
T {matched to MP5} 1940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1500 0 0 {name=MP7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l69 lab=VCP}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l70 lab=PA}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l71 lab=MG}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l72 lab=VDDA}
T {low-voltage cascode of the mirror} 2940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1500 0 0 {name=MP8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l73 lab=VCP}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l74 lab=PB}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l76 lab=VDDA}
T {output cascode} 3940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5000 1500 0 0 {name=CC1 model=cap_cmim w=40u l=120u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 1470 0 1 {name=l77 lab=OUT}
C {devices/lab_pin.sym} 5000 1530 0 1 {name=l78 lab=CZ}
T {14.4 pF with CC2, dominant pole, crossover 11.3 MHz at tt for the drawn cell behind 28 kOhm (14.1 MHz at ss cold), in place the source is 21 to 34 kOhm, margin also with low-value passives at ss cold} 4940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5300 1500 0 0 {name=CC2 model=cap_cmim w=40u l=120u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5300 1470 0 1 {name=l225 lab=OUT}
C {devices/lab_pin.sym} 5300 1530 0 1 {name=l226 lab=CZ}
T {two halves, since one MIM may not pass 5625 um2} 5240 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RZ w=4u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l79 lab=CZ}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l80 lab=VSS}
T {about 1.6 kOhm, zero near 7 MHz with CC1 and CC2 (5.7 to 8.5 MHz over the corners) buys back the phase of the 21 to 34 kOhm source, also with low-value passives at ss cold} -60 1850 0 0 0.20 0.20 {}
T {cascode boosters, one a side} -60 2250 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MBT1 l=4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l81 lab=VBP}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l82 lab=VDDA}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l83 lab=AT1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l84 lab=VDDA}
T {booster tail 6 uA} -60 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2400 0 0 {name=MBA1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2400 0 0 {name=l85 lab=X1}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l86 lab=AT1}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l87 lab=G1}
C {devices/lab_pin.sym} 1020 2400 0 1 {name=l88 lab=VDDA}
T {compares the fold node with NPX} 940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MBB1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l89 lab=NPX}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l90 lab=AT1}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l91 lab=AD1}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l92 lab=VDDA}
T {matched to MBA1} 1940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2400 0 0 {name=MBD1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l93 lab=AD1}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l94 lab=AD1}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l96 lab=VSS}
T {mirror load} 2940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 2400 0 0 {name=MBM1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2400 0 0 {name=l97 lab=AD1}
C {devices/lab_pin.sym} 4020 2370 0 1 {name=l98 lab=G1}
C {devices/lab_pin.sym} 4020 2430 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 4020 2400 0 1 {name=l100 lab=VSS}
T {matched to MBD1} 3940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5000 2400 0 0 {name=CB1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5000 2370 0 1 {name=l101 lab=G1}
C {devices/lab_pin.sym} 5000 2430 0 1 {name=l102 lab=VSS}
T {0.22 pF keeps the booster loop below the fold pole} 4940 2450 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MBK1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l103 lab=VCN}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l104 lab=VDDA}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l105 lab=G1}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l106 lab=VSS}
T {holds the cascode gate near 0.15 V while the fold node is driven high} -60 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2700 0 0 {name=MXK1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l108 lab=X1}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l110 lab=X1}
T {clamps the fold node near 0.9 V during slewing} 940 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=MBT2 l=4u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l111 lab=VBP}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l112 lab=VDDA}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l113 lab=AT2}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l114 lab=VDDA}
T {booster tail 6 uA} 1940 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 2700 0 0 {name=MBA2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 2700 0 0 {name=l115 lab=X2}
C {devices/lab_pin.sym} 3020 2670 0 1 {name=l116 lab=AT2}
C {devices/lab_pin.sym} 3020 2730 0 1 {name=l117 lab=G2}
C {devices/lab_pin.sym} 3020 2700 0 1 {name=l118 lab=VDDA}
T {compares the fold node with NPX} 2940 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 2700 0 0 {name=MBB2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 2700 0 0 {name=l119 lab=NPX}
C {devices/lab_pin.sym} 4020 2670 0 1 {name=l120 lab=AT2}
C {devices/lab_pin.sym} 4020 2730 0 1 {name=l121 lab=AD2}
C {devices/lab_pin.sym} 4020 2700 0 1 {name=l122 lab=VDDA}
T {matched to MBA2} 3940 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 2700 0 0 {name=MBD2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 2700 0 0 {name=l123 lab=AD2}
C {devices/lab_pin.sym} 5020 2670 0 1 {name=l124 lab=AD2}
C {devices/lab_pin.sym} 5020 2730 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 5020 2700 0 1 {name=l126 lab=VSS}
T {mirror load} 4940 2750 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MBM2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l127 lab=AD2}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l128 lab=G2}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l130 lab=VSS}
T {matched to MBD2} -60 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3000 0 0 {name=CB2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2970 0 1 {name=l131 lab=G2}
C {devices/lab_pin.sym} 1000 3030 0 1 {name=l132 lab=VSS}
T {0.22 pF keeps the booster loop below the fold pole} 940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3000 0 0 {name=MBK2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l133 lab=VCN}
C {devices/lab_pin.sym} 2020 2970 0 1 {name=l134 lab=VDDA}
C {devices/lab_pin.sym} 2020 3030 0 1 {name=l135 lab=G2}
C {devices/lab_pin.sym} 2020 3000 0 1 {name=l136 lab=VSS}
T {holds the cascode gate near 0.15 V while the fold node is driven high} 1940 3050 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 3000 0 0 {name=MXK2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 3000 0 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 3020 2970 0 1 {name=l138 lab=X2}
C {devices/lab_pin.sym} 3020 3030 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 3020 3000 0 1 {name=l140 lab=X2}
T {clamps the fold node near 0.9 V during slewing} 2940 3050 0 0 0.20 0.20 {}
T {offset trim} -60 3450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MNT1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l141 lab=ITRIM}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l142 lab=ITRIM}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l144 lab=VSS}
T {ITRIM diode} -60 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3600 0 0 {name=MNT2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3600 0 0 {name=l145 lab=ITRIM}
C {devices/lab_pin.sym} 1020 3570 0 1 {name=l146 lab=VTP}
C {devices/lab_pin.sym} 1020 3630 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1020 3600 0 1 {name=l148 lab=VSS}
T {copies ITRIM into the PMOS units} 940 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 3600 0 0 {name=MPTD l=10u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l149 lab=VTP}
C {devices/lab_pin.sym} 2020 3570 0 1 {name=l150 lab=VDDA}
C {devices/lab_pin.sym} 2020 3630 0 1 {name=l151 lab=VTP}
C {devices/lab_pin.sym} 2020 3600 0 1 {name=l152 lab=VDDA}
T {8 units, so a unit carries ITRIM/8} 1940 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 3600 0 0 {name=MU0 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 3600 0 0 {name=l153 lab=VTP}
C {devices/lab_pin.sym} 3020 3570 0 1 {name=l154 lab=VDDA}
C {devices/lab_pin.sym} 3020 3630 0 1 {name=l155 lab=TD0}
C {devices/lab_pin.sym} 3020 3600 0 1 {name=l156 lab=VDDA}
T {1 unit of 1u/10u, Vov 0.25 V for 1.5% per unit} 2940 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 3600 0 0 {name=MSH0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 3600 0 0 {name=l157 lab=TRIM0}
C {devices/lab_pin.sym} 4020 3570 0 1 {name=l158 lab=TD0}
C {devices/lab_pin.sym} 4020 3630 0 1 {name=l159 lab=X2}
C {devices/lab_pin.sym} 4020 3600 0 1 {name=l160 lab=VSS}
T {TRIM high sends the bit to X2 and raises OUT} 3940 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 3600 0 0 {name=MSL0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 3600 0 0 {name=l161 lab=TRIMB0}
C {devices/lab_pin.sym} 5020 3570 0 1 {name=l162 lab=TD0}
C {devices/lab_pin.sym} 5020 3630 0 1 {name=l163 lab=X1}
C {devices/lab_pin.sym} 5020 3600 0 1 {name=l164 lab=VSS}
T {switch to X1, 0.125 uA at most} 4940 3650 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3900 0 0 {name=MU1 l=10u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l165 lab=VTP}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l166 lab=VDDA}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l167 lab=TD1}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l168 lab=VDDA}
T {2 units} -60 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3900 0 0 {name=MSH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l169 lab=TRIM1}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l170 lab=TD1}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l171 lab=X2}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l172 lab=VSS}
T {switch to X2} 940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3900 0 0 {name=MSL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l173 lab=TRIMB1}
C {devices/lab_pin.sym} 2020 3870 0 1 {name=l174 lab=TD1}
C {devices/lab_pin.sym} 2020 3930 0 1 {name=l175 lab=X1}
C {devices/lab_pin.sym} 2020 3900 0 1 {name=l176 lab=VSS}
T {switch to X1, 0.25 uA at most} 1940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 3900 0 0 {name=MU2 l=10u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 3900 0 0 {name=l177 lab=VTP}
C {devices/lab_pin.sym} 3020 3870 0 1 {name=l178 lab=VDDA}
C {devices/lab_pin.sym} 3020 3930 0 1 {name=l179 lab=TD2}
C {devices/lab_pin.sym} 3020 3900 0 1 {name=l180 lab=VDDA}
T {4 units} 2940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 3900 0 0 {name=MSH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 3900 0 0 {name=l181 lab=TRIM2}
C {devices/lab_pin.sym} 4020 3870 0 1 {name=l182 lab=TD2}
C {devices/lab_pin.sym} 4020 3930 0 1 {name=l183 lab=X2}
C {devices/lab_pin.sym} 4020 3900 0 1 {name=l184 lab=VSS}
T {switch to X2} 3940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 3900 0 0 {name=MSL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 3900 0 0 {name=l185 lab=TRIMB2}
C {devices/lab_pin.sym} 5020 3870 0 1 {name=l186 lab=TD2}
C {devices/lab_pin.sym} 5020 3930 0 1 {name=l187 lab=X1}
C {devices/lab_pin.sym} 5020 3900 0 1 {name=l188 lab=VSS}
T {switch to X1, 0.5 uA at most} 4940 3950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4200 0 0 {name=MU3 l=10u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l189 lab=VTP}
C {devices/lab_pin.sym} 20 4170 0 1 {name=l190 lab=VDDA}
C {devices/lab_pin.sym} 20 4230 0 1 {name=l191 lab=TD3}
C {devices/lab_pin.sym} 20 4200 0 1 {name=l192 lab=VDDA}
T {8 units} -60 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4200 0 0 {name=MSH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 4200 0 0 {name=l193 lab=TRIM3}
C {devices/lab_pin.sym} 1020 4170 0 1 {name=l194 lab=TD3}
C {devices/lab_pin.sym} 1020 4230 0 1 {name=l195 lab=X2}
C {devices/lab_pin.sym} 1020 4200 0 1 {name=l196 lab=VSS}
T {switch to X2} 940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4200 0 0 {name=MSL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l197 lab=TRIMB3}
C {devices/lab_pin.sym} 2020 4170 0 1 {name=l198 lab=TD3}
C {devices/lab_pin.sym} 2020 4230 0 1 {name=l199 lab=X1}
C {devices/lab_pin.sym} 2020 4200 0 1 {name=l200 lab=VSS}
T {switch to X1, 1 uA at most} 1940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 4200 0 0 {name=MU4 l=10u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 4200 0 0 {name=l201 lab=VTP}
C {devices/lab_pin.sym} 3020 4170 0 1 {name=l202 lab=VDDA}
C {devices/lab_pin.sym} 3020 4230 0 1 {name=l203 lab=TD4}
C {devices/lab_pin.sym} 3020 4200 0 1 {name=l204 lab=VDDA}
T {16 units} 2940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 4200 0 0 {name=MSH4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 4200 0 0 {name=l205 lab=TRIM4}
C {devices/lab_pin.sym} 4020 4170 0 1 {name=l206 lab=TD4}
C {devices/lab_pin.sym} 4020 4230 0 1 {name=l207 lab=X2}
C {devices/lab_pin.sym} 4020 4200 0 1 {name=l208 lab=VSS}
T {switch to X2} 3940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 4200 0 0 {name=MSL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 4200 0 0 {name=l209 lab=TRIMB4}
C {devices/lab_pin.sym} 5020 4170 0 1 {name=l210 lab=TD4}
C {devices/lab_pin.sym} 5020 4230 0 1 {name=l211 lab=X1}
C {devices/lab_pin.sym} 5020 4200 0 1 {name=l212 lab=VSS}
T {switch to X1, 2 uA at most} 4940 4250 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4500 0 0 {name=MU5 l=10u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l213 lab=VTP}
C {devices/lab_pin.sym} 20 4470 0 1 {name=l214 lab=VDDA}
C {devices/lab_pin.sym} 20 4530 0 1 {name=l215 lab=TD5}
C {devices/lab_pin.sym} 20 4500 0 1 {name=l216 lab=VDDA}
T {32 units} -60 4550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 4500 0 0 {name=MSH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 4500 0 0 {name=l217 lab=TRIM5}
C {devices/lab_pin.sym} 1020 4470 0 1 {name=l218 lab=TD5}
C {devices/lab_pin.sym} 1020 4530 0 1 {name=l219 lab=X2}
C {devices/lab_pin.sym} 1020 4500 0 1 {name=l220 lab=VSS}
T {switch to X2} 940 4550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 4500 0 0 {name=MSL5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 4500 0 0 {name=l221 lab=TRIMB5}
C {devices/lab_pin.sym} 2020 4470 0 1 {name=l222 lab=TD5}
C {devices/lab_pin.sym} 2020 4530 0 1 {name=l223 lab=X1}
C {devices/lab_pin.sym} 2020 4500 0 1 {name=l224 lab=VSS}
T {switch to X1, 4 uA at most} 1940 4550 0 0 0.20 0.20 {}
