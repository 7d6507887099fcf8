v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {obuf: VOUT buffer, folded-cascode first stage and PMOS output stage with Miller compensation} -700 -300 0 0 0.40 0.40 {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 40 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -700 80 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -700 120 0 0 {name=p4 lab=IB}
C {devices/ipin.sym} -700 160 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -700 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB diode, 10 uA on 8 fingers of 5u / 2u} -60 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 260 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l6 lab=PBIAS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 lab=VSS}
T {one finger, about 1.3 uA for the PMOS bias} -60 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP0 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l9 lab=PBIAS}
C {devices/lab_pin.sym} 20 490 0 1 {name=l10 lab=VDDA}
C {devices/lab_pin.sym} 20 550 0 1 {name=l11 lab=PBIAS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l12 lab=VDDA}
T {PMOS bias diode, unit of the tails} -60 570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=MN2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 260 0 0 {name=l13 lab=IB}
C {devices/lab_pin.sym} 720 230 0 1 {name=l14 lab=PCASC}
C {devices/lab_pin.sym} 720 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 720 260 0 1 {name=l16 lab=VSS}
T {one finger for the PMOS cascode bias} 640 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 520 0 0 {name=MP1 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 520 0 0 {name=l17 lab=PCASC}
C {devices/lab_pin.sym} 720 490 0 1 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 720 550 0 1 {name=l19 lab=PCASC}
C {devices/lab_pin.sym} 720 520 0 1 {name=l20 lab=VDDA}
T {weak diode, leaves about 0.1 V of margin on MP7 and MP9} 640 570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 520 0 0 {name=MP2 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l21 lab=PBIAS}
C {devices/lab_pin.sym} 1420 490 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1420 550 0 1 {name=l23 lab=NCASC}
C {devices/lab_pin.sym} 1420 520 0 1 {name=l24 lab=VDDA}
T {one finger for the NMOS cascode bias} 1340 570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 260 0 0 {name=MN3 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l25 lab=NCASC}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l26 lab=NCASC}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 260 0 1 {name=l28 lab=VSS}
T {weak diode, fold nodes at about 0.4 V} 1340 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP3 l=2u w=55u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l29 lab=PBIAS}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=TAIL_P}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDDA}
T {tail 15 uA, half the sink so both slew directions get 15 uA, one per side for the degeneration} 2040 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MP4 l=2u w=55u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l33 lab=PBIAS}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l35 lab=TAIL_N}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l36 lab=VDDA}
T {tail 15 uA} 2740 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=MP5 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l37 lab=INP}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l38 lab=TAIL_P}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l39 lab=FOLD_P}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l40 lab=TAIL_P}
T {weak inversion, 80 um2 of gate for matching, own well} 2040 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 260 0 0 {name=MP6 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l41 lab=FB}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l42 lab=TAIL_N}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l43 lab=FOLD_N}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l44 lab=TAIL_N}
T {same as MP5} 2740 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MN4 l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l45 lab=IB}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l46 lab=FOLD_P}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l48 lab=VSS}
T {sink 30 uA, at full steering both 15 uA tails land on it and its cascode carries none, L=4u for matching} 2040 830 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 780 0 0 {name=MN5 l=4u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 780 0 0 {name=l49 lab=IB}
C {devices/lab_pin.sym} 2820 750 0 1 {name=l50 lab=FOLD_N}
C {devices/lab_pin.sym} 2820 810 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2820 780 0 1 {name=l52 lab=VSS}
T {same as MN4} 2740 830 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MN6 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l53 lab=NCASC}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l54 lab=CASC_P}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l55 lab=FOLD_P}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l56 lab=VSS}
T {lower cascode, holds FOLD_P} 2040 570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 520 0 0 {name=MN7 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 520 0 0 {name=l57 lab=NCASC}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l58 lab=CASC_N}
C {devices/lab_pin.sym} 2820 550 0 1 {name=l59 lab=FOLD_N}
C {devices/lab_pin.sym} 2820 520 0 1 {name=l60 lab=VSS}
T {same as MN6} 2740 570 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MP7 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l61 lab=MIRROR}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l62 lab=VDDA}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l63 lab=LOAD_P}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l64 lab=VDDA}
T {mirror 13 uA at low density, so GATE sits near the output device} 3440 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MP8 l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l65 lab=MIRROR}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l67 lab=LOAD_N}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l68 lab=VDDA}
T {same as MP7} 4140 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 260 0 0 {name=MP9 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 260 0 0 {name=l69 lab=PCASC}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l70 lab=LOAD_P}
C {devices/lab_pin.sym} 3520 290 0 1 {name=l71 lab=GATE}
C {devices/lab_pin.sym} 3520 260 0 1 {name=l72 lab=VDDA}
T {cascode of the output branch} 3440 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 260 0 0 {name=MP10 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 260 0 0 {name=l73 lab=PCASC}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l74 lab=LOAD_N}
C {devices/lab_pin.sym} 4220 290 0 1 {name=l75 lab=MIRROR}
C {devices/lab_pin.sym} 4220 260 0 1 {name=l76 lab=VDDA}
T {cascode of the mirror diode side} 4140 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=MP11 l=0.5u w=224u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l77 lab=GATE}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l78 lab=VDDA}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l80 lab=VDDA}
T {150 to 320 uA, gm 1.7 mS at the bottom of the range} 4840 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 780 0 0 {name=MN8 l=1u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 780 0 0 {name=l81 lab=IB}
C {devices/lab_pin.sym} 4920 750 0 1 {name=l82 lab=OUT}
C {devices/lab_pin.sym} 4920 810 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 4920 780 0 1 {name=l84 lab=VSS}
T {sink 150 uA, still 130 uA at 0.2 V out} 4840 830 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2100 1040 0 0 {name=RD w=1e-6 l=56.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l85 lab=TAIL_P}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l86 lab=TAIL_N}
T {14.7 kOhm degeneration sets Gm for 2 MHz with CC} 2040 1090 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 3500 780 0 0 {name=RZ w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 750 0 1 {name=l87 lab=GATE}
C {devices/lab_pin.sym} 3500 810 0 1 {name=l88 lab=ZERO}
T {3.95 kOhm puts the zero near the output pole at the lowest output current} 3440 830 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4200 780 0 0 {name=CC model=cap_cmim w=60.5e-6 l=60.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 750 0 1 {name=l89 lab=ZERO}
C {devices/lab_pin.sym} 4200 810 0 1 {name=l90 lab=OUT}
T {5.5 pF gives 5.5 V/us from the 30 uA of both 15 uA tails steered to one side, bottom plate on OUT} 4140 830 0 0 0.20 0.20 {}
T {stacked cascodes} 5440 -150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 0 0 0 {name=MN6U l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l91 lab=NCASC2}
C {devices/lab_pin.sym} 5520 -30 0 1 {name=l92 lab=GATE}
C {devices/lab_pin.sym} 5520 30 0 1 {name=l93 lab=CASC_P}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l94 lab=VSS}
T {upper cascode, takes most of the drain voltage off MN6 where hot carriers load GATE} 5440 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 0 0 0 {name=MN7U l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l95 lab=NCASC2}
C {devices/lab_pin.sym} 6220 -30 0 1 {name=l96 lab=MIRROR}
C {devices/lab_pin.sym} 6220 30 0 1 {name=l97 lab=CASC_N}
C {devices/lab_pin.sym} 6220 0 0 1 {name=l98 lab=VSS}
T {same as MN6U} 6140 50 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 260 0 0 {name=MP12 l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5480 260 0 0 {name=l99 lab=PBIAS}
C {devices/lab_pin.sym} 5520 230 0 1 {name=l100 lab=VDDA}
C {devices/lab_pin.sym} 5520 290 0 1 {name=l101 lab=NCASC2}
C {devices/lab_pin.sym} 5520 260 0 1 {name=l102 lab=VDDA}
T {one finger for the upper cascode bias} 5440 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 260 0 0 {name=MN9 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6180 260 0 0 {name=l103 lab=NCASC2}
C {devices/lab_pin.sym} 6220 230 0 1 {name=l104 lab=NCASC2}
C {devices/lab_pin.sym} 6220 290 0 1 {name=l105 lab=NCASC_LOW}
C {devices/lab_pin.sym} 6220 260 0 1 {name=l106 lab=VSS}
T {MN6U's current density, so CASC_P sits near NCASC} 6140 310 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 260 0 0 {name=MN10 l=12u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6880 260 0 0 {name=l107 lab=NCASC_LOW}
C {devices/lab_pin.sym} 6920 230 0 1 {name=l108 lab=NCASC_LOW}
C {devices/lab_pin.sym} 6920 290 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 6920 260 0 1 {name=l110 lab=VSS}
T {copy of MN3, puts NCASC under MN9} 6840 310 0 0 0.20 0.20 {}
T {power-down} 7540 -150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7540 50 0 0 {name=MPE l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7520 50 0 0 {name=l111 lab=EN}
C {devices/lab_pin.sym} 7560 20 0 1 {name=l112 lab=VDDA}
C {devices/lab_pin.sym} 7560 80 0 1 {name=l113 lab=GATE}
C {devices/lab_pin.sym} 7560 50 0 1 {name=l114 lab=VDDA}
T {EN low holds the output device off, so VOUT is high impedance; minimum size, GATE is a slow node} 7480 100 0 0 0.20 0.20 {}
