namespace eval primitives {
    # gate tracks on metal3 above and below the row
    variable track_width 0.3
    variable track_pitch 0.52
    variable track_gap 0.5
}

proc primitives::steering_options {caller arguments} {
    set o [options $caller {device sg13_lv_nmos w 4 l 0.13 fingers 2 groups {2 4} dummies 1 ring_spacing 0.5
                            nets {S L D GL1 GD1 GL2 GD2 B} origin {0 0}} $arguments]
    dict with o {}
    set info [require_mos $caller $o]

    # unit counts; a side's fingers share drains in pairs, and the one group
    # whose sides hold an odd count puts its lone fingers at the two row ends
    if {![llength $groups]} {
        error "$caller: groups must give the unit count of each group, got \"$groups\""
    }
    set odd {}
    foreach count $groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "$caller: groups must be whole unit counts of 1 or more, got \"$count\" in \"$groups\""
        }
        if {$count * $fingers % 2} {
            lappend odd $count
        }
    }
    if {[llength $odd] > 1} {
        error "$caller: groups \"$groups\" at $fingers fingers per unit gives sides of an odd finger count in [llength $odd] groups; only one group's lone load and dump fingers fit, at the two ends of the row"
    }

    # source, load, dump, two gates a group, body
    set count [expr {4 + 2 * [llength $groups]}]
    if {[llength $nets] != $count} {
        error "$caller: nets must be $count names {source load dump gate_load_1 gate_dump_1 ... body} for groups \"$groups\", got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
    }
    set source [lindex $nets 0]
    set body [lindex $nets end]
    set gates [lrange $nets 3 end-1]
    set apart [lrange $nets 0 end-1]
    if {[llength [lsort -unique $apart]] != [llength $apart]} {
        error "$caller: nets \"$nets\" repeats a name; source, load, dump and every gate must be distinct"
    }
    if {$body in [lrange $nets 1 2]} {
        error "$caller: nets \"$nets\" puts the body on the load or the dump; only the source and gates may be the body"
    }
    require_origin $caller $origin

    set finger [finger_width $caller $info $w $fingers]

    # straps of the source, the load and the dump across every finger
    require_straps $caller $w $fingers $finger 3
    dict set o finger [snap $finger]
    dict set o info $info
    return $o
}

# Order of finger pairs along the row, as branch numbers (2g the load side and
# 2g+1 the dump side of group g). A group with an odd number of pairs on each
# side puts its last load and dump pairs next to each other at the middle.
# The lone finger of a side with an odd finger count is left out here.
proc primitives::steering_sequence {groups fingers} {
    set counts {}
    set middle_load {}
    set middle_dump {}
    set group 0
    foreach units $groups {
        set pairs [expr {$units * $fingers / 2}]
        lappend counts [expr {$pairs - $pairs % 2}] [expr {$pairs - $pairs % 2}]
        if {$pairs % 2} {
            lappend middle_load [expr {2 * $group}]
            lappend middle_dump [expr {2 * $group + 1}]
        }
        incr group
    }
    set even [centroid_sequence $counts]
    set half [expr {[llength $even] / 2}]
    return [concat [lrange $even 0 $half-1] $middle_load [lreverse $middle_dump] [lrange $even $half end]]
}

proc primitives::steering_array {name args} {
    variable track_width
    variable track_pitch
    variable track_gap
    set caller steering_array
    set o [steering_options $caller $args]
    dict with o {}

    set source [lindex $nets 0]
    set sides [lrange $nets 1 2]
    set gates [lrange $nets 3 end-1]
    set body [lindex $nets end]
    set sequence [steering_sequence $groups $fingers]

    # Slots along the row, each {branch fingers}: a lone load finger at the
    # left end and a lone dump finger at the right end for the group of odd
    # sides, the finger pairs between them. A lone finger's drain is the outer
    # contact, so the dummies beyond it are shorted on that drain.
    set lone -1
    set group 0
    foreach units $groups {
        if {$units * $fingers % 2} {
            set lone $group
        }
        incr group
    }
    set slots [lmap branch $sequence {list $branch 2}]
    if {$lone >= 0} {
        set slots [list [list [expr {2 * $lone}] 1] {*}$slots [list [expr {2 * $lone + 1}] 1]]
        set contacts [lrepeat [expr {$dummies + 1}] [lindex $sides 0]]
    } else {
        set contacts [lrepeat [expr {$dummies + 1}] $source]
    }

    # load gates are contacted above the row, dump gates below
    set gate_list [lrepeat $dummies {dummy top}]
    set slot 0
    foreach entry $slots {
        lassign $entry branch count
        set side [expr {$branch % 2 ? "bottom" : "top"}]
        lappend gate_list {*}[lrepeat $count [list _slot$slot $side]]
        set drain [lindex $sides [expr {$branch % 2}]]
        if {$count == 2} {
            lappend contacts $drain $source
        } elseif {$slot == 0} {
            lappend contacts $source
        } else {
            lappend contacts $drain
        }
        incr slot
    }
    lappend gate_list {*}[lrepeat $dummies {dummy top}]
    lappend contacts {*}[lrepeat $dummies [lindex $contacts end]]

    lassign [open_child $caller $name] parent child
    set row [mos_row $info $finger $l $gate_list $contacts [list $source {*}$sides]]
    set columns [dict get [strip_columns $info $finger $l [llength $gate_list]] columns]
    set drawn [dict get $row bbox]
    lassign $drawn rx1 ry1 rx2 ry2

    set wires {}
    set bars {}
    foreach wire [dict get $row wires] {
        if {[string match _slot* [lindex $wire 0]]} {
            dict set bars [lindex $wire 0] [lrange $wire 2 3]
        } else {
            lappend wires $wire
        }
    }

    # one metal3 track for each gate, the first of each side next to the row
    set tracks {}
    set end [expr {$rx2 + $track_gap}]
    set index 0
    foreach gate $gates {
        set level [expr {$index / 2}]
        if {$index % 2} {
            set y2 [expr {$ry1 - $track_gap - $level * $track_pitch}]
            set y1 [expr {$y2 - $track_width}]
        } else {
            set y1 [expr {$ry2 + $track_gap + $level * $track_pitch}]
            set y2 [expr {$y1 + $track_width}]
        }
        dict set tracks $gate [list $y1 $y2 $end]
        incr index
    }

    # each slot's gate bar up or down to its track, from the drain column
    # between a pair's fingers or from the middle of a lone finger
    set slot 0
    set finger_index $dummies
    foreach entry $slots {
        lassign $entry branch count
        set group [expr {$branch / 2}]
        set gate [lindex $gates [expr {2 * $group + $branch % 2}]]
        lassign [dict get $tracks $gate] y1 y2 start
        lassign [dict get $bars _slot$slot] by1 by2
        if {$count == 2} {
            set x [lindex $columns [expr {$finger_index + 1}]]
        } else {
            set x [expr {([lindex $columns $finger_index] + [lindex $columns $finger_index+1]) / 2.0}]
        }
        if {$branch % 2} {
            paint_rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $by2
        } else {
            paint_rect metal2 [expr {$x - 0.13}] $by1 [expr {$x + 0.13}] $y2
        }
        via via2 $x [expr {($y1 + $y2) / 2.0}]
        dict set tracks $gate [list $y1 $y2 [expr {min($start, $x - 0.15)}]]
        incr finger_index $count
        incr slot
    }

    # tracks, with a via down to metal2 at their right end
    set ties {}
    foreach gate $gates {
        lassign [dict get $tracks $gate] y1 y2 start
        paint_rect metal3 $start $y1 $end $y2
        via via2 [expr {$end - 0.15}] [expr {($y1 + $y2) / 2.0}]
        paint_rect metal2 [expr {$end - 0.3}] $y1 $end $y2
        set drawn [union $drawn [list $start $y1 $end $y2]]
        if {$gate eq $body} {
            lappend ties [list $y1 $y2]
        } else {
            lappend wires [list $gate [expr {$end - 0.3}] $y1 $y2]
        }
    }

    # a gate on the body runs on metal2 to the ring's right side
    set drawn [lmap value $drawn {snap $value}]
    set ring_x [expr {[lindex $drawn 2] + $ring_spacing + 0.18}]
    foreach tie $ties {
        lassign $tie y1 y2
        paint_rect metal2 [expr {$end - 0.3}] $y1 [expr {$ring_x + 0.15}] $y2
        via via1 $ring_x [expr {($y1 + $y2) / 2.0}]
    }

    set order [list $source {*}$sides {*}[lsearch -all -inline -not -exact $gates $body]]
    set close [dict replace $o nets [list {*}[lrange $nets 1 end-1] $source $body]]
    return [mirror_close $close $parent $child $name steering_array $drawn $wires $order {} {}]
}
