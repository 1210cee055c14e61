source [file join [file dirname [info script]] rows.tcl]

# SIZES
set column_pitch 2.6    ;# bitcell width
set read_w 0.6
set write_w 1.0
set precharge_w 0.5
set equalizer_w 0.4
set length 0.13

rows::begin column_mux [expr {4 * $column_pitch}]

# PRECHARGE AND EQUALIZER
rows::row p [list {tap VDD} \
    [list mos xm17 sg13_lv_pmos $precharge_w $length 1 PRE_N {VDD DL}] \
    [list mos xm19 sg13_lv_pmos $equalizer_w $length 1 PRE_N {DL DLB}] \
    [list mos xm18 sg13_lv_pmos $precharge_w $length 1 PRE_N {DLB VDD}] \
    {tap VDD}]

# READ AND WRITE PASS GATES
# Two columns a row. The bitline devices stand left of the slice centre and the bitline-bar
# devices mirror them on the right, so DL and DLB (and WD and WDB) see the same wiring.
foreach pair {{0 1} {2 3}} {
    lassign $pair a b
    rows::row p [list {tap VDD} \
        [list mos xmr$a sg13_lv_pmos $read_w $length 1 RSEL_N$a [list BL$a DL]] \
        [list mos xmr$b sg13_lv_pmos $read_w $length 1 RSEL_N$b [list BL$b DL]] \
        [list mos xmrb$b sg13_lv_pmos $read_w $length 1 RSEL_N$b [list DLB BLB$b]] \
        [list mos xmrb$a sg13_lv_pmos $read_w $length 1 RSEL_N$a [list DLB BLB$a]] \
        {tap VDD}]
}
foreach pair {{0 1} {2 3}} {
    lassign $pair a b
    rows::row n [list {tap VSS} \
        [list mos xmw$a sg13_lv_nmos $write_w $length 1 WSEL$a [list BL$a WD]] \
        [list mos xmw$b sg13_lv_nmos $write_w $length 1 WSEL$b [list BL$b WD]] \
        [list mos xmwb$b sg13_lv_nmos $write_w $length 1 WSEL$b [list WDB BLB$b]] \
        [list mos xmwb$a sg13_lv_nmos $write_w $length 1 WSEL$a [list WDB BLB$a]] \
        {tap VSS}]
}

rows::pair DL DLB
rows::pair WD WDB
foreach k {0 1 2 3} {rows::pair BL$k BLB$k}
rows::ports {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSEL_N0 RSEL_N1 RSEL_N2 RSEL_N3
    WSEL0 WSEL1 WSEL2 WSEL3 PRE_N DL DLB WD WDB VDD VSS}
rows::build
rows::finish
