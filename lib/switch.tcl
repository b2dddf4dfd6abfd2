namespace eval primitives {
    # gap between the n-well of the pmos ring and the p+ ring of the nmos
    variable well_gap 0.6

    # largest plate of one MiM device (MIM.g)
    variable mim_area_max 5625
}

proc primitives::switch_options {caller arguments} {
    variable strap_width
    variable strap_space
    set o [options $caller {form inverter wn 1 wp 2 l 0.13 ring_spacing 0.5 nets {A Y HI LO VDD VSS}
                            origin {0 0}} $arguments]
    dict with o {}
    if {$form ni {inverter buffer}} {
        error "$caller: form must be inverter or buffer, got \"$form\""
    }

    # sizes
    set nmos [device_info $caller sg13_lv_nmos]
    set pmos [device_info $caller sg13_lv_pmos]
    foreach name {wn wp} info [list $nmos $pmos] {
        set value [set $name]
        require_number $caller $name $value [dict get $info wmin]
        require_grid $caller $name $value
        # the generator centres the finger on the origin
        if {![on_grid [expr {$value / 2.0}]]} {
            error "$caller: $name = $value must be a multiple of 0.01 um"
        }
    }
    require_number $caller l $l [dict get $nmos lmin]
    require_grid $caller l $l
    require_number $caller ring_spacing $ring_spacing 0.3
    require_grid $caller ring_spacing $ring_spacing
    set needed [expr {2 * $strap_width + $strap_space + 0.14}]
    foreach name {wn wp} {
        if {[set $name] < $needed - 1e-9} {
            error "$caller: $name = [set $name] is too narrow for the two metal2 straps across the finger ($needed um)"
        }
    }

    # the high side may be the well and the low side the body, every other net stands apart
    if {[llength $nets] != 6} {
        error "$caller: nets must be six names {in out high low well body}, got \"$nets\""
    }
    lassign $nets in out high low well body
    set apart [list $in $out $high $low]
    if {$well ne $high} {
        lappend apart $well
    }
    if {$body ne $low} {
        lappend apart $body
    }
    if {[llength [lsort -unique $apart]] != [llength $apart]} {
        error "$caller: nets must be six distinct names {in out high low well body}, except that high may be the well and low the body, got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
    }
    require_origin $caller $origin

    dict set o nmos $nmos
    dict set o pmos $pmos
    return $o
}

# One strip at the origin with a finger for each gate and the given contact
# nets. Every contact goes out on a metal2 strap, to the left if its net is in
# left and to the right otherwise. Returns the strip's box and its wires to
# each side, each {net x1 x2 y1 y2}.
proc primitives::inverter_row {info w l gates contacts left} {
    variable strap_width
    variable strap_space
    set row [mos_row $info $w $l $gates $contacts {}]
    set strip [strip_columns $info $w $l [llength $gates]]
    set columns [dict get $strip columns]
    set top [expr {[dict get $strip top] - 0.07}]

    # gate bars, each grown along its way out to the metal1 minimum area
    set wires {left {} right {}}
    foreach wire [dict get $row wires] {
        lassign $wire net x1 y1 y2
        set side [expr {$net in $left ? "left" : "right"}]
        if {$side eq "left"} {
            paint_rect metal1 [expr {$x1 - 0.2}] $y1 [expr {$x1 + 0.2}] $y2
        } else {
            paint_rect metal1 $x1 $y1 [expr {$x1 + 0.46}] $y2
        }
        dict lappend wires $side [list $net $x1 [expr {$x1 + 0.2}] $y1 $y2]
    }

    # Straps at two levels. Only a strap that crosses another column, one
    # leaving right before the last column or left after the first, takes
    # the upper level.
    set upper [list [expr {$top - $strap_width}] $top]
    set lower [list [expr {$top - 2 * $strap_width - $strap_space}] [expr {$top - $strap_width - $strap_space}]]
    set last [expr {[llength $columns] - 1}]
    set index 0
    foreach x $columns net $contacts {
        set side [expr {$net in $left ? "left" : "right"}]
        set crossing [expr {$side eq "left" ? $index > 0 : $index < $last}]
        lassign [expr {$crossing ? $upper : $lower}] y1 y2
        paint_rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        via via1 $x [expr {($y1 + $y2) / 2.0}]
        dict lappend wires $side [list $net [expr {$x - 0.13}] [expr {$x + 0.13}] $y1 $y2]
        incr index
    }
    return [dict merge $wires [dict create bbox [dict get $row bbox]]]
}

proc primitives::cmos_switch {name args} {
    variable well_gap
    set caller cmos_switch
    set o [switch_options $caller $args]
    dict with o {}
    lassign $nets in out high low well body

    # fingers and contacts of each row, the buffer's middle node leaving left
    if {$form eq "inverter"} {
        set gates [list [list $in top]]
        set pcontacts [list $high $out]
        set ncontacts [list $low $out]
        set left {}
    } else {
        set middle _mid
        set gates [list [list $in top] [list $middle bottom]]
        set pcontacts [list $middle $high $out]
        set ncontacts [list $middle $low $out]
        set left [list $middle]
    }
    lassign [open_child $caller $name] parent child

    # pmos row in its n-well ring, parked above while the nmos row is drawn
    set prow [inverter_row $pmos $wp $l $gates $pcontacts $left]
    set nring [guard_ring [lmap value [dict get $prow bbox] {snap $value}] -type n -spacing $ring_spacing -net $well -pin 0]
    set park 200.0
    shift_drawn [dict get $nring bbox] 0 $park

    # nmos row in its p+ ring
    set nrow [inverter_row $nmos $wn $l $gates $ncontacts $left]
    set pring [guard_ring [lmap value [dict get $nrow bbox] {snap $value}] -type p -spacing $ring_spacing -net $body -pin 0]

    # pmos back down over the nmos, its well clear of the p+ ring
    set rise [snap [expr {[lindex [dict get $pring bbox] 3] + $well_gap - [lindex [dict get $nring bbox] 1]}]]
    shift_drawn [shift_box [dict get $nring bbox] 0 $park] 0 [snap [expr {$rise - $park}]]
    foreach key {bbox outer inner} {
        dict set nring $key [shift_box [dict get $nring $key] 0 $rise]
    }
    foreach side {left right} {
        dict set prow $side [lmap wire [dict get $prow $side] {
            lassign $wire net x1 x2 y1 y2
            list $net $x1 $x2 [expr {$y1 + $rise}] [expr {$y2 + $rise}]
        }]
    }

    # trunks right of both rings, the middle node's left of them
    set rings [union [dict get $nring bbox] [dict get $pring bbox]]
    set wires [lmap wire [concat [dict get $prow right] [dict get $nrow right]] {
        lassign $wire net x1 - y1 y2
        list $net $x1 $y1 $y2
    }]
    set trunks [trunks $wires [list $high $low $out $in] [snap [expr {[lindex $rings 2] + 0.5}]]]
    if {[llength $left]} {
        set x [expr {[lindex $rings 0] - 0.65}]
        set low_end ""
        set high_end ""
        foreach wire [concat [dict get $prow left] [dict get $nrow left]] {
            lassign $wire - - x2 y1 y2
            paint_rect metal2 [expr {$x - 0.15}] $y1 $x2 $y2
            via via2 $x [expr {($y1 + $y2) / 2.0}]
            set low_end [expr {$low_end eq "" ? $y1 : min($low_end, $y1)}]
            set high_end [expr {$high_end eq "" ? $y2 : max($high_end, $y2)}]
        }
        paint_rect metal3 [expr {$x - 0.15}] $low_end [expr {$x + 0.15}] $high_end
    }

    # a source on its body: a via where each of its straps crosses the ring
    foreach ring [list $nring $pring] row [list $prow $nrow] source [list $high $low] tie [list $well $body] {
        if {$source ne $tie} continue
        lassign [ring_side $ring right] x1 - x2 -
        foreach wire [dict get $row right] {
            lassign $wire net - - y1 y2
            if {$net eq $source} {
                via via1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
            }
        }
    }

    set placed [place_child $parent $child $name cmos_switch $origin]
    lassign [dict get $placed offset] dx dy

    # pins on the trunks, the well on its ring's top side and the body on the lower side of its own
    set pins {}
    dict for {net trunk} $trunks {
        lassign $trunk x y rect
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy] [list [expr {$x + $dx}] [expr {$y - 0.15 + $dy}]]]
    }
    if {$well ne $high} {
        dict set pins $well [pin_rect $well metal1 [shift_box [ring_side $nring top] $dx $dy]]
    }
    if {$body ne $low} {
        dict set pins $body [pin_rect $body metal1 [shift_box [ring_side $pring bottom] $dx $dy]]
    }
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins]
}

# One cap_cmim from a line to its far net, the bottom plate on the far net.
# The kit's generator stops at 30 um, the rules at the area of MIM.g.
proc primitives::mim_bypass {name args} {
    variable mim_area_max
    set caller mim_bypass
    set o [options $caller {w 26 l 26 nets {LINE VSS} origin {0 0}} $args]
    dict with o {}
    set kit [sg13g2::cap_cmim_defaults]
    foreach parameter {w l} {
        set value [set $parameter]
        require_number $caller $parameter $value [dict get $kit ${parameter}min]
        require_grid $caller $parameter $value
        if {![on_grid [expr {$value / 2.0}]]} {
            error "$caller: $parameter = $value must be a multiple of 0.01 um"
        }
    }
    if {$w * $l > $mim_area_max + 1e-6} {
        error "$caller: w = $w by l = $l gives [format %.6g [expr {$w * $l}]] um2, over the $mim_area_max um2 of one MiM device (MIM.g)"
    }
    net_check $caller $nets {line far}
    require_origin $caller $origin
    lassign $nets line far
    lassign [open_child $caller $name] parent child

    set column [cap_column 1 $w $l]
    lassign [dict get $column plate] x1 y1 x2 y2

    # bottom plate tab below the plate
    set tab_y [expr {$y1 - 2.0}]
    paint_rect metal5 $x1 $tab_y $x2 $y1

    set placed [place_child $parent $child $name mim_bypass $origin]
    lassign [dict get $placed offset] dx dy
    set strip [lmap value [shift_box [dict get $column strip] $dx $dy] {snap $value}]
    set tab [lmap value [shift_box [list $x1 $tab_y $x2 $y1] $dx $dy] {snap $value}]
    set pins {}
    lassign $strip sx1 - sx2 sy2
    dict set pins $line [pin_rect $line metal6 $strip [list [expr {($sx1 + $sx2) / 2.0}] [expr {$sy2 - 0.2}]]]
    dict set pins $far [pin_rect $far metal5 $tab]
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins strip $strip tab $tab]
}
