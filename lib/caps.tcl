namespace eval primitives {
    # metal5 added left of every plate to carry its via4 clear of the MiM (MIM.i 0.81 um)
    variable cap_strip 0.5
    variable cap_via_clear 0.85
    variable cap_surround 0.6
    variable cap_track_width 0.3
    variable cap_track_pitch 0.6
    variable cap_tie_width 1.64
    variable cap_topvia 1.9
}

proc primitives::cap_options {caller arguments} {
    variable cap_strip
    set o [options $caller {w 6 l 6 ratios {1 2 4} nets {T B0 B1 B2} dummy_net VSS spacing 1.1
                            origin {0 0}} $arguments]
    dict with o {}

    # kit limits
    set kit [sg13g2::cap_cmim_defaults]
    require_kit_size $caller $kit w $w
    require_kit_size $caller $kit l $l

    if {![llength $ratios]} {
        error "$caller: ratios is empty; give the unit count of each group, for example {1 2 4}"
    }
    require_ratios $caller $ratios
    set odd 0
    foreach count $ratios {
        incr odd [expr {$count % 2}]
    }
    if {$odd > 1} {
        error "$caller: ratios \"$ratios\" has $odd odd counts, and a common-centroid grid centres one at most"
    }

    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $dummy_net]} {
        error "$caller: dummy_net must be a plain name, got \"$dummy_net\""
    }
    set count [expr {[llength $ratios] + 1}]
    if {[llength $nets] != $count || [llength [lsort -unique $nets]] != $count} {
        error "$caller: nets must be $count distinct names {top bottom...}, the common top plate and one bottom plate for each group of \"$ratios\", got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
        if {$net eq $dummy_net} {
            error "$caller: nets holds the dummy net $dummy_net"
        }
    }

    # the strip and the metal5 space of wide plates (M5.f) share the gap
    require_number $caller spacing $spacing [expr {$cap_strip + 0.6}]
    require_grid $caller spacing $spacing
    require_origin $caller $origin

    set grid [cap_grid $ratios]
    set capacity [cap_tracks $l]
    dict for {row groups} [cap_row_groups $grid] {
        if {[llength $groups] > $capacity} {
            error "$caller: ratios \"$ratios\" puts [llength $groups] groups in one row, and a unit of l = $l um holds $capacity bottom-plate tracks"
        }
    }
    dict set o grid $grid
    return $o
}

# bottom-plate tracks that fit under one row of units of length l
proc primitives::cap_tracks {l} {
    variable cap_surround
    variable cap_track_width
    variable cap_track_pitch
    set span [expr {$l + 2 * $cap_surround - $cap_track_width}]
    return [expr {int(floor($span / $cap_track_pitch + 1e-9)) + 1}]
}

# Common-centroid grid for the unit counts. Every group takes cells in pairs
# mirrored through the centre, the one odd group also takes the centre, and
# cells left over become dummies on the edge of the grid, next to the ring.
# Returns cols, rows and cells, a dict of "col,row" to group index or -1.
proc primitives::cap_grid {ratios} {
    set total [tcl::mathop::+ {*}$ratios]
    set odd [lsearch -all [lmap count $ratios {expr {$count % 2}}] 1]
    set best {}
    for {set cols 1} {$cols <= $total} {incr cols} {
        for {set rows 1} {$rows <= $total} {incr rows} {
            set cells [expr {$cols * $rows}]
            set spare [expr {$cells - $total}]
            if {$spare < 0 || $spare > $total} continue
            set centre [expr {$cols % 2 == 1 && $rows % 2 == 1}]
            set line [expr {$cols == 1 || $rows == 1}]
            if {[llength $odd] && !$centre} continue
            # a spare centre must sit on the edge of the grid
            if {![llength $odd] && $centre && !$line} continue
            set edge [expr {$line ? $cells : 2 * ($cols + $rows) - 4}]
            if {$centre && $line} {
                incr edge -1
            }
            if {$spare / 2 > $edge / 2} continue
            set cost [list [expr {($cols + 2) * ($rows + 2)}] [expr {abs($cols - $rows)}] [expr {-$cols}]]
            if {$best eq "" || [cap_less $cost [lindex $best 0]]} {
                set best [list $cost $cols $rows]
            }
        }
    }
    lassign $best - cols rows

    # mirrored pairs in doubled coordinates about the centre, one member each
    set pairs {}
    for {set i 0} {$i < $cols} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {2 * $i - $cols + 1}]
            set y [expr {2 * $j - $rows + 1}]
            if {$y < 0 || ($y == 0 && $x <= 0)} continue
            set edge [expr {$i == 0 || $j == 0 || $i == $cols - 1 || $j == $rows - 1}]
            set angle [expr {atan2($y, $x)}]
            lappend pairs [list [expr {$x * $x + $y * $y}] $angle $i $j $edge]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -real -index 1 $pairs]]

    set cells {}
    set centre_col [expr {($cols - 1) / 2}]
    set centre_row [expr {($rows - 1) / 2}]
    if {[llength $odd]} {
        dict set cells $centre_col,$centre_row [lindex $odd 0]
    } elseif {$cols % 2 == 1 && $rows % 2 == 1} {
        dict set cells $centre_col,$centre_row -1
    }

    # spare pairs go to the farthest edge cells
    set spare [expr {($cols * $rows - $total) / 2}]
    set kept {}
    foreach pair [lreverse $pairs] {
        lassign $pair - - i j edge
        if {$spare > 0 && $edge} {
            cap_place cells $cols $rows $i $j -1
            incr spare -1
        } else {
            set kept [linsert $kept 0 $pair]
        }
    }

    # the other pairs, nearest first, to the group furthest behind its share
    set shares [lmap count $ratios {expr {$count / 2}}]
    set length [llength $kept]
    set used [lrepeat [llength $ratios] 0]
    set slot 0
    foreach pair $kept {
        incr slot
        lassign $pair - - i j
        set chosen -1
        set lead 0
        for {set group 0} {$group < [llength $ratios]} {incr group} {
            set share [lindex $shares $group]
            if {[lindex $used $group] >= $share} continue
            set ahead [expr {double($share) * $slot / $length - [lindex $used $group]}]
            if {$chosen < 0 || $ahead > $lead + 1e-9} {
                set chosen $group
                set lead $ahead
            }
        }
        lset used $chosen [expr {[lindex $used $chosen] + 1}]
        cap_place cells $cols $rows $i $j $chosen
    }
    return [dict create cols $cols rows $rows cells $cells]
}

proc primitives::cap_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

proc primitives::cap_place {name cols rows i j group} {
    upvar 1 $name cells
    dict set cells $i,$j $group
    dict set cells [expr {$cols - 1 - $i}],[expr {$rows - 1 - $j}] $group
}

# groups found in each row of the grid, in group order
proc primitives::cap_row_groups {grid} {
    set found {}
    for {set j 0} {$j < [dict get $grid rows]} {incr j} {
        set groups {}
        for {set i 0} {$i < [dict get $grid cols]} {incr i} {
            set group [dict get $grid cells $i,$j]
            if {$group >= 0} {
                lappend groups $group
            }
        }
        dict set found $j [lsort -integer -unique $groups]
    }
    return $found
}

# grid as text, top row first: A for the first group, a dot for a dummy
proc primitives::cap_picture {grid} {
    set cols [dict get $grid cols]
    set rows [dict get $grid rows]
    set lines [list [string repeat . [expr {$cols + 2}]]]
    for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
        set line .
        for {set i 0} {$i < $cols} {incr i} {
            set group [dict get $grid cells $i,$j]
            append line [expr {$group < 0 ? "." : [format %c [expr {65 + $group}]]}]
        }
        lappend lines ${line}.
    }
    lappend lines [string repeat . [expr {$cols + 2}]]
    return [join $lines \n]
}

# Draw cap_cmim units of w x l um on a common-centroid grid for the unit
# counts in ratios, inside a complete ring of dummy units of the same size and
# pitch. The top plates of all active units form one net, the first of nets,
# and each group has its own bottom plate net. Every dummy has both plates on
# dummy_net.
proc primitives::cap_array {name args} {
    variable cap_strip
    variable cap_via_clear
    variable cap_surround
    variable cap_track_width
    variable cap_track_pitch
    variable cap_tie_width
    variable cap_topvia
    set caller cap_array
    set o [cap_options $caller $args]
    dict with o {}

    set cols [dict get $grid cols]
    set rows [dict get $grid rows]
    set cells [dict get $grid cells]
    set nx [expr {$cols + 2}]
    set ny [expr {$rows + 2}]
    set top_net [lindex $nets 0]
    set bottom_nets [lrange $nets 1 end]
    lassign [open_child $caller $name] parent child

    # one generator call draws every unit, centred on the origin
    set parameters [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l nx $nx ny $ny doports 0 \
        bconnect 0 tconnect 0 cap_spacing $spacing]]
    sg13g2::cap_cmim_draw $parameters
    property FIXED_BBOX {}
    set reach [expr {($nx + $ny) * ($w + $l + 2 * $cap_surround + $spacing + 2.0)}]
    set drawn [find {mimcap mimcc} [list -$reach -$reach $reach $reach]]
    if {$drawn eq ""} {
        error "$caller: the kit generator drew no MiM cap"
    }

    # the generator widens the pitch of narrow units by their topmetal1 pad, so take it from the drawing
    lassign $drawn x1 y1 x2 y2
    set px [snap [expr {($x2 - $x1 - $w) / ($nx - 1)}]]
    set py [snap [expr {($y2 - $y1 - $l) / ($ny - 1)}]]
    if {$px < $w + 2 * $cap_surround + $spacing - 1e-6 || $py < $l + 2 * $cap_surround + $spacing - 1e-6
        || abs($x1 + $x2) > 0.003 || abs($y1 + $y2) > 0.003} {
        error "$caller: the kit generator drew its units over $drawn, not on a centred grid"
    }

    # unit centres, the ring outermost
    for {set i 0} {$i < $nx} {incr i} {
        lappend xs [snap [expr {($i - ($nx - 1) / 2.0) * $px}]]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend ys [snap [expr {($j - ($ny - 1) / 2.0) * $py}]]
    }
    set hw [expr {$w / 2.0}]
    set hl [expr {$l / 2.0}]
    set plate_y [expr {$hl + $cap_surround}]

    # group of every cell, -1 for a dummy
    set roles {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
                dict set roles $i,$j -1
            } else {
                dict set roles $i,$j [dict get $cells [expr {$i - 1}],[expr {$j - 1}]]
            }
        }
    }

    # via strip on the left of every plate, dummies included
    foreach x $xs {
        foreach y $ys {
            set left [expr {$x - $hw - $cap_surround}]
            paint_rect metal5 [expr {$left - $cap_strip}] [expr {$y - $plate_y}] $left [expr {$y + $plate_y}]
        }
    }

    # dummy ring joined on topmetal1 and metal5
    set half [expr {$cap_tie_width / 2.0}]
    set loop {}
    for {set i 0} {$i < $nx - 1} {incr i} {lappend loop [list $i 0]}
    for {set j 0} {$j < $ny - 1} {incr j} {lappend loop [list [expr {$nx - 1}] $j]}
    for {set i [expr {$nx - 1}]} {$i > 0} {incr i -1} {lappend loop [list $i [expr {$ny - 1}]]}
    for {set j [expr {$ny - 1}]} {$j > 0} {incr j -1} {lappend loop [list 0 $j]}
    set links {}
    foreach here $loop there [concat [lrange $loop 1 end] [lrange $loop 0 0]] {
        lappend links [list {*}$here {*}$there]
    }

    # spare cells inside join the ring next to them
    dict for {key role} $roles {
        if {$role >= 0} continue
        lassign [split $key ,] i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} continue
        if {$j == $ny - 2} {
            lappend links [list $i $j $i [expr {$j + 1}]]
        } elseif {$j == 1} {
            lappend links [list $i $j $i 0]
        } elseif {$i == 1} {
            lappend links [list $i $j 0 $j]
        } else {
            lappend links [list $i $j [expr {$i + 1}] $j]
        }
    }
    foreach link $links {
        lassign $link i1 j1 i2 j2
        if {$i1 > $i2 || $j1 > $j2} {
            lassign [list $i2 $j2 $i1 $j1] i1 j1 i2 j2
        }
        set x1 [lindex $xs $i1]
        set y1 [lindex $ys $j1]
        set x2 [lindex $xs $i2]
        set y2 [lindex $ys $j2]
        if {$j1 == $j2} {
            paint_rect metal6 [expr {$x1 + $hw - 0.2}] [expr {$y1 - $half}] [expr {$x2 - $hw + 0.2}] [expr {$y1 + $half}]
            paint_rect metal5 [expr {$x1 + $hw + $cap_surround}] [expr {$y1 - 1.0}] \
                [expr {$x2 - $hw - $cap_surround - $cap_strip}] [expr {$y1 + 1.0}]
        } else {
            paint_rect metal6 [expr {$x1 - $half}] [expr {$y1 + $hl - 0.2}] [expr {$x1 + $half}] [expr {$y2 - $hl + 0.2}]
            paint_rect metal5 [expr {$x1 - 1.0}] [expr {$y1 + $plate_y}] [expr {$x1 + 1.0}] [expr {$y2 - $plate_y}]
        }
    }

    # tie of both ring plates, left of the corner dummy
    set x0 [expr {[lindex $xs 0] - $hw - $cap_surround - $cap_strip}]
    set y0 [lindex $ys 0]
    paint_rect metal5 [expr {$x0 - 1.4}] [expr {$y0 - 0.5}] $x0 [expr {$y0 + 0.5}]
    paint_rect via5 [expr {$x0 - 1.31}] [expr {$y0 - 0.31}] [expr {$x0 - 0.69}] [expr {$y0 + 0.31}]
    set tie_rect [list [expr {$x0 - 1.63}] [expr {$y0 - $half}] [expr {[lindex $xs 0] - $hw + 0.2}] [expr {$y0 + $half}]]
    paint_rect metal6 {*}$tie_rect
    set tie [list [snap [expr {$x0 - 1.0}]] $y0]

    # The common top plate runs on topmetal2 strips that cover every active unit
    # alike, so each unit gets the same wiring capacitance to its bottom plate.
    set strip_width [expr {min($px - 2.0, 28.0)}]
    set active_bottom [expr {[lindex $ys 1] - $py / 2.0}]
    set active_top [expr {[lindex $ys end-1] + $py / 2.0}]
    dict for {key role} $roles {
        if {$role < 0} continue
        lassign [split $key ,] i j
        set x [lindex $xs $i]
        set y [lindex $ys $j]
        set v [expr {$cap_topvia / 2.0}]
        paint_rect metal6 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
        paint_rect via6 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    for {set i 1} {$i < $nx - 1} {incr i} {
        set x [lindex $xs $i]
        paint_rect metal7 [expr {$x - $strip_width / 2.0}] $active_bottom [expr {$x + $strip_width / 2.0}] $active_top
    }
    set spine_left [expr {[lindex $xs 1] - $strip_width / 2.0}]
    set spine_right [expr {[lindex $xs end-1] + $strip_width / 2.0}]
    set spine [list $spine_left $active_top $spine_right [expr {$active_top + 2.0}]]
    paint_rect metal7 {*}$spine

    # bottom plates to one metal4 track per group and row
    set ring_right [expr {[lindex $xs end] + $hw + $cap_surround}]
    set trunk_x {}
    set group 0
    foreach net $bottom_nets {
        dict set trunk_x $group [snap [expr {$ring_right + 0.5 + $cap_track_width / 2.0 + $group * $cap_track_pitch}]]
        incr group
    }
    set track_ys {}
    set row_groups [cap_row_groups $grid]
    for {set j 1} {$j < $ny - 1} {incr j} {
        set groups [dict get $row_groups [expr {$j - 1}]]
        set count [llength $groups]
        set index 0
        foreach group $groups {
            set y [snap [expr {[lindex $ys $j] + ($index - ($count - 1) / 2.0) * $cap_track_pitch}]]
            set first ""
            for {set i 1} {$i < $nx - 1} {incr i} {
                if {[dict get $roles $i,$j] != $group} continue
                set x [expr {[lindex $xs $i] - $hw - $cap_via_clear - 0.1}]
                paint_rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                if {$first eq ""} {
                    set first $x
                }
            }
            set end [dict get $trunk_x $group]
            set h [expr {$cap_track_width / 2.0}]
            paint_rect metal4 [expr {$first - 0.15}] [expr {$y - $h}] [expr {$end + $h}] [expr {$y + $h}]
            via via3 $end $y
            dict lappend track_ys $group $y
            incr index
        }
    }

    # Metal3 trunk for each bottom net right of the ring. The metal4 tracks of
    # later groups cross the trunks of earlier ones, so every trunk runs on
    # below the lowest track to a landing clear of metal4, where it is pinned.
    set h [expr {$cap_track_width / 2.0}]
    set lowest [tcl::mathfunc::min {*}[concat {*}[dict values $track_ys]]]
    set landing_top [expr {$lowest - $h - 0.3}]
    set landing_bottom [expr {$landing_top - 1.0}]
    set bottom_pins {}
    set group 0
    foreach net $bottom_nets {
        set x [dict get $trunk_x $group]
        set high [tcl::mathfunc::max {*}[dict get $track_ys $group]]
        paint_rect metal3 [expr {$x - $h}] $landing_bottom [expr {$x + $h}] [expr {$high + $h}]
        dict set bottom_pins $net [list [expr {$x - $h}] $landing_bottom [expr {$x + $h}] $landing_top]
        incr group
    }

    set placed [place_child $parent $child $name cap_array $origin]
    lassign [dict get $placed offset] dx dy

    # pins in the parent
    set pins {}
    dict set pins $top_net [pin_rect $top_net metal7 [shift_box $spine $dx $dy]]
    dict for {net rect} $bottom_pins {
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy]]
    }
    lassign $tie x y
    dict set pins $dummy_net [pin_rect $dummy_net metal6 [shift_box $tie_rect $dx $dy] [list [expr {$x + $dx}] [expr {$y + $dy}]]]

    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins grid [cap_picture $grid] \
        units [list $cols $rows] pitch [list $px $py]]
}
