# The cell is 2.6 um wide and 1.3 um high, in um. Its top edge takes the well tap and VDD rail
# of a mirrored bitcell row, and the bitlines sit where the bitcell has them.

set width 2.6
set height 1.3

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pair {layer x1 y1 x2 y2} {
    global width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

units microns
snap internal
drc off
load precharge -silent
select top cell
erase *

# WELL AND TAP
rect nwell -0.46 0 [expr {$width + 0.46}] [expr {$height + 0.39}]
rect nsd -0.15 [expr {$height - 0.15}] [expr {$width + 0.15}] [expr {$height + 0.15}]
foreach x {0.5 1.3 2.1} {
    rect nsc [expr {$x - 0.08}] [expr {$height - 0.08}] [expr {$x + 0.08}] [expr {$height + 0.08}]
}
rect metal1 -0.13 [expr {$height - 0.15}] [expr {$width + 0.13}] [expr {$height + 0.15}]

# DEVICES
# VDD, BL, BLB, VDD on one strip. The equalizer's gate stands where the strip narrows to its
# 0.3 um width, 0.07 um inside the wide parts.
pair pdiff -0.15 0.40 1.165 0.80
rect pdiff 1.165 0.40 1.435 0.70
pair pdc -0.08 0.52 0.08 0.68
pair pdc 0.43 0.52 0.59 0.68
pair metal1 -0.08 0.47 0.08 $height
pair metal1 0.36 0.445 0.66 0.755
pair via1 0.41 0.50 0.61 0.70
pair metal2 0.41 0 0.61 $height

# PRE_N
pair poly 0.19 0.20 0.32 0.98
rect poly 1.235 0.20 1.365 0.88
rect poly 0.19 0.20 [expr {$width - 0.19}] 0.33
rect poly 1.15 0.03 1.45 0.33
rect pc 1.22 0.10 1.38 0.26
rect metal1 0 0.10 $width 0.26

# PORTS
set index 1
foreach {port layer x1 y1 x2 y2} [list \
        BL metal2 0.41 0.8 0.61 1.0 \
        BLB metal2 [expr {$width - 0.61}] 0.8 [expr {$width - 0.41}] 1.0 \
        PRE_N metal1 1.2 0.10 1.4 0.26 \
        VDD metal1 1.2 [expr {$height - 0.1}] 1.4 [expr {$height + 0.1}]] {
    box $x1 $y1 $x2 $y2
    label $port c $layer
    port make $index
    incr index
}

select top cell
set out build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set out $::env(LAYOUT_OUT)}
file mkdir $out
gds write [file join $out precharge.gds]
quit -noprompt
