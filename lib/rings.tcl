namespace eval primitives {
    # n-well past an n+ ring, the tap enclosure
    variable well_reach 0.31
}

# Draw a closed tap ring around bbox {llx lly urx ury} (um) in the current cell.
# type p is a p+ substrate ring, type n an n+ ring in an n-well that also covers the inside.
proc primitives::guard_ring {bbox args} {
    variable well_reach
    variable written_margins
    set caller guard_ring
    set o [options $caller {type p spacing 0.5 width 0.36 net VSS pin 1} $args]
    dict with o {}

    if {[llength $bbox] != 4} {
        error "$caller: box must be four numbers, got \"$bbox\""
    }
    foreach value $bbox {
        require_number $caller box $value
    }
    lassign $bbox llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "$caller: box \"$bbox\" is empty"
    }
    if {$type ni {p n}} {
        error "$caller: type must be p or n, got \"$type\""
    }
    require_number $caller spacing $spacing 0.3
    require_number $caller width $width 0.36
    require_grid $caller box $bbox
    require_grid $caller spacing $spacing
    require_grid $caller width $width

    lassign [grow $bbox $spacing] ix1 iy1 ix2 iy2
    lassign [grow [list $ix1 $iy1 $ix2 $iy2] $width] ox1 oy1 ox2 oy2
    if {$type eq "p"} {
        set tap psd
        set contact psc
    } else {
        set tap nsd
        set contact nsc
        # the well reaches past the ring by the tap enclosure
        paint_rect nwell {*}[grow [list $ox1 $oy1 $ox2 $oy2] $well_reach]
    }

    # tap diffusion, four sides
    paint_rect $tap $ox1 $oy1 $ox2 $iy1
    paint_rect $tap $ox1 $iy2 $ox2 $oy2
    paint_rect $tap $ox1 $oy1 $ix1 $oy2
    paint_rect $tap $ix2 $oy1 $ox2 $oy2

    # contact strips on every side, metal1 over the whole ring
    set inset [expr {($width - 0.16) / 2.0}]
    paint_rect $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$iy1 - $inset}]
    paint_rect $contact [expr {$ox1 + $inset}] [expr {$iy2 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    paint_rect $contact [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] [expr {$ix1 - $inset}] [expr {$oy2 - $inset}]
    paint_rect $contact [expr {$ix2 + $inset}] [expr {$oy1 + $inset}] [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]
    paint_rect metal1 $ox1 $oy1 $ox2 $iy1
    paint_rect metal1 $ox1 $iy2 $ox2 $oy2
    paint_rect metal1 $ox1 $oy1 $ix1 $oy2
    paint_rect metal1 $ix2 $oy1 $ox2 $oy2

    set ring [dict create outer [list $ox1 $oy1 $ox2 $oy2] inner [list $ix1 $iy1 $ix2 $iy2]]
    set pins {}
    if {$pin} {
        dict set pins $net [pin_rect $net metal1 [ring_side $ring left]]
    }

    # pSD reaches past a p+ tap in the GDS, and the well past an n+ one
    set reach [expr {$type eq "p" ? [dict get $written_margins {psd psc}] : $well_reach}]
    set bbox [lmap value [grow [list $ox1 $oy1 $ox2 $oy2] $reach] {snap $value}]
    return [dict merge $ring [dict create bbox $bbox pins $pins]]
}

# one side of a ring drawn by guard_ring, as a rectangle
proc primitives::ring_side {ring side} {
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    switch -- $side {
        left {return [list $ox1 $oy1 $ix1 $oy2]}
        right {return [list $ix2 $oy1 $ox2 $oy2]}
        bottom {return [list $ox1 $oy1 $ox2 $iy1]}
        top {return [list $ox1 $iy2 $ox2 $oy2]}
    }
    error "ring side must be left, right, bottom or top, got \"$side\""
}
