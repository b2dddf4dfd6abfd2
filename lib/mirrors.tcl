namespace eval primitives {
    variable strip_gap 0.6
}

proc primitives::mirror_options {caller form arguments} {
    set defaults {device sg13_lv_nmos w 4 l 1 fingers 2 ratios {1 4} dummies 1 ring_spacing 0.5
                  nets {REF OUT S B} origin {0 0}}
    if {$form eq "cascode"} {
        dict set defaults bias self
    }
    set o [options $caller $defaults $arguments]
    if {$form ne "cascode"} {
        dict set o bias self
    }
    dict with o {}
    set info [require_mos $caller $o]

    # ratio list
    if {[llength $ratios] < 2} {
        error "$caller: ratios must give the reference units and at least one output, got \"$ratios\""
    }
    require_ratios $caller $ratios
    set groups {}
    foreach count $ratios {
        set total [expr {$count * $fingers}]
        if {$total % 2} {
            error "$caller: ratios \"$ratios\" at $fingers fingers per unit gives a branch $total fingers; every branch needs an even number, because its fingers share drains in pairs"
        }
        lappend groups [expr {$total / 2}]
    }

    if {$bias ni {self external}} {
        error "$caller: bias must be self or external, got \"$bias\""
    }

    # source and body may be one net, every other name stands alone
    set count [expr {[llength $ratios] + ($bias eq "external" ? 3 : 2)}]
    set distinct [expr {[lindex $nets end-1] eq [lindex $nets end] ? $count - 1 : $count}]
    if {[llength $nets] != $count || [llength [lsort -unique $nets]] != $distinct} {
        if {$form ne "cascode"} {
            set names "{reference outputs... source body} for ratios \"$ratios\""
        } elseif {$bias eq "external"} {
            set names "{reference outputs... cascode_gate source body} for ratios \"$ratios\" and bias external"
        } else {
            set names "{reference outputs... source body} for ratios \"$ratios\" and bias self"
        }
        error "$caller: nets must be $count names $names, distinct but for source and body, which may be one net, got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
    }
    require_origin $caller $origin

    set finger [finger_width $caller $info $w $fingers]

    # the cascode row holds a source and a drain strap for every branch, a simple row the source and every drain
    set straps [expr {$form eq "cascode" ? 2 * [llength $ratios] : 1 + [llength $ratios]}]
    require_straps $caller $w $fingers $finger $straps
    dict set o finger [snap $finger]
    dict set o info $info
    dict set o groups $groups
    return $o
}

# Mirror-symmetric order of finger pairs. Half of each branch's pairs are spread
# evenly over the left half, the odd pair of each branch that has one sits in the
# middle in branch order, and the right half is the left one reflected. With k
# odd branches, the middle ones sit (k - 1) / 2 pairs at most from the centre.
proc primitives::centroid_sequence {groups} {
    set slots {}
    set centre {}
    set branch 0
    foreach count $groups {
        set half [expr {$count / 2}]
        for {set i 0} {$i < $half} {incr i} {
            lappend slots [list [expr {($i + 0.5) / $half}] $branch]
        }
        if {$count % 2} {
            lappend centre $branch
        }
        incr branch
    }
    set half [lmap slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lindex $slot 1}]
    return [concat $half $centre [lreverse $half]]
}

proc primitives::shift_wires {wires dx dy} {
    lmap wire $wires {
        lassign $wire net x1 y1 y2
        list $net [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]
    }
}

# move everything painted inside bbox, return the moved bbox
proc primitives::shift_drawn {bbox dx dy} {
    rect {*}[grow $bbox 1.0]
    select area
    if {$dx > 0} {
        move e ${dx}um
    } elseif {$dx < 0} {
        move w [snap [expr {-$dx}]]um
    }
    if {$dy > 0} {
        move n ${dy}um
    } elseif {$dy < 0} {
        move s [snap [expr {-$dy}]]um
    }
    select clear
    lassign $bbox x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# one strip on the common source, dummies at both ends tied to it
proc primitives::source_row {o sequence gate drains} {
    dict with o {}
    set source [lindex $nets end-1]
    set gates [lrepeat $dummies {dummy top}]
    set contacts [lrepeat [expr {$dummies + 1}] $source]
    foreach branch $sequence {
        lappend gates [list $gate bottom] [list $gate bottom]
        lappend contacts [lindex $drains $branch] $source
    }
    lappend gates {*}[lrepeat $dummies {dummy top}]
    lappend contacts {*}[lrepeat $dummies $source]
    return [mos_row $info $finger $l $gates $contacts [list $source {*}$drains]]
}

# Ring, trunks and pins of a mirror drawn in its child cell, which is closed here.
# ties holds {side x y} of each strip of dummies that the ring takes.
proc primitives::mirror_close {o parent child name primitive drawn wires order ties hidden} {
    dict with o {}
    lassign [lrange $nets end-1 end] source body

    # ring, then trunks outside it
    set box [lmap value $drawn {snap $value}]
    set ring [guard_ring $box -type [dict get $info tap] -spacing $ring_spacing -pin 0]
    lassign [dict get $ring outer] rx1 ry1 rx2 ry2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    set x0 [snap [expr {[lindex [dict get $ring bbox] 2] + 0.5}]]
    set trunks [trunks $wires $order $x0]

    # dummy strips to the ring on metal1
    foreach tie $ties {
        lassign $tie side x y
        if {$side eq "left"} {
            paint_rect metal1 [expr {$ix1 - 0.1}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        } else {
            paint_rect metal1 $x [expr {$y - 0.15}] [expr {$ix2 + 0.1}] [expr {$y + 0.15}]
        }
    }

    # source tied to the ring, on metal2 below every strap
    if {$source eq $body} {
        lassign [dict get $trunks $source] x high
        set y [expr {($ry1 + $iy1) / 2.0}]
        set corner [expr {($ix2 + $rx2) / 2.0}]
        via via1 $corner $y
        paint_rect metal2 [expr {$corner - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        via via2 $x $y
        paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $high
    }

    set placed [place_child $parent $child $name $primitive $origin]
    lassign [dict get $placed offset] dx dy

    # pins in the parent, on the trunks and the ring's left side
    set pins {}
    dict for {net trunk} $trunks {
        if {$net in $hidden} continue
        lassign $trunk x y rect
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy] [list [expr {$x + $dx}] [expr {$y - 0.15 + $dy}]]]
    }
    if {$source ne $body} {
        dict set pins $body [pin_rect $body metal1 [shift_box [ring_side $ring left] $dx $dy]]
    }

    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins]
}

proc primitives::mirror_cascode {name args} {
    variable strip_gap
    variable bar_height
    set caller mirror_cascode
    set o [mirror_options $caller cascode $args]
    dict with o {}

    # nets of each branch
    set branches [llength $ratios]
    set reference [lindex $nets 0]
    set outputs [lrange $nets 1 $branches-1]
    lassign [lrange $nets end-1 end] source body
    set middles {}
    for {set k 0} {$k < $branches} {incr k} {
        lappend middles _mid$k
    }
    set drains [list $reference {*}$outputs]
    if {$bias eq "self"} {
        set bottom_gate [lindex $middles 0]
        set cascode_gate $reference
    } else {
        set bottom_gate $reference
        set cascode_gate [lindex $nets end-2]
    }
    set sequence [centroid_sequence $groups]

    # strips of the cascode row: the dummies, then one run of a branch each, then the dummies
    set strips {}
    if {$dummies} {
        lappend strips {dummy 0}
    }
    foreach branch $sequence {
        if {[llength $strips] && [lindex $strips end 0] eq $branch} {
            lset strips end 1 [expr {[lindex $strips end 1] + 1}]
        } else {
            lappend strips [list $branch 1]
        }
    }
    if {$dummies} {
        lappend strips {dummy 0}
    }
    set cascode_straps {}
    foreach middle $middles drain $drains {
        lappend cascode_straps $middle $drain
    }

    lassign [open_child $caller $name] parent child

    # Cascode row, drawn left to right with one strip per run, because two branches' cascode sources are
    # different nets. The dummies stand apart and go to the ring, since a run ends on its cascode source.
    set wires {}
    set ties {}
    set drawn ""
    set index 0
    foreach strip $strips {
        lassign $strip branch pairs
        if {$branch eq "dummy"} {
            set gates [lrepeat $dummies {dummy top}]
            set contacts [lrepeat [expr {$dummies + 1}] _dummy]
            set straps {}
        } else {
            set middle [lindex $middles $branch]
            set drain [lindex $drains $branch]
            set gates {}
            set contacts [list $middle]
            for {set i 0} {$i < $pairs} {incr i} {
                lappend gates [list $cascode_gate bottom] [list $cascode_gate bottom]
                lappend contacts $drain $middle
            }
            set straps $cascode_straps
        }

        # the generator always draws at the origin, so park the strips drawn so far on the left
        if {$drawn ne ""} {
            set reach [expr {[llength $gates] * ($l + 1.0) + 5.0}]
            set away [snap [expr {-[lindex $drawn 2] - $reach - 10.0}]]
            set drawn [shift_drawn $drawn $away 0]
            set wires [shift_wires $wires $away 0]
            set ties [shift_wires $ties $away 0]
        }
        set row [mos_row $info $finger $l $gates $contacts $straps]
        set box [dict get $row bbox]
        if {$drawn ne ""} {
            set back [snap [expr {[lindex $box 0] - $strip_gap - [lindex $drawn 2]}]]
            set drawn [shift_drawn $drawn $back 0]
            set wires [shift_wires $wires $back 0]
            set ties [shift_wires $ties $back 0]
        }
        lappend wires {*}[dict get $row wires]
        if {$branch eq "dummy"} {
            lassign $box x1 - x2 -
            set side [expr {$index == 0 ? "left" : "right"}]
            lappend ties [list $side [expr {$side eq "left" ? $x2 : $x1}] 0 0]
        }
        set drawn [union $drawn $box]
        incr index
    }

    # centre the cascode row over the bottom row and lift it
    set pitch [snap [expr {$finger + 2 * (0.14 + $bar_height) + 0.3}]]
    set dx [snap [expr {-([lindex $drawn 0] + [lindex $drawn 2]) / 2.0}]]
    set drawn [shift_drawn $drawn $dx $pitch]
    set wires [shift_wires $wires $dx $pitch]
    set ties [lmap tie [shift_wires $ties $dx $pitch] {lrange $tie 0 2}]

    # bottom row
    set row [source_row $o $sequence $bottom_gate $middles]
    lappend wires {*}[dict get $row wires]
    set drawn [union $drawn [dict get $row bbox]]

    set order [list $source {*}$middles {*}$drains]
    if {$bias eq "external"} {
        lappend order $cascode_gate
    }
    return [mirror_close $o $parent $child $name mirror_cascode $drawn $wires $order $ties $middles]
}

proc primitives::mirror_simple {name args} {
    set caller mirror_simple
    set o [mirror_options $caller simple $args]
    dict with o {}

    # one row on the common source, the reference diode connected at its trunk
    set branches [llength $ratios]
    set drains [lrange $nets 0 $branches-1]
    set source [lindex $nets end-1]
    lassign [open_child $caller $name] parent child
    set row [source_row $o [centroid_sequence $groups] [lindex $drains 0] $drains]
    return [mirror_close $o $parent $child $name mirror_simple [dict get $row bbox] [dict get $row wires] \
        [list $source {*}$drains] {} {}]
}
