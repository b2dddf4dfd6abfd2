namespace eval primitives {
    variable track_width 0.3
    variable track_pitch 0.6
}

proc primitives::res_options {caller arguments} {
    set o [options $caller {w 2 l 10 ratios {4 4} join series nets {{T M} {M B}} body VSS dummies 1
                            ring_spacing 0.7 origin {0 0}} $arguments]
    dict with o {}

    # kit limits
    set kit [sg13g2::rppd_defaults]
    require_kit_size $caller $kit w $w
    require_kit_size $caller $kit l $l

    if {![llength $ratios]} {
        error "$caller: ratios is empty; give the unit count of each group, for example {4 4}"
    }
    require_ratios $caller $ratios
    set odd 0
    foreach count $ratios {
        incr odd [expr {$count % 2}]
    }
    if {$odd > 1} {
        error "$caller: ratios \"$ratios\" has $odd odd counts, and a mirror-symmetric row holds one at most"
    }
    if {$join ni {series parallel}} {
        error "$caller: join must be series or parallel, got \"$join\""
    }

    if {[llength $nets] != [llength $ratios]} {
        error "$caller: nets must hold one pair of end nets for each of the [llength $ratios] groups, got \"$nets\""
    }
    foreach pair $nets {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "$caller: nets must be pairs of two different names, got \"$pair\""
        }
        foreach net $pair {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "$caller: nets holds \"$net\", not a plain name"
            }
            if {$net eq $body} {
                error "$caller: nets holds the body net $body; tie a group's end to it in the cell above"
            }
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $body]} {
        error "$caller: body must be a plain name, got \"$body\""
    }
    require_integer $caller dummies $dummies 0
    require_number $caller ring_spacing $ring_spacing 0.7
    require_grid $caller ring_spacing $ring_spacing
    require_origin $caller $origin
    return $o
}

# Mirror-symmetric row of group indices: each half interleaves the groups in
# proportion to their counts, and an odd group takes the middle.
proc primitives::res_sequence {ratios} {
    set halves [lmap count $ratios {expr {$count / 2}}]
    set length [tcl::mathop::+ {*}$halves]
    set used [lrepeat [llength $ratios] 0]
    set half {}
    for {set slot 1} {$slot <= $length} {incr slot} {
        set best -1
        set lead 0
        for {set group 0} {$group < [llength $ratios]} {incr group} {
            set count [lindex $halves $group]
            set taken [lindex $used $group]
            if {$taken >= $count} continue
            set ahead [expr {double($count) * $slot / $length - $taken}]
            if {$best < 0 || $ahead > $lead + 1e-9} {
                set best $group
                set lead $ahead
            }
        }
        lappend half $best
        lset used $best [expr {[lindex $used $best] + 1}]
    }
    set middle {}
    for {set group 0} {$group < [llength $ratios]} {incr group} {
        if {[lindex $ratios $group] % 2} {
            lappend middle $group
        }
    }
    return [concat $half $middle [lreverse $half]]
}

# Net on the top and bottom head of every unit, in row order. A series group
# runs through its units in the direction given (right or left), joined
# alternately at the bottom and the top.
proc primitives::res_heads {sequence join nets directions} {
    set heads [lrepeat [llength $sequence] {}]
    for {set group 0} {$group < [llength $nets]} {incr group} {
        lassign [lindex $nets $group] first last
        set positions [lsearch -all -exact $sequence $group]
        if {[lindex $directions $group] eq "left"} {
            set positions [lreverse $positions]
        }
        set count [llength $positions]
        set index 0
        foreach position $positions {
            if {$join eq "parallel"} {
                lset heads $position [list $first $last]
                continue
            }
            set before [expr {$index == 0 ? $first : "g${group}_$index"}]
            set after [expr {$index == $count - 1 ? $last : "g${group}_[expr {$index + 1}]"}]
            if {$index % 2 == 0} {
                lset heads $position [list $before $after]
            } else {
                lset heads $position [list $after $before]
            }
            incr index
        }
    }
    return $heads
}

# Wiring cost of the groups up to last: nets that need a riser, then the
# summed span of every net in unit pitches.
proc primitives::res_cost {sequence heads last} {
    set places {}
    set position -1
    foreach unit $heads group $sequence {
        incr position
        if {$group > $last} continue
        dict lappend places top,[lindex $unit 0] $position
        dict lappend places bottom,[lindex $unit 1] $position
    }
    set risers 0
    set span 0
    dict for {key positions} $places {
        lassign [split $key ,] side net
        set span [expr {$span + [tcl::mathfunc::max {*}$positions] - [tcl::mathfunc::min {*}$positions]}]
        if {$side eq "top" && [dict exists $places bottom,$net]} {
            incr risers
        }
    }
    return [list $risers $span]
}

# Pick each group's end order and running direction in turn, so that shared
# nets stay on one side and short.
proc primitives::res_orient {sequence join nets} {
    set directions [lrepeat [llength $nets] right]
    for {set group 0} {$group < [llength $nets]} {incr group} {
        set best ""
        foreach pair [list [lindex $nets $group] [lreverse [lindex $nets $group]]] {
            foreach direction {right left} {
                set trial_nets [lreplace $nets $group $group $pair]
                set trial_directions [lreplace $directions $group $group $direction]
                set heads [res_heads $sequence $join $trial_nets $trial_directions]
                set cost [res_cost $sequence $heads $group]
                if {$best eq "" || [lindex $cost 0] < [lindex $best 0 0]
                    || ([lindex $cost 0] == [lindex $best 0 0] && [lindex $cost 1] < [lindex $best 0 1])} {
                    set best [list $cost $pair $direction]
                }
            }
        }
        lset nets $group [lindex $best 1]
        lset directions $group [lindex $best 2]
    }
    return [list $nets $directions]
}

# Give each horizontal span {net x1 x2} the lowest free track level.
proc primitives::res_levels {spans} {
    variable track_pitch
    set ends {}
    set levels {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $x1 - $track_pitch / 2.0} {
            incr level
        }
        if {$level == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $level $x2
        }
        dict set levels $net $level
    }
    return $levels
}

proc primitives::res_array {name args} {
    variable track_width
    variable track_pitch
    set caller res_array
    set o [res_options $caller $args]
    dict with o {}

    set sequence [res_sequence $ratios]
    lassign [res_orient $sequence $join $nets] nets directions
    set heads [res_heads $sequence $join $nets $directions]
    set units [llength $sequence]
    set total [expr {$units + 2 * $dummies}]
    lassign [open_child $caller $name] parent child

    # one generator call draws the whole row
    set parameters [dict merge [sg13g2::rppd_defaults] [list w $w l $l m 1 nx $total bar 0 guard 0 \
        doports 0 vias 1 snake 0]]
    sg13g2::rppd_draw $parameters
    set reach [expr {$total * ($w + 1.0) + 5.0}]
    set search [list -$reach [expr {-$l / 2.0 - 3.0}] $reach [expr {$l / 2.0 + 3.0}]]
    lassign [find pres $search] px1 - px2 -
    set pitch [expr {$total > 1 ? ($px2 - $px1 - $w) / ($total - 1) : $w + 1.0}]
    set drawn [find {pres poly metal1 metal2} $search]

    # head pads of every unit, dummies included
    set pads {}
    for {set index 0} {$index < $total} {incr index} {
        set x [expr {$px1 + $w / 2.0 + $index * $pitch}]
        set left [expr {$x - $pitch / 2.0 + 0.01}]
        set right [expr {$x + $pitch / 2.0 - 0.01}]
        set top [list $left [expr {$l / 2.0}] $right [expr {$l / 2.0 + 2.0}]]
        set bottom [list $left [expr {-$l / 2.0 - 2.0}] $right [expr {-$l / 2.0}]]
        lappend pads [dict create top [find metal2 $top] bottom [find metal2 $bottom] \
            top1 [find metal1 $top] bottom1 [find metal1 $bottom]]
    }

    # p+ ring ties the substrate under the bodies to the body net
    set box [lmap value $drawn {snap $value}]
    set ring [guard_ring $box -type p -spacing $ring_spacing -pin 0]
    lassign [dict get $ring outer] - - rx2 -
    lassign [dict get $ring inner] - iy1 - iy2

    # dummies tied to the ring on metal1, with metal2 over the strip because
    # the generator's metal2 pad on a narrow head is under the minimum area
    for {set index 0} {$index < $total} {incr index} {
        if {$index >= $dummies && $index < $dummies + $units} continue
        lassign [dict get [lindex $pads $index] top1] x1 y1 x2 -
        paint_rect metal1 $x1 $y1 $x2 [expr {$iy2 + 0.01}]
        lassign [dict get [lindex $pads $index] top] x1 y1 x2 -
        paint_rect metal2 $x1 $y1 $x2 $iy2
        lassign [dict get [lindex $pads $index] bottom1] x1 - x2 y2
        paint_rect metal1 $x1 [expr {$iy1 - 0.01}] $x2 $y2
        lassign [dict get [lindex $pads $index] bottom] x1 - x2 y2
        paint_rect metal2 $x1 $iy1 $x2 $y2
    }

    # spans of every net on each side
    set external [lsort -unique [join $nets]]
    set spans {top {} bottom {}}
    set members {}
    set index -1
    foreach unit $heads {
        incr index
        set pad [lindex $pads [expr {$index + $dummies}]]
        foreach side {top bottom} net $unit {
            lassign [dict get $pad $side] x1 - x2 -
            dict lappend members $side,$net $index
            if {[dict exists $spans $side $net]} {
                lassign [dict get $spans $side $net] low high
                dict set spans $side $net [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
            } else {
                dict set spans $side $net [list $x1 $x2]
            }
        }
    }

    # nets on both sides meet on a metal4 riser right of the ring
    set risers {}
    foreach net $external {
        if {[dict exists $spans top $net] && [dict exists $spans bottom $net]} {
            set x [snap [expr {$rx2 + 0.5 + [dict size $risers] * $track_pitch + $track_width / 2.0}]]
            dict set risers $net $x
            foreach side {top bottom} {
                lassign [dict get $spans $side $net] low -
                dict set spans $side $net [list $low [expr {$x + $track_width / 2.0}]]
            }
        }
    }

    # a lone head leaves its track under the metal3 minimum area
    foreach side {top bottom} {
        dict for {net span} [dict get $spans $side] {
            lassign $span low high
            if {$high - $low < 0.6} {
                set middle [expr {($low + $high) / 2.0}]
                dict set spans $side $net [list [expr {$middle - 0.3}] [expr {$middle + 0.3}]]
            }
        }
    }

    # metal2 stubs over the ring to metal3 tracks
    set tracks {}
    lassign [dict get [lindex $pads 0] top] - - - top_edge
    lassign [dict get [lindex $pads 0] bottom] - bottom_edge - -
    foreach side {top bottom} sign {1 -1} edge [list $top_edge $bottom_edge] {
        set rows {}
        dict for {net span} [dict get $spans $side] {
            lappend rows [list $net {*}$span]
        }
        set levels [res_levels $rows]
        dict for {net level} $levels {
            set y [snap [expr {$edge + $sign * (0.35 + $level * $track_pitch)}]]
            lassign [dict get $spans $side $net] x1 x2
            paint_rect metal3 $x1 [expr {$y - $track_width / 2.0}] $x2 [expr {$y + $track_width / 2.0}]
            foreach index [dict get $members $side,$net] {
                lassign [dict get [lindex $pads [expr {$index + $dummies}]] $side] px1 py1 px2 py2
                if {$sign > 0} {
                    paint_rect metal2 $px1 $py1 $px2 [expr {$y + $track_width / 2.0}]
                } else {
                    paint_rect metal2 $px1 [expr {$y - $track_width / 2.0}] $px2 $py2
                }
                paint_rect via2 [expr {$px1 + 0.05}] [expr {$y - 0.1}] [expr {$px2 - 0.05}] [expr {$y + 0.1}]
            }
            dict set tracks $side $net [list $x1 $y $x2]
        }
    }
    dict for {net x} $risers {
        set y1 [lindex [dict get $tracks bottom $net] 1]
        set y2 [lindex [dict get $tracks top $net] 1]
        paint_rect metal4 [expr {$x - $track_width / 2.0}] [expr {$y1 - $track_width / 2.0}] \
            [expr {$x + $track_width / 2.0}] [expr {$y2 + $track_width / 2.0}]
        via via3 $x $y1
        via via3 $x $y2
    }

    set placed [place_child $parent $child $name res_array $origin]
    lassign [dict get $placed offset] dx dy

    # Pins in the parent, on the tracks and the ring's left side. A track is
    # pinned short of the risers, which cross the tracks of other nets on metal4.
    set pins {}
    foreach net $external {
        set side [expr {[dict exists $tracks top $net] ? "top" : "bottom"}]
        lassign [dict get $tracks $side $net] x1 y x2
        set rect [list $x1 [expr {$y - $track_width / 2.0}] [expr {min($x2, $rx2)}] [expr {$y + $track_width / 2.0}]]
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy] [list [expr {$x1 + 0.15 + $dx}] [expr {$y + $dy}]]]
    }
    dict set pins $body [pin_rect $body metal1 [shift_box [ring_side $ring left] $dx $dy]]

    set order [lrepeat $dummies D]
    foreach group $sequence {
        lappend order [format %c [expr {65 + $group}]]
    }
    lappend order {*}[lrepeat $dummies D]
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins row [join $order ""] nets $nets]
}
