* model comparator: threshold under strobes at the FSM's rate, and preamp noise
* The script puts the kit header and the cells ahead of this file and fills in the braces.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias vdda ibias 10u
rbias vdda ibias 10meg

* mid taps as their Thevenin equivalents in the string
vmid mid_s 0 0.95
rmid mid_s tap_mid 8k
vmidh midh_s 0 0.9734375
rmidh midh_s tap_midh 8k
cw_mid tap_mid 0 80f

xbias ibias tap_mid tap_midh ib_a ib_b ib_o ib_c itrim_a itrim_b vdda 0 0 comp_en vdda 0 bias

* the other bias outputs into diodes of the size of their blocks' inputs
xload_a ib_a ib_a 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
xload_b ib_b ib_b 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
xload_o ib_o ib_o 0 0 sg13_hv_nmos w=200u l=4u ng=5 m=1
xload_ta itrim_a itrim_a 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
xload_tb itrim_b itrim_b 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1

* comparator behind the mux against the mid tap, offset by vstep
vstep step 0 dc 0 ac 1
bmux mux_s 0 v = v(tap_mid) + v(step)
rmux mux_s mux_in 100
xmux mux_in mux_in 0 vdda cmp_in vdda 0 cal_mux
cw_cmp cmp_in 0 30f
vstrobe strobe_s 0 {strobe}
rstrobe strobe_s strobe 1k
xcomp cmp_in tap_mid strobe comp_en cmp ib_c vdda 0 comp
xload cmp load_y load_yb vddd vdda 0 lsdn
