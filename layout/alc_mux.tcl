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
