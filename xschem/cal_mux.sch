v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=FA}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=FB}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SEL}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SELB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=SELB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l2 lab=FA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M2 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 lab=SEL}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=FA}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l9 lab=SEL}
C {devices/lab_pin.sym} 220 70 0 1 {name=l10 lab=FB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 100 0 0 {name=M4 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 100 0 0 {name=l13 lab=SELB}
C {devices/lab_pin.sym} 340 70 0 1 {name=l14 lab=OUT}
C {devices/lab_pin.sym} 340 130 0 1 {name=l15 lab=FB}
C {devices/lab_pin.sym} 340 100 0 1 {name=l16 lab=VDDA}
T {comparator input: FA, or FB while SEL} 200 -60 0 0 0.2 0.2 {}
