# ibuf layout: kit device generators placed and wired by hand-chosen coordinates
# Run from the project root, see signoff/ibuf.toml for the checks.

set out build/layout
file mkdir $out

# EXTBlock over the rppd body
# Magic writes no EXTBlock (111/0) for rppd, so the marker is written as a
# one-box GDS cell here and read back read-only, which keeps its layer.
proc gdsrecord {type data} {
    binary format Sa* [expr {[string length $data] + 4}] [binary format H4 $type]$data
}

proc gdsname {name} {
    if {[string length $name] % 2} {append name "\0"}
    return $name
}

proc gdsbox {file cell layer datatype x1 y1 x2 y2} {
    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set xy {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        append xy [binary format II [expr {round($x * 1000)}] [expr {round($y * 1000)}]]
    }
    set gds [gdsrecord 0002 [binary format S 600]]
    append gds [gdsrecord 0102 $date] [gdsrecord 0206 [gdsname $cell]]
    append gds [gdsrecord 0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A51]]
    append gds [gdsrecord 0502 $date] [gdsrecord 0606 [gdsname $cell]]
    append gds [gdsrecord 0800 {}] [gdsrecord 0D02 [binary format S $layer]]
    append gds [gdsrecord 0E02 [binary format S $datatype]] [gdsrecord 1003 $xy]
    append gds [gdsrecord 1100 {}] [gdsrecord 0700 {}] [gdsrecord 0400 {}]
    set chan [open $file wb]
    puts -nonewline $chan $gds
    close $chan
}

set rzlength 24.0
gdsbox $out/ibuf_extblock.gds ibuf_extblock 111 0 -2.18 [expr {-$rzlength / 2.0 - 0.61}] 2.18 [expr {$rzlength / 2.0 + 0.61}]
gds readonly true
gds read $out/ibuf_extblock.gds

cellname create ibuf
load ibuf -silent
units microns
snap internal
drc off

# Source and drain strips carry metal1 only, down to a via1 at their lower
# end, which keeps the coupling between neighbouring strips low
set stripvias 0
set strips {}
set taps {}
set rails {}
set row none

proc shape {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc inside {v lo hi} {
    expr {$v >= $lo - 1e-6 && $v <= $hi + 1e-6}
}

# One MOS device with its gate contacts on top only, so that the source and
# drain strips can be carried down past the device into the channel below.
# Origin (x, y) is the generator's, the diffusion centre lies 0.095 um lower.
proc mos {kind x y w l nf gate nets} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$kind w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 viagate 0 viasrc $::stripvias viadrn $::stripvias]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    set yd [expr {$y - 0.095}]
    set p [expr {$l + 0.38}]
    if {[llength $nets] == 2 && $nf > 1} {
        set alt $nets
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} {lappend nets [lindex $alt [expr {$k % 2}]]}
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x - $nf * $p / 2.0 + $k * $p}]
        lappend ::strips [list [lindex $nets $k] $sx [expr {$yd - $w / 2.0 + 0.03}] \
            [expr {$yd + $w / 2.0 - 0.03}] $::row [expr {$::stripvias == 0}]]
    }
    lappend ::taps [list $gate $x [expr {$yd + $w / 2.0}] $::row]
    return [expr {$x + $nf * $p / 2.0 + 0.15}]
}

# A row of devices left to right from x0, 0.6 um of space between diffusions
proc devrow {kind x0 y w l items} {
    set x $x0
    set p [expr {$l + 0.38}]
    foreach item $items {
        lassign $item nf gate nets
        set half [expr {$nf * $p / 2.0 + 0.15}]
        set x [expr {$x + $half}]
        mos $kind $x $y $w $l $nf $gate $nets
        if {$gate eq "DUMMY"} {dummygate $x $y $w $l}
        set x [expr {$x + $half + 0.6}]
    }
    return [expr {$x - 0.6}]
}

proc rowwidth {l items} {
    set p [expr {$l + 0.38}]
    set width -0.6
    foreach item $items {
        set width [expr {$width + [lindex $item 0] * $p + 0.3 + 0.6}]
    }
    return $width
}

# Metal3 track; via2 on every strip of the net in this row that it crosses,
# either over the device body or, for a track below the device, at the end
# of a metal2 drop from the strip's lower end
proc rail {net x1 x2 y1 y2 {rowname {}}} {
    if {$rowname eq {}} {set rowname $::row}
    shape metal3 $x1 $y1 $x2 $y2
    lappend ::rails [list $net $x1 $x2 $y1 $y2]
    foreach s $::strips {
        lassign $s snet sx slo shi srow bare
        if {$snet ne $net || $srow ne $rowname || ![inside $sx $x1 $x2]} continue
        if {$slo <= $y1 && $shi >= $y2 && !$bare} {
            shape via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
        } elseif {$y2 < $slo && $bare} {
            shape metal2 [expr {$sx - 0.15}] [expr {$y1 - 0.05}] [expr {$sx + 0.15}] [expr {$slo + 0.44}]
            shape via1 [expr {$sx - 0.1}] [expr {$slo + 0.09}] [expr {$sx + 0.1}] [expr {$slo + 0.39}]
            shape via2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] $y2
        }
    }
}

# Metal4 trunks of the signal nets near the axis, by centre
set spine {G1 -12.0 VBP -8.0 AD1 -7.0 IB -6.0 MG -4.0 X1 -2.0 G2 0.0 X2 2.0
    OUT 4.0 NPX 6.0 AD2 7.0 VCP 8.0 VCN 10.5 ITRIM 20.0}

# Extent of a track: the strips of its net in this row and its trunk
proc netspan {net} {
    set xs {}
    if {[dict exists $::spine $net]} {
        set x [dict get $::spine $net]
        lappend xs [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
    foreach s $::strips {
        lassign $s snet sx slo shi srow
        if {$snet eq $net && $srow eq $::row} {lappend xs $sx}
    }
    set xs [lsort -real $xs]
    list [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
}

# Gate rail in metal3 above the gate contacts; each gate of the net in this
# row gets a metal1 riser, a via1 and via2 stack, and a metal3 stub up to it
proc grail {net x1 x2 y1 y2 {rowname {}}} {
    if {$rowname eq {}} {set rowname $::row}
    shape metal3 $x1 $y1 $x2 $y2
    lappend ::rails [list $net $x1 $x2 $y1 $y2]
    foreach t $::taps {
        lassign $t tnet tx top trow
        if {$tnet ne $net || $trow ne $rowname || ![inside $tx $x1 $x2]} continue
        gatetap $tx $top
        shape metal3 [expr {$tx - 0.15}] [expr {$top + 0.45}] [expr {$tx + 0.15}] $y2
    }
}

proc gatetap {x top} {
    shape metal1 [expr {$x - 0.25}] [expr {$top + 0.15}] [expr {$x + 0.25}] [expr {$top + 0.85}]
    shape metal2 [expr {$x - 0.25}] [expr {$top + 0.35}] [expr {$x + 0.25}] [expr {$top + 0.85}]
    shape via1 [expr {$x - 0.1}] [expr {$top + 0.5}] [expr {$x + 0.1}] [expr {$top + 0.7}]
    shape via2 [expr {$x - 0.1}] [expr {$top + 0.5}] [expr {$x + 0.1}] [expr {$top + 0.7}]
}

# Metal4 trunk over every metal3 rail of its net that spans it, with a via3
# on each; ylo and yhi stretch it further, to a port or a capacitor tab
proc trunk {net x1 x2 {ylo {}} {yhi {}}} {
    set hits {}
    foreach r $::rails {
        lassign $r rnet rx1 rx2 ry1 ry2
        if {$rnet ne $net || $rx1 > $x1 + 1e-6 || $rx2 < $x2 - 1e-6} continue
        lappend hits [list $ry1 $ry2]
        if {$ylo eq {} || $ry1 < $ylo} {set ylo $ry1}
        if {$yhi eq {} || $ry2 > $yhi} {set yhi $ry2}
    }
    shape metal4 $x1 $ylo $x2 $yhi
    foreach h $hits {
        lassign $h ry1 ry2
        shape via3 [expr {$x1 + 0.05}] [expr {$ry1 + 0.05}] [expr {$x2 - 0.05}] [expr {$ry2 - 0.05}]
    }
}

# Substrate tie and n-well tie strips on a contact box
proc ptie {x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    sg13g2::hvsubconn_draw
}

proc ntie {x1 y1 x2 y2} {
    shape hvnsc $x1 $y1 $x2 $y2
    shape hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    shape metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Ring of ties whose contact centre line is the given box
proc ring {kind x1 y1 x2 y2 {width 0.36}} {
    set h [expr {$width / 2.0}]
    set tie [expr {$kind eq "p" ? "ptie" : "ntie"}]
    $tie [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    $tie [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    $tie [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    $tie [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Stack of via1 and via2 where a metal3 track crosses a vertical tie strip at x
proc stack {x y1 y2} {
    shape metal2 [expr {$x - 0.3}] [expr {$y1 - 0.1}] [expr {$x + 0.3}] [expr {$y2 + 0.1}]
    shape via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    shape via2 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# Metal3 tracks under a row, 0.6 um apart from base down. The supply runs the whole width with
# via stacks at its ring, a net in spans takes the span given, and any other net spans its strips.
proc tracks {base nets supply ring {spans {}}} {
    set half [expr {$supply eq "VSS" ? $::vssx + 3.0 : 117.0}]
    set t 0
    foreach net $nets {
        set y2 [expr {$base - 0.5 - 0.6 * $t}]
        set y1 [expr {$y2 - 0.3}]
        if {$net eq $supply} {
            rail $net [expr {-$half}] $half $y1 $y2
            foreach x $ring {stack $x $y1 $y2}
        } elseif {[dict exists $spans $net]} {
            rail $net {*}[dict get $spans $net] $y1 $y2
        } else {
            rail $net {*}[netspan $net] $y1 $y2
        }
        incr t
    }
}

# Short a dummy's gate to its left strip in metal1
proc dummygate {x y w l} {
    set yd [expr {$y - 0.095}]
    set sx [expr {$x - ($l + 0.38) / 2.0}]
    shape metal1 [expr {$sx - 0.15}] [expr {$yd + $w / 2.0 - 0.2}] [expr {$x - $l / 2.0 + 0.3}] [expr {$yd + $w / 2.0 + 0.25}]
}

# Fold sinks and the bias mirror
# Rows from the bottom: XMNB and XMNP, then the sinks in two ABBA rows.
# A is XMS1 on X1, B is XMS2 on X2; every row has a dummy at each end.
set nb 20.0
set sinkrows [list \
    bias $nb {{1 DUMMY {VSS VSS}} {5 IB {VSS IB}} {5 IB {VSS NPX}} {5 IB {NPX VSS}} {5 IB {IB VSS}} {1 DUMMY {VSS VSS}}} {VSS IB NPX} \
    sink2 [expr {$nb + 26.0}] {{1 DUMMY {VSS VSS}} {11 IB {VSS X2}} {11 IB {VSS X1}} {11 IB {X1 VSS}} {11 IB {X2 VSS}} {1 DUMMY {VSS VSS}}} {X1 VSS X2} \
    sink1 [expr {$nb + 52.0}] {{1 DUMMY {VSS VSS}} {11 IB {VSS X1}} {11 IB {VSS X2}} {11 IB {X2 VSS}} {11 IB {X1 VSS}} {1 DUMMY {VSS VSS}}} {X1 VSS X2}]
set n1x 105.5
set vssx 108.0
foreach {row yd items tracks} $sinkrows {
    set width [rowwidth 4 $items]
    set x0 [expr {-$width / 2.0}]
    devrow nmos $x0 [expr {$yd + 0.095}] 20 4 $items
    set t 0
    foreach net $tracks {
        set y2 [expr {$yd - 10.5 - 1.2 * $t}]
        set y1 [expr {$y2 - 0.3}]
        if {$net eq "VSS"} {
            rail VSS [expr {-$vssx - 3.0}] [expr {$vssx + 3.0}] $y1 $y2
            stack -$n1x $y1 $y2
            stack $n1x $y1 $y2
        } else {
            rail $net $x0 [expr {-$x0}] $y1 $y2
        }
        incr t
    }
    grail IB [expr {$x0 + 5.0}] [expr {-$x0 - 5.0}] [expr {$yd + 10.45}] [expr {$yd + 10.75}]
}
set n1top [expr {$nb + 52.0 + 11.5}]
ring p -$n1x [expr {$nb - 14.0}] $n1x $n1top
foreach yd [list $nb [expr {$nb + 26.0}]] {
    ptie -$n1x [expr {$yd + 11.5 - 0.18}] $n1x [expr {$yd + 11.5 + 0.18}]
}

# Cascodes, boosters, bias helpers and trim switches
set n2ring [expr {$n1top + 3.0}]
set n2x1 -22.0
set n2x2 56.0

# Cascode row: XMC1 (A) and XMC2 (B) interleaved ABBA, then XMNPC and XMNCP
set row casc
set bc [expr {$n2ring + 5.5}]
set yc [expr {$bc + 10.0 + 0.095}]
devrow nmos -6.54 $yc 20 1 {{1 DUMMY {VSS VSS}} {1 G1 {X1 MG}} {1 G2 {X2 OUT}} {1 G2 {OUT X2}} {1 G1 {MG X1}} {1 DUMMY {VSS VSS}}}
devrow nmos 9.0 $yc 20 1 {{2 VCN {VBP NPX}}}
devrow nmos -18.6 $yc 20 4 {{2 IB {VSS VCP}}}
set top [expr {$bc + 20.0}]
grail G2 -1.64 1.64 [expr {$top + 0.45}] [expr {$top + 0.75}]
grail G1 -12.6 3.92 [expr {$top + 1.2}] [expr {$top + 1.5}]
grail VCN 10.03 11.03 [expr {$top + 0.45}] [expr {$top + 0.75}]
grail IB -14.6 -5.75 [expr {$top + 0.45}] [expr {$top + 0.75}]
tracks $bc {X1 VSS X2 VBP MG VCP OUT NPX} VSS [list $n2x1 $n2x2]
set tiec [expr {$top + 1.6}]
ptie $n2x1 [expr {$tiec - 0.18}] $n2x2 [expr {$tiec + 0.18}]

# Booster and bias helpers, tops aligned
set row misc
set bm [expr {$top + 7.4}]
set topm [expr {$bm + 10.0}]
set x -14.18
foreach {w l gate nets} {
    10 1 VCN {VDDA G1}
    4 4 AD1 {G1 VSS}
    4 4 AD1 {VSS AD1}
    2.2 2 VCN {VCN VSS}
    4 4 AD2 {AD2 VSS}
    4 4 AD2 {VSS G2}
    10 1 VCN {G2 VDDA}
} {
    set half [expr {($l + 0.68) / 2.0}]
    set x [expr {$x + $half}]
    mos nmos $x [expr {$topm - $w / 2.0 + 0.095}] $w $l 1 $gate $nets
    set x [expr {$x + $half + 0.6}]
}
mos nmos 17.34 [expr {$topm - 4.0 + 0.095}] 8 4 1 ITRIM {ITRIM VSS}
mos nmos 22.62 [expr {$topm - 4.0 + 0.095}] 8 4 1 ITRIM {VSS VTP}
grail AD1 -10.06 -3.78 [expr {$topm + 0.45}] [expr {$topm + 0.75}]
grail AD2 3.78 10.06 [expr {$topm + 0.45}] [expr {$topm + 0.75}]
grail ITRIM 16.84 23.12 [expr {$topm + 0.45}] [expr {$topm + 0.75}]
grail VCN -13.84 13.84 [expr {$topm + 1.2}] [expr {$topm + 1.5}]
tracks $bm {VSS VDDA G1 G2 AD1 AD2 VCN ITRIM VTP} VSS [list $n2x1 $n2x2] {VDDA {-117.0 117.0} VTP {-20.0 56.0}}
set tiec [expr {$topm + 1.6}]
ptie $n2x1 [expr {$tiec - 0.18}] $n2x2 [expr {$tiec + 0.18}]

# Trim switches: XMSL on X1 and XMSH on X2 share their unit's drain
set row switch
set bs [expr {$topm + 2.0 + 0.9 * 9}]
set tops [expr {$bs + 1.0}]
set switchx {}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {27.0 + 4.6 * $k}]
    mos nmos $x [expr {$bs + 0.5 + 0.095}] 1 0.45 1 TRIMB$k [list X1 TD$k]
    mos nmos [expr {$x + 2.3}] [expr {$bs + 0.5 + 0.095}] 1 0.45 1 TRIM$k [list TD$k X2]
    grail TRIMB$k [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$tops + 0.45}] [expr {$tops + 0.75}]
    grail TRIM$k [expr {$x + 1.9}] [expr {$x + 2.7}] [expr {$tops + 0.45}] [expr {$tops + 0.75}]
    lappend switchx TRIMB$k $x TRIM$k [expr {$x + 2.3}]
}
set t 0
foreach net {X1 TD0 TD1 TD2 TD3 TD4 {} TD5 X2} {
    set y2 [expr {$bs - 0.5 - 0.9 * $t}]
    if {$net eq {}} {incr t; continue}
    set y1 [expr {$y2 - 0.3}]
    if {$net in {X1 X2}} {
        rail $net {*}[netspan $net] $y1 $y2
    } else {
        rail $net 25.0 67.0 $y1 $y2
    }
    incr t
}
set n2top [expr {$tops + 2.0}]
ring p $n2x1 $n2ring $n2x2 $n2top

# Clamps XMXK1 and XMXK2, each in its own well on its fold node
foreach {net x nets ry} {X1 -32.0 {VSS X1} -1.5 X2 40.0 {X2 VSS} -0.6} {
    set row clamp$net
    set yd [expr {$bc + 10.0}]

    # The clamps take their rails over the body, so their strips keep metal2
    set stripvias 100
    mos pmos $x [expr {$yd + 0.095}] 4 0.5 1 VSS $nets
    set stripvias 0
    set side [expr {$net eq "X1" ? -1 : 1}]
    set far [expr {$side * ($vssx + 3.0)}]
    set rx1 [expr {$x - 3.0}]
    set rx2 [expr {$x + 3.0}]
    shape nwell [expr {$rx1 - 1.0}] [expr {$yd - 5.0}] [expr {$rx2 + 1.0}] [expr {$yd + 5.0}]
    ring n $rx1 [expr {$yd - 4.0}] $rx2 [expr {$yd + 4.0}]
    if {$side < 0} {
        rail $net [expr {$x - 0.6}] 2.5 [expr {$yd + $ry}] [expr {$yd + $ry + 0.3}]
        rail VSS $far [expr {$x + 0.1}] [expr {$yd + 0.9}] [expr {$yd + 1.2}]
        grail VSS [expr {$far - 0.5}] [expr {$x + 0.5}] [expr {$yd + 2.45}] [expr {$yd + 2.75}]
    } else {
        rail $net -2.5 [expr {$x + 0.6}] [expr {$yd + $ry}] [expr {$yd + $ry + 0.3}]
        rail VSS [expr {$x - 0.1}] $far [expr {$yd + 0.9}] [expr {$yd + 1.2}]
        grail VSS [expr {$x - 0.5}] [expr {$far + 0.5}] [expr {$yd + 2.45}] [expr {$yd + 2.75}]
    }
    stack [expr {$x - 3.0 * $side}] [expr {$yd + $ry}] [expr {$yd + $ry + 0.3}]
}

# PMOS mirror, boosters and tail, one well on VDDA
set p2ring [expr {$n2top + 3.0}]
set p2x 70.0

# Mirror row: XMP5 (A) and XMP6 (B), then XMP7 (A) and XMP8 (B), each split
# into two halves for ABBA, then XMPCP and XMPCN
set row mirror
set bmr [expr {$p2ring + 5.0}]
set tmr [expr {$bmr + 5.0}]
devrow pmos -20.08 [expr {$tmr - 2.5 + 0.095}] 5 2 {{1 DUMMY {VDDA VDDA}} {1 MG {VDDA PA}} {1 MG {VDDA PB}} {1 MG {PB VDDA}} {1 MG {PA VDDA}} {1 DUMMY {VDDA VDDA}}}
devrow pmos 1.0 [expr {$tmr - 2.5 + 0.095}] 5 1 {{1 DUMMY {VDDA VDDA}} {1 VCP {PA MG}} {1 VCP {PB OUT}} {1 VCP {OUT PB}} {1 VCP {MG PA}} {1 DUMMY {VDDA VDDA}}}
mos pmos 17.52 [expr {$tmr - 0.5 + 0.095}] 1 5 1 VCP {VDDA VCP}
mos pmos 23.8 [expr {$tmr - 0.5 + 0.095}] 1 5 1 VCP {VDDA VCN}
grail MG -15.96 -3.5 [expr {$tmr + 0.45}] [expr {$tmr + 0.75}]
grail VCP 3.62 24.3 [expr {$tmr + 0.45}] [expr {$tmr + 0.75}]
tracks $bmr {VDDA PA PB MG OUT VCN VCP} VDDA [list -$p2x $p2x]
set tiec [expr {$tmr + 1.6}]
ntie -$p2x [expr {$tiec - 0.18}] $p2x [expr {$tiec + 0.18}]

# Boosters: XMBT, XMBA and XMBB of both sides
set row boost
set bk [expr {$tmr + 6.2}]
set tk [expr {$bk + 24.0}]
foreach {x w l gate nets} {
    -5.92 24 4 VBP {VDDA AT1}
    -1.64 20 2 X1 {G1 AT1}
    1.64 20 2 X2 {AT2 G2}
    4.92 20 2 NPX {AT1 AD1}
    8.2 20 2 NPX {AD2 AT2}
    12.48 24 4 VBP {AT2 VDDA}
} {
    mos pmos $x [expr {$tk - $w / 2.0 + 0.095}] $w $l 1 $gate $nets
}
grail X1 -2.5 -1.14 [expr {$tk + 0.45}] [expr {$tk + 0.75}]
grail X2 1.14 2.5 [expr {$tk + 0.45}] [expr {$tk + 0.75}]
grail NPX 4.42 8.7 [expr {$tk + 0.45}] [expr {$tk + 0.75}]
grail VBP -8.5 12.98 [expr {$tk + 1.2}] [expr {$tk + 1.5}]
tracks $bk {VDDA AT1 AT2 G1 G2 AD1 AD2} VDDA [list -$p2x $p2x]
set tiec [expr {$tk + 1.6}]
ntie -$p2x [expr {$tiec - 0.18}] $p2x [expr {$tiec + 0.18}]

# Tail XMPT in two halves about the bias diode XMPB
set row tail
set bt [expr {$tk + 3.8}]
set tt [expr {$bt + 10.0}]
devrow pmos -67.65 [expr {$bt + 5.0 + 0.095}] 10 4 {{1 DUMMY {VDDA VDDA}} {12 VBP {VDDA TAIL}} {4 VBP {VDDA VBP}} {12 VBP {VDDA TAIL}} {1 DUMMY {VDDA VDDA}}}
grail VBP -62.0 62.0 [expr {$tt + 0.45}] [expr {$tt + 0.75}]
tracks $bt {VDDA TAIL VBP} VDDA [list -$p2x $p2x] {TAIL {-68.0 68.0}}
set p2top [expr {$tt + 2.0}]
shape nwell [expr {-$p2x - 1.0}] [expr {$p2ring - 1.0}] [expr {$p2x + 1.0}] [expr {$p2top + 1.0}]
ring n -$p2x $p2ring $p2x $p2top

# Input pair, common centroid over two rows, in its own well on TAIL
# A is XMP1 (INP, X1) and B is XMP2 (FB, X2).
set pring [expr {$p2top + 6.5}]
set px 23.0
set bp1 [expr {$pring + 4.5}]
set tp1 [expr {$bp1 + 20.0}]
set bp2 [expr {$tp1 + 5.6}]
set tp2 [expr {$bp2 + 20.0}]
foreach {row b items lower upper} [list \
    pair1 $bp1 {{1 DUMMY {TAIL TAIL}} {10 INP {TAIL X1}} {10 FB {TAIL X2}} {10 FB {TAIL X2}} {10 INP {TAIL X1}} {1 DUMMY {TAIL TAIL}}} FB INP \
    pair2 $bp2 {{1 DUMMY {TAIL TAIL}} {10 FB {TAIL X2}} {10 INP {TAIL X1}} {10 INP {TAIL X1}} {10 FB {TAIL X2}} {1 DUMMY {TAIL TAIL}}} INP FB] {
    devrow pmos -20.88 [expr {$b + 10.0 + 0.095}] 20 0.5 $items
    set top [expr {$b + 20.0}]
    grail $lower -5.35 5.35 [expr {$top + 0.45}] [expr {$top + 0.75}]
    grail $upper -15.05 15.05 [expr {$top + 1.2}] [expr {$top + 1.5}]
    set t 0
    foreach net {X1 TAIL X2} {
        set y2 [expr {$b - 0.5 - 1.2 * $t}]
        set y1 [expr {$y2 - 0.3}]
        if {$net eq "TAIL"} {
            rail TAIL -31.0 31.0 $y1 $y2
            stack -$px $y1 $y2
            stack $px $y1 $y2
        } else {
            rail $net {*}[netspan $net] $y1 $y2
        }
        incr t
    }
}
ntie -$px [expr {$tp1 + 1.6 - 0.18}] $px [expr {$tp1 + 1.6 + 0.18}]
set pairtop [expr {$tp2 + 2.0}]
shape nwell [expr {-$px - 1.0}] [expr {$pring - 1.0}] [expr {$px + 1.0}] [expr {$pairtop + 1.0}]
ring n -$px $pring $px $pairtop

# Trim array
# Every bit and the diode are unit devices placed in pairs about the array
# centre; the outer ring and three inner pairs are dummies.
set trimx0 -45.2
set trimy0 [expr {$pairtop + 11.5}]
set pitchx 11.3
set pitchy 8.3

set pairs {}
for {set i -3} {$i <= 3} {incr i} {
    for {set j -5} {$j <= 5} {incr j} {
        if {$i > 0 || ($i == 0 && $j > 0)} {
            lappend pairs [list [expr {hypot($i * $pitchx, $j * $pitchy)}] $i $j]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
set groups {TD1 1 TD2 2 TD3 4 TD4 8 TD5 16 VTP 4}
set left $groups
set assign(0,0) TD0
foreach pr [lrange $pairs 0 end-3] {
    lassign $pr d i j
    set best {}
    set bestfrac -1
    foreach {net total} $groups {
        set remain [dict get $left $net]
        if {$remain == 0} continue
        set frac [expr {double($remain) / $total}]
        if {$frac > $bestfrac + 1e-9} {set best $net; set bestfrac $frac}
    }
    dict set left $best [expr {[dict get $left $best] - 1}]
    set assign($i,$j) $best
    set assign([expr {-$i}],[expr {-$j}]) $best
}

for {set r 0} {$r <= 12} {incr r} {
    set row trim$r
    set yd [expr {$trimy0 + $r * $pitchy}]
    for {set c 0} {$c <= 8} {incr c} {
        set x [expr {$trimx0 + $c * $pitchx}]
        set key [expr {$c - 4}],[expr {$r - 6}]
        if {[info exists assign($key)]} {
            mos pmos $x [expr {$yd + 0.095}] 1 10 1 VTP [list VDDA $assign($key)]
        } else {
            mos pmos $x [expr {$yd + 0.095}] 1 10 1 DUMMY {VDDA VDDA}
            dummygate $x [expr {$yd + 0.095}] 1 10
        }
    }
}

set trimleft [expr {$trimx0 - 5.34}]
set trimright [expr {$trimx0 + 8 * $pitchx + 5.34}]
set ringx1 [expr {$trimleft - 2.0}]
set ringx2 [expr {$trimright + 2.0}]
set ringy1 [expr {$trimy0 - 7.0}]
set ringy2 [expr {$trimy0 + 12 * $pitchy + 2.5}]
shape nwell [expr {$ringx1 - 1.0}] [expr {$ringy1 - 1.0}] [expr {$ringx2 + 1.0}] [expr {$ringy2 + 1.0}]
ring n $ringx1 $ringy1 $ringx2 $ringy2

# Well ties between the rows, joined to the ring at both ends
for {set r 0} {$r < 12} {incr r} {
    set y [expr {$trimy0 + $r * $pitchy + 2.5}]
    ntie $ringx1 [expr {$y - 0.18}] $ringx2 [expr {$y + 0.18}]
}

# Tracks below each row, only for the drains present in it, spread over the
# channel and run from the leftmost drain to its trunk on the right.  The
# drains hang on X1 and X2 through the switches, so their length and their
# coupling to each other cost loop phase margin.
set trunkx [expr {$ringx2 + 1.5}]
set drainnets {VTP TD0 TD1 TD2 TD3 TD4 TD5}
set trimtrunk {}
set i 0
foreach net $drainnets {
    dict set trimtrunk $net [expr {$trunkx + 2.0 * $i}]
    incr i
}
for {set r 0} {$r <= 12} {incr r} {
    set row trim$r
    set yd [expr {$trimy0 + $r * $pitchy}]
    set y2 [expr {$yd - 1.0}]
    rail VDDA -117.0 $trimright [expr {$y2 - 0.3}] $y2
    stack $ringx1 [expr {$y2 - 0.3}] $y2
    set first {}
    for {set c 1} {$c <= 7} {incr c} {
        set key [expr {$c - 4}],[expr {$r - 6}]
        if {![info exists assign($key)]} continue
        set net $assign($key)
        if {![dict exists $first $net]} {
            dict set first $net [expr {$trimx0 + $c * $pitchx + 5.19}]
        }
    }
    # TD5 sits two slots below VDDA, away from the other drains, and VTP at the bottom
    set present {}
    foreach net {TD0 TD1 TD2 TD3 TD4 VTP} {
        if {[dict exists $first $net]} {lappend present $net}
    }
    set k [llength $present]
    set i 0
    if {[dict exists $first TD5]} {
        set y2 [expr {$yd - 2.2}]
        rail TD5 [expr {[dict get $first TD5] - 0.5}] [expr {[dict get $trimtrunk TD5] + 0.8}] [expr {$y2 - 0.3}] $y2
    }
    foreach net $present {
        set slot [expr {$k > 1 ? 4 + round($i * 5.0 / ($k - 1)) : 6}]
        set y2 [expr {$yd - 1.0 - 0.6 * $slot}]
        rail $net [expr {[dict get $first $net] - 0.5}] [expr {[dict get $trimtrunk $net] + 0.8}] [expr {$y2 - 0.3}] $y2
        incr i
    }
    if {$r > 0 && $r < 12} {
        grail VTP $trimleft [expr {$trunkx + 0.8}] [expr {$yd + 0.95}] [expr {$yd + 1.25}]
    }
}

# Compensation: XCC over the sinks, XRZ beside it, booster caps XCB1 and XCB2
proc mim {w l x y} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Top-plate tab in TopMetal1 from a capacitor to a metal4 trunk at (x, y)
proc toptab {xcap x y} {
    shape metal6 [expr {min($xcap, $x - 1.5)}] [expr {$y - 1.5}] [expr {max($xcap, $x + 1.5)}] [expr {$y + 1.5}]
    shape metal5 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    shape via5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    shape via4 [expr {$x - 0.4}] [expr {$y - 1.2}] [expr {$x + 0.4}] [expr {$y + 1.2}]
}

# The kit allows at most 5625 um2 in one MIM (MIM.g), so XCC is drawn as
# two 40 um x 120 um halves in parallel, which LVS merges by area.
set ccx -57.0
set ccy 63.0
mim 40 120 [expr {$ccx - 22.0}] $ccy
mim 40 120 [expr {$ccx + 22.0}] $ccy
shape metal6 [expr {$ccx - 22.0}] [expr {$ccy - 3.0}] [expr {$ccx + 22.0}] [expr {$ccy + 3.0}]
shape metal5 [expr {$ccx - 22.0}] [expr {$ccy - 3.0}] [expr {$ccx + 22.0}] [expr {$ccy + 3.0}]
toptab [expr {$ccx + 41.0}] 4.0 $ccy

# XRZ grows upwards from its CZ end, where the CZ trunk stops. At 24 um its
# VSS end clears the VSS rail of the helper row by 0.9 um.
set rzx -100.0
set rzy [expr {95.0 + $rzlength / 2.0}]
box 0 0 0 0
getcell [magic::gencell_makecell sg13g2::rppd w 4 l $rzlength bar 0 guard 0] child 0 0 parent ${rzx}um ${rzy}um
box 0 0 0 0
getcell ibuf_extblock child 0 0 parent ${rzx}um ${rzy}um
foreach {side net} {-1 CZ 1 VSS} {
    set ypad [expr {$rzy + $side * ($rzlength / 2.0 + 0.24)}]
    set yend [expr {$rzy + $side * ($rzlength / 2.0 + 1.6)}]
    shape metal2 [expr {$rzx - 1.93}] [expr {min($ypad, $yend)}] [expr {$rzx + 1.93}] [expr {max($ypad, $yend)}]
    set yv [expr {$rzy + $side * ($rzlength / 2.0 + 1.2)}]
    shape via2 [expr {$rzx - 1.5}] [expr {$yv - 0.3}] [expr {$rzx + 1.5}] [expr {$yv + 0.3}]
    shape metal3 [expr {$rzx - 1.93}] [expr {$yv - 0.4}] [expr {$rzx + 1.93}] [expr {$yv + 0.4}]
    if {$net eq "VSS"} {
        rail VSS [expr {-$vssx - 3.5}] [expr {$rzx + 1.9}] [expr {$yv - 0.4}] [expr {$yv + 0.4}]
    } else {
        shape via3 [expr {$rzx - 0.8}] [expr {$yv - 0.3}] [expr {$rzx + 0.8}] [expr {$yv + 0.3}]
        shape metal4 [expr {$rzx - 1.0}] [expr {$ccy + 26.0}] [expr {$rzx + 1.0}] [expr {$yv + 0.4}]
    }
}
shape metal5 [expr {$rzx - 1.5}] [expr {$ccy + 26.0}] [expr {$ccx - 42.0}] [expr {$ccy + 30.0}]
shape via4 [expr {$rzx - 0.8}] [expr {$ccy + 26.3}] [expr {$rzx - 0.2}] [expr {$ccy + 29.7}]

foreach {y tabx} {22.0 -12.0 58.0 0.0} {
    mim 12 12 40.0 $y
    toptab 36.0 $tabx $y
    shape metal5 46.0 [expr {$y - 1.5}] [expr {$vssx + 3.0}] [expr {$y + 1.5}]
    shape via4 [expr {$vssx + 0.3}] [expr {$y - 1.2}] [expr {$vssx + 2.7}] [expr {$y + 1.2}]
}

# Trunks
trunk VSS [expr {-$vssx - 3.0}] -$vssx 0
trunk VSS $vssx [expr {$vssx + 3.0}] 0
trunk VDDA -117.0 -114.0 0
trunk VDDA 114.0 117.0 0
trunk IB -6.25 -5.75 0
trunk OUT 3.5 4.5 0
trunk ITRIM 19.75 20.25 0
foreach {net x} $switchx {
    trunk $net [expr {$x - 0.25}] [expr {$x + 0.25}] 0
}
trunk X1 -2.25 -1.75
trunk X2 1.75 2.25
trunk G1 -12.5 -11.5 20.5
trunk G2 -0.5 0.5 56.5
trunk NPX 5.75 6.25
trunk VBP -8.25 -7.75
trunk VCP 7.75 8.25
trunk VCN 10.25 10.75
trunk MG -4.25 -3.75
trunk AD1 -7.25 -6.75
trunk AD2 6.75 7.25
trunk TAIL -30.25 -29.75
trunk TAIL 29.75 30.25
set celltop [expr {$ringy2 + 2.0}]
trunk INP -1.25 -0.75 {} $celltop
trunk FB 0.75 1.25 {} $celltop
foreach net $drainnets {
    set x [dict get $trimtrunk $net]
    trunk $net $x [expr {$x + 0.3}]
}

# Ports on metal4 at the cell edge
proc pin {name x1 x2 y1 y2} {
    box $x1 $y1 $x2 $y2
    label $name c metal4
    port make
}
pin VSS [expr {-$vssx - 3.0}] -$vssx 0 1
pin VDDA -117.0 -114.0 0 1
pin IB -6.25 -5.75 0 1
pin OUT 3.5 4.5 0 1
pin ITRIM 19.75 20.25 0 1
foreach {net x} $switchx {
    pin $net [expr {$x - 0.25}] [expr {$x + 0.25}] 0 1
}
pin INP -1.25 -0.75 [expr {$celltop - 1.0}] $celltop
pin FB 0.75 1.25 [expr {$celltop - 1.0}] $celltop

select top cell
gds write $out/ibuf.gds
quit -noprompt
