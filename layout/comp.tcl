# Layout of comp: preamp pair and rppd loads at the bottom, latch and logic in two rows above
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comp.tcl

set out build/layout
file mkdir $out

# Geometry helpers, coordinates in um
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {type x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stacked vias from metal1 up to metal4, pads sized for the metal2 and metal3 minimum area
proc stack {x y} {
    foreach type {via1 via2 via3} { via $type $x $y 0.4 }
}

# Four sides of a frame of the given width on one layer
proc frame {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# Tie ring: diffusion of the given width, a contact band inset from both edges
proc ring {diff contact x1 y1 x2 y2 width inset} {
    frame $diff $x1 $y1 $x2 $y2 $width
    frame $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
        [expr {$width - 2 * $inset}]
}

# Kit device generators, one cell per device size
proc device {cell generator params} {
    load $cell -silent
    box values 0 0 0 0
    set defaults [sg13g2::[string map {_draw ""} $generator]_defaults]
    sg13g2::$generator [dict merge $defaults $params]
}

proc place {cell x y {orient 0}} {
    box position [um $x] [um $y]
    getcell $cell $orient child 0 0
}

set nmos {guard 0 doports 0 topc 0 botc 1}
set pmos {guard 0 doports 0 topc 1 botc 0}
device comp_n2l45 sg13_hv_nmos_draw [concat $nmos {w 2 l 0.45}]
device comp_n1l45 sg13_hv_nmos_draw [concat $nmos {w 1 l 0.45}]
device comp_n2l2 sg13_hv_nmos_draw [concat $nmos {w 2 l 2}]
device comp_p2l4 sg13_hv_pmos_draw [concat $pmos {w 2 l 0.4}]
device comp_p1l4 sg13_hv_pmos_draw [concat $pmos {w 1 l 0.4}]
device comp_p4l4 sg13_hv_pmos_draw [concat $pmos {w 4 l 0.4}]
device comp_p4l2 sg13_hv_pmos_draw [concat $pmos {w 4 l 2}]
device comp_tail sg13_hv_pmos_draw [concat $pmos {w 4 l 2 nf 2 conn_gates 1 viagate 0}]
device comp_pair_up sg13_hv_pmos_draw [concat $pmos {w 10 l 1 nf 12 conn_gates 1 viagate 0}]
device comp_pair_down sg13_hv_pmos_draw {guard 0 doports 0 topc 0 botc 1 w 10 l 1 nf 12 conn_gates 1 viagate 0}
set segment 67.5
device comp_rppd rppd_draw [list w 0.5 l $segment bar 0 guard 0 doports 0]
device comp_mim cap_cmim_draw {w 5.8 l 5.8 doports 0}

load comp -silent
box values 0 0 0 0

# Floorplan
set width 82.0
set height 74.0
set axis 39.0
set yn 54.8
set yp 65.2
set yrow2 27.5
set yrow1 40.1

# Terminal offsets of the row devices: stripe x, stripe end towards the channel,
# metal1 stripe end towards the rail, gate pad end towards the gate channel
array set terminal {
    comp_n2l45 {0.415 1.065 1.025 -1.27}
    comp_n1l45 {0.415 0.565 0.525 -0.77}
    comp_n2l2  {1.19 1.065 1.025 -1.27}
    comp_p2l4  {0.39 -0.96 -1.025 1.27}
    comp_p1l4  {0.39 -0.46 -0.525 0.77}
    comp_p4l4  {0.39 -1.96 -2.025 2.27}
    comp_p4l2  {1.19 -2.065 -2.025 2.27}
}

# Routing channels: C0 under the NMOS row, C1 between the rows, C2 over the PMOS row.
# Each net has a hand-assigned metal3 track in each channel it uses.
array set track_y {
    C0 {51.6 51.0 50.4 49.8 49.2 48.6 48.0}
    C1 {58.1 58.7 59.3 59.9}
    C2 {70.6 71.2 71.8 72.4 73.0 73.6}
}
array set track {
    C0,IB 0 C0,clkb 0 C0,clk 0 C0,set_n 0 C0,reset_n 0
    C0,STROBE 1 C0,reset_p 1
    C0,set_p 2 C0,q 2
    C0,qb 3
    C0,EN 5
    C0,pap 6 C0,pan 6
    C1,IB 0 C1,bias_sw 0 C1,gate_mid 0 C1,set_p 0 C1,latch_tail 0 C1,reset_p 0
    C1,set_mid 0 C1,reset_low 0 C1,OUT 0
    C1,pbias 1 C1,clkb 1 C1,xn 1 C1,xp 1 C1,set_n 1 C1,q 1 C1,reset_n 1 C1,reset_mid 1
    C1,outn 2 C1,outp 2 C1,qb 2
    C1,clk 3
    C2,pbias 0 C2,EN 0 C2,STROBE 0 C2,clkb 0 C2,set_n 0 C2,reset_n 0 C2,EN_right 0
    C2,clk 1 C2,reset_p 1
    C2,set_p 4 C2,q 4
    C2,qb 5
}

# The latch outputs cross over at the axis in C0 and C2: each runs half its length on
# either track, so both see the same neighbours and carry the same load.
array set track {
    C0,outn,L 3 C0,outn,R 4 C0,outp,L 4 C0,outp,R 3
    C2,outn,L 2 C2,outn,R 3 C2,outp,L 3 C2,outp,R 2
}

proc key_of {channel net x} {
    global track axis
    if {[info exists track($channel,$net,L)]} {
        return $channel,$net,[expr {$x < $axis ? "L" : "R"}]
    }
    return $channel,$net
}

proc track_of {channel net {x 0}} {
    global track track_y
    return [lindex $track_y($channel) $track([key_of $channel $net $x])]
}

# Record a point on a track, then drop a metal2 wire to it with a via2
proc land {channel net x y} {
    global span
    set ty [track_of $channel $net $x]
    vwire metal2 $x $y $ty 0.2
    via via2 $x $ty
    lappend span([key_of $channel $net $x]) $x
}

# NMOS row: name cell x left right gate
set nrow {
    MB1  comp_n2l2   4.5 IB         VSS        IB
    MB2  comp_n2l2  10.5 VSS        bias_sw    IB
    MB3  comp_n2l45 16.5 bias_sw    pbias      EN
    MG6  comp_n2l45 19.5 VSS        clk        clkb
    MG4  comp_n2l45 22.5 VSS        gate_mid   EN
    MG3  comp_n2l45 25.5 gate_mid   clkb       STROBE
    MQ2  comp_n1l45 28.5 set_p      VSS        outn
    ML3  comp_n2l45 31.5 outn       xn         outp
    ML1  comp_n2l45 34.5 xn         latch_tail pap
    ML0a comp_n2l45 37.5 VSS        latch_tail clk
    ML0b comp_n2l45 40.5 latch_tail VSS        clk
    ML2  comp_n2l45 43.5 latch_tail xp         pan
    ML4  comp_n2l45 46.5 xp         outp       outn
    MQ6  comp_n1l45 49.5 VSS        reset_p    outp
    MQ4  comp_n1l45 52.5 VSS        set_n      set_p
    MS4  comp_n2l45 55.5 VSS        set_mid    qb
    MS3  comp_n2l45 58.5 set_mid    q          set_n
    MQ8  comp_n1l45 61.5 VSS        reset_n    reset_p
    MS10 comp_n2l45 64.5 VSS        reset_low  EN
    MS9  comp_n2l45 67.5 reset_low  reset_mid  q
    MS8  comp_n2l45 70.5 reset_mid  qb         reset_n
    MO2  comp_n2l45 73.5 VSS        OUT        qb
}

# PMOS row
set prow {
    MB4  comp_p4l2 12.0 pbias   VDDA    pbias
    MB5  comp_p1l4 15.0 VDDA    pbias   EN
    MG2  comp_p2l4 18.0 VDDA    clkb    EN
    MG1  comp_p2l4 21.0 clkb    VDDA    STROBE
    MG5  comp_p4l4 24.0 VDDA    clk     clkb
    MQ1  comp_p2l4 27.0 set_p   VDDA    outn
    ML9  comp_p1l4 30.0 VDDA    xn      clk
    ML7  comp_p1l4 33.0 outn    VDDA    clk
    ML5  comp_p2l4 36.0 VDDA    outn    outp
    ML6  comp_p2l4 42.0 outp    VDDA    outn
    ML8  comp_p1l4 45.0 VDDA    outp    clk
    ML10 comp_p1l4 48.0 xp      VDDA    clk
    MQ5  comp_p2l4 51.0 VDDA    reset_p outp
    MQ3  comp_p2l4 54.0 set_n   VDDA    set_p
    MS1  comp_p2l4 57.0 VDDA    q       set_n
    MS2  comp_p2l4 60.0 q       VDDA    qb
    MQ7  comp_p2l4 63.0 reset_n VDDA    reset_p
    MS5  comp_p2l4 66.0 VDDA    qb      reset_n
    MS6  comp_p2l4 69.0 qb      VDDA    q
    MS7  comp_p2l4 72.0 qb      VDDA    EN_right
    MO1  comp_p4l4 75.0 OUT     VDDA    qb
}

# Rails of the rows: metal1 contact bands of the tie rings
set nrail_top 57.2
set prail_bottom 61.5

foreach {name cell x left right gate} $nrow {
    place $cell $x $yn
    lassign $terminal($cell) sx sd_end m1_end gate_end
    foreach net [list $left $right] side {-1 1} {
        set sdx [expr {$x + $side * $sx}]
        if {$net eq "VSS"} {
            vwire metal1 $sdx [expr {$yn + $m1_end - 0.15}] $nrail_top
        } else {
            land C1 $net $sdx [expr {$yn + $sd_end - 0.1}]
        }
    }
    land C0 $gate $x [expr {$yn + $gate_end + 0.1}]
}

foreach {name cell x left right gate} $prow {
    place $cell $x $yp
    lassign $terminal($cell) sx sd_end m1_end gate_end
    foreach net [list $left $right] side {-1 1} {
        set sdx [expr {$x + $side * $sx}]
        if {$net eq "VDDA"} {
            vwire metal1 $sdx [expr {$yp + $m1_end + 0.15}] $prail_bottom
        } else {
            land C1 $net $sdx [expr {$yp + $sd_end + 0.1}]
        }
    }
    land C2 $gate $x [expr {$yp + $gate_end - 0.1}]
}

# Feedthroughs on metal4 between the channels: net x channels
set feedthroughs {
    IB        2.7  {C0 C1}
    EN       15.8  {C0 C2}
    STROBE   20.4  {C0 C2}
    clkb     21.8  {C0 C1 C2}
    set_p    26.5  {C0 C1 C2}
    outn     33.8  {C0 C1 C2}
    clk      39.0  {C0 C1 C2}
    outp     44.2  {C0 C1 C2}
    reset_p  51.4  {C0 C1 C2}
    set_n    54.3  {C0 C1 C2}
    q        60.3  {C0 C1 C2}
    reset_n  63.3  {C0 C1 C2}
    qb       72.3  {C0 C1 C2}
    EN       73.2  {C0 C2}
}
proc feedthrough {net x channels {extra {}}} {
    global span
    set ys $extra
    foreach channel $channels {
        set local $net
        if {$channel eq "C2" && $net eq "EN" && $x > 40} { set local EN_right }
        set y [track_of $channel $local $x]
        via via3 $x $y
        lappend span([key_of $channel $local $x]) $x
        lappend ys $y
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
foreach {net x channels} $feedthroughs {
    feedthrough $net $x $channels
}

# Ports on the left and right edges
set left_end 0.15
set right_end [expr {$width - 0.15}]
lappend span(C0,IB) $left_end
lappend span(C0,STROBE) $left_end
lappend span(C0,EN) $left_end
lappend span(C1,OUT) $right_end

# Clock track in C1 made symmetric about the axis, so it loads both latch outputs alike
lappend span(C1,clk) [expr {2 * $axis - 19.915}]

# Tie rings of the rows: p+ around the NMOS row, n+ in the n-well of the PMOS row
ring hvpsd hvpsc 0.5 52.3 [expr {$width - 0.5}] 57.5 0.6 0.15
rect nwell 0.3 60.3 [expr {$width - 0.3}] 70.1
ring hvnsd hvnsc 1.0 61.0 [expr {$width - 1.0}] 69.4 1.0 0.2

# Preamp pair, cross-coupled quad: A (INP, drains pan) and B (INN, drains pap)
set ucol1 [expr {$axis - 9.9}]
set ucol2 [expr {$axis + 9.9}]
place comp_pair_up $ucol1 $yrow2
place comp_pair_up $ucol2 $yrow2
place comp_pair_down $ucol1 $yrow1
place comp_pair_down $ucol2 $yrow1

set pap_x [expr {$axis - 0.7}]
set pan_x [expr {$axis + 0.7}]

# Straps on metal3 across each row: even stripes are sources, odd ones drains
proc strap {y units parity extra} {
    set xs $extra
    foreach u $units {
        for {set i $parity} {$i <= 12} {incr i 2} {
            set x [expr {$u - 8.28 + 1.38 * $i}]
            via via2 $x $y
            lappend xs $x
        }
    }
    hwire metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
set tail_x 12.81
set tail2 [expr {$yrow2 + 0.5}]
set tail1 [expr {$yrow1 - 0.5}]
strap $tail2 [list $ucol1 $ucol2] 0 $axis
strap [expr {$yrow2 - 1.0}] [list $ucol2] 1 $pan_x
strap [expr {$yrow2 + 2.0}] [list $ucol1] 1 $pap_x
strap $tail1 [list $ucol1 $ucol2] 0 [list $axis $tail_x]
strap [expr {$yrow1 + 1.0}] [list $ucol1] 1 $pan_x
strap [expr {$yrow1 - 2.0}] [list $ucol2] 1 $pap_x

# Tail source with its own gate feed from pbias
place comp_tail $tail_x $yrow1
via via2 $tail_x $tail1
set pbias_x 14.0
set pbias_y [expr {$yrow1 + 2.125}]
stack $pbias_x $pbias_y
feedthrough pbias $pbias_x {C1 C2} [list $pbias_y]
hwire metal1 $yrow1 1.5 [expr {$tail_x - 2.38}]
foreach dx {-2.38 2.38} {
    vwire metal2 [expr {$tail_x + $dx}] [expr {$yrow1 - 1.9}] [expr {$yrow1 - 2.5}] 0.2
}
hwire metal2 [expr {$yrow1 - 2.5}] [expr {$tail_x - 2.38}] [expr {$tail_x + 2.38}]

# Inputs between the rows: INP on metal2 at y_inp, INN at y_inn
set y_inn 33.3
set y_inp 34.0
set bar2 [expr {$yrow2 + 5.125}]
set bar1 [expr {$yrow1 - 5.125}]
set a1_x [expr {$ucol1 - 0.69}]
set b1_x [expr {$ucol2 - 0.69}]
set b2_x [expr {$ucol1 - 0.69}]
set a2_x [expr {$ucol2 - 2.07}]
via via1 $a1_x $bar1
vwire metal2 $a1_x $bar1 $y_inp
vwire metal1 $b1_x $bar1 $y_inn
via via1 $b1_x $y_inn
via via1 $b2_x $bar2
vwire metal2 $b2_x $bar2 $y_inn
vwire metal1 $a2_x $bar2 $y_inp
via via1 $a2_x $y_inp
hwire metal2 $y_inp $left_end $a2_x
hwire metal2 $y_inn $b2_x $right_end

# Tail vertical on metal4 at the axis, pap and pan beside it
vwire metal4 $axis $tail2 $tail1
foreach y [list $tail2 $tail1] { via via3 $axis $y }

# Loads: ten rppd strips, A on 1 4 5 8, B on 2 3 6 7, dummies on 0 and 9
set strip_y0 2.5
set strip_pitch 1.5
for {set j 0} {$j < 10} {incr j} {
    place comp_rppd $axis [expr {$strip_y0 + $j * $strip_pitch}] 90
}
proc sy {j} { return [expr {$::strip_y0 + $j * $::strip_pitch}] }
set xl [expr {$axis - $segment / 2.0 - 0.24}]
set xr [expr {$axis + $segment / 2.0 + 0.24}]
set vss_band 0.8
set vdda_band [expr {$width - 1.5}]

# The generator's metal2 end pads are under the minimum area: enlarge them
for {set j 0} {$j < 10} {incr j} {
    foreach x [list $xl $xr] { via metal2 $x [sy $j] 0.4 }
}

# Series links: metal1 between neighbours, metal3 across other strips
vwire metal1 $xl [sy 4] [sy 5]
vwire metal1 $xl [sy 7] [sy 9]
vwire metal1 $xr [sy 2] [sy 3]
vwire metal1 $xr [sy 6] [sy 7]
foreach {x j1 j2} [list $xl 3 6 $xr 1 4 $xr 5 8] {
    via via2 $x [sy $j1]
    via via2 $x [sy $j2]
    vwire metal3 $x [sy $j1] [sy $j2]
}
foreach j {0 7 9} { hwire metal1 [sy $j] $vss_band $xl }
foreach j {0 9} { hwire metal1 [sy $j] $xr [expr {$width - $vss_band}] }

# Load ends to the pair drains
via via2 $xl [sy 1]
hwire metal3 [sy 1] $xl $pan_x
via via3 $pan_x [sy 1]
via via2 $xl [sy 2]
hwire metal3 [sy 2] $xl $pap_x
via via3 $pap_x [sy 2]
foreach {x net} [list $pap_x pap $pan_x pan] {
    set y [track_of C0 $net]
    via via3 $x $y
    lappend span(C0,$net) $x
}
foreach y [list [expr {$yrow2 + 2.0}] [expr {$yrow1 - 2.0}]] { via via3 $pap_x $y }
foreach y [list [expr {$yrow2 - 1.0}] [expr {$yrow1 + 1.0}]] { via via3 $pan_x $y }
vwire metal4 $pap_x [sy 2] [track_of C0 pap]
vwire metal4 $pan_x [sy 1] [track_of C0 pan]

# Output capacitor over the pair centre: bottom plate pan, top plate pap
set ycap [expr {($yrow1 + $yrow2) / 2.0}]
place comp_mim $axis $ycap
via via4 $pan_x $ycap
rect metal6 [expr {$pap_x - 0.82}] [expr {$ycap + 2.2}] [expr {$pap_x + 0.82}] [expr {$ycap + 6.8}]
rect metal5 [expr {$pap_x - 0.65}] [expr {$ycap + 4.6}] [expr {$pap_x + 0.65}] [expr {$ycap + 6.6}]
rect via5 [expr {$pap_x - 0.65}] [expr {$ycap + 5.3}] [expr {$pap_x + 0.65}] [expr {$ycap + 6.6}]
via via4 $pap_x [expr {$ycap + 4.9}]

# Tie rings of the analog block
ring hvpsd hvpsc 0.5 0.5 [expr {$width - 0.5}] 18.0 0.6 0.15
rect nwell 0.3 19.3 [expr {$width - 0.3}] 48.2
ring hvnsd hvnsc 1.0 20.0 [expr {$width - 1.0}] 47.5 1.0 0.2

# Channel tracks, with the crossover of the latch outputs. Both jogs have the same shape
# about the axis, outn on metal2 and outp on metal4, so the two loads stay equal.
set jog 0.4
set cross_left [expr {$axis - $jog}]
set cross_right [expr {$axis + $jog}]
foreach channel {C0 C2} {
    foreach {net layer contact} {outn metal2 via2 outp metal4 via3} {
        lappend span($channel,$net,L) $cross_left
        lappend span($channel,$net,R) $cross_right
        set yl [track_of $channel $net 0]
        set yr [track_of $channel $net $width]
        via $contact $cross_left $yl
        hwire $layer $yl $cross_left $cross_right
        vwire $layer $cross_right $yl $yr
        via $contact $cross_right $yr
    }
}
foreach key [array names span] {
    lassign [split $key ,] channel net side
    set x [expr {$side eq "R" ? $width : 0}]
    set y [track_of $channel $net $x]
    hwire metal3 $y [tcl::mathfunc::min {*}$span($key)] [tcl::mathfunc::max {*}$span($key)]
}

# Supply straps on metal4 at both edges, tied to every ring of their net
rect metal4 0.0 0.0 2.0 $height
rect metal4 [expr {$width - 2.0}] 0.0 $width $height
foreach y {4.0 9.0 14.0 54.9} { stack $vss_band $y }
foreach y {24.0 28.0 40.0 44.0 65.2} { stack $vdda_band $y }

# Port labels on the edge metal
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
foreach {name layer x1 y1 x2 y2} [list \
        INP metal2 0.0 [expr {$y_inp - 0.15}] 0.3 [expr {$y_inp + 0.15}] \
        INN metal2 [expr {$width - 0.3}] [expr {$y_inn - 0.15}] $width [expr {$y_inn + 0.15}] \
        STROBE metal3 0.0 [expr {[track_of C0 STROBE] - 0.15}] 0.3 [expr {[track_of C0 STROBE] + 0.15}] \
        EN metal3 0.0 [expr {[track_of C0 EN] - 0.15}] 0.3 [expr {[track_of C0 EN] + 0.15}] \
        OUT metal3 [expr {$width - 0.3}] [expr {[track_of C1 OUT] - 0.15}] $width [expr {[track_of C1 OUT] + 0.15}] \
        IB metal3 0.0 [expr {[track_of C0 IB] - 0.15}] 0.3 [expr {[track_of C0 IB] + 0.15}] \
        VDDA metal4 [expr {$width - 2.0}] 0.0 $width 2.0 \
        VSS metal4 0.0 0.0 2.0 2.0] {
    pin $name $layer $x1 $y1 $x2 $y2
}

gds write $out/comp.gds

# Magic writes rppd without EXTBlock: add it to the resistor cell, 0.18 um around its poly
exec python3 -c {
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
cell = layout.cell("comp_rppd")
poly = db.Region(cell.shapes(layout.layer(5, 0))) + db.Region(cell.shapes(layout.layer(128, 0)))
grown = poly.merged().sized(int(round(0.18 / layout.dbu)))
cell.shapes(layout.layer(111, 0)).insert(grown)
layout.write(path)
} $out/comp.gds

quit -noprompt
