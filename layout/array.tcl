# Tiles the drawn cells as design/array.spice has them: the precharge row at the foot, 16 rows
# of 16 bitcells above it, even rows mirrored so that row 0 shares the precharge's well tap,
# and the replica column to the right of column 15. Everything is in um.

set rows 16
set columns 16
set replica_rows 3
set pitch 2.6
set cell_height 2.9
set precharge_height 1.3
# The gap cuts the wordline and PRE_N wires between column 15 and the replica column, and
# keeps the cells' edge contacts on either side apart
set gap 0.6
set replica_x [expr {$columns * $pitch + $gap}]

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Bottom of row r, and the y of a cell's own y there
proc row_base {r} {
    global precharge_height cell_height
    return [expr {$precharge_height + $r * $cell_height}]
}

proc row_y {r y} {
    global cell_height
    set base [row_base $r]
    if {$r % 2 == 0} {return [expr {$base + $cell_height - $y}]}
    return [expr {$base + $y}]
}

units microns
snap internal
drc off
set out build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set out $::env(LAYOUT_OUT)}
foreach cell {bitcell replica_cell precharge} {
    gds read [file join $out $cell.gds]
}
load array -silent
select top cell
erase *

# CELLS
proc place {cell name x r} {
    global cell_height
    box 0 0 0 0
    if {$r % 2 == 0} {
        getcell $cell v child 0 0 parent $x [expr {[row_base $r] + $cell_height}]
    } else {
        getcell $cell child 0 0 parent $x [row_base $r]
    }
    identify $name
}

for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        place bitcell xcell_${r}_$c [expr {$c * $pitch}] $r
    }
    place replica_cell xreplica_$r $replica_x $r
}

# PRECHARGE ROW
for {set c 0} {$c < $columns} {incr c} {
    box 0 0 0 0
    getcell precharge child 0 0 parent [expr {$c * $pitch}] 0
    identify xprecharge_$c
}
box 0 0 0 0
getcell precharge child 0 0 parent $replica_x 0
identify xprecharge_replica

# GAP FILL
# The tap strips and rails run on across the gap. The well-tap strips also run 0.5 um past the
# outer columns in a wider well, because the P+ implants of two mirrored rows would otherwise
# close around a strip's end in a sliver.
set gap_left [expr {$columns * $pitch}]
set right [expr {$replica_x + $pitch}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [row_base $r]
    set layer [expr {$r % 2 == 0 ? "nsd" : "psd"}]
    rect $layer $gap_left [expr {$y - 0.15}] $replica_x [expr {$y + 0.15}]
    rect metal1 $gap_left [expr {$y - 0.15}] $replica_x [expr {$y + 0.15}]
    if {$r % 2 == 0} {
        rect nwell -0.8 [expr {$y - 0.97}] 0 [expr {$y + 0.97}]
        rect nwell $right [expr {$y - 0.97}] [expr {$right + 0.8}] [expr {$y + 0.97}]
        rect nsd -0.5 [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
        rect nsd $right [expr {$y - 0.15}] [expr {$right + 0.5}] [expr {$y + 0.15}]
    }
}

# REPLICA WORDLINES
# The first cells share RWL on a Metal2 line beyond the column; the others have their
# wordline on the VSS line at the column's right edge.
for {set r 0} {$r < $rows} {incr r} {
    set y1 [row_y $r 0.85]
    set y2 [row_y $r 1.01]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    set middle [expr {($y1 + $y2) / 2}]
    if {$r < $replica_rows} {
        rect metal1 $right $y1 [expr {$right + 0.56}] $y2
        rect metal1 [expr {$right + 0.26}] [expr {$middle - 0.155}] [expr {$right + 0.56}] [expr {$middle + 0.155}]
        rect via1 [expr {$right + 0.31}] [expr {$middle - 0.1}] [expr {$right + 0.51}] [expr {$middle + 0.1}]
        lappend rwl_ys $middle
    } else {
        rect metal1 [expr {$right - 0.15}] [expr {$middle - 0.155}] [expr {$right + 0.15}] [expr {$middle + 0.155}]
        rect via1 [expr {$right - 0.1}] [expr {$middle - 0.1}] [expr {$right + 0.1}] [expr {$middle + 0.1}]
    }
}
set rwl_ys [lsort -real $rwl_ys]
rect metal2 [expr {$right + 0.31}] [expr {[lindex $rwl_ys 0] - 0.155}] [expr {$right + 0.51}] [expr {[lindex $rwl_ys end] + 0.155}]

# PORTS
# In the order of the schematic's .subckt line, each on metal of the top cell
set ports {}
for {set r 0} {$r < $rows} {incr r} {
    set y1 [row_y $r 0.85]
    set y2 [row_y $r 1.01]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    label_on WL$r metal1 0.1 $y1 0.3 $y2
}
set y [lindex $rwl_ys 0]
label_on RWL metal2 [expr {$right + 0.31}] [expr {$y - 0.1}] [expr {$right + 0.51}] [expr {$y + 0.1}]
label_on PRE_N metal1 0.7 0.10 0.9 0.26
label_on RPRE_N metal1 [expr {$replica_x + 0.7}] 0.10 [expr {$replica_x + 0.9}] 0.26
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch}]
    label_on BL$c metal2 [expr {$x + 0.41}] 0 [expr {$x + 0.61}] 0.2
    label_on BLB$c metal2 [expr {$x + 1.99}] 0 [expr {$x + 2.19}] 0.2
}
label_on RBL metal2 [expr {$replica_x + 0.41}] 0 [expr {$replica_x + 0.61}] 0.2
label_on VDD metal2 1.2 [row_base 1] 1.4 [expr {[row_base 1] + 0.2}]
label_on VSS metal2 -0.1 [row_base 1] 0.1 [expr {[row_base 1] + 0.2}]

set order {}
for {set r 0} {$r < $rows} {incr r} {lappend order WL$r}
lappend order RWL PRE_N RPRE_N
for {set c 0} {$c < $columns} {incr c} {lappend order BL$c BLB$c}
lappend order RBL VDD VSS
set index 1
foreach port $order {
    findlabel $port
    port make $index
    incr index
}

select top cell
gds write [file join $out array.gds]
quit -noprompt
