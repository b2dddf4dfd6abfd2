package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests rings_geometry]
file delete -force $folder
file mkdir $folder
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join $root tests cases rings geometry_cases.py] $folder

# rings.py on one case, its exit code and its lines without the last one
proc geometry {name {distance 5} {cells ""}} {
    global python root folder
    if {$cells eq ""} {
        set cells [file join $folder $name.cells]
    }
    set command [list $python [file join $root checks rings.py] [file join $folder $name.gds] $cells $distance]
    set code [catch {exec {*}$command 2>@1} output]
    set lines [split $output \n]
    if {[lindex $lines end] eq "rings-done"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $code $lines]
}

# closed rings and the distance limit
test rings_geometry-1.1 {a closed ring 1 um out passes} {
    geometry closed
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-1.2 {a gap equal to the limit passes} {
    geometry limit_equal
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-1.3 {a gap 1 nm past the limit fails} {
    geometry limit_past
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {ring is farther than 5 um (inner edge 5.001 um from the gates on the left)}}}}

test rings_geometry-1.4 {the limit given on the command line} {
    geometry limit_past 5.001
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-1.5 {a side left out opens the ring} {
    geometry side_missing
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {has no closed guard ring}}}}

test rings_geometry-1.6 {sides that meet at corner points only leave the ring open} {
    geometry corner_touch
} {0 {{rings-mos nmos {3.5 4 5 6} {} fail {has no closed guard ring}}}}

test rings_geometry-1.7 {the same sides overlapping at the corners close it} {
    geometry corner_closed
} {0 {{rings-mos nmos {3.5 4 5 6} {} ok ok}}}

test rings_geometry-1.8 {a 1 nm slit opens the ring} {
    geometry slit
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {has no closed guard ring}}}}

set number 0
foreach {name side gap} {worst_left left 5.5 worst_right right 5.5 worst_bottom bottom 5.5 worst_top top 5.5
                         worst_left_of_two left 6 worst_right_of_two right 6} {
    incr number
    test rings_geometry-2.$number "the worst side is reported ($name)" -body [list geometry $name] \
        -result [list 0 [list [list rings-mos nmos {0.5 0 2 2} {} fail \
            "ring is farther than 5 um (inner edge $gap um from the gates on the $side)"]]]
}

test rings_geometry-2.7 {the inner of two rings counts} {
    geometry nested
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-2.8 {an open inner ring falls back to the far outer one} {
    geometry inner_open
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {ring is farther than 5 um (inner edge 10 um from the gates on the top)}}}}

# wells
test rings_geometry-3.1 {a p+ ring partly under a neighbour's n-well is open} {
    geometry ptap_under_well
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {has no closed guard ring}}}}

test rings_geometry-3.2 {the same well 1 um clear of the ring} {
    geometry well_clear
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-3.5 {a well 0.2 um from the p+ ring trims it to the kit's 0.24 um and leaves it closed} {
    geometry well_near
} {0 {{rings-mos nmos {0.5 0 2 2} {} ok ok}}}

test rings_geometry-3.6 {a well over the outer 0.3 um of a 0.5 um side leaves less than a tie and opens it} {
    geometry well_over
} {0 {{rings-mos nmos {0.5 0 2 2} {} fail {has no closed guard ring}}}}

test rings_geometry-3.3 {an n+ ring in a well cut off from the gates' well is open} {
    geometry pmos_well_cut
} {0 {{rings-mos pmos {0.5 0 2 2} {} fail {has no closed guard ring}}}}

test rings_geometry-3.4 {an n+ ring in the gates' own well passes} {
    geometry pmos_same_well
} {0 {{rings-mos pmos {0.5 0 2 2} {} ok ok}}}

# structures found from the gates
test rings_geometry-4.1 {one ring around two pairs 12 um apart is judged from all it holds} {
    geometry two_pairs_one_ring
} {0 {{rings-mos nmos {0.5 0 2 16} {} ok ok}}}

test rings_geometry-4.2 {one ring around two pairs side by side} {
    geometry two_pairs_side
} {0 {{rings-mos nmos {0.5 0 5.6 2} {} ok ok}}}

test rings_geometry-4.3 {a lone gate is no matched structure} {
    geometry lone_gate
} {0 {}}

test rings_geometry-4.4 {a lone gate under a structure's property is judged} {
    geometry lone_gate_claimed
} {0 {{rings-cell lone_gate_claimed_x mos_array ok {agrees with its devices}} {rings-mos nmos {0.5 0 1 2} {lone_gate_claimed_x (mos_array)} fail {has no closed guard ring}}}}

test rings_geometry-4.5 {a property that its devices contradict fails} {
    geometry pair_as_res
} {0 {{rings-cell pair_as_res_x res_array fail {holds 2 MOS gates, so it is no res_array}} {rings-mos nmos {0.5 0 2 2} {} ok ok}}}

# unreadable input
test rings_geometry-5.1 {a layout with two top cells stops} {
    lassign [geometry two_tops] code lines
    list $code [lindex $lines 0]
} {1 {rings-error {ValueError: two_tops.gds has 2 top cells}}}

test rings_geometry-5.2 {a missing GDS stops} {
    lindex [geometry absent 5 [file join $folder closed.cells]] 0
} 1

test rings_geometry-5.3 {a garbled cell list stops} {
    set path [file join $folder garbled.cells]
    set channel [open $path w]
    puts $channel "closed {} extra"
    close $channel
    lindex [geometry closed 5 $path] 0
} 1

test rings_geometry-5.4 {a wrong argument count is a usage error} {
    list [catch {exec $python [file join $root checks rings.py] [file join $folder closed.gds]} message] $message
} {1 {usage: rings.py LAYOUT.gds CELLS MAX_DISTANCE_UM}}

cleanupTests
