# The cell is 2.6 um wide and 2.9 um high, in um. Rows mirror about their edges, so the
# substrate tap at the bottom edge and the well tap at the top edge are shared, and so are the
# VSS lines and pull-down sources at the side edges along a row.

set width 2.6
set height 2.9

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A shape and its mirror about the vertical centre line
proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc draw {name tie} {
    global width height
    load $name -silent
    select top cell
    erase *

    # WELL
    # Painted first, because nwell painted over diffusion turns it into the other type
    rect nwell -0.46 1.93 [expr {$width + 0.46}] [expr {$height + 0.39}]

    # TAPS
    rect psd -0.15 -0.15 [expr {$width + 0.15}] 0.15
    rect nsd -0.15 [expr {$height - 0.15}] [expr {$width + 0.15}] [expr {$height + 0.15}]
    foreach x {0.5 1.3 2.1} {
        rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        rect nsc [expr {$x - 0.08}] [expr {$height - 0.08}] [expr {$x + 0.08}] [expr {$height + 0.08}]
    }
    pair via1 -0.1 -0.1 0.1 0.1

    # ACCESS DEVICES
    pair ndiff 0.36 0.36 0.66 0.66
    pair ndiff 0.46 0.66 0.66 1.22
    pair ndc 0.43 0.43 0.59 0.59
    pair metal1 0.36 0.36 0.66 0.67
    pair via1 0.41 0.41 0.61 0.61
    rect poly 0.28 0.73 [expr {$width - 0.28}] 0.86

    # PULL-DOWN DEVICES
    pair ndiff -0.15 1.22 0.66 1.62
    pair ndc -0.08 1.34 0.08 1.50
    pair ndc 0.43 1.34 0.59 1.50
    pair metal1 -0.15 1.265 0.15 1.575
    pair via1 -0.1 1.32 0.1 1.52

    # PULL-UP DEVICES
    # W 0.15 at the gate; the contact areas widen 0.07 from the gate edge
    pair pdiff -0.15 2.24 0.15 2.54
    pair pdiff 0.15 2.24 0.59 2.39
    pair pdiff 0.59 2.24 0.89 2.54
    pair pdc -0.08 2.31 0.08 2.47
    pair pdc 0.66 2.31 0.82 2.47
    pair metal1 -0.08 2.26 0.08 $height

    # GATES
    # QB reaches its contact under the QB wire on a lower branch and Q on an upper one, so the
    # branches never cross.
    pair poly 0.19 1.04 0.32 2.15
    pair poly 0.22 2.06 0.52 2.57
    rect poly 0.19 1.69 1.64 1.82
    rect poly 1.34 1.52 1.64 1.82
    rect pc 1.41 1.59 1.57 1.75
    rect poly 0.96 2.00 [expr {$width - 0.19}] 2.13
    rect poly 0.96 2.00 1.26 2.30
    rect pc 1.03 2.07 1.19 2.23

    # STORAGE NODES
    rect metal1 0.43 1.29 0.59 2.23
    rect metal1 0.43 2.07 1.24 2.23
    rect metal1 0.66 2.07 0.82 2.52
    rect metal1 2.01 1.29 2.17 2.52
    rect metal1 1.78 2.26 2.17 2.52
    rect metal1 1.36 1.59 2.17 1.75
    if {$tie eq "QB"} {
        rect metal1 1.78 2.52 1.94 $height
    } else {
        box 0.43 1.8 0.59 1.9
        label Q c metal1
        box 2.01 1.8 2.17 1.9
        label QB c metal1
    }

    # WORDLINE STRAP
    rect poly 1.15 0.78 1.45 1.08
    rect pc 1.22 0.85 1.38 1.01
    rect metal1 0 0.85 $width 1.01

    # RAILS AND LINES
    rect metal1 -0.13 -0.15 [expr {$width + 0.13}] 0.15
    rect metal1 -0.13 [expr {$height - 0.15}] [expr {$width + 0.13}] [expr {$height + 0.15}]
    pair metal2 -0.1 -0.15 0.1 $height
    pair metal2 0.41 -0.15 0.61 $height

    # VDD LINE
    # A Metal2 line between BL and BLB joins the VDD rails down the column and shields the
    # pair from each other, as the VSS lines at the edges shield it from the next columns.
    rect metal2 1.2 -0.15 1.4 [expr {$height + 0.15}]
    rect via1 1.2 [expr {$height - 0.1}] 1.4 [expr {$height + 0.1}]

    # PORTS
    set index 1
    foreach {port layer x1 y1 x2 y2} [list \
            BL metal2 0.41 1.5 0.61 1.7 \
            BLB metal2 [expr {$width - 0.61}] 1.5 [expr {$width - 0.41}] 1.7 \
            WL metal1 1.2 0.85 1.4 1.01 \
            VDD metal1 1.2 [expr {$height - 0.1}] 1.4 [expr {$height + 0.1}] \
            VSS metal2 -0.1 1.5 0.1 1.7] {
        box $x1 $y1 $x2 $y2
        label $port c $layer
        port make $index
        incr index
    }

    select top cell
    set out build/layout
    if {[info exists ::env(LAYOUT_OUT)]} {set out $::env(LAYOUT_OUT)}
    file mkdir $out
    gds write [file join $out $name.gds]
}

units microns
snap internal
drc off
draw bitcell none
draw replica_cell QB
quit -noprompt
