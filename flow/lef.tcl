set cell $env(LEF_CELL)
set folder build/layout

# LAYOUT
# The abstract is read back from the GDS that signoff judges. Magic takes a
# missing file or cell for an empty one, so both are checked first.
if {![file exists $folder/$cell.gds]} {
    error "no $folder/$cell.gds"
}
gds read $folder/$cell.gds
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    error "no cell $cell in $folder/$cell.gds"
}
load $cell
units microns

# A guard ring drawn in the top cell leaves its boundary as the cell's fixed
# box, and vias on the ring reach past it. The box is dropped so that SIZE
# covers every shape.
property FIXED_BBOX ""

# PORTS
# Magic writes a pin only for a port, and the drawn cells carry plain labels.
select top cell
port makeall
if {[port first] < 0} {
    error "$cell has no labels"
}

# A point label gives a pin of one grid square, so it takes the rectangle of
# its own metal under the point.
for {set index [port first]} {$index >= 0} {set index [port next $index]} {
    set name [port $index name]
    findlabel $name
    select clear
    select area labels
    lassign [lindex [setlabel box] 0] x0 y0 x1 y1
    if {$x0 == $x1 || $y0 == $y1} {
        set layer [setlabel layer]
        select clear
        select chunk $layer
        set shape [select bbox]
        findlabel $name
        select clear
        select area labels
        setlabel box {*}$shape
    }
    switch $name {
        VDD {port use power; port class inout}
        VSS {port use ground; port class inout}
    }
}

# ABSTRACT
# Only the labelled shapes become pins, and the rest of each net is written
# as obstruction.
select clear
select top cell
lef write $folder/$cell.lef -pinonly
quit -noprompt
