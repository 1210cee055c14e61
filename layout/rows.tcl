namespace eval rows {
    variable track_pitch 0.46
    variable spine_pitch 0.7
    variable item_space 0.3
    variable clear 0.4
}

proc rows::q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Corners snap to the 5 nm grid as one corner and a size, so a width never loses a grid step
proc rows::rect {layer x1 y1 x2 y2} {
    set left [q $x1]
    set bottom [q $y1]
    box $left $bottom [q [expr {$left + [q [expr {$x2 - $x1}]]}]] [q [expr {$bottom + [q [expr {$y2 - $y1}]]}]]
    paint $layer
}

# CELL SET-UP
proc rows::begin {cell width} {
    variable state
    array unset state
    set state(cell) $cell
    set state(width) $width
    set state(rows) {}
    set state(pairs) {}
    set state(ports) {}
    set state(spine_at) {}
    set state(guarded) {}
    variable turns [dict create]
    set state(twins) {}
    units microns
    snap internal
    drc off
    load $cell -silent
    select top cell
    erase *
}

# A guarded pair keeps the tracks below and above its halves empty, so that no third net
# lies beside one half only.
proc rows::pair {a b {guard ""}} {
    variable state
    lappend state(pairs) $a $b
    if {$guard eq "guard"} {lappend state(guarded) $a $b}
}

# A twin net gets a second spine mirrored about the centre, for a net that both halves of a
# pair should see alike.
proc rows::twin {net} {
    variable state
    lappend state(twins) $net
}

proc rows::ports {names} {
    variable state
    set state(ports) $names
}

# Fix a net's spine at a given x, for nets that leave the cell at an edge
proc rows::spine_at {net x} {
    variable state
    lappend state(spine_at) $net $x
}

# A row is "n" or "p" with items {mos NAME MODEL W L NF GATES CONTACTS}, {tap NET} or {gap D}.
# GATES holds one net for tied fingers or one net per finger; CONTACTS holds NF+1 nets.
# A single-finger dummy with GATES "TIE" has its gate tied to its drain on Metal1, and needs
# no track.
proc rows::row {kind items} {
    variable state
    lappend state(rows) [list $kind $items]
}

# PLACEMENT
# Each row is first placed at its own height, because Magic drops a generated device that
# lands exactly on an equal one.
proc rows::park {index} {
    return [expr {-40.0 * ($index + 1)}]
}

proc rows::place_row {index kind items} {
    variable state
    variable item_space
    set x 0.0
    set placed {}
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item - name model w l nf gates contacts
                set tied [expr {[llength $gates] == 1 ? 1 : 0}]
                box $x [park $index] $x [park $index]
                set via_gate [expr {$gates eq "TIE" ? 0 : 100}]
                magic::gencell sg13g2::$model $name w $w l $l nf $nf topc 0 botc 1 \
                    conn_gates $tied viasrc 0 viadrn 0 viagate $via_gate guard 0
                select cell $name
                set bb [box values]
                lappend placed [list mos $name $bb $nf $gates $contacts]
                set x [expr {[lindex $bb 2] + $item_space}]
            }
            tap {
                lappend placed [list tap [lindex $item 1] [list $x 0 [expr {$x + 0.3}] 0]]
                set x [expr {$x + 0.3 + $item_space}]
            }
            gap {
                set x [expr {$x + [lindex $item 1]}]
            }
        }
    }
    set span [expr {$x - $item_space}]
    if {$span > $state(width)} {error "row $index is [q $span] um wide, over the slice"}
    set shift [q [expr {($state(width) - $span) / 2.0}]]
    set out {}
    foreach p $placed {
        lassign $p type name bb
        if {$type eq "mos"} {
            select cell $name
            move e $shift
        }
        lassign $bb x1 y1 x2 y2
        set y0 [expr {$type eq "mos" ? [park $index] : 0.0}]
        lset p 2 [list [expr {$x1 + $shift}] [expr {$y1 - $y0}] [expr {$x2 + $shift}] [expr {$y2 - $y0}]]
        lappend out $p
    }
    return $out
}

proc rows::label_at {path} {
    findlabel $path
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Terminals of a placed row, as {net x y side}; side "up" for contacts, "down" for gates
proc rows::label_in_row {path index} {
    lassign [label_at $path] x y
    return [list $x [expr {$y - [park $index]}]]
}

proc rows::terminals {placed top index} {
    set out {}
    set tap_y [expr {$top / 2.0}]
    foreach p $placed {
        lassign $p type name bb
        if {$type eq "tap"} {
            lassign $bb x1 - x2
            lappend out [list $name [q [expr {($x1 + $x2) / 2.0}]] [q $tap_y] up]
            continue
        }
        lassign $p - - - nf gates contacts
        if {$nf == 1} {
            lassign [label_in_row $name/D $index] x0 y0
            lassign [label_in_row $name/S $index] x1
            set pitch [expr {$x1 - $x0}]
            lassign [label_in_row $name/G $index] gx gy
            if {$gates eq "TIE"} {
                lappend out [list TIE [q $x0] [q $gy] tie [q $gx] [q $y0]]
            } else {
                lappend out [list [lindex $gates 0] [q $gx] [q $gy] down]
            }
        } else {
            lassign [label_in_row $name/D0 $index] x0 y0
            lassign [label_in_row $name/S1 $index] x1
            set pitch [expr {$x1 - $x0}]
            if {[llength $gates] == 1} {
                lassign [label_in_row $name/G $index] gx gy
                lappend out [list [lindex $gates 0] [q $gx] [q $gy] down]
            } else {
                for {set f 0} {$f < $nf} {incr f} {
                    lassign [label_in_row $name/G$f $index] gx gy
                    lappend out [list [lindex $gates $f] [q $gx] [q $gy] down]
                }
            }
        }
        for {set k 0} {$k <= $nf} {incr k} {
            lappend out [list [lindex $contacts $k] [q [expr {$x0 + $k * $pitch}]] [q $y0] up]
        }
    }
    return $out
}

# TRACKS AND SPINES
# Pairs are packed first. The halves of a pair share a track where they can, or else take
# tracks t and t+2, so that the net packed between them sits beside both. Which half goes
# lower alternates from band to band (flip). A guarded pair alternates on its own count
# instead, so that both halves cross the nets packed between them equally often.
proc rows::pack {band_nets intervals pairs flip guarded} {
    set by_start [lsort -command [list apply {{d a b} {
        expr {[lindex [dict get $d $a] 0] < [lindex [dict get $d $b] 0] ? -1 : 1}
    }} $intervals] $band_nets]
    set paired {}
    foreach {a b} $pairs {
        if {$a in $band_nets && $b in $band_nets} {lappend paired $a $b}
    }
    set order {}
    foreach net $by_start {if {$net in $paired} {lappend order $net}}
    foreach net $by_start {if {$net ni $paired} {lappend order $net}}

    set tracks {}
    set assigned {}
    foreach net $order {
        if {[dict exists $assigned $net]} continue
        set group [list $net 0]
        set guards {}
        foreach {a b} $pairs {
            set partner ""
            if {$a eq $net && $b in $band_nets} {set partner $b}
            if {$b eq $net && $a in $band_nets} {set partner $a}
            if {$partner eq "" || [dict exists $assigned $partner]} continue
            lassign [dict get $intervals $net] alo ahi
            lassign [dict get $intervals $partner] blo bhi
            set apart [expr {$alo >= $bhi + 0.55 || $blo >= $ahi + 0.55}]
            if {$apart} {
                lappend group $partner 0
            } elseif {$net in $guarded} {
                variable turns
                set first [expr {$a eq $net ? $net : $partner}]
                if {![dict exists $turns $first]} {dict set turns $first 0}
                set upper [expr {($a eq $net) == [dict get $turns $first] % 2}]
                dict incr turns $first
                set group [list $net [expr {1 + 2 * $upper}] $partner [expr {3 - 2 * $upper}]]
                set guards [list 0 4]
            } elseif {$flip} {
                set group [list $net 2 $partner 0]
            } else {
                lappend group $partner 2
            }
        }
        set spans {}
        foreach {g offset} $group {lappend spans $offset [list [dict get $intervals $g]]}
        foreach offset $guards {
            set both {}
            foreach {g -} $group {lappend both [dict get $intervals $g]}
            lappend spans $offset $both
        }
        for {set t 0} {1} {incr t} {
            set ok 1
            foreach {offset list} $spans {
                set k [expr {$t + $offset}]
                if {$k >= [llength $tracks]} continue
                foreach span $list {
                    lassign $span lo hi
                    foreach used [lindex $tracks $k] {
                        lassign $used ulo uhi
                        if {$lo < $uhi + 0.55 && $ulo < $hi + 0.55} {set ok 0}
                    }
                }
            }
            if {$ok} break
        }
        foreach {offset list} $spans {
            set k [expr {$t + $offset}]
            while {$k >= [llength $tracks]} {lappend tracks {}}
            lset tracks $k [concat [lindex $tracks $k] $list]
        }
        foreach {g offset} $group {dict set assigned $g [expr {$t + $offset}]}
    }
    return [list [llength $tracks] $assigned]
}

# BUILD
proc rows::build {} {
    variable state
    variable track_pitch
    variable spine_pitch
    variable clear
    set width $state(width)
    set nrows [llength $state(rows)]

    # place rows apart and collect terminals by band
    # band key: "c,lo" holds contacts of row c, "c,hi" gates of row c+1
    set row_info {}
    set bands [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $state(rows) $r] kind items
        set placed [place_row $r $kind $items]
        set top 0.0
        foreach p $placed {
            set y2 [lindex $p 2 3]
            if {$y2 > $top} {set top $y2}
        }
        set terms [terminals $placed $top $r]
        lappend row_info [list $kind $placed $top $terms]
        foreach t $terms {
            lassign $t net x y side
            if {$side eq "tie"} continue
            set key [expr {$side eq "up" ? "$r,lo" : "[expr {$r - 1}],hi"}]
            dict lappend bands $key [list $net $x $y]
        }
    }

    # order of bands from bottom to top
    set band_order {}
    for {set c -1} {$c < $nrows} {incr c} {
        lappend band_order "$c,lo" "$c,hi"
    }
    set net_bands [dict create]
    set net_xs [dict create]
    dict for {key terms} $bands {
        foreach t $terms {
            lassign $t net x
            if {![dict exists $net_bands $net] || $key ni [dict get $net_bands $net]} {
                dict lappend net_bands $net $key
            }
            dict lappend net_xs $net $x
        }
    }

    # spines for nets on more than one band, pairs mirrored about the centre
    set spines [dict create]
    set twin_spines [dict create]
    set used {}
    set slots {}
    set half [expr {int(($width / 2.0 - 0.3) / $spine_pitch)}]
    for {set j -$half} {$j <= $half} {incr j} {lappend slots $j}
    set pending {}
    dict for {net keys} $net_bands {
        if {[llength $keys] > 1 || [dict exists $state(spine_at) $net]} {lappend pending $net}
    }
    set pending [lsort -command [list apply {{nb a b} {
        expr {[llength [dict get $nb $b]] - [llength [dict get $nb $a]]}
    }} $net_bands] $pending]
    foreach net $pending {
        if {[dict exists $spines $net]} continue
        set range [band_range $band_order [dict get $net_bands $net]]
        set xs [dict get $net_xs $net]
        set target [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set partner ""
        foreach {a b} $state(pairs) {
            if {$a eq $net} {set partner $b}
            if {$b eq $net} {set partner $a}
        }
        if {$net in $state(twins)} {set partner $net}
        if {[dict exists $state(spine_at) $net]} {
            set x [dict get $state(spine_at) $net]
            dict set spines $net $x
            lappend used [list $x $range]
            continue
        }
        set best ""
        foreach j $slots {
            set x [expr {$width / 2.0 + $j * $spine_pitch}]
            if {![slot_free $used $x $range]} continue
            set cost [expr {abs($x - $target)}]
            if {$partner ne "" && [dict exists $net_bands $partner]} {
                if {$j == 0} continue
                set xm [expr {$width - $x}]
                set prange [band_range $band_order [dict get $net_bands $partner]]
                if {![slot_free $used $xm $prange]} continue
                set pxs [dict get $net_xs $partner]
                set ptarget [expr {[tcl::mathop::+ {*}$pxs] / [llength $pxs]}]
                set cost [expr {$cost + abs($xm - $ptarget)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} {set best [list $x $cost]}
        }
        if {$best eq ""} {error "no spine slot for $net"}
        set x [lindex $best 0]
        dict set spines $net $x
        lappend used [list $x $range]
        if {$partner eq $net} {
            set xm [expr {$width - $x}]
            dict set twin_spines $net $xm
            lappend used [list $xm $range]
        } elseif {$partner ne "" && [dict exists $net_bands $partner]} {
            set xm [expr {$width - $x}]
            dict set spines $partner $xm
            lappend used [list $xm [band_range $band_order [dict get $net_bands $partner]]]
        }
    }

    # tracks in each band
    set band_tracks [dict create]
    set band_count [dict create]
    foreach key $band_order {
        if {![dict exists $bands $key]} {
            dict set band_count $key 0
            continue
        }
        set intervals [dict create]
        foreach t [dict get $bands $key] {
            lassign $t net x
            set lo $x
            set hi $x
            if {[dict exists $intervals $net]} {lassign [dict get $intervals $net] lo hi}
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
            foreach side [list $spines $twin_spines] {
                if {![dict exists $side $net]} continue
                set sx [dict get $side $net]
                if {$sx < $lo} {set lo $sx}
                if {$sx > $hi} {set hi $sx}
            }
            dict set intervals $net [list $lo $hi]
        }
        # a pair's tracks take the union of their mirrored spans, so both carry equal wire
        foreach {a b} $state(pairs) {
            if {![dict exists $intervals $a] || ![dict exists $intervals $b]} continue
            lassign [dict get $intervals $a] alo ahi
            lassign [dict get $intervals $b] blo bhi
            set lo [expr {min($alo, $width - $bhi)}]
            set hi [expr {max($ahi, $width - $blo)}]
            dict set intervals $a [list $lo $hi]
            dict set intervals $b [list [expr {$width - $hi}] [expr {$width - $lo}]]
        }

        # short tracks grow to the Metal3 minimum area
        dict for {net span} $intervals {
            lassign $span lo hi
            if {$hi - $lo < 0.5} {
                set mid [expr {($lo + $hi) / 2.0}]
                dict set intervals $net [list [expr {$mid - 0.25}] [expr {$mid + 0.25}]]
            }
        }
        set nets [dict keys $intervals]
        set packing [pack $nets $intervals $state(pairs) [expr {[lsearch $band_order $key] / 2 % 2}] $state(guarded)]
        dict set band_count $key [lindex $packing 0]
        dict set band_tracks $key [list $intervals [lindex $packing 1]]
    }

    # vertical positions: channel c lies between row c and row c+1
    set cursor $clear
    set track_y [dict create]
    set row_y {}
    set via_y {}
    for {set c -1} {$c < $nrows} {incr c} {
        if {$c >= 0} {
            set vy [q [expr {[lindex $row_y $c] + [lindex $row_info $c 2] + 0.25}]]
            lappend via_y $vy
            set cursor [expr {$vy + 0.5}]
        }
        foreach part {lo hi} gap [list 0.6 $clear] {
            set key "$c,$part"
            set n [dict get $band_count $key]
            for {set t 0} {$t < $n} {incr t} {
                dict set track_y $key $t [expr {$cursor + $t * $track_pitch}]
            }
            if {$n > 0} {set cursor [expr {$cursor + ($n - 1) * $track_pitch + $gap}]}
        }
        if {$c + 1 < $nrows} {lappend row_y [q $cursor]}
    }
    set height [q [expr {$cursor + 0.2}]]

    # move rows up
    for {set r 0} {$r < $nrows} {incr r} {
        set dy [lindex $row_y $r]
        foreach p [lindex $row_info $r 1] {
            if {[lindex $p 0] eq "mos"} {
                select cell [lindex $p 1]
                move n [expr {$dy - [park $r]}]
            }
        }
    }

    # wells and taps
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $row_info $r] kind placed top
        set dy [lindex $row_y $r]
        if {$kind eq "p"} {
            set y1 [expr {$dy - 0.35}]
            set y2 [expr {$dy + $top + 0.35}]
            if {$r > 0 && [lindex $row_info [expr {$r - 1}] 0] eq "p"} {
                set y1 [expr {[lindex $row_y [expr {$r - 1}]] + [lindex $row_info [expr {$r - 1}] 2]}]
            }
            rect nwell 0 $y1 $width $y2
        }
        foreach p $placed {
            if {[lindex $p 0] ne "tap"} continue
            lassign [lindex $p 2] x1 - x2
            set xc [expr {($x1 + $x2) / 2.0}]
            set yc [expr {$dy + $top / 2.0}]
            set hh [expr {$top / 2.0 - 0.15}]
            if {$hh < 0.3} {set hh 0.3}
            if {$kind eq "p"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
            rect $diff [expr {$xc - 0.15}] [expr {$yc - $hh - 0.07}] [expr {$xc + 0.15}] [expr {$yc + $hh + 0.07}]
            rect $cont [expr {$xc - 0.08}] [expr {$yc - $hh}] [expr {$xc + 0.08}] [expr {$yc + $hh}]
            rect metal1 [expr {$xc - 0.08}] [expr {$yc - $hh - 0.05}] [expr {$xc + 0.08}] [expr {$yc + $hh + 0.05}]
        }
    }

    # contacts rise on Metal1 to a via row above the devices, gates drop from their own vias
    set drawn_tracks [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $row_info $r] kind placed top terms
        set dy [lindex $row_y $r]
        set vy [lindex $via_y $r]
        foreach t $terms {
            lassign $t net x y side
            set y [expr {$y + $dy}]
            if {$side eq "tie"} {
                lassign $t - - - - gx contact_y
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] $gx [expr {$y + 0.1}]
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] [expr {$x + 0.13}] [expr {$contact_y + $dy}]
                continue
            }
            set key [expr {$side eq "up" ? "$r,lo" : "[expr {$r - 1}],hi"}]
            lassign [dict get $band_tracks $key] intervals assigned
            set ty [dict get $track_y $key [dict get $assigned $net]]
            if {$side eq "up"} {
                rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$vy + 0.145}]
                rect metal1 [expr {$x - 0.105}] [expr {$vy - 0.15}] [expr {$x + 0.105}] [expr {$vy + 0.15}]
                rect via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
                rect metal2 [expr {$x - 0.1}] [expr {$vy - 0.145}] [expr {$x + 0.1}] [expr {$ty + 0.145}]
            } else {
                rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] $y
            }
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            dict set drawn_tracks "$key,$net" [list $net $ty [dict get $intervals $net]]
        }
    }
    set spine_ys [dict create]
    dict for {k v} $drawn_tracks {
        lassign $v net ty interval
        lassign $interval lo hi
        rect metal3 [expr {$lo - 0.16}] [expr {$ty - 0.1}] [expr {$hi + 0.16}] [expr {$ty + 0.1}]
        if {[dict exists $spines $net]} {
            set sxs [list [dict get $spines $net]]
            if {[dict exists $twin_spines $net]} {lappend sxs [dict get $twin_spines $net]}
            foreach sx $sxs {
                rect via3 [expr {$sx - 0.1}] [expr {$ty - 0.1}] [expr {$sx + 0.1}] [expr {$ty + 0.1}]
            }
            dict lappend spine_ys $net $ty
        }
    }
    dict for {net ys} $spine_ys {
        set sxs [list [dict get $spines $net]]
        if {[dict exists $twin_spines $net]} {lappend sxs [dict get $twin_spines $net]}
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach sx $sxs {
            rect metal4 [expr {$sx - 0.1}] [expr {$y1 - 0.145}] [expr {$sx + 0.1}] [expr {$y2 + 0.145}]
        }
    }

    # port labels on the spine, or on a track
    set index 1
    foreach port $state(ports) {
        if {[dict exists $spine_ys $port]} {
            set sx [dict get $spines $port]
            set ys [dict get $spine_ys $port]
            set ty [lindex [lsort -real $ys] 0]
            box [q [expr {$sx - 0.1}]] [q [expr {$ty - 0.1}]] [q [expr {$sx + 0.1}]] [q [expr {$ty + 0.1}]]
            label $port c metal4
        } else {
            set found 0
            dict for {k v} $drawn_tracks {
                lassign $v net ty interval
                if {$net ne $port} continue
                set lo [lindex $interval 0]
                box [q [expr {$lo - 0.1}]] [q [expr {$ty - 0.1}]] [q [expr {$lo + 0.1}]] [q [expr {$ty + 0.1}]]
                label $port c metal3
                set found 1
                break
            }
            if {!$found} {error "port $port has no wire"}
        }
        port make $index
        incr index
    }

    set state(height) $height
    box 0 0 $width $height
    return [list $width $height]
}

proc rows::band_range {order keys} {
    set idx {}
    foreach k $keys {lappend idx [lsearch $order $k]}
    return [list [tcl::mathfunc::min {*}$idx] [tcl::mathfunc::max {*}$idx]]
}

proc rows::slot_free {used x range} {
    variable spine_pitch
    lassign $range a b
    foreach u $used {
        lassign $u ux urange
        lassign $urange ua ub
        if {abs($ux - $x) < $spine_pitch - 0.01 && $a <= $ub && $ua <= $b} {return 0}
    }
    return 1
}

# OUTPUT
# The GDS goes to $LAYOUT_OUT, build/layout by default.
proc rows::finish {} {
    variable state
    set out build/layout
    if {[info exists ::env(LAYOUT_OUT)]} {set out $::env(LAYOUT_OUT)}
    file mkdir $out
    select top cell
    drc on
    cd $out
    gds write $state(cell).gds
}
