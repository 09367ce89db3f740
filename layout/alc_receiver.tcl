set top alc_receiver
set output build/layout/$top.gds

# DEVICE CELLS
proc device {name parameters} {
    load $name
    set defaults [sky130::sky130_fd_pr__nfet_01v8_defaults]
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge $defaults $parameters]
}

# Lower pair: XM1 (A) and XM3 (B) as two W 2 um fingers each, A B B A.
# The generator shares diffusion between fingers, so the four fingers are
# one device cell whose contact columns carry ND VSS NR VSS ND.
device ${top}_pair {w 2 l 16 nf 4 guard 0 botc 0}
device ${top}_dummy {w 2 l 16 nf 1 guard 0 botc 0}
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
lassign [extent ${top}_pair ndiffc] pairx0 pairy0 pairx1 pairy1
lassign [extent ${top}_pair polycont] - gatey0 - gatey1
lassign [extent ${top}_dummy ndiffc] dummyx0 - dummyx1 -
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

# Column from the bottom of its diffusion down to a bus
proc drop {x ytop ybus} {
    rect metal1 [expr {$x - 0.15}] [expr {$ybus - 0.2}] [expr {$x + 0.15}] $ytop
    via $x $ybus
}

set pitch [expr {($pairx1 - $pairx0 - 0.17) / 4.0}]
set column [expr {($pairx1 - $pairx0) / 2.0 - 0.085}]
set dummyhalf [expr {($dummyx1 - $dummyx0) / 2.0 - 0.085}]
set diffedge [expr {$column + 0.145}]
set dummyedge [expr {$dummyhalf + 0.145}]
set dummycentre [expr {$diffedge + 0.3 + $dummyedge}]
set bottom [expr {$pairy0 - 0.06}]
set diffy1 [expr {$pairy1 + 0.06}]

# LOWER ROW
place ${top}_pair 0 0
place ${top}_dummy -$dummycentre 0
place ${top}_dummy $dummycentre 0

# CASCODES
# Their diffusion starts level with the row, to the right of the right dummy.
set cascodehalf [expr {($cascodex1 - $cascodex0) / 2.0 + 0.06}]
set cascodebase [expr {$bottom - ($cascodey0 - 0.06)}]
set xm2 [expr {$dummycentre + $dummyedge + 0.5 + $cascodehalf}]
set xm4 [expr {$xm2 + 2 * $cascodehalf + 0.5}]
set cascodepitch [expr {($cascodex1 - $cascodex0 - 0.17) / 2.0}]
place ${top}_cascode $xm2 $cascodebase
place ${top}_cascode $xm4 $cascodebase

# BUSES
# Columns drop in metal1 to metal2 buses below the row: VSS, NR, then ND.
set vssy [expr {$bottom - 0.75}]
set nry [expr {$bottom - 1.55}]
set ndy [expr {$bottom - 2.35}]
set rety [expr {$bottom - 3.15}]
set overlap [expr {$bottom + 0.2}]
set ringleft [expr {-$dummycentre - $dummyedge - 1.0}]
set ringright [expr {$xm4 + $cascodehalf + 1.0}]

rect metal2 [expr {$ringleft - 0.2}] [expr {$vssy - 0.25}] [expr {$ringright + 0.2}] [expr {$vssy + 0.25}]
rect metal2 -0.2 [expr {$nry - 0.25}] [expr {$xm4 + $cascodepitch + 0.2}] [expr {$nry + 0.25}]
rect metal2 [expr {-$column - 0.2}] [expr {$ndy - 0.25}] [expr {$xm2 + $cascodepitch + 0.2}] [expr {$ndy + 0.25}]

foreach k {0 1 2 3 4} bus {ndy vssy nry vssy ndy} {
    drop [expr {-$column + $k * $pitch}] $overlap [set $bus]
}
foreach x [list -$dummycentre $dummycentre] {
    drop [expr {$x - $dummyhalf}] $overlap $vssy
    drop [expr {$x + $dummyhalf}] $overlap $vssy
}
drop [expr {$xm2 - $cascodepitch}] $overlap $ndy
drop [expr {$xm2 + $cascodepitch}] $overlap $ndy
drop [expr {$xm4 - $cascodepitch}] $overlap $nry
drop [expr {$xm4 + $cascodepitch}] $overlap $nry

# RET
rect metal1 [expr {$xm4 - 0.15}] [expr {$rety - 0.25}] [expr {$xm4 + 0.15}] $overlap
rect metal1 [expr {$xm4 - 0.25}] [expr {$rety - 0.25}] [expr {$xm4 + 0.25}] [expr {$rety + 0.25}]

# DUMMY TIES
# Gate, source and drain of each dummy on VSS
set stripy0 [expr {$gatey0 - 0.03}]
set stripy1 [expr {$gatey1 + 0.03}]
foreach x [list -$dummycentre $dummycentre] {
    rect metal1 [expr {$x - $dummyhalf - 0.115}] [expr {$diffy1 - 0.1}] [expr {$x + $dummyhalf + 0.115}] $stripy1
}

# GATES ON IN
rect metal1 [expr {-$column + 0.165}] $stripy0 [expr {$column - 0.165}] $stripy1
set iny [expr {$stripy0 + 0.2}]
rect metal2 -0.2 [expr {$iny - 0.2}] [expr {$xm2 + 0.2}] [expr {$iny + 0.2}]
via 0 $iny
via $xm2 $iny

set cascodestripy0 [expr {$cascodebase + $cascodegatey0 - 0.03}]
set cascodestripy1 [expr {$cascodebase + $cascodegatey1 + 0.03}]
rect metal1 [expr {$xm2 - $cascodepitch + 0.165}] $cascodestripy0 [expr {$xm4 + $cascodepitch - 0.165}] $cascodestripy1
rect metal1 [expr {$xm2 - 0.115}] [expr {$cascodebase + $cascodey1}] [expr {$xm2 + 0.115}] $cascodestripy1

# SUBSTRATE TAP RING
set ringbottom [expr {$rety - 1.25}]
set ringtop [expr {$cascodestripy1 + 1.0}]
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
via $ringleft $vssy
via $ringright $vssy

# PORTS
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
pin IN metal2 [expr {$xm2 / 2.0}] $iny
pin RET metal1 $xm4 $rety
pin VSS metal2 [expr {$ringleft + 1.0}] $vssy

# OUTPUT
select top cell
puts "$top: [box values] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
