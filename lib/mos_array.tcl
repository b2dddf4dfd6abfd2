proc primitives::mos_array_options {caller arguments} {
    set o [options $caller {device sg13_lv_nmos w 20 l 0.13 fingers 4 dummies 1 ring_spacing 0.5
                            nets {D G S B} origin {0 0}} $arguments]
    dict with o {}
    set info [require_mos $caller $o]
    require_grid $caller w $w

    # the gate may be the drain (a diode) and the source may be the body, every other net stands apart
    set apart [lrange $nets 0 0]
    if {[lindex $nets 1] ne [lindex $nets 0]} {
        lappend apart [lindex $nets 1]
    }
    lappend apart [lindex $nets 2]
    if {[lindex $nets 3] ne [lindex $nets 2]} {
        lappend apart [lindex $nets 3]
    }
    if {[llength $nets] != 4 || [llength [lsort -unique $apart]] != [llength $apart]} {
        error "$caller: nets must be four names {drain gate source body}, distinct except that the gate may be the drain and the source may be the body, got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
    }
    require_origin $caller $origin

    # the generator centres the strip on its origin, so half a finger must stay on the grid
    set finger [finger_width $caller $info $w $fingers]
    if {![on_grid [expr {$finger / 2.0}]]} {
        error "$caller: w = $w over $fingers fingers gives [format %.6g $finger] um, which must be a multiple of 0.01 um to keep the centred strip on the 0.005 um grid"
    }

    # a source and a drain strap on metal2 across every finger
    require_straps $caller $w $fingers $finger 2
    dict set o finger [snap $finger]
    dict set o info $info
    return $o
}

# One strip of fingers from the kit generator, every active gate contacted at
# both ends. contacts holds the net of each of the n+1 contact columns.
proc primitives::mos_array_row {info w l fingers dummies gate contacts straps} {
    variable strap_width
    variable strap_space
    variable bar_height

    set n [expr {$fingers + 2 * $dummies}]
    set strip [mos_strip $info $w $l $n]
    dict with strip {}

    # gate pads at both ends of every active finger, a dummy keeps its top one
    set tops {}
    set bottoms {}
    set index 0
    foreach centre $centres {
        set window [list [expr {$centre - $pitch / 2.0 + 0.01}] [expr {$dtop + 0.01}] \
                         [expr {$centre + $pitch / 2.0 - 0.01}] [expr {$dtop + 0.45}]]
        lappend tops [find metal1 $window]
        set window [list [expr {$centre - $pitch / 2.0 + 0.01}] [expr {$dbot - 0.45}] \
                         [expr {$centre + $pitch / 2.0 - 0.01}] [expr {$dbot - 0.01}]]
        lappend bottoms [find metal1 $window]
        if {$index < $dummies || $index >= $dummies + $fingers} {
            rect {*}[lindex $bottoms end]
            erase metal1
        }
        incr index
    }
    set top_bar [list [lindex $tops 0 1] [expr {[lindex $tops 0 1] + $bar_height}]]
    set bottom_bar [list [expr {[lindex $bottoms 0 3] - $bar_height}] [lindex $bottoms 0 3]]

    # top and bottom gate bars on metal1, each under its own metal2 strap
    set first $dummies
    set last [expr {$dummies + $fingers - 1}]
    set wires {}
    foreach bar [list $top_bar $bottom_bar] pads [list $tops $bottoms] {
        lassign $bar y1 y2
        set x1 [lindex $pads $first 0]
        set x2 [lindex $pads $last 2]
        lassign [bar_span $x1 $x2] x1 x2
        paint_rect {metal1 metal2} $x1 $y1 $x2 $y2
        for {set i $first} {$i <= $last} {incr i} {
            via via1 [lindex $centres $i] [expr {($y1 + $y2) / 2.0}]
        }
        lappend wires [list $gate $x1 $y1 $y2]
    }

    # dummies tied to the outer contact at each end
    if {$dummies} {
        lassign $top_bar y1 y2
        set x [lindex $columns 0]
        paint_rect metal1 [expr {$x - 0.13}] $y1 [lindex $tops $first-1 2] $y2
        paint_rect metal1 [expr {$x - 0.13}] $ctop [expr {$x + 0.13}] $y2
        set x [lindex $columns end]
        paint_rect metal1 [lindex $tops $last+1 0] $y1 [expr {$x + 0.13}] $y2
        paint_rect metal1 [expr {$x - 0.13}] $ctop [expr {$x + 0.13}] $y2
    }

    # source and drain straps on metal2
    set top $ctop
    foreach name $straps {
        set bottom [expr {$top - $strap_width}]
        foreach x $columns net $contacts {
            if {$net eq $name} {
                paint_rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
                via via1 $x [expr {($top + $bottom) / 2.0}]
            }
        }
        lappend wires [list $name [expr {[lindex $columns 0] - 0.13}] $bottom $top]
        set top [expr {$bottom - $strap_space}]
    }

    set drawn [find {metal1 poly} $search]
    set drawn [union $drawn [list $dx1 $dbot $dx2 $dtop]]
    return [dict create bbox $drawn wires $wires]
}

# Contact columns of the strip: the dummies and the first active column on the
# source, drain and source alternating, and the dummies at the far end on the
# net of the last active column, so that every dummy is shorted.
proc primitives::mos_array_contacts {fingers dummies drain source} {
    set contacts [lrepeat [expr {$dummies + 1}] $source]
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$k % 2 ? $drain : $source}]
    }
    lappend contacts {*}[lrepeat $dummies [lindex $contacts end]]
    return $contacts
}

proc primitives::mos_array {name args} {
    set caller mos_array
    set o [mos_array_options $caller $args]
    dict with o {}
    lassign $nets drain gate source body
    lassign [open_child $caller $name] parent child

    # strip, ring, then trunks outside it
    set contacts [mos_array_contacts $fingers $dummies $drain $source]
    set row [mos_array_row $info $finger $l $fingers $dummies $gate $contacts [list $source $drain]]
    set wires [dict get $row wires]
    set box [lmap value [dict get $row bbox] {snap $value}]
    set ring [guard_ring $box -type [dict get $info tap] -spacing $ring_spacing -pin 0]
    set x0 [snap [expr {[lindex [dict get $ring bbox] 2] + 0.5}]]
    # a diode's gate bars join the drain on its trunk
    set order [list $source $drain]
    if {$gate ne $drain} {
        lappend order $gate
    }
    set trunks [trunks $wires $order $x0]

    # source on the body: a via ties the source strap to the ring where it crosses it
    if {$source eq $body} {
        lassign [dict get $ring inner] - - inner_right -
        lassign [dict get $ring outer] - - outer_right -
        foreach wire $wires {
            lassign $wire net x1 y1 y2
            if {$net eq $source} {
                via via1 [expr {($inner_right + $outer_right) / 2.0}] [expr {($y1 + $y2) / 2.0}]
            }
        }
    }

    set placed [place_child $parent $child $name mos_array $origin]
    lassign [dict get $placed offset] dx dy

    # pins in the parent, on the trunks and the ring's left side
    set pins {}
    dict for {net trunk} $trunks {
        lassign $trunk x y rect
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy] [list [expr {$x + $dx}] [expr {$y - 0.15 + $dy}]]]
    }
    if {$source ne $body} {
        dict set pins $body [pin_rect $body metal1 [shift_box [ring_side $ring left] $dx $dy]]
    }

    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins]
}
