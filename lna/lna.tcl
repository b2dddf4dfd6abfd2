set lna_dir [file dirname [file normalize [info script]]]
set top [cellname list self]
set lna_ports {RFIN LS RFOUT IREF CEX0 CEX1 CEX2 CL0 CL1 CL2 BYP1 BYP2 VDD VSS}

# spirals as lna/lna.spice holds them, the first over the stage-1 load and the second over stage 2
set spirals {
    xl1 {-turns 7 -width 5 -spacing 2.1 -inner 150 -nets {VDD D1}}
    xl2 {-turns 3 -width 12 -spacing 2.1 -inner 180 -nets {VDD D2}}
}
set clearance 20
set wire_width 5.0
set stack_size 3.0
set ring_spacing 1.0

# the core in a child cell of its own, drawn by its own script
load ${top}_xcore -silent
box 0 0 0 0
source [file join $lna_dir lna_core.tcl]
set core_top 0.0
dict for {name result} $drawn {
    set core_top [expr {max($core_top, [lindex [dict get $result bbox] 3])}]
}
load $top -silent
primitives::rect 0 0 0 0
getcell ${top}_xcore child 0 0
identify xcore
select clear

# each spiral drawn once at the origin, for its size and its leads
foreach {name options} $spirals {
    load ${top}_probe -silent
    set drawn_spiral [primitives::spiral_octagon $name {*}$options -clearance $clearance]
    dict set spiral_probe $name $drawn_spiral
}
foreach name [cellname list allcells] {
    if {[string match ${top}_probe* $name]} {
        cellname delete $name -noprompt
    }
}
load $top -silent

# Metal5 and TopMetal1 stubs of the upper row run down through every track
# below their own and end in a stack on it, so a stack in the channel keeps
# 5 um clear of any that reaches within 3 um of its height.
set high_stubs {}
foreach stub $stubs {
    lassign $stub name net kind sx
    if {$kind in {metal5 metal6} && [dict exists $track_y $net]} {
        lappend high_stubs [list $sx $net [dict get $track_y $net]]
    }
}

proc clear_at {x y net} {
    global high_stubs
    foreach entry $high_stubs {
        lassign $entry sx other reach
        if {$other ne $net && $reach < $y + 3.0 && abs($sx - $x) < 5.0} {
            return 0
        }
    }
    return 1
}

proc landing_x {wish low high net y} {
    for {set step 0} {$step < 2000} {incr step} {
        foreach x [list [expr {$wish + 0.1 * $step}] [expr {$wish - 0.1 * $step}]] {
            if {$x >= $low && $x <= $high && [clear_at $x $y $net]} {
                return [primitives::snap $x]
            }
        }
    }
    error "lna: no landing for $net between $low and $high"
}

# from a Metal4 track or rail up to TopMetal2
proc stack_up {x y} {
    global stack_size
    primitives::via metal4 metal6 $x $y -cuts {2 2}
    set half [expr {$stack_size / 2.0}]
    primitives::paint_rect via6 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a band above the core for the one jog on TopMetal1, then the spirals' ring and the spirals
set band_y [primitives::snap [expr {$core_top + 3.0 + $wire_width / 2.0}]]
set ring_bottom [expr {$band_y + $wire_width / 2.0 + 3.0}]
set spiral_y [primitives::snap [expr {$ring_bottom + 0.36 + $ring_spacing}]]

# the first spiral's D1 lead straight over the stage-1 cascode's D1 trunk, the second beside it,
# 2 um apart, because the kit's LVS deck reads keep-outs that touch as one inductor
set cascode_x {}
foreach stub $stubs {
    lassign $stub name net kind sx
    if {$kind eq "metal3" && [list $name $net] in {{cascode1 D1} {cascode2 D2}}} {
        dict set cascode_x $net $sx
    }
}
set first [dict get $spiral_probe xl1]
lassign [centre [dict get $first pins D1]] lead_x
set d1_x [landing_x [dict get $cascode_x D1] {*}[lrange [dict get $spans D1] 0 1] D1 [dict get $track_y D1]]
set origin1 [primitives::snap [expr {$d1_x - $lead_x}]]
set width1 [expr {[lindex [dict get $first bbox] 2] - [lindex [dict get $first bbox] 0]}]
set origin2 [primitives::snap [expr {$origin1 + $width1 + 2.0}]]

set placed {}
foreach {name options} $spirals origin [list $origin1 $origin2] {
    dict set placed $name [primitives::spiral_octagon $name {*}$options -clearance $clearance -origin [list $origin $spiral_y]]
}

# one p+ ring around both, tied to VSS
set both [primitives::union [dict get $placed xl1 bbox] [dict get $placed xl2 bbox]]
set ring [primitives::guard_ring $both -type p -spacing $ring_spacing -net VSS -pin 0]

# wires down from each lead, TopMetal2 over the core
proc drop {x from to} {
    global wire_width
    set half [expr {$wire_width / 2.0}]
    primitives::paint_rect metal7 [expr {$x - $half}] [expr {min($from, $to) - $half}] [expr {$x + $half}] [expr {max($from, $to) + $half}]
}

# a lead's end, turned up to TopMetal2 where it is on TopMetal1
proc lead_end {pin} {
    lassign $pin x1 y1 x2 y2 layer
    set x [expr {($x1 + $x2) / 2.0}]
    if {$layer eq "metal6"} {
        primitives::paint_rect via6 [expr {$x1 + 0.5}] $y1 [expr {$x2 - 0.5}] $y2
    }
    return [list [primitives::snap $x] $y1]
}

# D1 and both VDD leads drop straight onto their track or rail
lassign [lead_end [dict get $placed xl1 pins D1]] x y
drop $x $y [dict get $track_y D1]
stack_up $x [dict get $track_y D1]
foreach name {xl1 xl2} {
    lassign [lead_end [dict get $placed $name pins VDD]] x y
    drop $x $y [dict get $track_y VDD]
    stack_up $x [dict get $track_y VDD]
}

# D2 jogs on TopMetal1 in the band to a landing over the stage-2 cascode's D2 trunk
lassign [lead_end [dict get $placed xl2 pins D2]] x y
set d2_x [landing_x [dict get $cascode_x D2] {*}[lrange [dict get $spans D2] 0 1] D2 [dict get $track_y D2]]
drop $x $y $band_y
set half [expr {$wire_width / 2.0}]
primitives::paint_rect metal6 [expr {min($x, $d2_x) - $half}] [expr {$band_y - $half}] [expr {max($x, $d2_x) + $half}] \
    [expr {$band_y + $half}]
foreach end [list $x $d2_x] {
    primitives::paint_rect via6 [expr {$end - $half + 0.5}] [expr {$band_y - $half + 0.5}] [expr {$end + $half - 0.5}] \
        [expr {$band_y + $half - 0.5}]
}
drop $d2_x $band_y [dict get $track_y D2]
stack_up $d2_x [dict get $track_y D2]

# the ring's bottom side down to the VSS rail, clear of every stub and lead
set ring_side [primitives::ring_side $ring bottom]
lassign $ring_side rx1 ry1 rx2 ry2
set taken [list $d1_x $d2_x [lindex [centre [dict get $placed xl2 pins D2]] 0]]
foreach name {xl1 xl2} {
    lappend taken [lindex [centre [dict get $placed $name pins VDD]] 0]
}
set vss_y [dict get $track_y VSS]
foreach wish [list [expr {$rx1 + 30.0}] [expr {$rx2 - 30.0}]] {
    set x [landing_x $wish [expr {$rx1 + 5.0}] [expr {$rx2 - 5.0}] VSS $vss_y]
    while {[lsearch -exact [lmap other $taken {expr {abs($other - $x) < 10.0}}] 1] >= 0} {
        set x [landing_x [expr {$x + 4.0}] [expr {$rx1 + 5.0}] [expr {$rx2 - 5.0}] VSS $vss_y]
    }
    set y [expr {($ry1 + $ry2) / 2.0}]
    primitives::via metal1 metal6 $x $y -cuts {1 2}
    primitives::paint_rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    drop $x $y $vss_y
    stack_up $x $vss_y
    lappend taken $x
}

# the block's ports, labelled in the top cell on the core's own pins
foreach net $lna_ports {
    dict for {name result} $drawn {
        if {![dict exists $result pins $net]} continue
        lassign [dict get $result pins $net] x1 y1 x2 y2 layer
        lassign [centre [list $x1 $y1 $x2 $y2]] x y
        primitives::pin $net $layer [primitives::snap $x] [primitives::snap $y]
        break
    }
}
box 0 0 0 0
