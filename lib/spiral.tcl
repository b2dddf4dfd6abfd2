namespace eval primitives {
    # TopMetal2 width and space (TM2.a, TM2.b)
    variable spiral_width_min 2.0
    variable spiral_spacing_min 2.0

    # metal between the turns and the keep-out edge, and the leads' reach past that edge
    variable spiral_clearance_min 5.0
    variable spiral_reach 3.0
}

# Geometry in 5 nm grid steps around the origin, ports at the bottom. Each
# turn is an octagonal band that breaks on its bottom side, where a jog steps
# one pitch out to the next band.
proc primitives::spiral_shapes {turns width spacing inner clearance} {
    variable grid
    variable spiral_reach
    set step [expr {round($width / $grid)}]
    set gap [expr {round($spacing / $grid)}]
    set pitch [expr {$step + $gap}]
    set half [expr {$step / 2}]
    set root2 [expr {sqrt(2.0)}]

    # The diagonal sides are lines x +- y = c. Their width and space are
    # rounded up on the grid, so they never fall under the flat sides' values.
    set diagonal_width [expr {int(ceil($step * $root2 - 1e-9))}]
    set diagonal_gap [expr {int(ceil($gap * $root2 - 1e-9))}]
    set apothem [expr {round($inner / $grid) / 2}]
    set apothem_diagonal [expr {round($apothem * $root2)}]

    # jogs and leads sit symmetric about x = 0 on the bottom sides
    set jog0 [expr {($turns - 2) * $pitch / 2}]
    set start [expr {$turns * $pitch / 2}]
    set exit [expr {$jog0 - ($turns - 1) * $pitch}]

    set bands {}
    for {set k 0} {$k < $turns} {incr k} {
        set ri [expr {$apothem + $k * $pitch}]
        set ci [expr {$apothem_diagonal + $k * ($diagonal_width + $diagonal_gap)}]
        lappend bands [list $ri [expr {$ri + $step}] $ci [expr {$ci + $diagonal_width}]]
    }
    lassign [lindex $bands end] - outer
    set keepout [expr {$outer + round($clearance / $grid)}]
    set keepout_diagonal [expr {round($keepout * $root2)}]
    set bottom [expr {-$keepout - round($spiral_reach / $grid)}]

    set polygons {}
    set k 0
    foreach band $bands {
        lassign $band ri ro ci co

        # top side, left and right sides, four diagonals
        lappend polygons [list [expr {$ro - $co}] $ro [expr {$co - $ro}] $ro [expr {$co - $ri}] $ri [expr {$ri - $co}] $ri]
        foreach sx {1 -1} {
            lappend polygons [list [expr {$sx * $ri}] [expr {$ri - $co}] [expr {$sx * $ro}] [expr {$ro - $co}] \
                [expr {$sx * $ro}] [expr {$co - $ro}] [expr {$sx * $ri}] [expr {$co - $ri}]]
            foreach sy {1 -1} {
                lappend polygons [list [expr {$sx * ($ci - $ri)}] [expr {$sy * $ri}] [expr {$sx * ($co - $ri)}] [expr {$sy * $ri}] \
                    [expr {$sx * $ri}] [expr {$sy * ($co - $ri)}] [expr {$sx * $ri}] [expr {$sy * ($ci - $ri)}]]
            }
        }

    # bottom side in two parts around its gap
        set left_end [expr {($k == $turns - 1 ? $exit : $jog0 - $k * $pitch) + $half}]
        set right_start [expr {($k == 0 ? $start : $jog0 - ($k - 1) * $pitch) - $half}]
        lappend polygons [list [expr {$ri - $co}] -$ri [expr {$ro - $co}] -$ro $left_end -$ro $left_end -$ri]
        lappend polygons [list $right_start -$ri $right_start -$ro [expr {$co - $ro}] -$ro [expr {$co - $ri}] -$ri]
        incr k
    }

    # Each jog runs on TopMetal1 between two TopVia2 arrays, so that every turn
    # is a TopMetal2 polygon of its own: the kit's LVS deck counts those as nr_r.
    set underpass {}
    set vias {}
    for {set k 0} {$k < $turns - 1} {incr k} {
        set x [expr {$jog0 - $k * $pitch}]
        lassign [lindex $bands $k] ri ro
        lassign [lindex $bands [expr {$k + 1}]] next_ri next_ro
        lappend underpass [list [expr {$x - $half}] -$next_ro [expr {$x + $half}] -$ri]
        lappend vias [list [expr {$x - $half}] -$ro [expr {$x + $half}] -$ri]
        lappend vias [list [expr {$x - $half}] -$next_ro [expr {$x + $half}] -$next_ri]
    }

    # LA lead, and the underpass from the first band to LB
    lassign [lindex $bands end] ri
    set leads [list [list [expr {$exit - $half}] $bottom [expr {$exit + $half}] -$ri]]
    lassign [lindex $bands 0] ri ro
    lappend vias [list [expr {$start - $half}] -$ro [expr {$start + $half}] -$ri]
    lappend underpass [list [expr {$start - $half}] $bottom [expr {$start + $half}] -$ri]

    set corner [expr {$keepout_diagonal - $keepout}]
    set octagon [list -$corner -$keepout $corner -$keepout $keepout -$corner $keepout $corner \
        $corner $keepout -$corner $keepout -$keepout $corner -$keepout -$corner]

    set pin_y [expr {-$keepout - round($spiral_reach / $grid) * 2 / 3}]
    set ports [dict create LA [list [expr {$exit - $half}] $bottom [expr {$exit + $half}] -$keepout] \
        LB [list [expr {$start - $half}] $bottom [expr {$start + $half}] -$keepout]]
    return [dict create polygons $polygons leads $leads underpass $underpass vias $vias keepout $octagon ports $ports \
        pins [dict create LA [list $exit $pin_y metal7] LB [list $start $pin_y metal6]] apothems [list $apothem $outer $keepout]]
}

# least inner diameter in um whose first band holds the underpass and jogs on its bottom side
proc primitives::spiral_inner_min {turns width spacing} {
    variable grid
    set step [expr {round($width / $grid)}]
    set pitch [expr {$step + round($spacing / $grid)}]
    set need [expr {($turns * $pitch + $step) / 2}]
    set apothem [expr {int(floor($need / (sqrt(2.0) - 1)))}]
    while {round($apothem * sqrt(2.0)) - $apothem < $need} {
        incr apothem
    }
    return [format %.2f [expr {2 * $apothem * $grid}]]
}

proc primitives::spiral_options {caller arguments} {
    variable spiral_width_min
    variable spiral_spacing_min
    variable spiral_clearance_min
    set o [options $caller {turns 3 width 10 spacing 2.1 inner 180 clearance 30 nets {LA LB} origin {0 0}} $arguments]
    dict with o {}

    require_integer $caller turns $turns 1
    require_number $caller width $width $spiral_width_min
    require_number $caller spacing $spacing $spiral_spacing_min
    require_number $caller inner $inner
    require_number $caller clearance $clearance $spiral_clearance_min
    foreach name {width spacing inner clearance} {
        # jogs and leads are centred on their width, so halves stay on the grid
        if {![on_grid [expr {[set $name] / 2.0}]]} {
            error "$caller: $name = [set $name] must be a multiple of 0.01 um"
        }
    }
    set least [spiral_inner_min $turns $width $spacing]
    if {$inner < $least - 1e-9} {
        error "$caller: inner = $inner is too small for the underpass and jogs of $turns turns of $width um at $spacing um, the least is $least"
    }
    net_check $caller $nets {LA LB}
    require_origin $caller $origin
    return $o
}

proc primitives::spiral_polygon {layer points} {
    variable grid
    set words {}
    foreach value $points {
        lappend words [format %.3fum [expr {$value * $grid}]]
    }
    polygon $layer {*}$words
}

proc primitives::spiral_octagon {name args} {
    variable grid
    set caller spiral_octagon
    set o [spiral_options $caller $args]
    dict with o {}
    set shapes [spiral_shapes $turns $width $spacing $inner $clearance]
    lassign [open_child $caller $name] parent child

    # keep-out with its p-well block, then the turns
    spiral_polygon inductor [dict get $shapes keepout]
    spiral_polygon pblock [dict get $shapes keepout]
    foreach points [dict get $shapes polygons] {
        spiral_polygon metal7 $points
    }
    foreach box [dict get $shapes leads] {
        paint_rect metal7 {*}[lmap value $box {expr {$value * $grid}}]
    }

    # jogs and underpass on TopMetal1
    foreach box [dict get $shapes underpass] {
        paint_rect metal6 {*}[lmap value $box {expr {$value * $grid}}]
    }
    foreach box [dict get $shapes vias] {
        paint_rect via6 {*}[lmap value $box {expr {$value * $grid}}]
    }

    # the nets on LA and LB, for the extraction that replaces the spiral's metal
    property nets $nets
    set placed [place_child $parent $child $name spiral_octagon $origin]
    lassign [dict get $placed offset] dx dy

    # pins on the leads past the keep-out edge, where no turn runs over them
    set pins {}
    foreach port {LA LB} net $nets {
        lassign [dict get $shapes pins $port] x y layer
        set lead [lmap value [dict get $shapes ports $port] {expr {$value * $grid}}]
        dict set pins $net [pin_rect $net $layer [shift_box $lead $dx $dy] [list [expr {$x * $grid + $dx}] [expr {$y * $grid + $dy}]]]
    }
    lassign [dict get $shapes apothems] - outer keepout
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins \
        outer [format %.3f [expr {2 * $outer * $grid}]] keepout [format %.3f [expr {2 * $keepout * $grid}]]]
}
