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

proc hwire {layer y x1 x2 {width 0}} {
    if {$width == 0} {set width [dict get {m1 0.23 m2 0.26 m3 0.34 m4 0.4} $layer]}
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0}} {
    if {$width == 0} {set width [dict get {m1 0.23 m2 0.26 m3 0.38 m4 0.4} $layer]}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias are drawn by the kit's own contact procedures at their minimum size.
proc via {kind x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $kind]
    set half [expr {$size / 2.0}]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y {width 0.17} {height 0.17}} {
    setbox [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::mcon_draw
}

# Vias from one metal up to another, stacked at one point
proc stack {x y from to} {
    set kinds {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $kinds [expr {$level - 1}]] $x $y
    }
}

# Orientation 270 turns a cell a quarter turn anticlockwise: its (x, y)
# lands at (-y, x) about the placement point.
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
}

# DEVICES
# Each device is its own cell, centred on its origin and drawn by the kit's
# generator with its own guard ring. Abutted rings of equal cells overlap
# exactly and merge. The pin offsets below follow the generator's rules:
# diffusion contacts sit 0.145 um from the gate, poly contacts 0.275 um
# (nfet) or 0.32 um (pfet) beyond the diffusion, and the ring 0.51 um beyond.
array set geom {}

proc device {name kind w l} {
    set type [dict get {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8} $kind]
    cellname create $name
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::${type}_defaults] [list w $w l $l]]
    sky130::${type}_draw $params
    set poly [dict get {p 0.32 n 0.275} $kind]
    set gate [expr {$w / 2.0 + $poly}]
    set ::geom($name) [dict create \
        sd [expr {$l / 2.0 + 0.145}] \
        sdh [expr {max($w / 2.0, 0.21)}] \
        gy $gate \
        gx [expr {max($l / 2.0 - 0.02, 0.145)}] \
        rx [expr {$l / 2.0 + 0.715}] \
        ry [expr {$gate + 0.51}]]
}

proc g {name key} {
    return [dict get $::geom($name) $key]
}

# x of a diffusion contact strip, side -1 (left) or 1 (right)
proc strip {name x side} {
    return [expr {$x + $side * [g $name sd]}]
}

# Via1 onto a diffusion strip; short devices get a pad outside the strip,
# since their two strips are too close for two via pads.
proc strip_via {name x y side {dy 0}} {
    set sd [g $name sd]
    set at [expr {$x + $side * max($sd, 0.45)}]
    if {$sd < 0.45} {
        rect m1 [expr {$x + $side * ($sd - 0.115)}] [expr {$y + $dy - 0.13}] \
            [expr {$at + $side * 0.18}] [expr {$y + $dy + 0.13}]
    }
    via via1 $at [expr {$y + $dy}]
    return $at
}

# Via1 onto the top (1) or bottom (-1) gate contact
proc gate_via {name x y {side 1}} {
    via via1 $x [expr {$y + $side * [g $name gy]}]
}

