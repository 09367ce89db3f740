# HELPERS
# Coordinates, wires, vias, device cells and their pin offsets
source layout/common/draw.tcl

# One gate strap along a row of equal devices
proc gate_line {name y x1 x2 {side 1}} {
    set gx [g $name gx]
    hwire m1 [expr {$y + $side * [g $name gy]}] [expr {$x1 - $gx}] [expr {$x2 + $gx}]
}

# Strap from a diffusion strip to its own gate contact (a diode)
proc diode_strap {name x y side {top 1}} {
    set xs [strip $name $x $side]
    set gy [expr {$y + $top * [g $name gy]}]
    rect m1 [expr {$xs - 0.115}] [expr {$y + $top * ([g $name sdh] - 0.3)}] \
        [expr {$xs + 0.115}] [expr {$gy + $top * 0.115}]
    rect m1 $xs [expr {$gy - 0.115}] [expr {$x + $side * ([g $name gx] - 0.1)}] [expr {$gy + 0.115}]
}

# The generator's poly contacts on a 0.15 um gate are under the metal1 area
# rule, so both get a longer strip.
proc gate_pads {name x y} {
    foreach side {-1 1} {
        hwire m1 [expr {$y + $side * [g $name gy]}] [expr {$x - 0.25}] [expr {$x + 0.25}]
    }
}

# Strap across two abutted rings between facing strips; the ring is tied
# to the strap where it is a supply.
proc jumper {name xb y {tie 0} {height 0.8}} {
    set reach [expr {[g $name rx] - [g $name sd] + 0.115}]
    rect m1 [expr {$xb - $reach}] [expr {$y - $height}] [expr {$xb + $reach}] [expr {$y + $height}]
    if {$tie} {
        mcon $xb [expr {$y - $height / 2.0}] 0.17 [expr {$height - 0.2}]
    }
}

# Dummy: gate, source and drain on one plate, tied to the ring on one side
proc dummy {name x y {tieside 0}} {
    set sd [expr {[g $name sd] + 0.115}]
    set gy [g $name gy]
    rect m1 [expr {$x - $sd}] [expr {$y + [g $name sdh] - 0.3}] [expr {$x + $sd}] [expr {$y + $gy + 0.115}]
    if {$tieside != 0} {
        set xr [expr {$x + $tieside * [g $name rx]}]
        rect m1 [expr {$x + $tieside * ($sd - 0.2)}] [expr {$y + $gy - 0.115}] \
            [expr {$xr + $tieside * 0.145}] [expr {$y + $gy + 0.115}]
        mcon $xr [expr {$y + $gy}]
    }
}


# Source strip and ring tied together outside the ring, then a via1 and a
# metal2 run to the supply line at ysupply
proc supply_tie {name x y side ysupply} {
    set sd [g $name sd]
    set xb [expr {$x + $side * [g $name rx]}]
    set height [expr {min(0.8, [g $name sdh])}]
    rect m1 [expr {$x + $side * ($sd - 0.115)}] [expr {$y - $height}] \
        [expr {$xb + $side * 0.6}] [expr {$y + $height}]
    mcon $xb $y 0.17 [expr {max(0.17, 2 * $height - 0.2)}]
    set xv [expr {$xb + $side * 0.4}]
    via via1 $xv $y
    vwire m2 $xv $y $ysupply
    via via2 $xv $ysupply
}

# Ring alone tied on its top (1) or bottom (-1) side, with the via1 set off
# by dx along the ring
proc ring_tie {name x y side dx ysupply} {
    set yr [expr {$y + $side * [g $name ry]}]
    mcon $x $yr 0.5 0.17
    hwire m1 $yr $x [expr {$x + $dx}]
    via via1 [expr {$x + $dx}] $yr
    vwire m2 [expr {$x + $dx}] $yr $ysupply
    via via2 [expr {$x + $dx}] $ysupply
}

device punit p 2 16
device pcasc p 1 2
device pbias p 1 16
device pleg p 4 8
device pdet p 0.42 20
device pinject p 0.42 4
device pinv p 0.42 2
device pbuf p 1 1
device phold p 0.42 1
device npair n 12 6
device nself n 32 2
device nleak n 0.42 16
device ninv n 0.42 2
device nbuf n 0.42 0.15
device nhold n 0.42 1
device nunit n 8 6
device nsw n 1 0.5
device psw p 1 0.5

cellname create alc_core
load alc_core

# FAN-OUT ARRAY
# Six groups of five units, one unit of each branch in every row and each
# group's columns summing to the centre column, with a dummy column at each
# end. The centre column holds the replica's one unit in the middle row and
# dummies in the others, whose gate lines are split there.
set pitch [expr {2 * [g punit rx]}]
set rowpitch 4.6
set centre 3
set rrrow 2
set fanrows {
    {0 1 2 4 5 6}
    {0 1 2 5 6 4}
    {5 1 6 0 2 4}
    {5 6 1 4 2 0}
    {5 6 4 2 0 1}
}
set yfan 16.98
set trackpitch 0.64
set xcasc [expr {8 * $pitch + 8.8 + 2.5 + 1.8}]
set cascpitch [expr {2 * [g pcasc rx]}]
set top [expr {$yfan + 4 * $rowpitch + 2.6}]

for {set row 0} {$row < 5} {incr row} {
    set y [expr {$yfan + $row * $rowpitch}]
    for {set column 0} {$column < 9} {incr column} {
        place punit [expr {$column * $pitch}] $y
    }
    dummy punit 0 $y
    dummy punit [expr {8 * $pitch}] $y
    via via1 0 [expr {$y + 1.07}]
    via via1 [expr {8 * $pitch}] [expr {$y + 1.07}]

    # Sources face each other across every even boundary
    foreach column {0 2 4 6} {
        set xb [expr {($column + 0.5) * $pitch}]
        jumper punit $xb $y 1
        via via1 $xb [expr {$y + 0.5}]
    }
    set xmiddle [expr {($centre + 1) * $pitch}]
    if {$row == $rrrow} {
        gate_line punit $y $pitch [expr {7 * $pitch}]
    } else {
        dummy punit $xmiddle $y
        hwire m1 [expr {$y + [g punit gy]}] [expr {$pitch - [g punit gx]}] [expr {$xmiddle - $pitch + [g punit gx]}]
        hwire m1 [expr {$y + [g punit gy]}] [expr {$xmiddle + $pitch - [g punit gx]}] [expr {7 * $pitch + [g punit gx]}]
    }
    foreach column {1 7} {
        gate_via punit [expr {$column * $pitch}] $y
    }

    # Drain of each unit to its group's track, and on to its cascode
    set groups [lindex $fanrows $row]
    if {$row == $rrrow} {lappend groups $centre}
    for {set group 0} {$group < [llength $groups]} {incr group} {
        set column [expr {[lindex $groups $group] + 1}]
        set side [expr {$column % 2 ? 1 : -1}]
        set xd [strip punit [expr {$column * $pitch}] $side]
        set yt [expr {$y + ($group - 3) * $trackpitch}]
        set xs [expr {$xcasc + $group * $cascpitch - [g pcasc sd]}]
        via via1 $xd $y
        vwire m2 $xd $y $yt
        via via2 $xd $yt
        hwire m3 $yt [expr {$xd - 0.19}] [expr {$xs + 0.19}]
        via via2 $xs $yt
        vwire m2 $xs $y $yt
        via via1 $xs $y
    }

    # Cascodes, one column per group
    set last [expr {[llength $groups] - 1}]
    for {set group 0} {$group <= $last} {incr group} {
        set x [expr {$xcasc + $group * $cascpitch}]
        place pcasc $x $y
        via via1 [strip pcasc $x 1] $y
        mcon $x [expr {$y + [g pcasc ry]}] 0.5 0.17
    }
    gate_line pcasc $y $xcasc [expr {$xcasc + $last * $cascpitch}]
    foreach group [list 0 $last] {
        gate_via pcasc [expr {$xcasc + $group * $cascpitch}] $y
    }
    set xcvdd [expr {$xcasc + 6 * $cascpitch + 3.2}]
    hwire m1 [expr {$y + [g pcasc ry]}] [expr {$xcasc - 1.9}] [expr {$xcvdd + 0.2}]
    via via1 $xcvdd [expr {$y + [g pcasc ry]}]
}

# Vertical straps of the fan-out
set ybottom [expr {$yfan - 2.5}]
foreach x [list 0 [expr {0.5 * $pitch}] [expr {2.5 * $pitch}] [expr {4.5 * $pitch}] \
        [expr {6.5 * $pitch}] [expr {8 * $pitch}] $xcvdd] {
    vwire m2 $x $ybottom [expr {$top + 1}]
    via via2 $x [expr {$top + 1}]
}
hwire m3 [expr {$top + 1}] -17.5 [expr {$xcvdd + 1}] 1.6

for {set group 0} {$group < 7} {incr group} {
    set x [strip pcasc [expr {$xcasc + $group * $cascpitch}] 1]
    vwire m2 $x [expr {$yfan - 0.3}] [expr {$top + 0.7}]
}

# LOOP DIODE, FAN-OUT DIODE AND MIRROR LEG
# Four rows of two strings of four units, each running from VDD at a dummy
# column inward to the centre boundary. The leg's four strings, the loop
# diode's two (PL) and the fan-out diode's two (PB) each have their
# centroid in the middle. PB's strings are the left one of row 0 and the
# right one of row 3, so those rows' gate lines are split at the centre.
set xleg [expr {-0.5 * $pitch}]
set legrows {diode diode leg leg}
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * [g punit ry] * 2}]
    for {set column 0} {$column < 10} {incr column} {
        place punit [expr {$xleg + $column * $pitch}] $y
    }
    dummy punit $xleg $y
    dummy punit [expr {$xleg + 9 * $pitch}] $y
    foreach column {0 8} {
        set xb [expr {$xleg + ($column + 0.5) * $pitch}]
        jumper punit $xb $y 1
        via via1 $xb [expr {$y + 0.5}]
    }
    foreach column {1 2 3 5 6 7} {
        jumper punit [expr {$xleg + ($column + 0.5) * $pitch}] $y
    }
    set gy [expr {$y + [g punit gy]}]
    set xcentre [expr {$xleg + 4.5 * $pitch}]
    if {$row == 0 || $row == 3} {
        hwire m1 $gy [expr {$xleg + $pitch - [g punit gx]}] [expr {$xcentre - 0.3}]
        hwire m1 $gy [expr {$xcentre + 0.3}] [expr {$xleg + 8 * $pitch + [g punit gx]}]
    } else {
        gate_line punit $y [expr {$xleg + $pitch}] [expr {$xleg + 8 * $pitch}]
    }
    # PB straps at pitch and 7 pitch, PL straps at 2 and 6 pitch
    if {$row == 0} {via via1 $pitch $gy}
    if {$row == 3} {via via1 [expr {7 * $pitch}] $gy}
    if {$row != 0} {via via1 [expr {2 * $pitch}] $gy}
    if {$row != 3} {via via1 [expr {6 * $pitch}] $gy}

    # Centre boundary: the diode string ends on PB, the leg on NP3
    set xcentre [expr {$xleg + 4.5 * $pitch}]
    set first [lindex $legrows $row]
    foreach side {-1 1} kind [list $first [expr {$first eq "diode" ? "leg" : "diode"}]] {
        set xs [expr {$xcentre + $side * ([g punit rx] - [g punit sd])}]
        if {$kind eq "diode"} {
            rect m1 [expr {$xs - 0.115}] [expr {$y + 0.7}] [expr {$xs + 0.115}] [expr {$y + 1.435}]
        } else {
            via via1 $xs $y
            hwire m2 $y $xcentre $xs
        }
    }
}
set yleg [expr {3 * 2 * [g punit ry]}]
vwire m2 [expr {$xleg + 4.5 * $pitch}] -4 [expr {$yleg + 0.2}]
foreach x [list 0 [expr {8 * $pitch}] $pitch [expr {7 * $pitch}]] {
    vwire m2 $x -4 $ybottom
}
foreach x [list $pitch [expr {7 * $pitch}]] {
    vwire m2 $x $ybottom [expr {$yfan + 4 * $rowpitch + [g punit gy]}]
}
set chpl -12.0
vwire m2 [expr {2 * $pitch}] $chpl [expr {$yleg + [g punit gy]}]
via via2 [expr {2 * $pitch}] $chpl
vwire m2 [expr {6 * $pitch}] [g punit gy] [expr {2 * 2 * [g punit ry] + [g punit gy]}]

# BIAS AND START-UP PFETS
# One row under the diode and leg, inside the same well. The channel below
# carries the nets down to the nfets on metal3. PB takes the top track,
# with PL under it, since a supply step reaches the branches through PB's
# capacitance to SU and the other nets that do not follow VDD.
set yp -8.0
set yvdd -2.6
set ypc -3.5
set chpb -11.2
set chsu -12.8
set chdet -13.6
set chdetb -14.4
set chpd -15.2
set yn -16.8
set yvss -21.745

hwire m3 $yvdd 0 [expr {$xcasc + 6 * $cascpitch - 5}]
via via2 0 $yvdd
via via2 [expr {8 * $pitch}] $yvdd
vwire m2 0 $yp -4
via via1 0 $yp

# Cascode bias diode, three in series
set xbias [expr {[g pbias sd]}]
for {set k 0} {$k < 3} {incr k} {
    place pbias [expr {$xbias + $k * $pitch}] $yp
}
jumper pbias [expr {$xbias - [g pbias rx]}] $yp 1 0.5
jumper pbias [expr {$xbias + [g pbias rx]}] $yp 0 0.5
jumper pbias [expr {$xbias + 3 * [g pbias rx]}] $yp 0 0.5
gate_line pbias $yp $xbias [expr {$xbias + 2 * $pitch}]
diode_strap pbias [expr {$xbias + 2 * $pitch}] $yp 1
set xpc [expr {$xbias + 2 * $pitch}]
gate_via pbias $xpc $yp
vwire m2 $xpc [expr {$yp + [g pbias gy]}] $ypc
via via2 $xpc $ypc
set xcascright [expr {$xcasc + 6 * $cascpitch}]
hwire m3 $ypc $xpc $xcascright
foreach x [list $xcasc $xcascright] {
    vwire m2 $x $ypc [expr {$yfan + 4 * $rowpitch + [g pcasc gy]}]
    via via2 $x $ypc
}

# Leg cascode, its source under the NP3 strap
set xleg3 [expr {$xleg + 4.5 * $pitch - [g pleg sd]}]
place pleg $xleg3 $yp
vwire m2 [expr {$xleg + 4.5 * $pitch}] $yp -4
via via1 [expr {$xleg + 4.5 * $pitch}] $yp
gate_via pleg $xleg3 $yp
vwire m2 $xleg3 [expr {$yp + [g pleg gy]}] $ypc
via via2 $xleg3 $ypc
set xsu3 [strip pleg $xleg3 -1]
via via1 $xsu3 $yp
vwire m2 $xsu3 $yp $chsu
via via2 $xsu3 $chsu
set xt [expr {$xleg3 - [g pleg rx]}]
mcon $xt $yp 0.17 1.6
rect m1 [expr {$xt - 0.115}] [expr {$yp - 0.9}] [expr {$xt - 0.55}] [expr {$yp + 0.9}]
via via1 [expr {$xt - 0.4}] $yp
vwire m2 [expr {$xt - 0.4}] $yp $yvdd
via via2 [expr {$xt - 0.4}] $yvdd

# Run detector, injector and ready buffer
set xdet 84.0
set xinjectswitch 97.5
set xinject 102.5
set xinv 109.0
set xbuf 115.0
place pdet $xdet $yp
place phold $xinjectswitch $yp
place pinject $xinject $yp
place pinv $xinv $yp
place pbuf $xbuf $yp
foreach {name x} [list pdet $xdet phold $xinjectswitch pinv $xinv pbuf $xbuf] {
    supply_tie $name $x $yp -1 $yvdd
}
gate_via pdet $xdet $yp -1
vwire m2 $xdet [expr {$yp - [g pdet gy]}] $chpb
via via2 $xdet $chpb
set xdetnet [strip pdet $xdet 1]
gate_via pinject $xinject $yp -1
vwire m2 $xinject [expr {$yp - [g pinject gy]}] $chdet
via via2 $xinject $chdet
set xsu2 [strip pinject $xinject 1]
via via1 $xsu2 $yp
vwire m2 $xsu2 $yp $yn

# Injector source through its power-down switch
rect m1 [expr {[strip phold $xinjectswitch 1] - 0.115}] [expr {$yp - 0.21}] \
    [expr {[strip pinject $xinject -1] + 0.115}] [expr {$yp + 0.21}]
gate_via phold $xinjectswitch $yp -1
vwire m2 $xinjectswitch [expr {$yp - [g phold gy]}] $chpd
via via2 $xinjectswitch $chpd

# RR down the right side to its port
set xrr 166.45
set xrrout [strip pcasc $xcascright 1]
vwire m2 $xrrout $chdetb [expr {$yfan - 0.3}]
via via2 $xrrout $chdetb
hwire m3 $chdetb $xrr $xrrout
via via2 $xrr $chdetb

# WELL
rect nwell -17.7 -11.3 175.0 [expr {$yfan + 4 * $rowpitch + 2.4}]

# START-UP NFETS
set yport -20.5
place nleak [expr {$xdetnet - [g nleak sd]}] $yn
place ninv $xinv $yn
place nbuf $xbuf $yn
gate_pads nbuf $xbuf $yn
set xleak [expr {$xdetnet - [g nleak sd]}]
supply_tie nleak $xleak $yn -1 $yvss
diode_strap nleak $xleak $yn -1
supply_tie ninv $xinv $yn -1 $yvss
supply_tie nbuf $xbuf $yn -1 $yvss
vwire m2 $xdetnet $yp $yn
via via1 $xdetnet $yp
via via1 $xdetnet $yn
via via2 $xdetnet $chdet

gate_via pinv $xinv $yp -1
gate_via ninv $xinv $yn 1
vwire m2 $xinv [expr {$yp - [g pinv gy]}] [expr {$yn + [g ninv gy]}]
via via2 $xinv $chdet
set xdetb [strip pinv $xinv 1]
via via1 $xdetb $yp
via via1 $xdetb $yn
vwire m2 $xdetb $yp $yn
via via2 $xdetb $chdetb
gate_via pbuf $xbuf $yp -1
gate_via nbuf $xbuf $yn 1
vwire m2 $xbuf [expr {$yp - [g pbuf gy]}] [expr {$yn + [g nbuf gy]}]
via via2 $xbuf $chdetb
hwire m3 $chdetb $xdetb $xbuf
set xrdy [strip_via pbuf $xbuf $yp 1]
hwire m2 $yn [strip_via nbuf $xbuf $yn 1] $xrdy
vwire m2 $xrdy $yp $yport
port RDY m2 [expr {$xrdy - 0.13}] $yport [expr {$xrdy + 0.13}] [expr {$yport + 0.5}]

vwire m2 $xrr $chdetb $yport
port RR m2 [expr {$xrr - 0.13}] $yport [expr {$xrr + 0.13}] [expr {$yport + 0.5}]

# Injector stop and loop tie
# Two nfets in the nfet row's free stretch under the injector, both gated by
# DETB, which runs left from the inverter on its channel track. The stop
# takes the injector's drain from above on its right strip and passes it to
# SU on its left; the tie joins PL and PB. Their rings go down to VSS.
set xinjstop [expr {$xsu2 - [g nhold sd]}]
set xtie 99.5
foreach x [list $xinjstop $xtie] {
    place nhold $x $yn
    gate_via nhold $x $yn 1
    vwire m2 $x [expr {$yn + [g nhold gy]}] $chdetb
    via via2 $x $chdetb
    ring_tie nhold $x $yn -1 0 $yvss
}
via via1 $xsu2 $yn
foreach {x net} [list [strip nhold $xinjstop -1] $chsu \
        [strip nhold $xtie -1] $chpl [strip nhold $xtie 1] $chpb] {
    via via1 $x $yn
    vwire m2 $x $yn $net
    via via2 $x $net
}
hwire m3 $chdetb $xtie $xdetb

# POWER-DOWN HOLDS
# The PD inverter, the PB and PC holds above and the DET and SU holds below
# stand right of the ready buffer. PD crosses the channel on its own track.
# The third column stands right of PL's riser from the self-cascodes (x 131.2).
set xpdinv 123.0
set xpbhold 128.0
set xpchold 134.5
set xdethold $xpbhold
set xsuhold $xpchold
set ypdb -6.5

foreach x [list $xpdinv $xpbhold $xpchold] {
    place phold $x $yp
    supply_tie phold $x $yp -1 $yvdd
}
foreach x [list $xpdinv $xdethold $xsuhold] {
    place nhold $x $yn
    supply_tie nhold $x $yn -1 $yvss
}

# PD into the inverter, out to its port and along the channel
gate_via phold $xpdinv $yp -1
gate_via nhold $xpdinv $yn 1
vwire m2 $xpdinv [expr {$yp - [g phold gy]}] $yport
via via2 $xpdinv $chpd
port PD m2 [expr {$xpdinv - 0.13}] $yport [expr {$xpdinv + 0.13}] [expr {$yport + 0.5}]
foreach x [list $xdethold $xsuhold] {
    gate_via nhold $x $yn 1
    vwire m2 $x [expr {$yn + [g nhold gy]}] $chpd
    via via2 $x $chpd
}
hwire m3 $chpd $xinjectswitch $xsuhold

# PDB over the top of the row to the pfet holds
set xpdb [strip phold $xpdinv 1]
via via1 $xpdb $yn
via via1 $xpdb $yp
vwire m2 $xpdb $yn $ypdb
via via1 $xpdb $ypdb
hwire m1 $ypdb $xpdb [expr {$xpchold + 0.115}]
foreach x [list $xpbhold $xpchold] {
    vwire m1 $x [expr {$yp + [g phold gy]}] $ypdb
}

# Hold drains onto their nets
foreach {name x y net} [list phold $xpbhold $yp $chpb phold $xpchold $yp $ypc \
        nhold $xdethold $yn $chdet nhold $xsuhold $yn $chsu] {
    set xd [strip $name $x 1]
    via via1 $xd $y
    vwire m2 $xd $y $net
    via via2 $xd $net
}

# LOWER FLOOR
# Degeneration, pair, self-cascodes and capacitor stand in one row on a
# common bottom ring line, 0.9 um apart ring to ring, under the well.
set ringgap 0.9
set ybase -57.1
set yrail [expr {$ybase + [g npair rx]}]

# Cascode bias nfet
# Turned a quarter to fit between the start-up row and the self-cascodes.
# Its lower strip is the source, on the VSS line.
set xn5 150.0
set yn5 [expr {$yvss + [g npair sd]}]
place npair $xn5 $yn5 270
set xn5source [expr {$xn5 - 3.0}]
rect m1 [expr {$xn5source - 0.4}] [expr {$yvss + 0.115}] \
    [expr {$xn5source + 0.4}] [expr {$yn5 - [g npair rx] - 0.2}]
mcon $xn5source [expr {$yn5 - [g npair rx]}] 0.6 0.17
stack $xn5source $yvss 1 3
set xn5gate [expr {$xn5 - [g npair gy]}]
via via1 $xn5gate $yn5
vwire m2 $xn5gate $yn5 $chsu
via via2 $xn5gate $chsu
set xpcn [expr {$xn5 + 3.0}]
via via1 $xpcn [expr {$yn5 + [g npair sd]}]
vwire m2 $xpcn [expr {$yn5 + [g npair sd]}] $ypc
via via2 $xpcn $ypc

# Run detector capacitor: DET on the top plate, VSS below
cellname create cdet
load cdet
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
load alc_core
set xcap 171.2
set ycap [expr {$ybase + 5.2}]
place cdet $xcap $ycap
vwire m4 $xcap [expr {$ycap + 4.0}] $chdet 0.6
via via3 $xcap $chdet

# DEGENERATION
# Rc is drawn upright in its own cell and placed turned, so its segments
# run along x. Segment 1 starts at NC0 on the right, next to Rx, and
# segment 80 ends on the ring at the top. Both arrays have a dummy segment
# at each end, shorted to the ring.
set rcsegments 80
set rcpitch 0.54
set rcend 33.9  ;# outer half of the end contacts
set rcring 22.6  ;# ring beside the outer segments
set rcringend 34.975  ;# ring beyond the segment ends
set rccontact 33.34  ;# centre of the end contacts
cellname create rcomp
load rcomp
box values 0 0 0 0
sky130::sky130_fd_pr__res_generic_po_draw [dict merge [sky130::sky130_fd_pr__res_generic_po_defaults] \
    [list l 64.52 nx [expr {$rcsegments + 2}]]]
cellname create rcarray
load rcarray
place rcomp 0 0
proc rcsegment {k} {
    return [expr {($k - ($::rcsegments + 1) / 2.0) * $::rcpitch}]
}
proc rcstrap {k1 k2 end} {
    rect m1 [expr {[rcsegment $k1] - 0.115}] [expr {$end * ($::rcend - 0.5)}] \
        [expr {[rcsegment $k2] + 0.115}] [expr {$end * ($::rcend + 0.49)}]
}
for {set k 1} {$k < $rcsegments} {incr k} {
    rcstrap $k [expr {$k + 1}] [expr {$k % 2 ? 1 : -1}]
}
foreach end {-1 1} {
    rect m1 [expr {-$rcring - 0.2}] [expr {$end * ($rcend - 0.5)}] \
        [expr {[rcsegment 0] + 0.115}] [expr {$end * ($rcend + 0.49)}]
    mcon [expr {-$rcring}] [expr {$end * $rcend}] 0.17 0.6
    set first [expr {$end < 0 ? $rcsegments : $rcsegments + 1}]
    rect m1 [expr {[rcsegment $first] - 0.115}] [expr {$end * ($rcend - 0.5)}] \
        [expr {$rcring + 0.2}] [expr {$end * ($rcend + 0.49)}]
    mcon $rcring [expr {$end * $rcend}] 0.17 0.6
}
load alc_core
set xrc [expr {-17.3 + $rcringend}]
set yrc [expr {$ybase + $rcring}]
place rcarray $xrc $yrc 270
set yc0 [expr {$yrc + [rcsegment 1]}]
set xc0 [expr {$xrc + $rccontact}]
via via1 $xc0 $yc0
mcon [expr {$xrc + $rcringend}] $yrail 0.17 0.17
stack [expr {$xrc + $rcringend}] $yrail 1 3

# Rx: NC0 on segment 1, NR on segment 2, NR1 across the top
set rxpitch 0.83
set rxring [expr {1.5 * $rxpitch + 0.74}]
set rxend 12.57
set rxringend 14.22
set xrx [expr {$xrc + $rcringend + $ringgap + $rxring}]
set yrx [expr {$ybase + $rxringend}]
cellname create rx
load rx
box values 0 0 0 0
sky130::sky130_fd_pr__res_xhigh_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {l 23.15 nx 4}]
load alc_core
place rx $xrx $yrx
proc rxsegment {k} {
    return [expr {$::xrx + ($k - 1.5) * $::rxpitch}]
}
rect m1 [expr {[rxsegment 1] - 0.125}] [expr {$yrx + $rxend - 0.5}] \
    [expr {[rxsegment 2] + 0.125}] [expr {$yrx + $rxend + 0.5}]
foreach end {-1 1} {
    set y [expr {$yrx + $end * $rxend}]
    rect m1 [expr {$xrx - $rxring - 0.2}] [expr {$y - 0.5}] [expr {[rxsegment 0] + 0.125}] [expr {$y + 0.5}]
    mcon [expr {$xrx - $rxring}] $y 0.17 0.6
    rect m1 [expr {[rxsegment 3] - 0.125}] [expr {$y - 0.5}] [expr {$xrx + $rxring + 0.2}] [expr {$y + 0.5}]
    mcon [expr {$xrx + $rxring}] $y 0.17 0.6
}
via via1 [rxsegment 1] $yc0
hwire m2 $yc0 $xc0 [rxsegment 1]
mcon [expr {$xrx + $rxring}] $yrail 0.17 0.17
stack [expr {$xrx + $rxring}] $yrail 1 3

# K = 8 PAIR
# XN1 in the centre of a 3 x 3 block of equal units, ringed by dummies.
# Drawn in its own cell about its centre and placed turned: rows there are
# columns here. Metal2 buses run along each row, metal3 joins the rows.
set pairpitch [expr {2 * [g npair rx]}]
set pairrow [expr {2 * [g npair ry]}]
set xnr [expr {-2 * $pairpitch - 2.0}]
set xnx2 $pairpitch
set xnx1 [g npair sd]
set pairhalfx [expr {2.5 * $pairpitch}]
set pairhalfy [expr {2.5 * $pairrow}]
set ysuexit [expr {2 * $pairrow}]
cellname create pair
load pair
for {set row 0} {$row < 5} {incr row} {
    set y [expr {($row - 2) * $pairrow}]
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {($column - 2) * $pairpitch}]
        place npair $x $y
        if {$row == 0 || $row == 4 || $column == 0 || $column == 4} {
            dummy npair $x $y [expr {$column == 4 ? 1 : -1}]
        }
    }
    stack [expr {-2 * $pairpitch}] [expr {$y + [g npair gy]}] 1 3
}
vwire m3 [expr {-2 * $pairpitch}] [expr {-$pairhalfy}] $pairhalfy 1.0

for {set row 1} {$row < 4} {incr row} {
    set y [expr {($row - 2) * $pairrow}]
    hwire m2 [expr {$y + 2}] $xnr [expr {$pairpitch + 3.3}]
    hwire m2 [expr {$y - 2}] [expr {-$pairpitch - 3.3}] $xnx2
    via via2 $xnr [expr {$y + 2}]
    via via2 $xnx2 [expr {$y - 2}]
    foreach column {1 2 3} {
        set x [expr {($column - 2) * $pairpitch}]
        set dside [expr {$column == 2 ? 1 : -1}]
        if {$row == 2 && $column == 2} {
            via via1 [strip npair $x -1] [expr {$y + 4}]
            via via1 [strip npair $x 1] [expr {$y - 4}]
        } else {
            via via1 [strip npair $x $dside] [expr {$y - 2}]
            via via1 [strip npair $x [expr {-$dside}]] [expr {$y + 2}]
        }
    }
    gate_line npair $y [expr {-$pairpitch}] $pairpitch
    stack 0 [expr {$y + [g npair gy]}] 1 3
}

# XN1 source to VSS, drain out to XN1U
hwire m2 4 [expr {-2 * $pairpitch}] [strip npair 0 -1]
via via2 [expr {-2 * $pairpitch}] 4
via via2 $xnx1 -4
vwire m3 $xnx1 -4 [expr {-$pairhalfy}]

# NR out to Rx, NX2 out to the self-cascodes, SU out to the channel
vwire m3 $xnr [expr {-$pairrow + 2}] $pairhalfy
vwire m3 $xnx2 [expr {$pairrow - 2}] [expr {-$pairhalfy}]
vwire m3 0 [expr {-$pairrow + [g npair gy]}] [expr {$ysuexit + 0.17}]
hwire m3 $ysuexit -0.19 $pairhalfx
load alc_core

set xpair [expr {$xrx + $rxring + $ringgap + $pairhalfy}]
set ypair [expr {$ybase + $pairhalfx}]
place pair $xpair $ypair 270
set ynr [expr {$ypair + $xnr}]
hwire m3 $ynr [rxsegment 2] [expr {$xpair - $pairhalfy}] 0.38
stack [rxsegment 2] $ynr 1 3
set xsupair [expr {$xpair - $ysuexit}]
vwire m3 $xsupair [expr {$ypair + $pairhalfx}] $chsu

# SELF-CASCODES
# XN1U in the middle of the eight XN2U devices, a dummy at each end. The
# NX1 and NX2 buses sit at the heights where the pair's lines leave it.
set selfpitch [expr {2 * [g nself rx]}]
set xself [expr {$xpair + $pairhalfy + $ringgap + [g nself rx]}]
set yself [expr {$ybase + [g nself ry]}]
for {set k 0} {$k < 11} {incr k} {
    place nself [expr {$xself + $k * $selfpitch}] $yself
}
dummy nself $xself $yself -1
dummy nself [expr {$xself + 10 * $selfpitch}] $yself 1
set xselfend [expr {$xself + 10 * $selfpitch}]
stack $xselfend [expr {$yself + [g nself gy]}] 1 3
vwire m3 $xselfend $yvss $yrail

# XN2UA, C, F and H (1, 3, 7, 9) drain to PL above PB's bus, the others
# to PB.
set ynx1 [expr {$ypair + $xnx1}]
set ynx2 [expr {$ypair + $xnx2}]
set ypb [expr {$yself + 13.0}]
set ypl [expr {$yself + 14.6}]
foreach k {1 2 3 4 6 7 8 9} {
    set x [expr {$xself + $k * $selfpitch}]
    set sside [expr {($k == 1 || $k == 3 || $k == 6 || $k == 8) ? 1 : -1}]
    via via1 [strip nself $x $sside] $ynx2
    via via1 [strip nself $x [expr {-$sside}]] [expr {$k in {1 3 7 9} ? $ypl : $ypb}]
}
set xn1u [expr {$xself + 5 * $selfpitch}]
via via1 [strip nself $xn1u -1] $ynx1
diode_strap nself $xn1u $yself 1
gate_line nself $yself [expr {$xself + $selfpitch}] [expr {$xself + 9 * $selfpitch}]

set xpairend [expr {$xpair + $pairhalfy}]
foreach y [list $ynx1 $ynx2] {
    hwire m3 $y $xpairend [expr {$xself + 0.19}] 0.38
    via via2 $xself $y
}
hwire m2 $ynx1 $xself [strip nself $xn1u -1]
hwire m2 $ynx2 $xself [expr {$xself + 9 * $selfpitch + 1.3}]
hwire m2 $ypb [expr {$xself + $selfpitch - 1.3}] [expr {$xself + 9 * $selfpitch + 1.3}]
set xplrise [strip nself [expr {$xself + $selfpitch}] -1]
hwire m2 $ypl $xplrise [strip nself [expr {$xself + 9 * $selfpitch}] 1]
vwire m2 $xplrise $ypl $chpl
via via2 $xplrise $chpl

# PB rises across PL's bus on metal3
set xpbrise 140.0
vwire m2 $xpbrise $ypb [expr {$ypl - 0.6}]
via via2 $xpbrise [expr {$ypl - 0.6}]
vwire m3 $xpbrise [expr {$ypl - 0.6}] [expr {$ypl + 0.6}]
via via2 $xpbrise [expr {$ypl + 0.6}]
vwire m2 $xpbrise [expr {$ypl + 0.6}] $chpb
via via2 $xpbrise $chpb
set xsurise [expr {$xself + 6 * $selfpitch}]
gate_via nself $xsurise $yself
vwire m2 $xsurise [expr {$yself + [g nself gy]}] $chsu
via via2 $xsurise $chsu

# TRIM
# A column right of the core. Nine rows of four equal units over a band of
# switches: bit 4 in rows 0, 2, 5 and 7, bit 3 in rows 1 and 6, bit 2 in
# row 3, bits 0 and 1 in row 4, and the copy's three lower devices in row 8.
# Each row has a metal2 source line (NY, or NR for row 8) below its centre
# and a drain line above, a metal3 collector a bit joins its rows' drain
# lines down to its switches, and metal4 joins the NY lines.
set xtrim 179.3
set ytrim -48.5
set unitpitch [expr {2 * [g nunit rx]}]
set unitrow [expr {2 * [g nunit ry]}]
proc unitx {column} {
    return [expr {$::xtrim + [g nunit rx] + $column * $::unitpitch}]
}
proc unity {row} {
    return [expr {$::ytrim + [g nunit ry] + $row * $::unitrow}]
}
set trimrows {
    {4 4 4 4} {3 3 3 3} {4 4 4 4} {2 2 2 2} {0 1 1 d}
    {4 4 4 4} {3 3 3 3} {4 4 4 4} {l l l d}
}
set xsu [expr {$xtrim + 0.7}]
set xny [expr {[unitx 0] + 2.0}]
set yswitch -54.8
set ypswitch -51.0
proc collector {bit} {
    return [expr {181.615 + 5.79 * $bit}]
}

for {set row 0} {$row < 9} {incr row} {
    set y [unity $row]
    set roles [lindex $trimrows $row]
    set last 3
    for {set column 0} {$column < 4} {incr column} {
        set x [unitx $column]
        place nunit $x $y
        if {[lindex $roles $column] eq "d"} {
            dummy nunit $x $y 1
            set last [expr {$column - 1}]
        } else {
            via via1 [strip nunit $x -1] [expr {$y - 2}]
            via via1 [strip nunit $x 1] [expr {$y + 2}]
        }
    }

    # Gates to SU, sources to NY
    hwire m1 [expr {$y + [g nunit gy]}] [expr {$xsu - 0.2}] [expr {[unitx $last] + [g nunit gx]}]
    stack $xsu [expr {$y + [g nunit gy]}] 1 3
    hwire m2 [expr {$y - 2}] [expr {[strip nunit [unitx 0] -1] - 0.2}] [expr {[strip nunit [unitx $last] -1] + 0.2}] 0.5
    rect m3 [expr {$xny - 0.25}] [expr {$y - 2.25}] [expr {$xny + 0.25}] [expr {$y - 1.75}]
    stack $xny [expr {$y - 2}] 2 4

    # Drains
    set right0 [strip nunit [unitx 0] 1]
    if {$row == 4} {
        hwire m2 [expr {$y + 2}] [expr {[collector 0] - 0.2}] [expr {$right0 + 0.2}] 0.5
        hwire m2 [expr {$y + 2}] [expr {[collector 1] - 0.2}] [expr {[strip nunit [unitx 2] 1] + 0.2}] 0.5
        via via2 [collector 0] [expr {$y + 2}]
        via via2 [collector 1] [expr {$y + 2}]
    } else {
        hwire m2 [expr {$y + 2}] [expr {$right0 - 0.2}] [expr {[strip nunit [unitx $last] 1] + 0.2}] 0.5
        if {$row < 8} {via via2 [collector [lindex $roles 0]] [expr {$y + 2}]}
    }
}
vwire m3 $xsu [expr {[unity 0] + [g nunit gy]}] [expr {[unity 8] + [g nunit gy]}]
vwire m4 $xny [expr {[unity 0] - 2}] [expr {[unity 8] - 2}]
foreach {bit highest} {0 4 1 4 2 3 3 6 4 7} {
    vwire m3 [collector $bit] [expr {$ypswitch - 1.9}] [expr {[unity $highest] + 2}]
}

# Rings of the lower rows to VSS
# Clear of the capacitor's wide metal3 plate
set xvss 177.95
vwire m3 $xvss [expr {$yswitch - [g nsw ry] - 0.2}] [expr {$yvss + 0.2}]
for {set row 0} {$row < 3} {incr row} {
    set y [unity $row]
    mcon $xtrim $y 0.17 0.5
    hwire m1 $y [expr {$xvss - 0.2}] [expr {$xtrim + 0.15}]
    stack $xvss $y 1 3
}

# NR from Rx on metal4, over the core to row 8's source line
set ynrline [expr {[unity 8] + 2}]
via via3 [rxsegment 2] $ynr
vwire m4 [rxsegment 2] $ynr [expr {$ynrline + 0.2}]
hwire m4 $ynrline [expr {[rxsegment 2] - 0.2}] [expr {[strip nunit [unitx 0] 1] + 0.8}]
stack [expr {[strip nunit [unitx 0] 1] + 0.8}] $ynrline 2 4
rect m3 [expr {[strip nunit [unitx 0] 1] + 0.55}] [expr {$ynrline - 0.25}] [expr {[strip nunit [unitx 0] 1] + 1.05}] [expr {$ynrline + 0.25}]

# SWITCHES
# One nfet to PB and one pfet to PX a bit, under its collector, both on the
# bit's pin, and the nfet diode that holds PX.
set nwellbottom [expr {$ypswitch - [g psw ry] - 0.27}]
set nwelltop [expr {$ypswitch + [g psw ry] + 0.27}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {[collector $bit] - [g nsw sd]}]
    place nsw $x $yswitch
    place psw $x $ypswitch
    rect nwell [expr {$x - [g psw rx] - 0.27}] $nwellbottom [expr {$x + [g psw rx] + 0.27}] $nwelltop

    # Gate: pin below, the pfet's gate above
    gate_via nsw $x $yswitch -1
    vwire m2 $x [expr {$yswitch - [g nsw gy]}] $ybase
    port TRIM$bit m2 [expr {$x - 0.13}] $ybase [expr {$x + 0.13}] [expr {$ybase + 0.5}]
    vwire m1 $x [expr {$yswitch + [g nsw gy] - 0.115}] [expr {$ypswitch - [g psw gy] + 0.115}]

    # NB: both right strips, and the collector
    via via1 [collector $bit] $yswitch
    via via1 [collector $bit] $ypswitch
    vwire m2 [collector $bit] $yswitch $ypswitch
    via via2 [collector $bit] [expr {$ypswitch - 1.9}]

    # PB on the nfet's left strip, PX on the pfet's
    stack [strip nsw $x -1] $yswitch 1 3
    stack [strip psw $x -1] $ypswitch 1 4
    rect m3 [expr {[strip psw $x -1] - 0.25}] [expr {$ypswitch - 0.25}] [expr {[strip psw $x -1] + 0.25}] [expr {$ypswitch + 0.25}]

    # Rings: nfet to VSS below, pfet to VDD above
    mcon [expr {$x - 0.5}] [expr {$yswitch - [g nsw ry]}] 0.17 0.17
    mcon [expr {$x - 0.5}] [expr {$ypswitch + [g psw ry]}] 0.17 0.17
    via via1 [expr {$x - 0.5}] [expr {$ypswitch + [g psw ry]}]
}
set xpx 208.0
place nsw $xpx $yswitch
diode_strap nsw $xpx $yswitch 1
mcon [expr {$xpx - 0.5}] [expr {$yswitch - [g nsw ry]}] 0.17 0.17
set xpxnode [strip nsw $xpx -1]
stack $xpxnode $yswitch 1 4
rect m3 [expr {$xpxnode - 0.25}] [expr {$yswitch - 0.25}] [expr {$xpxnode + 0.25}] [expr {$yswitch + 0.25}]
vwire m4 $xpxnode $yswitch $ypswitch
hwire m4 $ypswitch [expr {[strip psw [expr {[collector 0] - [g nsw sd]}] -1] - 0.2}] [expr {$xpxnode + 0.2}]
set xpb 178.9
vwire m2 $xpb $yswitch $chpb
via via2 $xpb $chpb
via via2 $xpb $yswitch
hwire m3 $yswitch [expr {$xpb - 0.2}] [expr {[strip nsw [expr {[collector 4] - [g nsw sd]}] -1] + 0.2}]
hwire m1 [expr {$yswitch - [g nsw ry]}] [expr {$xvss - 0.2}] [expr {$xpx + 0.2}]
stack $xvss [expr {$yswitch - [g nsw ry]}] 1 3

# VDD down the right edge to PX's diode and the pfets' rings
set xvdd 210.5
hwire m3 [expr {$top + 1}] $xcvdd [expr {$xvdd + 0.5}] 1.6
vwire m3 $xvdd $yswitch [expr {$top + 1}]
stack $xvdd $yswitch 1 3
hwire m1 $yswitch [expr {[strip nsw $xpx 1] - 0.1}] [expr {$xvdd + 0.2}]
via via2 $xvdd [expr {$ypswitch + [g psw ry]}]
hwire m2 [expr {$ypswitch + [g psw ry]}] [expr {[collector 0] - 1.0}] [expr {$xvdd + 0.2}]

# SUPPLY RAIL AND PORTS
hwire m3 $yrail -17.3 [expr {$xcap - 4.0}] 1.0
port VSS m3 -17.3 [expr {$yrail - 0.5}] -15.3 [expr {$yrail + 0.5}]
port VDD m3 -17.5 [expr {$top + 0.2}] -15.5 [expr {$top + 1.8}]
for {set group 0} {$group < 6} {incr group} {
    set x [strip pcasc [expr {$xcasc + $group * $cascpitch}] 1]
    port OUT$group m2 [expr {$x - 0.13}] [expr {$top + 0.2}] [expr {$x + 0.13}] [expr {$top + 0.7}]
}

# CHANNEL
vwire m2 $pitch -4 $chpb
via via2 $pitch $chpb
hwire m3 $chpl [expr {2 * $pitch}] $xplrise
hwire m3 $chpb $pitch 178.9
hwire m3 $chsu $xsu3 180.0
hwire m3 $chdet $xdetnet $xcap
hwire m3 $yvss [expr {$xleak - [g nleak rx] - 0.4}] [expr {$xvss + 0.19}]

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/alc_core.gds
quit -noprompt
