namespace eval primitives {
    variable strap_width 0.3
    variable strap_space 0.22
    variable bar_height 0.3
    variable trunk_pitch 0.6
}

# One strip of n fingers from the kit generator at the origin, and where it
# put its gates, diffusion and contact columns
proc primitives::mos_strip {info w l n} {
    set parameters [dict merge [[dict get $info defaults]] [list w $w l $l nf $n m 1 guard 0 gate_ring 0 \
        conn_gates 0 topc 1 botc 1 doports 0 full_metal 1 viasrc 0 viadrn 0 viagate 0]]
    [dict get $info draw] $parameters

    # measure what the generator drew
    set reach [expr {$n * ($l + 1.0) + 5.0}]
    set search [list -$reach [expr {-$w / 2.0 - 0.9}] $reach [expr {$w / 2.0 + 0.9}]]
    lassign [find [dict get $info gate] $search] gx1 - gx2 -
    lassign [find [dict get $info diff] $search] dx1 dbot dx2 dtop
    set pitch [expr {$n > 1 ? ($gx2 - $gx1 - $l) / ($n - 1) : $l + 0.38}]
    set centres {}
    for {set i 0} {$i < $n} {incr i} {
        lappend centres [expr {$gx1 + $l / 2.0 + $i * $pitch}]
    }
    set columns [list [expr {[lindex $centres 0] - $pitch / 2.0}]]
    foreach centre $centres {
        lappend columns [expr {$centre + $pitch / 2.0}]
    }
    return [dict create search $search gx1 $gx1 dx1 $dx1 dx2 $dx2 dbot $dbot dtop $dtop pitch $pitch \
        centres $centres columns $columns ctop [expr {$dtop - 0.07}] cbot [expr {$dbot + 0.07}]]
}

# One diffusion strip from the kit generator. gates is a list of {net side}
# (side top or bottom, net dummy for a dummy finger), contacts the net of each
# of the n+1 contact columns, straps the order of the source/drain straps.
proc primitives::mos_row {info w l gates contacts straps} {
    variable strap_width
    variable strap_space
    variable bar_height

    set n [llength $gates]
    set strip [mos_strip $info $w $l $n]
    dict with strip {}

    # keep one gate contact per finger
    set pads {}
    foreach centre $centres {name side} [join $gates] {
        set window [list [expr {$centre - $pitch / 2.0 + 0.01}] [expr {$dtop + 0.01}] \
                         [expr {$centre + $pitch / 2.0 - 0.01}] [expr {$dtop + 0.45}]]
        set top [find metal1 $window]
        set window [list [expr {$centre - $pitch / 2.0 + 0.01}] [expr {$dbot - 0.45}] \
                         [expr {$centre + $pitch / 2.0 - 0.01}] [expr {$dbot - 0.01}]]
        set bottom [find metal1 $window]
        if {$side eq "top"} {
            rect {*}$bottom
            lappend pads $top
        } else {
            rect {*}$top
            lappend pads $bottom
        }
        erase metal1
        set top_pad $top
        set bottom_pad $bottom
    }
    set top_bar [list [lindex $top_pad 1] [expr {[lindex $top_pad 1] + $bar_height}]]
    set bottom_bar [list [expr {[lindex $bottom_pad 3] - $bar_height}] [lindex $bottom_pad 3]]

    # gate bars on metal1 with their metal2 straps
    set members {}
    set sides {}
    set index 0
    foreach {name side} [join $gates] {
        if {$name ne "dummy"} {
            dict lappend members $name $index
            dict set sides $name $side
        }
        incr index
    }
    set wires {}
    dict for {name indices} $members {
        set x1 [lindex $pads [lindex $indices 0] 0]
        set x2 [lindex $pads [lindex $indices end] 2]
        if {[dict get $sides $name] eq "top"} {
            lassign $top_bar y1 y2
        } else {
            lassign $bottom_bar y1 y2
        }
        lassign [bar_span $x1 $x2] x1 x2
        paint_rect {metal1 metal2} $x1 $y1 $x2 $y2
        foreach index $indices {
            via via1 [lindex $centres $index] [expr {($y1 + $y2) / 2.0}]
        }
        lappend wires [list $name $x1 $y1 $y2]
    }

    # dummies tied to the outer contact at each end
    lassign $top_bar y1 y2
    set last -1
    while {$last + 1 < $n && [lindex $gates $last+1 0] eq "dummy"} {
        incr last
    }
    if {$last >= 0} {
        set x [lindex $columns 0]
        paint_rect metal1 [expr {$x - 0.13}] $y1 [lindex $pads $last 2] $y2
        paint_rect metal1 [expr {$x - 0.13}] $ctop [expr {$x + 0.13}] $y2
    }
    set first $n
    while {$first - 1 > $last && [lindex $gates $first-1 0] eq "dummy"} {
        incr first -1
    }
    if {$first < $n} {
        set x [lindex $columns end]
        paint_rect metal1 [lindex $pads $first 0] $y1 [expr {$x + 0.13}] $y2
        paint_rect metal1 [expr {$x - 0.13}] $ctop [expr {$x + 0.13}] $y2
    }

    # source and drain straps on metal2
    set top $ctop
    foreach name $straps {
        set bottom [expr {$top - $strap_width}]
        if {$bottom < $cbot - 1e-6} {
            error "finger width $w um holds too few metal2 straps"
        }
        set hit 0
        foreach x $columns net $contacts {
            if {$net eq $name} {
                paint_rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
                via via1 $x [expr {($top + $bottom) / 2.0}]
                incr hit
            }
        }
        if {$hit} {
            lappend wires [list $name [expr {[lindex $columns 0] - 0.13}] $bottom $top]
        }
        set top [expr {$bottom - $strap_space}]
    }

    set drawn [find {metal1 poly} $search]
    set drawn [union $drawn [list $dx1 $dbot $dx2 $dtop]]
    return [dict create bbox $drawn wires $wires]
}

# Run each wire on metal2 to its net's vertical metal3 trunk beyond x0.
proc primitives::trunks {wires order x0} {
    variable trunk_pitch
    set trunks {}
    set index 0
    foreach name $order {
        set x [expr {$x0 + $index * $trunk_pitch + 0.15}]
        set low ""
        set high ""
        foreach wire $wires {
            lassign $wire net x1 y1 y2
            if {$net ne $name} continue
            paint_rect metal2 $x1 $y1 [expr {$x + 0.15}] $y2
            via via2 $x [expr {($y1 + $y2) / 2.0}]
            set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
        }
        if {$low eq ""} {
            error "net $name has no wire to its trunk"
        }
        # a lone strap leaves the trunk under the metal3 minimum area
        if {$high - $low < 0.6} {
            set middle [expr {($high + $low) / 2.0}]
            set low [expr {$middle - 0.3}]
            set high [expr {$middle + 0.3}]
        }
        set rect [list [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high]
        paint_rect metal3 {*}$rect
        dict set trunks $name [list $x $high $rect]
        incr index
    }
    return $trunks
}

proc primitives::pair_options {caller arguments} {
    set o [options $caller {device sg13_lv_nmos w 16 l 1 fingers 8 dummies 1 ring_spacing 0.5
                            nets {DA DB GA GB S B} origin {0 0}} $arguments]
    dict with o {}
    set info [require_mos $caller $o]
    # the source may be the body, every other net stands apart
    set apart [lrange $nets 0 4]
    if {[lindex $nets 5] ne [lindex $nets 4]} {
        lappend apart [lindex $nets 5]
    }
    if {[llength $nets] != 6 || [llength [lsort -unique $apart]] != [llength $apart]} {
        error "$caller: nets must be six names {drainA drainB gateA gateB source body}, distinct except that the source may be the body, got \"$nets\""
    }
    require_origin $caller $origin

    set finger [finger_width $caller $info $w $fingers]

    # three straps, inside the contact column
    require_straps $caller $w $fingers $finger 3
    dict set o finger [snap $finger]
    dict set o info $info
    return $o
}

# gates and contacts of one strip of two-finger units sharing their drain
proc primitives::unit_row {units dummies nets} {
    lassign $nets drain_a drain_b gate_a gate_b source
    set gates [lrepeat $dummies {dummy top}]
    set contacts [lrepeat [expr {$dummies + 1}] $source]
    foreach unit $units {
        if {$unit eq "A"} {
            lappend gates [list $gate_a top] [list $gate_a top]
            lappend contacts $drain_a $source
        } else {
            lappend gates [list $gate_b bottom] [list $gate_b bottom]
            lappend contacts $drain_b $source
        }
    }
    lappend gates {*}[lrepeat $dummies {dummy top}]
    lappend contacts {*}[lrepeat $dummies $source]
    return [list $gates $contacts]
}

proc primitives::pair_draw {caller name primitive o rows} {
    variable bar_height
    dict with o {}
    lassign $nets drain_a drain_b gate_a gate_b source body
    lassign [open_child $caller $name] parent child

    # strips, top one first
    set wires {}
    set drawn ""
    set pitch [snap [expr {$finger + 2 * (0.14 + $bar_height) + 0.3}]]
    foreach units [lreverse $rows] {
        # the generator always draws at the origin, so lift what is drawn already
        if {$drawn ne ""} {
            rect {*}[grow $drawn 1.0]
            select area
            move n ${pitch}um
            select clear
            set wires [lmap wire $wires {
                lassign $wire net x1 y1 y2
                list $net $x1 [expr {$y1 + $pitch}] [expr {$y2 + $pitch}]
            }]
            lassign $drawn x1 y1 x2 y2
            set drawn [list $x1 [expr {$y1 + $pitch}] $x2 [expr {$y2 + $pitch}]]
        }
        lassign [unit_row $units $dummies $nets] gates contacts
        set row [mos_row $info $finger $l $gates $contacts [list $source $drain_a $drain_b]]
        lappend wires {*}[dict get $row wires]
        set drawn [union $drawn [dict get $row bbox]]
    }

    # ring, then trunks outside it
    set box [lmap value $drawn {snap $value}]
    set ring [guard_ring $box -type [dict get $info tap] -spacing $ring_spacing -pin 0]
    set x0 [snap [expr {[lindex [dict get $ring bbox] 2] + 0.5}]]
    set trunks [trunks $wires [list $source $drain_a $drain_b $gate_a $gate_b] $x0]

    # source on the body: a via ties each source strap to the ring where it crosses it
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

    set placed [place_child $parent $child $name $primitive $origin]
    lassign [dict get $placed offset] dx dy

    # pins in the parent, on the trunks and the ring's left side
    set pins {}
    dict for {net trunk} $trunks {
        lassign $trunk x y rect
        dict set pins $net [pin_rect $net metal3 [shift_box $rect $dx $dy] [list [expr {$x + $dx}] [expr {$y - 0.15 + $dy}]]]
    }
    # a body on the source is pinned on the trunk alone, so that a missing tie fails LVS
    if {$source ne $body} {
        dict set pins $body [pin_rect $body metal1 [shift_box [ring_side $ring left] $dx $dy]]
    }

    return [dict create cell $child instance $name bbox [dict get $placed bbox] pins $pins]
}

proc primitives::pair_interdigitated {name args} {
    set caller pair_interdigitated
    set o [pair_options $caller $args]
    set fingers [dict get $o fingers]
    if {$fingers % 2} {
        error "$caller: fingers = $fingers cannot be split into two-finger units for ABAB; use an even number"
    }
    set units {}
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend units A B
    }
    return [pair_draw $caller $name pair_interdigitated $o [list $units]]
}

proc primitives::pair_centroid {name args} {
    set caller pair_centroid
    set o [pair_options $caller $args]
    set fingers [dict get $o fingers]
    if {$fingers % 8} {
        error "$caller: fingers = $fingers cannot be split into ABBA over BAAB in two-finger units; use a multiple of 8"
    }
    set lower {}
    set upper {}
    for {set i 0} {$i < $fingers / 8} {incr i} {
        lappend lower A B B A
        lappend upper B A A B
    }
    return [pair_draw $caller $name pair_centroid $o [list $lower $upper]]
}
