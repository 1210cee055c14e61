namespace eval rows {
    variable track_pitch 0.46
    variable spine_pitch 0.7
    variable item_space 0.3
    variable clear 0.4
    variable via_gap 0.5
    variable pad_clear 0.4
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
    set state(over) {}
    set state(edges) {}
    set state(hat) {}
    set state(moves) 1
    set state(joined) [dict create]
    units microns
    snap internal
    drc off
    load $cell -silent
    select top cell
    erase *
}

# A guarded pair keeps the tracks below, between and above its halves empty, so that no
# third net lies beside either half.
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

# Rows may not move sideways to clear each other, for a cell whose pairs must stay mirrored;
# a channel that would need it goes back to two bands instead.
proc rows::keep_centred {} {
    variable state
    set state(moves) 0
}

proc rows::edges {nets} {
    variable state
    lappend state(edges) {*}$nets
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

# Put a net's spine over the place most of its gate vias share, and its partner's on the
# mirror, so that rows whose gate sits under the spine reach it by a via stack alone
proc rows::spine_over {net} {
    variable state
    lappend state(over) $net
}

# A row is "n" or "p" with items {mos NAME MODEL W L NF GATES CONTACTS ?inner?}, {tap NET} or
# {gap D}. A device marked inner (or outer) has tied gates reached by one via at the finger
# nearest the slice centre (or edge), in place of the generator's via strip.
# GATES holds one net for tied fingers or one net per finger; CONTACTS holds NF+1 nets.
# A single-finger dummy with GATES "TIE" has its gate tied to its drain on Metal1, and needs
# no track. Options:
#   flip       gate contacts on top and contacts dropping to a via row below, so that the row
#              shares the channel below with the contacts of a plain row under it
#   over       gate tracks on Metal3 over the row itself, so that no channel holds them
#   shift X    the row moved off the slice centre, so its terminals clear those of the row
#              that shares its channel
proc rows::row {kind items args} {
    variable state
    set shift 0
    set index [lsearch $args shift]
    if {$index >= 0} {set shift [lindex $args [expr {$index + 1}]]}
    lappend state(rows) [list $kind $items [expr {"flip" in $args}] $shift [expr {"over" in $args}]]
}

# PLACEMENT
# Each row is first placed at its own height, because Magic drops a generated device that
# lands exactly on an equal one.
proc rows::park {index} {
    return [expr {-40.0 * ($index + 1)}]
}

proc rows::place_row {index kind items flip offset} {
    variable state
    variable item_space
    set x 0.0
    set placed {}
    foreach item $items {
        switch [lindex $item 0] {
            mos {
                lassign $item - name model w l nf gates contacts inner
                set tied [expr {[llength $gates] == 1 ? 1 : 0}]
                box $x [park $index] $x [park $index]
                set via_gate [expr {$gates eq "TIE" || $inner in {inner outer} ? 0 : 100}]
                magic::gencell sg13g2::$model $name w $w l $l nf $nf topc $flip botc [expr {!$flip}] \
                    conn_gates $tied viasrc 0 viadrn 0 viagate $via_gate guard 0
                select cell $name
                set bb [box values]
                lappend placed [list mos $name $bb $nf $gates $contacts $inner]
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
    set shift [q [expr {($state(width) - $span) / 2.0 + $offset}]]

    # a flipped row aligns its devices at the top, where its gate contacts are
    set tallest 0.0
    foreach p $placed {
        if {[lindex $p 0] eq "mos"} {set tallest [expr {max($tallest, [lindex $p 2 3] - [lindex $p 2 1])}]}
    }
    set out {}
    foreach p $placed {
        lassign $p type name bb
        lassign $bb x1 y1 x2 y2
        set lift [expr {$flip && $type eq "mos" ? [q [expr {$tallest - ($y2 - $y1)}]] : 0.0}]
        if {$type eq "mos"} {
            select cell $name
            move e $shift
            if {$lift > 0} {move n $lift}
        }
        set y0 [expr {$type eq "mos" ? [park $index] : 0.0}]
        lset p 2 [list [expr {$x1 + $shift}] [expr {$y1 - $y0 + $lift}] [expr {$x2 + $shift}] [expr {$y2 - $y0 + $lift}]]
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

proc rows::terminals {placed top index flip over} {
    variable state
    set out {}
    set up [expr {$flip ? "cdown" : "up"}]
    set down [expr {$over ? "gin" : ($flip ? "gup" : "down")}]
    set tap_y [expr {$top / 2.0}]
    foreach p $placed {
        lassign $p type name bb
        if {$type eq "tap"} {
            lassign $bb x1 - x2
            lappend out [list $name [q [expr {($x1 + $x2) / 2.0}]] [q $tap_y] $up]
            continue
        }
        lassign $p - - - nf gates contacts inner
        if {$inner in {inner outer}} {
            set first [expr {$nf == 1 ? "D" : "D0"}]
            set second [expr {$nf == 1 ? "S" : "S1"}]
            lassign [label_in_row $name/$first $index] x0 y0
            lassign [label_in_row $name/$second $index] x1
            set pitch [expr {$x1 - $x0}]
            lassign [label_in_row $name/G $index] gx gy
            set best $gx
            set sign [expr {$inner eq "inner" ? 1 : -1}]
            for {set f 1} {$f < $nf} {incr f} {
                set fx [expr {$gx + $f * $pitch}]
                if {$sign * (abs($fx - $state(width) / 2.0) - abs($best - $state(width) / 2.0)) < 0} {set best $fx}
            }
            # the via sits on the gate strip's outer edge, clear of the contacts
            set vy [expr {$flip ? $gy + 0.025 : $gy - 0.025}]
            lappend out [list [lindex $gates 0] [q $best] [q $vy] $down via]
        } elseif {$nf == 1} {
            lassign [label_in_row $name/D $index] x0 y0
            lassign [label_in_row $name/S $index] x1
            set pitch [expr {$x1 - $x0}]
            lassign [label_in_row $name/G $index] gx gy
            if {$gates eq "TIE"} {
                lappend out [list TIE [q $x0] [q $gy] tie [q $gx] [q $y0]]
            } else {
                lappend out [list [lindex $gates 0] [q $gx] [q $gy] $down]
            }
        } else {
            lassign [label_in_row $name/D0 $index] x0 y0
            lassign [label_in_row $name/S1 $index] x1
            set pitch [expr {$x1 - $x0}]
            if {[llength $gates] == 1} {
                lassign [label_in_row $name/G $index] gx gy
                lappend out [list [lindex $gates 0] [q $gx] [q $gy] $down]
            } else {
                for {set f 0} {$f < $nf} {incr f} {
                    lassign [label_in_row $name/G$f $index] gx gy
                    lappend out [list [lindex $gates $f] [q $gx] [q $gy] $down]
                }
            }
        }
        for {set k 0} {$k <= $nf} {incr k} {
            lappend out [list [lindex $contacts $k] [q [expr {$x0 + $k * $pitch}]] [q $y0] $up]
        }
    }
    return $out
}

# TRACKS AND SPINES
# Pairs are packed first. The halves of a pair share a track where they can, or else take
# tracks t and t+2, so that the net packed between them sits beside both. Which half goes
# lower alternates from band to band (flip). A guarded pair alternates on its own count
# instead, so that both halves cross the nets packed between them equally often. In a channel
# shared by two rows, a net rising from the lower row must take a lower track than a net
# dropping from the upper row at the same x (triples {low high step} in below), step tracks
# lower.
proc rows::pack {band_nets intervals pairs flip guarded {below {}}} {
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
    set waiting $order
    while {[llength $waiting]} {
        # a net goes once the nets it must clear are placed; a pair waits for both halves'
        # and goes apart when that deadlocks
        set net ""
        set solo 0
        foreach alone {0 1} {
            foreach candidate $waiting {
                set members [list $candidate]
                if {!$alone} {
                    foreach {a b} $pairs {
                        if {$a eq $candidate && $b in $waiting} {lappend members $b}
                        if {$b eq $candidate && $a in $waiting} {lappend members $a}
                    }
                }
                set ready 1
                foreach {low high step} $below {
                    if {$high in $members && $low in $waiting && $low ni $members} {set ready 0}
                }
                if {$ready} {
                    set net $candidate
                    set solo $alone
                    break
                }
            }
            if {$net ne ""} break
        }
        if {$net eq ""} {set net [lindex $waiting 0]}
        set waiting [lsearch -all -inline -exact -not $waiting $net]
        if {[dict exists $assigned $net]} continue
        set group [list $net 0]
        set guards {}
        foreach {a b} $pairs {
            set partner ""
            if {$a eq $net && $b in $band_nets} {set partner $b}
            if {$b eq $net && $a in $band_nets} {set partner $a}
            if {$solo || $partner eq "" || [dict exists $assigned $partner]} continue
            lassign [dict get $intervals $net] alo ahi
            lassign [dict get $intervals $partner] blo bhi
            set apart [expr {$alo >= $bhi + 0.55 || $blo >= $ahi + 0.55}]
            set order ""
            foreach {low high step} $below {
                if {$low eq $net && $high eq $partner} {set order lower}
                if {$low eq $partner && $high eq $net} {set order upper}
            }
            if {$apart && $order eq ""} {
                lappend group $partner 0
            } elseif {$net in $guarded} {
                variable turns
                set first [expr {$a eq $net ? $net : $partner}]
                if {![dict exists $turns $first]} {dict set turns $first 0}
                set upper [expr {($a eq $net) == [dict get $turns $first] % 2}]
                if {$order ne ""} {set upper [expr {$order eq "upper"}]}
                dict incr turns $first
                set group [list $net [expr {1 + 2 * $upper}] $partner [expr {3 - 2 * $upper}]]
                set guards [list 0 2 4]
            } elseif {$order eq "upper" || ($order eq "" && $flip)} {
                set group [list $net 2 $partner 0]
            } else {
                lappend group $partner 2
            }
        }
        set spans {}
        foreach {g offset} $group {lappend spans $offset [list [dict get $intervals $g]]}
        foreach offset $guards {
            set both {}
            foreach {g -} $group {lappend both [concat [dict get $intervals $g] guard]}
            lappend spans $offset $both
        }
        set first 0
        foreach {g offset} $group {
            foreach {low high step} $below {
                if {$high eq $g && [dict exists $assigned $low]} {
                    set first [expr {max($first, [dict get $assigned $low] + $step - $offset)}]
                }
            }
        }
        # guard tracks of two pairs may coincide, since both stay empty
        for {set t $first} {1} {incr t} {
            set ok 1
            foreach {offset list} $spans {
                set k [expr {$t + $offset}]
                if {$k >= [llength $tracks]} continue
                foreach span $list {
                    lassign $span lo hi kind
                    foreach used [lindex $tracks $k] {
                        lassign $used ulo uhi ukind
                        if {$kind eq "guard" && $ukind eq "guard"} continue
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
    foreach {low high step} $below {
        if {[dict get $assigned $high] - [dict get $assigned $low] < $step} {
            error "tracks of $low and $high cross in a shared channel"
        }
    }
    return [list [llength $tracks] $assigned]
}

# Gate tracks over a row pack by left edge, the halves of a pair first and in turn from row
# to row, so that neither half always takes the lower track.
proc rows::pack_in {nets intervals pairs} {
    variable turns
    set order {}
    foreach {a b} $pairs {
        if {$a ni $nets || $b ni $nets} continue
        if {![dict exists $turns in,$a]} {dict set turns in,$a 0}
        if {[dict get $turns in,$a] % 2} {lappend order $b $a} else {lappend order $a $b}
        dict incr turns in,$a
    }
    set rest [lsort -command [list apply {{d a b} {
        expr {[lindex [dict get $d $a] 0] < [lindex [dict get $d $b] 0] ? -1 : 1}
    }} $intervals] [lmap net $nets {expr {$net in $order ? [continue] : $net}}]]
    set tracks {}
    set assigned {}
    foreach net [concat $order $rest] {
        lassign [dict get $intervals $net] lo hi
        for {set t 0} {1} {incr t} {
            if {$t >= [llength $tracks]} {
                lappend tracks {}
                break
            }
            set ok 1
            foreach used [lindex $tracks $t] {
                lassign $used ulo uhi
                if {$lo < $uhi + 0.55 && $ulo < $hi + 0.55} {set ok 0}
            }
            if {$ok} break
        }
        lset tracks $t [concat [lindex $tracks $t] [list [list $lo $hi]]]
        dict set assigned $net $t
    }
    return [list [llength $tracks] $assigned]
}

# BUILD
proc rows::build {} {
    variable state
    variable track_pitch
    variable spine_pitch
    variable clear
    variable via_gap
    variable pad_clear
    set width $state(width)
    set nrows [llength $state(rows)]

    # place rows apart and collect terminals by band
    # band key: "c,lo" holds contacts of row c, "c,hi" gates of row c+1
    set row_info {}
    set bands [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $state(rows) $r] kind items flip offset over
        set placed [place_row $r $kind $items $flip $offset]
        set top 0.0
        foreach p $placed {
            set y2 [lindex $p 2 3]
            if {$y2 > $top} {set top $y2}
        }
        set terms [terminals $placed $top $r $flip $over]
        lappend row_info [list $kind $placed $top $terms $flip]
    }

    # A row that shares a channel with the row below moves sideways, by the least step that
    # keeps its terminals from crossing those below
    for {set r 1} {$r < $nrows && $state(moves)} {incr r} {
        set facing [facing [lindex $row_info [expr {$r - 1}] 3] [lindex $row_info $r 3] 0]
        if {![llength $facing] || ![cyclic [shared_below $facing]]} continue
        set left [tcl::mathfunc::min {*}[lmap p [lindex $row_info $r 1] {lindex $p 2 0}]]
        set right [tcl::mathfunc::max {*}[lmap p [lindex $row_info $r 1] {lindex $p 2 2}]]
        foreach move {0.05 -0.05 0.1 -0.1 0.15 -0.15 0.2 -0.2 0.25 -0.25 0.3 -0.3 0.35 -0.35 0.4 -0.4 0.45 -0.45 0.5 -0.5 0.55 -0.55 0.6 -0.6} {
            if {$left + $move < 0 || $right + $move > $width} continue
            set facing [facing [lindex $row_info [expr {$r - 1}] 3] [lindex $row_info $r 3] $move]
            if {[cyclic [shared_below $facing]]} continue
            lset row_info $r [move_row [lindex $row_info $r] $move]
            break
        }
    }

    for {set r 0} {$r < $nrows} {incr r} {
        foreach t [lindex $row_info $r 3] {
            lassign $t net x y side
            if {$side eq "tie"} continue
            set key [band_key $r $side]
            dict lappend bands $key [list [track_name $net $side $x] $x $y $side [lindex $t 4]]
        }
    }
    foreach net $state(edges) {
        for {set c -1} {$c < $nrows} {incr c} {
            set found ""
            foreach key [list "$c,lo" "$c,hi"] {
                if {![dict exists $bands $key]} continue
                set names [lmap t [dict get $bands $key] {lindex $t 0}]
                foreach mark {"" ^} {
                    if {"$net<$mark" in $names && "$net>$mark" in $names} {set found $key}
                }
            }
            if {$found eq ""} continue
            dict lappend state(joined) $found $net
            set renamed {}
            foreach t [dict get $bands $found] {
                if {[real [lindex $t 0]] eq $net} {lset t 0 [track_name $net [lindex $t 3] [lindex $t 1] $found]}
                lappend renamed $t
            }
            dict set bands $found $renamed
            break
        }
    }

    # A shared channel whose rows cross each other's nets gives the flipped row's supplies
    # tracks of their own, and if that is not enough, goes back to two bands
    set state(split) {}
    dict for {key terms} $bands {
        if {![cyclic [shared_below $terms]] && ![near_supplies $terms]} continue
        lappend state(hat) $key
        set renamed {}
        foreach t $terms {
            lset t 0 [track_name [real [lindex $t 0]] [lindex $t 3] [lindex $t 1] $key]
            lappend renamed $t
        }
        dict set bands $key $renamed
        if {[cyclic [shared_below $renamed]]} {lappend state(split) $key}
    }
    foreach key $state(split) {
        lassign [split $key ,] c part
        set other [expr {$part eq "lo" ? "$c,hi" : "$c,lo"}]
        set state(hat) [lsearch -all -inline -exact -not $state(hat) $key]
        set keep {}
        foreach t [dict get $bands $key] {
            set rising [expr {[lindex $t 3] in {up gup}}]
            set home [expr {$rising == ($part eq "lo") ? $key : $other}]
            lset t 0 [track_name [real [lindex $t 0]] [lindex $t 3] [lindex $t 1] $home]
            if {$home eq $key} {lappend keep $t} else {dict lappend bands $other $t}
        }
        dict set bands $key $keep
    }

    # order of bands from bottom to top
    set band_order {}
    set span_order {}
    for {set c -1} {$c < $nrows} {incr c} {
        lappend band_order "$c,lo" "$c,hi"
        if {$c >= 0} {lappend span_order "$c,in"}
        lappend span_order "$c,lo" "$c,hi"
    }
    set net_bands [dict create]
    set net_xs [dict create]
    dict for {key terms} $bands {
        foreach t $terms {
            lassign $t net x
            set net [real $net]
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
    # fixed spines first, and a guarded pair keeps the slots beside its spines empty
    dict for {net x} $state(spine_at) {
        if {[dict exists $net_bands $net]} {
            lappend used [list $x [band_range $span_order [dict get $net_bands $net]]]
        }
    }
    foreach net $state(over) {
        set count [dict create]
        dict for {key terms} $bands {
            if {![string match *,in $key]} continue
            foreach t $terms {
                lassign $t tnet x - - via
                if {$tnet eq $net && $via eq "via"} {dict incr count $x}
            }
        }
        set best ""
        dict for {x n} $count {
            if {$best eq "" || $n > [dict get $count $best]} {set best $x}
        }
        if {$best eq ""} {error "$net has no gate via for its spine"}
        set keep 0
        set range [band_range $span_order [dict get $net_bands $net]]
        dict set spines $net $best
        foreach x [list $best [expr {$best - $keep}] [expr {$best + $keep}]] {lappend used [list $x $range]}
        foreach {a b} $state(pairs) {
            set partner [expr {$a eq $net ? $b : ($b eq $net ? $a : "")}]
            if {$partner eq ""} continue
            set xm [q [expr {$width - $best}]]
            set range [band_range $span_order [dict get $net_bands $partner]]
            dict set spines $partner $xm
            foreach x [list $xm [expr {$xm - $keep}] [expr {$xm + $keep}]] {lappend used [list $x $range]}
        }
    }
    foreach net $pending {
        if {[dict exists $spines $net]} continue
        set range [band_range $span_order [dict get $net_bands $net]]
        set keep [expr {$net in $state(guarded) ? $spine_pitch : 0}]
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
            if {$net in $state(twins)} {
                dict set twin_spines $net [expr {$width - $x}]
                lappend used [list [expr {$width - $x}] $range]
            }
            continue
        }
        set best ""
        foreach j $slots {
            set x [expr {$width / 2.0 + $j * $spine_pitch}]
            if {![slot_free $used $x $range]} continue
            if {$keep && !([slot_free $used [expr {$x - $keep}] $range] && [slot_free $used [expr {$x + $keep}] $range])} continue
            set cost [expr {abs($x - $target)}]
            if {$partner ne "" && [dict exists $net_bands $partner]} {
                if {$j == 0} continue
                set xm [expr {$width - $x}]
                set prange [band_range $span_order [dict get $net_bands $partner]]
                if {![slot_free $used $xm $prange]} continue
                if {$keep && !([slot_free $used [expr {$xm - $keep}] $prange] && [slot_free $used [expr {$xm + $keep}] $prange])} continue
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
        if {$keep} {
            set xm [expr {$width - $x}]
            foreach side [list [expr {$x - $keep}] [expr {$x + $keep}] [expr {$xm - $keep}] [expr {$xm + $keep}]] {
                lappend used [list $side $range]
            }
        }
        if {$partner eq $net} {
            set xm [expr {$width - $x}]
            dict set twin_spines $net $xm
            lappend used [list $xm $range]
        } elseif {$partner ne "" && [dict exists $net_bands $partner]} {
            set xm [expr {$width - $x}]
            dict set spines $partner $xm
            lappend used [list $xm [band_range $span_order [dict get $net_bands $partner]]]
        }
    }

    # tracks in each band
    set band_tracks [dict create]
    set band_count [dict create]
    set direct_nets {}
    set in_keys {}
    for {set r 0} {$r < $nrows} {incr r} {
        if {[dict exists $bands "$r,in"]} {lappend in_keys "$r,in"}
    }
    foreach key [concat $band_order $in_keys] {
        if {![dict exists $bands $key]} {
            dict set band_count $key 0
            continue
        }
        set intervals [dict create]
        set direct {}
        if {$key in $in_keys} {
            # a net whose every gate here lies under its spine needs no track
            foreach t [dict get $bands $key] {
                lassign $t net x - - via
                set under [expr {$via eq "via" && [dict exists $spines $net] && abs($x - [dict get $spines $net]) < 0.02}]
                if {![dict exists $direct $net]} {dict set direct $net $under}
                if {!$under} {dict set direct $net 0}
            }
            dict for {net under} $direct {if {$under} {lappend direct_nets "$key,$net"}}
        }
        foreach t [dict get $bands $key] {
            lassign $t net x
            if {"$key,$net" in $direct_nets} continue
            set lo $x
            set hi $x
            if {[dict exists $intervals $net]} {lassign [dict get $intervals $net] lo hi}
            if {$x < $lo} {set lo $x}
            if {$x > $hi} {set hi $x}
            foreach side [list $spines $twin_spines] {
                if {![dict exists $side [real $net]]} continue
                set sx [dict get $side [real $net]]
                if {[string match "*<*" $net] && $sx > $width / 2.0} continue
                if {[string match "*>*" $net] && $sx < $width / 2.0} continue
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
        set below [shared_below [dict get $bands $key]]
        set nets [dict keys $intervals]
        if {![llength $nets]} {
            dict set band_count $key 0
            dict set band_tracks $key [list {} {}]
            continue
        }
        if {$key in $in_keys} {
            set packing [pack_in $nets $intervals $state(pairs)]
        } else {
            set packing [pack $nets $intervals $state(pairs) [expr {[lsearch $band_order $key] / 2 % 2}] \
                $state(guarded) $below]
        }
        dict set band_count $key [lindex $packing 0]
        dict set band_tracks $key [list $intervals [lindex $packing 1]]
    }

    # vertical positions: channel c lies between row c and row c+1
    # A flipped row has its via row below it and its gates facing the channel above.
    set cursor $clear
    set track_y [dict create]
    set row_y {}
    set via_y {}
    for {set c -1} {$c < $nrows} {incr c} {
        if {$c >= 0} {
            set top_y [expr {[lindex $row_y $c] + [lindex $row_info $c 2]}]
            if {[lindex $row_info $c 4]} {
                lappend via_y [q [expr {[lindex $row_y $c] - 0.25}]]
                set tracks [expr {[dict get $band_count "$c,lo"] + [dict get $band_count "$c,hi"]}]
                set cursor [expr {$top_y + ($tracks ? $pad_clear : $clear)}]
            } else {
                set vy [q [expr {$top_y + 0.25}]]
                lappend via_y $vy
                set cursor [expr {$vy + $via_gap}]
            }
        }
        set last ""
        foreach part {lo hi} gap [list 0.6 $pad_clear] {
            set key "$c,$part"
            set n [dict get $band_count $key]
            for {set t 0} {$t < $n} {incr t} {
                set last [expr {$cursor + $t * $track_pitch}]
                dict set track_y $key $t $last
            }
            if {$n > 0} {set cursor [expr {$cursor + ($n - 1) * $track_pitch + $gap}]}
        }
        if {$c + 1 < $nrows} {
            # a flipped row keeps its via row as far from the last track as a plain row does
            if {[lindex $row_info [expr {$c + 1}] 4]} {
                set cursor [expr {$last eq "" ? $cursor + 0.35 : $last + $via_gap + 0.25}]
            }
            # an N row and a P row keep the well's margin and the tie space between them
            if {$c >= 0 && [lindex $row_info $c 0] ne [lindex $row_info [expr {$c + 1}] 0]} {
                set cursor [expr {max($cursor, [lindex $row_y $c] + [lindex $row_info $c 2] + 0.6)}]
            }
            lappend row_y [q $cursor]
        }
    }
    set height [q [expr {$cursor + 0.2}]]

    # gate tracks over a row start level with its gate contacts and step into the row
    foreach key $in_keys {
        set r [lindex [split $key ,] 0]
        lassign [lindex $row_info $r] - - top - flip
        set ys [lmap t [dict get $bands $key] {lindex $t 2}]
        set base [expr {$flip ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        set step [expr {$flip ? -$track_pitch : $track_pitch}]
        for {set t 0} {$t < [dict get $band_count $key]} {incr t} {
            set y [expr {$base + $t * $step}]
            if {$t > 0 && ($flip ? $y < 0.25 : $y + 0.25 > $top)} {error "row $r has no room for its gate tracks"}
            dict set track_y $key $t [expr {[lindex $row_y $r] + $y}]
        }
    }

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
    set spine_ys [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $row_info $r] kind placed top terms
        set dy [lindex $row_y $r]
        set vy [lindex $via_y $r]
        foreach t $terms {
            lassign $t net x y side
            set y [expr {$y + $dy}]
            if {$side eq "tie"} {
                lassign $t - - - - gx contact_y
                set cy [expr {$contact_y + $dy}]
                rect metal1 [expr {$x - 0.13}] [expr {$y - 0.1}] $gx [expr {$y + 0.1}]
                rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.1, $cy)}] [expr {$x + 0.13}] [expr {max($y + 0.1, $cy)}]
                continue
            }
            set key [band_key $r $side]
            set net [track_name $net $side $x $key]
            if {[lindex $t 4] eq "via"} {
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
                rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                gate_pad $x $y [lindex $row_info $r 4]
            }
            if {"$key,$net" in $direct_nets} {
                set sx [dict get $spines $net]
                rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.145}] [expr {$sx + 0.1}] [expr {$y + 0.145}]
                rect via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
                rect metal3 [expr {$sx - 0.41}] [expr {$y - 0.1}] [expr {$sx + 0.41}] [expr {$y + 0.1}]
                rect via3 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
                dict lappend spine_ys $net $y
                continue
            }
            lassign [dict get $band_tracks $key] intervals assigned
            set ty [dict get $track_y $key [dict get $assigned $net]]
            switch $side {
                gin {
                    gate_pad $x $y [lindex $row_info $r 4]
                    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.145}] [expr {$x + 0.1}] \
                        [expr {max($y, $ty) + 0.145}]
                }
                up {
                    rect metal1 [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$vy + 0.145}]
                    rect metal1 [expr {$x - 0.105}] [expr {$vy - 0.15}] [expr {$x + 0.105}] [expr {$vy + 0.15}]
                    rect via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
                    rect metal2 [expr {$x - 0.1}] [expr {$vy - 0.145}] [expr {$x + 0.1}] [expr {$ty + 0.145}]
                }
                cdown {
                    rect metal1 [expr {$x - 0.08}] [expr {$vy - 0.145}] [expr {$x + 0.08}] $y
                    rect metal1 [expr {$x - 0.105}] [expr {$vy - 0.15}] [expr {$x + 0.105}] [expr {$vy + 0.15}]
                    rect via1 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
                    rect metal2 [expr {$x - 0.1}] [expr {$vy - 0.145}] [expr {$x + 0.1}] [expr {$vy + 0.145}]
                    foreach other [dict get $bands $key] {
                        lassign $other onet ox - oside
                        if {$onet eq $net && $oside eq "up" && abs($ox - $x) < 0.21} {set x $ox}
                    }
                    rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] [expr {$vy + 0.145}]
                }
                down {
                    # a gate over a gate of the same net a few nm aside drops on its line,
                    # because two offset drops would leave a notch
                    foreach other [dict get $bands $key] {
                        lassign $other onet ox - oside
                        if {$onet eq $net && $oside eq "gup" && abs($ox - $x) < 0.21} {set x $ox}
                    }
                    rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] $y
                }
                gup {
                    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.145}]
                }
            }
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            dict set drawn_tracks "$key,$net" [list [real $net] $ty [dict get $intervals $net]]
        }
    }
    dict for {k v} $drawn_tracks {
        lassign $v net ty interval
        lassign $interval lo hi
        rect metal3 [expr {$lo - 0.16}] [expr {$ty - 0.1}] [expr {$hi + 0.16}] [expr {$ty + 0.1}]
        if {[dict exists $spines $net]} {
            set sxs [list [dict get $spines $net]]
            if {[dict exists $twin_spines $net]} {lappend sxs [dict get $twin_spines $net]}
            foreach sx $sxs {
                if {$sx < $lo - 0.01 || $sx > $hi + 0.01} continue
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

# Band of a terminal. A flipped row joins the band of the plain row that faces it, so that
# a channel with gates or contacts on both sides packs one set of tracks.
proc rows::band_key {r side} {
    variable state
    set flipped [lmap row $state(rows) {lindex $row 2}]
    switch $side {
        gin {return "$r,in"}
        up {return "$r,lo"}
        down {return "[expr {$r - 1}],hi"}
        gup {
            set above [lindex $flipped [expr {$r + 1}]]
            set key [expr {$above eq "1" ? "$r,lo" : "$r,hi"}]
            if {[info exists state(split)] && $key in $state(split)} {set key "$r,lo"}
            return $key
        }
        cdown {
            set below [lindex $flipped [expr {$r - 1}]]
            set key [expr {$below eq "1" ? "[expr {$r - 1}],hi" : "[expr {$r - 1}],lo"}]
            if {[info exists state(split)] && $key in $state(split)} {set key "[expr {$r - 1}],hi"}
            return $key
        }
    }
}

# A supply from a flipped row takes a track of its own in a shared channel (hat) where one
# track for both rows would cross other nets, because it reaches its edge spine from either. A supply with spines at both edges (edges) splits
# its terminals into a left and a right track, each to its own edge, except in the lowest band
# that holds both, whose track joins the two spines.
proc rows::track_name {net side x {key ""}} {
    variable state
    if {![dict exists $state(spine_at) $net]} {return $net}
    set joined [expr {[dict exists $state(joined) $key] && $net in [dict get $state(joined) $key]}]
    if {$net in $state(edges) && !$joined} {append net [expr {$x < $state(width) / 2.0 ? "<" : ">"}]}
    if {$side in {cdown gup} && ($key eq "*" || $key in $state(hat))} {append net ^}
    return $net
}

proc rows::real {net} {
    return [string trimright $net "^<>"]
}

# Triples {low high step}: a net rising from the lower row and one dropping from the upper
# row near the same x, and how many tracks apart they must be for their Metal2 ends to keep
# their space
proc rows::shared_below {terms} {
    set below {}
    foreach a $terms {
        lassign $a low lx - lside
        if {$lside ni {up gup}} continue
        foreach b $terms {
            lassign $b high hx - hside
            if {$hside in {down cdown} && $low ne $high && abs($lx - $hx) < 0.42} {
                lappend below $low $high [expr {abs($lx - $hx) < 0.365 ? 2 : 1}]
            }
        }
    }
    return $below
}

# A supply rising from the lower row and dropping from the upper row a little aside, too close
# for two vias and too far apart to share one
proc rows::near_supplies {terms} {
    variable state
    foreach a $terms {
        lassign $a low lx - lside
        if {$lside ni {up gup} || ![dict exists $state(spine_at) [real $low]]} continue
        foreach b $terms {
            lassign $b high hx - hside
            if {$hside in {down cdown} && $low eq $high && abs($lx - $hx) > 0.005 && abs($lx - $hx) < 0.42} {
                return 1
            }
        }
    }
    return 0
}

proc rows::cyclic {below} {
    set graph [dict create]
    foreach {low high step} $below {dict lappend graph $low $high}
    set nodes [lsort -unique [dict keys $graph]]
    # drop nodes with no successor left until none remain or only a cycle does
    while {1} {
        set removed 0
        foreach n $nodes {
            set live 0
            if {[dict exists $graph $n]} {
                foreach m [dict get $graph $n] {if {$m in $nodes} {set live 1}}
            }
            if {!$live} {
                set nodes [lsearch -all -inline -exact -not $nodes $n]
                set removed 1
            }
        }
        if {!$removed} break
    }
    return [expr {[llength $nodes] > 0}]
}

# Terminals of two neighbouring rows that meet in one channel, the upper row moved by move
proc rows::facing {lower upper move} {
    set out {}
    foreach t $lower {
        lassign $t net x y side
        if {$side in {up gup}} {lappend out [list [track_name $net $side $x *] $x $y $side]}
    }
    foreach t $upper {
        lassign $t net x y side
        if {$side in {down cdown}} {
            lappend out [list [track_name $net $side [expr {$x + $move}] *] [expr {$x + $move}] $y $side]
        }
    }
    set sides [lsort -unique [lmap t $out {lindex $t 3}]]
    if {!("up" in $sides && "cdown" in $sides) && !("gup" in $sides && "down" in $sides)} {return {}}
    return $out
}

proc rows::move_row {info move} {
    lassign $info kind placed top terms flip
    set moved {}
    foreach p $placed {
        if {[lindex $p 0] eq "mos"} {
            select cell [lindex $p 1]
            move e $move
        }
        lassign [lindex $p 2] x1 y1 x2 y2
        lset p 2 [list [expr {$x1 + $move}] $y1 [expr {$x2 + $move}] $y2]
        lappend moved $p
    }
    set shifted {}
    foreach t $terms {
        lset t 1 [q [expr {[lindex $t 1] + $move}]]
        if {[lindex $t 3] eq "tie"} {lset t 4 [q [expr {[lindex $t 4] + $move}]]}
        lappend shifted $t
    }
    return [list $kind $moved $top $shifted $flip]
}

# A gate's Metal2 pad, widened and run on over the device body to the minimum area
proc rows::gate_pad {x y flip} {
    set reach [expr {$flip ? -0.335 : 0.335}]
    rect metal2 [expr {$x - 0.15}] [expr {min($y - 0.145, $y + $reach)}] [expr {$x + 0.15}] \
        [expr {max($y + 0.145, $y + $reach)}]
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
        if {abs($ux - $x) < min($spine_pitch - 0.01, 0.42) && $a <= $ub && $ua <= $b} {return 0}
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
