source [file join [file dirname [info script]] rows.tcl]

# SIZES
# Widths are per finger, as the generator takes them.
set column_pitch 2.6                ;# bitcell width
set tail {0.8 0.13}
set input {2.4 0.5}                 ;# two fingers a side
set cross_n {2.5 0.25}              ;# two fingers a side
set cross_p {1.0 0.25}              ;# two fingers a side
set reset_w 0.5
set unit {0.6 0.2}                  ;# trim unit
set round {0.75 0.2}                ;# rounding load, 1.25 units
set trim_p {0.3 0.6 1.2 2.4 2.4}    ;# bit 4 has two fingers
set trim_n {0.15 0.3 0.6 1.2 1.2}
set cal {0.3 0.15}                  ;# CAL inverter, P and N
set logic_l 0.13
set logic {inverter_p 0.6 inverter_n 0.3 nor_p 1.2 nor_n 0.6 drive_p 1.0 drive_n 0.5
    dout_p 1.0 dout_n 1.0}           ;# dout_p has two fingers

proc n {name w l nf gates contacts} {
    return [list mos $name sg13_lv_nmos $w $l $nf $gates $contacts]
}
proc p {name w l nf gates contacts} {
    return [list mos $name sg13_lv_pmos $w $l $nf $gates $contacts]
}

rows::begin sense_amp [expr {4 * $column_pitch}]

# TRIM INVERTERS
# TRIMBk drives the INT units and TRIMDk, one inverter later, the INTB units.
foreach bits {{0 1} {2 3} 4} {
    set prow {{tap VDD}}
    set nrow {{tap VSS}}
    foreach k $bits {
        set nf [expr {$k == 4 ? 2 : 1}]
        set pw [lindex $trim_p $k]
        set nw [lindex $trim_n $k]
        set outer [expr {$nf == 2 ? "VDD TRIMB$k VDD" : "TRIMB$k VDD"}]
        set inner [expr {$nf == 2 ? "VDD TRIMD$k VDD" : "VDD TRIMD$k"}]
        lappend prow [p xtbp$k $pw $logic_l $nf TRIM$k $outer] [p xtdp$k $pw $logic_l $nf TRIMB$k $inner]
        set outer [string map {VDD VSS} $outer]
        set inner [string map {VDD VSS} $inner]
        lappend nrow [n xtbn$k $nw $logic_l $nf TRIM$k $outer] [n xtdn$k $nw $logic_l $nf TRIMB$k $inner]
    }
    if {$bits eq "4"} {
        lassign $cal pw nw
        lappend prow [p xcalp $pw $logic_l 1 CAL {CALB VDD}]
        lappend nrow [n xcaln $nw $logic_l 1 CAL {CALB VSS}]
    }
    lappend prow {tap VDD}
    lappend nrow {tap VSS}
    rows::row p $prow
    rows::row n $nrow
}

# TRIM BANK
# Bit k has 2^k units a side, in two-unit devices (bit 0 in one). A row holds A(j) B(k) A(k)
# B(j) between shorted dummies, A on INT and B on INTB, so the two sides load the same rows
# and mirror each other.
lassign $unit w l
set devices {0 1 2 2 3 3 3 3 4 4 4 4 4 4 4 4}
for {set r 0} {$r < 8} {incr r} {
    set j [lindex $devices [expr {2 * $r}]]
    set k [lindex $devices [expr {2 * $r + 1}]]
    set row [list {tap VSS} [n xdu${r}a $w $l 1 TIE {VSS VSS}]]
    foreach {bit gate net name} [list $j INT TRIMB$j a$r $k INTB TRIMD$k b$r $k INT TRIMB$k c$r $j INTB TRIMD$j d$r] {
        set nf [expr {$bit == 0 ? 1 : 2}]
        lappend row [n xu$name $w $l $nf $gate [lrepeat [expr {$nf + 1}] $net]]
    }
    lappend row [n xdu${r}b $w $l 1 TIE {VSS VSS}] {tap VSS}
    rows::row n $row
}

# ROUNDING LOAD
# On INTB switched by CALB, mirrored by one held off on INT
lassign $round w l
rows::row n [list {tap VSS} [n xdra $w $l 1 TIE {VSS VSS}] [n xround0 $w $l 1 INT {VDD VDD}] \
    [n xround1 $w $l 1 INTB {CALB CALB}] [n xdrb $w $l 1 TIE {VSS VSS}] {tap VSS}]

# INPUT PAIR AND TAIL
# The pair is a cross quad over two rows, DL then DLB in the lower row and the reverse in the
# upper, between shorted dummies. The tail is split into quarters at the row ends.
lassign $tail w l
set tail_w [expr {$w / 4.0}]
set tail_l $l
lassign $input w l
foreach {row gates contacts} {0 {DL DLB} {INT TAIL INTB} 1 {DLB DL} {INTB TAIL INT}} {
    rows::row n [list {tap VSS} [n xtail${row}a $tail_w $tail_l 1 SAE {VSS TAIL}] \
        [n xdin${row}a $w $l 1 TIE {VSS VSS}] [n xin$row $w $l 2 $gates $contacts] \
        [n xdin${row}b $w $l 1 TIE {VSS VSS}] \
        [n xtail${row}b $tail_w $tail_l 1 SAE {TAIL VSS}] {tap VSS}]
}

# CROSS-COUPLED PAIRS AND RESET
# Interdigitated ABAB, so each row maps onto itself when mirrored with the halves swapped
lassign $cross_n w l
rows::row n [list {tap VSS} [n xdcn0 $w $l 1 TIE {VSS VSS}] \
    [n xcn0 $w $l 1 LATB {INT LAT}] [n xcn1 $w $l 1 LAT {LATB INTB}] \
    [n xcn2 $w $l 1 LATB {INT LAT}] [n xcn3 $w $l 1 LAT {LATB INTB}] \
    [n xdcn1 $w $l 1 TIE {VSS VSS}] {tap VSS}]
rows::row p [list {tap VDD} [p xrst0 $reset_w $logic_l 2 SAE {INT VDD LAT}] \
    [p xrst1 $reset_w $logic_l 2 SAE {LATB VDD INTB}] {tap VDD}]
lassign $cross_p w l
rows::row p [list {tap VDD} [p xdcp0 $w $l 1 TIE {VDD VDD}] \
    [p xcp0 $w $l 2 {LATB LAT} {LAT VDD LATB}] [p xcp1 $w $l 2 {LATB LAT} {LAT VDD LATB}] \
    [p xdcp1 $w $l 1 TIE {VDD VDD}] {tap VDD}]

# LATCH INPUT INVERTERS, SR LATCH AND DOUT DRIVER
dict with logic {}
# The NOR stacks are split into single fingers, because the generator's separate gate
# contacts stand closer than the Metal1 space at 0.13 um.
rows::row p [list {tap VDD} [p xsetp $inverter_p $logic_l 1 LAT {SET VDD}] \
    [p xresetp $inverter_p $logic_l 1 LATB {VDD RESET}] \
    [p xdrivep $drive_p $logic_l 1 Q {DRIVE VDD}] \
    [p xdoutp $dout_p $logic_l 2 DRIVE {DOUT VDD DOUT}] {tap VDD}]
rows::row n [list {tap VSS} [n xsetn $inverter_n $logic_l 1 LAT {SET VSS}] \
    [n xresetn $inverter_n $logic_l 1 LATB {VSS RESET}] \
    [n xdriven $drive_n $logic_l 1 Q {DRIVE VSS}] \
    [n xdoutn $dout_n $logic_l 1 DRIVE {DOUT VSS}] {tap VSS}]
rows::row p [list {tap VDD} [p xnorq0 $nor_p $logic_l 1 RESET {Q QSTACK}] \
    [p xnorq1 $nor_p $logic_l 1 QB {QSTACK VDD}] \
    [p xnorqb1 $nor_p $logic_l 1 Q {VDD QBSTACK}] \
    [p xnorqb0 $nor_p $logic_l 1 SET {QBSTACK QB}] {tap VDD}]
rows::row n [list {tap VSS} [n xnorqn0 $nor_n $logic_l 1 RESET {Q VSS}] \
    [n xnorqn1 $nor_n $logic_l 1 QB {VSS Q}] \
    [n xnorqbn1 $nor_n $logic_l 1 Q {QB VSS}] \
    [n xnorqbn0 $nor_n $logic_l 1 SET {VSS QB}] {tap VSS}]

rows::pair DL DLB
rows::pair INT INTB guard
rows::pair LAT LATB guard
rows::pair SET RESET
foreach k {0 1 2 3 4} {rows::pair TRIMB$k TRIMD$k}

# Supplies run at the cell edges and SAE on the centre line, so that neither pair half
# sees more of them than the other.
set width [expr {4 * $column_pitch}]
rows::spine_at VSS 0.3
rows::spine_at VDD [expr {$width - 0.3}]
rows::spine_at SAE [expr {$width / 2.0}]
rows::spine_at CALB [expr {$width / 2.0}]
rows::twin TAIL
rows::ports {DL DLB SAE CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q DOUT VDD VSS}
rows::build
rows::finish
