namespace eval primitives {
    # narrowest switch finger that holds the source and drain cuts one above the other
    variable comb_finger 1.25

    # below this width the generator's contacts crowd the gate pad of the pull-up (M1.b)
    variable bias_wmin 0.3
    variable bus_width 1.5
    variable spine_width 2.0
    variable row_gap 1.0
}

proc primitives::cap_unit_check {caller units w l} {
    require_integer $caller units $units 1
    set kit [sg13g2::cap_cmim_defaults]
    require_kit_size $caller $kit w $w
    require_kit_size $caller $kit l $l
}

proc primitives::net_check {caller nets names} {
    set count [llength $names]
    if {[llength $nets] != $count || [llength [lsort -unique $nets]] != $count} {
        error "$caller: nets must be $count distinct names {$names}, got \"$nets\""
    }
    foreach net $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$caller: nets holds \"$net\", not a plain name"
        }
    }
}

proc primitives::switched_options {caller arguments} {
    variable comb_finger
    variable bias_wmin
    set o [options $caller {units 1 w 6 l 6 switch_w 20 switch_l 0.13 switch_fingers 10 bias_w 0.3 bias_l 6
                            ring_spacing 0.5 nets {G S CTRL B VB} origin {0 0}} $arguments]
    dict with o {}
    cap_unit_check $caller $units $w $l

    set nmos [device_info $caller sg13_lv_nmos]
    set pmos [device_info $caller sg13_lv_pmos]
    require_number $caller switch_w $switch_w [dict get $nmos wmin]
    require_number $caller switch_l $switch_l [dict get $nmos lmin]
    require_integer $caller switch_fingers $switch_fingers 1
    require_number $caller bias_w $bias_w $bias_wmin
    require_number $caller bias_l $bias_l [dict get $pmos lmin]
    require_number $caller ring_spacing $ring_spacing 0.3
    foreach name {switch_l bias_w bias_l ring_spacing} {
        require_grid $caller $name [set $name]
    }
    set finger [expr {double($switch_w) / $switch_fingers}]
    if {![on_grid $finger]} {
        error "$caller: switch_w = $switch_w over $switch_fingers fingers gives [format %.6g $finger] um, off the 0.005 um grid"
    }
    if {$finger < $comb_finger - 1e-9} {
        error "$caller: switch_w = $switch_w over $switch_fingers fingers gives [format %.4g $finger] um, too narrow for the via columns ($comb_finger um); use fewer fingers"
    }
    # the source side may be the body (a load bank to VSS), every other net stands apart
    set apart $nets
    if {[lindex $nets 1] eq [lindex $nets 3]} {
        set apart [lreplace $nets 1 1]
    }
    if {[llength $nets] != 5 || [llength [lsort -unique $apart]] != [llength $apart]} {
        error "$caller: nets must be 5 names {gate_side source_side control body bias}, distinct except that the source side may be the body, got \"$nets\""
    }
    net_check $caller $apart $apart
    require_origin $caller $origin

    dict set o finger [snap $finger]
    dict set o nmos $nmos
    dict set o pmos $pmos
    return $o
}

# Contact columns of the strip the kit generator has just drawn at the origin.
proc primitives::strip_columns {info w l n} {
    set reach [expr {$n * ($l + 1.0) + 5.0}]
    set search [list -$reach [expr {-$w / 2.0 - 0.9}] $reach [expr {$w / 2.0 + 0.9}]]
    lassign [find [dict get $info gate] $search] gx1 - gx2 -
    lassign [find [dict get $info diff] $search] - dbot - dtop
    set pitch [expr {$n > 1 ? ($gx2 - $gx1 - $l) / ($n - 1) : $l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend columns [expr {$gx1 + $l / 2.0 + ($i - 0.5) * $pitch}]
    }
    return [dict create columns $columns bottom $dbot top $dtop]
}

# via cuts of one type over a box, as one contact area that magic fills with cuts
proc primitives::via_area {name llx lly urx ury} {
    if {$urx - $llx < 0.2 - 1e-9 || $ury - $lly < 0.2 - 1e-9} {
        error "via area {$llx $lly $urx $ury} is under one cut"
    }
    paint_rect $name $llx $lly $urx $ury
}

# One switch unit at the origin: a strip of fingers on the control gate, a
# comb of source strips down to a metal3 bus and drain strips up to a stacked
# metal2-metal5 bus. Returns the buses and the gate bar.
proc primitives::switch_row {info w l fingers} {
    variable bus_width
    set gates [lrepeat $fingers {control bottom}]
    set contacts {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [expr {$i % 2 ? "drain" : "source"}]
    }
    set row [mos_row $info $w $l $gates $contacts {}]
    set strip [strip_columns $info $w $l $fingers]
    set columns [dict get $strip columns]
    set dbot [dict get $strip bottom]
    set dtop [dict get $strip top]
    lassign [lindex [dict get $row wires] 0] - bar_x1 bar_y1 bar_y2
    set cbot [expr {$dbot + 0.07}]
    set ctop [expr {$dtop - 0.07}]

    # Source cuts sit in the lower part of their column and drain cuts in the
    # upper part, so source and drain metal2 never run side by side, which
    # would couple the middle node to the source when the switch is off.
    set drain_y1 [expr {$dtop + 0.35}]
    set drain_y2 [expr {$drain_y1 + $bus_width}]
    set source_y2 [expr {$bar_y1 - 0.1}]
    set source_y1 [expr {$source_y2 - 1.0}]
    set patch_y1 [expr {$cbot + 0.03}]
    set patch_y2 [expr {max($patch_y1 + 0.6, ($cbot + $ctop) / 2.0 - 0.05)}]
    set drains {}
    set sources {}
    foreach x $columns net $contacts {
        if {$net eq "drain"} {
            paint_rect metal2 [expr {$x - 0.13}] [expr {$patch_y2 + 0.1}] [expr {$x + 0.13}] $drain_y1
            via_area via1 [expr {$x - 0.1}] [expr {$patch_y2 + 0.17}] [expr {$x + 0.1}] [expr {$ctop - 0.1}]
            lappend drains $x
        } else {
            paint_rect metal2 [expr {$x - 0.13}] $patch_y1 [expr {$x + 0.13}] $patch_y2
            via_area via1 [expr {$x - 0.1}] [expr {$patch_y1 + 0.07}] [expr {$x + 0.1}] [expr {$patch_y2 - 0.07}]
            via_area via2 [expr {$x - 0.1}] [expr {$patch_y1 + 0.07}] [expr {$x + 0.1}] [expr {$patch_y2 - 0.07}]
            paint_rect metal3 [expr {$x - 0.13}] $source_y2 [expr {$x + 0.13}] $patch_y2
            lappend sources $x
        }
    }
    set drain_x1 [expr {[lindex $drains 0] - 0.13}]
    set drain_x2 [expr {[lindex $drains end] + 0.13}]
    paint_rect {metal2 metal3 metal4 metal5} $drain_x1 $drain_y1 $drain_x2 $drain_y2
    set source_x1 [expr {[lindex $sources 0] - 0.13}]
    set source_x2 [expr {[lindex $sources end] + 0.13}]
    paint_rect metal3 $source_x1 $source_y1 $source_x2 $source_y2

    set drawn [union [dict get $row bbox] [list $source_x1 $source_y1 $drain_x2 $drain_y2]]
    return [dict create bbox $drawn drain [list $drain_x1 $drain_y1 $drain_x2 $drain_y2] \
        source [list $source_x1 $source_y1 $source_x2 $source_y2] bar [list $bar_x1 $bar_y1 $bar_y2]]
}

# drain bus layers joined by stacked cuts along its length
proc primitives::stack_bus {box} {
    lassign $box x1 y1 x2 y2
    foreach cut {via2 via3 via4} {
        via_area $cut [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Column of cap_cmim units drawn at the origin, plates joined by the generator.
# A single unit gets no top metal strip from the generator, so every column
# gets its own over the whole height.
proc primitives::cap_column {units w l} {
    set parameters [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $w l $l nx 1 ny $units bconnect 1 tconnect 1 doports 0]]
    sg13g2::cap_cmim_draw $parameters
    set reach [expr {$units * ($l + 2.0) + 5.0}]
    set plate [find metal5 [list [expr {-$w - 5.0}] -$reach [expr {$w + 5.0}] $reach]]
    lassign $plate - y1 - y2
    set strip [list -1.5 $y1 1.5 $y2]
    paint_rect metal6 {*}$strip
    return [dict create plate $plate strip $strip]
}

# One bit of a binary switched-cap array.
proc primitives::switched_cap {name args} {
    variable spine_width
    variable row_gap
    set caller switched_cap
    set o [switched_options $caller $args]
    dict with o {}
    lassign $nets gate_net source_net control_net body_net bias_net
    lassign [open_child $caller $name] parent child

    # pull-up to the bias net, on while the switch is off, parked below while the rest is drawn
    set row [mos_row $pmos $bias_w $bias_l {{control bottom}} {bias drain} {}]
    set strip [strip_columns $pmos $bias_w $bias_l 1]
    lassign [dict get $strip columns] bias_x drain_x
    lassign [lindex [dict get $row wires] 0] - bar_x1 bar_y1 bar_y2
    set pull [dict get $row bbox]
    set pad_y [expr {[lindex $pull 3] + 0.6}]
    paint_rect metal1 [expr {$drain_x - 0.13}] 0 [expr {$drain_x + 0.13}] $pad_y
    paint_rect {metal1 metal2 metal3 metal4 metal5} [expr {$drain_x - 0.3}] [expr {$pad_y - 0.3}] \
        [expr {$drain_x + 0.3}] [expr {$pad_y + 0.3}]
    foreach cut {via1 via2 via3 via4} {
        via $cut $drain_x $pad_y
    }
    set pull [union $pull [list [expr {$drain_x - 0.3}] [expr {$pad_y - 0.3}] [expr {$drain_x + 0.3}] [expr {$pad_y + 0.3}]]]
    set pull [lmap value $pull {snap $value}]
    set nring [guard_ring $pull -type n -spacing $ring_spacing -net $bias_net -pin 0]
    lassign [dict get $nring inner] - - - inner_top
    paint_rect metal1 [expr {$bias_x - 0.13}] 0 [expr {$bias_x + 0.13}] [expr {$inner_top + 0.01}]
    set pull_box [dict get $nring bbox]
    set park [snap [expr {-[lindex $pull_box 3] - 200.0}]]
    shift_drawn $pull_box 0 $park
    set pull_box [shift_box $pull_box 0 $park]
    set nring_box [shift_box [dict get $nring outer] 0 $park]
    set pad [list $drain_x [expr {$pad_y + $park}]]
    set pull_bar [list $bar_x1 [expr {$bar_y1 + $park}] [expr {$bar_y2 + $park}]]

    # switch rows, one per unit, each drawn at the origin under the ones before
    set rows {}
    set drawn ""
    for {set unit 0} {$unit < $units} {incr unit} {
        if {$drawn ne ""} {
            set drawn [shift_drawn $drawn 0 $pitch]
            set rows [lmap entry $rows {shift_row $entry 0 $pitch}]
        }
        set entry [switch_row $nmos $finger $switch_l $switch_fingers]
        lappend rows $entry
        set box [dict get $entry bbox]
        if {$drawn eq ""} {
            set pitch [snap [expr {[lindex $box 3] - [lindex $box 1] + $row_gap}]]
        }
        set drawn [union $drawn $box]
    }
    foreach entry $rows {
        stack_bus [dict get $entry drain]
    }

    # p+ ring around the rows
    set box [lmap value $drawn {snap $value}]
    set pring [guard_ring $box -type p -spacing $ring_spacing -net $body_net -pin 0]
    set rows_box [dict get $pring outer]

    # cap column, drawn at the origin with the rows parked on the left
    set away [snap [expr {-[lindex $rows_box 2] - $units * ($l + 2.0) - $w - 20.0}]]
    shift_drawn $rows_box $away 0
    set column [cap_column $units $w $l]
    lassign [dict get $column plate] cx1 cy1 cx2 cy2
    set back [snap [expr {$cx1 - $spine_width - 0.8 - [lindex $rows_box 2] - $away}]]
    set rise [snap [expr {($cy1 + $cy2) / 2.0 - ([lindex $rows_box 1] + [lindex $rows_box 3]) / 2.0}]]
    shift_drawn [shift_box $rows_box $away 0] $back $rise
    set dx [expr {$away + $back}]
    set rows [lmap entry $rows {shift_row $entry $dx $rise}]
    set rows_box [shift_box $rows_box $dx $rise]
    set pring_inner [shift_box [dict get $pring inner] $dx $rise]

    # spine on metal5 along the plates, with every drain bus run into it
    set spine_x1 [expr {$cx1 - $spine_width}]
    set high $cy2
    foreach entry $rows {
        lassign [dict get $entry drain] - y1 x2 y2
        paint_rect metal5 $x2 $y1 $spine_x1 $y2
        set high [expr {max($high, $y2)}]
    }

    # pull-up under the column
    set pull_top [expr {min($cy1, [lindex $rows_box 1]) - 0.8}]
    set px [snap [expr {($cx1 + $cx2) / 2.0 - ([lindex $pull_box 0] + [lindex $pull_box 2]) / 2.0}]]
    set py [snap [expr {$pull_top - [lindex $pull_box 3]}]]
    shift_drawn $pull_box $px $py
    set pull_box [shift_box $pull_box $px $py]
    set nring_box [shift_box $nring_box $px $py]
    lassign $pad pad_x pad_y
    set pad_x [expr {$pad_x + $px}]
    set pad_y [expr {$pad_y + $py}]
    lassign $pull_bar bar_x1 bar_y1 bar_y2
    set bar_x1 [expr {$bar_x1 + $px}]
    set bar_y1 [expr {$bar_y1 + $py}]
    set bar_y2 [expr {$bar_y2 + $py}]
    paint_rect metal5 $spine_x1 [expr {$pad_y - 0.3}] $cx1 $high
    paint_rect metal5 $spine_x1 [expr {$pad_y - 0.3}] [expr {$pad_x + 0.3}] [expr {$pad_y + 0.3}]

    # source trunk on metal3 and metal4, as wide as the bit is strong, and control trunk left of the ring
    set trunk_width [expr {2.0 * $units}]
    set source_x2 [expr {[lindex $rows_box 0] - 0.5}]
    set source_x1 [expr {$source_x2 - $trunk_width}]
    set control_x2 [expr {$source_x1 - 0.5}]
    set control_x1 [expr {$control_x2 - 1.0}]
    set bottom [lindex $pull_box 1]
    set source_top $bottom
    set control_top $bar_y2
    foreach entry $rows {
        lassign [dict get $entry source] x1 y1 - y2
        paint_rect metal3 $source_x1 $y1 $x1 $y2
        set source_top [expr {max($source_top, $y2)}]
        lassign [dict get $entry bar] x1 y1 y2
        paint_rect metal2 $control_x1 $y1 $x1 $y2
        set control_top [expr {max($control_top, $y2)}]
    }
    paint_rect {metal3 metal4} $source_x1 $bottom $source_x2 $source_top
    via_area via3 [expr {$source_x1 + 0.1}] [expr {$bottom + 0.1}] [expr {$source_x2 - 0.1}] [expr {$source_top - 0.1}]
    paint_rect metal2 $control_x1 $bar_y1 $control_x2 $control_top
    paint_rect metal2 $control_x1 $bar_y1 $bar_x1 $bar_y2

    # a source on the body: metal3 from the trunk over the ring's lower left corner, down to its metal1
    lassign $rows_box rx1 ry1 rx2 -
    set width [expr {[lindex $pring_inner 1] - $ry1}]
    if {$source_net eq $body_net} {
        set tie_x [expr {$rx1 + $width / 2.0}]
        set tie_y [expr {$ry1 + $width / 2.0}]
        paint_rect metal3 $source_x2 [expr {$tie_y - 0.15}] [expr {$tie_x + 0.15}] [expr {$tie_y + 0.15}]
        via metal1 metal3 $tie_x $tie_y
    }

    set placed [place_child $parent $child $name switched_cap $origin]
    lassign [dict get $placed offset] dx dy

    # pins and wiring boxes in the parent, the rings pinned on their lower sides
    lassign [dict get $column strip] gx1 - gx2 gy2
    set boxes {}
    foreach {key box} [list gate [dict get $column strip] source [list $source_x1 $bottom $source_x2 $source_top] \
                           body $rows_box bias $nring_box] {
        dict set boxes $key [lmap value [shift_box $box $dx $dy] {snap $value}]
    }
    lassign $nring_box nx1 ny1 nx2 -
    set places [list \
        $gate_net metal6 [dict get $column strip] [list [expr {($gx1 + $gx2) / 2.0}] [expr {$gy2 - 0.2}]] \
        $source_net metal3 [list $source_x1 $bottom $source_x2 $source_top] \
            [list [expr {($source_x1 + $source_x2) / 2.0}] [expr {$bottom + 0.2}]] \
        $control_net metal2 [list $control_x1 $bar_y1 $control_x2 $control_top] \
            [list [expr {($control_x1 + $control_x2) / 2.0}] [expr {($bar_y1 + $bar_y2) / 2.0}]] \
        $body_net metal1 [list $rx1 $ry1 $rx2 [expr {$ry1 + $width}]] [list [expr {($rx1 + $rx2) / 2.0}] [expr {$ry1 + 0.18}]] \
        $bias_net metal1 [list $nx1 $ny1 $nx2 [expr {$ny1 + $width}]] [list [expr {($nx1 + $nx2) / 2.0}] [expr {$ny1 + 0.18}]]]
    set pins {}
    foreach {net layer rect point} $places {
        # a body on the source is pinned on the source trunk only
        if {$net eq $body_net && [dict exists $pins $net]} continue
        lassign $point x y
        dict set pins $net [pin_rect $net $layer [shift_box $rect $dx $dy] [list [expr {$x + $dx}] [expr {$y + $dy}]]]
    }
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins boxes $boxes]
}

proc primitives::shift_row {entry dx dy} {
    foreach key {bbox drain source} {
        dict set entry $key [shift_box [dict get $entry $key] $dx $dy]
    }
    lassign [dict get $entry bar] x1 y1 y2
    dict set entry bar [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
    return $entry
}

# A fixed cap_cmim group, drawn like the capacitors of switched_cap.
proc primitives::cap_group {name args} {
    set caller cap_group
    set o [options $caller {units 1 w 6 l 6 nets {T B} origin {0 0}} $args]
    dict with o {}
    cap_unit_check $caller $units $w $l
    net_check $caller $nets {top bottom}
    require_origin $caller $origin
    lassign $nets top_net bottom_net
    lassign [open_child $caller $name] parent child

    set column [cap_column $units $w $l]
    lassign [dict get $column plate] x1 y1 x2 y2

    # bottom plate tab below the column for the pin and its cuts
    set tab_y [expr {$y1 - 2.0}]
    paint_rect metal5 $x1 $tab_y $x2 $y1

    set placed [place_child $parent $child $name cap_group $origin]
    lassign [dict get $placed offset] dx dy

    set strip [lmap value [shift_box [dict get $column strip] $dx $dy] {snap $value}]
    set tab [lmap value [shift_box [list $x1 $tab_y $x2 $y1] $dx $dy] {snap $value}]
    set pins {}
    lassign $strip sx1 - sx2 sy2
    dict set pins $top_net [pin_rect $top_net metal6 $strip [list [expr {($sx1 + $sx2) / 2.0}] [expr {$sy2 - 0.2}]]]
    dict set pins $bottom_net [pin_rect $bottom_net metal5 $tab]
    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins strip $strip tab $tab]
}
