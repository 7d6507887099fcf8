* ibuf_drawn: loop margin of the drawn interpolation buffer behind the tap tree
.option method=gear reltol=1e-4

.param vin=0.95

* supply
VDD VDDA 0 {vdd}

* bias of buffer A, the devices of the bias block that feed it
IBIAS VDDA IBIAS 10u
RBIAS VDDA IBIAS 10Meg
XMNB IBIAS IBIAS 0 0 sg13_hv_nmos w=40u l=8u ng=1 m=1
XMNR VBP IBIAS 0 0 sg13_hv_nmos w=20u l=8u ng=1 m=1
XMPD VBP VBP VDDA VDDA sg13_hv_pmos w=20u l=8u ng=2 m=1
XMPOA IB_A VBP VDDA VDDA sg13_hv_pmos w=40u l=8u ng=4 m=1

* trim replica with half a coarse unit across its pair
VMID MIDS 0 0.95
RMID MIDS TAP_MID 8k
VMIDH MIDHS 0 0.9734375
RMIDH MIDHS TAP_MIDH 8k
XMPRT RT VBP VDDA VDDA sg13_hv_pmos w=30u l=8u ng=3 m=1
XMRA RA TAP_MID RT RT sg13_hv_pmos w=100u l=0.5u ng=5 m=1
XMRB RB TAP_MIDH RT RT sg13_hv_pmos w=100u l=0.5u ng=5 m=1
XMNDB RB RB 0 0 sg13_hv_nmos w=40u l=10u ng=2 m=1
XMNDM RA RB 0 0 sg13_hv_nmos w=40u l=10u ng=2 m=1
XMNDD RA RA 0 0 sg13_hv_nmos w=60u l=10u ng=15 m=1
XMNDO VTR RA 0 0 sg13_hv_nmos w=28u l=10u ng=7 m=1
XMPTR VTR VTR VDDA VDDA sg13_hv_pmos w=4u l=10u ng=1 m=1
XMPTA ITRIM_A VTR VDDA VDDA sg13_hv_pmos w=4u l=10u ng=1 m=1

* buffer behind the tap tree, trim word at mid-scale. ibuf_range measures 21 to 34 kOhm at the buffer's
* input over the corners (tree, cal switch and string) and runs its margin at each corner's own figure.
VIN INS 0 {vin}
RIN INS INP 28k
VHIGH HIGH 0 {vdd}
XBUF INP FB OUT HIGH 0 0 0 0 0 0 HIGH HIGH HIGH HIGH HIGH IB_A ITRIM_A VDDA 0 ibuf

* FB is tied to OUT through the injection source of the loop gain
VINJ FB OUT dc 0 ac 1

* fine string to buffer B one coarse unit higher, comparator and wire
RSTR OUT FAR 900k
VFAR FAR 0 {vin+0.046875}
CL OUT 0 250f

.control
save v(out) v(fb)
ac dec 40 1k 1g
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let pm = 180+phase_ugf
echo "pm_deg = $&pm"
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
