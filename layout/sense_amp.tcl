source [file join [file dirname [info script]] rows.tcl]

# SIZES
# Widths are per finger, as the generator takes them.
set column_pitch 2.6                ;# bitcell width
set tail {0.8 0.13}
set input {1.6 0.5}                 ;# four fingers a side over two rows
set cross_n {1.875 0.25}            ;# four fingers a side
set cross_p {1.0 0.25}              ;# two fingers a side
set reset_w 0.5
set unit {0.48 0.2}                 ;# trim unit, also the rounding load
set trim_p {{0.3 1} {0.6 1} {1.2 1} {1.2 2} {1.2 4}}   ;# width and fingers, bits 0 to 4
set trim_n {{0.15 1} {0.3 1} {0.6 1} {0.6 2} {0.6 4}}
set cal {0.3 0.15}                  ;# CAL inverter, P and N
set logic_l 0.13
set logic {inverter_p 0.6 inverter_n 0.3 nor_p 1.2 nor_n 0.6 drive_p 1.0 drive_n 0.5
    dout_p 1.0 dout_n 1.0}           ;# dout_p has two fingers

proc n {name w l nf gates contacts args} {
    return [list mos $name sg13_lv_nmos $w $l $nf $gates $contacts {*}$args]
}
proc p {name w l nf gates contacts args} {
    return [list mos $name sg13_lv_pmos $w $l $nf $gates $contacts {*}$args]
}

# Alternating contacts of a multi-finger device, starting with the outer net
proc fingers {outer inner nf} {
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {lappend out [expr {$k % 2 ? $inner : $outer}]}
    return $out
}

set rows::track_pitch 0.42
set rows::spine_pitch 0.5
set rows::via_gap 0.45
set rows::clear 0.3
rows::begin sense_amp [expr {4 * $column_pitch}]

# TRIM INVERTERS
# TRIMBk drives the INT units and TRIMDk, one inverter later, the INTB units. The TRIMBk
# inverters stand left of the centre and the TRIMDk inverters mirror them, so that the two trim
# lines of a bit start from mirrored places. An N row and a P row of the same bits share their
# output channel, each N device under its P device.
proc inverters {kind bits} {
    global trim_p trim_n logic_l cal
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set left {}
    set right {}
    foreach k $bits {
        lassign [lindex [expr {$kind eq "p" ? $trim_p : $trim_n}] $k] w nf
        lappend left [$kind xtb$kind$k $w $logic_l $nf TRIM$k [fingers TRIMB$k $supply $nf]]
        set right [linsert $right 0 \
            [$kind xtd$kind$k $w $logic_l $nf TRIMB$k [fingers TRIMD$k $supply $nf]]]
    }
    set devices $left
    if {0 in $bits} {
        set w [lindex $cal [expr {$kind eq "p" ? 0 : 1}]]
        lappend devices [$kind xcal$kind $w $logic_l 1 CAL [list CALB $supply]]
    }
    lappend devices {*}$right
    # PMOS cells carry their own well margin, so they stand 0.55 um closer than the item
    # space, and the NMOS cells keep the same pitch. The rows of bits 3 and 4 fill the slice
    # without taps.
    set row [expr {0 in $bits ? [list [list tap $supply]] : {}}]
    foreach device $devices {
        set nf [lindex $device 6]
        lappend row $device [list gap [expr {$kind eq "p" ? -0.55 : ($nf == 1 ? 0.01 : 0.07)}]]
    }
    set row [lrange $row 0 end-1]
    if {0 in $bits} {lappend row [list tap $supply]}
    return $row
}
rows::row n [inverters n {0 1 2}]
rows::row p [inverters p {0 1 2}] over flip
rows::row p [inverters p {3 4}] over
rows::row n [inverters n {3 4}] flip

# TRIM BANK
# Every row holds INT units (A) left of the slice centre and INTB units (B) mirrored on the
# right, between shorted dummies, so that the row mirrors onto itself with the halves swapped.
# Bit 4 and bit 3 stand as one four-unit device a side, bits 2, 1 and 0 and the rounding load
# in two-unit and one-unit devices. The outer gate of every four-unit A device lies under the
# INT spine and reaches it by a via stack, and INTB mirrors it, so that the two spines stand
# well apart. Rows pair up across a channel for their trim lines.
lassign $unit w l
proc unit {name gate net nf {via inner}} {
    global w l
    return [n xu$name $w $l $nf $gate [lrepeat [expr {$nf + 1}] $net] $via]
}
proc bank {name items {ends 1}} {
    global w l
    set row {}
    if {$ends} {lappend row {tap VSS}}
    lappend row [n xd${name}a $w $l 1 TIE {VSS VSS}] {*}$items [n xd${name}b $w $l 1 TIE {VSS VSS}]
    if {$ends} {lappend row {tap VSS}}
    return $row
}
rows::row n [bank 0 [list [unit a2 INT TRIMB2 2] [unit a0 INT TRIMB0 1] \
    [n xround0 $w $l 1 INT {VDD VDD} inner] [n xround1 $w $l 1 INTB {CALB CALB} inner] \
    [unit b0 INTB TRIMD0 1] [unit b2 INTB TRIMD2 2]] 0] over
rows::row n [bank 1 [list [unit c2 INT TRIMB2 2] [unit a1 INT TRIMB1 2] [unit b1 INTB TRIMD1 2] \
    [unit d2 INTB TRIMD2 2]]] over flip
foreach {r bit} {2 3 3 3 4 4 5 4 6 4 7 4} {
    set a [unit ${bit}a$r INT TRIMB$bit 4 outer]
    set b [unit ${bit}b$r INTB TRIMD$bit 4 outer]
    rows::row n [bank $r [list $a $b]] over {*}[expr {$r % 2 ? "flip" : ""}]
}

# INPUT PAIR AND TAIL
# The pair is a cross quad over two rows, DL DLB DLB DL in the lower row and the reverse in
# the upper, between shorted dummies. The tail is split into quarters at the row ends. The
# upper row is flipped, so INT, TAIL and INTB of both rows face one channel.
lassign $tail w l
set tail_w [expr {$w / 4.0}]
set tail_l $l
lassign $input w l
foreach {row gates contacts options} {
    0 {DL DLB DLB DL} {INT TAIL INTB TAIL INT} over
    1 {DLB DL DL DLB} {INTB TAIL INT TAIL INTB} {over flip}
} {
    rows::row n [list [n xtail${row}a $tail_w $tail_l 1 SAE {VSS TAIL}] \
        [n xdin${row}a $w $l 1 TIE {VSS VSS}] [n xin$row $w $l 4 $gates $contacts] \
        [n xdin${row}b $w $l 1 TIE {VSS VSS}] \
        [n xtail${row}b $tail_w $tail_l 1 SAE {TAIL VSS}]] {*}$options
}

# CROSS-COUPLED PAIRS AND RESET
# Interdigitated ABAB, so each row maps onto itself when mirrored with the halves swapped.
# Each NMOS device has INT or INTB on its middle contact alone.
lassign $cross_n w l
rows::row n [list [n xdcn0 $w $l 1 TIE {VSS VSS}] \
    [n xcn0 $w $l 2 LATB {LAT INT LAT}] [n xcn1 $w $l 2 LAT {LATB INTB LATB}] \
    [n xcn2 $w $l 2 LATB {LAT INT LAT}] [n xcn3 $w $l 2 LAT {LATB INTB LATB}] \
    [n xdcn1 $w $l 1 TIE {VSS VSS}]] over
rows::row p [list {tap VDD} [p xrst0 $reset_w $logic_l 2 SAE {LAT VDD INT}] \
    [p xrst1 $reset_w $logic_l 2 SAE {INTB VDD LATB}] {tap VDD}] over flip
lassign $cross_p w l
rows::row p [list {tap VDD} [p xdcp0 $w $l 1 TIE {VDD VDD}] \
    [p xcp0 $w $l 2 {LATB LAT} {LAT VDD LATB}] [p xcp1 $w $l 2 {LATB LAT} {LAT VDD LATB}] \
    [p xdcp1 $w $l 1 TIE {VDD VDD}] {tap VDD}] over

# LATCH INPUT INVERTERS, SR LATCH AND DOUT DRIVER
dict with logic {}
# The NOR stacks are split into single fingers, because the generator's separate gate
# contacts stand closer than the Metal1 space at 0.13 um.
rows::row p [list {tap VDD} [p xsetp $inverter_p $logic_l 1 LAT {SET VDD}] \
    [p xresetp $inverter_p $logic_l 1 LATB {VDD RESET}] \
    [p xdrivep $drive_p $logic_l 1 Q {DRIVE VDD}] \
    [p xdoutp $dout_p $logic_l 2 DRIVE {DOUT VDD DOUT}] {tap VDD}] flip
rows::row n [list {tap VSS} [n xsetn $inverter_n $logic_l 1 LAT {SET VSS}] \
    [n xresetn $inverter_n $logic_l 1 LATB {VSS RESET}] \
    [n xdriven $drive_n $logic_l 1 Q {DRIVE VSS}] \
    [n xdoutn $dout_n $logic_l 1 DRIVE {DOUT VSS}] {tap VSS}]
rows::row p [list {tap VDD} [p xnorq0 $nor_p $logic_l 1 RESET {Q QSTACK}] \
    [p xnorq1 $nor_p $logic_l 1 QB {QSTACK VDD}] \
    [p xnorqb1 $nor_p $logic_l 1 Q {VDD QBSTACK}] \
    [p xnorqb0 $nor_p $logic_l 1 SET {QBSTACK QB}] {tap VDD}] over flip
rows::row n [list {tap VSS} [n xnorqn0 $nor_n $logic_l 1 RESET {Q VSS}] \
    [n xnorqn1 $nor_n $logic_l 1 QB {VSS Q}] \
    [n xnorqbn1 $nor_n $logic_l 1 Q {QB VSS}] \
    [n xnorqbn0 $nor_n $logic_l 1 SET {VSS QB}] {tap VSS}]

rows::pair DL DLB
rows::pair INT INTB guard
rows::spine_over INT
rows::pair LAT LATB guard
rows::pair SET RESET
foreach k {0 1 2 3 4} {rows::pair TRIMB$k TRIMD$k}

# Supplies run at both cell edges and SAE on two spines mirrored about the centre, so that
# neither pair half sees more of them than the other and no clock runs beside INT or INTB.
set width [expr {4 * $column_pitch}]
rows::spine_at VSS 0.3
rows::spine_at VDD 0.75
rows::twin VSS
rows::twin VDD
rows::edges {VSS VDD}
rows::spine_at SAE [expr {$width / 2.0 - 4.0}]
rows::twin SAE
rows::spine_at CALB [expr {$width / 2.0}]
rows::twin TAIL
rows::keep_centred
rows::ports {DL DLB SAE CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q DOUT VDD VSS}
rows::build
rows::finish
