source [file join [file dirname [info script]] rows.tcl]

# SIZES
set column_pitch 2.6    ;# bitcell width
set pull_down_w 2.0
set precharge_w 0.5
set inverter {0.6 0.3}  ;# P and N
set length 0.13

proc n {name w nf gates contacts} {
    return [list mos $name sg13_lv_nmos $w $::length $nf $gates $contacts]
}
proc p {name w nf gates contacts} {
    return [list mos $name sg13_lv_pmos $w $::length $nf $gates $contacts]
}

rows::begin write_driver [expr {4 * $column_pitch}]
lassign $inverter inverter_p inverter_n

# PULL-DOWN STACKS AND DATA INVERTER
# The two devices of a stack stand apart, because two gates on one diffusion at L 0.13u leave
# their gate contacts closer than the Metal1 space. The WDB stack stands left of the centre and
# the WD stack mirrors it.
rows::row n [list {tap VSS} \
    [n xm3 $pull_down_w 1 DIN {WDB wdb_n1}] \
    [n xm4 $pull_down_w 1 WEN {wdb_n1 VSS}] \
    [n xm2 $inverter_n 1 DIN {din_b VSS}] \
    [n xm6 $pull_down_w 1 WEN {VSS wd_n1}] \
    [n xm5 $pull_down_w 1 din_b {wd_n1 WD}] \
    {tap VSS}]

# WRITE LINE PRECHARGE AND DATA INVERTER
rows::row p [list {tap VDD} \
    [p xm8 $precharge_w 1 PRE_N {WDB VDD}] \
    [p xm1 $inverter_p 1 DIN {din_b VDD}] \
    [p xm7 $precharge_w 1 PRE_N {VDD WD}] \
    {tap VDD}]

rows::pair WD WDB
rows::ports {DIN WEN PRE_N WD WDB VDD VSS}
lassign [rows::build] width height

# The abutment box goes out as prBoundary, so that the floorplan abuts on the generator's frame
# with its clearance, not on the geometry
box 0 0 $width $height
units internal
property FIXED_BBOX [box values]
units microns
rows::finish
