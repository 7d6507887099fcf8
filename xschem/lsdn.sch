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
T {input stage, thick oxide on VDDD} -60 150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MD1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 270 0 1 {name=l2 lab=VDDD}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=a_n}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=VDDD}
T {thick oxide takes VDDA on its gate, wide for 1.08 V drive} -60 350 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 300 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l6 lab=a_n}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l8 lab=VSS}
T {thick oxide, logic size} 940 350 0 0 0.20 0.20 {}
T {outputs, thin oxide} -60 750 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MD3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l9 lab=a_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l10 lab=VDDD}
C {devices/lab_pin.sym} 20 930 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} 20 900 0 1 {name=l12 lab=VDDD}
T {20 fF load} -60 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l13 lab=a_n}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l16 lab=VSS}
T {20 fF load} 940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l17 lab=a_n}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l18 lab=VDDD}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l19 lab=a_buf}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l20 lab=VDDD}
T {extra stage for the complement, logic size} 1940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l21 lab=a_n}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l22 lab=a_buf}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l24 lab=VSS}
T {logic size} 2940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 900 0 0 {name=MD7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3980 900 0 0 {name=l25 lab=a_buf}
C {devices/lab_pin.sym} 4020 870 0 1 {name=l26 lab=VDDD}
C {devices/lab_pin.sym} 4020 930 0 1 {name=l27 lab=YB}
C {devices/lab_pin.sym} 4020 900 0 1 {name=l28 lab=VDDD}
T {copy of MD3} 3940 950 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 900 0 0 {name=MD8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 900 0 0 {name=l29 lab=a_buf}
C {devices/lab_pin.sym} 5020 870 0 1 {name=l30 lab=YB}
C {devices/lab_pin.sym} 5020 930 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 5020 900 0 1 {name=l32 lab=VSS}
T {copy of MD4} 4940 950 0 0 0.20 0.20 {}
