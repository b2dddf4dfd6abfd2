set lna_dir [file dirname [file normalize [info script]]]
source [file join $lna_dir lna_parts.tcl]

set ports {RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS D1 D2}

# capacitors and capacitor bits above the channel, their pins facing down
set upper {
    c_vcas c_x1 rb1 cex_base cex_bit0 cex_bit1 cex_bit2 c_couple rb3 c_x3 load_bit0 load_bit1 load_bit2 c_out
    c_s1a c_s1d c_s2a c_s2d c_b0 c_b1 c_b2 c_e0 c_e1 c_e2
}
# devices and resistors below it, their pins facing up
set lower {
    nmos_ref pmos_bias vcas_upper vcas_lower m1_replica m2_replica m1 cascode1 r1 m3_replica m4_replica m3 cascode2
    inv_byp1 inv_byp2 inv_s1a inv_s1d inv_s2a inv_s2d buf_cex0 buf_cex1 buf_cex2 buf_cl0 buf_cl1 buf_cl2
}

# pins on the far side of their part, led out past its right edge first
set led_out {r1 D1 rb1 X1 rb3 X3}

set part_gap 4.0
set track_width 0.6
set track_pitch 1.4
set power_width 12.0
set power_nets {VSS VDD}
set stub_clear 1.0
set span_gap 2.0

# parts drawn at the origin first, to learn their sizes
set calls {}
foreach {name instances call} $lna_parts {
    dict set calls $name $call
}

proc draw_part {name origin} {
    global calls
    set call [dict get $calls $name]
    return [primitives::[lindex $call 0] x$name {*}[lrange $call 1 end] -origin $origin]
}

proc snap {value} {
    return [primitives::snap $value]
}

# stubs of one part: {net layer x y_from width} in the part's own frame, toward
# the channel (up for the lower row, down for the upper row)
proc part_stubs {name pins box direction} {
    global led_out
    lassign $box bx1 by1 bx2 by2
    set stubs {}
    set out 0
    dict for {net pin} $pins {
        lassign $pin x1 y1 x2 y2 layer
        set xc [snap [expr {($x1 + $x2) / 2.0}]]
        set far [expr {$direction eq "up" ? $y2 : $y1}]
        set near [expr {$direction eq "up" ? $y2 - 0.3 : $y1 + 0.3}]
        if {[dict exists $led_out $name] && [dict get $led_out $name] eq $net} {
            # along the pin's own layer to past the part, then on to the channel
            set x [snap [expr {$bx2 + 1.0 + 0.8 * $out}]]
            set y [snap [expr {($y1 + $y2) / 2.0}]]
            lappend stubs [list $net lead $x $y 0.3 [list $x2 $y1 $y2]]
            incr out
            continue
        }
        switch -- $layer {
            metal3 {
                lappend stubs [list $net metal3 $xc $far 0.3 {}]
            }
            metal1 - metal2 {
                if {$x2 - $x1 > $y2 - $y1} {
                    # a ring side along the part: the stack sits near its left end
                    set x [snap [expr {$x1 + 0.5}]]
                    set y [snap [expr {($y1 + $y2) / 2.0}]]
                } else {
                    set x $xc
                    set y [snap $near]
                }
                lappend stubs [list $net stack $x $y 0.3 $layer]
            }
            metal5 {
                lappend stubs [list $net metal5 [snap [expr {$x1 + 1.0}]] $far 1.0 {}]
            }
            metal6 {
                lappend stubs [list $net metal6 $xc $far 2.0 {}]
            }
            default {
                error "lna_core: pin $net of $name on $layer has no way to the channel"
            }
        }
    }
    return $stubs
}

# x of every metal3 stub of a part, in the part's frame
proc metal3_xs {stubs} {
    set xs {}
    foreach stub $stubs {
        if {[lindex $stub 1] in {metal3 stack lead}} {
            lappend xs [lindex $stub 2]
        }
    }
    return $xs
}

# first pass: sizes, pins and stubs of every part at the origin
set core_cell [cellname list self]
set sizes {}
set local {}
foreach name [concat $upper $lower] {
    load ${core_cell}_probe -silent
    set drawn [draw_part $name {0 0}]
    lassign [dict get $drawn bbox] x1 y1 x2 y2
    dict set sizes $name [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    dict set local $name [part_stubs $name [dict get $drawn pins] [dict get $drawn bbox] \
        [expr {$name in $upper ? "down" : "up"}]]
}
foreach name [cellname list allcells] {
    if {[string match ${core_cell}_probe* $name]} {
        cellname delete $name -noprompt
    }
}
load $core_cell -silent

# lower row, tops on one line
set lower_top 0.0
set x 0.0
set places {}
set taken {}
foreach name $lower {
    lassign [dict get $sizes $name] w h
    dict set places $name [list [snap $x] [snap [expr {$lower_top - $h}]]]
    foreach xs [metal3_xs [dict get $local $name]] {
        lappend taken [expr {$x + $xs}]
    }
    set x [expr {$x + $w + $part_gap}]
}
set lower_right $x

# the channel's height follows from its tracks, so the upper row waits for them
set x 0.0
set upper_x {}
foreach name $upper {
    lassign [dict get $sizes $name] w h
    # slide right until no metal3 stub meets one of the lower row
    while 1 {
        set clash 0
        foreach xs [metal3_xs [dict get $local $name]] {
            foreach other $taken {
                if {abs($x + $xs - $other) < $stub_clear} {
                    set clash 1
                    break
                }
            }
            if {$clash} break
        }
        if {!$clash} break
        set x [expr {$x + 0.5}]
    }
    dict set upper_x $name [snap $x]
    set x [expr {$x + $w + $part_gap}]
}

# every stub in the core's frame, the upper row's y still from its foot
set stubs {}
proc shifted {stub name px py} {
    lassign $stub net kind sx sy width extra
    if {$kind eq "lead"} {
        lassign $extra from y1 y2
        set extra [list [expr {$from + $px}] [expr {$y1 + $py}] [expr {$y2 + $py}]]
    }
    return [list $name $net $kind [snap [expr {$px + $sx}]] [snap [expr {$py + $sy}]] $width $extra]
}
foreach name $lower {
    lassign [dict get $places $name] px py
    foreach stub [dict get $local $name] {
        lappend stubs [shifted $stub $name $px $py]
    }
}
foreach name $upper {
    foreach stub [dict get $local $name] {
        lappend stubs [shifted $stub $name [dict get $upper_x $name] 0.0]
    }
}

# nets with two or more stubs get a track, packed left edge first
set spans {}
foreach stub $stubs {
    lassign $stub name net kind sx
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high count
        dict set spans $net [list [expr {min($low, $sx)}] [expr {max($high, $sx)}] [expr {$count + 1}]]
    } else {
        dict set spans $net [list $sx $sx 1]
    }
}
set tracks {}
set track_ends {}
set signal_nets [lsort -command {apply {{a b} {
    upvar spans spans
    expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}
}}} [lmap net [dict keys $spans] {
    expr {[lindex [dict get $spans $net] 2] > 1 && $net ni $power_nets ? $net : [continue]}
}]]
foreach net $signal_nets {
    lassign [dict get $spans $net] low high
    set placed 0
    for {set index 0} {$index < [llength $track_ends]} {incr index} {
        if {[lindex $track_ends $index] + $span_gap < $low - 1.0} {
            lset track_ends $index [expr {$high + 1.0}]
            dict set tracks $net $index
            set placed 1
            break
        }
    }
    if {!$placed} {
        dict set tracks $net [llength $track_ends]
        lappend track_ends [expr {$high + 1.0}]
    }
}
set signal_count [llength $track_ends]

# track centres from the channel's foot: VDD, the signal tracks, then VSS
set track_y {}
set y [expr {$lower_top + 2.0 + $power_width / 2.0}]
dict set track_y VDD $y
set y [expr {$y + $power_width / 2.0 + $track_pitch}]
dict for {net index} $tracks {
    dict set track_y $net [snap [expr {$y + $index * $track_pitch}]]
}
set y [expr {$y + $signal_count * $track_pitch + $power_width / 2.0}]
dict set track_y VSS [snap $y]
set upper_bottom [snap [expr {$y + $power_width / 2.0 + 2.0}]]
set channel_left [expr {min(0.0, [lindex [lsort -real [lmap stub $stubs {lindex $stub 3}]] 0]) - 2.0}]
set channel_right [expr {max($lower_right, $x) + 2.0}]

# the upper row's stubs, now that its foot is known
set stubs [lmap stub $stubs {
    lassign $stub name net kind sx sy width extra
    if {$name ni $upper} {
        set stub
    } else {
        lassign [shifted [lrange $stub 1 end] $name 0.0 $upper_bottom] - - - - sy - extra
        list $name $net $kind $sx $sy $width $extra
    }
}]

# place the parts
set drawn {}
foreach name $lower {
    dict set drawn $name [draw_part $name [dict get $places $name]]
}
foreach name $upper {
    dict set drawn $name [draw_part $name [list [dict get $upper_x $name] $upper_bottom]]
}

# power tracks across the whole channel
foreach net $power_nets {
    set yc [dict get $track_y $net]
    primitives::paint_rect metal4 $channel_left [expr {$yc - $power_width / 2.0}] $channel_right [expr {$yc + $power_width / 2.0}]
}

# signal tracks over their spans
dict for {net index} $tracks {
    lassign [dict get $spans $net] low high
    set yc [dict get $track_y $net]
    primitives::paint_rect metal4 [expr {$low - 0.5}] [expr {$yc - $track_width / 2.0}] [expr {$high + 0.5}] \
        [expr {$yc + $track_width / 2.0}]
}

# stubs from each pin to its track, each reaching 0.3 um past the track's centre line
foreach stub $stubs {
    lassign $stub name net kind sx sy width extra
    if {![dict exists $track_y $net]} continue
    set yc [dict get $track_y $net]
    set half [expr {$width / 2.0}]
    set low [expr {min($sy, $yc - 0.3)}]
    set high [expr {max($sy, $yc + 0.3)}]
    switch -- $kind {
        metal3 - metal5 - metal6 {
            primitives::paint_rect $kind [expr {$sx - $half}] $low [expr {$sx + $half}] $high
        }
        stack {
            primitives::via $extra metal3 $sx $sy
            primitives::paint_rect metal3 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
        }
        lead {
            lassign $extra from y1 y2
            primitives::paint_rect metal3 $from $y1 [expr {$sx + $half}] $y2
            primitives::paint_rect metal3 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
        }
    }
    switch -- $kind {
        metal5 {
            primitives::via via4 $sx $yc
        }
        metal6 {
            primitives::via metal4 metal6 $sx $yc
        }
        default {
            primitives::via via3 $sx $yc
        }
    }
}

# only the core's ports keep their labels
dict for {name result} $drawn {
    dict for {net pin} [dict get $result pins] {
        if {$net in $ports} continue
        lassign $pin x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        erase labels
    }
}
box 0 0 0 0
