set top alc_receiver
set output build/layout/$top.gds

# DEVICE CELLS
proc device {name parameters} {
    load $name
    set defaults [sky130::sky130_fd_pr__nfet_01v8_defaults]
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge $defaults $parameters]
}

# Lower devices: XM1 (A) and XM3 (B) as four stacks of two W 2 um L 16 um
# fingers each, in two rows of ten fingers on one diffusion. A row holds a
# dummy, two stacks of one device, two of the other and a dummy, so its
# contact columns carry VSS VSS M X M VSS M Y M VSS VSS, where each M is the
# middle of one stack and needs no wire. The lower row has A on the left and
# the upper row B, which puts both centroids at the middle of the array.
device ${top}_lowrow {w 2 l 16 nf 10 guard 0 topc 0 botc 1}
device ${top}_uprow {w 2 l 16 nf 10 guard 0 topc 1 botc 0}
device ${top}_cascode {w 8 l 1 nf 2 guard 0 botc 0}

# Column and gate-strip extents, probed from the drawn cells
proc extent {cell layer} {
    load $cell
    units microns
    select top cell
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}
lassign [extent ${top}_lowrow ndiffc] rowx0 lowy0 rowx1 lowy1
lassign [extent ${top}_lowrow polycont] - lowgatey0 - lowgatey1
lassign [extent ${top}_uprow ndiffc] - upy0 - upy1
lassign [extent ${top}_uprow polycont] - upgatey0 - upgatey1
lassign [extent ${top}_cascode ndiffc] cascodex0 cascodey0 cascodex1 cascodey1
lassign [extent ${top}_cascode polycont] - cascodegatey0 - cascodegatey1

# TOP CELL
load $top
units microns
box values 0 0 0 0

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent $x $y
}

proc via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal1 column between two heights
proc column {x y0 y1} {
    rect metal1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

set pitch [expr {($rowx1 - $rowx0 - 0.17) / 10.0}]
set first [expr {$rowx0 + 0.085}]
set diffedge [expr {$rowx1 + 0.06}]
proc at {k} {
    global first pitch
    return [expr {$first + $k * $pitch}]
}

# ROWS
# The bus channel lies between the rows, so the lower row has its gate
# contacts below and the upper row above.
set lowtop [expr {$lowy1 + 0.06}]
set vssy [expr {$lowtop + 0.6}]
set nrlowy [expr {$vssy + 0.8}]
set ndy [expr {$nrlowy + 0.8}]
set nrhighy [expr {$ndy + 0.8}]
set upbase [expr {$nrhighy + 0.6 - ($upy0 - 0.06)}]
set upbottom [expr {$upbase + $upy0 - 0.06}]
place ${top}_lowrow 0 0
place ${top}_uprow 0 $upbase

# CASCODES
# Their diffusion spans the channel, so the buses drop straight onto their
# source columns, and their gate contacts line up with the upper row's.
set cascodehalf [expr {($cascodex1 - $cascodex0) / 2.0 + 0.06}]
set cascodepitch [expr {($cascodex1 - $cascodex0 - 0.17) / 2.0}]
set cascodebase [expr {$upbase + $upgatey0 - $cascodegatey0}]
set xm2 [expr {$diffedge + 0.5 + $cascodehalf}]
set xm4 [expr {$xm2 + 2 * $cascodehalf + 0.5}]
place ${top}_cascode $xm2 $cascodebase
place ${top}_cascode $xm4 $cascodebase

# CHANNEL BUSES
# VSS runs nearest the lower row and out to the ring on both sides. NR runs
# twice, above and below ND, because the rows swap ND and NR, and the replica
# cascode's source columns join the two.
set busright [expr {$xm4 + $cascodepitch + 0.2}]
rect metal2 [expr {[at 7] - 0.2}] [expr {$nrlowy - 0.25}] $busright [expr {$nrlowy + 0.25}]
rect metal2 [expr {[at 3] - 0.2}] [expr {$ndy - 0.25}] [expr {$xm2 + $cascodepitch + 0.2}] [expr {$ndy + 0.25}]
rect metal2 [expr {[at 3] - 0.2}] [expr {$nrhighy - 0.25}] $busright [expr {$nrhighy + 0.25}]

set lowoverlap [expr {$lowtop - 0.2}]
set upoverlap [expr {$upbottom + 0.2}]
column [at 3] $lowoverlap [expr {$ndy + 0.2}]
via [at 3] $ndy
column [at 7] $lowoverlap [expr {$nrlowy + 0.2}]
via [at 7] $nrlowy
column [at 3] [expr {$nrhighy - 0.2}] $upoverlap
via [at 3] $nrhighy
column [at 7] [expr {$ndy - 0.2}] $upoverlap
via [at 7] $ndy

foreach x [list [expr {$xm2 - $cascodepitch}] [expr {$xm2 + $cascodepitch}]] {
    via $x $ndy
}
foreach x [list [expr {$xm4 - $cascodepitch}] [expr {$xm4 + $cascodepitch}]] {
    via $x $nrlowy
    via $x $nrhighy
}

# VSS
# Source and dummy columns run through the channel from row to row, across
# the VSS bus.
foreach k {0 1 5 9 10} {
    column [at $k] $lowoverlap $upoverlap
    via [at $k] $vssy
}

# DUMMY TIES
# Each dummy gate is tied to its outer column.
set lowstripy0 [expr {$lowgatey0 - 0.03}]
set lowstripy1 [expr {$lowgatey1 + 0.03}]
set upstripy0 [expr {$upbase + $upgatey0 - 0.03}]
set upstripy1 [expr {$upbase + $upgatey1 + 0.03}]
set lowbottom [expr {$lowy0 - 0.06}]
set uptop [expr {$upbase + $upy1 + 0.06}]
foreach x [list [at 0] [at 10]] {
    set x0 [expr {$x < 0 ? $x - 0.115 : $x - 1.0}]
    set x1 [expr {$x < 0 ? $x + 1.0 : $x + 0.115}]
    rect metal1 $x0 $lowstripy0 $x1 [expr {$lowbottom + 0.1}]
    rect metal1 $x0 [expr {$uptop - 0.1}] $x1 $upstripy1
}

# GATES ON IN
# The lower strip reaches the diode cascode's drain column, the upper one
# its gate strip, in metal2 over the dummy ties.
set stripx0 [expr {[at 1] + 0.165}]
set stripx1 [expr {[at 9] - 0.165}]
rect metal1 $stripx0 $lowstripy0 $stripx1 $lowstripy1
rect metal1 $stripx0 $upstripy0 $stripx1 $upstripy1

set inlowy [expr {($lowstripy0 + $lowstripy1) / 2.0}]
set inhighy [expr {($upstripy0 + $upstripy1) / 2.0}]
set intap [expr {[at 8] + $pitch / 2.0}]
rect metal2 [expr {$intap - 0.2}] [expr {$inlowy - 0.2}] [expr {$xm2 + 0.2}] [expr {$inlowy + 0.2}]
rect metal2 [expr {$intap - 0.2}] [expr {$inhighy - 0.2}] [expr {$xm2 + 0.2}] [expr {$inhighy + 0.2}]
via $intap $inlowy
via $intap $inhighy
via $xm2 $inlowy
via $xm2 $inhighy

set cascodestripy0 [expr {$cascodebase + $cascodegatey0 - 0.03}]
set cascodestripy1 [expr {$cascodebase + $cascodegatey1 + 0.03}]
rect metal1 [expr {$xm2 - $cascodepitch + 0.165}] $cascodestripy0 [expr {$xm4 + $cascodepitch - 0.165}] $cascodestripy1
rect metal1 [expr {$xm2 - 0.115}] [expr {$cascodebase + $cascodey1}] [expr {$xm2 + 0.115}] $cascodestripy1

# SUBSTRATE TAP RING
set ringleft [expr {-$diffedge - 1.0}]
set ringright [expr {$xm4 + $cascodehalf + 1.0}]
set ringbottom [expr {min($cascodebase + $cascodey0 - 0.06, $inlowy - 0.2) - 1.0}]
set ringtop [expr {max($cascodestripy1, $inhighy + 0.2) + 1.0}]
set centrex [expr {($ringleft + $ringright) / 2.0}]
set centrey [expr {($ringbottom + $ringtop) / 2.0}]
# The ring procedure reads box sizes in internal units, as the device
# generators call it.
box values $centrex $centrey $centrex $centrey
snap internal
units internal
sky130::guard_ring [expr {$ringright - $ringleft}] [expr {$ringtop - $ringbottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc \
    sub_type psub viagl 100 viagr 100}]
units microns

# VSS BUS TO THE RING
rect metal2 $ringleft [expr {$vssy - 0.25}] $ringright [expr {$vssy + 0.25}]
via $ringleft $vssy
via $ringright $vssy

# RET
set rety [expr {$cascodebase + $cascodey0 + 0.5}]
column $xm4 [expr {$rety - 0.3}] [expr {$rety + 0.3}]

# PORTS
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
pin IN metal2 [expr {($intap + $xm2) / 2.0}] $inhighy
pin RET metal1 $xm4 $rety
pin VSS metal2 [expr {$ringleft + 1.0}] $vssy

# OUTPUT
select top cell
puts "$top: [box values] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
