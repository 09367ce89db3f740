# HELPERS
# Coordinates, wires, vias, device cells and their pin offsets
source layout/common/draw.tcl

# The generator's poly contacts on a 0.15 um gate are under the metal1 area
# rule, so both get a longer strip.
proc gate_pads {name x y} {
    foreach side {-1 1} {
        hwire m1 [expr {$y + $side * [g $name gy]}] [expr {$x - 0.25}] [expr {$x + 0.25}]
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

# The same plate on a device placed turned (orientation 270): its gate
# contacts face left and right, and the plate takes the right-hand one.
proc dummy_turned {name x y} {
    set sd [expr {[g $name sd] + 0.115}]
    set gy [g $name gy]
    set xr [expr {$x + [g $name ry]}]
    rect m1 [expr {$x + [g $name sdh] - 0.3}] [expr {$y - $sd}] [expr {$x + $gy + 0.115}] [expr {$y + $sd}]
    rect m1 [expr {$x + $gy - 0.2}] [expr {$y - 0.115}] [expr {$xr + 0.145}] [expr {$y + 0.115}]
    mcon $xr $y
}

# Source strip tied to the ring beside it, inside a column of abutted rings
proc source_tie {name x y side} {
    set xr [expr {$x + $side * [g $name rx]}]
    set height [expr {min(0.8, [g $name sdh])}]
    rect m1 [expr {$x + $side * ([g $name sd] - 0.115)}] [expr {$y - $height}] \
        [expr {$xr + $side * 0.115}] [expr {$y + $height}]
    mcon $xr $y 0.17 [expr {max(0.17, 2 * $height - 0.2)}]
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
    return $xv
}

device nlower n 4 20
device nupper n 8 2
device pmirror p 8 20
device psource p 2 0.5
device nswitch n 1 0.5
device pbuffer p 0.84 0.5
device nbuffer n 0.42 0.5
device pinverter p 0.42 1
device ninverter n 0.42 1
device nclamp n 10 0.15

cellname create alc_window
load alc_window

# SINK ARRAY
# One column of 23 units: a dummy at each end, then the 21 ratio units in an
# order that is mirror-symmetric about the middle one, so that the RR diode
# (R), the low sink (L) and the high sink (H) share the array's centroid.
# Each unit is its 4/20 lower device with the 8/2 upper device beside it,
# turned so that its ring fits in the unit's height. Metal3 tracks carry each
# upper drain to its group's bus, and the free tracks halfway between them
# take the pfet drains and the clamps.
set sinkorder {R H L R H L H R L H R H L R H L H R L H R}
set unitpitch [expr {2 * [g nlower ry]}]
set xupper [expr {[g nlower rx] + [g nupper ry] + 1.2}]
set xmirror [expr {$xupper + [g nupper gy]}]
set xlow [expr {$xupper + 6.0}]
set xhigh [expr {$xupper + 7.0}]
set trackoffset [expr {[g nupper sd] + $unitpitch / 2.0}]
set units [expr {[llength $sinkorder] + 2}]

proc track {y} {
    set pitch $::unitpitch
    return [expr {$pitch * round(($y - $::trackoffset) / $pitch) + $::trackoffset}]
}

# Bus of each group and the y extent that its taps reach
array set bus [list R $xmirror L $xlow H $xhigh]
array set bustop {R 0 L 0 H 0}

for {set k 0} {$k < $units} {incr k} {
    set y [expr {$k * $unitpitch}]
    place nlower 0 $y
    place nupper $xupper $y 270

    # Rings of the two devices joined beside the upper's gate contact
    set ylink [expr {$y + 1.5}]
    set xlowring [g nlower rx]
    set xupring [expr {$xupper - [g nupper ry]}]
    mcon $xlowring $ylink
    mcon $xupring $ylink
    hwire m1 $ylink [expr {$xlowring - 0.115}] [expr {$xupring + 0.115}]

    # Dummies: every terminal on the VSS ring, so that the end units see the
    # same neighbours as the inner ones while carrying no current. LVS drops
    # such shorted devices.
    if {$k == 0 || $k == $units - 1} {
        dummy nlower 0 $y -1
        dummy_turned nupper $xupper $y
        continue
    }

    source_tie nlower 0 $y -1

    # Middle node: lower drain across to the upper source
    set ymiddle [expr {$y - [g nupper sd]}]
    via via1 [strip nlower 0 1] $ymiddle
    hwire m2 $ymiddle [strip nlower 0 1] $xupper
    via via1 $xupper $ymiddle

    # Gates: the lower one on the column's gate line, the upper one on the
    # MIRROR bus
    gate_via nlower 0 $y
    via via1 $xmirror $y

    # Upper drain to its group's bus
    set group [lindex $sinkorder [expr {$k - 1}]]
    set ydrain [expr {$y + [g nupper sd]}]
    stack $xupper $ydrain 1 3
    hwire m3 $ydrain $xupper [expr {$bus($group) + 0.19}]
    via via2 $bus($group) $ydrain
    set bustop($group) [expr {max($bustop($group), $ydrain)}]
}

# Lower gate line, joined to the MIRROR bus at both ends
set yfirst $unitpitch
set ylast [expr {($units - 2) * $unitpitch}]
vwire m2 0 [expr {$yfirst - 0.2}] [expr {$ylast + [g nlower gy] + 0.2}]
foreach y [list $yfirst $ylast] {
    via via2 0 $y
    hwire m3 $y -0.19 [expr {$xmirror + 0.19}]
    via via2 $xmirror $y
}

# OBSERVED-CURRENT MIRROR
# Twenty-three 8/20 pfets in one column beside the buses, abutted ring to
# ring: a dummy at each end and between them the diode (D, fifteen fingers)
# and the low (L) and high (H) copies, three fingers each. The copies sit at
# 2, 11, 20 and 6, 10, 17 of the 21, so every group's centroid is the middle
# finger. Sources face right onto the SOURCE line, drains face left onto the
# free tracks, and the gates join on the CMP line down the middle.
set mirrororder {D L D D D H D D D H L D D D D D H D D L D}
set mirrorpitch [expr {2 * [g pmirror ry]}]
set xmirrorcell [expr {$xhigh + 1.5 + [g pmirror rx] + 0.265}]
set ymirror [expr {[g pmirror ry] - [g nlower ry]}]
set xsource [expr {[strip pmirror $xmirrorcell 1]}]
set xcmp $xmirrorcell
set fingers [expr {[llength $mirrororder] + 2}]

# Supply switch, under the column, with its drain on the SOURCE line. Its
# ring tie rises as the VDD spine along the column's right side.
set yvdd -5.6
set yprow -9.0
set xswitch [expr {$xsource + 0.45}]
set xspine [expr {$xswitch + [g psource rx] + 0.4}]

for {set j 0} {$j < $fingers} {incr j} {
    set y [expr {$ymirror + $j * $mirrorpitch}]
    place pmirror $xmirrorcell $y

    # Ring to the VDD spine
    set xring [expr {$xmirrorcell + [g pmirror rx]}]
    mcon $xring $y
    hwire m1 $y [expr {$xring - 0.115}] [expr {$xspine + 0.18}]
    via via1 $xspine $y

    # Dummies: gate, source and drain on the VDD ring, for the same reason
    # as the sink array's.
    if {$j == 0 || $j == $fingers - 1} {
        dummy pmirror $xmirrorcell $y 1
        continue
    }
    via via1 $xsource $y
    gate_via pmirror $xmirrorcell $y

    set group [lindex $mirrororder [expr {$j - 1}]]
    set xdrain [strip pmirror $xmirrorcell -1]
    set ydrain [track $y]
    stack $xdrain $ydrain 1 3
    if {$group eq "D"} {
        hwire m3 $ydrain [expr {$xdrain - 0.19}] [expr {$xcmp + 0.19}]
        via via2 $xcmp $ydrain
    } else {
        hwire m3 $ydrain [expr {$bus($group) - 0.19}] [expr {$xdrain + 0.19}]
        via via2 $bus($group) $ydrain
        set bustop($group) [expr {max($bustop($group), $ydrain)}]
    }
}
set ytopfinger [expr {$ymirror + ($fingers - 2) * $mirrorpitch}]
vwire m2 $xsource $yprow [expr {$ytopfinger + 0.18}]
set ywelltop [expr {$ymirror + ($fingers - 1) * $mirrorpitch + [g pmirror ry] + 0.265}]
rect nwell [expr {$xmirrorcell - [g pmirror rx] - 0.265}] [expr {$yvdd - 1.0}] \
    [expr {$xmirrorcell + [g pmirror rx] + 0.265}] $ywelltop

# LOW-LEVEL CLAMPS
# Above the pfet column. Gates on MIRROR, sources on LOW and HIGH, drains on
# the SOURCE line.
set yclamp [expr {$ywelltop + 2.0 + [g nclamp ry] + 0.085}]
set xclamplow [expr {$xhigh + 4.0}]
set xclamphigh [expr {$xclamplow + 4.0}]
set ygateline [track [expr {$yclamp + [g nclamp gy]}]]
set yclampvdd [expr {$yclamp + 1.0}]
foreach {x group} [list $xclamplow L $xclamphigh H] {
    place nclamp $x $yclamp
    gate_pads nclamp $x $yclamp
    gate_via nclamp $x $yclamp
    vwire m2 $x [expr {$ygateline - 0.19}] [expr {$yclamp + [g nclamp gy]}]
    via via2 $x $ygateline
    set xdrain [strip_via nclamp $x $yclamp 1 1.0]
    via via2 $xdrain $yclampvdd
}
hwire m3 $ygateline [expr {$xmirror - 0.19}] [expr {$xclamphigh + 0.19}]
via via2 $xmirror $ygateline
set bustop(R) [expr {max($bustop(R), $ygateline)}]
hwire m3 $yclampvdd [expr {[strip nclamp $xclamplow 1] - 0.19}] [expr {$xsource + 0.19}]
via via2 $xsource $yclampvdd
vwire m2 $xsource $ytopfinger $yclampvdd

set ylowsource [track $yclamp]
set xs [strip_via nclamp $xclamplow $yclamp -1 [expr {$ylowsource - $yclamp}]]
via via2 $xs $ylowsource
hwire m3 $ylowsource [expr {$xlow - 0.19}] [expr {$xs + 0.19}]
via via2 $xlow $ylowsource
set bustop(L) [expr {max($bustop(L), $ylowsource)}]

set yhighsource [expr {$ylowsource - $unitpitch}]
set xs [strip_via nclamp $xclamphigh $yclamp -1 -4.0]
vwire m2 $xs $yhighsource [expr {$yclamp - 4.0}]
via via2 $xs $yhighsource
hwire m3 $yhighsource [expr {$xhigh - 0.19}] [expr {$xs + 0.19}]
via via2 $xhigh $yhighsource
set bustop(H) [expr {max($bustop(H), $yhighsource)}]

vwire m2 $xspine $yvdd [expr {$ytopfinger + $mirrorpitch + 0.18}]

# ROWS UNDER THE ARRAYS
# Small pfets in one row under a VDD rail, small nfets in one row over a VSS
# rail, and the channel between them. Tracks, top to bottom:
set yenb -12.6
set ymirrortrack -13.4
set ylowtrack -14.2
set yhightrack -15.0
set ycmptrack -15.8
set ylocal -16.6
set yen -17.4
set ynrow -20.5
set yvss -23.5
set ybottom -24.5
set xleft -11.8

# Buses down to their tracks
vwire m2 $xmirror $ymirrortrack [expr {$bustop(R) + 0.19}]
vwire m2 $xlow $ylowtrack [expr {$bustop(L) + 0.19}]
vwire m2 $xhigh $yhightrack [expr {$bustop(H) + 0.19}]
vwire m2 $xcmp $ycmptrack [expr {$ytopfinger + [g pmirror gy] + 0.18}]
via via2 $xmirror $ymirrortrack
via via2 $xlow $ylowtrack
via via2 $xhigh $yhightrack
via via2 $xcmp $ycmptrack

# Supply switch
place psource $xswitch $yprow
strip_via psource $xswitch $yprow -1
supply_tie psource $xswitch $yprow 1 $yvdd
gate_via psource $xswitch $yprow -1
vwire m2 $xswitch $yenb [expr {$yprow - [g psource gy]}]
via via2 $xswitch $yenb

# Inverter pair: pfet over nfet, gates joined down the middle and drains on
# the right, sources tied to their rails on the left. Returns the drain x.
proc inverter {pcell ncell x} {
    place $pcell $x $::yprow
    place $ncell $x $::ynrow
    supply_tie $pcell $x $::yprow -1 $::yvdd
    supply_tie $ncell $x $::ynrow -1 $::yvss
    gate_via $pcell $x $::yprow -1
    gate_via $ncell $x $::ynrow 1
    vwire m2 $x [expr {$::ynrow + [g $ncell gy]}] [expr {$::yprow - [g $pcell gy]}]
    set xd [strip_via $pcell $x $::yprow 1]
    strip_via $ncell $x $::ynrow 1
    vwire m2 $xd $::ynrow $::yprow
    return $xd
}

# Enable inverter: EN in, ENB out
set xenable -7.5
set xenb [inverter pbuffer nbuffer $xenable]
via via2 $xenb $yenb
via via2 $xenable $yen
gate_via nbuffer $xenable $ynrow -1
vwire m2 $xenable $ybottom [expr {$ynrow - [g nbuffer gy]}]
port EN m2 [expr {$xenable - 0.13}] $ybottom [expr {$xenable + 0.13}] [expr {$ybottom + 0.5}]

# RR steering, RR to MIRROR: the idle switch (RREN_B) with RR on its right
# strip, the run switch (EN) with RR on its left strip, joined under the row
set xidle -3.5
set xrun 0.5
set yrrlink -22.4
place nswitch $xidle $ynrow
place nswitch $xrun $ynrow
set xrrmirror [strip_via nswitch $xidle $ynrow -1]
vwire m2 $xrrmirror $ymirrortrack $ynrow
via via2 $xrrmirror $ymirrortrack
set xrr [strip_via nswitch $xidle $ynrow 1]
vwire m2 $xrr $ybottom $ynrow
port RR m2 [expr {$xrr - 0.13}] $ybottom [expr {$xrr + 0.13}] [expr {$ybottom + 0.5}]
set xrunrr [strip_via nswitch $xrun $ynrow -1]
vwire m2 $xrunrr $yrrlink $ynrow
foreach x [list $xrr $xrunrr] {
    via via2 $x $yrrlink
}
hwire m3 $yrrlink [expr {$xrr - 0.19}] [expr {$xrunrr + 0.19}]
set xrunmirror [strip_via nswitch $xrun $ynrow 1]
vwire m2 $xrunmirror $ymirrortrack $ynrow
via via2 $xrunmirror $ymirrortrack

gate_via nswitch $xidle $ynrow -1
vwire m2 $xidle $ybottom [expr {$ynrow - [g nswitch gy]}]
port RREN_B m2 [expr {$xidle - 0.13}] $ybottom [expr {$xidle + 0.13}] [expr {$ybottom + 0.5}]
gate_via nswitch $xrun $ynrow 1
vwire m2 $xrun [expr {$ynrow + [g nswitch gy]}] $yen
via via2 $xrun $yen
hwire m3 $yen [expr {$xenable - 0.19}] [expr {$xrun + 0.19}]

# Output inverters: LOW to LOWB to ABOVE_LO, HIGH to HIGHB to ABOVE_HI
foreach {name x ytrack} [list ABOVE_LO 4.5 $ylowtrack ABOVE_HI 12.5 $yhightrack] {
    set xb [inverter pinverter ninverter $x]
    via via2 $x $ytrack
    via via2 $xb $ylocal
    set xout [expr {$x + 4.0}]
    set xo [inverter pbuffer nbuffer $xout]
    via via2 $xout $ylocal
    hwire m3 $ylocal [expr {$xb - 0.19}] [expr {$xout + 0.19}]
    vwire m2 $xo $ybottom $ynrow
    port $name m2 [expr {$xo - 0.13}] $ybottom [expr {$xo + 0.13}] [expr {$ybottom + 0.5}]
    set first($name) $x
}

# Pull-downs while EN is low, gates on ENB
set xoff [expr {$xhigh + 2.3}]
set xcmpoff [expr {$xcmp + 2.3}]
foreach {x ytrack} [list [expr {$xoff + 3.0}] $ylowtrack \
        [expr {$xoff + 6.0}] $yhightrack $xcmpoff $ycmptrack] {
    place ninverter $x $ynrow
    supply_tie ninverter $x $ynrow -1 $yvss
    gate_via ninverter $x $ynrow 1
    vwire m2 $x [expr {$ynrow + [g ninverter gy]}] $yenb
    via via2 $x $yenb
    set xd [strip ninverter $x 1]
    via via1 $xd $ynrow
    vwire m2 $xd $ynrow [expr {$ytrack + 0.19}]
    via via2 $xd $ytrack
}
set xcmpport [strip ninverter $xcmpoff 1]
vwire m2 $xcmpport $ybottom $ynrow
port CMP m2 [expr {$xcmpport - 0.13}] $ybottom [expr {$xcmpport + 0.13}] [expr {$ybottom + 0.5}]

# Tracks
hwire m3 $yenb [expr {$xenb - 0.19}] [expr {$xswitch + 0.19}]
hwire m3 $ymirrortrack [expr {$xrrmirror - 0.19}] [expr {$xmirror + 0.19}]
hwire m3 $ylowtrack [expr {$first(ABOVE_LO) - 0.19}] [expr {[strip ninverter [expr {$xoff + 3.0}] 1] + 0.19}]
hwire m3 $yhightrack [expr {$first(ABOVE_HI) - 0.19}] [expr {[strip ninverter [expr {$xoff + 6.0}] 1] + 0.19}]
hwire m3 $ycmptrack [expr {$xcmp - 0.19}] [expr {$xcmpport + 0.19}]

# SUPPLIES AND WELL
# The sink array's rings reach VSS down the left edge.
set xvss [expr {-[g nlower rx] - 0.6}]
mcon [expr {-[g nlower rx]}] 0
hwire m1 0 [expr {$xvss - 0.18}] [expr {-[g nlower rx] + 0.115}]
via via1 $xvss 0
vwire m2 $xvss $yvss 0
via via2 $xvss $yvss

hwire m3 $yvdd $xleft [expr {$xspine + 0.19}] 1.0
hwire m3 $yvss $xleft [expr {$xcmpoff - [g ninverter rx] - 0.4 + 0.19}] 1.0
port VDD m3 $xleft [expr {$yvdd - 0.5}] [expr {$xleft + 2.0}] [expr {$yvdd + 0.5}]
port VSS m3 $xleft [expr {$yvss - 0.5}] [expr {$xleft + 2.0}] [expr {$yvss + 0.5}]
rect nwell [expr {$xenable - 2.6}] [expr {$yprow - 2.5}] [expr {$xspine + 0.4}] [expr {$yvdd + 0.8}]

# OUTPUT
file mkdir build/layout
select top cell
gds write build/layout/alc_window.gds
quit -noprompt
