set top alc_mux
set output build/layout/$top.gds

# HELPERS
# Every coordinate is in um, snapped to the 5 nm grid.
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias are drawn by the kit's own contact procedures at their minimum size.
proc via {kind x y} {
    set size [dict get {via1 0.26 via2 0.28} $kind]
    set half [expr {$size / 2.0}]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y {width 0.17} {height 0.17}} {
    setbox [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::mcon_draw
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# DEVICES
# Each device is its own cell, drawn by the kit's generator with its own
# guard ring, and has its gate contact on the side that faces the channel
# between the nfet and pfet rows: on top for nfets, below for pfets. Without
# the other contact the generator shifts the device off the cell's origin,
# so the geometry is probed from the drawn cell.
array set geom {}

# The generator draws in Magic's default units, so every device is drawn
# before the first probe, and each probe puts the units back.
proc extent {cell layer} {
    load $cell
    units microns
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    units default
    return $bounds
}

proc device {name kind w l} {
    set type [dict get {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8} $kind]
    set side [dict get {p {topc 0} n {botc 0}} $kind]
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] [list w $w l $l] $side]
}

proc probe {name kind l} {
    lassign [extent $name [dict get {p pdiff n ndiff} $kind]] - d0 - d1
    lassign [extent $name polycont] gx0 g0 - g1
    lassign [extent $name [dict get {p nsubdiffcont n psubdiffcont} $kind]] r0x r0 r1x r1
    set pad [expr {max(-$gx0 + 0.06, 0.25)}]
    set ::geom($name) [dict create kind $kind \
        sd [expr {$l / 2.0 + 0.145}] d0 $d0 d1 $d1 \
        gate [expr {($g0 + $g1) / 2.0}] pad $pad \
        link [expr {max($l / 2.0 + 0.145, $pad + 0.415)}] \
        rx [expr {$r1x - 0.085}] r0 [expr {$r0 + 0.085}] r1 [expr {$r1 - 0.085}] half $r1x]
}

proc g {name key} {
    return [dict get $::geom($name) $key]
}

set devices {
    ninv n 0.42 0.5
    pinv p 0.42 0.5
    nline n 5 0.5
    pline p 2 0.15
    pwide p 6 0.25
    ncmp n 0.42 1
    pcmp p 1 1
    nfollow n 8 0.5
    nswitch n 1 0.5
    pswitch p 1 0.5
    pbus p 20 4
    plong p 1 1
    ncap n 15 20
}
foreach {name kind w l} $devices {
    device $name $kind $w $l
}
foreach {name kind w l} $devices {
    probe $name $kind $l
}

cellname create $top
load $top

# FLOOR PLAN
# One slice a gate, left to right: lines 0 to 5, RR, TP and CMP. A slice is
# an inverter column and a gate column, with the nfets in the lower row and
# the pfets in the upper row. Nfet rings share their top line and pfet rings
# their bottom line, so every gate contact faces the channel between the
# rows at one of two heights.
set slices {
    {SEL0 RET0 nline pline}
    {SEL1 RET1 nline pline}
    {SEL2 RET2 nline pline}
    {SEL3 RET3 nline pline}
    {SEL4 RET4 nline pline}
    {SEL5 RET5 nline pline}
    {SEL6 RR nline pwide}
    {TPEN TP nline pwide}
    {CMPEN CMP ncmp pcmp}
}
set ringgap 0.4
set ybase 1.2
set ntop [expr {$ybase + [g nline r1] - [g nline r0] + 0.17}]
set pbottom [expr {$ntop + 0.7}]
set ptop [expr {$pbottom + [g pwide r1] - [g pwide r0] + 0.17}]
set yvdd0 [expr {$ptop - 0.17}]
set yvdd1 [expr {$yvdd0 + 1.2}]
set ytop [expr {$yvdd1 + 0.6}]
set ymid [expr {($ntop + $pbottom) / 2.0}]

# Device origin that puts a ring's outer top (nfet) or bottom (pfet) edge on y
proc nrow {name} {
    return [expr {$::ntop - [g $name r1] - 0.085}]
}
proc prow {name} {
    return [expr {$::pbottom - [g $name r0] + 0.085}]
}

set x [expr {1.2 + [g ninv half]}]
set columns {}
foreach slice $slices {
    lassign $slice select line nname pname
    set xi $x
    set tophalf [expr {max([g $nname half], [g $pname half])}]
    set xt [expr {$xi + [g ninv half] + $ringgap + $tophalf}]
    lappend columns [list $select $line $nname $pname $xi $xt]
    set x [expr {$xt + $tophalf + $ringgap + [g ninv half]}]
}
set xright [expr {$xt + $tophalf + 1.2}]

# Gate pad widened to the metal1 area rule, with a via1 unless told not
proc gate_pad {name x y {via 1}} {
    set pad [g $name pad]
    set yg [expr {$y + [g $name gate]}]
    rect m1 [expr {$x - $pad}] [expr {$yg - 0.13}] [expr {$x + $pad}] [expr {$yg + 0.13}]
    if {$via} {
        via via1 $x $yg
    }
    return $yg
}

# Metal1 from a strip's channel end, stepped out clear of the gate pad, to y
proc link {name x y side yto link} {
    set sd [g $name sd]
    set xs [expr {$x + $side * $sd}]
    set xl [expr {$x + $side * $link}]
    if {[g $name kind] eq "n"} {
        set yend [expr {$y + [g $name d1]}]
        set ystart [expr {$yend - 0.3}]
    } else {
        set yend [expr {$y + [g $name d0]}]
        set ystart [expr {$yend + 0.3}]
    }
    rect m1 [expr {$xs - $side * 0.115}] $ystart [expr {$xl + $side * 0.115}] $yend
    rect m1 [expr {$xl - 0.115}] $ystart [expr {$xl + 0.115}] $yto
}

# Source strip tied across to the ring's side
proc source_tie {name x y side} {
    set xs [expr {$x + $side * ([g $name sd] - 0.115)}]
    set xr [expr {$x + $side * [g $name rx]}]
    set y0 [expr {$y + [g $name d0]}]
    set y1 [expr {$y + [g $name d1]}]
    rect m1 $xs $y0 [expr {$xr + $side * 0.085}] $y1
    mcon $xr [expr {($y0 + $y1) / 2.0}] 0.17 [expr {min($y1 - $y0, 1.0)}]
}

# Ring's top (1) or bottom (-1) line tied to metal1 running to y
proc ring_tie {name x y side yto {dx 0} {width 0.5}} {
    set yr [expr {$y + ($side > 0 ? [g $name r1] : [g $name r0])}]
    mcon [expr {$x + $dx}] $yr [expr {$width - 0.1}] 0.17
    rect m1 [expr {$x + $dx - $width / 2.0}] [expr {$yr - $side * 0.085}] \
        [expr {$x + $dx + $width / 2.0}] $yto
}

# BUS AND SHIELD
# OBS runs along the bottom of the gate nfets, between the VSS strap below
# and a VSS track above, and no select line comes nearer than that track.
set ybus [expr {[nrow nline] + [g nline d0] + 0.13}]
set yshield [expr {$ybus + 0.7}]
hwire m2 $ybus [expr {[lindex $columns 0 5] + [g nline sd] - 0.15}] \
    [expr {[lindex $columns end 5] + [g ncmp sd] + 0.15}]
hwire m2 $yshield 0.4 [expr {$xright - 0.4}] 0.4
foreach xs [list 0.6 [expr {$xright - 0.6}]] {
    vwire m1 $xs 0 [expr {$yshield + 0.2}] 0.4
    via via1 $xs $yshield
}

# SLICES
foreach column $columns {
    lassign $column select line nname pname xi xt

    # Inverter
    set yni [nrow ninv]
    set ypi [prow pinv]
    place ninv $xi $yni
    place pinv $xi $ypi
    source_tie ninv $xi $yni -1
    source_tie pinv $xi $ypi -1
    set invlink [g ninv link]
    link ninv $xi $yni 1 [expr {$ypi + [g pinv d0] + 0.3}] $invlink
    link pinv $xi $ypi 1 [expr {$yni + [g ninv d1] - 0.3}] $invlink
    set ysel [gate_pad ninv $xi $yni]
    set ynsel [gate_pad pinv $xi $ypi 0]
    vwire m1 $xi $ysel $ynsel
    via via2 $xi $ysel
    ring_tie ninv $xi $yni -1 [expr {$yshield - 0.2}]
    via via1 $xi $yshield
    ring_tie pinv $xi $ypi 1 [expr {$yvdd0 + 0.1}]

    # Transmission gate: line on the left strips, OBS on the right
    set yn [nrow $nname]
    set yp [prow $pname]
    place $nname $xt $yn
    place $pname $xt $yp
    set gatelink [expr {max([g $nname link], [g $pname link])}]
    foreach side {-1 1} {
        link $nname $xt $yn $side [expr {$yp + [g $pname d0] + 0.3}] $gatelink
        link $pname $xt $yp $side [expr {$yn + [g $nname d1] - 0.3}] $gatelink
    }
    gate_pad $nname $xt $yn
    gate_pad $pname $xt $yp
    ring_tie $pname $xt $yp 1 [expr {$yvdd0 + 0.1}]

    # Selects: the true select on the nfet contacts, the inverted one from
    # the inverter's drains to the pfet contact. The inverted one leaves the
    # drain link mid-channel, where no gate pad is near its via.
    hwire m2 $ysel [expr {$xi - 0.15}] [expr {$xt + 0.15}]
    hwire m2 $ymid [expr {$xi + $invlink - 0.15}] [expr {$xt + 0.15}]
    via via1 [expr {$xi + $invlink}] $ymid
    vwire m2 $xt $ymid $ynsel

    # OBS down to the bus
    set xobs [expr {$xt + [g $nname sd]}]
    set ystrip [expr {$yn + [g $nname d0]}]
    if {$nname eq "nline"} {
        ring_tie $nname $xt $yn -1 0 0 [expr {2 * [g $nname rx] - 0.2}]
    } else {
        vwire m1 $xobs [expr {$ybus - 0.13}] [expr {$ystrip + 0.2}] 0.23
        ring_tie $nname $xt $yn -1 [expr {$yshield - 0.2}] -0.35 0.3
        via via1 [expr {$xt - 0.35}] $yshield
    }
    via via1 $xobs $ybus

    # Line and select out to the top edge
    # The pins stand clear above the VDD strap. A label box that holds other
    # labels leaves Magic unable to mark VDD as the power port in the LEF.
    set xline [expr {$xt - [g $pname sd]}]
    set yline [expr {$yp + [g $pname d1] - 0.13}]
    via via1 $xline $yline
    vwire m2 $xline $yline $ytop
    port $line m2 [expr {$xline - 0.15}] [expr {$ytop - 0.5}] [expr {$xline + 0.15}] $ytop
    vwire m3 $xi $ysel $ytop 0.4
    port $select m3 [expr {$xi - 0.2}] [expr {$ytop - 0.5}] [expr {$xi + 0.2}] $ytop
}


# HOLDS
# Under the VSS strap, one column pair a line: the select switch under the
# inverter and the follower under the gate. RET comes down on metal3 from the
# gate nfet's line strip, and sel_n from the inverter's output link. The hold
# bus runs on metal2 across the switches' left strips, and RAMP on metal2
# across the followers' gate pads.
set yholdtop -0.6
set yfollow [expr {$yholdtop - [g nfollow r1] - 0.085}]
set yswitch -7.0
set yjoin -7.3
set yretjog -0.3
set yretvia -3.0
set yselgate [expr {$yswitch + [g nswitch gate]}]
set yrampline [expr {$yfollow + [g nfollow gate]}]
set yretstrip 3.4

proc metal_stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

foreach column [lrange $columns 0 5] {
    lassign $column select line nname pname xi xt
    set xsel [expr {$xi + 1.2}]

    place nswitch $xi $yswitch
    place nfollow $xt $yfollow
    gate_pad nswitch $xi $yswitch
    gate_pad nfollow $xt $yfollow
    ring_tie nfollow $xt $yfollow 1 0.1
    ring_tie nswitch $xi $yswitch 1 0.1

    # Line: from the gate nfet's line strip to the follower's right strip
    set xlinestrip [expr {$xt - [g nline sd]}]
    set xfollowret [expr {$xt + [g nfollow sd]}]
    metal_stack $xlinestrip $yretstrip
    vwire m3 $xlinestrip $yretjog $yretstrip
    hwire m3 $yretjog [expr {$xlinestrip - 0.15}] [expr {$xfollowret + 0.15}]
    vwire m3 $xfollowret $yretvia $yretjog
    metal_stack $xfollowret $yretvia

    # sel_n: from the inverter's output link down to the switch's gate
    via via2 $xsel $ymid
    vwire m3 $xsel $yselgate $ymid
    via via2 $xsel $yselgate
    hwire m2 $yselgate [expr {$xi - 0.15}] [expr {$xsel + 0.15}]

    # Switch's right strip to the follower's left strip, switch's left strip
    # on the bus
    set xswitchhold [expr {$xi + [g nswitch sd]}]
    set xfollowhold [expr {$xt - [g nfollow sd]}]
    hwire m1 $yjoin [expr {$xswitchhold - 0.115}] [expr {$xfollowhold + 0.115}] 0.26
    via via1 [expr {$xi - [g nswitch sd]}] $yjoin
}

# CMP on the bus: the cmpen_n switch under the CMPEN gate with CMP on its
# right strip, the HEN switch under the CMPEN inverter with the bus on its
# left strip
lassign [lindex $columns 8] select line nname pname xi8 xt8
set xcmpsel [expr {$xi8 + 1.2}]
place nswitch $xi8 $yswitch
place nswitch $xt8 $yswitch
gate_pad nswitch $xi8 $yswitch
gate_pad nswitch $xt8 $yswitch
ring_tie nswitch $xi8 $yswitch 1 0.1
ring_tie nswitch $xt8 $yswitch 1 0.1
via via2 $xcmpsel $ymid
vwire m3 $xcmpsel $yselgate $ymid
via via2 $xcmpsel $yselgate
hwire m2 $yselgate [expr {$xcmpsel - 0.15}] [expr {$xt8 + 0.15}]
hwire m1 $yjoin [expr {$xi8 + [g nswitch sd] - 0.115}] [expr {$xt8 - [g nswitch sd] + 0.115}] 0.26
via via1 [expr {$xi8 - [g nswitch sd]}] $yjoin

# CMP from its pin down the right edge to the switch's right strip
set xcmpline [expr {$xt8 - [g pcmp sd]}]
set xcmpedge [expr {$xright - 0.6}]
set ycmptop [expr {$ytop - 0.25}]
set ycmpstrip [expr {$yswitch + 0.1}]
hwire m2 $ycmptop [expr {$xcmpline - 0.15}] [expr {$xcmpedge + 0.15}]
via via2 $xcmpedge $ycmptop
vwire m3 $xcmpedge $ycmpstrip $ycmptop
set xcmpstrip [expr {$xt8 + [g nswitch sd]}]
hwire m3 $ycmpstrip [expr {$xcmpstrip - 0.15}] [expr {$xcmpedge + 0.15}]
metal_stack $xcmpstrip $ycmpstrip

# Bus and RAMP lines
set xbusleft [expr {[lindex $columns 0 4] - [g nswitch sd]}]
hwire m2 $yjoin [expr {$xbusleft - 0.15}] [expr {$xi8 - [g nswitch sd] + 0.15}]
set xrampdown 31.0
hwire m2 $yrampline [expr {[lindex $columns 0 5] - 0.15}] [expr {$xrampdown + 0.15}]

# HOLD BUS DIODES
# Six 20/4 pfets abutted ring to ring, each with its gate and drain on a
# metal2 riser to the bus line, and beside them the RAMP bypass and the HEN
# inverter's pfet, all in one well over a VDD strap.
set busrings [expr {2 * [g pbus rx]}]
set ybanktop -11.0
set ybank [expr {$ybanktop - [g pbus r1] - 0.085}]
set ybankbottom [expr {$ybank + [g pbus r0] - 0.085}]
set yvddlow0 [expr {$ybankbottom - 1.6}]
set yvddlow1 [expr {$yvddlow0 + 1.2}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {3.0 + $k * $busrings}]
    place pbus $x $ybank
    source_tie pbus $x $ybank -1
    set ygate [gate_pad pbus $x $ybank]
    set xdrain [expr {$x + [g pbus sd]}]
    hwire m2 $ygate [expr {$x - 0.15}] [expr {$xdrain + 0.15}]
    via via1 $xdrain [expr {$ybank + 2.0}]
    vwire m2 $xdrain $ygate $yjoin
    ring_tie pbus $x $ybank -1 [expr {$yvddlow1 - 0.1}]
}

# Bypass: ramp_rise on the right strip, HEN on the left, gate on hen_n.
# Inverter pfet: hen_n on the left strip, VDD on the right.
set xbypass 34.6
set xinvp 38.1
set xhen 40.2
set ypdev -14.5
place plong $xbypass $ypdev
place plong $xinvp $ypdev
set ybypassgate [gate_pad plong $xbypass $ypdev]
set yinvpgate [gate_pad plong $xinvp $ypdev]
source_tie plong $xinvp $ypdev 1
ring_tie plong $xbypass $ypdev -1 [expr {$yvddlow1 - 0.1}]
ring_tie plong $xinvp $ypdev -1 [expr {$yvddlow1 - 0.1}] 0.6 0.4
set yhenstrip [expr {$ypdev + [g plong d1] - 0.2}]
set ylowstrip [expr {$ypdev + [g plong d0] + 0.2}]
set xbypasshen [expr {$xbypass - [g plong sd]}]
set xbypassrise [expr {$xbypass + [g plong sd]}]
set xinvphen [expr {$xinvp - [g plong sd]}]
via via1 $xbypasshen $yhenstrip
hwire m2 $yhenstrip [expr {$xbypasshen - 0.15}] [expr {$xhen + 0.15}]
via via2 $xhen $yhenstrip
hwire m2 $yinvpgate [expr {$xinvp - 0.15}] [expr {$xhen + 0.15}]
via via2 $xhen $yinvpgate
metal_stack $xbypassrise $ylowstrip

# hen_n: bypass gate, inverter pfet's drain, and up on metal3 to the
# inverter nfet in the hold row
set yhennlink [expr {$ypdev + [g plong r0] - 0.6}]
vwire m2 $xbypass $yhennlink $ybypassgate
hwire m2 $yhennlink [expr {$xbypass - 0.15}] [expr {$xinvphen + 0.15}]
vwire m2 $xinvphen $yhennlink $ylowstrip
metal_stack $xinvphen $ylowstrip
set yninv -3.0
place ncmp $xinvp $yninv
set yninvgate [gate_pad ncmp $xinvp $yninv]
source_tie ncmp $xinvp $yninv 1
ring_tie ncmp $xinvp $yninv 1 0.1
set yninvstrip [expr {$yninv + ([g ncmp d0] + [g ncmp d1]) / 2.0}]
vwire m3 $xinvphen $ylowstrip $yninvstrip
metal_stack $xinvphen $yninvstrip
hwire m2 $yninvgate [expr {$xinvp - 0.15}] [expr {$xhen + 0.15}]
via via2 $xhen $yninvgate

# HEN onto the CMP-to-bus switch
hwire m2 $yselgate [expr {$xhen - 0.15}] [expr {$xi8 + 0.15}]
via via2 $xhen $yselgate

set xwellright [expr {$xinvp + [g plong half] + 0.2}]
rect nwell 0.0 [expr {$ybankbottom - 0.2}] $xwellright [expr {$ybanktop + 0.2}]

# VDD strap under the well, joined to the VDD strap on top by metal2 beyond
# the right edge
set xvddedge [expr {$xright + 0.3}]
rect m1 0 $yvddlow0 [expr {$xvddedge + 0.2}] $yvddlow1
rect m1 $xright $yvdd0 [expr {$xvddedge + 0.2}] $yvdd1
via via1 $xvddedge [expr {($yvdd0 + $yvdd1) / 2.0}]
via via1 $xvddedge [expr {($yvddlow0 + $yvddlow1) / 2.0}]
vwire m2 $xvddedge [expr {($yvddlow0 + $yvddlow1) / 2.0}] [expr {($yvdd0 + $yvdd1) / 2.0}]

# RAMP STRING AND CAPACITOR
# The string is 25 res_xhigh_po segments of 50 um in one array with a dummy
# segment at each end, joined in series alternately at the top and the
# bottom: RAMP at the top of segment 1, ramp_rise at the top between
# segments 18 and 19, and HEN at the bottom of segment 25. The capacitor is
# three 15/20 nfets stacked ring to ring beside it, gates on RAMP.
set respitch 0.83
set resend 25.995
set reshalf 27.91
set ressegments 27
set reshalfwidth [expr {($ressegments - 1) / 2.0 * $respitch + 1.005}]
set ylowtop [expr {$yvddlow0 - 1.5}]
set xres [expr {0.2 + $reshalfwidth}]
set yres [expr {$ylowtop - $reshalf}]
set resring [expr {($ressegments - 1) / 2.0 * $respitch + 0.74}]
cellname create rampres
load rampres
box values 0 0 0 0
sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
    [list l 50 nx $ressegments]]
load $top
place rampres $xres $yres
proc segment {k} {
    return [expr {$::xres + ($k - ($::ressegments - 1) / 2.0) * $::respitch}]
}
set yrestop [expr {$yres + $resend}]
set yresbottom [expr {$yres - $resend}]
for {set k 1} {$k < 25} {incr k} {
    set y [expr {$k % 2 ? $yresbottom : $yrestop}]
    rect m1 [expr {[segment $k] - 0.125}] [expr {$y - 0.5}] [expr {[segment [expr {$k + 1}]] + 0.125}] [expr {$y + 0.5}]
}
foreach end {-1 1} {
    set y [expr {$yres + $end * $resend}]
    rect m1 [expr {$xres - $resring - 0.2}] [expr {$y - 0.5}] [expr {[segment 0] + 0.125}] [expr {$y + 0.5}]
    mcon [expr {$xres - $resring}] $y 0.17 0.6
    set last [expr {$ressegments - 1}]
    rect m1 [expr {[segment $last] - 0.125}] [expr {$y - 0.5}] [expr {$xres + $resring + 0.2}] [expr {$y + 0.5}]
    mcon [expr {$xres + $resring}] $y 0.17 0.6
}

# Capacitor
set xcap [expr {$xres + $reshalfwidth + 0.5 + [g ncap half]}]
set cappitch [expr {[g ncap r1] - [g ncap r0]}]
set ycap0 [expr {$ylowtop - [g ncap r1] - 0.085}]
set ycaplast [expr {$ycap0 - 2 * $cappitch}]
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$ycap0 - $k * $cappitch}]
    place ncap $xcap $y
    source_tie ncap $xcap $y -1
    source_tie ncap $xcap $y 1
    set ycapgate [gate_pad ncap $xcap $y]
}

# RAMP: down from the hold row on metal3, across the string's top on
# metal2, and down the capacitor's gate pads
set yramplow [expr {$ylowtop + 0.3}]
via via2 $xrampdown $yrampline
vwire m3 $xrampdown $yramplow $yrampline
via via2 $xrampdown $yramplow
hwire m2 $yramplow [expr {[segment 1] - 0.15}] [expr {$xcap + 0.15}]
vwire m2 [segment 1] $yrestop $yramplow
via via1 [segment 1] $yrestop
vwire m2 $xcap [expr {$ycaplast + [g ncap gate]}] $yramplow

# ramp_rise: from the string's top to the bypass on metal3
set xrise [expr {([segment 18] + [segment 19]) / 2.0}]
set yriselink [expr {$yrestop + 0.9}]
metal_stack $xrise $yrestop
vwire m3 $xrise $yriselink $yrestop
hwire m3 $yriselink [expr {$xrise - 0.15}] [expr {$xbypassrise + 0.15}]
vwire m3 $xbypassrise $yriselink $ylowstrip

# HEN: from the string's bottom to the metal3 riser and the pin
set ybottom [expr {$yres - $reshalf - 3.2}]
set yhenlow [expr {$yres - $reshalf - 0.8}]
via via1 [segment 25] $yresbottom
vwire m2 [segment 25] $yhenlow $yresbottom
hwire m2 $yhenlow [expr {[segment 25] - 0.15}] [expr {$xhen + 0.15}]
via via2 $xhen $yhenlow
vwire m3 $xhen $yhenlow $yninvgate
vwire m2 $xhen $ybottom $yhenlow
port HEN m2 [expr {$xhen - 0.15}] $ybottom [expr {$xhen + 0.15}] [expr {$ybottom + 0.5}]

# VSS strap under the string and capacitor, joined to the top strap by
# metal2 down the left edge
set yvsslow1 [expr {$yhenlow - 0.6}]
set yvsslow0 [expr {$yvsslow1 - 1.2}]
rect m1 0 $yvsslow0 $xright $yvsslow1
set yresringbottom [expr {$yres - $resend - 1.3}]
foreach x [list [expr {$xres - $resring}] [expr {$xres + $resring}]] {
    rect m1 [expr {$x - 0.25}] $yvsslow1 [expr {$x + 0.25}] [expr {$yres - $resend + 0.5}]
}
set ycapbottom [expr {$ycaplast + [g ncap r0]}]
mcon [expr {$xcap - [g ncap rx]}] $ycapbottom 0.17 0.17
rect m1 [expr {$xcap - [g ncap rx] - 0.25}] $yvsslow1 [expr {$xcap - [g ncap rx] + 0.25}] [expr {$ycapbottom + 0.085}]
via via1 0.3 0.6
via via1 0.3 [expr {($yvsslow0 + $yvsslow1) / 2.0}]
vwire m2 0.3 [expr {($yvsslow0 + $yvsslow1) / 2.0}] 0.6

# WELL
rect nwell 0 [expr {$pbottom - 0.18}] $xright [expr {$ptop + 0.18}]

# SUPPLY STRAPS
port VSS m1 0 0 $xright [expr {$ybase + 0.17}]
port VDD m1 0 $yvdd0 $xright $yvdd1

# OUTPUT
select top cell
units microns
puts "$top: [box values] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
