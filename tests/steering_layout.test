package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build tests steering_layout]
file delete -force $folder
file mkdir $folder

# one magic run holds every case
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file join $root tests magic steering.tcl]
set results {}
set finished 0
if {![catch {exec -ignorestderr sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '$script' </dev/null 2>&1"} output]} {
    foreach line [split $output \n] {
        if {[regexp {^case (\S+): (ok|fail)(.*)$} $line -> name verdict rest]} {
            dict set results $name "$verdict$rest"
        }
        if {$line eq "cases done"} {
            set finished 1
        }
    }
}

proc verdict {name} {
    global results finished
    if {!$finished} {
        return "magic did not finish"
    }
    if {![dict exists $results $name]} {
        return "no result"
    }
    return [lindex [split [dict get $results $name] :] 0]
}

set number 0
foreach name {steering_groups_empty steering_groups_zero steering_groups_text steering_groups_odd steering_nokit
              steering_w_text steering_w_under steering_w_narrow steering_w_grid steering_l_under steering_l_grid
              steering_fingers steering_dummies steering_spacing steering_spacing_grid steering_nets_short
              steering_nets_long steering_nets_repeated steering_nets_drains steering_nets_gate_load
              steering_nets_body_load steering_net_name steering_origin steering_unknown} {
    incr number
    test steering_layout-1.$number "$name" -body [list verdict $name] -result ok
}

# the test cell's array, odd pair counts, lone fingers at the row ends (the LNA's stage-1 cascode
# among them), the LNA's stage-2 cascode, a gate on the body and the source on the body
set number 0
foreach name {drawn_steering_test drawn_steering_odd drawn_steering_lone drawn_steering_lna_stage1
              drawn_steering_lna_stage2 drawn_steering_gate_body
              drawn_steering_source_body} {
    incr number
    test steering_layout-2.$number "$name" -body [list verdict $name] -result ok
}

# the ring check passes the array in its ring and fails it with the ring's taps erased
proc rings {cell} {
    global root folder
    set command [list [info nameofexecutable] [file join $root checks rings.tcl] [file join $folder $cell.mag]]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code [lindex [lsearch -all -inline -not [split $output \n] {* agrees with its devices}] 0]]
}

test steering_layout-3.1 {the ring check passes the array in its ring} -body {
    rings steering_ring_kept
} -result {0 {rings: steering_ring_kept: nmos gates at {1.23 2.65 14.11 4.65} in steering_ring_kept_xsteer (steering_array) ok}}

test steering_layout-3.2 {the ring check fails the array whose ring is left out} -body {
    rings steering_ring_erased
} -result {1 {rings: steering_ring_erased: nmos gates at {1.23 2.65 14.11 4.65} in steering_ring_erased_xsteer (steering_array) has no closed guard ring}}

cleanupTests
