v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} -700 40 0 0 {name=p2 lab=Y}
C {devices/opin.sym} -700 80 0 0 {name=p3 lab=YB}
C {devices/iopin.sym} -700 120 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -700 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -700 200 0 0 {name=p6 lab=VSS}
T {input buffer on VDDD} -60 150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=VDDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=a_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VDDD}
T {thin oxide, sees only VDDD, 2:1 for equal edges} -60 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l6 lab=a_n}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8 lab=VSS}
T {thin oxide, logic size} 940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l9 lab=a_n}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l10 lab=VDDD}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l11 lab=a_buf}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l12 lab=VDDD}
T {second stage, so MN1 and MN2 are driven alike} 1940 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l13 lab=a_n}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l14 lab=a_buf}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l16 lab=VSS}
T {thin oxide, logic size} 2940 350 0 0 0.20 0.20 {}
T {cross-coupled stage on VDDA} -60 750 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN1 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l17 lab=a_buf}
C {devices/lab_pin.sym} 20 870 0 1 {name=l18 lab=yb_int}
C {devices/lab_pin.sym} 20 930 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l20 lab=VSS}
T {wide, wins against MP1 with 1.08 V on the gate and 3.6 V on MP1 at ss_cold} -60 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MN2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l21 lab=a_n}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l22 lab=y_int}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l24 lab=VSS}
T {matched to MN1} 940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l25 lab=y_int}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l27 lab=yb_int}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l28 lab=VDDA}
T {narrow and long, weak on purpose} 1940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 900 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l29 lab=yb_int}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l31 lab=y_int}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l32 lab=VDDA}
T {matched to MP1} 2940 950 0 0 0.20 0.20 {}
T {outputs} -60 1350 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MO1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l33 lab=yb_int}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l34 lab=VDDA}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l35 lab=Y}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l36 lab=VDDA}
T {20 fF load in about 1 ns} -60 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1500 0 0 {name=MO2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l37 lab=yb_int}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l38 lab=Y}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l40 lab=VSS}
T {20 fF load in about 1 ns} 940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MO3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l41 lab=y_int}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l43 lab=YB}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l44 lab=VDDA}
T {copy of MO1} 1940 1550 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=MO4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l45 lab=y_int}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l46 lab=YB}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l48 lab=VSS}
T {copy of MO2} 2940 1550 0 0 0.20 0.20 {}
